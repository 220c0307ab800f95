orgel-pore whole channel: start-up calibration of a 1.5 nA baseline, then +40 nA and -40 nA pore steps

.include ../analog/afe.spice

* 0.3 V across 200 Mohm gives the 1.5 nA baseline
.param gpore=5n

* SUPPLY AND REFERENCES
* Everything ramps up in 3 us from zero. The controller's outputs are all low until its first event, so an
* operating point at full supply would find the TIA with no feedback tap and seldom converges.
vvdd vdd_s 0 pwl(0 0 3u {vdd})
rvdd vdd_s vdd 0.5
cvdd vdd 0 100p
vvcm vcm_s 0 pwl(0 0 3u {vdd/2})
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
vvrp vrp_s 0 pwl(0 0 3u {vdd/2+0.4})
rvrp vrp_s vrefp 1k
cvrp vrefp 0 20p
vvrn vrn_s 0 pwl(0 0 3u {vdd/2-0.4})
rvrn vrn_s vrefn 1k
cvrn vrefn 0 20p
* 1 uA reference with 100 Mohm of output resistance
ibias vdd ibias pwl(0 0 3u 1u)
rbias vdd ibias 100meg

* CLOCKS AND RESET
* CLK_CHOP is CLK_SAR divided by 10 outside the channel, so it moves 2 ns after a CLK_SAR rising edge.
vclk clk_s 0 pulse(0 {vdd} 3.5u 1n 1n 499n 1u)
rclk clk_s clk_sar 50
vchop chop_s 0 pulse(0 {vdd} 3.502u 1n 1n 4.999u 10u)
rchop chop_s clk_chop 50
vrst rst_s 0 pwl(0 0 5.2u 0 5.21u {vdd})
vlow low 0 0

* PORE
* The steps come from the bench's timer beside the controller, a fixed time after CAL_DONE, with 1 us edges.
vpore pore_s 0 pwl(0 0 3u {vdd/2+0.3})
rpore pore_s in {1/gpore}
cmem pore_s in 10p
gstep 0 in step_pos_a step_neg_a 40n

* CONTROLLER AND STEP TIMER
.model tocontrol adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model fromcontrol dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
.model steps dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1u t_fall=1u)
* The controller answers an input event 5 ns later. d_cosim runs Icarus up to each analog time point and cannot take
* back a step that ngspice then rejects; with 1 ns the bridge logged Icarus time reversals at typical and fast
* (design notes). The controller acts on CLK_SAR edges 500 ns apart, so 5 ns moves no decision.
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/channel_cosim.vvp"] delay=5n
ain [clk_sar clk_chop rst_s comp low low low low low low low low low low]
+ [clk_d chop_d rstn_d comp_d manual_d tin0 tin1 tin2 cin0 cin1 cin2 cin3 cin4 cin5] tocontrol
* d_cosim lists each vector from its highest bit down.
actrl [cin5 cin4 cin3 cin2 cin1 cin0 tin2 tin1 tin0 manual_d comp_d rstn_d chop_d clk_d]
+ [b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top track muxv tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ cal_fail cal_done code5 code4 code3 code2 code1 code0 trim2 trim1 trim0
+ zero9 zero8 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0 dvalid
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 finish step_neg step_pos] control
aout [tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 muxv track top
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9]
+ [tap0_a tap1_a tap2_a tap3_a tap4_a tap5_a tap6_a tap7_a code0_a code1_a code2_a code3_a code4_a code5_a
+ muxv_a track_a top_a b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a b8_a b9_a] fromcontrol
asteps [step_pos step_neg finish] [step_pos_a step_neg_a finish_a] steps

* CHANNEL
xafe in tia_out vcm vrefp vrefn ibias clk_sar clk_chop
+ tap0_a tap1_a tap2_a tap3_a tap4_a tap5_a tap6_a tap7_a code0_a code1_a code2_a code3_a code4_a code5_a
+ muxv_a track_a top_a b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a b8_a b9_a comp vdd 0 afe

* ngspice cuts trtol to 1 whenever XSPICE devices are present, and this bench keeps it there: with a looser
* tolerance a settled latch can flip within one step after a clock edge (SAR ADC notes).
.options xtrtol=1
* reltol 1e-3 halves the time points and iterations of the configuration's 1e-4 (design notes, processor time),
* with the same calibration codes within one LSB.
.options reltol=1e-3

* The timer ends the run once the -40 nA step has been converted; 3.2 ms leaves room for one gain retry.
.tran 0.2u 3.2m

.control
save v(vdd_s) i(vvdd) v(vcm_s) i(vvcm) v(vrp_s) i(vvrp) v(vrn_s) i(vvrn) v(clk_s) i(vclk) v(chop_s) i(vchop)
+ v(tia_out) v(step_pos_a) v(finish_a)
stop when v(finish_a) > 0.5
run
* Every controller port goes into the VCD, since the post step takes the controller's power from their activity.
eprvcd clk_d chop_d rstn_d comp_d manual_d tin0 tin1 tin2 cin0 cin1 cin2 cin3 cin4 cin5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid zero0 zero1 zero2 zero3 zero4 zero5 zero6 zero7 zero8 zero9
+ trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 cal_done cal_fail tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ muxv track top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 step_pos step_neg > channel.vcd

* POWER OVER TWO WHOLE CONVERSIONS BEFORE THE FIRST STEP
* Every source that feeds the channel counts. The controller draws nothing in d_cosim, so the post step adds its
* share over the same window from the ports' activity.
meas tran tpos when v(step_pos_a)=0.5 rise=1
if tpos > 100e-6
  let from = tpos - 100e-6
  let p_all = -v(vdd_s)*i(vvdd) - v(vcm_s)*i(vvcm) - v(vrp_s)*i(vvrp) - v(vrn_s)*i(vvrn) - v(clk_s)*i(vclk) - v(chop_s)*i(vchop)
  meas tran p_analog avg p_all from=$&from to=$&tpos
  let analog_power_uw = p_analog*1e6
  let power_from_s = from
  let power_to_s = tpos
  print analog_power_uw power_from_s power_to_s
else
  echo error: the first pore step was not reached, so no power is measured
end
* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project; CI sums these figures
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
* In batch mode ngspice would run the .tran card a second time after this block.
quit
.endc
.end
