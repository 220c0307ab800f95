import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

SCRIPT = ROOT / "benches" / "logic_bench.py"
CONTROLLER = ROOT / "rtl" / "orgel_ctrl.sv"


def bench(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path / "run"), *arguments], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line and not line.startswith("*"))


BENCH_LOG = """PASS typical: trim
FAIL sweep fast Rf 3.0 nA: residual within 0.5 nA: 0.612 nA at CODE 5
MISS blockade over both zero readings, typical Rf: TRIM 6 (11.17 Mohm) where the rule gives 2 (7.74 Mohm), CAL_FAIL low
overload recovery: 5 conversions
listed misses: 1
checks: 41 passed, 1 failed
"""
RESET_LOG = """PASS power-up: reset values with every input unknown
FAIL no unknown output after reset: 3 samples
reset unknowns: 3
checks: 6 passed, 1 failed
"""


def test_summary_counts_both_logs():
    result = logic_bench.summarize(BENCH_LOG, RESET_LOG)
    assert result == {"checks": 49, "failures": 2, "listed_misses": 1, "overload_recovery_frames": 5,
                      "reset_unknowns": 3}


@pytest.mark.parametrize("bench_log, reset_log", [
    (BENCH_LOG.replace("checks: 41 passed, 1 failed\n", ""), RESET_LOG),
    (BENCH_LOG, RESET_LOG.replace("reset unknowns: 3\n", "")),
    (BENCH_LOG + "checks: 41 passed, 1 failed\n", RESET_LOG),
    (BENCH_LOG.replace("checks: 41 passed, 1 failed", "checks: 41 passed, 0 failed"), RESET_LOG),
    (BENCH_LOG, RESET_LOG + "FATAL orgel_channel: no parameter vdd\n"),
])
def test_summary_refuses_a_short_or_garbled_log(bench_log, reset_log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summarize(bench_log, reset_log)


def test_missing_parameter_file_fails(tmp_path):
    result = bench(tmp_path, "--parameters", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert "failures" not in result.stdout


def test_parameter_file_without_a_name_fails(tmp_path):
    lines = (ROOT / "tests" / "cases" / "logic_typical_parameters.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("dac_bit_a_5 ")) + "\n")
    result = bench(tmp_path, "--parameters", str(short))
    assert result.returncode != 0
    assert "dac_bit_a_5" in result.stderr
    assert "failures" not in result.stdout


def test_garbled_parameter_line_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((ROOT / "tests" / "cases" / "logic_typical_parameters.txt").read_text()
                       .replace("rf_ohm_3 ", "rf_ohm_3 about "))
    result = bench(tmp_path, "--parameters", str(garbled))
    assert result.returncode != 0
    assert "not a name and a number" in result.stderr


def test_time_out_fails(tmp_path):
    result = bench(tmp_path, "--timeout", "2")
    assert result.returncode != 0
    assert "ran over 2 s" in result.stderr
    assert "failures" not in result.stdout


# A controller whose DOUT has no reset value must show unknown outputs in the reset test.
def test_reset_test_sees_a_register_without_reset(tmp_path):
    text = CONTROLLER.read_text()
    assert "      DOUT   <= 10'd0;\n" in text
    copy = tmp_path / "orgel_ctrl.sv"
    copy.write_text(text.replace("      DOUT   <= 10'd0;\n", "", 1))
    parameters = logic_bench.model_copy(ROOT / "tests" / "cases" / "logic_typical_parameters.txt", tmp_path)
    log = logic_bench.simulate(logic_bench.RESET_TESTBENCH, "logic_reset_tb", copy, parameters, tmp_path, 300)
    unknowns = int(logic_bench.UNKNOWNS.findall(log)[0])
    assert unknowns > 0
    assert "FAIL no unknown output after reset" in log


def test_reset_test_is_clean_on_the_controller(tmp_path):
    parameters = logic_bench.model_copy(ROOT / "tests" / "cases" / "logic_typical_parameters.txt", tmp_path)
    log = logic_bench.simulate(logic_bench.RESET_TESTBENCH, "logic_reset_tb", CONTROLLER, parameters, tmp_path, 300)
    assert "reset unknowns: 0" in log
    assert "FAIL" not in log
