# ---------------------------------------------------------------------------
# test_kits.py: kit selection and SG13G2 cards and traps
# ---------------------------------------------------------------------------

import pytest

from hodder_lift import design, kits, sizing
from hodder_lift.kits import sg13g2
from hodder_lift.layout import pcells
from hodder_lift.layout.draw import Drawing


def test_kit_names():
    assert kits.KITS == ("sky130A", "ihp-sg13g2")
    assert kits.load("ihp-sg13g2") is sg13g2
    with pytest.raises(kits.KitError, match="sky130A and ihp-sg13g2"):
        kits.load("nokit")


def test_sg13g2_cards():
    assert sg13g2.mos_card("M1", "nfet_hv", "d", "g", "s", "b", 2.0, 0.45) == \
        "XM1 d g s b sg13_hv_nmos w=2.000u l=0.450u ng=1 m=1"
    assert sg13g2.mim_card("C1", "top", "bottom", 10.0, 12.5) == \
        "XC1 top bottom cap_cmim w=10.000u l=12.500u m=1"


def test_sg13g2_mim_capacitance():
    # 1.5 fF/um2 over 100 um2 plus 40 aF/um over 40 um of edge
    assert sg13g2.mim_capacitance(10.0, 10.0) == pytest.approx(151.6e-15)


# ---------------------------------------------------------------------------
# SG13G2 PCell traps
# ---------------------------------------------------------------------------

# The kit's PCells draw a finger under 0.3 um, or one off the 10 nm grid,
# without contacts, and KLayout goes on; the kit module refuses both before
# the PCell is called, so these run outside KLayout.

@pytest.mark.parametrize("width, length, message", [
    (0.29,  0.45, "below the kit minimum"),
    (0.30,  0.44, "below the kit minimum"),
    (0.305, 0.45, "off the 0.01 um grid"),
    (1.685, 0.45, "off the 0.01 um grid"),
    (0.30,  0.455, "off the 0.01 um grid"),
])
def test_sg13g2_finger_refused(width, length, message):
    drawing = Drawing(sg13g2, "case")
    with pytest.raises(ValueError, match=message):
        sg13g2.mosfet(drawing, "case_n1", "n", width, length)


@pytest.mark.parametrize("side, message", [(1.13, "below the kit minimum"), (2.005, "off the 0.01 um grid")])
def test_sg13g2_mim_refused(side, message):
    drawing = Drawing(sg13g2, "case")
    with pytest.raises(ValueError, match=message):
        sg13g2.mim(drawing, drawing.top, 0, 0, side, side)


def test_pcell_outside_klayout_fails():
    drawing = Drawing(sg13g2, "case")
    with pytest.raises(pcells.PCellError, match="SG13_dev is not loaded"):
        sg13g2.mosfet(drawing, "case_n1", "n", 0.30, 0.45)


@pytest.mark.parametrize("key, end", [(key, end) for key, ends in design.RANGES.items() for end in ends])
def test_sg13g2_sizes_on_the_pcell_grid(key, end):
    block = design.load("ihp-sg13g2", overrides=[f"{key}={end}"])
    grid  = sg13g2.RULES["device_grid"]
    for polarity in ("n", "p"):
        sizes = sizing.stage(block, sg13g2, polarity)
        for width in (sizes.transfer_w, sizes.aux_w, sizes.body_w, sizes.length, sizes.boost_side):
            assert abs(round(width / grid) * grid - width) < 1e-9, f"{polarity}: {width} um off the grid"
