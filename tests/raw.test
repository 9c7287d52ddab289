package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

set cases [file join [file dirname $here] build cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] jqmeasure-raw-[pid]]
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a copy of the ngspice two-plot file with one line edited
proc edited_copy {name pattern replacement} {
    set text [read_text [file join $::cases rc_two_plots.raw]]
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "edited_copy: pattern $pattern matched $count times"
    }
    return [write_text $name $text]
}

set small_raw "Title: synthetic
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e+00

 1\t1.000000000000000e-09
\t2.500000000000000e+00

 2\t2.000000000000000e-09
\t-3.000000000000000e-01

"

# real ngspice files
test raw-real-1 {two plots are read from an ngspice ASCII file} -body {
    set raw [jqmeasure::read_raw [file join $cases rc_two_plots.raw]]
    list [dict keys $raw] [dict get $raw 1 plotname] [dict get $raw 1 flags] [dict get $raw 1 points] \
        [dict get $raw 2 plotname] [dict get $raw 2 flags] [dict get $raw 2 points] [dict get $raw 2 names]
} -result {{1 2} {AC Analysis} complex 5 {Transient Analysis} real 59 {time v(in) v(out) i(vin)}}

# H = 1 / (1 + R1/R2 + j w R1 C) with R1 = 1k, R2 = 10k, C = 10p, at 10 MHz: 0.68545 - j0.39153
test raw-real-2 {complex values keep their real and imaginary parts} -body {
    set raw [jqmeasure::read_raw [file join $cases rc_two_plots.raw]]
    lassign [lindex [jqmeasure::plot_vector [dict get $raw 1] v(out)] 2] re im
    set omega [expr {2.0 * acos(-1.0) * 1e7 * 1e3 * 10e-12}]
    set denominator [expr {1.1 * 1.1 + $omega * $omega}]
    list [close_to $re [expr {1.1 / $denominator}] 1e-9] [close_to $im [expr {-$omega / $denominator}] 1e-9]
} -result {1 1}

test raw-real-3 {the noise file carries both plots with every vector} -body {
    set raw [jqmeasure::read_raw [file join $cases noise_stage.raw]]
    set plot [dict get $raw 1]
    list [dict size $raw] [dict get $plot points] [llength [dict get $plot names]] \
        [lindex [dict get $plot vectors frequency] 0] [lindex [dict get $plot vectors onoise_rsrc] 0]
} -result {2 21 38 100000.0 1.034329324008594e-9}

test raw-write-1 {write_raw and read_raw round trip, real and complex} -body {
    set plots [dict create \
        1 [dict create plotname {AC Analysis} flags complex names {frequency v(x)} \
            types {frequency frequency v(x) voltage} \
            vectors {frequency {{1e6 0.0} {2e6 0.0}} v(x) {{0.5 -0.25} {-1e-12 3.0}}}] \
        2 [dict create plotname {Transient Analysis} flags real names {time v(x)} \
            vectors {time {0.0 1e-9 2e-9} v(x) {1.5 -2.0 NaN}}]]
    set raw [jqmeasure::read_raw [jqmeasure::write_raw [file join $scratch round.raw] $plots]]
    list [dict get $raw 1 vectors v(x)] [dict get $raw 2 vectors v(x)] [dict get $raw 1 types v(x)]
} -result {{{0.5 -0.25} {-1e-12 3.0}} {1.5 -2.0 NaN} voltage}

test raw-synthetic-1 {a small file gives its values} -body {
    dict get [jqmeasure::read_raw [write_text small.raw $small_raw]] 1 vectors v(out)
} -result {1.0 2.5 -0.3}

# failures
test raw-fail-1 {a missing file fails} -body {
    jqmeasure::read_raw [file join $scratch absent.raw]
} -returnCodes error -match glob -result {read_raw: no such file *absent.raw*}

test raw-fail-2 {a truncated file fails} -body {
    set text [read_text [file join $cases rc_two_plots.raw]]
    set lines [split $text \n]
    jqmeasure::read_raw [write_text truncated.raw [join [lrange $lines 0 end-40] \n]]
} -returnCodes error -match glob -result {read_raw: *plot 2: truncated, the file ends at point * of 59}

test raw-fail-3 {a garbled number fails} -body {
    jqmeasure::read_raw [edited_copy garbled.raw {^\t8\.803673472880350e-01,} "\t8.8036734.72880350e-01,"]
} -returnCodes error -match glob -result {read_raw: *plot 1, line *: v(out) at point 1: not a number: "8.8036734.72880350e-01"}

test raw-fail-4 {a header without a Variables line fails} -body {
    jqmeasure::read_raw [write_text novariables.raw [string map [list "Variables:\n" ""] $small_raw]]
} -returnCodes error -match glob -result {read_raw: *plot 1, line 6: unreadable header line "	0	time	time", with no Variables: line before it}

test raw-fail-5 {a header that ends before Variables fails} -body {
    jqmeasure::read_raw [write_text shortheader.raw "Title: x\nPlotname: Transient Analysis\nFlags: real\n"]
} -returnCodes error -match glob -result {read_raw: *plot 1: the header has no Variables: line}

test raw-fail-6 {a header without a Values line fails} -body {
    jqmeasure::read_raw [write_text novalues.raw [string map [list "Values:\n" ""] $small_raw]]
} -returnCodes error -match glob -result {read_raw: *plot 1: no Values: line after the variable list}

test raw-fail-7 {an unknown flag fails} -body {
    jqmeasure::read_raw [edited_copy flags.raw {^Flags: real$} "Flags: real padded"]
} -returnCodes error -match glob -result {read_raw: *plot 2: unknown flag "padded"}

test raw-fail-8 {binary data fails} -body {
    jqmeasure::read_raw [write_text binary.raw [string map [list "Values:" "Binary:"] $small_raw]]
} -returnCodes error -match glob -result {read_raw: *plot 1, line 9: binary data is not read, write the file with set filetype=ascii}

test raw-fail-9 {a point out of sequence fails} -body {
    jqmeasure::read_raw [write_text sequence.raw [string map [list " 1\t1.0" " 3\t1.0"] $small_raw]]
} -returnCodes error -match glob -result {read_raw: *line *: expected point 1, got "3	1.000000000000000e-09"}

test raw-fail-10 {more points than the header declares fails} -body {
    jqmeasure::read_raw [write_text extra.raw [string map [list "No. Points: 3" "No. Points: 2"] $small_raw]]
} -returnCodes error -match glob -result {read_raw: *plot 1, line *: more data than 2 points}

test raw-fail-11 {an empty file fails} -body {
    jqmeasure::read_raw [write_text empty.raw "\n\n"]
} -returnCodes error -match glob -result {read_raw: *empty.raw holds no plot}

test raw-fail-12 {a complex value in a real plot fails} -body {
    jqmeasure::read_raw [write_text mixed.raw [string map [list "2.500000000000000e+00" "2.5,0.0"] $small_raw]]
} -returnCodes error -match glob -result {read_raw: *v(out) at point 1: complex value "2.5,0.0" in a real plot}

test raw-vector-1 {a missing vector fails} -body {
    set raw [jqmeasure::read_raw [write_text small2.raw $small_raw]]
    jqmeasure::plot_vector [dict get $raw 1] v(in)
} -returnCodes error -result {plot_vector: no vector "v(in)" in plot "Transient Analysis"}

# wrdata tables
test table-1 {wrdata pairs with names} -body {
    set table [jqmeasure::read_table [file join $cases rc_pairs.txt]]
    list [dict get $table layout] [dict get $table scale_name] [dict get $table names] \
        [llength [dict get $table scale]] [lindex [dict get $table vectors v(in)] 1]
} -result {pairs time {v(out) v(in)} 59 0.000150796447}

test table-2 {wrdata single scale with names} -body {
    set table [jqmeasure::read_table [file join $cases rc_single.txt]]
    list [dict get $table layout] [dict get $table names] [lindex [dict get $table vectors v(out)] 1] \
        [lindex [dict get $table scale] end]
} -result {single {v(out) v(in)} 9.04181921e-8 6e-8}

test table-3 {a table without names, read as pairs and as single scale} -body {
    set path [write_text plain.txt " 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n"]
    set pairs [jqmeasure::read_table $path]
    set single [jqmeasure::read_table $path -layout single -names {a b c}]
    list [dict get $pairs layout] [dict get $pairs vectors] [dict get $single vectors c]
} -result {pairs {column2 {1.0 2.0} column4 {5.0 6.0}} {5.0 6.0}}

test table-fail-1 {an unparsed line fails} -body {
    jqmeasure::read_table [write_text badline.txt " 0.0 1.0\n 1.0 2.O\n"]
} -returnCodes error -match glob -result {read_table: *badline.txt, line 2: not a number: "2.O"}

test table-fail-2 {a short line fails} -body {
    jqmeasure::read_table [write_text short.txt " 0.0 1.0 2.0\n 1.0 2.0\n"]
} -returnCodes error -match glob -result {read_table: *short.txt, line 2: 2 columns where 3 are expected}

test table-fail-3 {a missing file fails} -body {
    jqmeasure::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {read_table: no such file *none.txt*}

test table-fail-4 {pairs whose scales differ fail} -body {
    jqmeasure::read_table [write_text scales.txt " 0.0 1.0 0.5 1.0\n 1.0 2.0 1.5 2.0\n" ] -layout pairs
} -returnCodes error -match glob -result {read_table: *scales.txt, column 3 is a scale that differs from column 1}

test table-fail-5 {a complex vector fails} -body {
    jqmeasure::read_table [write_text complex.txt " frequency v(out) v(out)\n 1e6 0.9 -0.05\n"]
} -returnCodes error -match glob -result {read_table: *complex.txt, vector v(out) is complex, which is not read from a table}

test table-fail-6 {a header alone fails} -body {
    jqmeasure::read_table [write_text header.txt " time v(out)\n"]
} -returnCodes error -match glob -result {read_table: *header.txt holds no data}

file delete -force $scratch
cleanupTests
