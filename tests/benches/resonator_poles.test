# Tests of the pole check of the undamped resonator

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root tests benches resonator_poles.tcl]
set cases [file join $root build tests resonator_poles_cases]
file delete -force $cases
file mkdir $cases
exec tclsh [file join $root tests cases resonator make_cases.tcl] $cases
source $script

proc run {resonator {integrator integrator}} {
    set status [catch {exec tclsh $::script [file join $::cases $resonator command.log] \
        [file join $::cases $integrator command.log]} output]
    set lines [lsearch -all -inline -not [split $output \n] {child process exited abnormally}]
    list $status [lindex $lines end]
}

proc first_line {resonator {integrator integrator}} {
    catch {exec tclsh $::script [file join $::cases $resonator command.log] \
        [file join $::cases $integrator command.log]} output
    lindex [split $output \n] 0
}

test poles {g = 0.48 gives the poles 0.860 and 0.062} -body {
    lmap pole [::resonator_poles::poles 0.48] {format %.3f $pole}
} -result {0.860 0.062}

test recorded {the recorded undamped run at tt settles in 7 cycles against 23 predicted, so it fails} -body {
    catch {exec tclsh $::script [file join $cases recorded command.log] [file join $cases integrator command.log]} output
    list [run recorded] [lindex [split $output \n] 2]
} -result {{1 {0 passed, 1 failed}} {resonator_poles: res_cm_settle_cycles 7 against 23 predicted, ratio 0.304, band 0.67 to 1.50}}

test inside-low {21 cycles against 30 predicted passes} -body {
    run inside_low
} -result {0 {1 passed, 0 failed}}

test past-low {20 cycles against 30 predicted fails} -body {
    run past_low
} -result {1 {0 passed, 1 failed}}

test inside-high {45 cycles against 30 predicted passes} -body {
    run inside_high
} -result {0 {1 passed, 0 failed}}

test past-high {46 cycles against 30 predicted fails} -body {
    run past_high
} -result {1 {0 passed, 1 failed}}

test latest-first {the larger decay in the first quantity is found} -body {
    set pole [lindex [::resonator_poles::poles 0.4777] 0]
    set series [::resonator_poles::samples [file join $cases first_larger resonator samples.txt]]
    list [lindex [::resonator_poles::latest $series $pole] 0] [lindex [::resonator_poles::latest $series $pole] 2]
} -result {memory_a1a 30}

test latest-second {the larger decay in the second quantity is found} -body {
    set pole [lindex [::resonator_poles::poles 0.4777] 0]
    set series [::resonator_poles::samples [file join $cases second_larger resonator samples.txt]]
    list [lindex [::resonator_poles::latest $series $pole] 0] [lindex [::resonator_poles::latest $series $pole] 2]
} -result {cmfb_a1a 30}

test garbled-gain {a garbled cm_gain fails as a check that cannot run} -body {
    first_line recorded garbled_gain
} -match glob -result {check: * holds no number cm_gain}

test garbled-cycles {a garbled res_cm_settle_cycles fails as a check that cannot run} -body {
    first_line garbled_cycles
} -match glob -result {check: * holds no number res_cm_settle_cycles}

test garbled-samples {a garbled sample fails as a check that cannot run} -body {
    first_line garbled_samples
} -match glob -result {check: *not a number 'nan?'}

test missing-integrator {a missing integrator log fails as a check that cannot run} -body {
    first_line recorded none
} -match glob -result {check: cannot read */none/command.log}

test missing-resonator {a missing resonator log fails as a check that cannot run} -body {
    first_line none
} -match glob -result {check: cannot read */none/command.log}

test missing-samples {missing samples fail as a check that cannot run} -body {
    first_line no_samples
} -match glob -result {check: cannot read */no_samples/resonator/samples.txt}

test unstable {a gain whose slow pole lies outside the unit circle fails as a check that cannot run} -body {
    first_line recorded unstable
} -match glob -result {check: the slow pole 1.3435 lies on or outside the unit circle*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
