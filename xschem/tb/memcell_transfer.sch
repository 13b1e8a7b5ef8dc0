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
C {lab_pin.sym} -180 -90 0 0 {name=l5 sig_type=std_logic lab=phi}
C {lab_pin.sym} -180 -60 0 0 {name=l6 sig_type=std_logic lab=phib}
C {lab_pin.sym} -180 60 0 0 {name=l7 sig_type=std_logic lab=ibna}
C {lab_pin.sym} -180 90 0 0 {name=l8 sig_type=std_logic lab=ibpa}
C {lab_pin.sym} -180 -30 0 0 {name=l9 sig_type=std_logic lab=rst}
C {si_memcell.sym} 1000 0 0 0 {name=XB}
C {lab_pin.sym} 1000 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 160 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 1180 -40 0 1 {name=l12 sig_type=std_logic lab=inpb}
C {lab_pin.sym} 1180 40 0 1 {name=l13 sig_type=std_logic lab=innb}
C {lab_pin.sym} 820 -90 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -60 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} 820 60 0 0 {name=l16 sig_type=std_logic lab=ibnb}
C {lab_pin.sym} 820 90 0 0 {name=l17 sig_type=std_logic lab=ibpb}
C {lab_pin.sym} 820 -30 0 0 {name=l18 sig_type=std_logic lab=rst}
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
C {lab_pin.sym} -420 -500 0 0 {name=l20 sig_type=std_logic lab=steer}
C {lab_pin.sym} -380 -470 0 1 {name=l21 sig_type=std_logic lab=inpa}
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
C {lab_pin.sym} -420 -350 0 0 {name=l24 sig_type=std_logic lab=steer}
C {lab_pin.sym} -380 -320 0 1 {name=l25 sig_type=std_logic lab=inna}
C {lab_pin.sym} -380 -350 0 1 {name=l26 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=CLAMPP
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
C {lab_pin.sym} 420 -530 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -500 0 0 {name=l28 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 420 -470 0 1 {name=l29 sig_type=std_logic lab=clampp}
C {lab_pin.sym} 420 -500 0 1 {name=l30 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=CLAMPN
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
C {lab_pin.sym} 420 -380 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 -350 0 0 {name=l32 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 420 -320 0 1 {name=l33 sig_type=std_logic lab=clampn}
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
C {lab_pin.sym} 670 -530 0 1 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 -500 0 0 {name=l36 sig_type=std_logic lab=pass}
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
C {lab_pin.sym} 670 -380 0 1 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 630 -350 0 0 {name=l40 sig_type=std_logic lab=pass}
C {lab_pin.sym} 670 -320 0 1 {name=l41 sig_type=std_logic lab=innb}
C {lab_pin.sym} 670 -350 0 1 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} -900 -900 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -900 -930 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 -870 0 0 {name=l44 sig_type=std_logic lab=0}
C {vsource.sym} -900 -760 0 0 {name=VBNA value=0}
C {lab_pin.sym} -900 -790 0 0 {name=l45 sig_type=std_logic lab=bna}
C {lab_pin.sym} -900 -730 0 0 {name=l46 sig_type=std_logic lab=ibna}
C {vsource.sym} -900 -620 0 0 {name=VBPA value=0}
C {lab_pin.sym} -900 -650 0 0 {name=l47 sig_type=std_logic lab=ibpa}
C {lab_pin.sym} -900 -590 0 0 {name=l48 sig_type=std_logic lab=bpa}
C {vsource.sym} -900 -480 0 0 {name=VBNB value=0}
C {lab_pin.sym} -900 -510 0 0 {name=l49 sig_type=std_logic lab=bnb}
C {lab_pin.sym} -900 -450 0 0 {name=l50 sig_type=std_logic lab=ibnb}
C {vsource.sym} -900 -340 0 0 {name=VBPB value=0}
C {lab_pin.sym} -900 -370 0 0 {name=l51 sig_type=std_logic lab=ibpb}
C {lab_pin.sym} -900 -310 0 0 {name=l52 sig_type=std_logic lab=bpb}
C {vsource.sym} -900 -200 0 0 {name=VRST value="0"}
C {lab_pin.sym} -900 -230 0 0 {name=l53 sig_type=std_logic lab=rst}
C {lab_pin.sym} -900 -170 0 0 {name=l54 sig_type=std_logic lab=0}
C {vsource.sym} -900 -60 0 0 {name=VPHI value="pulse(\{vdd\} 0 \{a1\} \{edge\} \{edge\} \{tcyc-tsamp-2*edge\} \{tcyc\})"}
C {lab_pin.sym} -900 -90 0 0 {name=l55 sig_type=std_logic lab=phi}
C {lab_pin.sym} -900 -30 0 0 {name=l56 sig_type=std_logic lab=0}
C {vcvs.sym} -900 80 0 0 {name=EPHIB value="1"}
C {lab_pin.sym} -900 50 0 0 {name=l57 sig_type=std_logic lab=phib}
C {lab_pin.sym} -900 110 0 0 {name=l58 sig_type=std_logic lab=0}
C {lab_pin.sym} -940 60 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 100 0 0 {name=l60 sig_type=std_logic lab=phi}
C {vsource.sym} -900 220 0 0 {name=VSTEER value="pulse(\{vdd\} 0 \{a1+d\} \{edge\} \{edge\} \{tcyc-tsamp-d-2*edge\} \{tcyc\})"}
C {lab_pin.sym} -900 190 0 0 {name=l61 sig_type=std_logic lab=steer}
C {lab_pin.sym} -900 250 0 0 {name=l62 sig_type=std_logic lab=0}
C {vsource.sym} -900 360 0 0 {name=VCLAMP value="pulse(0 \{vdd\} \{a1+gap\} \{edge\} \{edge\} \{tclamp+d-gap-edge\} \{tcyc\})"}
C {lab_pin.sym} -900 330 0 0 {name=l63 sig_type=std_logic lab=clamp}
C {lab_pin.sym} -900 390 0 0 {name=l64 sig_type=std_logic lab=0}
C {vsource.sym} -900 500 0 0 {name=VPASS value="pulse(0 \{vdd\} \{c1\} \{edge\} \{edge\} \{ttran+d-edge\} \{tcyc\})"}
C {lab_pin.sym} -900 470 0 0 {name=l65 sig_type=std_logic lab=pass}
C {lab_pin.sym} -900 530 0 0 {name=l66 sig_type=std_logic lab=0}
C {vsource.sym} -900 640 0 0 {name=VSIG value="pwl(0 \{x0\} \{a1+d\} \{x0\} \{a1+d+edge\} 0 \{tcyc-cut\} 0 \{tcyc-cut+edge\} \{x1\} \{tcyc+a1+d\} \{x1\} \{tcyc+a1+d+edge\} 0
+ \{2*tcyc-cut\} 0 \{2*tcyc-cut+edge\} \{x2\} \{2*tcyc+a1+d\} \{x2\} \{2*tcyc+a1+d+edge\} 0)"}
C {lab_pin.sym} -900 610 0 0 {name=l67 sig_type=std_logic lab=sig}
C {lab_pin.sym} -900 670 0 0 {name=l68 sig_type=std_logic lab=0}
C {vccs.sym} -900 780 0 0 {name=GINP value="1"}
C {lab_pin.sym} -900 750 0 0 {name=l69 sig_type=std_logic lab=0}
C {lab_pin.sym} -900 810 0 0 {name=l70 sig_type=std_logic lab=srcp}
C {lab_pin.sym} -940 760 0 0 {name=l71 sig_type=std_logic lab=sig}
C {lab_pin.sym} -940 800 0 0 {name=l72 sig_type=std_logic lab=0}
C {vccs.sym} -900 920 0 0 {name=GINN value="1"}
C {lab_pin.sym} -900 890 0 0 {name=l73 sig_type=std_logic lab=srcn}
C {lab_pin.sym} -900 950 0 0 {name=l74 sig_type=std_logic lab=0}
C {lab_pin.sym} -940 900 0 0 {name=l75 sig_type=std_logic lab=sig}
C {lab_pin.sym} -940 940 0 0 {name=l76 sig_type=std_logic lab=0}
C {si_bias.sym} -1700 0 0 0 {name=XBIAS}
C {lab_pin.sym} -1700 -260 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1700 260 0 0 {name=l101 sig_type=std_logic lab=0}
C {lab_pin.sym} -1880 -40 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1880 40 0 0 {name=l103 sig_type=std_logic lab=biasok}
C {lab_pin.sym} -1520 -210 0 1 {name=l104 sig_type=std_logic lab=bna}
C {lab_pin.sym} -1520 -190 0 1 {name=l105 sig_type=std_logic lab=bnb}
C {lab_pin.sym} -1520 -170 0 1 {name=l106 sig_type=std_logic lab=loadn3}
C {lab_pin.sym} -1520 -150 0 1 {name=l107 sig_type=std_logic lab=loadn4}
C {lab_pin.sym} -1520 -130 0 1 {name=l108 sig_type=std_logic lab=loadn5}
C {lab_pin.sym} -1520 -110 0 1 {name=l109 sig_type=std_logic lab=loadn6}
C {lab_pin.sym} -1520 -90 0 1 {name=l110 sig_type=std_logic lab=loadn7}
C {lab_pin.sym} -1520 -70 0 1 {name=l111 sig_type=std_logic lab=loadn8}
C {lab_pin.sym} -1520 -50 0 1 {name=l112 sig_type=std_logic lab=loadnd}
C {lab_pin.sym} -1520 -30 0 1 {name=l113 sig_type=std_logic lab=loadnq}
C {lab_pin.sym} -1520 30 0 1 {name=l114 sig_type=std_logic lab=bpa}
C {lab_pin.sym} -1520 50 0 1 {name=l115 sig_type=std_logic lab=bpb}
C {lab_pin.sym} -1520 70 0 1 {name=l116 sig_type=std_logic lab=loadp3}
C {lab_pin.sym} -1520 90 0 1 {name=l117 sig_type=std_logic lab=loadp4}
C {lab_pin.sym} -1520 110 0 1 {name=l118 sig_type=std_logic lab=loadp5}
C {lab_pin.sym} -1520 130 0 1 {name=l119 sig_type=std_logic lab=loadp6}
C {lab_pin.sym} -1520 150 0 1 {name=l120 sig_type=std_logic lab=loadp7}
C {lab_pin.sym} -1520 170 0 1 {name=l121 sig_type=std_logic lab=loadp8}
C {lab_pin.sym} -1520 190 0 1 {name=l122 sig_type=std_logic lab=loadpd}
C {lab_pin.sym} -1520 210 0 1 {name=l123 sig_type=std_logic lab=loadpq}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -300 0 0 {name=LN3
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 -330 0 1 {name=l124 sig_type=std_logic lab=loadn3}
C {lab_pin.sym} -1280 -270 0 1 {name=l125 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 -300 0 1 {name=l126 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 -300 0 0 {name=l127 sig_type=std_logic lab=loadn3}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -200 0 0 {name=LN4
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 -230 0 1 {name=l128 sig_type=std_logic lab=loadn4}
C {lab_pin.sym} -1280 -170 0 1 {name=l129 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 -200 0 1 {name=l130 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 -200 0 0 {name=l131 sig_type=std_logic lab=loadn4}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -100 0 0 {name=LN5
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 -130 0 1 {name=l132 sig_type=std_logic lab=loadn5}
C {lab_pin.sym} -1280 -70 0 1 {name=l133 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 -100 0 1 {name=l134 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 -100 0 0 {name=l135 sig_type=std_logic lab=loadn5}
C {sky130_fd_pr/nfet_01v8.sym} -1300 0 0 0 {name=LN6
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 -30 0 1 {name=l136 sig_type=std_logic lab=loadn6}
C {lab_pin.sym} -1280 30 0 1 {name=l137 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 0 0 1 {name=l138 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 0 0 0 {name=l139 sig_type=std_logic lab=loadn6}
C {sky130_fd_pr/nfet_01v8.sym} -1300 100 0 0 {name=LN7
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 70 0 1 {name=l140 sig_type=std_logic lab=loadn7}
C {lab_pin.sym} -1280 130 0 1 {name=l141 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 100 0 1 {name=l142 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 100 0 0 {name=l143 sig_type=std_logic lab=loadn7}
C {sky130_fd_pr/nfet_01v8.sym} -1300 200 0 0 {name=LN8
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 170 0 1 {name=l144 sig_type=std_logic lab=loadn8}
C {lab_pin.sym} -1280 230 0 1 {name=l145 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 200 0 1 {name=l146 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 200 0 0 {name=l147 sig_type=std_logic lab=loadn8}
C {sky130_fd_pr/nfet_01v8.sym} -1300 300 0 0 {name=LND
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 270 0 1 {name=l148 sig_type=std_logic lab=loadnd}
C {lab_pin.sym} -1280 330 0 1 {name=l149 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 300 0 1 {name=l150 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 300 0 0 {name=l151 sig_type=std_logic lab=loadnd}
C {sky130_fd_pr/nfet_01v8.sym} -1300 400 0 0 {name=LNQ
W="tcleval([memcell_size biasn W])"
L="tcleval([memcell_size biasn L])"
nf="tcleval([memcell_size biasn nf])"
mult="tcleval([memcell_size biasn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 370 0 1 {name=l152 sig_type=std_logic lab=loadnq}
C {lab_pin.sym} -1280 430 0 1 {name=l153 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 400 0 1 {name=l154 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 400 0 0 {name=l155 sig_type=std_logic lab=loadnq}
C {sky130_fd_pr/pfet_01v8.sym} -1300 500 0 0 {name=LP3
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 530 0 1 {name=l156 sig_type=std_logic lab=loadp3}
C {lab_pin.sym} -1280 470 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 500 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 500 0 0 {name=l159 sig_type=std_logic lab=loadp3}
C {sky130_fd_pr/pfet_01v8.sym} -1300 600 0 0 {name=LP4
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 630 0 1 {name=l160 sig_type=std_logic lab=loadp4}
C {lab_pin.sym} -1280 570 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 600 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 600 0 0 {name=l163 sig_type=std_logic lab=loadp4}
C {sky130_fd_pr/pfet_01v8.sym} -1300 700 0 0 {name=LP5
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 730 0 1 {name=l164 sig_type=std_logic lab=loadp5}
C {lab_pin.sym} -1280 670 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 700 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 700 0 0 {name=l167 sig_type=std_logic lab=loadp5}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -300 0 0 {name=LP6
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1080 -270 0 1 {name=l168 sig_type=std_logic lab=loadp6}
C {lab_pin.sym} -1080 -330 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 -300 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -300 0 0 {name=l171 sig_type=std_logic lab=loadp6}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -200 0 0 {name=LP7
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1080 -170 0 1 {name=l172 sig_type=std_logic lab=loadp7}
C {lab_pin.sym} -1080 -230 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 -200 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -200 0 0 {name=l175 sig_type=std_logic lab=loadp7}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -100 0 0 {name=LP8
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1080 -70 0 1 {name=l176 sig_type=std_logic lab=loadp8}
C {lab_pin.sym} -1080 -130 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 -100 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -100 0 0 {name=l179 sig_type=std_logic lab=loadp8}
C {sky130_fd_pr/pfet_01v8.sym} -1100 0 0 0 {name=LPD
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1080 30 0 1 {name=l180 sig_type=std_logic lab=loadpd}
C {lab_pin.sym} -1080 -30 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 0 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 0 0 0 {name=l183 sig_type=std_logic lab=loadpd}
C {sky130_fd_pr/pfet_01v8.sym} -1100 100 0 0 {name=LPQ
W="tcleval([memcell_size biasp W])"
L="tcleval([memcell_size biasp L])"
nf="tcleval([memcell_size biasp nf])"
mult="tcleval([memcell_size biasp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1080 130 0 1 {name=l184 sig_type=std_logic lab=loadpq}
C {lab_pin.sym} -1080 70 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 100 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 100 0 0 {name=l187 sig_type=std_logic lab=loadpq}
C {code_shown.sym} 1400 -900 0 0 {name=bench only_toplevel=false value="* timing of one input: sample, hold into the clamp, hold into the copy
* The first window starts from the operating point, where the cell already samples zero, so it is cut to first.
.param j=20u edge=0.6n gap=2.5n overlap=1n
.param tsamp=120n tclamp=100n ttran=120n d=\{gap+overlap\} first=20n cut=\{tsamp-first\}
.param a1=\{first\} c1=\{a1+tclamp\} b1=\{c1+ttran\} tcyc=\{tsamp+tclamp+ttran+gap\}
.param x0=0 x1=\{j/2\} x2=\{-j/2\}

* ammeters at the outputs of the cell under test
VMP inpa outp 0
VMN inna outn 0

* clamp at the voltage of the folded node at the end of sampling
ETP trackp 0 inpa 0 1
ETN trackn 0 inna 0 1
STP trackp heldp phi 0 swtrack
STN trackn heldn phi 0 swtrack
CHP heldp 0 1p
CHN heldn 0 1p
ECP clampp 0 heldp 0 1
ECN clampn 0 heldn 0 1
.model swtrack sw vt=\{vdd/2\} vh=0.05 ron=1 roff=1e15

.options klu reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
.tran 2n \{3*tcyc-cut\} 0 2n

* current from si_bias into each cell at the first read and at the last, which the runner compares
.meas tran bias_na_first avg i(vbna) from=\{c1-40n\} to=\{c1-5n\}
.meas tran bias_na_last avg i(vbna) from=\{2*tcyc+b1-40n\} to=\{2*tcyc+b1-5n\}
.meas tran bias_pa_first avg i(vbpa) from=\{c1-40n\} to=\{c1-5n\}
.meas tran bias_pa_last avg i(vbpa) from=\{2*tcyc+b1-40n\} to=\{2*tcyc+b1-5n\}
.meas tran bias_nb_first avg i(vbnb) from=\{c1-40n\} to=\{c1-5n\}
.meas tran bias_nb_last avg i(vbnb) from=\{2*tcyc+b1-40n\} to=\{2*tcyc+b1-5n\}
.meas tran bias_pb_first avg i(vbpb) from=\{c1-40n\} to=\{c1-5n\}
.meas tran bias_pb_last avg i(vbpb) from=\{2*tcyc+b1-40n\} to=\{2*tcyc+b1-5n\}

* current out of the cell under test, into the clamp and into the copy
.meas tran clamp_zero avg par('i(vmp)-i(vmn)') from=\{c1-40n\} to=\{c1-5n\}
.meas tran copy_zero avg par('i(vmp)-i(vmn)') from=\{b1-40n\} to=\{b1-5n\}
.meas tran clamp_plus avg par('i(vmp)-i(vmn)') from=\{tcyc+c1-40n\} to=\{tcyc+c1-5n\}
.meas tran copy_plus avg par('i(vmp)-i(vmn)') from=\{tcyc+b1-40n\} to=\{tcyc+b1-5n\}
.meas tran clamp_minus avg par('i(vmp)-i(vmn)') from=\{2*tcyc+c1-40n\} to=\{2*tcyc+c1-5n\}
.meas tran copy_minus avg par('i(vmp)-i(vmn)') from=\{2*tcyc+b1-40n\} to=\{2*tcyc+b1-5n\}"}
