#!/usr/bin/env python3
import argparse
import bisect
import sys
from pathlib import Path

import gdstk

# SG13G2 LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCH_UP_REACH = 20.0  # LU.b

# (rule, layers, line wider than, parallel run above, least space), in um
WIDE_LINE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

PRECISION = 1e-3
SLIVER = 1e-6  # um2; leftovers of boolean rounding


class Unreadable(Exception):
    pass


def read_layout(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise Unreadable(f"{path}: not a readable GDS file ({error})")
    if name:
        cells = [cell for cell in library.cells if cell.name == name]
    else:
        cells = library.top_level()
    if len(cells) != 1:
        found = ", ".join(cell.name for cell in cells) or "none"
        raise Unreadable(f"{path}: expected one top cell, found {found}")
    return cells[0]


def layer(cell, key):
    return cell.get_polygons(layer=key[0], datatype=key[1])


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def subtract(polygons, others):
    if not polygons:
        return []
    if not others:
        return merge(polygons)
    return gdstk.boolean(polygons, others, "not", precision=PRECISION)


def intersect(polygons, others):
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=PRECISION)


def where(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return f"({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})"


# LU.b
def latch_up(cell):
    """N+ Activ in PWell farther than 20 um from every contacted P+ Activ in PWell."""
    activ = layer(cell, ACTIV)
    psd = layer(cell, PSD)
    outside_pwell = layer(cell, NWELL) + layer(cell, PWELL_BLOCK)
    n_plus = subtract(subtract(activ, psd + layer(cell, NSD_BLOCK)), outside_pwell)
    p_plus = subtract(intersect(activ, psd), outside_pwell)
    contacts = layer(cell, CONT)
    ties = [tie for tie in p_plus if intersect([tie], contacts)]
    if not n_plus:
        return []
    if not ties:
        return [f"LU.b: N+ Activ at {where(n_plus[0])} and {len(n_plus) - 1} more, but no substrate tie"]
    reach = gdstk.offset(ties, LATCH_UP_REACH, join="round", tolerance=720, precision=PRECISION, use_union=True)
    missed = [piece for piece in subtract(n_plus, reach) if piece.area() > SLIVER]
    return [f"LU.b: N+ Activ at {where(piece)} lies more than {LATCH_UP_REACH:g} um from every substrate tie"
            for piece in missed]


# WIDE-LINE SPACING
def edges(polygons, name):
    """Manhattan edges as (axis, position, low, high, outward), axis 'x' for vertical edges."""
    found = []
    for polygon in polygons:
        points = polygon.points
        area = 0.0
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            area += x0 * y1 - x1 * y0
        turn = 1 if area > 0 else -1  # counter-clockwise: the outside is to the right of each edge
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(x0 - x1) < PRECISION / 2:
                outward = 1 if (y1 > y0) == (turn > 0) else -1
                found.append(("x", x0, min(y0, y1), max(y0, y1), outward))
            elif abs(y0 - y1) < PRECISION / 2:
                outward = -1 if (x1 > x0) == (turn > 0) else 1
                found.append(("y", y0, min(x0, x1), max(x0, x1), outward))
            else:
                raise Unreadable(f"{name}: edge ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is not Manhattan")
    return found


def free_runs(low, high, blocked):
    """The parts of [low, high] that no interval in blocked covers."""
    runs, start = [], low
    for a, b in sorted(blocked):
        if a > start:
            runs.append((start, min(a, high)))
        start = max(start, b)
        if start >= high:
            break
    if start < high:
        runs.append((start, high))
    return [(a, b) for a, b in runs if b - a > PRECISION]


def wide_line_spacing(cell):
    found = []
    for rule, names, wider, run, space in WIDE_LINE_RULES:
        for name in names:
            metal = merge(layer(cell, METALS[name]))
            if not metal:
                continue
            shrunk = gdstk.offset(metal, -wider / 2, join="miter", precision=PRECISION, use_union=True)
            wide = gdstk.offset(shrunk, wider / 2, join="miter", precision=PRECISION, use_union=True) if shrunk else []
            if not wide:
                continue
            others = {}
            for edge in edges(metal, name):
                others.setdefault((edge[0], edge[4]), []).append(edge)
            for key in others:
                others[key].sort(key=lambda edge: edge[1])
            for axis, position, low, high, outward in edges(wide, name):
                facing = others.get((axis, -outward), [])
                places = [edge[1] for edge in facing]
                if outward > 0:
                    first, last = bisect.bisect_right(places, position + PRECISION), bisect.bisect_left(places, position + space - PRECISION)
                else:
                    first, last = bisect.bisect_right(places, position - space + PRECISION), bisect.bisect_left(places, position - PRECISION)
                for _, other, a, b, _ in facing[first:last]:
                    lo, hi = max(low, a), min(high, b)
                    if hi - lo <= run + PRECISION:
                        continue
                    near, far = sorted((position, other))
                    gap = [(near, lo), (far, hi)] if axis == "x" else [(lo, near), (hi, far)]
                    inside = intersect([gdstk.rectangle(*gap)], metal)
                    blocked = []
                    for piece in inside:
                        (x0, y0), (x1, y1) = piece.bounding_box()
                        blocked.append((y0, y1) if axis == "x" else (x0, x1))
                    for a, b in free_runs(lo, hi, blocked):
                        if b - a > run + PRECISION:
                            middle = ((near + far) / 2, (a + b) / 2) if axis == "x" else ((a + b) / 2, (near + far) / 2)
                            found.append(f"{rule}: {name} space {far - near:.3f} um beside a line wider than {wider:g} um "
                                         f"over a {b - a:.3f} um run (at least {space:g} um) at ({middle[0]:.3f}, {middle[1]:.3f})")
    return found


def check(path, name=None):
    cell = read_layout(path, name)
    # a gap between two wide lines is found from both sides
    return list(dict.fromkeys(latch_up(cell) + wide_line_spacing(cell)))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules of SG13G2 on a GDS file")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    options = parser.parse_args(arguments)
    try:
        found = check(options.gds, options.cell)
    except Unreadable as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    if found:
        print(f"rule_check: {len(found)} violations in {options.gds}", file=sys.stderr)
        return 1
    print(f"rule_check: {options.gds} meets LU.b and the wide-line spacing rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
