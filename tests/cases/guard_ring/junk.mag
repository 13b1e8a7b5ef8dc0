magic?
<< ndiff >>
rect 0 0 one two
