# si_memcell error benches

set here [file dirname [file normalize [info script]]]
source [file join $here memcell_figures.tcl]

proc fail {message} {
    puts stderr "memcell: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
        fail "SIGNOFF_$name is not set; run this bench through signoff, for example signoff sim signoff/si_bpdsm.toml memcell"
    }
    return $::env(SIGNOFF_$name)
}

# Read the bench netlist that xschem wrote, less its title, its own cells and .end
proc body {path} {
    if {[catch {open $path} channel]} {
        fail "no bench netlist $path; run make netlist"
    }
    set text [::memcell_figures::bench_lines [read $channel]]
    close $channel
    if {![regexp -line {^\.tran } $text]} {
        fail "$path holds no .tran line"
    }
    return $text
}

# Run one deck in its own folder and return its log
proc simulate {name lines parameters} {
    set folder [file join [setting DIR] $name]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts $channel "* si_memcell $name"
    puts $channel ".include \"[setting HEADER]\""
    puts $channel ".param $parameters"
    puts $channel ".include \"[setting NETLIST]\""
    puts $channel $lines
    puts $channel ".end"
    close $channel

    puts stderr "memcell: running $name"
    set log [file join $folder run.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        fail "ngspice failed on $name, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    # Refuse a log that holds an error or ran at another temperature
    foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)failed!?\s*$} {(?i)singular matrix}} {
        if {[regexp -line -- $pattern $text line]} {
            fail "$name: ngspice printed '[string trim $line]', see $log"
        }
    }
    if {![regexp {Doing analysis at TEMP = (\S+)} $text -> used]} {
        fail "$name ran no analysis, see $log"
    }
    if {abs($used - [setting TEMP]) > 0.01} {
        fail "$name ran at $used C, not [setting TEMP] C"
    }
    return $text
}

# Refuse a run in which a bias current moved from the first read to the last by more than 0.5 %
proc check_bias {name text outputs} {
    set names {}
    foreach output $outputs {
        lappend names bias_${output}_first bias_${output}_last
    }
    if {[catch {::memcell_figures::bias_moved [::memcell_figures::measures $text $names] $outputs 0.005} moved]} {
        fail "$name: $moved"
    }
    foreach {output change} $moved {
        fail [format "%s: the si_bias current bias_%s moved by %+.3f %% from the first read to the last, so the bias had not settled" \
            $name $output [expr {100 * $change}]]
    }
}

# Check the settings
set vdd [setting VDD]
set fs [setting FS]
foreach value [list $vdd $fs] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "not a positive number: $value"
    }
}
if {![string is double -strict [setting TEMP]]} {
    fail "SIGNOFF_TEMP is not a number: [setting TEMP]"
}
set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {}}]
set build build/xschem/tb

# A step study runs the bench on rewritten copies of its testbench netlists
if {[info exists ::env(SI_TESTBENCHES)]} {
    set build $::env(SI_TESTBENCHES)
}

# si_bias starts from the operating point with EN high, like the cells, so no read waits for its start-up.
# check_bias holds each testbench to that.

# Settle at half scale, and at 0.75 J and J too at ss, in one transient; no row draws mismatch samples of eps_s
if {$seed eq {}} {
    set levels [expr {$corner eq "ss" ? 3 : 1}]
    set lines [::memcell_figures::levels_only [body $build/memcell_settle.spice] $levels]
    set text [simulate settle $lines "vdd=$vdd fs=$fs levels=$levels lvl1=0.5 lvl2=0.75 lvl3=1.0"]
    check_bias settle $text {n p}
    set names {eps_s eps_s_075 eps_s_100}
    for {set level 1} {$level <= $levels} {incr level} {
        if {[catch {::memcell_figures::measures $text [::memcell_figures::settle_names $level]} measured]} {
            fail "settle: $measured"
        }
        if {[catch {::memcell_figures::eps_s $measured $level} error]} {
            fail "settle: $error"
        }
        puts [::memcell_figures::report [lindex $names $level-1] $error]
    }
}

# Transfer into an ideal clamp and into a sampling copy, with steps of J/2
if {[catch {::memcell_figures::bench_parameter [body $build/memcell_transfer.spice] j} j]} {
    fail "$build/memcell_transfer.spice: $j"
}
set step [expr {0.5 * $j}]
set text [simulate transfer [body $build/memcell_transfer.spice] "vdd=$vdd fs=$fs"]
check_bias transfer $text {na pa nb pb}
if {[catch {::memcell_figures::measures $text {clamp_zero clamp_plus clamp_minus copy_zero copy_plus copy_minus}} measured]} {
    fail "transfer: $measured"
}
if {[catch {::memcell_figures::transfer $measured $step} errors]} {
    fail "transfer: $errors"
}
puts [::memcell_figures::report eps_g [dict get $errors eps_g]]
puts [::memcell_figures::report eps_q [dict get $errors eps_q]]
