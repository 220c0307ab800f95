Design notes
============

Each design failure met while building the channel is kept here with its cause and fix.

Controller and simulation
-------------------------

- **Outputs above bit 31 never moved in d_cosim.** The Icarus shim of ngspice's d_cosim packs each Verilog port into one
  32-bit VPI word, so bits 32 to 52 of a single 53-bit output port were lost, and when they did change ngspice looped
  without end. The wrapper now splits the output vector into two ports. The SPICE node list is unchanged, because nodes are
  listed port by port from the highest bit down. ``tests/cases/cosim_smoke.sp`` checks every bit group.
- **The whole-channel transient took about 150 time points per microsecond.** The comparator was clocked by the inverted
  CLK_SAR in every cycle, so it regenerated 50 times a frame although only 10 decisions are read, and it did so in the
  wait frames of the calibration too. At about 3 ms of device evaluation per Newton iteration this put a 2.3 ms run near
  two hours. The comparator clock is now gated in the parent by a kit
  NOR gate of CLK_SAR and TRACK, so the comparator decides only in the eleven half cycles that the bottom plates are off the
  input (the last decision is not read).
- **The whole-channel bench ran its transient twice.** In batch mode ngspice runs the deck's ``.tran`` card again
  after a ``.control`` block that already ran it, and the second run cannot reuse the Icarus simulation. The channel and
  ADC decks now end their control blocks with ``quit``.
- **The channel's operating point did not converge.** The controller's outputs are all low until its first event, so
  at time zero no feedback tap is selected and the TIA has no DC path. The channel bench now ramps the supply, the
  references, IBIAS and the pore bias from zero in 1 us, which is also how the chip powers up, and starts the clocks
  after the ramp.
- **XSPICE cut the transient tolerance.** ngspice lowers trtol to 1 whenever XSPICE devices are present. The channel
  and ADC benches set ``xtrtol=7``, which removed a quarter of the time points in a 100 us trial run of the channel.
- **The start-up calibration failed in the first whole-channel run at typical.** With the first-cut blocks the gain
  step read 119 codes for 16 nA, as expected at trim 0, but the zero readings before and after code 32 were 506 and 499,
  7 codes apart. The repeated step read 499 and 506, and the third try ran into the bench's own +40 nA step, because the
  bench timed its steps for a calibration without repeats. The controller treated the difference as a pore event and
  ended in CAL_FAIL, as it must. With the final blocks (wider CH2 and CH3 switches, reworked comparator) the zero
  readings agree (504 and 504, code 32 at 627, trim 2), so the cause lay in the blocks that changed. It was not
  isolated.
- **The whole-channel transient stops with "timestep too small".** With the final blocks the run stops at 1.06 ms at
  typical, in the baseline search, and at 303 us at the slow corner, at the first converting frames. A 0.4 ms trial at
  the slow corner with ``chgtol=1e-15 vntol=1e-5 rshunt=1e12``, the options that the ADC bench rework uses against
  stalls while the latch regenerates, ran past 303 us and converted (codes 515 and 499). The channel deck does not carry
  them yet, because no whole run with them was made.

Front end
---------

* The PMOS curves of the gm/ID table did not move with Vgs: ``tables.py`` issues ``reset`` between the NMOS and
  PMOS sweeps, which drops the saved device vectors, so the PMOS rows repeat one point. We sized from tables
  regenerated with the save repeated after the reset, and ``size_frontend.py`` stops on a flat curve.
* ngspice node names are case-insensitive, so internal tap nodes named like the T ports shorted the string to
  the controls. The taps are ``tap0`` to ``tap7``.
* The first stage's second device was first a small NMOS. Its Vgs differed from the load's by 20 to 50 mV over
  the corners, and a first stage that swaps its diode and output roles turns that into about 20 uV of input
  offset per mV. The second stage became an exact replica of the load fingers and CH2 moved to the pair's drains,
  with the load chopped under the cascodes (CH3).
* The replica's narrow fingers leak through the gate at the finger edges (9 pA a finger at typical, 25 pA at
  ff and 70 C). On ``x`` alone they gave 0.6 mV of static offset at typical and 1.8 mV at ff and 70 C. A copy
  of the gate structure on ``gl`` balances it; with its drain on VDD it leaks more, and 18 fingers rather than
  20 null the imbalance (the static offset moves by about 95 uV a finger at ff and 70 C).
* The conducting tap gate (1/0.13 um NMOS and PMOS) put 20 pA of gate current into IN at ff and 70 C, 140 uV at
  the output. 0.3/0.13 um gates cut it to about 8 pA.
* Without cascodes the NMOS loads (gm/gds near 40) left the first stage with a gain of 60 to 300, too low against
  the second stage's systematic offset.
* A PMOS DAC unit with its source on IN behaves as a conductance of 33 I, 0.5 uS at code 30, and quadrupled the
  amplifier's noise there. The units are NMOS with their drains on IN.
* A diode-connected NMOS reference at 0.5 nA a unit sat at 5 to 50 mV of Vds at ff and 70 C; the code-32 current
  read 9 to 27% high. The follower-driven reference with its cascode on VCM fixed it.
* The DAC reference loop oscillated without a dominant pole; 1.5 pF on IREF fixed it.
* The first DAC used five devices a unit and made the offset transient 12 minutes long. Four devices a unit, a
  fingered reference and 240 us of transient bring it to under 3 minutes.
* CH2 and CH3 at 0.5/0.13 um sit close to threshold at the slow corner while carrying the branch currents. With
  mismatch they left -1 to -4 mV of chopped offset there, and one run lost its timestep. At 2/0.13 um the same
  samples read 33 to 39 uV.
* The transient lost its timestep at a chopper edge past 250 us in some slow-corner runs ("trouble with node
  vdd"), with 1 ns or 5 ns clock edges alike. A stiffer supply (0.5 ohm, 100 pF) was not the cause; the run now
  ends at 240 us. The supply is 2 ohm and 1 nF in all four benches.
* The operating-point check first allowed 2 mV between IN and VCM; a static phase with mismatch legitimately
  reaches that, so the check allows 20 mV.
