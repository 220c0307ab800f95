#!/usr/bin/env python3
"""Generate the gm/ID, switch, delay and flicker tables of sg13_lv devices with ngspice."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = {
    "typical": {"process": "tt", "vdd": 1.2, "temp": 27},
    "slow": {"process": "ss", "vdd": 1.08, "temp": 0},
}
LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0, 5.0, 10.0]
WIDTH_UM = 5.0
STEP_V = 0.01
SWITCH_WIDTH_UM = 1.0
SWITCH_LENGTH_UM = 0.13
INVERTER_WIDTHS_UM = [0.5, 1.0, 2.0]
INVERTER_LOADS_FF = [10, 50, 200]
FLICKER_SIZE_UM = (5.0, 5.0)
FLICKER_CURRENT_A = 25e-9      # the input pair's density, deep weak inversion

OUTPUT = Path(__file__).resolve().parent / "tables"


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("tables.py: PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not folder.is_dir():
        sys.exit(f"tables.py: no ngspice models under {folder}")
    return folder


def header(corner):
    folder = kit_models() / "models"
    return (f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}\n"
            f".temp {corner['temp']}\n.options method=gear reltol=1e-4\n")


def run(deck, folder):
    """Run one deck in its folder and return the log, failing on any ngspice error."""
    (folder / "deck.sp").write_text(deck)
    osdi = sorted((kit_models() / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    if done.returncode or "rror" in log:
        sys.exit(f"tables.py: ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def read_columns(path, names):
    """wrdata writes a scale column before every vector; keep one scale and the vectors."""
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        numbers = [float(word) for word in words]
        if len(numbers) != 2 * len(names):
            sys.exit(f"tables.py: {path} has a row of {len(numbers)} numbers, expected {2 * len(names)}")
        rows.append([numbers[0]] + numbers[1::2])
    if not rows:
        sys.exit(f"tables.py: {path} is empty")
    return rows


# GM/ID TABLES

def gmid_rows(name, corner, folder):
    vdd = corner["vdd"]
    lines = [f"* gm/ID sweep {name}", header(corner)]
    lines.append(f"vg g 0 0\nvgp gp 0 0\nvd d 0 {vdd / 2}\nvdp dp 0 {-vdd / 2}")
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xn{index} d g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u")
        lines.append(f"xp{index} dp gp 0 0 sg13_lv_pmos w={WIDTH_UM}u l={length}u")
        probes += [("nmos", length, f"@n.xn{index}.nsg13_lv_nmos"), ("pmos", length, f"@n.xp{index}.nsg13_lv_pmos")]
    quantities = ["ids", "gm", "gds", "cgg", "vth"]
    vectors = [f"{probe}[{quantity}]" for _, _, probe in probes for quantity in quantities]
    lines.append(".control")
    lines.append("save " + " ".join(vectors))
    lines.append(f"dc vg 0 {vdd} {STEP_V}")
    lines.append("wrdata nmos.dat " + " ".join(v for v in vectors if "xn" in v))
    # reset drops the saved device vectors, so the PMOS sweep saves them again
    lines.append("reset")
    lines.append("save " + " ".join(v for v in vectors if "xp" in v))
    lines.append(f"dc vgp 0 {-vdd} {-STEP_V}")
    lines.append("wrdata pmos.dat " + " ".join(v for v in vectors if "xp" in v))
    lines.append(".endc\n.end\n")
    run("\n".join(lines), folder)
    rows = []
    for device in ("nmos", "pmos"):
        mine = [(length, probe) for kind, length, probe in probes if kind == device]
        data = read_columns(folder / f"{device}.dat", [0] * len(mine) * len(quantities))
        for sweep in data:
            vgs, values = abs(sweep[0]), sweep[1:]
            for index, (length, _) in enumerate(mine):
                ids, gm, gds, cgg, vth = (abs(value) for value in values[index * 5:index * 5 + 5])
                if ids <= 0:
                    continue
                rows.append({
                    "corner": name, "device": device, "l_um": length, "w_um": WIDTH_UM, "vgs": round(vgs, 4),
                    "vds": vdd / 2, "id_a": f"{ids:.5g}", "gm_s": f"{gm:.5g}", "gds_s": f"{gds:.5g}",
                    "cgg_f": f"{cgg:.5g}", "vth": f"{vth:.4f}", "gm_id": f"{gm / ids:.4g}",
                    "id_w": f"{ids / WIDTH_UM:.5g}", "gm_gds": f"{gm / gds:.4g}" if gds else "inf",
                    "ft_hz": f"{gm / (2 * 3.141592653589793 * cgg):.4g}" if cgg else "inf",
                })
    return rows


# SWITCH TABLE

def switch_rows(name, corner, folder):
    """On-resistance of an NMOS, a PMOS and a transmission gate, fully driven, against the signal level."""
    vdd, small = corner["vdd"], 0.01
    w, l = SWITCH_WIDTH_UM, SWITCH_LENGTH_UM
    deck = f"""* switch sweep {name}
{header(corner)}
vs s 0 0
vdd vdd 0 {vdd}
vdn dn s {small}
vdp dpp s {small}
vdt dt s {small}
xn dn vdd s 0 sg13_lv_nmos w={w}u l={l}u
xp dpp 0 s vdd sg13_lv_pmos w={w}u l={l}u
xtn dt vdd s 0 sg13_lv_nmos w={w}u l={l}u
xtp dt 0 s vdd sg13_lv_pmos w={w}u l={l}u
.control
dc vs 0 {vdd - small} {STEP_V}
wrdata switch.dat i(vdn) i(vdp) i(vdt)
.endc
.end
"""
    run(deck, folder)
    rows = []
    for signal, i_n, i_p, i_t in read_columns(folder / "switch.dat", [0, 0, 0]):
        resistances = [small / abs(i) if i else float("inf") for i in (i_n, i_p, i_t)]
        rows.append({"corner": name, "signal_v": round(signal, 4), "w_um": w, "l_um": l,
                     "nmos_ohm": f"{resistances[0]:.5g}", "pmos_ohm": f"{resistances[1]:.5g}",
                     "tgate_ohm": f"{resistances[2]:.5g}"})
    return rows


# DELAY TABLE

def delay_rows(name, corner, folder):
    """Delay of an inverter (PMOS twice the NMOS width, minimum length) into a fixed load, input edge 50 ps."""
    vdd = corner["vdd"]
    lines = [f"* inverter delay {name}", header(corner), f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)"]
    cases = []
    for wn in INVERTER_WIDTHS_UM:
        for load in INVERTER_LOADS_FF:
            index = len(cases)
            lines.append(f"xn{index} o{index} in 0 0 sg13_lv_nmos w={wn}u l=0.13u")
            lines.append(f"xp{index} o{index} in vdd vdd sg13_lv_pmos w={2 * wn}u l=0.13u")
            lines.append(f"c{index} o{index} 0 {load}f")
            cases.append((wn, load))
    lines.append(".control\ntran 2p 12n")
    for index in range(len(cases)):
        half = vdd / 2
        lines.append(f"meas tran fall{index} trig v(in) val={half} rise=1 targ v(o{index}) val={half} fall=1")
        lines.append(f"meas tran rise{index} trig v(in) val={half} fall=1 targ v(o{index}) val={half} rise=1")
    lines.append(".endc\n.end\n")
    log = run("\n".join(lines), folder)
    found = {}
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0][:4] in ("fall", "rise"):
            found[words[0]] = float(words[2])
    rows = []
    for index, (wn, load) in enumerate(cases):
        if f"fall{index}" not in found or f"rise{index}" not in found:
            sys.exit(f"tables.py: delay measure {index} failed at {name}")
        rows.append({"corner": name, "wn_um": wn, "wp_um": 2 * wn, "load_ff": load,
                     "fall_ps": f"{found[f'fall{index}'] * 1e12:.4g}", "rise_ps": f"{found[f'rise{index}'] * 1e12:.4g}"})
    return rows


# FLICKER TABLE

def flicker_rows(name, corner, folder):
    """Gate-referred flicker of one weak-inversion device a polarity, as K = S_vg(1 Hz) W L (V2 um2/Hz).

    The device is diode-connected and fed from a noiseless current source, so the gate voltage noise is the
    drain current noise over gm. The white floor is removed from the 1 Hz density with the 10 Hz density."""
    vdd = corner["vdd"]
    w, l = FLICKER_SIZE_UM
    rows = []
    for device in ("nmos", "pmos"):
        if device == "nmos":
            circuit = (f"iref 0 g dc {FLICKER_CURRENT_A} ac 1\n"
                       f"xd g g 0 0 sg13_lv_nmos w={w}u l={l}u")
        else:
            circuit = (f"vdd vdd 0 {vdd}\niref g 0 dc {FLICKER_CURRENT_A} ac 1\n"
                       f"xd g g vdd vdd sg13_lv_pmos w={w}u l={l}u")
        deck = f"""* flicker {device} {name}
{header(corner)}
{circuit}
.control
op
let gm = abs(@n.xd.nsg13_lv_{device}[gm])
let id = abs(@n.xd.nsg13_lv_{device}[ids])
echo gm_s = $&gm
echo id_a = $&id
noise v(g) iref dec 10 1 100
setplot noise1
let density = onoise_spectrum^2
let s1 = density[0]
let s10 = density[10]
let f1 = real(frequency[0])
let f10 = real(frequency[10])
echo frequencies = $&f1 $&f10
echo s1 = $&s1
echo s10 = $&s10
.endc
.end
"""
        log = run(deck, folder)
        found = {}
        for line in log.split("\n"):
            words = line.replace("=", " = ").split()
            if len(words) >= 3 and words[1] == "=" and words[0] in ("gm_s", "id_a", "s1", "s10"):
                found[words[0]] = float(words[2])
        if len(found) != 4 or "frequencies = 1 10" not in log:
            sys.exit(f"tables.py: flicker run of the {device} failed at {name}")
        flicker_1hz = (found["s1"] - found["s10"]) / 0.9
        white = found["s10"] - flicker_1hz / 10
        rows.append({"corner": name, "device": device, "w_um": w, "l_um": l, "id_a": f"{found['id_a']:.5g}",
                     "gm_s": f"{found['gm_s']:.5g}", "gm_id": f"{found['gm_s'] / found['id_a']:.4g}",
                     "k_v2um2": f"{flicker_1hz * w * l:.4g}", "white_v2": f"{white:.4g}"})
    return rows


def read(path):
    """The rows of a table that this script wrote, as strings; a missing or empty table stops the caller."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"{path} is missing; run sizing/tables.py")
    with open(path) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        sys.exit(f"{path} has no rows")
    return rows


def write(path, rows):
    with open(path, "w", newline="") as stream:
        stream.write("# Generated by sizing/tables.py from the kit's ngspice models; do not edit.\n")
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args()
    if not shutil.which("ngspice"):
        sys.exit("tables.py: ngspice is not on PATH")
    args.out.mkdir(parents=True, exist_ok=True)
    gmid, switches, delays, flicker = [], [], [], []
    with tempfile.TemporaryDirectory() as scratch:
        for name, corner in CORNERS.items():
            for kind, collect, rows in (("gmid", gmid_rows, gmid), ("switch", switch_rows, switches), ("delay", delay_rows, delays),
                                        ("flicker", flicker_rows, flicker)):
                folder = Path(scratch, f"{kind}_{name}")
                folder.mkdir()
                rows += collect(name, corner, folder)
    write(args.out / "gmid.csv", gmid)
    write(args.out / "switch.csv", switches)
    write(args.out / "delay.csv", delays)
    write(args.out / "flicker.csv", flicker)
    print(f"wrote {len(gmid)} gm/ID rows, {len(switches)} switch rows, {len(delays)} delay rows and {len(flicker)} flicker rows "
          f"to {args.out}")


if __name__ == "__main__":
    main()
