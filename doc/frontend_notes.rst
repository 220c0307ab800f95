Front end: engineering notes
============================

The front end is a chopper-stabilised resistive-feedback TIA (``tia_core``), its bias (``bias``), the chopper
phase generator (``chop_clkgen``) and the 6-bit baseline DAC (``baseline_dac``). Every size comes from
``sizing/size_frontend.py``, which reads the gm/ID, switch and delay tables and prints each device group with its
reason. ``size_frontend.py --check`` compares those sizes, and the kit's junction rule for as/ad/ps/pd, with the
netlists.

TIA
---

The OTA is a two-stage Miller amplifier with three choppers.

* CH1 swaps IN and VCM between the two gates of the input pair. Its transmission gates are 0.3/0.13 um, 263 kohm
  at VCM at the slow corner.
* The input pair is PMOS, two 5/5 um devices a side with the well on the common source. At 50 nA a side it runs
  at gm/ID 32 at the slow corner and leaves 0.18 V for the tail at 1.08 V.
* CH2 swaps the pair's drains between the diode branch (``gl``) and the output branch (``x``). Both branches sit
  at the same level, so the small drain nodes are the only charge that moves. Its 2/0.13 um gates carry the
  50 nA branch currents close to threshold at the slow corner.
* Each branch is an NMOS cascode over a sink of four 0.15/10 um devices in series. CH3 swaps the two sinks under
  the cascodes, at the low-impedance nodes ``e1`` and ``e2``. Pair offset and load offset are both modulated.
* The second stage is a replica of 20 load fingers at 1 uA, so ``x`` equals ``gl`` at every corner. A copy of
  its gate structure (18 fingers, drain on VDD) hangs on ``gl`` to balance the gate leakage of the two nodes.
* Cc is 3.56 pF with a 1.3 Mohm rhigh in series. GBW is 65 kHz at typical and the loop crosses near 19 kHz.

Rf is fifteen equal rhigh segments of 0.75 Mohm (0.5 x 231.52 um): eight from FB to tap 0 and one per tap after.
The selector connects IN to tap k, so Rf = 6.0 + 0.75 k Mohm and the conducting gate always sits at VCM. Its
transmission gates are 0.3/0.13 um: 263 kohm at the slow corner, absorbed by the trim, and little gate leakage
into IN. Cf is 4 pF from FB to IN.

.. list-table:: Currents at typical (1.2 V)
   :header-rows: 1

   * - branch
     - current
   * - input pair tail
     - 100 nA
   * - cascode bias
     - 40 nA
   * - second stage
     - 1 uA
   * - leakage balance on ``gl``
     - 0.9 uA
   * - bias (IBIAS, OTA leg, DAC legs)
     - 1.21 uA
   * - TIA, bias and DAC from VDD
     - about 3.4 uA (4.1 uW)

Bias and DAC
------------

IBIAS enters a stacked NMOS diode of ten 2/10 um fingers under 2/2 um cascodes. One finger sinks IB_OTA (100 nA)
and one sinks 100 nA from a PMOS diode of ten fingers, whose single-finger copy sources the DAC's 10 nA. The PMOS
fingers are two 2/10 um devices in series to keep the copy within 0.6% as its drain moves.

A DAC unit is four 0.65/10 um NMOS in series (26 um2). A single device of that area leaks about 1 nA at zero Vgs
at ff and 70 C, so it cannot be held at 0.5 nA. The reference is 20 units as fingers under a cascode whose gate
is VCM. A follower of seven 0.15/10 um devices drives the gate line from IREF, so the reference runs saturated
with its drain near VCM, where the units' drains sit. A diode-connected reference would sit at a few mV of Vds
at ff and 70 C. 1.5 pF on IREF makes the reference loop settle in about 30 us with under 8% overshoot.

The code-32 current against IBIAS (nominal 16 nA per uA) was measured with both blocks:

.. list-table:: Code-32 ratio to nominal
   :header-rows: 1

   * - typical
     - slow
     - fast
     - ss 70 C
     - ff 0 C
     - ff 1.08 V 70 C
   * - 0.999
     - 1.010
     - 1.026
     - 1.006
     - 0.982
     - 1.008

The three sign-off corners stay within 2.6%. Across the crossings the spread is 4.4%.

Chopper phases
--------------

Two cross-coupled NOR gates each wait for a delayed copy of the other phase. The delay is two 0.5/1 um inverters
into 200 fF. The measured dead time is 2.2 ns at typical, 4.0 ns at slow and 1.3 ns at fast. P1 follows CLK high,
and P1B leads P1 by 35 to 72 ps. The block draws 0.11 to 0.14 uA while chopping.

Benches
-------

Each bench holds the TIA, the bias, the DAC and the cap DAC as its load, with the pore model (bias source at
VCM + 0.3 V, 20 nS, 10 pF) and a test current on IN. The trim code is chosen as the controller chooses it: at
trim 0 the DAC's code 0 and code 32 are converted with LSB = 0.8 V/1024, and the smallest t with
D (8 + t) >= 1229 is taken. Every operating point is started from mid-rail nodesets and is checked to hold IN
within 20 mV of VCM, which a static phase with mismatch stays inside and a railed solution does not. A bare
operating point failed or railed at the slow corner without them.

* ``tia_gain``: transimpedance from the DC transfer at +4 nA and -4 nA, the chopper static, both phases run and
  the phase nearer a limit printed.
* ``tia_noise``: ``.noise`` with the chopper static in each phase, the pore conductance noiseless, DAC at code 0.
  It also prints Cx from the operating point's capacitances, the CH1 term sqrt(8 k T fchop Cx B) and the figure
  at code 30.
* ``tia_loop``: loop broken between OUT and FB by a series voltage and a shunt current injection, combined as
  Middlebrook's double injection. The four cases (two phases, cap DAC tracking and holding) run at the trimmed
  code and at trim 0, which calibration uses. In the holding case the top plate stays on VCM so that the
  operating point exists.
* ``tia_offset``: 240 us of transient with the 100 kHz clock through a kit buffer; TIA_OUT - VCM averaged over
  10 whole periods after 140 us. A current equal to the pore's bias current at zero offset is sunk from IN, so
  the output moves only by the offset, which is referred to the input through 1 + Rf gpore.

The rhigh segments make thermal noise in ``.noise``: at typical each segment gives 4.9 uVrms at the output over
10 Hz to 2 kHz against 4.97 uVrms from sqrt(4 k T R B), and the ten segments in use give 2.07 pArms at the input
against 2.10 pArms from 4 k T/Rf.

.. list-table:: Results, schematic (signoff sim), nominal unless stated
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - trim code
     - 2
     - 0
     - 7
   * - code difference at trim 0
     - 124
     - 175
     - 86
   * - transimpedance (MOhm)
     - 7.526
     - 8.385
     - 7.641
   * - noise, 10 Hz to 2 kHz (pArms)
     - 3.20
     - 3.21
     - 3.36
   * - Cx (fF) and CH1 term (pArms)
     - 169, 1.06
     - 170, 1.01
     - 168, 1.13
   * - noise at code 30 (pArms)
     - 8.80
     - 9.11
     - 8.47
   * - phase margin, worst case (deg)
     - 84.0
     - 102.5
     - 61.5
   * - unity-gain frequency of that case (kHz)
     - 19.8
     - 25.4
     - 17.5
   * - offset with chopping (uV)
     - 41
     - 28
     - -21
   * - offset, two mismatch samples (uV)
     - 59, 75
     - 35, 39
     - -137, 116

The worst phase-margin case is trim 0 with the cap DAC tracking at every corner. The 20-sample offset run was
not made; the two samples a corner above are the only mismatch runs.

Open items
----------

* The offset row runs its 20 mismatch samples at the typical corner, where they read 2.7 to 176.6 uV in the CI
  run. The spread at the fast corner is wider: two samples read -137 and +116 uV. Gate leakage at ff and 70 C
  (the replica's finger edges on ``x`` and their copy on ``gl``, the conducting switches on IN) is the likely
  cause, because typical and slow samples stay within 75 uV.
* Noise at code 30 is 8.5 to 9.1 pArms against the 3.1 pArms of shot noise alone. The flicker of the 10 nA copy
  in the bias block, the NMOS legs and the DAC reference dominates; larger, longer devices in that path are the
  remedy.
* The phase margin exceeds 90 degrees at the slow corner, where the rhigh zero falls below the crossover.
* The code-32 ratio spreads 4.4% across the crossings (2.6% over the three corners).
