#!/usr/bin/env tclsh
# Loop benchmark against Python

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set usage "usage: tclsh tests/ossizer/bench_loop.tcl \[--package DIR\] \[--python PATH\] \[--runs N\]"
set package [file join $root ossizer]
set python /usr/bin/python3
set runs 5
set samples 65536

# Read the options
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 1
}
foreach {option value} $argv {
    switch -- $option {
        --package { set package $value }
        --python { set python $value }
        --runs { set runs $value }
        default {
            puts stderr "bench_loop: unknown option $option"
            puts stderr $usage
            exit 1
        }
    }
}
if {![string is integer -strict $runs] || $runs < 1} {
    puts stderr "bench_loop: --runs takes a count of 1 or more, not '$runs'"
    exit 1
}
if {![file isfile [file join $package ossizer.tcl]]} {
    puts stderr "bench_loop: no ossizer.tcl in $package"
    exit 1
}

# Source the package from its folder, so that no other copy on auto_path stands in
source [file join $package ossizer.tcl]
puts "bench_loop: ossizer from [file normalize $package], $samples samples, median of $runs runs"

# CPU seconds of this process, so that a job beside it on the core does not count
proc cpu_seconds {} {
    set channel [open /proc/self/schedstat]
    set nanoseconds [lindex [read $channel] 0]
    close $channel
    if {![string is wideinteger -strict $nanoseconds]} {
        error "no CPU time in /proc/self/schedstat"
    }
    expr {$nanoseconds / 1e9}
}

# Median of a list of numbers
proc median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle - 1] + [lindex $sorted $middle]) / 2.0}
}

# Time the Tcl loop without errors, the in-band DFT of its bits and the
# Python loop run by run, so that each ratio pairs runs made close together
set fs 8e6
set bw 1e4
set fsig [expr {$fs / 4.0 + 3.0 * $fs / $samples}]
set input [ossizer::loop::sine $samples -20 $fsig $fs 1]
set loop_times {}
set dft_times {}
set python_rates {}
set ratios {}
for {set run 1} {$run <= $runs} {incr run} {
    puts stderr "bench_loop: run $run of $runs"
    set start [cpu_seconds]
    set bits [dict get [ossizer::loop::run [ossizer::errors] $input] bits]
    set seconds [expr {[cpu_seconds] - $start}]
    lappend loop_times $seconds
    set start [cpu_seconds]
    ossizer::dft::inband $bits $fs $bw $fsig kaiser 20
    lappend dft_times [expr {[cpu_seconds] - $start}]

    # Python's median of three runs
    if {[catch {exec $python [file join $root tests ossizer bench_loop.py] $samples 3 2>@ stderr} text]} {
        puts stderr "bench_loop: the Python loop failed: $text"
        exit 1
    }
    if {![regexp {python loop: .*, ([0-9.]+) samples per second} $text -> rate] || $rate <= 0} {
        puts stderr "bench_loop: no rate in the output of the Python loop: $text"
        exit 1
    }
    lappend python_rates $rate
    lappend ratios [expr {$samples / $seconds / $rate}]
}

puts [format "tcl loop: %d samples, median of %d runs %.3f s, %.0f samples per second" \
    $samples $runs [median $loop_times] [expr {$samples / [median $loop_times]}]]
puts [format "tcl in-band DFT: %d samples, first run %.3f s, median of %d runs %.3f s, %.0f samples per second" \
    $samples [lindex $dft_times 0] $runs [median $dft_times] [expr {$samples / [median $dft_times]}]]
puts [format "python loop: %d samples, median of %d runs %.0f samples per second" \
    $samples $runs [median $python_rates]]
puts [format "ratio of the Tcl loop to the Python loop: %.4f, median of %d paired runs" [median $ratios] $runs]
