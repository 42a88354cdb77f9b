# LO2 sources of the divider's record benches

namespace eval lo2 {}

proc lo2::Time {seconds} {
    format %.4fp [expr {$seconds * 1e12}]
}

# The two LO2 source lines for a square wave of AMPLITUDE volts peak-to-peak open circuit on each
# side, FREQUENCY in Hz, EDGE seconds from one level to the other and DUTY the share of the period
# that LO2P is above LO2N. The rising crossing is at the start of each period, so both sources
# start at their mean, and LO2N is LO2P negated.
proc lo2::sources {amplitude frequency edge duty} {
    foreach {name value} [list amplitude $amplitude frequency $frequency edge $edge duty $duty] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "lo2::sources: $name \"$value\" is not a positive number"
        }
    }
    set period [expr {1.0 / $frequency}]
    set high [expr {$duty * $period}]
    if {$edge >= $high || $edge >= $period - $high} {
        error "lo2::sources: an edge of [Time $edge] does not fit a [format %g $duty] duty cycle at [format %g $frequency] Hz"
    }
    set level [expr {$amplitude / 2.0}]
    set times [lmap moment [list 0 [expr {$edge / 2}] [expr {$high - $edge / 2}] [expr {$high + $edge / 2}] \
        [expr {$period - $edge / 2}] $period] {
        expr {$moment == 0 ? "0" : [Time $moment]}
    }]
    set lines {}
    foreach {name nodes sign} {vlo2p {lo2ep 0} 1 vlo2n {lo2en 0} -1} {
        set points {}
        foreach moment $times value [list 0 $level $level -$level -$level 0] {
            lappend points $moment [expr {$value == 0 ? "0" : [format %.6g [expr {$sign * $value}]]}]
        }
        lappend lines "$name $nodes pwl([join $points { }]) r=0"
    }
    return $lines
}

# A deck's text with its two LO2 source lines (those starting vlo2p and vlo2n) replaced by LINES
proc lo2::replace {text lines} {
    set result {}
    set found {}
    foreach line [split $text \n] {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        if {$name in {vlo2p vlo2n}} {
            if {$name in $found} {
                error "the deck has two $name lines"
            }
            lappend found $name
            set line [lindex $lines [expr {$name eq "vlo2p" ? 0 : 1}]]
        }
        lappend result $line
    }
    if {[llength $found] != 2} {
        error "the deck has no vlo2p and vlo2n lines"
    }
    join $result \n
}
