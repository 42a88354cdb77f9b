# Pin order of the xschem symbols against the .subckt lines in spice/

source [file join [file dirname [info script]] datasheet.tcl]

namespace eval symbols {}

# Ports of the .subckt line of CELL in a SPICE file, in its order
proc symbols::ports {spice cell} {
    foreach line [split [datasheet::Slurp $spice] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports] && $name eq $cell} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "no .subckt $cell line in $spice"
}

# Path of a program on PATH. auto_execok is not used because it caches
# what it found.
proc symbols::program {name} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            set path [file join $folder $name]
            if {$folder ne "" && [file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    error "$name is not on PATH"
}

# Netlist SCHEMATIC with xschem in batch into FOLDER and return the netlist's text.
# LIBRARY is searched for symbols ahead of xschem's own devices.
proc symbols::netlist {schematic library folder} {
    set xschem [program xschem]
    if {![file isfile $schematic]} {
        error "missing schematic $schematic"
    }
    set schematic [file normalize $schematic]
    set folder [file normalize $folder]
    set home [file join $folder home]
    file mkdir $home
    set rc [file join $folder xschemrc]
    set log [file join $folder xschem.log]
    set netlist [file join $folder [file rootname [file tail $schematic]].spice]
    file delete $netlist

    set channel [open $rc w]
    puts $channel "set XSCHEM_LIBRARY_PATH [file normalize $library]:\$XSCHEM_SHAREDIR/xschem_library/devices"
    close $channel

    # With --rcfile xschem reads only its system rc and ours, but it still
    # writes its recent files under ~/.xschem, so it gets a HOME of its own.
    set saved [array get ::env HOME]
    set ::env(HOME) $home
    set failed [catch {
        exec $xschem -n -s -q -x -r --rcfile $rc -o $folder $schematic < /dev/null >& $log
    } message options]
    unset ::env(HOME)
    array set ::env $saved

    if {$failed} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind eq "CHILDSTATUS"} {
            set message "exit status $status"
        }
        set reasons [regexp -all -inline -line {^(?:Error|l_s_d|load_schematic).*$} [datasheet::Slurp $log]]
        error "xschem failed on $schematic ($message): [join [lsort -unique $reasons] {; }]"
    }
    if {![file isfile $netlist]} {
        error "xschem wrote no netlist $netlist"
    }
    return [datasheet::Slurp $netlist]
}

# Words of the instance line NAME in a netlist: its nodes, then the cell it calls
proc symbols::instance {text name} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            return [lrange $words 1 end]
        }
    }
    error "no instance line $name in the netlist"
}

# Mismatches between the instance's nodes and the ports of its .subckt, one
# message each, or an empty list when the order is the same.
# The wrapper names every net after the pin it touches.
proc symbols::compare {words ports cell} {
    set nodes [lrange $words 0 end-1]
    set called [lindex $words end]
    set problems {}
    if {$called ne $cell} {
        lappend problems "the instance calls $called, not $cell"
    }
    set count [expr {max([llength $nodes], [llength $ports])}]
    for {set index 0} {$index < $count} {incr index} {
        set node [lindex $nodes $index]
        set port [lindex $ports $index]
        set position [expr {$index + 1}]
        if {$index >= [llength $nodes]} {
            lappend problems "no node $position for the .subckt's $port"
        } elseif {$index >= [llength $ports]} {
            lappend problems "node $position ($node) has no port on the .subckt"
        } elseif {$node ne $port} {
            lappend problems "node $position is $node where the .subckt has $port"
        }
    }
    return $problems
}

# Netlist the wrapper of CELL's symbol and compare it with spice/CELL.spice
proc symbols::check {cell schematic library spice folder} {
    set words [instance [netlist $schematic $library $folder] x1]
    return [compare $words [ports $spice $cell] $cell]
}
