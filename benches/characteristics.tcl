# figures of the characteristic benches, from the tables that their decks write
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require jqmeasure 1.0

set folder $env(SIGNOFF_DIR)
set if_frequency 4e6
set rf_emf 12.65e-3

proc fail {text} {
    puts stderr "characteristics: $text"
    exit 1
}

# one table of the deck, with its scale and named vectors
proc table {name} {
    global folder
    set file [file join $folder $name]
    if {[catch {jqmeasure::read_table $file -layout single} wave]} {
        fail $wave
    }
    return $wave
}

proc amplitude {wave vector frequency start stop} {
    if {![dict exists $wave vectors $vector]} {
        fail "no vector $vector in the table"
    }
    if {[catch {jqmeasure::tone [dict get $wave scale] [dict get $wave vectors $vector] $frequency $start $stop} result]} {
        fail $result
    }
    return [dict get $result amplitude]
}

proc decibels {ratio} {
    expr {20.0 * log10($ratio)}
}

# the tables of a sweep, named prefix_value.txt, in rising order of value
proc sweep_tables {prefix} {
    global folder
    set points {}
    foreach file [glob -nocomplain -directory $folder ${prefix}_*.txt] {
        set value [string range [file rootname [file tail $file]] [string length ${prefix}_] end]
        if {![string is double -strict $value]} {
            fail "cannot read a sweep value from [file tail $file]"
        }
        lappend points [list $value [file tail $file]]
    }
    if {[llength $points] < 2} {
        fail "the run wrote [llength $points] tables of $prefix"
    }
    return [lsort -real -index 0 $points]
}

# if gain from the emf over the second half of each 1 us run
proc sweep_gains {prefix emf_of} {
    global if_frequency
    set values {}
    set gains {}
    foreach point [sweep_tables $prefix] {
        lassign $point value file
        set wave [table $file]
        set emf [apply $emf_of $value]
        lappend values $value
        lappend gains [decibels [expr {[amplitude $wave vif $if_frequency 0.5e-6 1e-6] / $emf}]]
    }
    return [list $values $gains]
}

switch -- [lindex $argv 0] {
    compression {
        # available power in dBm from 200 ohm, as the peak emf sqrt(8 R P)
        lassign [sweep_gains compression {{level} {expr {sqrt(1600.0 * 1e-3 * pow(10.0, $level / 10.0))}}}] levels gains
        foreach level $levels gain $gains {
            puts [format "compression at %g dBm: %.3f dB" $level $gain]
        }
        if {[catch {jqmeasure::compression_point $levels $gains} point]} {
            fail $point
        }
        puts [format "small_signal_gain_db = %.3f" [lindex $gains 0]]
        puts [format "input_p1db_dbm = %.2f" $point]
    }
    lo_drive {
        # differential peak-to-peak lo emf in volts; the gain's reference is 0.4 Vpp
        lassign [sweep_gains lo_drive {{swing} {expr {12.65e-3}}}] swings gains
        foreach swing $swings gain $gains {
            puts [format "lo drive at %g Vpp: %.3f dB" $swing $gain]
        }
        if {[catch {jqmeasure::flat_range $swings $gains 0.4} range]} {
            fail $range
        }
        puts [format "gain_at_0v4_db = %.3f" [dict get $range gain]]
        puts [format "gain_at_0v2_db = %.3f" [lindex $gains 0]]
        puts [format "gain_at_1v2_db = %.3f" [lindex $gains end]]
        puts [format "lo_low_vpp = %.3f" [dict get $range low]]
        puts [format "lo_low_bounded = %d" [dict get $range low_bounded]]
        puts [format "lo_high_vpp = %.3f" [dict get $range high]]
        puts [format "lo_high_bounded = %d" [dict get $range high_bounded]]
    }
    feedthrough {
        set wave [table feedthrough.txt]
        set lo_diff [amplitude $wave vif 430e6 0.5e-6 1e-6]
        set lo_common [amplitude $wave vcm 430e6 0.5e-6 1e-6]
        set rf_diff [amplitude $wave vif 434e6 0.5e-6 1e-6]
        set rf_common [amplitude $wave vcm 434e6 0.5e-6 1e-6]
        set if_diff [amplitude $wave vif $if_frequency 0.5e-6 1e-6]
        set if_gain [decibels [expr {$if_diff / $rf_emf}]]
        puts [format "lo_if_diff_mv = %.4f" [expr {$lo_diff * 1e3}]]
        puts [format "lo_if_common_mv = %.4f" [expr {$lo_common * 1e3}]]
        puts [format "lo_to_if_db = %.2f" [decibels [expr {$lo_diff / 0.2}]]]
        puts [format "rf_if_diff_mv = %.4f" [expr {$rf_diff * 1e3}]]
        puts [format "rf_if_common_mv = %.4f" [expr {$rf_common * 1e3}]]
        puts [format "rf_to_if_db = %.2f" [decibels [expr {$rf_diff / $rf_emf}]]]
        puts [format "if_gain_db = %.3f" $if_gain]
        puts [format "rf_below_if_db = %.2f" [expr {$if_gain - [decibels [expr {$rf_diff / $rf_emf}]]}]]
    }
    supply {
        set wave [table supply_ripple.txt]
        foreach frequency {100e3 4e6} name {100k 4m} {
            set differential [amplitude $wave vif $frequency 0.5e-6 10.5e-6]
            set common [amplitude $wave vcm $frequency 0.5e-6 10.5e-6]
            puts [format "ripple_diff_%s_uv = %.3f" $name [expr {$differential * 1e6}]]
            puts [format "ripple_diff_%s_db = %.2f" $name [decibels [expr {$differential / 10e-3}]]]
            puts [format "ripple_common_%s_db = %.2f" $name [decibels [expr {$common / 10e-3}]]]
        }
    }
    default {
        fail "unknown bench \"[lindex $argv 0]\", expected compression, lo_drive, feedthrough or supply"
    }
}
