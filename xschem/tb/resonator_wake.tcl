# si_resonator wake from zero bias

package require json

set here [file dirname [file normalize [info script]]]
source [file join $here memcell_figures.tcl]
source [file join $here integrator_figures.tcl]
source [file join $here resonator_figures.tcl]
source [file join $here noise_op.tcl]

# Case closed keeps RST low, so the crossed feedback closes while the bias starts
namespace eval ::resonator_wake {
    variable cases {closed release}
    variable latch_current 0.10
    variable band $::integrator_figures::band
}

proc fail {message} {
    puts stderr "resonator_wake: $message"
    exit 1
}

proc slurp {path what} {
    if {[catch {open $path} channel]} {
        fail "no $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace NAME=VALUE on the bench's .param lines
proc ::resonator_wake::set_parameter {body name value} {
    set pattern "(?n)^(\\.param .*\\m$name=)\\S+"
    if {![regexp $pattern $body]} {
        error "no parameter $name in the testbench"
    }
    regsub $pattern $body "\\1$value" body
    return $body
}

# Corner and clock of the specification
proc ::resonator_wake::specification {path corner_name} {
    set spec [json::json2dict [slurp $path specification]]
    set corner {}
    foreach entry [dict get $spec corner] {
        if {[dict get $entry name] eq $corner_name} {
            set corner $entry
        }
    }
    if {$corner eq {}} {
        error "corner $corner_name is not in $path"
    }
    set fs {}
    foreach row [dict get $spec spec] {
        if {[dict exists $row at fs]} {
            set fs [dict get $row at fs]
            break
        }
    }
    if {$fs eq {}} {
        error "no row of $path gives fs"
    }
    list $corner $fs
}

# Write, run and read one case
proc ::resonator_wake::run {corner_name case folder netlist bench step ramp} {
    variable cases
    if {$case ni $cases} {
        fail "no case $case: must be one of $cases"
    }
    if {[catch {specification build/spec.json $corner_name} found]} {
        fail $found
    }
    lassign $found corner fs
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]

    # Find the memory transistors and the bench
    set cells [slurp $netlist netlist]
    if {[catch {::resonator_figures::memory_vectors $cells xres} memory]} {
        fail "$netlist: $memory"
    }
    set body [::memcell_figures::bench_lines [slurp $bench "bench netlist"]]
    if {[catch {
        set body [set_parameter $body rst_level [expr {$case eq "release" ? 1 : 0}]]
        if {$ramp ne {}} {
            set body [set_parameter $body ramp $ramp]
        }
        set cycles [expr {round([::memcell_figures::bench_parameter $body cycles])}]
        set gap [::memcell_figures::bench_parameter $body gap]
        set tbias [::memcell_figures::bench_parameter $body tbias]
        set rst_cycles [expr {round([::memcell_figures::bench_parameter $body rst_cycles])}]
    } error]} {
        fail "$bench: $error"
    }
    if {![regexp -line {^\.tran } $body]} {
        fail "$bench holds no .tran line"
    }
    if {$cycles < 48} {
        fail "the bench runs $cycles cycles, fewer than the 48 that settling needs"
    }
    if {$step ne {}} {
        regsub -line {^\.tran \S+ (\S+) 0 \S+} $body ".tran $step \\1 0 $step" body
    }

    # Sample every quantity at the end of phi2 of every cycle
    set probes [dict create]
    foreach cell $::resonator_figures::cells {
        dict set probes cmfb_$cell v(xres.x$cell.cmfb)
        dict set probes memp_$cell [dict get $memory $cell p]
        dict set probes memn_$cell [dict get $memory $cell n]
    }
    set models [::noise_op::models_of $corner]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set lines [list "* si_resonator wake, $case, $corner_name" {*}$models ".temp $temp"]
    lappend lines ".param vdd=$vdd fs=$fs" ".include \"[file normalize $netlist]\"" $body
    lappend lines ".save i(vddr) v(rst) [join [dict values $probes]]"
    lappend lines [::resonator_figures::sample_lines $probes $fs $gap 0 $cycles] ".end"
    spit $deck "[join $lines \n]\n"

    # Run on one thread, in the kit's compatibility mode
    spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set ::env(OMP_NUM_THREADS) 1
    puts stderr "resonator_wake: running $case at $corner_name, $cycles cycles"
    set log [file join $folder run.log]
    set start [clock seconds]
    if {[catch {::resonator_figures::run_deck $deck $log $temp} text]} {
        fail $text
    }

    # Keep the samples and the settings that the report needs
    set names res_idd
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach name [dict keys $probes] {
            lappend names ${name}_$cycle
        }
    }
    if {[catch {::memcell_figures::measures $text $names} measured]} {
        fail "$log: $measured"
    }
    if {[catch {::resonator_figures::quantities $measured $cycles} series]} {
        fail "$log: $series"
    }
    spit [file join $folder samples.txt] [::resonator_figures::samples_text $series $cycles]
    set settings [list fs $fs gap $gap tbias $tbias rst_cycles $rst_cycles cycles $cycles \
        step [expr {$step eq {} ? "bench" : $step}] ramp [expr {$ramp eq {} ? "bench" : $ramp}] seconds [expr {[clock seconds] - $start}] \
        idd_ua [format %.2f [expr {-1e6 * [dict get $measured res_idd]}]]]
    spit [file join $folder settings.txt] "$settings\n"
    puts stderr "resonator_wake: $case at $corner_name took [dict get $settings seconds] s"
}

# Text of a run file; a missing one is an error
proc ::resonator_wake::text_of {path what} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "no $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Samples of one run folder as a dict of series
proc ::resonator_wake::samples {folder} {
    set text [string trim [text_of [file join $folder samples.txt] samples]]
    set lines [split $text \n]
    set names [lrange [lindex $lines 0] 1 end]
    if {[lindex $lines 0 0] ne "cycle" || [llength $names] == 0} {
        error "[file join $folder samples.txt] has no heading"
    }
    set series [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names] + 1} {
            error "[file join $folder samples.txt]: garbled line '$line'"
        }
        foreach name $names value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "[file join $folder samples.txt]: not a number '$value'"
            }
            dict lappend series $name $value
        }
    }
    return $series
}

proc ::resonator_wake::settings {folder} {
    set settings [string trim [text_of [file join $folder settings.txt] settings]]
    foreach key {fs gap tbias rst_cycles cycles idd_ua} {
        if {![dict exists $settings $key]} {
            error "[file join $folder settings.txt] holds no $key"
        }
    }
    return $settings
}

# Figures of the release case: CMFB settling from the bias step and after the feedback closes
proc ::resonator_wake::release_figures {series settings} {
    variable band
    set fs [dict get $settings fs]
    set gap [dict get $settings gap]
    set close_cycle [dict get $settings rst_cycles]
    set settles [dict create]
    set open_settles [dict create]
    set figures [dict create]
    foreach cell $::resonator_figures::cells {
        set samples [dict get $series cmfb_$cell]
        set cycle [::integrator_figures::settle_cycle $samples]
        dict set settles cmfb_$cell $cycle
        dict set figures ${cell}_settle_cycle $cycle

        # Samples after the feedback first closed that lie outside the band
        set final [::integrator_figures::final_value $samples]
        set outside 0
        for {set k $close_cycle} {$k < [llength $samples]} {incr k} {
            if {abs([lindex $samples $k] - $final) > $band * abs($final)} {
                incr outside
            }
        }
        dict set figures ${cell}_outside_after_close $outside
        set at_close [lindex $samples [expr {$close_cycle - 1}]]
        dict set figures ${cell}_close_step_pct [expr {100.0 * ($final - $at_close) / $final}]

        # Settling with the feedback open, against the last sample before it closes
        set last_open 0
        for {set k 0} {$k < $close_cycle} {incr k} {
            if {abs([lindex $samples $k] - $at_close) > $band * abs($at_close)} {
                set last_open $k
            }
        }
        dict set open_settles cmfb_$cell $last_open
        dict set figures ${cell}_open_settle_cycle $last_open
    }
    lassign [::integrator_figures::latest $open_settles] quantity cycle
    dict set figures cmfb_open_settle_ns [expr {1e9 * ([::integrator_figures::sample_time $fs $gap $cycle] - [dict get $settings tbias])}]
    lassign [::integrator_figures::latest $settles] quantity cycle
    set tbias [dict get $settings tbias]
    set close [expr {$close_cycle / double($fs)}]
    set last [::integrator_figures::sample_time $fs $gap $cycle]
    dict set figures latest $quantity
    dict set figures cmfb_settle_ns [expr {1e9 * ($last - $tbias)}]
    dict set figures cmfb_after_close_ns [expr {$last > $close ? 1e9 * ($last - $close) : 0.0}]
    dict set figures close_ns [expr {1e9 * ($close - $tbias)}]
    return $figures
}

# Per cell, the held common mode and CMFB output at the end of the closed case against the release case
#   A cell is latched when its held common-mode current ends more than 10 % from the
#   release case's, or its CMFB output ends outside the 0.5 % band of the release case's.
proc ::resonator_wake::latch_figures {closed release} {
    variable latch_current
    variable band
    set figures [dict create]
    foreach cell $::resonator_figures::cells {
        set current [::integrator_figures::final_value [dict get $closed memory_$cell]]
        set reference [::integrator_figures::final_value [dict get $release memory_$cell]]
        set cmfb [::integrator_figures::final_value [dict get $closed cmfb_$cell]]
        set cmfb_reference [::integrator_figures::final_value [dict get $release cmfb_$cell]]
        if {$reference == 0 || $cmfb_reference == 0} {
            error "the release case ends at zero in $cell, so no band can be drawn"
        }
        set current_move [expr {($current - $reference) / $reference}]
        set cmfb_move [expr {($cmfb - $cmfb_reference) / $cmfb_reference}]
        set latched [expr {abs($current_move) > $latch_current || abs($cmfb_move) > $band}]
        dict set figures $cell [dict create current_ua [expr {1e6 * $current}] reference_ua [expr {1e6 * $reference}] \
            current_move_pct [expr {100 * $current_move}] cmfb_v $cmfb cmfb_reference_v $cmfb_reference \
            cmfb_move_pct [expr {100 * $cmfb_move}] latched $latched \
            settle_cycle [::integrator_figures::settle_cycle [dict get $closed cmfb_$cell]]]
    }
    return $figures
}

# Tables of every corner given, and the verdict
proc ::resonator_wake::report {outdir corners} {
    set latched_cells 0
    set release_rows {}
    set latch_rows {}
    foreach corner $corners {
        if {[catch {
            set closed [samples [file join $outdir $corner closed]]
            set release [samples [file join $outdir $corner release]]
            set closed_settings [settings [file join $outdir $corner closed]]
            set release_settings [settings [file join $outdir $corner release]]
            set wake [release_figures $release $release_settings]
            set latch [latch_figures $closed $release]
        } error]} {
            fail "$corner: $error"
        }
        puts "$corner: release: cmfb_settle_ns = [format %.1f [dict get $wake cmfb_settle_ns]]\
            ([dict get $wake latest]), feedback closed at [format %.1f [dict get $wake close_ns]] ns after the bias step,\
            cmfb_after_close_ns = [format %.1f [dict get $wake cmfb_after_close_ns]],\
            cmfb_open_settle_ns = [format %.1f [dict get $wake cmfb_open_settle_ns]]"
        set row [list $corner [format %.1f [dict get $wake cmfb_settle_ns]] [format %.1f [dict get $wake cmfb_open_settle_ns]] \
            [format %.1f [dict get $wake cmfb_after_close_ns]]]
        foreach cell $::resonator_figures::cells {
            set step [dict get $wake ${cell}_close_step_pct]
            puts [format "%s: release: %-3s CMFB settled at cycle %d (%d with the feedback open), closing moved it by %+.3f %%%s" \
                $corner $cell [dict get $wake ${cell}_settle_cycle] [dict get $wake ${cell}_open_settle_cycle] $step \
                [expr {abs($step) > 100 * $::resonator_wake::band ? ", out of its band" : ""}]]
            lappend row "[dict get $wake ${cell}_settle_cycle] / [dict get $wake ${cell}_open_settle_cycle] / [format %+.2f $step]"
        }
        lappend row [dict get $release_settings idd_ua]
        lappend release_rows $row

        dict for {cell values} $latch {
            set word [expr {[dict get $values latched] ? "LATCHED" : "not latched"}]
            puts [format "%s: closed: %-3s held cm %8.3f uA (release %8.3f uA, %+7.2f %%), cmfb %.5f V (release %.5f V, %+.3f %%), %s" \
                $corner $cell [dict get $values current_ua] [dict get $values reference_ua] [dict get $values current_move_pct] \
                [dict get $values cmfb_v] [dict get $values cmfb_reference_v] [dict get $values cmfb_move_pct] $word]
            if {[dict get $values latched]} {
                incr latched_cells
            }
            lappend latch_rows [list $corner $cell [format %.3f [dict get $values current_ua]] \
                [format %.3f [dict get $values reference_ua]] [format %+.2f [dict get $values current_move_pct]] \
                [format %.4f [dict get $values cmfb_v]] [format %+.3f [dict get $values cmfb_move_pct]] \
                [dict get $values settle_cycle] [expr {[dict get $values latched] ? "yes" : "no"}]]
        }
    }

    # Tables for the design notes
    puts ""
    puts "| Corner | cmfb_settle_ns | feedback open (ns) | after closing (ns) | A1a | A1b | B1a | B1b | I_DD (uA) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach row $release_rows {
        puts "| [join $row { | }] |"
    }
    puts ""
    puts "| Corner | Cell | Held common mode (uA) | Release case (uA) | Move (%) | CMFB (V) | CMFB move (%) | CMFB settled (cycle) | Latched |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach row $latch_rows {
        puts "| [join $row { | }] |"
    }
    puts ""
    puts "latched_cells = $latched_cells"
    return $latched_cells
}

# Command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    switch -- $command {
        run {
            if {[llength $argv] < 4 || [llength $argv] % 2 != 0} {
                fail "usage: tclsh xschem/tb/resonator_wake.tcl run CORNER CASE OUTDIR ?--netlist PATH? ?--bench PATH? ?--step T? ?--ramp T?"
            }
            lassign $argv -> corner case outdir
            set options [dict create --netlist build/xschem/si_resonator.spice \
                --bench build/xschem/tb/resonator_wake.spice --step {} --ramp {}]
            foreach {key value} [lrange $argv 4 end] {
                if {![dict exists $options $key]} {
                    fail "unknown option $key"
                }
                dict set options $key $value
            }
            foreach key {--netlist --bench} {
                if {![file isfile [dict get $options $key]]} {
                    fail "no file [dict get $options $key]; run make netlist"
                }
            }
            foreach key {--step --ramp} {
                set value [dict get $options $key]
                if {$value ne {} && [catch {::memcell_figures::spice_number $value}]} {
                    fail "$key: not a time: $value"
                }
            }
            ::resonator_wake::run $corner $case [file join $outdir $corner $case] [dict get $options --netlist] \
                [dict get $options --bench] [dict get $options --step] [dict get $options --ramp]
        }
        report {
            if {[llength $argv] < 3} {
                fail "usage: tclsh xschem/tb/resonator_wake.tcl report OUTDIR CORNER..."
            }
            if {[::resonator_wake::report [lindex $argv 1] [lrange $argv 2 end]] > 0} {
                fail "a cell latched"
            }
        }
        default {
            fail "usage: tclsh xschem/tb/resonator_wake.tcl run|report ..."
        }
    }
}
