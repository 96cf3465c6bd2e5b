# ---------------------------------------------------------------------------
# hv_spacing.py: SKY130 high-voltage well and diffusion spacings
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from hodder_lift import kits

DEFAULT_KIT = "sky130A"

# Each rule is the kit deck's separation(..., euclidian) on the same regions,
# so only outside edges facing each other are measured and a shape inside the
# HV n-well is not. As in the deck, .18 measures every diffusion and .20 every
# tap, which is stricter than the rule text's n+ diffusion and p+ tap.
RULES = (
    # name            kit rule                first       second   description
    ("hvdifftap.18", "hv_nwell_ndiff_space", "hv_nwell", "diff",  "HV n-well spacing to n+ diffusion"),
    ("hvdifftap.20", "hv_nwell_ptap_space",  "hv_nwell", "tap",   "HV n-well spacing to p+ tap"),
    ("hvdifftap.24", "hv_ndiff_nwell_space", "hv_ndiff", "nwell", "HV n+ diffusion spacing to n-well"),
)

LAYERS     = ("nwell", "diff", "tap", "hvi")
GDS_HEADER = b"\x00\x02"

Violation = namedtuple("Violation", "path cell rule description distance limit box")
Result    = namedtuple("Result", "path cell hv hv_nwell hv_ndiff violations")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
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


def kit_facts(kit):
    """Layer numbers and rule values (um) of the check, from the kit module."""
    name   = getattr(kit, "NAME", "the kit")
    layers = getattr(kit, "LAYERS", {})
    rules  = getattr(kit, "RULES", {})
    for layer in LAYERS:
        if layer not in layers:
            raise CheckError(f"kit {name}: layer '{layer}' is missing from LAYERS")
    for _, rule, *_ in RULES:
        if rule not in rules:
            raise CheckError(f"kit {name}: rule '{rule}' is missing from RULES")
    return ({layer: layers[layer] for layer in LAYERS},
            {rule: rules[rule] for _, rule, *_ in RULES})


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
# Check
# ---------------------------------------------------------------------------

def flat(layout, cell, number):
    """Flat region of one (layer, datatype) under cell; empty if absent."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check_layout(path, layout, cell, layers, rules):
    regions = {name: flat(layout, cell, number) for name, number in layers.items()}
    hvi = regions["hvi"]
    if hvi.is_empty():
        return Result(path, cell.name, False, 0, 0, [])

    # Merge the derived regions as the deck's deep mode does. A boolean result
    # comes in unjoined pieces, and each would report its own part of one edge.
    regions["hv_nwell"] = (hvi & regions["nwell"]).merged()
    regions["hv_ndiff"] = ((hvi & regions["diff"]) - regions["nwell"]).merged()

    dbu = layout.dbu
    violations = []
    for name, rule, first, second, description in RULES:
        limit = int(round(rules[rule] / dbu))
        pairs = regions[first].separation_check(regions[second], limit, False, db.Metrics.Euclidian)
        for pair in pairs.each():
            box = pair.bbox()
            violations.append(Violation(path, cell.name, name, description,
                                        pair.distance() * dbu, rules[rule],
                                        (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))

    violations.sort(key=lambda violation: (violation.rule, violation.box, violation.distance))
    return Result(path, cell.name, True,
                  regions["hv_nwell"].count(), regions["hv_ndiff"].count(),
                  violations)


def check(paths, kit):
    """Result of every GDS under paths; fails when nothing was checked."""
    layers, rules = kit_facts(kit)
    results = []
    for path in gds_files(paths):
        layout, cell = read(path)
        results.append(check_layout(path, layout, cell, layers, rules))

    if not any(result.hv_nwell or result.hv_ndiff for result in results):
        raise CheckError("nothing was checked: no file has an HV n-well or HV n+ diffusion")
    return results


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def summary(result):
    if not result.hv:
        return f"{result.path}: {result.cell}: no HV layer, rules do not apply"

    verdicts = []
    for name, *_ in RULES:
        count = sum(violation.rule == name for violation in result.violations)
        verdicts.append(f"{name} {'fail (' + str(count) + ')' if count else 'pass'}")
    return (f"{result.path}: {result.cell}: checked {result.hv_nwell} HV n-well and "
            f"{result.hv_ndiff} HV n+ diffusion polygons; {', '.join(verdicts)}")


def line(violation):
    x1, y1, x2, y2 = violation.box
    return (f"{violation.path}: {violation.cell}: {violation.rule} {violation.description}: "
            f"{violation.distance:.3f} um < {violation.limit:.3f} um "
            f"at ({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.checks.hv_spacing",
                                     description="check the kit's HV n-well and diffusion spacings")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("paths", nargs="+", type=Path, metavar="FILE_OR_DIR")
    options = parser.parse_args(argv)

    try:
        kit = kits.load(options.kit)
        results = check(options.paths, kit)
    except (kits.KitError, CheckError) as error:
        print(f"hv_spacing: error: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(f"hv_spacing: {summary(result)}")
        for violation in result.violations:
            print(f"hv_spacing: {line(violation)}")

    count = sum(len(result.violations) for result in results)
    if count:
        print(f"hv_spacing: FAIL, {count} violations in {len(results)} files")
        return 1
    print(f"hv_spacing: PASS, no violation in {len(results)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
