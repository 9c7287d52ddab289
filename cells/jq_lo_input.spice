* every pfet_01v8 here is drawn at l=0.18, because at ff and 125 C an off
* pfet_01v8 leaks about 200 nA/um at l=0.15 and 12 nA/um at l=0.18. The
* second inverters' pfet_01v8_lvt are off under pd, and at l=0.5 the four
* leak about 0.7 uA at ff_hot, against 5.5 uA at l=0.35

.subckt jq_lo_input_stage1 vdd vss pd pdb lo out fb
* 0.49 pF, twenty times the stage input with its miller part
xcin lo in sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* holds the input at vss under pd, lo residue below 70 mV
xclamp in pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* self-biased inverter, both devices lvt so that the trip point keeps
* overdrive at ss, -40 C and 1.62 V; with a standard pfet the stage ran near
* weak inversion there, with a gain of about 1 at the lo
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback resistor, 38 kohm at tt, 19 ns with xcin
xr1 fb r1 vss sky130_fd_pr__res_high_po w=1.41 l=40
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=40
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=40
xr4 r3 gate vss sky130_fd_pr__res_high_po w=1.41 l=40

* opens the feedback under pd; the lvt half conducts near 0.65 V at ss and -40 C
xgaten gate pdb in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep gate pd in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* same devices as the first inverter, so both share one trip point
.subckt jq_lo_input_stage2 vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt jq_lo_input vdd vss pd lo_p lo_n pdb ck_p ck_n
* pd complement, minimum size
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p phase
xp1 vdd vss pd pdb lo_p stage1_p stage1_p jq_lo_input_stage1
xp2 vdd vss stage1_p ck_p jq_lo_input_stage2

* n phase
xn1 vdd vss pd pdb lo_n stage1_n stage1_n jq_lo_input_stage1
xn2 vdd vss stage1_n ck_n jq_lo_input_stage2
.ends
