# ---------------------------------------------------------------------------
# sg13g2.py: SG13G2 device names and netlist cards
# ---------------------------------------------------------------------------

import klayout.db as db

from hodder_lift.layout import pcells
from hodder_lift.layout.devices import Mosfet
from hodder_lift.layout.draw import Box, nm
from hodder_lift.layout.mim import Mim

NAME   = "ihp-sg13g2"
FAMILY = "ihp"
DBU    = 0.001
GRID   = 0.005

# ---------------------------------------------------------------------------
# GDS layers (layer, datatype), from the kit's layer table sg13g2.lyp. The
# generic names are those of the SKY130 module: "dnwell" is the buried
# n-layer, "hvi" the thick-gate-oxide marker, "tap" and "diff" are both Activ.
# The kit has no local interconnect, so "li" and "mcon" are absent.
# ---------------------------------------------------------------------------

LAYERS = {
    "dnwell":    (32, 0),    # nBuLay
    "nwell":     (31, 0),    # NWell
    "diff":      (1, 0),     # Activ
    "tap":       (1, 0),     # Activ
    "poly":      (5, 0),     # GatPoly
    "licon":     (6, 0),     # Cont
    "psdm":      (14, 0),    # pSD
    "hvi":       (44, 0),    # ThickGateOx
    "met1":      (8, 0),     # Metal1
    "via":       (19, 0),    # Via1
    "met2":      (10, 0),    # Metal2
    "via2":      (29, 0),    # Via2
    "met3":      (30, 0),    # Metal3
    "via3":      (49, 0),    # Via3
    "met4":      (50, 0),    # Metal4
    "via4":      (66, 0),    # Via4
    "met5":      (67, 0),    # Metal5
    "topvia1":   (125, 0),   # TopVia1
    "capm":      (36, 0),    # MIM
    "vmim":      (129, 0),   # Vmim
    "topmetal1": (126, 0),   # TopMetal1
    "boundary":  (189, 4),   # prBoundary.boundary
}

LABELS = {
    "met1":      (8, 25),
    "met2":      (10, 25),
    "met3":      (30, 25),
    "met4":      (50, 25),
    "met5":      (67, 25),
    "topmetal1": (126, 25),
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

DEVICES = {
    "nfet_hv": "sg13_hv_nmos",
    "pfet_hv": "sg13_hv_pmos",
    "mim":     "cap_cmim",
}

# Devices come from the kit's SG13_dev PCells, which run only inside KLayout
PCELL_LIBRARY      = "SG13_dev"
PCELL_TECHNOLOGY   = "sg13g2"
PCELL_KLAYOUT_PATH = "libs.tech/klayout"
PCELLS = {"n": "nmosHV", "p": "pmosHV", "mim": "cmim"}

# Layout choices of the generic primitives
IMPLANT    = {"n": None, "p": "psdm"}
TAP_LAYERS = ("tap", "met1")
TAP_CUTS   = ("licon",)
HV_MARKER  = "cell"
CAP_BOTTOM = "met5"
CAP_TOP    = "topmetal1"
CAP_VIAS   = ("via2", "via3", "via4", "topvia1")

# A width off the PCells' grid is refused, since they draw it without contacts
OFF_GRID_WIDTH = "refuse"

# MiM capacitance of cap_cmim: C = CA w l + 2 CP (w + l), from the cmim_core
# model (CJ = cap_carea, CJSW) in libs.tech/ngspice/models/capacitors_mod.lib
# and cap_carea of the cap_typ section in libs.tech/ngspice/models/cornerCAP.lib.
MIM_AREA_F_PER_UM2      = 1.5e-15
MIM_PERIMETER_F_PER_UM  = 40e-18
MIM_MODEL_FILE          = "libs.tech/ngspice/models/capacitors_mod.lib"

MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOShv.lib"
# bcs and wcs corners of cornerCAP.lib, as shares of nominal
MIM_LOW_SHARE  = 0.9
MIM_HIGH_SHARE = 1.1

# ---------------------------------------------------------------------------
# Cuts: size, spacing, enclosure by the lower and upper layer (um)
# ---------------------------------------------------------------------------

# Vias take the spacing of arrays over three by three (V1.b1 to V4.b1), so
# that every array is legal.

CUTS = {
    #            layer      size  space  lower   low_enc  upper        up_enc
    "licon":   ("licon",   0.16, 0.18,  None,   0.07,    "met1",      0.05),
    "via":     ("via",     0.19, 0.29,  "met1", 0.05,    "met2",      0.05),
    "via2":    ("via2",    0.19, 0.29,  "met2", 0.05,    "met3",      0.05),
    "via3":    ("via3",    0.19, 0.29,  "met3", 0.05,    "met4",      0.05),
    "via4":    ("via4",    0.19, 0.29,  "met4", 0.05,    "met5",      0.05),
    "topvia1": ("topvia1", 0.42, 0.42,  "met5", 0.10,    "topmetal1", 0.42),
}

# ---------------------------------------------------------------------------
# Rules (um), from the kit's rule table sg13g2_tech_default.json and the
# rule texts of sg13g2_maximal.drc; drawn values below carry margin
# ---------------------------------------------------------------------------

RULES = {
    # gate and diffusion
    "gate_length":        0.45,    # Gat.a3
    "gate_width":         0.30,    # narrowest finger the PCell contacts
    "device_grid":        0.01,    # the PCell drops contacts off this grid
    "implant_enclosure":  0.18,    # pSD.c
    "hvi_enclosure":      0.40,    # TGO.c 0.34 over the gate, TGO.a 0.27 over Activ
    # wells
    "nwell_width":        0.62,    # NW.a
    "dnwell_width":       1.00,    # NBL.a
    "dnwell_space":       3.20,    # NBL.c, different nets
    "dnwell_nwell_space": 2.20,    # NBL.d, different nets
    "nwell_space_isolated": 1.80,  # NW.b1, different nets
    "nbl_from_nwell_shrink": 1.495,  # nBuLay the deck derives under wide NWell
    "nbl_from_nwell_grow":   0.495,
    # MiM capacitor
    "capm_width":         1.14,    # MIM.a
    "cap_bottom_enc":     0.60,    # MIM.c
    # drawn values
    "gate_pad_rise":      0.25,    # Cnt.e 0.14 from Activ
    "gate_pad_enc":       0.08,
    "ring_width":         0.36,
    "ring_cut_enc":       0.10,
    "ring_clear":         0.50,
    "dnwell_ring_out":    0.85,    # NWell ring beyond nBuLay, NW.e1 0.62 around its n-tap
    "dnwell_ring_in":     0.85,    # NWell ring over nBuLay, NW.e1 0.62 around its n-tap
    "hv_tap_clear":       0.65,    # NW.f1 0.62, and nmosi.b 1.24 with dnwell_ring_in
    "well_tap_enc":       0.65,    # NW.e1 0.62
    "dnwell_in_nwell":    0.40,
    "outer_ring_clear":   0.65,    # NW.f1 0.62, NBL.f 0.50 with dnwell_ring_out
    "hvi_margin":         0.40,    # TGO.a 0.27 beyond the outer ring
    "hvi_space":          0.86,    # TGO.e, so that abutted stages keep it
    "cg_ring_clear":      0.60,
    "cap_island":         1.64,    # TM1.a
}

# Gate node load of a stage. The oxide term is an effective one, lowered
# from the drawn oxide's 4.5 fF/um2 to fit the boost bench on the extracted
# stages at slow_cold, since the boosted gate does not see its whole oxide;
# the hand load of the design file's stages is 17.1 fF (N) and 33.7 fF (P)
# against 15.2 fF and 27.1 fF simulated.
GATE_OXIDE_F_PER_UM2  = 2.95e-15
GATE_OVERLAP_F_PER_UM = 0.4e-15
JUNCTION_F_PER_UM2    = 1.0e-15
GATE_WIRING_F         = 6.0e-15
KN_PRIME_SLOW         = 80e-6
KP_PRIME_SLOW         = 30e-6
VTH_N_SLOW            = 0.78
VTH_P_SLOW            = 0.78
SUPPLY_SLOW_FACTOR    = 0.9

# ---------------------------------------------------------------------------
# Netlist cards
# ---------------------------------------------------------------------------

def mos_card(name, kind, drain, gate, source, body, width, length):
    """One high-voltage MOSFET; width and length in um."""
    model = DEVICES[kind]
    return f"X{name} {drain} {gate} {source} {body} {model} w={width:.3f}u l={length:.3f}u ng=1 m=1"


def mim_card(name, top, bottom, width, length):
    """One MiM capacitor, top plate first; width and length in um."""
    return f"X{name} {top} {bottom} {DEVICES['mim']} w={width:.3f}u l={length:.3f}u m=1"


def mim_capacitance(width, length):
    """Nominal capacitance (F) of one cap_cmim of width by length um."""
    return MIM_AREA_F_PER_UM2 * width * length + 2 * MIM_PERIMETER_F_PER_UM * (width + length)


def mim_capacitance_low(width, length):
    """Capacitance (F) of the same MiM at the low corner, first cut."""
    return MIM_LOW_SHARE * mim_capacitance(width, length)


def mim_capacitance_high(width, length):
    """Capacitance (F) of the same MiM at the wcs corner."""
    return MIM_HIGH_SHARE * mim_capacitance(width, length)


# ---------------------------------------------------------------------------
# Layout: PCell devices
# ---------------------------------------------------------------------------

def um(value):
    """PCell parameter text of a length in um."""
    return f"{value:.3f}u"


def on_grid(name, value, grid):
    steps = round(value / grid)
    if abs(steps * grid - value) > 1e-6:
        raise ValueError(f"{name} {value} um is off the {grid} um grid of the kit's PCells")


def mosfet(drawing, name, polarity, width, length):
    """One finger from the kit's PCell, with a gate contact above the diffusion."""
    rule = drawing.rule
    if nm(width) < rule("gate_width") or nm(length) < rule("gate_length"):
        raise ValueError(f"{name}: W {width} um and L {length} um are below the kit minimum")
    on_grid(f"{name}: W", width, RULES["device_grid"])
    on_grid(f"{name}: L", length, RULES["device_grid"])

    cell = pcells.static(drawing, name, PCELLS[polarity],
                         {"w": um(width), "l": um(length), "ng": "1"})
    diff  = bounds(cell, "diff", name)
    metal = sorted(pcells.shapes(cell, LAYERS["met1"]), key=lambda box: box.left)
    poly  = bounds(cell, "poly", name)
    if len(metal) != 2:
        raise ValueError(f"{name}: the PCell drew {len(metal)} metal 1 strips, not 2")

    # gate contact on a poly pad above the diffusion
    cut     = nm(CUTS["licon"][1])
    x1      = poly.cx - cut // 2
    contact = Box(x1, diff.y2 + rule("gate_pad_rise"), x1 + cut, diff.y2 + rule("gate_pad_rise") + cut)
    enclose = nm(CUTS["licon"][4])
    drawing.box(cell, "poly", Box(poly.x1, poly.y2 - 10, poly.x2, contact.y2 + enclose))
    drawing.box(cell, "licon", contact)
    gate = drawing.box(cell, "met1", contact.grow(rule("gate_pad_enc")))

    source, drain = (Box(box.left, box.bottom, box.right, box.top) for box in metal)
    implant = bounds(cell, IMPLANT[polarity], name) if IMPLANT[polarity] else None
    return Mosfet(cell, diff, implant, source, drain, gate)


def bounds(cell, layer, name):
    """Bounding box of one layer that a PCell drew."""
    found = pcells.shapes(cell, LAYERS[layer])
    if not found:
        raise ValueError(f"{name}: the PCell drew no {layer}")
    union = db.Box()
    for box in found:
        union += box
    return Box(union.left, union.bottom, union.right, union.top)


def mim(drawing, cell, x, y, width, length):
    """MiM of width by length um from the kit's PCell, lower left corner of the MIM at x, y (nm)."""
    rule = drawing.rule
    if nm(width) < rule("capm_width") or nm(length) < rule("capm_width"):
        raise ValueError(f"MiM {width} by {length} um is below the kit minimum")
    on_grid("MiM width", width, RULES["device_grid"])
    on_grid("MiM length", length, RULES["device_grid"])

    name   = f"{cell.name}_cmim"
    device = pcells.static(drawing, name, PCELLS["mim"], {"w": um(width), "l": um(length)})
    drawing.place(cell, device, x, y)
    return Mim(*(bounds(device, layer, name).moved(x, y) for layer in ("capm", CAP_BOTTOM, CAP_TOP)))


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

MOS_LIBRARY = "libs.tech/ngspice/models/cornerMOShv.lib"
CAP_LIBRARY = "libs.tech/ngspice/models/cornerCAP.lib"
RES_LIBRARY = "libs.tech/ngspice/models/cornerRES.lib"
HBT_LIBRARY = "libs.tech/ngspice/models/cornerHBT.lib"
DIO_LIBRARY = "libs.tech/ngspice/models/cornerDIO.lib"

# Bench corners as locked: temperature (C), supply (V) and library sections.
# The lock names no diode corner, so the diodes follow the transistors.
CORNERS = {
    #             temp    supply  sections
    "typical":   (27.0,   1.20,   ((MOS_LIBRARY, "mos_tt"), (CAP_LIBRARY, "cap_typ"), (RES_LIBRARY, "res_typ"),
                                   (HBT_LIBRARY, "hbt_typ"), (DIO_LIBRARY, "dio_tt")), ()),
    "slow_cold": (-40.0,  1.08,   ((MOS_LIBRARY, "mos_ss"), (CAP_LIBRARY, "cap_bcs"), (RES_LIBRARY, "res_wcs"),
                                   (HBT_LIBRARY, "hbt_wcs"), (DIO_LIBRARY, "dio_ss")), ()),
    "fast_hot":  (125.0,  1.32,   ((MOS_LIBRARY, "mos_ff"), (CAP_LIBRARY, "cap_wcs"), (RES_LIBRARY, "res_bcs"),
                                   (HBT_LIBRARY, "hbt_bcs"), (DIO_LIBRARY, "dio_ff")), ()),
}

# compiled models that the kit's own .spiceinit loads
OSDI = (
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/osdi/psp103_nqs.osdi",
    "libs.tech/ngspice/osdi/r3_cmc.osdi",
    "libs.tech/ngspice/osdi/mosvar.osdi",
)

# Junction currents of a stage device: letter of the inner instance, drain and
# source values, and the value that flags a swapped channel. PSP reports ijd
# and ijs at its inner drain and source, which trade places when sdint is -1.
JUNCTION_VALUES = ("n", "ijd", "ijs", "sdint")
