# ---------------------------------------------------------------------------
# test_steady.py: stage junctions in steady pumping
# ---------------------------------------------------------------------------

import concurrent.futures
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hodder_lift import design, kits
from hodder_lift.characterise import ngspice, probes, steady, wells
from test_wells import capacitance_at

KIT    = "sky130A"
SG13G2 = "ihp-sg13g2"
KITS   = (KIT, SG13G2)

# Known forward bias over the limit, each a row of signoff/pending. A row comes
# off when the design meets the limit, since the strict mark then fails. With
# the second body device gated from the partner's node, every forward bias of
# both kits stays under the limit at the three corners, so none is listed.
MISSES = {}

# The same on SG13G2, 2 ns edges, four-phase clocks, 2 VDD boost
SG13G2_MISSES = {}

# The healthy stages carry too little forward charge to compare two ways of
# reading it, so those comparisons run on copies without the second body
# device, gated from the partner; the body then floats a junction's drop over
# the node that device ties it to (LOW of an N-stage, HIGH of a P-stage).
BODY_TIE = {"n": re.compile(r"^X\S+ (?:LOW APL body|body APL LOW) body .*\n", re.IGNORECASE | re.MULTILINE),
            "p": re.compile(r"^X\S+ (?:HIGH APH body|body APH HIGH) body .*\n", re.IGNORECASE | re.MULTILINE)}
UNTIED_BODY = ("B",)

# second run of the bench against the first
STEP_FACTOR   = 2
PEAK_MATCH_MV = 20
CHARGE_MATCH  = 0.05

# corner of each kit whose worst node carries a forward charge to compare
SECOND_RUN = {KIT: "fast_hot", SG13G2: "fast_hot"}

# delivered current against C (VDD - gain) / T
CURRENT_MATCH = 0.20

# loss of coupling, boost charge and rail energy against the hand figures
COUPLING_MATCH = 0.15
BOOST_MATCH    = 0.05
ENERGY_MATCH   = 0.05

# forward charge read at the device bulks against the junction probes
BULK_MATCH = 0.10

NUMBER    = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CAPACITOR = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.IGNORECASE | re.MULTILINE)
MIM       = re.compile(rf"^X\S+\s+gate\s+BOOST\s+\S+\s+l=({NUMBER})u?\s+w=({NUMBER})u?\s*$",
                       re.IGNORECASE | re.MULTILINE)


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stages(extracted, extracted_sg13g2):
    folders = {KIT: extracted, SG13G2: extracted_sg13g2}
    return {(kit, name): (folders[kit] / f"{name}.spice", folders[kit] / f"{name}.gds")
            for kit in KITS for name in steady.STAGES}


@pytest.fixture(scope="module")
def untied(stages, tmp_path_factory):
    """Copies of every stage without its second body device."""
    folder = tmp_path_factory.mktemp("untied")
    copies = {}
    for (kit, name), (netlist, gds) in stages.items():
        text, count = BODY_TIE[steady.STAGES[name]].subn("", netlist.read_text())
        assert count == 1, f"{netlist}: {count} body ties found"
        path = folder / f"{kit}_{name}.spice"
        path.write_text(text)
        copies[(kit, name)] = (path, gds)
    return copies


# bench runs side by side, one ngspice thread each
WORKERS = 3


def side_by_side(jobs):
    """Results of (key, function, arguments, options) jobs, at most WORKERS at a time."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments, **options) for key, function, arguments, options in jobs}
        return {key: future.result() for key, future in futures.items()}


@pytest.fixture(scope="module")
def untied_figures(untied):
    return side_by_side([((kit, name), steady.characterise,
                          (*untied[(kit, name)], steady.STAGES[name], SECOND_RUN[kit]),
                          {"kit_name": kit, "body": UNTIED_BODY})
                         for kit, name in untied])


@pytest.fixture(scope="module")
def figures(stages):
    return side_by_side([((kit, name, corner), steady.characterise,
                          (*stages[(kit, name)], steady.STAGES[name], corner), {"kit_name": kit})
                         for kit in KITS for name in steady.STAGES for corner in steady.CORNERS])


# ---------------------------------------------------------------------------
# Forward bias against the limit
# ---------------------------------------------------------------------------

def cases():
    for kit, misses in ((KIT, MISSES), (SG13G2, SG13G2_MISSES)):
        for name in steady.STAGES:
            for corner in steady.CORNERS:
                for node in steady.NODES:
                    key   = (name, corner, node)
                    marks = []
                    if key in misses:
                        marks.append(pytest.mark.xfail(strict=True, reason=misses[key]))
                    yield pytest.param(kit, *key, marks=marks, id="-".join((kit,) + key))


@pytest.mark.parametrize("kit, name, corner, node", list(cases()))
def test_forward_bias(figures, kit, name, corner, node):
    value = figures[(kit, name, corner)]["vfwd_mv"][node]
    assert not steady.over({node: value}), f"{value:.1f} mV forward at {node}"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("corner", steady.CORNERS)
def test_charges_sensible(figures, kit, name, corner):
    result = figures[(kit, name, corner)]
    assert result["iout_ua"] > 0
    assert result["qtransfer_fc"] > result["qrev_fc"] >= 0
    assert all(value >= 0 for value in result["qfwd_fc"].values())
    assert 0.5 < result["coupling_low"] < 1 and 0.5 < result["coupling_high"] < 1
    assert result["qboost_fc"] > 0 and result["eboost_pj"] > 0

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

def last_period(text, vectors, data, files, kit, level):
    """Time axis and columns of vectors over the bench's last period, written out by ngspice."""
    text = text.replace("quit", f"wrdata {data} {' '.join(vectors)}\nquit", 1)
    ngspice.run(text, steady.measures(), files=files, kit=kits.load(kit))

    # wrdata writes a time column before every vector
    rows = [[float(field) for field in line.split()] for line in data.read_text().splitlines() if line.strip()]
    start = (steady.PERIODS - 1) * level.period
    rows  = [row for row in rows if row[0] >= start]
    return [row[0] for row in rows], {vector: [row[2 * index + 1] for row in rows]
                                      for index, vector in enumerate(vectors)}


def waveform(stages, kit, name, corner, tmp_path):
    """Second run at a finer step, with the waveform written out."""
    polarity = steady.STAGES[name]
    netlist  = stages[(kit, name)][0]
    text, files, level = steady.bench(*stages[(kit, name)], polarity, corner, kit_name=kit,
                                      steps=steady.STEPS * STEP_FACTOR, body=UNTIED_BODY)
    found     = steady.devices(netlist.read_text(), name, polarity, kit)
    terminals = steady.junctions(found)
    model     = probes.device(kits.load(kit), polarity)
    reads     = {(instance, terminal): probes.junction(kits.load(kit), instance, model, terminal)[1]
                 for instance, terminal, _ in terminals}
    vectors = ["v(low)", "v(high)", "v(x1.gate)", "v(x1.body)", "v(vss)", "i(v.x1.vtransfer)"]
    vectors += list(dict.fromkeys(vector for read in reads.values() for vector in read))

    time_axis, columns = last_period(text, vectors, tmp_path / "wave.txt", files, kit, level)

    # junction current of each terminal, the PSP pair picked by its flag here in Python
    currents = {}
    for key, read in reads.items():
        if len(read) == 1:
            currents[key] = columns[read[0]]
        else:
            own, other, flag = (columns[vector] for vector in read)
            currents[key] = [(1 + f) / 2 * a + (1 - f) / 2 * b for a, b, f in zip(own, other, flag)]
    return time_axis, columns, terminals, currents


def integral(values, time_axis):
    return sum((values[k] + values[k + 1]) / 2 * (time_axis[k + 1] - time_axis[k])
               for k in range(len(time_axis) - 1))


def positive(values):
    return [max(value, 0.0) for value in values]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_figures_match_second_run(untied, untied_figures, kit, name, tmp_path):
    corner = SECOND_RUN[kit]
    time_axis, columns, terminals, currents = waveform(untied, kit, name, corner, tmp_path)
    result = untied_figures[(kit, name)]

    # Forward bias with its sense written out: body over n+ node, p+ node over
    # body, and for the wells the p substrate (VSS) over the body at either
    # polarity.
    node = {"low": "v(low)", "high": "v(high)", "gate": "v(x1.gate)", steady.WELL: "v(vss)"}
    body = columns["v(x1.body)"]
    for net in steady.NODES + (steady.WELL,):
        if net == steady.WELL or steady.STAGES[name] == "p":
            forward = [v - b for b, v in zip(body, columns[node[net]])]
        else:
            forward = [b - v for b, v in zip(body, columns[node[net]])]
        assert result["vfwd_mv"][net] == pytest.approx(max(forward) * 1e3, abs=PEAK_MATCH_MV)

    # wells far enough from zero that a doubled figure misses
    assert abs(result["vfwd_mv"][steady.WELL]) > PEAK_MATCH_MV

    # forward junction charge of the worst node, trapezoids over the last period
    worst  = max(result["qfwd_fc"], key=result["qfwd_fc"].get)
    charge = sum(integral(positive(currents[(instance, terminal)]), time_axis)
                 for instance, terminal, net in terminals if net == worst) * 1e15
    assert result["qfwd_fc"][worst] > 1e-3
    assert result["qfwd_fc"][worst] == pytest.approx(charge, rel=CHARGE_MATCH)

    # Charge of the transfer device each way; the ammeter's positive current
    # runs from LOW into the device, forward towards HIGH.
    current = columns["i(v.x1.vtransfer)"]
    forward = positive(current)
    reverse = positive([-value for value in current])
    assert result["qtransfer_fc"] == pytest.approx(integral(forward, time_axis) * 1e15, rel=CHARGE_MATCH)
    assert result["qrev_fc"] == pytest.approx(integral(reverse, time_axis) * 1e15,
                                              rel=CHARGE_MATCH, abs=1e-3)


# ---------------------------------------------------------------------------
# Body devices in their off windows and the partner
# ---------------------------------------------------------------------------

# Second run of the off-window charge at a finer step, integrated here over
# the samples at which the device's gate clock sits at its off level
OFF_MATCH = 0.05
OFF_RUNS  = ((KIT, "pump_stage_n"), (SG13G2, "pump_stage_p"))

# gate clock of each body device in the bench
GATE_CLOCK = {"nb": "v(clockl)", "nb2": "v(partner_clockl)", "pb": "v(clockh)", "pb2": "v(partner_clockh)"}

# partner against the stage
PARTNER_MATCH    = 0.01
PARTNER_MATCH_MV = 5


def pulse_value(text, time):
    """Value of an ngspice PULSE at a time, from its seven fields."""
    first, second, delay, rise, fall, width, period = (float(field) for field in text[len("PULSE("):-1].split())
    if time < delay:
        return first
    at = (time - delay) % period
    if at < rise:
        return first + (second - first) * at / rise
    if at < rise + width:
        return second
    if at < rise + width + fall:
        return second + (first - second) * (at - rise - width) / fall
    return first


@pytest.fixture
def sky_level():
    return steady.levels(design.load(KIT), "n", 1.8)


@pytest.mark.parametrize("polarity", "np")
def test_partner_clocks_are_half_a_period_later(sky_level, polarity):
    T = sky_level.period
    own, partner = steady.clocks(polarity, sky_level), steady.clocks(polarity, sky_level, steady.SHIFT)
    for mine, other in zip(own, partner):
        assert float(other[len("PULSE("):-1].split()[2]) > 0, other
        for k in range(2000):
            time = T + (k + 0.5) / 2000 * T
            assert pulse_value(other, time) == pytest.approx(pulse_value(mine, time - T / 2), abs=1e-9)


@pytest.mark.parametrize("polarity", "np")
def test_off_windows_are_the_gate_clock_at_its_off_level(sky_level, polarity):
    T     = sky_level.period
    clock = {"low": 0, "high": 1}
    for device, node, gate in steady.body_plan(polarity):
        net, shift = steady.gate_clock(polarity, gate)
        text  = steady.clocks(polarity, sky_level, shift)[clock[net]]
        level = 0.0 if polarity == "n" else sky_level.supply
        spans = steady.off_spans(polarity, gate, sky_level)
        for k in range(1000):
            at = (k + 0.5) / 1000
            off = pulse_value(text, T + at * T) == level
            assert off == any(start <= at < end for start, end in spans), (device, at)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("polarity", "np")
def test_lead_of_the_clock_edges(kit, polarity):
    level  = steady.levels(design.load(kit), polarity, 1.2)
    T      = level.period
    low, high = steady.clocks(polarity, level)[:2]
    times  = [T + k * T / 10000 for k in range(10000)]

    def leaves(text, value):
        return next(time for before, time in zip(times, times[1:])
                    if pulse_value(text, before) == value and pulse_value(text, time) != value)

    vdd = level.supply
    if polarity == "n":
        expected = leaves(high, vdd) - leaves(low, 0.0)
    else:
        expected = leaves(low, 0.0) - leaves(high, vdd)
    lead = steady.lead(polarity, level)
    assert lead == pytest.approx(expected % T, abs=T / 5000)
    assert steady.LEAD_RANGE[0] <= lead <= steady.LEAD_RANGE[1]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("corner", steady.CORNERS)
def test_body_devices_hold_off(figures, kit, name, corner):
    result = figures[(kit, name, corner)]
    assert set(result["qoff_fc"]) == set(steady.body_names(steady.STAGES[name]))
    assert not steady.leaks(result["qoff_fc"], result["qout_fc"]), result["qoff_fc"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("corner", steady.CORNERS)
def test_partner_matches_the_stage(figures, kit, name, corner):
    result = figures[(kit, name, corner)]
    assert result["partner_iout_ua"] == pytest.approx(result["iout_ua"], rel=PARTNER_MATCH)
    for net, value in result["vfwd_mv"].items():
        assert result["partner_vfwd_mv"][net] == pytest.approx(value, abs=PARTNER_MATCH_MV), net


def test_leak_limit_edges():
    assert steady.leaks({"nb": 10.0}, 1000.0) == {}
    assert steady.leaks({"nb": 10.01}, 1000.0) == {"nb": 10.01}
    assert steady.leaks({"pb": -10.0}, 1000.0) == {}
    assert steady.leaks({"pb": -10.01}, 1000.0) == {"pb": -10.01}


@pytest.mark.parametrize("charges", [{"nb": 12.0, "nb2": 30.0}, {"nb2": 30.0, "nb": 12.0}])
def test_leaks_worst_first_in_both_orders(charges):
    assert list(steady.leaks(charges, 1000.0)) == ["nb2", "nb"]


@pytest.mark.parametrize("charges", [{"pb": 5.0, "pb2": -30.0}, {"pb2": -30.0, "pb": 5.0}])
def test_leaks_names_only_the_one_over_in_both_orders(charges):
    assert steady.leaks(charges, 1000.0) == {"pb2": -30.0}


@pytest.mark.parametrize("charges, delivered, message", [
    ({},                      1000.0, "no off-window charge"),
    ({"nb": float("nan")},    1000.0, "not all numbers"),
    ({"nb": "1.0"},           1000.0, "not all numbers"),
    ({"nb": 1.0},             None,   "not all numbers"),
    ({"nb": 1.0},             0.0,    "not positive"),
    ({"nb": 1.0},             -5.0,   "not positive"),
])
def test_bad_leak_input_fails(charges, delivered, message):
    with pytest.raises(ValueError, match=message):
        steady.leaks(charges, delivered)


@pytest.mark.parametrize("kit, name", OFF_RUNS)
def test_off_charge_matches_second_run(stages, figures, kit, name, tmp_path):
    polarity = steady.STAGES[name]
    text, files, level = steady.bench(*stages[(kit, name)], polarity, "typical", kit_name=kit,
                                      steps=steady.STEPS * STEP_FACTOR)
    bodies  = steady.body_plan(polarity)
    node    = {"low": "v(low)", "high": "v(high)"}
    vectors = list(GATE_CLOCK[device] for device, _, _ in bodies)
    vectors += [f"i(v.x1.voff_{device})" for device, _, _ in bodies] + ["v(low)", "v(high)", "v(x1.body)"]

    time_axis, columns = last_period(text, vectors, tmp_path / "off.txt", files, kit, level)

    # samples at which each device's gate clock sits at its off level
    off_level = 0.0 if polarity == "n" else level.supply
    masks = {device: [abs(value - off_level) < 1e-6 for value in columns[GATE_CLOCK[device]]]
             for device, _, _ in bodies}

    def charge(device, mask):
        current = columns[f"i(v.x1.voff_{device})"]
        return sum((current[k] + current[k + 1]) / 2 * (time_axis[k + 1] - time_axis[k])
                   for k in range(len(time_axis) - 1) if mask[k] and mask[k + 1]) * 1e15

    result = figures[(kit, name, "typical")]
    for device, net, _ in bodies:
        figure = result["qoff_fc"][device]
        assert figure == pytest.approx(charge(device, masks[device]), rel=OFF_MATCH), device

        # another device's window misses
        for other in masks:
            if other != device:
                assert figure != pytest.approx(charge(device, masks[other]), rel=OFF_MATCH), (device, other)

        # an off device passes its current from the higher terminal to the lower
        bias = [value - body for value, body, inside in zip(columns[node[net]], columns["v(x1.body)"],
                                                              masks[device]) if inside]
        assert (figure > 0) == (sum(bias) > 0), device


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_delivered_current_by_hand(figures, kit, name):
    # The transfer equalises LOW at V_IN + VDD with HIGH at V_NEXT - VDD, so each
    # period moves C (VDD - gain) from the source to the load.
    level = figures[(kit, name, "typical")]["levels"]
    hand  = level.pump * (level.supply - level.gain) / level.period * 1e6
    assert figures[(kit, name, "typical")]["iout_ua"] == pytest.approx(hand, rel=CURRENT_MATCH)


def test_levels_by_hand():
    block = design.load(KIT)
    level = steady.levels(block, "p", 1.8)
    gain  = (5.0 - 1.8) / 3
    assert level.gain   == pytest.approx(gain)
    assert level.source == pytest.approx(1.8 + gain)
    assert level.load   == pytest.approx(1.8 + 3 * gain)
    assert level.pump   == pytest.approx(6.0e-12 / 4)
    assert level.period == pytest.approx(100e-9)
    assert level.edge   == pytest.approx(block.clock_edge)


def test_edge_limits():
    block = design.load(SG13G2)
    limit = steady.EDGE_LIMIT / block.clock_frequency
    assert steady.levels(block, "n", 1.2, limit).edge == pytest.approx(limit)
    for edge in (limit * 1.001, 0.0, -1e-9):
        with pytest.raises(ngspice.SimulationError, match="outside 0 to 3%"):
            steady.levels(block, "n", 1.2, edge)


def test_edge_reaches_every_clock():
    block = design.load(SG13G2)
    level = steady.levels(block, "n", 1.2, 2e-9)
    for clock in steady.clocks("n", level):
        fields = clock[len("PULSE("):-1].split()
        assert fields[3] == fields[4] == "2e-09"


# ---------------------------------------------------------------------------
# Periodic steady state
# ---------------------------------------------------------------------------

NETS = ("low", "high", "gate", "body", "partner_low", "partner_high", "partner_gate", "partner_body")


def settled_values(drift=0.0, net="low", delivered=500e-15, before=500e-15):
    values = {f"{node}_start": 1.0 for node in NETS}
    values.update({f"{node}_end": 1.0 for node in NETS})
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
    for first, second in (("gate", "body"), ("body", "gate"), ("low", "partner_body"), ("partner_body", "low")):
        values = settled_values(drift=0.003, net=first)
        values[f"{second}_end"] += 0.02
        with pytest.raises(ngspice.SimulationError, match=f"{second} moved 20.0 mV"):
            steady.settled(values)


def test_partner_drift_fails():
    with pytest.raises(ngspice.SimulationError, match="partner_high moved -10.1 mV"):
        steady.settled(settled_values(drift=-0.0101, net="partner_high"))


def test_no_delivered_charge_fails():
    with pytest.raises(ngspice.SimulationError, match="not a positive charge"):
        steady.settled(settled_values(delivered=-1e-15, before=-1e-15))


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

@pytest.fixture
def stage_text():
    return (CASES / "steady_stage_antiphase.spice").read_text()


def test_stand_in_stage_reads(stage_text):
    found = steady.devices(stage_text, "stand-in", "n")
    assert steady.transfer(found, "stand-in") == ("x1", "source")
    assert {net for _, _, net in steady.junctions(found)} == set(steady.NODES)


@pytest.mark.parametrize("old, new, message", [
    ("X1 HIGH gate LOW body", "X1/a HIGH gate LOW body", "cannot probe"),
    ("X1 HIGH gate LOW body", "X1 HIGH gate LOW VSS",    "bulk on vss"),
    ("X1 HIGH gate LOW body", "X1 HIGH HIGH LOW body",   "found 0"),
    ("X4 LOW HIGH gate body", "X4 LOW gate HIGH body",   "found 2"),
    ("X0 HIGH LOW body body", "X0 HIGH HIGH body body",  "no body device the bench expects"),
    ("X3 body APL LOW body",  "X3 body HIGH LOW body",   "no body device the bench expects"),
    ("X3 body APL LOW body",  "X3 LOW APL LOW body",     "no body device NB2 from low gated by apl"),
])
def test_bad_device_fails(stage_text, old, new, message):
    assert old in stage_text
    with pytest.raises(ngspice.SimulationError, match=message):
        found = steady.devices(stage_text.replace(old, new), "stand-in", "n")
        steady.transfer(found, "stand-in")
        steady.body_devices(found, "stand-in", "n")


def test_missing_node_junction_fails(stage_text):
    found = steady.devices(stage_text.replace("X4 LOW HIGH gate body", "X4 LOW HIGH body body"),
                           "stand-in", "n")
    with pytest.raises(ngspice.SimulationError, match="no junction on the stage node gate"):
        steady.junctions(found)


def test_unexpected_net_fails(stage_text):
    found = steady.devices(stage_text.replace("X3 body APL LOW body", "X3 body APL mid body"),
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


def test_body_ammeters_in_place(stage_text):
    text, _ = steady.probed(stage_text, "stand-in", "n")
    assert "X0 HIGH LOW nb_body body" in text
    assert "X3 nb2_body APL LOW body" in text
    assert "Voff_nb nb_body body 0" in text and "Voff_nb2 nb2_body body 0" in text


def test_body_devices_read(stage_text):
    found = steady.devices(stage_text, "stand-in", "n")
    assert steady.body_devices(found, "stand-in", "n") == [("nb", "x0", "high", "low", "source"),
                                                           ("nb2", "x3", "low", "apl", "drain")]


def test_body_device_left_out_fails(stage_text):
    found = steady.devices(stage_text, "stand-in", "n")
    with pytest.raises(ngspice.SimulationError, match="x0 ties the body to high gated by low"):
        steady.body_devices(found, "stand-in", "n", ("B2",))
    with pytest.raises(ValueError, match="not those of the stage plan"):
        steady.body_plan("n", ("B3",))
    with pytest.raises(ValueError, match="not those of the stage plan"):
        steady.body_plan("n", ())


def test_four_port_stage_fails():
    with pytest.raises(ngspice.SimulationError, match=r"ports of pump_stage_n are \['LOW', 'HIGH', 'BOOST', 'VSS'\], "
                                                      r"expected \['LOW', 'HIGH', 'BOOST', 'VSS', 'APL'\]"):
        steady.read_stage(CASES / "steady_stage.spice", "n")
    with pytest.raises(ngspice.SimulationError, match="expected .*'APH'"):
        steady.read_stage(CASES / "steady_stage_antiphase.spice", "p")


def test_two_ends_fail(stage_text):
    with pytest.raises(ngspice.SimulationError, match="one .ends, found 2"):
        steady.probed(stage_text + ".ends\n", "stand-in", "n")


# ---------------------------------------------------------------------------
# Coupling ratio and boost charge against hand figures
# ---------------------------------------------------------------------------

def capacitors(text):
    return [({first.lower(), second.lower()}, float(value)) for first, second, value in CAPACITOR.findall(text)]


def boost_capacitance(text, kit):
    """Cg (F) of the stage's MiM from gate to BOOST at the kit's nominal MiM."""
    [(length, width)] = MIM.findall(text)
    return kit.mim_capacitance(float(width), float(length))


def joined(polarity):
    """Node whose quiet edge also carries the gate node and the body: its edge
    turns on the auxiliary and body devices that tie both to it."""
    return "low" if polarity == "n" else "high"


def node_capacitance(stages, kit_name, name, level):
    """Capacitance (F) that the joined node, the gate node and the body present
    to the rest of the stage: wiring out of the group, Cg, and the well diodes
    at the body's starting bias."""
    netlist, gds = stages[(kit_name, name)]
    kit      = kits.load(kit_name)
    text     = netlist.read_text()
    polarity = steady.STAGES[name]
    group    = {joined(polarity), "gate", "body"}
    wiring   = sum(value for ends, value in capacitors(text) if len(ends & group) == 1)
    bias     = steady.initial(polarity, level)[steady.BODY]
    return wiring + boost_capacitance(text, kit) + capacitance_at(wells.measure(gds, kit), bias)


def loss_mismatch(simulated, hand, tolerance=COUPLING_MATCH):
    """Description of the disagreement of 1 - coupling when over tolerance, else None."""
    error = abs(simulated - hand) / hand
    if error > tolerance:
        return f"simulated loss {simulated:.4f} against {hand:.4f}, {error:.1%} apart"
    return None


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_coupling_by_hand(stages, figures, kit, name):
    result = figures[(kit, name, "typical")]
    level  = result["levels"]
    node   = node_capacitance(stages, kit, name, level)
    loss   = 1 - result[f"coupling_{joined(steady.STAGES[name])}"]
    assert loss_mismatch(loss, node / (level.pump + node)) is None


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_coupling_factor_of_two_is_caught(stages, figures, kit, name, scale):
    result = figures[(kit, name, "typical")]
    level  = result["levels"]
    node   = scale * node_capacitance(stages, kit, name, level)
    loss   = 1 - result[f"coupling_{joined(steady.STAGES[name])}"]
    assert loss_mismatch(loss, node / (level.pump + node)) is not None


# The other node's edge carries neither the gate node nor the body.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_coupling_of_the_other_edge_is_caught(stages, figures, kit, name):
    result = figures[(kit, name, "typical")]
    level  = result["levels"]
    node   = node_capacitance(stages, kit, name, level)
    other  = "high" if joined(steady.STAGES[name]) == "low" else "low"
    assert loss_mismatch(1 - result[f"coupling_{other}"], node / (level.pump + node)) is not None


def hand_boost_charge(stages, kit_name, name, result, boost_scale=1.0):
    """Charge (C) through Cg and the BOOST wiring over the boost edge.

    Cg and the gate wiring see the boost swing less the gate node's own swing;
    the rest of the BOOST wiring ends on nets that stay put over the edge.
    """
    text  = stages[(kit_name, name)][0].read_text()
    swing = 2 * result["levels"].supply
    gate  = boost_scale * boost_capacitance(text, kits.load(kit_name))
    rest  = 0.0
    for ends, value in capacitors(text):
        if ends == {"boost", "gate"}:
            gate += value
        elif "boost" in ends:
            rest += value
    return gate * (swing - abs(result["gate_boost_v"])) + rest * swing


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_boost_charge_by_hand(stages, figures, kit, name):
    result = figures[(kit, name, "typical")]
    hand   = hand_boost_charge(stages, kit, name, result) * 1e15
    assert result["qboost_fc"] == pytest.approx(hand, rel=BOOST_MATCH)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_boost_factor_of_two_is_caught(stages, figures, kit, name, scale):
    result = figures[(kit, name, "typical")]
    hand   = hand_boost_charge(stages, kit, name, result, scale) * 1e15
    assert result["qboost_fc"] != pytest.approx(hand, rel=BOOST_MATCH)


# Over a periodic period the rail's net charge is the charge of the edge.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("corner", steady.CORNERS)
def test_boost_energy_by_hand(figures, kit, name, corner):
    result = figures[(kit, name, corner)]
    hand   = 2 * result["levels"].supply * result["qboost_fc"] * 1e-3
    assert result["eboost_pj"] == pytest.approx(hand, rel=ENERGY_MATCH)
    assert result["eboost_pj"] != pytest.approx(2 * hand, rel=ENERGY_MATCH)


# While its clock is high a node's capacitor takes C (1 - coupling) VDD at the
# edge and coupling times the charge that leaves through the transfer.
CLOCK_MATCH = 0.02

# Known misses of the hand figure, which counts no charge of the body and its
# wells. Beside the partner the body of a SKY130 stage swings 1.3 V to 1.5 V
# a period, and the two largest misses are close to half the well swing.
CLOCK_MISSES = {
    (KIT, "pump_stage_n", "high"): "1103 fC against the hand figure of 1026 fC, +7.4 %; the wells swing 149 fC each way",
    (KIT, "pump_stage_p", "low"):  "1076 fC against the hand figure of 1028 fC, +4.7 %; the wells swing 94 fC each way",
    (KIT, "pump_stage_p", "high"): "1150 fC against the hand figure of 1175 fC, -2.2 %; the wells swing 94 fC each way",
}


def hand_clock_charge(result, net, coupling=None):
    level    = result["levels"]
    coupling = result[f"coupling_{net}"] if coupling is None else coupling
    charge   = result["iout_ua"] * 1e-6 * level.period
    return (coupling * charge + level.pump * (1 - coupling) * level.supply) * 1e15


def clock_cases():
    for kit in KITS:
        for name in steady.STAGES:
            for net in ("low", "high"):
                marks = []
                if (kit, name, net) in CLOCK_MISSES:
                    marks.append(pytest.mark.xfail(strict=True, reason=CLOCK_MISSES[(kit, name, net)]))
                yield pytest.param(kit, name, net, marks=marks, id=f"{kit}-{name}-{net}")


@pytest.mark.parametrize("kit, name, net", list(clock_cases()))
def test_clock_charge_by_hand(figures, kit, name, net):
    result = figures[(kit, name, "typical")]
    assert result["qclock_fc"][net] == pytest.approx(hand_clock_charge(result, net), rel=CLOCK_MATCH)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_clock_charge_of_the_other_node_is_caught(figures, kit, name):
    result = figures[(kit, name, "typical")]
    weak   = "low" if result["coupling_low"] < result["coupling_high"] else "high"
    strong = "high" if weak == "low" else "low"
    hand   = hand_clock_charge(result, weak, coupling=result[f"coupling_{strong}"])
    assert result["qclock_fc"][weak] != pytest.approx(hand, rel=CLOCK_MATCH)


@pytest.mark.parametrize("charge", [0.0, -1e-15])
def test_clock_charge_of_wrong_sense_fails(charge):
    with pytest.raises(ngspice.SimulationError, match="not a charge into the stage"):
        steady.clock_charge({"qclock_low_0": charge, "qclock_low_1": 0.0}, "low")


def test_clock_spans_cover_the_high_phase():
    spans = steady.clock_high_spans("n")
    assert spans["low"] == [(steady.N_LOW_RISE, 1.0), (0.0, steady.N_LOW_FALL)]
    assert spans["high"] == [(steady.N_HIGH_RISE, steady.N_HIGH_FALL)]
    spans = steady.clock_high_spans("p")
    assert spans["low"] == [(0.0, steady.N_HIGH_RISE)]
    assert spans["high"] == [(steady.N_LOW_FALL, steady.N_LOW_RISE)]


# The body rises and falls twice a period, so the wells take their
# capacitance at the body's mean level times half the body's total travel.
WELL_MATCH = 0.15


def hand_well_charge(stages, kit, name, result, scale=1.0):
    diodes = wells.measure(stages[(kit, name)][1], kits.load(kit))
    mean   = sum(result["body_v"]) / 2
    return scale * capacitance_at(diodes, mean) * result["body_travel_v"] / 2 * 1e15


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_well_charge_by_hand(stages, figures, kit, name):
    result = figures[(kit, name, "typical")]
    assert result["qwell_fc"] == pytest.approx(hand_well_charge(stages, kit, name, result), rel=WELL_MATCH)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_well_charge_factor_of_two_is_caught(stages, figures, kit, name, scale):
    result = figures[(kit, name, "typical")]
    hand   = hand_well_charge(stages, kit, name, result, scale)
    assert result["qwell_fc"] != pytest.approx(hand, rel=WELL_MATCH)


def quiet_values(node=(1.8, 0.7), clock=(1.2, 0.0)):
    return {"low_quiet_before": node[0], "low_quiet_after": node[1],
            "clock_low_quiet_before": clock[0], "clock_low_quiet_after": clock[1]}


def test_coupling_reads():
    assert steady.coupling(quiet_values(), "low") == pytest.approx(1.1 / 1.2)
    assert steady.coupling(quiet_values((0.7, 1.8), (0.0, 1.2)), "low") == pytest.approx(1.1 / 1.2)
    assert steady.coupling(quiet_values((2.0, 0.8)), "low") == 1.0


@pytest.mark.parametrize("node, clock, message", [
    ((1.8, 0.599), (1.2, 0.0),    "not a coupling ratio"),
    ((0.7, 1.8),   (1.2, 0.0),    "not a coupling ratio"),
    ((1.8, 1.8),   (1.2, 0.0),    "not a coupling ratio"),
    ((1.8, 0.7),   (1.2, 1.1995), "no coupling ratio"),
])
def test_bad_coupling_fails(node, clock, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        steady.coupling(quiet_values(node, clock), "low")


@pytest.mark.parametrize("charge", [0.0, -1e-15])
def test_boost_charge_of_wrong_sense_fails(charge):
    with pytest.raises(ngspice.SimulationError, match="not a charge into the stage"):
        steady.boost_charge({"qboost": charge})
    level = steady.Levels(1.2, 0.6, 1.2, 2.4, 1e-12, 1e-7, 1e-9)
    with pytest.raises(ngspice.SimulationError, match="not a charge into the stage"):
        steady.boost_energy({"qrail_first": charge, "qrail_second": 0.0}, level)


def test_windows_inside_the_quiet_gap():
    for polarity in "np":
        for start, end in steady.coupling_windows(polarity).values():
            assert steady.BOOST_END + steady.EDGE_LIMIT < start < end < steady.NEIGHBOUR[0]
            assert end - start > steady.EDGE_LIMIT
        first, second = steady.rail_windows(polarity)
        assert sum(b - a for a, b in (first, second)) == pytest.approx(
            steady.BOOST_END - steady.BOOST_START if polarity == "n" else 1 - steady.BOOST_END + steady.BOOST_START)


# ---------------------------------------------------------------------------
# SG13G2 junction probes
# ---------------------------------------------------------------------------

# PSP reports ijd and ijs at its inner drain and source; each row biases one
# outer terminal forward, once with the channel the right way round and once
# swapped, and the picked current must follow the outer terminal.
@pytest.mark.parametrize("drain, source, bulk, forward", [
    (-0.5, 0.0,  0.0, "drain"),
    (0.0,  -0.5, 0.0, "source"),
    (0.5,  0.0,  0.6, "source"),
    (0.0,  0.5,  0.6, "drain"),
])
def test_sg13g2_probe_follows_the_outer_terminal(drain, source, bulk, forward):
    kit   = kits.load(SG13G2)
    model = probes.device(kit, "n")
    picked = {terminal: probes.junction(kit, "x0", model, terminal)[0] for terminal in ("drain", "source")}
    deck = "\n".join([
        "* sg13_hv_nmos junction probe",
        ngspice.header(kit, ngspice.corner(kit, "typical")),
        ".subckt cell d g s b",
        f"X0 d g s b {model} w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u",
        ".ends cell",
        "X1 d g s b cell",
        f"VD d 0 {drain}",
        "VG g 0 0",
        f"VS s 0 {source}",
        f"VB b 0 {bulk}",
        ".control",
        "op"]
        + [f"let {terminal} = {expression}\necho \"{terminal} = $&{terminal}\"" for terminal, expression in picked.items()]
        + ["quit", ".endc", ".end", ""])
    values = ngspice.run(deck, ("drain", "source"), kit=kit)
    reverse = "source" if forward == "drain" else "drain"
    assert values[forward] > 1e-12
    assert abs(values[reverse]) < 1e-3 * values[forward]


def bulk_ammeters(text, kit_name, polarity):
    """Stage text with each stage device's bulk on its own ammeter from the body."""
    model = probes.device(kits.load(kit_name), polarity).lower()
    names = []

    def rewire(match):
        fields = match.group(2).split()
        if len(fields) < 5 or fields[4].lower() != model:
            return match.group(0)
        name = match.group(1).lower()
        names.append(name)
        fields[3] = f"bulk_{name}"
        return f"{match.group(1)} {' '.join(fields)}"

    text = steady.INSTANCE.sub(rewire, text)
    lines = "".join(f"Vbulk_{name} body bulk_{name} 0\n" for name in names)
    return wells.placed(text, lines), names


# Over a periodic period the bulk's charging current integrates to nothing,
# so the charge through the bulk ammeters is the junctions' net charge.
def test_sg13g2_forward_charge_at_the_bulks(untied, untied_figures):
    kit, name, corner = SG13G2, "pump_stage_n", SECOND_RUN[SG13G2]
    polarity = steady.STAGES[name]
    text, files, level = steady.bench(*untied[(kit, name)], polarity, corner, kit_name=kit, body=UNTIED_BODY)
    files["cell.spice"], names = bulk_ammeters(files["cell.spice"], kit, polarity)

    last    = steady.PERIODS - 1
    vectors = [f"i(v.x1.vbulk_{instance})" for instance in names]
    lines   = [f"meas tran qbulk_{instance} integ {vector} {steady.window(last, level.period)}"
               for instance, vector in zip(names, vectors)]
    text = text.replace("save vss ", f"save {' '.join(vectors)} vss ", 1)
    text = text.replace("quit", "\n".join(lines) + "\nquit", 1)
    measures = steady.measures() + tuple(f"qbulk_{instance}" for instance in names)
    values   = ngspice.run(text, measures, files=files, kit=kits.load(kit))

    bulk   = sum(values[f"qbulk_{instance}"] for instance in names) * 1e15
    probed = sum(untied_figures[(kit, name)]["qfwd_fc"][net] for net in steady.NODES)
    assert probed > 0.1
    assert bulk == pytest.approx(probed, rel=BULK_MATCH)


# ---------------------------------------------------------------------------
# Edge time and design overrides
# ---------------------------------------------------------------------------

def test_two_nanosecond_edges_run(stages):
    kit, name = SG13G2, "pump_stage_n"
    result = steady.characterise(*stages[(kit, name)], "n", "typical", kit_name=kit, edge=2e-9)
    assert result["levels"].edge == pytest.approx(2e-9)
    assert result["iout_ua"] > 0 and 0.5 < result["coupling_low"] < 1


def test_override_reaches_the_bench(stages):
    kit, name = SG13G2, "pump_stage_n"
    result = steady.characterise(*stages[(kit, name)], "n", "typical", kit_name=kit,
                                 overrides=("clock_frequency=5 MHz",))
    level = result["levels"]
    assert level.period == pytest.approx(200e-9)
    hand = level.pump * (level.supply - level.gain) / level.period * 1e6
    assert result["iout_ua"] == pytest.approx(hand, rel=CURRENT_MATCH)


def test_override_sets_the_edge(stages):
    _, _, level = steady.bench(*stages[(SG13G2, "pump_stage_p")], "p", "typical", kit_name=SG13G2,
                               overrides=("clock_edge=2 ns",))
    assert level.edge == pytest.approx(2e-9)


@pytest.mark.parametrize("override, message", [
    ("clock_frequency=200 MHz", "outside the range"),
    ("frequency=5 MHz",         "unknown key"),
    ("clock_frequency",         "key=value"),
])
def test_bad_override_fails(stages, override, message):
    with pytest.raises(design.DesignError, match=message):
        steady.bench(*stages[(SG13G2, "pump_stage_n")], "n", "typical", kit_name=SG13G2,
                     overrides=(override,))


# ---------------------------------------------------------------------------
# Inputs and simulator failures
# ---------------------------------------------------------------------------

def test_nokit_fails(stages):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        steady.characterise(*stages[(KIT, "pump_stage_n")], "n", "typical", kit_name="nokit")


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_unknown_corner_fails(stages, corner):
    with pytest.raises(ngspice.SimulationError, match=f"corner '{corner}' is unknown to the kit ihp-sg13g2"):
        steady.characterise(*stages[(SG13G2, "pump_stage_n")], "n", corner, kit_name=SG13G2)


def test_other_kit_netlist_fails(stages):
    netlist, gds = stages[(KIT, "pump_stage_n")][0], stages[(SG13G2, "pump_stage_n")][1]
    with pytest.raises(ngspice.SimulationError, match="no sg13_hv_nmos found"):
        steady.characterise(netlist, gds, "n", "typical", kit_name=SG13G2)


def test_other_kit_layout_fails(stages):
    netlist, gds = stages[(SG13G2, "pump_stage_n")][0], stages[(KIT, "pump_stage_n")][1]
    with pytest.raises(ngspice.SimulationError, match="has no deep n-well"):
        steady.characterise(netlist, gds, "n", "typical", kit_name=SG13G2)


@pytest.mark.parametrize("kit", KITS)
def test_missing_netlist_fails(stages, tmp_path, kit):
    gds = stages[(kit, "pump_stage_n")][1]
    with pytest.raises(ngspice.SimulationError, match="cannot read the netlist"):
        steady.characterise(tmp_path / "none.spice", gds, "n", "typical", kit_name=kit)


@pytest.mark.parametrize("kit", KITS)
def test_missing_layout_fails(stages, tmp_path, kit):
    netlist = stages[(kit, "pump_stage_n")][0]
    with pytest.raises(ngspice.SimulationError, match="no such file"):
        steady.characterise(netlist, tmp_path / "none.gds", "n", "typical", kit_name=kit)


def test_garbled_layout_fails(stages, tmp_path):
    netlist, gds = stages[(SG13G2, "pump_stage_p")]
    path = tmp_path / "pump_stage_p.gds"
    path.write_bytes(gds.read_bytes()[:200])
    with pytest.raises(ngspice.SimulationError, match="cannot read as GDS"):
        steady.characterise(netlist, path, "p", "typical", kit_name=SG13G2)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("missing", ["vfwd_low", "qoff_nb2_1", "partner_body_end"])
def test_missing_measure_fails(stages, tmp_path, monkeypatch, kit, missing):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{name} = 0.25'\n"
                                              for name in steady.measures(steady.body_names("n"))
                                              if name != missing))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ngspice.SimulationError, match=f"{missing}: no result line"):
        steady.characterise(*stages[(kit, "pump_stage_n")], "n", "typical", kit_name=kit)


FIGURES = ("vfwd_mv", "qfwd_fc", "qrev_fc", "qtransfer_fc", "iout_ua", "coupling_low", "coupling_high",
           "qboost_fc", "eboost_pj", "lead_ns", "qoff_fc", "partner_vfwd_mv", "partner_iout_ua")


@pytest.mark.parametrize("kit", KITS)
def test_command_prints_every_figure(stages, kit):
    netlist, gds = stages[(kit, "pump_stage_n")]
    result = subprocess.run([sys.executable, "-m", "hodder_lift.characterise.steady", "--kit", kit,
                             "--extracted", netlist.parent, "--gds", gds.parent,
                             "--stage", "pump_stage_n", "--corner", "typical"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode in (0, 1), result.stderr
    for name in FIGURES:
        assert f"{name} = " in result.stdout
    assert f"pump_stage_n on {kit} at typical" in result.stdout
    misses = "over the 400 mV limit" in result.stdout or "in its off window" in result.stdout
    assert misses == (result.returncode == 1)


def test_command_nokit_fails(stages):
    netlist, gds = stages[(KIT, "pump_stage_n")]
    result = subprocess.run([sys.executable, "-m", "hodder_lift.characterise.steady", "--kit", "nokit",
                             "--extracted", netlist.parent, "--gds", gds.parent],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr


# ---------------------------------------------------------------------------
# Well diodes
# ---------------------------------------------------------------------------

def test_well_diode_paths():
    cards = ("Xdnwell VSS body sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=1\n"
             "Xnwell VSS body sky130_fd_pr__model__parasitic__diode_pd2nw area=1 perim=1\n")
    assert steady.diodes(cards) == ["@d.x1.xdnwell.dsky130_fd_pr__model__parasitic__diode_ps2dn",
                                    "@d.x1.xnwell.dsky130_fd_pr__model__parasitic__diode_pd2nw"]


def test_sg13g2_well_diode_paths():
    assert steady.diodes("Xisolation body VSS ddnwpsub ab=1e-10 pb=4e-05\n") == [
        "@d.x1.xisolation.douter", "@d.x1.xisolation.douteredge0",
        "@d.x1.xisolation.doutcapcorner", "@d.x1.xisolation.doutcaparea"]


@pytest.mark.parametrize("cards, message", [
    ("", "no well diode"),
    ("Xdnwell body VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=1\n", "from body to VSS"),
    ("Xisolation VSS body ddnwpsub ab=1e-10 pb=4e-05\n",                               "from body to VSS"),
    ("Xisolation body VSS isolbox ab=1e-10 pb=4e-05\n",                                "no instance parameters"),
])
def test_bad_well_diodes_fail(cards, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        steady.diodes(cards)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", steady.STAGES)
def test_wells_stay_reverse_biased(figures, kit, name):
    for corner in steady.CORNERS:
        assert figures[(kit, name, corner)]["vfwd_mv"][steady.WELL] < 0
