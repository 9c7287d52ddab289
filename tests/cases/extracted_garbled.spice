* extraction with a capacitance in a form the reader does not take
.subckt jq_core vdd vss d_p d_n
Cw0 d_n d_p 2f
Cw1 d_p vss 3.5e-15
.ends
