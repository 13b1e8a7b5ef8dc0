v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1600 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1600 -520 0 0 {name=p3 lab=INP}
C {iopin.sym} -1600 -480 0 0 {name=p4 lab=INN}
C {iopin.sym} -1600 -440 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -1600 -400 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1600 -360 0 0 {name=p7 lab=PHI1}
C {ipin.sym} -1600 -320 0 0 {name=p8 lab=PHI1B}
C {ipin.sym} -1600 -280 0 0 {name=p9 lab=PHI2}
C {ipin.sym} -1600 -240 0 0 {name=p10 lab=PHI2B}
C {ipin.sym} -1600 -200 0 0 {name=p11 lab=PHI1D}
C {ipin.sym} -1600 -160 0 0 {name=p12 lab=PHI2D}
C {ipin.sym} -1600 -120 0 0 {name=p13 lab=FB}
C {ipin.sym} -1600 -80 0 0 {name=p14 lab=DMP}
C {ipin.sym} -1600 -40 0 0 {name=p15 lab=RST}
C {ipin.sym} -1600 0 0 0 {name=p16 lab=IBN1}
C {ipin.sym} -1600 40 0 0 {name=p17 lab=IBN2}
C {ipin.sym} -1600 80 0 0 {name=p18 lab=IBN3}
C {ipin.sym} -1600 120 0 0 {name=p19 lab=IBN4}
C {ipin.sym} -1600 160 0 0 {name=p20 lab=IBP1}
C {ipin.sym} -1600 200 0 0 {name=p21 lab=IBP2}
C {ipin.sym} -1600 240 0 0 {name=p22 lab=IBP3}
C {ipin.sym} -1600 280 0 0 {name=p23 lab=IBP4}
T {Integrator A (delaying): A1a samples INP, the return of A1b and the crossed feedback on phi1} -1200 -760 0 0 0.3 0.3 {}
C {si_memcell_fwd1.sym} -1000 -500 0 0 {name=xa1a}
C {lab_pin.sym} -1000 -660 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 -340 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 -540 0 0 {name=l3 sig_type=std_logic lab=a1a_p}
C {lab_pin.sym} -820 -460 0 0 {name=l4 sig_type=std_logic lab=a1a_n}
C {lab_pin.sym} -1180 -590 0 0 {name=l5 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} -1180 -560 0 0 {name=l6 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} -1180 -530 0 0 {name=l7 sig_type=std_logic lab=RST}
C {lab_pin.sym} -1180 -440 0 0 {name=l8 sig_type=std_logic lab=IBN1}
C {lab_pin.sym} -1180 -410 0 0 {name=l9 sig_type=std_logic lab=IBP1}
C {lab_pin.sym} -820 -430 0 0 {name=l10 sig_type=std_logic lab=fw_p}
C {lab_pin.sym} -820 -410 0 0 {name=l11 sig_type=std_logic lab=fw_n}
C {si_memcell.sym} -400 -500 0 0 {name=xa1b}
C {lab_pin.sym} -400 -660 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -340 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -540 0 0 {name=l14 sig_type=std_logic lab=a1b_p}
C {lab_pin.sym} -220 -460 0 0 {name=l15 sig_type=std_logic lab=a1b_n}
C {lab_pin.sym} -580 -590 0 0 {name=l16 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -580 -560 0 0 {name=l17 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} -580 -530 0 0 {name=l18 sig_type=std_logic lab=RST}
C {lab_pin.sym} -580 -440 0 0 {name=l19 sig_type=std_logic lab=IBN2}
C {lab_pin.sym} -580 -410 0 0 {name=l20 sig_type=std_logic lab=IBP2}
T {Integrator B (non-delaying): B1a samples the forward copy and the return of B1b on phi2} -1200 -160 0 0 0.3 0.3 {}
C {si_memcell_fb1.sym} -1000 100 0 0 {name=xb1a}
C {lab_pin.sym} -1000 -60 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 260 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 60 0 0 {name=l23 sig_type=std_logic lab=b1a_p}
C {lab_pin.sym} -820 140 0 0 {name=l24 sig_type=std_logic lab=b1a_n}
C {lab_pin.sym} -1180 10 0 0 {name=l25 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -1180 40 0 0 {name=l26 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} -1180 70 0 0 {name=l27 sig_type=std_logic lab=RST}
C {lab_pin.sym} -1180 160 0 0 {name=l28 sig_type=std_logic lab=IBN3}
C {lab_pin.sym} -1180 190 0 0 {name=l29 sig_type=std_logic lab=IBP3}
C {lab_pin.sym} -820 170 0 0 {name=l30 sig_type=std_logic lab=fb_p}
C {lab_pin.sym} -820 190 0 0 {name=l31 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} -820 210 0 0 {name=l32 sig_type=std_logic lab=ar_p}
C {lab_pin.sym} -820 230 0 0 {name=l33 sig_type=std_logic lab=ar_n}
C {si_memcell.sym} -400 100 0 0 {name=xb1b}
C {lab_pin.sym} -400 -60 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 260 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 60 0 0 {name=l36 sig_type=std_logic lab=b1b_p}
C {lab_pin.sym} -220 140 0 0 {name=l37 sig_type=std_logic lab=b1b_n}
C {lab_pin.sym} -580 10 0 0 {name=l38 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} -580 40 0 0 {name=l39 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} -580 70 0 0 {name=l40 sig_type=std_logic lab=RST}
C {lab_pin.sym} -580 160 0 0 {name=l41 sig_type=std_logic lab=IBN4}
C {lab_pin.sym} -580 190 0 0 {name=l42 sig_type=std_logic lab=IBP4}
T {Steering: the feedback of 2 a1 is crossed and closes on FB, every other path is straight} 200 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=SINP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -700 0 0 {name=l43 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 220 -730 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -670 0 0 {name=l45 sig_type=std_logic lab=a1a_p}
C {lab_pin.sym} 220 -700 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=SINN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -700 0 0 {name=l47 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 420 -730 0 0 {name=l48 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -670 0 0 {name=l49 sig_type=std_logic lab=a1a_n}
C {lab_pin.sym} 420 -700 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=SRAP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -700 0 0 {name=l51 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 620 -730 0 0 {name=l52 sig_type=std_logic lab=a1b_p}
C {lab_pin.sym} 620 -670 0 0 {name=l53 sig_type=std_logic lab=a1a_p}
C {lab_pin.sym} 620 -700 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=SRAN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -700 0 0 {name=l55 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 820 -730 0 0 {name=l56 sig_type=std_logic lab=a1b_n}
C {lab_pin.sym} 820 -670 0 0 {name=l57 sig_type=std_logic lab=a1a_n}
C {lab_pin.sym} 820 -700 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=SFBP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -560 0 0 {name=l59 sig_type=std_logic lab=FB}
C {lab_pin.sym} 220 -590 0 0 {name=l60 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 220 -530 0 0 {name=l61 sig_type=std_logic lab=a1a_p}
C {lab_pin.sym} 220 -560 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=SFBN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -560 0 0 {name=l63 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 -590 0 0 {name=l64 sig_type=std_logic lab=fb_p}
C {lab_pin.sym} 420 -530 0 0 {name=l65 sig_type=std_logic lab=a1a_n}
C {lab_pin.sym} 420 -560 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=SAAP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -560 0 0 {name=l67 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 620 -590 0 0 {name=l68 sig_type=std_logic lab=a1a_p}
C {lab_pin.sym} 620 -530 0 0 {name=l69 sig_type=std_logic lab=a1b_p}
C {lab_pin.sym} 620 -560 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -560 0 0 {name=SAAN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -560 0 0 {name=l71 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 820 -590 0 0 {name=l72 sig_type=std_logic lab=a1a_n}
C {lab_pin.sym} 820 -530 0 0 {name=l73 sig_type=std_logic lab=a1b_n}
C {lab_pin.sym} 820 -560 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=SFWP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -420 0 0 {name=l75 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 220 -450 0 0 {name=l76 sig_type=std_logic lab=fw_p}
C {lab_pin.sym} 220 -390 0 0 {name=l77 sig_type=std_logic lab=b1a_p}
C {lab_pin.sym} 220 -420 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=SFWN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -420 0 0 {name=l79 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 420 -450 0 0 {name=l80 sig_type=std_logic lab=fw_n}
C {lab_pin.sym} 420 -390 0 0 {name=l81 sig_type=std_logic lab=b1a_n}
C {lab_pin.sym} 420 -420 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -420 0 0 {name=SRBP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -420 0 0 {name=l83 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 620 -450 0 0 {name=l84 sig_type=std_logic lab=b1b_p}
C {lab_pin.sym} 620 -390 0 0 {name=l85 sig_type=std_logic lab=b1a_p}
C {lab_pin.sym} 620 -420 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=SRBN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -420 0 0 {name=l87 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 820 -450 0 0 {name=l88 sig_type=std_logic lab=b1b_n}
C {lab_pin.sym} 820 -390 0 0 {name=l89 sig_type=std_logic lab=b1a_n}
C {lab_pin.sym} 820 -420 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=SBBP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -280 0 0 {name=l91 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 220 -310 0 0 {name=l92 sig_type=std_logic lab=b1a_p}
C {lab_pin.sym} 220 -250 0 0 {name=l93 sig_type=std_logic lab=b1b_p}
C {lab_pin.sym} 220 -280 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=SBBN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -280 0 0 {name=l95 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 420 -310 0 0 {name=l96 sig_type=std_logic lab=b1a_n}
C {lab_pin.sym} 420 -250 0 0 {name=l97 sig_type=std_logic lab=b1b_n}
C {lab_pin.sym} 420 -280 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=SOUTP
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -280 0 0 {name=l99 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 620 -310 0 0 {name=l100 sig_type=std_logic lab=ar_p}
C {lab_pin.sym} 620 -250 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 -280 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=SOUTN
W="tcleval([resonator_size steer W])"
L="tcleval([resonator_size steer L])"
nf="tcleval([resonator_size steer nf])"
mult="tcleval([resonator_size steer m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -280 0 0 {name=l103 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 820 -310 0 0 {name=l104 sig_type=std_logic lab=ar_n}
C {lab_pin.sym} 820 -250 0 0 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 -280 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {Dump: a copy whose cell samples, and the feedback copy while RST is high, run into a diode at the level of a cell input} 200 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=DFWP
W="tcleval([resonator_size dumpswitch W])"
L="tcleval([resonator_size dumpswitch L])"
nf="tcleval([resonator_size dumpswitch nf])"
mult="tcleval([resonator_size dumpswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 100 0 0 {name=l107 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 220 70 0 0 {name=l108 sig_type=std_logic lab=fw_p}
C {lab_pin.sym} 220 130 0 0 {name=l109 sig_type=std_logic lab=dump}
C {lab_pin.sym} 220 100 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=DFWN
W="tcleval([resonator_size dumpswitch W])"
L="tcleval([resonator_size dumpswitch L])"
nf="tcleval([resonator_size dumpswitch nf])"
mult="tcleval([resonator_size dumpswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l111 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 420 70 0 0 {name=l112 sig_type=std_logic lab=fw_n}
C {lab_pin.sym} 420 130 0 0 {name=l113 sig_type=std_logic lab=dump}
C {lab_pin.sym} 420 100 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=DFBP
W="tcleval([resonator_size dumpswitch W])"
L="tcleval([resonator_size dumpswitch L])"
nf="tcleval([resonator_size dumpswitch nf])"
mult="tcleval([resonator_size dumpswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l115 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 620 70 0 0 {name=l116 sig_type=std_logic lab=fb_p}
C {lab_pin.sym} 620 130 0 0 {name=l117 sig_type=std_logic lab=dump}
C {lab_pin.sym} 620 100 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=DFBN
W="tcleval([resonator_size dumpswitch W])"
L="tcleval([resonator_size dumpswitch L])"
nf="tcleval([resonator_size dumpswitch nf])"
mult="tcleval([resonator_size dumpswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 100 0 0 {name=l119 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 820 70 0 0 {name=l120 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 820 130 0 0 {name=l121 sig_type=std_logic lab=dump}
C {lab_pin.sym} 820 100 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=DARP
W="tcleval([resonator_size dumpswitch W])"
L="tcleval([resonator_size dumpswitch L])"
nf="tcleval([resonator_size dumpswitch nf])"
mult="tcleval([resonator_size dumpswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 240 0 0 {name=l123 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 220 210 0 0 {name=l124 sig_type=std_logic lab=ar_p}
C {lab_pin.sym} 220 270 0 0 {name=l125 sig_type=std_logic lab=dump}
C {lab_pin.sym} 220 240 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=DARN
W="tcleval([resonator_size dumpswitch W])"
L="tcleval([resonator_size dumpswitch L])"
nf="tcleval([resonator_size dumpswitch nf])"
mult="tcleval([resonator_size dumpswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 240 0 0 {name=l127 sig_type=std_logic lab=DMP}
C {lab_pin.sym} 420 210 0 0 {name=l128 sig_type=std_logic lab=ar_n}
C {lab_pin.sym} 420 270 0 0 {name=l129 sig_type=std_logic lab=dump}
C {lab_pin.sym} 420 240 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=DMPD
W="tcleval([resonator_size dumpdiode W])"
L="tcleval([resonator_size dumpdiode L])"
nf="tcleval([resonator_size dumpdiode nf])"
mult="tcleval([resonator_size dumpdiode m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 450 0 0 {name=l131 sig_type=std_logic lab=dump}
C {lab_pin.sym} 220 420 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 480 0 0 {name=l133 sig_type=std_logic lab=dump}
C {lab_pin.sym} 220 450 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=DMPS
W="tcleval([resonator_size dumpsink W])"
L="tcleval([resonator_size dumpsink L])"
nf="tcleval([resonator_size dumpsink nf])"
mult="tcleval([resonator_size dumpsink m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 450 0 0 {name=l135 sig_type=std_logic lab=IBN1}
C {lab_pin.sym} 420 420 0 0 {name=l136 sig_type=std_logic lab=dump}
C {lab_pin.sym} 420 480 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 450 0 0 {name=l138 sig_type=std_logic lab=VSS}
