# Distance from N+ Activ to contacted substrate ties

import argparse
import os
import sys

# Import the layout checks' readers without writing their bytecode into checks/
sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
from guard_ring import region  # noqa: E402
from ring_contacts import Stop, layer_sources, read_layout  # noqa: E402

ME = "tie_distance"
KIT = "sg13g2"
LAYERS = ("Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing", "Metal1.drawing")

# Step of the points sampled in each N+ part, in um
# It is the kit grid. The farthest point of a part may lie between samples, so the worst distance
# found is short of the true one by at most half a step's diagonal, 0.0036 um.
STEP = 0.005


# Read the arguments
def arguments():
    parser = argparse.ArgumentParser(prog="tie_distance.py", description="Distance from N+ Activ to contacted ties")
    parser.add_argument("gds")
    parser.add_argument("limit", type=float)
    return parser.parse_args()


# N+ parts and tie cuts of the only top cell
# A tie cut is a Cont wholly on p+ Activ outside NWell and wholly under Metal1.
def read_shapes(path):
    _, sources = layer_sources(KIT)
    missing = [name for name in LAYERS if name not in sources]
    if missing:
        raise Stop(f"the kit's layer properties have no layer {', '.join(missing)}")
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Stop(f"{path} has {len(tops)} top cells, not one")
    cell = tops[0]
    activ, psd, nwell, cont, metal1 = (region(layout, cell, sources[name]) for name in LAYERS)
    nplus = (activ - psd - nwell).merged()
    ptap = (activ & psd) - nwell
    cuts = cont.inside(ptap).inside(metal1)
    return cell.name, layout.dbu, nplus, cuts


# Boxes of a Manhattan region, in um
def boxes(shapes, dbu, what):
    found = []
    for trapezoid in shapes.decompose_trapezoids_to_region().each():
        if not trapezoid.is_box():
            raise Stop(f"a part of {what} is not Manhattan, which the measure cannot sample")
        box = trapezoid.bbox()
        found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


# Sample points of a part, on STEP and on its edges
def samples(part_boxes):
    import numpy
    points = []
    for x1, y1, x2, y2 in part_boxes:
        xs = numpy.unique(numpy.append(numpy.arange(x1, x2, STEP), x2))
        ys = numpy.unique(numpy.append(numpy.arange(y1, y2, STEP), y2))
        grid_x, grid_y = numpy.meshgrid(xs, ys)
        points.append(numpy.column_stack((grid_x.ravel(), grid_y.ravel())))
    return numpy.concatenate(points)


# Distance of every point to its nearest tie cut
# It returns each point's distance and the index of that cut.
def nearest(points, ties):
    import numpy
    dx = numpy.maximum(0.0, numpy.maximum(ties[None, :, 0] - points[:, None, 0], points[:, None, 0] - ties[None, :, 2]))
    dy = numpy.maximum(0.0, numpy.maximum(ties[None, :, 1] - points[:, None, 1], points[:, None, 1] - ties[None, :, 3]))
    distance = numpy.hypot(dx, dy)
    index = distance.argmin(axis=1)
    return distance[numpy.arange(len(points)), index], index


# Worst point of one part: its distance, the point and the nearest cut
# Only cuts within reach of the part's box are compared. The reach is the distance from the box's
# centre to its nearest cut plus half the box's diagonal, which no point of the part exceeds.
def worst_of_part(part_boxes, ties):
    import numpy
    x1 = min(b[0] for b in part_boxes)
    y1 = min(b[1] for b in part_boxes)
    x2 = max(b[2] for b in part_boxes)
    y2 = max(b[3] for b in part_boxes)
    centre = numpy.array([[(x1 + x2) / 2.0, (y1 + y2) / 2.0]])
    reach = nearest(centre, ties)[0][0] + numpy.hypot(x2 - x1, y2 - y1) / 2.0
    box = numpy.array([[x1, y1], [x2, y2]])
    gap_x = numpy.maximum(0.0, numpy.maximum(ties[:, 0] - box[1, 0], box[0, 0] - ties[:, 2]))
    gap_y = numpy.maximum(0.0, numpy.maximum(ties[:, 1] - box[1, 1], box[0, 1] - ties[:, 3]))
    near = ties[numpy.hypot(gap_x, gap_y) <= reach + 1e-9]
    points = samples(part_boxes)
    distance, index = nearest(points, near)
    k = int(distance.argmax())
    return float(distance[k]), tuple(points[k]), tuple(near[index[k]])


def main():
    options = arguments()
    try:
        import klayout.db as db
        import numpy
        if not options.limit > 0:
            raise Stop(f"the limit {options.limit:g} um is not above 0")
        cell, dbu, nplus, cuts = read_shapes(options.gds)
        parts = list(nplus.each())
        if not parts:
            raise Stop(f"{options.gds}: {cell} has no N+ Activ outside NWell")
        ties = numpy.array(boxes(cuts, dbu, "the tie cuts") if not cuts.is_empty() else [])
        print(f"{ME}: {cell}: {len(parts)} N+ Activ part(s) outside NWell, {len(ties)} contacted tie cut(s), "
              f"limit {options.limit:g} um", flush=True)
    except Stop as stop:
        print(f"{ME}: {stop}", flush=True)
        return 2
    except ImportError as error:
        print(f"{ME}: {sys.executable} lacks a module ({error})", flush=True)
        return 2

    # Judge each part
    if not len(ties):
        print(f"{ME}: FAIL {cell}: no contacted p+ tie, so no part is within {options.limit:g} um of one", flush=True)
        return 1
    worst = None
    far = 0
    for part in parts:
        distance, point, tie = worst_of_part(boxes(db.Region(part), dbu, "N+ Activ"), ties)
        if distance > options.limit + 1e-9:
            far += 1
            box = part.bbox()
            print(f"{ME}: FAIL part ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, "
                  f"{box.top * dbu:.3f}): its point ({point[0]:.3f}, {point[1]:.3f}) is {distance:.3f} um from the nearest tie",
                  flush=True)
        if worst is None or distance > worst[0]:
            worst = (distance, point, tie)
    distance, point, tie = worst
    print(f"{ME}: worst {distance:.3f} um, from ({point[0]:.3f}, {point[1]:.3f}) to the cut "
          f"({tie[0]:.3f}, {tie[1]:.3f})-({tie[2]:.3f}, {tie[3]:.3f})", flush=True)
    if far:
        print(f"{ME}: FAIL {cell}: {far} of {len(parts)} part(s) farther than {options.limit:g} um from a tie", flush=True)
        return 1
    print(f"{ME}: pass {cell}: every part within {options.limit:g} um of a tie", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
