# two-tone intercept of jarrah_quad on the mixer model, fitted at this corner
set bench_name linearity
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

set tone_dbm -25.0
set source_ohms 200.0
set period [expr {1.0 / $lo_frequency}]

# emf of a tone of the given available power from the source
proc tone_emf {dbm} {
    global source_ohms
    expr {sqrt(8.0 * $source_ohms * 1e-3 * 10 ** ($dbm / 10.0))}
}

# lo at the quad gates from the transistors, one settled period
simulate lo "vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=0
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load
* device bypass, within 0.05 dB of full evaluation in the iip3
.option bypass=1
.tran 20p 0.25u 0 50p
.save v(xdut.lo_gp) v(xdut.lo_gn)
.control
run
linearize v(xdut.lo_gp) v(xdut.lo_gn)
let gp = v(xdut.lo_gp)
let gn = v(xdut.lo_gn)
set wr_singlescale
set wr_vecnames
wrdata [file join $folder lo.txt] gp gn
.endc"
set lo [table lo]
set times [dict get $lo scale]
set gp [dict get $lo vectors gp]
set gn [dict get $lo vectors gn]
set levels [gate_levels $times $gp $gn]

# the transconductor's cubic is fitted over its small-signal span, that of a
# -40 dBm tone (the fit's floor of 0.02 V of gate difference): fitted over
# the two tones' own gate swing, the held-gate sweep put the model 1.9 to
# 2.1 dB below the transistors' two-tone run at ss_hot (design notes, R3-4).
# The buffer is fitted at first over 0.2 V, then over the load swing of the
# model's own two-tone run
set parameters [fit_model $levels [tone_emf -40.0] 0.2]

# a repeating lo source for each gate, from the last period of the run
foreach name {gp gn} {
    if {[catch {jqmeasure::period_samples $times [set $name] [lindex $times end] $period 128} pairs]} {
        fail "lo period: $pairs"
    }
    set words {}
    foreach {time value} $pairs {
        lappend words [format "%.12g %.6g" $time $value]
    }
    set pwl($name) "pwl([join $words { }]) r=0"
}

# the model alone between the fixture's sources and load
proc model_run {name rf} {
    global pwl parameters folder
    simulate $name "[model_card $parameters]
vdd vdd 0 {vdd}
$rf
vlo_p lo_src_p 0 $pwl(gp)
vlo_n lo_src_n 0 $pwl(gn)
rlo_p lo_src_p lo_gp 50
rlo_n lo_src_n lo_gn 50
nmix vdd 0 rf_p rf_n lo_gp lo_gn out_p out_n if_p if_n jqm
xload if_p if_n jq_if_load
.tran 20p 1.5u 0 20p
.control
run
linearize v(out_p) v(out_n) v(if_p) v(if_n)
let load = v(out_p) - v(out_n)
let pins = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata [file join $folder $name.txt] load pins
.endc" 0
    return [table $name]
}

# tone amplitudes over the 1 us from 0.5 us, which holds whole periods of each
proc amplitudes {run node frequencies} {
    set times [dict get $run scale]
    set values [dict get $run vectors $node]
    lmap frequency $frequencies {
        if {[catch {jqmeasure::tone $times $values $frequency 0.5e-6 1.5e-6} tone]} {
            fail "tone at $frequency Hz: $tone"
        }
        dict get $tone amplitude
    }
}

proc two_tone {name dbm} {
    set emf [tone_emf $dbm]
    set run [model_run $name "xrf rf_p rf_n 0 jq_rf_two_tone emf=$emf freq1=433.92meg freq2=434.92meg peak=0.5u"]
    set result {}
    foreach node {pins load} {
        lassign [amplitudes $run $node {3e6 4e6 5e6 6e6}] low_product low_tone high_tone high_product
        if {[catch {jqmeasure::intercept $dbm $low_tone $high_tone $low_product $high_product} intercept]} {
            fail "$name at the $node: $intercept"
        }
        dict set result $node [dict merge $intercept [dict create tone [expr {($low_tone + $high_tone) / 2}] \
            product [expr {max($low_product, $high_product)}]]]
    }
    return $result
}

set provisional [two_tone twotone_swing $tone_dbm]
set parameters [fit_buffer $parameters [expr {2 * [dict get $provisional load tone]}]]
set main [two_tone twotone $tone_dbm]

# the datasheet's records, two-tone against input power and gain against if
# frequency; the records bench asks for them, and the rows need none
proc write_records {} {
    global folder lo_frequency

    # two-tone record against input power, for the datasheet
    set channel [open [file join $folder twotone_sweep.txt] w]
    puts $channel "input_dbm pins_tone_v pins_product_v load_tone_v load_product_v"
    foreach dbm {-40 -35 -30 -25 -20 -15 -10 -5} {
        set result [two_tone twotone_[string map {- m} $dbm] $dbm]
        puts $channel [format "%g %.6e %.6e %.6e %.6e" $dbm [dict get $result pins tone] [dict get $result pins product] \
            [dict get $result load tone] [dict get $result load product]]
    }
    close $channel

    # conversion gain against if frequency, one -40 dBm tone for each if at once
    set emf [tone_emf -40]
    set if_frequencies {1e6 2e6 4e6 8e6 16e6 32e6 64e6}
    set lines {}
    foreach if_frequency $if_frequencies {
        set index [lsearch $if_frequencies $if_frequency]
        set frequency [expr {$lo_frequency + $if_frequency}]
        lappend lines "vtone_p$index src_p[expr {$index + 1}] src_p$index dc 0 sin(0 [expr {$emf / 2}] $frequency)"
        lappend lines "vtone_n$index src_n[expr {$index + 1}] src_n$index dc 0 sin(0 [expr {-$emf / 2}] $frequency)"
    }
    set last [llength $if_frequencies]
    lappend lines "vground_p src_p0 0 0" "vground_n src_n0 0 0" "rsrc_p src_p$last rf_p 100" "rsrc_n src_n$last rf_n 100"
    set run [model_run if_sweep [join $lines \n]]
    set channel [open [file join $folder if_sweep.txt] w]
    puts $channel "if_hz load_gain_db pins_gain_db"
    foreach if_frequency $if_frequencies load [amplitudes $run load $if_frequencies] pins [amplitudes $run pins $if_frequencies] {
        puts $channel [format "%g %.4f %.4f" $if_frequency [expr {20 * log10($load / $emf)}] [expr {20 * log10($pins / $emf)}]]
    }
    close $channel
}
if {[lindex $argv 0] eq "records"} {
    write_records
}

# lo port of the powered macro, small signal about its operating point
set text [simulate lo_port "vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=0
vlo_p lsrc_p 0 dc 0 ac 0.5
vlo_n lsrc_n 0 dc 0 ac 0.5 180
rlo_p lsrc_p lo_p 50
rlo_n lsrc_n lo_n 50
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load
.control
ac lin 1 $lo_frequency $lo_frequency
let vlo = v(lo_p) - v(lo_n)
print vlo
.endc"]
# the limiter's self-biased input can show a negative conductance at the lo
if {[catch {jqmeasure::port_admittance [printed_complex $text vlo] 1.0 100.0 active} lo_port]} {
    fail "lo port: $lo_port"
}
print_parameters $parameters
set lo_impedance [jqmeasure::cdiv {1.0 0.0} $lo_port]
puts [format "lo_zin_re_ohm = %.1f" [lindex $lo_impedance 0]]
puts [format "lo_zin_im_ohm = %.1f" [lindex $lo_impedance 1]]
puts [format "gate_high_v = %.4f" [dict get $levels high]]
puts [format "gate_low_v = %.4f" [dict get $levels low]]
puts [format "iip3_load_dbm = %.3f" [dict get $main load iip3_dbm]]
puts [format "im3_if_dbc = %.2f" [dict get $main pins im3_dbc]]
puts [format "iip3_dbm = %.3f" [dict get $main pins iip3_dbm]]
