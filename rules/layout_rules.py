# Layout rules that signoff's DRC and LVS leave out. Every transistor gate must sit in a closed
# tap ring of its own kind, and every MIM array must have a complete outer ring of dummy units
# whose top plates are shorted to their own bottom plates. Each file's top cell is checked flat,
# and the script exits 1 unless every file passed.

import collections
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

GDS_HEADER = b"\x00\x06\x00\x02"

# Capm shapes up to this far apart (um) belong to one array. It is wider than any routing
# channel between the rows of an array, so a separate array must stand further off.
ARRAY_SPACE = 20.0

REASONS_SHOWN = 3


class LayoutError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"cannot be read ({error.strerror})")
    if header != GDS_HEADER:
        raise LayoutError("is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot be read as GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"has {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def where(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


def summary(reasons):
    shown = "; ".join(reasons[:REASONS_SHOWN])
    if len(reasons) > REASONS_SHOWN:
        shown += f"; and {len(reasons) - REASONS_SHOWN} more"
    return shown


def guard_rings(layout, top):
    """Returns (passed, text), or None when the cell has no gate."""
    gates = (region(layout, top, "poly") & region(layout, top, "diff")).merged()
    if gates.is_empty():
        return None
    well = region(layout, top, "nwell")
    taps = region(layout, top, "tap")

    # Ring holes by kind
    # A ring closed only where two corners touch has no hole, so corners are not joined.
    holes = {}
    for kind, implant in (("p", "psdm"), ("n", "nsdm")):
        ring = taps & region(layout, top, implant)
        ring.min_coherence = True
        holes[kind] = ring.holes()

    p_gates = gates.inside(well)
    n_gates = gates.outside(well)
    reasons = []
    for gate in gates.not_inside(well).not_outside(well).each():
        reasons.append(f"gate at {where(layout, gate.bbox())} straddles the n-well edge")
    for gate in n_gates.not_inside(holes["p"]).each():
        reasons.append(f"n gate at {where(layout, gate.bbox())} is in no closed p+ tap ring")
    for gate in p_gates.not_inside(holes["n"]).each():
        reasons.append(f"p gate at {where(layout, gate.bbox())} is in no closed n+ tap ring")

    if reasons:
        return False, f"{len(reasons)} of {gates.count()} gates fail: {summary(reasons)}"
    return True, f"{gates.count()} gates ({n_gates.count()} n, {p_gates.count()} p) in closed rings"


def plate_nets(layout, top):
    """Extracts the nets of both plates and returns a function that tells whether the unit
    centred on a point has its top plate on the net of its bottom plate."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("met3", "via3", "met4", "capm")}

    # Via3 on capm reaches the top plate, via3 on bare met3 reaches met3
    top_via = layers["via3"] & layers["capm"]
    bottom_via = layers["via3"] - layers["capm"]
    extractor.register(top_via, "top_via")
    extractor.register(bottom_via, "bottom_via")

    for layer in (layers["met3"], layers["met4"], layers["capm"], top_via, bottom_via):
        extractor.connect(layer)
    extractor.connect(layers["capm"], top_via)
    extractor.connect(top_via, layers["met4"])
    extractor.connect(layers["met4"], bottom_via)
    extractor.connect(bottom_via, layers["met3"])
    extractor.extract_netlist()

    def shorted(point):
        plate = extractor.probe_net(layers["capm"], point)
        bottom = extractor.probe_net(layers["met3"], point)
        return plate is not None and bottom is not None and plate.cluster_id == bottom.cluster_id

    return shorted


def array_ring(layout, units, shorted):
    """Checks one cluster of capm rectangles. Returns (reasons, description)."""
    um = layout.dbu
    sizes = collections.Counter((box.width(), box.height()) for box in units)
    (width, height), _ = sorted(sizes.items(), key=lambda item: (-item[1], item[0]))[0]
    reasons = [f"unit at {where(layout, box)} is {box.width() * um:.3f} x {box.height() * um:.3f} um, "
               f"not {width * um:.3f} x {height * um:.3f} um"
               for box in units if (box.width(), box.height()) != (width, height)]
    if reasons:
        return reasons, None

    # Lattice, on doubled coordinates so that centres stay whole
    axes = []
    for name, centres in (("x", sorted({box.left + box.right for box in units})),
                          ("y", sorted({box.bottom + box.top for box in units}))):
        steps = [after - before for before, after in zip(centres, centres[1:])]
        if steps:
            pitch = sorted(collections.Counter(steps).items(), key=lambda item: (-item[1], item[0]))[0][0]
            for before, after in zip(centres, centres[1:]):
                if after - before != pitch:
                    reasons.append(f"units are off the lattice, {name} centres {before * um / 2:.3f} um and "
                                   f"{after * um / 2:.3f} um are {(after - before) * um / 2:.3f} um apart, "
                                   f"not the {pitch * um / 2:.3f} um pitch")
                    break
        axes.append(centres)
    if reasons:
        return reasons, None

    # Outer ring
    xs, ys = axes
    sites = {(box.left + box.right, box.bottom + box.top): box for box in units}
    ring = [(x, y) for y in ys for x in xs if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    for x, y in ring:
        point = db.DPoint(x * um / 2, y * um / 2)
        text = f"({point.x:.3f}, {point.y:.3f}) um"
        if (x, y) not in sites:
            reasons.append(f"site at {text} has no unit")
        elif not shorted(point):
            reasons.append(f"ring unit at {text} has its top plate off its bottom plate")
    return reasons, f"{len(ring)} units in the ring of a {len(xs)} x {len(ys)} lattice"


def dummy_ring(layout, top):
    """Returns (passed, text), or None when the cell has no capm."""
    capm = region(layout, top, "capm").merged()
    if capm.is_empty():
        return None
    reasons = [f"capm shape at {where(layout, polygon.bbox())} is not a rectangle"
               for polygon in capm.each() if not polygon.is_box()]
    if reasons:
        return False, summary(reasons)

    shorted = plate_nets(layout, top)
    reach = round(ARRAY_SPACE / layout.dbu / 2)
    descriptions = []
    for cluster in capm.sized(reach).merged().each():
        units = [polygon.bbox() for polygon in capm.interacting(db.Region(cluster)).each()]
        array_reasons, description = array_ring(layout, units, shorted)
        reasons += array_reasons
        descriptions.append(description)

    if reasons:
        return False, summary(reasons)
    return True, " and ".join(descriptions) + ", complete"


def check(path):
    name = os.path.basename(path)
    try:
        layout, top = load(path)
    except LayoutError as error:
        print(f"{name}: {error}")
        return False

    results = [("guard rings", guard_rings(layout, top)), ("dummy ring", dummy_ring(layout, top))]
    results = [(label, result) for label, result in results if result is not None]
    if not results:
        print(f"{name}: no gate and no capm shape, nothing to check")
        return False
    for label, (passed, text) in results:
        print(f"{name}: {label}: {text}")
    return all(passed for _, (passed, _) in results)


def main(paths):
    if not paths:
        print("usage: layout_rules.py GDS [GDS ...]", file=sys.stderr)
        return 1
    passed = [check(path) for path in paths]
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
