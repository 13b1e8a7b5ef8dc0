# si_resonator operating points
#
#   tclsh xschem/tb/resonator_op.tcl run CORNER NETLIST BENCH SCALE SPEC_JSON OUTDIR
#   tclsh xschem/tb/resonator_op.tcl ron CORNER SPEC_JSON OUTDIR RESULT
#   tclsh xschem/tb/resonator_op.tcl gocheck CORNER NETLIST SPEC_JSON OUTDIR
#   tclsh xschem/tb/resonator_op.tcl table BUDGET RESULT ... > table.md

package require json

set here [file dirname [file normalize [info script]]]
source [file join $here memcell_figures.tcl]
source [file join $here noise_op.tcl]

namespace eval resonator_op {
    variable home $here
    variable headroom 0.1

    # The input enters A1a on phi1d of the cycles named; the resonator then
    # runs free at fs/4, so four cycles show every held value with both signs.
    variable input_cycle 3
    variable first_read 5
    variable read_cycles 4
    variable cells {xa1a xa1b xb1a xb1b}
    variable cell_names {xa1a A1a xa1b A1b xb1a B1a xb1b B1b}

    # Folded-node voltages of si_memcell at ss run from 0.73 V to 0.82 V
    variable ron_volts {0.70 0.73 0.76 0.79 0.82 0.85 0.88 0.91}
    variable ron_step 1e-3

    # Steering switches of the forward and feedback copies: switch, phase
    # in which it delivers, and its two terminals
    variable terminals {
        xsfwp phi2 fw_p b1a_p
        xsfwn phi2 fw_n b1a_n
        xsfbp phi1 fb_n a1a_p
        xsfbn phi1 fb_p a1a_n
    }

    # The check of the g_o formula holds each half J/4 from its bias, where
    # every copy's fold still conducts
    variable go_input 5e-6
    variable go_volts {0.80 0.81}

    # A second simulation must agree with the first within 10 %, and 1/g_ds
    # with r_on within 25 %, because g_ds leaves out the series resistances
    # (20 % of r_on at ff)
    variable agreement 0.1
    variable series 0.25

    variable roles {cp copy f fold s source sc "source cascode" kc "sink cascode" k sink ms sense m "mean mirror"
        mc "mean cascode" md "mean diode"}
    variable quantities {vds vdsat id}
    variable small {gm gds gmbs}
    variable nodes {
        inp    "input, P (inp)"
        inn    "input, N (inn)"
        a1a_p  "A1a folded node, P (a1a_p)"
        a1a_n  "A1a folded node, N (a1a_n)"
        a1b_p  "A1b folded node, P (a1b_p)"
        a1b_n  "A1b folded node, N (a1b_n)"
        b1a_p  "B1a folded node, P (b1a_p)"
        b1a_n  "B1a folded node, N (b1a_n)"
        b1b_p  "B1b folded node, P (b1b_p)"
        b1b_n  "B1b folded node, N (b1b_n)"
        fw_p   "A1a forward copy, P (fw_p)"
        fw_n   "A1a forward copy, N (fw_n)"
        fb_p   "B1a feedback copy, P (fb_p)"
        fb_n   "B1a feedback copy, N (fb_n)"
        ar_p   "B1a A_RES copy, P (ar_p)"
        ar_n   "B1a A_RES copy, N (ar_n)"
        outp   "output, P (outp)"
        dump   "dump node (dump)"
    }
}

proc resonator_op::fail {message} {
    puts stderr "resonator_op: $message"
    exit 1
}

proc resonator_op::slurp {path what} {
    if {[catch {open $path} channel]} {
        fail "cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc resonator_op::corner {spec_json name} {
    set spec [json::json2dict [slurp $spec_json specification]]
    foreach corner [dict get $spec corner] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "corner $name is not in the specification"
}

# Devices of one subcircuit: name model, with continuation lines joined
proc resonator_op::subckt_devices {text subckt} {
    set lines [split [string map [list "\n+" " "] $text] \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$subckt\\s"]
    if {$start < 0} {
        fail "no subcircuit $subckt in the netlist"
    }
    set devices {}
    set instances {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\.ends} $line]} {
            return [list $devices $instances]
        }
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]]} {
            set name [string tolower [lindex $words 0]]
            set model [lsearch -inline -regexp -nocase $words {^sky130_fd_pr__[np]fet_01v8$}]
            if {$model ne ""} {
                lappend devices $name [string tolower $model]
            } elseif {![regexp -nocase {sky130_fd_pr__} $line]} {
                set last [lindex $words end]
                if {![regexp {=} $last]} {
                    lappend instances $name [string tolower $last]
                }
            }
        }
    }
    fail "subcircuit $subckt has no .ends"
}

# Every device of the resonator: cell device model kind
#
# kind is core (a cell's own device), copy (an output copy or the damping),
# top (the dump diode and sink) or switch (steering and dump switches).
proc resonator_op::devices {text} {
    variable cells
    lassign [subckt_devices $text si_resonator] top instances
    set found {}
    foreach {name model} $top {
        set kind [expr {[regexp {^x(s|d[a-z]+[pn]$)} $name] && $name ni {xdmpd xdmps} ? "switch" : "top"}]
        lappend found {} $name $model $kind
    }
    foreach cell $cells {
        if {![dict exists $instances $cell]} {
            fail "no cell $cell in si_resonator"
        }
        lassign [subckt_devices $text [dict get $instances $cell]] inner
        foreach {name model} $inner {
            lappend found $cell $name $model [expr {[string first _ $name] >= 0 ? "copy" : "core"}]
        }
    }
    return $found
}

proc resonator_op::vector {cell name model quantity} {
    set path [expr {$cell eq "" ? "xres.$name" : "xres.$cell.$name"}]
    return "@m.$path.m$model\[$quantity\]"
}

proc resonator_op::key {cell name quantity} {
    return [expr {$cell eq "" ? "$name.$quantity" : "$cell.$name.$quantity"}]
}

# Scale file values
proc resonator_op::scale {path} {
    set values [dict create]
    foreach line [split [slurp $path "scale file"] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            fail "$path: unreadable line '$line'"
        }
        dict set values {*}$line
    }
    foreach name {j a1 iref} {
        if {![dict exists $values $name] || [dict get $values $name] <= 0} {
            fail "$path: no positive $name"
        }
    }
    return $values
}

# Input of each state: cycle level pairs, level per half in A
#
# a_full: +J/4 and then -J/4 leave A1 holding 0, J/2, 0, -J/2 and B1 +-J/(4 a1).
# b_full: one cycle of a1 J/2 leaves A1 holding +-a1 J/2 and B1 J/2, 0, -J/2, 0.
proc resonator_op::states {scale} {
    variable input_cycle
    set j [dict get $scale j]
    set a1 [dict get $scale a1]
    return [dict create \
        a_full [list $input_cycle [expr {$j / 4}] [expr {$input_cycle + 1}] [expr {-$j / 4}]] \
        b_full [list $input_cycle [expr {$a1 * $j / 2}]]]
}

# Read times: name, then seconds; phi1 and phi2 are read as they begin to fall
proc resonator_op::reads {fs gap} {
    variable first_read
    variable read_cycles
    set out {}
    for {set cycle $first_read} {$cycle < $first_read + $read_cycles} {incr cycle} {
        lappend out ${cycle}_phi1 [expr {($cycle + 0.5) / $fs - $gap}]
        lappend out ${cycle}_phi2 [expr {($cycle + 1.0) / $fs - $gap}]
    }
    return $out
}

# Probes: key vector
proc resonator_op::probes {devices} {
    variable nodes
    variable quantities
    variable small
    set probes {}
    foreach {node label} $nodes {
        lappend probes node.$node [expr {$node in {inp inn outp} ? "v($node)" : "v(xres.$node)"}]
    }
    foreach {cell name model kind} $devices {
        set wanted [expr {$kind eq "switch" ? {vds id gds} : $quantities}]
        if {$kind eq "copy"} {
            lappend wanted {*}$small
        }
        foreach quantity $wanted {
            lappend probes [key $cell $name $quantity] [vector $cell $name $model $quantity]
        }
    }
    return $probes
}

proc resonator_op::deck {netlist bench corner fs state inputs devices} {
    set vdd [dict get $corner vdd]
    set body [::memcell_figures::bench_lines [slurp $bench "bench netlist"]]

    # Take the common-mode step out and end the run after the reads
    variable first_read
    variable read_cycles
    set stop [expr {$first_read + $read_cycles}]
    foreach {pattern replacement} [list {\micm=\S+} icm=0 {\mstep_cycle=\S+} step_cycle=0 {\mcycles=\S+} cycles=$stop] {
        if {[regsub -line -- "(^\\.param .*)$pattern" $body "\\1$replacement" body] != 1} {
            fail "$bench: no single .param match for $pattern"
        }
    }
    # Keep the step of this runner's own study, whatever the bench's step is
    set step 0.5n
    if {[info exists ::env(RESONATOR_OP_STEP)]} {
        set step $::env(RESONATOR_OP_STEP)
    }
    if {[regsub -line {^\.tran .*$} $body ".tran $step \{tstop\} 0 $step" body] != 1} {
        fail "$bench: no .tran line"
    }
    set gap [::memcell_figures::bench_parameter $body gap]

    set lines [list "* si_resonator operating points, corner [dict get $corner name], state $state"]
    lappend lines {*}[::noise_op::models_of $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=$vdd fs=$fs" ".include [file normalize $netlist]" $body

    # Differential input on phi1d of the input cycles
    set terms {}
    foreach {cycle level} $inputs {
        set from [expr {$cycle / double($fs) - $gap}]
        set to [expr {($cycle + 1) / double($fs) - $gap}]
        lappend terms [format "%.6e*(u(time-%.6e)-u(time-%.6e))" $level $from $to]
    }
    set drive "v(phi1d)/$vdd*([join $terms +])"
    lappend lines "BOPP 0 inp I = '$drive'" "BOPN 0 inn I = '-$drive'"

    # Measures at every read
    set probes [probes $devices]
    lappend lines ".save [join [dict values $probes]]"
    set index 0
    foreach {key vector} $probes {
        foreach {read time} [reads $fs $gap] {
            lappend lines [format ".meas tran m%d_%s find %s at=%.6e" $index $read $vector $time]
        }
        incr index
    }
    lappend lines ".end"
    return [join $lines \n]
}

proc resonator_op::spiceinit {folder} {
    set channel [open $folder/.spiceinit w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $channel
}

proc resonator_op::ngspice {folder deck} {
    spiceinit $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec env SPICE_USERINIT_DIR=[pwd] OMP_NUM_THREADS=1 ngspice -b $deck > run.log 2> ngspice.err}]
    cd $here
    set log [slurp $folder/run.log log]
    if {$failed} {
        fail "ngspice failed in $folder: [lindex [split [string trim $log] \n] end]"
    }
    foreach line [split $log\n[slurp $folder/ngspice.err log] \n] {
        foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)singular matrix} {(?i)failed!?\s*$}} {
            if {[regexp -- $pattern $line]} {
                fail "ngspice printed '[string trim $line]' in $folder"
            }
        }
    }
    return $log
}

proc resonator_op::run {corner_name netlist bench scale_file spec_json outdir} {
    variable cells
    set corner [corner $spec_json $corner_name]
    set scale [scale $scale_file]
    set fs 8e6
    set devices [devices [slurp $netlist netlist]]
    set results {}
    dict for {state inputs} [states $scale] {
        set folder [file normalize [file join $outdir $corner_name $state]]
        file mkdir $folder
        set channel [open $folder/deck.spice w]
        puts $channel [deck $netlist $bench $corner $fs $state $inputs $devices]
        close $channel
        puts stderr "resonator_op: running $corner_name $state"
        set log [ngspice $folder deck.spice]
        if {![regexp {Doing analysis at TEMP = (\S+)} $log -> used] || abs($used - [dict get $corner temp]) > 0.01} {
            fail "the $corner_name run was not at [dict get $corner temp] C"
        }

        # Read every measure back by its probe
        set probes [probes $devices]
        set gap [::memcell_figures::bench_parameter [slurp $folder/deck.spice deck] gap]
        set names {}
        set index 0
        foreach key [dict keys $probes] {
            foreach {read time} [reads $fs $gap] {
                lappend names m${index}_$read
            }
            incr index
        }
        if {[catch {::memcell_figures::measures $log $names} measured]} {
            fail "$corner_name $state: $measured"
        }
        set index 0
        foreach key [dict keys $probes] {
            foreach {read time} [reads $fs $gap] {
                lappend results "$state.$read $key [dict get $measured m${index}_$read]"
            }
            incr index
        }
    }

    set channel [open $outdir/$corner_name.result w]
    puts $channel "corner $corner_name [dict get $corner vdd] [dict get $corner temp]"
    puts $channel "input a_full [join [dict get [states $scale] a_full] ,]"
    puts $channel "input b_full [join [dict get [states $scale] b_full] ,]"
    foreach {cell name model kind} $devices {
        puts $channel "device [expr {$cell eq {} ? {-} : $cell}].$name $kind"
    }
    puts $channel [join $results \n]
    close $channel
}

# r_on of the steering switch against the voltage of both its terminals, and
# again by a 1 mV step at the terminal voltages of every delivering read of RESULT
#
# The step is kept as r_on, because the g_ds that ngspice reports for this
# model leaves out its source and drain resistances (rdsmod = 1).
proc resonator_op::ron {corner_name spec_json outdir result} {
    variable home
    variable ron_volts
    variable ron_step
    variable terminals
    set corner [corner $spec_json $corner_name]
    source [file join $home .. params.tcl]
    set steer [resonator_size steer W]
    set widths [list $steer]
    if {[info exists ::env(RESONATOR_OP_WIDTHS)]} {
        set widths [lsort -unique -real [concat $widths $::env(RESONATOR_OP_WIDTHS)]]
    }
    set length [resonator_size steer L]
    set vdd [dict get $corner vdd]
    set data [load $result]
    if {[dict get $data corner] ne $corner_name} {
        fail "$result is not at corner $corner_name"
    }
    set values [dict get $data values]

    # Sweep, both terminals at V
    set lines [list "* steering switch r_on, corner $corner_name"]
    lappend lines {*}[::noise_op::models_of $corner] ".temp [dict get $corner temp]"
    lappend lines "vg g 0 $vdd" "vs s 0 0.8" "vd d s $ron_step"
    set index 0
    foreach width $widths {
        lappend lines "vm$index d dm$index 0" [switch_line xsw$index dm$index s $width $length]
        incr index
    }

    # In-place points, drain on the higher terminal
    set points {}
    foreach {switch phase high low} $terminals {
        foreach read [phase_reads $values $phase] {
            set a [get $values $read node.$high]
            set b [get $values $read node.$low]
            set k [llength $points]
            lappend points [list $switch $read [expr {max($a, $b)}]]
            lappend lines "vpd$k pd$k 0 [expr {max($a, $b)}]" "vps$k ps$k 0 [expr {min($a, $b)}]" \
                [switch_line xpt$k pd$k ps$k $steer $length]
        }
    }
    lappend lines ".control"
    foreach volts $ron_volts {
        lappend lines "alter vs dc = $volts" "op"
        for {set k 0} {$k < [llength $widths]} {incr k} {
            lappend lines "let ron_${k}_[string map {. p} $volts] = $ron_step / i(vm$k)" "print ron_${k}_[string map {. p} $volts]"
        }
    }
    foreach sign {0 1} {
        if {$sign} {
            for {set k 0} {$k < [llength $points]} {incr k} {
                lappend lines "alter vpd$k dc = [expr {[lindex $points $k 2] + $ron_step}]"
            }
        }
        lappend lines "op"
        for {set k 0} {$k < [llength $points]} {incr k} {
            lappend lines "let point_${sign}_$k = -i(vpd$k)" "print point_${sign}_$k"
        }
    }
    lappend lines ".endc" ".end"
    set folder [file normalize [file join $outdir $corner_name ron]]
    file mkdir $folder
    set channel [open $folder/deck.spice w]
    puts $channel [join $lines \n]
    close $channel
    puts stderr "resonator_op: r_on at $corner_name"
    set log [ngspice $folder deck.spice]
    set out {}
    for {set k 0} {$k < [llength $widths]} {incr k} {
        foreach volts $ron_volts {
            set value [value $log ron_${k}_[string map {. p} $volts]]
            if {$value <= 0} {
                fail "r_on of [lindex $widths $k] um at $volts V is not positive at $corner_name"
            }
            lappend out "ron [lindex $widths $k] $volts $value"
        }
    }
    for {set k 0} {$k < [llength $points]} {incr k} {
        set step [expr {[value $log point_1_$k] - [value $log point_0_$k]}]
        if {$step <= 0} {
            fail "no current step through the switch at point $k, $corner_name"
        }
        lappend out "point [join [lrange [lindex $points $k] 0 1] " "] [expr {$ron_step / $step}]"
    }
    set channel [open $outdir/$corner_name.ron w]
    puts $channel "corner $corner_name $vdd [dict get $corner temp]"
    puts $channel [join $out \n]
    close $channel
}

proc resonator_op::switch_line {name drain source width length} {
    return "$name $drain g $source 0 sky130_fd_pr__nfet_01v8 W=$width L=$length nf=1\
        ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\
        ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
}

proc resonator_op::value {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no $name in the output conductance run"
    }
    return $value
}

# Output conductance of the forward and feedback copies in a sampling cell alone,
# by formula from the devices and by a 10 mV step of the forced output
proc resonator_op::gocheck {corner_name netlist spec_json outdir} {
    variable go_input
    variable go_volts
    set corner [corner $spec_json $corner_name]
    set vdd [dict get $corner vdd]
    set text [slurp $netlist netlist]
    set lines [list "* copy output conductance, corner $corner_name"]
    lappend lines {*}[::noise_op::models_of $corner] ".temp [dict get $corner temp]" ".include [file normalize $netlist]"
    lappend lines "vdd vdd 0 $vdd" "vphi phi 0 $vdd" "vphib phib 0 0" "vrst rst 0 0"
    set probes {}
    foreach {cell variant copy ports} {xf si_memcell_fwd1 forward1 {fwp fwn} xb si_memcell_fb1 feedback1 {fbp fbn arp arn}} {
        lassign [subckt_devices $text $variant] devices
        lappend lines "ibn$cell vdd ibn$cell 5u" "ibp$cell ibp$cell 0 5u"
        lappend lines "iinp$cell vdd inp$cell [expr {-$go_input}]" "iinn$cell vdd inn$cell $go_input"
        lappend lines "$cell vdd 0 inp$cell inn$cell phi phib ibn$cell ibp$cell rst [lmap port $ports {string cat $cell $port}] $variant"
        foreach port $ports {
            lappend lines "v$cell$port $cell$port 0 [lindex $go_volts 0]"
        }
        foreach {name model} $devices {
            if {[string match xc${copy}_* $name]} {
                foreach quantity {gm gds gmbs} {
                    lappend probes $cell.$name.$quantity "@m.$cell.$name.m$model\[$quantity\]"
                }
            }
        }
    }
    lappend lines ".control" "save all [join [dict values $probes]]"
    foreach volts $go_volts step {0 1} {
        foreach port {xffwp xffwn xbfbp xbfbn} {
            lappend lines "alter v$port dc = $volts"
        }
        lappend lines "op"
        foreach port {xffwp xffwn xbfbp xbfbn} {
            lappend lines "let current_${step}_$port = i(v$port)" "print current_${step}_$port"
        }
        set index 0
        foreach {key vector} $probes {
            lappend lines "let device_${step}_$index = $vector" "print device_${step}_$index"
            incr index
        }
    }
    lappend lines ".endc" ".end"
    set folder [file normalize [file join $outdir $corner_name go]]
    file mkdir $folder
    set channel [open $folder/deck.spice w]
    puts $channel [join $lines \n]
    close $channel
    puts stderr "resonator_op: copy output conductance at $corner_name"
    set log [ngspice $folder deck.spice]

    set out {}
    foreach {copy cell half port} {forward1 xf p xffwp forward1 xf n xffwn feedback1 xb p xbfbp feedback1 xb n xbfbn} {
        set formula 0.0
        foreach step {0 1} {
            set values [dict create]
            set index 0
            foreach key [dict keys $probes] {
                regsub {^x[fb]\.} $key {xcell.} local
                dict set values read $local [value $log device_${step}_$index]
                incr index
            }
            set formula [expr {$formula + [output_conductance $values read xcell $copy $half] / 2}]
        }
        set step [expr {[lindex $go_volts 1] - [lindex $go_volts 0]}]
        set finite [expr {abs([value $log current_1_$port] - [value $log current_0_$port]) / $step}]
        lappend out "go $copy.$half $formula $finite"
    }
    set channel [open $outdir/$corner_name.go w]
    puts $channel "corner $corner_name $vdd [dict get $corner temp]"
    puts $channel [join $out \n]
    close $channel
}

proc resonator_op::load {file} {
    set lines [split [string trim [slurp $file result]] \n]
    if {![regexp {^corner (\w+) (\S+) (\S+)$} [lindex $lines 0] -> corner vdd temp]} {
        fail "$file has no corner line"
    }
    set values [dict create]
    set kinds [dict create]
    set inputs [dict create]
    set ron {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3} {
            fail "$file: unreadable line '$line'"
        }
        lassign $line first second third
        switch -- $first {
            device {
                regsub {^-\.} $second {} second
                dict set kinds $second $third
            }
            input {
                dict set inputs $second [split $third ,]
            }
            default {
                if {![string is double -strict $third]} {
                    fail "$file: unreadable line '$line'"
                }
                dict set values $first $second $third
            }
        }
    }
    if {[dict size $values] == 0 || [dict size $kinds] == 0} {
        fail "$file holds no values"
    }
    return [dict create corner $corner vdd $vdd temp $temp values $values kinds $kinds inputs $inputs]
}

proc resonator_op::load_ron {file} {
    set lines [split [string trim [slurp $file "r_on result"]] \n]
    if {![regexp {^corner (\w+) (\S+) (\S+)$} [lindex $lines 0] -> corner vdd temp]} {
        fail "$file has no corner line"
    }
    set points {}
    set inplace {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4 || [lindex $line 0] ni {ron point} || ![string is double -strict [lindex $line 3]]
                || [lindex $line 3] <= 0} {
            fail "$file: unreadable line '$line'"
        }
        if {[lindex $line 0] eq "ron"} {
            lappend points [lrange $line 1 3]
        } else {
            lappend inplace [lrange $line 1 3]
        }
    }
    if {[llength $points] == 0 || [llength $inplace] == 0} {
        fail "$file holds no r_on sweep or no in-place points"
    }
    return [list $corner $points $inplace]
}

proc resonator_op::load_go {file} {
    set lines [split [string trim [slurp $file "g_o result"]] \n]
    if {![regexp {^corner (\w+) (\S+) (\S+)$} [lindex $lines 0] -> corner vdd temp]} {
        fail "$file has no corner line"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4 || [lindex $line 0] ne "go" || ![string is double -strict [lindex $line 2]]
                || ![string is double -strict [lindex $line 3]] || [lindex $line 3] <= 0} {
            fail "$file: unreadable line '$line'"
        }
        lappend rows [lrange $line 1 3]
    }
    if {[llength $rows] == 0} {
        fail "$file holds no g_o"
    }
    return [list $corner $rows]
}

proc resonator_op::get {values read key} {
    if {![dict exists $values $read $key]} {
        fail "$key missing at $read"
    }
    return [dict get $values $read $key]
}

# Margin V_DS - V_DSAT; ngspice gives V_DS of a pMOS with the sign of an
# nMOS, so a reversed or cut-off device comes out negative
proc resonator_op::margin {values read device} {
    expr {[get $values $read $device.vds] - abs([get $values $read $device.vdsat])}
}

# Reads of one phase, over both states
proc resonator_op::phase_reads {values phase} {
    lsort -dictionary [lsearch -all -inline -glob [dict keys $values] *_$phase]
}

# Least margin of a device over reads: value read
proc resonator_op::least {values reads device} {
    set worst {}
    foreach read $reads {
        set value [margin $values $read $device]
        if {$worst eq {} || $value < [lindex $worst 0]} {
            set worst [list $value $read]
        }
    }
    return $worst
}

# Output conductance of a copy half from its devices at one read
#
# The fold's gate is the cell's regulator output, which the copy does not
# move, so the fold is a plain cascode over the copy and the cascoded sink.
proc resonator_op::output_conductance {values read cell copy half} {
    set prefix $cell.xc${copy}_
    foreach {role device} [list copy cp fold f source s sourcecas sc sinkcas kc sink k mean m] {
        foreach quantity {gm gds gmbs} {
            set key $prefix$device$half.$quantity
            if {$role eq "mean" && ![dict exists $values $read $key]} {
                set $role.$quantity 0.0
                continue
            }
            set $role.$quantity [get $values $read $key]
        }
    }
    set node [expr {${sink.gds} + ${mean.gds}}]
    set sinkOut [expr {${sinkcas.gds} * $node / (${sinkcas.gm} + ${sinkcas.gmbs} + ${sinkcas.gds} + $node)}]
    set drain [expr {${copy.gds} + $sinkOut}]
    set down [expr {${fold.gds} * $drain / (${fold.gm} + ${fold.gmbs} + ${fold.gds} + $drain)}]
    set up [expr {${sourcecas.gds} * ${source.gds} / (${sourcecas.gm} + ${sourcecas.gmbs} + ${sourcecas.gds} + ${source.gds})}]
    expr {$down + $up}
}

# Largest r_on g_o of a copy while it delivers: eps r_on g_o read half
#
# rons holds r_on by switch and read, from the switch alone at the terminal
# voltages of each read.
proc resonator_op::eps {values rons copy phase switches} {
    set worst {}
    foreach read [phase_reads $values $phase] {
        foreach {half switch} $switches {
            if {![dict exists $rons $switch $read]} {
                fail "no r_on of $switch at $read"
            }
            set ron [dict get $rons $switch $read]
            set go [output_conductance $values $read [expr {$copy eq "forward1" ? "xa1a" : "xb1a"}] $copy $half]
            set eps [expr {$ron * $go}]
            if {$worst eq {} || $eps > [lindex $worst 0]} {
                set worst [list $eps $ron $go $read $half]
            }
        }
    }
    return $worst
}

proc resonator_op::budget {file} {
    set text [slurp $file budget]
    set budget [dict create]
    foreach name {eps_F eps_FB} {
        if {![regexp -line "^\\| $name \\| (\\S+) % \\|" $text -> value] || ![string is double -strict $value]} {
            fail "$file: no budget line for $name"
        }
        dict set budget $name [expr {$value / 100.0}]
    }
    return $budget
}

proc resonator_op::label {device kinds} {
    variable cell_names
    variable roles
    if {$device eq "xdmpd"} {
        return "dump diode (xdmpd)"
    }
    if {$device eq "xdmps"} {
        return "dump sink (xdmps)"
    }
    if {[regexp {^(x\w+?)\.xc([a-z0-9]+)_([a-z]+?)([pn]?)$} $device -> cell copy role half]
            && [dict exists $cell_names $cell] && [dict exists $roles $role]} {
        set name "[dict get $cell_names $cell] $copy [dict get $roles $role]"
        if {$half ne ""} {
            append name ", [string toupper $half]"
        }
        return "$name ([lindex [split $device .] 1])"
    }
    if {[regexp {^(x\w+?)\.(x\w+)$} $device -> cell name] && [dict exists $cell_names $cell]} {
        return "[dict get $cell_names $cell] $name"
    }
    return $device
}

proc resonator_op::table {budget_file files} {
    variable headroom
    variable cells
    variable cell_names
    variable nodes
    if {[llength $files] == 0} {
        fail "no result files"
    }
    variable agreement
    variable series
    set budget [budget $budget_file]
    set corners [dict create]
    set rons [dict create]
    set gos [dict create]
    set points_at [dict create]
    foreach file $files {
        if {[string match *.ron $file]} {
            lassign [load_ron $file] corner points inplace
            dict set rons $corner $points
            dict set points_at $corner $inplace
        } elseif {[string match *.go $file]} {
            lassign [load_go $file] corner rows
            dict set gos $corner $rows
        } else {
            set data [load $file]
            dict set corners [dict get $data corner] $data
        }
    }
    if {[dict size $corners] == 0} {
        fail "no operating-point result among the files"
    }
    set phaseNames {phi1 "end of phi1" phi2 "end of phi2"}
    set out {}

    # Held currents that the two states reach
    set header "| Cell |"
    set rule "|---|"
    dict for {corner data} $corners {
        foreach state {a_full b_full} {
            append header " $corner $state |"
            append rule "---:|"
        }
    }
    lappend out "Largest held current of each cell over the reads, (I_MP - I_MN)/2 (uA):" "" $header $rule
    foreach cell $cells {
        set row "| [dict get $cell_names $cell] |"
        dict for {corner data} $corners {
            set values [dict get $data values]
            foreach state {a_full b_full} {
                set largest 0.0
                foreach read [lsearch -all -inline -glob [dict keys $values] $state.*] {
                    set held [expr {abs([get $values $read $cell.xmemp.id] - [get $values $read $cell.xmemn.id]) / 2}]
                    set largest [expr {max($largest, $held)}]
                }
                append row [format " %.2f |" [expr {$largest * 1e6}]]
            }
        }
        lappend out $row
    }

    # Copies, damping, dump diode and sink
    set first [dict get [lindex [dict values $corners] 0] kinds]
    set header "| Device |"
    set rule "|---|"
    dict for {corner data} $corners {
        foreach {phase name} $phaseNames {
            append header " $corner $name |"
            append rule "---:|"
        }
    }
    lappend out "" "Least V_DS - V_DSAT of the copies, the damping and the dump branch over both states (mV):" "" \
        $header $rule
    set misses {}
    dict for {device kind} $first {
        if {$kind ni {copy top}} {
            continue
        }
        set row "| [label $device $first] |"
        dict for {corner data} $corners {
            set values [dict get $data values]
            foreach {phase name} $phaseNames {
                lassign [least $values [phase_reads $values $phase] $device] value read
                append row [format " %.0f |" [expr {$value * 1000}]]
                if {$value < $headroom} {
                    lappend misses [format "%s at %s, %s (state %s, cycle %s): V_DS %.3f V, V_DSAT %.3f V, I_D %.2f uA, %.0f mV" \
                        [label $device $first] $corner $name [lindex [split $read .] 0] \
                        [lindex [split [lindex [split $read .] 1] _] 0] [get $values $read $device.vds] \
                        [get $values $read $device.vdsat] [expr {1e6 * [get $values $read $device.id]}] [expr {$value * 1000}]]
                }
            }
        }
        lappend out $row
    }

    # Each cell's own devices
    lappend out "" "Least V_DS - V_DSAT of each cell's own devices, switches left out (mV, device):" "" \
        [string map {Device Cell} $header] $rule
    foreach cell $cells {
        set row "| [dict get $cell_names $cell] |"
        dict for {corner data} $corners {
            set values [dict get $data values]
            foreach {phase name} $phaseNames {
                set worst {}
                dict for {device kind} [dict get $data kinds] {
                    if {$kind ne "core" || ![string match $cell.* $device]
                            || [regexp {\.x(sw|dum|rst|tr[sh])[pn]?$} $device]} {
                        continue
                    }
                    lassign [least $values [phase_reads $values $phase] $device] value read
                    if {$worst eq {} || $value < [lindex $worst 0]} {
                        set worst [list $value $device $read]
                    }
                }
                lassign $worst value device read
                append row [format " %.0f (%s) |" [expr {$value * 1000}] [lindex [split $device .] 1]]
                if {$value < $headroom} {
                    lappend misses [format "%s at %s, %s (state %s): %.0f mV" [label $device $first] $corner $name \
                        [lindex [split $read .] 0] [expr {$value * 1000}]]
                }
            }
        }
        lappend out $row
    }

    # Switch nodes
    lappend out "" "Nodes of the steering and dump switches, lowest to highest over both states (V):" "" \
        [string map {Device Node} $header] $rule
    foreach {node text} $nodes {
        set row "| $text |"
        dict for {corner data} $corners {
            set values [dict get $data values]
            foreach {phase name} $phaseNames {
                set seen [lmap read [phase_reads $values $phase] {get $values $read node.$node}]
                append row [format " %.3f to %.3f |" [tcl::mathfunc::min {*}$seen] [tcl::mathfunc::max {*}$seen]]
            }
        }
        lappend out $row
    }

    # r_on g_o of the copies that carry eps_F and eps_FB
    lappend out "" "Steering-switch error r_on g_o of the forward and feedback copies while they deliver, the largest over reads and halves:" "" \
        "| Corner | r_on forward (kohm) | g_oF (nS) | eps_F | r_on feedback (kohm) | g_oFB (nS) | eps_FB | budget | within |" \
        "|---|---:|---:|---:|---:|---:|---:|---:|---|"
    dict for {corner data} $corners {
        set values [dict get $data values]
        if {![dict exists $points_at $corner]} {
            fail "no r_on run at $corner"
        }
        set stepped [dict create]
        foreach point [dict get $points_at $corner] {
            lassign $point switch read ron
            dict set stepped $switch $read $ron
        }
        lassign [eps $values $stepped forward1 phi2 {p xsfwp n xsfwn}] epsF ronF goF
        lassign [eps $values $stepped feedback1 phi1 {p xsfbn n xsfbp}] epsFB ronFB goFB
        set within [expr {$epsF <= [dict get $budget eps_F] && $epsFB <= [dict get $budget eps_FB]}]
        lappend out [format "| %s | %.2f | %.1f | %.3f %% | %.2f | %.1f | %.3f %% | %.3f %% | %s |" $corner \
            [expr {$ronF / 1e3}] [expr {$goF * 1e9}] [expr {$epsF * 100}] [expr {$ronFB / 1e3}] [expr {$goFB * 1e9}] \
            [expr {$epsFB * 100}] [expr {[dict get $budget eps_F] * 100}] [expr {$within ? "yes" : "no"}]]
        foreach {name value} [list eps_F $epsF eps_FB $epsFB] {
            if {$value > [dict get $budget $name]} {
                lappend misses [format "%s at %s: %.3f %% over the budget of %.3f %%" $name $corner [expr {$value * 100}] \
                    [expr {[dict get $budget $name] * 100}]]
            }
        }
    }

    # r_on against the voltage of both terminals, and the in-place r_on beside it
    if {[dict size $rons] > 0} {
        lappend out "" "r_on while the copies deliver, from a 1 mV step of the switch alone at the terminal voltages of every read, and 1/g_ds in place, which leaves out the model's source and drain resistances (kohm):" "" \
            "| Corner | switches | largest 1/g_ds in place | r_on there | ratio, lowest | ratio, highest |" "|---|---|---:|---:|---:|---:|"
        dict for {corner data} $corners {
            if {![dict exists $points_at $corner]} {
                fail "no r_on run at $corner"
            }
            set values [dict get $data values]
            foreach {copy switches} {forward {xsfwp xsfwn} feedback {xsfbp xsfbn}} {
                set ratios {}
                set largest {0 0}
                foreach point [dict get $points_at $corner] {
                    lassign $point switch read alone
                    if {$switch ni $switches} {
                        continue
                    }
                    set ron [expr {1.0 / [get $values $read $switch.gds]}]
                    lappend ratios [expr {$ron / $alone}]
                    if {$ron > [lindex $largest 0]} {
                        set largest [list $ron $alone]
                    }
                }
                if {[llength $ratios] == 0} {
                    fail "no in-place r_on point of the $copy switches at $corner"
                }
                set low [tcl::mathfunc::min {*}$ratios]
                set high [tcl::mathfunc::max {*}$ratios]
                lappend out [format "| %s | %s | %.3f | %.3f | %.3f | %.3f |" $corner [join $switches ", "] \
                    [expr {[lindex $largest 0] / 1e3}] [expr {[lindex $largest 1] / 1e3}] $low $high]
                if {abs($low - 1) > $series || abs($high - 1) > $series} {
                    lappend misses [format "r_on of the %s switches at %s: 1/g_ds in place over r_on from %.3f to %.3f" \
                        $copy $corner $low $high]
                }
            }
        }
        set widths [lsort -unique -real [lmap point [lindex [dict values $rons] 0] {lindex $point 0}]]
        set header "| V (V) |"
        set rule "|---|"
        dict for {corner points} $rons {
            foreach width $widths {
                append header " $corner, $width um |"
                append rule "---:|"
            }
        }
        lappend out "" "r_on of the steering switch, L = 0.15 um, gate at VDD, both terminals at V (kohm):" "" $header $rule
        set volts [lsort -unique -real [lmap point [lindex [dict values $rons] 0] {lindex $point 1}]]
        foreach v $volts {
            set row "| [format %.2f $v] |"
            dict for {corner points} $rons {
                foreach width $widths {
                    set match [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $points $width] $v]
                    if {$match eq {}} {
                        fail "no r_on for $width um at $v V, $corner"
                    }
                    append row [format " %.2f |" [expr {[lindex $match 2] / 1e3}]]
                }
            }
            lappend out $row
        }
    }

    # Output conductance by formula and by a step of the output voltage
    if {[dict size $gos] > 0} {
        lappend out "" "g_o of the copies in a sampling cell alone, each half held J/4 from its bias, output at 0.80 V and 0.81 V (nS):" "" \
            "| Corner | copy, half | formula from the devices | output current step | ratio |" "|---|---|---:|---:|---:|"
        dict for {corner rows} $gos {
            foreach row $rows {
                lassign $row name formula finite
                set ratio [expr {$formula / $finite}]
                lappend out [format "| %s | %s | %.2f | %.2f | %.3f |" $corner $name [expr {$formula * 1e9}] \
                    [expr {$finite * 1e9}] $ratio]
                if {abs($ratio - 1) > $agreement} {
                    lappend misses [format "g_o of %s at %s: formula %.2f nS against %.2f nS" $name $corner \
                        [expr {$formula * 1e9}] [expr {$finite * 1e9}]]
                }
            }
        }
    }

    lappend out ""
    if {[llength $misses] == 0} {
        lappend out "Every judged device keeps at least [expr {int($headroom * 1000)}] mV of V_DS above V_DSAT, and eps_F and eps_FB are within the budget."
    } else {
        lappend out "Misses:" ""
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
            if {[llength $argv] != 7} {
                resonator_op::fail "usage: run CORNER NETLIST BENCH SCALE SPEC_JSON OUTDIR"
            }
            resonator_op::run {*}[lrange $argv 1 end]
        }
        ron {
            if {[llength $argv] != 5} {
                resonator_op::fail "usage: ron CORNER SPEC_JSON OUTDIR RESULT"
            }
            resonator_op::ron {*}[lrange $argv 1 end]
        }
        gocheck {
            if {[llength $argv] != 5} {
                resonator_op::fail "usage: gocheck CORNER NETLIST SPEC_JSON OUTDIR"
            }
            resonator_op::gocheck {*}[lrange $argv 1 end]
        }
        table {
            lassign [resonator_op::table [lindex $argv 1] [lrange $argv 2 end]] text misses
            puts $text
            puts stderr "resonator_op: $misses misses"
        }
        default {
            resonator_op::fail "usage: run CORNER NETLIST BENCH SCALE SPEC_JSON OUTDIR | ron CORNER SPEC_JSON OUTDIR RESULT | gocheck CORNER NETLIST SPEC_JSON OUTDIR | table BUDGET RESULT ..."
        }
    }
}
