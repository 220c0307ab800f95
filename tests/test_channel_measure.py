import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel_measure as cm  # noqa: E402

FRAME = 50e-6


class Trace:
    """One-bit signals written as an ngspice eprvcd file, in ps."""

    def __init__(self):
        self.changes = {}

    def set(self, name, time, level):
        self.changes.setdefault(name, []).append((round(time * 1e12), str(level)))

    def word(self, prefix, width, time, value):
        for bit in range(width):
            self.set(f"{prefix}{bit}", time, (value >> bit) & 1)

    def text(self):
        names = sorted(self.changes)
        codes = {name: chr(33 + index) for index, name in enumerate(names)}
        lines = ["$timescale 1 ps $end"]
        lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
        lines += ["$enddefinitions $end"]
        events = sorted((time, codes[name] and name, level) for name in names for time, level in self.changes[name])
        for time, name, level in events:
            lines += [f"#{time}", f"{level}{codes[name]}"]
        return "\n".join(lines) + "\n"


def channel(base=500, positive=120, negative=900, zero=512, fail=0, done_at=1.0e-3, trim=3, code=4, tries=1,
            planted=None):
    """A run with frames every 50 us, CAL_DONE at done_at, +40 nA from 1.25 ms and -40 nA from 1.5 ms.

    Each gain try sets CODE to 32, 0, 32 and 0 from 0.1 ms on, 25 us apart. planted maps a strobe
    time in us to the DOUT of that strobe.
    """
    planted = planted or {}
    trace = Trace()
    for name in ("dvalid", "cal_done", "cal_fail", "step_pos", "step_neg"):
        trace.set(name, 0, 0)
    trace.word("dout", 10, 0, 0)
    trace.word("zero", 10, 0, 0)
    trace.word("trim", 3, 0, 0)
    trace.word("code", 6, 0, 0)
    for index in range(4 * tries):
        trace.word("code", 6, 0.1e-3 + 25e-6 * index, 32 if index % 2 == 0 else 0)
    trace.word("zero", 10, 0.3e-3, zero)
    trace.word("trim", 3, 0.5e-3, trim)
    trace.word("code", 6, 0.8e-3, code)
    trace.set("cal_done", done_at, 1)
    trace.set("cal_fail", done_at, fail)
    trace.set("step_pos", 1.25e-3, 1)
    trace.set("step_pos", 1.5e-3, 0)
    trace.set("step_neg", 1.5e-3, 1)
    trace.set("step_neg", 1.75e-3, 0)
    time = 48e-6
    while time < 1.8e-3:
        level = base if time < 1.25e-3 else positive if time < 1.5e-3 else negative if time < 1.75e-3 else base
        if time < done_at:
            level = 333
        level = planted.get(round(time * 1e6), level)
        trace.word("dout", 10, time, level)
        trace.set("dvalid", time, 1)
        trace.set("dvalid", time + 1e-6, 0)
        time += FRAME
    return trace


def test_known_codes_give_gain_and_residual():
    result = cm.figures(cm.read_vcd(channel().text()))
    assert result["neg_code"] == 900 and result["pos_code"] == 120 and result["base_code"] == 500
    assert result["gain_mohm"] == pytest.approx(780 * 0.8 / 1024 / 80e-9 / 1e6, rel=1e-9)
    assert result["gain_mohm"] == pytest.approx(7.6172, abs=1e-3)
    # 12 codes below zero is current still flowing into IN: a positive residual
    assert result["residual_na"] == pytest.approx(80 * 12 / 780, rel=1e-9)
    assert (result["zero_code"], result["trim_code"], result["dac_code"]) == (512, 3, 4)
    assert result["cal_done_us"] == pytest.approx(1000)
    assert result["cal_time_us"] == pytest.approx(1000 - 5.21)
    assert result["gain_tries"] == 1


def test_residual_sign_follows_the_codes():
    above = cm.figures(cm.read_vcd(channel(base=530).text()))
    below = cm.figures(cm.read_vcd(channel(base=494).text()))
    assert above["residual_na"] == pytest.approx(-80 * 18 / 780)
    assert below["residual_na"] == pytest.approx(80 * 18 / 780)


def test_last_conversion_of_each_window_is_read():
    # The +40 nA window's strobes are at 1.298 to 1.498 ms, and those from 1.35 ms on are settled.
    result = cm.figures(cm.read_vcd(channel(planted={1298: 700, 1398: 119, 1498: 121}).text()))
    assert result["pos_code"] == 121


def test_gain_tries_are_counted():
    for tries in (1, 2, 3):
        assert cm.figures(cm.read_vcd(channel(tries=tries).text()))["gain_tries"] == tries


def test_gain_steps_after_calibration_are_not_counted():
    trace = channel()
    trace.word("code", 6, 1.1e-3, 0)
    trace.word("code", 6, 1.12e-3, 32)
    trace.word("code", 6, 1.14e-3, 4)
    assert cm.figures(cm.read_vcd(trace.text()))["gain_tries"] == 1


def test_a_second_gain_try_fails_the_bench(tmp_path, capsys):
    path = tmp_path / "channel.vcd"
    path.write_text(channel(tries=2).text())
    assert cm.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "gain_tries = 2" in captured.out
    assert "2 gain steps" in captured.err


def test_missing_gain_step_fails_the_bench(tmp_path, capsys):
    path = tmp_path / "channel.vcd"
    path.write_text(channel(tries=0).text())
    assert cm.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "gain_tries = 0" in captured.out
    assert "no gain step" in captured.err


def test_unknown_code_bit_is_refused():
    trace = channel()
    trace.set("code5", 0.16e-3, "x")
    with pytest.raises(cm.MeasureError, match="code5 is x"):
        cm.figures(cm.read_vcd(trace.text()))


def test_missing_code_bit_is_refused():
    trace = channel()
    del trace.changes["code5"]
    with pytest.raises(cm.MeasureError, match="code5"):
        cm.figures(cm.read_vcd(trace.text()))


def test_calibration_time_follows_cal_done():
    result = cm.figures(cm.read_vcd(channel(done_at=1.9e-3 / 2).text()))
    assert result["cal_time_us"] == pytest.approx(950 - 5.21)
    assert result["cal_done_us"] == pytest.approx(950)


def test_cal_done_before_release_is_refused():
    trace = channel()
    trace.set("cal_done", 2e-6, 1)
    trace.set("cal_done", 3e-6, 0)
    with pytest.raises(cm.MeasureError, match="before RST_N"):
        cm.figures(cm.read_vcd(trace.text()))


def test_swapped_steps_are_refused():
    with pytest.raises(cm.MeasureError, match="not above"):
        cm.figures(cm.read_vcd(channel(positive=900, negative=120).text()))


def test_calibration_after_the_first_step_is_refused():
    with pytest.raises(cm.MeasureError, match="after the first step"):
        cm.figures(cm.read_vcd(channel(done_at=1.3e-3).text()))


def test_missing_calibration_is_refused():
    trace = channel()
    trace.changes["cal_done"] = [(0, "0")]
    with pytest.raises(cm.MeasureError, match="never rose"):
        cm.figures(cm.read_vcd(trace.text()))


def test_unknown_bit_is_refused():
    trace = channel()
    trace.set("dout3", 1.4982e-3, "x")
    with pytest.raises(cm.MeasureError, match="dout3 is x"):
        cm.figures(cm.read_vcd(trace.text()))


def test_missing_signal_is_refused():
    trace = channel()
    del trace.changes["step_neg"]
    with pytest.raises(cm.MeasureError, match="step_neg"):
        cm.figures(cm.read_vcd(trace.text()))


@pytest.mark.parametrize("text", ["", "$timescale 1 ps $end\n", "garbage #12 1!",
                                  "$timescale 1 ps $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#1\n1?\n",
                                  "$timescale 1 ps $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#1x\n1!\n"])
def test_garbled_vcd_is_refused(text):
    with pytest.raises(cm.MeasureError):
        cm.read_vcd(text)


# The power step has its own tests (test_controller_power.py); here it returns fixed shares.
def test_rail_and_fail_make_the_command_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cm, "power", lambda signals, run_log, folder: {
        "analog_power_uw": 15.0, "controller_power_uw": 11.0, "power_uw": 26.0})
    path = tmp_path / "channel.vcd"
    path.write_text(channel(positive=0).text())
    assert cm.main([str(path)]) == 1
    assert "rail" in capsys.readouterr().err
    path.write_text(channel(fail=1).text())
    assert cm.main([str(path)]) == 1
    assert "CAL_FAIL" in capsys.readouterr().err
    path.write_text(channel().text())
    assert cm.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "residual_na = 1.23077" in out
    assert "gain_tries = 1" in out and "cal_time_us = 994.79" in out
    assert "controller_power_uw = 11" in out and "power_uw = 26" in out


def test_missing_file_fails(tmp_path):
    assert cm.main([str(tmp_path / "none.vcd")]) == 1
