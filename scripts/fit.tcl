# Block fits and two-tone intercepts for the behavioural model
source [file join [file dirname [info script]] tone.tcl]

namespace eval fit {
    namespace export read_columns odd_polynomial slope linear_port cascade \
        switching_voltage available_dbm iip3_dbm lowest
}

proc fit::Number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc fit::Pairs {xs ys caller minimum} {
    if {[llength $xs] != [llength $ys]} {
        error "$caller: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < $minimum} {
        error "$caller: [llength $xs] points, at least $minimum needed"
    }
    set cleanX {}
    set cleanY {}
    foreach x $xs y $ys {
        lappend cleanX [Number $x "$caller: abscissa"]
        lappend cleanY [Number $y "$caller: value"]
    }
    return [list $cleanX $cleanY]
}

# Sweep tables

# Read a wrdata table and return its columns in the order asked for, failing
# on a missing file, a garbled line or a missing column.
proc fit::read_columns {path names} {
    set table [tone::read_table $path]
    set result {}
    foreach name $names {
        if {![dict exists $table $name]} {
            error "fit::read_columns: $path has no column $name"
        }
        lappend result [dict get $table $name]
    }
    return $result
}

# Linear least squares

# Solve the square system A c = b by Gaussian elimination with partial pivoting.
proc fit::Solve {matrix vector caller} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "$caller: the points do not fix the fit"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least squares of y on the given powers of x. The abscissae are scaled to
# [-1, 1] first, because the normal equations of raw volts are ill-conditioned.
proc fit::Powers {xs ys powers caller} {
    set span 0.0
    foreach x $xs {
        set span [expr {max($span, abs($x))}]
    }
    if {$span == 0} {
        error "$caller: every abscissa is zero"
    }
    set size [llength $powers]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set u [expr {$x / $span}]
        set basis {}
        foreach power $powers {
            lappend basis [expr {$u ** $power}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    set coefficients {}
    foreach power $powers value [Solve $matrix $vector $caller] {
        lappend coefficients [expr {$value / $span ** $power}]
    }
    return $coefficients
}

# Odd part {c1 c3 c5 c7} of a seventh-order fit. The offset and the even terms
# are fitted too, so that a sweep a little off centre leaves the odd ones alone.
# The terms above the cubic take up the curvature beyond it, so that c3 stays
# the small-signal coefficient over a sweep wide enough to show it. Seventh
# order is needed for the pair in high mode, whose c3 read 6 to 11 percent
# strong from a fifth-order fit over its sweep.
proc fit::odd_polynomial {xs ys} {
    lassign [Pairs $xs $ys fit::odd_polynomial 8] xs ys
    lassign [Powers $xs $ys {0 1 2 3 4 5 6 7} fit::odd_polynomial] c0 c1 c2 c3 c4 c5 c6 c7
    return [list $c1 $c3 $c5 $c7]
}

# Slope of the straight line through the points
proc fit::slope {xs ys} {
    lassign [Pairs $xs $ys fit::slope 2] xs ys
    return [lindex [Powers $xs $ys {0 1} fit::slope] 1]
}

# Port voltage that a linear input of resistance rin would show for each
# source EMF behind the source resistance
proc fit::linear_port {emfs rin source} {
    set caller fit::linear_port
    set rin [Number $rin "$caller: rin"]
    set source [Number $source "$caller: source resistance"]
    if {$rin <= 0 || $source < 0} {
        error "$caller: rin $rin must be positive and the source resistance $source not negative"
    }
    set result {}
    foreach emf $emfs {
        lappend result [expr {[Number $emf "$caller: EMF"] * $rin / ($rin + $source)}]
    }
    return $result
}

# Two blocks in a row with a linear coupling between them: the first gives
# u = coupling·(a1 x + a3 x^3), the second y = b1 u + b3 u^3. Returns {g1 g3}
# of y against x up to third order.
proc fit::cascade {a1 a3 b1 b3 coupling} {
    foreach name {a1 a3 b1 b3 coupling} {
        set $name [Number [set $name] "fit::cascade: $name"]
    }
    if {$coupling <= 0} {
        error "fit::cascade: coupling $coupling is not positive"
    }
    set k $coupling
    return [list [expr {$k * $a1 * $b1}] [expr {$k * $b1 * $a3 + $b3 * ($k * $a1) ** 3}]]
}

# Switching function

# The quad's split r(x) is the differential output over its value at the flat
# LO level xflat. Returns the vsw whose tanh(x/vsw)/tanh(xflat/vsw) fits r best,
# by a golden-section search over log(vsw) from 1 mV to 2 V.
proc fit::switching_voltage {xs ratios xflat} {
    set caller fit::switching_voltage
    lassign [Pairs $xs $ratios $caller 3] xs ratios
    set xflat [Number $xflat "$caller: flat level"]
    if {$xflat <= 0} {
        error "$caller: flat level $xflat is not positive"
    }
    set cost {{xs ratios xflat vsw} {
        set sum 0.0
        set norm [expr {tanh($xflat / $vsw)}]
        foreach x $xs r $ratios {
            set sum [expr {$sum + (tanh($x / $vsw) / $norm - $r) ** 2}]
        }
        return $sum
    }}
    set low [expr {log(1e-3)}]
    set high [expr {log(2.0)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $golden * ($high - $low)}]
    set right [expr {$low + $golden * ($high - $low)}]
    set costLeft [apply $cost $xs $ratios $xflat [expr {exp($left)}]]
    set costRight [apply $cost $xs $ratios $xflat [expr {exp($right)}]]
    for {set step 0} {$step < 80} {incr step} {
        if {$costLeft < $costRight} {
            set high $right
            set right $left
            set costRight $costLeft
            set left [expr {$high - $golden * ($high - $low)}]
            set costLeft [apply $cost $xs $ratios $xflat [expr {exp($left)}]]
        } else {
            set low $left
            set left $right
            set costLeft $costRight
            set right [expr {$low + $golden * ($high - $low)}]
            set costRight [apply $cost $xs $ratios $xflat [expr {exp($right)}]]
        }
    }
    set vsw [expr {exp(0.5 * ($low + $high))}]
    if {$vsw < 1.01e-3 || $vsw > 1.98} {
        error "$caller: best vsw $vsw sits at the end of the search, so the split is not a tanh"
    }
    return $vsw
}

# Levels and intercepts

# Available power of a source with EMF amplitude emf (V) behind resistance (ohm), in dBm
proc fit::available_dbm {emf resistance} {
    set emf [Number $emf "fit::available_dbm: EMF"]
    set resistance [Number $resistance "fit::available_dbm: resistance"]
    if {$emf <= 0 || $resistance <= 0} {
        error "fit::available_dbm: EMF $emf and resistance $resistance must be positive"
    }
    return [expr {10.0 * log10($emf ** 2 / (8.0 * $resistance) / 1e-3)}]
}

# Input intercept from one two-tone product: input level per tone (dBm), the
# output amplitude of the tone next to the product and the product's amplitude.
proc fit::iip3_dbm {input fundamental product} {
    set input [Number $input "fit::iip3_dbm: input level"]
    set fundamental [Number $fundamental "fit::iip3_dbm: fundamental"]
    set product [Number $product "fit::iip3_dbm: product"]
    if {$fundamental <= 0 || $product <= 0} {
        error "fit::iip3_dbm: amplitudes $fundamental and $product must be positive"
    }
    return [expr {$input + 10.0 * log10($fundamental / $product)}]
}

proc fit::lowest {values} {
    if {[llength $values] == 0} {
        error "fit::lowest: empty list"
    }
    set result ""
    foreach value $values {
        set value [Number $value "fit::lowest: value"]
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}
