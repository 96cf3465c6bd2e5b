# ---------------------------------------------------------------------------
# test_kits.py: kit selection and SG13G2 netlist cards
# ---------------------------------------------------------------------------

import pytest

from hodder_lift import kits
from hodder_lift.kits import sg13g2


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
