# CI cost table

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set top [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $top doc ci_costs.tcl]
set cases [file join $top tests cases ci_costs]
set scratch [file join $top build tests ci_costs]
source $script

# Copy the fake build folder, change it, and return its path
# A copy of the fake build folder, every file written at one second, then changed
proc variant {name change} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases ci_build] $folder
    set build [file join $folder ci_build]

    # Give each log its own name, because logs are kept as NAME.log.txt
    foreach path [files $build] {
        if {[string match *.log.txt $path]} {
            file rename $path [file rootname $path]
        }
    }
    foreach path [files $build] {
        file mtime $path 1000000000
    }
    apply [list {build} $change] $build
    return $build
}

proc files {folder} {
    set found [glob -nocomplain -type f -directory $folder *]
    foreach inner [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[files $inner]
    }
    return $found
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc edit {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    spit $path [string map [list $from $to] $text]
}

# Run the script on a build folder and return its exit status and output lines
proc costs {build args} {
    set status [catch {exec tclsh $::script $build {*}$args 2>@1} output]
    set lines [split $output \n]
    list $status $lines
}

proc message {result} {
    lindex [lsearch -all -inline -glob [lindex $result 1] {ci_costs: *}] end
}

proc line {result pattern} {
    lsearch -inline -glob [lindex $result 1] $pattern
}

set memcell signoff/si_bpdsm/spec/memcell
set output [file join $cases ci_output.txt]

# SPICE numbers and expressions
test number-suffixes {scale suffixes in either case} -body {
    lmap text {8meg 1.5k 2.5n 20u 0.6N 3p 7f 2m 1e-9 5. .5 1G} {format %.6g [spice_number $text]}
} -result {8e+06 1500 2.5e-09 2e-05 6e-10 3e-12 7e-15 0.002 1e-09 5 0.5 1e+09}

test expression-braces {a braced expression over other parameters} -body {
    set parameters [deck_parameters ".param vdd=1.8 fs=8meg\n.param gap=2.5n tw={0.5/fs-gap} tend={ 2 * tw + gap }\n"]
    lmap name {tw tend} {format %.6g [spice_value [dict get $parameters $name] $parameters]}
} -result {6e-08 1.225e-07}

test expression-integers {1/2 is a half, not an integer quotient} -body {
    spice_value {{1/2}} {}
} -result 0.5

foreach {name text message} {
    unknown  {{2*tcyc}}  {unknown name tcyc*}
    garbled  {1.2.3}     {cannot evaluate 1.2.3}
    suffix   {5x}        {not a number: 5x}
    exponent {2e}        {not a number: 2e}
    function {max(1,2)}  {unknown name max*}
    empty    {{}}        {cannot evaluate*}
    itself   {{a}}       {a is defined through itself}
} {
    test expression-$name "the expression $text is refused" -body {
        list [catch {spice_value $text {a {a+1}}} result] [string match $message $result]
    } -result {1 1}
}

# Decks and logs
test deck-two-trans {a deck with two .tran lines is refused} -body {
    set path [file join $scratch two.spice]
    spit $path ".param fs=8meg\n.tran 0.1n 1u\n.tran 0.1n 2u\n"
    list [catch {deck_cycles $path} result] [string match {*2 .tran lines, not one} $result]
} -result {1 1}

test deck-no-fs {a deck without fs is refused} -body {
    set path [file join $scratch nofs.spice]
    spit $path ".param tend=1u\n.tran 0.1n {tend}\n"
    list [catch {deck_cycles $path} result] [string match {*unknown name fs*} $result]
} -result {1 1}

set plain [variant plain {}]

test rows-greatest-last {the greatest data rows when they come last} -body {
    run_figures [file join $plain $memcell tt_fs_8000000.0 settle_050 run.log] tran
} -result {12000 20.000}

test rows-greatest-first {the greatest data rows when they come first} -body {
    run_figures [file join $plain $memcell tt_fs_8000000.0 settle_100 run.log] tran
} -result {14000 24.000}

test noise-untimed {an AC noise log needs no elapsed time} -body {
    run_figures [file join $plain signoff/si_bpdsm/spec/noise/tt_bw_10000.0_fs_8000000.0 run.log] noise
} -result {161 {}}

foreach {name text message} {
    no-rows     "Total elapsed time (seconds) = 20.000 \n"                           {*gives no data rows}
    no-elapsed  "No. of Data Rows : 12000\n"                                         {*gives no elapsed time}
    garbled     "No. of Data Rows : 12000\nTotal elapsed time (seconds) = 2o.0 \n"   {*not a number: 2o.0}
} {
    test log-$name "a transient log that is $name is refused" -body {
        set path [file join $scratch $name.log]
        spit $path $text
        list [catch {run_figures $path tran} result] [string match $message $result]
    } -result {1 1}
}

# Jobs placed in the order they started, each on the core free first:
# a 10 and b 10 first, then c 30 on the core free at 10, so 40; with c first,
# a and b share the other core, so 30
test order-longest-last {the longest job starting last runs alone at the end} -body {
    phase_model {{c 30 3} {a 10 1} {b 10 2}}
} -result {50.0 25.0 30 c 40.0}

test order-longest-first {the longest job starting first leaves the others the second core} -body {
    phase_model {{a 10 2} {b 10 3} {c 30 1}}
} -result {50.0 25.0 30 c 30.0}

test order-ties {jobs that start in the same second go by name} -body {
    list [phase_model {{c 30 1} {a 10 1} {b 10 1}}] [phase_model {{b 10 1} {c 30 1} {a 10 1}}]
} -result {{50.0 25.0 30 c 40.0} {50.0 25.0 30 c 40.0}}

test start-empty {a job folder with no file is refused} -body {
    file mkdir [file join $scratch empty_job]
    list [catch {start_of [file join $scratch empty_job]} message] [string match {*holds no file to tell when its job started} $message]
} -result {1 1}

# Whole run on the fake build folder. Settle at tt has two decks of 10 cycles
# (tend 10/fs and 20 half periods): mean 22 s and 13000 rows, so 2.2 s and
# 1300 points a cycle. Runner_tt runs settle_050, settle_100 and transfer, and
# settle_ss adds one, so 3 hand-check runs. Core seconds 20 + 24 + 26 + 28 = 98.
set whole [costs [variant whole {}] $output]

test whole-status {the fake build folder is read} -body {
    lindex $whole 0
} -result 0

test whole-settle {settle row} -body {
    line $whole {| memcell_settle |*}
} -result {| memcell_settle | 2 | 22.0 | 10.00 | 2.20 | 1300 | 3 | 0 | 1 | 3 | 98 |}

# Integrator: 51 cycles of 1/fs in 153 s and 76500 rows, so 3 s and 1500 points a cycle
test whole-integrator {integrator row} -body {
    line $whole {| memcell_integrator |*}
} -result {| memcell_integrator | 1 | 153.0 | 51.00 | 3.00 | 1500 | 1 | 0 | 0 | 1 | 153 |}

# Spec jobs, all started in one second, so by name: integrator 153 on one
# core, memcell ss 26, tt 74, sample 32 and noise 0 on the other (132), so 153
test whole-spec {spec on two cores} -body {
    line $whole {| spec |*}
} -result {| spec | 5 | 285.0 | 142.5 | integrator/tt_fs_8000000.0 | 153.0 | 153.0 | 250 |}

# Fault jobs by name: clean acceptance 40 on one core, memw_halved (netlist 1 +
# layout 3 + run 28) 32, regfb_open_lvs (layout 3 + lvs 2) 5 and xi1_eps_s_3 40
# on the other, so 77
test whole-faults {faults on two cores} -body {
    line $whole {| faults |*}
} -result {| faults | 4 | 117.0 | 58.5 | clean (acceptance) | 40.0 | 77.0 | 120 |}

# Install 5 + steps 174 + drc, lvs, pex 13 + 153 + 77 = 422 against 500;
# with half the job-seconds, 5 + 174 + 13 + 142.5 + 58.5 = 393
test whole-total {model against the measured wall time} -body {
    list [line $whole {| model |*}] [line $whole {| half the job-seconds*}] [line $whole {| measured |*}]
} -result {{| model | 422 | 0.844 |} {| half the job-seconds of spec and faults | 393 | 0.786 |} {| measured | 500 | 1.000 |}}

# The integrator started last: memcell ss 26 and tt 74 first, the sample and
# noise after ss (58), then the integrator on that core, so 58 + 153 = 211
test late-integrator {a long job that starts last lengthens the phase} -body {
    set build [variant late {
        foreach path [files [file join $build signoff si_bpdsm spec integrator]] {
            file mtime $path 1000000100
        }
    }]
    line [costs $build $::output] {| spec |*}
} -result {| spec | 5 | 285.0 | 142.5 | integrator/tt_fs_8000000.0 | 153.0 | 211.0 | 250 |}

# Without the output of .ci/run the install is left out: 422 - 5 = 417 against 500
test wall-in-log {a wall time in ci-test.log needs no second argument} -body {
    set build [variant wall {
        set channel [open [file join $build ci-test.log] a]
        puts $channel "== CI wall time: 500 s"
        close $channel
    }]
    line [costs $build] {| model |*}
} -result {| model | 417 | 0.834 |}

# Missing and garbled inputs
foreach {name change arguments expected} {
    no-wall {} {} {*gives no CI wall time, so give the output of .ci/run as the second argument}
    no-output {} {absent.txt} {*cannot read absent.txt}
    no-ci-log {file delete [file join $build ci-test.log]} {$output} {*cannot read *ci-test.log}
    step-time {edit [file join $build ci-test.log] "   (3 s)" "   (3s)"} {$output} {*step layout gives no time}
    no-faults-line {edit [file join $build tests signoff.log] "PASS  faults       3 of 3 items passed, 120 s\n" ""} {$output} {*has no line with the seconds of faults}
    unknown-run {spit [file join $build $::memcell tt_fs_8000000.0 hold run.log] "No. of Data Rows : 10\n"} {$output} {*run folder * (memcell/hold) is in no row of the testbench table*}
    empty-corner {file mkdir [file join $build $::memcell ff_fs_8000000.0]} {$output} {*ff_fs_8000000.0 holds no run}
    spec-no-rows {edit [file join $build $::memcell tt_fs_8000000.0 transfer run.log] "No. of Data Rows : 6000\n" ""} {$output} {*transfer/run.log gives no data rows}
    spec-no-elapsed {edit [file join $build $::memcell tt_fs_8000000.0_sample_1 transfer run.log] "Total elapsed time (seconds) = 32.000 \n" ""} {$output} {*transfer/run.log gives no elapsed time}
    deck-garbled {edit [file join $build $::memcell tt_fs_8000000.0 transfer deck.spice] "{4*tcyc}" "{4*tcyc)}"} {$output} {*deck.spice: cannot evaluate 4*tcyc)}
    fault-command {edit [file join $build signoff/si_bpdsm/faults/xi1_eps_s_3/command.log.cmd] "acceptance.tcl" "other.tcl"} {$output} {*fault command 'tclsh tests/ossizer/other.tcl' has no make test step*}
    fault-empty {file mkdir [file join $build signoff/si_bpdsm/faults/stray]} {$output} {*stray has neither a command.log.cmd nor a run.log.cmd}
    hand-job {edit [file join $build tests memcell_handcheck.log] "running transfer_tt" "running hold_tt"} {$output} {*starts job hold_tt, which is in no row of the job table*}
    hand-corner {edit [file join $build tests memcell_handcheck.log] "running runner_tt" "running runner_ff"} {$output} {*ran no memcell deck at ff}
    no-hand-log {file delete [file join $build tests cm_handcheck.log]} {$output} {*cannot read *cm_handcheck.log}
} {
    test refuse-$name "the script refuses a build folder with $name" -body {
        set result [costs [variant $name $change] {*}[subst $arguments]]
        list [lindex $result 0] [string match "ci_costs: $expected" [message $result]]
    } -result {1 1}
}

test output-no-make-test {an output of .ci/run without its make test section is refused} -body {
    set path [file join $scratch ci_output_short.txt]
    spit $path "== installing packages\n   (5 s)\n== CI wall time: 500 s\n"
    set result [costs [variant short {}] $path]
    list [lindex $result 0] [string match {ci_costs: *has no make test section} [message $result]]
} -result {1 1}

test usage {no argument is refused with the usage} -body {
    list [catch {exec tclsh $script 2>@1} output] [string match {ci_costs: usage:*} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
