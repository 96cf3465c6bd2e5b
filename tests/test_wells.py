# ---------------------------------------------------------------------------
# test_wells.py: well junction diodes of the built stages
# ---------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import types

import klayout.db as db
import pytest

from conftest import ROOT
from hodder_lift import kits
from hodder_lift.characterise import ngspice, wells

KIT    = "sky130A"
STAGES = ("pump_stage_n", "pump_stage_p")

# body ramp for the charge runs
RAMP    = 1e-6
TOP     = 5.0
STEP    = 1e-9
VOLTAGE = (0.05, 1.0, 3.3, 5.0)

# Junction terms at the typical corner: zero-bias capacitance per unit,
# grading and built-in potential, and the size they scale with. SKY130 cj and
# cjsw come from parameters_fet_tt.spice scaled as in models_diodes.spice
# (F/um2, F/um). The SG13G2 terms are those of ddnwpsub in diodes.lib with xd
# at 0: the doutcaparea area and sidewall terms and the fixed 14.4 um corner
# term of doutcapcorner.
#            capacitance     m          phi        size
TERMS = {
    "sky130_fd_pr__model__parasitic__diode_ps2dn": (
        (7.743e-17,          0.49,      0.5348,    "area"),
        (8.1664e-16,         0.20024,   0.5348,    "perimeter")),
    "sky130_fd_pr__model__parasitic__diode_pd2nw": (
        (9.000e-17,          0.4509,    0.5348,    "area"),
        (5.822e-16,          0.2433,    0.5348,    "perimeter")),
    "ddnwpsub": (
        (70.13e-18,          0.3874,    0.3357,    "area"),
        (471.3008e-18,       0.2842892, 0.6372219, "perimeter"),
        (389.8354e-18 * 14.4, 0.3029153, 0.51,     None)),
}
TOLERANCE = 0.02

SG13G2        = "ihp-sg13g2"
SG13G2_MODEL  = "ddnwpsub"
SG13G2_RAMP   = 3.0
SG13G2_VOLTAGE = (0.05, 1.0, 2.0, 3.0)

# SG13G2 well capacitance over 1 V to 3 V reverse (F)
SG13G2_BAND = {"pump_stage_n": (25e-15, 50e-15), "pump_stage_p": (27e-15, 55e-15)}

# Well capacitance to VSS over 0 V to a few volts reverse, from the kit's
# diode models on the drawn areas and perimeters (F)
BAND = {"pump_stage_n": (50e-15, 100e-15), "pump_stage_p": (45e-15, 95e-15)}
BAND_VOLTAGE = (1.0, 3.3, 5.0)

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CARD   = re.compile(rf"^X(\S+) (\S+) (\S+) (\S+) area=({NUMBER}) perim=({NUMBER})$")
SG13G2_CARD = re.compile(rf"^X(\S+) (\S+) (\S+) (\S+) ab=({NUMBER}) pb=({NUMBER})$")


@pytest.fixture(scope="module")
def kit():
    return kits.load(KIT)


@pytest.fixture(scope="module")
def layouts(built):
    return {stage: built / f"{stage}.gds" for stage in STAGES}


@pytest.fixture(scope="module")
def measured(layouts, kit):
    return {stage: wells.measure(path, kit) for stage, path in layouts.items()}


@pytest.fixture(scope="module")
def sg13g2():
    return kits.load(SG13G2)


@pytest.fixture(scope="module")
def sg13g2_layouts(built_sg13g2):
    return {stage: built_sg13g2 / f"{stage}.gds" for stage in STAGES}


@pytest.fixture(scope="module")
def sg13g2_measured(sg13g2_layouts, sg13g2):
    return {stage: wells.measure(path, sg13g2) for stage, path in sg13g2_layouts.items()}


def by_model(diodes):
    return {diode.model: diode for diode in diodes}


# ---------------------------------------------------------------------------
# Hand calculation from the drawn boxes
# ---------------------------------------------------------------------------

def boxes(path, kit, name):
    """Drawn boxes (x1, y1, x2, y2) in um of one layer of the top cell."""
    layout = db.Layout()
    layout.read(str(path))
    cell  = layout.top_cells()[0]
    index = layout.find_layer(*kit.LAYERS[name])
    assert index is not None, f"{path}: no {name} layer"
    found = []
    for shape in cell.shapes(index).each():
        assert shape.is_box(), f"{path}: {name} shape {shape} is not a box"
        box = shape.box
        found.append(tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)))
    return found


def hand(path, kit):
    """(area, perimeter) of each junction: deep n-well, then n-well outside it."""
    [deep] = boxes(path, kit, "dnwell")
    ring   = boxes(path, kit, "nwell")

    # The n-well is one box over the deep n-well (P) or a four-box ring over its edge (N).
    outer = (min(b[0] for b in ring), min(b[1] for b in ring), max(b[2] for b in ring), max(b[3] for b in ring))
    if len(ring) == 4:
        left   = min(ring, key=lambda b: (b[0], b[3] - b[1]))
        right  = max(ring, key=lambda b: (b[2], b[1] - b[3]))
        bottom = min(ring, key=lambda b: (b[1], b[0] - b[2]))
        top    = max(ring, key=lambda b: (b[3], b[2] - b[0]))
        hole   = (left[2], bottom[3], right[0], top[1])
        assert deep[0] < hole[0] and deep[1] < hole[1] and hole[2] < deep[2] and hole[3] < deep[3]
    else:
        assert len(ring) == 1
    assert outer[0] < deep[0] and outer[1] < deep[1] and deep[2] < outer[2] and deep[3] < outer[3]

    def size(box):
        return box[2] - box[0], box[3] - box[1]

    deep_w, deep_h   = size(deep)
    outer_w, outer_h = size(outer)
    return {
        "sky130_fd_pr__model__parasitic__diode_ps2dn": (deep_w * deep_h, 2 * (deep_w + deep_h)),
        "sky130_fd_pr__model__parasitic__diode_pd2nw": (outer_w * outer_h - deep_w * deep_h, 2 * (outer_w + outer_h)),
    }


@pytest.mark.parametrize("stage", STAGES)
def test_hand_area_perimeter(layouts, measured, kit, stage):
    expected = hand(layouts[stage], kit)
    found    = by_model(measured[stage])
    assert set(found) == set(expected)
    for model, (area, perimeter) in expected.items():
        assert found[model].area == pytest.approx(area, abs=1e-3), model
        assert found[model].perimeter == pytest.approx(perimeter, abs=1e-3), model


# ---------------------------------------------------------------------------
# Cards
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stage", STAGES)
def test_cards_read_back(measured, stage):
    diodes = measured[stage]
    text   = wells.cards(diodes)
    assert text.endswith("\n")
    lines = text.splitlines()
    assert len(lines) == len(diodes)
    for line, diode in zip(lines, diodes):
        match = CARD.fullmatch(line)
        assert match, f"cannot read the card {line!r}"
        name, anode, cathode, model, area, perimeter = match.groups()
        assert (name, anode, cathode, model) == (diode.name, "VSS", "body", diode.model)
        assert float(area) == pytest.approx(diode.area, abs=1e-6)
        assert float(perimeter) == pytest.approx(diode.perimeter, abs=1e-6)


def test_cards_nodes(measured):
    text = wells.cards(measured["pump_stage_p"], anode="SUB", cathode="well")
    assert all(line.split()[1:3] == ["SUB", "well"] for line in text.splitlines())


@pytest.mark.parametrize("change, message", [
    ({"model": "sky130_fd_pr__diode_pw2nd_05v5"}, "no instance parameters"),
    ({"area": 0.0},                               "not a positive number"),
    ({"perimeter": -1.0},                         "not a positive number"),
    ({"area": math.nan},                          "not a positive number"),
    ({"perimeter": "49.69"},                      "not a positive number"),
])
def test_bad_diode_fails(measured, change, message):
    diodes = list(measured["pump_stage_n"])
    diodes[0] = diodes[0]._replace(**change)
    with pytest.raises(wells.WellError, match=message):
        wells.cards(diodes)


def test_no_diodes_fails():
    with pytest.raises(wells.WellError, match="no well diodes"):
        wells.cards([])


# ---------------------------------------------------------------------------
# Units by simulation
# ---------------------------------------------------------------------------

def expected_charge(diodes, voltage):
    """Depletion charge (C) of the diodes from 0 V to voltage reverse, from the model formula."""
    total = 0.0
    for diode in diodes:
        for c, m, phi, size in TERMS[diode.model]:
            scale  = getattr(diode, size) if size else 1.0
            total += c * scale * phi / (1 - m) * ((1 + voltage / phi) ** (1 - m) - 1)
    return total


def capacitance_at(diodes, voltage):
    """Small-signal capacitance (F) of the diodes at a reverse voltage, typical terms."""
    total = 0.0
    for diode in diodes:
        for c, m, phi, size in TERMS[diode.model]:
            scale  = getattr(diode, size) if size else 1.0
            total += c * scale / (1 + voltage / phi) ** m
    return total


def simulated_capacitance(diodes, kit, voltages=VOLTAGE, top=TOP):
    """Charge over voltage (F) of the generated cards at each ramp voltage."""
    names = [f"charge{index}" for index in range(len(voltages))]
    lines = [
        "* well diode charge",
        ngspice.header(kit, ngspice.corner(kit, "typical")),
        ".subckt wells VSS body",
        wells.cards(diodes).rstrip("\n"),
        ".ends wells",
        "",
        "X1 VSS body wells",
        "VSS VSS 0 0",
        f"VBODY body 0 PWL(0 0 {RAMP:g} {top:g})",
        "",
        ".control",
        f"tran {STEP:g} {RAMP:g}"]
    for name, voltage in zip(names, voltages):
        lines.append(f"meas tran {name} integ i(vbody) from=0 to={RAMP * voltage / top:g}")
    lines += ["quit", ".endc", ".end", ""]

    # The source current is negative while it charges the diodes.
    values = ngspice.run("\n".join(lines), names, kit=kit)
    return {voltage: -values[name] / voltage for name, voltage in zip(names, voltages)}


@pytest.fixture(scope="module")
def capacitance(measured, kit):
    return {stage: simulated_capacitance(diodes, kit) for stage, diodes in measured.items()}


@pytest.mark.parametrize("voltage", VOLTAGE)
@pytest.mark.parametrize("stage", STAGES)
def test_capacitance_matches_model(measured, capacitance, stage, voltage):
    expected  = expected_charge(measured[stage], voltage) / voltage
    simulated = capacitance[stage][voltage]
    assert simulated == pytest.approx(expected, rel=TOLERANCE), \
        f"{simulated * 1e15:.2f} fF against {expected * 1e15:.2f} fF"


@pytest.mark.parametrize("voltage", BAND_VOLTAGE)
@pytest.mark.parametrize("stage", STAGES)
def test_capacitance_in_band(capacitance, stage, voltage):
    low, high = BAND[stage]
    value     = capacitance[stage][voltage]
    assert low <= value <= high, f"{value * 1e15:.2f} fF outside {low * 1e15:.0f} to {high * 1e15:.0f} fF"


# Each row writes the cards in a unit or with a keyword that the kit does not take.
@pytest.mark.parametrize("parameters", [
    ("area", 1e-12, "perim", 1e-6),
    ("area", 1e12,  "perim", 1e6),
    ("area", 1.0,   "pj",    1.0),
], ids=["metres", "um-as-pm", "pj-keyword"])
def test_wrong_unit_is_caught(measured, kit, monkeypatch, parameters):
    table = {model: entry._replace(area_key=parameters[0], area_scale=parameters[1],
                                   perimeter_key=parameters[2], perimeter_scale=parameters[3])
             for model, entry in wells.PARAMETERS.items()}
    monkeypatch.setattr(wells, "PARAMETERS", table)
    stage     = "pump_stage_n"
    values    = simulated_capacitance(measured[stage], kit)
    low, high = BAND[stage]
    assert not any(low <= values[voltage] <= high for voltage in BAND_VOLTAGE)


# ---------------------------------------------------------------------------
# Unreadable and incomplete inputs
# ---------------------------------------------------------------------------

def rewrite(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cells()[0])
    layout.write(str(target))
    return target


def clear(*names):
    def change(layout, cell):
        kit = kits.load(KIT)
        for name in names:
            cell.shapes(layout.find_layer(*kit.LAYERS[name])).clear()
    return change


def drop_body_ntap(layout, cell):
    kit   = kits.load(KIT)
    nwell = db.Region(cell.shapes(layout.find_layer(*kit.LAYERS["nwell"])))
    taps  = cell.shapes(layout.find_layer(*kit.LAYERS["tap"]))
    doomed = [shape for shape in taps.each() if not (db.Region(shape.polygon) & nwell).is_empty()]
    assert doomed
    for shape in doomed:
        taps.erase(shape)


def second_top(layout, cell):
    layout.create_cell("stray").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))


def second_well(layout, cell):
    kit = kits.load(KIT)
    box = cell.bbox()
    cell.shapes(layout.find_layer(*kit.LAYERS["nwell"])).insert(
        db.Box(box.right + 5000, box.bottom, box.right + 8000, box.bottom + 3000))


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("change, message", [
    (clear("dnwell"),      "no deep n-well"),
    (clear("nwell"),       "no n-well"),
    (clear("tap"),         "no n-tap"),
    (clear("nsdm"),        "no n-tap"),
    (drop_body_ntap,       "no n-tap"),
    (second_top,           "expected one top cell, found 2"),
    (second_well,          "2 separate n-well regions"),
], ids=["no-dnwell", "no-nwell", "no-tap", "no-nsdm", "no-body-ring", "two-tops", "two-wells"])
def test_incomplete_layout_fails(layouts, kit, tmp_path, stage, change, message):
    path = rewrite(layouts[stage], tmp_path / f"{stage}.gds", change)
    with pytest.raises(wells.WellError, match=message):
        wells.measure(path, kit)


def test_nwell_within_dnwell_fails(layouts, kit, tmp_path):
    def shrink(layout, cell):
        kit    = kits.load(KIT)
        deep   = cell.shapes(layout.find_layer(*kit.LAYERS["dnwell"]))
        shapes = cell.shapes(layout.find_layer(*kit.LAYERS["nwell"]))
        [box]  = [shape.box for shape in deep.each()]
        [well] = list(shapes.each())
        shapes.replace(well, box)
    path = rewrite(layouts["pump_stage_p"], tmp_path / "inside.gds", shrink)
    with pytest.raises(wells.WellError, match="no n-well past the deep n-well"):
        wells.measure(path, kit)


@pytest.mark.parametrize("keep", [0.5, 0.99, 100])
def test_truncated_gds_fails(layouts, kit, tmp_path, keep):
    data = layouts["pump_stage_n"].read_bytes()
    size = keep if keep > 1 else int(len(data) * keep)
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:size])
    with pytest.raises(wells.WellError, match="cannot read as GDS: Unexpected end-of-file"):
        wells.measure(path, kit)


def test_missing_end_record_fails(layouts, kit, tmp_path):
    path = tmp_path / "no_end.gds"
    path.write_bytes(layouts["pump_stage_n"].read_bytes()[:-4])
    with pytest.raises(wells.WellError, match="cannot read as GDS"):
        wells.measure(path, kit)


def test_not_gds_fails(kit, tmp_path):
    path = tmp_path / "stage.gds"
    path.write_text(".subckt pump_stage_n LOW HIGH BOOST VSS\n.ends pump_stage_n\n")
    with pytest.raises(wells.WellError, match="not a GDS file"):
        wells.measure(path, kit)


def test_other_layout_format_fails(layouts, kit, tmp_path):
    path = rewrite(layouts["pump_stage_n"], tmp_path / "stage.oas", lambda layout, cell: None)
    with pytest.raises(wells.WellError, match="not a GDS file"):
        wells.measure(path, kit)


def test_empty_file_fails(kit, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(wells.WellError, match="not a GDS file"):
        wells.measure(path, kit)


@pytest.mark.parametrize("name", ["absent.gds", ""])
def test_missing_file_fails(kit, tmp_path, name):
    with pytest.raises(wells.WellError, match="no such file"):
        wells.measure(tmp_path / name, kit)


def test_missing_kit_layer_fails(layouts, kit):
    layers = {name: value for name, value in kit.LAYERS.items() if name != "dnwell"}
    bare   = types.SimpleNamespace(NAME=kit.NAME, LAYERS=layers)
    with pytest.raises(wells.WellError, match="has no layer 'dnwell'"):
        wells.measure(layouts["pump_stage_n"], bare)


def test_kit_without_models_fails(layouts, kit):
    bare = types.SimpleNamespace(NAME="other", LAYERS=kit.LAYERS)
    with pytest.raises(wells.WellError, match="no well junction models for the kit other"):
        wells.measure(layouts["pump_stage_n"], bare)


def test_cell_without_wells_fails(layouts, kit):
    path = layouts["pump_stage_n"].with_name("pump_cap.gds")
    with pytest.raises(wells.WellError, match="pump_cap has no deep n-well"):
        wells.measure(path, kit)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "hodder_lift.characterise.wells", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_prints_each_diode(layouts, measured):
    result = command(*layouts.values())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 4
    for line, (stage, diode) in zip(lines, [(s, d) for s in STAGES for d in measured[s]]):
        assert line.startswith(f"{layouts[stage]}: {diode.name} {diode.model} ")
        assert f"area={diode.area:.3f} um2 perimeter={diode.perimeter:.3f} um" in line


def test_command_fails_on_bad_file(layouts, tmp_path):
    result = command(layouts["pump_stage_p"], tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds: no such file" in result.stderr
    assert result.stdout.count("pump_stage_p.gds:") == 2


# ---------------------------------------------------------------------------
# SG13G2
# ---------------------------------------------------------------------------

def outline(path, kit):
    """(area, perimeter) of the box around every n-well box: the isolbox outline."""
    ring  = boxes(path, kit, "nwell")
    [deep] = boxes(path, kit, "dnwell")
    outer = (min(b[0] for b in ring), min(b[1] for b in ring), max(b[2] for b in ring), max(b[3] for b in ring))
    assert outer[0] < deep[0] and outer[1] < deep[1] and deep[2] < outer[2] and deep[3] < outer[3]
    width, height = outer[2] - outer[0], outer[3] - outer[1]
    return width * height, 2 * (width + height)


@pytest.mark.parametrize("stage", STAGES)
def test_sg13g2_hand_area_perimeter(sg13g2_layouts, sg13g2_measured, sg13g2, stage):
    area, perimeter = outline(sg13g2_layouts[stage], sg13g2)
    [diode] = sg13g2_measured[stage]
    assert diode.model == SG13G2_MODEL
    assert diode.area == pytest.approx(area, abs=1e-3)
    assert diode.perimeter == pytest.approx(perimeter, abs=1e-3)


@pytest.mark.parametrize("stage", STAGES)
def test_sg13g2_cards_read_back(sg13g2_measured, stage):
    [diode] = sg13g2_measured[stage]
    [line]  = wells.cards([diode]).splitlines()
    match = SG13G2_CARD.fullmatch(line)
    assert match, f"cannot read the card {line!r}"
    name, cathode, anode, model, area, perimeter = match.groups()
    assert (name, cathode, anode, model) == ("isolation", "body", "VSS", SG13G2_MODEL)
    assert float(area) == pytest.approx(diode.area * 1e-12, rel=1e-9)
    assert float(perimeter) == pytest.approx(diode.perimeter * 1e-6, rel=1e-9)


@pytest.fixture(scope="module")
def sg13g2_capacitance(sg13g2_measured, sg13g2):
    return {stage: simulated_capacitance(diodes, sg13g2, SG13G2_VOLTAGE, SG13G2_RAMP)
            for stage, diodes in sg13g2_measured.items()}


# The diode cards at typical against the model's own cj, cjsw and corner terms
@pytest.mark.parametrize("voltage", SG13G2_VOLTAGE)
@pytest.mark.parametrize("stage", STAGES)
def test_sg13g2_capacitance_matches_model(sg13g2_measured, sg13g2_capacitance, stage, voltage):
    expected  = expected_charge(sg13g2_measured[stage], voltage) / voltage
    simulated = sg13g2_capacitance[stage][voltage]
    assert simulated == pytest.approx(expected, rel=TOLERANCE), \
        f"{simulated * 1e15:.2f} fF against {expected * 1e15:.2f} fF"


@pytest.mark.parametrize("voltage", SG13G2_VOLTAGE[1:])
@pytest.mark.parametrize("stage", STAGES)
def test_sg13g2_capacitance_in_band(sg13g2_capacitance, stage, voltage):
    low, high = SG13G2_BAND[stage]
    value     = sg13g2_capacitance[stage][voltage]
    assert low <= value <= high, f"{value * 1e15:.2f} fF outside {low * 1e15:.0f} to {high * 1e15:.0f} fF"


# Areas in um2 as if m2, a keyword the subcircuit drops, and the pins swapped
@pytest.mark.parametrize("change", [
    {"area_scale": 1.0, "perimeter_scale": 1.0},
    {"area_key": "area", "perimeter_key": "perim"},
    {"cathode_first": False},
], ids=["um-as-m", "sky130-keywords", "pins-swapped"])
def test_sg13g2_wrong_card_is_caught(sg13g2_measured, sg13g2, monkeypatch, change):
    table = dict(wells.PARAMETERS)
    table[SG13G2_MODEL] = table[SG13G2_MODEL]._replace(**change)
    monkeypatch.setattr(wells, "PARAMETERS", table)
    stage = "pump_stage_n"
    if change.get("cathode_first") is False:
        # forward at the ramp, so the run reads far more charge or fails outright
        try:
            values = simulated_capacitance(sg13g2_measured[stage], sg13g2, SG13G2_VOLTAGE, SG13G2_RAMP)
        except ngspice.SimulationError:
            return
    else:
        values = simulated_capacitance(sg13g2_measured[stage], sg13g2, SG13G2_VOLTAGE, SG13G2_RAMP)
    low, high = SG13G2_BAND[stage]
    assert not all(low <= values[voltage] <= high for voltage in SG13G2_VOLTAGE[1:])


def cover_taps_with_psd(layout, cell):
    kit   = kits.load(SG13G2)
    box   = cell.bbox()
    cell.shapes(layout.find_layer(*kit.LAYERS["psdm"])).insert(box)


def drop_sg13g2_ntap(layout, cell):
    kit   = kits.load(SG13G2)
    nwell = db.Region(cell.shapes(layout.find_layer(*kit.LAYERS["nwell"])))
    psd   = db.Region(cell.shapes(layout.find_layer(*kit.LAYERS["psdm"])))
    taps  = cell.shapes(layout.find_layer(*kit.LAYERS["tap"]))
    doomed = [shape for shape in taps.each()
              if not ((db.Region(shape.polygon) - psd) & nwell).is_empty()]
    assert doomed
    for shape in doomed:
        taps.erase(shape)


# The kit's PCells draw wells of their own, so every cell is cleared.
def clear_sg13g2(*names):
    def change(layout, cell):
        kit = kits.load(SG13G2)
        for name in names:
            index = layout.find_layer(*kit.LAYERS[name])
            for each in layout.each_cell():
                each.shapes(index).clear()
    return change


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("change, message", [
    (clear_sg13g2("dnwell"), "no deep n-well"),
    (clear_sg13g2("nwell"),  "no n-well"),
    (cover_taps_with_psd,    "no n-tap"),
    (drop_sg13g2_ntap,       "no n-tap"),
    (second_top,             "expected one top cell, found 2"),
], ids=["no-nbulay", "no-nwell", "taps-under-psd", "no-body-ring", "two-tops"])
def test_sg13g2_incomplete_layout_fails(sg13g2_layouts, sg13g2, tmp_path, stage, change, message):
    path = rewrite(sg13g2_layouts[stage], tmp_path / f"{stage}.gds", change)
    with pytest.raises(wells.WellError, match=message):
        wells.measure(path, sg13g2)


@pytest.mark.parametrize("keep", [0.5, 100])
def test_sg13g2_truncated_gds_fails(sg13g2_layouts, sg13g2, tmp_path, keep):
    data = sg13g2_layouts["pump_stage_p"].read_bytes()
    size = keep if keep > 1 else int(len(data) * keep)
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:size])
    with pytest.raises(wells.WellError, match="cannot read as GDS"):
        wells.measure(path, sg13g2)


def test_sg13g2_missing_gds_fails(sg13g2, tmp_path):
    with pytest.raises(wells.WellError, match="no such file"):
        wells.measure(tmp_path / "pump_stage_n.gds", sg13g2)


def test_sg13g2_command_prints_each_diode(sg13g2_layouts, sg13g2_measured):
    result = command("--kit", SG13G2, *sg13g2_layouts.values())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    for line, stage in zip(lines, STAGES):
        [diode] = sg13g2_measured[stage]
        assert line.startswith(f"{sg13g2_layouts[stage]}: isolation {SG13G2_MODEL} ")
        assert f"area={diode.area:.3f} um2 perimeter={diode.perimeter:.3f} um" in line


def test_nokit_command_fails(sg13g2_layouts):
    result = command("--kit", "nokit", sg13g2_layouts["pump_stage_n"])
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
