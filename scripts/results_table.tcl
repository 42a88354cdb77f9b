# Writes the README's results table from a sign-off run's report and values
#   tclsh scripts/results_table.tcl build/signoff/upmix signoff/upmix.limits.toml signoff/upmix.toml
#   tclsh scripts/results_table.tcl build/signoff/core signoff/core.limits.toml signoff/core.toml
package require json
source [file join [file dirname [info script]] netlists.tcl]

set corners {tt ss_cold ss_hot ff_cold}

proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of the configuration files, in order: name, unit, min, max, stretch
proc Rows {paths} {
    set rows {}
    foreach path $paths {
        set row ""
        foreach line [split [Slurp $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$row ne ""} {
                    lappend rows $row
                }
                set row [expr {$line eq {[[spec]]} ? [dict create stretch false] : ""}]
                continue
            }
            if {$row ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
                dict set row $key $value
            }
        }
        if {$row ne ""} {
            lappend rows $row
        }
    }
    return $rows
}

proc Limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return "[join $parts {, }] [dict get $row unit]"
}

proc Meets {row value} {
    expr {(![dict exists $row min] || $value >= [dict get $row min])
        && (![dict exists $row max] || $value <= [dict get $row max])}
}

# Worst of a list of values against the row's bound
proc Worst {row values} {
    set sorted [lsort -real $values]
    expr {[dict exists $row min] && ![dict exists $row max] ? [lindex $sorted 0] : [lindex $sorted end]}
}

lassign $argv folder
set report [json::json2dict [Slurp [file join $folder report.json]]]
set statuses [dict create]
foreach item [dict get $report checks spec items] {
    dict set statuses [dict get $item name] [dict get $item status]
}

set values [dict create]
foreach line [lrange [split [string trim [Slurp [file join $folder spec values.csv]]] \n] 1 end] {
    lassign [split $line ,] name where value
    dict lappend values $name [list $where $value]
}

# Netlist of each cell, from the files the run simulated
lassign [netlists::sources $folder] extracted schematic
set parts {}
if {[llength $extracted]} {
    lappend parts "extracted from the layout: [join $extracted {, }]"
}
if {[llength $schematic]} {
    lappend parts "schematic: [join $schematic {, }]"
}
puts "Netlists of this run ([join $parts {; }])."
puts ""

# Source of a transistor figure: the core's netlist decides, because every row runs the core.
set transistors [expr {[llength $extracted] ? "extracted layout" : "schematic"}]

puts "| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |"
puts "|---|---|---|---|---|---|---|---|"
foreach row [Rows [lrange $argv 1 end]] {
    set name [dict get $row name]
    set cells {}
    foreach corner $corners {
        set found {}
        if {[dict exists $values $name]} {
            foreach entry [dict get $values $name] {
                lassign $entry where value
                if {$where eq $corner || [string match "$corner *" $where]} {
                    lappend found $value
                }
            }
        }
        if {[llength $found] == 0} {
            lappend cells "-"
        } elseif {[llength $found] == 1} {
            lappend cells [format %.4g [lindex $found 0]]
        } else {
            set sorted [lsort -real $found]
            lappend cells "[format %.4g [lindex $sorted 0]] to [format %.4g [lindex $sorted end]] ([llength $found] runs)"
        }
    }

    if {[dict get $row stretch]} {
        if {![dict exists $values $name]} {
            set status "stretch, not built"
        } else {
            set all {}
            foreach entry [dict get $values $name] {
                lappend all [lindex $entry 1]
            }
            set status [expr {[Meets $row [Worst $row $all]] ? "stretch, met" : "stretch, missed"}]
        }
    } elseif {![dict exists $statuses $name]} {
        set status "not judged"
    } elseif {[dict get $statuses $name] eq "pass"} {
        set status met
    } elseif {![dict exists $values $name]} {
        set status "not built (pending)"
    } else {
        set status "missed (pending)"
    }
    set source [expr {[string match model.* [dict get $row figure]] ? "model" : $transistors}]
    puts "| $name | [Limit $row] | [join $cells { | }] | $source | $status |"
}
