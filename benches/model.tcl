# conversion gain of the mixer model against the transistors, both driven by
# the quad gate waveform of the transistor run
set bench_name model
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

set emf 12.65e-3
set rf_source "xrf rf_p rf_n 0 jq_rf_source emf=$emf freq=433.92meg"

proc load_gain {run} {
    global emf
    set times [dict get $run scale]
    set load [lmap p [dict get $run vectors out_p] n [dict get $run vectors out_n] {expr {$p - $n}}]
    if {[catch {jqmeasure::tone $times $load 4e6 0.25e-6 0.5e-6} tone]} {
        fail "if tone: $tone"
    }
    expr {[dict get $tone amplitude] / $emf}
}

# transistors
simulate transistors "vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
$rf_source
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load
* device bypass, within 0.02 dB of full evaluation
.option bypass=1
.tran 20p 0.5u 0 50p
.save v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.out_p) v(xdut.out_n)
.control
run
linearize v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.out_p) v(xdut.out_n)
let gp = v(xdut.lo_gp)
let gn = v(xdut.lo_gn)
let out_p = v(xdut.out_p)
let out_n = v(xdut.out_n)
set wr_singlescale
set wr_vecnames
wrdata [file join $folder transistors.txt] gp gn out_p out_n
.endc"
set transistors [table transistors]
set transistor_gain [load_gain $transistors]
set times [dict get $transistors scale]
set levels [gate_levels $times [dict get $transistors vectors gp] [dict get $transistors vectors gn]]
set parameters [fit_model $levels $emf [expr {$emf * $transistor_gain}]]

# the same gate waveform, point for point, as sources for the model's gates
set channel [open [file join $folder gates.spice] w]
foreach name {gp gn} {
    puts $channel "vlo_$name lo_src_$name 0 pwl("
    foreach time $times value [dict get $transistors vectors $name] {
        puts $channel [format "+ %.12g %.6g" $time $value]
    }
    puts $channel "+ )"
}
close $channel

simulate model "[model_card $parameters]
vdd vdd 0 {vdd}
$rf_source
.include \"[file join $folder gates.spice]\"
rlo_p lo_src_gp lo_gp 50
rlo_n lo_src_gn lo_gn 50
nmix vdd 0 rf_p rf_n lo_gp lo_gn out_p out_n if_p if_n jqm
xload if_p if_n jq_if_load
.tran 20p 0.5u 0 50p
.control
run
linearize v(out_p) v(out_n)
let out_p = v(out_p)
let out_n = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata [file join $folder model.txt] out_p out_n
.endc" 0
set model_gain [load_gain [table model]]

print_parameters $parameters
puts [format "transistor_gain_db = %.3f" [expr {20 * log10($transistor_gain)}]]
puts [format "model_gain_db = %.3f" [expr {20 * log10($model_gain)}]]
puts [format "gain_error_db = %.3f" [expr {abs(20 * log10($model_gain / $transistor_gain))}]]
