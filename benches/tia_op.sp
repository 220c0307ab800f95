orgel-pore TIA operating point of every MOS of tia_core, chopper running, trim code chosen by the controller's rule

.include ../analog/tia_core.spice
.include ../analog/bias.spice
.include ../analog/baseline_dac.spice
.include ../analog/sar_cdac.spice
.include ../analog/chop_clkgen.spice

.param trim=0 code5=0
.param gpore=20n

* SUPPLY AND REFERENCES
vvdd vdd_s 0 {vdd}
* 2 ohm and 1 nF: with 0.5 ohm and 100 pF the 50 ps supply time constant stalled the timestep at chopper edges
rvdd vdd_s vdd 2
cvdd vdd 0 1n
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
vvrp vrp_s 0 {vdd/2+0.4}
rvrp vrp_s vrefp 1k
cvrp vrefp 0 20p
vvrn vrn_s 0 {vdd/2-0.4}
rvrn vrn_s vrefn 1k
cvrn vrefn 0 20p
ibias vdd ibias 1u
rbias vdd ibias 100meg

* PORE
* The pore's bias current is sunk from IN as the baseline DAC would after calibration, so TIA_OUT sits at VCM.
vpore pore_s 0 {vdd/2+0.3}
rpore pore_s in {1/gpore}
cmem pore_s in 10p
gcancel in 0 pore_s vcm {gpore}

* CONTROLS
vlo lo 0 0
vhi hi 0 {vdd}
* CHOPPER CLOCK, 100 KHZ WITH 1 NS EDGES THROUGH A KIT BUFFER
* The clock starts low, so the operating points that pick the trim hold the chopper static in one phase.
vchop chop_s 0 pulse(0 {vdd} 0.5u 1n 1n 4.999u 10u)
rchop chop_s clk_chop 50
xbclk clk_chop_b clk_chop vdd 0 sg13g2_buf_1
xchop clk_chop_b p1 p1b p2 p2b vdd 0 chop_clkgen
xwchop clk_chop_b 0 cparasitic c=10f
vt0 t0 0 {trim==0 ? vdd : 0}
vt1 t1 0 {trim==1 ? vdd : 0}
vt2 t2 0 {trim==2 ? vdd : 0}
vt3 t3 0 {trim==3 ? vdd : 0}
vt4 t4 0 {trim==4 ? vdd : 0}
vt5 t5 0 {trim==5 ? vdd : 0}
vt6 t6 0 {trim==6 ? vdd : 0}
vt7 t7 0 {trim==7 ? vdd : 0}
vtb0 tb0 0 {trim==0 ? 0 : vdd}
vtb1 tb1 0 {trim==1 ? 0 : vdd}
vtb2 tb2 0 {trim==2 ? 0 : vdd}
vtb3 tb3 0 {trim==3 ? 0 : vdd}
vtb4 tb4 0 {trim==4 ? 0 : vdd}
vtb5 tb5 0 {trim==5 ? 0 : vdd}
vtb6 tb6 0 {trim==6 ? 0 : vdd}
vtb7 tb7 0 {trim==7 ? 0 : vdd}
vd5 d5 0 {code5*vdd}
vdb5 db5 0 {(1-code5)*vdd}

* CHANNEL FRONT END, CAP DAC TRACKING AS LOAD
xbias ibias ib_ota ib_dac vdd 0 bias
xtia in out out vcm ib_ota p1 p1b p2 p2b t0 t1 t2 t3 t4 t5 t6 t7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 tia_core
xdac in vcm ib_dac ib_dac lo lo lo lo lo d5 hi hi hi hi hi db5 vdd 0 baseline_dac
xcdac out vcm vrefp vrefn lo hi hi lo lo lo lo lo lo lo lo lo lo tp vdd 0 sar_cdac
xwout out 0 cparasitic c=30f
xwin in 0 cparasitic c=10f

* A bare operating point can fail or land on a railed solution at the slow corner; start the summing
* node and the output at mid-rail and the first stage near its working level.
.nodeset v(in)={vdd/2} v(out)={vdd/2}
+ v(xtia.x)={0.38*vdd} v(xtia.gl)={0.38*vdd} v(xtia.d1)={0.38*vdd} v(xtia.d2)={0.38*vdd}
+ v(xtia.e1)={0.26*vdd} v(xtia.e2)={0.26*vdd} v(xtia.s)={0.78*vdd} v(xtia.vbc)={0.55*vdd}
+ v(ib_ota)={0.66*vdd} v(ib_dac)={0.6*vdd} v(xdac.g)={0.1*vdd}

.control
* Vectors do not outlive the plot of their analysis, so the first checks are kept as a variable.
set op_ok = 1

* TRIM, CHOPPER STATIC
reset
op
if abs(v(in) - v(vcm)) gt 20e-3
  echo error: the operating point left the virtual ground
  set op_ok = 0
end
set out_code0 = $&v(out)
alterparam code5 = 1
reset
op
if abs(v(in) - v(vcm)) gt 20e-3
  echo error: the operating point left the virtual ground
  set op_ok = 0
end
let step = floor((v(out) - $out_code0)/(0.8/1024) + 0.5)
let t = 0
while step*(7 + t) lt 1076
  if t ge 7
    break
  end
  let t = t + 1
end
set trim = $&t
alterparam trim = $trim
alterparam code5 = 0

* DEVICES OF TIA_CORE
set names = ( xch1n1 xch1p1 xch1n2 xch1p2 xch1n3 xch1p3 xch1n4 xch1p4
+ xm1a xm1b xm2a xm2b xmb xm5a
+ xch2a xch2b xch2c xch2d xmc3 xmc4 xch3a xch3b xch3c xch3d
+ xm3a xm3b xm3c xm3d xm4a xm4b xm4c xm4d
+ xmpb xmcb xmra xmrb xmrc xmrd
+ xm6a xm6b xm6c xm6d xm9a xm9b xm9c xm9d
+ xm7a xm7b xm7c xm7d xm7e xm7f xm7g xm7h xm7i xm7j
+ xtapn0 xtapp0 xtapn1 xtapp1 xtapn2 xtapp2 xtapn3 xtapp3
+ xtapn4 xtapp4 xtapn5 xtapp5 xtapn6 xtapp6 xtapn7 xtapp7 )
set kinds = ( nmos pmos nmos pmos nmos pmos nmos pmos
+ pmos pmos pmos pmos pmos pmos
+ nmos nmos nmos nmos nmos nmos nmos nmos nmos nmos
+ nmos nmos nmos nmos nmos nmos nmos nmos
+ pmos nmos nmos nmos nmos nmos
+ nmos nmos nmos nmos nmos nmos nmos nmos
+ pmos pmos pmos pmos pmos pmos pmos pmos pmos pmos
+ nmos pmos nmos pmos nmos pmos nmos pmos
+ nmos pmos nmos pmos nmos pmos nmos pmos )

* CHOPPING
* The operating point is read in the middle of the last P1 half period (93 us) and of the last P2 half
* period (98 us), where the chopper edges have settled.
set nodes = ( s d1 d2 gl x e1 e2 f3 f4 vbc eb )
reset
save v(out) v(vcm) v(in)
foreach node $nodes
  save v(xtia.$node)
end
let k = 0
foreach dev $names
  let k = k + 1
  set kind = $kinds[$&k]
  set path = n.xtia.$dev
  save @{$path}.nsg13_lv_{$kind}[ids] @{$path}.nsg13_lv_{$kind}[gm]
  save @{$path}.nsg13_lv_{$kind}[vsat] @{$path}.nsg13_lv_{$kind}[gds]
end
set count = $&k
tran 0.1u 100u 0 0.5u
let ok = $op_ok

* ngspice exits normally after an aborted transient, so the run must reach its stop time.
let tlast = time[length(time) - 1]
if tlast lt 100e-6 - 1e-9
  echo error: the transient stopped at $&tlast s
  let ok = 0
end

* SAMPLE POINTS
* The first time points at or after 93 us and 98 us; the maximum step is 0.5 us.
let at_p1 = 0
while time[at_p1] lt 93e-6 and at_p1 lt length(time) - 1
  let at_p1 = at_p1 + 1
end
let at_p2 = at_p1
while time[at_p2] lt 98e-6 and at_p2 lt length(time) - 1
  let at_p2 = at_p2 + 1
end
let gap = v(in) - v(vcm)
if abs(gap[at_p1]) gt 20e-3 or abs(gap[at_p2]) gt 20e-3
  echo error: the summing node left the virtual ground while chopping
  let ok = 0
end
let out_mv = (v(out)[at_p1] - v(vcm)[at_p1])*1e3
let nodes_p1 = vector(11)
let nodes_p2 = vector(11)
let k = 0
foreach node $nodes
  let level = v(xtia.$node)
  let nodes_p1[k] = level[at_p1]
  let nodes_p2[k] = level[at_p2]
  let k = k + 1
end

* EACH DEVICE IN ITS CONDUCTING PHASE
* A switch is read in the phase where it is on, so the phase with the larger gds is taken. Both phases
* agree closely for the devices that do not switch. gm/ID is printed only above 1 nA, because a switch
* that carries no current has none.
let id_na = vector($count)
let gm_id = vector($count)
let margin_mv = vector($count)
let rds_kohm = vector($count)
let k = 0
foreach dev $names
  let index = k + 1
  set kind = $kinds[$&index]
  set path = n.xtia.$dev
  let idv = 0
  let gmv = 0
  let vsatv = 0
  let gdsv = 0
  let idv = @{$path}.nsg13_lv_{$kind}[ids]
  let gmv = @{$path}.nsg13_lv_{$kind}[gm]
  let vsatv = @{$path}.nsg13_lv_{$kind}[vsat]
  let gdsv = @{$path}.nsg13_lv_{$kind}[gds]
  if length(idv) lt 2 or length(gmv) lt 2 or length(vsatv) lt 2 or length(gdsv) lt 2
    echo error: no operating point for $dev
    let ok = 0
  else
    let at = at_p1
    if gdsv[at_p2] gt gdsv[at_p1]
      let at = at_p2
    end
    if gdsv[at] le 0 or idv[at] eq 0
      echo error: no operating point for $dev
      let ok = 0
    else
      let id_na[k] = abs(idv[at])*1e9
      let gm_id[k] = gmv[at]/abs(idv[at])
      let margin_mv[k] = vsatv[at]*1e3
      let rds_kohm[k] = 1e-3/gdsv[at]
    end
  end
  let k = k + 1
end

* FIGURES
if ok
  echo trim_code = $trim
  echo out_vcm_mv = $&out_mv
  let k = 0
  foreach node $nodes
    let value = nodes_p1[k]
    echo {$node}_p1_v = $&value
    let value = nodes_p2[k]
    echo {$node}_p2_v = $&value
    let k = k + 1
  end
  let k = 0
  foreach dev $names
    let value = id_na[k]
    echo {$dev}_id_na = $&value
    if value ge 1
      let value = gm_id[k]
      echo {$dev}_gm_id = $&value
    end
    let value = margin_mv[k]
    echo {$dev}_vds_vdsat_mv = $&value
    let value = rds_kohm[k]
    echo {$dev}_rds_kohm = $&value
    let k = k + 1
  end
else
  echo tia_op: no figures
end

* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
.endc
.end
