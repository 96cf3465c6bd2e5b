# ---------------------------------------------------------------------------
# nbl_spacing.py: SG13G2 buried n-layer spacing between wells
# ---------------------------------------------------------------------------

import sys
from collections import namedtuple

import klayout.db as db

from hodder_lift.checks import spacing
from hodder_lift.checks.inputs import CheckError, flat, gds_files, layer_map, read

DEFAULT_KIT = "ihp-sg13g2"

# The kit's deck judges these rules between regions of different nets only,
# and its connectivity joins every node of a stage (Activ is not cut by the
# gate), so two stages whose pins meet are one net to it. Here each merged
# island of nBuLay and NWell counts as a net of its own. NW.b1 is applied
# only between islands that hold nBuLay, since plain NWell islands are often
# one supply.
RULES = (
    # name     kit rule               first    second   both buried  description
    ("NBL.c", "dnwell_space",         "nbl",   "nbl",   True,  "nBuLay spacing to the nBuLay of another well"),
    ("NBL.d", "dnwell_nwell_space",   "nbl",   "nwell", False, "nBuLay spacing to the NWell of another well"),
    ("NW.b1", "nwell_space_isolated", "nwell", "nwell", True,  "NWell spacing to the NWell of another buried well"),
)

# nBuLay that the kit derives under wide NWell: shrink, then grow (um)
GENERATED = ("nbl_from_nwell_shrink", "nbl_from_nwell_grow")

LAYERS = ("dnwell", "nwell")

Island = namedtuple("Island", "nbl nwell")
Result = namedtuple("Result", "path cell buried violations")


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

def kit_facts(kit):
    """Layer numbers and rule values (um) of the check, from the kit module."""
    name   = getattr(kit, "NAME", "the kit")
    rules  = getattr(kit, "RULES", {})
    layers = layer_map(kit, LAYERS)
    needed = [rule for _, rule, *_ in RULES] + list(GENERATED)
    for rule in needed:
        if rule not in rules:
            raise CheckError(f"kit {name}: rule '{rule}' is missing from RULES")
    return layers, {rule: rules[rule] for rule in needed}


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def islands(nbl, nwell):
    """Each merged island of nBuLay and NWell, with its own parts of both."""
    found = []
    for polygon in (nbl + nwell).merged().each():
        piece = db.Region(polygon)
        found.append(Island((nbl & piece).merged(), (nwell & piece).merged()))
    return found


def check_layout(path, layout, cell, layers, rules):
    dbu = layout.dbu

    def size(rule):
        return int(round(rules[rule] / dbu))

    nwell = flat(layout, cell, layers["nwell"]).merged()
    drawn = flat(layout, cell, layers["dnwell"]).merged()
    generated = nwell.sized(-size(GENERATED[0])).sized(size(GENERATED[1]))
    nbl = (drawn + generated).merged()

    wells = islands(nbl, nwell)
    buried = sum(not island.nbl.is_empty() for island in wells)

    violations = []
    for i, first in enumerate(wells):
        for second in wells[i + 1:]:
            for name, rule, one, other, both_buried, description in RULES:
                if both_buried and (first.nbl.is_empty() or second.nbl.is_empty()):
                    continue
                # NBL.d is not symmetric, so both islands take each part
                orders = [(first, second)] if one == other else [(first, second), (second, first)]
                for a, b in orders:
                    left, right = getattr(a, one), getattr(b, other)
                    if not left.is_empty() and not right.is_empty():
                        violations += spacing.violations(path, cell.name, dbu, name, description,
                                                         rules[rule], left, right)

    violations.sort(key=lambda violation: (violation.rule, violation.box, violation.distance))
    return Result(path, cell.name, buried, violations)


def check(paths, kit):
    """Result of every GDS under paths; fails when no file holds nBuLay."""
    layers, rules = kit_facts(kit)
    results = []
    for path in gds_files(paths):
        layout, cell = read(path)
        results.append(check_layout(path, layout, cell, layers, rules))

    if not any(result.buried for result in results):
        raise CheckError("nothing was checked: no file holds nBuLay")
    return results


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def summary(result):
    if not result.buried:
        return f"{result.path}: {result.cell}: no nBuLay, rules do not apply"
    return (f"{result.path}: {result.cell}: {result.buried} wells with nBuLay; "
            f"{spacing.verdicts([name for name, *_ in RULES], result.violations)}")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    return spacing.main("nbl_spacing", "check the buried n-layer spacing between wells", DEFAULT_KIT,
                        check, summary, argv)


if __name__ == "__main__":
    sys.exit(main())
