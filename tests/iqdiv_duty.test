# Tests of scripts/iqdiv_duty.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts iqdiv_duty.tcl]
set root [file join $here ..]
set cases [file join $here cases iqdiv_duty]
set bench [curves::Slurp [file join $root bench iqdiv_conversion.spice]]
set top [curves::Slurp [file join $root spice upmix_iqdiv.spice]]
set scratch [file join $root build iqdiv-duty-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# A sine wave of PERIOD that rises through zero at DELAY
proc Rising {time period delay} {
    expr {sin(2 * acos(-1.0) * ($time - $delay) / $period)}
}

# Waveforms of both modes' windows every 5 ps: I and Q at 1900 MHz with Q lagging by LAG degrees,
# the I port's IF of 10 mV at 50 MHz, and the wanted and image sidebands at the output
proc Waveforms {lag wanted image} {
    set pi [expr {acos(-1.0)}]
    set period [expr {1.0 / 1900e6}]
    set columns {time vifi vifq vrf idd vi vq}
    set data [dict create]
    foreach column $columns {
        dict set data $column {}
    }
    foreach {start stop} {245e-9 290e-9 305e-9 350e-9} {
        set count [expr {round(($stop - $start) / 5e-12)}]
        for {set n 0} {$n <= $count} {incr n} {
            set time [expr {$start + $n * 5e-12}]
            dict lappend data time $time
            dict lappend data vifi [expr {0.01 * sin(2 * $pi * 50e6 * $time)}]
            dict lappend data vifq [expr {0.01 * cos(2 * $pi * 50e6 * $time)}]
            dict lappend data vrf [expr {$wanted * cos(2 * $pi * 1950e6 * $time) + $image * cos(2 * $pi * 1850e6 * $time + 0.4)}]
            dict lappend data idd 0.0128
            dict lappend data vi [Rising $time $period 0.1e-9]
            dict lappend data vq [Rising $time $period [expr {0.1e-9 + $lag / 360.0 * $period}]]
        }
    }
    return $data
}

proc Record {name file} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder spec iqdiv_duty tt]
    file copy -force [file join $::cases $file] [file join $folder spec iqdiv_duty tt duty.txt]
    return $folder
}

# Expected error

test expected {a duty error of 1 percent is 1.8 degrees, with its sign} -body {
    list [duty::expected_deg 49] [duty::expected_deg 50] [duty::expected_deg 51]
} -result {-1.8 0.0 1.8}

# Decks

test deck-lo2 {the 49 percent deck moves LO2P's falling crossing to 128.9474 ps} -body {
    set deck [duty::deck $bench $top HEADER NETLIST 49]
    regexp -inline -line {^vlo2p .*$} $deck
} -result {{vlo2p lo2ep 0 pwl(0 0 25.0000p 0.4 103.9474p 0.4 153.9474p -0.4 238.1579p -0.4 263.1579p 0) r=0}}

test deck-control {the deck keeps the bench's transient and writes the gates with the conversion columns} -body {
    set deck [duty::deck $bench $top HEADER NETLIST 51]
    list [expr {[regexp -inline -line {^tran .*$} $deck] eq [regexp -inline -line {^tran .*$} $bench]}] \
        [regexp -inline -line {^wrdata .*$} $deck] [regexp -all -line {^\.subckt upmix_iqdiv } $deck] \
        [regexp -line {^\.include \.\./spice} $deck]
} -result {1 {{wrdata iqdiv_duty_51.dat vifi vifq vrf idd vi vq}} 1 0}

test deck-not-nominal {a bench whose LO2 is not the nominal square wave is refused} -body {
    duty::deck [string map {"pwl(0 0 25p 0.4 " "pwl(0 0 25p 0.3 "} $bench] $top HEADER NETLIST 49
} -returnCodes error -match glob -result {*is not the nominal square wave}

test deck-two-trans {a bench with two transients is refused} -body {
    duty::deck [string map {".control\n" ".control\ntran 1p 2n\n"} $bench] $top HEADER NETLIST 49
} -returnCodes error -result {bench/iqdiv_conversion.spice has 2 tran lines, not one}

# Figures

set early [Waveforms 88.2 0.1 0.001]
set late [Waveforms 91.8 0.1 0.001]

test figures-lag {Q lagging by 88.2 and 91.8 degrees is read as such in both windows} -body {
    lmap data [list $early $late] {
        set figures [duty::figures $data 1.8]
        list [format %.2f [dict get $figures lag_high_deg]] [format %.2f [dict get $figures lag_low_deg]]
    }
} -result {{88.20 88.20} {91.80 91.80}}

test figures-irr {the wanted sideband 40 dB over the image reads 40 dB in both modes} -body {
    set figures [duty::figures $late 1.8]
    list [format %.2f [dict get $figures irr_high_db]] [format %.2f [dict get $figures irr_low_db]] \
        [format %.1f [dict get $figures i_duty_pct]]
} -result {40.00 40.00 50.0}

test figures-no-gates {a waveform without the gates fails} -body {
    duty::figures [dict remove $late vq] 1.8
} -returnCodes error -result {the waveform has no column vq}

# Record

test record-table {the record gives each duty's lag, shift, 180·d and rejection} -body {
    set folder [Record good duty.txt]
    duty::record $folder [file join $folder record.rst]
    set lines [split [curves::Slurp [file join $folder record.rst]] \n]
    list [lsearch -inline $lines "49 %*"] [lsearch -inline $lines "51 %*"] [lsearch -inline $lines "In this run*"]
} -result {{49 %     89.085 deg  89.083 deg  -0.872 deg  -1.80 deg   43.36 dB    43.29 dB} {51 %     90.825 deg  90.825 deg  +0.868 deg  +1.80 deg   44.72 dB    44.80 dB} {In this run the measured shift is 0.48 times 180·d.}}

test record-low {a rejection under 30 dB is written out} -body {
    set folder [Record low duty_low.txt]
    duty::record $folder [file join $folder record.rst]
    regexp -inline -line {^At 49 .*$} [curves::Slurp [file join $folder record.rst]]
} -result {{At 49 percent duty the high-mode rejection, 28.50 dB, is under the 30 dB that the pair's rows hold.}}

test record-no-nominal {a table without the 50 percent run fails} -body {
    set folder [Record no-nominal duty_no_nominal.txt]
    duty::record $folder [file join $folder record.rst]
} -returnCodes error -match glob -result {*holds no run at 50 percent duty}

test record-garbled {a short row fails} -body {
    set folder [Record garbled duty_garbled.txt]
    duty::record $folder [file join $folder record.rst]
} -returnCodes error -match glob -result {*line 5: 5 fields where the header names 6}

test record-missing {a missing table fails} -body {
    duty::record [file join $scratch nothing] [file join $scratch nothing.rst]
} -returnCodes error -match glob -result {*duty.txt: no such file}

file delete -force $scratch
cleanupTests
