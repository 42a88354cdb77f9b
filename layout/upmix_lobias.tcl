# upmix_lobias layout from the kit's device generators, written to build/layout/upmix_lobias.gds

# Device sizes
set coupling {w 22 l 22}
set unit {w 0.69 l 13.7}
set feed {w 0.69 l 3}

# Resistor rows, left to right, as the nets of each unit's bottom and top head
# The divider runs as a serpentine from VDD to VSS with the tap after two units, and the
# two gate feeds share their tap end in the middle of their own row.
set dummy {VSS VSS}
set dividerRow [list $dummy {VDD upper1} {TAP upper1} {TAP lower1} {lower2 lower1} {lower2 lower3} \
    {lower4 lower3} {lower4 lower5} {lower6 lower5} {lower6 VSS} $dummy]
set feedRow [list $dummy {LOGP TAP} {LOGN TAP} $dummy]

# Coupling capacitors: plate centres, P side at negative x
set plateX 24
set plateY 12.2

source [file join [file dirname [info script]] draw.tcl]
usePorts upmix_lobias

# Metal3 to metal4 via, its metal3 landing large enough to stand alone
proc viaThree {x y} {
    paintRect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paintRect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    paintRect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Unit cells
drc off
generate unit res_high_po_0p69 $unit
generate feed res_high_po_0p69 $feed
generate mim cap_mim_m3_1 $coupling

# The capacitor's fixed box is not centred on its plate, which sits 1.46 um right of it.
load $cell(mim)
units microns
set plateShift [expr {-[lindex [property FIXED_BBOX] 0] - $halfWidth(mim)}]
units internal

load upmix_lobias

# One resistor row centred on x = 0
# Equal nets on neighbouring heads are joined on metal1. A VSS head is tied to the guard ring
# on local interconnect, and those on the side of the row's VSS track also reach it on metal1.
proc resistorRow {kind name pattern y params vssY} {
    set pitch [expr {2 * $::halfWidth($kind)}]
    set head [expr {[dict get $params l] / 2.0 + 1.0}]
    set count [llength $pattern]
    set vssSide [expr {$vssY > $y ? 1 : 0}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        place $kind "X$name$index" $x $y
        foreach end {0 1} net [lindex $pattern $index] {
            set headY [expr {$y + ($end ? $head : -$head)}]
            set next [lindex $pattern [expr {$index + 1}] $end]
            if {$index + 1 < $count && $next eq $net} {
                paintRect metal1 $x [expr {$headY - 0.2}] [expr {$x + $pitch}] [expr {$headY + 0.2}]
            }
            if {$net eq "VSS"} {
                paintRect locali [expr {$x - $pitch / 2.0}] [expr {$headY - 0.1}] [expr {$x + $pitch / 2.0}] [expr {$headY + 0.1}]
                if {$end == $vssSide} {
                    stub metal1 $x $headY $vssY
                    viaOne $x $vssY
                }
            }
        }
    }
}

# Rows
set dividerY 3.44
set feedY -12
set dividerHead [expr {[dict get $unit l] / 2.0 + 1.0}]
set feedHead [expr {[dict get $feed l] / 2.0 + 1.0}]
set vssTop [expr {$dividerY + $halfHeight(unit) + 0.7}]
set vssBottom [expr {$feedY - $halfHeight(feed) - 0.7}]
set vssReach 9.1
resistorRow unit divider $dividerRow $dividerY $unit $vssTop
resistorRow feed feed $feedRow $feedY $feed $vssBottom

# Supply tracks and their joins on metal3 either side
set unitPitch [expr {2 * $halfWidth(unit)}]
set vddX [expr {-4 * $unitPitch}]
set vddY [expr {$dividerY - $halfHeight(unit) - 0.7}]
stub metal1 $vddX [expr {$dividerY - $dividerHead}] $vddY
viaOne $vddX $vddY
track VDD $vddY $vddX $vddX
track VSS $vssTop -$vssReach $vssReach
track VSS $vssBottom -$vssReach $vssReach
foreach x [list -$vssReach $vssReach] {
    paintRect metal3 [expr {$x - 0.2}] [expr {$vssBottom - 0.2}] [expr {$x + 0.2}] [expr {$vssTop + 0.2}]
    viaTwo $x $vssTop
    viaTwo $x $vssBottom
}

# Tap from the divider down to the gate feeds on metal3 at the centre line
set tapX [expr {-2.5 * $unitPitch}]
set tapTop [expr {$dividerY - $dividerHead}]
set tapBottom [expr {$feedY + $feedHead}]
viaOne $tapX $tapTop
track TAP $tapTop $tapX 0
viaOne 0 $tapBottom
track TAP $tapBottom 0 0
paintRect metal3 -0.2 [expr {$tapBottom - 0.2}] 0.2 [expr {$tapTop + 0.2}]
viaTwo 0 $tapTop
viaTwo 0 $tapBottom

# Coupling capacitors, the N side a mirror image of the P side
# The bottom plates (metal3) carry the gate net and their metal4 contact strip faces the centre.
set feedX $halfWidth(feed)
set gateY [expr {$feedY - $feedHead}]
set plateHalf 11.93
foreach {side lo gate tag} {-1 LOP LOGP p 1 LON LOGN n} {
    set x [expr {$side * $plateX}]
    foreach {name y} [list XC${tag}1 $plateY XC${tag}2 -$plateY] {
        place mim $name [expr {$x - $plateShift}] $y
        if {$side > 0} {
            sideways
        }
    }

    # plates joined across the gap
    paintRect metal3 [expr {$x - $plateHalf}] -1.2 [expr {$x + $plateHalf}] 1.2
    paintRect metal4 [expr {$x + $side * 11.535}] -1.5 [expr {$x - $side * 10.075}] 1.5

    # gate feed to the bottom plate's inner margin
    set inner [expr {$x - $side * 11.0}]
    viaOne [expr {$side * $feedX}] $gateY
    track $gate $gateY [expr {min($inner, $side * $feedX)}] [expr {max($inner, $side * $feedX)}]
    viaTwo $inner $gateY

    # LO port beside the outer edge of the top plate
    set port [expr {$x + $side * 13.2}]
    paintRect metal4 [expr {$x + $side * 11.0}] -0.4 [expr {$port + $side * 0.4}] 0.4
    viaThree $port 0
    viaTwo $port 0
    track $lo 0 $port $port
}

# Labels on the first track of each net
foreach net {LOP LON LOGP LOGN VDD VSS TAP} {
    labelTrack $net
}

writeLayout upmix_lobias
quit -noprompt
