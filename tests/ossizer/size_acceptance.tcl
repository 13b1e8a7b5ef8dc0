# Use case 2 acceptance: ossizer size memcell against the memory-cell testbenches

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set folder [file join build tests size]
set tolerance 0.3
set passed 0
set failed 0
set misses 0

proc say {message} {
    puts $message
    flush stdout
}

proc give_up {message} {
    say "FAIL $message"
    say "$::passed passed, [expr {$::failed + 1}] failed"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        give_up "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Run the memory-cell testbenches at tt and read their signed figures (%)
proc measure {name args} {
    set out [file join $::folder $name]
    say "running signoff sim memcell at tt on the $name netlist"
    if {[catch {exec signoff sim signoff/si_bpdsm.toml memcell --corner tt --samples 0 {*}$args --out $out \
            > [file join $::folder $name.log] 2>@1}]} {
        give_up "signoff sim on the $name netlist failed, see [file join $::folder $name.log]"
    }
    set logs [glob -nocomplain [file join $out spec memcell tt_* command.log]]
    if {[llength $logs] != 1} {
        give_up "no command.log of the $name run in $out"
    }
    set text [slurp [lindex $logs 0]]
    set figures {}
    foreach figure {eps_s eps_g eps_q} {
        if {![regexp -line "^${figure}_signed = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            give_up "the $name run printed no number for ${figure}_signed"
        }
        dict set figures $figure $value
    }
    return $figures
}

# Read a predicted figure (%) from a row of the sizing's table
proc predicted {report label column} {
    foreach line [split $report \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            set text [lindex $cells $column]
            if {![regexp {^([-+]?[0-9.]+(e[-+]?[0-9]+)?) %$} $text -> value]} {
                give_up "the sizing printed '$text' for $label"
            }
            return $value
        }
    }
    give_up "the sizing printed no row '$label'"
}

file delete -force $folder
file mkdir $folder
set measured [dict create schematic [measure schematic --schematic] extracted [measure extracted]]
set netlist [file join $folder extracted netlists si_memcell.spice]
if {![file exists $netlist]} {
    give_up "the extracted run left no netlist $netlist"
}

# Size the cell again, with the wiring of the extraction
say "running bin/ossizer size memcell"
set params [file join $folder si_memcell.params]
set pending [slurp signoff/pending]
set refused [catch {exec tclsh bin/ossizer size memcell --work [file join $folder work] --out $params \
        --extracted $netlist 2> [file join $folder size.err]} report]
set last [lindex [split [string trim [slurp [file join $folder size.err]]] \n] end]

# Judge the supply: a sizing over the limit still writes its sizes and report
set row ossizer:miss:size_supply
set listed [regexp -line "^$row\\s" $pending]
if {$refused && [regexp {^ossizer: (the sizing draws .* over the limit of .*)$} $last -> refusal]} {
    set report [regsub {\n?child process exited abnormally$} $report {}]
    if {$listed} {
        say "miss supply: $refusal, listed as $row"
        incr misses
    } else {
        say "FAIL supply: $refusal"
        incr failed
    }
} elseif {$refused} {
    give_up "ossizer size memcell failed: $last"
} elseif {$listed} {
    say "FAIL supply: within the limit, so the row $row must leave signoff/pending"
    incr failed
} else {
    say "check supply: within the limit at every corner"
    incr passed
}
set channel [open [file join $folder report.md] w]
puts $channel $report
close $channel

# Compare the fresh parameter file with the committed one
if {[slurp $params] eq [slurp xschem/si_memcell.params]} {
    say "check params: xschem/si_memcell.params equals a fresh run"
    incr passed
} else {
    say "FAIL params: xschem/si_memcell.params differs from a fresh run ($params)"
    incr failed
}

# Compare each figure with its prediction, within 30 %
foreach {netlist column} {schematic 1 extracted 2} {
    foreach figure {eps_s eps_g eps_q} {
        set guess [predicted $report "$figure at tt" $column]
        set value [dict get $measured $netlist $figure]
        set row ossizer:miss:size_${figure}_$netlist
        set within [expr {$guess != 0 && abs($value - $guess) <= $tolerance * abs($guess)}]
        set listed [regexp -line "^$row\\s" $pending]
        set line [format "%s at tt, %s: measured %+.4f %%, predicted %+.4f %%, ratio %.2f" $figure $netlist \
            $value $guess [expr {$guess == 0 ? 0 : $value / $guess}]]
        if {$within && $listed} {
            say "FAIL $line, within 30 %, so the row $row must leave signoff/pending"
            incr failed
        } elseif {$within} {
            say "check $line, within 30 %"
            incr passed
        } elseif {$listed} {
            say "miss $line, outside 30 %, listed as $row"
            incr misses
        } else {
            say "FAIL $line, outside 30 %"
            incr failed
        }
    }
}
# Hold every predicted error at every corner to its target, half the limit
foreach line [split $report \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[llength $cells] != 7 || [lindex $cells 0] ni {schematic extracted} || [lindex $cells 6] ni {yes no}} {
        continue
    }
    lassign $cells netlist figure - - - largest within
    set row ossizer:miss:size_target_${figure}_$netlist
    set listed [regexp -line "^$row\\s" $pending]
    set text "$figure on the $netlist netlist, worst corner predicted $largest"
    if {$within eq "yes" && $listed} {
        say "FAIL $text, within its target, so the row $row must leave signoff/pending"
        incr failed
    } elseif {$within eq "yes"} {
        say "check $text, within its target"
        incr passed
    } elseif {$listed} {
        say "miss $text, over its target, listed as $row"
        incr misses
    } else {
        say "FAIL $text, over its target"
        incr failed
    }
    incr targets
}
if {![info exists targets] || $targets != 6} {
    give_up "the sizing printed [expr {[info exists targets] ? $targets : 0}] rows of errors against their targets, not 6"
}
say "$passed passed, $failed failed, $misses listed misses"
exit [expr {$failed > 0}]
