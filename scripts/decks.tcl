# Decks built from the sign-off benches, for the project's command benches

namespace eval decks {}

# The top subcircuit (upmix of spice/upmix.spice, or upmix_iq of
# spice/upmix_iq.spice), without the includes around it, because a run's
# netlist supplies the leaf cells.
proc decks::top_cell {upmixText {cell upmix}} {
    set top {}
    set inside 0
    foreach line [split $upmixText \n] {
        if {[string match -nocase ".subckt $cell *" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend top $line
        }
        if {$inside && [string match -nocase ".ends*" $line]} {
            break
        }
    }
    if {![string match -nocase ".ends*" [lindex $top end]]} {
        error "spice/$cell.spice holds no whole subcircuit $cell"
    }
    return [join $top \n]
}

# The circuit part of a sign-off deck (between its title line and .control),
# with the run's header and netlist and the top cell in place of its include.
# With no cell named, the deck includes leaf cells alone, and the header and
# netlist take the place of the first of those includes.
proc decks::circuit {deckText upmixText header netlist {cell upmix}} {
    set lines [split $deckText \n]
    set stop [lsearch -exact $lines .control]
    if {$stop < 1} {
        error "the deck has no .control line"
    }
    # comments go, because some name the sign-off deck's own windows
    set body {}
    foreach line [lrange $lines 1 [expr {$stop - 1}]] {
        if {![string match "\\**" $line]} {
            lappend body $line
        }
    }
    set body [join $body \n]

    if {$cell eq ""} {
        set includes [regexp -all -line {^\.include \.\./spice/\S+\.spice$} $body]
        if {$includes == 0} {
            error "the deck includes no cell"
        }
        set lines {}
        set seen 0
        foreach line [split $body \n] {
            if {[regexp {^\.include \.\./spice/\S+\.spice$} $line]} {
                if {[incr seen] == 1} {
                    lappend lines ".include $header" ".include $netlist"
                }
                continue
            }
            lappend lines $line
        }
        return [join $lines \n]
    }

    set include [join [list ".include $header" ".include $netlist" [top_cell $upmixText $cell]] \n]
    # regsub would read & and \ in the replacement as its own
    set include [string map {\\ \\\\ & \\&} $include]
    if {[regsub -all -line "^\\.include \\.\\./spice/$cell\\.spice\$" $body $include body] != 1} {
        error "the deck does not include ../spice/$cell.spice exactly once"
    }
    return $body
}
