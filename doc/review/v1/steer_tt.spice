* V1: cell A samples, then holds and drives cell B through 2/0.15 steering switches (first plan)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include si_memcell_first.spice
.temp 27
.param vs=1.8 iin=10u
VDD vdd 0 {vs}
* bias, own sources per cell
IbnA vdd ibna 5u
IbpA ibpa 0 5u
IbnB vdd ibnb 5u
IbpB ibpb 0 5u
* cell A clocks: sampling until 1 us, then hold
VphiA phia 0 PWL(0 {vs} 1u {vs} 1.001u 0)
VphibA phiba 0 PWL(0 0 1u 0 1.001u {vs})
Vrst rst 0 0
* input to A while it samples, released at 1.003 us, after the memory switch opens
IinA 0 inpa PWL(0 0 0.2u 0 0.21u {iin} 1.002u {iin} 1.003u 0)
IinAn 0 inna PWL(0 0 0.2u 0 0.21u {-iin} 1.002u {-iin} 1.003u 0)
XA vdd 0 inpa inna phia phiba ibna ibpa rst si_memcell
* cell B samples all the time
XB vdd 0 inpb innb vdd 0 ibnb ibpb rst si_memcell
* nMOS steering switches (2/0.15) between the cells, closed at 1.005 us
Vctl ctl 0 PWL(0 0 1.005u 0 1.006u {vs})
XS1 inpa ctl inpb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XS2 inna ctl innb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
.save all @m.xa.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xa.xmemn.msky130_fd_pr__pfet_01v8[id] @m.xa.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xa.xcasn.msky130_fd_pr__nfet_01v8[id] @m.xa.xsrccp.msky130_fd_pr__pfet_01v8[id] @m.xa.xsrccn.msky130_fd_pr__pfet_01v8[id] @m.xb.xmemp.msky130_fd_pr__pfet_01v8[id] @m.xb.xmemn.msky130_fd_pr__pfet_01v8[id] @m.xb.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xb.xcasn.msky130_fd_pr__nfet_01v8[id] @m.xb.xsrccp.msky130_fd_pr__pfet_01v8[id] @m.xb.xsrccn.msky130_fd_pr__pfet_01v8[id]
.control
set num_threads=1
tran 0.5n 1.6u
let imA = @m.xa.xmemp.msky130_fd_pr__pfet_01v8[id] - @m.xa.xmemn.msky130_fd_pr__pfet_01v8[id]
let imB = @m.xb.xmemp.msky130_fd_pr__pfet_01v8[id] - @m.xb.xmemn.msky130_fd_pr__pfet_01v8[id]
meas tran imA_s find imA at=0.99u
meas tran imB_0 find imB at=0.99u
meas tran imB_e find imB at=1.59u
meas tran imA_e find imA at=1.59u
meas tran fpA find v(xa.foldp) at=1.59u
meas tran fnA find v(xa.foldn) at=1.59u
meas tran xpA find v(inpa) at=1.59u
meas tran xpB find v(inpb) at=1.59u
meas tran casA find @m.xa.xcasp.msky130_fd_pr__nfet_01v8[id] at=1.59u
meas tran casAn find @m.xa.xcasn.msky130_fd_pr__nfet_01v8[id] at=1.59u
meas tran srcA find @m.xa.xsrccp.msky130_fd_pr__pfet_01v8[id] at=1.59u
meas tran srcAn find @m.xa.xsrccn.msky130_fd_pr__pfet_01v8[id] at=1.59u
.endc
.end
