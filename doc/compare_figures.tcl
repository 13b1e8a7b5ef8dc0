# Signoff figures before and after a change
#
#   tclsh doc/compare_figures.tcl BEFORE AFTER
#
# BEFORE and AFTER are the spec/values.csv files of two signoff runs. Each
# value moves by less than the bound of the step study, or the script exits 1.

source [file join [file dirname [info script]] step_study.tcl]

proc fail {message} {
    puts stderr "compare_figures: $message"
    exit 1
}

# Rows by name with their max and min, from the configuration and the locked limits
proc row_limits {paths} {
    set script {import sys, tomllib
for path in sys.argv[1:]:
    for row in tomllib.load(open(path, "rb")).get("spec", []):
        print(row["name"], row.get("max", "-"), row.get("min", "-"))}
    if {[catch {exec python3 -c $script {*}$paths} text]} {
        fail "cannot read the rows: $text"
    }
    set limits [dict create]
    foreach line [split $text \n] {
        lassign $line name max min
        dict set limits $name [lmap value [list $max $min] {expr {$value eq "-" ? {} : $value}}]
    }
    return $limits
}

# Values of a values.csv by row, place and netlist
proc values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header of signoff's values.csv"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: not five fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            fail "$path: $row at $where is not a number: $value"
        }
        set key [list $row $where $netlist]
        if {[dict exists $values $key]} {
            fail "$path: $row at $where is given twice"
        }
        dict set values $key [list $value $unit]
    }
    if {[dict size $values] == 0} {
        fail "$path holds no value"
    }
    return $values
}

# Each value against its bound
proc compare {before after limits} {
    foreach key [dict keys $before] {
        if {![dict exists $after $key]} {
            fail "[lindex $key 0] at [lindex $key 1] is missing after the change"
        }
    }
    foreach key [dict keys $after] {
        if {![dict exists $before $key]} {
            fail "[lindex $key 0] at [lindex $key 1] is new after the change"
        }
    }
    set lines [list "| Row | Where | Unit | Before | After | Move | Bound |" "|---|---|---|---:|---:|---:|---|"]
    set beyond 0
    set largest 0.0
    dict for {key pair} $before {
        lassign $key row where netlist
        lassign $pair value unit
        set moved [expr {abs([lindex [dict get $after $key] 0] - $value)}]
        lassign [allowed $row $value $limits] bound why
        set mark {}
        if {$moved >= $bound && $moved > 0} {
            set mark " (beyond)"
            incr beyond
        }
        if {$bound > 0 && $moved / $bound > $largest} {
            set largest [expr {$moved / $bound}]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %.4g%s | %.3g (%s) |" $row $where $unit $value \
            [lindex [dict get $after $key] 0] $moved $mark $bound $why]
    }
    list [join $lines \n] $beyond $largest
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[llength $argv] != 2} {
    fail "usage: compare_figures.tcl BEFORE AFTER (two spec/values.csv files of signoff)"
}
lassign [lmap path $argv {file normalize $path}] before after
set before [values $before]
set after [values $after]
cd $root
lassign [compare $before $after [row_limits [list $config signoff/si_bpdsm.limits.toml]]] table beyond largest
puts $table
puts [format "\n%d values, %d beyond their bound, largest move %.2f of its bound" [dict size $before] $beyond $largest]
exit [expr {$beyond > 0}]
