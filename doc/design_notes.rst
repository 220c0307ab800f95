Design notes
============

Each design failure met while building the channel is kept here with its cause and fix.

Controller and simulation
-------------------------

- **Outputs above bit 31 never moved in d_cosim.** The Icarus shim of ngspice's d_cosim packs each Verilog port into one
  32-bit VPI word, so bits 32 to 52 of a single 53-bit output port were lost, and when they did change ngspice looped
  without end. The wrapper now splits the output vector into two ports. The SPICE node list is unchanged, because nodes are
  listed port by port from the highest bit down. ``tests/cases/cosim_bits.sp`` checks every bit group.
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
  references, IBIAS and the pore bias from zero in 3 us, which is also how the chip powers up, and starts the clocks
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
- **The whole-channel transient stopped with "timestep too small".** The first cut stopped at 1.06 ms at typical and at
  303 us at slow, and every slow adc_dc sample stopped 16 to 45 ns after a comparator clock edge. The cause and the
  changes that followed are in the next section.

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
  of the gate structure on ``gl`` balances it. With its drain on VDD it leaks more, so it has fewer fingers than the
  replica's 20 (18 in the first cut, 19 since the offset repair below).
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

Newton failures in the comparator's regeneration
------------------------------------------------

The first cut stopped with "timestep too small ... cause unrecorded" in the SAR and channel benches, always during a
comparator decision. We reduced it to the comparator alone (``sg13g2_inv_1`` clock, both inputs at VCM through the
top-plate source impedance, clocked every microsecond, slow corner with mismatch). There 13 of 20 mismatch seeds stop
within 200 decisions, seed 13 already at the first one (1.05025 us). The time points, and so the stops, are unchanged
when every node is saved or when a ``stop when`` ends the run. A 100-decision run of 20 seeds takes 80 s on 6 cores, so
each variant below was judged by that count.

What the runs showed, in order:

- Every device reads NaN after the stop, although no evaluation on a DC grid of one NMOS and one PMOS (every terminal
  from -0.15 to 1.25 V, and the gate out to +-300 V) returns a non-finite value. The failing solution was therefore
  produced inside the Newton iterations of the failing step.
- With a diagnostic copy of the kit's model files (never used for a result), turning the PSP gate current off
  (SWIGATE = 0) in every device removed every stop (0 of 20), and so did turning off only the gate-channel component
  (IGINV = 0). The overlap component (IGOV = 0) changed nothing (10 of 20), nor did the induced gate noise node
  (SWIGN = 0, the same stops at the same times). Gate current off in the comparator alone left 1 stop, in the kit
  cells alone none, in either kit cell alone 8 and 11: it is not one device.
- The kit's PSP 103.6 source, compiled here with OpenVAF and a print of every evaluation beyond 2.5 V (a diagnostic
  model only), shows what happens. Newton iterates of 3 to 20 V are routine at decisions and recover. At the stop,
  one iterate diverges through the whole comparator to 1e3 V and then 1e11 V, the gate-channel terms overflow, and the
  solution becomes NaN. The divergence starts where the decision is moving fastest at that step: the latch nodes
  ``xp`` and ``xn``, the isolating inverters, or the SR latch and output inverters.
- ngspice's OSDI interface evaluates every device from the last Newton iterate, with no prediction from the stored
  states. After a NaN iterate no smaller step can recover, which is why every step size down to 1e-19 s fails and why
  the trouble node is simply the first free node of the netlist (``vdd``, or ``vddb`` when the supplies were split).
- The step grows to about 1 ns during the slow start of regeneration (0.19, 0.17, 0.28, 0.55, 1.0 ns before the
  seed-13 stop), so the fast end of a decision can fall inside one step.

Circuit changes tried (stops out of 20 seeds):

.. list-table::
   :header-rows: 1

   * - Change
     - Slow, 100 decisions
     - Slow, 200 decisions
     - Typical, 200 decisions
   * - first cut
     - 7
     - 13
     - 2
   * - supply 2 ohm and 1 nF, or 10 ohm and 10 pF, instead of 0.5 ohm and 100 pF
     - 9, 14
     -
     -
   * - 5 fF on COMP and 10 fF on the comparator clock
     - 14
     -
     -
   * - reset devices of ``xp`` and ``xn`` at 0.3 um (less feedthrough above VDD)
     - 10
     -
     -
   * - clock buffer's second stage at a quarter of its width (slower reset edges)
     - 9
     -
     -
   * - latch at 0.26 um
     - 2
     -
     -
   * - latch at 0.5 um
     - 1
     -
     -
   * - latch at 0.26 um and 5 fF on ``xp`` and ``xn``
     - 1
     -
     -
   * - latch, tail and isolating inverters at 0.26 um (committed)
     - 0
     - 1
     - 2
   * - the above with 5 or 10 fF on ``xp`` and ``xn`` (runs ended early)
     -
     - 2 of 12, 1 of 11
     -
   * - isolating inverters, SR latch and output stage at 1 um, 2 fF on every net
     -
     - 1
     - 3
   * - the above with 20 or 50 fF on ``xp`` and ``xn``
     -
     - 3, 3
     -

The committed comparator runs its latch, tail and isolating inverters at 0.26 um. That lowers the rate at slow more than
tenfold and leaves it unchanged at typical, at about one stop in two thousand decisions there. No change of the circuit
bounds a Newton iterate, so none of these removes the failure. Simulator options only move the time points (itl4,
reltol, rshunt, cshunt and the integration method were tried by the first cut) and are not used. Whether a given bench
runs to its end is decided by its own time points, which do not change between runs of the same netlist. The runs that
back each row are named in the review table and in ``signoff/pending``. With the committed comparator the channel stops at
1204.5 us at typical and at 359 us at slow. At fast it calibrates completely (CAL_DONE at 1911.5 us, trim 6, code 3) and
stops at 1958 us, 46.5 us later, after an Icarus 'time reversal' at 1601.5 us. adc_dc at slow runs 15 of 20 samples to
the end.

Other failures of this round
----------------------------

- **The cap DAC's reference paths had floating middle nodes.** Each path was a bit switch in series with an enable
  switch, so ``ref_p`` and ``ref_n`` floated whenever both were off. Each bit now has one switch to each reference,
  gated by NAND(Bk, REFER) and NOR(Bk, RENB).
- **A settled decision flipped at typical in adc_dc.** At the CLK_SAR rising edge after the bit-5 decision the latch
  went from 1.2/0 V to 0.14/1.01 V within one 0.2 ns step, and the SR latch took the wrong state. The analog truncation
  tolerance of 7 let that step through. The SAR bench now sets ``xtrtol=3``. The channel bench still sets 7, and its
  calibration readings (515, 504, 630, 503 at typical) show no such flip, but a wrong decision there would not be
  caught. Moving it to 3 changes every time point of the channel and is left for the next channel runs.
- **adc_dc spent 250 of its 410 us before the first reading.** The bench's controller image now has no settling
  frames and a single zero conversion.
- **A pore event over one code-32 reading loaded a wrong trim.** The gain step compared only its two zero readings.
  It now reads 0, 32, 0, 32 and both pairs must agree within 2 codes.
- **A pore blocked at both zero readings and open at both code-32 readings reads as a smaller gain.** No rule on the
  four readings can tell it from a lower gain, so it stays a listed miss of the controller's testbench.
- **Without waits the 0/32/0/32 readings agree from the second try on.** They repeat each cycle, so the gain reads
  about 27% short and TRIM 7 loads silently. Only the waits prevent it, and the testbench's NO_WAIT build asserts it.
- **ngspice's Icarus bridge can hang on an image that does not load.** The bit-order deck runs the image on its own
  first and fails cleanly.
- **The DAC reference loop rang with the larger gate line.** Four times the unit area, then the 20 nA reference, gave
  23 to 32% undershoot on a 5% reference step with 1.5 to 4.5 pF on IREF. IREF now carries 12 pF.
- **The bias mirror ratio moved with the corner.** An NMOS DAC leg stacked three high under the single-device diode
  read 3.8 to 5.6% low. Every copy now keeps its diode's structure.
- **More follower current starved the PMOS copy.** A follower resistor of 0.5 or 1 Mohm raised IREF until the copy
  lost headroom, and the code-32 current fell 11% at typical and 8% at slow. The resistor stays at 2 Mohm.
- **The code-30 noise came from the 10 nA reference chain.** Shot noise of the copy (4.5 pA) and of the reference
  (3.7 pA), with flicker of the copy and the NMOS leg, common to every unit. The chain now runs at 20 nA on larger
  gates. 5 pArms would need every stage at 150 nA or more, about 31000 um2 of reference.
- **The offset's systematic part came from the leakage balance.** With 18 fingers on xm9 the typical offset was
  +41 uV. 19 fingers leave +2.4 uV. Charge injection of CH1, the lead of P1B, dead time and CH2/CH3 were each tried in
  scratch runs and were not the cause.
- **The fast-corner offset transient settles to one of two values.** Nominal runs read -20 or -136 uV depending only
  on whether xm9's junction areas are written out or computed by the kit, with operating points equal to six digits.
  The cause is not found.
- **tia_offset printed a negative Rf.** A fresh operating point at -4 nA failed in slow sample 17 and the deck
  referred the offset through -7.5 Mohm. Rf now comes from a DC sweep with a virtual-ground check.
