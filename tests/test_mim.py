# ---------------------------------------------------------------------------
# test_mim.py: drawn, netlisted and extracted MiM tile capacitance
# ---------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import klayout.db
import pytest

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice
from hodder_lift.layout.draw import Drawing
from hodder_lift.layout.mim import mim

KIT       = "sky130A"
CELL      = "pump_cap"
DEVICE    = "sky130_fd_pr__cap_mim_m3_1"
TOLERANCE = 0.02

# charge current and the window it flows over
CURRENT = 1e-6
START   = 10e-9
WINDOW  = 100e-9
STEP    = 0.1e-9

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CARD   = re.compile(rf"^X\S+\s+TOP\s+BOTTOM\s+{DEVICE}\s+W=({NUMBER})\s+L=({NUMBER})\s*$",
                    re.IGNORECASE | re.MULTILINE)

# Magic writes its device parameters in lower case and in its own order.
DEVICE_CARD = re.compile(rf"^X\S+\s+(\S+)\s+(\S+)\s+{DEVICE}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
PARAMETER   = re.compile(rf"(\w+)=({NUMBER})(?=\s|$)")
WIRING      = re.compile(rf"C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})", re.IGNORECASE)


def mismatch(measured, expected, tolerance=TOLERANCE):
    """Description of the disagreement when over tolerance, else None."""
    error = abs(measured - expected) / expected
    if error > tolerance:
        return f"{measured * 1e15:.2f} fF against {expected * 1e15:.2f} fF, {error:.1%} apart"
    return None


# ---------------------------------------------------------------------------
# Kit figures
# ---------------------------------------------------------------------------

def parameter(text, name):
    """Nominal value of one corner parameter written as {base+corner_factor*delta}."""
    pattern = rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no readable .param {name}")
    return float(match.group(1)) + float(match.group(2))


def mim_figures(kit):
    """Area capacitance (F/um2) and edge growth DW (um) of cap_mim_m3_1."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    text = (Path(os.environ["PDK_ROOT"]) / kit.NAME / kit.MIM_MODEL_FILE).read_text()
    return parameter(text, "sw_cap_mim_ca"), parameter(text, "sw_cap_mim_dw") * 1e6


def capacitance(figures, area, perimeter, count=1):
    area_f, dw = figures
    return area_f * area + area_f * dw * perimeter / 2 + area_f * dw ** 2 * count


# ---------------------------------------------------------------------------
# Drawn plates
# ---------------------------------------------------------------------------

def capm_geometry(path, kit):
    """Area (um2), perimeter (um) and count of the capm rectangles in a GDS."""
    layout = klayout.db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*kit.LAYERS["capm"])
    if index is None:
        raise ValueError(f"{path}: no capm layer {kit.LAYERS['capm']}")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    region = klayout.db.Region(tops[0].begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise ValueError(f"{path}: the capm layer is empty")
    if not all(polygon.is_box() for polygon in region.each()):
        raise ValueError(f"{path}: a capm shape is not a rectangle")

    dbu = layout.dbu
    return region.area() * dbu * dbu, region.perimeter() * dbu, region.count()


def drawn_capacitance(path, kit):
    return capacitance(mim_figures(kit), *capm_geometry(path, kit))


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return kits.load(KIT)


@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted / f"{CELL}.spice"


@pytest.fixture(scope="module")
def target(kit):
    _, capacitance_f = sizing.tile(design.load(KIT), kit)
    return capacitance_f


@pytest.fixture(scope="module")
def drawn(built, kit):
    return drawn_capacitance(built / f"{CELL}.gds", kit)


# ---------------------------------------------------------------------------
# Drawn against sizing and netlist
# ---------------------------------------------------------------------------

def test_drawn_matches_target(drawn, target):
    assert mismatch(drawn, target) is None


def test_drawn_matches_netlist(built, drawn, kit):
    cards = CARD.findall((built / f"{CELL}.spice").read_text())
    assert len(cards) == 1, f"expected one MiM card in {CELL}.spice, found {len(cards)}"
    width, length = map(float, cards[0])
    netlisted = capacitance(mim_figures(kit), width * length, 2 * (width + length))
    assert mismatch(drawn, netlisted) is None


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def extracted_device(text, source):
    """Width and length (um) of the extraction's one MiM between TOP and BOTTOM."""
    cards = DEVICE_CARD.findall(text)
    if len(cards) != 1:
        raise ValueError(f"{source}: expected one {DEVICE}, found {len(cards)}")
    top, bottom, rest = cards[0]
    if (top.upper(), bottom.upper()) != ("TOP", "BOTTOM"):
        raise ValueError(f"{source}: the MiM joins {top} and {bottom}")

    values = {key.lower(): float(value) for key, value in PARAMETER.findall(rest)}
    if "w" not in values or "l" not in values:
        raise ValueError(f"{source}: cannot read W and L from {rest.strip()!r}")
    return values["w"], values["l"]


def extracted_capacitance(path, kit):
    """The MiM from the kit's figures plus every wiring capacitor on TOP."""
    text = path.read_text()
    width, length = extracted_device(text, path)

    # BOTTOM and the substrate both sit at ground on the bench, so every
    # wiring capacitor on TOP is charged with the MiM.
    wiring = 0.0
    for line in text.splitlines():
        if not line.upper().startswith("C"):
            continue
        card = WIRING.fullmatch(line.strip())
        if not card:
            raise ValueError(f"{path}: cannot read the capacitor {line.strip()!r}")
        if "TOP" in (card.group(1).upper(), card.group(2).upper()):
            wiring += float(card.group(3))
    return capacitance(mim_figures(kit), width * length, 2 * (width + length)) + wiring


def test_extracted_device_matches_drawn(netlist, drawn, kit):
    width, length = extracted_device(netlist.read_text(), netlist)
    assert mismatch(capacitance(mim_figures(kit), width * length, 2 * (width + length)), drawn) is None


@pytest.mark.parametrize("old, new, message", [
    (f" {DEVICE} ",  " sky130_fd_pr__cap_mim_m4_2 ",            "found 0"),
    ("\nX0 ",        f"\nX9 TOP BOTTOM {DEVICE} w=1 l=1\nX0 ", "found 2"),
    (" w=",          " width=",                                 "cannot read W and L"),
    (" TOP BOTTOM ", " TOP VSS ",                               "joins TOP and VSS"),
])
def test_unreadable_device_fails(netlist, old, new, message):
    text = netlist.read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        extracted_device(text.replace(old, new), netlist)


@pytest.mark.parametrize("old, new", [
    ("e-15\n", "f\n"),
    ("\nCw0 ",  "\nCw9 TOP\nCw0 "),
])
def test_unreadable_wiring_fails(netlist, tmp_path, kit, old, new):
    text = netlist.read_text()
    assert old in text
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match="cannot read the capacitor"):
        extracted_capacitance(path, kit)


# ---------------------------------------------------------------------------
# Simulated extraction
# ---------------------------------------------------------------------------

def simulated_capacitance(netlist, kit):
    """C = I t / delta V of the tile charged by a constant current at tt."""
    header = ngspice.header(kit, ngspice.CORNERS["typical"])
    deck = "\n".join([
        f"* capacitance of {CELL}",
        header,
        '.include "cell.spice"',
        "",
        f"X1 TOP 0 {CELL}",
        f"ICHARGE 0 TOP DC {CURRENT:g}",
        "RLEAK   TOP 0 1T",
        ".ic v(top)=0",
        "",
        f".tran {STEP:g} {2 * START + WINDOW:g} 0 {STEP:g}",
        f".measure tran top_start FIND v(top) AT={START:g}",
        f".measure tran top_end   FIND v(top) AT={START + WINDOW:g}",
        ".end",
        ""])
    values = ngspice.run(deck, ("top_start", "top_end"), files={"cell.spice": netlist.read_text()})
    rise = values["top_end"] - values["top_start"]
    if rise <= 0:
        raise ngspice.SimulationError(f"{CELL}: TOP did not rise ({rise:g} V)")
    return CURRENT * WINDOW / rise


@pytest.fixture(scope="module")
def simulated(netlist, kit):
    return simulated_capacitance(netlist, kit)


def test_simulated_matches_extraction(simulated, netlist, kit):
    assert mismatch(simulated, extracted_capacitance(netlist, kit)) is None


MISS = ("listed miss hodder:mim:extracted: the extraction of the design's 125 fF tile simulates above the drawn "
        "value by more than the 2 % tolerance of the test, because Magic adds capacitance from TOP to BOTTOM "
        "beside the device")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISS)
def test_simulated_matches_drawn(simulated, drawn):
    assert mismatch(simulated, drawn) is None


# ---------------------------------------------------------------------------
# Faults that must be caught
# ---------------------------------------------------------------------------

def test_small_capacitor_fails(tmp_path, kit, target):
    area_f, dw = mim_figures(kit)
    side = round(math.sqrt(0.9 * target / area_f) - dw, 2)
    drawing = Drawing(kit, CELL)
    mim(drawing, drawing.top, 0, 0, side, side)
    path = tmp_path / f"{CELL}.gds"
    drawing.layout.write(str(path))

    assert mismatch(drawn_capacitance(path, kit), target) is not None


def test_missing_capm_raises(built, tmp_path, kit):
    layout = klayout.db.Layout()
    layout.read(str(built / f"{CELL}.gds"))
    layout.delete_layer(layout.find_layer(*kit.LAYERS["capm"]))
    path = tmp_path / f"{CELL}.gds"
    layout.write(str(path))

    with pytest.raises(ValueError, match="capm"):
        drawn_capacitance(path, kit)


# ---------------------------------------------------------------------------
# Comparison at its limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("measured, expected, caught", [
    (1.021e-13, 1.0e-13, True),
    (0.979e-13, 1.0e-13, True),
    (1.019e-13, 1.0e-13, False),
    (0.981e-13, 1.0e-13, False),
])
def test_mismatch_limit(measured, expected, caught):
    assert (mismatch(measured, expected) is not None) == caught


# ---------------------------------------------------------------------------
# SG13G2 tile
# ---------------------------------------------------------------------------

# The cap_cmim plate of the PCell tile against the tile target, with the
# kit module's area and edge figures; the tile is not simulated on SG13G2 yet
def test_sg13g2_drawn_matches_target(built_sg13g2):
    sg13g2 = kits.load("ihp-sg13g2")
    area, perimeter, count = capm_geometry(built_sg13g2 / f"{CELL}.gds", sg13g2)
    assert count == 1
    side = math.sqrt(area)
    assert perimeter == pytest.approx(4 * side)
    _, target = sizing.tile(design.load("ihp-sg13g2"), sg13g2)
    assert mismatch(sg13g2.mim_capacitance(side, side), target) is None
