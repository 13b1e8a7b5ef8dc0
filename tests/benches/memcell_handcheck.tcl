# Hand checks of the si_memcell error benches

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source xschem/tb/memcell_figures.tcl
source xschem/params.tcl

set folder [file join $root build tests handcheck]
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
set netlist build/xschem/si_memcell.spice
set bias build/xschem/si_bias.spice
set benches {settle build/xschem/tb/memcell_settle.spice transfer build/xschem/tb/memcell_transfer.spice}
set corners {
    tt {section tt vdd 1.8 temp 27 rescap {}}
    ss {section ss_hh vdd 1.62 temp 125 rescap res_high__cap_high}
}
set checks {eps_s eps_g eps_q}
if {$argv eq "window"} {
    set checks eps_s_window
} elseif {$argv ne {}} {
    puts stderr "usage: memcell_handcheck.tcl \[window\]"
    exit 1
}
set passed 0
set failed 0

# Gate eps_s at an 8 ns window, record it at 8 MHz
set window 8e-9
set fs 8e6

proc say {message} {
    puts "handcheck: $message"
    flush stdout
}

proc give_up {message} {
    say $message
    puts "0 passed, [llength $::checks] failed"
    exit 1
}

# Read a file whole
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


# Read a bench netlist as the runner does
proc body {path} {
    ::memcell_figures::bench_lines [slurp $path]
}

# Find the kit device behind each instance of the cell
proc devices {path} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*(x\w+)\s.*\s(sky130_fd_pr__\w+)\s} $line -> name model]} {
            dict set found [string tolower $name] [string tolower $model]
        }
    }
    foreach name {xmemp xmemn xsenp xsenn xswp xswn xdump xdumn xchp xchn} {
        if {![dict exists $found $name]} {
            error "no device $name in $path"
        }
    }
    return $found
}

# Probe one quantity of a device inside an instance of the cell
proc probe {instance device quantity} {
    set model [dict get $::models $device]
    if {[string match *cap_mim* $model]} {
        return "@c.$instance.$device.c1\[capacitance\]"
    }
    return "@m.$instance.$device.m$model\[$quantity\]"
}

# Check settings and netlists
foreach path [list $netlist $bias {*}[dict values $benches] xschem/si_memcell.params doc/review/v2/corners.lib] {
    if {![file readable $path]} {
        give_up "no $path; run make netlist"
    }
}
if {[catch {devices $netlist} models]} {
    give_up $models
}
if {[catch {::memcell::parse [slurp xschem/si_memcell.params] xschem/si_memcell.params} sizes]} {
    give_up $sizes
}
set bench [slurp [dict get $benches settle]]
foreach name {j edge gap} {
    if {[catch {::memcell_figures::bench_parameter $bench $name} $name]} {
        give_up "no parameter $name in [dict get $benches settle]"
    }
}
set step [expr {$j / 2}]

# Prepare run folders, one thread a run
file delete -force $folder
file mkdir $folder
write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
write [file join $folder cells.spice] "[slurp $netlist]\n[slurp $bias]"
set cells [file join $folder cells.spice]
set env(SPICE_USERINIT_DIR) $folder
set env(OMP_NUM_THREADS) 1
write [file join $folder corners.lib] [string map [list {$PDK_ROOT} $pdk] [slurp doc/review/v2/corners.lib]]
foreach {corner setting} $corners {
    file mkdir [file join $folder $corner]
    set section [dict get $setting section]
    set file [expr {$corner eq "tt" ? "$pdk/sky130A/libs.tech/combined/sky130.lib.spice" : [file join $folder corners.lib]}]
    set lines [list ".lib $file $section"]

    # Add the resistor models of si_bias, which the review's corner library leaves out
    set rescap [dict get $setting rescap]
    if {$rescap ne {}} {
        foreach suffix {{} __lin} {
            lappend lines ".include $pdk/sky130A/libs.tech/combined/rescap/$rescap$suffix.spice"
        }
    }
    lappend lines ".option seed=1" ".temp [dict get $setting temp]" ".param vdd=[dict get $setting vdd]"
    write [file join $folder $corner header.spice] [join $lines \n]
}

# Write an operating-point deck: XS samples u, XC samples -u, XH and XY hold XS's gates
#   with their outputs at XS's folded nodes (clamp) and at XC's (copy)
proc op_deck {corner} {
    set lines [list "* si_memcell operating points, $corner" \
        ".include \"[file join $::folder $corner header.spice]\"" \
        ".include \"$::cells\"" \
        "VDD vdd 0 {vdd}" "VON on 0 {vdd}" "VRST rst 0 0"]

    # Feed the four cells from si_bias, as in the benches, and load its other outputs with the cells' bias diodes
    set outputs {}
    foreach side {n p} {
        foreach cell {s c h y} {
            lappend outputs ib$side$cell
        }
        foreach output {5 6 7 8 d q} {
            lappend outputs load$side$output
        }
    }
    lappend lines "XBIAS vdd 0 vdd biasok [join $outputs] si_bias"
    foreach {side model supply} {n nfet 0 p pfet vdd} {
        set row [dict get $::sizes bias$side]
        set size "W=[expr {[dict get $row w] * [dict get $row nf]}] L=[dict get $row l] nf=[dict get $row nf] m=[dict get $row m]"
        foreach output {5 6 7 8 d q} {
            lappend lines "XL$side$output load$side$output load$side$output $supply $supply sky130_fd_pr__${model}_01v8 $size"
        }
    }
    lappend lines "XS vdd 0 sp sn on 0 ibns ibps rst si_memcell" "ISP 0 sp 0" "ISN sn 0 0"
    lappend lines "XC vdd 0 cp cn on 0 ibnc ibpc rst si_memcell" "ICP cp 0 0" "ICN 0 cn 0"
    foreach {cell node} {h s y c} {
        lappend lines "X[string toupper $cell] vdd 0 ${cell}p ${cell}n 0 on ibn$cell ibp$cell rst si_memcell"
        foreach side {p n} {
            lappend lines "E${cell}G$side x$cell.gate$side 0 xs.gate$side 0 1"
            lappend lines "V$cell$side $cell$side ${cell}v$side 0" "E$cell$side ${cell}v$side 0 $node$side 0 1"
        }
    }

    # Read each half after each operating point
    set quantities {
        vs      {v(s%)}
        vc      {v(c%)}
        ih      {i(vh%)}
        iy      {i(vy%)}
        gm      {xs xmem% gm}
        id      {xs xmem% id}
        cgg     {xs xmem% cgg}
        sense   {xs xsen% cgg}
        ch      {xs xch% capacitance}
        vgs_sw  {xs xsw% vgs}
        vth_sw  {xs xsw% vth}
        cov_sw  {xs xsw% cgso}
        vgs_dum {xh xdum% vgs}
        vth_dum {xh xdum% vth}
        cov_dum {xh xdum% cgso}
        cds_off {xh xsw% cds}
    }
    lappend lines ".control" "set num_threads=1"
    set names {}
    foreach {state sign} {zero 0 plus 1 minus -1} {
        set current [expr {$sign * $::step}]
        foreach source {isp isn icp icn} {
            lappend lines "alter $source dc=$current"
        }
        lappend lines "op"
        foreach {quantity path} $quantities {
            foreach side {p n} {
                set name ${quantity}_${side}_$state
                set where [string map [list % $side] $path]
                set vector [expr {[llength $where] == 3 ? [probe {*}$where] : $where}]
                lappend lines "let $name = $vector" "print $name"
                lappend names $name
            }
        }
    }
    lappend lines "showmod m.xs.xswp.m[dict get $::models xswp] : toxe epsrox" ".endc" ".end"
    return [list [join $lines \n] $names]
}

# Write a copy of a bench deck at a corner, with measures added
proc bench_deck {name corner parameters extra} {
    set lines [list "* si_memcell $name" ".include \"[file join $::folder $corner header.spice]\"" \
        ".param $parameters" ".include \"$::cells\"" \
        [::memcell_figures::levels_only [body [dict get $::benches $name]] 1] {*}$extra ".end"]
    join $lines \n
}

# Measure the held gates before the switch opens and while the clamp reads
set gate_measures {}
foreach {state offset} {zero 0 plus tcyc minus 2*tcyc} {
    foreach side {p n} {
        lappend gate_measures ".meas tran g${side}_before_$state avg v(xa.gate$side) from={$offset+a1-5n} to={$offset+a1}"
        lappend gate_measures ".meas tran g${side}_after_$state avg v(xa.gate$side) from={$offset+c1-40n} to={$offset+c1-5n}"
    }
}

# Build the runner command at a corner
proc runner {corner frequency} {
    set setting [dict get $::corners $corner]
    set run [file join $::folder runner_$corner]
    file mkdir $run
    list env SIGNOFF_DIR=$run SIGNOFF_HEADER=[file join $::folder $corner header.spice] \
        SIGNOFF_NETLIST=$::cells SIGNOFF_VDD=[dict get $setting vdd] SIGNOFF_FS=$frequency \
        SIGNOFF_TEMP=[dict get $setting temp] SIGNOFF_CORNER=$corner tclsh xschem/tb/memcell.tcl
}

# Write the decks
set short_fs [format %.10g [expr {0.5 / ($window + $gap)}]]
set op_names [dict create]
foreach corner [dict keys $corners] {
    lassign [op_deck $corner] text names
    write [file join $folder op_$corner.spice] $text
    dict set op_names $corner $names
}
write [file join $folder settle_ss.spice] [bench_deck settle ss "vdd=[dict get $corners ss vdd] fs=$fs levels=1 lvl1=0.5 lvl2=0.75 lvl3=1.0" {}]
write [file join $folder transfer_tt.spice] [bench_deck transfer tt "vdd=[dict get $corners tt vdd] fs=$fs" $gate_measures]

# Run two jobs at a time, the longest first
set jobs [list \
    runner_ss [runner ss $short_fs] ss \
    runner_tt [runner tt $fs] tt \
    transfer_tt [list ngspice -b [file join $folder transfer_tt.spice]] tt \
    settle_ss [list ngspice -b [file join $folder settle_ss.spice]] ss \
    op_tt [list ngspice -b [file join $folder op_tt.spice]] tt \
    op_ss [list ngspice -b [file join $folder op_ss.spice]] ss]
if {$checks eq "eps_s_window"} {
    set jobs [list \
        settle_ss [list ngspice -b [file join $folder settle_ss.spice]] ss \
        op_ss [list ngspice -b [file join $folder op_ss.spice]] ss]
}
set queue $jobs
set running 0
set results [dict create]

proc launch {} {
    while {$::running < 2 && [llength $::queue] > 0} {
        set ::queue [lassign $::queue name command corner]
        set channel [open |[list {*}$command 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $corner $channel [clock seconds]]
        set ::output($name) {}
        incr ::running
        say "running $name"
    }
    if {$::running == 0} {
        set ::finished 1
    }
}

proc collect {name corner channel start} {
    append ::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text $::output($name)
    write [file join $::folder $name.log] $text
    dict set ::results $name [list $status $text $corner]
    say "$name [expr {$status ? "failed" : "done"}] after [expr {[clock seconds] - $start}] s"
    incr ::running -1
    launch
}

launch
vwait finished

# Return the output of a job, or raise an error when it failed
proc output {name} {
    lassign [dict get $::results $name] status text corner
    set log [file join $::folder $name.log]
    if {$status} {
        error "$name exited with an error, see $log"
    }
    if {[string match runner_* $name]} {
        return $text
    }
    foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)failed!?\s*$} {(?i)singular matrix}} {
        if {[regexp -line -- $pattern $text line]} {
            error "$name: ngspice printed '[string trim $line]', see $log"
        }
    }
    set temp [dict get $::corners $corner temp]
    if {![regexp {Doing analysis at TEMP = (\S+)} $text -> used] || abs($used - $temp) > 0.01} {
        error "$name did not run at $temp C, see $log"
    }
    return $text
}

# Read a signed figure in percent from the runner's output, as a fraction
proc figure {name quantity} {
    set text [output $name]
    if {![regexp -line "^${quantity}_signed = (\\S+)\$" $text -> value] || ![regexp $::memcell_figures::number $value]} {
        error "$name printed no number for ${quantity}_signed"
    }
    expr {$value / 100.0}
}

proc check {name figure hand low high} {
    if {$hand == 0} {
        error "the hand value of $name is zero"
    }
    puts [format "check %s: figure %+.5f %%, hand %+.5f %%, ratio %.3f (allowed %.2f to %.2f)" \
        $name [expr {100 * $figure}] [expr {100 * $hand}] [expr {$figure / $hand}] $low $high]
    ::memcell_figures::agrees $figure $hand $low $high
}

proc record {name figure hand note} {
    puts [format "record %s: figure %+.5f %%, hand %+.5f %%, ratio %.3f (%s)" \
        $name [expr {100 * $figure}] [expr {100 * $hand}] [expr {$figure / $hand}] $note]
}

# Differential held-current error of the two halves, as a fraction of the ideal change
#   A gate that rises by delta lowers the pMOS current by gm * delta, so a half
#   delivers -u - gm * delta where the ideal is -u.
proc relative {p n state} {
    set sign [dict get {plus 1 minus -1} $state]
    expr {($n - $p) / (-2.0 * $sign * $::step)}
}

# Estimate eps_s from the time constants of both halves at ss
proc settle_hand {values window} {
    set vdd [dict get $::corners ss vdd]
    set dead [expr {$::edge * min(1.0, ([dict get $values vs_p_zero] + [dict get $values vth_sw_p_zero]) / $vdd)}]
    set effective [expr {$window - $dead}]
    set worst {}
    foreach state {plus minus} {
        set sum 0.0
        foreach side {p n} {
            set capacitance [expr {[dict get $values ch_${side}_$state] + [dict get $values cgg_${side}_$state] \
                + [dict get $values sense_${side}_$state]}]
            set tau($side) [expr {$capacitance / [dict get $values gm_${side}_$state]}]
            set sum [expr {$sum + exp(-$effective / $tau($side))}]
        }
        lappend worst [expr {-0.5 * $sum}]
        set low [expr {abs([dict get $values id_p_$state]) < abs([dict get $values id_n_$state]) ? "p" : "n"}]
        set taus($state) [list $low $tau($low) [expr {$low eq "p" ? $tau(n) : $tau(p)}]]
    }
    list [::memcell_figures::worst $worst] $dead $taus(plus)
}

# Check 1: eps_s at ss
proc check_eps_s {} {
    set values [::memcell_figures::measures [output op_ss] [dict get $::op_names ss]]
    lassign [settle_hand $values [expr {0.5 / $::fs - $::gap}]] hand_long dead taus
    lassign [settle_hand $values $::window] hand_short
    lassign $taus low tau_low tau_high
    say [format "ss, +J/2: C_H %.3f pF, the %s half settles to %.1f uA with g_m %.1f uS, C %.3f pF, tau %.2f ns; the other half tau %.2f ns" \
        [expr {[dict get $values ch_${low}_plus] * 1e12}] $low [expr {abs([dict get $values id_${low}_plus]) * 1e6}] \
        [expr {[dict get $values gm_${low}_plus] * 1e6}] \
        [expr {$tau_low * [dict get $values gm_${low}_plus] * 1e12}] [expr {$tau_low * 1e9}] [expr {$tau_high * 1e9}]]
    say [format "dead time %.2f ns: the switch conducts only once PHI passes V_G + V_T of the switch" [expr {$dead * 1e9}]]
    set measured [::memcell_figures::measures [output settle_ss] {zero_plus plus_short plus_long zero_minus minus_short minus_long}]
    record eps_s_ss_60ns [::memcell_figures::eps_s $measured] $hand_long \
        "not gated: the loop through the memory switch rings after about 10 ns, so the tail falls far below one exponential"

    # Compare at the short window, where both halves still settle as one pole each
    check eps_s_ss_[format %.0f [expr {$::window * 1e9}]]ns [figure runner_ss eps_s] $hand_short 0.5 1.3
}

# Check 1 at the bench's own window, where the single pole of doc/memcell.md fails
proc check_eps_s_window {} {
    set values [::memcell_figures::measures [output op_ss] [dict get $::op_names ss]]
    lassign [settle_hand $values [expr {0.5 / $::fs - $::gap}]] hand
    set measured [::memcell_figures::measures [output settle_ss] {zero_plus plus_short plus_long zero_minus minus_short minus_long}]
    check eps_s_ss_60ns [::memcell_figures::eps_s $measured] $hand 0.5 2.0
}

# Check 2: eps_g at tt, 2 g_o / g_in from a held cell whose output moves from the clamp voltage to the copy's
proc check_eps_g {} {
    set values [::memcell_figures::measures [output op_tt] [dict get $::op_names tt]]
    set hands {}
    foreach state {plus minus} {
        set ratio 0.0
        set feed {}
        foreach side {p n} {
            set swing [expr {[dict get $values vc_${side}_$state] - [dict get $values vs_${side}_$state]}]
            set g_o [expr {-([dict get $values iy_${side}_$state] - [dict get $values ih_${side}_$state]) / $swing}]
            set g_in [expr {2 * $::step / abs($swing)}]
            set ratio [expr {$ratio + $g_o / $g_in}]
            lappend conductances $g_o $g_in

            # Add the coupling of the output through the off switch onto the held gate
            set gate [expr {[dict get $values ch_${side}_$state] + [dict get $values cgg_${side}_$state] \
                + [dict get $values sense_${side}_$state]}]
            set couple [expr {abs([dict get $values cds_off_${side}_$state])}]
            lappend feed [expr {[dict get $values gm_${side}_$state] * $couple / $gate * $swing}]
            lappend couples $couple
        }
        lappend hands [expr {-$ratio + [relative {*}$feed $state]}]
        lappend feeds [relative {*}$feed $state]
    }
    set mean_o 0.0
    set mean_in 0.0
    foreach {g_o g_in} $conductances {
        set mean_o [expr {$mean_o + $g_o / 4}]
        set mean_in [expr {$mean_in + $g_in / 4}]
    }
    say [format "tt: g_o %.2f nS, g_in %.1f uS (secant over +-J/2), C_couple %.2g F, feedthrough %+.2g %%" \
        [expr {$mean_o * 1e9}] [expr {$mean_in * 1e6}] [::tcl::mathfunc::max {*}$couples] \
        [expr {100 * [::memcell_figures::worst $feeds]}]]
    check eps_g_tt [figure runner_tt eps_g] [::memcell_figures::worst $hands] 0.8 1.25
}

# Check 3: eps_q at tt from the step of the held gates when the memory switch opens
proc check_eps_q {} {
    set values [::memcell_figures::measures [output op_tt] [dict get $::op_names tt]]
    set names {}
    foreach state {zero plus minus} {
        foreach side {p n} {
            lappend names g${side}_before_$state g${side}_after_$state
        }
    }
    set gates [::memcell_figures::measures [output transfer_tt] $names]

    # Read the switch and dummy sizes and the oxide
    if {![regexp {toxe\s+(\S+)} [output op_tt] -> toxe] || ![regexp {epsrox\s+(\S+)} [output op_tt] -> epsrox] \
            || ![regexp $::memcell_figures::number $toxe] || ![regexp $::memcell_figures::number $epsrox]} {
        error "op_tt printed no oxide thickness"
    }
    set oxide [expr {$epsrox * 8.854e-12 / $toxe}]
    foreach role {switch dummy} {
        set row [dict get $::sizes $role]
        set area($role) [expr {[dict get $row w] * [dict get $row nf] * [dict get $row m] * [dict get $row l] * 1e-12}]
    }
    set vdd [dict get $::corners tt vdd]

    # Turn each gate step, simulated and from the sizes, into a held-current error
    foreach state {zero plus minus} {
        foreach side {p n} {
            set gm [dict get $values gm_${side}_$state]
            set jump [expr {[dict get $gates g${side}_after_$state] - [dict get $gates g${side}_before_$state]}]
            set overdrive [expr {max(0.0, [dict get $values vgs_sw_${side}_$state] - [dict get $values vth_sw_${side}_$state])}]
            set cut [expr {$vdd - $overdrive}]
            set switch_charge [expr {$area(switch) * $oxide * $overdrive / 2 \
                + [dict get $values cov_sw_${side}_$state] * ($overdrive / 2 + $cut)}]
            set dummy_charge [expr {$area(dummy) * $oxide \
                * max(0.0, [dict get $values vgs_dum_${side}_$state] - [dict get $values vth_dum_${side}_$state]) \
                + 2 * [dict get $values cov_dum_${side}_$state] * $vdd}]
            set gate [expr {[dict get $values ch_${side}_$state] + [dict get $values cgg_${side}_$state] \
                + [dict get $values sense_${side}_$state]}]
            set estimate [expr {($dummy_charge - $switch_charge) / $gate}]
            set held(step,$side,$state) [expr {$gm * $jump}]
            set held(sizes,$side,$state) [expr {$gm * $estimate}]
            if {$state eq "zero" && $side eq "p"} {
                say [format "tt, zero input: held gate step %+.1f uV simulated, %+.1f uV from the sizes" \
                    [expr {$jump * 1e6}] [expr {$estimate * 1e6}]]
            }
        }
    }
    foreach kind {step sizes} {
        set hand($kind) {}
        foreach state {plus minus} {
            set p [expr {$held($kind,p,$state) - $held($kind,p,zero)}]
            set n [expr {$held($kind,n,$state) - $held($kind,n,zero)}]
            lappend hand($kind) [relative $p $n $state]
        }
        set hand($kind) [::memcell_figures::worst $hand($kind)]
    }
    set figure [figure runner_tt eps_q]
    record eps_q_tt_sizes $figure $hand(sizes) "not gated: W L C_ox (V_GS - V_T)/2 of the switch less the dummy's, with overlaps"
    check eps_q_tt $figure $hand(step) 0.8 1.25
}

foreach name $checks {
    if {[catch {check_$name} message]} {
        puts "FAIL $name: $message"
        incr failed
    } else {
        incr passed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
