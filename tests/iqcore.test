# Tests of scripts/iqcore.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts iqcore.tcl]
source $script
set cases [file join $here cases]

# Waveforms on the bench's grid, 10 ps from 240 to 290 ns
# Each RF tone is {amplitude frequency phase}; the I port's IF is a sine of amplitude ifPeak.
proc Waveform {ifPeak tones} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set vifi {}
    set vrf {}
    for {set n 0} {$n <= 5000} {incr n} {
        set time [expr {240e-9 + $n * 10e-12}]
        lappend times $time
        lappend vifi [expr {$ifPeak * sin(2 * $pi * 50e6 * $time)}]
        set sum 0.0
        foreach tone $tones {
            lassign $tone amplitude frequency phase
            set sum [expr {$sum + $amplitude * cos(2 * $pi * $frequency * $time + $phase)}]
        }
        lappend vrf $sum
    }
    return [dict create time $times vifi $vifi vrf $vrf]
}

proc Near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# wanted 100 mV, image 1 mV, LO 20 mV at the output; 29.4 mV of IF
set wanted {0.1 1950e6 0.3}
set image {0.001 1850e6 -1.1}
set carrier {0.02 1900e6 0.0}
set data [Waveform 0.0294 [list $wanted $image $carrier]]

# Runs the post script in FOLDER, as signoff would
proc Post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    file delete -force $folder
    return [list $code $output]
}

# Writes TEXT as iqcore.dat into a new folder and runs the post script there
proc RunPost {name text} {
    set folder [file join [temporaryDirectory] iqcore_$name]
    file mkdir $folder
    set channel [open [file join $folder iqcore.dat] w]
    puts -nonewline $channel $text
    close $channel
    return [Post $folder]
}

proc Table {data} {
    set lines [list "time vifi vifq vrf idd"]
    foreach time [dict get $data time] vifi [dict get $data vifi] vrf [dict get $data vrf] {
        lappend lines [format "%.9e %.9e 0 %.9e 0.002" $time $vifi $vrf]
    }
    return "[join $lines \n]\n"
}

# Known answers

test iqcore-irr {wanted 40 dB over the image} -body {
    Near [dict get [iqcore::figures $data] irr_high_db] 40.0 0.01
} -result 1

test iqcore-ssb {wanted sideband over the I port's IF} -body {
    Near [dict get [iqcore::figures $data] ssb_high_db] [expr {20 * log10(0.1 / 0.0294)}] 0.01
} -result 1

test iqcore-swapped {the image above the wanted sideband gives a negative rejection} -body {
    set swapped [Waveform 0.0294 [list {0.001 1950e6 0.3} {0.1 1850e6 -1.1} $carrier]]
    Near [dict get [iqcore::figures $swapped] irr_high_db] -40.0 0.01
} -result 1

test iqcore-order {figures are printed in the bench's order} -body {
    dict keys [iqcore::figures $data]
} -result {irr_high_db ssb_high_db}

test iqcore-post {the post script prints both figures from iqcore.dat} -body {
    lassign [RunPost good [Table $data]] code output
    list $code [regexp -line {^irr_high_db = 40\.00\d\d$} $output] [regexp -line {^ssb_high_db = 10\.6\d+$} $output]
} -result {0 1 1}

# Bad inputs

test iqcore-no-column {a waveform without the I port's IF fails} -body {
    iqcore::figures [dict remove $data vifi]
} -returnCodes error -result {iqcore.dat has no column vifi}

test iqcore-short {a waveform that stops before the window ends fails} -body {
    set times [dict get $data time]
    set cut [expr {[llength $times] / 2}]
    iqcore::figures [dict create time [lrange $times 0 $cut] vifi [lrange [dict get $data vifi] 0 $cut] \
        vrf [lrange [dict get $data vrf] 0 $cut]]
} -returnCodes error -match glob -result {*do not cover the window*}

test iqcore-garbled {the post script fails on a garbled table} -body {
    set channel [open [file join $cases table_garbled.txt] r]
    set text [read $channel]
    close $channel
    lassign [RunPost garbled $text] code output
    list $code [string match "iqcore: *" $output]
} -result {1 1}

test iqcore-missing {the post script fails without iqcore.dat} -body {
    set folder [file join [temporaryDirectory] iqcore_missing]
    file mkdir $folder
    lassign [Post $folder] code output
    list $code [string match "iqcore: *no such file*" $output]
} -result {1 1}

cleanupTests
