* common-mode transfer: sample 2 uA into both INP and INN, hold on clamps, corner tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include NETLIST
.temp 27
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
VDD vdd 0 1.8
IBN vdd ibn 5u
IBP ibp 0 5u
VPHI phi 0 pwl(0.0000n 1.8 300.0000n 1.8 300.3000n 0)
VPHIB phib 0 pwl(0.0000n 0 300.0000n 0 300.3000n 1.8)
VRST rst 0 0
IINP 0 inp pwl(0.0000n 2e-06 300.0000n 2e-06 300.3000n 0)
IINN 0 inn pwl(0.0000n 2e-06 300.0000n 2e-06 300.3000n 0)
VCLC clc 0 pwl(0.0000n 0 300.3000n 0 300.3100n 1)
SCP inp clpn clc 0 swm
SCN inn clnn clc 0 swm
VCLP clpn 0 0.795
VCLN clnn 0 0.795
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e13
X1 vdd 0 inp inn phi phib ibn ibp rst si_memcell
.save @m.x1.xmemp.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrmp.msky130_fd_pr__nfet_01v8[id]
.save v(inp) v(inn) v(x1.gatep) v(x1.gaten) i(vclp) i(vcln) i(vdd) v(phi) v(phib)
.control
tran 0.05n 500n
let iout = i(vclp) - i(vcln)
meas tran h0 avg iout from=492n to=498n
let icm = i(vclp)+i(vcln)
meas tran cmo avg icm from=490n to=498n
meas tran imp find @m.x1.xmemp.msky130_fd_pr__pfet_01v8[id] at=290n
meas tran trim find @m.x1.xtrmp.msky130_fd_pr__nfet_01v8[id] at=290n
print cmo imp trim
.endc
.end
