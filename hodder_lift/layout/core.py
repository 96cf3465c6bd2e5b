# ---------------------------------------------------------------------------
# core.py: thin-oxide switches, inverter and row plan
# ---------------------------------------------------------------------------

import dataclasses
import math

import klayout.db as db

from .draw import Box, nm

# Orientations of a placed device: the P device is mirrored in y so that
# both gate contacts face the band between the diffusions, and the odd
# switch of a pair is mirrored in x so that the drains face each other
R0, MX, MY, R180 = db.Trans.R0, db.Trans.M90, db.Trans.M0, db.Trans.R180


@dataclasses.dataclass
class Placed:
    diff:    Box
    source:  Box
    drain:   Box
    gate:    Box
    implant: Box


@dataclasses.dataclass
class Plan:
    """Row geometry in nm, from the bottom of the p-tap strip."""
    tap:        int     # tap strip height
    n_diff:     tuple   # (y1, y2) of the n diffusion
    p_diff:     tuple
    lines:      tuple   # centres of the three control lines, bottom up
    n_tap:      tuple   # (y1, y2) of the n-tap strip
    height:     int     # row pitch
    line:       int     # control line width
    stack:      int     # metal 2 pad of a via stack
    half:       int     # gate centre to the centre of a pair
    source:     int     # gate centre to its source strip centre


def rule(kit, key):
    return nm(kit.CORE_RULES[key])


def up(drawing, value):
    return -(-value // drawing.grid) * drawing.grid


def as_box(box):
    return Box(box.left, box.bottom, box.right, box.top)


def transformed(box, trans):
    return as_box(db.Box(box.x1, box.y1, box.x2, box.y2).transformed(trans))


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

class Device:
    """One core device cell, placed by its gate centre."""

    def __init__(self, drawing, name, polarity, width, length):
        self.mosfet = drawing.kit.core_mosfet(drawing, name, polarity, width, length)
        self.polarity = polarity
        mend(drawing, self.mosfet)

    def place(self, drawing, parent, x, y_diff, orientation):
        """Instance with its gate centre at x and its diffusion from y_diff up."""
        m = self.mosfet
        diff  = transformed(m.diff, orientation)
        gate  = transformed(m.gate, orientation)
        trans = db.Trans(orientation, x - gate.cx, y_diff - diff.y1)
        parent.insert(db.CellInstArray(m.cell.cell_index(), trans))
        implant = m.implant if m.implant is not None else m.diff
        return Placed(*(transformed(box, trans) for box in (m.diff, m.source, m.drain, m.gate, implant)))


# ---------------------------------------------------------------------------
# Short fingers
# ---------------------------------------------------------------------------

def mend(drawing, mosfet):
    """Strips of a short kit finger pulled back to the kit's spacing.

    The SKY130 finger leaves its li strips the gate length apart, under li.3
    below L 0.17 um, so their inner edges are trimmed; the 0.08 um ends
    around the contacts remain (li.5). On SG13G2 the metal 1 strips of the
    PCell reach the diffusion's end, 0.17 um from the corners of the added
    gate pad below L 0.22 um, so they stop short of M1.b.
    """
    kit  = drawing.kit
    grid = drawing.grid
    if "li" in kit.LAYERS:
        gap, space = mosfet.drain.x1 - mosfet.source.x2, nm(kit.RULES["li_space"])
        if gap < space:
            trim = -(-(space - gap) // (2 * grid)) * grid
            source, drain = mosfet.source, mosfet.drain
            layers = [drawing.layer("li")]
            redraw(mosfet.cell, layers, source, Box(source.x1, source.y1, source.x2 - trim, source.y2))
            redraw(mosfet.cell, layers, drain, Box(drain.x1 + trim, drain.y1, drain.x2, drain.y2))
        return

    space = nm(kit.CORE_RULES["met1_corner_space"])
    pad   = mosfet.gate
    for role in ("source", "drain"):
        strip  = getattr(mosfet, role)
        across = max(pad.x1 - strip.x2, strip.x1 - pad.x2, 0)
        if across >= space:
            continue
        top = (pad.y1 - math.isqrt(space * space - across * across - 1) - 1) // grid * grid
        if strip.y2 > top:
            new = Box(strip.x1, strip.y1, strip.x2, top)
            redraw(mosfet.cell, drawing.layout.layer_indexes(), strip, new)
            setattr(mosfet, role, new)


def redraw(cell, layers, old, new):
    """Every box equal to old on the layers replaced by new."""
    for index in layers:
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            if shape.is_box() and (shape.box.left, shape.box.bottom, shape.box.right, shape.box.top) == \
                    (old.x1, old.y1, old.x2, old.y2):
                shapes.replace(shape, db.Box(new.x1, new.y1, new.x2, new.y2))


def via_stack(drawing, cell, x, y, plan):
    """Metal 1 to metal 3 at one point, with a metal 2 pad of the kit's least area."""
    side = drawing.via_size("via")
    drawing.via(cell, "via", snapped(drawing, Box(x - side // 2, y - side // 2, x - side // 2 + side,
                                                  y - side // 2 + side)))
    side = drawing.via_size("via2")
    drawing.via(cell, "via2", snapped(drawing, Box(x - side // 2, y - side // 2, x - side // 2 + side,
                                                   y - side // 2 + side)))
    pad = plan.stack
    drawing.box(cell, "met2", snapped(drawing, Box(x - pad // 2, y - pad // 2, x - pad // 2 + pad,
                                                   y - pad // 2 + pad)))


def via1(drawing, cell, x, y):
    side = drawing.via_size("via")
    return drawing.via(cell, "via", snapped(drawing, Box(x - side // 2, y - side // 2, x - side // 2 + side,
                                                         y - side // 2 + side)))


def snapped(drawing, box):
    return box.moved(drawing.snap(box.x1) - box.x1, drawing.snap(box.y1) - box.y1)


# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

def plan(drawing, n, p):
    """Row heights and pair spacing shared by the inverters and the switch pairs."""
    kit = drawing.kit
    via_side  = drawing.via_size("via")
    via2_side = drawing.via_size("via2")
    stack = up(drawing, max(via_side, via2_side, math.ceil(math.sqrt(kit.CORE_RULES["met2_area"]) * 1000)))
    line  = max(via2_side, rule(kit, "met3_width"))
    pad   = max(n.mosfet.gate.height, p.mosfet.gate.height)
    pad_w = max(n.mosfet.gate.width, p.mosfet.gate.width)

    # control lines: one over each gate contact row and one between
    pitch = max(line + rule(kit, "met3_space"), stack + rule(kit, "met2_space"),
                rule(kit, "met1_space") + (via_side + pad) // 2 + drawing.grid)
    pitch = up(drawing, pitch)

    # n diffusion above the p-tap strip, clear of both implants
    tap      = rule(kit, "tap_width")
    n_over   = max(implant_overhang(n.mosfet), rule(kit, "implant_gate_space"))
    n_y1     = up(drawing, tap + max(rule(kit, "diff_tap_space"), n_over + rule(kit, "implant_enclosure")))
    n_y2     = n_y1 + n.mosfet.diff.height
    line_a   = n_y1 + n.mosfet.gate.cy - n.mosfet.diff.y1
    lines    = (line_a, line_a + pitch, line_a + 2 * pitch)

    # p diffusion mirrored above, its gate contact on the third line
    p_y1 = lines[2] - (p.mosfet.diff.y2 - p.mosfet.gate.cy)
    p_y2 = p_y1 + p.mosfet.diff.height
    if p_y1 - rule(kit, "nwell_pdiff_enc") < n_y2 + rule(kit, "nwell_ndiff_space"):
        raise ValueError("the n-well edge has no room between the diffusions")
    p_over  = implant_overhang(p.mosfet)
    tap_y1  = up(drawing, p_y2 + max(rule(kit, "diff_tap_space"), p_over + rule(kit, "implant_enclosure")))
    tap_y2  = tap_y1 + tap
    height  = up(drawing, tap_y2 + rule(kit, "nwell_ntap_enc") + rule(kit, "nwell_ptap_space") + 2 * drawing.grid)

    # pair: drains face each other across an output column between the gate pads
    diff_inner = max(n.mosfet.diff.x2 - n.mosfet.gate.cx, p.mosfet.diff.x2 - p.mosfet.gate.cx)
    half = max(diff_inner + (rule(kit, "diff_space") + 1) // 2,
               pad_w // 2 + rule(kit, "met1_space") + via_side // 2,
               (stack + rule(kit, "met2_space") + 1) // 2)
    half = up(drawing, half)
    source = n.mosfet.gate.cx - n.mosfet.source.cx
    return Plan(tap, (n_y1, n_y2), (p_y1, p_y2), lines, (tap_y1, tap_y2), height, line, stack, half, source)


def implant_overhang(mosfet):
    """Reach (nm) of a device's implant beyond its diffusion at the ends of the gate."""
    if mosfet.implant is None:
        return 0
    return max(mosfet.diff.y1 - mosfet.implant.y1, mosfet.implant.y2 - mosfet.diff.y2)


# ---------------------------------------------------------------------------
# Metal 1 columns between the n and p devices
# ---------------------------------------------------------------------------

def column(drawing, cell, lower, upper, gate, side):
    """Strip of the n device to the strip of the p device, kept off the gate pads of the band."""
    space = rule(drawing.kit, "met1_space")
    width = max(lower.width, upper.width, drawing.via_size("via"))
    if side == "left":
        x2 = min(lower.x2, upper.x2, gate.x1 - space)
        x1 = x2 - width
    else:
        x1 = max(lower.x1, upper.x1, gate.x2 + space)
        x2 = x1 + width
    drawing.box(cell, "met1", Box(min(x1, lower.x1), lower.y1, max(x2, lower.x2), lower.y2))
    drawing.box(cell, "met1", Box(min(x1, upper.x1), upper.y1, max(x2, upper.x2), upper.y2))
    return drawing.box(cell, "met1", Box(x1, lower.y1, x2, upper.y2))


def stub(drawing, cell, pad, y):
    """Gate pad extended in metal 1 to a control line at y."""
    reach = drawing.via_size("via") // 2
    return drawing.box(cell, "met1", Box(pad.x1, min(pad.y1, y - reach), pad.x2, max(pad.y2, y + reach)))


# ---------------------------------------------------------------------------
# Transmission gate pair
# ---------------------------------------------------------------------------

def pair(drawing, name, n, p, plan):
    """Two transmission gates, even on the left, odd on the right, drains joined at x = 0.

    Each gate contact of the even switch's n device and the odd switch's p
    device reaches the middle line; the other two sit on the outer lines.
    """
    cell = drawing.new_cell(name)
    line_a, line_b, line_c = plan.lines
    even_n = n.place(drawing, cell, -plan.half, plan.n_diff[0], R0)
    even_p = p.place(drawing, cell, -plan.half, plan.p_diff[0], MY)
    odd_n  = n.place(drawing, cell, plan.half, plan.n_diff[0], MX)
    odd_p  = p.place(drawing, cell, plan.half, plan.p_diff[0], R180)

    # sources out to the sides, drains to the output column
    sources = (column(drawing, cell, even_n.source, even_p.source, even_n.gate, "left"),
               column(drawing, cell, odd_n.source, odd_p.source, odd_n.gate, "right"))
    space = rule(drawing.kit, "met1_space")
    drawing.box(cell, "met1", Box(even_n.drain.x1, even_n.drain.y1, odd_n.drain.x2, even_n.drain.y2))
    drawing.box(cell, "met1", Box(even_p.drain.x1, even_p.drain.y1, odd_p.drain.x2, even_p.drain.y2))
    drawing.box(cell, "met1", Box(even_n.gate.x2 + space, even_n.drain.y1, odd_n.gate.x1 - space, even_p.drain.y2))

    # gates onto the control lines
    stub(drawing, cell, even_n.gate, line_b)
    stub(drawing, cell, odd_p.gate, line_b)
    via_stack(drawing, cell, even_n.gate.cx, line_b, plan)
    via_stack(drawing, cell, odd_p.gate.cx, line_b, plan)
    via_stack(drawing, cell, odd_n.gate.cx, line_a, plan)
    via_stack(drawing, cell, even_p.gate.cx, line_c, plan)

    # tree connections: inputs on the n source strips, output on the p drains
    inputs = []
    for device in (even_n, odd_n):
        via1(drawing, cell, device.source.cx, device.source.cy)
        inputs.append((device.source.cx, device.source.cy))
    output = (0, even_p.drain.cy)
    via1(drawing, cell, *output)
    implants = {"n": even_n.implant.union(odd_n.implant), "p": even_p.implant.union(odd_p.implant)}
    return cell, inputs, output, implants


# ---------------------------------------------------------------------------
# Inverter
# ---------------------------------------------------------------------------

def inverter(drawing, name, n, p, plan):
    """Inverter at x = 0: input on the outer lines, output on the middle line."""
    cell = drawing.new_cell(name)
    line_a, line_b, line_c = plan.lines
    lower = n.place(drawing, cell, 0, plan.n_diff[0], R0)
    upper = p.place(drawing, cell, 0, plan.p_diff[0], MY)

    # input column and its two lines
    drawing.box(cell, "met1", Box(lower.gate.x1, lower.gate.y1, lower.gate.x2, upper.gate.y2))
    via_stack(drawing, cell, lower.gate.cx, line_a, plan)
    via_stack(drawing, cell, lower.gate.cx, line_c, plan)

    # output column onto the middle line
    output = column(drawing, cell, lower.drain, upper.drain, lower.gate, "right")
    via_stack(drawing, cell, output.cx, line_b, plan)

    # sources to the tap strips
    drawing.box(cell, "met1", Box(lower.source.x1, plan.tap - 10, lower.source.x2, lower.source.y2))
    drawing.box(cell, "met1", Box(upper.source.x1, upper.source.y1, upper.source.x2, plan.n_tap[0] + 10))
    implants = {"n": lower.implant, "p": upper.implant}
    return cell, (lower.gate.cx, line_a), (output.cx, line_b), implants


# ---------------------------------------------------------------------------
# Tap strips
# ---------------------------------------------------------------------------

def tap_strip(drawing, cell, polarity, box):
    """Tap diffusion with its contacts and metal along a row."""
    kit = drawing.kit
    for layer in kit.TAP_LAYERS:
        drawing.box(cell, layer, box)
    enclosure = rule(kit, "tap_cut_enc")
    for kind in kit.TAP_CUTS:
        drawing.cut_array(cell, kind, box.grow(-enclosure))
    return box
