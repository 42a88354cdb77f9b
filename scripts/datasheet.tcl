# Datasheet tables from a sign-off run of signoff/upmix.toml and signoff/core.toml
#   tclsh scripts/datasheet.tcl LABEL [UPMIX_FOLDER CORE_FOLDER]
source [file join [file dirname [info script]] netlists.tcl]

namespace eval datasheet {
    variable output doc/datasheet_tables.rst
    variable header row,where,value,unit,netlist
    variable upmixLimits {signoff/upmix.limits.toml signoff/upmix.toml}
    variable coreLimits {signoff/core.limits.toml}

    # tables of the datasheet, in order; a row of no table goes to the last
    variable tables {
        {{High mode} upmix {cg_high s11_high flatness iip3_high nf_high lo_high carrier_leakage_high}}
        {{Low mode} upmix {cg_low s11_low flatness_low iip3_low iip3_low_every nf_low lo_low carrier_leakage_low}}
        {{Both modes} upmix {gain_step idd_change power}}
        {{Whole circuit} upmix {function_typical function_corners stability startup model_agreement}}
        {{Mismatch} upmix {gain_step_mismatch idd_change_mismatch startup_mismatch startup_current_mismatch}}
        {{Project rows} upmix {stability_emf startup_current loop_margin gain_step_crossing}}
        {{Drawn core alone} core {core_step}}
        {{Other rows} any {}}
    }

    variable quantities {
        cg_high {conversion gain}
        cg_low {conversion gain, cg_high less gain_step}
        s11_high {S11, worst from 50 to 100 MHz}
        s11_low {S11, worst from 50 to 100 MHz}
        flatness {gain flatness over IF 50, 70 and 100 MHz}
        iip3_high IIP3
        iip3_low IIP3
        nf_high {noise figure, DSB estimate}
        gain_step {gain step}
        idd_change {supply current change}
        power {power, reference current included}
        function_typical {conversion gain}
        function_corners {conversion gain at the supply and temperature ends}
        stability {IF amplifier peaking over the port voltage}
        startup {start-up time}
        model_agreement {model less transistor gain}
        gain_step_mismatch {gain step over mismatch seeds}
        idd_change_mismatch {supply current change over mismatch seeds}
        stability_emf {IF amplifier peaking over the source EMF}
        startup_current {supply current after start-up}
        loop_margin {IF amplifier loop phase margin}
        gain_step_crossing {gain step at ff, 1.62 V, 85 C over mismatch seeds}
        core_step {gain step of the core alone}
        startup_mismatch {start-up time over mismatch seeds}
        startup_current_mismatch {supply current after start-up over mismatch seeds}
        carrier_leakage_high {LO at the output over mismatch seeds}
        carrier_leakage_low {LO at the output over mismatch seeds}
    }

    # figures that no row holds, read from the bench's log at each corner
    variable benchFigures {
        lo_high {conversion.lo_high_mv mV {LO at the output, differential peak}}
        lo_low {conversion.lo_low_mv mV {LO at the output, differential peak}}
        flatness_low {flatness.flatness_low_db dB {gain flatness over IF 50, 70 and 100 MHz}}
        iip3_low_every {model.iip3_low_dbm dBm {IIP3 at every corner}}
        nf_low {noise.nf_dsb_low_db dB {noise figure, DSB estimate}}
    }
}

proc datasheet::Slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::Finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}
}

# Limits

# One value of a key = value line: a string, a number, a boolean or a one-line
# array of those. Inline tables are kept as their text.
proc datasheet::Value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[(.*)\]\s*(?:#.*)?$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            if {[string trim $item] ne ""} {
                lappend items [Value $item $where]
            }
        }
        return $items
    }
    if {[regexp {^(\{[^\}]*\})\s*(?:#.*)?$} $text -> table]} {
        return $table
    }
    if {[regexp {^(\S+)\s*(?:#.*)?$} $text -> word]} {
        if {$word in {true false} || [Finite $word]} {
            return $word
        }
    }
    error "$where: unparsed value \"$text\""
}

# Corners and [[spec]] rows of configuration files, as {corners rows}. Each
# row is a dict with name, figure, unit, stretch, file, and min, max, corners
# and samples where given.
proc datasheet::read_limits {paths} {
    set corners {}
    set rows {}
    foreach path $paths {
        set section ""
        set table {}
        set fileCorners {}
        set lineNumber 0
        foreach line [concat [split [Slurp $path] \n] {{[[end]]}}] {
            incr lineNumber
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                if {$section eq {[[spec]]}} {
                    lappend rows [SpecRow $table $path]
                } elseif {$section eq {[[corner]]}} {
                    if {![dict exists $table name] || ![dict exists $table process]} {
                        error "$path: a corner without its name or process"
                    }
                    lappend fileCorners [list [dict get $table name] [dict get $table process]]
                }
                set section $line
                set table {}
                continue
            }
            if {$section ni {{[[spec]]} {[[corner]]}}} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "$path line $lineNumber: unparsed line \"$line\""
            }
            dict set table $key [Value $value "$path line $lineNumber"]
        }
        if {[llength $fileCorners] > 0} {
            if {[llength $corners] > 0 && $corners ne $fileCorners} {
                error "$path: its corners differ from those of [lindex $paths 0]"
            }
            set corners $fileCorners
        }
    }
    if {[llength $corners] == 0} {
        error "no corner in [join $paths {, }]"
    }
    list $corners $rows
}

proc datasheet::SpecRow {table path} {
    foreach key {name figure unit} {
        if {![dict exists $table $key]} {
            error "$path: a \[\[spec\]\] without $key"
        }
    }
    set name [dict get $table name]
    if {![dict exists $table min] && ![dict exists $table max]} {
        error "$path: row $name has neither min nor max"
    }
    set row [dict create name $name figure [dict get $table figure] unit [dict get $table unit] \
        stretch false file $path]
    foreach key {min max} {
        if {[dict exists $table $key]} {
            if {![Finite [dict get $table $key]]} {
                error "$path: row $name: $key is not a number"
            }
            dict set row $key [dict get $table $key]
        }
    }
    foreach key {corners samples stretch about} {
        if {[dict exists $table $key]} {
            dict set row $key [dict get $table $key]
        }
    }
    return $row
}

# The corners at which a row is run: its own, else those of process tt for a
# row with samples, else every corner
proc datasheet::row_corners {row corners} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    set names {}
    foreach corner $corners {
        lassign $corner name process
        if {![dict exists $row samples] || $process eq "tt"} {
            lappend names $name
        }
    }
    return $names
}

proc datasheet::limit_text {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max] [dict get $row unit]"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min] [dict get $row unit]"
    } else {
        set text "at most [dict get $row max] [dict get $row unit]"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Values

# values.csv of a run as a dict of row to a list of {corner where value unit}
proc datasheet::read_values {path cornerNames} {
    variable header
    set lines [split [string trimright [Slurp $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne $header} {
        error "$path: the first line is not the header $header"
    }
    set values [dict create]
    set seen [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5} {
            error "$path line $lineNumber: [llength $fields] fields where the header names 5"
        }
        lassign $fields name where value unit
        set corner [lindex [split $where] 0]
        if {![regexp {^\w+$} $name] || $where eq "" || $unit eq ""} {
            error "$path line $lineNumber: garbled line \"$line\""
        }
        if {$corner ni $cornerNames} {
            error "$path line $lineNumber: unknown corner \"$corner\""
        }
        if {![Finite $value]} {
            error "$path line $lineNumber: value \"$value\" is not a finite number"
        }
        if {[dict exists $seen [list $name $where]]} {
            error "$path line $lineNumber: $name at $where is repeated"
        }
        dict set seen [list $name $where] 1
        dict lappend values $name [list $corner $where [expr {double($value)}] $unit]
    }
    if {[dict size $values] == 0} {
        error "$path: header but no figures"
    }
    return $values
}

# Source of the run's transistor rows, from the netlist it simulated of the
# cell that holds the cores (upmix_core, or upmix_iqcore for the I/Q pair).
# signoff writes "schematic" in the netlist column of values.csv for an
# extracted cell as well, so that column is never read.
proc datasheet::source_of {folder {cell upmix_core}} {
    if {[catch {netlists::sources $folder} sources]} {
        error "$sources, so the run has no netlist of $cell"
    }
    lassign $sources extracted schematic
    if {$cell in $extracted} {
        return "extracted layout"
    }
    if {$cell in $schematic} {
        return schematic
    }
    error "[file join $folder netlists]: no netlist of $cell"
}

# A figure that a bench printed at one corner, or "" if the corner's run
# folder holds no log that names it. post.log is read first, then run.log,
# then command.log (a bench run by a command). A log that names the figure
# with no finite number fails.
proc datasheet::bench_figure {folder figure corner} {
    lassign [split $figure .] bench name
    set runFolder [file join $folder spec $bench $corner]
    foreach log {post.log run.log command.log} {
        set path [file join $runFolder $log]
        if {![file isfile $path]} {
            continue
        }
        foreach line [split [Slurp $path] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(.*)$} $line -> key value] && $key eq $name} {
                set value [string trim $value]
                if {![Finite $value]} {
                    error "$path: $name = \"$value\" is not a finite number"
                }
                return [expr {double($value)}]
            }
        }
    }
    return ""
}

# Cell text

proc datasheet::Number {value} {
    format %.4g $value
}

# One value as it is, several as lowest to highest with their count
proc datasheet::range_text {values} {
    if {[llength $values] == 1} {
        return [Number [lindex $values 0]]
    }
    set sorted [lsort -real $values]
    return "[Number [lindex $sorted 0]] to [Number [lindex $sorted end]] ([llength $values])"
}

proc datasheet::AtCorner {values name corner} {
    set found {}
    if {[dict exists $values $name]} {
        foreach entry [dict get $values $name] {
            if {[lindex $entry 0] eq $corner} {
                lappend found [lindex $entry 2]
            }
        }
    }
    return $found
}

# Tables

proc datasheet::Line {widths words} {
    set cells {}
    foreach width $widths word $words {
        lappend cells [format "%-${width}s" $word]
    }
    string trimright [join $cells "  "]
}

proc datasheet::SimpleTable {rows} {
    set widths {}
    foreach word [lindex $rows 0] {
        lappend widths 0
    }
    foreach row $rows {
        set index 0
        foreach word $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $word])}]
            incr index
        }
    }
    set border {}
    foreach width $widths {
        lappend border [string repeat = $width]
    }
    set border [join $border "  "]
    set lines [list $border [Line $widths [lindex $rows 0]] $border]
    foreach row [lrange $rows 1 end] {
        lappend lines [Line $widths $row]
    }
    lappend lines $border
    join $lines \n
}

# The cells of one row, as {cells missing}: missing lists the corners of the
# row that have no figure.
proc datasheet::RowCells {row values corners} {
    set expected [row_corners $row $corners]
    set cells {}
    set missing {}
    foreach corner $corners {
        set name [lindex $corner 0]
        set found [AtCorner $values [dict get $row name] $name]
        if {[llength $found] > 0} {
            lappend cells [range_text $found]
        } elseif {$name in $expected} {
            lappend cells "not run"
            lappend missing $name
        } else {
            lappend cells n/a
        }
    }
    list $cells $missing
}

# A bench figure at each corner, as {cells missing}
proc datasheet::BenchCells {folder figure corners} {
    set cells {}
    set missing {}
    foreach corner $corners {
        set name [lindex $corner 0]
        set value [bench_figure $folder $figure $name]
        if {$value eq ""} {
            lappend cells "not run"
            lappend missing $name
        } else {
            lappend cells [Number $value]
        }
    }
    list $cells $missing
}

# Low-mode conversion gain, cg_high less gain_step at each corner
proc datasheet::LowGainCells {values corners} {
    set cells {}
    set missing {}
    foreach corner $corners {
        set name [lindex $corner 0]
        set high [AtCorner $values cg_high $name]
        set step [AtCorner $values gain_step $name]
        if {[llength $high] == 1 && [llength $step] == 1} {
            lappend cells [Number [expr {[lindex $high 0] - [lindex $step 0]}]]
        } else {
            lappend cells "not run"
            lappend missing $name
        }
    }
    list $cells $missing
}

# The tables' text and the warnings, as {text warnings}
# The table line of a figure that a bench prints and no row judges, with the
# note and the warning for the corners where it is missing, as {line note warning}
proc datasheet::BenchEntry {folder figure unit quantity corners source} {
    lassign [BenchCells $folder $figure $corners] cells missing
    set words [expr {$unit eq "" ? $quantity : "$quantity ($unit)"}]
    set line [list bench $words none {*}$cells $source]
    if {[llength $missing] == 0} {
        return [list $line {} {}]
    }
    set reason "no log of bench [lindex [split $figure .] 0] there holds it"
    list $line "The figure $figure is not run at [join $missing {, }], because $reason." \
        "$figure: not run at [join $missing {, }], $reason"
}

# The table line of a row, with the note and the warning for the corners
# where the run holds no figure of it, as {line note warning}. VALUES and
# PATH are those of the run that judged the row.
proc datasheet::RowEntry {row quantity values path corners source} {
    set name [dict get $row name]
    lassign [RowCells $row $values $corners] cells missing
    set line [list $name $quantity [limit_text $row] {*}$cells $source]
    if {[llength $missing] == 0} {
        return [list $line {} {}]
    }
    set figure [dict get $row figure]
    set where [expr {$missing eq [row_corners $row $corners] ? "" : " at [join $missing {, }]"}]
    if {![dict exists $values $name]} {
        set reason "the run holds no figure $figure from bench [lindex [split $figure .] 0]"
    } else {
        set reason "the run holds no figure$where"
    }
    list $line "$name is not run$where, because $reason." "$name: not run$where, $reason ($path)"
}

proc datasheet::generate {label upmixFolder coreFolder upmixLimits coreLimits} {
    variable tables
    variable quantities
    variable benchFigures
    foreach folder [list $upmixFolder $coreFolder] {
        if {![file isdirectory $folder]} {
            error "$folder: no such folder"
        }
    }
    lassign [read_limits [concat $upmixLimits $coreLimits]] corners rows
    set cornerNames {}
    foreach corner $corners {
        lappend cornerNames [lindex $corner 0]
    }

    set runs [dict create]
    foreach {run folder paths} [list upmix $upmixFolder $upmixLimits core $coreFolder $coreLimits] {
        set path [file join $folder spec values.csv]
        dict set runs $run [dict create folder $folder path $path \
            values [read_values $path $cornerNames] source [source_of $folder]]
    }

    # each row belongs to the run of its limits file
    set byName [dict create]
    foreach row $rows {
        set run [expr {[dict get $row file] in $coreLimits ? "core" : "upmix"}]
        dict set row run $run
        dict set byName [dict get $row name] $row
    }
    dict for {run info} $runs {
        foreach name [dict keys [dict get $info values]] {
            if {![dict exists $byName $name] || [dict get $byName $name run] ne $run} {
                error "[dict get $info path]: row $name has no limit in the $run configuration"
            }
            foreach entry [dict get $info values $name] {
                if {[lindex $entry 3] ne [dict get $byName $name unit]} {
                    error "[dict get $info path]: row $name is in [lindex $entry 3],\
                        its limit in [dict get $byName $name unit]"
                }
            }
        }
    }

    set placed {}
    foreach table $tables {
        lappend placed {*}[lindex $table 2]
    }
    set others {}
    foreach row $rows {
        if {[dict get $row name] ni $placed} {
            lappend others [dict get $row name]
        }
    }

    set warnings {}
    set lines [list \
        ".. Generated by scripts/datasheet.tcl from the $label. Do not edit by hand, run the script again." \
        "" \
        "These figures come from the $label." \
        "The whole mixer ran on [Netlists $upmixFolder], and the core alone on [Netlists $coreFolder]." \
        "The source column gives the netlist of each figure (schematic or extracted layout) or names the model." \
        "A figure marked n/a is not run at that corner, because its row names fewer corners." \
        "A line whose row is bench holds a figure that no row judges, as the bench printed it at each corner's own supply and temperature, with no mismatch." \
        "Where a row holds several runs at a corner (mismatch seeds, supply and temperature ends)," \
        "the table gives the lowest and highest figure and the count of runs."]
    set heading [list row quantity limit {*}$cornerNames source]
    foreach table $tables {
        lassign $table title run names
        if {$run eq "any"} {
            set names $others
        }
        if {[llength $names] == 0} {
            continue
        }
        set body [list $heading]
        set notes {}
        foreach name $names {
            if {[dict exists $benchFigures $name]} {
                lassign [dict get $benchFigures $name] figure unit quantity
                set info [dict get $runs $run]
                set source [expr {[string match model.* $figure] ? "model" : [dict get $info source]}]
                lassign [BenchEntry [dict get $info folder] $figure $unit $quantity $corners $source] \
                    line note warning
                lappend body $line
                if {$note ne ""} {
                    lappend notes $note
                    lappend warnings $warning
                }
                continue
            }
            if {$name eq "cg_low"} {
                if {![dict exists $byName cg_high] || ![dict exists $byName gain_step]} {
                    continue
                }
                lassign [LowGainCells [dict get $runs upmix values] $corners] cells missing
                lappend body [list computed [dict get $quantities cg_low] none {*}$cells \
                    [dict get $runs upmix source]]
                if {[llength $missing]} {
                    set reason "cg_high or gain_step has no single figure at [join $missing {, }] in this run"
                    lappend notes "The low-mode conversion gain is not run at [join $missing {, }], because $reason."
                    lappend warnings "cg_low: not run at [join $missing {, }], $reason"
                }
                continue
            }
            if {![dict exists $byName $name]} {
                continue
            }
            set row [dict get $byName $name]
            set info [dict get $runs [dict get $row run]]
            set source [expr {[string match model.* [dict get $row figure]] ? "model" : [dict get $info source]}]
            set quantity [expr {[dict exists $quantities $name] ? [dict get $quantities $name] : $name}]
            lassign [RowEntry $row $quantity [dict get $info values] [dict get $info path] $corners $source] \
                line note warning
            lappend body $line
            if {$note ne ""} {
                lappend notes $note
                lappend warnings $warning
            }
        }
        if {[llength $body] == 1} {
            continue
        }
        lappend lines "" $title [string repeat ~ [string length $title]] "" [SimpleTable $body]
        foreach note $notes {
            lappend lines "" $note
        }
    }
    list [join $lines \n]\n $warnings
}

# The netlists of a run in words
proc datasheet::Netlists {folder} {
    lassign [netlists::sources $folder] extracted schematic merged
    set parts {}
    set magic [lmap cell $extracted {expr {$cell in $merged ? [continue] : $cell}}]
    if {[llength $magic]} {
        lappend parts "[join $magic {, }] extracted by Magic (capacitance only)"
    }
    if {[llength $merged]} {
        lappend parts "[join $merged {, }] extracted by Magic with each device's fingers merged (capacitance only)"
    }
    if {[llength $schematic]} {
        lappend parts "the schematic of [join $schematic {, }]"
    }
    join $parts " and "
}

proc datasheet::main {arguments} {
    variable output
    variable upmixLimits
    variable coreLimits
    if {[llength $arguments] ni {1 3} || [string trim [lindex $arguments 0]] eq ""
            || [string first \n [lindex $arguments 0]] >= 0} {
        error "usage: tclsh scripts/datasheet.tcl LABEL \[UPMIX_FOLDER CORE_FOLDER\]"
    }
    lassign $arguments label upmixFolder coreFolder
    if {[llength $arguments] == 1} {
        set upmixFolder build/signoff/upmix
        set coreFolder build/signoff/core
    }
    set upmixFolder [file normalize $upmixFolder]
    set coreFolder [file normalize $coreFolder]
    cd [file join [file dirname [file normalize [info script]]] ..]
    lassign [generate $label $upmixFolder $coreFolder $upmixLimits $coreLimits] text warnings
    foreach warning $warnings {
        puts stderr "datasheet: warning: $warning"
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
