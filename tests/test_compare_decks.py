# ---------------------------------------------------------------------------
# test_compare_decks.py: comparator bench decks and their searches
# ---------------------------------------------------------------------------

import re

import pytest

from benches import compare
from hodder_lift import design, kits
from hodder_lift.characterise import ngspice

from conftest import CASES

KITS = ("sky130A", "ihp-sg13g2")


@pytest.fixture(params=KITS)
def block(request):
    return design.load(request.param)


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def test_thevenin_resistance_by_hand():
    """Ladder units below and above the middle code's tap, in parallel."""
    sky130 = design.load("sky130A")
    below, above = 39 + 15 / 6, 129 + 16 / 6
    assert compare.thevenin(sky130) == pytest.approx(28873.9 * below * above / (below + above), rel=1e-4)
    assert 0.90e6 < compare.thevenin(sky130) < 0.92e6
    assert compare.thevenin(design.load("ihp-sg13g2")) == pytest.approx(0.4997e6, rel=1e-3)


def test_every_deck_instantiates_the_cell_by_its_ports(block):
    for maker in compare.DECKS.values():
        deck = maker(block)
        assert deck.startswith("* cmp_")
        assert "X1 tap vref sample ibias cmp vdd 0 comparator" in deck
        assert "VDD vdd 0 {supply}" in deck and ".param supply={vdd}" in deck
        assert ".include" not in deck and ".lib" not in deck
        assert "reset" not in deck.split()


def test_resolve_runs_and_senses(block):
    deck = compare.resolve_deck(block)
    low, high = block.reference - 0.5e-3, block.reference + 0.5e-3
    assert f"alter VTH dc = {low:.6g}" in deck and f"alter VTH dc = {high:.6g}" in deck
    assert f"alter VTH dc = {0:.6g}" in deck and f"alter VTH dc = {1.1 * block.reference:.6g}" in deck
    assert len(re.findall(r"^meas tran c\d+ find v\(cmp\)", deck, re.MULTILINE)) == 2 * 20 + 5 * 3
    assert f"CTH tap 0 {block.speedup_capacitance:g}" in deck


def test_delay_input_alternates_after_each_rise(block):
    deck  = compare.delay_deck(block)
    shape = re.search(r"VSHAPE shape 0 PWL\(([^)]*)\)", deck).group(1).split()
    levels = [float(value) for value in shape[1::2]]
    assert levels == [-1, -1, 1, 1, -1, -1, 1]
    times = [float(value) for value in shape[0::2]]
    assert times[1] == pytest.approx(compare.FIRST + compare.DELAY_SHIFT)
    assert "when share=0.5 rise=1 from=2.5e-07" in deck and "when share=0.5 fall=1 from=3.5e-07" in deck


# ---------------------------------------------------------------------------
# Searches run on a threshold model
# ---------------------------------------------------------------------------

def run_with_model(deck, offset, names):
    model = (CASES / "ideal_comparator.spice").read_text().replace("offset=0", f"offset={offset:g}")
    lines = deck.splitlines()
    text = "\n".join([lines[0], ".param vdd=1.8", model, *lines[1:]])
    return ngspice.run(text, names)


@pytest.mark.parametrize("offset", [7.31e-3, -3.2e-3, 0.0])
def test_offset_search_finds_a_known_threshold(offset):
    deck = compare.offset_deck(design.load("sky130A"))
    found = run_with_model(deck, offset, ("offset_mv",))["offset_mv"]
    assert found == pytest.approx(offset * 1e3, abs=0.2)


def test_offset_outside_the_bracket_prints_no_figure():
    deck = compare.offset_deck(design.load("sky130A"))
    with pytest.raises(ngspice.SimulationError, match="offset_mv"):
        run_with_model(deck, 60e-3, ("offset_mv",))


@pytest.mark.parametrize("offset, resolved", [(0.0, 1), (0.4e-3, 1), (0.6e-3, 0), (-0.6e-3, 0)])
def test_resolve_counts_a_wrong_side(offset, resolved):
    deck = compare.resolve_deck(design.load("sky130A"))
    values = run_with_model(deck, offset, ("resolve", "wrong"))
    assert values["resolve"] == resolved
    assert (values["wrong"] == 0) == bool(resolved)


def test_unknown_kit_is_refused(tmp_path):
    assert compare.main(["--kit", "nokit", "--out", str(tmp_path / "decks")]) == 1
    assert not (tmp_path / "decks").exists()
    with pytest.raises(kits.KitError):
        compare.decks("nokit")
