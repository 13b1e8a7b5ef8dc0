# Common-mode step of the undamped resonator against its poles

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] xschem tb integrator_figures.tcl]

namespace eval ::resonator_poles {
    variable start 2
    variable low 0.67
    variable high 1.5
    variable resonator build/signoff/si_bpdsm/faults/res_undamped/run/spec/resonator_cm/tt_fs_8000000.0/command.log
    variable integrator build/signoff/si_bpdsm/spec/integrator/tt_fs_8000000.0/command.log
}

proc ::resonator_poles::slurp {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# A "name = value" figure of a bench log
proc ::resonator_poles::figure {path name} {
    set text [slurp $path]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$path holds no number $name"
    }
    return $value
}

# Per-cycle series of samples.txt, by quantity
proc ::resonator_poles::samples {path} {
    set lines [split [string trim [slurp $path]] \n]
    set names [lrange [lindex $lines 0] 1 end]
    if {[lindex $lines 0 0] ne "cycle" || [llength $names] == 0} {
        error "$path has no heading"
    }
    set series [dict create]
    set cycle 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names] + 1 || [lindex $line 0] ne $cycle} {
            error "$path: garbled line '$line'"
        }
        foreach name $names value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "$path: not a number '$value'"
            }
            dict lappend series $name $value
        }
        incr cycle
    }
    return $series
}

# Poles g^2 (2 +- sqrt 3) of the crossed common-mode loop
proc ::resonator_poles::poles {gain} {
    if {$gain <= 0} {
        error "the cell's common-mode gain $gain is not positive"
    }
    set square [expr {$gain * $gain}]
    list [expr {$square * (2 + sqrt(3))}] [expr {$square * (2 - sqrt(3))}]
}

# Last cycle outside the band, counting the slow pole alone from cycle start on.
#   The amplitude is the quantity's distance from its final value at cycle start,
#   read from the samples, because the fast pole has died by then.
proc ::resonator_poles::predicted {samples pole} {
    variable start
    set band $::integrator_figures::band
    if {$pole >= 1} {
        error "the slow pole [format %.4f $pole] lies on or outside the unit circle, so no settling can be predicted"
    }
    set final [::integrator_figures::final_value $samples]
    set amplitude [expr {abs(([lindex $samples $start] - $final) / $final)}]
    if {$amplitude <= $band} {
        return [list $amplitude 0]
    }
    list $amplitude [expr {$start + int(floor(log($amplitude / $band) / log(1.0 / $pole)))}]
}

# Latest prediction over every quantity; the first listed wins a tie
proc ::resonator_poles::latest {series pole} {
    set result {}
    set cycle -1
    dict for {name samples} $series {
        lassign [predicted $samples $pole] amplitude value
        if {$value > $cycle} {
            set result [list $name $amplitude $value]
            set cycle $value
        }
    }
    return $result
}

proc ::resonator_poles::inside {measured predicted} {
    variable low
    variable high
    if {$predicted <= 0} {
        return 0
    }
    set ratio [expr {double($measured) / $predicted}]
    expr {$ratio >= $low && $ratio <= $high}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 2} {
        puts stderr "usage: tclsh tests/benches/resonator_poles.tcl \[RESONATOR_LOG \[INTEGRATOR_LOG\]\]"
        exit 1
    }
    lassign $::argv resonator integrator
    if {$resonator eq {}} {
        set resonator $::resonator_poles::resonator
    }
    if {$integrator eq {}} {
        set integrator $::resonator_poles::integrator
    }
    if {[catch {
        set gain [::resonator_poles::figure $integrator cm_gain]
        set measured [::resonator_poles::figure $resonator res_cm_settle_cycles]
        set series [::resonator_poles::samples [file join [file dirname $resonator] resonator samples.txt]]
        lassign [::resonator_poles::poles $gain] slow fast
        lassign [::resonator_poles::latest $series $slow] quantity amplitude predicted
    } message]} {
        puts "check: $message"
        puts "0 passed, 1 failed"
        exit 1
    }
    puts [format "resonator_poles: g = %.4f, poles %.4f and %.4f" $gain $slow $fast]
    puts [format "resonator_poles: %s is %.2f %% from its final value at cycle %d, so the slow pole leaves it outside 0.5 %% until cycle %d" \
        $quantity [expr {100 * $amplitude}] $::resonator_poles::start $predicted]
    set ratio [expr {$predicted > 0 ? double($measured) / $predicted : 0}]
    puts [format "resonator_poles: res_cm_settle_cycles %s against %d predicted, ratio %.3f, band %.2f to %.2f" \
        $measured $predicted $ratio $::resonator_poles::low $::resonator_poles::high]
    if {![::resonator_poles::inside $measured $predicted]} {
        puts "FAIL resonator_poles: the undamped resonator settles in $measured cycles where its poles give $predicted"
        puts "0 passed, 1 failed"
        exit 1
    }
    puts "1 passed, 0 failed"
}
