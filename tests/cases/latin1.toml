# ---------------------------------------------------------------------------
# latin1.toml: design file saved as Latin-1, not UTF-8
# ---------------------------------------------------------------------------

kit = "sky130A"

[block]
supply           = "1.80 V"
target_output    = "5.00 V"
stages           = 4
pump_capacitance = "2.4 pF"    # ± 10 % over the corners
clock_frequency  = "10 MHz"
slices           = 2
load_current     = "10 uA"
load_capacitance = "20 pF"
reservoir        = "40 pF"
trim_width       = 5
