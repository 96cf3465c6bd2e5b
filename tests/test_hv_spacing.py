# ---------------------------------------------------------------------------
# test_hv_spacing.py: SKY130 HV spacing check and its make target
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from hodder_lift import cells, kits
from hodder_lift.checks import hv_spacing

KIT    = kits.load("sky130A")
LIMIT  = 0.43
UNDER  = LIMIT - 0.01
WELL   = (0.0, 0.0, 10.0, 8.0)

RULE_NAMES = {
    "hvdifftap.18": "hv_nwell_ndiff_space",
    "hvdifftap.20": "hv_nwell_ptap_space",
    "hvdifftap.24": "hv_ndiff_nwell_space",
}


# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

def draw(path, shapes, children=(), name="case"):
    """GDS of (layer, box) shapes in um; children are (shapes, dx, dy) placed subcells."""
    layout = db.Layout()
    layout.dbu = KIT.DBU
    top = layout.create_cell(name)

    def insert(cell, items):
        for layer, box in items:
            cell.shapes(layout.layer(*KIT.LAYERS[layer])).insert(db.DBox(*box))

    insert(top, shapes)
    for index, (items, dx, dy) in enumerate(children):
        child = layout.create_cell(f"{name}_child{index}")
        insert(child, items)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))

    layout.write(str(path))
    return path


def hv_nwell(box=WELL):
    return [("nwell", box), ("hvi", box)]


def right_of_well(gap):
    x1, y1, x2, y2 = WELL
    return (x2 + gap, 2.0, x2 + gap + 1.0, 6.0)


def left_of_well(gap):
    x1, y1, x2, y2 = WELL
    return (x1 - gap - 1.0, 2.0, x1 - gap, 6.0)


def hv_ndiff(box):
    x1, y1, x2, y2 = box
    enclosure = KIT.RULES["hvi_enclosure"]
    return [("diff", box), ("hvi", (x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure))]


def case_shapes(rule, gap):
    """One shape pair of rule at gap, to the right of WELL, that no other rule sees."""
    if rule == "hvdifftap.18":
        return hv_nwell() + [("diff", right_of_well(gap))]
    if rule == "hvdifftap.20":
        return hv_nwell() + [("tap", right_of_well(gap))]
    return [("nwell", WELL)] + hv_ndiff(right_of_well(gap))


def edge_box(x_left, x_right, y_bottom, y_top, gap):
    # The euclidian check reports the facing edges out to where their distance reaches the limit.
    spread = math.sqrt(LIMIT ** 2 - gap ** 2)
    return (x_left, y_bottom - spread, x_right, y_top + spread)


def found(violations):
    return [(violation.rule, round(violation.distance, 3)) for violation in violations]


def assert_box(violation, box):
    assert violation.box == pytest.approx(box, abs=0.0015)


def run_check(path):
    return hv_spacing.check([path], KIT)


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

def test_kit_carries_the_rules():
    assert {name: KIT.RULES[rule] for name, rule in RULE_NAMES.items()} == dict.fromkeys(RULE_NAMES, LIMIT)
    assert [(name, rule) for name, rule, *_ in hv_spacing.RULES] == list(RULE_NAMES.items())


# ---------------------------------------------------------------------------
# Limits of each rule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rule", RULE_NAMES)
def test_under_rule_fails(tmp_path, rule, capsys):
    path = draw(tmp_path / "under.gds", case_shapes(rule, UNDER))
    [result] = run_check(path)
    assert found(result.violations) == [(rule, UNDER)]
    assert_box(result.violations[0], edge_box(10.0, 10.0 + UNDER, 2.0, 6.0, UNDER))

    assert hv_spacing.main([str(path)]) == 1
    output = capsys.readouterr().out
    assert f"{rule} " in output and "0.420 um < 0.430 um" in output and "FAIL, 1 violations" in output


@pytest.mark.parametrize("rule", RULE_NAMES)
def test_at_rule_passes(tmp_path, rule, capsys):
    path = draw(tmp_path / "at.gds", case_shapes(rule, LIMIT))
    [result] = run_check(path)
    assert result.violations == []
    assert result.hv_nwell + result.hv_ndiff == 1

    assert hv_spacing.main([str(path)]) == 0
    assert "PASS, no violation in 1 files" in capsys.readouterr().out


@pytest.mark.parametrize("offset, fails", [(0.30, True), (0.31, False)])
def test_corner_distance_is_euclidian(tmp_path, offset, fails):
    # 0.30 um on both axes is 0.424 um apart; a projection check would see nothing
    x1, y1, x2, y2 = WELL
    tap = (x2 + offset, y2 + offset, x2 + offset + 1.0, y2 + offset + 1.0)
    [result] = run_check(draw(tmp_path / "corner.gds", hv_nwell() + [("tap", tap)]))
    if fails:
        assert result.violations
        assert set(found(result.violations)) == {("hvdifftap.20", 0.424)}
    else:
        assert result.violations == []


def test_tap_inside_the_well_is_not_measured(tmp_path):
    [result] = run_check(draw(tmp_path / "inside.gds", hv_nwell() + [("tap", (0.5, 0.5, 1.5, 7.5))]))
    assert result.violations == []


def test_p_diffusion_in_the_hv_well_is_not_hv_n_diffusion(tmp_path):
    # the p+ diffusion is 0.38 um from the next n-well, which .24 would flag for n+ diffusion
    shapes = hv_nwell() + [("diff", (1.0, 2.0, 9.67, 6.0)), ("nwell", (10.05, 0.0, 12.0, 8.0))]
    [result] = run_check(draw(tmp_path / "pdiff.gds", shapes))
    assert result.violations == []
    assert (result.hv_nwell, result.hv_ndiff) == (1, 0)


def test_subcell_shapes_are_checked(tmp_path):
    [result] = run_check(draw(tmp_path / "child.gds", hv_nwell(),
                              children=[([("tap", (0.0, 2.0, 1.0, 6.0))], 10.0 + UNDER, 0.0)]))
    assert found(result.violations) == [("hvdifftap.20", UNDER)]
    assert_box(result.violations[0], edge_box(10.0, 10.0 + UNDER, 2.0, 6.0, UNDER))


# ---------------------------------------------------------------------------
# Two violations in one layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kinds", [("tap", "tap"), ("diff", "tap"), ("tap", "diff")])
@pytest.mark.parametrize("gaps", [(0.42, 0.40), (0.40, 0.42)])
@pytest.mark.parametrize("left_first", [True, False])
def test_two_violations_are_both_reported(tmp_path, kinds, gaps, left_first):
    rule_of = {"diff": "hvdifftap.18", "tap": "hvdifftap.20"}
    left_gap, right_gap = gaps
    left  = (kinds[0], left_of_well(left_gap))
    right = (kinds[1], right_of_well(right_gap))
    shapes = [left, right] if left_first else [right, left]

    [result] = run_check(draw(tmp_path / "two.gds", hv_nwell() + shapes))
    by_side = sorted(result.violations, key=lambda violation: violation.box[0])
    assert found(by_side) == [(rule_of[kinds[0]], left_gap), (rule_of[kinds[1]], right_gap)]
    assert_box(by_side[0], edge_box(-left_gap, 0.0, 2.0, 6.0, left_gap))
    assert_box(by_side[1], edge_box(10.0, 10.0 + right_gap, 2.0, 6.0, right_gap))


def test_two_files_are_both_reported(tmp_path, capsys):
    draw(tmp_path / "a.gds", case_shapes("hvdifftap.20", 0.40), name="a")
    draw(tmp_path / "b.gds", case_shapes("hvdifftap.24", 0.42), name="b")
    results = hv_spacing.check([tmp_path], KIT)
    assert [(result.cell, found(result.violations)) for result in results] == [
        ("a", [("hvdifftap.20", 0.40)]),
        ("b", [("hvdifftap.24", 0.42)]),
    ]
    assert hv_spacing.main([str(tmp_path)]) == 1
    assert "FAIL, 2 violations in 2 files" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Layout of commit 9a9eee9
# ---------------------------------------------------------------------------

def old_stage_shapes():
    """HV n-well ring drawn in four bars, p-tap rings 0.30 um inside and 0.40 um outside."""
    outer, inner, width = (0.0, 0.0, 16.0, 12.0), (1.6, 1.6, 14.4, 10.4), 0.41

    def ring(box, bar):
        x1, y1, x2, y2 = box
        return [(x1, y1, x2, y1 + bar), (x1, y2 - bar, x2, y2),
                (x1, y1 + bar, x1 + bar, y2 - bar), (x2 - bar, y1 + bar, x2, y2 - bar)]

    def grown(box, size):
        x1, y1, x2, y2 = box
        return (x1 - size, y1 - size, x2 + size, y2 + size)

    shapes  = [("nwell", bar) for bar in ring(outer, 1.6)] + [("hvi", outer)]
    shapes += [("tap", bar) for bar in ring(grown(inner, -0.30), width)]
    shapes += [("tap", bar) for bar in ring(grown(outer, 0.40 + width), width)]
    return shapes


def test_old_stage_spacings_are_seen(tmp_path):
    [result] = run_check(draw(tmp_path / "old.gds", old_stage_shapes()))
    assert sorted(found(result.violations)) == [("hvdifftap.20", 0.30)] * 4 + [("hvdifftap.20", 0.40)] * 4

    # one report per side, each edge whole
    outside = [violation for violation in result.violations if violation.distance > 0.35]
    assert sorted(violation.box[0] for violation in outside) == pytest.approx([-0.40, -0.158, -0.158, 16.0], abs=0.0015)


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------

def test_built_stages_pass(built, capsys):
    results = {result.cell: result for result in hv_spacing.check([built], KIT)}
    assert sorted(results) == sorted(cells.NAMES)
    for name in ("pump_stage_n", "pump_stage_p"):
        assert results[name].hv and results[name].hv_nwell >= 1
        assert results[name].violations == []

    assert hv_spacing.main([str(built)]) == 0
    assert f"PASS, no violation in {len(cells.NAMES)} files" in capsys.readouterr().out


def test_command_exit_codes(built, tmp_path):
    def command(*arguments):
        return subprocess.run([sys.executable, "-m", "hodder_lift.checks.hv_spacing", *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)

    assert command(built).returncode == 0
    assert command(draw(tmp_path / "old.gds", old_stage_shapes())).returncode == 1
    missing = command(tmp_path / "absent.gds")
    assert missing.returncode == 2 and "no such file" in missing.stderr
    assert command().returncode == 2


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def assert_fails(capsys, arguments, message):
    assert hv_spacing.main([str(argument) for argument in arguments]) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert "PASS" not in captured.out


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(hv_spacing.CheckError, match="no such file"):
        run_check(tmp_path / "absent.gds")
    assert_fails(capsys, [tmp_path / "absent.gds"], "no such file or folder")


def test_folder_without_gds_fails(tmp_path, capsys):
    (tmp_path / "cell.spice").write_text(".end\n")
    assert_fails(capsys, [tmp_path], "holds no .gds file")


@pytest.mark.parametrize("share", [0.5, 0.99])
def test_truncated_gds_fails(built, tmp_path, capsys, share):
    data = (built / "pump_stage_n.gds").read_bytes()
    cut = tmp_path / "pump_stage_n.gds"
    cut.write_bytes(data[:int(len(data) * share)])
    (tmp_path / "pump_stage_p.gds").write_bytes((built / "pump_stage_p.gds").read_bytes())

    with pytest.raises(hv_spacing.CheckError, match="cannot read the GDS"):
        hv_spacing.check([tmp_path], KIT)
    assert_fails(capsys, [tmp_path], "pump_stage_n.gds: cannot read the GDS")


@pytest.mark.parametrize("content", [b"", b"\x00", b"HEADER 600\nBGNLIB\n", b"\x00\x06\x00\x03\x02\x58"])
def test_non_gds_file_fails(tmp_path, capsys, content):
    path = tmp_path / "text.gds"
    path.write_bytes(content)
    with pytest.raises(hv_spacing.CheckError, match="not a GDS file"):
        run_check(path)
    assert_fails(capsys, [path], "text.gds: not a GDS file")


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58", b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(hv_spacing.CheckError, match="cannot read the GDS"):
        run_check(path)
    assert_fails(capsys, [path], "garbled.gds: cannot read the GDS")


def test_unreadable_folder_fails(tmp_path, capsys, monkeypatch):
    draw(tmp_path / "a.gds", case_shapes("hvdifftap.20", LIMIT))
    (tmp_path / "locked").mkdir()
    scandir = os.scandir

    def refuse(path="."):
        if str(path).endswith("locked"):
            raise PermissionError(13, "Permission denied", str(path))
        return scandir(path)

    monkeypatch.setattr(os, "scandir", refuse)
    assert_fails(capsys, [tmp_path], "locked: cannot read the folder (Permission denied)")


def test_unreadable_file_fails(tmp_path, capsys):
    (tmp_path / "dangling.gds").symlink_to(tmp_path / "absent.gds")
    assert_fails(capsys, [tmp_path / "dangling.gds"], "no such file")


def test_two_top_cells_fail(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*KIT.LAYERS["nwell"])).insert(db.DBox(*WELL))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert_fails(capsys, [path], "one top cell, found 2")


@pytest.mark.parametrize("shapes", [
    [("nwell", WELL), ("diff", right_of_well(0.1)), ("tap", left_of_well(0.1))],
    [("hvi", WELL)],
    [],
], ids=["low_voltage", "hvi_alone", "empty"])
def test_nothing_checked_fails(tmp_path, capsys, shapes):
    path = draw(tmp_path / "lv.gds", shapes)
    with pytest.raises(hv_spacing.CheckError, match="nothing was checked"):
        run_check(path)
    assert_fails(capsys, [path], "nothing was checked")


@pytest.mark.parametrize("layer", hv_spacing.LAYERS)
def test_missing_kit_layer_fails(tmp_path, capsys, monkeypatch, layer):
    path = draw(tmp_path / "case.gds", case_shapes("hvdifftap.20", UNDER))
    monkeypatch.delitem(KIT.LAYERS, layer)
    assert_fails(capsys, [path], f"layer '{layer}' is missing")


@pytest.mark.parametrize("rule", RULE_NAMES.values())
def test_missing_kit_rule_fails(tmp_path, capsys, monkeypatch, rule):
    path = draw(tmp_path / "case.gds", case_shapes("hvdifftap.20", UNDER))
    monkeypatch.delitem(KIT.RULES, rule)
    assert_fails(capsys, [path], f"rule '{rule}' is missing")


@pytest.mark.parametrize("kit, message", [("ihp-sg13g2", "rule 'hv_nwell_ndiff_space' is missing"), ("nokit", "unknown kit")])
def test_other_kits_fail(tmp_path, capsys, kit, message):
    path = draw(tmp_path / "case.gds", case_shapes("hvdifftap.20", UNDER))
    assert_fails(capsys, ["--kit", kit, path], message)


def test_no_argument_fails():
    with pytest.raises(SystemExit) as exit_info:
        hv_spacing.main([])
    assert exit_info.value.code == 2


# ---------------------------------------------------------------------------
# Make targets
# ---------------------------------------------------------------------------

def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"PYTHON={sys.executable}", *arguments],
                          capture_output=True, text=True, timeout=600)


def test_make_check_runs_hv_spacing_on_sky130():
    result = make("-n", "check", "KIT=sky130A")
    assert result.returncode == 0, result.stderr
    assert f"{sys.executable} -m hodder_lift.checks.hv_spacing --kit sky130A build/sky130A" in result.stdout


def test_make_check_leaves_hv_spacing_out_on_sg13g2():
    result = make("-n", "check", "KIT=ihp-sg13g2")
    assert result.returncode == 0, result.stderr
    assert "-m hodder_lift.checks.hv_spacing" not in result.stdout


def test_failing_hv_spacing_fails_make(built, tmp_path):
    # -o build and -o pairs keep make from building over the drawn cells in OUT
    draw(tmp_path / "old.gds", old_stage_shapes())
    result = make("-o", "build", "-o", "pairs", "check", "KIT=sky130A", f"OUT={tmp_path}")
    assert result.returncode != 0
    assert "hvdifftap.20" in result.stdout

    result = make("-o", "build", "-o", "pairs", "check", "KIT=sky130A", f"OUT={built}")
    assert result.returncode == 0, result.stdout + result.stderr


def test_make_signoff_without_configuration_stops():
    result = make("-n", "signoff", "KIT=sky130A", "SIGNOFF_sky130A=signoff/absent.toml")
    assert result.returncode != 0
    assert "no sign-off configuration signoff/absent.toml yet" in result.stderr
    assert result.stdout.strip() == ""


def test_make_signoff_on_sg13g2():
    result = make("-n", "signoff", "KIT=ihp-sg13g2")
    assert result.returncode == 0, result.stderr
    assert "signoff run signoff/hvgen_sg13g2.toml" in result.stdout


def test_make_signoff_on_unknown_kit_stops():
    result = make("-n", "signoff", "KIT=sky130X")
    assert result.returncode != 0
    assert "no sign-off configuration for KIT=sky130X, use sky130A or ihp-sg13g2" in result.stderr
    assert "signoff run" not in result.stdout
