# I/Q pair conversion figures from the waveform that bench/iq_conversion.spice writes
# usage: tclsh scripts/iq.tcl (as the bench's post, in $SIGNOFF_DIR) or source it for iq::figures
source [file join [file dirname [info script]] tone.tcl]

namespace eval iq {
    # windows of the deck's timing, in seconds
    variable highWindow {250e-9 290e-9}
    variable lowWindow {310e-9 350e-9}
    variable ifFrequency 50e6
    variable loFrequency 1900e6
    # the bench drives -30 dBm on each IF port; the carrier-leakage rows refer the wanted
    # sideband to -20 dBm, 10 dB more, with the LO at the output unchanged
    variable referenceStepDb 10.0
}

# Amplitudes of the wanted sideband (LO + IF) and the image (LO - IF) at the output in a window,
# as {wanted image}. The pair's other benches and the datasheet curves read their sidebands here.
proc iq::sidebands {time vrf ifFrequency start stop} {
    variable loFrequency
    list [lindex [tone::phasor $time $vrf [expr {$loFrequency + $ifFrequency}] $start $stop] 0] \
        [lindex [tone::phasor $time $vrf [expr {$loFrequency - $ifFrequency}] $start $stop] 0]
}

# Figures of one mode's window: wanted sideband (LO + IF) and image (LO - IF) over the I port's IF,
# image rejection, LO at the output against the wanted sideband referred to -20 dBm per IF port
proc iq::mode {data window} {
    variable ifFrequency
    variable loFrequency
    variable referenceStepDb
    lassign $window start stop
    set time [dict get $data time]
    set vrf [dict get $data vrf]
    set if [lindex [tone::phasor $time [dict get $data vifi] $ifFrequency $start $stop] 0]
    lassign [sidebands $time $vrf $ifFrequency $start $stop] wanted image
    set carrier [lindex [tone::phasor $time $vrf $loFrequency $start $stop] 0]
    return [dict create \
        ssb_db [tone::db [expr {$wanted / $if}]] \
        image_db [tone::db [expr {$image / $if}]] \
        irr_db [tone::db [expr {$wanted / $image}]] \
        lo_mv [expr {1e3 * $carrier}] \
        lo_dbc [expr {[tone::db [expr {$carrier / $wanted}]] - $referenceStepDb}]]
}

# Every figure of the bench, as an ordered list of name and value
proc iq::figures {data vdd} {
    variable highWindow
    variable lowWindow
    foreach column {time vifi vifq vrf idd} {
        if {![dict exists $data $column]} {
            error "iq_conversion.dat has no column $column"
        }
    }
    set high [mode $data $highWindow]
    set low [mode $data $lowWindow]
    set currentHigh [tone::mean [dict get $data time] [dict get $data idd] {*}$highWindow]
    set currentLow [tone::mean [dict get $data time] [dict get $data idd] {*}$lowWindow]
    set figures {}
    foreach {name value} [list \
            ssb_high_db [dict get $high ssb_db] \
            ssb_low_db [dict get $low ssb_db] \
            step_db [expr {[dict get $high ssb_db] - [dict get $low ssb_db]}] \
            image_high_db [dict get $high image_db] \
            image_low_db [dict get $low image_db] \
            irr_high_db [dict get $high irr_db] \
            irr_low_db [dict get $low irr_db] \
            irr_db [expr {min([dict get $high irr_db], [dict get $low irr_db])}] \
            idd_change_pct [tone::change_pct $currentHigh $currentLow] \
            power_mw [expr {$vdd * $currentHigh * 1e3}] \
            lo_high_mv [dict get $high lo_mv] \
            lo_low_mv [dict get $low lo_mv] \
            lo_high_dbc [dict get $high lo_dbc] \
            lo_low_dbc [dict get $low lo_dbc]] {
        lappend figures $name $value
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set data [tone::read_table [file join $env(SIGNOFF_DIR) iq_conversion.dat]]
        foreach {name value} [iq::figures $data $env(SIGNOFF_VDD)] {
            puts [format "%s = %.4f" $name $value]
        }
    } message]} {
        puts stderr "iq: $message"
        exit 1
    }
}
