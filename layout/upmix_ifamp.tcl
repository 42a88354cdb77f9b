# upmix_ifamp layout from the kit's device generators, written to build/layout/upmix_ifamp.gds

# Device sizes
# Units times fingers times finger width give the schematic's w and nf: the NMOS are four units
# of 4 fingers of 5 um, the inverter PMOS two units of 35 and the head source 12 units of 22.
set nmos {w 5 l 0.18 nf 4}
set pmos {w 5 l 0.35 nf 35}
set head {w 5 l 0.35 nf 22}
set dummyFingers 2
set feedback {w 5.3 l 16.7}
set gateBias {w 0.69 l 86}
set coupling {w 30 l 30}

# Nets of each device: even strips, odd strips, gate
array set nets {
    MNP {VSS OUTP IFP}   MNN {VSS OUTN IFN}
    MPP {HEAD OUTP IFP}  MPN {HEAD OUTN IFN}
    MH  {VDD HEAD VPB}
}

# Placement, left to right
set nmosRow  {dummy MNP MNN MNN MNP MNP MNN MNN MNP dummy}
set pmosRow  {dummy MPP MPN MPN MPP dummy}
set headRow  {MH MH MH MH MH MH}

# Tracks inside each row, as heights from its centre line
set nmosTracks {OUTP 1.8 VSS 0.6 VSS -0.6 OUTN -1.8}
set pmosTracks {OUTP 1.8 HEAD 0.6 HEAD -0.6 OUTN -1.8}
set headTracks {HEAD 1.8 VDD 0.6 VDD -0.6 HEAD -1.8}

# Vertical joins on metal3
# The inputs and outputs are joined once each, mirrored about x = 0, so both sides see the
# same wiring. The supply nets are joined every 10 to 20 um to keep the sources' wiring short.
set joins {
    IFP -9 IFN 9 OUTP -6 OUTN 6
    HEAD -45 HEAD -30 HEAD -15 HEAD 15 HEAD 30 HEAD 45
    VDD -38 VDD -22 VDD 0 VDD 22 VDD 38
}

source [file join [file dirname [info script]] draw.tcl]
usePorts upmix_ifamp

# Unit cells
drc off
generateUnit nmos nfet_01v8_lvt $nmos
generateUnit pmos pfet_01v8_lvt $pmos
generate head pfet_01v8 [concat $head $gateContacts]
generate feedback res_generic_po $feedback
generate gateBias res_high_po_0p69 $gateBias
generate coupling cap_mim_m3_1 $coupling

load upmix_ifamp

# Tracks with their extent, for joins that must land only where a track runs
set spans {}
proc wire {net y x1 x2} {
    lappend ::spans [list $net $y $x1 $x2]
    track $net $y $x1 $x2
}

proc viaThree {x y} {
    paintRect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paintRect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paintRect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Gate contact rows sit further from a PMOS channel than from an NMOS one.
proc gateOffset {w kind} {
    return [expr {$w / 2.0 + ([string match nmos* $kind] ? 0.275 : 0.32)}]
}

# Metal1 along both rows of gate contacts, because a lone contact pad is under the minimum metal1 area
proc gateStraps {x y w l nf kind} {
    set half [expr {($nf - 1) / 2.0 * [pitch $l] + 0.145}]
    foreach side {-1 1} {
        set yGate [expr {$y + $side * [gateOffset $w $kind]}]
        paintRect metal1 [expr {$x - $half}] [expr {$yGate - 0.115}] [expr {$x + $half}] [expr {$yGate + 0.115}]
    }
}

# Strips, gate strap and gate stub of one unit
proc wireUnit {device kind x y params tracks gateY} {
    lassign $::nets($device) even odd
    dict with params {}
    set p [pitch $l]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        foreach {name dy} $tracks {
            if {$name eq $net} {
                viaOne [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y + $dy}]
            }
        }
    }

    set yGate [expr {$y + ($gateY > $y ? 1 : -1) * [gateOffset $w $kind]}]
    set first [expr {$x - ($nf - 1) / 2.0 * $p}]
    set last [expr {$x + ($nf - 1) / 2.0 * $p}]
    # The generator contacts short gates at alternate ends, so a poly bar joins the finger ends
    # on the side that leads to the track.
    if {$l < 0.26} {
        paintRect poly [expr {$first - 0.165}] [expr {$yGate - 0.165}] [expr {$last + 0.165}] [expr {$yGate + 0.165}]
    }
    gateStraps $x $y $w $l $nf $kind
    stub metal1 $x $yGate $gateY
    viaOne $x $gateY
}

set unitCount 0

# One row of units centred on x = 0, with its tracks and guard ring ties to RING
proc row {name pattern y params tracks gates ring {reach 0}} {
    set left [expr {-[rowWidth $name $pattern] / 2.0}]
    set reach [expr {max($reach, -$left)}]
    foreach {net dy} $tracks {
        wire $net [expr {$y + $dy}] -$reach $reach
    }
    foreach {net gateY} $gates {
        wire $net $gateY -$reach $reach
    }
    set ringY [expr {$y + [dict get $tracks $ring]}]
    set x $left
    viaOne $x $ringY
    foreach device $pattern {
        set kind [expr {$device eq "dummy" ? "${name}Dummy" : $name}]
        set centre [expr {$x + $::halfWidth($kind)}]
        set index [incr ::unitCount]
        place $kind [expr {$device eq "dummy" ? "Xdummy_$index" : "X${device}_$index"}] $centre $y
        if {$device eq "dummy"} {
            tieDummy $kind $centre $y [gateOffset [dict get $params w] $kind]
            gateStraps $centre $y [dict get $params w] [dict get $params l] $::dummyFingers $kind
        } else {
            wireUnit $device $kind $centre $y $params $tracks [dict get $gates [lindex $::nets($device) 2]]
        }
        set x [expr {$x + 2 * $::halfWidth($kind)}]
        viaOne $x $ringY
    }
}

# Rows, bottom to top
# Coupling capacitors side by side, 2 um apart, their bottom plates reaching down to the gate
# tracks. The generated capacitor is placed by the corner of its 31.86 by 30.4 um outline.
set gateTrackY 0
set plateHalfWidth 15.93
set plateHalfHeight 15.2
set couplingX [expr {1.0 + $plateHalfWidth}]
set couplingY [expr {$gateTrackY + 1.0 + $plateHalfHeight}]
set couplingTop [expr {$couplingY + $plateHalfHeight}]
foreach {name side} {XCP -1 XCN 1} {
    set x [expr {$side * $couplingX}]
    box values [format %.3fum [expr {$x - $plateHalfWidth}]] [format %.3fum [expr {$couplingY - $plateHalfHeight}]] \
        [format %.3fum [expr {$x - $plateHalfWidth}]] [format %.3fum [expr {$couplingY - $plateHalfHeight}]]
    getcell $cell(coupling)
    identify $name
    # XCN is flipped about its own centre, so both bottom plate contacts face the centre line.
    if {$side > 0} {
        sideways
    }
}

# Feedback resistors between dummies, their upper heads on the outputs and lower heads on the
# inputs. The middle of the generator's contact head lies 9.43 um from the body's centre.
set feedbackY [expr {$couplingTop + 2.0 + $halfHeight(feedback)}]
set feedbackTop [expr {$feedbackY + $halfHeight(feedback)}]
set headOffset 9.43
set upper [expr {$feedbackY + $headOffset}]
set lower [expr {$feedbackY - $headOffset}]
set pitchR [expr {2 * $halfWidth(feedback)}]
foreach {name x} [list Xdummy_R1 [expr {-1.5 * $pitchR}] XRFP [expr {-0.5 * $pitchR}] \
        XRFN [expr {0.5 * $pitchR}] Xdummy_R2 [expr {1.5 * $pitchR}]] {
    place feedback $name $x $feedbackY
    if {[string match Xdummy* $name]} {
        # both heads tied to the guard ring
        foreach y [list [expr {$feedbackY + 10.335}] [expr {$feedbackY - 10.335}]] {
            paintRect locali [expr {$x - $halfWidth(feedback) - 0.085}] [expr {$y - 0.085}] \
                [expr {$x + $halfWidth(feedback) + 0.085}] [expr {$y + 0.085}]
        }
        continue
    }
    foreach dx {-2 -1 0 1 2} {
        viaOne [expr {$x + $dx}] $upper
        viaOne [expr {$x + $dx}] $lower
    }
}
wire OUTP $upper -6 -1.2
wire OUTN $upper 1.2 6
wire IFP $lower -9 -1.2
wire IFN $lower 1.2 9

# Inverter rows: NMOS, PMOS on HEAD, then two rows of head source units on VDD
# PMOS rows on different wells are 2.4 um apart between guard rings for the n-well spacing.
set nmosY [expr {$feedbackTop + 1.8 + $halfHeight(nmos)}]
set nmosTop [expr {$nmosY + $halfHeight(nmos)}]
row nmos $nmosRow $nmosY $nmos $nmosTracks \
    [list IFP [expr {$nmosTop + 0.6}] IFN [expr {$nmosY - $halfHeight(nmos) - 0.6}]] VSS

set pmosY [expr {$nmosTop + 1.8 + $halfHeight(pmos)}]
set pmosTop [expr {$pmosY + $halfHeight(pmos)}]
row pmos $pmosRow $pmosY $pmos $pmosTracks \
    [list IFP [expr {$pmosTop + 0.6}] IFN [expr {$pmosY - $halfHeight(pmos) - 0.6}]] HEAD

set headY [expr {$pmosTop + 2.4 + $halfHeight(head)}]
set gateY [expr {$headY + $halfHeight(head) + 1.2}]
row head $headRow $headY $head $headTracks [list VPB $gateY] VDD
set headY [expr {$gateY + 1.2 + $halfHeight(head)}]
set headTop [expr {$headY + $halfHeight(head)}]
row head $headRow $headY $head $headTracks [list VPB $gateY] VDD

# Gate bias resistors outside the PMOS row, lower heads on GP and GN, upper heads on VBG
set pmosReach [expr {[rowWidth pmos $pmosRow] / 2.0}]
set biasX [expr {$pmosReach + 2.0 + $halfWidth(gateBias)}]
set biasHead 44.0
set biasY [expr {$gateTrackY + $biasHead}]
set vbgY [expr {$headTop + 0.6}]
wire VBG $vbgY -$biasX $biasX
foreach {name side net} {XRBP -1 GP XRBN 1 GN} {
    set x [expr {$side * $biasX}]
    place gateBias $name $x $biasY
    viaOne $x $gateTrackY
    stub metal1 $x [expr {$biasY + $biasHead}] $vbgY
    viaOne $x $vbgY

    # bottom plate tab down to the gate track
    set plateX [expr {$side * $couplingX}]
    wire $net $gateTrackY [expr {min($x, $plateX)}] [expr {max($x, $plateX)}]
    paintRect metal3 [expr {$plateX - 0.2}] [expr {$gateTrackY - 0.2}] [expr {$plateX + 0.2}] [expr {$couplingY - 14.0}]
    viaTwo $plateX $gateTrackY
}

# Top plates up to the output joins on metal4, with the via 2 um clear of the bottom plates
# for the MIM spacing to other metal3
set linkY [expr {$couplingTop + 2.0}]
foreach x {-6 6} {
    paintRect metal4 [expr {$x - 0.25}] [expr {$couplingY + 14.0}] [expr {$x + 0.25}] $linkY
    viaThree $x $linkY
    paintRect metal3 [expr {$x - 0.2}] $linkY [expr {$x + 0.2}] $upper
}

# Joins
foreach {net x} $joins {
    set heights {}
    foreach span $spans {
        lassign $span name y x1 x2
        if {$name eq $net && $x >= $x1 - 0.5 && $x <= $x2 + 0.5} {
            lappend heights $y
        }
    }
    joinTracks $x [lsort -real $heights]
}

# Ports and the nets that benches probe
foreach net {IFP IFN GP GN VBG VPB VDD VSS OUTP OUTN HEAD} {
    labelTrack $net
}

writeLayout upmix_ifamp
quit -noprompt
