# si_memcell bench arithmetic tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root xschem tb memcell_figures.tcl]
set runner [file join $root xschem tb memcell.tcl]
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]

set scratch [file join $root build tests memcell_figures]
file delete -force $scratch
file mkdir $scratch

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Round for comparison, so that a factor of 2 or a sign shows
proc fixed {value} {
    format %.6f $value
}

# Error message of a script that must fail
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned '$message'"
    }
    return $message
}

# Settling error
test settle-hand {a short window 0.2 uA short of a 10 uA step above a 1 uA zero is -2 %} -body {
    fixed [::memcell_figures::settle_error 1e-6 10.8e-6 11e-6]
} -result -0.020000

test settle-overshoot {a short window past the settled value is positive} -body {
    fixed [::memcell_figures::settle_error 0 -20.1e-6 -20e-6]
} -result 0.005000

test settle-zero-step {a settled step of zero is an error} -body {
    refusal {::memcell_figures::settle_error 1e-6 5e-6 1e-6}
} -result {the settled step is 0 A, so the cell stored no step}

test eps-s-worst-minus {eps_s takes the worse polarity when it is the negative step} -body {
    fixed [::memcell_figures::eps_s [dict create zero_plus 0 plus_short 19.8e-6 plus_long 20e-6 \
        zero_minus 0 minus_short -20.6e-6 minus_long -20e-6]]
} -result 0.030000

test eps-s-worst-plus {eps_s takes the worse polarity when it is the positive step} -body {
    fixed [::memcell_figures::eps_s [dict create zero_plus 0 plus_short 19.4e-6 plus_long 20e-6 \
        zero_minus 0 minus_short -19.9e-6 minus_long -20e-6]]
} -result -0.030000

test settle-names-first {the first level's measures carry no suffix} -body {
    ::memcell_figures::settle_names 1
} -result {zero_plus plus_short plus_long zero_minus minus_short minus_long}

test settle-names-third {the third level's measures end in _3} -body {
    ::memcell_figures::settle_names 3
} -result {zero_plus_3 plus_short_3 plus_long_3 zero_minus_3 minus_short_3 minus_long_3}

test settle-names-zero {level 0 is an error} -body {
    refusal {::memcell_figures::settle_names 0}
} -result {not a level of the settling bench: 0}

test settle-names-garbled {a level that is not a whole number is an error} -body {
    refusal {::memcell_figures::settle_names 1.5}
} -result {not a level of the settling bench: 1.5}

test eps-s-level {eps_s of level 2 reads the measures ending in _2, not the first level's} -body {
    fixed [::memcell_figures::eps_s [dict create zero_plus 0 plus_short 19.8e-6 plus_long 20e-6 \
        zero_minus 0 minus_short -19.8e-6 minus_long -20e-6 \
        zero_plus_2 0 plus_short_2 28.8e-6 plus_long_2 30e-6 \
        zero_minus_2 0 minus_short_2 -29.7e-6 minus_long_2 -30e-6] 2]
} -result -0.040000

test eps-s-level-missing {a level whose measures are missing is an error} -body {
    refusal {::memcell_figures::eps_s [dict create zero_plus 0 plus_short 19.8e-6 plus_long 20e-6 \
        zero_minus 0 minus_short -19.8e-6 minus_long -20e-6] 3}
} -result {no measure zero_plus_3}

set three_levels [join {
    ".meas tran zero_plus avg v(a) from=1n to=2n"
    ".meas tran zero_plus_2 avg v(a) from=3n to=4n"
    ".meas tran zero_plus_3 avg v(a) from=5n to=6n"
    ".tran 0.2n 6n"} \n]

test levels-only-one {one level keeps the first level's measures and drops those ending in _2 and _3} -body {
    ::memcell_figures::levels_only $three_levels 1
} -result ".meas tran zero_plus avg v(a) from=1n to=2n\n.tran 0.2n 6n"

test levels-only-two {two levels keep the measures ending in _2 and drop those ending in _3} -body {
    llength [split [::memcell_figures::levels_only $three_levels 2] \n]
} -result 3

test levels-only-three {three levels keep every line} -body {
    expr {[::memcell_figures::levels_only $three_levels 3] eq $three_levels}
} -result 1

test levels-only-garbled {a count of levels that is not a whole number is an error} -body {
    refusal {::memcell_figures::levels_only $three_levels two}
} -result {not a count of levels: two}

# Slope and transfer
test slope-hand {a held change of -19.98 uA over a span of -20 uA is a slope of 0.999} -body {
    fixed [::memcell_figures::slope 0 -19.98e-6 -20e-6]
} -result 0.999000

test slope-zero-span {a span of zero is an error} -body {
    refusal {::memcell_figures::slope 0 1e-6 0}
} -result {the input span is 0 A}

test transfer-hand {eps_q and eps_g against hand numbers, each the worse half-range} -body {
    set measured [dict create clamp_zero 0 clamp_plus -19.98e-6 clamp_minus 19.96e-6 \
        copy_zero 0 copy_plus [expr {-19.98e-6 * 0.9995}] copy_minus [expr {19.96e-6 * 1.0003}]]
    set errors [::memcell_figures::transfer $measured 10e-6]
    list [fixed [dict get $errors eps_q]] [fixed [dict get $errors eps_g]]
} -result {-0.002000 -0.000500}

test transfer-offset {an offset common to all inputs leaves eps_q and eps_g unchanged} -body {
    set offset 0.7e-6
    set measured [dict create clamp_zero $offset clamp_plus [expr {-19.98e-6 + $offset}] \
        clamp_minus [expr {19.96e-6 + $offset}] copy_zero $offset \
        copy_plus [expr {-19.98e-6 * 0.9995 + $offset}] copy_minus [expr {19.96e-6 * 1.0003 + $offset}]]
    set errors [::memcell_figures::transfer $measured 10e-6]
    list [fixed [dict get $errors eps_q]] [fixed [dict get $errors eps_g]]
} -result {-0.002000 -0.000500}

test transfer-zero-step {a step of zero is an error} -body {
    refusal {::memcell_figures::transfer [dict create clamp_zero 0 clamp_plus -2e-5 clamp_minus 2e-5 \
        copy_zero 0 copy_plus -2e-5 copy_minus 2e-5] 0}
} -match regexp -result {^the input span is -?0 A$}

# Worst
test worst-rising {the larger magnitude wins when it comes last} -body {
    ::memcell_figures::worst {0.1 0.3}
} -result 0.3

test worst-falling {the larger magnitude wins when it comes first} -body {
    ::memcell_figures::worst {0.3 0.1}
} -result 0.3

test worst-negative-last {a negative value of largest magnitude keeps its sign} -body {
    ::memcell_figures::worst {0.2 -0.5}
} -result -0.5

test worst-negative-first {a negative value of largest magnitude keeps its sign when first} -body {
    ::memcell_figures::worst {-0.5 0.2}
} -result -0.5

test worst-empty {no values is an error} -body {
    refusal {::memcell_figures::worst {}}
} -result {no values to compare}

# Report
test report-negative {a negative fraction prints a positive magnitude and a negative signed value} -body {
    ::memcell_figures::report eps_q -0.0004
} -result "eps_q = 0.04000\neps_q_signed = -0.04000"

# Hand-check tolerance
test agrees-inside {a ratio of 1.29 passes a band of 0.5 to 1.3} -body {
    fixed [::memcell_figures::agrees 1.29 1.0 0.5 1.3]
} -result 1.290000

test agrees-high {a ratio of 1.31 fails a band of 0.5 to 1.3} -body {
    refusal {::memcell_figures::agrees 1.31 1.0 0.5 1.3}
} -result {ratio 1.310 is outside 0.5 to 1.3}

test agrees-low {a ratio of 0.49 fails a band of 0.5 to 1.3} -body {
    refusal {::memcell_figures::agrees -0.49 -1.0 0.5 1.3}
} -result {ratio 0.490 is outside 0.5 to 1.3}

test agrees-sign {a figure of the other sign fails} -body {
    refusal {::memcell_figures::agrees 0.001 -0.001 0.5 2.0}
} -result {ratio -1.000 is outside 0.5 to 2.0}

test agrees-zero-hand {a hand value of zero is an error} -body {
    refusal {::memcell_figures::agrees 0.001 0 0.5 2.0}
} -result {the hand value is zero}

# Bias currents from si_bias
test bias-still {a current that moved by 0.4 % passes a limit of 0.5 %} -body {
    ::memcell_figures::bias_moved [dict create bias_n_first 5.02e-6 bias_n_last 5e-6] n 0.005
} -result {}

test bias-rising {a current 0.6 % below its last value at the first read is named with its change} -body {
    lassign [::memcell_figures::bias_moved [dict create bias_n_first 4.97e-6 bias_n_last 5e-6] n 0.005] output change
    list $output [format %.4f $change]
} -result {n -0.0060}

test bias-falling {a current 0.6 % above its last value at the first read is named with its change} -body {
    lassign [::memcell_figures::bias_moved [dict create bias_p_first 5.03e-6 bias_p_last 5e-6] p 0.005] output change
    list $output [format %.4f $change]
} -result {p 0.0060}

test bias-second-output {only the output that moved is named, when it comes second} -body {
    set measured [dict create bias_na_first 5e-6 bias_na_last 5e-6 bias_pa_first 4.9e-6 bias_pa_last 5e-6]
    lindex [::memcell_figures::bias_moved $measured {na pa} 0.005] 0
} -result pa

test bias-first-output {only the output that moved is named, when it comes first} -body {
    set measured [dict create bias_na_first 4.9e-6 bias_na_last 5e-6 bias_pa_first 5e-6 bias_pa_last 5e-6]
    lindex [::memcell_figures::bias_moved $measured {na pa} 0.005] 0
} -result na

test bias-off {a bias that never started is an error} -body {
    refusal {::memcell_figures::bias_moved [dict create bias_n_first 0 bias_n_last 0] n 0.005}
} -result {si_bias gave 0 A at bias_n_first}

test bias-reversed {a current of the wrong sense is an error} -body {
    refusal {::memcell_figures::bias_moved [dict create bias_n_first 5e-6 bias_n_last -5e-6] n 0.005}
} -result {si_bias gave -5e-06 A at bias_n_last}

test bias-missing {a missing measure is an error} -body {
    refusal {::memcell_figures::bias_moved [dict create bias_n_first 5e-6] n 0.005}
} -result {no measure bias_n_last}


# Testbench parameters
test spice-number-suffix {20u is 2e-5 and 2.5meg is 2.5e6} -body {
    list [fixed [expr {[::memcell_figures::spice_number 20u] / 1e-5}]] [fixed [expr {[::memcell_figures::spice_number 2.5MEG] / 1e6}]]
} -result {2.000000 2.500000}

test spice-number-garbled {a number with two points is an error} -body {
    refusal {::memcell_figures::spice_number 1.2.3u}
} -result {not a SPICE number: '1.2.3u'}

test bench-parameter {j is read from the .param line, not from an expression} -body {
    fixed [expr {[::memcell_figures::bench_parameter ".param j=20u ibias=5u\n.param x1=\{j/2\}" j] / 1e-6}]
} -result 20.000000

test bench-parameter-missing {a parameter that no .param line sets is an error} -body {
    refusal {::memcell_figures::bench_parameter "VJ j 0 1\n.param ibias=5u" j}
} -result {no parameter j in the testbench}

# Measures
test measures-read {measures read ngspice lines as numbers} -body {
    set log "zero_plus           =  -8.430060e-18 from=  1.6e-07 to=  1.95e-07\nPLUS_SHORT = 1.5e-5"
    set found [::memcell_figures::measures $log {zero_plus plus_short}]
    list [expr {[dict get $found zero_plus] == -8.43006e-18}] [expr {[dict get $found plus_short] == 1.5e-5}]
} -result {1 1}

test measures-missing {a missing measure is an error} -body {
    refusal {::memcell_figures::measures "zero_plus = 1e-6" {zero_plus plus_short}}
} -result {no measure plus_short in the log}

test measures-garbled {a number with two points is an error} -body {
    refusal {::memcell_figures::measures "zero_plus = 1.2.3e-5" {zero_plus}}
} -result {measure zero_plus is not a number: 1.2.3e-5}

test measures-failed {a measure that ngspice could not take is an error} -body {
    refusal {::memcell_figures::measures "zero_plus = failed" {zero_plus}}
} -result {measure zero_plus is not a number: failed}

test measures-empty {an empty log is an error} -body {
    refusal {::memcell_figures::measures {} {zero_plus}}
} -result {no measure zero_plus in the log}

# Runner settings
write [file join $scratch .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
set library [file join $root doc review v2 corners.lib]
set channel [open $library]
write [file join $scratch corners.lib] [string map [list {$PDK_ROOT} $pdk] [read $channel]]
close $channel
write [file join $scratch header.spice] \
    ".lib [file join $scratch corners.lib] ss_hh\n.option seed=1\n.temp 125\n.param vdd=1.62"
set settings [dict create DIR [file join $scratch run] HEADER [file join $scratch header.spice] \
    NETLIST build/xschem/si_memcell.spice VDD 1.62 FS 8e6 TEMP 125 CORNER ss]

# Run the runner from a folder with settings changed; give its exit status and stderr lines
proc run {folder changes} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SPICE_USERINIT_DIR) $::scratch
    dict for {name value} [dict merge $::settings $changes] {
        if {$value ne "unset"} {
            set ::env(SIGNOFF_$name) $value
        }
    }
    set errors [file join $::scratch stderr.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh $::runner 2> $errors} output options]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code 1
        }
    }
    set channel [open $errors]
    set lines [lsearch -all -inline -not [split [string trim [read $channel]] \n] {}]
    close $channel
    list $code [llength $lines] [lindex $lines 0]
}

test runner-fs-unset {SIGNOFF_FS unset ends with status 1 and one line} -body {
    lassign [run $root {FS unset}] code count line
    list $code $count [string match "memcell: SIGNOFF_FS is not set*" $line]
} -result {1 1 1}

test runner-fs-garbled {SIGNOFF_FS=abc ends with status 1 and one line} -body {
    run $root {FS abc}
} -result {1 1 {memcell: not a positive number: abc}}

test runner-no-bench {a missing bench netlist ends with status 1 and one line} -body {
    file mkdir [file join $scratch empty]
    run [file join $scratch empty] {}
} -result {1 1 {memcell: no bench netlist build/xschem/tb/memcell_settle.spice; run make netlist}}

# The runner checks SIGNOFF_TEMP only for presence, so abc reaches a full ngspice
# run and then a Tcl error with its stack trace. This case fails until it is checked with VDD and FS.
test runner-temp-garbled {SIGNOFF_TEMP=abc ends with status 1 and one line naming the value} -body {
    lassign [run $root {TEMP abc}] code count line
    list $code $count [string match *abc* $line]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
