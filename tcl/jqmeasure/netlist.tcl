# total capacitance of C elements on each named net of one subcircuit, to
# any other net, as written by an extraction
proc ::jqmeasure::wire_capacitance {file cell nets} {
    if {![llength $nets]} {
        return -code error "wire_capacitance: no net named"
    }
    if {[catch {open $file} channel]} {
        return -code error "wire_capacitance: cannot read $file"
    }
    set text [read $channel]
    close $channel

    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set found 0
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                incr found
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }
        if {[llength $words] != 4} {
            return -code error "wire_capacitance: line $number is not \"C name node node value\": [string trim $line]"
        }
        lassign $words name node1 node2 value
        if {[catch {parse_number $value} farads] || ![is_finite $farads] || $farads < 0} {
            return -code error "wire_capacitance: line $number has no plain capacitance in farads: $value"
        }
        foreach net [list $node1 $node2] {
            if {[dict exists $totals $net] && $node1 ne $node2} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        }
    }

    if {$found != 1} {
        return -code error "wire_capacitance: $file holds $found subcircuits named $cell"
    }
    dict for {net total} $totals {
        if {$total <= 0.0} {
            return -code error "wire_capacitance: no capacitance on $net in $cell, which is not an extracted netlist"
        }
    }
    return $totals
}
