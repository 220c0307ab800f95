import cmath
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402

LSB = 0.8 / 1024
VDD = 1.2
UNIT = 0.5e-9
ARRAY_SHARE = 0.98


def rf_of(trim):
    return 6.05e6 + 0.83e6 * trim


def ideal_parameters(**changes):
    params = {"vdd": VDD, "span_v": 0.8, "tia_offset_v": 0.0, "tia_offset_sigma_v": 0.0, "tia_input_current_a": 0.0,
              "ripple_peak_v": 0.0, "tia_noise_v": 0.0, "tia_bend2_per_v": 0.0, "tia_bend3_per_v2": 0.0, "dac_code0_a": 0.0, "dac_carry_bit": 4,
              "dac_carry_sigma_a": 0.0, "cdac_dummy_share": ARRAY_SHARE / 1025, "comparator_offset_v": 0.0,
              "comparator_offset_sigma_v": 0.0, "comparator_noise_v": 0.0, "sampling_noise_v": 0.0}
    for trim in range(8):
        params[f"rf_ohm_{trim}"] = rf_of(trim)
        params[f"pole_hz_{trim}"] = 10e3
        params[f"damping_{trim}"] = 0.8 if trim % 2 else 1.0
    for bit in range(6):
        params[f"dac_bit_a_{bit}"] = UNIT * 2 ** bit
    for bit in range(10):
        params[f"cdac_share_{bit}"] = ARRAY_SHARE * 2 ** bit / 1025
    params.update(changes)
    return params


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_testbench(name, folder, *plusargs):
    image = folder / f"{name}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", name, "-o", str(image),
                            str(ROOT / "rtl" / "orgel_ctrl.sv"), str(ROOT / "model" / "orgel_channel.sv"),
                            str(ROOT / "model" / f"{name}.sv")], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    return subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True,
                          timeout=600)


# MODEL IN ICARUS

@pytest.mark.parametrize("bend, ends", [(0.0, (863, 511, 159)), (0.019, (865, 511, 161))])
def test_transfer_codes_follow_rf_and_sign(tmp_path, bend, ends):
    leak = 50e-12
    path = model_bench.write_parameters(ideal_parameters(tia_input_current_a=leak, tia_bend2_per_v=bend),
                                        tmp_path / "ideal.txt")
    result = run_testbench("transfer_tb", tmp_path, f"+parameters={path}", "+trim=1")
    assert result.returncode == 0, result.stdout + result.stderr
    codes = {int(line["point"]): int(line["code"]) for line in
             map(model_bench.fields, (l for l in result.stdout.splitlines() if l.startswith("transfer ")))}
    assert sorted(codes) == list(range(9))
    for index, current in enumerate(model_bench.TRANSFER_POINTS_A):
        swing = -(current + leak) * rf_of(1)
        position = (swing + bend * swing ** 2 + 0.4) / LSB
        assert 0.05 < position % 1 < 0.95, "the test's inputs must not sit on a code edge"
        assert codes[index] == math.floor(position), (current, codes[index], position)
    # +40 nA lowers the output by 275 mV, 352 codes; the bend lifts both ends by 2 codes
    assert (codes[0], codes[4], codes[8]) == ends


def test_calibration_finds_the_known_trim_and_code(tmp_path):
    path = model_bench.write_parameters(ideal_parameters(), tmp_path / "ideal.txt")
    result = run_testbench("temperature_tb", tmp_path, f"+calibrate={path}", f"+measure={path}", "+baseline=5.2e-9")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [model_bench.fields(l) for l in result.stdout.splitlines() if l.startswith("temperature ")]
    assert len(lines) == 1
    line = lines[0]
    # 16 nA at 6.05 Mohm is 123.9 codes, and 123.9 x 9 is the first product above 1076
    assert line["cal_fail"] == 0 and line["trim"] == 2
    # the window is 3/5 of a 0.5 nA step: 5.2 nA stops at code 10 with 0.2 nA left
    assert line["code"] == 10
    assert line["residual_after_a"] == pytest.approx(0.2e-9, abs=1e-12)
    gain = (line["negative"] - line["positive"]) * LSB / 80e-9
    assert gain == pytest.approx(rf_of(2), rel=0.005)


def test_missing_parameter_file_fails(tmp_path):
    result = run_testbench("transfer_tb", tmp_path, f"+parameters={tmp_path / 'absent.txt'}", "+trim=0")
    assert result.returncode != 0
    assert "cannot read the parameter file" in result.stdout + result.stderr


def test_missing_parameter_fails(tmp_path):
    params = ideal_parameters()
    del params["dac_bit_a_5"]
    path = model_bench.write_parameters(params, tmp_path / "short.txt")
    result = run_testbench("transfer_tb", tmp_path, f"+parameters={path}", "+trim=0")
    assert result.returncode != 0
    assert "dac_bit_a_5" in result.stdout + result.stderr


# EQUATIONS OF THE BENCH

def second_order(f0, zeta, gain=-7.7e6):
    rows = []
    for index in range(81):
        frequency = 100 * 10 ** (index / 20)
        s = 2j * math.pi * frequency
        omega = 2 * math.pi * f0
        rows.append((frequency, gain * omega ** 2 / (s * s + 2 * zeta * omega * s + omega ** 2)))
    return rows


@pytest.mark.parametrize("f0, zeta", [(9.7e3, 1.04), (11e3, 0.6), (8e3, 1.3)])
def test_closed_loop_poles_recovered(f0, zeta):
    found_f0, found_zeta = model_bench.closed_loop_poles(second_order(f0, zeta))
    assert found_f0 == pytest.approx(f0, rel=0.01)
    assert found_zeta == pytest.approx(zeta, rel=0.02)


def test_closed_loop_without_lag_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.closed_loop_poles([(100 * 2 ** k, complex(-7.7e6, 0)) for k in range(20)])


def test_offset_fit_separates_voltage_and_current():
    offset, current = 150e-6, 2e-12
    rf = [rf_of(trim) for trim in range(8)]
    outputs = [offset * (1 + r * model_bench.PORE_CONDUCTANCE) - r * current for r in rf]
    found_offset, found_current = model_bench.offset_fit(rf, outputs)
    assert found_offset == pytest.approx(offset, rel=1e-6)
    assert found_current == pytest.approx(current, rel=1e-6)


def test_bend_fit_recovers_both_terms():
    params = {"tia_offset_v": 20e-6, "tia_input_current_a": 1e-12}
    rf = 8.4e6
    points = []
    for current in (-35e-9, -15e-9, 15e-9, 35e-9):
        swing = params["tia_offset_v"] * (1 + rf * model_bench.PORE_CONDUCTANCE) - rf * (current + 1e-12)
        points.append((current, 0.54 + swing + 0.0105 * swing ** 2 - 0.02 * swing ** 3))
    bend2, bend3 = model_bench.bend_fit(points, params, rf, 0.54)
    assert bend2 == pytest.approx(0.0105, rel=1e-6)
    assert bend3 == pytest.approx(-0.02, rel=1e-6)


def test_trim_rule_matches_the_controller():
    assert model_bench.trim_for(154) == 0       # 154 x 7 = 1078
    assert model_bench.trim_for(153) == 1       # 153 x 7 = 1071
    assert model_bench.trim_for(120) == 2       # 120 x 9 = 1080
    assert model_bench.trim_for(60) == 7        # nothing meets the target


def test_worst_carry_in_both_orders():
    quiet = [UNIT * 2 ** bit for bit in range(6)]
    samples = []
    for sign in (1, -1, 1, -1):
        bits = list(quiet)
        bits[3] += sign * 0.02e-9
        bits[4] += sign * 0.05e-9
        samples.append(bits)
    bit, sigma = model_bench.worst_carry(samples)
    assert bit == 4
    assert sigma == pytest.approx(statistics_stdev([0.03e-9, -0.03e-9, 0.03e-9, -0.03e-9]), rel=1e-6)
    samples = []
    for sign in (1, -1, 1, -1):
        bits = list(quiet)
        bits[1] += sign * 0.05e-9
        bits[2] -= sign * 0.05e-9
        bits[4] += sign * 0.02e-9
        samples.append(bits)
    assert model_bench.worst_carry(samples)[0] == 2


def statistics_stdev(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def test_sar_code_is_the_floor_of_the_input():
    shares = [ARRAY_SHARE * 2 ** bit / 1025 for bit in range(10)]
    for volts, code in ((0.2 + 100.5 * LSB, 100), (0.6 + 0.3 * LSB, 512), (0.6 - 0.3 * LSB, 511), (0.2 + 1000.2 * LSB, 1000)):
        assert model_bench.sar_code(volts, shares, ARRAY_SHARE / 1025, 1.0, 0.2) == code


def test_sar_offset_recovers_a_known_offset():
    shares = [ARRAY_SHARE * 2 ** bit / 1025 for bit in range(10)]
    params = ideal_parameters()
    for offset in (1.3e-3, -0.45e-3):
        inputs = [0.6 + step * LSB for step in model_bench.OFFSET_STEPS_LSB]
        conversions = [(volts, model_bench.sar_code(volts, shares, ARRAY_SHARE / 1025, 1.0, 0.2, offset))
                       for volts in inputs]
        found, window = model_bench.sar_offset(conversions, params, 0.6)
        # inputs spaced evenly over one LSB leave that spacing on the top plate, which holds the true offset
        spacing = ARRAY_SHARE * LSB / len(model_bench.OFFSET_STEPS_LSB)
        assert window == pytest.approx(spacing, abs=2 * model_bench.OFFSET_GRID_V)
        assert abs(found - offset) <= window / 2 + model_bench.OFFSET_GRID_V


def test_sar_offset_refuses_codes_that_no_offset_gives():
    conversions = [(0.6, 514), (0.6 + LSB / 4, 520)]
    with pytest.raises(model_bench.BenchError, match="no comparator offset"):
        model_bench.sar_offset(conversions, ideal_parameters(), 0.6)


def test_sar_codes_refuse_missing_and_broken_readings():
    values = {"conversion0": 514.0, "conversion1": 911.0}
    assert model_bench.sar_codes(values, 1, "sar") == [514, 911]
    with pytest.raises(model_bench.BenchError, match="conversion2"):
        model_bench.sar_codes(values, 2, "sar")
    with pytest.raises(model_bench.BenchError, match="not a code"):
        model_bench.sar_codes({"conversion0": 514.0, "conversion1": 910.5}, 1, "sar")
    with pytest.raises(model_bench.BenchError, match="not a code"):
        model_bench.sar_codes({"conversion0": -1.0, "conversion1": 910.0}, 1, "sar")


def test_sar_deck_names_the_controller_beside_it():
    # ngspice lowercases string parameters, so an absolute path with capitals would not be found
    deck = model_bench.sar_deck("/Run/Header.spice", "/Run/Netlist.spice", 1.2, [0.6, 0.9])
    assert 'sim_args=["./orgel_ctrl_adc.vvp"]' in deck
    assert "pwl(0 0.600000000 96u 0.600000000 97u 0.900000000)" in deck
    assert ".tran 0.5u 153.5u" in deck


def test_worst_of_keeps_the_sign_in_both_orders():
    assert model_bench.worst_of([(511, 509), (514, 515)]) == -2
    assert model_bench.worst_of([(514, 515), (511, 509)]) == -2
    assert model_bench.worst_of([(117, 118), (911, 910)]) == 1


def read_case(path):
    case = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, *values = line.split()
            case[name] = [float(value) for value in values]
    return case


def test_model_agreement_case_at_typical(tmp_path):
    """The transistor SAR reads ZERO 514 at typical: the model without the SAR's offset reads 2 to 3 codes low, and
    with the offset fitted from the conversions about VCM it agrees."""
    case = read_case(ROOT / "tests" / "cases" / "model_agreement_typical.txt")
    params = {name: float(value) for name, value in
              (line.split() for line in (ROOT / "tests" / "cases" / "logic_typical_parameters.txt").read_text()
               .splitlines() if not line.startswith("#"))}
    extra = {"trim": 2, "transfer_v": case["transfer_v"], "sar_zero": int(case["zero_code"][0]),
             "sar_codes": [int(code) for code in case["converted_code"]]}

    def agreement(offset, name):
        run = dict(params, comparator_offset_v=offset)
        path = model_bench.write_parameters(run, tmp_path / name)
        result = run_testbench("transfer_tb", tmp_path, f"+parameters={path}", "+trim=2")
        assert result.returncode == 0, result.stdout + result.stderr
        return model_bench.transfer_figures(result.stdout, run, extra)

    worst, rows, _ = agreement(0.0, "typed_zero.txt")
    assert worst == -3
    assert rows[0] == ("ZERO", 514, 512)

    offset, window = model_bench.sar_offset(list(zip(case["offset_input_v"], map(int, case["offset_code"]))),
                                            params, params["vdd"] / 2)
    # the model bench's own figure at typical
    assert offset == pytest.approx(2.105e-3, abs=1e-6)
    assert window == pytest.approx(0.38e-3, abs=1e-6)
    worst, rows, tia = agreement(offset, "fitted.txt")
    assert worst == -1 and tia == 0
    assert [row[2] for row in rows] == [514, 910, 514, 118]


def test_sine_fit_of_an_ideal_quantizer():
    amplitude = 10 ** (-1 / 20) * 512
    codes = [math.floor(512 + amplitude * math.sin(2 * math.pi * 41 * n / 4096)) for n in range(4096)]
    sndr, fitted = model_bench.sine_fit_sndr(codes, 41)
    assert fitted == pytest.approx(amplitude, rel=0.001)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.5)
    rng = random.Random(11)
    noisy = [code + rng.gauss(0, 2.0) for code in codes]
    assert model_bench.sine_fit_sndr(noisy, 41)[0] == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / (4 + 1 / 12)),
                                                                    abs=0.5)


def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerDIO.lib dio_ss\n"
              ".option seed=1 method=gear\n.temp 0\n")
    text = model_bench.mismatch_header(header, 7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "dio_ss\n" in text
    assert "seed=7 " in text
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(".temp 0\n", 7)


def test_garbled_ac_file_fails(tmp_path):
    path = tmp_path / "closed_loop.txt"
    path.write_text("1e2 -7.7e6\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_complex(path)


def test_residual_figures_need_every_lane():
    line = ("result baseline_a=1.0e-09 offset_sigmas=3.0 carry_sigmas=3.0 done=1 cal_fail=0 trim=2 code=2 zero=512 "
            "dac_a=1.1e-09")
    with pytest.raises(model_bench.BenchError):
        model_bench.residual_figures("\n".join([line] * 10))
    figures = model_bench.residual_figures("\n".join([line] * 243 + [line.replace("dac_a=1.1e-09", "dac_a=0.3e-09")]))
    assert figures["residual_na"] == pytest.approx(0.7)
    assert figures["residual_min_na"] == pytest.approx(-0.1)
