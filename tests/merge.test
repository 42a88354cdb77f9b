# Tests of scripts/merge_fingers.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_fingers.tcl]
set cases [file join $here cases merge]

proc Case {name} {
    merge::read [file join $::cases $name]
}

proc Merged {fingers} {
    merge::netlist [Case schematic.spice] [Case $fingers]
}

# The line of the device whose drain and source are these nets, in either order
proc DeviceLine {text drain source} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match XM* [lindex $words 0]] \
            && [lsort [list [lindex $words 1] [lindex $words 3]]] eq [lsort [list $drain $source]]} {
            return $line
        }
    }
    return ""
}

proc Value {line key} {
    regexp "(?:^| )$key=(\\S+)" $line -> value
    return $value
}

test merge-ports {the subckt line takes the schematic's name and port order} -body {
    set text [Merged fingers.spice]
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt cell A B G S VSS}

test merge-widths {two fingers become one device of twice the width and nf 2} -body {
    set line [DeviceLine [Merged fingers.spice] A S]
    list [Value $line w] [Value $line nf] [Value $line l]
} -result {6 2 0.15}

test merge-swapped {a finger drawn the other way round adds its source area to the drain} -body {
    set line [DeviceLine [Merged fingers.spice] A S]
    # X0 has its drain on A (ad 0.5) and X1 its source on A (as 0.6).
    if {[lindex $line 1] eq "A"} {
        list [Value $line ad] [Value $line as] [Value $line pd] [Value $line ps]
    } else {
        list [Value $line as] [Value $line ad] [Value $line ps] [Value $line pd]
    }
} -result {1.1 1.3 7 8}

test merge-apart {a finger on other nets stays its own device} -body {
    set line [DeviceLine [Merged fingers.spice] B S]
    list [Value $line w] [Value $line nf] [Value $line ad] [Value $line as]
} -result {3 1 0.7 0.8}

test merge-no-m {no device is written with m} -body {
    regexp -nocase {\sm=} [Merged fingers.spice]
} -result 0

test merge-passives {resistors and capacitors keep their values, with safe names} -body {
    set text [Merged fingers.spice]
    list [regexp -line {^X3 net_a_10_20_ VSS sky130_fd_pr__res_generic_po w=1 l=2$} $text] \
        [regexp -line {^C0 A B 1.5f$} $text] [regexp -line {^C1 net_a_10_20_ VSS 0.25f$} $text]
} -result {1 1 1}

test merge-suffix {a size with a scale suffix is read at its value} -body {
    set line [DeviceLine [Merged fingers_units.spice] A S]
    # X0 has its source on S (as 1.2k, ps 2.2218k); X1 is drawn the other way round with w 3000m.
    if {[lindex $line 1] eq "A"} {
        list [Value $line w] [Value $line l] [Value $line as] [Value $line ps]
    } else {
        list [Value $line w] [Value $line l] [Value $line ad] [Value $line pd]
    }
} -result {6 0.15 1200.4 2223.8}

test merge-body-resistor {a resistor with a body terminal and a length only keeps its three nets} -body {
    regexp -line {^X2 net_a_10_20_ B VSS sky130_fd_pr__res_high_po_0p69 l=13.7$} [Merged fingers_units.spice]
} -result 1

test merge-bad-suffix {a passive's size with an unknown suffix fails} -body {
    Merged fingers_bad_suffix.spice
} -returnCodes error -match glob -result {unreadable parameter 'l=13.7x'}

test merge-garbled {an unreadable size fails} -body {
    Merged fingers_garbled.spice
} -returnCodes error -match glob -result {unreadable parameter*}

test merge-multiplied {an extraction that is merged already with m fails} -body {
    Merged fingers_multiplied.spice
} -returnCodes error -match glob -result {*already merged}

test merge-empty {an extraction with no transistor fails} -body {
    Merged fingers_no_transistor.spice
} -returnCodes error -result {the extraction holds no transistor}

test merge-passives-only {a cell of passives only keeps them all} -body {
    set text [merge::netlist [Case passives_schematic.spice] [Case passives.spice]]
    list [regexp -line {^X0 A B VSS sky130_fd_pr__res_high_po_0p69 l=13.7$} $text] \
        [regexp -line {^X1 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10$} $text] [regexp -line {^C0 A VSS 0.5f$} $text]
} -result {1 1 1}

test merge-no-device {an extraction of wire capacitance only fails} -body {
    merge::netlist [Case passives_schematic.spice] [Case capacitances_only.spice]
} -returnCodes error -result {the extraction holds no device}

test merge-instances {fingers of two instances of one subcell stay two devices, on their own sources} -body {
    set text [merge::netlist [merge::schematic [file join $cases instances_schematic.spice]] [Case instances.spice]]
    set lineI [DeviceLine $text DI net_xi_S]
    set lineQ [DeviceLine $text DQ net_xq_S]
    list [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] \
        [Value $lineI w] [Value $lineI nf] [Value $lineQ w] [Value $lineQ nf] [regexp -all -line {^XM} $text]
} -result {{.subckt pair DI DQ G VSS} 6 2 6 2 2}

test merge-included-transistor {a schematic's included subcell still asks for a transistor} -body {
    merge::netlist [merge::schematic [file join $cases instances_schematic.spice]] [Case instances_no_transistor.spice]
} -returnCodes error -result {the extraction holds no transistor}

test merge-included-missing {a schematic whose included file is missing fails} -body {
    merge::schematic [file join $cases instances_missing.spice]
} -returnCodes error -match glob -result {couldn't open*nothing.spice*}

test merge-no-subckt {a schematic without a .subckt line fails} -body {
    merge::netlist "* nothing\n" [Case fingers.spice]
} -returnCodes error -result {no .subckt line in the schematic}

test merge-missing {a missing file fails} -body {
    Case nothing.spice
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
