# ---------------------------------------------------------------------------
# test_boost_ratio.py: simulated stage boost ratio against the sizing
# ---------------------------------------------------------------------------

import dataclasses
import shutil

import pytest

from conftest import CASES
from hodder_lift import design, kits, sizing
from hodder_lift.characterise import boost, ngspice

KIT       = "sky130A"
FLOOR     = 0.80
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


# ---------------------------------------------------------------------------
# Simulated ratio
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ratio_floor(ratios, polarity):
    assert meets_floor(ratios[polarity]), f"{POLARITY[polarity]}: {ratios[polarity]:.4f} under {FLOOR}"


@pytest.mark.parametrize("value, passed", [(0.7999, False), (0.80, True), (0.8001, True)])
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
# MiM corner sense
# ---------------------------------------------------------------------------

def with_mim(corner, name, swap):
    """The corner with its MiM parameter swap replaced, or dropped when swap is None."""
    swaps = [entry for entry in corner.swaps if entry[0] != "parameters_cap_nom"]
    assert len(swaps) == len(corner.swaps) - 1, f"{corner.name} has no MiM parameter swap"
    if swap:
        swaps.append(("parameters_cap_nom", swap))
    return dataclasses.replace(corner, name=name, swaps=tuple(swaps))


def lowered(low, nominal):
    return low < nominal


def corner_ratio(extracted, polarity, corner, monkeypatch):
    monkeypatch.setitem(ngspice.CORNERS, corner.name, corner)
    return boost.ratio(extracted / f"{POLARITY[polarity]}.spice", extracted / f"{POLARITY[polarity]}.gds",
                       polarity, corner.name)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_low_mim_lowers_ratio(extracted, ratios, polarity, monkeypatch):
    nominal = with_mim(ngspice.CORNERS["slow_cold"], "slow_cold_mim_nominal", None)
    value   = corner_ratio(extracted, polarity, nominal, monkeypatch)
    assert lowered(ratios[polarity], value), f"slow_cold {ratios[polarity]:.4f}, with the MiM at nominal {value:.4f}"


# The same comparison with the slow_cold MiM moved to its high corner in the
# table, which must turn it round.
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_high_mim_is_caught(extracted, polarity, monkeypatch):
    slow_cold = ngspice.CORNERS["slow_cold"]
    nominal   = corner_ratio(extracted, polarity, with_mim(slow_cold, "slow_cold_mim_nominal", None), monkeypatch)
    high      = corner_ratio(extracted, polarity, with_mim(slow_cold, "slow_cold", "parameters_cap_high"), monkeypatch)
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
    stage.write_text(stage.read_text().replace("LOW HIGH BOOST VSS", "low high boost vss"))
    assert fake_ratio(stage, tmp_path, monkeypatch, "n", (2.0, 4.8, 0.0, SWING)) == pytest.approx(2.8 / SWING)


@pytest.mark.parametrize("old, new, message", [
    ("LOW HIGH BOOST VSS",  "LOW HIGH VSS BOOST",                          "ports of pump_stage_n"),
    ("LOW HIGH BOOST VSS",  "LOW HIGH BOOST",                              "ports of pump_stage_n"),
    ("LOW HIGH BOOST VSS",  "LOW HIGH BOOST VSS BODY",                     "ports of pump_stage_n"),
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
