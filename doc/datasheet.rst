orgel-pore datasheet
====================

orgel-pore is one nanopore current-readout channel for IHP SG13G2. It holds the trans electrode of the pore at
mid-rail, converts a pore current of +-40 nA into 10-bit codes at 20 kS/s, and cancels the baseline current of the
pore at start-up. A chopper-stabilised resistive-feedback TIA with a trimmed rhigh feedback string drives a 10-bit
SAR ADC (bottom-plate-sampled cap_cmim DAC, StrongARM comparator). A 6-bit current-steering DAC of 0.5 nA a code
sinks the baseline at the TIA input. One SystemVerilog controller sequences the SAR and runs the calibration.

Every figure below names its run: the bench of ``signoff/orgel_pore.toml``, the corner, and whether it comes from the
schematic, the extracted TIA core or the real-number model. Figures marked "CI run of ad0de67" come from the whole
sign-off run of that commit on a clean clone; those marked with an earlier commit come from a CI run of that commit
and are named so.

Block diagram
-------------

::

                 VCM  IBIAS              CLK_CHOP
                  |     |                   |
 pore  IN   +-----+-----+-------------------+-----+
 ---+------>| tia_core: CH1 > OTA1 > CH2 > OTA2   |--- TIA_OUT --+
    |       | Rf taps 6.0..12.0 Mohm (TRIM)  || Cf|              |
    |       +-------------------------------------+              v
    |                                                +------------------------+
    +<--- baseline_dac (6 b, 0.5 nA) <--- CODE[5:0]  | sar_cdac: mux, 10 b    |
                                                     | cap_cmim, bottom plate |
  bias: IBIAS -> OTA and DAC bias                    +-----------+------------+
  chop_clkgen: CLK_CHOP -> non-overlapping phases                | top plate
                                                     +-----------v------------+
  orgel_ctrl (SystemVerilog) <--- COMP --------------| comparator (StrongARM) |
     CLK_SAR, RST_N, MANUAL ... DOUT, DVALID, CAL_*  +------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - IN
     - analog
     - trans electrode of the pore, the TIA summing node, held at VCM
   * - VCM
     - reference
     - VDD/2, TIA and comparator reference
   * - VREFP, VREFN
     - reference
     - VCM + 0.4 V and VCM - 0.4 V, the ADC span
   * - IBIAS
     - reference
     - 1 uA sunk into the channel
   * - CLK_SAR
     - digital in
     - 1 MHz SAR clock, 50 cycles a conversion
   * - CLK_CHOP
     - digital in
     - 100 kHz, CLK_SAR divided by 10, changing on CLK_SAR rising edges
   * - RST_N
     - digital in
     - asynchronous reset, its release starts the calibration
   * - MANUAL, TRIM_IN[2:0], CODE_IN[5:0]
     - digital in
     - manual mode, sampled at reset release
   * - DOUT[9:0], DVALID
     - digital out
     - conversion result and its one-cycle strobe
   * - ZERO[9:0]
     - digital out
     - code of the conversion of VCM, the zero-current code
   * - TRIM[2:0], CODE[5:0]
     - digital out
     - trim and baseline code in use
   * - CAL_DONE, CAL_FAIL
     - digital out
     - calibration finished, calibration failed

Pore current flowing into IN lowers TIA_OUT, so DOUT falls as the pore current rises.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rhigh, cap_cmim
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 70 C
     - bcs

The source is a pore with 20 nS of conductance and 10 pF of membrane capacitance (5 nS in the channel bench, a
1.5 nA baseline). The TIA is loaded by the cap DAC in every bench. The four crossings of these ranges (ss cold at
1.32 V, ff hot at 1.08 V, passives against transistors) are in the crossings notes.

Results
-------

Min and max are taken over the three corners. A blank cell means the row is judged at fewer corners.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 30

   * - Figure
     - Limit
     - Min
     - Typical
     - Max
     - Run
   * - transimpedance (MOhm)
     - 5.5 to 9.5
     - 7.57 (fast, trim 6)
     - 7.74 (trim 2)
     - 8.39 (slow, trim 0)
     - ``tia_gain``, extracted TIA, CI run of ad0de67
   * - the same, DAC reference 3% low (MOhm)
     - 5.5 to 9.5
     -
     -
     - 7.57 (fast, trim 6)
     - ``tia_gain --at dacref_low=0.03``, extracted TIA, CI run of ad0de67
   * - input noise, 10 Hz to 2 kHz, DAC code 0 (pArms)
     - at most 4
     - 3.15
     - 3.15
     - 3.38 (fast)
     - ``tia_noise``, extracted TIA, .noise estimate of the unchopped circuit, CI run of ad0de67
   * - CH1 switching term beside it (pArms)
     - recorded
     - 1.06
     - 1.11
     - 1.19
     - ``tia_noise``, extracted TIA, from the measured Cx (186 to 188 fF)
   * - input noise at DAC code 30 (pArms)
     - recorded, aim 5
     - 6.46
     - 6.72
     - 7.07
     - ``tia_noise``, extracted TIA, CI run of ad0de67
   * - TIA phase margin, worst of 8 cases (deg)
     - at least 55
     - 57.8 (fast)
     - 80.3
     - 98.1
     - ``tia_loop``, extracted TIA, CI run of ad0de67
   * - DAC reference loop phase margin (deg)
     - at least 55
     - 61.1 (slow)
     - 67.3
     - 81.2
     - ``dac_loop``, schematic DAC, CI run of ad0de67
   * - offset with chopping, 20 samples (uV)
     - within +-200
     - -673.2 (fast)
     - mean 8.6
     - 167.9
     - ``tia_offset``, extracted TIA, merged fingers, CI runs of ad0de67 and 0ce97ca; the row fails at fast (see What is not met)
   * - ADC code error, 20 samples (LSB)
     - within +-2
     - 0.20
     -
     - 1.20
     - ``adc_dc``, schematic, slow corner only, CI run of ad0de67
   * - the same at ss, 0 C and 1.32 V (LSB)
     - within +-2
     -
     -
     - 0.20
     - ``adc_dc --at vdd=1.32``, schematic, nominal devices, CI run of ad0de67
   * - residual baseline, 0 to 15 nA, offset and carry step at 3 sigma (nA)
     - within +-0.5
     - 0.276
     - 0.276
     - 0.410 (fast)
     - ``model``, model, ``signoff sim`` of 6b3795c (model notes)
   * - model against transistors, ZERO and DC transfer at -40, 0 and +40 nA (LSB)
     - within +-2
     - -1 (typical, fast)
     - -1
     - 0 (slow)
     - ``model``, model against the extracted TIA converted by the schematic SAR, ``signoff sim`` of 6b3795c (model notes)
   * - SNDR, 200 Hz at -1 dBFS (dB), stretch
     - at least 55
     - 52.02 (slow)
     - 56.56
     - 56.56
     - ``model_sndr``, model, noise from .noise, ``signoff sim`` of 6b3795c
   * - residual baseline, whole channel (nA)
     - within +-0.5
     -
     - -0.10
     -
     - ``channel``, extracted TIA, CI run of ad0de67; the row is judged at typical (the fast run read 0)
   * - gain from codes, whole channel (MOhm)
     - 5.5 to 9.5
     - 7.57 (fast)
     - 7.74
     - not measured (slow)
     - ``channel``, extracted TIA, CI run of ad0de67; the slow run stops with "timestep too small" at 661.05 us,
       51 ns into a comparator decision (``signoff/pending``)
   * - power (uW)
     - at most 120
     -
     - 16.8
     -
     - ``channel``, typical, CI run of ad0de67: analog share 4.90 plus the controller's Liberty estimate of 11.9
       from the run's own port activity
   * - controller testbench failures, 1362 checks
     - 0
     -
     - 0
     -
     - ``logic``, model with typical parameters
   * - controller unknown outputs after reset
     - 0
     -
     - 0
     -
     - ``logic``, Icarus
   * - controller routing violations
     - 0
     -
     - 0
     -
     - ``flow``, routed controller
   * - controller setup slack, 5% derate (ns)
     - at least 0
     - 292.63 (slow Liberty)
     -
     - 296.93 (fast Liberty)
     - ``flow``, routed and extracted
   * - controller hold slack, 5% derate (ns)
     - at least 0
     - 0.127 (fast Liberty)
     -
     - 0.301 (slow Liberty)
     - ``flow``, routed and extracted

The model, logic and flow rows come from the runs recorded in the model notes, the controller testbench notes and the
controller flow notes; CI's run of ad0de67 printed the same worst figure for each of these rows.

Transfer and loop
-----------------

.. image:: plot_dc_transfer.png

The DC transfer is a rerun of the ``tia_gain`` deck that signoff wrote, swept from -40 to +40 nA at the trim the deck
picked, with the pore's bias current sunk again at IN as in the model's block deck. The model side is
``model/transfer_tb.sv`` in Icarus. In this picture only typical is compared, with the committed typical parameter file
of the controller testbench, because the CI run of 9f0d27b has no model run. The codes agree at all nine currents.

.. image:: plot_loop_gain.png

The loop gain is a rerun of the ``tia_loop`` deck in the case that sets the row at every corner (trim 0, phase 1, cap
DAC tracking). The phase margin read from the rerun agrees with the run log to 0.1 degree.

Noise
-----

.. image:: plot_noise_density.png

The density is a rerun of the ``tia_noise`` deck with the chopper static in phase 1 at the trimmed code. ngspice has no
periodic noise analysis, so this is the unchopped circuit and holds the amplifier's flicker noise, which chopping
removes. The CH1 switching term of the results table is not in it.

.. image:: plot_noise_code.png

Noise rises with the DAC code because the unit currents and the reference chain common to every unit reach IN. The
integrated figures of the same rerun, in pArms from 10 Hz to 2 kHz:

.. list-table::
   :header-rows: 1

   * - DAC code
     - 0
     - 8
     - 16
     - 30
     - 46
     - 62
   * - typical
     - 3.15
     - 3.77
     - 4.72
     - 6.72
     - 9.23
     - 11.84
   * - slow
     - 3.22
     - 3.72
     - 4.72
     - 7.07
     - 10.15
     - 13.43
   * - fast
     - 3.38
     - 3.93
     - 4.73
     - 6.46
     - 8.66
     - 10.97

The 4 pArms limit holds up to about code 8 (4 nA of baseline) at every corner. The codes 0 and 30 agree with the bench's own
figures to the printed digits.

Calibration
-----------

After RST_N rises the controller runs these steps. A frame is one conversion, 50 us.

.. list-table::
   :header-rows: 1

   * - Step
     - Frames
     - Action
   * - settle
     - 12
     - wait for the baseline DAC's reference to start up
   * - zero
     - 4
     - convert VCM four times, ZERO is the rounded mean
   * - gain
     - 16
     - convert at DAC code 0, 32, 0 and 32, each later reading after 4 frames of settling. Both pairs must agree within
       2 codes, or the step repeats (three tries, then CAL_FAIL)
   * - trim load
     - 4
     - TRIM is the smallest code whose Rf is at least 7.5 Mohm, then 4 frames of settling
   * - baseline search
     - 3 a code
     - CODE rises from 0, 2 frames of settling after each step, until ZERO - DOUT is at most 3/5 of one DAC step.
       A reading within 2 codes of that window is decided on the mean of four conversions
   * - run
     -
     - convert every frame with TRIM and CODE held

The first baseline conversion therefore falls in the 37th frame, about 1.86 ms after reset release, and a baseline at
code n is reached about 3n frames later, plus three confirming conversions near the window. That is about 2.46 ms for
the 1.5 nA of the channel bench and about 6.5 ms for 15 nA (code 30). These times are computed from the controller's
parameters and the frame grid of the channel run below, not from a run of this controller.

.. image:: plot_calibration.png

The picture is the typical channel run of the CI run of ad0de67, extracted TIA. ZERO is 514 (four conversions of
VCM). The gain step read 503, 628, 503 and 628, a difference of 125 codes at trim 0, and loaded trim 2. The search
read 500, 505 and 510 (confirmed on four conversions) at CODE 0 to 2 and 515 at CODE 3 (confirmed), and CAL_DONE rose
2461.5 us after power-up, with one gain try and CAL_FAIL low. The +40 nA step then read 118 and the -40 nA step 911,
7.74 Mohm from the codes, and the residual was -0.10 nA. The fast run calibrated to TRIM 6 and CODE 3 and read 128
and 903 (7.57 Mohm, residual 0). The slow run stopped with "timestep too small" at 661.05 us, during the zero
conversions.

Recalibration
-------------

rhigh moves by -2300 ppm/K, and the trim is fixed at start-up. The largest trimmed Rf is 8/7 of 7.5 Mohm, 8.57 Mohm, or
8.83 Mohm with the DAC's 3% scale error. Calibrated at 70 C, it reaches the 9.5 Mohm limit after 42 K of cooling (30 K
with the scale error), from Rf(T) proportional to 1 - 0.0023 (T - 27 C). The host must therefore pulse RST_N after any
temperature change of 25 K. The ``model_temperature`` runs (model notes, nominal devices, 7.5 nA baseline) read
8.50 Mohm and a residual of 0.456 nA after 50 K of cooling from a fast calibration at 70 C.

Power
-----

.. list-table::
   :header-rows: 1

   * - Share
     - Power (uW)
     - Run
   * - analog, every bench source of the channel, two conversions before the first pore step
     - 4.90
     - ``channel``, typical, extracted TIA, CI run of ad0de67 (2.454 to 2.554 ms)
   * - TIA, bias and DAC from VDD
     - about 4.3
     - ``tia_op``, typical, schematic (front-end notes)
   * - comparator at 1 MHz
     - about 1.0 (0.8 to 0.9 uA)
     - comparator alone, schematic, first cut (SAR ADC notes); the restore PMOS of this round add about 1.4 uA while
       a decision is held, not run alone
   * - chopper phase generator
     - about 0.15 (0.11 to 0.14 uA)
     - schematic (front-end notes)
   * - controller, routed, typical Liberty, own activity
     - 14.2 (flip-flops 9.6, clock tree 3.8, logic 0.8)
     - ``flow``, routed and extracted
   * - total
     - 16.8
     - ``channel``, typical, CI run of ad0de67: the analog share above plus 11.9 uW for the controller, its Liberty
       estimate from the channel's own port activity on a Yosys netlist without wires or clock tree

With the routed controller's 14.2 uW (its own activity, wires and clock tree) in place of the netlist estimate, the
total would be 19.1 uW, against the limit of 120 uW.

Area
----

Only the TIA core is drawn. It measures 66,700 um2 with its Rf array, OTA, choppers, Cf and Cc (layout notes), is DRC
clean in the kit's KLayout deck and matches its schematic in LVS (89 devices). The other blocks are schematics with
estimated wire loads, and the area of the channel is not measured.

.. image:: tia_core_layout.png
   :width: 60%

What is not met
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Target
     - Best figure and run
   * - SNDR, 200 Hz at -1 dBFS, stretch
     - at least 55 dB
     - 56.56 dB at typical, 52.02 dB at slow, where the transfer bends near the low rail (``model_sndr``, model, ``signoff sim`` of 6b3795c)
   * - noise at DAC code 30
     - aim 5 pArms
     - 6.46 pArms at fast, 7.07 at slow (``tia_noise``, extracted TIA)
   * - offset spread at typical
     - aim +-150 uV
     - -124.2 to 167.9 uV on the merged extraction (CI run of ad0de67), -39.1 to 125.2 uV on Magic's netlist
   * - offset at fast
     - within +-200 uV
     - -673.2 to 44.9 uV, ten of 20 samples outside (``tia_offset``, extracted TIA with merged fingers, CI's run of
       0ce97ca); -345.8 to 107.5 uV, six outside, on the schematic (front-end notes)
   * - whole-channel gain at slow
     - 5.5 to 9.5 Mohm (``main_corners``)
     - not measured: the slow run stops with "timestep too small" at 661.05 us, 51 ns into a comparator decision
       (``channel``, extracted TIA, CI run of ad0de67); typical and fast read 7.74 and 7.57 Mohm

Plots
-----

``make plots`` runs ``doc/plots.py`` on ``build/signoff/orgel_pore/spec`` (``SIGNOFF_OUT`` selects another sign-off
output folder) and writes the ``plot_*.png`` files beside this sheet. It reruns copies of the ``tia_loop``,
``tia_noise`` and ``tia_gain`` decks that signoff wrote, single-threaded, with the start-up file of the same run, and
runs the model's ``transfer_tb`` in Icarus with the parameters of the model run of each corner. A missing run folder,
run log, deck, parameter file or waveform fails the plot that needs it, and the script exits 1 naming it. The
pictures in this sheet but the calibration were made from the sign-off output folder of the CI run of 9f0d27b with::

    python3 doc/plots.py SPEC_FOLDER --label "CI run of 9f0d27b" \
        --model-parameters typical=tests/cases/logic_typical_parameters.txt

The calibration picture reads only the channel's waveform file, and was made from the output folder of the CI run of
ad0de67 with ``--only calibration --label "CI run of ad0de67"``.

The four reruns and the model run took about 2 CPU-minutes.
