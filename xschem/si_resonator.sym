v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -230 160 -230 {}
L 4 160 -230 160 230 {}
L 4 -160 230 160 230 {}
L 4 -160 -230 -160 230 {}
L 4 0 -250 0 -230 {}
B 5 -2.5 -252.5 2.5 -247.5 {name=VDD dir=inout}
T {VDD} 0 -225 0 0 0.2 0.2 {hcenter=true}
L 4 0 230 0 250 {}
B 5 -2.5 247.5 2.5 252.5 {name=VSS dir=inout}
T {VSS} 0 207 0 0 0.2 0.2 {hcenter=true}
L 4 -180 -190 -160 -190 {}
B 5 -182.5 -192.5 -177.5 -187.5 {name=INP dir=inout}
T {INP} -155 -198 0 0 0.2 0.2 {}
L 4 -180 -170 -160 -170 {}
B 5 -182.5 -172.5 -177.5 -167.5 {name=INN dir=inout}
T {INN} -155 -178 0 0 0.2 0.2 {}
L 4 160 -190 180 -190 {}
B 5 177.5 -192.5 182.5 -187.5 {name=OUTP dir=inout}
T {OUTP} 155 -198 0 1 0.2 0.2 {}
L 4 160 -170 180 -170 {}
B 5 177.5 -172.5 182.5 -167.5 {name=OUTN dir=inout}
T {OUTN} 155 -178 0 1 0.2 0.2 {}
L 4 -180 -150 -160 -150 {}
B 5 -182.5 -152.5 -177.5 -147.5 {name=PHI1 dir=in}
T {PHI1} -155 -158 0 0 0.2 0.2 {}
L 4 -180 -130 -160 -130 {}
B 5 -182.5 -132.5 -177.5 -127.5 {name=PHI1B dir=in}
T {PHI1B} -155 -138 0 0 0.2 0.2 {}
L 4 -180 -110 -160 -110 {}
B 5 -182.5 -112.5 -177.5 -107.5 {name=PHI2 dir=in}
T {PHI2} -155 -118 0 0 0.2 0.2 {}
L 4 -180 -90 -160 -90 {}
B 5 -182.5 -92.5 -177.5 -87.5 {name=PHI2B dir=in}
T {PHI2B} -155 -98 0 0 0.2 0.2 {}
L 4 -180 -70 -160 -70 {}
B 5 -182.5 -72.5 -177.5 -67.5 {name=PHI1D dir=in}
T {PHI1D} -155 -78 0 0 0.2 0.2 {}
L 4 -180 -50 -160 -50 {}
B 5 -182.5 -52.5 -177.5 -47.5 {name=PHI2D dir=in}
T {PHI2D} -155 -58 0 0 0.2 0.2 {}
L 4 -180 -30 -160 -30 {}
B 5 -182.5 -32.5 -177.5 -27.5 {name=FB dir=in}
T {FB} -155 -38 0 0 0.2 0.2 {}
L 4 -180 -10 -160 -10 {}
B 5 -182.5 -12.5 -177.5 -7.5 {name=DMP dir=in}
T {DMP} -155 -18 0 0 0.2 0.2 {}
L 4 -180 10 -160 10 {}
B 5 -182.5 7.5 -177.5 12.5 {name=RST dir=in}
T {RST} -155 2 0 0 0.2 0.2 {}
L 4 -180 30 -160 30 {}
B 5 -182.5 27.5 -177.5 32.5 {name=IBN1 dir=in}
T {IBN1} -155 22 0 0 0.2 0.2 {}
L 4 -180 50 -160 50 {}
B 5 -182.5 47.5 -177.5 52.5 {name=IBN2 dir=in}
T {IBN2} -155 42 0 0 0.2 0.2 {}
L 4 -180 70 -160 70 {}
B 5 -182.5 67.5 -177.5 72.5 {name=IBN3 dir=in}
T {IBN3} -155 62 0 0 0.2 0.2 {}
L 4 -180 90 -160 90 {}
B 5 -182.5 87.5 -177.5 92.5 {name=IBN4 dir=in}
T {IBN4} -155 82 0 0 0.2 0.2 {}
L 4 -180 110 -160 110 {}
B 5 -182.5 107.5 -177.5 112.5 {name=IBP1 dir=in}
T {IBP1} -155 102 0 0 0.2 0.2 {}
L 4 -180 130 -160 130 {}
B 5 -182.5 127.5 -177.5 132.5 {name=IBP2 dir=in}
T {IBP2} -155 122 0 0 0.2 0.2 {}
L 4 -180 150 -160 150 {}
B 5 -182.5 147.5 -177.5 152.5 {name=IBP3 dir=in}
T {IBP3} -155 142 0 0 0.2 0.2 {}
L 4 -180 170 -160 170 {}
B 5 -182.5 167.5 -177.5 172.5 {name=IBP4 dir=in}
T {IBP4} -155 162 0 0 0.2 0.2 {}
T {@symname} 60 -20 0 0 0.35 0.35 {hcenter=true}
T {@name} 165 -265 0 0 0.25 0.25 {}
