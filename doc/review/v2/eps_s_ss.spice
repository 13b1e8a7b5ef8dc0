* eps_s clocked, windows 40 to 60 ns, variant base, corner ss
.lib CORNERS ss_hh
.include NETLIST
.temp 125
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
VDD vdd 0 1.62
IBN vdd ibn 5u
IBP ibp 0 5u
VPHI phi 0 pwl(0.0000n 1.62 200.0000n 1.62 200.3000n 0 262.5000n 0 262.8000n 1.62 302.5000n 1.62 302.8000n 0 702.5000n 0 702.8000n 1.62 902.5000n 1.62 902.8000n 0 965.0000n 0 965.3000n 1.62 1010.0000n 1.62 1010.3000n 0 1410.0000n 0 1410.3000n 1.62 1610.0000n 1.62 1610.3000n 0 1672.5000n 0 1672.8000n 1.62 1722.5000n 1.62 1722.8000n 0 2122.5000n 0 2122.8000n 1.62 2322.5000n 1.62 2322.8000n 0 2385.0000n 0 2385.3000n 1.62 2440.0000n 1.62 2440.3000n 0 2840.0000n 0 2840.3000n 1.62 3040.0000n 1.62 3040.3000n 0 3102.5000n 0 3102.8000n 1.62 3162.5000n 1.62 3162.8000n 0 3562.5000n 0 3562.8000n 1.62 3762.5000n 1.62 3762.8000n 0 3825.0000n 0 3825.3000n 1.62 4825.0000n 1.62 4825.3000n 0)
VPHIB phib 0 pwl(0.0000n 0 200.0000n 0 200.3000n 1.62 262.5000n 1.62 262.8000n 0 302.5000n 0 302.8000n 1.62 702.5000n 1.62 702.8000n 0 902.5000n 0 902.8000n 1.62 965.0000n 1.62 965.3000n 0 1010.0000n 0 1010.3000n 1.62 1410.0000n 1.62 1410.3000n 0 1610.0000n 0 1610.3000n 1.62 1672.5000n 1.62 1672.8000n 0 1722.5000n 0 1722.8000n 1.62 2122.5000n 1.62 2122.8000n 0 2322.5000n 0 2322.8000n 1.62 2385.0000n 1.62 2385.3000n 0 2440.0000n 0 2440.3000n 1.62 2840.0000n 1.62 2840.3000n 0 3040.0000n 0 3040.3000n 1.62 3102.5000n 1.62 3102.8000n 0 3162.5000n 0 3162.8000n 1.62 3562.5000n 1.62 3562.8000n 0 3762.5000n 0 3762.8000n 1.62 3825.0000n 1.62 3825.3000n 0 4825.0000n 0 4825.3000n 1.62)
VRST rst 0 0
IINP 0 inp pwl(0.0000n 0 200.0000n 0 200.3000n 0 262.5000n 0 262.8000n 1e-05 302.5000n 1e-05 302.8000n 0 702.5000n 0 702.8000n 0 902.5000n 0 902.8000n 0 965.0000n 0 965.3000n 1e-05 1010.0000n 1e-05 1010.3000n 0 1410.0000n 0 1410.3000n 0 1610.0000n 0 1610.3000n 0 1672.5000n 0 1672.8000n 1e-05 1722.5000n 1e-05 1722.8000n 0 2122.5000n 0 2122.8000n 0 2322.5000n 0 2322.8000n 0 2385.0000n 0 2385.3000n 1e-05 2440.0000n 1e-05 2440.3000n 0 2840.0000n 0 2840.3000n 0 3040.0000n 0 3040.3000n 0 3102.5000n 0 3102.8000n 1e-05 3162.5000n 1e-05 3162.8000n 0 3562.5000n 0 3562.8000n 0 3762.5000n 0 3762.8000n 0 3825.0000n 0 3825.3000n 1e-05 4825.0000n 1e-05 4825.3000n 0)
IINN 0 inn pwl(0.0000n 0 200.0000n 0 200.3000n 0 262.5000n 0 262.8000n -1e-05 302.5000n -1e-05 302.8000n 0 702.5000n 0 702.8000n 0 902.5000n 0 902.8000n 0 965.0000n 0 965.3000n -1e-05 1010.0000n -1e-05 1010.3000n 0 1410.0000n 0 1410.3000n 0 1610.0000n 0 1610.3000n 0 1672.5000n 0 1672.8000n -1e-05 1722.5000n -1e-05 1722.8000n 0 2122.5000n 0 2122.8000n 0 2322.5000n 0 2322.8000n 0 2385.0000n 0 2385.3000n -1e-05 2440.0000n -1e-05 2440.3000n 0 2840.0000n 0 2840.3000n 0 3040.0000n 0 3040.3000n 0 3102.5000n 0 3102.8000n -1e-05 3162.5000n -1e-05 3162.8000n 0 3562.5000n 0 3562.8000n 0 3762.5000n 0 3762.8000n 0 3825.0000n 0 3825.3000n -1e-05 4825.0000n -1e-05 4825.3000n 0)
VCLC clc 0 pwl(0.0000n 0 200.3000n 0 200.3100n 1 262.5000n 1 262.5100n 0 302.8000n 0 302.8100n 1 702.5000n 1 702.5100n 0 902.8000n 0 902.8100n 1 965.0000n 1 965.0100n 0 1010.3000n 0 1010.3100n 1 1410.0000n 1 1410.0100n 0 1610.3000n 0 1610.3100n 1 1672.5000n 1 1672.5100n 0 1722.8000n 0 1722.8100n 1 2122.5000n 1 2122.5100n 0 2322.8000n 0 2322.8100n 1 2385.0000n 1 2385.0100n 0 2440.3000n 0 2440.3100n 1 2840.0000n 1 2840.0100n 0 3040.3000n 0 3040.3100n 1 3102.5000n 1 3102.5100n 0 3162.8000n 0 3162.8100n 1 3562.5000n 1 3562.5100n 0 3762.8000n 0 3762.8100n 1 3825.0000n 1 3825.0100n 0 4825.3000n 0 4825.3100n 1)
SCP inp clpn clc 0 swm
SCN inn clnn clc 0 swm
VCLP clpn 0 0.774
VCLN clnn 0 0.774
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e13
X1 vdd 0 inp inn phi phib ibn ibp rst si_memcell

.save v(inp) v(inn) v(x1.gatep) v(x1.gaten) i(vclp) i(vcln) i(vdd) v(phi) v(phib)
.control
tran 0.05n 5225n
let iout = i(vclp) - i(vcln)
meas tran h0 avg iout from=254.5n to=260.5n
meas tran h1 avg iout from=694.5n to=700.5n
meas tran h2 avg iout from=957n to=963n
meas tran h3 avg iout from=1402n to=1408n
meas tran h4 avg iout from=1664.5n to=1670.5n
meas tran h5 avg iout from=2114.5n to=2120.5n
meas tran h6 avg iout from=2377n to=2383n
meas tran h7 avg iout from=2832n to=2838n
meas tran h8 avg iout from=3094.5n to=3100.5n
meas tran h9 avg iout from=3554.5n to=3560.5n
meas tran h10 avg iout from=3817n to=3823n
meas tran h11 avg iout from=5217n to=5223n
let ref = h11
let eps40 = 100*(h1-ref)/(ref-h2)
let eps45 = 100*(h3-ref)/(ref-h4)
let eps50 = 100*(h5-ref)/(ref-h6)
let eps55 = 100*(h7-ref)/(ref-h8)
let eps60 = 100*(h9-ref)/(ref-h10)
print ref eps40 eps45 eps50 eps55 eps60
.endc
.end
