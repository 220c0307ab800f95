import gdstk

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(path, draw):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    draw(cell)
    library.write_gds(str(path))
    return path


def substrate_tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 0.3, y + 0.3)
    box(cell, PSD, x - 0.15, y - 0.15, x + 0.45, y + 0.45)
    box(cell, CONT, x + 0.07, y + 0.07, x + 0.23, y + 0.23)


def n_plus_at(distance, length=1.0):
    """An N+ area whose far end lies the given distance from a substrate tie's edge."""
    def draw(cell):
        substrate_tie(cell, -0.3, 0.0)
        box(cell, ACTIV, distance - length, 0.0, distance, 0.3)
    return draw


def n_plus_in_well(distance):
    def draw(cell):
        substrate_tie(cell, -0.3, 0.0)
        box(cell, ACTIV, distance - 1.0, 0.0, distance, 0.3)
        box(cell, NWELL, distance - 1.5, -0.5, distance + 0.5, 0.8)
    return draw


def uncontacted_tie(distance):
    def draw(cell):
        box(cell, ACTIV, -0.3, 0.0, 0.0, 0.3)
        box(cell, PSD, -0.45, -0.15, 0.15, 0.45)
        box(cell, ACTIV, distance - 1.0, 0.0, distance, 0.3)
    return draw


def parallel_lines(layer, width, space, run, other_width=0.2, other_length=None):
    """A line of the given width and a thinner one beside it, overlapping over the given run."""
    def draw(cell):
        box(cell, layer, 0.0, 0.0, run, width)
        length = other_length if other_length is not None else run
        box(cell, layer, 0.0, width + space, length, width + space + other_width)
    return draw


def notch(layer, width, space, run):
    """One polygon: a wide line and a thin arm folded back beside it."""
    def draw(cell):
        points = [(0, 0), (run + 1, 0), (run + 1, width + space + 0.2), (0, width + space + 0.2),
                  (0, width + space), (run, width + space), (run, width), (0, width)]
        cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))
    return draw
