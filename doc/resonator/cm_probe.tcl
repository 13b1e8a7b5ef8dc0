# Device currents of a resonator_cm run, once a cycle

proc fail {message} {
    puts stderr "cm_probe: FAIL: $message"
    exit 1
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/resonator/cm_probe.tcl DECK OUT CYCLES"
    puts stderr "  DECK is the deck.spice of a resonator_cm run (OUT/cm_CANDIDATE_CORNER/spec/resonator_cm/*/resonator)."
    puts stderr "  Reruns it in OUT and prints the currents of A1a's and B1a's devices at the end of phi2 for CYCLES cycles from the step."
    exit 1
}
lassign $argv deck out cycles
if {![string is integer -strict $cycles] || $cycles < 1} {
    fail "CYCLES must be a positive count, not '$cycles'"
}
if {[catch {open $deck} channel]} {
    fail "cannot read $deck"
}
set text [read $channel]
close $channel

# Take the step and the clock from the bench's parameters
foreach name {step_cycle gap} {
    if {![regexp "\\m$name=(\\S+)" $text -> $name]} {
        fail "$deck holds no parameter $name"
    }
}
if {![regexp {\.param vdd=\S+ fs=(\S+)} $text -> fs]} {
    fail "$deck holds no fs"
}
set gap [string map {n e-9} $gap]

# Probe the memory, trim and fold devices of A1a and B1a, and the folds of the two copies between them
set probes {}
foreach cell {a1a b1a} {
    foreach half {p n} {
        lappend probes "@m.xres.x$cell.xmem$half.msky130_fd_pr__pfet_01v8\[id\]" \
            "@m.xres.x$cell.xtrm$half.msky130_fd_pr__nfet_01v8\[id\]" \
            "@m.xres.x$cell.xcas$half.msky130_fd_pr__nfet_01v8\[id\]"
    }
}
foreach half {p n} {
    lappend probes "@m.xres.xb1a.xcfeedback1_f$half.msky130_fd_pr__nfet_01v8\[id\]" \
        "@m.xres.xa1a.xcforward1_f$half.msky130_fd_pr__nfet_01v8\[id\]"
}

# Write the deck without the bench's own measures
set lines {}
foreach line [split $text \n] {
    if {![regexp -nocase {^\s*\.(meas|save|end)\M} $line]} {
        lappend lines $line
    }
}
lappend lines ".save [join $probes]"
for {set k 0} {$k < $cycles} {incr k} {
    set time [format %.6e [expr {($step_cycle + $k + 1) / double($fs) - $gap}]]
    set index 0
    foreach probe $probes {
        lappend lines ".meas tran probe_${k}_$index find $probe at=$time"
        incr index
    }
}

# Run the transient from a control block, because ngspice in batch mode ran nothing from this deck
lappend lines ".control" "run" ".endc" ".end"
file mkdir $out
set path [file join $out probe.spice]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
set channel [open [file join $out .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset num_threads=1"
close $channel

# Run it with one thread
puts stderr "cm_probe: running $path"
set log [file join $out probe.log]
if {[catch {exec env SPICE_USERINIT_DIR=$out ngspice -b $path > $log 2> [file join $out probe.err]}]} {
    fail "ngspice failed, see $log"
}
set found [dict create]
foreach line [split [read [set channel [open $log]]] \n] {
    if {[regexp {^\s*probe_(\d+)_(\d+)\s*=\s*(\S+)} $line -> k index value]} {
        dict set found $k $index $value
    }
}
close $channel

# Print one row a device, in uA
set index 0
foreach probe $probes {
    regexp {@m\.xres\.(\w+)\.(\w+)\.} $probe -> cell device
    set row [format "%-6s %-16s" $cell $device]
    for {set k 0} {$k < $cycles} {incr k} {
        if {![dict exists $found $k $index]} {
            fail "no sample of $probe at cycle $k in $log"
        }
        append row [format " %6.2f" [expr {1e6 * [dict get $found $k $index]}]]
    }
    puts $row
    incr index
}
