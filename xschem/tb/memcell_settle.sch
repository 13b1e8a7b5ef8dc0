v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {si_memcell.sym} 0 0 0 0 {name=XA}
C {lab_pin.sym} 0 -160 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 -40 0 1 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 40 0 1 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 -90 0 0 {name=l5 sig_type=std_logic lab=phi}
C {lab_pin.sym} -180 -60 0 0 {name=l6 sig_type=std_logic lab=phib}
C {lab_pin.sym} -180 60 0 0 {name=l7 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -180 90 0 0 {name=l8 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -180 -30 0 0 {name=l9 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=STEERP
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
C {lab_pin.sym} 420 -130 0 1 {name=l10 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 380 -100 0 0 {name=l11 sig_type=std_logic lab=steer}
C {lab_pin.sym} 420 -70 0 1 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -100 0 1 {name=l13 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=STEERN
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
C {lab_pin.sym} 420 70 0 1 {name=l14 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 380 100 0 0 {name=l15 sig_type=std_logic lab=steer}
C {lab_pin.sym} 420 130 0 1 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 100 0 1 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -700 -600 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -700 -630 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -570 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} -700 -460 0 0 {name=VBN value=0}
C {lab_pin.sym} -700 -490 0 0 {name=l20 sig_type=std_logic lab=bn}
C {lab_pin.sym} -700 -430 0 0 {name=l21 sig_type=std_logic lab=ibn}
C {vsource.sym} -700 -320 0 0 {name=VBP value=0}
C {lab_pin.sym} -700 -350 0 0 {name=l22 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -700 -290 0 0 {name=l23 sig_type=std_logic lab=bp}
C {vsource.sym} -700 -180 0 0 {name=VRST value="0"}
C {lab_pin.sym} -700 -210 0 0 {name=l24 sig_type=std_logic lab=rst}
C {lab_pin.sym} -700 -150 0 0 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} -700 -40 0 0 {name=VPHI value="pwl(0 \{vdd\} \{first\} \{vdd\} \{first+edge\} 0
+ \{b1\} 0 \{b1+edge\} \{vdd\} \{b1+tw\} \{vdd\} \{b1+tw+edge\} 0
+ \{b1+o2\} 0 \{b1+o2+edge\} \{vdd\} \{b1+o2+tl\} \{vdd\} \{b1+o2+tl+edge\} 0
+ \{b1+o3\} 0 \{b1+o3+edge\} \{vdd\} \{b1+o3+tl\} \{vdd\} \{b1+o3+tl+edge\} 0
+ \{b1+o4\} 0 \{b1+o4+edge\} \{vdd\} \{b1+o4+tw\} \{vdd\} \{b1+o4+tw+edge\} 0
+ \{b1+o5\} 0 \{b1+o5+edge\} \{vdd\} \{b1+o5+tl\} \{vdd\} \{b1+o5+tl+edge\} 0
+ \{b1+o6\} 0 \{b1+o6+edge\} \{vdd\} \{b1+o6+tl\} \{vdd\} \{b1+o6+tl+edge\} 0 \{b1+period\} 0 r=\{b1\})"}
C {lab_pin.sym} -700 -70 0 0 {name=l26 sig_type=std_logic lab=phi}
C {lab_pin.sym} -700 -10 0 0 {name=l27 sig_type=std_logic lab=0}
C {vcvs.sym} -700 100 0 0 {name=EPHIB value="1"}
C {lab_pin.sym} -700 70 0 0 {name=l28 sig_type=std_logic lab=phib}
C {lab_pin.sym} -700 130 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} -740 80 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 120 0 0 {name=l31 sig_type=std_logic lab=phi}
C {vsource.sym} -700 240 0 0 {name=VSTEER value="pwl(0 \{vdd\} \{first+d\} \{vdd\} \{first+d+edge\} 0
+ \{b1\} 0 \{b1+edge\} \{vdd\} \{b1+tw+d\} \{vdd\} \{b1+tw+d+edge\} 0
+ \{b1+o2\} 0 \{b1+o2+edge\} \{vdd\} \{b1+o2+tl+d\} \{vdd\} \{b1+o2+tl+d+edge\} 0
+ \{b1+o3\} 0 \{b1+o3+edge\} \{vdd\} \{b1+o3+tl+d\} \{vdd\} \{b1+o3+tl+d+edge\} 0
+ \{b1+o4\} 0 \{b1+o4+edge\} \{vdd\} \{b1+o4+tw+d\} \{vdd\} \{b1+o4+tw+d+edge\} 0
+ \{b1+o5\} 0 \{b1+o5+edge\} \{vdd\} \{b1+o5+tl+d\} \{vdd\} \{b1+o5+tl+d+edge\} 0
+ \{b1+o6\} 0 \{b1+o6+edge\} \{vdd\} \{b1+o6+tl+d\} \{vdd\} \{b1+o6+tl+d+edge\} 0 \{b1+period\} 0 r=\{b1\})"}
C {lab_pin.sym} -700 210 0 0 {name=l32 sig_type=std_logic lab=steer}
C {lab_pin.sym} -700 270 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} -700 380 0 0 {name=VSIG value="pwl(0 0
+ \{b1\} 0 \{b1+edge\} \{lvl1\} \{b1+tw+d\} \{lvl1\} \{b1+tw+d+edge\} 0 \{b1+o2\} 0 \{b1+o2+edge\} \{lvl1\} \{b1+o2+tl+d\} \{lvl1\} \{b1+o2+tl+d+edge\} 0
+ \{b1+o4\} 0 \{b1+o4+edge\} \{-lvl1\} \{b1+o4+tw+d\} \{-lvl1\} \{b1+o4+tw+d+edge\} 0 \{b1+o5\} 0 \{b1+o5+edge\} \{-lvl1\} \{b1+o5+tl+d\} \{-lvl1\} \{b1+o5+tl+d+edge\} 0
+ \{b2\} 0 \{b2+edge\} \{lvl2\} \{b2+tw+d\} \{lvl2\} \{b2+tw+d+edge\} 0 \{b2+o2\} 0 \{b2+o2+edge\} \{lvl2\} \{b2+o2+tl+d\} \{lvl2\} \{b2+o2+tl+d+edge\} 0
+ \{b2+o4\} 0 \{b2+o4+edge\} \{-lvl2\} \{b2+o4+tw+d\} \{-lvl2\} \{b2+o4+tw+d+edge\} 0 \{b2+o5\} 0 \{b2+o5+edge\} \{-lvl2\} \{b2+o5+tl+d\} \{-lvl2\} \{b2+o5+tl+d+edge\} 0
+ \{b3\} 0 \{b3+edge\} \{lvl3\} \{b3+tw+d\} \{lvl3\} \{b3+tw+d+edge\} 0 \{b3+o2\} 0 \{b3+o2+edge\} \{lvl3\} \{b3+o2+tl+d\} \{lvl3\} \{b3+o2+tl+d+edge\} 0
+ \{b3+o4\} 0 \{b3+o4+edge\} \{-lvl3\} \{b3+o4+tw+d\} \{-lvl3\} \{b3+o4+tw+d+edge\} 0 \{b3+o5\} 0 \{b3+o5+edge\} \{-lvl3\} \{b3+o5+tl+d\} \{-lvl3\} \{b3+o5+tl+d+edge\} 0)"}
C {lab_pin.sym} -700 350 0 0 {name=l34 sig_type=std_logic lab=sig}
C {lab_pin.sym} -700 410 0 0 {name=l35 sig_type=std_logic lab=0}
C {vccs.sym} -700 520 0 0 {name=GINP value="\{j\}"}
C {lab_pin.sym} -700 490 0 0 {name=l36 sig_type=std_logic lab=0}
C {lab_pin.sym} -700 550 0 0 {name=l37 sig_type=std_logic lab=srcp}
C {lab_pin.sym} -740 500 0 0 {name=l38 sig_type=std_logic lab=sig}
C {lab_pin.sym} -740 540 0 0 {name=l39 sig_type=std_logic lab=0}
C {vccs.sym} -700 660 0 0 {name=GINN value="\{j\}"}
C {lab_pin.sym} -700 630 0 0 {name=l40 sig_type=std_logic lab=srcn}
C {lab_pin.sym} -700 690 0 0 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} -740 640 0 0 {name=l42 sig_type=std_logic lab=sig}
C {lab_pin.sym} -740 680 0 0 {name=l43 sig_type=std_logic lab=0}
C {si_bias.sym} -1700 0 0 0 {name=XBIAS}
C {lab_pin.sym} -1700 -260 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1700 260 0 0 {name=l101 sig_type=std_logic lab=0}
C {lab_pin.sym} -1880 -40 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1880 40 0 0 {name=l103 sig_type=std_logic lab=biasok}
C {lab_pin.sym} -1520 -210 0 1 {name=l104 sig_type=std_logic lab=bn}
C {lab_pin.sym} -1520 -190 0 1 {name=l105 sig_type=std_logic lab=loadn2}
C {lab_pin.sym} -1520 -170 0 1 {name=l106 sig_type=std_logic lab=loadn3}
C {lab_pin.sym} -1520 -150 0 1 {name=l107 sig_type=std_logic lab=loadn4}
C {lab_pin.sym} -1520 -130 0 1 {name=l108 sig_type=std_logic lab=loadn5}
C {lab_pin.sym} -1520 -110 0 1 {name=l109 sig_type=std_logic lab=loadn6}
C {lab_pin.sym} -1520 -90 0 1 {name=l110 sig_type=std_logic lab=loadn7}
C {lab_pin.sym} -1520 -70 0 1 {name=l111 sig_type=std_logic lab=loadn8}
C {lab_pin.sym} -1520 -50 0 1 {name=l112 sig_type=std_logic lab=loadnd}
C {lab_pin.sym} -1520 -30 0 1 {name=l113 sig_type=std_logic lab=loadnq}
C {lab_pin.sym} -1520 30 0 1 {name=l114 sig_type=std_logic lab=bp}
C {lab_pin.sym} -1520 50 0 1 {name=l115 sig_type=std_logic lab=loadp2}
C {lab_pin.sym} -1520 70 0 1 {name=l116 sig_type=std_logic lab=loadp3}
C {lab_pin.sym} -1520 90 0 1 {name=l117 sig_type=std_logic lab=loadp4}
C {lab_pin.sym} -1520 110 0 1 {name=l118 sig_type=std_logic lab=loadp5}
C {lab_pin.sym} -1520 130 0 1 {name=l119 sig_type=std_logic lab=loadp6}
C {lab_pin.sym} -1520 150 0 1 {name=l120 sig_type=std_logic lab=loadp7}
C {lab_pin.sym} -1520 170 0 1 {name=l121 sig_type=std_logic lab=loadp8}
C {lab_pin.sym} -1520 190 0 1 {name=l122 sig_type=std_logic lab=loadpd}
C {lab_pin.sym} -1520 210 0 1 {name=l123 sig_type=std_logic lab=loadpq}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -300 0 0 {name=LN2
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
C {lab_pin.sym} -1280 -330 0 1 {name=l124 sig_type=std_logic lab=loadn2}
C {lab_pin.sym} -1280 -270 0 1 {name=l125 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 -300 0 1 {name=l126 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 -300 0 0 {name=l127 sig_type=std_logic lab=loadn2}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -200 0 0 {name=LN3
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
C {lab_pin.sym} -1280 -230 0 1 {name=l128 sig_type=std_logic lab=loadn3}
C {lab_pin.sym} -1280 -170 0 1 {name=l129 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 -200 0 1 {name=l130 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 -200 0 0 {name=l131 sig_type=std_logic lab=loadn3}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -100 0 0 {name=LN4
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
C {lab_pin.sym} -1280 -130 0 1 {name=l132 sig_type=std_logic lab=loadn4}
C {lab_pin.sym} -1280 -70 0 1 {name=l133 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 -100 0 1 {name=l134 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 -100 0 0 {name=l135 sig_type=std_logic lab=loadn4}
C {sky130_fd_pr/nfet_01v8.sym} -1300 0 0 0 {name=LN5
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
C {lab_pin.sym} -1280 -30 0 1 {name=l136 sig_type=std_logic lab=loadn5}
C {lab_pin.sym} -1280 30 0 1 {name=l137 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 0 0 1 {name=l138 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 0 0 0 {name=l139 sig_type=std_logic lab=loadn5}
C {sky130_fd_pr/nfet_01v8.sym} -1300 100 0 0 {name=LN6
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
C {lab_pin.sym} -1280 70 0 1 {name=l140 sig_type=std_logic lab=loadn6}
C {lab_pin.sym} -1280 130 0 1 {name=l141 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 100 0 1 {name=l142 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 100 0 0 {name=l143 sig_type=std_logic lab=loadn6}
C {sky130_fd_pr/nfet_01v8.sym} -1300 200 0 0 {name=LN7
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
C {lab_pin.sym} -1280 170 0 1 {name=l144 sig_type=std_logic lab=loadn7}
C {lab_pin.sym} -1280 230 0 1 {name=l145 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 200 0 1 {name=l146 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 200 0 0 {name=l147 sig_type=std_logic lab=loadn7}
C {sky130_fd_pr/nfet_01v8.sym} -1300 300 0 0 {name=LN8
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
C {lab_pin.sym} -1280 270 0 1 {name=l148 sig_type=std_logic lab=loadn8}
C {lab_pin.sym} -1280 330 0 1 {name=l149 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 300 0 1 {name=l150 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 300 0 0 {name=l151 sig_type=std_logic lab=loadn8}
C {sky130_fd_pr/nfet_01v8.sym} -1300 400 0 0 {name=LND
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
C {lab_pin.sym} -1280 370 0 1 {name=l152 sig_type=std_logic lab=loadnd}
C {lab_pin.sym} -1280 430 0 1 {name=l153 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 400 0 1 {name=l154 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 400 0 0 {name=l155 sig_type=std_logic lab=loadnd}
C {sky130_fd_pr/nfet_01v8.sym} -1300 500 0 0 {name=LNQ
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
C {lab_pin.sym} -1280 470 0 1 {name=l156 sig_type=std_logic lab=loadnq}
C {lab_pin.sym} -1280 530 0 1 {name=l157 sig_type=std_logic lab=0}
C {lab_pin.sym} -1280 500 0 1 {name=l158 sig_type=std_logic lab=0}
C {lab_pin.sym} -1320 500 0 0 {name=l159 sig_type=std_logic lab=loadnq}
C {sky130_fd_pr/pfet_01v8.sym} -1300 600 0 0 {name=LP2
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
C {lab_pin.sym} -1280 630 0 1 {name=l160 sig_type=std_logic lab=loadp2}
C {lab_pin.sym} -1280 570 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 600 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 600 0 0 {name=l163 sig_type=std_logic lab=loadp2}
C {sky130_fd_pr/pfet_01v8.sym} -1300 700 0 0 {name=LP3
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
C {lab_pin.sym} -1280 730 0 1 {name=l164 sig_type=std_logic lab=loadp3}
C {lab_pin.sym} -1280 670 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 700 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 700 0 0 {name=l167 sig_type=std_logic lab=loadp3}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -300 0 0 {name=LP4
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
C {lab_pin.sym} -1080 -270 0 1 {name=l168 sig_type=std_logic lab=loadp4}
C {lab_pin.sym} -1080 -330 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 -300 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -300 0 0 {name=l171 sig_type=std_logic lab=loadp4}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -200 0 0 {name=LP5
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
C {lab_pin.sym} -1080 -170 0 1 {name=l172 sig_type=std_logic lab=loadp5}
C {lab_pin.sym} -1080 -230 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 -200 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -200 0 0 {name=l175 sig_type=std_logic lab=loadp5}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -100 0 0 {name=LP6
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
C {lab_pin.sym} -1080 -70 0 1 {name=l176 sig_type=std_logic lab=loadp6}
C {lab_pin.sym} -1080 -130 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 -100 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -100 0 0 {name=l179 sig_type=std_logic lab=loadp6}
C {sky130_fd_pr/pfet_01v8.sym} -1100 0 0 0 {name=LP7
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
C {lab_pin.sym} -1080 30 0 1 {name=l180 sig_type=std_logic lab=loadp7}
C {lab_pin.sym} -1080 -30 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 0 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 0 0 0 {name=l183 sig_type=std_logic lab=loadp7}
C {sky130_fd_pr/pfet_01v8.sym} -1100 100 0 0 {name=LP8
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
C {lab_pin.sym} -1080 130 0 1 {name=l184 sig_type=std_logic lab=loadp8}
C {lab_pin.sym} -1080 70 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 100 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 100 0 0 {name=l187 sig_type=std_logic lab=loadp8}
C {sky130_fd_pr/pfet_01v8.sym} -1100 200 0 0 {name=LPD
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
C {lab_pin.sym} -1080 230 0 1 {name=l188 sig_type=std_logic lab=loadpd}
C {lab_pin.sym} -1080 170 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 200 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 200 0 0 {name=l191 sig_type=std_logic lab=loadpd}
C {sky130_fd_pr/pfet_01v8.sym} -1100 300 0 0 {name=LPQ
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
C {lab_pin.sym} -1080 330 0 1 {name=l192 sig_type=std_logic lab=loadpq}
C {lab_pin.sym} -1080 270 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 300 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 300 0 0 {name=l195 sig_type=std_logic lab=loadpq}
C {code_shown.sym} 800 -600 0 0 {name=bench only_toplevel=false value="* timing: level k starts at bk with a short window, its later windows start at o2 to o6 after bk, and a hold of th follows each window
* The first window starts from the operating point, where the cell already samples zero, so it is cut to first.
.param j=20u edge=0.6n gap=2.5n overlap=1n first=10n
.param tw=\{0.5/fs-gap\} tl=150n th=150n d=\{gap+overlap\}
.param o2=\{tw+th\} o3=\{o2+tl+th\} o4=\{o3+tl+th\} o5=\{o4+tw+th\} o6=\{o5+tl+th\} period=\{o6+tl+th\}
.param b1=\{first+th\} b2=\{b1+period\} b3=\{b2+period\} tend=\{b1+(levels-1)*period+o6\}

* read-out: a clamp at the voltage of the folded node at the end of sampling, closed while holding
ETP trackp 0 inp 0 1
ETN trackn 0 inn 0 1
STP trackp heldp phi 0 swread
STN trackn heldn phi 0 swread
CHP heldp 0 1p
CHN heldn 0 1p
ECP clampp 0 heldp 0 1
ECN clampn 0 heldn 0 1
VMP readp clampp 0
VMN readn clampn 0
SRP inp readp phib 0 swread
SRN inn readn phib 0 swread
.model swread sw vt=\{vdd/2\} vh=0.05 ron=1 roff=1e15

.options reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
.tran 0.2n \{tend\} 0 0.2n

* current from si_bias at the first read and at the last, which the runner compares
.meas tran bias_n_first avg i(vbn) from=\{b1-40n\} to=\{b1-5n\}
.meas tran bias_n_last avg i(vbn) from=\{tend-40n\} to=\{tend-5n\}
.meas tran bias_p_first avg i(vbp) from=\{b1-40n\} to=\{b1-5n\}
.meas tran bias_p_last avg i(vbp) from=\{tend-40n\} to=\{tend-5n\}

* held differential current, into the cell from the clamp, at each level
.meas tran zero_plus avg par('i(vmp)-i(vmn)') from=\{b1-40n\} to=\{b1-5n\}
.meas tran plus_short avg par('i(vmp)-i(vmn)') from=\{b1+o2-40n\} to=\{b1+o2-5n\}
.meas tran plus_long avg par('i(vmp)-i(vmn)') from=\{b1+o3-40n\} to=\{b1+o3-5n\}
.meas tran zero_minus avg par('i(vmp)-i(vmn)') from=\{b1+o4-40n\} to=\{b1+o4-5n\}
.meas tran minus_short avg par('i(vmp)-i(vmn)') from=\{b1+o5-40n\} to=\{b1+o5-5n\}
.meas tran minus_long avg par('i(vmp)-i(vmn)') from=\{b1+o6-40n\} to=\{b1+o6-5n\}
* ngspice fails a measure that lies past the end of the run, so the runner drops those of the levels it does not run
.meas tran zero_plus_2 avg par('i(vmp)-i(vmn)') from=\{b2-40n\} to=\{b2-5n\}
.meas tran plus_short_2 avg par('i(vmp)-i(vmn)') from=\{b2+o2-40n\} to=\{b2+o2-5n\}
.meas tran plus_long_2 avg par('i(vmp)-i(vmn)') from=\{b2+o3-40n\} to=\{b2+o3-5n\}
.meas tran zero_minus_2 avg par('i(vmp)-i(vmn)') from=\{b2+o4-40n\} to=\{b2+o4-5n\}
.meas tran minus_short_2 avg par('i(vmp)-i(vmn)') from=\{b2+o5-40n\} to=\{b2+o5-5n\}
.meas tran minus_long_2 avg par('i(vmp)-i(vmn)') from=\{b2+o6-40n\} to=\{b2+o6-5n\}
.meas tran zero_plus_3 avg par('i(vmp)-i(vmn)') from=\{b3-40n\} to=\{b3-5n\}
.meas tran plus_short_3 avg par('i(vmp)-i(vmn)') from=\{b3+o2-40n\} to=\{b3+o2-5n\}
.meas tran plus_long_3 avg par('i(vmp)-i(vmn)') from=\{b3+o3-40n\} to=\{b3+o3-5n\}
.meas tran zero_minus_3 avg par('i(vmp)-i(vmn)') from=\{b3+o4-40n\} to=\{b3+o4-5n\}
.meas tran minus_short_3 avg par('i(vmp)-i(vmn)') from=\{b3+o5-40n\} to=\{b3+o5-5n\}
.meas tran minus_long_3 avg par('i(vmp)-i(vmn)') from=\{b3+o6-40n\} to=\{b3+o6-5n\}"}
