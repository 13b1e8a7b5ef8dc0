# Tests of the output-spread check of si_bias

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root tests benches bias_spread.tcl]
set cases [file join $root build tests bias_spread_cases]
file delete -force $cases
file mkdir $cases
exec tclsh [file join $root tests cases bias_spread make_cases.tcl] $cases
source $script

proc run {name} {
    set status [catch {exec tclsh $::script [file join $::cases $name] [file join $::root signoff si_bpdsm.toml]} output]
    set lines [lsearch -all -inline -not [split $output \n] {child process exited abnormally}]
    list $status [lindex $lines end]
}

test limit {the row bias_out gives 10 %} -body {
    ::bias_spread::limit [file join $root signoff si_bpdsm.toml]
} -result 10

test inside {9.99 % in one sample passes} -body {
    run inside
} -result {0 {1 passed, 0 failed}}

test past {10.01 % in one sample fails} -body {
    run past
} -result {1 {0 passed, 1 failed}}

test worst-later {the greater deviation in the later sample is found} -body {
    ::bias_spread::worst [::bias_spread::figures [file join $cases rising]]
} -result {29 8.0}

test worst-earlier {the greater deviation in the earlier sample is found} -body {
    ::bias_spread::worst [::bias_spread::figures [file join $cases falling]]
} -result {3 8.0}

test missing {a missing sample fails as a check that cannot run} -body {
    catch {exec tclsh $::script [file join $cases missing] [file join $root signoff si_bpdsm.toml]} output
    lindex [split $output \n] 0
} -result {check: no sample 17 of 30 in */missing} -match glob

test garbled {a garbled figure fails as a check that cannot run} -body {
    catch {exec tclsh $::script [file join $cases garbled] [file join $root signoff si_bpdsm.toml]} output
    lindex [split $output \n] 0
} -match glob -result {check: *holds no number out_dev_pct}

test no-folder {a missing run folder fails as a check that cannot run} -body {
    catch {exec tclsh $::script [file join $cases none] [file join $root signoff si_bpdsm.toml]} output
    lindex [split $output \n] 0
} -match glob -result {check: no bias run folder *}

test no-row {a configuration without the row bias_out fails} -body {
    set config [file join $cases empty.toml]
    set channel [open $config w]
    puts $channel {name = "x"}
    close $channel
    catch {exec tclsh $::script [file join $cases inside] $config} output
    lindex [split $output \n] 0
} -match glob -result {check: * holds no row bias_out with a max}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
