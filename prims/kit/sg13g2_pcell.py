# Kit PCell to GDS

import os
import shutil
import sys
import tempfile

USAGE = "usage: sg13g2_pcell.py DEVICE CELL GDS NAME=VALUE..."


# Read the arguments
def arguments(argv):
    if len(argv) < 4:
        raise SystemExit(USAGE)
    device, cell, gds = argv[1:4]
    parameters = {}
    for item in argv[4:]:
        name, equals, value = item.partition("=")
        if not equals or not name:
            raise SystemExit(f"sg13g2_pcell.py: '{item}' is not NAME=VALUE")
        parameters[name] = int(value) if value.isdigit() else value
    return device, cell, gds, parameters


def main(argv):
    device, cell, gds, parameters = arguments(argv)

    # Load the kit's PCell library
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise SystemExit("sg13g2_pcell.py: PDK_ROOT is not set")
    library_path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [library_path, os.path.join(library_path, "pycell4klayout-api", "source", "python")]
    import klayout.db as db

    # Give the kit's library a temporary folder of its own
    # On loading it writes its preprocessed modules under fixed names in the temporary folder and
    # removes them, so that two runs at once, as in a fault build beside a gallery build, break
    # each other.
    private = tempfile.mkdtemp(prefix="krab_pcell_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("sg13g2_pcell.py: the kit's PCell library SG13_dev did not load")

    # Draw the PCell as a static cell of our name
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"sg13g2_pcell.py: the library has no PCell {device}")
    for name, value in parameters.items():
        if name not in variant.pcell_parameters_by_name():
            raise SystemExit(f"sg13g2_pcell.py: {device} has no parameter {name}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = cell

    # Write without time stamps or PCell context, so that the same call gives the same bytes
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_cell(static.cell_index())
    temporary = gds + ".tmp"
    layout.write(temporary, options)
    os.replace(temporary, gds)
    print(f"sg13g2_pcell.py: wrote {gds} ({device} {cell})")


if __name__ == "__main__":
    main(sys.argv)
