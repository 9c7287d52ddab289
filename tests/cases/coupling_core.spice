* quad nets in the form of an extraction, with another cell that holds the same nets
.subckt jq_core vdd vss d_p d_n out_p out_n lo_gp lo_gn
X0 out_p lo_gp d_p vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Cw0 d_p out_p 9e-15
Cw1 out_n d_p 12.5e-15
Cw2 d_n out_p 9.5e-15
Cw3 d_n out_n 4e-15
Cw4 out_n d_n 5.25e-15
Cw5 out_p lo_gp 1.5e-15
Cw6 lo_gn out_p 2e-15
Cw7 out_n lo_gp 1e-15
Cw8 lo_gn out_n 0.75e-15
Cw9 out_p out_n 144e-15
Cw10 d_p vss 10e-15
Cw11 lo_gp lo_gn 5e-15
.ends
.subckt jq_other d_p out_n
Cw0 d_p out_n 40e-15
.ends
