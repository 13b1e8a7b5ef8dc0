common-mode gain ideal trim switches CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell_ideal_trim.spice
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
vvalp valp 0 pwl(0 0 100n 0 101n 0 225n 0 226n 0 350n 0 351n 0 475n 0 476n 2 600n 2 601n 0 725n 0 726n 2 850n 2 851n 0)
vvaln valn 0 pwl(0 0 100n 0 101n 0 225n 0 226n 0 350n 0 351n 0 475n 0 476n 2 600n 2 601n 0 725n 0 726n 2 850n 2 851n 0)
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
tran 0.05n 1005.5n

* Read the held currents after zero, 2 uA and zero
meas tran p5 find i(vmp) at=7.545e-07
meas tran n5 find i(vmn) at=7.545e-07
meas tran p6 find i(vmp) at=8.795e-07
meas tran n6 find i(vmn) at=8.795e-07
meas tran p7 find i(vmp) at=1.0045e-06
meas tran n7 find i(vmn) at=1.0045e-06

* Compare the common and differential parts of the held output
let zcm = (p5 + n5 + p7 + n7) / 4
let zdm = (p5 - n5 + p7 - n7) / 2
let cm_gain = ((p6 + n6) / 2 - zcm) / 2e-6
let cm_offset_ua = -zcm * 1e6
let dm_per_cm = ((p6 - n6) - zdm) / 2e-6
echo cm_gain = $&cm_gain
echo cm_offset_ua = $&cm_offset_ua
echo dm_per_cm = $&dm_per_cm

* Measure the step the trim gates take between phases
meas tran trs find v(xcell.trimg) at=8.145e-07
meas tran trh find v(xcell.trimg) at=8.795e-07
meas tran bnmax max v(ibn) from=7.545e-07 to=8.795e-07
meas tran bnmin min v(ibn) from=7.545e-07 to=8.795e-07
let trim_step_mv = (trh - trs) * 1000
let ibn_swing_mv = (bnmax - bnmin) * 1000
echo trim_step_mv = $&trim_step_mv
echo ibn_swing_mv = $&ibn_swing_mv
.endc
.end
