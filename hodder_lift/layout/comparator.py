# ---------------------------------------------------------------------------
# comparator.py: mirrored floor plan and channel wiring
# ---------------------------------------------------------------------------

import dataclasses
import math
import statistics
from collections import defaultdict

import klayout.db as db

from hodder_lift.cells import cc_pair
from hodder_lift.cells import comparator as schematic

from . import core, pair
from .draw import Box, Drawing, nm
from .resistor import pitch as resistor_pitch
from .wells import tap_ring

NAME = schematic.NAME

# Rows above the input pair, bottom up: polarity, mirrored pairs from the
# outside in, and the device on the axis. Devices that no row names fill a
# logic row of each polarity above them, mirrored pairs first.
ROWS = (
    ("n", (("MHA", "MHB"), ("MKA", "MKB"), ("MT0", "MT1")), "MB"),
    ("n", (("MIA", "MIB"), ("MNA", "MNB"), ("MLA", "MLB")), "MC1"),
    ("p", (("MRA", "MRB"), ("MPA", "MPB")), "MC2"),
)

# Pins on metal 3 at the sides: the sides reached and the channel, lowest or
# highest of those the net uses. A pin drawn to both sides keeps its wire
# symmetric about the axis, so that it couples alike into A and B nets.
SIDE_PINS = {
    #          sides               channel
    "IBIAS":  (("left", "right"),  "lowest"),
    "SAMPLE": (("left", "right"),  "highest"),
    "CMP":    (("right",),         "lowest"),
}

SUPPLIES = ("VDD", "VSS")

# Nets whose tracks and columns keep an empty neighbour on each side, since
# an imbalance of a fraction of a femtofarad between A and B shows at the input
GUARDED = ("CA", "CB", "DA", "DB", "IA", "IB", "OA", "OB")

# floor plan (nm)
MARGIN        = 500
DEVICE_GAP    = 250
STRAP         = 800
STRAP_GAP     = 600
RAIL          = 600
RING_GAP      = 1000
METAL_GAP     = 300
CHANNEL_LEAST = 1000

# columns searched on each side of a spine's preferred place
LEAST_COLUMNS = 200

SWAP = {"A": "B", "B": "A"}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Card:
    name:     str
    kind:     str       # "mos", "res" or "pair"
    nets:     tuple
    polarity: str = ""
    width:    float = 0.0
    length:   float = 0.0


def number(text):
    return float(text.lower().removesuffix("u"))


def cards(text, kit):
    """Cards of the comparator's netlist by name."""
    models = {model: polarity for polarity, model in kit.CORE_DEVICES.items()}
    found  = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        name   = words[0][1:]
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        plain  = [word for word in words[1:] if "=" not in word]
        model, nets = plain[-1], tuple(plain[:-1])
        if model in models and len(nets) == 4:
            body = "VSS" if models[model] == "n" else "VDD"
            if nets[3] != body:
                raise ValueError(f"{name}: body on {nets[3]}, but the layout ties it to {body}")
            card = Card(name, "mos", nets, models[model], number(values["w"]), number(values["l"]))
        elif model == kit.RESISTOR["model"] and len(nets) == 3:
            if nets[2] != "VSS":
                raise ValueError(f"{name}: resistor bulk on {nets[2]}, but the layout ties it to VSS")
            card = Card(name, "res", nets, length=number(values["l"]))
        elif model == cc_pair.NAME and len(nets) == len(pair.PORTS):
            card = Card(name, "pair", nets)
        else:
            raise ValueError(f"{name}: no layout for a {model} with {len(nets)} nets")
        found[name] = card
    return found


def partner(name, names):
    """Name that differs from name by one A and B swapped, or None."""
    found = {name[:i] + SWAP[letter] + name[i + 1:] for i, letter in enumerate(name) if letter in SWAP}
    found &= set(names)
    if len(found) > 1:
        raise ValueError(f"{name}: more than one mirror partner, {' '.join(sorted(found))}")
    return found.pop() if found else None


def a_first(first, second):
    """The two names with the A side first."""
    for a, b in zip(first, second):
        if a != b:
            return (first, second) if a == "A" else (second, first)
    raise ValueError(f"{first} and {second} are the same name")


class Mirror:
    """Net of the other side for each net of a mirrored pair of devices."""

    def __init__(self):
        self.nets = {}

    def join(self, first, second, where):
        for a, b in ((first, second), (second, first)):
            if self.nets.setdefault(a, b) != b:
                raise ValueError(f"{where}: net {a} would mirror both {self.nets[a]} and {b}")

    def devices(self, first, second):
        if (first.kind, first.polarity, first.width, first.length) != \
                (second.kind, second.polarity, second.width, second.length):
            raise ValueError(f"{first.name} and {second.name} are mirrored but differ in size")
        for a, b in zip(first.nets, second.nets):
            self.join(a, b, f"{first.name} and {second.name}")

    def __call__(self, net):
        return self.nets.get(net, net)


# ---------------------------------------------------------------------------
# Geometry shared by the blocks and the channels
# ---------------------------------------------------------------------------

class Geometry:
    """Wire widths and pitches (nm) of the kit."""

    def __init__(self, drawing):
        kit = drawing.kit
        self.grid = drawing.grid

        def rule(key):
            return core.rule(kit, key)

        self.via1   = drawing.via_size("via")
        self.via2   = drawing.via_size("via2")
        self.via3   = drawing.via_size("via3")
        self.line   = self.even(rule("met2_width"))
        # metal 4 takes the metal 3 values, which both kits share
        self.track  = self.even(max(self.via2, self.via3, rule("met3_width")))
        self.pitch  = self.even(self.track + rule("met3_space"))
        self.spine  = self.track
        self.column = self.even(self.spine + rule("met3_space"))
        self.space  = rule("met3_space")
        self.clear  = self.even(max(self.via1, self.via2) + rule("met2_space"))
        self.edge   = self.pitch
        self.length = self.even(max(2 * self.track, int(kit.CORE_RULES["met2_area"] * 1e6) // self.track))

    def even(self, value):
        step = 2 * self.grid
        return -(-value // step) * step

    def up(self, value):
        return -(-value // self.grid) * self.grid


# ---------------------------------------------------------------------------
# Blocks: the input pair, rows of devices and the loads
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Terminal:
    net:  str
    x:    int
    y:    int       # in the block
    side: int       # +1 into the channel above, -1 into the one below


@dataclasses.dataclass
class Block:
    cell:      object
    terminals: list
    bottom:    int
    top:       int
    half:      int                                    # largest distance from the axis
    taps:      list = dataclasses.field(default_factory=list)   # (polarity, y1, y2)
    wells:     list = dataclasses.field(default_factory=list)   # (y1, y2)
    extra:     dict = dataclasses.field(default_factory=dict)
    y:         int = 0


@dataclasses.dataclass
class Part:
    card:        Card
    device:      object
    orientation: object
    x:           int = 0

    def shape(self):
        """Cell box and terminal columns with the gate centre at x = 0."""
        m = self.device.mosfet
        diff  = core.transformed(m.diff, self.orientation)
        gate  = core.transformed(m.gate, self.orientation)
        trans = db.Trans(self.orientation, -gate.cx, -diff.y1)
        outline = core.as_box(m.cell.bbox().transformed(trans))
        strips  = [core.transformed(box, trans).cx for box in (m.source, m.drain, m.gate)]
        return outline, strips


def distance(left, right, geometry):
    """Least distance between the gate centres of two neighbours in a row."""
    (a, a_columns), (b, b_columns) = left.shape(), right.shape()
    return max(a.x2 - b.x1 + DEVICE_GAP, max(a_columns) - min(b_columns) + geometry.clear)


def spread(groups, geometry):
    """Gate centres along a row: a first single on the axis, then pairs outwards, singles at the right end."""
    right = None
    for group in groups:
        part = group[-1]
        if right is None and len(group) == 1:
            part.x = 0
        elif right is None:
            part.x = geometry.up(-(-distance(group[0], part, geometry) // 2))
        else:
            part.x = geometry.up(right.x + distance(right, part, geometry))
        if len(group) == 2:
            group[0].x = -part.x
        right = part


def row_block(drawing, geometry, polarity, parts, name):
    """One row of devices of a polarity; n rows have their taps below, p rows above."""
    kit  = drawing.kit
    cell = drawing.new_cell(name)

    def rule(key):
        return core.rule(kit, key)

    tap      = rule("tap_width")
    overhang = max(core.implant_overhang(part.device.mosfet) for part in parts)
    terminals, diffs, implants = [], [], []
    if polarity == "n":
        gap  = geometry.up(max(rule("diff_tap_space"), max(overhang, rule("implant_gate_space"))
                               + rule("implant_enclosure")))
        tap_box = (0, tap)
    else:
        gap  = geometry.up(max(rule("diff_tap_space"), overhang + rule("implant_enclosure")))
        tap_box = (gap, gap + tap)
    tap_middle = (tap_box[0] + tap_box[1]) // 2
    supply = "VSS" if polarity == "n" else "VDD"

    for part in parts:
        card = part.card
        height = part.device.mosfet.diff.height
        y_diff = tap + gap if polarity == "n" else -height
        placed = part.device.place(drawing, cell, part.x, y_diff, part.orientation)
        diffs.append(placed.diff)
        implants.append(placed.implant)
        drain, gate, source = card.nets[:3]

        # source and drain: the supply straight to the taps, the rest into the channel
        for net, strip in ((source, placed.source), (drain, placed.drain)):
            if net == supply:
                if polarity == "n":
                    drawing.box(cell, "met1", Box(strip.x1, tap_middle, strip.x2, strip.y2))
                else:
                    drawing.box(cell, "met1", Box(strip.x1, strip.y1, strip.x2, tap_middle))
                continue
            y = strip.y1 + geometry.via1 // 2 if polarity == "n" else strip.y2 - geometry.via1 // 2
            square(drawing, cell, "via", strip.cx, y)
            terminals.append(Terminal(net, strip.cx, y, -1 if polarity == "n" else 1))

        # gate into the channel on its own side
        square(drawing, cell, "via", placed.gate.cx, placed.gate.cy)
        terminals.append(Terminal(gate, placed.gate.cx, placed.gate.cy, 1 if polarity == "n" else -1))

    # one implant over the row, so that no notch lies between devices
    layer = kit.IMPLANT[polarity]
    if layer:
        cover = implants[0]
        for box in implants[1:]:
            cover = cover.union(box)
        drawing.box(cell, layer, cover)

    enclosure = rule("implant_enclosure")
    bounds = core.as_box(cell.bbox())
    bottom, top = min(bounds.y1, tap_box[0] - enclosure), max(bounds.y2, tap_box[1] + enclosure)
    wells = []
    if polarity == "p":
        well = (min(box.y1 for box in diffs) - rule("nwell_pdiff_enc"), tap_box[1] + rule("nwell_ntap_enc"))
        wells.append(well)
        bottom, top = min(bottom, well[0]), max(top, well[1])
    half = max(-bounds.x1, bounds.x2)
    return Block(cell, terminals, bottom, top, half, [("p" if polarity == "n" else "n", *tap_box)], wells)


def input_block(drawing, geometry, card, ports):
    """Input pair with its drains and tail raised above it on metal 3."""
    kit   = drawing.kit
    drawn = pair.draw(drawing, cc_pair.NAME, cc_pair.SIZES[kit.NAME], boundary=False)
    cell  = drawing.new_cell(f"{NAME}_input")
    centre = drawn.pins["S"].box.cx
    pins   = drawn.place(cell, -centre, 0)
    nets   = dict(zip(pair.PORTS, card.nets))
    top    = drawn.boundary.height
    if nets["B"] != "VSS":
        raise ValueError(f"{card.name}: pair body on {nets['B']}, but the layout ties it to VSS")

    terminals, down = [], []
    for port in pair.PORTS[:-1]:
        net, pin = nets[port], pins[port]
        if net in ports:
            down.append((net, pin.box))
            continue
        drawing.box(cell, "met3", Box(pin.box.x1, pin.box.y2 - geometry.grid, pin.box.x2, top))
        x = pin.box.cx
        drawing.via(cell, "via2", Box(x - geometry.via2 // 2, top - geometry.via2 // 2,
                                      x + geometry.via2 // 2, top + geometry.via2 // 2))
        terminals.append(Terminal(net, x, top, 1))

    bounds = core.as_box(cell.bbox())
    block = Block(cell, terminals, 0, bounds.y2, max(-bounds.x1, bounds.x2))
    block.extra = {"down": down, "body": pins["B"].box}
    return block


def pattern(segments):
    """A and B of each body from left to right: ABBA in the left half, mirrored and swapped on the right."""
    half = "".join("ABBA"[index % 4] for index in range(segments))
    return half + half[::-1].translate(str.maketrans("AB", "BA"))


def chain(found, names, supply):
    """Resistor cards from the end away from the supply, each with its near and far net."""
    cards_by_net = defaultdict(list)
    for name in names:
        for net in found[name].nets[:2]:
            cards_by_net[net].append(name)
    ends = [net for net, joined in cards_by_net.items() if len(joined) == 1]
    if len(ends) != 2 or supply not in ends:
        raise ValueError(f"the bodies {' '.join(sorted(names))} form no chain from {supply}")
    net = ends[0] if ends[1] == supply else ends[1]
    order, seen = [], set()
    while True:
        following = [name for name in cards_by_net[net] if name not in seen]
        if not following:
            break
        name = following[0]
        seen.add(name)
        a, b = found[name].nets[:2]
        far = b if a == net else a
        order.append((name, net, far))
        net = far
    if len(order) != len(names):
        raise ValueError(f"the bodies {' '.join(sorted(names))} do not form one chain")
    return order


def load_block(drawing, geometry, found, mirror):
    """Both loads interleaved in one row of bodies inside a substrate ring."""
    kit = drawing.kit
    resistors = sorted(name for name, card in found.items() if card.kind == "res")
    sides = {"A": [], "B": []}
    for name in resistors:
        other = partner(name, resistors)
        if other is None:
            raise ValueError(f"{name}: resistor without a mirror partner")
        first, second = a_first(name, other)
        sides["A" if name == first else "B"].append(name)
    lengths = {found[name].length for name in resistors}
    if len(lengths) != 1 or len(sides["A"]) != len(sides["B"]):
        raise ValueError("the loads differ in body count or length")

    # each chain starts at its output, on the outer body of its side
    chains = {side: chain(found, sides[side], "VDD") for side in "AB"}
    for (a, near_a, far_a), (b, near_b, far_b) in zip(chains["A"], chains["B"]):
        mirror.devices(found[a], found[b])
        mirror.join(near_a, near_b, f"{a} and {b}")
        mirror.join(far_a, far_b, f"{a} and {b}")

    # bodies at an even pitch about the axis, each chain from the outside in
    cell   = drawing.new_cell(f"{NAME}_loads")
    device = kit.resistor(drawing, f"{NAME}_load", lengths.pop())
    step   = geometry.even(resistor_pitch(drawing, device, METAL_GAP))
    order  = pattern(len(sides["A"]))
    count  = len(order)
    places = [(2 * index - count + 1) * step // 2 for index in range(count)]
    slots  = {"A": [x for x, side in zip(places, order) if side == "A"],
              "B": [x for x, side in zip(places, order) if side == "B"][::-1]}

    terminals = []
    for side in "AB":
        for index, ((_, near, far), x) in enumerate(zip(chains[side], slots[side])):
            drawing.place(cell, device.cell, x - device.body.cx, 0)
            low, high = (near, far) if index % 2 == 0 else (far, near)
            for net, pad, direction in ((low, device.a, -1), (high, device.b, 1)):
                x_pad, y_pad = x - device.body.cx + pad.cx, pad.cy
                square(drawing, cell, "via", x_pad, y_pad)
                terminals.append(Terminal(net, x_pad, y_pad, direction))

    unit  = core.as_box(device.cell.bbox())
    array = Box(places[0] - device.body.cx + unit.x1, unit.y1, places[-1] - device.body.cx + unit.x2, unit.y2)
    ring  = tap_ring(drawing, cell, "p", array.grow(RING_GAP))
    block = Block(cell, terminals, ring.y1, ring.y2, max(-ring.x1, ring.x2))
    block.extra = {"ring": ring}
    return block


# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

def orientation(card, side):
    """A side and the axis with the source left, the B side mirrored in x; p devices with their gates below.

    An A device whose drain alone is guarded turns its source to the axis,
    so that a device on the axis meets the same net from both sides.
    """
    drain, _, source = card.nets[:3]
    turned = side != "axis" and drain in GUARDED and source not in GUARDED
    flipped = (side == "B") != turned
    if card.polarity == "n":
        return core.MX if flipped else core.R0
    return core.R180 if flipped else core.MY


def rows(drawing, geometry, found, mirror):
    """Parts of each row, named rows first, then the logic rows."""
    cells = {}

    def device(card):
        key = (card.polarity, card.width, card.length)
        if key not in cells:
            name = f"{NAME}_{card.polarity}_{card.width:.2f}_{card.length:.2f}".replace(".", "p")
            cells[key] = core.Device(drawing, name, card.polarity, card.width, card.length)
        return cells[key]

    def make(name, side):
        card = found.get(name)
        if card is None or card.kind != "mos":
            raise ValueError(f"the floor plan places {name}, which the netlist has no MOSFET of")
        return Part(card, device(card), orientation(card, side))

    planned, used = [], set()
    for polarity, pairs, centre in ROWS:
        groups = [] if centre is None else [(make(centre, "axis"),)]
        for first, second in reversed(pairs):
            groups.append((make(first, "A"), make(second, "B")))
            mirror.devices(found[first], found[second])
        used |= {centre} | {name for names in pairs for name in names}
        planned.append((polarity, groups))

    # logic rows: pairs by name, singles on the axis and then at the right end
    mosfets = [name for name, card in found.items() if card.kind == "mos"]
    for polarity in ("n", "p"):
        names = [name for name in mosfets if name not in used and found[name].polarity == polarity]
        if not names:
            continue
        pairs, singles, seen = [], [], set()
        for name in names:
            if name in seen:
                continue
            other = partner(name, names)
            if other is None:
                singles.append(name)
                seen.add(name)
                continue
            first, second = a_first(name, other)
            pairs.append((first, second))
            seen |= {first, second}
            mirror.devices(found[first], found[second])
        groups = [(make(singles[0], "axis"),)] if singles else []
        groups += [(make(first, "A"), make(second, "B")) for first, second in pairs]
        groups += [(make(name, "axis"),) for name in singles[1:]]
        planned.append((polarity, groups))
        used |= set(names)

    for polarity, groups in planned:
        spread(groups, geometry)
    return planned


# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

class Channel:
    """Horizontal metal 3 tracks between two blocks, reached by metal 2 columns."""

    def __init__(self, index):
        self.index  = index
        self.below  = []    # terminals rising from the block below
        self.above  = []    # terminals falling from the block above
        self.reach  = defaultdict(set)   # net -> further x its track must reach
        self.tracks  = {}
        self.shields = []   # tracks of VSS shields
        self.shield  = None # their span in x
        self.count   = 0
        self.y       = 0

    def nets(self):
        return sorted({t.net for t in self.below + self.above} | set(self.reach))

    def xs(self, net):
        return sorted({t.x for t in self.below + self.above if t.net == net} | self.reach[net])

    def centre(self, net, geometry):
        return self.row(self.tracks[net], geometry)

    def row(self, track, geometry):
        return self.y + geometry.edge + geometry.track // 2 + track * geometry.pitch

    def height(self, geometry):
        if not self.count:
            return CHANNEL_LEAST
        return max(CHANNEL_LEAST, 2 * geometry.edge + self.count * geometry.pitch - geometry.space)


def span(channel, net, geometry):
    """Track box of a net in x: from its first to its last point, at least the least length."""
    xs = channel.xs(net)
    x1, x2 = xs[0] - geometry.track // 2, xs[-1] + geometry.track // 2
    if x2 - x1 < geometry.length:
        grow = geometry.even(geometry.length - (x2 - x1)) // 2
        x1, x2 = x1 - grow, x2 + grow
    return x1, x2


def apart(first, second, space):
    return first[1] + space <= second[0] or second[1] + space <= first[0]


def assign(channel, mirror, geometry):
    """Tracks bottom up, left edge first, mirrored pairs on one track where they do not meet.

    A pair whose tracks meet (a cross-coupled pair) takes two neighbouring
    tracks between two VSS shields across the cell, so that each net sees
    the other on one side and VSS on the other. Guarded nets keep the
    tracks beside theirs empty over their own span.
    """
    spans = {net: span(channel, net, geometry) for net in channel.nets()}
    lower = defaultdict(set)
    for rising in channel.below:
        for falling in channel.above:
            if rising.net != falling.net and abs(rising.x - falling.x) < geometry.clear:
                lower[falling.net].add(rising.net)

    groups, seen = [], set()
    for net in sorted(spans, key=lambda each: (spans[each][0], each)):
        if net in seen:
            continue
        other = mirror(net)
        if other != net and other in spans and other not in seen:
            first, second = sorted((net, other))
            crossing = not apart(spans[first], spans[second], geometry.space)
            groups.append(("crossing" if crossing else "level", first, second))
        else:
            groups.append(("level", net))
        seen |= set(groups[-1][1:])

    taken  = defaultdict(list)
    placed = {}

    def fits(track, boxes):
        return track < 0 or all(apart(box, other, geometry.space) for box in boxes for other in taken[track])

    def ready(nets, track):
        return all(below in placed and placed[below] < track for net in nets for below in lower[net])

    track, idle = 0, 0
    while len(placed) < len(spans):
        progress = False
        for kind, *nets in groups:
            if nets[0] in placed or not ready(nets, track):
                continue
            boxes = [spans[net] for net in nets]
            guarded = [spans[net] for net in nets if net in GUARDED]
            if kind == "level" and fits(track, boxes) and fits(track - 1, guarded) and fits(track + 1, guarded):
                for row, found in ((track - 1, guarded), (track, boxes), (track + 1, guarded)):
                    taken[row].extend(found)
                placed.update((net, track) for net in nets)
                progress = True
            elif kind == "crossing" and track > 0:
                shield = channel.shield
                if fits(track - 1, [shield]) and fits(track, [boxes[0]]) and fits(track + 1, [boxes[1]]) \
                        and fits(track + 2, [shield]):
                    for row, box in ((track - 1, shield), (track, boxes[0]), (track + 1, boxes[1]),
                                     (track + 2, shield)):
                        taken[row].append(box)
                    placed[nets[0]], placed[nets[1]] = track, track + 1
                    channel.shields += [track - 1, track + 2]
                    progress = True
        idle = 0 if progress else idle + 1
        if idle > 2:
            waiting = sorted(net for net in spans if net not in placed)
            raise ValueError(f"channel {channel.index}: the nets {' '.join(waiting)} wait on each other's columns")
        track += 1
    channel.tracks = placed
    channel.count  = max([track + 1 for track, boxes in taken.items() if boxes] + [0])
    return spans


def spines(channels, mirror, geometry, terminals):
    """Metal 4 columns joining the tracks of each net that uses more than one channel.

    Mirrored nets take columns mirrored about the axis. Every other net
    takes the axis, or a column on each side once the axis is taken over its
    channels, so that the neighbours of an A column mirror those of its B
    column.
    """
    reach = defaultdict(set)
    for channel in channels:
        for net in channel.nets():
            reach[net].add(channel.index)
    needed = {net: (min(found), max(found)) for net, found in reach.items()
              if len(found) > 1 and net not in SUPPLIES}
    used = defaultdict(list)

    def free(k, net):
        low, high = needed[net]
        return all(high < a or low > b for a, b in used[k])

    def take(net, ks):
        for k in ks:
            used[k].append(needed[net])
            if net in GUARDED:
                used[k - 1].append(needed[net])
                used[k + 1].append(needed[net])
        placed[net] = ks

    def nearest(x):
        k = round(x / geometry.column)
        return sorted(range(k - LEAST_COLUMNS, k + LEAST_COLUMNS + 1),
                      key=lambda each: (abs(each * geometry.column - x), each))

    placed = {}
    for net in sorted(needed, key=lambda each: (each not in GUARDED, each)):
        other = mirror(net)
        if net in placed or other == net or other not in needed:
            continue
        first = net if statistics.median(terminals[net]) <= statistics.median(terminals[other]) else other
        second = mirror(first)
        k = next((k for k in nearest(statistics.median(terminals[first])) if k < 0 and free(k, first)
                  and free(-k, second)), None)
        if k is None:
            raise ValueError(f"no mirrored columns free for {first} and {second}")
        take(first, [k])
        take(second, [-k])
    for net in sorted(needed):
        if net in placed:
            continue
        if free(0, net):
            take(net, [0])
            continue
        reach = statistics.median(abs(x) for x in terminals[net])
        k = next((k for k in nearest(reach) if k > 0 and free(k, net) and free(-k, net)), None)
        if k is None:
            raise ValueError(f"no mirrored columns free for {net}")
        take(net, [-k, k])
    return {net: ([k * geometry.column for k in ks], needed[net]) for net, ks in placed.items()}


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def draw(design, kit):
    found    = cards(schematic.netlist(design, kit), kit)
    drawing  = Drawing(kit, NAME)
    top      = drawing.top
    geometry = Geometry(drawing)
    mirror   = Mirror()
    ports    = set(schematic.PORTS)

    # blocks bottom up: the input pair, the device rows and the loads
    pairs = [card for card in found.values() if card.kind == "pair"]
    if len(pairs) != 1:
        raise ValueError(f"the netlist holds {len(pairs)} input pairs, not 1")
    nets = dict(zip(pair.PORTS, pairs[0].nets))
    for first, second in (("D1", "D2"), ("G1", "G2")):
        mirror.join(nets[first], nets[second], pairs[0].name)
    blocks = [input_block(drawing, geometry, pairs[0], ports)]
    planned = rows(drawing, geometry, found, mirror)
    devices = {part.device.mosfet.cell.cell_index(): part.device
               for _, groups in planned for group in groups for part in group}.values()
    for index, (polarity, groups) in enumerate(planned):
        parts = [part for group in groups for part in group]
        blocks.append(row_block(drawing, geometry, polarity, parts, f"{NAME}_row{index + 1}"))
    blocks.append(load_block(drawing, geometry, found, mirror))

    # channels above each block
    channels = [Channel(index) for index in range(len(blocks))]
    terminals = defaultdict(list)
    for index, block in enumerate(blocks):
        for terminal in block.terminals:
            channel = index if terminal.side > 0 else index - 1
            if channel < 0:
                raise ValueError(f"{terminal.net} leaves the bottom block downwards")
            (channels[channel].below if terminal.side > 0 else channels[channel].above).append(terminal)
            terminals[terminal.net].append(terminal.x)
    if not channels[-1].nets():
        channels.pop()
    for net, xs in terminals.items():
        if len(xs) < 2 and net not in SUPPLIES and net not in ports:
            raise ValueError(f"net {net} has only one connection")

    columns_by_net = spines(channels, mirror, geometry, terminals)

    # half width, supply straps and the pins at the sides
    half = max([block.half for block in blocks] +
               [abs(x) + geometry.spine // 2 for xs, _ in columns_by_net.values() for x in xs])
    vdd  = geometry.even(half + STRAP_GAP)
    vss  = vdd + STRAP + STRAP_GAP
    edge = vss + STRAP + MARGIN
    straps = {"VDD": vdd + STRAP // 2, "VSS": vss + STRAP // 2}
    for net, (xs, (low, high)) in columns_by_net.items():
        for channel in channels[low:high + 1]:
            if net in channel.nets():
                channel.reach[net].update(xs)
    for channel in channels:
        for net in SUPPLIES:
            if net in channel.nets():
                channel.reach[net].update((-straps[net], straps[net]))
    side_pins = {}
    for net, (sides, which) in SIDE_PINS.items():
        using = [channel for channel in channels if net in channel.nets()]
        if not using:
            raise ValueError(f"pin {net} reaches no channel")
        channel = using[0] if which == "lowest" else using[-1]
        channel.reach[net].update(-edge if side == "left" else edge for side in sides)
        side_pins[net] = (channel, sides)

    # a net that is its own mirror reaches as far to the left as to the right
    for channel in channels:
        for net in channel.nets():
            if mirror(net) == net:
                channel.reach[net].update(-x for x in channel.xs(net))
        channel.shield = (-straps["VSS"] - geometry.track // 2, straps["VSS"] + geometry.track // 2)
        assign(channel, mirror, geometry)

    # stack: rail, blocks and channels
    rail = Box(-edge, MARGIN, edge, MARGIN + RAIL)
    y = geometry.up(rail.y2 + MARGIN)
    for index, block in enumerate(blocks):
        block.y = y - block.bottom
        y = block.y + block.top
        if index < len(channels):
            channels[index].y = y
            y += channels[index].height(geometry)
    height = geometry.up(y + MARGIN)
    for block in blocks:
        drawing.place(top, block.cell, 0, block.y)

    # tracks, columns and spines
    for channel in channels:
        pads = defaultdict(list)
        for net in channel.nets():
            x1, x2 = span(channel, net, geometry)
            y_track = channel.centre(net, geometry)
            drawing.box(top, "met3", Box(x1, y_track - geometry.track // 2, x2, y_track + geometry.track // 2))
        for index, block in enumerate(blocks):
            for terminal in block.terminals:
                target = index if terminal.side > 0 else index - 1
                if target != channel.index:
                    continue
                y_track = channel.centre(terminal.net, geometry)
                y_term  = block.y + terminal.y
                drawing.box(top, "met2", Box(terminal.x - geometry.line // 2, min(y_term, y_track),
                                             terminal.x + geometry.line // 2, max(y_term, y_track)))
                pads[(terminal.net, y_track)].append(terminal.x)
        # Columns of one net closer than a via pitch share one via, and metal 2 bridges them
        for (net, y_track), xs in pads.items():
            xs = sorted(set(xs))
            square(drawing, top, "via2", xs[0], y_track)
            for a, b in zip(xs, xs[1:]):
                if b - a < geometry.clear:
                    drawing.box(top, "met2", Box(a, y_track - geometry.via2 // 2, b, y_track + geometry.via2 // 2))
                else:
                    square(drawing, top, "via2", b, y_track)
        for track in channel.shields:
            y_track = channel.row(track, geometry)
            x1, x2 = channel.shield
            drawing.box(top, "met3", Box(x1, y_track - geometry.track // 2, x2, y_track + geometry.track // 2))
            for x in (-straps["VSS"], straps["VSS"]):
                stack(drawing, top, x, y_track, geometry)
        for net in SUPPLIES:
            if net in channel.nets():
                y_track = channel.centre(net, geometry)
                for x in (-straps[net], straps[net]):
                    if net == "VSS":
                        stack(drawing, top, x, y_track, geometry)
                    else:
                        square(drawing, top, "via2", x, y_track)
    for net, (xs, (low, high)) in columns_by_net.items():
        ys = [channel.centre(net, geometry) for channel in channels[low:high + 1] if net in channel.nets()]
        for x in xs:
            drawing.box(top, "met4", Box(x - geometry.spine // 2, min(ys) - geometry.spine // 2,
                                         x + geometry.spine // 2, max(ys) + geometry.spine // 2))
            for y_track in ys:
                square(drawing, top, "via3", x, y_track)

    # supplies: straps at both sides, taps and wells of the rows, the rail and the ring
    for sign in (-1, 1):
        drawing.box(top, "met2", Box(sign * vdd, rail.y1, sign * (vdd + STRAP), height - MARGIN))
        drawing.box(top, "met1", Box(sign * vss, rail.y1, sign * (vss + STRAP), height - MARGIN))
    drawing.box(top, "met1", rail)
    well_enclosure = core.rule(kit, "nwell_ntap_enc")
    enclosure = core.rule(kit, "implant_enclosure")
    for block in blocks:
        for polarity, y1, y2 in block.taps:
            reach = vss + STRAP if polarity == "p" else vdd + STRAP
            strip = core.tap_strip(drawing, top, polarity, Box(-reach, block.y + y1, reach, block.y + y2))
            layer = kit.IMPLANT[polarity]
            if layer:
                drawing.box(top, layer, strip.grow(enclosure))
            if polarity == "n":
                for sign in (-1, 1):
                    drawing.via(top, "via", Box(min(sign * vdd, sign * (vdd + STRAP)), strip.y1,
                                                max(sign * vdd, sign * (vdd + STRAP)), strip.y2))
        for y1, y2 in block.wells:
            drawing.box(top, "nwell", Box(-(vdd + STRAP + well_enclosure), block.y + y1,
                                          vdd + STRAP + well_enclosure, block.y + y2))

    entry = blocks[0]
    body  = entry.extra["body"].moved(0, entry.y)
    drawing.box(top, "met1", Box(body.x1, rail.y1, body.x2, body.y2))
    ring  = blocks[-1].extra["ring"].moved(0, blocks[-1].y)
    width = drawing.rule("ring_width")
    middle = drawing.snap(ring.cy)
    drawing.box(top, "met1", Box(-(vss + STRAP), middle - width, ring.x1 + width, middle + width))
    drawing.box(top, "met1", Box(ring.x2 - width, middle - width, vss + STRAP, middle + width))

    # boundary and pins
    drawing.box(top, "boundary", Box(-edge, 0, edge, height))
    labels = []
    for net, box in entry.extra["down"]:
        box = box.moved(0, entry.y)
        drawing.box(top, "met3", Box(box.x1, 0, box.x2, box.y1 + geometry.grid))
        labels.append(("met3", net, box.cx, geometry.track // 2))
    for net, (channel, sides) in side_pins.items():
        x = -edge + geometry.track // 2 if "left" in sides else edge - geometry.track // 2
        labels.append(("met3", net, x, channel.centre(net, geometry)))
    labels.append(("met1", "VSS", -edge + geometry.track // 2, rail.cy))
    drawing.box(top, "met2", Box(vdd, rail.y1, edge, rail.y2))
    labels.append(("met2", "VDD", edge - geometry.track // 2, rail.cy))
    if sorted(net for _, net, _, _ in labels) != sorted(schematic.PORTS):
        raise ValueError(f"pins drawn for {sorted(net for _, net, _, _ in labels)}, not the ports")
    for metal, net, x, y in labels:
        drawing.label(top, metal, net, x, y)

    # GDS size: mirrored halves drawn once, kit cells without repeated shapes
    cache = {}
    for block in blocks[1:]:
        fold(drawing, block.cell, cache)
    fold(drawing, top, cache)
    for device in devices:
        compact(drawing, device.mosfet.cell)
    for cell in (top, drawing.layout.cell(f"{NAME}_half")):
        if cell is not None:
            as_paths(drawing, cell, ("met2", "met3", "met4"))
    return drawing.layout


# ---------------------------------------------------------------------------
# Compaction of the GDS
# ---------------------------------------------------------------------------

def axis(cell, cache):
    """Twice the x of the vertical line a cell is mirror symmetric about, or None."""
    if cell.cell_index() not in cache:
        layout = cell.layout()
        box    = cell.bbox()
        twice  = box.left + box.right
        flip   = db.Trans(db.Trans.M90, db.Vector(twice, 0))
        equal  = all((db.Region(cell.begin_shapes_rec(index)) ^
                      db.Region(cell.begin_shapes_rec(index)).transformed(flip)).is_empty()
                     for index in layout.layer_indexes())
        cache[cell.cell_index()] = twice if equal else None
    return cache[cell.cell_index()]


def fold(drawing, cell, cache):
    """Shapes and references with a mirror image across x = 0 moved, left half, into a cell placed twice.

    Every shape stays where it was drawn; the GDS only holds the mirrored
    half once.
    """
    layout = drawing.layout
    half   = drawing.new_cell(f"{cell.name}_half")

    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        boxes  = defaultdict(list)
        for shape in shapes.each():
            if shape.is_box():
                boxes[(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)].append(shape)
        for (x1, y1, x2, y2), found in list(boxes.items()):
            if x2 > 0 or not found:
                continue
            images = boxes.get((-x2, y1, -x1, y2), [])
            while found and images:
                half.shapes(index).insert(db.Box(x1, y1, x2, y2))
                shapes.erase(found.pop())
                shapes.erase(images.pop())

    places = defaultdict(list)
    for instance in cell.each_inst():
        array = instance.cell_inst
        if array.is_regular_array() or array.is_complex():
            continue
        places[(array.cell_index, str(array.trans))].append(instance)
    moved = []
    for (child, _), found in list(places.items()):
        for instance in list(found):
            trans = instance.cell_inst.trans
            if trans.disp.x >= 0 or instance not in found:
                continue
            image = db.Trans.M90 * trans
            candidates = places.get((child, str(image)), [])
            twice = axis(layout.cell(child), cache)
            if not candidates and twice is not None and trans.rot == 0 and not trans.is_mirror():
                candidates = places.get((child, str(db.Trans(-trans.disp.x - twice, trans.disp.y))), [])
                candidates = [each for each in candidates if each is not instance]
            if not candidates:
                continue
            other = candidates.pop()
            found.remove(instance)
            half.insert(db.CellInstArray(child, trans))
            moved += [instance, other]
    for instance in moved:
        instance.delete()

    if half.is_empty():
        layout.delete_cell(half.cell_index())
        return
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans.R0))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans.M90))


def compact(drawing, cell):
    """Duplicate shapes of a kit cell removed, and each column of equal single cuts made one array reference."""
    layout = drawing.layout
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        seen = set()
        for shape in list(shapes.each()):
            key = (shape.to_s(), shape.is_text())
            if key in seen:
                shapes.erase(shape)
            seen.add(key)

    kind  = "licon"
    index = drawing.layer(kind)
    side  = nm(drawing.kit.CUTS[kind][1])
    shapes = cell.shapes(index)
    columns_at = defaultdict(list)
    for shape in shapes.each():
        box = shape.box if shape.is_box() else None
        if box is not None and box.width() == side and box.height() == side:
            columns_at[box.left].append(shape)
    for x, found in columns_at.items():
        ys = sorted(shape.box.bottom for shape in found)
        steps = {b - a for a, b in zip(ys, ys[1:])}
        if len(found) < 2 or len(steps) != 1:
            continue
        step = steps.pop()
        cut = drawing.cut_cell(kind)
        cell.insert(db.CellInstArray(cut.cell_index(), db.Trans(x, ys[0]), db.Vector(0, step), db.Vector(step, 0),
                                     len(ys), 1))
        for shape in found:
            shapes.erase(shape)


def as_paths(drawing, cell, metals):
    """Long boxes of the wiring metals written as two-point paths, which take fewer bytes in GDS."""
    for metal in metals:
        shapes = cell.shapes(drawing.layer(metal))
        for shape in list(shapes.each()):
            if not shape.is_box():
                continue
            box = shape.box
            if box.height() > box.width() and box.width() % 2 == 0:
                x = box.center().x
                line = [db.Point(x, box.bottom), db.Point(x, box.top)]
                shapes.replace(shape, db.Path(line, box.width()))
            elif box.width() > box.height() and box.height() % 2 == 0:
                y = box.center().y
                line = [db.Point(box.left, y), db.Point(box.right, y)]
                shapes.replace(shape, db.Path(line, box.height()))


def stack(drawing, cell, x, y, geometry):
    """Metal 3 down to metal 1 at one point, on a metal 2 pad of the kit's least area."""
    name = f"{NAME}_stack"
    via = drawing.layout.cell(name)
    if via is None:
        via = drawing.new_cell(name)
        square(drawing, via, "via2", 0, 0)
        square(drawing, via, "via", 0, 0)
        side = geometry.even(max(geometry.via2, math.isqrt(int(drawing.kit.CORE_RULES["met2_area"] * 1e6)) + 1))
        drawing.box(via, "met2", Box(-(side // 2), -(side // 2), side // 2, side // 2))
    drawing.place(cell, via, x, y)


def square(drawing, cell, kind, x, y):
    """Least via of a kind centred on (x, y), as a reference to one shared cell."""
    name = f"{NAME}_{kind}p"
    via = drawing.layout.cell(name)
    if via is None:
        via  = drawing.new_cell(name)
        side = drawing.via_size(kind)
        drawing.via(via, kind, Box(-(side // 2), -(side // 2), side - side // 2, side - side // 2))
    drawing.place(cell, via, x, y)
