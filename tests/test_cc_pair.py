# ---------------------------------------------------------------------------
# test_cc_pair.py: matched pair cards, pins, rows, ring and mirrored wiring
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from hodder_lift import kits
from hodder_lift.cells import cc_pair
from hodder_lift.layout import pair
from hodder_lift.layout.draw import Box, Drawing

KITS = ("sky130A", "ihp-sg13g2")


# ---------------------------------------------------------------------------
# Reading the netlist
# ---------------------------------------------------------------------------

def cards(text):
    """(name, drain, gate, source, body, model, width) of every card."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.lower().split("=", 1) for word in words[6:])
            found.append((*words[:6], float(values["w"].rstrip("u"))))
    return found


def devices(found):
    """Cards of A, B and the dummies by their nets."""
    nets = {("D1", "G1", "S", "B"): "A", ("D2", "G2", "S", "B"): "B", ("B", "B", "B", "B"): "dummy"}
    grouped = {"A": [], "B": [], "dummy": []}
    for card in found:
        grouped[nets[card[1:5]]].append(card)
    return grouped


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_cards_of_the_library_cell(kit_name):
    kit   = kits.load(kit_name)
    text  = cc_pair.netlist(None, kit)
    sizes = cc_pair.SIZES[kit_name]
    assert ".subckt cc_pair D1 D2 G1 G2 S B" in text
    found = cards(text)
    assert {card[5] for card in found} == {kit.CORE_DEVICES["n"]}
    grouped = devices(found)
    assert len(grouped["A"]) == len(grouped["B"]) == 4
    assert len(grouped["dummy"]) == 4
    assert sum(card[6] for card in grouped["A"]) == pytest.approx(4 * sizes.width)
    assert sum(card[6] for card in grouped["B"]) == pytest.approx(4 * sizes.width)
    assert not any(word.lower().startswith("m=") for line in text.splitlines() for word in line.split())


def test_library_sizes():
    assert sorted(cc_pair.SIZES) == sorted(KITS)
    for sizes in cc_pair.SIZES.values():
        assert sizes == ("n", 1.00, 1.00, 4)


@pytest.mark.parametrize("fingers, rows", [(2, 1), (4, 2), (6, 2), (8, 2)])
def test_cards_follow_the_finger_count(fingers, rows):
    sizes = pair.Sizes("p", 0.84, 0.5, fingers)
    grouped = devices(cards("\n".join(pair.cards(kits.load("sky130A"), sizes))))
    assert len(grouped["A"]) == len(grouped["B"]) == fingers
    assert len(grouped["dummy"]) == 2 * rows
    assert sum(card[6] for card in grouped["A"]) == pytest.approx(fingers * 0.84)


def test_cards_on_parent_nets():
    nets = {"D1": "OUTN", "D2": "OUTP", "G1": "INP", "G2": "INN", "S": "TAIL", "B": "VSS"}
    found = pair.cards(kits.load("sky130A"), cc_pair.SIZES["sky130A"], nets)
    assert found[0].split()[1:5] == ["VSS"] * 4
    assert found[1].split()[1:5] == ["OUTN", "INP", "TAIL", "VSS"]


def test_missing_net_refused():
    with pytest.raises(ValueError, match="no net given for the pair's ports B"):
        pair.cards(kits.load("sky130A"), cc_pair.SIZES["sky130A"], {port: port for port in pair.PORTS[:-1]})


def test_multiplier_other_than_one_refused():
    with pytest.raises(ValueError, match="carries a multiplier"):
        pair.single("XA1 D1 G1 S B sg13_lv_nmos w=1.000u l=1.000u ng=1 m=2")
    assert pair.single("XA1 D1 G1 S B sg13_lv_nmos w=1.000u l=1.000u ng=1 m=1").split()[-1] == "ng=1"


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 12])
def test_rows_share_fingers_and_centroid(fingers):
    found = pair.rows(fingers)
    assert len(found) == (1 if fingers == 2 else 2)
    for letters in found:
        assert letters.count("A") == letters.count("B")
    positions = {letter: sum(index for letters in found for index, each in enumerate(letters) if each == letter)
                 for letter in "AB"}
    assert positions["A"] == positions["B"]
    assert sum(letters.count("A") for letters in found) == fingers


def test_rows_of_four():
    assert pair.rows(4) == ("ABBA", "BAAB")
    assert pair.rows(2) == ("ABBA",)


@pytest.mark.parametrize("fingers", [0, 1, 3, 5, True, 4.0, None])
def test_odd_or_garbled_finger_count_refused(fingers):
    with pytest.raises(ValueError, match="even count"):
        pair.rows(fingers)


def test_unknown_polarity_refused():
    drawing = Drawing(kits.load("sky130A"), "host")
    with pytest.raises(ValueError, match="takes n or p"):
        pair.draw(drawing, "cc_pair", pair.Sizes("x", 1.0, 1.0, 4))


# ---------------------------------------------------------------------------
# Built layouts
# ---------------------------------------------------------------------------

class Cell:
    """Flat regions and top-cell labels of one pair cell."""

    def __init__(self, layout, kit, cell=None):
        self.layout = layout
        self.kit    = kit
        self.top    = cell or layout.top_cells()[0]

    def region(self, name):
        index = self.layout.find_layer(*self.kit.LAYERS[name])
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self):
        found = {}
        for metal, number in self.kit.LABELS.items():
            index = self.layout.find_layer(*number)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
        return found


def read(path, kit_name):
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["cc_pair"]
    return Cell(layout, kits.load(kit_name))


def check_cell(cell):
    # one label a port, on metal of its own layer
    labels = cell.labels()
    assert sorted(labels) == sorted(pair.PORTS)
    for port, found in labels.items():
        assert len(found) == 1, port
        metal, point = found[0]
        spot = db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))
        assert not (cell.region(metal) & spot).is_empty(), f"{port} label on no {metal}"

    # boundary from the origin around everything
    boundary = cell.region("boundary")
    assert boundary.count() == 1
    edge = boundary.bbox()
    assert edge.p1 == db.Point(0, 0) and edge == cell.top.bbox()

    # twelve gates inside one closed tap ring
    gates = (cell.region("poly") & cell.region("diff")).merged()
    assert gates.count() == 12
    taps = cell.region("tap") if cell.kit.LAYERS["tap"] != cell.kit.LAYERS["diff"] else \
        cell.region("tap") - cell.region("diff").interacting(gates)
    holes = [db.Region(polygon).holes() for polygon in taps.each()]
    assert any(gates.not_inside(hole).is_empty() for hole in holes)


def test_built_sky130_cell(built):
    check_cell(read(built / "cc_pair.gds", "sky130A"))


def test_built_sg13g2_cell(built_sg13g2):
    check_cell(read(built_sg13g2 / "cc_pair.gds", "ihp-sg13g2"))


def test_only_the_top_starts_with_the_pair_name(built, built_sg13g2):
    for folder in (built, built_sg13g2):
        layout = db.Layout()
        layout.read(str(folder / "cc_pair.gds"))
        assert [cell.name for cell in layout.each_cell() if cell.name.startswith("cc_pair")] == ["cc_pair"]


# ---------------------------------------------------------------------------
# Placing the pair in a larger cell (SKY130, drawn in this process)
# ---------------------------------------------------------------------------

def test_pins_of_a_placed_pair():
    kit = kits.load("sky130A")
    drawing = Drawing(kit, "comparator")
    drawn = pair.draw(drawing, "cc_pair_input", cc_pair.SIZES["sky130A"])
    pins = drawn.place(drawing.top, 20000, 5000)
    assert list(pins) == list(pair.PORTS)

    cell = Cell(drawing.layout, kit, drawing.top)
    for port, (metal, box) in pins.items():
        own = drawn.pins[port].box
        assert (box.x1, box.y1, box.x2, box.y2) == (own.x1 + 20000, own.y1 + 5000, own.x2 + 20000, own.y2 + 5000)
        inside = db.Region(db.Box(box.x1, box.y1, box.x2, box.y2))
        assert (inside - cell.region(metal)).is_empty(), f"{port}: pin box not all on {metal}"
    assert pins["G1"].box.cx < pins["D1"].box.cx < pins["S"].box.cx < pins["D2"].box.cx < pins["G2"].box.cx
    assert pins["G1"].box.cx + pins["G2"].box.cx == pins["D1"].box.cx + pins["D2"].box.cx == 2 * pins["S"].box.cx

    # fingers: the rows of the pattern, with a dummy at each end
    letters = {}
    for finger in drawn.fingers:
        letters.setdefault(finger.row, []).append((finger.channel.x1, finger.device))
    rows = ["".join("-" if device == "dummy" else device for _, device in sorted(row)) for row in letters.values()]
    assert rows == [f"-{letters}-" for letters in pair.rows(4)]


def test_p_pair_in_an_nwell_with_an_ntap_ring():
    kit = kits.load("sky130A")
    drawing = Drawing(kit, "host")
    drawn = pair.draw(drawing, "cc_pair_load", pair.Sizes("p", 1.0, 0.5, 4))
    cell = Cell(drawing.layout, kit, drawn.cell)
    nwell, tap = cell.region("nwell"), cell.region("tap")
    assert nwell.count() == 1 and (tap - nwell).is_empty()
    assert (tap - cell.region("nsdm")).is_empty()
    assert (cell.region("diff") - cell.region("psdm")).is_empty()


# ---------------------------------------------------------------------------
# Mirror symmetry of the wiring
# ---------------------------------------------------------------------------

# Metal 1 and 2 of a port's net reflect about the axis between the rows,
# metal 3 about the vertical axis and via 2 through the centre of the ring.
WIRING  = ("met1", "via", "met2", "via2", "met3")
ACROSS  = {"met1": "rows", "via": "rows", "met2": "rows", "via2": "centre", "met3": "sides"}
IMAGES  = {"D1": "D2", "D2": "D1", "G1": "G2", "G2": "G1", "S": "S", "B": "B"}


def wiring(cell):
    """Merged shapes of each port's net on the metals and vias, found from its label."""
    layout = cell.layout
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.top, []))
    regions = {}
    for name in WIRING:
        index = layout.find_layer(*cell.kit.LAYERS[name])
        assert index is not None, f"no {name} drawn"
        regions[name] = extractor.make_layer(index, name)
        extractor.connect(regions[name])
    for lower, cut, upper in (("met1", "via", "met2"), ("met2", "via2", "met3")):
        extractor.connect(regions[lower], regions[cut])
        extractor.connect(regions[cut], regions[upper])
    extractor.extract_netlist()

    found = {}
    for port, places in cell.labels().items():
        metal, point = places[0]
        net = extractor.probe_net(regions[metal], point)
        assert net is not None, f"{port} label on no {metal}"
        found[port] = {name: extractor.shapes_of_net(net, regions[name], True).merged() for name in WIRING}
    return found


def asymmetric(cell):
    """(port, layer) of every net whose shapes miss their mirror image on the other device's net."""
    found  = wiring(cell)
    ring   = found["B"]["met1"].bbox()
    across = {"rows":   db.Trans(db.Trans.M0, db.Vector(0, ring.bottom + ring.top)),
              "sides":  db.Trans(db.Trans.M90, db.Vector(ring.left + ring.right, 0)),
              "centre": db.Trans(db.Trans.R180, db.Vector(ring.left + ring.right, ring.bottom + ring.top))}
    return [(port, name) for port, image in IMAGES.items() for name in WIRING
            if not (found[port][name].transformed(across[ACROSS[name]]) ^ found[image][name]).is_empty()]


def test_built_sky130_wiring_is_mirrored(built):
    assert asymmetric(read(built / "cc_pair.gds", "sky130A")) == []


def test_built_sg13g2_wiring_is_mirrored(built_sg13g2):
    assert asymmetric(read(built_sg13g2 / "cc_pair.gds", "ihp-sg13g2")) == []


@pytest.mark.parametrize("sizes", [pair.Sizes("p", 1.0, 0.5, 4), pair.Sizes("n", 0.84, 0.5, 6),
                                   pair.Sizes("n", 1.0, 1.0, 8)])
def test_other_sizes_are_mirrored(sizes):
    kit = kits.load("sky130A")
    drawing = Drawing(kit, "host")
    drawn = pair.draw(drawing, "cc_pair", sizes)
    assert asymmetric(Cell(drawing.layout, kit, drawn.cell)) == []


def test_a_longer_drain_trunk_breaks_the_mirror():
    kit = kits.load("sky130A")
    drawing = Drawing(kit, "host")
    drawn = pair.draw(drawing, "cc_pair", cc_pair.SIZES["sky130A"])
    trunk = drawn.pins["D1"].box
    drawing.box(drawn.cell, "met3", Box(trunk.x1, trunk.y2, trunk.x2, trunk.y2 + 1000))
    found = asymmetric(Cell(drawing.layout, kit, drawn.cell))
    assert ("D1", "met3") in found and ("D2", "met3") in found
    assert all(port in ("D1", "D2") for port, _ in found)
