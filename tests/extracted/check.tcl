# Extracted si_memcell against the error limits
#
#   tclsh tests/extracted/check.tcl RUN_OUTPUT SPEC_JSON
#
# Reads the output of doc/review/v2/run.sh extracted and judges the
# estimates it prints: eps_q (eps_q_ff, eps_q_ff_slow_edges) and eps_s
# (eps_s_ss, 50 ns window) against the specification's limits, and the two
# stability cases (no swing on the memory drains, the wired step settled).
# Prints one line a figure and a closing "N passed, M failed" line.

package require json

proc fail {message} {
    puts stderr "check: $message"
    puts "0 passed, 1 failed"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 2} {
    fail "usage: check.tcl RUN_OUTPUT SPEC_JSON"
}
lassign $argv runFile specFile

# Limits from the specification
if {[catch {json::json2dict [slurp $specFile]} spec]} {
    fail "$specFile is not JSON"
}
set limits {}
if {[catch {
    foreach row [dict get $spec spec] {
        if {[dict exists $row max]} {
            dict set limits [dict get $row name] [dict get $row max]
        }
    }
}]} {
    fail "$specFile is not JSON with a list of spec rows"
}
foreach name {eps_q eps_s} {
    if {![dict exists $limits $name]} {
        fail "the specification has no $name limit"
    }
}

# Figures of each case
set cases {}
set case ""
foreach line [split [slurp $runFile] \n] {
    if {[regexp {^== (\w+)$} $line -> case]} {
        dict set cases $case {}
        continue
    }
    if {[regexp {ngspice failed} $line]} {
        fail "case $case did not run"
    }
    if {[regexp {^\s+(\w+) = (\S+)$} $line -> name value]} {
        if {$case eq "" || ![string is double -strict $value]} {
            fail "unreadable line '$line'"
        }
        dict set cases $case $name $value
    }
}

proc figure {cases case name} {
    if {![dict exists $cases $case $name]} {
        fail "$name of $case is missing"
    }
    return [dict get $cases $case $name]
}

# Judge each figure: magnitude in percent against a limit
set passed 0
set failed 0
proc judge {label value limit unit} {
    global passed failed
    set verdict [expr {abs($value) <= $limit ? "pass" : "FAIL"}]
    puts [format "%-4s %-40s %10.4g %s (limit %s %s)" $verdict $label $value $unit $limit $unit]
    if {$verdict eq "pass"} {incr passed} else {incr failed}
}

foreach case {eps_q_ff eps_q_ff_slow_edges} {
    foreach name {qp qn} {
        judge "$case $name" [figure $cases $case $name] [dict get $limits eps_q] %
    }
}
judge "eps_s_ss eps50" [figure $cases eps_s_ss eps50] [dict get $limits eps_s] %

# Stability: at most 1 mV of swing, and the wired step settled to 0.01 %
foreach case {oscillation_seed15 oscillation_seed24} {
    foreach name {gp_pp gn_pp dp_pp dn_pp} {
        judge "$case $name" [expr {[figure $cases $case $name] * 1000}] 1 mV
    }
}
judge "drain_cap_ff elate" [figure $cases drain_cap_ff elate] 0.01 %

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
