# Tests of scripts/lo2.tcl and scripts/lodiv_sensitivity.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lodiv_sensitivity.tcl]
set root [file join $here ..]
set cases [file join $here cases lodiv_sensitivity]
set scratch [file join $root build lodiv-sensitivity-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# The pwl points of a source line, in seconds and volts
proc Points {line} {
    regexp {pwl\(([^)]*)\)} $line -> values
    lmap value $values {expr {[regexp {^(.*)p$} $value -> number] ? $number * 1e-12 : $value}}
}

proc Range {count} {
    lsearch -all [lrepeat $count x] x
}

proc Near {a b tolerance} {
    foreach x $a y $b {
        if {$x eq "" || $y eq "" || abs($x - $y) > $tolerance} {
            return 0
        }
    }
    return 1
}

# A run folder with the two corners' tables copied from tests/cases
proc Run {name args} {
    set folder [file join $::scratch $name]
    foreach {corner file} $args {
        file mkdir [file join $folder spec lodiv_sensitivity $corner]
        file copy -force [file join $::cases $file] [file join $folder spec lodiv_sensitivity $corner sensitivity.txt]
    }
    return $folder
}

# LO2 sources

test lo2-nominal {50 percent at 3800 MHz gives the points of bench/iqdiv_conversion.spice} -body {
    lassign [lo2::sources 0.8 3.8e9 50e-12 0.5] p n
    list [Near [Points $p] {0 0 25e-12 0.4 106.579e-12 0.4 156.579e-12 -0.4 238.158e-12 -0.4 263.158e-12 0} 1e-15] \
        [Near [Points $n] {0 0 25e-12 -0.4 106.579e-12 -0.4 156.579e-12 0.4 238.158e-12 0.4 263.158e-12 0} 1e-15]
} -result {1 1}

test lo2-duty {49 percent moves the falling crossing to 0.49 of the period and keeps the rising one} -body {
    lassign [lo2::sources 0.8 3.8e9 50e-12 0.49] p
    set points [Points $p]
    list [format %.4f [expr {([lindex $points 4] + [lindex $points 6]) / 2 * 1e12}]] \
        [format %.4f [expr {[lindex $points 10] * 1e12}]] [lindex $points 3] [lindex $points 7]
} -result {128.9474 263.1579 0.4 -0.4}

test lo2-amplitude {the amplitude is peak-to-peak, so each level is half of it, and LO2N is negated} -body {
    lassign [lo2::sources 0.1 1e9 50e-12 0.5] p n
    list [lindex [Points $p] 3] [lindex [Points $n] 3]
} -result {0.05 -0.05}

test lo2-edge-too-long {an edge longer than a half period is refused} -body {
    lo2::sources 0.8 12e9 50e-12 0.5
} -returnCodes error -match glob -result {*does not fit*}

test lo2-bad-number {a drive that is not a positive number is refused} -body {
    lo2::sources nan 3.8e9 50e-12 0.5
} -returnCodes error -result {lo2::sources: amplitude "nan" is not a positive number}

test lo2-replace {both LO2 lines are replaced and the rest kept} -body {
    lo2::replace "a\nvlo2p x\nb\nvlo2n y" {P N}
} -result "a\nP\nb\nN"

test lo2-replace-missing {a deck without LO2 lines is refused} -body {
    lo2::replace "a\nvlo2p x" {P N}
} -returnCodes error -result {the deck has no vlo2p and vlo2n lines}

# Lock

# A locked divide-by-two puts every I crossing at one place of the LO2 period.
test drift-locked {I crossings every two LO2 periods drift by nothing} -body {
    set lo2 [lmap k [Range 40] {expr {$k * 1e-9}}]
    set i [lmap k [Range 20] {expr {0.3e-9 + 2 * $k * 1e-9}}]
    format %.6f [sensitivity::drift $lo2 $i 0 40e-9]
} -result 0.000000

# Running free 1 percent slow, I slips 0.02 LO2 period a cycle: 16 cycles in the window spread it
# over 0.3 period, so the largest distance from the mean is 0.15.
test drift-free {I running 1 percent slow drifts by 0.15 period} -body {
    set lo2 [lmap k [Range 40] {expr {$k * 1e-9}}]
    set i [lmap k [Range 20] {expr {0.3e-9 + 2.02 * $k * 1e-9}}]
    format %.3f [sensitivity::drift $lo2 $i 0 32.5e-9]
} -result 0.150

test drift-wrap {crossings just before and just after an LO2 edge are close} -body {
    set lo2 [lmap k [Range 40] {expr {$k * 1e-9}}]
    set i {}
    foreach k {0 1 2 3 4 5} offset {-0.02 0.02 -0.02 0.02 -0.02 0.02} {
        lappend i [expr {(2 * ($k + 1) + $offset) * 1e-9}]
    }
    format %.3f [sensitivity::drift $lo2 $i 0 20e-9]
} -result 0.020

test drift-too-few {one I crossing in the window leaves the drift undefined} -body {
    sensitivity::drift {0 1e-9 2e-9 3e-9} {1.5e-9 5e-9} 0 3e-9
} -result {}

# Verdict

test judge-divides {exact counts, I leading and locked divide} -body {
    sensitivity::judge {lo2_cycles 32 i_cycles 16 q_cycles 16 ratio 2.0 i_leads 1 q_lag_deg 90.1} 0.01
} -result {1 divides}

test judge-edge {a count one short at the window's end still divides} -body {
    lindex [sensitivity::judge {lo2_cycles 32 i_cycles 16 q_cycles 15 ratio 2.0 i_leads 1 q_lag_deg 90} 0.04] 0
} -result 1

test judge-ratio {LO2 over I near 1 does not divide, in either direction of the error} -body {
    list [lindex [sensitivity::judge {lo2_cycles 32 i_cycles 30 q_cycles 30 ratio 1.067 i_leads 1 q_lag_deg 90} 0.0] 0] \
        [lindex [sensitivity::judge {lo2_cycles 32 i_cycles 11 q_cycles 11 ratio 2.909 i_leads 1 q_lag_deg 90} 0.0] 0]
} -result {0 0}

test judge-no-crossing {no I crossing is no division} -body {
    sensitivity::judge {lo2_cycles 32 i_cycles 0 q_cycles 0 ratio 0.0 i_leads 0 q_lag_deg -1} {}
} -result {0 {LO2 over I is 0.000}}

test judge-order {Q leading I is no division} -body {
    sensitivity::judge {lo2_cycles 32 i_cycles 16 q_cycles 16 ratio 2.0 i_leads 0 q_lag_deg 270} 0.0
} -result {0 {Q lags I by 270.0 degrees}}

test judge-drift {a divider running free near half of LO2 does not divide} -body {
    sensitivity::judge {lo2_cycles 32 i_cycles 16 q_cycles 16 ratio 2.0 i_leads 1 q_lag_deg 90} 0.3
} -result {0 {I drifts 0.300 LO2 periods against LO2}}

# Search

proc Threshold {threshold drive} {
    lappend ::tried $drive
    expr {$drive >= $threshold}
}

test search-threshold {eight steps from 0.02 to 1.6 V bracket 0.3 V within 1.8 percent} -body {
    set ::tried {}
    lassign [sensitivity::search {Threshold 0.3} 0.02 1.6 8] least bracket runs note
    list [expr {$least >= 0.3 && $bracket < 0.3 && $least / $bracket < 1.018}] $runs [llength $::tried] $note
} -result {1 10 10 {}}

test search-none {a divider that fails at the highest drive is reported after one run} -body {
    sensitivity::search {Threshold 2.0} 0.02 1.6 8
} -result {{} 1.6 1 {no division at the highest drive}}

test search-lowest {a divider that divides at the lowest drive is reported as at most that} -body {
    sensitivity::search {Threshold 0.01} 0.02 1.6 8
} -result {0.02 {} 2 {divides at the lowest drive}}

# Decks

test circuit-includes {the cell includes become the run's header and netlist, once} -body {
    set text [decks::circuit [curves::Slurp [file join $root bench lodiv_sensitivity.spice]] "" HEADER NETLIST ""]
    list [regexp -all -line {^\.include} $text] [regexp -line {^\.include HEADER$} $text] \
        [regexp -line {^\.include NETLIST$} $text] [regexp -line {^xdut .* upmix_iqdivcore$} $text]
} -result {2 1 1 1}

test deck-window {at 2 GHz the transient ends after 128 LO2 periods and saves from the 95th} -body {
    set circuit [decks::circuit [curves::Slurp [file join $root bench lodiv_sensitivity.spice]] "" HEADER NETLIST ""]
    regexp -inline -line {^tran .*$} [sensitivity::deck $circuit point 2e9 0.5]
} -result {{tran 10.0000p 64000.0000p 47500.0000p 20.0000p}}

test deck-drive {the deck drives the point's amplitude} -body {
    set circuit [decks::circuit [curves::Slurp [file join $root bench lodiv_sensitivity.spice]] "" HEADER NETLIST ""]
    regexp -inline -line {^vlo2p .*$} [sensitivity::deck $circuit point 2e9 0.5]
} -result {{vlo2p lo2ep 0 pwl(0 0 25.0000p 0.25 225.0000p 0.25 275.0000p -0.25 475.0000p -0.25 500.0000p 0) r=0}}

test circuit-no-control {a bench without .control is refused} -body {
    decks::circuit "* title\nv1 a 0 1\n.end" "" HEADER NETLIST ""
} -returnCodes error -result {the deck has no .control line}

test circuit-no-cell {a deck of leaf cells that includes none is refused} -body {
    decks::circuit "* title\nv1 a 0 1\n.control\n.endc\n.end" "" HEADER NETLIST ""
} -returnCodes error -result {the deck includes no cell}

# Record

test record-table {both corners go into the record and the plot's table} -body {
    set folder [Run good tt tt.txt ss_cold ss_cold.txt]
    sensitivity::record $folder [file join $folder record.rst] [file join $folder plot.txt] {tt ss_cold}
    set text [curves::Slurp [file join $folder record.rst]]
    list [lsearch -inline [split $text \n] "1 GHz *"] [lsearch -inline [split $text \n] "6 GHz *"] \
        [lrange [split [curves::Slurp [file join $folder plot.txt]] \n] 2 5]
} -result {{1 GHz       0.337 V                   0.279 V} {6 GHz       0.205 V                   none up to 1.60 V} {{# frequency_ghz tt ss_cold} {1 0.3370 0.2792} {3.5 0.2393 0.1789} {6 0.2051 NaN}}}

test record-note {a frequency that never divides is written out} -body {
    set folder [Run note tt tt.txt ss_cold ss_cold.txt]
    sensitivity::record $folder [file join $folder record.rst] [file join $folder plot.txt] {tt ss_cold}
    regexp -inline -line {^At ss_cold .*$} [curves::Slurp [file join $folder record.rst]]
} -result {{At ss_cold the divider does not divide at 6 GHz with the highest drive tried.}}

test record-mixed {tables of different settings are refused} -body {
    set folder [Run mixed tt tt.txt ss_cold other_steps.txt]
    sensitivity::record $folder [file join $folder record.rst] [file join $folder plot.txt] {tt ss_cold}
} -returnCodes error -result {the tables of tt and ss_cold come from different runs or settings}

test record-missing {a missing corner's table fails} -body {
    set folder [Run missing tt tt.txt]
    sensitivity::record $folder [file join $folder record.rst] [file join $folder plot.txt] {tt ss_cold}
} -returnCodes error -match glob -result {*ss_cold/sensitivity.txt: no such file}

test read-garbled {a short row fails} -body {
    sensitivity::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*line 6: 4 fields where the header names 5}

test read-nan {a drive that is not a number fails} -body {
    sensitivity::read_table [file join $cases nan.txt]
} -returnCodes error -match glob -result {*line 5: drive is not a finite number: "nan"}

test read-no-heading {a table that does not name its run fails} -body {
    sensitivity::read_table [file join $cases no_heading.txt]
} -returnCodes error -match glob -result {*does not name its design of}

file delete -force $scratch
cleanupTests
