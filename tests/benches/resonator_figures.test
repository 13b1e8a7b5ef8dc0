# si_resonator common-mode bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root xschem tb memcell_figures.tcl]
source [file join $root xschem tb integrator_figures.tcl]
source [file join $root xschem tb resonator_figures.tcl]
set runner [file join $root xschem tb resonator.tcl]
set cases [file join $root tests cases resonator]

set scratch [file join $root build tests resonator_figures]
file delete -force $scratch
file mkdir $scratch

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

# A netlist with the four cells and the memory transistors
set good {.subckt si_resonator VDD VSS INP INN
xa1a VDD VSS a1a_p a1a_n PHI1 PHI1B IBN1 IBP1 RST fw_p fw_n si_memcell_fwd1
xa1b VDD VSS a1b_p a1b_n PHI2 PHI2B IBN2 IBP2 RST si_memcell
xb1a VDD VSS b1a_p b1a_n PHI2 PHI2B IBN3 IBP3 RST fb_p fb_n ar_p ar_n si_memcell_fb1
xb1b VDD VSS b1b_p b1b_n PHI1 PHI1B IBN4 IBP4 RST si_memcell
.ends
.subckt si_memcell VDD VSS INP INN PHI PHIB IBN IBP RST
XMEMP drainp gatep VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=8
XMEMN drainn gaten VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=8
.ends}

test vectors-found {each cell's memory currents are named by instance} -body {
    set vectors [::resonator_figures::memory_vectors $good xres]
    list [dict get $vectors a1a p] [dict get $vectors b1b n]
} -result {{@m.xres.xa1a.xmemp.msky130_fd_pr__pfet_01v8[id]} {@m.xres.xb1b.xmemn.msky130_fd_pr__pfet_01v8[id]}}

test vectors-no-resonator {a netlist without si_resonator is refused} -body {
    refusal {::resonator_figures::memory_vectors [string map {si_resonator si_other} $good] xres}
} -result {no .subckt si_resonator in the netlist}

test vectors-no-cell {a missing cell is refused} -body {
    refusal {::resonator_figures::memory_vectors [regsub -line {^xb1a .*$} $good {}] xres}
} -result {no cell xb1a in si_resonator}

test vectors-no-memory {a cell without its memory transistor is refused} -body {
    refusal {::resonator_figures::memory_vectors [regsub -line {^XMEMN .*$} $good {}] xres}
} -result {no memory transistor XMEMN of sky130_fd_pr__pfet_01v8 in the netlist}

test sample-times {samples fall at the end of phi2 from the step's cycle on} -body {
    set lines [split [::resonator_figures::sample_lines {cmfb v(x)} 8e6 2.5e-9 6 2] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1]
} -result {2 {.meas tran cmfb_0 find v(x) at=8.725000e-07} {.meas tran cmfb_1 find v(x) at=9.975000e-07}}

# Samples of two cycles for the four cells
proc measured {{drop {}}} {
    set values [dict create]
    foreach cell $::resonator_figures::cells {
        for {set k 0} {$k < 2} {incr k} {
            dict set values cmfb_${cell}_$k 0.63
            dict set values memp_${cell}_$k [expr {20e-6 + $k * 1e-6}]
            dict set values memn_${cell}_$k [expr {22e-6 + $k * 1e-6}]
        }
    }
    if {$drop ne {}} {
        dict unset values $drop
    }
    return $values
}

test quantities-mean {the held common mode is the mean of the two memory currents} -body {
    set series [::resonator_figures::quantities [measured] 2]
    list [dict size $series] [lmap value [dict get $series memory_b1a] {format %.1f [expr {$value * 1e6}]}]
} -result {8 {21.0 22.0}}

test quantities-missing {a missing sample is refused} -body {
    refusal {::resonator_figures::quantities [measured memn_a1b_1] 2}
} -result {no sample memn_a1b_1}

test bias-j {J is read from the scale file} -body {
    write [file join $scratch scale_ok] "# scale\nj              2e-05\nheld 0.5"
    ::resonator_figures::bias_j [file join $scratch scale_ok]
} -result 2e-05

test bias-j-garbled {a garbled or missing J is refused} -body {
    write [file join $scratch scale_bad] "j  twenty"
    list [refusal {::resonator_figures::bias_j [file join $scratch scale_bad]}] \
        [refusal {::resonator_figures::bias_j [file join $scratch none]}]
} -result [list "[file join $scratch scale_bad] gives no positive j" "cannot read [file join $scratch none]"]

test shift-both-orders {the farthest cell wins whichever order, above or below J} -body {
    lmap pair [list [::resonator_figures::shift {memory_a1a 18e-6 memory_b1a 23e-6} 20e-6] \
            [::resonator_figures::shift {memory_b1a 23e-6 memory_a1a 18e-6} 20e-6] \
            [::resonator_figures::shift {memory_a1a 16.5e-6 memory_b1a 23e-6} 20e-6]] {
        format "%s %.2f" [lindex $pair 0] [expr {[lindex $pair 1] * 1e6}]
    }
} -result {{memory_b1a 3.00} {memory_b1a 3.00} {memory_a1a 3.50}}

test shift-empty {no held currents is refused} -body {
    refusal {::resonator_figures::shift {} 20e-6}
} -result {no held common-mode currents}

# A stand-in for ngspice that prints the log of a case file
proc fake_ngspice {log} {
    global scratch
    set bin [file join $scratch bin]
    file mkdir $bin
    write [file join $scratch log.txt] $log
    write [file join $bin ngspice] "#!/bin/sh\ncat [file join $scratch log.txt]\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) "$bin:$::env(PATH)"
}

test run-deck-good {a log with the analysis at the corner's temperature is returned} -body {
    fake_ngspice "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nx_0 = 1"
    string match "*x_0 = 1*" [::resonator_figures::run_deck deck.spice [file join $scratch run.log] 125]
} -result 1

test run-deck-refusals {a wrong temperature, no analysis and a small time step are refused} -body {
    set results {}
    foreach log {"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "x_0 = 1" "Doing analysis at TEMP = 125.000000\ntimestep too small"} {
        fake_ngspice $log
        lappend results [refusal {::resonator_figures::run_deck deck.spice [file join $scratch run.log] 125}]
    }
    join $results \n
} -match glob -result "the run was at 27.000000 C, not 125 C\nngspice ran no analysis, see *run.log\nngspice printed 'timestep too small', see *run.log"

test samples-text {one line a cycle under a heading} -body {
    ::resonator_figures::samples_text {cmfb_a1a {0.6 0.61} memory_a1a {2e-05 2.1e-05}} 2
} -result "cycle cmfb_a1a memory_a1a\n0 0.6 2e-05\n1 0.61 2.1e-05\n"

# The runner's refusals without signoff's settings
test runner-no-settings {the runner refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh $runner 2>@1} output]
    array set ::env $saved
    list $status [string match "*SIGNOFF_VDD is not set*" $output]
} -result {1 1}

test runner-garbled-setting {a garbled corner setting is refused} -body {
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_FS) eight
    set ::env(SIGNOFF_TEMP) 27
    set status [catch {exec tclsh $runner 2>@1} output]
    unset ::env(SIGNOFF_VDD) ::env(SIGNOFF_FS) ::env(SIGNOFF_TEMP)
    list $status [string match "*not a positive number: eight*" $output]
} -result {1 1}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
