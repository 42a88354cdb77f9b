# Drawing helpers that every layout script sources

# Finger pitch of the kit's MOSFET generators: the gate length (at least 0.185 um,
# rounded up to 10 nm) plus two gate-to-contact spaces of 0.145 um
proc pitch {l} {
    return [expr {ceil(max($l, 0.185) * 100 - 1e-6) / 100.0 + 0.29}]
}

# Rectangle in um, corners in any order
proc paintRect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias, each with the landing of the metal below
proc viaOne {x y} {
    paintRect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paintRect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc viaTwo {x y} {
    paintRect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stub {layer x y1 y2} {
    paintRect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Metal2 track from x1 to x2 at height y, kept in trackList for joins and labels
set trackList {}
proc track {net y x1 x2} {
    lappend ::trackList [list $net $y $x1]
    paintRect metal2 [expr {$x1 - 0.5}] [expr {$y - 0.15}] [expr {$x2 + 0.5}] [expr {$y + 0.15}]
}

# Ports of CELL in the order of its .subckt line in spice/CELL.spice
proc schematicPorts {cell} {
    set channel [open spice/$cell.spice r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "schematicPorts: spice/$cell.spice has no .subckt $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Only the schematic's ports become LEF pins. Every other label stays a plain label, because
# an inner net declared a port would be a pin that the schematic lacks.
set portList {}
array set declared {}
proc usePorts {cell} {
    set ::portList [schematicPorts $cell]
}

# Label NET on LAYER at the box, and declare it a port if the schematic has one of that name
proc labelNet {net layer} {
    label $net c $layer
    set index [lsearch -exact $::portList $net]
    if {$index < 0} {
        return
    }
    if {[info exists ::declared($net)]} {
        error "labelNet: port $net is labelled twice"
    }
    port make [expr {$index + 1}]
    switch -- $net {
        VDD {port class inout; port use power}
        VSS {port class inout; port use ground}
        default {port use signal}
    }
    set ::declared($net) 1
}

# Label NET on metal2 at the left end of its first track
proc labelTrack {net} {
    foreach entry $::trackList {
        lassign $entry name y x1
        if {$name eq $net} {
            box values [format %.3fum [expr {$x1 + 0.3}]] [format %.3fum $y] [format %.3fum [expr {$x1 + 0.3}]] [format %.3fum $y]
            labelNet $net metal2
            return
        }
    }
    error "labelTrack: no track of $net"
}

# Sorted heights of the tracks of NET
proc trackHeights {net} {
    set heights {}
    foreach entry $::trackList {
        if {[lindex $entry 0] eq $net} {
            lappend heights [lindex $entry 1]
        }
    }
    return [lsort -real $heights]
}

# Metal3 join at x over the heights of one net's tracks, with a via2 on each
proc joinTracks {x heights} {
    paintRect metal3 [expr {$x - 0.2}] [expr {[lindex $heights 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $heights end] + 0.2}]
    foreach height $heights {
        viaTwo $x $height
    }
}

# Generated cells
# A generated cell is centred on its origin, and its fixed box runs along the guard ring's
# centre line, so units abut on a shared ring. generate must run before the top cell is loaded.
proc generate {kind device params} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    load $cell
    units microns
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    units internal
    set ::cell($kind) $cell
    set ::halfWidth($kind) $x2
    set ::halfHeight($kind) $y2
}

# Gate contacts along the whole of both ends of every finger
set gateContacts {viagl 100 viagr 100}

# A transistor unit of KIND and its dummy of dummyFingers fingers, both with gate contacts
proc generateUnit {kind device params} {
    generate $kind $device [concat $params $::gateContacts]
    generate ${kind}Dummy $device [concat [dict replace $params nf $::dummyFingers] $::gateContacts]
}

proc place {kind name x y} {
    box values [format %.3fum [expr {$x - $::halfWidth($kind)}]] [format %.3fum [expr {$y - $::halfHeight($kind)}]] \
        [format %.3fum [expr {$x - $::halfWidth($kind)}]] [format %.3fum [expr {$y - $::halfHeight($kind)}]]
    getcell $::cell($kind)
    identify $name
}

# Width of a row of units of KIND, where "dummy" stands for a unit of KINDDummy
proc rowWidth {kind pattern} {
    set width 0
    foreach device $pattern {
        set unit [expr {$device eq "dummy" ? "${kind}Dummy" : $kind}]
        set width [expr {$width + 2 * $::halfWidth($unit)}]
    }
    return $width
}

# A dummy's strips and both gate contact rows, OFFSET above and below its centre, tied to
# the guard ring on local interconnect
proc tieDummy {kind x y offset} {
    set reach $::halfWidth($kind)
    foreach dy [list 0 $offset -$offset] {
        paintRect locali [expr {$x - $reach}] [expr {$y + $dy - 0.085}] [expr {$x + $reach}] [expr {$y + $dy + 0.085}]
    }
}

# GDS of the top cell into build/layout and its LEF abstract into build/lef
proc writeLayout {cell} {
    if {[llength $::portList] == 0} {
        error "writeLayout: no ports were named for $cell"
    }
    foreach net $::portList {
        if {![info exists ::declared($net)]} {
            error "writeLayout: the port $net of $cell has no label"
        }
    }
    file mkdir build/layout build/lef
    gds write build/layout/$cell.gds
    lef write build/lef/$cell.lef
}
