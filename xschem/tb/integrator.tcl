# si_memcell integrator bench

set here [file dirname [file normalize [info script]]]
source [file join $here memcell_figures.tcl]
source [file join $here integrator_figures.tcl]

proc fail {message} {
    puts stderr "integrator: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
        fail "SIGNOFF_$name is not set; run this bench through signoff, for example signoff sim signoff/si_bpdsm.toml integrator"
    }
    return $::env(SIGNOFF_$name)
}

proc slurp {path what} {
    if {[catch {open $path} channel]} {
        fail "no $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Check the settings and the one option
set vdd [setting VDD]
set fs [setting FS]
set temp [setting TEMP]
foreach value [list $vdd $fs] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "not a positive number: $value"
    }
}
if {![string is double -strict $temp]} {
    fail "SIGNOFF_TEMP is not a number: $temp"
}
set cycles {}
if {[llength $argv] == 2 && [lindex $argv 0] eq "--cycles"} {
    set cycles [lindex $argv 1]
    if {![string is integer -strict $cycles]} {
        fail "--cycles takes a whole number, not $cycles"
    }
} elseif {[llength $argv] != 0} {
    fail "usage: tclsh xschem/tb/integrator.tcl ?--cycles N?"
}

# Find the memory transistors of the cell under test
set netlist [setting NETLIST]
set cells [slurp $netlist netlist]
if {[catch {::integrator_figures::memory_devices $cells} devices]} {
    fail "$netlist: $devices"
}

# On the schematic the search must find XMEMP and XMEMN alone
if {[regexp -nocase -line {^xmemp\s} $cells] && $devices ne {p xmemp n xmemn}} {
    fail "$netlist: found [dict get $devices p] and [dict get $devices n], not XMEMP and XMEMN"
}

# Name each memory current by cell and device
set memory [dict create]
foreach cell {a b} {
    foreach half {p n} {
        foreach device [dict get $devices $half] {
            set name memory_${cell}_$device
            dict set memory $cell $name [::integrator_figures::current_vector x$cell $device]
        }
    }
}
puts stderr "integrator: memory transistors [join [dict get $devices p]] and [join [dict get $devices n]]"

# Read the testbench; --cycles moves the common-mode step
set bench build/xschem/tb/memcell_integrator.spice

# A step study runs the bench on a rewritten copy of its testbench netlist
if {[info exists ::env(SI_TESTBENCHES)]} {
    set bench [file join $::env(SI_TESTBENCHES) memcell_integrator.spice]
}
if {![file isfile $bench]} {
    fail "no bench netlist $bench; run make netlist"
}
set body [::memcell_figures::bench_lines [slurp $bench "bench netlist"]]
if {![regexp -line {^\.tran } $body]} {
    fail "$bench holds no .tran line"
}
if {$cycles ne {}} {
    if {![regsub -line {^(\.param .*\mstep_cycle=)\S+} $body "\\1$cycles" body]} {
        fail "$bench sets no step_cycle"
    }
}
if {[catch {
    set step [expr {round([::memcell_figures::bench_parameter $body step_cycle])}]
    set gap [::memcell_figures::bench_parameter $body gap]
    set bias [::memcell_figures::bench_parameter $body tbias]
} error]} {
    fail "$bench: $error"
}
if {$step < 48} {
    fail "the common-mode step comes at cycle $step, so fewer than the 48 cycles that settling needs are sampled"
}

# Write the deck
set probes [dict create cmfb_a v(xa.cmfb) cmfb_b v(xb.cmfb)]
foreach cell {a b} {
    set probes [dict merge $probes [dict get $memory $cell]]
}
set folder [file join [setting DIR] integrator]
file mkdir $folder
set deck [file join $folder deck.spice]
set channel [open $deck w]
puts $channel "* si_memcell integrator"
puts $channel ".include \"[setting HEADER]\""
puts $channel ".param vdd=$vdd fs=$fs"
puts $channel ".include \"$netlist\""
puts $channel $body
puts $channel ".save [join [dict values [dict merge [dict get $memory a] [dict get $memory b]]]]"
puts $channel [::integrator_figures::sample_lines $probes $fs $gap $step]
puts $channel ".end"
close $channel

# Run it with one thread, in its own folder
puts stderr "integrator: running $step cycles and the common-mode step"
set log [file join $folder run.log]
if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
    fail "ngspice failed, see $log"
}
set text [slurp $log log]
foreach line [split $text \n] {
    foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)failed!?\s*$} {(?i)singular matrix}} {
        if {[regexp -- $pattern $line]} {
            fail "ngspice printed '[string trim $line]', see $log"
        }
    }
}
if {![regexp {Doing analysis at TEMP = (\S+)} $text -> used]} {
    fail "ngspice ran no analysis, see $log"
}
if {abs($used - $temp) > 0.01} {
    fail "the run was at $used C, not $temp C"
}

# Read the samples
set names {cm_in_before cm_in_after cm_out_before cm_out_after}
for {set cycle 0} {$cycle < $step} {incr cycle} {
    foreach name [dict keys $probes] {
        lappend names ${name}_$cycle
    }
}
if {[catch {::memcell_figures::measures $text $names} measured]} {
    fail "$log: $measured"
}
set series [dict create]
foreach quantity {cmfb_a cmfb_b} {
    dict set series $quantity [::integrator_figures::series $measured $quantity $step]
}
foreach cell {a b} {
    set sum [::integrator_figures::series $measured [dict keys [dict get $memory $cell]] $step]
    dict set series memory_$cell [lmap value $sum {expr {0.5 * $value}}]
}

# Keep the samples for plots and hand checks
set channel [open [file join $folder samples.txt] w]
puts $channel "cycle time_ns cmfb_a cmfb_b memory_a_ua memory_b_ua"
for {set cycle 0} {$cycle < $step} {incr cycle} {
    set row [list $cycle [format %.2f [expr {1e9 * [::integrator_figures::sample_time $fs $gap $cycle]}]]]
    foreach quantity {cmfb_a cmfb_b} {
        lappend row [format %.6f [lindex [dict get $series $quantity] $cycle]]
    }
    foreach quantity {memory_a memory_b} {
        lappend row [format %.5f [expr {1e6 * [lindex [dict get $series $quantity] $cycle]}]]
    }
    puts $channel [join $row " "]
}
close $channel

# Settling of each quantity and the latest
set settles [dict create]
dict for {quantity samples} $series {
    if {[catch {::integrator_figures::settle_cycle $samples} cycle]} {
        fail "$quantity: $cycle"
    }
    dict set settles $quantity $cycle
    set final [::integrator_figures::final_value $samples]
    if {[string match memory* $quantity]} {
        puts [format "%s_final_ua = %.4f" $quantity [expr {1e6 * $final}]]
    } else {
        puts [format "%s_final = %.5f" $quantity $final]
    }
    puts "${quantity}_settle_cycles = $cycle"
}
lassign [::integrator_figures::latest $settles] quantity cycle
puts stderr "integrator: $quantity settles last"
puts "cm_settle_cycles = $cycle"
puts [format "cm_settle_ns = %.2f" [expr {1e9 * ([::integrator_figures::sample_time $fs $gap $cycle] - $bias)}]]

# Common-mode gain of A at the step
foreach name {cm_in_before cm_in_after cm_out_before cm_out_after} {
    set $name [dict get $measured $name]
}
if {[catch {::integrator_figures::cm_gain $cm_in_before $cm_in_after $cm_out_before $cm_out_after} gain]} {
    fail "common-mode gain: $gain"
}
puts [format "cm_gain = %.4f\ncm_gain_signed = %.4f" [expr {abs($gain)}] $gain]
