# Memory-cell sizing

source [file join [file dirname [file dirname [file normalize [info script]]]] xschem params.tcl]

namespace eval ::ossizer::size {
    # Rules of the sizing; doc/sizing.md gives the reason for each value
    variable rules {
        unit         2.5e-6
        fold_least   7.5e-6
        finger       6
        length       0.5
        fingers      {4 6 8 10 12 14 16}
        sinks        {6 7 8 9 10 11 12 13 14 15 16 17 18}
        side_least   2
        side_most    30
        switches     {1.2 1.6 2.0 2.4 2.8 3.2 3.6 4.0}
        switch_pole  2.5
        dummy_ratio  0.55
        edge         0.6e-9
        gap          2.5e-9
    }

    # Roles that the sizing sets, and the order of the parameter file
    variable set_roles {memory sense switch dummy sink source hold}
    variable order {memory sense switch dummy reset trimswitch fold regulator regload sink trim sinkcas
        source sourcecas biasn biasp casngen casndiode caspgen caspdiode cmref cmdiode cmmirror cmload hold}

    # Blocks not built yet, priced at the plan's estimates (uA)
    variable blocks {
        "si_dac, two taps and cascode bias" 28
        "si_quantizer, latch, flip-flop and register" 14
        "si_clkgen and si_wake" 22
    }

    # Copy weights of the scaled loop, and the cell whose held peak each copy carries
    variable weights {
        forward   {expression {1.0 / $a1} cell A1a}
        feedback  {expression {2.0 * $a1} cell B1a}
        ares      {expression {$k2 / 2.0} cell B1a}
        forward2  {expression {1.0} cell A2a}
        feedback2 {expression {2.0} cell B2a}
        tap       {expression {1.0} cell B2a}
    }

    # Rules of the copies; doc/sizing.md gives the reason for each value
    variable copy_rules {
        length       0.5
        diode_units  2
        resonators   2
    }

    # Outputs of si_bias: the eight cells, then si_dac and si_quantizer
    variable outputs {ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibn7 ibn8 ibnd ibnq ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibp7 ibp8 ibpd ibpq}
}

proc ::ossizer::size::say {message} {
    puts stderr "size memcell: $message"
    flush stderr
}

proc ::ossizer::size::slurp {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::ossizer::size::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the signal scale written by ossizer scale
proc ::ossizer::size::read_scale {path} {
    set values [dict create]
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![::ossizer::is_number [lindex $line 1]]} {
            error "$path:$lineno: expected 'name value', found '$line'"
        }
        dict set values {*}$line
    }
    foreach name {j held iref a1 k2 largest_peak largest_step} {
        if {![dict exists $values $name]} {
            error "$path holds no $name"
        }
        if {[dict get $values $name] <= 0} {
            error "$path: $name must be positive, got [dict get $values $name]"
        }
    }
    if {[dict get $values held] > 1} {
        error "$path: held must lie within 0 and 1, got [dict get $values held]"
    }
    return $values
}

# Read the rows that the sizing keeps
proc ::ossizer::size::read_fixed {path} {
    variable set_roles
    variable order
    if {[catch {::memcell::parse [slurp $path] $path} rows]} {
        error $rows
    }
    foreach role [dict keys $rows] {
        if {$role in $set_roles} {
            error "$path sets $role, which the sizing sets itself"
        }
        if {$role ni $order} {
            error "$path holds an unknown role $role"
        }
    }
    foreach role $order {
        if {$role ni $set_roles && ![dict exists $rows $role]} {
            error "$path holds no row for $role"
        }
    }
    return $rows
}

# Read the copy set: variant, copy, weight, kind and the two ports
proc ::ossizer::size::read_copies {path} {
    variable weights
    ::params::copies $path [dict keys $weights]
}

# Variants in the order of the copy set, each with its copies
proc ::ossizer::size::variants {copies} {
    set variants [dict create]
    foreach entry $copies {
        dict lappend variants [dict get $entry variant] $entry
    }
    return $variants
}

# Weight of a named copy, and the held peak of the cell that carries it
proc ::ossizer::size::weight {scale name} {
    variable weights
    set a1 [dict get $scale a1]
    set k2 [dict get $scale k2]
    set value [expr [dict get $weights $name expression]]
    set cell [dict get $weights $name cell]
    if {![dict exists $scale peak_$cell]} {
        error "the signal scale holds no peak_$cell, which the $name copy needs"
    }
    list $value [expr {[dict get $scale peak_$cell] * [dict get $scale iref]}]
}

# Rows of every copy, each the cell's own output branch scaled by its weight, and the source units of each copy
#
# A copy of weight w has w times the cell's source units, fold, source
# cascode and sink cascode, so its fold carries w times the cell's fold
# current and keeps the cell's margins at a held J/2. The fold is rounded up,
# because a narrower fold lowers the copy's drain and the sink cascode's V_DS.
# A fixed copy sinks w times the cell's sink and trim units.
proc ::ossizer::size::copy_rows {rows copies scale} {
    variable rules
    variable copy_rules
    set unit [dict get $rules unit]
    set memory [dict get $rows memory]
    set fingers [dict get $memory nf]
    set sources [dict get $rows source m]
    set length [dict get $copy_rules length]
    set diode [dict get $copy_rules diode_units]
    set result [dict create]
    set sourced [dict create]
    foreach entry $copies {
        dict with entry {}
        lassign [weight $scale $weight] value peak
        set nf [expr {max(1, round($fingers * $value))}]
        set w [expr {round($value * [dict get $memory w] * $fingers / $nf * 1000.0) / 1000.0}]
        set units [expr {max(1, round($sources * $value))}]
        say [format "copy %s: weight %.4f, %d source units, so its fold keeps %.1f uA at its cell's held peak of %.2f uA" \
            $copy $value $units [expr {($units * $unit - $value * $peak) * 1e6}] [expr {$peak * 1e6}]]
        set fold [expr {max(1, int(ceil([dict get $rows fold nf] * $value - 1e-9)))}]
        set sourcecas [expr {max(1, round([dict get $rows sourcecas nf] * $value))}]
        set sinkcas [expr {max(1, round([dict get $rows sinkcas nf] * $value))}]
        set unit_n [dict get $rows sink]
        set unit_p [dict get $rows source]
        dict set result ${copy}_copy [dict create w $w l $length nf $nf m 1]
        dict set result ${copy}_fold [dict create w [dict get $rows fold w] l [dict get $rows fold l] nf $fold m 1]
        dict set result ${copy}_source [dict create w [dict get $unit_p w] l [dict get $unit_p l] nf 1 m $units]
        dict set result ${copy}_sourcecas [dict create w [dict get $rows sourcecas w] l [dict get $rows sourcecas l] nf $sourcecas m 1]
        if {$kind eq "fixed"} {
            set sink [expr {max(1, round(([dict get $rows sink m] + [dict get $rows trim m]) * $value))}]
            set mean 0
        } else {
            set sink $units
            set mean [expr {round($value * $fingers * $diode / (2.0 * [dict get $rows sense nf]))}]
        }
        dict set result ${copy}_sink [dict create w [dict get $unit_n w] l [dict get $unit_n l] nf 1 m $sink]
        dict set result ${copy}_sinkcas [dict create w [dict get $rows sinkcas w] l [dict get $rows sinkcas l] nf $sinkcas m 1]
        if {$kind eq "damped"} {
            dict set result ${copy}_sense [dict get $rows sense]
            dict set result ${copy}_mean [dict create w [dict get $unit_n w] l [dict get $unit_n l] nf 1 m $mean]
            dict set result ${copy}_meancas [dict create w [dict get $rows sinkcas w] l [dict get $rows sinkcas l] nf 1 m 1]
            dict set result ${copy}_meandiode [dict create w [dict get $unit_n w] l [dict get $unit_n l] nf 1 m $diode]
        }
        dict set sourced $copy $units
    }
    list $result $sourced
}

# Roles of the copy rows and variant holds, in the order of the parameter file
proc ::ossizer::size::copy_order {copies} {
    set roles {}
    foreach entry $copies {
        set copy [dict get $entry copy]
        foreach role {copy fold source sourcecas sink sinkcas} {
            lappend roles ${copy}_$role
        }
        if {[dict get $entry kind] eq "damped"} {
            foreach role {sense mean meancas meandiode} {
                lappend roles ${copy}_$role
            }
        }
    }
    foreach variant [dict keys [variants $copies]] {
        lappend roles [short $variant]_hold
    }
    return $roles
}

# The corners, limits and timing of the specification
proc ::ossizer::size::read_spec {path} {
    set spec [::ossizer::spec::read $path]
    if {![dict exists $spec corner] || [llength [dict get $spec corner]] == 0} {
        error "the specification $path has no corners"
    }
    set corners [dict create]
    foreach corner [dict get $spec corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![::ossizer::is_number [dict get $corner $key]]} {
                error "corner [dict get $corner name] of $path has a garbled $key"
            }
        }
        foreach kind {res cap} {
            if {![dict exists $corner $kind]} {
                dict set corner $kind nom
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    foreach name {tt ss ff} {
        if {![dict exists $corners $name]} {
            error "the specification $path has no corner $name"
        }
    }
    set limits [dict create]
    foreach name {eps_s eps_g eps_q} {
        set value [::ossizer::spec::number [::ossizer::spec::row $spec $name] max]
        if {$value <= 0} {
            error "the specification row $name has a limit of $value, which must be positive"
        }
        dict set limits $name [expr {$value / 100.0}]
    }
    set supply [::ossizer::spec::number [::ossizer::spec::row $spec idd_active] max]
    if {$supply <= 0} {
        error "the specification row idd_active has a limit of $supply, which must be positive"
    }
    set row [::ossizer::spec::row $spec dr_eq7]
    dict create spec $spec corners $corners limits $limits supply [expr {$supply * 1e-3}] \
        fs [::ossizer::spec::number $row at fs] bw [::ossizer::spec::number $row at bw] \
        dr [::ossizer::spec::number $row min]
}

# Kit models of one corner, with its resistor and capacitor corner
proc ::ossizer::size::header {corner} {
    use_noise
    join [list {*}[::noise_op::models_of $corner] ".temp [dict get $corner temp]"] \n
}

# The noise bench's helpers, loaded once the package is in place
proc ::ossizer::size::use_noise {} {
    if {[namespace exists ::noise_op]} {
        return
    }
    source [file join $::ossizer::root xschem tb noise_op.tcl]
}

# Run one ngspice deck on one thread and read its "name = value" lines
proc ::ossizer::size::ngspice {folder name deck} {
    set path [file join $folder $name.spice]
    spit $path $deck
    spit [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(OMP_NUM_THREADS) 1
    say "ngspice $name"
    set status [catch {exec ngspice -b $path 2>@1} log]
    spit [file join $folder $name.log] $log
    if {$status} {
        error "ngspice failed on $name, see [file join $folder $name.log]"
    }
    foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)singular matrix} {(?i)no convergence} {(?i)not available}} {
        if {[regexp -line -- $pattern $log line]} {
            error "ngspice on $name printed '[string trim $line]', see [file join $folder $name.log]"
        }
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            if {![string is double -strict $value]} {
                error "ngspice on $name printed a garbled $key: $value"
            }
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc ::ossizer::size::value {values key} {
    if {![dict exists $values $key]} {
        error "the operating point holds no $key"
    }
    dict get $values $key
}

# Rows of the parameter file as text, the copy rows after the cell's own
proc ::ossizer::size::params_text {rows header {extra {}}} {
    variable order
    set lines $header
    lappend lines "#" "# role        w      l      nf   m"
    foreach role $order {
        set row [dict get $rows $role]
        lappend lines [format "%-13s %-6s %-6s %-4s %s" $role \
            [::memcell::number [dict get $row w]] [::memcell::number [dict get $row l]] [dict get $row nf] [dict get $row m]]
    }
    foreach role $extra {
        set row [dict get $rows $role]
        lappend lines [format "%-19s %-6s %-4s %-4s %s" $role \
            [::memcell::number [dict get $row w]] [::memcell::number [dict get $row l]] [dict get $row nf] [dict get $row m]]
    }
    return "[join $lines \n]\n"
}

# Netlist a candidate of si_memcell, or of a variant with the copy rows, into its own folder
proc ::ossizer::size::netlist {folder rows {cell si_memcell} {extra {}}} {
    file mkdir $folder
    set params [file join $folder si_memcell.params]
    spit $params [params_text $rows {"# candidate of ossizer size memcell"} $extra]
    set script [file join $::ossizer::root xschem netlist.sh]
    if {[catch {exec env MEMCELL_PARAMS=$params NETLIST_DIR=$folder $script $cell 2>@1} log]} {
        error "xschem could not netlist the candidate $cell in $folder: [lindex [split $log \n] end]"
    }
    return [file join $folder $cell.spice]
}

# A variant's netlist, its copy outputs in port order with their halves, and its gate devices
proc ::ossizer::size::variant_cell {netlist cell entries} {
    set text [regsub -all {\n\+} [slurp $netlist] { }]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "no $cell subcircuit in $netlist"
    }
    set halves [dict create]
    foreach entry $entries {
        lassign [dict get $entry ports] port_p port_n
        dict set halves [string tolower $port_p] p
        dict set halves [string tolower $port_n] n
    }
    set base {vdd vss inp inn phi phib ibn ibp rst}
    set ports [lmap port $ports {string tolower $port}]
    if {[lrange $ports 0 8] ne $base} {
        error "$cell in $netlist does not begin with the ports of si_memcell"
    }
    set outputs {}
    foreach port [lrange $ports 9 end] {
        if {![dict exists $halves $port]} {
            error "$cell in $netlist has a port [string toupper $port] that no copy names"
        }
        lappend outputs $port [dict get $halves $port]
    }
    if {[llength $outputs] != 2 * [dict size $halves]} {
        error "$cell in $netlist lacks a copy port"
    }
    dict create netlist $netlist cell $cell outputs $outputs devices [gate_devices $netlist]
}

# Copy and sense devices of a variant on each memory gate, other than the cell's own
proc ::ossizer::size::gate_devices {netlist} {
    set found [dict create p {} n {}]
    set text [regsub -all {\n\+} [slurp $netlist] { }]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(x\w+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_01v8)\s} $line -> name gate model]} {
            continue
        }
        set name [string tolower $name]
        set gate [string tolower $gate]
        if {$gate in {gatep gaten} && $name ni {xmemp xmemn xsenp xsenn}} {
            dict lappend found [string index $gate end] [list $name [string tolower $model]]
        }
    }
    foreach side {p n} {
        if {[llength [dict get $found $side]] == 0} {
            error "no copy device on gate$side in $netlist"
        }
    }
    return $found
}

# Operating points of the bench of doc/memcell.md at one corner: stored currents, margins, supply
proc ::ossizer::size::cell_points {folder netlist corner_name spec_json} {
    set script [file join $::ossizer::root xschem tb memcell_op.tcl]
    say "operating points at $corner_name"
    if {[catch {exec tclsh $script run $corner_name $netlist $spec_json $folder 2>@1} log]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $log] \n] "child process exited abnormally"]
        error "the operating points at $corner_name failed: [lindex $lines end]"
    }
    return [file join $folder $corner_name.result]
}

# Whether every judged device keeps its margin in the corners' results, from the table of memcell_op.tcl
proc ::ossizer::size::margins_hold {results} {
    set script [file join $::ossizer::root xschem tb memcell_op.tcl]
    if {[catch {exec tclsh $script table {*}$results} table]} {
        set lines [split [string trim $table] \n]
        if {![regexp {^memcell_op: (\d+) devices below the margin$} [lindex $lines end] -> misses]} {
            error "the margin table failed: [lindex $lines end]"
        }
        return [expr {$misses == 0}]
    }
    error "the margin table printed no count of devices below the margin"
}

# Read a result file of memcell_op.tcl into a dict state -> name -> value
proc ::ossizer::size::read_result {path} {
    set values [dict create]
    foreach line [split [slurp $path] \n] {
        if {[llength $line] == 3 && [lindex $line 0] ne "corner"} {
            dict set values {*}$line
        }
    }
    if {[dict size $values] == 0} {
        error "$path holds no operating points"
    }
    return $values
}

# Least count of source units that keeps the fold cascode's current at the largest held signal
proc ::ossizer::size::choose_currents {scale} {
    variable rules
    set unit [dict get $rules unit]
    set j [dict get $scale j]
    set held [expr {[dict get $scale held] * $j}]
    set sources [expr {int(ceil(($held + [dict get $rules fold_least]) / $unit - 1e-9))}]
    say [format "J_f = %d units of %.1f uA, so the fold cascode keeps %.1f uA at a held current of -%.1f uA" \
        $sources [expr {$unit * 1e6}] [expr {($sources * $unit - $held) * 1e6}] [expr {$held * 1e6}]]
    return $sources
}

# Stored current at tt of a candidate
proc ::ossizer::size::stored {setup fixed fingers sinks sources} {
    dict with setup {}
    set folder [file join $work memory_${fingers}_$sinks]
    if {![file exists [file join $folder tt.result]]} {
        set netlist [netlist $folder [assemble $fixed $fingers $sinks $sources 2.0 23]]
        cell_points $folder $netlist tt $spec_json
    }
    set tt [read_result [file join $folder tt.result]]
    set current [expr {abs([dict get $tt zero xmemp.id])}]
    say [format "%d fingers, %d sinks: stored %.2f uA at tt against J = %.2f uA" \
        $fingers $sinks [expr {$current * 1e6}] [expr {[dict get $scale j] * 1e6}]]
    list $current $folder
}

# Memory width and sinks: the least fingers whose cell keeps every margin, with the least sinks that give J at tt
#
# The stored current rises with the sink count, so the least count is found
# by bisection. The margins are judged at tt first, because a width that
# fails there needs no run at ss and ff.
proc ::ossizer::size::choose_memory {setup fixed sources} {
    variable rules
    set j [dict get $setup scale j]
    set sinks [dict get $rules sinks]
    foreach fingers [dict get $rules fingers] {
        if {$fingers % 2} {
            continue
        }
        set low 0
        set high [expr {[llength $sinks] - 1}]
        if {[lindex [stored $setup $fixed $fingers [lindex $sinks $high] $sources] 0] < $j} {
            error "no sink count up to [lindex $sinks end] gives J = [expr {$j * 1e6}] uA with $fingers fingers"
        }
        while {$low < $high} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex [stored $setup $fixed $fingers [lindex $sinks $middle] $sources] 0] >= $j} {
                set high $middle
            } else {
                set low [expr {$middle + 1}]
            }
        }
        set chosen [lindex $sinks $low]
        lassign [stored $setup $fixed $fingers $chosen $sources] current folder
        set results [list [file join $folder tt.result]]
        set netlist [file join $folder si_memcell.spice]
        set kept [margins_hold $results]
        foreach corner {ss ff} {
            if {$kept} {
                lappend results [cell_points $folder $netlist $corner [dict get $setup spec_json]]
                set kept [margins_hold $results]
            }
        }
        if {$kept} {
            say "$fingers fingers and $chosen sinks keep 100 mV in every device at every corner"
            return [list $fingers $chosen]
        }
        say "$fingers fingers leave a device under 100 mV"
    }
    error "no memory width up to [lindex [dict get $rules fingers] end] fingers keeps every device saturated"
}

# All rows of a candidate
proc ::ossizer::size::assemble {fixed fingers sinks sources switch side} {
    variable rules
    set rows $fixed
    set finger [dict get $rules finger]
    set length [dict get $rules length]
    dict set rows memory [dict create w $finger l $length nf $fingers m 1]
    dict set rows sense [dict create w $finger l $length nf 1 m 1]
    dict set rows switch [dict create w $switch l 0.15 nf 1 m 1]
    dict set rows dummy [dict create w [::memcell::number [expr {round($switch * [dict get $rules dummy_ratio] * 20) / 20.0}]] l 0.15 nf 1 m 1]
    dict set rows sink [dict create w 4 l 1 nf 1 m $sinks]
    dict set rows source [dict create w 4 l 1 nf 1 m $sources]
    dict set rows hold [dict create w $side l $side nf 1 m 1]
    return $rows
}

# Kit device behind each instance of the cell
proc ::ossizer::size::models {netlist} {
    set found [dict create]
    foreach line [split [slurp $netlist] \n] {
        if {[regexp -nocase {^\s*(x\w+)\s.*\s(sky130_fd_pr__\w+)\s} $line -> name model]} {
            dict set found [string tolower $name] [string tolower $model]
        }
    }
    foreach name {xmemp xmemn xsenp xsenn xswp xswn xdump xdumn xchp xchn xregp xregn} {
        if {![dict exists $found $name]} {
            error "no device $name in $netlist"
        }
    }
    return $found
}

proc ::ossizer::size::probe {models instance device quantity} {
    set model [dict get $models $device]
    if {[string match *cap_mim* $model]} {
        return "@c.$instance.$device.c1\[capacitance\]"
    }
    return "@m.$instance.$device.m$model\[$quantity\]"
}

# Operating points of a sampling cell, two holding cells and a sampling copy
#
# XS samples +u on INP and -u on INN, XC samples the opposite. XH and XY hold
# XS's gates; XH's outputs sit at XS's folded nodes (clamp) and XY's at XC's
# (copy), so the change of their output currents is the transfer error.
#
# With a variant, XS is the variant and each copy output sits at the voltage
# of XS's own input on its half, where the next cell's input would hold it.
proc ::ossizer::size::points_deck {netlist corner step caps {variant {}}} {
    set models [models $netlist]
    set vdd [dict get $corner vdd]
    set lines [list "* si_memcell sizing, [dict get $corner name]" [header $corner] ".include $netlist"]
    lappend lines "vdd vdd 0 $vdd" "von on 0 $vdd" "vrst rst 0 0"
    foreach cell {s c h y} {
        lappend lines "ibn$cell vdd ibn$cell 5u" "ibp$cell ibp$cell 0 5u"
    }
    if {$variant eq {}} {
        lappend lines "xs vdd 0 sp sn on 0 ibns ibps rst si_memcell" "isp 0 sp 0" "isn sn 0 0"
    } else {
        set outputs {}
        foreach {port side} [dict get $variant outputs] {
            set node out_[string tolower $port]
            lappend lines "e$node $node 0 s$side 0 1"
            lappend outputs $node
        }
        lappend lines ".include [dict get $variant netlist]" \
            "xs vdd 0 sp sn on 0 ibns ibps rst [join $outputs] [dict get $variant cell]" "isp 0 sp 0" "isn sn 0 0"
    }
    lappend lines "xc vdd 0 cp cn on 0 ibnc ibpc rst si_memcell" "icp cp 0 0" "icn 0 cn 0"
    foreach {cell node} {h s y c} {
        lappend lines "x$cell vdd 0 ${cell}p ${cell}n 0 on ibn$cell ibp$cell rst si_memcell"
        foreach side {p n} {
            lappend lines "e${cell}g$side x$cell.gate$side 0 xs.gate$side 0 1"
            lappend lines "v$cell$side $cell$side ${cell}v$side 0" "e$cell$side ${cell}v$side 0 $node$side 0 1"
        }
    }
    foreach side $caps {
        lappend lines "xcap$side cap$side 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1 m=1" "vcap$side cap$side 0 0"
    }

    set quantities {
        vs {v(s%)} vc {v(c%)} ih {i(vh%)} iy {i(vy%)}
        gm {xs xmem% gm} id {xs xmem% id} cgg {xs xmem% cgg} sense {xs xsen% cgg} ch {xs xch% capacitance}
        vgs_sw {xs xsw% vgs} vth_sw {xs xsw% vth} gds_sw {xs xsw% gds} cov_sw {xs xsw% cgso}
        vgs_dum {xh xdum% vgs} vth_dum {xh xdum% vth} cov_dum {xh xdum% cgso} cds_off {xh xsw% cds}
        qs_sw_on {xs xsw% qs} qs_sw_off {xh xsw% qs} qs_dum_on {xh xdum% qs} qd_dum_on {xh xdum% qd}
        qs_dum_off {xs xdum% qs} qd_dum_off {xs xdum% qd}
    }
    lappend lines ".control" "set num_threads=1" "set width=300"
    foreach {state sign} {zero 0 plus 1 minus -1} {
        set current [expr {$sign * $step}]
        foreach source {isp isn icp icn} {
            lappend lines "alter $source dc=$current"
        }
        lappend lines "op"
        foreach {quantity path} $quantities {
            foreach side {p n} {
                set where [string map [list % $side] $path]
                set vector [expr {[llength $where] == 3 ? [probe $models {*}$where] : $where}]
                lappend lines "let ${quantity}_${side}_$state = $vector" "print ${quantity}_${side}_$state"
            }
        }
        lappend lines "let supply_$state = -i(vdd)" "print supply_$state"
        if {$variant ne {}} {
            foreach side {p n} {
                set sum [lmap device [dict get $variant devices $side] {
                    lassign $device name model
                    string cat "@m.xs.$name.m$model\[cgg\]"
                }]
                lappend lines "let copy_${side}_$state = [join $sum { + }]" "print copy_${side}_$state"
            }
        }
    }
    foreach side $caps {
        lappend lines "let cap_$side = @c.xcap$side.c1\[capacitance\]" "print cap_$side"
    }
    lappend lines "showmod m.xs.xswp.m[dict get $models xswp] : toxe epsrox" ".endc" ".end"
    join $lines \n
}

proc ::ossizer::size::points {folder name netlist corner step {caps {}} {variant {}}} {
    file mkdir $folder
    set values [ngspice $folder $name [points_deck $netlist $corner $step $caps $variant]]
    set log [slurp [file join $folder $name.log]]
    if {![regexp {toxe\s+(\S+)} $log -> toxe] || ![regexp {epsrox\s+(\S+)} $log -> epsrox]
        || ![string is double -strict $toxe] || ![string is double -strict $epsrox]} {
        error "ngspice on $name printed no oxide of the switch"
    }
    dict set values cox [expr {$epsrox * 8.8541878128e-12 / $toxe}]
    dict set values vdd [dict get $corner vdd]
    dict set values step $step
    return $values
}

# Capacitance on a memory gate, with a variant's copy and sense devices
proc ::ossizer::size::gate {values side state} {
    expr {[value $values ch_${side}_$state] + [others $values $side $state]}
}

# Capacitance on a memory gate other than C_H
proc ::ossizer::size::others {values side state} {
    set copies [expr {[dict exists $values copy_${side}_$state] ? [dict get $values copy_${side}_$state] : 0.0}]
    expr {[value $values cgg_${side}_$state] + [value $values sense_${side}_$state] + $copies}
}

# Differential held-current error of both halves, relative to the ideal change
#
# A gate that rises by delta lowers the pMOS current by g_m delta, so a half
# delivers -u - g_m delta where the ideal is -u.
proc ::ossizer::size::relative {values p n state} {
    set sign [dict get {plus 1 minus -1} $state]
    expr {($n - $p) / (-2.0 * $sign * [value $values step])}
}

proc ::ossizer::size::worse {a b} {
    expr {abs($a) >= abs($b) ? $a : $b}
}

# Single-pole settling of each half after the step, the worse sense
proc ::ossizer::size::settling {values window edge} {
    set vdd [value $values vdd]
    set worst 0.0
    foreach state {plus minus} {
        set sum 0.0
        foreach side {p n} {
            set tau [expr {[gate $values $side $state] / [value $values gm_${side}_$state]}]
            set dead [expr {$edge * min(1.0, ([value $values vs_${side}_zero] + [value $values vth_sw_${side}_zero]) / $vdd)}]
            set sum [expr {$sum + exp(-($window - $dead) / $tau)}]
        }
        set worst [worse $worst [expr {-0.5 * $sum}]]
    }
    return $worst
}

# Transfer error 2 g_o / g_in of the held cell into the copy, the worse sense
#
# The operating point cannot see the held gate move through the open
# switch's C_ds when the output swings, so that part is added from it.
proc ::ossizer::size::transfer {values} {
    set step [value $values step]
    set worst 0.0
    foreach state {plus minus} {
        set loss 0.0
        set feed [dict create]
        foreach side {p n} {
            set swing [expr {[value $values vc_${side}_$state] - [value $values vs_${side}_$state]}]
            set output [expr {-([value $values iy_${side}_$state] - [value $values ih_${side}_$state]) / $swing}]
            set loss [expr {$loss + $output * abs($swing) / (2.0 * $step)}]
            set coupling [expr {abs([value $values cds_off_${side}_$state]) / [gate $values $side $state]}]
            dict set feed $side [expr {[value $values gm_${side}_$state] * $coupling * $swing}]
        }
        set worst [worse $worst [expr {-$loss + [relative $values [dict get $feed p] [dict get $feed n] $state]}]]
    }
    return $worst
}

# Charge injection from the model's own terminal charges of the switch and dummy
#
# The charge that the switch's gate-side terminal and the dummy's two
# terminals give up between their on and off operating points leaves C_H,
# so the charge split is the model's quasi-static partition. The terminal
# charges hold no overlap, so the clock edges' overlap coupling is added.
proc ::ossizer::size::terminal_injection {values} {
    set vdd [value $values vdd]
    foreach state {zero plus minus} {
        foreach side {p n} {
            set charge [expr {-([value $values qs_sw_off_${side}_$state] - [value $values qs_sw_on_${side}_$state]) \
                - ([value $values qs_dum_on_${side}_$state] + [value $values qd_dum_on_${side}_$state] \
                - [value $values qs_dum_off_${side}_$state] - [value $values qd_dum_off_${side}_$state]) \
                + $vdd * (2 * abs([value $values cov_dum_${side}_$state]) - abs([value $values cov_sw_${side}_$state]))}]
            set jump($side,$state) [expr {$charge / [gate $values $side $state]}]
            set held($side,$state) [expr {[value $values gm_${side}_$state] * $jump($side,$state)}]
        }
    }
    set worst 0.0
    foreach state {plus minus} {
        set worst [worse $worst [relative $values [expr {$held(p,$state) - $held(p,zero)}] \
            [expr {$held(n,$state) - $held(n,zero)}] $state]]
    }
    list $worst $jump(p,zero)
}

# Largest square C_H whose single pole settles to the target within the window at ss
proc ::ossizer::size::choose_hold {values window edge target} {
    variable rules
    set vdd [value $values vdd]
    set least Inf
    foreach state {plus minus} {
        foreach side {p n} {
            set dead [expr {$edge * min(1.0, ([value $values vs_${side}_zero] + [value $values vth_sw_${side}_zero]) / $vdd)}]
            set other [others $values $side $state]
            set room [expr {[value $values gm_${side}_$state] * ($window - $dead) / log(0.5 / $target) - $other}]
            set least [expr {min($least, $room)}]
        }
    }
    set chosen {}
    for {set side [dict get $rules side_least]} {$side <= [dict get $rules side_most]} {incr side} {
        if {[value $values cap_$side] <= $least} {
            set chosen $side
        }
    }
    if {$chosen eq {}} {
        error [format "the window leaves room for %.3f pF on the gate at ss, less than the smallest C_H" [expr {$least * 1e12}]]
    }
    list $chosen $least
}

# Least switch on the grid whose pole r_on C stays within switch_pole times the cell's own tau at ss
proc ::ossizer::size::choose_switch {values width} {
    variable rules
    set worst 0.0
    foreach state {zero plus minus} {
        foreach side {p n} {
            set capacitance [gate $values $side $state]
            set pole [expr {$capacitance / [value $values gds_sw_${side}_$state] * $width}]
            set tau [expr {$capacitance / [value $values gm_${side}_$state]}]
            set worst [expr {max($worst, $pole / $tau)}]
        }
    }
    foreach candidate [dict get $rules switches] {
        if {$worst / $candidate <= [dict get $rules switch_pole] * (1 + 1e-9)} {
            return [list $candidate [expr {$worst / $candidate}]]
        }
    }
    error [format "no switch up to %s um keeps r_on C within %s tau at ss" [lindex [dict get $rules switches] end] [dict get $rules switch_pole]]
}

# Ports of si_bias in the order of its netlist
proc ::ossizer::size::bias_ports {netlist} {
    variable outputs
    set text [slurp $netlist]
    set text [regsub -all {\n\+} $text { }]
    if {![regexp -nocase -line {^\s*\.subckt\s+si_bias\s+(.*)$} $text -> ports]} {
        error "no si_bias subcircuit in $netlist"
    }
    set ports [lmap port $ports {string tolower $port}]
    set known [list vdd vss en biasok {*}$outputs]
    foreach port $known {
        if {$port ni $ports} {
            error "si_bias in $netlist has no port [string toupper $port]"
        }
    }
    foreach port $ports {
        if {$port ni $known} {
            error "si_bias in $netlist has a port [string toupper $port] that the price cannot connect"
        }
    }
    return $ports
}

# si_bias enabled, each output into a diode like a cell's bias input
#
# The pMOS diodes on IBP hang from their own supply, so that I(VDD) is the
# current of si_bias alone, including the ten IBN outputs.
proc ::ossizer::size::bias_deck {netlist corner rows} {
    variable outputs
    set ports [bias_ports $netlist]
    set vdd [dict get $corner vdd]
    set lines [list "* si_bias operating point, [dict get $corner name]" [header $corner] ".include [file normalize $netlist]"]
    lappend lines "vdd vdd 0 $vdd" "vload load 0 $vdd" "ven en 0 $vdd"
    lappend lines "xbias [join [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}]] si_bias"
    foreach name $outputs {
        set kind [expr {[string match ibn* $name] ? "n" : "p"}]
        set row [dict get $rows bias$kind]
        set size "W=[::memcell::number [expr {[dict get $row w] * [dict get $row nf]}]] L=[::memcell::number [dict get $row l]] nf=[dict get $row nf] m=[dict get $row m]"
        if {$kind eq "n"} {
            lappend lines "vmeter_$name $name diode_$name 0" "xdiode_$name diode_$name diode_$name 0 0 sky130_fd_pr__nfet_01v8 $size"
        } else {
            lappend lines "vmeter_$name diode_$name $name 0" "xdiode_$name diode_$name diode_$name load load sky130_fd_pr__pfet_01v8 $size"
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach name $outputs {
        lappend lines "let out_$name = i(vmeter_$name)" "print out_$name"
    }
    lappend lines "let bias_supply = -i(vdd)" "print bias_supply" "let bias_ok = v(biasok)" "print bias_ok" ".endc" ".end"
    join $lines \n
}

# Output currents and supply of si_bias at one corner
proc ::ossizer::size::bias_point {folder netlist corner rows} {
    variable outputs
    file mkdir $folder
    set name bias_[dict get $corner name]

    # Run with the caller's environment restored afterwards. The helper points
    # SPICE_USERINIT_DIR at its own folder, and the sizing's later runs of
    # memcell_op.tcl would then read that folder's compatibility mode.
    set saved [dict create]
    foreach variable {SPICE_USERINIT_DIR OMP_NUM_THREADS} {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
        }
    }
    set failed [catch {ngspice $folder $name [bias_deck $netlist $corner $rows]} values]
    foreach variable {SPICE_USERINIT_DIR OMP_NUM_THREADS} {
        if {[dict exists $saved $variable]} {
            set ::env($variable) [dict get $saved $variable]
        } else {
            unset -nocomplain ::env($variable)
        }
    }
    if {$failed} {
        error $values
    }
    set point [dict create]
    foreach key [concat [lmap output $outputs {string cat out_ $output}] bias_supply bias_ok] {
        if {![dict exists $values $key]} {
            error "ngspice on $name printed no $key"
        }
    }
    foreach output $outputs {
        set current [dict get $values out_$output]
        if {![::ossizer::is_number $current] || $current <= 0} {
            error "si_bias at [dict get $corner name] gives [string toupper $output] a current that is not a positive number: '$current'"
        }
        dict set point $output $current
    }
    set supply [dict get $values bias_supply]
    if {![::ossizer::is_number $supply] || $supply <= 0} {
        error "si_bias at [dict get $corner name] draws a supply current that is not a positive number: '$supply'"
    }
    dict set point supply $supply

    # A bias that stayed off can still leak a positive current into every diode
    if {[dict get $values bias_ok] < [dict get $corner vdd] / 2.0} {
        error [format "si_bias at %s did not start, BIASOK is %.3f V" [dict get $corner name] [dict get $values bias_ok]]
    }
    return $point
}

# Eight cells at zero signal while sampling, each fed by its own output of si_bias
#
# IBN comes from a source of its own, so that I(VDD) of a cell leaves out the
# current that si_bias sources into it. IBP's current is the cell's own.
proc ::ossizer::size::price_deck {netlist corner bias} {
    set models [models $netlist]
    set vdd [dict get $corner vdd]
    set lines [list "* si_memcell supply at the bias of si_bias, [dict get $corner name]" [header $corner] ".include $netlist"]
    lappend lines "vbias bias 0 $vdd" "vphi phi 0 $vdd" "vrst rst 0 0"
    foreach cell {1 2 3 4 5 6 7 8} {
        lappend lines "vdd$cell vdd$cell 0 $vdd" "ibn$cell bias ibn$cell [dict get $bias ibn$cell]" "ibp$cell ibp$cell 0 [dict get $bias ibp$cell]"
        lappend lines "x$cell vdd$cell 0 inp$cell inn$cell phi 0 ibn$cell ibp$cell rst si_memcell"
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach cell {1 2 3 4 5 6 7 8} {
        lappend lines "let cell_idd_$cell = -i(vdd$cell)" "print cell_idd_$cell"
        lappend lines "let cell_stored_$cell = abs(@m.x$cell.xmemp.m[dict get $models xmemp]\[id\])" "print cell_stored_$cell"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc ::ossizer::size::price_point {folder netlist corner bias} {
    file mkdir $folder
    set name price_[dict get $corner name]
    set values [ngspice $folder $name [price_deck $netlist $corner $bias]]
    set point [dict create]
    foreach cell {1 2 3 4 5 6 7 8} {
        foreach key [list idd_$cell stored_$cell] {
            if {![dict exists $values cell_$key]} {
                error "ngspice on $name printed no cell_$key"
            }
            if {[dict get $values cell_$key] <= 0} {
                error "ngspice on $name gives cell_$key, which is not positive: [dict get $values cell_$key]"
            }
            dict set point $key [dict get $values cell_$key]
        }
    }
    return $point
}

# Supply current of the modulator at one corner
#
# A copy on each half draws its weight times the stored current through its
# pMOS copy and its source units from VDD, each unit a mirror of the cell's
# IBP diode. A damped copy adds a sense branch on each half, and each
# resonator's dump draws its sink units of the IBN diode. si_bias's own
# supply holds the ten IBN outputs, so a cell counts only its own I(VDD).
proc ::ossizer::size::price {cells bias load} {
    variable blocks
    foreach key {copies dump resonators diode_p diode_n sense_share} {
        if {![dict exists $load $key]} {
            error "the price has no $key"
        }
    }

    # Eight cells, their mean stored current and the mean bias
    set sum 0.0
    set stored 0.0
    set ibp 0.0
    set ibn 0.0
    foreach cell {1 2 3 4 5 6 7 8} {
        set sum [expr {$sum + [dict get $cells idd_$cell]}]
        set stored [expr {$stored + [dict get $cells stored_$cell] / 8.0}]
        set ibp [expr {$ibp + [dict get $bias ibp$cell] / 8.0}]
        set ibn [expr {$ibn + [dict get $bias ibn$cell] / 8.0}]
    }
    set unit_p [expr {$ibp / [dict get $load diode_p]}]
    set unit_n [expr {$ibn / [dict get $load diode_n]}]
    set rows [list [list "si_memcell" 8 $sum]]

    # Copies on both halves, and the sense branches of the damped ones
    set damped 0
    foreach entry [dict get $load copies] {
        dict with entry {}
        lappend rows [list [format "copy %s, %.4g x stored + %d units" $copy $value $units] 1 \
            [expr {2.0 * ($value * $stored + $units * $unit_p)}]]
        if {$kind eq "damped"} {
            incr damped
        }
    }
    lappend rows [list "sense branches of the damped copies" $damped \
        [expr {$damped * 2.0 * $stored * [dict get $load sense_share]}]]
    set resonators [dict get $load resonators]
    lappend rows [list "dump of a resonator, [dict get $load dump] units" $resonators \
        [expr {$resonators * [dict get $load dump] * $unit_n}]]
    lappend rows [list "si_bias, with the ten IBN outputs" 1 [dict get $bias supply]]
    foreach {name entry} $blocks {
        lappend rows [list "$name (plan's estimate)" 1 [expr {$entry * 1e-6}]]
    }
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [lindex $row 2]}]
    }
    list $rows $total
}

# Corner of the greatest total, and the total
proc ::ossizer::size::worst_supply {prices} {
    set worst {}
    dict for {corner price} $prices {
        set total [lindex $price 1]
        if {![::ossizer::is_number $total] || $total <= 0} {
            error "the supply current at $corner is not a positive number: '$total'"
        }
        if {$worst eq {} || $total > [lindex $worst 1]} {
            set worst [list $corner $total]
        }
    }
    if {$worst eq {}} {
        error "no corner was priced"
    }
    return $worst
}

# Refuse a sizing whose worst corner draws more than the limit
proc ::ossizer::size::check_supply {worst limit out} {
    lassign $worst corner total
    if {$total > $limit} {
        error [format "the sizing draws %.3f mA at %s, over the limit of %.3f mA, so it is refused; %s holds its sizes" \
            [expr {$total * 1e3}] $corner [expr {$limit * 1e3}] $out]
    }
}

# Copy of a netlist with one edit, for the faults that the sizing predicts
proc ::ossizer::size::variant {netlist folder pattern replacement} {
    file mkdir $folder
    set text [slurp $netlist]
    if {[regsub -line -nocase -- $pattern $text $replacement edited] != 1} {
        error "the fault edit '$pattern' does not match one line of $netlist"
    }
    set path [file join $folder si_memcell.spice]
    spit $path $edited
    return $path
}

# Size si_memcell, predict its errors and price the modulator's current
proc ::ossizer::size::memcell {spec_path scale_path fixed_path copies_path resonator_path out work bias_netlist {extracted {}}} {
    variable rules
    foreach tool {ngspice xschem} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not on PATH"
        }
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "PDK_ROOT does not hold sky130A"
    }
    set spec [read_spec $spec_path]
    set scale [read_scale $scale_path]
    set fixed [read_fixed $fixed_path]
    set copies [read_copies $copies_path]
    foreach entry $copies {
        weight $scale [dict get $entry weight]
    }
    set dump [read_dump $resonator_path]
    set wiring [expr {$extracted eq {} ? {} : [wiring $extracted]}]
    bias_ports $bias_netlist
    if {[file exists $out] && ![file writable $out] || ![file writable [file dirname [file normalize $out]]]} {
        error "cannot write $out"
    }

    # Targets: half the limit of each row, or less where the budget asks it
    set budget [dict get [::ossizer::budget [dict get $spec dr] [dict get $spec fs] [dict get $spec fs] [dict get $spec bw] 6] errors]
    set targets [dict create]
    foreach name {eps_s eps_g eps_q} {
        dict set targets $name [expr {min([dict get $spec limits $name] / 2.0, [dict get $budget $name])}]
    }
    set window [expr {0.5 / [dict get $spec fs] - [dict get $rules gap]}]
    if {$window <= 2 * [dict get $rules edge]} {
        error [format "half a period less the gap leaves no sampling window at fs = %g Hz" [dict get $spec fs]]
    }

    # Check that the cell can hold the loop's signal
    set j [dict get $scale j]
    set range [expr {[dict get $scale held] * $j}]
    foreach name {largest_peak largest_step} {
        set demand [expr {[dict get $scale iref] * [dict get $scale $name]}]
        if {$demand > $range * (1 + 1e-9)} {
            error [format "the signal scale asks a %s of %.2f uA, beyond the %.2f uA that J = %.1f uA holds" \
                [string map {largest_ {}} $name] [expr {$demand * 1e6}] [expr {$range * 1e6}] [expr {$j * 1e6}]]
        }
    }

    set corners [dict get $spec corners]
    file delete -force $work
    file mkdir $work
    set spec_json [file join $work spec.json]
    spit $spec_json [corner_json $corners]
    set setup [dict create scale $scale work $work spec_json $spec_json]
    set step [expr {$j / 2.0}]

    # si_bias at every corner, first, because a bad bias stops the run
    set bias [dict create]
    foreach corner {tt ss ff} {
        dict set bias $corner [bias_point [file join $work bias] $bias_netlist [dict get $corners $corner] $fixed]
        say [format "si_bias at %s: %.3f uA into IBN1, %.3f uA from IBP1, %.2f uA from VDD" $corner \
            [expr {[dict get $bias $corner ibn1] * 1e6}] [expr {[dict get $bias $corner ibp1] * 1e6}] \
            [expr {[dict get $bias $corner supply] * 1e6}]]
    }

    # Currents, memory width, C_H and switch
    set sources [choose_currents $scale]
    lassign [choose_memory $setup $fixed $sources] fingers sinks
    set rows [assemble $fixed $fingers $sinks $sources 2.0 23]
    set netlist [netlist [file join $work provisional] $rows]
    set ss [points [file join $work provisional] points_ss $netlist [dict get $corners ss] $step \
        [range [dict get $rules side_least] [dict get $rules side_most]]]
    lassign [choose_hold $ss $window [dict get $rules edge] [dict get $targets eps_s]] side room
    say [format "C_H %d x %d um: %.3f pF at ss, room for %.3f pF" $side $side [expr {[value $ss cap_$side] * 1e12}] [expr {$room * 1e12}]]
    lassign [choose_switch $ss 2.0] switch pole
    say [format "switch %s um: r_on C is %.2f tau at ss" $switch $pole]
    set rows [assemble $fixed $fingers $sinks $sources $switch $side]

    # Copy rows, and each variant's C_H with its copy and sense gates at ss
    lassign [copy_rows $rows $copies $scale] copied sourced
    set rows [dict merge $rows $copied]
    set extra [copy_order $copies]
    set groups [variants $copies]
    dict for {variant entries} $groups {
        dict set rows [short $variant]_hold [dict create w $side l $side nf 1 m 1]
    }
    set variant_holds [dict create]
    dict for {variant entries} $groups {
        set folder [file join $work [short $variant]]
        set plain [netlist $folder $rows si_memcell $extra]
        set cell [variant_cell [netlist $folder $rows $variant $extra] $variant $entries]
        set values [points $folder points_ss $plain [dict get $corners ss] $step \
            [range [dict get $rules side_least] [dict get $rules side_most]] $cell]
        lassign [choose_hold $values $window [dict get $rules edge] [dict get $targets eps_s]] variant_side variant_room
        dict set rows [short $variant]_hold [dict create w $variant_side l $variant_side nf 1 m 1]
        dict set variant_holds $variant [dict create side $variant_side room $variant_room \
            copies [expr {[value $values copy_p_zero] + 0.0}]]
        say [format "%s: copies and senses add %.3f pF on a gate at ss, C_H %d x %d um with room for %.3f pF" \
            $variant [expr {[value $values copy_p_zero] * 1e12}] $variant_side $variant_side [expr {$variant_room * 1e12}]]
    }

    # The sized cell and its variants at every corner
    set final [file join $work final]
    set netlist [netlist $final $rows si_memcell $extra]
    set points [dict create]
    foreach corner {tt ss ff} {
        dict set points $corner [points $final points_$corner $netlist [dict get $corners $corner] $step]
    }
    set variant_points [dict create]
    dict for {variant entries} $groups {
        set folder [file join $final [short $variant]]
        set cell [variant_cell [netlist $folder $rows $variant $extra] $variant $entries]
        foreach corner {tt ss ff} {
            dict set variant_points $variant $corner [points $folder points_$corner $netlist [dict get $corners $corner] $step {} $cell]
        }
    }

    # Thermal noise at every corner, from the devices' operating points
    use_noise
    set fs [dict get $spec fs]
    set bw [dict get $spec bw]
    set iref [dict get $scale iref]
    say "referral of every cell to the input at a1 = [dict get $scale a1], k2 = [dict get $scale k2]"
    set transfers [::ossizer::noise::transfers $fs $bw -a1 [dict get $scale a1] -k2 [dict get $scale k2]]
    set noise [dict create]
    foreach corner {tt ss ff} {
        set data [::noise_op::run $::ossizer::root [dict get $corners $corner] [file join $final noise_$corner] \
            $fs $bw $netlist [file join $final si_memcell.params]]
        set cell [::ossizer::noise::cell [dict get $data devices] [dict get $data gm] [dict get $data capacitance] \
            [dict get $corners $corner temp]]
        set input [::ossizer::noise::input_power [dict get $cell cell] $transfers $fs $bw]
        dict set noise $corner [dict create rms_half [dict get $cell rms_half] ratio [dict get $cell ratio] \
            dr_th [dict get [::ossizer::noise::eq9 $cell $fs $bw $iref] dr_th] \
            dr_input [::ossizer::noise::modulator_dr $iref [dict get $input power]] \
            bench_dr_th [dict get [::ossizer::noise::eq9 [dict get $data bench] $fs $bw $iref] dr_th]]

        # Each variant: the plain cell's devices on its own C_H and copy gates
        set op [::noise_op::read_op [slurp [dict get $data log]]]
        set variances [dict create]
        foreach name $::ossizer::loop::cells {
            dict set variances $name [dict get $cell cell]
        }
        dict for {variant entries} $groups {
            set sizes [dict create hold [dict get $rows [short $variant]_hold]]
            set c_h [::noise_op::hold_capacitance $::env(PDK_ROOT) [dict get $corners $corner cap] $sizes]
            set copies_c [value [dict get $variant_points $variant $corner] copy_p_zero]
            set devices [::noise_op::devices $op [expr {$c_h + $copies_c}]]
            set figures [::ossizer::noise::cell [dict get $devices devices] [dict get $devices gm] \
                [dict get $devices capacitance] [dict get $corners $corner temp]]
            dict set variances [carrier $entries] [dict get $figures cell]
            dict set noise $corner variants $variant [dict create rms_half [dict get $figures rms_half] \
                ratio [dict get $figures ratio] dr_th [dict get [::ossizer::noise::eq9 $figures $fs $bw $iref] dr_th] \
                cell [carrier $entries]]
        }
        set input [::ossizer::noise::input_power $variances $transfers $fs $bw]
        dict set noise $corner dr_input_variants [::ossizer::noise::modulator_dr $iref [dict get $input power]]
    }

    # Predictions at tt and ss, and of the two faults
    set tt [dict get $points tt]
    set predicted [dict create \
        eps_s [settling $tt $window [dict get $rules edge]] \
        eps_g [transfer $tt] \
        eps_q [lindex [terminal_injection $tt] 0] \
        eps_s_ss [settling [dict get $points ss] $window [dict get $rules edge]]]
    if {$wiring ne {}} {
        set wired [with_wiring $tt $wiring]
        dict set predicted extracted [dict create eps_s [settling $wired $window [dict get $rules edge]] \
            eps_g [transfer $wired] eps_q [lindex [terminal_injection $wired] 0]]
    }
    # Every error at every corner against its target, and with the wiring where it was read
    set corners_predicted [dict create]
    foreach corner {tt ss ff} {
        set values [dict get $points $corner]
        set netlists [list schematic $values]
        if {$wiring ne {}} {
            lappend netlists extracted [with_wiring $values $wiring]
        }
        foreach {kind data} $netlists {
            dict set corners_predicted $kind $corner [dict create eps_s [settling $data $window [dict get $rules edge]] \
                eps_g [transfer $data] eps_q [lindex [terminal_injection $data] 0]]
        }
    }
    set halved $rows
    dict set halved memory w [expr {[dict get $rows memory w] / 2.0}]
    set folder [file join $work memw_halved]
    set faulted [points $folder points_ss [netlist $folder $halved] [dict get $corners ss] $step]
    dict set predicted memw_halved [settling $faulted $window [dict get $rules edge]]
    set folder [file join $work regfb_open]
    set open [variant $netlist $folder {^(XREGP\s+regp\s+)drainp(\s)} {\1VSS\2}]
    dict set predicted regfb_open [transfer [points $folder points_tt $open [dict get $corners tt] $step]]

    # Variants' settling at every corner, with their copy gates
    set variant_predicted [dict create]
    dict for {variant by_corner} $variant_points {
        foreach corner {tt ss ff} {
            dict set variant_predicted $variant $corner [settling [dict get $by_corner $corner] $window [dict get $rules edge]]
        }
    }

    # Supply current at every corner, with the cells, copies and dumps at the bias of si_bias
    set load [price_load $rows $copies $sourced $dump]
    set prices [dict create]
    set cells [dict create]
    foreach corner {tt ss ff} {
        dict set cells $corner [price_point $final $netlist [dict get $corners $corner] [dict get $bias $corner]]
        dict set prices $corner [price [dict get $cells $corner] [dict get $bias $corner] $load]
    }
    set worst [worst_supply $prices]

    # Keep the refusal for the caller, because the sizes are written either way
    if {[catch {check_supply $worst [dict get $spec supply] $out} refusal]} {
        say $refusal
    } else {
        set refusal {}
    }
    set report [dict create rows $rows predicted $predicted corners_predicted $corners_predicted wiring $wiring noise $noise prices $prices worst $worst targets $targets \
        window $window side $side room $room switch $switch pole $pole fingers $fingers sinks $sinks sources $sources \
        points $points cells $cells bias $bias scale $scale spec $spec copies $copies sourced $sourced \
        variant_holds $variant_holds variant_predicted $variant_predicted refusal $refusal]

    # Write the parameter file whole
    set header [list "# si_memcell sizes" \
        "# Generated by bin/ossizer size memcell from [file tail $spec_path], [file tail $scale_path], [file tail $fixed_path] and [file tail $copies_path]; do not edit." \
        "# The rules are given in doc/sizing.md. Widths and lengths in um, w is the" \
        "# width of one finger, so a device is w * nf wide, and m is the count of parallel devices."]
    set partial $out.partial
    spit $partial [params_text $rows $header $extra]
    file rename -force $partial $out
    return $report
}

# Short name of a variant, as in its hold row
proc ::ossizer::size::short {variant} {
    string range $variant [string length si_memcell_] end
}

# Cell of the loop that a variant stands for, from the weights of its copies
proc ::ossizer::size::carrier {entries} {
    variable weights
    set cells [lsort -unique [lmap entry $entries {dict get $weights [dict get $entry weight] cell}]]
    if {[llength $cells] != 1} {
        error "the copies of [dict get [lindex $entries 0] variant] are carried by [join $cells { and }], not by one cell"
    }
    return [lindex $cells 0]
}

# Sink units of each resonator's dump from the resonator's parameter file
proc ::ossizer::size::read_dump {path} {
    if {[catch {::memcell::parse [slurp $path] $path} rows]} {
        error $rows
    }
    if {![dict exists $rows dumpsink]} {
        error "$path holds no row for dumpsink"
    }
    dict get $rows dumpsink m
}

# What the price needs of the rows: copies, bias diodes, sense share and dump
proc ::ossizer::size::price_load {rows copies sourced dump} {
    variable copy_rules
    set scale_of {row {expr {[dict get $row w] * [dict get $row nf] * [dict get $row m] / [dict get $row l]}}}
    set load [dict create copies {} dump $dump resonators [dict get $copy_rules resonators] \
        diode_p [expr {[apply $scale_of [dict get $rows biasp]] / [apply $scale_of [dict get $rows source]] * [dict get $rows source m]}] \
        diode_n [expr {[apply $scale_of [dict get $rows biasn]] / [apply $scale_of [dict get $rows sink]] * [dict get $rows sink m]}] \
        sense_share [expr {[apply $scale_of [dict get $rows sense]] / [apply $scale_of [dict get $rows memory]]}]]
    foreach entry $copies {
        set copy [dict get $entry copy]
        set value [expr {[apply $scale_of [dict get $rows ${copy}_copy]] / [apply $scale_of [dict get $rows memory]]}]
        dict lappend load copies [dict create copy $copy value $value units [dict get $sourced $copy] kind [dict get $entry kind]]
    }
    return $load
}

proc ::ossizer::size::range {low high} {
    set values {}
    for {set value $low} {$value <= $high} {incr value} {
        lappend values $value
    }
    return $values
}

# The corners as JSON for the operating-point script
proc ::ossizer::size::corner_json {corners} {
    set items {}
    dict for {name corner} $corners {
        set fields {}
        dict for {key value} $corner {
            if {![regexp {^\w+$} $key] || ![regexp {^[\w.+-]+$} $value]} {
                error "corner $name has a garbled $key"
            }
            lappend fields [format {"%s": %s} $key [expr {[::ossizer::is_number $value] ? $value : "\"$value\""}]]
        }
        lappend items "{[join $fields {, }]}"
    }
    return "{\"corner\": \[[join $items {, }]\]}\n"
}

# Wiring capacitance on the memory gates of an extracted si_memcell
proc ::ossizer::size::wiring {path} {
    set found [dict create]
    foreach side {p n} {
        foreach kind {load fold phi phib} {
            dict set found ${kind}_$side 0.0
        }
    }
    set seen 0
    foreach line [split [slurp $path] \n] {
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second text]} {
            continue
        }
        if {![string is double -strict $text] || $text < 0} {
            error "$path: garbled capacitor line: $line"
        }
        set nodes [list [string tolower $first] [string tolower $second]]
        foreach side {p n} {
            if {"gate$side" ni $nodes} {
                continue
            }
            incr seen
            set other [lindex [lsearch -all -inline -not -exact $nodes gate$side] 0]
            dict set found load_$side [expr {[dict get $found load_$side] + $text}]
            foreach {kind node} [list fold in$side phi phi phib phib] {
                if {$other eq $node} {
                    dict set found ${kind}_$side [expr {[dict get $found ${kind}_$side] + $text}]
                }
            }
        }
    }
    if {$seen == 0} {
        error "$path holds no capacitor on gatep or gaten"
    }
    return $found
}

# Operating point with the wiring added: the gate load, the coupling to the
# cell's own output (as the open switch's C_ds) and to the clocks (as overlaps)
proc ::ossizer::size::with_wiring {values wiring} {
    foreach key [dict keys $values] {
        if {[regexp {^(ch|cds_off|cov_sw|cov_dum)_([pn])_(\w+)$} $key -> quantity side state]} {
            set value [dict get $values $key]
            switch -- $quantity {
                ch {set value [expr {$value + [dict get $wiring load_$side]}]}
                cds_off {set value [expr {abs($value) + [dict get $wiring fold_$side]}]}
                cov_sw {set value [expr {abs($value) + [dict get $wiring phi_$side]}]}
                cov_dum {set value [expr {abs($value) + [dict get $wiring phib_$side] / 2.0}]}
            }
            dict set values $key $value
        }
    }
    return $values
}

# Text of the sizing
proc ::ossizer::size::report {report out} {
    variable rules
    dict with report {}
    set percent {value {format "%+.4f %%" [expr {100.0 * $value}]}}
    set lines [list "si_memcell sized for J = [format %.2f [expr {[dict get $scale j] * 1e6}]] uA, I_ref = [format %.2f [expr {[dict get $scale iref] * 1e6}]] uA, a1 = [dict get $scale a1], k2 = [dict get $scale k2]"]
    lappend lines "targets, half the limits of the specification: [join [lmap {name value} $targets {format "%s %.3f %%" $name [expr {100 * $value}]}] {, }]"
    lappend lines [format "sampling window %.1f ns at fs = %s MHz, less the dead part of the 0.6 ns edge" [expr {$window * 1e9}] [format %g [expr {[dict get $spec fs] / 1e6}]]]
    lappend lines "" "| role | w | l | nf | m | rule |" "|------|---|---|----|---|------|"
    set why [dict create \
        memory "least even finger count that keeps 100 mV in every device at tt, ss and ff ($fingers)" \
        sense "one finger of the memory transistor" \
        switch [format "least on the grid with r_on C within %s tau at ss (%.2f tau)" [dict get $rules switch_pole] $pole] \
        dummy "[dict get $rules dummy_ratio] of the switch" \
        sink "least units that store J at tt ($sinks)" \
        source [format "J_f of %d units keeps %.1f uA in the fold at the largest held current" $sources \
            [expr {($sources * [dict get $rules unit] - [dict get $scale held] * [dict get $scale j]) * 1e6}]] \
        hold [format "largest square within %.3f pF at ss with the capacitors high" [expr {$room * 1e12}]]]
    dict for {role reason} $why {
        set row [dict get $rows $role]
        lappend lines "| $role | [::memcell::number [dict get $row w]] | [::memcell::number [dict get $row l]] | [dict get $row nf] | [dict get $row m] | $reason |"
    }

    lappend lines "" "Output copies, each on both halves:" "" "| copy | kind | weight | source units | row | w | l | nf | m |" \
        "|------|------|--------|--------------|-----|---|---|----|---|"
    foreach entry $copies {
        set copy [dict get $entry copy]
        set first "| $copy | [dict get $entry kind] | [format %.4g [lindex [weight $scale [dict get $entry weight]] 0]] | [dict get $sourced $copy] |"
        foreach role [lsearch -all -inline [copy_order [list $entry]] ${copy}_*] {
            set row [dict get $rows $role]
            lappend lines "$first [string range $role [string length ${copy}_] end] | [::memcell::number [dict get $row w]] | [::memcell::number [dict get $row l]] | [dict get $row nf] | [dict get $row m] |"
            set first "| | | | |"
        }
    }

    lappend lines "" "C_H of the variants, with the copy and sense gates on each memory gate:" "" \
        "| variant | copy and sense gates at ss, zero signal (pF) | room at ss (pF) | C_H (um) | eps_s tt | eps_s ss | eps_s ff | within target |" \
        "|---------|---------------------------------------------|-----------------|----------|----------|----------|----------|---------------|"
    lappend lines [format "| si_memcell | 0 | %.3f | %d x %d | %s | %s | %s | %s |" [expr {$room * 1e12}] $side $side \
        {*}[lmap corner {tt ss ff} {apply $percent [dict get $corners_predicted schematic $corner eps_s]}] \
        [expr {[tcl::mathfunc::max {*}[lmap corner {tt ss ff} {expr {abs([dict get $corners_predicted schematic $corner eps_s])}}]] <= [dict get $targets eps_s] ? "yes" : "no"}]]
    dict for {variant hold} $variant_holds {
        set values [lmap corner {tt ss ff} {dict get $variant_predicted $variant $corner}]
        set largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
        lappend lines [format "| %s | %.3f | %.3f | %d x %d | %s | %s | %s | %s |" $variant [expr {[dict get $hold copies] * 1e12}] \
            [expr {[dict get $hold room] * 1e12}] [dict get $hold side] [dict get $hold side] \
            {*}[lmap value $values {apply $percent $value}] [expr {$largest <= [dict get $targets eps_s] ? "yes" : "no"}]]
    }

    lappend lines "" "Predicted errors, signed:" "" "| figure | schematic | extracted wiring | target |" "|--------|-----------|------------------|--------|"
    foreach {name label key} {eps_s "eps_s at tt" eps_s eps_g "eps_g at tt" eps_g eps_q "eps_q at tt" eps_q} {
        set wired [expr {[dict exists $predicted extracted] ? [apply $percent [dict get $predicted extracted $key]] : "not read"}]
        lappend lines "| $label | [apply $percent [dict get $predicted $name]] | $wired | [format %.3f [expr {100 * [dict get $targets $key]}]] % |"
    }
    lappend lines "| eps_s at ss | [apply $percent [dict get $predicted eps_s_ss]] | | [format %.3f [expr {100 * [dict get $targets eps_s]}]] % |"
    lappend lines "| eps_s at ss, memory W halved (memw_halved) | [apply $percent [dict get $predicted memw_halved]] | | |"
    lappend lines "| eps_g at tt, regulating loop open (regfb_open_eps_g) | [apply $percent [dict get $predicted regfb_open]] | | |"

    lappend lines "" "Predicted errors at every corner, signed, against half the limits:" "" \
        "| netlist | figure | tt | ss | ff | worst | within target |" "|---------|--------|----|----|----|-------|---------------|"
    dict for {kind by_corner} $corners_predicted {
        foreach name {eps_s eps_g eps_q} {
            set line "| $kind | $name |"
            set largest 0.0
            foreach corner {tt ss ff} {
                set value [dict get $by_corner $corner $name]
                append line " [apply $percent $value] |"
                set largest [worse $largest $value]
            }
            append line " [apply $percent $largest] | [expr {abs($largest) <= [dict get $targets $name] ? "yes" : "no"}] |"
            lappend lines $line
        }
    }

    lappend lines "" "Thermal noise, from the devices' operating points:" "" \
        "| corner | one half (nA rms) | over kT/C | dr_th from (9), one cell | DR at the modulator input | dr_th from .noise of the bench |" \
        "|--------|------------------|-----------|--------------------------|---------------------------|-------------------------------|"
    foreach corner {tt ss ff} {
        set figures [dict get $noise $corner]
        lappend lines [format "| %s | %.1f | %.2f | %.2f dB | %.2f dB | %.2f dB |" $corner [expr {[dict get $figures rms_half] * 1e9}] \
            [dict get $figures ratio] [dict get $figures dr_th] [dict get $figures dr_input] [dict get $figures bench_dr_th]]
    }
    lappend lines "" "Thermal noise of the variants, the cell's devices on the variant's C_H and copy gates:" "" \
        "| corner | variant | cell | one half (nA rms) | over kT/C | dr_th from (9), one cell |" \
        "|--------|---------|------|-------------------|-----------|--------------------------|"
    foreach corner {tt ss ff} {
        dict for {variant figures} [dict get $noise $corner variants] {
            lappend lines [format "| %s | %s | %s | %.1f | %.2f | %.2f dB |" $corner $variant [dict get $figures cell] \
                [expr {[dict get $figures rms_half] * 1e9}] [dict get $figures ratio] [dict get $figures dr_th]]
        }
    }
    lappend lines "" "DR at the modulator input with the variants in their cells: [join [lmap corner {tt ss ff} \
        {format "%.2f dB at %s" [dict get $noise $corner dr_input_variants] $corner}] {, }]"

    lappend lines "" "Supply current (uA):" "" "| block | count | tt | ss | ff |" "|-------|-------|----|----|----|"
    set names [lmap row [lindex [dict get $prices tt] 0] {lindex $row 0}]
    foreach name $names index [range 0 [expr {[llength $names] - 1}]] {
        set line "| $name | [lindex [lindex [dict get $prices tt] 0] $index 1] |"
        foreach corner {tt ss ff} {
            append line [format " %.1f |" [expr {[lindex [lindex [dict get $prices $corner] 0] $index 2] * 1e6}]]
        }
        lappend lines $line
    }
    set line "| total | |"
    foreach corner {tt ss ff} {
        append line [format " %.1f |" [expr {[lindex [dict get $prices $corner] 1] * 1e6}]]
    }
    lappend lines $line
    lappend lines "" "Bias of the cells from si_bias, mean of outputs 1 to 8 (uA):" "" \
        "| corner | into IBN | from IBP | si_bias from VDD |" "|--------|----------|----------|------------------|"
    foreach corner {tt ss ff} {
        set point [dict get $bias $corner]
        set line "| $corner |"
        foreach kind {ibn ibp} {
            set sum 0.0
            foreach cell {1 2 3 4 5 6 7 8} {
                set sum [expr {$sum + [dict get $point $kind$cell]}]
            }
            append line [format " %.3f |" [expr {$sum / 8.0 * 1e6}]]
        }
        lappend lines [format "%s %.2f |" $line [expr {[dict get $point supply] * 1e6}]]
    }
    lappend lines "" [format "worst corner %s: %.3f mA against the limit of %.3f mA" [lindex $worst 0] \
        [expr {[lindex $worst 1] * 1e3}] [expr {[dict get $spec supply] * 1e3}]]
    if {$refusal ne {}} {
        lappend lines "REFUSED: $refusal"
    }
    lappend lines "wrote $out"
    join $lines \n
}
