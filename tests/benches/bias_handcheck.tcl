# Hand check of the si_bias output current

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source xschem/tb/memcell_figures.tcl
source xschem/params.tcl

set folder [file join $root build tests bias_handcheck]
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
set models $pdk/sky130A/libs.tech/combined
set netlist build/xschem/si_bias.spice
set vdd 1.8
set temp 27
set checks {resistor output_n output_p branch}
set passed 0
set failed 0

proc say {message} {
    puts "handcheck: $message"
    flush stdout
}

proc give_up {message} {
    say $message
    puts "0 passed, [llength $::checks] failed"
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

# A value of the kit's model files, as NAME = NUMBER or NAME = {NUMBER+...
proc kit_value {path name} {
    set text [slurp $path]
    if {![regexp -line "\\m$name\\s*=\\s*\\x7b?\\s*(\[-+\]?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)" $text -> value] || ![string is double -strict $value]} {
        error "no value of $name in $path"
    }
    return $value
}

# One row of a params file
proc row {sizes role} {
    if {![dict exists $sizes $role]} {
        error "no row $role"
    }
    dict get $sizes $role
}

# Check the inputs
foreach path [list $netlist xschem/si_bias.params xschem/si_memcell.params] {
    if {![file readable $path]} {
        give_up "no $path; run make netlist"
    }
}
if {[catch {
    set bias [::memcell::parse [slurp xschem/si_bias.params] xschem/si_bias.params]
    set cell [::memcell::parse [slurp xschem/si_memcell.params] xschem/si_memcell.params]
    foreach role {corediode corewide corep outn outp resistor} {
        set $role [row $bias $role]
    }
    set biasn [row $cell biasn]
    set biasp [row $cell biasp]
} message]} {
    give_up $message
}

# Resistor from the kit's sheet and head resistances at tt
#   The kit's fixed-width high-poly resistors are its scalable res_high_po at their width,
#   a head of rhead_ps per square on weff + 0.1558 and a body of rs per square on
#   leff / weff, with weff = w - 0.001 - 0.0672 (0.69 - w) and leff = l + 0.247 at tt.
if {[catch {
    set sheet [kit_value $models/continuous/parameters_res_nom.spice sw_sky130_fd_pr__res_high_po_rs]
    set head_scale [kit_value $models/continuous/parameters_res_nom.spice sw_poly_head_res]
    set head_sheet [kit_value $models/continuous/models_resistors.spice rhead_ps]
    set tc1 [kit_value $models/continuous/models_resistors.spice tc1sky130_fd_pr__res_generic_pobody]
    set tc2 [kit_value $models/continuous/models_resistors.spice tc2sky130_fd_pr__res_generic_pobody]
} message]} {
    give_up $message
}
set width [dict get $resistor w]
set segments [dict get $resistor nf]
set length [dict get $resistor l]
set weff [expr {$width - 0.001 - 0.0672 * max(0.69 - $width, 0)}]
set leff [expr {$length + 0.247}]
set warm [expr {1 + $tc1 * ($temp - 30) + $tc2 * ($temp - 30) ** 2}]
set head [expr {$head_sheet * $head_scale / ($weff + 0.1558)}]
set body [expr {$sheet * $leff / $weff * $warm}]
set hand_r [expr {$segments * ($head + $body) / [dict get $resistor m]}]
say [format "resistor: %d segment(s) of w %.2f l %.2f, head %.0f ohm, body %.0f ohm, %.0f ohm" \
    $segments $width $length $head $body $hand_r]

# Check the core's units and their ratio
foreach role {corewide corep outn outp} {
    foreach field {w l nf} {
        if {[dict get [set $role] $field] != [dict get $corediode $field]} {
            give_up "$role differs from corediode in $field, so the ratios below do not hold"
        }
    }
}
set ratio [expr {double([dict get $corewide m]) / [dict get $corediode m]}]
say [format "K = %g (corewide m %d over corediode m %d)" $ratio [dict get $corewide m] [dict get $corediode m]]

# Instance sizes of a params row
proc size {row} {
    dict with row {
        return "L=$l W=[expr {$w * $nf}] nf=$nf mult=$m m=$m"
    }
}

# Write the operating-point deck: the cell with EN high into twenty loads like the bench's
set outputs {1 2 3 4 5 6 7 8 d q}
set ports [concat [lmap k $outputs {string cat ibn $k}] [lmap k $outputs {string cat ibp $k}]]
set lines [list "* si_bias operating point, tt" ".lib $models/sky130.lib.spice tt" ".temp $temp" \
    ".include \"[file join $root $netlist]\"" "VDDB vddb 0 $vdd" "VDDL vddl 0 $vdd" "VEN en 0 $vdd" \
    "XDUT vddb 0 en biasok [join $ports] si_bias"]
foreach k $outputs {
    lappend lines "VIBN$k ibn$k dn$k 0" \
        "XLN$k dn$k dn$k 0 0 sky130_fd_pr__nfet_01v8 [size $biasn]" \
        "VIBP$k dp$k ibp$k 0" \
        "XLP$k dp$k dp$k vddl vddl sky130_fd_pr__pfet_01v8 [size $biasp]"
}
set device {@m.xdut.%s.msky130_fd_pr__nfet_01v8[%s]}
set quantities [list vsr v(xdut.sr) iout_n i(vibn1) iout_p i(vibp1) \
    id2 [format $device xmn2 id] id1 [format $device xmn1 id] \
    gm1 [format $device xmn1 gm] gmbs1 [format $device xmn1 gmbs]]
lappend lines .control "set num_threads=1" op
foreach {name vector} $quantities {
    lappend lines "let $name = $vector" "print $name"
}
lappend lines "showmod m.xdut.xmn1.msky130_fd_pr__nfet_01v8 : u0 toxe epsrox" .endc .end

# Run it with one thread
file delete -force $folder
file mkdir $folder
write [file join $folder .spiceinit] "set num_threads=1"
set env(SPICE_USERINIT_DIR) $folder
set env(OMP_NUM_THREADS) 1
set deck [file join $folder op_tt.spice]
set log [file join $folder op_tt.log]
write $deck [join $lines \n]
say "running the operating point at tt"
if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
    give_up "ngspice failed, see $log"
}
set text [slurp $log]
foreach pattern {{(?i)^\s*error\b} {(?i)failed!?\s*$} {(?i)singular matrix}} {
    if {[regexp -line -- $pattern $text line]} {
        give_up "ngspice printed '[string trim $line]', see $log"
    }
}
if {![regexp {Doing analysis at TEMP = (\S+)} $text -> used] || abs($used - $temp) > 0.01} {
    give_up "the operating point did not run at $temp C, see $log"
}
if {[catch {::memcell_figures::measures $text [dict keys $quantities]} op]} {
    give_up "$log: $op"
}
if {![regexp {\mu0\s+(\S+)} $text -> u0] || ![regexp {toxe\s+(\S+)} $text -> toxe] \
        || ![regexp {epsrox\s+(\S+)} $text -> epsrox] \
        || ![string is double -strict $u0] || ![string is double -strict $toxe] || ![string is double -strict $epsrox]} {
    give_up "$log gives no u0, toxe and epsrox of the core's nMOS"
}

# Branch current from the resistor, the ratio and the nMOS of the core
#   The core's nMOS run at an inversion coefficient near 1, where neither the
#   square law nor the exponential holds, so the EKV forward current in
#   saturation is used, I = I_S ln^2(1 + exp((V_P - V_S) / 2 U_T)), with the
#   bulk as reference. Both gates share V_P, so V(sr) = 2 U_T (F(I / I_S) - F(I / K I_S))
#   with F(i) = ln(exp(sqrt(i)) - 1), and V(sr) = I R closes the loop. The slope
#   factor n = 1 + g_mbs / g_m is read from the operating point of XMN1.
set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
set oxide [expr {$epsrox * 8.8541878e-12 / $toxe}]
set slope [expr {1 + [dict get $op gmbs1] / [dict get $op gm1]}]
set aspect [expr {[dict get $corediode w] * [dict get $corediode nf] * [dict get $corediode m] / [dict get $corediode l]}]
set specific [expr {2 * $slope * $u0 * $oxide * $aspect * $thermal ** 2}]

proc inverse {level} {
    expr {log(exp(sqrt($level)) - 1)}
}

proc loop {current} {
    expr {2 * $::thermal * ([inverse [expr {$current / $::specific}]] - [inverse [expr {$current / ($::ratio * $::specific)}]]) \
        - $current * $::hand_r}
}

# Solve by bisection between 1 nA and 1 mA
set low 1e-9
set high 1e-3
if {[loop $low] <= 0 || [loop $high] >= 0} {
    give_up "the loop equation has no root between 1 nA and 1 mA"
}
for {set step 0} {$step < 200} {incr step} {
    set middle [expr {sqrt($low * $high)}]
    if {[loop $middle] > 0} {
        set low $middle
    } else {
        set high $middle
    }
}
set hand_i [expr {sqrt($low * $high)}]
say [format "u0 %.4g m2/Vs, C_ox %.3g F/m2, n %.3f, I_S %.3f uA, inversion coefficient %.2f in XMN1 and %.2f in XMN2" \
    $u0 $oxide $slope [expr {1e6 * $specific}] [expr {$hand_i / $specific}] [expr {$hand_i / ($ratio * $specific)}]]

# Asymptotes, which this bias lies between and which the check does not use
set beta [expr {$u0 * $oxide * $aspect}]
set strong [expr {2 * (1 - 1 / sqrt($ratio)) ** 2 / ($slope * $beta * $hand_r ** 2)}]
set weak [expr {$thermal * log($ratio) / $hand_r}]
say [format "square law 2 (1 - 1/sqrt K)^2 / (n beta R^2) gives %.3f uA, weak inversion U_T ln K / R gives %.3f uA, EKV %.3f uA" \
    [expr {1e6 * $strong}] [expr {1e6 * $weak}] [expr {1e6 * $hand_i}]]

proc check {name unit scale figure hand low high} {
    puts [format "check %s: figure %.4f %s, hand %.4f %s, ratio %.3f (allowed %.2f to %.2f)" \
        $name [expr {$scale * $figure}] $unit [expr {$scale * $hand}] $unit [expr {$figure / $hand}] $low $high]
    ::memcell_figures::agrees $figure $hand $low $high
}

# Output currents: each output copies the branch by its m over the diode's it mirrors
set hand_n [expr {$hand_i * [dict get $outn m] / [dict get $corep m]}]
set hand_p [expr {$hand_i * [dict get $outp m] / [dict get $corediode m]}]
set simulated_r [expr {[dict get $op vsr] / [dict get $op id2]}]
set comparisons [list \
    resistor [list resistor ohm 1 $simulated_r $hand_r 0.97 1.03] \
    output_n [list output_ibn1 uA 1e6 [dict get $op iout_n] $hand_n 0.7 1.4] \
    output_p [list output_ibp1 uA 1e6 [dict get $op iout_p] $hand_p 0.7 1.4] \
    branch [list branch_xmn2 uA 1e6 [dict get $op id2] $hand_i 0.7 1.4]]
foreach {name arguments} $comparisons {
    if {[catch {check {*}$arguments} message]} {
        puts "FAIL $name: $message"
        incr failed
    } else {
        incr passed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
