# ---------------------------------------------------------------------------
# wrong_unit.toml: design file with a clock frequency in volts
# ---------------------------------------------------------------------------

kit = "sky130A"

[block]
supply           = "1.80 V"
target_output    = "5.00 V"
stages           = 4
pump_capacitance = "2.4 pF"
clock_frequency  = "10 MV"
slices           = 2
load_current     = "10 uA"
load_capacitance = "20 pF"
reservoir        = "40 pF"
trim_width       = 5
boost_ratio      = 0.85
body_width_n     = "0.42 um"
body_width_p     = "0.42 um"
aux_width_n      = "0.42 um"
aux_width_p      = "0.60 um"
clock_edge       = "1 ns"
reference        = "1.20 V"
divider_current  = "1 uA"
trim_step        = 0.004
speedup_capacitance = "8 fF"
balance_capacitance = "420 fF"
