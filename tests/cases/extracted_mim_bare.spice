* the plates of a MIM with less wiring between them than its overlap
.subckt jq_core a b vss
X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 a b 4e-15
C2 a vss 1e-15
.ends
