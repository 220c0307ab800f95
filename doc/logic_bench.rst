Controller testbench around the model
=====================================

The ``logic`` bench runs the controller (``rtl/orgel_ctrl.sv``) inside the channel's real-number model
(``model/orgel_channel.sv``) in Icarus Verilog (``iverilog -g2012``). ``benches/logic_bench.py`` builds and runs two
testbenches and prints ``failures`` (row ``logic_bench``) and ``reset_unknowns`` (row ``logic_reset``), with
``checks``, ``listed_misses`` and ``overload_recovery_frames`` beside them. A missing or garbled parameter file, a
testbench that stops, a log without its summary and a run over the time limit (600 s for each tool) end the bench
with an error and no figure.

The model takes its parameters from ``tests/cases/logic_typical_parameters.txt``, written by the model bench's block
simulations at the typical corner (extracted TIA core). Its comparator offset is 0, where the model bench measures
2.1 mV on transistors, because the testbench's expected codes carry no SAR offset. The model reads only ``name value`` lines, so the bench hands
it a copy without the comment line. The testbench writes five variants beside it, with the Rf of every tap or the DAC
current scaled, and these stand in for the corners. The bench therefore has no analog corner of its own.

Testbench
---------

``benches/logic_tb.sv`` gives every case its own model instance, and all of them run at once on one CLK_SAR and one
CLK_CHOP (CLK_SAR divided by 10, 2 ns after the CLK_SAR edge). It uses only the model's ports, its ``NOISE`` and
``SEED`` parameters and its ``load_parameters`` task. The run takes about 45 CPU-seconds.

Every case is checked for:

- DVALID exactly 8 us less 2 ns after a CLK_CHOP rise, one cycle wide, on the 50 us frame grid, in every frame after
  CAL_DONE, and the first conversion where two synchroniser edges and the next CLK_CHOP rise put it;
- no conversion during calibration sooner than 4 frames after a CODE jump or a TRIM load, or 2 frames after a single
  CODE step (sample at k = 37.5);
- no unknown output after the release, and the reset values while RST_N is low.

A passing calibration must give a trim that the rule allows for the gain step read within 1.5 codes, an Rf of 5.5 to
9.5 Mohm at that trim, a residual (baseline less DAC current) within +-0.5 nA, and a CODE at which ZERO - DOUT first
lies within the window, to within 2 codes, with the model's offset and input current included.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Case
     - Lanes
     - Expected
   * - baselines 0 to 15 nA in 0.5 nA steps, each moved by 0 to 0.4 nA, at typical, slow (x1.30) and fast (x0.68) Rf,
       noise on
     - 93
     - passing calibration, TRIM 2, 0 and 6, one gain step
   * - fast Rf with the DAC 3% low, 5 nA
     - 1
     - passing calibration at TRIM 6 or 7
   * - no trim code but usable (Rf x0.58), 5 nA
     - 1
     - passing calibration at TRIM 7
   * - 5 nA blockade over the first, or the second, code-32 reading, at three Rf
     - 6
     - step repeated once, passing calibration
   * - 5 nA blockade over both zero readings, at three Rf
     - 3
     - correct trim or CAL_FAIL, otherwise a listed miss
   * - blockade over the first zero reading of every try
     - 1
     - CAL_FAIL after three tries, TRIM 0, CODE 0
   * - RST_N released 0 to 9 CLK_SAR cycles after a CLK_CHOP rise
     - 10
     - passing calibration, the same codes in every lane
   * - manual mode (TRIM_IN 5 and CODE_IN 17 at 5 nA, TRIM_IN 0 and CODE_IN 0 at -3 nA and slow Rf)
     - 2
     - four zero conversions, ZERO 510 to 514, pins taken, settled run code within 2 codes, pin changes followed in one
       cycle
   * - baseline beyond the DAC's range, 35 nA
     - 1
     - CAL_FAIL at CODE 63
   * - rail codes, 80 nA and -80 nA
     - 2
     - CAL_FAIL at the first gain reading, TRIM 0, CODE 0
   * - negative baseline, -2 nA
     - 1
     - CAL_FAIL at CODE 0
   * - no trim code (Rf x0.42)
     - 1
     - CAL_FAIL at TRIM 7, CODE 0
   * - RST_N low for 3.3 us in the gain step, or in the baseline search, released at another phase
     - 2
     - reset values while low, a whole new calibration that passes
   * - +100 nA and -100 nA for 6 frames after calibration (typical and fast Rf)
     - 2
     - rail code during the overload, TRIM, CAL_DONE and CAL_FAIL held, DOUT back within 2 codes 6 conversions after
       it ends

A calibration that fails stops and leaves the channel converting, so each CAL_FAIL case also checks three run
conversions.

Pore events in the gain step
----------------------------

The gain step reads DAC 0, 32, 0 and 32. A blockade over one code-32 reading makes that pair disagree and the step is
repeated. A blockade over both zero readings and neither code-32 reading moves both zero readings alike, so the four
readings are exactly those of a channel with a smaller Rf, and no rule on them can tell the two apart. This case stays
in as a listed miss that does not fail the bench. In the last run it loaded TRIM 6 (11.17 Mohm) for 2 at typical,
TRIM 3 (11.18 Mohm) for 0 at slow and TRIM 7 (8.18 Mohm) for 6 at fast, with CAL_FAIL low. The first gain reading
follows the zero conversions without a wait, so the blockade in these cases starts during the zero conversions, which
read VCM through the mux.

Overload
--------

In the model the TIA output follows its two closed-loop poles from the supply rail, so DOUT was back within 2 codes
at the third conversion after a +100 nA overload (TRIM 2) and at the fifth after -100 nA (TRIM 6). The model has no
slew limit and no saturation of the OTA's inner nodes, so these figures are the linear part of the recovery only.

Reset test
----------

``benches/logic_reset_tb.sv`` runs the model and a bare controller side by side, so the controller's own outputs (TAP,
MUXV, TRACK, TOP, B) are watched too. While RST_N is low, CLK_SAR, CLK_CHOP, MANUAL, TRIM_IN, CODE_IN and the bare
controller's COMP are X, and they become known at the release. The pore current and conductance are reals, which have
no unknown value. The test resets at power-up, in the gain step, in the run (released into manual mode) and in manual
mode (released into a calibration). Every CLK_SAR edge and every output change from 1 ns after the first reset is a
sample, and ``reset_unknowns`` counts the samples with an X or Z bit, or a real output that is not a number.

Planted fault
-------------

``tests/faults/trim_wait_dropped.patch`` drops the wait after the TRIM load, so the baseline search converts in the
next frame. One run of the bench on a patched copy of the controller read 199 failures, against 0 on the controller:
120 early conversions, 29 residuals beyond 0.5 nA with as many CODEs outside the window, and 21 calibrations that
ended in CAL_FAIL.
