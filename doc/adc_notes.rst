SAR ADC analog blocks
=====================

The converter is a 10-bit charge-redistribution SAR with bottom-plate sampling. ``sar_cdac`` holds the input
mux, the binary cap_cmim array, the bottom-plate switches with their gates and the top-plate switch.
``comparator`` is a StrongARM latch with an SR latch. The controller supplies MUXV, TRACK, TOP and B through
kit buffers, and reads COMP back through one. The comparator is clocked by a kit NOR of CLK_SAR and TRACK, so it
evaluates only while CLK_SAR is low and the bottom plates are off the input. Every size comes from
``sizing/size_adc.py``, which reads the gm/ID, switch and delay tables of ``sizing/tables.py`` and prints each
device with its reason.

Cap DAC
-------

The array has 1024 identical units of 1.42 um by 1.42 um (3.25 fF at typical). Bit k is 2^k units, built as
a binary tree of small subcircuits, and the dummy is one more unit. We repeat units rather than draw one
cap_cmim per bit, because the model adds 40 aF/um of perimeter to 1.5 fF/um2 of area, and only the area
term moves with the cap corner. A single instance whose side is solved for the exact ratio at typical is off
by about 0.6 % in the MSB at the wcs corner, some 3 LSB. Units keep the ratio at every corner, and each unit
draws its own mismatch (a 60-instance check of four-unit banks gave 0.42 % against the 0.37 % expected).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow (cap wcs)
     - Fast (cap bcs)
   * - Array capacitance
     - 3.33 pF
     - 3.64 pF
     - 3.02 pF
   * - kT/C with the top-plate parasitic
     - 35.6 uVrms
     - 32.4 uVrms
     - 40.0 uVrms

The unit side is the smallest that keeps kT/C at 40 uVrms at the fast corner, against 50 uVrms. The unit
mismatch of 0.70 % gives an MSB step of 0.23 LSB sigma.

Sampling and conversion run as follows:

- While TRACK is high every bottom plate, and the dummy, follows the mux output, and TOP holds the top plate
  at VCM. The top plate opens first, on the falling edge at k = 37.5, and that instant is the sample.
- When TRACK falls, bit k goes to VREFP for Bk = 1 and to VREFN otherwise, and the dummy goes to VREFN.
  Since the dummy samples the input too, the array holds 1024 units in both phases and VCM converts to 512.
  A dummy held on VREFN would scale the transfer by 1023/1024, 0.75 LSB over the 0.6 V of the testbench.
- The plates keep the last code until TRACK rises again, so the TIA only supplies the charge of the change.

The mux, the bit input gates and the top-plate switch sit at mid-rail, where both devices of a transmission
gate are weak at the slow corner (79 kohm um at 0.54 V). Each takes a third of the time constant that settles a
full-scale step to 0.1 LSB in a half cycle: 16.5 um for the mux and 16 um for the top switch (4.9 kohm each),
and bit gates in proportion to their capacitance (8.15 um for the MSB down to the 0.3 um floor). The
resulting time constant is 54 ns at slow. The TIA's own output impedance is not inside that budget.

Each bottom plate reaches VREFP through one PMOS and VREFN through one NMOS. The PMOS gate is NAND(Bk, REFER)
and the NMOS gate is NOR(Bk, RENB), both small gates of our own inside the bit, so every node of the
reference path is driven in every state. REFER is a NOR of TRACK and the input gates' enable, and the input
gates' enable is a NOR of TRACK and REFER's buffered copy. The two loops give break-before-make in both
directions. The reference gates take REFER and RENB directly, so they open two gate delays before the input
gates close. The margins below were measured around the zero conversion of the testbench (first 56 us, no
mismatch, MSB and LSB gates).

.. list-table::
   :header-rows: 1

   * - Edge
     - Typical
     - Slow
   * - TRACK falls: input NMOS gate below 20 % to MSB reference PMOS gate below 50 %
     - 0.35 ns
     - 0.62 ns
   * - TRACK rises: reference PMOS gate above 50 % to input PMOS gate below 50 %
     - 0.45 ns
     - 0.73 ns
   * - TRACK rises: reference NMOS gate below 50 % to input NMOS gate above 20 %
     - no bit on VREFN
     - 0.58 ns

The reference switches settle their plates in 10 ns or less at slow (0.65 um PMOS and 0.3 um NMOS for the
MSB). That is far faster than the half cycle needs, and it is set by the comparator's kickback, described
below.

Estimated wire loads sit on the top plate (40 fF), the input bus (30 fF), the four control lines along the
array (10 fF each) and the two largest bottom plates.

Comparator
----------

The StrongARM latch evaluates while CLK is high. Its input pair is small (1 um by 0.26 um) and its tail weak
(0.4 um by 0.26 um), and two 363 fF MIM capacitors on the integrating nodes set the integration time, and with it
the noise. The latch is the StrongARM's NMOS cross-coupled pair alone: two always-on long PMOS (0.15 um by 4 um,
about 1.4 uA at typical) pull the losing node back to VDD in place of the cross-coupled PMOS pair, whose losing-side
device turned on with its drain near VDD and made ngspice's Newton step diverge (design notes). Each NMOS of the
pair has 120 kohm of rhigh (0.5 um by 36.8 um) under its source, so that its current rises with the resistor rather than exponentially
as the integrating nodes fall, which stopped the transient when it happened within one long step; decisions of
+-2 mV take 56 to 78 ns at slow and the winning node holds at 0.17 V. Inverters isolate
the latch nodes from the NOR SR latch, and OUT is the buffered SR state. The latch, the tail and the isolating
inverters are 0.26 um long. The figures below were taken with the first cut's minimum-length latch and its PMOS pair
and were not rerun; the integrating stage that sets the noise is unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Noise, slow / typical / fast
     - 0.078 / 0.118 / 0.147 mVrms
     - ``size_adc.py``, 4kT/(gm/ID C dV) with gm/ID from the tables, an estimate
   * - Noise from the simulated gm integral, slow / typical / fast
     - 0.08 / 0.11 / 0.145 mVrms
     - transient of the comparator alone, an estimate
   * - Offset, 17 mismatch samples at slow
     - 9.1 mV sigma, 19.8 mV worst
     - comparator alone, input ramp of 0.25 mV steps
   * - Supply current at 1 MHz
     - 0.8 to 0.9 uA
     - comparator alone

ngspice's devices are silent in transient, so the noise is the integrator estimate above, with gamma = 1. The
limit is 0.25 mVrms. The offset is removed by the zero conversion and costs at most a few percent of the
span.

The pair is small on purpose. At the start of each evaluation its channel charge kicks the floating top plate.
The bottom-plate switches absorb that kick only as fast as their own time constant, so the share still on the
top plate at the decision depends on which plates sit on which reference, that is, on the code. With a
5 um by 0.26 um pair and a 2 ns integration the threshold moved by up to 1.2 mV from one code to another. The
small pair cuts the kick fivefold, and the weak tail stretches the integration to 5 to 30 ns. The reference
switches keep their 10 ns for the same reason.

Testbench adc_dc
----------------

The testbench runs ``sar_cdac``, ``comparator`` and the RTL controller in d_cosim, manual mode. Between them
sit exactly the cells of ``afe``: a kit buffer on each of MUXV, TRACK, TOP and B0 to B9, a kit buffer on COMP,
and the comparator clock from ``sg13g2_nor2_1`` of CLK_SAR and TRACK with 10 fF of wire. VCM, VREFP and VREFN
come through 1 kohm with 20 pF, the input through 10 kohm with 4 pF (the TIA output and its feedback
capacitor), and CLK_SAR and CLK_CHOP through 50 ohm with 1 ns edges.

The controller image ``build/rtl/orgel_ctrl_adc.vvp`` is the controller with SETTLE_FRAMES = 0 and
ZERO_CONVERSIONS = 1. Its first frame
starts at 4.5 us and converts VCM (the zero conversion, which this figure does not use), and the next three
frames convert the three inputs (VCM - 0.3 V, VCM + 0.01 V, VCM + 0.3 V). Each input changes while the array
converts the one before it, so every reading starts from the previous code. The run ends at 203.5 us, half a
microsecond after the third result.

The deck reads DOUT half a cycle after each DVALID, and averages the input and the span VREFP - VREFN at the
pins over cycles 30 to 37 of the same frame. ``code_error_lsb`` is the difference of codes minus
(V2 - V1)/LSB, LSB = span/1024, taken over the three pairs, and the largest in magnitude is printed with its
sign. The specification's limit is 2 LSB either way.

The figure is printed only when all of the following hold, and otherwise the deck names the missing reading
and prints ``adc_dc: no code_error_lsb``:

- the transient reached its stop time (ngspice exits normally after an aborted transient),
- each of the three DVALID edges was found, and each code, input and span measure succeeded (every measure
  starts from -1, which no reading can take, because a failed measure keeps its old value),
- each code is a whole number, so no bit was undefined.

``tests/test_adc_dc.py`` runs the testbench at typical with the transient cut at 170 us, between the second
and the third reading, and checks that the third reading is named missing, the first two are not, and no
figure is printed.

Step settings
~~~~~~~~~~~~~

The deck sets no simulator option. Method and reltol are the project's (gear, 1e-4). Two step settings were
chosen from runs of the deck at typical, schematic, no mismatch, with only the named setting changed:

.. list-table::
   :header-rows: 1

   * - Setting
     - Codes
     - code_error_lsb
     - CPU time
   * - ``xtrtol=7``, print step 0.1 us, run of 209.5 us
     - 129, 544, 897
     - 18.2
     - 1 min 50 s
   * - ``xtrtol=7``, print step 0.5 us, run of 209.5 us
     - 132, 527, 900
     - 1.80
     - 1 min 33 s
   * - ``xtrtol=7``, print step 0.5 us
     - 128, 527, 900
     - 4.01
     - 1 min 43 s
   * - ``xtrtol=3``, print step 0.5 us
     - 130, 527, 898
     - 0.20
     - 2 min 17 s
   * - ``xtrtol=1``, print step 0.5 us
     - 130, 527, 898
     - 0.20
     - 2 min 56 s

ngspice lowers trtol to 1 whenever XSPICE devices are present. With the analog default of 7, a latch that
had settled could flip within one time step after a CLK_SAR edge, and the SR latch passed the wrong decision on
(the code 544 above is one such flip in bit 5). 3 gave the codes of 1 at three quarters of its CPU time at typical,
but at ss and 1.32 V it flipped a decision too (2.20 LSB, crossings notes), and at slow it let the Newton failures
of the design notes through. The deck keeps ngspice's own setting of 1. The print step of 0.5 us rather than
0.1 us saves about 15 % and leaves the step limit to the clock edges.

Results
~~~~~~~

All runs are on the schematics with estimated wire loads, and use the comparator of the first cut.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes
     - code_error_lsb
     - CPU time
   * - ``adc_dc``, typical, no mismatch
     - 130, 527, 898
     - 0.20
     - 2 min 14 s
   * - ``adc_dc``, slow, no mismatch
     - none, stopped at 51.0 us
     - not printed
     - 36 s to the stop
   * - ``adc_dc``, slow, mismatch samples 1 and 2, ``xtrtol=7``
     - none, stopped at 197.0 us and 102.0 us
     - not printed
     - 1 to 2 min to the stop
   * - ``adc_dc``, slow, 20 mismatch samples
     - not run
     - open
     -

With the reworked comparator and ``xtrtol=3`` (``signoff sim signoff/orgel_pore.toml adc_dc --corner slow``, 20
mismatch samples, schematic) 15 samples ran to the end and read -1.20 to +1.20 LSB, and samples 9, 13, 14, 17 and 19
stopped with 'timestep too small' 35 to 47 ns after a comparator clock edge. With ``xtrtol=1`` and the same circuit
all 20 samples run to the end and read 0.20 to 1.20 LSB (scratch copies of the deck, 3 to 4 min of CPU a sample on a
loaded machine). The same setting reads 0.20 LSB at ss, 0 C and 1.32 V in 198 s (``adc_linearity_cold_high``).

Design problems met
-------------------

.. list-table::
   :header-rows: 1
   :widths: 32 34 34

   * - Problem
     - Cause
     - Fix
   * - Bit ratios off by 3 LSB at the wcs cap corner with one solved instance per bit
     - perimeter term of cap_cmim does not scale with the corner
     - 1024 repeated units
   * - Transfer scaled by 1023/1024
     - dummy held on VREFN while tracking
     - dummy tracks the input, VREFN during conversion
   * - Comparator could not resolve 0.2 mV, 300 uA static current
     - SR latch node named like a latch node, nets merged
     - own names for SR nodes
   * - Decision depended on the last decision
     - NAND SR latch loading the latch nodes by its state
     - isolating inverters, NOR SR latch, balancing inverter on the unused output
   * - 'timestep too small' as the integrating node crossed threshold
     - MOS gate load with a steep C-V step
     - MIM integrating load
   * - Operating point failed (NaN on every node)
     - top plate floating with the controller's outputs low
     - ``.ic v(tp)`` at VCM in the testbench
   * - Node between the two reference switches of a bit floating whenever both were off
     - reference path built as a bit switch in series with an enable switch
     - one switch per reference, gated by NAND(Bk, REFER) and NOR(Bk, RENB)
   * - Code error 2.6 LSB at typical
     - kickback of a 5 um comparator pair on the floating top plate, absorbed by the plates more slowly than the
       decision
     - 1 um pair, 0.4 um tail, reference paths of 10 ns
   * - Testbench regenerated the comparator 50 times a frame, and printed -2046 when its readings failed
     - comparator clocked by an inverted CLK_SAR rather than afe's gated clock, placeholders used as readings
     - afe's NOR, buffers and clock load in the testbench, every measure checked
   * - A settled latch decision flipped one step after a CLK_SAR edge (code 544 for about 525 at typical)
     - truncation tolerance ``xtrtol=7`` accepted the jump of both latch nodes within one step
     - ``xtrtol=3``, later ngspice's own 1 (3 still flipped at ss and 1.32 V)
   * - Testbench spent 250 of 410 us before its first reading
     - controller waits four frames in manual mode before the zero conversion
     - controller image with SETTLE_FRAMES = 0 and ZERO_CONVERSIONS = 1 for this testbench

The PMOS rows of the gm/ID table do not change with VGS (every row repeats the value at full drive), so
``size_adc.py`` uses the NMOS rows, the switch table and the delay table only. No device here is sized by
PMOS gm/ID.
