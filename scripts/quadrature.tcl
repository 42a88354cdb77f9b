# Zero crossings, quadrature and division of the LO divider's outputs
# usage: tclsh scripts/quadrature.tcl phases|divides FILE START STOP (as a bench's post, FILE in $SIGNOFF_DIR)
source [file join [file dirname [info script]] tone.tcl]

namespace eval quadrature {}

# Input checks

proc quadrature::Samples {time values caller} {
    if {[llength $time] != [llength $values]} {
        error "$caller: [llength $time] times against [llength $values] values"
    }
    if {[llength $time] < 2} {
        error "$caller: fewer than two samples"
    }
    set time [tone::NumberList $time "$caller: time"]
    set values [tone::NumberList $values "$caller: value"]
    set previous [lindex $time 0]
    foreach moment [lrange $time 1 end] {
        if {$moment <= $previous} {
            error "$caller: times do not increase at t = $moment"
        }
        set previous $moment
    }
    return [list $time $values]
}

proc quadrature::Window {start stop caller} {
    set start [tone::Number $start "$caller: window start"]
    set stop [tone::Number $stop "$caller: window end"]
    if {$stop <= $start} {
        error "$caller: window end $stop is not after its start $start"
    }
    return [list $start $stop]
}

proc quadrature::Inside {crossings start stop} {
    lmap moment $crossings {
        if {$moment >= $start && $moment < $stop} {set moment} else continue
    }
}

# Crossings

# A sample of exactly zero belongs to neither side, so a wave that only touches zero is no crossing.
proc quadrature::rising {time values} {
    lassign [Samples $time $values quadrature::rising] time values
    set crossings {}
    set below 0
    foreach moment $time value $values {
        if {$value < 0} {
            set below 1
            set lastTime $moment
            set lastValue $value
        } elseif {$value > 0} {
            if {$below} {
                lappend crossings [expr {$lastTime - $lastValue * ($moment - $lastTime) / ($value - $lastValue)}]
            }
            set below 0
        }
    }
    return $crossings
}

proc quadrature::Negated {values} {
    lmap value $values {expr {-$value}}
}

# Q's lag behind the I crossings of the window, as {period lag_deg}, or an empty list when fewer
# than two I crossings or no following Q crossing leave it undefined. A Q crossing after the
# window still counts, so the last I crossing keeps its lag.
proc quadrature::Lag {iRising qRising start stop} {
    set inside [Inside $iRising $start $stop]
    if {[llength $inside] < 2} {
        return {}
    }
    set period [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    set delays {}
    foreach moment $inside {
        foreach next $qRising {
            if {$next >= $moment} {
                lappend delays [expr {$next - $moment}]
                break
            }
        }
    }
    if {[llength $delays] == 0} {
        return {}
    }
    set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    return [list $period [expr {360.0 * $mean / $period}]]
}

# Quadrature and duty

# Outputs that do not both cross in the window are not in quadrature at all: they read as an
# error of 360 degrees, more than any two crossings can give, so that the row fails on them.
proc quadrature::phases {time vi vq start stop} {
    set caller quadrature::phases
    lassign [Window $start $stop $caller] start stop
    set iRising [rising $time $vi]
    set qRising [rising $time $vq]
    set iFalling [rising $time [Negated $vi]]

    set inside [Inside $iRising $start $stop]
    set lag [Lag $iRising $qRising $start $stop]
    if {$lag eq ""} {
        return [dict create cycles [llength $inside] q_lag_deg -1.0 error_deg 360.0]
    }
    lassign $lag period lagDeg

    set shares {}
    foreach first [lrange $inside 0 end-1] second [lrange $inside 1 end] {
        set fall ""
        foreach moment $iFalling {
            if {$moment > $first} {
                set fall $moment
                break
            }
        }
        if {$fall eq "" || $fall >= $second} {
            error "$caller: I does not fall between its rising crossings at $first and $second"
        }
        lappend shares [expr {($fall - $first) / ($second - $first)}]
    }

    return [dict create \
        cycles [llength $inside] \
        period_s $period \
        q_lag_deg $lagDeg \
        error_deg [expr {abs($lagDeg - 90.0)}] \
        duty_pct [expr {100.0 * [tcl::mathop::+ {*}$shares] / [llength $shares]}]]
}

# Division

# A window in which I or Q never crosses reads as no division (ratio 0, lag -1, I not leading),
# never as an error, so that the rows fail on it.
proc quadrature::divides {time lo2 vi vq start stop} {
    lassign [Window $start $stop quadrature::divides] start stop
    set lo2Rising [rising $time $lo2]
    set iRising [rising $time $vi]
    set qRising [rising $time $vq]

    set lo2Cycles [llength [Inside $lo2Rising $start $stop]]
    set iCycles [llength [Inside $iRising $start $stop]]
    set qCycles [llength [Inside $qRising $start $stop]]
    set ratio [expr {$iCycles > 0 ? double($lo2Cycles) / $iCycles : 0.0}]
    set lag [Lag $iRising $qRising $start $stop]
    set lagDeg [expr {$lag eq "" ? -1.0 : [lindex $lag 1]}]

    return [dict create \
        lo2_cycles $lo2Cycles \
        i_cycles $iCycles \
        q_cycles $qCycles \
        ratio $ratio \
        i_leads [expr {$lagDeg > 0 && $lagDeg < 180 ? 1 : 0}] \
        q_lag_deg $lagDeg]
}

# Post script

proc quadrature::Columns {data names path} {
    foreach name $names {
        if {![dict exists $data $name]} {
            error "$path has no column $name"
        }
    }
    lmap name $names {dict get $data $name}
}

proc quadrature::post {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/quadrature.tcl phases|divides FILE START STOP"
    }
    lassign $arguments kind file start stop
    set path [file join $::env(SIGNOFF_DIR) $file]
    switch -- $kind {
        phases {
            set data [tone::read_table $path]
            set figures [phases {*}[Columns $data {time vi vq} $file] $start $stop]
            if {[dict exists $figures period_s]} {
                dict set figures period_ps [expr {1e12 * [dict get $figures period_s]}]
                dict unset figures period_s
            }
        }
        divides {
            set data [tone::read_table $path]
            set figures [divides {*}[Columns $data {time lo2 vi vq} $file] $start $stop]
        }
        default {
            error "unknown measurement \"$kind\", expected phases or divides"
        }
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quadrature::post $argv} message]} {
        puts stderr "quadrature: $message"
        exit 1
    }
}
