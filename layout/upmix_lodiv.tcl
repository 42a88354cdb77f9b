# upmix_lodiv layout from the kit's device generators, written to build/layout/upmix_lodiv.gds

# Device sizes
# Units times fingers times finger width give the schematic's w and nf: a clock device is two
# units of 2 fingers of 3 um, a tracking or cross-coupled device two single fingers of 3 um, a
# buffer device two units of 4 fingers of 3 um, and the tails units of 4 fingers of 6 um (7 for
# a latch, 16 for a buffer).
set clock  {w 3 l 0.15 nf 2}
set pair   {w 3 l 0.15 nf 1}
set buffer {w 3 l 0.15 nf 4}
set tail   {w 6 l 0.5 nf 4}
set dummyFingers 2
set latchLoad  {w 2 l 26.5}
set bufferLoad {w 4 l 28}
set biasUnit   {w 0.69 l 13.7}
set filter     {w 0.69 l 40}
set coupling   {w 16 l 16}

# Nets of each device: even strips, odd strips, gate
# The master latch and the I buffer are drawn left of the centre line, the slave latch and the
# Q buffer right of it, and twin gives the right-hand device at the mirror image of each left one.
array set nets {
    M1  {TAILI TRACKI CKP}  M2  {TAILI HOLDI CKN}
    M7  {TAILQ TRACKQ CKN}  M8  {TAILQ HOLDQ CKP}
    M3  {TRACKI IN QN}      M4  {TRACKI IP QP}
    M9  {TRACKQ QN IP}      M10 {TRACKQ QP IN}
    M5  {HOLDI IN IP}       M6  {HOLDI IP IN}
    M11 {HOLDQ QN QP}       M12 {HOLDQ QP QN}
    B1  {BUFI LOGIN IP}     B2  {BUFI LOGIP IN}
    B3  {BUFQ LOGQN QP}     B4  {BUFQ LOGQP QN}
    MTI {VSS TAILI VT}      MBI {VSS BUFI VT}
    MTQ {VSS TAILQ VT}      MBQ {VSS BUFQ VT}
}
array set twin {M1 M7 M2 M8 M3 M10 M4 M9 M5 M11 M6 M12 B1 B3 B2 B4 MTI MTQ MBI MBQ dummy dummy}

# Mirror image of each net, so that every I net has a Q net of the same shape
array set mirrorNet {}
foreach {left right} {IP QP IN QN TRACKI TRACKQ HOLDI HOLDQ TAILI TAILQ BUFI BUFQ
        LOGIP LOGQP LOGIN LOGQN CKP CKN} {
    set mirrorNet($left) $right
    set mirrorNet($right) $left
}
proc mirrorOf {net} {
    return [expr {[info exists ::mirrorNet($net)] ? $::mirrorNet($net) : $net}]
}

# Placement of the left half, left to right; the right half is its mirror image
set bufferRow   {dummy B1 B2 B2 B1 dummy}
set crossRow    {dummy M5 M6 M6 M5 dummy}
set trackingRow {dummy M3 M4 M4 M3 dummy}
set clockRow    {dummy M1 M2 M2 M1 dummy}
set tailRows {
    {MBI MTI MTI MTI MTI MTI MTI MTI}
    {MBI MBI MBI MBI MBI MBI MBI MBI}
    {MBI MBI MBI MBI MBI MBI MBI}
}
# Every row's inner end lies this far from the centre line, clear of the tail gate filter.
set inner 1.6

# Tracks inside each left row, as heights from its centre line
set bufferTracks   {LOGIP 1.2 BUFI 0.6 VSS 0 BUFI -0.6 LOGIN -1.2}
set crossTracks    {IP 1.2 HOLDI 0 IN -1.2}
set trackingTracks {IP 1.2 TRACKI 0 IN -1.2}
set clockTracks    {TRACKI 1.2 TAILI 0.6 VSS 0 TAILI -0.6 HOLDI -1.2}
set tailTracks     {VSS 2.4 TAILI 1.2 VSS 0 BUFI -1.2 VSS -2.4}

# Vertical joins on metal3 in the left half, mirrored in the right
set joins {IN 2.4 IP 3.2 TRACKI 4.0 HOLDI 4.8 TAILI 5.6 BUFI 6.4 VSS 7.2 CKP 20.0}
set drops {LOGIN 21.8 LOGIP 22.6}
set risers {LOGIP 33.0 LOGIN 33.8}

source [file join [file dirname [info script]] draw.tcl]
usePorts upmix_lodiv

# Unit cells
drc off
generateUnit clock nfet_01v8 $clock
generateUnit pair nfet_01v8 $pair
generateUnit buffer nfet_01v8 $buffer
generate tail nfet_01v8 [concat $tail $gateContacts]
generate latchLoad res_generic_po $latchLoad
generate bufferLoad res_generic_po $bufferLoad
generate biasUnit res_high_po_0p69 $biasUnit
generate filter res_high_po_0p69 $filter
generate mim cap_mim_m3_1 $coupling

load upmix_lodiv

# Metal2 wire from x1 to x2 at height y, kept in wireList for joins
set wireList {}
proc runWire {net y x1 x2} {
    lappend ::wireList [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
    paintRect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Metal3 join at x over every wire of NET that passes there, from LOW to HIGH at least
proc joinWires {net x {low {}} {high {}}} {
    set heights {}
    foreach entry $::wireList {
        lassign $entry name y x1 x2
        if {$name eq $net && $x >= $x1 + 0.14 && $x <= $x2 - 0.14} {
            lappend heights $y
            viaTwo $x $y
        }
    }
    if {[llength $heights] == 0} {
        error "joinWires: no wire of $net at x = $x"
    }
    set heights [lsort -real [concat $heights $low $high]]
    paintRect metal3 [expr {$x - 0.2}] [expr {[lindex $heights 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $heights end] + 0.2}]
}

# Sorted heights of the wires of NET
proc trackHeightsOf {net} {
    set heights {}
    foreach entry $::wireList {
        if {[lindex $entry 0] eq $net} {
            lappend heights [lindex $entry 1]
        }
    }
    return [lsort -real -unique $heights]
}

proc viaStack {x y} {
    viaOne $x $y
    paintRect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    viaTwo $x $y
}

# Gate contact rows lie this far beyond the end of the fingers.
proc gateOffset {params} {
    return [expr {[dict get $params w] / 2.0 + 0.275}]
}

# Metal1 along both rows of gate contacts, at least 0.4 um long for the minimum metal1 area
proc gateStraps {x y params nf} {
    set half [expr {max(($nf - 1) / 2.0 * [pitch [dict get $params l]] + 0.145, 0.2)}]
    foreach side {-1 1} {
        set yGate [expr {$y + $side * [gateOffset $params]}]
        paintRect metal1 [expr {$x - $half}] [expr {$yGate - 0.115}] [expr {$x + $half}] [expr {$yGate + 0.115}]
    }
}

# Strips, gate straps and gate stub of one unit
# A flipped unit is the mirror image of an unflipped one, so with an odd finger count its
# even and odd strips trade places.
proc wireUnit {device x y params tracks gateY flipped} {
    lassign $::nets($device) even odd gate
    set nf [dict get $params nf]
    set l [dict get $params l]
    set p [pitch $l]
    for {set k 0} {$k <= $nf} {incr k} {
        set parity [expr {$flipped ? ($nf - $k) % 2 : $k % 2}]
        set net [expr {$parity ? $odd : $even}]
        foreach {name dy} $tracks {
            if {$name eq $net} {
                viaOne [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y + $dy}]
            }
        }
    }

    set yGate [expr {$y + ($gateY > $y ? 1 : -1) * [gateOffset $params]}]
    set first [expr {$x - ($nf - 1) / 2.0 * $p}]
    set last [expr {$x + ($nf - 1) / 2.0 * $p}]
    # The generator contacts short gates at alternate ends, so a poly bar joins the finger ends
    # on the side that leads to the track.
    if {$l < 0.26} {
        paintRect poly [expr {$first - 0.165}] [expr {$yGate - 0.165}] [expr {$last + 0.165}] [expr {$yGate + 0.165}]
    }
    gateStraps $x $y $params $nf
    stub metal1 $x $yGate $gateY
    viaOne $x $gateY
}

# Distance from the centre line to the outermost gate stub of each left gate net
set gateReach [dict create]

# One unit, flipped left to right about its centre when asked
proc placeUnit {kind name x y flipped} {
    place $kind $name $x $y
    if {$flipped} {
        sideways
    }
}

# A row pair: PATTERN left to right ending INNER left of x = 0, and its mirror image about x = 0
# Units right of their half-row's centre are flipped, and so is every unit of the right half.
# GATES gives the height of each left gate net's track; the right half uses the mirrored nets.
# Tracks run over each half-row and 0.3 um beyond it, with the guard ring tied to VSS between
# units, or at the outer end where the row has no VSS track.
proc rowPair {name kind pattern inner y params tracks gates} {
    set width [rowWidth $kind $pattern]
    set count [llength $pattern]
    foreach side {-1 1} {
        set m [expr {-$side}]
        set left [expr {-$inner - $width}]
        set right [expr {-$inner}]
        foreach {net dy} $tracks {
            set net [expr {$side < 0 ? $net : [mirrorOf $net]}]
            runWire $net [expr {$y + $dy}] [expr {$m * ($left - 0.3)}] [expr {$m * ($right + 0.3)}]
        }
        set x $left
        if {[dict exists $tracks VSS]} {
            viaOne [expr {$m * $x}] [expr {$y + [dict get $tracks VSS]}]
        } else {
            viaOne [expr {$m * $x}] [expr {$y + 1.9}]
            runWire VSS [expr {$y + 1.9}] [expr {$m * ($x + 0.3)}] [expr {$m * ($x - 1.1)}]
        }
        for {set index 0} {$index < $count} {incr index} {
            set device [lindex $pattern $index]
            set unit [expr {$device eq "dummy" ? "${kind}Dummy" : $kind}]
            set centreX [expr {$x + $::halfWidth($unit)}]
            set flipped [expr {(2 * $index >= $count) != ($side > 0)}]
            set placeX [expr {$m * $centreX}]
            if {$device eq "dummy"} {
                placeUnit $unit "Xdummy_${name}_[expr {$side < 0 ? $index : $count + $index}]" $placeX $y $flipped
                tieDummy $unit $placeX $y [gateOffset $params]
                gateStraps $placeX $y $params $::dummyFingers
            } else {
                set device [expr {$side < 0 ? $device : $::twin($device)}]
                set gate [lindex $::nets($device) 2]
                set gateNet [expr {$side < 0 ? $gate : [mirrorOf $gate]}]
                placeUnit $unit "X${device}_${name}_$index" $placeX $y $flipped
                set rowTracks {}
                foreach {net dy} $tracks {
                    lappend rowTracks [expr {$side < 0 ? $net : [mirrorOf $net]}] $dy
                }
                wireUnit $device $placeX $y $params $rowTracks [dict get $gates $gateNet] $flipped
                if {$side < 0} {
                    set reach [expr {-$placeX + 0.3}]
                    if {![dict exists $::gateReach $gateNet] || [dict get $::gateReach $gateNet] < $reach} {
                        dict set ::gateReach $gateNet $reach
                    }
                }
            }
            set x [expr {$x + 2 * $::halfWidth($unit)}]
            if {[dict exists $tracks VSS]} {
                viaOne [expr {$m * $x}] [expr {$y + [dict get $tracks VSS]}]
            }
        }
    }
}


# Two nets that trade tracks at the centre line
# FIRST runs on the -S side at height A and on the +S side at B, crossing on metal3; SECOND
# runs the other way on a metal2 jog. The tracks at A reach REACH from the centre line and
# those at B reach FAR.
proc twist {first second a b reach far s} {
    runWire $first $a [expr {-$s * $reach}] [expr {-$s * 0.5}]
    runWire $first $b [expr {$s * 0.5}] [expr {$s * $far}]
    viaTwo [expr {-$s * 0.8}] $a
    viaTwo [expr {$s * 0.8}] $b
    paintRect metal3 -1.0 [expr {$a - 0.2}] 1.0 [expr {$a + 0.2}]
    paintRect metal3 [expr {$s * 0.8 - 0.2}] [expr {min($a, $b) - 0.2}] [expr {$s * 0.8 + 0.2}] [expr {max($a, $b) + 0.2}]
    runWire $second $a [expr {$s * $reach}] [expr {-$s * 0.15}]
    runWire $second $b [expr {-$s * $far}] [expr {$s * 0.15}]
    paintRect metal2 -0.15 [expr {min($a, $b) - 0.15}] 0.15 [expr {max($a, $b) + 0.15}]
}

# Gate tracks of a row pair that stay in their own half, from the inner end to the last stub
proc gateWires {gates} {
    foreach side {-1 1} {
        foreach {net y} $gates {
            runWire [expr {$side < 0 ? $net : [mirrorOf $net]}] $y [expr {$side * ($::inner - 0.3)}] \
                [expr {$side * [dict get $::gateReach $net]}]
        }
    }
}

# Transistor rows, bottom to top
# Rows are 1.8 um apart between guard rings where two gate tracks pass. The tracking pairs'
# gate tracks run 1.2 um apart, so that an I net and a Q net never run side by side.
set bufferY [expr {1.2 + $halfHeight(buffer)}]
set bufferBottom [expr {$bufferY - $halfHeight(buffer)}]
set bufferTop [expr {$bufferY + $halfHeight(buffer)}]
set crossY [expr {$bufferTop + 1.8 + $halfHeight(pair)}]
set crossBottom [expr {$crossY - $halfHeight(pair)}]
set crossTop [expr {$crossY + $halfHeight(pair)}]
set trackingY [expr {$crossTop + 3.0 + $halfHeight(pair)}]
set trackingBottom [expr {$trackingY - $halfHeight(pair)}]
set trackingTop [expr {$trackingY + $halfHeight(pair)}]
set clockY [expr {$trackingTop + 2.4 + $halfHeight(clock)}]
set clockTop [expr {$clockY + $halfHeight(clock)}]

set bufferReach [expr {$inner + [rowWidth buffer $bufferRow] + 0.3}]
set pairReach [expr {$inner + [rowWidth pair $crossRow] + 0.3}]
set clockReach [expr {$inner + [rowWidth clock $clockRow] + 0.3}]

set bufferGates [list IP [expr {$bufferTop + 0.6}] IN [expr {$bufferBottom - 0.6}]]
rowPair buffer buffer $bufferRow $inner $bufferY $buffer $bufferTracks $bufferGates
gateWires $bufferGates

set crossGates [list IP [expr {$crossTop + 0.6}] IN [expr {$crossBottom - 0.6}]]
rowPair cross pair $crossRow $inner $crossY $pair $crossTracks $crossGates
gateWires $crossGates

# Each latch's D input comes from the other latch, so the tracking pairs' gate tracks trade
# heights at the centre line and run on into the other half. So do the clock tracks, which
# lets both clock devices of a half take their gates from above.
set trackingAbove [expr {$trackingTop + 0.6}]
set trackingBelow [expr {$trackingBottom - 0.6}]
set outputAbove [expr {$trackingTop + 1.8}]
set outputBelow [expr {$trackingBottom - 1.8}]
rowPair tracking pair $trackingRow $inner $trackingY $pair $trackingTracks \
    [list QN $trackingAbove QP $trackingBelow]
set joinReach [expr {[dict get $joins IP] + 0.3}]
twist QN IN $trackingAbove $outputAbove [dict get $gateReach QN] $joinReach 1
twist IP QP $trackingBelow $outputBelow [dict get $gateReach QP] $joinReach -1

# VSS between the traded tracks, broken at the centre line for the crossings
foreach {y reach} [list [expr {$trackingTop + 1.2}] [dict get $gateReach QN] [expr {$trackingBottom - 1.2}] [dict get $gateReach QP]] {
    foreach side {-1 1} {
        runWire VSS $y [expr {$side * 1.3}] [expr {$side * $reach}]
    }
}

# The clock tracks reach on to the clock joins under the coupling capacitors.
set clockFirst [expr {$clockTop + 0.6}]
set clockSecond [expr {$clockTop + 1.2}]
set ckX [dict get $joins CKP]
rowPair clock clock $clockRow $inner $clockY $clock $clockTracks [list CKP $clockFirst CKN $clockSecond]
twist CKP CKN $clockFirst $clockSecond [expr {$ckX + 0.3}] [dict get $gateReach CKN] 1

# Tails, each half-row from the centre line outwards
# The tail gate filter runs up the centre line between the half-rows. VSS and VT cross it.
set tailReach 0
set tailBottom [expr {$clockTop + 3.0}]
set tailIndex 0
foreach pattern $tailRows {
    set rowReach [expr {$inner + [llength $pattern] * 2 * $halfWidth(tail)}]
    set tailReach [expr {max($tailReach, $rowReach)}]
    set y [expr {$tailBottom + $halfHeight(tail)}]
    set vtY [expr {$tailBottom - 0.6}]
    set tracks [string map [list TAILI [expr {"MTI" in $pattern ? "TAILI" : "BUFI"}]] $tailTracks]
    runWire VT $vtY [expr {-$rowReach - 0.3}] [expr {$rowReach + 0.3}]
    foreach {net dy} $tracks {
        if {$net eq "VSS"} {
            runWire VSS [expr {$y + $dy}] [expr {-$rowReach - 0.3}] [expr {$rowReach + 0.3}]
        } else {
            runWire $net [expr {$y + $dy}] [expr {-$rowReach - 0.3}] [expr {-$inner + 0.3}]
            runWire [mirrorOf $net] [expr {$y + $dy}] [expr {$inner - 0.3}] [expr {$rowReach + 0.3}]
        }
    }
    foreach side {-1 1} {
        set rowTracks {}
        foreach {net dy} $tracks {
            lappend rowTracks [expr {$side < 0 ? $net : [mirrorOf $net]}] $dy
        }
        set x [expr {-$rowReach}]
        viaOne [expr {-$side * $x}] $y
        foreach device $pattern {
            set centreX [expr {-$side * ($x + $halfWidth(tail))}]
            set device [expr {$side < 0 ? $device : $twin($device)}]
            placeUnit tail "X${device}_[incr tailIndex]" $centreX $y [expr {$side > 0}]
            wireUnit $device $centreX $y $tail $rowTracks $vtY [expr {$side > 0}]
            set x [expr {$x + 2 * $halfWidth(tail)}]
            viaOne [expr {-$side * $x}] $y
        }
    }
    set tailBottom [expr {$y + $halfHeight(tail) + 1.8}]
}
set tailTop [expr {$tailBottom - 1.8}]

# Resistor heads
proc headOffset {kind params} {
    return [expr {[dict get $params l] / 2.0 + ($kind eq "biasUnit" || $kind eq "filter" ? 1.0 : 1.08)}]
}

# Local interconnect from a head across to both sides of the guard ring
proc tieHead {kind x y} {
    paintRect locali [expr {$x - $::halfWidth($kind)}] [expr {$y - 0.1}] [expr {$x + $::halfWidth($kind)}] [expr {$y + 0.1}]
}

# Half the outline of a generated cell as drawn, which can exceed its fixed box
proc outline {kind} {
    load $::cell($kind)
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    units internal
    load upmix_lodiv
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}

# Latch loads, turned to lie along x beside the latch rows, between dummies
# Magic turns a cell about the corner of its outline, so each is placed where that corner must
# land. The output heads face the centre line, each on its own wire (IP on the traded IP track
# below the tracking row, IN on that row's IN track), and the outer heads are strapped together
# on metal1 and taken to VDD.
lassign [outline latchLoad] loadHalfWidth loadHalfLength
set loadPitch [expr {2 * $halfWidth(latchLoad)}]
set loadInner [expr {$clockReach + 0.3}]
set loadCentreX [expr {$loadInner + $halfHeight(latchLoad)}]
set loadOuter [expr {$loadCentreX + $halfHeight(latchLoad)}]
set loadHead [headOffset latchLoad $latchLoad]
set loadWires [list IP $outputBelow IN [expr {$trackingY - 1.2}]]
set loadY(IP) [expr {round(($outputBelow + $trackingY - 1.2 - $loadPitch) * 50.0) / 100.0}]
set loadY(IN) [expr {$loadY(IP) + $loadPitch}]
set latchVdd $loadY(IP)

# The VDD join runs outside both kinds of load.
set bufferLoadInner [expr {$tailReach + 5.0}]
set bufferLoadPitch [expr {2 * $halfWidth(bufferLoad)}]
set bufferLoadOuter [expr {$bufferLoadInner + 4 * $bufferLoadPitch}]
set vddX [expr {max($loadOuter, $bufferLoadOuter) + 0.74}]

foreach side {-1 1} {
    set index 0
    foreach {net y} [list dummy [expr {$loadY(IP) - $loadPitch}] IP $loadY(IP) IN $loadY(IN) \
            dummy [expr {$loadY(IN) + $loadPitch}]] {
        set x [expr {$side * $loadCentreX}]
        place latchLoad "XlatchLoad_[expr {$side < 0 ? $index : 4 + $index}]" \
            [expr {$x - $loadHalfLength + $loadHalfWidth}] [expr {$y + $loadHalfLength - $loadHalfWidth}]
        clockwise 90
        incr index
        set innerHead [expr {$x - $side * $loadHead}]
        set outerHead [expr {$x + $side * $loadHead}]
        if {$net eq "dummy"} {
            foreach headX [list $innerHead $outerHead] {
                paintRect locali [expr {$headX - 0.1}] [expr {$y - $halfWidth(latchLoad)}] [expr {$headX + 0.1}] [expr {$y + $halfWidth(latchLoad)}]
            }
            continue
        }
        set wireY [dict get $loadWires $net]
        set wireNet [expr {$side < 0 ? $net : [mirrorOf $net]}]
        runWire $wireNet $wireY [expr {$side * ($net eq "IP" ? $joinReach : $pairReach)}] [expr {$innerHead + $side * 0.9}]
        foreach dx {-0.6 0.6} {
            viaOne [expr {$innerHead + $dx}] $wireY
        }
    }
    set outerHead [expr {$side * ($loadCentreX + $loadHead)}]
    paintRect metal1 [expr {$outerHead - 0.3}] $loadY(IP) [expr {$outerHead + 0.3}] $loadY(IN)
    foreach dx {-0.6 0.6} {
        viaOne [expr {$outerHead + $dx}] $latchVdd
    }
    runWire VDD $latchVdd [expr {$outerHead - $side * 0.9}] [expr {$side * ($vddX + 0.3)}]
}

# Buffer loads side by side between dummies, above the latch loads and outside the tails
# Their output heads are fed by risers from the buffer row's output tracks.
set bufferLoadHead [headOffset bufferLoad $bufferLoad]
set bufferLoadBottom [expr {$loadY(IN) + 1.5 * $loadPitch + 0.6 + $halfHeight(bufferLoad) - $bufferLoadHead}]
set bufferLoadY [expr {$bufferLoadBottom + $bufferLoadHead}]
set bufferVdd [expr {$bufferLoadY + $bufferLoadHead}]
set outputWires [list LOGIP [expr {$bufferLoadBottom + 0.45}] LOGIN [expr {$bufferLoadBottom - 0.45}]]
foreach side {-1 1} {
    set index 0
    foreach net {dummy LOGIP LOGIN dummy} {
        set x [expr {$side * ($bufferLoadInner + (3.5 - $index) * $bufferLoadPitch)}]
        placeUnit bufferLoad "XbufferLoad_[expr {$side < 0 ? $index : 4 + $index}]" $x $bufferLoadY [expr {$side > 0}]
        incr index
        if {$net eq "dummy"} {
            tieHead bufferLoad $x $bufferLoadBottom
            tieHead bufferLoad $x $bufferVdd
            continue
        }
        set wireNet [expr {$side < 0 ? $net : [mirrorOf $net]}]
        set riserX [expr {$side * [dict get $risers $net]}]
        runWire $wireNet [dict get $outputWires $net] [expr {$riserX - $side * 0.3}] [expr {$x + $side * 1.5}]
        foreach dx {-1.2 0 1.2} {
            viaOne [expr {$x + $dx}] [dict get $outputWires $net]
            viaOne [expr {$x + $dx}] $bufferVdd
        }
    }
    runWire VDD $bufferVdd [expr {$side * ($bufferLoadInner + 0.5 * $bufferLoadPitch - 1.5)}] [expr {$side * ($vddX + 0.3)}]
    foreach {net y} [list LOGIP [expr {$bufferY + 1.2}] LOGIN [expr {$bufferY - 1.2}]] {
        runWire [expr {$side < 0 ? $net : [mirrorOf $net]}] $y [expr {$side * ($bufferReach - 0.5)}] \
            [expr {$side * ([dict get $risers $net] + 0.3)}]
    }
}

# Tail gate filter on the centre line, its upper head on the top row's VT track
set filterY [expr {$tailTop - 2 * $halfHeight(tail) - 0.6 - [headOffset filter $filter]}]
place filter XRV 0 $filterY
set vtailY [expr {$filterY - [headOffset filter $filter]}]
viaOne 0 [expr {$filterY + [headOffset filter $filter]}]

# Clock bias: the common-mode divider and the two clock resistors in one row above the tails
# XRCP and XRCN sit either side of the centre line. Each unit lists its bottom and top head's net.
set biasRow {
    {VSS VSS} {VDD top1} {top2 top1} {top2 CM} {bottom1 CM} {bottom1 bottom2} {CKP CM}
    {CKN CM} {bottom3 bottom2} {bottom3 bottom4} {bottom5 bottom4} {bottom5 bottom6} {VSS bottom6} {VSS VSS}
}
set biasNames {Xdummy_bias1 XRT1 XRT2 XRT3 XRB1 XRB2 XRCP XRCN XRB3 XRB4 XRB5 XRB6 XRB7 Xdummy_bias2}
set biasPitch [expr {2 * $halfWidth(biasUnit)}]
set biasY [expr {$tailTop + 1.2 + $halfHeight(biasUnit)}]
set biasHead [headOffset biasUnit $biasUnit]
set biasBottom [expr {$biasY - $biasHead}]
set biasTopHead [expr {$biasY + $biasHead}]
set count [llength $biasRow]
for {set index 0} {$index < $count} {incr index} {
    set x [expr {($index - ($count - 1) / 2.0) * $biasPitch}]
    place biasUnit [lindex $biasNames $index] $x $biasY
    set biasX([lindex $biasNames $index]) $x
    foreach end {0 1} net [lindex $biasRow $index] {
        set headY [expr {$end ? $biasTopHead : $biasBottom}]
        set next [lindex $biasRow [expr {$index + 1}] $end]
        if {$index + 1 < $count && $next eq $net} {
            paintRect metal1 $x [expr {$headY - 0.2}] [expr {$x + $biasPitch}] [expr {$headY + 0.2}]
        }
        if {$net eq "VSS"} {
            tieHead biasUnit $x $headY
        }
    }
}

# Bias wires, two heights on each row of heads
set ckY [expr {$biasBottom + 0.35}]
set supplyY [expr {$biasBottom - 0.35}]
set cmY [expr {$biasTopHead + 0.35}]
set chainY [expr {$biasTopHead - 0.35}]
set vssX [dict get $joins VSS]
foreach {net y name} [list CM $cmY XRT3 CM $cmY XRB1 CM $cmY XRCP CM $cmY XRCN bottom2 $chainY XRB2 \
        bottom2 $chainY XRB3 CKP $ckY XRCP CKN $ckY XRCN VDD $supplyY XRT1 VSS $supplyY XRB7] {
    viaOne $biasX($name) $y
}
runWire CM $cmY [expr {$biasX(XRT3) - 0.3}] [expr {$biasX(XRCN) + 0.3}]
runWire bottom2 $chainY [expr {$biasX(XRB2) - 0.3}] [expr {$biasX(XRB3) + 0.3}]
runWire CKP $ckY [expr {$biasX(XRCP) + 0.3}] [expr {-$ckX - 0.3}]
runWire CKN $ckY [expr {$biasX(XRCN) - 0.3}] [expr {$ckX + 0.3}]
runWire VDD $supplyY [expr {$biasX(XRT1) + 0.3}] [expr {-$vddX - 0.3}]
runWire VSS $supplyY [expr {$vssX - 0.3}] [expr {$biasX(XRB7) + 0.3}]

# Coupling capacitors either side of the bias row, the N side a mirror image of the P side
# The generated capacitor is not centred on its placement point, and sideways flips it about
# its own outline, so each is placed by the centre of its bottom plate. The metal4 contact
# strips face the centre line, and the clock joins rise into the bottom plates, whose
# capacitor layer is kept 0.5 um above the clock wires' vias.
lassign [outline mim] plateHalf -
set plateShift [expr {$plateHalf - $halfWidth(mim)}]
set capacitorX [expr {($count / 2.0) * $biasPitch + 1.0 + $plateHalf}]
set capacitorY [expr {$ckY + 0.14 + 0.5 + 8.0}]
place mim XCKP [expr {-$capacitorX - $plateShift}] $capacitorY
place mim XCKN [expr {$capacitorX - $plateShift}] $capacitorY
sideways
set plateBottom [expr {$capacitorY - 8.0}]

# VDD along the top edge
set vddTop [expr {max($biasY + $halfHeight(biasUnit), $capacitorY + $halfHeight(mim)) + 0.6}]
runWire VDD $vddTop [expr {-$vddX - 0.3}] [expr {$vddX + 0.3}]

# Joins
# VSS reaches the bottom edge, where the level above ties it to the I/Q core.
set bottomEdge -0.15
foreach side {-1 1} {
    foreach {net x} $joins {
        if {$net eq "CKP"} {
            joinWires [expr {$side < 0 ? $net : [mirrorOf $net]}] [expr {$side * $x}] {} $plateBottom
        } elseif {$net eq "VSS"} {
            joinWires VSS [expr {$side * $x}] $bottomEdge
        } else {
            joinWires [expr {$side < 0 ? $net : [mirrorOf $net]}] [expr {$side * $x}]
        }
    }
    foreach {net x} $risers {
        joinWires [expr {$side < 0 ? $net : [mirrorOf $net]}] [expr {$side * $x}]
    }
    joinWires VDD [expr {$side * $vddX}]
    joinWires VSS [expr {$side * ($pairReach + 0.5)}]
}
joinWires VT 0

# Outputs to the bottom edge on metal3, each the same length
set outputTop [expr {$bufferY + 1.2}]
foreach side {-1 1} {
    foreach {net x} $drops {
        joinWires [expr {$side < 0 ? $net : [mirrorOf $net]}] [expr {$side * $x}] $bottomEdge $outputTop
    }
}
viaStack 0 $vtailY
paintRect metal3 -0.2 [expr {$bottomEdge - 0.2}] 0.2 [expr {$vtailY + 0.2}]

# Labels
proc labelAt {net layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    labelNet $net $layer
}
foreach {net x} [list LO2P [expr {-$capacitorX}] LO2N $capacitorX] {
    paintRect metal4 [expr {$x - 0.5}] [expr {$capacitorY - 0.5}] [expr {$x + 0.5}] [expr {$capacitorY + 0.5}]
    labelAt $net metal4 $x $capacitorY
}
labelAt VTAIL metal3 0 $bottomEdge
foreach side {-1 1} {
    foreach {net x} $drops {
        labelAt [expr {$side < 0 ? $net : [mirrorOf $net]}] metal3 [expr {$side * $x}] $bottomEdge
    }
}
labelAt VDD metal2 0 $vddTop
labelAt VSS metal3 [expr {-$vssX}] $bottomEdge
foreach {net y} [list IN $loadY(IN) IP $outputBelow] {
    labelAt $net metal2 [expr {-$loadInner}] $y
    labelAt [mirrorOf $net] metal2 $loadInner $y
}
foreach net {BUFI TAILI} {
    labelAt $net metal2 [expr {-$inner - 0.1}] [lindex [trackHeightsOf $net] 0]
    labelAt [mirrorOf $net] metal2 [expr {$inner + 0.1}] [lindex [trackHeightsOf $net] 0]
}
labelAt CKP metal2 [expr {-$ckX - 0.1}] $ckY
labelAt CKN metal2 [expr {$ckX + 0.1}] $ckY
labelAt CM metal2 $biasX(XRCP) $cmY
labelAt VT metal2 [expr {$tailReach}] [expr {$clockTop + 2.4}]

writeLayout upmix_lodiv
quit -noprompt
