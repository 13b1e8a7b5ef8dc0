# CI cost table

# Testbench and analysis of each run folder, by bench and deck folder. A plain
# deck runs in its corner folder, so its key is the bench alone. A run folder
# that matches no row stops the script, to avoid leaving out a new deck.
set testbenches {
    memcell/settle*        memcell_settle      tran
    memcell/transfer       memcell_transfer    tran
    integrator/integrator  memcell_integrator  tran
    noise                  memcell_noise       noise
    bias/enable            bias_start          tran
    bias/ramp              bias_start          tran
}

# make test steps that run the same command as a fault's build or command
set command_steps {
    {make layout}                                     {layout}
    {make netlist layout}                             {netlist layout}
    {tclsh tests/ossizer/acceptance.tcl}              {acceptance}
    {checks/run_guard_ring.sh signoff/si_bpdsm.toml}  {guard-ring}
}

# Lines of the hand checks' step logs that start an ngspice job
set job_lines {
    memcell_handcheck     {^handcheck: running (\S+)$}
    memcell_eps_s_window  {^handcheck: running (\S+)$}
    cm_handcheck          {^cm_handcheck: (operating point|integrator bench) at }
    noise_handcheck       {^noise_handcheck: running (\S+)/run\.sp$}
    extracted_run         {^== (\S+)$}
}

# Testbench of each job, by step and job. A runner job runs the memory-cell
# decks that signoff's spec ran at the corner in its name.
set job_benches {
    {memcell_handcheck runner_*}           runner
    {memcell_handcheck transfer_tt}        memcell_transfer
    {memcell_handcheck settle_ss}          memcell_settle
    {memcell_handcheck op_*}               {operating point}
    {memcell_eps_s_window settle_ss}       memcell_settle
    {memcell_eps_s_window op_*}            {operating point}
    {cm_handcheck {operating point}}       {operating point}
    {cm_handcheck {integrator bench}}      memcell_integrator
    {noise_handcheck bench}                memcell_noise
    {noise_handcheck lone}                 {noise of one cell}
    {extracted_run *}                      {review deck}
}

# Headers of tests/run.sh that report rather than time a step
set reports {{signoff verdict} {open items (signoff/pending)} {listed misses (not counted as failures)} failures}

set signoff_checks {drc lvs pex spec faults}

proc fail {message} {
    puts stderr "ci_costs: $message"
    exit 1
}

proc say {message} {
    puts stderr "ci_costs: $message"
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Value of a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?([a-z]*)$} $text -> mantissa exponent suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    if {$suffix ne {} && ![dict exists $scales $suffix]} {
        error "not a number: $text"
    }
    set number $mantissa$exponent
    expr {double($number) * ($suffix eq {} ? 1.0 : [dict get $scales $suffix])}
}

# Value of a SPICE expression over the .param values of a deck
proc spice_value {text parameters {seen {}}} {
    set text [string trim $text]
    regexp {^\{(.*)\}$} $text -> text
    set tcl {}
    set rest $text
    while {[set rest [string trimleft $rest]] ne {}} {
        if {[regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?[a-z]*} $rest token]} {
            append tcl " [format %.17e [spice_number $token]]"
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest token]} {
            set name [string tolower $token]
            if {![dict exists $parameters $name]} {
                error "unknown name $token in $text"
            }
            if {$name in $seen} {
                error "$token is defined through itself"
            }
            append tcl " ([format %.17e [spice_value [dict get $parameters $name] $parameters [linsert $seen end $name]]])"
        } elseif {[regexp {^[-+*/()]} $rest token]} {
            append tcl " $token"
        } else {
            error "cannot evaluate $text"
        }
        set rest [string range $rest [string length $token] end]
    }
    if {$tcl eq {} || [catch {expr $tcl} value] || ![string is double -strict $value]
            || [string tolower $value] in {inf -inf nan}} {
        error "cannot evaluate $text"
    }
    return $value
}

# .param values of a deck, by lower-case name
proc deck_parameters {text} {
    set parameters [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[^\s\{\}]+)} $assignments] {
            dict set parameters [string tolower $name] $value
        }
    }
    return $parameters
}

# Simulated clock cycles of a deck: stop time of its .tran times fs
proc deck_cycles {path} {
    set text [slurp $path]
    set stops [regexp -all -inline -line -nocase {^\s*\.tran\s+(?:\{[^\}]*\}|\S+)\s+(\{[^\}]*\}|\S+)} $text]
    if {[llength $stops] != 2} {
        error "$path holds [expr {[llength $stops] / 2}] .tran lines, not one"
    }
    set parameters [deck_parameters $text]
    if {[catch {expr {[spice_value [lindex $stops 1] $parameters] * [spice_value fs $parameters]}} cycles]} {
        error "$path: $cycles"
    }
    if {$cycles <= 0} {
        error "$path: the .tran stops at no clock cycle"
    }
    return $cycles
}

# Data rows and elapsed seconds of one ngspice log; an AC noise log gives no elapsed time
proc run_figures {path analysis} {
    set text [slurp $path]
    set rows {}
    foreach {- count} [regexp -all -inline -line {^No\. of Data Rows : ([0-9]+)\s*$} $text] {
        if {$rows eq {} || $count > $rows} {
            set rows $count
        }
    }
    if {$rows eq {}} {
        error "$path gives no data rows"
    }
    set elapsed [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)\s*$} $text]
    if {$analysis eq "noise"} {
        return [list $rows {}]
    }
    if {$elapsed eq {}} {
        error "$path gives no elapsed time"
    }
    set seconds [lindex $elapsed end]
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "$path: elapsed time is not a number: $seconds"
    }
    list $rows $seconds
}

# Testbench and analysis of a run folder, by its bench and deck
proc testbench_of {key path} {
    foreach {pattern testbench analysis} $::testbenches {
        if {[string match $pattern $key]} {
            return [list $testbench $analysis]
        }
    }
    error "run folder $path ($key) is in no row of the testbench table of ci_costs.tcl"
}

# One ngspice run of a bench: its testbench, corner, sample, rows, seconds and cycles
proc read_run {folder key corner sample} {
    lassign [testbench_of $key $folder] testbench analysis
    lassign [run_figures [file join $folder run.log] $analysis] rows seconds
    set cycles {}
    if {$analysis eq "tran"} {
        set deck [file join $folder deck.spice]
        if {![file exists $deck]} {
            set deck [file join $folder run.sp]
        }
        set cycles [deck_cycles $deck]
    }
    dict create folder $folder bench [lindex [split $key /] 0] testbench $testbench corner $corner \
        sample $sample rows $rows seconds $seconds cycles $cycles
}

# Runs of a spec folder as jobs, one job for each corner folder of a bench
proc read_spec {spec} {
    if {![file isdirectory $spec]} {
        error "no spec folder $spec"
    }
    set jobs {}
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        foreach place [lsort -dictionary [glob -nocomplain -type d -directory $bench *]] {
            set name [file tail $place]
            if {![regexp {^([A-Za-z0-9]+)_} $name -> corner]} {
                error "corner folder $place does not begin with a corner"
            }
            set sample [regexp {_sample_[0-9]+$} $name]
            set runs {}
            if {[file exists [file join $place run.log]]} {
                lappend runs [read_run $place [file tail $bench] $corner $sample]
            }
            foreach deck [lsort [glob -nocomplain -type d -directory $place *]] {
                lappend runs [read_run $deck [file tail $bench]/[file tail $deck] $corner $sample]
            }
            if {$runs eq {}} {
                error "corner folder $place holds no run"
            }
            lappend jobs [list [file tail $bench]/$name $runs [start_of $place]]
        }
    }
    if {$jobs eq {}} {
        error "spec folder $spec holds no bench"
    }
    return $jobs
}

proc job_seconds {runs} {
    set total 0.0
    foreach run $runs {
        if {[dict get $run seconds] ne {}} {
            set total [expr {$total + [dict get $run seconds]}]
        }
    }
    return $total
}

# Steps of a test log with the seconds printed under each, in order. A step
# that .ci/run runs itself may print no time, and is then given as {}.
proc read_steps {text path {timed 1}} {
    set lines [split $text \n]
    set steps {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {![regexp {^== (.+)$} [lindex $lines $index] -> name]} {
            continue
        }
        if {$name in $::reports || [string match {CI wall time:*} $name]} {
            continue
        }
        set seconds {}
        for {set next [expr {$index + 1}]} {$next < [llength $lines]} {incr next} {
            set line [lindex $lines $next]
            if {[string match "== *" $line] || [regexp {^   \(([0-9]+) s\)$} $line -> seconds]} {
                break
            }
        }
        if {$seconds eq {} && $timed} {
            error "$path: step $name gives no time"
        }
        lappend steps $name $seconds
    }
    if {$steps eq {} && $timed} {
        error "$path holds no step"
    }
    return $steps
}

# Seconds of each check that signoff.log reports with a time
proc read_signoff {path} {
    set checks [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(?:PASS|FAIL|OPEN)\s+(\S+)\s.*, ([0-9]+(?:\.[0-9]+)?) s$} $line -> check seconds]} {
            dict set checks $check $seconds
        }
    }
    foreach check $::signoff_checks {
        if {![dict exists $checks $check]} {
            error "$path has no line with the seconds of $check"
        }
    }
    return $checks
}

# Command that signoff ran, from a .cmd file
proc command_of {path} {
    set text [string trim [slurp $path]]
    if {[regexp {bash -eo pipefail -c '([^']*)'$} $text -> command]} {
        return $command
    }
    if {[regexp {signoff run \S+ --only =(\S+)} $text -> check]} {
        return "signoff $check"
    }
    error "$path: no command found in '$text'"
}

# Seconds that make test's steps took for the command a fault runs
proc command_seconds {command steps} {
    if {![dict exists $::command_steps $command]} {
        error "fault command '$command' has no make test step in the table of ci_costs.tcl"
    }
    set total 0
    foreach step [dict get $::command_steps $command] {
        if {![dict exists $steps $step]} {
            error "ci-test.log has no step $step, which prices the fault command '$command'"
        }
        incr total [dict get $steps $step]
    }
    return $total
}

# Jobs of the faults: each clean run and each fault, with the seconds it costs
proc read_faults {folder steps checks} {
    if {![file isdirectory $folder]} {
        error "no faults folder $folder"
    }
    set jobs {}
    set runs {}
    foreach clean [lsort [glob -nocomplain -directory $folder clean-*.log.cmd]] {
        set command [command_of $clean]
        set seconds [command_seconds $command $steps]
        lappend jobs [list "clean ([dict get $::command_steps $command])" $seconds [file mtime $clean]]
    }
    foreach fault [lsort [glob -nocomplain -type d -directory $folder *]] {
        set name [file tail $fault]
        set seconds 0.0
        if {[file exists [file join $fault build.log.cmd]]} {
            set seconds [expr {$seconds + [command_seconds [command_of [file join $fault build.log.cmd]] $steps]}]
        }
        if {[file exists [file join $fault command.log.cmd]]} {
            set seconds [expr {$seconds + [command_seconds [command_of [file join $fault command.log.cmd]] $steps]}]
        } elseif {[file exists [file join $fault run.log.cmd]]} {
            set check [lindex [command_of [file join $fault run.log.cmd]] 1]

            # A spec re-run goes one deck at a time (-j 1), so the fault costs the sum of its runs
            if {$check eq "spec"} {
                foreach job [read_spec [file join $fault run spec]] {
                    lassign $job - jobruns
                    set seconds [expr {$seconds + [job_seconds $jobruns]}]
                    lappend runs {*}$jobruns
                }
            } elseif {[dict exists $checks $check]} {
                set seconds [expr {$seconds + [dict get $checks $check]}]
            } else {
                error "$fault re-runs $check, which signoff.log gives no seconds for"
            }
        } else {
            error "$fault has neither a command.log.cmd nor a run.log.cmd"
        }
        lappend jobs [list $name $seconds [start_of $fault]]
    }
    if {$jobs eq {}} {
        error "faults folder $folder holds no fault"
    }
    list $jobs $runs
}

# Jobs that the hand checks and review decks start, from their step logs
proc read_jobs {folder} {
    set jobs {}
    foreach {step pattern} $::job_lines {
        set lines [split [slurp [file join $folder $step.log]] \n]
        for {set index 0} {$index < [llength $lines]} {incr index} {
            if {![regexp $pattern [lindex $lines $index] -> job]} {
                continue
            }
            if {$step eq "extracted_run" && [string match {   skipped:*} [lindex $lines $index+1]]} {
                continue
            }
            set testbench {}
            foreach {key bench} $::job_benches {
                lassign $key job_step job_pattern
                if {$job_step eq $step && [string match $job_pattern $job]} {
                    set testbench $bench
                    break
                }
            }
            if {$testbench eq {}} {
                error "$step.log starts job $job, which is in no row of the job table of ci_costs.tcl"
            }
            set seconds {}
            foreach line $lines {
                if {[regexp {^handcheck: (\S+) (?:done|failed) after ([0-9]+) s$} $line -> done after] && $done eq $job} {
                    set seconds $after
                    break
                }
            }
            lappend jobs [list $step $job $testbench $seconds]
        }
    }
    return $jobs
}

# Model of a phase that signoff runs on two cores: its jobs in the order they
# started, each on the core that is free first
proc phase_model {jobs} {
    set total 0.0
    set longest 0.0
    set name {}
    foreach job $jobs {
        lassign $job job_name seconds
        set total [expr {$total + $seconds}]
        if {$seconds > $longest} {
            set longest $seconds
            set name $job_name
        }
    }
    set cores {0.0 0.0}
    foreach job [lsort -integer -index 2 [lsort -dictionary -index 0 $jobs]] {
        set free [lsort -real $cores]
        set cores [list [expr {[lindex $free 0] + [lindex $job 1]}] [lindex $free 1]]
    }
    list $total [expr {$total / 2.0}] $longest $name [tcl::mathfunc::max {*}$cores]
}

# Start of a job, the oldest file that signoff wrote in its folder or the folders in it
proc start_of {folder} {
    set paths [concat [glob -nocomplain -type f -directory $folder *] [glob -nocomplain -type f -directory $folder */*]]
    set times [lmap path $paths {file mtime $path}]
    if {$times eq {}} {
        error "$folder holds no file to tell when its job started"
    }
    tcl::mathfunc::min {*}$times
}

proc row {cells} {
    return "| [join $cells { | }] |"
}

proc figure {value format} {
    if {$value eq {}} {
        return –
    }
    format $format $value
}

# Read every input of a finished CI run
proc read_build {build output} {
    set ci_log [file join $build ci-test.log]
    set steps [read_steps [slurp $ci_log] $ci_log]
    if {![dict exists $steps signoff]} {
        error "$ci_log has no signoff step"
    }
    say "[expr {[llength $steps] / 2}] steps of make test read from $ci_log"

    # Take the wall time from ci-test.log, else from the output of .ci/run,
    # which also times the install ahead of make test
    set wall {}
    regexp -line {^== CI wall time: ([0-9]+) s$} [slurp $ci_log] -> wall
    set before {}
    if {$output ne {}} {
        set text [slurp $output]
        if {$wall eq {} && ![regexp -line {^== CI wall time: ([0-9]+) s$} $text -> wall]} {
            error "$output gives no CI wall time"
        }
        if {![regexp {^(.*?)\n== make test\n} $text -> head]} {
            error "$output has no make test section"
        }
        set before [read_steps $head $output 0]
    }
    if {$wall eq {}} {
        error "$ci_log gives no CI wall time, so give the output of .ci/run as the second argument"
    }

    set checks [read_signoff [file join $build tests signoff.log]]
    set signoff [file join $build signoff si_bpdsm]

    # Read the spec as jobs of runs
    set spec_jobs {}
    set spec_runs {}
    foreach job [read_spec [file join $signoff spec]] {
        lassign $job name runs start
        lappend spec_jobs [list $name [job_seconds $runs] $start]
        lappend spec_runs {*}$runs
    }
    say "[llength $spec_runs] spec runs read in [llength $spec_jobs] corner folders"

    lassign [read_faults [file join $signoff faults] $steps $checks] fault_jobs fault_runs
    say "[llength $fault_jobs] fault jobs read, [llength $fault_runs] ngspice runs among them"

    set jobs [read_jobs [file join $build tests]]
    say "[llength $jobs] jobs of the hand checks and review decks read"

    dict create wall $wall steps [concat $before $steps] checks $checks spec_jobs $spec_jobs \
        spec_runs $spec_runs faults_jobs $fault_jobs fault_runs $fault_runs jobs $jobs
}

# Runs that the hand checks start, by testbench. A runner job runs the
# memcell decks that signoff's spec ran at the corner in its name.
proc hand_runs {jobs spec_runs} {
    set hand [dict create]
    foreach job $jobs {
        lassign $job step name testbench
        if {$testbench ne "runner"} {
            dict incr hand $testbench
            continue
        }
        set corner [lindex [split $name _] end]
        set found 0
        foreach run $spec_runs {
            if {[dict get $run bench] eq "memcell" && [dict get $run corner] eq $corner && ![dict get $run sample]} {
                dict incr hand [dict get $run testbench]
                incr found
            }
        }
        if {!$found} {
            error "$step starts $name, but signoff's spec ran no memcell deck at $corner"
        }
    }
    return $hand
}

proc mean {runs key} {
    set total 0.0
    foreach run $runs {
        set total [expr {$total + [dict get $run $key]}]
    }
    expr {$total / [llength $runs]}
}

proc testbench_table {inputs} {
    set hand [hand_runs [dict get $inputs jobs] [dict get $inputs spec_runs]]
    set names {}
    foreach {- testbench -} $::testbenches {
        if {$testbench ni $names} {
            lappend names $testbench
        }
    }
    set lines [list "Testbenches on the extracted netlist in signoff. The figures at tt are the mean over the testbench's sample-free decks at tt in the spec. The cycles of a run are the stop time of its .tran times the fs of its deck. The run counts take every ngspice run of the testbench in CI, and a hand check's runner counts as the memcell decks that the spec ran at its corner. Core seconds add the elapsed time of every run in signoff (spec and faults)." {}]
    lappend lines [row {Testbench {Decks at tt} {s a run at tt} {Cycles a run} {s a cycle} {Points a cycle} {Spec corners} {Spec samples} {Fault runs} {Hand-check runs} {Core s}}]
    lappend lines [row {--- ---: ---: ---: ---: ---: ---: ---: ---: ---: ---:}]
    set totals {0 0 0 0 0.0}
    set untimed {}
    foreach testbench $names {
        set counts [list 0 0 0 [expr {[dict exists $hand $testbench] ? [dict get $hand $testbench] : 0}]]
        set core 0.0
        set tt {}
        foreach source {spec_runs fault_runs} {
            foreach run [dict get $inputs $source] {
                if {[dict get $run testbench] ne $testbench} {
                    continue
                }
                if {$source eq "fault_runs"} {
                    lset counts 2 [expr {[lindex $counts 2] + 1}]
                } elseif {[dict get $run sample]} {
                    lset counts 1 [expr {[lindex $counts 1] + 1}]
                } else {
                    lset counts 0 [expr {[lindex $counts 0] + 1}]
                    if {[dict get $run corner] eq "tt"} {
                        lappend tt $run
                    }
                }
                if {[dict get $run seconds] ne {}} {
                    set core [expr {$core + [dict get $run seconds]}]
                }
            }
        }
        if {[tcl::mathop::+ {*}$counts] == 0} {
            continue
        }
        if {$tt eq {}} {
            error "the spec holds no sample-free tt run of $testbench"
        }

        # Average the decks at tt, then divide by the cycles
        set seconds {}
        set cycles {}
        set per_cycle {}
        set points {}
        if {[dict get [lindex $tt 0] seconds] ne {}} {
            set seconds [mean $tt seconds]
        } else {
            lappend untimed $testbench
        }
        if {[dict get [lindex $tt 0] cycles] ne {}} {
            set cycles [mean $tt cycles]
            set points [expr {[mean $tt rows] / $cycles}]
            if {$seconds ne {}} {
                set per_cycle [expr {$seconds / $cycles}]
            }
        }
        lappend lines [row [list $testbench [llength $tt] [figure $seconds %.1f] [figure $cycles %.2f] \
            [figure $per_cycle %.2f] [figure $points %.0f] {*}$counts [format %.0f $core]]]
        set totals [lmap total $totals value [concat $counts $core] {expr {$total + $value}}]
    }
    lappend lines [row [list total {} {} {} {} {} {*}[lrange $totals 0 3] [format %.0f [lindex $totals 4]]]]
    foreach testbench $untimed {
        lappend lines {} "$testbench runs an AC noise analysis, whose log gives no elapsed time. Its runs are counted and add 0 s."
    }
    return $lines
}

proc job_table {inputs} {
    set lines [list "ngspice jobs that the hand checks and the review decks start under make test, from their step logs. A job's seconds are given where its step log prints them." {}]
    lappend lines [row {Step Job Testbench s}] [row {--- --- --- ---:}]
    foreach job [dict get $inputs jobs] {
        lassign $job step name testbench seconds
        if {$testbench eq "runner"} {
            set testbench "memcell decks at [lindex [split $name _] end]"
        }
        lappend lines [row [list $step $name $testbench [figure $seconds %.0f]]]
    }
    return $lines
}

# Predict the wall time. The steps of make test run one after another and
# count as printed, except signoff, which is the sum of its checks: drc, lvs
# and pex as signoff.log prints them, spec and faults by phase_model.
proc cost_tables {inputs} {
    set checks [dict get $inputs checks]
    set phases [dict create]
    foreach phase {spec faults} {
        dict set phases $phase [phase_model [dict get $inputs ${phase}_jobs]]
    }

    set lines [list "Steps of CI, one after another. The model takes each step as printed, except signoff, which it builds from its checks: drc, lvs and pex as signoff.log prints them, spec and faults from their runs as the next table shows." {}]
    lappend lines [row {Step {Printed s} {Model s}}] [row {--- ---: ---:}]
    set predicted 0.0
    set plain 0.0
    foreach {name seconds} [dict get $inputs steps] {
        if {$seconds eq {}} {
            lappend lines [row [list $name "not printed" 0]]
        } elseif {$name ne "signoff"} {
            lappend lines [row [list $name $seconds $seconds]]
            set predicted [expr {$predicted + $seconds}]
            set plain [expr {$plain + $seconds}]
        } else {
            set parts {}
            set model 0.0
            foreach check $::signoff_checks {
                set printed [dict get $checks $check]
                set part $printed
                set half $printed
                if {[dict exists $phases $check]} {
                    lassign [dict get $phases $check] - half - - part
                }
                set model [expr {$model + $part}]
                set plain [expr {$plain + $half}]
                lappend parts [row [list "signoff: $check" $printed [format %.0f $part]]]
            }
            lappend lines [row [list signoff $seconds [format %.0f $model]]] {*}$parts
            set predicted [expr {$predicted + $model}]
        }
    }

    lappend lines {} "Spec and faults, each run as jobs on two cores. A spec job is one corner folder of a bench and costs the elapsed seconds of its ngspice runs. A fault job is one fault or one clean run. Its build and command cost what the same command took as a step of make test, a re-run of the spec costs its runs one after another, and a re-run of lvs costs what signoff.log prints for lvs. A phase places its jobs in the order they started, each on the core that is free first, and lasts until the later core is done. Half the job-seconds is the least it could take." {}
    lappend lines [row {Phase Jobs Job-s {Half s} {Longest job} {Longest s} {Model s} {Printed s}}]
    lappend lines [row {--- ---: ---: ---: --- ---: ---: ---:}]
    foreach phase {spec faults} {
        lassign [dict get $phases $phase] total half longest name model
        lappend lines [row [list $phase [llength [dict get $inputs ${phase}_jobs]] [format %.1f $total] [format %.1f $half] \
            $name [format %.1f $longest] [format %.1f $model] [dict get $checks $phase]]]
    }

    set wall [dict get $inputs wall]
    lappend lines {} "CI wall time, predicted and measured." {}
    lappend lines [row {{} s {Ratio to measured}}] [row {--- ---: ---:}]
    lappend lines [row [list model [format %.0f $predicted] [format %.3f [expr {$predicted / $wall}]]]]
    lappend lines [row [list "half the job-seconds of spec and faults" [format %.0f $plain] [format %.3f [expr {$plain / $wall}]]]]
    lappend lines [row [list measured $wall 1.000]]
    return $lines
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: ci_costs.tcl BUILD \[CI_OUTPUT\] (the build folder of a finished CI run, and the output of .ci/run when build/ci-test.log lacks the CI wall time)"
}
if {[catch {read_build [lindex $argv 0] [lindex $argv 1]} inputs]} {
    fail $inputs
}
if {[catch {concat [testbench_table $inputs] {{}} [job_table $inputs] {{}} [cost_tables $inputs]} lines]} {
    fail $lines
}
puts [join $lines \n]
