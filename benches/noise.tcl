# dsb noise figure estimate of jarrah_quad at one corner
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require jqmeasure 1.0

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

set lo_frequency 429.92e6
set emf 12.65e-3

proc fail {text} {
    puts stderr "noise bench: $text"
    exit 1
}

# every block as its schematic, because the estimator sorts the noise by the
# schematic's instance names. The run's netlist must still hold the drawn
# jq_core, whose extracted wiring is added below
proc schematic_cells {} {
    global folder netlist root
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq "jq_core"} {
            incr found
        }
    }
    if {$found != 1} {
        fail "the run's netlist holds $found definitions of jq_core"
    }
    set kept {}
    foreach cell {jq_core jq_gm jq_quad jq_load jq_lo_input jq_lo_driver jq_bias jq_ifbuf} {
        lappend kept ".include \"[file join $root cells $cell.spice]\""
    }
    set cells [file join $folder schematic_cells.spice]
    set channel [open $cells w]
    puts $channel [join $kept \n]
    close $channel
    return $cells
}
set cells [schematic_cells]

# one deck in the run folder, with the corner's models and the cells
proc simulate {name body} {
    global folder header cells root
    set includes [list $header $cells [file join $root benches fixture.spice] [file join $root cells jarrah_quad.spice]]
    if {[catch {jqmeasure::simulate [file join $folder $name.sp] "jarrah_quad noise bench, $name" $includes \
            ".options sparse\n$body"} text]} {
        fail $text
    }
    return $text
}

# a value printed as "name = number", which must be there
proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "the run printed no $name"
    }
    return $value
}

# the instance lines of one subcircuit of the simulated schematic, as words
proc cell_lines {cell} {
    global root
    set channel [open [file join $root cells $cell.spice]]
    set text [read $channel]
    close $channel
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend lines $words
        }
    }
    return $lines
}

# switch and transconductor devices
proc devices {cell model} {
    set found {}
    foreach words [cell_lines $cell] {
        if {[lindex $words 5] eq $model} {
            lappend found [lrange $words 0 4]
        }
    }
    if {![llength $found]} {
        fail "no $model in $cell"
    }
    return $found
}
set nfet sky130_fd_pr__nfet_01v8
set switches [devices jq_quad $nfet]
set transconductors {}
foreach device [devices jq_gm $nfet] {
    if {[lindex $device 1] in {d_p d_n}} {
        lappend transconductors $device
    }
}

# load resistors, counted in the schematic, because the .noise output must hold each
proc resistor_count {cell} {
    set count 0
    foreach words [cell_lines $cell] {
        if {[lindex $words 4] eq "sky130_fd_pr__res_high_po"} {
            incr count
        }
    }
    if {!$count} {
        fail "no load resistor in $cell"
    }
    return $count
}

proc probe {path device quantity} {
    return "@m.$path.[lindex $device 0].msky130_fd_pr__nfet_01v8\[$quantity\]"
}

# the nets of one schematic cell, from its subcircuit line and instance lines
proc cell_nets {cell} {
    global root
    set nets {}
    set channel [open [file join $root cells $cell.spice]]
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            lappend nets {*}[lrange $words 2 end]
        }
    }
    close $channel
    foreach words [cell_lines $cell] {
        if {[string match x* [string tolower [lindex $words 0]]]} {
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nets $word
            }
        }
    }
    return [lsort -unique $nets]
}

# wiring of the drawn core from its extraction in this run, every coupling
# kept, on the schematic's nodes. Magic's metal3 to metal4 overlap above the
# MIMs is taken off (84.03 aF/um2, its default extraction style for sky130A),
# because the MIM devices already hold it. Nets that the extraction leaves
# unnamed (unit source and resistor middle nodes) have no schematic node.
set ports {vdd vdd vss 0 rf_p rf_p rf_n rf_n vgm xdut.vgm vbleed xdut.vbleed
    lo_gp xdut.lo_gp lo_gn xdut.lo_gn out_p xdut.out_p out_n xdut.out_n}
set core_nets [cell_nets jq_core]
proc schematic_node {net} {
    global ports core_nets
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    if {[regexp {^(xgm|xquad|xload)_(.+)$} $net -> instance inner]} {
        set cell [dict get {xgm jq_gm xquad jq_quad xload jq_load} $instance]
        if {$inner ni [cell_nets $cell]} {
            fail "extracted net $net has no node in $cell"
        }
        return xdut.xcore.$instance.$inner
    }
    if {[string match net_* $net]} {
        return {}
    }
    if {$net ni $core_nets} {
        fail "extracted net $net has no node in jq_core"
    }
    return xdut.xcore.$net
}
if {[catch {jqmeasure::wiring_capacitors $netlist jq_core 84.03e-18} pairs]} {
    fail $pairs
}
set wire_loads {}
set wire_total 0.0
set wire_unnamed 0.0
set wire_on [dict create d_p 0.0 out_p 0.0 xgm_g_p 0.0]
set index 0
dict for {pair farads} $pairs {
    lassign $pair net1 net2
    foreach net $pair {
        if {[dict exists $wire_on $net]} {
            dict set wire_on $net [expr {[dict get $wire_on $net] + $farads}]
        }
    }
    set node1 [schematic_node $net1]
    set node2 [schematic_node $net2]
    if {$node1 eq {} || $node2 eq {}} {
        set wire_unnamed [expr {$wire_unnamed + $farads}]
        continue
    }
    set wire_total [expr {$wire_total + $farads}]
    lappend wire_loads [format "cwire_%d %s %s %.5g" [incr index] $node1 $node2 $farads]
}
set wire_loads [join $wire_loads \n]

set sources "vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=$emf freq=433.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load
$wire_loads"

# lo slope, levels and conversion gain from a transient
set text [simulate transient "$sources
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
* device bypass, within 0.02 dB of full evaluation
.option bypass=1
.tran 20p 0.5u 0 50p
.save v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.out_p) v(xdut.out_n)
.control
run
linearize v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.out_p) v(xdut.out_n)
let vif = v(if_p) - v(if_n)
let vgate = v(xdut.lo_gp) - v(xdut.lo_gn)
let gp = v(xdut.lo_gp)
let gn = v(xdut.lo_gn)
let outp = v(xdut.out_p)
let outn = v(xdut.out_n)
set wr_singlescale
set wr_vecnames
wrdata [file join $folder transient.txt] vif vgate gp gn outp outn
.endc"]
set wave [jqmeasure::read_table [file join $folder transient.txt] -layout single]
set times [dict get $wave scale]
foreach name {vif vgate gp gn outp outn} {
    set $name [dict get $wave vectors $name]
}
set gain [expr {[dict get [jqmeasure::tone $times $vif 4e6 0.25e-6 0.5e-6] amplitude] / $emf}]
set edges [jqmeasure::crossing_slope $times $vgate 0.4e-6 0.5e-6]
set slope [dict get $edges slope]

# gate levels: crossing level at the crossings, high and low levels as the
# 90th and 10th percentiles of each gate over the last 100 ns
set levels {}
foreach time [dict get $edges times] {
    lappend levels [expr {([jqmeasure::interpolate $times $gp $time] + [jqmeasure::interpolate $times $gn $time]) / 2}]
}
set crossing [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
set window {}
foreach time $times value $gp {
    if {$time >= 0.4e-6} {
        lappend window $value
    }
}
set window [lsort -real $window]
set count [llength $window]
set high [lindex $window [expr {int(0.9 * $count)}]]
set low [lindex $window [expr {int(0.1 * $count)}]]
set load_low [tcl::mathfunc::min {*}[lrange $outp end-5000 end] {*}[lrange $outn end-5000 end]]

# gates held through 10 ohm at the levels of one lo state
proc held {positive negative} {
    return "xlo lo_p lo_n 0 jq_lo_source amp=0 freq=429.92meg
vhold_p hold_p 0 $positive
vhold_n hold_n 0 $negative
rhold_p hold_p xdut.lo_gp 10
rhold_n hold_n xdut.lo_gn 10"
}

# steady and mid-switching points
set saves {}
foreach device $switches {
    lappend saves [probe xdut.xcore.xquad $device id] [probe xdut.xcore.xquad $device vds] [probe xdut.xcore.xquad $device vdsat]
}
foreach device $transconductors {
    lappend saves [probe xdut.xcore.xgm $device vds] [probe xdut.xcore.xgm $device vdsat]
}
proc points {name positive negative} {
    global sources saves folder
    set lines {}
    foreach quantity $saves {
        lappend lines "print $quantity"
    }
    return [simulate $name "$sources
[held $positive $negative]
.control
set filetype=ascii
op
[join $lines \n]
noise v(if_p,if_n) v.xrf.vrf_p dec 40 1e5 1e9 1
write [file join $folder $name.raw] noise1.all
.endc"]
}
set steady_text [points steady $high $low]
set mid_text [points mid $crossing $crossing]

proc value {text quantity} {
    set pattern [string map {\[ \\\[ \] \\\] . \\.} [string tolower $quantity]]
    if {![regexp -line -nocase "^$pattern = (\\S+)" $text -> number]} {
        fail "the operating point printed no $quantity"
    }
    return $number
}

# switch current and saturation margins
set current 0.0
set switch_margin Inf
foreach device $switches {
    set drain_current [value $steady_text [probe xdut.xcore.xquad $device id]]
    set current [expr {$current + $drain_current}]
    if {[lindex $device 2] eq "lo_gp"} {
        set margin [expr {[value $steady_text [probe xdut.xcore.xquad $device vds]] - [value $steady_text [probe xdut.xcore.xquad $device vdsat]] - 0.1}]
        set switch_margin [expr {min($switch_margin, $margin)}]
    }
}
set switch_current [expr {$current / 2}]
set gm_margin Inf
foreach device $transconductors {
    set margin [expr {[value $mid_text [probe xdut.xcore.xgm $device vds]] - [value $mid_text [probe xdut.xcore.xgm $device vdsat]]}]
    set gm_margin [expr {min($gm_margin, $margin)}]
}

# one switching pair in place: the whole macro at its operating point, the
# gates swept differentially about the crossing level through 10 ohm, and
# the drain currents of the pair on d_p summed a switch
set pair_p {}
set pair_n {}
foreach device $switches {
    if {[lindex $device 3] ne "d_p"} {
        continue
    }
    if {[lindex $device 1] eq "out_p"} {
        lappend pair_p [probe xdut.xcore.xquad $device id]
    } else {
        lappend pair_n [probe xdut.xcore.xquad $device id]
    }
}
if {![llength $pair_p] || ![llength $pair_n]} {
    fail "the switch pair on d_p has no device on one of its outputs"
}
set text [simulate sweep "$sources
xlo lo_p lo_n 0 jq_lo_source amp=0 freq=429.92meg
vcm hold_cm 0 $crossing
vdifferential hold_p hold_n 0
rsplit_p hold_p hold_cm 10
rsplit_n hold_n hold_cm 10
rhold_p hold_p xdut.lo_gp 10
rhold_n hold_n xdut.lo_gn 10
.control
save [join [concat $pair_p $pair_n] { }]
dc vdifferential -0.6 0.6 0.005
let i_p = [join $pair_p { + }]
let i_n = [join $pair_n { + }]
set wr_singlescale
set wr_vecnames
wrdata [file join $folder sweep.txt] i_p i_n
.endc"]
set sweep [jqmeasure::read_table [file join $folder sweep.txt] -layout single]
set pair_figures [jqmeasure::switch_pair [dict get $sweep scale] [dict get $sweep vectors i_p] [dict get $sweep vectors i_n]]
set vx [dict get $pair_figures vx]
set kappa [dict get $pair_figures kappa]

# calibration resistor, open circuit, with its value from a 1 uA reading
set text [simulate calibration "vdummy dummy 0 0 ac 1
rdummy dummy 0 1k
xcalibration calibration 0 0 sky130_fd_pr__res_high_po w=1.41 l=2
xmeter meter 0 0 sky130_fd_pr__res_high_po w=1.41 l=2
imeter 0 meter 1u
.control
set filetype=ascii
op
let ohms = v(meter) / 1u
echo \"calibration_ohms = \$&ohms\"
noise v(calibration) vdummy dec 40 1e5 1e9 1
write [file join $folder calibration.raw] noise1.all
.endc"]
set calibration_ohms [printed $text calibration_ohms]

set steady [dict get [jqmeasure::read_raw [file join $folder steady.raw]] 1]
set mid [dict get [jqmeasure::read_raw [file join $folder mid.raw]] 1]
set calibration [dict create plot [dict get [jqmeasure::read_raw [file join $folder calibration.raw]] 1] \
    instance xcalibration resistance $calibration_ohms temperature_kelvin $kelvin]
set groups {
    xrf.rsrc_* source
    xdut.xcore.xgm.* input
    xdut.xbias.* input
    xdut.xcore.xquad.* switch
    rhold_* switch
}
set expected [list {xrf.rsrc_* 2} [list xdut.xcore.xload.* [resistor_count jq_load]] xdut.xcore.xgm.*]

foreach {name if_frequency} {nf_dsb_db 4e6 nf_dsb_500k_db 0.5e6} {
    set result [jqmeasure::noise_figure -steady $steady -mid $mid -gain $gain -vx $vx -kappa $kappa -slope $slope \
        -expected_resistors $expected -calibration $calibration -groups $groups \
        -lo_frequency $lo_frequency -rf_frequency [expr {$lo_frequency + $if_frequency}] -if_frequency $if_frequency \
        -source_temp_kelvin $kelvin]
    puts [format "%s = %.3f" $name [dict get $result nf_db]]
    if {$if_frequency == 4e6} {
        foreach term {rf_term if_steady_term if_mid_term switch_thermal_term switch_flicker_term} {
            puts [format "%s = %.4f" $term [dict get $result $term]]
        }

        # the rf term by device group, which must add up to it
        set parts {
            xrf.rsrc_* rf_source_term
            xdut.xcore.xgm.xm_* rf_gm_term
            xdut.xcore.xgm.xrd_* rf_degeneration_term
            xdut.xcore.xgm.xmb_* rf_bleed_term
            xdut.xcore.xgm.xrb_* rf_bias_term
            xdut.xbias.* rf_bias_term
        }
        set sums [dict create]
        foreach {pattern part} $parts {
            dict set sums $part 0.0
        }
        dict for {instance group} [dict get $result groups] {
            if {$group ni {source input}} {
                continue
            }
            set part {}
            foreach {pattern name} $parts {
                if {[string match $pattern $instance]} {
                    set part $name
                    break
                }
            }
            if {$part eq {}} {
                fail "rf noise of $instance falls in no device group"
            }
            dict set sums $part [expr {[dict get $sums $part] + [dict get $result contributions $instance]}]
        }
        set total [tcl::mathop::+ {*}[dict values $sums]]
        if {abs($total - [dict get $result rf_term]) > 1e-6 * [dict get $result rf_term]} {
            fail "the rf device groups add up to $total, not to the rf term [dict get $result rf_term]"
        }
        dict for {part value} $sums {
            puts [format "%s = %.4f" $part $value]
        }
        puts [format "window = %.4f" [dict get $result w]]
    }
}

puts [format "conversion_gain_db = %.3f" [expr {20 * log10($gain)}]]
puts [format "gate_slope_v_per_ns = %.3f" [expr {$slope * 1e-9}]]
puts [format "vx_v = %.4f" $vx]
puts [format "kappa = %.4f" $kappa]
puts [format "gate_high_v = %.4f" $high]
puts [format "gate_low_v = %.4f" $low]
puts [format "gate_crossing_v = %.4f" $crossing]
puts [format "switch_current_ma = %.4f" [expr {$switch_current * 1e3}]]
puts [format "switch_saturation_margin_v = %.4f" $switch_margin]
puts [format "gm_saturation_margin_v = %.4f" $gm_margin]
puts [format "load_low_v = %.4f" $load_low]
foreach net {d_p out_p xgm_g_p} {
    puts [format "wire_%s_ff = %.2f" $net [expr {1e15 * [dict get $wire_on $net]}]]
}
puts [format "wire_total_ff = %.1f" [expr {1e15 * $wire_total}]]
puts [format "wire_unnamed_ff = %.1f" [expr {1e15 * $wire_unnamed}]]
