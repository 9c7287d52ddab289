# C elements of one subcircuit of an extraction, as {node node farads}; with
# a variable name, the MIM capacitors go there as {node node area}
proc ::jqmeasure::capacitors {caller file cell {mims_name {}}} {
    if {$mims_name ne {}} {
        upvar 1 $mims_name mims
    }
    set mims {}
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
        if {!$inside} {
            continue
        }
        if {[string match x* $first] && [string match *cap_mim* [lindex $words 3]]} {
            set sizes [dict create]
            foreach word [lrange $words 4 end] {
                if {[regexp {^([lw])=(\S+)$} $word -> key size]} {
                    dict set sizes $key $size
                }
            }
            if {![dict exists $sizes l] || ![dict exists $sizes w]
                    || [catch {expr {[parse_number [dict get $sizes l]] * [parse_number [dict get $sizes w]]}} area]
                    || ![is_finite $area] || $area <= 0} {
                return -code error "$caller: line $number is a MIM capacitor without a plain l and w: [string trim $line]"
            }
            lappend mims [list [lindex $words 1] [lindex $words 2] $area]
            continue
        }
        if {![string match c* $first]} {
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

# every C element of one subcircuit of an extraction, merged by the pair of
# nets that it joins, as a dict from {net net} (sorted) to farads. Magic adds
# the metal3 to metal4 overlap above each MIM capacitor as wiring between its
# plates, which the MIM device already holds; that overlap, the plate area
# times overlap_per_um2 (F/um^2), is taken off the pair of plate nets.
proc ::jqmeasure::wiring_capacitors {file cell overlap_per_um2} {
    set overlap_per_um2 [require_positive wiring_capacitors "the overlap capacitance" $overlap_per_um2]
    set elements [capacitors wiring_capacitors $file $cell mims]
    set pairs [dict create]
    foreach element $elements {
        lassign $element node1 node2 farads
        if {$node1 eq $node2} {
            continue
        }
        set key [lsort [list $node1 $node2]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $farads}]
    }
    if {![dict size $pairs]} {
        return -code error "wiring_capacitors: no capacitance in $cell, which is not an extracted netlist"
    }
    set plates [dict create]
    foreach mim $mims {
        lassign $mim node1 node2 area
        set key [lsort [list $node1 $node2]]
        dict set plates $key [expr {([dict exists $plates $key] ? [dict get $plates $key] : 0.0) + $area}]
    }

    # a remainder below zero means that the overlap was not counted twice
    dict for {key area} $plates {
        set overlap [expr {$area * $overlap_per_um2}]
        set total [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
        if {$total < $overlap} {
            return -code error [format "wiring_capacitors: %s holds %.4g F, less than the %.4g F of plate overlap to take off" \
                [join $key -] $total $overlap]
        }
        dict set pairs $key [expr {$total - $overlap}]
    }
    return $pairs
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

# every capacitance from one net to the others in one subcircuit of an extraction
proc ::jqmeasure::net_capacitance {file cell net} {
    set elements [capacitors net_capacitance $file $cell]
    set total 0.0
    set found 0
    foreach element $elements {
        lassign $element node1 node2 farads
        if {($node1 eq $net) != ($node2 eq $net)} {
            set total [expr {$total + $farads}]
            incr found
        }
    }
    if {!$found} {
        return -code error "net_capacitance: no capacitance on $net in $cell"
    }
    return $total
}

# wiring of a net of the top cell: its capacitance in the top cell's flat
# extraction less that of the block ports on it, each {file cell port} from
# the block's own extraction
proc ::jqmeasure::top_wiring {file cell net ports} {
    set total [net_capacitance $file $cell $net]
    foreach port $ports {
        if {[llength $port] != 3} {
            return -code error "top_wiring: \"$port\" is not {file cell port}"
        }
        set total [expr {$total - [net_capacitance {*}$port]}]
    }
    if {$total < 0} {
        return -code error [format "top_wiring: the block ports on %s hold %.4g F more than the top cell" $net [expr {-$total}]]
    }
    return $total
}
