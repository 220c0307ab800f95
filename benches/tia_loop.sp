orgel-pore TIA loop gain and phase margin, loop broken between OUT and FB

.include ../analog/tia_core.spice
.include ../analog/bias.spice
.include ../analog/baseline_dac.spice
.include ../analog/sar_cdac.spice

* The loop is broken between OUT and FB by a series voltage source and a shunt current source; the two
* injections are combined as Middlebrook's double injection, which stays exact with the OTA's high output
* resistance. Each case holds the chopper static in one phase and the cap DAC tracking or holding.
.param phase=1 trim=0 code5=0 itest=0 track=1 vac=0 iac=0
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

* CONTROLS
vlo lo 0 0
vhi hi 0 {vdd}
vp1 p1 0 {phase==1 ? vdd : 0}
vp1b p1b 0 {phase==1 ? 0 : vdd}
vp2 p2 0 {phase==2 ? vdd : 0}
vp2b p2b 0 {phase==2 ? 0 : vdd}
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
xtia in out fb vcm ib_ota p1 p1b p2 p2b t0 t1 t2 t3 t4 t5 t6 t7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 tia_core
xdac in vcm ib_dac ib_dac lo lo lo lo lo d5 hi hi hi hi hi db5 vdd 0 baseline_dac
vtrack track 0 {track*vdd}
* holding: bottom plates on a mid code; the top plate stays on VCM so that the operating point exists
vb9 b9 0 {(1-track)*vdd}
xcdac out vcm vrefp vrefn lo track hi lo lo lo lo lo lo lo lo lo b9 tp vdd 0 sar_cdac

* LOOP BREAK
vinj fb out dc 0 ac {vac}
iinj 0 fb dc 0 ac {iac}
xwout out 0 cparasitic c=30f
xwin in 0 cparasitic c=10f

* A bare operating point can fail or land on a railed solution at the slow corner; start the summing
* node and the output at mid-rail and the first stage near its working level.
.nodeset v(in)={vdd/2} v(out)={vdd/2} v(fb)={vdd/2}
+ v(xtia.x)={0.38*vdd} v(xtia.gl)={0.38*vdd} v(xtia.d1)={0.38*vdd} v(xtia.d2)={0.38*vdd}
+ v(xtia.e1)={0.26*vdd} v(xtia.e2)={0.26*vdd} v(xtia.s)={0.78*vdd} v(xtia.vbc)={0.55*vdd}
+ v(ib_ota)={0.66*vdd} v(ib_dac)={0.6*vdd} v(xdac.g)={0.1*vdd}

.control
* TRIM, AS THE CONTROLLER CHOOSES IT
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
set trimmed = $&t
echo trim_code = $trimmed
alterparam code5 = 0

* Calibration runs the loop at trim 0, the lowest Rf, so that code is checked as well.
set worst = 360
if $trimmed eq 0
  set codes = ( 0 )
else
  set codes = ( 0 $trimmed )
end
foreach tr $codes
  foreach ph 1 2
    foreach tk 1 0
      alterparam trim = $tr
      alterparam phase = $ph
      alterparam track = $tk
      alterparam vac = 1
      alterparam iac = 0
      reset
      op
      if abs(v(in) - v(vcm)) gt 20e-3
        echo error: the operating point left the virtual ground
      end
      ac dec 10 100 1meg
      set vplot = $curplot
      alterparam vac = 0
      alterparam iac = 1
      reset
      ac dec 10 100 1meg
      let tv = -{$vplot}.v(out)/{$vplot}.v(fb)
      let ti = i(vinj)/(1 - i(vinj))
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loopmag = mag(loop)
      let loopph = 180/pi*cph(loop)
      meas ac ugf when loopmag=1 fall=1
      meas ac phase_at_ugf find loopph at=ugf
      let pm = 180 + phase_at_ugf
      let ugfk = ugf/1e3
      if $tk eq 1
        set state = track
      else
        set state = hold
      end
      echo phase_margin_trim{$tr}_phase{$ph}_{$state}_deg = $&pm
      echo unity_gain_trim{$tr}_phase{$ph}_{$state}_khz = $&ugfk
      if pm lt $worst
        set worst = $&pm
        set worst_ugf = $&ugfk
      end
    end
  end
end
echo phase_margin_deg = $worst
echo unity_gain_khz = $worst_ugf

* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project; CI sums these figures
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
.endc
.end
