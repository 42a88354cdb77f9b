# Cells of a sign-off run, by the netlist it simulated of each

namespace eval netlists {}

# Returns {extracted schematic merged}: the cells whose netlist under
# FOLDER/netlists was extracted from the layout, those simulated from their
# schematic, and those of the extracted whose fingers were merged.
# signoff marks Magic's own extraction "extracted by Magic" and a netlist
# handed to it by a cell's extracted key (our merged extraction) "extracted by
# the project".
proc netlists::sources {folder} {
    set extracted {}
    set schematic {}
    set merged {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]] {
        set name [file rootname [file tail $path]]
        if {[string match *.schematic $name]} {
            lappend schematic [file rootname $name]
            continue
        }
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {[string match "*extracted by the project*" $first]} {
            lappend merged $name
        } elseif {![string match "*extracted by Magic*" $first]} {
            error "$path: can't tell how it was made from its first line \"$first\""
        }
        lappend extracted $name
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "[file join $folder netlists]: no netlists"
    }
    return [list $extracted $schematic $merged]
}
