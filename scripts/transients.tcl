# Long and settled forms of the transient benches, and the tables of the transient record
#   tclsh scripts/transients.tcl decks         the forms and their configurations, into build/transients/forms
#   tclsh scripts/transients.tcl commands      one signoff sim line for each run, into build/transients/runs
#   tclsh scripts/transients.tcl tables        the record's tables from those runs
#   tclsh scripts/transients.tcl cpu           CPU seconds of those runs
#   tclsh scripts/transients.tcl settling      figures in windows at each start, from the traced runs
source [file join [file dirname [info script]] iq.tcl]

namespace eval transients {
    variable folder build/transients/forms
    variable runs build/transients/runs

    # corner label, then for each product the corner and --at values of its runs
    variable corners {
        tt {--corner tt --at vdd=1.8 --at temp=27}
        ff_hot_lv {--corner ff_cold --at vdd=1.62 --at temp=85}
    }

    # The mixer's own benches take ff_hot_lv from bench/crossings.toml, the others from their
    # configuration's ff_cold at 1.62 V and 85 C, the same crossing.
    variable benches {
        conversion {signoff/upmix.toml bench/crossings.toml {short long high low trace_high trace}}
        core {signoff/core.toml signoff/core.toml {short long high low}}
        flatness {signoff/upmix.toml bench/crossings.toml {short long high low}}
        startup {signoff/upmix.toml bench/crossings.toml {short long}}
        model {signoff/upmix.toml signoff/upmix.toml {short long}}
        iq_conversion {signoff/upmix_iq.toml signoff/upmix_iq.toml {short long high low trace_high trace}}
        iq_flatness {signoff/upmix_iq.toml signoff/upmix_iq.toml {short long}}
        iq_startup {signoff/upmix_iq.toml signoff/upmix_iq.toml {short long}}
    }

    # the forms run twice at tt, for the CPU time and to see that a run repeats
    variable repeated {short long}

    # Edits of each committed deck, as {form {old new ...}}. Every old line must be there exactly once.
    variable conversionMode "vmode modectl 0 pwl(0 {vdd} 295n {vdd} 296n 0)"
    variable conversionTran "tran 5p 350n 240n 10p"
    variable deckEdits [dict create \
        conversion [list \
            long [list $conversionMode "vmode modectl 0 pwl(0 {vdd} 550n {vdd} 551n 0)" \
                $conversionTran "tran 5p 640n 480n 10p"] \
            high [list $conversionMode "vmode modectl 0 {vdd}" $conversionTran "tran 5p 800n 740n 10p"] \
            low [list $conversionMode "vmode modectl 0 0" $conversionTran "tran 5p 800n 740n 10p"] \
            trace_high [list $conversionMode "vmode modectl 0 {vdd}" $conversionTran "tran 5p 800n 0 10p"] \
            trace [list $conversionTran "tran 5p 800n 240n 10p"]] \
        flatness [list \
            long [list "vmode modectl 0 pwl(0 {vdd} 300n {vdd} 301n 0)" \
                "vmode modectl 0 pwl(0 {vdd} 600n {vdd} 601n 0)" \
                "tran 5p 415n 190n 10p" "tran 5p 750n 490n 10p"] \
            high [list "vmode modectl 0 pwl(0 {vdd} 300n {vdd} 301n 0)" "vmode modectl 0 {vdd}" \
                "tran 5p 415n 190n 10p" "tran 5p 800n 690n 10p"] \
            low [list "vmode modectl 0 pwl(0 {vdd} 300n {vdd} 301n 0)" "vmode modectl 0 0" \
                "tran 5p 415n 190n 10p" "tran 5p 800n 690n 10p"]] \
        iq_flatness [list long [list "tran 5p 300n 190n 10p" "tran 5p 600n 490n 10p"]] \
        startup [list long [list "tran 1n 3u uic" "tran 1n 4u uic"]] \
        iq_startup [list long [list "tran 1n 3u uic" "tran 1n 4u uic"]]]
    dict set deckEdits core [dict remove [dict get $deckEdits conversion] trace_high trace]
    dict set deckEdits iq_conversion [dict get $deckEdits conversion]

    variable powerLine {    puts [format "power_mw = %.4f" [expr {$env(SIGNOFF_VDD) * $currentHigh * 1e3}]]}
    variable currentLine {    puts [format "idd_ua = %.4f" [expr {$currentHigh * 1e6}]]}
    variable iqPowerLine "            power_mw \[expr {\$vdd * \$currentHigh * 1e3}\] \\"
    variable iqCurrentLine "            idd_ua \[expr {\$currentHigh * 1e6}\] \\"

    # Edits of the post scripts, as {script {form {old new ...}}}. The settled forms read one
    # window late in a run held in one mode, and also print the supply current, from which the
    # record takes the settled change of current between the modes.
    variable scriptEdits [dict create \
        conversion [list \
            long [list "set highWindow {250e-9 290e-9}" "set highWindow {500e-9 540e-9}" \
                "set lowWindow {310e-9 350e-9}" "set lowWindow {600e-9 640e-9}"] \
            settled [list "set highWindow {250e-9 290e-9}" "set highWindow {760e-9 800e-9}" \
                "set lowWindow {310e-9 350e-9}" "set lowWindow {760e-9 800e-9}" \
                $powerLine [join [list $powerLine $currentLine] \n]]] \
        flatness [list \
            long [list "set windows {high {200e-9 300e-9} low {315e-9 415e-9}}" \
                "set windows {high {500e-9 600e-9} low {650e-9 750e-9}}"] \
            settled [list "set windows {high {200e-9 300e-9} low {315e-9 415e-9}}" \
                "set windows {high {700e-9 800e-9} low {700e-9 800e-9}}"]] \
        iq [list \
            long [list "    variable highWindow {250e-9 290e-9}" "    variable highWindow {500e-9 540e-9}" \
                "    variable lowWindow {310e-9 350e-9}" "    variable lowWindow {600e-9 640e-9}"] \
            settled [list "    variable highWindow {250e-9 290e-9}" "    variable highWindow {760e-9 800e-9}" \
                "    variable lowWindow {310e-9 350e-9}" "    variable lowWindow {760e-9 800e-9}" \
                $iqPowerLine [join [list $iqPowerLine $iqCurrentLine] \n]]] \
        iq_flatness [list \
            long [list "    variable window {200e-9 300e-9}" "    variable window {500e-9 600e-9}"]] \
        model [list \
            long [list "set root \[pwd\]" "set root \[file join \[pwd\] FOLDER\]" \
                {set conversionTran "tran 5p 350n 240n 10p"} {set conversionTran "tran 5p 640n 480n 10p"} \
                "set conversionWindows {high {250e-9 290e-9} low {310e-9 350e-9}}" \
                "set conversionWindows {high {500e-9 540e-9} low {600e-9 640e-9}}"]]]

    # post script of each bench's forms, by the name it has in the forms' folder; the traced
    # runs print the settled figures when held high and the bench's own when MODE falls
    variable posts {
        conversion {long conversion settled conversion_settled committed conversion}
        core {long conversion settled conversion_settled}
        flatness {long flatness settled flatness_settled}
        iq_conversion {long iq settled iq_settled committed iq}
        iq_flatness {long iq_flatness}
    }
    variable formPosts {high settled low settled trace_high settled trace committed}

    # window starts of the traced runs, in ns, and each window's length
    variable traceStarts {
        trace_high {100 150 200 250 300 400 500 600 760}
        trace {310 320 330 350 400 450 500 600 700 760}
    }
    variable traceWindow 40e-9

    # Figures of each bench and how a difference is judged:
    #   db      0.02 dB
    #   power   0.02 dB of the power
    #   points  0.005 percentage points
    #   mv      0.03 mV, 0.02 dB of the 13 mV carrier leakage limit
    #   ns      1 ns, the largest time step of the start-up run
    #   equal   the same printed value
    #   irr     the image over the wanted sideband may move by 0.02 dB of the 30 dB limit's image
    #   image   the same, read against the wanted sideband of its mode (the figure named after it)
    #   dbc     the LO over the wanted sideband may move by 0.02 dB of the limit's LO (after it, in dBc)
    variable figures {
        conversion {cg_high_db db cg_low_db db step_db db idd_change_pct points power_mw power
            lo_high_mv mv lo_low_mv mv}
        core {cg_high_db db cg_low_db db step_db db idd_change_pct points power_mw power
            lo_high_mv mv lo_low_mv mv}
        flatness {cg_50_db db cg_70_db db cg_100_db db flatness_db db
            cg_low_50_db db cg_low_70_db db cg_low_100_db db flatness_low_db db}
        startup {settle_ns ns idd_ma equal}
        model {transistor_cg_high_db db transistor_cg_low_db db model_cg_high_db db model_cg_low_db db
            cg_error_db db cg_error_low_db db iip3_high_dbm db iip3_low_dbm db}
        iq_conversion {ssb_high_db db ssb_low_db db step_db db
            {image_high_db ssb_high_db} image {image_low_db ssb_low_db} image
            irr_high_db irr irr_low_db irr irr_db irr idd_change_pct points power_mw power
            lo_high_mv mv lo_low_mv mv {lo_high_dbc -25} dbc {lo_low_dbc -20} dbc}
        iq_flatness {ssb_50_db db irr_50_db irr ssb_70_db db irr_70_db irr ssb_100_db db irr_100_db irr
            flatness_db db irr_db irr}
        iq_startup {settle_ns ns idd_ma equal}
    }

    variable irrLimitDb 30.0
    variable stepDb 0.02
}

proc transients::Slurp {path} {
    if {[catch {open $path r} channel]} {
        error "$path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc transients::Spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Forms

# TEXT with each line OLD replaced by NEW, for every pair of EDITS
proc transients::edit {text edits what} {
    foreach {old new} $edits {
        set lines [split $text \n]
        set index [lsearch -exact $lines $old]
        if {$index < 0 || [lsearch -exact -start [expr {$index + 1}] $lines $old] >= 0} {
            error "$what does not hold the line \"$old\" exactly once"
        }
        set text [join [lreplace $lines $index $index $new] \n]
    }
    return $text
}

# TEXT with LINE put after its first line, which is a deck's title or a script's heading
proc transients::Mark {text line} {
    set lines [split $text \n]
    return [join [linsert $lines 1 $line] \n]
}

# Name of the bench that runs FORM of BENCH in the forms' configurations
proc transients::form_bench {bench form} {
    expr {$form in {short long} ? $bench : "${bench}_$form"}
}

# The committed configuration CONFIG with its benches pointed at the long forms in FOLDER and
# the settled forms added
proc transients::configuration {text config folder} {
    variable benches
    variable posts
    variable formPosts
    set settled {}
    dict for {bench entry} $benches {
        lassign $entry tt ff forms
        if {$config ni [list $tt $ff]} {
            continue
        }
        if {$bench eq "model"} {
            set text [edit $text [list {command = "tclsh scripts/model.tcl"} \
                "command = \"tclsh $folder/scripts/model.tcl\""] $config]
            continue
        }
        set text [edit $text [list "deck = \"bench/$bench.spice\"" \
            "deck = \"$folder/bench/$bench.spice\""] $config]
        if {[dict exists $posts $bench]} {
            set script [dict get $posts $bench long]
            set text [edit $text [list "post = \"tclsh scripts/$script.tcl\"" \
                "post = \"tclsh $folder/scripts/$script.tcl\""] $config]
        }
        foreach form $forms {
            if {$form in {short long}} {
                continue
            }
            set kind [dict get $formPosts $form]
            set script [expr {$kind eq "committed" ? "scripts" : "$folder/scripts"}]
            append settled "\n\[\[bench\]\]\nname = \"[form_bench $bench $form]\"\n" \
                "deck = \"$folder/bench/${bench}_$form.spice\"\n" \
                "post = \"tclsh $script/[dict get $posts $bench $kind].tcl\"\n"
        }
    }
    set heading "# written by scripts/transients.tcl from $config: long and settled forms of its transient benches"
    return "$heading\n$text$settled"
}

# Writes every form into FOLDER, from the project's root
proc transients::decks {folder} {
    variable benches
    variable deckEdits
    variable scriptEdits
    foreach path {signoff/upmix.toml signoff/upmix_iq.toml signoff/core.toml bench/crossings.toml} {
        if {![file exists $path]} {
            error "$path is missing; run from the project's root"
        }
    }
    file delete -force $folder
    file mkdir [file join $folder bench] [file join $folder scripts] [file join $folder spice]

    # the decks include ../spice, and the model's script reads spice/upmix.spice under its root
    foreach path [glob spice/*.spice] {
        file copy $path [file join $folder spice]
    }
    foreach path [glob scripts/*.tcl] {
        file copy $path [file join $folder scripts]
    }

    dict for {bench forms} $deckEdits {
        set text [Slurp bench/$bench.spice]
        dict for {form edits} $forms {
            set name [expr {$form eq "long" ? $bench : "${bench}_$form"}]
            Spill [file join $folder bench $name.spice] \
                [Mark [edit $text $edits bench/$bench.spice] \
                    "* written by scripts/transients.tcl from bench/$bench.spice, $form form"]\n
        }
    }

    dict for {script forms} $scriptEdits {
        set text [Slurp scripts/$script.tcl]
        dict for {form edits} $forms {
            set name [expr {$form eq "long" ? $script : "${script}_$form"}]
            set edits [string map [list FOLDER $folder] $edits]
            Spill [file join $folder scripts $name.tcl] \
                [Mark [edit $text $edits scripts/$script.tcl] \
                    "# written by scripts/transients.tcl from scripts/$script.tcl, $form form"]
        }
    }

    foreach config {signoff/upmix.toml signoff/upmix_iq.toml signoff/core.toml bench/crossings.toml} {
        Spill [file join $folder [file tail $config]] \
            [configuration [Slurp $config] $config $folder]
    }
}

# Runs

# One signoff sim line for every run, each into RUNS/BENCH/CORNER/FORM
proc transients::commands {folder runs} {
    variable benches
    variable corners
    variable repeated
    set lines {}
    dict for {bench entry} $benches {
        lassign $entry configTt configFf forms
        dict for {corner arguments} $corners {
            set config [expr {$corner eq "tt" ? $configTt : $configFf}]
            if {$config eq "bench/crossings.toml"} {
                set arguments {--corner ff_hot_lv}
            }
            set labels $forms
            if {$corner eq "tt"} {
                foreach form $repeated {
                    lappend labels ${form}_repeat
                }
            }
            foreach label $labels {
                regsub {_repeat$} $label {} form
                set file [expr {$form eq "short" ? $config : [file join $folder [file tail $config]]}]
                set out [file join $runs $bench $corner $label]
                lappend lines [join [list mkdir -p [file dirname $out] && \
                    /usr/bin/time -f {"%U %S %e"} -o $out.time \
                    signoff sim $file [form_bench $bench $form] {*}$arguments --samples 0 -j 1 \
                    --out $out > $out.out 2>&1]]
            }
        }
    }
    return $lines
}

# Figures

# Figures printed as "name = number" by one run of BENCH in OUT, as a dict. They come from the
# post script's log where the bench has one, else from the command's or from ngspice's log.
proc transients::read_run {out bench} {
    set folders [glob -nocomplain -types d -directory [file join $out spec $bench] *]
    if {[llength $folders] != 1} {
        error "$out: [llength $folders] run folders of $bench, expected one"
    }
    set folder [lindex $folders 0]
    foreach name {post.log command.log run.log} {
        set log [file join $folder $name]
        if {[file exists $log]} {
            break
        }
    }
    set figures [dict create]
    foreach line [split [Slurp $log] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$log: $name is not a finite number: \"$value\""
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "$log: no figure"
    }
    return $figures
}

proc transients::Get {figures name what} {
    if {![dict exists $figures $name]} {
        error "$what printed no $name"
    }
    return [dict get $figures $name]
}

# The settled figures of BENCH from its runs held high and held low
proc transients::settled {bench high low} {
    set result [dict create]
    switch -- $bench {
        conversion - core {
            set gainHigh [Get $high cg_high_db "$bench held high"]
            set gainLow [Get $low cg_low_db "$bench held low"]
            dict set result cg_high_db $gainHigh
            dict set result cg_low_db $gainLow
            dict set result step_db [format %.4f [expr {$gainHigh - $gainLow}]]
            dict set result idd_change_pct [format %.5f [tone::change_pct [Get $high idd_ua "$bench held high"] \
                [Get $low idd_ua "$bench held low"]]]
            dict set result power_mw [Get $high power_mw "$bench held high"]
            dict set result lo_high_mv [Get $high lo_high_mv "$bench held high"]
            dict set result lo_low_mv [Get $low lo_low_mv "$bench held low"]
        }
        flatness {
            foreach name {cg_50_db cg_70_db cg_100_db flatness_db} {
                dict set result $name [Get $high $name "$bench held high"]
            }
            foreach name {cg_low_50_db cg_low_70_db cg_low_100_db flatness_low_db} {
                dict set result $name [Get $low $name "$bench held low"]
            }
        }
        iq_conversion {
            foreach mode {high low} {
                set run [set $mode]
                foreach name [list ssb_${mode}_db image_${mode}_db irr_${mode}_db lo_${mode}_mv lo_${mode}_dbc] {
                    dict set result $name [Get $run $name "$bench held $mode"]
                }
            }
            dict set result step_db [format %.4f [expr {[dict get $result ssb_high_db] - [dict get $result ssb_low_db]}]]
            dict set result irr_db [format %.4f [expr {min([dict get $result irr_high_db], [dict get $result irr_low_db])}]]
            dict set result idd_change_pct [format %.5f [tone::change_pct [Get $high idd_ua "$bench held high"] \
                [Get $low idd_ua "$bench held low"]]]
            dict set result power_mw [Get $high power_mw "$bench held high"]
        }
        default {
            error "$bench has no settled form"
        }
    }
    return $result
}

# {difference ratio}: VALUE less REFERENCE in the figure's unit, and its size as a share of the
# tolerance of KIND, so a ratio above 1 is a miss. FIGURES are those of REFERENCE's run.
proc transients::judge {kind argument value reference figures} {
    variable irrLimitDb
    variable stepDb
    set value [tone::Number $value "value"]
    set reference [tone::Number $reference "reference"]
    set difference [expr {$value - $reference}]
    set step [expr {10.0 ** ($stepDb / 20.0) - 1.0}]
    switch -- $kind {
        db {set ratio [expr {abs($difference) / $stepDb}]}
        points {set ratio [expr {abs($difference) / 0.005}]}
        mv {set ratio [expr {abs($difference) / 0.03}]}
        ns {set ratio [expr {abs($difference) / 1.0}]}
        power {
            if {$value <= 0 || $reference <= 0} {
                error "a power that is not positive"
            }
            set ratio [expr {abs(10.0 * log10($value / $reference)) / $stepDb}]
        }
        equal {set ratio [expr {$difference == 0 ? 0.0 : 1e9}]}
        irr {
            set ratio [expr {abs(10.0 ** (-$value / 20.0) - 10.0 ** (-$reference / 20.0))
                / (10.0 ** (-$irrLimitDb / 20.0) * $step)}]
        }
        image {
            set wanted [tone::Number [Get $figures $argument "the reference run"] $argument]
            set ratio [expr {abs(10.0 ** ($value / 20.0) - 10.0 ** ($reference / 20.0))
                / (10.0 ** (($wanted - $irrLimitDb) / 20.0) * $step)}]
        }
        dbc {
            set ratio [expr {abs(10.0 ** ($value / 20.0) - 10.0 ** ($reference / 20.0))
                / (10.0 ** ($argument / 20.0) * $step)}]
        }
        default {error "unknown kind $kind"}
    }
    list $difference $ratio
}

# The run's figures of BENCH, FORM at CORNER under RUNS
proc transients::Run {runs bench corner form} {
    read_run [file join $runs $bench $corner $form] [form_bench $bench $form]
}

# Rows of one bench's table as {figure kind argument {corner {long short settled ...}}}, and
# the comparisons as {figure corner what difference ratio}, what being "short-long",
# "short-settled" or "long-settled"
proc transients::compare {bench values} {
    variable figures
    set comparisons {}
    foreach {entry kind} [dict get $figures $bench] {
        lassign $entry name argument
        dict for {corner forms} $values {
            set long [Get [dict get $forms long] $name "$bench long at $corner"]
            set short [Get [dict get $forms short] $name "$bench short at $corner"]
            lappend comparisons [list $name $corner short-long \
                {*}[judge $kind $argument $short $long [dict get $forms long]]]
            if {[dict exists $forms settled]} {
                set settled [Get [dict get $forms settled] $name "$bench settled at $corner"]
                foreach {what value} [list short-settled $short long-settled $long] {
                    lappend comparisons [list $name $corner $what \
                        {*}[judge $kind $argument $value $settled [dict get $forms settled]]]
                }
            }
        }
    }
    return $comparisons
}

# The comparison of WHAT with the largest ratio, or "" when there is none
proc transients::worst {comparisons what} {
    set worst ""
    foreach comparison $comparisons {
        if {[lindex $comparison 2] ne $what} {
            continue
        }
        if {$worst eq "" || [lindex $comparison 4] > [lindex $worst 4]} {
            set worst $comparison
        }
    }
    return $worst
}

proc transients::Format {value} {
    if {$value == 0} {
        return 0
    }
    set text [format %+.5f $value]
    regsub {0+$} $text {} text
    return $text
}

# An rst table of ROWS, each a list of cells, the first row the heading
proc transients::rst {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach cell $row {
            set width [string length $cell]
            if {[llength $widths] <= $index} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    set first 1
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {$first} {
            lappend lines $rule
            set first 0
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

# The table of BENCH: long, short and their difference, and the settled value where there is one
proc transients::table {bench values comparisons} {
    variable figures
    set heading {figure}
    dict for {corner forms} $values {
        lappend heading "$corner long" "$corner short" difference
        if {[dict exists $forms settled]} {
            lappend heading "$corner settled"
        }
    }
    set rows [list $heading]
    foreach {entry kind} [dict get $figures $bench] {
        set name [lindex $entry 0]
        set row [list $name]
        dict for {corner forms} $values {
            lappend row [dict get $forms long $name] [dict get $forms short $name]
            foreach comparison $comparisons {
                lassign $comparison figure where what difference ratio
                if {$figure eq $name && $where eq $corner && $what eq "short-long"} {
                    set cell [Format $difference]
                    if {$ratio > 1} {
                        append cell " (miss)"
                    }
                    lappend row $cell
                }
            }
            if {[dict exists $forms settled]} {
                lappend row [dict get $forms settled $name]
            }
        }
        lappend rows $row
    }
    return [rst $rows]
}

# Every run's figures of BENCH as a dict of corner to {form figures}
proc transients::gather {runs bench} {
    variable benches
    variable corners
    set forms [lindex [dict get $benches $bench] 2]
    set values [dict create]
    foreach corner [dict keys $corners] {
        set short [Run $runs $bench $corner short]
        set long [Run $runs $bench $corner long]
        dict set values $corner [dict create long $long short $short]
        if {"high" in $forms} {
            dict set values $corner settled [settled $bench \
                [Run $runs $bench $corner high] [Run $runs $bench $corner low]]
        }
    }
    return $values
}

# The netlist line of signoff sim's output ("Schematic of ...") in every run of BENCH
proc transients::netlists {runs bench} {
    set notes {}
    foreach path [lsort [glob -nocomplain [file join $runs $bench * *.out]]] {
        set found ""
        foreach line [split [Slurp $path] \n] {
            if {[regexp {^Not a sign-off\. ([^;]+);} $line -> found]} {
                break
            }
        }
        if {$found eq ""} {
            error "$path holds no netlist line"
        }
        if {$found ni $notes} {
            lappend notes $found
        }
    }
    return $notes
}

# Runs at tt made twice whose figures differ, as a list of {bench form figure first second}
proc transients::repeats {runs bench} {
    variable repeated
    set differences {}
    foreach form $repeated {
        set first [Run $runs $bench tt $form]
        set second [read_run [file join $runs $bench tt ${form}_repeat] [form_bench $bench $form]]
        if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
            lappend differences [list $bench $form names [dict keys $first] [dict keys $second]]
            continue
        }
        dict for {name value} $first {
            if {$value ne [dict get $second $name]} {
                lappend differences [list $bench $form $name $value [dict get $second $name]]
            }
        }
    }
    return $differences
}

proc transients::Describe {comparison} {
    if {$comparison eq ""} {
        return none
    }
    lassign $comparison name corner what difference ratio
    format "%s at %s, %s, %.2f of its tolerance" $name $corner [Format $difference] $ratio
}

# Every table and its worst differences, as text
proc transients::tables {runs} {
    variable benches
    variable figures
    set text ""
    set misses 0
    dict for {bench entry} $benches {
        set values [gather $runs $bench]
        set comparisons [compare $bench $values]
        append text "$bench: [join [netlists $runs $bench] { | }]\n\n"
        append text [table $bench $values $comparisons] \n\n
        foreach what {short-long short-settled long-settled} {
            set worst [worst $comparisons $what]
            if {$worst ne ""} {
                append text "worst $what: [Describe $worst]\n"
            }
        }
        foreach comparison $comparisons {
            if {[lindex $comparison 4] > 1} {
                append text "outside its tolerance: [Describe $comparison] ([lindex $comparison 2])\n"
                if {[lindex $comparison 2] eq "short-long"} {
                    incr misses
                }
            }
        }
        set unlisted {}
        set listed [lmap {entry kind} [dict get $figures $bench] {lindex $entry 0}]
        dict for {corner forms} $values {
            dict for {name value} [dict get $forms short] {
                if {$name ni $listed && $value ne [dict get $forms long $name]} {
                    lappend unlisted "$name at $corner: long [dict get $forms long $name], short $value"
                }
            }
        }
        if {[llength $unlisted] > 0} {
            append text "other printed figures that differ: [join $unlisted {; }]\n"
        } else {
            append text "every other printed figure is the same in both forms\n"
        }
        set differences [repeats $runs $bench]
        if {[llength $differences] > 0} {
            append text "repeated tt runs differ: $differences\n"
        } else {
            append text "repeated tt runs print the same figures\n"
        }
        append text \n
    }
    append text "$misses short-long differences outside their tolerance\n"
    return $text
}

# CPU seconds (user and system) of each run, from /usr/bin/time's line "user system elapsed"
proc transients::cpu {runs} {
    variable benches
    variable repeated
    set rows [list {bench "tt long" "tt short" "ff_hot_lv long" "ff_hot_lv short"}]
    set total 0.0
    foreach path [glob -nocomplain [file join $runs * * *.time]] {
        set words [regexp -all -inline {\S+} [lindex [split [string trim [Slurp $path]] \n] end]]
        if {[llength $words] != 3} {
            error "$path: unparsed time line"
        }
        set seconds([file rootname $path]) [expr {[tone::Number [lindex $words 0] $path]
            + [tone::Number [lindex $words 1] $path]}]
        set total [expr {$total + $seconds([file rootname $path])}]
    }
    dict for {bench entry} $benches {
        set row [list $bench]
        foreach {corner form} {tt long tt short ff_hot_lv long ff_hot_lv short} {
            set cells {}
            set labels [list $form]
            if {$corner eq "tt" && $form in $repeated} {
                lappend labels ${form}_repeat
            }
            foreach label $labels {
                set key [file join $runs $bench $corner $label]
                if {![info exists seconds($key)]} {
                    error "$key.time is missing"
                }
                lappend cells [format %.1f $seconds($key)]
            }
            lappend row [join $cells ", "]
        }
        lappend rows $row
    }
    return "[rst $rows]\n\nall runs: [format %.0f $total] CPU seconds\n"
}

# Settling

# Figures of the window from START to STOP of a traced run's waveform, as a dict: the gain, or for
# the pair the single-sideband gain and the image rejection, then the LO at the output in mV and
# the mean supply current in mA
proc transients::window {data start stop} {
    foreach column {time vrf idd} {
        if {![dict exists $data $column]} {
            error "the waveform has no column $column"
        }
    }
    set time [dict get $data time]
    set figures [dict create]
    if {[dict exists $data vifi]} {
        set mode [iq::mode $data [list $start $stop]]
        dict set figures ssb_db [dict get $mode ssb_db]
        dict set figures irr_db [dict get $mode irr_db]
        dict set figures lo_mv [dict get $mode lo_mv]
    } elseif {[dict exists $data vif]} {
        set rf [lindex [tone::phasor $time [dict get $data vrf] 1950e6 $start $stop] 0]
        set if [lindex [tone::phasor $time [dict get $data vif] 50e6 $start $stop] 0]
        dict set figures cg_db [tone::db [expr {$rf / $if}]]
        dict set figures lo_mv [expr {1e3 * [lindex [tone::phasor $time [dict get $data vrf] 1900e6 $start $stop] 0]}]
    } else {
        error "the waveform has no IF column"
    }
    dict set figures idd_ma [expr {1e3 * [tone::mean $time [dict get $data idd] $start $stop]}]
    return $figures
}

# A table of the figures of each window start of one traced run
proc transients::trace_table {data starts} {
    variable traceWindow
    set rows {}
    foreach start $starts {
        set figures [window $data [expr {$start * 1e-9}] [expr {$start * 1e-9 + $traceWindow}]]
        if {$rows eq ""} {
            lappend rows [concat {"t0 (ns)"} [dict keys $figures]]
        }
        set row [list $start]
        dict for {name value} $figures {
            lappend row [format [expr {$name eq "idd_ma" ? "%.6f" : "%.4f"}] $value]
        }
        lappend rows $row
    }
    return [rst $rows]
}

# Every traced run's table
proc transients::settling {runs} {
    variable benches
    variable corners
    variable traceStarts
    set text ""
    dict for {bench entry} $benches {
        foreach form [lindex $entry 2] {
            if {![dict exists $traceStarts $form]} {
                continue
            }
            foreach corner [dict keys $corners] {
                set out [file join $runs $bench $corner $form]
                set folders [glob -nocomplain -types d -directory \
                    [file join $out spec [form_bench $bench $form]] *]
                if {[llength $folders] != 1} {
                    error "$out: [llength $folders] run folders, expected one"
                }
                set data [tone::read_table [file join [lindex $folders 0] $bench.dat]]
                append text "$bench $form at $corner\n\n" \
                    [trace_table $data [dict get $traceStarts $form]] \n\n
            }
        }
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            decks {transients::decks $transients::folder}
            commands {puts [join [transients::commands $transients::folder $transients::runs] \n]}
            tables {puts -nonewline [transients::tables $transients::runs]}
            cpu {puts -nonewline [transients::cpu $transients::runs]}
            settling {puts -nonewline [transients::settling $transients::runs]}
            default {error "usage: tclsh scripts/transients.tcl decks|commands|tables|cpu|settling"}
        }
    } message]} {
        puts stderr "transients: $message"
        exit 1
    }
}
