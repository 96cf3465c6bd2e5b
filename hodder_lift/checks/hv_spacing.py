# ---------------------------------------------------------------------------
# hv_spacing.py: SKY130 high-voltage well and diffusion spacings
# ---------------------------------------------------------------------------

import sys
from collections import namedtuple

import klayout.db as db

from hodder_lift import kits
from hodder_lift.checks import inputs
from hodder_lift.checks.inputs import CheckError, flat, gds_files, layer_map, read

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

LAYERS = ("nwell", "diff", "tap", "hvi")

Violation = namedtuple("Violation", "path cell rule description distance limit box")
Result    = namedtuple("Result", "path cell hv hv_nwell hv_ndiff violations")


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

def kit_facts(kit):
    """Layer numbers and rule values (um) of the check, from the kit module."""
    name   = getattr(kit, "NAME", "the kit")
    rules  = getattr(kit, "RULES", {})
    layers = layer_map(kit, LAYERS)
    for _, rule, *_ in RULES:
        if rule not in rules:
            raise CheckError(f"kit {name}: rule '{rule}' is missing from RULES")
    return layers, {rule: rules[rule] for _, rule, *_ in RULES}


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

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
    options = inputs.arguments("hv_spacing", "check the kit's HV n-well and diffusion spacings", DEFAULT_KIT, argv)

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
