# I/Q core figures from the waveform that bench/iqcore.spice writes
# usage: tclsh scripts/iqcore.tcl (as the bench's post, in $SIGNOFF_DIR) or source it for iqcore::figures
source [file join [file dirname [info script]] iq.tcl]

namespace eval iqcore {}

# Image rejection and single-sideband gain in the high-mode window of the I/Q conversion bench
proc iqcore::figures {data} {
    foreach column {time vifi vrf} {
        if {![dict exists $data $column]} {
            error "iqcore.dat has no column $column"
        }
    }
    set high [iq::mode $data $iq::highWindow]
    return [list irr_high_db [dict get $high irr_db] ssb_high_db [dict get $high ssb_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set data [tone::read_table [file join $env(SIGNOFF_DIR) iqcore.dat]]
        foreach {name value} [iqcore::figures $data] {
            puts [format "%s = %.4f" $name $value]
        }
    } message]} {
        puts stderr "iqcore: $message"
        exit 1
    }
}
