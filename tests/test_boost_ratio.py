# ---------------------------------------------------------------------------
# test_boost_ratio.py: simulated stage boost ratio against the sizing
# ---------------------------------------------------------------------------

import subprocess
import sys
import time

import pytest

from conftest import ROOT
from hodder_lift import design, kits, sizing
from hodder_lift.characterise import boost, ngspice

KIT       = "sky130A"
SIGNOFF   = "signoff/hvgen_sky130.toml"
FLOOR     = 0.80
TOLERANCE = 0.10
POLARITY  = {polarity: name for name, polarity in boost.STAGES.items()}


def command(*arguments):
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"{' '.join(arguments)} failed:\n{result.stdout}{result.stderr}"


def hand_ratio(stage, kit, boost_scale=1.0, load_scale=1.0):
    """Cg at the low MiM corner over Cg plus the gate load."""
    boost_low = kit.mim_capacitance_low(stage.boost_side, stage.boost_side) * boost_scale
    return boost_low / (boost_low + stage.gate_load * load_scale)


def mismatch(simulated, expected, tolerance=TOLERANCE):
    """Description of the disagreement when over tolerance, else None."""
    error = abs(simulated - expected) / expected
    if error > tolerance:
        return f"simulated {simulated:.4f} against {expected:.4f}, {error:.1%} apart"
    return None


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    start = time.time()
    command(sys.executable, "-m", "hodder_lift", "build", "--kit", KIT, "--out", f"build/{KIT}")
    command("signoff", "extract", SIGNOFF, *boost.STAGES)

    # A netlist left over from an earlier run is not a result.
    folder = ROOT / "build" / "extracted"
    for name in boost.STAGES:
        path = folder / f"{name}.spice"
        assert path.is_file(), f"{path} was not written"
        assert path.stat().st_mtime >= start - 1, f"{path} is older than this run"
    return folder


@pytest.fixture(scope="module")
def ratios(extracted):
    return {polarity: boost.ratio(extracted / f"{name}.spice", polarity)
            for name, polarity in boost.STAGES.items()}


@pytest.fixture(scope="module")
def stages():
    block = design.load(KIT)
    kit   = kits.load(KIT)
    return {polarity: sizing.stage(block, kit, polarity) for polarity in POLARITY}


# ---------------------------------------------------------------------------
# Simulated ratio
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ratio_floor(ratios, polarity):
    assert ratios[polarity] >= FLOOR, f"{POLARITY[polarity]}: {ratios[polarity]:.4f}"


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ratio_matches_sizing(ratios, stages, polarity):
    expected = hand_ratio(stages[polarity], kits.load(KIT))
    assert mismatch(ratios[polarity], expected) is None


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("boost_scale, load_scale", [(0.5, 1.0), (1.0, 2.0)])
def test_factor_of_two_is_caught(ratios, stages, polarity, boost_scale, load_scale):
    expected = hand_ratio(stages[polarity], kits.load(KIT), boost_scale, load_scale)
    assert mismatch(ratios[polarity], expected) is not None


# ---------------------------------------------------------------------------
# Measure results
# ---------------------------------------------------------------------------

GOOD = """
gate_before         =  2.000000e+00
gate_after          =  4.815008e+00
"""


def test_measures_read():
    assert ngspice.measured(GOOD, ("gate_before", "gate_after")) == {"gate_before": 2.0, "gate_after": 4.815008}


@pytest.mark.parametrize("text", [
    GOOD.replace("4.815008e+00", "4.81x008e+00"),
    GOOD.replace("4.815008e+00", "failed"),
    GOOD.replace("4.815008e+00", "nan"),
    GOOD.replace("4.815008e+00", ""),
    GOOD.replace("gate_after", "gate_aftr"),
    GOOD + "gate_after = 3.0\n",
])
def test_bad_measure_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.measured(text, ("gate_before", "gate_after"))


# ---------------------------------------------------------------------------
# Simulator failures
# ---------------------------------------------------------------------------

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)


RESULTS = "".join(f"echo '{name} = {value}'\n" for name, value in
                  zip(boost.MEASURES, (2.0, 4.8, 0.0, 3.24)))


def test_fake_ngspice_runs(extracted, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, RESULTS)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert boost.ratio(extracted / "pump_stage_n.spice", "n") == pytest.approx(2.8 / 3.24)


def test_missing_ngspice_fails(extracted, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not found"):
        boost.ratio(extracted / "pump_stage_n.spice", "n")


@pytest.mark.parametrize("body, message", [
    (RESULTS + "exit 1\n",                                           "exited with code 1"),
    (RESULTS + "echo 'Error: measure gate_after failed!' >&2\n",    "reported"),
    ("echo 'gate_before = 2.0'\n",                                  "no result line"),
])
def test_ngspice_failure_fails(extracted, tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match=message):
        boost.ratio(extracted / "pump_stage_n.spice", "n")


# ---------------------------------------------------------------------------
# Comparison at its limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, expected, caught", [
    (0.9405, 0.85, True),
    (0.7565, 0.85, True),
    (0.9335, 0.85, False),
    (0.7735, 0.85, False),
])
def test_mismatch_limit(simulated, expected, caught):
    assert (mismatch(simulated, expected) is not None) == caught
