# Limits with a broken row

kind = "analog"
kit = "sky130"

[[spec]
name = "dr_eq7"
min = 60
unit = "dB
at = {fs = 8e6, bw = 1e4}
