# ---------------------------------------------------------------------------
# sky130a.py: SKY130 layers, rules and device facts
# ---------------------------------------------------------------------------

from hodder_lift.layout import devices, mim as drawn_mim, resistor as drawn_resistor

NAME      = "sky130A"
FAMILY    = "sky130"
DBU       = 0.001
GRID      = 0.005

# ---------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "dnwell":   (64, 18),
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "hvi":      (75, 20),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "polyres":  (66, 13),
    "urpm":     (79, 20),
    "boundary": (235, 4),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# ---------------------------------------------------------------------------
# Cuts: size, spacing, enclosure by the lower and upper layer (um)
# ---------------------------------------------------------------------------

CUTS = {
    #          layer    size  space  lower   low_enc  upper   up_enc
    "licon": ("licon", 0.17, 0.17,  None,   0.06,    "li",   0.08),
    "mcon":  ("mcon",  0.17, 0.19,  "li",   0.00,    "met1", 0.06),
    "via":   ("via",   0.15, 0.17,  "met1", 0.085,   "met2", 0.085),
    "via2":  ("via2",  0.20, 0.20,  "met2", 0.085,   "met3", 0.065),
    "via3":  ("via3",  0.20, 0.20,  "met3", 0.09,    "met4", 0.065),
}

# ---------------------------------------------------------------------------
# Rules (um); high-voltage values where the kit has them
# ---------------------------------------------------------------------------

RULES = {
    # diffusion and taps
    "diff_width":          0.29,
    "diff_space":          0.30,
    "tap_width":           0.29,
    "diff_tap_space":      0.27,
    "ndiff_ptap_space":    0.37,
    "nwell_diff_ptap":     0.76,
    "implant_enclosure":   0.125,
    "implant_space":       0.38,
    "implant_width":       0.38,
    # gate
    "gate_length":         0.50,
    "gate_width":          0.42,
    "poly_width":          0.15,
    "poly_space":          0.21,
    "poly_endcap":         0.13,
    "poly_diff_space":     0.075,
    "sd_extension":        0.25,
    "licon_gate_space":    0.055,
    "licon_diff_enc":      0.04,
    "licon_diff_enc_end":  0.06,
    "licon_poly_enc":      0.05,
    "licon_poly_enc_end":  0.08,
    "poly_licon_diff":     0.19,
    "npc_licon_enc":       0.10,
    "npc_diff_licon":      0.09,
    # interconnect
    "li_width":            0.17,
    "li_space":            0.17,
    "met1_width":          0.14,
    "met1_space":          0.14,
    "met2_width":          0.14,
    "met2_space":          0.14,
    "met3_width":          0.30,
    "met3_space":          0.30,
    "met4_width":          0.30,
    "met4_space":          0.30,
    # wells and marker
    "hvi_enclosure":       0.18,
    "hvi_width":           0.60,
    "hvi_space":           0.70,
    "nwell_width":         0.84,
    "nwell_pdiff_enc":     0.33,
    "nwell_ntap_enc":      0.33,
    "nwell_ndiff_space":   0.34,
    "nwell_ptap_space":    0.13,
    "dnwell_width":        3.00,
    "dnwell_space":        6.30,
    "dnwell_nwell_out":    0.40,
    "dnwell_nwell_in":     1.03,
    "dnwell_nwell_space":  4.50,
    "latchup_distance":    15.0,
    # high-voltage spacings (hvdifftap.18, .20 and .24)
    "hv_nwell_ndiff_space": 0.43,
    "hv_nwell_ptap_space":  0.43,
    "hv_ndiff_nwell_space": 0.43,
    # MiM capacitor
    "capm_width":          1.00,
    "capm_space":          0.84,
    "cap_bottom_enc":      0.14,
    "capm_via3_enc":       0.20,
    "capm_via3_space":     0.20,
    "capm_met3_space":     0.50,
    "bottom_plate_space":  1.20,
    # drawn values: the minimum above plus margin
    "sd_contact_space":    0.10,
    "device_grid":         0.005,
    "gate_pad_rise":       0.30,
    "ring_width":          0.41,
    "ring_cut_enc":        0.12,
    "ring_clear":          0.50,
    "dnwell_ring_out":     0.50,
    "dnwell_ring_in":      1.10,
    "hv_tap_clear":        0.45,
    "well_tap_enc":        0.40,
    "dnwell_in_nwell":     0.41,
    "outer_ring_clear":    0.45,
    "hvi_margin":          0.30,
    "cg_ring_clear":       0.60,
    "cap_island":          0.50,
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

DEVICES = {
    "nfet_hv": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_hv": "sky130_fd_pr__pfet_g5v0d10v5",
    "mim":     "sky130_fd_pr__cap_mim_m3_1",
}

# MiM capacitance of cap_mim_m3_1: C = CA (w + DW)(l + DW), from the kit's
# continuous models (sw_cap_mim_ca, sw_cap_mim_dw, nominal corner).
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_DW_UM          = 0.15
MIM_MODEL_FILE     = "libs.tech/combined/continuous/parameters_cap_nom.spice"
# cap low corner (parameters_cap_low.spice): CA 1.78 fF/um2, DW 0.055 um
MIM_LOW_AREA_F_PER_UM2 = 1.78e-15
MIM_LOW_DW_UM          = 0.055
# cap high corner (parameters_cap_high.spice): CA 2.23 fF/um2, DW 0.245 um
MIM_HIGH_AREA_F_PER_UM2 = 2.23e-15
MIM_HIGH_DW_UM          = 0.245

# Gate node load of a stage. The wiring term was lowered from the first
# cut's 6 fF to the figure that the boost bench gives on the extracted stages
# at slow_cold; the hand load of the design file's stages is 11.6 fF (N) and
# 22.2 fF (P) against 11.4 fF and 19.9 fF simulated.
GATE_OXIDE_F_PER_UM2  = 3.0e-15
GATE_OVERLAP_F_PER_UM = 0.4e-15
JUNCTION_F_PER_UM2    = 1.0e-15
GATE_WIRING_F         = 3.5e-15
KN_PRIME_SLOW        = 60e-6
KP_PRIME_SLOW        = 24e-6
VTH_N_SLOW           = 1.19
VTH_P_SLOW           = 1.19
SUPPLY_SLOW_FACTOR   = 0.9

MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"

# ---------------------------------------------------------------------------
# Layout: the library's own device primitives
# ---------------------------------------------------------------------------

IMPLANT    = {"n": "nsdm", "p": "psdm"}
TAP_LAYERS = ("tap", "li", "met1")
TAP_CUTS   = ("licon", "mcon")
HV_MARKER  = "cell"
CAP_BOTTOM = "met3"
CAP_TOP    = "met4"
CAP_VIAS   = ("via2", "via3")

# The library draws its own devices, so a width rounds up to the 5 nm grid
OFF_GRID_WIDTH = "round up"

mosfet = devices.mosfet
mim    = drawn_mim.mim

# ---------------------------------------------------------------------------
# Netlist cards
# ---------------------------------------------------------------------------

def mos_card(name, kind, drain, gate, source, body, width, length):
    """One high-voltage MOSFET; width and length in um."""
    model = DEVICES[kind]
    return f"X{name} {drain} {gate} {source} {body} {model} W={width:.3f} L={length:.3f}"


def mim_card(name, top, bottom, width, length):
    """One MiM capacitor, top plate first; width and length in um."""
    return f"X{name} {top} {bottom} {DEVICES['mim']} W={width:.3f} L={length:.3f}"


def mim_capacitance(width, length):
    """Nominal capacitance (F) of one cap_mim_m3_1 of width by length um."""
    return MIM_AREA_F_PER_UM2 * (width + MIM_DW_UM) * (length + MIM_DW_UM)


def mim_capacitance_low(width, length):
    """Capacitance (F) of the same MiM at the cap low corner."""
    return MIM_LOW_AREA_F_PER_UM2 * (width + MIM_LOW_DW_UM) * (length + MIM_LOW_DW_UM)


def mim_capacitance_high(width, length):
    """Capacitance (F) of the same MiM at the cap high corner."""
    return MIM_HIGH_AREA_F_PER_UM2 * (width + MIM_HIGH_DW_UM) * (length + MIM_HIGH_DW_UM)


# ---------------------------------------------------------------------------
# Core devices: thin-oxide 1.8 V MOSFETs, drawn by the library
# ---------------------------------------------------------------------------

CORE_DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# Core values of the kit's deck (sky130A_mr.drc) with the margin of the
# drawn high-voltage device. The gate contact rises 0.30 um, so that its li
# pad keeps li.3 from the strips beside a gate shorter than the pad.
CORE_RULES = {
    # device
    "gate_length":        0.15,    # poly.1a
    "gate_width":         0.42,
    "sd_extension":       0.25,    # poly.7
    "sd_contact_space":   0.08,    # licon.11 0.055
    "licon_gate_space":   0.055,
    "licon_diff_enc_end": 0.06,    # licon.5c
    "licon_poly_enc":     0.05,    # licon.8
    "licon_poly_enc_end": 0.08,    # licon.8a
    "poly_licon_diff":    0.19,    # licon.14
    "poly_endcap":        0.13,    # poly.8
    "npc_licon_enc":      0.10,    # npc.5
    "implant_enclosure":  0.125,   # nsd.5a, psd.5a
    "implant_gate_space": 0.0,     # no rule: the gate has an implant of its own
    "gate_pad_rise":      0.30,
    # diffusion, taps and wells
    "diff_space":         0.27,    # difftap.3
    "diff_tap_space":     0.27,
    "tap_width":          0.41,    # licon.7 0.12 around a contact
    "tap_cut_enc":        0.12,
    "nwell_pdiff_enc":    0.18,    # difftap.8
    "nwell_ntap_enc":     0.18,    # difftap.10
    "nwell_ndiff_space":  0.34,    # difftap.9
    "nwell_ptap_space":   0.13,    # difftap.11
    "nwell_width":        0.84,    # nwell.1
    "nwell_space":        1.27,    # nwell.2a
    # interconnect
    "met1_width":         0.14,
    "met1_space":         0.14,
    "met2_width":         0.14,
    "met2_space":         0.14,
    "met2_area":          0.0676,  # m2.6, um2
    "met3_width":         0.30,
    "met3_space":         0.30,
}

core_mosfet = devices.core_mosfet


def core_card(name, polarity, drain, gate, source, body, width, length):
    """One core MOSFET; width and length in um."""
    return f"X{name} {drain} {gate} {source} {body} {CORE_DEVICES[polarity]} W={width:.3f} L={length:.3f}"


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# Typical corner with the devices' mismatch switched on
MISMATCH = ((MODEL_LIBRARY, "tt_mm"),)

# Threshold matching constants of the core devices (V um a device), as the
# model library states them: file under the kit and parameter name
MATCHING = {
    "n": ("libs.tech/combined/continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    "p": ("libs.tech/combined/continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__pfet_01v8"),
}

# Bench corners as locked: temperature (C), supply (V), library sections and
# model file swaps. Each swap replaces a file of the section by its corner twin.
CORNERS = {
    #             temp    supply  sections                    swaps
    "typical":   (27.0,   1.80,   ((MODEL_LIBRARY, "tt"),),   ()),
    "slow_cold": (-40.0,  1.62,   ((MODEL_LIBRARY, "ss"),),
                  (("parameters_res_nom",       "parameters_res_high"),
                   ("parameters_cap_nom",       "parameters_cap_low"),
                   ("res_typical__cap_typical", "res_high__cap_low"))),
    "fast_hot":  (125.0,  1.98,   ((MODEL_LIBRARY, "ff"),),
                  (("parameters_res_nom",       "parameters_res_low"),
                   ("parameters_cap_nom",       "parameters_cap_high"),
                   ("res_typical__cap_typical", "res_low__cap_high"))),
}

# no compiled models
OSDI = ()

# Junction currents of a stage device: letter of the inner instance, drain and
# source values, and the value that flags a swapped channel (None for BSIM4,
# which reports each junction at its own terminal)
JUNCTION_VALUES = ("m", "ibd", "ibs", None)


# ---------------------------------------------------------------------------
# Resistor: sky130_fd_pr__res_xhigh_po_0p35, drawn by the library
# ---------------------------------------------------------------------------

# Nominal model of sky130_fd_pr__res_xhigh_po (models_resistors.spice) at
# the fixed width, with the sheet of parameters_res_nom.spice. The card's l
# is the body marker's length, which Magic extracts as the uhrpoly length
# plus 0.16 um.
RESISTOR = {
    "model":          "sky130_fd_pr__res_xhigh_po_0p35",
    "width":          0.35,      # um, fixed by the model name
    "sheet":          2000.0,    # ohm a square
    "head":           188.2,     # ohm um at each end, rhead0
    "head_width":     1.41,      # um added to the width in rhead0
    "length_loss":    0.0592,    # um, leff
    "width_loss":     0.056,     # um, weff
    "crowding":       0.0672,    # narrow-body term under 0.69 um
    "crowding_width": 0.69,
    "shortest":       0.50,      # um of body, lmin of the kit's generator
    "longest":        100.0,     # um of body
    "grid":           0.005,     # um
    "space":          0.48,      # um between bodies, poly.9
}

# Drawn rules of the body and its heads (um)
RESISTOR_RULES = {
    "contact_width":  0.19,      # licon.1b
    "contact_length": 2.00,      # licon.1c
    "contact_enc":    0.08,      # licon.8a and li.5, so the head is 2.16 um (xpc)
    "npc_enc":        0.095,     # rpm.5
    "psdm_enc":       0.11,      # rpm.4
    "urpm_enc":       0.20,      # rpm.3
    "urpm_width":     1.27,      # urpm.1a
}

resistor = drawn_resistor.poly_resistor


def res_value(length):
    """Nominal resistance (ohm) of one body of length um, tt corner at no bias."""
    facts = RESISTOR
    if length <= facts["length_loss"]:
        raise ValueError(f"resistor length {length} um is not positive once the model's "
                         f"{facts['length_loss']} um are taken off")
    width = facts["width"] - facts["width_loss"] - facts["crowding"] * max(facts["crowding_width"] - facts["width"], 0)
    head  = facts["head"] / (width + facts["head_width"])
    return 2 * head + facts["sheet"] * (length - facts["length_loss"]) / width


def res_length(value):
    """Body length (um, on the 5 nm grid) of one resistor of nominal value ohm."""
    facts  = RESISTOR
    least  = max(facts["width"], facts["shortest"])
    lowest = res_value(least)
    slope  = res_value(least + 1.0) - lowest
    length = round(round((least + (value - lowest) / slope) / facts["grid"]) * facts["grid"], 3)
    if length < least:
        raise ValueError(f"resistor of {value:.6g} ohm is below the shortest body, {lowest:.6g} ohm "
                         f"at {least} um by {facts['width']} um")
    if length > facts["longest"]:
        raise ValueError(f"resistor of {value:.6g} ohm needs {length} um of body, past the longest "
                         f"{facts['longest']} um ({res_value(facts['longest']):.6g} ohm)")
    return length


def res_card(name, a, b, bulk, length):
    """One resistor, terminal A first, bulk last; length in um."""
    return f"X{name} {a} {b} {bulk} {RESISTOR['model']} l={length:.3f}"
