# Merge the parallel fingers of a flat Magic extraction into one device each
# usage: tclsh scripts/merge_fingers.tcl SCHEMATIC FINGERS OUTPUT
#
# Fingers with the same model, gate, bulk, length and the same pair of diffusion nets become one
# device of the summed width and areas with nf set to their count. We never write m, because an
# m copy shares one finger's mismatch draw.

namespace eval merge {}

# Ports of the .subckt line of a schematic, in its order
proc merge::ports {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            return [list $name [regexp -all -inline {\S+} $ports]]
        }
    }
    error "no .subckt line in the schematic"
}

# A Magic node name such as a_n2701_5420# is made safe for ngspice.
proc merge::net {name} {
    if {[regexp {^[A-Za-z0-9_]+$} $name]} {
        return $name
    }
    return "net_[regsub -all {[^A-Za-z0-9_]} $name _]"
}

# SPICE scale suffixes that Magic writes, such as ps=2.2218k
set merge::scale {meg 1e6 t 1e12 g 1e9 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

proc merge::parameters {words} {
    set values {}
    foreach word $words {
        if {![regexp {^([A-Za-z]+)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $word -> key number suffix]
            || ![string is double -strict $number]
            || ![dict exists $::merge::scale [string tolower $suffix]]} {
            error "unreadable parameter '$word'"
        }
        dict set values [string tolower $key] [expr {$number * [dict get $::merge::scale [string tolower $suffix]]}]
    }
    return $values
}

# Returns the merged netlist as text.
proc merge::netlist {schematic fingers} {
    lassign [ports $schematic] cell portList
    set order {}
    set devices [dict create]
    set others {}
    set transistors 0
    set passives 0

    foreach line [split $fingers \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match -nocase .end* $line]} {
            continue
        }
        regsub {\s*\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]

        # transistors: X d g s b model parameters
        if {[string match -nocase X* [lindex $words 0]] && [string match -nocase *fet* [lindex $words 5]]} {
            lassign $words name drain gate source bulk model
            set values [parameters [lrange $words 6 end]]
            foreach key {w l ad as pd ps} {
                if {![dict exists $values $key]} {
                    error "$name has no $key"
                }
            }
            if {[dict exists $values m] || [dict exists $values nf]} {
                error "$name is already merged"
            }
            incr transistors
            set drain [net $drain]
            set source [net $source]
            set key [list $model [net $gate] [net $bulk] [dict get $values l] [lsort [list $drain $source]]]
            if {![dict exists $devices $key]} {
                lappend order $key
                dict set devices $key [dict create drain $drain source $source w 0 ad 0 as 0 pd 0 ps 0 nf 0]
            }
            set device [dict get $devices $key]
            # A finger drawn the other way round gives its drain area to the source.
            if {$drain ne [dict get $device drain]} {
                set values [dict replace $values ad [dict get $values as] as [dict get $values ad] \
                    pd [dict get $values ps] ps [dict get $values pd]]
            }
            foreach key2 {w ad as pd ps} {
                dict set device $key2 [expr {[dict get $device $key2] + [dict get $values $key2]}]
            }
            dict incr device nf
            dict set devices $key $device
            continue
        }

        # resistors and capacitors keep their values, with safe net names
        switch -glob -nocase -- [lindex $words 0] {
            X* {
                # nets up to the model, then the model and its parameters
                set model [lsearch -glob -nocase $words sky130_fd_pr__*]
                set nets [lrange $words 1 [expr {$model - 1}]]
                set tail [lrange $words $model end]
                if {$model < 0 || [llength $nets] < 2 || [llength $tail] < 2} {
                    error "unreadable device line '$line'"
                }
                parameters [lrange $tail 1 end]
                incr passives
            }
            C* {
                if {[llength $words] != 4} {
                    error "unreadable capacitor line '$line'"
                }
                set nets [lrange $words 1 2]
                set tail [lrange $words 3 end]
            }
            default {
                error "unreadable line '$line'"
            }
        }
        set mapped {}
        foreach node $nets {
            lappend mapped [net $node]
        }
        lappend others [join [concat [lindex $words 0] $mapped $tail]]
    }
    # A cell of passives only (upmix_lobias) has no transistor to merge, but an extraction must
    # hold every kind of device that its schematic has.
    if {$transistors == 0 && [regexp -nocase -line {^\s*X\S*\s.*\ssky130_fd_pr__\S*fet\S*\s} $schematic]} {
        error "the extraction holds no transistor"
    }
    if {$transistors + $passives == 0} {
        error "the extraction holds no device"
    }

    set lines [list "* $cell, extracted by Magic with its fingers merged (scripts/merge_fingers.tcl)" \
        ".subckt $cell [join $portList]"]
    set index 0
    foreach key $order {
        set device [dict get $devices $key]
        lassign $key model gate bulk l
        set sizes {}
        foreach key2 {w l nf ad as pd ps} {
            set value [expr {$key2 eq "l" ? $l : [dict get $device $key2]}]
            lappend sizes "$key2=[format %.6g $value]"
        }
        lappend lines "XM$index [dict get $device drain] $gate [dict get $device source] $bulk $model [join $sizes]"
        incr index
    }
    lappend lines {*}$others ".ends $cell"
    return "[join $lines \n]\n"
}

proc merge::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# The schematic's own text, then that of each file it includes, so that a cell of subcells
# (upmix_iqcore) still shows the kinds of device that its extraction must hold. The ports
# come from the first .subckt line, the file's own.
proc merge::schematic {path} {
    set text [read $path]
    set folder [file dirname $path]
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $text] {
        append text \n [schematic [file join $folder $name]]
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl SCHEMATIC FINGERS OUTPUT"
        exit 2
    }
    lassign $argv schematicPath fingersPath outputPath
    if {[catch {
        set text [merge::netlist [merge::schematic $schematicPath] [merge::read $fingersPath]]
        set channel [open $outputPath w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
