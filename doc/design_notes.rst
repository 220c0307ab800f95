Design notes
============

Each design failure met while building the channel is kept here with its cause and fix.

Controller and simulation
-------------------------

- **Outputs above bit 31 never moved in d_cosim.** The Icarus shim of ngspice's d_cosim packs each Verilog port into one
  32-bit VPI word, so bits 32 to 52 of a single 53-bit output port were lost, and when they did change ngspice looped
  without end. The wrapper now splits the output vector into two ports. The SPICE node list is unchanged, because nodes are
  listed port by port from the highest bit down. ``tests/cases/cosim_bits.sp`` checks every bit group.
- **A pore event can still load a wrong trim.** The logic bench around the model found no controller failure, but a
  5 nA blockade over both zero readings of the gain step and neither code-32 reading loads TRIM 6 for 2 at typical
  (11.17 Mohm), 3 for 0 at slow and 7 for 6 at fast, with CAL_FAIL low. The four readings are exactly those of a
  channel with a smaller Rf, so no rule on one step can tell them apart. It is kept as a listed miss of the bench
  (``doc/logic_bench.rst``). Comparing two whole gain steps would catch a blockade confined to one step, at 20 more
  frames for every start-up.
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
  and ADC benches first set ``xtrtol=7``, which removed a quarter of the time points in a 100 us trial run of the
  channel. That looser tolerance later turned out to cause the Newton failures of the benches (below), and both
  benches are back at 1.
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

The benches' stops are not the gate-current overflow
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The comparator-alone deck fires with equal inputs, and there every stop was the gate-channel overflow above. The
benches do not stop that way. With the gate-channel current off in every device (the same diagnostic model copy),
adc_dc slow samples 9 and 17 still stopped at exactly their times with the kit's model (152.041 us and 201.047 us),
and the whole channel at typical still stopped at exactly 1204.5 us. A run with every node saved from time zero
(the time points do not change) shows the channel's last accepted point at that CLK_SAR rising edge with every node
settled: the stop is the first step after the edge, where the controller sets a bit, the cap DAC drivers switch and
the comparator resets at once.

An evaluation print of every PSP instance beyond 2.5 V (the diagnostic build of the kit's PSP source, whose time
points differ, so sample 9 stopped at 100.04 us there) shows the failing Newton iterate of the SAR bench. The SR
latch and output inverters reach 400 to 630 V in its first iteration while the StrongARM latch nodes stay inside
2.5 V. The kit buffer behind the comparator follows, and the iterate spreads back through the input pair into the top
plate and the cap DAC switches, reaching 1e7 V and more. The SR latch is a second regenerative loop with a few
femtofarads on its nodes, flipped in one step that is long against its own time constant. With no limiting in the
PSP source, the Newton step diverges wherever such a loop crosses its switching point.

Attempts of this round, in adc_dc at slow (mismatch samples) unless stated:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - comparator-alone deck: 50 kohm and 50 fF (ideal) between each latch node and its isolating inverter, at the
       comparator clock input and at its output
     - typical, 1000 decisions in each of 20 seeds: no stop (the committed comparator: 2 of 20 within 200)
   * - the same with kit devices (rhigh, cap_cmim), slow, 400 decisions
     - 1 stop of 20, at 7.03 us
   * - no SR latch: a transmission gate per side follows the isolating inverter during evaluation and holds through
       the reset
     - samples 9 and 17, which stop with the SR latch, ran to the end at tolerance 3, but at tolerance 1 codes
       moved by one in some samples (1.8 and 2.2 LSB in samples 1 and 4 against 0.2 and 1.2), because the hold
       node shares the last decision back into the latch at the next evaluation
   * - no SR latch, two inverters between each latch node and its hold gate, tolerance 1
     - codes equal to the SR-latch comparator's (0.2 and 1.2 LSB in samples 1 and 4), but samples 5 and 9 of the first
       12 stopped, 41 and 35 ns into a decision, now with the StrongARM latch itself at 42 V in the wild iterates
   * - the committed comparator, unchanged, with the truncation tolerance at ngspice's own setting of 1
     - all 20 samples ran to the end, 0.20 to 1.20 LSB
   * - the isolating resistors and capacitors of the first row with kit devices, tolerance 1
     - sample 17 stopped at 46.5 us; the others ran, with an error figure one LSB apart from the committed
       comparator's in 9 of 19

The benches had loosened the analog truncation tolerance that ngspice sets for circuits with XSPICE devices (7 in
the channel, 3 in adc_dc) to save time points. With ngspice's own setting of 1 the step stays short against the
comparator's regeneration, and every slow adc_dc sample runs to its end with the comparator as it was. Both benches now
keep that setting, at about 40% more time points. The hold without an SR latch and the isolating resistors were
not kept: the first moved codes and the second still stopped once. The comparator-alone deck has no XSPICE device,
so it runs at the analog tolerance of 7 and still shows the gate-current overflow with equal inputs; no bench runs
that way.

Whole-channel runs of this round still stop. In CI's run of 9f0d27b, the guarded, merged-finger core (reltol 1e-4, four
settling frames) the typical channel stopped at 2409.01 us, after CAL_DONE at 2061.5 us and inside the +40 nA step,
and the slow one at 1958.03 us, in the third gain-step try. The fast one ran to its end (gain 7.568 Mohm, residual
0 nA, trim 6, one try). With twelve settling frames and reltol 1e-3, the present deck, typical stops at 2207.02 us in the baseline search
and slow at 1603.01 us in the gain step, whose first code-32 reading (672) now equals the later ones. Fast runs to its
end (TRIM 6, CODE 3, 7.58 Mohm from its codes, residual 0) but logs a 35 ps Icarus time reversal at 1351.5 us.
Every stop lies 10 to 30 ns after the comparator's clock rose, in a decision, as before. With the channel's three
corners at 70 to 100 CPU-minutes each, no further circuit change could be judged in this round.

The losing side's PMOS
^^^^^^^^^^^^^^^^^^^^^^

The shortest deck that stops is now ``benches/comparator_stops.py`` (``make comparator-stops``, outside CI): the
comparator driven as in ``afe`` (CLK_SAR through the kit's NOR gate with TRACK low, 10 fF of clock wiring, the kit
buffer behind it), one decision a microsecond against a 3.3 pF top plate, the channel's tolerances (reltol 1e-3,
truncation tolerance 1, Gear) and a step of at most 1 ns. Each seed is one mismatch sample. With the comparator of
the previous round and equal inputs, 16 seeds of 1000 decisions stopped 5 times at typical (at 60.0, 186.0, 333.0,
522.0 and 642.0 us, each 11 to 14 ns into a decision) and 3 times at slow (2.04, 61.0 and 300.5 us); slow seed 3
stops in its second decision after 1.4 s of processor time.

That seed and typical seed 6 were rerun with every node and every latch device's operating-point values (vds, vgs,
ids, cgg, cdd, cgd, cdg, css, gm, gds) saved from time zero, which leaves the time points unchanged. Both stop in the
final regeneration, not in the SR latch, which held the state of the decision before. At slow the winning node
``xn`` falls through 0.67 V at 44 mV/ns while the losing node ``xp`` turns back from 0.91 V towards VDD; at typical
the sides are exchanged (``xp`` 0.86 V falling, ``xn`` 1.04 V turning). The device that changes region there is the
PMOS of the cross-coupled pair on the losing side: its gate falls through its threshold while its drain is within
0.2 V of VDD, the region in which a MOS-gate load had stopped the transient before. Over its last three accepted
points its cgg rose from 0.81 to 1.36 fF and its cdg from 2e-18 to 2.4e-16 F. Every other latch device changed
smoothly. The same seed with the step held to at most 0.1, 0.3 or 3 ns passed that decision, so the failure is the
Newton step across that region rather than a value at one bias point.

The latch now has no cross-coupled PMOS. Two always-on long PMOS (0.15 um by 4 um, gate on VSS, 1.4 uA at typical,
0.96 at slow, 1.8 at fast) pull the losing node back to VDD within 30 ns; the winning node ends at 10 mV. No latch
device now crosses its threshold with its drain near its source. Runs of this change (``comparator_stops`` with a
1 ns step limit, as the deck then was):

.. list-table::
   :header-rows: 1

   * - Run
     - Previous comparator
     - Without the PMOS pair
   * - ``comparator_stops``, typical, equal inputs, 16 seeds
     - 5 stops in 1000 decisions each (3 within the first 500)
     - no restore devices: no stop in 500 decisions each; with them (committed): no stop in 500 each
   * - ``comparator_stops``, slow, equal inputs, 16 seeds of 500 decisions
     - 3 stops in 1000 decisions each (2 within the first 500)
     - no stop in 500 decisions each
   * - ``comparator_stops``, typical, inputs swept +-40 mV so that the SR latch flips, 16 seeds of 500 decisions
     - no stop in 500 decisions each
     - no stop in 500 decisions each
   * - ``comparator_stops``, slow, inputs swept, 16 seeds of 500 decisions
     - not run
     - 1 stop (seed 5 at 456.5 us, on a CLK_SAR rising edge, where the comparator resets)
   * - ``adc_dc`` at slow, 20 mismatch samples and the 1.32 V crossing
     - all ran to the end, 0.20 to 1.20 LSB
     - all ran to the end, 0.20 to 1.20 LSB (``signoff sim``, schematic)
   * - ``channel``
     - typical and slow stopped in a decision
     - with the controller answering after 1 ns: typical logged an Icarus time reversal at 1101.5 us and stopped at
       1356.5 us, slow stopped at 2360.04 us, fast logged a reversal at 1351.5 us and stopped at 2156.0 us; after
       5 ns: slow and fast ran to the end, typical stopped at 2206.01 us, 10 ns into a decision (``signoff sim``,
       one corner each)

Source degeneration under the latch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The controller's answer delay moved the channel's time points but not the stops: the typical channel still stopped
10 ns into a decision. A slow channel run with every node saved from 2355 us (``.tran 0.2u 3.2m 2.355m 0.2u``,
which kept the stop at 2360.04 us) showed the winning latch node falling from 1.03 V to 0.88 V and 0.59 V over the
last two accepted steps, which were 4.3 and 4.6 ns long; the steps before them were 5.9, 6.7 and 8.5 ns.

The proxy deck had capped the step at 1 ns, shorter than the channel's steps at that point. With the channel's own
.tran card (step limit 0.2 us) the same deck stops within a few hundred decisions, and now serves as the test. With
every latch device's operating point saved from time zero (slow, seed 2, stop at 108.021 us), the stop lies in the
integration phase, before any node has moved far: ``dp`` and ``dn`` fall from VDD at 21 mV/ns, and the latch NMOS,
whose gates and drains sit at VDD, turn on from deep weak inversion as their sources fall. Over the last accepted step
(6.8 ns) one latch NMOS went from 0.16 nA to 23 nA; the next step, of the same length, would multiply it by a few
hundred more, and its Newton iteration failed, as did every shorter retry. The step doubles after each clock edge,
so it has reached about a third of the time since the edge when the pair turns on, whatever the tail current: the
fall of ``dp`` within one step at that point is set by how far ``dp`` must fall (about 0.4 V), not by its rate.

Variants of the comparator, 8 seeds of 300 decisions each with inputs equal and swept, slow, the channel's .tran
card (``benches/comparator_stops.py``):

.. list-table::
   :header-rows: 1

   * - Comparator
     - Stops (equal, swept)
   * - without the PMOS pair (the previous subsection)
     - 1, 3
   * - the same with 100 fF of cap_cmim on ``xp`` and ``xn``
     - 2, 4
   * - the same with a tail four times wider (shorter integration)
     - 1, 3
   * - the same without the reset of ``dp`` and ``dn``
     - 2, 4
   * - the same with 120 kohm of rhigh (0.5 um by 36.8 um) under each latch NMOS
     - 0, 0

With 120 kohm the typical and fast channels ran to their end (residual -0.10 nA and 0 nA, gain 7.74 and 7.57 Mohm
from the codes, ``signoff sim``, one corner each), but the slow one stopped at 661.051 us, 51 ns into a decision.
There the latch regenerated slowly from a small input (``xp`` 0.79 V and ``xn`` 0.97 V after 50 ns) while the step
had grown to 9 to 11 ns. The proxy deck with 16 seeds of 500 decisions at slow gave 0 stops with equal inputs and 2
with swept ones (47 and 68 ns into a decision). In one of them (seed 7) the SR latch changed state within one 11 ns
step while both of its inputs were low, and the run stopped 20 ns later: the accepted point itself held the wrong
decision. Further variants, slow, swept inputs, 16 seeds of 500 decisions:

.. list-table::
   :header-rows: 1

   * - Comparator
     - Stops
   * - 120 kohm under each latch NMOS
     - 2
   * - the same with 20 fF on each SR latch node
     - 1 (the same stop as before, at 140.047 us)
   * - 36 kohm (11 um)
     - 5
   * - 240 kohm (73.6 um)
     - 0
   * - 120 kohm, with the step limited to 3 ns (a setting no bench uses)
     - 0

With 240 kohm decisions of +-2 mV take 84 to 104 ns at slow and the winning node sits at 0.32 to 0.36 V, near the
isolating inverters' threshold, and the typical channel stopped at 1111.5 us, on a CLK_SAR rising edge, where the
comparator resets while the controller sets the next bit. That is the stop on a reset edge that the first round met
(the section above), and no change of this round addresses it.

The committed latch has 120 kohm of rhigh (0.5 um by 36.8 um) under each NMOS. Above about 0.26 uA the resistor, not the exponential,
sets their current. Decisions of +-2 mV take 56 to 78 ns at slow, 27 to 36 ns at typical and 18 to 22 ns at fast,
and the winning node holds at 0.17 V against the restore PMOS (a 12-decision run at each corner, outside CI). Runs
of this change, with the controller answering after 5 ns:

- ``channel`` at typical and fast (``signoff sim``, extracted TIA, and CI's run of ad0de67 with the same figures):
  both run to their end, as reported above; typical draws 16.8 uW (4.90 analog, 11.9 the controller's Liberty
  estimate).
- ``channel`` at slow: stops at 661.051 us, in a slow regeneration (above), in both runs. ``main_corners`` stays
  pending.
- ``adc_dc`` at slow, 20 mismatch samples and the 1.32 V crossing: all run to the end, 0.20 to 1.20 LSB, the same
  range as before.

So the change removed the stops at the start of regeneration in the proxy deck, which were most of them, and left
two kinds that this round did not remove: a slow regeneration from a small input that a 9 to 11 ns step crosses
(about one in 4000 decisions with swept inputs at slow), and the reset edge on which the controller also moves the
cap DAC. Both need a step short against the event. A step limit of 3 ns removed the first in the proxy deck, but
would at least double the channel's processor time, beyond the 60 minutes a run may take.

Other failures of this round
----------------------------

- **The latch's degeneration resistor was sized with the bare sheet resistance.** Its 36.8 um of rhigh was first
  written as 100 kohm (1360 ohm a square over 73.6 squares), without the width loss and end resistance that
  ``sizing/size_frontend.py`` already models for the Rf string; an operating point of the kit's rhigh reads
  119.5 kohm. The device was not changed, since every run above used it; ``sizing/size_adc.py`` now reports it
  through the same model, and these notes name 120, 36 and 240 kohm for the three lengths tried.
- **The channel's controller bridge logged Icarus time reversals.** With the controller answering 1 ns after an
  input event, ngspice rejected steps that Icarus had already run past, at typical (1101.5 us) and fast
  (1351.5 us), and signoff takes no figure from such a run. It answers after 5 ns now; no run of this round
  logged a reversal.
- **The cap DAC's reference paths had floating middle nodes.** Each path was a bit switch in series with an enable
  switch, so ``ref_p`` and ``ref_n`` floated whenever both were off. Each bit now has one switch to each reference,
  gated by NAND(Bk, REFER) and NOR(Bk, RENB).
- **A settled decision flipped at typical in adc_dc.** At the CLK_SAR rising edge after the bit-5 decision the latch
  went from 1.2/0 V to 0.14/1.01 V within one 0.2 ns step, and the SR latch took the wrong state. The analog truncation
  tolerance of 7 let that step through, and 3 let it through at ss and 1.32 V (crossings). Both SAR and channel
  benches now keep ngspice's own setting of 1.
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

- **The first code-32 reading at slow was 20 codes low, and the gain step retried.** In CI's slow channel run the
  readings were 497, 653, 497 and 673, so the two code-32 readings disagreed and the step repeated. The baseline DAC's
  reference node IREF carries 12 pF for the loop's stability and is charged by the 20 nA reference at power-up, so
  the DAC current takes about 800 us to settle at slow (a DAC-alone transient: 2.4% low at 600 us, 0.04% at 850 us;
  typical and fast are within 0.1% by 800 us). With 4 settling frames the first code-32 conversion came at 711 us,
  while the current was still rising. The controller now waits 12 frames after reset, so the gain step starts at
  861 us. A start-up current into IREF was not tried, because IREF ends at 0.39 V at fast and 0.85 V at slow, and
  no fixed clamp covers both.

- **The bit-order smoke deck failed once the controller waited 12 frames.** Its check points and COMP pattern are
  timed for four settling frames. Its test and ``make rtl-test`` now build it an image of its own with
  SETTLE_FRAMES = 4, and the deck is unchanged.
- **CI's timing table failed on the model benches.** ``model`` and ``model_sndr`` printed no processor time, so
  ``benches/run_times.py`` refused the run. Both now print cpu_seconds from their own and their children's usage.

Operating points and crossings
------------------------------

- **The first stage's gain is 172 at typical, 410 at slow and 51 at fast, not near 1000.** xm6's 120 um2 NMOS gate on
  ``x`` leaks 0.96, 0.25 and 3.3 nA with 6.8, 1.7 and 24 nS, most of the load on ``x`` at typical and fast
  (``tia_op`` and a 1 Hz ``.ac`` of the same circuit). No row fails (the whole OTA has a gain of 1100 at fast), so
  nothing was changed. Less NMOS gate area on ``x``, or a PMOS second stage with 17 times less gate conductance at
  fast, would raise it. Errors after CH2 are divided by this gain only.
- **At fast the cascodes sit 10 mV below their Vdsat and the load's top device 86 mV into triode.** The cascode bias
  puts e1 and e2 0.14 V below gl, which equals the cascodes' Vdsat, and the load stack keeps only 0.25 V at ff. It is
  recorded, not changed.
- **CH1 and the tap gates are 422 kohm at slow, not 263 kohm.** The switch table was made at 1 um and scaled to 0.3 um,
  and the narrow gate is 1.7 times weaker than that scaling. The gate is still under 0.5 Mohm, and the comments now give
  the run's figure.
- **adc_dc read 2.20 LSB at ss, 0 C and 1.32 V.** With the truncation tolerance at 3 a latch decision flipped within one
  step; at 1 the bench reads 0.20 LSB there. The bench now keeps ngspice's own setting of 1, at about 40% more time, and
  the crossing is a row of the project's configuration (``adc_linearity_cold_high``).

Layout of the TIA core
----------------------

- **DRC failed on Cnt.j, Gat.c, Gat.f, Act.c, pSD.i, Cnt.f and CntB.a1 in the first draw.** The gate-extension poly
  took the PCell stripe's right edge as its bottom and covered the active areas. Each stripe is now read as its
  x range and bottom.
- **DRC found contacts, Metal1, Via1 and Via2 off the 5 nm grid.** Centring CH1 and the pair on the axis put device
  origins off grid. Every device origin is snapped to 10 nm.
- **DRC M3.d (minimum area) on single-pin tracks.** A net with one pin in a channel got a 0.4 by 0.3 um track. Every
  track piece is at least 0.6 um long.
- **LVS refused the schematic with its wire loads.** The estimated ``cparasitic`` loads count as ideal elements. The
  drawn block has lost them; its extraction carries the wiring instead.
- **g1 and g2 carried 62 and 65 fF of wiring.** Every trunk ran in one corridor at the far left. Each trunk now lies
  near the median of its pins: 20.6 and 17.0 fF, and 2160 fF in all instead of 3001.
- **Metal4 trunks under the MIM bottom plates coupled into IN and xz.** Trunks are kept out from under the plates.

- **The planted compensation fault stopped biting once the TIA ran on its extraction.** The fault shrinks Cc in the
  netlist, while the rows simulated the unchanged drawing. The fault now rebuilds the layout (``make layout``), which
  draws every size from the netlist. Its first rebuild left the small Cc unwired, because the plate tabs stood 8 um
  either side of the plate's middle. They now stand a quarter of the plate's width in on plates under 32 um, which
  leaves Cf and Cc as they were. The patched drawing matches its netlist, and ``tia_loop`` reads -16.8 degrees there.

Processor time
--------------

CI prints the processor time of every bench run (``benches/cpu_time.py`` inside each deck). The budget is 200
CPU-minutes in all and 60 minutes a run. The whole channel is the long run, and we measured where its time goes in
copies of its typical deck cut to 150 us, with ``rusage all`` and every time point written out.

* Device evaluation is 85% of the time. Magic extracts every finger of the drawn core as its own transistor, so the
  core has 271 PSP instances where its schematic has 72, and the channel 701 in all.
* The channel takes about 100 accepted time points a microsecond while it only tracks, with 21% of the steps
  rejected and 3.2 iterations a point. Sixty percent of the points lie within 10 ns after a CLK_SAR rising edge.
  After each edge the step restarts near 6 ps and doubles some fifteen times before it reaches 200 ns.

What each change bought:

.. list-table::
   :header-rows: 1

   * - change
     - measured on
     - result
   * - adc_dc's controller image without settling frames and with one zero conversion
     - adc_dc at slow
     - 13 CPU-minutes a sample before, 3 to 4 after (with the truncation tolerance back at 1); kept
   * - four devices a DAC unit and a fingered reference (340 PSP devices in the DAC before, 48 now)
     - tia_offset
     - 12 minutes a run before, under 3 after; kept
   * - the channel's pore steps 92 CLK_SAR cycles after CAL_DONE, and the run ends after the -40 nA step
     - channel
     - the run no longer waits for a fixed 3.2 ms; kept
   * - parallel fingers of the extraction merged into one instance with the kit's multiplier
       (``layout/merge_fingers.py``; 271 transistors as 81 instances)
     - tia_gain at typical; the channel's first 150 us
     - 56.8 to 26.6 CPU-s with the same 7.7406 Mohm; 457 to 319 CPU-s with the same 15,000 points and 59,500
       iterations (load time 391 to 271 s); kept
   * - a maximum step of 1 us instead of 0.2 us
     - the channel's first 60 us
     - 6,093 points against 6,111 and 128 against 131 CPU-s; not kept
   * - clocks as smooth tanh edges of about 1 ns, with no breakpoints
     - the channel's first 60 us
     - 6,582 points, 2,462 rejected and 35,174 iterations, 178 CPU-s against 131; not kept
   * - reltol 1e-3 in the channel deck instead of the configuration's 1e-4
     - the channel's first 60 us
     - 3,554 points, 593 rejected and 13,306 iterations, 67 CPU-s against 131. A whole typical run read every
       calibration code within one LSB of CI's run of 9f0d27b at 1e-4 and reached 2.2 ms in 36 CPU-minutes, where the run at
       1e-4 took 94 for 2.4 ms. Kept for the channel alone, so that CI ends within its time. Two of the three whole
       runs log a time reversal of 20 to 35 ps in ngspice's Icarus bridge, which none of CI's runs at 1e-4 showed,
       and signoff takes no figure from such a run
   * - vntol 1e-5 and abstol 1e-11
     - the channel's first 60 us
     - 6,078 points and 114 CPU-s against 131; not kept

The merged fingers are exact for every nominal run, because equal devices on the same four nets carry equal currents
and charges. In a mismatch sample a merged instance draws one deviation of each kind. The kit scales its threshold
and mobility terms by 1/sqrt(m), as the fingers' average would, but not its width and length terms (4 nm and 2 nm),
so the merged netlist overstates the width mismatch of narrow fingers by up to sqrt(m). That matters for xm6 and
xm9, whose fingers are 0.15 um wide in groups of 17 to 20. The 20 typical offset samples of CI's runs of 9f0d27b and 867d042 read -124.2
to 167.9 uV (mean 8.6 uV, sigma 73.8 uV) on the merged netlist, where a copy on Magic's netlist read -39.1 to
125.2 uV (mean 45.7 uV, sigma 51.1 uV). The row holds on both, and the merged netlist is the harder of the two.
The 150 us copies ran beside other jobs, so their seconds compare only roughly; the point and iteration
counts are exact.

CI's run of 867d042 (reltol 1e-3 in the channel, merged fingers) printed 183.9 CPU-minutes for every bench but the
model benches, which printed no processor time then and take about 12 more. The channel took 103 CPU-minutes for its
three corners (51.8 for fast, the longest run), adc_dc 48 for its 21 runs and tia_offset 20. The whole CI took 66
minutes on 8 cores.

CI's run of ad0de67 printed 154.6 CPU-minutes for every bench, the model benches included. The channel took 73.8
(typical 33.0 and fast 34.8, both to their end; slow stopped after 6.0), adc_dc 42.9 for its 21 runs and tia_offset
20.2; the longest run was the fast channel at 34.8 minutes. The planted faults reran their rows in 152 s of wall time
outside that sum. The whole CI took 48 minutes on 8 cores. A slow channel run to its end would add about 30
CPU-minutes, which still leaves the sum near 190. CI's run of bbd8052, which changed only comments and the sizing
script's report, printed the same figure for every row and 149.7 CPU-minutes (longest run the fast channel, 34.9
minutes; 47 minutes on 8 cores).

CI's run of 0ce97ca adds the offset row's 20 samples at fast (41.1 CPU-minutes for the 40 samples of both corners,
which the rows ``offset`` and ``offset_typical`` share) and the transistor SAR conversions of the model benches
(``model`` 16.8 and ``model_sndr`` 10.0 CPU-minutes for their three corners). It printed 196.6 CPU-minutes in all,
3.4 under the budget: the channel 74.6, adc_dc 43.1 and the rest 11.0. The longest run was the fast channel at 35.4
minutes. The planted faults reran their rows in 669 s of wall time outside that sum, and the whole CI took 60 minutes
on 8 cores. CI's run of c23c127, whose benches were the same, printed 201.0 CPU-minutes on a busier machine
(channel 75.1, model 16.8, model_sndr 10.1), so the budget had no room for the machine's load. The model benches
now place the SAR offset with two conversions half an LSB apart instead of four a quarter LSB apart, which took
``model`` from 5.4 to 5.9 CPU-minutes a corner to 4.5 to 4.8 and ``model_sndr`` from 3.3 to 3.5 to 2.1 to 2.4
(``signoff sim`` of 6b3795c), about 6 CPU-minutes less in all. A slow channel run to its end would still take the
sum past 200.

Controller through the stock flow, and its power
------------------------------------------------

- **The stock synthesis gave 3,220 cells, and detailed routing took 11 CPU-minutes.** ABC's speed script, run against a
  1 MHz clock, duplicated logic and added 390 buffers (Yosys' own mapping of the same RTL gives 1,790 cells). The router
  started from 1,220 violations and needed eight iterations on two threads. A core at 30% utilisation instead of 45%
  took longer (14 CPU-minutes). The flow now synthesises with ``ABC_AREA = 1``, which gives 2,430 cells and a whole flow
  of about 9.5 CPU-minutes, routed clean.
- **The clock tree drew half of the routed controller's power.** The tree builder chose ``sg13g2_buf_16`` for all 53
  tree buffers, and the block drew 21.5 uW at typical, 10.6 uW of it in the tree. With ``CTS_BUF_LIST`` limited to
  ``sg13g2_buf_2`` and ``sg13g2_buf_4`` the tree draws 3.8 uW and the block 14.2 uW, with both slacks as before.
- **Port activity alone overestimated the controller by a factor of 3.6.** OpenSTA propagates activity from the ports
  into the netlist by probabilities, and on the Yosys netlist it read 41.3 uW where the same run's full activity gives
  11.4 uW. The controller is deterministic, so the channel's post step now replays the ports from reset on into the
  netlist in Icarus and dumps the power window. The replay's outputs are compared with the channel's after every
  strobe in the window, which also catches a wrong name or bit order in the mapping.
- **OpenSTA annotated only the 67 ports.** ``read_vcd`` takes its activity from each cell's pins in the cell's own scope,
  and a dump of the netlist's top level alone leaves every cell pin without one. Both testbenches now dump every level,
  and both scripts refuse a power report with an unannotated pin.
- **Icarus refuses the kit's Verilog cell views** ("ifnone with an edge-sensitive path is not supported"). The
  simulation models are written by Yosys from the typical Liberty instead, at run time and outside the repository.
- **The replay disagreed on TOP.** Outputs were first compared half a cycle after DVALID, which is the falling edge that
  raises TOP, and the zero-delay replay and d_cosim's 1 ns output delay read that edge differently. They are compared a
  quarter cycle after the strobe.
- **The channel's VCD reader refused an Icarus file.** Icarus writes a ``$comment`` after the definitions, which the
  reader took as an unreadable word. Comments are now skipped.

Real-number model and its bench
-------------------------------

- **The planted DAC fault gave no figure at slow, so CI did not count it as caught.** With bits 4 and 5 swapped the
  code-32 step reads 8 nA and the rule picks trim 6 (15.2 Mohm) at slow, where the +-40 nA transfer and the +-35 nA
  bend points drive the TIA off its virtual ground. The bench refused those sweeps as it refuses a measuring point,
  and the model run ended without a figure. Sweeps at the chosen trim are now noted and compared with the model
  instead, as the circuit's own transfer. Taps, DAC bits and offsets are still refused off the virtual ground.
- **The model missed the transistors' DC transfer by 3 LSB at slow.** With Rf taken from the slope at +-4 nA, the
  model read 81 at +40 nA where the transistors read 84. At ss, 0 C and 1.08 V the TIA's output sits at 0.206 V
  there, and the transfer bends by 1.8 mV at +40 nA and 0.7 mV at -40 nA, mostly as a square of the swing.
  Typical and fast agreed to the code. The model now carries a quadratic and a cubic term in the output swing,
  fitted at +-15 and +-35 nA, which the row does not compare, and the slow corner agrees to the code at all nine
  points.
- **The cap DAC's operating point failed with the top plate open.** To read each bit's share of the top plate, the
  bench runs ``sar_cdac`` converting with TOP low, and the top plate then has no DC path. Every gmin and source step
  failed and ngspice fell back on a transient operating point that did not finish in minutes. 10 Gohm from the top
  plate to VCM gives it a path and is 20000 times the array's reactance at 100 kHz.
- **The bit shares read the MSB 0.3 LSB light at 1 MHz.** The reference switches' resistance in series with the
  bottom plates lowered the larger bits' shares. At 100 kHz the shares are binary to 1e-5.
- **The closed-loop fit read f0 2 to 4% high.** The phase was taken relative to the 100 Hz point, which already lags
  by about a degree. The reference is now the DC gain's sign alone, and the fit recovers f0 within 1% on a synthetic
  second-order response (``tests/test_model.py``).
- **The block deck took two minutes of processor time.** Every analysis followed an ``alterparam`` and a ``reset``,
  which parses the extracted TIA and 1024 unit capacitors again. The controls are now plain sources that the control
  block alters, the transfer runs at the chosen trim only, and the DAC's mismatch samples run on the DAC and its bias
  alone. The whole ``model`` bench takes about 3 minutes of processor time at typical on a loaded machine.
- **The SNDR stretch row reads 52.08 dB at slow.** Typical and fast read 56.69 and 56.27 dB. At ss, 0 C and 1.08 V
  the -1 dBFS sine is 42 nA at trim 0 and takes TIA_OUT down to 0.18 V, where the transfer bends as above, and the
  second harmonic (about 0.7 mV) sets the figure. Noise and an ideal quantiser alone allow 56.4 dB there. The bend
  terms are fitted up to +-35 nA and extrapolated to 42 nA. No fix is made yet: the output stage would need more
  headroom at the low supply. The row is a stretch row and stays listed in ``signoff/pending``.
- **The model read 2 to 3 codes below the transistor SAR at typical.** Its comparator offset was typed as 0, and the
  transistor SAR converts VCM as 514 or 515, not 512: the comparator and the top-plate sampling together place its
  threshold about 2.5 LSB from VCM. The ``model_agreement`` row compared the model with the transistor TIA's output
  converted by the model's own SAR, so the transistor SAR never entered it. The bench now converts VCM for ZERO and
  -40, 0 and +40 nA through the schematic SAR and controller, and takes the offset from two conversions half an
  LSB apart about VCM (2.105, 1.338 and 2.870 mV at typical, slow and fast). Before the offset was fitted the row read
  -3 LSB at typical; after it, -1, 0 and -1 LSB (model notes). The residual testbench sweeps the comparator offset
  about the measured one, so its worst residual follows the offset: at typical 0.408 nA (13 nA baseline) with the
  2.200 mV that four conversions a quarter LSB apart gave, and 0.276 nA with 2.105 mV.
- **The controller's testbench missed a manual-mode code with the SAR offset in its parameters.** Its expected codes
  carry no comparator offset, so with 2.2 mV in the typical parameter file (the figure of the first fit) the run code of TRIM 5, CODE 17 read 562
  against 559.9, 0.1 LSB outside its 2-code tolerance. The testbench keeps a parameter file with a zero offset, which
  its header and the testbench notes state.
- **The model benches gave no figure in a clean clone.** ngspice lowercases the string parameters of a model, so the
  SAR deck's d_cosim looked for the controller image under a lower-case copy of its absolute path. The checkout's path
  had no capitals and the runs there passed; CI's clone in ``/tmp/ci.P4K8`` loaded no controller, no conversion came
  and the ``model`` and ``model_sndr`` runs stopped at every corner. The image is now copied into the run folder and
  named relative to it, as signoff does for the deck benches, and a test holds the name.
