# ---------------------------------------------------------------------------
# test_budget.py: drive, set-up and energy budget arithmetic
# ---------------------------------------------------------------------------

import math

import pytest

from benches import ideal_pump
from study import budget

IDEAL = budget.Stage(coupling=1.0, transfer=1.0, clock=0.0, boost=0.0)
NONE  = budget.Fixed(oscillator=0.0, logic=0.0, comparator=0.0, leakage=0.0)


def pump(**changes):
    values = dict(stages=4, capacitance=2.4e-12, slices=1, frequency=10e6, supply=1.8, alpha=0.0)
    values.update(changes)
    return budget.Pump(**values)


def ideal_clock(pump_, output):
    """Clock charge of an ideal stage: the delivered charge of its branch."""
    return budget.ideal_stage(pump_, 1.0, output)

# ---------------------------------------------------------------------------
# Strength against equations 2.7 and 2.13
# ---------------------------------------------------------------------------

def test_drive_matches_the_loaded_output_by_hand():
    # Vout = (N + 1) VDD - N I / (f C), so I = f C ((N + 1) VDD - Vout) / N
    hand = 10e6 * 2.4e-12 * (5 * 1.8 - 5.1) / 4
    assert budget.drive(pump(), IDEAL, IDEAL, 5.1) == pytest.approx(hand, rel=1e-9)


def test_drive_with_twice_the_stages_differs():
    hand = 10e6 * 2.4e-12 * (5 * 1.8 - 5.1) / 4
    assert budget.drive(pump(stages=8), IDEAL, IDEAL, 5.1) != pytest.approx(hand, rel=0.05)


def test_slices_share_the_capacitance():
    assert budget.drive(pump(slices=2), IDEAL, IDEAL, 5.1) == pytest.approx(budget.drive(pump(), IDEAL, IDEAL, 5.1))


def test_resistance_is_n_over_f_c():
    rs, open_circuit = budget.resistance(pump(), IDEAL, IDEAL)
    assert rs == pytest.approx(4 / (10e6 * 2.4e-12))
    assert open_circuit == pytest.approx(9.0)


def test_weak_stage_sets_the_branch_in_both_orders():
    weak = budget.Stage(coupling=1.0, transfer=0.5, clock=0.0, boost=0.0)
    one  = budget.drive(pump(), weak, IDEAL, 5.1)
    two  = budget.drive(pump(), IDEAL, weak, 5.1)
    # lower branch three weak and one ideal, upper the reverse: equal totals
    assert one == pytest.approx(two)
    hand = sum(10e6 * 1.2e-12 * (9.0 - 5.1) / (weak_count / 0.5 + (4 - weak_count)) for weak_count in (3, 1))
    assert one == pytest.approx(hand)


def test_coupling_lowers_the_swing():
    stage = budget.Stage(coupling=0.9, transfer=1.0, clock=0.0, boost=0.0)
    hand  = 10e6 * 2.4e-12 * (1.8 + 4 * 0.9 * 1.8 - 5.1) / (4 * 0.9)
    assert budget.drive(pump(), stage, stage, 5.1) == pytest.approx(hand)


def test_output_out_of_reach_fails():
    with pytest.raises(budget.BudgetError, match=r"open-circuit output 9\.000 V does not reach 9\.010 V"):
        budget.drive(pump(), IDEAL, IDEAL, 9.01)


@pytest.mark.parametrize("field, value", [("transfer", 0.0), ("transfer", float("nan")), ("transfer", "1")])
def test_garbled_stage_fails(field, value):
    stage = budget.Stage(**{**dict(coupling=1.0, transfer=1.0, clock=0.0, boost=0.0), field: value})
    with pytest.raises(budget.BudgetError, match=field):
        budget.drive(pump(), stage, stage, 5.0)


@pytest.mark.parametrize("field", ["supply", "frequency", "capacitance", "stages"])
def test_garbled_pump_fails(field):
    with pytest.raises(budget.BudgetError, match=field):
        budget.drive(pump(**{field: 0}), IDEAL, IDEAL, 5.0)

# ---------------------------------------------------------------------------
# Set-up against equation 2.15
# ---------------------------------------------------------------------------

def test_setup_matches_equation_2_15():
    rs = 4 / (10e6 * 2.4e-12)
    rl = 5.0 / 11e-6
    vs = 9.0 * rl / (rs + rl)
    hand = rs * rl / (rs + rl) * 60e-12 * math.log(vs / (vs - 4.5))
    assert budget.setup_time(pump(), IDEAL, IDEAL, 11e-6, 5.0, 4.5, 60e-12) == pytest.approx(hand)


def test_setup_never_reached_fails():
    with pytest.raises(budget.BudgetError, match="never reaches"):
        budget.setup_time(pump(), IDEAL, IDEAL, 100e-6, 5.0, 4.5, 60e-12)

# ---------------------------------------------------------------------------
# Energy against the Palumbo bound, equation 4.1
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stages, alpha", [(3, 0.05), (4, 0.05), (4, 0.10)])
def test_efficiency_of_ideal_stages_is_the_palumbo_bound(stages, alpha):
    p = pump(stages=stages, alpha=alpha)
    stage = ideal_clock(p, 5.0)
    eta, _, _ = budget.efficiency(p, stage, stage, 5.0, 10e-6, 0.0, NONE, driver_share=0.0)
    k = 5.0 / 1.8
    assert eta == pytest.approx(k / (stages + 1 + alpha * stages ** 2 / (stages + 1 - k)), abs=1e-9)


def test_efficiency_counts_the_divider_and_fixed_power():
    p = pump(alpha=0.05)
    stage = ideal_clock(p, 5.0)
    bare, powers, _ = budget.efficiency(p, stage, stage, 5.0, 10e-6, 0.0, NONE)
    fixed = budget.Fixed(oscillator=5e-6, logic=0.0, comparator=0.0, leakage=0.0)
    loaded, _, _ = budget.efficiency(p, stage, stage, 5.0, 10e-6, 1e-6, fixed)
    supply = sum(powers.values())
    assert loaded == pytest.approx(50e-6 / (supply * 1.1 + 5e-6))
    assert loaded < bare


def test_boost_sharing_halves_the_boost_power():
    p = pump(alpha=0.05)
    stage = budget.Stage(coupling=1.0, transfer=1.0, clock=1e-13, boost=30e-15)
    _, shared, _ = budget.efficiency(p, stage, stage, 5.0, 10e-6, 0.0, NONE, shared_boost=True)
    _, alone, _ = budget.efficiency(p, stage, stage, 5.0, 10e-6, 0.0, NONE, shared_boost=False)
    assert alone["boost"] == pytest.approx(2 * shared["boost"])


# ---------------------------------------------------------------------------
# Energy with a stray against the ideal-switch pump
# ---------------------------------------------------------------------------

# kit supply, target and pump capacitance, alpha 0.05, beta 0.15
STRAY_CASES = {"sky130A": (1.8, 5.0, 2.4e-12), "ihp-sg13g2": (1.2, 3.6, 4.2e-12)}
BETA        = 0.15
POINTS      = 0.03


def stray_case(kit, drop_stray_term=False):
    supply, target, capacitance = STRAY_CASES[kit]
    p = pump(supply=supply, capacitance=capacitance, alpha=0.05)
    stage = budget.ideal_stage(p, 1 / (1 + BETA), target)
    if drop_stray_term:
        stage = budget.Stage(coupling=stage.coupling, transfer=1.0, clock=0.0, boost=0.0)
    current = budget.drive(p, stage, stage, target)
    eta, _, _ = budget.efficiency(p, stage, stage, target, current, 0.0, NONE, driver_share=0.0)

    # the ideal pump loaded with the same current, continuous pumping
    bench = ideal_pump.Pump(stages=4, capacitance=capacitance, supply=supply, alpha=0.05, beta=BETA,
                            load_current=current)
    return eta, ideal_pump.steady(bench, target)


@pytest.mark.parametrize("kit", STRAY_CASES)
def test_stray_efficiency_matches_the_ideal_pump(kit):
    eta, measured = stray_case(kit)
    assert measured.vout == pytest.approx(STRAY_CASES[kit][1], rel=0.01)
    assert eta == pytest.approx(measured.efficiency, abs=POINTS)


@pytest.mark.parametrize("kit", STRAY_CASES)
def test_stray_efficiency_without_the_edge_charge_misses(kit):
    eta, measured = stray_case(kit, drop_stray_term=True)
    assert abs(eta - measured.efficiency) > POINTS


def test_node_loads_hold_what_the_stray_takes():
    p = pump(alpha=0.05)
    charges = budget.period_charges(p, ideal_clock(p, 5.0), ideal_clock(p, 5.0), 5.0, driver_share=0.0)
    assert charges["node_loads"] == pytest.approx(0.0, abs=1e-20)
    stage = budget.ideal_stage(p, 0.9, 5.0)
    charges = budget.period_charges(p, stage, stage, 5.0, driver_share=0.0)
    # each of the 2 N nodes takes C (1 - r) VDD at its edge
    hand = 2 * 4 * 1.2e-12 * 0.1 * 1.8
    assert charges["node_loads"] == pytest.approx(hand, rel=1e-9)
    assert charges["clocks"] == pytest.approx(0.9 * 4 * charges["delivered"], rel=1e-9)
    assert charges["wells"] == 0.0


def test_wells_come_out_of_the_node_loads():
    p = pump(alpha=0.05)
    stage = budget.ideal_stage(p, 0.9, 5.0)
    bare  = budget.period_charges(p, stage, stage, 5.0)
    well  = budget.Stage(coupling=0.9, transfer=1.0, clock=stage.clock, boost=0.0, well=50e-15)
    split = budget.period_charges(p, well, well, 5.0)
    assert split["wells"] == pytest.approx(4 * 2 * 50e-15)
    assert split["node_loads"] + split["wells"] == pytest.approx(bare["node_loads"])
