.subckt bias IBIAS IB_OTA IB_DAC VDD VSS

* REFERENCE
* 100 nA a 2/10 um finger, gm/ID 19 at typical; stacked diode so that every leg copies its Vds
xmc0a IBIAS IBIAS nb VSS sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmc0b IBIAS IBIAS nb VSS sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmn0a nb nb VSS VSS sg13_lv_nmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmn0b nb nb VSS VSS sg13_lv_nmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* OTA BIAS SINK
* one finger, 100 nA
xmc1 IB_OTA IBIAS n1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 n1 nb VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC REFERENCE
* two fingers sink 200 nA from a PMOS diode of 40 fingers; four fingers of it source the DAC's 20 nA
xmc2 pd IBIAS n2 VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn2 n2 nb VSS VSS sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 2/10 um fingers stacked four high, 5 nA a finger. The flicker and shot noise of this chain reach IN through
* every unit at code 30, so the leg runs 200 nA and the copy 20 nA on large gates. Every copy keeps its diode's
* stack: the NMOS leg stacked three high under the single-device diode read 4 to 5% low.
xmp3a pa1 pd VDD VDD sg13_lv_pmos w=80u l=10u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
xmp3b pa2 pd pa1 VDD sg13_lv_pmos w=80u l=10u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
xmp3c pa3 pd pa2 VDD sg13_lv_pmos w=80u l=10u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
xmp3d pd pd pa3 VDD sg13_lv_pmos w=80u l=10u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
xmp4a pm1 pd VDD VDD sg13_lv_pmos w=8u l=10u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmp4b pm2 pd pm1 VDD sg13_lv_pmos w=8u l=10u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmp4c pm3 pd pm2 VDD sg13_lv_pmos w=8u l=10u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmp4d IB_DAC pd pm3 VDD sg13_lv_pmos w=8u l=10u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends bias
