# ---------------------------------------------------------------------------
# sg13g2.py: SG13G2 device names and netlist cards
# ---------------------------------------------------------------------------

NAME   = "ihp-sg13g2"
FAMILY = "ihp"
DRAWN  = False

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
