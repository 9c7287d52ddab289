* two-net core in the form of an extraction, with a schematic copy of another cell
.subckt jq_core vdd vss d_p d_n out
X0 out g d_p vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Cw0 d_n d_p 2e-15
Cw1 d_p vss 3.5e-15
Cw2 vss d_n 6e-15
Cw3 out vdd 40e-15
.ends
.subckt jq_schematic vdd vss d_p d_n
x1 d_p g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
