# Tests of the figures of the resonator wake runs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set runner [file join $root xschem tb resonator_wake.tcl]
set cases [file join $root build tests resonator_wake_cases]
file delete -force $cases
file mkdir $cases
source $runner

set cells {a1a a1b b1a b1b}
set settings "fs 8000000.0 gap 2.5e-9 tbias 1e-8 rst_cycles 9 cycles 48 step bench ramp bench seconds 1 idd_ua 650.0"

# Samples of four cells, settled at 0.6 V and 20 uA, with changes given as CELL QUANTITY CYCLE VALUE
proc samples_text {changes} {
    set rows [list "cycle [join [lmap cell $::cells {list cmfb_$cell memory_$cell}]]"]
    for {set cycle 0} {$cycle < 48} {incr cycle} {
        set row $cycle
        foreach cell $::cells {
            foreach quantity {cmfb memory} base {0.6 2e-5} {
                set value $base
                foreach {name kind at level} $changes {
                    if {$name eq $cell && $kind eq $quantity && ($at eq "all" || $at == $cycle)} {
                        set value $level
                    }
                }
                lappend row $value
            }
        }
        lappend rows [join $row " "]
    }
    return "[join $rows \n]\n"
}

proc write_run {folder changes {settings {}}} {
    file mkdir $folder
    set channel [open [file join $folder samples.txt] w]
    puts -nonewline $channel [samples_text $changes]
    close $channel
    set channel [open [file join $folder settings.txt] w]
    puts $channel [expr {$settings eq {} ? $::settings : $settings}]
    close $channel
}

proc latch_of {name closed_changes} {
    write_run [file join $::cases $name closed] $closed_changes
    write_run [file join $::cases $name release] {}
    set closed [::resonator_wake::samples [file join $::cases $name closed]]
    set release [::resonator_wake::samples [file join $::cases $name release]]
    dict get [::resonator_wake::latch_figures $closed $release] b1a latched
}

test current-inside-high {a held common mode 9.99 % above the release case is not latched} -body {
    latch_of current_inside_high {b1a memory all 2.1998e-5}
} -result 0

test current-past-high {a held common mode 10.01 % above the release case is latched} -body {
    latch_of current_past_high {b1a memory all 2.2002e-5}
} -result 1

test current-inside-low {a held common mode 9.99 % below the release case is not latched} -body {
    latch_of current_inside_low {b1a memory all 1.8002e-5}
} -result 0

test current-past-low {a held common mode 10.01 % below the release case is latched} -body {
    latch_of current_past_low {b1a memory all 1.7998e-5}
} -result 1

test cmfb-inside {a CMFB output 0.49 % from the release case is not latched} -body {
    latch_of cmfb_inside {b1a cmfb all 0.60294}
} -result 0

test cmfb-past {a CMFB output 0.51 % from the release case is latched} -body {
    latch_of cmfb_past {b1a cmfb all 0.60306}
} -result 1

# Release figures of samples with a late excursion in one of two cells
proc release_of {name changes} {
    write_run [file join $::cases $name] $changes
    ::resonator_wake::release_figures [::resonator_wake::samples [file join $::cases $name]] \
        [::resonator_wake::settings [file join $::cases $name]]
}

test latest-first {the later excursion in the first cell sets cmfb_settle_ns} -body {
    set figures [release_of latest_first {a1a cmfb 5 0.61 b1b cmfb 3 0.61}]
    list [dict get $figures latest] [format %.1f [dict get $figures cmfb_settle_ns]]
} -result {cmfb_a1a 737.5}

test latest-last {the later excursion in the last cell sets cmfb_settle_ns} -body {
    set figures [release_of latest_last {a1a cmfb 3 0.61 b1b cmfb 5 0.61}]
    list [dict get $figures latest] [format %.1f [dict get $figures cmfb_settle_ns]]
} -result {cmfb_b1b 737.5}

test closing-inside {a CMFB output 0.49 % off its final value before the closing is a step of 0.49 %} -body {
    set figures [release_of closing_inside {a1b cmfb 8 0.59706}]
    list [format %.2f [dict get $figures a1b_close_step_pct]] [dict get $figures a1b_settle_cycle] \
        [dict get $figures a1b_open_settle_cycle]
} -result {0.49 0 0}

test closing-past {a CMFB output 0.51 % off its final value before the closing leaves its band} -body {
    set figures [release_of closing_past {a1b cmfb 8 0.59694}]
    list [format %.2f [dict get $figures a1b_close_step_pct]] [dict get $figures a1b_settle_cycle] \
        [format %.1f [dict get $figures cmfb_settle_ns]] [format %.1f [dict get $figures cmfb_after_close_ns]]
} -result {0.51 8 1112.5 0.0}

test after-close {an excursion after the feedback closes is timed from the closing} -body {
    set figures [release_of after_close {b1a cmfb 12 0.61}]
    format %.1f [dict get $figures cmfb_after_close_ns]
} -result 497.5

test missing-samples {a run folder without samples is refused} -body {
    file mkdir [file join $cases empty]
    ::resonator_wake::samples [file join $cases empty]
} -returnCodes error -match glob -result {no samples */empty/samples.txt}

test garbled-samples {a garbled sample is refused} -body {
    set folder [file join $cases garbled]
    file mkdir $folder
    set channel [open [file join $folder samples.txt] w]
    puts $channel "cycle cmfb_a1a memory_a1a\n0 0.6 2e-5\n1 0.6x 2e-5"
    close $channel
    ::resonator_wake::samples $folder
} -returnCodes error -match glob -result {*not a number '0.6x'}

test short-line {a sample line with a missing value is refused} -body {
    set folder [file join $cases short]
    file mkdir $folder
    set channel [open [file join $folder samples.txt] w]
    puts $channel "cycle cmfb_a1a memory_a1a\n0 0.6"
    close $channel
    ::resonator_wake::samples $folder
} -returnCodes error -match glob -result {*garbled line '0 0.6'}

test missing-setting {settings without tbias are refused} -body {
    write_run [file join $cases no_tbias] {} "fs 8000000.0 gap 2.5e-9 rst_cycles 9 cycles 48 idd_ua 650.0"
    ::resonator_wake::settings [file join $cases no_tbias]
} -returnCodes error -match glob -result {*holds no tbias}

test report-latched {the report of a latched cell exits 1} -body {
    write_run [file join $cases report tt closed] {b1a memory all 2.6e-5}
    write_run [file join $cases report tt release] {}
    set status [catch {exec tclsh $runner report [file join $cases report] tt} output]
    list $status [regexp -line {^latched_cells = 1$} $output]
} -result {1 1}

test report-clean {the report of cells that agree exits 0} -body {
    write_run [file join $cases clean tt closed] {}
    write_run [file join $cases clean tt release] {}
    set status [catch {exec tclsh $runner report [file join $cases clean] tt} output]
    list $status [regexp -line {^latched_cells = 0$} $output]
} -result {0 1}

test report-missing {the report of a corner that has no runs fails} -body {
    set status [catch {exec tclsh $runner report [file join $cases clean] ss} output]
    list $status [string match {*ss: no samples*} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
