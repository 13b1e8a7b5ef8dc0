# Feedback copy of si_memcell_fb1: ratio, output conductance, current and noise

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root xschem tb noise_op.tcl]
source [file join $root xschem tb noise_post.tcl]

proc fail {message} {
    if {[info exists ::feedback_copy::library]} {
        error $message
    }
    puts stderr "feedback_copy: FAIL: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read a row of the signal scale
proc scale_row {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name && [llength $words] == 2 && [string is double -strict [lindex $words 1]]} {
            return [lindex $words 1]
        }
    }
    fail "no row $name in the signal scale"
}

proc current_vector {name model} {
    return "@m.xa.$name.m$model\[id\]"
}

proc run_deck {folder name lines} {
    set deck [file join $folder $name.spice]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set log [file join $folder $name.log]
    puts stderr "feedback_copy: running $name in $folder"
    set notes [file join $folder $name.err]

    # Keep ngspice's notes apart, because they break into the printed lines
    if {[catch {exec env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 ngspice -b $deck > $log 2> $notes}]} {
        fail "ngspice failed on $name, see $log and $notes"
    }
    set text [slurp $log]
    foreach line [split "$text\n[slurp $notes]" \n] {
        foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)singular matrix} {(?i)no convergence}} {
            if {[regexp -- $pattern $line]} {
                fail "ngspice printed '[string trim $line]' in $log"
            }
        }
    }
    return $text
}

# Read NAME = VALUE lines printed by the decks
proc values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc need {values name} {
    if {![dict exists $values $name]} {
        fail "no $name in the run's output"
    }
    dict get $values $name
}

proc differential {held case} {
    list [expr {[need $held ${case}_fbp] - [need $held ${case}_fbn]}] [expr {[need $held ${case}_memp] - [need $held ${case}_memn]}]
}

proc ratio {held weight level plus minus} {
    lassign [differential $held ${plus}_mid] outPlus memPlus
    lassign [differential $held ${minus}_mid] outMinus memMinus
    if {abs($memPlus - $memMinus) < 2.0 * $level} {
        fail "the held differential current moved by only [format %.3g [expr {$memPlus - $memMinus}]] A between $plus and $minus"
    }
    expr {($outPlus - $outMinus) / ($weight * ($memPlus - $memMinus))}
}

# Largest output conductance of FBP and FBN over the given states
proc largest_conductance {held step states} {
    set largest {}
    foreach state $states {
        foreach side {fbp fbn} {
            set g [expr {-([need $held ${state}_high_$side] - [need $held ${state}_low_$side]) / (2 * $step)}]
            puts [format "g_o_%s_%s_ns = %.4f" $state $side [expr {$g * 1e9}]]
            if {$largest eq {} || $g > $largest} {
                set largest $g
            }
        }
    }
    return $largest
}

# Hold a check's ratio within its band
proc within {what ratio low high} {
    if {!([string is double -strict $ratio] && $ratio >= $low && $ratio <= $high)} {
        fail "$what is [format %.3g $ratio] times the hand figure, outside $low to $high"
    }
}

# Stop here when a test sources the procedures
if {[info exists ::feedback_copy::library]} {
    return
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/resonator/feedback_copy.tcl TREE CORNER OUT"
    puts stderr "  TREE is a netlisted copy of the project (doc/resonator/damping.sh build), CORNER tt, ss or ff."
    puts stderr "  Prints the feedback copy's ratio error, g_oFB, common-mode gain, supply current and noise."
    exit 1
}
lassign $argv tree cornerName out
set tree [file normalize $tree]
set out [file normalize $out]

# Find the corner, the cell and the feedback weight
set spec [file join $tree build spec.json]
set cell [file join $tree build xschem si_memcell_fb1.spice]
foreach path [list $spec $cell] {
    if {![file isfile $path]} {
        fail "no $path; run doc/resonator/damping.sh build first"
    }
}
if {[catch {::noise_op::corner $spec $cornerName} corner]} {
    fail $corner
}
set scale [slurp [file join $tree xschem si_bpdsm.scale]]
set weight [expr {2.0 * [scale_row $scale a1]}]
set half [expr {[scale_row $scale j] * [scale_row $scale held]}]
set peak [expr {[scale_row $scale peak_B1a] * [scale_row $scale iref]}]
set vdd [dict get $corner vdd]
set cellText [slurp $cell]
if {![regexp -line {^\.subckt si_memcell_fb1 VDD VSS INP INN PHI PHIB IBN IBP RST FBP FBN ARP ARN\s*$} $cellText]} {
    fail "$cell: the ports of si_memcell_fb1 are not VDD VSS INP INN PHI PHIB IBN IBP RST FBP FBN ARP ARN"
}

# List the feedback copy's devices with their models
set copyDevices [dict create]
foreach line [split [string map [list "\n+" " "] $cellText] \n] {
    if {[regexp -nocase {^\s*(xcfeedback1_\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_01v8)\s} $line -> name model]} {
        dict set copyDevices [string tolower $name] [string tolower $model]
    }
}
if {[dict size $copyDevices] < 12} {
    fail "$cell holds [dict size $copyDevices] devices of the feedback copy, fewer than the 12 of a fixed copy"
}

# Sort the devices: supply side, and the damping's own beyond a fixed copy
set supplySide {}
set extra {}
foreach name [dict keys $copyDevices] {
    set role [string range $name [string length xcfeedback1_] end]
    if {[regexp {^(cp|s|ms|xs)[pn]$} $role]} {
        lappend supplySide $name
    }
    if {![regexp {^(cp|f|s|sc|kc|k)[pn]$} $role]} {
        lappend extra $name
    }
}

file delete -force $out
file mkdir $out
set channel [open [file join $out .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
close $channel
set header [list "* feedback copy of si_memcell_fb1, corner $cornerName" {*}[::noise_op::models_of $corner] \
    ".temp [dict get $corner temp]" ".include $cell"]
set bias [list "VDD vdd 0 $vdd" "IBN vdd ibn 5u" "IBP ibp 0 5u" "VRST rst 0 0" \
    "XA vdd 0 inp inn phi phib ibn ibp rst fbp fbn arp arn si_memcell_fb1"]
set memp [current_vector xmemp sky130_fd_pr__pfet_01v8]
set memn [current_vector xmemn sky130_fd_pr__pfet_01v8]

# Sample zero and plus and minus J/2 for the held gate voltages and the input level
set lines $header
lappend lines {*}$bias "VPHI phi 0 $vdd" "VPHIB phib 0 0" "IIN inp inn dc 0" \
    "VFBP fbp 0 0.8" "VFBN fbn 0 0.8" "VARP arp 0 0.8" "VARN arn 0 0.8" ".control"
# The largest held current of B1a in the loop, and J/2, which the copy's source is not sized for
set states [list zero 0 plus $peak minus [expr {-$peak}] plushalf $half minushalf [expr {-$half}]]
foreach {state current} $states {
    lappend lines "alter iin dc = $current" "op" "let ${state}_level = v(inp)" "let ${state}_gatep = v(xa.gatep)" \
        "let ${state}_gaten = v(xa.gaten)" "print ${state}_level ${state}_gatep ${state}_gaten"
}
lappend lines ".endc" ".end"
set sampled [values [run_deck $out sample $lines]]
set level [need $sampled zero_level]

# Hold each state with the gates fixed, the outputs at the input level and 10 mV either side
set step 0.01
set lines $header
lappend lines {*}$bias "VPHI phi 0 0" "VPHIB phib 0 $vdd" "VGP xa.gatep 0 $level" "VGN xa.gaten 0 $level" \
    "VINP inp 0 $level" "VINN inn 0 $level" "VARP arp 0 $level" "VARN arn 0 $level" \
    "VFBP fbp 0 $level" "VFBN fbn 0 $level" ".control"
set cases {}
foreach state {zero plus minus plushalf minushalf common} {
    set source [expr {$state eq "common" ? "zero" : $state}]
    set gatep [need $sampled ${source}_gatep]
    set gaten [need $sampled ${source}_gaten]
    if {$state eq "common"} {
        set gatep [expr {$gatep + 0.002}]
        set gaten [expr {$gaten + 0.002}]
    }
    foreach {offset tag} [list 0 mid [expr {-$step}] low $step high] {
        if {$state eq "common" && $tag ne "mid"} {
            continue
        }
        set case ${state}_$tag
        lappend cases $case
        set output [expr {$level + $offset}]
        lappend lines "alter vgp dc = $gatep" "alter vgn dc = $gaten" "alter vfbp dc = $output" "alter vfbn dc = $output" \
            "op" "let ${case}_fbp = i(vfbp)" "let ${case}_fbn = i(vfbn)" "let ${case}_memp = $memp" \
            "let ${case}_memn = $memn" "let ${case}_idd = -i(vdd)" "print ${case}_fbp ${case}_fbn ${case}_memp ${case}_memn ${case}_idd"
        if {$case eq "zero_mid"} {
            foreach name [dict keys $copyDevices] {
                lappend lines "let id_$name = abs([current_vector $name [dict get $copyDevices $name]])" "print id_$name"
            }
        }
    }
}

# Check the output conductance by a small-signal run at the zero state
lappend lines "alter vgp dc = [need $sampled zero_gatep]" "alter vgn dc = [need $sampled zero_gaten]" \
    "alter vfbp dc = $level" "alter vfbn dc = $level" "alter vfbp ac = 1" "ac lin 1 1k 1k" \
    "let g_o_ac_fbp = -real(i(vfbp))" "print g_o_ac_fbp"
lappend lines ".endc" ".end"
set held [values [run_deck $out hold $lines]]

# Ratio of the differential output to w times the differential held current, plus against minus
set ratio [ratio $held $weight $peak plus minus]
set ratioHalf [ratio $held $weight $half plushalf minushalf]

# Output conductance of each half from the 20 mV move, the largest over the three states
set conductance [largest_conductance $held $step {zero plus minus}]
set conductanceHalf [largest_conductance $held $step {plushalf minushalf}]

# Common-mode gain of the copy: a common move of both held gates
set memDelta [expr {([need $held common_mid_memp] + [need $held common_mid_memn] - [need $held zero_mid_memp] - [need $held zero_mid_memn]) / 2}]
set outDelta [expr {([need $held common_mid_fbp] + [need $held common_mid_fbn] - [need $held zero_mid_fbp] - [need $held zero_mid_fbn]) / 2}]
set cmGain [expr {$outDelta / $memDelta}]

# Currents of the copy at zero input
set supply 0.0
foreach name $supplySide {
    set supply [expr {$supply + [need $held id_$name]}]
}
foreach name $extra {
    puts [format "id_%s_ua = %.3f" $name [expr {1e6 * [need $held id_$name]}]]
}

# Noise while sampling: the memory gates as in the bench noise, and the copy's output current
set band [expr {8e6 / 4}]
set lines $header
lappend lines {*}$bias "VPHI phi 0 $vdd" "VPHIB phib 0 0" "IIN inp inn dc 0 ac 1" \
    "VFBP fbp 0 $level" "VFBN fbn 0 $level" "VARP arp 0 $level" "VARN arn 0 $level" \
    "HFBP hfbp 0 VFBP 1" "HFBN hfbn 0 VFBN 1" ".control" "op"
foreach name $extra {
    lappend lines "let gm_$name = [string map {[id] [gm]} [current_vector $name [dict get $copyDevices $name]]]" "print gm_$name"
}
lappend lines "set sqrnoise" \
    "noise v(xa.gatep,xa.gaten) IIN dec 20 1k 100G 1" "setplot noise2" "print all" "let o_total = onoise_total" "print o_total" \
    "noise v(xa.gatep,xa.gaten) IIN lin 1 $band $band 1" "setplot noise3" "print all" \
    "let s_band = inoise_spectrum" "let o_band = onoise_spectrum" "print s_band o_band" \
    "noise v(hfbp,hfbn) IIN lin 1 $band $band 1" "setplot noise4" \
    "let copy_out_band = onoise_spectrum" "echo copy_output_shares" "print copy_out_band"
foreach name [dict keys $copyDevices] {
    set vector "onoise.m.xa.$name.m[dict get $copyDevices $name]"
    lappend lines "print $vector $vector.1overf"
}
lappend lines ".endc" ".end"
set text [run_deck $out noise $lines]
set marker [string first copy_output_shares $text]
if {$marker < 0} {
    fail "no output noise of the copy in the log"
}

# Read the gate noise from the part before the copy's output shares, whose names are alike
set gateLog [file join $out noise_gate.log]
set channel [open $gateLog w]
puts $channel [string range $text 0 [expr {$marker - 1}]]
close $channel
if {[catch {::noise_post::white [::noise_post::read_log $gateLog]} white]} {
    fail "noise: $white"
}
set noise [values $text]

# White gate noise of the damping's own devices, from the integrated shares
set gateShares [dict create]
foreach line [split $text \n] {
    if {[string first copy_output_shares $line] >= 0} {
        break
    }
    if {[regexp {^\s*onoise_total\.m\.xa\.(xcfeedback1_\w+)\.msky130_fd_pr__[np]fet_01v8(\.1overf)?\s*=\s*(\S+)} $line -> name part value]} {
        dict set gateShares $name [expr {$part eq {} ? "total" : "flicker"}] $value
    }
}
set extraGate 0.0
set copyGate 0.0
dict for {name shares} $gateShares {
    if {![dict exists $shares total] || ![dict exists $shares flicker]} {
        fail "the gate noise share of $name is incomplete"
    }
    set share [expr {[dict get $shares total] - [dict get $shares flicker]}]
    set copyGate [expr {$copyGate + $share}]
    if {$name in $extra} {
        set extraGate [expr {$extraGate + $share}]
    }
}
if {[dict size $gateShares] != [dict size $copyDevices]} {
    fail "gate noise shares of [dict size $gateShares] devices for [dict size $copyDevices] devices of the copy"
}
# White output noise of the copy's devices, from the spot shares after the marker
set outShares [dict create]
foreach line [split [string range $text $marker end] \n] {
    if {[regexp {^\s*onoise\.m\.xa\.(xcfeedback1_\w+)\.msky130_fd_pr__[np]fet_01v8(\.1overf)?\s*=\s*(\S+)} $line -> name part value]} {
        dict set outShares $name [expr {$part eq {} ? "total" : "flicker"}] $value
    }
}
set copyOwn 0.0
set extraOwn 0.0
foreach name [dict keys $copyDevices] {
    if {![dict exists $outShares $name total] || ![dict exists $outShares $name flicker]} {
        fail "the output noise share of $name is missing"
    }
    set share [expr {[dict get $outShares $name total] - [dict get $outShares $name flicker]}]
    set copyOwn [expr {$copyOwn + $share}]
    if {$name in $extra} {
        set extraOwn [expr {$extraOwn + $share}]
    }
}

# Figures
puts [format "weight = %.4f" $weight]
puts [format "level_v = %.5f" $level]
puts [format "peak_ua = %.3f" [expr {$peak * 1e6}]]
puts [format "ratio_error_pct = %+.4f" [expr {100 * ($ratio - 1)}]]
puts [format "g_ofb_ns = %.4f" [expr {$conductance * 1e9}]]
puts [format "ratio_error_half_pct = %+.4f" [expr {100 * ($ratioHalf - 1)}]]
puts [format "g_ofb_half_ns = %.4f" [expr {$conductanceHalf * 1e9}]]
puts [format "copy_cm_gain = %+.5f" $cmGain]
puts [format "copy_cm_out_zero_ua = %+.3f" [expr {1e6 * ([need $held zero_mid_fbp] + [need $held zero_mid_fbn]) / 2}]]
puts [format "copy_supply_ua = %.2f" [expr {1e6 * $supply}]]
puts [format "cell_idd_hold_ua = %.2f" [expr {1e6 * [need $held zero_mid_idd]}]]
puts [format "gate_white_v2 = %.5g" [dict get $white o_white]]
puts [format "gate_white_copy_v2 = %.5g" $copyGate]
puts [format "gate_white_extra_v2 = %.5g" $extraGate]
puts [format "gate_white_extra_pct = %.3f" [expr {100 * $extraGate / [dict get $white o_white]}]]
puts [format "s_cell = %.5g" [dict get $white s_cell]]
puts [format "copy_out_band_a2hz = %.5g" [need $noise copy_out_band]]
puts [format "copy_own_white_a2hz = %.5g" $copyOwn]
puts [format "copy_extra_white_a2hz = %.5g" $extraOwn]

# Check the damping's output noise against 4 k T gamma g_m of each device, the
# sense and diode through the mirror's gain, with the kit's channel-noise
# factors of ossizer (0.85 pMOS, 1.9 nMOS). The shared mean's noise reaches both
# halves alike and leaves the difference.
set kt [expr {4 * 1.380649e-23 * ([dict get $corner temp] + 273.15)}]
set hand 0.0
foreach side {p n} {
    if {[dict exists $copyDevices xcfeedback1_xm$side]} {
        set mirror [need $noise gm_xcfeedback1_xm$side]
        set diode [need $noise gm_xcfeedback1_xd$side]
        set sense [need $noise gm_xcfeedback1_xs$side]
        set hand [expr {$hand + $kt * ((0.85 * $sense + 1.9 * $diode) * ($mirror / $diode) ** 2 + 1.9 * $mirror)}]
    } elseif {[dict exists $copyDevices xcfeedback1_m$side]} {
        set hand [expr {$hand + $kt * 1.9 * [need $noise gm_xcfeedback1_m$side]}]
    }
}
if {$hand > 0} {
    set noiseRatio [expr {$extraOwn / $hand}]
    puts [format "copy_extra_white_hand_a2hz = %.5g" $hand]
    puts [format "copy_extra_white_hand_ratio = %.3f" $noiseRatio]
    within "the damping's output noise" $noiseRatio 0.6 1.6
}

# Check g_oFB against the small-signal run
set acRatio [expr {[need $held g_o_ac_fbp] / (-([need $held zero_high_fbp] - [need $held zero_low_fbp]) / (2 * $step))}]
puts [format "g_o_ac_zero_fbp_ns = %.4f" [expr {1e9 * [need $held g_o_ac_fbp]}]]
puts [format "g_o_ac_ratio = %.4f" $acRatio]
within "g_o from the small-signal run" $acRatio 0.8 1.25

# Check the copy's supply against a sum: w/2 or w of each memory current, the tree's source units and the sense devices
set memSum [expr {[need $held zero_mid_memp] + [need $held zero_mid_memn]}]
set copyShare [expr {[dict exists $copyDevices xcfeedback1_xsp] ? 0.5 : 1.0}]
set senses [llength [lsearch -all -regexp [dict keys $copyDevices] {^xcfeedback1_(ms|xs)[pn]$}]]
set sources [::memcell::parse [slurp [file join $tree xschem si_memcell.params]] si_memcell.params]
if {![dict exists $sources feedback1_source]} {
    fail "the tree's si_memcell.params has no row feedback1_source"
}
set units [dict get $sources feedback1_source m]
set supplyHand [expr {$copyShare * $weight * $memSum + 2 * $units * 2.5e-6 + $senses * $memSum / 2 / 8}]
set supplyRatio [expr {$supply / $supplyHand}]
puts [format "copy_supply_hand_ua = %.2f" [expr {1e6 * $supplyHand}]]
puts [format "copy_supply_hand_ratio = %.4f" $supplyRatio]
within "the copy's supply" $supplyRatio 0.9 1.1

# Refer the copy's noise to the next cell's input current, which is (i_P - i_N)/2
puts [format "copy_own_referred_a2hz = %.5g" [expr {$copyOwn / 4}]]
puts [format "copy_extra_referred_a2hz = %.5g" [expr {$extraOwn / 4}]]
