package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require jqmeasure

# written by make extract; a missing file fails every case below
set extracted [file join $root build extracted]
set top_file [file join $extracted jarrah_quad.spice]

# the top level's instances and wire capacitors, as written in its cell
proc read_top {} {
    global root
    set channel [open [file join $root cells jarrah_quad.spice]]
    set text [read $channel]
    close $channel
    set instances {}
    set wires [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            x* {
                lappend instances [list [lindex $words end] [lrange $words 1 end-1]]
            }
            cw_* {
                if {[llength $words] != 4 || [lindex $words 2] ne "vss"
                        || ![regexp {^([0-9.]+)f$} [lindex $words 3] -> femto]} {
                    error "not \"cw_NET NET vss VALUEf\": $line"
                }
                dict set wires [lindex $words 1] [expr {$femto * 1e-15}]
            }
        }
    }
    return [list $instances $wires]
}

# ports of a block, from the subcircuit line of its extraction
proc block_ports {cell} {
    global extracted
    set channel [open [file join $extracted $cell.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "no subcircuit $cell in its extraction"
    }
    return [regexp -all -inline {\S+} $ports]
}

# every block port on each net of the top level
proc net_ports {instances} {
    global extracted
    set nets [dict create]
    foreach instance $instances {
        lassign $instance cell connections
        set ports [block_ports $cell]
        if {[llength $ports] != [llength $connections]} {
            error "$cell has [llength $ports] ports and [llength $connections] connections"
        }
        foreach port $ports net $connections {
            dict lappend nets $net [list [file join $extracted $cell.spice] $cell $port]
        }
    }
    return $nets
}

proc femto {value} {
    format %.2f [expr {1e15 * $value}]
}

test top-wiring-1 {every net of the top level but the supplies has its wire capacitor} -body {
    lassign [read_top] instances wires
    set missing {}
    foreach net [dict keys [net_ports $instances]] {
        if {$net ni {vdd vss} && ![dict exists $wires $net]} {
            lappend missing $net
        }
    }
    set missing
} -result {}

test top-wiring-2 {each wire capacitor lies within 10% or 2 fF of the top cell's extraction} -body {
    lassign [read_top] instances wires
    set nets [net_ports $instances]
    set report {}
    set off {}
    dict for {net farads} $wires {
        set measured [jqmeasure::top_wiring $top_file jarrah_quad $net [dict get $nets $net]]
        lappend report "$net [femto $farads] against [femto $measured] fF"
        if {abs($farads - $measured) > max(0.1 * $measured, 2e-15)} {
            lappend off $net
        }
    }
    puts "top wiring: [join $report {, }]"
    set off
} -result {}

cleanupTests
