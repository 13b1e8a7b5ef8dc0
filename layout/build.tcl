# Layout build

# Magic exits 0 after an uncaught error in a script, so every path below
# ends in an explicit exit. Magic's Tcl lacks the clock command, so the run
# is timed with time.
set elapsed [time {set status [catch {
    if {![info exists env(CELL)] || $env(CELL) eq ""} {
        error "CELL is not set; run as CELL=name magic ... layout/build.tcl"
    }
    set cell $env(CELL)
    set root [pwd]
    set script [file join $root layout $cell.tcl]
    if {![file isfile $script]} {
        error "no layout script $script"
    }

    # prepare the output folders
    set magdir [file join $root build mag]
    set gdsdir [file join $root build gds]
    file mkdir $magdir $gdsdir
    cd $magdir
    file delete $cell.mag [file join $gdsdir $cell.gds]

    # draw the cell
    puts "layout: drawing $cell"
    snap internal
    source [file join $root xschem params.tcl]
    source [file join $root layout lib.tcl]
    set layout::root $root
    load $cell
    source $script
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "layout: %s is %.3f x %.3f um" $cell [layout::um [expr {$x2 - $x1}]] [layout::um [expr {$y2 - $y1}]]]

    # write the views
    layout::save_cell $cell
    gds write [file join $gdsdir $cell.gds]
    if {![file isfile [file join $gdsdir $cell.gds]]} {
        error "Magic did not write $cell.gds"
    }
    puts "layout: wrote build/mag/$cell.mag and build/gds/$cell.gds"

    # run Magic's full DRC when asked
    if {[info exists env(DRC)] && $env(DRC) ne "" && $env(DRC) ne "0"} {
        drc style drc(full)
        drc euclidean on
        drc check
        drc catchup
        set count 0
        foreach {why boxes} [drc listall why] {
            incr count [llength $boxes]
            puts "layout: drc $why ([llength $boxes])"
            foreach area [lrange $boxes 0 2] {
                puts "layout:   at [lmap v $area {layout::um $v}] um"
            }
        }
        puts "layout: drc found $count errors"
        if {$count > 0} {
            error "$count DRC errors in $cell"
        }
    }
} message]}]

set seconds [format %.1f [expr {[lindex $elapsed 0] / 1e6}]]
if {$status} {
    puts stderr "layout: FAIL $message"
    puts stderr $::errorInfo
    puts "layout: failed after $seconds s"
    exit 1
}
puts "layout: done in $seconds s"
exit 0
