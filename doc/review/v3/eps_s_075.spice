settling error 0.75 J CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell.spice
.temp TEMP
.param vsup=VSUP

* Clock the cell with 60 ns step windows and 150 ns settled windows
vdd vdd 0 {vsup}
vrst rst 0 0
ibn vdd ibn 5u
ibp ibp 0 5u
vphi phi 0 pwl(0n 0.0 5n 0.0 5.6n VSUP 155n VSUP 155.6n 0.0 220n 0.0 220.6n VSUP 370n VSUP 370.6n 0.0 435n 0.0 435.6n VSUP 495n VSUP 495.6n 0.0 560n 0.0 560.6n VSUP 710n VSUP 710.6n 0.0 775n 0.0 775.6n VSUP 925n VSUP 925.6n 0.0 990n 0.0 990.6n VSUP 1140n VSUP 1140.6n 0.0 1205n 0.0 1205.6n VSUP 1265n VSUP 1265.6n 0.0 1330n 0.0 1330.6n VSUP 1480n VSUP 1480.6n 0.0 1550n 0.0)
vphib phib 0 pwl(0n VSUP 5n VSUP 5.6n 0.0 155n 0.0 155.6n VSUP 220n VSUP 220.6n 0.0 370n 0.0 370.6n VSUP 435n VSUP 435.6n 0.0 495n 0.0 495.6n VSUP 560n VSUP 560.6n 0.0 710n 0.0 710.6n VSUP 775n VSUP 775.6n 0.0 925n 0.0 925.6n VSUP 990n VSUP 990.6n 0.0 1140n 0.0 1140.6n VSUP 1205n VSUP 1205.6n 0.0 1265n 0.0 1265.6n VSUP 1330n VSUP 1330.6n 0.0 1480n 0.0 1480.6n VSUP 1550n VSUP)
vpin pin 0 pwl(0n 0.0 5n 0.0 5.6n VSUP 158.5n VSUP 159.1n 0.0 220n 0.0 220.6n VSUP 373.5n VSUP 374.1n 0.0 435n 0.0 435.6n VSUP 498.5n VSUP 499.1n 0.0 560n 0.0 560.6n VSUP 713.5n VSUP 714.1n 0.0 775n 0.0 775.6n VSUP 928.5n VSUP 929.1n 0.0 990n 0.0 990.6n VSUP 1143.5n VSUP 1144.1n 0.0 1205n 0.0 1205.6n VSUP 1268.5n VSUP 1269.1n 0.0 1330n 0.0 1330.6n VSUP 1483.5n VSUP 1484.1n 0.0 1550n 0.0)
xcell vdd 0 inp inn phi phib ibn ibp rst si_memcell

* Drive opposite steps on the halves, only while the switch is fully on
vval val 0 pwl(0n 0 190n 0 191n 0 405n 0 406n 15 530n 15 531n 15 745n 15 746n 0 960n 0 961n 0 1175n 0 1176n -15 1300n -15 1301n -15 1550n -15)
vsrcon srcon 0 pwl(0n 0.0 5.6n 0.0 5.61n 1 158.5n 1 158.51n 0.0 220.6n 0.0 220.61n 1 373.5n 1 373.51n 0.0 435.6n 0.0 435.61n 1 498.5n 1 498.51n 0.0 560.6n 0.0 560.61n 1 713.5n 1 713.51n 0.0 775.6n 0.0 775.61n 1 928.5n 1 928.51n 0.0 990.6n 0.0 990.61n 1 1143.5n 1 1143.51n 0.0 1205.6n 0.0 1205.61n 1 1268.5n 1 1268.51n 0.0 1330.6n 0.0 1330.61n 1 1483.5n 1 1483.51n 0.0 1550n 0.0)
bsrcp 0 srcp i = 1e-6*v(val)*v(srcon)
bsrcn 0 srcn i = -1e-6*v(val)*v(srcon)
* Tie each source node to its input through 1 G. A resistor to a fixed voltage
* would leak tens of nA from the input and show up as a gain error.
rsrcp srcp inp 1g
rsrcn srcn inn 1g
xsinp srcp pin inp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsinn srcn pin inn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Hold the folded-node voltage at the end of sampling
vtrk trk 0 pwl(0n 0.0 5n 0.0 5.01n 1 155n 1 155.01n 0.0 220n 0.0 220.01n 1 370n 1 370.01n 0.0 435n 0.0 435.01n 1 495n 1 495.01n 0.0 560n 0.0 560.01n 1 710n 1 710.01n 0.0 775n 0.0 775.01n 1 925n 1 925.01n 0.0 990n 0.0 990.01n 1 1140n 1 1140.01n 0.0 1205n 0.0 1205.01n 1 1265n 1 1265.01n 0.0 1330n 0.0 1330.01n 1 1480n 1 1480.01n 0.0 1550n 0.0)
etrp trkp 0 inp 0 1
etrn trkn 0 inn 0 1
strp trkp hldp trk 0 ideal
strn trkn hldn trk 0 ideal
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15
chp hldp 0 1p
chn hldn 0 1p

* Read the held current into clamps through ideal switches
vrd rd 0 pwl(0n 1 5n 1 5.01n 0.0 155n 0.0 155.01n 1 220n 1 220.01n 0.0 370n 0.0 370.01n 1 435n 1 435.01n 0.0 495n 0.0 495.01n 1 560n 1 560.01n 0.0 710n 0.0 710.01n 1 775n 1 775.01n 0.0 925n 0.0 925.01n 1 990n 1 990.01n 0.0 1140n 0.0 1140.01n 1 1205n 1 1205.01n 0.0 1265n 0.0 1265.01n 1 1330n 1 1330.01n 0.0 1480n 0.0 1480.01n 1 1550n 1)
eclp clp 0 hldp 0 1
ecln cln 0 hldn 0 1
vmp clp outp 0
vmn cln outn 0
srdp outp inp rd 0 ideal
srdn outn inn rd 0 ideal

.control
tran 0.05n 1550n
let idiff = i(vmp) - i(vmn)
meas tran z1 find idiff at=219.5n
meas tran z2 find idiff at=434.5n
meas tran sp find idiff at=559.5n
meas tran fp find idiff at=774.5n
meas tran z3 find idiff at=989.5n
meas tran z4 find idiff at=1204.5n
meas tran sn find idiff at=1329.5n
meas tran fn find idiff at=1544.5n

* Compare the 60 ns window with the settled one
let eps_pos = (sp - fp) / (fp - z2) * 100
let eps_neg = (sn - fn) / (fn - z4) * 100
let eps_s_signed = eps_pos
if abs(eps_neg) > abs(eps_pos)
  let eps_s_signed = eps_neg
end
let eps_s = abs(eps_s_signed)
echo eps_s_pos_pct = $&eps_pos
echo eps_s_neg_pct = $&eps_neg
echo eps_s_signed = $&eps_s_signed
echo eps_s = $&eps_s
.endc
.end
