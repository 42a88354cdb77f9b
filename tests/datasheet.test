# Tests of scripts/datasheet.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts datasheet.tcl]
source $script
set cases [file join $here cases datasheet]
set upmixLimits [list [file join $cases limits_upmix.toml]]
set coreLimits [list [file join $cases limits_core.toml]]
set cornerNames {tt ss_hot}

proc Generate {{upmix upmix} {core core}} {
    global cases upmixLimits coreLimits
    datasheet::generate "test run" [file join $cases $upmix] [file join $cases $core] \
        $upmixLimits $coreLimits
}

# The cells of a row's line in the generated text, split at two or more blanks
proc Cells {text name} {
    foreach line [split $text \n] {
        if {[string match "$name *" $line]} {
            return [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    error "no line of row $name"
}

# Limits

test limits-read {corners and rows of a limits file} -body {
    lassign [datasheet::read_limits $upmixLimits] corners rows
    set row [lindex $rows 3]
    list $corners [llength $rows] [dict get $row name] [dict get $row max] [dict get $row corners]
} -result {{{tt tt} {ss_hot ss}} 6 power 12 tt}

test limits-garbled {a limit that is not a number fails} -body {
    datasheet::read_limits [list [file join $cases limits_garbled.toml]]
} -returnCodes error -match glob -result {*unparsed value "five"}

test limits-missing {a missing limits file fails} -body {
    datasheet::read_limits [list [file join $cases nolimits.toml]]
} -returnCodes error -match glob -result {*nolimits.toml: no such file}

test row-corners-samples {a row with samples is run at the typical corner alone} -body {
    lassign [datasheet::read_limits $upmixLimits] corners rows
    list [datasheet::row_corners [lindex $rows 2] $corners] [datasheet::row_corners [lindex $rows 0] $corners]
} -result {tt {tt ss_hot}}

test limit-text {limits in words} -body {
    lassign [datasheet::read_limits $upmixLimits] corners rows
    lmap row $rows {datasheet::limit_text $row}
} -result {{at least 5 dB} {6 to 10 dB} {6 to 10 dB} {at most 12 mW} {at least -5 dBm} {at least 45 deg (stretch)}}

# values.csv

test values-good {figures by row, several at one corner for the samples} -body {
    set values [datasheet::read_values [file join $cases upmix spec values.csv] $cornerNames]
    list [dict get $values cg_high] [llength [dict get $values gain_step_mismatch]]
} -result {{{tt tt 14.5 dB} {ss_hot ss_hot 13.0 dB}} 3}

test values-garbled {a line with the wrong separators fails} -body {
    datasheet::read_values [file join $cases values_garbled.csv] $cornerNames
} -returnCodes error -match glob -result {*line 5: 3 fields where the header names 5}

test values-short {a short line fails} -body {
    datasheet::read_values [file join $cases values_short.csv] $cornerNames
} -returnCodes error -match glob -result {*line 9: 3 fields where the header names 5}

test values-nan {a value of nan fails} -body {
    datasheet::read_values [file join $cases values_nan.csv] $cornerNames
} -returnCodes error -match glob -result {*line 3: value "nan" is not a finite number}

test values-text {a value with its unit in it fails} -body {
    datasheet::read_values [file join $cases values_text.csv] $cornerNames
} -returnCodes error -match glob -result {*line 3: value "13.0 dB" is not a finite number}

test values-no-header {a file without its header fails} -body {
    datasheet::read_values [file join $cases values_no_header.csv] $cornerNames
} -returnCodes error -match glob -result {*the first line is not the header row,where,value,unit,netlist}

test values-corner {a figure at an unknown corner fails} -body {
    datasheet::read_values [file join $cases values_corner.csv] $cornerNames
} -returnCodes error -match glob -result {*line 9: unknown corner "ff_hot"}

test values-missing {a run without values.csv fails} -body {
    Generate no_values
} -returnCodes error -match glob -result {*no_values/spec/values.csv: no such file}

test folder-missing {a missing run folder fails} -body {
    Generate nofolder
} -returnCodes error -match glob -result {*nofolder: no such folder}

# Sources

test source-extracted {an extracted core is named so, whatever the netlist column says} -body {
    datasheet::source_of [file join $cases upmix]
} -result {extracted layout}

test source-merged {the merged extraction, which signoff marks as the project's} -body {
    list [datasheet::source_of [file join $cases merged]] [netlists::sources [file join $cases merged]] \
        [datasheet::Netlists [file join $cases merged]]
} -result {{extracted layout} {upmix_core upmix_tank upmix_core} {upmix_core extracted by Magic with each device's fingers merged (capacitance only) and the schematic of upmix_tank}}

test source-unknown {a netlist whose first line names no extraction fails} -body {
    netlists::sources [file join $cases unknown]
} -returnCodes error -match glob -result {*can't tell how it was made from its first line "\* upmix_core"}

test source-schematic {a schematic core} -body {
    datasheet::source_of [file join $cases schematic]
} -result schematic

test source-none {a run without a netlist of the core fails} -body {
    datasheet::source_of [file join $cases nofolder]
} -returnCodes error -match glob -result {*no netlist of upmix_core}

# Ranges

test range-orders {lowest to highest with the count, in either order} -body {
    list [datasheet::range_text {8.1 7.9 8.0}] [datasheet::range_text {7.9 8.1 8.0}] \
        [datasheet::range_text {-20.5 -31.9}]
} -result {{7.9 to 8.1 (3)} {7.9 to 8.1 (3)} {-31.9 to -20.5 (2)}}

test range-single {one figure stands alone} -body {
    datasheet::range_text {14.6461}
} -result 14.65

# Tables

test table-high-gain {the high-mode gain at each corner, from the extracted core} -body {
    Cells [lindex [Generate] 0] cg_high
} -result {cg_high {conversion gain} {at least 5 dB} 14.5 13 {extracted layout}}

test table-low-gain {low-mode gain is cg_high less gain_step at the same corner} -body {
    Cells [lindex [Generate] 0] computed
} -result {computed {conversion gain, cg_high less gain_step} none 6.25 4.5 {extracted layout}}

test table-schematic {every transistor row of a schematic run says so} -body {
    Cells [lindex [Generate schematic] 0] gain_step
} -result {gain_step {gain step} {6 to 10 dB} 8.25 8.5 schematic}

test table-samples {mismatch samples as a range, n/a at the other corner} -body {
    Cells [lindex [Generate] 0] gain_step_mismatch
} -result {gain_step_mismatch {gain step over mismatch seeds} {6 to 10 dB} {7.9 to 8.1 (3)} n/a {extracted layout}}

test table-not-run {a row without figures is not run, with its reason and a warning} -body {
    lassign [Generate] text warnings
    list [Cells $text iip3_low] [regexp {iip3_low is not run, because the run holds no figure model.iip3_low_dbm from bench model} $text] \
        [llength $warnings] [string match "iip3_low: not run, *" [lindex $warnings 0]]
} -result {{iip3_low IIP3 {at least -5 dBm} n/a {not run} model} 1 1 1}

test table-core {the core's row from the core run} -body {
    Cells [lindex [Generate] 0] core_step
} -result {core_step {gain step of the core alone} {6 to 10 dB} 8.03 8.12 {extracted layout}}

test table-other {a row of no table goes to the last} -body {
    set text [lindex [Generate] 0]
    list [Cells $text own_row] [expr {[string first "Other rows" $text] < [string first own_row $text]}]
} -result {{own_row own_row {at least 45 deg (stretch)} 132.3 123.7 {extracted layout}} 1}

test table-first-line {the first line is a comment naming the script and the run} -body {
    lindex [split [lindex [Generate] 0] \n] 0
} -result {.. Generated by scripts/datasheet.tcl from the test run. Do not edit by hand, run the script again.}

test table-stray {a figure of a row with no limit fails} -body {
    file mkdir [file join [temporaryDirectory] stray spec]
    file copy -force [file join $cases values_stray.csv] [file join [temporaryDirectory] stray spec values.csv]
    file copy -force [file join $cases upmix netlists] [file join [temporaryDirectory] stray]
    datasheet::generate "test run" [file join [temporaryDirectory] stray] [file join $cases core] \
        $upmixLimits $coreLimits
} -cleanup {
    file delete -force [file join [temporaryDirectory] stray]
} -returnCodes error -match glob -result {*row stray_row has no limit in the upmix configuration}

test table-unit {a figure in another unit than its limit fails} -body {
    file mkdir [file join [temporaryDirectory] unit spec]
    file copy -force [file join $cases values_unit.csv] [file join [temporaryDirectory] unit spec values.csv]
    file copy -force [file join $cases upmix netlists] [file join [temporaryDirectory] unit]
    datasheet::generate "test run" [file join [temporaryDirectory] unit] [file join $cases core] \
        $upmixLimits $coreLimits
} -cleanup {
    file delete -force [file join [temporaryDirectory] unit]
} -returnCodes error -match glob -result {*row power is in W, its limit in mW}

# Figures from the benches' logs

proc BenchLine {text quantity} {
    foreach line [split $text \n] {
        if {[string match "bench  *$quantity*" $line]} {
            return [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    error "no bench line of $quantity"
}

test bench-figure-corners {a figure at each corner from its own log} -body {
    set folder [file join $cases upmix]
    list [datasheet::bench_figure $folder conversion.lo_high_mv tt] \
        [datasheet::bench_figure $folder conversion.lo_high_mv ss_hot] \
        [datasheet::bench_figure $folder conversion.lo_low_mv tt]
} -result {0.125 0.5 0.0625}

test bench-figure-post-first {post.log is read ahead of run.log} -body {
    datasheet::bench_figure [file join $cases upmix] flatness.flatness_low_db tt
} -result 0.2

test bench-figure-run-log {a figure that only run.log holds, among ngspice's own lines} -body {
    datasheet::bench_figure [file join $cases upmix] noise.nf_dsb_low_db ss_hot
} -result 17.5

test bench-figure-command-log {a figure that a command bench printed to command.log} -body {
    datasheet::bench_figure [file join $cases upmix] model.iip3_high_dbm ss_hot
} -result -5.5

test bench-figure-absent {no log at a corner gives no figure} -body {
    datasheet::bench_figure [file join $cases upmix] noise.nf_dsb_low_db ff_cold
} -result {}

test bench-figure-garbled {a figure that is not a number fails} -setup {
    set folder [file join [temporaryDirectory] garbled]
    file mkdir [file join $folder spec conversion tt]
    set channel [open [file join $folder spec conversion tt post.log] w]
    puts $channel "lo_high_mv = nan"
    close $channel
} -body {
    datasheet::bench_figure $folder conversion.lo_high_mv tt
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*lo_high_mv = "nan" is not a finite number}

test table-bench-line {a bench figure at each corner, named as the model's where the model printed it} -body {
    set text [lindex [Generate] 0]
    list [BenchLine $text {IIP3 at every corner}] [BenchLine $text {noise figure}]
} -result {{bench {IIP3 at every corner (dBm)} none 2.25 0.5 model} {bench {noise figure, DSB estimate (dB)} none 16.25 17.5 {extracted layout}}}

test table-bench-missing {a corner without the bench's log is not run, with a warning} -setup {
    set folder [file join [temporaryDirectory] nonoise]
    file copy -force [file join $cases upmix] $folder
    file delete -force [file join $folder spec noise ss_hot]
} -body {
    lassign [datasheet::generate "test run" $folder [file join $cases core] $upmixLimits $coreLimits] text warnings
    list [BenchLine $text {noise figure}] [lsearch -inline -glob $warnings noise.*]
} -cleanup {
    file delete -force $folder
} -result {{bench {noise figure, DSB estimate (dB)} none 16.25 {not run} {extracted layout}} {noise.nf_dsb_low_db: not run at ss_hot, no log of bench noise there holds it}}

# Command line

test main-warning {warnings go to stderr and the file is written} -setup {
    set saved [list $datasheet::output $datasheet::upmixLimits $datasheet::coreLimits [pwd]]
    set datasheet::output [file join [temporaryDirectory] tables.rst]
    set datasheet::upmixLimits $upmixLimits
    set datasheet::coreLimits $coreLimits
} -body {
    datasheet::main [list "test run" [file join $cases upmix] [file join $cases core]]
    file exists $datasheet::output
} -cleanup {
    lassign $saved datasheet::output datasheet::upmixLimits datasheet::coreLimits folder
    cd $folder
    file delete [file join [temporaryDirectory] tables.rst]
} -output "datasheet: wrote [file join [temporaryDirectory] tables.rst]\n" \
    -errorOutput "datasheet: warning: iip3_low: not run, the run holds no figure model.iip3_low_dbm from bench model ([file join $cases upmix spec values.csv])\n" \
    -result 1

test main-exit {a missing folder exits non-zero with the reason on stderr} -body {
    set status [catch {exec [info nameofexecutable] $script "test run" [file join $cases nofolder] \
        [file join $cases core]} message]
    list $status [string match "*datasheet: *nofolder: no such folder*" $message]
} -result {1 1}

test main-usage {no label fails} -body {
    datasheet::main {}
} -returnCodes error -match glob -result {usage: *}

cleanupTests
