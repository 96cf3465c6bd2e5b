* stand-in N stage with its antiphase port for the netlist reading of the steady-state bench
.subckt pump_stage_n LOW HIGH BOOST VSS APL
X0 HIGH LOW body body sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 HIGH gate LOW body sky130_fd_pr__nfet_g5v0d10v5 w=0.96 l=0.5
X2 gate BOOST sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3
X3 body APL LOW body sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X4 LOW HIGH gate body sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
C0 VSS body 25f
.ends pump_stage_n
