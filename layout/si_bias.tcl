# si_bias layout

set sizes [layout::read_params [file join $layout::root xschem si_bias.params]]
set u layout::u

# Matched rows, left to right
#
# Each name stands for one finger of X<name>, DUM for a dummy. Both rows
# mirror about one centre line (|). The XMN1 units sit inside the XMN2 units
# at an even spacing of 17 units across the core, XMP1 and XMP2 are placed
# A B B A four times on each side, each nMOS output has one unit on either
# side and each pMOS output four, at the same distances from the centre. The
# sense units XSTN and XOKP take the row ends, because their trip points need
# no close match.
set matched(n) {DUM STN STN OPQ OPD OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 MN2 MN2 MN2
    MN2 MN2 MN2 MN2 MN2 MN1 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2
    MN2 MN2 MN2 MN2 MN2 MN2 MN1 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2 |
    MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN1 MN2 MN2 MN2 MN2 MN2 MN2 MN2
    MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN1 MN2 MN2 MN2 MN2 MN2 MN2
    MN2 MN2 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OPD OPQ STN DUM}
set matched(p) {DUM OKP OKP ONQ OND ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ONQ OND ON8
    ON7 ON6 ON5 ON4 ON3 ON2 ON1 ONQ OND ON8 ON7 ON6 ON5 ON4 ON3 ON2
    ON1 ONQ OND ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 MP1 MP2 MP2 MP1 MP1
    MP2 MP2 MP1 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 | MP1 MP2 MP2 MP1
    MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 ON1 ON2 ON3 ON4
    ON5 ON6 ON7 ON8 OND ONQ ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 OND ONQ
    ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 OND ONQ ON1 ON2 ON3 ON4 ON5 ON6
    ON7 ON8 OND ONQ OKP OKP DUM}

# Roles of the units: role, gate, drain, source
set units {
    MN1 {corediode ng ng VSS}
    MN2 {corewide ng pg sr}
    STN {startsense ng x VSS}
    MP1 {corep pg pg VDD}
    MP2 {corep pg ng VDD}
    OKP {oksense pg z VDD}
}
set outputs {1 2 3 4 5 6 7 8 D Q}
foreach k $outputs {
    lappend units OP$k [list outp ng IBP$k VSS] ON$k [list outn pg IBN$k VDD]
}

# Check that the rows hold every unit of the sizes table
foreach {name entry} $units {
    set role [lindex $entry 0]
    set need [expr {[layout::size $sizes $role nf] * [layout::size $sizes $role m]}]
    set have [llength [lsearch -all -exact [concat $matched(n) $matched(p)] $name]]
    if {$have != $need} {
        error "X$name: the rows hold $have units, the sizes table gives $need"
    }
}

# Describe the units of a matched row
proc bias_row {kind row} {
    global sizes units
    set rail [dict get {n VSS p VDD} $kind]
    set dummy [dict get {n corediode p corep} $kind]
    set side left
    set items {}
    array set count {}
    foreach name $row {
        if {$name eq "|"} {
            set side right
            continue
        }
        if {$name eq "DUM"} {
            set inst D[string toupper $kind][expr {$side eq "left" ? 1 : 2}]
            lappend items [layout::role_dummy $sizes $dummy $inst $kind $rail $side]
            continue
        }
        lassign [dict get $units $name] role gate drain source
        set inst X${name}_[incr count($name)]
        set nets [expr {$side eq "left" ? [list $source $drain] : [list $drain $source]}]
        set parts [expr {[layout::size $sizes $role nf] * [layout::size $sizes $role m]}]
        lappend items [layout::part $sizes $role $inst $kind $gate $nets $side $parts]
    }
    return $items
}

# Logic at the left ends of the rows
#
# EN, BIASOK, the bias-good stack and the start-up all meet at the left
# edge, so the logic and the start-up pull-up sit there, next to them.
set nleft [list \
    [layout::part $sizes logicn XI3N n x {VSS BIASOK} left] \
    [layout::part $sizes logicn XI2N n ok1 {VSS BIASOK} left] \
    [layout::part $sizes oklogicn XI1N n z {VSS ok1} left] \
    [layout::part $sizes okclear XOKC n enb {VSS z} left] \
    [layout::part $sizes logicn XENN n EN {VSS enb} left] \
    [layout::part $sizes startclear XSTC n enb {VSS x} left] \
    [layout::part $sizes startinject XSTI n x {VSS pg} left] \
    [layout::part $sizes downn XDNN n enb {VSS ng} left]]

set pleft [list \
    [layout::part $sizes startpullup XSTU p VSS {VDD pux} left] \
    [layout::part $sizes startswitch XSTS p enb {pux x} left] \
    [layout::part $sizes logicp XI3P p x {nor1 BIASOK} left] \
    [layout::part $sizes logicp XI2P p ok1 {nor1 VDD} left] \
    [layout::part $sizes oklogicp XI1P p z {VDD ok1} left] \
    [layout::part $sizes logicp XENP p EN {VDD enb} left] \
    [layout::part $sizes downp XDNP p EN {VDD pg} left]]

# Plan the rows: nMOS facing up from the lower rail, pMOS facing down
set plan(n) [layout::row_plan n up VSS [concat $nleft [bias_row n $matched(n)]]]
set plan(p) [layout::row_plan p down VDD [concat $pleft [bias_row p $matched(p)]]]

# Find the centre line of a matched row from its dummies
proc bias_centre {plan kind} {
    set xs {}
    foreach pin [dict get $plan pins] {
        if {[dict get $pin kind] eq "column" && [dict get $pin inst] in [list D[string toupper $kind]1 D[string toupper $kind]2]} {
            lappend xs [dict get $pin x]
        }
    }
    return [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
}

set rail $layout::rule(rail)
set space $layout::rule(m1_space)
set gapr $layout::rule(rail_gap)
set grow $layout::rule(well)
set half [expr {$layout::rule(stub) / 2}]
set ring_left [$u 0.2]
set bottom_rail $ring_left

# Load stack of the bias-good detector, upright at the left edge
#
# The devices stand side by side, each turned by 90 degrees, and are joined
# in series at alternate ends. The first device's z end and the last
# device's VSS end are both at the bottom. Its gates are joined by a bar
# across the lower end, which is kept below the channel.
set stack_count [layout::size $sizes okload nf]
if {[layout::size $sizes okload m] != 1} {
    error "okload: the stack is drawn as one series chain, so its m must be 1"
}
set stack_cell [layout::mos_cell n [layout::size $sizes okload w] [layout::size $sizes okload l] 1 top]
set stack_info [layout::cell_info $stack_cell]
if {$stack_count % 2} {
    error "okload: an odd count would end the stack at the top"
}

# Turn each device by 90 degrees clockwise: a cell point (x, y) lands at (y, -x)
lassign [dict get $stack_info diff] dx1 dy1 dx2 dy2
lassign [lindex [dict get $stack_info columns] end] cx1 cy1 cx2 cy2
lassign [lindex [dict get $stack_info gates] 0] gx1 gy1 gx2 gy2
set column_y [expr {($cx1 + $cx2) / 2}]
set gate_x [expr {($gy1 + $gy2) / 2}]
set stack_pitch [$u 1.4]
set stack_reach [expr {$dx2 + [$u 0.05]}]
set zx [expr {$ring_left + $rail + [$u 0.7]}]
set stackx [expr {$zx + $half + [$u 0.5] - $dy1}]
set stacky [expr {$bottom_rail + $rail + [$u 0.7] + $stack_reach}]
set last [expr {$stackx + ($stack_count - 1) * $stack_pitch}]
set stack_en [expr {$last + $gate_x + [$u 0.6]}]
set stack_bar [expr {$stacky - $column_y + [$u 0.6]}]

# Place the resistor with a dummy segment on each side, right of the stack
#
# The middle segment's lower head is sr and its strap climbs over the
# segment into the channel, so the upper heads are kept above the channel
# and all of them go to VSS on the upper rail. The dummies' lower heads go
# to the lower rail.
set resistor [layout::res_cell [layout::size $sizes resistor w] [layout::size $sizes resistor l] 3]
if {[layout::size $sizes resistor nf] * [layout::size $sizes resistor m] != 1} {
    error "resistor: one segment is drawn between the dummies, so its nf and m must be 1"
}
set head_low [lindex [dict get $resistor lower] 0]
set head_high [lindex [dict get $resistor upper] 0]
set res_left [expr {$stack_en + $half + [$u 1.2]}]
set resx [expr {$res_left - [lindex $head_low 0]}]
set res_right [expr {$resx + [lindex [dict get $resistor lower] end 2]}]
set srx [expr {$resx + ([lindex [dict get $resistor lower] 1 0] + [lindex [dict get $resistor lower] 1 2]) / 2}]

# Centre both rows on one line, right of the stack and the resistor
set block_right [expr {$res_right + [$u 1.2]}]
set clear [expr {$rail + [$u 0.5]}]
set slide [$u 0.4]
set centre [expr {max($block_right + [$u 0.5] + [bias_centre $plan(n) n], \
    $block_right + [$u 0.6] + $clear + $slide + [bias_centre $plan(p) p])}]
foreach kind {n p} {
    set origin($kind) [expr {$centre - [bias_centre $plan($kind) $kind]}]
}
set well_left [expr {$origin(p) - $slide - $clear}]
set well_right [expr {$origin(p) + [dict get $plan(p) width] + $slide + $clear}]
set ring_right [expr {max($origin(n) + [dict get $plan(n) width] + $clear, $well_right + [$u 0.7]) + $rail}]

# Ports and ties that the channel carries
#
# The gate of the start-up pull-up goes to VSS on a track that ends on the
# left side of the substrate ring.
set fixed {}
foreach net {EN BIASOK} {
    lappend fixed [dict create net $net x 0 kind port inst port index 0 side none hold 0]
}
lappend fixed [dict create net VSS x [expr {$ring_left + $rail / 2}] kind port inst tie index 0 side none hold 0]

# Straps that climb from the stack and the resistor
set lowhead [lindex [dict get $resistor lower] 1]
set resy [expr {$bottom_rail + $rail + [$u 0.6] - [lindex $head_low 1]}]
set block [list \
    [dict create net z x $zx kind block inst XOKD1 index 0 side bottom hold 0 y [expr {$stacky - $column_y}]] \
    [dict create net EN x $stack_en kind block inst XOKD1 index -1 side bottom hold 0 y $stack_bar] \
    [dict create net sr x $srx kind res inst XR index 0 side bottom hold 0 \
        y [expr {$resy + ([lindex $lowhead 1] + [lindex $lowhead 3]) / 2}]]]

# Route the channel, sliding the pMOS row by up to 0.4 um
set best ""
for {set step 0} {abs($step) * [$u 0.05] <= $slide} {set step [expr {$step > 0 ? -$step : 1 - $step}]} {
    set offset [expr {$step * [$u 0.05]}]
    set trial [concat $fixed $block \
        [layout::row_channel_pins $plan(n) $origin(n)] \
        [layout::row_channel_pins $plan(p) [expr {$origin(p) + $offset}]]]
    if {[catch {layout::channel_assign A $trial} result]} continue
    if {$best eq "" || [dict get $result count] < [dict get $best count]} {
        set best $result
        set best_offset $offset
    }
}
if {$best eq ""} {
    error "the channel cannot be routed: $result"
}
set route $best
set origin(p) [expr {$origin(p) + $best_offset}]
set tracks [dict get $route count]
puts "layout: channel holds $tracks tracks, pMOS row moved by [layout::um $best_offset] um"

# Stack the rows from the bottom
#
# The gate bar of the load stack and the resistor's lower heads must stay
# under the channel, its upper heads above it.
set edge(n) [expr {$bottom_rail + $rail + $gapr + [dict get $plan(n) height]}]
set lowA [expr {max($edge(n) + [layout::row_reach $plan(n)], \
    $stack_bar + $layout::rule(mcon_pad) / 2, $resy + [lindex $lowhead 3]) + $space}]
set topA [expr {$lowA + [layout::channel_height $tracks]}]
set resy [expr {max($resy, $topA + $space - [lindex $head_high 1])}]
set res_top [expr {$resy + [lindex $head_high 3]}]
set reach_p [layout::row_reach $plan(p)]
set edge(p) [expr {$topA + $space + $reach_p}]
set vdd_rail [expr {$edge(p) + [dict get $plan(p) height] + $gapr}]
set well_bottom [expr {$edge(p) - $reach_p - [$u 0.15] - $rail}]
set well_top [expr {$vdd_rail + $rail}]
set top_rail [expr {max($well_top + $grow + [$u 0.6], $res_top + [$u 0.6])}]
set ring_top [expr {$top_rail + $rail}]

# Substrate ring on VSS
layout::ring psubdiff $ring_left $bottom_rail $ring_right $ring_top $rail

# Well ring on VDD, its top side under the pMOS rail
layout::ring nsubdiff $well_left $well_bottom $well_right $well_top $rail
layout::rect nwell [expr {$well_left - $grow}] [expr {$well_bottom - $grow}] \
    [expr {$well_right + $grow}] [expr {$well_top + $grow}]

# Rows
set drawn(n) [layout::row_draw $plan(n) $origin(n) $edge(n) [expr {$bottom_rail + $rail}]]
set drawn(p) [layout::row_draw $plan(p) $origin(p) $edge(p) $vdd_rail]

# Load stack
set column_h [expr {[lindex [dict get $stack_info columns] 0 2] - [lindex [dict get $stack_info columns] 0 0]}]
for {set index 0} {$index < $stack_count} {incr index} {
    set x [expr {$stackx + $index * $stack_pitch}]
    box values $x $stacky $x $stacky
    getcell $stack_cell 90 child 0 0 parent $x $stacky
    identify XOKD[expr {$index + 1}]

    # gate contact on the bar
    layout::rect_at mcon [expr {$x + $gate_x}] $stack_bar $layout::rule(mcon) $layout::rule(mcon)

    # join to the next device at alternate ends
    if {$index + 1 < $stack_count} {
        set y [expr {$index % 2 ? $stacky - $column_y : $stacky + $column_y}]
        layout::rect metal1 [expr {$x + $dy1}] [expr {$y - $column_h / 2}] \
            [expr {$x + $stack_pitch + $dy2}] [expr {$y + $column_h / 2}]
    }
}
layout::rect metal1 [expr {$stackx + $gate_x - $half}] [expr {$stack_bar - $layout::rule(mcon_pad) / 2}] \
    [expr {$stack_en + $half}] [expr {$stack_bar + $layout::rule(mcon_pad) / 2}]
set low [expr {$stacky - $column_y}]
layout::rect metal1 [expr {$zx - $half}] [expr {$low - $column_h / 2}] \
    [expr {$stackx + $dy2}] [expr {$low + $column_h / 2}]
layout::rect metal1 [expr {$last + $dy1}] [expr {$bottom_rail + $rail}] [expr {$last + $dy2}] $low

# Resistor, every upper head and the dummies' lower heads on VSS
box values $resx $resy $resx $resy
getcell [dict get $resistor name] child 0 0 parent $resx $resy
identify XR
foreach index {0 1 2} {
    lassign [lindex [dict get $resistor upper] $index] x1 - x2 y2
    layout::rect metal1 [expr {$resx + $x1}] [expr {$resy + $y2}] [expr {$resx + $x2}] $top_rail
}
foreach index {0 2} {
    lassign [lindex [dict get $resistor lower] $index] x1 y1 x2
    layout::rect metal1 [expr {$resx + $x1}] [expr {$bottom_rail + $rail}] [expr {$resx + $x2}] [expr {$resy + $y1}]
}

# Channel
set channel_pins [concat $fixed $block]
foreach kind {n p} {
    foreach pin $drawn($kind) {
        if {[dict get $pin to] eq "channel"} {lappend channel_pins $pin}
    }
}
set trackof [layout::channel_draw $route $topA $channel_pins]

# Supply rails
#
# The substrate ring carries VSS on metal1 and metal2 all round, except
# where EN and BIASOK leave the cell; there its left side keeps metal1 only.
set keep_out [expr {$layout::rule(track) / 2 + $space + $layout::rule(via1) / 2}]
set gaps {}
foreach net {EN BIASOK} {
    set y [dict get $trackof $net]
    lappend gaps [list [expr {$y - $keep_out}] [expr {$y + $keep_out}]]
}
layout::rail $ring_left $bottom_rail $ring_right [expr {$bottom_rail + $rail}]
layout::rail $ring_left $top_rail $ring_right $ring_top
layout::rail $ring_left $bottom_rail [expr {$ring_left + $rail}] $ring_top $gaps
layout::rail [expr {$ring_right - $rail}] $bottom_rail $ring_right $ring_top
layout::rail $well_left $vdd_rail $well_right $well_top

# Tie the VSS track to the ring
#
# The track may end beside EN or BIASOK, where the ring has no metal2, so
# the via gets a metal2 pad of its own.
foreach pin $fixed {
    if {[dict get $pin net] ne "VSS"} continue
    set x [dict get $pin x]
    set y [dict get $trackof VSS]
    layout::via1_at $x $y
    layout::rect_at metal2 $x $y $layout::rule(via1_pad) $layout::rule(via1_pad)
}

# Outputs, each on metal3 from its track up to the upper edge
#
# An IBN output leaves beside its left unit and an IBP output beside its
# right unit, so the twenty ports spread along the edge in order.
set label [$u 0.26]
set line [$u 0.4]
set shift [$u 0.5]
set index 5
foreach prefix {IBN IBP} kind {p n} {
    foreach k $outputs {
        set net $prefix$k
        set xs {}
        foreach pin $drawn($kind) {
            if {[dict get $pin net] eq $net && [dict get $pin kind] eq "column"} {
                lappend xs [dict get $pin x]
            }
        }
        if {$prefix eq "IBN"} {
            set x [expr {[tcl::mathfunc::min {*}$xs] + $shift}]
        } else {
            set x [expr {[tcl::mathfunc::max {*}$xs] - $shift}]
        }
        set y [dict get $trackof $net]
        layout::rect_at metal2 $x $y [expr {$layout::rule(via2) + [$u 0.1]}] $layout::rule(via2)
        layout::rect_at via2 $x $y $layout::rule(via2) $layout::rule(via2)
        set half [expr {$line / 2}]
        layout::rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $ring_top
        set port($net) [list $x $index]
        incr index
    }
}

# Ports, in the schematic's order
layout::pin_label VDD 1 metal2 $well_left $vdd_rail [expr {$well_left + $label}] $well_top
layout::pin_label VSS 2 metal2 $ring_left $bottom_rail [expr {$ring_left + $label}] [expr {$bottom_rail + $rail}]
foreach net {EN BIASOK} index {3 4} {
    set y [dict get $trackof $net]
    set half [expr {$layout::rule(track) / 2}]
    layout::pin_label $net $index metal2 0 [expr {$y - $half}] $label [expr {$y + $half}]
}
foreach prefix {IBN IBP} {
    foreach k $outputs {
        lassign $port($prefix$k) x index
        set half [expr {$line / 2}]
        layout::pin_label $prefix$k $index metal3 [expr {$x - $half}] [expr {$ring_top - $line}] \
            [expr {$x + $half}] $ring_top
    }
}
