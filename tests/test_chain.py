# ---------------------------------------------------------------------------
# test_chain.py: dual pump chain against the budget
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import shutil

import pytest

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


@pytest.fixture(scope="module")
def results(builds):
    """Chain and steady bench runs, at most three at a time."""
    jobs = {}
    for (kit, corner), output in RUNS.items():
        jobs[("chain", kit, corner)] = (chain_run, (builds, kit, corner, output))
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
              + ", ".join(f"{net} {peaks[net]:.0f}" for net in steady.NODES) + ", last period)")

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
