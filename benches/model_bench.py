#!/usr/bin/env python3
"""Block simulations at the run's corner, the channel's real-number model in Icarus, and the model's figures."""

import argparse
import cmath
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CONTROLLER = ROOT / "rtl" / "orgel_ctrl.sv"
# the controller with no settling frames and one zero conversion, as the adc_dc bench runs it
ADC_CONTROLLER = ROOT / "build" / "rtl" / "orgel_ctrl_adc.vvp"

LSB_V = 0.8 / 1024
SPAN_V = 0.8
TRIMS = 8
DAC_BITS = 6
CDAC_BITS = 10
GAIN_TARGET = 1076          # the controller's rule: code-32 step x (7 + TRIM) at least this
GAIN_CODE_BIT = 5
PORE_CONDUCTANCE = 20e-9    # the bench pore of the TIA benches
PORE_BIAS_V = 0.3
RF_PROBE_A = 4e-9
TRANSFER_POINTS_A = [-40e-9, -30e-9, -20e-9, -10e-9, 0.0, 10e-9, 20e-9, 30e-9, 40e-9]
# Points of that sweep that the transistor SAR converts, beside VCM for ZERO
CONVERTED_POINTS = [0, 4, 8]
# Inputs about VCM, half an LSB apart, whose codes place the SAR's own offset within half an LSB
OFFSET_STEPS_LSB = [0.0, 0.5]
OFFSET_SEARCH_V = 50e-3
OFFSET_GRID_V = 5e-6
# The bend of the static transfer is fitted at currents that the transfer row does not compare
BEND_POINTS_A = [15e-9, 35e-9]
MISMATCH_SEEDS = range(1, 21)
OFFSET_SEEDS = range(1, 11)      # the TIA offset samples cost ten times a DAC sample
CHOP_HZ = 100e3
BOLTZMANN = 1.380649e-23

# ESTIMATES WITHOUT A SIMULATION
# Comparator offset sigma from the kit's coefficient, 3.9 mV um over sqrt(W L) of each 1/0.26 um input device:
# the zero conversion removes it, so no mismatch run of the comparator is made here.
NMOS_AVT = 3.9e-3
COMPARATOR_PAIR_UM2 = 1.0 * 0.26
# ngspice's devices are silent in transient, so the comparator's noise is the integrator estimate of the SAR ADC
# notes (4kT/(gm/ID C dV) with gm/ID from the sizing tables) for each corner's process and temperature.
COMPARATOR_NOISE_V = {"typical": 0.118e-3, "slow": 0.078e-3, "fast": 0.147e-3}
# cap_cmim of the unit, 1.42 um square, at 1.5 fF/um2 and 40 aF/um of perimeter. The kT/C noise of a sample
# follows from the array, the array's measured share of the top plate and the corner's temperature.
CDAC_UNIT_F = 1.5e-15 * 1.42 ** 2 + 40e-18 * 4 * 1.42


class BenchError(Exception):
    pass


# DECKS

def references(vcm):
    """VCM, VREFP and VREFN, each through 1 kohm with 20 pF at the block."""
    return f"""vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
vvrp vrp_s 0 {vcm + SPAN_V / 2}
rvrp vrp_s vrefp 1k
cvrp vrefp 0 20p
vvrn vrn_s 0 {vcm - SPAN_V / 2}
rvrn vrn_s vrefn 1k
cvrn vrefn 0 20p
"""


def front_end(header, netlist, title, vdd, load=True):
    """The TIA, its bias, the baseline DAC behind an ammeter and the tracking cap DAC as its load, all static.

    Controls are plain sources that the control block alters, so no analysis reparses the netlist."""
    vcm = vdd / 2
    trims = "\n".join(f"vt{t} t{t} 0 {vdd if t == 0 else 0}\nvtb{t} tb{t} 0 {0 if t == 0 else vdd}"
                      for t in range(TRIMS))
    codes = "\n".join(f"vd{k} d{k} 0 0\nvdb{k} db{k} 0 {vdd}" for k in range(DAC_BITS))
    taps = " ".join(f"t{t}" for t in range(TRIMS)) + " " + " ".join(f"tb{t}" for t in range(TRIMS))
    lines = " ".join(f"d{k}" for k in range(DAC_BITS)) + " " + " ".join(f"db{k}" for k in range(DAC_BITS))
    cdac = "xcdac out vcm vrefp vrefn lo hi hi lo lo lo lo lo lo lo lo lo lo tp vdd 0 sar_cdac\n" if load else ""
    return f"""{title}

.include {header}
.include {netlist}

* SUPPLY AND REFERENCES
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 2
cvdd vdd 0 1n
{references(vcm)}ibias vdd ibias 1u
rbias vdd ibias 100meg

* PORE AND TEST CURRENT
* The pore's bias current is sunk again at IN, so ITEST is the whole current into IN, while the pore
* conductance still sets the offset's gain and loads the loop.
vpore pore_s 0 {vcm + PORE_BIAS_V}
rpore pore_s in {1 / PORE_CONDUCTANCE} noisy=0
cmem pore_s in 10p
gcancel in 0 pore_s vcm {PORE_CONDUCTANCE}
itest 0 in dc 0 ac 1

* CONTROLS
vlo lo 0 0
vhi hi 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
{trims}
{codes}

* CHANNEL FRONT END
xbias ibias ib_ota ib_dac vdd 0 bias
xtia in out out vcm ib_ota p1 p1b p2 p2b {taps} vdd 0 tia_core
vdacmeter in dac_in 0
xdac dac_in vcm ib_dac ib_dac {lines} vdd 0 baseline_dac
{cdac}xwout out 0 cparasitic c=30f
xwin in 0 cparasitic c=10f

.nodeset v(in)={vcm} v(out)={vcm}
+ v(xtia.x)={0.38 * vdd} v(xtia.gl)={0.38 * vdd} v(xtia.d1)={0.38 * vdd} v(xtia.d2)={0.38 * vdd}
+ v(xtia.e1)={0.26 * vdd} v(xtia.e2)={0.26 * vdd} v(xtia.s)={0.78 * vdd} v(xtia.vbc)={0.55 * vdd}
+ v(ib_ota)={0.66 * vdd} v(ib_dac)={0.6 * vdd} v(xdac.g)={0.1 * vdd}
"""


def set_phase(phase, vdd):
    high, low = (vdd, 0) if phase == 1 else (0, vdd)
    return f"alter vp1 dc = {high}\nalter vp1b dc = {low}\nalter vp2 dc = {low}\nalter vp2b dc = {high}\n"


def set_trim(trim, vdd):
    return "".join(f"alter vt{t} dc = {vdd if t == trim else 0}\nalter vtb{t} dc = {0 if t == trim else vdd}\n"
                   for t in range(TRIMS))


def set_code(code, vdd):
    return "".join(f"alter vd{k} dc = {vdd if code >> k & 1 else 0}\nalter vdb{k} dc = {0 if code >> k & 1 else vdd}\n"
                   for k in range(DAC_BITS))


def ground_check():
    return ("let gap = vecmax(abs(v(in) - v(vcm)))\n"
            "if gap gt 20e-3\n"
            "  echo error: the operating point left the virtual ground\n"
            "end\n")


def swing_note():
    """At the trim the rule picked, a sweep that drives the TIA off its virtual ground is the circuit's own transfer:
    it is noted and compared with the model, not refused like a measuring point."""
    return ("let gap = vecmax(abs(v(in) - v(vcm)))\n"
            "if gap gt 20e-3\n"
            "  echo note: the TIA left its virtual ground in a sweep at the chosen trim\n"
            "end\n")


def dac_ops(vdd):
    """Sink current at code 0 and with each bit alone, IN held at VCM by the TIA."""
    text = (set_code(0, vdd) + "op\n" + ground_check() +
            "let i_code0 = i(vdacmeter)\necho dac_code0_a = $&i_code0\nset code0_value = $&i_code0\n")
    for bit in range(DAC_BITS):
        text += (set_code(1 << bit, vdd) + "op\n" + ground_check() +
                 f"let i_bit{bit} = i(vdacmeter)\necho dac_bit{bit}_on_a = $&i_bit{bit}\nset bit{bit}_value = $&i_bit{bit}\n")
    return text + set_code(0, vdd)


def block_control(vdd):
    """Rf and zero-current output of every tap, the DAC's bits, the trim that the controller's rule picks, the
    DC transfer at that trim in both phases, the closed loop of every tap and the noise at the trim."""
    text = ".control\nset noaskquit\n" + set_phase(1, vdd)
    for trim in range(TRIMS):
        text += (set_trim(trim, vdd) +
                 f"dc itest {-RF_PROBE_A} {RF_PROBE_A} {RF_PROBE_A}\n" + ground_check() +
                 f"let rf = (v(out)[0] - v(out)[2])/{2 * RF_PROBE_A}\n"
                 "let offset = v(out)[1] - v(vcm)[1]\n"
                 f"echo rf_trim{trim}_ohm = $&rf\n"
                 f"echo out_offset_trim{trim}_v = $&offset\n")
        if trim == 0:
            text += "set rf_first = $&rf\n"
    text += set_trim(0, vdd) + dac_ops(vdd)

    # trim rule, as the controller applies it to the code-32 step
    text += (f"let step = floor(($bit{GAIN_CODE_BIT}_value - $code0_value) * $rf_first / {LSB_V} + 0.5)\n"
             "let pick = 7\nlet t = 7\nwhile t ge 0\n"
             f"  if step * (7 + t) ge {GAIN_TARGET}\n    let pick = t\n  end\n  let t = t - 1\nend\n"
             "echo chosen_trim = $&pick\n")
    for trim in range(TRIMS):
        text += f"if pick eq {trim}\n" + set_trim(trim, vdd) + "end\n"

    points = len(TRANSFER_POINTS_A)
    first, last = TRANSFER_POINTS_A[0], TRANSFER_POINTS_A[-1]
    for phase in (1, 2):
        text += set_phase(phase, vdd) + f"dc itest {first} {last} {(last - first) / (points - 1)}\n" + swing_note()
        for index in range(points):
            text += f"let level = v(out)[{index}]\necho transfer_phase{phase}_point{index}_v = $&level\n"
    for phase in (1, 2):
        text += set_phase(phase, vdd)
        for current in BEND_POINTS_A:
            text += (f"dc itest {-current} {current} {2 * current}\n" + swing_note() +
                     f"let level = v(out)[0]\necho bend_phase{phase}_minus{current * 1e9:.0f}n_v = $&level\n"
                     f"let level = v(out)[1]\necho bend_phase{phase}_plus{current * 1e9:.0f}n_v = $&level\n")
    text += (set_phase(1, vdd) + "noise v(out) itest dec 20 10 1meg\n"
             "let total = onoise_total\necho output_noise_v = $&total\n")
    for trim in range(TRIMS):
        text += (set_trim(trim, vdd) + "ac dec 20 100 1meg\n"
                 f"wrdata closed_loop_trim{trim}.txt v(out)\n")
    return text + "quit\n.endc\n.end\n"


def offset_control(trim, vdd):
    """Zero-current output in both phases at one trim, for one mismatch sample."""
    text = ".control\nset noaskquit\n" + set_trim(trim, vdd)
    for phase in (1, 2):
        text += (set_phase(phase, vdd) + "op\n" + ground_check() +
                 f"let offset = v(out) - v(vcm)\necho out_offset_phase{phase}_v = $&offset\n")
    return text + "quit\n.endc\n.end\n"


def dac_deck(header, netlist, title, vdd):
    """The baseline DAC and its bias alone, IN held at VCM by the ammeter's source as the TIA holds it."""
    vcm = vdd / 2
    codes = "\n".join(f"vd{k} d{k} 0 0\nvdb{k} db{k} 0 {vdd}" for k in range(DAC_BITS))
    lines = " ".join(f"d{k}" for k in range(DAC_BITS)) + " " + " ".join(f"db{k}" for k in range(DAC_BITS))
    return f"""{title}

.include {header}
.include {netlist}

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 2
cvdd vdd 0 1n
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
ibias vdd ibias 1u
rbias vdd ibias 100meg
vdacmeter in 0 {vcm}
vin in dac_in 0
{codes}
xbias ibias ib_ota ib_dac vdd 0 bias
rota ib_ota vdd 2meg
xdac dac_in vcm ib_dac ib_dac {lines} vdd 0 baseline_dac

.control
set noaskquit
{dac_ops(vdd).replace(ground_check(), "").replace("i(vdacmeter)", "i(vin)")}quit
.endc
.end
"""


def cap_dac_deck(header, netlist, vdd):
    """Cap DAC converting, top plate open: each bit's share of the top plate's capacitance from VREFP, and
    the whole array's share from VREFN, at 100 kHz."""
    vcm = vdd / 2
    bits = " ".join(f"b{k}" for k in range(CDAC_BITS))
    sources = "\n".join(f"vb{k} b{k} 0 0" for k in range(CDAC_BITS))
    control = ".control\nset noaskquit\n"
    for bit in range(CDAC_BITS):
        control += (f"alter vb{bit} dc = {vdd}\nac lin 1 100k 100k\n"
                    f"let share = real(v(tp))\necho cdac_bit{bit}_share = $&share\nalter vb{bit} dc = 0\n")
    control += ("alter vvrp ac = 0\nalter vvrn ac = 1\nac lin 1 100k 100k\n"
                "let share = real(v(tp))\necho cdac_array_share = $&share\nquit\n.endc\n.end\n")
    return f"""orgel-pore model parameters: cap DAC bit weights

.include {header}
.include {netlist}

vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrp vrefp 0 dc {vcm + SPAN_V / 2} ac 1
vvrn vrefn 0 dc {vcm - SPAN_V / 2} ac 0
vin vin 0 {vcm}
vlo lo 0 0
vhi hi 0 {vdd}
{sources}
xcdac vin vcm vrefp vrefn hi lo lo {bits} tp vdd 0 sar_cdac
xcmp vcm tp lo cmp_out vdd 0 comparator
* The open top plate has no DC path, and the operating point fails without one. 10 Gohm is 20000 times
* the array's reactance at 100 kHz.
rtop tp vcm 1e10

{control}"""


def standard_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"the kit's standard cells are missing: {path}")
    return path


def frame_ready_us(frame):
    """DVALID of a frame: the first frame starts 4.5 us after the bench's start, and DVALID rises at cycle 48."""
    return 52.5 + 50 * frame


def sar_deck(header, netlist, vdd, inputs):
    """The transistor SAR converting VCM for ZERO and then each input once, driven as in the adc_dc bench.

    The controller converts from the first frame, so frame 0 is the zero conversion and frame k + 1 converts
    input k. Each input is applied while the frame before it converts, so the bottom plates start from the
    last code as they do in the channel."""
    vcm = vdd / 2
    points = [f"0 {inputs[0]:.9f}"]
    for index in range(1, len(inputs)):
        start = frame_ready_us(index) - 6.5
        points.append(f"{start:g}u {inputs[index - 1]:.9f} {start + 1:g}u {inputs[index]:.9f}")
    stop = frame_ready_us(len(inputs)) + 1
    readings = len(inputs) + 1
    return f"""orgel-pore model parameters: transistor SAR conversions

.include {header}
.include {netlist}
.include {standard_cells()}

* SUPPLY AND REFERENCES
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
cvdd vdd 0 100p
{references(vcm)}
* INPUT
vin in_s 0 pwl({' '.join(points)})
rin in_s vin 10k
cin vin 0 4p

* CLOCKS AND RESET
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk_sar 50
vchop chop_s 0 pulse(0 {vdd} 4.502u 1n 1n 4.999u 10u)
rchop chop_s clk_chop 50
vrst rst_s 0 pwl(0 0 2.2u 0 2.21u {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* CONTROLLER, MANUAL MODE
.model tocontrol adc_bridge(in_low={vcm} in_high={vcm} rise_delay=0.1n fall_delay=0.1n)
.model fromcontrol dac_bridge(out_low=0 out_high={vdd} out_undef={vcm} t_rise=0.5n t_fall=0.5n)
.model probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n)
.model control d_cosim simulation="ivlng" sim_args=["./{ADC_CONTROLLER.name}"] delay=1n
ain [clk_sar clk_chop rst_s comp high low low low low low low low low low]
+ [clk_d chop_d rstn_d comp_d manual_d tin0 tin1 tin2 cin0 cin1 cin2 cin3 cin4 cin5] tocontrol
actrl [cin5 cin4 cin3 cin2 cin1 cin0 tin2 tin1 tin0 manual_d comp_d rstn_d chop_d clk_d]
+ [b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top track muxv tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ cal_fail cal_done code5 code4 code3 code2 code1 code0 trim2 trim1 trim0
+ zero9 zero8 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0 dvalid
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] control
aout [muxv track top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9]
+ [muxv_a track_a top_a b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a b8_a b9_a] fromcontrol
aprobe [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid]
+ [dout0_p dout1_p dout2_p dout3_p dout4_p dout5_p dout6_p dout7_p dout8_p dout9_p dvalid_p] probe

* KIT CELLS AND GATED COMPARATOR CLOCK, AS IN AFE
xbmux muxv_k muxv_a vdd 0 sg13g2_buf_1
xbtrk track_k track_a vdd 0 sg13g2_buf_1
xbtop top_k top_a vdd 0 sg13g2_buf_1
{chr(10).join(f"xbb{bit} b{bit}_k b{bit}_a vdd 0 sg13g2_buf_1" for bit in range(CDAC_BITS))}
xbcmp comp cmp_out vdd 0 sg13g2_buf_1
xgclk clk_cmp clk_sar track_a vdd 0 sg13g2_nor2_1
xwclk clk_cmp 0 cparasitic c=10f

* ADC
xcdac vin vcm vrefp vrefn muxv_k track_k top_k {' '.join(f"b{bit}_k" for bit in range(CDAC_BITS))} tp vdd 0 sar_cdac
xcmp vcm tp clk_cmp cmp_out vdd 0 comparator

.ic v(tp)={vcm}
.tran 0.5u {stop:g}u

.control
set noaskquit
* xtrtol and the rest as in adc_dc, where a looser truncation let a settled latch flip within one step
set xtrtol=1
save v(dvalid_p) {' '.join(f"v(dout{bit}_p)" for bit in range(CDAC_BITS))}
run
let tlast = time[length(time) - 1]
if tlast < {stop - 0.001:g}e-6
  echo error: the transient stopped at $&tlast s
end
let dout = {' + '.join(f"{2 ** bit}*v(dout{bit}_p)" for bit in range(CDAC_BITS))}
let reading = 1
while reading le {readings}
  let tready = -1
  let code = -1
  meas tran tready when v(dvalid_p)=0.5 rise=$&reading
  if tready > 0
    let tread = tready + 0.5e-6
    meas tran code find dout at=$&tread
  end
  let frame = reading - 1
  echo conversion$&frame = $&code
  let reading = reading + 1
end
quit
.endc
.end
"""


def sar_codes(values, count, source):
    """Codes of the zero conversion and of every input, each a whole code inside the range."""
    codes = []
    for frame in range(count + 1):
        code = need(values, f"conversion{frame}", source)
        if code < 0 or code > 1023 or abs(code - round(code)) > 1e-3:
            raise BenchError(f"{source}: conversion {frame} read {code}, not a code")
        codes.append(int(round(code)))
    return codes


def sar_offset(conversions, params, vcm):
    """Comparator offset on the top plate, as the model applies it, that gives every conversion its code.

    Each code confines the offset to about one LSB; inputs half an LSB apart narrow that to a half, and the middle
    of what remains is taken. [(input, code)] that no single offset explains fail."""
    shares = [params[f"cdac_share_{bit}"] for bit in range(CDAC_BITS)]
    steps = int(OFFSET_SEARCH_V / OFFSET_GRID_V)
    fitting = [step * OFFSET_GRID_V for step in range(-steps, steps + 1)
               if all(sar_code(volts, shares, params["cdac_dummy_share"], vcm + SPAN_V / 2, vcm - SPAN_V / 2,
                               step * OFFSET_GRID_V) == code for volts, code in conversions)]
    if not fitting:
        raise BenchError(f"no comparator offset within +-{OFFSET_SEARCH_V * 1e3:g} mV gives the SAR's codes "
                         + ", ".join(f"{code} at {volts:.6f} V" for volts, code in conversions))
    if len(fitting) != round((fitting[-1] - fitting[0]) / OFFSET_GRID_V) + 1:
        raise BenchError("the offsets that give the SAR's codes are not one interval")
    if max(abs(fitting[0]), abs(fitting[-1])) >= OFFSET_SEARCH_V:
        raise BenchError("the SAR's codes reach the edge of the offset search")
    return (fitting[0] + fitting[-1]) / 2, fitting[-1] - fitting[0]


def mismatch_header(header_text, seed):
    """The run's header with the kit's mismatch sections and a fixed seed."""
    text = re.sub(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)$", r"\1\2_mismatch",
                  header_text, flags=re.MULTILINE)
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1 or "_mismatch" not in text:
        raise BenchError("the run's header has no seed option or no corner libraries to turn into mismatch")
    return text

# NGSPICE

VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def ngspice(deck_text, name, folder, timeout=600):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|timestep too small|no convergence", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3]))
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def need(values, name, source):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{source} printed no {name}")
    return values[name]


def read_complex(path):
    """[(frequency, complex value)] from ngspice's wrdata of one complex vector."""
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) < 3:
            raise BenchError(f"{path.name}: unreadable line {line!r}")
        rows.append((float(words[0]), complex(float(words[1]), float(words[2]))))
    if len(rows) < 10:
        raise BenchError(f"{path.name} holds {len(rows)} points")
    return rows


# EQUATIONS

def closed_loop_poles(rows):
    """Natural frequency and damping of a second-order fit: -90 degrees at f0, |H(f0)| = |H(0)| / (2 zeta)."""
    # the reference is the DC gain's sign alone, because the lowest frequency already lags a little
    reference = complex(math.copysign(abs(rows[0][1]), rows[0][1].real), 0.0)
    previous = None
    for frequency, value in rows:
        shift = -math.degrees(cmath.phase(value / reference))
        if previous is not None and previous[1] < 90 <= shift:
            share = (90 - previous[1]) / (shift - previous[1])
            f0 = math.exp(math.log(previous[0]) + share * (math.log(frequency) - math.log(previous[0])))
            magnitude = abs(previous[2]) + share * (abs(value) - abs(previous[2]))
            return f0, abs(reference) / (2 * magnitude)
        previous = (frequency, shift, value)
    raise BenchError("the closed loop never reaches 90 degrees of lag")


def trim_for(step_codes):
    """The smallest trim whose Rf meets the controller's target, else 7, as the controller's rule."""
    for trim in range(TRIMS):
        if step_codes * (7 + trim) >= GAIN_TARGET:
            return trim
    return TRIMS - 1


def carry_steps(bits):
    """Current step at each carry k -> k+1 that a sweep of codes 0 to 31 crosses, bit m on and the bits below off."""
    return {bit: bits[bit] - sum(bits[:bit]) for bit in range(1, 5)}


def worst_carry(samples):
    """(bit, sigma) of the carry step whose spread over the mismatch samples is largest."""
    spreads = {bit: statistics.stdev(carry_steps(bits)[bit] for bits in samples) for bit in range(1, 5)}
    bit = max(spreads, key=spreads.get)
    return bit, spreads[bit]


def offset_fit(rf_values, outputs):
    """Input offset voltage and input current from the zero-current output of every tap.

    out = Vos (1 + Rf Gpore) - Rf Iin is a straight line in Rf, with Vos its intercept."""
    count = len(rf_values)
    mean_rf = sum(rf_values) / count
    mean_out = sum(outputs) / count
    slope = (sum((r - mean_rf) * (o - mean_out) for r, o in zip(rf_values, outputs)) /
             sum((r - mean_rf) ** 2 for r in rf_values))
    offset = mean_out - slope * mean_rf
    return offset, offset * PORE_CONDUCTANCE - slope


def bend_fit(points, params, rf, vcm):
    """Quadratic and cubic terms of the static transfer in the output's swing x from the linear target:
    V = V_lin + b2 x^2 + b3 x^3, least squares over [(pore current, output)]."""
    rows = []
    for current, volts in points:
        linear = (vcm + params["tia_offset_v"] * (1 + rf * PORE_CONDUCTANCE) -
                  rf * (current + params["tia_input_current_a"]))
        rows.append((linear - vcm, volts - linear))
    s22 = sum(x ** 4 for x, _ in rows)
    s23 = sum(x ** 5 for x, _ in rows)
    s33 = sum(x ** 6 for x, _ in rows)
    t2 = sum(x ** 2 * d for x, d in rows)
    t3 = sum(x ** 3 * d for x, d in rows)
    determinant = s22 * s33 - s23 ** 2
    if determinant <= 0:
        raise BenchError("the bend points do not spread the output")
    return (t2 * s33 - t3 * s23) / determinant, (t3 * s22 - t2 * s23) / determinant


def sar_code(volts, shares, dummy, vrefp, vrefn, comparator_offset=0.0):
    """The conversion that the model makes, noiseless: bits kept while the top plate stays below the offset."""
    code = 0
    for bit in reversed(range(CDAC_BITS)):
        trial = code | 1 << bit
        top = dummy * (vrefn - volts) + sum(shares[k] * ((vrefp if trial >> k & 1 else vrefn) - volts)
                                            for k in range(CDAC_BITS))
        if top < comparator_offset:
            code = trial
    return code


def sine_fit_sndr(samples, cycles):
    """SNDR of a coherently sampled sine: fit at the known frequency, everything else is noise and distortion."""
    count = len(samples)
    mean = sum(samples) / count
    cosine = sum((x - mean) * math.cos(2 * math.pi * cycles * n / count) for n, x in enumerate(samples)) * 2 / count
    sine = sum((x - mean) * math.sin(2 * math.pi * cycles * n / count) for n, x in enumerate(samples)) * 2 / count
    fitted = [mean + cosine * math.cos(2 * math.pi * cycles * n / count) + sine * math.sin(2 * math.pi * cycles * n / count)
              for n in range(count)]
    error = sum((x - y) ** 2 for x, y in zip(samples, fitted)) / count
    power = (cosine ** 2 + sine ** 2) / 2
    if error <= 0:
        raise BenchError("the sine fit left no error, so the record cannot be real")
    return 10 * math.log10(power / error), math.sqrt(cosine ** 2 + sine ** 2)


# PARAMETERS OF THE CORNER

def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
             "corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError("run it as a signoff command bench: " + ", ".join(missing) + " unset")
    env = {key: os.environ[variable] for key, variable in names.items()}
    env["vdd"], env["temp"] = float(env["vdd"]), float(env["temp"])
    env["folder"] = Path(env["folder"])
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]} is missing")
    return env


def at_temperature(env, temp, folder):
    """A copy of the run's header at another temperature."""
    text = Path(env["header"]).read_text()
    text, count = re.subn(r"^\.temp\s+\S+$", f".temp {temp}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the run's header has no .temp line")
    path = folder / f"header_{temp:g}C.spice"
    path.write_text(text)
    return path


def block_parameters(env, header, folder, tag, mismatch=True, convert=False):
    """Every parameter of the model from block simulations with this header, and what the figures need beside."""
    vdd = env["vdd"]
    vcm = vdd / 2
    blocks = ngspice(front_end(header, env["netlist"], "orgel-pore model parameters: TIA, baseline DAC", vdd) +
                     block_control(vdd), f"blocks{tag}", folder)
    caps = ngspice(cap_dac_deck(header, env["netlist"], vdd), f"cap_dac{tag}", folder)
    source = f"blocks{tag}"

    params = {"vdd": vdd, "span_v": SPAN_V}
    rf_values = [need(blocks, f"rf_trim{trim}_ohm", source) for trim in range(TRIMS)]
    offsets = [need(blocks, f"out_offset_trim{trim}_v", source) for trim in range(TRIMS)]
    for trim in range(TRIMS):
        params[f"rf_ohm_{trim}"] = rf_values[trim]
        f0, zeta = closed_loop_poles(read_complex(folder / f"closed_loop_trim{trim}.txt"))
        params[f"pole_hz_{trim}"], params[f"damping_{trim}"] = f0, zeta
    params["tia_offset_v"], params["tia_input_current_a"] = offset_fit(rf_values, offsets)

    code0 = need(blocks, "dac_code0_a", source)
    bits = [need(blocks, f"dac_bit{bit}_on_a", source) - code0 for bit in range(DAC_BITS)]
    params["dac_code0_a"] = code0
    for bit in range(DAC_BITS):
        params[f"dac_bit_a_{bit}"] = bits[bit]
    step_codes = round(bits[GAIN_CODE_BIT] * rf_values[0] / LSB_V)
    trim = trim_for(step_codes)
    if trim != need(blocks, "chosen_trim", source):
        raise BenchError(f"the deck picked trim {blocks['chosen_trim']:.0f}, the rule {trim}")

    points = []
    for current in BEND_POINTS_A:
        for sign, word in ((-1, "minus"), (1, "plus")):
            volts = sum(need(blocks, f"bend_phase{phase}_{word}{current * 1e9:.0f}n_v", source) for phase in (1, 2)) / 2
            points.append((sign * current, volts))
    params["tia_bend2_per_v"], params["tia_bend3_per_v2"] = bend_fit(points, params, rf_values[trim], vcm)

    shares = [need(caps, f"cdac_bit{bit}_share", f"cap_dac{tag}") for bit in range(CDAC_BITS)]
    array = need(caps, "cdac_array_share", f"cap_dac{tag}")
    for bit in range(CDAC_BITS):
        params[f"cdac_share_{bit}"] = shares[bit]
    params["cdac_dummy_share"] = array - sum(shares)
    if not 0.5 < array <= 1.0 or params["cdac_dummy_share"] <= 0:
        raise BenchError(f"the cap DAC's shares make no sense: array {array}, bits {sum(shares)}")

    kelvin = header_temperature(header) + 273.15
    top = 1025 * CDAC_UNIT_F / array
    params["sampling_noise_v"] = math.sqrt(BOLTZMANN * kelvin / top) / array

    # SAR offset from transistor conversions about VCM, then the TIA's static outputs for the transfer row
    transfer = [sum(need(blocks, f"transfer_phase{phase}_point{index}_v", source) for phase in (1, 2)) / 2
                for index in range(len(TRANSFER_POINTS_A))]
    inputs = [vcm + step * LSB_V for step in OFFSET_STEPS_LSB]
    if convert:
        inputs += [transfer[index] for index in CONVERTED_POINTS]
    # ngspice lowercases a model's string parameters, so the controller image is copied beside the deck
    if not ADC_CONTROLLER.is_file():
        raise BenchError(f"{ADC_CONTROLLER} is missing: run make first")
    shutil.copy(ADC_CONTROLLER, folder / ADC_CONTROLLER.name)
    codes = sar_codes(ngspice(sar_deck(header, env["netlist"], vdd, inputs), f"sar{tag}", folder, timeout=1800),
                      len(inputs), f"sar{tag}")
    count = len(OFFSET_STEPS_LSB)
    params["comparator_offset_v"], window = sar_offset(list(zip(inputs[:count], codes[1:count + 1])), params, vcm)
    params["comparator_offset_sigma_v"] = math.sqrt(2) * NMOS_AVT / math.sqrt(COMPARATOR_PAIR_UM2)
    params["comparator_noise_v"] = COMPARATOR_NOISE_V[env["corner"]] if env["corner"] in COMPARATOR_NOISE_V \
        else max(COMPARATOR_NOISE_V.values())
    params["tia_noise_v"] = need(blocks, "output_noise_v", source)

    extra = {"trim": trim, "step_codes": step_codes, "transfer_v": transfer, "offset_window_v": window,
             "offset_codes": codes[1:count + 1], "sar_zero": codes[0], "sar_codes": codes[count + 1:]}

    # mismatch: chopped offset, first-stage offset and carry steps of every sample
    chopped, unchopped, samples = [], [], []
    if mismatch:
        text = Path(header).read_text()
        for seed in MISMATCH_SEEDS:
            path = folder / f"header_mismatch_{seed}.spice"
            path.write_text(mismatch_header(text, seed))
            if seed in OFFSET_SEEDS:
                values = ngspice(front_end(path, env["netlist"], f"orgel-pore TIA offset, mismatch sample {seed}", vdd,
                                           load=False) + offset_control(trim, vdd), f"offset_{seed}", folder)
                out = [need(values, f"out_offset_phase{phase}_v", f"offset_{seed}") for phase in (1, 2)]
                gain = 1 + rf_values[trim] * PORE_CONDUCTANCE
                chopped.append((out[0] + out[1]) / 2 / gain)
                unchopped.append((out[0] - out[1]) / 2 / gain)
            values = ngspice(dac_deck(path, env["netlist"], f"orgel-pore baseline DAC, mismatch sample {seed}", vdd),
                             f"dac_{seed}", folder)
            zero = need(values, "dac_code0_a", f"dac_{seed}")
            samples.append([need(values, f"dac_bit{bit}_on_a", f"dac_{seed}") - zero for bit in range(DAC_BITS)])
        params["tia_offset_sigma_v"] = statistics.stdev(chopped)
        params["dac_carry_bit"], params["dac_carry_sigma_a"] = worst_carry(samples)
        first_stage = 3 * statistics.stdev(unchopped)
    else:
        params["tia_offset_sigma_v"] = 0.0
        params["dac_carry_bit"], params["dac_carry_sigma_a"] = 4, 0.0
        first_stage = 0.0

    # Triangle of the demodulated first-stage offset, (pi/2)(GBW/fchop) times that offset. The OTA's GBW
    # follows from the closed loop as 2 pi f0^2 Rf (Cf + Cmem), with the 4 pF Cf and the 10 pF membrane.
    gbw = 2 * math.pi * params[f"pole_hz_{trim}"] ** 2 * rf_values[trim] * 14e-12
    params["ripple_peak_v"] = math.pi / 2 * gbw / CHOP_HZ * (first_stage + abs(params["tia_offset_v"]))
    extra.update({"chopped_samples": chopped, "unchopped_samples": unchopped, "bit_samples": samples, "gbw_hz": gbw})
    return params, extra


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)$", Path(header).read_text(), flags=re.MULTILINE)
    if not match:
        raise BenchError(f"{header} has no .temp line")
    return float(match[1])


def write_parameters(params, path):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in params.items()))
    return path


# MODEL RUNS

def compile_model(testbench, folder):
    image = folder / f"{testbench}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", testbench, "-o", str(image), str(CONTROLLER),
                             str(MODEL / "orgel_channel.sv"), str(MODEL / f"{testbench}.sv")],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"iverilog {testbench}: {result.stderr.strip()[:2000]}")
    return image


def run_model(testbench, folder, *plusargs):
    image = compile_model(testbench, folder)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=1800)
    (folder / f"{testbench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp {testbench} failed ({result.returncode}): {(result.stdout + result.stderr)[-1500:]}")
    return result.stdout


def fields(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def residual_figures(output):
    lanes = [fields(line) for line in output.splitlines() if line.startswith("result ")]
    if len(lanes) != 4 * 61:
        raise BenchError(f"residual_tb reported {len(lanes)} of {4 * 61} lanes")
    worst = max(lanes, key=lambda lane: abs(lane["baseline_a"] - lane["dac_a"]))
    return {
        "residual_na": (worst["baseline_a"] - worst["dac_a"]) * 1e9,
        "residual_max_na": max(lane["baseline_a"] - lane["dac_a"] for lane in lanes) * 1e9,
        "residual_min_na": min(lane["baseline_a"] - lane["dac_a"] for lane in lanes) * 1e9,
        "residual_worst_baseline_na": worst["baseline_a"] * 1e9,
        "calibration_failures": sum(1 for lane in lanes if lane["cal_fail"] or not lane["done"]),
        "calibrated_trims": " ".join(str(t) for t in sorted({int(lane["trim"]) for lane in lanes})),
    }


def worst_of(pairs):
    """Signed difference of largest magnitude, model less transistors, over [(transistor, model)]."""
    worst = 0
    for transistor, model in pairs:
        if abs(model - transistor) > abs(worst):
            worst = model - transistor
    return worst


def transfer_figures(output, params, extra):
    """Model codes against the transistor SAR's, ZERO first, and the model's TIA against the transistor TIA's static
    output, both converted by the model's own SAR."""
    points = {int(line["point"]): line for line in map(fields, (l for l in output.splitlines()
                                                                if l.startswith("transfer ")))}
    if sorted(points) != list(range(len(TRANSFER_POINTS_A))):
        raise BenchError(f"transfer_tb reported points {sorted(points)}")
    for line in points.values():
        if int(line["trim"]) != extra["trim"]:
            raise BenchError(f"the model ran at trim {line['trim']:.0f}, the transistors at {extra['trim']}")
    zeros = {int(line["zero"]) for line in points.values()}
    if len(zeros) != 1:
        raise BenchError(f"the model's lanes read different ZERO codes {sorted(zeros)}")

    rows = [("ZERO", extra["sar_zero"], zeros.pop())]
    for index, transistor in zip(CONVERTED_POINTS, extra["sar_codes"]):
        rows.append((f"{TRANSFER_POINTS_A[index] * 1e9:+.0f} nA", transistor, int(points[index]["code"])))

    vcm = params["vdd"] / 2
    shares = [params[f"cdac_share_{bit}"] for bit in range(CDAC_BITS)]
    tia = [(sar_code(volts, shares, params["cdac_dummy_share"], vcm + SPAN_V / 2, vcm - SPAN_V / 2,
                     params["comparator_offset_v"]), int(points[index]["code"]))
           for index, volts in enumerate(extra["transfer_v"])]
    return worst_of((transistor, model) for _, transistor, model in rows), rows, worst_of(tia)


def model_command(env):
    folder = env["folder"]
    params, extra = block_parameters(env, env["header"], folder, "", convert=True)
    path = write_parameters(params, folder / "model_parameters.txt")

    residual = residual_figures(run_model("residual_tb", folder, f"+parameters={path}"))
    worst, rows, tia_worst = transfer_figures(run_model("transfer_tb", folder, f"+parameters={path}",
                                                        f"+trim={extra['trim']}"), params, extra)

    steps = ", ".join(f"{code} at +{step:g}" for step, code in zip(OFFSET_STEPS_LSB, extra["offset_codes"]))
    print(f"SAR offset conversions (LSB above VCM): {steps}")
    for point, transistor, model in rows:
        print(f"transfer {point}: transistor SAR {transistor}, model {model}")
    print(f"comparator_offset_mv = {params['comparator_offset_v'] * 1e3:.4f}")
    print(f"comparator_offset_window_mv = {extra['offset_window_v'] * 1e3:.4f}")
    print(f"trim_code = {extra['trim']}")
    print(f"code32_step_codes = {extra['step_codes']}")
    print(f"rf_trim_mohm = {params['rf_ohm_%d' % extra['trim']] / 1e6:.4f}")
    print(f"pole_khz = {params['pole_hz_%d' % extra['trim']] / 1e3:.3f}")
    print(f"damping = {params['damping_%d' % extra['trim']]:.3f}")
    print(f"tia_offset_uv = {params['tia_offset_v'] * 1e6:.2f}")
    print(f"tia_offset_sigma_uv = {params['tia_offset_sigma_v'] * 1e6:.2f}")
    print(f"dac_code32_na = {params['dac_bit_a_5'] * 1e9:.4f}")
    print(f"dac_carry_bit = {params['dac_carry_bit']}")
    print(f"dac_carry_sigma_na = {params['dac_carry_sigma_a'] * 1e9:.4f}")
    print(f"calibration_failures = {residual['calibration_failures']}")
    print(f"residual_max_na = {residual['residual_max_na']:.4f}")
    print(f"residual_min_na = {residual['residual_min_na']:.4f}")
    print(f"residual_worst_baseline_na = {residual['residual_worst_baseline_na']:.2f}")
    print(f"residual_na = {residual['residual_na']:.4f}")
    print(f"tia_transfer_error_lsb = {tia_worst}")
    print(f"dc_error_lsb = {worst}")
    return 0


def sndr_command(env):
    folder = env["folder"]
    params, extra = block_parameters(env, env["header"], folder, "", mismatch=False)
    path = write_parameters(params, folder / "model_parameters.txt")
    trim = extra["trim"]
    amplitude_v = 10 ** (-1 / 20) * SPAN_V / 2
    amplitude_a = amplitude_v / params[f"rf_ohm_{trim}"]
    output = run_model("sndr_tb", folder, f"+parameters={path}", f"+trim={trim}", f"+amplitude={amplitude_a:.6e}")
    codes = [int(line.split()[2]) for line in output.splitlines() if line.startswith("sample ")]
    if len(codes) != 4096:
        raise BenchError(f"sndr_tb recorded {len(codes)} of 4096 samples")
    if min(codes) == 0 or max(codes) == 1023:
        raise BenchError("the record reaches a rail code, so the input is clipped")
    sndr, fitted = sine_fit_sndr(codes, 41)

    # noise alone at the ADC input: TIA output noise, kT/C, and the comparator's noise through the array's share
    array = params["cdac_dummy_share"] + sum(params[f"cdac_share_{bit}"] for bit in range(CDAC_BITS))
    noise = math.sqrt(params["tia_noise_v"] ** 2 + params["sampling_noise_v"] ** 2 +
                      (params["comparator_noise_v"] / array) ** 2)
    print(f"trim_code = {trim}")
    print(f"input_amplitude_na = {amplitude_a * 1e9:.3f}")
    print(f"fitted_amplitude_lsb = {fitted:.2f}")
    print(f"tia_output_noise_uv = {params['tia_noise_v'] * 1e6:.2f}")
    print(f"sampling_noise_uv = {params['sampling_noise_v'] * 1e6:.2f}")
    print(f"comparator_noise_uv = {params['comparator_noise_v'] * 1e6:.2f}")
    print(f"sndr_noise_only_db = {10 * math.log10(amplitude_v ** 2 / 2 / noise ** 2):.2f}")
    print(f"sndr_quantization_db = {10 * math.log10(amplitude_v ** 2 / 2 / (noise ** 2 + LSB_V ** 2 / 12)):.2f}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


# Calibrated at the corner's temperature, then read 25 K and 50 K away inside 0 to 70 C
TEMPERATURE_STEPS = {"typical": [-25, 25], "slow": [25, 50], "fast": [-25, -50]}
TEMPERATURE_BASELINE_A = 7.5e-9


def temperature_command(env):
    folder = env["folder"]
    calibrate, _ = block_parameters(env, env["header"], folder, "", mismatch=False)
    calibrate_path = write_parameters(calibrate, folder / "parameters_calibrate.txt")
    steps = TEMPERATURE_STEPS.get(env["corner"])
    if steps is None:
        raise BenchError(f"no temperature steps for the corner {env['corner']}")
    for step in [0] + steps:
        temp = env["temp"] + step
        header = at_temperature(env, temp, folder)
        params, _ = block_parameters(env, header, folder, f"_{temp:g}C", mismatch=False)
        path = write_parameters(params, folder / f"parameters_{temp:g}C.txt")
        output = run_model("temperature_tb", folder, f"+calibrate={calibrate_path}", f"+measure={path}",
                           f"+baseline={TEMPERATURE_BASELINE_A:.6e}")
        lines = [fields(line) for line in output.splitlines() if line.startswith("temperature ")]
        if len(lines) != 1:
            raise BenchError(f"temperature_tb at {temp:g} C printed no result")
        result = lines[0]
        gain = (result["negative"] - result["positive"]) * LSB_V / (2 * 40e-9) / 1e6
        name = f"at_{temp:g}c".replace("-", "minus")
        print(f"{name}_trim = {result['trim']:.0f}")
        print(f"{name}_code = {result['code']:.0f}")
        print(f"{name}_cal_fail = {result['cal_fail']:.0f}")
        print(f"{name}_rf_mohm = {params['rf_ohm_%d' % result['trim']] / 1e6:.4f}")
        print(f"{name}_gain_mohm = {gain:.4f}")
        print(f"{name}_residual_na = {result['residual_after_a'] * 1e9:.4f}")
        print(f"{name}_residual_codes = {result['zero'] - result['base']:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["model", "sndr", "temperature"])
    args = parser.parse_args(argv)
    try:
        env = environment()
        for tool in ("ngspice", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not on PATH")
        status = {"model": model_command, "sndr": sndr_command, "temperature": temperature_command}[args.run](env)
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        used = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        print(f"cpu_seconds = {used:.1f}")
        return status
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
