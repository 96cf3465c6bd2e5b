# ---------------------------------------------------------------------------
# test_nbl_spacing.py: SG13G2 buried-layer spacing check and its pairs
# ---------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from hodder_lift import abutment, kits
from hodder_lift.checks import nbl_spacing

KIT = kits.load("ihp-sg13g2")

LIMITS = {"NBL.c": 3.20, "NBL.d": 2.20, "NW.b1": 1.80}
RING   = 0.85
WELL   = (0.0, 0.0, 6.0, 6.0)


# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

def draw(path, shapes, name="case"):
    """GDS of (layer, box) shapes in um in one top cell."""
    layout = db.Layout()
    layout.dbu = KIT.DBU
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*KIT.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def isolated(x, y=0.0, size=6.0):
    """nBuLay with an NWell ring over its edge, as an N-stage draws it."""
    x1, y1, x2, y2 = x, y, x + size, y + size
    outer = (x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    return [("dnwell", (x1, y1, x2, y2)),
            ("nwell", (outer[0], outer[1], outer[2], y1 + RING)),
            ("nwell", (outer[0], y2 - RING, outer[2], outer[3])),
            ("nwell", (outer[0], y1 + RING, x1 + RING, y2 - RING)),
            ("nwell", (x2 - RING, y1 + RING, outer[2], y2 - RING))]


def buried(x, y=0.0, size=6.0):
    """nBuLay alone."""
    return [("dnwell", (x, y, x + size, y + size))]


def well(x, y=0.0, size=2.0):
    """NWell alone, too narrow for the kit to derive nBuLay under it."""
    return [("nwell", (x, y, x + size, y + size))]


def case_shapes(rule, gap):
    """Two wells right of WELL at gap, seen by rule alone."""
    right = WELL[2] + gap
    if rule == "NBL.c":
        return buried(0.0) + buried(right)
    if rule == "NBL.d":
        return buried(0.0) + well(right, 2.0)
    return [("nwell", WELL), ("dnwell", (1.0, 1.0, 5.0, 5.0)),
            ("nwell", (right, 0.0, right + 6.0, 6.0)), ("dnwell", (right + 1.0, 1.0, right + 5.0, 5.0))]


def found(violations):
    return [(violation.rule, round(violation.distance, 3)) for violation in violations]


def run_check(path):
    [result] = nbl_spacing.check([path], KIT)
    return result


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

def test_kit_carries_the_rules():
    assert {name: KIT.RULES[rule] for name, rule, *_ in nbl_spacing.RULES} == LIMITS


def test_kit_without_the_rules_stops(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", case_shapes("NBL.c", 3.2))
    assert nbl_spacing.main(["--kit", "sky130A", str(path)]) == 2
    assert "kit sky130A: rule 'nwell_space_isolated' is missing from RULES" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Limits of each rule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rule", LIMITS)
def test_under_rule_fails(tmp_path, rule, capsys):
    under = round(LIMITS[rule] - 0.01, 3)
    path = draw(tmp_path / "under.gds", case_shapes(rule, under))
    assert found(run_check(path).violations) == [(rule, under)]

    assert nbl_spacing.main([str(path)]) == 1
    output = capsys.readouterr().out
    assert f"{rule} " in output and f"{under:.3f} um < {LIMITS[rule]:.3f} um" in output
    assert "FAIL, 1 violations" in output


@pytest.mark.parametrize("rule", LIMITS)
def test_at_rule_passes(tmp_path, rule, capsys):
    path = draw(tmp_path / "at.gds", case_shapes(rule, LIMITS[rule]))
    assert run_check(path).violations == []
    assert nbl_spacing.main([str(path)]) == 0
    assert "PASS, no violation in 1 files" in capsys.readouterr().out


def test_isolated_wells_under_the_rule_fail_both_rules(tmp_path):
    # the N-stage's ring: nBuLay 3.19 um apart leaves the NWell rings 1.49 um apart
    shapes = isolated(0.0) + isolated(6.0 + 3.19)
    assert found(run_check(draw(tmp_path / "rings.gds", shapes)).violations) == [("NBL.c", 3.19), ("NW.b1", 1.49)]


def test_derived_nbulay_under_wide_nwell_is_measured(tmp_path):
    # a 6 um NWell without drawn nBuLay holds the kit's derived nBuLay 1.0 um
    # inside its edge, 3.19 um from the drawn one
    shapes = buried(0.0) + [("nwell", (6.0 + 2.19, 0.0, 6.0 + 2.19 + 6.0, 6.0))]
    violations = run_check(draw(tmp_path / "derived.gds", shapes)).violations
    assert ("NBL.c", 3.19) in found(violations)


def test_one_well_is_never_measured_against_itself(tmp_path):
    # a notch of 1 um in one nBuLay is no spacing between wells
    shapes = [("dnwell", (0.0, 0.0, 6.0, 2.0)), ("dnwell", (0.0, 3.0, 6.0, 5.0)), ("dnwell", (0.0, 0.0, 1.0, 5.0))]
    assert run_check(draw(tmp_path / "notch.gds", shapes)).violations == []


# ---------------------------------------------------------------------------
# Two violations in one layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gaps", [(3.19, 3.10), (3.10, 3.19)])
@pytest.mark.parametrize("left_first", [True, False])
def test_two_violations_are_both_named(tmp_path, gaps, left_first):
    left_gap, right_gap = gaps
    left  = buried(-left_gap - 6.0)
    right = buried(6.0 + right_gap)
    shapes = buried(0.0) + (left + right if left_first else right + left)

    result = run_check(draw(tmp_path / "two.gds", shapes))
    by_side = sorted(result.violations, key=lambda violation: violation.box[0])
    assert found(by_side) == [("NBL.c", left_gap), ("NBL.c", right_gap)]
    assert by_side[0].box[2] == pytest.approx(0.0) and by_side[1].box[0] == pytest.approx(6.0)


def test_two_files_are_both_reported(tmp_path, capsys):
    draw(tmp_path / "a.gds", case_shapes("NBL.c", 3.19), name="a")
    draw(tmp_path / "b.gds", case_shapes("NBL.d", 2.10), name="b")
    results = nbl_spacing.check([tmp_path], KIT)
    assert [(result.cell, found(result.violations)) for result in results] == [
        ("a", [("NBL.c", 3.19)]), ("b", [("NBL.d", 2.10)])]
    assert nbl_spacing.main([str(tmp_path)]) == 1
    assert "FAIL, 2 violations in 2 files" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Inputs that stop the check
# ---------------------------------------------------------------------------

def stops(capsys, arguments, message):
    code = nbl_spacing.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    assert code == 2, captured.out
    assert message in captured.err and "PASS" not in captured.out


def test_missing_gds_stops(tmp_path, capsys):
    stops(capsys, [tmp_path / "absent.gds"], "absent.gds: no such file or folder")


def test_truncated_gds_stops(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", case_shapes("NBL.c", 3.2))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    stops(capsys, [path], "cannot read the GDS")


def test_non_gds_file_stops(tmp_path, capsys):
    path = tmp_path / "notes.gds"
    path.write_text("pair_nn: wells 3.2 um apart\n")
    stops(capsys, [path], "notes.gds: not a GDS file")


def test_nothing_buried_stops(tmp_path, capsys):
    stops(capsys, [draw(tmp_path / "lv.gds", well(0.0))], "no file holds nBuLay")


def test_unknown_kit_stops(tmp_path, capsys):
    stops(capsys, ["--kit", "nokit", draw(tmp_path / "case.gds", buried(0.0))], "unknown kit 'nokit'")


# ---------------------------------------------------------------------------
# Built stages and their abutted pairs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pairs(built_sg13g2, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    assert abutment.main(["--kit", "ihp-sg13g2", "--out", str(folder), str(built_sg13g2)]) == 0
    return folder


def test_built_stages_and_pairs_pass(built_sg13g2, pairs):
    results = nbl_spacing.check([built_sg13g2 / "pump_stage_n.gds", built_sg13g2 / "pump_stage_p.gds", pairs], KIT)
    assert [(result.cell, result.buried, result.violations) for result in results] == [
        ("pump_stage_n", 1, []), ("pump_stage_p", 1, []),
        ("pair_nn", 2, []), ("pair_np", 2, []), ("pair_pp", 2, [])]


def nbulay_gap(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*KIT.LAYERS["dnwell"]))).merged()
    left, right = sorted(region.each(), key=lambda polygon: polygon.bbox().left)
    return (right.bbox().left - left.bbox().right) * layout.dbu


def pushed(path, out, distance):
    """Copy of a pair with its right stage moved left by distance um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    right = max(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    right.transform(db.Trans(db.Vector(-int(round(distance / layout.dbu)), 0)))
    layout.write(str(out))
    return out


@pytest.mark.parametrize("name", ["pair_nn", "pair_np", "pair_pp"])
def test_pair_pushed_under_the_rule_fails(pairs, tmp_path, name):
    path = pairs / f"{name}.gds"
    push = round(nbulay_gap(path) - LIMITS["NBL.c"] + 0.01, 3)
    result = run_check(pushed(path, tmp_path / f"{name}.gds", push))
    assert ("NBL.c", 3.19) in found(result.violations)


@pytest.mark.parametrize("name", ["pair_nn", "pair_np", "pair_pp"])
def test_pair_holds_the_stages_boundary_to_boundary(pairs, name):
    layout = db.Layout()
    layout.read(str(pairs / f"{name}.gds"))
    top = layout.top_cell()
    index = layout.find_layer(*KIT.LAYERS["boundary"])
    edges = sorted((db.Region(instance.cell.begin_shapes_rec(index)).bbox().transformed(instance.trans)
                    for instance in top.each_inst()), key=lambda box: box.left)
    assert len(edges) == 2 and edges[0].right == edges[1].left
    assert nbulay_gap(pairs / f"{name}.gds") >= LIMITS["NBL.c"]


def test_pair_of_a_missing_stage_stops(tmp_path, capsys):
    assert abutment.main(["--kit", "ihp-sg13g2", "--out", str(tmp_path / "out"), str(tmp_path)]) == 2
    assert "pump_stage_n.gds: cannot read the file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_make_check_runs_the_check_on_sg13g2_only():
    def dry_run(kit):
        result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"PYTHON={sys.executable}",
                                 "-n", "check", f"KIT={kit}"], capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
        return result.stdout

    assert f"-m hodder_lift.checks.nbl_spacing --kit ihp-sg13g2 build/ihp-sg13g2" in dry_run("ihp-sg13g2")
    assert f"-m hodder_lift.abutment --kit ihp-sg13g2 --out build/ihp-sg13g2/pairs" in dry_run("ihp-sg13g2")
    assert "nbl_spacing" not in dry_run("sky130A")
