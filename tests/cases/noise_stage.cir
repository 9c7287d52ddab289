* noise_stage.cir generates noise_stage.raw, a two-plot ngspice .noise file for the jqmeasure tests
* tests/make_cases.tcl runs it in build/cases with the kit's path in place of @PDK_ROOT@
* plot 1 is the stage output v(out), plot 2 the open-circuit calibration resistor xcal at v(cal)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.options sparse
.temp 27

.subckt gm d g vss
xm1 d g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt load vdd out
xr1 vdd out vdd sky130_fd_pr__res_high_po w=1.41 l=2
.ends

.subckt stage vdd vss g out
xgm out g vss gm
xload vdd out load
.ends

vdd vdd 0 1.8
vin in 0 dc 0.8 ac 1
rsrc in g 100
xdut vdd 0 g out stage

* calibration resistor and an equal copy that measures its resistance
xcal cal 0 0 sky130_fd_pr__res_high_po w=1.41 l=2
xmeter meter 0 0 sky130_fd_pr__res_high_po w=1.41 l=2
imeter 0 meter dc 1m

.control
set num_threads=1
set filetype=ascii
op
print v(meter)/1m
noise v(out) vin dec 5 1e5 1e9 1
noise v(cal) vin dec 5 1e5 1e9 1
write noise_stage.raw noise1.all noise3.all
.endc
.end
