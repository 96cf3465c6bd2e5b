# ---------------------------------------------------------------------------
# test_ports.py: stage pins on the cell edges and the well halo
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from hodder_lift import kits
from hodder_lift.layout import stage

KITS   = ("sky130A", "ihp-sg13g2")
STAGES = ("pump_stage_n", "pump_stage_p")


# ---------------------------------------------------------------------------
# Reading the built layout
# ---------------------------------------------------------------------------

class Cell:
    """Flattened regions, labels and boundary of one built stage."""

    def __init__(self, layout, kit):
        self.layout = layout
        self.kit    = kit
        tops = layout.top_cells()
        assert len(tops) == 1
        self.top = tops[0]

    def region(self, name):
        index = self.layout.find_layer(*self.kit.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self, metal, text):
        index = self.layout.find_layer(*self.kit.LABELS[metal])
        found = []
        if index is not None:
            for shape in self.top.each_shape(index):
                if shape.is_text() and shape.text.string == text:
                    found.append(shape.text.trans.disp)
        return found

    def boundary(self):
        region = self.region("boundary")
        assert region.count() == 1, f"{region.count()} boundary shapes"
        return region.bbox()

    def pin(self, port):
        """Merged metal polygon under the port's one label."""
        metal  = stage.pin_layer(self.kit, port)
        points = self.labels(metal, port)
        assert len(points) == 1, f"{port}: {len(points)} labels on {metal}"
        point = db.Box(points[0] - db.Vector(1, 1), points[0] + db.Vector(1, 1))
        hits = [polygon for polygon in self.region(metal).each() if polygon.touches(point)]
        assert len(hits) == 1, f"{port}: label touches {len(hits)} {metal} polygons"
        return db.Region(hits[0])


def touches_edge(region, boundary, side):
    """True when the region reaches the boundary on that side and stays inside it."""
    box = region.bbox()
    if not boundary.contains(box.p1) or not boundary.contains(box.p2):
        return False
    return {"left":   box.left == boundary.left,
            "right":  box.right == boundary.right,
            "bottom": box.bottom == boundary.bottom,
            "top":    box.top == boundary.top}[side]


def read(path, kit):
    layout = db.Layout()
    layout.read(str(path))
    return Cell(layout, kits.load(kit))


@pytest.fixture(scope="module")
def layouts(built, built_sg13g2):
    folders = {"sky130A": built, "ihp-sg13g2": built_sg13g2}
    return {(kit, name): read(folders[kit] / f"{name}.gds", kit) for kit in KITS for name in STAGES}


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

POLARITY = {"pump_stage_n": "n", "pump_stage_p": "p"}
PINNED   = [(name, port) for name in STAGES for port in stage.ports(POLARITY[name])]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name, port", PINNED)
def test_pin_on_its_edge(layouts, kit, name, port):
    cell = layouts[kit, name]
    _, side = stage.PINS[port]
    assert touches_edge(cell.pin(port), cell.boundary(), side), f"{name}: {port} does not reach the {side} edge"


def test_every_port_has_a_pin():
    assert set(stage.PINS) == set(stage.ports("n") + stage.ports("p"))


@pytest.mark.parametrize("polarity, port", [("n", "APL"), ("p", "APH")])
def test_second_body_device_takes_the_antiphase_gate(polarity, port):
    [(_, _, drain, gate, source)] = [row for row in stage.connections(polarity) if row[0] == "B2"]
    assert (gate, source) == (port, "BODY") and stage.ports(polarity)[-1] == port


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", STAGES)
def test_antiphase_pin_clear_of_the_other_pins(layouts, kit, name):
    cell = layouts[kit, name]
    port = stage.ports(POLARITY[name])[-1]
    for other in stage.PORTS:
        if stage.pin_layer(cell.kit, other) == "met3":
            assert (cell.pin(port) & cell.pin(other)).is_empty(), f"{name}: {port} touches {other}"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", STAGES)
def test_pump_nodes_clear_of_boost_plate(layouts, kit, name):
    cell  = layouts[kit, name]
    plate = cell.pin("BOOST")
    for port in ("LOW", "HIGH"):
        assert (cell.pin(port) & plate).is_empty(), f"{name}: {port} runs under the Cg bottom plate"


def edge_span(region, boundary, side):
    """Bottom and top (or left and right) of the region where it meets the boundary side."""
    strips = {"left":   db.Box(boundary.left, boundary.bottom, boundary.left + 1, boundary.top),
              "right":  db.Box(boundary.right - 1, boundary.bottom, boundary.right, boundary.top),
              "bottom": db.Box(boundary.left, boundary.bottom, boundary.right, boundary.bottom + 1),
              "top":    db.Box(boundary.left, boundary.top - 1, boundary.right, boundary.top)}
    box = (region & db.Region(strips[side])).bbox()
    return (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)


# LOW and HIGH leave at one height, so that stages chain by abutment
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", STAGES)
def test_low_and_high_at_one_height(layouts, kit, name):
    cell = layouts[kit, name]
    edge = cell.boundary()
    assert edge_span(cell.pin("LOW"), edge, "left") == edge_span(cell.pin("HIGH"), edge, "right")


# ---------------------------------------------------------------------------
# Deep n-well halo
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", STAGES)
def test_boundary_holds_half_the_deep_nwell_spacing(layouts, kit, name):
    cell   = layouts[kit, name]
    dnwell = cell.region("dnwell").bbox()
    edge   = cell.boundary()
    need   = stage.halo(cell.kit)
    gaps   = (dnwell.left - edge.left, edge.right - dnwell.right,
              dnwell.bottom - edge.bottom, edge.top - dnwell.top)
    assert min(gaps) >= need, f"{name}: deep n-well {min(gaps)} nm from the boundary against {need} nm"


# Abutted stages keep the marker spacing (TGO.e 0.86 um, hvi.2 0.70 um)
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", STAGES)
def test_boundary_holds_half_the_marker_spacing(layouts, kit, name):
    cell   = layouts[kit, name]
    marker = cell.region("hvi").bbox()
    edge   = cell.boundary()
    need   = -(-int(round(cell.kit.RULES["hvi_space"] * 1000)) // 2)
    gaps   = (marker.left - edge.left, edge.right - marker.right,
              marker.bottom - edge.bottom, edge.top - marker.top)
    assert min(gaps) >= need, f"{name}: marker {min(gaps)} nm from the boundary against {need} nm"


def test_marker_covers_the_whole_stage(layouts):
    # on SG13G2 the rings carry the thick-oxide well rules only under the marker
    for kit in KITS:
        for name in STAGES:
            cell = layouts[kit, name]
            assert (cell.region("nwell") + cell.region("tap") - cell.region("hvi")).is_empty(), (kit, name)


# ---------------------------------------------------------------------------
# The test's own reading
# ---------------------------------------------------------------------------

BOUNDARY = db.Box(0, 0, 10000, 8000)


@pytest.mark.parametrize("box, side, reaches", [
    (db.Box(0, 100, 500, 500),        "left",   True),
    (db.Box(5, 100, 500, 500),        "left",   False),
    (db.Box(9500, 100, 10000, 500),   "right",  True),
    (db.Box(9500, 100, 9995, 500),    "right",  False),
    (db.Box(100, 7500, 500, 8000),    "top",    True),
    (db.Box(100, 0, 500, 500),        "bottom", True),
    (db.Box(100, 0, 500, 500),        "top",    False),
    (db.Box(-5, 100, 500, 500),       "left",   False),
])
def test_touches_edge(box, side, reaches):
    assert touches_edge(db.Region(box), BOUNDARY, side) == reaches


def test_pin_moved_off_the_edge_fails(layouts):
    cell = layouts["sky130A", "pump_stage_n"]
    moved = cell.pin("LOW").moved(db.Vector(10, 0))
    assert not touches_edge(moved, cell.boundary(), "left")
