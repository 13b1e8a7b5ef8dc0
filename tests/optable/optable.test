# Operating-point table and document splice tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases $root/tests/cases/optable
set script $root/xschem/tb/memcell_op.tcl
set splice $root/doc/splice.tcl
source $script

set scratch [file join $root build tests optable]
file delete -force $scratch
file mkdir $scratch

# Run a script in its own interpreter, returning exit status and output
proc run {args} {
    set status [catch {exec tclsh {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        return [list [expr {$code eq "" ? 1 : $code}] $output]
    }
    return [list 0 $output]
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Margins
test margin-pmos-sign {pMOS margin uses magnitudes} -body {
    set values [dict create zero [dict create xmemp.vds -1.2 xmemp.vdsat -0.15]]
    format %.3f [memcell_op::margin $values zero xmemp]
} -result 1.050

test margin-nmos {nMOS margin} -body {
    set values [dict create zero [dict create xcasp.vds 0.35 xcasp.vdsat 0.12]]
    format %.3f [memcell_op::margin $values zero xcasp]
} -result 0.230

test least-first-worse {least margin found when the first state is worse} -body {
    set values [dict create \
        zero [dict create d.vds 0.2 d.vdsat 0.15] \
        plus [dict create d.vds 0.4 d.vdsat 0.15]]
    lassign [memcell_op::least $values {zero plus} d] value state
    list [format %.2f $value] $state
} -result {0.05 zero}

test least-second-worse {least margin found when the second state is worse} -body {
    set values [dict create \
        zero [dict create d.vds 0.4 d.vdsat 0.15] \
        plus [dict create d.vds 0.2 d.vdsat 0.15]]
    lassign [memcell_op::least $values {zero plus} d] value state
    list [format %.2f $value] $state
} -result {0.05 plus}

# Tables
test table-clean {corners within the margin give no miss} -body {
    lassign [run $script table $cases/tt.result $cases/ss.result] status output
    list $status [regexp {Every judged device keeps at least 100 mV} $output] \
        [regexp {\| xswp \|.*\| switch \|} $output]
} -result {0 1 1}

test table-at-limit {101 mV is not a miss} -body {
    lassign [run $script table $cases/tt.result $cases/edge.result] status output
    regexp {Every judged device keeps} $output
} -result 1

test table-past-limit-hold {99 mV while holding is a miss, named with its corner, phase and input} -body {
    lassign [run $script table $cases/tt.result $cases/past.result] status output
    list [regexp {xcasp at ff, holding \+J/2: 99 mV} $output] [regexp {Every judged} $output]
} -result {1 0}

test table-past-limit-sampling {99 mV while sampling is a miss too} -body {
    lassign [run $script table $cases/tt.result $cases/pastsample.result] status output
    list [regexp {xcasp at ff, sampling -J/2: 99 mV} $output] [regexp {holding} [lindex [regexp -inline {xcasp at ff, [^\n]*} $output] 0]]
} -result {1 0}

test table-transfer {transfer error is passed on less stored, over stored} -body {
    lassign [run $script table $cases/tt.result $cases/ss.result] status output
    list [regexp {\| tt \| \+J/2 \| 20.000 uA \| 20.050 uA \| \+0.250 % \|} $output] \
        [regexp {\| ss \| -J/2 \| -20.000 uA \| -19.900 uA \| -0.500 % \|} $output]
} -result {1 1}

test table-transfer-missing {a hold state without the load current fails} -body {
    set text [slurp $cases/tt.result]
    regsub -all -line {^hold_plus load\.xmemn\.id .*$} $text {} text
    write $scratch/noload.result $text
    lassign [run $script table $scratch/noload.result] status output
    list $status [regexp {load.xmemn.id missing} $output]
} -result {1 1}

# Hand check of the supply current
set handcheck $root/tests/optable/handcheck.tcl

proc idd_case {name idd} {
    global cases scratch
    set text [slurp $cases/tt.result]
    regsub -line {^zero idd .*$} $text "zero idd $idd" text
    write $scratch/$name.result $text
    return $scratch/$name.result
}

test handcheck-within {95 uA against a hand sum of 99.0 uA passes} -body {
    lassign [run $handcheck $cases/handcheck.params $cases/tt.result] status output
    list $status [regexp {hand 99.0 uA, simulated 95.0 uA} $output]
} -result {0 1}

test handcheck-below {5.2 % below the hand sum fails} -body {
    lindex [run $handcheck $cases/handcheck.params [idd_case low 9.385e-05]] 0
} -result 1

test handcheck-above {5.2 % above the hand sum fails} -body {
    lindex [run $handcheck $cases/handcheck.params [idd_case high 1.0415e-04]] 0
} -result 1

test handcheck-double {twice the hand sum fails} -body {
    lindex [run $handcheck $cases/handcheck.params [idd_case double 1.98e-04]] 0
} -result 1

test handcheck-missing-params {a missing parameter file fails} -body {
    lassign [run $handcheck $cases/nothere.params $cases/tt.result] status output
    list $status [regexp {cannot read} $output]
} -result {1 1}

test handcheck-garbled-params {a garbled parameter row fails} -body {
    write $scratch/garbled.params "memory 6 0.5 8\n"
    lassign [run $handcheck $scratch/garbled.params $cases/tt.result] status output
    list $status [regexp {expected 'role w l nf m'} $output]
} -result {1 1}

test handcheck-no-idd {a result without the zero-input current fails} -body {
    lassign [run $handcheck $cases/handcheck.params $cases/garbled.result] status output
    list $status [regexp {no zero-input idd} $output]
} -result {1 1}

test table-supply {supply current row adds the IBN input} -body {
    lassign [run $script table $cases/tt.result] status output
    regexp {\| tt \| 1.8 V, 27 C \| 95.0 \| 5.0 \| 100.0 \|} $output
} -result 1

test table-missing-file {a missing result file fails} -body {
    lassign [run $script table $cases/tt.result $cases/nothere.result] status output
    list $status [regexp {cannot read result} $output]
} -result {1 1}

test table-garbled {a garbled value fails} -body {
    lassign [run $script table $cases/garbled.result] status output
    list $status [regexp {unreadable line} $output]
} -result {1 1}

test table-no-corner {a file without its corner line fails} -body {
    lassign [run $script table $cases/nocorner.result] status output
    list $status [regexp {no corner line} $output]
} -result {1 1}

test table-empty {an empty file fails} -body {
    lassign [run $script table $cases/empty.result] status output
    list $status [regexp {no corner line} $output]
} -result {1 1}

test table-none {no result file fails} -body {
    lassign [run $script table] status output
    list $status [regexp {no result files} $output]
} -result {1 1}

test table-missing-vdsat {a device without its vdsat fails} -body {
    set text [slurp $cases/ss.result]
    regsub -all -line {^plus xcasp\.vdsat .*$} $text {} text
    write $scratch/novdsat.result $text
    lassign [run $script table $cases/tt.result $scratch/novdsat.result] status output
    list $status [regexp {xcasp.vdsat missing} $output]
} -result {1 1}

test steer-override-garbled {a garbled steering override fails} -body {
    set ::env(MEMCELL_STEER_W) wide
    lassign [run $script table $cases/tt.result] status output
    unset ::env(MEMCELL_STEER_W)
    list $status [regexp {MEMCELL_STEER_W is not a positive number} $output]
} -result {1 1}

test steer-override-negative {a negative steering time fails} -body {
    set ::env(MEMCELL_STEER_AT) -1e-9
    lassign [run $script table $cases/tt.result] status output
    unset ::env(MEMCELL_STEER_AT)
    list $status [regexp {MEMCELL_STEER_AT is not a positive number} $output]
} -result {1 1}

# Simulator output
test parse-values {printed figures are read by state} -body {
    set log "state zero\nv(inp) = 5.0e-01\n@m.xdut.xcasp.msky130_fd_pr__nfet_01v8\[vds\] = 3.5e-01\n-i(vdd) = 9.5e-05"
    set result [memcell_op::parse $log tt]
    list [dict get $result zero inp] [dict get $result zero xcasp.vds] [dict get $result zero idd]
} -result {5.0e-01 3.5e-01 9.5e-05}

test parse-error {an ngspice error fails the run} -body {
    write $scratch/parse.tcl "source $script\nmemcell_op::parse {state zero\nError: no such vector} tt\n"
    lassign [run $scratch/parse.tcl] status output
    list $status [regexp {ngspice at tt} $output]
} -result {1 1}

test parse-before-state {a figure before any state line fails} -body {
    write $scratch/parse2.tcl "source $script\nmemcell_op::parse {v(inp) = 0.5} tt\n"
    lassign [run $scratch/parse2.tcl] status output
    list $status [regexp {unreadable line} $output]
} -result {1 1}

test run-missing-netlist {a missing netlist fails before any simulation} -body {
    lassign [run $script run tt $scratch/none.spice $root/build/spec.json $scratch/op] status output
    list $status [regexp {cannot read (netlist|specification)} $output]
} -result {1 1}

test run-unknown-corner {a corner not in the specification fails} -body {
    write $scratch/spec.json {{"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}]}}
    write $scratch/cell.spice ".subckt si_memcell VDD VSS\nXA a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n"
    lassign [run $script run nokit $scratch/cell.spice $scratch/spec.json $scratch/op] status output
    list $status [regexp {corner nokit is not in the specification} $output]
} -result {1 1}

# Splice
test splice-write {the block between markers is replaced} -body {
    write $scratch/doc.md "intro\n<!-- t begin: make x -->\nold\n<!-- t end -->\ntail\n"
    write $scratch/block.md "new 1\nnew 2\n"
    run $splice $scratch/doc.md t $scratch/block.md
    slurp $scratch/doc.md
} -result "intro\n<!-- t begin: make x -->\nnew 1\nnew 2\n<!-- t end -->\ntail\n"

test splice-check-equal {check passes on a current block} -body {
    lindex [run $splice --check $scratch/doc.md t $scratch/block.md] 0
} -result 0

test splice-check-differs {check fails on a stale block} -body {
    write $scratch/block2.md "new 1\nnew 3\n"
    lassign [run $splice --check $scratch/doc.md t $scratch/block2.md] status output
    list $status [regexp {differs} $output]
} -result {1 1}

test splice-no-markers {a document without markers fails} -body {
    write $scratch/bare.md "intro\n"
    lassign [run $splice $scratch/bare.md t $scratch/block.md] status output
    list $status [regexp {exactly one pair} $output]
} -result {1 1}

test splice-two-pairs {two marker pairs fail} -body {
    write $scratch/two.md "<!-- t begin -->\n<!-- t end -->\n<!-- t begin -->\n<!-- t end -->\n"
    lindex [run $splice $scratch/two.md t $scratch/block.md] 0
} -result 1

test splice-empty-source {an empty source fails} -body {
    write $scratch/emptyblock.md ""
    lassign [run $splice $scratch/doc.md t $scratch/emptyblock.md] status output
    list $status [regexp {is empty} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
