# I/Q pair flatness figures from the waveform that bench/iq_flatness.spice writes:
# single-sideband gain and image rejection at each IF tone, the gain's spread and the worst rejection
# usage: tclsh scripts/iq_flatness.tcl (as the bench's post, in $SIGNOFF_DIR) or source it for iq_flatness::figures
source [file join [file dirname [info script]] iq.tcl]

namespace eval iq_flatness {
    # after the LO's kick on the pair's gates has settled, as in the mixer's flatness bench;
    # 100 ns holds whole periods of every tone and sideband, all on a 10 MHz grid
    variable window {200e-9 300e-9}
    variable ifFrequencies {50e6 70e6 100e6}
}

# Every figure of the bench, as an ordered list of name and value
proc iq_flatness::figures {data} {
    variable window
    variable ifFrequencies
    foreach column {time vifi vrf} {
        if {![dict exists $data $column]} {
            error "iq_flatness.dat has no column $column"
        }
    }
    set time [dict get $data time]
    set figures {}
    set gains {}
    set rejections {}
    foreach ifFrequency $ifFrequencies {
        set mhz [expr {round($ifFrequency / 1e6)}]
        set if [lindex [tone::phasor $time [dict get $data vifi] $ifFrequency {*}$window] 0]
        lassign [iq::sidebands $time [dict get $data vrf] $ifFrequency {*}$window] wanted image
        set gain [tone::db [expr {$wanted / $if}]]
        set rejection [tone::db [expr {$wanted / $image}]]
        lappend gains $gain
        lappend rejections $rejection
        lappend figures ssb_${mhz}_db $gain irr_${mhz}_db $rejection
    }
    lappend figures flatness_db [tone::spread $gains] irr_db [tcl::mathfunc::min {*}$rejections]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set data [tone::read_table [file join $env(SIGNOFF_DIR) iq_flatness.dat]]
        foreach {name value} [iq_flatness::figures $data] {
            puts [format "%s = %.4f" $name $value]
        }
    } message]} {
        puts stderr "iq_flatness: $message"
        exit 1
    }
}
