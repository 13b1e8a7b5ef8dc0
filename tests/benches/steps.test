# Testbench time-step record tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests benches steps.tcl]
cd $root

set cases tests/cases/steps
set scratch build/tests/steps
file delete -force $scratch
file mkdir $scratch

# Check a case folder against notes of tests/cases/steps/notes
proc check {notes folder} {
    set paths [lmap note $notes {string cat $::cases/notes/$note.md}]
    join [steps::check $paths $::cases/$folder] \n
}

set note $cases/notes/note.md
set unrecorded "settle: $cases/pass/settle.spice holds a .tran line, but no note records it in a | Testbench | .tran | .options | table"

# Matching record and netlists
test pass {a row equal to its netlist, and a netlist with no .tran line and no row} -body {
    check note pass
} -result {}

test continued {an .options card continued on '+' lines, a comment between, compares as one card} -body {
    check note continued
} -result {}

test two-notes {rows in two notes, one with wider spacing and aligned rules} -body {
    check {note hold} two_notes
} -result {}

# Netlists just past the record
test step-past {a step of 0.11n against 0.1n} -body {
    check note step_past
} -result "settle: .tran differs from $note at word 2 (0.11n in the netlist against 0.1n in the note): netlist '.tran 0.11n {tend}', note '.tran 0.1n {tend}'"

test reltol-past {reltol of 1.1e-5 against 1e-5} -body {
    check note reltol_past
} -result "settle: .options differ from $note at word 1 (reltol=1.1e-5 in the netlist against reltol=1e-5 in the note): netlist 'reltol=1.1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear', note 'reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear'"

test tmax-added {a tstart and tmax added to the .tran line} -body {
    check note tmax_added
} -result "settle: .tran differs from $note at word 4 (0 in the netlist against nothing in the note): netlist '.tran 0.1n {tend} 0 0.1n', note '.tran 0.1n {tend}'"

test extra-option {an option added to the .options line} -body {
    check note extra_option
} -result "settle: .options differ from $note at word 6 (maxord=2 in the netlist against nothing in the note): netlist 'reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear maxord=2', note 'reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear'"

# Netlists of the wrong form
test no-tran {a recorded netlist with no .tran line} -body {
    check note no_tran
} -result "settle: $cases/no_tran/settle.spice holds no .tran lines, not the one $note records (.tran 0.1n {tend})"

test two-tran {a netlist with two .tran lines} -body {
    check note two_tran
} -result "settle: $cases/two_tran/settle.spice holds 2 .tran lines, not the one $note records (.tran 0.1n {tend})"

test two-options {a netlist with two .options lines} -body {
    check note two_options
} -result "settle: $cases/two_options/settle.spice holds 2 .options lines, not the one $note records"

test no-options {a netlist with no .options line} -body {
    check note no_options
} -result "settle: $cases/no_options/settle.spice holds no .options lines, not the one $note records"

test missing-netlist {a row whose netlist is missing} -body {
    check note missing
} -result "settle: $note records it, but $cases/missing/settle.spice is missing (run make netlist)"

test unrecorded {a transient netlist with no row} -body {
    check note unrecorded
} -result "hold: $cases/unrecorded/hold.spice holds a .tran line, but no note records it in a | Testbench | .tran | .options | table"

test unrecorded-other-note {a transient netlist whose row is in a note not read} -body {
    check note two_notes
} -result "hold: $cases/two_notes/hold.spice holds a .tran line, but no note records it in a | Testbench | .tran | .options | table"

test control-tran {a transient and options set from a .control block} -body {
    check note control_tran
} -result [join [list \
    "sweep: $cases/control_tran/sweep.spice runs 'option reltol=1e-3' in its .control block, which the time-step tables cannot record" \
    "sweep: $cases/control_tran/sweep.spice runs 'tran 1n 1u' in its .control block, which the time-step tables cannot record"] \n]

test no-folder {a netlist folder that is missing} -body {
    check note nowhere
} -result "$cases/nowhere is missing: run make netlist"

test empty-folder {a netlist folder with no netlist} -body {
    file mkdir $scratch/empty
    join [steps::check [list $note] $scratch/empty] \n
} -result "$scratch/empty holds no testbench netlist: run make netlist"

# Garbled records
test twice-one-note {two rows of one testbench in one note} -body {
    check twice pass
} -result "settle: recorded twice, at $cases/notes/twice.md line 5 and at $cases/notes/twice.md line 6"

test twice-two-notes {rows of one testbench in two notes} -body {
    check {note again} pass
} -result "settle: recorded twice, at $note line 9 and at $cases/notes/again.md line 5"

test no-backticks {a .tran cell without its code span} -body {
    check no_ticks pass
} -result "$cases/notes/no_ticks.md line 5: garbled time-step row of settle: the .tran cell is not one code span that begins with .tran"

test two-cells {a row of two cells} -body {
    check two_cells pass
} -result "$cases/notes/two_cells.md line 5: garbled time-step row of settle: 2 cells, not 3"

test options-keyword {an .options cell that begins with .options} -body {
    check keyword pass
} -result "$cases/notes/keyword.md line 5: garbled time-step row of settle: the .options cell is not one code span of options without .options"

test no-rule {a table with no rule under its header} -body {
    check no_rule pass
} -result "$cases/notes/no_rule.md line 4: the time-step table has no rule under its header\n$unrecorded"

test no-rows {a table with no row} -body {
    check empty pass
} -result "$cases/notes/empty.md line 3: the time-step table holds no row\n$unrecorded"

test no-table {notes with no time-step table} -body {
    check no_table pass
} -result "no time-step table (| Testbench | .tran | .options |) in $cases/notes/no_table.md\n$unrecorded"

test unreadable-note {a note that cannot be read} -body {
    check {note gone} pass
} -result "$cases/notes/gone.md: cannot read the note"

# Design notes against the netlists of make netlist
test record {every time-step row of doc/*.md equals its netlist in build/xschem/tb} -body {
    join [steps::check [lsort [glob -nocomplain doc/*.md]] build/xschem/tb] \n
} -result {}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
