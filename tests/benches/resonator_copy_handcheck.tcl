# Hand check of the common-mode gain of the damped feedback copy

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source xschem/tb/memcell_figures.tcl
source xschem/params.tcl

set folder [file join $root build tests resonator_copy_handcheck]
if {[info exists env(HANDCHECK_FOLDER)] && $env(HANDCHECK_FOLDER) ne {}} {
    set folder [file normalize $env(HANDCHECK_FOLDER)]
}
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
set netlist [file join $root build xschem si_memcell_fb1.spice]
set params [file join $root xschem si_memcell.params]
set library "$pdk/sky130A/libs.tech/combined/sky130.lib.spice"

# Each copy ratio within this fraction of its sizes, the residual within this band of the ratios
set ratio_tolerance 0.03
set low 0.67
set high 1.5

proc say {message} {
    puts "resonator_copy_handcheck: $message"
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

# Width of a row of the parameter file, w * nf * m
proc width {rows role} {
    if {![dict exists $rows $role]} {
        give_up "no row $role in the parameter file"
    }
    set row [dict get $rows $role]
    expr {[dict get $row w] * [dict get $row nf] * [dict get $row m]}
}

proc count {rows role} {
    if {![dict exists $rows $role]} {
        give_up "no row $role in the parameter file"
    }
    dict get $rows $role m
}

# Read name = value lines of a log, the Kth of each name
proc figure {text name k} {
    set quoted [regsub -all {\W} $name {\\&}]
    set values [regexp -all -inline -line "^\\s*$quoted\\s*=\\s*(\\S+)\\s*\$" $text]
    set value [lindex $values [expr {2 * $k + 1}]]
    if {$value eq {}} {
        error "no value $k of $name"
    }
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# Verdicts: the copy ratio against w, the mean ratio against r, the gain against their difference
proc verdicts {weight mean copy_ratio mean_ratio gain} {
    global ratio_tolerance low high
    set residual [expr {$copy_ratio - $mean_ratio}]
    set ratio [expr {$residual == 0 ? 0 : $gain / $residual}]
    list [expr {abs($copy_ratio / $weight - 1) <= $ratio_tolerance}] \
        [expr {abs($mean_ratio / $mean - 1) <= $ratio_tolerance}] \
        [expr {$ratio >= $low && $ratio <= $high}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # Check the inputs
    if {[llength $argv] > 2} {
        puts stderr "usage: resonator_copy_handcheck.tcl ?NETLIST? ?PARAMS?"
        exit 1
    }
    if {[llength $argv] > 0} {
        set netlist [file normalize [lindex $argv 0]]
    }
    if {[llength $argv] > 1} {
        set params [file normalize [lindex $argv 1]]
    }
    foreach path [list $netlist $library $params] {
        if {![file readable $path]} {
            give_up "no $path; run make netlist"
        }
    }
    if {[catch {::memcell::parse [slurp $params] $params} rows]} {
        give_up "$params: $rows"
    }

    # Ratios of the sizes: the copy's weight w and the mean mirror's ratio r
    set memory [width $rows memory]
    set weight [expr {[width $rows feedback1_copy] / $memory}]
    set sense [expr {[width $rows feedback1_sense] / $memory}]
    set mirror [expr {double([count $rows feedback1_mean]) / [count $rows feedback1_meandiode]}]
    set mean [expr {2.0 * $sense * $mirror}]
    say [format "sizes: w = %.5f, r = %.3f * %.5f * 2 = %.5f, w - r = %+.5f" $weight $mirror $sense $mean [expr {$weight - $mean}]]

    # Two operating points of a sampling cell, the copies into the level of its own input
    file delete -force $folder
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    set env(SPICE_USERINIT_DIR) $folder
    set env(OMP_NUM_THREADS) 1
    set devices {
        memory {xmemp pfet}
        copy   {xcfeedback1_cpp pfet}
        sense  {xcfeedback1_msp pfet}
        diode  {xcfeedback1_md nfet}
        mean   {xcfeedback1_mp nfet}
    }
    set lines [list "* si_memcell_fb1 feedback copy common mode" ".lib $library tt" ".option seed=1" ".temp 27" \
        ".include \"$netlist\"" "VDD vdd 0 1.8" "IBN vdd ibn 5u" "IBP ibp 0 5u" "VPHI phi 0 1.8" "VPHIB phib 0 0" \
        "VRST rst 0 0" "IINP 0 inp 0" "IINN 0 inn 0" "VFBP fbp 0 0.8" "VFBN fbn 0 0.8" "VARP arp 0 0.8" \
        "VARN arn 0 0.8" "X1 vdd 0 inp inn phi phib ibn ibp rst fbp fbn arp arn si_memcell_fb1" \
        ".control" "op" "let level = v(inp)" "print level"]
    foreach source {vfbp vfbn varp varn} {
        lappend lines "alter $source dc = level"
    }
    lappend lines "foreach icm -1e-6 1e-6" "alter iinp dc = \$icm" "alter iinn dc = \$icm" "op" \
        "let output = (i(vfbp) + i(vfbn)) / 2" "let ares = (i(varp) + i(varn)) / 2" "print output ares"
    foreach {name device} $devices {
        lassign $device instance kind
        lappend lines "let ${name}_id = @m.x1.$instance.msky130_fd_pr__${kind}_01v8\[id\]" "print ${name}_id"
    }
    lappend lines "let memoryn_id = @m.x1.xmemn.msky130_fd_pr__pfet_01v8\[id\]" "print memoryn_id" \
        "print v(x1.drainp) v(x1.mean_feedback1) v(x1.cd_feedback1_p)"
    lappend lines "end" ".endc" ".end"
    write [file join $folder op.spice] [join $lines \n]

    say "two operating points at tt, common-mode input -1 uA and +1 uA a side"
    if {[catch {exec ngspice -b [file join $folder op.spice] > [file join $folder op.log] 2>@1}]} {
        give_up "ngspice failed, see [file join $folder op.log]"
    }
    set log [slurp [file join $folder op.log]]
    if {[regexp -line {(?i)^\s*error\b.*$} $log line]} {
        give_up "ngspice printed '$line', see [file join $folder op.log]"
    }
    if {[catch {
        set level [figure $log level 0]
        foreach k {0 1} {
            foreach name {output ares memory_id memoryn_id copy_id sense_id diode_id mean_id} {
                set op($name,$k) [figure $log $name $k]
            }
            set op(drain,$k) [figure $log v(x1.drainp) $k]
            set op(node,$k) [figure $log v(x1.mean_feedback1) $k]
            set op(fold,$k) [figure $log v(x1.cd_feedback1_p) $k]
        }
    } error]} {
        give_up "$error, see [file join $folder op.log]"
    }
    say [format "copy outputs held at %.4f V, the level of the cell's input" $level]

    # Changes over the held memory common mode
    set held [expr {($op(memory_id,1) + $op(memoryn_id,1) - $op(memory_id,0) - $op(memoryn_id,0)) / 2}]
    if {abs($held) < 1e-8} {
        give_up [format "the held common mode moved by %.3g A, so no step reached the memory" $held]
    }
    proc change {name} {
        global op held
        expr {($op($name,1) - $op($name,0)) / $held}
    }
    set copy_ratio [change copy_id]
    set mean_ratio [change mean_id]
    set sense_ratio [change sense_id]
    set gain [change output]
    set ares_gain [change ares]
    say [format "held common mode moved by %+.4f uA, copy %.5f, sense %.5f, mean mirror %.5f of it" \
        [expr {1e6 * $held}] $copy_ratio $sense_ratio $mean_ratio]
    say [format "copy common-mode gain %+.5f, the A_RES copy's %+.5f (its weight %.4f)" \
        $gain $ares_gain [expr {[width $rows ares_copy] / $memory}]]

    # Drain voltages that set the channel-length error of each ratio
    set memory_sd [expr {1.8 - $op(drain,0)}]
    set sense_sd [expr {1.8 - $op(node,0)}]
    set copy_sd [expr {1.8 - $op(fold,0)}]
    say [format "V_SD: memory %.3f V, copy %.3f V, sense %.3f V; DC ratios copy %.5f, sense %.5f, mean mirror %.4f" \
        $memory_sd $copy_sd $sense_sd [expr {$op(copy_id,0) / $op(memory_id,0)}] \
        [expr {$op(sense_id,0) / $op(memory_id,0)}] [expr {$op(mean_id,0) / $op(diode_id,0)}]]

    # Judge the two ratios against the sizes, then the residual against the ratios
    set residual [expr {$copy_ratio - $mean_ratio}]
    set messages [list \
        [format "copy ratio %.5f against w = %.5f (within %.0f %%)" $copy_ratio $weight [expr {100 * $ratio_tolerance}]] \
        [format "mean ratio %.5f against r = %.5f (within %.0f %%)" $mean_ratio $mean [expr {100 * $ratio_tolerance}]] \
        [format "copy common-mode gain %+.5f against the measured ratios' difference %+.5f (ratio %.3f, band %.2f to %.2f); w - r from the sizes is %+.5f" \
            $gain $residual [expr {$residual == 0 ? 0 : $gain / $residual}] $low $high [expr {$weight - $mean}]]]
    set passed 0
    set failed 0
    foreach ok [verdicts $weight $mean $copy_ratio $mean_ratio $gain] message $messages {
        if {$ok} {
            incr passed
            say "pass: $message"
        } else {
            incr failed
            say "FAIL: $message"
        }
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
