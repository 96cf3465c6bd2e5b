# ---------------------------------------------------------------------------
# test_divider_ratio.py: hand tap ratio against the extracted ladder
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT
from hodder_lift import design, kits
from hodder_lift.characterise import divider

KITS   = ("sky130A", "ihp-sg13g2")
CONFIG = {"sky130A": "signoff/hvgen_sky130.toml", "ihp-sg13g2": "signoff/hvgen_sg13g2.toml"}
TAPS   = 32
MIDDLE = 16


@pytest.fixture(scope="module", params=KITS)
def extracted(request, tmp_path_factory):
    kit  = request.param
    root = tmp_path_factory.mktemp(f"ratio_{kit}")
    subprocess.run([sys.executable, "-m", "hodder_lift", "build", "--kit", kit, "--out", str(root / "built")],
                   cwd=ROOT, check=True, capture_output=True, timeout=900)
    subprocess.run(["signoff", "extract", CONFIG[kit], "-D", f"build={root / 'built'}", "--out",
                    str(root / "work"), "--to", str(root / "extracted"), "divider"],
                   cwd=ROOT, check=True, capture_output=True, timeout=900)
    return kit, root / "extracted" / "divider.spice"


@pytest.fixture(scope="module")
def ratios(extracted):
    kit_name, netlist = extracted
    kit    = kits.load(kit_name)
    ladder = divider.ladder(netlist.read_text(), kit, TAPS)
    block  = design.load(kit_name)
    found  = divider.extracted_ratio(netlist, kit_name, "typical", MIDDLE, TAPS, block.target_output)
    return ladder, found


# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

def test_hand_ratio_meets_the_extracted_one(ratios):
    ladder, found = ratios
    assert divider.agrees(ladder.ratio(MIDDLE), found)


def test_sections_swapped_fail(ratios):
    ladder, found = ratios
    swapped = (ladder.total - ladder.below(MIDDLE)) / ladder.total
    assert not divider.agrees(swapped, found)


def test_tap_section_counted_twice_fails(ratios):
    ladder, found = ratios
    twice = (ladder.below(MIDDLE) + sum(ladder.steps[MIDDLE:])) / (ladder.total + sum(ladder.steps))
    assert not divider.agrees(twice, found)


def test_segment_counts_of_the_drawing(extracted):
    kit_name, netlist = extracted
    ladder = divider.ladder(netlist.read_text(), kits.load(kit_name), TAPS)
    assert ladder.counts["bottom"] == 39
    assert ladder.counts["parallel"] == [6] * (TAPS - 1)
    assert ladder.counts["top"] == {"sky130A": 129, "ihp-sg13g2": 205}[kit_name]


# ---------------------------------------------------------------------------
# Limits and inputs
# ---------------------------------------------------------------------------

def test_tolerance_edges():
    assert divider.agrees(1.0099, 1.0)
    assert not divider.agrees(1.0101, 1.0)
    assert divider.agrees(0.9901, 1.0)
    assert not divider.agrees(0.9899, 1.0)


def test_no_extracted_ratio_fails():
    with pytest.raises(divider.LadderError, match="no extracted ratio"):
        divider.agrees(0.24, 0.0)


CARD = "X{0} {1} {2} VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.945"


def chain(nodes, first):
    return "\n".join(CARD.format(first + index, a, b) for index, (a, b) in enumerate(zip(nodes, nodes[1:])))


def small_ladder():
    """VSS, two taps t1 (lower) and t0, VOUT; two units in parallel between the taps."""
    lines = [chain(["VSS", "n1", "t1"], 0), CARD.format(10, "t1", "t0"), CARD.format(11, "t0", "t1"),
             chain(["t0", "n2", "n3", "VOUT"], 20), CARD.format(30, "VSS", "VSS")]
    return "\n".join(lines) + "\n"


def test_small_ladder_by_hand():
    kit = kits.load("sky130A")
    ladder = divider.ladder(small_ladder(), kit, 2)
    assert ladder.counts == {"bottom": 2, "parallel": [2], "top": 3}
    assert ladder.ratio(1) == pytest.approx(2 / 5.5)
    assert ladder.ratio(0) == pytest.approx(2.5 / 5.5)


@pytest.mark.parametrize("text, message", [
    ("",                                                   "no sky130_fd_pr__res_xhigh_po_0p35 resistor"),
    ("* only a comment\nC1 a b 1f\n",                      "no sky130_fd_pr__res_xhigh_po_0p35 resistor"),
    ("X1 a sky130_fd_pr__res_xhigh_po_0p35 l=3.945\n",     "without two terminals"),
    ("X1 VSS t1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=1\n", "without a length"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(divider.LadderError, match=message):
        divider.ladder(text, kits.load("sky130A"), 2)


def test_broken_chain_fails():
    text = small_ladder().replace(" n2 n3 ", " n2 nx ")
    with pytest.raises(divider.LadderError, match="joins 0 segments"):
        divider.ladder(text, kits.load("sky130A"), 2)


def test_missing_step_fails():
    text = "\n".join(line for line in small_ladder().splitlines() if not line.startswith(("X10", "X11")))
    with pytest.raises(divider.LadderError):
        divider.ladder(text, kits.load("sky130A"), 2)


def test_stray_segment_fails():
    text = small_ladder() + CARD.format(30, "q1", "q2") + "\n"
    with pytest.raises(divider.LadderError, match="outside the ladder"):
        divider.ladder(text, kits.load("sky130A"), 2)
