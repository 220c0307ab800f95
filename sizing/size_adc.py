#!/usr/bin/env python3
"""Derive the device sizes of the SAR cap DAC and the comparator from the sizing tables."""

import argparse
import math
import sys
from pathlib import Path

import tables
from size_frontend import RHIGH_MIN_WIDTH, rhigh_ohms

TABLES = Path(__file__).resolve().parent / "tables"
BOLTZMANN = 1.380649e-23

# CONDITIONS
# Tables exist for typical and slow. Fast (ff, 1.32 V, 70 C) is covered by the typical table at the fast
# corner's temperature and common mode, which gives a lower gm/ID and so a higher noise estimate.
CORNERS = {
    "typical": {"table": "typical", "vdd": 1.2, "temp": 27.0, "cap_area": 1.0},
    "slow": {"table": "slow", "vdd": 1.08, "temp": 0.0, "cap_area": 1.1},
    "fast": {"table": "typical", "vdd": 1.32, "temp": 70.0, "cap_area": 0.9},
}
SPAN = 0.8
BITS = 10
LSB = SPAN / 2 ** BITS
HALF_CYCLE = 0.5e-6
SETTLE_LSB = 0.1                         # residual after a full-scale step
SETTLE_TAUS = math.log(SPAN / (SETTLE_LSB * LSB))

# KIT FIGURES
CAP_AREA = 1.5e-15                       # cap_cmim F/um2 at typical
CAP_PERIMETER = 40e-18                   # F/um, the same at every corner
CAP_MIN_SIDE = 1.14
CAP_MISMATCH = 0.01                      # sigma of a 1 um2 cap_cmim
NMOS_AVT = 3.9e-3                        # V um
SWITCH_MIN_W = 0.3
GRID = 0.05

# TARGETS
KTC_TARGET = 40e-6                       # against 50 uVrms
TOP_WIRE = 40e-15
COMPARATOR_NOISE_TARGET = 0.15e-3        # against 0.25 mVrms, leaves room for the latch
COMPARATOR_OFFSET_TARGET = 12.5e-3       # the smallest pair, see below
NOISE_GAMMA = 1.0
LATCH_DROP = 0.35                        # fall of the integrating node before the NMOS latch conducts
DRIVER_DELAY = 1e-9
REFERENCE_TAU = 10e-9                    # bottom plates hold against the comparator's kick
JUNCTION_PER_UM = 0.5e-15                # drain junction and overlap of a switch, per um of width


def read_table(name):
    rows = tables.read(TABLES / f"{name}.csv")
    for row in rows:
        for key, value in row.items():
            try:
                row[key] = float(value)
            except ValueError:
                pass
    return rows


def up(value, step=GRID):
    return math.ceil(value / step - 1e-9) * step


def interpolate(points, x):
    points = sorted(points)
    if not points[0][0] <= x <= points[-1][0]:
        sys.exit(f"size_adc.py: {x} lies outside the table ({points[0][0]} to {points[-1][0]})")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


# TABLE LOOK-UPS

def switch_ohm_um(switches, corner, kind, low, high):
    """Worst on-resistance times width over a signal range (table devices are 1 um wide)."""
    values = [row[f"{kind}_ohm"] * row["w_um"] for row in switches
              if row["corner"] == corner and low - 1e-9 <= row["signal_v"] <= high + 1e-9]
    if not values:
        sys.exit(f"size_adc.py: no {kind} switch rows at {corner} between {low} and {high} V")
    return max(values)


def nmos(gmid, corner, length, vgs, quantity):
    points = [(row["vgs"], row[quantity]) for row in gmid
              if row["corner"] == corner and row["device"] == "nmos" and abs(row["l_um"] - length) < 1e-6]
    if not points:
        sys.exit(f"size_adc.py: no nmos rows at {corner}, L = {length} um")
    return interpolate(points, vgs)


def gate_cap_per_um(gmid):
    """Gate capacitance of a minimum-length device per um of width, at the slow corner, doubled for overlap and wiring."""
    return 2 * nmos(gmid, "slow", 0.13, 1.08, "cgg_f") / 5.0


def inverter_for(delays, load):
    """The smallest inverter of the delay table that drives the load within the delay budget at the slow corner."""
    sizes = sorted({row["wn_um"] for row in delays if row["corner"] == "slow"})
    for wn in sizes:
        rows = [row for row in delays if row["corner"] == "slow" and row["wn_um"] == wn]
        points = [(row["load_ff"] * 1e-15, max(row["fall_ps"], row["rise_ps"]) * 1e-12) for row in rows]
        if interpolate(points, max(load, points[0][0])) <= DRIVER_DELAY:
            return wn, 2 * wn
    sys.exit(f"size_adc.py: no inverter of the table drives {load * 1e15:.0f} fF within {DRIVER_DELAY * 1e9} ns")


# CAP ARRAY

def unit_cap(side, area_scale=1.0):
    return area_scale * CAP_AREA * side ** 2 + CAP_PERIMETER * 4 * side


def ktc_noise(side, corner, top_parasitic):
    array = 2 ** BITS * unit_cap(side, corner["cap_area"])
    return math.sqrt(BOLTZMANN * (corner["temp"] + 273.15) * (array + top_parasitic)) / array


def size_all():
    gmid, switches, delays = read_table("gmid"), read_table("switch"), read_table("delay")
    slow = CORNERS["slow"]
    vcm = slow["vdd"] / 2
    refn, refp = vcm - SPAN / 2, vcm + SPAN / 2
    rows, figures = [], []

    def device(name, width, length, reason):
        rows.append((name, width, length, reason))

    # comparator input pair first, since its gate loads the top plate
    # The pair's channel charge kicks the floating top plate at each evaluation, and the part of the kick
    # that the bottom-plate switches have not yet absorbed depends on the code. So the pair is the smallest
    # whose offset stays a few percent of the span, and the tail keeps its current density.
    input_length = 0.26
    input_width = up(2 * NMOS_AVT ** 2 / COMPARATOR_OFFSET_TARGET ** 2 / input_length, 0.5)
    offset = math.sqrt(2) * NMOS_AVT / math.sqrt(input_width * input_length)
    pair_gate = nmos(gmid, "slow", input_length, vcm, "cgg_f") / 5.0 * input_width

    # switch resistances at the slow corner
    tgate_signal = switch_ohm_um(switches, "slow", "tgate", refn, refp)
    tgate_vcm = switch_ohm_um(switches, "slow", "tgate", vcm, vcm)
    nmos_refn = switch_ohm_um(switches, "slow", "nmos", refn, refn)
    pmos_refp = switch_ohm_um(switches, "slow", "pmos", refp, refp)

    # unit capacitor: smallest square side that meets kT/C at the fast corner
    side = CAP_MIN_SIDE
    while True:
        array_wcs = 2 ** BITS * unit_cap(side, slow["cap_area"])
        track_each = HALF_CYCLE / SETTLE_TAUS / 3 / array_wcs
        top_width = up(tgate_vcm / track_each, 0.5)
        top_parasitic = TOP_WIRE + pair_gate + 2 * top_width * JUNCTION_PER_UM
        if ktc_noise(side, CORNERS["fast"], top_parasitic) <= KTC_TARGET:
            break
        side = round(side + 0.01, 2)
    unit = unit_cap(side)
    device("XC (unit, 1024 of them)", side, side,
           f"cap_cmim {unit * 1e15:.2f} fF; kT/C {ktc_noise(side, CORNERS['fast'], top_parasitic) * 1e6:.1f} uVrms at fast")
    for name, corner in CORNERS.items():
        figures.append((f"array capacitance {name}", f"{2 ** BITS * unit_cap(side, corner['cap_area']) * 1e12:.3f} pF"))
        figures.append((f"kT/C {name}", f"{ktc_noise(side, corner, top_parasitic) * 1e6:.1f} uVrms"))
    unit_sigma = CAP_MISMATCH / side
    figures.append(("unit mismatch", f"{unit_sigma * 100:.2f} %"))
    figures.append(("MSB step DNL sigma", f"{unit_sigma * math.sqrt(2 ** BITS - 1):.2f} LSB"))
    figures.append(("top-plate parasitic estimate", f"{top_parasitic * 1e15:.0f} fF"))

    # sampling path: mux, bit switches and top switch share the time constant of one half cycle
    mux_width = up(tgate_signal / track_each, 0.5)
    device("XMUXIN, XMUXIP, XMUXCN, XMUXCP", mux_width, 0.13,
           f"mid-rail gate, {tgate_signal / mux_width / 1e3:.1f} kohm at slow, a third of the half-cycle track budget")
    device("XTOPN, XTOPP", top_width, 0.13,
           f"gate at VCM, {tgate_vcm / top_width / 1e3:.1f} kohm at slow, a third of the track budget")
    sample_widths, reference_widths = [], []
    reference_tau = REFERENCE_TAU
    for bit in range(BITS):
        share = 2 ** bit / 2 ** BITS
        width = max(SWITCH_MIN_W, up(tgate_signal / (track_each / share)))
        sample_widths.append(width)
        bit_wcs = 2 ** bit * unit_cap(side, slow["cap_area"])
        p_width = max(SWITCH_MIN_W, up(pmos_refp * bit_wcs / reference_tau))
        n_width = max(SWITCH_MIN_W, up(nmos_refn * bit_wcs / reference_tau))
        reference_widths.append((p_width, n_width))
        device(f"XS{bit}.XSN, XS{bit}.XSP", width, 0.13,
               f"bit gate, R C equal to the array's share ({tgate_signal / width / 1e3:.1f} kohm)")
        device(f"XS{bit}.XRP", p_width, 0.13,
               f"to VREFP, tau {pmos_refp / p_width * bit_wcs * 1e9:.1f} ns against {reference_tau * 1e9:.0f} ns")
        device(f"XS{bit}.XRN", n_width, 0.13,
               f"to VREFN, tau {nmos_refn / n_width * bit_wcs * 1e9:.1f} ns against {reference_tau * 1e9:.0f} ns")
    device("XDSN, XDSP, XDRN", SWITCH_MIN_W, 0.13, "dummy unit, smallest switch")
    sample_path = (tgate_signal / mux_width + track_each + tgate_vcm / top_width) * array_wcs
    figures.append(("track time constant (switches, slow)", f"{sample_path * 1e9:.1f} ns, "
                    f"{HALF_CYCLE / sample_path:.1f} taus in a half cycle, {SETTLE_TAUS:.1f} needed"))

    # drivers, all from the delay table
    cgate = gate_cap_per_um(gmid)
    loads = {
        "sample gates (sn, sp)": sum(sample_widths) * cgate + 10e-15,
        "reference enables (refer, renb)": BITS * 1.5 * cgate + 10e-15,
        "top gate (topn, topp)": top_width * cgate + 5e-15,
        "mux gates (muxn, muxp)": 2 * mux_width * cgate + 5e-15,
        "bit gates (gate_p, gate_n)": max(max(pair) for pair in reference_widths) * cgate + 2e-15,
    }
    for name, load in loads.items():
        wn, wp = inverter_for(delays, load)
        device(f"driver of {name}", f"{wn}/{wp}", 0.13, f"{load * 1e15:.0f} fF within {DRIVER_DELAY * 1e9:.0f} ns at slow")

    # comparator
    device("XM1, XM2", input_width, input_length, f"pair, offset sigma {offset * 1e3:.1f} mV (removed by the zero conversion)")
    fast = CORNERS["fast"]
    vgs = fast["vdd"] / 2 - 0.1
    gm_id = nmos(gmid, fast["table"], input_length, vgs, "gm_id")
    capacitance = 4 * BOLTZMANN * (fast["temp"] + 273.15) * NOISE_GAMMA / (gm_id * LATCH_DROP * COMPARATOR_NOISE_TARGET ** 2)
    area = fast["cap_area"] * CAP_AREA
    cap_side = up((math.sqrt(16 * CAP_PERIMETER ** 2 + 4 * area * capacitance) - 4 * CAP_PERIMETER) / (2 * area), 0.5)
    for name, corner in CORNERS.items():
        vgs = corner["vdd"] / 2 - 0.1
        ratio = nmos(gmid, corner["table"], input_length, vgs, "gm_id")
        integrating = unit_cap(cap_side, corner["cap_area"])
        sigma = math.sqrt(4 * BOLTZMANN * (corner["temp"] + 273.15) * NOISE_GAMMA / (ratio * integrating * LATCH_DROP))
        figures.append((f"comparator noise estimate {name}", f"{sigma * 1e3:.3f} mVrms (gm/ID {ratio:.1f})"))
    figures.append(("comparator offset sigma", f"{offset * 1e3:.1f} mV"))
    integrating = unit_cap(cap_side)
    device("XCP, XCN", cap_side, cap_side,
           f"cap_cmim integrating load, {integrating * 1e15:.0f} fF for {COMPARATOR_NOISE_TARGET * 1e3} mVrms at fast")
    # Latch, tail and isolating inverters at 0.26 um: with minimum lengths ngspice's Newton step diverged more
    # often at the end of a decision (design notes)
    device("XMT", round(2.0 * input_width / 5.0, 2), 0.26,
           "tail, keeps the pair's current density, so gm/ID near 30 at the start and 5 to 30 ns of integration")
    device("XM3, XM4", 2.0, 0.26, "NMOS latch, decision within 100 ns at slow")
    # No cross-coupled PMOS: the losing side's PMOS turned on with its drain near VDD, where ngspice's Newton step
    # diverged in PSP 103.6 (design notes); always-on long PMOS restore the losing node instead
    device("XK1, XK2", 0.15, 4.0, "always-on restore of the losing node, about 1.4 uA at typical, within 30 ns")
    # Source degeneration of the NMOS latch: above the knee current n kT/q / R the resistor, not the weak-inversion
    # exponential, sets the pair's current, so one long transient step can no longer multiply it a hundredfold. The
    # length is the one that the proxy deck ran without a stop at the channel's step settings; 11 um (36 kohm)
    # stopped more often and 73.6 um (240 kohm) stopped the typical channel on a reset edge (design notes).
    length = 36.8
    resistance = rhigh_ohms(length)
    knee = 1.3 * BOLTZMANN * 273.15 / 1.602176634e-19 / resistance
    device("XRS3, XRS4", RHIGH_MIN_WIDTH, length,
           f"rhigh {resistance / 1e3:.0f} kohm under the NMOS latch: current set by the resistor above "
           f"{knee * 1e6:.2f} uA at 0 C, winning node near 0.17 V against the restore current")
    device("XR1 to XR4", 1.0, 0.13, f"reset of {integrating * 1e15:.0f} fF within a few ns")
    device("XCK2N, XCK2P", "2/4", 0.13, "clock to tail and resets, held stiff while the latch swings under it")
    device("XI1, XI2", "0.5/1", 0.26, "first isolating inverters, smallest, at the latch's length")
    device("XCK1, XI3, XI4, XO1, XO2", "0.5/1", 0.13, "smallest inverter of the delay table")
    device("XHN, XHP, XDN, XDP", "0.5/0.5", 0.13, "hold gates into one inverter gate and 2 fF, well under a ns")
    return rows, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    rows, figures = size_all()
    print(f"{'device':40} {'W um':>8} {'L um':>6}  reason")
    for name, width, length, reason in rows:
        shown = width if isinstance(width, str) else f"{width:.2f}"
        print(f"{name:40} {shown:>8} {length:6.2f}  {reason}")
    print()
    for name, value in figures:
        print(f"{name:40} {value}")


if __name__ == "__main__":
    main()
