# ---------------------------------------------------------------------------
# test_analysis.py: hand-analysis equations and their domains
# ---------------------------------------------------------------------------

import math

import pytest

from hodder_lift.analysis import equations
from hodder_lift.analysis.equations import AnalysisError

# SKY130 first cut
N, VDD, F, C, CL = 4, 1.8, 10e6, 2.4e-12, 60e-12


# ---------------------------------------------------------------------------
# Check values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stages, expected", [(4, 0.518), (3, 0.636)])
def test_palumbo_check_values(stages, expected):
    assert equations.palumbo_efficiency(stages, 1.8, 5.0, 0.05) == pytest.approx(expected, abs=5e-4)


def test_shared_bound_halves_alpha():
    assert equations.shared_efficiency(4, 1.8, 5.0, 0.10) == equations.palumbo_efficiency(4, 1.8, 5.0, 0.05)
    assert equations.shared_efficiency(4, 1.8, 5.0, 0.05) > equations.palumbo_efficiency(4, 1.8, 5.0, 0.05)


def test_loaded_output_and_resistance():
    assert equations.loaded_output(N, VDD, VDD, F, C, 10e-6) == pytest.approx(1.8 + 4 * (1.8 - 10e-6 / 24e-6))
    assert equations.output_resistance(N, F, C) == pytest.approx(4 / 24e-6)
    assert equations.open_circuit_output(N, VDD, VDD) == pytest.approx(9.0)


def test_diode_drop_counts_once_per_stage_and_at_the_output():
    assert equations.loaded_output(N, VDD, VDD, F, C, 0.0, diode_drop=0.5) == pytest.approx(1.8 + 4 * 1.3 - 0.5)


def test_stray_divides_swing_and_load_term():
    beta = 0.1
    assert equations.node_swing(1.8, beta) == pytest.approx(1.8 / 1.1)
    assert equations.output_resistance(N, F, C, beta) == pytest.approx(4 / (24e-6 * 1.1))
    expected = 1.8 + 4 * (1.8 - 10e-6 / 24e-6) / 1.1
    assert equations.loaded_output(N, VDD, VDD, F, C, 10e-6, beta=beta) == pytest.approx(expected)


def test_loaded_output_and_deliverable_current_agree():
    current = equations.deliverable_current(N, VDD, VDD, F, C, 5.0, beta=0.05)
    assert equations.loaded_output(N, VDD, VDD, F, C, current, beta=0.05) == pytest.approx(5.0)


def test_setup_forms():
    source, rs = 9.0, 4 / 24e-6
    rl = 5.0 / 11e-6
    final = source * rl / (rs + rl)
    expected = rs * rl / (rs + rl) * CL * math.log(final / (final - 4.5))
    assert equations.setup_time(source, rs, rl, CL, 4.5) == pytest.approx(expected)
    assert equations.setup_time_light_load(N, VDD, F, C, CL, 4.5) == pytest.approx(rs * CL * math.log(2))
    assert equations.setup_time_current(source, rs, CL, 11e-6, 4.5) == pytest.approx(
        rs * CL * math.log((source - 11e-6 * rs) / (source - 11e-6 * rs - 4.5)))


def test_heavier_resistive_load_takes_longer_in_both_orders():
    light = equations.setup_time(9.0, 166e3, 1e6, CL, 4.5)
    heavy = equations.setup_time(9.0, 166e3, 455e3, CL, 4.5)
    assert heavy > light
    assert equations.setup_time(9.0, 166e3, 1e6, CL, 4.5) < equations.setup_time(9.0, 166e3, 455e3, CL, 4.5)


# ---------------------------------------------------------------------------
# Domain limits
# ---------------------------------------------------------------------------

def test_strength_condition_of_2_10():
    limit = F * C * VDD
    assert equations.stage_gain(VDD, limit * 0.9999, F, C) > 0
    with pytest.raises(AnalysisError, match="too weak for its load, equation 2.10"):
        equations.stage_gain(VDD, limit * 1.0001, F, C)
    with pytest.raises(AnalysisError, match="equation 2.10"):
        equations.loaded_output(N, VDD, VDD, F, C, limit * 1.001)


def test_palumbo_headroom_limit():
    assert equations.palumbo_efficiency(4, 1.0, 4.999, 0.05) > 0
    with pytest.raises(AnalysisError, match="N \\+ 1 - K is 0 .*equation 4.1"):
        equations.palumbo_efficiency(4, 1.0, 5.0, 0.05)
    with pytest.raises(AnalysisError, match="equation 4.1"):
        equations.shared_efficiency(4, 1.0, 5.001, 0.05)


@pytest.mark.parametrize("function, final", [
    (lambda v: equations.setup_time(9.0, 100e3, 100e3, CL, v),            4.5),
    (lambda v: equations.setup_time_light_load(N, VDD, F, C, CL, v),      9.0),
    (lambda v: equations.setup_time_current(9.0, 100e3, CL, 10e-6, v),    8.0),
])
def test_setup_level_limit(function, final):
    assert function(final * 0.999) > 0
    with pytest.raises(AnalysisError, match="never reached"):
        function(final)


def test_deliverable_current_above_open_circuit_fails():
    assert equations.deliverable_current(N, VDD, VDD, F, C, 8.999) > 0
    with pytest.raises(AnalysisError, match="no load current flows"):
        equations.deliverable_current(N, VDD, VDD, F, C, 9.0)


# ---------------------------------------------------------------------------
# Garbled arguments
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stages", [0, -1, 2.5, "4", True, None])
def test_bad_stage_count_fails(stages):
    with pytest.raises(AnalysisError, match="stage count"):
        equations.output_resistance(stages, F, C)


@pytest.mark.parametrize("value", [0.0, -1e6, float("nan"), float("inf"), "10e6", None, False])
def test_bad_frequency_fails(value):
    with pytest.raises(AnalysisError, match="clock frequency"):
        equations.output_resistance(N, value, C)


@pytest.mark.parametrize("call, name", [
    (lambda: equations.output_resistance(N, F, -C),                      "pump capacitance"),
    (lambda: equations.loaded_output(N, 0.0, VDD, F, C, 1e-6),           "input voltage"),
    (lambda: equations.loaded_output(N, VDD, VDD, F, C, -1e-6),          "load current"),
    (lambda: equations.loaded_output(N, VDD, VDD, F, C, 1e-6, beta=-0.1), "beta"),
    (lambda: equations.loaded_output(N, VDD, VDD, F, C, 1e-6, diode_drop=float("nan")), "diode drop"),
    (lambda: equations.palumbo_efficiency(N, "1.8", 5.0, 0.05),          "supply"),
    (lambda: equations.palumbo_efficiency(N, VDD, 5.0, -0.05),           "alpha"),
    (lambda: equations.palumbo_efficiency(N, VDD, 0.0, 0.05),            "output voltage"),
    (lambda: equations.setup_time(9.0, 100e3, 100e3, 0.0, 1.0),          "load capacitance"),
    (lambda: equations.setup_time(9.0, 100e3, -1.0, CL, 1.0),            "load resistance"),
    (lambda: equations.setup_time_current(9.0, float("nan"), CL, 1e-6, 1.0), "output resistance"),
])
def test_bad_argument_names_the_quantity(call, name):
    with pytest.raises(AnalysisError, match=name):
        call()


def test_analysis_error_is_a_value_error():
    assert issubclass(AnalysisError, ValueError)
