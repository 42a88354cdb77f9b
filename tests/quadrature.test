# Tests of scripts/quadrature.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts quadrature.tcl]
source $script
set cases [file join $here cases quadrature]

# Waveforms

# One LO period at 1900 MHz, sampled every 5 ps over twelve periods
set period [expr {1.0 / 1900e6}]
set times {}
for {set n 0} {$n * 5e-12 < 12 * $period} {incr n} {
    lappend times [expr {$n * 5e-12}]
}

# A wave of unit height that rises through zero at delay + k * period and falls a share duty of
# the period later. Its edges are straight and 10 percent of the period long, so linear
# interpolation finds each crossing exactly.
proc Wave {times period delay {duty 0.5}} {
    set half 0.05
    lmap time $times {
        set phase [expr {($time - $delay) / $period}]
        set phase [expr {$phase - floor($phase)}]
        if {$phase < $duty} {
            set distance [expr {min($phase, $duty - $phase)}]
        } else {
            set distance [expr {-min($phase - $duty, 1.0 - $phase)}]
        }
        expr {min(1.0, max(-1.0, $distance / $half))}
    }
}

proc Negated {values} {
    lmap value $values {expr {-$value}}
}

proc Near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "$value, expected $expected"
    }
    return ok
}

# The window holds the I crossings at 1 to 10 periods.
set start [expr {0.5 * $period}]
set stop [expr {10.5 * $period}]
set vi [Wave $times $period 0.0]
set vq [Wave $times $period [expr {$period / 4}]]
set lo2 [Wave $times [expr {$period / 2}] 0.0]

# Rising crossings: known answers

test rising-known {crossings between samples, interpolated} -body {
    quadrature::rising {0 1 2 3 4} {-1 1 -1 -3 1}
} -result {0.5 3.75}

test rising-touch {a wave that only touches zero does not cross there} -body {
    quadrature::rising {0 1 2 3 4} {-1 0 -1 0 1}
} -result {3.0}

test rising-falling {a falling wave has no rising crossing} -body {
    quadrature::rising {0 1 2} {1 0 -1}
} -result {}

test rising-sine {a 1 GHz sine delayed by 0.3 rad} -body {
    set pi [expr {acos(-1.0)}]
    set sineTimes {}
    set sine {}
    for {set n 0} {$n <= 3000} {incr n} {
        set time [expr {$n * 1e-12}]
        lappend sineTimes $time
        lappend sine [expr {sin(2 * $pi * 1e9 * $time - 0.3)}]
    }
    set crossings [quadrature::rising $sineTimes $sine]
    set results [llength $crossings]
    foreach crossing $crossings k {0 1 2} {
        lappend results [Near $crossing [expr {(0.3 / (2 * $pi) + $k) / 1e9}] 1e-15]
    }
    set results
} -result {3 ok ok ok}

# Rising crossings: bad input

test rising-more-times {more times than values} -body {
    quadrature::rising {0 1 2} {-1 1}
} -returnCodes error -result {quadrature::rising: 3 times against 2 values}

test rising-more-values {more values than times} -body {
    quadrature::rising {0 1} {-1 1 -1}
} -returnCodes error -result {quadrature::rising: 2 times against 3 values}

test rising-one-sample {a single sample} -body {
    quadrature::rising {0} {-1}
} -returnCodes error -result {quadrature::rising: fewer than two samples}

test rising-empty {no sample} -body {
    quadrature::rising {} {}
} -returnCodes error -result {quadrature::rising: fewer than two samples}

test rising-garbled-value {a value that is not a number} -body {
    quadrature::rising {0 1 2} {-1 high 1}
} -returnCodes error -result {quadrature::rising: value is not a finite number: "high"}

test rising-nan-time {a time that is not a number} -body {
    quadrature::rising {0 nan 2} {-1 1 -1}
} -returnCodes error -result {quadrature::rising: time is not a finite number: "nan"}

test rising-time-back {times that go back} -body {
    quadrature::rising {0 2 1} {-1 1 -1}
} -returnCodes error -match glob -result {*times do not increase at t = 1*}

# Quadrature: known answers

test phases-quadrature {Q a quarter period after I} -body {
    set figures [quadrature::phases $times $vi $vq $start $stop]
    list [dict get $figures cycles] [Near [dict get $figures period_s] $period 1e-16] \
        [Near [dict get $figures q_lag_deg] 90 1e-6] [Near [dict get $figures error_deg] 0 1e-6] \
        [Near [dict get $figures duty_pct] 50 1e-6]
} -result {10 ok ok ok ok}

test phases-q-leads {Q a quarter period before I reads 270 degrees} -body {
    set early [Wave $times $period [expr {-$period / 4}]]
    set figures [quadrature::phases $times $vi $early $start $stop]
    list [Near [dict get $figures q_lag_deg] 270 1e-6] [Near [dict get $figures error_deg] 180 1e-6]
} -result {ok ok}

test phases-swapped {I and Q swapped} -body {
    Near [dict get [quadrature::phases $times $vq $vi $start $stop] q_lag_deg] 270 1e-6
} -result ok

test phases-inverted-i {I with its sign swapped} -body {
    Near [dict get [quadrature::phases $times [Negated $vi] $vq $start $stop] q_lag_deg] 270 1e-6
} -result ok

test phases-inverted-q {Q with its sign swapped} -body {
    Near [dict get [quadrature::phases $times $vi [Negated $vq] $start $stop] q_lag_deg] 270 1e-6
} -result ok

test phases-lag-60 {Q one sixth of a period late} -body {
    set late [Wave $times $period [expr {$period / 6}]]
    set figures [quadrature::phases $times $vi $late $start $stop]
    list [Near [dict get $figures q_lag_deg] 60 1e-6] [Near [dict get $figures error_deg] 30 1e-6]
} -result {ok ok}

test phases-lag-120 {Q a third of a period late: the error is a magnitude} -body {
    set late [Wave $times $period [expr {$period / 3}]]
    set figures [quadrature::phases $times $vi $late $start $stop]
    list [Near [dict get $figures q_lag_deg] 120 1e-6] [Near [dict get $figures error_deg] 30 1e-6]
} -result {ok ok}

test phases-duty-30 {I high for 30 percent of each period} -body {
    set narrow [Wave $times $period 0.0 0.3]
    Near [dict get [quadrature::phases $times $narrow $vq $start $stop] duty_pct] 30 1e-6
} -result ok

test phases-duty-70 {I high for 70 percent of each period} -body {
    set wide [Wave $times $period 0.0 0.7]
    Near [dict get [quadrature::phases $times $wide $vq $start $stop] duty_pct] 70 1e-6
} -result ok

test phases-half-rate {I and Q at half the frequency, still in quadrature} -body {
    set slowI [Wave $times [expr {2 * $period}] 0.0]
    set slowQ [Wave $times [expr {2 * $period}] [expr {$period / 2}]]
    set figures [quadrature::phases $times $slowI $slowQ $start $stop]
    list [dict get $figures cycles] [Near [dict get $figures period_s] [expr {2 * $period}] 1e-16] \
        [Near [dict get $figures q_lag_deg] 90 1e-6]
} -result {5 ok ok}

test phases-sine {sine I and a Q 90 degrees behind it} -body {
    set pi [expr {acos(-1.0)}]
    set sineI [lmap time $times {expr {sin(2 * $pi * $time / $period - 0.2)}}]
    set sineQ [lmap time $times {expr {sin(2 * $pi * $time / $period - 0.2 - $pi / 2)}}]
    set figures [quadrature::phases $times $sineI $sineQ $start $stop]
    list [Near [dict get $figures q_lag_deg] 90 0.01] [Near [dict get $figures duty_pct] 50 0.01]
} -result {ok ok}

# Quadrature: bad input

test phases-one-cycle {a window with one I crossing reads as no quadrature} -body {
    quadrature::phases $times $vi $vq $start [expr {1.5 * $period}]
} -result {cycles 1 q_lag_deg -1.0 error_deg 360.0}

test phases-still-q {Q never rises: no quadrature, an error of 360 degrees} -body {
    set result [quadrature::phases $times $vi [lmap time $times {expr {-0.3}}] $start $stop]
    list [dict get $result error_deg] [dict exists $result duty_pct]
} -result {360.0 0}

test phases-reversed-window {the window ends before it starts} -body {
    quadrature::phases $times $vi $vq $stop $start
} -returnCodes error -match glob -result {*window end * is not after its start*}

test phases-garbled {a value of Q that is not a number} -body {
    quadrature::phases $times $vi [lreplace $vq 40 40 0.3V] $start $stop
} -returnCodes error -result {quadrature::rising: value is not a finite number: "0.3V"}

test phases-short-q {Q shorter than the times} -body {
    quadrature::phases $times $vi [lrange $vq 1 end] $start $stop
} -returnCodes error -match glob -result {*times against*values}

# Division: known answers

test divides-by-two {LO2 at twice the frequency of I and Q} -body {
    set figures [quadrature::divides $times $lo2 $vi $vq $start $stop]
    list [dict get $figures lo2_cycles] [dict get $figures i_cycles] [dict get $figures q_cycles] \
        [Near [dict get $figures ratio] 2 1e-12] [dict get $figures i_leads] \
        [Near [dict get $figures q_lag_deg] 90 1e-6]
} -result {20 10 10 ok 1 ok}

test divides-by-one {I at the frequency of LO2} -body {
    set fast [Wave $times [expr {$period / 2}] 0.0]
    set fastQ [Wave $times [expr {$period / 2}] [expr {$period / 8}]]
    Near [dict get [quadrature::divides $times $lo2 $fast $fastQ $start $stop] ratio] 1 1e-12
} -result ok

test divides-by-three {LO2 at three times the frequency of I} -body {
    set third [Wave $times [expr {$period / 3}] 0.0]
    Near [dict get [quadrature::divides $times $third $vi $vq $start $stop] ratio] 3 1e-12
} -result ok

test divides-q-leads {Q a quarter period before I} -body {
    set early [Wave $times $period [expr {-$period / 4}]]
    set figures [quadrature::divides $times $lo2 $vi $early $start $stop]
    list [dict get $figures i_leads] [Near [dict get $figures q_lag_deg] 270 1e-6]
} -result {0 ok}

test divides-lag-170 {Q 170 degrees behind I: I leads} -body {
    set late [Wave $times $period [expr {$period * 170 / 360.0}]]
    dict get [quadrature::divides $times $lo2 $vi $late $start $stop] i_leads
} -result 1

test divides-lag-190 {Q 190 degrees behind I: Q leads} -body {
    set late [Wave $times $period [expr {$period * 190 / 360.0}]]
    dict get [quadrature::divides $times $lo2 $vi $late $start $stop] i_leads
} -result 0

test divides-still-i {I never crosses: no division and no error} -body {
    set still [lmap time $times {expr {-0.3}}]
    set figures [quadrature::divides $times $lo2 $still $vq $start $stop]
    list [dict get $figures i_cycles] [dict get $figures ratio] [dict get $figures i_leads] \
        [dict get $figures q_lag_deg]
} -result {0 0.0 0 -1.0}

test divides-still-q {Q never crosses: I does not lead} -body {
    set still [lmap time $times {expr {0.3}}]
    set figures [quadrature::divides $times $lo2 $vi $still $start $stop]
    list [dict get $figures q_cycles] [Near [dict get $figures ratio] 2 1e-12] \
        [dict get $figures i_leads] [dict get $figures q_lag_deg]
} -result {0 ok 0 -1.0}

# Division: bad input

test divides-garbled {a value of LO2 that is not a number} -body {
    quadrature::divides $times [lreplace $lo2 7 7 --] $vi $vq $start $stop
} -returnCodes error -result {quadrature::rising: value is not a finite number: "--"}

test divides-short-lo2 {LO2 shorter than the times} -body {
    quadrature::divides $times [lrange $lo2 0 end-1] $vi $vq $start $stop
} -returnCodes error -match glob -result {*times against*values}

# Post script

# Runs the post script with ARGUMENTS in FOLDER, as signoff would
proc Post {folder arguments} {
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script {*}$arguments 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $code $output]
}

proc WriteTable {path names columns} {
    set channel [open $path w]
    puts $channel [join $names " "]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        puts $channel [join [lmap column $columns {format %.9e [lindex $column $row]}] " "]
    }
    close $channel
}

proc Figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test post-phases {quadrature and duty from a table} -body {
    set folder [file join [temporaryDirectory] quadrature_phases]
    file mkdir $folder
    WriteTable [file join $folder gates.dat] {time vi vq} [list $times $vi $vq]
    lassign [Post $folder [list phases gates.dat $start $stop]] code output
    file delete -force $folder
    set figures [Figures $output]
    list $code [dict get $figures cycles] [Near [dict get $figures q_lag_deg] 90 1e-3] \
        [Near [dict get $figures period_ps] [expr {1e12 * $period}] 1e-3] \
        [Near [dict get $figures duty_pct] 50 1e-3]
} -result {0 10 ok ok ok}

test post-divides {division from a table} -body {
    set folder [file join [temporaryDirectory] quadrature_divides]
    file mkdir $folder
    WriteTable [file join $folder division.dat] {time lo2 vi vq} [list $times $lo2 $vi $vq]
    lassign [Post $folder [list divides division.dat $start $stop]] code output
    file delete -force $folder
    set figures [Figures $output]
    list $code [dict get $figures ratio] [dict get $figures i_leads] [dict get $figures lo2_cycles]
} -result {0 2 1 20}

test post-missing {no table in the folder} -body {
    set folder [file join [temporaryDirectory] quadrature_missing]
    file mkdir $folder
    lassign [Post $folder {divides division.dat 0 1e-9}] code output
    file delete -force $folder
    list $code [string match "quadrature: *no such file*" $output]
} -result {1 1}

test post-garbled {a table with a garbled value} -body {
    lassign [Post $cases {divides garbled.dat 0 6e-10}] code output
    list $code [string match "quadrature: *not a finite number*" $output]
} -result {1 1}

test post-no-column {a table without Q} -body {
    lassign [Post $cases {divides no_column.dat 0 4e-10}] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {quadrature: no_column.dat has no column vq}}

test post-short {a table of one row} -body {
    lassign [Post $cases {divides short.dat 0 1e-9}] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {quadrature: quadrature::rising: fewer than two samples}}

test post-unknown {a measurement the script does not know} -body {
    lassign [Post $cases {duty short.dat 0 1e-9}] code output
    list $code [string match "quadrature: unknown measurement*" $output]
} -result {1 1}

test post-arguments {a window without its end} -body {
    lassign [Post $cases {divides short.dat 0}] code output
    list $code [string match "quadrature: usage:*" $output]
} -result {1 1}

cleanupTests
