package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

set cases [file join [file dirname $here] build cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] jqmeasure-noise-[pid]]
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# synthetic .noise spectra in ngspice's own naming, 1e5 to 1e9 Hz at 10 points a decade
set frequencies {}
for {set i 0} {$i <= 40} {incr i} {
    lappend frequencies [expr {10.0 ** (5.0 + $i / 10.0)}]
}

# each device is {kind path thermal flicker_at_reference reference_frequency}, densities in V^2/Hz
proc noise_plot {devices} {
    set names {frequency inoise_spectrum}
    set vectors [dict create frequency $::frequencies]
    set spectrum [lrepeat [llength $::frequencies] 0.0]
    foreach device $devices {
        lassign $device kind path thermal flicker reference
        switch -- $kind {
            mos {
                set base onoise.m.$path.msky130_fd_pr__nfet_01v8
                set flicker_name $base.1overf
                set thermal_name $base.id
            }
            res {
                set base onoise_r.$path.rbody
                set flicker_name ${base}_1overf
                set thermal_name ${base}_thermal
            }
            r {
                set base onoise_$path
                set flicker_name ${base}_1overf
                set thermal_name ${base}_thermal
            }
        }
        set totals {}
        set flickers {}
        set thermals {}
        foreach frequency $::frequencies {
            set flicker_density [expr {$flicker * $reference / $frequency}]
            lappend totals [expr {sqrt($thermal + $flicker_density)}]
            lappend flickers [expr {sqrt($flicker_density)}]
            lappend thermals [expr {sqrt($thermal)}]
        }
        lappend names $base $flicker_name $thermal_name
        dict set vectors $base $totals
        dict set vectors $flicker_name $flickers
        dict set vectors $thermal_name $thermals
        set spectrum [lmap sum $spectrum total $totals {expr {$sum + $total * $total}}]
    }
    lappend names onoise_spectrum
    dict set vectors onoise_spectrum [lmap sum $spectrum {expr {sqrt($sum)}}]
    dict set vectors inoise_spectrum [lmap sum $spectrum {expr {sqrt($sum) / 10.0}}]
    return [dict create plotname {Noise Spectral Density Curves} flags real names $names vectors $vectors]
}

# the same plot after a round trip through an ASCII raw file
proc noise_file_plot {name devices} {
    set path [jqmeasure::write_raw [file join $::scratch $name] [dict create 1 [noise_plot $devices]]]
    dict get [jqmeasure::read_raw $path] 1
}

set boltzmann 1.380649e-23
set rf 433.92e6
set if 4e6

# S_ref = 2 G^2 4 k T0 R_s with G = 2, T0 = 290 K, R_s = 200 ohm
set s_ref [expr {2.0 * 4.0 * 4.0 * $boltzmann * 290.0 * 200.0}]

# known-answer circuit
proc steady_devices {{source_scale 1.0}} {
    set s $::s_ref
    list \
        [list r rsrc_p [expr {0.5e-16 * $source_scale}] 0.0 1.0] \
        [list r rsrc_n [expr {0.5e-16 * $source_scale}] 0.0 1.0] \
        [list mos xdut.xcore.xgm.xm1 0.6e-16 0.1e-16 $::rf] \
        [list mos xdut.xcore.xgm.xm2 0.6e-16 0.1e-16 $::rf] \
        [list mos xdut.xbias.xm5 0.6e-16 0.0 1.0] \
        [list res xdut.xcore.xload.xr1 [expr {0.15 * $s}] 0.0 1.0] \
        [list res xdut.xcore.xload.xr2 [expr {0.15 * $s}] 0.0 1.0] \
        [list mos xdut.xifbuf.xm1 [expr {0.1 * $s}] [expr {0.1 * $s}] $::if] \
        [list mos xdut.xcore.xquad.xm1 [expr {0.3 * $s}] [expr {3.0 * $s}] $::if] \
        [list mos xdut.xcore.xquad.xm2 [expr {0.3 * $s}] [expr {3.0 * $s}] $::if] \
        [list mos xdut.xcore.xquad.xm3 [expr {0.3 * $s}] [expr {3.0 * $s}] $::if] \
        [list mos xdut.xcore.xquad.xm4 [expr {0.3 * $s}] [expr {3.0 * $s}] $::if]
}

proc mid_devices {{switch_thermal 1.0} {source_scale 1.0}} {
    set s $::s_ref
    set devices [list \
        [list r rsrc_p [expr {0.7e-16 * $source_scale}] 0.0 1.0] \
        [list r rsrc_n [expr {0.7e-16 * $source_scale}] 0.0 1.0] \
        [list mos xdut.xcore.xgm.xm1 1.8e-16 0.3e-16 $::rf] \
        [list mos xdut.xcore.xgm.xm2 1.8e-16 0.3e-16 $::rf] \
        [list mos xdut.xbias.xm5 1.8e-16 0.0 1.0] \
        [list res xdut.xcore.xload.xr1 [expr {0.6 * $s}] 0.0 1.0] \
        [list res xdut.xcore.xload.xr2 [expr {0.6 * $s}] 0.0 1.0] \
        [list mos xdut.xifbuf.xm1 [expr {0.4 * $s}] [expr {0.4 * $s}] $::if]]
    foreach name {xm1 xm2 xm3 xm4} {
        lappend devices [list mos xdut.xcore.xquad.$name [expr {$switch_thermal * $s}] [expr {10.0 * $s}] $::if]
    }
    return $devices
}

# open-circuit res_high_po of 1 kohm at 300.15 K shows 4kTR, times an error factor
proc calibration_plot {{factor 1.0}} {
    set density [expr {$factor * 4.0 * $::boltzmann * 300.15 * 1000.0}]
    noise_plot [list [list res xcal $density 0.0 1.0] [list r rdummy 0.0 0.0 1.0]]
}

set calibration [list plot [calibration_plot] instance xcal resistance 1000.0 temperature_kelvin 300.15]
set expected_resistors {{rsrc_* 2} {*.xload.xr* 2}}

# w = 4 V_x f_LO / S_d = 0.05 with V_x = 0.1 V and S_d = 3.43936e9 V/s
set window_options {-vx 0.1 -kappa 1.25 -slope 3.43936e9 -gain 2.0}

# device densities from the real file
test densities-real-1 {instances take the hierarchical path of the PDK subcircuit} -body {
    set raw [jqmeasure::read_raw [file join $cases noise_stage.raw]]
    lsort [dict keys [jqmeasure::device_densities [dict get $raw 1] 1e6]]
} -result {rsrc xcal xdut.xgm.xm1 xdut.xload.xr1 xmeter}

test densities-real-2 {at a swept point the MOS flicker part is the square of its 1overf vector} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 1]
    set index [lsearch -exact -real [dict get $plot vectors frequency] 1e6]
    set device [dict get [jqmeasure::device_densities $plot 1e6] xdut.xgm.xm1]
    set total [lindex [dict get $plot vectors onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8] $index]
    set flicker [lindex [dict get $plot vectors onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8.1overf] $index]
    list $index [close_to [dict get $device flicker] [expr {$flicker ** 2}] 1e-12] \
        [close_to [dict get $device thermal] [expr {$total ** 2 - $flicker ** 2}] 1e-9] \
        [close_to [dict get $device total] [expr {$total ** 2}] 1e-12]
} -result {5 1 1 1}

test densities-real-3 {a res_high_po sums its head and body} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 1]
    set device [dict get [jqmeasure::device_densities $plot 1e5] xdut.xload.xr1]
    set body [lindex [dict get $plot vectors onoise_r.xdut.xload.xr1.rbody] 0]
    set head [lindex [dict get $plot vectors onoise_r.xdut.xload.xr1.rhead] 0]
    list [dict get $device elements] [close_to [dict get $device thermal] [expr {$body ** 2 + $head ** 2}] 1e-12] \
        [dict get $device flicker]
} -result {{r.xdut.xload.xr1.rbody r.xdut.xload.xr1.rhead} 1 0.0}

test densities-1 {log-log interpolation is exact for a flat and a 1/f part} -body {
    set plot [noise_plot {{mos xa 2e-17 5e-16 1e6}}]
    set device [dict get [jqmeasure::device_densities $plot 4e6] xa]
    list [close_to [dict get $device thermal] 2e-17 1e-9] [close_to [dict get $device flicker] 1.25e-16 1e-9]
} -result {1 1}

test densities-fail-1 {a frequency outside the sweep fails} -body {
    jqmeasure::device_densities [noise_plot {{mos xa 2e-17 5e-16 1e6}}] 2e9
} -returnCodes error -match glob -result {device_densities: 2000000000.0 Hz is outside the swept range 100000.0 to 100000000* Hz}

test densities-fail-2 {a nan density fails} -body {
    set plot [noise_plot {{mos xa 2e-17 5e-16 1e6}}]
    dict set plot vectors onoise.m.xa.msky130_fd_pr__nfet_01v8 [lreplace [dict get $plot vectors onoise.m.xa.msky130_fd_pr__nfet_01v8] 16 16 NaN]
    jqmeasure::device_densities $plot 4e6
} -returnCodes error -match glob -result {device_densities: onoise.m.xa.msky130_fd_pr__nfet_01v8 is "NaN" at 398107* Hz}

test densities-fail-3 {a plot without device vectors fails} -body {
    set plot [noise_plot {{mos xa 2e-17 5e-16 1e6}}]
    dict set plot names {frequency onoise_spectrum}
    dict set plot vectors [dict filter [dict get $plot vectors] key frequency onoise_spectrum]
    jqmeasure::device_densities $plot 4e6
} -returnCodes error -match glob -result {device_densities: plot "Noise Spectral Density Curves" has no per-device onoise vectors*}

test densities-fail-4 {a transient plot fails} -body {
    jqmeasure::device_densities [dict create plotname {Transient Analysis} flags real names {time v(x)} \
        vectors {time {0 1} v(x) {0 1}}] 4e6
} -returnCodes error -result {device_densities: plot "Transient Analysis" is not a noise spectrum, its scale is "time"}

# grouping
test classify-1 {the first matching pattern wins} -body {
    jqmeasure::classify {xdut.xcore.xgm.xm1 xdut.xcore.xquad.xm2 rsrc_p xdut.xgm.xr1} \
        {*.xgm.xr* output *.xgm.* input *.xquad.* switch r*src* source}
} -result {xdut.xcore.xgm.xm1 input xdut.xcore.xquad.xm2 switch rsrc_p source xdut.xgm.xr1 output}

test classify-2 {an unmatched instance takes the default group} -body {
    jqmeasure::classify {xdut.xifbuf.xm1 xdut.xcore.xquad.xm2} {*.xquad.* switch} output
} -result {xdut.xifbuf.xm1 output xdut.xcore.xquad.xm2 switch}

test classify-fail-1 {an unmatched instance without a default fails} -body {
    jqmeasure::classify {xdut.xifbuf.xm1} {*.xquad.* switch}
} -returnCodes error -result {classify: instance "xdut.xifbuf.xm1" matches none of the patterns *.xquad.* and no default group is given}

test classify-fail-2 {an odd rule list fails} -body {
    jqmeasure::classify {xa} {*.xquad.* switch r*}
} -returnCodes error -result {classify: rules must be pattern group pairs, got an odd list of 3}

# calibration resistor, R and T as the deck prints them (v(meter)/1m = 738.5062 ohm, 27 C)
test calibration-1 {the PDK resistor in the real file shows 4kTR} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 2]
    close_to [jqmeasure::check_calibration $plot xcal 738.5062 300.15 4e6] 1.0 1e-3
} -result 1

test calibration-2 {a calibration within 10% passes} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 2]
    format %.4f [jqmeasure::check_calibration $plot xcal [expr {738.5062 * 1.05}] 300.15 4e6]
} -result 0.9524

test calibration-fail-1 {a calibration more than 10% high fails} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 2]
    jqmeasure::check_calibration $plot xcal [expr {738.5062 * 0.85}] 300.15 4e6
} -returnCodes error -match glob -result {check_calibration: resistor xcal reads 1.224e-17 V^2/Hz at 4e+06 Hz, 1.176 times 4kTR*outside 10%}

test calibration-fail-2 {a calibration more than 10% low fails} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 2]
    jqmeasure::check_calibration $plot xcal [expr {738.5062 * 1.12}] 300.15 4e6
} -returnCodes error -match glob -result {check_calibration: resistor xcal reads * 0.893 times 4kTR*outside 10%}

test calibration-fail-3 {a missing calibration resistor fails} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 2]
    jqmeasure::check_calibration $plot xref 738.5062 300.15 4e6
} -returnCodes error -result {check_calibration: no calibration resistor "xref" in plot "Noise Spectral Density Curves"}

# damaged .noise files
test noisefile-fail-1 {a corrupted noise file fails} -body {
    set text [read_text [file join $cases noise_stage.raw]]
    regsub {\n\t2\.846750995698406e-09\n} $text "\n\t2.846750995698406e-0g\n" text
    jqmeasure::read_raw [write_text corrupted.raw $text]
} -returnCodes error -match glob -result {read_raw: *plot 1, line *: onoise_r.xdut.xload.xr1.rbody at point 0: not a number: "2.846750995698406e-0g"}

test noisefile-fail-2 {a truncated noise file fails} -body {
    set lines [split [read_text [file join $cases noise_stage.raw]] \n]
    jqmeasure::read_raw [write_text truncated.raw [join [lrange $lines 0 500] \n]]
} -returnCodes error -match glob -result {read_raw: *plot 1: truncated, the file ends at point 11 of 21}

test noisefile-fail-3 {a noise file with the load resistor removed fails the resistor check} -body {
    set raw [jqmeasure::read_raw [file join $cases noise_stage.raw]]
    set plot [dict get $raw 1]
    dict set plot names [lsearch -all -inline -not [dict get $plot names] *xload.xr1*]
    dict set plot vectors [dict filter [dict get $plot vectors] script {name values} {
        expr {![string match *xload.xr1* $name]}
    }]
    set path [jqmeasure::write_raw [file join $scratch noload.raw] [dict create 1 $plot]]
    jqmeasure::check_resistors [dict get [jqmeasure::read_raw $path] 1] 4e6 {rsrc xdut.xload.xr*}
} -returnCodes error -result {check_resistors: no resistor matching "xdut.xload.xr*" in plot "Noise Spectral Density Curves", and a resistor that is missing or behavioural makes no noise}

test resistors-1 {the real file passes the resistor check} -body {
    set plot [dict get [jqmeasure::read_raw [file join $cases noise_stage.raw]] 1]
    set result [jqmeasure::check_resistors $plot 4e6 {rsrc {xdut.xload.xr* 1}}]
    list [lsort [dict keys $result]] [expr {[dict get $result xdut.xload.xr1] > 0.0}]
} -result {{rsrc xdut.xload.xr1} 1}

test resistors-fail-1 {a resistor with zero density fails} -body {
    jqmeasure::check_resistors [noise_plot {{res xdut.xload.xr1 1e-17 0.0 1.0} {res xdut.xload.xr2 0.0 0.0 1.0}}] 4e6 {xdut.xload.xr*}
} -returnCodes error -result {check_resistors: resistor xdut.xload.xr2 has zero thermal density at 4e6 Hz}

test resistors-fail-2 {a resistor with a nan density fails} -body {
    set plot [noise_plot {{res xdut.xload.xr1 1e-17 0.0 1.0} {res xdut.xload.xr2 1e-17 0.0 1.0}}]
    set name onoise_r.xdut.xload.xr2.rbody_thermal
    dict set plot vectors $name [lreplace [dict get $plot vectors $name] 30 30 NaN]
    jqmeasure::check_resistors $plot 4e6 {xdut.xload.xr*}
} -returnCodes error -result {check_resistors: resistor xdut.xload.xr2 has a density of "NaN" in onoise_r.xdut.xload.xr2.rbody_thermal}

test resistors-fail-3 {one of two load resistors missing fails a counted pattern} -body {
    jqmeasure::check_resistors [noise_plot {{res xdut.xload.xr1 1e-17 0.0 1.0}}] 4e6 {{xdut.xload.xr* 2}}
} -returnCodes error -result {check_resistors: 1 resistors match "xdut.xload.xr*" where 2 are expected: xdut.xload.xr1}

# hand calculation of the known answer with w = 0.05 and kappa = 1.25
#   at the RF, steady: source 2 x 0.5e-16, input 2 x (0.6 + 0.1)e-16 + 0.6e-16 = 2e-16
#   at the IF in units of S_ref: output 0.15 + 0.15 + 0.1 + 0.1 = 0.5 steady and 0.6 + 0.6 + 0.4 + 0.4 = 2.0 mid,
#   switches at mid 4 x 1.0 thermal and 4 x 10 flicker
#   input side  (pi^2/8)(1 - 0.05)(1e-16 + 2e-16)/1e-16 = 1.2337005 x 2.85 = 3.5160466
#   output      (1 - 0.05)(0.5) + 0.05(2.0)            = 0.575
#   switches    0.05(4.0) + (0.05/1.25)^2 (40)         = 0.2 + 0.064
#   F = 4.3550466, NF = 6.390 dB
set expected_F 4.3550466

proc estimate {steady mid args} {
    jqmeasure::noise_figure -steady $steady -mid $mid {*}$::window_options \
        -expected_resistors $::expected_resistors -calibration $::calibration {*}$args
}

test estimator-1 {known noise figure from synthetic noise files} -body {
    set result [estimate [noise_file_plot steady.raw [steady_devices]] [noise_file_plot mid.raw [mid_devices]]]
    list [close_to [dict get $result F] $expected_F 1e-5] [format %.3f [dict get $result nf_db]] \
        [format %.6f [dict get $result w]] [format %.4f [dict get $result rf_ratio]]
} -result {1 6.390 0.050000 3.0000}

test estimator-2 {each term of the known answer} -body {
    set result [estimate [noise_plot [steady_devices]] [noise_plot [mid_devices]]]
    lmap key {rf_term if_steady_term if_mid_term switch_thermal_term switch_flicker_term} {
        format %.5f [dict get $result $key]
    }
} -result {3.51605 0.47500 0.10000 0.20000 0.06400}

test estimator-3 {the contributions by instance add up to F} -body {
    set result [estimate [noise_plot [steady_devices]] [noise_plot [mid_devices]]]
    set sum 0.0
    dict for {instance share} [dict get $result contributions] {
        set sum [expr {$sum + $share}]
    }
    list [close_to $sum [dict get $result F] 1e-12] [dict size [dict get $result contributions]] \
        [format %.5f [dict get $result contributions xdut.xcore.xquad.xm1]] \
        [dict get $result groups xdut.xbias.xm5]
} -result {1 12 0.06600 input}

# DR5: switches with flicker only, so F = 3.5160466 + 0.575 + (0.05/1.25)^2 (40) = 4.1550466
test estimator-4 {a flicker-only switch density is weighted by (w/kappa)^2} -body {
    set result [estimate [noise_plot [steady_devices]] [noise_plot [mid_devices 0.0]]]
    list [close_to [dict get $result F] 4.1550466 1e-5] [format %.5f [dict get $result switch_flicker_term]] \
        [dict get $result switch_thermal_term]
} -result {1 0.06400 0.0}

test estimator-5 {source resistors simulated at 125 C are scaled to 290 K} -body {
    set scale [expr {398.15 / 290.0}]
    set steady [noise_plot [steady_devices $scale]]
    set mid [noise_plot [mid_devices 1.0 $scale]]
    set scaled [estimate $steady $mid -source_temp_kelvin 398.15]
    set unscaled [estimate $steady $mid]
    list [close_to [dict get $scaled F] $expected_F 1e-5] [close_to [dict get $unscaled F] $expected_F 0.005]
} -result {1 0}

test estimator-6 {the combination alone gives the known answer} -body {
    set result [jqmeasure::noise_factor -s_rf_source 1e-16 -s_rf_input 2e-16 \
        -s_if_out [expr {0.5 * $s_ref}] -s_if_out_mid [expr {2.0 * $s_ref}] \
        -s_switch_thermal [expr {4.0 * $s_ref}] -s_switch_flicker [expr {40.0 * $s_ref}] {*}$window_options]
    list [close_to [dict get $result F] $expected_F 1e-6] [close_to [dict get $result s_ref] 2.5624845e-17 1e-6]
} -result {1 1}

test estimator-7 {a doubled window moves F well outside the known-answer tolerance} -body {
    set result [jqmeasure::noise_factor -s_rf_source 1e-16 -s_rf_input 2e-16 \
        -s_if_out [expr {0.5 * $s_ref}] -s_if_out_mid [expr {2.0 * $s_ref}] \
        -s_switch_thermal [expr {4.0 * $s_ref}] -s_switch_flicker [expr {40.0 * $s_ref}] \
        -vx 0.2 -kappa 1.25 -slope 3.43936e9 -gain 2.0]
    list [format %.4f [dict get $result w]] [close_to [dict get $result F] $expected_F 0.005]
} -result {0.1000 0}

test estimator-fail-1 {a load resistor missing from the mid-switching file fails} -body {
    set mid [lsearch -all -inline -not -index 1 [mid_devices] xdut.xcore.xload.xr2]
    estimate [noise_plot [steady_devices]] [noise_file_plot mid_noload.raw $mid]
} -returnCodes error -result {check_resistors: 1 resistors match "*.xload.xr*" where 2 are expected: xdut.xcore.xload.xr1}

test estimator-fail-2 {a calibration resistor 15% off fails the estimate} -body {
    set off_calibration [list plot [calibration_plot 1.15] instance xcal resistance 1000.0 temperature_kelvin 300.15]
    estimate [noise_plot [steady_devices]] [noise_plot [mid_devices]] -calibration $off_calibration
} -returnCodes error -match glob -result {check_calibration: resistor xcal reads * 1.150 times 4kTR*outside 10%}

test estimator-fail-3 {an empty switch group fails} -body {
    estimate [noise_plot [steady_devices]] [noise_plot [mid_devices]] -groups {r*src* source *.xgm.* input *.xbias.* input}
} -returnCodes error -result {noise_figure: no instance falls in the switch group}

test estimator-fail-4 {a window of one or more fails} -body {
    jqmeasure::noise_factor -s_rf_source 1e-16 -s_rf_input 0 -s_if_out 0 -s_if_out_mid 0 \
        -s_switch_thermal 0 -s_switch_flicker 0 -vx 0.1 -kappa 1.25 -slope 1e8 -gain 2.0
} -returnCodes error -match glob -result {noise_factor: the switching window w = 1.7* is not below 1}

test estimator-fail-5 {a garbled gain fails} -body {
    estimate [noise_plot [steady_devices]] [noise_plot [mid_devices]] -gain 2,0
} -returnCodes error -result {noise_factor: gain must be a finite number, got "2,0"}

test estimator-fail-6 {a missing option fails} -body {
    jqmeasure::noise_figure -steady {} -mid {}
} -returnCodes error -result {noise_figure: option -gain is required}

file delete -force $scratch
cleanupTests
