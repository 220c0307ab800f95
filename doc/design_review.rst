Design review
=============

The plan was reviewed before design by engineers who had only the requirements and the plan, and each fault below was shown
with a worked case. A second reading of the plan and the specification added cases R2-1 to R2-4, which nothing had simulated.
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
     - Rf is a tapped string of 6.0 Mohm and seven 0.75 Mohm segments, and the start-up gain step chooses the tap.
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
     - Unit sinks of at least 25 um2.
     - Unit size in ``analog/baseline_dac.spice``; the 20-sample carry-step run feeds the model, pending as
       ``orgel_pore:spec:baseline_residual``
   * - DR-4
     - medium
     - The whole-channel transient takes 6 to 21 minutes for each corner.
     - A 1.5 nA baseline on transistors, waits set from the TIA's settling, and the 0 to 15 nA sweep on the model.
     - CI prints every bench's run time
   * - DR-5
     - medium
     - The controller runs in d_cosim and draws no supply current, so the power row would leave it out.
     - Add the routed controller's power from OpenROAD with the channel run's activity. The row stays pending until then.
     - ``channel`` prints the analog share; ``orgel_pore:spec:power`` is pending
   * - DR-6
     - high
     - The closed loop is second order, so converting 36 us after the DAC moves reads the gain step 25 to 35% short and picks
       a wrong trim, and the baseline search stops at code 0 for baselines up to 6 nA.
     - A wait after every CODE or TRIM change, 4 frames for the largest step.
     - ``tests/rtl`` (early reading caught by the lagging testbench channel), ``channel`` at every corner
   * - DR-7
     - high
     - Without the chopper clock the SAR sampled at one of five chopper phases, up to the triangle's peak (1.5 to 5 LSB).
     - CLK_CHOP into the controller, frames aligned to its rising edge, the top plate opening mid-way through a chopper half
       period on a CLK_SAR falling edge.
     - ``tests/rtl`` (RST_N released at each of ten phases); ``orgel_pore:spec:model_agreement`` pending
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
     - ``tests/rtl``; the channel bench delays CLK_CHOP by 2 ns after CLK_SAR. The flow constraint is pending as
       ``orgel_pore:spec:flow_setup``
   * - R2-3
     - medium
     - A start-up at 70 C followed by cooling to 0 C moves the trimmed Rf from 8.11 to 9.56 Mohm, above the 9.5 Mohm limit.
     - The datasheet asks for a new calibration through RST_N after any temperature change of 25 K. A model run that
       calibrates at one temperature and measures 25 K away is planned.
     - Not built: the model run is pending as ``orgel_pore:spec:baseline_residual``
   * - R2-4
     - medium
     - With U = 2 codes a 3-sigma carry step of 0.69 nA and 200 uV of offset leave a residual of -0.53 nA.
     - U is 3 codes, which keeps the residual within about +-0.44 nA.
     - ``rtl/orgel_ctrl.sv`` (U = 3), ``tests/rtl``; the model run with the 3-sigma step is pending as
       ``orgel_pore:spec:baseline_residual``

Checked and found sound by the first review: the signs through the chain, the trim's reach at every crossing, the output span
for +-40 nA, the gain step's span of 83 to 163 codes, kT/C, the cap DAC's MSB mismatch, a 2 fF unit at the MIM minimum,
comparator noise, the phase margin estimate, CAL_FAIL at CODE 63 and on rail codes, rhigh flicker noise and voltage coefficient,
and the power plan.
