# Step study tables

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root doc step_study.tcl]
set cases build/tests/step_study_table

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the runs of tests/cases/step_study.txt as signoff leaves them
file delete -force [file join $root $cases]
set channel [open [file join $root tests cases step_study.txt]]
foreach line [split [read $channel] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        setting {
            write [file join $root $cases [lindex $words 1] setting.txt] "[lrange $words 2 4]\n"
        }
        run - bare {
            set folder [file join $root $cases [lindex $words 1] sim spec memcell [lindex $words 2]]
            set text "memcell: running transfer\n"
            foreach pair [lrange $words 3 end] {
                append text "[string map {= { = }} $pair]\n"
            }
            write [file join $folder command.log] $text
            if {[lindex $words 0] eq "run"} {
                write [file join $folder transfer run.log] "No. of Data Rows : 1000\n\nTotal elapsed time (seconds) = 2.500 \n"
            }
        }
    }
}
close $channel
puts "step_study_table.test: wrote the cases under $cases"

# Run the script; give its exit status and its output with stderr
proc study {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    list $status [string trim [regsub {\nchild process exited abnormally$} $output {}]]
}

# Row of a figure in a table
proc row {output figure} {
    foreach line [split $output \n] {
        if {[string match "| $figure |*" $line]} {
            return $line
        }
    }
    return "no row $figure"
}

# Moves just inside and just past each bound
test table-inside {moves just inside every bound pass} -body {
    lassign [study table memcell $cases ref inside] status output
    list $status [row $output "within every bound"]
} -result {0 {| within every bound | | yes | yes |}}

test table-past-rising {eps_q 3.1 % above the reference is too far} -body {
    lassign [study table memcell $cases ref past_q] status output
    list [string match "*0.10310 (too far) |" [row $output eps_q]] [row $output "within every bound"]
} -result {1 {| within every bound | | yes | no |}}

test table-past-falling {eps_q 3.1 % below the reference is too far} -body {
    lassign [study table memcell $cases ref past_q_low] status output
    list [string match "*0.09690 (too far) |" [row $output eps_q]] [row $output "within every bound"]
} -result {1 {| within every bound | | yes | no |}}

test table-margin {eps_g near its limit is held to a tenth of its margin} -body {
    lassign [study table memcell $cases ref past_g] status output
    row $output eps_g
} -result {| eps_g | 0.001 (a tenth of the margin) | 0.34000 | 0.34110 (too far) |}

test table-seed {a sample's figure is judged on its own} -body {
    lassign [study table memcell $cases ref past_seed] status output
    list [row $output eps_q] [row $output eps_q@1]
} -result {{| eps_q | 0.003 (3 %) | 0.10000 | 0.10000 |} {| eps_q@1 | 0.006 (3 %) | 0.20000 | 0.20610 (too far) |}}

test table-reversed {the candidate as reference marks the old reference too far} -body {
    lassign [study table memcell $cases past_q ref] status output
    string match "*0.10000 (too far) |" [row $output eps_q]
} -result 1

test table-built {a run of the testbenches as built is named in its column} -body {
    lassign [study table memcell $cases ref built] status output
    string match "*| built as built |" [lindex [split $output \n] 2]
} -result 1

# A figure of zero has a bound of zero, which only no move at all keeps
test table-zero-same {a figure that stays at zero is within its bound} -body {
    lassign [study table memcell $cases zero_ref zero_same] status output
    list $status [row $output settle_cycles] [row $output "within every bound"]
} -result {0 {| settle_cycles | 0 (3 %) | 0 | 0 |} {| within every bound | | yes | yes |}}

test table-zero-moved {a figure that leaves zero is too far} -body {
    lassign [study table memcell $cases zero_ref zero_moved] status output
    list $status [row $output settle_cycles] [row $output "within every bound"]
} -result {0 {| settle_cycles | 0 (3 %) | 0 | 1 (too far) |} {| within every bound | | yes | no |}}

# Figures asked for
test table-figures {only the figures asked for are shown and judged} -body {
    lassign [study table memcell $cases ref past_q --figures eps_q@*] status output
    list [row $output eps_q] [row $output "within every bound"]
} -result {{no row eps_q} {| within every bound | | yes | yes |}}

test table-figures-none {a pattern that matches no figure fails} -body {
    study table memcell $cases ref inside --figures eps_x
} -result {1 {step_study: no figure matches eps_x}}

# Missing and garbled runs
test table-no-seed {a setting without the reference's sample fails} -body {
    lassign [study table memcell $cases ref no_seed] status output
    list $status [lindex [split $output \n] end]
} -result {1 {step_study: no_seed prints no eps_q@1}}

test table-two-plain {two runs without a sample in one setting fail} -body {
    lassign [study table memcell $cases ref two_plain] status output
    list $status [string match "*holds 2 runs without a sample, not one" $output]
} -result {1 1}

test table-garbled {a figure that is not a number fails} -body {
    lassign [study table memcell $cases ref garbled] status output
    list $status [string match "*eps_q is not a number in *: 0.1.2" $output]
} -result {1 1}

test table-no-log {a run without an ngspice log fails} -body {
    lassign [study table memcell $cases ref no_log] status output
    list $status [string match "*no ngspice log under *" $output]
} -result {1 1}

test table-missing {a setting with no runs fails} -body {
    lassign [study table memcell $cases ref nowhere] status output
    list $status [string match "*holds no command log" $output]
} -result {1 1}

# Arguments of a run, refused before any simulation
test run-samples-garbled {a count of samples that is not a whole number fails} -body {
    study run memcell tt build/tests/step_study_table x 0.1n 0.1n 1e-5 two
} -result {1 {step_study: not a count of samples: two}}

test run-samples-negative {a negative count of samples fails} -body {
    study run memcell tt build/tests/step_study_table x 0.1n 0.1n 1e-5 -1
} -result {1 {step_study: not a count of samples: -1}}

test run-dash-mixed {a dash for the step alone is not a setting} -body {
    study run memcell tt build/tests/step_study_table x - 0.1n 1e-5
} -result {1 {step_study: not a positive SPICE number: -}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
