[library
layout = "build/gds/{cell}.gds
cells = ["si_memcell",
