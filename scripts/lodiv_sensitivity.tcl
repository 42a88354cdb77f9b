# Sensitivity curve of the LO divider, the lodiv_sensitivity bench of bench/iqdiv_records.toml
#   tclsh scripts/lodiv_sensitivity.tcl                         the command bench, in sign-off's environment
#   tclsh scripts/lodiv_sensitivity.tcl record FOLDER OUTPUT PLOT_TABLE CORNERS
source [file join [file dirname [info script]] quadrature.tcl]
source [file join [file dirname [info script]] iq_curves.tcl]
source [file join [file dirname [info script]] lo2.tcl]

namespace eval sensitivity {
    variable frequencies {1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6}
    variable steps 8
    variable lowest 0.02
    variable highest 1.6
    variable edge 50e-12
    variable settle 96
    variable counted 32
    # a locked divider puts every I crossing at the same point of the LO2 period
    variable driftLimit 0.1
    variable cells {upmix_bias upmix_iqdivcore upmix_iqtank}
    variable columns {frequency_ghz least_vpp bracket_vpp runs note}
}

# Lock

# Largest distance of the window's I rising crossings from their mean position within the LO2
# period, in LO2 periods (0 to 0.5). The position wraps, so a crossing just before an LO2 edge and
# one just after it are close. Returns "" when the window holds fewer than two crossings of either.
proc sensitivity::drift {lo2Rising iRising start stop} {
    set edges [quadrature::Inside $lo2Rising $start $stop]
    set crossings [quadrature::Inside $iRising $start $stop]
    if {[llength $edges] < 2 || [llength $crossings] < 2} {
        return ""
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set pi [expr {acos(-1.0)}]
    set angles [lmap moment $crossings {
        expr {2 * $pi * ($moment - [lindex $edges 0]) / $period}
    }]
    set x 0.0
    set y 0.0
    foreach angle $angles {
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    set mean [expr {atan2($y, $x)}]
    set largest 0.0
    foreach angle $angles {
        set offset [expr {atan2(sin($angle - $mean), cos($angle - $mean))}]
        set largest [expr {max($largest, abs($offset) / (2 * $pi))}]
    }
    return $largest
}

# 1 when a run divides, as {verdict reason}: LO2 has twice as many rising crossings as I and Q has
# as many as I (quadrature::divides), I leads Q, and every I crossing is locked to LO2.
# A crossing that jitters across an end of the window moves a count by one, so each count may
# miss by one crossing. The lock test then tells division by two from division by one or three.
proc sensitivity::judge {result drift} {
    variable driftLimit
    set lo2 [dict get $result lo2_cycles]
    set i [dict get $result i_cycles]
    set q [dict get $result q_cycles]
    if {$i == 0 || abs($lo2 - 2 * $i) > 2} {
        return [list 0 "LO2 over I is [format %.3f [dict get $result ratio]]"]
    }
    if {abs($q - $i) > 1} {
        return [list 0 "$i I against $q Q crossings"]
    }
    if {![dict get $result i_leads]} {
        return [list 0 "Q lags I by [format %.1f [dict get $result q_lag_deg]] degrees"]
    }
    if {$drift eq ""} {
        return [list 0 "too few crossings to place I against LO2"]
    }
    if {$drift > $driftLimit} {
        return [list 0 "I drifts [format %.3f $drift] LO2 periods against LO2"]
    }
    list 1 divides
}

# Search

# The least drive that divides, by bisection in the logarithm of the drive between LOWEST and
# HIGHEST with a fixed count of STEPS. RUN is a command prefix that takes a drive and returns 1
# when the divider divides. Returns {least bracket runs note}: least divides and bracket does not,
# or least is "" when HIGHEST fails and bracket is "" when LOWEST divides.
proc sensitivity::search {run lowest highest steps} {
    if {![{*}$run $highest]} {
        return [list "" $highest 1 "no division at the highest drive"]
    }
    if {[{*}$run $lowest]} {
        return [list $lowest "" 2 "divides at the lowest drive"]
    }
    set low $lowest
    set high $highest
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$run $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list $high $low [expr {$steps + 2}] ""
}

# Decks

# Window of a point, {start stop} in seconds: SETTLE LO2 periods to lock, then COUNTED periods
proc sensitivity::window {frequency} {
    variable settle
    variable counted
    set period [expr {1.0 / $frequency}]
    list [expr {$settle * $period}] [expr {($settle + $counted) * $period}]
}

proc sensitivity::deck {circuit name frequency amplitude} {
    variable edge
    set body [lo2::replace $circuit [lo2::sources $amplitude $frequency $edge 0.5]]
    lassign [window $frequency] start stop
    set period [expr {1.0 / $frequency}]
    join [list \
        "* upmix_lodiv sensitivity point: LO2 [format %g [expr {$frequency / 1e9}]] GHz, [format %.4f $amplitude] V peak-to-peak each side" \
        $body \
        ".control" \
        "set num_threads=1" \
        "save v(lo2p) v(lo2n) v(xdut.logip) v(xdut.login) v(xdut.logqp) v(xdut.logqn)" \
        [format "tran %s %s %s %s" [lo2::Time [expr {$period / 50}]] [lo2::Time $stop] \
            [lo2::Time [expr {$start - $period}]] [lo2::Time [expr {$period / 25}]]] \
        "let lo2 = v(lo2p) - v(lo2n)" \
        "let vi = v(xdut.logip) - v(xdut.login)" \
        "let vq = v(xdut.logqp) - v(xdut.logqn)" \
        "linearize lo2 vi vq" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat lo2 vi vq" \
        ".endc" \
        ".end" ""] \n
}

# One point: simulate, read, judge. Logs one line per run to the channel LOG.
proc sensitivity::point {circuit log frequency amplitude} {
    set name [format "lodiv_%gghz_%.4fv" [expr {$frequency / 1e9}] $amplitude]
    curves::Simulate $name.spice [deck $circuit $name $frequency $amplitude]
    set data [tone::read_table $name.dat]
    foreach column {time lo2 vi vq} {
        curves::Column $data $column $name.dat
    }
    lassign [window $frequency] start stop
    set time [dict get $data time]
    set result [quadrature::divides $time [dict get $data lo2] [dict get $data vi] [dict get $data vq] $start $stop]
    set drift [drift [quadrature::rising $time [dict get $data lo2]] \
        [quadrature::rising $time [dict get $data vi]] $start $stop]
    lassign [judge $result $drift] verdict reason
    puts $log [format "%s  ratio %.3f  I %d  Q %d  lag %.1f deg  drift %s  %s" $name \
        [dict get $result ratio] [dict get $result i_cycles] [dict get $result q_cycles] \
        [dict get $result q_lag_deg] [expr {$drift eq "" ? "-" : [format %.3f $drift]}] $reason]
    flush $log
    file delete $name.dat
    return $verdict
}

# Counts from the environment, for short trials: LODIV_FREQUENCIES (GHz) and LODIV_STEPS
proc sensitivity::Settings {} {
    variable frequencies
    variable steps
    global env
    if {[info exists env(LODIV_FREQUENCIES)] && $env(LODIV_FREQUENCIES) ne ""} {
        set frequencies [lmap value [regexp -all -inline {[^\s,]+} $env(LODIV_FREQUENCIES)] {
            tone::Number $value "LODIV_FREQUENCIES"
        }]
    }
    if {[info exists env(LODIV_STEPS)] && $env(LODIV_STEPS) ne ""} {
        if {![string is integer -strict $env(LODIV_STEPS)] || $env(LODIV_STEPS) < 1} {
            error "LODIV_STEPS \"$env(LODIV_STEPS)\" is not a count"
        }
        set steps $env(LODIV_STEPS)
    }
}

proc sensitivity::run {} {
    variable frequencies
    variable steps
    variable lowest
    variable highest
    variable edge
    variable settle
    variable counted
    variable cells
    variable columns
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    Settings
    set root [pwd]
    set circuit [decks::circuit [curves::Slurp bench/lodiv_sensitivity.spice] "" $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) ""]
    set words [iqcurves::netlist_words [curves::Slurp $env(SIGNOFF_NETLIST)] $cells]
    set heading [list \
        "# bench lodiv_sensitivity, corner $env(SIGNOFF_CORNER), netlist: $words" \
        "# design of [curves::Commit]" \
        [format "# drive %g to %g V, %d bisection steps, %g ps edges, %d LO2 periods to lock and %d counted" \
            $lowest $highest $steps [expr {$edge * 1e12}] $settle $counted]]

    cd $env(SIGNOFF_DIR)
    set log [open runs.log w]
    set rows {}
    set printed {}
    foreach gigahertz $frequencies {
        set frequency [expr {$gigahertz * 1e9}]
        lassign [search [list sensitivity::point $circuit $log $frequency] $lowest $highest $steps] \
            least bracket runs note
        set label [string map {. p} [format %g $gigahertz]]
        lappend rows [list [format %g $gigahertz] \
            [expr {$least eq "" ? "-" : [format %.4f $least]}] \
            [expr {$bracket eq "" ? "-" : [format %.4f $bracket]}] $runs \
            [expr {$note eq "" ? "-" : [string map {" " _} $note]}]]
        if {$least ne ""} {
            lappend printed [format "least_vpp_%sghz = %.4f" $label $least]
        }
    }
    close $log
    iqcurves::Table sensitivity.txt $heading $columns $rows
    cd $root
    foreach line $printed {
        puts $line
    }
}

# Record

# The table that run wrote: {heading rows}, each row a dict by column
proc sensitivity::read_table {path} {
    variable columns
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set heading {}
    set rows {}
    set number 0
    foreach line [split [curves::Slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "#*" $line]} {
            lappend heading [string trim [string range $line 1 end]]
            continue
        }
        if {[lindex $heading end] ne [join $columns " "]} {
            error "$path line $number: the columns are not [join $columns { }]"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: [llength $fields] fields where the header names [llength $columns]"
        }
        lassign $fields frequency least bracket runs note
        tone::Number $frequency "$path line $number: frequency"
        foreach value [list $least $bracket] {
            if {$value ne "-"} {
                tone::Number $value "$path line $number: drive"
            }
        }
        if {![string is integer -strict $runs]} {
            error "$path line $number: run count \"$runs\" is not a count"
        }
        if {$least eq "-" && $bracket eq "-"} {
            error "$path line $number: neither a drive that divides nor one that does not"
        }
        lappend rows [dict create frequency $frequency least $least bracket $bracket runs $runs \
            note [string map {_ " "} $note]]
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    foreach prefix {"bench " "design of " "drive "} {
        if {[lsearch -glob $heading "$prefix*"] < 0} {
            error "$path does not name its [string trim $prefix]"
        }
    }
    list $heading $rows
}

proc sensitivity::Entry {row} {
    if {[dict get $row least] eq "-"} {
        return "none up to [format %.2f [dict get $row bracket]] V"
    }
    if {[dict get $row bracket] eq "-"} {
        return "at most [format %.3f [dict get $row least]] V"
    }
    format "%.3f V" [dict get $row least]
}

# doc/lodiv_sensitivity.rst and the plot's table from the run folder of both corners
proc sensitivity::record {folder output plotTable corners} {
    set tables {}
    set headings {}
    foreach corner $corners {
        lassign [read_table [file join $folder spec lodiv_sensitivity $corner sensitivity.txt]] heading rows
        dict set tables $corner $rows
        dict set headings $corner $heading
    }
    set first [dict get $headings [lindex $corners 0]]
    set frequencies [lmap row [dict get $tables [lindex $corners 0]] {dict get $row frequency}]
    foreach corner $corners {
        set heading [dict get $headings $corner]
        if {[lrange $heading 1 end] ne [lrange $first 1 end]} {
            error "the tables of [lindex $corners 0] and $corner come from different runs or settings"
        }
        if {[lmap row [dict get $tables $corner] {dict get $row frequency}] ne $frequencies} {
            error "the tables of [lindex $corners 0] and $corner hold different frequencies"
        }
    }
    regexp {^bench (\S+), corner \S+, netlist: (.*)$} [lindex $first 0] -> bench netlist
    set design [string range [lindex $first 1] 10 end]
    set drive [lindex $first 2]

    # plot table, one column per corner
    set lines [list "# bench $bench, corners [join $corners { and }], netlist: $netlist" "# design of $design" \
        "# frequency_ghz [join $corners { }]"]
    foreach frequency $frequencies index [lsearch -all $frequencies *] {
        set fields [list [format %g $frequency]]
        foreach corner $corners {
            set row [lindex [dict get $tables $corner] $index]
            if {[dict get $row least] eq "-"} {
                lappend fields NaN
            } else {
                lappend fields [dict get $row least]
            }
        }
        lappend lines [join $fields " "]
    }
    curves::Spill $plotTable [join $lines \n]\n

    set width 24
    set rule "==========  [join [lmap corner $corners {string repeat = $width}] {  }]"
    set lines [list \
        ".. Generated by scripts/lodiv_sensitivity.tcl (make lodiv-sensitivity) from the run in $folder. Do not edit by hand." \
        "" \
        "Sensitivity of the LO divider" \
        "=============================" \
        "" \
        "This record holds the least LO2 drive at which upmix_lodiv divides, from 1 to 6 GHz." \
        "It comes from bench $bench of bench/iqdiv_records.toml at [join $corners { and }], run on the design of $design." \
        "Netlist: $netlist." \
        "" \
        "The divider drives its real load: the I/Q core's quads with their tails running, from one" \
        "upmix_bias, with upmix_iqtank and 0.5 pF on each RF side. LO2 is a square wave from 50 ohm on each" \
        "side with 50 ps edges at every frequency (the shortest half period, 83 ps at 6 GHz, still holds" \
        "them), and the drive is its peak-to-peak open-circuit voltage on each side. Each point starts" \
        "from the operating point and runs one transient. A run divides when, in its counted window, LO2" \
        "has twice as many rising crossings as I, Q has as many as I, I leads Q (all three from" \
        "quadrature::divides), and every I crossing stays within 0.1 LO2 period of one place in the LO2" \
        "period, which a divider running free near half the LO2 frequency does not. Each count may miss" \
        "by one crossing at an end of the window, and the lock test then tells division by two from" \
        "division by one or three. The search bisects the logarithm of the drive and assumes that" \
        "division, once reached, holds at higher drive." \
        "Settings: [string range $drive 6 end]." \
        "" \
        $rule \
        [string trimright "[format %-10s LO2]  [join [lmap corner $corners {format %-${width}s $corner}] {  }]"] \
        $rule]
    set notes {}
    foreach frequency $frequencies index [lsearch -all $frequencies *] {
        set fields [list [format %-10s "[format %g $frequency] GHz"]]
        foreach corner $corners {
            set row [lindex [dict get $tables $corner] $index]
            lappend fields [format %-${width}s [Entry $row]]
            if {[dict get $row least] eq "-"} {
                lappend notes "At $corner the divider does not divide at [format %g $frequency] GHz with the highest drive tried."
            }
        }
        lappend lines [string trimright [join $fields "  "]]
    }
    lappend lines $rule ""
    if {[llength $notes] > 0} {
        lappend lines {*}$notes ""
    }
    lappend lines \
        "Each figure is the lowest drive found to divide. The drive just under it, which did not divide," \
        "lies one bisection step lower, and sensitivity.txt of each corner's run folder lists both with" \
        "the count of runs. runs.log there gives each run's counts, lag and drift." \
        "" \
        ".. figure:: lodiv_sensitivity.png" \
        "" \
        "   Least LO2 drive that divides against LO2 frequency, at [join $corners { and }]." \
        "   Bench $bench, netlist: $netlist." \
        "   Drawn by plots/lodiv_sensitivity.gp from the tables of the same run." ""
    curves::Spill $output [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            "" {sensitivity::run}
            record {
                if {[llength $argv] != 5} {
                    error "usage: tclsh scripts/lodiv_sensitivity.tcl record FOLDER OUTPUT PLOT_TABLE CORNERS"
                }
                sensitivity::record {*}[lrange $argv 1 3] [split [lindex $argv 4] ,]
            }
            default {error "unknown step [lindex $argv 0]"}
        }
    } message]} {
        puts stderr "lodiv_sensitivity: $message"
        exit 1
    }
}
