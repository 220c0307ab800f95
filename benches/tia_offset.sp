orgel-pore TIA input-referred offset with the chopper running

.include ../analog/tia_core.spice
.include ../analog/bias.spice
.include ../analog/baseline_dac.spice
.include ../analog/sar_cdac.spice
.include ../analog/chop_clkgen.spice

* The offset is the mean of TIA_OUT - VCM over whole chopper periods, referred to the input through the DC
* noise gain 1 + Rf*gpore. A current equal to the pore's bias current at zero offset is sunk from IN, so the
* output moves only by the offset. Rf is the transimpedance measured at the trim in use. The operating points
* that pick the trim hold the chopper static in phase 1.
.param chopping=0 trim=0 code5=0 itest=0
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

* PORE AND TEST CURRENT
vpore pore_s 0 {vdd/2+0.3}
rpore pore_s in {1/gpore}
cmem pore_s in 10p
itest 0 in {itest}
gcancel in 0 pore_s vcm {gpore}

* CONTROLS
vlo lo 0 0
vhi hi 0 {vdd}
* CHOPPER CLOCK, 100 KHZ WITH 1 NS EDGES THROUGH A KIT BUFFER, STATIC LOW FOR THE OPERATING POINTS
vchop chop_s 0 pulse(0 {chopping*vdd} 0.5u 1n 1n 4.999u 10u)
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
* TRIM AND TRANSIMPEDANCE, CHOPPER STATIC
reset
op
if abs(v(in) - v(vcm)) gt 20e-3
  echo error: the operating point left the virtual ground
end
set out_code0 = $&v(out)
alterparam code5 = 1
reset
op
if abs(v(in) - v(vcm)) gt 20e-3
  echo error: the operating point left the virtual ground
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
echo trim_code = $trim
alterparam trim = $trim
alterparam code5 = 0

* A sweep, because a fresh operating point at -4 nA failed in a slow-corner mismatch sample
reset
dc itest 4e-9 -4e-9 -2e-9
let gap = abs(v(in) - v(vcm))
if vecmax(gap) gt 20e-3
  echo error: the operating point left the virtual ground
end
let rf = (v(out)[4] - v(out)[0])/8e-9
set rf = $&rf
let rfm = rf/1e6
echo transimpedance_mohm = $&rfm

* CHOPPING: 10 WHOLE PERIODS AVERAGED AFTER 140 US, FIVE CLOSED-LOOP TIME CONSTANTS
* The run stops at 240 us: past 250 us the timestep collapsed at a chopper edge in some runs at the slow corner.
alterparam itest = 0
alterparam chopping = 1
reset
save out vcm
tran 0.1u 240u 0 0.5u
let out_vcm = v(out) - v(vcm)
meas tran out_mean avg out_vcm from=140u to=240u
meas tran out_first avg out_vcm from=140u to=190u
meas tran out_last avg out_vcm from=190u to=240u
let offset = out_mean/(1 + $rf*20e-9)*1e6
let drift = (out_last - out_first)/(1 + $rf*20e-9)*1e6
echo offset_uv = $&offset
echo offset_drift_uv = $&drift

* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project; CI sums these figures
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
.endc
.end
