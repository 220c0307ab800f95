import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import run_times  # noqa: E402


def touch(path, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (stamp, stamp))


def test_each_run_spans_its_first_and_last_file(tmp_path):
    touch(tmp_path / "spec/tia_gain/typical/run.sp", 100)
    touch(tmp_path / "spec/tia_gain/typical/run.log", 130)
    touch(tmp_path / "spec/tia_gain/slow/run.sp", 100)
    touch(tmp_path / "spec/tia_gain/slow/run.log", 110)
    assert run_times.run_times(tmp_path) == {"tia_gain": [10, 30]}


def test_missing_folder_fails(tmp_path, capsys):
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
    assert "ran no bench" in capsys.readouterr().err
