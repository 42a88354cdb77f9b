# Tests of scripts/curves.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts curves.tcl]
set root [file join $here ..]
set conversion [curves::Slurp [file join $root bench conversion.spice]]
set s11 [curves::Slurp [file join $root bench s11.spice]]
set upmix [curves::Slurp [file join $root spice upmix.spice]]

proc Nanoseconds {times} {
    lmap time $times {format %g [expr {$time * 1e9}]}
}

# Each tone is {amplitude frequency phase}; samples every 5 ps from START for LENGTH.
proc Waveform {start length tones} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set count [expr {round($length / 5e-12)}]
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$start + $n * 5e-12}]
        set sum 0.0
        foreach tone $tones {
            lassign $tone amplitude freq phase
            set sum [expr {$sum + $amplitude * cos(2 * $pi * $freq * $time + $phase)}]
        }
        lappend times $time
        lappend values $sum
    }
    list $times $values
}

# Windows

test windows-50 {50 MHz keeps the windows of the sign-off deck} -body {
    Nanoseconds [curves::windows 50e6]
} -result {250 290 310 350}

test windows-60 {60 MHz needs 50 ns} -body {
    Nanoseconds [curves::windows 60e6]
} -result {240 290 310 360}

test windows-70 {70 MHz needs 100 ns} -body {
    Nanoseconds [curves::windows 70e6]
} -result {190 290 310 410}

test windows-whole {every window holds whole periods of the IF and RF tones} -body {
    set result {}
    foreach ifFrequency $curves::ifFrequencies {
        lassign [curves::windows $ifFrequency] highStart highEnd lowStart lowEnd
        foreach length [list [expr {$highEnd - $highStart}] [expr {$lowEnd - $lowStart}]] {
            foreach freq [list $ifFrequency [expr {1900e6 + $ifFrequency}]] {
                set periods [expr {$length * $freq}]
                if {abs($periods - round($periods)) > 1e-6} {
                    lappend result "$ifFrequency: $periods periods of $freq"
                }
            }
        }
    }
    return $result
} -result {}

test windows-too-long {a frequency that needs a window longer than 100 ns fails} -body {
    curves::windows 73e6
} -returnCodes error -match glob -result {IF 73e6 Hz needs a window of *}

# Gain

test gain-known {RF over IF in dB, an image tone beside the RF tone} -body {
    lassign [Waveform 440e-9 100e-9 {{0.01 70e6 0.3}}] times vif
    lassign [Waveform 440e-9 100e-9 {{0.05 1970e6 -1.1} {0.03 1830e6 0.4} {0.002 1900e6 0}}] times vrf
    set data [dict create time $times vif $vif vrf $vrf]
    format %.4f [curves::Gain $data 70e6 440e-9 540e-9]
} -result 13.9794

test gain-loss {a loss gives a negative gain} -body {
    lassign [Waveform 500e-9 40e-9 {{0.04 50e6 0}}] times vif
    lassign [Waveform 500e-9 40e-9 {{0.01 1950e6 0}}] times vrf
    format %.4f [curves::Gain [dict create time $times vif $vif vrf $vrf] 50e6 500e-9 540e-9]
} -result -12.0412

test gain-bad-window {a window of no whole IF period fails} -body {
    lassign [Waveform 500e-9 40e-9 {{0.04 50e6 0}}] times vif
    curves::Gain [dict create time $times vif $vif vrf $vif] 70e6 500e-9 540e-9
} -returnCodes error -match glob -result {*not a whole number}

# Decks

test deck-conversion {IF sources, timing and cells of a 70 MHz deck} -body {
    set deck [curves::conversion_deck $conversion $upmix HEADER NETLIST 70e6]
    list [regexp -all {sin\(2\*pi\*70meg\*time\)} $deck] [regexp -all {50meg} $deck] \
        [regexp -line -all {^tran 5p 410n 180n 10p$} $deck] \
        [regexp -line -all {^\.include (HEADER|NETLIST)$} $deck] \
        [regexp -all {\.\./spice} $deck] [regexp -line -all {^xcore GP GN MODE } $deck] \
        [regexp -line -all {^wrdata conversion_70\.dat vif vrf$} $deck]
} -result {2 0 1 2 0 1 1}

test deck-mode-moved {a sign-off deck whose MODE edge moved fails} -body {
    curves::conversion_deck [string map {295n 500n} $conversion] $upmix HEADER NETLIST 70e6
} -returnCodes error -match glob -result {bench/conversion.spice has no line *}

test deck-no-include {a deck that does not include the top cell fails} -body {
    curves::conversion_deck [string map {../spice/upmix.spice upmix.spice} $conversion] $upmix HEADER NETLIST 50e6
} -returnCodes error -result {the deck does not include ../spice/upmix.spice exactly once}

test deck-s11 {both modes swept from 10 to 300 MHz} -body {
    set deck [curves::s11_deck $s11 $upmix HEADER NETLIST]
    list [regexp -line -all {^ac lin 146 10meg 300meg$} $deck] [regexp -line -all {^alter vmode dc = 0$} $deck] \
        [regexp -line -all {^wrdata s11_(high|low)\.dat s11$} $deck] [regexp -all {echo} $deck]
} -result {2 1 2 0}

test deck-no-top {a top file without the subcircuit upmix fails} -body {
    curves::s11_deck $s11 "* nothing\n" HEADER NETLIST
} -returnCodes error -result {spice/upmix.spice holds no whole subcircuit upmix}

# Netlist

test netlist-extracted {an extracted core} -body {
    curves::netlist_words "* The cells of bench curves\n* upmix_core, extracted by Magic\n.subckt upmix_core GP GN\n"
} -result {extracted core}

test netlist-merged {the merged extraction, which signoff marks as the project's} -body {
    curves::netlist_words "* The cells of bench curves\n* upmix_core, extracted by the project\n* upmix_core\n.subckt upmix_core GP GN\n"
} -result {extracted core}

test netlist-schematic {a schematic core} -body {
    curves::netlist_words "* upmix_core\n.subckt upmix_core GP GN\n"
} -result schematic

test netlist-none {a netlist without the core fails} -body {
    curves::netlist_words "* upmix_tank\n.subckt upmix_tank RFP RFN\n"
} -returnCodes error -result {the netlist holds no upmix_core}

cleanupTests
