# ---------------------------------------------------------------------------
# resistor.py: poly resistor with metal 1 terminals
# ---------------------------------------------------------------------------

import dataclasses

from .draw import Box, nm


@dataclasses.dataclass
class Resistor:
    cell:   object
    body:   Box
    a:      Box
    b:      Box


# ---------------------------------------------------------------------------
# SKY130 high-resistance poly
# ---------------------------------------------------------------------------

def poly_resistor(drawing, name, length):
    """One vertical body of the kit's fixed width from y 0 to length, contact heads below and above.

    The body is the POLYRES marker, which ends at the inner edge of each
    contact slot, so its length is the l that Magic extracts. Each head holds
    one slot contact under li and metal 1.
    """
    kit   = drawing.kit
    facts = kit.RESISTOR
    rules = {key: nm(value) for key, value in kit.RESISTOR_RULES.items()}
    check_length(name, length, facts)

    cell = drawing.new_cell(name)
    w, l = nm(facts["width"]), nm(length)
    slot_width, slot_length, enclosure = rules["contact_width"], rules["contact_length"], rules["contact_enc"]
    if w != slot_width + 2 * enclosure:
        raise ValueError(f"{name}: a {facts['width']} um body does not hold the {slot_width / 1000} um contact slot")

    # poly with its heads, and the body marker
    head = slot_length + enclosure
    poly = drawing.box(cell, "poly", Box(0, -head, w, l + head))
    body = drawing.box(cell, "polyres", Box(0, 0, w, l))

    # contact slots, each under an li and metal 1 pad
    pads = []
    for y1 in (-slot_length, l):
        drawing.box(cell, "licon", Box(enclosure, y1, enclosure + slot_width, y1 + slot_length))
        pad = Box(0, y1 - enclosure, w, y1 + slot_length + enclosure)
        drawing.via(cell, "mcon", pad)
        pads.append(pad)

    # NPC and p+ implant reach half the resistor space beyond the sides, so
    # that they merge in an array at the kit's pitch
    side = nm(facts["space"]) // 2 + drawing.grid
    drawing.box(cell, "npc", poly.grow(max(side, rules["npc_enc"]), rules["npc_enc"]))
    drawing.box(cell, "psdm", poly.grow(max(side, rules["psdm_enc"]), rules["psdm_enc"]))
    urpm_side = max(rules["urpm_enc"], -(-(rules["urpm_width"] - w) // 2))
    drawing.box(cell, "urpm", poly.grow(urpm_side, rules["urpm_enc"]))
    return Resistor(cell, body, pads[0], pads[1])


def check_length(name, length, facts):
    if not facts["shortest"] - 1e-9 <= length <= facts["longest"] + 1e-9:
        raise ValueError(f"{name}: resistor length {length} um is outside {facts['shortest']} "
                         f"to {facts['longest']} um")
    steps = length / facts["grid"]
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name}: resistor length {length} um is off the {facts['grid'] * 1000:.0f} nm grid")


# ---------------------------------------------------------------------------
# Placement of any kit's resistor
# ---------------------------------------------------------------------------

def footprint(cell):
    """Bounding box of everything a resistor cell holds, implants and markers included."""
    box = cell.bbox()
    return Box(box.left, box.bottom, box.right, box.top)


def pitch(drawing, device, metal_gap):
    """Least centre distance (nm) of two strips side by side, on the drawing grid."""
    facts   = drawing.kit.RESISTOR
    least   = max(device.body.width + nm(facts["space"]),
                  device.a.width + metal_gap, device.b.width + metal_gap)
    return -(-least // drawing.grid) * drawing.grid
