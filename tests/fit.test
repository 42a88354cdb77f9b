# Tests of scripts/fit.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fit.tcl]
set cases [file join $here cases]

proc Sweep {from to count} {
    set xs {}
    for {set n 0} {$n < $count} {incr n} {
        lappend xs [expr {$from + ($to - $from) * $n / ($count - 1.0)}]
    }
    return $xs
}

proc Polynomial {xs coefficients} {
    set ys {}
    foreach x $xs {
        set y 0.0
        foreach {power value} $coefficients {
            set y [expr {$y + $value * $x ** $power}]
        }
        lappend ys $y
    }
    return $ys
}

proc RelativeNear {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc Near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Polynomial fits

test fit-cubic-1 {a known cubic reads back g1 and g3 with their signs} -body {
    set xs [Sweep -0.2 0.2 41]
    lassign [fit::odd_polynomial $xs [Polynomial $xs {1 0.025 3 -0.4}]] c1 c3 c5
    list [RelativeNear $c1 0.025 1e-9] [RelativeNear $c3 -0.4 1e-7] [Near $c5 0 1e-6]
} -result {1 1 1}

test fit-cubic-2 {a fifth-order term does not leak into g3} -body {
    set xs [Sweep -0.3 0.3 61]
    lassign [fit::odd_polynomial $xs [Polynomial $xs {1 -2.0 3 0.5 5 -3.0}]] c1 c3 c5
    list [RelativeNear $c1 -2.0 1e-9] [RelativeNear $c3 0.5 1e-7] [RelativeNear $c5 -3.0 1e-6]
} -result {1 1 1}

test fit-cubic-3 {even terms and an offset leave the odd ones alone on a symmetric sweep} -body {
    set xs [Sweep -0.2 0.2 41]
    lassign [fit::odd_polynomial $xs [Polynomial $xs {0 1e-3 1 0.025 2 0.3 3 -0.4}]] c1 c3
    list [RelativeNear $c1 0.025 1e-9] [RelativeNear $c3 -0.4 1e-7]
} -result {1 1}

test fit-cubic-4 {an off-centre sweep with even terms reads back the odd ones} -body {
    set xs [Sweep -0.15 0.25 41]
    lassign [fit::odd_polynomial $xs [Polynomial $xs {0 2e-3 1 0.025 2 0.3 3 -0.4 4 1.0}]] c1 c3
    list [RelativeNear $c1 0.025 1e-9] [RelativeNear $c3 -0.4 1e-6]
} -result {1 1}

test fit-cubic-5 {a seventh-order term does not leak into g3} -body {
    set xs [Sweep -0.2 0.2 81]
    lassign [fit::odd_polynomial $xs [Polynomial $xs {1 0.012 3 -0.07 5 0.9 7 -20.0}]] c1 c3 c5 c7
    list [RelativeNear $c1 0.012 1e-9] [RelativeNear $c3 -0.07 1e-6] [RelativeNear $c7 -20.0 1e-5]
} -result {1 1 1}

test fit-cubic-6 {too few points fail} -body {
    fit::odd_polynomial {-3 -2 -1 0 1 2 3} {-3 -2 -1 0 1 2 3}
} -returnCodes error -match glob -result {*at least 8 needed*}

test fit-slope-1 {slope of an offset line} -body {
    set xs [Sweep -0.01 0.01 11]
    RelativeNear [fit::slope $xs [Polynomial $xs {0 0.7 1 105.0}]] 105.0 1e-9
} -result 1

test fit-cascade-1 {cascade of two known cubics} -body {
    lassign [fit::cascade -2.0 0.5 0.03 -0.4 1.0] g1 g3
    list [RelativeNear $g1 -0.06 1e-12] [RelativeNear $g3 3.215 1e-12]
} -result {1 1}

test fit-cascade-2 {cascade of a fitted chain matches the composed curve} -body {
    set xs [Sweep -0.05 0.05 41]
    set us [Polynomial $xs {1 -2.0 3 0.5}]
    set ys [Polynomial $us {1 0.03 3 -0.4}]
    lassign [fit::odd_polynomial $xs $us] a1 a3
    lassign [fit::odd_polynomial $us $ys] b1 b3
    lassign [fit::cascade $a1 $a3 $b1 $b3 1.0] g1 g3
    lassign [fit::odd_polynomial $xs $ys] c1 c3
    list [RelativeNear $g1 $c1 1e-6] [RelativeNear $g3 $c3 1e-3]
} -result {1 1}

test fit-cascade-3 {the coupling scales the first block's output before the cubic} -body {
    lassign [fit::cascade -2.0 0.5 0.03 -0.4 0.5] g1 g3
    list [RelativeNear $g1 -0.03 1e-12] [RelativeNear $g3 0.4075 1e-12]
} -result {1 1}

test fit-cascade-4 {a fitted chain through a coupling matches the composed curve} -body {
    set xs [Sweep -0.05 0.05 41]
    set us [Polynomial $xs {1 -2.0 3 0.5}]
    set gates [lmap u $us {expr {0.8 * $u}}]
    set ys [Polynomial $gates {1 0.03 3 -0.4}]
    lassign [fit::odd_polynomial $xs $us] a1 a3
    lassign [fit::odd_polynomial $gates $ys] b1 b3
    lassign [fit::cascade $a1 $a3 $b1 $b3 0.8] g1 g3
    lassign [fit::odd_polynomial $xs $ys] c1 c3
    list [RelativeNear $g1 $c1 1e-6] [RelativeNear $g3 $c3 1e-3]
} -result {1 1}

test fit-cascade-5 {a coupling that is not positive fails} -body {
    fit::cascade -2.0 0.5 0.03 -0.4 0
} -returnCodes error -match glob -result {*not positive*}

test fit-cascade-6 {a garbled coupling fails} -body {
    fit::cascade -2.0 0.5 0.03 -0.4 0.8x
} -returnCodes error -match glob -result {*not a finite number*}

# Linear port

test fit-port-1 {port voltages of a linear input, both signs} -body {
    lassign [fit::linear_port {0.1 -0.3} 50 100] first second
    list [RelativeNear $first [expr {0.1 / 3.0}] 1e-12] [RelativeNear $second -0.1 1e-12]
} -result {1 1}

# The port's current compresses, i = (v - 3 v^3)/50 across it, while the output
# follows the EMF exactly, vout = -1.05 emf. Against the port voltage the output
# shows a cubic term; against the voltage of a linear port it shows none.
test fit-port-2 {a port nonlinearity that the output does not follow leaves no cubic} -body {
    set vports [Sweep -0.1 0.1 41]
    set iports [lmap v $vports {expr {($v - 3.0 * $v ** 3) / 50.0}}]
    set emfs [lmap v $vports i $iports {expr {$v + 100.0 * $i}}]
    set vouts [lmap emf $emfs {expr {-1.05 * $emf}}]
    set rin [fit::slope $iports $vports]
    lassign [fit::odd_polynomial [fit::linear_port $emfs $rin 100] $vouts] linear cubic
    lassign [fit::odd_polynomial $vports $vouts] portLinear portCubic
    list [RelativeNear $linear [expr {-1.05 * ($rin + 100) / $rin}] 1e-9] \
        [expr {abs($cubic / $linear) < 1e-6}] [expr {$portCubic / $portLinear < -1.0}]
} -result {1 1 1}

test fit-port-3 {a resistance that is not positive fails} -body {
    fit::linear_port {0.1} 0 100
} -returnCodes error -match glob -result {*must be positive*}

test fit-port-4 {a garbled EMF fails} -body {
    fit::linear_port {0.1 nan} 100 100
} -returnCodes error -match glob -result {*not a finite number*}

# Switching voltage

test fit-switch-1 {a tanh split reads back its vsw} -body {
    set xs [Sweep -0.737 0.737 59]
    set ratios {}
    foreach x $xs {
        lappend ratios [expr {tanh($x / 0.08) / tanh(0.737 / 0.08)}]
    }
    RelativeNear [fit::switching_voltage $xs $ratios 0.737] 0.08 1e-4
} -result 1

test fit-switch-2 {a split that is not a tanh fails} -body {
    set xs [Sweep -0.5 0.5 11]
    fit::switching_voltage $xs [lrepeat 11 1.0] 0.5
} -returnCodes error -match glob -result {*end of the search*}

test fit-switch-3 {a negative flat level fails} -body {
    fit::switching_voltage {-0.1 0 0.1} {-1 0 1} -0.1
} -returnCodes error -match glob -result {*not positive*}

# Levels and intercepts

test fit-level-1 {28.28 mV EMF behind 100 ohm is -30 dBm} -body {
    Near [fit::available_dbm 0.0282843 100] -30.0 1e-4
} -result 1

test fit-level-2 {a zero EMF fails} -body {
    fit::available_dbm 0 100
} -returnCodes error -match glob -result {*must be positive*}

# A cubic y = g1 x + g3 x^3 of two tones of amplitude A has its intercept at
# A^2 = 4/3 |g1/g3|. The port sees half of the EMF when it is matched.
test fit-iip3-1 {intercept of a synthetic two-tone with a known IM3 level} -body {
    set g1 0.02
    set g3 -0.4
    set port 0.005
    set times {}
    set ys {}
    set pi [expr {acos(-1.0)}]
    for {set n 0} {$n < 4000} {incr n} {
        set time [expr {$n * 50e-12}]
        set x [expr {$port * (cos(2 * $pi * 50e6 * $time) + cos(2 * $pi * 55e6 * $time))}]
        lappend times $time
        lappend ys [expr {$g1 * $x + $g3 * $x ** 3}]
    }
    set input [fit::available_dbm [expr {2 * $port}] 100]
    set fundamental [lindex [tone::phasor $times $ys 50e6 0 200e-9] 0]
    set product [lindex [tone::phasor $times $ys 45e6 0 200e-9] 0]
    set measured [fit::iip3_dbm $input $fundamental $product]
    set expected [fit::available_dbm [expr {2 * sqrt(4.0 / 3.0 * abs($g1 / $g3))}] 100]
    list [Near $measured $expected 0.05] [Near $product [expr {0.75 * abs($g3) * $port ** 3}] 1e-9]
} -result {1 1}

test fit-iip3-2 {a stronger product gives a lower intercept} -body {
    expr {[fit::iip3_dbm -25 1e-2 1e-4] - [fit::iip3_dbm -25 1e-2 1e-5]}
} -result -10.0

test fit-iip3-3 {a zero product fails} -body {
    fit::iip3_dbm -25 1e-2 0
} -returnCodes error -match glob -result {*must be positive*}

test fit-lowest-1 {lowest of unequal values, first order} -body {
    fit::lowest {3.5 -1.25}
} -result -1.25

test fit-lowest-2 {lowest of unequal values, other order} -body {
    fit::lowest {-1.25 3.5}
} -result -1.25

test fit-lowest-3 {an empty list fails} -body {
    fit::lowest {}
} -returnCodes error -match glob -result {*empty*}

# Inputs

test fit-input-1 {a missing sweep file fails} -body {
    fit::read_columns [file join $cases no_such_sweep.txt] {time}
} -returnCodes error -match glob -result {*no such file*}

test fit-input-2 {a garbled sweep file fails} -body {
    fit::read_columns [file join $cases table_garbled.txt] {time v(rfp)}
} -returnCodes error -match glob -result {*not a finite number*}

test fit-input-3 {a missing column fails} -body {
    fit::read_columns [file join $cases table_good.txt] {time i(vsense)}
} -returnCodes error -match glob -result {*no column i(vsense)*}

test fit-input-4 {a garbled value in a fit fails} -body {
    fit::odd_polynomial {-3 -2 -1 0 1 2 3 4} {0 1 2 x 4 5 6 7}
} -returnCodes error -match glob -result {*not a finite number*}

test fit-input-5 {unequal lists fail} -body {
    fit::slope {1 2 3} {1 2}
} -returnCodes error -match glob -result {*abscissae against*}

cleanupTests
