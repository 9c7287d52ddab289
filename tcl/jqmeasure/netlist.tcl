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

# every C element of one subcircuit of an extraction, merged by the pair of
# nets that it joins, as a dict from {net net} (sorted) to farads. Magic adds
# the metal3 to metal4 overlap above each MIM capacitor as wiring between its
# plates, which the MIM device already holds; that overlap, the plate area
# times overlap_per_um2 (F/um^2), is taken off the pair of plate nets.
proc ::jqmeasure::wiring_capacitors {file cell overlap_per_um2} {
    set overlap_per_um2 [require_positive wiring_capacitors "the overlap capacitance" $overlap_per_um2]
    if {[catch {open $file} channel]} {
        return -code error "wiring_capacitors: cannot read $file"
    }
    set text [read $channel]
    close $channel

    set pairs [dict create]
    set plates [dict create]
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
        if {[string match c* $first]} {
            if {[llength $words] != 4} {
                return -code error "wiring_capacitors: line $number is not \"C name node node value\": [string trim $line]"
            }
            lassign $words name node1 node2 value
            if {[catch {parse_number $value} farads] || ![is_finite $farads] || $farads < 0} {
                return -code error "wiring_capacitors: line $number has no plain capacitance in farads: $value"
            }
            if {$node1 eq $node2} {
                continue
            }
            set key [lsort [list $node1 $node2]]
            dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $farads}]
        } elseif {[string match x* $first] && [lsearch -glob $words *cap_mim*] == 3} {
            set sizes [dict create]
            foreach word [lrange $words 4 end] {
                if {[regexp {^([lw])=(\S+)$} $word -> key size]} {
                    dict set sizes $key $size
                }
            }
            if {![dict exists $sizes l] || ![dict exists $sizes w]
                    || [catch {expr {[parse_number [dict get $sizes l]] * [parse_number [dict get $sizes w]]}} area]
                    || ![is_finite $area] || $area <= 0} {
                return -code error "wiring_capacitors: line $number is a MIM capacitor without a plain l and w: [string trim $line]"
            }
            set key [lsort [lrange $words 1 2]]
            dict set plates $key [expr {([dict exists $plates $key] ? [dict get $plates $key] : 0.0) + $area}]
        }
    }

    if {$found != 1} {
        return -code error "wiring_capacitors: $file holds $found subcircuits named $cell"
    }
    if {![dict size $pairs]} {
        return -code error "wiring_capacitors: no capacitance in $cell, which is not an extracted netlist"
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
