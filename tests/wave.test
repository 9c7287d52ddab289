package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require jqmeasure

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set pi [expr {acos(-1.0)}]

# uneven time steps between 0.5 and 1.5 times the nominal step, from a fixed seed
proc uneven_times {stop step {seed 11}} {
    expr {srand($seed)}
    set times {}
    for {set t 0.0} {$t < $stop} {set t [expr {$t + (0.5 + rand()) * $step}]} {
        lappend times $t
    }
    lappend times $stop
    return $times
}

# LO-like trapezoid between -0.2 and +0.2 V, rising and falling at the given slopes
proc trapezoid {times period rise fall} {
    set amplitude 0.2
    set rise_time [expr {2.0 * $amplitude / $rise}]
    set fall_time [expr {2.0 * $amplitude / $fall}]
    set high [expr {$period / 2.0 - $rise_time}]
    set low [expr {$period / 2.0 - $fall_time}]
    lmap t $times {
        set phase [expr {fmod($t, $period)}]
        if {$phase < $rise_time} {
            expr {-$amplitude + $rise * $phase}
        } elseif {$phase < $rise_time + $high} {
            expr {$amplitude}
        } elseif {$phase < $rise_time + $high + $fall_time} {
            expr {$amplitude - $fall * ($phase - $rise_time - $high)}
        } else {
            expr {-$amplitude}
        }
    }
}

set lo_period [expr {1.0 / 429.92e6}]

# crossing slopes
test crossing-1 {rising 8 V/ns and falling 5 V/ns, the falling edge is the worst} -body {
    set times [uneven_times [expr {3.0 * $lo_period}] 4e-12]
    set result [jqmeasure::crossing_slope $times [trapezoid $times $lo_period 8e9 5e9] 0.0 [expr {3.0 * $lo_period}]]
    list [llength [dict get $result slopes]] [close_to [dict get $result slope] 5e9 1e-6] \
        [close_to [lindex [dict get $result slopes] 0] 8e9 1e-6] [close_to [lindex [dict get $result slopes] 1] 5e9 1e-6]
} -result {6 1 1 1}

test crossing-2 {rising 4 V/ns and falling 9 V/ns, the rising edge is the worst} -body {
    set times [uneven_times [expr {3.0 * $lo_period}] 4e-12]
    set result [jqmeasure::crossing_slope $times [trapezoid $times $lo_period 4e9 9e9] 0.0 [expr {3.0 * $lo_period}]]
    list [llength [dict get $result slopes]] [close_to [dict get $result slope] 4e9 1e-6] \
        [close_to [lindex [dict get $result slopes] 0] 4e9 1e-6] [close_to [lindex [dict get $result slopes] 1] 9e9 1e-6] \
        [expr {[lindex [dict get $result signed] 1] < 0}]
} -result {6 1 1 1 1}

# 0.2 V sine at the LO: |dv/dt| = 2 pi f A = 0.5403 V/ns at every crossing, 40 samples a period
test crossing-3 {the local fit gives the slope of a coarsely sampled sine} -body {
    set times [uneven_times [expr {2.0 * $lo_period}] [expr {$lo_period / 40.0}]]
    set values [lmap t $times {expr {0.2 * sin(2.0 * $pi * 429.92e6 * $t + 0.4)}}]
    set result [jqmeasure::crossing_slope $times $values 0.0 [expr {2.0 * $lo_period}]]
    list [llength [dict get $result slopes]] [close_to [dict get $result slope] [expr {2.0 * $pi * 429.92e6 * 0.2}] 1e-3]
} -result {4 1}

test crossing-4 {only crossings inside the window count} -body {
    set times [uneven_times [expr {3.0 * $lo_period}] 4e-12]
    set result [jqmeasure::crossing_slope $times [trapezoid $times $lo_period 8e9 5e9] $lo_period [expr {2.0 * $lo_period}]]
    list [llength [dict get $result times]] [close_to [dict get $result slope] 5e9 1e-6]
} -result {2 1}

test crossing-fail-1 {a single crossing fails} -body {
    set times [uneven_times [expr {3.0 * $lo_period}] 4e-12]
    jqmeasure::crossing_slope $times [trapezoid $times $lo_period 8e9 5e9] 0.0 [expr {0.4 * $lo_period}]
} -returnCodes error -match glob -result {crossing_slope: 1 zero crossings between 0.0 and * s, at least two are needed}

test crossing-fail-2 {a waveform that never crosses zero fails} -body {
    jqmeasure::crossing_slope {0 1e-9 2e-9 3e-9} {0.1 0.2 0.1 0.05} 0.0 3e-9
} -returnCodes error -match glob -result {crossing_slope: 0 zero crossings between 0.0 and 3e-9 s, at least two are needed}

test crossing-fail-3 {times that do not increase fail} -body {
    jqmeasure::crossing_slope {0 2e-9 1e-9 3e-9} {-0.1 0.2 -0.1 0.05} 0.0 3e-9
} -returnCodes error -result {crossing_slope: times must increase, but sample 2 (1e-9) follows 2e-9}

# tone
set if_period 250e-9

# 0.37 V at 4 MHz and 0.6 rad, plus an offset and a second harmonic that whole periods reject
proc if_wave {times} {
    lmap t $times {
        expr {0.05 + 0.37 * cos(2.0 * $::pi * 4e6 * $t + 0.6) + 0.1 * cos(2.0 * $::pi * 8e6 * $t)}
    }
}

test tone-1 {amplitude and phase on an uneven grid} -body {
    set times [uneven_times 1e-6 2e-9]
    set result [jqmeasure::tone $times [if_wave $times] 4e6 100e-9 600e-9]
    list [close_to [dict get $result amplitude] 0.37 1e-3] [close_to [dict get $result phase] 0.6 1e-3] \
        [dict get $result periods]
} -result {1 1 2}

test tone-2 {a window within 1% of whole periods is accepted} -body {
    set times [uneven_times 1e-6 2e-9]
    set result [jqmeasure::tone $times [if_wave $times] 4e6 100e-9 [expr {100e-9 + 1.004 * $if_period}]]
    close_to [dict get $result amplitude] 0.37 0.01
} -result 1

test tone-fail-1 {a window of 1.5 periods fails} -body {
    set times [uneven_times 1e-6 2e-9]
    jqmeasure::tone $times [if_wave $times] 4e6 100e-9 [expr {100e-9 + 1.5 * $if_period}]
} -returnCodes error -result {tone: the window holds 1.5000 periods of 4e+06 Hz, not a whole number within 1%}

test tone-fail-2 {a window 2% off whole periods fails} -body {
    set times [uneven_times 1e-6 2e-9]
    jqmeasure::tone $times [if_wave $times] 4e6 100e-9 [expr {100e-9 + 1.02 * $if_period}]
} -returnCodes error -result {tone: the window holds 1.0200 periods of 4e+06 Hz, not a whole number within 1%}

test tone-fail-3 {a window past the end of the waveform fails} -body {
    set times [uneven_times 1e-6 2e-9]
    jqmeasure::tone $times [if_wave $times] 4e6 800e-9 1050e-9
} -returnCodes error -match glob -result {tone: the window 8e-7 to 1.05e-6 s is outside the waveform 0.0 to 1e-6 s}

test tone-fail-4 {an undersampled waveform fails} -body {
    set times [uneven_times 1e-6 20e-9]
    jqmeasure::tone $times [if_wave $times] 4e6 0.0 500e-9
} -returnCodes error -match glob -result {tone: a time step of * s at * s is coarser than a twentieth of the period}

test tone-fail-5 {a garbled value fails} -body {
    jqmeasure::tone {0 1e-9 2e-9} {0.1 nan 0.2} 4e6 0.0 2e-9
} -returnCodes error -result {tone: value 1 is not a finite number: "nan"}

# wake-up, a 4 MHz tone with envelope 1 - exp(-t/tau) from t = 0, where pd falls
proc wake_wave {tau stop {phase 0.3}} {
    set times [uneven_times $stop 2e-9 5]
    set values [lmap t $times {
        expr {(1.0 - exp(-$t / $tau)) * sin(2.0 * $::pi * 4e6 * $t + $phase)}
    }]
    list $times $values
}

# tau = 1 us run to 3 us ends near 1 - exp(-3) = 0.95, about -0.5 dB, so no figure may come out
test wake-1 {a slow settle that has not ended within 0.2 dB gives no wake time} -body {
    jqmeasure::wake_time {*}[wake_wave 1e-6 3e-6] 4e6 0.0 1.0
} -returnCodes error -result {wake_time: the run ends -0.51 dB from the reference, so it has not settled to within 0.2 dB and gives no wake time}

# the window mean of the envelope, 1 - (tau/T)(1 - exp(-T/tau)) exp(-a/tau) = 1 - 0.8848 exp(-a/1us),
# reaches -1 dB (0.8913) for a window start a = 2.097 us; the next start on the 62.5 ns grid is
# 2.125 us, so the wake time is 2.375 us, above 2 us as the instantaneous entry (2.219 us) is
test wake-2 {the same slow settle run to 6 us gives its true wake time} -body {
    set result [jqmeasure::wake_time {*}[wake_wave 1e-6 6e-6] 4e6 0.0 1.0]
    list [close_to [dict get $result wake_time] 2.375e-6 1e-9] [expr {[dict get $result wake_time] > 2e-6}]
} -result {1 1}

# tau = 0.1 us enters the 1 dB band at tau ln(1/(1 - 10^(-1/20))) = 0.222 us; the window mean
# 1 - 0.3672 exp(-a/0.1us) reaches 0.8913 at a = 0.1217 us, so the first settled window ends at
# 0.375 us; the 8 MHz image of the rising envelope moves that by up to one 62.5 ns step with phase
test wake-3 {a fast settle gives the known wake time at every phase} -body {
    set results {}
    for {set k 0} {$k < 8} {incr k} {
        set wake [dict get [jqmeasure::wake_time {*}[wake_wave 0.1e-6 1.5e-6 [expr {$k * $pi / 4.0}]] 4e6 0.0 1.0] wake_time]
        lappend results [expr {abs($wake - 0.375e-6) <= 62.5e-9 + 1e-15 && $wake > 0.222e-6}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test wake-4 {pd falling later moves the wake time with it} -body {
    lassign [wake_wave 0.1e-6 1.5e-6] times values
    set shifted [lmap t $times {expr {$t + 0.2e-6}}]
    set early [dict get [jqmeasure::wake_time $times $values 4e6 0.0 1.0] wake_time]
    set late [dict get [jqmeasure::wake_time [linsert $shifted 0 0.0] [linsert $values 0 0.0] 4e6 0.2e-6 1.0] wake_time]
    close_to $late $early 1e-6
} -result 1

test wake-fail-1 {a run that never settles fails} -body {
    jqmeasure::wake_time {*}[wake_wave 0.1e-6 1.5e-6] 4e6 0.0 2.0
} -returnCodes error -result {wake_time: the run never settles, its last window is -6.02 dB from the reference}

test wake-fail-2 {a reference of zero fails} -body {
    jqmeasure::wake_time {*}[wake_wave 0.1e-6 1.5e-6] 4e6 0.0 0.0
} -returnCodes error -result {wake_time: reference must be positive, got 0.0}

test wake-fail-3 {a run shorter than one IF period after pd fails} -body {
    jqmeasure::wake_time {*}[wake_wave 0.1e-6 1.5e-6] 4e6 1.3e-6 1.0
} -returnCodes error -match glob -result {wake_time: the run 0.0 to 1.5e-6 s holds no whole IF period after 1.3e-6 s}

# start-up settling, 1 ns samples from 0 to 1.2 us with the start at 0.1 us
proc settle_wave {shape tau {start 0.1e-6} {stop 1.2e-6}} {
    set times {}
    set values {}
    for {set k 0} {$k * 1e-9 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        set age [expr {$t - $start}]
        if {$age < 0} {
            lappend values [expr {$shape eq "overshoot" ? 1.3 : 0.0}]
        } elseif {$shape eq "rise"} {
            lappend values [expr {0.07 * (1.0 - exp(-$age / $tau))}]
        } else {
            lappend values [expr {0.07 * (1.0 + 0.3 * exp(-$age / $tau))}]
        }
    }
    list $times $values
}

test settle-1 {a rise of 50 ns time constant enters 5% after ln 20 time constants} -body {
    lassign [settle_wave rise 50e-9] times values
    set result [jqmeasure::settle_time $times $values 0.1e-6 0.07]
    list [close_to [dict get $result settle_time] [expr {50e-9 * log(20.0)}] 2e-3] [dict get $result settled]
} -result {1 1}

test settle-2 {an overshoot settles from above, after ln 6 time constants} -body {
    lassign [settle_wave overshoot 100e-9] times values
    set result [jqmeasure::settle_time $times $values 0.1e-6 0.07]
    close_to [dict get $result settle_time] [expr {100e-9 * log(6.0)}] 2e-3
} -result 1

test settle-3 {a later start moves the time with it} -body {
    lassign [settle_wave rise 50e-9 0.3e-6] times values
    set result [jqmeasure::settle_time $times $values 0.3e-6 0.07]
    close_to [dict get $result settle_time] [expr {50e-9 * log(20.0)}] 2e-3
} -result 1

test settle-4 {a run that ends outside the band is given its whole length after the start} -body {
    lassign [settle_wave rise 50e-9] times values
    set result [jqmeasure::settle_time $times $values 0.1e-6 0.14]
    list [close_to [dict get $result settle_time] 1.1e-6 1e-9] [dict get $result settled]
} -result {1 0}

test settle-5 {a wider band gives the shorter time} -body {
    lassign [settle_wave rise 50e-9] times values
    set result [jqmeasure::settle_time $times $values 0.1e-6 0.07 -band 0.1]
    close_to [dict get $result settle_time] [expr {50e-9 * log(10.0)}] 2e-3
} -result 1

test settle-fail-1 {a waveform inside the band from its first sample shows no start} -body {
    jqmeasure::settle_time {0 1e-9 2e-9} {0.07 0.0701 0.07} 0.0 0.07
} -returnCodes error -result {settle_time: the waveform lies within 0.05 of the reference from its first sample, so it shows no start}

test settle-fail-2 {a reference of zero fails} -body {
    lassign [settle_wave rise 50e-9] times values
    jqmeasure::settle_time $times $values 0.1e-6 0.0
} -returnCodes error -result {settle_time: reference must be positive, got 0.0}

test settle-fail-3 {a value that is not a number fails} -body {
    jqmeasure::settle_time {0 1e-9 2e-9} {0.0 nan 0.07} 0.0 0.07
} -returnCodes error -result {settle_time: value 1 is not a finite number: "nan"}

test settle-fail-4 {a waveform that settles before the start fails} -body {
    lassign [settle_wave rise 50e-9] times values
    jqmeasure::settle_time $times $values 0.5e-6 0.07
} -returnCodes error -match glob -result {settle_time: the waveform is within 0.05 of the reference from * s, before the start at 5e-7 s}

test settle-fail-5 {a start outside the run fails} -body {
    lassign [settle_wave rise 50e-9] times values
    jqmeasure::settle_time $times $values 2e-6 0.07
} -returnCodes error -match glob -result {settle_time: the start 2e-6 s is outside the waveform 0.0 to 1.2*e-6 s}

test mean-1 {the mean of a ramp over a window between samples is its middle value} -body {
    set result [jqmeasure::window_mean {0 1e-9 2e-9 3e-9 4e-9} {0 1 2 3 4} 0.5e-9 3.5e-9]
    close_to $result 2.0 1e-12
} -result 1

test mean-2 {a sine over whole periods leaves its offset} -body {
    set times [uneven_times 1e-6 2e-9]
    set values [lmap t $times {expr {0.07 + 0.01 * sin(2.0 * $pi * 10e6 * $t)}}]
    close_to [jqmeasure::window_mean $times $values 0.3e-6 0.8e-6] 0.07 1e-3
} -result 1

test mean-fail-1 {a window beyond the waveform fails} -body {
    jqmeasure::window_mean {0 1e-9 2e-9} {0 1 2} 1e-9 3e-9
} -returnCodes error -result {window_mean: the window 1e-9 to 3e-9 s is outside the waveform 0 to 2e-9 s}

test mean-fail-2 {an empty window fails} -body {
    jqmeasure::window_mean {0 1e-9 2e-9} {0 1 2} 1e-9 1e-9
} -returnCodes error -result {window_mean: the window 1e-9 to 1e-9 is empty}

cleanupTests
