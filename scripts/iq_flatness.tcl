# I/Q pair flatness figures from the waveform that bench/iq_flatness.spice writes:
# single-sideband gain and image rejection at each IF tone, the gain's spread and the worst rejection
source [file join [file dirname [info script]] tone.tcl]

set window {200e-9 300e-9}
set loFrequency 1900e6

if {[catch {
    set data [tone::read_table [file join $env(SIGNOFF_DIR) iq_flatness.dat]]
    foreach column {time vifi vrf} {
        if {![dict exists $data $column]} {
            error "iq_flatness.dat has no column $column"
        }
    }
    set time [dict get $data time]
    set gains {}
    set rejections {}
    foreach ifFrequency {50e6 70e6 100e6} {
        set mhz [expr {round($ifFrequency / 1e6)}]
        set if [lindex [tone::phasor $time [dict get $data vifi] $ifFrequency {*}$window] 0]
        set wanted [lindex [tone::phasor $time [dict get $data vrf] [expr {$loFrequency + $ifFrequency}] {*}$window] 0]
        set image [lindex [tone::phasor $time [dict get $data vrf] [expr {$loFrequency - $ifFrequency}] {*}$window] 0]
        set gain [tone::db [expr {$wanted / $if}]]
        lappend gains $gain
        puts [format "ssb_%d_db = %.4f" $mhz $gain]
        set rejection [tone::db [expr {$wanted / $image}]]
        lappend rejections $rejection
        puts [format "irr_%d_db = %.4f" $mhz $rejection]
    }
    puts [format "flatness_db = %.4f" [tone::spread $gains]]
    puts [format "irr_db = %.4f" [tcl::mathfunc::min {*}$rejections]]
} message]} {
    puts stderr "iq_flatness: $message"
    exit 1
}
