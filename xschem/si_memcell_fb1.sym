v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 160 -40 180 -40 {}
L 4 160 40 180 40 {}
L 4 -180 -90 -160 -90 {}
L 4 -180 -60 -160 -60 {}
L 4 -180 60 -160 60 {}
L 4 -180 90 -160 90 {}
L 4 -180 -30 -160 -30 {}
L 4 -160 -140 160 -140 {}
L 4 160 -140 160 140 {}
L 4 -160 140 160 140 {}
L 4 -160 -140 -160 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 177.5 -42.5 182.5 -37.5 {name=INP dir=inout}
B 5 177.5 37.5 182.5 42.5 {name=INN dir=inout}
B 5 -182.5 -92.5 -177.5 -87.5 {name=PHI dir=in}
B 5 -182.5 -62.5 -177.5 -57.5 {name=PHIB dir=in}
B 5 -182.5 57.5 -177.5 62.5 {name=IBN dir=in}
B 5 -182.5 87.5 -177.5 92.5 {name=IBP dir=in}
B 5 -182.5 -32.5 -177.5 -27.5 {name=RST dir=in}
T {VDD} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 117 0 0 0.2 0.2 {hcenter=true}
T {INP} 155 -48 0 1 0.2 0.2 {}
T {INN} 155 32 0 1 0.2 0.2 {}
T {PHI} -155 -98 0 0 0.2 0.2 {}
T {PHIB} -155 -68 0 0 0.2 0.2 {}
T {RST} -155 -38 0 0 0.2 0.2 {}
T {IBN} -155 52 0 0 0.2 0.2 {}
T {IBP} -155 82 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.35 0.35 {hcenter=true}
T {@name} 165 -175 0 0 0.25 0.25 {}
T {tcleval(memory W/L = [memcell_size memory W] / [memcell_size memory L] nf = [memcell_size memory nf])} 0 -10 0 0 0.2 0.2 {hcenter=true layer=13}
T {tcleval(C_H W x L = [memcell_size fb1_hold w] x [memcell_size fb1_hold L] m = [memcell_size fb1_hold m])} 0 15 0 0 0.2 0.2 {hcenter=true layer=13}
T {tcleval(C_H about [expr round([memcell_size fb1_hold m] * ([memcell_size fb1_hold w] * [memcell_size fb1_hold L] * 2 + ([memcell_size fb1_hold w] + [memcell_size fb1_hold L]) * 0.38) / 10) / 100.0] pF)} 0 40 0 0 0.2 0.2 {hcenter=true layer=13}
L 4 160 70 180 70 {}
B 5 177.5 67.5 182.5 72.5 {name=FBP dir=inout}
T {FBP} 155 62 0 1 0.2 0.2 {}
L 4 160 90 180 90 {}
B 5 177.5 87.5 182.5 92.5 {name=FBN dir=inout}
T {FBN} 155 82 0 1 0.2 0.2 {}
L 4 160 110 180 110 {}
B 5 177.5 107.5 182.5 112.5 {name=ARP dir=inout}
T {ARP} 155 102 0 1 0.2 0.2 {}
L 4 160 130 180 130 {}
B 5 177.5 127.5 182.5 132.5 {name=ARN dir=inout}
T {ARN} 155 122 0 1 0.2 0.2 {}
