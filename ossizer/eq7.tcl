# Equations (5), (7) and (8), Table I and the error budget

namespace eval ::ossizer {}

# A finite decimal number
#
# Tcl takes nan, inf, 0x10 and 0b1 for numbers and reads 010 as octal, so a
# number must be written in decimal, and an integer must not start with 0.
proc ::ossizer::is_number {value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return 0
    }
    if {[regexp {^[+-]?0[0-9]+$} $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# A decimal number from the command line, leading zeros and all
proc ::ossizer::decimal {text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return ""
    }
    set value [scan $text %g]
    if {![is_number $value]} {
        return ""
    }
    return $value
}

# Check an error set: every kind present, a number, not negative
proc ::ossizer::check_errors {errors} {
    variable error_names
    foreach name $error_names {
        if {![dict exists $errors $name]} {
            error "the error set has no $name"
        }
        set value [dict get $errors $name]
        if {![is_number $value]} {
            error "$name is not a number: '$value'"
        }
        if {$value < 0} {
            error "$name is negative ([format %g $value]), but (7) takes the magnitude of each error; give |$name| and compare the signed value apart"
        }
    }
}

# An error set with every error zero, changed by NAME VALUE pairs
proc ::ossizer::errors {args} {
    variable error_names
    set errors {}
    foreach name $error_names {
        dict set errors $name 0.0
    }
    foreach {name value} $args {
        if {$name ni $error_names} {
            error "unknown error $name"
        }
        dict set errors $name $value
    }
    return $errors
}

# Equation (8)
proc ::ossizer::xi {errors} {
    check_errors $errors
    foreach name $::ossizer::error_names {
        set $name [dict get $errors $name]
    }
    set xi1 [expr {-(2 * $eps_F + 2 * $eps_FB + 4 * $eps_s + $eps_gF + $eps_gFB)}]
    set xi2 [expr {4 * $eps_s + 4 * $eps_g + 4 * $eps_q + $eps_gF + $eps_gFB}]
    return [list $xi1 $xi2]
}

# Oversampling ratio, checked
proc ::ossizer::ratio {fs bw} {
    foreach {name value} [list fs $fs bw $bw] {
        if {![is_number $value]} {
            error "$name is not a number: '$value'"
        }
        if {$value <= 0} {
            error "$name must be positive, got $value"
        }
    }
    set M [expr {double($fs) / (2.0 * $bw)}]
    if {$M < 2} {
        error "the band of $bw Hz leaves an oversampling ratio of [format %.3g $M] at fs = $fs Hz; (7) needs M of 2 or more"
    }
    return $M
}

# Ideal DR of equation (5), as a power ratio
proc ::ossizer::dr_ideal {M} {
    set pi [expr {acos(-1)}]
    return [expr {15.0 * $M ** 5 / (2.0 * $pi ** 4)}]
}

# Denominator of equation (7)
proc ::ossizer::degradation {xi1 xi2 M} {
    set pi [expr {acos(-1)}]
    set a [expr {($M / $pi) ** 2}]
    set s [expr {$xi1 ** 2 + $xi2 ** 2}]
    return [expr {1.0 + 10.0 / 3.0 * (3.0 * $xi1 ** 2 + $xi2 ** 2) * $a + 5.0 * $s ** 2 * $a ** 2}]
}

# DR from equation (7) at one fs: M, xi1, xi2, ideal and degraded DR in dB
proc ::ossizer::dr_eq7 {errors fs bw} {
    set M [ratio $fs $bw]
    lassign [xi $errors] xi1 xi2
    set ideal [dr_ideal $M]
    set denominator [degradation $xi1 $xi2 $M]
    return [dict create fs $fs M $M xi1 $xi1 xi2 $xi2 \
        ideal_db [expr {10.0 * log10($ideal)}] \
        dr_db [expr {10.0 * log10($ideal / $denominator)}]]
}

# Least DR of (7) over a list of fs
proc ::ossizer::dr_worst {errors fs_list bw} {
    set worst {}
    foreach fs $fs_list {
        set point [dr_eq7 $errors $fs $bw]
        if {$worst eq "" || [dict get $point dr_db] < [dict get $worst dr_db]} {
            set worst $point
        }
    }
    return $worst
}

# Table I: conductance error of a cell-to-cell transfer, 2 g_o/g_in
proc ::ossizer::eps_g_table {r_in r_out} {
    foreach {name value} [list "input resistance" $r_in "output resistance" $r_out] {
        if {![is_number $value]} {
            error "the $name is not a number: '$value'"
        }
        if {$value <= 0} {
            error "the $name must be positive, got $value"
        }
    }
    return [expr {2.0 * $r_in / $r_out}]
}

# Errors from the budgets X1 of |xi1| and X2 of xi2, shared term by term
proc ::ossizer::share {x1 x2} {
    set common [expr {min($x1, $x2) / 5.0}]
    set eps_s [expr {$common / 4.0}]
    set eps_gF $common
    set eps_F [expr {($x1 - 3.0 * $common) / 4.0}]
    set eps_g [expr {($x2 - 3.0 * $common) / 8.0}]
    return [errors eps_s $eps_s eps_g $eps_g eps_q $eps_g eps_F $eps_F eps_FB $eps_F \
        eps_gF $eps_gF eps_gFB $eps_gF]
}

# Ratio xi2/xi1 at which both add the same part of the degradation of (7)
proc ::ossizer::balance {x1 M} {
    set pi [expr {acos(-1)}]
    set a [expr {($M / $pi) ** 2}]
    set low 1.0
    set high [expr {sqrt(3.0)}]
    for {set step 0} {$step < 100} {incr step} {
        set r [expr {($low + $high) / 2.0}]
        set s [expr {$x1 ** 2 * (1.0 + $r ** 2)}]
        set part1 [expr {10.0 * $a + 5.0 * $s * $a ** 2}]
        set part2 [expr {$r ** 2 * (10.0 / 3.0 * $a + 5.0 * $s * $a ** 2)}]
        if {$part1 > $part2} {
            set low $r
        } else {
            set high $r
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Error budget for a DR target over an fs range
proc ::ossizer::budget {dr fs_min fs_max bw margin} {
    foreach {name value} [list "DR target" $dr "margin" $margin] {
        if {![is_number $value]} {
            error "the $name is not a number: '$value'"
        }
    }
    if {$margin < 0} {
        error "the margin must not be negative, got $margin dB"
    }
    set M_min [ratio $fs_min $bw]
    ratio $fs_max $bw
    if {$fs_max < $fs_min} {
        error "the fs range runs backwards: [format %g $fs_min] Hz to [format %g $fs_max] Hz"
    }
    set goal [expr {$dr + $margin}]
    if {10.0 * log10([dr_ideal $M_min]) <= $goal} {
        error "(5) allows only [format %.1f [expr {10.0 * log10([dr_ideal $M_min])}]] dB at fs = $fs_min Hz, so no error budget reaches $goal dB"
    }
    set limit [expr {[dr_ideal $M_min] / 10.0 ** ($goal / 10.0)}]
    if {[degradation 1.0 [balance 1.0 $M_min] $M_min] <= $limit} {
        error "(7) gives [format %g $goal] dB even with |xi1| of 1, so the target of [format %g $dr] dB sets no useful budget"
    }

    # Scale X1 until (7) reaches the goal at the lowest fs
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 100} {incr step} {
        set x1 [expr {($low + $high) / 2.0}]
        set x2 [expr {[balance $x1 $M_min] * $x1}]
        if {[degradation $x1 $x2 $M_min] > $limit} {
            set high $x1
        } else {
            set low $x1
        }
    }
    set x1 $low
    set x2 [expr {[balance $x1 $M_min] * $x1}]
    set errors [share $x1 $x2]

    # Check the result over the fs range
    set fs_list {}
    set points 33
    for {set i 0} {$i < $points} {incr i} {
        lappend fs_list [expr {$fs_min + ($fs_max - $fs_min) * $i / ($points - 1.0)}]
    }
    set worst [dr_worst $errors $fs_list $bw]
    return [dict create errors $errors xi1 [expr {-$x1}] xi2 $x2 worst $worst \
        dr $dr margin $margin goal $goal fs_min $fs_min fs_max $fs_max bw $bw]
}
