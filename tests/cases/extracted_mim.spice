* a small extraction with one MIM capacitor between a and b
.subckt jq_core a b c vss
X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 a b 10e-15
C2 b a 2e-15
C3 a vss 5e-15
C4 c vss 1e-15
C5 vss a 0.5e-15
C6 c c 3e-15
.ends
