# Guard-ring check

namespace eval guard_ring {
    variable types
    array set types {
        nfet {nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos
              ndiff ndiffc mvndiff mvndiffc}
        pfet {pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt
              pdiff pdiffc mvpdiff mvpdiffc}
        ptap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        ntap {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    }

    # Reads signoff's [[cell]] and [library] keys, following includes from
    # the project root, and prints one line per cell: name, layout, mag_path.
    variable toml_reader {
import os, re, sys, tomllib

def read(path, seen):
    real = os.path.realpath(path)
    if real in seen:
        sys.exit(f"{path} is included twice")
    seen.add(real)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = [data]
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found += read(name, seen)
    return found

try:
    parts = read(sys.argv[1], set())
except (OSError, tomllib.TOMLDecodeError) as error:
    sys.exit(str(error))

library, cells, values = {}, [], {}
for part in parts:
    library.update(part.get("library", {}))
    cells += part.get("cell", [])
    values.update(part.get("vars", {}))
if not isinstance(library.get("cells", []), list) or not isinstance(cells, list):
    sys.exit("library.cells or [[cell]] is not a list")

order, settings = [], {}
for name in library.get("cells", []):
    order.append(name)
    settings[name] = {}
for entry in cells:
    if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
        sys.exit("a [[cell]] has no name")
    if entry["name"] not in settings:
        order.append(entry["name"])
        settings[entry["name"]] = {}
    settings[entry["name"]].update(entry)

def expand(text, cell):
    text = text.replace("{cell}", cell)
    def lookup(match):
        key = match.group(1) or match.group(2)
        return str(values.get(key, os.environ.get(key, match.group(0))))
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", lookup, text)

for name in order:
    own = settings[name]
    layout = own.get("layout", library.get("layout", ""))
    folders = own.get("mag_path", library.get("mag_path", []))
    if not isinstance(layout, str) or not isinstance(folders, list):
        sys.exit(f"cell {name}: layout must be a string and mag_path a list")
    fields = [name, expand(layout, name)] + [expand(str(f), name) for f in folders]
    if any("\t" in field or "\n" in field for field in fields):
        sys.exit(f"cell {name}: a tab or newline in a name or path")
    print("\t".join(fields))
}
}

# Report a verdict line
proc guard_ring::say {name verdict} {
    puts "guard_ring $name $verdict"
    flush stdout
}

# Read the rectangles of a saved flat .mag, by layer, in .mag units
proc guard_ring::read_rects {path scaleVar} {
    upvar $scaleVar scale
    set scale {1 1}
    set layer ""
    set rects [dict create]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    foreach line $lines {
        switch -regexp -matchvar fields -- $line {
            {^magscale (\d+) (\d+)} {
                set scale [lrange $fields 1 2]
            }
            {^<< (\S+) >>} {
                set layer [lindex $fields 1]
            }
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} {
                dict lappend rects $layer [lrange $fields 1 4]
            }
            {^tri (-?\d+) (-?\d+) (-?\d+) (-?\d+)} {
                # Keep a sloped piece of device area as its bounding box,
                # and drop one of ring material, so that slopes never close
                # a ring that would otherwise be open.
                dict lappend rects "tri:$layer" [lrange $fields 1 4]
            }
            {^use } {
                error "flattened cell still holds an instance"
            }
        }
    }
    return $rects
}

# Collect rectangles of the listed layers
proc guard_ring::gather {rects layers {slopes 0}} {
    set found {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            foreach rect [dict get $rects $layer] {
                lappend found [linsert $rect 0 $layer]
            }
        }
        if {$slopes && [dict exists $rects "tri:$layer"]} {
            foreach rect [dict get $rects "tri:$layer"] {
                lappend found [linsert $rect 0 $layer]
            }
        }
    }
    return $found
}

# Find the root of a free interval, halving the path
proc guard_ring::root {parentVar id} {
    upvar $parentVar parent
    while {$parent($id) != $id} {
        set parent($id) [set id $parent($parent($id))]
    }
    return $id
}

# Return the device rectangles that the free space outside the ring reaches
#
# The plane is cut into horizontal bands at every ring edge. In each band the
# free intervals between ring pieces become nodes, and nodes of neighbouring
# bands are joined when their intervals overlap or meet at a single point.
# Joining at a point lets the outside leak through two ring pieces that touch
# only at a corner, so such a ring counts as open.
proc guard_ring::exposed {ring devices} {
    set all [concat $ring $devices]
    set left [set right [lindex $all 0 1]]
    set bottom [set top [lindex $all 0 2]]
    foreach rect $all {
        lassign $rect layer x1 y1 x2 y2
        if {$x1 < $left} {set left $x1}
        if {$x2 > $right} {set right $x2}
        if {$y1 < $bottom} {set bottom $y1}
        if {$y2 > $top} {set top $y2}
    }
    incr left -1
    incr right
    incr bottom -1
    incr top

    # cut bands at ring edges
    set edges [list $bottom $top]
    foreach rect $ring {
        lappend edges [lindex $rect 2] [lindex $rect 4]
    }
    set edges [lsort -integer -unique $edges]
    set pending [lsort -integer -index 2 $ring]
    set next 0
    set active {}
    set previous {}
    set bands {}
    set count 0

    for {set band 0} {$band < [llength $edges] - 1} {incr band} {
        set low [lindex $edges $band]

        # update the ring pieces crossing this band
        set kept {}
        foreach rect $active {
            if {[lindex $rect 4] > $low} {lappend kept $rect}
        }
        set active $kept
        while {$next < [llength $pending] && [lindex $pending $next 2] <= $low} {
            lappend active [lindex $pending $next]
            incr next
        }

        # list free intervals between ring pieces
        set free {}
        set cursor $left
        foreach rect [lsort -integer -index 1 $active] {
            lassign $rect layer x1 y1 x2 y2
            if {$x1 > $cursor} {
                lappend free [list $cursor $x1 $count]
                set parent($count) $count
                incr count
            }
            if {$x2 > $cursor} {set cursor $x2}
        }
        if {$cursor < $right} {
            lappend free [list $cursor $right $count]
            set parent($count) $count
            incr count
        }

        # join with the band below
        set i 0
        set j 0
        while {$i < [llength $previous] && $j < [llength $free]} {
            lassign [lindex $previous $i] a b below
            lassign [lindex $free $j] c d here
            if {max($a, $c) <= min($b, $d)} {
                set parent([root parent $below]) [root parent $here]
            }
            if {$b <= $d} {incr i}
            if {$d <= $b} {incr j}
        }
        set previous $free
        lappend bands $free
    }

    # find device areas reached from outside
    set outside [root parent 0]
    set reached {}
    foreach rect $devices {
        lassign $rect layer x1 y1 x2 y2
        set band [lsearch -integer -sorted -bisect $edges $y1]
        set hit 0
        while {!$hit && $band < [llength $bands] && [lindex $edges $band] < $y2} {
            foreach interval [lindex $bands $band] {
                lassign $interval a b id
                if {$a < $x2 && $b > $x1 && [root parent $id] == $outside} {
                    set hit 1
                    break
                }
            }
            incr band
        }
        if {$hit} {lappend reached $rect}
    }
    return $reached
}

# Load, flatten and save one cell, returning the flat .mag path
proc guard_ring::flatten_cell {cell layout folders work} {
    if {![file isfile $layout]} {
        error "layout file $layout not found"
    }
    set extension [string tolower [file extension $layout]]

    if {$extension in {.gds .gds2 .gdsii}} {
        set handle [open $layout rb]
        set head [read $handle 4]
        close $handle
        binary scan $head H* code
        if {$code ne "00060002"} {
            error "$layout is not a GDS file"
        }
        gds read $layout
        if {[cellname list exists $cell] ne $cell} {
            error "cell $cell not found in $layout"
        }
    } elseif {$extension eq ".mag"} {
        set handle [open $layout r]
        set head [split [read $handle 200] \n]
        close $handle
        if {[lindex $head 0] ne "magic"} {
            error "$layout is not a Magic file"
        }
        if {[lindex $head 1] ne "tech [tech name]"} {
            error "$layout is not drawn in [tech name]"
        }
        if {[file rootname [file tail $layout]] ne $cell} {
            error "cell $cell not found in $layout"
        }
        foreach folder [concat [list [file dirname $layout]] $folders] {
            addpath $folder
        }
        load [file rootname $layout]
    } else {
        error "$layout is neither GDS nor .mag"
    }

    load $cell
    foreach name [cellname list allcells] {
        if {"not-found" in [cellname flags $name]} {
            error "subcell $name of $layout could not be read"
        }
    }

    # Magic asks through a dialog, which batch mode lacks, before it
    # overwrites a file, so the old copy is removed first.
    set flat [file join $work $cell.flat.mag]
    file delete $flat
    flatten -nolabels guard_ring_flat
    load guard_ring_flat
    save [file rootname $flat]
    if {![file isfile $flat]} {
        error "Magic did not save the flattened cell"
    }
    return $flat
}

# Judge one cell and return pass or FAIL with a reason
proc guard_ring::judge {cell layout folders work} {
    variable types
    set rects [read_rects [flatten_cell $cell $layout $folders $work] scale]
    set micron [expr {0.01 * [lindex $scale 0] / double([lindex $scale 1])}]

    set faults {}
    set devices 0
    foreach {kind tap label} {nfet ptap p-tap pfet ntap n-tap} {
        set areas [gather $rects $types($kind) 1]
        if {[llength $areas] == 0} continue
        incr devices [llength $areas]

        set reached [exposed [gather $rects $types($tap)] $areas]
        if {[llength $reached] == 0} continue
        lassign [lindex $reached 0] layer x1 y1
        set fault [format "%s at (%.3f, %.3f) um lies outside a closed %s ring" \
            $layer [expr {$x1 * $micron}] [expr {$y1 * $micron}] $label]
        if {[llength $reached] > 1} {
            append fault " ([expr {[llength $reached] - 1}] more rectangles)"
        }
        lappend faults $fault
    }

    if {$devices == 0} {
        return "FAIL no MOS device in $layout"
    }
    if {[llength $faults]} {
        return "FAIL [join $faults {, and }]"
    }
    return pass
}

# Expand the inputs into cell jobs
proc guard_ring::jobs {inputs} {
    variable toml_reader
    set jobs {}
    foreach input $inputs {
        if {[string match *.toml $input]} {
            if {[catch {exec python3 -c $toml_reader $input 2>@1} text]} {
                set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
                lappend jobs [list $input "" {} "configuration $input unreadable: [lindex $lines end]"]
                continue
            }
            set laid 0
            foreach line [split $text \n] {
                if {$line eq ""} continue
                set fields [split $line \t]
                if {[lindex $fields 1] eq ""} {
                    puts "guard_ring note: [lindex $fields 0] has no layout yet and is not judged"
                    continue
                }
                lappend jobs [list [lindex $fields 0] [lindex $fields 1] [lrange $fields 2 end] ""]
                incr laid
            }
            if {$laid == 0} {
                lappend jobs [list $input "" {} "configuration $input lists no cell with a layout"]
            }
        } elseif {[regexp {^([^=/]+)=(.+)$} $input -> cell layout]} {
            lappend jobs [list $cell $layout {} ""]
        } else {
            set cell [file rootname [file tail $input]]
            lappend jobs [list $cell $input {} ""]
        }
    }
    return $jobs
}

# Run each cell in a Magic of its own and report
#
# Cells of one name in two GDS files clash inside one Magic, and deleting a
# modified cell asks through a dialog that batch mode lacks, so every cell
# gets a fresh Magic.
proc guard_ring::drive {inputs work} {
    set script [file normalize [info script]]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set failed 0
    set total 0

    foreach job [jobs $inputs] {
        lassign $job cell layout folders problem
        incr total
        if {$problem ne ""} {
            say $cell "FAIL $problem"
            incr failed
            continue
        }

        set log [file join $work $cell.log]
        set ::env(GUARD_RING_JOB) [list $cell $layout $folders]
        set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& $log} message options]
        unset ::env(GUARD_RING_JOB)

        set verdict ""
        set handle [open $log r]
        foreach line [split [read $handle] \n] {
            if {[string match "guard_ring $cell *" $line]} {
                set verdict [string range $line [string length "guard_ring $cell "] end]
            }
        }
        close $handle

        if {$verdict eq "pass" && $status == 0} {
            say $cell pass
        } elseif {[string match "FAIL *" $verdict]} {
            say $cell $verdict
            incr failed
        } else {
            say $cell "FAIL Magic gave no verdict, see $log"
            incr failed
        }
    }

    if {$total == 0} {
        puts "guard_ring summary: FAIL (no input given)"
        return 1
    }
    set noun [expr {$total == 1 ? "cell" : "cells"}]
    if {$failed} {
        puts "guard_ring summary: FAIL ($failed of $total $noun failed)"
        return 1
    }
    puts "guard_ring summary: PASS ($total $noun)"
    return 0
}

# Judge one cell inside this Magic
proc guard_ring::single {job work} {
    lassign $job cell layout folders
    if {[catch {judge $cell $layout $folders $work} verdict]} {
        set verdict "FAIL [lindex [split $verdict \n] 0]"
    }
    say $cell $verdict
    return [expr {$verdict eq "pass" ? 0 : 1}]
}

# Pick the role and leave with its status
#
# An uncaught error in a script makes Magic exit with status 0, so every
# path ends in an explicit exit.
set guard_ring_work build/guard_ring
if {[info exists env(GUARD_RING_WORK)] && $env(GUARD_RING_WORK) ne ""} {
    set guard_ring_work $env(GUARD_RING_WORK)
}
if {[catch {
    file mkdir $guard_ring_work
    if {[info exists env(GUARD_RING_JOB)]} {
        set guard_ring_status [guard_ring::single $env(GUARD_RING_JOB) $guard_ring_work]
    } else {
        set guard_ring_inputs {}
        if {[info exists env(GUARD_RING_ARGS)]} {
            foreach item [split $env(GUARD_RING_ARGS) \n] {
                if {$item ne ""} {lappend guard_ring_inputs $item}
            }
        }
        set guard_ring_status [guard_ring::drive $guard_ring_inputs $guard_ring_work]
    }
} message]} {
    puts "guard_ring summary: FAIL (internal error: [lindex [split $message \n] 0])"
    set guard_ring_status 1
}
exit $guard_ring_status
