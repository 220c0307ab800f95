.subckt tia_core IN OUT FB VCM IB_OTA P1 P1B P2 P2B T0 T1 T2 T3 T4 T5 T6 T7 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 VDD VSS

* INPUT CHOPPER CH1
* 422 kohm a gate at VCM at ss, under 0.5 Mohm. The switch table at 1 um, scaled to 0.3 um, gave 263 kohm:
* a narrow gate is weaker than its width says.
xch1n1 IN P1 g1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch1p1 IN P1B g1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch1n2 VCM P1 g2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch1p2 VCM P1B g2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch1n3 IN P2 g2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch1p3 IN P2B g2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch1n4 VCM P2 g1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch1p4 VCM P2B g1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT PAIR
* gm/ID 31 at ss in deep weak inversion, 50 um2 a side for flicker, well on the common source
xm1a d1 g1 s s sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1b d1 g1 s s sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2a d2 g2 s s sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2b d2 g2 s s sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* TAIL AND BIAS DIODE
* 20 nA a 2 um finger, gm/ID 28 at ss, so the tail needs 0.1 V of the 0.18 V left
xmb IB_OTA IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm5a s IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* OUTPUT CHOPPER CH2
* The pair drains swap between the diode branch (gl) and the output branch (x); both sit at the same level.
* About 40 kohm at ss, where the pair drains sit at 0.54 V. The switches carry the 50 nA branch currents close
* to threshold, and at 0.5 um their drop and its mismatch left millivolts of offset at the slow corner.
xch2a d1 P1 gl VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch2b d2 P1 x VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch2c d1 P2 x VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch2d d2 P2 gl VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CASCODES
* keep the load's drain off the output swing. A1 is 172 at tt, 410 at ss and 51 at ff, set by the gate leakage
* of xm6 on x rather than by the cascodes.
xmc3 gl vbc e1 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc4 x vbc e2 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOAD CHOPPER CH3
* The load sinks swap under the cascodes at the low-impedance nodes e1 and e2, so load mismatch is modulated
* without moving any high-impedance node between two levels.
xch3a f3 P1 e1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch3b f4 P1 e2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch3c f3 P2 e2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch3d f4 P2 e1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FIRST-STAGE LOAD
* L 40 um at 50 nA, gm/ID 7: 0.8 pArms of flicker against 1.8 from the pair
xm3a f3 gl n3a VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3b n3a gl n3b VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3c n3b gl n3c VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3d n3c gl VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm4a f4 gl n4a VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm4b n4a gl n4b VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm4c n4b gl n4c VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm4d n4c gl VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CASCODE BIAS
* 40 nA into a load replica under a cascode of ten times the width. e1 and e2 sit 0.14 V below gl, which
* leaves the cascodes at their Vdsat (10 mV short of it at ff).
xmpb vbc IB_OTA VDD VDD sg13_lv_pmos w=4u l=5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmcb vbc vbc eb VSS sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmra eb eb nba VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrb nba eb nbb VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrc nbb eb nbc VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrd nbc eb VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SECOND STAGE
* 20 load fingers at 1 uA: x matches gl at every corner, which a chopped first stage needs
xm6a OUT x n6a VSS sg13_lv_nmos w=3u l=10u ng=20 as=0.615p ad=0.57p ps=11.5u pd=10.6u
xm6b n6a x n6b VSS sg13_lv_nmos w=3u l=10u ng=20 as=0.615p ad=0.57p ps=11.5u pd=10.6u
xm6c n6b x n6c VSS sg13_lv_nmos w=3u l=10u ng=20 as=0.615p ad=0.57p ps=11.5u pd=10.6u
xm6d n6c x VSS VSS sg13_lv_nmos w=3u l=10u ng=20 as=0.615p ad=0.57p ps=11.5u pd=10.6u
* same gate structure on gl, drain on VDD: balances the gate leakage of xm6 on x (about 1 nA at typical).
* 19 fingers with the load gates on gl null the chopped offset at typical; 18 left +41 uV and 20 left -36 uV.
* The drain's level hardly matters: with it on VCM the offset moved by 6 uV at typical.
xm9a VDD gl n9a VSS sg13_lv_nmos w=2.85u l=10u ng=19 as=0.564p ad=0.564p ps=10.52u pd=10.52u
xm9b n9a gl n9b VSS sg13_lv_nmos w=2.85u l=10u ng=19 as=0.564p ad=0.564p ps=10.52u pd=10.52u
xm9c n9b gl n9c VSS sg13_lv_nmos w=2.85u l=10u ng=19 as=0.564p ad=0.564p ps=10.52u pd=10.52u
xm9d n9c gl VSS VSS sg13_lv_nmos w=2.85u l=10u ng=19 as=0.564p ad=0.564p ps=10.52u pd=10.52u
* 1 uA, ten copies of the bias diode
xm7a OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7b OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7c OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7d OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7e OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7f OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7g OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7h OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7i OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7j OUT IB_OTA VDD VDD sg13_lv_pmos w=10u l=5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* COMPENSATION
* 3.56 pF for 65 kHz GBW with gm1 = 1.45 uS at typical; 1.3 Mohm puts the zero near twice the crossover
xcc OUT xz cap_cmim w=48.67u l=48.67u mm_ok=1
xrz xz x VSS rhigh w=0.5u l=401.37u

* FEEDBACK STRING AND TAP SELECTOR
* 14 equal rhigh segments of 6/7 Mohm (0.5 um wide, 264.61 um long at 1360 ohm/sq): seven to tap 0, one per tap after
xrf1 FB rf1 VSS rhigh w=0.5u l=264.61u
xrf2 rf1 rf2 VSS rhigh w=0.5u l=264.61u
xrf3 rf2 rf3 VSS rhigh w=0.5u l=264.61u
xrf4 rf3 rf4 VSS rhigh w=0.5u l=264.61u
xrf5 rf4 rf5 VSS rhigh w=0.5u l=264.61u
xrf6 rf5 rf6 VSS rhigh w=0.5u l=264.61u
xrf7 rf6 tap0 VSS rhigh w=0.5u l=264.61u
xrf8 tap0 tap1 VSS rhigh w=0.5u l=264.61u
xrf9 tap1 tap2 VSS rhigh w=0.5u l=264.61u
xrf10 tap2 tap3 VSS rhigh w=0.5u l=264.61u
xrf11 tap3 tap4 VSS rhigh w=0.5u l=264.61u
xrf12 tap4 tap5 VSS rhigh w=0.5u l=264.61u
xrf13 tap5 tap6 VSS rhigh w=0.5u l=264.61u
xrf14 tap6 tap7 VSS rhigh w=0.5u l=264.61u
* 422 kohm a gate at VCM at ss, the conducting gate always at VCM. The small gate keeps its leakage into IN
* near 8 pA at ff and 70 C.
xtapn0 tap0 T0 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp0 tap0 TB0 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapn1 tap1 T1 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp1 tap1 TB1 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapn2 tap2 T2 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp2 tap2 TB2 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapn3 tap3 T3 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp3 tap3 TB3 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapn4 tap4 T4 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp4 tap4 TB4 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapn5 tap5 T5 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp5 tap5 TB5 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapn6 tap6 T6 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp6 tap6 TB6 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapn7 tap7 T7 IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtapp7 tap7 TB7 IN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 4 pF
xcf FB IN cap_cmim w=51.59u l=51.59u mm_ok=1
.ends tia_core
