# ---------------------------------------------------------------------------
# test_guard_ring.py: deep well and tap ring check of HV devices
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
import types
from collections import namedtuple

import klayout.db as db
import pytest

from conftest import ROOT
from hodder_lift import kits
from hodder_lift.checks import guard_ring
from hodder_lift.layout.devices import mosfet
from hodder_lift.layout.draw import Box, Drawing, nm
from hodder_lift.layout.wells import deep_nwell, ntap_ring_on_dnwell, sides, tap_ring

SKY130 = kits.load("sky130A")
SG13G2 = kits.load("ihp-sg13g2")
KITS   = {"sky130A": SKY130, "ihp-sg13g2": SG13G2}

# one contact width, the gap that must open a ring
GAP = {"sky130A": 170, "ihp-sg13g2": 160}

# least enclosure (nm) of each device's diffusion by the deep layer
LIMIT = {("sky130A", "n"): 1460, ("sky130A", "p"): 0,
         ("ihp-sg13g2", "n"): 1240, ("ihp-sg13g2", "p"): 0}

DEEP = {"sky130A": "deep n-well", "ihp-sg13g2": "buried n-layer"}

# rings of a stage, by the name the check gives them
RING_NAMES = {
    ("body", "n"):      "p-tap body ring",
    ("body", "p"):      "n-tap body ring",
    ("isolation", "n"): "n-tap ring around the isolated p-well",
    ("substrate", "n"): "p-tap substrate ring",
    ("substrate", "p"): "p-tap substrate ring",
}

PITCH = 30000

# n-well hole inside the deep n-well (nwell.6)
HOLE_IN_DEEP = 1030

Stage = namedtuple("Stage", "x y cell rings")


# ---------------------------------------------------------------------------
# SKY130 stages from the library's primitives
# ---------------------------------------------------------------------------

def frame(drawing, layer, outer, hole):
    """Four boxes on layer between outer and hole."""
    cell = drawing.top
    drawing.box(cell, layer, Box(outer.x1, outer.y1, outer.x2, hole.y1))
    drawing.box(cell, layer, Box(outer.x1, hole.y2, outer.x2, outer.y2))
    drawing.box(cell, layer, Box(outer.x1, hole.y1, hole.x1, hole.y2))
    drawing.box(cell, layer, Box(hole.x2, hole.y1, outer.x2, hole.y2))


def sky130_stage(drawing, name, polarity, x, y, enclosure=None, omit=()):
    """Device at (x, y) nm with the rings of pump_stage_n or pump_stage_p.

    enclosure (nm) places the deep n-well's left edge that far outside the
    diffusion, and the N-stage's wells are then drawn box by box at nwell.6
    (1.03 um) in place of deep_nwell.
    """
    rule  = drawing.rule
    top   = drawing.top
    width = rule("ring_width")
    device = mosfet(drawing, name, polarity, 1.0, 0.5)
    drawing.place(top, device.cell, x, y)
    diff = device.diff.moved(x, y)
    box  = device.cell.bbox()
    contents = Box(box.left, box.bottom, box.right, box.top).moved(x, y)
    rings = {}

    # body ring, and at a short enclosure squeezed to the left of the diffusion
    inner = contents.grow(rule("ring_clear"))
    if enclosure is not None and polarity == "n":
        inner = Box(diff.x1 - enclosure + HOLE_IN_DEEP + width, inner.y1, inner.x2, inner.y2)
    if "body" not in omit:
        rings["body"] = tap_ring(drawing, top, "p" if polarity == "n" else "n", inner)
    body = inner.grow(width)

    if polarity == "n":
        dnwell = body.grow(rule("dnwell_ring_in") + rule("hv_tap_clear"))
        if enclosure is None and "deep" not in omit:
            well = deep_nwell(drawing, top, dnwell)
            if "isolation" not in omit:
                rings["isolation"] = ntap_ring_on_dnwell(drawing, top, dnwell)
        else:
            if enclosure is not None:
                dnwell = Box(diff.x1 - enclosure, dnwell.y1, dnwell.x2, dnwell.y2)
            clear = rule("hv_tap_clear")
            hole = Box(dnwell.x1 + HOLE_IN_DEEP, body.y1 - clear, body.x2 + clear, body.y2 + clear)
            well = dnwell.grow(rule("dnwell_ring_out"))
            frame(drawing, "nwell", well, hole)
            if "deep" not in omit:
                drawing.box(top, "dnwell", dnwell)
            if "isolation" not in omit:
                rings["isolation"] = tap_ring(drawing, top, "n", hole.grow(300))
    else:
        well   = drawing.box(top, "nwell", body.grow(rule("well_tap_enc")))
        dnwell = well.grow(-rule("dnwell_in_nwell"))
        if enclosure is not None:
            dnwell = Box(diff.x1 - enclosure, dnwell.y1, dnwell.x2, dnwell.y2)
        if "deep" not in omit:
            drawing.box(top, "dnwell", dnwell)

    substrate = well.grow(rule("outer_ring_clear"))
    if "substrate" not in omit:
        rings["substrate"] = tap_ring(drawing, top, "p", substrate)
    if "hvi" not in omit:
        drawing.box(top, "hvi", substrate.grow(width + rule("hvi_margin")))
    return Stage(diff.cx / 1000, diff.cy / 1000, device.cell.name, rings)


# ---------------------------------------------------------------------------
# SG13G2 stages from plain boxes
# ---------------------------------------------------------------------------

SG_RING       = 300     # Activ ring: Cont 0.16 with Cnt.c 0.07 each side
SG_CUT        = 160
SG_CUT_STEP   = 340     # Cnt.b 0.18
SG_IMPLANT    = 180     # pSD.c
SG_ENDCAP     = 180     # Gat.c
SG_RING_CLEAR = 600
SG_ACTIV_GAP  = 210     # Act.b
SG_WELL_GAP   = 400     # nmosi.c 0.39
SG_NBL_IN     = 1000    # NWell ring over nBuLay
SG_NBL_OUT    = 500     # NWell ring beyond nBuLay
SG_ISO_TAP    = 350     # n-tap ring inside the NWell ring
SG_WELL_TAP   = 620     # NW.e1 and NW.f1


def sg13g2_ring(drawing, polarity, inner):
    """Activ ring with Cont and Metal1; p-taps under pSD. Returns its outer box."""
    top   = drawing.top
    outer = inner.grow(SG_RING)
    for side in sides(outer, SG_RING):
        drawing.box(top, "tap", side)
        drawing.box(top, "met1", side)
        if polarity == "p":
            drawing.box(top, "psdm", side.grow(SG_IMPLANT))
        area = side.grow(-(SG_RING - SG_CUT) // 2)
        columns = (area.width - SG_CUT) // SG_CUT_STEP + 1
        rows    = (area.height - SG_CUT) // SG_CUT_STEP + 1
        for column in range(columns):
            for row in range(rows):
                x1, y1 = area.x1 + column * SG_CUT_STEP, area.y1 + row * SG_CUT_STEP
                drawing.box(top, "licon", Box(x1, y1, x1 + SG_CUT, y1 + SG_CUT))
    return outer


def sg13g2_device(drawing, cell, polarity, x, y):
    """Thick-oxide device of W 1.0 um, L 0.45 um; returns the Activ box."""
    diff = drawing.box(cell, "diff", Box(x, y, x + 2000, y + 1000))
    drawing.box(cell, "poly", Box(x + 775, y - SG_ENDCAP, x + 1225, y + 1000 + SG_ENDCAP))
    for x1 in (x + 300, x + 1540):
        drawing.box(cell, "licon", Box(x1, y + 420, x1 + SG_CUT, y + 580))
        drawing.box(cell, "met1", Box(x1 - 50, y + 370, x1 + SG_CUT + 50, y + 630))
    if polarity == "p":
        drawing.box(cell, "psdm", diff.grow(SG_IMPLANT))
    return diff


def sg13g2_stage(drawing, name, polarity, x, y, enclosure=None, omit=(), subcell=False):
    """Device at (x, y) nm with an isolated p-well or n-well, buried n-layer and rings."""
    top = drawing.top
    if subcell:
        cell = drawing.new_cell(name)
        diff = sg13g2_device(drawing, cell, polarity, 0, 0).moved(x, y)
        drawing.place(top, cell, x, y)
    else:
        diff = sg13g2_device(drawing, top, polarity, x, y)
    contents = Box(diff.x1, diff.y1 - SG_ENDCAP, diff.x2, diff.y2 + SG_ENDCAP)
    rings = {}

    # body ring, and at a short enclosure squeezed to the left of the diffusion
    inner = contents.grow(SG_RING_CLEAR)
    if enclosure is not None and polarity == "n":
        inner = Box(diff.x1 - SG_ACTIV_GAP, inner.y1, inner.x2, inner.y2)
    if "body" not in omit:
        rings["body"] = sg13g2_ring(drawing, "p" if polarity == "n" else "n", inner)
    body = inner.grow(SG_RING)

    if polarity == "n":
        hole = body.grow(SG_WELL_GAP)
        nbl  = hole.grow(SG_NBL_IN)
        if enclosure is not None:
            hole = Box(body.x1, hole.y1, hole.x2, hole.y2)
            nbl  = Box(diff.x1 - enclosure, nbl.y1, nbl.x2, nbl.y2)
        well = nbl.grow(SG_NBL_OUT)
        frame(drawing, "nwell", well, hole)
        if "isolation" not in omit:
            rings["isolation"] = sg13g2_ring(drawing, "n", hole.grow(SG_ISO_TAP))
    else:
        well = drawing.box(top, "nwell", body.grow(SG_WELL_TAP))
        nbl  = well.grow(-SG_NBL_IN)
        if enclosure is not None:
            nbl = Box(diff.x1 - enclosure, nbl.y1, nbl.x2, nbl.y2)
    if "deep" not in omit:
        drawing.box(top, "dnwell", nbl)

    substrate = well.grow(SG_WELL_TAP)
    if "substrate" not in omit:
        rings["substrate"] = sg13g2_ring(drawing, "p", substrate)
    if "hvi" not in omit:
        drawing.box(top, "hvi", substrate.grow(SG_RING + 300))
    return Stage(diff.cx / 1000, diff.cy / 1000, name if subcell else None, rings)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

STAGES = {"sky130A": sky130_stage, "ihp-sg13g2": sg13g2_stage}
RING_WIDTH = {"sky130A": 410, "ihp-sg13g2": SG_RING}


def erase(drawing, names, area):
    """Remove what the top cell draws on names within area, cut arrays included."""
    top = drawing.top
    for name in names:
        shapes = top.shapes(drawing.layer(name))
        left = db.Region(shapes) - area
        shapes.clear()
        shapes.insert(left)

    cut_cells = {f"{top.name}_{name}" for name in names}
    doomed = [inst for inst in top.each_inst()
              if inst.cell.name in cut_cells and not db.Region(inst.bbox()).inside(area).is_empty()]
    for inst in doomed:
        inst.delete()


def layout(kit_name, name="case"):
    drawing = Drawing(KITS[kit_name], name)
    drawing.placed = []
    return drawing


def stage(drawing, kit_name, polarity, index=0, **options):
    name = f"{drawing.top.name}_{polarity}{index}"
    drawing.placed.append(polarity)
    return STAGES[kit_name](drawing, name, polarity, index * PITCH, 0, **options)


def netlist_text(kit, cell, polarities):
    """Netlist of cell with one HV MOSFET of each given polarity."""
    cards = [kit.mos_card(f"M{index}", "nfet_hv" if polarity == "n" else "pfet_hv", "d", "g", "s", "b", 1.0, 0.5)
             for index, polarity in enumerate(polarities)]
    return "\n".join([f".subckt {cell} d g s b", *cards, f".ends {cell}", ""])


def save(drawing, path, polarities=None):
    """The layout, and beside it a netlist of the stages placed, or of polarities."""
    drawing.layout.write(str(path))
    listed = drawing.placed if polarities is None else polarities
    path.with_suffix(".spice").write_text(netlist_text(drawing.kit, drawing.top.name, listed))
    return path


def one_stage(tmp_path, kit_name, polarity, **options):
    drawing = layout(kit_name)
    placed = stage(drawing, kit_name, polarity, **options)
    return save(drawing, tmp_path / f"{kit_name}_{polarity}.gds"), placed


def run(path, kit_name):
    [result] = guard_ring.check([path], KITS[kit_name])
    return result


def messages(result):
    return [offence.message for offence in result.offences]


def at(stage_):
    return f"at ({stage_.x:.3f}, {stage_.y:.3f}) um"


BOTH_KITS = pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
POLARITIES = pytest.mark.parametrize("polarity", ["n", "p"])


# ---------------------------------------------------------------------------
# Clean stages
# ---------------------------------------------------------------------------

@BOTH_KITS
@POLARITIES
def test_clean_stage_passes(tmp_path, capsys, kit_name, polarity):
    path, _ = one_stage(tmp_path, kit_name, polarity)
    result = run(path, kit_name)
    assert [device.kind for device in result.devices] == [polarity.upper()]
    assert result.offences == []

    assert guard_ring.main(["--kit", kit_name, str(path)]) == 0
    output = capsys.readouterr().out
    split = "1 N, 0 P" if polarity == "n" else "0 N, 1 P"
    assert f"1 HV devices ({split}), netlist {split}; pass" in output
    assert output.splitlines()[-1] == "guard_ring: PASS, no offence in 1 files"


def test_device_in_a_subcell_is_found(tmp_path):
    drawing = layout("ihp-sg13g2")
    placed = stage(drawing, "ihp-sg13g2", "n", subcell=True, omit=("body",))
    result = run(save(drawing, tmp_path / "sub.gds"), "ihp-sg13g2")
    assert [(offence.device.cell, offence.message) for offence in result.offences] == [
        ("case_n0", "no closed p-tap body ring")]
    assert (result.offences[0].device.x, result.offences[0].device.y) == pytest.approx((placed.x, placed.y))


# ---------------------------------------------------------------------------
# Rings with a gap of one contact width
# ---------------------------------------------------------------------------

def opening(kit_name, outer, gap):
    """gap nm across the middle of the bottom side of the ring whose outer edge is outer."""
    x1 = outer.cx - gap // 2
    return db.Region(db.Box(x1, outer.y1, x1 + gap, outer.y1 + RING_WIDTH[kit_name]))


@BOTH_KITS
@pytest.mark.parametrize("ring_key", [("body", "n"), ("body", "p"), ("isolation", "n"),
                                      ("substrate", "n"), ("substrate", "p")],
                         ids=lambda key: "-".join(key))
def test_gap_of_one_contact_opens_the_ring(tmp_path, capsys, kit_name, ring_key):
    ring_name, polarity = ring_key
    drawing = layout(kit_name)
    placed = stage(drawing, kit_name, polarity)
    erase(drawing, ("tap", "met1", "licon"), opening(kit_name, placed.rings[ring_name], GAP[kit_name]))
    path = save(drawing, tmp_path / "gap.gds")

    result = run(path, kit_name)
    assert messages(result) == [f"no closed {RING_NAMES[ring_key]}"]

    assert guard_ring.main(["--kit", kit_name, str(path)]) == 1
    output = capsys.readouterr().out.splitlines()
    [line] = [line for line in output if "no closed" in line]
    assert at(placed) in line and line.endswith(f": no closed {RING_NAMES[ring_key]}")
    assert output[-1] == "guard_ring: FAIL, 1 offences in 1 files"


# ---------------------------------------------------------------------------
# Rings without contacts or metal 1, and missing rings
# ---------------------------------------------------------------------------

def band(kit_name, outer):
    """The ring whose outer edge is outer, as a region."""
    width = RING_WIDTH[kit_name]
    inner = db.Box(outer.x1 + width, outer.y1 + width, outer.x2 - width, outer.y2 - width)
    return db.Region(db.Box(outer.x1, outer.y1, outer.x2, outer.y2)) - db.Region(inner)


@BOTH_KITS
@pytest.mark.parametrize("ring_key", [("body", "n"), ("substrate", "p")], ids=lambda key: "-".join(key))
@pytest.mark.parametrize("what, tail", [("contacts", "has no contact"), ("metal", "has no metal 1 on its contacts")])
def test_ring_without_contacts_or_metal_fails(tmp_path, kit_name, ring_key, what, tail):
    ring_name, polarity = ring_key
    drawing = layout(kit_name)
    placed = stage(drawing, kit_name, polarity)
    erase(drawing, ("licon",) if what == "contacts" else ("met1",), band(kit_name, placed.rings[ring_name]))
    result = run(save(drawing, tmp_path / "bare.gds"), kit_name)
    assert messages(result) == [f"{RING_NAMES[ring_key]} {tail}"]


@BOTH_KITS
@pytest.mark.parametrize("ring_key", list(RING_NAMES), ids=lambda key: "-".join(key))
def test_missing_ring_fails(tmp_path, kit_name, ring_key):
    ring_name, polarity = ring_key
    path, _ = one_stage(tmp_path, kit_name, polarity, omit=(ring_name,))
    result = run(path, kit_name)
    assert messages(result) == [f"no closed {RING_NAMES[ring_key]}"]


@BOTH_KITS
def test_n_device_without_deep_layer_fails(tmp_path, kit_name):
    path, _ = one_stage(tmp_path, kit_name, "n", omit=("deep",))
    result = run(path, kit_name)
    assert messages(result) == [f"not inside a {DEEP[kit_name]}", "no closed n-tap ring around the isolated p-well"]


@BOTH_KITS
def test_p_device_without_deep_layer_fails(tmp_path, kit_name):
    path, _ = one_stage(tmp_path, kit_name, "p", omit=("deep",))
    assert messages(run(path, kit_name)) == [f"not inside a {DEEP[kit_name]}"]


# ---------------------------------------------------------------------------
# Enclosure by the deep layer
# ---------------------------------------------------------------------------

@BOTH_KITS
@POLARITIES
@pytest.mark.parametrize("short", [10, 0])
def test_enclosure_at_the_rule(tmp_path, capsys, kit_name, polarity, short):
    limit = LIMIT[(kit_name, polarity)]
    path, placed = one_stage(tmp_path, kit_name, polarity, enclosure=limit - short)
    result = run(path, kit_name)
    if short:
        text = f"{DEEP[kit_name]} enclosure {(limit - short) / 1000:.3f} um < {limit / 1000:.3f} um"
        assert messages(result) == [text]
        assert guard_ring.main(["--kit", kit_name, str(path)]) == 1
        [line] = [line for line in capsys.readouterr().out.splitlines() if text in line]
        assert at(placed) in line
    else:
        assert result.offences == []


def test_enclosure_is_measured_euclidian(tmp_path):
    # a deep n-well notch at the diffusion's corner: 1.0 um on both axes is
    # 1.414 um apart, which a projection measure would not see
    drawing = layout("sky130A")
    stage(drawing, "sky130A", "n")
    corner = db.Region(drawing.top.begin_shapes_rec(drawing.layer("diff"))).bbox()
    notch = db.Box(corner.left - 5000, corner.bottom - 5000, corner.left - 1000, corner.bottom - 1000)
    erase(drawing, ("dnwell",), db.Region(notch))
    result = run(save(drawing, tmp_path / "notch.gds"), "sky130A")
    assert messages(result) == ["deep n-well enclosure 1.414 um < 1.460 um"]


# ---------------------------------------------------------------------------
# Two devices, one without its body ring
# ---------------------------------------------------------------------------

@BOTH_KITS
@pytest.mark.parametrize("bare_side", ["left", "right"])
@pytest.mark.parametrize("bare_drawn", ["first", "second"])
def test_the_device_without_a_ring_is_named(tmp_path, capsys, kit_name, bare_side, bare_drawn):
    drawing = layout(kit_name)
    columns = {"bare": 0 if bare_side == "left" else 1, "whole": 1 if bare_side == "left" else 0}
    order = ["bare", "whole"] if bare_drawn == "first" else ["whole", "bare"]
    placed = {}
    for role in order:
        placed[role] = stage(drawing, kit_name, "n", index=columns[role],
                             omit=("body",) if role == "bare" else ())
    path = save(drawing, tmp_path / "two.gds")

    result = run(path, kit_name)
    assert len(result.devices) == 2
    [offence] = result.offences
    assert offence.message == "no closed p-tap body ring"
    assert (offence.device.x, offence.device.y) == pytest.approx((placed["bare"].x, placed["bare"].y))

    assert guard_ring.main(["--kit", kit_name, str(path)]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if "no closed" in line]
    assert len(lines) == 1 and at(placed["bare"]) in lines[0] and at(placed["whole"]) not in lines[0]
    if kit_name == "sky130A":
        assert f"in {placed['bare'].cell}:" in lines[0]


# ---------------------------------------------------------------------------
# Devices the check cannot type
# ---------------------------------------------------------------------------

@BOTH_KITS
def test_n_diffusion_in_an_n_well_is_no_device_type(tmp_path, capsys, kit_name):
    drawing = layout(kit_name)
    top = drawing.top
    drawing.box(top, "diff", Box(0, 0, 2000, 1000))
    drawing.box(top, "poly", Box(775, -180, 1225, 1180))
    drawing.box(top, "nwell", Box(-1000, -1000, 3000, 2000))
    drawing.box(top, "hvi", Box(-1500, -1500, 3500, 2500))
    if kit_name == "sky130A":
        drawing.box(top, "nsdm", Box(-125, -125, 2125, 1125))
    path = save(drawing, tmp_path / "varactor.gds")
    result = run(path, kit_name)
    assert messages(result) == ["neither an N nor a P device"]
    assert guard_ring.main(["--kit", kit_name, str(path)]) == 1
    assert "1 HV devices (0 N, 0 P, 1 of no type), netlist 0 N, 0 P; fail (1 offences)" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------

def test_built_stages_pass(built, capsys):
    stages = [built / "pump_stage_n.gds", built / "pump_stage_p.gds"]
    results = guard_ring.check(stages, SKY130)
    assert [(result.cell, sorted(device.kind for device in result.devices)) for result in results] == [
        ("pump_stage_n", ["N"] * 4), ("pump_stage_p", ["P"] * 4)]
    assert [result.offences for result in results] == [[], []]

    assert guard_ring.main([str(path) for path in stages]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard_ring: PASS, no offence in 2 files"


def test_built_sg13g2_stages_pass(built_sg13g2, capsys):
    stages = [built_sg13g2 / "pump_stage_n.gds", built_sg13g2 / "pump_stage_p.gds"]
    results = guard_ring.check(stages, kits.load("ihp-sg13g2"))
    assert [(result.cell, sorted(device.kind for device in result.devices)) for result in results] == [
        ("pump_stage_n", ["N"] * 4), ("pump_stage_p", ["P"] * 4)]
    assert [result.offences for result in results] == [[], []]
    assert all(device.cell for result in results for device in result.devices), "PCell devices sit in subcells"


def test_built_cap_alone_has_no_hv_device(built, capsys):
    assert guard_ring.main([str(built / "pump_cap.gds")]) == 2
    captured = capsys.readouterr()
    assert "pump_cap.gds: pump_cap: no high-voltage device" in captured.err
    assert "PASS" not in captured.out


def test_built_stage_with_an_open_substrate_ring_fails(built, tmp_path):
    layout_ = db.Layout()
    layout_.read(str(built / "pump_stage_n.gds"))
    top = layout_.top_cell()
    index = layout_.find_layer(*SKY130.LAYERS["tap"])
    taps = db.Region(top.begin_shapes_rec(index)).merged()
    box = max(taps.each(), key=lambda polygon: polygon.bbox().area()).bbox()
    outer = Box(box.left, box.bottom, box.right, box.top)
    left = db.Region(top.shapes(index)) - opening("sky130A", outer, GAP["sky130A"])
    top.shapes(index).clear()
    top.shapes(index).insert(left)
    path = tmp_path / "pump_stage_n.gds"
    layout_.write(str(path))
    shutil.copyfile(built / "pump_stage_n.spice", tmp_path / "pump_stage_n.spice")

    result = run(path, "sky130A")
    assert messages(result) == ["no closed p-tap substrate ring"] * 4


# ---------------------------------------------------------------------------
# Devices counted against the netlist
# ---------------------------------------------------------------------------

def transfer_gate(layout_, kit):
    """Box of the widest gate of the stage, which is N1's."""
    top = layout_.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout_.find_layer(*kit.LAYERS["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout_.find_layer(*kit.LAYERS["diff"])))
    gates = (poly & diff).merged()
    return max(gates.each(), key=lambda polygon: polygon.bbox().height()).bbox()


def unmark_transfer_device(built, tmp_path, kit_name):
    """Copy of the built N-stage with a hole in every thick-oxide marker over N1."""
    kit = KITS[kit_name]
    layout_ = db.Layout()
    layout_.read(str(built / "pump_stage_n.gds"))
    gate = transfer_gate(layout_, kit)
    hole = db.Region(gate.enlarged(100, 100))
    index = layout_.find_layer(*kit.LAYERS["hvi"])

    # the SG13G2 PCell draws its own marker in the device's subcell
    top = layout_.top_cell()
    cut(top.shapes(index), hole)
    for instance in top.each_inst():
        cut(instance.cell.shapes(index), hole.moved(-instance.trans.disp))

    path = tmp_path / "pump_stage_n.gds"
    layout_.write(str(path))
    shutil.copyfile(built / "pump_stage_n.spice", tmp_path / "pump_stage_n.spice")
    return path


def cut(shapes, hole):
    kept = db.Region(shapes) - hole
    shapes.clear()
    shapes.insert(kept)


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_device_without_its_thick_oxide_marker_fails(built, built_sg13g2, tmp_path, capsys, kit_name):
    folder = built if kit_name == "sky130A" else built_sg13g2
    path = unmark_transfer_device(folder, tmp_path, kit_name)
    result = run(path, kit_name)
    assert len(result.devices) == 3
    assert result.count.startswith("HV devices in the layout differ from pump_stage_n.spice (3 N against 4)")

    assert guard_ring.main(["--kit", kit_name, str(path)]) == 1
    output = capsys.readouterr().out.splitlines()
    assert "3 HV devices (3 N, 0 P), netlist 4 N, 0 P; fail (1 offences)" in output[0]
    assert output[-1] == "guard_ring: FAIL, 1 offences in 1 files"


@pytest.mark.parametrize("listed, text", [(["n", "n"], "1 N against 2"), ([], "1 N against 0"),
                                          (["p"], "1 N against 0, 0 P against 1")])
def test_count_differs_in_either_direction(tmp_path, listed, text):
    drawing = layout("sky130A")
    stage(drawing, "sky130A", "n")
    result = run(save(drawing, tmp_path / "case.gds", polarities=listed), "sky130A")
    assert result.offences == []
    assert f"({text})" in result.count


def test_multiplier_counts_each_device(tmp_path):
    drawing = layout("ihp-sg13g2")
    stage(drawing, "ihp-sg13g2", "n", index=0)
    stage(drawing, "ihp-sg13g2", "n", index=1)
    path = save(drawing, tmp_path / "case.gds", polarities=["n"])
    path.with_suffix(".spice").write_text(path.with_suffix(".spice").read_text().replace("m=1", "m=2"))
    result = run(path, "ihp-sg13g2")
    assert result.listed == {"N": 2, "P": 0} and result.count is None


def test_command_exit_codes(built, tmp_path):
    def command(*arguments):
        return subprocess.run([sys.executable, "-m", "hodder_lift.checks.guard_ring", *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)

    passing = command("--kit", "sky130A", built / "pump_stage_n.gds", built / "pump_stage_p.gds")
    assert passing.returncode == 0, passing.stdout + passing.stderr
    path, _ = one_stage(tmp_path, "ihp-sg13g2", "n", omit=("substrate",))
    assert command("--kit", "ihp-sg13g2", path).returncode == 1
    assert command("--kit", "sky130A", built).returncode == 2
    assert command().returncode == 2


# ---------------------------------------------------------------------------
# Inputs and kits that stop the check
# ---------------------------------------------------------------------------

def stops(capsys, arguments, message):
    code = guard_ring.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    assert code == 2, captured.out
    assert message in captured.err and captured.err.startswith("guard_ring: error: ")
    assert "PASS" not in captured.out


@BOTH_KITS
def test_missing_gds_stops(tmp_path, capsys, kit_name):
    stops(capsys, ["--kit", kit_name, tmp_path / "absent.gds"], "absent.gds: no such file or folder")


@BOTH_KITS
def test_truncated_gds_stops(tmp_path, capsys, kit_name):
    path, _ = one_stage(tmp_path, kit_name, "n")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    stops(capsys, ["--kit", kit_name, path], f"{path.name}: cannot read the GDS")


@BOTH_KITS
def test_non_gds_file_stops(tmp_path, capsys, kit_name):
    path = tmp_path / "notes.gds"
    path.write_text("pump_stage_n: guard rings drawn\n")
    stops(capsys, ["--kit", kit_name, path], "notes.gds: not a GDS file")


@BOTH_KITS
def test_missing_netlist_stops(tmp_path, capsys, kit_name):
    path, _ = one_stage(tmp_path, kit_name, "n")
    path.with_suffix(".spice").unlink()
    stops(capsys, ["--kit", kit_name, path], "no netlist beside the layout")


@BOTH_KITS
@pytest.mark.parametrize("text, message", [
    ("* pump_stage_n\nR1 a b 1k\n", "no .subckt case"),
    (b"\xff\xfe\x00garbled", "cannot read the netlist"),
])
def test_garbled_netlist_stops(tmp_path, capsys, kit_name, text, message):
    path, _ = one_stage(tmp_path, kit_name, "n")
    netlist = path.with_suffix(".spice")
    netlist.write_bytes(text if isinstance(text, bytes) else text.encode())
    stops(capsys, ["--kit", kit_name, path], message)


@BOTH_KITS
def test_folder_without_gds_stops(tmp_path, capsys, kit_name):
    (tmp_path / "pump_stage_n.spice").write_text(".end\n")
    stops(capsys, ["--kit", kit_name, tmp_path], "holds no .gds file")


@BOTH_KITS
def test_two_top_cells_stop(tmp_path, capsys, kit_name):
    drawing = layout(kit_name)
    stage(drawing, kit_name, "n")
    drawing.layout.create_cell("stray")
    stops(capsys, ["--kit", kit_name, save(drawing, tmp_path / "two.gds")], "one top cell, found 2")


@BOTH_KITS
@pytest.mark.parametrize("omit", ["hvi", "all"])
def test_layout_without_hv_device_stops(tmp_path, capsys, kit_name, omit):
    drawing = layout(kit_name)
    if omit == "hvi":
        stage(drawing, kit_name, "n", omit=("hvi",))
    else:
        drawing.box(drawing.top, "met1", Box(0, 0, 1000, 1000))
    stops(capsys, ["--kit", kit_name, save(drawing, tmp_path / "lv.gds")], "case: no high-voltage device")


@BOTH_KITS
def test_hv_file_beside_one_without_stops(tmp_path, capsys, kit_name):
    one_stage(tmp_path, kit_name, "n")
    drawing = layout(kit_name, "empty")
    drawing.box(drawing.top, "met1", Box(0, 0, 1000, 1000))
    save(drawing, tmp_path / "zz_empty.gds")
    stops(capsys, ["--kit", kit_name, tmp_path], "empty: no high-voltage device")


def kit_layer_cases():
    for kit_name in KITS:
        for layer in guard_ring.LAYERS + guard_ring.KIT_RULES[kit_name][3]:
            yield kit_name, layer


@pytest.mark.parametrize("kit_name, layer", list(kit_layer_cases()))
def test_missing_layer_map_stops(tmp_path, capsys, monkeypatch, kit_name, layer):
    path, _ = one_stage(tmp_path, kit_name, "n")
    kit = KITS[kit_name]
    monkeypatch.setattr(kit, "LAYERS", {name: number for name, number in kit.LAYERS.items() if name != layer})
    stops(capsys, ["--kit", kit_name, path], f"layer '{layer}' is missing from LAYERS (missing layer map)")


def test_no_file_given_stops():
    with pytest.raises(guard_ring.CheckError, match="no file or folder given"):
        guard_ring.check([], SKY130)


def test_unknown_kit_stops(tmp_path, capsys):
    path, _ = one_stage(tmp_path, "sky130A", "n")
    stops(capsys, ["--kit", "nokit", path], "unknown kit 'nokit'")


def test_kit_without_guard_ring_rules_stops(tmp_path):
    path, _ = one_stage(tmp_path, "sky130A", "n")
    stranger = types.SimpleNamespace(NAME="nokit", LAYERS=dict(SKY130.LAYERS))
    with pytest.raises(guard_ring.CheckError, match="kit nokit: no guard-ring rules"):
        guard_ring.check([path], stranger)


def test_kit_rules_match_the_kit_modules():
    assert {name: KITS[name].NAME for name in guard_ring.KIT_RULES} == {name: name for name in KITS}
    assert {(name, kind): nm(guard_ring.KIT_RULES[name][1 if kind == "n" else 2])
            for name in KITS for kind in "np"} == LIMIT


# ---------------------------------------------------------------------------
# Make
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_make_check_runs_the_guard_ring_check(kit):
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"PYTHON={sys.executable}",
                             "-n", "check", f"KIT={kit}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert (f"{sys.executable} -m hodder_lift.checks.guard_ring --kit {kit} "
            f"build/{kit}/pump_stage_n.gds build/{kit}/pump_stage_p.gds") in result.stdout
