# Tests of scripts/iq_flatness.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts iq_flatness.tcl]

# A bench waveform from 195 to 305 ns: three IF tones of 20 mV on the I port and, at the output,
# for each tone {IF wanted image}, its wanted sideband and its image of the given amplitudes.
proc Waveform {tones} {
    set pi [expr {acos(-1.0)}]
    set data [dict create time {} vifi {} vrf {}]
    for {set n 0} {$n <= 4400} {incr n} {
        set t [expr {195e-9 + $n * 25e-12}]
        set if 0.0
        set rf [expr {0.003 * cos(2 * $pi * 1900e6 * $t + 0.4)}]
        foreach tone $tones {
            lassign $tone frequency wanted image
            set if [expr {$if + 0.02 * sin(2 * $pi * $frequency * $t)}]
            set rf [expr {$rf + $wanted * cos(2 * $pi * (1900e6 + $frequency) * $t + 0.9) \
                + $image * cos(2 * $pi * (1900e6 - $frequency) * $t - 1.3)}]
        }
        dict lappend data time $t
        dict lappend data vifi $if
        dict lappend data vrf $rf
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

# gains 20, 19 and 20.5 dB; rejections 40, 30 and 46 dB
set worst70 [iq_flatness::figures [Waveform {
    {50e6 0.2 0.002}
    {70e6 0.178250 0.00563677}
    {100e6 0.211851 0.00106177}
}]]

# gains 19, 20.5 and 20 dB; rejections 30, 46 and 40 dB
set worst50 [iq_flatness::figures [Waveform {
    {50e6 0.178250 0.00563677}
    {70e6 0.211851 0.00106177}
    {100e6 0.2 0.002}
}]]

test gains {single-sideband gain at each tone over the I port's IF} -body {
    list [Near $worst70 ssb_50_db 20.0 0.02] [Near $worst70 ssb_70_db 19.0 0.02] \
        [Near $worst70 ssb_100_db 20.5 0.02]
} -result {ok ok ok}

test rejections {wanted over image at each tone} -body {
    list [Near $worst70 irr_50_db 40.0 0.05] [Near $worst70 irr_70_db 30.0 0.05] \
        [Near $worst70 irr_100_db 46.0 0.05]
} -result {ok ok ok}

test worst-middle {the spread and the worst rejection when 70 MHz is the worst} -body {
    list [Near $worst70 flatness_db 1.5 0.03] [Near $worst70 irr_db 30.0 0.05]
} -result {ok ok}

test worst-first {the spread and the worst rejection when 50 MHz is the worst} -body {
    list [Near $worst50 flatness_db 1.5 0.03] [Near $worst50 irr_db 30.0 0.05]
} -result {ok ok}

test order {figures in the order the rows read them} -body {
    dict keys $worst70
} -result {ssb_50_db irr_50_db ssb_70_db irr_70_db ssb_100_db irr_100_db flatness_db irr_db}

test swapped {an image above the wanted sideband gives a negative rejection} -body {
    set figures [iq_flatness::figures [Waveform {
        {50e6 0.002 0.2}
        {70e6 0.2 0.002}
        {100e6 0.2 0.002}
    }]]
    list [Near $figures irr_50_db -40.0 0.05] [Near $figures irr_db -40.0 0.05]
} -result {ok ok}

test missing-column {a waveform without the I port's IF fails} -body {
    iq_flatness::figures [dict remove [Waveform {{50e6 0.2 0.002}}] vifi]
} -returnCodes error -result {iq_flatness.dat has no column vifi}

test short {a waveform that stops before the window ends fails} -body {
    set data [Waveform {{50e6 0.2 0.002}}]
    foreach column {time vifi vrf} {
        dict set data $column [lrange [dict get $data $column] 0 3000]
    }
    iq_flatness::figures $data
} -returnCodes error -match glob -result {*do not cover the window*}

test garbled {a value that is not a number fails} -body {
    set data [Waveform {{50e6 0.2 0.002}}]
    dict set data vrf [lreplace [dict get $data vrf] 300 300 nan?]
    iq_flatness::figures $data
} -returnCodes error -result {tone::phasor: value is not a finite number: "nan?"}

cleanupTests
