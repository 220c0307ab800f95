#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "tia_core.spice"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
TEXT = 25

# PITCHES
TRACK = 0.6          # Metal3 track and Metal4 trunk pitch
STUB = 0.26          # Metal2 stub width
WIRE = 0.3           # Metal3 track and Metal4 trunk width
DEVICE_GAP = 1.0
RESISTOR_PITCH = 1.4
SPLIT_LENGTH = 300.0  # longer resistors are drawn as two equal segments in series
CLOCK_CLEARANCE = 2.0  # Metal4 trunks to the P1B and P2B tracks of the PMOS switches

# Gate contacts sit below every transistor, 0.24 um under the source and drain metal.
GATE_CONT = (-0.46, -0.30)
GATE_METAL = (-0.52, -0.24)
GATE_POLY = (-0.53, -0.23)
TAP_ACTIV = (0.6, 0.9)   # above the device's diffusion


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# SCHEMATIC
def read_schematic():
    text = SCHEMATIC.read_text().replace("\n+", " ")
    ports, devices, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "tia_core":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            values = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices[words[0].lower()] = {"nets": nodes[:-1], "model": nodes[-1], **values}
    return ports, devices


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


# KIT PCELLS
PCELL_RUNNER = r"""
import json, os, sys
base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
import klayout.db as db
import sg13g2_pycell_lib
library = db.Library.library_by_name("SG13_dev")
for name, pcell, params, path in json.loads(sys.argv[1]):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.add_pcell_variant(library, library.layout().pcell_declaration(pcell).id(), params)
    top.insert(db.CellInstArray(variant, db.Trans()))
    layout.flatten(top.cell_index(), -1, True)
    layout.write(path)
"""


def make_pcells(variants, folder):
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [[name, pcell, params, str(folder / f"{name}.gds")] for name, (pcell, params) in variants.items()]
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, "-c", PCELL_RUNNER, json.dumps(jobs)], check=True)
    cells = {}
    for name, _, _, path in jobs:
        cell = gdstk.read_gds(path).cells[0]
        cell.name = name
        cells[name] = cell
    return cells


def shapes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


class Mos:
    def __init__(self, cell):
        self.cell = cell
        activ = shapes(cell, ACTIV)
        self.width = max(a[2] for a in activ)
        self.height = max(a[3] for a in activ)
        self.strips = sorted({round((m[0] + m[2]) / 2, 3) for m in shapes(cell, METAL1)})
        self.gates = sorted({(g[0], g[2], g[1]) for g in shapes(cell, GATPOLY)})


class Resistor:
    def __init__(self, cell):
        self.cell = cell
        pads = shapes(cell, METAL1)
        self.ends = [((p[0] + p[2]) / 2, (p[1] + p[3]) / 2) for p in pads]
        self.ends.sort(key=lambda end: end[1])


class Capacitor:
    def __init__(self, cell):
        self.cell = cell
        self.mim = shapes(cell, MIM)[0]
        self.plate = shapes(cell, METAL5)[0]
        self.top = shapes(cell, TOPMETAL1)[0]


# ROUTING
class Pin:
    def __init__(self, net, x, y, channel, on_metal1=True):
        self.net, self.x, self.y, self.channel, self.on_metal1 = net, x, y, channel, on_metal1


class Channel:
    """Metal3 tracks beside a row, one net to a track piece; Metal2 stubs reach them from the pins."""

    def __init__(self, name):
        self.name, self.pins, self.tracks, self.spans, self.y = name, [], {}, {}, None
        self.guard = None  # (net, x0, x1) on the first track

    def height(self):
        return TRACK * (max(self.tracks.values(), default=-1) + 2)

    def track_y(self, net):
        return self.y + TRACK * (self.tracks[net] + 1)


class Block:
    """A row of placed devices, or the resistor array, with the channels that its pins reach."""

    def __init__(self, name, kind):
        self.name, self.kind = name, kind
        self.cell = gdstk.Cell(name)
        self.pins, self.stacks = [], []
        self.below = Channel(f"{name}.below")
        self.above = Channel(f"{name}.above")
        self.y = None
        self.bottom, self.top = 0.0, 0.0


def place_trunks(blocks, level, obstacles):
    """One Metal4 trunk for each net that reaches several channels, as near its pins' median as the others allow."""
    reach, xs = defaultdict(set), defaultdict(list)
    for block in blocks:
        for pin in block.pins:
            reach[pin.net].add(level[pin.channel.name])
            xs[pin.net].append(pin.x)
    placed, trunks = [], {}
    shared = [net for net in reach if len(reach[net]) > 1]
    for net in sorted(shared, key=lambda net: (min(reach[net]) - max(reach[net]), net)):
        low, high = min(reach[net]), max(reach[net])
        around = sorted(xs[net])[len(xs[net]) // 2]
        for step in range(2000):
            x = snap(around + TRACK * ((step + 1) // 2) * (1 if step % 2 else -1))
            if x < 1.0:
                continue
            clash = any(abs(x - other) < TRACK and low <= top and bottom <= high for other, bottom, top in placed)
            clash = clash or any(x0 - TRACK < x < x1 + TRACK and low <= where <= high for x0, x1, where in obstacles)
            if not clash:
                break
        placed.append((x, low, high))
        trunks[net] = x
    return trunks


def pack_tracks(channel, trunks):
    spans = defaultdict(list)
    for pin in channel.pins:
        spans[pin.net].append(pin.x)
    if channel.guard:
        guard, x0, x1 = channel.guard
        spans[guard] += [x0, x1]
    for net, xs in spans.items():
        if net in trunks:
            xs.append(trunks[net])
    order = sorted(spans, key=lambda net: min(spans[net]))
    ends = []
    if channel.guard:
        order.remove(guard)
        channel.tracks[guard] = 0
        ends.append(max(spans[guard]))
    for net in order:
        start, stop = min(spans[net]), max(spans[net])
        for index, end in enumerate(ends):
            if end + 1.0 < start:
                ends[index] = stop
                channel.tracks[net] = index
                break
        else:
            channel.tracks[net] = len(ends)
            ends.append(stop)
    channel.spans = spans


def via_stack(cell, x, y, low, high):
    """Vias from Metal(low) to Metal(high) at one point, with pads on the metals between."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high):
        square(cell, vias[level - 1], x, y, 0.19)
    for level in range(low + 1, high):
        square(cell, metals[level - 1], x, y, 0.4)


# DEVICES IN ROWS
def place_mos(block, mos, x, nets, gate):
    cell = block.cell
    cell.add(gdstk.Reference(mos.cell, (x, 0)))
    for strip, net in zip(mos.strips, nets):
        cx, cy = x + strip, max(mos.height, 0.3) - 0.15
        square(cell, METAL1, cx, cy, 0.3)
        block.pins.append(Pin(net, cx, cy, block.above))
    centres = [x + (g[0] + g[1]) / 2 for g in mos.gates]
    for g in mos.gates:
        box(cell, GATPOLY, x + g[0], GATE_POLY[0], x + g[1], g[2])
    left = min(x + mos.gates[0][0], centres[0] - 0.15)
    right = max(x + mos.gates[-1][1], centres[-1] + 0.15)
    box(cell, GATPOLY, left, GATE_POLY[0], right, GATE_POLY[1])
    for cx in centres:
        square(cell, CONT, cx, sum(GATE_CONT) / 2, 0.16)
    box(cell, METAL1, centres[0] - 0.17, GATE_METAL[0], centres[-1] + 0.17, GATE_METAL[1])
    block.pins.append(Pin(gate, centres[len(centres) // 2], sum(GATE_METAL) / 2, block.below))


def tap_strip(block, x0, x1, height, net):
    cell = block.cell
    y0, y1 = height + TAP_ACTIV[0], height + TAP_ACTIV[1]
    box(cell, ACTIV, x0, y0, x1, y1)
    if block.kind == "n":
        box(cell, PSD, x0 - 0.15, y0 - 0.15, x1 + 0.15, y1 + 0.15)
    box(cell, METAL1, x0, y0 + 0.07, x1, y1 - 0.07)
    x = x0 + 0.07
    while x + 0.16 <= x1 - 0.07:
        square(cell, CONT, x + 0.08, (y0 + y1) / 2, 0.16)
        x += 1.0
    pin_x = x1 - 0.15
    square(cell, METAL1, pin_x, (y0 + y1) / 2, 0.3)
    block.pins.append(Pin(net, pin_x, (y0 + y1) / 2, block.above))


def build_row(name, kind, groups, devices, mos_of, start, tap):
    """groups: lists of (instance, flip), flip putting the drain on the first strip."""
    block = Block(name, kind)
    start = snap(start)
    x, height, spans = start, 0.0, []
    for group in groups:
        first = x
        for instance, flip in group:
            device = devices[instance]
            mos = mos_of(device)
            drain, gate, source = device["nets"][:3]
            if "dummy" in device:
                drain = gate = source = device["dummy"]
            pair = (drain, source) if flip else (source, drain)
            nets = [pair[index % 2] for index in range(len(mos.strips))]
            place_mos(block, mos, x, nets, gate)
            height = max(height, mos.height)
            x = snap(x + mos.width + DEVICE_GAP)
        spans.append((first, x - DEVICE_GAP))
    end = x - DEVICE_GAP
    tap_strip(block, start - 0.3, end + 1.2, height, tap)
    block.spans, block.height = spans, height
    block.bottom, block.top = GATE_POLY[0] - 0.3, height + TAP_ACTIV[1] + 0.4
    if kind == "p":
        box(block.cell, NWELL, start - 0.9, -0.75, end + 1.7, height + TAP_ACTIV[1] + 0.45)
        block.bottom, block.top = -1.05, height + TAP_ACTIV[1] + 0.75
    return block


def group_width(devices, mos_of, group):
    return sum(mos_of(devices[instance]).width + DEVICE_GAP for instance, _ in group) - DEVICE_GAP


# FLOOR PLAN
def main(out):
    ports, devices = read_schematic()
    variants, keys = {}, {}

    def mos_key(device):
        w, l, ng = microns(device["w"]), microns(device["l"]), int(device.get("ng", "1"))
        kind = "nmos" if device["model"].endswith("nmos") else "pmos"
        return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"), kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}

    for instance, device in devices.items():
        if device["model"].startswith("sg13_lv"):
            key, kind, params = mos_key(device)
            variants[key] = (kind, params)
        elif device["model"] == "rhigh":
            length = microns(device["l"])
            if length > SPLIT_LENGTH:
                length /= 2
            key = f"rhigh_l{length:g}".replace(".", "p")
            variants[key] = ("rhigh", {"w": device["w"], "l": f"{length:g}u"})
        elif device["model"] == "cap_cmim":
            key = f"cmim_w{microns(device['w']):g}".replace(".", "p")
            variants[key] = ("cmim", {"w": device["w"], "l": device["l"]})
        else:
            continue
        keys[instance] = key

    pcells = make_pcells(variants, Path(out).parent / "pcells")
    library = gdstk.Library("tia_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tia_core")
    library.add(top, *pcells.values())
    mos = {key: Mos(cell) for key, cell in pcells.items() if "mos" in key}
    res = {key: Resistor(cell) for key, cell in pcells.items() if key.startswith("rhigh")}
    caps = {key: Capacitor(cell) for key, cell in pcells.items() if key.startswith("cmim")}

    def mos_of(device):
        return mos[mos_key(device)[0]]

    # pair dummies: every terminal on the pair's well
    pair_well = devices["xm1a"]["nets"][3]
    for side in ("left", "right"):
        devices[f"xdummy_{side}"] = dict(devices["xm1a"], dummy=pair_well)

    # resistor array on the left, rows to the right
    strips = ["dummy"] + [f"xrf{n}" for n in range(1, 15)] + ["dummy", "xrz_0", "xrz_1"]
    left = 2.0 + len(strips) * RESISTOR_PITCH + 6.0
    blocks = []

    def row(name, kind, groups, tap, start=left):
        block = build_row(name, kind, groups, devices, mos_of, start, tap)
        blocks.append(block)
        return block

    for stage in "abcd":
        row(f"m6{stage}", "n", [[(f"xm6{stage}", False)]], "VSS")
    for stage in "abcd":
        row(f"m9{stage}", "n", [[(f"xm9{stage}", False)]], "VSS")
    loads = [[(f"{prefix}{stage}", False) for stage in "abcd"] for prefix in ("xm3", "xm4", "xmr")]
    row("loads", "n", [loads[0], loads[1], [("xmc3", False), ("xmc4", False)], loads[2] + [("xmcb", False)]], "VSS")

    # CH1 is centred on the pair's axis in both switch rows, mirrored; CH2 and CH3 are identical groups.
    ch1_n = [("xch1n1", False), ("xch1n4", False), ("xch1n2", True), ("xch1n3", True)]
    ch1_p = [("xch1p1", False), ("xch1p4", False), ("xch1p2", True), ("xch1p3", True)]
    taps_n = [(f"xtapn{n}", False) for n in range(8)]
    taps_p = [(f"xtapp{n}", False) for n in range(8)]
    ch2 = [(f"xch2{stage}", False) for stage in "abcd"]
    ch3 = [(f"xch3{stage}", False) for stage in "abcd"]
    switches = row("switch_n", "n", [taps_n[:4], ch2, ch1_n, ch3, taps_n[4:]], "VSS")
    axis = sum(switches.spans[2]) / 2
    start = axis - group_width(devices, mos_of, ch1_p) / 2 - group_width(devices, mos_of, taps_p[:4]) - DEVICE_GAP
    clocked = row("switch_p", "p", [taps_p[:4], ch1_p, taps_p[4:]], "VDD", start)
    pair = [("xdummy_left", False), ("xm1a", False), ("xm2a", False), ("xm2b", True), ("xm1b", True),
            ("xdummy_right", False)]
    row("pair", "p", [pair], pair_well, axis - group_width(devices, mos_of, pair) / 2)
    row("bias_a", "p", [[("xmb", False), ("xm5a", False)] + [(f"xm7{stage}", False) for stage in "abcde"]], "VDD")
    row("bias_b", "p", [[(f"xm7{stage}", False) for stage in "fghij"] + [("xmpb", False)]], "VDD")

    # CAPACITORS
    capacitors = Block("capacitors", "cap")
    capacitors.plates = []
    x = left
    for instance in ("xcf", "xcc"):
        cap = caps[keys[instance]]
        top_net, plate_net = devices[instance]["nets"][:2]
        origin = x - cap.plate[0]
        capacitors.cell.add(gdstk.Reference(cap.cell, (origin, 0)))
        capacitors.plates.append((origin + cap.plate[0], origin + cap.plate[2]))
        middle = origin + (cap.mim[0] + cap.mim[2]) / 2
        ty = cap.plate[1] - 2.2
        # the two tabs stand 8 um either side of the middle, or closer on a plate under 32 um wide
        offset = min(8.0, (cap.plate[2] - cap.plate[0]) / 4)
        # bottom plate: a Metal5 tab down to a via stack
        px = middle - offset
        box(capacitors.cell, METAL5, px - 0.5, ty - 0.5, px + 0.5, cap.plate[1] + 0.5)
        capacitors.stacks.append((px, ty, 2, 5))
        capacitors.pins.append(Pin(plate_net, px, ty, capacitors.below, on_metal1=False))
        # top plate: a TopMetal1 tab out past the bottom plate, down through TopVia1
        tx = middle + offset
        box(capacitors.cell, TOPMETAL1, tx - 0.82, ty - 0.82, tx + 0.82, cap.top[1] + 2.0)
        square(capacitors.cell, TOPVIA1, tx, ty, 0.42)
        box(capacitors.cell, METAL5, tx - 0.5, ty - 0.5, tx + 0.5, ty + 0.5)
        capacitors.stacks.append((tx, ty, 2, 5))
        capacitors.pins.append(Pin(top_net, tx, ty, capacitors.below, on_metal1=False))
        x = origin + cap.plate[2] + 3.0
    capacitors.bottom = min(c.plate[1] for c in caps.values()) - 3.0
    capacitors.top = max(c.plate[3] for c in caps.values())
    blocks.append(capacitors)

    # RESISTORS
    array = Block("resistors", "r")
    zero = devices["xrz"]["nets"][:2]
    rx = 2.0
    for index, instance in enumerate(strips):
        if instance == "dummy":
            resistor, ends = res[keys["xrf1"]], ["VSS", "VSS"]
        elif instance.startswith("xrz"):
            resistor = res[keys["xrz"]]
            ends = [zero[1], "xrz_middle"] if instance.endswith("0") else [zero[0], "xrz_middle"]
        else:
            resistor = res[keys[instance]]
            a, b = devices[instance]["nets"][:2]
            # alternate the ends so that each junction is a short hop
            ends = [b, a] if index % 2 else [a, b]
        array.cell.add(gdstk.Reference(resistor.cell, (rx, 0)))
        (bx, by), (tx, ty) = resistor.ends
        array.pins.append(Pin(ends[0], rx + bx, by, array.below))
        array.pins.append(Pin(ends[1], rx + tx, ty, array.above))
        rx += RESISTOR_PITCH

    # TRUNKS
    everything = blocks + [array]
    order = [array.below] + [c for block in blocks for c in (block.below, block.above)] + [array.above]
    level = {channel.name: index for index, channel in enumerate(order)}
    # Trunks keep out from under the capacitors' plates, which lie between their channel and the array's top one.
    plates = [(x0 - 0.6, x1 + 0.6, len(order) - 2.5) for x0, x1 in capacitors.plates]

    # CLOCK GUARD
    # P1B and P2B pass under CH1's own chopped nodes, and any unequal coupling into g1 and g2 is an input offset.
    # Trunks keep clear of their tracks, and a VDD track below them takes the place of the wiring underneath.
    clocks = [pin.x for pin in clocked.pins if pin.net in ("P1B", "P2B") and pin.channel is clocked.below]
    x0, x1 = min(clocks) - CLOCK_CLEARANCE, max(clocks) + CLOCK_CLEARANCE
    clocked.below.guard = ("VDD", x0, x1)
    trunks = place_trunks(everything, level, plates + [(x0, x1, level[clocked.below.name])])
    for block in everything:
        for channel in (block.below, block.above):
            channel.pins = [pin for pin in block.pins if pin.channel is channel]
            pack_tracks(channel, trunks)

    # VERTICAL PLACEMENT
    y = 1.0
    for block in blocks:
        block.below.y = y
        y += block.below.height() + 0.3
        block.y = y - block.bottom
        y = block.y + block.top + 0.3
        block.above.y = y
        y += block.above.height() + 0.3
    array.y = 0.5
    array.below.y = array.y + min(r.ends[0][1] for r in res.values()) - 1.0 - array.below.height()
    array.above.y = max(y + 1.0, array.y + max(r.ends[1][1] for r in res.values()) + 1.0)

    # WIRING
    trunk_ends = defaultdict(list)
    for block in everything:
        library.add(block.cell)
        top.add(gdstk.Reference(block.cell, (0, block.y)))
        for x, y, low, high in block.stacks:
            via_stack(top, x, y + block.y, low, high)
        for channel in (block.below, block.above):
            for pin in channel.pins:
                py, ty = pin.y + block.y, channel.track_y(pin.net)
                low, high = sorted((py, ty))
                box(top, METAL2, pin.x - STUB / 2, low - 0.15, pin.x + STUB / 2, high + 0.15)
                if pin.on_metal1:
                    square(top, VIA1, pin.x, py, 0.19)
                square(top, VIA2, pin.x, ty, 0.19)
            for net in channel.tracks:
                ty = channel.track_y(net)
                xs = channel.spans[net]
                # at least 0.6 um long for the 0.144 um2 minimum area
                reach = max(0.2, snap((0.6 - (max(xs) - min(xs))) / 2 + 0.005))
                box(top, METAL3, min(xs) - reach, ty - WIRE / 2, max(xs) + reach, ty + WIRE / 2)
                if net in trunks:
                    square(top, VIA3, trunks[net], ty, 0.19)
                    trunk_ends[net].append(ty)
    for net, ys in trunk_ends.items():
        box(top, METAL4, trunks[net] - WIRE / 2, min(ys) - 0.15, trunks[net] + WIRE / 2, max(ys) + 0.15)

    # PORT LABELS
    for port in ports:
        for block in everything:
            channel = next((c for c in (block.below, block.above) if port in c.tracks), None)
            if channel:
                x = min(channel.spans[port]) - 0.05
                top.add(gdstk.Label(port, (x, channel.track_y(port)), layer=METAL3[0], texttype=TEXT))
                break
        else:
            raise SystemExit(f"port {port} reaches no track")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return library


# PICTURE
IMAGE_RUNNER = r"""
import os, sys
import klayout.db as db
import klayout.lay as lay
gds, png, size = sys.argv[1], sys.argv[2], int(sys.argv[3])
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, size, size)
"""


def render(gds, png, size=900):
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, "-c", IMAGE_RUNNER, str(gds), str(png), str(size)], check=True)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--png"]:
        render(arguments[1], arguments[2])
    else:
        main(arguments[0] if arguments else str(ROOT / "build" / "gds" / "tia_core.gds"))
