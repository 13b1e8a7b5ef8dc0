# Testbench time-step record check

namespace eval steps {
    variable header {| Testbench | .tran | .options |}
}

proc steps::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc steps::words {text} {
    regexp -all -inline {\S+} $text
}

# Split a table line into its trimmed cells
proc steps::cells {line} {
    set line [string trim $line]
    set line [string range $line 1 end]
    if {[string index $line end] eq "|"} {
        set line [string range $line 0 end-1]
    }
    lmap cell [split $line |] {string trim $cell}
}

# Read the rows of every time-step table in the notes
#   returns {records problems garbled}, records a dict of NAME -> {note tran options}
proc steps::records {notes} {
    variable header
    set records [dict create]
    set problems {}
    set garbled {}
    set tables 0
    foreach note $notes {
        if {[catch {slurp $note} text]} {
            lappend problems "$note: cannot read the note"
            continue
        }
        set lines [split $text \n]
        set count [llength $lines]
        for {set index 0} {$index < $count} {incr index} {
            if {[join [words [lindex $lines $index]]] ne $header} {
                continue
            }
            incr tables
            set number [expr {$index + 1}]

            # Check the rule under the header
            set rule [cells [lindex $lines $index+1]]
            if {[llength $rule] != 3 || [lsearch -not -regexp $rule {^:?-+:?$}] >= 0} {
                lappend problems "$note line [expr {$number + 1}]: the time-step table has no rule under its header"
                continue
            }

            # Read rows up to the first line outside the table
            set rows 0
            for {set row [expr {$index + 2}]} {$row < $count} {incr row} {
                set line [lindex $lines $row]
                if {![string match |* [string trim $line]]} {
                    break
                }
                incr rows
                set where "$note line [expr {$row + 1}]"
                set parts [cells $line]
                set name [lindex $parts 0]
                if {[llength $parts] != 3} {
                    lappend problems "$where: garbled time-step row of $name: [llength $parts] cells, not 3"
                    lappend garbled $name
                    continue
                }
                lassign $parts name tran options
                if {![regexp {^[A-Za-z_]\w*$} $name]} {
                    lappend problems "$where: garbled time-step row: the testbench cell '$name' is not a bare netlist name"
                    continue
                }
                if {![regexp {^`([^`]+)`$} $tran -> tran] || [string tolower [lindex [words $tran] 0]] ne ".tran"} {
                    lappend problems "$where: garbled time-step row of $name: the .tran cell is not one code span that begins with .tran"
                    lappend garbled $name
                    continue
                }
                if {![regexp {^`([^`]+)`$} $options -> options] || [string match .* [lindex [words $options] 0]]} {
                    lappend problems "$where: garbled time-step row of $name: the .options cell is not one code span of options without .options"
                    lappend garbled $name
                    continue
                }
                if {[dict exists $records $name]} {
                    lappend problems "$name: recorded twice, at [dict get $records $name where] and at $where"
                    continue
                }
                dict set records $name [dict create note $note where $where tran [words $tran] options [words $options]]
            }
            if {$rows == 0} {
                lappend problems "$note line $number: the time-step table holds no row"
            }
        }
    }
    if {$tables == 0} {
        lappend problems "no time-step table ($header) in [join $notes {, }]"
    }
    list $records $problems $garbled
}

# Split a netlist into cards and the lines of its .control blocks
#   returns {cards control}
proc steps::cards {text} {
    set cards {}
    set control {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]

        # Skip comments and blank lines
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # Keep the lines of a .control block apart
        if {$inside} {
            if {[string tolower [lindex [words $line] 0]] eq ".endc"} {
                set inside 0
            } else {
                lappend control $line
            }
            continue
        }

        # Join each '+' line onto the card above it, past comment lines, so an option
        # moved onto a continuation line is compared like any other
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        if {[string tolower [lindex [words $line] 0]] eq ".control"} {
            set inside 1
            continue
        }
        lappend cards $line
    }
    list $cards $control
}

# Find the first word where two word lists part
proc steps::parting {found recorded} {
    set length [expr {max([llength $found], [llength $recorded])}]
    for {set index 0} {$index < $length} {incr index} {
        set left [lindex $found $index]
        set right [lindex $recorded $index]
        if {$left ne $right} {
            if {$left eq ""} {
                set left nothing
            }
            if {$right eq ""} {
                set right nothing
            }
            return "word [expr {$index + 1}] ($left in the netlist against $right in the note)"
        }
    }
    return ""
}

# Compare every recorded testbench with its netlist, and every transient netlist with the record
#   returns the list of problems, empty when the record and the netlists agree
proc steps::check {notes folder} {
    lassign [records $notes] records problems garbled
    set hint "run make netlist"
    if {![file isdirectory $folder]} {
        lappend problems "$folder is missing: $hint"
        return $problems
    }
    set netlists [lsort [glob -nocomplain -directory $folder *.spice]]
    if {[llength $netlists] == 0} {
        lappend problems "$folder holds no testbench netlist: $hint"
        return $problems
    }

    # Read the .tran and .options cards of each netlist
    set found [dict create]
    foreach netlist $netlists {
        set name [file rootname [file tail $netlist]]
        if {[catch {slurp $netlist} text]} {
            lappend problems "$name: cannot read $netlist"
            continue
        }
        lassign [cards $text] cards control
        set trans {}
        set options {}
        foreach card $cards {
            set keyword [string tolower [lindex [words $card] 0]]
            if {$keyword eq ".tran"} {
                lappend trans [words $card]
            } elseif {$keyword in {.options .option .opt}} {
                lappend options [lrange [words $card] 1 end]
            }
        }

        # Refuse a transient or options set from a .control block, which no row can record
        foreach line $control {
            set command [string tolower [lindex [words $line] 0]]
            if {$command in {tran option options}} {
                lappend problems "$name: $netlist runs '$line' in its .control block, which the time-step tables cannot record"
            }
        }
        dict set found $name [dict create path $netlist trans $trans options $options]
    }

    # Compare each row with its netlist
    dict for {name record} $records {
        set note [dict get $record note]
        if {![dict exists $found $name]} {
            lappend problems "$name: $note records it, but $folder/$name.spice is missing ($hint)"
            continue
        }
        set netlist [dict get $found $name path]
        set trans [dict get $found $name trans]
        set options [dict get $found $name options]
        if {[llength $trans] != 1} {
            set count [expr {[llength $trans] == 0 ? "no" : [llength $trans]}]
            lappend problems "$name: $netlist holds $count .tran lines, not the one $note records ([join [dict get $record tran]])"
        } else {
            set parting [parting [lindex $trans 0] [dict get $record tran]]
            if {$parting ne ""} {
                lappend problems "$name: .tran differs from $note at $parting: netlist '[join [lindex $trans 0]]', note '[join [dict get $record tran]]'"
            }
        }
        if {[llength $options] != 1} {
            set count [expr {[llength $options] == 0 ? "no" : [llength $options]}]
            lappend problems "$name: $netlist holds $count .options lines, not the one $note records"
        } else {
            set parting [parting [lindex $options 0] [dict get $record options]]
            if {$parting ne ""} {
                lappend problems "$name: .options differ from $note at $parting: netlist '[join [lindex $options 0]]', note '[join [dict get $record options]]'"
            }
        }
    }

    # Require a row for each transient netlist
    dict for {name netlist} $found {
        if {[llength [dict get $netlist trans]] > 0 && ![dict exists $records $name] && $name ni $garbled} {
            lappend problems "$name: [dict get $netlist path] holds a .tran line, but no note records it in a $::steps::header table"
        }
    }
    return $problems
}
