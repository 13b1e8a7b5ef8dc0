# Command-line subcommands

namespace eval ::ossizer::cli {
    variable paper {eps_s 0.0025 eps_g 0.0035 eps_q 0.0035 eps_F 0.005 eps_FB 0.005 eps_gF 0.01 eps_gFB 0.01}

    # Subcommands and their options, read by the parser and the help alike
    #
    # An option is {name kind default unit meaning absent}. The default is
    # what the parser fills in. An option whose default is empty says in
    # absent what happens when it is not given.
    variable commands {
        budget {
            summary "largest error of each kind that (7) and (8) allow for a DR target"
            options {
                {spec path "" - "limits file read for dr, fs and bw" signoff/si_bpdsm.limits.toml}
                {dr positive "" dB "DR target" "row dr_eq7 of --spec"}
                {fs positive "" Hz "sampling frequency, the lowest of a range" "row dr_eq7 of --spec"}
                {fs-max positive "" Hz "highest sampling frequency of a range" "same as --fs"}
                {bw positive "" Hz "signal band around fs/4" "row dr_eq7 of --spec"}
                {margin number 6 dB "margin of (7) above the DR target" ""}
            }
        }
        dr {
            summary "DR from (5) and (7) for an error set at one or more fs"
            errors 1
            options {
                {spec path "" - "limits file read for fs and bw" signoff/si_bpdsm.limits.toml}
                {fs positives "" Hz "sampling frequencies" "row dr_eq7 of --spec"}
                {bw positive "" Hz "signal band around fs/4" "row dr_eq7 of --spec"}
            }
        }
        epsg {
            summary "eps_g = 2 r_in/r_out from the resistances of Table I"
            options {
                {r-in positive "" ohm "input resistance of the cell" required}
                {r-out positive "" ohm "output resistance of the cell" required}
            }
        }
        loop {
            summary "behavioural SI loop with an error set: SNR, DR and peak cell currents"
            errors 1
            options {
                {spec path "" - "limits file read for fs and bw" signoff/si_bpdsm.limits.toml}
                {samples count 65536 - "samples in each run, a power of 2 of 16 or more" ""}
                {level numbers {-20 -6 -3 -2} dBFS "input levels, each 0 or less" ""}
                {fs positive "" Hz "sampling frequency" "row dr_eq7 of --spec"}
                {bw positive "" Hz "signal band around fs/4" "row dr_eq7 of --spec"}
                {fsig positive "" Hz "sine frequency" "three bins above fs/4"}
                {seed seed 1 - "seed of the first run, which sets the sine's phase" ""}
                {runs count 1 - "runs at each level, one seed each, with powers averaged" ""}
                {a1 positive 1 - "scale of the first integrator A1 (input, DAC1, feedback)" ""}
                {k2 positive 1 - "scale of the whole second resonator" ""}
                {window choice:kaiser|hann|rectangular kaiser - "DFT window" ""}
                {beta positive 20 - "beta of the Kaiser window" ""}
                {bits path "" - "bit file of the first run of the first level" "not written"}
                {stable choice:no|yes no - "search the stability grid for the largest stable input" ""}
                {grid-low number -3 dBFS "lowest level of the stability grid, which rises to 0 dBFS" ""}
                {grid-step positive 0.1 dB "spacing of the stability grid" ""}
                {seeds count 3 - "stability search over seeds 1 to N, the worst taken" ""}
                {growth positive 1.5 - "largest ratio of a cell's peak over the record to that over its first half" ""}
                {bound positive 20 I_ref "largest peak of a stable cell, referred to a1 = k2 = 1" ""}
            }
        }
        ntf {
            summary "impulse responses and NTF zeros of the linear loop beside (7) and (8)"
            errors 1
            options {
                {spec path "" - "limits file read for fs and bw" signoff/si_bpdsm.limits.toml}
                {fs positive "" Hz "sampling frequency" "row dr_eq7 of --spec"}
                {bw positive "" Hz "signal band around fs/4" "row dr_eq7 of --spec"}
                {a1 positive 1 - "scale of the first integrator A1 (input, DAC1, feedback)" ""}
                {k2 positive 1 - "scale of the whole second resonator" ""}
                {length count 8 - "samples of each impulse response printed" ""}
            }
        }
        inband {
            summary "signal, in-band noise, SNR and DR of a bit file"
            arguments {
                {file "bit file: '#' lines, then lines of 0 and 1"}
            }
            options {
                {spec path "" - "limits file read for fs and bw" signoff/si_bpdsm.limits.toml}
                {fs positive "" Hz "sampling frequency" "row dr_eq7 of --spec"}
                {bw positive "" Hz "signal band around fs/4" "row dr_eq7 of --spec"}
                {fsig positive "" Hz "sine frequency" "three bins above fs/4"}
                {window choice:kaiser|hann|rectangular kaiser - "DFT window" ""}
                {beta positive 20 - "beta of the Kaiser window" ""}
            }
        }
        scale {
            summary "largest stable input, a1, k2 and I_ref that keep every cell within held x J"
            options {
                {j positive 20e-6 A "memory-cell bias J" ""}
                {held positive 0.5 - "largest peak or step of a cell as a fraction of J, at most 1" ""}
                {rated number -2 dBFS "highest rated input, lowered to the largest stable input" ""}
                {spec path "" - "limits file read for fs" signoff/si_bpdsm.limits.toml}
                {fs positive "" Hz "sampling frequency" "row dr_eq7 of --spec"}
                {samples count 65536 - "samples in each run, a power of 2 of 16 or more" ""}
                {grid-low number -3 dBFS "lowest level of the stability grid, which rises to 0 dBFS" ""}
                {grid-step positive 0.1 dB "spacing of the stability grid" ""}
                {seeds count 3 - "seeds 1 to N of every run, the worst taken" ""}
                {growth positive 1.5 - "largest ratio of a cell's peak over the record to that over its first half" ""}
                {bound positive 20 I_ref "largest peak of a stable cell, referred to a1 = k2 = 1" ""}
                {out path "" - "scale file of name and value rows" "not written"}
            }
        }
        size {
            summary "sizes of si_memcell from the limits, the budget and the signal scale, with predicted errors and current"
            arguments {
                {cell "the cell to size: memcell"}
            }
            options {
                {spec path "" - "specification, JSON or TOML" build/spec.json}
                {scale path "" - "signal scale written by ossizer scale" xschem/si_bpdsm.scale}
                {fixed path "" - "sizes that the sizing keeps" xschem/si_memcell.fixed}
                {copies path "" - "copy set of the variants with output copies" xschem/si_memcell.copies}
                {resonator path "" - "sizes of si_resonator, whose dump the price counts" xschem/si_resonator.params}
                {out path "" - "parameter file written" xschem/si_memcell.params}
                {work path "" - "folder of the ngspice runs, emptied first" build/size}
                {bias path "" - "netlist of si_bias, whose operating point prices the bias" build/xschem/si_bias.spice}
                {extracted path "" - "extracted si_memcell, whose wiring the predictions then count" "not read"}
            }
        }
    }

    variable error_meanings {
        eps_s "settling error of a sampling cell"
        eps_g "transfer loss between cells"
        eps_q "loss of a held output"
        eps_F "gain error of the forward mirror"
        eps_FB "gain error of the feedback mirror"
        eps_gF "output-conductance loss of the forward mirror"
        eps_gFB "output-conductance loss of the feedback mirror"
    }
}

# Read an error as a fraction, a percentage (0.25%) or ppm (28ppm)
proc ::ossizer::cli::error_value {option text} {
    set scale 1.0
    set number $text
    if {[regexp {^(.*)%$} $text -> number]} {
        set scale 0.01
    } elseif {[regexp {^(.*)ppm$} $text -> number]} {
        set scale 1e-6
    }
    set value [::ossizer::decimal $number]
    if {$value eq ""} {
        error "$option wants a fraction, a percentage (0.25%) or ppm (28ppm), got '$text'"
    }
    return [expr {$value * $scale}]
}

# Check one option value by its kind
proc ::ossizer::cli::value {option kind text} {
    switch -glob -- $kind {
        positive {
            set value [::ossizer::decimal $text]
            if {$value eq "" || $value <= 0} {
                error "$option wants a positive number, got '$text'"
            }
            return $value
        }
        number {
            set value [::ossizer::decimal $text]
            if {$value eq ""} {
                error "$option wants a number, got '$text'"
            }
            return $value
        }
        count {
            if {![regexp {^[0-9]{1,9}$} $text] || [scan $text %d] < 1} {
                error "$option wants a whole number of 1 or more, got '$text'"
            }
            return [scan $text %d]
        }
        seed {
            if {![regexp {^[0-9]{1,9}$} $text]} {
                error "$option wants a whole number of 0 or more, got '$text'"
            }
            return [scan $text %d]
        }
        error {
            return [error_value $option $text]
        }
        positives - numbers {
            set single [string range $kind 0 end-1]
            set values {}
            foreach item [split $text ,] {
                lappend values [value $option $single $item]
            }
            if {[llength $values] == 0} {
                error "$option wants one or more numbers, got '$text'"
            }
            return $values
        }
        choice:* {
            set choices [split [string range $kind 7 end] |]
            if {$text ni $choices} {
                error "$option is one of [join $choices {, }], not '$text'"
            }
        }
        text - path {}
    }
    return $text
}

# Describe the accepted form of a kind
proc ::ossizer::cli::form {kind} {
    switch -glob -- $kind {
        positive {return "positive number"}
        number {return "number"}
        count {return "whole number, 1 or more"}
        seed {return "whole number, 0 or more"}
        error {return "fraction, 0.25% or 28ppm"}
        positives {return "positive numbers, comma-separated"}
        numbers {return "numbers, comma-separated"}
        choice:* {
            set choices [split [string range $kind 7 end] |]
            return "[join [lrange $choices 0 end-1] {, }] or [lindex $choices end]"
        }
        path {return "file name"}
        text {return "text"}
    }
    error "unknown option kind '$kind'"
}

# Refuse a table entry that the help could not describe
proc ::ossizer::cli::check_entry {command entry} {
    if {[llength $entry] != 6} {
        error "the option table of $command has an entry of [llength $entry] fields, not 6: $entry"
    }
    lassign $entry name kind default unit meaning absent
    if {![regexp {^[A-Za-z][A-Za-z0-9_-]*$} $name]} {
        error "the option table of $command has a bad option name '$name'"
    }
    if {[catch {form $kind} message]} {
        error "--$name of $command: $message"
    }
    if {$unit eq "" || $meaning eq ""} {
        error "--$name of $command has no unit or no meaning in its table"
    }
    if {$default eq "" && $absent eq ""} {
        error "--$name of $command has neither a default nor a rule for its absence"
    }
    if {$default ne "" && $kind in {positives numbers}} {
        value --$name $kind [join $default ,]
    } elseif {$default ne ""} {
        value --$name $kind $default
    }
    return
}

# The option table of a subcommand, with the error set where it takes one
proc ::ossizer::cli::options_of {command} {
    variable commands
    variable error_meanings
    if {![dict exists $commands $command]} {
        error "unknown subcommand \"$command\": must be [join [dict keys $commands] {, }]"
    }
    set table [dict get $commands $command options]
    if {[dict exists $commands $command errors]} {
        foreach name $::ossizer::error_names {
            set meaning [expr {[dict exists $error_meanings $name] ? [dict get $error_meanings $name] : ""}]
            lappend table [list $name error 0.0 - $meaning ""]
        }
    }
    foreach entry $table {
        check_entry $command $entry
    }
    return $table
}

proc ::ossizer::cli::arguments_of {command} {
    variable commands
    if {[dict exists $commands $command arguments]} {
        return [dict get $commands $command arguments]
    }
    return {}
}

# Parse --name value pairs and the arguments of a subcommand
proc ::ossizer::cli::parse {command arguments} {
    set table [options_of $command]
    set positional [lmap entry [arguments_of $command] {lindex $entry 0}]
    set options {}
    set kinds {}
    foreach entry $table {
        lassign $entry name kind default
        dict set kinds $name $kind
        if {$default ne ""} {
            dict set options $name $default
        }
    }
    set words {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set name [string range $word 2 end]
            if {![dict exists $kinds $name]} {
                set known [lmap entry $table {string cat -- [lindex $entry 0]}]
                error "unknown option $word for $command (known: [join $known {, }])"
            }
            if {[llength $arguments] == 0} {
                error "option $word needs a value"
            }
            set arguments [lassign $arguments text]
            dict set options $name [value $word [dict get $kinds $name] $text]
        } else {
            lappend words $word
        }
    }
    if {[llength $words] != [llength $positional]} {
        if {[llength $positional] == 0} {
            error "$command takes no argument '[lindex $words 0]'"
        }
        error "$command wants [join $positional { }], got [llength $words] argument(s)"
    }
    foreach name $positional word $words {
        dict set options $name $word
    }
    return $options
}

# Lay rows out in columns two spaces apart
proc ::ossizer::cli::columns {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach cell $row {
            set width [string length $cell]
            if {$index >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright "  [join $cells {  }]"]
    }
    join $lines \n
}

proc ::ossizer::cli::usage {} {
    variable commands
    return "usage: ossizer [join [dict keys $commands] |] ?--option value ...?, or ossizer help"
}

# ossizer help ?subcommand?
proc ::ossizer::cli::help {args} {
    variable commands
    set args [lmap word $args {expr {$word in {--help -h} ? [continue] : $word}}]
    if {[llength $args] > 1} {
        error "help takes one subcommand at most, got [llength $args]"
    }

    # List the subcommands
    if {[llength $args] == 0} {
        set rows {}
        dict for {command entry} $commands {
            lappend rows [list $command [dict get $entry summary]]
        }
        lappend rows [list help "this list, or with a subcommand its options"]
        set lines [list [usage] "" "Subcommands:" [columns $rows] ""]
        lappend lines "ossizer SUBCOMMAND --help lists the options of one subcommand."
        return [join $lines \n]
    }

    # List the arguments and options of one subcommand
    set command [lindex $args 0]
    set table [options_of $command]
    set arguments [arguments_of $command]
    set words [lmap entry $arguments {string toupper [lindex $entry 0]}]
    set lines [list "usage: ossizer [join [concat $command $words] { }] ?--option value ...?" ""]
    lappend lines "$command: [dict get $commands $command summary]" ""
    if {[llength $arguments] > 0} {
        set rows [lmap entry $arguments {list [string toupper [lindex $entry 0]] [lindex $entry 1]}]
        lappend lines "Arguments:" [columns $rows] ""
    }
    set rows [list {option unit default "accepted form" meaning}]
    foreach entry $table {
        lassign $entry name kind default unit meaning absent
        if {$default eq ""} {
            set shown $absent
        } elseif {$kind in {positives numbers}} {
            set shown [join $default ,]
        } else {
            set shown $default
        }
        lappend rows [list --$name $unit $shown [form $kind] $meaning]
    }
    lappend lines "Options:" [columns $rows]
    if {[dict exists $commands $command errors]} {
        lappend lines "" "Errors (--eps_s to --eps_gFB) are those of (8) and must not be negative."
    }
    lappend lines "" "--help or -h anywhere after the subcommand prints this text and runs nothing."
    join $lines \n
}

# Run a subcommand, or print its help when --help or -h is among its words
proc ::ossizer::cli::run {command args} {
    if {"--help" in $args || "-h" in $args} {
        return [help $command]
    }
    $command {*}$args
}

proc ::ossizer::cli::error_set {options} {
    set errors {}
    foreach name $::ossizer::error_names {
        dict set errors $name [dict get $options $name]
    }
    ::ossizer::check_errors $errors
    return $errors
}

# The specification, and the conditions of its row dr_eq7
proc ::ossizer::cli::specification {options} {
    if {[dict exists $options spec]} {
        set path [dict get $options spec]
    } else {
        set path [file join $::ossizer::root signoff si_bpdsm.limits.toml]
    }
    set spec [::ossizer::spec::read $path]
    set row [::ossizer::spec::row $spec dr_eq7]
    set values [dict create path $path spec $spec \
        dr [::ossizer::spec::number $row min] \
        fs [::ossizer::spec::number $row at fs] \
        bw [::ossizer::spec::number $row at bw]]
    foreach name {dr fs bw} {
        if {[dict get $values $name] <= 0} {
            error "the specification row dr_eq7 of $path has a $name of [dict get $values $name], which must be positive"
        }
    }
    return $values
}

# Fill fs and bw (and dr) from the specification where not given
proc ::ossizer::cli::conditions {options names} {
    set missing 0
    foreach name $names {
        if {![dict exists $options $name]} {
            set missing 1
        }
    }
    if {$missing || [dict exists $options spec]} {
        set from [specification $options]
        foreach name $names {
            if {![dict exists $options $name]} {
                dict set options $name [dict get $from $name]
            }
        }
        dict set options source [string map [list $::ossizer::root/ ""] [dict get $from path]]
        dict set options specification [dict get $from spec]
    }
    return $options
}

# Numbers for the tables
proc ::ossizer::cli::percent {value} {
    format "%.3f %%" [expr {100.0 * $value}]
}

proc ::ossizer::cli::hertz {value} {
    foreach {scale unit} {1e6 MHz 1e3 kHz 1 Hz} {
        if {abs($value) >= $scale} {
            return "[format %.6g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %g $value] Hz"
}

proc ::ossizer::cli::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[join [lmap column $header {string repeat - [expr {[string length $column] + 2}]}] |]|"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

# ossizer budget
proc ::ossizer::cli::budget {args} {
    variable paper
    set options [parse budget $args]
    set options [conditions $options {dr fs bw}]
    set fs_max [expr {[dict exists $options fs-max] ? [dict get $options fs-max] : [dict get $options fs]}]
    set result [::ossizer::budget [dict get $options dr] [dict get $options fs] $fs_max \
        [dict get $options bw] [dict get $options margin]]

    # Limits of the memory-cell rows, where a specification was read
    set limits {}
    if {[dict exists $options specification]} {
        foreach name {eps_s eps_g eps_q} {
            set row [::ossizer::spec::row [dict get $options specification] $name]
            set limit [::ossizer::spec::number $row max]
            if {![dict exists $row unit] || [dict get $row unit] ne "%"} {
                error "the specification row $name of [dict get $options source] is not in %"
            }
            dict set limits $name [expr {$limit / 100.0}]
        }
    }

    set errors [dict get $result errors]
    set rows {}
    foreach name $::ossizer::error_names {
        set value [dict get $errors $name]
        set row [list $name [percent $value] [percent [dict get $paper $name]] \
            [format "%+.1f %%" [expr {100.0 * ($value / [dict get $paper $name] - 1.0)}]]]
        if {[dict size $limits] > 0} {
            lappend row [expr {[dict exists $limits $name] ? [percent [dict get $limits $name]] : ""}]
        }
        lappend rows $row
    }
    set header {error budget paper "budget/paper - 1"}
    if {[dict size $limits] > 0} {
        lappend header "spec limit"
    }

    set worst [dict get $result worst]
    set M [expr {[dict get $options fs] / (2.0 * [dict get $options bw])}]
    set lines [list "Error budget from (7) and (8)"]
    lappend lines "DR target [format %g [dict get $options dr]] dB with a margin of [format %g [dict get $options margin]] dB, so (7) must give [format %g [dict get $result goal]] dB"
    if {$fs_max != [dict get $options fs]} {
        lappend lines "fs [hertz [dict get $options fs]] to [hertz $fs_max], BW [hertz [dict get $options bw]], M = [format %g $M] at the lowest fs"
    } else {
        lappend lines "fs [hertz [dict get $options fs]], BW [hertz [dict get $options bw]], M = [format %g $M]"
    }
    if {[dict exists $options source]} {
        lappend lines "conditions read from [dict get $options source]"
    }
    lappend lines "" [table $header $rows] ""
    lappend lines "xi1 = [format %.5f [dict get $result xi1]], xi2 = [format %.5f [dict get $result xi2]]"
    lappend lines "(7) at the budget: [format %.2f [dict get $worst dr_db]] dB, least at fs = [hertz [dict get $worst fs]]"

    # DR with the memory-cell limits of the specification in place of their budget
    if {[dict size $limits] > 0} {
        set mixed [dict merge $errors $limits]
        set point [::ossizer::dr_worst $mixed [list [dict get $options fs] $fs_max] [dict get $options bw]]
        lappend lines "(7) with the spec limits of eps_s, eps_g and eps_q and the budget for the rest: [format %.2f [dict get $point dr_db]] dB"
    }
    join $lines \n
}

# ossizer dr
proc ::ossizer::cli::dr {args} {
    set options [conditions [parse dr $args] {fs bw}]
    set errors [error_set $options]
    set rows {}
    foreach fs [dict get $options fs] {
        set point [::ossizer::dr_eq7 $errors $fs [dict get $options bw]]
        lappend rows [list [hertz $fs] [format %g [dict get $point M]] \
            [format %.5f [expr {[dict get $point xi1] + 0.0}]] [format %.5f [expr {[dict get $point xi2] + 0.0}]] \
            [format "%.2f dB" [dict get $point ideal_db]] [format "%.2f dB" [dict get $point dr_db]]]
    }
    set worst [::ossizer::dr_worst $errors [dict get $options fs] [dict get $options bw]]
    set lines [list "DR from (7) with xi1 and xi2 from (8), BW [hertz [dict get $options bw]]" ""]
    lappend lines [table {fs M xi1 xi2 "(5), no errors" "(7)"} $rows] ""
    lappend lines "least DR from (7): [format %.2f [dict get $worst dr_db]] dB at fs = [hertz [dict get $worst fs]]"
    join $lines \n
}

# ossizer epsg
proc ::ossizer::cli::epsg {args} {
    set options [parse epsg $args]
    foreach name {r-in r-out} {
        if {![dict exists $options $name]} {
            error "epsg needs --$name (ohm)"
        }
    }
    set value [::ossizer::eps_g_table [dict get $options r-in] [dict get $options r-out]]
    return "eps_g = 2 r_in/r_out = [format %.1f [expr {$value * 1e6}]] ppm ([format %.4f [expr {$value * 100.0}]] %)"
}

# Bit files: '#' lines, then 0 and 1 characters, 64 to a line
proc ::ossizer::cli::read_bits {path} {
    if {![file isfile $path]} {
        error "no bit file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set bits {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^[01]+$} $line]} {
            error "$path line $number holds characters other than 0 and 1"
        }
        foreach bit [split $line ""] {
            lappend bits [expr {$bit eq "1" ? 1.0 : -1.0}]
        }
    }
    if {[llength $bits] == 0} {
        error "$path holds no bits"
    }
    return $bits
}

# Refuse an output path that cannot be written, before any run
proc ::ossizer::cli::check_writable {path} {
    if {$path eq ""} {
        error "cannot write a file of no name"
    }
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a folder"
    }
    set folder [file dirname [file normalize $path]]
    if {![file isdirectory $folder] || ![file writable $folder]} {
        error "cannot write $path: no writable folder [file dirname $path]"
    }
}

# Write a text file whole, or not at all
proc ::ossizer::cli::write_whole {path lines} {
    check_writable $path
    set partial $path.partial
    if {[catch {
        set channel [open $partial w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $partial $path
    } message]} {
        catch {close $channel}
        catch {file delete $partial}
        error "cannot write $path: $message"
    }
}

# Write a bit file whole, or not at all
proc ::ossizer::cli::write_bits {path bits header} {
    set lines [lmap line $header {string cat "# " $line}]
    set row ""
    foreach bit $bits {
        append row [expr {$bit > 0 ? 1 : 0}]
        if {[string length $row] == 64} {
            lappend lines $row
            set row ""
        }
    }
    if {$row ne ""} {
        lappend lines $row
    }
    write_whole $path $lines
}

# Default signal frequency: three bins above fs/4
proc ::ossizer::cli::signal_frequency {options samples} {
    if {[dict exists $options fsig]} {
        return [dict get $options fsig]
    }
    expr {[dict get $options fs] / 4.0 + 3.0 * [dict get $options fs] / $samples}
}

# ossizer loop
proc ::ossizer::cli::loop {args} {
    set options [conditions [parse loop $args] {fs bw}]
    set errors [error_set $options]
    set samples [dict get $options samples]
    if {$samples < 16 || ($samples & ($samples - 1)) != 0} {
        error "--samples must be a power of 2 of 16 or more, got $samples"
    }
    foreach level [dict get $options level] {
        if {$level > 0} {
            error "--level [format %g $level] dBFS lies above full scale"
        }
    }
    set fs [dict get $options fs]
    set bw [dict get $options bw]
    set fsig [signal_frequency $options $samples]
    set runs [dict get $options runs]
    set seed [dict get $options seed]
    set window [dict get $options window]
    set beta [dict get $options beta]
    set M [::ossizer::ratio $fs $bw]
    ::ossizer::dft::check_band $samples $fs $bw $fsig $window $beta
    if {[dict exists $options bits]} {
        check_writable [dict get $options bits]
    }
    set levels [stability_grid $options]

    set summary {}
    set peak_columns {}
    set kept_bits {}
    foreach level [dict get $options level] {
        set signal 0.0
        set noise 0.0
        foreach cell $::ossizer::loop::cells {
            set peak($cell) 0.0
            set step($cell) 0.0
        }
        for {set run 0} {$run < $runs} {incr run} {
            puts stderr "loop: [format %g $level] dBFS, run [expr {$run + 1}] of $runs"
            set input [::ossizer::loop::sine $samples $level $fsig $fs [expr {$seed + $run}]]
            set result [::ossizer::loop::run $errors $input -a1 [dict get $options a1] \
                -k2 [dict get $options k2] -progress 1]
            set bits [dict get $result bits]
            if {$kept_bits eq ""} {
                set kept_bits $bits
            }
            set figures [::ossizer::dft::inband $bits $fs $bw $fsig $window $beta]
            set signal [expr {$signal + [dict get $figures signal] / $runs}]
            set noise [expr {$noise + [dict get $figures noise] / $runs}]
            foreach {cell value} [dict get $result peaks] {
                set peak($cell) [expr {max($peak($cell), $value)}]
            }
            foreach {cell value} [dict get $result steps] {
                set step($cell) [expr {max($step($cell), $value)}]
            }
        }
        lappend summary [list "[format %g $level] dBFS" \
            [format "%.2f dBFS" [expr {10.0 * log10($signal / 0.5)}]] \
            [format "%.2f dBFS" [expr {10.0 * log10($noise / 0.5)}]] \
            [format "%.2f dB" [expr {10.0 * log10($signal / $noise)}]] \
            [format "%.2f dB" [expr {10.0 * log10(0.5 / $noise)}]]]
        set column {}
        foreach cell $::ossizer::loop::cells {
            lappend column [format %.2f $peak($cell)] [format %.2f $step($cell)]
        }
        lappend peak_columns $column
    }

    set named [lmap name $::ossizer::error_names {
        expr {[dict get $errors $name] != 0 ? "$name [percent [dict get $errors $name]]" : [continue]}
    }]
    set lines [list "Behavioural SI loop, 1-bit quantizer, $samples samples, fs [hertz $fs], BW [hertz $bw], M = [format %g $M]"]
    lappend lines "errors: [expr {[llength $named] ? [join $named {, }] : {none}}]"
    if {[dict get $options a1] != 1 || [dict get $options k2] != 1} {
        lappend lines "scaled: a1 = [dict get $options a1], k2 = [dict get $options k2]"
    }
    lappend lines "input: sine at fs/4 + [format %.1f [expr {$fsig - $fs / 4.0}]] Hz, $runs run(s) with seeds $seed to [expr {$seed + $runs - 1}], powers averaged over the runs"
    set lobe [::ossizer::dft::lobe $window $beta]
    lappend lines "window: $window[expr {$window eq {kaiser} ? " (beta $beta)" : {}}], the bins within $lobe of the tone left out of the in-band noise"
    lappend lines "in-band noise is the quantization noise shaped by the SI errors; the loop carries no thermal noise"
    lappend lines "" [table {input signal "in-band noise" SNR DR} $summary] ""
    lappend lines "Peak held current and largest step between samples of each cell, in I_ref"
    set header {cell}
    foreach level [dict get $options level] {
        lappend header "peak at [format %g $level] dBFS" "step at [format %g $level] dBFS"
    }
    lappend header "greatest peak" "greatest step"
    set rows {}
    set index 0
    foreach cell $::ossizer::loop::cells {
        set row [list $cell]
        set greatest_peak 0.0
        set greatest_step 0.0
        foreach column $peak_columns {
            lassign [lrange $column [expr {2 * $index}] [expr {2 * $index + 1}]] level_peak level_step
            lappend row $level_peak $level_step
            set greatest_peak [expr {max($greatest_peak, $level_peak)}]
            set greatest_step [expr {max($greatest_step, $level_step)}]
        }
        lappend row [format %.2f $greatest_peak] [format %.2f $greatest_step]
        lappend rows $row
        incr index
    }
    lappend lines "" [table $header $rows]

    # Largest stable input
    if {[dict get $options stable] eq "yes"} {
        set growth [dict get $options growth]
        set bound [dict get $options bound]
        set seeds [dict get $options seeds]
        set search [::ossizer::scale::search $errors $levels $samples $seeds $fsig $fs $growth $bound \
            -a1 [dict get $options a1] -k2 [dict get $options k2] -label "loop: stability"]
        lappend lines "" {*}[stability_lines $search $levels $seeds $growth $bound]
    }

    # Bits of the first run, written once every figure is in hand
    if {[dict exists $options bits]} {
        write_bits [dict get $options bits] $kept_bits [list \
            "bits of bin/ossizer loop, first run of the first level, written by" \
            "bin/ossizer loop $args" \
            "fs = $fs, fsig = $fsig, level = [format %g [lindex [dict get $options level] 0]] dBFS, seed = $seed"]
    }
    join $lines \n
}

# Check the stability options before any run, and return the grid
proc ::ossizer::cli::stability_grid {options} {
    if {[dict get $options growth] < 1} {
        error "--growth must be 1 or more, got [dict get $options growth]"
    }
    if {[catch {::ossizer::scale::grid [dict get $options grid-low] [dict get $options grid-step]} levels]} {
        error "--grid-low and --grid-step: $levels"
    }
    return $levels
}

# Lines that report a stability search
proc ::ossizer::cli::stability_lines {search levels seeds growth bound} {
    set stable [dict get $search stable]
    set failure [dict get $search failure]
    set lines [list "largest stable input: [expr {$stable eq {} ? {none on the grid} : "[format %g $stable] dBFS"}]"]
    lappend lines [::ossizer::scale::criterion $levels $seeds $growth $bound]
    if {$failure eq ""} {
        lappend lines "every level of the grid is stable"
    } else {
        lappend lines "first unstable level: [::ossizer::scale::failure $failure $growth $bound]"
    }
    return $lines
}

# ossizer scale
proc ::ossizer::cli::scale {args} {
    set options [conditions [parse scale $args] {fs}]
    set samples [dict get $options samples]
    if {$samples < 16 || ($samples & ($samples - 1)) != 0} {
        error "--samples must be a power of 2 of 16 or more, got $samples"
    }
    set held [dict get $options held]
    if {$held > 1} {
        error "--held must lie in (0, 1], got $held"
    }
    if {[dict get $options rated] > 0} {
        error "--rated [format %g [dict get $options rated]] dBFS lies above full scale"
    }
    set levels [stability_grid $options]
    if {[dict exists $options out]} {
        check_writable [dict get $options out]
    }
    set fs [dict get $options fs]
    dict set options fsig [signal_frequency $options $samples]
    set result [::ossizer::scale::study $options]

    set j [dict get $options j]
    set seeds [dict get $options seeds]
    set growth [dict get $options growth]
    set bound [dict get $options bound]
    set iref [dict get $result iref]
    set a1 [dict get $result a1]
    set k2 [dict get $result k2]
    set rated [dict get $result rated]
    set limit [expr {$held * $j}]
    set uA {value {format %.2f [expr {$value * 1e6}]}}

    # Stability and the rated input
    set lines [list [format "Signal scale of the loop at J = %s uA, every cell held within %g J (%s uA)" \
        [apply $uA $j] $held [apply $uA $limit]]]
    lappend lines "input: sine at fs/4 + [format %.1f [expr {[dict get $options fsig] - $fs / 4.0}]] Hz, $samples samples, worst of seeds 1 to $seeds, no SI errors"
    lappend lines "" {*}[stability_lines [dict create stable [dict get $result stable] failure [dict get $result failure]] \
        $levels $seeds $growth $bound]
    lappend lines "rated input: [format %g $rated] dBFS, the lower of [format %g [dict get $options rated]] dBFS and the largest stable input"

    # Balance of A1 and the second resonator against B1
    set rows {}
    set plain [dict get $result plain_balance]
    foreach {group name} {A1 A1 B1 B1 R2 "second resonator"} {
        lassign [dict get $plain $group] before cell kind
        lassign [dict get $result $group] after scaled_cell scaled_kind
        lappend rows [list $name [format "%.2f (%s %s)" $before $cell $kind] [format "%.2f (%s %s)" $after $scaled_cell $scaled_kind]]
    }
    lappend lines "" "Largest of peak and step at the rated input, in I_ref"
    lappend lines [table [list group "a1 = k2 = 1" [format "a1 = %.2f, k2 = %.2f" $a1 $k2]] $rows]
    lappend lines "a1 and k2 are the largest multiples of 0.01 that keep A1 and the second resonator at or below B1, which neither moves"
    if {[dict get $result tries] > 1} {
        lappend lines "the scaled loop needed [dict get $result tries] runs, each lowering a scaling that still passed B1 by 0.01"
    }

    # Cells at the chosen I_ref
    set rows {}
    foreach cell $::ossizer::loop::cells {
        set peak [dict get $result peaks $cell]
        set step [dict get $result steps $cell]
        lappend rows [list $cell [format %.2f $peak] [format %.2f $step] \
            [apply $uA [expr {$peak * $iref}]] [apply $uA [expr {$step * $iref}]] [apply $uA $limit]]
    }
    lappend lines "" "Cells at the rated input, I_ref = [apply $uA $iref] uA"
    lappend lines [table {cell "peak (I_ref)" "step (I_ref)" "peak (uA)" "step (uA)" "held x J (uA)"} $rows]
    set figure [expr {max([dict get $result largest_peak], [dict get $result largest_step])}]
    lappend lines [format "I_ref is held x J over the largest figure, %.4f I_ref, rounded down to 0.01 uA" $figure]

    # Weights that the scaling implies
    set rows [list \
        [list "forward, A1 to B1" [format "1/a1 = %.4f" [expr {1.0 / $a1}]]] \
        [list "feedback, B1 into A1" [format "2 a1 = %.2f" [expr {2.0 * $a1}]]] \
        [list "A_RES, B1 into A2" [format "k2/2 = %.3f" [expr {$k2 / 2.0}]]] \
        [list "feedback, B2 into A2" 2] \
        [list "DAC1 into A1" "a1 I_ref = [apply $uA [expr {$a1 * $iref}]] uA"] \
        [list "DAC2 into A2" "k2 I_ref = [apply $uA [expr {$k2 * $iref}]] uA"]]
    lappend lines "" "Copy and DAC weights" [table {path weight} $rows]
    lappend lines "full scale: 0 dBFS is a sine of amplitude a1 I_ref = [apply $uA [expr {$a1 * $iref}]] uA into A1's node, the DAC1 level, and the rated input has an amplitude of [apply $uA [expr {$a1 * $iref * 10.0 ** ($rated / 20.0)}]] uA"
    lappend lines [format "impulse responses of the scaled linear loop (quantizer gain 2/k2 = %.4g): NTF 1, 0, 2, 0, 1 and STF 0, 0, 1 within %.2g, limit 1e-9" \
        [expr {2.0 / $k2}] [dict get $result deviation]]

    # Scale file, written once every figure is in hand
    if {[dict exists $options out]} {
        set rows [list "# si_bpdsm signal scale" "# generated by bin/ossizer scale $args, do not edit" \
            "# currents in A, levels in dBFS, peaks and steps in I_ref" "#"]
        foreach {name value} [list j [format %.6g $j] held [format %g $held] iref [format %.6g $iref] \
            a1 [format %.2f $a1] k2 [format %.2f $k2] rated_dbfs [format %g $rated] \
            stable_dbfs [format %g [dict get $result stable]] \
            largest_peak [format %.6f [dict get $result largest_peak]] \
            largest_step [format %.6f [dict get $result largest_step]]] {
            lappend rows [format "%-14s %s" $name $value]
        }
        foreach cell $::ossizer::loop::cells {
            lappend rows [format "%-14s %.6f" peak_$cell [dict get $result peaks $cell]]
            lappend rows [format "%-14s %.6f" step_$cell [dict get $result steps $cell]]
        }
        write_whole [dict get $options out] $rows
    }
    join $lines \n
}

# ossizer ntf
proc ::ossizer::cli::ntf {args} {
    set options [conditions [parse ntf $args] {fs bw}]
    set errors [error_set $options]
    set fs [dict get $options fs]
    set gain [expr {2.0 / [dict get $options k2]}]
    set scaling [list -a1 [dict get $options a1] -k2 [dict get $options k2] -gain $gain]
    set length [dict get $options length]

    set lines [list "Linear loop, quantizer gain [format %g $gain], a1 = [dict get $options a1], k2 = [dict get $options k2]"]
    foreach kind {ntf stf} {
        set h [::ossizer::loop::impulse $errors $kind [expr {max($length, 5)}] {*}$scaling]
        lappend lines "[string toupper $kind] impulse response: [lmap value [lrange $h 0 [expr {$length - 1}]] {format %.6g $value}]"
    }

    # Zeros against the first-order prediction of (8)
    set two_pi [expr {2.0 * acos(-1)}]
    lassign [::ossizer::loop::predicted_zero $errors] pr pi
    set shift_p [expr {hypot($pr, $pi - 1.0)}]
    set rows {}
    set index 0
    foreach zero [::ossizer::loop::zeros $errors {*}$scaling] {
        lassign $zero zr zi
        incr index
        set off [expr {hypot($zr - $pr, $zi - $pi)}]
        set relative [expr {$shift_p > 0 ? [format "%.2f %%" [expr {100.0 * $off / $shift_p}]] : "n/a (no errors)"}]
        lappend rows [list $index [format %.6f [expr {hypot($zr, $zi)}]] \
            [hertz [expr {atan2($zi, $zr) / $two_pi * $fs}]] \
            [format %.6f [expr {hypot($pr, $pi)}]] [hertz [expr {atan2($pi, $pr) / $two_pi * $fs}]] $relative]
    }
    lassign [::ossizer::xi $errors] xi1 xi2
    lappend lines "" "NTF zeros near fs/4 (their conjugates are not listed); (8) gives xi1 = [format %.5f [expr {$xi1 + 0.0}]], xi2 = [format %.5f [expr {$xi2 + 0.0}]]" ""
    lappend lines [table {zero radius frequency "radius from (8)" "frequency from (8)" "off (8)"} $rows]

    # In-band NTF power against the denominator of (7)
    set M [::ossizer::ratio $fs [dict get $options bw]]
    set simulated [::ossizer::loop::band_power $errors $M {*}$scaling]
    lappend lines "" "in-band NTF power over that of (1 + z^-2)^2 at M = [format %g $M]: [format %.2f [expr {10.0 * log10($simulated)}]] dB, (7) gives [format %.2f [expr {10.0 * log10([::ossizer::degradation $xi1 $xi2 $M])}]] dB"
    join $lines \n
}

# ossizer inband
proc ::ossizer::cli::inband {args} {
    set options [parse inband $args]
    set options [conditions $options {fs bw}]
    set bits [read_bits [dict get $options file]]
    set fsig [signal_frequency $options [llength $bits]]
    set figures [::ossizer::dft::inband $bits [dict get $options fs] [dict get $options bw] \
        $fsig [dict get $options window] [dict get $options beta]]
    set lines {}
    foreach name {samples window beta band_bins signal_bins signal_dbfs noise_dbfs snr_db dr_db} {
        set value [dict get $figures $name]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.4f $value]
        }
        lappend lines "$name = $value"
    }
    lappend lines "fsig = [format %.6f $fsig]"
    join $lines \n
}

# ossizer size memcell
proc ::ossizer::cli::size {args} {
    set options [parse size $args]
    if {[dict get $options cell] ne "memcell"} {
        error "size knows the cell memcell, not '[dict get $options cell]'"
    }
    foreach {name default} {spec build/spec.json scale xschem/si_bpdsm.scale fixed xschem/si_memcell.fixed
            copies xschem/si_memcell.copies resonator xschem/si_resonator.params
            out xschem/si_memcell.params work build/size bias build/xschem/si_bias.spice} {
        if {![dict exists $options $name]} {
            dict set options $name [file join $::ossizer::root $default]
        }
    }
    set extracted [expr {[dict exists $options extracted] ? [dict get $options extracted] : ""}]
    set report [::ossizer::size::memcell [dict get $options spec] [dict get $options scale] \
        [dict get $options fixed] [dict get $options copies] [dict get $options resonator] \
        [dict get $options out] [dict get $options work] [dict get $options bias] $extracted]
    set text [::ossizer::size::report $report [dict get $options out]]

    # Print the sizing of a refused modulator too, then refuse it
    if {[dict get $report refusal] ne {}} {
        puts $text
        flush stdout
        error [dict get $report refusal]
    }
    return $text
}
