# ---------------------------------------------------------------------------
# test_sense_decks.py: decks of the sense path benches
# ---------------------------------------------------------------------------

import re

import pytest

from benches import sense
from hodder_lift import design

KITS = ("sky130A", "ihp-sg13g2")


@pytest.fixture(params=KITS)
def block(request):
    return design.load(request.param)


def test_every_code_once_with_its_bits(block):
    deck  = sense.trim_deck(block)
    codes = [int(found) for found in re.findall(r"trim code (\d+) setpoint", deck)]
    assert codes == list(range(32))

    # code 11 sets bits 0, 1 and 3
    block_11 = deck.split("trim code 10 setpoint")[1].split("trim code 11 unsolved")[0]
    assert "alter VT0 dc = $high" in block_11 and "alter VT1 dc = $high" in block_11
    assert "alter VT2 dc = 0" in block_11 and "alter VT3 dc = $high" in block_11
    assert "alter VT4 dc = 0" in block_11


def test_trim_levels_and_reference(block):
    deck = sense.trim_deck(block)
    low, high = 0.9 * block.target_output, 1.1 * block.target_output
    assert f"alter VOUT dc = {low:.6g}" in deck and f"alter VOUT dc = {high:.6g}" in deck
    assert f"({block.reference:g} - tap_low)" in deck
    assert deck.count("unsolved") == 32
    assert "reset" not in deck and "alterparam" not in deck


def test_set_point_by_hand():
    """The deck's line through two points, for a ladder of ratio 0.24."""
    low, high, reference = 4.5, 5.5, 1.2
    tap_low, tap_high = 0.24 * low, 0.24 * high
    setpoint = low + (reference - tap_low) * (high - low) / (tap_high - tap_low)
    assert setpoint == pytest.approx(5.0)


def test_divider_step_at_the_middle_code(block):
    deck = sense.divider_deck(block)
    assert ".param b0=0 b1=0 b2=0 b3=0 b4=1" in deck
    assert f"{block.target_output + 0.1:g}" in deck
    top = 1.02 * block.target_output
    assert f"dc VOUT {top:.6g}" in deck
    assert "CIN tap 0 2e-14" in deck


def test_cells_and_options(block):
    for maker in (sense.trim_deck, sense.divider_deck, sense.ratio_deck):
        deck = maker(block)
        assert deck.startswith("* ")
        assert ".options noopiter" in deck
        assert re.search(r"^X1 vout 0 t0 .* t31 divider$", deck, re.MULTILINE)
        assert re.search(r"^X2 t0 .* t31 trimv0 trimv1 trimv2 trimv3 trimv4 tap vdd 0 tap_mux$", deck, re.MULTILINE)


def test_decks_written(tmp_path):
    assert sense.main(["--kit", "sky130A", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["divider.sp", "tap_ratio.sp", "trim.sp"]


def test_unknown_kit_fails(tmp_path, capsys):
    assert sense.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
