* stand-in stage for the boost checks
.subckt pump_stage_n LOW HIGH BOOST VSS APL
C1 gate BOOST 10f
C2 gate VSS 1f
.ends pump_stage_n
