# Hand check of the common-mode gain of si_memcell

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source xschem/tb/memcell_figures.tcl

set folder [file join $root build tests cm_handcheck]
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
set netlist [file join $root build xschem si_memcell.spice]
set library "$pdk/sky130A/libs.tech/combined/sky130.lib.spice"

# Accept the bench's gain within this band of the hand value
set low 0.8
set high 1.25

proc say {message} {
    puts "cm_handcheck: $message"
    flush stdout
}

proc give_up {message} {
    say $message
    puts "0 passed, 1 failed"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Read name = value lines of a log
proc figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
        error "no $name"
    }
    if {[catch {::memcell_figures::spice_number $value} number]} {
        error "$name = $value is not a number"
    }
    return $number
}

# Check the inputs
if {$argv ne {}} {
    puts stderr "usage: cm_handcheck.tcl"
    exit 1
}
foreach path [list $netlist $library xschem/tb/integrator.tcl] {
    if {![file readable $path]} {
        give_up "no $path; run make netlist"
    }
}
file delete -force $folder
file mkdir $folder
write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
set env(SPICE_USERINIT_DIR) $folder
set env(OMP_NUM_THREADS) 1
write [file join $folder header.spice] ".lib $library tt\n.option seed=1\n.temp 27"

# Write the operating point of a sampling cell at tt
set devices {
    sense   {xsenp pfet}
    memory  {xmemp pfet}
    diode   {xcmd pfet}
    mirror  {xcmm pfet}
    load    {xcmn nfet}
    trim    {xtrmp nfet}
    sink    {xsnkp nfet}
    source  {xsrcp pfet}
}
set lines [list "* si_memcell common-mode loop gain" ".include \"[file join $folder header.spice]\"" \
    ".include \"$netlist\"" "VDD vdd 0 1.8" "IBN vdd ibn 5u" "IBP ibp 0 5u" \
    "VPHI phi 0 1.8" "VPHIB phib 0 0" "VRST rst 0 0" "X1 vdd 0 inp inn phi phib ibn ibp rst si_memcell" \
    ".control" "set num_threads=1" "op"]
foreach {name device} $devices {
    lassign $device instance kind
    foreach quantity {gm id} {
        lappend lines "let ${name}_$quantity = @m.x1.$instance.msky130_fd_pr__${kind}_01v8\[$quantity\]" \
            "print ${name}_$quantity"
    }
}
lappend lines ".endc" ".end"
write [file join $folder op.spice] [join $lines \n]

# Run it
say "operating point at tt"
if {[catch {exec ngspice -b [file join $folder op.spice] > [file join $folder op.log] 2>@1}]} {
    give_up "ngspice failed on the operating point, see [file join $folder op.log]"
}
set log [slurp [file join $folder op.log]]
foreach {name device} $devices {
    foreach quantity {gm id} {
        if {[catch {figure $log ${name}_$quantity} value] || $value <= 0} {
            give_up "operating point: no positive ${name}_$quantity, see [file join $folder op.log]"
        }
        set op($name,$quantity) $value
    }
}

# Loop gain of the CMFB while sampling: both sense devices, the 1 : 2 pMOS
# mirror and the trim over XCMN, each a ratio of g_m. The bench counts a cell
# that returns all of its common mode as +1.
set loop [expr {2.0 * $op(sense,gm) / $op(memory,gm) * $op(mirror,gm) / $op(diode,gm) * $op(trim,gm) / $op(load,gm)}]
set hand [expr {1.0 / (1.0 + $loop)}]
say [format "memory %.2f uA, sink %.2f uA, trim %.2f uA, source %.2f uA a half" \
    [expr {1e6 * $op(memory,id)}] [expr {1e6 * $op(sink,id)}] [expr {1e6 * $op(trim,id)}] [expr {1e6 * $op(source,id)}]]
say [format "loop gain %.3f from g_m, %.3f from the unit ratios (printed, not gated)" $loop 1.25]
say [format "hand common-mode gain %.4f" $hand]

# Run the integrator bench at tt on the schematic netlist
set bench [file join $folder bench]
file mkdir $bench
foreach {name value} [list DIR $bench HEADER [file join $folder header.spice] NETLIST $netlist \
        VDD 1.8 FS 8e6 TEMP 27 CORNER tt SEED {}] {
    set env(SIGNOFF_$name) $value
}
say "integrator bench at tt on the schematic netlist"
if {[catch {exec tclsh xschem/tb/integrator.tcl > [file join $folder bench.log] 2> [file join $folder bench.err]}]} {
    give_up "the integrator bench failed, see [file join $folder bench.err]"
}
if {[catch {figure [slurp [file join $folder bench.log]] cm_gain_signed} simulated]} {
    give_up "integrator bench: $simulated, see [file join $folder bench.log]"
}

# Compare in sign and size
set ratio [expr {$simulated / $hand}]
say [format "bench %.4f, hand %.4f, ratio %.3f, band %.2f to %.2f" $simulated $hand $ratio $low $high]
if {$ratio >= $low && $ratio <= $high} {
    puts "1 passed, 0 failed"
} else {
    puts "0 passed, 1 failed"
    exit 1
}
