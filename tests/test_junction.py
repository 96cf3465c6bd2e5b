# ---------------------------------------------------------------------------
# test_junction.py: P stage well junction bias at start-up
# ---------------------------------------------------------------------------

import re

import pytest

from hodder_lift import kits
from hodder_lift.characterise import junction, ngspice, wells
from test_wells import MODEL as WELL_MODEL

LIMIT_MV = 400

KIT       = "sky130A"
TOLERANCE = 0.25
WELL_BIAS = 0.35

# Known forward bias over the limit, each a row of signoff/pending. A row comes
# off when the design meets the limit, since the strict mark then fails.
MISSES = {
    ("slow_cold", "first", "low"):  "1,133 mV, the first LOW edge lifts the well through the LOW junction",
    ("slow_cold", "first", "high"): "911 mV, the first HIGH edge forward-biases the HIGH junction",
    ("slow_cold", "third", "high"): "723 mV on a HIGH edge of the third start-up period, LOW and HIGH floating",
    ("typical",   "first", "low"):  "1,048 mV, the first LOW edge lifts the well through the LOW junction",
    ("typical",   "first", "high"): "1,020 mV, the first HIGH edge forward-biases the HIGH junction",
    ("typical",   "third", "high"): "1,020 mV on a HIGH edge of the third start-up period, LOW and HIGH floating",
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


def diode_capacitance(diodes, voltage):
    """Small-signal capacitance (F) of the well diodes at a reverse voltage, typical parameters."""
    total = 0.0
    for diode in diodes:
        cj, mj, pb, cjsw, mjsw, php = WELL_MODEL[diode.model]
        total += cj * diode.area / (1 + voltage / pb) ** mj
        total += cjsw * diode.perimeter / (1 + voltage / php) ** mjsw
    return total


def hand_current(netlist, layout, corner_name, well_scale=1.0):
    """Well charging current (uA) while the first LOW edge drags the well along."""
    # The edge lifts the well from 0 V to about 0.7 V, so the diodes are taken at the middle.
    well = diode_capacitance(wells.measure(layout, kits.load(KIT)), WELL_BIAS)
    for first, second, value in CAPACITOR.findall(netlist.read_text()):
        ends = {first.lower(), second.lower()}
        if junction.WELL in ends and "low" not in ends:
            well += float(value)
    well *= well_scale

    supply = ngspice.CORNERS[corner_name].supply
    slope  = supply / junction.EDGE * junction.PUMP / (junction.PUMP + well)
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


# ---------------------------------------------------------------------------
# Forward bias against the limit
# ---------------------------------------------------------------------------

def cases():
    found = []
    for corner in junction.CORNERS:
        for part in junction.WINDOWS:
            for node in junction.NODES:
                key   = (corner, part, node)
                marks = ()
                if key in MISSES:
                    marks = pytest.mark.xfail(strict=True, reason=f"listed miss hodder:junction:{'/'.join(key)}: {MISSES[key]}")
                found.append(pytest.param(*key, marks=marks, id="-".join(key)))
    return found


@pytest.mark.parametrize("corner, part, node", cases())
def test_forward_bias_limit(figures, corner, part, node):
    value = figures[corner]["vfwd_mv"][part][node]
    assert meets(value), f"{node} at {corner}, {part} period: {value:.0f} mV over {LIMIT_MV} mV"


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


# The gate node rises with the well in the first period but never above it, so
# its forward bias stays near zero. A swapped sense reads about 1 V here.
@pytest.mark.parametrize("corner", junction.CORNERS)
def test_node_below_well_is_not_forward(figures, corner):
    assert figures[corner]["vfwd_mv"]["first"]["gate"] < 50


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


def test_missing_current_fails(netlist, layout, monkeypatch):
    monkeypatch.setattr(junction, "vector", lambda instance, side: f"@m.x1.{instance}.mmissing[{side}]")
    with pytest.raises(ngspice.SimulationError, match="reported"):
        junction.probe(netlist, layout, "slow_cold")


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
