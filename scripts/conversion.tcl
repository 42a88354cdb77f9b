# Conversion bench figures from the waveform that bench/conversion.spice writes
source [file join [file dirname [info script]] tone.tcl]

# windows of the deck's timing, in seconds
set highWindow {250e-9 290e-9}
set lowWindow {310e-9 350e-9}
set ifFrequency 50e6
set rfFrequency 1950e6
set loFrequency 1900e6

proc conversionGain {data window} {
    lassign $window start stop
    set time [dict get $data time]
    set rf [lindex [tone::phasor $time [dict get $data vrf] $::rfFrequency $start $stop] 0]
    set if [lindex [tone::phasor $time [dict get $data vif] $::ifFrequency $start $stop] 0]
    return [tone::db [expr {$rf / $if}]]
}

# LO at the output, differential peak in mV
proc carrier {data window} {
    lassign $window start stop
    set time [dict get $data time]
    return [expr {1e3 * [lindex [tone::phasor $time [dict get $data vrf] $::loFrequency $start $stop] 0]}]
}

if {[catch {
    set data [tone::read_table [file join $env(SIGNOFF_DIR) conversion.dat]]
    foreach column {time vif vrf idd} {
        if {![dict exists $data $column]} {
            error "conversion.dat has no column $column"
        }
    }

    set gainHigh [conversionGain $data $highWindow]
    set gainLow [conversionGain $data $lowWindow]
    set currentHigh [tone::mean [dict get $data time] [dict get $data idd] {*}$highWindow]
    set currentLow [tone::mean [dict get $data time] [dict get $data idd] {*}$lowWindow]

    puts [format "cg_high_db = %.4f" $gainHigh]
    puts [format "cg_low_db = %.4f" $gainLow]
    puts [format "step_db = %.4f" [expr {$gainHigh - $gainLow}]]
    puts [format "idd_change_pct = %.5f" [tone::change_pct $currentHigh $currentLow]]
    puts [format "power_mw = %.4f" [expr {$env(SIGNOFF_VDD) * $currentHigh * 1e3}]]
    puts [format "lo_high_mv = %.4f" [carrier $data $highWindow]]
    puts [format "lo_low_mv = %.4f" [carrier $data $lowWindow]]
} message]} {
    puts stderr "conversion: $message"
    exit 1
}
