Controller through the stock flow
=================================

The controller ``orgel_ctrl`` is taken from RTL to a routed block by the kit's stock OpenROAD flow (ORFS, platform
``ihp-sg13g2``) with ``flow/run_flow.py``. The script runs the flow's own Makefile on ``flow/config.mk`` with two
threads, writes everything under ``build/flow/`` (emptied first), and then times and measures the routed netlist
itself. It is the command bench ``flow`` of ``signoff/orgel_pore.toml`` and prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``route_violations``
     - detailed-route DRC violations plus antenna nets after routing
     - 0
   * - ``setup_slack_ns``
     - worst setup or recovery slack of the slow and fast corners
     - at least 0
   * - ``hold_slack_ns``
     - worst hold or removal slack of the slow and fast corners
     - at least 0
   * - ``controller_power_uw``
     - routed block at typical, with its own switching activity
     - recorded
   * - ``cpu_seconds``
     - processor time of the flow and the measurements
     - recorded

The per-corner slacks are printed beside them. The flow's ``make lvs`` fails as installed, so the block has no LVS
here, and neither DRC in KLayout nor a GDS is part of the bench.

Flow settings
-------------

We keep the platform as installed and set only what the block needs:

- ``CORNERS = slow fast`` with ``HOLD_SLACK_MARGIN = 0.1``, so that the flow repairs hold at both Liberty corners.
- ``ABC_AREA = 1``. The clock is 1 MHz, and the area script leaves 2,430 cells where the speed script left 3,220,
  which more than halved the router's time.
- ``CORE_UTILIZATION = 45`` and ``PLACE_DENSITY = 0.65``.
- Tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a global-routing layer adjustment of 0.3
  (``flow/make_tracks.tcl``, ``flow/fastroute.tcl``), because the platform's tracks miss the cells' grid.
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, because the Liberty's fanout limit of 8 binds the tree too,
  and ``CTS_BUF_LIST`` of ``sg13g2_buf_2`` and ``sg13g2_buf_4``. With the flow's default choice of ``sg13g2_buf_16``
  the tree drew 10.6 uW.
- Fill cells only (``sg13g2_fill_1``, ``sg13g2_fill_2``), because the decap cells break rule M1.b.
- ``OR_SEED = 1``.

Constraints
-----------

``flow/orgel_ctrl.sdc`` is read by the flow and again by the timing runs. Times are in ns.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - CLK_SAR
     - clock ``clk_sar``, 1000 ns, 1 ns transition
     - the 1 MHz SAR clock
   * - CLK_CHOP
     - input delay 0 to 100 after the CLK_SAR rising edge
     - the divider moves it after a rising edge, and the controller samples it on the falling edge (design review
       R2-2), so the path has half a period and its hold check falls a half period away
   * - COMP
     - input delay 0 to 200 after the CLK_SAR falling edge
     - the comparator decides after each falling edge and the bit is set on the next rising edge
   * - MANUAL, TRIM_IN, CODE_IN
     - input delay 0 to 200 after the rising edge
     - host pins, sampled on rising edges
   * - RST_N
     - false path
     - asserted asynchronously, released through the two-flop synchroniser; its recovery and removal checks start at
       the synchroniser's output and are timed
   * - every output
     - output delay 0 to 200 after the rising edge, 10 fF load
     - kit buffers in the analog parent
   * - every input
     - driven by ``sg13g2_buf_2``
     -

Every delay is derated by 5% (``set_timing_derate -early 0.95`` and ``-late 1.05``), in the flow and in the timing runs.

Timing and power runs
---------------------

After routing, OpenSTA reads ``6_final.v`` and the OpenRCX extraction ``6_final.spef`` once for each corner, with the
SDC and propagated clocks, and reports the worst setup and hold slack. The extraction has one set of RC rules, so both
corners use the same wiring. The corners are the platform's Liberty files:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C``
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C``
   * - typical (power)
     - ``sg13g2_stdcell_typ_1p20V_25C``

For the power, ``flow/activity_tb.sv`` runs the routed netlist in Icarus under a behavioural channel (1.5 nA
baseline, Rf of 6 Mohm at trim 0). The controller calibrates (TRIM 2, CODE 3) and then converts a 30 nA, 1 kHz pore
current, and the VCD covers 10 frames of that conversion from a strobe on. OpenSTA reads it with the typical Liberty
and the extraction. The cells' simulation models are written by Yosys from the same Liberty.

The channel's share
-------------------

The whole-channel bench runs the controller in d_cosim, where it draws no current, so its post step adds the
controller's share. The deck writes every controller port into its VCD and prints its analog share
(``analog_power_uw``) with the window it averaged (two conversions before the first pore step).
``benches/controller_power.py`` maps the channel's node names onto the ports of a Yosys netlist of the kit's cells
(``make benches`` builds ``build/benches/orgel_ctrl_cells.v`` from the typical Liberty of ``$PDK_ROOT``), replays the
inputs from reset on in Icarus, checks the outputs against the channel's after every strobe in the window, and takes
OpenSTA's power report at typical over the window. ``power_uw`` is the sum of both shares. The controller's share is a
Liberty estimate without wires or clock tree, so it reads lower than the routed block (below). A missing run log,
analog share, node, netlist, model or tool fails the post step.

Results
-------

The slacks below are the flow bench's in CI's run of 867d042. The cell counts (2,537 cells after routing, 167
flip-flops, 53 clock buffers) come from ``signoff sim signoff/orgel_pore.toml flow --corner typical`` before the
controller's settling wait went from 4 to 12 frames. Its figures come from the routed block with its OpenRCX extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Bench figure
     - Limit
   * - Routing violations
     -
     -
     - 0
     - 0
   * - Setup slack (ns)
     - 292.63
     - 296.93
     - 292.63
     - at least 0
   * - Hold slack (ns)
     - 0.301
     - 0.127
     - 0.127
     - at least 0
   * - Power at typical (uW)
     -
     -
     - 14.2
     - recorded
   * - Processor time (s)
     -
     -
     - 615
     - recorded

The setup path is COMP into the baseline search's sums, which has half a period less the 200 ns input delay. The hold
figure at both corners is the reset synchroniser's flop-to-flop path (``reset_sync[0]`` to ``reset_sync[1]``), the
shortest of the block, after the flow's hold repair with its 0.1 ns margin. Of the 14.2 uW, the flip-flops draw 9.6 uW, the clock
tree 3.8 uW and the logic 0.8 uW.

The channel's post step was tested on a short Icarus run of the controller under its own behavioural channel
(``tests/cases/channel_ports_tb.sv``), not on the whole channel, which runs for over an hour. Over two conversions after
the calibration it reads 11.4 uW on the Yosys netlist, almost all of it in the flip-flops, against 14.2 uW for the
routed block with its tree and wiring. The channel's ``power_uw`` is therefore expected about 3 uW below a total with the
routed controller. The row ``power`` stays on the pending list until the channel's next CI run prints it.
