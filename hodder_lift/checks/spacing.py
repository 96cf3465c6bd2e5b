# ---------------------------------------------------------------------------
# spacing.py: violations and report of the spacing checks
# ---------------------------------------------------------------------------

import sys
from collections import namedtuple

import klayout.db as db

from hodder_lift import kits
from hodder_lift.checks import inputs
from hodder_lift.checks.inputs import CheckError

Violation = namedtuple("Violation", "path cell rule description distance limit box")


def violations(path, cell, dbu, name, description, limit, first, second):
    """Every pair of facing outside edges of first and second closer than limit (um)."""
    pairs = first.separation_check(second, int(round(limit / dbu)), False, db.Metrics.Euclidian)
    found = []
    for pair in pairs.each():
        box = pair.bbox()
        found.append(Violation(path, cell, name, description, pair.distance() * dbu, limit,
                               (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))
    return found


def verdicts(rules, found):
    """Pass or fail with a count for each rule name."""
    counts = [(name, sum(violation.rule == name for violation in found)) for name in rules]
    return ", ".join(f"{name} {'fail (' + str(count) + ')' if count else 'pass'}" for name, count in counts)


def line(violation):
    x1, y1, x2, y2 = violation.box
    return (f"{violation.path}: {violation.cell}: {violation.rule} {violation.description}: "
            f"{violation.distance:.3f} um < {violation.limit:.3f} um "
            f"at ({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um")


def main(module, description, default_kit, check, summary, argv):
    """Command of one spacing check: 0 clean, 1 violations, 2 when it cannot run."""
    options = inputs.arguments(module, description, default_kit, argv)
    try:
        results = check(options.paths, kits.load(options.kit))
    except (kits.KitError, CheckError) as error:
        print(f"{module}: error: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(f"{module}: {summary(result)}")
        for violation in result.violations:
            print(f"{module}: {line(violation)}")

    count = sum(len(result.violations) for result in results)
    if count:
        print(f"{module}: FAIL, {count} violations in {len(results)} files")
        return 1
    print(f"{module}: PASS, no violation in {len(results)} files")
    return 0
