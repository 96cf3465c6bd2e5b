# ---------------------------------------------------------------------------
# wells.py: taps, guard rings, n-well and deep n-well
# ---------------------------------------------------------------------------

from .draw import Box, nm


def sides(outer, width):
    """Four boxes of a closed ring: full-length bottom and top, inner left and right."""
    return [Box(outer.x1, outer.y1, outer.x2, outer.y1 + width),
            Box(outer.x1, outer.y2 - width, outer.x2, outer.y2),
            Box(outer.x1, outer.y1 + width, outer.x1 + width, outer.y2 - width),
            Box(outer.x2 - width, outer.y1 + width, outer.x2, outer.y2 - width)]


def tap_ring(drawing, cell, polarity, inner, width=None):
    """Closed tap ring whose inner edge is inner; returns its outer box."""
    kit   = drawing.kit
    rule  = drawing.rule
    w     = rule("ring_width") if width is None else nm(width)
    outer = inner.grow(w)
    for side in sides(outer, w):
        for layer in kit.TAP_LAYERS:
            drawing.box(cell, layer, side)
    implant = kit.IMPLANT[polarity]
    if implant:
        enclosure = rule("implant_enclosure")
        for side in sides(outer.grow(enclosure), w + 2 * enclosure):
            drawing.box(cell, implant, side)

    # contacts: along the full bottom and top, between them on the sides
    cut_space = max(nm(kit.CUTS[kind][2]) for kind in kit.TAP_CUTS)
    enclosure = rule("ring_cut_enc")
    for kind in kit.TAP_CUTS:
        for index, side in enumerate(sides(outer, w)):
            area = side.grow(-enclosure)
            if index >= 2:
                area = Box(area.x1, side.y1 + cut_space, area.x2, side.y2 - cut_space)
            drawing.cut_array(cell, kind, area)
    return outer


def nwell_box(drawing, cell, box):
    return drawing.box(cell, "nwell", box)


def deep_nwell(drawing, cell, box):
    """Deep n-well with its n-well ring over the edge; returns the ring's outer box."""
    out, inside = drawing.rule("dnwell_ring_out"), drawing.rule("dnwell_ring_in")
    if box.width < drawing.rule("dnwell_width") or box.height < drawing.rule("dnwell_width"):
        raise ValueError(f"deep n-well {box} narrower than the kit minimum")
    drawing.box(cell, "dnwell", box)
    outer = box.grow(out)
    for side in sides(outer, out + inside):
        drawing.box(cell, "nwell", side)
    return outer


def ntap_ring_on_dnwell(drawing, cell, box):
    """n-tap ring centred in the n-well ring over the deep n-well edge."""
    out, inside = drawing.rule("dnwell_ring_out"), drawing.rule("dnwell_ring_in")
    w = drawing.rule("ring_width")
    centre = (out - inside) // 2
    inner = box.grow(drawing.snap(centre - w // 2))
    return tap_ring(drawing, cell, "n", inner)
