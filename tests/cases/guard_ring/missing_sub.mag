magic
tech sky130A
timestamp 0
<< nmos >>
rect 140 100 155 150
<< ndiff >>
rect 100 100 140 150
rect 155 100 200 150
<< psubdiff >>
rect 0 0 300 30
rect 0 220 300 250
rect 0 30 30 220
rect 270 30 300 220
use gr_absent_child child_0
timestamp 0
transform 1 0 100 0 1 100
box 0 0 10 10
<< end >>
