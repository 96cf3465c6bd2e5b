# ---------------------------------------------------------------------------
# mim.py: MiM capacitor with its plates and contacts
# ---------------------------------------------------------------------------

import dataclasses

from .draw import Box, nm


@dataclasses.dataclass
class Mim:
    capm:   Box
    bottom: Box
    top:    Box


def mim(drawing, cell, x, y, width, length):
    """MiM of width by length um with its lower left corner at x, y (nm)."""
    rule = drawing.rule
    w, l = nm(width), nm(length)
    if w < rule("capm_width") or l < rule("capm_width"):
        raise ValueError(f"MiM {width} by {length} um is below the kit minimum")
    capm   = drawing.box(cell, "capm", Box(x, y, x + w, y + l))
    bottom = drawing.box(cell, "met3", capm.grow(rule("cap_bottom_enc")))
    drawing.cut_array(cell, "via3", capm.grow(-rule("capm_via3_enc")))
    top    = drawing.box(cell, "met4", capm)
    return Mim(capm, bottom, top)
