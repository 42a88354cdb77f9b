# Tests of scripts/iq.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts iq.tcl]

# A bench waveform: IF on both ports, and in each mode's window a wanted sideband, an image and
# an LO tone of the given amplitudes at the output. The modes change over at 300 ns, between
# the windows.
proc Waveform {high low {currents {8e-3 8.08e-3}}} {
    set pi [expr {acos(-1.0)}]
    set data [dict create]
    foreach column {time vifi vifq vrf idd} {
        dict set data $column {}
    }
    for {set n 0} {$n <= 2200} {incr n} {
        set t [expr {240e-9 + $n * 50e-12}]
        set tones [expr {$t < 300e-9 ? $high : $low}]
        lassign $tones wanted image carrier
        set rf [expr {$wanted * cos(2 * $pi * 1950e6 * $t) + $image * cos(2 * $pi * 1850e6 * $t + 0.3) \
            + $carrier * cos(2 * $pi * 1900e6 * $t - 1.1)}]
        dict lappend data time $t
        dict lappend data vifi [expr {0.02 * sin(2 * $pi * 50e6 * $t)}]
        dict lappend data vifq [expr {0.02 * cos(2 * $pi * 50e6 * $t)}]
        dict lappend data vrf $rf
        dict lappend data idd [lindex $currents [expr {$t < 300e-9 ? 0 : 1}]]
    }
    return $data
}

proc Near {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected"
    }
    return ok
}

# Known answers

set figures [iq::figures [Waveform {0.2 0.002 0.001} {0.08 0.004 0.002}] 1.8]

test gains {single-sideband gains over the I port's IF, and the step} -body {
    list [Near $figures ssb_high_db 20.0 0.02] [Near $figures ssb_low_db 12.041 0.02] \
        [Near $figures step_db 7.959 0.02]
} -result {ok ok ok}

test rejection {wanted over image in each mode, the worse of the two} -body {
    list [Near $figures irr_high_db 40.0 0.05] [Near $figures irr_low_db 26.021 0.05] \
        [Near $figures irr_db 26.021 0.05] [Near $figures image_high_db -20.0 0.05]
} -result {ok ok ok ok}

test carrier {LO against each mode's own wanted sideband, referred 10 dB up} -body {
    list [Near $figures lo_high_mv 1.0 0.01] [Near $figures lo_low_mv 2.0 0.01] \
        [Near $figures lo_high_dbc -56.021 0.05] [Near $figures lo_low_dbc -42.041 0.05]
} -result {ok ok ok ok}

test current {power from the high-mode current and the change as a magnitude} -body {
    list [Near $figures power_mw 14.4 0.001] [Near $figures idd_change_pct 0.990 0.001]
} -result {ok ok}

# Worst of two, in both orders

test worst-high {the worse rejection is taken when high mode is the worse} -body {
    set other [iq::figures [Waveform {0.2 0.01 0.001} {0.08 0.0008 0.002}] 1.8]
    list [Near $other irr_high_db 26.021 0.05] [Near $other irr_db 26.021 0.05]
} -result {ok ok}

test change-order {the current change is the same magnitude in either order} -body {
    set other [iq::figures [Waveform {0.2 0.002 0.001} {0.08 0.004 0.002} {8.08e-3 8e-3}] 1.8]
    Near $other idd_change_pct 1.0 0.001
} -result ok

# The image sent out in place of the wanted sideband reads as negative rejection.
test swapped {swapped sidebands give negative rejection} -body {
    set other [iq::figures [Waveform {0.002 0.2 0.001} {0.004 0.08 0.002}] 1.8]
    list [Near $other irr_high_db -40.0 0.05] [Near $other irr_low_db -26.021 0.05]
} -result {ok ok}

# Bad input

test missing-column {a missing column fails} -body {
    iq::figures [dict remove [Waveform {0.2 0.002 0.001} {0.08 0.004 0.002}] vifq] 1.8
} -returnCodes error -result {iq_conversion.dat has no column vifq}

test garbled {a value that is not a number fails} -body {
    set data [Waveform {0.2 0.002 0.001} {0.08 0.004 0.002}]
    dict set data vrf [lreplace [dict get $data vrf] 300 300 nan?]
    iq::figures $data 1.8
} -returnCodes error -result {tone::phasor: value is not a finite number: "nan?"}

cleanupTests
