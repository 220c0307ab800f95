Real-number model
=================

The model (``model/orgel_channel.sv``) is the channel written as its equations in SystemVerilog reals, with the
controller's own RTL (``rtl/orgel_ctrl.sv``, unchanged) inside it. It runs in Icarus Verilog (``iverilog -g2012``).
It takes every parameter from a file that the command bench writes after simulating the blocks at the corner of the
run, and it stops with an error if the file or any name in it is missing.

Equations
---------

We model the TIA as a settled level and two closed-loop poles. For the selected tap the output settles towards

    V_target = VCM + x + b2 x^2 + b3 x^3, with x = Vos (1 + Rf Gpore) - Rf (Ipore + Iin - Idac)

clamped to the supply. The two bend terms take up the curvature of the transfer near the ends of the swing
(1.8 mV at +40 nA at the slow corner). The state (level and slope) is advanced exactly, as a second-order step response with the tap's
natural frequency f0 and damping, between changes of TAP, CODE or the pore current. A TAP that is not one-hot leaves the
loop open and puts the output on a rail.

The baseline DAC sinks the current at code 0 plus the current of every bit that is set, each bit taken from its own
operating point. The worst carry step is modelled by moving the current of the bit that carries.

Chopping is modelled by what it leaves at the sample. The chopped offset Vos appears in V_target. The demodulated
first-stage offset makes a triangle on the output that peaks at the CLK_CHOP edges and crosses its mean half-way
through each half period. The top plate opens there, so the triangle adds nothing at the nominal sample time, but
any shift of the sample's phase shows up in the codes.

The cap DAC samples when TOP falls. In each bit trial the top plate moves from VCM by the sum of C_k (V_k - V_sample)
over every bit and the dummy unit (on VREFN), divided by all the capacitance on the top plate. COMP is high, and the
trial bit kept, when that move is below the comparator's offset plus a fresh noise draw. The top-plate parasitic is in
the shares, so it scales the comparator's offset and noise as it does on silicon and leaves the gain alone.

Noise is drawn from a seeded generator: the TIA's output noise and the kT/C noise once a sample, the comparator's
noise once a decision. The TIA noise is white from sample to sample, which is right for the part above the sample
rate and ignores the correlation of the low-frequency part.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Source
   * - ``rf_ohm_0`` to ``_7``
     - Rf of each tap, slope of the output between -4 and +4 nA, chopper phase 1
     - ``.dc`` of tia_core, bias, baseline_dac and the tracking sar_cdac
   * - ``pole_hz_k``, ``damping_k``
     - closed-loop natural frequency and damping of each tap, from the -90 degree point of the
       transimpedance and its height there
     - ``.ac`` of the same circuit, 10 pF membrane and 20 nS pore
   * - ``tia_offset_v``, ``tia_input_current_a``
     - input offset voltage and input current, the intercept and slope of the zero-current output against Rf
     - the same ``.dc`` at every tap
   * - ``tia_bend2_per_v``, ``tia_bend3_per_v2``
     - quadratic and cubic terms of the output against its linear swing x, V = VCM + x + b2 x\ :sup:`2` +
       b3 x\ :sup:`3`, fitted at -35, -15, +15 and +35 nA, both phases, at the trim in use and applied to every tap
     - ``.dc`` of the same circuit
   * - ``tia_offset_sigma_v``
     - sigma of the chopped offset, the mean of the two static phases, input-referred
     - 10 mismatch samples of the TIA and bias at the trim in use (seeds 1 to 10)
   * - ``ripple_peak_v``
     - triangle peak, (pi/2)(GBW/fchop) times the first-stage offset (nominal plus 3 sigma of the phase
       difference), GBW from f0 as 2 pi f0\ :sup:`2` Rf (Cf + Cmem)
     - the same samples and ``.ac``; an estimate
   * - ``tia_noise_v``
     - rms output noise from 10 Hz to 1 MHz at the trim in use, chopper static
     - ``.noise`` of the unchopped circuit, an estimate
   * - ``dac_code0_a``, ``dac_bit_a_0`` to ``_5``
     - sink current at code 0, and each bit's current over it
     - operating points with IN held at VCM by the TIA
   * - ``dac_carry_bit``, ``dac_carry_sigma_a``
     - the carry among those of codes 0 to 31 with the largest spread, and that spread
     - 20 mismatch samples of baseline_dac and bias (seeds 1 to 20), IN on a VCM source
   * - ``cdac_share_0`` to ``_9``, ``cdac_dummy_share``
     - capacitance of each bit, and of the dummy unit, over all capacitance on the top plate
     - ``.ac`` at 100 kHz of sar_cdac converting, with the comparator on its top plate
   * - ``sampling_noise_v``
     - kT/C of the array at the corner's temperature, input-referred
     - the unit's drawn capacitance (3.25 fF) and the measured array share
   * - ``comparator_offset_v``
     - the SAR's own offset on the top plate (comparator and top-plate sampling together), the middle of the offsets
       that give the model's SAR the transistor codes of two inputs half an LSB apart about VCM
     - transient conversions of the schematic sar_cdac and comparator with the kit's buffers and the controller,
       driven as in ``adc_dc``
   * - ``comparator_offset_sigma_v``
     - sigma of the comparator's offset, sqrt(2) x 3.9 mV um / sqrt(1 um x 0.26 um) = 10.8 mV
     - the kit's mismatch coefficient; the zero conversion removes it
   * - ``comparator_noise_v``
     - 0.118, 0.078 and 0.147 mVrms at typical, slow and fast
     - the integrator estimate of the SAR ADC notes; devices are silent in transient

Benches
-------

``model`` (rows ``baseline_residual`` and ``model_agreement``) simulates the blocks, writes
``model_parameters.txt`` into its run folder and runs two testbenches of the model.

- ``model/residual_tb.sv`` calibrates 244 channels at once: baselines of 0 to 15 nA in 0.25 nA steps, the TIA offset
  at nominal plus and minus 3 sigma, and the worst carry step at plus and minus 3 sigma. The comparator offset runs
  from -3 to +3 sigma across the baselines and its noise is on. The residual is the baseline less the DAC current at
  the final CODE, the current left at IN. The figure is the residual of largest magnitude. Calibrations that end in
  CAL_FAIL are counted as ``calibration_failures`` beside it.
- ``model/transfer_tb.sv`` converts nine pore currents from -40 to +40 nA in manual mode with TRIM at the trim that the
  controller's rule picks and CODE at 0, noise off. On the transistor side the same front end's ``.dc`` output at
  -40, 0 and +40 nA, the mean of the two static chopper phases, is converted by the schematic SAR in the transient
  that measures the SAR's offset, after its conversion of VCM for ZERO. The figure ``dc_error_lsb`` is the code
  difference of largest magnitude over ZERO and the three currents. Beside it, ``tia_transfer_error_lsb`` compares
  all nine model codes with the transistor TIA's output converted by the model's own SAR, which tells the two TIAs
  apart from the two SARs.

The SAR transient costs about 30 CPU-seconds a conversion. The ``model`` bench runs six conversions, and the
``model_sndr`` and ``model_temperature`` runs three (ZERO and the two offset inputs).

``model_sndr`` (stretch row ``sndr``) runs ``model/sndr_tb.sv``: a 200.2 Hz sine (41 cycles in 4096 samples at
20 kS/s, coherent) of -1 dBFS at the ADC, that is 0.357 V over Rf, with every noise source on. The SNDR comes from a
sine fit at the known frequency. The bench also prints the SNDR that the noise alone allows and the one that noise
and an ideal 10-bit quantiser allow.

``model_temperature`` (``make model-temperature``, no row) calibrates with the parameters of the corner's temperature
and then reads the channel with the parameters of a temperature 25 K and 50 K away, TRIM and CODE held, with a
7.5 nA baseline and +-40 nA steps.

Results
-------

Figures from ``signoff sim signoff/orgel_pore.toml BENCH --corner CORNER`` runs of the ``model`` and ``model_sndr``
benches of 6b3795c, from the model with parameters from the extracted TIA core and the schematics of the other
blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - residual after calibration (nA), worst of 244
     - -0.5 to 0.5
     - 0.276 (-0.224 to 0.276)
     - 0.352 (-0.286 to 0.352)
     - 0.410 (-0.359 to 0.410)
   * - model against transistor SAR, ZERO and -40, 0, +40 nA (LSB)
     - -2 to 2
     - -1
     - 0
     - -1
   * - transistor SAR codes of ZERO, -40, 0 and +40 nA
     -
     - 514, 911, 514, 117
     - 513, 944, 513, 85
     - 515, 903, 515, 127
   * - model codes of the same
     -
     - 514, 910, 514, 118
     - 513, 944, 513, 85
     - 515, 902, 515, 127
   * - SAR offset on the top plate (mV), width of what the codes leave (mV)
     -
     - 2.105, 0.380
     - 1.338, 0.375
     - 2.870, 0.380
   * - model's TIA against the transistor TIA, 9 currents (LSB)
     -
     - 0
     - 0
     - -1
   * - SNDR, 200 Hz at -1 dBFS (dB)
     - at least 55 (stretch)
     - 56.56
     - 52.02
     - 56.28
   * - SNDR that noise alone allows, and with an ideal quantiser (dB)
     -
     - 58.65, 56.65
     - 58.32, 56.43
     - 58.07, 56.27
   * - trim, Rf at that trim (Mohm)
     -
     - 2, 7.741
     - 0, 8.399
     - 6, 7.568
   * - closed-loop f0 (kHz) and damping at that trim
     -
     - 9.52, 1.02
     - 9.27, 1.22
     - 9.28, 0.82
   * - TIA offset, nominal and sigma of 10 samples (uV)
     -
     - -15.4, 23.9
     - -32.8, 9.4
     - -119.7, 178.6
   * - code-32 current (nA), worst carry (15 to 16) sigma of 20 samples (nA)
     -
     - 16.25, 0.034
     - 16.35, 0.036
     - 16.57, 0.030
   * - processor time of the ``model`` bench (min)
     - aim 5
     - 4.8
     - 4.8
     - 4.5
   * - processor time of the ``model_sndr`` bench (min)
     -
     - 2.3
     - 2.4
     - 2.1

The TIA's output noise from ``.noise`` (0.27 to 0.29 mVrms from 10 Hz to 1 MHz) is that of the unchopped circuit, so
it holds the amplifier's flicker noise, which chopping removes. It dominates the noise-only SNDR. The slow figure
misses the stretch row through the bend of the transfer (design notes).

With bits 4 and 5 of the DAC on each other's code lines (``tests/faults/dac_bit_lines_swapped.patch``) the model at
typical reads a code-32 current of 8.12 nA, trims to 7 (12.0 Mohm), and leaves baselines from 8 nA up over-cancelled,
with a worst residual of -8.81 nA, so ``baseline_residual`` fails (-8.68 nA at slow and +15.0 nA at fast, CI's run of
0ce97ca). The transfer row still agrees (0, 0 and 1 LSB), because the transistors and the model share the swapped
bits.

Temperature
~~~~~~~~~~~

``make model-temperature`` calibrated the model with a 7.5 nA baseline at each corner's temperature and read it with
the blocks simulated at the new temperature, TRIM and CODE held. The gain is read from codes over +-40 nA steps, and
the residual is the current left at IN. These are datasheet figures and no row.

.. list-table::
   :header-rows: 1

   * - Corner, calibrated at
     - Read at
     - Trim, code
     - Gain (Mohm)
     - Residual (nA)
   * - typical, 27 C
     - 27 C / 2 C / 52 C
     - 2, 15
     - 7.744 / 8.201 / 7.307
     - -0.116 / -0.124 / -0.115
   * - slow, 0 C
     - 0 C / 25 C / 50 C
     - 0, 14
     - 8.384 / 7.798 / 7.288
     - 0.343 / 0.355 / 0.364
   * - fast, 70 C
     - 70 C / 45 C / 20 C
     - 6, 14
     - 7.573 / 8.027 / 8.501
     - 0.249 / 0.400 / 0.456

The gain follows rhigh's -2300 ppm/K, so 50 K of cooling from 70 C at the fast corner leaves 8.50 Mohm, inside the
5.5 to 9.5 Mohm window. The residual grows as the channel cools after a hot calibration and reaches 0.456 nA after
50 K, 0.044 nA from the limit, so a new calibration after 25 K of change stays the datasheet's advice. The runs hold
a single baseline and nominal devices (no offset or carry sigma), and 70 K of cooling was not run.
