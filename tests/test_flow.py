import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow as rf  # noqa: E402

VIOLATION = """violation type: Short
    srcs: net12 net13
    bbox = ( 10.2, 20.4 ) - ( 10.6, 20.8) on Layer Metal2
"""


def reports(folder, listed=0, logged=None, antenna_nets=0):
    drc = folder / "5_route_drc.rpt"
    drc.write_text(VIOLATION * listed)
    log = folder / "5_2_route.log"
    logged = listed if logged is None else logged
    log.write_text("[INFO ANT-0002] Found 7 net violations.\n"
                   "[INFO DRT-0199]   Number of violations = 812.\n"
                   f"[INFO DRT-0199]   Number of violations = {logged}.\n"
                   f"[INFO ANT-0002] Found {antenna_nets} net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    return drc, log


# ROUTING

def test_clean_route_reads_zero(tmp_path):
    assert rf.route_violations(*reports(tmp_path)) == 0


def test_violations_and_antennas_add_up(tmp_path):
    assert rf.route_violations(*reports(tmp_path, listed=3, antenna_nets=2)) == 5


def test_report_and_log_must_agree(tmp_path):
    with pytest.raises(rf.FlowError, match="ends with 4 violations and its report lists 0"):
        rf.route_violations(*reports(tmp_path, listed=0, logged=4))


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_route_report_fails(tmp_path, missing):
    paths = reports(tmp_path)
    paths[missing].unlink()
    with pytest.raises(rf.FlowError, match="missing"):
        rf.route_violations(*paths)


def test_unfinished_router_fails(tmp_path):
    drc, log = reports(tmp_path)
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(rf.FlowError, match="did not finish"):
        rf.route_violations(drc, log)


def test_antenna_count_before_routing_is_not_taken(tmp_path):
    drc, log = reports(tmp_path)
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(rf.FlowError, match="no antenna check after routing"):
        rf.route_violations(drc, log)


# TIMING

def timing_log(setup="2.8983504307689145e-7", hold="2.855140568414072e-10", endpoints=392):
    return f"  289.835   slack (MET)\nsetup_slack_s {setup}\nhold_slack_s {hold}\ntimed_endpoints {endpoints}\n"


def test_slacks_are_read_in_ns():
    setup, hold = rf.worst_slacks(timing_log())
    assert setup == pytest.approx(289.835, abs=1e-3)
    assert hold == pytest.approx(0.2855, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    setup, hold = rf.worst_slacks(timing_log(setup="1.5e-9", hold="-3.2e-11"))
    assert setup == pytest.approx(1.5)
    assert hold == pytest.approx(-0.032)


@pytest.mark.parametrize("text, message", [
    (timing_log().replace("hold_slack_s", "hold slack"), "0 hold slack lines"),
    (timing_log() + "setup_slack_s 1e-9\n", "2 setup slack lines"),
    (timing_log(setup="1e+30"), "no path was timed"),
    (timing_log(endpoints=0), "no endpoint"),
    (timing_log().replace("timed_endpoints 392\n", ""), "no endpoint"),
    ("Error: orgel_ctrl.sdc, 4 unknown port CLK\n", "0 setup slack lines"),
])
def test_garbled_timing_log_fails(text, message):
    with pytest.raises(rf.FlowError, match=message):
        rf.worst_slacks(text)


# POWER

POWER = """Annotated 10870 pin activities.
vcd         10870
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Clock                  7.72e-06   2.83e-06   7.40e-08   1.06e-05  49.5%
----------------------------------------------------------------
Total                  1.76e-05   3.36e-06   5.17e-07   2.15e-05 100.0%
"""


def test_power_total_is_read():
    assert rf.total_power_w(POWER) == pytest.approx(2.15e-5)


@pytest.mark.parametrize("text, message", [
    (POWER.replace("unannotated     0", "unannotated   310"), "left 310 without"),
    (POWER.replace("unannotated     0\n", ""), "no activity annotation"),
    (POWER.replace("2.15e-05 100.0%", "0.00e+00 100.0%"), "total is 0"),
    (POWER.replace("Total ", "Sum   "), "0 total lines"),
])
def test_garbled_power_log_fails(text, message):
    with pytest.raises(rf.FlowError, match=message):
        rf.total_power_w(text)


# SCRIPT

def test_missing_flow_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert rf.main(["--work", str(tmp_path / "work")]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_flow_without_its_liberty_fails(tmp_path, capsys):
    (tmp_path / "orfs").mkdir()
    assert rf.main(["--work", str(tmp_path / "work"), "--flow-home", str(tmp_path / "orfs")]) == 1
    err = capsys.readouterr().err
    assert "Liberty" in err and "missing" in err
    assert "_ns =" not in err


def test_missing_make_fails(tmp_path, capsys, monkeypatch):
    home = tmp_path / "orfs"
    libs = home / "platforms" / rf.PLATFORM / "lib"
    libs.mkdir(parents=True)
    for name in rf.CORNER_LIBS.values():
        (libs / name).write_text("library (nokit) { }\n")
    (home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert rf.main(["--work", str(tmp_path / "work"), "--flow-home", str(home)]) == 1
    assert "make is not on PATH" in capsys.readouterr().err


def test_failing_flow_prints_no_figure(tmp_path, capsys):
    home = tmp_path / "orfs"
    libs = home / "platforms" / rf.PLATFORM / "lib"
    libs.mkdir(parents=True)
    for name in rf.CORNER_LIBS.values():
        (libs / name).write_text("library (nokit) { }\n")
    (home / "Makefile").write_text("%:\n\t@echo nokit has no such platform; exit 2\n")
    assert rf.main(["--work", str(tmp_path / "work"), "--flow-home", str(home)]) == 1
    captured = capsys.readouterr()
    assert "make exited 2" in captured.err and "nokit has no such platform" in captured.err
    assert " = " not in captured.out
