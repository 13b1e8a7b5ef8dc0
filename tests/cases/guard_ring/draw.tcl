# Guard-ring test layouts

set out $env(GUARD_RING_CASES)
file mkdir $out
cd $out

proc rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# Draw an nMOS or pMOS with its gate, lower left corner at (x, y)
proc mos {kind x y} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    rect $diff $x $y [expr {$x + 1.0}] [expr {$y + 0.5}]
    rect ${diff}c [expr {$x + 0.1}] [expr {$y + 0.165}] [expr {$x + 0.27}] [expr {$y + 0.335}]
    rect ${diff}c [expr {$x + 0.73}] [expr {$y + 0.165}] [expr {$x + 0.9}] [expr {$y + 0.335}]
    rect poly [expr {$x + 0.425}] [expr {$y - 0.2}] [expr {$x + 0.575}] [expr {$y + 0.7}]
}

# Draw a tap ring of four overlapping sides, with an optional gap
#
# A gap opens the bottom side at its middle. Contacts are set on the other
# three sides only, so that none fills the gap.
proc ring {kind x1 y1 x2 y2 {gap 0}} {
    set tap [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set width 0.3
    set middle [expr {($x1 + $x2) / 2.0}]
    if {$gap > 0} {
        rect $tap $x1 $y1 $middle [expr {$y1 + $width}]
        rect $tap [expr {$middle + $gap}] $y1 $x2 [expr {$y1 + $width}]
    } else {
        rect $tap $x1 $y1 $x2 [expr {$y1 + $width}]
    }
    rect $tap $x1 [expr {$y2 - $width}] $x2 $y2
    rect $tap $x1 $y1 [expr {$x1 + $width}] $y2
    rect $tap [expr {$x2 - $width}] $y1 $x2 $y2

    # set contacts along the sides at 0.34 um pitch
    for {set y [expr {$y1 + 0.4}]} {$y + 0.17 < $y2 - 0.4} {set y [expr {$y + 0.34}]} {
        rect ${tap}cont [expr {$x1 + 0.065}] $y [expr {$x1 + 0.235}] [expr {$y + 0.17}]
        rect ${tap}cont [expr {$x2 - 0.235}] $y [expr {$x2 - 0.065}] [expr {$y + 0.17}]
    }
    for {set x [expr {$x1 + 0.4}]} {$x + 0.17 < $x2 - 0.4} {set x [expr {$x + 0.34}]} {
        rect ${tap}cont $x [expr {$y2 - 0.235}] [expr {$x + 0.17}] [expr {$y2 - 0.065}]
    }
}

# Draw an n-well
proc well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# Save the cell as .mag, GDS or both
proc finish {name {formats mag}} {
    if {"mag" in $formats} {save $name}
    if {"gds" in $formats} {gds write $name.gds}
}

if {[catch {

    # both rings closed
    load gr_closed
    ring p 0 0 3 2.5
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    ring n 3.5 0 7 2.5
    mos p 4.75 1
    finish gr_closed {mag gds}

    # p-tap ring opened by one grid unit
    load gr_ptap_gap
    ring p 0 0 3 2.5 0.005
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    ring n 3.5 0 7 2.5
    mos p 4.75 1
    finish gr_ptap_gap {mag gds}

    # n-tap ring opened by one grid unit
    load gr_ntap_gap
    ring p 0 0 3 2.5
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    ring n 3.5 0 7 2.5 0.005
    mos p 4.75 1
    finish gr_ntap_gap

    # devices without rings
    load gr_no_ring
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    mos p 4.75 1
    finish gr_no_ring

    # p-tap sides that meet only at one corner point (0.3, 0.3)
    load gr_corner
    rect psubdiff 0 0.3 0.3 2.5
    rect psubdiff 0.3 0 3 0.3
    rect psubdiff 0 2.2 3 2.5
    rect psubdiff 2.7 0 3 2.5
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    ring n 3.5 0 7 2.5
    mos p 4.75 1
    finish gr_corner

    # p-tap sides that share an edge without overlapping
    load gr_abut
    rect psubdiff 0 0 0.3 2.5
    rect psubdiff 0.3 0 3 0.3
    rect psubdiff 0.3 2.2 3 2.5
    rect psubdiff 2.7 0.3 3 2.2
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    ring n 3.5 0 7 2.5
    mos p 4.75 1
    finish gr_abut

    # closed rings of the wrong kinds
    load gr_swapped
    ring n 0 0 3 2.5
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    ring p 3.5 0 7 2.5
    mos p 4.75 1
    finish gr_swapped

    # a low-threshold gate alone, outside both rings
    load gr_lvt
    ring p 0 0 3 2.5
    mos n 1 1
    well 3.3 -0.2 7.2 2.7
    ring n 3.5 0 7 2.5
    mos p 4.75 1
    rect nmoslvt 8 1 8.15 1.5
    finish gr_lvt

    # rings alone
    load gr_no_devices
    ring p 0 0 3 2.5
    well 3.3 -0.2 7.2 2.7
    ring n 3.5 0 7 2.5
    finish gr_no_devices

    # 48 nMOS and 48 pMOS in two rings
    load gr_array
    ring p 0 0 17 10
    well 17.3 -0.2 34.2 10.2
    ring n 17.5 0 34 10
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            mos n [expr {1 + 1.9 * $column}] [expr {1 + 1.4 * $row}]
            mos p [expr {18.5 + 1.9 * $column}] [expr {1 + 1.4 * $row}]
        }
    }
    finish gr_array {mag gds}

    # kit devices from the generator in painted rings, as GDS
    foreach {name gap} {gr_kit 0 gr_kit_gap 0.005} {
        load $name
        ring p 0 0 3 3 $gap
        well 3.3 -0.2 7.2 3.2
        ring n 3.5 0 7 3
        box 1um 0.6um 1um 0.6um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 xn w 1 l 0.15 nf 1 guard 0
        select clear
        load $name
        box 4.75um 0.55um 4.75um 0.55um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 xp w 1 l 0.15 nf 1 guard 0
        select clear
        load $name
        finish $name gds
    }

} message]} {
    puts "draw error: $message"
    exit 1
}
puts "draw done"
exit 0
