# POR devices from the kit's KLayout PCells
#
# Usage: python3 layout/por_devices.py OUT.gds RES_W_UM RES_L_UM PNP_W_UM PNP_L_UM
#
# Magic's own rhigh and pnpMPA generators give GDS that the kit's decks
# refuse (no EXTBlock and nSD on the resistor, no device in the pnp), so
# these two come from the kit's PCells and are read into Magic read-only.

import atexit
import os
import shutil
import sys
import tempfile


# Load the kit's PCell library
def library():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        sys.exit("por_devices: PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        sys.exit(f"por_devices: no KLayout PCells under {python}")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import klayout.db as db

    # The library writes each preprocessed module to TMPDIR/<module>_pre.py
    # and deletes it, so two builds at once break each other; each run
    # takes a temporary folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="por_devices_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)

    # The PCells import pya, which the klayout module provides as klayout.db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401

    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        sys.exit("por_devices: the kit's PCell library SG13_dev did not load")
    return db, found


# Add one flat cell of a PCell with the given parameters
def place(db, lib, out, name, pcell, params):
    decl = lib.layout().pcell_declaration(pcell)
    values = {p.name: p.default for p in decl.get_parameters()}
    unknown = set(params) - set(values)
    if unknown:
        sys.exit(f"por_devices: {pcell} has no parameter {sorted(unknown)}")
    values.update(params)
    variant = out.add_pcell_variant(lib, lib.layout().pcell_id(pcell), values)
    cell = out.create_cell(name)
    cell.insert(db.CellInstArray(variant, db.Trans()))
    cell.flatten(True)
    box = cell.dbbox()
    print(f"por_devices: {name} {box.width():.3f} x {box.height():.3f} um")


def main(argv):
    if len(argv) != 6:
        sys.exit("usage: por_devices.py OUT.gds RES_W_UM RES_L_UM PNP_W_UM PNP_L_UM")
    try:
        res_w, res_l, pnp_w, pnp_l = (float(x) for x in argv[2:])
    except ValueError:
        sys.exit(f"por_devices: sizes must be numbers, not {argv[2:]}")
    db, lib = library()

    # Write the two cells alone, with no PCell context
    out = db.Layout()
    out.dbu = 0.001
    place(db, lib, out, "por_rhigh", "rhigh", {"w": f"{res_w}u", "l": f"{res_l}u", "b": "0"})
    place(db, lib, out, "por_pnp", "pnpMPA", {"w": f"{pnp_w}u", "l": f"{pnp_l}u"})
    keep = {out.cell_by_name("por_rhigh"), out.cell_by_name("por_pnp")}
    for index in [c.cell_index() for c in out.each_cell() if c.cell_index() not in keep]:
        out.delete_cell(index)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    out.write(argv[1], options)


if __name__ == "__main__":
    main(sys.argv)
