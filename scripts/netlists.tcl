# Cells of a sign-off run, by the netlist it simulated of each

namespace eval netlists {}

# Returns {extracted schematic}: the cells whose netlist under FOLDER/netlists
# Magic extracted from the layout, and those simulated from their schematic.
proc netlists::sources {folder} {
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]] {
        set name [file rootname [file tail $path]]
        if {[string match *.schematic $name]} {
            lappend schematic [file rootname $name]
            continue
        }
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {![string match "*extracted by Magic*" $first]} {
            error "$path: can't tell how it was made from its first line \"$first\""
        }
        lappend extracted $name
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "[file join $folder netlists]: no netlists"
    }
    return [list $extracted $schematic]
}
