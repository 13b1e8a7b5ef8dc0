# si_bias bench

set here [file dirname [file normalize [info script]]]
source [file join $here memcell_figures.tcl]
source [file join $here integrator_figures.tcl]
source [file join $here bias_figures.tcl]

proc fail {message} {
    puts stderr "bias: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
        fail "SIGNOFF_$name is not set; run this bench through signoff, for example signoff sim signoff/si_bpdsm.toml bias"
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

# Run one deck in its own folder and return its log
proc simulate {name body parameters extra} {
    set folder [file join [setting DIR] $name]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts $channel "* si_bias $name"
    puts $channel ".include \"[setting HEADER]\""
    puts $channel ".param $parameters"
    puts $channel ".include \"[setting NETLIST]\""
    puts $channel $body
    puts $channel $extra
    puts $channel [::bias_figures::control_lines $::vdd]
    puts $channel ".end"
    close $channel

    puts stderr "bias: running $name"
    set log [file join $folder run.log]
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        fail "ngspice failed on $name, see $log"
    }
    set text [slurp $log log]

    # Refuse a log that holds an error or ran at another temperature
    foreach line [split $text \n] {
        foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)failed!?\s*$} {(?i)singular matrix}} {
            if {[regexp -- $pattern $line]} {
                fail "$name: ngspice printed '[string trim $line]', see $log"
            }
        }
    }
    if {![regexp {Doing analysis at TEMP = (\S+)} $text -> used]} {
        fail "$name ran no analysis, see $log"
    }
    foreach {-> used} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {
        if {![string is double -strict $used] || abs($used - $::temp) > 0.01} {
            fail "$name ran at $used C, not $::temp C"
        }
    }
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
    fail "usage: tclsh xschem/tb/bias.tcl"
}

# Check that the netlist holds the cell
set netlist [setting NETLIST]
if {![regexp -nocase -line {^\.subckt\s+si_bias\s} [slurp $netlist netlist]]} {
    fail "$netlist: no .subckt si_bias in the netlist"
}

# Read the testbench; a step study runs the bench on a rewritten copy of it
set bench build/xschem/tb/bias_start.spice
if {[info exists ::env(SI_TESTBENCHES)]} {
    set bench [file join $::env(SI_TESTBENCHES) bias_start.spice]
}
if {![file isfile $bench]} {
    fail "no bench netlist $bench; run make netlist"
}
set body [::memcell_figures::bench_lines [slurp $bench "bench netlist"]]
if {![regexp -line {^\.tran } $body]} {
    fail "$bench holds no .tran line"
}
if {[catch {::memcell_figures::bench_parameter $body gap} gap]} {
    fail "$bench: $gap"
}

# EN step with VDD up
set text [simulate enable $body "vdd=$vdd fs=$fs ramp=0" [::bias_figures::enable_lines $fs $gap $vdd]]
if {[catch {::bias_figures::enable $text $fs $gap} figures]} {
    fail "enable: $figures"
}
puts [::bias_figures::report $figures]
set last [lindex $::bias_figures::outputs [dict get $figures settle_last]-1]
puts stderr "bias: $last settles last"

# VDD ramp from 0 with EN following it; no row draws mismatch samples of it
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne {}} {
    exit 0
}
set text [simulate ramp $body "vdd=$vdd fs=$fs ramp=1" [::bias_figures::ramp_lines]]
if {[catch {::bias_figures::ramp $text [::bias_figures::finals $figures] $vdd} figures]} {
    fail "ramp: $figures"
}
puts [::bias_figures::report $figures]
