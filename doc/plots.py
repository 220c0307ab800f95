#!/usr/bin/env python3
"""Datasheet plots from a sign-off output folder: make plots, or doc/plots.py [SPEC_FOLDER]."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel_measure  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
LSB_V = 0.8 / 1024
SPAN_V = 0.8
CDAC_BITS = 10
TRANSFER_STEP_A = 5e-9
MODEL_POINTS_A = [-40e-9 + 10e-9 * index for index in range(9)]
NOISE_CODES = (0, 8, 16, 30, 46, 62)  # even only: the noise deck drives DAC bits 1 to 5
PLOTS = ("loop_gain", "noise_density", "noise_code", "dc_transfer", "calibration")


class PlotError(Exception):
    pass


# INPUTS

def figures(log_path):
    """{name: value} of the 'name = value' lines of a run log."""
    if not log_path.is_file():
        raise PlotError(f"missing run log {log_path}")
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log_path.read_text(errors="replace"), re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values


def figure(values, name, log_path):
    if name not in values:
        raise PlotError(f"{log_path} prints no {name}")
    return values[name]


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (folder / name).is_file():
            raise PlotError(f"missing {folder / name}")
    return folder


def read_columns(path):
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words:
            rows.append([float(word) for word in words])
    if not rows:
        raise PlotError(f"ngspice wrote no data into {path.name}")
    return rows


# NGSPICE RERUNS
# Each rerun is the netlist that signoff wrote, with its own control block in place of the bench's, run
# single-threaded in a scratch folder with the start-up file of the same sign-off run.

def rerun(spec, folder, control, outputs, extra=""):
    deck = (folder / "run.sp").read_text()
    start, end = deck.find("\n.control"), deck.find("\n.endc")
    if start < 0 or end < start:
        raise PlotError(f"{folder / 'run.sp'} has no control block")
    init = spec.parent / "spice" / ".spiceinit"
    if not init.is_file():
        raise PlotError(f"missing ngspice start-up file {init}")

    with tempfile.TemporaryDirectory(prefix="plots_") as scratch:
        scratch = Path(scratch)
        shutil.copy(folder / "cells.spice", scratch / "cells.spice")
        (scratch / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
        body = deck[end + len("\n.endc"):]
        (scratch / "run.sp").write_text(deck[:start] + "\n" + extra + ".control\n" + control + "quit\n.endc" + body)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(scratch), OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        bad = [line for line in log.splitlines() if line.startswith("error") or "aborted" in line]
        if result.returncode != 0 or bad:
            raise PlotError(f"ngspice on a copy of {folder / 'run.sp'} failed: {(bad or log.splitlines()[-5:])}")
        data = {}
        for name in outputs:
            if not (scratch / name).is_file():
                raise PlotError(f"ngspice on a copy of {folder / 'run.sp'} wrote no {name}")
            data[name] = read_columns(scratch / name)
        return data, figures_from_text(log)


def figures_from_text(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}


# The pore's bias current is sunk again at IN, as in the model bench's block deck, so the swept source is the
# whole current into IN, which is what the model's pore current means.
PORE_CANCEL = "gcancel in 0 pore_s vcm {gpore}\n"

OP_CHECK = ("op\nif abs(v(in) - v(vcm)) gt 20e-3\necho error: the operating point left the virtual ground\nend\n")


def loop_control():
    # the case that sets the row at every corner: trim 0, phase 1, cap DAC tracking
    return ("alterparam phase = 1\nalterparam trim = 0\nalterparam track = 1\n"
            "alterparam vac = 1\nalterparam iac = 0\nreset\n" + OP_CHECK +
            "ac dec 20 100 1meg\nset vplot = $curplot\n"
            "alterparam vac = 0\nalterparam iac = 1\nreset\nac dec 20 100 1meg\n"
            "let tv = -{$vplot}.v(out)/{$vplot}.v(fb)\nlet ti = i(vinj)/(1 - i(vinj))\n"
            "let loop = (tv*ti - 1)/(tv + ti + 2)\nlet loopmag = mag(loop)\nlet loopph = 180/pi*cph(loop)\n"
            "wrdata loop.txt loopmag loopph\n")


def noise_control(trim):
    text = f"alterparam phase = 1\nalterparam trim = {trim}\nreset\n" + OP_CHECK
    # the spectrum of the first noise analysis of a run is plot noise1, and its totals are the current plot
    text += "noise v(out) itest dec 20 10 100k 1\nsetplot noise1\nwrdata density.txt inoise_spectrum\n"
    for code in NOISE_CODES:
        for bit in range(1, 6):
            text += f"alterparam code{bit} = {(code >> bit) & 1}\n"
        text += ("reset\n" + OP_CHECK + "noise v(out) itest dec 20 10 2k\n"
                 f"let n = inoise_total*1e12\necho noise_code{code}_parms = $&n\n")
    return text


def transfer_control(trim):
    text = f"alterparam trim = {trim}\nalterparam code5 = 0\n"
    for phase in (1, 2):
        text += (f"alterparam phase = {phase}\nreset\n" + OP_CHECK +
                 f"dc itest -40n 40n {TRANSFER_STEP_A}\nwrdata transfer{phase}.txt v(out)\n")
    return text


# MODEL

def model_transfer(parameters, trim):
    """[(current, code, sampled volts)] of model/transfer_tb.sv in Icarus, manual mode at one trim."""
    if not parameters.is_file():
        raise PlotError(f"missing model parameters {parameters}")
    with tempfile.TemporaryDirectory(prefix="plots_model_") as scratch:
        scratch = Path(scratch)
        lines = [line for line in parameters.read_text().splitlines() if line and not line.startswith("#")]
        (scratch / "parameters.txt").write_text("\n".join(lines) + "\n")
        image = scratch / "transfer_tb.vvp"
        sources = [ROOT / "rtl" / "orgel_ctrl.sv", ROOT / "model" / "orgel_channel.sv", ROOT / "model" / "transfer_tb.sv"]
        build = subprocess.run(["iverilog", "-g2012", "-s", "transfer_tb", "-o", str(image), *map(str, sources)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise PlotError(f"iverilog transfer_tb: {build.stderr.strip()[:500]}")
        run = subprocess.run(["vvp", "-n", str(image), "+parameters=parameters.txt", f"+trim={trim}"], cwd=scratch,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
        output = run.stdout + run.stderr
        if run.returncode != 0 or "FATAL" in output:
            raise PlotError(f"the model's transfer_tb failed: {output[-500:]}")
    points = {}
    for line in output.splitlines():
        if line.startswith("transfer "):
            field = dict(word.split("=", 1) for word in line.split()[1:])
            if int(field["trim"]) != trim:
                raise PlotError(f"the model ran at trim {field['trim']}, the transistors at {trim}")
            points[int(field["point"])] = (float(field["current_a"]), int(field["code"]), float(field["sampled_v"]))
    if sorted(points) != list(range(len(MODEL_POINTS_A))):
        raise PlotError(f"the model's transfer_tb reported points {sorted(points)}")
    return [points[index] for index in sorted(points)]


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not line.startswith("#"):
            values[words[0]] = float(words[1])
    return values


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 90})
    return plt


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_loop_gain(spec, out, args):
    plt = pyplot()
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in CORNERS:
        folder = run_folder(spec, "tia_loop", corner)
        logged = figures(folder / "run.log")
        row = figure(logged, "phase_margin_trim0_phase1_track_deg", folder / "run.log")
        data, _ = rerun(spec, folder, loop_control(), ["loop.txt"])
        rows = data["loop.txt"]
        frequency = [row_[0] for row_ in rows]
        gain_db = [20 * math.log10(max(row_[1], 1e-12)) for row_ in rows]
        angle = [row_[3] for row_ in rows]
        crossing = next((index for index in range(1, len(rows)) if rows[index - 1][1] >= 1 > rows[index][1]), None)
        if crossing is None:
            raise PlotError(f"the loop gain of tia_loop at {corner} never falls through 1")
        below, above = rows[crossing - 1], rows[crossing]
        share = math.log(below[1]) / (math.log(below[1]) - math.log(above[1]))
        margin = 180 + below[3] + share * (above[3] - below[3])
        print(f"plots: tia_loop {corner}: phase margin {margin:.1f} deg in the rerun, {row:.1f} in its run log")
        label = f"{corner}, PM {row:.1f} deg (run log)"
        magnitude.semilogx(frequency, gain_db, color=COLOURS[corner], label=label)
        phase.semilogx(frequency, angle, color=COLOURS[corner])
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180 + 55, color="grey", linestyle="--", linewidth=0.8, label="55 deg margin")
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(loc="lower left")
    phase.legend(loc="lower left")
    magnitude.set_title(f"TIA loop gain, tia_loop deck rerun, extracted TIA core{args.label}\n"
                        "trim 0, chopper phase 1, cap DAC tracking, 10 pF sensor", fontsize=8)
    save(plt, fig, out / "plot_loop_gain.png")


def noise_runs(spec, args):
    if "noise" not in args.cache:
        runs = {}
        for corner in CORNERS:
            folder = run_folder(spec, "tia_noise", corner)
            logged = figures(folder / "run.log")
            trim = int(figure(logged, "trim_code", folder / "run.log"))
            data, printed = rerun(spec, folder, noise_control(trim), ["density.txt"])
            runs[corner] = (trim, logged, data["density.txt"], printed, folder / "run.log")
        args.cache["noise"] = runs
    return args.cache["noise"]


def plot_noise_density(spec, out, args):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(6, 3.4))
    for corner, (trim, logged, density, _, log_path) in noise_runs(spec, args).items():
        total = figure(logged, "noise_parms", log_path)
        axes.loglog([row[0] for row in density], [row[1] * 1e15 for row in density], color=COLOURS[corner],
                    label=f"{corner}, trim {trim}, {total:.2f} pArms 10 Hz to 2 kHz (run log)")
    axes.axvspan(10, 2e3, color="grey", alpha=0.12)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (fA/rtHz)")
    axes.legend(loc="upper right")
    axes.set_title(f"Input-referred current noise, tia_noise deck rerun, extracted TIA core{args.label}\n"
                   ".noise of the unchopped circuit (an estimate), chopper phase 1, DAC code 0", fontsize=8)
    save(plt, fig, out / "plot_noise_density.png")


def plot_noise_code(spec, out, args):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(6, 3.4))
    for corner, (trim, logged, _, printed, log_path) in noise_runs(spec, args).items():
        missing = [code for code in NOISE_CODES if f"noise_code{code}_parms" not in printed]
        if missing:
            raise PlotError(f"the tia_noise rerun at {corner} printed no noise at codes {missing}")
        values = [printed[f"noise_code{code}_parms"] for code in NOISE_CODES]
        print(f"plots: tia_noise {corner}: " + ", ".join(f"code {c} {v:.2f}" for c, v in zip(NOISE_CODES, values)) + " pArms")
        axes.plot(NOISE_CODES, values, "o-",
                  color=COLOURS[corner], label=f"{corner}, trim {trim}")
        axes.plot([0, 30], [figure(logged, "noise_parms", log_path), figure(logged, "noise_code30_parms", log_path)],
                  "x", color="black", markersize=7)
    axes.plot([], [], "x", color="black", label="bench figures (run log)")
    axes.axhline(4, color="grey", linestyle="--", linewidth=0.8, label="4 pArms limit (code 0)")
    axes.set_xlabel("baseline DAC code (0.5 nA a code)")
    axes.set_ylabel("input noise, 10 Hz to 2 kHz (pArms)")
    axes.legend(loc="upper left")
    axes.set_title(f"Noise against the DAC code, tia_noise deck rerun, extracted TIA core{args.label}\n"
                   ".noise of the unchopped circuit (an estimate), chopper phase 1", fontsize=8)
    save(plt, fig, out / "plot_noise_code.png")


def plot_dc_transfer(spec, out, args):
    plt = pyplot()
    fig, (level, error) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    compared = []
    for corner in CORNERS:
        folder = run_folder(spec, "tia_gain", corner)
        logged = figures(folder / "run.log")
        trim = int(figure(logged, "trim_code", folder / "run.log"))
        data, _ = rerun(spec, folder, transfer_control(trim), ["transfer1.txt", "transfer2.txt"], PORE_CANCEL)
        first, second = data["transfer1.txt"], data["transfer2.txt"]
        if len(first) != len(second):
            raise PlotError(f"the two phases of the tia_gain rerun at {corner} differ in length")
        currents = [row[0] for row in first]
        volts = [(a[1] + b[1]) / 2 for a, b in zip(first, second)]
        level.plot([c * 1e9 for c in currents], volts, color=COLOURS[corner], label=f"{corner}, trim {trim}")

        parameters = args.model_parameters.get(corner, spec / "model" / corner / "model_parameters.txt")
        if not parameters.is_file():
            print(f"plots: no model parameters for {corner} ({parameters}), transistors only")
            continue
        params = read_parameters(parameters)
        shares = [params[f"cdac_share_{bit}"] for bit in range(CDAC_BITS)]
        vcm = params["vdd"] / 2
        model = model_transfer(parameters, trim)
        codes, lsb = [], []
        for current, model_code, sampled in model:
            index = min(range(len(currents)), key=lambda i: abs(currents[i] - current))
            if abs(currents[index] - current) > 1e-12:
                raise PlotError(f"the tia_gain rerun at {corner} has no point at {current * 1e9:.0f} nA")
            # the transistor TIA's output through the model's SAR, offset included, so only the TIAs differ
            transistor = model_bench.sar_code(volts[index], shares, params["cdac_dummy_share"], vcm + SPAN_V / 2,
                                              vcm - SPAN_V / 2, params["comparator_offset_v"])
            codes.append(model_code - transistor)
            lsb.append((sampled - volts[index]) / LSB_V)
        source = "model bench" if corner not in args.model_parameters else parameters.name
        nanoamps = [point[0] * 1e9 for point in model]
        error.plot(nanoamps, codes, "o", color=COLOURS[corner], label=f"{corner}, codes ({source})")
        error.plot(nanoamps, lsb, "--", color=COLOURS[corner], linewidth=0.8, label=f"{corner}, sampled level / LSB")
        compared.append(corner)
        print(f"plots: model against transistors at {corner}: code errors {codes}")
    if not compared:
        raise PlotError("no model parameters for any corner (spec/model/CORNER/model_parameters.txt or "
                        "--model-parameters CORNER=FILE)")
    error.axhspan(-2, 2, color="grey", alpha=0.12)
    level.set_ylabel("TIA_OUT (V)")
    level.legend(loc="upper right")
    error.set_ylabel("model - transistors (LSB)")
    error.set_xlabel("pore current into IN (nA)")
    error.set_ylim(-3, 3)
    error.legend(loc="lower left", fontsize=7)
    level.set_title(f"DC transfer, tia_gain deck rerun, extracted TIA core{args.label}, mean of both chopper phases,\n"
                    "and the real-number model's transfer_tb against it (limit +-2 LSB shaded)", fontsize=8)
    save(plt, fig, out / "plot_dc_transfer.png")


def plot_calibration(spec, out, args):
    reasons = []
    for corner in CORNERS:
        path = spec / "channel" / corner / "channel.vcd"
        if not path.is_file():
            reasons.append(f"{corner}: no {path}")
            continue
        try:
            signals = channel_measure.read_vcd(path.read_text())
            done = channel_measure.rising_edges(signals, "cal_done")
        except channel_measure.MeasureError as error:
            reasons.append(f"{corner}: {error}")
            continue
        if not done:
            reasons.append(f"{corner}: CAL_DONE never rises in {path}")
            continue
        break
    else:
        raise PlotError("no channel run with a finished calibration: " + "; ".join(reasons))

    try:
        strobes = channel_measure.conversions(signals)
        changes = channel_measure.code_changes(signals)
        trim = channel_measure.word_at(signals, "trim", 3, done[0] + 1e-6)
        fail = channel_measure.value_at(signals, "cal_fail", done[0] + 1e-6)
        zero = channel_measure.word_at(signals, "zero", 10, done[0] + 1e-6)
    except channel_measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    plt = pyplot()
    fig, (codes, dac) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    print(f"plots: channel {corner}: CAL_DONE at {done[0] * 1e6:.1f} us, ZERO {zero}, TRIM {trim}, CAL_FAIL {fail}, "
          f"CODE changes {[(round(time * 1e6, 1), code) for time, code in changes]}")
    codes.plot([time * 1e3 for time, _ in strobes], [code for _, code in strobes], ".", markersize=4, label="DOUT")
    codes.axhline(zero, color="grey", linewidth=0.8, label=f"ZERO {zero}")
    codes.legend(loc="lower left")
    times = [time * 1e3 for time, _ in changes] + [strobes[-1][0] * 1e3 if strobes else changes[-1][0] * 1e3]
    values = [code for _, code in changes] + [changes[-1][1]]
    dac.step(times, values, where="post", color="tab:orange")
    for axes in (codes, dac):
        axes.axvline(done[0] * 1e3, color="black", linestyle="--", linewidth=0.8)
    codes.set_ylabel("DOUT")
    dac.set_ylabel("CODE")
    dac.set_xlabel("time after power-up (ms)")
    codes.set_title(f"Start-up calibration, channel bench, {corner}, extracted TIA core{args.label}\n"
                    f"CAL_DONE at {done[0] * 1e6:.0f} us, TRIM {trim}, CAL_FAIL {fail}", fontsize=8)
    save(plt, fig, out / "plot_calibration.png")


# MAIN

def corner_files(items):
    chosen = {}
    for item in items:
        corner, separator, path = item.partition("=")
        if not separator or corner not in CORNERS:
            raise SystemExit(f"plots: --model-parameters takes CORNER=FILE with a corner of {CORNERS}, not {item!r}")
        chosen[corner] = Path(path).resolve()
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/orgel_pore/spec",
                        help="sign-off output folder holding BENCH/CORNER run folders")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--label", default="", help="run named in every title, for example the commit")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--model-parameters", nargs="+", default=[], metavar="CORNER=FILE",
                        help="model parameters for a corner that the folder has no model run for")
    args = parser.parse_args(argv)
    args.model_parameters = corner_files(args.model_parameters)
    args.cache = {}
    args.label = f", {args.label}" if args.label else ""

    spec = Path(args.spec).resolve()
    if not spec.is_dir():
        print(f"plots: error: no sign-off output folder {spec}", file=sys.stderr)
        return 2
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"plots: error: {tool} is not on PATH", file=sys.stderr)
            return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    failed = []
    for name in args.only:
        try:
            globals()[f"plot_{name}"](spec, out, args)
        except PlotError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not made: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
