import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "orgel_ctrl.sv"
WRAPPER = ROOT / "rtl" / "orgel_ctrl_cosim.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_orgel_ctrl.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_bits.sp"
TOTALS = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, cwd, timeout):
    return subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=timeout)


def build_testbench(output, *defines):
    result = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_orgel_ctrl", *defines,
                  "-o", str(output), str(CONTROLLER), str(TESTBENCH)], ROOT, 120)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def run_testbench(image):
    result = run([tool("vvp"), "-n", str(image)], ROOT, 600)
    totals = TOTALS.findall(result.stdout)
    assert totals, result.stdout[-2000:] + result.stderr
    passed, failed = map(int, totals[-1])
    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert failed == 0 and not failures, "\n".join(failures)
    assert passed > 0
    assert result.returncode == 0, result.stderr
    return result.stdout


# The deck reaches the controller at build/rtl/orgel_ctrl.vvp below its working folder.
def run_smoke_deck(folder, wrapper_text=None):
    wrapper = WRAPPER
    if wrapper_text is not None:
        wrapper = folder / "orgel_ctrl_cosim.sv"
        wrapper.write_text(wrapper_text)
    image = folder / "build" / "rtl" / "orgel_ctrl.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    # The deck's check points and COMP pattern are timed for four settling frames
    build = run([tool("iverilog"), "-g2012", "-Wall", "-s", "orgel_ctrl_cosim", "-P", "orgel_ctrl_cosim.SETTLE_FRAMES=4",
                 "-o", str(image), str(CONTROLLER), str(wrapper)], ROOT, 120)
    assert build.returncode == 0, build.stdout + build.stderr
    return run([tool("ngspice"), "-b", str(SMOKE_DECK)], folder, 120)


def test_testbench(tmp_path):
    log = run_testbench(build_testbench(tmp_path / "tb.vvp"))
    print(log)
    assert "PASS release at 9 us: same sequence" in log
    assert "reset unknowns: 0" in log
    for name in ("blockade over the first code-32 reading fail flag", "window edge, just inside: CODE 5",
                 "window edge, just outside: CODE 6", "needs the confirmation: CODE 6",
                 "fast Rf, code-32 current 3% low: found at TRIM 7",
                 "no trim code, 7.2 Mohm at 7: TRIM 7 and baseline searched",
                 "residual within 0.4 nA from 0 to 15 nA at 8.60 Mohm"):
        assert f"PASS {name}" in log, name
    assert re.search(r"^worst residual: -?0\.[0-3]\d\d nA$", log, re.MULTILINE)
    # Blocked at both zero readings and open at both code-32 readings reads as a smaller gain
    assert ("MISS blocked at both zero readings" in log or
            "PASS blocked at both zero readings: correct trim or CAL_FAIL" in log)


def test_testbench_without_waits_loads_a_wrong_trim(tmp_path):
    log = run_testbench(build_testbench(tmp_path / "tb_nowait.vvp", "-P", "tb_orgel_ctrl.NO_WAIT=1"))
    print(log)
    for name in ("gain step reads 20 to 35% short", "trim silently wrong", "early-conversion monitor fires"):
        assert f"PASS no waits: {name}" in log, name


def test_cosim_bit_order(tmp_path):
    result = run_smoke_deck(tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "mismatched" not in log
    assert re.search(r"cosim_bits: \d+ checks, PASS", log), log[-3000:]


def test_cosim_deck_catches_reversed_trim_pins(tmp_path):
    text = WRAPPER.read_text()
    assert ".TRIM_IN  (din[7:5])" in text
    text = text.replace(".TRIM_IN  (din[7:5])", ".TRIM_IN  ({din[5], din[6], din[7]})")
    result = run_smoke_deck(tmp_path, text)
    log = result.stdout + result.stderr
    assert result.returncode != 0
    assert "FAIL trim" in log and ", PASS" not in log


# The deck runs the image on its own before the transient, because the Icarus shim can hang there
# on an image that does not load. A time-out is a failure of this test.
def test_cosim_deck_fails_on_garbled_controller(tmp_path):
    image = tmp_path / "build" / "rtl" / "orgel_ctrl.vvp"
    image.parent.mkdir(parents=True)
    image.write_text("not a vvp image\n")
    result = run([tool("ngspice"), "-b", str(SMOKE_DECK)], tmp_path, 60)
    log = result.stdout + result.stderr
    assert result.returncode != 0
    assert "does not run, FAIL" in log
    assert ", PASS" not in log


# Lint of the controller and its wrapper with both parameter sets that the benches build
@pytest.mark.parametrize("parameters", [[], ["-GSETTLE_FRAMES=0", "-GZERO_CONVERSIONS=1"]])
def test_lint_is_clean(parameters):
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "orgel_ctrl_cosim", *parameters,
                  str(CONTROLLER), str(WRAPPER)], ROOT, 120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


def test_lint_catches_an_undeclared_net(tmp_path):
    text = CONTROLLER.read_text()
    assert "  assign reset_n = reset_sync[1];\n" in text
    copy = tmp_path / "orgel_ctrl.sv"
    copy.write_text(text.replace("  assign reset_n = reset_sync[1];\n",
                                 "  assign reset_n = reset_sync[1];\n  assign reset_spare = reset_sync[0];\n"))
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "orgel_ctrl", str(copy)], ROOT, 120)
    assert result.returncode != 0
    assert "reset_spare" in result.stderr


def test_every_rtl_file_sets_no_default_net_type():
    for path in (CONTROLLER, WRAPPER):
        lines = path.read_text().splitlines()
        assert "`default_nettype none" in lines[:4], path.name
        assert lines[-1] == "`default_nettype wire", path.name
