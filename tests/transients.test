# Tests of scripts/transients.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts transients.tcl]
set cases [file join $here cases transients]
set root [file dirname $here]

proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc Has {path line} {
    expr {[lsearch -exact [split [Slurp $path] \n] $line] >= 0}
}

proc Near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "$value, expected $expected"
    }
    return ok
}

# Edits

test edit-line {the one matching line is replaced} -body {
    transients::edit "a\ntran 5p 350n 240n 10p\nb" {{tran 5p 350n 240n 10p} {tran 5p 640n 480n 10p}} deck
} -result "a\ntran 5p 640n 480n 10p\nb"

test edit-missing {a deck without the line fails} -body {
    transients::edit "a\ntran 5p 300n 240n 10p\nb" {{tran 5p 350n 240n 10p} {tran 5p 640n 480n 10p}} deck
} -returnCodes error -result {deck does not hold the line "tran 5p 350n 240n 10p" exactly once}

test edit-twice {a deck with the line twice fails} -body {
    transients::edit "x\nx" {x y} deck
} -returnCodes error -result {deck does not hold the line "x" exactly once}

# Forms written from the project's own files

set forms [makeDirectory transients-forms]
file delete -force $forms
set home [pwd]
cd $root
transients::decks $forms
cd $home

test long-conversion {the long conversion deck moves MODE and the run later} -body {
    set deck [file join $forms bench conversion.spice]
    list [Has $deck "vmode modectl 0 pwl(0 {vdd} 550n {vdd} 551n 0)"] [Has $deck "tran 5p 640n 480n 10p"] \
        [Has $deck "tran 5p 350n 240n 10p"] [string match "\\* upmix conversion bench*" [Slurp $deck]]
} -result {1 1 0 1}

test settled-decks {the settled decks hold MODE high or low to 800 ns} -body {
    list [Has [file join $forms bench core_high.spice] "vmode modectl 0 {vdd}"] \
        [Has [file join $forms bench iq_conversion_low.spice] "vmode modectl 0 0"] \
        [Has [file join $forms bench flatness_low.spice] "tran 5p 800n 690n 10p"]
} -result {1 1 1}

test long-windows {the long post scripts read the later windows} -body {
    list [Has [file join $forms scripts conversion.tcl] "set lowWindow {600e-9 640e-9}"] \
        [Has [file join $forms scripts iq.tcl] "    variable highWindow {500e-9 540e-9}"] \
        [Has [file join $forms scripts flatness.tcl] "set windows {high {500e-9 600e-9} low {650e-9 750e-9}}"] \
        [Has [file join $forms scripts model.tcl] "set root \[file join \[pwd\] $forms\]"]
} -result {1 1 1 1}

test configuration {the configuration runs the forms and adds the settled benches} -body {
    set text [Slurp [file join $forms upmix_iq.toml]]
    list [string match "*deck = \"$forms/bench/iq_conversion.spice\"*" $text] \
        [string match "*deck = \"bench/iq_conversion.spice\"*" $text] \
        [string match "*name = \"iq_conversion_high\"\ndeck = \"$forms/bench/iq_conversion_high.spice\"\npost = \"tclsh $forms/scripts/iq_settled.tcl\"*" $text] \
        [string match "*deck = \"bench/iq_s11.spice\"*" $text]
} -result {1 0 1 1}

test configuration-missing {a configuration without a bench's deck fails} -body {
    transients::configuration "\[\[bench\]\]\nname = \"core\"\n" signoff/core.toml build/x
} -returnCodes error -result {signoff/core.toml does not hold the line "deck = "bench/core.spice"" exactly once}

test commands {a short run uses the committed configuration, a long one the forms'} -body {
    set lines [transients::commands build/transients/forms runs]
    list [llength $lines] \
        [llength [lsearch -all -glob $lines "*signoff sim signoff/core.toml core --corner ff_cold --at vdd=1.62 --at temp=85 *--out runs/core/ff_hot_lv/short *"]] \
        [llength [lsearch -all -glob $lines "*signoff sim build/transients/forms/crossings.toml flatness_low --corner ff_hot_lv --samples 0 -j 1 *"]] \
        [llength [lsearch -all -glob $lines "*sim build/transients/forms/upmix_iq.toml iq_conversion --corner tt *--out runs/iq_conversion/tt/long_repeat *"]]
} -result {72 1 1 1}

# Figures of a run

test read-post {figures come from the post script's log} -body {
    transients::read_run [file join $cases good] conversion
} -result {cg_high_db 14.9535 cg_low_db 7.0568 step_db 7.8968 idd_change_pct 0.00387 power_mw 7.8198 lo_high_mv 0.0892 lo_low_mv 0.0845}

test read-ngspice {without a post script they come from ngspice's echo lines} -body {
    transients::read_run [file join $cases startup] startup
} -result {settle_ns 545.5 idd_ma 4.94273}

test read-garbled {a figure that is not a number fails} -body {
    transients::read_run [file join $cases garbled] conversion
} -returnCodes error -match glob -result {*cg_low_db is not a finite number: "nan"}

test read-missing {a run without the bench's folder fails} -body {
    transients::read_run [file join $cases good] flatness
} -returnCodes error -match glob -result {*0 run folders of flatness, expected one}

test read-two {a run with two corners' folders fails} -body {
    transients::read_run [file join $cases two] conversion
} -returnCodes error -match glob -result {*2 run folders of conversion, expected one}

# Settled figures

test settled-conversion {step and change of current from the runs held high and low} -body {
    set figures [transients::settled core \
        {cg_high_db 15.0 idd_ua 4340.434 power_mw 7.8128 lo_high_mv 0.0846} \
        {cg_low_db 6.5 idd_ua 4340.0 power_mw 7.812 lo_low_mv 0.0589}]
    list [dict get $figures step_db] [dict get $figures idd_change_pct] [dict get $figures power_mw] \
        [dict get $figures lo_low_mv]
} -result {8.5000 0.01000 7.8128 0.0589}

test settled-iq {the worst rejection of the two modes, either way round} -body {
    set high {ssb_high_db 9 image_high_db -30 irr_high_db 39 lo_high_mv 0.1 lo_high_dbc -60 idd_ua 100.0 power_mw 1}
    set low {ssb_low_db 2 image_low_db -35 irr_low_db 37 lo_low_mv 0.1 lo_low_dbc -55 idd_ua 200.0 power_mw 2}
    set first [transients::settled iq_conversion $high $low]
    set second [transients::settled iq_conversion \
        [dict replace $high irr_high_db 36] [dict replace $low irr_low_db 41]]
    list [dict get $first irr_db] [dict get $second irr_db] [dict get $first step_db] \
        [dict get $first idd_change_pct]
} -result {37.0000 36.0000 7.0000 50.00000}

test settled-missing {a held run without the supply current fails} -body {
    transients::settled conversion {cg_high_db 15 power_mw 7.8 lo_high_mv 0.08} \
        {cg_low_db 6.5 idd_ua 4340.0 lo_low_mv 0.06}
} -returnCodes error -result {conversion held high printed no idd_ua}

# Judging a difference

test judge-db {a gain difference, short less long, against 0.02 dB} -body {
    lassign [transients::judge db {} 15.03 15.0 {}] up upRatio
    lassign [transients::judge db {} 15.0 15.03 {}] down downRatio
    list [Near $up 0.03 1e-9] [Near $down -0.03 1e-9] [Near $upRatio 1.5 1e-9] [Near $downRatio 1.5 1e-9]
} -result {ok ok ok ok}

test judge-power {a power 0.04 dB higher is twice the tolerance} -body {
    lassign [transients::judge power {} [expr {7.8 * 10 ** 0.004}] 7.8 {}] difference ratio
    list [Near $difference 0.0722 0.0001] [Near $ratio 2.0 1e-6]
} -result {ok ok}

test judge-points {idd_change_pct against 0.005 points} -body {
    Near [lindex [transients::judge points {} 0.0100 0.0075 {}] 1] 0.5 1e-9
} -result ok

test judge-mv {LO at the output against 0.03 mV} -body {
    Near [lindex [transients::judge mv {} 0.0616 0.0866 {}] 1] 0.8333 0.0001
} -result ok

test judge-irr {the rejection's tolerance is 0.02 dB at the 30 dB limit and wider above it} -body {
    list [Near [lindex [transients::judge irr {} 30.0 30.02 {}] 1] 1.0 0.005] \
        [Near [lindex [transients::judge irr {} 40.0 40.02 {}] 1] 0.3162 0.001]
} -result {ok ok}

test judge-image {the image's tolerance follows the wanted sideband of its mode} -body {
    Near [lindex [transients::judge image ssb_high_db -25.0 -25.02 {ssb_high_db 5.0}] 1] 1.0 0.005
} -result ok

test judge-dbc {the LO in dBc against 0.02 dB of the limit's LO} -body {
    list [Near [lindex [transients::judge dbc -25 -25.0 -25.02 {}] 1] 1.0 0.005] \
        [Near [lindex [transients::judge dbc -20 -40.0 -40.02 {}] 1] 0.1 0.001]
} -result {ok ok}

test judge-equal {a start-up current that moves at all is a miss} -body {
    list [lindex [transients::judge equal {} 4.34101 4.34101 {}] 1] \
        [expr {[lindex [transients::judge equal {} 4.34102 4.34101 {}] 1] > 1}]
} -result {0.0 1}

test judge-garbled {a value that is not a number fails} -body {
    transients::judge db {} 15.0 nan {}
} -returnCodes error -result {reference is not a finite number: "nan"}

# The worst comparison

test worst-either-order {the largest share of the tolerance, whichever comes first} -body {
    set small {cg_high_db tt short-long 0.001 0.05}
    set large {idd_change_pct ff_hot_lv short-long 0.004 0.8}
    set other {lo_low_mv tt short-settled 0.02 0.9}
    list [lindex [transients::worst [list $small $large $other] short-long] 0] \
        [lindex [transients::worst [list $other $large $small] short-long] 0] \
        [transients::worst [list $small] long-settled]
} -result {idd_change_pct idd_change_pct {}}

# Figures of a window

# A waveform from 0 to 100 ns: IF of 20 mV at 50 MHz, at the output the wanted sideband of AMPLITUDE
# and an LO of 0.1 mV, and a supply current of 4.3 mA. With PAIR, the IF is on the I port and the
# output holds an image 40 dB under the wanted sideband.
proc Waveform {amplitude pair} {
    set pi [expr {acos(-1.0)}]
    set ifName [expr {$pair ? "vifi" : "vif"}]
    set data [dict create time {} $ifName {} vrf {} idd {}]
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {$n * 25e-12}]
        set rf [expr {$amplitude * cos(2 * $pi * 1950e6 * $t + 0.3) + 1e-4 * sin(2 * $pi * 1900e6 * $t)}]
        if {$pair} {
            set rf [expr {$rf + 0.01 * $amplitude * cos(2 * $pi * 1850e6 * $t - 1.1)}]
            dict lappend data vifq [expr {0.02 * cos(2 * $pi * 50e6 * $t)}]
        }
        dict lappend data time $t
        dict lappend data $ifName [expr {0.02 * sin(2 * $pi * 50e6 * $t)}]
        dict lappend data vrf $rf
        dict lappend data idd 4.3e-3
    }
    return $data
}

test window-mixer {gain, LO and current of a window of the mixer's waveform} -body {
    set figures [transients::window [Waveform 0.1 0] 20e-9 60e-9]
    list [dict keys $figures] [Near [dict get $figures cg_db] 13.9794 0.001] \
        [Near [dict get $figures lo_mv] 0.1 0.0005] [Near [dict get $figures idd_ma] 4.3 1e-9]
} -result {{cg_db lo_mv idd_ma} ok ok ok}

test window-pair {single-sideband gain and image rejection of the pair's waveform} -body {
    set figures [transients::window [Waveform 0.04 1] 20e-9 60e-9]
    list [dict keys $figures] [Near [dict get $figures ssb_db] 6.0206 0.001] \
        [Near [dict get $figures irr_db] 40.0 0.01] [Near [dict get $figures lo_mv] 0.1 0.0005]
} -result {{ssb_db irr_db lo_mv idd_ma} ok ok ok}

test window-no-current {a waveform without the supply current fails} -body {
    transients::window [dict remove [Waveform 0.1 0] idd] 20e-9 60e-9
} -returnCodes error -result {the waveform has no column idd}

test window-outside {a window past the waveform's end fails} -body {
    transients::window [Waveform 0.1 0] 80e-9 120e-9
} -returnCodes error -match glob -result {*do not cover the window*}

# CPU time

test cpu-garbled {a time file that is not /usr/bin/time's line fails} -body {
    set runs [makeDirectory transients-cpu]
    file mkdir [file join $runs conversion tt]
    makeFile "Command exited with non-zero status 1" short.time [file join $runs conversion tt]
    transients::cpu $runs
} -returnCodes error -match glob -result {*short.time: unparsed time line}

test cpu-missing {a run without its time file fails} -body {
    set runs [makeDirectory transients-cpu-missing]
    file mkdir [file join $runs conversion tt]
    makeFile "12.5 0.5 13.2" long.time [file join $runs conversion tt]
    transients::cpu $runs
} -returnCodes error -match glob -result {*conversion/tt/long_repeat.time is missing}

cleanupTests
