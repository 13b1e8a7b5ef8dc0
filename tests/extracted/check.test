# Extracted-netlist check tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases $root/tests/cases/extracted
set check $root/tests/extracted/check.tcl

# Run the check, returning exit status and output
proc run {output spec} {
    global check
    set status [catch {exec tclsh $check $output $spec 2>@1} text options]
    return [list $status $text]
}

test pass {figures within every limit pass} -body {
    lassign [run $cases/pass.txt $cases/spec.json] status text
    list $status [regexp {14 passed, 0 failed} $text]
} -result {0 1}

test edge {0.3499 % in both signs is within 0.35 %} -body {
    lindex [run $cases/edge.txt $cases/spec.json] 0
} -result 0

test past-eps-q {0.3501 % is past the limit} -body {
    lassign [run $cases/past_q.txt $cases/spec.json] status text
    list $status [regexp {FAIL eps_q_ff qp} $text]
} -result {1 1}

test past-eps-q-negative {-0.3501 % is past the limit too} -body {
    lassign [run $cases/past_q_negative.txt $cases/spec.json] status text
    list $status [regexp {FAIL eps_q_ff_slow_edges qn} $text]
} -result {1 1}

test past-eps-s {-0.2501 % is past the eps_s limit} -body {
    lassign [run $cases/past_s.txt $cases/spec.json] status text
    list $status [regexp {FAIL eps_s_ss eps50} $text]
} -result {1 1}

test oscillating {a swing of 1.39 V on a memory drain fails} -body {
    lassign [run $cases/oscillating.txt $cases/spec.json] status text
    list $status [regexp {FAIL oscillation_seed15 dn_pp} $text]
} -result {1 1}

test missing-case {a missing case fails} -body {
    lassign [run $cases/missing.txt $cases/spec.json] status text
    list $status [regexp {eps50 of eps_s_ss is missing} $text]
} -result {1 1}

test failed-deck {a deck that ngspice did not finish fails} -body {
    lassign [run $cases/failed.txt $cases/spec.json] status text
    list $status [regexp {case eps_s_ss did not run} $text]
} -result {1 1}

test garbled {a garbled figure fails} -body {
    lassign [run $cases/garbled.txt $cases/spec.json] status text
    list $status [regexp {unreadable line} $text]
} -result {1 1}

test missing-output {a missing run output fails} -body {
    lassign [run $cases/nothere.txt $cases/spec.json] status text
    list $status [regexp {cannot read} $text]
} -result {1 1}

test no-limit {a specification without the eps_q limit fails} -body {
    lassign [run $cases/pass.txt $cases/spec_no_q.json] status text
    list $status [regexp {has no eps_q limit} $text]
} -result {1 1}

test garbled-spec {a specification that is not JSON fails} -body {
    lassign [run $cases/pass.txt $cases/pass.txt] status text
    list $status [regexp {is not JSON} $text]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
