# ---------------------------------------------------------------------------
# test_steady.py: stage junctions in steady pumping
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hodder_lift import design
from hodder_lift.characterise import ngspice, steady

KIT     = "sky130A"

# Known forward bias over the limit, each a row of signoff/pending. A row comes
# off when the design meets the limit, since the strict mark then fails.
MISSES = {
    ("pump_stage_n", "typical",  "low"):  "705 mV forward as LOW falls with its clock, NB cannot pull the body and wells down in 1 ns",
    ("pump_stage_n", "typical",  "high"): "740 mV forward as HIGH falls with its clock, the body stays up at LOW's level until the boost opens NB2",
    ("pump_stage_n", "slow_cold", "low"):  "741 mV forward as LOW falls with its clock, NB cannot pull the body and wells down in 1 ns",
    ("pump_stage_n", "slow_cold", "high"): "483 mV forward as HIGH falls with its clock, the body stays up at LOW's level until the boost opens NB2",
    ("pump_stage_n", "fast_hot", "low"):  "569 mV forward as LOW falls with its clock, NB cannot pull the body and wells down in 1 ns",
    ("pump_stage_n", "fast_hot", "high"): "612 mV forward as HIGH falls with its clock, the body stays up at LOW's level until the boost opens NB2",
    ("pump_stage_p", "typical",  "low"):  "532 mV forward as LOW rises with its clock, PB opens only with the boost",
    ("pump_stage_p", "typical",  "high"): "1,003 mV forward as HIGH rises with its clock, PB2 cannot lift the body and wells in 1 ns",
    ("pump_stage_p", "slow_cold", "high"): "1,065 mV forward as HIGH rises with its clock, PB2 cannot lift the body and wells in 1 ns",
    ("pump_stage_p", "fast_hot", "low"):  "835 mV forward as LOW rises with its clock, PB opens only with the boost",
    ("pump_stage_p", "fast_hot", "high"): "843 mV forward as HIGH rises with its clock, PB2 cannot lift the body and wells in 1 ns",
}

# second run of the bench against the first
STEP_FACTOR   = 2
PEAK_MATCH_MV = 20
CHARGE_MATCH  = 0.05

# delivered current against C (VDD - gain) / T
CURRENT_MATCH = 0.20


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stages(extracted):
    return {name: (extracted / f"{name}.spice", extracted / f"{name}.gds") for name in steady.STAGES}


@pytest.fixture(scope="module")
def figures(stages):
    return {(name, corner): steady.characterise(*stages[name], steady.STAGES[name], corner)
            for name in steady.STAGES for corner in steady.CORNERS}


# ---------------------------------------------------------------------------
# Forward bias against the limit
# ---------------------------------------------------------------------------

def cases():
    for name in steady.STAGES:
        for corner in steady.CORNERS:
            for node in steady.NODES:
                key   = (name, corner, node)
                marks = []
                if key in MISSES:
                    marks.append(pytest.mark.xfail(strict=True, reason=MISSES[key]))
                yield pytest.param(*key, marks=marks, id="-".join(key))


@pytest.mark.parametrize("name, corner, node", list(cases()))
def test_forward_bias(figures, name, corner, node):
    value = figures[(name, corner)]["vfwd_mv"][node]
    assert not steady.over({node: value}), f"{value:.1f} mV forward at {node}"


@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("corner", steady.CORNERS)
def test_charges_sensible(figures, name, corner):
    result = figures[(name, corner)]
    assert result["iout_ua"] > 0
    assert result["qtransfer_fc"] > result["qrev_fc"] >= 0
    assert all(value >= 0 for value in result["qfwd_fc"].values())

    # charge from the source reaches the load, less what the body and wells keep
    delivered = result["iout_ua"] * result["levels"].period * 1e9
    assert result["qin_fc"] == pytest.approx(delivered, rel=0.05)


def test_limit_edges():
    limit = steady.LIMIT_V * 1e3
    assert steady.over({"high": limit}) == {}
    assert steady.over({"high": limit + 0.1}) == {"high": limit + 0.1}


@pytest.mark.parametrize("voltages", [{"low": 350.0, "high": 420.0}, {"high": 420.0, "low": 350.0}])
def test_over_names_the_node_in_both_orders(voltages):
    assert steady.over(voltages) == {"high": 420.0}


def test_over_of_nothing_fails():
    with pytest.raises(ValueError):
        steady.over({})


# ---------------------------------------------------------------------------
# Checks against a second run and a hand calculation
# ---------------------------------------------------------------------------

def waveform(stages, name, corner, tmp_path):
    """Second run at a finer step, with the waveform written out."""
    text, files, level = steady.bench(*stages[name], steady.STAGES[name], corner,
                                      steps=steady.STEPS * STEP_FACTOR)
    model   = steady.DEVICES[steady.STAGES[name]]
    found   = steady.devices(stages[name][0].read_text(), name, steady.STAGES[name])
    probes  = steady.junctions(found)
    vectors = ["v(low)", "v(high)", "v(x1.gate)", "v(x1.body)", "i(v.x1.vtransfer)"]
    vectors += [f"@m.x1.{instance}.m{model}[{side}]" for instance, side, _ in probes]

    data = tmp_path / "wave.txt"
    text = text.replace("quit", f"wrdata {data} {' '.join(vectors)}\nquit", 1)
    ngspice.run(text, steady.measures(), files=files)

    # wrdata writes a time column before every vector
    rows = [[float(field) for field in line.split()] for line in data.read_text().splitlines() if line.strip()]
    start = (steady.PERIODS - 1) * level.period
    rows  = [row for row in rows if row[0] >= start]
    time_axis = [row[0] for row in rows]
    columns   = {vector: [row[2 * index + 1] for row in rows] for index, vector in enumerate(vectors)}
    return time_axis, columns, probes, model


def integral(values, time_axis):
    return sum((values[k] + values[k + 1]) / 2 * (time_axis[k + 1] - time_axis[k])
               for k in range(len(time_axis) - 1))


def positive(values):
    return [max(value, 0.0) for value in values]


@pytest.mark.parametrize("name", steady.STAGES)
def test_figures_match_second_run(stages, figures, name, tmp_path):
    corner = "typical"
    time_axis, columns, probes, model = waveform(stages, name, corner, tmp_path)
    result = figures[(name, corner)]

    # forward bias with its sense written out: body over n+ node, p+ node over body
    node = {"low": "v(low)", "high": "v(high)", "gate": "v(x1.gate)"}
    body = columns["v(x1.body)"]
    for net in steady.NODES:
        if steady.STAGES[name] == "n":
            forward = [b - v for b, v in zip(body, columns[node[net]])]
        else:
            forward = [v - b for b, v in zip(body, columns[node[net]])]
        assert result["vfwd_mv"][net] == pytest.approx(max(forward) * 1e3, abs=PEAK_MATCH_MV)

    # forward junction charge of the worst node, trapezoids over the last period
    worst  = max(result["qfwd_fc"], key=result["qfwd_fc"].get)
    charge = sum(integral(positive(columns[f"@m.x1.{instance}.m{model}[{side}]"]), time_axis)
                 for instance, side, net in probes if net == worst) * 1e15
    assert result["qfwd_fc"][worst] == pytest.approx(charge, rel=CHARGE_MATCH, abs=1e-6)

    # reverse charge of the transfer device
    reverse = positive([-value for value in columns["i(v.x1.vtransfer)"]])
    assert result["qrev_fc"] == pytest.approx(integral(reverse, time_axis) * 1e15,
                                              rel=CHARGE_MATCH, abs=1e-3)


@pytest.mark.parametrize("name", steady.STAGES)
def test_delivered_current_by_hand(figures, name):
    # The transfer equalises LOW at V_IN + VDD with HIGH at V_NEXT - VDD, so each
    # period moves C (VDD - gain) from the source to the load.
    level = figures[(name, "typical")]["levels"]
    hand  = level.pump * (level.supply - level.gain) / level.period * 1e6
    assert figures[(name, "typical")]["iout_ua"] == pytest.approx(hand, rel=CURRENT_MATCH)


def test_levels_by_hand():
    block = design.load(KIT)
    level = steady.levels(block, "p", 1.8)
    assert level.gain   == pytest.approx((5.0 - 1.8) / 4)
    assert level.source == pytest.approx(1.8 + 0.8)
    assert level.load   == pytest.approx(1.8 + 3 * 0.8)
    assert level.pump   == pytest.approx(0.6e-12)
    assert level.period == pytest.approx(100e-9)


# ---------------------------------------------------------------------------
# Periodic steady state
# ---------------------------------------------------------------------------

def settled_values(drift=0.0, net="low", delivered=500e-15, before=500e-15):
    values = {f"{node}_start": 1.0 for node in ("low", "high", "gate", "body")}
    values.update({f"{node}_end": 1.0 for node in ("low", "high", "gate", "body")})
    values[f"{net}_end"] += drift
    values.update(qout=delivered, qout_before=before)
    return values


def test_settled_edges():
    steady.settled(settled_values(drift=0.0099))
    with pytest.raises(ngspice.SimulationError, match="low moved 10.1 mV"):
        steady.settled(settled_values(drift=0.0101))
    steady.settled(settled_values(before=500e-15 * 0.981))
    with pytest.raises(ngspice.SimulationError, match="changed by 2.1 %"):
        steady.settled(settled_values(before=500e-15 * 0.979))


def test_settled_names_the_worst_drift_in_both_orders():
    for first, second in (("gate", "body"), ("body", "gate")):
        values = settled_values(drift=0.003, net=first)
        values[f"{second}_end"] += 0.02
        with pytest.raises(ngspice.SimulationError, match=f"{second} moved 20.0 mV"):
            steady.settled(values)


def test_no_delivered_charge_fails():
    with pytest.raises(ngspice.SimulationError, match="not a positive charge"):
        steady.settled(settled_values(delivered=-1e-15, before=-1e-15))


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

@pytest.fixture
def stage_text():
    return (CASES / "steady_stage.spice").read_text()


def test_stand_in_stage_reads(stage_text):
    found = steady.devices(stage_text, "stand-in", "n")
    assert steady.transfer(found, "stand-in") == ("x1", "source")
    assert {net for _, _, net in steady.junctions(found)} == set(steady.NODES)


@pytest.mark.parametrize("old, new, message", [
    ("X1 HIGH gate LOW body", "X1/a HIGH gate LOW body", "cannot probe"),
    ("X1 HIGH gate LOW body", "X1 HIGH gate LOW VSS",    "bulk on vss"),
    ("X1 HIGH gate LOW body", "X1 HIGH HIGH LOW body",   "found 0"),
    ("X4 LOW HIGH gate body", "X4 LOW gate HIGH body",   "found 2"),
])
def test_bad_device_fails(stage_text, old, new, message):
    assert old in stage_text
    with pytest.raises(ngspice.SimulationError, match=message):
        found = steady.devices(stage_text.replace(old, new), "stand-in", "n")
        steady.transfer(found, "stand-in")


def test_missing_node_junction_fails(stage_text):
    found = steady.devices(stage_text.replace("X4 LOW HIGH gate body", "X4 LOW HIGH body body"),
                           "stand-in", "n")
    with pytest.raises(ngspice.SimulationError, match="no junction on the stage node gate"):
        steady.junctions(found)


def test_unexpected_net_fails(stage_text):
    found = steady.devices(stage_text.replace("X3 LOW HIGH body body", "X3 mid HIGH body body"),
                           "stand-in", "n")
    with pytest.raises(ngspice.SimulationError, match="unexpected net mid"):
        steady.junctions(found)


def test_wrong_polarity_fails(stage_text):
    with pytest.raises(ngspice.SimulationError, match="no sky130_fd_pr__pfet_g5v0d10v5 found"):
        steady.devices(stage_text, "stand-in", "p")


def test_ammeter_in_place(stage_text):
    text, _ = steady.probed(stage_text, "stand-in", "n", "Dwell VSS body diode\n")
    assert "X1 HIGH gate low_transfer body" in text
    assert text.index("Vtransfer LOW low_transfer 0") < text.index("Dwell VSS body") < text.lower().index(".ends")


def test_two_ends_fail(stage_text):
    with pytest.raises(ngspice.SimulationError, match="one .ends, found 2"):
        steady.probed(stage_text + ".ends\n", "stand-in", "n")


# ---------------------------------------------------------------------------
# Inputs and simulator failures
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(stages, tmp_path):
    gds = stages["pump_stage_n"][1]
    with pytest.raises(ngspice.SimulationError, match="cannot read the netlist"):
        steady.characterise(tmp_path / "none.spice", gds, "n", "typical")


def test_missing_layout_fails(stages, tmp_path):
    netlist = stages["pump_stage_n"][0]
    with pytest.raises(ngspice.SimulationError, match="no such file"):
        steady.characterise(netlist, tmp_path / "none.gds", "n", "typical")


def test_missing_measure_fails(stages, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{name} = 0.25'\n"
                                              for name in steady.measures()[1:]))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ngspice.SimulationError, match="vfwd_low: no result line"):
        steady.characterise(*stages["pump_stage_n"], "n", "typical")


def test_command_prints_every_figure(stages):
    result = subprocess.run([sys.executable, "-m", "hodder_lift.characterise.steady",
                             "--stage", "pump_stage_n", "--corner", "typical"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode in (0, 1), result.stderr
    for name in ("vfwd_mv", "qfwd_fc", "qrev_fc", "qtransfer_fc", "iout_ua"):
        assert f"{name} = " in result.stdout
    assert ("over the 400 mV limit" in result.stdout) == (result.returncode == 1)


# ---------------------------------------------------------------------------
# Well diodes
# ---------------------------------------------------------------------------

def test_well_diode_paths():
    cards = ("Xdnwell VSS body sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=1\n"
             "Xnwell VSS body sky130_fd_pr__model__parasitic__diode_pd2nw area=1 perim=1\n")
    assert steady.diodes(cards) == ["@d.x1.xdnwell.dsky130_fd_pr__model__parasitic__diode_ps2dn",
                                    "@d.x1.xnwell.dsky130_fd_pr__model__parasitic__diode_pd2nw"]


@pytest.mark.parametrize("cards, message", [
    ("", "no well diode"),
    ("Xdnwell body VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=1\n", "from body to VSS"),
])
def test_bad_well_diodes_fail(cards, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        steady.diodes(cards)


@pytest.mark.parametrize("name", steady.STAGES)
def test_wells_stay_reverse_biased(figures, name):
    for corner in steady.CORNERS:
        assert figures[(name, corner)]["vfwd_mv"][steady.WELL] < 0
