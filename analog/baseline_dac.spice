* one 0.5 nA sink: four 0.65/10 um devices in series, 26 um2 of gate; its Vgs stays above the
* leakage floor of a lone device at ff and 70 C
.subckt baseline_dac_unit D G S
x1 D G m1 S sg13_lv_nmos w=0.65u l=10u as=0.221p ad=0.221p ps=1.98u pd=1.98u
x2 m1 G m2 S sg13_lv_nmos w=0.65u l=10u as=0.221p ad=0.221p ps=1.98u pd=1.98u
x3 m2 G m3 S sg13_lv_nmos w=0.65u l=10u as=0.221p ad=0.221p ps=1.98u pd=1.98u
x4 m3 G S S sg13_lv_nmos w=0.65u l=10u as=0.221p ad=0.221p ps=1.98u pd=1.98u
.ends baseline_dac_unit

.subckt baseline_dac IN VCM IREF D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS

* REFERENCE
* A follower drives the gate line so that the reference runs saturated, its drain held a cascode Vgs
* below VCM where the units' drains sit. A diode would leave it at a few mV of Vds at ff and 70 C.
* 20 units as fingers
xr1a nr g r1 VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
xr1b nr g r1 VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
xr2a r1 g r2 VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
xr2b r1 g r2 VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
xr3a r2 g r3 VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
xr3b r2 g r3 VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
xr4a r3 g VSS VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
xr4b r3 g VSS VSS sg13_lv_nmos w=6.5u l=10u ng=10 as=1.43p ad=1.235p ps=12.2u pd=10.3u
* cascode, 0.5/2 um a finger at 0.5 nA
xmcr IREF VCM nr VSS sg13_lv_nmos w=10u l=2u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
* follower: seven 0.15/10 um in series lift IREF above VCM at every corner; 2 Mohm bias resistor
xmf1 VDD IREF f1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf2 f1 IREF f2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf3 f2 IREF f3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf4 f3 IREF f4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf5 f4 IREF f5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf6 f5 IREF f6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf7 f6 IREF g VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrg g VSS VSS rhigh w=0.5u l=617.55u
* 1.5 pF: the reference loop settles in about 30 us with under 8% overshoot
xca IREF VSS cap_cmim w=31.57u l=31.57u mm_ok=1

* UNIT GROUPS
* bit 0
xu0_0 s0 g VSS baseline_dac_unit
* bit 1
xu1_0 s1 g VSS baseline_dac_unit
xu1_1 s1 g VSS baseline_dac_unit
* bit 2
xu2_0 s2 g VSS baseline_dac_unit
xu2_1 s2 g VSS baseline_dac_unit
xu2_2 s2 g VSS baseline_dac_unit
xu2_3 s2 g VSS baseline_dac_unit
* bit 3
xu3_0 s3 g VSS baseline_dac_unit
xu3_1 s3 g VSS baseline_dac_unit
xu3_2 s3 g VSS baseline_dac_unit
xu3_3 s3 g VSS baseline_dac_unit
xu3_4 s3 g VSS baseline_dac_unit
xu3_5 s3 g VSS baseline_dac_unit
xu3_6 s3 g VSS baseline_dac_unit
xu3_7 s3 g VSS baseline_dac_unit
* bit 4
xu4_0 s4 g VSS baseline_dac_unit
xu4_1 s4 g VSS baseline_dac_unit
xu4_2 s4 g VSS baseline_dac_unit
xu4_3 s4 g VSS baseline_dac_unit
xu4_4 s4 g VSS baseline_dac_unit
xu4_5 s4 g VSS baseline_dac_unit
xu4_6 s4 g VSS baseline_dac_unit
xu4_7 s4 g VSS baseline_dac_unit
xu4_8 s4 g VSS baseline_dac_unit
xu4_9 s4 g VSS baseline_dac_unit
xu4_10 s4 g VSS baseline_dac_unit
xu4_11 s4 g VSS baseline_dac_unit
xu4_12 s4 g VSS baseline_dac_unit
xu4_13 s4 g VSS baseline_dac_unit
xu4_14 s4 g VSS baseline_dac_unit
xu4_15 s4 g VSS baseline_dac_unit
* bit 5
xu5_0 s5 g VSS baseline_dac_unit
xu5_1 s5 g VSS baseline_dac_unit
xu5_2 s5 g VSS baseline_dac_unit
xu5_3 s5 g VSS baseline_dac_unit
xu5_4 s5 g VSS baseline_dac_unit
xu5_5 s5 g VSS baseline_dac_unit
xu5_6 s5 g VSS baseline_dac_unit
xu5_7 s5 g VSS baseline_dac_unit
xu5_8 s5 g VSS baseline_dac_unit
xu5_9 s5 g VSS baseline_dac_unit
xu5_10 s5 g VSS baseline_dac_unit
xu5_11 s5 g VSS baseline_dac_unit
xu5_12 s5 g VSS baseline_dac_unit
xu5_13 s5 g VSS baseline_dac_unit
xu5_14 s5 g VSS baseline_dac_unit
xu5_15 s5 g VSS baseline_dac_unit
xu5_16 s5 g VSS baseline_dac_unit
xu5_17 s5 g VSS baseline_dac_unit
xu5_18 s5 g VSS baseline_dac_unit
xu5_19 s5 g VSS baseline_dac_unit
xu5_20 s5 g VSS baseline_dac_unit
xu5_21 s5 g VSS baseline_dac_unit
xu5_22 s5 g VSS baseline_dac_unit
xu5_23 s5 g VSS baseline_dac_unit
xu5_24 s5 g VSS baseline_dac_unit
xu5_25 s5 g VSS baseline_dac_unit
xu5_26 s5 g VSS baseline_dac_unit
xu5_27 s5 g VSS baseline_dac_unit
xu5_28 s5 g VSS baseline_dac_unit
xu5_29 s5 g VSS baseline_dac_unit
xu5_30 s5 g VSS baseline_dac_unit
xu5_31 s5 g VSS baseline_dac_unit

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
