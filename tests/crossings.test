# Tests of scripts/crossings.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases]

proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Column LABEL of the record's rows, as {bench figure corner value ...}
proc Column {labels rows label} {
    set column [lsearch -exact $labels $label]
    set result {}
    foreach row $rows {
        lassign $row bench name corner cells
        lappend result "$bench $name $corner" [lindex $cells $column]
    }
    return $result
}

set tail "Not a sign-off. Schematic of upmix_ifamp, upmix_bias; runs in build/signoff/x/spec"

# Output of signoff sim

test parse-good {figures and netlist of a good run} -body {
    crossings::parse s11 ff_hot_lv "s11 ff_hot_lv: s11_high_db=-23.556, s11_low_db=-23.552\n$tail" 0
} -result {ok {s11_high_db -23.556 s11_low_db -23.552} {Schematic of upmix_ifamp, upmix_bias}}

test parse-status {a run that exits non-zero fails even with figures} -body {
    lindex [crossings::parse s11 ff_hot_lv "s11 ff_hot_lv: s11_high_db=-23.556\n$tail" 1] 0
} -result fail

test parse-error {an ngspice error fails} -body {
    lrange [crossings::parse conversion ff_hot_lv \
        "conversion ff_hot_lv: ngspice: Error: unknown subckt\n$tail" 1] 0 1
} -result {fail {exit status 1: conversion ff_hot_lv: ngspice: Error: unknown subckt}}

test parse-silent {a run that prints no figure fails although it exits 0} -body {
    lindex [crossings::parse startup ff_hot_lv \
        "startup ff_hot_lv: no line 'name = number' was printed\n$tail" 0] 0
} -result fail

test parse-garbled {a figure that is not a number fails} -body {
    lindex [crossings::parse margins ff_hot_lv "margins ff_hot_lv: m1_margin_mv=none, sp_v=0.185\n$tail" 0] 0
} -result fail

test parse-nan {a figure of nan fails} -body {
    lindex [crossings::parse margins ff_hot_lv "margins ff_hot_lv: m1_margin_mv=nan\n$tail" 0] 0
} -result fail

test parse-other-corner {a figure line of another corner is not taken} -body {
    lindex [crossings::parse s11 ff_hot_lv "s11 ss_cold_hv: s11_high_db=-34.76\n$tail" 0] 0
} -result fail

test parse-empty {no output at all fails} -body {
    lindex [crossings::parse s11 ff_hot_lv "" 0] 0
} -result fail

# Configuration

test names-order {corners and benches in file order} -body {
    set text "\[\[corner\]\]\nname = \"b\"\nprocess = \"ss\"\n\[\[bench\]\]\nname = \"s11\"\n\[\[corner\]\]\nname = \"a\"\n"
    list [crossings::names $text corner] [crossings::names $text bench]
} -result {{b a} s11}

# Run table

test read-run {values and failed runs} -body {
    lassign [crossings::read_run [Slurp [file join $cases crossings_run.txt]]] values failed
    list [dict get $values {s11 s11_high_db ff_hot_lv}] [dict size $values] $failed
} -result {-23.556 5 {{margins ff_hot_lv}}}

test read-run-garbled {a row without its value fails} -body {
    crossings::read_run [Slurp [file join $cases crossings_run_garbled.txt]]
} -returnCodes error -match glob -result {unparsed line*}

test read-run-nan {a value of nan fails} -body {
    crossings::read_run [Slurp [file join $cases crossings_run_nan.txt]]
} -returnCodes error -match glob -result {unparsed line*}

test read-run-empty {a table with no row fails} -body {
    crossings::read_run "# 1234567, tree clean\n"
} -returnCodes error -result {the run table holds no row}

# Record

test merge-new-column {a new column, a failed run and a new figure} -body {
    lassign [crossings::read_record [Slurp [file join $cases crossings_record.rst]]] labels rows
    lassign [crossings::read_run [Slurp [file join $cases crossings_run.txt]]] values failed
    lassign [crossings::merge $labels $rows step $values $failed] labels rows
    list $labels [Column $labels $rows before] [Column $labels $rows step]
} -result {{before step} {{s11 s11_high_db ss_cold_hv} -30.1 {s11 s11_high_db ff_hot_lv} -20.2 {margins m3_margin_mv ss_cold_hv} 90.0 {margins m3_margin_mv ff_hot_lv} 47.3 {s11 s11_low_db ss_cold_hv} absent {s11 s11_low_db ff_hot_lv} absent} {{s11 s11_high_db ss_cold_hv} -34.76 {s11 s11_high_db ff_hot_lv} -23.556 {margins m3_margin_mv ss_cold_hv} 92.5 {margins m3_margin_mv ff_hot_lv} FAIL {s11 s11_low_db ss_cold_hv} -34.77 {s11 s11_low_db ff_hot_lv} -23.552}}

test merge-replace {a column of the same label is replaced, not added} -body {
    lassign [crossings::read_record [Slurp [file join $cases crossings_record.rst]]] labels rows
    set values [dict create {s11 s11_high_db ss_cold_hv} -31.0 {s11 s11_high_db ff_hot_lv} -21.0 \
        {margins m3_margin_mv ss_cold_hv} 80.0 {margins m3_margin_mv ff_hot_lv} 40.0]
    lassign [crossings::merge $labels $rows before $values {}] labels rows
    list $labels [Column $labels $rows before]
} -result {before {{s11 s11_high_db ss_cold_hv} -31.0 {s11 s11_high_db ff_hot_lv} -21.0 {margins m3_margin_mv ss_cold_hv} 80.0 {margins m3_margin_mv ff_hot_lv} 40.0}}

test record-file {the table is rewritten between its markers and the text around it is kept} -setup {
    set folder [makeDirectory crossings_record]
    file copy -force [file join $cases crossings_run.txt] [file join $folder table.txt]
    file copy -force [file join $cases crossings_record.rst] [file join $folder record.rst]
    set saved [list $crossings::folder $crossings::record]
    set crossings::folder $folder
    set crossings::record [file join $folder record.rst]
} -body {
    crossings::record step
    set text [Slurp [file join $folder record.rst]]
    lassign [crossings::read_record $text] labels rows
    list [string match "Crossings*Text above the table.*" $text] \
        [string match "*Text below the table.\n" $text] $labels [llength $rows] \
        [regexp {\nmargins +m3_margin_mv +ff_hot_lv +47\.3 +FAIL\n} $text]
} -cleanup {
    lassign $saved crossings::folder crossings::record
    removeDirectory crossings_record
} -result {1 1 {before step} 6 1}

test record-no-markers {a record without its markers fails} -setup {
    set folder [makeDirectory crossings_record]
    file copy -force [file join $cases crossings_run.txt] [file join $folder table.txt]
    makeFile "Crossings\n=========\n" record.rst $folder
    set saved [list $crossings::folder $crossings::record]
    set crossings::folder $folder
    set crossings::record [file join $folder record.rst]
} -body {
    crossings::record step
} -cleanup {
    lassign $saved crossings::folder crossings::record
    removeDirectory crossings_record
} -returnCodes error -match glob -result {*no written table*}

test record-label {a label of two words fails} -body {
    crossings::record "after merge"
} -returnCodes error -match glob -result {a column label is one word*}

cleanupTests
