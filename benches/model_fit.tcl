# block simulations that set the mixer model's parameters at one corner,
# sourced by the linearity and model benches
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require jqmeasure 1.0

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set lo_frequency 429.92e6
set rf_frequency 433.92e6

proc fail {text} {
    global bench_name
    puts stderr "$bench_name bench: $text"
    exit 1
}

# one deck in the run folder with the corner's models and the run's cells
proc simulate {name body {cells 1}} {
    global folder header netlist root
    set includes [list $header]
    if {$cells} {
        lappend includes $netlist [file join $root cells jarrah_quad.spice]
    }
    lappend includes [file join $root benches fixture.spice]
    if {[catch {jqmeasure::simulate [file join $folder $name.sp] "jarrah_quad model parameters, $name" $includes $body} text]} {
        fail $text
    }
    return $text
}

# a value printed as "name = number", which must be there
proc printed {text name} {
    if {![regexp -line -nocase "^[string map {( \\( ) \\) . \\.} $name] = (\\S+)" $text -> value]
            || ![jqmeasure::is_finite $value]} {
        fail "the run printed no $name"
    }
    return [expr {double($value)}]
}

# a complex value printed by ngspice as "name = re,im"
proc printed_complex {text name} {
    if {![regexp -line -nocase "^[string map {( \\( ) \\) . \\. , \\,} $name] = (\\S+),\\s*(\\S+)" $text -> re im]
            || ![jqmeasure::is_finite $re] || ![jqmeasure::is_finite $im]} {
        fail "the run printed no complex $name"
    }
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc table {name} {
    global folder
    if {[catch {jqmeasure::read_table [file join $folder $name.txt] -layout single} result]} {
        fail "$name.txt: $result"
    }
    return $result
}

# gm gate nets are flattened into the drawn core's own names by the extraction
proc gate_nodes {} {
    global netlist
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {[regexp {\mxgm_g_p\M} $text]} {
        return {xdut.xcore.xgm_g_p xdut.xcore.xgm_g_n}
    }
    return {xdut.xcore.xgm.g_p xdut.xcore.xgm.g_n}
}

# the macro with its fixture and the lo at rest, the quad gates driven
# through 10 ohm from hold_p and hold_n
proc macro {gates {rf "xrf rf_p rf_n 0 jq_rf_source emf=0"}} {
    return "vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
$rf
xlo lo_p lo_n 0 jq_lo_source amp=0 freq=429.92meg
$gates
rhold_p hold_p xdut.lo_gp 10
rhold_n hold_n xdut.lo_gn 10
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load"
}

proc held_macro {high low {rf "xrf rf_p rf_n 0 jq_rf_source emf=0"}} {
    macro "vhold_p hold_p 0 $high\nvhold_n hold_n 0 $low" $rf
}

# gate levels from a transient of the quad gates, 90th and 10th percentiles of
# lo_gp over the last 100 ns, and the mean level at the crossings
proc gate_levels {times positive negative} {
    set stop [lindex $times end]
    set window {}
    foreach time $times value $positive {
        if {$time >= $stop - 100e-9} {
            lappend window $value
        }
    }
    set high [jqmeasure::percentile $window 0.9]
    set low [jqmeasure::percentile $window 0.1]
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    if {[catch {jqmeasure::crossing_slope $times $difference [expr {$stop - 100e-9}] $stop} edges]} {
        fail "quad gates: $edges"
    }
    set levels {}
    foreach time [dict get $edges times] {
        lappend levels [expr {([jqmeasure::interpolate $times $positive $time] + [jqmeasure::interpolate $times $negative $time]) / 2}]
    }
    return [dict create high $high low $low crossing [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]]
}

# every parameter of the model at this corner, with the quad gates at the
# given levels; the transconductor's odd terms are fitted over the peak gate
# swing that a signal of the given peak emf makes, and the buffer's over the
# given peak swing at the load nodes
proc fit_model {levels emf load_swing} {
    global folder rf_frequency buffer_sweep
    set high [dict get $levels high]
    set low [dict get $levels low]
    set crossing [dict get $levels crossing]
    lassign [gate_nodes] gate_p gate_n
    set held [held_macro $high $low]

    # operating point
    set text [simulate point "$held
.control
op
print v(xdut.vgm) v(xdut.vbleed) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(if_p) v(if_n)
.endc"]
    foreach name {vgm vbleed out_p out_n} {
        set point($name) [printed $text v(xdut.$name)]
    }
    set point(d_p) [printed $text v(xdut.xcore.d_p)]
    set load_cm [expr {($point(out_p) + $point(out_n)) / 2}]

    # rf from the source emf, 1 V differential through 200 ohm
    set text [simulate rf "[held_macro $high $low {vemf_p src_p 0 dc 0 ac 0.5
vemf_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p rf_p 100
rsrc_n src_n rf_n 100}]
.control
ac lin 1 $rf_frequency $rf_frequency
let vrf = v(rf_p) - v(rf_n)
let vgate = v($gate_p) - v($gate_n)
let vout = v(xdut.out_p) - v(xdut.out_n)
print vrf vgate vout
.endc"]
    set v_rf [printed_complex $text vrf]
    set v_gate [printed_complex $text vgate]
    set v_out_rf [printed_complex $text vout]

    # loads, 1 A between them at the if and at the rf
    set text [simulate load "$held
iload_p 0 xdut.out_p dc 0 ac 1
iload_n xdut.out_n 0 dc 0 ac 1
.control
ac lin 1 4meg 4meg
let zif = v(xdut.out_p) - v(xdut.out_n)
print zif
ac lin 1 $rf_frequency $rf_frequency
let zrf = v(xdut.out_p) - v(xdut.out_n)
print zrf
.endc"]
    set z_load_if [printed_complex $text zif]
    set z_load_rf [printed_complex $text zrf]

    # quad source nodes, 1 A between them
    set text [simulate source "$held
isource_p 0 xdut.xcore.d_p dc 0 ac 1
isource_n xdut.xcore.d_n 0 dc 0 ac 1
.control
ac lin 1 $rf_frequency $rf_frequency
let vsource = v(xdut.xcore.d_p) - v(xdut.xcore.d_n)
let vout = v(xdut.out_p) - v(xdut.out_n)
print vsource vout
.endc"]
    set v_source [printed_complex $text vsource]
    set v_out_source [printed_complex $text vout]

    if {[catch {jqmeasure::model_parameters -v_rf $v_rf -v_gate $v_gate -v_out_rf $v_out_rf \
            -z_load_if $z_load_if -z_load_rf $z_load_rf -v_source $v_source -v_out_source $v_out_source} parameters]} {
        fail $parameters
    }
    set rl [dict get $parameters rl]

    set gate_swing [expr {$emf * [jqmeasure::cabs $v_gate]}]
    dict set parameters gate_swing $gate_swing

    # transconductor: vgm swept with vbleed held, one side's current from its load
    set span 0.3
    set step 0.001
    set count [expr {int(round($span / $step))}]
    set start [format %.6f [expr {$point(vgm) - $count * $step}]]
    set stop [format %.6f [expr {$point(vgm) + $count * $step}]]
    simulate sweep "$held
vforce_gm force_gm 0 $point(vgm)
rforce_gm force_gm xdut.vgm 1
vforce_bl force_bl 0 $point(vbleed)
rforce_bl force_bl xdut.vbleed 1
.control
save xdut.out_p xdut.out_n
dc vforce_gm $start $stop $step
let side = ($::env(SIGNOFF_VDD) - (v(xdut.out_p) + v(xdut.out_n)) / 2) / $rl
set wr_singlescale
set wr_vecnames
wrdata [file join $folder sweep.txt] side
.endc"
    # the model's transconductor is a cubic, fitted as a cubic over the
    # signal's gate swing. The fit stays where both sides keep a tenth of
    # their rest current, because near zero the bleed takes all of one side's
    # current and the switches clip, which the model holds apart
    set sweep [table sweep]
    set voltages [dict get $sweep scale]
    set currents [dict get $sweep vectors side]
    if {[catch {jqmeasure::unclipped_span $voltages $currents $point(vgm) 0.1} unclipped]} {
        fail "transconductor sweep: $unclipped"
    }
    # twenty sweep steps at least, so that a small signal still has a fit
    set fit_span [expr {min(0.4, $unclipped, max($gate_swing, 0.02))}]
    if {[catch {jqmeasure::pair_cubic $voltages $currents $point(vgm) $fit_span 3} pair]} {
        fail "transconductor sweep: $pair"
    }
    dict set parameters unclipped_span $unclipped
    dict set parameters fit_span $fit_span
    set ratio [dict get $pair ratio]
    dict set parameters a3 [expr {$ratio * [dict get $parameters a1]}]
    dict set parameters a3_over_a1 $ratio
    dict set parameters a1_dc [dict get $pair a1]

    # switch current and source node at the held point
    dict set parameters i0 [expr {($::env(SIGNOFF_VDD) - $load_cm) / $rl}]
    dict set parameters vs0 $point(d_p)

    # commutator: gate difference about the crossing, with 100 uA pushed from
    # d_n to d_p so that the steering shows at the loads
    simulate steer "[macro "vcm hold_cm 0 $crossing
vdifferential hold_p hold_n 0
rsplit_p hold_p hold_cm 10
rsplit_n hold_n hold_cm 10"]
iunbalance_p 0 xdut.xcore.d_p 100u
iunbalance_n xdut.xcore.d_n 0 100u
.control
save xdut.out_p xdut.out_n
dc vdifferential -0.6 0.6 0.005
let load = v(xdut.out_p) - v(xdut.out_n)
set wr_singlescale
set wr_vecnames
wrdata [file join $folder steer.txt] load
.endc"
    set steer [table steer]
    set voltages [dict get $steer scale]
    set loads [dict get $steer vectors load]
    set full [expr {([lindex $loads end] - [lindex $loads 0]) / 2}]
    set middle [expr {([lindex $loads end] + [lindex $loads 0]) / 2}]
    if {$full == 0.0} {
        fail "the gate sweep does not steer the loads"
    }
    set share_a [lmap value $loads {expr {(1 + ($value - $middle) / $full) / 2}}]
    set share_b [lmap value $share_a {expr {1 - $value}}]
    if {[catch {jqmeasure::switch_pair $voltages $share_a $share_b} pair]} {
        fail "commutator sweep: $pair"
    }
    dict set parameters vx [expr {[dict get $pair vx] / (0.5 * log(9.0))}]

    # if buffer: jq_ifbuf alone under its bias and the if load
    simulate buffer "vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd vgm vbleed vlo_dc nbias jq_bias
vcm cm 0 $load_cm
vdifferential in_p in_n 0
rsplit_p in_p cm 1
rsplit_n in_n cm 1
xbuf vdd 0 in_p in_n nbias if_p if_n jq_ifbuf
xload if_p if_n jq_if_load
.control
save if_p if_n in_p in_n
dc vdifferential -0.6 0.6 0.005
let input = v(in_p) - v(in_n)
let output = v(if_p) - v(if_n)
let common = (v(if_p) + v(if_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata [file join $folder buffer.txt] input output common
.endc"
    set buffer_sweep [table buffer]
    set commons [dict get $buffer_sweep vectors common]
    dict set parameters vcm_if [lindex $commons [expr {[llength $commons] / 2}]]
    return [fit_buffer $parameters $load_swing]
}

# the buffer's odd terms over the given peak swing at the load nodes, from
# the sweep that fit_model made
proc fit_buffer {parameters swing} {
    global buffer_sweep
    if {$swing > 0.6} {
        fail "buffer sweep: a load swing of $swing V lies outside the sweep"
    }
    set span [expr {max($swing, 0.03)}]
    set inputs {}
    set outputs {}
    foreach x [dict get $buffer_sweep vectors input] y [dict get $buffer_sweep vectors output] {
        if {abs($x) <= $span + 1e-9} {
            lappend inputs $x
            lappend outputs $y
        }
    }
    if {[catch {jqmeasure::odd_fit $inputs $outputs 3} coefficients]} {
        fail "buffer sweep: $coefficients"
    }
    lassign $coefficients b1 b3
    dict set parameters b1 $b1
    dict set parameters b3 $b3
    dict set parameters load_swing $swing
    dict set parameters buffer_span $span
    return $parameters
}

# the .model line of the fitted mixer
proc model_card {parameters} {
    set words {}
    foreach name {rin cin kg a1 a3 i0 go co gsw vs0 vx rl cl b1 b3 vcm_if} {
        lappend words [format "%s=%.6g" $name [dict get $parameters $name]]
    }
    return ".model jqm jq_mixer [join $words { }]"
}

proc print_parameters {parameters} {
    foreach {name scale unit} {
        rin 1 ohm cin 1e15 ff kg 1 {} a1 1e3 ms a3_over_a1 1 per_v2 a1_dc 1e3 ms share 1 {}
        gate_swing 1 v unclipped_span 1 v fit_span 1 v load_swing 1 v buffer_span 1 v gsw 1e3 ms go 1e3 ms co 1e15 ff i0 1e3 ma vs0 1 v vx 1 v rl 1 ohm cl 1e12 pf b1 1 {} b3 1 per_v2 vcm_if 1 v
    } {
        set label [expr {$unit eq {} ? "model_$name" : "model_${name}_$unit"}]
        puts [format "%s = %.5g" $label [expr {$scale * [dict get $parameters $name]}]]
    }
}
