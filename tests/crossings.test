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

# Configurations and their seed rows

set root [file dirname $here]

test configuration-include {corners from an included file, benches and seed rows from the configuration} -setup {
    set saved [pwd]
    cd $root
} -body {
    set texts [crossings::configuration tests/cases/crossings_config.toml]
    set corners [crossings::all_names $texts corner]
    list [llength $texts] $corners [crossings::all_names $texts bench] [crossings::seed_rows $texts $corners]
} -cleanup {
    cd $saved
} -result {2 {ss_hot_lowrc ff_cold_highrc} {conversion s11} {{seeds_step conversion step_db 3 {ss_hot_lowrc ff_cold_highrc}} {seeds_cg_high conversion cg_high_db 3 ss_hot_lowrc}}}

test configuration-missing {an included file that is not there fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    crossings::configuration tests/cases/crossings_missing.toml
} -cleanup {
    cd $saved
} -returnCodes error -result {configuration tests/cases/crossings_absent.toml can't be read}

test configuration-loop {a configuration that includes itself fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    crossings::configuration tests/cases/crossings_loop.toml
} -cleanup {
    cd $saved
} -returnCodes error -match glob -result {*includes nest deeper than 8 files}

test configuration-absent {a configuration that is not there fails} -body {
    crossings::configuration [file join $cases crossings_absent.toml]
} -returnCodes error -match glob -result {configuration * can't be read}

set seedRow "\[\[spec\]\]\nname = \"seeds_step\"\nfigure = \"conversion.step_db\"\nsamples = 10\ncorners = \[\"ss_hot_lowrc\"\]\n"

test seed-rows-figure {a seed row whose figure names no bench fails} -body {
    crossings::seed_rows [list [string map {conversion.step_db step_db} $seedRow]] ss_hot_lowrc
} -returnCodes error -result {row seeds_step: figure is not BENCH.NAME}

test seed-rows-count {a seed row of one sample fails} -body {
    crossings::seed_rows [list [string map {"samples = 10" "samples = 1"} $seedRow]] ss_hot_lowrc
} -returnCodes error -result {row seeds_step: samples "1" is not a count of 2 or more}

test seed-rows-corner {a seed row at a corner the configuration lacks fails} -body {
    crossings::seed_rows [list $seedRow] ff_cold_highrc
} -returnCodes error -result {row seeds_step: unknown corner ss_hot_lowrc}

test seed-rows-no-corners {a seed row without its corners fails} -body {
    crossings::seed_rows [list [string map {"corners = \[\"ss_hot_lowrc\"\]" ""} $seedRow]] ss_hot_lowrc
} -returnCodes error -result {row seeds_step: seeds need their corners}

test seed-rows-garbled {a list of corners split over lines fails} -body {
    crossings::seed_rows [list [string map {"\[\"ss_hot_lowrc\"\]" "\[\n\"ss_hot_lowrc\"\]"} $seedRow]] ss_hot_lowrc
} -returnCodes error -match glob -result {not a string*}

# Seed figures

set rows {{seeds_step conversion step_db 3 {ss_hot_lowrc ff_cold_highrc}} {seeds_cg_high conversion cg_high_db 3 ss_hot_lowrc}}
set corners {ss_hot_lowrc ff_cold_highrc}
set expected {{ss_hot_lowrc.seeds step_db.lowest 6.4029} {ss_hot_lowrc.seeds step_db.lowest_seed 2} {ss_hot_lowrc.seeds step_db.highest 6.5305} {ss_hot_lowrc.seeds step_db.highest_seed 3} {ss_hot_lowrc.seeds cg_high_db.lowest 11.4013} {ss_hot_lowrc.seeds cg_high_db.lowest_seed 1} {ss_hot_lowrc.seeds cg_high_db.highest 12.8164} {ss_hot_lowrc.seeds cg_high_db.highest_seed 2} {ff_cold_highrc.seeds step_db.lowest 9.35} {ff_cold_highrc.seeds step_db.lowest_seed 3} {ff_cold_highrc.seeds step_db.highest 9.61} {ff_cold_highrc.seeds step_db.highest_seed 2}}

test seed-figures {lowest and highest with their seeds, at each corner} -body {
    crossings::seed_figures $rows [datasheet::read_values [file join $cases crossings_seeds.csv] $corners]
} -result $expected

test seed-figures-reversed {the same seeds listed in the other order give the same answer} -setup {
    set lines [split [string trim [Slurp [file join $cases crossings_seeds.csv]]] \n]
    set reversed [makeFile [join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n] crossings_reversed.csv]
} -body {
    crossings::seed_figures $rows [datasheet::read_values $reversed $corners]
} -cleanup {
    removeFile crossings_reversed.csv
} -result $expected

test seed-figures-short {a seed missing at one corner fails} -body {
    crossings::seed_figures $rows [datasheet::read_values [file join $cases crossings_seeds_short.csv] $corners]
} -returnCodes error -result {row seeds_step at ff_cold_highrc: seeds 1,2 where 1 to 3 were asked}

test seed-figures-extra {a seed beyond the row's count fails} -body {
    crossings::seed_figures [lreplace $rows 0 0 {seeds_step conversion step_db 2 {ss_hot_lowrc ff_cold_highrc}}] \
        [datasheet::read_values [file join $cases crossings_seeds.csv] $corners]
} -returnCodes error -result {row seeds_step at ss_hot_lowrc: seeds 1,2,3 where 1 to 2 were asked}

test seed-figures-no-row {a seed row with no figures fails} -body {
    crossings::seed_figures [linsert $rows end {seeds_power conversion power_mw 3 ss_hot_lowrc}] \
        [datasheet::read_values [file join $cases crossings_seeds.csv] $corners]
} -returnCodes error -result {no seed figures of row seeds_power}

test seed-figures-garbled {a seed value that is not a number fails} -body {
    crossings::seed_figures $rows [datasheet::read_values [file join $cases crossings_seeds_garbled.csv] $corners]
} -returnCodes error -match glob -result {*value "n/a" is not a finite number}

test run-same-bench {a bench in two configurations fails before any run} -setup {
    set saved [list [pwd] $crossings::configs $crossings::folder]
    cd $root
    set crossings::configs {tests/cases/crossings_config.toml tests/cases/crossings_config.toml}
    set crossings::folder [makeDirectory crossings_run]
    makeFile "" untouched [file join $crossings::folder]
} -body {
    list [catch {crossings::run nosignoff} message] $message [file exists [file join $crossings::folder untouched]]
} -cleanup {
    lassign $saved directory crossings::configs crossings::folder
    cd $directory
    removeDirectory crossings_run
} -result {1 {bench conversion is in two configurations, so the table can't tell them apart} 1}

test merge-seeds {a failed seed run marks its seed rows and leaves the nominal figures} -body {
    lassign [crossings::read_run [Slurp [file join $cases crossings_run_seeds.txt]]] values failed
    lassign [crossings::merge {} {} drawn $values $failed] labels rows
    set rows
} -result {{conversion step_db ss_hot_lowrc 6.4967} {conversion cg_high_db ss_hot_lowrc 12.257} {conversion step_db.lowest ff_cold_highrc.seeds 9.35} {conversion step_db.lowest_seed ff_cold_highrc.seeds 3} {conversion - ss_hot_lowrc.seeds FAIL}}

cleanupTests
