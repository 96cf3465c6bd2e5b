# ---------------------------------------------------------------------------
# test_divider.py: ladder segments, tap order and pins on both kits
# ---------------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db
import numpy
import pytest

from hodder_lift import design, kits, sizing
from hodder_lift.cells import divider
from hodder_lift.checks import filesize
from hodder_lift.layout.draw import gds_bytes

KITS = ("sky130A", "ihp-sg13g2")

MODELS = {"sky130A": "sky130_fd_pr__res_xhigh_po_0p35", "ihp-sg13g2": "rhigh"}
MIMS   = {"sky130A": "sky130_fd_pr__cap_mim_m3_1", "ihp-sg13g2": "cap_cmim"}
CARD   = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\bl=([0-9.]+)u?\b", re.MULTILINE)
MIM    = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=([0-9.]+)u?\s+l=([0-9.]+)u?", re.MULTILINE | re.IGNORECASE)
GRID   = 0.01


# ---------------------------------------------------------------------------
# Ladder as a graph
# ---------------------------------------------------------------------------

def voltages(edges, high="VOUT", low="VSS"):
    """Node voltages of a ladder of equal resistors with high at 1 V and low at 0 V."""
    nodes = sorted({node for edge in edges for node in edge} - {high, low})
    index = {node: k for k, node in enumerate(nodes)}
    matrix, source = numpy.zeros((len(nodes), len(nodes))), numpy.zeros(len(nodes))
    for a, b in edges:
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += 1
                if other in index:
                    matrix[index[one], index[other]] -= 1
                elif other == high:
                    source[index[one]] += 1
    solved = numpy.linalg.solve(matrix, source)
    return {node: solved[index[node]] for node in nodes} | {high: 1.0, low: 0.0}


def chain(edges, start, end, ports):
    """Number of resistors in series from start to end through inner nodes of two ends each."""
    onward = [edge for edge in edges if start in edge and (set(edge) - {start}) - set(ports) - {end}
              or set(edge) == {start, end}]
    assert len(onward) == 1, f"{start} has {len(onward)} resistors off the ports"
    count, edge, node = 1, onward[0], onward[0][1] if onward[0][0] == start else onward[0][0]
    while node != end:
        ends = [other for other in edges if node in other and other is not edge]
        assert len(ends) == 1, f"{node} is no series node"
        edge  = ends[0]
        node  = edge[1] if edge[0] == node else edge[0]
        count += 1
    return count


class Netlist:
    def __init__(self, kit_name):
        self.kit    = kits.load(kit_name)
        self.design = design.load(kit_name)
        self.scheme = sizing.divider(self.design)
        self.text   = divider.netlist(self.design, self.kit)
        self.cards  = [card for card in CARD.findall(self.text) if card[4] == MODELS[kit_name]]
        self.edges  = [(a, b) for _, a, b, _, _, _ in self.cards if (a, b) != ("VSS", "VSS")]


@pytest.fixture(scope="module", params=KITS)
def netlist(request):
    return Netlist(request.param)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_ports_in_order(netlist):
    taps = " ".join(f"T{code}" for code in range(netlist.scheme.taps))
    assert re.search(rf"^\.subckt divider VOUT VSS {taps}$", netlist.text, re.MULTILINE)


def test_every_segment_is_one_unit(netlist):
    length = netlist.kit.res_length(netlist.scheme.unit)
    assert {float(card[5]) for card in netlist.cards} == {length}
    assert {card[3] for card in netlist.cards} == {"VSS"}
    assert "m=" not in netlist.text.replace("m=1", "")


def test_segment_counts_follow_the_scheme(netlist):
    scheme = netlist.scheme
    assert len(netlist.edges) == scheme.units
    last = f"T{scheme.taps - 1}"
    ports  = divider.ports(netlist.design)
    assert chain(netlist.edges, "VSS", last, ports) == scheme.bottom
    assert chain(netlist.edges, "T0", "VOUT", ports) == scheme.top
    for code in range(scheme.steps):
        step = {f"T{code}", f"T{code + 1}"}
        assert sum(set(edge) == step for edge in netlist.edges) == scheme.parallel


def test_dummies_sit_on_vss(netlist):
    dummies = [card for card in netlist.cards if (card[1], card[2]) == ("VSS", "VSS")]
    assert len(dummies) == len(netlist.cards) - netlist.scheme.units
    assert len(dummies) >= 2 * divider.plan(netlist.scheme).rows


def test_tap_order_t0_highest(netlist):
    scheme = netlist.scheme
    level  = voltages(netlist.edges)
    taps   = [level[f"T{code}"] for code in range(scheme.taps)]
    assert taps == sorted(taps, reverse=True) and len(set(taps)) == scheme.taps
    for code, value in enumerate(taps):
        assert value == pytest.approx(scheme.ratio(code), abs=1e-9)


def mims(netlist):
    """MiM cards by name: top plate, bottom plate, width and length."""
    cards = [card for card in MIM.findall(netlist.text) if card[3] == MIMS[netlist.kit.NAME]]
    return {name: (top, bottom, float(width), float(length)) for name, top, bottom, _, width, length in cards}


def one_grid_step(kit, target, side):
    """True when side is the smallest square on the grid that holds target."""
    return kit.mim_capacitance(side, side) >= target > kit.mim_capacitance(side - GRID, side - GRID)


def test_two_capacitor_cards(netlist):
    lines = netlist.text.splitlines()
    cards = [line.split()[0] for line in lines if MIMS[netlist.kit.NAME] in line.split()]
    assert cards == ["XC1", "XC2"]
    assert lines.index(next(line for line in lines if line.startswith("XC2"))) == len(lines) - 2
    assert len(mims(netlist)) == 2


def test_speedup_capacitor(netlist):
    top, bottom, width, length = mims(netlist)["C1"]
    assert (top, bottom) == ("T0", "VOUT") and width == length
    assert one_grid_step(netlist.kit, netlist.design.speedup_capacitance, width)


def test_balance_capacitor(netlist):
    top, bottom, width, length = mims(netlist)["C2"]
    assert (top, bottom) == ("T0", "VSS") and width == length
    assert one_grid_step(netlist.kit, netlist.design.balance_capacitance, width)


def test_header_states_both_values(netlist):
    cards  = mims(netlist)
    values = [netlist.kit.mim_capacitance(cards[name][2], cards[name][3]) * 1e15 for name in ("C1", "C2")]
    header = [line for line in netlist.text.splitlines() if line.startswith("*")]
    stated = re.search(r"speed-up MiM ([0-9.]+) fF from VOUT to T0, balance MiM ([0-9.]+) fF from T0 to VSS",
                       "\n".join(header))
    assert stated and [float(value) for value in stated.groups()] == pytest.approx(values, abs=0.01)


# One MiM of SG13G2 holds at most 5625 um2 (MIM.g), 8.45 pF a square
@pytest.mark.parametrize("key", ["speedup_capacitance", "balance_capacitance"])
def test_largest_mim_sg13g2(key):
    kit   = kits.load("ihp-sg13g2")
    block = design.load("ihp-sg13g2")
    assert "cap_cmim" in divider.netlist(dataclasses.replace(block, **{key: 8.44e-12}), kit)
    with pytest.raises(ValueError, match=key):
        divider.netlist(dataclasses.replace(block, **{key: 8.46e-12}), kit)


def test_no_largest_mim_sky130():
    kit  = kits.load("sky130A")
    side = divider.square(kit, "balance_capacitance", 10e-12)
    assert one_grid_step(kit, 10e-12, side)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("value", [0.0, -420e-15, float("nan")])
def test_no_capacitance_refused(kit_name, value):
    with pytest.raises(ValueError, match="balance_capacitance"):
        divider.square(kits.load(kit_name), "balance_capacitance", value)


def test_turns_between_rows():
    # a top section of several rows turns at both ends
    scheme = sizing.Divider(1.0, 2, 3, 40, 4)
    ladder = divider.plan(scheme)
    assert ladder.rows == 1 + -(-40 // ladder.columns)
    edges = [strip.nodes for strip in ladder.strips.values() if strip.role != "dummy"]
    level = voltages(edges)
    for code in range(scheme.taps):
        assert level[f"T{code}"] == pytest.approx(scheme.ratio(code), abs=1e-9)
    for row, column in ladder.links:
        assert ladder.strips[(row, column)].nodes[0] == ladder.strips[(row + 1, column)].nodes[0]


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def pins(layout, kit, ports):
    """Metal, label place and labelled metal box of each port, and the boundary."""
    top      = layout.top_cells()[0]
    boundary = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["boundary"]))).bbox()
    found = {}
    for metal in ("met1", "met2"):
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[metal]))).merged()
        for shape in top.shapes(layout.find_layer(*kit.LABELS[metal])).each():
            if shape.is_text() and shape.text.string in ports:
                point = db.Box(shape.text.trans.disp - db.Vector(1, 1), shape.text.trans.disp + db.Vector(1, 1))
                hits  = [polygon.bbox() for polygon in region.each() if polygon.touches(point)]
                assert len(hits) == 1
                assert shape.text.string not in found, f"{shape.text.string} labelled twice"
                found[shape.text.string] = (metal, shape.text.trans.disp, hits[0])
    assert sorted(found) == sorted(ports)
    return found, boundary


def strips(layout, kit):
    """Unit strips placed in the top cell."""
    top   = layout.top_cells()[0]
    units = [inst for inst in top.each_inst() if inst.cell.name == "divider_unit"]
    return sum(inst.na * inst.nb for inst in units)


def check_layout(layout, kit_name):
    kit    = kits.load(kit_name)
    block  = design.load(kit_name)
    ports  = divider.ports(block)
    found, boundary = pins(layout, kit, ports)

    # taps on metal 2 along the bottom edge, in code order at one pitch
    taps = [found[port] for port in ports[2:]]
    assert {metal for metal, *_ in taps} == {"met2"}
    assert all(box.bottom == boundary.bottom for *_, box in taps)
    centres = [place.x for _, place, _ in taps]
    steps   = {b - a for a, b in zip(centres, centres[1:])}
    assert len(steps) == 1 and steps.pop() > 0

    assert found["VOUT"][0] == "met2" and found["VOUT"][2].top == boundary.top
    assert found["VSS"][0] == "met1" and found["VSS"][2].right == boundary.right

    # one strip for every card
    text = divider.netlist(block, kit)
    assert strips(layout, kit) == len([card for card in CARD.findall(text) if card[4] == MODELS[kit_name]])

    # two MiMs, both clear of the ring around the resistor array
    top   = layout.top_cells()[0]
    mim   = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["capm"]))).merged()
    ring  = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["tap"]))).bbox()
    sides = sorted(round(polygon.bbox().width() / 1000, 3) for polygon in mim.each())
    assert sides == sorted([divider.speedup_side(block, kit), divider.balance_side(block, kit)])
    assert all(polygon.bbox().right < ring.left for polygon in mim.each())
    assert len(gds_bytes(layout)) < filesize.LIMIT


@pytest.fixture(scope="module")
def layout_sg13g2(built_sg13g2):
    layout = db.Layout()
    layout.read(str(built_sg13g2 / "divider.gds"))
    return layout


def test_sky130_layout():
    check_layout(divider.layout(design.load("sky130A"), kits.load("sky130A")), "sky130A")


def test_sg13g2_layout(layout_sg13g2):
    check_layout(layout_sg13g2, "ihp-sg13g2")


def test_sg13g2_off_buried_layer(layout_sg13g2):
    kit   = kits.load("ihp-sg13g2")
    index = layout_sg13g2.find_layer(*kit.LAYERS["dnwell"])
    top   = layout_sg13g2.top_cells()[0]
    assert index is None or db.Region(top.begin_shapes_rec(index)).is_empty()
