# Crossing runs of bench/crossings.toml, one signoff sim at a time
#   tclsh scripts/crossings.tcl run             every bench at every corner, into build/crossings/table.txt
#   tclsh scripts/crossings.tcl record LABEL    that table as column LABEL of doc/crossings.rst

namespace eval crossings {
    variable config bench/crossings.toml
    variable folder build/crossings
    variable record doc/crossings.rst
    # read device parameters by instance name, which an extracted netlist renumbers
    variable schematicOnly {margins}
    variable begin ".. written by scripts/crossings.tcl"
    variable end ".. end of the written table"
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
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq "\[\[$section\]\]"}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc crossings::Finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}
}

# One signoff sim's output and exit status as {ok figures netlist} or
# {fail reason netlist}. Figures come from its line "BENCH CORNER: a=1, b=2".
proc crossings::parse {bench corner output status} {
    set netlist unknown
    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^Not a sign-off\. ([^;]+);} $line -> words]} {
            set netlist $words
        }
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

proc crossings::run {signoff} {
    variable config
    variable folder
    variable schematicOnly
    set text [Slurp $config]
    set corners [names $text corner]
    set benches [names $text bench]
    if {[llength $corners] == 0 || [llength $benches] == 0} {
        error "$config names no corner or no bench"
    }
    file delete -force $folder
    file mkdir [file join $folder logs]

    set rows {}
    set netlists [dict create]
    set failures 0
    foreach corner $corners {
        foreach bench $benches {
            set command [list $signoff sim $config $bench --corner $corner]
            if {$bench in $schematicOnly} {
                lappend command --schematic
            }
            set status [catch {exec {*}$command 2>@1} output options]
            if {$status != 0} {
                set code [dict get $options -errorcode]
                set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
            }
            Spill [file join $folder logs $bench.$corner.log] "[join $command]\n$output\n"

            lassign [parse $bench $corner $output $status] verdict result netlist
            dict set netlists $bench $netlist
            if {$verdict eq "ok"} {
                foreach {name value} $result {
                    lappend rows [format "%-11s %-17s %-18s %s" $bench $corner $name $value]
                }
            } else {
                incr failures
                lappend rows [format "%-11s %-17s %-18s FAIL %s" $bench $corner - $result]
            }
            puts [lindex $rows end]
        }
    }

    set lines [list "# [Commit]"]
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
