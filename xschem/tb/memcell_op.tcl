# si_memcell operating points
#
#   tclsh xschem/tb/memcell_op.tcl run CORNER NETLIST SPEC_JSON OUTDIR
#   tclsh xschem/tb/memcell_op.tcl table RESULT ... > table.md
#
# The run step simulates one corner with the cell in its sampling phase and
# the input currents 0, +J/2 and -J/2, and writes OUTDIR/CORNER.result as
# "state name value" lines. The table step checks the 100 mV saturation
# margin and writes the Markdown tables.

package require json

namespace eval memcell_op {
    variable headroom 0.1
    variable states {zero 0 plus 10e-6 minus -10e-6}
    # The memory switch opens at 100 ns, the steering switch closes 0.3 ns
    # later while the input is still applied, as the overlapping steering
    # phases do, and the cell is read after 50 ns of holding.
    variable hold {open 100e-9 steer 100.3e-9 release 100.5e-9 read 150e-9 steer_w 8}
}

# Let a study change the steering switch's width (um) and closing time (s)
foreach {variable key} {MEMCELL_STEER_W steer_w MEMCELL_STEER_AT steer} {
    if {[info exists ::env($variable)]} {
        if {![string is double -strict $::env($variable)] || $::env($variable) <= 0} {
            puts stderr "memcell_op: $variable is not a positive number: $::env($variable)"
            exit 1
        }
        dict set memcell_op::hold $key $::env($variable)
    }
}

namespace eval memcell_op {
    variable nodes {
        inp     "input and output, folded node (INP)"
        gatep   "memory gate (gatep)"
        drainp  "memory drain, regulated node (drainp)"
        regp    "regulating-stage output, fold cascode gate (regp)"
        sinkp   "sink cascode source (sinkp)"
        srcp    "source cascode source (srcp)"
        vcasn   "sink cascode gate (vcasn)"
        vcasp   "source cascode gate (vcasp)"
        cmsense "common-mode sense (cmsense)"
        cmfb    "CMFB output (cmfb)"
    }
    # Switches work in triode on purpose.
    variable switches {xswp xswn xdump xdumn xrst xtrs xtrh}
}

proc memcell_op::fail {message} {
    puts stderr "memcell_op: $message"
    exit 1
}

proc memcell_op::devices {netlist} {
    if {[catch {open $netlist} channel]} {
        fail "cannot read netlist $netlist"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(x\w+)\s.*\s(sky130_fd_pr__[np]fet_01v8)\s} $line -> name model]} {
            lappend found [string tolower $name] [string tolower $model]
        }
    }
    if {![regexp -nocase {\.subckt\s+si_memcell\s} $text] || [llength $found] == 0} {
        fail "no si_memcell subcircuit with devices in $netlist"
    }
    return $found
}

proc memcell_op::corner {spec name} {
    foreach corner [dict get $spec corner] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "corner $name is not in the specification"
}

proc memcell_op::probe {node} {
    return [expr {$node in {inp inn} ? "v($node)" : "v(xdut.$node)"}]
}

# Scale the values of a pwl list by a parameter
proc memcell_op::scaled {points parameter} {
    set out {}
    foreach {time value} $points {
        lappend out $time [expr {$value == 0 ? 0 : "{$value*($parameter)}"}]
    }
    return [join $out]
}

proc memcell_op::deck {netlist corner devices} {
    variable states
    variable nodes
    set vdd [dict get $corner vdd]
    set lines [list "* si_memcell operating point, corner [dict get $corner name]"]
    lappend lines ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
    lappend lines ".include [file normalize $netlist]"
    lappend lines ".temp [dict get $corner temp]" ".param iin=0"
    variable hold
    set phase [list 0 $vdd [dict get $hold open] $vdd [expr {[dict get $hold open] + 0.2e-9}] 0]
    set phaseBar [list 0 0 [dict get $hold open] 0 [expr {[dict get $hold open] + 0.2e-9}] $vdd]
    set steer [list 0 0 [dict get $hold steer] 0 [expr {[dict get $hold steer] + 0.2e-9}] $vdd]
    set input [list 0 1 [dict get $hold release] 1 [expr {[dict get $hold release] + 1.5e-9}] 0]
    lappend lines "vdd vdd 0 $vdd" "vss vss 0 0" "vrst rst 0 0"
    lappend lines "vphi phi 0 pwl($phase)" "vphib phib 0 pwl($phaseBar)"
    lappend lines "vbias bias 0 $vdd" "ibn bias ibn 5u" "ibp ibp 0 5u"
    lappend lines "iinp vdd inp pwl([scaled $input -iin])" "iinn vdd inn pwl([scaled $input iin])"
    lappend lines "xdut vdd vss inp inn phi phib ibn ibp rst si_memcell"

    # Load cell, sampling while the cell under test holds
    lappend lines "vload load 0 $vdd" "vloadphi loadphi 0 $vdd"
    lappend lines "ibnload load ibnload 5u" "ibpload ibpload 0 5u"
    lappend lines "xload load vss loadp loadn loadphi vss ibnload ibpload rst si_memcell"
    lappend lines "vsteer steer 0 pwl($steer)"
    foreach side {p n} {
        lappend lines "xsteer$side in$side steer load$side vss sky130_fd_pr__nfet_01v8 W=[dict get $hold steer_w] L=0.15"
    }

    # ngspice runs two threads unless told otherwise, whatever OMP_NUM_THREADS says
    lappend lines ".control" "set num_threads=1" "set width=400"
    set saves {}
    foreach {name model} $devices {
        foreach quantity {vds vdsat id} {
            lappend saves "@m.xdut.$name.m$model\[$quantity\]"
        }
    }
    foreach side {p n} {
        lappend saves "@m.xload.xmem$side.msky130_fd_pr__pfet_01v8\[id\]"
    }
    foreach {state current} $states {
        lappend lines "alterparam iin=$current" "reset" "op"
        lappend lines "echo \"state $state\""
        foreach {node label} $nodes {
            lappend lines "print [probe $node]"
        }
        lappend lines "print -i(vdd)" "print -i(vbias)"
        foreach {name model} $devices {
            foreach quantity {vds vdsat id} {
                lappend lines "print @m.xdut.$name.m$model\[$quantity\]"
            }
        }

        # Hold and drive the load, then read the last point
        lappend lines "save all [join $saves]" "tran 0.1n [dict get $hold read]" "let last = length(time) - 1"
        lappend lines "echo \"state hold_$state\""
        foreach {node label} $nodes {
            lappend lines "let node_$node = [probe $node]\[last\]" "print node_$node"
        }
        foreach side {p n} {
            set current "@m.xload.xmem$side.msky130_fd_pr__pfet_01v8\[id\]"
            lappend lines "let load_mem$side = $current\[last\]" "print load_mem$side"
        }
        lappend lines "let supply_idd = -i(vdd)\[last\]" "print supply_idd"
        lappend lines "let supply_ibias = -i(vbias)\[last\]" "print supply_ibias"
        foreach {name model} $devices {
            foreach quantity {vds vdsat id} {
                lappend lines "let device_${name}_$quantity = @m.xdut.$name.m$model\[$quantity\]\[last\]"
                lappend lines "print device_${name}_$quantity"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc memcell_op::parse {log corner} {
    set state ""
    set result {}
    foreach line [split $log \n] {
        if {[regexp -nocase {error|fatal|singular|not available} $line]} {
            fail "ngspice at $corner: [string trim $line]"
        }
        if {[regexp {^state (\w+)} $line -> state]} {
            continue
        }
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            if {$state eq "" || ![string is double -strict $value]} {
                fail "unreadable line at $corner: $line"
            }
            regsub {^v\(xdut\.(\w+)\)$} $name {\1} name
            regsub {^v\((\w+)\)$} $name {\1} name
            regsub {^@m\.xdut\.(\w+)\.m\w+\[(\w+)\]$} $name {\1.\2} name
            regsub {^-i\(vdd\)$} $name idd name
            regsub {^-i\(vbias\)$} $name ibias name
            regsub {^node_(\w+)$} $name {\1} name
            regsub {^supply_(\w+)$} $name {\1} name
            regsub {^load_mem(p|n)$} $name {load.xmem\1.id} name
            regsub {^device_(\w+)_(vds|vdsat|id)$} $name {\1.\2} name
            dict set result $state $name $value
        }
    }
    return $result
}

proc memcell_op::run {corner_name netlist spec_json outdir} {
    if {[catch {open $spec_json} channel]} {
        fail "cannot read specification $spec_json"
    }
    set spec [json::json2dict [read $channel]]
    close $channel
    set corner [corner $spec $corner_name]
    set devices [devices $netlist]

    # Write deck and run ngspice on one thread
    file mkdir $outdir/$corner_name
    set deckfile $outdir/$corner_name/memcell_op.spice
    set channel [open $deckfile w]
    puts $channel [deck $netlist $corner $devices]
    close $channel
    puts stderr "memcell_op: running $corner_name"
    set ::env(OMP_NUM_THREADS) 1

    # Run in the kit's compatibility mode, as signoff's runs do
    set init [open $outdir/$corner_name/.spiceinit w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $init
    set ::env(SPICE_USERINIT_DIR) [file normalize $outdir/$corner_name]

    # Keep stderr apart, because ngspice's notes on it break printed lines
    set errors [file normalize $outdir/$corner_name/ngspice.err]
    set here [pwd]
    cd $outdir/$corner_name
    set failed [catch {exec ngspice -b memcell_op.spice 2> ngspice.err} log]
    cd $here
    if {$failed} {
        fail "ngspice failed at $corner_name: [lindex [split $log \n] end]"
    }
    set channel [open $outdir/$corner_name/ngspice.log w]
    puts $channel $log
    close $channel
    set channel [open $errors]
    set notes [read $channel]
    close $channel
    foreach line [split $notes \n] {
        if {[regexp -nocase {error|fatal} $line]} {
            fail "ngspice at $corner_name: [string trim $line]"
        }
    }

    # Check that every expected figure came back
    set result [parse $log $corner_name]
    variable states
    variable nodes
    foreach state [concat [dict keys $states] [lmap state [dict keys $states] {string cat hold_ $state}]] {
        set keys [concat [dict keys $nodes] idd ibias]
        if {[string match hold_* $state]} {
            lappend keys load.xmemp.id load.xmemn.id
        }
        foreach key $keys {
            if {![dict exists $result $state $key]} {
                fail "$key missing at $corner_name $state"
            }
        }
        foreach {name model} $devices {
            foreach quantity {vds vdsat id} {
                if {![dict exists $result $state $name.$quantity]} {
                    fail "$name.$quantity missing at $corner_name $state"
                }
            }
        }
    }

    set channel [open $outdir/$corner_name.result w]
    puts $channel "corner $corner_name [dict get $corner vdd] [dict get $corner temp]"
    dict for {state values} $result {
        dict for {name value} $values {
            puts $channel "$state $name $value"
        }
    }
    close $channel
}

proc memcell_op::load {file} {
    if {[catch {open $file} channel]} {
        fail "cannot read result $file"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^corner (\w+) (\S+) (\S+)$} [lindex $lines 0] -> corner vdd temp]} {
        fail "$file has no corner line"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            fail "$file: unreadable line '$line'"
        }
        lassign $line state name value
        dict set values $state $name $value
    }
    if {[dict size $values] == 0} {
        fail "$file holds no values"
    }
    return [list $corner $vdd $temp $values]
}

# Stored differential current, the current the load cell took, and the error
#
# The load stores the opposite sign, so a perfect transfer gives
# passed = stored and error 0.
proc memcell_op::transfer {values state} {
    foreach {phase key} [list $state xmemp.id $state xmemn.id hold_$state load.xmemp.id hold_$state load.xmemn.id] {
        if {![dict exists $values $phase $key]} {
            fail "$key missing in state $phase"
        }
    }
    set stored [expr {abs([dict get $values $state xmemp.id]) - abs([dict get $values $state xmemn.id])}]
    set passed [expr {abs([dict get $values hold_$state load.xmemn.id]) - abs([dict get $values hold_$state load.xmemp.id])}]
    if {$stored == 0} {
        fail "no stored current in state $state"
    }
    return [list $stored $passed [expr {($passed - $stored) / $stored}]]
}

# Margin of one device: |V_DS| - |V_DSAT|, in volts
proc memcell_op::margin {values state device} {
    foreach quantity {vds vdsat} {
        if {![dict exists $values $state $device.$quantity]} {
            fail "$device.$quantity missing in state $state"
        }
    }
    set vds [dict get $values $state $device.vds]
    set vdsat [dict get $values $state $device.vdsat]
    return [expr {abs($vds) - abs($vdsat)}]
}

# Least margin of a device over the states given, with the state that set it
proc memcell_op::least {values states device} {
    set worst {}
    foreach state $states {
        set value [margin $values $state $device]
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $state]
        }
    }
    return $worst
}

proc memcell_op::table {files} {
    variable headroom
    variable nodes
    variable states
    variable switches
    if {[llength $files] == 0} {
        fail "no result files"
    }
    set corners {}
    foreach file $files {
        lassign [load $file] corner vdd temp values
        dict set corners $corner [dict create vdd $vdd temp $temp values $values]
    }
    set stateNames [dict keys $states]
    set first [dict get [lindex [dict values $corners] 0] values]
    set devices {}
    foreach key [dict keys [dict get $first [lindex $stateNames 0]]] {
        if {[regexp {^(\w+)\.vds$} $key -> device]} {
            lappend devices $device
        }
    }
    set labels {zero 0 plus +J/2 minus -J/2}

    # Node voltages, sampling and then holding
    set out {}
    foreach {prefix title} {"" "Node voltages while sampling (V):" hold_ "Node voltages while holding and driving a sampling cell (V):"} {
        set header "| Node |"
        set rule "|---|"
        dict for {corner info} $corners {
            foreach state $stateNames {
                append header " $corner [dict get $labels $state] |"
                append rule "---:|"
            }
        }
        if {$prefix ne ""} {
            lappend out ""
        }
        lappend out $title "" $header $rule
        foreach {node label} $nodes {
            set row "| $label |"
            dict for {corner info} $corners {
                foreach state $stateNames {
                    if {![dict exists $info values $prefix$state $node]} {
                        fail "$node missing at $corner $prefix$state"
                    }
                    append row [format " %.3f |" [dict get $info values $prefix$state $node]]
                }
            }
            lappend out $row
        }
    }

    # Supply current
    lappend out "" "Supply current at zero signal (uA):" "" \
        "| Corner | VDD, temperature | I(VDD) | into IBN | total |" "|---|---|---:|---:|---:|"
    dict for {corner info} $corners {
        set idd [expr {[dict get $info values zero idd] * 1e6}]
        set ibias [expr {[dict get $info values zero ibias] * 1e6}]
        lappend out [format "| %s | %s V, %s C | %.1f | %.1f | %.1f |" $corner \
            [dict get $info vdd] [dict get $info temp] $idd $ibias [expr {$idd + $ibias}]]
    }

    # Transfer into the load cell, read 50 ns after the steering switch closes
    lappend out "" "Transfer of the stored differential current into the sampling copy:" "" \
        "| Corner | input | stored | passed on | error |" "|---|---|---:|---:|---:|"
    dict for {corner info} $corners {
        foreach state {plus minus} {
            lassign [transfer [dict get $info values] $state] stored passed error
            lappend out [format "| %s | %s | %.3f uA | %.3f uA | %+.3f %% |" $corner \
                [dict get $labels $state] [expr {$stored * 1e6}] [expr {$passed * 1e6}] [expr {$error * 100}]]
        }
    }

    # Saturation margins, least over the three inputs in each phase
    set header "| Device |"
    dict for {corner info} $corners {
        append header " $corner sampling | $corner holding |"
    }
    lappend out "" "Least V_DS - V_DSAT over the three inputs (mV); switches work in triode and are not judged:" "" \
        "$header judged |" "|---|[string repeat ---:| [expr {2 * [dict size $corners]}]]---|"
    set holdNames [lmap state $stateNames {string cat hold_ $state}]
    set misses {}
    foreach device $devices {
        set row "| $device |"
        set judged [expr {$device ni $switches}]
        dict for {corner info} $corners {
            foreach phase [list $stateNames $holdNames] {
                lassign [least [dict get $info values] $phase $device] value state
                append row [format " %.0f |" [expr {$value * 1000}]]
                if {$judged && $value < $headroom} {
                    set phaseName [expr {[string match hold_* $state] ? "holding" : "sampling"}]
                    lappend misses [format "%s at %s, %s %s: %.0f mV" $device $corner $phaseName \
                        [dict get $labels [regsub {^hold_} $state {}]] [expr {$value * 1000}]]
                }
            }
        }
        append row [expr {$judged ? " yes |" : " switch |"}]
        lappend out $row
    }
    lappend out ""
    if {[llength $misses] == 0} {
        lappend out "Every judged device keeps at least [expr {int($headroom * 1000)}] mV of V_DS above V_DSAT."
    } else {
        lappend out "Devices with less than [expr {int($headroom * 1000)}] mV to spare:" ""
        foreach miss $misses {
            lappend out "- $miss"
        }
    }
    return [list [join $out \n] [llength $misses]]
}

if {[info script] eq $::argv0} {
    set command [lindex $argv 0]
    switch -- $command {
        run {
            if {[llength $argv] != 5} {
                memcell_op::fail "usage: run CORNER NETLIST SPEC_JSON OUTDIR"
            }
            memcell_op::run {*}[lrange $argv 1 end]
        }
        table {
            lassign [memcell_op::table [lrange $argv 1 end]] text misses
            puts $text
            puts stderr "memcell_op: $misses devices below the margin"
        }
        default {
            memcell_op::fail "usage: run CORNER NETLIST SPEC_JSON OUTDIR | table RESULT ..."
        }
    }
}
