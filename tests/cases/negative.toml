# ---------------------------------------------------------------------------
# negative.toml: design file with a negative load current
# ---------------------------------------------------------------------------

kit = "sky130A"

[block]
supply           = "1.80 V"
target_output    = "5.00 V"
stages           = 4
pump_capacitance = "2.4 pF"
clock_frequency  = "10 MHz"
slices           = 2
load_current     = "-10 uA"
load_capacitance = "20 pF"
reservoir        = "40 pF"
trim_width       = 5
