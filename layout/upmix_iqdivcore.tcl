# upmix_iqdivcore layout: the drawn I/Q core with the drawn LO divider above it on the centre line,
# written to build/layout/upmix_iqdivcore.gds

source [file join [file dirname [info script]] draw.tcl]
usePorts upmix_iqdivcore

drc off
gds read build/layout/upmix_iqcore.gds
gds read build/layout/upmix_lodiv.gds

# Position of each label of a child cell, which must be a point
proc labelsOf {cell nets} {
    load $cell
    units microns
    set found {}
    foreach net $nets {
        select top cell
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        if {$x2 - $x1 > 0.01} {
            error "$cell has no label $net"
        }
        dict set found $net [list $x1 $y1]
    }
    select top cell
    dict set found box [box values]
    units internal
    return $found
}
set core [labelsOf upmix_iqcore {GIP GIN GQP GQN MODE VTAIL LOGIP LOGIN RFP RFN VSS}]
set divider [labelsOf upmix_lodiv {LO2P LO2N VTAIL LOGIP LOGIN VDD VSS}]
proc at {cell net axis} {
    return [lindex [dict get $cell $net] [expr {$axis eq "x" ? 0 : 1}]]
}

# The I/Q core's own VSS joins reach its top edge over the centre of each core.
set coreTop [lindex [dict get $core box] 3]
load upmix_iqcore
units microns
select cell xcoreq
lassign [box values] x1 - x2 -
units internal
set coreVssX [expr {($x1 + $x2) / 2.0}]
set dividerBottom [lindex [dict get $divider box] 1]

# The divider sits 1.8 um above the core, with room for the VSS link between them.
set linkY [expr {$coreTop + 0.6}]
set dividerY [expr {$coreTop + 1.8 - $dividerBottom}]
set routeTop [expr {$dividerY + $dividerBottom}]

load upmix_iqdivcore
foreach {name cell y} [list xiqcore upmix_iqcore 0 xlodiv upmix_lodiv $dividerY] {
    box values 0um [format %.3fum $y] 0um [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
}

# LO routes on metal3, straight down from the divider's outputs over the quad rows
# Each route runs down to the LOGN track, so the P and N routes have one length and cross the
# same tracks, RFP and RFN among them. The Q routes are the mirror images of the I routes.
set logpY [at $core LOGIP y]
set lognY [at $core LOGIN y]
foreach side {-1 1} {
    foreach {net track} [list LOGIP $logpY LOGIN $lognY] {
        set x [expr {$side * abs([at $divider $net x])}]
        paintRect metal3 [expr {$x - 0.2}] [expr {$lognY - 0.2}] [expr {$x + 0.2}] $routeTop
        viaTwo $x $track
    }
}

# VTAIL from the divider down the centre line to the cores' VTAIL bridge
set vtailY [at $core VTAIL y]
paintRect metal3 -0.2 [expr {$vtailY - 0.2}] 0.2 $routeTop
viaTwo 0 $vtailY

# VSS link between the divider's VSS drops and the cores' VSS joins
set dividerVssX [expr {abs([at $divider VSS x])}]
paintRect metal2 [expr {-$coreVssX - 0.3}] [expr {$linkY - 0.15}] [expr {$coreVssX + 0.3}] [expr {$linkY + 0.15}]
foreach side {-1 1} {
    set x [expr {$side * $dividerVssX}]
    paintRect metal3 [expr {$x - 0.2}] [expr {$linkY - 0.2}] [expr {$x + 0.2}] $routeTop
    viaTwo $x $linkY
    set x [expr {$side * $coreVssX}]
    paintRect metal3 [expr {$x - 0.2}] [expr {$coreTop - 0.2}] [expr {$x + 0.2}] [expr {$linkY + 0.2}]
    viaTwo $x $linkY
}

# Port labels on patches in the top cell, over the children's own labels
proc portLabel {net layer x y} {
    paintRect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    labelNet $net $layer
}
foreach net {GIP GIN GQP GQN MODE VTAIL RFP RFN VSS} {
    portLabel $net metal2 [at $core $net x] [at $core $net y]
}
foreach {net layer} {LO2P metal4 LO2N metal4 VDD metal2} {
    portLabel $net $layer [at $divider $net x] [expr {$dividerY + [at $divider $net y]}]
}

# The divider's outputs stay plain labels on their routes, for benches that probe them.
foreach {net x} [list LOGIP [at $divider LOGIP x] LOGIN [at $divider LOGIN x] \
        LOGQP [expr {-[at $divider LOGIP x]}] LOGQN [expr {-[at $divider LOGIN x]}]] {
    box values [format %.3fum $x] [format %.3fum $linkY] [format %.3fum $x] [format %.3fum $linkY]
    label $net c metal3
}

writeLayout upmix_iqdivcore
quit -noprompt
