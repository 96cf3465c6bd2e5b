# ---------------------------------------------------------------------------
# sg13g2.py: SG13G2 device names and netlist cards
# ---------------------------------------------------------------------------

NAME   = "ihp-sg13g2"
FAMILY = "ihp"
DRAWN  = False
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

# MiM capacitance of cap_cmim: C = CA w l + 2 CP (w + l), from the cmim_core
# model (CJ = cap_carea, CJSW) in libs.tech/ngspice/models/capacitors_mod.lib
# and cap_carea of the cap_typ section in libs.tech/ngspice/models/cornerCAP.lib.
MIM_AREA_F_PER_UM2      = 1.5e-15
MIM_PERIMETER_F_PER_UM  = 40e-18
MIM_MODEL_FILE          = "libs.tech/ngspice/models/capacitors_mod.lib"

MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOShv.lib"
# first cut of the bcs corner, as a share of nominal
MIM_LOW_SHARE = 0.9

# ---------------------------------------------------------------------------
# Rules (um), from the SG13_dev PCell technology file sg13g2_tech.json
# ---------------------------------------------------------------------------

RULES = {
    "gate_length": 0.45,
    "gate_width":  0.30,
    "capm_width":  1.14,
}

# Thick-oxide gate facts used for first-cut sizing only; the sizing study
# replaces them with simulated figures.
GATE_OXIDE_F_PER_UM2  = 4.5e-15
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
