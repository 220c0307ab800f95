orgel-pore baseline DAC reference loop gain and phase margin, loop broken between IREF and FOLLOWER_GATE

.include ../analog/tia_core.spice
.include ../analog/bias.spice
.include ../analog/baseline_dac.spice
.include ../analog/sar_cdac.spice

* The reference loop runs from IREF through the follower onto the gate line, through the reference stack and
* its cascode back to IREF. It is broken at the follower's gate by a series voltage source and a shunt current
* source, combined as Middlebrook's double injection as in tia_loop. Every unit's gate hangs on the line at
* any code, and the code only moves the units' drains between IN and VCM.
.param code=0 vac=0 iac=0
.param gpore=20n

* SUPPLY AND REFERENCES
vvdd vdd_s 0 {vdd}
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
ibias vdd ibias_s 1u
rbias vdd ibias_s 100meg
vibias ibias_s ibias 0

* PORE
vpore pore_s 0 {vdd/2+0.3}
rpore pore_s in {1/gpore}
cmem pore_s in 10p

* CONTROLS, TIA AT TRIM 0 IN PHASE 1
vlo lo 0 0
vhi hi 0 {vdd}
vd0 d0 0 {(floor(code/1) - 2*floor(code/2))*vdd}
vd1 d1 0 {(floor(code/2) - 2*floor(code/4))*vdd}
vd2 d2 0 {(floor(code/4) - 2*floor(code/8))*vdd}
vd3 d3 0 {(floor(code/8) - 2*floor(code/16))*vdd}
vd4 d4 0 {(floor(code/16) - 2*floor(code/32))*vdd}
vd5 d5 0 {(floor(code/32) - 2*floor(code/64))*vdd}
vdb0 db0 0 {(1 - floor(code/1) + 2*floor(code/2))*vdd}
vdb1 db1 0 {(1 - floor(code/2) + 2*floor(code/4))*vdd}
vdb2 db2 0 {(1 - floor(code/4) + 2*floor(code/8))*vdd}
vdb3 db3 0 {(1 - floor(code/8) + 2*floor(code/16))*vdd}
vdb4 db4 0 {(1 - floor(code/16) + 2*floor(code/32))*vdd}
vdb5 db5 0 {(1 - floor(code/32) + 2*floor(code/64))*vdd}

* CHANNEL FRONT END, CAP DAC TRACKING AS LOAD
xbias ibias ib_ota ib_dac vdd 0 bias
xtia in out out vcm ib_ota hi lo lo hi hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi vdd 0 tia_core
xdac in_dac vcm ib_dac fgate d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd 0 baseline_dac
vdacin in in_dac 0
xcdac out vcm vrefp vrefn lo hi hi lo lo lo lo lo lo lo lo lo lo tp vdd 0 sar_cdac
xwout out 0 cparasitic c=30f
xwin in 0 cparasitic c=10f

* LOOP BREAK
vinj fgate ib_dac dc 0 ac {vac}
iinj 0 fgate dc 0 ac {iac}

.nodeset v(in)={vdd/2} v(out)={vdd/2}
+ v(xtia.x)={0.38*vdd} v(xtia.gl)={0.38*vdd} v(xtia.d1)={0.38*vdd} v(xtia.d2)={0.38*vdd}
+ v(xtia.e1)={0.26*vdd} v(xtia.e2)={0.26*vdd} v(xtia.s)={0.78*vdd} v(xtia.vbc)={0.55*vdd}
+ v(ib_ota)={0.66*vdd} v(ib_dac)={0.6*vdd} v(fgate)={0.6*vdd} v(xdac.g)={0.1*vdd}

.control
set failed = 0

* CODE-32 CURRENT
alterparam code = 32
reset
op
if abs(v(in) - v(vcm)) gt 20e-3
  echo error: the operating point left the virtual ground
else
  let idac = i(vdacin)/1e-9
  echo dac_code32_na = $&idac
  * The source resistance on IBIAS adds about 1% to the reference; the scale error is read per uA of IBIAS.
  let idac_scaled = idac*1e-6/i(vibias)
  echo dac_code32_per_ua_na = $&idac_scaled
end

* LOOP GAIN AT CODES 0 AND 63
set worst = 360
foreach dcode 0 63
  alterparam code = $dcode
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  set code_failed = 0
  if abs(v(in) - v(vcm)) gt 20e-3
    echo error: the operating point left the virtual ground
    set code_failed = 1
  end
  let idac = i(vdacin)/1e-9
  echo dac_code{$dcode}_na = $&idac
  echo iref_code{$dcode}_v = $&v(ib_dac)
  echo gate_line_code{$dcode}_v = $&v(xdac.g)
  ac dec 20 1m 100meg
  set vplot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 1m 100meg
  let tv = -{$vplot}.v(ib_dac)/{$vplot}.v(fgate)
  let ti = i(vinj)/(1 - i(vinj))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopmag = mag(loop)
  let loopph = 180/pi*cph(loop)
  let dcgain = db(loopmag[0])
  echo loop_gain_code{$dcode}_db = $&dcgain

  * a failed meas keeps the old value, so each starts from a mark that no result can take
  let ugf = -1
  meas ac ugf when loopmag=1 fall=1
  let phase_at_ugf = 1e9
  meas ac phase_at_ugf find loopph at=ugf
  if ugf le 0
    echo error: no unity-gain crossing at code $dcode
    set code_failed = 1
  end
  if phase_at_ugf gt 1e8
    echo error: no phase at the crossing at code $dcode
    set code_failed = 1
  end
  if $code_failed eq 1
    set failed = 1
  else
    let pm = 180 + phase_at_ugf
    let ugfk = ugf/1e3
    echo phase_margin_code{$dcode}_deg = $&pm
    echo unity_gain_code{$dcode}_khz = $&ugfk
    if pm lt $worst
      set worst = $&pm
      set worst_ugf = $&ugfk
    end
  end
end
if $failed eq 0
  echo phase_margin_deg = $worst
  echo unity_gain_khz = $worst_ugf
end

* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project; CI sums these figures
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
.endc
.end
