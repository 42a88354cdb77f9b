# Datasheet tables of an I/Q pair from a sign-off run of signoff/upmix_iq.toml or signoff/upmix_iqdiv.toml
#   tclsh scripts/datasheet_iq.tcl LABEL [FOLDER [PRODUCT]]
source [file join [file dirname [info script]] datasheet.tcl]

namespace eval datasheet_iq {
    # Each product's tables file, its limits (the corners stand in the file that its configuration
    # includes), the cell whose netlist names the source, its tables in order (a row of no table
    # goes to the last), the rows' quantities and the figures that no row holds, read from the
    # bench's log at each corner.
    variable products {
        upmix_iq {
            output doc/datasheet_iq_tables.rst
            limits {signoff/blocks/corners.toml signoff/upmix_iq.toml}
            cell upmix_iqcore
            tables {
                {{High mode} {iq_ssb_gain_high iq_image_rejection_high iq_image_rejection_band iq_flatness lo_high iq_image_rejection_high_mismatch iq_carrier_leakage_high}}
                {{Low mode} {ssb_low iq_image_rejection_low lo_low iq_image_rejection_low_mismatch iq_carrier_leakage_low}}
                {{Both modes} {iq_gain_step iq_idd_change iq_power iq_s11_i iq_s11_q}}
                {{Tank} {iq_tank_centre q_loaded}}
                {{Start-up} {iq_startup iq_startup_current iq_startup_mismatch iq_startup_current_mismatch}}
                {{Other rows} {}}
            }
            quantities {
                iq_ssb_gain_high {single-sideband gain}
                iq_image_rejection_high {image rejection}
                iq_image_rejection_band {image rejection, worst of IF 50, 70 and 100 MHz}
                iq_flatness {gain flatness over IF 50, 70 and 100 MHz}
                iq_image_rejection_high_mismatch {image rejection over mismatch seeds}
                iq_carrier_leakage_high {LO at the output over mismatch seeds, at -20 dBm IF}
                iq_image_rejection_low {image rejection}
                iq_image_rejection_low_mismatch {image rejection over mismatch seeds}
                iq_carrier_leakage_low {LO at the output over mismatch seeds, at -20 dBm IF}
                iq_gain_step {gain step}
                iq_idd_change {supply current change}
                iq_power {power, reference current included}
                iq_s11_i {S11 of the I port, worst from 50 to 100 MHz}
                iq_s11_q {S11 of the Q port, worst from 50 to 100 MHz}
                iq_tank_centre {tank centre, both quads in one LO state}
                iq_startup {start-up time}
                iq_startup_current {supply current after start-up}
                iq_startup_mismatch {start-up time over mismatch seeds}
                iq_startup_current_mismatch {supply current after start-up over mismatch seeds}
            }
            benchFigures {
                lo_high {iq_conversion.lo_high_dbc dBc {LO at the output, at -20 dBm IF}}
                ssb_low {iq_conversion.ssb_low_db dB {single-sideband gain}}
                lo_low {iq_conversion.lo_low_dbc dBc {LO at the output, at -20 dBm IF}}
                q_loaded {iq_tank.q_loaded {} {loaded Q of the tank}}
            }
        }
        upmix_iqdiv {
            output doc/datasheet_iqdiv_tables.rst
            limits {signoff/blocks/corners.toml signoff/upmix_iqdiv.toml}
            cell upmix_iqdivcore
            tables {
                {{High mode} {iqdiv_ssb_gain_high iqdiv_image_rejection_high iqdiv_flatness lo_high iqdiv_image_rejection_high_mismatch iqdiv_carrier_leakage_high iqdiv_lowdrive_ssb_gain_high iqdiv_lowdrive_image_rejection_high}}
                {{Low mode} {ssb_low iqdiv_image_rejection_low lo_low iqdiv_image_rejection_low_mismatch iqdiv_carrier_leakage_low lowdrive_ssb_low iqdiv_lowdrive_image_rejection_low}}
                {{Both modes} {iqdiv_gain_step iqdiv_idd_change iqdiv_power iqdiv_s11_i iqdiv_s11_q}}
                {{Start-up and division} {iqdiv_startup iqdiv_startup_current iqdiv_startup_mismatch iqdiv_startup_current_mismatch iqdiv_division_ratio iqdiv_division_order iqdiv_division_late_ratio iqdiv_division_late_order}}
                {{Other rows} {}}
            }
            quantities {
                iqdiv_ssb_gain_high {single-sideband gain}
                iqdiv_image_rejection_high {image rejection}
                iqdiv_flatness {gain flatness over IF 50, 70 and 100 MHz}
                iqdiv_image_rejection_high_mismatch {image rejection over mismatch seeds}
                iqdiv_carrier_leakage_high {LO at the output over mismatch seeds, at -20 dBm IF}
                iqdiv_lowdrive_ssb_gain_high {single-sideband gain, LO2 6 dB under nominal}
                iqdiv_lowdrive_image_rejection_high {image rejection, LO2 6 dB under nominal}
                iqdiv_image_rejection_low {image rejection}
                iqdiv_image_rejection_low_mismatch {image rejection over mismatch seeds}
                iqdiv_carrier_leakage_low {LO at the output over mismatch seeds, at -20 dBm IF}
                iqdiv_lowdrive_image_rejection_low {image rejection, LO2 6 dB under nominal}
                iqdiv_gain_step {gain step}
                iqdiv_idd_change {supply current change}
                iqdiv_power {power, divider and reference current included}
                iqdiv_s11_i {S11 of the I port, worst from 50 to 100 MHz}
                iqdiv_s11_q {S11 of the Q port, worst from 50 to 100 MHz}
                iqdiv_startup {start-up time of the bias nodes}
                iqdiv_startup_current {supply current after start-up}
                iqdiv_startup_mismatch {start-up time of the bias nodes over mismatch seeds}
                iqdiv_startup_current_mismatch {supply current after start-up over mismatch seeds}
                iqdiv_division_ratio {LO2 cycles per I cycle after the supply ramp}
                iqdiv_division_order {I leads Q after the supply ramp (1 if so)}
                iqdiv_division_late_ratio {LO2 cycles per I cycle, LO2 starting 1 us late}
                iqdiv_division_late_order {I leads Q, LO2 starting 1 us late (1 if so)}
            }
            benchFigures {
                lo_high {iqdiv_conversion.lo_high_dbc dBc {LO at the output, at -20 dBm IF}}
                ssb_low {iqdiv_conversion.ssb_low_db dB {single-sideband gain}}
                lo_low {iqdiv_conversion.lo_low_dbc dBc {LO at the output, at -20 dBm IF}}
                lowdrive_ssb_low {iqdiv_lowdrive.ssb_low_db dB {single-sideband gain, LO2 6 dB under nominal}}
            }
        }
    }
}

# The tables' text and the warnings, as {text warnings}
proc datasheet_iq::generate {label folder limits {product upmix_iq}} {
    variable products
    if {![dict exists $products $product]} {
        error "no tables for the product $product"
    }
    foreach key {tables quantities benchFigures cell} {
        set $key [dict get $products $product $key]
    }
    if {![file isdirectory $folder]} {
        error "$folder: no such folder"
    }
    lassign [datasheet::read_limits $limits] corners rows
    set cornerNames {}
    foreach corner $corners {
        lappend cornerNames [lindex $corner 0]
    }
    set path [file join $folder spec values.csv]
    set values [datasheet::read_values $path $cornerNames]
    set source [datasheet::source_of $folder $cell]

    set byName [dict create]
    foreach row $rows {
        dict set byName [dict get $row name] $row
    }
    foreach name [dict keys $values] {
        if {![dict exists $byName $name]} {
            error "$path: row $name has no limit in the configuration"
        }
        foreach entry [dict get $values $name] {
            if {[lindex $entry 3] ne [dict get $byName $name unit]} {
                error "$path: row $name is in [lindex $entry 3], its limit in [dict get $byName $name unit]"
            }
        }
    }

    set placed {}
    foreach table $tables {
        lappend placed {*}[lindex $table 1]
    }
    set others {}
    foreach row $rows {
        if {[dict get $row name] ni $placed} {
            lappend others [dict get $row name]
        }
    }

    set warnings {}
    set lines [list \
        ".. Generated by scripts/datasheet_iq.tcl from the $label. Do not edit by hand, run the script again." \
        "" \
        "These figures come from the $label." \
        "The I/Q pair ran on [datasheet::Netlists $folder]." \
        "The source column gives the netlist of each figure (schematic or extracted layout)." \
        "A figure marked n/a is not run at that corner, because its row names fewer corners." \
        "A line whose row is bench holds a figure that no row judges, as the bench printed it at each corner's own supply and temperature, with no mismatch." \
        "Where a row holds several runs at a corner (mismatch seeds), the table gives the lowest and highest figure and the count of runs."]
    set heading [list row quantity limit {*}$cornerNames source]
    foreach table $tables {
        lassign $table title names
        if {$title eq "Other rows"} {
            set names $others
        }
        set body [list $heading]
        set notes {}
        foreach name $names {
            if {[dict exists $benchFigures $name]} {
                lassign [dict get $benchFigures $name] figure unit quantity
                set entry [datasheet::BenchEntry $folder $figure $unit $quantity $corners $source]
            } elseif {[dict exists $byName $name]} {
                set quantity [expr {[dict exists $quantities $name] ? [dict get $quantities $name] : $name}]
                set entry [datasheet::RowEntry [dict get $byName $name] $quantity $values $path $corners $source]
            } else {
                continue
            }
            lassign $entry line note warning
            lappend body $line
            if {$note ne ""} {
                lappend notes $note
                lappend warnings $warning
            }
        }
        if {[llength $body] == 1} {
            continue
        }
        lappend lines "" $title [string repeat ~ [string length $title]] "" [datasheet::SimpleTable $body]
        foreach note $notes {
            lappend lines "" $note
        }
    }
    list [join $lines \n]\n $warnings
}

proc datasheet_iq::main {arguments} {
    variable products
    if {[llength $arguments] ni {1 2 3} || [string trim [lindex $arguments 0]] eq ""
            || [string first \n [lindex $arguments 0]] >= 0} {
        error "usage: tclsh scripts/datasheet_iq.tcl LABEL \[FOLDER \[PRODUCT\]\]"
    }
    lassign $arguments label folder product
    if {$product eq ""} {
        set product upmix_iq
    }
    if {![dict exists $products $product]} {
        error "no tables for the product $product"
    }
    if {$folder eq ""} {
        set folder build/signoff/$product
    }
    set output [dict get $products $product output]
    set limits [dict get $products $product limits]
    set folder [file normalize $folder]
    cd [file join [file dirname [file normalize [info script]]] ..]
    lassign [generate $label $folder $limits $product] text warnings
    foreach warning $warnings {
        puts stderr "datasheet_iq: warning: $warning"
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet_iq: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet_iq::main $argv} message]} {
        puts stderr "datasheet_iq: $message"
        exit 1
    }
}
