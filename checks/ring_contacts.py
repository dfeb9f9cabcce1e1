# Contact cuts on each side of a ring

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

ME = "ring-contacts"

# Layer properties of each kit, under PDK_ROOT, and the names of the tap and cut layers in them
KITS = {
    "sky130": {"lyp": "sky130A/libs.tech/klayout/tech/sky130A.lyp", "tap": "tap.drawing", "cut": "licon1.drawing"},
    "sg13g2": {"lyp": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp", "tap": "Activ.drawing", "cut": "Cont.drawing"},
}

# Limits along a side, in um
# Magic draws the cuts of a tap stripe 0.34 um apart on both kits. Where two stripes meet, it
# leaves less than 0.6 um between cuts and from the last cut to the side's end. One missing cut
# in a stripe leaves 0.68 um.
END_MAX = 0.6
GAP_MAX = 0.65

SIDES = ("left", "right", "bottom", "top")


class Stop(Exception):
    pass


# Read the arguments
def arguments():
    parser = argparse.ArgumentParser(prog="checks/ring_contacts.py", description="Contact cuts on each side of a ring")
    parser.add_argument("kit")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="*")
    return parser.parse_args()


# Layer and datatype of every named layer in the kit's layer properties
# sky130A.lyp names a layer 'tap.drawing - 65/44', sg13g2.lyp 'Activ.drawing'.
def layer_sources(kit):
    if kit not in KITS:
        raise Stop(f"unknown kit '{kit}'; the kit is one of: {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise Stop("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(pdk_root, KITS[kit]["lyp"])
    if not os.path.isfile(path):
        raise Stop(f"the kit's layer properties {path} do not exist")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise Stop(f"the kit's layer properties {path} cannot be read: {error}")

    sources = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name is None or source is None:
            continue
        found = re.match(r"^(\d+)/(\d+)", source.strip())
        if found:
            sources.setdefault(name.split(" - ")[0].strip(), (int(found.group(1)), int(found.group(2))))
    return path, sources


# Layer and datatype of the tap and cut layers
def kit_layers(kit):
    path, sources = layer_sources(kit)
    layers = {}
    for role in ("tap", "cut"):
        name = KITS[kit][role]
        if name not in sources:
            raise Stop(f"the kit's layer properties {path} have no layer {name}")
        layers[role] = sources[name]
    return layers


# Read the GDS
def read_layout(path):
    import klayout.db as db
    if not os.path.isfile(path):
        raise Stop(f"the GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Stop(f"the GDS {path} cannot be read: {str(error)[:200]}")
    return layout


# Boxes of one layer in a cell and its subcells
def boxes(layout, cell, layer):
    import klayout.db as db
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        found.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return found


# Ring of a cell: its outer and inner boxes in database units
# The ring is the largest piece of tap that closes around a hole. Tap stripes and columns that
# meet it are part of that piece and cut its hole into several, whose boxes join into the inner box.
def find_ring(layout, cell, layer):
    import klayout.db as db
    region = db.Region()
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    rings = [p for p in region.merged().each() if p.holes() > 0]
    if not rings:
        return None
    ring = max(rings, key=lambda p: (p.bbox().area(), p.bbox().left, p.bbox().bottom))
    inner = db.Box()
    for hole in range(ring.holes()):
        for point in ring.each_point_hole(hole):
            inner += point
    return ring.bbox(), inner


# Positions of the cuts along each side, in database units from the side's start
# A side is the strip from the outer edge to the inner edge, over the ring's whole length, so
# a cut in a corner belongs to both sides that meet there.
def side_positions(outer, inner, cuts):
    strips = {
        "left": (outer.left, outer.bottom, inner.left, outer.top),
        "right": (inner.right, outer.bottom, outer.right, outer.top),
        "bottom": (outer.left, outer.bottom, outer.right, inner.bottom),
        "top": (outer.left, inner.top, outer.right, outer.top),
    }
    positions = {}
    for side, (x1, y1, x2, y2) in strips.items():
        along = []
        for cut in cuts:
            x, y = (cut.left + cut.right) / 2, (cut.bottom + cut.top) / 2
            if x1 <= x <= x2 and y1 <= y <= y2:
                along.append(y - y1 if side in ("left", "right") else x - x1)
        positions[side] = sorted(along)
    return positions


# Measures of one side, in um
# Returns the distances from the side's start to its first cut and from its last cut to its end,
# and the largest gap between neighbouring cuts, or None for a side without cuts.
def measures(along, length, dbu):
    if not along:
        return None
    gaps = [(b - a) * dbu for a, b in zip(along, along[1:])]
    return along[0] * dbu, (length - along[-1]) * dbu, max(gaps, default=0.0)


# Judge one side
# Returns "" when the side carries cuts along its length, or what is wrong, in um.
def judge_side(along, length, dbu):
    measured = measures(along, length, dbu)
    if measured is None:
        return "no cut"
    first, last, gap = measured
    if first > END_MAX + 1e-9:
        return f"the first cut is {first:.3f} um from the side's start (at most {END_MAX:g} um)"
    if last > END_MAX + 1e-9:
        return f"the last cut is {last:.3f} um from the side's end (at most {END_MAX:g} um)"
    if gap > GAP_MAX + 1e-9:
        worst = next(k for k in range(len(along) - 1) if (along[k + 1] - along[k]) * dbu == gap)
        return (f"a gap of {gap:.3f} um between cuts {along[worst] * dbu:.3f} um and "
                f"{along[worst + 1] * dbu:.3f} um from the side's start (at most {GAP_MAX:g} um)")
    return ""


# Judge one cell
# Returns the counts per side, the failures, each naming the side, and the largest end distance
# and gap of the sides with cuts.
def check_cell(layout, cell, layers):
    found = find_ring(layout, cell, layers["tap"])
    if found is None:
        return None, ["no closed ring of tap"], (0.0, 0.0)
    outer, inner = found
    positions = side_positions(outer, inner, boxes(layout, cell, layers["cut"]))
    failures = []
    end, gap = 0.0, 0.0
    for side in SIDES:
        length = outer.height() if side in ("left", "right") else outer.width()
        problem = judge_side(positions[side], length, layout.dbu)
        if problem:
            failures.append(f"side {side}: {problem}")
        measured = measures(positions[side], length, layout.dbu)
        if measured is not None:
            end, gap = max(end, measured[0], measured[1]), max(gap, measured[2])
    return {side: len(positions[side]) for side in SIDES}, failures, (end, gap)


def main():
    options = arguments()
    try:
        layers = kit_layers(options.kit)
        try:
            import klayout.db  # noqa: F401
        except ImportError as error:
            raise Stop(f"{sys.executable} has no klayout module ({error})")
        layout = read_layout(options.gds)
        if options.cells:
            missing = [name for name in options.cells if not layout.has_cell(name)]
            if missing:
                raise Stop(f"the GDS {options.gds} has no cell {', '.join(missing)}")
            cells = [layout.cell(name) for name in options.cells]
        else:
            cells = sorted(layout.top_cells(), key=lambda c: c.name)
            if not cells:
                raise Stop(f"the GDS {options.gds} has no cell")
    except Stop as stop:
        print(f"{ME}: {stop}", flush=True)
        return 2

    # Judge each cell
    print(f"{ME} {options.kit}: {len(cells)} cell(s) of {options.gds}, tap {layers['tap'][0]}/{layers['tap'][1]}, "
          f"cuts {layers['cut'][0]}/{layers['cut'][1]}, each side's cuts at most {END_MAX:g} um from its ends "
          f"and {GAP_MAX:g} um apart", flush=True)
    bad = 0
    largest = [0.0, 0.0]
    for cell in cells:
        try:
            counts, failures, (end, gap) = check_cell(layout, cell, layers)
        except Exception as error:
            print(f"{ME}: {cell.name}: the check itself raised {type(error).__name__}: {error}", flush=True)
            return 2
        shown = ", ".join(f"{side} {counts[side]}" for side in SIDES) if counts else "no ring"
        print(f"{ME}: {cell.name}: cuts {shown}: {'good' if not failures else 'BAD'}", flush=True)
        for failure in failures:
            print(f"{ME}: {cell.name}: {failure}", flush=True)
        bad += bool(failures)
        largest = [max(largest[0], end), max(largest[1], gap)]
    print(f"{ME} {options.kit}: over every side with cuts, the largest distance between a side's end and "
          f"its nearest cut is {largest[0]:.3f} um, the largest gap between cuts {largest[1]:.3f} um", flush=True)
    print(f"{ME} {options.kit}: {len(cells)} cells, {len(cells) - bad} good, {bad} bad", flush=True)
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
