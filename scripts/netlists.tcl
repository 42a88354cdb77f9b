# Cells of a sign-off run, by the netlist it simulated of each

namespace eval netlists {}

# How signoff marks an extracted netlist of CELL: "extracted by Magic" for
# its own extraction, "extracted by the project" for one handed to it by the
# cell's extracted key (our merged extraction). Returns magic, merged or "".
proc netlists::extraction {text cell} {
    if {[regexp -line "^\\* $cell, extracted by Magic" $text]} {
        return magic
    }
    if {[regexp -line "^\\* $cell, extracted by the project" $text]} {
        return merged
    }
    return ""
}

# Returns {extracted schematic merged}: the cells whose netlist under
# FOLDER/netlists was extracted from the layout, those simulated from their
# schematic, and those of the extracted whose fingers were merged.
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
        switch -- [extraction $first $name] {
            merged {lappend merged $name}
            magic {}
            default {error "$path: can't tell how it was made from its first line \"$first\""}
        }
        lappend extracted $name
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "[file join $folder netlists]: no netlists"
    }
    return [list $extracted $schematic $merged]
}
