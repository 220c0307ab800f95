TIA core layout: engineering notes
==================================

The TIA core (``tia_core``) is drawn by ``layout/tia_core.py`` with gdstk. Transistors, rhigh segments and MIM
capacitors are the kit's own KLayout PCells, generated one at a time by the KLayout Python module
(``$PYTHON_EXE``) and placed as cells. The script adds gate contacts, tie strips, wells, wiring and port labels.
It reads the device list, sizes and nets from ``analog/tia_core.spice``, so a size change in the schematic is
drawn by the next ``make layout``. Nothing else is generated: the floor plan below is written out in the script.

.. image:: tia_core_layout.png
   :width: 60%

The picture is ``build/gds/tia_core.gds`` as the script draws it, rendered with the kit's layer colours and with
text hidden.

Floor plan
----------

The feedback array stands on the left, 18 rhigh strips at 1.4 um pitch. The transistor rows are stacked to its
right, NMOS at the bottom, and the two capacitors sit above the rows. The block is 66,700 um2.

.. list-table:: Rows, bottom to top
   :header-rows: 1

   * - row
     - devices
     - well and tie
   * - ``m6a`` to ``m6d``
     - second-stage load, one 20-finger 3/10 um device a row
     - substrate, P+ tie on VSS
   * - ``m9a`` to ``m9d``
     - leakage balance on ``gl``, one 19-finger device a row
     - substrate, P+ tie on VSS
   * - ``loads``
     - xm3a-d, xm4a-d, cascodes xmc3 and xmc4, replica xmra-d and xmcb
     - substrate, P+ tie on VSS
   * - ``switch_n``
     - tap NMOS 0-3, CH2, CH1 NMOS, CH3, tap NMOS 4-7
     - substrate, P+ tie on VSS
   * - ``switch_p``
     - tap PMOS 0-3, CH1 PMOS, tap PMOS 4-7
     - NWell, N+ tie on VDD
   * - ``pair``
     - dummy, xm1a, xm2a, xm2b, xm1b, dummy
     - NWell, N+ tie on ``s``
   * - ``bias_a``
     - xmb, xm5a, xm7a-e
     - NWell, N+ tie on VDD
   * - ``bias_b``
     - xm7f-j, xmpb
     - NWell, N+ tie on VDD
   * - ``capacitors``
     - Cf (51.59 um square), Cc (48.67 um square)
     - none

Matching
--------

* The input pair is one row in A B B A order with a dummy at each end. The dummies have gate, source, drain and
  well on ``s``, so LVS drops them as shorted devices. The right half is the mirror image of the left half.
* CH1 is centred on the pair's axis in both switch rows. The IN switches are outside and the VCM switches inside,
  and the right half is mirrored. The centres agree to within the 10 nm placement grid.
* CH2 and CH3 are two identical groups of four 2/0.13 um devices, at the same pitch and orientation, on either side
  of CH1.
* The fourteen Rf segments (0.5 x 264.61 um) sit at one pitch between two dummy segments whose ends are both on
  VSS. Their ends alternate, so every junction is a short hop in the channel above or below the array.
* Rz (401.37 um) is drawn as two 200.685 um segments in series beside the string, so the array stays one segment
  tall. LVS merges the pair, and the extra end resistance (2 x 160 ohm) is negligible against 1.3 Mohm.

Wiring
------

Every transistor gets a gate contact row 0.24 um below its source and drain metal: a poly strap across the
fingers, one contact a finger and a Metal1 strap. Each source and drain strip gets a Metal1 pad at its top end.
Each row has two channels of Metal3 tracks, the one above for sources, drains and the tie, the one below for
gates. A Metal2 stub runs straight from each pad to its net's track. A net that reaches several channels gets one
vertical Metal4 trunk near the median of its pins. Trunks keep clear of each other and never run under the
capacitor plates. Metal5 and TopMetal1 are used in the capacitors only. The bottom plate leaves on a Metal5 tab,
and the top plate on a TopMetal1 tab that drops through TopVia1 onto a Metal5 island outside the plate.

Every row has a contacted tie strip along its whole length, with contacts at 1 um pitch, so every N+ area lies
within 6 um of a substrate tie and every P+ area within 6 um of a well tie. Each port is labelled on its Metal3
track with the name used on the ``.subckt`` line.

The drawn wiring replaces the schematic's estimated wire loads, which were removed from the netlist once LVS
matched. The extraction gives these totals to ground and to other nets:

.. list-table:: Wiring capacitance from the extraction of signoff/tia_core.toml
   :header-rows: 1

   * - net
     - fF
   * - ``g1``, ``g2``
     - 22.6, 21.3
   * - ``s``
     - 31.6
   * - ``d1``, ``d2``
     - 15.4, 12.3
   * - ``gl``, ``x``
     - 268, 266
   * - ``e1``, ``e2``
     - 28.5, 30.2
   * - ``IN``, ``FB``, ``OUT``
     - 77.8, 37.5, 123
   * - whole block
     - 2179

Most of ``gl`` and ``x`` is the gate strap of the 200 um rows of xm6 and xm9. ``g1`` carries 1.3 fF more than
``g2`` because the outer pair devices (A) spread its track wider than the inner ones (B).

Sign-off
--------

``signoff run signoff/tia_core.toml`` ends SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit KLayout deck with its extra rules, one thread
     - no violation
   * - LVS, Magic and netgen
     - 89 devices and 27 ports match
   * - transimpedance, ``tia_gain`` on the extraction, typical
     - 7.74 Mohm at trim 2
   * - same, slow
     - 8.39 Mohm at trim 0
   * - same, fast
     - 7.57 Mohm at trim 6

The limits are 5.5 and 9.5 Mohm. The figures equal the schematic's, since DC gain does not see capacitance.

Planted fault
-------------

``tests/faults/tap_switch_slip.patch`` draws the NMOS of tap 2 with its drain on ``tap3``, one junction up the
string, as a stub dropped on the neighbouring Metal3 track would. The PMOS of the same code stays on ``tap2``, so
the two gates of one code straddle a segment. The sign-off plants the patch in a copy of the tree, rebuilds the
GDS with ``make layout`` and expects ``lvs:tia_core`` to fail. The project's own rule check still passes on the
patched GDS, and netgen reports the string's junctions as unmatched nets on both sides.

Own rule check
--------------

``layout/rule_check.py GDS`` measures two rules of the kit's layout rules on the flattened top cell. It exits 0
when both hold, 1 with one line per violation, and 2 when the file is missing or cannot be read. ``make layout``
runs it on the drawn core.

* LU.b: every part of every N+ Activ area in PWell (Activ without pSD or nSD:block, outside NWell and
  PWell:block) lies within 20 um of a substrate tie, measured as a true distance. A tie is P+ Activ in PWell that
  carries a contact. The kit's deck only flags an N+ shape that no tie reaches at all, so a long strip that is
  partly out of reach passes there and fails here.
* Wide-line spacing: the part of a metal wider than the rule's width is found by shrinking the merged layer by
  half that width and growing it back. Each edge of that part is paired with every facing metal edge across
  empty space, and a pair closer than the rule's space over a common run longer than the rule's run is a
  violation. Notches inside one shape count too.

.. list-table:: Wide-line rules as measured
   :header-rows: 1

   * - rule
     - layers
     - line wider than
     - parallel run above
     - least space
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - M1.f
     - Metal1
     - 10 um
     - 10 um
     - 0.6 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Mn.f
     - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um

The check handles Manhattan edges only and fails on any other edge of a checked metal. ``tests/test_rule_check.py``
draws small cases on each side of every bound of both rules (19.5 and 20.5 um for LU.b, 0.23 and 0.25 um for a
Metal2 space), and checks that a missing or unreadable file fails.

Clock guard
-----------

The chopper phases P1B and P2B run along the channel below the PMOS switch row, under CH1's own chopped nodes. In the
first drawing they passed g1 and g2 unequally (0.071 fF from P1B to g1 against 0.018 fF to g2, and 0.051 fF from P2B
to g2 against 0.028 fF to g1). Their edges injected some 12 pA, which gave the extracted core a fixed offset of about
+89 uV at typical (0.7 uV on the schematic), and the 20 typical samples read 0.13 to 199.42 uV. Mirror-symmetric
trunks alone left 8 to 9 aF of difference a clock, because the nets around the tracks are not symmetric.

Metal4 trunks now keep 2 um clear of the P1B and P2B tracks in x, and a VDD track takes the first track of that
channel under them. That leaves 2 aF of difference a clock. In a copy of this drawing on Magic's extraction
(``signoff sim ... tia_offset --corner typical``), the nominal offset reads 21.6 uV and the 20 typical samples
-39.1 to 125.2 uV with a mean of 45.7 uV. DRC and LVS stay clean, the block keeps its size, the fast phase margin
reads 57.8 degrees, and the planted fault is still caught.

Open points
-----------

* The area above the bias rows, right of the capacitors, is empty. Splitting each Rf segment into two halves in
  series would fold the array to half its height and save about a fifth of the block.
* The common centroid of the pair is one-dimensional.
