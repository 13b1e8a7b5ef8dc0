v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -600 0 0 {name=VDDB value="pwl(0 \{v0\} \{tramp\} \{vdd\})"}
C {lab_pin.sym} -700 -630 0 0 {name=l1 sig_type=std_logic lab=vddb}
C {lab_pin.sym} -700 -570 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -700 -460 0 0 {name=VDDL value="pwl(0 \{v0\} \{tramp\} \{vdd\})"}
C {lab_pin.sym} -700 -490 0 0 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -700 -430 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -700 -320 0 0 {name=VEN value="pwl(0 0 \{ten\} 0 \{ten+edge\} \{v0+(vdd-v0)*(ten+edge)/tramp\} \{tramp\} \{vdd\})"}
C {lab_pin.sym} -700 -350 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -700 -290 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -300 -400 0 0 {name=VIBN1 value="0"}
C {lab_pin.sym} -300 -430 0 0 {name=l7 sig_type=std_logic lab=ibn1}
C {lab_pin.sym} -300 -370 0 0 {name=l8 sig_type=std_logic lab=dn1}
C {sky130_fd_pr/nfet_01v8.sym} -320 -250 0 0 {name=LN1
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
C {lab_pin.sym} -300 -280 0 1 {name=l9 sig_type=std_logic lab=dn1}
C {lab_pin.sym} -340 -250 0 0 {name=l10 sig_type=std_logic lab=dn1}
C {lab_pin.sym} -300 -220 0 1 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 -250 0 1 {name=l12 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -320 50 0 0 {name=LP1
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
C {lab_pin.sym} -300 80 0 1 {name=l13 sig_type=std_logic lab=dp1}
C {lab_pin.sym} -340 50 0 0 {name=l14 sig_type=std_logic lab=dp1}
C {lab_pin.sym} -300 20 0 1 {name=l15 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -300 50 0 1 {name=l16 sig_type=std_logic lab=vddl}
C {vsource.sym} -300 200 0 0 {name=VIBP1 value="0"}
C {lab_pin.sym} -300 170 0 0 {name=l17 sig_type=std_logic lab=dp1}
C {lab_pin.sym} -300 230 0 0 {name=l18 sig_type=std_logic lab=ibp1}
C {vsource.sym} -40 -400 0 0 {name=VIBN2 value="0"}
C {lab_pin.sym} -40 -430 0 0 {name=l19 sig_type=std_logic lab=ibn2}
C {lab_pin.sym} -40 -370 0 0 {name=l20 sig_type=std_logic lab=dn2}
C {sky130_fd_pr/nfet_01v8.sym} -60 -250 0 0 {name=LN2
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
C {lab_pin.sym} -40 -280 0 1 {name=l21 sig_type=std_logic lab=dn2}
C {lab_pin.sym} -80 -250 0 0 {name=l22 sig_type=std_logic lab=dn2}
C {lab_pin.sym} -40 -220 0 1 {name=l23 sig_type=std_logic lab=0}
C {lab_pin.sym} -40 -250 0 1 {name=l24 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -60 50 0 0 {name=LP2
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
C {lab_pin.sym} -40 80 0 1 {name=l25 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -80 50 0 0 {name=l26 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -40 20 0 1 {name=l27 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -40 50 0 1 {name=l28 sig_type=std_logic lab=vddl}
C {vsource.sym} -40 200 0 0 {name=VIBP2 value="0"}
C {lab_pin.sym} -40 170 0 0 {name=l29 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -40 230 0 0 {name=l30 sig_type=std_logic lab=ibp2}
C {vsource.sym} 220 -400 0 0 {name=VIBN3 value="0"}
C {lab_pin.sym} 220 -430 0 0 {name=l31 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 220 -370 0 0 {name=l32 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=LN3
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
C {lab_pin.sym} 220 -280 0 1 {name=l33 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 180 -250 0 0 {name=l34 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 220 -220 0 1 {name=l35 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 -250 0 1 {name=l36 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 50 0 0 {name=LP3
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
C {lab_pin.sym} 220 80 0 1 {name=l37 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 180 50 0 0 {name=l38 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 220 20 0 1 {name=l39 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 220 50 0 1 {name=l40 sig_type=std_logic lab=vddl}
C {vsource.sym} 220 200 0 0 {name=VIBP3 value="0"}
C {lab_pin.sym} 220 170 0 0 {name=l41 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 220 230 0 0 {name=l42 sig_type=std_logic lab=ibp3}
C {vsource.sym} 480 -400 0 0 {name=VIBN4 value="0"}
C {lab_pin.sym} 480 -430 0 0 {name=l43 sig_type=std_logic lab=ibn4}
C {lab_pin.sym} 480 -370 0 0 {name=l44 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/nfet_01v8.sym} 460 -250 0 0 {name=LN4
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
C {lab_pin.sym} 480 -280 0 1 {name=l45 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 440 -250 0 0 {name=l46 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 480 -220 0 1 {name=l47 sig_type=std_logic lab=0}
C {lab_pin.sym} 480 -250 0 1 {name=l48 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 460 50 0 0 {name=LP4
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
C {lab_pin.sym} 480 80 0 1 {name=l49 sig_type=std_logic lab=dp4}
C {lab_pin.sym} 440 50 0 0 {name=l50 sig_type=std_logic lab=dp4}
C {lab_pin.sym} 480 20 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 480 50 0 1 {name=l52 sig_type=std_logic lab=vddl}
C {vsource.sym} 480 200 0 0 {name=VIBP4 value="0"}
C {lab_pin.sym} 480 170 0 0 {name=l53 sig_type=std_logic lab=dp4}
C {lab_pin.sym} 480 230 0 0 {name=l54 sig_type=std_logic lab=ibp4}
C {vsource.sym} 740 -400 0 0 {name=VIBN5 value="0"}
C {lab_pin.sym} 740 -430 0 0 {name=l55 sig_type=std_logic lab=ibn5}
C {lab_pin.sym} 740 -370 0 0 {name=l56 sig_type=std_logic lab=dn5}
C {sky130_fd_pr/nfet_01v8.sym} 720 -250 0 0 {name=LN5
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
C {lab_pin.sym} 740 -280 0 1 {name=l57 sig_type=std_logic lab=dn5}
C {lab_pin.sym} 700 -250 0 0 {name=l58 sig_type=std_logic lab=dn5}
C {lab_pin.sym} 740 -220 0 1 {name=l59 sig_type=std_logic lab=0}
C {lab_pin.sym} 740 -250 0 1 {name=l60 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 720 50 0 0 {name=LP5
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
C {lab_pin.sym} 740 80 0 1 {name=l61 sig_type=std_logic lab=dp5}
C {lab_pin.sym} 700 50 0 0 {name=l62 sig_type=std_logic lab=dp5}
C {lab_pin.sym} 740 20 0 1 {name=l63 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 740 50 0 1 {name=l64 sig_type=std_logic lab=vddl}
C {vsource.sym} 740 200 0 0 {name=VIBP5 value="0"}
C {lab_pin.sym} 740 170 0 0 {name=l65 sig_type=std_logic lab=dp5}
C {lab_pin.sym} 740 230 0 0 {name=l66 sig_type=std_logic lab=ibp5}
C {vsource.sym} 1000 -400 0 0 {name=VIBN6 value="0"}
C {lab_pin.sym} 1000 -430 0 0 {name=l67 sig_type=std_logic lab=ibn6}
C {lab_pin.sym} 1000 -370 0 0 {name=l68 sig_type=std_logic lab=dn6}
C {sky130_fd_pr/nfet_01v8.sym} 980 -250 0 0 {name=LN6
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
C {lab_pin.sym} 1000 -280 0 1 {name=l69 sig_type=std_logic lab=dn6}
C {lab_pin.sym} 960 -250 0 0 {name=l70 sig_type=std_logic lab=dn6}
C {lab_pin.sym} 1000 -220 0 1 {name=l71 sig_type=std_logic lab=0}
C {lab_pin.sym} 1000 -250 0 1 {name=l72 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 980 50 0 0 {name=LP6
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
C {lab_pin.sym} 1000 80 0 1 {name=l73 sig_type=std_logic lab=dp6}
C {lab_pin.sym} 960 50 0 0 {name=l74 sig_type=std_logic lab=dp6}
C {lab_pin.sym} 1000 20 0 1 {name=l75 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1000 50 0 1 {name=l76 sig_type=std_logic lab=vddl}
C {vsource.sym} 1000 200 0 0 {name=VIBP6 value="0"}
C {lab_pin.sym} 1000 170 0 0 {name=l77 sig_type=std_logic lab=dp6}
C {lab_pin.sym} 1000 230 0 0 {name=l78 sig_type=std_logic lab=ibp6}
C {vsource.sym} 1260 -400 0 0 {name=VIBN7 value="0"}
C {lab_pin.sym} 1260 -430 0 0 {name=l79 sig_type=std_logic lab=ibn7}
C {lab_pin.sym} 1260 -370 0 0 {name=l80 sig_type=std_logic lab=dn7}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -250 0 0 {name=LN7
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
C {lab_pin.sym} 1260 -280 0 1 {name=l81 sig_type=std_logic lab=dn7}
C {lab_pin.sym} 1220 -250 0 0 {name=l82 sig_type=std_logic lab=dn7}
C {lab_pin.sym} 1260 -220 0 1 {name=l83 sig_type=std_logic lab=0}
C {lab_pin.sym} 1260 -250 0 1 {name=l84 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1240 50 0 0 {name=LP7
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
C {lab_pin.sym} 1260 80 0 1 {name=l85 sig_type=std_logic lab=dp7}
C {lab_pin.sym} 1220 50 0 0 {name=l86 sig_type=std_logic lab=dp7}
C {lab_pin.sym} 1260 20 0 1 {name=l87 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1260 50 0 1 {name=l88 sig_type=std_logic lab=vddl}
C {vsource.sym} 1260 200 0 0 {name=VIBP7 value="0"}
C {lab_pin.sym} 1260 170 0 0 {name=l89 sig_type=std_logic lab=dp7}
C {lab_pin.sym} 1260 230 0 0 {name=l90 sig_type=std_logic lab=ibp7}
C {vsource.sym} 1520 -400 0 0 {name=VIBN8 value="0"}
C {lab_pin.sym} 1520 -430 0 0 {name=l91 sig_type=std_logic lab=ibn8}
C {lab_pin.sym} 1520 -370 0 0 {name=l92 sig_type=std_logic lab=dn8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=LN8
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
C {lab_pin.sym} 1520 -280 0 1 {name=l93 sig_type=std_logic lab=dn8}
C {lab_pin.sym} 1480 -250 0 0 {name=l94 sig_type=std_logic lab=dn8}
C {lab_pin.sym} 1520 -220 0 1 {name=l95 sig_type=std_logic lab=0}
C {lab_pin.sym} 1520 -250 0 1 {name=l96 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1500 50 0 0 {name=LP8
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
C {lab_pin.sym} 1520 80 0 1 {name=l97 sig_type=std_logic lab=dp8}
C {lab_pin.sym} 1480 50 0 0 {name=l98 sig_type=std_logic lab=dp8}
C {lab_pin.sym} 1520 20 0 1 {name=l99 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1520 50 0 1 {name=l100 sig_type=std_logic lab=vddl}
C {vsource.sym} 1520 200 0 0 {name=VIBP8 value="0"}
C {lab_pin.sym} 1520 170 0 0 {name=l101 sig_type=std_logic lab=dp8}
C {lab_pin.sym} 1520 230 0 0 {name=l102 sig_type=std_logic lab=ibp8}
C {vsource.sym} 1780 -400 0 0 {name=VIBND value="0"}
C {lab_pin.sym} 1780 -430 0 0 {name=l103 sig_type=std_logic lab=ibnd}
C {lab_pin.sym} 1780 -370 0 0 {name=l104 sig_type=std_logic lab=dnd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -250 0 0 {name=LND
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
C {lab_pin.sym} 1780 -280 0 1 {name=l105 sig_type=std_logic lab=dnd}
C {lab_pin.sym} 1740 -250 0 0 {name=l106 sig_type=std_logic lab=dnd}
C {lab_pin.sym} 1780 -220 0 1 {name=l107 sig_type=std_logic lab=0}
C {lab_pin.sym} 1780 -250 0 1 {name=l108 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1760 50 0 0 {name=LPD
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
C {lab_pin.sym} 1780 80 0 1 {name=l109 sig_type=std_logic lab=dpd}
C {lab_pin.sym} 1740 50 0 0 {name=l110 sig_type=std_logic lab=dpd}
C {lab_pin.sym} 1780 20 0 1 {name=l111 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1780 50 0 1 {name=l112 sig_type=std_logic lab=vddl}
C {vsource.sym} 1780 200 0 0 {name=VIBPD value="0"}
C {lab_pin.sym} 1780 170 0 0 {name=l113 sig_type=std_logic lab=dpd}
C {lab_pin.sym} 1780 230 0 0 {name=l114 sig_type=std_logic lab=ibpd}
C {vsource.sym} 2040 -400 0 0 {name=VIBNQ value="0"}
C {lab_pin.sym} 2040 -430 0 0 {name=l115 sig_type=std_logic lab=ibnq}
C {lab_pin.sym} 2040 -370 0 0 {name=l116 sig_type=std_logic lab=dnq}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -250 0 0 {name=LNQ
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
C {lab_pin.sym} 2040 -280 0 1 {name=l117 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 2000 -250 0 0 {name=l118 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 2040 -220 0 1 {name=l119 sig_type=std_logic lab=0}
C {lab_pin.sym} 2040 -250 0 1 {name=l120 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 2020 50 0 0 {name=LPQ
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
C {lab_pin.sym} 2040 80 0 1 {name=l121 sig_type=std_logic lab=dpq}
C {lab_pin.sym} 2000 50 0 0 {name=l122 sig_type=std_logic lab=dpq}
C {lab_pin.sym} 2040 20 0 1 {name=l123 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2040 50 0 1 {name=l124 sig_type=std_logic lab=vddl}
C {vsource.sym} 2040 200 0 0 {name=VIBPQ value="0"}
C {lab_pin.sym} 2040 170 0 0 {name=l125 sig_type=std_logic lab=dpq}
C {lab_pin.sym} 2040 230 0 0 {name=l126 sig_type=std_logic lab=ibpq}
C {code_shown.sym} -700 400 0 0 {name=bench only_toplevel=false value="* cell under test, on its own supply vddb; the loads' diodes hang from vddl
XDUT vddb 0 en biasok ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibn7 ibn8 ibnd ibnq ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibp7 ibp8 ibpd ibpq si_bias

* timing: with ramp=0, EN rises at the end of cycle 0 and the run ends after cycle 48;
* with ramp=1, VDD rises from 0 over tramp, EN follows it from ton, and the run ends tsettle later
.param edge=1n gap=2.5n ton=1u tramp=10u tsettle=2u
.param ten=\{ramp*ton+(1-ramp)/fs\} v0=\{(1-ramp)*vdd\}
.param tstop=\{ramp*(tramp+tsettle)+(1-ramp)*(ten+48/fs)\}

.options klu reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
.tran 2n \{tstop\} 0 2n

* supply current of the cell with EN low, before EN rises
.meas tran idd_pd avg i(vddb) from=\{ten-100n\} to=\{ten-10n\}"}
