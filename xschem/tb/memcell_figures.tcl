# si_memcell error figures

namespace eval ::memcell_figures {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Lines of a testbench netlist less its title, its own cells and .end
proc ::memcell_figures::bench_lines {text} {
    set kept {}
    set inside 0
    foreach line [lrange [split $text \n] 1 end] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            set inside 1
        }
        if {!$inside && $word ne ".end" && ![string match {\*\**} $line]} {
            lappend kept $line
        }
        if {$word eq ".ends"} {
            set inside 0
        }
    }
    join $kept \n
}

# Read the named measures of an ngspice log; any missing or garbled one is an error
proc ::memcell_figures::measures {text names} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names && ![dict exists $found $name]} {
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no measure $name in the log"
        }
        set value [dict get $found $name]
        if {![regexp $number $value]} {
            error "measure $name is not a number: $value"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# A SPICE number with its scale suffix
proc ::memcell_figures::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale [expr {$suffix eq {} ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$mantissa * $scale}
}

# A parameter of a testbench netlist, as NAME=VALUE on a .param line
proc ::memcell_figures::bench_parameter {text name} {
    if {![regexp -line "^\\.param .*\\m$name=(\\S+)" $text -> value]} {
        error "no parameter $name in the testbench"
    }
    spice_number $value
}

# Relative error of a short window against the settled one
proc ::memcell_figures::settle_error {zero short long} {
    set step [expr {$long - $zero}]
    if {abs($step) < 1e-9} {
        error "the settled step is [format %.3g $step] A, so the cell stored no step"
    }
    expr {($short - $long) / $step}
}

# The value of largest magnitude, with its sign
proc ::memcell_figures::worst {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Measures of one level of the settling bench; the first level's carry no suffix
proc ::memcell_figures::settle_names {level} {
    if {![string is integer -strict $level] || $level < 1} {
        error "not a level of the settling bench: $level"
    }
    set suffix [expr {$level == 1 ? {} : "_$level"}]
    set names {}
    foreach name {zero_plus plus_short plus_long zero_minus minus_short minus_long} {
        lappend names $name$suffix
    }
    return $names
}

# Drop the measures of the settling bench's levels above the last one run
proc ::memcell_figures::levels_only {text levels} {
    if {![string is integer -strict $levels] || $levels < 1} {
        error "not a count of levels: $levels"
    }
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.meas\w*\s+\w+\s+\w+_(\d+)\s} $line -> level] && $level > $levels} {
            continue
        }
        lappend kept $line
    }
    join $kept \n
}

# eps_s from the settling bench: worst of the positive and negative step
proc ::memcell_figures::eps_s {measured {level 1}} {
    foreach name {zero_plus plus_short plus_long zero_minus minus_short minus_long} measure [settle_names $level] {
        if {![dict exists $measured $measure]} {
            error "no measure $measure"
        }
        set $name [dict get $measured $measure]
    }
    set plus [settle_error $zero_plus $plus_short $plus_long]
    set minus [settle_error $zero_minus $minus_short $minus_long]
    worst [list $plus $minus]
}

# Change of the held current over one half of the input range
proc ::memcell_figures::slope {low high span} {
    if {abs($span) < 1e-9} {
        error "the input span is [format %.3g $span] A"
    }
    expr {($high - $low) / $span}
}

# eps_q and eps_g from the transfer bench
#   The cell under test takes x into its input while sampling, so it then
#   draws x from its output. The current out of it is therefore -x when ideal.
proc ::memcell_figures::transfer {measured step} {
    foreach name {clamp_zero clamp_plus clamp_minus copy_zero copy_plus copy_minus} {
        set $name [dict get $measured $name]
    }
    set span [expr {-2.0 * $step}]

    # Charge injection: the held current into an ideal clamp at the sampling voltage
    set q_plus [expr {[slope $clamp_zero $clamp_plus $span] - 1}]
    set q_minus [expr {[slope $clamp_minus $clamp_zero $span] - 1}]

    # Conductance: the same held current into a sampling copy
    set clamp_up [expr {$clamp_plus - $clamp_zero}]
    set clamp_down [expr {$clamp_zero - $clamp_minus}]
    set g_plus [expr {[slope $copy_zero $copy_plus $clamp_up] - 1}]
    set g_minus [expr {[slope $copy_minus $copy_zero $clamp_down] - 1}]
    dict create eps_q [worst [list $q_plus $q_minus]] eps_g [worst [list $g_plus $g_minus]]
}

# Bias currents that moved between the first read and the last by more than limit
#   Each output NAME has the measures bias_NAME_first and bias_NAME_last; both must be positive.
proc ::memcell_figures::bias_moved {measured outputs limit} {
    set moved {}
    foreach output $outputs {
        foreach when {first last} {
            set name bias_${output}_$when
            if {![dict exists $measured $name]} {
                error "no measure $name"
            }
            set $when [dict get $measured $name]
            if {[set $when] <= 0} {
                error "si_bias gave [format %.4g [set $when]] A at $name"
            }
        }
        set change [expr {($first - $last) / $last}]
        if {abs($change) > $limit} {
            lappend moved $output $change
        }
    }
    return $moved
}

# Lines "name = value" in percent, magnitude and sign
proc ::memcell_figures::report {name fraction} {
    set percent [expr {100.0 * $fraction}]
    return [format "%s = %.5f\n%s_signed = %.5f" $name [expr {abs($percent)}] $name $percent]
}

# Ratio of a figure to its hand value, refused outside low to high
proc ::memcell_figures::agrees {figure hand low high} {
    if {$hand == 0} {
        error "the hand value is zero"
    }
    set ratio [expr {double($figure) / $hand}]
    if {$ratio < $low || $ratio > $high} {
        error "ratio [format %.3f $ratio] is outside $low to $high"
    }
    return $ratio
}
