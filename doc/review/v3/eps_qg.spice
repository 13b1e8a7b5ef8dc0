transfer errors CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell.spice
.temp TEMP
.param vsup=VSUP

* Clock the cell with 120 ns windows
vdd vdd 0 {vsup}
vrst rst 0 0
ibn vdd ibn 5u
ibp ibp 0 5u
vphi phi 0 pwl(0n 0.0 5n 0.0 5.6n VSUP 125n VSUP 125.6n 0.0 353.5n 0.0 354.1n VSUP 473.5n VSUP 474.1n 0.0 702n 0.0 702.6n VSUP 822n VSUP 822.6n 0.0 1050.5n 0.0 1051.1n VSUP 1170.5n VSUP 1171.1n 0.0 1404n 0.0)
vphib phib 0 pwl(0n VSUP 5n VSUP 5.6n 0.0 125n 0.0 125.6n VSUP 353.5n VSUP 354.1n 0.0 473.5n 0.0 474.1n VSUP 702n VSUP 702.6n 0.0 822n 0.0 822.6n VSUP 1050.5n VSUP 1051.1n 0.0 1170.5n 0.0 1171.1n VSUP 1404n VSUP)
vpin pin 0 pwl(0n 0.0 5n 0.0 5.6n VSUP 128.5n VSUP 129.1n 0.0 353.5n 0.0 354.1n VSUP 477n VSUP 477.6n 0.0 702n 0.0 702.6n VSUP 825.5n VSUP 826.1n 0.0 1050.5n 0.0 1051.1n VSUP 1174n VSUP 1174.6n 0.0 1404n 0.0)
vp1 p1 0 pwl(0n 0.0 127.5n 0.0 128.1n VSUP 231n VSUP 231.6n 0.0 476n 0.0 476.6n VSUP 579.5n VSUP 580.1n 0.0 824.5n 0.0 825.1n VSUP 928n VSUP 928.6n 0.0 1173n 0.0 1173.6n VSUP 1276.5n VSUP 1277.1n 0.0 1404n 0.0)
vp2 p2 0 pwl(0n 0.0 227.5n 0.0 228.1n VSUP 347.5n VSUP 348.1n 0.0 576n 0.0 576.6n VSUP 696n VSUP 696.6n 0.0 924.5n 0.0 925.1n VSUP 1044.5n VSUP 1045.1n 0.0 1273n 0.0 1273.6n VSUP 1393n VSUP 1393.6n 0.0 1404n 0.0)
xcell vdd 0 inp inn phi phib ibn ibp rst si_memcell

* Drive 0, +J/2 and -J/2 in opposite senses, only while the switch is fully on
vval val 0 pwl(0n 0 333.5n 0 334.5n 0 682n 0 683n 10 1030.5n 10 1031.5n -10 1404n -10)
vsrcon srcon 0 pwl(0n 0.0 5.6n 0.0 5.61n 1 128.5n 1 128.51n 0.0 354.1n 0.0 354.11n 1 477n 1 477.01n 0.0 702.6n 0.0 702.61n 1 825.5n 1 825.51n 0.0 1051.1n 0.0 1051.11n 1 1174n 1 1174.01n 0.0 1404n 0.0)
bsrcp 0 srcp i = 1e-6*v(val)*v(srcon)
bsrcn 0 srcn i = -1e-6*v(val)*v(srcon)
* Tie each source node to its input through 1 G. A resistor to a fixed voltage
* would leak tens of nA from the input and show up as a gain error.
rsrcp srcp inp 1g
rsrcn srcn inn 1g
xsinp srcp pin inp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsinn srcn pin inn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Hold the folded-node voltage from the end of sampling
vtrk trk 0 pwl(0n 0.0 5n 0.0 5.01n 1 125n 1 125.01n 0.0 353.5n 0.0 353.51n 1 473.5n 1 473.51n 0.0 702n 0.0 702.01n 1 822n 1 822.01n 0.0 1050.5n 0.0 1050.51n 1 1170.5n 1 1170.51n 0.0 1404n 0.0)
etrp trkp 0 inp 0 1
etrn trkn 0 inn 0 1
strp trkp hldp trk 0 ideal
strn trkn hldn trk 0 ideal
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15
chp hldp 0 1p
chn hldn 0 1p

* Read into the clamp through the first steering switch
eclp clp 0 hldp 0 1
ecln cln 0 hldn 0 1
vmp clp outp 0
vmn cln outn 0
xs1p outp p1 inp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xs1n outn p1 inn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Pass the held current into a copy
* The copy samples throughout, so its input never runs to the rail while it waits.
xs2p inp p2 cpp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xs2n inn p2 cpn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
vcp cqp cpp 0
vcn cqn cpn 0
xcopy vdd 0 cqp cqn vdd 0 ibnc ibpc rst si_memcell
ibnc vdd ibnc 5u
ibpc ibpc 0 5u

.control
tran 0.05n 1404n
let icl = i(vmp) - i(vmn)
let icp = i(vcp) - i(vcn)
meas tran cz0 find icl at=227n
meas tran kz0 find icp at=347n
meas tran cz find icl at=575.5n
meas tran kz find icp at=695.5n
meas tran cp find icl at=924n
meas tran kp find icp at=1044n
meas tran cn find icl at=1272.5n
meas tran kn find icp at=1392.5n

* Take the slopes on each half of the range, less the offset at zero
let qp = (cp - cz) / 20e-6 - 1
let qn = (cn - cz) / -20e-6 - 1
let gp = (kp - kz) / (cp - cz) - 1
let gn = (kn - kz) / (cn - cz) - 1
let eps_q_signed = qp
if abs(qn) > abs(qp)
  let eps_q_signed = qn
end
let eps_g_signed = gp
if abs(gn) > abs(gp)
  let eps_g_signed = gn
end
let eps_q_signed = eps_q_signed * 100
let eps_g_signed = eps_g_signed * 100
let eps_q = abs(eps_q_signed)
let eps_g = abs(eps_g_signed)
echo eps_q_signed = $&eps_q_signed
echo eps_q = $&eps_q
echo eps_g_signed = $&eps_g_signed
echo eps_g = $&eps_g
.endc
.end
