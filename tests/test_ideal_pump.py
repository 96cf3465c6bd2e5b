# ---------------------------------------------------------------------------
# test_ideal_pump.py: ideal-switch pump against the hand analysis
# ---------------------------------------------------------------------------

import dataclasses
import functools
import re

import pytest

from benches import ideal_pump as bench
from hodder_lift.analysis import equations
from hodder_lift.characterise import ngspice

KITS    = tuple(bench.KITS)
STAGES  = (3, 4)
SPEC    = 1                     # index of the 10 uA point in bench.LOADS


# ---------------------------------------------------------------------------
# Runs, each made once per session
# ---------------------------------------------------------------------------

@functools.cache
def points(kit, stages):
    return bench.output_points(kit, stages)


@functools.cache
def setup_run(kit, stages, resistive):
    return bench.setup_case(kit, stages, resistive)


@functools.cache
def efficiency_run(kit, stages, alpha, sharing):
    return bench.efficiency_case(kit, stages, alpha, sharing)


@functools.cache
def stray_run(kit):
    return bench.output_points(kit, 4, bench.STRAY, (10e-6,))[0]


@functools.cache
def loop_run(slices, sample):
    return bench.loop_case(slices, sample)


def resistance(kit, stages):
    return bench.fit_line([(figures.pump_current, figures.vout) for _, figures in points(kit, stages)])[1]


def shown(comparison):
    return (f"{comparison.quantity}: measured {comparison.measured:.6g}, predicted "
            f"{comparison.predicted:.6g}, error {comparison.error:+.4f}, tolerance {comparison.tolerance:g}")


def strict(reason):
    return pytest.mark.xfail(strict=True, reason=reason)


# ---------------------------------------------------------------------------
# Output, equation 2.7
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("index", range(len(bench.LOADS)))
@pytest.mark.parametrize("stages", STAGES)
@pytest.mark.parametrize("kit", KITS)
def test_output_against_2_7(kit, stages, index):
    pump, figures = points(kit, stages)[index]
    comparison = bench.compare("vout", figures.vout, bench.predicted_output(pump, figures.pump_current))
    assert comparison.within, shown(comparison)


@pytest.mark.parametrize("form", ["2N", "N+1"])
@pytest.mark.parametrize("stages", STAGES)
@pytest.mark.parametrize("kit", KITS)
def test_output_wrong_form_fails(kit, stages, form):
    pump, figures = points(kit, stages)[SPEC]
    wrong = 2 * stages if form == "2N" else stages + 1
    comparison = bench.compare("vout", figures.vout,
                               bench.predicted_output(pump, figures.pump_current, stages=wrong))
    assert not comparison.within, shown(comparison)


@pytest.mark.parametrize("kit", KITS)
def test_stray_form_of_2_7(kit):
    pump, figures = stray_run(kit)
    comparison = bench.compare("vout", figures.vout, bench.predicted_output(pump, figures.pump_current))
    assert comparison.within, shown(comparison)


@pytest.mark.parametrize("kit", KITS)
def test_output_without_stray_fails(kit):
    pump, figures = stray_run(kit)
    plain = equations.loaded_output(4, pump.supply, pump.supply, pump.frequency, pump.capacitance,
                                    figures.pump_current)
    comparison = bench.compare("vout", figures.vout, plain)
    assert not comparison.within, shown(comparison)


# ---------------------------------------------------------------------------
# Output resistance, equation 2.13
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stages", STAGES)
@pytest.mark.parametrize("kit", KITS)
def test_resistance_against_2_13(kit, stages):
    pump = points(kit, stages)[0][0]
    comparison = bench.compare("rs", resistance(kit, stages), bench.predicted_resistance(pump))
    assert comparison.within, shown(comparison)


@pytest.mark.parametrize("form", ["Rs/2", "N+1", "2N"])
@pytest.mark.parametrize("stages", STAGES)
@pytest.mark.parametrize("kit", KITS)
def test_resistance_wrong_form_fails(kit, stages, form):
    pump = points(kit, stages)[0][0]
    if form == "Rs/2":
        predicted = bench.predicted_resistance(pump) / 2
    else:
        predicted = bench.predicted_resistance(pump, stages=2 * stages if form == "2N" else stages + 1)
    comparison = bench.compare("rs", resistance(kit, stages), predicted)
    assert not comparison.within, shown(comparison)


# ---------------------------------------------------------------------------
# Set-up time, equation 2.15 and the constant-current form
# ---------------------------------------------------------------------------

def setup_level(kit):
    return 0.9 * bench.KITS[kit][1]


@pytest.mark.parametrize("resistive", [True, False], ids=["resistor", "current"])
@pytest.mark.parametrize("stages", STAGES)
@pytest.mark.parametrize("kit", KITS)
def test_setup_against_prediction(kit, stages, resistive):
    pump, (time, _) = setup_run(kit, stages, resistive)
    comparison = bench.compare("setup", time, bench.predicted_setup(pump, setup_level(kit)))
    assert comparison.within, shown(comparison)


SETUP_N_PLUS_1 = ("N + 1 in place of N moves Vs and Rs together, so 2.15 lands inside "
                  "10 % of the ideal-switch run")


def setup_forms():
    cases = []
    for kit in KITS:
        for stages in STAGES:
            for resistive in (True, False):
                for form in ("2N", "N+1", "Rs/2"):
                    marks = ()
                    if form == "N+1" and (kit, stages, resistive) in NEAR_MISSES:
                        marks = strict(f"{SETUP_N_PLUS_1}: {NEAR_MISSES[(kit, stages, resistive)]}")
                    cases.append(pytest.param(kit, stages, resistive, form, marks=marks,
                                              id=f"{kit}-{stages}-{'resistor' if resistive else 'current'}-{form}"))
    return cases


# (kit, stages, resistive): error of the N + 1 form against the run
NEAR_MISSES = {
    ("sky130A", 4, True): "8.02 us against 8.81 us, error +9.86 %",
}


@pytest.mark.parametrize("kit, stages, resistive, form", setup_forms())
def test_setup_wrong_form_fails(kit, stages, resistive, form):
    pump, (time, _) = setup_run(kit, stages, resistive)
    if form == "Rs/2":
        predicted = bench.predicted_setup(pump, setup_level(kit), resistance_factor=0.5)
    else:
        predicted = bench.predicted_setup(pump, setup_level(kit),
                                          stages=2 * stages if form == "2N" else stages + 1)
    comparison = bench.compare("setup", time, predicted)
    assert not comparison.within, shown(comparison)


@pytest.mark.parametrize("stages", STAGES)
@pytest.mark.parametrize("kit", KITS)
def test_light_load_form_understates(kit, stages):
    pump, (time, _) = setup_run(kit, stages, True)
    light = equations.setup_time_light_load(stages, pump.supply, pump.frequency, pump.capacitance,
                                            pump.output_capacitance, setup_level(kit))
    comparison = bench.compare("setup", time, light)
    assert not comparison.within and light < time, shown(comparison)


# ---------------------------------------------------------------------------
# Efficiency, equations 4.1 and 4.4
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sharing", [False, True], ids=["4.1", "4.4"])
@pytest.mark.parametrize("alpha", bench.ALPHAS)
@pytest.mark.parametrize("stages", STAGES)
@pytest.mark.parametrize("kit", KITS)
def test_efficiency_against_bound(kit, stages, alpha, sharing):
    pump, figures = efficiency_run(kit, stages, alpha, sharing)
    comparison = bench.compare("efficiency", figures.efficiency,
                               bench.predicted_efficiency(pump, figures.vout))
    assert comparison.within, shown(comparison)


# (kit, stages, alpha): figures of the shared run against 4.1
SHARING_UNSEEN = {
    ("sky130A", 3, 0.05):    "4.1 gives 63.64 % against 66.64 %, 2.996 points",
    ("sky130A", 4, 0.05):    "4.1 gives 51.89 % against 53.81 %, 1.92 points",
    ("ihp-sg13g2", 4, 0.05): "4.1 gives 55.65 % against 57.93 %, 2.28 points",
}


def efficiency_forms():
    cases = []
    for kit in KITS:
        for stages in STAGES:
            for alpha in bench.ALPHAS:
                for sharing in (False, True):
                    for form in ("2alpha", "N+1"):
                        marks = ()
                        if form == "2alpha" and sharing and (kit, stages, alpha) in SHARING_UNSEEN:
                            marks = strict("at alpha 0.05 the sharing gain is below the 3-point tolerance, "
                                           "so 4.1 in place of 4.4 still passes: "
                                           + SHARING_UNSEEN[(kit, stages, alpha)])
                        cases.append(pytest.param(kit, stages, alpha, sharing, form, marks=marks,
                                                  id=f"{kit}-{stages}-{alpha}-{'4.4' if sharing else '4.1'}-{form}"))
    return cases


@pytest.mark.parametrize("kit, stages, alpha, sharing, form", efficiency_forms())
def test_efficiency_wrong_form_fails(kit, stages, alpha, sharing, form):
    pump, figures = efficiency_run(kit, stages, alpha, sharing)
    if form == "2alpha":
        predicted = bench.predicted_efficiency(pump, figures.vout, alpha=2 * alpha)
    else:
        predicted = bench.predicted_efficiency(pump, figures.vout, stages=stages + 1)
    comparison = bench.compare("efficiency", figures.efficiency, predicted)
    assert not comparison.within, shown(comparison)


def test_regulated_efficiency_against_4_1():
    pump, figures = bench.loop_case(2, 0.8, 1.80, 2.4e-12, 0.05)
    comparison = bench.compare("efficiency", figures.efficiency, bench.predicted_efficiency(pump, figures.vout))
    assert comparison.within, shown(comparison)


# ---------------------------------------------------------------------------
# Regulation loop at the SKY130 fast_hot supply
# ---------------------------------------------------------------------------

# When one slice's period leaves VOUT under the set point at the next
# sample, both slices run, so the step is not that of one slice.
RIPPLE_MISSES = {
    (2, 0.8): "two slices: ripple 59.55 mV over the one-slice budget of 50.67 mV",
    (2, 0.5): "two slices: ripple 66.82 mV over the one-slice budget of 58.76 mV",
}


def loop_cases():
    cases = []
    for slices in (1, 2):
        for sample in (0.8, 0.5):
            marks = ()
            if (slices, sample) in RIPPLE_MISSES:
                marks = strict(RIPPLE_MISSES[(slices, sample)])
            cases.append(pytest.param(slices, sample, marks=marks, id=f"S{slices}-{sample}T"))
    return cases


@pytest.mark.parametrize("slices, sample", loop_cases())
def test_loop_ripple_within_budget(slices, sample):
    pump, figures = loop_run(slices, sample)
    budget = bench.ripple_budget(pump, bench.DIVIDED_LOAD)
    assert figures.ripple <= budget, (f"ripple {figures.ripple * 1e3:.2f} mV over budget "
                                      f"{budget * 1e3:.2f} mV")
    assert abs(figures.vout - 5.0) < 0.03


def period_integrals(pump, first, count, nets):
    """Integral of each net over each of 'count' whole periods from period 'first'."""
    T, measures, names = pump.period, [], []
    for n in range(first, first + count):
        start = (bench.START + n) * T
        for net in nets:
            name = f"{net}_{n}"
            measures.append(f".meas tran {name} INTEG v({net}) from={start:.9g} to={start + T:.9g}")
            names.append(name)
    text = bench.deck(pump, pump.loop.target, (bench.START + first + count) * T, measures)
    values = ngspice.run(text, names)
    return {(net, n): values[f"{net}_{n}"] / T for n in range(first, first + count) for net in nets}


WHOLE_LOOP = bench.Pump(stages=4, supply=1.98, capacitance=2.64e-12, alpha=0.05, sharing=True,
                        load_current=11e-6, loop=bench.Loop(target=5.0, slices=2, sample=0.8))
WHOLE_NETS = ("first_1", "second_1", "ca1_1", "first_2", "second_2", "ca1_2")


def cut_periods(pump, values):
    """Periods in which a transfer window or a clock pulse is neither whole nor absent."""
    transfer = 0.5 - 2 * bench.GAP - bench.EDGE
    cut = []
    for (net, n), value in values.items():
        if net.startswith("ca1"):
            share = value / pump.supply
            whole = share < 0.01 or 0.49 <= share <= 0.51
        else:
            whole = value < 0.001 or abs(value - transfer) < 0.001
        if not whole:
            cut.append((net, n, round(value, 4)))
    return cut


def test_pumped_periods_are_whole():
    values = period_integrals(WHOLE_LOOP, 10, 30, WHOLE_NETS)
    assert cut_periods(WHOLE_LOOP, values) == []

    # a slice's clock and both transfer windows run in the same periods
    pumped = {}
    for j in (1, 2):
        for n in range(10, 40):
            runs = {values[(f"first_{j}", n)] > 0.25, values[(f"second_{j}", n)] > 0.25,
                    values[(f"ca1_{j}", n)] / WHOLE_LOOP.supply > 0.25}
            assert len(runs) == 1, f"slice {j} period {n} runs in part"
            pumped[j] = pumped.get(j, 0) + runs.pop()

    # the window must hold pumped and skipped periods of both slices
    assert 0 < pumped[2] < pumped[1] < 30, pumped


def test_mid_period_latch_is_seen(monkeypatch):
    monkeypatch.setattr(bench, "LATCH_FIRST", 1.3005)
    values = period_integrals(WHOLE_LOOP, 10, 30, WHOLE_NETS)
    assert cut_periods(WHOLE_LOOP, values)


def test_extra_latency_raises_ripple():
    pump, prompt = loop_run(1, 0.8)
    late = bench.steady(dataclasses.replace(pump, loop=dataclasses.replace(pump.loop, latency=1)),
                        5.0, settle=40, periods=40)
    assert late.ripple > prompt.ripple + 0.01


# ---------------------------------------------------------------------------
# Deck and run failures
# ---------------------------------------------------------------------------

def test_deck_has_one_supply_source():
    pump = bench.Pump(sharing=True, alpha=0.05, loop=bench.Loop(target=5.0, slices=2))
    text = bench.deck(pump, 5.0, 1e-6, [])
    sources = [line for line in text.splitlines() if re.match(r"V\S*\s", line, re.IGNORECASE)]
    supplies = [line for line in sources if "vdd" in line.lower().split()[1:3]]
    assert len(supplies) == 1 and supplies[0].startswith("VDD vdd 0 DC 1.8"), supplies
    assert not [line for line in text.splitlines() if re.match(r"[IB]\S*\s+vdd\s", line, re.IGNORECASE)]


def test_setup_never_reached_fails():
    pump = bench.Pump(load_current=10e-6)
    with pytest.raises(bench.SetupNotReached, match="never reached 9.5 V within 20 periods"):
        bench.setup(pump, 9.5, periods=20)


def test_setup_window_too_short_fails():
    pump = bench.Pump(load_current=11e-6)
    with pytest.raises(bench.SetupNotReached, match="within 30 periods"):
        bench.setup(pump, 4.5, periods=30)


def test_missing_measure_fails(monkeypatch):
    original = bench.deck

    def without_end(*arguments):
        return "\n".join(line for line in original(*arguments).splitlines()
                         if "vout_end" not in line) + "\n"

    monkeypatch.setattr(bench, "deck", without_end)
    with pytest.raises(ngspice.SimulationError, match="measure vout_end: no result line"):
        bench.steady(bench.Pump(), 7.33, settle=2, periods=2)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice not found"):
        bench.steady(bench.Pump(), 7.33, settle=2, periods=2)


def test_supply_charge_not_drawn_fails(monkeypatch):
    def measured(deck, names, timeout=None):
        return {name: 1e-12 if name == "supply_integral" else 5.0 for name in names}

    monkeypatch.setattr(bench.ngspice, "run", measured)
    with pytest.raises(ngspice.SimulationError, match="supply charge over the window"):
        bench.steady(bench.Pump(), 7.33, settle=2, periods=2)


@pytest.mark.parametrize("changes, message", [
    (dict(stages=0),                          "stage count"),
    (dict(stages=2.0),                        "stage count"),
    (dict(capacitance="2.4p"),                "pump capacitance"),
    (dict(frequency=0.0),                     "clock frequency"),
    (dict(alpha=float("nan")),                "alpha"),
    (dict(beta=-0.1),                         "beta"),
    (dict(load_capacitance=-20e-12),          "load capacitance"),
    (dict(load_resistance=455e3),             "not both"),
    (dict(sharing="yes"),                     "sharing"),
])
def test_bad_pump_fails(changes, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.Pump(**changes)


@pytest.mark.parametrize("changes, message", [
    (dict(sample=0.0),           "sampling point"),
    (dict(sample=0.98),          "sampling point"),
    (dict(slices=0),             "slices"),
    (dict(latency=-1),           "extra latency"),
    (dict(latency=0.5),          "extra latency"),
    (dict(slices=4, latency=3),  "6 or fewer"),
    (dict(target=float("inf")),  "loop target"),
])
def test_bad_loop_fails(changes, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.Loop(**{"target": 5.0, **changes})


@pytest.mark.parametrize("periods", [0, 2.5])
def test_bad_window_fails(periods):
    with pytest.raises(bench.BenchError, match="periods"):
        bench.steady(bench.Pump(), 7.33, settle=periods)


def test_default_switch_resistance():
    pump = bench.Pump(capacitance=2.4e-12, frequency=10e6)
    assert pump.switch_resistance() * pump.capacitance / 2 == pytest.approx(0.01 * pump.period / 2)


# ---------------------------------------------------------------------------
# Comparison and slope
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("quantity, predicted, inside, outside", [
    ("vout",       5.0,   5.0 * 1.0199, 5.0 * 1.0201),
    ("rs",         170e3, 170e3 * 1.0499, 170e3 * 1.0501),
    ("setup",      8e-6,  8e-6 * 1.0999, 8e-6 * 1.1001),
    ("efficiency", 0.52,  0.52 + 0.0299, 0.52 + 0.0301),
])
def test_compare_just_past_tolerance(quantity, predicted, inside, outside):
    assert bench.compare(quantity, inside, predicted).within
    assert not bench.compare(quantity, outside, predicted).within
    assert bench.compare(quantity, 2 * predicted - inside, predicted).within
    assert not bench.compare(quantity, 2 * predicted - outside, predicted).within


@pytest.mark.parametrize("measured, predicted, message", [
    (float("nan"), 1.0, "measured vout"),
    ("5.0",        1.0, "measured vout"),
    (1.0,          0.0, "predicted vout is zero"),
])
def test_compare_bad_input_fails(measured, predicted, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.compare("vout", measured, predicted)


def test_compare_unknown_quantity_fails():
    with pytest.raises(bench.BenchError, match="no tolerance for 'ripple'"):
        bench.compare("ripple", 1.0, 1.0)


def test_fit_line_in_both_orders():
    rising  = [(5e-6, 8.0), (10e-6, 7.0), (15e-6, 6.0)]
    assert bench.fit_line(rising) == pytest.approx((9.0, 200e3))
    assert bench.fit_line(rising[::-1]) == pytest.approx((9.0, 200e3))


@pytest.mark.parametrize("points, message", [
    ([(1e-6, 8.0)],                "two points"),
    ([(1e-6, 8.0), (1e-6, 7.0)],   "same current"),
])
def test_fit_line_bad_points_fail(points, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.fit_line(points)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_prints_figures(capsys):
    assert bench.main(["--stages", "4", "--supply", "1.8", "--capacitance", "2.4p",
                       "--settle", "10", "--periods", "5"]) == 0
    output = capsys.readouterr().out
    values = dict(re.findall(r"^(\w+) = (\S+)", output, re.MULTILINE))
    assert float(values["vout_v"]) == pytest.approx(7.333, abs=0.02)
    assert "mean VOUT over periods 11 to 15" in output


def test_command_reports_bad_value(capsys):
    assert bench.main(["--stages", "0"]) == 1
    assert "stage count" in capsys.readouterr().err
