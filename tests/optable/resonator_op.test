# si_resonator operating-point table tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases $root/tests/cases/resonator_op
set script $root/xschem/tb/resonator_op.tcl
source $script

set scratch [file join $root build tests resonator_op]
file delete -force $scratch
file mkdir $scratch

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

# Copy the tt result with some lines set to new values
proc edited {name changes} {
    global cases scratch
    set text [slurp $cases/tt.result]
    foreach {read name value} $changes {
        set key [string map {. \\.} "$read $name"]
        if {[regsub -all -line "^($key) \\S+$" $text "\\1 $value" text] == 0} {
            error "no line $read $name in the case"
        }
    }
    write $scratch/$name.result $text
    return $scratch/$name.result
}

proc table {args} {
    global script cases
    run $script table $cases/budget.txt {*}$args $cases/tt.ron $cases/tt.go
}

# Margins
test margin-pmos {a pMOS margin uses V_DS as ngspice gives it, with the nMOS sign} -body {
    set values [dict create r [dict create d.vds 1.2 d.vdsat -0.15]]
    format %.3f [resonator_op::margin $values r d]
} -result 1.050

test margin-reversed {a device with V_DS reversed has a negative margin} -body {
    set values [dict create r [dict create d.vds -0.3 d.vdsat 0.05]]
    format %.3f [resonator_op::margin $values r d]
} -result -0.350

test least-first-worse {least margin found when the first read is worse} -body {
    set values [dict create a [dict create d.vds 0.2 d.vdsat 0.15] b [dict create d.vds 0.4 d.vdsat 0.15]]
    resonator_op::least $values {a b} d
} -match regexp -result {^0\.05\d* a$}

test least-second-worse {least margin found when the second read is worse} -body {
    set values [dict create a [dict create d.vds 0.4 d.vdsat 0.15] b [dict create d.vds 0.2 d.vdsat 0.15]]
    resonator_op::least $values {a b} d
} -match regexp -result {^0\.05\d* b$}

# Output conductance of a cascode copy, against the hand sum
test go-formula {g_o is the fold's cascode over copy and sink plus the source's cascode} -body {
    set values [dict create]
    foreach {device gm gds gmbs} {cpp 250e-6 2e-6 0 fp 400e-6 10e-6 0 kcp 700e-6 10e-6 0 kp 200e-6 4e-6 0
            sp 150e-6 1e-6 0 scp 170e-6 2e-6 0} {
        dict set values r x.xccopy_$device.gm $gm
        dict set values r x.xccopy_$device.gds $gds
        dict set values r x.xccopy_$device.gmbs $gmbs
    }
    # sink 10u*4u/(700u+10u+4u) = 56.0 nS, drain 2.056 uS, fold 10u*2.056u/412.056u = 49.9 nS, source 2u*1u/173u = 11.6 nS
    format %.1f [expr {1e9 * [resonator_op::output_conductance $values r x copy p]}]
} -result 61.5

test go-mean-mirror {the mean mirror's g_ds adds to the sink node} -body {
    set values [dict create]
    foreach {device gm gds} {cpp 250e-6 2e-6 fp 400e-6 10e-6 kcp 700e-6 10e-6 kp 200e-6 4e-6 mp 500e-6 4e-6
            sp 150e-6 1e-6 scp 170e-6 2e-6} {
        foreach quantity {gm gds gmbs} value [list $gm $gds 0] {
            dict set values r x.xccopy_$device.$quantity $value
        }
    }
    format %.1f [expr {1e9 * [resonator_op::output_conductance $values r x copy p]}]
} -result 62.8

# Tables
test table-case {the case's table has its sections and the case's miss} -body {
    lassign [table $cases/tt.result] status output
    list $status [regexp {\| A1a forward1 fold, P \(xcforward1_fp\) \|} $output] \
        [regexp {\| dump diode \(xdmpd\) \|} $output] [regexp {\| B1a \| \d+ \(x\w+\) \|} $output] \
        [regexp {\| dump node \(dump\) \| [0-9.]+ to [0-9.]+ \|} $output] [regexp {\| tt \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ % \|} $output]
} -result {0 1 1 1 1 1}

test table-at-limit {101 mV is not a miss} -body {
    set file [edited edge {b_full.6_phi1 xa1a.xcforward1_kp.vds 0.201 b_full.6_phi1 xa1a.xcforward1_kp.vdsat 0.1}]
    lassign [table $file] status output
    list [regexp {\| A1a forward1 sink, P \(xcforward1_kp\) \| 101 \|} $output] [regexp {forward1 sink, P[^\n]*101 mV} $output]
} -result {1 0}

test table-past-limit {99 mV is a miss named with its corner, phase, state and cycle} -body {
    set file [edited past {b_full.6_phi1 xa1a.xcforward1_kp.vds 0.199 b_full.6_phi1 xa1a.xcforward1_kp.vdsat 0.1}]
    lassign [table $file] status output
    regexp {A1a forward1 sink, P \(xcforward1_kp\) at tt, end of phi1 \(state b_full, cycle 6\): V_DS 0.199 V, V_DSAT 0.100 V, I_D [0-9.]+ uA, 99 mV} $output
} -result 1

test table-core-past-limit {a cell's own device under 100 mV is a miss} -body {
    set file [edited core {a_full.6_phi2 xb1b.xskcn.vds 0.15 a_full.6_phi2 xb1b.xskcn.vdsat 0.06}]
    lassign [table $file] status output
    list [regexp {\| B1b \|[^\n]*\| 90 \(xskcn\) \|} $output] [regexp {B1b xskcn at tt, end of phi2 \(state a_full\): 90 mV} $output]
} -result {1 1}

# Copy the tt r_on file with every in-place point scaled
proc scaled_ron {name factor} {
    global cases scratch
    set edited {}
    foreach line [split [string trim [slurp $cases/tt.ron]] \n] {
        if {[lindex $line 0] eq "point"} {
            set line [lreplace $line 3 3 [expr {[lindex $line 3] * $factor}]]
        }
        lappend edited $line
    }
    write $scratch/$name.ron [join $edited \n]
    return $scratch/$name.ron
}

test table-eps-over {eps_F past the budget is a miss} -body {
    lassign [run $script table $cases/budget.txt $cases/tt.result [scaled_ron big 300] $cases/tt.go] status output
    list [regexp {eps_F at tt: [0-9.]+ % over the budget of 0.781 %} $output] [regexp {\| tt \|[^\n]*\| no \|} $output]
} -result {1 1}

test table-eps-within {eps_F just within the budget is no miss} -body {
    lassign [run $script table $cases/budget.txt $cases/tt.result [scaled_ron edge 150] $cases/tt.go] status output
    list [regexp {eps_F at tt} $output] [regexp {\| tt \| [0-9.]+ \| [0-9.]+ \| 0.[0-9]+ %} $output]
} -result {0 1}

# Values of two reads whose switches have the r_on given
proc two_reads {rons} {
    set values [dict create]
    set stepped [dict create]
    foreach read {a_full.5_phi2 a_full.6_phi2} ron $rons {
        foreach device {cp f s sc kc k} {
            foreach half {p n} {
                foreach quantity {gm gds gmbs} value {1e-4 1e-6 0} {
                    dict set values $read xa1a.xcforward1_$device$half.$quantity $value
                }
            }
        }
        dict set stepped xsfwp $read $ron
        dict set stepped xsfwn $read $ron
    }
    list $values $stepped
}

test eps-largest-first {the largest r_on g_o is found when the first read is worse} -body {
    lassign [two_reads {2000 1000}] values stepped
    lindex [resonator_op::eps $values $stepped forward1 phi2 {p xsfwp n xsfwn}] 3
} -result a_full.5_phi2

test eps-largest-second {the largest r_on g_o is found when the second read is worse} -body {
    lassign [two_reads {1000 2000}] values stepped
    lindex [resonator_op::eps $values $stepped forward1 phi2 {p xsfwp n xsfwn}] 3
} -result a_full.6_phi2

test eps-no-ron {a read without r_on fails} -body {
    lassign [two_reads {1000 2000}] values stepped
    dict unset stepped xsfwn
    set status [catch {exec tclsh << "source $script; resonator_op::eps [list $values] [list $stepped] forward1 phi2 {p xsfwp n xsfwn}" 2>@1} output]
    list $status [regexp {no r_on of xsfwn} $output]
} -result {1 1}

test table-ron-disagrees {r_on 50 % above 1/g_ds in place is a miss} -body {
    lassign [run $script table $cases/budget.txt $cases/tt.result [scaled_ron off 1.5] $cases/tt.go] status output
    regexp {r_on of the forward switches at tt: 1/g_ds in place over r_on from} $output
} -result 1

test table-ron-agrees {the case's r_on agrees with 1/g_ds within 25 %} -body {
    lassign [table $cases/tt.result] status output
    regexp {r_on of the \w+ switches} $output
} -result 0

test table-go-disagrees {a g_o formula 20 % off the current step is a miss} -body {
    write $scratch/off.go "corner tt 1.8 27\ngo forward1.p 6.0e-8 5.0e-8\n"
    lassign [run $script table $cases/budget.txt $cases/tt.result $cases/tt.ron $scratch/off.go] status output
    regexp {g_o of forward1.p at tt: formula 60.00 nS against 50.00 nS} $output
} -result 1

# Bad input
test missing-result {a missing result file fails} -body {
    lassign [table $cases/nothere.result] status output
    list $status [regexp {cannot read result} $output]
} -result {1 1}

test garbled-result {a garbled result line fails} -body {
    write $scratch/garbled.result "corner tt 1.8 27\na_full.5_phi1 xdmpd.vds one\n"
    lassign [table $scratch/garbled.result] status output
    list $status [regexp {unreadable line} $output]
} -result {1 1}

test missing-value {a result without a switch's g_ds fails} -body {
    set text [slurp $cases/tt.result]
    regsub -all -line {^\S+ xsfbp\.gds .*$} $text {} text
    write $scratch/nogds.result $text
    lassign [table $scratch/nogds.result] status output
    list $status [regexp {xsfbp.gds missing} $output]
} -result {1 1}

test missing-budget {a budget without eps_FB fails} -body {
    write $scratch/budget.txt "| eps_F | 0.781 % | 0.500 % |\n"
    lassign [run $script table $scratch/budget.txt $cases/tt.result] status output
    list $status [regexp {no budget line for eps_FB} $output]
} -result {1 1}

test missing-ron-corner {an r_on file without the result's corner fails} -body {
    write $scratch/ff.ron "corner ff 1.98 -40\nron 8 0.8 500\nron 8 0.9 600\npoint xsfwp a_full.6_phi2 500\n"
    lassign [run $script table $cases/budget.txt $cases/tt.result $scratch/ff.ron] status output
    list $status [regexp {no r_on run at tt} $output]
} -result {1 1}

test garbled-ron {a garbled r_on line fails} -body {
    write $scratch/garbled.ron "corner tt 1.8 27\nron 8 0.8 -500\n"
    lassign [run $script table $cases/budget.txt $cases/tt.result $scratch/garbled.ron] status output
    list $status [regexp {unreadable line} $output]
} -result {1 1}

test garbled-go {a g_o line without its step fails} -body {
    write $scratch/garbled.go "corner tt 1.8 27\ngo forward1.p 6e-8\n"
    lassign [run $script table $cases/budget.txt $cases/tt.result $cases/tt.ron $scratch/garbled.go] status output
    list $status [regexp {unreadable line} $output]
} -result {1 1}

test no-corner-line {a result without its corner line fails} -body {
    write $scratch/nocorner.result [join [lrange [split [slurp $cases/tt.result] \n] 1 end] \n]
    lassign [table $scratch/nocorner.result] status output
    list $status [regexp {has no corner line} $output]
} -result {1 1}

test bench-without-step {a bench whose .param line lacks icm fails} -body {
    write $scratch/bench.spice "* bench\n.param ibias=5u gap=2.5n step_cycle=12 cycles=48\n.tran 0.5n 1u\n.end\n"
    set corner [dict create name tt process tt vdd 1.8 temp 27]
    set status [catch {exec tclsh << "source $script; puts \[resonator_op::deck x.spice $scratch/bench.spice [list $corner] 8e6 a_full {3 5e-6} {}\]" 2>@1} output]
    list $status [regexp {no single .param match for \\micm} $output]
} -result {1 1}

test bench-edited {the deck takes the step out, ends after the reads and adds the input} -body {
    write $scratch/bench.spice "* bench\n.param ibias=5u icm=2u gap=2.5n step_cycle=12 cycles=48\n.tran 0.5n 1u\n.end\n"
    set corner [dict create name tt process tt vdd 1.8 temp 27]
    set deck [resonator_op::deck x.spice $scratch/bench.spice $corner 8e6 a_full {3 5e-6} {}]
    list [regexp {icm=0 gap=2.5n step_cycle=0 cycles=9} $deck] [regexp {BOPP 0 inp I = 'v\(phi1d\)/1.8\*\(5.000000e-06\*\(u\(time-3.725000e-07\)} $deck]
} -result {1 1}

test no-arguments {a table of nothing fails} -body {
    lindex [run $script table $cases/budget.txt] 0
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
