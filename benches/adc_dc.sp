orgel-pore SAR ADC: code differences among three DC inputs, cap DAC, comparator and controller in manual mode

.include ../analog/sar_cdac.spice
.include ../analog/comparator.spice
.include sg13g2_stdcell.spice

* Inputs about VCM, one conversion each. The controller image of this testbench converts from the first
* frame (k = 0 at 4.5 us), so the zero conversion ends at 52.5 us and the three readings at 102.5, 152.5
* and 202.5 us. An input changes while the array converts the one before it, so each reading is the first
* after a change and the bottom plates start from the last code.
.param vlow=-0.3 vmid=0.01 vhigh=0.3
.param tmid=96u thigh=146u tend=203.5u
.csparam tstop={tend}

* SUPPLY AND REFERENCES
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
cvdd vdd 0 100p
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
vvrp vrp_s 0 {vdd/2+0.4}
rvrp vrp_s vrefp 1k
cvrp vrefp 0 20p
vvrn vrn_s 0 {vdd/2-0.4}
rvrn vrn_s vrefn 1k
cvrn vrefn 0 20p

* INPUT
* 10 kohm and 4 pF stand for the TIA output and its feedback capacitor
vin in_s 0 pwl(0 {vdd/2+vlow} {tmid} {vdd/2+vlow} {tmid+1u} {vdd/2+vmid} {thigh} {vdd/2+vmid} {thigh+1u} {vdd/2+vhigh})
rin in_s vin 10k
cin vin 0 4p

* CLOCKS AND RESET
* CLK_CHOP is CLK_SAR divided by 10 outside the ADC, so it moves 2 ns after a CLK_SAR rising edge.
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk_sar 50
vchop chop_s 0 pulse(0 {vdd} 4.502u 1n 1n 4.999u 10u)
rchop chop_s clk_chop 50
vrst rst_s 0 pwl(0 0 2.2u 0 2.21u {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* CONTROLLER
* orgel_ctrl_adc.vvp is the controller with SETTLE_FRAMES = 0 and ZERO_CONVERSIONS = 1. The inputs come
* from stiff sources, so the channel's settling frames and averaged zero would only lengthen the run.
.model tocontrol adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model fromcontrol dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
.model probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/orgel_ctrl_adc.vvp"] delay=1n
ain [clk_sar clk_chop rst_s comp high low low low low low low low low low]
+ [clk_d chop_d rstn_d comp_d manual_d tin0 tin1 tin2 cin0 cin1 cin2 cin3 cin4 cin5] tocontrol
* d_cosim lists each vector from its highest bit down
actrl [cin5 cin4 cin3 cin2 cin1 cin0 tin2 tin1 tin0 manual_d comp_d rstn_d chop_d clk_d]
+ [b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top track muxv tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ cal_fail cal_done code5 code4 code3 code2 code1 code0 trim2 trim1 trim0
+ zero9 zero8 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0 dvalid
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] control
aout [muxv track top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9]
+ [muxv_a track_a top_a b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a b8_a b9_a] fromcontrol
aprobe [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid]
+ [dout0_p dout1_p dout2_p dout3_p dout4_p dout5_p dout6_p dout7_p dout8_p dout9_p dvalid_p] probe

* KIT CELLS BETWEEN CONTROLLER AND ADC, AS IN AFE
xbmux muxv_k muxv_a vdd 0 sg13g2_buf_1
xbtrk track_k track_a vdd 0 sg13g2_buf_1
xbtop top_k top_a vdd 0 sg13g2_buf_1
xbb0 b0_k b0_a vdd 0 sg13g2_buf_1
xbb1 b1_k b1_a vdd 0 sg13g2_buf_1
xbb2 b2_k b2_a vdd 0 sg13g2_buf_1
xbb3 b3_k b3_a vdd 0 sg13g2_buf_1
xbb4 b4_k b4_a vdd 0 sg13g2_buf_1
xbb5 b5_k b5_a vdd 0 sg13g2_buf_1
xbb6 b6_k b6_a vdd 0 sg13g2_buf_1
xbb7 b7_k b7_a vdd 0 sg13g2_buf_1
xbb8 b8_k b8_a vdd 0 sg13g2_buf_1
xbb9 b9_k b9_a vdd 0 sg13g2_buf_1
xbcmp comp cmp_out vdd 0 sg13g2_buf_1

* GATED COMPARATOR CLOCK, AS IN AFE
* The comparator evaluates while CLK_SAR is low and TRACK is low, eleven times a frame.
xgclk clk_cmp clk_sar track_a vdd 0 sg13g2_nor2_1
xwclk clk_cmp 0 cparasitic c=10f

* ADC
xcdac vin vcm vrefp vrefn muxv_k track_k top_k b0_k b1_k b2_k b3_k b4_k b5_k b6_k b7_k b8_k b9_k tp vdd 0 sar_cdac
xcmp vcm tp clk_cmp cmp_out vdd 0 comparator

* The controller's outputs are low at the operating point, which leaves the top plate floating there.
.ic v(tp)={vdd/2}
.tran 0.5u {tend}

.control
* ngspice lowers trtol to 1 whenever XSPICE devices are present, and this bench keeps it there. With 7 a settled
* latch flipped within one step after a clock edge at typical; with 3 the same happened at ss and 1.32 V, where the
* code error read 2.20 LSB instead of 0.20.
set xtrtol=1
save v(vin) v(vrefp) v(vrefn) v(dvalid_p) v(dout0_p) v(dout1_p) v(dout2_p) v(dout3_p) v(dout4_p)
+ v(dout5_p) v(dout6_p) v(dout7_p) v(dout8_p) v(dout9_p)
run

* ngspice exits normally after an aborted transient, so the run must reach its stop time.
let ok = 1
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "adc_dc: the transient stopped at $&tlast s"
  let ok = 0
end

* CODES
let dout = v(dout0_p) + 2*v(dout1_p) + 4*v(dout2_p) + 8*v(dout3_p) + 16*v(dout4_p)
+ + 32*v(dout5_p) + 64*v(dout6_p) + 128*v(dout7_p) + 256*v(dout8_p) + 512*v(dout9_p)
let span = v(vrefp) - v(vrefn)

* READINGS
* DVALID rises with each result at k = 48, and the result is read half a cycle later. The first result is
* the zero conversion, then come the three inputs. Input and span are averaged over the tracking cycles
* k = 30 to 37 before the top plate opens, where no reference current flows. A failed measure keeps its
* old value, so each one starts from -1, which no reading can take.
let codes = vector(3)
let volts = vector(3)
let spans = vector(3)
let frame = 0
while frame < 3
  let rising = frame + 2
  let tready = -1
  let got_code = -1
  let got_volts = -1
  let got_span = -1
  meas tran tready when v(dvalid_p)=0.5 rise=$&rising
  if tready > 0
    let tread = tready + 0.5e-6
    let tfrom = tready - 18e-6
    let tto = tready - 11e-6
    meas tran got_code find dout at=$&tread
    meas tran got_volts avg v(vin) from=$&tfrom to=$&tto
    meas tran got_span avg span from=$&tfrom to=$&tto
  end
  if got_code < 0 or abs(got_code - floor(got_code + 0.5)) > 1e-3 or got_volts < 0 or got_span < 0
    echo "adc_dc: reading $&frame is missing"
    let ok = 0
  end
  let codes[frame] = got_code
  let volts[frame] = got_volts
  let spans[frame] = got_span
  let frame = frame + 1
end

* WORST DIFFERENCE
* Every pair of inputs, against (V2 - V1)/LSB with the span as applied
if ok
  let lsb = mean(spans)/1024
  let worst = 0
  let first = 0
  while first < 3
    let second = first + 1
    while second < 3
      let difference = (codes[second] - codes[first]) - (volts[second] - volts[first])/lsb
      if abs(difference) > abs(worst)
        let worst = difference
      end
      let second = second + 1
    end
    let first = first + 1
  end
  let code_low = codes[0]
  let code_mid = codes[1]
  let code_high = codes[2]
  let lsb_mv = lsb*1e3
  let code_error_lsb = worst
  print code_low code_mid code_high lsb_mv
  print code_error_lsb
else
  echo "adc_dc: no code_error_lsb"
end
* PROCESSOR TIME
* The start-up folder that signoff writes (build/signoff/NAME/spice) lies four levels below the project; CI sums these figures
shell python3 $SPICE_USERINIT_DIR/../../../../benches/cpu_time.py
* In batch mode ngspice would run the .tran card a second time after this block.
quit
.endc

.end
