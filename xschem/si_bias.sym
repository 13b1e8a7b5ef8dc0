v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -260 0 -240 {}
L 4 0 240 0 260 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 40 -160 40 {}
L 4 160 -210 180 -210 {}
L 4 160 -190 180 -190 {}
L 4 160 -170 180 -170 {}
L 4 160 -150 180 -150 {}
L 4 160 -130 180 -130 {}
L 4 160 -110 180 -110 {}
L 4 160 -90 180 -90 {}
L 4 160 -70 180 -70 {}
L 4 160 -50 180 -50 {}
L 4 160 -30 180 -30 {}
L 4 160 30 180 30 {}
L 4 160 50 180 50 {}
L 4 160 70 180 70 {}
L 4 160 90 180 90 {}
L 4 160 110 180 110 {}
L 4 160 130 180 130 {}
L 4 160 150 180 150 {}
L 4 160 170 180 170 {}
L 4 160 190 180 190 {}
L 4 160 210 180 210 {}
L 4 -160 -240 160 -240 {}
L 4 160 -240 160 240 {}
L 4 -160 240 160 240 {}
L 4 -160 -240 -160 240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=VDD dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
B 5 -182.5 -42.5 -177.5 -37.5 {name=EN dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=BIASOK dir=out}
B 5 177.5 -212.5 182.5 -207.5 {name=IBN1 dir=out}
B 5 177.5 -192.5 182.5 -187.5 {name=IBN2 dir=out}
B 5 177.5 -172.5 182.5 -167.5 {name=IBN3 dir=out}
B 5 177.5 -152.5 182.5 -147.5 {name=IBN4 dir=out}
B 5 177.5 -132.5 182.5 -127.5 {name=IBN5 dir=out}
B 5 177.5 -112.5 182.5 -107.5 {name=IBN6 dir=out}
B 5 177.5 -92.5 182.5 -87.5 {name=IBN7 dir=out}
B 5 177.5 -72.5 182.5 -67.5 {name=IBN8 dir=out}
B 5 177.5 -52.5 182.5 -47.5 {name=IBND dir=out}
B 5 177.5 -32.5 182.5 -27.5 {name=IBNQ dir=out}
B 5 177.5 27.5 182.5 32.5 {name=IBP1 dir=out}
B 5 177.5 47.5 182.5 52.5 {name=IBP2 dir=out}
B 5 177.5 67.5 182.5 72.5 {name=IBP3 dir=out}
B 5 177.5 87.5 182.5 92.5 {name=IBP4 dir=out}
B 5 177.5 107.5 182.5 112.5 {name=IBP5 dir=out}
B 5 177.5 127.5 182.5 132.5 {name=IBP6 dir=out}
B 5 177.5 147.5 182.5 152.5 {name=IBP7 dir=out}
B 5 177.5 167.5 182.5 172.5 {name=IBP8 dir=out}
B 5 177.5 187.5 182.5 192.5 {name=IBPD dir=out}
B 5 177.5 207.5 182.5 212.5 {name=IBPQ dir=out}
T {VDD} 0 -235 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 217 0 0 0.2 0.2 {hcenter=true}
T {EN} -155 -48 0 0 0.2 0.2 {}
T {BIASOK} -155 32 0 0 0.2 0.2 {}
T {IBN1} 155 -218 0 1 0.2 0.2 {}
T {IBN2} 155 -198 0 1 0.2 0.2 {}
T {IBN3} 155 -178 0 1 0.2 0.2 {}
T {IBN4} 155 -158 0 1 0.2 0.2 {}
T {IBN5} 155 -138 0 1 0.2 0.2 {}
T {IBN6} 155 -118 0 1 0.2 0.2 {}
T {IBN7} 155 -98 0 1 0.2 0.2 {}
T {IBN8} 155 -78 0 1 0.2 0.2 {}
T {IBND} 155 -58 0 1 0.2 0.2 {}
T {IBNQ} 155 -38 0 1 0.2 0.2 {}
T {IBP1} 155 22 0 1 0.2 0.2 {}
T {IBP2} 155 42 0 1 0.2 0.2 {}
T {IBP3} 155 62 0 1 0.2 0.2 {}
T {IBP4} 155 82 0 1 0.2 0.2 {}
T {IBP5} 155 102 0 1 0.2 0.2 {}
T {IBP6} 155 122 0 1 0.2 0.2 {}
T {IBP7} 155 142 0 1 0.2 0.2 {}
T {IBP8} 155 162 0 1 0.2 0.2 {}
T {IBPD} 155 182 0 1 0.2 0.2 {}
T {IBPQ} 155 202 0 1 0.2 0.2 {}
T {@symname} -20 -200 0 0 0.35 0.35 {hcenter=true}
T {@name} 165 -275 0 0 0.25 0.25 {}
T {tcleval(outputs W/L = [bias_size outn W] / [bias_size outn L] m = [bias_size outn m])} -20 -120 0 0 0.2 0.2 {hcenter=true layer=13}
T {tcleval(core K = [expr [bias_size corewide m] / [bias_size corediode m]], R L = [bias_size resistor L] um)} -20 -95 0 0 0.2 0.2 {hcenter=true layer=13}
