Front end: engineering notes
============================

The front end is a chopper-stabilised resistive-feedback TIA (``tia_core``), its bias (``bias``), the chopper
phase generator (``chop_clkgen``) and the 6-bit baseline DAC (``baseline_dac``). Every size comes from
``sizing/size_frontend.py``, which reads the gm/ID, switch, delay and flicker tables of ``sizing/tables.py`` and
prints each device group with its reason. ``size_frontend.py --check`` compares those sizes, and the kit's junction rule for as/ad/ps/pd, with the
netlists.

TIA
---

The OTA is a two-stage Miller amplifier with three choppers.

* CH1 swaps IN and VCM between the two gates of the input pair. Its transmission gates are 0.3/0.13 um, 422 kohm
  at VCM at the slow corner (``tia_op``, schematic).
* The input pair is PMOS, two 5/5 um devices a side with the well on the common source. At 50 nA a side it runs
  at gm/ID 32 at the slow corner and leaves 0.18 V for the tail at 1.08 V.
* CH2 swaps the pair's drains between the diode branch (``gl``) and the output branch (``x``). Both branches sit
  at the same level, so the small drain nodes are the only charge that moves. Its 2/0.13 um gates carry the
  50 nA branch currents close to threshold at the slow corner.
* Each branch is an NMOS cascode over a sink of four 0.15/10 um devices in series. CH3 swaps the two sinks under
  the cascodes, at the low-impedance nodes ``e1`` and ``e2``. Pair offset and load offset are both modulated.
* The second stage is a replica of 20 load fingers at 1 uA, so ``x`` equals ``gl`` at every corner. A copy of
  its gate structure (19 fingers, drain on VDD) hangs on ``gl`` to balance the gate leakage of the two nodes.
* Cc is 3.56 pF with a 1.3 Mohm rhigh in series. GBW is 65 kHz at typical and the loop crosses near 19 kHz.

Rf is fourteen equal rhigh segments of 6/7 Mohm (0.5 x 264.61 um): seven from FB to tap 0 and one per tap after.
The selector connects IN to tap k, so Rf = 6/7 (7 + k) Mohm, 6.0 to 12.0 Mohm at typical, and the conducting gate
always sits at VCM. The segment length comes from the kit's rhigh model (effective width w - 0.08 um and 80 ohm um
at each end), as every rhigh of the block does. With eight 0.75 Mohm segments to tap 0 the fast corner needed the
last code with 5% to spare; now trim 7 reads 8.15 Mohm at fast and trim 0 still 8.39 Mohm at slow. Its
transmission gates are 0.3/0.13 um: 422 kohm at the slow corner, absorbed by the trim, and little gate leakage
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
     - 1.0 uA
   * - bias (IBIAS, OTA leg, DAC legs)
     - 1.32 uA
   * - TIA, bias and DAC from VDD
     - about 3.6 uA (4.3 uW)

Bias and DAC
------------

IBIAS enters a stacked NMOS diode of ten 2/10 um fingers under 2/2 um cascodes. One finger sinks IB_OTA (100 nA).
Two fingers sink 200 nA from a PMOS diode of 40 fingers, and four fingers of that diode source the DAC's 20 nA. The
PMOS fingers are 2/10 um devices stacked four high, in the diode and in the copy alike. Every copy keeps its
diode's structure: an NMOS leg stacked three high under the single-device diode read 4 to 5% low.

A DAC unit is four 1.3/20 um NMOS in series (104 um2), the W/L of the former 26 um2 unit, so Vgs and the margin over
the leakage floor at ff and 70 C are unchanged. A bit is simulated as one stack of four devices, each as wide as the
bit's 2^k units side by side (``ng`` = 2^k). The kit scales each device's mismatch by 1/sqrt(W L), so a bit's
current draws the statistics of its units' sum, with 24 devices in place of 252. The reference is one such stack of
40 unit fingers under a cascode whose gate is VCM. A follower of seven 0.15/10 um devices drives the gate line from
IREF, so the reference runs saturated with its drain a cascode Vgs below VCM, where the units' drains sit. At fast
IREF falls to 0.38 V and the cascode enters triode, which is why the fast corner reads highest below.

The gate line now carries about 10700 um2 of gate. With the former 1.5 pF on IREF the loop rang, so IREF carries
12 pF. A 5% step of the reference current, in a scratch deck of ``bias`` and ``baseline_dac`` at code 32,
undershoots by 1.1% at slow and 0.6% at typical and settles without overshoot at fast, with a time constant near
80 us. 4.5 pF gave 32% at slow. The ``dac_loop`` bench states the loop's phase margin (see below).

The code-32 current (nominal 16 nA) from the same scratch deck, with IN held at VCM and exactly 1 uA into IBIAS:

.. list-table:: Code-32 current, schematic, nominal devices
   :header-rows: 1

   * - typical
     - slow
     - fast
   * - 16.12 nA
     - 16.26 nA
     - 16.41 nA

The trim rule takes its yardstick from this current, so every 1% here moves the trimmed Rf by 1%.

DAC reference loop
------------------

The follower, the gate line, the reference stack and its cascode close a second feedback loop around IREF. The
12 pF on IREF sets its dominant pole, and the gate line behind the follower is the second pole. The follower's
gates have their own port on ``baseline_dac`` (``FOLLOWER_GATE``), which ``afe.spice`` and every other bench tie to
IREF.

The ``dac_loop`` bench breaks the loop at that port by a series voltage and a shunt current injection, combined as
Middlebrook's double injection, as ``tia_loop`` does for the TIA. It holds the TIA at trim 0 in phase 1 with the cap
DAC tracking, and runs at codes 0 and 63. Every unit's gate is on the line at any code, and the code only moves the
units' drains between IN and VCM. The bench prints each code's margin and the worse one as ``phase_margin_deg``,
which must be at least 55 degrees.

.. list-table:: Reference loop, ``dac_loop``, schematic, nominal devices
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - phase margin, code 0 (deg)
     - 67.3
     - 61.1
     - 81.2
   * - phase margin, code 63 (deg)
     - 67.3
     - 61.1
     - 81.2
   * - unity-gain frequency (kHz)
     - 2.53
     - 3.05
     - 1.32
   * - loop gain at 1 mHz (dB)
     - 48.9
     - 56.7
     - 27.2
   * - code-32 current (nA)
     - 16.25
     - 16.35
     - 16.58
   * - code-32 current per uA of IBIAS (nA)
     - 16.12
     - 16.26
     - 16.41

* The two codes agree within 0.02 degrees. The slow corner is the worst, 6.1 degrees above the limit.
* At fast the loop gain is lowest, because the cascode is in triode and IREF's resistance falls, and the margin
  is largest.
* In a scratch copy of the slow run, a 0.5 nA step into IREF overshoots by 8% on the gate line, as a loop of
  two poles with 61 degrees of margin does.
* The code-32 current is read through a 0 V source in series with the DAC's IN. The bench's 100 Mohm across the
  IBIAS source adds about 1% to the reference, so the raw current reads 3.6% high at fast. Per uA of IBIAS the
  bench gives the values of the scratch deck above.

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
D (7 + t) >= 1076 is taken, or 7 if none. Every operating point is started from mid-rail nodesets and is checked to hold IN
within 20 mV of VCM, which a static phase with mismatch stays inside and a railed solution does not. A bare
operating point failed or railed at the slow corner without them.

* ``tia_gain``: transimpedance from the DC transfer at +4 nA and -4 nA, the chopper static, both phases run and
  the phase nearer a limit printed. Its parameter ``dacref_low`` steals that share of the bias block's DAC current
  at IREF through a bench current-controlled source, so the trim rule can be run with a low code-32 current
  (``signoff sim signoff/orgel_pore.toml tia_gain --corner fast --at dacref_low=0.03``).
* ``tia_noise``: ``.noise`` with the chopper static in each phase, the pore conductance noiseless, DAC at code 0.
  It also prints Cx, the CH1 term sqrt(8 k T fchop Cx B) and the figure at code 30. Cx comes from the admittance
  between g1 and g2, driven in antiphase at 100 MHz by two probes that are off in every other run, so it needs no
  device name and runs on the extraction, whose devices are renumbered. At 1 GHz the slow corner read 7% low,
  because CH2's 40 kohm cuts the pair's drains off above a few hundred MHz.
* ``tia_loop``: loop broken between OUT and FB by a series voltage and a shunt current injection, combined as
  Middlebrook's double injection. The four cases (two phases, cap DAC tracking and holding) run at the trimmed
  code and at trim 0, which calibration uses. In the holding case the top plate stays on VCM so that the
  operating point exists.
* ``dac_loop``: the reference loop of the DAC, see above.
* ``tia_offset``: 240 us of transient with the 100 kHz clock through a kit buffer; TIA_OUT - VCM averaged over
  10 whole periods after 140 us. Rf for the referral comes from a DC sweep of the test current from +4 nA to
  -4 nA: a fresh operating point at -4 nA failed in one slow-corner mismatch sample, and the deck printed a
  negative transimpedance. A run takes about a minute, and the row's 20 samples took 531 s on three cores. A current equal to the pore's bias current at zero offset is sunk from IN, so
  the output moves only by the offset, which is referred to the input through 1 + Rf gpore.

The rhigh segments make thermal noise in ``.noise``: at typical one 6/7 Mohm segment alone (857.15 kohm in the
operating point) gives 5.31 uVrms over 10 Hz to 2 kHz, as sqrt(4 k T R B) does, in a scratch deck of one segment.

.. list-table:: Results, schematic (signoff sim), nominal unless stated
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - trim code
     - 2
     - 0
     - 6
   * - code difference at trim 0
     - 125
     - 176
     - 87
   * - transimpedance (MOhm)
     - 7.741
     - 8.385
     - 7.568
   * - noise, 10 Hz to 2 kHz (pArms)
     - 3.15
     - 3.21
     - 3.38
   * - Cx (fF) and CH1 term (pArms), from the operating point's capacitances
     - 169, 1.06
     - 170, 1.01
     - 168, 1.13
   * - noise at code 30 (pArms)
     - 6.72
     - 7.07
     - 6.46
   * - phase margin, worst case (deg)
     - 83.6
     - 102.0
     - 61.1
   * - unity-gain frequency of that case (kHz)
     - 19.7
     - 25.1
     - 17.4
   * - offset with chopping (uV)
     - 2.4
     - 15.2
     - -20.4
   * - offset, 20 mismatch samples (uV)
     - -43.0 to 83.1
     - -44.2 to 114.5
     - -345.8 to 107.5
   * - mean and sigma of those samples (uV)
     - 9.6, 34.6
     - 22.8, 36.7
     - -119.7, 122.7

.. list-table:: Results, TIA core extracted (capacitance only, parallel fingers merged), nominal unless stated; CI's runs of 9f0d27b and 867d042
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - transimpedance (MOhm) and trim code
     - 7.741 (2)
     - 8.385 (0)
     - 7.568 (6)
   * - noise, 10 Hz to 2 kHz (pArms)
     - 3.15
     - 3.22
     - 3.38
   * - Cx (fF) and CH1 term (pArms)
     - 187, 1.11
     - 186, 1.06
     - 188, 1.19
   * - noise at code 30 (pArms)
     - 6.72
     - 7.07
     - 6.46
   * - phase margin, worst case (deg), and its unity-gain frequency (kHz)
     - 80.3, 19.3
     - 98.1, 24.2
     - 57.8, 16.8
   * - offset, 20 mismatch samples (uV), mean and sigma
     - -124.2 to 167.9, 8.6 and 73.8
     -
     -

The schematic figures above were run with the estimated wire loads, which the drawn core has since lost; without
them the nominal offset reads 0.70 uV at typical. The extraction takes 3.3 to 3.9 degrees of phase margin at every
corner, and fast keeps 2.8 degrees over the limit; the cause was not located.

The first drawing added a fixed +89 uV of offset (20 typical samples 0.13 to 199.42 uV, mean 102.5 uV), because the
chopper phases P1B and P2B coupled unequally into g1 and g2 (0.071 fF from P1B to g1 against 0.018 fF to g2); 1.2 V
edges through about 0.05 fF twice a 100 kHz period are some 12 pA, 90 uV across 7.7 Mohm. The clock guard of the
layout notes leaves 2 aF of difference. On Magic's netlist of the guarded drawing the nominal offset reads 21.6 uV and
the 20 samples -39.1 to 125.2 uV (mean 45.7 uV, a copy of this tree). CI simulates the merged netlist, which
overstates the width mismatch of the narrow fingers of xm6 and xm9 (design notes, processor time), and reads the
wider spread in the table.

The worst phase-margin case is trim 0 with the cap DAC tracking at every corner. At fast with ``dacref_low=0.03``
the code difference falls to 84 and trim 6 still meets the rule (7.57 Mohm). With ``dacref_low=0.05``, a code-32
current 2.4% below nominal at fast, it reads 82 and trim 7 meets it at 8.15 Mohm.

Offset
------

The first cut's 20 typical samples were all positive (mean 61 uV). Nominal devices gave +41 uV at typical, +28 uV
at slow and -21 uV at fast, so most of it was systematic. We took it apart at typical with the nominal
``tia_offset`` deck in scratch copies:

* Ideal chopper phases with P1B exactly on P1, and with no dead time at all, moved it by under 1 uV. The P1B lead
  is harmless.
* CH1 at twice the width moved it by 1.4 uV, so CH1's charge injection is not the cause. CH2 or CH3 at half the
  width moved it by under 1 uV.
* The leakage balance moved it by 39 uV a finger: 18 fingers gave +41 uV, 19 gave +2.4 uV and 20 gave -36 uV.
  The gate current on ``x`` (xm6) is about 0.96 nA at typical, and ``gl`` carried 36 pA less.
* With xm9's drain on VCM rather than VDD the offset moved by 6 uV at typical and 25 uV at fast, so the drain's
  level is not what makes the balance drift with the corner.
* Chopping at 50 kHz rather than 100 kHz halved a part of about 30 uV at typical and slow, which is therefore a
  charge effect proportional to the clock rate. We did not locate it among the switches above.

xm9 now has 19 fingers. Nominal devices read +2.4, +15.2 and -20.4 uV at the three corners.

At fast the nominal run has two steady states. Two netlists that differ only in whether xm9's junction areas are
given or computed by the kit (the same values, the same operating point to six digits) settle to -20 uV and
-136 uV and stay there for 24 periods. The difference is 2e-4 of the output level. The same two runs with
``option reltol=1e-5`` before the transient gave the same two values, so the cause is not settled, and fast-corner
offsets below about 150 uV are within the transient's own error.

The 20 samples at typical read -43.0 to 83.1 uV (mean 9.6 uV, sigma 34.6 uV), at slow -44.2 to 114.5 uV
(mean 22.8 uV, sigma 36.7 uV). At fast they read -345.8 to 107.5 uV (mean -119.7 uV, sigma 122.7 uV), and six lie outside +-200 uV. That spread is three and a half
times the typical one, but the two nominal states above are 116 uV apart, so the fast samples cannot be told from the
transient's error until the fast run is tightened.

The samples at slow and fast run with one command, for a make target::

    signoff sim signoff/orgel_pore.toml tia_offset --corner slow,fast -j 3 --out build/signoff/tia_offset_corners

DAC noise at code 30
--------------------

At code 30 the DAC sinks 15 nA, whose shot noise is 3.1 pArms. A ``.noise`` of ``bias`` and ``baseline_dac``
alone at typical, IN held at VCM, listed the contributions. With the first cut's 10 nA chain it read 8.2 pArms:
the shot noise of the 10 nA PMOS copy (4.5 pArms over its two devices) and of the DAC reference (about
3.7 pArms), the flicker of the copy (3.1 pArms) and of the 100 nA NMOS leg (2.5 pArms). Each of these is common
to every unit and scales with the code.
A weak-inversion device's relative flicker falls only with its area and its relative shot noise only with its
current, so the chain now runs at 20 nA from a 200 nA leg on larger gates, and the same deck reads 5.9 pArms. With
the TIA the bench reads 6.5 to 7.1 pArms (table above).

5 pArms at code 30 leaves about 2.3 pArms for the chain beside the TIA's 3.2 and the units' own 3.1. The shot
noise alone then needs every stage of the chain at 150 nA or more, which at the unit's density is a reference of
300 unit fingers (31000 um2 of gate), a gate-line pole that the follower cannot drive, and a reference capacitor
of tens of pF. An RC filter on the gate line needs its corner near 10 Hz to help in a 10 Hz to 2 kHz band, a
time constant near 16 ms (1.6 Gohm on 10 pF), which rhigh cannot give in a sensible area. We stopped at 20 nA.

Flicker constants
-----------------

``sizing/tables.py`` runs a ``.noise`` of one diode-connected 5/5 um device a polarity at the input pair's
density (25 nA) and writes ``flicker.csv``. The gate-referred flicker at 1 Hz is the 1 Hz density less the white
floor taken from the 10 Hz density. ``size_frontend.py`` reads it:

.. list-table:: Flicker constants, V2 um2/Hz at 1 Hz
   :header-rows: 1

   * - corner
     - NMOS
     - PMOS
   * - typical
     - 1.96e-10
     - 5.37e-10
   * - slow
     - 1.86e-10
     - 5.21e-10

Open items
----------

* Noise at code 30 is 6.5 to 7.1 pArms against the aim of 5 pArms (see above).
* The offset's clock-rate part (about 30 uV at typical and slow) is not located, and the fast corner's transient
  error is as large as the figure.
* At fast the follower no longer lifts IREF above VCM and the code-32 current reads 2.6% high, close to the 3%
  allowance.
* The phase margin exceeds 90 degrees at the slow corner, where the rhigh zero falls below the crossover.

Operating points
----------------

The ``tia_op`` testbench prints the operating point of every MOS of ``tia_core`` so that the size comments in
the netlist can be checked against a run. It is the ``tia_offset`` testbench without the offset measurement:
the trim is chosen by the controller's rule with the chopper static, the pore's bias current is sunk from IN so
that TIA_OUT sits at VCM, and the chopper then runs for 100 us. Each device is read in the middle of the last
P1 half period (93 us) and of the last P2 half period (98 us), and the phase with the larger gds is kept, so a
switch is read while it is on. The figures come from the instance quantities of the kit's PSP 103.6 (OSDI):
``ids``, ``gm``, ``gds`` and ``vsat``, which PSP defines as Vds - Vdsat (``vdss`` is Vdsat).

The testbench names the devices, so it runs on the schematic
(``signoff sim signoff/orgel_pore.toml tia_op --corner typical,slow,fast --schematic``, about 50 s a corner).
Its device list must follow the netlist. A missing device stops the figures, and a new one is not printed
until it is added to the list.

.. list-table:: tia_op figures
   :header-rows: 1

   * - figure
     - meaning
   * - ``DEVICE_id_na``
     - drain current, magnitude
   * - ``DEVICE_gm_id``
     - gm/ID, printed only above 1 nA
   * - ``DEVICE_vds_vdsat_mv``
     - Vds - Vdsat
   * - ``DEVICE_rds_kohm``
     - 1/gds, the on-resistance of a switch
   * - ``NODE_p1_v``, ``NODE_p2_v``
     - levels of the inner nodes in each phase

PSP's Vdsat in weak inversion is 4 to 5 kT/q (110 to 150 mV here), so a weak-inversion device within about
10 mV of it, on either side, sits at the knee rather than in triode. A series stack (the loads, the cascode
bias replica, ``xm6`` and ``xm9``) is one long device: its top device is the one to read for headroom, and the
lower devices are in triode by design.

.. list-table:: Operating points, ``tia_op``, schematic, nominal devices
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - trim code
     - 2
     - 0
     - 6
   * - input pair, ID a side (nA) and gm/ID
     - 50.6, 29.0
     - 50.0, 31.7
     - 51.3, 25.5
   * - gm1 (uS) and gm1/(2 pi Cc) (kHz)
     - 1.47, 65.7
     - 1.58, 70.7
     - 1.31, 58.5
   * - tail ``xm5a``, Vds (V) and Vds - Vdsat (mV)
     - 0.304, 197
     - 0.176, 78
     - 0.450, 329
   * - CH1 and selected tap gate, on-resistance (kohm)
     - 27.4
     - 422
     - 8.4
   * - pair drains ``d1``, ``d2`` (V)
     - 0.461, 0.463
     - 0.538, 0.540
     - 0.389, 0.388
   * - CH2 on-resistance (kohm)
     - 1.35 to 1.37
     - 39.6 to 42.1
     - 0.57
   * - ``gl`` - ``e1`` (V)
     - 0.136
     - 0.143
     - 0.137
   * - cascodes ``xmc3``, ``xmc4``, Vds - Vdsat (mV)
     - 4.8, 7.0
     - 21.2, 23.2
     - -10.0, -10.8
   * - load top device ``xm3a``, ``xm4a``, Vds - Vdsat (mV)
     - 18
     - 105
     - -86
   * - ``x`` - ``gl`` (mV)
     - 2.3
     - 2.0
     - -0.8
   * - second stage ``xm6``, ``xm7`` and balance ``xm9`` (nA)
     - 1019, 1019, 965
     - 1011, 1011, 958
     - 1028, 1028, 993
   * - cascode bias ``xmpb`` (nA)
     - 40.7
     - 40.2
     - 41.2

Scratch decks with the same kit models and corners add the figures that ``tia_op`` cannot give:

* The first-stage gain A1 = v(x)/(v(g1) - v(g2)), from a 1 Hz ``.ac`` of the ``tia_op`` circuit with the chopper
  static, is 172 at typical, 410 at slow and 51 at fast. The whole OTA reads 5640, 17400 and 1100.
* The gate current of the ``xm6`` stack at its operating point is 0.96 nA at typical, 0.25 nA at slow and
  3.3 nA at fast, and its slope is 6.8 nS, 1.7 nS and 24 nS (147, 597 and 41 Mohm). This conductance sits on
  ``x``. A1/gm1 is 117, 259 and 39 Mohm, so at typical and fast the gate leakage is most of the load on ``x``.
  A PMOS stack of the same size leaks 0.17 nA with 1.4 nS at fast, 17 times less.
* A stack of four 0.15/10 um NMOS alone, drain at 0.3 V, has gm/ID 6.7 (typical), 7.2 (slow) and 5.9 (fast) at
  50 nA, the load's current.
* A 0.3/0.13 um transmission gate alone at 0.54 V reads 419 kohm at slow, and a 1 um one 76 kohm, so the narrow
  gate is 1.7 times weaker than scaling by width gives.

Four sizing figures that were written from the tables do not hold in the run:

* CH1 and the tap selector are 422 kohm a gate at VCM at the slow corner, against 263 kohm from the switch
  table taken at 1 um width and scaled to 0.3 um. The gate is still below 0.5 Mohm.
* CH2 is 40 to 42 kohm at the slow corner, because the pair drains sit at 0.54 V there, against 17 kohm at
  0.49 V. The drop is still 2 mV at 50 nA.
* A1 is 51 to 410, against an aim near 1000. The cascodes do not limit it: the gate leakage of the second
  stage does, most at fast.
* ``e1`` and ``e2`` sit 0.14 V below ``gl`` at every corner, against about 0.1 V. That leaves the cascodes
  at their Vdsat (5 to 23 mV above it at typical and slow, 10 mV below at fast).

The other sizing figures hold: the pair's gm/ID of 31 at slow, the tail's 0.18 V with 0.1 V of it used, gm1 of
1.45 uS for 65 kHz, the load's gm/ID near 7, ``x`` within 2.3 mV of ``gl``, the 1 uA of the second stage from
ten diode copies, the 40 nA of the cascode bias and the 1 nA of gate leakage that ``xm9`` balances. The
8 pA of tap leakage at fast is not checked here, because the unselected taps sit at VCM when TIA_OUT does.

At fast the top device of each load stack is 86 mV into triode, with 0.25 V across the four devices, and the
cascodes sit 10 mV below their Vdsat. The first stage keeps its balance (``x`` within 0.8 mV of ``gl``), but
neither the load nor the cascode has headroom left at that corner.
