# ---------------------------------------------------------------------------
# test_boost_ratio.py: simulated stage boost ratio against the sizing
# ---------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES
from hodder_lift import design, kits, sizing
from hodder_lift.characterise import boost, ngspice

KIT       = "sky130A"
SG13G2    = "ihp-sg13g2"
# The sizing holds the design file's ratio with the MiM at its low corner
FLOOR     = design.load(KIT).boost_ratio
TOLERANCE = 0.10
POLARITY  = {polarity: name for name, polarity in boost.STAGES.items()}


def meets_floor(value, floor=FLOOR):
    return value >= floor


def hand_ratio(stage, kit, boost_scale=1.0, load_scale=1.0):
    """Cg at the low MiM corner over Cg plus the gate load."""
    boost_low = kit.mim_capacitance_low(stage.boost_side, stage.boost_side) * boost_scale
    return boost_low / (boost_low + stage.gate_load * load_scale)


def mismatch(simulated, expected, tolerance=TOLERANCE):
    """Description of the disagreement when over tolerance, else None."""
    error = abs(simulated - expected) / expected
    if error > tolerance:
        return f"simulated {simulated:.4f} against {expected:.4f}, {error:.1%} apart"
    return None


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ratios(extracted):
    return {polarity: boost.ratio(extracted / f"{name}.spice", extracted / f"{name}.gds", polarity)
            for name, polarity in boost.STAGES.items()}


@pytest.fixture(scope="module")
def stages():
    block = design.load(KIT)
    kit   = kits.load(KIT)
    return {polarity: sizing.stage(block, kit, polarity) for polarity in POLARITY}


@pytest.fixture(scope="module")
def sg13g2_ratios(extracted_sg13g2):
    return {polarity: boost.ratio(extracted_sg13g2 / f"{name}.spice", extracted_sg13g2 / f"{name}.gds",
                                  polarity, "slow_cold", SG13G2)
            for name, polarity in boost.STAGES.items()}


@pytest.fixture(scope="module")
def sg13g2_stages():
    block = design.load(SG13G2)
    kit   = kits.load(SG13G2)
    return {polarity: sizing.stage(block, kit, polarity) for polarity in POLARITY}


# ---------------------------------------------------------------------------
# Simulated ratio
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ratio_floor(ratios, polarity):
    assert meets_floor(ratios[polarity]), f"{POLARITY[polarity]}: {ratios[polarity]:.4f} under {FLOOR}"


@pytest.mark.parametrize("value, passed", [(FLOOR - 1e-4, False), (FLOOR, True), (FLOOR + 1e-4, True)])
def test_floor_edge(value, passed):
    assert meets_floor(value) == passed


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ratio_matches_sizing(ratios, stages, polarity):
    expected = hand_ratio(stages[polarity], kits.load(KIT))
    assert mismatch(ratios[polarity], expected) is None


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("boost_scale, load_scale", [(0.5, 1.0), (1.0, 2.0)])
def test_factor_of_two_is_caught(ratios, stages, polarity, boost_scale, load_scale):
    expected = hand_ratio(stages[polarity], kits.load(KIT), boost_scale, load_scale)
    assert mismatch(ratios[polarity], expected) is not None


# ---------------------------------------------------------------------------
# SG13G2 ratio, 1.08 V, -40 C, MiM at cap_bcs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_sg13g2_ratio_floor(sg13g2_ratios, polarity):
    value = sg13g2_ratios[polarity]
    assert meets_floor(value), f"{POLARITY[polarity]}: {value:.4f} under {FLOOR}"


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_sg13g2_ratio_matches_sizing(sg13g2_ratios, sg13g2_stages, polarity):
    expected = hand_ratio(sg13g2_stages[polarity], kits.load(SG13G2))
    assert mismatch(sg13g2_ratios[polarity], expected) is None


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("boost_scale, load_scale", [(0.5, 1.0), (1.0, 2.0)])
def test_sg13g2_factor_of_two_is_caught(sg13g2_ratios, sg13g2_stages, polarity, boost_scale, load_scale):
    expected = hand_ratio(sg13g2_stages[polarity], kits.load(SG13G2), boost_scale, load_scale)
    assert mismatch(sg13g2_ratios[polarity], expected) is not None


def test_unknown_kit_fails(extracted):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        boost.ratio(extracted / "pump_stage_n.spice", extracted / "pump_stage_n.gds", "n", "slow_cold", "nokit")


def test_unknown_corner_fails(extracted_sg13g2):
    with pytest.raises(ngspice.SimulationError, match="corner 'tt' is unknown to the kit ihp-sg13g2"):
        boost.ratio(extracted_sg13g2 / "pump_stage_n.spice", extracted_sg13g2 / "pump_stage_n.gds",
                    "n", "tt", SG13G2)


# ---------------------------------------------------------------------------
# MiM corner sense
# ---------------------------------------------------------------------------

def with_mim(kit, corner_name, swap):
    """Corner row of the kit with its MiM model replaced: a SKY130 file swap
    (dropped when swap is None) or an SG13G2 cornerCAP section."""
    temperature, supply, sections, swaps = kit.CORNERS[corner_name]
    if kit.NAME == SG13G2:
        sections = tuple((library, swap if library == kit.CAP_LIBRARY else section)
                         for library, section in sections)
        return temperature, supply, sections, swaps
    kept = [entry for entry in swaps if entry[0] != "parameters_cap_nom"]
    assert len(kept) == len(swaps) - 1, f"{corner_name} has no MiM parameter swap"
    if swap:
        kept.append(("parameters_cap_nom", swap))
    return temperature, supply, sections, tuple(kept)


def lowered(low, nominal):
    return low < nominal


def corner_ratio(extracted, polarity, kit, name, row, monkeypatch):
    monkeypatch.setitem(kit.CORNERS, name, row)
    return boost.ratio(extracted / f"{POLARITY[polarity]}.spice", extracted / f"{POLARITY[polarity]}.gds",
                       polarity, name, kit.NAME)


# nominal MiM (None on SKY130, cap_typ on SG13G2) and the high MiM of each kit
MIM = {KIT: (None, "parameters_cap_high"), SG13G2: ("cap_typ", "cap_wcs")}


@pytest.mark.parametrize("kit_name", [KIT, SG13G2])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_low_mim_lowers_ratio(extracted, extracted_sg13g2, ratios, sg13g2_ratios, kit_name, polarity, monkeypatch):
    kit     = kits.load(kit_name)
    folder  = extracted if kit_name == KIT else extracted_sg13g2
    slow    = (ratios if kit_name == KIT else sg13g2_ratios)[polarity]
    nominal = corner_ratio(folder, polarity, kit, "slow_cold_mim_nominal",
                           with_mim(kit, "slow_cold", MIM[kit_name][0]), monkeypatch)
    assert lowered(slow, nominal), f"slow_cold {slow:.4f}, with the MiM at nominal {nominal:.4f}"


# The same comparison with the slow_cold MiM moved to its high corner in the
# table, which must turn it round.
@pytest.mark.parametrize("kit_name", [KIT, SG13G2])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_high_mim_is_caught(extracted, extracted_sg13g2, kit_name, polarity, monkeypatch):
    kit     = kits.load(kit_name)
    folder  = extracted if kit_name == KIT else extracted_sg13g2
    nominal = corner_ratio(folder, polarity, kit, "slow_cold_mim_nominal",
                           with_mim(kit, "slow_cold", MIM[kit_name][0]), monkeypatch)
    high    = corner_ratio(folder, polarity, kit, "slow_cold",
                           with_mim(kit, "slow_cold", MIM[kit_name][1]), monkeypatch)
    assert not lowered(high, nominal), f"MiM high {high:.4f}, nominal {nominal:.4f}"


# ---------------------------------------------------------------------------
# Measure results
# ---------------------------------------------------------------------------

GOOD = """
gate_before         =  2.000000e+00
gate_after          =  4.815008e+00
"""


def test_measures_read():
    assert ngspice.measured(GOOD, ("gate_before", "gate_after")) == {"gate_before": 2.0, "gate_after": 4.815008}


@pytest.mark.parametrize("text", [
    GOOD.replace("4.815008e+00", "4.81x008e+00"),
    GOOD.replace("4.815008e+00", "failed"),
    GOOD.replace("4.815008e+00", "nan"),
    GOOD.replace("4.815008e+00", ""),
    GOOD.replace("gate_after", "gate_aftr"),
    GOOD + "gate_after = 3.0\n",
])
def test_bad_measure_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.measured(text, ("gate_before", "gate_after"))


# ---------------------------------------------------------------------------
# Simulator failures
# ---------------------------------------------------------------------------

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)


def results(*values):
    return "".join(f"echo '{name} = {value!r}'\n" for name, value in zip(boost.MEASURES, values))


RESULTS = results(2.0, 4.8, 0.0, 3.24)


def test_fake_ngspice_runs(extracted, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, RESULTS)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert boost.ratio(extracted / "pump_stage_n.spice", extracted / "pump_stage_n.gds", "n") == pytest.approx(2.8 / 3.24)


def test_missing_ngspice_fails(extracted, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not found"):
        boost.ratio(extracted / "pump_stage_n.spice", extracted / "pump_stage_n.gds", "n")


@pytest.mark.parametrize("body, message", [
    (RESULTS + "exit 1\n",                                           "exited with code 1"),
    (RESULTS + "echo 'Error: measure gate_after failed!' >&2\n",    "reported"),
    ("echo 'gate_before = 2.0'\n",                                  "no result line"),
])
def test_ngspice_failure_fails(extracted, tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match=message):
        boost.ratio(extracted / "pump_stage_n.spice", extracted / "pump_stage_n.gds", "n")


# ---------------------------------------------------------------------------
# Edge checks
# ---------------------------------------------------------------------------

# boost edge of slow_cold and its 1 % limit
SWING = 2 * ngspice.CORNERS["slow_cold"].supply


@pytest.fixture
def stage(tmp_path, extracted):
    path = tmp_path / "stage.spice"
    path.write_text((CASES / "boost_stage.spice").read_text())
    shutil.copyfile(extracted / "pump_stage_n.gds", tmp_path / "stage.gds")
    return path


def fake_ratio(stage, folder, monkeypatch, polarity, values):
    tools = folder / "tools"
    tools.mkdir()
    fake_ngspice(tools, results(*values))
    monkeypatch.setenv("PATH", str(tools))
    return boost.ratio(stage, stage.with_suffix(".gds"), polarity)


@pytest.mark.parametrize("polarity, values", [
    ("n", (2.0, 4.8,   0.0,           1.009 * SWING)),
    ("n", (2.0, 4.8,   0.0,           0.991 * SWING)),
    ("n", (2.0, 2.001, 0.0,           SWING)),
    ("p", (4.0, 1.2,   SWING,         0.0)),
    ("p", (4.0, 1.2,   1.009 * SWING, 0.0)),
])
def test_edge_within_limits_passes(stage, tmp_path, monkeypatch, polarity, values):
    gate, edge = values[1] - values[0], values[3] - values[2]
    assert fake_ratio(stage, tmp_path, monkeypatch, polarity, values) == pytest.approx(abs(gate / edge))


@pytest.mark.parametrize("polarity, values, message", [
    ("n", (2.0, 4.8, 0.0,           -SWING),        "boost moved"),
    ("n", (2.0, 4.8, 0.0,           1.011 * SWING), "boost moved"),
    ("n", (2.0, 4.8, 0.0,           0.989 * SWING), "boost moved"),
    ("p", (4.0, 1.2, 0.0,           SWING),         "boost moved"),
    ("p", (4.0, 1.2, 1.011 * SWING, 0.0),           "boost moved"),
    ("n", (2.0, 1.9, 0.0,           SWING),         "gate moved"),
    ("n", (2.0, 2.0, 0.0,           SWING),         "gate moved"),
    ("p", (4.0, 4.1, SWING,         0.0),           "gate moved"),
])
def test_wrong_edge_fails(stage, tmp_path, monkeypatch, polarity, values, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        fake_ratio(stage, tmp_path, monkeypatch, polarity, values)


# ---------------------------------------------------------------------------
# Stage netlist
# ---------------------------------------------------------------------------

def test_lower_case_ports_pass(stage, tmp_path, monkeypatch):
    stage.write_text(stage.read_text().replace("LOW HIGH BOOST VSS APL", "low high boost vss apl"))
    assert fake_ratio(stage, tmp_path, monkeypatch, "n", (2.0, 4.8, 0.0, SWING)) == pytest.approx(2.8 / SWING)


@pytest.mark.parametrize("old, new, message", [
    ("LOW HIGH BOOST VSS APL", "LOW HIGH VSS BOOST APL",                   "ports of pump_stage_n"),
    ("LOW HIGH BOOST VSS APL", "LOW HIGH BOOST VSS",                       "ports of pump_stage_n"),
    ("LOW HIGH BOOST VSS APL", "LOW HIGH BOOST VSS APL BODY",              "ports of pump_stage_n"),
    ("LOW HIGH BOOST VSS APL", "LOW HIGH BOOST APL VSS",                   "ports of pump_stage_n"),
    (".ends pump_stage_n",  ".ends pump_stage_n\n.subckt spare A B\n.ends", "expected one .subckt, found 2"),
    (".subckt pump_stage_n", "* pump_stage_n",                             "expected one .subckt, found 0"),
])
def test_bad_stage_fails(stage, tmp_path, monkeypatch, old, new, message):
    text = stage.read_text()
    assert old in text
    stage.write_text(text.replace(old, new))
    with pytest.raises(ngspice.SimulationError, match=message):
        fake_ratio(stage, tmp_path, monkeypatch, "n", (2.0, 4.8, 0.0, SWING))


@pytest.mark.parametrize("fault", ["missing", "folder", "bytes"])
def test_unreadable_stage_fails(tmp_path, monkeypatch, fault):
    path = tmp_path / "stage.spice"
    if fault == "folder":
        path.mkdir()
    if fault == "bytes":
        path.write_bytes(b"\xff\xfe" + (CASES / "boost_stage.spice").read_bytes())
    with pytest.raises(ngspice.SimulationError, match="cannot read the netlist"):
        fake_ratio(path, tmp_path, monkeypatch, "n", (2.0, 4.8, 0.0, SWING))


# ---------------------------------------------------------------------------
# Comparison at its limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, expected, caught", [
    (0.9405, 0.85, True),
    (0.7565, 0.85, True),
    (0.9335, 0.85, False),
    (0.7735, 0.85, False),
])
def test_mismatch_limit(simulated, expected, caught):
    assert (mismatch(simulated, expected) is not None) == caught
