# ---------------------------------------------------------------------------
# hv_spacing.py: SKY130 high-voltage well and diffusion spacings
# ---------------------------------------------------------------------------

import sys
from collections import namedtuple

from hodder_lift.checks import spacing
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

Result = namedtuple("Result", "path cell hv hv_nwell hv_ndiff violations")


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
        violations += spacing.violations(path, cell.name, dbu, name, description, rules[rule],
                                         regions[first], regions[second])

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
    return (f"{result.path}: {result.cell}: checked {result.hv_nwell} HV n-well and "
            f"{result.hv_ndiff} HV n+ diffusion polygons; "
            f"{spacing.verdicts([name for name, *_ in RULES], result.violations)}")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    return spacing.main("hv_spacing", "check the kit's HV n-well and diffusion spacings", DEFAULT_KIT,
                        check, summary, argv)


if __name__ == "__main__":
    sys.exit(main())
