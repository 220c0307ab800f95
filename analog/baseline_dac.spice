.subckt baseline_dac IN VCM IREF FOLLOWER_GATE D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS

* REFERENCE
* A follower drives the gate line so that the reference runs saturated, its drain held a cascode Vgs
* below VCM where the units' drains sit. A diode would leave it at a few mV of Vds at ff and 70 C.
* 40 units as one stack of 40 fingers at 20 nA: the kit scales mismatch by 1/sqrt(W L), so the stack draws
* the statistics of the 40 units' sum. At 10 nA its shot noise was one of the two largest terms at code 30.
xr1 nr g r1 VSS sg13_lv_nmos w=52u l=20u ng=40 as=10.27p ad=9.88p ps=70.4u pd=67.2u
xr2 r1 g r2 VSS sg13_lv_nmos w=52u l=20u ng=40 as=10.27p ad=9.88p ps=70.4u pd=67.2u
xr3 r2 g r3 VSS sg13_lv_nmos w=52u l=20u ng=40 as=10.27p ad=9.88p ps=70.4u pd=67.2u
xr4 r3 g VSS VSS sg13_lv_nmos w=52u l=20u ng=40 as=10.27p ad=9.88p ps=70.4u pd=67.2u
* cascode, 0.5/2 um a finger at 0.5 nA
xmcr IREF VCM nr VSS sg13_lv_nmos w=10u l=2u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
* follower: seven 0.15/10 um in series, 2 Mohm bias resistor. IREF sits above VCM at typical and slow; at fast
* it falls to 0.38 V with the cascode in triode, and the code-32 current reads 2.6% high there.
* The gates have their own port, FOLLOWER_GATE, so that dac_loop can break the loop there. Outside that bench
* it is tied to IREF.
xmf1 VDD FOLLOWER_GATE f1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf2 f1 FOLLOWER_GATE f2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf3 f2 FOLLOWER_GATE f3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf4 f3 FOLLOWER_GATE f4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf5 f4 FOLLOWER_GATE f5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf6 f5 FOLLOWER_GATE f6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf7 f6 FOLLOWER_GATE g VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrg g VSS VSS rhigh w=0.5u l=617.55u
* 12 pF against the gate line of 10700 um2: 1% undershoot on a 5% reference step at slow, a time constant near
* 80 us at fast. With 4.5 pF the undershoot reached 32% at slow.
xca IREF VSS cap_cmim w=89.39u l=89.39u mm_ok=1

* UNIT GROUPS
* A unit is four 1.3/20 um in series, 104 um2. Bit k is one stack of 2^k unit fingers, which carries
* the statistics of its units' sum.
* bit 0
xu0a s0 g u0a VSS sg13_lv_nmos w=1.3u l=20u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xu0b u0a g u0b VSS sg13_lv_nmos w=1.3u l=20u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xu0c u0b g u0c VSS sg13_lv_nmos w=1.3u l=20u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xu0d u0c g VSS VSS sg13_lv_nmos w=1.3u l=20u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
* bit 1
xu1a s1 g u1a VSS sg13_lv_nmos w=2.6u l=20u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
xu1b u1a g u1b VSS sg13_lv_nmos w=2.6u l=20u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
xu1c u1b g u1c VSS sg13_lv_nmos w=2.6u l=20u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
xu1d u1c g VSS VSS sg13_lv_nmos w=2.6u l=20u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
* bit 2
xu2a s2 g u2a VSS sg13_lv_nmos w=5.2u l=20u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u
xu2b u2a g u2b VSS sg13_lv_nmos w=5.2u l=20u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u
xu2c u2b g u2c VSS sg13_lv_nmos w=5.2u l=20u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u
xu2d u2c g VSS VSS sg13_lv_nmos w=5.2u l=20u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u
* bit 3
xu3a s3 g u3a VSS sg13_lv_nmos w=10.4u l=20u ng=8 as=2.366p ad=1.976p ps=16.64u pd=13.44u
xu3b u3a g u3b VSS sg13_lv_nmos w=10.4u l=20u ng=8 as=2.366p ad=1.976p ps=16.64u pd=13.44u
xu3c u3b g u3c VSS sg13_lv_nmos w=10.4u l=20u ng=8 as=2.366p ad=1.976p ps=16.64u pd=13.44u
xu3d u3c g VSS VSS sg13_lv_nmos w=10.4u l=20u ng=8 as=2.366p ad=1.976p ps=16.64u pd=13.44u
* bit 4
xu4a s4 g u4a VSS sg13_lv_nmos w=20.8u l=20u ng=16 as=4.342p ad=3.952p ps=30.08u pd=26.88u
xu4b u4a g u4b VSS sg13_lv_nmos w=20.8u l=20u ng=16 as=4.342p ad=3.952p ps=30.08u pd=26.88u
xu4c u4b g u4c VSS sg13_lv_nmos w=20.8u l=20u ng=16 as=4.342p ad=3.952p ps=30.08u pd=26.88u
xu4d u4c g VSS VSS sg13_lv_nmos w=20.8u l=20u ng=16 as=4.342p ad=3.952p ps=30.08u pd=26.88u
* bit 5
xu5a s5 g u5a VSS sg13_lv_nmos w=41.6u l=20u ng=32 as=8.294p ad=7.904p ps=56.96u pd=53.76u
xu5b u5a g u5b VSS sg13_lv_nmos w=41.6u l=20u ng=32 as=8.294p ad=7.904p ps=56.96u pd=53.76u
xu5c u5b g u5c VSS sg13_lv_nmos w=41.6u l=20u ng=32 as=8.294p ad=7.904p ps=56.96u pd=53.76u
xu5d u5c g VSS VSS sg13_lv_nmos w=41.6u l=20u ng=32 as=8.294p ad=7.904p ps=56.96u pd=53.76u

* STEERING
* 0.3/0.13 um: both ends sit at VCM, 16 nA drops under 10 mV
xsin0 IN D0 s0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdump0 VCM DB0 s0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsin1 IN D1 s1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdump1 VCM DB1 s1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsin2 IN D2 s2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdump2 VCM DB2 s2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsin3 IN D3 s3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdump3 VCM DB3 s3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsin4 IN D4 s4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdump4 VCM DB4 s4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsin5 IN D5 s5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdump5 VCM DB5 s5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
xwg g VSS cparasitic c=20f
.ends baseline_dac
