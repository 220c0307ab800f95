import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import run_times  # noqa: E402


def write(path, stamp, text="x"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (stamp, stamp))


def test_each_run_reports_its_cpu_and_wall_time(tmp_path):
    write(tmp_path / "spec/tia_gain/typical/run.sp", 100)
    write(tmp_path / "spec/tia_gain/typical/run.log", 130, "gain = 1\ncpu_seconds = 12.5\n")
    write(tmp_path / "spec/tia_gain/slow/run.sp", 100)
    write(tmp_path / "spec/tia_gain/slow/run.log", 110, "cpu_seconds = 4.0\n")
    assert run_times.run_times(tmp_path) == {"tia_gain": [(4.0, 10), (12.5, 30)]}


def test_sum_is_printed(tmp_path, capsys):
    write(tmp_path / "spec/tia_gain/typical/run.log", 100, "cpu_seconds = 60.0\n")
    write(tmp_path / "spec/channel/typical/run.log", 100, "cpu_seconds = 120.0\n")
    assert run_times.main(["run_times.py", str(tmp_path)]) == 0
    assert "3.0 CPU-minutes" in capsys.readouterr().out


def test_run_without_cpu_time_fails(tmp_path, capsys):
    write(tmp_path / "spec/channel/typical/run.log", 100, "doAnalyses: TRAN:  Timestep too small\n")
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
    assert "channel (1 of 1 runs)" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
    assert "ran no bench" in capsys.readouterr().err


def test_several_folders_are_summed(tmp_path, capsys):
    write(tmp_path / "orgel_pore/spec/channel/typical/run.log", 100, "cpu_seconds = 90.0\n")
    write(tmp_path / "tia_core/spec/tia_gain/typical/run.log", 100, "cpu_seconds = 30.0\n")
    assert run_times.main(["run_times.py", str(tmp_path / "orgel_pore"), str(tmp_path / "tia_core")]) == 0
    out = capsys.readouterr().out
    assert "orgel_pore:channel" in out and "tia_core:tia_gain" in out and "2.0 CPU-minutes" in out


def test_command_bench_reports_in_its_command_log(tmp_path):
    write(tmp_path / "spec/flow/typical/command.log", 367, "route_violations = 0\ncpu_seconds = 615.1\n")
    write(tmp_path / "spec/flow/typical/header.spice", 0, "")
    assert run_times.run_times(tmp_path) == {"flow": [(615.1, 367)]}
