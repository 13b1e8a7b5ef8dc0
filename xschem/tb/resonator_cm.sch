v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {si_resonator.sym} 0 0 0 0 {name=XRES}
C {lab_pin.sym} 0 -250 0 0 {name=l1 sig_type=std_logic lab=vddr}
C {lab_pin.sym} 0 250 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -180 -190 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -170 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 180 -190 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -170 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 -150 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -180 -130 0 0 {name=l8 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -180 -110 0 0 {name=l9 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -180 -90 0 0 {name=l10 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -180 -70 0 0 {name=l11 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -180 -50 0 0 {name=l12 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -180 -30 0 0 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} -180 -10 0 0 {name=l14 sig_type=std_logic lab=dmp}
C {lab_pin.sym} -180 10 0 0 {name=l15 sig_type=std_logic lab=rst}
C {lab_pin.sym} -180 30 0 0 {name=l16 sig_type=std_logic lab=ibn1}
C {lab_pin.sym} -180 50 0 0 {name=l17 sig_type=std_logic lab=ibn2}
C {lab_pin.sym} -180 70 0 0 {name=l18 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} -180 90 0 0 {name=l19 sig_type=std_logic lab=ibn4}
C {lab_pin.sym} -180 110 0 0 {name=l20 sig_type=std_logic lab=ibp1}
C {lab_pin.sym} -180 130 0 0 {name=l21 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} -180 150 0 0 {name=l22 sig_type=std_logic lab=ibp3}
C {lab_pin.sym} -180 170 0 0 {name=l23 sig_type=std_logic lab=ibp4}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=LOAD
W=48
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 300 0 0 {name=l24 sig_type=std_logic lab=load}
C {lab_pin.sym} 520 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 330 0 0 {name=l26 sig_type=std_logic lab=load}
C {lab_pin.sym} 520 300 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {vsource.sym} -1200 -800 0 0 {name=VDDR value="\{vdd\}"}
C {lab_pin.sym} -1200 -830 0 0 {name=l28 sig_type=std_logic lab=vddr}
C {lab_pin.sym} -1200 -770 0 0 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} -1200 -660 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -1200 -690 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 -630 0 0 {name=l31 sig_type=std_logic lab=0}
C {isource.sym} -1200 -520 0 0 {name=IBN1 value="\{ibias\}"}
C {lab_pin.sym} -1200 -550 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 -490 0 0 {name=l33 sig_type=std_logic lab=ibn1}
C {isource.sym} -1200 -380 0 0 {name=IBN2 value="\{ibias\}"}
C {lab_pin.sym} -1200 -410 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 -350 0 0 {name=l35 sig_type=std_logic lab=ibn2}
C {isource.sym} -1200 -240 0 0 {name=IBN3 value="\{ibias\}"}
C {lab_pin.sym} -1200 -270 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 -210 0 0 {name=l37 sig_type=std_logic lab=ibn3}
C {isource.sym} -1200 -100 0 0 {name=IBN4 value="\{ibias\}"}
C {lab_pin.sym} -1200 -130 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 -70 0 0 {name=l39 sig_type=std_logic lab=ibn4}
C {isource.sym} -1200 40 0 0 {name=IBP1 value="\{ibias\}"}
C {lab_pin.sym} -1200 10 0 0 {name=l40 sig_type=std_logic lab=ibp1}
C {lab_pin.sym} -1200 70 0 0 {name=l41 sig_type=std_logic lab=0}
C {isource.sym} -1200 180 0 0 {name=IBP2 value="\{ibias\}"}
C {lab_pin.sym} -1200 150 0 0 {name=l42 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} -1200 210 0 0 {name=l43 sig_type=std_logic lab=0}
C {isource.sym} -1200 320 0 0 {name=IBP3 value="\{ibias\}"}
C {lab_pin.sym} -1200 290 0 0 {name=l44 sig_type=std_logic lab=ibp3}
C {lab_pin.sym} -1200 350 0 0 {name=l45 sig_type=std_logic lab=0}
C {isource.sym} -1200 460 0 0 {name=IBP4 value="\{ibias\}"}
C {lab_pin.sym} -1200 430 0 0 {name=l46 sig_type=std_logic lab=ibp4}
C {lab_pin.sym} -1200 490 0 0 {name=l47 sig_type=std_logic lab=0}
C {isource.sym} -1200 600 0 0 {name=ILOAD value="20u"}
C {lab_pin.sym} -1200 570 0 0 {name=l48 sig_type=std_logic lab=load}
C {lab_pin.sym} -1200 630 0 0 {name=l49 sig_type=std_logic lab=0}
C {vsource.sym} -1200 740 0 0 {name=VOUTP value="0"}
C {lab_pin.sym} -1200 710 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1200 770 0 0 {name=l51 sig_type=std_logic lab=load}
C {vsource.sym} -1200 880 0 0 {name=VOUTN value="0"}
C {lab_pin.sym} -1200 850 0 0 {name=l52 sig_type=std_logic lab=outn}
C {lab_pin.sym} -1200 910 0 0 {name=l53 sig_type=std_logic lab=load}
C {vsource.sym} -1200 1020 0 0 {name=VINIT value="pwl(0 \{vdd\} \{tw-edge\} \{vdd\} \{tw\} 0)"}
C {lab_pin.sym} -1200 990 0 0 {name=l54 sig_type=std_logic lab=init}
C {lab_pin.sym} -1200 1050 0 0 {name=l55 sig_type=std_logic lab=0}
C {vsource.sym} -1200 1160 0 0 {name=VPHI1P value="pulse(0 \{vdd\} 0 \{edge\} \{edge\} \{tw-edge\} \{tcyc\})"}
C {lab_pin.sym} -1200 1130 0 0 {name=l56 sig_type=std_logic lab=phi1p}
C {lab_pin.sym} -1200 1190 0 0 {name=l57 sig_type=std_logic lab=0}
C {vsource.sym} -1450 -800 0 0 {name=VPHI2P value="pulse(0 \{vdd\} \{half\} \{edge\} \{edge\} \{tw-edge\} \{tcyc\})"}
C {lab_pin.sym} -1450 -830 0 0 {name=l58 sig_type=std_logic lab=phi2p}
C {lab_pin.sym} -1450 -770 0 0 {name=l59 sig_type=std_logic lab=0}
C {vsource.sym} -1450 -660 0 0 {name=VPHI1DP value="pulse(0 \{vdd\} 0 \{edge\} \{edge\} \{tw+d-edge\} \{tcyc\})"}
C {lab_pin.sym} -1450 -690 0 0 {name=l60 sig_type=std_logic lab=phi1dp}
C {lab_pin.sym} -1450 -630 0 0 {name=l61 sig_type=std_logic lab=0}
C {vsource.sym} -1450 -520 0 0 {name=VPHI2D value="pulse(0 \{vdd\} \{half\} \{edge\} \{edge\} \{tw+d-edge\} \{tcyc\})"}
C {lab_pin.sym} -1450 -550 0 0 {name=l62 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -1450 -490 0 0 {name=l63 sig_type=std_logic lab=0}
C {bsource.sym} -1450 -380 0 0 {name=BPHI1 VAR=V FUNC="'max(v(phi1p), v(init))'"}
C {lab_pin.sym} -1450 -410 0 0 {name=l64 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -1450 -350 0 0 {name=l65 sig_type=std_logic lab=0}
C {bsource.sym} -1450 -240 0 0 {name=BPHI2 VAR=V FUNC="'max(v(phi2p), v(init))'"}
C {lab_pin.sym} -1450 -270 0 0 {name=l66 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -1450 -210 0 0 {name=l67 sig_type=std_logic lab=0}
C {bsource.sym} -1450 -100 0 0 {name=BPHI1D VAR=V FUNC="'max(v(phi1dp), v(init))'"}
C {lab_pin.sym} -1450 -130 0 0 {name=l68 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -1450 -70 0 0 {name=l69 sig_type=std_logic lab=0}
C {vcvs.sym} -1450 40 0 0 {name=EPHI1B value="1"}
C {lab_pin.sym} -1450 10 0 0 {name=l70 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -1450 70 0 0 {name=l71 sig_type=std_logic lab=0}
C {lab_pin.sym} -1490 20 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1490 60 0 0 {name=l73 sig_type=std_logic lab=phi1}
C {vcvs.sym} -1450 180 0 0 {name=EPHI2B value="1"}
C {lab_pin.sym} -1450 150 0 0 {name=l74 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -1450 210 0 0 {name=l75 sig_type=std_logic lab=0}
C {lab_pin.sym} -1490 160 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1490 200 0 0 {name=l77 sig_type=std_logic lab=phi2}
C {vsource.sym} -1450 320 0 0 {name=VRST value="pwl(0 \{vdd\} \{trst\} \{vdd\} \{trst+edge\} 0)"}
C {lab_pin.sym} -1450 290 0 0 {name=l78 sig_type=std_logic lab=rst}
C {lab_pin.sym} -1450 350 0 0 {name=l79 sig_type=std_logic lab=0}
C {bsource.sym} -1450 460 0 0 {name=BFB VAR=V FUNC="'v(phi1d)*(1 - v(rst)/\{vdd\})'"}
C {lab_pin.sym} -1450 430 0 0 {name=l80 sig_type=std_logic lab=fb}
C {lab_pin.sym} -1450 490 0 0 {name=l81 sig_type=std_logic lab=0}
C {bsource.sym} -1450 600 0 0 {name=BDMP VAR=V FUNC="'max(v(phi2d), v(rst))'"}
C {lab_pin.sym} -1450 570 0 0 {name=l82 sig_type=std_logic lab=dmp}
C {lab_pin.sym} -1450 630 0 0 {name=l83 sig_type=std_logic lab=0}
C {bsource.sym} -1450 740 0 0 {name=BINP VAR=I FUNC="'v(phi1d)/\{vdd\}*\{icm\}*u(time-\{step_time\})'"}
C {lab_pin.sym} -1450 710 0 0 {name=l84 sig_type=std_logic lab=0}
C {lab_pin.sym} -1450 770 0 0 {name=l85 sig_type=std_logic lab=inp}
C {bsource.sym} -1450 880 0 0 {name=BINN VAR=I FUNC="'v(phi1d)/\{vdd\}*\{icm\}*u(time-\{step_time\})'"}
C {lab_pin.sym} -1450 850 0 0 {name=l86 sig_type=std_logic lab=0}
C {lab_pin.sym} -1450 910 0 0 {name=l87 sig_type=std_logic lab=inn}
C {code_shown.sym} 900 -700 0 0 {name=bench only_toplevel=false value="* cycle n: A1a samples from n*tcyc for tw, B1a from n*tcyc+half for tw
* every cell samples through the first window, so no held gate starts from the charge of the operating point
* the resonator has its own supply VDDR, so its current is read apart from the bias and the load
* RST is high through the first hold of B1a, and the feedback is open while RST is high
.param ibias=5u icm=2u edge=0.6n gap=2.5n overlap=1n rst_cycles=2 step_cycle=6 cycles=48
.param tcyc=\{1/fs\} half=\{0.5/fs\} tw=\{half-gap\} d=\{gap+overlap\} trst=\{rst_cycles*tcyc-gap\}
.param step_time=\{step_cycle*tcyc-gap\} tstop=\{(step_cycle+cycles)*tcyc\}

* KLU and a 1 ns step move no figure past its bound against 0.1 ns at ss (doc/resonator.md, Time steps)
.options klu reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
.tran 1n \{tstop\} 0 1n
.meas tran res_idd avg i(vddr) from=\{tstop-8*tcyc\} to=\{tstop\}"}
