# si_bias bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root xschem tb memcell_figures.tcl]
source [file join $root xschem tb integrator_figures.tcl]
source [file join $root xschem tb bias_figures.tcl]
set runner [file join $root xschem tb bias.tcl]
set cases [file join $root tests cases bias]

set scratch [file join $root build tests bias_figures]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned '$message'"
    }
    return $message
}

# Figures of a made-up log, printed as the bench prints them
proc enable_case {name} {
    ::bias_figures::enable [slurp [file join $::cases $name.log.txt]] 8e6 2.5e-9
}

proc ramp_case {name} {
    set finals [::bias_figures::finals [enable_case good]]
    ::bias_figures::ramp [slurp [file join $::cases $name.log.txt]] $finals 1.8
}

proc printed {figures names} {
    set lines [split [::bias_figures::report $figures] \n]
    join [lmap name $names {lsearch -inline $lines "$name = *"}] \n
}

# Limits of the rows of the bench, from the configuration
set script {import sys, tomllib
for row in tomllib.load(open(sys.argv[1], "rb")).get("spec", []):
    if row["figure"].startswith("bias."):
        print(row["name"], row["figure"][5:], row["max"])}
set limits [dict create]
foreach {row figure max} [exec python3 -c $script [file join $root signoff si_bpdsm.toml]] {
    dict set limits $figure $max
}

proc past {figures name} {
    expr {[dict get $figures $name] > [dict get $::limits $name]}
}

# Vectors and deck lines
test probes {each output reads its own 0 V source, the supply its source} -body {
    set probes [::bias_figures::probes]
    list [dict size $probes] [dict get $probes ibn1] [dict get $probes ibpq] [dict get $probes idd]
} -result {21 i(vibn1) i(vibpq) i(vddb)}

test enable-lines {samples from cycle 0 to 48, and EN and BIASOK through VDD/2} -body {
    set lines [split [::bias_figures::enable_lines 8e6 2.5e-9 1.8] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end-2] [lindex $lines end-1] [lindex $lines end]
} -result {1031 {.meas tran ibn1_0 find i(vibn1) at=1.225000e-07} {.meas tran idd_48 find i(vddb) at=6.122500e-06} {.meas tran en_rise when v(en)=0.9 rise=1} {.meas tran biasok_last when v(biasok)=0.9 rise=last}}

test ramp-lines {the last 500 ns of each output and BIASOK before the end} -body {
    set lines [split [::bias_figures::ramp_lines] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {21 {.meas tran ibn1_end avg i(vibn1) from={tstop-5e-07} to={tstop}} {.meas tran biasok_end find v(biasok) at={tstop-1n}}}

test control-lines {the rises of BIASOK are counted at VDD/2 and the run quits} -body {
    set lines [split [::bias_figures::control_lines 1.62] \n]
    list [lindex $lines 3] [lrange $lines end-2 end]
} -result {{let above = v(biasok) gt 0.81} {rusage quit .endc}}

# Least, greatest and worst
test extremes-rising {the least first and the greatest last} -body {
    ::bias_figures::extremes {ibn1 5.0e-6 ibn2 5.1e-6 ibn3 5.2e-6}
} -result {ibn1 5.0e-6 ibn3 5.2e-6}

test extremes-falling {the greatest first and the least last} -body {
    ::bias_figures::extremes {ibn1 5.2e-6 ibn2 5.1e-6 ibn3 5.0e-6}
} -result {ibn3 5.0e-6 ibn1 5.2e-6}

test extremes-empty {no values is an error} -body {
    refusal {::bias_figures::extremes {}}
} -result {no values to compare}

test deviation-later {a larger deviation later wins, with its sign} -body {
    lassign [::bias_figures::deviation {ibn1 5.2e-6 ibp1 4.7e-6} 5e-6] name value
    list $name [format %.4f $value]
} -result {ibp1 -0.0600}

test deviation-earlier {a larger deviation earlier wins, with its sign} -body {
    lassign [::bias_figures::deviation {ibn1 5.4e-6 ibp1 4.7e-6} 5e-6] name value
    list $name [format %.4f $value]
} -result {ibn1 0.0800}

test deviation-each {each value against its own reference} -body {
    lassign [::bias_figures::deviation {ibn1 5.05e-6 ibp1 4.0e-6} {ibn1 5e-6 ibp1 4.0e-6}] name value
    list $name [format %.4f $value]
} -result {ibn1 0.0100}

test deviation-zero {a reference of zero is an error} -body {
    refusal {::bias_figures::deviation {ibn1 5e-6} {ibn1 0}}
} -result {the reference of ibn1 is 0}

# EN-step run
test good-currents {final currents, their least and greatest, and the worst deviation, ibp falling to 4.90 uA} -body {
    printed [enable_case good] {ibn1_ua ibnq_ua ibp1_ua ibpq_ua ibn_min_ua ibn_max_ua ibp_min_ua ibp_max_ua out_dev_pct out_dev_signed_pct}
} -result {ibn1_ua = 5.00000
ibnq_ua = 5.09000
ibp1_ua = 4.99000
ibpq_ua = 4.90000
ibn_min_ua = 5.00000
ibn_max_ua = 5.09000
ibp_min_ua = 4.90000
ibp_max_ua = 4.99000
out_dev_pct = 2.0000
out_dev_signed_pct = -2.0000}

test reversed-currents {the same currents in the other order give the same least and greatest} -body {
    printed [enable_case reversed] {ibn1_ua ibnq_ua ibn_min_ua ibn_max_ua ibp_min_ua ibp_max_ua out_dev_signed_pct}
} -result {ibn1_ua = 5.09000
ibnq_ua = 5.00000
ibn_min_ua = 5.00000
ibn_max_ua = 5.09000
ibp_min_ua = 4.90000
ibp_max_ua = 4.99000
out_dev_signed_pct = -2.0000}

test good-supply {60 uA settled and 4 nA with EN low} -body {
    printed [enable_case good] {idd_on_ua idd_pd_na}
} -result {idd_on_ua = 60.00000
idd_pd_na = 4.0000}

test good-settle {ibn3 out of the band in cycle 2 after EN settles last, 372 ns after EN at 125.5 ns} -body {
    printed [enable_case good] {ibn1_settle_ns ibn3_settle_ns ibp7_settle_ns settle_ns settle_last biasok_ns biasok_rises}
} -result {ibn1_settle_ns = 122.0
ibn3_settle_ns = 372.0
ibp7_settle_ns = 247.0
settle_ns = 372.0
settle_last = 3
biasok_ns = 90.0
biasok_rises = 1}

test reversed-settle {ibp7 out of the band in cycle 2 settles last when it comes later in the list} -body {
    printed [enable_case reversed] {ibn3_settle_ns ibp7_settle_ns settle_ns settle_last}
} -result {ibn3_settle_ns = 247.0
ibp7_settle_ns = 372.0
settle_ns = 372.0
settle_last = 17}

test settle-past {0.6 % off in cycle 4 is 622 ns, past the row} -body {
    set figures [enable_case settle_past]
    list [printed $figures settle_ns] [past $figures settle_ns]
} -result {{settle_ns = 622.0} 1}

test settle-inside {0.6 % off in cycle 3 is 497 ns, within the row} -body {
    set figures [enable_case settle_inside]
    list [printed $figures settle_ns] [past $figures settle_ns]
} -result {{settle_ns = 497.0} 0}

test settle-band {0.49 % off stays inside the band, so every output counts as settled at the first sample} -body {
    printed [enable_case settle_band] {ibpq_settle_ns settle_ns}
} -result {ibpq_settle_ns = 122.0
settle_ns = 122.0}

test out-past {5.5006 uA is 10.012 %, past the row} -body {
    set figures [enable_case out_past]
    list [printed $figures {out_dev_pct out_dev_signed_pct}] [past $figures out_dev_pct]
} -result {{out_dev_pct = 10.0120
out_dev_signed_pct = 10.0120} 1}

test out-inside {5.4994 uA is 9.988 %, within the row} -body {
    set figures [enable_case out_inside]
    list [printed $figures out_dev_pct] [past $figures out_dev_pct]
} -result {{out_dev_pct = 9.9880} 0}

test out-negative {4.4994 uA after 5.3 uA is 10.012 % low, as a magnitude past the row} -body {
    set figures [enable_case out_negative]
    list [printed $figures {ibp_min_ua out_dev_pct out_dev_signed_pct}] [past $figures out_dev_pct]
} -result {{ibp_min_ua = 4.49940
out_dev_pct = 10.0120
out_dev_signed_pct = -10.0120} 1}

test level-one-output {one output 10.012 % high moves the level by 0.5006 % only} -body {
    printed [enable_case out_past] {level_ua level_dev_pct}
} -result {level_ua = 5.02503
level_dev_pct = 0.5006}

test level-past {every output at 5.5006 uA is a level 10.012 % high, past the row} -body {
    set figures [enable_case level_past]
    list [printed $figures {level_ua level_dev_pct level_dev_signed_pct}] [past $figures level_dev_pct]
} -result {{level_ua = 5.50060
level_dev_pct = 10.0120
level_dev_signed_pct = 10.0120} 1}

test level-inside {every output at 5.4994 uA is a level 9.988 % high, within the row} -body {
    set figures [enable_case level_inside]
    list [printed $figures level_dev_pct] [past $figures level_dev_pct]
} -result {{level_dev_pct = 9.9880} 0}

test level-negative {every output at 4.4994 uA is a level 10.012 % low, as a magnitude past the row} -body {
    set figures [enable_case level_negative]
    list [printed $figures {level_dev_pct level_dev_signed_pct}] [past $figures level_dev_pct]
} -result {{level_dev_pct = 10.0120
level_dev_signed_pct = -10.0120} 1}

test pd-past {1000.5 nA with EN low, past the row} -body {
    set figures [enable_case pd_past]
    list [printed $figures idd_pd_na] [past $figures idd_pd_na]
} -result {{idd_pd_na = 1000.5000} 1}

test missing {a missing sample is an error} -body {
    refusal {enable_case missing}
} -result {no measure ibp4_17 in the log}

test garbled {a garbled sample is an error} -body {
    refusal {enable_case garbled}
} -result {measure ibn2_30 is not a number: 5.000000e-06.2}

test en-late {EN rising after the first sample of the run after it is an error} -body {
    refusal {enable_case en_late}
} -result {EN rises at 260.0 ns, not between the samples at 122.5 ns and 247.5 ns}

test biasok-none {BIASOK that never rose is an error} -body {
    refusal {enable_case biasok_none}
} -result {BIASOK rose 0 times, not a whole number of at least 1}

test empty {an empty log is an error} -body {
    refusal {::bias_figures::enable {} 8e6 2.5e-9}
} -result {no measure idd_pd in the log}

# Ramp run
test ramp-good {ibp5 0.3 % high at the end, BIASOK high after one rise} -body {
    printed [ramp_case ramp_good] {ramp_dev_pct ramp_dev_signed_pct ramp_biasok_high ramp_biasok_rises}
} -result {ramp_dev_pct = 0.3000
ramp_dev_signed_pct = 0.3000
ramp_biasok_high = 1
ramp_biasok_rises = 1}

test ramp-past {0.501 % on ibn2 before 0.2 % on ibpq, past the row} -body {
    set figures [ramp_case ramp_past]
    list [printed $figures {ramp_dev_pct ramp_dev_signed_pct}] [past $figures ramp_dev_pct]
} -result {{ramp_dev_pct = 0.5010
ramp_dev_signed_pct = 0.5010} 1}

test ramp-negative {-0.501 % on ibpd after -0.3 % on ibn1, as a magnitude past the row} -body {
    set figures [ramp_case ramp_negative]
    list [printed $figures {ramp_dev_pct ramp_dev_signed_pct}] [past $figures ramp_dev_pct]
} -result {{ramp_dev_pct = 0.5010
ramp_dev_signed_pct = -0.5010} 1}

test ramp-low {BIASOK low at the end} -body {
    printed [ramp_case ramp_low] ramp_biasok_high
} -result {ramp_biasok_high = 0}

test ramp-missing {a missing end current is an error} -body {
    refusal {ramp_case ramp_missing}
} -result {no measure ibn8_end in the log}

test ramp-garbled {a garbled end current is an error} -body {
    refusal {ramp_case ramp_garbled}
} -result {measure ibp1_end is not a number: 4.99e-06e}

test ramp-no-final {an output without a final current from the EN step is an error} -body {
    refusal {::bias_figures::ramp [slurp [file join $::cases ramp_good.log.txt]] {ibn1 5e-6} 1.8}
} -result {no final current of ibn2 from the EN-step run}

# Runner, with a stand-in for ngspice that prints a made-up log for each run
set bin [file join $scratch bin]
file mkdir $bin
write [file join $bin ngspice] {#!/usr/bin/env tclsh
set deck [lindex $argv end]
set run [file tail [file dirname $deck]]
set case [expr {$run eq "enable" ? $env(FAKE_ENABLE) : $env(FAKE_RAMP)}]
switch -- $case {
    error {
        puts "Error: unknown subckt: xdut vddb 0 en biasok si_bias"
        exit 1
    }
    timestep {
        puts "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        puts "doAnalyses: TRAN:  Timestep too small; time = 2.1e-07, timestep = 1.25e-20: trouble with node xdut.pg"
        exit 0
    }
    measure {
        puts "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        puts " .meas tran biasok_end find v(biasok) at=    1.200000000000000e-05    failed!"
        exit 0
    }
    empty {
        exit 0
    }
}
set channel [open [file join $env(FAKE_CASES) $case.log.txt]]
puts -nonewline [read $channel]
close $channel
}
file attributes [file join $bin ngspice] -permissions 0755

set work [file join $scratch work]
file mkdir [file join $work build xschem tb]
write [file join $work build xschem tb bias_start.spice] "** bench\n.param edge=1n gap=2.5n\n.tran 0.1n {tstop} 0 0.1n\n.end"
write [file join $scratch si_bias.spice] ".subckt si_bias VDD VSS EN BIASOK\n.ends si_bias"
write [file join $scratch other.spice] ".subckt si_memcell VDD VSS\n.ends si_memcell"
set settings [dict create DIR [file join $scratch run] HEADER [file join $scratch header.spice] \
    NETLIST [file join $scratch si_bias.spice] VDD 1.8 FS 8e6 TEMP 27 CORNER tt]

# Run the runner; give its status, stdout and the last line of stderr
proc run {changes {enable good} {ramp ramp_good}} {
    set saved [array get ::env SIGNOFF_*]
    set path $::env(PATH)
    array unset ::env SIGNOFF_*
    set ::env(PATH) $::bin:$path
    set ::env(FAKE_ENABLE) $enable
    set ::env(FAKE_RAMP) $ramp
    set ::env(FAKE_CASES) $::cases
    dict for {name value} [dict merge $::settings $changes] {
        if {$value ne "unset"} {
            set ::env(SIGNOFF_$name) $value
        }
    }
    set errors [file join $::scratch stderr.txt]
    set here [pwd]
    cd $::work
    set status [catch {exec tclsh $::runner 2> $errors} output]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set ::env(PATH) $path
    unset ::env(FAKE_ENABLE) ::env(FAKE_RAMP) ::env(FAKE_CASES)
    set lines [split [string trim [slurp $errors]] \n]
    list $status [lsearch -all -inline -not [split $output \n] {child process exited abnormally}] [lindex $lines end]
}

test runner-figures {the figures of both runs from made-up logs} -body {
    lassign [run {}] status output
    list $status [llength $output] [lsearch -all -inline -regexp $output {^(settle_ns|out_dev_pct|idd_pd_na|ramp_dev_pct) }]
} -result {0 59 {{out_dev_pct = 2.0000} {idd_pd_na = 4.0000} {settle_ns = 372.0} {ramp_dev_pct = 0.3000}}}

test runner-sample {a mismatch sample runs the EN step alone} -body {
    lassign [run {SEED 7}] status output
    list $status [llength $output] [lsearch -all -inline -regexp $output {^ramp_}]
} -result {0 55 {}}

test runner-fs-unset {SIGNOFF_FS unset ends with status 1} -body {
    lassign [run {FS unset}] status output line
    list $status [string match "bias: SIGNOFF_FS is not set*" $line]
} -result {1 1}

test runner-no-cell {a netlist without si_bias ends with status 1} -body {
    lassign [run [list NETLIST [file join $::scratch other.spice]]] status output line
    list $status [string match "bias: *other.spice: no .subckt si_bias in the netlist" $line]
} -result {1 1}

test runner-ngspice-error {an ngspice error ends with status 1} -body {
    lassign [run {} error] status output line
    list $status [string match "bias: ngspice failed on enable, see *run.log" $line]
} -result {1 1}

test runner-timestep {a time step too small ends with status 1, although ngspice exits 0} -body {
    lassign [run {} timestep] status output line
    list $status [string match "bias: enable: ngspice printed 'doAnalyses: TRAN:  Timestep too small;*" $line]
} -result {1 1}

test runner-failed-measure {a failed measure in the ramp run ends with status 1} -body {
    lassign [run {} good measure] status output line
    list $status [string match "bias: ramp: ngspice printed '.meas tran biasok_end find*failed!'*" $line]
} -result {1 1}

test runner-empty-log {an empty log ends with status 1} -body {
    lassign [run {} empty] status output line
    list $status [string match "bias: enable ran no analysis, see *run.log" $line]
} -result {1 1}

test runner-missing-sample {a missing sample ends with status 1} -body {
    lassign [run {} missing] status output line
    list $status $line
} -result {1 {bias: enable: no measure ibp4_17 in the log}}

test runner-garbled-log {a garbled end current ends with status 1} -body {
    lassign [run {} good ramp_garbled] status output line
    list $status $line
} -result {1 {bias: ramp: measure ibp1_end is not a number: 4.99e-06e}}

test runner-temperature {a run at another temperature ends with status 1} -body {
    lassign [run {TEMP 125}] status output line
    list $status $line
} -result {1 {bias: enable ran at 27.000000 C, not 125 C}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
