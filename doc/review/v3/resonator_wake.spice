resonator common mode CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell.spice
.temp TEMP
.param vsup=VSUP

* Power the cells and step the bias from zero
vdd vdd 0 {vsup}
vrst rst 0 0
ibna1 vdd ibna1 pwl(0 0 1n 0 1.1n 5u)
ibpa1 ibpa1 0 pwl(0 0 1n 0 1.1n 5u)
ibnb1 vdd ibnb1 pwl(0 0 1n 0 1.1n 5u)
ibpb1 ibpb1 0 pwl(0 0 1n 0 1.1n 5u)
ibna2 vdd ibna2 pwl(0 0 1n 0 1.1n 5u)
ibpa2 ibpa2 0 pwl(0 0 1n 0 1.1n 5u)
ibnb2 vdd ibnb2 pwl(0 0 1n 0 1.1n 5u)
ibpb2 ibpb2 0 pwl(0 0 1n 0 1.1n 5u)

* Clock at 8 MHz with 60 ns windows and steering phases that overlap by 1 ns
vphi1 phi1 0 pulse(0 {vsup} 5n 0.6n 0.6n 59.4n 125n)
vphi1b phi1b 0 pulse({vsup} 0 5n 0.6n 0.6n 59.4n 125n)
vphi2 phi2 0 pulse(0 {vsup} 67.5n 0.6n 0.6n 59.4n 125n)
vphi2b phi2b 0 pulse({vsup} 0 67.5n 0.6n 0.6n 59.4n 125n)
vphi1d phi1d 0 pulse(0 {vsup} 5n 0.6n 0.6n 62.9n 125n)
vphi2d phi2d 0 pulse(0 {vsup} 67.5n 0.6n 0.6n 62.9n 125n)

* Build the first integrator from A1 on phi1 and B1 on phi2
xa1 vdd 0 a1p a1n phi1 phi1b ibna1 ibpa1 rst si_memcell
xb1 vdd 0 b1p b1n phi2 phi2b ibnb1 ibpb1 rst si_memcell
xs1bap b1p phi1d a1p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xs1ban b1n phi1d a1n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
vout1p a1p o1p 0
vout1n a1n o1n 0
xs1abp o1p phi2d b1p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xs1abn o1n phi2d b1n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Build the second integrator from A2 on phi2 and B2 on phi1
xa2 vdd 0 a2p a2n phi2 phi2b ibna2 ibpa2 rst si_memcell
xb2 vdd 0 b2p b2n phi1 phi1b ibnb2 ibpb2 rst si_memcell
xs2bap b2p phi2d a2p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xs2ban b2n phi2d a2n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
vout2p a2p o2p 0
vout2n a2n o2n 0
xs2abp o2p phi1d b2p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xs2abn o2n phi1d b2n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Copy A1 output into A2 with gain 1 (bench element)
* The integrator outputs are taken from the A cells, so the loop delay is one
* period and the poles sit at plus and minus j. The copies are ideal and follow
* any current, including the saturated outputs at start-up.
ffwp 0 fwp vout1p 1
ffwn 0 fwn vout1n 1
rfwp fwp a2p 1g
rfwn fwn a2n 1g
xsfwp fwp phi2d a2p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsfwn fwn phi2d a2n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* Feed A2 output back into A1 crossed with gain 2 (bench element)
* The crossing inverts only the differential part, so the common mode returns
* with a gain of +2.
ffbp 0 fbp vout2n 2
ffbn 0 fbn vout2p 2
rfbp fbp a1p 1g
rfbn fbn a1n 1g
xsfbp fbp phi1d a1p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xsfbn fbn phi1d a1n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

.save v(xa1.cmfb) v(xb1.cmfb) v(xa2.cmfb) v(xb2.cmfb)
.save @m.xa1.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xa1.xmemn.msky130_fd_pr__pfet_01v8[id]
.save @m.xb1.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xb1.xmemn.msky130_fd_pr__pfet_01v8[id]
.save @m.xa2.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xa2.xmemn.msky130_fd_pr__pfet_01v8[id]
.save @m.xb2.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xb2.xmemn.msky130_fd_pr__pfet_01v8[id]

.control
set pf = msky130_fd_pr__pfet_01v8
tran 0.1n 6.01u
let n1 = v(xa1.cmfb)
let n2 = v(xb1.cmfb)
let n3 = v(xa2.cmfb)
let n4 = v(xb2.cmfb)
let i1 = (@m.xa1.xmemp.{$pf}[id] + @m.xa1.xmemn.{$pf}[id]) / 2
let i2 = (@m.xb1.xmemp.{$pf}[id] + @m.xb1.xmemn.{$pf}[id]) / 2
let i3 = (@m.xa2.xmemp.{$pf}[id] + @m.xa2.xmemn.{$pf}[id]) / 2
let i4 = (@m.xb2.xmemp.{$pf}[id] + @m.xb2.xmemn.{$pf}[id]) / 2

* Sample once per cycle at the end of phi2
foreach sig n1 n2 n3 n4 i1 i2 i3 i4
  let s{$sig} = vector(48)
end
let k = 0
while k < 48
  let tk = 127.5e-9 + k * 125e-9
  foreach sig n1 n2 n3 n4 i1 i2 i3 i4
    meas tran tmp find {$sig} at=$&tk
    let s{$sig}[k] = tmp
  end
  let k = k + 1
end

* Find the last sample outside 0.5 % of the mean of cycles 40 to 47
let worstn = -1
let worsti = -1
foreach sig n1 n2 n3 n4 i1 i2 i3 i4
  let v = s{$sig}
  let fin = mean(v[40,47])
  let last = -1
  let k = 0
  while k < 48
    if abs(v[k] - fin) > 0.005 * abs(fin)
      let last = k
    end
    let k = k + 1
  end
  echo settle $sig final $&fin last cycle outside $&last
  if last > worsti
    let worsti = last
  end
end
let tsettle = (127.5e-9 + worsti * 125e-9) * 1e6
echo res_cm_settle_cycles = $&worsti
echo res_cm_settle_us = $&tsettle

* Count the cells whose stored common mode ends more than 5 uA off 20 uA
let latched = 0
let lo = 1
let hi = 0
foreach sig i1 i2 i3 i4
  let v = s{$sig}
  let fin = mean(v[40,47])
  if abs(fin - 20e-6) > 5e-6
    let latched = latched + 1
  end
  if fin < lo
    let lo = fin
  end
  if fin > hi
    let hi = fin
  end
end
let cm_mem_min_ua = lo * 1e6
let cm_mem_max_ua = hi * 1e6
echo cm_mem_min_ua = $&cm_mem_min_ua
echo cm_mem_max_ua = $&cm_mem_max_ua
echo latched_cells = $&latched
.endc
.end
