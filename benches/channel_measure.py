#!/usr/bin/env python3
"""Residual baseline, transimpedance and codes of the whole-channel bench, from the controller's outputs."""

import argparse
import bisect
import os
import re
import sys
from pathlib import Path

LSB_V = 0.8 / 1024
STEP_NA = 40.0
RAIL_CODES = (0, 1023)
READ_DELAY_S = 0.5e-6  # half a SAR cycle after the strobe, when DOUT is stable
SETTLE_S = 100e-6  # conversions closer than this to a window's start are not read
RELEASE_S = 5.21e-6  # RST_N release in the channel bench
GAIN_CODE = 32


class MeasureError(Exception):
    pass


# VCD

def read_vcd(text):
    """{signal: ([times in s], [values '0' '1' 'x' 'z'])} of the one-bit wires of an ngspice eprvcd file."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s*\$end", text)
    if not scale:
        raise MeasureError("the VCD has no $timescale")
    unit = int(scale[1]) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[scale[2]]
    names = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", text):
        names[code] = name.lower()
    if not names:
        raise MeasureError("the VCD declares no one-bit signal")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError("the VCD has no $enddefinitions")
    signals = {name: ([], []) for name in names.values()}
    time = 0.0
    comment = False
    for word in body[1].split():
        if comment or word == "$comment":
            comment = word != "$end"
        elif word.startswith("#"):
            try:
                time = int(word[1:]) * unit
            except ValueError:
                raise MeasureError(f"the VCD has a garbled time {word!r}") from None
        elif word[0] in "01xXzZ" and len(word) > 1:
            if word[1:] not in names:
                raise MeasureError(f"the VCD changes an undeclared signal {word[1:]!r}")
            times, values = signals[names[word[1:]]]
            times.append(time)
            values.append(word[0].lower())
        elif word.startswith("$") or word in ("$dumpvars", "$end"):
            continue
        else:
            raise MeasureError(f"the VCD has an unreadable word {word!r}")
    return signals


def value_at(signals, name, time):
    if name not in signals:
        raise MeasureError(f"the VCD has no signal {name}")
    times, values = signals[name]
    index = bisect.bisect_right(times, time) - 1
    if index < 0:
        raise MeasureError(f"{name} has no value at {time * 1e6:.2f} us")
    return values[index]


def rising_edges(signals, name):
    if name not in signals:
        raise MeasureError(f"the VCD has no signal {name}")
    times, values = signals[name]
    return [times[i] for i in range(1, len(values)) if values[i] == "1" and values[i - 1] != "1"] + (
        [times[0]] if values and values[0] == "1" and times[0] > 0 else [])


def falling_edges(signals, name):
    times, values = signals[name]
    return [times[i] for i in range(1, len(values)) if values[i] == "0" and values[i - 1] == "1"]


def word_at(signals, prefix, width, time):
    """An unsigned word from bits prefix0..prefix{width-1}, LSB first."""
    code = 0
    for bit in range(width):
        level = value_at(signals, f"{prefix}{bit}", time)
        if level not in "01":
            raise MeasureError(f"{prefix}{bit} is {level} at {time * 1e6:.2f} us")
        code |= int(level) << bit
    return code


# CHANNEL FIGURES

def conversions(signals):
    """[(strobe time, DOUT)] for every DVALID strobe."""
    return [(time, word_at(signals, "dout", 10, time + READ_DELAY_S)) for time in sorted(rising_edges(signals, "dvalid"))]


def window(signals, marker):
    """(start, end) of the one pulse of a step marker."""
    starts, ends = rising_edges(signals, marker), falling_edges(signals, marker)
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise MeasureError(f"the step marker {marker} should pulse exactly once, it rose {len(starts)} and fell {len(ends)} times")
    return starts[0], ends[0]


def last_code(frames, start, end, what):
    inside = [code for time, code in frames if start + SETTLE_S <= time < end]
    if not inside:
        raise MeasureError(f"no conversion was finished in the {what} window")
    return inside[-1]


def code_changes(signals):
    """[(time, CODE)] at every change of the DAC code word from RST_N release on."""
    times = sorted({time for bit in range(6) for time in signals.get(f"code{bit}", ([], []))[0]})
    changes = [(RELEASE_S, word_at(signals, "code", 6, RELEASE_S))]
    for time in times:
        if time <= RELEASE_S:
            continue
        code = word_at(signals, "code", 6, time)
        if code != changes[-1][1]:
            changes.append((time, code))
    return changes


def gain_tries(signals, done):
    """Gain steps taken before CAL_DONE: each try takes the DAC code from 0 to 32 twice."""
    changes = code_changes(signals)
    steps = sum(1 for (_, before), (time, after) in zip(changes, changes[1:])
                if before == 0 and after == GAIN_CODE and time < done)
    return (steps + 1) // 2


def figures(signals):
    done = rising_edges(signals, "cal_done")
    if not done:
        raise MeasureError("CAL_DONE never rose: the calibration did not finish within the run")
    if done[0] <= RELEASE_S:
        raise MeasureError(f"CAL_DONE rose at {done[0] * 1e6:.2f} us, before RST_N was released at {RELEASE_S * 1e6:.2f} us")
    positive, negative = window(signals, "step_pos"), window(signals, "step_neg")
    if done[0] >= positive[0]:
        raise MeasureError(f"CAL_DONE rose at {done[0] * 1e6:.1f} us, after the first step at {positive[0] * 1e6:.1f} us")
    frames = conversions(signals)
    read = done[0] + READ_DELAY_S
    result = {
        "cal_done_us": done[0] * 1e6,
        "cal_time_us": (done[0] - RELEASE_S) * 1e6,
        "gain_tries": gain_tries(signals, done[0]),
        "cal_fail": int(value_at(signals, "cal_fail", positive[0]) == "1"),
        "zero_code": word_at(signals, "zero", 10, read),
        "trim_code": word_at(signals, "trim", 3, read),
        "dac_code": word_at(signals, "code", 6, read),
        "base_code": last_code(frames, done[0] - SETTLE_S, positive[0], "baseline"),
        "pos_code": last_code(frames, *positive, "+40 nA"),
        "neg_code": last_code(frames, *negative, "-40 nA"),
    }
    span = result["neg_code"] - result["pos_code"]
    if span <= 0:
        raise MeasureError(f"the -40 nA code {result['neg_code']} is not above the +40 nA code {result['pos_code']}")
    result["gain_mohm"] = span * LSB_V / (2 * STEP_NA * 1e-9) / 1e6
    result["residual_na"] = 2 * STEP_NA * (result["zero_code"] - result["base_code"]) / span
    result["rail_codes"] = sum(code in RAIL_CODES for code in (result["pos_code"], result["neg_code"], result["base_code"]))
    return result


def power(signals, run_log, folder):
    """Analog share from the deck's run log and the controller's share from its ports, over one window."""
    import controller_power
    try:
        return controller_power.channel_power(signals, run_log, folder)
    except controller_power.PowerError as error:
        raise MeasureError(f"power: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd", nargs="?", help="default: channel.vcd in $SIGNOFF_DIR or the current folder")
    parser.add_argument("--run-log", help="the deck's output with the analog share; default: run.log beside the VCD")
    args = parser.parse_args(argv)
    path = Path(args.vcd or Path(os.environ.get("SIGNOFF_DIR", "."), "channel.vcd"))
    try:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        signals = read_vcd(path.read_text())
        result = figures(signals)
    except MeasureError as error:
        print(f"channel_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if result["gain_tries"] == 0:
        print("channel_measure: error: the DAC code never went from 0 to 32 before CAL_DONE, so no gain step ran",
              file=sys.stderr)
        return 1
    if result["gain_tries"] > 1:
        print(f"channel_measure: error: the calibration took {result['gain_tries']} gain steps, and without a pore "
              "event in the bench one must do", file=sys.stderr)
        return 1
    if result["cal_fail"]:
        print("channel_measure: error: CAL_FAIL is high, so the calibration result is not valid", file=sys.stderr)
        return 1
    if result["rail_codes"]:
        print("channel_measure: error: a step or baseline code sits at a rail, so the gain is clipped", file=sys.stderr)
        return 1

    # The controller's share is OpenSTA's estimate from the typical Liberty on a netlist without wires or clock tree.
    try:
        shares = power(signals, Path(args.run_log or path.parent / "run.log"), path.resolve().parent)
    except MeasureError as error:
        print(f"channel_measure: error: {error}", file=sys.stderr)
        return 1
    print(f"controller_power_uw = {shares['controller_power_uw']:.4g}")
    print(f"power_uw = {shares['power_uw']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
