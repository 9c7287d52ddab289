* small extractions for the top wiring measurement: a top cell of two blocks
.subckt top vdd vss in mid out
C0 mid vss 5.0e-15
C1 mid in 1.5e-15
C2 mid out 0.5e-15
C3 in vss 2.0e-15
C4 out vss 3.0e-15
C5 mid mid 9.0e-15
.ends

.subckt first vss in mid
C0 mid vss 2.0e-15
C1 mid in 1.0e-15
.ends

.subckt second vss mid out
C0 mid vss 0.5e-15
C1 mid out 0.25e-15
.ends

.subckt garbled vss mid
C0 mid vss two_femto
.ends
