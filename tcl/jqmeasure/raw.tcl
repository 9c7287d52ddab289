proc ::jqmeasure::read_raw {file} {
    if {![file isfile $file]} {
        return -code error "read_raw: no such file \"$file\""
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set count [llength $lines]

    set plots [dict create]
    set number 0
    set row 0
    while {1} {
        while {$row < $count && [string trim [lindex $lines $row]] eq ""} {
            incr row
        }
        if {$row >= $count} {
            break
        }
        incr number
        set row [read_raw_plot $file $lines $row $number plot]
        dict set plots $number $plot
    }
    if {$number == 0} {
        return -code error "read_raw: $file holds no plot"
    }
    return $plots
}

proc ::jqmeasure::read_raw_plot {file lines row number plot_variable} {
    upvar 1 $plot_variable plot
    set count [llength $lines]
    set where "read_raw: $file, plot $number"
    set header [dict create]
    set commands {}

    # header lines up to Variables:
    while {1} {
        if {$row >= $count} {
            return -code error "$where: the header has no Variables: line"
        }
        set line [string trimright [lindex $lines $row] \r]
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            return -code error "$where, line $row: unreadable header line \"$line\", with no Variables: line before it"
        }
        switch -- $key {
            Title - Date - Plotname - Flags - {No. Variables} - {No. Points} - Dimensions {
                if {[dict exists $header $key]} {
                    return -code error "$where, line $row: header field $key appears twice"
                }
                dict set header $key [string trim $value]
            }
            Command - Option {
                lappend commands [string trim $value]
            }
            Binary {
                return -code error "$where, line $row: binary data is not read, write the file with set filetype=ascii"
            }
            Values {
                return -code error "$where, line $row: the header has no Variables: line"
            }
            Variables {
                break
            }
            default {
                return -code error "$where, line $row: unknown header field \"$key\""
            }
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            return -code error "$where: the header has no $key: line"
        }
    }

    # flags
    set kind ""
    foreach flag [dict get $header Flags] {
        switch -- $flag {
            real - complex {
                if {$kind ne ""} {
                    return -code error "$where: flags \"[dict get $header Flags]\" name two data types"
                }
                set kind $flag
            }
            default {
                return -code error "$where: unknown flag \"$flag\""
            }
        }
    }
    if {$kind eq ""} {
        return -code error "$where: the flags name no data type (real or complex)"
    }

    set variable_count [dict get $header {No. Variables}]
    set point_count [dict get $header {No. Points}]
    if {![string is digit -strict $variable_count] || $variable_count < 1} {
        return -code error "$where: bad variable count \"$variable_count\""
    }
    if {![string is digit -strict $point_count] || $point_count < 1} {
        return -code error "$where: bad point count \"$point_count\""
    }
    set variable_count [scan $variable_count %d]
    set point_count [scan $point_count %d]

    # variable table
    set names {}
    set types [dict create]
    for {set index 0} {$index < $variable_count} {incr index} {
        if {$row >= $count} {
            return -code error "$where: the file ends inside the variable list"
        }
        set line [string trim [lindex $lines $row]]
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            return -code error "$where, line $row: expected variable $index, got \"$line\""
        }
        set name [lindex $fields 1]
        if {[dict exists $types $name]} {
            return -code error "$where, line $row: variable \"$name\" appears twice"
        }
        lappend names $name
        dict set types $name [lindex $fields 2]
    }

    while {$row < $count && [string trim [lindex $lines $row]] eq ""} {
        incr row
    }
    if {$row < $count && [string trim [lindex $lines $row]] eq "Binary:"} {
        return -code error "$where, line [expr {$row + 1}]: binary data is not read, write the file with set filetype=ascii"
    }
    if {$row >= $count || [string trim [lindex $lines $row]] ne "Values:"} {
        return -code error "$where: no Values: line after the variable list"
    }
    incr row

    # points, each an index line followed by one value per line
    array set data {}
    for {set index 0} {$index < $variable_count} {incr index} {
        set data($index) {}
    }
    for {set point 0} {$point < $point_count} {incr point} {
        for {set index 0} {$index < $variable_count} {incr index} {
            while {$row < $count && [string trim [lindex $lines $row]] eq ""} {
                incr row
            }
            if {$row >= $count} {
                return -code error "$where: truncated, the file ends at point $point of $point_count"
            }
            set line [string trim [lindex $lines $row]]
            incr row
            set fields [regexp -all -inline {\S+} $line]
            if {$index == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] ne $point} {
                    return -code error "$where, line $row: expected point $point, got \"$line\""
                }
                set field [lindex $fields 1]
            } else {
                if {[llength $fields] != 1} {
                    return -code error "$where, line $row: expected one value, got \"$line\""
                }
                set field [lindex $fields 0]
            }
            if {[catch {parse_field $field $kind} value]} {
                return -code error "$where, line $row: [lindex $names $index] at point $point: $value"
            }
            lappend data($index) $value
        }
    }

    # the next plot, if any, must start with a header line
    while {$row < $count && [string trim [lindex $lines $row]] eq ""} {
        incr row
    }
    if {$row < $count && ![regexp {^[A-Za-z. ]+:} [lindex $lines $row]]} {
        return -code error "$where, line [expr {$row + 1}]: more data than $point_count points"
    }

    set vectors [dict create]
    set index 0
    foreach name $names {
        dict set vectors $name $data($index)
        incr index
    }
    set plot [dict create \
        title [expr {[dict exists $header Title] ? [dict get $header Title] : ""}] \
        date [expr {[dict exists $header Date] ? [dict get $header Date] : ""}] \
        commands $commands \
        plotname [dict get $header Plotname] \
        flags $kind \
        points $point_count \
        names $names \
        types $types \
        vectors $vectors]
    if {[dict exists $header Dimensions]} {
        dict set plot dimensions [dict get $header Dimensions]
    }
    return $row
}

proc ::jqmeasure::parse_field {field kind} {
    if {$kind eq "real"} {
        if {[string first , $field] >= 0} {
            return -code error "complex value \"$field\" in a real plot"
        }
        return [parse_number $field]
    }
    set parts [split $field ,]
    if {[llength $parts] != 2} {
        return -code error "expected a real,imaginary pair, got \"$field\""
    }
    return [list [parse_number [lindex $parts 0]] [parse_number [lindex $parts 1]]]
}

proc ::jqmeasure::plot_vector {plot name} {
    if {![dict exists $plot vectors $name]} {
        return -code error "plot_vector: no vector \"$name\" in plot \"[dict get $plot plotname]\""
    }
    return [dict get $plot vectors $name]
}

# plots as read_raw returns them; names and types may be left out
proc ::jqmeasure::write_raw {file plots {title "jqmeasure"}} {
    set text ""
    foreach number [lsort -integer [dict keys $plots]] {
        set plot [dict get $plots $number]
        set vectors [dict get $plot vectors]
        set names [expr {[dict exists $plot names] ? [dict get $plot names] : [dict keys $vectors]}]
        set kind [expr {[dict exists $plot flags] ? [dict get $plot flags] : "real"}]
        set points [llength [dict get $vectors [lindex $names 0]]]
        foreach name $names {
            if {[llength [dict get $vectors $name]] != $points} {
                return -code error "write_raw: vector \"$name\" has [llength [dict get $vectors $name]] points, not $points"
            }
        }
        append text "Title: $title\n"
        append text "Plotname: [dict get $plot plotname]\n"
        append text "Flags: $kind\n"
        append text "No. Variables: [llength $names]\n"
        append text "No. Points: $points\n"
        append text "Variables:\n"
        set index 0
        foreach name $names {
            set type [expr {[dict exists $plot types $name] ? [dict get $plot types $name] : "voltage"}]
            append text "\t$index\t$name\t$type\n"
            incr index
        }
        append text "Values:\n"
        for {set point 0} {$point < $points} {incr point} {
            set prefix " $point"
            foreach name $names {
                set value [lindex [dict get $vectors $name] $point]
                if {$kind eq "complex"} {
                    set field [format %.15e,%.15e {*}$value]
                } else {
                    set field [format_value $value]
                }
                append text "$prefix\t$field\n"
                set prefix ""
            }
            append text "\n"
        }
    }
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc ::jqmeasure::format_value {value} {
    if {[is_finite $value]} {
        return [format %.15e $value]
    }
    return [string tolower $value]
}

proc ::jqmeasure::read_table {file args} {
    set options [parse_options read_table $args {layout auto names {}} {}]
    set layout [dict get $options layout]
    if {$layout ni {auto pairs single}} {
        return -code error "read_table: layout must be auto, pairs or single, got \"$layout\""
    }
    if {![file isfile $file]} {
        return -code error "read_table: no such file \"$file\""
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # rows of numbers, with an optional header line from wr_vecnames
    set header {}
    set rows {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$header eq {} && $rows eq {} && ![string is double -strict [lindex $fields 0]]} {
            set header $fields
            set width [llength $fields]
            continue
        }
        if {$width == 0} {
            set width [llength $fields]
        }
        if {[llength $fields] != $width} {
            return -code error "read_table: $file, line $line_number: [llength $fields] columns where $width are expected"
        }
        set row {}
        foreach field $fields {
            if {[catch {parse_number $field} value]} {
                return -code error "read_table: $file, line $line_number: $value"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        return -code error "read_table: $file holds no data"
    }
    for {set column 1} {$column < [llength $header] - 1} {incr column} {
        if {[lindex $header $column] eq [lindex $header $column+1]} {
            return -code error "read_table: $file, vector [lindex $header $column] is complex, which is not read from a table"
        }
    }

    # columns
    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        lappend columns $values
    }

    if {$layout eq "auto"} {
        set layout single
        if {$width >= 2 && $width % 2 == 0} {
            set layout pairs
            for {set column 2} {$column < $width} {incr column 2} {
                if {[lindex $columns $column] ne [lindex $columns 0]} {
                    set layout single
                    break
                }
            }
        }
    }

    if {$layout eq "pairs"} {
        if {$width % 2} {
            return -code error "read_table: $file has $width columns, which cannot be x y pairs"
        }
        for {set column 2} {$column < $width} {incr column 2} {
            if {[lindex $columns $column] ne [lindex $columns 0]} {
                return -code error "read_table: $file, column [expr {$column + 1}] is a scale that differs from column 1"
            }
        }
        set indices {}
        for {set column 1} {$column < $width} {incr column 2} {
            lappend indices $column
        }
    } else {
        if {$width < 2} {
            return -code error "read_table: $file has one column, so no vector beside the scale"
        }
        set indices {}
        for {set column 1} {$column < $width} {incr column} {
            lappend indices $column
        }
    }

    # names from the options, the header or the column numbers
    set names [dict get $options names]
    if {$names ne {}} {
        if {[llength $names] != [llength $indices]} {
            return -code error "read_table: [llength $names] names given for [llength $indices] vectors"
        }
    } elseif {$header ne {}} {
        foreach column $indices {
            lappend names [lindex $header $column]
        }
    } else {
        foreach column $indices {
            lappend names column[expr {$column + 1}]
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        return -code error "read_table: $file, vector names repeat: $names"
    }

    set vectors [dict create]
    foreach name $names column $indices {
        dict set vectors $name [lindex $columns $column]
    }
    set scale_name [expr {$header ne {} ? [lindex $header 0] : "scale"}]
    return [dict create layout $layout scale_name $scale_name scale [lindex $columns 0] \
        names $names vectors $vectors]
}
