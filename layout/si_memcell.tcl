# si_memcell layout

set sizes [layout::read_params [file join $layout::root xschem si_memcell.params]]
set u layout::u

# Rows, left to right
#
# Each row mirrors about the cell's centre line: the positive half sits on
# the left and the negative half on the right. The memory pair is split into
# two halves placed A B B A, with dummies beside it and at every row end.
#
# The clocked devices of the lower nMOS row take their gate contacts on the
# rail side, so that PHI, PHIB and RST run in a channel of their own under
# that row and share none with the memory gates. One femtofarad from a clock
# edge onto C_H shifts the stored current by about 0.5 uA.
#
# The trim switches XTRH and XTRS sit outside the dummies at the ends of that
# row, XTRS on the right beside the cmfb feed-through, so that the cmfb strap
# stays short and the trimg track runs below the memory-gate tracks.
set ntop [list \
    [layout::role_dummy $sizes sink DNT1 n VSS left] \
    [layout::part $sizes sink XSNKP n IBN {VSS sinkp} left] \
    [layout::part $sizes biasn XBN n IBN {VSS IBN} left] \
    [layout::part $sizes caspgen XCPS n IBN {VSS vcasp} left] \
    [layout::part $sizes casndiode XCND n vcasn {VSS vcasn} right] \
    [layout::part $sizes cmref XCMR n IBN {VSS cmsense} right] \
    [layout::part $sizes cmload XCMN n cmfb {VSS cmfb} right] \
    [layout::part $sizes sink XSNKN n IBN {VSS sinkn} right] \
    [layout::role_dummy $sizes sink DNT2 n VSS right]]

set pupper [list \
    [layout::role_dummy $sizes source DPU1 p VDD left] \
    [layout::part $sizes source XSRCP p IBP {VDD srcp} left] \
    [layout::part $sizes biasp XBP p IBP {VDD IBP} left] \
    [layout::part $sizes casngen XCNS p IBP {VDD vcasn} left] \
    [layout::part $sizes caspdiode XCPD p vcasp {VDD vcasp} right] \
    [layout::part $sizes cmdiode XCMD p cmsense {VDD cmsense} right] \
    [layout::part $sizes cmmirror XCMM p cmsense {VDD cmfb} right] \
    [layout::part $sizes source XSRCN p IBP {VDD srcn} right] \
    [layout::role_dummy $sizes source DPU2 p VDD right]]

set plower [list \
    [layout::role_dummy $sizes regulator DPL1 p VDD left] \
    [layout::part $sizes regulator XREGP p drainp {VDD regp} left 1 hold] \
    [layout::part $sizes sense XSENP p gatep {VDD cmsense} left] \
    [layout::part $sizes sourcecas XSRCCP p vcasp {srcp INP} left] \
    [layout::role_dummy $sizes memory DPL2 p VDD left] \
    [layout::part $sizes memory XMEMP_A p gatep {VDD drainp} left 2] \
    [layout::part $sizes memory XMEMN_A p gaten {VDD drainn} left 2] \
    [layout::part $sizes memory XMEMN_B p gaten {VDD drainn} right 2] \
    [layout::part $sizes memory XMEMP_B p gatep {VDD drainp} right 2] \
    [layout::role_dummy $sizes memory DPL3 p VDD right] \
    [layout::part $sizes sourcecas XSRCCN p vcasp {srcn INN} right] \
    [layout::part $sizes sense XSENN p gaten {VDD cmsense} right] \
    [layout::part $sizes regulator XREGN p drainn {VDD regn} right 1 hold] \
    [layout::role_dummy $sizes regulator DPL4 p VDD right]]

set nbottom [list \
    [layout::part $sizes trimswitch XTRH n PHIB {IBN trimg} left 1 far] \
    [layout::role_dummy $sizes trim DNB1 n VSS left] \
    [layout::part $sizes trim XTRMP n trimg {VSS sinkp} left] \
    [layout::part $sizes regload XRLP n IBN {VSS regp} left] \
    [layout::part $sizes sinkcas XSKCP n vcasn {sinkp drainp} left] \
    [layout::part $sizes fold XCASP n regp {drainp INP} left] \
    [layout::part $sizes switch XSWP n PHI {gatep INP} right 1 far] \
    [layout::part $sizes dummy XDUMP n PHIB {gatep gatep} left 1 far] \
    [layout::part $sizes reset XRST n RST {gatep gaten} left 1 far] \
    [layout::part $sizes dummy XDUMN n PHIB {gaten gaten} right 1 far] \
    [layout::part $sizes switch XSWN n PHI {INN gaten} left 1 far] \
    [layout::part $sizes fold XCASN n regn {drainn INN} right] \
    [layout::part $sizes sinkcas XSKCN n vcasn {sinkn drainn} right] \
    [layout::part $sizes regload XRLN n IBN {VSS regn} right] \
    [layout::part $sizes trim XTRMN n trimg {sinkn VSS} right] \
    [layout::role_dummy $sizes trim DNB2 n VSS right] \
    [layout::part $sizes trimswitch XTRS n PHI {trimg cmfb} right 1 far]]

# Plan the rows
set plan(ntop) [layout::row_plan n down VSS $ntop]
set plan(pupper) [layout::row_plan p up VDD $pupper]
set plan(plower) [layout::row_plan p down VDD $plower]
set plan(nbottom) [layout::row_plan n up VSS $nbottom]

# Sort the nets that both channels need to the left or right side
#
# Rows are centred on x = 0 here. Nets left of the centre line take a
# feed-through column on the left, the others on the right.
foreach {channel rows} {A {ntop pupper} B {plower nbottom}} {
    set nets($channel) {}
    foreach row $rows {
        foreach pin [layout::row_channel_pins $plan($row) [expr {-[dict get $plan($row) width] / 2}]] {
            dict lappend where($channel) [dict get $pin net] [dict get $pin x]
            if {[dict get $pin net] ni $nets($channel)} {lappend nets($channel) [dict get $pin net]}
        }
    }
}
set feeds {left {} right {}}
foreach net $nets(A) {
    if {$net ni $nets(B)} continue
    set xs [concat [dict get $where(A) $net] [dict get $where(B) $net]]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    dict lappend feeds [expr {$mean < 0 ? "left" : "right"}] $net
}

# Lay out x from the edge: substrate ring, feed-through zone, well ring
set rail $layout::rule(rail)
set pitch $layout::rule(pitch)
set ring_left [$u 0.2]
set first [expr {$ring_left + $rail + $layout::rule(m1_space) + $layout::rule(via1) / 2 + $layout::rule(track_end)}]
set count [expr {max(1, [llength [dict get $feeds left]], [llength [dict get $feeds right]])}]
set zone [expr {$first + ($count - 1) * $pitch + $layout::rule(stub) / 2}]
set well_left [expr {$zone + [$u 0.25]}]

# Find the half width that the rows need, with room to slide the n rows
set slide [$u 0.4]
set clear [expr {$rail + [$u 0.5]}]
set half 0
foreach row {ntop nbottom} {
    set half [expr {max($half, [dict get $plan($row) width] / 2 + $slide + $ring_left + $clear)}]
}
foreach row {pupper plower} {
    set half [expr {max($half, [dict get $plan($row) width] / 2 + $well_left + $clear)}]
}

# Place the hold capacitors side by side
#
# The left one is mirrored so that both bottom-plate contacts face outwards
# and both top plates face the gap, where the gate islands come down. The
# gap keeps every island 1.34 um from the capacitor layer (capm.11), and
# grows when the rows need more width than the capacitors.
if {[layout::size $sizes hold nf] * [layout::size $sizes hold m] != 1} {
    error "hold: one capacitor is drawn per half, so its nf and m must be 1"
}
set hold [layout::mim_cell [layout::size $sizes hold w] [layout::size $sizes hold l]]
lassign [dict get $hold plate] px1 py1 px2 py2
lassign [dict get $hold capm] cx1 cy1 cx2 cy2
set island [$u 0.4]
set gap [expr {2 * [$u 1.34] + 2 * $island + [$u 0.3] + [$u 0.1]}]
set gap [expr {max($gap, 2 * ($half - $px2 + $cx1))}]
set gap [expr {$gap + $gap % 2}]
set leftx $px2
set capm_left [expr {$leftx - $cx1}]
set rightx [expr {$capm_left + $gap - $cx1}]
set width [expr {$rightx + $px2}]
set centre [expr {$capm_left + $gap / 2}]
set islandp [expr {$centre - [$u 0.15] - $island / 2}]
set islandn [expr {$centre + [$u 0.15] + $island / 2}]
set ring_right [expr {$width - $ring_left}]
set well_right [expr {$width - $well_left}]
foreach row {ntop pupper plower nbottom} {
    set origin($row) [expr {$centre - [dict get $plan($row) width] / 2}]
}

# Assign feed-through columns, outermost first
set fixed(A) {}
set fixed(B) {}
set fixed(C) {}
foreach side {left right} {
    set index 0
    foreach net [dict get $feeds $side] {
        set offset [expr {$first + $index * $pitch}]
        set x [expr {$side eq "left" ? $offset : $width - $offset}]
        lappend fixed(A) [dict create net $net x $x kind feed inst feed index 0 side bottom hold 0]
        lappend fixed(B) [dict create net $net x $x kind feed inst feed index 0 side top hold 0]
        incr index
    }
}

# Ports that leave on a track, and the gate islands
set edge_ports {IBN left A IBP right A INP left B INN right B PHI left C PHIB right C RST left C}
foreach {net side channel} $edge_ports {
    set x [expr {$side eq "left" ? 0 : $width}]
    lappend fixed($channel) [dict create net $net x $x kind port inst port index 0 side none hold 0]
}
lappend fixed(B) [dict create net gatep x $islandp kind island inst island index 0 side none hold 0]
lappend fixed(B) [dict create net gaten x $islandn kind island inst island index 0 side none hold 0]

# Route the channels, sliding each n row by up to 0.4 um
#
# Straps that meet across a channel add constraints between tracks, so the
# n row is moved sideways to the offset that needs the fewest tracks. The
# memory gates keep two tracks between them and INP or INN, because the step
# of the folded nodes at the start of the hold phase couples onto C_H too.
# The same holds for trimg and cmfb, which XTRS and XTRH switch over at that edge.
set apart {
    {gatep INP} {gatep INN} {gaten INP} {gaten INN}
    {gatep trimg} {gaten trimg} {gatep cmfb} {gaten cmfb}
}
foreach {channel shifted kept} {A ntop pupper B nbottom plower} {
    set best ""
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8} {
        set offset [expr {$step * [$u 0.05]}]
        set trial [concat $fixed($channel) \
            [layout::row_channel_pins $plan($kept) $origin($kept)] \
            [layout::row_channel_pins $plan($shifted) [expr {$origin($shifted) + $offset}]]]
        if {[catch {layout::channel_assign $channel $trial $apart} result]} continue
        if {$best eq "" || [dict get $result count] < [dict get $best count]} {
            set best $result
            set best_offset $offset
        }
    }
    if {$best eq ""} {
        error "channel $channel cannot be routed: $result"
    }
    set route($channel) $best
    set origin($shifted) [expr {$origin($shifted) + $best_offset}]
    set tracks($channel) [expr {max(2, [dict get $best count])}]
    puts "layout: channel $channel holds $tracks($channel) tracks, $shifted moved by [layout::um $best_offset] um"
}

# Route the clock channel under the lower nMOS row
set route(C) [layout::channel_assign C [concat $fixed(C) \
    [layout::row_channel_pins $plan(nbottom) $origin(nbottom) far]]]
set tracks(C) [expr {max(2, [dict get $route(C) count])}]
puts "layout: channel C holds $tracks(C) tracks"

# Stack the rows from the bottom
set space $layout::rule(m1_space)
set gapr $layout::rule(rail_gap)
set bottom_rail [$u 0.2]
set lowC [expr {$bottom_rail + $rail + $space}]
set topC [expr {$lowC + [layout::channel_height $tracks(C)]}]
set edge(nbottom) [expr {$topC + $space + [layout::row_depth $plan(nbottom)]}]
set lowB [expr {$edge(nbottom) + [layout::row_reach $plan(nbottom)] + $space}]
set topB [expr {$lowB + [layout::channel_height $tracks(B)]}]
set edge(plower) [expr {$topB + $space + [layout::row_reach $plan(plower)]}]
set middle_rail [expr {$edge(plower) + [dict get $plan(plower) height] + $gapr}]
set edge(pupper) [expr {$middle_rail + $rail + $gapr + [dict get $plan(pupper) height]}]
set lowA [expr {$edge(pupper) + [layout::row_reach $plan(pupper)] + $space}]
set topA [expr {$lowA + [layout::channel_height $tracks(A)]}]
set edge(ntop) [expr {$topA + $space + [layout::row_reach $plan(ntop)]}]
set top_rail [expr {$edge(ntop) + [dict get $plan(ntop) height] + $gapr}]
set height [expr {$top_rail + $rail + [$u 0.2]}]

# Substrate ring on VSS
set ring_top [expr {$top_rail + $rail}]
layout::ring psubdiff $ring_left $bottom_rail $ring_right $ring_top $rail

# Well ring on VDD, its sides across the channels
set reach_low [layout::row_reach $plan(plower)]
set reach_up [layout::row_reach $plan(pupper)]
set well_bottom [expr {$edge(plower) - $reach_low - [$u 0.15] - $rail}]
set well_top [expr {$edge(pupper) + $reach_up + [$u 0.15] + $rail}]
layout::ring nsubdiff $well_left $well_bottom $well_right $well_top $rail
layout::tap_strip nsubdiff $well_left $middle_rail $well_right [expr {$middle_rail + $rail}]
set grow $layout::rule(well)
layout::rect nwell [expr {$well_left - $grow}] [expr {$well_bottom - $grow}] \
    [expr {$well_right + $grow}] [expr {$well_top + $grow}]

# Rows
foreach {row rail_edge} [list \
        nbottom [expr {$bottom_rail + $rail}] \
        plower $middle_rail \
        pupper [expr {$middle_rail + $rail}] \
        ntop $top_rail] {
    set drawn($row) [layout::row_draw $plan($row) $origin($row) $edge($row) $rail_edge]
}

# Channels, with feed-throughs joined across the p rows
foreach {channel top rows to} [list A $topA {ntop pupper} channel B $topB {plower nbottom} channel \
        C $topC nbottom far] {
    set channel_pins {}
    foreach pin $fixed($channel) {
        if {[dict get $pin kind] eq "feed"} {
            dict set pin y [expr {$channel eq "A" ? $topB : $lowA}]
        }
        lappend channel_pins $pin
    }
    foreach row $rows {
        foreach pin $drawn($row) {
            if {[dict get $pin to] eq $to} {lappend channel_pins $pin}
        }
    }
    set trackof($channel) [layout::channel_draw $route($channel) $top $channel_pins]
}

# Regulator feedback wires
#
# The router holds back the gate straps of both regulators, so that each
# feedback wire is drawn by its own block here.

# Feed the memory drain back to the gate of XREGP
layout::wire_held XREGP

# Feed the memory drain back to the gate of XREGN
layout::wire_held XREGN

# Supply rails
#
# The substrate ring carries VSS on metal1 and metal2 all round, except
# where a port track leaves the cell; there its sides keep metal1 only.
set keep_out [expr {$layout::rule(track) / 2 + $space + $layout::rule(via1) / 2}]
set gaps {left {} right {}}
foreach {net side channel} $edge_ports {
    set y [dict get $trackof($channel) $net]
    dict lappend gaps $side [list [expr {$y - $keep_out}] [expr {$y + $keep_out}]]
}
foreach side {left right} {
    dict lappend gaps $side [list [expr {$middle_rail - $space - [$u 0.05]}] [expr {$middle_rail + $rail + $space + [$u 0.05]}]]
}
layout::rail $ring_left $bottom_rail $ring_right [expr {$bottom_rail + $rail}]
layout::rail $ring_left $top_rail $ring_right $ring_top
set pieces(left) [layout::rail $ring_left $bottom_rail [expr {$ring_left + $rail}] $ring_top [dict get $gaps left]]
set pieces(right) [layout::rail [expr {$ring_right - $rail}] $bottom_rail $ring_right $ring_top [dict get $gaps right]]
layout::rail $well_left $middle_rail $well_right [expr {$middle_rail + $rail}]
layout::rect metal2 0 $middle_rail $width [expr {$middle_rail + $rail}]

# Hold capacitors, centred on the cell height
set capy [expr {$height / 2 - ($cy1 + $cy2) / 2}]
set chp [layout::mim_place XCHP $hold $leftx $capy h]
set chn [layout::mim_place XCHN $hold $rightx $capy 0]

# Tie the bottom plates to the substrate ring through via2
foreach side {left right} cap [list $chp $chn] {
    lassign [dict get $cap plate] x1 y1 x2 y2
    set x [expr {$side eq "left" ? $ring_left + $rail / 2 : $ring_right - $rail / 2}]
    set half [expr {$layout::rule(via2) / 2}]
    foreach piece $pieces($side) {
        lassign $piece a b
        set a [expr {max($a, $y1 + [$u 0.1]) + [$u 0.05]}]
        set b [expr {min($b, $y2 - [$u 0.1]) - [$u 0.05]}]
        if {$b - $a < $layout::rule(via2)} continue
        layout::rect via2 [expr {$x - $half}] $a [expr {$x + $half}] $b
    }
}

# Bring the top plates down to the gates through metal3 islands
foreach net {gatep gaten} x [list $islandp $islandn] cap [list $chp $chn] {
    set y [dict get $trackof(B) $net]
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    set via_y [expr {min(max($y + [$u 1.2], $ty1 + [$u 0.4]), $ty2 - [$u 0.4])}]
    set half [expr {$island / 2}]
    set low [expr {min($y, $via_y) - [$u 0.2]}]
    set high [expr {max($y, $via_y) + [$u 0.2]}]
    layout::rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    layout::rect_at metal2 $x $y [expr {$layout::rule(via2) + [$u 0.1]}] $layout::rule(via2)
    layout::rect_at via2 $x $y $layout::rule(via2) $layout::rule(via2)
    layout::rect_at via3 $x $via_y $layout::rule(via3) $layout::rule(via3)
    set reach [expr {$layout::rule(via3) / 2 + [$u 0.005]}]
    if {$net eq "gatep"} {
        layout::rect metal4 [expr {$tx2 - [$u 0.2]}] [expr {$via_y - [$u 0.2]}] [expr {$x + $reach}] [expr {$via_y + [$u 0.2]}]
    } else {
        layout::rect metal4 [expr {$x - $reach}] [expr {$via_y - [$u 0.2]}] [expr {$tx1 + [$u 0.2]}] [expr {$via_y + [$u 0.2]}]
    }
}

# Ports, in the schematic's order
set label [$u 0.26]
layout::pin_label VDD 1 metal2 0 $middle_rail $label [expr {$middle_rail + $rail}]
layout::pin_label VSS 2 metal2 $ring_left $bottom_rail [expr {$ring_left + $label}] [expr {$bottom_rail + $rail}]
set index 3
foreach net {INP INN PHI PHIB IBN IBP RST} {
    foreach {name side channel} $edge_ports {
        if {$name ne $net} continue
        set y [dict get $trackof($channel) $net]
        set half [expr {$layout::rule(track) / 2}]
        set x [expr {$side eq "left" ? 0 : $width - $label}]
        layout::pin_label $net $index metal2 $x [expr {$y - $half}] [expr {$x + $label}] [expr {$y + $half}]
    }
    incr index
}
