# Guard ring check cases

import math
import os
import sys

import klayout.db as db

# Import the check without writing its bytecode into checks/
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "checks"))
import guard_ring  # noqa: E402

# The kit's npn cell, its GDS under PDK_ROOT, and the gap between two devices' regions in um
# The gap is the deep n-well spacing on SKY130 (dnwell.3), and abutted cells on SG13G2.
DEVICES = {
    "sky130": ("sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds", "sky130_fd_pr__rf_npn_05v5_W1p00L1p00", 6.3),
    "sg13g2": ("ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds", "npn13G2", 1.8),
}

# n implant of each kit, for a ring of n+ tap
N_IMPLANT = {"sky130": "nsdm.drawing", "sg13g2": "nSD.drawing"}

# Ring of the drawn cases, in um
# The adapters' ring width, cuts of the kit's size on its centre line at the pitch that Magic draws.
WIDTH = 0.5
CUT = {"sky130": 0.17, "sg13g2": 0.16}
PITCH = 0.34
IMPLANT_OVER = 0.125
CONDUCTOR_OVER = 0.08
MARGIN = 1.0
STEP = 0.005
GAP = guard_ring.GAP_MAX


# Positions from A to B, evenly spread at the pitch or less, on the 1 nm grid
def spread(a, b):
    steps = max(1, math.ceil((b - a) / PITCH - 1e-9))
    return [round(a + (b - a) * k / steps, 3) for k in range(steps + 1)]


# Case drawer of one kit
class Cases:
    def __init__(self, kit):
        self.kit = kit
        self.facts = guard_ring.KITS[kit]
        _, self.sources = guard_ring.kit_layer_sources(kit)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.device = self.read_device()

    # Copy the kit's npn cell
    def read_device(self):
        path, name, self.device_gap = DEVICES[self.kit]
        kit_layout = db.Layout()
        kit_layout.read(os.path.join(os.environ["PDK_ROOT"], path))
        source = kit_layout.cell(name)
        if source is None:
            raise SystemExit(f"draw_cases.py: the kit's {path} has no cell {name}")
        device = self.layout.create_cell(name)
        device.copy_tree(source)
        return device

    # Layer index of a named layer
    def layer(self, name):
        return self.layout.layer(*self.sources[name])

    # Box in database units from um
    def box(self, x1, y1, x2, y2):
        return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))

    # Region of the device cell relative to its origin, in um
    def device_region(self):
        found = db.Region()
        for name in self.facts["region"]:
            found.insert(self.device.begin_shapes_rec(self.layer(name)))
        return found.bbox().to_dtype(self.layout.dbu)

    # Origins of COUNT devices in a row from X, their regions GAP apart
    # Returns the origins and the box of the cells in um.
    def row(self, x, y=0.0, count=2, gap=None):
        gap = self.device_gap if gap is None else gap
        region = self.device_region()
        pitch = region.width() + gap
        origins = [(x + k * pitch - region.left, y - region.bottom) for k in range(count)]
        cell = self.device.dbbox()
        first, last = origins[0], origins[-1]
        box = (first[0] + cell.left, first[1] + cell.bottom, last[0] + cell.right, last[1] + cell.top)
        return origins, box

    # Place a row of devices
    def devices(self, cell, x, y=0.0, count=2, gap=None):
        origins, box = self.row(x, y, count, gap)
        for origin in origins:
            cell.insert(db.DCellInstArray(self.device.cell_index(), db.DTrans(db.DVector(*origin))))
        return box

    # Draw a ring around an inner box
    # CUTS maps a cut layer to its positions along the bottom side, GAPS maps a layer to the y
    # of a gap of one grid step across its left side, from the side's middle, and PARTS names
    # what is drawn. With FULL the conductors cover the whole width of the ring.
    def ring(self, cell, inner, label=guard_ring.NET, cuts=None, gaps=None, width=WIDTH,
             implant=None, parts=("tap", "cuts", "conductors", "label"), full=False):
        x1, y1, x2, y2 = inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width
        line = width / 2
        cuts, gaps = cuts or {}, gaps or {}

        # Band of a layer around the ring's centre line
        def band(half):
            outer = db.Region(self.box(x1 + line - half, y1 + line - half, x2 - line + half, y2 - line + half))
            return outer - db.Region(self.box(x1 + line + half, y1 + line + half, x2 - line - half, y2 - line - half))

        # Cut a gap across the left side
        def paint(name, shapes):
            if name in gaps:
                middle = (y1 + y2) / 2 + gaps[name]
                shapes -= db.Region(self.box(x1 - 1, middle, x1 + width + 1, middle + STEP))
            cell.shapes(self.layer(name)).insert(shapes)

        if "tap" in parts:
            paint(self.facts["tap"], band(width / 2))
            paint(implant or self.facts["implant"], band(width / 2 + IMPLANT_OVER))

        # Cuts on the centre line, each side from corner to corner
        size = CUT[self.kit]
        for kind, name in self.facts["stack"]:
            if kind == "cut" and "cuts" in parts:
                centres = set()
                for p in spread(y1 + line, y2 - line):
                    centres |= {(x1 + line, p), (x2 - line, p)}
                for p in cuts.get(name, spread(x1 + line, x2 - line)):
                    centres.add((p, y1 + line))
                for p in spread(x1 + line, x2 - line):
                    centres.add((p, y2 - line))
                shapes = db.Region()
                for x, y in centres:
                    shapes.insert(self.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
                paint(name, shapes)
            elif kind == "conductor" and "conductors" in parts:
                paint(name, band(width / 2 if full else size / 2 + CONDUCTOR_OVER))

        # Label the metal in the middle of the top side
        if label and "label" in parts:
            for text in label.split():
                at = db.Trans(round((x1 + x2) / 2 * 1000), round((y2 - line) * 1000))
                cell.shapes(self.layer(self.facts["labels"][0])).insert(db.Text(text, at))
        return x1, y1, x2, y2

    # Bottom side's positions of a cut layer with one gap in the middle
    def with_gap(self, inner, size):
        x1, x2 = inner[0] - WIDTH / 2, inner[2] + WIDTH / 2
        middle = round(round((x1 + x2) / 2 / STEP) * STEP, 3)
        return spread(x1, middle) + spread(round(middle + size, 3), x2)

    # Box around placed devices with the margin
    @staticmethod
    def around(placed):
        return placed[0] - MARGIN, placed[1] - MARGIN, placed[2] + MARGIN, placed[3] + MARGIN

    # Write one top cell to its own GDS
    def write(self, cell, folder):
        path = os.path.join(folder, f"{cell.name}.gds")
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(cell.cell_index())
        self.layout.write(path, options)
        return path

    # Draw every case, one GDS each
    def draw(self, folder):
        cells = []

        def new(name):
            cell = self.layout.create_cell(name)
            cells.append(cell)
            return cell

        # A good ring, and no ring
        cell = new("good")
        self.ring(cell, self.around(self.devices(cell, 0)))
        cell = new("no_ring")
        self.devices(cell, 0)

        # A gap of one grid step in the tap and in the metal
        metal = self.facts["stack"][-1][1]
        for name, layer in (("tap_gap", self.facts["tap"]), ("metal1_gap", metal)):
            cell = new(name)
            self.ring(cell, self.around(self.devices(cell, 0)), gaps={layer: 0.1})

        # Cuts a gap apart and one grid step more, each cut layer alone
        for kind, name in self.facts["stack"]:
            if kind != "cut":
                continue
            short = name.split(".")[0].lower()
            for case, size in ((f"cut_gap_at_limit_{short}", GAP), (f"cut_gap_past_{short}", GAP + STEP)):
                cell = new(case)
                inner = self.around(self.devices(cell, 0))
                self.ring(cell, inner, cuts={name: self.with_gap(inner, size)})

        # Only the devices' own rings, with contacts, metal and the label added
        # On SG13G2 the own rings of neighbours abut, and the metal covers them, so that they
        # close around both devices.
        cell = new("own_rings")
        self.devices(cell, 0, gap=2 * self.facts["own_ring"] or None)
        tap = db.Region(self.device.begin_shapes_rec(self.layer(self.facts["tap"]))).merged()
        for instance in cell.each_inst():
            for piece in tap.each():
                if piece.holes():
                    hull = piece.bbox().to_dtype(self.layout.dbu).transformed(instance.dcplx_trans)
                    hole = db.Polygon(list(piece.each_point_hole(0))).bbox().to_dtype(self.layout.dbu)
                    width = hole.left - piece.bbox().to_dtype(self.layout.dbu).left
                    inner = (hull.left + width, hull.bottom + width, hull.right - width, hull.top - width)
                    self.ring(cell, inner, width=width, parts=("cuts", "conductors", "label"), full=True)

        # A ring beside the array
        cell = new("ring_beside")
        placed = self.devices(cell, 0)
        inner = self.around(placed)
        shift = inner[2] - inner[0] + 5.0
        self.ring(cell, (inner[0] + shift, inner[1], inner[2] + shift, inner[3]))

        # Labels
        for name, label in (("label_none", ""), ("label_other", "VDD"), ("label_vss_and_other", "VSS VDD")):
            cell = new(name)
            self.ring(cell, self.around(self.devices(cell, 0)), label=label)

        # Tap in an n-well, all round and on one side
        well = self.layer(self.facts["wells"][0])
        for name in ("tap_in_nwell", "tap_side_in_nwell"):
            cell = new(name)
            x1, y1, x2, y2 = self.ring(cell, self.around(self.devices(cell, 0)))
            shapes = db.Region(self.box(x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5))
            if name == "tap_in_nwell":
                shapes -= db.Region(self.box(x1 + WIDTH + 0.5, y1 + WIDTH + 0.5, x2 - WIDTH - 0.5, y2 - WIDTH - 0.5))
            else:
                shapes &= db.Region(self.box(x1 - 0.5, y1 - 0.5, x1 + WIDTH + 0.5, y2 + 0.5))
            cell.shapes(well).insert(shapes)

        # A ring of n+ tap
        cell = new("ring_n_plus")
        self.ring(cell, self.around(self.devices(cell, 0)), implant=N_IMPLANT[self.kit])

        # Two arrays, one ringed, in both orders
        for name, ringed_first in (("two_arrays_ringed_first", True), ("two_arrays_ringed_last", False)):
            cell = new(name)
            left = self.devices(cell, 0)
            right_x = left[2] + guard_ring.ARRAY_SPACE * 4
            if ringed_first:
                self.ring(cell, self.around(left))
                self.devices(cell, right_x)
            else:
                self.ring(cell, self.around(self.devices(cell, right_x)))

        # Two devices the array space apart and one grid step more, in one ring
        for name, gap in (("array_space_at_limit", guard_ring.ARRAY_SPACE),
                          ("array_space_past", guard_ring.ARRAY_SPACE + STEP)):
            cell = new(name)
            self.ring(cell, self.around(self.devices(cell, 0, gap=gap)))

        # A GDS with a cell and no array
        new("no_array")

        for cell in cells:
            self.write(cell, folder)
        print(f"draw_cases.py: wrote {len(cells)} cases for {self.kit} to {folder}", flush=True)

    # Place two devices in the hole of a ring that Magic drew
    def place(self, source, path):
        layout = db.Layout()
        layout.read(source)
        top = layout.top_cell()
        tap = db.Region(top.begin_shapes_rec(layout.find_layer(db.LayerInfo(*self.sources[self.facts["tap"]]))))
        rings = [p for p in tap.merged().each() if p.holes()]
        if not rings:
            raise SystemExit(f"draw_cases.py: {source} has no closed ring of tap")
        hole = db.Polygon(list(max(rings, key=lambda p: p.area()).each_point_hole(0))).bbox().to_dtype(layout.dbu)
        device = layout.create_cell(self.device.name)
        device.copy_tree(self.device)
        self.layout, self.device = layout, device

        # Centre the row in the hole
        _, box = self.row(0.0)
        self.devices(top, hole.center().x - (box[0] + box[2]) / 2, hole.center().y - (box[1] + box[3]) / 2)
        layout.write(path)
        print(f"draw_cases.py: placed two {device.name} in the ring of {top.name} into {path}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) == 3:
        Cases(sys.argv[1]).draw(sys.argv[2])
    elif len(sys.argv) == 5 and sys.argv[1] == "place":
        Cases(sys.argv[2]).place(sys.argv[3], sys.argv[4])
    else:
        raise SystemExit("usage: draw_cases.py KIT FOLDER | draw_cases.py place KIT IN.gds OUT.gds")
