* eps_q: hold 0, +J/2, -J/2 after 300 ns sampling, PHIB skew 0/0 ns, edges 0.3 ns, corner ff
.lib CORNERS ff_ll
.include NETLIST
.temp -40
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
VDD vdd 0 1.98
IBN vdd ibn 5u
IBP ibp 0 5u
VPHI phi 0 pwl(0.0000n 1.98 300.0000n 1.98 300.3000n 0 500.0000n 0 500.3000n 1.98 800.0000n 1.98 800.3000n 0 1000.0000n 0 1000.3000n 1.98 1300.0000n 1.98 1300.3000n 0)
VPHIB phib 0 pwl(0.0000n 0 300.0000n 0 300.3000n 1.98 500.0000n 1.98 500.3000n 0 800.0000n 0 800.3000n 1.98 1000.0000n 1.98 1000.3000n 0 1300.0000n 0 1300.3000n 1.98)
VRST rst 0 0
IINP 0 inp pwl(0.0000n 0 300.0000n 0 300.3000n 0 500.0000n 0 500.3000n 1e-05 800.0000n 1e-05 800.3000n 0 1000.0000n 0 1000.3000n -1e-05 1300.0000n -1e-05 1300.3000n 0)
IINN 0 inn pwl(0.0000n 0 300.0000n 0 300.3000n 0 500.0000n 0 500.3000n -1e-05 800.0000n -1e-05 800.3000n 0 1000.0000n 0 1000.3000n 1e-05 1300.0000n 1e-05 1300.3000n 0)
VCLC clc 0 pwl(0.0000n 0 300.3000n 0 300.3100n 1 500.0000n 1 500.0100n 0 800.3000n 0 800.3100n 1 1000.0000n 1 1000.0100n 0 1300.3000n 0 1300.3100n 1)
SCP inp clpn clc 0 swm
SCN inn clnn clc 0 swm
VCLP clpn 0 0.869
VCLN clnn 0 0.869
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e13
X1 vdd 0 inp inn phi phib ibn ibp rst si_memcell

.save v(inp) v(inn) v(x1.gatep) v(x1.gaten) i(vclp) i(vcln) i(vdd) v(phi) v(phib)
.control
tran 0.05n 1500n
let iout = i(vclp) - i(vcln)
meas tran h0 avg iout from=492n to=498n
meas tran h1 avg iout from=992n to=998n
meas tran h2 avg iout from=1492n to=1498n
let qp = 100*((h1-h0)/(-20u) - 1)
let qn = 100*((h2-h0)/(20u) - 1)
print h0 h1 h2 qp qn
.endc
.end
