# Flatness bench figure from the waveform that bench/flatness.spice writes
source [file join [file dirname [info script]] tone.tcl]

set windows {high {200e-9 300e-9} low {315e-9 415e-9}}
set loFrequency 1900e6

if {[catch {
    set data [tone::read_table [file join $env(SIGNOFF_DIR) flatness.dat]]
    foreach column {time vif vrf} {
        if {![dict exists $data $column]} {
            error "flatness.dat has no column $column"
        }
    }
    set time [dict get $data time]

    foreach {mode window} $windows {
        set suffix [expr {$mode eq "high" ? "" : "_low"}]
        set gains {}
        foreach ifFrequency {50e6 70e6 100e6} {
            set rfFrequency [expr {$loFrequency + $ifFrequency}]
            set rf [lindex [tone::phasor $time [dict get $data vrf] $rfFrequency {*}$window] 0]
            set if [lindex [tone::phasor $time [dict get $data vif] $ifFrequency {*}$window] 0]
            set gain [tone::db [expr {$rf / $if}]]
            lappend gains $gain
            puts [format "cg%s_%d_db = %.4f" $suffix [expr {round($ifFrequency / 1e6)}] $gain]
        }
        puts [format "flatness%s_db = %.4f" $suffix [tone::spread $gains]]
    }
} message]} {
    puts stderr "flatness: $message"
    exit 1
}
