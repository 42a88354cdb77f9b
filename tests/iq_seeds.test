# Tests of scripts/iq_seeds.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts iq_seeds.tcl]
set cases [file join $here cases iq_seeds]

proc Near {a b} {
    expr {abs($a - $b) < 1e-9}
}

# Known answers: 40, 28 and 36 dB have mean 34.667 and sample sigma 6.1101.
test summary {count, range, mean, sigma, worst seed and misses of a minimum} -body {
    lassign [iq_seeds::summary {{1 40.0 dB} {2 28.0 dB} {3 36.0 dB}} min 30] count low high mean sigma seed misses
    list $count $low $high [format %.3f $mean] [format %.4f $sigma] $seed $misses
} -result {3 28.0 40.0 34.667 6.1101 2 1}

# The worst is the lowest for a minimum and the highest for a maximum, whatever the order.
test worst-max {the highest is the worst of a maximum, in either order} -body {
    list [lrange [iq_seeds::summary {{1 -30.0 dBc} {2 -24.0 dBc} {3 -42.0 dBc}} max -25] 5 end] \
        [lrange [iq_seeds::summary {{3 -42.0 dBc} {2 -24.0 dBc} {1 -30.0 dBc}} max -25] 5 end]
} -result {{2 1} {2 1}}

test worst-min-order {the lowest is the worst of a minimum, in either order} -body {
    list [lindex [iq_seeds::summary {{1 31.0 dB} {2 35.0 dB} {3 45.0 dB}} min 30] 5] \
        [lindex [iq_seeds::summary {{3 45.0 dB} {2 35.0 dB} {1 31.0 dB}} min 30] 5]
} -result {1 1}

test table {the record reads only the seeds, not the nominal run} -body {
    set text [iq_seeds::generate "test run" [file join $cases good]]
    set line [lsearch -inline [split $text \n] "image rejection, high mode*"]
    lrange [regexp -all -inline {\S+} [string range $line 42 end]] 0 end
} -result {>= 30 3 28.00 40.00 34.67 6.11 2 1}

test table-columns {every entry starts under its column's rule, the longest label included} -body {
    set text [iq_seeds::generate "test run" [file join $cases good]]
    set lines [split $text \n]
    set rule [lindex $lines 2]
    set starts {}
    foreach match [regexp -all -indices -inline {=+} $rule] {
        lappend starts [lindex $match 0]
    }
    set bad {}
    foreach line [lrange $lines 3 end-1] {
        if {$line eq $rule} {
            continue
        }
        foreach start [lrange $starts 1 end] {
            if {[string index $line [expr {$start - 1}]] ne " " || [string index $line $start] eq " "} {
                lappend bad $line
                break
            }
        }
    }
    list [llength $starts] [llength $bad]
} -result {9 0}

test low-mode-misses {two low-mode seeds over -20 dBc are counted} -body {
    set text [iq_seeds::generate "test run" [file join $cases good]]
    set line [lsearch -inline [split $text \n] "LO at the output, low mode*"]
    lindex [regexp -all -inline {\S+} $line] end
} -result 2

test too-few {one seed fails} -body {
    iq_seeds::summary {{1 40.0 dB}} min 30
} -returnCodes error -result {1 seeds, too few for a spread}

test garbled {a short line fails} -body {
    iq_seeds::generate "test run" [file join $cases garbled]
} -returnCodes error -match glob -result {*line 14: 4 fields where the header names 5}

test nan {a value that is not a number fails} -body {
    iq_seeds::generate "test run" [file join $cases nan]
} -returnCodes error -match glob -result {*line 14: value "nan" is not a finite number}

test missing {a missing folder fails} -body {
    iq_seeds::generate "test run" [file join $cases nothing]
} -returnCodes error -match glob -result {*nothing/spec/values.csv: no such file}

cleanupTests
