# Limits whose row eps_g has no unit

kind = "analog"
kit = "sky130"

[[spec]]
name = "eps_s"
figure = "memcell.eps_s"
cell = "si_memcell"
max = 0.25
unit = "%"
at = {fs = 8e6}

[[spec]]
name = "eps_g"
figure = "memcell.eps_g"
cell = "si_memcell"
max = 0.35

[[spec]]
name = "eps_q"
figure = "memcell.eps_q"
cell = "si_memcell"
max = 0.35
unit = "%"

[[spec]]
name = "dr_eq7"
figure = "resonator.dr_eq7"
cell = "si_resonator"
min = 60
unit = "dB"
at = {fs = 8e6, bw = 1e4}
