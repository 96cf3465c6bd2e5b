# ---------------------------------------------------------------------------
# test_junction.py: P stage well junction bias at start-up
# ---------------------------------------------------------------------------

import re

import pytest

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import junction, ngspice, wells
from test_wells import capacitance_at

LIMIT_MV = 400

KIT       = "sky130A"
SG13G2    = "ihp-sg13g2"
TOLERANCE = 0.25
WELL_BIAS = 0.35

# Known forward bias over the limit, each a row of signoff/pending. A row comes
# off when the design meets the limit, since the strict mark then fails.
MISSES = {
    ("slow_cold", "first", "low"):  "1,097 mV, the first LOW edge lifts the well through the LOW junction",
    ("slow_cold", "first", "high"): "513 mV, the first HIGH edge forward-biases the HIGH junction",
    ("slow_cold", "third", "high"): "534 mV on a HIGH edge of the third start-up period, LOW and HIGH floating",
    ("typical",   "first", "low"):  "1,005 mV, the first LOW edge lifts the well through the LOW junction",
    ("typical",   "first", "high"): "581 mV, the first HIGH edge forward-biases the HIGH junction",
    ("typical",   "third", "low"):  "425 mV on a LOW edge of the third start-up period, LOW and HIGH floating",
    ("typical",   "third", "high"): "607 mV on a HIGH edge of the third start-up period, LOW and HIGH floating",
}

# Known SG13G2 forward bias over the limit at start-up, each a row of signoff/pending
SG13G2_MISSES = {
    ("slow_cold", "first", "low"):  "674 mV, the first LOW edge lifts the well through the LOW junction",
    ("typical",   "first", "low"):  "650 mV, the first LOW edge lifts the well through the LOW junction",
}

NUMBER    = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CAPACITOR = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.IGNORECASE | re.MULTILINE)


def meets(value_mv, limit=LIMIT_MV):
    return value_mv <= limit


def mismatch(simulated, expected, tolerance=TOLERANCE):
    """Description of the disagreement when over tolerance, else None."""
    error = abs(simulated - expected) / expected
    if error > tolerance:
        return f"simulated {simulated:.1f} uA against {expected:.1f} uA, {error:.1%} apart"
    return None


def hand_current(netlist, layout, corner_name, well_scale=1.0):
    """Well charging current (uA) while the first LOW edge drags the well along."""
    # The edge lifts the well from 0 V to about 0.7 V, so the diodes are taken at the middle.
    well = capacitance_at(wells.measure(layout, kits.load(KIT)), WELL_BIAS)
    for first, second, value in CAPACITOR.findall(netlist.read_text()):
        ends = {first.lower(), second.lower()}
        if junction.WELL in ends and "low" not in ends:
            well += float(value)
    well *= well_scale

    supply = ngspice.corner(kits.load(KIT), corner_name).supply
    pump   = sizing.branch_capacitance(design.load(KIT))
    slope  = supply / junction.EDGE * pump / (pump + well)
    return well * slope * 1e6


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted / f"{junction.STAGE}.spice"


@pytest.fixture(scope="module")
def layout(extracted):
    return extracted / f"{junction.STAGE}.gds"


@pytest.fixture(scope="module")
def figures(netlist, layout):
    return {corner: junction.probe(netlist, layout, corner) for corner in junction.CORNERS}


@pytest.fixture(scope="module")
def sg13g2_netlist(extracted_sg13g2):
    return extracted_sg13g2 / f"{junction.STAGE}.spice"


@pytest.fixture(scope="module")
def sg13g2_layout(extracted_sg13g2):
    return extracted_sg13g2 / f"{junction.STAGE}.gds"


@pytest.fixture(scope="module")
def sg13g2_figures(sg13g2_netlist, sg13g2_layout):
    return {corner: junction.probe(sg13g2_netlist, sg13g2_layout, corner, SG13G2) for corner in junction.CORNERS}


# ---------------------------------------------------------------------------
# Forward bias against the limit
# ---------------------------------------------------------------------------

def cases(misses=MISSES, label="junction"):
    found = []
    for corner in junction.CORNERS:
        for part in junction.WINDOWS:
            for node in junction.NODES:
                key   = (corner, part, node)
                marks = ()
                if key in misses:
                    marks = pytest.mark.xfail(strict=True, reason=f"listed miss hodder:{label}:{'/'.join(key)}: {misses[key]}")
                found.append(pytest.param(*key, marks=marks, id="-".join(key)))
    return found


@pytest.mark.parametrize("corner, part, node", cases())
def test_forward_bias_limit(figures, corner, part, node):
    value = figures[corner]["vfwd_mv"][part][node]
    assert meets(value), f"{node} at {corner}, {part} period: {value:.0f} mV over {LIMIT_MV} mV"


# The SG13G2 P stage from all nodes at 0 V, LOW and HIGH floating on 0.6 pF
@pytest.mark.parametrize("corner, part, node", cases(SG13G2_MISSES, "junction_sg13g2"))
def test_sg13g2_forward_bias_limit(sg13g2_figures, corner, part, node):
    value = sg13g2_figures[corner]["vfwd_mv"][part][node]
    assert meets(value), f"{node} at {corner}, {part} period: {value:.0f} mV over {LIMIT_MV} mV"


# A gate node below the well reads near zero; a swapped sense reads about 1 V.
@pytest.mark.parametrize("corner", junction.CORNERS)
def test_sg13g2_node_below_well_is_not_forward(sg13g2_figures, corner):
    assert sg13g2_figures[corner]["vfwd_mv"]["first"]["gate"] < 50


def test_sg13g2_junctions_read(sg13g2_netlist):
    found = junction.junctions(sg13g2_netlist.read_text(), sg13g2_netlist, SG13G2)
    assert {net for _, _, net in found} == {"low", "high", "gate"}
    assert {terminal for _, terminal, _ in found} == {"drain", "source"}


def test_sky130_device_not_found_on_sg13g2(netlist):
    with pytest.raises(ngspice.SimulationError, match="no sg13_hv_pmos"):
        junction.junctions(netlist.read_text(), netlist, SG13G2)


def test_unknown_kit_fails(netlist, layout):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        junction.probe(netlist, layout, "slow_cold", "nokit")


@pytest.mark.parametrize("value, passed", [(399, True), (400, True), (401, False)])
def test_limit_edge(value, passed):
    assert meets(value) == passed


# ---------------------------------------------------------------------------
# Figures against hand values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", junction.CORNERS)
def test_current_matches_hand(figures, netlist, layout, corner):
    simulated = figures[corner]["ifwd_ua"]["first"]
    assert mismatch(simulated, hand_current(netlist, layout, corner)) is None


@pytest.mark.parametrize("corner", junction.CORNERS)
@pytest.mark.parametrize("well_scale", [0.5, 2.0])
def test_factor_of_two_is_caught(figures, netlist, layout, corner, well_scale):
    simulated = figures[corner]["ifwd_ua"]["first"]
    assert mismatch(simulated, hand_current(netlist, layout, corner, well_scale)) is not None


@pytest.mark.parametrize("simulated, expected, caught", [
    (100.1, 80.0, True),
    (59.9,  80.0, True),
    (100.0, 80.0, False),
    (60.0,  80.0, False),
])
def test_mismatch_limit(simulated, expected, caught):
    assert (mismatch(simulated, expected) is not None) == caught


# The gate node rises with the well in the first period and stays within a
# few tens of millivolts of it (56 mV at typical with the cross-coupled body
# devices), so its forward bias stays far from a junction's. A swapped sense
# reads about 1 V here.
@pytest.mark.parametrize("corner", junction.CORNERS)
def test_node_below_well_is_not_forward(figures, corner):
    assert figures[corner]["vfwd_mv"]["first"]["gate"] < 200


# ---------------------------------------------------------------------------
# Worst node
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("voltages", [
    {"low": 300.0, "high": 500.0},
    {"high": 500.0, "low": 300.0},
])
def test_worst_either_order(voltages):
    assert junction.worst(voltages) == ("high", 500.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        junction.worst({})


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def test_junctions_read(netlist):
    found = junction.junctions(netlist.read_text(), netlist)
    nets  = {net for _, _, net in found}
    assert nets == {"low", "high", "gate"}


TRANSFER = re.compile(r"^(X\d+) (HIGH gate LOW|LOW gate HIGH) body ", re.MULTILINE)


@pytest.mark.parametrize("new, message", [
    (r"\1/a \2 body ", "cannot probe"),
    (r"\1 \2 VSS ",    "bulk on vss"),
])
def test_unreadable_instance_fails(netlist, new, message):
    text = netlist.read_text()
    assert len(TRANSFER.findall(text)) == 1
    with pytest.raises(ngspice.SimulationError, match=message):
        junction.junctions(TRANSFER.sub(new, text), netlist)


def missing_vector(kit, instance, terminal):
    vector = f"@m.x1.{instance}.mmissing[{terminal}]"
    return vector, (vector,)


@pytest.mark.parametrize("kit_name", [KIT, SG13G2])
def test_missing_current_fails(netlist, layout, sg13g2_netlist, sg13g2_layout, monkeypatch, kit_name):
    monkeypatch.setattr(junction, "vector", missing_vector)
    cell = (netlist, layout) if kit_name == KIT else (sg13g2_netlist, sg13g2_layout)
    with pytest.raises(ngspice.SimulationError, match="reported"):
        junction.probe(*cell, "slow_cold", kit_name)


# ---------------------------------------------------------------------------
# Simulator failures
# ---------------------------------------------------------------------------

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)


RESULTS = "".join(f"echo '{name} = 0.25'\n" for name in junction.measures())


def test_fake_ngspice_runs(netlist, layout, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, RESULTS)
    monkeypatch.setenv("PATH", str(tmp_path))
    result = junction.probe(netlist, layout, "slow_cold")
    assert result["vfwd_mv"]["third"]["high"] == pytest.approx(250.0)
    assert result["ifwd_ua"]["first"] == pytest.approx(250000.0)


def test_missing_ngspice_fails(netlist, layout, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not found"):
        junction.probe(netlist, layout, "slow_cold")


@pytest.mark.parametrize("body, message", [
    (RESULTS.replace("echo 'ifwd_third = 0.25'\n", ""),                    "no result line"),
    (RESULTS.replace("vfwd_first_low = 0.25", "vfwd_first_low = 0.2x5"),   "cannot read"),
    (RESULTS.replace("vfwd_third_gate = 0.25", "vfwd_third_gate = nan"),   "cannot read"),
    (RESULTS.replace("vfwd_third_high = 0.25", "vfwd_third_high ="),       "cannot read"),
    (RESULTS + "echo 'vfwd_first_high = 0.3'\n",                            "result lines"),
    (RESULTS + "echo ' meas tran ifwd_third max junction failed!'\n"
               "echo 'Error: measure ifwd_third failed' >&2\n",             "reported"),
    (RESULTS + "exit 1\n",                                                  "exited with code 1"),
])
def test_bad_measure_fails(netlist, layout, tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match=message):
        junction.probe(netlist, layout, "slow_cold")
