operating margins CORNER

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
vvalp valp 0 pwl(0 0 100n 0 101n 0 225n 0 226n 10 350n 10 351n 10)
vvaln valn 0 pwl(0 0 100n 0 101n 0 225n 0 226n -10 350n -10 351n -10)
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

* Apply the input directly for the sampling operating points
iinp 0 inp dc 0
iinn 0 inn dc 0

.control
set pf = msky130_fd_pr__pfet_01v8
set nf = msky130_fd_pr__nfet_01v8
let worst = 1

* Check every device but the switches at the end of each hold
tran 0.05n 2.545e-07
  foreach d xbp xcns xcpd xsenp xsenn xcmd xcmm xsrcp xsrccp xregp xmemp xsrcn xsrccn xregn xmemn
    let m = @m.xcell.{$d}.{$pf}[vds] - @m.xcell.{$d}.{$pf}[vdsat]
    if m < worst
      let worst = m
      set where = "$d holding zero"
    end
  end
  foreach d xbn xcnd xcps xcmr xcmn xcasp xrlp xskcp xsnkp xtrmp xcasn xrln xskcn xsnkn xtrmn
    let m = @m.xcell.{$d}.{$nf}[vds] - @m.xcell.{$d}.{$nf}[vdsat]
    if m < worst
      let worst = m
      set where = "$d holding zero"
    end
  end

tran 0.05n 5.045e-07
  foreach d xbp xcns xcpd xsenp xsenn xcmd xcmm xsrcp xsrccp xregp xmemp xsrcn xsrccn xregn xmemn
    let m = @m.xcell.{$d}.{$pf}[vds] - @m.xcell.{$d}.{$pf}[vdsat]
    if m < worst
      let worst = m
      set where = "$d holding J/2"
    end
  end
  foreach d xbn xcnd xcps xcmr xcmn xcasp xrlp xskcp xsnkp xtrmp xcasn xrln xskcn xsnkn xtrmn
    let m = @m.xcell.{$d}.{$nf}[vds] - @m.xcell.{$d}.{$nf}[vdsat]
    if m < worst
      let worst = m
      set where = "$d holding J/2"
    end
  end

* Check the sampling phase with the input applied directly
alter vphi dc = VSUP
alter vphib dc = 0
alter vpout dc = 0
foreach in 0 10u
  alter iinp dc = $in
  alter iinn dc = -$in
  op
  foreach d xbp xcns xcpd xsenp xsenn xcmd xcmm xsrcp xsrccp xregp xmemp xsrcn xsrccn xregn xmemn
    let m = @m.xcell.{$d}.{$pf}[vds] - @m.xcell.{$d}.{$pf}[vdsat]
    if m < worst
      let worst = m
      set where = "$d sampling $in"
    end
  end
  foreach d xbn xcnd xcps xcmr xcmn xcasp xrlp xskcp xsnkp xtrmp xcasn xrln xskcn xsnkn xtrmn
    let m = @m.xcell.{$d}.{$nf}[vds] - @m.xcell.{$d}.{$nf}[vdsat]
    if m < worst
      let worst = m
      set where = "$d sampling $in"
    end
  end

end
let margin_mv = worst * 1000
echo worst device $where
echo min_vds_margin_mv = $&margin_mv
.endc
.end
