# Image rejection of the pair on its divider against LO2 duty cycle, the iqdiv_duty bench of bench/iqdiv_records.toml
#   tclsh scripts/iqdiv_duty.tcl                        the command bench, in sign-off's environment
#   tclsh scripts/iqdiv_duty.tcl record FOLDER OUTPUT   doc/iqdiv_duty.rst from the run's table
source [file join [file dirname [info script]] quadrature.tcl]
source [file join [file dirname [info script]] iq_curves.tcl]
source [file join [file dirname [info script]] lo2.tcl]

namespace eval duty {
    variable duties {49 50 51}
    variable amplitude 0.8
    variable frequency 3.8e9
    variable edge 50e-12
    variable gates {logip login logqp logqn}
    variable cells {upmix_ifamp upmix_bias upmix_iqdivcore upmix_iqtank}
    variable columns {duty_pct lag_high_deg lag_low_deg i_duty_pct irr_high_db irr_low_db}
}

# Decks

# The transient line of the bench's own .control section, which sets iq.tcl's windows
proc duty::Transient {deckText} {
    set lines [regexp -all -inline -line {^tran\s.*$} $deckText]
    if {[llength $lines] != 1} {
        error "bench/iqdiv_conversion.spice has [llength $lines] tran lines, not one"
    }
    lindex $lines 0
}

# The bench's LO2 lines must be the nominal square wave that lo2::sources writes at 50 percent,
# point for point within 1 fs, so that the 50 percent run is the bench itself.
proc duty::CheckNominal {deckText} {
    variable amplitude
    variable frequency
    variable edge
    set theirs [regexp -all -inline -line {^vlo2[pn] .*$} $deckText]
    if {[llength $theirs] != 2} {
        error "bench/iqdiv_conversion.spice has no vlo2p and vlo2n lines"
    }
    foreach line $theirs reference [lo2::sources $amplitude $frequency $edge 0.5] {
        set points {}
        foreach text [list $line $reference] {
            if {![regexp {^(\S+ \S+ \S+) pwl\(([^)]*)\) r=0$} $text -> nodes values]} {
                error "bench/iqdiv_conversion.spice's LO2 line \"$line\" is not a repeated pwl"
            }
            lappend points $nodes [lmap value $values {
                expr {[regexp {^(.*)p$} $value -> number] ? $number * 1e-12 : $value}
            }]
        }
        lassign $points nodes values referenceNodes referenceValues
        set same [expr {$nodes eq $referenceNodes && [llength $values] == [llength $referenceValues]}]
        foreach x $values y $referenceValues {
            if {$same && abs($x - $y) > 1e-15} {
                set same 0
            }
        }
        if {!$same} {
            error "bench/iqdiv_conversion.spice's LO2 line \"$line\" is not the nominal square wave"
        }
    }
}

proc duty::deck {deckText topText header netlist duty} {
    variable amplitude
    variable frequency
    variable edge
    variable gates
    CheckNominal $deckText
    set tran [Transient $deckText]
    set body [decks::circuit $deckText $topText $header $netlist upmix_iqdiv]
    set body [lo2::replace $body [lo2::sources $amplitude $frequency $edge [expr {$duty / 100.0}]]]
    set probes [lmap gate $gates {format "v(xdut.xiqdivcore.%s)" $gate}]
    join [list \
        "* upmix_iqdiv duty record: LO2 at $duty percent duty, high mode then low mode" \
        $body \
        ".control" \
        "set num_threads=1" \
        "save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd) [join $probes { }]" \
        $tran \
        "let vifi = v(ifip) - v(ifin)" \
        "let vifq = v(ifqp) - v(ifqn)" \
        "let vrf = v(rfp) - v(rfn)" \
        "let idd = -i(vdd)" \
        "let vi = [lindex $probes 0] - [lindex $probes 1]" \
        "let vq = [lindex $probes 2] - [lindex $probes 3]" \
        "linearize vifi vifq vrf idd vi vq" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [Name $duty].dat vifi vifq vrf idd vi vq" \
        ".endc" \
        ".end" ""] \n
}

proc duty::Name {duty} {
    format iqdiv_duty_%g $duty
}

# Measurement

# Figures of one run: Q's lag behind I at the quad gates in each mode's window, I's own duty in the
# high-mode window, and the image rejection in each mode, as a dict
proc duty::figures {data vdd} {
    foreach column {time vi vq} {
        if {![dict exists $data $column]} {
            error "the waveform has no column $column"
        }
    }
    set conversion [iq::figures $data $vdd]
    set time [dict get $data time]
    set high [quadrature::phases $time [dict get $data vi] [dict get $data vq] {*}$iq::highWindow]
    set low [quadrature::phases $time [dict get $data vi] [dict get $data vq] {*}$iq::lowWindow]
    dict create \
        lag_high_deg [dict get $high q_lag_deg] \
        lag_low_deg [dict get $low q_lag_deg] \
        i_duty_pct [dict get $high duty_pct] \
        irr_high_db [dict get $conversion irr_high_db] \
        irr_low_db [dict get $conversion irr_low_db]
}

# The quadrature error that a duty cycle of DUTY percent gives a divide-by-two clocked on both
# edges of LO2: 180 degrees times the duty's error as a fraction
proc duty::expected_deg {duty} {
    expr {180.0 * ($duty - 50.0) / 100.0}
}

proc duty::run {} {
    variable duties
    variable cells
    variable columns
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set template [curves::Slurp bench/iqdiv_conversion.spice]
    set top [curves::Slurp spice/upmix_iqdiv.spice]
    set words [iqcurves::netlist_words [curves::Slurp $env(SIGNOFF_NETLIST)] $cells]
    set heading [list \
        "# bench iqdiv_duty, corner $env(SIGNOFF_CORNER), netlist: $words" \
        "# design of [curves::Commit]"]

    cd $env(SIGNOFF_DIR)
    set rows {}
    set printed {}
    foreach duty $duties {
        curves::Simulate [Name $duty].spice \
            [deck $template $top $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $duty]
        set figures [figures [tone::read_table [Name $duty].dat] $env(SIGNOFF_VDD)]
        set row [list [format %g $duty]]
        foreach column [lrange $columns 1 end] {
            lappend row [format %.4f [dict get $figures $column]]
        }
        lappend rows $row
        foreach mode {high low} {
            lappend printed [format "irr_%s_%gpct_db = %.3f" $mode $duty [dict get $figures irr_${mode}_db]] \
                [format "lag_%s_%gpct_deg = %.4f" $mode $duty [dict get $figures lag_${mode}_deg]]
        }
        file delete [Name $duty].dat
    }
    iqcurves::Table duty.txt $heading $columns $rows
    cd $root
    foreach line $printed {
        puts $line
    }
}

# Record

proc duty::record {folder output} {
    variable columns
    set path [file join $folder spec iqdiv_duty tt duty.txt]
    set table [iqcurves::read_curve $path $columns]
    regexp {^bench (\S+), corner (\S+), netlist: (.*)$} [dict get $table bench] -> bench corner netlist
    set rows [dict get $table rows]
    set nominal ""
    foreach row $rows {
        if {[dict get $row duty_pct] == 50} {
            set nominal $row
        }
    }
    if {$nominal eq ""} {
        error "$path holds no run at 50 percent duty"
    }

    set rule "=======  ==========  ==========  ==========  ==========  ==========  =========="
    set lines [list \
        ".. Generated by scripts/iqdiv_duty.tcl (make iqdiv-duty) from the run in $folder. Do not edit by hand." \
        "" \
        "LO2 duty cycle and image rejection" \
        "==================================" \
        "" \
        "This record holds the image rejection of upmix_iqdiv with LO2 at 49, 50 and 51 percent duty." \
        "It comes from bench $bench of bench/iqdiv_records.toml at corner $corner, run on the design of" \
        "[dict get $table design]. Netlist: $netlist." \
        "" \
        "The divider's master and slave latches toggle on opposite LO2 edges. If each switched exactly" \
        "at its LO2 crossing, a duty error d would move the Q latch's edges by d of the LO2 period" \
        "against the I latch's, which is 180·d degrees of quadrature error at 1900 MHz (1.8 degrees" \
        "for 1 percent), and the budget of the LO2 port counts it so. Each run is the circuit of" \
        "bench/iqdiv_conversion.spice with only its LO2 sources changed. The falling crossing of LO2P" \
        "moves and the rising one stays, with 50 ps edges and 0.8 V peak-to-peak open circuit on each" \
        "side. The lag is that of Q's rising crossings behind I's at the quad gates (quadrature::phases)" \
        "in each mode's window of scripts/iq.tcl, and the image rejection is read in the same windows" \
        "as in the pair's rows. The shift is the high-mode lag less that of the 50 percent run, to be" \
        "compared with 180·d in size. No mismatch is simulated." \
        "" \
        $rule \
        "duty     lag, high   lag, low    shift       180·d       IRR, high   IRR, low" \
        $rule]
    set notes {}
    foreach row $rows {
        set duty [dict get $row duty_pct]
        set shift [expr {[dict get $row lag_high_deg] - [dict get $nominal lag_high_deg]}]
        lappend lines [format "%-7s  %-10s  %-10s  %-10s  %-10s  %-10s  %s" "[format %g $duty] %" \
            [format "%.3f deg" [dict get $row lag_high_deg]] [format "%.3f deg" [dict get $row lag_low_deg]] \
            [format "%+.3f deg" $shift] [format "%+.2f deg" [expected_deg $duty]] \
            [format "%.2f dB" [dict get $row irr_high_db]] [format "%.2f dB" [dict get $row irr_low_db]]]
        foreach mode {high low} {
            if {[dict get $row irr_${mode}_db] < 30} {
                lappend notes "At [format %g $duty] percent duty the $mode-mode rejection, [format %.2f [dict get $row irr_${mode}_db]] dB, is under the 30 dB that the pair's rows hold."
            }
        }
    }
    lappend lines $rule ""
    set ratios {}
    foreach row $rows {
        set expected [expected_deg [dict get $row duty_pct]]
        if {$expected != 0} {
            lappend ratios [expr {([dict get $row lag_high_deg] - [dict get $nominal lag_high_deg]) / $expected}]
        }
    }
    if {[llength $ratios] > 0} {
        set ratios [lsort -real $ratios]
        set low [format %.2f [lindex $ratios 0]]
        set high [format %.2f [lindex $ratios end]]
        lappend lines "In this run the measured shift is [expr {$low eq $high ? $low : "$low to $high"}] times 180·d." \
            "This record does not establish the cause of a difference." ""
    }
    set ideal {}
    foreach row $rows {
        set error [expr {abs([dict get $row lag_high_deg] - 90.0)}]
        if {$error > 1e-3} {
            lappend ideal "[format %g [dict get $row duty_pct]] percent: [format %.2f [iqcurves::ideal_rejection $error]] dB for [format %.3f $error] degrees"
        }
    }
    if {[llength $ideal] > 0} {
        lappend lines "A pure phase error of the high-mode lag's distance from 90 degrees would leave: [join $ideal {, }]." ""
    }
    lappend lines "I's own duty at the gates in the high-mode window is listed in duty.txt of the run folder."
    if {[llength $notes] > 0} {
        lappend lines "" {*}$notes
    }
    curves::Spill $output [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            "" {duty::run}
            record {
                if {[llength $argv] != 3} {
                    error "usage: tclsh scripts/iqdiv_duty.tcl record FOLDER OUTPUT"
                }
                duty::record {*}[lrange $argv 1 end]
            }
            default {error "unknown step [lindex $argv 0]"}
        }
    } message]} {
        puts stderr "iqdiv_duty: $message"
        exit 1
    }
}
