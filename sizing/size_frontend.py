#!/usr/bin/env python3
"""Derive every device size of the front end (tia_core, bias, chop_clkgen, baseline_dac) from the gm/ID, switch,
delay and flicker tables, print them with their reasons, and with --check compare them with the netlists in analog/."""

import argparse
import math
import re
import sys
from pathlib import Path

import tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "sizing" / "tables"
ANALOG = ROOT / "analog"

# KIT FIGURES
RHIGH_SHEET = 1360.0        # ohm/sq, typical
RHIGH_WIDTH_LOSS = 0.08     # um, the model's effective width is w - 0.08 um
RHIGH_END = 80.0            # ohm um, contact resistance of each end, divided by w
RHIGH_MIN_WIDTH = 0.5       # um
CMIM_AREA = 1.5             # fF/um2
CMIM_EDGE = 0.04            # fF/um
MOS_Z1, MOS_Z2, MOS_WMIN = 0.34, 0.38, 0.15    # um, the kit's diffusion lengths
BOLTZMANN = 1.380649e-23

# OPERATING POINT
VDD_SLOW = 1.08
VCM_SLOW = VDD_SLOW / 2
IB_OTA = 100e-9             # sunk by the bias block; tail copy of it
I_SECOND = 1e-6             # second stage
GBW_TARGET = 65e3           # Hz, low end of 50 to 100 kHz
RF_NOMINAL = 7.5e6
G_PORE = 20e-9
C_INPUT = 10e-12 + 4e-12 + 0.5e-12   # membrane, Cf, OTA input
BAND = (10.0, 2000.0)
F_CHOP = 100e3


def read_table(folder, name):
    return tables.read(folder / name)


class GmId:
    """gm/ID curves of the 5 um wide test devices, by corner, device and length."""

    def __init__(self, rows):
        self.curves = {}
        for row in rows:
            key = (row["corner"], row["device"], float(row["l_um"]))
            self.curves.setdefault(key, []).append(
                (float(row["vgs"]), float(row["gm_id"]), float(row["id_w"]), float(row["cgg_f"]) / float(row["w_um"])))
        for key, curve in self.curves.items():
            curve.sort()
            currents = [point[2] for point in curve]
            if max(currents) < 10 * min(currents):
                sys.exit(f"size_frontend.py: the {key[1]} curve at {key[0]}, L = {key[2]} um does not move with Vgs; "
                         "regenerate the tables with sizing/tables.py")

    def at_density(self, corner, device, length, current_per_um):
        """(Vgs, gm/ID, gate capacitance per um of width) where the drain current per um of width is given."""
        curve = self.curves[(corner, device, length)]
        for low, high in zip(curve, curve[1:]):
            if low[2] <= current_per_um <= high[2]:
                share = math.log(current_per_um / low[2]) / math.log(high[2] / low[2])
                return tuple(a + share * (b - a) for a, b in zip((low[0], low[1], low[3]), (high[0], high[1], high[3])))
        sys.exit(f"size_frontend.py: {current_per_um:.3g} A/um is outside the {device} table at {corner}, L = {length} um")


class Flicker:
    """Gate-referred flicker at 1 Hz of one weak-inversion device, V2 um2/Hz, by corner and polarity."""

    def __init__(self, rows):
        self.k = {(row["corner"], row["device"]): float(row["k_v2um2"]) for row in rows}

    def __call__(self, device, corner="typical"):
        if (corner, device) not in self.k:
            sys.exit(f"size_frontend.py: no {device} flicker row at {corner}; regenerate the tables with sizing/tables.py")
        return self.k[(corner, device)]


class Switches:
    def __init__(self, rows):
        self.rows = [(row["corner"], float(row["signal_v"]), {kind: float(row[f"{kind}_ohm"]) for kind in ("nmos", "pmos", "tgate")},
                      float(row["w_um"])) for row in rows]

    def ohm_um(self, corner, signal, kind):
        """Resistance times width (ohm um) of a fully driven 0.13 um switch at a signal level."""
        best = min((abs(level - signal), value[kind] * width) for name, level, value, width in self.rows if name == corner)
        return best[1]


class Delays:
    def __init__(self, rows):
        self.rows = rows

    def stage(self, corner, wn, load):
        for row in self.rows:
            if row["corner"] == corner and float(row["wn_um"]) == wn and float(row["load_ff"]) == load:
                return (float(row["fall_ps"]) + float(row["rise_ps"])) / 2
        sys.exit(f"size_frontend.py: no delay row for {wn} um into {load} fF at {corner}")


def junctions(w, ng=1):
    """as, ad, ps, pd (um2, um) by the kit's own rule for ng fingers."""
    finger = max(w / ng, MOS_WMIN)
    if ng % 2:
        area = finger * (MOS_Z1 + (ng - 1) / 2 * MOS_Z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + MOS_Z1 + (ng - 1) / 2 * MOS_Z2)
        return area, area, perimeter, perimeter
    return (finger * (2 * MOS_Z1 + max(0, (ng - 2) / 2) * MOS_Z2), finger * MOS_Z2 / 2 * ng,
            2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * MOS_Z1 + max(ng - 2, 0) / 2 * MOS_Z2), (finger + MOS_Z2) * ng)


def rhigh_length(ohms, width=RHIGH_MIN_WIDTH):
    return round((ohms - 2 * RHIGH_END / width) * (width - RHIGH_WIDTH_LOSS) / RHIGH_SHEET, 2)


def rhigh_ohms(length, width=RHIGH_MIN_WIDTH):
    """The inverse of rhigh_length: the typical resistance of a drawn rhigh."""
    return RHIGH_SHEET * length / (width - RHIGH_WIDTH_LOSS) + 2 * RHIGH_END / width


def cmim_side(farads):
    femto = farads * 1e15
    return round((-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * femto)) / (2 * CMIM_AREA), 2)


def flicker_current(k_gate, area_each, devices, gain=1.0):
    """Input current noise (A rms) over the band from the flicker of `devices` gates of `area_each` um2, seen through
    the admittance of the summing node, with a gm ratio `gain` from the device to the pair."""
    spectrum = devices * k_gate / area_each * gain ** 2
    conductance = 1 / RF_NOMINAL + G_PORE
    low, high = BAND
    power = spectrum * (conductance ** 2 * math.log(high / low) + (2 * math.pi * C_INPUT) ** 2 * (high ** 2 - low ** 2) / 2)
    return math.sqrt(power)


# DERIVATION

def derive(gmid, switches, delays, flicker):
    """[(cell, instance pattern, device, w, l, ng, reason)] and notes."""
    sizes, notes = [], []

    def add(cell, pattern, device, w, l, ng, reason):
        sizes.append((cell, pattern, device, w if w is None else round(w, 4), l, ng, reason))

    # input pair: 50 nA a side in two 5/5 um devices
    side_current = IB_OTA / 2
    vgs, gm_id_slow, cgg = gmid.at_density("slow", "pmos", 5.0, side_current / 10)
    _, gm_id_typ, _ = gmid.at_density("typical", "pmos", 5.0, side_current / 10)
    headroom = VDD_SLOW - VCM_SLOW - vgs
    if gm_id_slow < 25 or headroom < 0.12:
        sys.exit("size_frontend.py: the input pair is not in deep weak inversion with tail headroom at the slow corner")
    pair_noise = flicker_current(flicker("pmos"), 50, 2)
    gm1 = gm_id_typ * side_current
    add("tia_core", r"xm[12][ab]", "pmos", 5, 5, 1,
        f"gm/ID {gm_id_slow:.0f} at ss (Vgs {vgs:.2f} V, {headroom:.2f} V left for the tail); 50 um2 a side: "
        f"{pair_noise * 1e12:.1f} pArms of flicker")
    cx = cgg * 10
    notes.append(f"input pair gate capacitance {cx * 1e15:.0f} fF a side at ss; CH1 term "
                 f"{math.sqrt(8 * BOLTZMANN * 300 * F_CHOP * (cx + 20e-15) * (BAND[1] - BAND[0])) * 1e12:.2f} pArms")

    # tail and bias diode: 20 nA a 2/5 um finger
    vgs_tail, gm_id_tail, _ = gmid.at_density("slow", "pmos", 5.0, 20e-9 / 2)
    add("tia_core", r"xmb|xm5a", "pmos", 10, 5, 5,
        f"five 2/5 um fingers at 20 nA, gm/ID {gm_id_tail:.0f} at ss: saturated within {headroom:.2f} V")
    fingers = round(I_SECOND / IB_OTA)
    add("tia_core", r"xm7[a-j]", "pmos", 10, 5, 5, f"{fingers} copies of the bias diode, {I_SECOND * 1e6:.0f} uA")
    add("tia_core", r"xmpb", "pmos", 4, 5, 2, "two bias fingers, 40 nA for the cascode bias")

    # load: four 0.15/10 um in series, read as one 0.15/40 um device
    stack = 4
    vgs_load, gm_id_load, _ = gmid.at_density("slow", "nmos", 10.0, side_current * stack / 0.15)
    _, gm_id_load_typ, _ = gmid.at_density("typical", "nmos", 10.0, side_current * stack / 0.15)
    load_noise = flicker_current(flicker("nmos"), 0.15 * 10 * stack, 2, gm_id_load_typ / gm_id_typ)
    add("tia_core", r"xm[34][a-d]|xmr[a-d]", "nmos", 0.15, 10, 1,
        f"L 40 um at 50 nA, gm/ID {gm_id_load_typ:.0f} at typical, Vgs {vgs_load:.2f} V at ss: "
        f"{load_noise * 1e12:.2f} pArms of flicker against {pair_noise * 1e12:.2f} from the pair")
    add("tia_core", r"xmc[34]", "nmos", 0.5, 10, 1, "cascode, 50 nA")
    add("tia_core", r"xmcb", "nmos", 5, 10, 1, "ten times the cascode's width: e1 and e2 sit about 3 UT below gl")
    add("tia_core", r"xm6[a-d]", "nmos", round(0.15 * 20, 3), 10, 20,
        f"{round(I_SECOND / side_current)} load fingers at {I_SECOND * 1e6:.0f} uA, so x equals gl")
    add("tia_core", r"xm9[a-d]", "nmos", round(0.15 * 19, 3), 10, 19,
        "gate structure of xm6 on gl, drain on VDD; 19 fingers with the load gates null the chopped offset at typical "
        "(tia_offset)")

    # compensation
    cc = gm1 / (2 * math.pi * GBW_TARGET)
    side = cmim_side(cc)
    add("tia_core", r"xcc", "cap_cmim", side, side, 1, f"{cc * 1e12:.2f} pF: GBW {GBW_TARGET / 1e3:.0f} kHz with gm1 {gm1 * 1e6:.2f} uS at typical")
    add("tia_core", r"xrz", "rhigh", RHIGH_MIN_WIDTH, rhigh_length(1.3e6), 1, "1.3 Mohm nulling resistor, zero near twice the crossover")

    # chopper and tap switches at mid-rail, slow corner
    tgate = switches.ohm_um("slow", VCM_SLOW, "tgate")
    w_ch1 = 0.3
    if tgate / w_ch1 > 0.5e6:
        sys.exit("size_frontend.py: CH1 exceeds 0.5 Mohm at the slow corner")
    add("tia_core", r"xch1[np][1-4]", "mos", w_ch1, 0.13, 1,
        f"{tgate / w_ch1 / 1e3:.0f} kohm a gate at VCM at ss (limit 500 kohm)")
    nmos_low = switches.ohm_um("slow", vgs_load, "nmos")
    add("tia_core", r"xch[23][a-d]", "nmos", 2, 0.13, 1,
        f"{nmos_low / 2 / 1e3:.0f} kohm at {vgs_load:.2f} V at ss; they carry the 50 nA branch currents near threshold")
    add("tia_core", r"xtap[np][0-7]", "mos", 0.3, 0.13, 1,
        f"{tgate / 0.3 / 1e3:.0f} kohm at VCM at ss, in series with 6 Mohm or more; small for its gate leakage into IN")

    # feedback
    add("tia_core", r"xrf\d+", "rhigh", RHIGH_MIN_WIDTH, rhigh_length(6e6 / 7), 1,
        "6/7 Mohm segment at 1360 ohm/sq: seven to tap 0, Rf = 6/7 (7 + TRIM) Mohm")
    side = cmim_side(4e-12)
    add("tia_core", r"xcf", "cap_cmim", side, side, 1, "4 pF, Rf Cf near 30 us")

    # bias block
    vgs_ref, gm_id_ref, _ = gmid.at_density("typical", "nmos", 10.0, 100e-9 / 2)
    vgs_ref_slow, _, _ = gmid.at_density("slow", "nmos", 10.0, 100e-9 / 2)
    vgs_casc_slow, _, _ = gmid.at_density("slow", "nmos", 2.0, 100e-9 / 2)
    add("bias", r"xmn0[ab]", "nmos", 10, 10, 5,
        f"2/10 um fingers at 100 nA, gm/ID {gm_id_ref:.0f} at typical; ten fingers take IBIAS")
    add("bias", r"xmn1", "nmos", 2, 10, 1, "one finger, 100 nA for the OTA")
    add("bias", r"xmn2", "nmos", 4, 10, 2, "two fingers, 200 nA for the DAC reference")
    add("bias", r"xmc0[ab]", "nmos", 10, 2, 5,
        f"2/2 um cascode fingers; IBIAS sits near {vgs_ref_slow + vgs_casc_slow + 0.1:.2f} V at ss with body effect")
    add("bias", r"xmc1", "nmos", 2, 2, 1, "one cascode finger")
    add("bias", r"xmc2", "nmos", 4, 2, 2, "two cascode fingers")
    stack_p = 4
    vgs_p, gm_id_p, _ = gmid.at_density("slow", "pmos", 10.0, 5e-9 * stack_p / 2)
    copy_area = 4 * 2 * 10 * stack_p
    copy_noise = math.sqrt(flicker("pmos") / copy_area * math.log(BAND[1] / BAND[0])) * gm_id_p * 15e-9
    shot_noise = math.sqrt(2 * 1.602e-19 * 20e-9 * (BAND[1] - BAND[0])) * 15 / 20
    add("bias", r"xmp3[a-d]", "pmos", 80, 10, 40,
        f"40 fingers of 2/10 um, four in series, 5 nA a finger: Vsg {vgs_p:.2f} V at ss")
    add("bias", r"xmp4[a-d]", "pmos", 8, 10, 4,
        f"four fingers of the diode's stack, 20 nA into the DAC; {copy_area} um2 of gate: "
        f"{copy_noise * 1e12:.1f} pArms of flicker and {shot_noise * 1e12:.1f} pArms of shot noise at code 30")

    # baseline DAC
    # a unit is four 1.3/20 um in series; the table's 10 um devices at the same W/L give its Vgs
    unit_w, unit_l, unit_n = 1.3, 20, 4
    density = 0.5e-9 * unit_n * unit_l / 10 / unit_w
    vgs_unit_typ, gm_id_unit, _ = gmid.at_density("typical", "nmos", 10.0, density)
    vgs_unit_slow, _, _ = gmid.at_density("slow", "nmos", 10.0, density)
    for bit in range(6):
        fingers = 2 ** bit
        add("baseline_dac", rf"xu{bit}[a-d]", "nmos", round(unit_w * fingers, 4), unit_l, fingers,
            f"bit {bit}, {fingers} unit finger{'s' if fingers > 1 else ''}; a unit is {unit_n} in series, {unit_w * unit_l * unit_n:.0f} um2, 0.5 nA at "
            f"Vgs {vgs_unit_typ:.2f} V typical, {vgs_unit_slow:.2f} V ss, gm/ID {gm_id_unit:.0f}")
    add("baseline_dac", r"xr[1-4]", "nmos", round(40 * unit_w, 3), unit_l, 40, "40 unit fingers, the 20 nA reference")
    add("baseline_dac", r"xmcr", "nmos", 10, 2, 20, "reference cascode, 20 fingers of 0.5/2 um")
    add("baseline_dac", r"xmf[1-7]", "nmos", 0.15, 10, 1, "follower, seven in series: IREF above VCM at typical and slow")
    add("baseline_dac", r"xrg", "rhigh", RHIGH_MIN_WIDTH, rhigh_length(2e6), 1, "2 Mohm follower bias")
    side = cmim_side(12e-12)
    add("baseline_dac", r"xca", "cap_cmim", side, side, 1, "12 pF, the reference loop's dominant pole against the gate line")
    steer = switches.ohm_um("slow", VCM_SLOW, "nmos") / 0.3
    add("baseline_dac", r"xs(in|dump)[0-5]", "nmos", 0.3, 0.13, 1, f"{steer / 1e3:.0f} kohm at VCM at ss: 16 nA drops {16e-9 * steer * 1e3:.1f} mV")

    # chopper clock generator
    stage_typ, stage_slow = delays.stage("typical", 0.5, 200), delays.stage("slow", 0.5, 200)
    reason = (f"a 0.5/1 um stage into 200 fF takes {stage_typ:.0f} ps typical, {stage_slow:.0f} ps slow")
    add("chop_clkgen", r"xn(in|d[12][ab]|b[12])|xnnor[12][ab]", "nmos", 0.5, 0.13, 1, reason)
    add("chop_clkgen", r"xp(in|d[12][ab]|b[12])", "pmos", 1, 0.13, 1, reason)
    add("chop_clkgen", r"xpnor[12][ab]", "pmos", 2, 0.13, 1, "series pull-up of the NOR, twice the inverter's width")
    add("chop_clkgen", r"xcd[12][ab]", "cap_cmim", cmim_side(200e-15), cmim_side(200e-15), 1,
        f"200 fF: dead time near {2 * stage_typ / 1e3:.1f} ns typical and {2 * stage_slow / 1e3:.1f} ns slow")
    drive = delays.stage("typical", 1.0, 50)
    add("chop_clkgen", r"xno[12]b?", "nmos", 1, 0.13, 1, f"1/2 um drivers: {drive:.0f} ps into 50 fF at typical")
    add("chop_clkgen", r"xpo[12]b?", "pmos", 2, 0.13, 1, f"1/2 um drivers: {drive:.0f} ps into 50 fF at typical")
    notes.append(f"pair flicker {pair_noise * 1e12:.2f} pArms, load flicker {load_noise * 1e12:.2f} pArms, "
                 f"Rf thermal {math.sqrt(4 * BOLTZMANN * 343 / RF_NOMINAL * (BAND[1] - BAND[0])) * 1e12:.2f} pArms at 70 C")
    return sizes, notes


# NETLIST CHECK

def netlist_devices():
    """{cell: {instance: (model, parameters)}} of the front end's files."""
    found = {}
    for name in ("tia_core", "bias", "chop_clkgen", "baseline_dac"):
        cell = None
        for line in (ANALOG / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                found[cell] = {}
            elif words[0][0] in "xX" and cell:
                values = dict(word.split("=", 1) for word in words if "=" in word)
                model = [word for word in words if "=" not in word][-1]
                found[cell][words[0]] = (model, values)
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def check(sizes):
    devices = netlist_devices()
    problems, covered = [], set()
    for cell, pattern, device, w, l, ng, _ in sizes:
        hits = [name for name in devices.get(cell, {}) if re.fullmatch(pattern, name)]
        if not hits:
            problems.append(f"{cell}: no instance matches {pattern}")
        for name in hits:
            covered.add((cell, name))
            model, values = devices[cell][name]
            if model.startswith("sg13_lv"):
                for key in ("as", "ad", "ps", "pd"):
                    if key not in values:
                        problems.append(f"{cell}.{name} has no {key}")
                width = number(values["w"]) * 1e6
                fingers = int(values.get("ng", 1))
                if w is not None and (abs(width - w) > 1e-3 or fingers != ng):
                    problems.append(f"{cell}.{name}: w={width:g} ng={fingers}, the sizing says w={w:g} ng={ng}")
                if abs(number(values["l"]) * 1e6 - l) > 1e-3:
                    problems.append(f"{cell}.{name}: l={number(values['l']) * 1e6:g}, the sizing says {l:g}")
                expected = junctions(width, fingers)
                for key, value in zip(("as", "ad", "ps", "pd"), expected):
                    scale = 1e12 if key in ("as", "ad") else 1e6
                    if key in values and abs(number(values[key]) * scale - value) > 1e-3 * max(1, value):
                        problems.append(f"{cell}.{name}: {key} differs from the kit's rule ({value:.4g})")
            elif model in ("rhigh", "cap_cmim"):
                if abs(number(values["l"]) * 1e6 - l) > 1e-2 or abs(number(values["w"]) * 1e6 - w) > 1e-2:
                    problems.append(f"{cell}.{name}: w={values['w']} l={values['l']}, the sizing says w={w}u l={l}u")
                if model == "cap_cmim" and values.get("mm_ok") != "1":
                    problems.append(f"{cell}.{name} lacks mm_ok=1")
    for cell, instances in devices.items():
        for name, (model, _) in instances.items():
            if model.startswith(("sg13_lv", "rhigh", "cap_cmim")) and (cell, name) not in covered:
                problems.append(f"{cell}.{name} ({model}) has no sizing row")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of gmid.csv, switch.csv and delay.csv")
    parser.add_argument("--check", action="store_true", help="compare the sizes with analog/*.spice and fail on a difference")
    args = parser.parse_args()
    tables = [read_table(args.tables, name) for name in ("gmid.csv", "switch.csv", "delay.csv", "flicker.csv")]
    sizes, notes = derive(GmId(tables[0]), Switches(tables[1]), Delays(tables[2]), Flicker(tables[3]))
    print(f"{'cell':18} {'devices':28} {'type':9} {'W um':>7} {'L um':>7} {'ng':>3}  reason")
    for cell, pattern, device, w, l, ng, reason in sizes:
        print(f"{cell:18} {pattern:28} {device:9} {'' if w is None else w:>7} {l:>7} {'' if ng is None else ng:>3}  {reason}")
    for note in notes:
        print("note:", note)
    if args.check:
        problems = check(sizes)
        for problem in problems:
            print("mismatch:", problem)
        if problems:
            sys.exit(1)
        print("netlists agree with the sizing")


if __name__ == "__main__":
    main()
