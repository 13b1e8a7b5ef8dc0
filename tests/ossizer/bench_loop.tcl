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

proc median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle - 1] + [lindex $sorted $middle]) / 2.0}
}

# Time the loop without errors and the in-band DFT of its bits
set fs 8e6
set bw 1e4
set fsig [expr {$fs / 4.0 + 3.0 * $fs / $samples}]
set input [ossizer::loop::sine $samples -20 $fsig $fs 1]
set loop_times {}
set dft_times {}
for {set run 1} {$run <= $runs} {incr run} {
    puts stderr "tcl: run $run of $runs"
    set start [cpu_seconds]
    set bits [dict get [ossizer::loop::run [ossizer::errors] $input] bits]
    lappend loop_times [expr {[cpu_seconds] - $start}]
    set start [cpu_seconds]
    ossizer::dft::inband $bits $fs $bw $fsig kaiser 20
    lappend dft_times [expr {[cpu_seconds] - $start}]
}
set loop_rate [expr {$samples / [median $loop_times]}]
set dft_rate [expr {$samples / [median $dft_times]}]
puts [format "tcl loop: %d samples, median of %d runs %.3f s, %.0f samples per second" \
    $samples $runs [median $loop_times] $loop_rate]
puts [format "tcl in-band DFT: %d samples, first run %.3f s, median of %d runs %.3f s, %.0f samples per second" \
    $samples [lindex $dft_times 0] $runs [median $dft_times] $dft_rate]

# Run the Python loop and read its rate
if {[catch {exec $python [file join $root tests ossizer bench_loop.py] $samples $runs 2>@ stderr} text]} {
    puts stderr "bench_loop: the Python loop failed: $text"
    exit 1
}
puts $text
if {![regexp {python loop: .*, ([0-9.]+) samples per second} $text -> python_rate] || $python_rate <= 0} {
    puts stderr "bench_loop: no rate in the output of the Python loop"
    exit 1
}
puts [format "ratio of the Tcl loop to the Python loop: %.4f" [expr {$loop_rate / $python_rate}]]
