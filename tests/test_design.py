# ---------------------------------------------------------------------------
# test_design.py: design file and override parsing
# ---------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT
from hodder_lift import design

# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

def test_sky130_design():
    block = design.load("sky130A")
    assert block.kit == "sky130A"
    assert block.supply == pytest.approx(1.80)
    assert block.target_output == pytest.approx(5.00)
    assert block.pump_capacitance == pytest.approx(2.4e-12)
    assert block.clock_frequency == pytest.approx(10e6)
    assert block.load_current == pytest.approx(10e-6)
    assert block.load_capacitance == pytest.approx(20e-12)
    assert block.reservoir == pytest.approx(40e-12)
    assert (block.stages, block.slices, block.trim_width) == (4, 2, 5)


def test_sg13g2_design():
    block = design.load("ihp-sg13g2")
    assert block.kit == "ihp-sg13g2"
    assert block.supply == pytest.approx(1.20)
    assert block.target_output == pytest.approx(3.60)
    assert block.pump_capacitance == pytest.approx(4.2e-12)


def test_design_is_frozen():
    block = design.load("sky130A")
    with pytest.raises(AttributeError):
        block.stages = 5

# ---------------------------------------------------------------------------
# Bad files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, key", [
    ("incomplete",  "pump_capacitance"),
    ("unitless",    "supply"),
    ("wrong_unit",  "clock_frequency"),
    ("unknown_key", "phases"),
    ("negative",    "load_current"),
])
def test_bad_file_names_key(case, key):
    with pytest.raises(design.DesignError, match=key):
        design.load("sky130A", CASES / f"{case}.toml")


def test_garbled_file_names_file():
    with pytest.raises(design.DesignError, match=r"garbled\.toml.*line 11"):
        design.load("sky130A", CASES / "garbled.toml")


def test_other_kit_file():
    with pytest.raises(design.DesignError, match="kit: the file is for"):
        design.load("sky130A", ROOT / "designs" / "ihp-sg13g2.toml")


def test_missing_file():
    with pytest.raises(design.DesignError, match="absent.toml"):
        design.load("sky130A", CASES / "absent.toml")

# ---------------------------------------------------------------------------
# Overrides
# ---------------------------------------------------------------------------

def test_overrides():
    block = design.load("sky130A", overrides=["stages=6", "supply = 1.62 V", "pump_capacitance=3000 fF",
                                               "clock_frequency=9.5MHz"])
    assert block.stages == 6
    assert block.supply == pytest.approx(1.62)
    assert block.pump_capacitance == pytest.approx(3e-12)
    assert block.clock_frequency == pytest.approx(9.5e6)
    assert block.slices == 2


@pytest.mark.parametrize("text, key", [
    ("stages=4.5",          "stages"),
    ("slices=0",            "slices"),
    ("supply=1.8",          "supply"),
    ("supply=1.8 A",        "supply"),
    ("reservoir=-40 pF",    "reservoir"),
    ("phases=4",            "phases"),
    ("trim_width",          "trim_width"),
])
def test_bad_override_names_key(text, key):
    with pytest.raises(design.DesignError, match=key):
        design.load("sky130A", overrides=[text])
