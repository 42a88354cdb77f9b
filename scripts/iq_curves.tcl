# Image rejection curves of the I/Q pair, the iq_curves bench of bench/iq_datasheet.toml
source [file join [file dirname [info script]] curves.tcl]
source [file join [file dirname [info script]] iq.tcl]

namespace eval iqcurves {
    variable loPeriodPs 526.3158
    variable quarterPs 131.5789
    variable errors {0 1 2 3 4 5}
    variable errorFrequency 50e6
    variable ifFrequencies {50e6 60e6 70e6 80e6 90e6 100e6}
    variable modeLine "vmode modectl 0 pwl(0 {vdd} 295n {vdd} 296n 0)"
    variable tranLine "tran 5p 350n 240n 10p"
    variable loLines {
        "vloqp loqep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0 td=131.5789p"
        "vloqn loqen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0 td=131.5789p"
    }
    variable errorColumns {error_deg irr_high_db irr_low_db lo_q_delay_ps}
    variable frequencyColumns {if_mhz irr_high_db irr_low_db high_start_ns high_end_ns low_start_ns low_end_ns}
}

# Windows

# bench/iq_conversion.spice keeps the timing of bench/conversion.spice (MODE falls at 295 ns),
# so the windows are those of curves::windows. They hold whole periods of the IF and the wanted
# sideband LO + IF, and so of the image LO - IF too: both periods divide 1 / gcd(IF, LO).
proc iqcurves::windows {ifFrequency} {
    curves::windows $ifFrequency
}

# Decks

# The Q LO sources' delay for a quadrature error in degrees, in ps
proc iqcurves::delay_ps {error} {
    variable loPeriodPs
    variable quarterPs
    expr {$quarterPs + $error / 360.0 * $loPeriodPs}
}

proc iqcurves::deck {deckText iqText header netlist ifFrequency error} {
    variable modeLine
    variable tranLine
    variable loLines
    variable quarterPs
    foreach line [list $modeLine $tranLine {*}$loLines] {
        if {[lsearch -exact [split $deckText \n] $line] < 0} {
            error "bench/iq_conversion.spice has no line \"$line\""
        }
    }
    # the circuit with the pair inlined; comments go, because some name the sign-off deck's own
    # windows and quadrature
    set body [decks::circuit $deckText $iqText $header $netlist upmix_iq]
    set delay [format %.4fp [delay_ps $error]]
    foreach line $loLines {
        set body [string map [list $line [string map [list "td=[format %.4f $quarterPs]p" td=$delay] $line]] $body]
    }

    # IF tone
    set megahertz [format %g [expr {$ifFrequency / 1e6}]]
    if {[regsub -all {2\*pi\*50meg\*time} $body "2*pi*${megahertz}meg*time" body] != 4} {
        error "bench/iq_conversion.spice does not hold four IF sources at 50 MHz"
    }

    lassign [windows $ifFrequency] highStart highEnd lowStart lowEnd
    set start [format %g [expr {round(($highStart - 10e-9) * 1e9)}]]
    set stop [format %g [expr {round($lowEnd * 1e9)}]]
    join [list \
        "* upmix_iq datasheet curve: image rejection at IF $megahertz MHz, LO quadrature error $error degrees, high mode then low mode" \
        $body \
        [format "* windows %g to %g ns in high mode, %g to %g ns in low mode, Q LO delay %s" \
            [expr {$highStart * 1e9}] [expr {$highEnd * 1e9}] [expr {$lowStart * 1e9}] [expr {$lowEnd * 1e9}] $delay] \
        ".control" \
        "set num_threads=1" \
        "save v(rfp) v(rfn)" \
        "tran 5p ${stop}n ${start}n 10p" \
        "let vrf = v(rfp) - v(rfn)" \
        "linearize vrf" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [Name $ifFrequency $error].dat vrf" \
        ".endc" \
        ".end" ""] \n
}

proc iqcurves::Name {ifFrequency error} {
    format irr_%gmhz_%gdeg [expr {$ifFrequency / 1e6}] $error
}

# Measurement

# Wanted sideband (LO + IF) over the image (LO - IF) at the output, in dB
proc iqcurves::rejection {data ifFrequency start stop} {
    foreach column {time vrf} {
        if {![dict exists $data $column]} {
            error "the waveform has no column $column"
        }
    }
    lassign [iq::sidebands [dict get $data time] [dict get $data vrf] $ifFrequency $start $stop] wanted image
    if {$image == 0} {
        error "no image at all at IF $ifFrequency Hz"
    }
    tone::db [expr {$wanted / $image}]
}

# A pure phase error of the LO, with both paths otherwise equal
proc iqcurves::ideal_rejection {error} {
    set angle [expr {$error * acos(-1.0) / 180.0}]
    set cosine [expr {cos($angle)}]
    if {$cosine >= 1.0} {
        error "a quadrature error of $error degrees leaves no image"
    }
    expr {10.0 * log10((1.0 + $cosine) / (1.0 - $cosine))}
}

proc iqcurves::netlist_words {text cells} {
    set extracted {}
    set schematic {}
    foreach cell $cells {
        if {[netlists::extraction $text $cell] ne ""} {
            lappend extracted $cell
        } elseif {[regexp -line "^\\.subckt $cell " $text]} {
            lappend schematic $cell
        } else {
            error "the netlist holds no $cell"
        }
    }
    set words {}
    foreach group [list $extracted $schematic] kind {extracted schematic} {
        if {[llength $group] > 0} {
            lappend words "[join $group {, }] $kind"
        }
    }
    join $words ", "
}

proc iqcurves::Table {path heading columns rows} {
    set lines [list {*}$heading "# [join $columns { }]"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    curves::Spill $path [join $lines \n]\n
}

proc iqcurves::run {} {
    variable errors
    variable errorFrequency
    variable ifFrequencies
    variable errorColumns
    variable frequencyColumns
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set template [curves::Slurp bench/iq_conversion.spice]
    set iq [curves::Slurp spice/upmix_iq.spice]
    set words [netlist_words [curves::Slurp $env(SIGNOFF_NETLIST)] \
        {upmix_bias upmix_iqcore upmix_ifamp upmix_lobias upmix_iqtank}]
    set heading [list \
        "# bench iq_curves, corner $env(SIGNOFF_CORNER), netlist: $words" \
        "# design of [curves::Commit]"]

    # one run for each point, the shared 50 MHz point once
    set points {}
    foreach error $errors {
        dict set points [Name $errorFrequency $error] [list $errorFrequency $error]
    }
    foreach ifFrequency $ifFrequencies {
        dict set points [Name $ifFrequency 0] [list $ifFrequency 0]
    }
    # one ngspice run at a time, one thread each, in the run folder
    cd $folder
    dict for {name point} $points {
        curves::Simulate $name.spice \
            [deck $template $iq $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) {*}$point]
    }
    cd $root

    # rejection of each run in both modes
    set figures {}
    dict for {name point} $points {
        lassign $point ifFrequency error
        set data [tone::read_table [file join $folder $name.dat]]
        lassign [windows $ifFrequency] highStart highEnd lowStart lowEnd
        dict set figures $name [list \
            [rejection $data $ifFrequency $highStart $highEnd] \
            [rejection $data $ifFrequency $lowStart $lowEnd]]
    }

    set rows {}
    set printed {}
    foreach error $errors {
        lassign [dict get $figures [Name $errorFrequency $error]] high low
        lappend rows [list [format %g $error] [format %.3f $high] [format %.3f $low] \
            [format %.4f [delay_ps $error]]]
        lappend printed [format "irr_high_%gdeg_db = %.3f" $error $high] \
            [format "irr_low_%gdeg_db = %.3f" $error $low]
    }
    Table [file join $folder irr_error.txt] $heading $errorColumns $rows

    set rows {}
    foreach ifFrequency $ifFrequencies {
        set megahertz [format %g [expr {$ifFrequency / 1e6}]]
        lassign [dict get $figures [Name $ifFrequency 0]] high low
        lappend rows [list $megahertz [format %.3f $high] [format %.3f $low] \
            {*}[lmap time [windows $ifFrequency] {format %g [expr {$time * 1e9}]}]]
        lappend printed [format "irr_high_%smhz_db = %.3f" $megahertz $high] \
            [format "irr_low_%smhz_db = %.3f" $megahertz $low]
    }
    Table [file join $folder irr_frequency.txt] $heading $frequencyColumns $rows

    foreach line $printed {
        puts $line
    }
}

# Datasheet table

# A table that run wrote: its heading lines and its rows, by column name
proc iqcurves::read_curve {path columns} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set heading {}
    set names {}
    set rows {}
    set number 0
    foreach line [split [curves::Slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "#*" $line]} {
            if {[llength $rows] > 0} {
                error "$path line $number: a comment among the rows"
            }
            lappend heading [string trim [string range $line 1 end]]
            continue
        }
        if {$names eq ""} {
            set names [regexp -all -inline {\S+} [lindex $heading end]]
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields where the header names [llength $names]"
        }
        set row {}
        foreach name $names field $fields {
            if {[catch {tone::Number $field "$name"} value]} {
                error "$path line $number: $value"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    foreach column $columns {
        if {$column ni $names} {
            error "$path has no column $column"
        }
    }
    set bench [lsearch -inline -glob $heading "bench *"]
    set design [lsearch -inline -glob $heading "design of *"]
    if {$bench eq "" || $design eq ""} {
        error "$path does not name its bench and design"
    }
    dict create bench $bench design [string range $design 10 end] rows $rows
}

proc iqcurves::rst {folder output} {
    variable errorColumns
    variable frequencyColumns
    variable errorFrequency
    variable quarterPs
    variable loPeriodPs
    set byError [read_curve [file join $folder irr_error.txt] $errorColumns]
    set byFrequency [read_curve [file join $folder irr_frequency.txt] $frequencyColumns]
    if {[dict get $byError bench] ne [dict get $byFrequency bench]
            || [dict get $byError design] ne [dict get $byFrequency design]} {
        error "the two tables in $folder come from different runs"
    }
    regexp {^bench (\S+), corner (\S+), netlist: (.*)$} [dict get $byError bench] -> bench corner netlist

    set lines [list \
        ".. Generated by scripts/iq_curves.tcl (make iq-curves) from the run in $folder. Do not edit by hand." \
        "" \
        "Image rejection of the I/Q pair" \
        "===============================" \
        "" \
        "These figures come from bench $bench of bench/iq_datasheet.toml at corner $corner," \
        "run on the design of [dict get $byError design]. Netlist: $netlist." \
        "Each point is one transient of the circuit of bench/iq_conversion.spice, and the" \
        "image rejection is the wanted sideband (LO + IF) over the image (LO - IF) at RFP - RFN," \
        "read with the DFT of scripts/tone.tcl in the high-mode and the low-mode window." \
        "No mismatch is simulated and both paths are the same cells, so the figures with" \
        "ideal quadrature do not describe the matching of the pair." \
        "" \
        "Against the LO's quadrature error at IF [format %g [expr {$errorFrequency / 1e6}]] MHz, the Q LO sources are delayed by a" \
        "quarter period ([format %.4f $quarterPs] ps) plus the error's fraction of the [format %.4f $loPeriodPs] ps LO period." \
        "The ideal column is 10 log10((1 + cos e) / (1 - cos e)) for a pure phase error e." \
        "" \
        "=========  ==============  ==========  ==========  ==========" \
        "error      Q LO delay      high mode   low mode    ideal" \
        "=========  ==============  ==========  ==========  ==========" \
        ]
    foreach row [dict get $byError rows] {
        set error [dict get $row error_deg]
        set ideal [expr {$error == 0 ? "-" : [format "%.2f dB" [ideal_rejection $error]]}]
        lappend lines [format "%-9s  %-14s  %-10s  %-10s  %s" "[format %g $error] deg" \
            "[format %.4f [dict get $row lo_q_delay_ps]] ps" \
            "[format %.2f [dict get $row irr_high_db]] dB" "[format %.2f [dict get $row irr_low_db]] dB" $ideal]
    }
    lappend lines "=========  ==============  ==========  ==========  ==========" "" \
        "Against the IF frequency with ideal quadrature. Each window holds whole periods of the" \
        "IF, the wanted sideband and the image, so it is 40 to 100 ns long." \
        "" \
        "=========  ==========  ==========  ==============  ==============" \
        "IF         high mode   low mode    high window     low window" \
        "=========  ==========  ==========  ==============  =============="
    foreach row [dict get $byFrequency rows] {
        lappend lines [format "%-9s  %-10s  %-10s  %-14s  %s" "[format %g [dict get $row if_mhz]] MHz" \
            "[format %.2f [dict get $row irr_high_db]] dB" "[format %.2f [dict get $row irr_low_db]] dB" \
            [format "%g to %g ns" [dict get $row high_start_ns] [dict get $row high_end_ns]] \
            [format "%g to %g ns" [dict get $row low_start_ns] [dict get $row low_end_ns]]]
    }
    lappend lines "=========  ==========  ==========  ==============  ==============" "" \
        ".. figure:: datasheet_iq_image_rejection.png" "" \
        "   Image rejection against LO quadrature error and against IF frequency, both modes." \
        "   Bench $bench, corner $corner, netlist: $netlist." \
        "   Drawn by plots/iq_image_rejection.gp from the tables of the same run." ""
    curves::Spill $output [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            "" {iqcurves::run}
            rst {
                if {[llength $argv] != 3} {
                    error "usage: tclsh scripts/iq_curves.tcl rst FOLDER OUTPUT"
                }
                iqcurves::rst {*}[lrange $argv 1 end]
            }
            default {error "unknown step [lindex $argv 0]"}
        }
    } message]} {
        puts stderr "iq_curves: $message"
        exit 1
    }
}
