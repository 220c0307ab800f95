.subckt chop_clkgen CLK P1 P1B P2 P2B VDD VSS

* INPUT
* 0.5/1 um, one gate load for the kit buffer
xnin clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpin clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CROSS-COUPLED NOR PAIR
* P1 follows CLK high, P2 follows CLK low; each NOR waits for the other phase's delayed copy
xnnor1a a1 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnnor1b a1 late2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpnor1a nor1m clkb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpnor1b a1 late2 nor1m VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnnor2a a2 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnnor2b a2 late1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpnor2a nor2m CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpnor2b a2 late1 nor2m VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DEAD-TIME DELAYS
* 0.5/1 um inverters into 200 fF: 0.69 ns a stage at typical and 1.1 ns at slow (delay table),
* two stages give about 2 ns between one phase falling and the other rising
xnd1a e1 a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd1a e1 a1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd1a e1 VSS cap_cmim w=11.5u l=11.5u mm_ok=1
xnd1b late1 e1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd1b late1 e1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd1b late1 VSS cap_cmim w=11.5u l=11.5u mm_ok=1
xnd2a e2 a2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2a e2 a2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd2a e2 VSS cap_cmim w=11.5u l=11.5u mm_ok=1
xnd2b late2 e2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2b late2 e2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd2b late2 VSS cap_cmim w=11.5u l=11.5u mm_ok=1

* PHASE DRIVERS
* 1/2 um: 0.1 ns edges into the chopper gates and 10 fF of wire
xnb1 ab1 a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1 ab1 a1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno1 P1 ab1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo1 P1 ab1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno1b P1B a1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo1b P1B a1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb2 ab2 a2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb2 ab2 a2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno2 P2 ab2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo2 P2 ab2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno2b P2B a2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo2b P2B a2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xwp1 P1 VSS cparasitic c=10f
xwp1b P1B VSS cparasitic c=10f
xwp2 P2 VSS cparasitic c=10f
xwp2b P2B VSS cparasitic c=10f
.ends chop_clkgen
