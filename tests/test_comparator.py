# ---------------------------------------------------------------------------
# test_comparator.py: comparator netlist and its hand checks
# ---------------------------------------------------------------------------

import math
import types

import pytest

from hodder_lift import design, kits
from hodder_lift.cells import cc_pair, comparator
from hodder_lift.characterise import comparator as study
from hodder_lift.characterise import ngspice

KITS = ("sky130A", "ihp-sg13g2")


def cards(kit_name):
    kit  = kits.load(kit_name)
    text = comparator.netlist(design.load(kit_name), kit)
    return kit, [line.split() for line in text.splitlines() if line.startswith("X")]


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_ports_pair_and_bodies(kit_name):
    kit, found = cards(kit_name)
    text = comparator.netlist(design.load(kit_name), kit)
    assert f".subckt comparator {' '.join(comparator.PORTS)}" in text
    assert ["XPAIR", "CA", "CB", "TAP", "VREF", "TAIL", "VSS", "cc_pair"] in found
    bodies = {model: polarity for polarity, model in kit.CORE_DEVICES.items()}
    for words in found:
        assert all(word.lower() == "m=1" for word in words if word.lower().startswith("m="))
        if words[5] in bodies:
            assert words[4] == ("VSS" if bodies[words[5]] == "n" else "VDD"), words


@pytest.mark.parametrize("kit_name", KITS)
def test_loads_are_equal_chains(kit_name):
    kit, found = cards(kit_name)
    sizes = comparator.SIZES[kit_name]
    for side, output in (("A", "DA"), ("B", "DB")):
        chain = [words for words in found if words[0].startswith(f"XR{side}")]
        assert len(chain) == sizes.segments
        assert chain[0][1] == "VDD" and chain[-1][2] == output
        assert all(chain[index][2] == chain[index + 1][1] for index in range(len(chain) - 1))
    lengths = {words[-1] for words in found if words[0].startswith("XR")}
    assert len(lengths) == 1


@pytest.mark.parametrize("kit_name", KITS)
def test_mirror_and_sides_match(kit_name):
    kit, found = cards(kit_name)
    by_name = {words[0]: words for words in found}
    tails = [words for words in found if words[0].startswith("XMT")]
    assert len(tails) == comparator.TAIL_RATIO
    assert all(words[2] == "IBIAS" and words[5:] == by_name["XMB"][5:] for words in tails)
    for left, right in (("XMKA", "XMKB"), ("XMHA", "XMHB"), ("XMLA", "XMLB"), ("XMRA", "XMRB"),
                        ("XMPA", "XMPB"), ("XMNA", "XMNB"), ("XMIA", "XMIB"), ("XMBAN", "XMBBN")):
        assert by_name[left][5:] == by_name[right][5:]


# ---------------------------------------------------------------------------
# Agreement rules
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("hand, simulated, agreed", [
    (10.0, 11.9, True), (10.0, 12.1, False), (10.0, 8.1, True), (10.0, 7.9, False),
    (12.1, 10.0, True), (5.0, 10.0, False), (10.0, 5.0, False)])
def test_gain_agreement_edges(hand, simulated, agreed):
    assert study.agrees(hand, simulated, study.GAIN_TOLERANCE) is agreed


@pytest.mark.parametrize("hand, simulated, agreed", [
    (2.0, 2.98, True), (2.0, 3.02, False), (2.98, 2.0, True), (3.02, 2.0, False)])
def test_sigma_factor_edges(hand, simulated, agreed):
    assert study.within_factor(hand, simulated, study.SIGMA_FACTOR) is agreed


@pytest.mark.parametrize("hand, simulated", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_meaningless_figures_fail(hand, simulated):
    with pytest.raises(study.ComparatorError):
        study.agrees(hand, simulated, 0.2)
    with pytest.raises(study.ComparatorError):
        study.within_factor(hand, simulated, 1.5)


def test_operating_point_without_a_value_fails():
    values = {"gm": 1e-5, "gds": 1e-8, "gmk": 1e-5, "gdsk": 0.0, "load": 5e5, "simulated": 5.0}
    with pytest.raises(study.ComparatorError, match="gdsk"):
        study.hand_gain(values)


def test_hand_gain_by_hand():
    values = {"gm": 10e-6, "gds": 1e-8, "gmk": 10e-6, "gdsk": 1e-8, "load": 500e3, "simulated": 5.0}
    found = study.hand_gain(values)
    cascode = (1 + 1000) / 1e-8 + 1e8
    assert found.cascode_out == pytest.approx(cascode)
    assert found.hand == pytest.approx(10e-6 / (1 / 500e3 + 1 / cascode))


# ---------------------------------------------------------------------------
# Gain from the operating point
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module", params=KITS)
def gain(request):
    return request.param, study.gain(request.param)


def test_hand_gain_meets_the_simulated_one(gain):
    kit_name, found = gain
    assert 3 < found.simulated < 10
    assert study.agrees(found.hand, found.simulated, study.GAIN_TOLERANCE), found


def test_a_gain_off_by_two_fails(gain):
    kit_name, found = gain
    assert not study.agrees(2 * found.hand, found.simulated, study.GAIN_TOLERANCE)
    assert not study.agrees(found.hand / 2, found.simulated, study.GAIN_TOLERANCE)


def test_load_is_the_drawn_resistance(gain):
    kit_name, found = gain
    assert found.load == pytest.approx(comparator.SIZES[kit_name].load, rel=0.05)


# ---------------------------------------------------------------------------
# Offset against the kit's matching data
# ---------------------------------------------------------------------------

def test_matching_constants_from_the_kit():
    assert study.matching(kits.load("sky130A"), "n") == pytest.approx(3.356e-3)
    assert study.matching(kits.load("ihp-sg13g2"), "n") == pytest.approx(3.9e-3)


def test_pelgrom_figure_by_hand():
    sizes = cc_pair.SIZES["sky130A"]
    area = sizes.width * sizes.length * sizes.fingers
    assert study.pelgrom("sky130A") == pytest.approx(3.356e-3 * math.sqrt(2 / area))


def fake_kit(tmp_path, monkeypatch, text):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "nokit").mkdir()
    if text is not None:
        (tmp_path / "nokit" / "match.lib").write_text(text)
    return types.SimpleNamespace(NAME="nokit", MATCHING={"n": ("match.lib", "vt_mm")})


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"), ("* nothing here\n", "0 values"),
    (".param vt_mm = 0.003\n.param vt_mm = 0.004\n", "2 values")])
def test_missing_or_garbled_matching_data_fails(tmp_path, monkeypatch, text, message):
    kit = fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(study.ComparatorError, match=message):
        study.matching(kit, "n")
    with pytest.raises(study.ComparatorError, match="polarity"):
        study.matching(kit, "p")


@pytest.mark.parametrize("kit_name", KITS)
def test_offset_sigma_meets_the_pelgrom_figure(kit_name):
    drawn = study.offsets(kit_name, study.SAMPLES, workers=2)
    assert len(drawn) == study.SAMPLES
    assert study.within_factor(study.pelgrom(kit_name), study.sigma(drawn), study.SIGMA_FACTOR)


def test_one_sample_gives_no_sigma():
    with pytest.raises(study.ComparatorError):
        study.sigma([1e-3])
