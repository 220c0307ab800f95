orgel_ctrl d_cosim bit order smoke test

* STIMULUS
* Manual mode with TRIM_IN = 6 and CODE_IN = 37, neither of which reads the same bit-reversed.
* COMP gives 809, 809, 810 and 810 in the four zero conversions (bits at 249 to 258 us and every 50 us
* after), so ZERO is their mean rounded up to 810, and 453 in the first run conversion.
vsar  a_clk_sar  0 pulse(0 1.2 0 5n 5n 495n 1u)
vchop a_clk_chop 0 pulse(0 1.2 0 5n 5n 4995n 10u)
vrst  a_rst_n    0 pwl(0 0 2.3u 0 2.305u 1.2)
vcomp a_comp     0 pwl(0 0 248.5u 0 248.505u 1.2 250.5u 1.2 250.505u 0 252.5u 0 252.505u 1.2
+ 253.5u 1.2 253.505u 0 254.5u 0 254.505u 1.2 255.5u 1.2 255.505u 0 257.5u 0 257.505u 1.2
+ 258.5u 1.2 258.505u 0 298.5u 0 298.505u 1.2 300.5u 1.2 300.505u 0 302.5u 0 302.505u 1.2
+ 303.5u 1.2 303.505u 0 304.5u 0 304.505u 1.2 305.5u 1.2 305.505u 0 307.5u 0 307.505u 1.2
+ 308.5u 1.2 308.505u 0 348.5u 0 348.505u 1.2 350.5u 1.2 350.505u 0 352.5u 0 352.505u 1.2
+ 353.5u 1.2 353.505u 0 354.5u 0 354.505u 1.2 355.5u 1.2 355.505u 0 356.5u 0 356.505u 1.2
+ 357.5u 1.2 357.505u 0 398.5u 0 398.505u 1.2 400.5u 1.2 400.505u 0 402.5u 0 402.505u 1.2
+ 403.5u 1.2 403.505u 0 404.5u 0 404.505u 1.2 405.5u 1.2 405.505u 0 406.5u 0 406.505u 1.2
+ 407.5u 1.2 407.505u 0 449.5u 0 449.505u 1.2 452.5u 1.2 452.505u 0 455.5u 0 455.505u 1.2
+ 456.5u 1.2 456.505u 0 457.5u 0 457.505u 1.2 458.5u 1.2 458.505u 0)
vhigh a_high 0 1.2
vlow  a_low  0 0

* BRIDGES IN
abridge_in [a_clk_sar a_clk_chop a_rst_n a_comp a_high
+ a_low a_high a_high
+ a_high a_low a_high a_low a_low a_high]
+ [clk_sar clk_chop rst_n comp manual
+ trim_in0 trim_in1 trim_in2
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=100p fall_delay=100p

* CONTROLLER
* Each vector is listed from its highest bit down. The deck runs from the project root, where the
* relative path of the compiled controller holds.
actrl [code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 trim_in2 trim_in1 trim_in0
+ manual comp rst_n clk_chop clk_sar]
+ [b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top track muxv
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 cal_fail cal_done
+ code5 code4 code3 code2 code1 code0 trim2 trim1 trim0
+ zero9 zero8 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0 dvalid
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] ctrl_vlog
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["build/rtl/orgel_ctrl.vvp"] delay=1n

* BRIDGES OUT
abridge_out [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid
+ zero0 zero1 zero2 zero3 zero4 zero5 zero6 zero7 zero8 zero9
+ trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 cal_done cal_fail
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 muxv track top
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9]
+ [v_dout0 v_dout1 v_dout2 v_dout3 v_dout4 v_dout5 v_dout6 v_dout7 v_dout8 v_dout9 v_dvalid
+ v_zero0 v_zero1 v_zero2 v_zero3 v_zero4 v_zero5 v_zero6 v_zero7 v_zero8 v_zero9
+ v_trim0 v_trim1 v_trim2 v_code0 v_code1 v_code2 v_code3 v_code4 v_code5 v_cal_done v_cal_fail
+ v_tap0 v_tap1 v_tap2 v_tap3 v_tap4 v_tap5 v_tap6 v_tap7 v_muxv v_track v_top
+ v_b0 v_b1 v_b2 v_b3 v_b4 v_b5 v_b6 v_b7 v_b8 v_b9] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

.control
set num_threads=1

* CONTROLLER IMAGE
* The Icarus shim can hang at the start of the transient when the image does not load, so the image
* is run once on its own first. When that fails the raw file is removed, the load below fails too,
* and image_loads stays 0 in the constants plot.
let image_loads = 1
write build/rtl/orgel_ctrl_loads.raw image_loads
let image_loads = 0
shell vvp -n build/rtl/orgel_ctrl.vvp || rm -f build/rtl/orgel_ctrl_loads.raw
load build/rtl/orgel_ctrl_loads.raw
if image_loads = 0
  echo "cosim_bits: build/rtl/orgel_ctrl.vvp does not run, FAIL"
  quit 1
end

tran 10n 470u

* GROUP VALUES
let dout = v(v_dout0) + 2*v(v_dout1) + 4*v(v_dout2) + 8*v(v_dout3) + 16*v(v_dout4)
+ + 32*v(v_dout5) + 64*v(v_dout6) + 128*v(v_dout7) + 256*v(v_dout8) + 512*v(v_dout9)
let zero = v(v_zero0) + 2*v(v_zero1) + 4*v(v_zero2) + 8*v(v_zero3) + 16*v(v_zero4)
+ + 32*v(v_zero5) + 64*v(v_zero6) + 128*v(v_zero7) + 256*v(v_zero8) + 512*v(v_zero9)
let bits = v(v_b0) + 2*v(v_b1) + 4*v(v_b2) + 8*v(v_b3) + 16*v(v_b4)
+ + 32*v(v_b5) + 64*v(v_b6) + 128*v(v_b7) + 256*v(v_b8) + 512*v(v_b9)
let trim = v(v_trim0) + 2*v(v_trim1) + 4*v(v_trim2)
let code = v(v_code0) + 2*v(v_code1) + 4*v(v_code2) + 8*v(v_code3) + 16*v(v_code4) + 32*v(v_code5)
let tap = v(v_tap0) + 2*v(v_tap1) + 4*v(v_tap2) + 8*v(v_tap3) + 16*v(v_tap4)
+ + 32*v(v_tap5) + 64*v(v_tap6) + 128*v(v_tap7)
let flags = v(v_dvalid) + 2*v(v_cal_done) + 4*v(v_cal_fail) + 8*v(v_muxv) + 16*v(v_track) + 32*v(v_top)

* CHECK POINTS
* In reset, top plate open, MSB trial, first and third zero conversions, last zero conversion, tracking
* again with the pins taken, first run result.
* Columns: DOUT, ZERO, B, TRIM, CODE, TAP, flags (DVALID 1, CAL_DONE 2, CAL_FAIL 4, MUXV 8, TRACK 16, TOP 32).
compose when values 1u 247.8u 248.3u 258.3u 358.3u 408.3u 409.3u 458.3u
compose want values
+   0   0   0 0  0  1 56
+   0   0   0 0  0  1 24
+   0   0 512 0  0  1  8
+ 809   0 809 0  0  1  9
+ 810   0 810 0  0  1  9
+ 810 810 810 0  0  1  3
+ 810 810 810 6 37 64 50
+ 453 810 453 6 37 64  3

let failures = 0
let checks = 0
let index = 0
while index < length(when)
  let at_time = when[index]
  foreach group dout zero bits trim code tap flags
    let got_value = -1
    meas tran got_value find $group at=$&at_time
    let expected = want[checks]
    let checks = checks + 1
    if abs(got_value - expected) > 0.01
      echo "FAIL $group at $&at_time s: got $&got_value, want $&expected"
      let failures = failures + 1
    end
  end
  let index = index + 1
end

if failures = 0
  echo "cosim_bits: $&checks checks, PASS"
else
  echo "cosim_bits: $&failures of $&checks checks failed, FAIL"
  quit 1
end
.endc

.end
