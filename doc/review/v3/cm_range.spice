common-mode range CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell.spice
.temp TEMP
.param vsup=VSUP

* Power, bias and clock the cell
vdd vdd 0 {vsup}
vrst rst 0 0
ibn vdd ibn 5u
ibp ibp 0 5u
vphi phi 0 pulse(0 {vsup} 5n 0.6n 0.6n 59.4n 125n)
vphib phib 0 pulse({vsup} 0 5n 0.6n 0.6n 59.4n 125n)
vpin pin 0 pulse(0 {vsup} 5n 0.6n 0.6n 62.9n 125n)
vpout pout 0 pulse(0 {vsup} 67.5n 0.6n 0.6n 62.9n 125n)
xcell vdd 0 inp inn phi phib ibn ibp rst si_memcell

* Drive the input in uA per cycle, only while its switch is fully on
vvalp valp 0 pwl(0 0 100n 0 101n 0 225n 0 226n -16 350n -16 351n -16 475n -16 476n -12 600n -12 601n -12 725n -12 726n -8 850n -8 851n -8 975n -8 976n -4 1100n -4 1101n -4 1225n -4 1226n 0 1350n 0 1351n 0 1475n 0 1476n 4 1600n 4 1601n 4 1725n 4 1726n 8 1850n 8 1851n 8 1975n 8 1976n 12 2100n 12 2101n 12 2225n 12 2226n 16 2350n 16 2351n 16)
vvaln valn 0 pwl(0 0 100n 0 101n 0 225n 0 226n -16 350n -16 351n -16 475n -16 476n -12 600n -12 601n -12 725n -12 726n -8 850n -8 851n -8 975n -8 976n -4 1100n -4 1101n -4 1225n -4 1226n 0 1350n 0 1351n 0 1475n 0 1476n 4 1600n 4 1601n 4 1725n 4 1726n 8 1850n 8 1851n 8 1975n 8 1976n 12 2100n 12 2101n 12 2225n 12 2226n 16 2350n 16 2351n 16)
vsrcon srcon 0 pulse(0 1 5.6n 10p 10p 62.88n 125n)
bsrcp 0 srcp i = 1e-6*v(valp)*v(srcon)
bsrcn 0 srcn i = 1e-6*v(valn)*v(srcon)
* Tie each source node to its input through 1 G. A resistor to a fixed voltage
* would leak tens of nA from the input and show up as a gain error.
rsrcp srcp inp 1g
rsrcn srcn inn 1g
xsinp srcp pin inp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsinn srcn pin inn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Hold the folded-node voltage from the start of the falling PHI edge
vtrk trk 0 pulse(0 1 5n 10p 10p 59.98n 125n)
etrp trkp 0 inp 0 1
etrn trkn 0 inn 0 1
strp trkp hldp trk 0 track
strn trkn hldn trk 0 track
.model track sw vt=0.5 vh=0.1 ron=100 roff=1e15
chp hldp 0 1p
chn hldn 0 1p

* Read the held current into clamps through steering switches
eclp clp 0 hldp 0 1
ecln cln 0 hldn 0 1
vmp clp outp 0
vmn cln outn 0
xsoutp outp pout inp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsoutn outn pout inn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

.control
tran 0.05n 2505.5n

* Read the held currents at each common-mode level
meas tran p0 find i(vmp) at=5.045e-07
meas tran n0 find i(vmn) at=5.045e-07
meas tran p1 find i(vmp) at=7.545e-07
meas tran n1 find i(vmn) at=7.545e-07
meas tran p2 find i(vmp) at=1.0045e-06
meas tran n2 find i(vmn) at=1.0045e-06
meas tran p3 find i(vmp) at=1.2545e-06
meas tran n3 find i(vmn) at=1.2545e-06
meas tran p4 find i(vmp) at=1.5045e-06
meas tran n4 find i(vmn) at=1.5045e-06
meas tran p5 find i(vmp) at=1.7545e-06
meas tran n5 find i(vmn) at=1.7545e-06
meas tran p6 find i(vmp) at=2.0045e-06
meas tran n6 find i(vmn) at=2.0045e-06
meas tran p7 find i(vmp) at=2.2545e-06
meas tran n7 find i(vmn) at=2.2545e-06
meas tran p8 find i(vmp) at=2.5045e-06
meas tran n8 find i(vmn) at=2.5045e-06

* Print the held output and the gain over each step
let lev = vector(9)
let out = vector(9)
let i = 0
foreach v -16 -12 -8 -4 0 4 8 12 16
  let lev[i] = $v
  let i = i + 1
end
let out[0] = -(p0 + n0) / 2 * 1e6
let out[1] = -(p1 + n1) / 2 * 1e6
let out[2] = -(p2 + n2) / 2 * 1e6
let out[3] = -(p3 + n3) / 2 * 1e6
let out[4] = -(p4 + n4) / 2 * 1e6
let out[5] = -(p5 + n5) / 2 * 1e6
let out[6] = -(p6 + n6) / 2 * 1e6
let out[7] = -(p7 + n7) / 2 * 1e6
let out[8] = -(p8 + n8) / 2 * 1e6

let worst = 0
let i = 1
while i < 9
  let g = -(out[i] - out[i-1]) / (lev[i] - lev[i-1])
  let lo = lev[i-1]
  let hi = lev[i]
  let o = out[i]
  echo step $&lo to $&hi uA, held cm output $&o uA, cm gain $&g
  if lo >= -8
    if hi <= 8
      if g > worst
        let worst = g
      end
    end
  end
  let i = i + 1
end
echo cm_gain_max_within_8ua = $&worst
.endc
.end
