v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {si_memcell.sym} 0 0 0 0 {name=XA}
C {lab_pin.sym} 0 -160 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 -40 0 1 {name=l3 sig_type=std_logic lab=inpa}
C {lab_pin.sym} 180 40 0 1 {name=l4 sig_type=std_logic lab=inna}
C {lab_pin.sym} -180 -90 0 0 {name=l5 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -180 -60 0 0 {name=l6 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -180 -30 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_pin.sym} -180 60 0 0 {name=l8 sig_type=std_logic lab=ibna}
C {lab_pin.sym} -180 90 0 0 {name=l9 sig_type=std_logic lab=ibpa}
C {si_memcell.sym} 1000 0 0 0 {name=XB}
C {lab_pin.sym} 1000 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 160 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 1180 -40 0 1 {name=l12 sig_type=std_logic lab=inpb}
C {lab_pin.sym} 1180 40 0 1 {name=l13 sig_type=std_logic lab=innb}
C {lab_pin.sym} 820 -90 0 0 {name=l14 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 820 -60 0 0 {name=l15 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 60 0 0 {name=l17 sig_type=std_logic lab=ibnb}
C {lab_pin.sym} 820 90 0 0 {name=l18 sig_type=std_logic lab=ibpb}
C {sky130_fd_pr/nfet_01v8.sym} -400 -500 0 0 {name=STEERP
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -530 0 1 {name=l19 sig_type=std_logic lab=srcp}
C {lab_pin.sym} -420 -500 0 0 {name=l20 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -380 -470 0 1 {name=l21 sig_type=std_logic lab=sap}
C {lab_pin.sym} -380 -500 0 1 {name=l22 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 -350 0 0 {name=STEERN
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -380 0 1 {name=l23 sig_type=std_logic lab=srcn}
C {lab_pin.sym} -420 -350 0 0 {name=l24 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -380 -320 0 1 {name=l25 sig_type=std_logic lab=san}
C {lab_pin.sym} -380 -350 0 1 {name=l26 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=RETURNP
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 1 {name=l27 sig_type=std_logic lab=inpb}
C {lab_pin.sym} 380 -500 0 0 {name=l28 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 420 -470 0 1 {name=l29 sig_type=std_logic lab=bap}
C {lab_pin.sym} 420 -500 0 1 {name=l30 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=RETURNN
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -380 0 1 {name=l31 sig_type=std_logic lab=innb}
C {lab_pin.sym} 380 -350 0 0 {name=l32 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 420 -320 0 1 {name=l33 sig_type=std_logic lab=ban}
C {lab_pin.sym} 420 -350 0 1 {name=l34 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 650 -500 0 0 {name=PASSP
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 670 -530 0 1 {name=l35 sig_type=std_logic lab=abp}
C {lab_pin.sym} 630 -500 0 0 {name=l36 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 670 -470 0 1 {name=l37 sig_type=std_logic lab=inpb}
C {lab_pin.sym} 670 -500 0 1 {name=l38 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 650 -350 0 0 {name=PASSN
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 670 -380 0 1 {name=l39 sig_type=std_logic lab=abn}
C {lab_pin.sym} 630 -350 0 0 {name=l40 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 670 -320 0 1 {name=l41 sig_type=std_logic lab=innb}
C {lab_pin.sym} 670 -350 0 1 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} -150 -500 0 0 {name=VSAP value="0"}
C {lab_pin.sym} -150 -530 0 0 {name=l43 sig_type=std_logic lab=sap}
C {lab_pin.sym} -150 -470 0 0 {name=l44 sig_type=std_logic lab=inpa}
C {vsource.sym} -150 -350 0 0 {name=VSAN value="0"}
C {lab_pin.sym} -150 -380 0 0 {name=l45 sig_type=std_logic lab=san}
C {lab_pin.sym} -150 -320 0 0 {name=l46 sig_type=std_logic lab=inna}
C {vsource.sym} 200 -500 0 0 {name=VBAP value="0"}
C {lab_pin.sym} 200 -530 0 0 {name=l47 sig_type=std_logic lab=bap}
C {lab_pin.sym} 200 -470 0 0 {name=l48 sig_type=std_logic lab=inpa}
C {vsource.sym} 200 -350 0 0 {name=VBAN value="0"}
C {lab_pin.sym} 200 -380 0 0 {name=l49 sig_type=std_logic lab=ban}
C {lab_pin.sym} 200 -320 0 0 {name=l50 sig_type=std_logic lab=inna}
C {vsource.sym} 850 -500 0 0 {name=VABP value="0"}
C {lab_pin.sym} 850 -530 0 0 {name=l51 sig_type=std_logic lab=abp}
C {lab_pin.sym} 850 -470 0 0 {name=l52 sig_type=std_logic lab=inpa}
C {vsource.sym} 850 -350 0 0 {name=VABN value="0"}
C {lab_pin.sym} 850 -380 0 0 {name=l53 sig_type=std_logic lab=abn}
C {lab_pin.sym} 850 -320 0 0 {name=l54 sig_type=std_logic lab=inna}
C {vsource.sym} -900 -900 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -900 -930 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 -870 0 0 {name=l56 sig_type=std_logic lab=0}
C {isource.sym} -900 -760 0 0 {name=IBNA value="pwl(0 0 \{tbias\} 0 \{tbias+edge\} \{ibias\})"}
C {lab_pin.sym} -900 -790 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 -730 0 0 {name=l58 sig_type=std_logic lab=ibna}
C {isource.sym} -900 -620 0 0 {name=IBPA value="pwl(0 0 \{tbias\} 0 \{tbias+edge\} \{ibias\})"}
C {lab_pin.sym} -900 -650 0 0 {name=l59 sig_type=std_logic lab=ibpa}
C {lab_pin.sym} -900 -590 0 0 {name=l60 sig_type=std_logic lab=0}
C {isource.sym} -900 -480 0 0 {name=IBNB value="pwl(0 0 \{tbias\} 0 \{tbias+edge\} \{ibias\})"}
C {lab_pin.sym} -900 -510 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 -450 0 0 {name=l62 sig_type=std_logic lab=ibnb}
C {isource.sym} -900 -340 0 0 {name=IBPB value="pwl(0 0 \{tbias\} 0 \{tbias+edge\} \{ibias\})"}
C {lab_pin.sym} -900 -370 0 0 {name=l63 sig_type=std_logic lab=ibpb}
C {lab_pin.sym} -900 -310 0 0 {name=l64 sig_type=std_logic lab=0}
C {vsource.sym} -900 -200 0 0 {name=VRST value="0"}
C {lab_pin.sym} -900 -230 0 0 {name=l65 sig_type=std_logic lab=rst}
C {lab_pin.sym} -900 -170 0 0 {name=l66 sig_type=std_logic lab=0}
C {vsource.sym} -900 -60 0 0 {name=VPHI1 value="pulse(0 \{vdd\} 0 \{edge\} \{edge\} \{tw-edge\} \{tcyc\})"}
C {lab_pin.sym} -900 -90 0 0 {name=l67 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -900 -30 0 0 {name=l68 sig_type=std_logic lab=0}
C {vcvs.sym} -900 80 0 0 {name=EPHI1B value="1"}
C {lab_pin.sym} -900 50 0 0 {name=l69 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -900 110 0 0 {name=l70 sig_type=std_logic lab=0}
C {lab_pin.sym} -940 60 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 100 0 0 {name=l72 sig_type=std_logic lab=phi1}
C {vsource.sym} -900 220 0 0 {name=VPHI2 value="pulse(0 \{vdd\} \{half\} \{edge\} \{edge\} \{tw-edge\} \{tcyc\})"}
C {lab_pin.sym} -900 190 0 0 {name=l73 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -900 250 0 0 {name=l74 sig_type=std_logic lab=0}
C {vcvs.sym} -900 360 0 0 {name=EPHI2B value="1"}
C {lab_pin.sym} -900 330 0 0 {name=l75 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -900 390 0 0 {name=l76 sig_type=std_logic lab=0}
C {lab_pin.sym} -940 340 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 380 0 0 {name=l78 sig_type=std_logic lab=phi2}
C {vsource.sym} -900 500 0 0 {name=VPHI1D value="pulse(0 \{vdd\} 0 \{edge\} \{edge\} \{tw+d-edge\} \{tcyc\})"}
C {lab_pin.sym} -900 470 0 0 {name=l79 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -900 530 0 0 {name=l80 sig_type=std_logic lab=0}
C {vsource.sym} -900 640 0 0 {name=VPHI2D value="pulse(0 \{vdd\} \{half\} \{edge\} \{edge\} \{tw+d-edge\} \{tcyc\})"}
C {lab_pin.sym} -900 610 0 0 {name=l81 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -900 670 0 0 {name=l82 sig_type=std_logic lab=0}
C {bsource.sym} -900 780 0 0 {name=BINP VAR=I FUNC="'v(phi1d)/\{vdd\}*(\{idiff/2\}*cos(\{1.5707963267948966*fs\}*(time-\{tw\}))+\{icm\}*u(time-\{step_time\}))'"}
C {lab_pin.sym} -900 750 0 0 {name=l83 sig_type=std_logic lab=0}
C {lab_pin.sym} -900 810 0 0 {name=l84 sig_type=std_logic lab=srcp}
C {bsource.sym} -900 920 0 0 {name=BINN VAR=I FUNC="'v(phi1d)/\{vdd\}*(\{-idiff/2\}*cos(\{1.5707963267948966*fs\}*(time-\{tw\}))+\{icm\}*u(time-\{step_time\}))'"}
C {lab_pin.sym} -900 890 0 0 {name=l85 sig_type=std_logic lab=0}
C {lab_pin.sym} -900 950 0 0 {name=l86 sig_type=std_logic lab=srcn}
C {code_shown.sym} 1400 -900 0 0 {name=bench only_toplevel=false value="* cycle n: A samples from n*tcyc for tw, B from n*tcyc+half for tw
.param ibias=5u idiff=1u icm=2u edge=0.6n gap=2.5n overlap=1n tbias=10n step_cycle=48
.param tcyc=\{1/fs\} half=\{0.5/fs\} tw=\{half-gap\} d=\{gap+overlap\} step_time=\{step_cycle*tcyc-gap\}

.save v(xa.cmfb) v(xb.cmfb) i(vsap) i(vsan) i(vbap) i(vban) i(vabp) i(vabn)
* reltol=1e-4 moves the samples by less than 0.05 % against 1e-5 and runs a quarter faster
* a step above 0.2 ns moves settling cycles on the schematic netlist while the bias starts
.options klu reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
.tran 0.2n \{(step_cycle+1)*tcyc\} 0 0.2n

* common mode into A at the end of its window, and drawn by A from B at the end of B's window
.meas tran cm_in_before find par('(i(vsap)+i(vsan)+i(vbap)+i(vban))/2') at=\{(step_cycle-1)*tcyc+tw\}
.meas tran cm_in_after find par('(i(vsap)+i(vsan)+i(vbap)+i(vban))/2') at=\{step_cycle*tcyc+tw\}
.meas tran cm_out_before find par('(i(vabp)+i(vabn))/2') at=\{step_cycle*tcyc-gap\}
.meas tran cm_out_after find par('(i(vabp)+i(vabn))/2') at=\{(step_cycle+1)*tcyc-gap\}"}
