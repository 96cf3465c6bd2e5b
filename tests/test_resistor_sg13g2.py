# ---------------------------------------------------------------------------
# test_resistor_sg13g2.py: SG13G2 rhigh value, length, card and cell
# ---------------------------------------------------------------------------

import json
import shutil
import subprocess
import textwrap
from pathlib import Path

import pytest

from hodder_lift import kits
from hodder_lift.layout import pcells
from hodder_lift.layout.draw import Drawing

ROOT = Path(__file__).resolve().parent.parent
KIT  = kits.load("ihp-sg13g2")

# one square of the fixed width, and the longest body
SQUARE  = KIT.res_value(KIT.RESISTOR["width"])
LONGEST = KIT.res_value(KIT.RESISTOR["longest"])


# ---------------------------------------------------------------------------
# Value and length
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", [SQUARE, 14448.0, 100e3, LONGEST])
def test_value_to_length_and_back(value):
    length = KIT.res_length(value)
    steps  = length / KIT.RESISTOR["grid"]
    assert abs(steps - round(steps)) < 1e-6
    step = KIT.res_value(length + KIT.RESISTOR["grid"]) - KIT.res_value(length)
    assert abs(KIT.res_value(length) - value) <= step / 2 + 1e-9


def test_value_follows_the_model():
    # 10 um of 1 um rhigh in ngspice through res_typ: 14942.6 ohm
    assert KIT.res_value(10.0) == pytest.approx(14942.6, abs=0.1)


def test_under_one_square_refused():
    with pytest.raises(ValueError, match="below one square"):
        KIT.res_length(SQUARE - 1.0)


def test_past_longest_refused():
    step = KIT.res_value(KIT.RESISTOR["grid"] * 2) - KIT.res_value(KIT.RESISTOR["grid"])
    with pytest.raises(ValueError, match="past the longest"):
        KIT.res_length(LONGEST + step)


@pytest.mark.parametrize("length", [0.0, -1.0])
def test_no_length_refused(length):
    with pytest.raises(ValueError, match="not positive"):
        KIT.res_value(length)


def test_card_text():
    card = KIT.res_card("R3", "TOP", "TAP", "VSS", 9.665)
    assert card == "XR3 TOP TAP VSS rhigh w=1.000u l=9.665u b=0"


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length, message", [(100.005, "outside"), (0.95, "outside"), (9.662, "off the")])
def test_drawn_length_refused(length, message):
    drawing = Drawing(KIT, "top")
    with pytest.raises(ValueError, match=message):
        KIT.resistor(drawing, "r1", length)


DRAW = textwrap.dedent("""
    import json, sys
    sys.path.insert(0, root)
    from hodder_lift import kits
    from hodder_lift.layout.draw import Drawing
    kit = kits.load("ihp-sg13g2")
    drawing = Drawing(kit, "top")
    device = kit.resistor(drawing, "r1", 9.665)
    boxes = {key: [getattr(device, key).x1, getattr(device, key).y1, getattr(device, key).x2, getattr(device, key).y2]
             for key in ("body", "a", "b")}
    boxes["cell"] = device.cell.name
    with open(out, "w") as handle:
        json.dump(boxes, handle)
""")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    program = shutil.which("klayout")
    assert program is not None, "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("resistor_sg13g2")
    (folder / "draw.py").write_text(DRAW)
    environment = pcells.host_environment(KIT, folder)
    subprocess.run([program, "-zz", "-r", str(folder / "draw.py"), "-rd", f"root={ROOT}",
                    "-rd", f"out={folder / 'boxes.json'}"],
                   env=environment, capture_output=True, text=True, timeout=300, check=True)
    return json.loads((folder / "boxes.json").read_text())


def test_cell_is_one_vertical_body(drawn):
    x1, y1, x2, y2 = drawn["body"]
    assert drawn["cell"] == "r1"
    assert (x2 - x1, y2 - y1) == (1000, 9665)


def test_pads_below_and_above(drawn):
    body, a, b = drawn["body"], drawn["a"], drawn["b"]
    assert a[3] < body[1] and b[1] > body[3]
    for pad in (a, b):
        assert pad[3] - pad[1] >= 300
        assert pad[0] < (body[0] + body[2]) // 2 < pad[2]
