magic
tech nokit
timestamp 0
<< psubdiff >>
rect 0 0 300 30
<< ndiff >>
rect 100 100 140 150
<< end >>
