import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "nothing", "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "no sign-off output folder" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_run_folder_is_named(tmp_path):
    spec = tmp_path / "spec"
    (spec / "tia_loop" / "typical").mkdir(parents=True)
    (spec / "tia_loop" / "typical" / "run.sp").write_text("* deck\n.end\n")
    result = run(spec, "--out", tmp_path / "out", "--only", "loop_gain", "calibration")
    assert result.returncode == 1
    assert "cells.spice" in result.stderr
    assert "no channel run with a finished calibration" in result.stderr
    assert "not made: loop_gain calibration" in result.stderr
    assert not list((tmp_path / "out").glob("*.png"))


def test_calibration_needs_cal_done(tmp_path):
    folder = tmp_path / "spec" / "channel" / "slow"
    folder.mkdir(parents=True)
    (folder / "channel.vcd").write_text(
        "$timescale 1 ps $end\n$var wire 1 ! dvalid $end\n$var wire 1 \" cal_done $end\n$enddefinitions $end\n"
        "$dumpvars\n0!\n0\"\n$end\n#261501611\n1!\n#262501611\n0!\n")
    result = run(tmp_path / "spec", "--out", tmp_path / "out", "--only", "calibration")
    assert result.returncode == 1
    assert "slow: CAL_DONE never rises" in result.stderr
    assert "typical: no " in result.stderr


def test_model_parameters_need_a_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    result = run(tmp_path / "spec", "--model-parameters", "nowhere.txt")
    assert result.returncode != 0
    assert "CORNER=FILE" in result.stderr
