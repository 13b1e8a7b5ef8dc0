# Tests of the hand check of the damped copy's common-mode gain

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root tests benches resonator_copy_handcheck.tcl]
set cases [file join $root build tests resonator_copy_cases]
file delete -force $cases
file mkdir $cases
source $script

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run the check on a netlist and parameter file, in a folder of the case's own
proc run {name args} {
    set env(HANDCHECK_FOLDER) [file join $::cases $name run]
    set ::env(HANDCHECK_FOLDER) [file join $::cases $name run]
    set status [catch {exec tclsh $::script {*}$args} output]
    set lines [lsearch -all -inline -not [split $output \n] {child process exited abnormally}]
    list $status [lindex $lines end]
}

test copy-inside-high {a copy ratio 2.99 % over w passes} -body {
    verdicts 1.0 0.9 1.0299 0.9 0.1299
} -result {1 1 1}

test copy-past-high {a copy ratio 3.01 % over w fails} -body {
    lindex [verdicts 1.0 0.9 1.0301 0.9 0.1301] 0
} -result 0

test copy-inside-low {a copy ratio 2.99 % under w passes} -body {
    lindex [verdicts 1.0 0.9 0.9701 0.9 0.0701] 0
} -result 1

test copy-past-low {a copy ratio 3.01 % under w fails} -body {
    lindex [verdicts 1.0 0.9 0.9699 0.9 0.0699] 0
} -result 0

test mean-inside-high {a mean ratio 2.99 % over r passes} -body {
    lindex [verdicts 1.0 0.9 1.0 0.92691 0.07309] 1
} -result 1

test mean-past-high {a mean ratio 3.01 % over r fails} -body {
    lindex [verdicts 1.0 0.9 1.0 0.92709 0.07291] 1
} -result 0

test mean-inside-low {a mean ratio 2.99 % under r passes} -body {
    lindex [verdicts 1.0 0.9 1.0 0.87309 0.12691] 1
} -result 1

test mean-past-low {a mean ratio 3.01 % under r fails} -body {
    lindex [verdicts 1.0 0.9 1.0 0.87291 0.12709] 1
} -result 0

test gain-inside-low {a gain 0.671 times the ratios' difference passes} -body {
    lindex [verdicts 1.0 0.9 1.0 0.9 0.0671] 2
} -result 1

test gain-past-low {a gain 0.669 times the ratios' difference fails} -body {
    lindex [verdicts 1.0 0.9 1.0 0.9 0.0669] 2
} -result 0

test gain-inside-high {a gain 1.499 times the ratios' difference passes} -body {
    lindex [verdicts 1.0 0.9 1.0 0.9 0.1499] 2
} -result 1

test gain-past-high {a gain 1.501 times the ratios' difference fails} -body {
    lindex [verdicts 1.0 0.9 1.0 0.9 0.1501] 2
} -result 0

test gain-sign {a gain of the wrong sign fails} -body {
    lindex [verdicts 1.0 0.9 1.0 0.9 -0.1] 2
} -result 0

test drawn {the cell as drawn passes} -body {
    run drawn
} -result {0 {3 passed, 0 failed}}

test mirror-doubled {a mean mirror of twice its rows fails the mean ratio} -body {
    set netlist [file join $cases doubled.spice]
    set text [read_text [file join $root build xschem si_memcell_fb1.spice]]
    set count 0
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {![string match +* $line]} {
            set inside [regexp -nocase {^xcfeedback1_m[pn] } $line]
        }
        if {$inside && [regsub {mult=11 m=11} $line {mult=22 m=22} line]} {
            incr count
        }
        lappend lines $line
    }
    write $netlist [join $lines \n]
    list $count [run doubled $netlist]
} -result {2 {1 {2 passed, 1 failed}}}

test missing-netlist {a missing netlist fails} -body {
    run missing [file join $cases none.spice]
} -result {1 {0 passed, 1 failed}}

test garbled-params {a garbled parameter file fails} -body {
    set params [file join $cases garbled.params]
    write $params "memory 6 0.5 8 1\nfeedback1_copy 6.022 0.5 eleven 1\n"
    run garbled [file join $root build xschem si_memcell_fb1.spice] $params
} -result {1 {0 passed, 1 failed}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
