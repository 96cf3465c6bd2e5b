# ---------------------------------------------------------------------------
# devices.py: drawn MOSFETs with contacts to metal 1
# ---------------------------------------------------------------------------

import dataclasses

from .draw import Box, nm


@dataclasses.dataclass
class Mosfet:
    cell:     object
    diff:     Box
    implant:  Box
    source:   Box
    drain:    Box
    gate:     Box


def mosfet(drawing, name, polarity, width, length):
    """One high-voltage finger: source left, drain right, gate contact above."""
    return finger(drawing, name, polarity, width, length, drawing.rule)


def core_mosfet(drawing, name, polarity, width, length):
    """One thin-oxide finger, drawn to the kit's core rules."""
    rules = drawing.kit.CORE_RULES
    return finger(drawing, name, polarity, width, length, lambda key: nm(rules[key]))


def finger(drawing, name, polarity, width, length, rule):
    cell  = drawing.new_cell(name)
    w, l  = nm(width), nm(length)
    if w < rule("gate_width") or l < rule("gate_length"):
        raise ValueError(f"{name}: W {width} um and L {length} um are below the kit minimum")

    cut       = nm(drawing.kit.CUTS["licon"][1])
    li_enc    = nm(drawing.kit.CUTS["licon"][6])
    to_gate   = max(rule("sd_contact_space"), rule("licon_gate_space"))
    end_enc   = rule("licon_diff_enc_end")
    extension = to_gate + cut + end_enc
    if extension < rule("sd_extension"):
        extension = rule("sd_extension")

    # diffusion, gate and implant
    diff = drawing.box(cell, "diff", Box(0, 0, 2 * extension + l, w))
    gate_x1, gate_x2 = extension, extension + l
    implant_name = "nsdm" if polarity == "n" else "psdm"
    implant = drawing.box(cell, implant_name, diff.grow(rule("implant_enclosure")))

    # source and drain contacts
    strips = []
    for x1 in (gate_x1 - to_gate - cut, gate_x2 + to_gate):
        area = Box(x1, end_enc, x1 + cut, w - end_enc)
        cuts = drawing.cut_array(cell, "licon", area)
        strip = drawing.box(cell, "li", cuts.grow(li_enc))
        drawing.via(cell, "mcon", strip)
        strips.append(strip)

    # gate contact on a poly pad above the diffusion
    rise   = max(rule("gate_pad_rise"), rule("poly_licon_diff"))
    centre = (gate_x1 + gate_x2) // 2
    contact = Box(centre - cut // 2, w + rise, centre - cut // 2 + cut, w + rise + cut)
    pad_top = contact.y2 + rule("licon_poly_enc_end")
    drawing.box(cell, "poly", Box(gate_x1, -rule("poly_endcap"), gate_x2, pad_top))
    if l < cut + 2 * rule("licon_poly_enc"):
        drawing.box(cell, "poly", Box(contact.x1 - rule("licon_poly_enc_end"), contact.y1 - rule("licon_poly_enc"),
                                      contact.x2 + rule("licon_poly_enc_end"), pad_top))
    drawing.cut_array(cell, "licon", contact)
    drawing.box(cell, "npc", contact.grow(rule("npc_licon_enc")))
    gate = drawing.box(cell, "li", contact.grow(li_enc))
    drawing.via(cell, "mcon", gate)

    return Mosfet(cell, diff, implant, strips[0], strips[1], gate)
