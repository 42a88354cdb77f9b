# Tests of scripts/symbols.tcl on the xschem symbols of upmix, upmix_iq and upmix_iqdiv

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts symbols.tcl]
set root [file dirname $here]
set cases [file join $here cases symbols]
set library [file join $root xschem]
set scratch [file join $root build symbols-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc Wrapper {cell} {
    file join $::cases ${cell}_wrap.sch
}

proc Spice {cell} {
    file join $::root spice $cell.spice
}

proc Folder {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    return $folder
}

# A copy of a committed symbol in its own folder with the pin boxes of FIRST
# and SECOND traded in the file, which is the order xschem netlists them in.
proc Swapped {cell first second folder} {
    set lines [split [datasheet::Slurp [file join $::library $cell.sym]] \n]
    set a [lsearch -glob $lines "B 5 *name=$first dir=*"]
    set b [lsearch -glob $lines "B 5 *name=$second dir=*"]
    if {$a < 0 || $b < 0 || [string first "xschem version=" [lindex $lines 0]] < 0} {
        error "no pins $first and $second in $cell.sym"
    }
    set pinA [lindex $lines $a]
    lset lines $a [lindex $lines $b]
    lset lines $b $pinA
    set version [string range [lindex $lines 0] 0 end-1]
    lset lines 0 "$version\n* Deliberate test bug: $first and $second trade places in the pin order.\n\}"
    set channel [open [file join $folder $cell.sym] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Committed symbols
test symbols-upmix {upmix.sym netlists its pins in the .subckt's order} -body {
    symbols::check upmix [Wrapper upmix] $library [Spice upmix] [Folder upmix]
} -result {}

test symbols-upmix-iq {upmix_iq.sym netlists its pins in the .subckt's order} -body {
    symbols::check upmix_iq [Wrapper upmix_iq] $library [Spice upmix_iq] [Folder upmix_iq]
} -result {}

test symbols-upmix-iqdiv {upmix_iqdiv.sym netlists its pins in the .subckt's order} -body {
    symbols::check upmix_iqdiv [Wrapper upmix_iqdiv] $library [Spice upmix_iqdiv] [Folder upmix_iqdiv]
} -result {}

test symbols-instance {the instance line of upmix_iq as xschem writes it} -body {
    symbols::instance [symbols::netlist [Wrapper upmix_iq] $library [Folder instance]] x1
} -result {IFIP IFIN IFQP IFQN LOIP LOIN LOQP LOQN MODE IREF RFP RFN VDD VSS upmix_iq}

test symbols-instance-iqdiv {the instance line of upmix_iqdiv as xschem writes it} -body {
    symbols::instance [symbols::netlist [Wrapper upmix_iqdiv] $library [Folder instance-iqdiv]] x1
} -result {IFIP IFIN IFQP IFQN LO2P LO2N MODE IREF RFP RFN VDD VSS upmix_iqdiv}

test symbols-no-subckt {the netlist calls the cells from spice/ and defines none of its own} -body {
    list [regexp -line {^\s*\.subckt} [symbols::netlist [Wrapper upmix] $library [Folder own-upmix]]] \
        [regexp -line {^\s*\.subckt} [symbols::netlist [Wrapper upmix_iq] $library [Folder own-upmix-iq]]] \
        [regexp -line {^\s*\.subckt} [symbols::netlist [Wrapper upmix_iqdiv] $library [Folder own-upmix-iqdiv]]]
} -result {0 0 0}

test symbols-ports {the .subckt line of upmix_iq is read in its order} -body {
    symbols::ports [Spice upmix_iq] upmix_iq
} -result {IFIP IFIN IFQP IFQN LOIP LOIN LOQP LOQN MODE IREF RFP RFN VDD VSS}

test symbols-ports-iqdiv {the .subckt line of upmix_iqdiv is read in its order} -body {
    symbols::ports [Spice upmix_iqdiv] upmix_iqdiv
} -result {IFIP IFIN IFQP IFQN LO2P LO2N MODE IREF RFP RFN VDD VSS}

# Planted swaps
test symbols-swapped-lo {a copy of upmix_iq.sym with LOIP and LOQP swapped is caught} -body {
    set folder [Folder swapped-lo]
    Swapped upmix_iq LOIP LOQP $folder
    symbols::check upmix_iq [Wrapper upmix_iq] $folder [Spice upmix_iq] $folder
} -result {{node 5 is LOQP where the .subckt has LOIP} {node 7 is LOIP where the .subckt has LOQP}}

test symbols-swapped-if {a copy of upmix_iq.sym with IFIP and IFQP swapped is caught} -body {
    set folder [Folder swapped-if]
    Swapped upmix_iq IFIP IFQP $folder
    symbols::check upmix_iq [Wrapper upmix_iq] $folder [Spice upmix_iq] $folder
} -result {{node 1 is IFQP where the .subckt has IFIP} {node 3 is IFIP where the .subckt has IFQP}}

test symbols-swapped-upmix {a copy of upmix.sym with RFP and RFN swapped is caught} -body {
    set folder [Folder swapped-rf]
    Swapped upmix RFP RFN $folder
    symbols::check upmix [Wrapper upmix] $folder [Spice upmix] $folder
} -result {{node 7 is RFN where the .subckt has RFP} {node 8 is RFP where the .subckt has RFN}}

test symbols-swapped-lo2 {a copy of upmix_iqdiv.sym with LO2P and LO2N swapped is caught} -body {
    set folder [Folder swapped-lo2]
    Swapped upmix_iqdiv LO2P LO2N $folder
    symbols::check upmix_iqdiv [Wrapper upmix_iqdiv] $folder [Spice upmix_iqdiv] $folder
} -result {{node 5 is LO2N where the .subckt has LO2P} {node 6 is LO2P where the .subckt has LO2N}}

test symbols-swapped-iqdiv-if {a copy of upmix_iqdiv.sym with IFIP and IFQP swapped is caught} -body {
    set folder [Folder swapped-iqdiv-if]
    Swapped upmix_iqdiv IFIP IFQP $folder
    symbols::check upmix_iqdiv [Wrapper upmix_iqdiv] $folder [Spice upmix_iqdiv] $folder
} -result {{node 1 is IFQP where the .subckt has IFIP} {node 3 is IFIP where the .subckt has IFQP}}

test symbols-swapped-iqdiv-rf {a copy of upmix_iqdiv.sym with RFP and RFN swapped is caught} -body {
    set folder [Folder swapped-iqdiv-rf]
    Swapped upmix_iqdiv RFP RFN $folder
    symbols::check upmix_iqdiv [Wrapper upmix_iqdiv] $folder [Spice upmix_iqdiv] $folder
} -result {{node 9 is RFN where the .subckt has RFP} {node 10 is RFP where the .subckt has RFN}}

# Comparison
test symbols-compare-cell {an instance of another cell is a mismatch} -body {
    symbols::compare {A B other} {A B} upmix
} -result {{the instance calls other, not upmix}}

test symbols-compare-short {a missing node is a mismatch} -body {
    symbols::compare {A upmix} {A B} upmix
} -result {{no node 2 for the .subckt's B}}

test symbols-compare-long {an extra node is a mismatch} -body {
    symbols::compare {A B C upmix} {A B} upmix
} -result {{node 3 (C) has no port on the .subckt}}

# Missing or broken inputs
test symbols-missing-symbol {a library without the symbol makes xschem fail} -body {
    symbols::check upmix_iq [Wrapper upmix_iq] [Folder empty] [Spice upmix_iq] [Folder missing]
} -returnCodes error -match glob -result {xschem failed on *Symbol not found: upmix_iq.sym*}

test symbols-no-instance {a netlist without the instance line is refused} -body {
    catch {symbols::netlist [Wrapper upmix_iq] [Folder empty] [Folder missing-line]}
    symbols::instance [datasheet::Slurp [file join $scratch missing-line upmix_iq_wrap.spice]] x1
} -returnCodes error -result {no instance line x1 in the netlist}

test symbols-no-xschem {xschem missing from PATH is an error} -setup {
    set path $::env(PATH)
    set ::env(PATH) [Folder nothing]
} -body {
    symbols::check upmix [Wrapper upmix] $library [Spice upmix] [Folder no-xschem]
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {xschem is not on PATH}

test symbols-no-schematic {a missing wrapper is an error} -body {
    symbols::netlist [file join $cases none_wrap.sch] $library [Folder no-schematic]
} -returnCodes error -match glob -result {missing schematic *none_wrap.sch}

test symbols-no-spice {a missing SPICE file is an error} -body {
    symbols::ports [file join $cases none.spice] upmix
} -returnCodes error -match glob -result {*none.spice: no such file}

test symbols-no-cell {a SPICE file without the cell's .subckt is an error} -body {
    symbols::ports [Spice upmix] upmix_iq
} -returnCodes error -result "no .subckt upmix_iq line in [Spice upmix]"

file delete -force $scratch
cleanupTests
