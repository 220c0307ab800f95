.subckt comparator INP INN CLK OUT VDD VSS

* CLOCK BUFFER
* The second stage is four times the smallest, so that the tail and reset gates stay put while the latch
* swings under them.
XCK1N clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCK1P clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCK2N clki clkb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCK2P clki clkb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR AND TAIL
* The pair's channel charge kicks the floating top plate at every evaluation, and the share of that kick
* not yet absorbed by the bottom-plate switches depends on the code. So the pair is small (offset sigma
* 10.8 mV, removed by the zero conversion) and the weak tail stretches the integration to 5 to 30 ns.
XMT tail clki VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM1 dp INP tail VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 dn INN tail VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATING LOAD
* 363 fF sets the integration time, and with it the noise, 0.15 mVrms at fast. A MOS gate of that size
* stopped the transient with 'timestep too small' as the node crossed its threshold, so the load is MIM.
XCP dp VSS cap_cmim w=15.5u l=15.5u mm_ok=1
XCN dn VSS cap_cmim w=15.5u l=15.5u mm_ok=1

* LATCH
* 2 um NMOS pairs decide within about 100 ns at slow. At 0.26 um rather than the minimum length the regeneration is
* slower and smoother. The latch has no cross-coupled PMOS pair: the PMOS of the losing side turned on while its
* drain sat near VDD, and ngspice's Newton step through that region diverged in PSP 103.6 and stopped the
* transient once in some thousands of decisions (design notes).
XM3 xp xn sdp VSS sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 xn xp sdn VSS sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SOURCE DEGENERATION
* 120 kohm (rhigh, 0.5 um by 36.8 um) under each latch NMOS. The pair turns on from deep weak inversion as dp and dn
* fall, its current rising e-fold every 33 mV, and the transient's step has grown to several ns by then: with its
* source bare, one step multiplied that current some hundredfold and Newton diverged beyond recovery. Above 0.26 uA
* the resistor now sets the current, so the onset is gentle. Decisions of +-2 mV take 56 to 78 ns at slow, and the
* winning node holds at 0.17 V, well below the isolating inverters' threshold. 36 kohm stopped more often and
* 240 kohm stopped on a reset edge of the typical channel (design notes).
XRS3 sdp dp VSS rhigh w=0.5u l=36.8u
XRS4 sdn dn VSS rhigh w=0.5u l=36.8u

* RESTORE
* Always-on long PMOS pull the losing node back to VDD within 30 ns at typical, and never cross their threshold:
* 1.4 uA at typical (0.96 at slow, 1.8 at fast), drawn by the winning side only while the latch holds; through the
* degeneration resistor that sets the winning node's 0.17 V.
XK1 xp VSS VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2 xn VSS VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* RESET
* 1 um recharges the 363 fF loads in a few ns
XR1 dp clki VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 dn clki VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3 xp clki VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR4 xn clki VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
* Inverters isolate the latch nodes, because the NOR gates' input capacitance depends on the stored state
* and would otherwise give the comparator a memory of its last decision. Smallest sizes, with the isolating
* inverters at 0.26 um like the latch.
XI1N sp xp VSS VSS sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P sp xp VDD VDD sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N sn xn VSS VSS sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P sn xn VDD VDD sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1N held_n sp VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2N held_n held VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P stack_n sp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P held_n held stack_n VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3N held sn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4N held held_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3P stack_p sn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4P held held_n stack_p VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
* held_n also drives one inverter, so both latch nodes carry the same load
XO1N out_n held VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO1P out_n held VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2N OUT out_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO2P OUT out_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO3N balance held_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO3P balance held_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* two femtofarads of wiring on every inner net
XW1 clkb VSS cparasitic c=2f
XW2 clki VSS cparasitic c=2f
XW3 tail VSS cparasitic c=2f
XW4 dp VSS cparasitic c=2f
XW5 dn VSS cparasitic c=2f
XW6 xp VSS cparasitic c=2f
XW7 xn VSS cparasitic c=2f
XW13 sdp VSS cparasitic c=2f
XW14 sdn VSS cparasitic c=2f
XW8 sp VSS cparasitic c=2f
XW9 sn VSS cparasitic c=2f
XW10 held VSS cparasitic c=2f
XW11 held_n VSS cparasitic c=2f
XW12 out_n VSS cparasitic c=2f

.ends comparator
