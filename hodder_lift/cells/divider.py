# ---------------------------------------------------------------------------
# divider.py: tapped resistor ladder with capacitive divider
# ---------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from hodder_lift import sizing
from hodder_lift.layout.draw import Box, Drawing, nm
from hodder_lift.layout.resistor import footprint, pitch
from hodder_lift.layout.wells import tap_ring

from .resistor import landing, length as unit_length, riser, snapped

NAME = "divider"

# clearances (nm)
METAL_GAP   = 300
ROW_GAP     = 1000
RING_GAP    = 1000
ROUTE_GAP   = 800
CAP_GAP     = 1000
PLATE_CLEAR = 1500
BOTTOM_GAP  = 1500
EDGE_GAP    = 500

# largest single MiM (um2): MIM.g of sg13g2_maximal.drc; the SKY130 decks
# that sign off set none
LARGEST_MIM_AREA = {"ihp-sg13g2": 5625.0}

BOTTOM, TOP = 0, 1


def ports(design):
    return ("VOUT", "VSS") + tuple(f"T{code}" for code in range(2 ** design.trim_width))


# ---------------------------------------------------------------------------
# Ladder plan
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Strip:
    name:   str
    nodes:  tuple      # node at the bottom pad, node at the top pad
    role:   str        # "bottom", "step", "top" or "dummy"


@dataclasses.dataclass
class Plan:
    columns: int
    rows:    int
    strips:  dict      # (row, column) -> Strip; columns -1 and `columns` are the end dummies
    links:   list      # (row, column): metal 2 from a bottom pad to the bottom pad above
    taps:    list      # (column, side) of each tap node in row 0, code order
    vout:    tuple     # (row, column, side)


def plan(scheme):
    """Strips of the ladder in an array of rows.

    Row 0 holds the tap steps, T0 at the left, then the bottom section down
    to VSS at the right end. The top section rises from T0 at the left end
    and runs through the rows above, turning at the row ends; the places it
    leaves free in the last row are filled with dummies. Every row has a
    dummy at each end. Each strip swaps the side of the node it carries, so
    a step of strips in parallel, and the serpentine, alternates between the
    bottom and top pads.
    """
    parallel = scheme.parallel
    columns  = scheme.steps * parallel + scheme.bottom
    rows     = 1 + -(-scheme.top // columns)
    strips, links = {}, []

    # row 0: tap steps, each from T(c) to T(c + 1), then the bottom section
    taps  = [f"T{code}" for code in range(scheme.taps)]
    side  = TOP
    for step in range(scheme.steps):
        for index in range(parallel):
            nodes = (taps[step + 1], taps[step]) if side == TOP else (taps[step], taps[step + 1])
            strips[(0, step * parallel + index)] = Strip(f"RS{step}_{index + 1}", nodes, "step")
        side = 1 - side
    chain = [taps[-1]] + [f"NB{k}" for k in range(scheme.bottom - 1, 0, -1)] + ["VSS"]
    for index in range(scheme.bottom):
        high, low = chain[index], chain[index + 1]
        nodes = (high, low) if side == BOTTOM else (low, high)
        strips[(0, scheme.steps * parallel + index)] = Strip(f"RB{scheme.bottom - index}", nodes, "bottom")
        side = 1 - side
    tap_places = [(code * parallel, TOP if strips[(0, code * parallel)].nodes[1] == taps[code] else BOTTOM)
                  for code in range(scheme.taps)]

    # rows above: the top section from T0, turning at the row ends
    path = []
    for row in range(1, rows):
        order = range(columns) if row % 2 else range(columns - 1, -1, -1)
        path.extend((row, column) for column in order)
    chain = [taps[0]] + [f"NU{k}" for k in range(1, scheme.top)] + ["VOUT"]
    place, side = (0, 0), TOP
    for index in range(scheme.top):
        row, column = path[index]
        if row != place[0]:
            if side == BOTTOM:
                links.append((place[0], column))
            side = BOTTOM
        low, high = chain[index], chain[index + 1]
        nodes = (low, high) if side == BOTTOM else (high, low)
        strips[(row, column)] = Strip(f"RU{index + 1}", nodes, "top")
        place, side = (row, column), 1 - side
    vout = (place[0], place[1], side)

    # dummies: the row ends, then the places left in the last row
    count = 0
    for row in range(rows):
        for column in [-1] + [c for c in range(columns) if (row, c) not in strips] + [columns]:
            count += 1
            strips[(row, column)] = Strip(f"RD{count}", ("VSS", "VSS"), "dummy")
    return Plan(columns, rows, strips, links, tap_places, vout)


def ordered(strips):
    """Strips in netlist order: bottom, steps, top, dummies."""
    roles = ("bottom", "step", "top", "dummy")
    return sorted(strips.items(), key=lambda item: (roles.index(item[1].role), item[0][0],
                                                    item[0][1] if item[0][0] % 2 == 0 else -item[0][1]))


def square(kit, key, capacitance):
    """Side (um) of the square MiM of a capacitance, refused over the kit's largest MiM."""
    if not capacitance > 0:
        raise ValueError(f"{key}: {capacitance!r} F is no capacitance")
    side    = max(sizing.mim_side(kit, capacitance), kit.RULES["capm_width"])
    largest = LARGEST_MIM_AREA.get(kit.NAME)
    if largest is not None and side * side > largest:
        raise ValueError(f"{key}: {capacitance * 1e15:.4g} fF needs a MiM of {side:.2f} um a side, over the "
                         f"{largest:g} um2 of one MiM on {kit.NAME}")
    return side


def speedup_side(design, kit):
    """Side (um) of the speed-up MiM, VOUT to T0."""
    return square(kit, "speedup_capacitance", design.speedup_capacitance)


def balance_side(design, kit):
    """Side (um) of the balance MiM, T0 to VSS."""
    return square(kit, "balance_capacitance", design.balance_capacitance)


# ---------------------------------------------------------------------------
# MiM cells
# ---------------------------------------------------------------------------

def capacitor(drawing, name, x, y, side):
    """Square MiM of side um in a cell of its own, corner of the MIM at x, y (nm) of the top cell.

    Each MiM gets its own cell because the SG13G2 PCell is named after the
    cell that holds it. The PCell draws every Vmim cut as a shape, which
    puts a large MiM over the GDS size limit, so the cuts are redrawn as one
    array reference on the same places.
    """
    cell = drawing.new_cell(f"{NAME}_{name}")
    cap  = drawing.kit.mim(drawing, cell, x, y, side, side)
    if "vmim" in drawing.kit.LAYERS:
        for index in list(cell.each_child_cell()):
            arrayed(drawing, drawing.layout.cell(index), "vmim")
    drawing.place(drawing.top, cell, 0, 0)
    return cap


def arrayed(drawing, cell, layer):
    """Equal boxes of one layer on a full regular grid, redrawn as one array reference."""
    index = drawing.layer(layer)
    shapes = list(cell.shapes(index).each())
    if len(shapes) < 2 or not all(shape.is_box() for shape in shapes):
        return
    boxes   = [shape.box for shape in shapes]
    columns = sorted({box.left for box in boxes})
    rows    = sorted({box.bottom for box in boxes})
    sizes   = {(box.width(), box.height()) for box in boxes}
    steps   = [{b - a for a, b in zip(line, line[1:])} for line in (columns, rows)]
    if len(sizes) != 1 or len(boxes) != len(columns) * len(rows) or any(len(step) > 1 for step in steps):
        return

    width, height = sizes.pop()
    name = f"{NAME}_{layer}"
    cut  = drawing.layout.cell(name)
    if cut is None:
        cut = drawing.new_cell(name)
        cut.shapes(index).insert(db.Box(0, 0, width, height))
    elif cut.bbox() != db.Box(0, 0, width, height):
        raise ValueError(f"{layer} cuts of {width} by {height} nm differ from {name}")
    x_step = steps[0].pop() if steps[0] else 0
    y_step = steps[1].pop() if steps[1] else 0
    cell.shapes(index).clear()
    cell.insert(db.CellInstArray(cut.cell_index(), db.Trans(columns[0], rows[0]), db.Vector(x_step, 0),
                                 db.Vector(0, y_step), len(columns), len(rows)))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist(design, kit):
    scheme = sizing.divider(design)
    length = unit_length(design, kit)
    ladder = plan(scheme)
    side   = speedup_side(design, kit)
    ground = balance_side(design, kit)
    counts = {role: sum(strip.role == role for strip in ladder.strips.values())
              for role in ("bottom", "step", "top", "dummy")}

    lines = [f"* {NAME}: tapped resistor ladder, {kit.NAME}, generated by hodder_lift",
             f"* unit {kit.res_value(length):.1f} ohm nominal: {counts['bottom']} units under T{scheme.taps - 1}, "
             f"{scheme.steps} steps of {scheme.parallel} in parallel, {counts['top']} units above T0, "
             f"{counts['dummy']} dummies on VSS",
             f"* speed-up MiM {kit.mim_capacitance(side, side) * 1e15:.2f} fF from VOUT to T0, "
             f"balance MiM {kit.mim_capacitance(ground, ground) * 1e15:.2f} fF from T0 to VSS",
             f".subckt {NAME} {' '.join(ports(design))}"]
    for _, strip in ordered(ladder.strips):
        lines.append(kit.res_card(strip.name, *strip.nodes, "VSS", length))
    lines.append(kit.mim_card("C1", "T0", "VOUT", side, side))
    lines.append(kit.mim_card("C2", "T0", "VSS", ground, ground))
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def layout(design, kit):
    scheme  = sizing.divider(design)
    length  = unit_length(design, kit)
    ladder  = plan(scheme)
    drawing = Drawing(kit, NAME)
    top     = drawing.top
    rule    = drawing.rule

    # one array of unit strips, the end dummies included
    device = kit.resistor(drawing, f"{NAME}_unit", length)
    step   = pitch(drawing, device, METAL_GAP)
    unit   = footprint(device.cell)
    height = -(-(unit.height + ROW_GAP) // drawing.grid) * drawing.grid
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(0, 0), db.Vector(step, 0),
                                db.Vector(0, height), ladder.columns + 2, ladder.rows))

    def pad(row, column, side):
        return (device.b if side == TOP else device.a).moved((column + 1) * step, row * height)

    def node(row, column, side):
        strip = ladder.strips.get((row, column))
        return strip.nodes[side] if strip else None

    # one strap over each run of neighbours on one node
    for row in range(ladder.rows):
        for side in (BOTTOM, TOP):
            first = -1
            for column in range(0, ladder.columns + 2):
                if node(row, column, side) == node(row, first, side):
                    continue
                if column - first > 1:
                    left, right = pad(row, first, side), pad(row, column - 1, side)
                    drawing.box(top, "met1", Box(left.x1, left.y1, right.x2, left.y2))
                first = column

    # rows joined where a top pad meets the bottom pad above
    for (row, column), strip in ladder.strips.items():
        if node(row + 1, column, BOTTOM) == strip.nodes[TOP]:
            lower, upper = pad(row, column, TOP), pad(row + 1, column, BOTTOM)
            drawing.box(top, "met1", Box(lower.x1, lower.y1, lower.x2, upper.y2))

    # turns from a bottom pad to the row above, on metal 2 over the strip
    via_side = drawing.via_size("via")
    for row, column in ladder.links:
        upper = landing(drawing, pad(row + 1, column, BOTTOM), via_side)
        drawing.via(top, "via", upper)
        riser(drawing, top, pad(row, column, BOTTOM), upper.y2, via_side)

    # substrate ring, and the end dummies tied to it
    array = Box(unit.x1, unit.y1, unit.x2 + (ladder.columns + 1) * step, unit.y2 + (ladder.rows - 1) * height)
    ring  = tap_ring(drawing, top, "p", array.grow(RING_GAP))
    width = rule("ring_width")
    for row in range(ladder.rows):
        for side in (BOTTOM, TOP):
            left, right = pad(row, -1, side), pad(row, ladder.columns, side)
            drawing.box(top, "met1", Box(ring.x1, left.y1, left.x2, left.y2))
            drawing.box(top, "met1", Box(right.x1, right.y1, ring.x2, right.y2))

    # MiMs stand above a VSS island at the height of the ring's bottom side
    island_side = rule("cap_island")
    enclosure   = rule("cap_bottom_enc")
    down = ["via"]
    for kind in kit.CAP_VIAS:
        down.append(kind)
        if kit.CUTS[kind][5] == kit.CAP_BOTTOM:
            break
    ground_side = max([island_side] + [drawing.via_size(kind) for kind in down])
    floor       = -drawing.snap(-(ring.y1 + ground_side + CAP_GAP + enclosure))

    # speed-up MiM left of the ring: top plate to T0, bottom plate to VOUT
    t0     = landing(drawing, pad(0, 0, ladder.taps[0][1]), via_side)
    island = snapped(drawing, Box(ring.x1 - CAP_GAP - island_side, t0.cy - island_side // 2,
                                  ring.x1 - CAP_GAP, t0.cy - island_side // 2 + island_side))
    for kind in kit.CAP_VIAS:
        drawing.via(top, kind, island)
    side_um = speedup_side(design, kit)
    side    = nm(side_um)
    cap = capacitor(drawing, "speedup", drawing.snap(island.x1 - PLATE_CLEAR - side),
                    max(drawing.snap(t0.cy - side // 2), floor), side_um)
    drawing.box(top, kit.CAP_TOP, Box(cap.top.x2 - island_side, island.y1, island.x2, island.y2))
    drawing.box(top, "met2", Box(island.cx, t0.y1, t0.cx, t0.y2))

    plate = snapped(drawing, Box(cap.bottom.x1, cap.bottom.y2 + CAP_GAP,
                                 cap.bottom.x1 + island_side, cap.bottom.y2 + CAP_GAP + island_side))
    drawing.box(top, kit.CAP_BOTTOM, Box(plate.x1, cap.bottom.y2 - drawing.grid, plate.x2, plate.y2))
    for kind in down[1:]:
        drawing.via(top, kind, plate)

    # balance MiM left of the speed-up MiM: top plate joined to the other
    # on T0, bottom plate down to the VSS island
    side_um = balance_side(design, kit)
    side    = nm(side_um)
    right   = drawing.snap(cap.bottom.x1 - BOTTOM_GAP - enclosure)
    balance = capacitor(drawing, "balance", right - side, max(drawing.snap(t0.cy - side // 2), floor), side_um)
    drawing.box(top, kit.CAP_TOP, Box(balance.top.x2 - island_side, island.y1, cap.top.x1 + island_side, island.y2))
    for name, plate_top in (("speed-up", cap.top), ("balance", balance.top)):
        if not (plate_top.y1 <= island.y1 and island.y2 <= plate_top.y2):
            raise ValueError(f"the {name} MiM's top plate misses the T0 strap at {island.y1}..{island.y2} nm")

    ground = snapped(drawing, Box(balance.bottom.x2 - ground_side, ring.y1, balance.bottom.x2, ring.y1 + ground_side))
    for kind in down:
        drawing.via(top, kind, ground)
    drawing.box(top, kit.CAP_BOTTOM, Box(ground.x1, ground.y1, ground.x2, balance.bottom.y1 + drawing.grid))
    drawing.box(top, "met1", Box(ground.x1, ground.y1, ring.x1 + width, ground.y2))

    # VOUT up over the ring, then left and down to the bottom plate
    row, column, vout_side = ladder.vout
    route  = ring.y2 + ROUTE_GAP
    rise   = riser(drawing, top, pad(row, column, vout_side), route + via_side, via_side)
    corner = Box(plate.cx - via_side // 2, route, plate.cx - via_side // 2 + via_side, route + via_side)
    drawing.box(top, "met2", Box(corner.x1, route, rise.x2, route + via_side))
    drawing.box(top, "met2", Box(corner.x1, plate.cy, corner.x2, corner.y2))

    # boundary, then the pins out to it
    bbox = top.bbox()
    edge = snapped(drawing, Box(bbox.left, bbox.bottom, bbox.right, bbox.top).grow(EDGE_GAP))
    drawing.box(top, "boundary", edge)
    pins = {"VOUT": drawing.box(top, "met2", Box(rise.x1, route, rise.x2, edge.y2)),
            "VSS":  drawing.box(top, "met1", snapped(drawing, Box(ring.x2 - width, ring.cy - via_side,
                                                                  edge.x2, ring.cy + via_side)))}
    for code, (column, side) in enumerate(ladder.taps):
        line = riser(drawing, top, pad(0, column, side), edge.y1, via_side)
        pins[f"T{code}"] = Box(line.x1, edge.y1, line.x2, edge.y1 + via_side)
    for port in ports(design):
        pin = pins[port]
        drawing.label(top, "met1" if port == "VSS" else "met2", port, pin.cx, pin.cy)
    return drawing.layout
