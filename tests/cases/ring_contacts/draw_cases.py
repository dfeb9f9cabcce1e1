# Ring contact check cases

import math
import os
import sys

import klayout.db as db

# Import the check without writing its bytecode into checks/
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "checks"))
import ring_contacts  # noqa: E402

# Ring of the drawn cases, in um
# A side of 10 um, 0.42 um wide, cuts on its centre line at the pitch that Magic draws.
SIDE = 10.0
WIDTH = 0.42
LINE = WIDTH / 2
PITCH = 0.34
END = ring_contacts.END_MAX
GAP = ring_contacts.GAP_MAX
STEP = 0.005


# Positions from A to B, evenly spread at the pitch or less
def spread(a, b):
    steps = max(1, math.ceil((b - a) / PITCH - 1e-9))
    return [a + (b - a) * k / steps for k in range(steps + 1)]


# Positions along a whole side
def regular():
    return spread(LINE, SIDE - LINE)


# Positions with gaps of the given sizes after the second cut, the rest at the pitch or less
# With LATE, the same positions from the side's other end.
def with_gaps(gaps, late=False):
    head = [LINE, LINE + PITCH]
    for gap in gaps:
        head.append(head[-1] + gap)
    positions = head + spread(head[-1], SIDE - LINE)[1:]
    if late:
        positions = sorted(SIDE - p for p in positions)
    return positions


# Positions that start at FIRST from the side's start
def starting_at(first):
    return spread(first, SIDE - LINE)


# Positions that end at LAST from the side's end
def ending_at(last):
    return spread(LINE, SIDE - last)


# Draw a ring with its cuts into a cell
# SIDES maps a side to its cut positions along it, each side regular unless given.
def draw_ring(layout, cell, layers, sides=None, origin=(0.0, 0.0), size=SIDE):
    tap = layout.layer(*layers["tap"])
    cut = layout.layer(*layers["cut"])
    x0, y0 = origin
    dbu = layout.dbu
    ring = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round((x0 + size) / dbu), round((y0 + size) / dbu)))
    ring -= db.Region(db.Box(round((x0 + WIDTH) / dbu), round((y0 + WIDTH) / dbu),
                             round((x0 + size - WIDTH) / dbu), round((y0 + size - WIDTH) / dbu)))
    cell.shapes(tap).insert(ring)

    # Place each cut once, a corner's for two sides
    scale = size / SIDE
    sides = sides or {}
    centres = set()
    for side in ring_contacts.SIDES:
        for p in sides.get(side, regular()):
            p = round(p * scale, 4)
            x, y = {"left": (LINE, p), "right": (size - LINE, p), "bottom": (p, LINE), "top": (p, size - LINE)}[side]
            centres.add((round((x0 + x) / dbu), round((y0 + y) / dbu)))
    half = round(0.08 / dbu)
    for x, y in sorted(centres):
        cell.shapes(cut).insert(db.Box(x - half, y - half, x + half, y + half))


# Draw every case as a top cell of one GDS
def draw_cases(kit, path):
    layers = ring_contacts.kit_layers(kit)
    layout = db.Layout()
    layout.dbu = 0.001

    def new(name, sides=None):
        cell = layout.create_cell(name)
        draw_ring(layout, cell, layers, sides)
        return cell

    new("good")
    for side in ring_contacts.SIDES:
        new(f"side_removed_{side}", {side: []})
    new("no_cuts", {side: [] for side in ring_contacts.SIDES})

    # Ends: the left side's start and the right side's end, the neighbour's cuts kept out of the corner
    near = WIDTH + 0.03
    new("end_start_at_limit", {"left": starting_at(END), "bottom": starting_at(near)})
    new("end_start_past", {"left": starting_at(END + STEP), "bottom": starting_at(near)})
    new("end_end_at_limit", {"right": ending_at(END), "top": ending_at(near)})
    new("end_end_past", {"right": ending_at(END + STEP), "top": ending_at(near)})

    # Gaps on the bottom side, early and late, and two unequal gaps in both orders
    new("gap_at_limit", {"bottom": with_gaps([GAP])})
    new("gap_past_early", {"bottom": with_gaps([GAP + STEP])})
    new("gap_past_late", {"bottom": with_gaps([GAP + STEP], late=True)})
    new("gaps_larger_first", {"bottom": with_gaps([GAP + 2 * STEP, GAP - 2 * STEP])})
    new("gaps_larger_last", {"bottom": with_gaps([GAP - 2 * STEP, GAP + 2 * STEP])})

    # Two rings, the outer one without its left side's cuts, drawn in both orders
    for name, order in (("two_rings_outer_first", ("outer", "inner")), ("two_rings_inner_first", ("inner", "outer"))):
        cell = layout.create_cell(name)
        for ring in order:
            if ring == "outer":
                draw_ring(layout, cell, layers, {"left": []})
            else:
                draw_ring(layout, cell, layers, origin=(2.0, 2.0), size=6.0)

    # A good ring placed in a subcell, moved and mirrored
    child = layout.create_cell("ring_child")
    draw_ring(layout, child, layers)
    parent = layout.create_cell("good_in_subcell")
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M90, db.Vector(25000, -7000))))

    # No closed ring: a bar of tap with cuts, and a ring open on one side
    bar = layout.create_cell("no_ring_bar")
    bar.shapes(layout.layer(*layers["tap"])).insert(db.Box(0, 0, 10000, 420))
    bar.shapes(layout.layer(*layers["cut"])).insert(db.Box(130, 130, 290, 290))
    open_ring = layout.create_cell("no_ring_open")
    draw_ring(layout, open_ring, layers)
    open_ring.shapes(layout.layer(*layers["tap"])).clear()
    piece = db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(420, 420, 9580, 10000))
    open_ring.shapes(layout.layer(*layers["tap"])).insert(piece)

    layout.write(path)
    print(f"draw_cases.py: wrote {len(list(layout.top_cells()))} top cells for {kit} to {path}", flush=True)


# Copy a GDS with the cuts of one side of a cell's ring removed
# The side is the strip WIDTH um in from the edge of the cell's tap, without the corners.
def cut_side(kit, source, cell_name, side, width, path):
    layers = ring_contacts.kit_layers(kit)
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"draw_cases.py: {source} has no cell {cell_name}")
    tap = layout.find_layer(db.LayerInfo(*layers["tap"]))
    cut = layout.find_layer(db.LayerInfo(*layers["cut"]))
    outer = cell.dbbox_per_layer(tap)
    w = width
    strip = {
        "left": (outer.left, outer.bottom + w, outer.left + w, outer.top - w),
        "right": (outer.right - w, outer.bottom + w, outer.right, outer.top - w),
        "bottom": (outer.left + w, outer.bottom, outer.right - w, outer.bottom + w),
        "top": (outer.left + w, outer.top - w, outer.right - w, outer.top),
    }[side]
    removed = 0
    for shape in list(cell.shapes(cut).each()):
        centre = shape.dbbox().center()
        if strip[0] < centre.x < strip[2] and strip[1] < centre.y < strip[3]:
            cell.shapes(cut).erase(shape)
            removed += 1
    if not removed:
        raise SystemExit(f"draw_cases.py: {cell_name} has no cut on its {side} side to remove")
    layout.write(path)
    print(f"draw_cases.py: removed {removed} cuts of the {side} side of {cell_name} into {path}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) == 3:
        draw_cases(sys.argv[1], sys.argv[2])
    elif len(sys.argv) == 8 and sys.argv[1] == "cut":
        cut_side(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5], float(sys.argv[6]), sys.argv[7])
    else:
        raise SystemExit("usage: draw_cases.py KIT OUT.gds | draw_cases.py cut KIT IN.gds CELL SIDE WIDTH OUT.gds")
