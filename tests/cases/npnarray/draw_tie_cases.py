# Cases of the tie distance measure

import os
import sys

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
from ring_contacts import Stop, layer_sources  # noqa: E402

NAMES = {"activ": "Activ.drawing", "psd": "pSD.drawing", "nwell": "NWell.drawing", "cont": "Cont.drawing",
         "metal1": "Metal1.drawing"}

# A tie cut at its lower left corner, in um
# The cut is 0.16 um square, with its Activ, pSD and Metal1 around it.
TIE = {"cont": (0, 0, 0.16, 0.16), "activ": (-0.07, -0.07, 0.23, 0.23), "psd": (-0.2, -0.2, 0.36, 0.36),
       "metal1": (-0.05, -0.05, 0.21, 0.21)}

# Each case: its ties (x, y, layers left out, in NWell) and its N+ boxes
# In at_limit the farthest point of the N+ box is 20 um right of the cut, in off_axis 12 um right
# and 16 um above its corner. The _past cases move it one grid step farther. In the near_tie
# cases the nearer of two ties is 5 um from the box, on either side.
CASES = {
    "at_limit": ([(0, 0, (), False)], [(19.16, 0, 20.16, 0.16)]),
    "past_limit": ([(0, 0, (), False)], [(19.16, 0, 20.165, 0.16)]),
    "off_axis": ([(0, 0, (), False)], [(10.16, 8.16, 12.16, 16.16)]),
    "off_axis_past": ([(0, 0, (), False)], [(10.16, 8.16, 12.165, 16.16)]),
    "far_left": ([(0, 0, (), False)], [(-15.0, 0, -14.0, 0.16), (9.16, 0, 10.16, 0.16)]),
    "far_right": ([(0, 0, (), False)], [(-10.0, 0, -9.0, 0.16), (14.16, 0, 15.16, 0.16)]),
    "near_tie_left": ([(-5.16, 0, (), False), (8.32, 0, (), False)], [(0, 0, 0.16, 0.16)]),
    "near_tie_right": ([(-8.32, 0, (), False), (5.16, 0, (), False)], [(0, 0, 0.16, 0.16)]),
    "no_cont": ([(0, 0, ("cont",), False)], [(5.16, 0, 6.16, 0.16)]),
    "no_metal1": ([(0, 0, ("metal1",), False)], [(5.16, 0, 6.16, 0.16)]),
    "tie_in_nwell": ([(0, 0, (), True)], [(5.16, 0, 6.16, 0.16)]),
    "no_nplus": ([(0, 0, (), False)], []),
}


# Draw one case into a GDS
def draw(path, ties, nplus, layers):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(os.path.splitext(os.path.basename(path))[0])
    index = {role: layout.layer(*layers[name]) for role, name in NAMES.items()}

    def box(role, x1, y1, x2, y2):
        cell.shapes(index[role]).insert(db.DBox(x1, y1, x2, y2))

    for x, y, left_out, in_nwell in ties:
        for role, (x1, y1, x2, y2) in TIE.items():
            if role not in left_out:
                box(role, x + x1, y + y1, x + x2, y + y2)
        if in_nwell:
            box("nwell", x - 1.0, y - 1.0, x + 1.16, y + 1.16)
    for x1, y1, x2, y2 in nplus:
        box("activ", x1, y1, x2, y2)
    layout.write(path)


def main():
    if len(sys.argv) != 2:
        print("usage: draw_tie_cases.py FOLDER", flush=True)
        return 2
    folder = sys.argv[1]
    try:
        _, sources = layer_sources("sg13g2")
    except Stop as stop:
        print(f"draw_tie_cases: {stop}", flush=True)
        return 2
    os.makedirs(folder, exist_ok=True)
    for name, (ties, nplus) in CASES.items():
        draw(os.path.join(folder, f"{name}.gds"), ties, nplus, sources)
    print(f"draw_tie_cases: wrote {len(CASES)} cases to {folder}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
