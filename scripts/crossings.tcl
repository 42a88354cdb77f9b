# Crossing runs of bench/crossings.toml (upmix) and bench/crossings_iq.toml (upmix_iq), one signoff sim at a time
#   tclsh scripts/crossings.tcl run             every bench at every corner, then the seed runs, into build/crossings/table.txt
#   tclsh scripts/crossings.tcl record LABEL    that table as column LABEL of doc/crossings.rst
source [file join [file dirname [info script]] datasheet.tcl]

namespace eval crossings {
    variable configs {bench/crossings.toml bench/crossings_iq.toml}
    variable folder build/crossings
    variable record doc/crossings.rst
    # read device parameters by instance name, which an extracted netlist renumbers
    variable schematicOnly {margins}
    variable begin ".. written by scripts/crossings.tcl"
    variable end ".. end of the written table"
    variable includeDepth 8
}

proc crossings::Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::Spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Names of the [[corner]] or [[bench]] tables, in file order
proc crossings::names {text section} {
    set names {}
    foreach table [Tables $text $section] {
        if {[dict exists $table name]} {
            lappend names [String [dict get $table name]]
        }
    }
    return $names
}

# Each [[SECTION]] table of a TOML text as a dict of key to its value as written
proc crossings::Tables {text section} {
    set tables {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend tables $table
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set table [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set table $key [string trim $value]
        }
    }
    if {$inside} {
        lappend tables $table
    }
    return $tables
}

# A TOML string or array of strings as a Tcl list
proc crossings::Strings {value} {
    if {[regexp {^\[(.*)\]$} $value -> items]} {
        set result {}
        foreach item [split $items ,] {
            if {[string trim $item] ne ""} {
                lappend result [String [string trim $item]]
            }
        }
        return $result
    }
    list [String $value]
}

proc crossings::String {value} {
    if {![regexp {^"([^"]*)"$} $value -> text]} {
        error "not a string: $value"
    }
    return $text
}

# Texts of a configuration and of every file it includes, the configuration first
proc crossings::configuration {path {depth 0}} {
    variable includeDepth
    if {$depth > $includeDepth} {
        error "$path: includes nest deeper than $includeDepth files"
    }
    if {![file readable $path]} {
        error "configuration $path can't be read"
    }
    set text [Slurp $path]
    set texts [list $text]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            break
        }
        if {[regexp {^include\s*=\s*(.*)$} $line -> value]} {
            foreach included [Strings [string trim $value]] {
                lappend texts {*}[configuration $included [expr {$depth + 1}]]
            }
        }
    }
    return $texts
}

proc crossings::all_names {texts section} {
    set names {}
    foreach text $texts {
        lappend names {*}[names $text $section]
    }
    return $names
}

# Rows with samples of a configuration's texts, each {row bench figure samples corners}
proc crossings::seed_rows {texts corners} {
    set rows {}
    foreach text $texts {
        foreach table [Tables $text spec] {
            if {![dict exists $table samples]} {
                continue
            }
            set row [String [dict get $table name]]
            if {![regexp {^(\w+)\.(\w+)$} [String [dict get $table figure]] -> bench figure]} {
                error "row $row: figure is not BENCH.NAME"
            }
            set samples [dict get $table samples]
            if {![string is integer -strict $samples] || $samples < 2} {
                error "row $row: samples \"$samples\" is not a count of 2 or more"
            }
            if {![dict exists $table corners]} {
                error "row $row: seeds need their corners"
            }
            set rowCorners [Strings [dict get $table corners]]
            foreach corner $rowCorners {
                if {$corner ni $corners} {
                    error "row $row: unknown corner $corner"
                }
            }
            lappend rows [list $row $bench $figure $samples $rowCorners]
        }
    }
    return $rows
}

# Lowest and highest value over the seeds of each row at each of its corners, with their seeds,
# as run-table rows {corner.seeds figure.statistic value}. VALUES is a values.csv as the
# datasheet reads it. Every seed from 1 to the row's count must be there exactly once.
proc crossings::seed_figures {rows values} {
    set order {}
    foreach row $rows {
        foreach corner [lindex $row 4] {
            if {$corner ni $order} {
                lappend order $corner
            }
        }
    }

    set result {}
    foreach corner $order {
        foreach row $rows {
            lassign $row name bench figure samples corners
            if {$corner ni $corners} {
                continue
            }
            if {![dict exists $values $name]} {
                error "no seed figures of row $name"
            }
            set seeds {}
            foreach entry [dict get $values $name] {
                lassign $entry entryCorner where value
                if {$entryCorner ne $corner} {
                    continue
                }
                if {![regexp "^$corner sample (\\d+)\$" $where -> seed]} {
                    error "row $name: \"$where\" is not a seed"
                }
                lappend seeds [list $seed $value]
            }
            set numbers [lsort -integer [lmap entry $seeds {lindex $entry 0}]]
            set expected {}
            for {set seed 1} {$seed <= $samples} {incr seed} {
                lappend expected $seed
            }
            if {$numbers ne $expected} {
                error "row $name at $corner: seeds [join $numbers ,] where 1 to $samples were asked"
            }

            set bySeed [lsort -integer -index 0 $seeds]
            lassign [lindex [lsort -real -index 1 $bySeed] 0] lowSeed low
            lassign [lindex [lsort -real -decreasing -index 1 $bySeed] 0] highSeed high
            lappend result [list $corner.seeds $figure.lowest $low] \
                [list $corner.seeds $figure.lowest_seed $lowSeed] \
                [list $corner.seeds $figure.highest $high] \
                [list $corner.seeds $figure.highest_seed $highSeed]
        }
    }
    return $result
}

proc crossings::Finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}
}

proc crossings::Netlist {output} {
    foreach line [split $output \n] {
        if {[regexp {^Not a sign-off\. ([^;]+);} $line -> words]} {
            return $words
        }
    }
    return unknown
}

# One signoff sim's output and exit status as {ok figures netlist} or
# {fail reason netlist}. Figures come from its line "BENCH CORNER: a=1, b=2".
proc crossings::parse {bench corner output status} {
    set netlist [Netlist $output]
    set summary ""
    foreach line [split $output \n] {
        if {[string match "$bench $corner: *" $line]} {
            set summary [string range $line [string length "$bench $corner: "] end]
        }
    }
    set first [lindex [split [string trim $output] \n] 0]
    if {$status != 0} {
        return [list fail "exit status $status: $first" $netlist]
    }
    if {$summary eq ""} {
        return [list fail "no figure line: $first" $netlist]
    }

    set figures {}
    foreach item [split $summary ,] {
        set item [string trim $item]
        if {![regexp {^(\w+)=(\S+)$} $item -> name value] || ![Finite $value]} {
            return [list fail "unparsed figure: $summary" $netlist]
        }
        lappend figures $name $value
    }
    return [list ok $figures $netlist]
}

proc crossings::Commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "unknown commit"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes]} {
        return "$commit, state unknown"
    }
    expr {$changes eq "" ? "$commit, tree clean" : "$commit, with uncommitted changes"}
}

# One signoff sim, logged, as {status output}
proc crossings::Sim {command log} {
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    Spill $log "[join $command]\n$output\n"
    list $status $output
}

proc crossings::Row {bench corner name value} {
    format "%-13s %-20s %-26s %s" $bench $corner $name $value
}

proc crossings::run {signoff} {
    variable configs
    variable folder
    variable schematicOnly
    set plans {}
    set seen {}
    foreach config $configs {
        set texts [configuration $config]
        set corners [all_names $texts corner]
        set benches [all_names $texts bench]
        if {[llength $corners] == 0 || [llength $benches] == 0} {
            error "$config names no corner or no bench"
        }
        foreach bench $benches {
            if {$bench in $seen} {
                error "bench $bench is in two configurations, so the table can't tell them apart"
            }
            lappend seen $bench
        }
        lappend plans [list $config $corners $benches [seed_rows $texts $corners]]
    }
    file delete -force $folder
    file mkdir [file join $folder logs]

    set rows {}
    set netlists [dict create]
    set failures 0
    foreach plan $plans {
        lassign $plan config corners benches
        foreach corner $corners {
            foreach bench $benches {
                set command [list $signoff sim $config $bench --corner $corner --samples 0]
                if {$bench in $schematicOnly} {
                    lappend command --schematic
                }
                lassign [Sim $command [file join $folder logs $bench.$corner.log]] status output

                lassign [parse $bench $corner $output $status] verdict result netlist
                dict set netlists $bench $netlist
                if {$verdict eq "ok"} {
                    foreach {name value} $result {
                        lappend rows [Row $bench $corner $name $value]
                    }
                } else {
                    incr failures
                    lappend rows [Row $bench $corner - "FAIL $result"]
                }
                puts [lindex $rows end]
            }
        }
    }

    # seeds, one run of each bench that a row with samples names
    foreach plan $plans {
        lassign $plan config corners benches seedRows
        set seedBenches {}
        foreach row $seedRows {
            if {[lindex $row 1] ni $seedBenches} {
                lappend seedBenches [lindex $row 1]
            }
        }
        foreach bench $seedBenches {
            set rowsHere [lsearch -all -inline -exact -index 1 $seedRows $bench]
            set out [file join $folder seeds $bench]
            set command [list $signoff sim $config $bench -j 1 --out $out]
            lassign [Sim $command [file join $folder logs $bench.seeds.log]] status output
            dict set netlists "$bench seeds" [Netlist $output]

            set reason ""
            if {$status != 0} {
                set reason "exit status $status: [lindex [split [string trim $output] \n] 0]"
            } elseif {[catch {
                set figures [seed_figures $rowsHere \
                    [datasheet::read_values [file join $out spec values.csv] $corners]]
            } message]} {
                set reason $message
            }

            if {$reason eq ""} {
                foreach figure $figures {
                    lappend rows [Row $bench {*}$figure]
                    puts [lindex $rows end]
                }
            } else {
                incr failures
                foreach corner [lsort -unique [concat {*}[lmap row $rowsHere {lindex $row 4}]]] {
                    lappend rows [Row $bench $corner.seeds - "FAIL $reason"]
                    puts [lindex $rows end]
                }
            }
        }
    }

    set lines [list "# [Commit]"]
    foreach plan $plans {
        lappend lines "# [lindex $plan 0]: [join [lindex $plan 2]]"
    }
    dict for {bench netlist} $netlists {
        lappend lines "# $bench: $netlist"
    }
    Spill [file join $folder table.txt] [join [concat $lines $rows] \n]\n
    puts "[llength $rows] rows, $failures failed runs, in [file join $folder table.txt]"
    return $failures
}

# A run table as a dict of {bench figure corner} to value, failed runs as {bench corner}
proc crossings::read_run {text} {
    set values [dict create]
    set failed {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words bench corner name value
        if {[llength $words] >= 4 && $value eq "FAIL"} {
            lappend failed [list $bench $corner]
        } elseif {[llength $words] == 4 && [Finite $value]} {
            dict set values [list $bench $name $corner] $value
        } else {
            error "unparsed line of the run table: $line"
        }
    }
    if {[dict size $values] == 0 && [llength $failed] == 0} {
        error "the run table holds no row"
    }
    list $values $failed
}

# The written table of the record as {labels rows}, each row {bench figure corner cells}
proc crossings::read_record {text} {
    variable begin
    variable end
    set labels {}
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "$begin*" $line]} {
            set inside 1
        } elseif {[string match "$end*" $line]} {
            set inside 0
        } elseif {$inside && [string trim $line] ne "" && ![regexp {^[= ]+$} $line]
                && ![string match ..* $line] && ![string match "   *" $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {$labels eq ""} {
                set labels [lrange $words 3 end]
            } elseif {[llength $words] != 3 + [llength $labels]} {
                error "unparsed line of the record's table: $line"
            } else {
                lappend rows [list {*}[lrange $words 0 2] [lrange $words 3 end]]
            }
        }
    }
    list $labels $rows
}

# The record's rows with the run as column LABEL, which replaces a column of that name
proc crossings::merge {labels rows label values failed} {
    set column [lsearch -exact $labels $label]
    if {$column < 0} {
        lappend labels $label
        set column [expr {[llength $labels] - 1}]
    }

    set table [dict create]
    set order {}
    foreach row $rows {
        lassign $row bench name corner cells
        dict set table [list $bench $name $corner] $cells
        lappend order [list $bench $name $corner]
    }
    foreach key [dict keys $values] {
        if {![dict exists $table $key]} {
            dict set table $key {}
            lappend order $key
        }
    }
    foreach pair $failed {
        lassign $pair bench corner
        set known 0
        foreach key $order {
            if {[lindex $key 0] eq $bench && [lindex $key 2] eq $corner} {
                set known 1
            }
        }
        if {!$known} {
            dict set table [list $bench - $corner] {}
            lappend order [list $bench - $corner]
        }
    }

    set merged {}
    foreach key $order {
        lassign $key bench name corner
        set cells [dict get $table $key]
        while {[llength $cells] < [llength $labels]} {
            lappend cells absent
        }
        if {[list $bench $corner] in $failed} {
            lset cells $column FAIL
        } elseif {[dict exists $values $key]} {
            lset cells $column [dict get $values $key]
        } else {
            lset cells $column absent
        }
        lappend merged [list $bench $name $corner $cells]
    }
    list $labels $merged
}

# An RST simple table of the merged rows, between the markers
proc crossings::write_record {labels rows} {
    variable begin
    variable end
    set header [list bench figure corner {*}$labels]
    set widths {}
    foreach word $header {
        lappend widths [string length $word]
    }
    foreach row $rows {
        lassign $row bench name corner cells
        set index 0
        foreach word [list $bench $name $corner {*}$cells] {
            lset widths $index [expr {max([lindex $widths $index], [string length $word])}]
            incr index
        }
    }

    set border {}
    foreach width $widths {
        lappend border [string repeat = $width]
    }
    set border [join $border "  "]
    set lines [list $begin "" $border [Line $widths $header] $border]
    foreach row $rows {
        lassign $row bench name corner cells
        lappend lines [Line $widths [list $bench $name $corner {*}$cells]]
    }
    lappend lines $border "" $end
    join $lines \n
}

proc crossings::Line {widths words} {
    set cells {}
    foreach width $widths word $words {
        lappend cells [format "%-${width}s" $word]
    }
    string trimright [join $cells "  "]
}

proc crossings::record {label} {
    variable folder
    variable record
    variable begin
    variable end
    if {![regexp {^\w+$} $label]} {
        error "a column label is one word: \"$label\""
    }
    lassign [read_run [Slurp [file join $folder table.txt]]] values failed
    set text [Slurp $record]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$record has no written table between its markers"
    }
    lassign [read_record $text] labels rows
    lassign [merge $labels $rows $label $values $failed] labels rows
    set last [expr {$last + [string length $end]}]
    Spill $record [string replace $text $first [expr {$last - 1}] [write_record $labels $rows]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file join [file dirname [info script]] ..]
    set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
    if {[catch {
        switch -- [lindex $argv 0] {
            run {
                exit [expr {[crossings::run $signoff] > 0}]
            }
            record {
                if {[llength $argv] != 2} {
                    error "usage: tclsh scripts/crossings.tcl record LABEL"
                }
                crossings::record [lindex $argv 1]
            }
            default {
                error "usage: tclsh scripts/crossings.tcl run | record LABEL"
            }
        }
    } message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
