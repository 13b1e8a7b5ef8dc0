# Time-step study of a testbench
#
#   tclsh doc/step_study.tcl run BENCH CORNER OUT NAME TSTEP TMAX RELTOL [SAMPLES]
#   tclsh doc/step_study.tcl run BENCH CORNER OUT NAME - - - [SAMPLES]     (netlists as built)
#   tclsh doc/step_study.tcl table BENCH OUT REFERENCE [NAME ...] [--figures GLOB,GLOB]

set root [file normalize [file join [file dirname [info script]] ..]]
set config signoff/si_bpdsm.toml

proc fail {message} {
    puts stderr "step_study: $message"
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

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum])?$} $text -> mantissa suffix]} {
        fail "not a positive SPICE number: $text"
    }
    set value [expr {$mantissa * ($suffix eq {} ? 1.0 : [dict get $scales [string tolower $suffix]])}]
    if {$value <= 0} {
        fail "not a positive SPICE number: $text"
    }
    return $value
}

# Rewrite the step and reltol of a testbench netlist
proc restep {text tstep tmax reltol} {
    set lines {}
    set trans 0
    set options 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.tran\s+\S+\s+(\S+)} $line -> stop]} {
            set line ".tran $tstep $stop 0 $tmax"
            incr trans
        } elseif {[regexp -nocase {^\.options\s} $line]} {
            if {![regsub -nocase {\mreltol=\S+} $line "reltol=$reltol" line]} {
                append line " reltol=$reltol"
            }
            incr options
        }
        lappend lines $line
    }
    if {$trans != 1} {
        error "$trans .tran lines"
    }
    if {$options > 1} {
        error "$options .options lines"
    }
    if {$options == 0} {
        lappend lines ".options reltol=$reltol"
    }
    join $lines \n
}

# Every printed figure of every run folder of a signoff sim
#   A mismatch sample's figures are named NAME@SEED.
proc figures {folder} {
    set found [dict create]
    set logs [glob -nocomplain -directory $folder */command.log]
    if {[llength $logs] == 0} {
        fail "$folder holds no command log"
    }
    set runs {}
    foreach log $logs {
        set run [file dirname $log]
        set seed {}
        regexp {_sample_(\d+)$} [file tail $run] -> seed
        lappend runs [list [expr {$seed eq {} ? 0 : $seed}] $run]
    }
    set plain [llength [lsearch -all -index 0 $runs 0]]
    if {$plain > 1} {
        fail "$folder holds $plain runs without a sample, not one"
    }

    # Time points and seconds of each ngspice run
    set points 0
    set seconds 0.0
    foreach pair [lsort -integer -index 0 $runs] {
        lassign $pair seed run
        set suffix [expr {$seed == 0 ? {} : "@$seed"}]
        set count 0
        foreach line [split [slurp [file join $run command.log]] \n] {
            if {[regexp {^([A-Za-z_]\w*) = (\S+)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    fail "$name is not a number in $run: $value"
                }
                dict set found $name$suffix $value
                incr count
            }
        }
        if {$count == 0} {
            fail "no figure in $run/command.log"
        }
        set logs [glob -nocomplain -directory $run */run.log]
        if {[llength $logs] == 0} {
            fail "no ngspice log under $run"
        }
        foreach log $logs {
            set text [slurp $log]
            if {![regexp {No\. of Data Rows : (\d+)} $text -> rows] || ![regexp {Total elapsed time \(seconds\) = (\S+)} $text -> elapsed]} {
                fail "$log gives no data rows or elapsed time"
            }
            incr points $rows
            set seconds [expr {$seconds + $elapsed}]
        }
    }
    list $found $points $seconds
}

# Limits of the bench's figures, from the configuration and the locked rows
proc limits {bench} {
    set script {import sys, tomllib
for path in sys.argv[1:]:
    for row in tomllib.load(open(path, "rb")).get("spec", []):
        print(row["figure"], row.get("max", "-"), row.get("min", "-"))}
    if {[catch {exec python3 -c $script $::config signoff/si_bpdsm.limits.toml} text]} {
        fail "cannot read the rows: $text"
    }
    set limits [dict create]
    foreach line [split $text \n] {
        lassign $line figure max min
        if {[string match "$bench.*" $figure]} {
            set bounds {}
            foreach value [list $max $min] {
                lappend bounds [expr {$value eq "-" ? {} : $value}]
            }
            dict set limits [string range $figure [string length $bench]+1 end] $bounds
        }
    }
    return $limits
}

# Move allowed to a figure: a tenth of its margin and 3 % of itself
proc allowed {name reference limits} {
    set base [regsub {_signed$} [regsub {@\d+$} $name {}] {}]
    set bound [expr {0.03 * abs($reference)}]
    set why "3 %"
    if {[dict exists $limits $base]} {
        lassign [dict get $limits $base] max min
        set margin {}
        if {$max ne {}} {
            set margin [expr {$max - abs($reference)}]
        }
        if {$min ne {}} {
            set margin [expr {abs($reference) - $min}]
        }

        # A figure already past its limit has no margin to keep, so 3 % alone holds it
        if {$margin ne {} && $margin <= 0} {
            set why "3 %, past its limit"
        } elseif {$margin ne {} && 0.1 * $margin < $bound} {
            set bound [expr {0.1 * $margin}]
            set why "a tenth of the margin"
        }
    }
    list $bound $why
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
cd $root
set command [lindex $argv 0]
if {$command eq "run" && [llength $argv] in {8 9}} {
    lassign [lrange $argv 1 end] bench corner out name tstep tmax reltol samples
    set kept [expr {"$tstep $tmax $reltol" eq "- - -"}]
    if {!$kept} {
        foreach value [list $tstep $tmax $reltol] {
            spice_number $value
        }
    }
    if {$samples eq {}} {
        set samples 0
    } elseif {![string is integer -strict $samples] || $samples < 0} {
        fail "not a count of samples: $samples"
    }

    # Testbench netlists with the new step
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir [file join $folder tb]
    foreach netlist [glob -nocomplain build/xschem/tb/*.spice] {
        set text [slurp $netlist]
        if {!$kept && [regexp -line -nocase {^\.tran\s} $text]} {
            if {[catch {restep $text $tstep $tmax $reltol} text]} {
                fail "$netlist: $text"
            }
        }
        spit [file join $folder tb [file tail $netlist]] $text
    }

    # One corner through signoff, with the rows' first mismatch samples when asked
    set asked [expr {$kept ? "testbenches as built" : "tstep $tstep, tmax $tmax, reltol $reltol"}]
    puts stderr "step_study: $bench at $corner, $asked, samples $samples"
    set ::env(SI_TESTBENCHES) [file join $folder tb]
    if {[catch {exec signoff sim $config $bench --corner $corner --samples $samples --out [file join $folder sim] > [file join $folder sim.log] 2>@1}]} {
        fail "signoff sim failed, see [file join $folder sim.log]"
    }
    spit [file join $folder setting.txt] "$tstep $tmax $reltol\n"
    lassign [figures [file join $folder sim spec $bench]] found points seconds
    dict for {figure value} $found {
        puts "$figure = $value"
    }
    puts [format "points = %d\nseconds = %.1f" $points $seconds]
} elseif {$command eq "table" && [llength $argv] >= 4} {
    lassign [lrange $argv 1 end] bench out reference
    set names [lrange $argv 3 end]
    set patterns *
    if {[lindex $names end-1] eq "--figures"} {
        set patterns [split [lindex $names end] ,]
        set names [lrange $names 0 end-2]
    }
    if {$reference in [lrange $names 1 end]} {
        fail "the reference $reference is given twice"
    }
    set limits [limits $bench]
    foreach name $names {
        lassign [figures [file join $out $name sim spec $bench]] found($name) points($name) seconds($name)
        set setting($name) [string trim [slurp [file join $out $name setting.txt]]]
    }

    # Figures asked for
    set shown {}
    foreach figure [dict keys $found($reference)] {
        foreach pattern $patterns {
            if {[string match $pattern $figure]} {
                lappend shown $figure
                break
            }
        }
    }
    if {[llength $shown] == 0} {
        fail "no figure matches [join $patterns ,]"
    }

    # One column a setting, the reference first
    set header "| Figure | Bound |"
    set rule "|---|---:|"
    foreach name $names {
        lassign $setting($name) tstep tmax reltol
        append header [expr {$tstep eq "-" ? " $name as built |" : " $tstep/$tmax, $reltol |"}]
        append rule "---:|"
    }
    puts "Step study of the bench $bench (columns: tstep/tmax, reltol)\n"
    puts $header
    puts $rule
    set kept [dict create]
    dict for {figure value} $found($reference) {
        if {$figure ni $shown} {
            continue
        }
        lassign [allowed $figure $value $limits] bound why
        set row "| $figure | [format %.3g $bound] ($why) |"
        foreach name $names {
            if {![dict exists $found($name) $figure]} {
                fail "$name prints no $figure"
            }
            set moved [expr {abs([dict get $found($name) $figure] - $value)}]
            set mark [expr {$moved < $bound || $moved == 0 || $name eq $reference ? {} : { (too far)}}]
            if {$mark ne {}} {
                dict set kept $name 0
            }
            append row " [dict get $found($name) $figure]$mark |"
        }
        puts $row
    }
    foreach {label array} {"time points" points "seconds" seconds} {
        set row "| $label | |"
        foreach name $names {
            append row " [expr {$array eq "seconds" ? [format %.1f $seconds($name)] : $points($name)}] |"
        }
        puts $row
    }
    set row "| within every bound | |"
    foreach name $names {
        append row " [expr {[dict exists $kept $name] ? {no} : {yes}}] |"
    }
    puts $row
} else {
    fail "usage: step_study.tcl run BENCH CORNER OUT NAME TSTEP TMAX RELTOL \[SAMPLES\], or table BENCH OUT REFERENCE \[NAME ...\] \[--figures GLOB,GLOB\]"
}
