reset released early CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell.spice
.temp TEMP
.param vsup=VSUP

* Power, bias and clock the cell
vdd vdd 0 {vsup}
vrst rst 0 pwl(0 0 234.5n 0 235.1n VSUP 442.5n VSUP 443.1n 0)
ibn vdd ibn 5u
ibp ibp 0 5u
vphi phi 0 pulse(0 {vsup} 5n 0.6n 0.6n 59.4n 125n)
vphib phib 0 pulse({vsup} 0 5n 0.6n 0.6n 59.4n 125n)
vpin pin 0 pulse(0 {vsup} 5n 0.6n 0.6n 62.9n 125n)
vpout pout 0 pulse(0 {vsup} 67.5n 0.6n 0.6n 62.9n 125n)
xcell vdd 0 inp inn phi phib ibn ibp rst si_memcell

* Drive the input in uA per cycle, only while its switch is fully on
vvalp valp 0 pwl(0 0 100n 0 101n 0 225n 0 226n 10 350n 10 351n 10 475n 10 476n 10 600n 10 601n 0)
vvaln valn 0 pwl(0 0 100n 0 101n 0 225n 0 226n -10 350n -10 351n -10 475n -10 476n -10 600n -10 601n 0)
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
tran 0.05n 755.5n
let idm = i(vmp) - i(vmn)
let icm = (i(vmp) + i(vmn)) / 2

* Read the held differential current in and after reset
* Reset covers samples 2 and 3 and is released during hold 3.
meas tran d1 find idm at=2.545e-07
meas tran d2 find idm at=3.795e-07
meas tran d3 find idm at=5.045e-07
meas tran d4 find idm at=6.295e-07
meas tran c1 find icm at=2.545e-07
meas tran c2 find icm at=3.795e-07
let rst_held_dm_ua = (d2 - d1) * 1e6
let rst_release_dm_ua = (d3 - d1) * 1e6
let rst_cm_shift_ua = (c2 - c1) * 1e6
let after_rst_gain = (d4 - d1) / 20e-6
echo rst_held_dm_ua = $&rst_held_dm_ua
echo rst_release_dm_ua = $&rst_release_dm_ua
echo rst_cm_shift_ua = $&rst_cm_shift_ua
echo after_rst_gain = $&after_rst_gain
.endc
.end
