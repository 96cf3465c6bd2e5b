# ---------------------------------------------------------------------------
# test_trim_figures.py: trim sweep figures from a deck log
# ---------------------------------------------------------------------------

import pytest

from benches import trim_figures

TARGET = 5.0


def log(setpoints, target=TARGET, extra=()):
    lines = ["Circuit: * trim", f"trim target {target:g}"]
    lines += [f"trim code {code} setpoint {value!r}" for code, value in enumerate(setpoints)]
    return "\n".join(lines + list(extra)) + "\n"


def ladder(first, ratios):
    """Set points from the first one and each step's ratio."""
    points = [first]
    for ratio in ratios:
        points.append(points[-1] * ratio)
    return points


def run(text, tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(text)
    code = trim_figures.main([str(path)])
    return code, capsys.readouterr()


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_rising_sweep():
    points = ladder(4.70, [1.004] * 31)
    result = trim_figures.figures(TARGET, points)
    assert result["monotonic"] == 1
    assert result["step_max_pct"] == pytest.approx(0.4)
    assert result["step_min_pct"] == pytest.approx(0.4)
    assert result["code0_pct"] == pytest.approx(94.0)
    assert result["top_code_pct"] == pytest.approx(100 * 4.70 * 1.004 ** 31 / TARGET)


def test_falling_sweep_is_monotonic():
    points = ladder(5.30, [0.996] * 7)
    assert trim_figures.figures(TARGET, points)["monotonic"] == 1


@pytest.mark.parametrize("where", [0, 3, 6])
def test_one_step_reversed(where):
    ratios = [1.004] * 7
    ratios[where] = 0.999
    assert trim_figures.figures(TARGET, ladder(4.8, ratios))["monotonic"] == 0


def test_flat_step():
    points = ladder(4.8, [1.004, 1.004, 1.0, 1.004])
    result = trim_figures.figures(TARGET, points)
    assert result["monotonic"] == 0
    assert result["step_min_pct"] == 0


@pytest.mark.parametrize("ratios", [[1.00601, 1.004, 1.004], [1.004, 1.004, 1.00601]])
def test_step_just_past_the_largest_in_both_orders(ratios):
    result = trim_figures.figures(TARGET, ladder(4.8, ratios))
    assert result["step_max_pct"] == pytest.approx(0.601)
    assert result["step_max_pct"] > 0.6


@pytest.mark.parametrize("ratios", [[1.00199, 1.004, 1.004], [1.004, 1.004, 1.00199]])
def test_step_just_under_the_least_in_both_orders(ratios):
    result = trim_figures.figures(TARGET, ladder(4.8, ratios))
    assert result["step_min_pct"] == pytest.approx(0.199)
    assert result["step_min_pct"] < 0.2


def test_span_just_inside_the_window():
    result = trim_figures.figures(TARGET, [4.7505, 5.0, 5.2495, 5.25])
    assert result["code0_pct"] == pytest.approx(95.01)
    assert result["top_code_pct"] == pytest.approx(105.0)


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_log_reads_and_prints(tmp_path, capsys):
    code, out = run(log(ladder(4.7, [1.004] * 3)), tmp_path, capsys)
    assert code == 0
    assert "monotonic = 1" in out.out
    assert "step_max_pct = 0.4" in out.out
    assert "code0_pct = 94" in out.out


def test_codes_out_of_order_read_by_number():
    text = "trim target 5\ntrim code 1 setpoint 5.0\ntrim code 0 setpoint 4.9\n"
    assert trim_figures.read(text) == (5.0, [4.9, 5.0])


@pytest.mark.parametrize("text, message", [
    ("",                                                      "no positive trim target"),
    ("trim code 0 setpoint 4.9\ntrim code 1 setpoint 5\n",    "no positive trim target"),
    (log([4.9, 5.0, 5.1]),                                    "not codes 0 to 2"),
    (log([4.9]),                                              "not codes 0 to 2"),
    (log([4.9, 5.0]).replace("code 1", "code 2"),             "not codes 0 to 2"),
    (log([4.9, 5.0]) + "trim code 1 setpoint 5.0\n",          "code 1 given twice"),
    (log([4.9, 5.0]).replace("setpoint 5.0", "setpoint x"),   "cannot read 'x'"),
    (log([4.9, 5.0]).replace("setpoint 5.0", "setpoint nan"), "not a finite number"),
    (log([4.9, 5.0]).replace("code 1", "code 1.5"),           "not a whole number"),
    (log([4.9, 5.0]) + "trim code 2\n",                       "cannot read"),
    (log([4.9, 5.0]) + "trim target 5\n",                     "second trim target"),
    (log([-4.9, 5.0]),                                        "not positive"),
    (log([4.9, 5.0], target=0),                               "no positive trim target"),
])
def test_garbled_log_fails(tmp_path, capsys, text, message):
    code, out = run(text, tmp_path, capsys)
    assert code == 2
    assert message in out.err


def test_missing_log_fails(tmp_path, capsys):
    assert trim_figures.main([str(tmp_path / "none.log")]) == 2
    assert "error" in capsys.readouterr().err


def test_no_log_and_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_figures.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_log_from_the_run_folder(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(log([4.9, 5.0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_figures.main([]) == 0
    assert "monotonic = 1" in capsys.readouterr().out
