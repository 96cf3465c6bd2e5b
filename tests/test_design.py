# ---------------------------------------------------------------------------
# test_design.py: design file and override parsing
# ---------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, ROOT
from hodder_lift import design

# Range ends as the README states them, and a value just past each end
#   key                 low        high       below       above
ENDS = {
    "supply":           ("1.0 V",  "2.0 V",   "0.99 V",   "2.01 V"),
    "target_output":    ("2.0 V",  "10 V",    "1.99 V",   "10.1 V"),
    "stages":           (1,        16,        0,          17),
    "pump_capacitance": ("0.1 pF", "100 pF",  "99 fF",    "101 pF"),
    "clock_frequency":  ("1 MHz",  "100 MHz", "0.99 MHz", "101 MHz"),
    "slices":           (1,        8,         0,          9),
    "load_current":     ("100 nA", "1 mA",    "99 nA",    "1.01 mA"),
    "load_capacitance": ("1 pF",   "1 nF",    "0.99 pF",  "1.01 nF"),
    "reservoir":        ("1 pF",   "1 nF",    "0.99 pF",  "1.01 nF"),
    "trim_width":       (1,        8,         0,          9),
    "boost_ratio":      (0.5,      0.95,      0.49,       0.96),
    "body_width_n":     ("0.3 um", "50 um",   "0.29 um",  "51 um"),
    "body_width_p":     ("0.3 um", "50 um",   "0.29 um",  "51 um"),
    "aux_width_n":      ("0.3 um", "50 um",   "0.29 um",  "51 um"),
    "aux_width_p":      ("0.3 um", "50 um",   "0.29 um",  "51 um"),
    "clock_edge":       ("0.1 ns", "10 ns",   "99 ps",    "10.1 ns"),
    "reference":        ("0.2 V",  "2.0 V",   "0.19 V",   "2.01 V"),
    "divider_current":  ("100 nA", "5 uA",    "99 nA",    "5.01 uA"),
    "trim_step":        (0.001,    0.05,      0.00099,    0.0501),
    "speedup_capacitance": ("1 fF", "10 pF",  "0.99 fF",  "10.1 pF"),
    "balance_capacitance": ("1 fF", "10 pF",  "0.99 fF",  "10.1 pF"),
}


def with_value(folder, key, value):
    """sky130A design file with one value replaced."""
    written = f'"{value}"' if design.KEYS[key] else str(value)
    text    = (ROOT / "designs" / "sky130A.toml").read_text()
    text, replaced = re.subn(rf"(?m)^{key}\s*=.*$", f"{key} = {written}", text)
    assert replaced == 1
    path = folder / "design.toml"
    path.write_text(text)
    return path


def load_with(source, folder, key, value):
    if source == "file":
        return design.load("sky130A", with_value(folder, key, value))
    return design.load("sky130A", overrides=[f"{key}={value}"])

# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

def test_sky130_design():
    block = design.load("sky130A")
    assert block.kit == "sky130A"
    assert block.supply == pytest.approx(1.80)
    assert block.target_output == pytest.approx(5.00)
    assert block.pump_capacitance == pytest.approx(6.0e-12)
    assert block.clock_frequency == pytest.approx(10e6)
    assert block.load_current == pytest.approx(10e-6)
    assert block.load_capacitance == pytest.approx(20e-12)
    assert block.reservoir == pytest.approx(60e-12)
    assert (block.stages, block.slices, block.trim_width) == (3, 2, 5)
    assert block.boost_ratio == pytest.approx(0.70)
    assert (block.body_width_n, block.body_width_p) == pytest.approx((3.36e-6, 3.36e-6))
    assert (block.aux_width_n, block.aux_width_p) == pytest.approx((1.68e-6, 2.40e-6))
    assert block.clock_edge == pytest.approx(3e-9)


def test_sg13g2_design():
    block = design.load("ihp-sg13g2")
    assert block.kit == "ihp-sg13g2"
    assert block.supply == pytest.approx(1.20)
    assert block.target_output == pytest.approx(3.60)
    assert block.pump_capacitance == pytest.approx(4.8e-12)
    assert block.reservoir == pytest.approx(60e-12)
    assert (block.stages, block.slices) == (4, 1)
    assert (block.body_width_n, block.body_width_p) == pytest.approx((2.40e-6, 3.36e-6))
    assert (block.aux_width_n, block.aux_width_p) == pytest.approx((1.68e-6, 4.20e-6))


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_shipped_designs_load(kit):
    assert design.load(kit).kit == kit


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


def test_latin1_file_names_byte_and_line():
    with pytest.raises(design.DesignError, match=r"latin1\.toml: not UTF-8 text, byte 0xb1 on line 11"):
        design.load("sky130A", CASES / "latin1.toml")


def test_deep_nesting_is_invalid_toml(tmp_path):
    path = tmp_path / "nested.toml"
    path.write_text('kit = "sky130A"\nstages = ' + "[" * 100000 + "\n")
    with pytest.raises(design.DesignError, match=r"nested\.toml: not a valid TOML file"):
        design.load("sky130A", path)


def test_long_integer_is_invalid_toml(tmp_path):
    path = with_value(tmp_path, "stages", "1" + "0" * 5000)
    with pytest.raises(design.DesignError, match=r"design\.toml: not a valid TOML file"):
        design.load("sky130A", path)

# ---------------------------------------------------------------------------
# Ranges
# ---------------------------------------------------------------------------

def test_ranges_match_the_keys():
    assert list(ENDS) == list(design.KEYS)
    assert {key: ends[:2] for key, ends in ENDS.items()} == design.RANGES


@pytest.mark.parametrize("source", ["file", "override"])
@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("key", ENDS)
def test_range_end_passes(tmp_path, key, side, source):
    low, high, _, _ = ENDS[key]
    value = low if side == "low" else high
    expected = design.parse(key, value, from_text=True)
    assert getattr(load_with(source, tmp_path, key, value), key) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["pump_capacitance=100 fF", "load_current=1000 uA", "clock_frequency=0.1 GHz",
                                  "reservoir=1000 pF", "supply=2000 mV"])
def test_range_end_in_other_prefix_passes(text):
    design.load("sky130A", overrides=[text])


@pytest.mark.parametrize("source", ["file", "override"])
@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("key", ENDS)
def test_past_range_end_fails(tmp_path, key, side, source):
    low, high, below, above = ENDS[key]
    value   = below if side == "below" else above
    message = rf"{key}: '?{re.escape(str(value))}'? is outside the range {re.escape(f'{low} to {high}')}$"
    with pytest.raises(design.DesignError, match=message):
        load_with(source, tmp_path, key, value)


@pytest.mark.parametrize("source", ["file", "override"])
@pytest.mark.parametrize("key, value", [
    ("supply",           "1e300 V"),
    ("supply",           "1e400 V"),
    ("supply",           "0 V"),
    ("supply",           "-1.8 V"),
    ("stages",           99999999999999999999999),
    ("stages",           -4),
    ("clock_frequency",  "1e-300 Hz"),
    ("trim_width",       100000000000000000000),
    ("pump_capacitance", "1 uF"),
])
def test_absurd_value_outside_range(tmp_path, key, value, source):
    with pytest.raises(design.DesignError, match=rf"{key}: .* is outside the range "):
        load_with(source, tmp_path, key, value)


def test_long_count_is_shortened():
    with pytest.raises(design.DesignError, match=r"stages: '1000.*\.\.\. is outside the range 1 to 16$") as caught:
        design.load("sky130A", overrides=["stages=1" + "0" * 5000])
    assert len(str(caught.value)) < 200


def test_output_must_exceed_supply():
    message = r"target_output: 2 V from override 'target_output=2.0 V' must exceed the supply of 2 V"
    with pytest.raises(design.DesignError, match=message):
        design.load("sky130A", overrides=["supply=2.0 V", "target_output=2.0 V"])

@pytest.mark.parametrize("value, message", [
    ('"0.7"',  r"boost_ratio: '0\.7' must be a plain number written without quotes"),
    ("nan",    r"boost_ratio: nan is outside the range 0\.5 to 0\.95"),
    ("inf",    r"boost_ratio: inf is outside the range 0\.5 to 0\.95"),
    ("true",   r"boost_ratio: True must be a plain number"),
])
def test_bad_ratio_in_file(tmp_path, value, message):
    text = (ROOT / "designs" / "sky130A.toml").read_text()
    text = re.sub(r"(?m)^boost_ratio\s*=.*$", f"boost_ratio = {value}", text)
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.load("sky130A", path)


def test_ratio_override_reads_a_number():
    assert design.load("sky130A", overrides=["boost_ratio = 0.7"]).boost_ratio == pytest.approx(0.7)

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
    ("stages=4.5",                  "stages"),
    ("slices=0",                    "slices"),
    ("supply=1.8",                  "supply"),
    ("supply=1.8 A",                "supply"),
    ("pump_capacitance=2.4 \u00b5F", "pump_capacitance"),
    ("reservoir=-40 pF",            "reservoir"),
    ("phases=4",                    "phases"),
    ("trim_width",                  "trim_width"),
    ("boost_ratio=0.7x",            "boost_ratio"),
    ("boost_ratio=nan",             "boost_ratio"),
    ("boost_ratio=",                "boost_ratio"),
    ("body_width_n=2",              "body_width_n"),
    ("clock_edge=1 nV",             "clock_edge"),
])
def test_bad_override_names_key(text, key):
    with pytest.raises(design.DesignError, match=key):
        design.load("sky130A", overrides=[text])
