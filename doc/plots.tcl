set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require jqmeasure 1.0

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh doc/plots.tcl RUNS_FOLDER OUTPUT_FOLDER CHARACTERISTICS_FOLDER"
}
lassign $argv runs output characteristics

# readers

proc read_text {file} {
    if {![file isfile $file]} {
        fail "missing file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {file where text} {
    if {[catch {jqmeasure::parse_number $text} value] || ![jqmeasure::is_finite $value]} {
        fail "$file, $where: \"$text\" is not a finite number"
    }
    return $value
}

# a whitespace table whose first line is exactly the given header
proc read_columns {file header} {
    set lines [split [string trimright [read_text $file]] \n]
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $header} {
        fail "$file, line 1: header \"$found\" where \"$header\" is expected"
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$file, line $line_number: [llength $fields] columns where [llength $header] are expected"
        }
        set row {}
        foreach field $fields {
            lappend row [number $file "line $line_number" $field]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$file holds no rows"
    }
    return $rows
}

# a printed "name = value" line, which must not be given twice with different values
proc read_figure {file name} {
    set values {}
    foreach line [split [read_text $file] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        fail "$file has no line \"$name = value\""
    }
    if {[llength [lsort -unique $values]] > 1} {
        fail "$file gives $name more than once, as [join [lsort -unique $values] {, }]"
    }
    return [number $file $name [lindex $values 0]]
}

proc decibel_volts {file amplitude} {
    if {$amplitude <= 0} {
        fail "$file: amplitude $amplitude cannot be shown in dBV"
    }
    return [expr {20 * log10($amplitude)}]
}

# gnuplot

set terminal "set terminal png noenhanced size 640,400 font \",10\"\nset grid\n"

proc run_gnuplot {png script} {
    global terminal
    file delete $png
    if {[catch {exec gnuplot << "$terminal\nset output \"$png\"\n$script" 2>@1} message]} {
        fail "gnuplot failed on [file tail $png]: $message"
    }
    if {$message ne ""} {
        puts stderr $message
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no [file tail $png]"
    }
    puts "[file tail $png]: [file size $png] bytes"
}

proc data_block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

# conversion gain against if frequency

set folder [file join $runs linearity_records-tt spec linearity_records tt]
set file [file join $folder if_sweep.txt]
set rows {}
foreach row [read_columns $file {if_hz load_gain_db pins_gain_db}] {
    lassign $row frequency load pins
    lappend rows [list [expr {$frequency / 1e6}] $load $pins]
}
run_gnuplot [file join $output plot_gain_if.png] "[data_block gain $rows]
set title \"Conversion gain against IF frequency (model, tt)\"
set xlabel \"IF frequency (MHz)\"
set ylabel \"Conversion gain (dB)\"
set logscale x 2
set key bottom left
plot \$gain using 1:2 with linespoints pt 7 title \"load nodes\", \\
     \$gain using 1:3 with linespoints pt 7 title \"IF pins\"
"

# two-tone response at the if pins

set file [file join $folder twotone_sweep.txt]
set iip3 [read_figure [file join $folder command.log] iip3_dbm]
set rows {}
foreach row [read_columns $file {input_dbm pins_tone_v pins_product_v load_tone_v load_product_v}] {
    lassign $row input tone product
    set row [list $input [decibel_volts $file $tone] [decibel_volts $file $product]]
    if {$input == -25} {
        lassign $row start tone_start product_start
    }
    lappend rows $row
}
if {![info exists start]} {
    fail "$file has no row at -25 dBm"
}

# the slope-1 and slope-3 lines through the -25 dBm point, where the bench
# reads its intercept, meet at that intercept
set intercept [expr {$start + ($tone_start - $product_start) / 2.0}]
set stop [expr {max([lindex $rows end 0], $intercept, $iip3) + 5}]
run_gnuplot [file join $output plot_twotone.png] "[data_block twotone $rows]
set title \"Two-tone response at the IF pins (model, tt)\"
set xlabel \"Input power a tone (dBm)\"
set ylabel \"Output amplitude (dBV)\"
set xrange \[[expr {[lindex $rows 0 0] - 2}]:$stop\]
set key top left
set arrow from $iip3, graph 0 to $iip3, graph 1 nohead linecolor rgb \"gray50\"
set label \"IIP3 [format %.1f $iip3] dBm\" at $iip3, graph 0.08 right offset -0.5,0
set samples 200
tone_line(x) = $tone_start + (x - $start)
product_line(x) = $product_start + 3 * (x - $start)
plot \$twotone using 1:2 with linespoints pt 7 linecolor 1 title \"IF tone\", \\
     \$twotone using 1:3 with linespoints pt 7 linecolor 2 title \"third-order product\", \\
     tone_line(x) linecolor rgb \"#c8a2e0\" title \"slope 1\", \\
     product_line(x) linecolor rgb \"#8ed3b8\" title \"slope 3\"
"

# noise factor terms

set file [file join $runs noise-ss_hot spec noise ss_hot command.log]
set noise_figure [read_figure $file nf_dsb_db]
set terms {
    rf_source_term "source"
    rf_gm_term "Gm devices"
    rf_degeneration_term "degeneration"
    rf_bleed_term "bleed"
    rf_bias_term "bias"
    if_steady_term "IF steady"
    if_mid_term "IF mid"
    switch_thermal_term "switch thermal"
    switch_flicker_term "switch flicker"
}
set factor 0.0
foreach {name label} $terms {
    set value($name) [read_figure $file $name]
    set factor [expr {$factor + $value($name)}]
}

# a misread log shows as terms that do not add up to the printed figure
set expected [expr {10 ** ($noise_figure / 10.0)}]
if {abs($factor / $expected - 1) > 0.01} {
    fail [format "%s: the terms add up to F = %.4f, but nf_dsb_db = %.3f gives F = %.4f" \
        $file $factor $noise_figure $expected]
}

set rows {}
foreach {name label} $terms {
    lappend rows [list "\"$label\"" [format %.3f [expr {100 * $value($name) / $factor}]]]
}
run_gnuplot [file join $output plot_noise.png] "[data_block shares $rows]
set xtics rotate by -30
set title \"Noise factor terms, NF [format %.2f $noise_figure] dB (schematic estimate, ss_hot)\"
set ylabel \"Share of F (%)\"
set yrange \[0:100\]
set xrange \[-0.6:[expr {[llength $rows] - 0.4}]\]
set grid noxtics
set style fill solid 0.7 border -1
set boxwidth 0.6
plot \$shares using 0:2:xtic(1) with boxes linecolor rgb \"#4a7ab5\" notitle, \\
     \$shares using 0:2:(sprintf(\"%.1f\", \$2)) with labels offset 0,0.8 notitle
"

# if output at wake-up

set folder [file join $runs wakeup-tt spec wakeup tt]
set file [file join $folder wake.txt]
if {![file isfile $file]} {
    fail "missing file $file"
}
if {[catch {jqmeasure::read_table $file -layout single} table]} {
    fail $table
}
set vectors [dict get $table vectors]
if {[dict size $vectors] != 1} {
    fail "$file holds [dict size $vectors] vectors where one (vif) is expected"
}
# the post script prints to post.log, beside the ngspice log (run.log)
set wake [read_figure [file join $folder post.log] wake_us]
set rows {}
foreach time [dict get $table scale] voltage [lindex [dict values $vectors] 0] {
    if {![jqmeasure::is_finite $time] || ![jqmeasure::is_finite $voltage]} {
        fail "$file: sample \"$time $voltage\" is not finite"
    }
    if {$time <= 3e-6} {
        lappend rows [list [expr {$time * 1e6}] [expr {$voltage * 1e3}]]
    }
}
if {[llength $rows] < 2} {
    fail "$file has no samples from 0 to 3 us"
}
run_gnuplot [file join $output plot_wakeup.png] "[data_block wake $rows]
set title \"IF output at wake-up (transistors, tt, wake [format %.2f $wake] us)\"
set xlabel \"Time (us)\"
set ylabel \"Differential IF voltage (mV)\"
set xrange \[0:3\]
set arrow from 0.2, graph 0 to 0.2, graph 1 nohead linecolor rgb \"gray50\"
set label \"pd falls\" at 0.2, graph 0.93 offset 0.5,0
plot \$wake using 1:2 with lines linecolor 1 notitle
"

# conversion gain against input power at the four corners, on the drawn macro

set blocks {}
set plots {}
set labels {}
foreach corner {tt ss_cold ss_hot ff_hot} {
    set file [file join $characteristics spec compression $corner post.log]
    set rows {}
    foreach line [split [read_text $file] \n] {
        if {[regexp {^compression at (\S+) dBm: (\S+) dB$} $line -> level gain]} {
            lappend rows [list [number $file level $level] [number $file gain $gain]]
        }
    }
    if {[llength $rows] < 2} {
        fail "$file holds [llength $rows] compression points"
    }
    set point [read_figure $file input_p1db_dbm]
    append blocks [data_block $corner $rows]
    lappend plots "\$$corner using 1:2 with linespoints pt 7 title \"$corner, P1dB [format %.1f $point] dBm\""
}
run_gnuplot [file join $output plot_compression.png] "$blocks
set title \"Conversion gain to the IF pins against RF input power (drawn macro)\"
set xlabel \"Available RF power (dBm)\"
set ylabel \"Conversion gain (dB)\"
set key bottom left
plot [join $plots {, }]
"
