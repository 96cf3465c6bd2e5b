# ---------------------------------------------------------------------------
# test_resistor.py: resistor value, length, card and cell on both kits
# ---------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from hodder_lift import design, kits, sizing
from hodder_lift.cells import resistor
from hodder_lift.layout.draw import Drawing

KITS = ("sky130A", "ihp-sg13g2")

MODELS = {"sky130A": "sky130_fd_pr__res_xhigh_po_0p35", "ihp-sg13g2": "rhigh"}
CARD   = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\bl=([0-9.]+)u?\b", re.MULTILINE)

# Pin of each port: label layer and the edge its metal reaches
PINS = {"A": ("met2", "bottom"), "B": ("met2", "top"), "VSS": ("met1", "left")}


def square(kit):
    """Value of one square more body at the shortest length."""
    facts = kit.RESISTOR
    least = max(facts["width"], facts["shortest"])
    return kit.res_value(least + facts["width"]) - kit.res_value(least)


# ---------------------------------------------------------------------------
# Value and length
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("share", [0.0, 0.01, 0.3, 1.0])
def test_value_to_length_and_back(kit_name, share):
    kit    = kits.load(kit_name)
    facts  = kit.RESISTOR
    least  = max(facts["width"], facts["shortest"])
    value  = kit.res_value(least) + share * (kit.res_value(facts["longest"]) - kit.res_value(least))
    length = kit.res_length(value)
    assert abs(length / facts["grid"] - round(length / facts["grid"])) < 1e-6
    step = kit.res_value(length + facts["grid"]) - kit.res_value(length)
    assert abs(kit.res_value(length) - value) <= step / 2 + 1e-6


@pytest.mark.parametrize("kit_name", KITS)
def test_length_to_value_and_back(kit_name):
    kit   = kits.load(kit_name)
    least = max(kit.RESISTOR["width"], kit.RESISTOR["shortest"])
    for length in (least, 3.945, 10.0, kit.RESISTOR["longest"]):
        length = round(round(length / kit.RESISTOR["grid"]) * kit.RESISTOR["grid"], 3)
        assert kit.res_length(kit.res_value(length)) == pytest.approx(length, abs=1e-9)


def test_sky130_value_follows_the_model():
    # ngspice .op of sky130_fd_pr__res_xhigh_po_0p35 l=3.945 through tt at 27 C: 28885.1 ohm
    assert kits.load("sky130A").res_value(3.945) == pytest.approx(28885.1, rel=1e-4)


@pytest.mark.parametrize("kit_name", KITS)
def test_one_square_under_the_least_refused(kit_name):
    kit   = kits.load(kit_name)
    least = kit.res_value(max(kit.RESISTOR["width"], kit.RESISTOR["shortest"]))
    with pytest.raises(ValueError, match="below"):
        kit.res_length(least - square(kit))


@pytest.mark.parametrize("kit_name", KITS)
def test_past_the_longest_refused(kit_name):
    kit = kits.load(kit_name)
    with pytest.raises(ValueError, match="past the longest"):
        kit.res_length(kit.res_value(kit.RESISTOR["longest"] + kit.RESISTOR["grid"]))


@pytest.mark.parametrize("length, message", [(0.495, "outside"), (100.005, "outside"), (3.947, "off the")])
def test_sky130_drawn_length_refused(length, message):
    kit = kits.load("sky130A")
    with pytest.raises(ValueError, match=message):
        kit.resistor(Drawing(kit, "top"), "r1", length)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_card_names_the_model_and_length(kit_name):
    kit  = kits.load(kit_name)
    card = kit.res_card("R7", "TOP", "TAP", "VSS", 3.945)
    assert CARD.match(card).groups() == ("R7", "TOP", "TAP", "VSS", MODELS[kit_name], "3.945")


@pytest.mark.parametrize("kit_name", KITS)
def test_cell_defaults_to_the_divider_unit(kit_name):
    kit   = kits.load(kit_name)
    block = design.load(kit_name)
    text  = resistor.netlist(block, kit)
    assert re.search(r"^\.subckt resistor A B VSS$", text, re.MULTILINE)
    cards = CARD.findall(text)
    assert len(cards) == 1
    assert cards[0][1:5] == ("A", "B", "VSS", MODELS[kit_name])
    assert float(cards[0][5]) == kit.res_length(sizing.divider(block).unit)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("view", ["netlist", "layout"])
def test_impossible_value_refused(kit_name, view):
    kit = kits.load(kit_name)
    with pytest.raises(ValueError):
        getattr(resistor, view)(design.load(kit_name), kit, value=10.0)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def pin_edges(layout, kit):
    """Edge of the boundary that each port's labelled metal reaches."""
    top      = layout.top_cells()[0]
    boundary = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["boundary"]))).bbox()
    edges = {}
    for port, (metal, _) in PINS.items():
        labels = [shape.text for shape in top.shapes(layout.find_layer(*kit.LABELS[metal])).each()
                  if shape.is_text() and shape.text.string == port]
        assert len(labels) == 1, f"{port}: {len(labels)} labels on {metal}"
        point  = db.Box(labels[0].trans.disp - db.Vector(1, 1), labels[0].trans.disp + db.Vector(1, 1))
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[metal]))).merged()
        hits   = [polygon.bbox() for polygon in region.each() if polygon.touches(point)]
        assert len(hits) == 1
        box = hits[0]
        edges[port] = [side for side, reached in (("bottom", box.bottom == boundary.bottom),
                                                  ("top", box.top == boundary.top),
                                                  ("left", box.left == boundary.left),
                                                  ("right", box.right == boundary.right)) if reached]
    return edges


@pytest.fixture(scope="module")
def layout_sg13g2(built_sg13g2):
    layout = db.Layout()
    layout.read(str(built_sg13g2 / "resistor.gds"))
    return layout


def sky130_layout():
    kit = kits.load("sky130A")
    return resistor.layout(design.load("sky130A"), kit), kit


def test_sky130_pins_on_edges():
    layout, kit = sky130_layout()
    assert pin_edges(layout, kit) == {port: [edge] for port, (_, edge) in PINS.items()}


def test_sg13g2_pins_on_edges(layout_sg13g2):
    kit = kits.load("ihp-sg13g2")
    assert pin_edges(layout_sg13g2, kit) == {port: [edge] for port, (_, edge) in PINS.items()}


def test_sky130_body_is_the_card_length():
    layout, kit = sky130_layout()
    top  = layout.top_cells()[0]
    body = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["polyres"]))).bbox()
    length = kit.res_length(sizing.divider(design.load("sky130A")).unit)
    assert (body.width(), body.height()) == (350, round(1000 * length))
