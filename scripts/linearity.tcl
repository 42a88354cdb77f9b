# Writes doc/linearity.rst from the transistor two-tone runs and the model bench runs
#
#   tclsh scripts/linearity.tcl TRANSISTOR_RUNS MODEL_RUNS OUTPUT CORNERS
#
# TRANSISTOR_RUNS and MODEL_RUNS hold one folder per corner, and CORNERS is a
# list with commas between the names (tt,ss_cold,ss_hot).

source [file join [file dirname [info script]] netlists.tcl]

# The model must come within this many dB of the transistors in every row.
set allowedDb 1.0

proc Slurp {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures that a command bench printed as "name = number" in its command.log
proc Figures {folder names} {
    set path [file join $folder command.log]
    set found [dict create]
    foreach line [split [Slurp $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: $name is not a number: \"$value\""
            }
            dict set found $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no figure $name"
        }
        lappend result [dict get $found $name]
    }
    return $result
}

proc Verdict {differences} {
    global allowedDb
    set worst 0.0
    set where ""
    foreach {corner mode difference} $differences {
        if {abs($difference) >= abs($worst)} {
            set worst $difference
            set where "$mode mode at $corner"
        }
    }
    set side [expr {$worst < 0 ? "under" : "over"}]
    if {abs($worst) > $allowedDb} {
        return [format "The model misses by %.2f dB (%s the transistors, %s), more than the %.1f dB that we allow." \
            [expr {abs($worst)}] $side $where $allowedDb]
    }
    return [format "The model lies within %.2f dB of the transistors in every row (furthest %s them, %s), inside the %.1f dB that we allow." \
        [expr {abs($worst)}] $side $where $allowedDb]
}

if {[catch {
    if {[llength $argv] != 4} {
        error "usage: tclsh scripts/linearity.tcl TRANSISTOR_RUNS MODEL_RUNS OUTPUT CORNERS"
    }
    lassign $argv transistorRuns modelRuns output cornerList
    set corners [split $cornerList ,]
    if {[llength $corners] == 0 || [lsearch -exact $corners ""] >= 0} {
        error "no corner list in \"$cornerList\""
    }

    set rows {}
    set differences {}
    set tone ""
    foreach corner $corners {
        lassign [Figures [file join $transistorRuns $corner] \
            {tone_dbm transistor_iip3_high_dbm transistor_iip3_low_dbm}] \
            toneTransistor transistorHigh transistorLow
        lassign [Figures [file join $modelRuns $corner] {tone_dbm iip3_high_dbm iip3_low_dbm}] \
            toneModel modelHigh modelLow
        if {$toneTransistor != $toneModel || ($tone ne "" && $tone != $toneModel)} {
            error "the runs at $corner used another tone level ($toneTransistor and $toneModel dBm)"
        }
        set tone $toneModel
        foreach {mode transistor model} [list high $transistorHigh $modelHigh low $transistorLow $modelLow] {
            set difference [expr {$model - $transistor}]
            lappend differences $corner $mode $difference
            lappend rows [format "   %-8s %-6s %11.2f %9.2f %12.2f" $corner $mode $transistor $model $difference]
        }
    }

    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain -- spice layout model scripts bench signoff]] ne ""} {
        append commit " with uncommitted changes"
    }

    # The cells as each run simulated them, from its netlists
    lassign [netlists::sources [file dirname [file dirname $transistorRuns]]] extracted schematic
    lassign [netlists::sources [file dirname [file dirname $modelRuns]]] modelExtracted
    if {[llength $extracted] == 0} {
        error "the transistor runs simulated no extracted cell"
    }
    if {$modelExtracted ne $extracted} {
        error "the model's fits read other extracted cells ($modelExtracted) than the transistor runs ($extracted)"
    }
    set cells "[join $extracted {, }] extracted from their layouts"
    if {[llength $extracted] == 1} {
        set cells "$extracted extracted from its layout"
    }
    if {[llength $schematic] > 0} {
        append cells " and [join $schematic {, }] as [expr {[llength $schematic] == 1 ? {schematic} : {schematics}}]"
    }

    set rule "   ======== ====== =========== ========= ============"
    set text [join [list \
        ".. Written by scripts/linearity.tcl (make linearity); do not edit by hand." \
        "" \
        "Linearity record" \
        "================" \
        "" \
        "The specification's intercept rows are judged on the behavioural model, so we check the" \
        "model's IIP3 against a transistor two-tone in each mode at tt and at both slow corners." \
        "Both runs use the tones and windows of the model bench (scripts/model.tcl): two tones at" \
        [format "50 and 55 MHz of %.0f dBm available power each from the 100 ohm source, the LO at 1900 MHz," $tone] \
        "high mode in the window from 500 to 700 ns and low mode from 800 to 1000 ns, and IM3 read" \
        "at LO + 45 and LO + 60 MHz. Each intercept is the lower of the two products' and is referred" \
        "to the source's available power." \
        "" \
        "The transistor figures come from bench twotone of bench/linearity.toml, with $cells." \
        "The model figures come from bench model of signoff/upmix.toml at the same corner, whose" \
        "fits read the same extracted cells. Every run was made from commit $commit." \
        "" \
        $rule \
        "   corner   mode   transistor  model     model less" \
        "                   IIP3 (dBm)  IIP3      transistor" \
        $rule \
        {*}$rows \
        $rule \
        "" \
        [Verdict $differences] \
        ""] \n]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    foreach {corner mode difference} $differences {
        puts [format "%s %s: model less transistor %.2f dB" $corner $mode $difference]
    }
} message]} {
    puts stderr "linearity: $message"
    exit 1
}
