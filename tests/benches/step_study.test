# Step study script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set top [file normalize [file join [file dirname [info script]] .. ..]]
set study [file join $top doc step_study.tcl]
source $study
cd $top

set scratch build/tests/step_study
file delete -force $scratch
file mkdir $scratch

# Copy the cases, giving each log its own name, because logs are kept as NAME.log.txt
set cases [file join $scratch cases]
file copy tests/cases/step_study $cases
foreach path [split [exec find $cases -name *.log.txt] \n] {
    file rename $path [file rootname $path]
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run a script after sourcing the study in a child tclsh, because fail exits
#   returns {status stdout stderr}
proc child {script} {
    set driver [file join $::scratch child.tcl]
    set output [file join $::scratch stdout]
    set errors [file join $::scratch stderr]
    write $driver "source [list $::study]\n$script"
    set status [catch {exec tclsh $driver > $output 2> $errors} message options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        set status [expr {$code eq "" ? 1 : $code}]
    }
    set texts {}
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend texts [string trimright [read $channel] \n]
        close $channel
    }
    list $status {*}$texts
}

proc bound {name reference limits} {
    lassign [allowed $name $reference $limits] value why
    list [format %.6g $value] $why
}

set netlist {.param tend=1u
.options reltol=1e-5 abstol=1e-14 method=gear
.tran 0.1n {tend}
.meas tran final find v(a) at={tend}
.end}

# Rewrite of the step and reltol
test restep-both {the .tran and the reltol are rewritten, the rest kept} -body {
    restep $netlist 50p 20p 1e-4
} -result {.param tend=1u
.options reltol=1e-4 abstol=1e-14 method=gear
.tran 50p {tend} 0 20p
.meas tran final find v(a) at={tend}
.end}

test restep-tmax {a .tran with its own tstart and tmax takes the new tmax} -body {
    restep [string map {{.tran 0.1n {tend}} {.tran 0.1n {tend} 0 1n}} $netlist] 50p 20p 1e-4
} -match glob -result "*\n.tran 50p {tend} 0 20p\n*"

test restep-add-reltol {an .options line without reltol gains one} -body {
    restep [string map {{reltol=1e-5 } {}} $netlist] 0.1n 0.1n 1e-6
} -match glob -result "*\n.options abstol=1e-14 method=gear reltol=1e-6\n*"

test restep-no-tran {a netlist with no .tran line is refused} -body {
    restep [string map {{.tran 0.1n {tend}} {}} $netlist] 50p 20p 1e-4
} -returnCodes error -result {0 .tran lines}

test restep-two-tran {a netlist with two .tran lines is refused} -body {
    restep [string map {{.tran 0.1n {tend}} ".tran 0.1n {tend}\n.tran 0.1n {2*tend}"} $netlist] 50p 20p 1e-4
} -returnCodes error -result {2 .tran lines}

# Allowed move, the smaller of a tenth of the margin and 3 %
test allowed-margin {a tenth of the margin is the smaller} -body {
    bound eps_s 0.2 {eps_s {0.25 {}}}
} -result {0.005 {a tenth of the margin}}

test allowed-share {3 % is the smaller} -body {
    bound eps_g 0.1 {eps_g {0.35 {}}}
} -result {0.003 {3 %}}

test allowed-margin-past {just over the crossing at 0.2 of a 0.26 limit, the margin is the smaller} -body {
    bound eps_s 0.201 {eps_s {0.26 {}}}
} -result {0.0059 {a tenth of the margin}}

test allowed-share-past {just under the crossing at 0.2 of a 0.26 limit, 3 % is the smaller} -body {
    bound eps_s 0.199 {eps_s {0.26 {}}}
} -result {0.00597 {3 %}}

test allowed-no-row {a figure with no row gets 3 %} -body {
    bound eps_s_075 1.2787 {eps_s {0.25 {}}}
} -result {0.038361 {3 %}}

test allowed-signed {NAME_signed takes the row of NAME, on its magnitude} -body {
    bound eps_s_signed -0.24 {eps_s {0.25 {}}}
} -result {0.001 {a tenth of the margin}}

test allowed-min-margin {a min row, margin the smaller} -body {
    bound dr_th 72 {dr_th {{} 70}}
} -result {0.2 {a tenth of the margin}}

test allowed-min-share {a min row, 3 % the smaller} -body {
    bound dr_th 72 {dr_th {{} 10}}
} -result {2.16 {3 %}}

test allowed-min-missed {a figure under its min row is held to 3 % alone} -body {
    bound dr_th 72.977 {dr_th {{} 75}}
} -result {2.18931 {3 %, past its limit}}

test allowed-max-missed {a figure over its max row is held to 3 % alone} -body {
    bound eps_s 0.3 {eps_s {0.25 {}}}
} -result {0.009 {3 %, past its limit}}

test allowed-max-at-limit {a figure at its max row is held to 3 % alone} -body {
    bound eps_s 0.25 {eps_s {0.25 {}}}
} -result {0.0075 {3 %, past its limit}}

# SPICE numbers
test number-scaled {numbers with and without a scale} -body {
    lmap text {0.1n 50p 2u 1e-5 3} {format %.6g [spice_number $text]}
} -result {1e-10 5e-11 2e-06 1e-05 3}

foreach {name text} {letters abc bad-suffix 0.1x points 1.2.3 empty {} negative -1n zero 0 zero-scaled 0.0n} {
    test number-$name "'$text' is refused" -body {
        child [list spice_number $text]
    } -result [list 1 {} "step_study: not a positive SPICE number: $text"]
}

# Figures of a signoff folder
test figures-good {figures, time points and seconds of a run folder with two ngspice runs} -body {
    lassign [figures $cases/good] found points seconds
    list [dict get $found eps_s] [dict get $found eps_g_signed] [dict size $found] $points [format %.2f $seconds]
} -result {0.0106 -0.1698 4 20000 4.75}

test figures-no-command {a folder without command.log} -body {
    child [list figures $cases/no_command]
} -result [list 1 {} "step_study: $cases/no_command holds no command log"]

test figures-garbled {a figure that is not a number} -body {
    child [list figures $cases/garbled_figure]
} -result [list 1 {} "step_study: eps_g is not a number in $cases/garbled_figure/tt_fs_8000000.0: 0.16.98"]

test figures-no-rows {a run.log without data rows} -body {
    child [list figures $cases/no_rows]
} -result [list 1 {} "step_study: $cases/no_rows/tt_fs_8000000.0/transfer/run.log gives no data rows or elapsed time"]

test figures-none {a command.log with no figure} -body {
    child [list figures $cases/no_figure]
} -result [list 1 {} "step_study: no figure in $cases/no_figure/tt_fs_8000000.0/command.log"]

test figures-no-run-log {a run folder with no ngspice log} -body {
    child [list figures $cases/no_run_log]
} -result [list 1 {} "step_study: no ngspice log under $cases/no_run_log/tt_fs_8000000.0"]

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
