integrator wake-up CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell.spice
.temp TEMP
.param vsup=VSUP

* Power the cells and step the bias from zero
vdd vdd 0 {vsup}
vrst rst 0 0
ibna vdd ibna pwl(0 0 1n 0 1.1n 5u)
ibpa ibpa 0 pwl(0 0 1n 0 1.1n 5u)
ibnb vdd ibnb pwl(0 0 1n 0 1.1n 5u)
ibpb ibpb 0 pwl(0 0 1n 0 1.1n 5u)

* Clock at 8 MHz with 60 ns windows and steering phases that overlap by 1 ns
vphi1 phi1 0 pulse(0 {vsup} 5n 0.6n 0.6n 59.4n 125n)
vphi1b phi1b 0 pulse({vsup} 0 5n 0.6n 0.6n 59.4n 125n)
vphi2 phi2 0 pulse(0 {vsup} 67.5n 0.6n 0.6n 59.4n 125n)
vphi2b phi2b 0 pulse({vsup} 0 67.5n 0.6n 0.6n 59.4n 125n)
vphi1d phi1d 0 pulse(0 {vsup} 5n 0.6n 0.6n 62.9n 125n)
vphi2d phi2d 0 pulse(0 {vsup} 67.5n 0.6n 0.6n 62.9n 125n)

* Place A sampling on phi1 and B sampling on phi2
xa vdd 0 ap an phi1 phi1b ibna ibpa rst si_memcell
xb vdd 0 bp bn phi2 phi2b ibnb ibpb rst si_memcell

* Steer B into A on phi1d and A into B on phi2d
xsbap bp phi1d ap 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsban bn phi1d an 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsabp ap phi2d bp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsabn an phi2d bn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Drive 1 uA differential at fs/4 only while its switch is fully on
vxon xon 0 pulse(0 1 5.6n 10p 10p 62.88n 125n)
bxp 0 xp i = 0.5e-6*sin(2*pi*2e6*time)*v(xon)
bxn 0 xn i = -0.5e-6*sin(2*pi*2e6*time)*v(xon)
rxp xp ap 1g
rxn xn an 1g
xsxp xp phi1d ap 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsxn xn phi1d an 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

.save v(xa.cmfb) v(xb.cmfb) v(ap) v(bp)
.save @m.xa.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xa.xmemn.msky130_fd_pr__pfet_01v8[id]
.save @m.xb.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xb.xmemn.msky130_fd_pr__pfet_01v8[id]

.control
set pf = msky130_fd_pr__pfet_01v8
tran 0.1n 6.01u
let cma = v(xa.cmfb)
let cmb = v(xb.cmfb)
let ima = (@m.xa.xmemp.{$pf}[id] + @m.xa.xmemn.{$pf}[id]) / 2
let imb = (@m.xb.xmemp.{$pf}[id] + @m.xb.xmemn.{$pf}[id]) / 2

* Sample once per cycle at the end of phi2
let na = vector(48)
let nb = vector(48)
let ia = vector(48)
let ib = vector(48)
let k = 0
while k < 48
  let tk = 127.5e-9 + k * 125e-9
  meas tran s1 find cma at=$&tk
  meas tran s2 find cmb at=$&tk
  meas tran s3 find ima at=$&tk
  meas tran s4 find imb at=$&tk
  let na[k] = s1
  let nb[k] = s2
  let ia[k] = s3
  let ib[k] = s4
  let k = k + 1
end

* Find the last sample outside 0.5 % of the mean of cycles 40 to 47
let worst = 0
foreach sig na nb ia ib
  let v = {$sig}
  let fin = mean(v[40,47])
  let last = -1
  let k = 0
  while k < 48
    if abs(v[k] - fin) > 0.005 * abs(fin)
      let last = k
    end
    let k = k + 1
  end
  if last > worst
    let worst = last
  end
  echo settle $sig final $&fin last cycle outside $&last
end
let tsettle = (127.5e-9 + worst * 125e-9) * 1e6
echo cm_settle_cycles = $&worst
echo cm_settle_us = $&tsettle
.endc
.end
