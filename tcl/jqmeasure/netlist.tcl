# C elements of one subcircuit of an extraction, as {node node farads}
proc ::jqmeasure::capacitors {caller file cell} {
    if {[catch {open $file} channel]} {
        return -code error "$caller: cannot read $file"
    }
    set text [read $channel]
    close $channel

    set elements {}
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
            return -code error "$caller: line $number is not \"C name node node value\": [string trim $line]"
        }
        lassign $words name node1 node2 value
        if {[catch {parse_number $value} farads] || ![is_finite $farads] || $farads < 0} {
            return -code error "$caller: line $number has no plain capacitance in farads: $value"
        }
        lappend elements [list $node1 $node2 $farads]
    }

    if {$found != 1} {
        return -code error "$caller: $file holds $found subcircuits named $cell"
    }
    return $elements
}

# total capacitance of C elements on each named net of one subcircuit, to
# any other net, as written by an extraction
proc ::jqmeasure::wire_capacitance {file cell nets} {
    if {![llength $nets]} {
        return -code error "wire_capacitance: no net named"
    }
    set elements [capacitors wire_capacitance $file $cell]

    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    foreach element $elements {
        lassign $element node1 node2 farads
        foreach net [list $node1 $node2] {
            if {[dict exists $totals $net] && $node1 ne $node2} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        }
    }

    dict for {net total} $totals {
        if {$total <= 0.0} {
            return -code error "wire_capacitance: no capacitance on $net in $cell, which is not an extracted netlist"
        }
    }
    return $totals
}

# capacitance between two disjoint sets of nets, from a list of C elements
proc ::jqmeasure::sum_coupling {caller cell elements nets others} {
    if {![llength $nets] || ![llength $others]} {
        return -code error "$caller: each side needs a net"
    }
    foreach net $nets {
        if {$net in $others} {
            return -code error "$caller: $net is on both sides"
        }
    }

    set seen [dict create]
    set total 0.0
    foreach element $elements {
        lassign $element node1 node2 farads
        dict set seen $node1 1
        dict set seen $node2 1
        if {($node1 in $nets && $node2 in $others) || ($node2 in $nets && $node1 in $others)} {
            set total [expr {$total + $farads}]
        }
    }
    foreach net [concat $nets $others] {
        if {![dict exists $seen $net]} {
            return -code error "$caller: no capacitance on $net in $cell"
        }
    }
    return $total
}

# capacitance between the nets of one set and those of another
proc ::jqmeasure::net_coupling {file cell nets others} {
    set elements [capacitors net_coupling $file $cell]
    sum_coupling net_coupling $cell $elements $nets $others
}

# couplings that should be equal, each given as {nets others}; the highest
# and lowest are indices into the list
proc ::jqmeasure::coupling_spread {file cell pairs} {
    if {[llength $pairs] < 2} {
        return -code error "coupling_spread: at least two couplings are needed"
    }
    set elements [capacitors coupling_spread $file $cell]

    set couplings {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            return -code error "coupling_spread: \"$pair\" is not a pair of net lists"
        }
        lappend couplings [sum_coupling coupling_spread $cell $elements {*}$pair]
    }

    set highest 0
    set lowest 0
    for {set i 1} {$i < [llength $couplings]} {incr i} {
        if {[lindex $couplings $i] > [lindex $couplings $highest]} {
            set highest $i
        }
        if {[lindex $couplings $i] < [lindex $couplings $lowest]} {
            set lowest $i
        }
    }
    set spread [expr {[lindex $couplings $highest] - [lindex $couplings $lowest]}]
    return [dict create couplings $couplings highest $highest lowest $lowest spread $spread]
}
