orgel-pore TIA input-referred current noise, 10 Hz to 2 kHz, from .noise of the unchopped circuit

.include ../analog/tia_core.spice
.include ../analog/bias.spice
.include ../analog/baseline_dac.spice
.include ../analog/sar_cdac.spice

* ngspice has no periodic noise analysis: the figure is .noise with the chopper held static in each phase, the
* worse phase printed. The pore conductance is noiseless so that only the channel is counted.
.param phase=1 trim=0 code1=0 code2=0 code3=0 code4=0 code5=0 itest=0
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
rpore pore_s in {1/gpore} noisy=0
cmem pore_s in 10p
itest 0 in dc {itest} ac 1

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
vd1 d1 0 {code1*vdd}
vdb1 db1 0 {(1-code1)*vdd}
vd2 d2 0 {code2*vdd}
vdb2 db2 0 {(1-code2)*vdd}
vd3 d3 0 {code3*vdd}
vdb3 db3 0 {(1-code3)*vdd}
vd4 d4 0 {code4*vdd}
vdb4 db4 0 {(1-code4)*vdd}
vd5 d5 0 {code5*vdd}
vdb5 db5 0 {(1-code5)*vdd}

* CHANNEL FRONT END, CAP DAC TRACKING AS LOAD
xbias ibias ib_ota ib_dac vdd 0 bias
xtia in out out vcm ib_ota p1 p1b p2 p2b t0 t1 t2 t3 t4 t5 t6 t7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 tia_core
xdac in vcm ib_dac ib_dac lo d1 d2 d3 d4 d5 hi db1 db2 db3 db4 db5 vdd 0 baseline_dac
xcdac out vcm vrefp vrefn lo hi hi lo lo lo lo lo lo lo lo lo lo tp vdd 0 sar_cdac
xwout out 0 cparasitic c=30f
xwin in 0 cparasitic c=10f

* CAPACITANCE PROBE, OFF EXCEPT IN ITS AC RUN
icxa 0 xtia.g1 dc 0 ac 0
icxb xtia.g2 0 dc 0 ac 0

* A bare operating point can fail or land on a railed solution at the slow corner; start the summing
* node and the output at mid-rail and the first stage near its working level.
.nodeset v(in)={vdd/2} v(out)={vdd/2}
+ v(xtia.x)={0.38*vdd} v(xtia.gl)={0.38*vdd} v(xtia.d1)={0.38*vdd} v(xtia.d2)={0.38*vdd}
+ v(xtia.e1)={0.26*vdd} v(xtia.e2)={0.26*vdd} v(xtia.s)={0.78*vdd} v(xtia.vbc)={0.55*vdd}
+ v(ib_ota)={0.66*vdd} v(ib_dac)={0.6*vdd} v(xdac.g)={0.1*vdd}

.control
* TRIM, AS THE CONTROLLER CHOOSES IT
alterparam phase = 1
alterparam trim = 0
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

* NOISE IN EACH STATIC PHASE, DAC AT CODE 0
set worst = 0
foreach ph 1 2
  alterparam phase = $ph
  reset
  op
  if abs(v(in) - v(vcm)) gt 20e-3
    echo error: the operating point left the virtual ground
  end

  * capacitance that CH1 swaps at one OTA input, from the admittance of g1 and g2 driven in antiphase, which
  * counts every device and wire on the node without naming one. The imaginary part leaves out the switches'
  * conductance, and 100 MHz stays below the pole of the pair drains behind CH2 at ss.
  alter itest acmag=0
  alter icxa acmag=1
  alter icxb acmag=1
  ac lin 1 100meg 100meg
  let cx = 2*imag(1/(v(xtia.g1) - v(xtia.g2)))/(2*pi*100e6)
  set cx{$ph} = $&cx
  alter itest acmag=1
  alter icxa acmag=0
  alter icxb acmag=0

  * the integrated plot is the current one after noise
  noise v(out) itest dec 20 10 2k
  let n = inoise_total*1e12
  set noise{$ph} = $&n
  echo noise_phase{$ph}_parms = $&n
  if n gt $worst
    set worst = $&n
    set worst_phase = $ph
  end
end
echo noise_parms = $worst

* SWITCHED-CAPACITOR TERM OF CH1 AT 100 KHZ, WHICH THE UNCHOPPED .NOISE CANNOT SEE
let cx = $cx1
if $cx2 gt cx
  let cx = $cx2
end
let kelvin = @rvdd[temp] + 273.15
let ch1 = sqrt(8*1.380649e-23*kelvin*100e3*cx*(2000 - 10))*1e12
let cxf = cx*1e15
echo cx_ff = $&cxf
echo ch1_term_parms = $&ch1

* DAC AT CODE 30, SHOT NOISE OF 15 NA AT THE INPUT
alterparam phase = $worst_phase
alterparam code1 = 1
alterparam code2 = 1
alterparam code3 = 1
alterparam code4 = 1
reset
op
if abs(v(in) - v(vcm)) gt 20e-3
  echo error: the operating point left the virtual ground
end
noise v(out) itest dec 20 10 2k
let n30 = inoise_total*1e12
echo noise_code30_parms = $&n30

* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project; CI sums these figures
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
.endc
.end
