orgel-pore TIA transimpedance at DC, trim code chosen by the controller's rule

.include ../analog/tia_core.spice
.include ../analog/bias.spice
.include ../analog/baseline_dac.spice
.include ../analog/sar_cdac.spice

* The chopper is held static in one phase per operating point; both phases are run and the worse is printed.
.param phase=1 trim=0 code5=0 itest=0
* share of the DAC reference current stolen at IREF, to run the trim rule with a low code-32 current
.param dacref_low=0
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
xbias ibias ib_ota ib_bias vdd 0 bias
vdacref ib_bias ib_dac 0
fdacref ib_dac 0 vdacref {dacref_low}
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
set worst_margin = 1000
foreach ph 1 2
  alterparam phase = $ph
  alterparam trim = 0
  alterparam itest = 0
  alterparam code5 = 0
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

  * smallest trim whose Rf is at least 7.5 Mohm
  let t = 0
  while step*(7 + t) lt 1076
    if t ge 7
      break
    end
    let t = t + 1
  end
  set trim = $&t
  set step = $&step

  alterparam trim = $trim
  alterparam code5 = 0
  reset
  op
  if abs(v(in) - v(vcm)) gt 20e-3
    echo error: the operating point left the virtual ground
  end
  set out_zero = $&v(out)
  alterparam itest = 4e-9
  reset
  op
  if abs(v(in) - v(vcm)) gt 20e-3
    echo error: the operating point left the virtual ground
  end
  set out_pos = $&v(out)
  alterparam itest = -4e-9
  reset
  op
  if abs(v(in) - v(vcm)) gt 20e-3
    echo error: the operating point left the virtual ground
  end
  let r = ($&v(out) - $out_pos)/8e-9/1e6
  set r = $&r
  set out_neg = $&v(out)
  echo transimpedance_phase{$ph}_mohm = $r
  echo trim_code_phase{$ph} = $trim
  echo code_difference_phase{$ph} = $step
  echo out_zero_phase{$ph}_v = $out_zero
  echo out_pos4n_phase{$ph}_v = $out_pos
  echo out_neg4n_phase{$ph}_v = $out_neg

  * keep the phase whose figure sits nearer a limit
  let margin = $r - 5.5
  if 9.5 - $r lt margin
    let margin = 9.5 - $r
  end
  if margin lt $worst_margin
    set worst_margin = $&margin
    set worst = ( $r $trim $step $out_zero $out_pos $out_neg )
  end
end
echo transimpedance_mohm = $worst[1]
echo trim_code = $worst[2]
echo code_difference = $worst[3]
echo out_zero_v = $worst[4]
echo out_pos4n_v = $worst[5]
echo out_neg4n_v = $worst[6]

* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project; CI sums these figures
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
.endc
.end
