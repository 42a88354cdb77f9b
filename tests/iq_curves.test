# Tests of scripts/iq_curves.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts iq_curves.tcl]
set root [file join $here ..]
set cases [file join $here cases iq_curves]
set bench [curves::Slurp [file join $root bench iq_conversion.spice]]
set iq [curves::Slurp [file join $root spice upmix_iq.spice]]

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

# Output of the pair: wanted and image at the given IF, with the LO and its third harmonic's sidebands beside them
proc Output {start length ifFrequency wanted image} {
    lassign [Waveform $start $length [list \
        [list $wanted [expr {1900e6 + $ifFrequency}] 0.7] \
        [list $image [expr {1900e6 - $ifFrequency}] -2.1] \
        {0.003 1900e6 0.2} \
        [list 0.01 [expr {5700e6 - $ifFrequency}] 1.0]]] times vrf
    dict create time $times vrf $vrf
}

proc Deck {text ifFrequency error} {
    global iq
    iqcurves::deck $text $iq HEADER NETLIST $ifFrequency $error
}

# Windows

test iq-windows-50 {50 MHz keeps the windows of the conversion bench} -body {
    Nanoseconds [iqcurves::windows 50e6]
} -result {250 290 310 350}

test iq-windows-70 {70 MHz needs 100 ns} -body {
    Nanoseconds [iqcurves::windows 70e6]
} -result {190 290 310 410}

test iq-windows-whole {every window holds whole periods of the IF, the wanted sideband and the image} -body {
    set result {}
    foreach ifFrequency {50e6 60e6 70e6 80e6 90e6 100e6} {
        lassign [iqcurves::windows $ifFrequency] highStart highEnd lowStart lowEnd
        if {abs($highEnd - 290e-9) > 1e-15 || abs($lowStart - 310e-9) > 1e-15} {
            lappend result "$ifFrequency: windows moved"
        }
        foreach length [list [expr {$highEnd - $highStart}] [expr {$lowEnd - $lowStart}]] {
            if {$length < 40e-9 - 1e-15 || $length > 100e-9 + 1e-15} {
                lappend result "$ifFrequency: $length s"
            }
            foreach freq [list $ifFrequency [expr {1900e6 + $ifFrequency}] [expr {1900e6 - $ifFrequency}]] {
                set periods [expr {$length * $freq}]
                if {abs($periods - round($periods)) > 1e-6} {
                    lappend result "$ifFrequency: $periods periods of $freq"
                }
            }
        }
    }
    return $result
} -result {}

test iq-windows-too-long {a frequency that needs a window longer than 100 ns fails} -body {
    iqcurves::windows 73e6
} -returnCodes error -match glob -result {IF 73e6 Hz needs a window of *}

# Decks

test iq-delay {the Q LO delay for 0, 2 and 5 degrees} -body {
    lmap error {0 2 5} {format %.4f [iqcurves::delay_ps $error]}
} -result {131.5789 134.5029 138.8888}

test iq-deck-error {2 degrees delays both Q LO sources and neither I source} -body {
    set deck [Deck $bench 50e6 2]
    list [regexp -line -all {^vloq[pn] .* r=0 td=134\.5029p$} $deck] [regexp -all {131\.5789p} $deck] \
        [regexp -line -all {^vloi[pn] .* r=0$} $deck] [regexp -all {2\*pi\*50meg\*time} $deck]
} -result {2 0 2 4}

test iq-deck-frequency {IF sources, timing and cells of a 70 MHz deck} -body {
    set deck [Deck $bench 70e6 0]
    list [regexp -all {sin\(2\*pi\*70meg\*time\)} $deck] [regexp -all {cos\(2\*pi\*70meg\*time\)} $deck] \
        [regexp -all {50meg} $deck] [regexp -line -all {^tran 5p 410n 180n 10p$} $deck] \
        [regexp -line -all {^vloq[pn] .* td=131\.5789p$} $deck] \
        [regexp -line -all {^\.include (HEADER|NETLIST)$} $deck] [regexp -all {\.\./spice} $deck] \
        [regexp -line -all {^\.subckt upmix_iq } $deck] [regexp -line -all {^xdut .* upmix_iq$} $deck] \
        [regexp -line -all {^set num_threads=1$} $deck] [regexp -line -all {^wrdata irr_70mhz_0deg\.dat vrf$} $deck]
} -result {2 2 0 1 2 2 0 1 1 1 1}

test iq-deck-title {the deck's first line is its own title} -body {
    lindex [split [Deck $bench 60e6 3] \n] 0
} -result {* upmix_iq datasheet curve: image rejection at IF 60 MHz, LO quadrature error 3 degrees, high mode then low mode}

test iq-deck-no-q-source {a bench without the Q LO's negative source fails} -body {
    Deck [regsub -line {^vloqn .*$} $bench {}] 50e6 2
} -returnCodes error -match glob -result {bench/iq_conversion.spice has no line "vloqn loqen 0 pwl(*td=131.5789p"}

test iq-deck-q-delay-moved {a bench whose Q LO delay changed fails} -body {
    Deck [string map {td=131.5789p td=131.6p} $bench] 50e6 2
} -returnCodes error -match glob -result {bench/iq_conversion.spice has no line "vloqp *"}

test iq-deck-mode-moved {a bench whose MODE edge moved fails} -body {
    Deck [string map {295n 500n} $bench] 50e6 0
} -returnCodes error -match glob -result {bench/iq_conversion.spice has no line "vmode *"}

test iq-deck-tran-moved {a bench whose transient changed fails} -body {
    Deck [string map {{tran 5p 350n 240n 10p} {tran 5p 400n 240n 10p}} $bench] 50e6 0
} -returnCodes error -match glob -result {bench/iq_conversion.spice has no line "tran *"}

test iq-deck-if-moved {a bench with one IF source at another frequency fails} -body {
    Deck [regsub -line {^(bifqn .*)50meg} $bench {\160meg}] 70e6 0
} -returnCodes error -result {bench/iq_conversion.spice does not hold four IF sources at 50 MHz}

test iq-deck-no-include {a bench that does not include the pair fails} -body {
    Deck [string map {../spice/upmix_iq.spice upmix_iq.spice} $bench] 50e6 0
} -returnCodes error -result {the deck does not include ../spice/upmix_iq.spice exactly once}

test iq-deck-no-control {a bench without its control section fails} -body {
    Deck [string map {.control .contr} $bench] 50e6 0
} -returnCodes error -result {the deck has no .control line}

test iq-deck-no-pair {a top file without upmix_iq fails} -body {
    iqcurves::deck $bench "* nothing\n" HEADER NETLIST 50e6 0
} -returnCodes error -result {spice/upmix_iq.spice holds no whole subcircuit upmix_iq}

# Image rejection

test irr-known {wanted over image, 40 dB} -body {
    format %.4f [iqcurves::rejection [Output 250e-9 40e-9 50e6 0.05 0.0005] 50e6 250e-9 290e-9]
} -result 40.0000

test irr-factor-two {a factor of 2 in amplitude is 6.02 dB} -body {
    format %.4f [iqcurves::rejection [Output 310e-9 40e-9 50e6 0.04 0.02] 50e6 310e-9 350e-9]
} -result 6.0206

test irr-swapped {the same tones with wanted and image swapped} -body {
    format %.4f [iqcurves::rejection [Output 250e-9 40e-9 50e6 0.0005 0.05] 50e6 250e-9 290e-9]
} -result -40.0000

test irr-70 {a 100 ns window at 70 MHz} -body {
    format %.4f [iqcurves::rejection [Output 190e-9 100e-9 70e6 0.02 0.0002] 70e6 190e-9 290e-9]
} -result 40.0000

test irr-no-column {a waveform without vrf fails} -body {
    set data [Output 250e-9 40e-9 50e6 0.05 0.0005]
    iqcurves::rejection [dict create time [dict get $data time] vrfp [dict get $data vrf]] 50e6 250e-9 290e-9
} -returnCodes error -result {the waveform has no column vrf}

test irr-bad-window {a window of no whole period of the tones fails} -body {
    iqcurves::rejection [Output 250e-9 40e-9 50e6 0.05 0.0005] 70e6 250e-9 290e-9
} -returnCodes error -match glob -result {*not a whole number}

test irr-ideal {the pure phase error at 1 and 5 degrees} -body {
    lmap error {1 5} {format %.3f [iqcurves::ideal_rejection $error]}
} -result {41.183 27.198}

test irr-ideal-zero {no quadrature error leaves no image} -body {
    iqcurves::ideal_rejection 0
} -returnCodes error -result {a quadrature error of 0 degrees leaves no image}

# Netlist

test iq-netlist-words {extracted and schematic cells in the order asked} -body {
    iqcurves::netlist_words "* upmix_core, extracted by the project\n.subckt upmix_core GP GN\n* upmix_iqtank\n.subckt upmix_iqtank RFP RFN VDD VSS\n" \
        {upmix_core upmix_iqtank}
} -result {upmix_core extracted, upmix_iqtank schematic}

test iq-netlist-missing {a netlist without a cell fails} -body {
    iqcurves::netlist_words "* upmix_iqtank\n.subckt upmix_iqtank RFP RFN VDD VSS\n" {upmix_core upmix_iqtank}
} -returnCodes error -result {the netlist holds no upmix_core}

# Tables

test iq-table-read {the run's table, with its bench and design} -body {
    set table [iqcurves::read_curve [file join $cases run irr_error.txt] $iqcurves::errorColumns]
    list [dict get $table design] [llength [dict get $table rows]] [dict get [lindex [dict get $table rows] 1] irr_low_db]
} -result {{abc1234, tree clean} 3 41.253}

test iq-table-no-column {a table without irr_low_db fails} -body {
    iqcurves::read_curve [file join $cases irr_error_no_column.txt] $iqcurves::errorColumns
} -returnCodes error -match glob -result {*irr_error_no_column.txt has no column irr_low_db}

test iq-table-garbled {a table with nan fails} -body {
    iqcurves::read_curve [file join $cases irr_error_garbled.txt] $iqcurves::errorColumns
} -returnCodes error -match glob -result {*irr_error_garbled.txt line 5: irr_low_db is not a finite number: "nan"}

test iq-table-short-row {a row short of a field fails} -body {
    iqcurves::read_curve [file join $cases irr_error_short_row.txt] $iqcurves::errorColumns
} -returnCodes error -match glob -result {*line 5: 3 fields where the header names 4}

test iq-table-no-rows {a table of headings alone fails} -body {
    iqcurves::read_curve [file join $cases irr_error_no_rows.txt] $iqcurves::errorColumns
} -returnCodes error -match glob -result {*irr_error_no_rows.txt: no rows}

test iq-table-missing {a missing table fails} -body {
    iqcurves::read_curve [file join $cases nothing.txt] $iqcurves::errorColumns
} -returnCodes error -match glob -result {*nothing.txt: no such file}

test iq-rst {the datasheet table names the run and holds each point} -setup {
    close [file tempfile output .rst]
} -body {
    iqcurves::rst [file join $cases run] $output
    set text [curves::Slurp $output]
    list [regexp -all {run on the design of abc1234, tree clean\. Netlist: upmix_core extracted, upmix_iqtank schematic\.} $text] \
        [regexp -line -all {^1 deg +133\.0409 ps +41\.10 dB +41\.25 dB +41\.18 dB$} $text] \
        [regexp -line -all {^0 deg +131\.5789 ps +78\.18 dB +81\.16 dB +-$} $text] \
        [regexp -line -all {^70 MHz +82\.03 dB +84\.34 dB +190 to 290 ns +310 to 410 ns$} $text]
} -cleanup {
    file delete $output
} -result {1 1 1 1}

test iq-rst-mixed {tables of two runs fail} -setup {
    close [file tempfile output .rst]
} -body {
    iqcurves::rst [file join $cases mixed] $output
} -cleanup {
    file delete $output
} -returnCodes error -match glob -result {the two tables in * come from different runs}

cleanupTests
