* stand-in model library for the header checks

.lib ss_mm
.param mismatch_factor=1
.include "mismatch.spice"
.endl ss_mm

.lib ss
.param corner_factor=1

* model files
.include parameters_cap_nom.spice
.include "models.spice"
.endl ss
