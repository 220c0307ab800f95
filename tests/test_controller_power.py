import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel_measure as cm  # noqa: E402
import controller_power as cp  # noqa: E402

TESTBENCH = ROOT / "tests" / "cases" / "channel_ports_tb.sv"
FRAME = 50e-6


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """An Icarus run of the controller whose VCD carries the channel bench's node names, and its CAL_DONE time."""
    for path in (cp.NETLIST, cp.CELL_MODELS):
        assert path.is_file(), f"{path} is missing: make benches builds it"
    folder = tmp_path_factory.mktemp("ports")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "ports.vvp", str(ROOT / "rtl" / "orgel_ctrl.sv"),
                            str(TESTBENCH)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", "ports.vvp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert "CAL_DONE 1 CAL_FAIL 0" in result.stdout, result.stdout + result.stderr
    signals = cm.read_vcd((folder / "channel_ports.vcd").read_text())
    done = cm.rising_edges(signals, "cal_done")[0]
    return signals, done


def run_log(folder, start, end, analog="1.500000e+01"):
    path = folder / "run.log"
    path.write_text(f"No. of Data Rows : 1234\nanalog_power_uw = {analog}\npower_from_s = {start:.6e}\n"
                    f"power_to_s = {end:.6e}\ncpu_seconds = 12.0\n")
    return path


# NAME MAPPING

def test_ports_map_onto_the_channel_nodes():
    nodes = cp.port_nodes(cp.netlist_ports(cp.NETLIST.read_text()))
    assert nodes["CLK_SAR"] == ("input", ["clk_d"])
    assert nodes["CLK_CHOP"] == ("input", ["chop_d"])
    assert nodes["RST_N"] == ("input", ["rstn_d"])
    assert nodes["TRIM_IN"] == ("input", ["tin0", "tin1", "tin2"])
    assert nodes["CODE_IN"][1][5] == "cin5"
    assert nodes["DOUT"] == ("output", [f"dout{bit}" for bit in range(10)])
    assert nodes["TAP"][1][7] == "tap7" and nodes["B"][1][0] == "b0"
    assert nodes["TOP"] == ("output", ["top"]) and nodes["DVALID"] == ("output", ["dvalid"])


def test_channel_deck_writes_every_port():
    deck = (ROOT / "benches" / "channel.sp").read_text()
    match = re.search(r"^eprvcd (.*?) > channel\.vcd$", deck, re.M | re.S)
    assert match
    written = set(match[1].replace("\n+", " ").split())
    nodes = cp.port_nodes(cp.netlist_ports(cp.NETLIST.read_text()))
    mapped = {node for _, bits in nodes.values() for node in bits}
    assert len(mapped) == 67
    assert mapped <= written, sorted(mapped - written)
    assert written - mapped == {"step_pos", "step_neg"}


def test_unknown_input_is_refused():
    with pytest.raises(cp.PowerError, match="SCAN_EN"):
        cp.port_nodes(cp.netlist_ports("module orgel_ctrl(A, SCAN_EN);\n  output A;\n  input SCAN_EN;\n"))


def test_netlist_without_ports_is_refused():
    with pytest.raises(cp.PowerError, match="no port"):
        cp.netlist_ports("module orgel_ctrl;\nendmodule\n")


# REPLAY AND POWER

def test_run_frames_give_the_flip_flops_power(run, tmp_path):
    signals, done = run
    start = done + 2 * FRAME
    result = cp.channel_power(signals, run_log(tmp_path, start, start + 2 * FRAME), tmp_path)
    # 167 flip-flops at about 65 nW each on a 1 MHz clock, plus little switching and leakage
    assert 8.0 < result["controller_power_uw"] < 16.0
    assert result["power_uw"] == pytest.approx(15.0 + result["controller_power_uw"])
    assert "replay: 0 mismatches" in (tmp_path / "replay.log").read_text()

    # The VCD spans exactly the window, with 200 clock edges in two frames.
    vcd = (tmp_path / "replay.vcd").read_text()
    stamps = [int(stamp) for stamp in re.findall(r"^#(\d+)$", vcd, re.M)]
    stamps = [stamp for stamp in stamps if stamp > 0]
    assert stamps[-1] - stamps[0] == pytest.approx(2 * FRAME * 1e12, abs=1e6)
    clock = re.search(r"\$var wire 1 (\S+) CLK_SAR \$end", vcd)[1]
    assert 199 <= len(re.findall(rf"^[01]{re.escape(clock)}$", vcd, re.M)) <= 202


def test_power_is_an_average_over_the_window(run, tmp_path):
    signals, done = run
    start = done + 2 * FRAME
    short = cp.controller_power_w(signals, start, start + FRAME, tmp_path)
    long = cp.controller_power_w(signals, start, start + 3 * FRAME, tmp_path)
    assert long == pytest.approx(short, rel=0.05)


def test_reversed_output_bits_are_caught(run, tmp_path):
    signals, done = run
    swapped = dict(signals)
    for bit in range(10):
        swapped[f"dout{bit}"] = signals[f"dout{9 - bit}"]
    with pytest.raises(cp.PowerError, match="departs from the channel's controller"):
        cp.controller_power_w(swapped, done + FRAME, done + 3 * FRAME, tmp_path)


def test_swapped_input_bits_are_caught(run, tmp_path):
    signals, done = run
    swapped = dict(signals)
    swapped["clk_d"], swapped["chop_d"] = signals["chop_d"], signals["clk_d"]
    with pytest.raises(cp.PowerError, match="departs from the channel's controller"):
        cp.controller_power_w(swapped, done + FRAME, done + 3 * FRAME, tmp_path)


# MISSING PIECES

def test_missing_node_fails(run, tmp_path):
    signals, done = run
    partial = {name: value for name, value in signals.items() if name != "cin3"}
    with pytest.raises(cp.PowerError, match="no node cin3"):
        cp.controller_power_w(partial, done + FRAME, done + 2 * FRAME, tmp_path)


def test_window_without_a_strobe_fails(run, tmp_path):
    signals, _ = run
    with pytest.raises(cp.PowerError, match="no DVALID strobe"):
        cp.controller_power_w(signals, 1e-6, 4e-6, tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("power_from_s = 1e-3\npower_to_s = 1.1e-3\n", "0 values of analog_power_uw"),
    ("analog_power_uw = 15\npower_to_s = 1.1e-3\n", "0 values of power_from_s"),
    ("analog_power_uw = nan\npower_from_s = 1e-3\npower_to_s = 1.1e-3\n", "analog share is nan"),
    ("analog_power_uw = 15\nanalog_power_uw = 16\npower_from_s = 1e-3\npower_to_s = 1.1e-3\n", "2 values"),
])
def test_run_log_without_the_analog_share_fails(run, tmp_path, text, message):
    signals, _ = run
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cp.PowerError, match=message):
        cp.channel_power(signals, path, tmp_path)


def test_missing_netlist_or_models_fail(run, tmp_path):
    signals, done = run
    with pytest.raises(cp.PowerError, match="cell netlist .* missing"):
        cp.controller_power_w(signals, done, done + FRAME, tmp_path, netlist=tmp_path / "none.v")
    with pytest.raises(cp.PowerError, match="cell models .* missing"):
        cp.controller_power_w(signals, done, done + FRAME, tmp_path, models=tmp_path / "none.v")


def test_missing_sta_fails(run, tmp_path, monkeypatch):
    signals, done = run
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ("iverilog", "vvp"):
        os.symlink(shutil.which(name), tools / name)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(cp.PowerError, match="sta is not on PATH"):
        cp.controller_power_w(signals, done + FRAME, done + 2 * FRAME, tmp_path)


def test_missing_kit_fails(run, tmp_path, monkeypatch):
    signals, done = run
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(cp.PowerError, match="typical Liberty"):
        cp.controller_power_w(signals, done + FRAME, done + 2 * FRAME, tmp_path)


REPORT = """Annotated 6218 pin activities.
vcd          6218
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.09e-05   2.97e-08   8.36e-08   1.10e-05  96.5%
----------------------------------------------------------------
Total                  1.10e-05   1.25e-07   2.91e-07   1.14e-05 100.0%
                          96.4%       1.1%       2.5%
"""


def test_power_report_is_read():
    assert cp.total_power_w(REPORT) == pytest.approx(1.14e-5)


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("unannotated     0", "unannotated    12"), "left 12 without"),
    (REPORT.replace("vcd          6218\n", ""), "no activity annotation"),
    (REPORT.replace("1.14e-05 100.0%", "-nan 100.0%"), "total is nan"),
    (REPORT.replace("1.14e-05 100.0%", "n/a 100.0%"), "not a number"),
    (REPORT.replace("Total ", "Totals"), "0 total lines"),
    (REPORT + REPORT.splitlines()[8] + "\n", "2 total lines"),
    ("Error: sg13g2_typ.lib line 1, syntax error\n", "no activity annotation"),
])
def test_garbled_power_report_fails(text, message):
    with pytest.raises(cp.PowerError, match=message):
        cp.total_power_w(text)


# CHANNEL POST STEP

def test_channel_post_step_fails_without_its_power_pieces(run, tmp_path, capsys, monkeypatch):
    signals, _ = run
    monkeypatch.setattr(cm, "figures", lambda signals: {"gain_tries": 1, "cal_fail": 0, "rail_codes": 0})
    path = tmp_path / "channel.vcd"
    path.write_text("$timescale 1 ps $end\n$var wire 1 ! dvalid $end\n$enddefinitions $end\n#0\n0!\n")
    assert cm.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "run.log is missing" in captured.err
    assert "power_uw" not in captured.out
