# Memory-cell sizing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root ossizer]
package require ossizer
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set cases [file join $root tests cases size]
set scratch [file join $root build tests ossizer_size]
file delete -force $scratch
file mkdir $scratch

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    return $message
}

# Operating-point values of a cell whose halves settle with the given g_m
proc cell_values {gm_p gm_n} {
    set values [dict create vdd 1.6 step 1e-5]
    foreach state {zero plus minus} {
        foreach side {p n} gm [list $gm_p $gm_n] {
            foreach {name value} [list ch 1e-12 cgg 0 sense 0 gm $gm vs 0.8 vth_sw 0.6 gds_sw 1e-4 \
                    cds_off 0 cov_sw 0 cov_dum 0 id -2e-5] {
                dict set values ${name}_${side}_$state $value
            }

            # The copy's input lies 0.1 V from the clamp, in opposite senses on the halves
            set swing [expr {($state eq "minus") == ($side eq "p") ? -0.1 : 0.1}]
            dict set values vc_${side}_$state [expr {0.8 + $swing}]
            dict set values ih_${side}_$state 0.0
            dict set values iy_${side}_$state [expr {-1e-8 * $swing}]
        }
    }
    return $values
}

# Reading the inputs
test scale-read {the scale case gives every row the sizing needs} -body {
    set scale [ossizer::size::read_scale [file join $cases scale_ok.txt]]
    list [dict get $scale j] [dict get $scale iref] [dict get $scale held]
} -result {2e-05 1.93e-06 0.5}

test scale-negative {a negative J is refused} -body {
    refusal {ossizer::size::read_scale [file join $cases scale_negative.txt]}
} -match glob -result {*j must be positive*}

test scale-missing-row {a scale without I_ref is refused} -body {
    refusal {ossizer::size::read_scale [file join $cases scale_no_iref.txt]}
} -match glob -result {*holds no iref}

test scale-garbled {a garbled number is refused} -body {
    refusal {ossizer::size::read_scale [file join $cases scale_garbled.txt]}
} -match glob -result {*expected 'name value'*}

test scale-held-over {a held fraction just past 1 is refused} -body {
    refusal {ossizer::size::read_scale [file join $cases scale_held_over.txt]}
} -match glob -result {*held must lie within 0 and 1*}

test scale-missing-file {a missing scale file is refused} -body {
    refusal {ossizer::size::read_scale [file join $cases no_such.txt]}
} -match glob -result {cannot read *}

test fixed-read {the kept rows hold every role the sizing does not set} -body {
    lsort [dict keys [ossizer::size::read_fixed [file join $cases fixed_ok.txt]]]
} -result [lsort {reset trimswitch fold regulator regload trim sinkcas sourcecas biasn biasp casngen casndiode caspgen caspdiode cmref cmdiode cmmirror cmload}]

test fixed-missing-role {kept rows without the regulator are refused} -body {
    refusal {ossizer::size::read_fixed [file join $cases fixed_no_regulator.txt]}
} -match glob -result {*holds no row for regulator}

test fixed-sets-hold {kept rows that set C_H are refused} -body {
    refusal {ossizer::size::read_fixed [file join $cases fixed_sets_hold.txt]}
} -match glob -result {*sets hold, which the sizing sets itself}

test spec-no-ss {a specification without the ss corner is refused} -body {
    refusal {ossizer::size::read_spec [file join $cases spec_no_ss.json]}
} -match glob -result {*has no corner ss}

test corner-json {the corners pass to JSON and back} -body {
    set corners [dict create tt {name tt process tt vdd 1.8 temp 27 res nom cap nom} \
        ss {name ss process ss vdd 1.62 temp 125 res high cap high}]
    set back [json::json2dict [ossizer::size::corner_json $corners]]
    list [llength [dict get $back corner]] [dict get [lindex [dict get $back corner] 1] cap] \
        [dict get [lindex [dict get $back corner] 0] vdd]
} -result {2 high 1.8}

# Copy set and copy rows
proc memcell_rows {} {
    global root
    ::memcell::parse [ossizer::size::slurp [file join $root xschem si_memcell.params]] si_memcell.params
}

proc peak_scale {peak_a1a peak_b1a peak_a2a peak_b2a} {
    dict create j 2e-5 held 0.5 iref 1.93e-6 a1 0.69 k2 0.67 \
        peak_A1a $peak_a1a peak_B1a $peak_b1a peak_A2a $peak_a2a peak_B2a $peak_b2a
}

test copies-read {the committed copy set gives six copies in four variants} -body {
    set copies [ossizer::size::read_copies [file join $root xschem si_memcell.copies]]
    list [llength $copies] [dict keys [ossizer::size::variants $copies]] [lmap entry $copies {dict get $entry kind}]
} -result {6 {si_memcell_fwd1 si_memcell_fb1 si_memcell_fwd2 si_memcell_fb2} {fixed damped fixed fixed damped fixed}}

test copies-bad-kind {a copy of an unknown kind is refused} -body {
    refusal {ossizer::size::read_copies [file join $cases copies_bad_kind.txt]}
} -match glob -result {*copies_bad_kind.txt:3: kind mirrored is neither fixed nor damped}

test copies-missing-field {a copy without its second port is refused} -body {
    refusal {ossizer::size::read_copies [file join $cases copies_missing_field.txt]}
} -match glob -result {*copies_missing_field.txt:3: expected 'variant copy weight kind port_p port_n'*}

test copies-unknown-weight {a weight that the scaled loop does not name is refused} -body {
    refusal {ossizer::size::read_copies [file join $cases copies_unknown_weight.txt]}
} -match glob -result {*copies_unknown_weight.txt:3: unknown weight feedback3*}

test copies-bad-port {a copy port named like a port of the cell is refused} -body {
    refusal {ossizer::size::read_copies [file join $cases copies_bad_port.txt]}
} -match glob -result {*copies_bad_port.txt:*: bad port name VDD}

test copies-missing-file {a missing copy set is refused} -body {
    refusal {ossizer::size::read_copies [file join $cases no_such.txt]}
} -match glob -result {cannot read *no_such.txt}

test copies-no-peak {a scale without the peak of a carrying cell is refused} -body {
    refusal {ossizer::size::weight {a1 0.69 k2 0.67 iref 1.93e-6} ares}
} -match glob -result {*holds no peak_B1a, which the ares copy needs}

test copy-rows-hand {the fixed forward and damped feedback rows of the case follow the rules} -body {
    set copies [ossizer::size::read_copies [file join $cases copies_ok.txt]]
    lassign [ossizer::size::copy_rows [memcell_rows] $copies [peak_scale 3.558809 3.156151 2.896511 2.392050]] rows units
    # forward 1/0.69 = 1.4493: nf round(11.59) = 12 of 1.4493 x 48/12 = 5.797 um;
    # source round(7 x 1.4493) = 10 units, fold ceil(4 x 1.4493) = 6, source cascode round(2 x 1.4493) = 3,
    # sink round(16 x 1.4493) = 23, its cascode round(4 x 1.4493) = 6
    # feedback 1.38: nf 11 of 6.022 um; source round(9.66) = 10 units, fold ceil(5.52) = 6,
    # source cascode round(2.76) = 3, sink 10, mean round(11.04) = 11, sink cascode round(5.52) = 6
    set hand {
        forward1_copy {5.797 0.5 12 1} forward1_fold {8 0.5 6 1} forward1_source {4 1 1 10}
        forward1_sourcecas {8 0.5 3 1} forward1_sink {4 1 1 23} forward1_sinkcas {8 0.5 6 1}
        feedback1_copy {6.022 0.5 11 1} feedback1_fold {8 0.5 6 1} feedback1_source {4 1 1 10}
        feedback1_sourcecas {8 0.5 3 1} feedback1_sink {4 1 1 10} feedback1_sinkcas {8 0.5 6 1}
        feedback1_sense {6 0.5 1 1} feedback1_mean {4 1 1 11} feedback1_meancas {8 0.5 1 1}
        feedback1_meandiode {4 1 1 2}
    }
    set misses {}
    dict for {role expected} $hand {
        set row [dict get $rows $role]
        set got [list [::memcell::number [dict get $row w]] [::memcell::number [dict get $row l]] [dict get $row nf] [dict get $row m]]
        if {$got ne $expected} {
            lappend misses "$role $got"
        }
    }
    list [expr {[lsort [dict keys $rows]] eq [lsort [dict keys $hand]]}] $misses $units [ossizer::size::copy_order $copies]
} -result {1 {} {forward1 10 feedback1 10} {forward1_copy forward1_fold forward1_source forward1_sourcecas forward1_sink forward1_sinkcas feedback1_copy feedback1_fold feedback1_source feedback1_sourcecas feedback1_sink feedback1_sinkcas feedback1_sense feedback1_mean feedback1_meancas feedback1_meandiode fwd1_hold fb1_hold}}

test copy-units-just-past {an ares copy takes 2 source units up to 7 w = 2.5 and 3 just past it, and one more fold finger just past 4 w = 1} -body {
    set copies [list [dict create variant si_memcell_fb1 short fb1 copy ares weight ares kind fixed ports {ARP ARN}]]
    set results {}
    # ares is k2/2, so 7 w = 2.5 at k2 = 5/7 and 4 w = 1 at k2 = 0.5
    foreach k2 {0.71428 0.71430 0.5 0.5001} {
        set scale [dict replace [peak_scale 1 1 1 1] k2 $k2]
        lassign [ossizer::size::copy_rows [memcell_rows] $copies $scale] rows units
        lappend results [dict get $units ares] [dict get $rows ares_fold nf]
    }
    set results
} -result {2 2 3 2 2 1 2 2}

test copy-rows-committed {the copy rows of the committed parameter file are those of the rules} -body {
    set rows [memcell_rows]
    set copies [ossizer::size::read_copies [file join $root xschem si_memcell.copies]]
    set scale [ossizer::size::read_scale [file join $root xschem si_bpdsm.scale]]
    lassign [ossizer::size::copy_rows $rows $copies $scale] copied units
    set misses {}
    dict for {role row} $copied {
        if {[dict get $rows $role] ne $row} {
            lappend misses $role
        }
    }
    list $misses [expr {[dict get $rows hold w] == 24}]
} -result {{} 1}

# Copy and sense gates of a variant from its netlist
test variant-gates {the fb1 variant has the feedback copy, its sense and the ares copy on each gate} -body {
    set netlist [file join $root build xschem si_memcell_fb1.spice]
    set copies [ossizer::size::read_copies [file join $root xschem si_memcell.copies]]
    set cell [ossizer::size::variant_cell $netlist si_memcell_fb1 [dict get [ossizer::size::variants $copies] si_memcell_fb1]]
    list [dict get $cell outputs] [lmap device [dict get $cell devices p] {lindex $device 0}] [llength [dict get $cell devices n]]
} -result {{fbp p fbn n arp p arn n} {xcfeedback1_cpp xcfeedback1_msp xcares_cpp} 3}

test variant-gates-port {a variant port that no copy names is refused} -body {
    set netlist [file join $root build xschem si_memcell_fb1.spice]
    set copies [ossizer::size::read_copies [file join $cases copies_ok.txt]]
    refusal {ossizer::size::variant_cell $netlist si_memcell_fb1 [dict get [ossizer::size::variants $copies] si_memcell_fb1]}
} -match glob -result {*has a port ARP that no copy names}

# Wiring of an extracted netlist
test wiring-hand {the gate loads and couplings of the case add up} -body {
    set wiring [ossizer::size::wiring [file join $cases wiring_ok.spice]]
    list [close_to [dict get $wiring load_p] 5.21e-14 1e-9] [close_to [dict get $wiring load_n] 3.3e-14 1e-9] \
        [dict get $wiring fold_p] [dict get $wiring fold_n] [dict get $wiring phi_p] [dict get $wiring phib_p] [dict get $wiring phi_n]
} -result {1 1 1e-15 2e-15 4e-17 6e-17 0.0}

test wiring-garbled {a garbled capacitance is refused} -body {
    refusal {ossizer::size::wiring [file join $cases wiring_garbled.spice]}
} -match glob -result {*garbled capacitor line*}

test wiring-none {a netlist with no capacitor on the gates is refused} -body {
    refusal {ossizer::size::wiring [file join $cases wiring_none.spice]}
} -match glob -result {*holds no capacitor on gatep or gaten}

test with-wiring {the wiring adds to C_H, the open switch's C_ds and the overlaps} -body {
    set values [ossizer::size::with_wiring [cell_values 1e-4 1e-4] [ossizer::size::wiring [file join $cases wiring_ok.spice]]]
    list [close_to [dict get $values ch_p_plus] 1.0521e-12 1e-9] [dict get $values cds_off_n_zero] \
        [dict get $values cov_sw_p_minus] [dict get $values cov_dum_p_zero]
} -result {1 2e-15 4e-17 3e-17}

# Settling, transfer and injection against hand figures
test settling-hand {one pole of 10 ns on both halves leaves exp(-(60 - 0.525)/10) after a 60 ns window} -body {
    close_to [ossizer::size::settling [cell_values 1e-4 1e-4] 60e-9 0.6e-9] [expr {-exp(-5.9475)}] 1e-9
} -result 1

test settling-halves {a slow half and a fast half give half the sum of their tails} -body {
    close_to [ossizer::size::settling [cell_values 1e-4 2e-4] 60e-9 0.6e-9] \
        [expr {-0.5 * (exp(-5.9475) + exp(-11.895))}] 1e-9
} -result 1

test settling-worse-sense {the worse of the two step senses is kept, whichever comes first} -body {
    set values [cell_values 1e-4 1e-4]
    dict set values gm_p_minus 0.8e-4
    dict set values gm_n_minus 0.8e-4
    set first [ossizer::size::settling $values 60e-9 0.6e-9]
    set values [cell_values 0.8e-4 0.8e-4]
    dict set values gm_p_minus 1e-4
    dict set values gm_n_minus 1e-4
    set second [ossizer::size::settling $values 60e-9 0.6e-9]
    list [close_to $first [expr {-exp(-59.475 / 12.5)}] 1e-9] [close_to $second $first 1e-12]
} -result {1 1}

test transfer-hand {g_o of 10 nS over a 0.1 V swing loses 1e-4 of a 10 uA step on each side} -body {
    close_to [ossizer::size::transfer [cell_values 1e-4 1e-4]] -1e-4 1e-9
} -result 1

test transfer-coupling {a C_ds of 1 fF on 1 pF moves the held gate by 1e-3 of the swing} -body {
    set values [cell_values 1e-4 1e-4]
    foreach side {p n} {
        dict set values cds_off_${side}_plus 1e-15
        dict set values cds_off_${side}_minus 1e-15
    }
    # g_m 0.1 mS times 0.1 mV on each side, opposite senses, over 2 x 10 uA
    close_to [ossizer::size::transfer $values] [expr {-1e-4 + 2e-8 / 2e-5}] 1e-9
} -result 1

test injection-hand {the charges released by switch and dummy step the gate and the g_m change makes it signal-dependent} -body {
    set values [cell_values 1e-4 1e-4]
    foreach state {zero plus minus} {
        foreach side {p n} {
            foreach name {qs_sw_on qs_sw_off qs_dum_on qd_dum_on qs_dum_off qd_dum_off} {
                dict set values ${name}_${side}_$state 0.0
            }
            dict set values qs_sw_off_${side}_$state 1e-16
        }
    }
    dict set values gm_p_plus 1.2e-4
    lassign [ossizer::size::terminal_injection $values] error jump
    # the p half steps by -0.1 mV; its g_m rises by 20 uS at +u, so it delivers 2 nA more
    list [close_to $jump -1e-4 1e-9] [close_to $error [expr {(0.0 - (1.2e-4 - 1e-4) * -1e-4) / -2e-5}] 1e-9]
} -result {1 1}

# C_H and switch rules just past their limits
proc hold_values {} {
    set values [cell_values 1e-4 1e-4]
    for {set side 2} {$side <= 30} {incr side} {
        dict set values cap_$side [expr {$side * $side * 2e-15}]
    }
    return $values
}

test hold-largest {the largest square within the room is kept} -body {
    # room = g_m (t - dead)/ln(0.5/target) = 1e-4 * 59.475e-9 / ln(400) = 0.993 pF, and 22 x 22 x 2 fF = 0.968 pF
    set room [expr {1e-4 * 59.475e-9 / log(400)}]
    lassign [ossizer::size::choose_hold [hold_values] 60e-9 0.6e-9 0.00125] side found
    list $side [close_to $found $room 1e-9] [expr {$side * $side * 2e-15 <= $room}] [expr {($side + 1) ** 2 * 2e-15 > $room}]
} -result {22 1 1 1}

test hold-copies {0.1 pF of copy gates leaves 0.893 pF of room, so the 21 um square} -body {
    set values [hold_values]
    foreach key [dict keys $values cgg_*] {
        dict set values [string map {cgg copy} $key] 1e-13
    }
    set room [expr {1e-4 * 59.475e-9 / log(400) - 1e-13}]
    lassign [ossizer::size::choose_hold $values 60e-9 0.6e-9 0.00125] side found
    list $side [close_to $found $room 1e-9]
} -result {21 1}

test settling-copies {0.5 pF of copy gates on 1 pF makes the pole 15 ns} -body {
    set values [cell_values 1e-4 1e-4]
    foreach key [dict keys $values cgg_*] {
        dict set values [string map {cgg copy} $key] 5e-13
    }
    close_to [ossizer::size::settling $values 60e-9 0.6e-9] [expr {-exp(-59.475 / 15)}] 1e-9
} -result 1

test hold-none {a window with room for less than the smallest square is refused} -body {
    refusal {ossizer::size::choose_hold [hold_values] 0.6e-9 0.6e-9 0.00125}
} -match glob -result {*less than the smallest C_H}

test switch-just-past {a pole of 2.5 tau at 2 um passes, 2.501 tau moves to 2.4 um} -body {
    set values [cell_values 1e-4 1e-4]
    # r_on C / tau = g_m / g_ds at the given width, so g_ds = g_m / ratio
    foreach key [dict keys $values gds_sw_*] {
        dict set values $key [expr {1e-4 / 2.5}]
    }
    set at [lindex [ossizer::size::choose_switch $values 2.0] 0]
    foreach key [dict keys $values gds_sw_*] {
        dict set values $key [expr {1e-4 / 2.501}]
    }
    list $at [lindex [ossizer::size::choose_switch $values 2.0] 0]
} -result {2.0 2.4}

# Netlist edits of the predicted faults
test variant-edit {the regulator's gate moves to VSS in a copy, and the netlist itself is left alone} -body {
    set netlist [file join $scratch cell.spice]
    set channel [open $netlist w]
    puts $channel ".subckt si_memcell VDD VSS INP INN PHI PHIB IBN IBP RST\nXREGP regp drainp VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2.65\n.ends"
    close $channel
    set copy [ossizer::size::variant $netlist [file join $scratch open] {^(XREGP\s+regp\s+)drainp(\s)} {\1VSS\2}]
    set channel [open $copy]
    set text [read $channel]
    close $channel
    set channel [open $netlist]
    set original [read $channel]
    close $channel
    list [regexp {XREGP regp VSS VDD} $text] [regexp {XREGP regp drainp VDD} $original]
} -result {1 1}

test variant-no-match {a fault edit that matches no line is refused} -body {
    refusal {ossizer::size::variant [file join $cases wiring_ok.spice] [file join $scratch none] {^XREGP\s} {X}}
} -match glob -result {*does not match one line*}

# Supply current
proc cell_ops {} {
    # idd 101 to 108 uA, stored 19 and 21 uA in turn
    set cells [dict create]
    foreach cell {1 2 3 4 5 6 7 8} {
        dict set cells idd_$cell [expr {(100 + $cell) * 1e-6}]
        dict set cells stored_$cell [expr {($cell % 2 ? 19 : 21) * 1e-6}]
    }
    return $cells
}

proc bias_op {supply} {
    set bias [dict create supply $supply]
    foreach output $ossizer::size::outputs {
        dict set bias $output 5e-6
    }
    return $bias
}

# Two copies of the case: 1.5 with 6 units, fixed, and 2 with 5 units, damped
proc copy_load {} {
    dict create copies {
        {copy forward value 1.5 units 6 kind fixed}
        {copy feedback value 2.0 units 5 kind damped}
    } dump 8 resonators 2 diode_p 2 diode_n 2 sense_share 0.125
}

test price-hand {eight cells, two copies, a sense pair, two dumps, si_bias with its IBN outputs and three blocks} -body {
    lassign [ossizer::size::price [cell_ops] [bias_op 62e-6] [copy_load]] rows total
    # stored 20 uA, units of 2.5 uA: copies 2 x (30 + 15) and 2 x (40 + 12.5) uA,
    # sense 2 x 20/8 uA, dumps 2 x 8 x 2.5 uA, so 836 + 90 + 105 + 5 + 40 + 62 + 28 + 14 + 22 uA
    list [close_to $total 1202e-6 1e-9] [llength $rows] [close_to [lindex $rows 0 2] 836e-6 1e-9] \
        [close_to [lindex $rows 1 2] 90e-6 1e-9] [close_to [lindex $rows 2 2] 105e-6 1e-9] \
        [close_to [lindex $rows 3 2] 5e-6 1e-9] [close_to [lindex $rows 4 2] 40e-6 1e-9] [close_to [lindex $rows 5 2] 62e-6 1e-9]
} -result {1 9 1 1 1 1 1 1}

test price-load {the committed rows price a forward copy of 69.564/48, units of half a bias diode and a sense of 1/8} -body {
    set rows [memcell_rows]
    set copies [ossizer::size::read_copies [file join $root xschem si_memcell.copies]]
    set scale [ossizer::size::read_scale [file join $root xschem si_bpdsm.scale]]
    lassign [ossizer::size::copy_rows $rows $copies $scale] copied units
    set load [ossizer::size::price_load $rows $copies $units [ossizer::size::read_dump [file join $root xschem si_resonator.params]]]
    set forward [lindex [dict get $load copies] 0]
    list [close_to [dict get $forward value] [expr {69.564 / 48}] 1e-9] [dict get $forward units] \
        [dict get $load diode_p] [dict get $load diode_n] [dict get $load sense_share] [dict get $load dump] \
        [tcl::mathop::+ {*}[lmap entry [dict get $load copies] {dict get $entry units}]]
} -result {1 10 2.0 2.0 0.125 8 50}

test price-no-dump {a resonator parameter file without the dump sink is refused} -body {
    refusal {ossizer::size::read_dump [file join $cases resonator_no_dump.txt]}
} -match glob -result {*holds no row for dumpsink}

test price-just-past {with the copies counted, a total of 1.4999 mA passes and 1.5001 mA is refused} -body {
    set results {}
    foreach total {1499.9 1500.1} {
        set price [ossizer::size::price [cell_ops] [bias_op [expr {(62 + $total - 1202) * 1e-6}]] [copy_load]]
        lappend results [refusal {ossizer::size::check_supply [ossizer::size::worst_supply [list tt $price]] 1.5e-3 out}]
    }
    set results
} -match glob -result {accepted {the sizing draws 1.500 mA at tt, over the limit of 1.500 mA*}}

test price-worst-bias {the corner whose si_bias draws more is the worst, in either order} -body {
    set low [ossizer::size::price [cell_ops] [bias_op 62e-6] [copy_load]]
    set high [ossizer::size::price [cell_ops] [bias_op 66e-6] [copy_load]]
    set first [ossizer::size::worst_supply [list tt $low ss $high]]
    set second [ossizer::size::worst_supply [list tt $high ss $low]]
    list [lindex $first 0] [close_to [lindex $first 1] 1206e-6 1e-9] [lindex $second 0] [close_to [lindex $second 1] 1206e-6 1e-9]
} -result {ss 1 tt 1}

test price-worst-copies {a corner whose si_bias draws 8 uA less but whose units are 10 % larger is the worst, in either order} -body {
    set low [ossizer::size::price [cell_ops] [bias_op 70e-6] [copy_load]]
    set bias [bias_op 62e-6]
    foreach output $ossizer::size::outputs {
        dict set bias $output 5.5e-6
    }
    set high [ossizer::size::price [cell_ops] $bias [copy_load]]
    # the units rise by 0.25 uA: 2 x 11 source units and 16 dump units, 9.5 uA against the 8 uA less of si_bias
    set first [ossizer::size::worst_supply [list tt $low ss $high]]
    set second [ossizer::size::worst_supply [list ss $high tt $low]]
    list [lindex $first 0] [lindex $second 0] [close_to [expr {[lindex $high 1] - [lindex $low 1]}] 1.5e-6 1e-6]
} -result {ss ss 1}

test worst-both-orders {the worst corner is found whichever comes first} -body {
    list [lindex [ossizer::size::worst_supply {tt {{} 1.2e-3} ss {{} 1.3e-3} ff {{} 1.1e-3}}] 0] \
        [lindex [ossizer::size::worst_supply {ss {{} 1.3e-3} ff {{} 1.1e-3} tt {{} 1.2e-3}}] 0] \
        [lindex [ossizer::size::worst_supply {ff {{} 1.4e-3} tt {{} 1.2e-3} ss {{} 1.3e-3}}] 0]
} -result {ss ss ff}

test worst-garbled {a missing total is refused} -body {
    refusal {ossizer::size::worst_supply {tt {{} 1.2e-3} ss {{} {}}}}
} -match glob -result {*at ss is not a positive number*}

test supply-just-past {1.5 mA passes and 1.5001 mA is refused} -body {
    list [refusal {ossizer::size::check_supply {ss 1.5e-3} 1.5e-3 out}] [refusal {ossizer::size::check_supply {ss 1.5001e-3} 1.5e-3 out}]
} -match glob -result {accepted {the sizing draws 1.500 mA at ss, over the limit of 1.500 mA*}}

test refused-prints {a sizing refused on its supply prints its report and then fails with the refusal} -setup {
    rename ossizer::size::memcell ossizer::size::saved_memcell
    rename ossizer::size::report ossizer::size::saved_report
    proc ossizer::size::memcell {args} {
        dict create refusal "the sizing draws 1.564 mA at ss, over the limit of 1.500 mA, so it is refused; out holds its sizes"
    }
    proc ossizer::size::report {report out} {
        return "sized report of $out"
    }
} -body {
    list [catch {ossizer::cli::size memcell --out x.params} message] $message
} -cleanup {
    rename ossizer::size::memcell {}
    rename ossizer::size::report {}
    rename ossizer::size::saved_memcell ossizer::size::memcell
    rename ossizer::size::saved_report ossizer::size::report
} -output "sized report of x.params\n" -result {1 {the sizing draws 1.564 mA at ss, over the limit of 1.500 mA, so it is refused; out holds its sizes}}

# si_bias and the price deck against a hand sum and the bench of doc/memcell.md, at tt
set spec [ossizer::size::read_spec [file join $root build spec.json]]
set tt [dict get $spec corners tt]
set fixed [ossizer::size::read_fixed [file join $root xschem si_memcell.fixed]]

test bias-point-tt {si_bias gives about 5 uA on every output and draws fourteen outputs' worth, its start-up pull-up and its BIASOK stack} -body {
    set bias [ossizer::size::bias_point [file join $scratch bias] [file join $root build xschem si_bias.spice] $tt $fixed]
    set outputs [lmap output $ossizer::size::outputs {dict get $bias $output}]
    set mean [expr {[tcl::mathop::+ {*}$outputs] / 20.0}]
    puts [format "bias-point-tt: outputs %.3f to %.3f uA, supply %.2f uA" [expr {[tcl::mathfunc::min {*}$outputs] * 1e6}] \
        [expr {[tcl::mathfunc::max {*}$outputs] * 1e6}] [expr {[dict get $bias supply] * 1e6}]]
    # core 4 I, ten IBN outputs 10 I, XSTU and the XOKP stack about 0.7 uA each
    list [close_to $mean 5e-6 0.05] [close_to [dict get $bias supply] [expr {14 * [dict get $bias ibn1] + 1.4e-6}] 0.02]
} -result {1 1}

test price-deck-bench {at 5 uA the price deck's cell draws and stores what the bench of memcell_op.tcl gives at tt} -body {
    set netlist [file join $root build xschem si_memcell.spice]
    set cells [ossizer::size::price_point [file join $scratch price] $netlist $tt [bias_op 0]]

    # Run the bench in the kit's compatibility mode, as the sizing's helper does
    set folder [file join $scratch bench]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set env(SPICE_USERINIT_DIR) $folder
    exec tclsh [file join $root xschem tb memcell_op.tcl] run tt $netlist [file join $root build spec.json] $folder 2>@1
    set bench [ossizer::size::read_result [file join $folder tt.result]]
    puts [format "price-deck-bench: I(VDD) %.3f uA against %.3f uA, stored %.3f uA against %.3f uA" \
        [expr {[dict get $cells idd_1] * 1e6}] [expr {[dict get $bench zero idd] * 1e6}] \
        [expr {[dict get $cells stored_8] * 1e6}] [expr {abs([dict get $bench zero xmemp.id]) * 1e6}]]
    list [close_to [dict get $cells idd_1] [dict get $bench zero idd] 1e-4] \
        [close_to [dict get $cells stored_8] [expr {abs([dict get $bench zero xmemp.id])}] 1e-4] \
        [close_to [dict get $bench zero ibias] 5e-6 1e-6]
} -cleanup {
    unset -nocomplain env(SPICE_USERINIT_DIR) env(OMP_NUM_THREADS)
} -result {1 1 1}

test variant-gates-tt {the kit's cgg of the fb1 copy and sense gates is the memory's cgg per um times their width, within 15 %} -body {
    set copies [ossizer::size::read_copies [file join $root xschem si_memcell.copies]]
    set cell [ossizer::size::variant_cell [file join $root build xschem si_memcell_fb1.spice] si_memcell_fb1 \
        [dict get [ossizer::size::variants $copies] si_memcell_fb1]]
    set values [ossizer::size::points [file join $scratch fb1] points_tt [file join $root build xschem si_memcell.spice] \
        $tt 1e-5 {} $cell]

    # feedback copy 11 x 6.022 um, its sense 6 um and the ares copy 3 x 5.36 um, all at 0.5 um like the 48 um memory
    set width [expr {11 * 6.022 + 6 + 3 * 5.36}]
    set expected [expr {[dict get $values cgg_p_zero] / 48.0 * $width}]
    puts [format "variant-gates-tt: copy and sense gates %.1f fF against %.1f fF from the memory's %.1f fF over 48 um" \
        [expr {[dict get $values copy_p_zero] * 1e15}] [expr {$expected * 1e15}] [expr {[dict get $values cgg_p_zero] * 1e15}]]
    list [close_to [dict get $values copy_p_zero] $expected 0.15] [close_to [dict get $values copy_n_zero] [dict get $values copy_p_zero] 0.05]
} -cleanup {
    unset -nocomplain env(SPICE_USERINIT_DIR) env(OMP_NUM_THREADS)
} -result {1 1}

# Refusals of the command line: one line on stderr, exit 1, the parameter file untouched
proc run_size {name args} {
    global root scratch
    set out [file join $scratch $name.params]
    set channel [open $out w]
    puts $channel "untouched"
    close $channel
    set status [catch {exec tclsh [file join $root bin ossizer] size {*}$args --out $out \
        --work [file join $scratch work_$name] 2> [file join $scratch $name.err]} output]
    set channel [open [file join $scratch $name.err]]
    set messages [string trim [read $channel]]
    close $channel
    set channel [open $out]
    set kept [string trim [read $channel]]
    close $channel
    puts "$name: $messages"
    list $status [llength [lsearch -all [split $messages \n] "ossizer: *"]] $kept [file exists $out.partial]
}

test refuse-missing-spec {a missing specification} -body {
    run_size missing_spec memcell --spec [file join $cases no_such.json]
} -result {1 1 untouched 0}

test refuse-garbled-spec {a garbled specification} -body {
    run_size garbled_spec memcell --spec [file join $cases spec_garbled.json]
} -result {1 1 untouched 0}

# The reason on stderr of a refusal of run_size
proc reason {name} {
    global scratch
    set channel [open [file join $scratch $name.err]]
    set line [lindex [lsearch -all -inline [split [read $channel] \n] "ossizer: *"] 0]
    close $channel
    return $line
}

test refuse-window {a sampling frequency that leaves no window} -body {
    list {*}[run_size window memcell --spec [file join $cases spec_fast.json] --scale [file join $cases scale_ok.txt]] [reason window]
} -match glob -result {1 1 untouched 0 {ossizer: half a period less the gap leaves no sampling window*}}

test refuse-negative-current {a negative J} -body {
    run_size negative memcell --scale [file join $cases scale_negative.txt]
} -result {1 1 untouched 0}

test refuse-beyond {a signal scale whose largest step lies just past held x J} -body {
    list {*}[run_size beyond memcell --scale [file join $cases scale_beyond.txt]] [reason beyond]
} -match glob -result {1 1 untouched 0 {ossizer: the signal scale asks a step of *}}

test refuse-fixed {kept rows that set C_H} -body {
    run_size fixed memcell --fixed [file join $cases fixed_sets_hold.txt]
} -result {1 1 untouched 0}

test refuse-copies-garbled {a copy set with a copy of an unknown kind} -body {
    run_size copies_garbled memcell --copies [file join $cases copies_bad_kind.txt]
} -result {1 1 untouched 0}

test refuse-copies-missing {a missing copy set} -body {
    run_size copies_missing memcell --copies [file join $cases no_such.txt]
} -result {1 1 untouched 0}

test refuse-cell {a cell that the sizing does not know} -body {
    run_size cell bias
} -result {1 1 untouched 0}

test bias-port-unknown {a si_bias with a port that the price cannot connect is refused} -body {
    set netlist [file join $scratch bias_extra.spice]
    set channel [open [file join $cases bias_negative.spice]]
    set text [string map {" IBPD IBPQ\n" " IBPD IBPQ VSUB\n"} [read $channel]]
    close $channel
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    refusal {ossizer::size::bias_ports $netlist}
} -match glob -result {*has a port VSUB that the price cannot connect}

# Refusals of a bad si_bias, each with its reason
proc bias_refusal {name path} {
    global scratch
    set result [run_size $name memcell --bias $path]
    set channel [open [file join $scratch $name.err]]
    set reason [lindex [lsearch -all -inline [split [read $channel] \n] "ossizer: *"] 0]
    close $channel
    lappend result $reason
}

test refuse-bias-missing {a missing si_bias netlist} -body {
    bias_refusal bias_missing [file join $cases no_such.spice]
} -match glob -result {1 1 untouched 0 {ossizer: cannot read *no_such.spice}}

test refuse-bias-port {a si_bias netlist without the output IBPQ} -body {
    bias_refusal bias_port [file join $cases bias_no_port.spice]
} -match glob -result {1 1 untouched 0 {ossizer: si_bias in * has no port IBPQ}}

test refuse-bias-ngspice {an ngspice run of si_bias that fails on a device of no kit model} -body {
    bias_refusal bias_ngspice [file join $cases bias_garbled.spice]
} -match glob -result {1 1 untouched 0 {ossizer: ngspice failed on bias_tt*}}

test refuse-bias-negative {an output of si_bias that pulls current out of its diode} -body {
    bias_refusal bias_negative [file join $cases bias_negative.spice]
} -match glob -result {1 1 untouched 0 {ossizer: si_bias at tt gives IBN3 a current that is not a positive number: '-9.9999*e-07'}}

test refuse-ngspice {an ngspice run that fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $cases fake_ngspice]:$saved
    set result [run_size ngspice memcell --scale [file join $cases scale_ok.txt]]
    set env(PATH) $saved
    lappend result [reason ngspice]
} -match glob -result {1 1 untouched 0 {ossizer: ngspice failed on *}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
