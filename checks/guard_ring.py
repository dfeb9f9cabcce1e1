# Guard ring around each npn array

import argparse
import os
import sys

# Import the ring contact check without writing its bytecode into checks/
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring_contacts import GAP_MAX, Stop, layer_sources as kit_layer_sources, read_layout  # noqa: E402

ME = "guard_ring"
NET = "VSS"

# Layers of each kit, by their names in the kit's layer properties
# An array's region is its bipolar marker, on SKY130 with the deep n-well. The ring is p+ tap
# outside every well and region, with each contact and conductor of the tap's stack in turn.
# own_ring is how far out from the region the kit's device cell draws a p+ ring of its own: the
# npn13G2 cells of SG13G2 draw one 0.2 um to 0.7 um outside TRANS, without contacts. Magic
# writes a port's text on the first of the label layers.
KITS = {
    "sky130": {
        "region": ("dnwell.drawing", "npn.drawing"),
        "tap": "tap.drawing",
        "implant": "psdm.drawing",
        "wells": ("nwell.drawing", "dnwell.drawing"),
        "stack": (("cut", "licon1.drawing"), ("conductor", "li1.drawing"), ("cut", "mcon.drawing"),
                  ("conductor", "met1.drawing")),
        "labels": ("met1.label", "met1.pin", "met1.drawing"),
        "own_ring": 0.0,
    },
    "sg13g2": {
        "region": ("TRANS.drawing",),
        "tap": "Activ.drawing",
        "implant": "pSD.drawing",
        "wells": ("NWell.drawing", "nBuLay.drawing"),
        "stack": (("cut", "Cont.drawing"), ("conductor", "Metal1.drawing")),
        "labels": ("Metal1.text", "Metal1.pin", "Metal1.label", "Metal1.drawing"),
        "own_ring": 0.7,
    },
}

# Region shapes at most this far apart in x and in y are one array, in um
# Q2 of a SKY130 array sits in its own deep n-well 6.3 um from Q1's.
ARRAY_SPACE = 10.0


# Read the arguments
def arguments():
    parser = argparse.ArgumentParser(prog="checks/guard_ring.py", description="Guard ring around each npn array")
    parser.add_argument("kit")
    parser.add_argument("gds", nargs="*")
    return parser.parse_args()


# Layers of the kit, each name with its layer and datatype
def kit_layers(kit):
    if kit not in KITS:
        raise Stop(f"unknown kit '{kit}'; the kit is one of: {', '.join(KITS)}")
    path, sources = kit_layer_sources(kit)
    facts = KITS[kit]
    names = (*facts["region"], facts["tap"], facts["implant"], *facts["wells"],
             *(name for _, name in facts["stack"]), *facts["labels"])
    missing = [name for name in dict.fromkeys(names) if name not in sources]
    if missing:
        raise Stop(f"the kit's layer properties {path} have no layer {', '.join(missing)}")
    return {name: sources[name] for name in names}


# Short name of a layer, such as 'met1 68/20'
def shown(layers, name):
    return f"{name.split('.')[0]} {layers[name][0]}/{layers[name][1]}"


# Wells of the kit, such as 'nwell 64/20 and dnwell 64/18'
def wells(layers, kit):
    return " and ".join(shown(layers, well) for well in KITS[kit]["wells"])


# Shapes of one layer in a cell and its subcells
def region(layout, cell, layer):
    import klayout.db as db
    found = db.Region()
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is not None:
        found.insert(cell.begin_shapes_rec(index))
    return found


# Texts of one layer in a cell and its subcells, each as its string and place
def texts(layout, cell, layer):
    import klayout.db as db
    index = layout.find_layer(db.LayerInfo(*layer))
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return found


# Cuts grown to cover the largest allowed gap
# Each cut grows to a square of GAP_MAX around its centre, so that cuts at most GAP_MAX apart
# between centres touch, and one grid step more leaves a gap.
def grown_cuts(cuts, dbu):
    import klayout.db as db
    gap = round(GAP_MAX / dbu)
    grown = db.Region()
    for cut in cuts.each():
        box = cut.bbox()
        grown.insert(box.enlarged(max(0, (gap - box.width()) // 2), max(0, (gap - box.height()) // 2)))
    return grown


# Arrays of a top cell: the region's shapes grouped by distance, ordered by place
def find_arrays(region_shapes, dbu):
    import klayout.db as db
    half = round(ARRAY_SPACE / 2 / dbu)
    groups = region_shapes.sized(half).merged()
    arrays = [region_shapes & db.Region(group) for group in groups.each()]
    return sorted(arrays, key=lambda a: (a.bbox().left, a.bbox().bottom))


# Region of a top cell: every shape of the kit's region layers, merged
def region_of(layout, cell, layers, kit):
    import klayout.db as db
    found = db.Region()
    for name in KITS[kit]["region"]:
        found += region(layout, cell, layers[name])
    return found.merged()


# Ring material of a top cell, one region per step
# Returns a list of (what a loop of the step is, region), each step's region inside the last.
def ring_steps(layout, cell, kit, layers, region_shapes):
    facts = KITS[kit]
    dbu = layout.dbu
    tap = region(layout, cell, layers[facts["tap"]]) & region(layout, cell, layers[facts["implant"]])
    steps = [(f"p+ tap ({shown(layers, facts['tap'])} and {shown(layers, facts['implant'])})", tap)]

    # Keep the tap outside every well, the region and the devices' own rings
    outside = tap - region_shapes.sized(round(facts["own_ring"] / dbu))
    for well in facts["wells"]:
        outside -= region(layout, cell, layers[well])
    devices = "the npn devices and their own rings" if facts["own_ring"] else "the npn devices"
    steps.append((f"p+ tap outside {wells(layers, kit)} and {devices}", outside))

    # Follow the tap's stack, cuts grown to the largest gap
    material = outside
    for kind, name in facts["stack"]:
        shapes = region(layout, cell, layers[name])
        if kind == "cut":
            material = material & grown_cuts(shapes.interacting(material), dbu)
            steps.append((f"{shown(layers, name)} cuts at most {GAP_MAX:g} um apart", material))
        else:
            material = material & shapes
            steps.append((shown(layers, name), material))
    return steps


# Loops of a region around an array
# A loop is a piece of the region whose holes hold every part of the array.
def loops_around(material, array):
    import klayout.db as db
    box = array.bbox()
    found = []
    for piece in material.merged().each():
        if piece.holes() == 0 or not box.inside(piece.bbox()):
            continue
        hull = db.Region(db.Polygon(list(piece.each_point_hull())))
        holes = hull - db.Region(piece)
        if (array - holes).is_empty():
            found.append(piece)
    return found


# Labels on the metal that carries a loop
def loop_labels(loop, metal, labels):
    import klayout.db as db
    pieces = [p for p in metal.merged().interacting(db.Region(loop)).each()]
    return sorted({string for string, point in labels if any(p.inside(point) for p in pieces)})


# Judge one array
# Returns the ring's outer box, or None and what is wrong.
def judge(array, steps, metal, labels, tap_pieces):
    import klayout.db as db
    for what, material in steps:
        loops = loops_around(material, array)
        if not loops:
            return None, f"no loop of {what} runs all round it"
    seen = []
    for loop in loops:
        names = loop_labels(loop, metal, labels)
        if names == [NET]:
            ring = tap_pieces.interacting(db.Region(loop)).bbox()
            return ring, ""
        seen.append(names)
    names = max(seen, key=len)
    if not names:
        return None, f"the ring's metal carries no label {NET}"
    if NET in names:
        return None, f"the ring's metal carries {NET} and also {', '.join(n for n in names if n != NET)}"
    return None, f"the ring's metal is labelled {', '.join(names)}, not {NET}"


# Box in um, as (x1, y1)-(x2, y2)
def um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


# Judge every array of one GDS
# Returns the count of arrays and of arrays without a ring.
def check_gds(path, kit, layers):
    layout = read_layout(path)
    dbu = layout.dbu
    facts = KITS[kit]
    count, bad = 0, 0
    for cell in sorted(layout.top_cells(), key=lambda c: c.name):
        region_shapes = region_of(layout, cell, layers, kit)
        arrays = find_arrays(region_shapes, dbu)
        if not arrays:
            continue
        print(f"{ME}: {path}: {cell.name}: {len(arrays)} npn array(s)", flush=True)
        steps = ring_steps(layout, cell, kit, layers, region_shapes)
        metal = region(layout, cell, layers[facts["stack"][-1][1]])
        labels = [label for name in facts["labels"] for label in texts(layout, cell, layers[name])]
        tap_pieces = steps[1][1].merged()
        for k, array in enumerate(arrays):
            name = cell.name if len(arrays) == 1 else f"{cell.name}[{k + 1}]"
            ring, problem = judge(array, steps, metal, labels, tap_pieces)
            if ring is not None:
                print(f"{ME}: pass {name}: the npn array at {um(array.bbox(), dbu)} um lies inside the "
                      f"p+ substrate ring {um(ring, dbu)} um on {NET}", flush=True)
            else:
                print(f"{ME}: FAIL {name}: no closed p+ substrate ring on {NET} around the npn array at "
                      f"{um(array.bbox(), dbu)} um", flush=True)
                print(f"{ME}: {name}: {problem}", flush=True)
                bad += 1
        count += len(arrays)
    return count, bad


def main():
    options = arguments()
    try:
        layers = kit_layers(options.kit)
        try:
            import klayout.db  # noqa: F401
        except ImportError as error:
            raise Stop(f"{sys.executable} has no klayout module ({error})")
        if not options.gds:
            raise Stop("no GDS given")
    except Stop as stop:
        print(f"{ME}: {stop}", flush=True)
        return 2

    # Judge each file
    facts = KITS[options.kit]
    regions = " and ".join(shown(layers, name) for name in facts["region"])
    cuts = " and ".join(shown(layers, name) for kind, name in facts["stack"] if kind == "cut")
    conductors = " and ".join(shown(layers, name) for kind, name in facts["stack"] if kind == "conductor")
    print(f"{ME} {options.kit}: {len(options.gds)} GDS file(s), an npn array is the {regions} shapes at most "
          f"{ARRAY_SPACE:g} um apart", flush=True)
    tap = f"{shown(layers, facts['tap'])} and {shown(layers, facts['implant'])}"
    print(f"{ME} {options.kit}: its ring is p+ tap ({tap}) outside {wells(layers, options.kit)}, with {cuts} "
          f"cuts at most {GAP_MAX:g} um apart and {conductors} "
          f"all round, labelled {NET}", flush=True)
    arrays, bad, empty = 0, 0, 0
    for path in options.gds:
        try:
            count, failed = check_gds(path, options.kit, layers)
        except Stop as stop:
            print(f"{ME}: {stop}", flush=True)
            return 2
        except Exception as error:
            print(f"{ME}: {path}: the check itself raised {type(error).__name__}: {error}", flush=True)
            return 2
        arrays, bad, empty = arrays + count, bad + failed, empty + (count == 0)
    if not arrays:
        print(f"{ME}: no npn array ({regions}) in any of the {len(options.gds)} GDS file(s) given", flush=True)
        return 2
    print(f"{ME} {options.kit}: {arrays} npn array(s) in {len(options.gds) - empty} of {len(options.gds)} "
          f"file(s), {arrays - bad} inside a ring, {bad} without", flush=True)
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
