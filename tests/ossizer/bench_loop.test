# Loop benchmark tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set driver [file join $root tests ossizer bench_loop.tcl]
set reference [file join $root tests ossizer bench_loop.py]
set python /usr/bin/python3

# Run the driver and return its exit status and output
proc bench {args} {
    global driver
    set status [catch {exec tclsh $driver {*}$args 2>@1} output]
    list $status $output
}

# Run a few lines of Python beside the reference loop
proc reference {script} {
    global python root
    set status [catch {exec $python -c "import sys\nsys.path.insert(0, '[file join $root tests ossizer]')\nimport bench_loop\n$script" 2>@1} output]
    list $status $output
}

test one-run {a run prints the rate of each side and their ratio} -body {
    lassign [bench --runs 1] status output
    list $status [regexp {tcl loop: 65536 samples, .* [0-9]+ samples per second} $output] \
        [regexp {python loop: 65536 samples, .* [0-9]+ samples per second} $output] \
        [regexp {\nratio of the Tcl loop to the Python loop: [0-9]+\.[0-9]{4}, median of 1 paired runs$} $output]
} -result {0 1 1 1}

test no-package {a folder without ossizer.tcl is refused} -body {
    lassign [bench --package [file join $root tests] --runs 1] status output
    list $status [string match "*no ossizer.tcl in*" $output]
} -result {1 1}

test runs-garbled {a count of runs of 0 or not a number is refused} -body {
    list [lindex [bench --runs 0] 0] [lindex [bench --runs 2x] 0] [lindex [bench --runs] 0]
} -result {1 1 1}

test unknown-option {an unknown option is refused} -body {
    lassign [bench --sample 4096] status output
    list $status [string match "*unknown option --sample*" $output]
} -result {1 1}

test python-crash {a Python side that fails fails the benchmark} -body {
    lassign [bench --runs 1 --python /bin/false] status output
    list $status [string match "*the Python loop failed*" $output]
} -result {1 1}

test python-no-rate {a Python side that prints no rate fails the benchmark} -body {
    lassign [bench --runs 1 --python /bin/echo] status output
    list $status [string match "*no rate in the output of the Python loop*" $output] \
        [string match "*ratio of the Tcl loop*" $output]
} -result {1 1 0}

test reference-garbled {the reference loop refuses a garbled count} -body {
    set status [catch {exec $python $reference 4096 x 2>@1} output]
    list $status [string match "*usage: bench_loop.py SAMPLES RUNS*" $output]
} -result {1 1}

test reference-ntf {the reference loop's error reaches the output through 1, 0, 2, 0, 1} -body {
    reference {
import numpy as np
x = np.full(12, 0.3)
y, e = bench_loop.error_feedback(x)
shaped = e.copy()
shaped[2:] += 2.0 * e[:-2]
shaped[4:] += e[:-4]
print(int(np.max(np.abs(y - x - shaped)) < 1e-12))
}
} -result {0 1}

test reference-overload {a quantization error just past half a step is refused, one just inside is taken} -body {
    reference {
import numpy as np
for level in (1.124, 1.126):
    y, e = bench_loop.error_feedback(np.full(2, level))
    try:
        bench_loop.check_no_overload(e)
        print("taken", end=" ")
    except ValueError:
        print("refused", end=" ")
}
} -result {0 {taken refused }}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
