# ---------------------------------------------------------------------------
# test_comparator_layout.py: comparator pins, file size and mirror symmetry
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from hodder_lift import kits
from hodder_lift.cells import comparator
from hodder_lift.checks.filesize import LIMIT
from hodder_lift.layout import comparator as drawn

BUILT = {"sky130A": "built", "ihp-sg13g2": "built_sg13g2"}


def read(folder, kit_name):
    layout = db.Layout()
    layout.read(str(folder / "comparator.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["comparator"]
    return layout, layout.top_cells()[0], kits.load(kit_name)


def region(layout, top, kit, name):
    index = layout.find_layer(*kit.LAYERS[name])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def device_places(layout, top):
    """(cell name, flat placement, x of the placed cell's centre) of every MOSFET and load body."""
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(("comparator_n_", "comparator_p_")) or cell.name == "comparator_load":
            trans = (iterator.trans() * iterator.inst_trans()).s_trans()
            found.append((cell.name, trans, cell.bbox().transformed(trans).center().x))
        iterator.next()
    return found


# ---------------------------------------------------------------------------
# Built layouts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", sorted(BUILT))
def test_pins_on_metal_at_the_boundary(kit_name, request):
    layout, top, kit = read(request.getfixturevalue(BUILT[kit_name]), kit_name)
    edge = region(layout, top, kit, "boundary").bbox()
    labels = {}
    for metal, number in kit.LABELS.items():
        index = layout.find_layer(*number)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    assert sorted(labels) == sorted(comparator.PORTS)
    for port, found in labels.items():
        assert len(found) == 1, port
        metal, point = found[0]
        spot = db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))
        wire = region(layout, top, kit, metal).interacting(spot)
        assert not wire.is_empty(), f"{port} label on no {metal}"
        touches = db.Region(edge).edges().interacting(wire)
        assert not touches.is_empty(), f"{port}: its {metal} does not reach the boundary"

    # TAP and VREF leave through the bottom edge
    for port in ("TAP", "VREF"):
        assert labels[port][0][1].y < edge.bottom + 1000


@pytest.mark.parametrize("kit_name", sorted(BUILT))
def test_file_under_the_size_limit(kit_name, request):
    assert (request.getfixturevalue(BUILT[kit_name]) / "comparator.gds").stat().st_size < LIMIT


@pytest.mark.parametrize("kit_name", sorted(BUILT))
def test_devices_mirrored_about_the_axis(kit_name, request):
    layout, top, kit = read(request.getfixturevalue(BUILT[kit_name]), kit_name)
    edge = region(layout, top, kit, "boundary").bbox()
    assert edge.left + edge.right == 0
    places = device_places(layout, top)

    # MOSFETs: the B device is the A device's cell mirrored
    mosfets = [(name, trans, x) for name, trans, x in places if name != "comparator_load"]
    left    = [(name, trans) for name, trans, x in mosfets if x < 0]
    right   = {(name, str(trans)) for name, trans, x in mosfets if x > 0}
    assert len(left) >= 14
    for name, trans in left:
        assert (name, str(db.Trans.M90 * trans)) in right, f"{name} at {trans} has no mirror image"

    # load bodies: the same cell at mirrored centres, one row
    bodies = [(x, trans.disp.y) for name, trans, x in places if name == "comparator_load"]
    assert len(bodies) >= 8 and len({y for _, y in bodies}) == 1
    assert sorted(-x for x, _ in bodies) == sorted(x for x, _ in bodies)


# ---------------------------------------------------------------------------
# Floor plan on SKY130, drawn in this process
# ---------------------------------------------------------------------------

def test_loads_interleaved_and_mirrored():
    assert drawn.pattern(4) == "ABBABAAB"
    assert drawn.pattern(8) == "ABBAABBABAABBAAB"
    for segments in (4, 8):
        order = drawn.pattern(segments)
        positions = {side: sum(i for i, each in enumerate(order) if each == side) for side in "AB"}
        assert positions["A"] == positions["B"]
        assert order[::-1].translate(str.maketrans("AB", "BA")) == order


def test_partner_by_one_letter():
    names = ["MLA", "MLB", "MBAN", "MBBN", "MB", "MC1"]
    assert drawn.partner("MBAN", names) == "MBBN"
    assert drawn.partner("MLB", names) == "MLA"
    assert drawn.partner("MB", names) is None
    assert drawn.a_first("MLB", "MLA") == ("MLA", "MLB")
    with pytest.raises(ValueError, match="more than one mirror partner"):
        drawn.partner("MAB", ["MAB", "MBB", "MAA"])


def test_mirror_refuses_a_net_on_two_images():
    mirror = drawn.Mirror()
    mirror.join("OA", "OB", "first")
    with pytest.raises(ValueError, match="OA would mirror both OB and Q"):
        mirror.join("OA", "Q", "second")


def test_body_on_the_wrong_supply_refused():
    kit = kits.load("sky130A")
    card = kit.core_card("MX", "n", "D", "G", "S", "VDD", 1.0, 0.15)
    with pytest.raises(ValueError, match="body on VDD"):
        drawn.cards(card, kit)


def test_unknown_model_refused():
    with pytest.raises(ValueError, match="no layout for a nfet_unknown"):
        drawn.cards("XM1 D G S VSS nfet_unknown W=1 L=1", kits.load("sky130A"))
