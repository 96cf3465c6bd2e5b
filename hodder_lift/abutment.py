# ---------------------------------------------------------------------------
# abutment.py: built stages placed boundary to boundary
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from hodder_lift import kits, outputs
from hodder_lift.checks.inputs import CheckError, read
from hodder_lift.layout.draw import gds_bytes

# Neighbours in a branch, left to right: HIGH of the left stage meets LOW of
# the right one. The lower branch runs N stages into a P output stage, the
# upper one an N input stage into P stages.
PAIRS = (
    ("pair_nn", "pump_stage_n", "pump_stage_n"),
    ("pair_np", "pump_stage_n", "pump_stage_p"),
    ("pair_pp", "pump_stage_p", "pump_stage_p"),
)


class AbutmentError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading a built stage
# ---------------------------------------------------------------------------

def boundary(layout, cell, kit):
    index = layout.find_layer(*kit.LAYERS["boundary"])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    if region.count() != 1:
        raise AbutmentError(f"{cell.name}: {region.count()} boundary shapes, not one")
    return region.bbox()


def pin(layout, cell, kit, port):
    """Point of the port's one label on metal 2."""
    index = layout.find_layer(*kit.LABELS["met2"])
    found = []
    if index is not None:
        found = [shape.text.trans.disp for shape in cell.each_shape(index)
                 if shape.is_text() and shape.text.string == port]
    if len(found) != 1:
        raise AbutmentError(f"{cell.name}: {len(found)} labels {port} on metal 2, not one")
    return found[0]


# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------

def pair(name, left_path, right_path, kit):
    """Layout of the two stages with the left's right edge on the right's left edge."""
    target = db.Layout()
    target.dbu = kit.DBU
    top = target.create_cell(name)

    copies, placed = {}, []
    for path, port in ((left_path, "HIGH"), (right_path, "LOW")):
        source, cell = read(path)
        if abs(source.dbu - kit.DBU) > 1e-12:
            raise AbutmentError(f"{path}: database unit {source.dbu} um, not the kit's {kit.DBU} um")
        if cell.name not in copies:
            copies[cell.name] = target.create_cell(cell.name)
            copies[cell.name].copy_tree(cell)
        placed.append((copies[cell.name], boundary(source, cell, kit), pin(source, cell, kit, port)))

    (left, left_edge, high), (right, right_edge, low) = placed
    shift = db.Vector(left_edge.right - right_edge.left, high.y - low.y)
    top.insert(db.CellInstArray(left.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(right.cell_index(), db.Trans(shift)))
    return target


def build(folder, kit):
    """GDS bytes of every pair of the stages built in folder."""
    return {f"{name}.gds": gds_bytes(pair(name, folder / f"{left}.gds", folder / f"{right}.gds", kit))
            for name, left, right in PAIRS}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.abutment",
                                     description="place built stages boundary to boundary")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True, type=Path, help="folder of the pairs")
    parser.add_argument("folder", type=Path, help="folder of the built stages")
    options = parser.parse_args(argv)

    try:
        kit = kits.load(options.kit)
        files = build(options.folder, kit)
        outputs.write(options.out, files)
    except (kits.KitError, CheckError, AbutmentError, outputs.OutputError) as error:
        print(f"abutment: error: {error}", file=sys.stderr)
        return 2

    print(f"abutment: wrote {len(files)} pairs to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
