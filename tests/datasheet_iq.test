# Tests of scripts/datasheet_iq.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet_iq.tcl]
set cases [file join $here cases datasheet_iq]
set limits [list [file join $cases limits.toml]]

proc Generate {{run run}} {
    global cases limits
    datasheet_iq::generate "test run" [file join $cases $run] $limits
}

# The cells of a row's line in the generated text, split at two or more blanks
proc Cells {text first {second ""}} {
    foreach line [split $text \n] {
        if {[string match "$first *" $line] && ($second eq "" || [string first $second $line] >= 0)} {
            return [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    error "no line of $first $second"
}

test row {a row's figure at each corner with its limit and source} -body {
    Cells [lindex [Generate] 0] iq_ssb_gain_high
} -result {iq_ssb_gain_high {single-sideband gain} {at least 5 dB} 20.5 19.25 {extracted layout}}

test fewer-corners {a row of fewer corners reads n/a elsewhere} -body {
    lrange [Cells [lindex [Generate] 0] iq_power] 3 4
} -result {15.2 n/a}

test seeds {seeds give lowest to highest and their count} -body {
    lindex [Cells [lindex [Generate] 0] iq_image_rejection_high_mismatch] 3
} -result {36.25 to 50 (3)}

test bench {a bench figure of the low mode at each corner} -body {
    lrange [Cells [lindex [Generate] 0] bench "single-sideband gain"] 3 4
} -result {12.75 11.5}

test other-rows {a row of no table goes to the last table} -body {
    set text [lindex [Generate] 0]
    list [string match "*Other rows*iq_own*" $text] [lindex [Cells $text iq_own] 3]
} -result {1 2.5}

test not-run {a bench figure or a row corner that the run lacks is marked and warned} -body {
    lassign [Generate] text warnings
    list [lrange [Cells $text bench "loaded Q"] 3 4] [lrange [Cells $text iq_own] 3 4] \
        [lsearch -all -inline -glob $warnings iq_tank.q_loaded:*] [llength [lsearch -all -glob $warnings {iq_own: not run at ss_hot, the run holds no figure at ss_hot (*values.csv)}]]
} -result {{{not run} {not run}} {2.5 {not run}} {{iq_tank.q_loaded: not run at tt, ss_hot, no log of bench iq_tank there holds it}} 1}

test schematic {a run on the schematic of the I/Q core says so} -body {
    lindex [Cells [lindex [Generate schematic] 0] iq_power] end
} -result schematic

test missing-folder {a missing run folder fails} -body {
    Generate nothing
} -returnCodes error -match glob -result {*nothing: no such folder}

test unknown-row {a row with no limit fails} -setup {
    set folder [file join [temporaryDirectory] unknown]
    file mkdir [file join $folder spec]
    file copy [file join $cases run netlists] $folder
    set channel [open [file join $folder spec values.csv] w]
    puts $channel "row,where,value,unit,netlist\nstray,tt,1.0,dB,schematic"
    close $channel
} -body {
    datasheet_iq::generate "test run" $folder $limits
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*row stray has no limit in the configuration}

test product-iqdiv {the pair on its divider has its own tables and source cell} -body {
    global cases
    set text [lindex [datasheet_iq::generate "test run" [file join $cases iqdiv] [list [file join $cases iqdiv_limits.toml]] upmix_iqdiv] 0]
    list [Cells $text iqdiv_ssb_gain_high] [string match "*Start-up and division*iqdiv_division_ratio*" $text]
} -result {{iqdiv_ssb_gain_high {single-sideband gain} {at least 5 dB} 19.5 18.75 {extracted layout}} 1}

test product-unknown {a product with no tables fails} -body {
    global cases limits
    datasheet_iq::generate "test run" [file join $cases run] $limits upmix_other
} -returnCodes error -result {no tables for the product upmix_other}

cleanupTests
