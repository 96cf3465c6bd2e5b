# ---------------------------------------------------------------------------
# sg13g2.py: SG13G2 device names and netlist cards
# ---------------------------------------------------------------------------

import klayout.db as db

from hodder_lift.layout import pcells
from hodder_lift.layout.devices import Mosfet
from hodder_lift.layout.draw import Box, nm
from hodder_lift.layout.mim import Mim
from hodder_lift.layout.resistor import Resistor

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
# Core devices: thin-oxide 1.2 V MOSFETs from the kit's PCells
# ---------------------------------------------------------------------------

CORE_DEVICES = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
CORE_PCELLS  = {"n": "nmos", "p": "pmos"}
CORE_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"

# From sg13g2_tech_default.json, with the contact pad of the HV device
CORE_RULES = {
    # device
    "gate_length":        0.13,    # Gat.a
    "gate_width":         0.15,    # Act.a
    "device_grid":        0.01,
    "gate_pad_rise":      0.25,
    "gate_pad_enc":       0.08,
    "implant_enclosure":  0.18,    # pSD.c
    "implant_gate_space": 0.30,    # pSD.j
    # diffusion, taps and wells
    "diff_space":         0.21,    # Act.b
    "diff_tap_space":     0.21,
    "tap_width":          0.36,
    "tap_cut_enc":        0.10,
    "nwell_pdiff_enc":    0.31,    # NW.c
    "nwell_ntap_enc":     0.24,    # NW.e
    "nwell_ndiff_space":  0.31,    # NW.d
    "nwell_ptap_space":   0.24,    # NW.f
    "nwell_width":        0.62,    # NW.a
    "nwell_space":        0.62,    # NW.b
    # interconnect
    "met1_width":         0.16,    # M1.a
    "met1_space":         0.22,    # M1.e, for columns side by side over 1 um
    "met1_corner_space":  0.18,    # M1.b, at the corners of a finger's gate pad
    "met2_width":         0.20,
    "met2_space":         0.21,
    "met2_area":          0.144,   # M2.d, um2
    "met3_width":         0.20,
    "met3_space":         0.21,
}


def core_mosfet(drawing, name, polarity, width, length):
    """One thin-oxide finger from the kit's PCell, with a gate contact above the diffusion."""
    rules = CORE_RULES
    if width < rules["gate_width"] - 1e-9 or length < rules["gate_length"] - 1e-9:
        raise ValueError(f"{name}: W {width} um and L {length} um are below the kit minimum")
    on_grid(f"{name}: W", width, rules["device_grid"])
    on_grid(f"{name}: L", length, rules["device_grid"])

    cell  = pcells.static(drawing, name, CORE_PCELLS[polarity], {"w": um(width), "l": um(length), "ng": "1"})
    diff  = bounds(cell, "diff", name)
    poly  = bounds(cell, "poly", name)
    # The pmos PCell draws each strip twice
    metal = sorted({(box.left, box.bottom, box.right, box.top) for box in pcells.shapes(cell, LAYERS["met1"])})
    if len(metal) != 2:
        raise ValueError(f"{name}: the PCell drew {len(metal)} metal 1 strips, not 2")

    # gate contact on a poly pad above the diffusion
    cut     = nm(CUTS["licon"][1])
    rise    = nm(rules["gate_pad_rise"])
    x1      = poly.cx - cut // 2
    contact = Box(x1, diff.y2 + rise, x1 + cut, diff.y2 + rise + cut)
    enclose = nm(CUTS["licon"][4])
    drawing.box(cell, "poly", Box(min(poly.x1, contact.x1 - enclose), poly.y2 - 10,
                                  max(poly.x2, contact.x2 + enclose), contact.y2 + enclose))
    drawing.box(cell, "licon", contact)
    gate = drawing.box(cell, "met1", contact.grow(nm(rules["gate_pad_enc"])))

    source, drain = (Box(*box) for box in metal)
    implant = bounds(cell, IMPLANT[polarity], name) if IMPLANT[polarity] else None
    return Mosfet(cell, diff, implant, source, drain, gate)


def core_card(name, polarity, drain, gate, source, body, width, length):
    """One core MOSFET; width and length in um."""
    return f"X{name} {drain} {gate} {source} {body} {CORE_DEVICES[polarity]} w={width:.3f}u l={length:.3f}u ng=1 m=1"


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

# Sections of the core-device library that go with each corner
CORE_SECTIONS = {"typical": "mos_tt", "slow_cold": "mos_ss", "fast_hot": "mos_ff"}

# Typical corner with the core devices' mismatch switched on
MISMATCH = ((MOS_LIBRARY, "mos_tt"), (CAP_LIBRARY, "cap_typ"), (RES_LIBRARY, "res_typ"),
            (HBT_LIBRARY, "hbt_typ"), (DIO_LIBRARY, "dio_tt"), (CORE_LIBRARY, "mos_tt_mismatch"))

# Threshold matching constants of the core devices (V um a device), as the
# model library states them: file under the kit and parameter name
MATCHING = {
    "n": ("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm"),
    "p": ("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_delvto_mm"),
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


# ---------------------------------------------------------------------------
# Resistor
# ---------------------------------------------------------------------------

# The rhigh subcircuit of resistors_mod.lib passes w - 0.04 um to r3_cmc,
# whose model card takes xw = -0.04 um off again, so the model's body is
# 0.08 um narrower than drawn. The PCell's own formula (CbResCalc) takes off
# 0.04 um only and reads 4 % low at 1 um; the r= text that it leaves on
# layer 63 is that lower value.
RESISTOR = {
    "model":         "rhigh",
    "pcell":         "rhigh",
    "width":         1.00,       # um, twice Rhi.a for matching
    "sheet":         1360.0,     # ohm a square, rsh_rhigh of res_typ
    "sheet_low":     1020.0,     # ohm a square, res_bcs
    "sheet_high":    1700.0,     # ohm a square, res_wcs
    "width_loss":    0.08,       # um, 0.04 in the subcircuit and xw of the model
    "end":           80.0,       # ohm um at each end, rzspec
    "longest":       100.0,      # um of body
    "shortest":      0.96,       # um, rhigh_minL of the PCell
    "grid":          0.005,      # um
    "space":         0.18,       # um between bodies, Gat.b and PSmin
    "space_joined":  0.36,       # um, largest space at which the implants merge
    "space_apart":   0.82,       # um, Sal.b 0.42 between the SalBlocks
    "dnwell_clear":  1.00,       # um from the implants to nBuLay and NWell
}

# Bodies side by side are legal from space to space_joined, where pSD, nSD,
# EXTBlock and SalBlock merge, and again from space_apart. Between the two,
# pSD.b, EXTB.b or Sal.b fail on the gap.

# The body is kept off nBuLay and NWell, since its bulk would then be an
# isolated p-well or the well and no longer the substrate that the card
# names. No kit rule spaces rhigh from either, so the clearance is a margin.

# body of the PCell (PolyRes)
RES_BODY = (128, 0)

# A terminal pad is made tall enough for one Via1 with its Metal1 enclosure
RES_PAD_HEIGHT = 0.30


def res_value(length):
    """Nominal resistance (ohm) of one rhigh of the fixed width and length um, res_typ."""
    if length <= 0:
        raise ValueError(f"rhigh length {length} um is not positive")
    width = RESISTOR["width"]
    return RESISTOR["sheet"] * length / (width - RESISTOR["width_loss"]) + 2 * RESISTOR["end"] / width


def res_length(value):
    """Body length (um, on the PCell's grid) of one rhigh of nominal value ohm."""
    width, grid = RESISTOR["width"], RESISTOR["grid"]
    least = max(width, RESISTOR["shortest"])
    if value < res_value(least) * (1 - 1e-9):
        raise ValueError(f"rhigh of {value:.6g} ohm is below one square ({res_value(least):.6g} ohm "
                         f"at {least} um by {width} um)")
    body   = (value - 2 * RESISTOR["end"] / width) * (width - RESISTOR["width_loss"]) / RESISTOR["sheet"]
    length = round(round(body / grid) * grid, 3)
    if length > RESISTOR["longest"]:
        raise ValueError(f"rhigh of {value:.6g} ohm needs {length} um of body, past the longest "
                         f"{RESISTOR['longest']} um ({res_value(RESISTOR['longest']):.6g} ohm)")
    return max(length, least)


def res_card(name, a, b, bulk, length):
    """One rhigh, terminal A first, bulk last; length in um."""
    return f"X{name} {a} {b} {bulk} {RESISTOR['model']} w={RESISTOR['width']:.3f}u l={length:.3f}u b=0"


def resistor(drawing, name, length):
    """One vertical rhigh as a static cell, A pad at the bottom and B pad at the top."""
    if not RESISTOR["shortest"] <= length <= RESISTOR["longest"]:
        raise ValueError(f"{name}: rhigh length {length} um is outside {RESISTOR['shortest']} "
                         f"to {RESISTOR['longest']} um")
    on_grid(f"{name}: rhigh length", length, RESISTOR["grid"])

    cell = pcells.static(drawing, name, RESISTOR["pcell"],
                         {"w": um(RESISTOR["width"]), "l": um(length), "b": "0", "ps": um(RESISTOR["space"])})
    found = pcells.shapes(cell, RES_BODY)
    pads  = sorted(pcells.shapes(cell, LAYERS["met1"]), key=lambda box: box.bottom)
    if len(found) != 1 or len(pads) != 2:
        raise ValueError(f"{name}: the PCell drew {len(found)} bodies and {len(pads)} metal 1 pads, not 1 and 2")
    body = Box(found[0].left, found[0].bottom, found[0].right, found[0].top)
    if body.height < body.width:
        raise ValueError(f"{name}: the PCell drew the body across, not along y")

    # pads grown away from the body
    height = nm(RES_PAD_HEIGHT)
    low, high = (Box(box.left, box.bottom, box.right, box.top) for box in pads)
    a = drawing.box(cell, "met1", Box(low.x1, min(low.y1, low.y2 - height), low.x2, low.y2))
    b = drawing.box(cell, "met1", Box(high.x1, high.y1, high.x2, max(high.y2, high.y1 + height)))
    return Resistor(cell, body, a, b)
