# Small layouts for the tests of the layout rule script, written into a folder at test time

import os

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)

IMPLANT = {"n": NSDM, "p": PSDM}

# MIM lattice, in um
UNIT = 2.0
PITCH = 4.0


class Drawing:
    def __init__(self, cells=("top",)):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = [self.layout.create_cell(name) for name in cells]

    def rect(self, layer, x1, y1, x2, y2, cell=0):
        self.cells[cell].shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def write(self, path):
        self.layout.write(path)


def guard_ring(path, gate, ring, gap=0.0, well_edge=None):
    """Two fingers of one kind of gate in a tap ring 0.3 um wide, with a gap in its right side.
    well_edge puts the right edge of an n-well at that x."""
    drawing = Drawing()

    # Device
    drawing.rect(DIFF, 0, 0, 3, 1)
    drawing.rect(IMPLANT[gate], -0.125, -0.125, 3.125, 1.125)
    for x in (0.8, 2.0):
        drawing.rect(POLY, x, -0.2, x + 0.2, 1.2)
    if gate == "p":
        drawing.rect(NWELL, -2, -2, 5, 3)
    if well_edge is not None:
        drawing.rect(NWELL, -2, -2, well_edge, 3)

    # Ring
    x1, y1, x2, y2 = -1, -1, 4, 2
    sides = [(x1 - 0.3, y1 - 0.3, x2 + 0.3, y1), (x1 - 0.3, y2, x2 + 0.3, y2 + 0.3),
             (x1 - 0.3, y1, x1, y2)]
    middle = (y1 + y2) / 2
    if gap:
        sides += [(x2, y1, x2 + 0.3, middle - gap / 2), (x2, middle + gap / 2, x2 + 0.3, y2)]
    else:
        sides.append((x2, y1, x2 + 0.3, y2))
    for a, b, c, d in sides:
        drawing.rect(TAP, a, b, c, d)
        drawing.rect(IMPLANT[ring], a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    drawing.write(path)


def mim_array(path, columns=5, rows=4, missing=(), cut=(), grown=None, moved=None, second=None):
    """Units of capm over met3 on a lattice, with the outer ring shorted.

    A dummy's met4 runs from the via3 on its capm to a via3 on a tab of its own met3. A cut
    short leaves the two met4 pads apart. grown and moved are (site, um) pairs. second draws
    a copy of the array that many um to the right of the first's capm."""
    drawing = Drawing()
    origins = [0.0]
    if second is not None:
        origins.append((columns - 1) * PITCH + UNIT + second)
    for origin in origins:
        mim_units(drawing, origin, columns, rows, missing, cut, grown, moved)
    drawing.write(path)


def mim_units(drawing, origin, columns, rows, missing, cut, grown, moved):
    for column in range(columns):
        for row in range(rows):
            site = (column, row)
            if site in missing:
                continue
            x, y = origin + column * PITCH, row * PITCH
            half = UNIT / 2
            if grown and grown[0] == site:
                half += grown[1] / 2
            if moved and moved[0] == site:
                x += moved[1]

            drawing.rect(CAPM, x - half, y - half, x + half, y + half)
            drawing.rect(MET3, x - half - 0.14, y - half - 0.14, x + half + 0.14, y + half + 0.14)
            drawing.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            drawing.rect(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

            if column in (0, columns - 1) or row in (0, rows - 1):
                drawing.rect(MET3, x + half, y - 0.3, x + half + 0.9, y + 0.3)
                drawing.rect(VIA3, x + half + 0.4, y - 0.1, x + half + 0.6, y + 0.1)
                if site in cut:
                    drawing.rect(MET4, x + half + 0.2, y - 0.3, x + half + 0.8, y + 0.3)
                else:
                    drawing.rect(MET4, x - 0.3, y - 0.3, x + half + 0.8, y + 0.3)


def two_tops(path):
    drawing = Drawing(("first", "second"))
    drawing.rect(CAPM, 0, 0, UNIT, UNIT, cell=0)
    drawing.rect(CAPM, 0, 0, UNIT, UNIT, cell=1)
    drawing.write(path)


def empty(path):
    Drawing().write(path)


def no_cell(path):
    Drawing(()).write(path)


def text(path):
    with open(path, "w") as handle:
        handle.write("top 89/44 0 0 2 2\n")


CASES = {
    "n_gate_p_ring.gds": lambda path: guard_ring(path, "n", "p"),
    "n_gate_p_ring_gap.gds": lambda path: guard_ring(path, "n", "p", gap=0.005),
    "n_gate_n_ring.gds": lambda path: guard_ring(path, "n", "n"),
    "p_gate_n_ring.gds": lambda path: guard_ring(path, "p", "n"),
    "p_gate_p_ring.gds": lambda path: guard_ring(path, "p", "p"),
    "n_gate_well_edge.gds": lambda path: guard_ring(path, "n", "p", well_edge=0.9),
    "mim_complete.gds": mim_array,
    "mim_ring_unit_missing.gds": lambda path: mim_array(path, missing=[(2, 0)]),
    "mim_corner_missing.gds": lambda path: mim_array(path, missing=[(4, 3)]),
    "mim_short_cut.gds": lambda path: mim_array(path, cut=[(0, 2)]),
    "mim_column_missing.gds": lambda path: mim_array(path, missing=[(4, row) for row in range(4)]),
    "mim_unit_larger.gds": lambda path: mim_array(path, grown=((2, 1), 0.01)),
    "mim_unit_smaller.gds": lambda path: mim_array(path, grown=((2, 1), -0.01)),
    "mim_unit_moved.gds": lambda path: mim_array(path, moved=((2, 1), 0.005)),
    "mim_two_arrays_apart.gds": lambda path: mim_array(path, second=20.005),
    "mim_two_arrays_near.gds": lambda path: mim_array(path, second=20.0),
    "two_tops.gds": two_tops,
    "empty.gds": empty,
    "no_cell.gds": no_cell,
    "text.gds": text,
}


def write_all(folder):
    for name, draw in CASES.items():
        draw(os.path.join(folder, name))
