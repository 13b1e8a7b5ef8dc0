# si_resonator common-mode bench

set here [file dirname [file normalize [info script]]]
source [file join $here memcell_figures.tcl]
source [file join $here integrator_figures.tcl]
source [file join $here resonator_figures.tcl]

proc fail {message} {
    puts stderr "resonator: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
        fail "SIGNOFF_$name is not set; run this bench through signoff, for example signoff sim signoff/si_bpdsm.toml resonator_cm --schematic"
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

# Check the settings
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
if {[llength $argv] != 0} {
    fail "usage: tclsh xschem/tb/resonator.tcl"
}

# Find the four cells and their memory transistors
set netlist [setting NETLIST]
set cells [slurp $netlist netlist]
if {[catch {::resonator_figures::memory_vectors $cells xres} memory]} {
    fail "$netlist: $memory"
}

# Read the testbench
set bench build/xschem/tb/resonator_cm.spice
if {[info exists ::env(SI_TESTBENCHES)]} {
    set bench [file join $::env(SI_TESTBENCHES) resonator_cm.spice]
}
if {![file isfile $bench]} {
    fail "no bench netlist $bench; run make netlist"
}
set body [::memcell_figures::bench_lines [slurp $bench "bench netlist"]]
if {![regexp -line {^\.tran } $body]} {
    fail "$bench holds no .tran line"
}
if {[catch {
    set step [expr {round([::memcell_figures::bench_parameter $body step_cycle])}]
    set cycles [expr {round([::memcell_figures::bench_parameter $body cycles])}]
    set gap [::memcell_figures::bench_parameter $body gap]
} error]} {
    fail "$bench: $error"
}
if {$cycles < 48} {
    fail "the bench runs $cycles cycles after the step, fewer than the 48 that settling needs"
}

# Write the deck, sampling every quantity at the end of phi2 from the step on
set probes [dict create]
foreach cell $::resonator_figures::cells {
    dict set probes cmfb_$cell v(xres.x$cell.cmfb)
    dict set probes memp_$cell [dict get $memory $cell p]
    dict set probes memn_$cell [dict get $memory $cell n]
}
set folder [file join [setting DIR] resonator]
file mkdir $folder
set deck [file join $folder deck.spice]
set channel [open $deck w]
puts $channel "* si_resonator common-mode step"
puts $channel ".include \"[setting HEADER]\""
puts $channel ".param vdd=$vdd fs=$fs"
puts $channel ".include \"$netlist\""
puts $channel $body
puts $channel ".save i(vddr) [join [dict values $probes]]"
puts $channel [::resonator_figures::sample_lines $probes $fs $gap $step $cycles]
puts $channel ".end"
close $channel

# Run it with one thread, in its own folder
puts stderr "resonator: running [expr {$step + $cycles}] cycles with the common-mode step at cycle $step"
set log [file join $folder run.log]
if {[catch {::resonator_figures::run_deck $deck $log $temp} text]} {
    fail $text
}

# Read the samples
set names res_idd
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    foreach name [dict keys $probes] {
        lappend names ${name}_$cycle
    }
}
if {[catch {::memcell_figures::measures $text $names} measured]} {
    fail "$log: $measured"
}
if {[catch {::resonator_figures::quantities $measured $cycles} series]} {
    fail "$log: $series"
}

# Keep the samples for plots and hand checks
set channel [open [file join $folder samples.txt] w]
puts -nonewline $channel [::resonator_figures::samples_text $series $cycles]
close $channel

# Settling of each quantity and the latest
set settles [dict create]
set finals [dict create]
dict for {quantity samples} $series {
    if {[catch {::integrator_figures::settle_cycle $samples} cycle]} {
        fail "$quantity: $cycle"
    }
    dict set settles $quantity $cycle
    set final [::integrator_figures::final_value $samples]
    if {[string match memory* $quantity]} {
        dict set finals $quantity $final
        puts [format "%s_final_ua = %.4f" $quantity [expr {1e6 * $final}]]
    } else {
        puts [format "%s_final = %.5f" $quantity $final]
    }
    puts "${quantity}_settle_cycles = $cycle"
}
lassign [::integrator_figures::latest $settles] quantity cycle
puts stderr "resonator: $quantity settles last"
puts "res_cm_settle_cycles = $cycle"
puts [format "res_idd_ua = %.2f" [expr {-1e6 * [dict get $measured res_idd]}]]

# Held common mode against the cells' bias J
if {[catch {::resonator_figures::bias_j xschem/si_bpdsm.scale} j]} {
    fail $j
}
lassign [::resonator_figures::shift $finals $j] quantity distance
puts stderr "resonator: $quantity lies farthest from J"
puts [format "res_cm_shift_ua = %.3f" [expr {1e6 * $distance}]]
