# Seed record of an I/Q pair's configuration, by scripts/iq_seeds.tcl with the configuration as a parameter
#   tclsh scripts/seeds_record.tcl CONFIG BENCH FOLDER OUTPUT
# FOLDER is the out folder of `signoff sim CONFIG BENCH --corner tt --samples N`.
source [file join [file dirname [info script]] iq_seeds.tcl]
source [file join [file dirname [info script]] netlists.tcl]
source [file join [file dirname [info script]] curves.tcl]

namespace eval seeds_record {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {
        irr_high_db {image rejection, high mode}
        irr_low_db {image rejection, low mode}
        lo_high_dbc {LO at the output, high mode, at -20 dBm IF}
        lo_low_dbc {LO at the output, low mode, at -20 dBm IF}
    }
}

# The files that hold CONFIG's corners and rows: its includes, which are relative to the
# project's root, then itself
proc seeds_record::limit_files {config} {
    variable root
    set files {}
    foreach line [split [datasheet::Slurp $config] \n] {
        if {[regexp {^\s*include\s*=\s*"([^"]+)"\s*$} $line -> path]} {
            lappend files [file join $root $path]
        }
    }
    lappend files $config
}

# iq_seeds's rows for CONFIG: for each figure of BENCH, the one row with samples that holds it
proc seeds_record::rows {config bench} {
    variable figures
    set specs [lindex [datasheet::read_limits [limit_files $config]] 1]
    set rows {}
    foreach {figure words} $figures {
        set names {}
        foreach spec $specs {
            if {[dict get $spec figure] eq "$bench.$figure" && [dict exists $spec samples]} {
                lappend names [dict get $spec name]
            }
        }
        if {[llength $names] != 1} {
            error "$config: [llength $names] rows with samples hold $bench.$figure, not one"
        }
        lappend rows [lindex $names 0] $words
    }
    return $rows
}

proc seeds_record::Netlists {folder} {
    lassign [netlists::sources $folder] extracted schematic
    set words {}
    if {[llength $extracted] > 0} {
        lappend words "[join $extracted {, }] extracted from the layout"
    }
    if {[llength $schematic] > 0} {
        lappend words "[join $schematic {, }] schematic"
    }
    join $words ", "
}

proc seeds_record::generate {config bench folder} {
    set iq_seeds::limits [limit_files $config]
    set iq_seeds::rows [rows $config $bench]
    set values [iq_seeds::read_values [file join $folder spec values.csv]]
    set count [llength [dict get $values [lindex $iq_seeds::rows 0]]]
    set run "run of [curves::Commit]"
    set lines [split [iq_seeds::generate "$run, $count seeds at tt" $folder] \n]
    set top [file rootname [file tail $config]]
    set title "Image rejection and carrier leakage of $top over seeds"
    join [list \
        [lindex $lines 0] \
        "" \
        $title \
        [string repeat = [string length $title]] \
        "" \
        "This record holds the image rejection and the LO at the output of $top over $count mismatch" \
        "seeds at tt, from bench $bench of $config in the $run." \
        "Netlists: [Netlists $folder]. Each row's limit is that of its row in $config." \
        {*}[lrange $lines 1 end]] \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 4} {
            error "usage: tclsh scripts/seeds_record.tcl CONFIG BENCH FOLDER OUTPUT"
        }
        lassign $argv config bench folder output
        set text [seeds_record::generate $config $bench $folder]
        set channel [open $output w]
        puts $channel $text
        close $channel
        puts "seeds_record: wrote $output"
    } message]} {
        puts stderr "seeds_record: $message"
        exit 1
    }
}
