# Curves bench of bench/datasheet.toml: conversion gain against IF frequency and S11 against frequency
source [file join [file dirname [info script]] tone.tcl]
source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] netlists.tcl]

namespace eval curves {
    variable loFrequency 1900e6
    variable ifFrequencies {50e6 60e6 70e6 80e6 90e6 100e6}
    # MODE falls at 295 ns in bench/conversion.spice
    variable highEnd 290e-9
    variable lowStart 310e-9
    variable shortest 40e-9
    # the high-mode window then opens at 190 ns, 90 ns after the IF tone has risen
    variable longest 100e-9
    variable s11Sweep "lin 146 10meg 300meg"
    variable modeLine "vmode modectl 0 pwl(0 {vdd} 295n {vdd} 296n 0)"
    variable tranLine "tran 5p 350n 240n 10p"
}

proc curves::Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc curves::Spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc curves::Gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Windows

# The high-mode window ends at 290 ns and the low-mode window starts at 310 ns,
# as in bench/conversion.spice. Each is the shortest span of at least 40 ns that
# holds whole periods of both the IF and the RF tone, which at 70 and 90 MHz is
# 100 ns. Returns {highStart highEnd lowStart lowEnd} in seconds.
proc curves::windows {ifFrequency} {
    variable loFrequency
    variable highEnd
    variable lowStart
    variable shortest
    variable longest
    set ifHz [expr {round($ifFrequency)}]
    set rfHz [expr {round($loFrequency + $ifFrequency)}]
    if {$ifHz <= 0 || abs($ifHz - $ifFrequency) > 1e-6 * $ifFrequency} {
        error "IF frequency $ifFrequency is not a whole number of Hz"
    }
    set common [Gcd $ifHz $rfHz]
    set unit [expr {1.0 / $common}]
    set length [expr {$unit * ceil($shortest / $unit - 1e-9)}]
    if {$length > $longest * (1 + 1e-9)} {
        error "IF $ifFrequency Hz needs a window of $length s, longer than the $longest s that the deck allows"
    }
    set result {}
    foreach time [list [expr {$highEnd - $length}] $highEnd $lowStart [expr {$lowStart + $length}]] {
        lappend result [expr {round($time * 1e12) * 1e-12}]
    }
    return $result
}

# Decks

proc curves::conversion_deck {deckText upmixText header netlist ifFrequency} {
    variable modeLine
    variable tranLine
    foreach line [list $modeLine $tranLine] {
        if {[lsearch -exact [split $deckText \n] $line] < 0} {
            error "bench/conversion.spice has no line \"$line\", which the windows follow"
        }
    }
    set body [decks::circuit $deckText $upmixText $header $netlist]
    set megahertz [format %g [expr {$ifFrequency / 1e6}]]
    if {[regsub -all {sin\(2\*pi\*50meg\*time\)} $body "sin(2*pi*${megahertz}meg*time)" body] != 2} {
        error "bench/conversion.spice does not hold two IF sources at 50 MHz"
    }

    lassign [windows $ifFrequency] highStart highEnd lowStart lowEnd
    set start [format %g [expr {round(($highStart - 10e-9) * 1e9)}]]
    set stop [format %g [expr {round($lowEnd * 1e9)}]]
    join [list \
        "* upmix datasheet curve: conversion gain at IF $megahertz MHz, high mode then low mode" \
        $body \
        [format "* windows %g to %g ns in high mode, %g to %g ns in low mode" \
            [expr {$highStart * 1e9}] [expr {$highEnd * 1e9}] [expr {$lowStart * 1e9}] [expr {$lowEnd * 1e9}]] \
        ".control" \
        "set num_threads=1" \
        "save v(ifp) v(ifn) v(rfp) v(rfn)" \
        "tran 5p ${stop}n ${start}n 10p" \
        "let vif = v(ifp) - v(ifn)" \
        "let vrf = v(rfp) - v(rfn)" \
        "linearize vif vrf" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata conversion_$megahertz.dat vif vrf" \
        ".endc" \
        ".end" ""] \n
}

# The port current is read from the 50 ohm source resistor, as in bench/s11.spice.
proc curves::s11_deck {deckText upmixText header netlist} {
    variable s11Sweep
    set body [decks::circuit $deckText $upmixText $header $netlist]
    if {![regexp -line {^vmode modectl 0 \{vdd\}$} $body]} {
        error "bench/s11.spice does not hold MODE high from vmode"
    }
    set lines [list "* upmix datasheet curve: differential S11 against 100 ohm, both modes" $body \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    foreach {mode level} {high {} low 0} {
        if {$level ne ""} {
            lappend lines "alter vmode dc = $level"
        }
        lappend lines \
            "ac $s11Sweep" \
            "let zin = (v(ifp) - v(ifn)) / ((v(ifep) - v(ifap)) / 50)" \
            "let s11 = db((zin - 100) / (zin + 100))" \
            "wrdata s11_$mode.dat s11"
    }
    lappend lines ".endc" ".end" ""
    join $lines \n
}

# Runs

proc curves::Simulate {deck text} {
    Spill $deck $text
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    foreach line [split [Slurp $log] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: $line (see $log)"
        }
    }
}

proc curves::Gain {data ifFrequency start stop} {
    variable loFrequency
    set time [dict get $data time]
    set rf [lindex [tone::phasor $time [dict get $data vrf] [expr {$loFrequency + $ifFrequency}] $start $stop] 0]
    set if [lindex [tone::phasor $time [dict get $data vif] $ifFrequency $start $stop] 0]
    tone::db [expr {$rf / $if}]
}

proc curves::Column {data name path} {
    if {![dict exists $data $name]} {
        error "$path has no column $name"
    }
    dict get $data $name
}

# The cells of the run, named as in the datasheet
proc curves::netlist_words {text} {
    if {[netlists::extraction $text upmix_core] ne ""} {
        return "extracted core"
    }
    if {[regexp -line {^\.subckt upmix_core } $text]} {
        return schematic
    }
    error "the netlist holds no upmix_core"
}

proc curves::Commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "unknown commit"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes]} {
        return "$commit, state unknown"
    }
    expr {$changes eq "" ? "$commit, tree clean" : "$commit, with uncommitted changes"}
}

proc curves::run {} {
    variable ifFrequencies
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set upmix [Slurp spice/upmix.spice]
    set words [netlist_words [Slurp $env(SIGNOFF_NETLIST)]]
    set heading [list \
        "# bench curves, corner $corner, netlist: $words" \
        "# design of [Commit]"]
    set tables [file join $root build datasheet $corner]
    file delete -force $tables
    file mkdir $tables

    # S11
    set deck [s11_deck [Slurp bench/s11.spice] $upmix $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    cd $folder
    Simulate s11.spice $deck
    set high [tone::read_table s11_high.dat]
    set low [tone::read_table s11_low.dat]
    set rows [list {*}$heading "# frequency_mhz s11_high_db s11_low_db"]
    set worst {high -1e9 low -1e9}
    foreach frequency [Column $high frequency s11_high.dat] highDb [Column $high s11 s11_high.dat] \
            lowFrequency [Column $low frequency s11_low.dat] lowDb [Column $low s11 s11_low.dat] {
        if {$frequency eq "" || $lowFrequency eq "" || abs($frequency - $lowFrequency) > 1} {
            error "the S11 sweeps of the two modes do not share their frequencies"
        }
        lappend rows [format "%.1f %.3f %.3f" [expr {$frequency / 1e6}] $highDb $lowDb]
        if {$frequency >= 50e6 - 1 && $frequency <= 100e6 + 1} {
            dict set worst high [expr {max([dict get $worst high], $highDb)}]
            dict set worst low [expr {max([dict get $worst low], $lowDb)}]
        }
    }
    if {[dict get $worst high] < -1e8} {
        error "the S11 sweep holds no point from 50 to 100 MHz"
    }
    Spill s11.txt [join $rows \n]\n
    cd $root
    file copy -force [file join $folder s11.txt] $tables

    # Conversion gain, one transient for each IF frequency
    set template [Slurp bench/conversion.spice]
    set rows [list {*}$heading \
        "# if_mhz cg_high_db cg_low_db high_start_ns high_end_ns low_start_ns low_end_ns"]
    set figures {}
    foreach ifFrequency $ifFrequencies {
        set megahertz [format %g [expr {$ifFrequency / 1e6}]]
        set deck [conversion_deck $template $upmix $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $ifFrequency]
        cd $folder
        Simulate conversion_$megahertz.spice $deck
        set path conversion_$megahertz.dat
        set data [tone::read_table $path]
        foreach name {time vif vrf} {
            Column $data $name $path
        }
        lassign [windows $ifFrequency] highStart highEnd lowStart lowEnd
        set gainHigh [Gain $data $ifFrequency $highStart $highEnd]
        set gainLow [Gain $data $ifFrequency $lowStart $lowEnd]
        lappend rows [format "%s %.4f %.4f %g %g %g %g" $megahertz $gainHigh $gainLow \
            [expr {$highStart * 1e9}] [expr {$highEnd * 1e9}] \
            [expr {$lowStart * 1e9}] [expr {$lowEnd * 1e9}]]
        lappend figures [format "cg_high_%s_db = %.4f" $megahertz $gainHigh] \
            [format "cg_low_%s_db = %.4f" $megahertz $gainLow]
        cd $root
    }
    cd $folder
    Spill conversion_gain.txt [join $rows \n]\n
    cd $root
    file copy -force [file join $folder conversion_gain.txt] $tables

    foreach line $figures {
        puts $line
    }
    puts [format "s11_high_db = %.3f" [dict get $worst high]]
    puts [format "s11_low_db = %.3f" [dict get $worst low]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {curves::run} message]} {
        puts stderr "curves: $message"
        exit 1
    }
}
