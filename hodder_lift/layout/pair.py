# ---------------------------------------------------------------------------
# pair.py: common-centroid pair of core devices
# ---------------------------------------------------------------------------

import dataclasses
from collections import Counter, namedtuple

import klayout.db as db

from . import core
from .draw import Box, nm
from .wells import sides, tap_ring

PORTS = ("D1", "D2", "G1", "G2", "S", "B")

# drain and gate of each device
NETS = {"A": ("D1", "G1"), "B": ("D2", "G2")}

# boundary beyond the drawn shapes (um)
MARGIN = 0.50

Sizes  = namedtuple("Sizes", "polarity width length fingers")
Pin    = namedtuple("Pin", "metal box")
Finger = namedtuple("Finger", "device row channel")


def rows(fingers):
    """Devices of each row from left to right, bottom row first, dummies left out.

    The second row is the first with A and B exchanged, so that each device
    has half its fingers in each row and the same sum of positions.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"{fingers!r} fingers a device: the pair needs an even count of 2 or more")
    if fingers == 2:
        return ("ABBA",)
    lower = "".join("ABBA"[index % 4] for index in range(fingers))
    return (lower, lower.translate(str.maketrans("AB", "BA")))


def line_order(row):
    """Devices on the near and far line of a row; the order alternates between rows."""
    return ("A", "B") if row % 2 == 0 else ("B", "A")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def cards(kit, sizes, nets=None):
    """One card a finger and a dummy, in drawn order; nets maps the ports to the parent's nets."""
    nets = dict(zip(PORTS, PORTS)) if nets is None else dict(nets)
    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise ValueError(f"no net given for the pair's ports {' '.join(missing)}")

    found, counts = [], Counter()
    for letters in rows(sizes.fingers):
        for device in ("dummy",) + tuple(letters) + ("dummy",):
            counts[device] += 1
            if device == "dummy":
                name, drain, gate, source = f"DUMMY{counts[device]}", nets["B"], nets["B"], nets["B"]
            else:
                drain_port, gate_port = NETS[device]
                name, drain, gate, source = f"{device}{counts[device]}", nets[drain_port], nets[gate_port], nets["S"]
            card = kit.core_card(name, sizes.polarity, drain, gate, source, nets["B"], sizes.width, sizes.length)
            found.append(single(card))
    return found


def single(card):
    """Card without the multiplier, which the SG13G2 card gives as m=1."""
    words = card.split()
    multipliers = [word for word in words if word.lower().startswith("m=")]
    if any(word.lower() != "m=1" for word in multipliers):
        raise ValueError(f"a finger's card carries a multiplier: {card}")
    return " ".join(word for word in words if word not in multipliers)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Pair:
    """Drawn pair, boundary from the origin; pins and fingers in the cell's own coordinates."""
    cell:     object
    sizes:    Sizes
    boundary: Box
    pins:     dict
    fingers:  list

    def place(self, parent, x, y):
        """Instance with the lower left corner of its boundary at (x, y) nm; pins in the parent."""
        parent.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(x, y)))
        return {port: Pin(pin.metal, pin.box.moved(x, y)) for port, pin in self.pins.items()}


def up(value, step):
    return -(-value // step) * step


def draw(drawing, name, sizes, boundary=True):
    """Pair as a new cell name, its pins labelled in that cell.

    The finger cell takes the name finger_NAME. A cell whose name starts with
    cc_pair is read by the centroid check as a pair, so the parts of a pair
    named so must not share the prefix.
    """
    kit     = drawing.kit
    pattern = rows(sizes.fingers)
    if sizes.polarity not in ("n", "p"):
        raise ValueError(f"polarity {sizes.polarity!r}: the pair takes n or p")
    cell   = drawing.new_cell(name)
    device = core.Device(drawing, f"finger_{name}", sizes.polarity, sizes.width, sizes.length)
    mosfet = device.mosfet
    grid   = drawing.grid

    # Widths and pitches are whole pairs of grid steps, so that half of any
    # (a line centre, the middle trunk) still falls on the grid.
    pair_grid = 2 * grid

    def rule(key):
        return core.rule(kit, key)

    # wire widths and line pitch
    via   = drawing.via_size("via")
    via2  = drawing.via_size("via2")
    line  = up(max(via, via2, rule("met2_width")), pair_grid)
    trunk = up(max(via2, rule("met3_width")), pair_grid)
    space = max(rule("met1_space"), rule("met2_space"))
    step  = line + space

    # finger pitch: diffusion spacing, and the metal 1 of neighbouring strips and stubs
    centre = mosfet.gate.cx
    left   = min(mosfet.source.x1, mosfet.source.cx - via // 2) - centre
    right  = max(mosfet.drain.x2, mosfet.drain.cx + via // 2) - centre
    pitch  = up(max(mosfet.diff.width + rule("diff_space"), right - left + rule("met1_space")), pair_grid)

    # Lines of a row from its diffusion: the drains and then the source below,
    # the gates above. The source line lies outermost, so that what the parent
    # draws above or below the pair faces the common source, not one drain.
    gate_top = mosfet.gate.y2 - mosfet.diff.y1
    drain_y  = (-(line // 2), -(line // 2) - step)
    source_y = drain_y[1] - step
    gate_y   = (gate_top + line // 2, gate_top + line // 2 + step)

    # trunks: G1 and D1 over the left dummies, G2 and D2 mirrored on the right, S in the middle
    slots  = len(pattern[0]) + 2
    last   = (slots - 1) * pitch
    offset = up(trunk + rule("met3_space"), pair_grid) // 2
    trunks = {"G1": -offset, "D1": offset, "D2": last - offset, "G2": last + offset, "S": last // 2}
    span   = (-offset - trunk // 2, last + offset + trunk // 2)

    # Odd rows are mirrored in y and face the row below across their gate
    # lines, so that every line of D1 (G1) is the mirror image of a line of
    # D2 (G2) and has the same neighbours.
    frames = []
    for row in range(len(pattern)):
        if row == 0:
            frames.append((0, 1))
        elif row % 2:
            frames.append((frames[-1][0] + 2 * gate_y[1] + step, -1))
        else:
            frames.append((frames[-1][0] - 2 * source_y + step, 1))

    # fingers and dummies
    fingers, placed_rows, levels = [], [], []
    for row, letters in enumerate(pattern):
        origin, sign = frames[row]

        def at(y):
            return origin + sign * y

        def start(strip):
            return strip.y1 + via if sign > 0 else strip.y2 - via

        if sign > 0:
            placed = [device.place(drawing, cell, slot * pitch, origin, core.R0) for slot in range(slots)]
        else:
            placed = [device.place(drawing, cell, slot * pitch, origin - mosfet.diff.height, core.MY)
                      for slot in range(slots)]
        placed_rows.append(placed)
        half = nm(sizes.length) // 2
        for slot, letter in enumerate("-" + letters + "-"):
            gate = placed[slot].gate
            channel = Box(gate.cx - half, placed[slot].diff.y1, gate.cx + half, placed[slot].diff.y2)
            fingers.append(Finger("dummy" if letter == "-" else letter, row, channel))

        # lines across the whole width, so that every line has the same length
        near, far = line_order(row)
        lines = {"S": at(source_y),
                 NETS[near][0]: at(drain_y[0]), NETS[far][0]: at(drain_y[1]),
                 NETS[near][1]: at(gate_y[0]), NETS[far][1]: at(gate_y[1])}
        for y in lines.values():
            drawing.box(cell, "met2", Box(span[0], y - line // 2, span[1], y + line // 2))
        levels.extend(lines.values())

        # Every stub reaches the far line of its kind, so that A and B stubs
        # have one length and each crosses the other device's line once.
        for finger, letter in zip(placed[1:-1], letters):
            drain, gate = NETS[letter]
            x = finger.gate.cx
            stub(drawing, cell, x, finger.gate.cy, at(gate_y[1] + via // 2), via)
            core.via1(drawing, cell, x, lines[gate])
            x = finger.drain.cx
            stub(drawing, cell, x, start(finger.drain), at(drain_y[1] - via // 2), via)
            core.via1(drawing, cell, x, lines[drain])
            x = finger.source.cx
            stub(drawing, cell, x, start(finger.source), at(source_y - via // 2), via)
            core.via1(drawing, cell, x, lines["S"])

        # trunks onto the lines of their own net
        for port, x in trunks.items():
            drawing.via(cell, "via2", Box(x - via2 // 2, lines[port] - via2 // 2,
                                          x - via2 // 2 + via2, lines[port] - via2 // 2 + via2))

        # one implant over the row, so that no notch lies between fingers
        layer = kit.IMPLANT[sizes.polarity]
        if layer:
            cover = placed[0].implant
            for finger in placed[1:]:
                cover = cover.union(finger.implant)
            drawing.box(cell, layer, cover)

    bottom = min(levels) - line // 2
    top    = max(levels) + line // 2
    pins = {port: Pin("met3", drawing.box(cell, "met3", Box(x - trunk // 2, bottom, x + trunk // 2, top)))
            for port, x in trunks.items()}

    # guard ring, clear of the end dummies by the tap spacing and both implants
    first, end = placed_rows[0][0], placed_rows[0][-1]
    overhang = max(first.diff.x1 - first.implant.x1, first.implant.x2 - first.diff.x2,
                   first.diff.y1 - first.implant.y1, first.implant.y2 - first.diff.y2, 0)
    gap = up(max(rule("diff_tap_space"), overhang + rule("implant_enclosure"),
                 rule("implant_gate_space") + rule("implant_enclosure")), grid)
    inner = Box(first.diff.x1 - gap, bottom - space, end.diff.x2 + gap, top + space)
    inner = Box(inner.x1 - inner.x1 % grid, inner.y1 - inner.y1 % grid,
                up(inner.x2, grid), up(inner.y2, grid))
    ring_polarity = "p" if sizes.polarity == "n" else "n"
    width = kit.CORE_RULES["tap_width"]
    outer = tap_ring(drawing, cell, ring_polarity, inner, width)
    pins["B"] = Pin("met1", sides(outer, nm(width))[0])
    if sizes.polarity == "p":
        drawing.box(cell, "nwell", outer.grow(rule("nwell_ntap_enc")))

    # dummies: drain, gate and source onto the ring
    for placed in placed_rows:
        left_dummy, right_dummy = placed[0], placed[-1]
        low  = min(left_dummy.source.y1, left_dummy.drain.y1, left_dummy.gate.y1)
        high = max(left_dummy.source.y2, left_dummy.drain.y2, left_dummy.gate.y2)
        drawing.box(cell, "met1", Box(inner.x1 - nm(width) // 2, low, left_dummy.drain.x2, high))
        drawing.box(cell, "met1", Box(right_dummy.source.x1, low, inner.x2 + nm(width) // 2, high))

    # boundary from the origin
    drawn = core.as_box(cell.bbox()).grow(nm(MARGIN))
    x1, y1 = drawn.x1 - drawn.x1 % grid, drawn.y1 - drawn.y1 % grid
    edge = Box(0, 0, up(drawn.x2, grid) - x1, up(drawn.y2, grid) - y1)
    cell.transform(db.Trans(-x1, -y1))
    pins    = {port: Pin(pin.metal, pin.box.moved(-x1, -y1)) for port, pin in pins.items()}
    fingers = [Finger(finger.device, finger.row, finger.channel.moved(-x1, -y1)) for finger in fingers]
    if boundary:
        drawing.box(cell, "boundary", edge)

    # labels at the middle of each pin
    pins = {port: pins[port] for port in PORTS}
    for port, pin in pins.items():
        drawing.label(cell, pin.metal, port, pin.box.cx, pin.box.cy)
    return Pair(cell, sizes, edge, pins, fingers)


def stub(drawing, cell, x, y1, y2, width):
    """Metal 1 column of width centred on x from y1 to y2."""
    return drawing.box(cell, "met1", Box(x - width // 2, y1, x - width // 2 + width, y2))
