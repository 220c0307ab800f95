.subckt sar_cdac VIN VCM VREFP VREFN MUXV TRACK TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 TP VDD VSS

* UNIT CAPACITOR AND BANKS
* Every bit is built from one repeated unit, so the perimeter term of cap_cmim scales with the area and the
* binary ratio holds exactly at every cap corner. Each unit draws its own mismatch.
.subckt sar_cdac_unit top bottom
* 3.25 fF, 1024 units give 40 uVrms of kT/C at fast
XC top bottom cap_cmim w=1.42u l=1.42u mm_ok=1
.ends sar_cdac_unit
.subckt sar_cdac_bank2 top bottom
X0 top bottom sar_cdac_unit
X1 top bottom sar_cdac_unit
.ends sar_cdac_bank2
.subckt sar_cdac_bank4 top bottom
X0 top bottom sar_cdac_bank2
X1 top bottom sar_cdac_bank2
.ends sar_cdac_bank4
.subckt sar_cdac_bank8 top bottom
X0 top bottom sar_cdac_bank4
X1 top bottom sar_cdac_bank4
.ends sar_cdac_bank8
.subckt sar_cdac_bank16 top bottom
X0 top bottom sar_cdac_bank8
X1 top bottom sar_cdac_bank8
.ends sar_cdac_bank16
.subckt sar_cdac_bank32 top bottom
X0 top bottom sar_cdac_bank16
X1 top bottom sar_cdac_bank16
.ends sar_cdac_bank32
.subckt sar_cdac_bank64 top bottom
X0 top bottom sar_cdac_bank32
X1 top bottom sar_cdac_bank32
.ends sar_cdac_bank64
.subckt sar_cdac_bank128 top bottom
X0 top bottom sar_cdac_bank64
X1 top bottom sar_cdac_bank64
.ends sar_cdac_bank128
.subckt sar_cdac_bank256 top bottom
X0 top bottom sar_cdac_bank128
X1 top bottom sar_cdac_bank128
.ends sar_cdac_bank256
.subckt sar_cdac_bank512 top bottom
X0 top bottom sar_cdac_bank256
X1 top bottom sar_cdac_bank256
.ends sar_cdac_bank512

* BIT SWITCHES
.subckt sar_cdac_switch bottom sig vrefp vrefn b refer renb sn sp vdd vss ws=0.3u wp=0.3u wn=0.3u
* input gate, width in proportion to the bit so all bits track with one time constant
XSN sig sn bottom vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34e-6} ad={ws*0.34e-6} ps={2*ws+0.68e-6} pd={2*ws+0.68e-6}
XSP sig sp bottom vdd sg13_lv_pmos w={ws} l=0.13u as={ws*0.34e-6} ad={ws*0.34e-6} ps={2*ws+0.68e-6} pd={2*ws+0.68e-6}
* one switch to each reference, 10 ns or less at slow so that the plates hold against the comparator's kick
XRP bottom gate_p vrefp vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XRN bottom gate_n vrefn vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
* gate_p = NAND(B, REFER), smallest
XGP1 gate_p b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGP2 gate_p refer vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGP3 gate_p b nand_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP4 nand_stack refer vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate_n = NOR(B, RENB), smallest
XGN1 nor_stack b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN2 gate_n renb nor_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN3 gate_n b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN4 gate_n renb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sar_cdac_switch

* INPUT MUX
* 16.5 um gates: 4.9 kohm at mid-rail, slow corner, a third of the half-cycle track budget
XMI1N mux_n MUXV VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P mux_n MUXV VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N mux_p mux_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P mux_p mux_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUXIN VIN mux_n sig VSS sg13_lv_nmos w=16.5u l=0.13u as=5.61p ad=5.61p ps=33.68u pd=33.68u
XMUXIP VIN mux_p sig VDD sg13_lv_pmos w=16.5u l=0.13u as=5.61p ad=5.61p ps=33.68u pd=33.68u
XMUXCN VCM mux_p sig VSS sg13_lv_nmos w=16.5u l=0.13u as=5.61p ad=5.61p ps=33.68u pd=33.68u
XMUXCP VCM mux_n sig VDD sg13_lv_pmos w=16.5u l=0.13u as=5.61p ad=5.61p ps=33.68u pd=33.68u

* TRACK AND REFERENCE ENABLES
* The input gates close only once the reference switches are open, and the reference switches close only
* once the input gates are open, so VIN never meets a reference. Each bit's reference gates take REFER and
* RENB, so they open two gate delays ahead of the input gates. Smallest gates, each under 1 ns at slow.
XTI1N track_n TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTI1P track_n TRACK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSG1N sample track_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSG2N sample ren VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSG1P sample_stack track_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSG2P sample ren sample_stack VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSI1N sp sample VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI1P sp sample VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSI2N sn sp VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI2P sn sp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG1N refer TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRG2N refer sn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRG1P refer_stack TRACK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG2P refer sn refer_stack VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRI1N renb refer VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRI1P renb refer VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRI2N ren renb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRI2P ren renb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TOP-PLATE SWITCH
* 16 um gate at VCM: 4.9 kohm at slow, a third of the track budget
XPI1N top_n TOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1P top_n TOP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI2N top_p top_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI2P top_p top_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTOPN TP top_p VCM VSS sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XTOPP TP top_n VCM VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DUMMY UNIT
* It tracks the input like a bit and sits on VREFN during the conversion, so the array holds exactly
* 1024 units in both phases and VCM converts to 512. Smallest switches.
XDSN sig sn bottom_d VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDSP sig sp bottom_d VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRN bottom_d ren VREFN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD TP bottom_d sar_cdac_unit

* BITS
XS0 bottom0 sig VREFP VREFN B0 refer renb sn sp VDD VSS sar_cdac_switch ws=0.3u
XS1 bottom1 sig VREFP VREFN B1 refer renb sn sp VDD VSS sar_cdac_switch ws=0.3u
XS2 bottom2 sig VREFP VREFN B2 refer renb sn sp VDD VSS sar_cdac_switch ws=0.3u
XS3 bottom3 sig VREFP VREFN B3 refer renb sn sp VDD VSS sar_cdac_switch ws=0.3u
XS4 bottom4 sig VREFP VREFN B4 refer renb sn sp VDD VSS sar_cdac_switch ws=0.3u
XS5 bottom5 sig VREFP VREFN B5 refer renb sn sp VDD VSS sar_cdac_switch ws=0.55u
XS6 bottom6 sig VREFP VREFN B6 refer renb sn sp VDD VSS sar_cdac_switch ws=1.05u
XS7 bottom7 sig VREFP VREFN B7 refer renb sn sp VDD VSS sar_cdac_switch ws=2.05u
XS8 bottom8 sig VREFP VREFN B8 refer renb sn sp VDD VSS sar_cdac_switch ws=4.1u wp=0.35u
XS9 bottom9 sig VREFP VREFN B9 refer renb sn sp VDD VSS sar_cdac_switch ws=8.15u wp=0.65u
XC0 TP bottom0 sar_cdac_unit
XC1 TP bottom1 sar_cdac_bank2
XC2 TP bottom2 sar_cdac_bank4
XC3 TP bottom3 sar_cdac_bank8
XC4 TP bottom4 sar_cdac_bank16
XC5 TP bottom5 sar_cdac_bank32
XC6 TP bottom6 sar_cdac_bank64
XC7 TP bottom7 sar_cdac_bank128
XC8 TP bottom8 sar_cdac_bank256
XC9 TP bottom9 sar_cdac_bank512

* WIRE LOADS
* top plate over a 70 um array to the comparator, input bus, and the control lines along the array
XW1 TP VSS cparasitic c=40f
XW2 sig VSS cparasitic c=30f
XW3 sn VSS cparasitic c=10f
XW4 sp VSS cparasitic c=10f
XW5 refer VSS cparasitic c=10f
XW6 renb VSS cparasitic c=10f
XW7 bottom9 VSS cparasitic c=10f
XW8 bottom8 VSS cparasitic c=5f

.ends sar_cdac
