# Layout procedures for the si_bpdsm cells

namespace eval layout {
    variable cells [dict create]
    variable held [dict create]
    variable rule

    # Pitches and clearances in um, held in Magic internal units (5 nm)
    foreach {key value} {
        stub      0.26
        via1      0.26
        via1_pad  0.32
        via1_space 0.17
        mcon      0.17
        mcon_pad  0.34
        track     0.26
        track_end 0.05
        pitch     0.46
        m1_space  0.14
        gate_gap  0.47
        diff_gap  0.60
        rail_gap  0.62
        rail      0.50
        contact   0.17
        via2      0.28
        via3      0.32
        well      0.18
    } {
        set rule($key) [expr {int(round($value * 200))}]
    }
}

# Convert um to internal units
proc layout::u {um} {
    return [expr {int(round($um * 200.0))}]
}

# Convert internal units to um
proc layout::um {units} {
    return [expr {$units / 200.0}]
}

# Paint one rectangle given in internal units
proc layout::rect {type x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $type
}

# Paint a rectangle centred on a point
proc layout::rect_at {type x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $width - $hw}] [expr {$y + $height - $hh}]
}

# Read the sizes table: one row per role with w, l, nf and m
proc layout::read_params {path} {
    if {[catch {open $path r} handle]} {
        error "$path: params file not found or not readable"
    }
    set text [read $handle]
    close $handle
    return [::memcell::parse $text $path]
}

# Look up one size of a role
proc layout::size {sizes role key} {
    if {![dict exists $sizes $role]} {
        error "role $role is missing from the sizes table"
    }
    return [dict get $sizes $role $key]
}

# Read the rectangles of a saved cell, by layer
proc layout::read_mag {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b] && ($a != 1 || $b != 2)} {
            error "$path: unexpected magscale $a $b"
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

# Return the bounding box of a list of rectangles
proc layout::bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left} {set left $x1}
        if {$y1 < $bottom} {set bottom $y1}
        if {$x2 > $right} {set right $x2}
        if {$y2 > $top} {set top $y2}
    }
    return [list $left $bottom $right $top]
}

# Save the cell being edited, removing the old file first
#
# Under -dnull Magic asks through a missing dialog before it overwrites a
# file, so the old copy is deleted before every save.
proc layout::save_cell {name} {
    file delete $name.mag
    save $name
    if {![file isfile $name.mag]} {
        error "Magic did not save $name.mag"
    }
}

# Generate a MOS device cell and record its geometry
#
# The gate contacts sit on one edge only (top or bottom), so that the source
# and drain straps can leave the device across the other edge.
proc layout::mos_cell {kind w l nf side} {
    variable cells
    set device [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $kind]
    if {$nf > 1 && $l < 0.26} {
        error "$device with nf $nf and l $l: the generator alternates its gate contacts below l = 0.26 um"
    }
    set top [expr {$side eq "top"}]
    set name [magic::gencell_makecell sky130::$device w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {!$top}] viagate 0 viasrc 100 viadrn 100]
    if {[dict exists $cells $name]} {
        return $name
    }

    set edit [cellname list self]
    load $name
    save_cell $name
    load $edit
    set rects [read_mag $name.mag]

    set diffc [lindex {ndiffc pdiffc} [expr {$kind eq "p"}]]
    set diffs {}
    foreach layer [list ndiff pdiff nmos pmos $diffc] {
        if {[dict exists $rects $layer]} {
            lappend diffs {*}[dict get $rects $layer]
        }
    }
    if {![dict exists $rects $diffc] || ![dict exists $rects polycont]} {
        error "$name: no diffusion or poly contacts found"
    }
    dict set cells $name [dict create \
        kind $kind w $w l $l nf $nf side $side \
        columns [lsort -integer -index 0 [dict get $rects $diffc]] \
        gates [lsort -integer -index 0 [dict get $rects polycont]] \
        diff [bounds $diffs]]
    return $name
}

# Return the geometry of a generated cell
proc layout::cell_info {name} {
    variable cells
    return [dict get $cells $name]
}

# Describe one device of a row
#
# nets holds the nets of the even and the odd source/drain columns, counted
# from the left. stub is the side of the gate strap: left or right. A device
# marked far has its gate contacts on the rail side of the row, and its gate
# strap leads to a channel between the row and its rail.
proc layout::device {inst kind w l fingers gate nets stub args} {
    return [dict create inst $inst kind $kind w $w l $l fingers $fingers \
        gate $gate nets $nets stub $stub hold [expr {"hold" in $args}] \
        far [expr {"far" in $args}]]
}

# Describe a device of a role from the sizes table
#
# The fingers of all m copies are drawn as one device, split into equal
# parts when the device is laid out in several places.
proc layout::part {sizes role inst kind gate nets stub {parts 1} args} {
    set fingers [expr {[size $sizes $role nf] * [size $sizes $role m]}]
    if {$fingers % $parts} {
        error "$role: $fingers fingers do not split into $parts equal parts"
    }
    return [device $inst $kind [size $sizes $role w] [size $sizes $role l] \
        [expr {$fingers / $parts}] $gate $nets $stub {*}$args]
}

# Describe a dummy of the size of a role
proc layout::role_dummy {sizes role inst kind rail stub} {
    return [dummy $inst $kind [size $sizes $role w] [size $sizes $role l] $rail $stub]
}

# Describe a dummy, every terminal on the rail
proc layout::dummy {inst kind w l rail stub} {
    return [device $inst $kind $w $l 1 $rail [list $rail $rail] $stub]
}

# Plan a row of devices along x
#
# facing is the side where the routing channel lies (up or down), rail the
# supply net on the other side. The result holds each device with its offset
# from the row origin and the pins with their x.
proc layout::row_plan {kind facing rail items} {
    variable rule
    set side [expr {$facing eq "up" ? "top" : "bottom"}]
    set devices {}
    set pins {}
    set cursor 0
    set previous ""
    set height 0

    foreach item $items {
        if {[dict get $item kind] ne $kind} {
            error "[dict get $item inst] is not of kind $kind"
        }
        set gateside $side
        if {[dict get $item far]} {
            set gateside [expr {$side eq "top" ? "bottom" : "top"}]
        }
        set cell [mos_cell $kind [dict get $item w] [dict get $item l] [dict get $item fingers] $gateside]
        set info [cell_info $cell]
        set columns [dict get $info columns]
        set first [expr {([lindex $columns 0 0] + [lindex $columns 0 2]) / 2}]
        set last [expr {([lindex $columns end 0] + [lindex $columns end 2]) / 2}]
        set stub [dict get $item stub]

        # space from the previous device
        if {$previous eq ""} {
            set start [expr {$stub eq "left" ? $rule(gate_gap) : 0}]
        } else {
            set gap $rule(diff_gap)
            set before [expr {$previous eq "right"}]
            set after [expr {$stub eq "left"}]
            if {$before && $after} {
                set gap [expr {3 * $rule(gate_gap)}]
            } elseif {$before || $after} {
                set gap [expr {2 * $rule(gate_gap)}]
            }
            set start [expr {$cursor + $gap}]
        }
        set offset [expr {$start - $first}]
        set cursor [expr {$last + $offset}]
        if {$stub eq "left"} {
            set stubx [expr {$start - $rule(gate_gap)}]
        } else {
            set stubx [expr {$cursor + $rule(gate_gap)}]
        }
        set previous $stub

        # pins of the columns and the gate
        set inst [dict get $item inst]
        set index 0
        foreach column $columns {
            set net [lindex [dict get $item nets] [expr {$index % 2}]]
            set x [expr {([lindex $column 0] + [lindex $column 2]) / 2 + $offset}]
            lappend pins [dict create net $net x $x kind column inst $inst index $index \
                to [expr {$net eq $rail ? "rail" : "channel"}] hold 0]
            incr index
        }
        set gate [dict get $item gate]
        set to [expr {[dict get $item far] ? "far" : "channel"}]
        lappend pins [dict create net $gate x $stubx kind gate inst $inst index -1 \
            to [expr {$gate eq $rail ? "rail" : $to}] hold [dict get $item hold]]

        lappend devices [dict merge $item [dict create cell $cell offset $offset stubx $stubx]]
        set diff [dict get $info diff]
        set tall [expr {[lindex $diff 3] - [lindex $diff 1]}]
        if {$tall > $height} {set height $tall}
    }
    set width [expr {($stub eq "right" ? $stubx : $cursor)}]
    return [dict create kind $kind facing $facing rail $rail devices $devices \
        pins $pins width $width height $height]
}

# Return the pins of a planned row, shifted by x0, that lead to the channel
#
# With to set to far, the pins are those that lead to the channel on the
# rail side of the row.
proc layout::row_channel_pins {plan x0 {to channel}} {
    set side [expr {([dict get $plan facing] eq "up") == ($to eq "channel") ? "bottom" : "top"}]
    set found {}
    foreach pin [dict get $plan pins] {
        if {[dict get $pin to] ne $to} continue
        dict set pin x [expr {[dict get $pin x] + $x0}]
        dict set pin side $side
        lappend found $pin
    }
    return $found
}

# Return the far edge of the gate contacts from the channel-side diffusion edge
proc layout::row_reach {plan} {
    variable rule
    set reach 0
    foreach device [dict get $plan devices] {
        if {[dict get $device far]} continue
        set info [cell_info [dict get $device cell]]
        set diff [dict get $info diff]
        foreach gate [dict get $info gates] {
            if {[dict get $plan facing] eq "up"} {
                set far [expr {([lindex $gate 1] + [lindex $gate 3]) / 2 - [lindex $diff 3] + $rule(mcon_pad) / 2}]
            } else {
                set far [expr {[lindex $diff 1] - ([lindex $gate 1] + [lindex $gate 3]) / 2 + $rule(mcon_pad) / 2}]
            }
            if {$far > $reach} {set reach $far}
        }
    }
    return $reach
}

# Return the depth of a row below its channel-side diffusion edge, counting
# the gate contacts of far devices
proc layout::row_depth {plan} {
    variable rule
    set depth [dict get $plan height]
    set up [expr {[dict get $plan facing] eq "up"}]
    foreach device [dict get $plan devices] {
        if {![dict get $device far]} continue
        set info [cell_info [dict get $device cell]]
        set diff [dict get $info diff]
        foreach gate [dict get $info gates] {
            set middle [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}]
            if {$up} {
                set far [expr {[lindex $diff 3] - $middle + $rule(mcon_pad) / 2}]
            } else {
                set far [expr {$middle - [lindex $diff 1] + $rule(mcon_pad) / 2}]
            }
            if {$far > $depth} {set depth $far}
        }
    }
    return $depth
}

# Draw a planned row
#
# edge is the y of the diffusion edge on the channel side, rail the y of the
# near edge of the supply rail. Devices are aligned on the channel side. The
# result lists the pins that lead to either channel, with the y where their
# straps start.
proc layout::row_draw {plan x0 edge rail} {
    variable rule
    set up [expr {[dict get $plan facing] eq "up"}]
    set sign [expr {$up ? 1 : -1}]
    set halfstub [expr {$rule(stub) / 2}]
    set found {}

    foreach device [dict get $plan devices] {
        set inst [dict get $device inst]
        set info [cell_info [dict get $device cell]]
        set diff [dict get $info diff]
        set x [expr {$x0 + [dict get $device offset]}]
        set y [expr {$up ? $edge - [lindex $diff 3] : $edge - [lindex $diff 1]}]

        # place the device
        box values $x $y $x $y
        getcell [dict get $device cell] child 0 0 parent $x $y
        identify $inst

        # join the gate contacts and land the strap
        set gates [dict get $info gates]
        set gy1 [expr {[lindex $gates 0 1] + $y}]
        set gy2 [expr {[lindex $gates 0 3] + $y}]
        set gatey [expr {($gy1 + $gy2) / 2}]
        set stubx [expr {[dict get $device stubx] + $x0}]
        set half [expr {$rule(mcon) / 2}]
        set left [expr {min([lindex $gates 0 0] + $x, $stubx - $half)}]
        set right [expr {max([lindex $gates end 2] + $x, $stubx + $half)}]
        rect locali $left $gy1 $right $gy2
        rect_at mcon $stubx $gatey $rule(mcon) $rule(mcon)
        rect_at metal1 $stubx $gatey $rule(stub) $rule(mcon_pad)

        # strap the pins that go to the rail, and list the others
        set near [expr {$up ? [lindex $diff 1] + $y : [lindex $diff 3] + $y}]
        set railside [expr {$rail - $sign * $rule(rail) / 2}]
        foreach pin [dict get $plan pins] {
            if {[dict get $pin inst] ne $inst} continue
            set px [expr {[dict get $pin x] + $x0}]
            if {[dict get $pin kind] eq "gate"} {
                set start $gatey
                set from $gatey
            } else {
                set start $edge
                set from $near
            }
            if {[dict get $pin to] eq "rail"} {
                rect metal1 [expr {$px - $halfstub}] $from [expr {$px + $halfstub}] $railside
                continue
            }
            dict set pin x $px
            dict set pin y $start
            dict set pin side [expr {$up == ([dict get $pin to] eq "channel") ? "bottom" : "top"}]
            lappend found $pin
        }
    }
    return $found
}

# Assign channel tracks with the constrained left-edge method
#
# pins come from above (side top), from below (side bottom) or need only the
# track to pass (side none). A strap from above must end on a track higher
# than any other net's strap from below within one strap pitch. Where these
# constraints form a cycle, the nets in it are split: their pins from below
# get a lower track of their own, joined to the upper one by a dogleg that
# continues one strap from above down to it. apart lists pairs of nets that
# must keep at least two tracks between them wherever their spans meet.
proc layout::channel_assign {name pins {apart {}}} {
    set split {}
    while 1 {
        if {![catch {channel_try $name $pins $split $apart} result]} {
            return [channel_improve $name $pins $result $apart]
        }
        if {[lindex $::errorCode 0] ne "CYCLE"} {
            error $result $::errorInfo
        }

        # split the net of the cycle that has the most pins
        set best ""
        set most 0
        foreach node [lindex $::errorCode 1] {
            if {[string first / $node] >= 0 || $node in $split} continue
            set count 0
            foreach pin $pins {
                if {[dict get $pin net] eq $node} {incr count}
            }
            if {$count > $most} {
                set best $node
                set most $count
            }
        }
        if {$best eq ""} {
            error $result
        }
        lappend split $best
    }
}

# Split more nets while that saves tracks
#
# A dogleg costs a track but can break a long chain of constraints, so each
# net with pins on both sides is tried in turn, and kept split when the
# channel gets narrower.
proc layout::channel_improve {name pins result apart} {
    set sides [dict create]
    foreach pin $pins {
        dict lappend sides [dict get $pin net] [dict get $pin side]
    }
    set better 1
    while {$better} {
        set better 0
        foreach net [lsort [dict keys $sides]] {
            set split [dict get $result split]
            if {$net in $split} continue
            if {"top" ni [dict get $sides $net] || "bottom" ni [dict get $sides $net]} continue
            if {[catch {channel_try $name $pins [concat $split [list $net]] $apart} trial]} continue
            if {[dict get $trial count] < [dict get $result count]} {
                set result $trial
                set better 1
            }
        }
    }
    return $result
}

# Return the track node that a pin's strap ends on
proc layout::pin_node {pin split jogs} {
    set net [dict get $pin net]
    if {$net ni $split} {
        return $net
    }
    switch [dict get $pin side] {
        bottom {return $net/low}
        top {
            if {[dict get $jogs $net] == [dict get $pin x]} {return $net/low}
            return $net
        }
        default {return $net}
    }
}

# Try one track assignment with the given nets split
proc layout::channel_try {name pins split apart} {
    variable rule
    set reach [expr {$rule(via1) + $rule(m1_space)}]
    set margin [expr {$rule(via1) / 2 + $rule(m1_space)}]

    # place each split net's dogleg on the strap from above that fewest
    # other nets' straps from below come near, never on a held strap
    set jogs [dict create]
    foreach net $split {
        set best ""
        foreach pin $pins {
            if {[dict get $pin net] ne $net || [dict get $pin side] ne "top" || [dict get $pin hold]} continue
            set x [dict get $pin x]
            set near 0
            set distance 0
            foreach other $pins {
                if {[dict get $other side] ne "bottom"} continue
                if {[dict get $other net] eq $net} {
                    incr distance [expr {abs([dict get $other x] - $x)}]
                } elseif {abs([dict get $other x] - $x) < $reach} {
                    incr near
                }
            }
            if {$best eq "" || $near < [lindex $best 0] || ($near == [lindex $best 0] && $distance < [lindex $best 1])} {
                set best [list $near $distance]
                dict set jogs $net $x
            }
        }
        if {![dict exists $jogs $net]} {
            return -code error -errorcode [list SPLIT $net] "channel $name: net $net has no strap from above for a dogleg"
        }
    }

    # spans of the track nodes
    set nodes {}
    foreach pin $pins {
        set node [pin_node $pin $split $jogs]
        set x [dict get $pin x]
        set targets [list $node]
        if {$node ne [dict get $pin net]} {lappend targets [dict get $pin net]}
        foreach target $targets {
            if {![info exists low($target)]} {
                lappend nodes $target
                set low($target) $x
                set high($target) $x
                set above($target) {}
            }
            if {$x < $low($target)} {set low($target) $x}
            if {$x > $high($target)} {set high($target) $x}
        }
    }

    # vertical constraints
    foreach net $split {
        lappend above($net/low) $net
    }
    foreach top $pins {
        if {[dict get $top side] ne "top"} continue
        set a [pin_node $top $split $jogs]
        foreach bottom $pins {
            if {[dict get $bottom side] ne "bottom"} continue
            if {[dict get $top net] eq [dict get $bottom net]} continue
            if {abs([dict get $top x] - [dict get $bottom x]) < $reach} {
                set b [pin_node $bottom $split $jogs]
                if {$a ni $above($b)} {lappend above($b) $a}
            }
        }
    }

    # fill tracks from the top
    set placed [dict create]
    set track 0
    while {[dict size $placed] < [llength $nodes]} {
        set ready {}
        foreach node $nodes {
            if {[dict exists $placed $node]} continue
            set free 1
            foreach other $above($node) {
                if {![dict exists $placed $other] || [dict get $placed $other] >= $track} {
                    set free 0
                    break
                }
            }
            if {$free} {lappend ready [list $node $low($node)]}
        }
        if {[llength $ready] == 0} {
            # every node left waits for another one left, so walking up
            # from any of them must come round to a node already seen
            foreach node $nodes {
                if {![dict exists $placed $node]} break
            }
            set path [list $node]
            while 1 {
                foreach other $above($node) {
                    if {![dict exists $placed $other]} break
                }
                set node $other
                set seen [lsearch -exact $path $node]
                if {$seen >= 0} break
                lappend path $node
            }
            set cycle [lrange $path $seen end]
            return -code error -errorcode [list CYCLE $cycle] \
                "channel $name: cyclic vertical constraints among [join $cycle {, }]"
        }
        set edge ""
        foreach entry [lsort -integer -index 1 $ready] {
            set node [lindex $entry 0]
            if {$edge ne "" && $low($node) - $margin < $edge + $margin + $rule(m1_space)} continue

            # keep apart pairs off the two tracks above
            set near 0
            foreach {other index} $placed {
                if {$track - $index > 2} continue
                if {$low($other) > $high($node) + $rule(pitch) || $high($other) < $low($node) - $rule(pitch)} continue
                set pair [list [lindex [split $node /] 0] [lindex [split $other /] 0]]
                if {$pair in $apart || [lreverse $pair] in $apart} {
                    set near 1
                    break
                }
            }
            if {$near} continue
            dict set placed $node $track
            set edge $high($node)
        }
        incr track
    }
    return [dict create name $name count $track tracks $placed split $split jogs $jogs]
}

# Return the y of a track centre, counted from the channel top
proc layout::track_y {top index} {
    variable rule
    return [expr {$top - $rule(via1_pad) / 2 - $index * $rule(pitch)}]
}

# Return the height that a channel of count tracks needs
proc layout::channel_height {count} {
    variable rule
    return [expr {$rule(via1_pad) + ($count - 1) * $rule(pitch)}]
}

# Paint a via1 with its metal1 pad on a strap end
proc layout::via1_at {x y} {
    variable rule
    rect_at metal1 $x $y $rule(stub) $rule(via1_pad)
    rect_at via1 $x $y $rule(via1) $rule(via1)
}

# Draw a routed channel: tracks, straps and vias
#
# top is the y of the upper edge of the top track's pads. Pins marked hold
# are not drawn; their strap is kept for layout::wire_held. Returns the y of
# every track node, a split net's lower track being NET/low.
proc layout::channel_draw {assignment top pins} {
    variable rule
    variable held
    set halfstub [expr {$rule(stub) / 2}]
    set extend [expr {$rule(via1) / 2 + $rule(track_end)}]
    set split [dict get $assignment split]
    set jogs [dict get $assignment jogs]
    set places [dict create]
    set landed {}
    foreach {node index} [dict get $assignment tracks] {
        dict set places $node [track_y $top $index]
    }

    # tracks, ending exactly on port pins
    foreach node [dict keys $places] {
        set lows {}
        set highs {}
        foreach pin $pins {
            set target [pin_node $pin $split $jogs]
            if {$target ne $node && !($node eq [dict get $pin net] && $target eq "$node/low")} continue
            set reach [expr {[dict get $pin kind] eq "port" ? 0 : $extend}]
            lappend lows [expr {[dict get $pin x] - $reach}]
            lappend highs [expr {[dict get $pin x] + $reach}]
        }
        set y [dict get $places $node]
        set x1 [tcl::mathfunc::min {*}$lows]
        set x2 [tcl::mathfunc::max {*}$highs]
        rect_at metal2 [expr {($x1 + $x2) / 2}] $y [expr {$x2 - $x1}] $rule(track)
    }

    # straps, a dogleg landing on both its tracks
    foreach pin $pins {
        if {[dict get $pin side] eq "none"} continue
        set net [dict get $pin net]
        set node [pin_node $pin $split $jogs]
        set x [dict get $pin x]
        set y [dict get $places $node]
        set start [dict get $pin y]
        if {[dict get $pin hold]} {
            dict set held [dict get $pin inst] [dict create x $x start $start track $y net $net]
            continue
        }
        rect metal1 [expr {$x - $halfstub}] $start [expr {$x + $halfstub}] $y
        lappend landed [list $node $x $y]
        if {$node ne $net && [dict get $pin side] eq "top"} {
            lappend landed [list $net $x [dict get $places $net]]
        }
    }

    # vias, bridging the pads of one track that land closer than metal1 spacing
    #
    # A landing closer than the via pitch to the last via of its track gets
    # a pad only, which the bridge joins to that via.
    set reach [expr {$rule(via1) + $rule(m1_space)}]
    set pitch [expr {$rule(via1) + $rule(via1_space)}]
    foreach entry $landed {
        lappend bynode([lindex $entry 0]) $entry
    }
    foreach node [array names bynode] {
        set previous ""
        set via ""
        foreach entry [lsort -index 1 -integer $bynode($node)] {
            lassign $entry node x y
            set shared [expr {$via ne "" && $x - $via < $pitch}]
            if {$previous ne "" && ($shared || $x - $previous < $reach)} {
                rect metal1 [expr {$previous - $halfstub}] [expr {$y - $rule(via1_pad) / 2}] \
                    [expr {$x + $halfstub}] [expr {$y + $rule(via1_pad) / 2}]
            }
            if {$shared} {
                rect_at metal1 $x $y $rule(stub) $rule(via1_pad)
            } else {
                via1_at $x $y
                set via $x
            }
            set previous $x
        }
    }
    return $places
}

# Draw a strap that channel_draw held back
proc layout::wire_held {inst} {
    variable held
    variable rule
    if {![dict exists $held $inst]} {
        error "no held strap for $inst"
    }
    set pin [dict get $held $inst]
    set x [dict get $pin x]
    set halfstub [expr {$rule(stub) / 2}]
    rect metal1 [expr {$x - $halfstub}] [dict get $pin start] [expr {$x + $halfstub}] [dict get $pin track]
    via1_at $x [dict get $pin track]
}

# Paint a tap strip: diffusion, contacts and local interconnect
proc layout::tap_strip {type x1 y1 x2 y2} {
    variable rule
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    rect $type $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    set inset [expr {$rule(contact) / 2}]
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2}]
        rect $contact [expr {$x1 + $inset}] [expr {$y - $inset}] [expr {$x2 - $inset}] [expr {$y + $inset}]
    } else {
        set x [expr {($x1 + $x2) / 2}]
        rect $contact [expr {$x - $inset}] [expr {$y1 + $inset}] [expr {$x + $inset}] [expr {$y2 - $inset}]
    }
}

# Paint a closed tap ring of four overlapping sides
#
# The box is the outer edge of the ring, width the side width.
proc layout::ring {type x1 y1 x2 y2 width} {
    foreach side {bottom top left right} {
        switch $side {
            bottom {tap_strip $type $x1 $y1 $x2 [expr {$y1 + $width}]}
            top    {tap_strip $type $x1 [expr {$y2 - $width}] $x2 $y2}
            left   {tap_strip $type $x1 $y1 [expr {$x1 + $width}] $y2}
            right  {tap_strip $type [expr {$x2 - $width}] $y1 $x2 $y2}
        }
    }
}

# Paint the metal of a supply rail over a tap strip
#
# Metal1 and metal2 are joined by a via1 strip. A vertical rail can skip
# metal2 in the gaps listed as y pairs, so that tracks can cross it. Returns
# the spans of metal2 along the rail.
proc layout::rail {x1 y1 x2 y2 {gaps {}}} {
    variable rule
    set horizontal [expr {$x2 - $x1 >= $y2 - $y1}]
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set inset [expr {$rule(mcon) / 2}]
    set vinset [expr {$rule(via1) / 2}]
    if {$horizontal} {
        set y [expr {($y1 + $y2) / 2}]
        rect mcon [expr {$x1 + $inset}] [expr {$y - $inset}] [expr {$x2 - $inset}] [expr {$y + $inset}]
    } else {
        set x [expr {($x1 + $x2) / 2}]
        rect mcon [expr {$x - $inset}] [expr {$y1 + $inset}] [expr {$x + $inset}] [expr {$y2 - $inset}]
    }

    # metal2 pieces between the gaps
    set pieces {}
    if {$horizontal} {
        lappend pieces [list $x1 $x2]
    } else {
        set from $y1
        foreach gap [lsort -integer -index 0 $gaps] {
            lassign $gap low high
            if {$low > $from} {lappend pieces [list $from $low]}
            set from [expr {max($from, $high)}]
        }
        if {$from < $y2} {lappend pieces [list $from $y2]}
    }
    set drawn {}
    foreach piece $pieces {
        lassign $piece a b
        if {$b - $a < 2 * $rule(via1)} continue
        lappend drawn $piece
        if {$horizontal} {
            set y [expr {($y1 + $y2) / 2}]
            rect metal2 $a $y1 $b $y2
            rect via1 [expr {$a + $vinset}] [expr {$y - $vinset}] [expr {$b - $vinset}] [expr {$y + $vinset}]
        } else {
            set x [expr {($x1 + $x2) / 2}]
            rect metal2 $x1 $a $x2 $b
            rect via1 [expr {$x - $vinset}] [expr {$a + $vinset}] [expr {$x + $vinset}] [expr {$b - $vinset}]
        }
    }
    return $drawn
}

# Generate a MIM capacitor cell
#
# Returns the cell name and, in the cell's own coordinates, the capacitor
# layer, the metal3 plate and the top-plate contact.
proc layout::mim_cell {w l} {
    foreach value [list $w $l] {
        if {$value < 2 || $value > 30} {
            error "cap_mim_m3_1 of $w x $l um: each side must lie between 2 and 30 um"
        }
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set edit [cellname list self]
    load $name
    save_cell $name
    load $edit
    set rects [read_mag $name.mag]
    set result [dict create name $name]
    foreach {key layer} {capm mimcap plate metal3 top mimcapcontact} {
        if {![dict exists $rects $layer]} {
            error "$name: no $layer found"
        }
        dict set result $key [bounds [dict get $rects $layer]]
    }
    return $result
}

# Generate an array of high-resistance poly segments side by side
#
# The kit draws each width as a device of its own, so the model is named
# after w (0.35 gives res_high_po_0p35). Returns the cell name and, in the
# cell's own coordinates and from left to right, the bounds of each
# segment's lower and upper head on metal1.
proc layout::res_cell {w l count} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set name [magic::gencell_makecell sky130::$model w $w l $l m 1 nx $count guard 0]
    set edit [cellname list self]
    load $name
    save_cell $name
    load $edit
    set rects [read_mag $name.mag]
    foreach layer {xpolycontact metal1} {
        if {![dict exists $rects $layer]} {
            error "$name: no $layer found"
        }
    }

    # gather the metal1 of each head
    set lower {}
    set upper {}
    foreach head [lsort -integer -index 0 [dict get $rects xpolycontact]] {
        lassign $head x1 y1 x2 y2
        set pieces {}
        foreach piece [dict get $rects metal1] {
            lassign $piece a b c d
            if {$a < $x2 && $c > $x1 && $b < $y2 && $d > $y1} {lappend pieces $piece}
        }
        if {[llength $pieces] == 0} {
            error "$name: a head has no metal1"
        }
        if {$y1 < 0} {
            lappend lower [bounds $pieces]
        } else {
            lappend upper [bounds $pieces]
        }
    }
    if {[llength $lower] != $count || [llength $upper] != $count} {
        error "$name: expected $count segments with two heads each"
    }
    return [dict create name $name lower $lower upper $upper]
}

# Place a MIM capacitor cell
#
# orient is 0 or h (mirrored left to right). Returns the same shapes as
# mim_cell, in parent coordinates.
proc layout::mim_place {inst cap x y orient} {
    box values $x $y $x $y
    if {$orient eq "h"} {
        getcell [dict get $cap name] h child 0 0 parent $x $y
    } else {
        getcell [dict get $cap name] child 0 0 parent $x $y
    }
    identify $inst
    set result [dict create name [dict get $cap name]]
    foreach key {capm plate top} {
        lassign [dict get $cap $key] x1 y1 x2 y2
        if {$orient eq "h"} {
            lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
        }
        dict set result $key [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $result
}

# Label a port on metal and make it the next port
proc layout::pin_label {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
