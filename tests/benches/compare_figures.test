# Before-and-after comparison of signoff figures

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set top [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $top doc compare_figures.tcl]
set cases [file join $top tests cases compare]

# Run the comparison as CI would, returning exit status, stdout's last line and stderr
proc compare_run {before after} {
    set status [catch {exec tclsh $::script [file join $::cases $before] [file join $::cases $after]} output options]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        return [list [expr {$code eq "" ? 1 : $code}] [lindex $lines end]]
    }
    list 0 [lindex $lines end]
}

# Moves within and past the bound
test same {a run against itself moves nothing} -body {
    compare_run before.csv before.csv
} -result {0 {2 values, 0 beyond their bound, largest move 0.00 of its bound}}

test inside {eps_s up by 0.87 of 3 % of itself passes} -body {
    compare_run before.csv inside.csv
} -result {0 {2 values, 0 beyond their bound, largest move 0.87 of its bound}}

test past-up {eps_s up just past 3 % of itself fails} -body {
    compare_run before.csv past.csv
} -result {1 {2 values, 1 beyond their bound, largest move 1.01 of its bound}}

test past-down {eps_s down just past 3 % of itself fails} -body {
    compare_run before.csv past_down.csv
} -result {1 {2 values, 1 beyond their bound, largest move 1.01 of its bound}}

# Largest move, in both orders
test largest-second {the larger move on the second row is reported} -body {
    compare_run before.csv largest_second.csv
} -result {0 {2 values, 0 beyond their bound, largest move 0.80 of its bound}}

test largest-first {the larger move on the first row is reported} -body {
    compare_run before.csv largest_first.csv
} -result {0 {2 values, 0 beyond their bound, largest move 0.80 of its bound}}

# Missing, new and garbled values
foreach {name after message} {
    missing missing.csv {cm_settle at tt fs=8000000.0 is missing after the change}
    new new.csv {cm_gain at tt fs=8000000.0 is new after the change}
    garbled garbled.csv {not a number: 0.0x3567}
    header header.csv {does not start with the header of signoff's values.csv}
    twice twice.csv {eps_s at ss fs=8000000.0 is given twice}
    empty empty.csv {holds no value}
    absent absent.csv {cannot read}
} {
    test refuse-$name "the comparison refuses $after" -body {
        set status [catch {exec tclsh $::script [file join $::cases before.csv] [file join $::cases $after]} output]
        list $status [string match "compare_figures: *$message*" $output]
    } -result {1 1}
}

test usage {one argument is refused with the usage} -body {
    list [catch {exec tclsh $::script [file join $::cases before.csv]} output] $output
} -match glob -result {1 {compare_figures: usage:*}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
