# ---------------------------------------------------------------------------
# inputs.py: GDS inputs and kit layers of the layout checks
# ---------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x02"


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def arguments(module, description, default_kit, argv):
    """Kit and paths of one check's command line; with no default kit, --kit is required."""
    parser = argparse.ArgumentParser(prog=f"python -m hodder_lift.checks.{module}", description=description)
    parser.add_argument("--kit", default=default_kit, required=default_kit is None)
    parser.add_argument("paths", nargs="+", type=Path, metavar="FILE_OR_DIR")
    return parser.parse_args(argv)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def walk(folder):
    """Every file under folder; an unreadable folder is an error, not a skip."""
    def fail(error):
        raise CheckError(f"{error.filename}: cannot read the folder ({error.strerror})")

    for parent, _, names in os.walk(folder, onerror=fail):
        yield from (Path(parent) / name for name in names)


def gds_files(paths):
    """Every GDS file named or held in a folder under paths."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    paths = [Path(path) for path in paths]
    if not paths:
        raise CheckError("no file or folder given")

    found = []
    for path in paths:
        if not path.exists():
            raise CheckError(f"{path}: no such file or folder")
        if path.is_dir():
            held = sorted(file for file in walk(path) if file.suffix == ".gds")
            if not held:
                raise CheckError(f"{path}: the folder holds no .gds file")
            found.extend(held)
        else:
            found.append(path)
    return found


def read(path):
    """Layout and its single top cell."""
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise CheckError(f"{path}: cannot read the file ({error.strerror})") from None
    if len(header) < 4 or header[2:4] != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read the GDS ({error})") from None

    top_cells = [cell.name for cell in layout.top_cells()]
    if len(top_cells) != 1:
        raise CheckError(f"{path}: the GDS must have one top cell, found {len(top_cells)} {top_cells}")
    return layout, layout.top_cells()[0]


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

def layer_map(kit, names):
    """(layer, datatype) of each generic name, from the kit module's LAYERS."""
    kit_name = getattr(kit, "NAME", "the kit")
    layers   = getattr(kit, "LAYERS", {})
    for name in names:
        if name not in layers:
            raise CheckError(f"kit {kit_name}: layer '{name}' is missing from LAYERS (missing layer map)")
    return {name: layers[name] for name in names}


def flat(layout, cell, number):
    """Flat region of one (layer, datatype) under cell; empty if absent."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
