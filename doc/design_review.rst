Design review
=============

The plan was reviewed before design from the requirements and the plan alone, and each fault below was shown with a worked
case. A second reading of the plan and the specification added cases R2-1 to R2-4, which nothing had simulated.
The last column names the test or run of this project that covers each row, or the pending key where its part is not built yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-0
     - high
     - A fixed 7.5 Mohm rhigh resistor spans 0.68 to 1.33 times nominal over its corners and 0 to 70 C, so it reads
       5.1 Mohm fast and 10.0 Mohm slow, outside 5.5 to 9.5 Mohm.
     - Rf is a tapped string, and the start-up gain step chooses the tap. Since R1-4 it is 14 equal segments of 6/7 Mohm,
       6.0 to 12.0 Mohm.
     - ``tia_gain`` and ``channel`` (``gain_mohm``) at every corner
   * - DR-1
     - high
     - CH1 swaps the OTA input capacitance Cx between IN and VCM. That is a resistor of 1/(2 fchop Cx) with a white current
       noise of 8 kT fchop Cx, which the unchopped .noise cannot see (5.5 to 9.5 pArms at 200 kHz and 2 to 6 pF).
     - fchop of 100 kHz, Cx at most 0.3 pF, and the CH1 term printed beside every noise figure.
     - ``tia_noise`` prints ``ch1_term_parms`` from the operating point's capacitances
   * - DR-2
     - medium
     - Rf thermal noise of 2.22 pA and 3.3 pA of amplifier noise give 3.98 pArms at 70 C, and a trim slip to 7.13 Mohm
       gives 4.02 pArms.
     - The amplifier budget is 3.0 pArms, and the trim table rounds up to the smallest Rf of at least 7.5 Mohm.
     - ``tests/rtl`` (trim choice), ``tia_gain`` prints the trim code, ``tia_noise`` at every corner
   * - DR-3
     - medium
     - Weak-inversion unit sinks of 4 um2 give a 15-to-16 carry step of 0.98 nA at 3 sigma and a residual of -0.77 nA.
     - Unit sinks of at least 25 um2 (104 um2 since R1-4).
     - Unit size in ``analog/baseline_dac.spice``; the ``model`` bench's 20 mismatch samples of the DAC set the carry
       step of the ``baseline_residual`` row at every corner
   * - DR-4
     - medium
     - The whole-channel transient takes 6 to 21 minutes for each corner.
     - A 1.5 nA baseline on transistors, waits set from the TIA's settling, and the 0 to 15 nA sweep on the model.
     - CI prints every bench's run time
   * - DR-5
     - medium
     - The controller runs in d_cosim and draws no supply current, so the power row would leave it out.
     - Add the routed controller's power from OpenROAD with the channel run's activity. The row stays pending until then.
     - ``channel`` prints ``power_uw``, the analog share plus the controller's ports replayed on a Yosys netlist;
       ``flow`` prints the routed controller's power; ``orgel_pore:spec:power`` waits for the channel's next CI run
   * - DR-6
     - high
     - The closed loop is second order, so converting 36 us after the DAC moves reads the gain step 25 to 35% short and picks
       a wrong trim, and the baseline search stops at code 0 for baselines up to 6 nA.
     - A wait after every CODE or TRIM change, 4 frames for the largest step.
     - ``tests/rtl`` (early reading caught by the lagging testbench channel), ``logic`` (no conversion sooner than the
       waits, around the model with its two poles), ``channel`` at every corner
   * - DR-7
     - high
     - Without the chopper clock the SAR sampled at one of five chopper phases, up to the triangle's peak (1.5 to 5 LSB).
     - CLK_CHOP into the controller, frames aligned to its rising edge, the top plate opening mid-way through a chopper half
       period on a CLK_SAR falling edge.
     - ``tests/rtl`` and ``logic`` (RST_N released at each of ten phases, the model's chopper triangle in the codes);
       ``model`` (``model_agreement``, the sample taken at the chopper triangle's mean crossing)
   * - DR-8
     - high
     - At ss, 0 C and 1.08 V both devices of a mid-rail transmission gate are in weak inversion. Small CH1 switches add
       noise, and trim switches at the output end bow the DC transfer by 1.5 to 10 LSB.
     - Every mid-rail switch is sized from the slow-corner switch table, CH1 is at most 0.5 Mohm, and the tap selector sits at
       the IN end.
     - ``sizing/size_frontend.py`` and ``sizing/size_adc.py``; ``tia_gain`` at 0 and +-4 nA at the slow corner
   * - DR-9
     - medium
     - At a 15 nA baseline the DAC's shot noise is 3.1 pArms, so 4 pArms holds only near code 0, and no locked row sees it.
     - Record the code-30 noise and state noise against CODE in the datasheet.
     - ``tia_noise`` prints ``noise_code30_parms``
   * - Headroom
     - risk
     - At VCM = 0.54 V the OTA input pair has 0.04 to 0.12 V left for its tail at the slow corner.
     - A PMOS pair in deep weak inversion with its well tied to its source, decided from the slow-corner gm/ID table.
     - ``sizing/size_frontend.py``; every TIA bench at the slow corner

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - A 5 nA blockade that ends between the DAC-0 and code-32 conversions of the gain step makes Rf read 4.1 Mohm. TRIM 7
       is loaded, the gain is 11.25 Mohm, and CAL_FAIL stays low.
     - The gain step converts at DAC 0 again after code 32. Readings more than 2 codes apart repeat the step, and CAL_FAIL
       is raised after three tries.
     - ``tests/rtl`` (a blockade that ends in the step is retried, a lasting one ends in CAL_FAIL)
   * - R2-2
     - medium
     - CLK_CHOP changes on a CLK_SAR rising edge, and a controller that samples it on that edge can align its frame one cycle
       early or late, which moves the sample 1 us from the triangle's mean crossing (about 2.5 codes).
     - CLK_CHOP changes on CLK_SAR rising edges and the controller samples it on the falling edge.
     - ``tests/rtl``; the channel bench delays CLK_CHOP by 2 ns after CLK_SAR; ``flow`` times CLK_CHOP from the rising
       edge to the falling edge (``setup_slack_ns``, ``hold_slack_ns``)
   * - R2-3
     - medium
     - A start-up at 70 C followed by cooling to 0 C moves the trimmed Rf from 8.11 to 9.56 Mohm, above the 9.5 Mohm limit.
     - The datasheet asks for a new calibration through RST_N after any temperature change of 25 K. A model run that
       calibrates at one temperature and measures 25 K and 50 K away shows the move.
     - ``make model-temperature`` (model notes)
   * - R2-4
     - medium
     - With U = 2 codes a 3-sigma carry step of 0.69 nA and 200 uV of offset leave a residual of -0.53 nA.
     - U is 3 codes, which keeps the residual within about +-0.44 nA. R1-4 replaced U by a window of 3/5 of the measured
       DAC step with larger units.
     - ``rtl/orgel_ctrl.sv``, ``tests/rtl``; ``model`` (``baseline_residual``, offset and carry step at 3 sigma)

Checked and found sound by the first review: the signs through the chain, the trim's reach at every crossing, the output span
for +-40 nA, the gain step's span of 83 to 163 codes, kT/C, the cap DAC's MSB mismatch, a 2 fF unit at the MIM minimum,
comparator noise, the phase margin estimate, CAL_FAIL at CODE 63 and on rail codes, rhigh flicker noise and voltage coefficient,
and the power plan.

Review of the first channel
---------------------------

The first cut of the whole channel was read as a whole (netlists, benches, controller and documents) and its failing decks
were rerun in short copies.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 32 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1-1
     - high
     - The channel stops at 303 us at slow and at 1057.5 us at typical, and every adc_dc sample at slow stops, each on
       "timestep too small" during a comparator decision.
     - Found in two parts (design notes). The benches had loosened ngspice's truncation tolerance for XSPICE
       circuits from 1 to 3 (adc_dc) and 7 (channel), which let a step grow long against the latch's regeneration, and
       without limiting in the PSP source the Newton iterate then diverged through the SR latch into the whole
       circuit. Both benches are back at 1. The comparator-alone deck with equal inputs (no XSPICE device, tolerance
       7) also showed a gate-current overflow of PSP 103.6; latch, tail and isolating inverters at 0.26 um cut it more
       than tenfold at slow. A hold without an SR latch and isolating resistors were tried and not kept. In the
       second round the latch lost its cross-coupled PMOS, whose losing-side device turned on with its drain near
       VDD (always-on long PMOS restore the losing node), and gained 120 kohm of rhigh under each NMOS, whose
       current had risen some hundredfold within one long step as it turned on. The channel's controller answers
       after 5 ns, since at 1 ns the Icarus bridge logged time reversals.
     - ``adc_dc`` at slow: all 20 samples run to the end (0.20 to 1.20 LSB, CI's run of ad0de67).
       ``benches/comparator_stops.py``
       (outside CI, slow, 16 seeds of 500 decisions with the channel's .tran card): no stop with equal inputs, 2 with
       swept inputs. ``channel`` (CI's run of ad0de67): typical and fast run to their end; slow still stops at
       661.05 us, in a slow regeneration crossed by a 9 to 11 ns step, and stays open (``signoff/pending``, design
       notes)
   * - R1-2
     - medium
     - adc_dc clocks the comparator 50 times a frame without afe's gated clock, and prints -2046 built from placeholders
       when its readings fail.
     - The bench drives the comparator as ``afe`` does (``sg13g2_nor2_1`` of CLK_SAR and TRACK, 10 fF on the gated clock,
       kit buffers on every control). No figure is printed unless the run reached its stop time, every measure succeeded
       and every code is a whole number.
     - ``tests/test_adc_dc.py`` (the run ends between the second and third readings, reading 2 is named missing and no
       figure is printed)
   * - R1-3
     - high
     - A 5 nA blockade over the code-32 conversion alone passes the drift check and loads TRIM 0 with CAL_FAIL low.
     - The gain step reads DAC 0, 32, 0, 32, and both pairs must agree within 2 codes.
     - ``tests/rtl`` and ``logic`` (one code-32 reading blocked: retried, correct trim). A pore blocked at both zero
       readings and open at both code-32 readings reads as a smaller gain and stays a listed miss of both testbenches.
   * - R1-4
     - high
     - At fast the rule picks the last trim code with 5% to spare, and a code-32 current 3% low finds no code. The 3-code
       window bounds the residual only below 0.43 nA before noise and the carry step.
     - 14 equal 6/7 Mohm segments (6.0 to 12.0 Mohm), TRIM 7 kept while it gives at least 5.5 Mohm, DAC units of
       104 um2, and the baseline rule and budget below.
     - ``tia_gain`` at fast with the DAC reference 3% low (row ``transimpedance_dacref_low``: trim 6, 7.57 Mohm),
       ``tests/rtl`` (no-code cases at 3.6 and 2.6 Mohm, window edges, residual sweep)
   * - R1-5
     - medium
     - All 20 typical offset samples are positive (mean 61 uV, worst 177 uV).
     - The gate-leakage balance xm9 has 19 fingers. Charge injection, phase skew, dead time and CH2/CH3 were tried and
       were not the cause. In the drawn core a VDD guard track and cleared trunks keep P1B and P2B from coupling
       unequally into g1 and g2.
     - ``tia_offset`` at typical, 20 samples on the schematic: -43 to 83 uV, mean 9.6 uV. Slow: -44 to 115 uV, mean
       23 uV. Fast: -346 to 108 uV, six samples outside +-200 uV (``make offset-corners``, recorded in the front-end
       notes). On the extracted core with its clock guard (CI's runs of 9f0d27b and 867d042): -124.2 to 167.9 uV, mean 8.6 uV
   * - R1-6
     - medium
     - The noise at DAC code 30 reads 8.5 to 9.1 pArms where shot noise of 15 nA gives 3.1.
     - The reference chain, common to every unit, runs at 20 nA on larger gates.
     - ``tia_noise`` ``noise_code30_parms``: 6.72, 7.07 and 6.46 pArms. The aim of 5 pArms is not met; it needs about
       31000 um2 of reference
   * - R1-7
     - medium
     - The channel bench leaves no room for a gain retry before its +40 nA step.
     - A timer beside the controller starts the steps 92 CLK_SAR cycles after CAL_DONE and ends the run after them.
     - ``channel`` prints ``gain_tries`` and ``cal_time_us`` and fails on a retry
   * - R1-8
     - low
     - Two tests cannot fail as named, the NO_WAIT build accepts any outcome, ``make test`` fails on a fresh machine and
       unmeasured rows read "not met".
     - The settled-window test plants its value in the last strobe, a time-out fails, the NO_WAIT build asserts a gain
       read 20 to 35% short with a silently wrong trim, ``make test`` installs its requirements, and the documents say
       "not measured".
     - ``tests/test_channel_measure.py``, ``tests/test_rtl.py``, ``tests/rtl`` (NO_WAIT build)
   * - R1-9
     - medium
     - The DAC's reference loop oscillated before its fix, and no row shows its stability.
     - IREF carries 12 pF since the larger units (1.1% undershoot on a 5% step at slow in a scratch run).
     - ``dac_loop`` at codes 0 and 63 and every corner (row ``dac_stability``): 67.3, 61.1 and 81.2 degrees at
       typical, slow and fast

Review of the landed channel
----------------------------

The landed channel was read again, with short reruns of its decks.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 32 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-2
     - high
     - The documents gave the offset row as met, though its fast samples fail, and a DAC-reference start-up figure
       (800 us at slow) too short to design by.
     - Both corrected. The row now runs at typical and fast.
     - ``tia_offset`` at fast (pending), row ``offset_typical``
   * - R3-9
     - medium
     - The model lacked the transistor SAR's 2.5 LSB offset and read -3 LSB at typical, unseen because the row never
       used the transistor SAR.
     - Transistor SAR conversions set the model's offset and the row.
     - ``model``: -1, 0, -1 LSB; ``tests/test_model.py``

Residual budget of the baseline search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search raises CODE from 0 and stops at the first code whose converted baseline, ZERO (the mean of four conversions of
VCM) minus DOUT, is at most 3/5 of one DAC step as measured by the gain step. A reading within 2 codes of that window is
decided on the mean of four conversions. The residual then lies between the window minus the largest step and the window,
widened by the errors of the decision. Figures in nA, at the lowest trimmed Rf of about 7.2 Mohm (one LSB is 0.108 nA):

.. list-table::
   :header-rows: 1

   * - Term
     - Upper end
     - Lower end
   * - window, 3/5 of a 0.515 nA step (3% scale error)
     - +0.309
     - +0.309
   * - largest step, 15-to-16 carry at 3 sigma with 104 um2 units and the 3% scale error
     -
     - -0.610
   * - rounding of the means, 0.4 LSB with the comparator's noise as dither
     - +0.043
     - -0.043
   * - comparator noise, 3 sigma of the difference of two means of four
     - +0.043
     - -0.043
   * - TIA offset, 3 sigma of about 150 uV at the output
     - +0.021
     - -0.021
   * - total, terms added
     - +0.416
     - -0.408
   * - total, the three independent error terms added in quadrature
     - +0.373
     - -0.365

Added linearly the budget leaves 0.08 to 0.09 nA to the +-0.5 nA limit, and in quadrature 0.13 nA. The controller's
testbench sweeps baselines from 0 to 15 nA in 0.25 nA steps at 7.2, 7.5 and 8.6 Mohm with 0.25 mVrms of comparator noise and
a 0.61 nA carry step, and its worst residual is 0.365 nA. The ``model`` bench is the check of this budget with the
simulated blocks: its worst residual is 0.276, 0.352 and 0.410 nA at typical, slow and fast (model notes).
