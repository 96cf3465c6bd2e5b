# ---------------------------------------------------------------------------
# test_study.py: sizing study helpers
# ---------------------------------------------------------------------------

import pytest

from hodder_lift import design, kits
from hodder_lift.characterise import ngspice, steady
from study import budget, run, stages, variants

LEVEL = steady.Levels(supply=1.8, gain=0.8, source=1.8, load=3.4, pump=1.5e-12, period=100e-9, edge=2e-9)


def figures(low=0.9, high=0.98, current=10.0, clock=(1500.0, 1400.0), boost=40.0):
    return {"levels": LEVEL, "coupling_low": low, "coupling_high": high, "iout_ua": current,
            "qclock_fc": {"low": clock[0], "high": clock[1]}, "qboost_fc": boost, "qwell_fc": 120.0}

# ---------------------------------------------------------------------------
# Bench result to budget stage
# ---------------------------------------------------------------------------

def test_stage_by_hand():
    stage = stages.to_stage(figures())
    assert stage.coupling == pytest.approx(1 / (1 / 0.9 + 1 / 0.98 - 1))
    ideal = 1.5e-12 * (1.8 - 2 * 0.8 / (0.9 + 0.98))
    assert stage.transfer == pytest.approx(1e-12 / ideal)
    assert stage.clock == pytest.approx((1500 - 0.9 * 1000 + 1400 - 0.98 * 1000) * 1e-15)
    assert stage.boost == pytest.approx(40e-15)
    assert stage.well == pytest.approx(120e-15)


def test_stage_couplings_enter_in_either_order():
    one = stages.to_stage(figures(low=0.9, high=0.98))
    two = stages.to_stage(figures(low=0.98, high=0.9))
    assert one.coupling == pytest.approx(two.coupling)
    assert one.transfer == pytest.approx(two.transfer)


def test_stage_with_no_ideal_charge_fails():
    level = LEVEL.__class__(**{**LEVEL.__dict__, "gain": 1.0})
    with pytest.raises(budget.BudgetError, match="ideal switches move no charge"):
        stages.to_stage({**figures(low=0.5, high=0.5), "levels": level})


def test_missing_figure_fails():
    broken = figures()
    del broken["qboost_fc"]
    with pytest.raises(KeyError):
        stages.to_stage(broken)

# ---------------------------------------------------------------------------
# Corner conditions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_mim_share_orders_the_corners(kit):
    shares = {corner: stages.conditions(kit, corner, ())[1] for corner in stages.CORNERS}
    assert shares["slow_cold"] < shares["typical"] == 1.0 < shares["fast_hot"]


def test_sg13g2_mim_shares_are_the_kit_corners():
    shares = {corner: stages.conditions("ihp-sg13g2", corner, ())[1] for corner in stages.CORNERS}
    assert shares["slow_cold"] == pytest.approx(0.9)
    assert shares["fast_hot"] == pytest.approx(1.1)


def test_corner_supplies_come_from_the_kit():
    assert stages.conditions("sky130A", "slow_cold", ())[0] == pytest.approx(1.62)
    assert stages.conditions("ihp-sg13g2", "fast_hot", ())[0] == pytest.approx(1.32)


def test_unknown_corner_fails():
    with pytest.raises(ngspice.SimulationError, match="corner 'tt' is unknown"):
        stages.conditions("sky130A", "tt", ())


def test_nokit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        stages.conditions("nokit", "typical", ())


def test_lowest_clock_is_half_a_trim_step_under():
    block = design.load("sky130A")
    assert run.lowest_clock(block) == pytest.approx(9.85e6)

# ---------------------------------------------------------------------------
# Pairs of runs
# ---------------------------------------------------------------------------

def fake_run(polarity, corner="typical", bench=(), overrides=()):
    return stages.Run("sky130A", overrides, bench, polarity, corner, None, figures())


def test_pair_finds_n_and_p_in_either_order():
    runs = [fake_run("p"), fake_run("n"), fake_run("n", "fast_hot")]
    n, p = stages.pair(runs, (), "typical")
    assert (n.polarity, p.polarity) == ("n", "p")
    n, p = stages.pair(list(reversed(runs)), (), "typical")
    assert (n.polarity, p.polarity) == ("n", "p")


def test_pair_without_p_fails():
    with pytest.raises(budget.BudgetError, match="no N and P run"):
        stages.pair([fake_run("n")], (), "typical")

# ---------------------------------------------------------------------------
# Quarter capacitor
# ---------------------------------------------------------------------------

def test_quarter_capacitor_by_hand():
    pump  = budget.Pump(stages=4, capacitance=2.4e-12, slices=1, frequency=10e6, supply=1.8, alpha=0.0)
    ideal = budget.Stage(coupling=1.0, transfer=1.0, clock=0.0, boost=0.0)
    # the weak branch has drops of 3 + 4 units of 1 / (f C/2), the other 4
    unit = 1 / (10e6 * 1.2e-12)
    hand = (9.0 - 5.1) / (7 * unit) + (9.0 - 5.1) / (4 * unit)
    assert run.quarter_fault(pump, ideal, ideal, 5.1) == pytest.approx(hand)


def test_quarter_capacitor_raises_the_node_stray():
    pump  = budget.Pump(stages=4, capacitance=2.4e-12, slices=1, frequency=10e6, supply=1.8, alpha=0.0)
    stage = budget.Stage(coupling=0.9, transfer=1.0, clock=0.0, boost=0.0)
    healthy = budget.drive(pump, stage, stage, 5.1)
    assert run.quarter_fault(pump, stage, stage, 5.1) < 0.8 * healthy

# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------

def test_variant_tag():
    assert variants.tag(()) == "design"
    assert variants.tag(("boost_ratio=0.70", "body_width_n=3.36 um")) == "boost_ratio-0.70_body_width_n-3.36um"


def test_variant_of_nokit_fails(tmp_path):
    with pytest.raises(variants.VariantError, match="no sign-off configuration for the kit nokit"):
        variants.build("nokit", (), tmp_path)


def test_variant_with_bad_override_fails(tmp_path):
    with pytest.raises(variants.VariantError, match="boost_ratio"):
        variants.build("sky130A", ("boost_ratio=2",), tmp_path)


def test_quarter_capacitor_hits_one_slice_only():
    one = budget.Pump(stages=4, capacitance=2.4e-12, slices=1, frequency=10e6, supply=1.8, alpha=0.0)
    two = budget.Pump(stages=4, capacitance=4.8e-12, slices=2, frequency=10e6, supply=1.8, alpha=0.0)
    ideal = budget.Stage(coupling=1.0, transfer=1.0, clock=0.0, boost=0.0)
    # the second slice is a whole copy of the first
    assert run.quarter_fault(two, ideal, ideal, 5.1) == pytest.approx(
        run.quarter_fault(one, ideal, ideal, 5.1) + budget.drive(one, ideal, ideal, 5.1))

# ---------------------------------------------------------------------------
# Study tables against the design files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit", run.KITS)
def test_study_devices_are_the_design_files(kit):
    assert design.load(kit) == design.load(kit, overrides=run.DEVICES[kit])


@pytest.mark.parametrize("kit", run.KITS)
def test_first_cut_differs_from_the_design_file(kit):
    assert design.load(kit) != design.load(kit, overrides=run.FIRST_CUT[kit])
