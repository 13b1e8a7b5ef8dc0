# si_bias bench figures

namespace eval ::bias_figures {
    variable outputs {ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibn7 ibn8 ibnd ibnq ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibp7 ibp8 ibpd ibpq}
    variable nominal 5e-6
    variable cycles 48
    variable tail 500e-9
}

# Vector of each measured current: an output's 0 V source, and the cell's own supply
#   Every source sits with its plus node on the side that the current leaves, so
#   an output reads positive; the supply source reads negative while it delivers.
proc ::bias_figures::probes {} {
    variable outputs
    set probes [dict create]
    foreach name $outputs {
        dict set probes $name "i(v$name)"
    }
    dict set probes idd i(vddb)
    return $probes
}

# Extra lines of the EN-step run: one sample a cycle from t = 0, EN's edge, BIASOK's last rise
#   EN rises within cycle 0, so cycle 0 is sampled with EN low and dropped.
proc ::bias_figures::enable_lines {fs gap vdd} {
    variable cycles
    set half [format %.6g [expr {0.5 * $vdd}]]
    set lines [list [::integrator_figures::sample_lines [probes] $fs $gap [expr {$cycles + 1}]]]
    lappend lines ".meas tran en_rise when v(en)=$half rise=1"
    lappend lines ".meas tran biasok_last when v(biasok)=$half rise=last"
    join $lines \n
}

# Extra lines of the ramp run: each output over the last 500 ns, and BIASOK at the end
proc ::bias_figures::ramp_lines {} {
    variable outputs
    variable tail
    set lines {}
    foreach name $outputs {
        lappend lines ".meas tran ${name}_end avg i(v$name) from=\{tstop-[format %g $tail]\} to=\{tstop\}"
    }
    lappend lines ".meas tran biasok_end find v(biasok) at=\{tstop-1n\}"
    join $lines \n
}

# Control block that runs the transient and counts the rises of BIASOK through VDD/2
#   It ends with quit, because ngspice -b would run the transient a second time after it.
proc ::bias_figures::control_lines {vdd} {
    set half [format %.6g [expr {0.5 * $vdd}]]
    join [list .control "set num_threads=1" run \
        "let above = v(biasok) gt $half" \
        "let count = length(above)" \
        "let step = above\[1,count-1\] - above\[0,count-2\]" \
        "let biasok_rises = mean(step gt 0) * (count - 1)" \
        "print biasok_rises" rusage quit .endc] \n
}

# Measure names that the EN-step run must print
proc ::bias_figures::enable_names {} {
    variable cycles
    set names {idd_pd en_rise biasok_last biasok_rises}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        foreach name [dict keys [probes]] {
            lappend names ${name}_$cycle
        }
    }
    return $names
}

# Measure names that the ramp run must print
proc ::bias_figures::ramp_names {} {
    variable outputs
    set names {biasok_end biasok_rises}
    foreach name $outputs {
        lappend names ${name}_end
    }
    return $names
}

# Samples of one vector in the cycles after EN, cycle 0 of the run left out
proc ::bias_figures::after_enable {measured name} {
    variable cycles
    lrange [::integrator_figures::series $measured $name [expr {$cycles + 1}]] 1 end
}

# Output and name of the least and of the greatest value; the first listed wins a tie
proc ::bias_figures::extremes {values} {
    if {[dict size $values] == 0} {
        error "no values to compare"
    }
    set least {}
    set greatest {}
    dict for {name value} $values {
        if {$least eq {} || $value < [dict get $values $least]} {
            set least $name
        }
        if {$greatest eq {} || $value > [dict get $values $greatest]} {
            set greatest $name
        }
    }
    list $least [dict get $values $least] $greatest [dict get $values $greatest]
}

# Relative deviation of each value from a reference, the worst with its sign and name
proc ::bias_figures::deviation {values references} {
    set worst {}
    set result 0.0
    dict for {name value} $values {
        set reference [expr {[llength $references] == 1 ? $references : [dict get $references $name]}]
        if {$reference == 0} {
            error "the reference of $name is 0"
        }
        set relative [expr {($value - $reference) / $reference}]
        if {$worst eq {} || abs($relative) > abs($result)} {
            set worst $name
            set result $relative
        }
    }
    if {$worst eq {}} {
        error "no values to compare"
    }
    list $worst $result
}

# Figures of the EN-step run from its log, as an ordered list of name value pairs
proc ::bias_figures::enable {text fs gap} {
    variable outputs
    variable nominal
    set measured [::memcell_figures::measures $text [enable_names]]

    # Check that EN rose within cycle 0
    set rise [dict get $measured en_rise]
    set first [::integrator_figures::sample_time $fs $gap 0]
    set second [::integrator_figures::sample_time $fs $gap 1]
    if {$rise <= $first || $rise >= $second} {
        error [format "EN rises at %.1f ns, not between the samples at %.1f ns and %.1f ns" \
            [expr {1e9 * $rise}] [expr {1e9 * $first}] [expr {1e9 * $second}]]
    }

    # Final currents and their spread
    set finals [dict create]
    set settles [dict create]
    foreach name $outputs {
        set samples [after_enable $measured $name]
        dict set finals $name [::integrator_figures::final_value $samples]
        dict set settles $name [::integrator_figures::settle_cycle $samples]
    }
    set figures {}
    dict for {name value} $finals {
        lappend figures ${name}_ua [expr {1e6 * $value}]
    }
    foreach side {ibn ibp} {
        lassign [extremes [dict filter $finals key $side*]] least low greatest high
        lappend figures ${side}_min_ua [expr {1e6 * $low}] ${side}_max_ua [expr {1e6 * $high}]
    }
    lassign [deviation $finals $nominal] worst relative
    lappend figures out_dev_pct [expr {100 * abs($relative)}] out_dev_signed_pct [expr {100 * $relative}]

    # Level of the bias, the mean of every output
    set sum 0.0
    dict for {name value} $finals {
        set sum [expr {$sum + $value}]
    }
    set level [expr {$sum / [dict size $finals]}]
    set relative [expr {($level - $nominal) / $nominal}]
    lappend figures level_ua [expr {1e6 * $level}] level_dev_pct [expr {100 * abs($relative)}] \
        level_dev_signed_pct [expr {100 * $relative}]

    # Supply current of the cell, on and in power-down
    set supply [::integrator_figures::final_value [after_enable $measured idd]]
    lappend figures idd_on_ua [expr {-1e6 * $supply}] idd_pd_na [expr {-1e9 * [dict get $measured idd_pd]}]

    # Settling of every output from EN, and the latest
    dict for {name cycle} $settles {
        set time [expr {[::integrator_figures::sample_time $fs $gap [expr {$cycle + 1}]] - $rise}]
        dict set settles $name $time
        lappend figures ${name}_settle_ns [expr {1e9 * $time}]
    }
    lassign [::integrator_figures::latest $settles] last time
    lappend figures settle_ns [expr {1e9 * $time}] settle_last [expr {[lsearch -exact $outputs $last] + 1}]

    # BIASOK from EN
    set rises [dict get $measured biasok_rises]
    if {$rises != round($rises) || $rises < 1} {
        error "BIASOK rose [format %g $rises] times, not a whole number of at least 1"
    }
    lappend figures biasok_ns [expr {1e9 * ([dict get $measured biasok_last] - $rise)}] biasok_rises [expr {round($rises)}]
    return $figures
}

# Figures of the ramp run against the final currents of the EN-step run
proc ::bias_figures::ramp {text finals vdd} {
    variable outputs
    set measured [::memcell_figures::measures $text [ramp_names]]
    set ends [dict create]
    foreach name $outputs {
        if {![dict exists $finals $name]} {
            error "no final current of $name from the EN-step run"
        }
        dict set ends $name [dict get $measured ${name}_end]
    }
    lassign [deviation $ends $finals] worst relative
    set rises [dict get $measured biasok_rises]
    if {$rises != round($rises) || $rises < 0} {
        error "BIASOK rose [format %g $rises] times in the ramp run, not a whole number"
    }
    list ramp_dev_pct [expr {100 * abs($relative)}] ramp_dev_signed_pct [expr {100 * $relative}] \
        ramp_biasok_high [expr {[dict get $measured biasok_end] > 0.5 * $vdd ? 1 : 0}] \
        ramp_biasok_rises [expr {round($rises)}]
}

# Final currents in A from the printed figures of the EN-step run
proc ::bias_figures::finals {figures} {
    variable outputs
    set finals [dict create]
    foreach name $outputs {
        if {![dict exists $figures ${name}_ua]} {
            error "no figure ${name}_ua"
        }
        dict set finals $name [expr {1e-6 * [dict get $figures ${name}_ua]}]
    }
    return $finals
}

# Lines "name = value" in the precision of each unit
proc ::bias_figures::report {figures} {
    set lines {}
    foreach {name value} $figures {
        switch -glob -- $name {
            *_ua {set format %.5f}
            *_pct {set format %.4f}
            *_ns {set format %.1f}
            *_na {set format %.4f}
            default {set format %d}
        }
        lappend lines [format "%s = $format" $name $value]
    }
    join $lines \n
}
