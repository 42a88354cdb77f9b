# upmix_iqcore layout: two drawn cores mirrored about x = 0, written to build/layout/upmix_iqcore.gds

source [file join [file dirname [info script]] draw.tcl]
usePorts upmix_iqcore

drc off
gds read build/layout/upmix_core.gds

# Core facts from its labels
# Each core net is labelled 0.3 um right of the left end of its first track, and every row is
# centred on the core's x = 0, so a label also gives the far end of its track.
load upmix_core
units microns
select top cell
set coreRight [lindex [box values] 2]
# findlabel leaves the box as it was when the label is missing, so the box starts as the whole core.
proc labelAt {net} {
    select top cell
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    if {$x2 - $x1 > 0.01} {
        error "upmix_core has no label $net"
    }
    return [list $x1 $y1]
}
foreach net {GP GN MODE VTAIL LOGP LOGN RFP RFN VSS} {
    set at($net) [labelAt $net]
}
units internal

# The tail rows' tracks reach furthest, 0.5 um past their guard rings, so the cores' boxes are
# kept 0.8 um apart. That leaves 1.8 um between the two guard rings, as between rings in the bias.
set coreX [expr {$coreRight + 0.4}]

# Far end of a core track, towards the centre line
proc innerEnd {net} {
    return [expr {-$::coreX + 0.8 - [lindex $::at($net) 0]}]
}

proc height {net} {
    return [lindex $::at($net) 1]
}

load upmix_iqcore

# I core left of the centre line, Q core its mirror image
foreach {name orientation x} [list xcorei {} -$coreX xcoreq h $coreX] {
    box values [format %.3fum $x] 0um [format %.3fum $x] 0um
    getcell upmix_core {*}$orientation child 0 0
    identify $name
}

# Shared nets across the centre line
# Tail VSS and VTAIL bridge the gap between the tail rows, and MODE runs over the empty space above
# them. The RF tracks keep their heights across the gap between the quad rows, with the quad's VSS
# track between them. No LO track enters the gap, so each RF track still faces both LO nets of
# each path alike.
set quadVss [expr {([height RFP] + [height RFN]) / 2.0}]
foreach {net y end} [list \
        VSS [height VSS] [innerEnd VSS] \
        VTAIL [height VTAIL] [innerEnd VTAIL] \
        MODE [height MODE] [innerEnd MODE] \
        VSS $quadVss [innerEnd RFP] \
        RFP [height RFP] [innerEnd RFP] \
        RFN [height RFN] [innerEnd RFN]] {
    paintRect metal2 [expr {$end - 0.3}] [expr {$y - 0.15}] [expr {0.3 - $end}] [expr {$y + 0.15}]
}

# Port labels
# The shared nets are labelled on the centre line, where the tank joins RFP and RFN. Each path's
# gates are labelled over its own core's label, on a patch of metal2 in the top cell.
proc portLabel {net x y} {
    paintRect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    labelNet $net metal2
}
foreach net {RFP RFN MODE VTAIL VSS} {
    portLabel $net 0 [height $net]
}
foreach {path side} {I -1 Q 1} {
    foreach {port net} [list G${path}P GP G${path}N GN LOG${path}P LOGP LOG${path}N LOGN] {
        portLabel $port [expr {$side * ($coreX - [lindex $at($net) 0])}] [height $net]
    }
}

writeLayout upmix_iqcore
quit -noprompt
