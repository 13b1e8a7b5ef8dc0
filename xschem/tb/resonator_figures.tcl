# si_resonator bench figures

namespace eval ::resonator_figures {
    variable cells {a1a a1b b1a b1b}
    variable model sky130_fd_pr__pfet_01v8
}

# Memory-transistor current vectors of the four cells on the schematic netlist
proc ::resonator_figures::memory_vectors {text instance} {
    variable cells
    variable model
    if {![regexp -nocase -line {^\.subckt\s+si_resonator\s} $text]} {
        error "no .subckt si_resonator in the netlist"
    }
    set vectors [dict create]
    foreach cell $cells {
        if {![regexp -nocase -line "^x$cell\\s.*\\s(si_memcell\\w*)\\s*$" $text -> subckt]} {
            error "no cell x$cell in si_resonator"
        }
        foreach half {p n} {
            if {![regexp -nocase -line "^xmem$half\\s.*\\s$model\\s" $text]} {
                error "no memory transistor XMEM[string toupper $half] of $model in the netlist"
            }
            dict set vectors $cell $half "@m.$instance.x$cell.xmem$half.m$model\[id\]"
        }
    }
    return $vectors
}

# Measures at the end of phi2 of every cycle from the step on, named NAME_K
proc ::resonator_figures::sample_lines {probes fs gap step cycles} {
    set lines {}
    for {set k 0} {$k < $cycles} {incr k} {
        set time [format %.6e [expr {($step + $k + 1) / double($fs) - $gap}]]
        dict for {name vector} $probes {
            lappend lines ".meas tran ${name}_$k find $vector at=$time"
        }
    }
    join $lines \n
}

# Per-cycle series: each cell's CMFB output and held common-mode memory current
proc ::resonator_figures::quantities {measured cycles} {
    variable cells
    set series [dict create]
    foreach cell $cells {
        set cmfb {}
        set memory {}
        for {set k 0} {$k < $cycles} {incr k} {
            foreach name [list cmfb_${cell}_$k memp_${cell}_$k memn_${cell}_$k] {
                if {![dict exists $measured $name]} {
                    error "no sample $name"
                }
            }
            lappend cmfb [dict get $measured cmfb_${cell}_$k]
            lappend memory [expr {0.5 * ([dict get $measured memp_${cell}_$k] + [dict get $measured memn_${cell}_$k])}]
        }
        dict set series cmfb_$cell $cmfb
        dict set series memory_$cell $memory
    }
    return $series
}

# Memory-cell bias J from the signal scale
proc ::resonator_figures::bias_j {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^j\s+(\S+)\s*$} $text -> j] || ![string is double -strict $j] || $j <= 0} {
        error "$path gives no positive j"
    }
    return $j
}

# Largest distance of a cell's final held common-mode current from J
proc ::resonator_figures::shift {finals j} {
    if {[dict size $finals] == 0} {
        error "no held common-mode currents"
    }
    set worst -1
    dict for {name value} $finals {
        set distance [expr {abs($value - $j)}]
        if {$distance > $worst} {
            set worst $distance
            set cell $name
        }
    }
    list $cell $worst
}

# Run one ngspice deck and check its log; returns the log text or raises the reason
proc ::resonator_figures::run_deck {deck log temp} {
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        error "ngspice failed, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)failed!?\s*$} {(?i)singular matrix}} {
            if {[regexp -- $pattern $line]} {
                error "ngspice printed '[string trim $line]', see $log"
            }
        }
    }
    if {![regexp {Doing analysis at TEMP = (\S+)} $text -> used]} {
        error "ngspice ran no analysis, see $log"
    }
    if {abs($used - $temp) > 0.01} {
        error "the run was at $used C, not $temp C"
    }
    return $text
}

# Samples of every quantity, one line a cycle under a heading
proc ::resonator_figures::samples_text {series cycles} {
    set rows [list "cycle [join [dict keys $series]]"]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set row $cycle
        dict for {quantity samples} $series {
            lappend row [format %.6g [lindex $samples $cycle]]
        }
        lappend rows [join $row " "]
    }
    return "[join $rows \n]\n"
}
