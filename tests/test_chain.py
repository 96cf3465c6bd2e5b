# ---------------------------------------------------------------------------
# test_chain.py: dual pump chain against the budget
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import shutil

import pytest

from conftest import CASES
from hodder_lift import design, kits
from hodder_lift.characterise import ngspice, steady
from study import chain, variants

KIT    = "sky130A"
SG13G2 = "ihp-sg13g2"

# output level of each run: the top of the output window
RUNS = {
    (KIT,    "typical"):   5.10,
    (KIT,    "slow_cold"): 5.10,
    (SG13G2, "typical"):   3.672,
}

# planted fault of the plan: one branch of one stage at a quarter of its capacitor
FAULT = (KIT, "slow_cold")
WEAK  = ("lower", 1, 0.25)

WORKERS = 3

QUANTITIES = ("current", "input", "clocks", "boost", "supply", "efficiency")

# Known misses of the budget, each a row of signoff/pending. The budget counts
# a gate-loaded side on every node where the chain has 2 N - 2, which stays
# inside the tolerance on the design files.
MISSES = {}

# Known forward bias over the limit in the chain, by kit, corner, stage cell
# and junction, with the antiphase ports on the default rule. Node k of the
# upper branch runs on the complement of node k of the lower branch, so the
# antiphase gate moves on the very edge that the body must follow: APL of a
# lower N-stage rises as its LOW falls, and APH of an upper P-stage falls as
# its HIGH rises. The steady bench's partner, half a period later, moves 6 ns
# earlier.
N_LOW  = "forward as LOW falls; APL rises on the same edge, so NB2 opens late"
N_GATE = "body over the gate node as LOW falls and the gate node follows it; NB2 opens late"
P_HIGH = "forward as HIGH rises; APH falls on the same edge, so PB2 opens late"
P_GATE = "gate node over the body as HIGH rises and the gate node follows it; PB2 opens late"
P_END  = ("forward as LOW rises past VOUT; the upper output stage's APH sits on VOUT, so PB2 never "
          "opens and only PB, gated by VOUT, ties the body")
JUNCTION_MISSES = {
    (KIT, "typical",   "xl1", "low"):  f"459 mV {N_LOW}",
    (KIT, "typical",   "xl1", "gate"): f"427 mV {N_GATE}",
    (KIT, "typical",   "xl2", "low"):  f"436 mV {N_LOW}",
    (KIT, "typical",   "xl2", "gate"): f"404 mV {N_GATE}",
    (KIT, "typical",   "xu1", "high"): f"521 mV {P_HIGH}",
    (KIT, "typical",   "xu2", "high"): f"559 mV {P_HIGH}",
    (KIT, "typical",   "xu2", "gate"): f"425 mV {P_GATE}",
    (KIT, "typical",   "xu3", "low"):  f"402 mV {P_END}",
    (KIT, "slow_cold", "xl1", "low"):  f"487 mV {N_LOW}",
    (KIT, "slow_cold", "xl1", "gate"): f"465 mV {N_GATE}",
    (KIT, "slow_cold", "xl2", "low"):  f"477 mV {N_LOW}",
    (KIT, "slow_cold", "xl2", "gate"): f"457 mV {N_GATE}",
}

# run whose waveforms are written out, and the stage cell and device whose
# stress is computed from them a second way
RECORD        = (KIT, "typical")
RECORDED      = ("xl3", "p1")
STRESS_MATCH  = 0.005


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    root = tmp_path_factory.mktemp("chain_variants")
    return {kit: variants.build(kit, (), root) for kit in (KIT, SG13G2)}


def stage_run(builds, kit, corner, output, kind):
    built, extracted = builds[kit]
    name = chain.NAMES[kind]
    return steady.characterise(extracted / f"{name}.spice", built / f"{name}.gds", kind, corner,
                               kit_name=kit, overrides=(f"target_output={output} V",))


def chain_run(builds, kit, corner, output, weak=None):
    built, extracted = builds[kit]
    return chain.run(extracted, built, kit, corner, output, weak=weak)


def recorded_run(builds, kit, corner, output, folder):
    """Chain run as chain.run makes it, with the nets of one device written out."""
    built, extracted = builds[kit]
    text, files, condition = chain.bench(extracted, built, kit, corner, output)
    instance, _ = RECORDED
    cell    = next(cell for cell in condition.every() if cell.instance == instance)
    vectors = [f"v({cell.low})", f"v({cell.high})", f"v({instance}.gate)", f"v({instance}.body)"]
    data    = folder / "record.txt"
    text    = text.replace("quit", f"wrdata {data} {' '.join(vectors)}\nquit", 1)
    values  = ngspice.run(text, chain.measures(condition), files=files, kit=kits.load(kit))
    result  = chain.figures(values, condition)
    result["record"] = (data, vectors)
    return result


@pytest.fixture(scope="module")
def results(builds, tmp_path_factory):
    """Chain and steady bench runs, at most three at a time."""
    jobs = {}
    for (kit, corner), output in RUNS.items():
        jobs[("chain", kit, corner)] = (chain_run, (builds, kit, corner, output))
        if (kit, corner) == RECORD:
            jobs[("chain", kit, corner)] = (recorded_run, (builds, kit, corner, output,
                                                           tmp_path_factory.mktemp("record")))
        for kind in chain.NAMES:
            jobs[(kind, kit, corner)] = (stage_run, (builds, kit, corner, output, kind))
    jobs[("fault",) + FAULT] = (chain_run, (builds, *FAULT, RUNS[FAULT], WEAK))

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def predicted(results, kit, corner):
    result = results[("chain", kit, corner)]
    stage_n = chain.budget_stage(results[("n", kit, corner)])
    stage_p = chain.budget_stage(results[("p", kit, corner)])
    return chain.prediction(result["conditions"], stage_n, stage_p), stage_n, stage_p


def quantity(figures, name):
    """One compared figure; supply is the charge from VDD with the boost at 2 VDD."""
    if name in ("current", "efficiency"):
        return figures[name]
    charges = figures["charges"]
    if name == "supply":
        return charges["input"] + charges["clocks"] + 2 * charges["boost"]
    return charges[name]


# ---------------------------------------------------------------------------
# Phase table
# ---------------------------------------------------------------------------

SAMPLES = 1000


def fractions():
    return [(k + 0.5) / SAMPLES for k in range(SAMPLES)]


def steady_wave(text, period):
    """Rise and fall (fractions of the period) of one steady bench PULSE."""
    first, second, delay, rise_time, fall_time, width, _ = (float(field) for field in text[6:-1].split())
    if second > first:
        return delay / period % 1.0, (delay + rise_time + width) / period % 1.0
    return (delay + fall_time + width) / period % 1.0, delay / period % 1.0


@pytest.fixture
def level():
    return steady.Levels(supply=1.8, gain=0.8, source=1.8, load=3.4, pump=1.5e-12, period=100e-9, edge=2e-9)


@pytest.mark.parametrize("kind, names", [("n", ("clk1", "clk2", "clk3")), ("p", ("clk2'", "clk1'", "clk3'"))])
def test_table_holds_the_steady_clocks(level, kind, names):
    for text, name in zip(steady.clocks(kind, level)[:3], names):
        rise, fall = steady_wave(text, level.period)
        assert (rise, fall) == pytest.approx(chain.WAVES[name][:2], abs=1e-9), name


def on(cell, at, edge):
    """Whether the boost of a cell holds its transfer device open."""
    state = chain.steady_at(cell.boost, at, edge)
    return state is (cell.polarity == "n")


@pytest.mark.parametrize("stages", [3, 4])
@pytest.mark.parametrize("branch", chain.BRANCHES)
def test_every_transfer_window_is_the_steady_one(stages, branch):
    edge = 0.02
    ideal = {at for at in fractions()
             if steady.BOOST_START + edge <= at < steady.BOOST_END}
    for cell in chain.cells(branch, stages):
        low  = {at for at in fractions() if cell.low_clock is None or chain.steady_at(cell.low_clock, at, edge)}
        high = {at for at in fractions()
                if cell.high_clock is None or chain.steady_at(cell.high_clock, at, edge) is False}
        boost = {at for at in fractions() if on(cell, at, edge)}
        window = low & high & boost
        shifted = {round((at + cell.half * chain.HALF) % 1.0, 9) for at in ideal}
        assert window, cell
        assert window == boost, f"{cell.instance}: boost pulse outside LOW high and HIGH low"
        assert {round(at, 9) for at in window} == shifted, cell.instance


@pytest.mark.parametrize("stages", [3, 4])
def test_stage_types_and_count(stages):
    lower, upper = chain.cells("lower", stages), chain.cells("upper", stages)
    assert [cell.polarity for cell in lower] == ["n"] * stages + ["p"]
    assert [cell.polarity for cell in upper] == ["n"] + ["p"] * stages
    for cells in (lower, upper):
        assert [cell.low for cell in cells[1:]] == [cell.high for cell in cells[:-1]]


@pytest.mark.parametrize("stages", [3, 4])
def test_neighbours_and_branches_in_antiphase(stages):
    for index in range(1, stages + 1):
        for branch in chain.BRANCHES:
            here = chain.node_clock(branch, index, stages)
            if index < stages:
                after = chain.node_clock(branch, index + 1, stages)
                assert all(chain.high_at(here, at) == chain.high_at(after, at + chain.HALF) for at in fractions())
        lower, upper = (chain.node_clock(branch, index, stages) for branch in chain.BRANCHES)
        assert all(chain.high_at(lower, at) != chain.high_at(upper, at) for at in fractions())


@pytest.mark.parametrize("stages", [3, 4])
def test_last_stages_feed_the_output_in_turn(stages):
    halves = [chain.cells(branch, stages)[-1].half for branch in chain.BRANCHES]
    assert sorted(halves) == [0, 1]


def test_bad_stage_count_fails():
    for stages in (1, 4.0, True):
        with pytest.raises(ValueError, match="stage count"):
            chain.cells("lower", stages)
    with pytest.raises(ValueError, match="branch"):
        chain.cells("middle", 4)


@pytest.mark.parametrize("stages", [3, 4])
def test_antiphase_ports_by_the_rule(stages):
    for branch in chain.BRANCHES:
        other = "upper" if branch == "lower" else "lower"
        for cell in chain.cells(branch, stages):
            position = cell.index if cell.polarity == "n" else cell.index + 1
            assert cell.antiphase == chain.node(other, position, stages), cell.instance

            # inside the chain the gate swings against the node at its position
            gated = cell.low if cell.polarity == "n" else cell.high
            wave  = chain.node_clock(other, position, stages)
            if wave is None:
                assert cell.antiphase[:2] in ("in", "ou") and gated[:2] in ("in", "ou"), cell.instance
                continue
            own = chain.node_clock(branch, position, stages)
            assert all(chain.high_at(wave, at) != chain.high_at(own, at) for at in fractions()), cell.instance


@pytest.mark.parametrize("ends, instance, net", [
    ({("lower", 0): "own"},  "xl0", "l1"),
    ({("lower", 3): "own"},  "xl3", "l3"),
    ({("upper", 0): "own"},  "xu0", "u1"),
    ({("upper", 3): "own"},  "xu3", "u3"),
    ({("lower", 0): "VSS"},  "xl0", "vss"),
    ({("upper", 3): "vout"}, "xu3", "vout"),
])
def test_end_override_sets_the_port(ends, instance, net):
    condition = chain.conditions(KIT, "typical", 5.10, ends=ends)
    cells = {cell.instance: cell for cell in condition.every()}
    assert cells[instance].antiphase == net
    default = {cell.instance: cell for cell in chain.conditions(KIT, "typical", 5.10).every()}
    assert [cell for name, cell in cells.items() if name != instance] == \
           [cell for name, cell in default.items() if name != instance]


@pytest.mark.parametrize("ends, message", [
    ({("lower", 1): "own"},   "names no end stage"),
    ({("middle", 0): "own"},  "names no end stage"),
    ({("lower", True): "own"}, "names no end stage"),
    ({"lower": "own"},        "names no end stage"),
    ({("lower", 0): "l9"},    "neither 'own' nor a net"),
    ({("upper", 3): None},    "neither 'own' nor a net"),
    ([(("lower", 0), "own")], "not a dict"),
])
def test_bad_end_override_fails(ends, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        chain.conditions(KIT, "typical", 5.10, ends=ends)


def test_no_edge_at_the_start():
    condition = chain.conditions(KIT, "typical", 5.10)
    for wave in chain.WAVES:
        fields = chain.pulse(wave, 1.0, condition)[6:-1].split()
        assert float(fields[2]) > 0, wave


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sky_build(builds):
    return builds[KIT]


def copied(sky_build, tmp_path, missing):
    built, extracted = sky_build
    folder = tmp_path / "copy"
    shutil.copytree(built, folder / "built")
    shutil.copytree(extracted, folder / "extracted")
    (folder / missing).unlink()
    return folder / "extracted", folder / "built"


@pytest.mark.parametrize("missing, message", [
    ("extracted/pump_stage_p.spice", "cannot read the netlist"),
    ("built/pump_stage_n.gds",       "no such file"),
])
def test_missing_file_fails(sky_build, tmp_path, missing, message):
    extracted, built = copied(sky_build, tmp_path, missing)
    with pytest.raises(ngspice.SimulationError, match=message):
        chain.bench(extracted, built, KIT, "typical", 5.10)


def test_garbled_netlist_fails(sky_build, tmp_path):
    extracted, built = copied(sky_build, tmp_path, "extracted/pump_stage_n.spice")
    (extracted / "pump_stage_n.spice").write_text("* no subcircuit here\nX1 a b c d\n")
    with pytest.raises(ngspice.SimulationError, match="expected one .subckt, found 0"):
        chain.bench(extracted, built, KIT, "typical", 5.10)


@pytest.mark.parametrize("output", [1.80, 1.5, -5.10, float("nan"), "5.10"])
def test_output_not_above_the_supply_fails(output):
    with pytest.raises(ngspice.SimulationError, match="not above|not a number"):
        chain.conditions(KIT, "typical", output)


def test_output_just_above_the_supply_is_taken():
    assert chain.conditions(KIT, "typical", 1.801).output == pytest.approx(1.801)


def test_deck_passes_the_antiphase_port(sky_build):
    built, extracted = sky_build
    text, _, _ = chain.bench(extracted, built, KIT, "typical", 5.10)
    assert "\nxl0 inl l1 bl0 VSS inu pump_stage_n\n" in text
    assert "\nxl1 l1 l2 bl1 VSS u1 pump_stage_n\n" in text
    assert "\nxl3 l3 outl bl3 VSS outu pump_stage_p\n" in text
    assert "\nxu1 u1 u2 bu1 VSS l2 pump_stage_p\n" in text
    text, _, _ = chain.bench(extracted, built, KIT, "typical", 5.10, ends={("lower", 0): "own"})
    assert "\nxl0 inl l1 bl0 VSS l1 pump_stage_n\n" in text


def test_four_port_stage_fails(sky_build, tmp_path):
    extracted, built = copied(sky_build, tmp_path, "extracted/pump_stage_n.spice")
    (extracted / "pump_stage_n.spice").write_text((CASES / "steady_stage.spice").read_text())
    with pytest.raises(ngspice.SimulationError, match="expected .*'APL'"):
        chain.bench(extracted, built, KIT, "typical", 5.10)


def stand_in_devices(old=None, new=None):
    text = (CASES / "steady_stage_antiphase.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return steady.devices(text, "stand-in", "n")


def test_stage_plan_reads():
    chain.check_plan(stand_in_devices(), "stand-in", "n")
    assert [device for device, *_ in chain.plan("n")] == ["n1", "n2", "nb", "nb2"]
    assert [device for device, *_ in chain.plan("p")] == ["p1", "p2", "pb", "pb2"]


@pytest.mark.parametrize("old, new, message", [
    ("X4 LOW HIGH gate body", "X4 LOW LOW gate body",    "expected one N2 from low to gate gated by high, found 0"),
    ("X3 body APL LOW body",  "X3 body HIGH LOW body",   "expected one NB2 from low to body gated by apl, found 0"),
    ("C0 VSS", "X5 HIGH BOOST body body sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\nC0 VSS", "x5 not in the stage plan"),
    ("C0 VSS", "X5 LOW HIGH gate body sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\nC0 VSS", "N2 .* found 2"),
])
def test_device_off_the_plan_fails(old, new, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        chain.check_plan(stand_in_devices(old, new), "stand-in", "n")


def test_unknown_corner_and_bad_windows_fail(sky_build):
    built, extracted = sky_build
    with pytest.raises(ngspice.SimulationError, match="unknown to the kit"):
        chain.conditions(KIT, "nominal", 5.10)
    for settle, measure in ((1, 4), (16, 1), (16, 2.5)):
        with pytest.raises(ngspice.SimulationError, match="whole count of 2 or more"):
            chain.bench(extracted, built, KIT, "typical", 5.10, settle=settle, measure=measure)
    with pytest.raises(ngspice.SimulationError, match="names no node"):
        chain.bench(extracted, built, KIT, "typical", 5.10, weak=("lower", 9, 0.25))


def test_mim_shares():
    assert chain.conditions(KIT, "typical", 5.10).cap_share == 1.0
    assert chain.conditions(KIT, "slow_cold", 5.10).cap_share == pytest.approx(0.87, abs=0.02)
    assert chain.conditions(SG13G2, "slow_cold", 3.672).cap_share == pytest.approx(0.90)
    assert chain.conditions(SG13G2, "fast_hot", 3.672).cap_share == pytest.approx(1.10)


# ---------------------------------------------------------------------------
# Periodic state and figures from measure values
# ---------------------------------------------------------------------------

def values(condition, lower=(500e-15, 500e-15), upper=(500e-15, 500e-15)):
    found = {name: 1e-15 for name in chain.measures(condition)}
    for branch, (last, before) in (("l", lower), ("u", upper)):
        found.update({f"qout_{branch}": 4 * last, f"qout_{branch}_last": last,
                      f"qout_{branch}_before": before, f"qin_{branch}": 4 * last})
    return found


@pytest.fixture(scope="module")
def condition():
    return chain.conditions(KIT, "typical", 5.10)


def test_periodic_edges(condition):
    chain.periodic(values(condition, lower=(500e-15, 500e-15 * 1.0199)))
    with pytest.raises(ngspice.SimulationError, match="lower branch's delivered charge changed by 2.0"):
        chain.periodic(values(condition, lower=(500e-15, 500e-15 * 1.0201)))


@pytest.mark.parametrize("first, second", [("lower", "upper"), ("upper", "lower")])
def test_periodic_names_the_worst_branch_in_both_orders(condition, first, second):
    changes = {first: (500e-15, 505e-15), second: (500e-15, 530e-15)}
    with pytest.raises(ngspice.SimulationError, match=f"the {second} branch's delivered charge changed by 6.0 %"):
        chain.periodic(values(condition, **changes))


def test_branch_without_charge_fails(condition):
    with pytest.raises(ngspice.SimulationError, match="upper branch delivered -1.0 fC"):
        chain.periodic(values(condition, upper=(-1e-15, -1e-15)))


def test_missing_measure_fails(condition):
    found = values(condition)
    del found["q_vkl1"]
    with pytest.raises(ngspice.SimulationError, match="no value for the measure q_vkl1"):
        chain.figures(found, condition)


def test_clock_giving_no_charge_fails(condition):
    found = values(condition)
    for source, _, wave, _ in chain.sources(condition):
        if chain.WAVES[wave][2] == "boost":
            found[f"q_{source}"] = -1e-15
    with pytest.raises(ngspice.SimulationError, match="the boost sources gave"):
        chain.figures(found, condition)


@pytest.mark.parametrize("name", ["stress_xl1_n1_gd", "qrev_xu2", "vfwd_xl0_well"])
def test_missing_stage_measure_fails(condition, name):
    found = values(condition)
    del found[name]
    with pytest.raises(ngspice.SimulationError, match=f"no value for the measure {name}"):
        chain.figures(found, condition)


def test_stage_figures_per_period(condition):
    found = values(condition)
    found["qfwd_xl1_low"] = 8e-15
    found["qrev_xu2"]     = 2e-15
    found["stress_xu2_p1_ds"] = 2.5
    result = chain.figures(found, condition)
    assert result["qfwd_fc"]["xl1"]["low"] == pytest.approx(8 / chain.MEASURE)
    assert result["qrev_fc"]["xu2"] == pytest.approx(2 / chain.MEASURE)
    assert result["stress_v"]["xu2"]["p1"]["ds"] == 2.5
    assert set(result["stress_v"]["xl3"]) == {"p1", "p2", "pb", "pb2"}
    assert set(result["stress_v"]["xl1"]["nb2"]) == {"gs", "gd", "ds", "db", "sb"}


def test_efficiency_by_hand(condition):
    found = values(condition)
    result = chain.figures(found, condition)
    count  = condition.stages
    clocks = 2 * count * 1e-15 / chain.MEASURE
    boost  = 2 * (count + 1) * 1e-15 / chain.MEASURE
    supply = 1.8 * (1000e-15 + clocks) + 3.6 * boost
    assert result["current"] == pytest.approx(1000e-15 / condition.period)
    assert result["efficiency"] == pytest.approx(5.10 * 1000e-15 / supply)


def test_short_run_is_not_periodic(sky_build):
    built, extracted = sky_build
    with pytest.raises(ngspice.SimulationError, match="not periodic"):
        chain.run(extracted, built, KIT, "typical", 5.10, settle=2, measure=2)


# ---------------------------------------------------------------------------
# Junction and stress limits
# ---------------------------------------------------------------------------

def test_junction_limit_edges():
    assert chain.junction_misses({"xl1": {"low": 400.0, "well": -900.0}}) == {}
    assert chain.junction_misses({"xl1": {"low": 400.1, "well": -900.0}}) == {("xl1", "low"): 400.1}


@pytest.mark.parametrize("peaks", [
    {"xl1": {"low": 420.0, "high": 450.0}, "xu2": {"high": 430.0}},
    {"xu2": {"high": 430.0}, "xl1": {"high": 450.0, "low": 420.0}},
])
def test_worst_junction_first_in_both_orders(peaks):
    assert list(chain.junction_misses(peaks)) == [("xl1", "high"), ("xu2", "high"), ("xl1", "low")]


@pytest.mark.parametrize("peaks, message", [
    ({},                                 "no forward bias"),
    ({"xl1": {}},                        "no forward bias"),
    ({"xl1": {"low": float("nan")}},     "not a number"),
    ({"xl1": {"low": None}},             "not a number"),
    ({"xl1": {"low": "350"}},            "not a number"),
])
def test_bad_junction_input_fails(peaks, message):
    with pytest.raises(ValueError, match=message):
        chain.junction_misses(peaks)


def test_stress_limit_edges():
    limit = chain.stress_limit(KIT)
    assert limit == 5.5 and chain.stress_limit(SG13G2) == 3.0
    assert chain.stress_misses({"xl1": {"n1": {"gs": limit}}}, limit) == {}
    assert chain.stress_misses({"xl1": {"n1": {"gs": limit + 0.001}}}, limit) == {("xl1", "n1", "gs"): limit + 0.001}
    with pytest.raises(ValueError, match="no stress limit"):
        chain.stress_limit("nokit")


@pytest.mark.parametrize("stress", [
    {"xl1": {"n1": {"gs": 3.2, "ds": 3.4}}, "xu1": {"p1": {"gd": 3.1}}},
    {"xu1": {"p1": {"gd": 3.1}}, "xl1": {"n1": {"ds": 3.4, "gs": 3.2}}},
])
def test_worst_stress_first_in_both_orders(stress):
    assert list(chain.stress_misses(stress, 3.0)) == [("xl1", "n1", "ds"), ("xl1", "n1", "gs"), ("xu1", "p1", "gd")]


@pytest.mark.parametrize("stress, message", [
    ({},                                  "no device stress"),
    ({"xl1": {"n1": {}}},                 "no device stress"),
    ({"xl1": {"n1": {"gs": math.inf}}},   "not a number"),
])
def test_bad_stress_input_fails(stress, message):
    with pytest.raises(ValueError, match=message):
        chain.stress_misses(stress, 3.0)


def synthetic(condition, peak=350.0):
    result = chain.figures(values(condition), condition)
    result["vfwd_mv"]["xu2"]["high"] = peak
    return result


def test_report_prints_every_figure(condition):
    lines, count = chain.report(synthetic(condition), chain.SETTLE, chain.MEASURE)
    text  = "\n".join(lines)
    cells = condition.every()
    assert count == 0
    assert text.count("vfwd_mv = ") == text.count("qfwd_fc = ") == 4 * len(cells)
    assert text.count("qrev_fc = ") == len(cells)
    assert text.count("stress_v = ") == 4 * 5 * len(cells)
    assert text.count("junction_verdict = within") == 4 * len(cells)
    assert text.count("iout_ua = ") == 3
    assert "one of 2 slices simulated" in text
    assert "xu2, P-stage 2 of the upper branch, body to HIGH, HIGH over the body" in text
    assert "within the project's 5.5 V; kit caveat 5 V" in text


def test_report_counts_a_junction_just_past_the_limit(condition):
    lines, count = chain.report(synthetic(condition, 400.1), chain.SETTLE, chain.MEASURE)
    assert count == 1
    assert sum("junction_verdict = over" in line for line in lines) == 1
    assert any(line.startswith("junction_verdict = over") and "xu2" in line and "400.1 mV" in line
               for line in lines)


def test_report_counts_stress_and_prints_the_caveat():
    condition = chain.conditions(SG13G2, "typical", 3.672)
    result = chain.figures(values(condition), condition)
    result["stress_v"]["xl1"]["n1"]["db"] = 2.0
    result["stress_v"]["xu1"]["p1"]["gs"] = 3.001
    lines, count = chain.report(result, chain.SETTLE, chain.MEASURE)
    assert count == 1
    assert any("xl1 N1, largest |V| drain to bulk" in line and "within the project's 3 V" in line
               and "kit caveat 1.6 V, VDB_MAX of sg13g2_moshv_parm.lib: over" in line for line in lines)
    assert any("xu1 P1, largest |V| gate to source" in line and "over the project's 3 V" in line
               for line in lines)


def test_command_prints_and_judges(condition, monkeypatch, capsys):
    calls = []

    def fake(extracted, built, kit, corner, output, **options):
        calls.append((kit, corner, output, options["ends"]))
        return synthetic(condition, 400.1)

    monkeypatch.setattr(chain, "run", fake)
    assert chain.main(["--kit", KIT, "--corner", "typical", "--end", "lower:0=own"]) == 1
    assert calls == [(KIT, "typical", 5.10, {("lower", 0): "own"})]
    out = capsys.readouterr().out
    assert out.count("junction_verdict = ") == 4 * len(condition.every())
    assert "stress_v = " in out and "qrev_fc = " in out


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit", "--corner", "typical"],                  "unknown kit 'nokit'"),
    (["--kit", KIT, "--corner", "typical", "--end", "lower0=own"], "not BRANCH:INDEX=NET"),
    (["--kit", KIT, "--corner", "typical", "--end", "lower:1=own"], "names no end stage"),
])
def test_command_errors(sky_build, arguments, message, capsys):
    built, extracted = sky_build
    assert chain.main(arguments + ["--extracted", str(extracted), "--gds", str(built)]) == 2
    assert message in capsys.readouterr().err


def junction_cases():
    for kit, corner in RUNS:
        block = design.load(kit)
        for branch in chain.BRANCHES:
            for cell in chain.cells(branch, block.stages):
                for net in steady.NODES + (steady.WELL,):
                    key   = (kit, corner, cell.instance, net)
                    marks = []
                    if key in JUNCTION_MISSES:
                        marks.append(pytest.mark.xfail(strict=True, reason=JUNCTION_MISSES[key]))
                    yield pytest.param(*key, marks=marks, id="-".join(key))


@pytest.mark.parametrize("kit, corner, instance, net", list(junction_cases()))
def test_chain_junction(results, kit, corner, instance, net):
    result = results[("chain", kit, corner)]
    value  = result["vfwd_mv"][instance][net]
    charge = result["qfwd_fc"][instance][net]
    print(f"vfwd_mv = {value:.1f} ({chain.describe(result['conditions'])}, {instance}, {net}; "
          f"{charge:.3g} fC a period)")
    assert not chain.junction_misses({instance: {net: value}}), f"{value:.1f} mV forward"


def test_stress_matches_the_waveforms(results):
    result  = results[("chain",) + RECORD]
    data, vectors = result["record"]
    start   = chain.SETTLE * result["conditions"].period
    rows    = [[float(field) for field in line.split()] for line in data.read_text().splitlines() if line.strip()]
    rows    = [row for row in rows if row[0] >= start * (1 - 1e-9)]
    low, high, gate, body = ([row[2 * index + 1] for row in rows] for index in range(len(vectors)))

    # The transfer device runs from LOW to HIGH under the gate node, its bulk on the body.
    def largest(first, second):
        return max(abs(a - b) for a, b in zip(first, second))

    hand = {"gs": largest(gate, low), "gd": largest(gate, high), "ds": largest(high, low),
            "db": largest(high, body), "sb": largest(low, body)}
    instance, device = RECORDED
    figures = result["stress_v"][instance][device]
    for pair, value in hand.items():
        assert figures[pair] == pytest.approx(value, abs=STRESS_MATCH), pair

        # the other pairs stand far enough apart that a swapped terminal misses
        for other, second in hand.items():
            if other != pair:
                assert abs(second - value) > 10 * STRESS_MATCH, (pair, other)


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("measured, predicted", [(1.0, 1.1499), (1.0, 0.8501), (1.1499, 1.0)])
def test_inside_tolerance(measured, predicted):
    assert chain.mismatch(predicted, measured) is None


@pytest.mark.parametrize("measured, predicted, text", [(1.0, 1.1501, "+15.0%"), (1.0, 0.8499, "-15.0%")])
def test_past_tolerance(measured, predicted, text):
    assert text in chain.mismatch(predicted, measured)


def test_nothing_measured_fails():
    with pytest.raises(ValueError, match="no measured figure"):
        chain.error(1.0, 0.0)


# ---------------------------------------------------------------------------
# Chain against the budget
# ---------------------------------------------------------------------------

def comparison_cases():
    for kit, corner in RUNS:
        for name in QUANTITIES:
            marks = []
            if (kit, corner, name) in MISSES:
                marks.append(pytest.mark.xfail(strict=True, reason=MISSES[(kit, corner, name)]))
            yield pytest.param(kit, corner, name, marks=marks, id=f"{kit}-{corner}-{name}")


@pytest.mark.parametrize("kit, corner, name", list(comparison_cases()))
def test_budget_matches_the_chain(results, kit, corner, name):
    result = results[("chain", kit, corner)]
    model, _, _ = predicted(results, kit, corner)
    where = chain.describe(result["conditions"])
    measured, expected = quantity(result, name), quantity(model, name)
    print(f"{name} = {measured:.4g} measured, {expected:.4g} by the budget "
          f"({chain.error(expected, measured):+.1%}; {where})")
    assert chain.mismatch(expected, measured) is None


@pytest.mark.parametrize("kit, corner", list(RUNS))
def test_wrong_forms_fail(results, kit, corner):
    result = results[("chain", kit, corner)]
    condition = result["conditions"]
    _, stage_n, stage_p = predicted(results, kit, corner)
    more  = chain.prediction(condition, stage_n, stage_p, stages=condition.stages + 1)
    half  = chain.prediction(dataclasses.replace(condition, nominal=condition.nominal / 2), stage_n, stage_p)
    for wrong in (more, half):
        assert chain.mismatch(wrong["current"], result["current"]) is not None


@pytest.mark.parametrize("kit, corner", list(RUNS))
def test_chain_figures_sensible(results, kit, corner):
    result = results[("chain", kit, corner)]
    where  = chain.describe(result["conditions"])
    for branch, current in result["branches"].items():
        print(f"iout_ua = {current * 1e6:.4g} ({where}, {branch} branch)")
    print(f"iout_ua = {result['current'] * 1e6:.4g} ({where}, both branches)")
    for name, charge in result["charges"].items():
        print(f"q{name}_fc = {charge * 1e15:.5g} ({where}, a period)")
    print(f"efficiency_pct = {result['efficiency'] * 100:.2f} ({where}, boost charge at 2 VDD)")
    for instance, peaks in result["vfwd_mv"].items():
        print(f"vfwd_mv = {max(peaks[net] for net in steady.NODES):.0f} ({where}, {instance}, worst of "
              + ", ".join(f"{net} {peaks[net]:.0f}" for net in steady.NODES) + ", measured periods)")

    # input charge reaches the output, less what the wells keep
    assert result["charges"]["input"] == pytest.approx(result["current"] * result["conditions"].period, rel=0.02)
    assert all(change <= chain.PERIODIC_SHARE for change in result["change"].values())
    assert all(peaks[steady.WELL] < 0 for peaks in result["vfwd_mv"].values())
    assert 0 < result["efficiency"] < 1


def test_quarter_capacitor(results):
    healthy = results[("chain",) + FAULT]
    fault   = results[("fault",) + FAULT]
    where   = chain.describe(fault["conditions"], WEAK)
    _, stage_n, stage_p = predicted(results, *FAULT)
    expected = chain.weak_current(fault["conditions"], stage_n, stage_p, WEAK)
    slices   = fault["conditions"].slices
    print(f"iout_ua = {fault['current'] * 1e6:.4g} ({where}), healthy slice {healthy['current'] * 1e6:.4g}, "
          f"budget {expected * 1e6:.4g}")
    print(f"drive_ua = {(fault['current'] + (slices - 1) * healthy['current']) * 1e6:.4g} "
          f"({where}, {slices} slices with one faulted)")
    assert fault["branches"]["lower"] < 0.5 * healthy["branches"]["lower"]
    assert fault["branches"]["upper"] == pytest.approx(healthy["branches"]["upper"], rel=0.01)
    assert chain.mismatch(expected, fault["current"]) is None
