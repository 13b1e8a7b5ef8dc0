# si_memcell integrator figures

namespace eval ::integrator_figures {
    variable model sky130_fd_pr__pfet_01v8
    variable band 0.005
    variable final_cycles {40 47}
}

# Memory transistors of each half of si_memcell, found by their connections
#   A pfet with its gate on gatep or gaten, one terminal on that half's drain
#   and the other on VDD. The sense devices have cmsense instead, so they drop out.
proc ::integrator_figures::memory_devices {text} {
    variable model
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found [dict create p {} n {}]
    set inside 0
    set seen 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "si_memcell"} {
            set inside 1
            set seen 1
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
        }
        if {!$inside || ![string match x* [lindex $words 0]]} {
            continue
        }
        set at [lsearch -exact $words $model]
        if {$at != 5} {
            continue
        }
        lassign [lrange $words 1 4] drain gate source
        foreach half {p n} {
            if {![regexp [format {^gate%s(__\w+)?$} $half] $gate]} {
                continue
            }
            set ends [lsort [list [regsub {__\w+$} $drain {}] [regsub {__\w+$} $source {}]]]
            if {$ends eq [lsort [list drain$half vdd]]} {
                dict lappend found $half [lindex $words 0]
            }
        }
    }

    if {!$seen} {
        error "no .subckt si_memcell in the netlist"
    }
    foreach half {p n} {
        if {[llength [dict get $found $half]] == 0} {
            error "no memory transistor on gate$half in the netlist"
        }
    }
    return $found
}

# ngspice vector of a device's drain current inside cell instance
proc ::integrator_figures::current_vector {cell device} {
    variable model
    return "@m.$cell.$device.m$model\[id\]"
}

# End of B's sampling window in cycle n, where every cycle starts as A's window opens
proc ::integrator_figures::sample_time {fs gap cycle} {
    expr {($cycle + 1) / double($fs) - $gap}
}

# Measures that sample each vector once per cycle, named NAME_CYCLE
proc ::integrator_figures::sample_lines {probes fs gap cycles} {
    set lines {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [format %.6e [sample_time $fs $gap $cycle]]
        dict for {name vector} $probes {
            lappend lines ".meas tran ${name}_$cycle find $vector at=$time"
        }
    }
    join $lines \n
}

# Per-cycle values of a name, summing the names listed for it
proc ::integrator_figures::series {measured names cycles} {
    set values {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set sum 0.0
        foreach name $names {
            set key ${name}_$cycle
            if {![dict exists $measured $key]} {
                error "no sample $key"
            }
            set sum [expr {$sum + [dict get $measured $key]}]
        }
        lappend values $sum
    }
    return $values
}

# Settled value: the mean of cycles 40 to 47
proc ::integrator_figures::final_value {samples} {
    variable final_cycles
    lassign $final_cycles first last
    if {[llength $samples] <= $last} {
        error "[llength $samples] cycles, fewer than the [expr {$last + 1}] that the settled value needs"
    }
    set sum 0.0
    foreach value [lrange $samples $first $last] {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / ($last - $first + 1)}
}

# Cycle of the last sample outside the band around the settled value
#   A quantity that never leaves the band is taken as settled at cycle 0.
proc ::integrator_figures::settle_cycle {samples} {
    variable band
    set final [final_value $samples]
    if {$final == 0} {
        error "the settled value is 0, so the band of [expr {100 * $band}] % is empty"
    }
    set last 0
    set cycle 0
    foreach value $samples {
        if {abs($value - $final) > $band * abs($final)} {
            set last $cycle
        }
        incr cycle
    }
    return $last
}

# Name and cycle of the quantity that settles last; the first listed wins a tie
proc ::integrator_figures::latest {settles} {
    if {[dict size $settles] == 0} {
        error "no settling cycles to compare"
    }
    set result {}
    set cycle -1
    dict for {name value} $settles {
        if {$value > $cycle} {
            set result $name
            set cycle $value
        }
    }
    list $result $cycle
}

# Held common-mode change over sampled common-mode change, 1 for a cell that passes its common mode
proc ::integrator_figures::cm_gain {in_before in_after out_before out_after} {
    set step [expr {$in_after - $in_before}]
    if {abs($step) < 1e-9} {
        error "the sampled common mode moved by [format %.3g $step] A, so no step reached the cell"
    }
    expr {($out_after - $out_before) / $step}
}
