# Writes doc/linearity.rst from a transistor two-tone run and a model bench run
#
#   tclsh scripts/linearity.tcl TRANSISTOR_RUN MODEL_RUN OUTPUT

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

proc Verdict {high low} {
    set worst [expr {max(abs($high), abs($low))}]
    if {$worst > 2.0} {
        return [format "The model is %.2f dB from the transistors, more than the 2 dB that we allow, so a term is missing from it." $worst]
    }
    set side [expr {$high < 0 && $low < 0 ? "below" : "about"}]
    return [format "The model lies %s the transistors by at most %.2f dB in both modes, within the 2 dB that we allow, so no term was added." $side $worst]
}

if {[catch {
    if {[llength $argv] != 3} {
        error "usage: tclsh scripts/linearity.tcl TRANSISTOR_RUN MODEL_RUN OUTPUT"
    }
    lassign $argv transistorRun modelRun output
    lassign [Figures $transistorRun {tone_dbm transistor_iip3_high_dbm transistor_iip3_low_dbm}] \
        toneTransistor transistorHigh transistorLow
    lassign [Figures $modelRun {tone_dbm iip3_high_dbm iip3_low_dbm g3_high g3_low}] \
        toneModel modelHigh modelLow g3High g3Low
    if {$toneTransistor != $toneModel} {
        error "the runs used different tone levels ($toneTransistor and $toneModel dBm)"
    }
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain -- spice layout model scripts bench signoff]] ne ""} {
        append commit " with uncommitted changes"
    }

    set rows {}
    foreach {mode transistor model} [list high $transistorHigh $modelHigh low $transistorLow $modelLow] {
        lappend rows [format "   %-6s %11.2f %9.2f %12.2f" $mode $transistor $model [expr {$model - $transistor}]]
    }
    set rule "   ====== =========== ========= ============"
    set text [join [list \
        ".. Written by scripts/linearity.tcl (make linearity); do not edit by hand." \
        "" \
        "Linearity record" \
        "================" \
        "" \
        "The specification's intercept rows are judged on the behavioural model, so we check the" \
        "model's IIP3 against one transistor two-tone per mode at tt. Both runs use the tones and" \
        "windows of the model bench (scripts/model.tcl): two tones at 50 and 55 MHz of [format %.0f $toneModel] dBm" \
        "available power each from the 100 ohm source, the LO at 1900 MHz, high mode in the window" \
        "from 500 to 700 ns and low mode from 800 to 1000 ns, and IM3 read at LO + 45 and LO + 60 MHz." \
        "Each intercept is the lower of the two products' and is referred to the source's available" \
        "power." \
        "" \
        "The transistor figures come from bench twotone of bench/linearity.toml at tt, with the core" \
        "extracted from its layout and the other blocks as schematics. The model figures come from" \
        "bench model of signoff/upmix.toml at tt, whose fits read the same extracted core. Both runs" \
        "were made from commit $commit." \
        "" \
        $rule \
        "   mode   transistor  model     model less" \
        "          IIP3 (dBm)  IIP3      transistor" \
        $rule \
        {*}$rows \
        $rule \
        "" \
        [Verdict [expr {$modelHigh - $transistorHigh}] [expr {$modelLow - $transistorLow}]] \
        "The model's third-order terms include the IF amplifier's own, fitted at its inverter" \
        [format "outputs: g3 came out at %.4g A/V3 in high mode and %.4g A/V3 in low mode." $g3High $g3Low] \
        ""] \n]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts [format "transistor IIP3 %.2f / %.2f dBm, model %.2f / %.2f dBm (high / low)" \
        $transistorHigh $transistorLow $modelHigh $modelLow]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}
