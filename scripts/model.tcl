# Model bench: fit the behavioural model from block simulations, run its two-tone, compare with the transistors
#
#   tclsh scripts/model.tcl            fit, model two-tone and conversion, transistor conversion
#   tclsh scripts/model.tcl twotone    transistor two-tone at the model's tones and windows
#   tclsh scripts/model.tcl sweep      model two-tone over input level, for the datasheet
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] netlists.tcl]

set root [pwd]

# Stimulus
# Tones on a 5 MHz grid: IM3 of 50 and 55 MHz lands at 45 and 60 MHz, where no
# other product of the two tones or of the LO falls. The 200 ns windows hold whole
# periods of every tone, of the LO and of every product.
set lo 1900e6
set tones {50e6 55e6}
set products {45e6 60e6}
set toneDbm -25.0
set sourceOhm 100.0
set twoToneStop 1000e-9
set twoToneModeFall 750e-9
set twoToneWindows {high {500e-9 700e-9} low {800e-9 1000e-9}}

# The model's steps are held to 5 ps. At 10 ps its own time steps added IM3 of
# their own, and low mode read 0.6 dB under its polynomial at ss_hot.
set twoToneTran "tran 5p $twoToneStop 480n 5p"

# Conversion runs on the circuit of bench/conversion.spice: 50 MHz at -30 dBm,
# high mode from 250 to 290 ns, low mode from 310 to 350 ns.
set conversionFrequency 50e6
set conversionTran "tran 5p 350n 240n 10p"
set conversionWindows {high {250e-9 290e-9} low {310e-9 350e-9}}

# Fit ranges, differential
set portSpan 0.1
set pairOffset 0.02

proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc WriteDeck {name lines} {
    set channel [open $name.spice w]
    puts $channel [join $lines \n]
    close $channel
}

# Run one deck in the run folder and fail on any ngspice error.
proc Run {name} {
    if {[catch {exec ngspice -b $name.spice > $name.log 2>@1} message]} {
        error "ngspice failed on $name.spice: $message (see $name.log)"
    }
    foreach line [split [Slurp $name.log] \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {doAnalyses:|simulation\(s\) aborted|singular matrix} $line]} {
            error "ngspice: $line (see $name.log)"
        }
    }
}

# Values that a deck echoes as "value NAME NUMBER"
proc Echoed {name names} {
    set found [dict create]
    foreach line [split [Slurp $name.log] \n] {
        if {[regexp {^value\s+(\S+)\s+(\S+)\s*$} $line -> key number]} {
            dict set found $key [fit::Number $number "$name.log: $key"]
        }
    }
    set result {}
    foreach key $names {
        if {![dict exists $found $key]} {
            error "$name.log holds no value $key"
        }
        lappend result [dict get $found $key]
    }
    return $result
}

# Deck pieces

proc Head {title} {
    global env
    return [list "* $title" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
}

# IF source, 100 ohm differential through the 1 nF DC blocks. Each tone is
# {frequency emf}, the differential EMF amplitude.
proc IfSource {tones} {
    set lines {}
    set nodeP ifep
    set nodeN ifen
    set count [llength $tones]
    set index 0
    foreach tone $tones {
        lassign $tone frequency emf
        incr index
        set nextP 0
        set nextN 0
        if {$index < $count} {
            set nextP ifep$index
            set nextN ifen$index
        }
        set half [expr {0.5 * $emf}]
        lappend lines "vifp$index $nodeP $nextP sin(0 $half $frequency)"
        lappend lines "vifn$index $nodeN $nextN sin(0 [expr {-$half}] $frequency)"
        set nodeP $nextP
        set nodeN $nextN
    }
    lappend lines "rifp ifep ifap 50" "rifn ifen ifan 50" "cifp ifap ifp 1n" "cifn ifan ifn 1n"
    return $lines
}

# LO 1900 MHz, 0.8 V peak-to-peak open circuit per side behind 50 ohm, 50 ps
# edges, each source starting at its mean level.
proc LoSource {} {
    return {
        "vlop loep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0"
        "vlon loen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0"
        "rlop loep lop 50"
        "rlon loen lon 50"
    }
}

# IREF only where the transistor bias takes it, because the model has no IREF pin.
proc Supply {modeFall reference} {
    set lines [list "vdd vdd 0 {vdd}"]
    if {$reference} {
        lappend lines "iref vdd iref 50u"
    }
    return [concat $lines [list \
        "vmode modectl 0 pwl(0 {vdd} $modeFall {vdd} [expr {$modeFall + 1e-9}] 0)" \
        "rmode modectl mode 1k"]]
}

proc Load {} {
    return {"cpap rfp 0 0.5p" "cpan rfn 0 0.5p"}
}

proc TransistorMixer {} {
    return [list [decks::top_cell [Slurp [file join $::root spice upmix.spice]]] \
        "xdut ifp ifn lop lon mode iref rfp rfn vdd 0 upmix"]
}

# The model stands for everything between the IF port and the tank. It drives
# the real tank, and its LO comes through the real LO coupling.
proc ModelMixer {parameters} {
    set card ".model upmix_fit upmix_va ("
    foreach {name value} $parameters {
        append card " $name=[format %.6g $value]"
    }
    append card " )"
    return [list "xlobias lop lon logp logn vdd 0 upmix_lobias" \
        "nmix ifp ifn logp logn mode rfp rfn vdd 0 upmix_fit" \
        $card \
        "xtank rfp rfn vdd 0 upmix_tank"]
}

proc Transient {file tran} {
    return [list ".control" "set num_threads=1" \
        "save v(ifp) v(ifn) v(rfp) v(rfn)" \
        $tran \
        "let vif = v(ifp) - v(ifn)" \
        "let vrf = v(rfp) - v(rfn)" \
        "linearize vif vrf" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $file vif vrf" \
        ".endc" ".end"]
}

# Decks

# The conversion bench's own circuit, so that the transistor gain is the one
# that bench measures. For the model, its lines take the place of the mixer's
# instance and IREF goes.
proc ConversionDeck {name {model {}}} {
    global env
    set text [Slurp [file join $::root bench conversion.spice]]
    if {[lsearch -exact [split $text \n] $::conversionTran] < 0} {
        error "bench/conversion.spice has no line \"$::conversionTran\", which the windows follow"
    }
    set lines [split [decks::circuit $text [Slurp [file join $::root spice upmix.spice]] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] \n]
    if {$model ne ""} {
        foreach {line replacement} [list \
                "xdut ifp ifn lop lon mode iref rfp rfn vdd 0 upmix" $model \
                "iref vdd iref 50u" {}] {
            set index [lsearch -exact $lines $line]
            if {$index < 0 || [lsearch -exact -start [expr {$index + 1}] $lines $line] >= 0} {
                error "bench/conversion.spice does not hold the line \"$line\" once"
            }
            set lines [lreplace $lines $index $index {*}$replacement]
        }
    }
    WriteDeck $name [concat [list "* upmix $name: 50 MHz at -30 dBm, high mode then low mode"] \
        $lines [Transient $name.dat $::conversionTran]]
}

proc TwoToneDeck {name mixer reference} {
    set emf [ToneEmf]
    set tones {}
    foreach frequency $::tones {
        lappend tones [list $frequency $emf]
    }
    WriteDeck $name [concat [Head "upmix $name: two tones, high mode then low mode"] \
        [Supply $::twoToneModeFall $reference] [IfSource $tones] \
        [LoSource] [Load] $mixer [Transient $name.dat $::twoToneTran]]
}

# EMF amplitude of one tone at the two-tone input level
proc ToneEmf {} {
    return [expr {sqrt(8.0 * $::sourceOhm * 1e-3 * 10.0 ** ($::toneDbm / 10.0))}]
}

# Quad gate levels at a flat part of the LO, and the IF port's own DC level.
# Period 37 of the LO has LOGP high from 19.50 to 19.71 ns.
proc LevelsDeck {} {
    WriteDeck levels [concat [Head "upmix levels: quad gates at the LO's flat parts"] \
        [Supply 1 1] [IfSource {{50e6 0}}] [LoSource] [Load] [TransistorMixer] [list \
        ".control" "set num_threads=1" \
        "tran 5p 20.4n 0 10p" \
        "meas tran gatehigh avg v(xdut.logp) from=19.52n to=19.69n" \
        "meas tran gatelow avg v(xdut.logn) from=19.52n to=19.69n" \
        "meas tran portcm avg v(ifp) from=19.52n to=19.69n" \
        "echo value gatehigh \$&gatehigh" \
        "echo value gatelow \$&gatelow" \
        "echo value portcm \$&portcm" \
        ".endc" ".end"]]
}

# IF amplifier alone, read at its inverter outputs, the port driven around its
# own DC level through 50 ohm a side.
proc AmplifierDeck {portcm} {
    set half [expr {$::portSpan}]
    WriteDeck amplifier [concat [Head "upmix amplifier: IF amplifier DC transfer"] [list \
        "vdd vdd 0 {vdd}" "iref vdd iref 50u" \
        "xbias iref vtail vbg vpb vdd 0 upmix_bias" \
        "vcm cm 0 $portcm" \
        "vhalf emfp cm 0" \
        "ehalf emfn cm emfp cm -1" \
        "rifp emfp ifp 50" "rifn emfn ifn 50" \
        "xifamp ifp ifn gp gn vbg vpb vdd 0 upmix_ifamp" \
        ".control" "set num_threads=1" \
        "dc vhalf -$half $half [expr {$half / 40.0}]" \
        "let emf = v(emfp) - v(emfn)" \
        "let vport = v(ifp) - v(ifn)" \
        "let iport = (v(emfp) - v(ifp)) / 50" \
        "let vout = v(xifamp.outp) - v(xifamp.outn)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata amplifier.dat emf vport iport vout" \
        ".endc" ".end"]]
}

# Coupling: the IF amplifier and the core in each mode, the quad gates at the
# flat levels and the drains held at VDD, driven differentially at the IF.
# The MIMs into the pair's gate capacitance lose about 1 dB in high mode, where
# the pair is barely degenerated, and the DC fits cannot see it.
proc CouplingDeck {portcm high low} {
    set lines [concat [Head "upmix coupling: inverter outputs to the pair gates"] [list "vdd vdd 0 {vdd}"]]
    foreach {mode modeLevel} {high {{vdd}} low 0} {
        lappend lines \
            "iref$mode vdd iref$mode 50u" \
            "xbias$mode iref$mode vtail$mode vbg$mode vpb$mode vdd 0 upmix_bias" \
            "vcm$mode cm$mode 0 $portcm" \
            "vhalf$mode emfp$mode cm$mode dc 0 ac 0.5" \
            "ehalf$mode emfn$mode cm$mode emfp$mode cm$mode -1" \
            "rifp$mode emfp$mode ifp$mode 50" "rifn$mode emfn$mode ifn$mode 50" \
            "xifamp$mode ifp$mode ifn$mode gp$mode gn$mode vbg$mode vpb$mode vdd 0 upmix_ifamp" \
            "vmode$mode mode$mode 0 $modeLevel" \
            "xcore$mode gp$mode gn$mode mode$mode vtail$mode logp$mode logn$mode rfp$mode rfn$mode 0 upmix_core" \
            "vsensep$mode vdd rfp$mode 0" "vsensen$mode vdd rfn$mode 0" \
            "vlogp$mode logp$mode 0 $high" "vlogn$mode logn$mode 0 $low"
    }
    lappend lines ".control" "set num_threads=1" \
        "ac lin 1 $::conversionFrequency $::conversionFrequency"
    foreach mode {high low} {
        lappend lines \
            "let coupling_$mode = mag(v(gp$mode) - v(gn$mode)) / mag(v(xifamp$mode.outp) - v(xifamp$mode.outn))" \
            "echo value coupling_$mode \$&coupling_$mode"
    }
    lappend lines ".endc" ".end"
    WriteDeck coupling $lines
}

# One copy of the bias and the core with the gates at VBG plus and minus half
# of a control node, the quad gates at given levels and the drains held at VDD.
proc CoreCopy {tag mode gateControl logp logn {drains hold}} {
    set lines [list \
        "iref$tag vdd iref$tag 50u" \
        "xbias$tag iref$tag vtail$tag vbg$tag vpb$tag vdd 0 upmix_bias" \
        "egp$tag gp$tag vbg$tag $gateControl 0 0.5" \
        "egn$tag gn$tag vbg$tag $gateControl 0 -0.5" \
        "vmode$tag mode$tag 0 $mode" \
        "xcore$tag gp$tag gn$tag mode$tag vtail$tag logp$tag logn$tag rfp$tag rfn$tag 0 upmix_core"]
    if {$drains eq "hold"} {
        lappend lines "vsensep$tag vdd rfp$tag 0" "vsensen$tag vdd rfn$tag 0"
    }
    lappend lines $logp $logn
    return $lines
}

# Pair: differential current against GP - GN, each mode, LO in both flat states
proc PairDeck {high low} {
    set span [expr {$::pairSpan}]
    set lines [concat [Head "upmix pair: differential current against GP - GN"] \
        [list "vdd vdd 0 {vdd}" "vgd gd 0 0"]]
    set names {}
    foreach {mode modeLevel} {high {{vdd}} low 0} {
        foreach {state gateP gateN} [list a $high $low b $low $high] {
            set tag $mode$state
            lappend lines {*}[CoreCopy $tag $modeLevel gd \
                "vlogp$tag logp$tag 0 $gateP" "vlogn$tag logn$tag 0 $gateN"]
            lappend names idiff_$tag
        }
    }
    lappend lines ".control" "set num_threads=1" \
        "dc vgd -$span $span [expr {$span / 40.0}]" \
        "let gd = v(gd)"
    foreach name $names {
        set tag [string range $name 6 end]
        lappend lines "let $name = i(vsensep$tag) - i(vsensen$tag)"
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" \
        "wrdata pair.dat gd $names" ".endc" ".end"
    WriteDeck pair $lines
}

# Quad: differential current against LOGP - LOGN about the flat levels' mean,
# with a small fixed offset on the pair.
proc QuadDeck {high low} {
    set mean [expr {0.5 * ($high + $low)}]
    set flat [expr {$high - $low}]
    set lines [concat [Head "upmix quad: current split against LOGP - LOGN"] [list \
        "vdd vdd 0 {vdd}" "voffset offset 0 $::pairOffset" \
        "vlocm locm 0 $mean" "vlod lod 0 0"]]
    foreach {mode modeLevel} {high {{vdd}} low 0} {
        lappend lines {*}[CoreCopy $mode $modeLevel offset \
            "elogp$mode logp$mode locm lod 0 0.5" "elogn$mode logn$mode locm lod 0 -0.5"]
    }
    lappend lines ".control" "set num_threads=1" \
        "dc vlod -$flat $flat [expr {$flat / 40.0}]" \
        "let lod = v(lod)" \
        "let idiff_high = i(vsensephigh) - i(vsensenhigh)" \
        "let idiff_low = i(vsenseplow) - i(vsensenlow)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata quad.dat lod idiff_high idiff_low" ".endc" ".end"
    WriteDeck quad $lines
}

# Drains: admittance of RFP and RFN driven differentially at 1950 MHz, and of
# the quad gates driven differentially, LO in both flat states.
proc DrainsDeck {high low} {
    set lines [concat [Head "upmix drains: quad drain and gate admittance"] \
        [list "vdd vdd 0 {vdd}" "vgd gd 0 0"]]
    set columns {}
    foreach {mode modeLevel} {high {{vdd}} low 0} {
        foreach {state gateP gateN} [list a $high $low b $low $high] {
            set tag $mode$state
            lappend lines {*}[CoreCopy $tag $modeLevel gd \
                "vlogp$tag logp$tag 0 $gateP" "vlogn$tag logn$tag 0 $gateN" drive] \
                "vrfp$tag rfp$tag vdd dc 0 ac 0.5" "vrfn$tag rfn$tag vdd dc 0 ac 0.5 180"
        }
    }
    set tag gate
    lappend lines {*}[CoreCopy $tag {{vdd}} gd \
        "vlogp$tag logp$tag 0 dc $high ac 0.5" "vlogn$tag logn$tag 0 dc $low ac 0.5 180"]
    lappend lines ".control" "set num_threads=1" "ac lin 1 1950meg 1950meg" \
        "let omega = 2 * pi * frequency"
    foreach mode {high low} {
        foreach state {a b} {
            set tag $mode$state
            foreach {side drive} {p 0.5 n -0.5} {
                lappend lines "let y = -i(vrf$side$tag) / $drive" \
                    "let g_${side}_$tag = real(y)" \
                    "let c_${side}_$tag = imag(y) / omega" \
                    "echo value g_${side}_$tag \$&g_${side}_$tag" \
                    "echo value c_${side}_$tag \$&c_${side}_$tag"
                lappend columns g_${side}_$tag c_${side}_$tag
            }
        }
    }
    foreach {side drive} {p 0.5 n -0.5} {
        lappend lines "let y = -i(vlog${side}gate) / $drive" \
            "let c_gate_$side = imag(y) / omega" \
            "echo value c_gate_$side \$&c_gate_$side"
        lappend columns c_gate_$side
    }
    lappend lines ".endc" ".end"
    WriteDeck drains $lines
    return $columns
}

proc Mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Fits

proc FitModel {} {
    LevelsDeck
    Run levels
    lassign [Echoed levels {gatehigh gatelow portcm}] high low portcm
    if {$high - $low < 0.2} {
        error "the quad gates sit at $high and $low V at the LO's flat part, not switched"
    }
    set flat [expr {$high - $low}]

    # The amplifier's input conductance falls as it compresses, so the port
    # voltage expands and undoes about a third of the compression. The model's
    # port is a plain rin, so the amplifier is fitted against the port voltage
    # that rin would show for the same EMF.
    AmplifierDeck $portcm
    Run amplifier
    lassign [fit::read_columns amplifier.dat {emf vport iport vout}] emf vport iport vout
    set rin [fit::slope $iport $vport]
    set port [fit::linear_port $emf $rin $::sourceOhm]
    lassign [fit::odd_polynomial $port $vout] a1 a3

    CouplingDeck $portcm $high $low
    Run coupling
    lassign [Echoed coupling {coupling_high coupling_low}] coupling(high) coupling(low)

    set ::pairSpan [expr {abs($a1) * $::portSpan}]
    PairDeck $high $low
    Run pair
    QuadDeck $high $low
    Run quad
    set columns [DrainsDeck $high $low]
    Run drains
    set admittance [dict create]
    foreach name $columns value [Echoed drains $columns] {
        dict set admittance $name $value
    }

    set parameters [list rin $rin]
    set figures [list rin_ohm $rin a1 $a1 a3_per_v2 $a3 gate_high_v $high gate_low_v $low]
    foreach mode {high low} {
        lassign [fit::read_columns quad.dat [list lod idiff_$mode]] lod idiff
        set top [lindex $idiff end]
        set bottom [lindex $idiff 0]
        set ratios {}
        foreach value $idiff {
            lappend ratios [expr {2.0 * $value / ($top - $bottom)}]
        }
        set vsw($mode) [fit::switching_voltage $lod $ratios $flat]

        lassign [fit::read_columns pair.dat [list gd idiff_${mode}a idiff_${mode}b]] gd stateA stateB
        lassign [fit::odd_polynomial $gd $stateA] c1a c3a
        lassign [fit::odd_polynomial $gd $stateB] c1b c3b
        set split [expr {tanh($flat / $vsw($mode))}]
        set b1 [expr {0.5 * ($c1a - $c1b) / $split}]
        set b3 [expr {0.5 * ($c3a - $c3b) / $split}]
        lassign [fit::cascade $a1 $a3 $b1 $b3 $coupling($mode)] g1 g3
        lappend parameters g1_$mode $g1 g3_$mode $g3
        lappend figures coupling_$mode $coupling($mode) b1_${mode}_ms [expr {$b1 * 1e3}] b3_$mode $b3 \
            g1_${mode}_ms [expr {$g1 * 1e3}] g3_$mode $g3 vsw_${mode}_mv [expr {$vsw($mode) * 1e3}]
    }

    # One switching voltage serves both modes, because the quad sees the same
    # LO; the modes' fits are printed apart.
    set vswBoth [expr {0.5 * ($vsw(high) + $vsw(low))}]
    set cout {}
    foreach mode {high low} {
        set gout($mode) {}
        foreach state {a b} {
            foreach side {p n} {
                lappend gout($mode) [dict get $admittance g_${side}_$mode$state]
                lappend cout [dict get $admittance c_${side}_$mode$state]
            }
        }
    }
    set clo [Mean [list [dict get $admittance c_gate_p] [dict get $admittance c_gate_n]]]
    foreach value [concat $cout $gout(high) $gout(low) [list $clo]] {
        if {$value <= 0} {
            error "drain or gate admittance has a part that is not positive: $value"
        }
    }
    lappend parameters vsw $vswBoth cout [Mean $cout] clo $clo \
        gout_high [Mean $gout(high)] gout_low [Mean $gout(low)]
    lappend figures cout_ff [expr {[Mean $cout] * 1e15}] clo_ff [expr {$clo * 1e15}] \
        gout_high_us [expr {[Mean $gout(high)] * 1e6}] gout_low_us [expr {[Mean $gout(low)] * 1e6}]
    return [list $parameters $figures]
}

# Measurements

proc Gain {data window} {
    lassign $window start stop
    set time [dict get $data time]
    set rf [lindex [tone::phasor $time [dict get $data vrf] [expr {$::lo + $::conversionFrequency}] $start $stop] 0]
    set if [lindex [tone::phasor $time [dict get $data vif] $::conversionFrequency $start $stop] 0]
    return [tone::db [expr {$rf / $if}]]
}

proc ConversionGains {name} {
    set data [tone::read_table $name.dat]
    foreach column {time vif vrf} {
        if {![dict exists $data $column]} {
            error "$name.dat has no column $column"
        }
    }
    return [list [Gain $data [dict get $::conversionWindows high]] \
        [Gain $data [dict get $::conversionWindows low]]]
}

# Intercept in each mode from the weaker of the two IM3 products
proc Intercepts {name} {
    set data [tone::read_table $name.dat]
    set time [dict get $data time]
    set input [fit::available_dbm [ToneEmf] $::sourceOhm]
    set result {}
    foreach mode {high low} {
        lassign [dict get $::twoToneWindows $mode] start stop
        set amplitude {}
        foreach frequency [concat $::tones $::products] {
            lappend amplitude [lindex [tone::phasor $time [dict get $data vrf] \
                [expr {$::lo + $frequency}] $start $stop] 0]
        }
        lassign $amplitude fundamentalLower fundamentalUpper productLower productUpper
        lappend result $mode [fit::lowest [list \
            [fit::iip3_dbm $input $fundamentalLower $productLower] \
            [fit::iip3_dbm $input $fundamentalUpper $productUpper]]]
    }
    return $result
}

# Output amplitude of every 5 MHz bin from LO + 30 to LO + 75 MHz, in dBV
proc Spectrum {name mode} {
    set data [tone::read_table $name.dat]
    lassign [dict get $::twoToneWindows $mode] start stop
    set rows {}
    for {set offset 30} {$offset <= 75} {incr offset 5} {
        set frequency [expr {$::lo + $offset * 1e6}]
        set amplitude [lindex [tone::phasor [dict get $data time] [dict get $data vrf] \
            $frequency $start $stop] 0]
        lappend rows [list [expr {$frequency / 1e6}] [expr {20.0 * log10(max($amplitude, 1e-12))}]]
    }
    return $rows
}

# Fundamental and lower IM3 output in dBV against the input level, each mode
proc LevelSweep {mixer levels} {
    set rows {}
    foreach level $levels {
        set ::toneDbm $level
        TwoToneDeck model_sweep $mixer 0
        Run model_sweep
        set data [tone::read_table model_sweep.dat]
        set row [list $level]
        foreach mode {high low} {
            lassign [dict get $::twoToneWindows $mode] start stop
            foreach frequency [list [lindex $::tones 0] [lindex $::products 0]] {
                set amplitude [lindex [tone::phasor [dict get $data time] [dict get $data vrf] \
                    [expr {$::lo + $frequency}] $start $stop] 0]
                lappend row [expr {20.0 * log10($amplitude)}]
            }
        }
        lappend rows $row
    }
    return $rows
}

proc WriteRows {path header rows} {
    set channel [open $path w]
    puts $channel [join $header \n]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
}

proc Print {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

# Main

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    cd $env(SIGNOFF_DIR)
    set task [lindex $argv 0]

    if {$task eq "twotone"} {
        TwoToneDeck transistor_twotone [TransistorMixer] 1
        Run transistor_twotone
        set intercepts [Intercepts transistor_twotone]
        Print tone_dbm $toneDbm
        Print transistor_iip3_high_dbm [dict get $intercepts high]
        Print transistor_iip3_low_dbm [dict get $intercepts low]
    } elseif {$task eq "sweep"} {
        if {[netlists::extraction [Slurp $env(SIGNOFF_NETLIST)] upmix_core] eq ""} {
            error "the run's upmix_core is not the extracted one"
        }
        set heading [list "# bench model_sweep, corner $env(SIGNOFF_CORNER),\
            netlist: model fitted on the extracted core"]
        set tables [file join $root build datasheet model]
        file delete -force $tables
        file mkdir $tables

        lassign [FitModel] parameters figures
        set mixer [ModelMixer $parameters]
        TwoToneDeck model_twotone $mixer 0
        Run model_twotone
        set intercepts [Intercepts model_twotone]
        set high [Spectrum model_twotone high]
        set low [Spectrum model_twotone low]
        WriteRows [file join $tables spectrum.txt] \
            [concat $heading [list "# frequency_mhz high_dbv low_dbv"]] \
            [lmap a $high b $low {list [lindex $a 0] [lindex $a 1] [lindex $b 1]}]
        WriteRows [file join $tables levels.txt] \
            [concat $heading [list "# tone_dbm fundamental_high_dbv im3_high_dbv fundamental_low_dbv im3_low_dbv"]] \
            [LevelSweep $mixer {-35 -30 -25 -20 -15}]
        WriteRows [file join $tables intercepts.txt] \
            [concat $heading [list "# iip3_high_dbm iip3_low_dbm"]] \
            [list [list [dict get $intercepts high] [dict get $intercepts low]]]
        Print iip3_high_dbm [dict get $intercepts high]
        Print iip3_low_dbm [dict get $intercepts low]
    } elseif {$task eq ""} {
        lassign [FitModel] parameters figures
        foreach {name value} $figures {
            Print $name $value %.6g
        }
        set mixer [ModelMixer $parameters]

        TwoToneDeck model_twotone $mixer 0
        Run model_twotone
        set intercepts [Intercepts model_twotone]

        ConversionDeck model_conversion $mixer
        Run model_conversion
        lassign [ConversionGains model_conversion] modelHigh modelLow

        ConversionDeck transistor_conversion
        Run transistor_conversion
        lassign [ConversionGains transistor_conversion] transistorHigh transistorLow

        Print tone_dbm $toneDbm
        Print iip3_high_dbm [dict get $intercepts high]
        Print iip3_low_dbm [dict get $intercepts low]
        Print model_cg_high_db $modelHigh
        Print model_cg_low_db $modelLow
        Print transistor_cg_high_db $transistorHigh
        Print transistor_cg_low_db $transistorLow
        Print cg_error_db [expr {abs($modelHigh - $transistorHigh)}]
        Print cg_error_low_db [expr {abs($modelLow - $transistorLow)}]
    } else {
        error "unknown task \"$task\""
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
