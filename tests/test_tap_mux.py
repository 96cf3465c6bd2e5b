# ---------------------------------------------------------------------------
# test_tap_mux.py: tap selector netlist, pins and drawn devices
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
from collections import defaultdict

import pytest

from hodder_lift import design, kits
from hodder_lift.cells import tap_mux
from hodder_lift.layout import devices
from hodder_lift.layout.draw import Drawing, gds_bytes

KITS = ("sky130A", "ihp-sg13g2")

# GDS of two high-voltage fingers drawn by devices.mosfet, as before the core variant
HV_FINGERS = "ccdf79f2439afd0656626b0dca77a790c1f64091e1d0cb11e09c9767c741cc5f"


def block(kit, width=None):
    loaded = design.load(kit)
    return loaded if width is None else dataclasses.replace(loaded, trim_width=width)


# ---------------------------------------------------------------------------
# Reading the netlist
# ---------------------------------------------------------------------------

def cards(text, kit):
    """(polarity, drain, gate, source) of every MOSFET card."""
    module = kits.load(kit)
    models = {model: polarity for polarity, model in module.CORE_DEVICES.items()}
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found.append((models[words[5]], *words[1:4]))
    return found


def inverters(found):
    """Output and input of each n and p pair that share gate and drain, sourced from VSS and VDD."""
    lows  = {(gate, drain) for polarity, drain, gate, source in found if polarity == "n" and source == "VSS"}
    highs = {(gate, drain) for polarity, drain, gate, source in found if polarity == "p" and source == "VDD"}
    return {drain: gate for gate, drain in lows & highs}


def switches(found, complement):
    """Channel and n gate of each n and p pair across the same nodes with complementary gates."""
    channels = defaultdict(list)
    for polarity, drain, gate, source in found:
        if gate in complement:
            channels[frozenset((drain, source))].append((polarity, gate))
    gates = []
    for channel, sides in channels.items():
        by_polarity = dict(sides)
        if len(sides) == 2 and complement[by_polarity["n"]] == by_polarity["p"]:
            gates.append((channel, by_polarity["n"]))
    return gates


def reached(gates, levels):
    """Taps joined to TAP through the switches that conduct."""
    joined = defaultdict(set)
    for channel, gate in gates:
        if levels[gate]:
            a, b = channel
            joined[a].add(b)
            joined[b].add(a)
    seen, stack = {"TAP"}, ["TAP"]
    while stack:
        for other in joined[stack.pop()] - seen:
            seen.add(other)
            stack.append(other)
    return sorted(node for node in seen if node.startswith("T") and node[1:].isdigit())


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width", [1, 3, 5])
def test_ports_follow_trim_width(width):
    ports = tap_mux.ports(width)
    assert ports == tuple(f"T{code}" for code in range(2 ** width)) + \
        tuple(f"TRIMV{bit}" for bit in range(width)) + ("TAP", "VDD", "VSS")
    text = tap_mux.netlist(block("sky130A", width), kits.load("sky130A"))
    assert f".subckt tap_mux {' '.join(ports)}" in text


@pytest.mark.parametrize("kit", KITS)
def test_device_count(kit):
    found = cards(tap_mux.netlist(block(kit), kits.load(kit)), kit)
    outputs = inverters(found)
    complement = {**outputs, **{gate: drain for drain, gate in outputs.items()}}
    assert len(outputs) == 5
    assert len(switches(found, complement)) == 62
    assert len(found) == 2 * 62 + 2 * 5


@pytest.mark.parametrize("kit", KITS)
def test_each_code_selects_its_tap(kit):
    found = cards(tap_mux.netlist(block(kit), kits.load(kit)), kit)
    outputs = inverters(found)
    complement = {**outputs, **{gate: drain for drain, gate in outputs.items()}}
    gates = switches(found, complement)
    for code in range(32):
        levels = {f"TRIMV{bit}": bool(code >> bit & 1) for bit in range(5)}
        levels.update({output: not levels[gate] for output, gate in outputs.items()})
        assert reached(gates, levels) == [f"T{code}"], f"code {code}"


def test_unknown_kit_has_no_sizes():
    kit = kits.load("sky130A")
    stand_in = type("Kit", (), {"NAME": "nokit", "core_card": staticmethod(kit.core_card)})
    with pytest.raises(KeyError):
        tap_mux.netlist(block("sky130A"), stand_in)


# ---------------------------------------------------------------------------
# Layout on SKY130, drawn in this process
# ---------------------------------------------------------------------------

def labels(layout, kit):
    top = layout.top_cells()[0]
    found = {}
    for metal in ("met1", "met2"):
        index = layout.find_layer(*kit.LABELS[metal])
        for shape in top.each_shape(index):
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


def test_taps_on_one_edge_at_one_pitch():
    kit = kits.load("sky130A")
    layout = tap_mux.layout(block("sky130A"), kit)
    found = labels(layout, kit)
    assert sorted(found) == sorted(tap_mux.ports(5))
    taps = [found[f"T{code}"] for code in range(32)]
    assert {metal for metal, _ in taps} == {"met2"}
    assert len({point.y for _, point in taps}) == 1
    steps = {b.x - a.x for (_, a), (_, b) in zip(taps, taps[1:])}
    assert len(steps) == 1 and steps.pop() > 0


def test_core_length_limit():
    kit = kits.load("sky130A")
    drawing = Drawing(kit, "case")
    devices.core_mosfet(drawing, "case_at", "p", 1.0, 0.15)
    with pytest.raises(ValueError, match="below the kit minimum"):
        devices.core_mosfet(drawing, "case_short", "p", 1.0, 0.145)


def test_high_voltage_finger_unchanged():
    kit = kits.load("sky130A")
    drawing = Drawing(kit, "hv")
    for polarity, width, y in (("n", 3.36, 0), ("p", 2.40, 6000)):
        device = devices.mosfet(drawing, f"hv_{polarity}", polarity, width, 0.5)
        drawing.place(drawing.top, device.cell, 0, y)
    assert hashlib.sha256(gds_bytes(drawing.layout)).hexdigest() == HV_FINGERS


def test_no_core_gate_at_minimum_length():
    for kit in KITS:
        _, _, length = tap_mux.SIZES[kit]
        assert length >= 0.25
    assert sorted(tap_mux.SIZES) == sorted(KITS)
