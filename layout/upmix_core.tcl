# upmix_core layout from the kit's device generators, written to build/layout/upmix_core.gds

# Device sizes
# Every device is drawn as equal units, and the placement patterns below give the number of
# units, so units times fingers times finger width must give the schematic's w and nf
# (M1 w=60 nf=20 is two units of 10 fingers of 3 um, M3 w=240 nf=40 four units of 10 of 6 um).
set pair   {w 6 l 0.3 nf 10}
set quad   {w 3 l 0.15 nf 10}
set switch {w 3 l 0.15 nf 10}
set tail   {w 6 l 0.5 nf 10}
set dummyFingers 2
set degeneration {w 6 l 16.3}

# Nets of each device: even strips, odd strips, gate
array set nets {
    M1 {SP DP GP}     M2 {SN DN GN}
    M3 {SP VSS VTAIL} M4 {SN VSS VTAIL}
    M5 {DP RFP LOGP}  M6 {DP RFN LOGN}  M7 {DN RFN LOGP}  M8 {DN RFP LOGN}
    MSa {SP SN MODE}  MSb {SN SP MODE}
}

# Placement, left to right
set quadRow   {dummy M5 M6 M8 M7 M7 M8 M6 M5 dummy}
set pairRow   {dummy M1 M2 M2 M1 dummy}
set switchRow {MSa MSb}
set tailRow   {M3 M4 M4 M3 M3 M4 M4 M3}

# Tracks inside each row, as heights from its centre line
# The RF tracks run inside the quad's source tracks. With RFP at the top edge it sat next to the
# LOGP track alone and took 1.6 fF more from LOGP than from LOGN, which put LO on the output.
set quadTracks   {DP 1.2 RFP 0.6 VSS 0 RFN -0.6 DN -1.2}
set pairTracks   {DP 1.2 SP 0.6 VSS 0 SN -0.6 DN -1.2}
set switchTracks {SP 0.6 VSS 0 SN -0.6}
set tailTracks   {SP 1.2 VSS 0 SN -1.2}

# Vertical joins on metal3, mirrored about x = 0
set joins {VSS 0 SP 1.6 SN 3.2 DP 6.0 DN 7.5}

source [file join [file dirname [info script]] draw.tcl]
usePorts upmix_core

# Unit cells
drc off
generateUnit quad nfet_01v8 $quad
generateUnit pair nfet_01v8 $pair
generate switch nfet_01v8 [concat $switch $gateContacts]
generate tail nfet_01v8 [concat $tail $gateContacts]
generate resistor res_generic_po [concat $degeneration $gateContacts]

load upmix_core

# Strips, gate strap and gate stub of one unit
proc wireUnit {device x y params tracks gateY} {
    lassign $::nets($device) even odd gate
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set p [pitch $l]

    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        viaOne [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y + [dict get $tracks $net]}]
    }

    set side [expr {$gateY > $y ? 1 : -1}]
    set yGate [expr {$y + $side * ($w / 2.0 + 0.275)}]
    set first [expr {$x - ($nf - 1) / 2.0 * $p}]
    set last [expr {$x + ($nf - 1) / 2.0 * $p}]
    # The generator contacts short gates at alternate ends, so a poly bar joins the finger ends
    # on the side that leads to the track.
    if {$l < 0.26} {
        paintRect poly [expr {$first - 0.165}] [expr {$yGate - 0.165}] [expr {$last + 0.165}] [expr {$yGate + 0.165}]
    }
    gateStraps $x $y $w $l $nf
    stub metal1 $x $yGate $gateY
    viaOne $x $gateY
}

# Metal1 along both rows of gate contacts, because a lone contact pad is under the minimum metal1 area
proc gateStraps {x y w l nf} {
    set half [expr {($nf - 1) / 2.0 * [pitch $l] + 0.145}]
    foreach side {-1 1} {
        set yGate [expr {$y + $side * ($w / 2.0 + 0.275)}]
        paintRect metal1 [expr {$x - $half}] [expr {$yGate - 0.115}] [expr {$x + $half}] [expr {$yGate + 0.115}]
    }
}

# One row of units centred on x = 0, with its tracks and guard ring ties to VSS
proc row {name pattern y params tracks gates {reach 0}} {
    set left [expr {-[rowWidth $name $pattern] / 2.0}]
    set reach [expr {max($reach, -$left)}]
    set x $left
    foreach {net dy} $tracks {
        track $net [expr {$y + $dy}] -$reach $reach
    }
    foreach {net gateY} $gates {
        track $net $gateY -$reach $reach
    }
    set index 0
    viaOne $x [expr {$y + [dict get $tracks VSS]}]
    foreach device $pattern {
        set kind [expr {$device eq "dummy" ? "${name}Dummy" : $name}]
        set centre [expr {$x + $::halfWidth($kind)}]
        incr index
        place $kind [expr {$device eq "dummy" ? "Xdummy_$name$index" : "X${device}_$index"}] $centre $y
        if {$device eq "dummy"} {
            tieDummy $kind $centre $y [expr {[dict get $params w] / 2.0 + 0.275}]
            gateStraps $centre $y [dict get $params w] [dict get $params l] $::dummyFingers
        } else {
            wireUnit $device $centre $y $params $tracks [dict get $gates [lindex $::nets($device) 2]]
        }
        set x [expr {$x + 2 * $::halfWidth($kind)}]
        viaOne $x [expr {$y + [dict get $tracks VSS]}]
    }
}

# Rows, bottom to top
# Rows are 1.8 um apart between guard rings, which leaves two track slots.
set gap 1.8

set tailY 0
set tailTop [expr {$tailY + $halfHeight(tail)}]
row tail $tailRow $tailY $tail $tailTracks [list VTAIL [expr {$tailTop + 0.6}]]

# Degeneration halves either side of the switch, 1 um clear of its guard ring, with their lower
# contact heads on the switch row's tracks. The generator's contact head starts at the end of
# the body and its middle lies 1.08 um beyond it.
set switchY [expr {$tailTop + $gap + $halfHeight(switch)}]
set switchTop [expr {$switchY + $halfHeight(switch)}]
set head [expr {[dict get $degeneration l] / 2.0 + 1.08}]
set resistorX [expr {[rowWidth switch $switchRow] / 2.0 + 1.0 + $halfWidth(resistor)}]
set resistorY [expr {$switchY + $head}]
set resistorTop [expr {$resistorY + $halfHeight(resistor)}]
set middle [expr {$resistorY + $head}]
set reach [expr {$resistorX + $halfWidth(resistor)}]
row switch $switchRow $switchY $switch $switchTracks [list MODE [expr {$switchTop + 0.6}]] $reach
track SM $middle -$reach $reach
foreach {name side net} {XR1 -1 SP XR2 1 SN} {
    set x [expr {$side * $resistorX}]
    place resistor $name $x $resistorY
    viaOne $x [expr {$switchY + [dict get $switchTracks $net]}]
    viaOne $x $middle
    foreach edge {-1 1} {
        viaOne [expr {$x + $edge * $halfWidth(resistor)}] $switchY
    }
}

set pairY [expr {$resistorTop + $gap + $halfHeight(pair)}]
set pairTop [expr {$pairY + $halfHeight(pair)}]
row pair $pairRow $pairY $pair $pairTracks \
    [list GP [expr {$pairTop + 0.6}] GN [expr {$pairY - $halfHeight(pair) - 0.6}]]

set quadY [expr {$pairTop + 2.4 + $halfHeight(quad)}]
set quadTop [expr {$quadY + $halfHeight(quad)}]
row quad $quadRow $quadY $quad $quadTracks \
    [list LOGP [expr {$quadTop + 0.6}] LOGN [expr {$quadY - $halfHeight(quad) - 0.6}]]

# VSS tracks outside each gate track, so that the P and N gates see the same neighbours
# and the pair's GP track is shielded from the quad's LOGN track
set pairReach [expr {[rowWidth pair $pairRow] / 2.0}]
set quadReach [expr {[rowWidth quad $quadRow] / 2.0}]
track VSS [expr {$pairTop + 1.2}] -$quadReach $quadReach
track VSS [expr {$pairY - $halfHeight(pair) - 1.2}] -$pairReach $pairReach
track VSS [expr {$quadTop + 1.2}] -$quadReach $quadReach

# Joins
foreach {net x} $joins {
    foreach sideX [lsort -unique -real [list $x [expr {-$x}]]] {
        joinTracks $sideX [trackHeights $net]
    }
}

# Labels on the first track of each net
foreach net {GP GN MODE VTAIL LOGP LOGN RFP RFN VSS SP SN DP DN} {
    labelTrack $net
}

writeLayout upmix_core
quit -noprompt
