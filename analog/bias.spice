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
* one finger sinks 100 nA from a PMOS diode of ten fingers; one finger of it sources the 10 nA
xmc2 pd IBIAS n2 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 n2 nb VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2/10 um fingers stacked two high, 10 nA a finger, L 20 um keeps the copy within 0.6% as Vds moves
xmp3a pma pd VDD VDD sg13_lv_pmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmp3as pd pd pma VDD sg13_lv_pmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmp3b pmb pd VDD VDD sg13_lv_pmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmp3bs pd pd pmb VDD sg13_lv_pmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmp4 pm pd VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4s IB_DAC pd pm VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias
