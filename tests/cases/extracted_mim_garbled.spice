* a MIM capacitor whose width is not a plain number
.subckt jq_core a b vss
X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=ten
C1 a b 12e-15
.ends
