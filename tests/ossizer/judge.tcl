# Acceptance limits of use case 1

namespace eval ::judge {
    namespace path ::ossizer
    variable dr_limit_db 3.0
    variable zero_limit 0.05
    variable band_limit_db 1.5
}

# Loop DR against (7): pass when they differ by no more than 3 dB
proc ::judge::dr {loop_db eq7_db} {
    variable dr_limit_db
    foreach value [list $loop_db $eq7_db] {
        if {![is_number $value]} {
            error "a DR that is not a number: '$value'"
        }
    }
    expr {abs($loop_db - $eq7_db) <= $dr_limit_db}
}

# A simulated NTF zero against the prediction of (8): pass when the two
# displacements from j differ by no more than 5 % of the predicted one
proc ::judge::zero {simulated predicted} {
    variable zero_limit
    foreach value [concat $simulated $predicted] {
        if {![is_number $value]} {
            error "a zero that is not a number: '$value'"
        }
    }
    if {[llength $simulated] != 2 || [llength $predicted] != 2} {
        error "a zero is a pair of real and imaginary parts"
    }
    lassign $simulated sr si
    lassign $predicted pr pi
    set shift [expr {hypot($pr, $pi - 1.0)}]
    if {$shift == 0.0} {
        error "the prediction puts the zero on j, so no relative difference exists"
    }
    expr {hypot($sr - $pr, $si - $pi) <= $zero_limit * $shift}
}

# Relative difference of a zero, for the report
proc ::judge::zero_off {simulated predicted} {
    lassign $simulated sr si
    lassign $predicted pr pi
    expr {hypot($sr - $pr, $si - $pi) / hypot($pr, $pi - 1.0)}
}

# Denominator of (7) against the in-band power of the linear NTF: pass when
# they differ by no more than 1.5 dB, since (7) is first order in the errors
proc ::judge::band {simulated_db eq7_db} {
    variable band_limit_db
    foreach value [list $simulated_db $eq7_db] {
        if {![is_number $value]} {
            error "an in-band power that is not a number: '$value'"
        }
    }
    expr {abs($simulated_db - $eq7_db) <= $band_limit_db}
}
