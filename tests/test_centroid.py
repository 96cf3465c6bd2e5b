# ---------------------------------------------------------------------------
# test_centroid.py: common-centroid check of matched pairs
# ---------------------------------------------------------------------------

import re
import shutil

import klayout.db as db
import pytest

from hodder_lift import kits
from hodder_lift.cells import cc_pair
from hodder_lift.checks import centroid
from hodder_lift.layout import pair
from hodder_lift.layout.draw import Drawing, gds_bytes

KITS = ("sky130A", "ihp-sg13g2")

# grid step (nm) and fingers a device of the library cell, alike on both kits
STEP    = round(kits.load("sky130A").GRID * 1000)
FINGERS = cc_pair.SIZES["sky130A"].fingers


# ---------------------------------------------------------------------------
# Pair files and edits
# ---------------------------------------------------------------------------

@pytest.fixture
def pair_file(tmp_path, built_sg13g2):
    """Fresh copy of the library pair of a kit: drawn here on SKY130, from the session's build on SG13G2."""
    def make(kit_name):
        path = tmp_path / f"{kit_name}_cc_pair.gds"
        if kit_name == "sky130A":
            path.write_bytes(gds_bytes(cc_pair.layout(None, kits.load(kit_name))))
        else:
            shutil.copyfile(built_sg13g2 / "cc_pair.gds", path)
        return path
    return make


def run(capsys, kit_name, *paths):
    code = centroid.main(["--kit", kit_name, *map(str, paths)])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def edit(path, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell("cc_pair"))
    layout.write(str(path))


def fingers(layout, cell):
    """Finger instances of the pair with their device, rows bottom up and left to right."""
    found = sorted((instance for instance in cell.each_inst() if instance.cell.name == "finger_cc_pair"),
                   key=lambda instance: (instance.trans.disp.y, instance.trans.disp.x))
    letters = "".join(f"-{row}-" for row in pair.rows(FINGERS))
    assert len(found) == len(letters)
    return [(instance, letter) for instance, letter in zip(found, letters)]


def move(device, dx, dy, row=0):
    """Edit moving the first finger of device in row by (dx, dy) nm."""
    def change(layout, cell):
        width = len(pair.rows(FINGERS)[0]) + 2
        chosen = [instance for index, (instance, letter) in enumerate(fingers(layout, cell))
                  if letter == device and index // width == row][0]
        chosen.transform(db.Trans(dx, dy))
    return change


def relabel(mapping):
    """Edit changing the texts of labels in the pair cell."""
    def change(layout, cell):
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each()):
                if shape.is_text() and shape.text.string in mapping:
                    text = shape.text
                    if mapping[text.string] is None:
                        shape.delete()
                    else:
                        text.string = mapping[text.string]
                        shape.text = text
    return change


# ---------------------------------------------------------------------------
# Clean pairs
# ---------------------------------------------------------------------------

def test_both_kits_alike():
    for kit_name in KITS:
        assert round(kits.load(kit_name).GRID * 1000) == STEP
        assert cc_pair.SIZES[kit_name].fingers == FINGERS


@pytest.mark.parametrize("kit_name", KITS)
def test_built_pair_passes(capsys, built, built_sg13g2, kit_name):
    folder = built if kit_name == "sky130A" else built_sg13g2
    code, text = run(capsys, kit_name, folder / "cc_pair.gds")
    assert code == 0, text
    assert "A (G1) 4 fingers" in text and "B (G2) 4 fingers" in text
    assert "rows 2 A 2 B, 2 A 2 B; 4 dummies; pass" in text


def test_generated_pair_passes(capsys, pair_file):
    code, text = run(capsys, "sky130A", pair_file("sky130A"))
    assert code == 0, text


@pytest.mark.parametrize("fingers_each, polarity", [(2, "n"), (6, "p"), (8, "n")])
def test_other_sizes_pass(capsys, tmp_path, fingers_each, polarity):
    kit = kits.load("sky130A")
    drawing = Drawing(kit, "host")
    pair.draw(drawing, "cc_pair", pair.Sizes(polarity, 0.84, 0.5, fingers_each))
    drawing.layout.delete_cell(drawing.top.cell_index())
    path = tmp_path / "pair.gds"
    path.write_bytes(gds_bytes(drawing.layout))
    code, text = run(capsys, "sky130A", path)
    assert code == 0, text
    assert f"A (G1) {fingers_each} fingers" in text


# ---------------------------------------------------------------------------
# Centroid limit: one finger moved by FINGERS grid steps shifts its device's
# centroid by one step, the limit, and one nm more passes it
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["A", "B"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_finger_moved_past_the_limit_fails(capsys, pair_file, kit_name, device, axis):
    path = pair_file(kit_name)
    shift = FINGERS * STEP + 1
    edit(path, move(device, shift if axis == "x" else 0, shift if axis == "y" else 0))
    code, text = run(capsys, kit_name, path)
    assert code == 1, text
    label = {"A": "G1", "B": "G2"}
    assert re.findall(r"off centre: (.*?), [0-9.]+ nm from", text) == [f"{device} ({label[device]})"]
    assert "5.25 nm" in text


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["A", "B"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_finger_moved_to_the_limit_passes(capsys, pair_file, kit_name, device, axis):
    path = pair_file(kit_name)
    shift = FINGERS * STEP
    edit(path, move(device, shift if axis == "x" else 0, -shift if axis == "y" else 0))
    code, text = run(capsys, kit_name, path)
    assert code == 0, text


@pytest.mark.parametrize("kit_name", KITS)
def test_swapped_gate_labels_name_the_device_by_connection(capsys, pair_file, kit_name):
    # The finger drawn as A now ties to the label G2, so it is B's finger.
    path = pair_file(kit_name)
    edit(path, relabel({"G1": "G2", "G2": "G1"}))
    edit(path, move("A", FINGERS * STEP + 1, 0))
    code, text = run(capsys, kit_name, path)
    assert code == 1, text
    assert re.findall(r"off centre: (.*?), [0-9.]+ nm from", text) == ["B (G2)"]


# ---------------------------------------------------------------------------
# Rows, ties and labels
# ---------------------------------------------------------------------------

def test_finger_count_differs_in_a_row(capsys, pair_file):
    path = pair_file("sky130A")

    def drop(layout, cell):
        [(instance, _)] = [item for item in fingers(layout, cell) if item[1] == "B"][:1]
        instance.delete()
    edit(path, drop)
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert "holds 2 fingers of A and 1 of B" in text


def test_finger_tied_to_neither_label_fails(capsys, pair_file):
    path = pair_file("sky130A")
    edit(path, move("A", 0, -200000))
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert "ties to neither G1 nor G2 and is no dummy" in text


def test_dummy_cut_from_its_tie_fails(capsys, pair_file):
    path = pair_file("sky130A")
    edit(path, move("-", 0, 200000))
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert "ties to neither G1 nor G2" in text


@pytest.mark.parametrize("label", ["G1", "G2"])
def test_missing_gate_label_fails(capsys, pair_file, label):
    path = pair_file("sky130A")
    edit(path, relabel({label: None}))
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert f"no {label} label on metal" in text


def texts(cell, layout, string):
    return [shape for index in layout.layer_indexes() for shape in cell.shapes(index).each()
            if shape.is_text() and shape.text.string == string]


def test_gate_labels_on_one_net_fail(capsys, pair_file):
    path = pair_file("sky130A")

    def join(layout, cell):
        [first], [second] = texts(cell, layout, "G1"), texts(cell, layout, "G2")
        second.transform(db.Trans(first.text.trans.disp - second.text.trans.disp))
    edit(path, join)
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert "G1 and G2 are one net" in text


def test_second_gate_label_on_another_net_fails(capsys, pair_file):
    path = pair_file("sky130A")

    def add(layout, cell):
        [first], [drain] = texts(cell, layout, "G1"), texts(cell, layout, "D1")
        cell.shapes(first.layer).insert(db.Text("G1", drain.text.trans))
    edit(path, add)
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert "the G1 labels lie on 2 different nets" in text


def test_label_off_metal_fails(capsys, pair_file):
    path = pair_file("sky130A")

    def shift(layout, cell):
        for shape in texts(cell, layout, "G1"):
            shape.transform(db.Trans(-100000, 0))
    edit(path, shift)
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert "label at" in text and "lies on no met3" in text


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_file_without_a_pair_fails(capsys, built):
    code, text = run(capsys, "sky130A", built / "tap_mux.gds")
    assert code == 1
    assert "no cell whose name starts with cc_pair" in text


def test_missing_file_fails(capsys, tmp_path):
    code, text = run(capsys, "sky130A", tmp_path / "absent.gds")
    assert code == 1
    assert "no such file" in text


@pytest.mark.parametrize("contents, message", [(b"not a layout at all", "not a GDS file"),
                                               (b"\x00\x06\x00\x02\x00\x03\x00\x1c", "cannot read the GDS")])
def test_garbled_file_fails(capsys, tmp_path, contents, message):
    path = tmp_path / "garbled.gds"
    path.write_bytes(contents)
    code, text = run(capsys, "sky130A", path)
    assert code == 1
    assert message in text


def test_unknown_kit_fails(capsys, pair_file):
    code, text = run(capsys, "nokit", pair_file("sky130A"))
    assert code == 1
    assert "unknown kit" in text


# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------

def test_moments_of_a_frame_and_an_l():
    frame = db.Polygon(db.Box(0, 0, 100, 100))
    frame.insert_hole(db.Box(20, 20, 60, 60))
    area, x, y = centroid.moments(frame)
    assert area == 10000 - 1600
    assert x / area == pytest.approx((10000 * 50 - 1600 * 40) / 8400)

    shape = db.Polygon([db.Point(0, 0), db.Point(30, 0), db.Point(30, 10), db.Point(10, 10),
                        db.Point(10, 30), db.Point(0, 30)])
    area, x, y = centroid.moments(shape)
    assert area == 500
    assert (x / area, y / area) == pytest.approx((11.0, 11.0))
    assert shape.inside(centroid.inside_point(shape))


def test_rows_join_overlapping_gates_only():
    def gate(bottom, top):
        return centroid.Gate("A", 1.0, 0.0, (bottom + top) / 2, bottom, top)
    grouped = centroid.rows([gate(0, 100), gate(2000, 2100), gate(21, 121), gate(121, 200)])
    assert [len(row) for row in grouped] == [2, 1, 1]
