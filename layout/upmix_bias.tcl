# upmix_bias layout from the kit's device generators, written to build/layout/upmix_bias.gds
source [file join [file dirname [info script]] draw.tcl]
usePorts upmix_bias

# Unit sizes
# Every transistor is drawn as whole units, so units times fingers times finger width give the
# schematic's w and nf (XMN1 w=12 nf=2 is two tail fingers, XMN5 w=160 nf=32 eight gm units).
array set size {
    tail      {nfet_01v8 w 6 l 0.5 nf 1}
    pair      {nfet_01v8 w 6 l 0.3 nf 1}
    head      {pfet_01v8 w 5 l 0.35 nf 6}
    inverter  {pfet_01v8_lvt w 5 l 0.35 nf 3}
    gm        {nfet_01v8_lvt w 5 l 1 nf 4}
    kick      {nfet_01v8 w 1 l 0.15 nf 1}
    kickLoad  {pfet_01v8 w 0.42 l 4 nf 1}
    loopStart {nfet_01v8_lvt w 2 l 0.5 nf 1}
}
set dummyFingers 2
set string {w 5.3 l 16.7}
set reference {w 1 l 1}
set shift {w 0.69 l 12}

# Unit and nets of each transistor: even strips, odd strips, gate, guard ring
array set devices {
    XMN1 {tail MASTER VSS VTAIL VSS}
    XMN2 {tail COPY VSS VTAIL VSS}
    XMS1 {kick VSS VPB KICK VSS}
    XMS4 {loopStart VBG VTAIL VTAIL VSS}
    XMC  {pair MASTER VTAIL VBG VSS}
    XMC2 {pair COPY MIRROR VBG VSS}
    XMN3 {pair RS VBG VBG VSS}
    XMP1 {head VDD MIRROR MIRROR VDD}
    XMP2 {head VDD VBG MIRROR VDD}
    XMP4 {head VDD REPLICA VPB VDD}
    XMP3 {head VDD SHIFT VPB VDD}
    XMS3 {kickLoad VDD KICK VSS VDD}
    XMP6 {inverter REPLICA GATE GATE REPLICA}
    XMP7 {inverter SHIFT VPB GATE SHIFT}
    XMN4 {gm VSS GATE GATE VSS}
    XMN5 {gm DEGENERATION VPB GATE VSS}
    XMS2 {gm VSS KICK GATE VSS}
}

# Placement, left to right
# XMP6 and XMP7 sit in wells of their own, because each well is tied to its source. A gap keeps
# rings of unequal height apart, because their contact columns would overlap off pitch where
# they abut. At 1.8 um it also leaves 1.27 um between two wells.
set gmRow       {dummy XMN5 XMN5 XMN5 XMN5 XMN4 XMN5 XMN5 XMN5 XMN5 dummy XMS2}
set inverterRow {XMP6 gap XMP7}
set headRow     {dummy XMP1 XMP2 XMP4 XMP3 dummy gap XMS3}
set pairRow     {dummy XMC XMC2 XMN3 dummy}
set tailRow     {XMS1 dummy XMN1 XMN2 XMN2 XMN1 dummy gap XMS4}
set gapWidth 1.8

# Tracks inside each row, as heights from its centre line
set stringTracks   {VSS 0 VTAIL 1.58 IREF -1.58 RS 7.0}
set gmTracks       {VSS 0 GATE 0.6 KICK -0.6 VPB 1.2 DEGENERATION -1.2}
set inverterTracks {REPLICA -0.6 SHIFT 0.6 GATE 1.2 VPB -1.2}
set headTracks     {KICK 0 MIRROR 0.6 VBG 1.2 REPLICA -0.6 SHIFT -1.2 VDD -1.8}
set pairTracks     {VSS 0 VTAIL 0.6 MASTER -0.6 MIRROR 1.2 COPY -1.2 VBG 1.8 RS -1.8}
set tailTracks     {VPB 0 VTAIL 0.6 VBG -0.6 MASTER 1.2 VSS -1.2 COPY -1.8}

# Vertical joins on metal3, right of the narrow rows and over the string's right end
set joins {DEGENERATION 50.5 VSS 49.5 VTAIL 48.5 RS 47.5 GATE 46.5 KICK 45.5 VPB 44.5
    REPLICA 43.5 SHIFT 42.5 VBG 41.5 MIRROR 40.5 MASTER 39.5 COPY 38.5}
set right 50.5

# Unit cells
drc off
foreach unit [array names size] {
    generateUnit $unit [lindex $size($unit) 0] [lrange $size($unit) 1 end]
}
generate string res_generic_po [concat $string $gateContacts]
generate reference res_generic_po [concat $reference $gateContacts]
generate shift res_high_po_0p69 [concat $shift $gateContacts]

load upmix_bias

# Gate contact rows lie this far beyond the end of the fingers.
proc gateOffset {unit} {
    return [expr {[string match pfet* [lindex $::size($unit) 0]] ? 0.32 : 0.275}]
}

# Metal1 along both rows of gate contacts
# A single finger's strap is widened to 0.4 um, because its contact pad alone is under the
# minimum metal1 area.
proc gateStraps {unit x y nf} {
    set params [lrange $::size($unit) 1 end]
    set w [dict get $params w]
    set half [expr {max(($nf - 1) / 2.0 * [pitch [dict get $params l]] + 0.145, 0.2)}]
    foreach side {-1 1} {
        set yGate [expr {$y + $side * ($w / 2.0 + [gateOffset $unit])}]
        paintRect metal1 [expr {$x - $half}] [expr {$yGate - 0.115}] [expr {$x + $half}] [expr {$yGate + 0.115}]
    }
}

# Strips to their tracks, or to the guard ring beside them where a finger is too short for the
# ring net's track, then the gate strap and its stub to the gate track
proc wireUnit {device x y tracks gateY} {
    lassign $::devices($device) unit even odd gate ring
    set params [lrange $::size($unit) 1 end]
    set w [dict get $params w]
    set nf [dict get $params nf]
    set p [pitch [dict get $params l]]

    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        set stripX [expr {$x + ($k - $nf / 2.0) * $p}]
        if {[dict exists $tracks $net] && abs([dict get $tracks $net]) + 0.16 <= $w / 2.0} {
            viaOne $stripX [expr {$y + [dict get $tracks $net]}]
        } elseif {$net eq $ring && ($k == 0 || $k == $nf)} {
            set edge [expr {$x + ($k == 0 ? -1 : 1) * $::halfWidth($unit)}]
            paintRect metal1 $stripX [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
        } else {
            error "$device: no track for $net"
        }
    }

    set side [expr {$gateY > $y ? 1 : -1}]
    gateStraps $unit $x $y $nf
    stub metal1 $x [expr {$y + $side * ($w / 2.0 + [gateOffset $unit])}] $gateY
    viaOne $x $gateY
}

# Dummies tied to the guard ring, with both gate straps
proc dummyUnit {unit x y} {
    set w [dict get [lrange $::size($unit) 1 end] w]
    tieDummy ${unit}Dummy $x $y [expr {$w / 2.0 + [gateOffset $unit]}]
    gateStraps $unit $x $y $::dummyFingers
}

proc unitOf {device dummy} {
    if {$device eq "dummy"} {
        return ${dummy}Dummy
    }
    return [lindex $::devices($device) 0]
}

# One row of units centred on x = 0, its tracks reaching the joins, guard rings tied to their
# track wherever the ring is tall enough to take the via, and rings of one net bridged across a gap
proc row {pattern dummy y tracks gates} {
    set width 0
    foreach device $pattern {
        set width [expr {$width + ($device eq "gap" ? $::gapWidth : 2 * $::halfWidth([unitOf $device $dummy]))}]
    }
    set x [expr {-$width / 2.0}]
    foreach {net dy} $tracks {
        track $net [expr {$y + $dy}] $x $::right
    }
    foreach {net gateY} $gates {
        track $net $gateY $x $::right
    }

    set index 0
    set lastRing ""
    set gapStart ""
    foreach device $pattern {
        incr index
        if {$device eq "gap"} {
            set gapStart $x
            set x [expr {$x + $::gapWidth}]
            continue
        }
        set unit [unitOf $device $dummy]
        set centre [expr {$x + $::halfWidth($unit)}]
        if {$device eq "dummy"} {
            place $unit Xdummy_$dummy$index $centre $y
            dummyUnit $dummy $centre $y
            set ring [expr {[string match pfet* [lindex $::size($dummy) 0]] ? "VDD" : "VSS"}]
        } else {
            place $unit X${device}_$index $centre $y
            wireUnit $device $centre $y $tracks [dict get $gates [lindex $::devices($device) 3]]
            set ring [lindex $::devices($device) 4]
        }
        if {$gapStart ne "" && $ring eq $lastRing} {
            paintRect metal1 $gapStart [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        }
        set gapStart ""
        set lastRing $ring
        if {[dict exists $tracks $ring] && abs([dict get $tracks $ring]) + 0.2 <= $::halfHeight($unit)} {
            foreach edge {-1 1} {
                viaOne [expr {$centre + $edge * $::halfWidth($unit)}] [expr {$y + [dict get $tracks $ring]}]
            }
        }
        set x [expr {$x + 2 * $::halfWidth($unit)}]
    }
}

# Rows, bottom to top
set gap 1.8

# Degeneration string
# XRD1 is at the right end, next to the joins, and the string folds at alternate heads on
# metal2. XRS and XRI follow the right dummy, each on a guard ring of its own bridged to the
# string's.
set stringY 0
set stringHead [expr {[dict get $string l] / 2.0 + 1.08}]
set stringPattern {dummy XRD14 XRD13 XRD12 XRD11 XRD10 XRD9 XRD8 XRD7 XRD6 XRD5 XRD4 XRD3 XRD2 XRD1 dummy}
set stringLeft [expr {-[llength $stringPattern] * $halfWidth(string)}]
set stringRight [expr {-$stringLeft}]
track VSS $stringY $stringLeft $stringRight
set x $stringLeft
set index 0
foreach name $stringPattern {
    set centre [expr {$x + $halfWidth(string)}]
    incr index
    if {$name eq "dummy"} {
        place string Xdummy_string$index $centre $stringY
        foreach side {-1 1} {
            paintRect metal1 $x [expr {$stringY + $side * $stringHead - 0.3}] [expr {$x + 2 * $halfWidth(string)}] [expr {$stringY + $side * $stringHead + 0.3}]
        }
    } else {
        place string $name $centre $stringY
    }
    viaOne $x $stringY
    set x [expr {$x + 2 * $halfWidth(string)}]
}
viaOne $x $stringY

# Folds on metal2 from each copy to the next one left: odd numbers at the top head, even at the bottom
# Each fold runs 0.2 um past its vias, for the metal2 end enclosure of via1.
for {set number 1} {$number < 14} {incr number} {
    set from [expr {$stringLeft + (31 - 2 * $number) * $halfWidth(string)}]
    set to [expr {$from - 2 * $halfWidth(string)}]
    set headY [expr {$stringY + ($number % 2 ? 1 : -1) * $stringHead}]
    viaOne $from $headY
    viaOne $to $headY
    paintRect metal2 [expr {$to - 0.2}] [expr {$headY - 0.15}] [expr {$from + 0.2}] [expr {$headY + 0.15}]
}

# String ends: XRD1 to DEGENERATION, XRD14 to the guard ring
set firstX [expr {$stringLeft + 29 * $halfWidth(string)}]
viaOne $firstX [expr {$stringY - $stringHead}]
track DEGENERATION [expr {$stringY - $stringHead}] $firstX $right
set lastX [expr {$stringLeft + 3 * $halfWidth(string)}]
paintRect metal1 [expr {$lastX - $halfWidth(string)}] [expr {$stringY - $stringHead - 0.3}] $lastX [expr {$stringY - $stringHead + 0.3}]

# XRS from RS to the guard ring, XRI from IREF to VTAIL
paintRect metal1 $x [expr {$stringY - 0.15}] [expr {$x + $gapWidth}] [expr {$stringY + 0.15}]
set shiftX [expr {$x + $gapWidth + $halfWidth(shift)}]
set shiftHead [expr {[dict get $shift l] / 2.0 + 1.0}]
place shift XRS $shiftX $stringY
viaOne $shiftX [expr {$stringY + $shiftHead}]
track RS [expr {$stringY + $shiftHead}] [dict get $joins RS] $shiftX
paintRect metal1 [expr {$shiftX - $halfWidth(shift)}] [expr {$stringY - $shiftHead - 0.3}] $shiftX [expr {$stringY - $shiftHead + 0.3}]

set shiftRight [expr {$shiftX + $halfWidth(shift)}]
paintRect metal1 $shiftRight [expr {$stringY - 0.15}] [expr {$shiftRight + $gapWidth}] [expr {$stringY + 0.15}]
set referenceX [expr {$shiftRight + $gapWidth + $halfWidth(reference)}]
set referenceHead [expr {[dict get $reference l] / 2.0 + 1.08}]
place reference XRI $referenceX $stringY
viaOne $referenceX [expr {$stringY - $referenceHead}]
viaOne $referenceX [expr {$stringY + $referenceHead}]
track IREF [expr {$stringY - $referenceHead}] $referenceX [expr {$referenceX + 0.5}]
track VTAIL [expr {$stringY + $referenceHead}] [dict get $joins VTAIL] $referenceX
set stringTop [expr {$stringY + $halfHeight(string)}]

# Constant-gm NMOS with XMS2
set gmY [expr {$stringTop + $gap + $halfHeight(gm)}]
set gmTop [expr {$gmY + $halfHeight(gm)}]
row $gmRow gm $gmY $gmTracks [list GATE [expr {$gmTop + 0.6}]]

# XMP6 and XMP7
set inverterY [expr {$gmTop + $gap + $halfHeight(inverter)}]
set inverterTop [expr {$inverterY + $halfHeight(inverter)}]
row $inverterRow inverter $inverterY $inverterTracks [list GATE [expr {$inverterY - $halfHeight(inverter) - 0.6}]]

# Head units with XMS3
# The wider gap keeps the head row's well 1.27 um from the inverter wells and leaves a slot for
# XMS3's gate.
set headY [expr {$inverterTop + 2.4 + $halfHeight(head)}]
set headTop [expr {$headY + $halfHeight(head)}]
set headBottom [expr {$headY - $halfHeight(head)}]
row $headRow head $headY $headTracks \
    [list MIRROR [expr {$headTop + 0.6}] VPB [expr {$headBottom - 0.6}] VSS [expr {$headBottom - 1.2}]]

# Cascodes and the VBG replica
set pairY [expr {$headTop + $gap + $halfHeight(pair)}]
set pairTop [expr {$pairY + $halfHeight(pair)}]
row $pairRow pair $pairY $pairTracks [list VBG [expr {$pairY - $halfHeight(pair) - 0.6}]]

# Mirror masters with XMS1 and XMS4
set tailY [expr {$pairTop + $gap + $halfHeight(tail)}]
set tailTop [expr {$tailY + $halfHeight(tail)}]
row $tailRow tail $tailY $tailTracks \
    [list VTAIL [expr {$tailTop + 0.6}] KICK [expr {$tailY - $halfHeight(tail) - 0.6}]]

# Joins
foreach {net x} $joins {
    joinTracks $x [trackHeights $net]
}

# Labels
foreach net {IREF VTAIL VBG VPB VDD VSS MASTER COPY MIRROR GATE REPLICA SHIFT DEGENERATION KICK RS} {
    labelTrack $net
}

writeLayout upmix_bias
quit -noprompt
