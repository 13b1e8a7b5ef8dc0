v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1180 -250 -1140 -250 {lab=VDD}
N -1180 -280 -1180 -300 {lab=VDD}
N -1220 -250 -1220 -200 {lab=IBP}
N -1220 -200 -1180 -200 {lab=IBP}
N -1180 -200 -1180 -220 {lab=IBP}
N -1180 -20 -1140 -20 {lab=VSS}
N -1180 10 -1180 30 {lab=VSS}
N -1220 -20 -1220 -70 {lab=IBN}
N -1220 -70 -1180 -70 {lab=IBN}
N -1180 -70 -1180 -50 {lab=IBN}
N -940 -250 -920 -250 {lab=IBP}
N -880 -250 -840 -250 {lab=VDD}
N -880 -280 -880 -300 {lab=VDD}
N -880 -20 -840 -20 {lab=VSS}
N -880 10 -880 30 {lab=VSS}
N -880 -220 -880 -70 {lab=vcasn}
N -920 -20 -920 -70 {lab=vcasn}
N -920 -70 -880 -70 {lab=vcasn}
N -880 -70 -880 -50 {lab=vcasn}
N -580 -250 -540 -250 {lab=VDD}
N -580 -280 -580 -300 {lab=VDD}
N -640 -20 -620 -20 {lab=IBN}
N -580 -20 -540 -20 {lab=VSS}
N -580 10 -580 30 {lab=VSS}
N -620 -250 -620 -200 {lab=vcasp}
N -620 -200 -580 -200 {lab=vcasp}
N -580 -200 -580 -220 {lab=vcasp}
N -580 -200 -580 -50 {lab=vcasp}
N -1280 260 -1260 260 {lab=gatep}
N -1220 260 -1180 260 {lab=VDD}
N -1220 230 -1220 210 {lab=VDD}
N -1040 260 -1020 260 {lab=gaten}
N -980 260 -940 260 {lab=VDD}
N -980 230 -980 210 {lab=VDD}
N -740 260 -700 260 {lab=VDD}
N -740 230 -740 210 {lab=VDD}
N -1220 290 -1220 340 {lab=cmsense}
N -980 290 -980 340 {lab=cmsense}
N -1220 340 -980 340 {lab=cmsense}
N -980 340 -740 340 {lab=cmsense}
N -780 260 -780 310 {lab=cmsense}
N -780 310 -740 310 {lab=cmsense}
N -740 310 -740 290 {lab=cmsense}
N -740 310 -740 340 {lab=cmsense}
N -740 340 -740 400 {lab=cmsense}
N -800 430 -780 430 {lab=IBN}
N -740 430 -700 430 {lab=VSS}
N -740 460 -740 480 {lab=VSS}
N -560 260 -540 260 {lab=cmsense}
N -500 260 -460 260 {lab=VDD}
N -500 230 -500 210 {lab=VDD}
N -500 430 -460 430 {lab=VSS}
N -500 460 -500 480 {lab=VSS}
N -500 290 -500 380 {lab=cmfb}
N -540 430 -540 380 {lab=cmfb}
N -540 380 -500 380 {lab=cmfb}
N -500 380 -500 400 {lab=cmfb}
N -1540 360 -1520 360 {lab=RST}
N -1480 360 -1440 360 {lab=VSS}
N -1480 330 -1480 310 {lab=gatep}
N -1480 390 -1480 410 {lab=gaten}
N -40 -300 -20 -300 {lab=IBP}
N 20 -300 60 -300 {lab=VDD}
N 20 -330 20 -350 {lab=VDD}
N -40 -200 -20 -200 {lab=vcasp}
N 20 -200 60 -200 {lab=VDD}
N 20 -270 20 -230 {lab=srcp}
N 20 0 60 0 {lab=VSS}
N 20 -170 20 -90 {lab=INP}
N 20 -90 20 -30 {lab=INP}
N 20 -90 180 -90 {lab=INP}
N -260 -100 -240 -100 {lab=drainp}
N -200 -100 -160 -100 {lab=VDD}
N -200 -130 -200 -150 {lab=VDD}
N -260 100 -240 100 {lab=IBN}
N -200 100 -160 100 {lab=VSS}
N -200 130 -200 150 {lab=VSS}
N -200 -70 -200 0 {lab=regp}
N -200 0 -200 70 {lab=regp}
N -200 0 -20 0 {lab=regp}
N 120 -60 140 -60 {lab=PHI}
N 180 -60 220 -60 {lab=VSS}
N 120 60 140 60 {lab=PHIB}
N 180 60 220 60 {lab=VSS}
N 180 90 180 110 {lab=gatep}
N 180 -30 180 0 {lab=gatep}
N 180 0 180 30 {lab=gatep}
N 180 0 360 0 {lab=gatep}
N 360 0 440 0 {lab=gatep}
N 360 0 360 30 {lab=gatep}
N 360 90 360 110 {lab=VSS}
N 480 0 520 0 {lab=VDD}
N 480 -30 480 -50 {lab=VDD}
N 480 30 480 160 {lab=drainp}
N 20 30 20 160 {lab=drainp}
N 20 160 20 200 {lab=drainp}
N 20 160 480 160 {lab=drainp}
N -40 230 -20 230 {lab=vcasn}
N 20 230 60 230 {lab=VSS}
N -40 350 -20 350 {lab=IBN}
N 20 350 60 350 {lab=VSS}
N 20 380 20 400 {lab=VSS}
N 180 350 200 350 {lab=trimg}
N 240 350 280 350 {lab=VSS}
N 240 380 240 400 {lab=VSS}
N 20 260 20 320 {lab=sinkp}
N 20 320 240 320 {lab=sinkp}
N 880 -300 900 -300 {lab=IBP}
N 940 -300 980 -300 {lab=VDD}
N 940 -330 940 -350 {lab=VDD}
N 880 -200 900 -200 {lab=vcasp}
N 940 -200 980 -200 {lab=VDD}
N 940 -270 940 -230 {lab=srcn}
N 940 0 980 0 {lab=VSS}
N 940 -170 940 -90 {lab=INN}
N 940 -90 940 -30 {lab=INN}
N 940 -90 1100 -90 {lab=INN}
N 660 -100 680 -100 {lab=drainn}
N 720 -100 760 -100 {lab=VDD}
N 720 -130 720 -150 {lab=VDD}
N 660 100 680 100 {lab=IBN}
N 720 100 760 100 {lab=VSS}
N 720 130 720 150 {lab=VSS}
N 720 -70 720 0 {lab=regn}
N 720 0 720 70 {lab=regn}
N 720 0 900 0 {lab=regn}
N 1040 -60 1060 -60 {lab=PHI}
N 1100 -60 1140 -60 {lab=VSS}
N 1040 60 1060 60 {lab=PHIB}
N 1100 60 1140 60 {lab=VSS}
N 1100 90 1100 110 {lab=gaten}
N 1100 -30 1100 0 {lab=gaten}
N 1100 0 1100 30 {lab=gaten}
N 1100 0 1280 0 {lab=gaten}
N 1280 0 1360 0 {lab=gaten}
N 1280 0 1280 30 {lab=gaten}
N 1280 90 1280 110 {lab=VSS}
N 1400 0 1440 0 {lab=VDD}
N 1400 -30 1400 -50 {lab=VDD}
N 1400 30 1400 160 {lab=drainn}
N 940 30 940 160 {lab=drainn}
N 940 160 940 200 {lab=drainn}
N 940 160 1400 160 {lab=drainn}
N 880 230 900 230 {lab=vcasn}
N 940 230 980 230 {lab=VSS}
N 880 350 900 350 {lab=IBN}
N 940 350 980 350 {lab=VSS}
N 940 380 940 400 {lab=VSS}
N 1100 350 1120 350 {lab=trimg}
N 1160 350 1200 350 {lab=VSS}
N 1160 380 1160 400 {lab=VSS}
N 940 260 940 320 {lab=sinkn}
N 940 320 1160 320 {lab=sinkn}
C {iopin.sym} -1500 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1500 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1500 -260 0 0 {name=p3 lab=INP}
C {iopin.sym} -1500 -220 0 0 {name=p4 lab=INN}
C {ipin.sym} -1500 -180 0 0 {name=p5 lab=PHI}
C {ipin.sym} -1500 -140 0 0 {name=p6 lab=PHIB}
C {ipin.sym} -1500 -100 0 0 {name=p7 lab=IBN}
C {ipin.sym} -1500 -60 0 0 {name=p8 lab=IBP}
C {ipin.sym} -1500 -20 0 0 {name=p9 lab=RST}
P 4 5 -1600 -420 -1600 20 -1380 20 -1380 -420 -1600 -420 {dash=4}
T {Ports} -1580 -410 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -250 0 0 {name=BP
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
C {lab_pin.sym} -1140 -250 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1180 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1180 -200 0 1 {name=l3 sig_type=std_logic lab=IBP}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -20 0 0 {name=BN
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
C {lab_pin.sym} -1140 -20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 -70 0 1 {name=l6 sig_type=std_logic lab=IBN}
C {sky130_fd_pr/pfet_01v8.sym} -900 -250 0 0 {name=CNS
W="tcleval([memcell_size casngen W])"
L="tcleval([memcell_size casngen L])"
nf="tcleval([memcell_size casngen nf])"
mult="tcleval([memcell_size casngen m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -940 -250 0 0 {name=l7 sig_type=std_logic lab=IBP}
C {lab_pin.sym} -840 -250 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -880 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 -20 0 0 {name=CND
W="tcleval([memcell_size casndiode W])"
L="tcleval([memcell_size casndiode L])"
nf="tcleval([memcell_size casndiode nf])"
mult="tcleval([memcell_size casndiode m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -840 -20 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -120 0 1 {name=l12 sig_type=std_logic lab=vcasn}
C {sky130_fd_pr/pfet_01v8.sym} -600 -250 0 0 {name=CPD
W="tcleval([memcell_size caspdiode W])"
L="tcleval([memcell_size caspdiode L])"
nf="tcleval([memcell_size caspdiode nf])"
mult="tcleval([memcell_size caspdiode m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -540 -250 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -20 0 0 {name=CPS
W="tcleval([memcell_size caspgen W])"
L="tcleval([memcell_size caspgen L])"
nf="tcleval([memcell_size caspgen nf])"
mult="tcleval([memcell_size caspgen m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -640 -20 0 0 {name=l15 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -540 -20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -120 0 1 {name=l18 sig_type=std_logic lab=vcasp}
P 4 5 -1300 -420 -1300 100 -400 100 -400 -420 -1300 -420 {dash=4}
T {Bias inputs and cascode bias} -1280 -410 0 0 0.6 0.6 {}
T {Reference currents flow into IBN and out of IBP} -1280 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1240 260 0 0 {name=SENP
W="tcleval([memcell_size sense W])"
L="tcleval([memcell_size sense L])"
nf="tcleval([memcell_size sense nf])"
mult="tcleval([memcell_size sense m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1280 260 0 0 {name=l19 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -1180 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1220 210 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 260 0 0 {name=SENN
W="tcleval([memcell_size sense W])"
L="tcleval([memcell_size sense L])"
nf="tcleval([memcell_size sense nf])"
mult="tcleval([memcell_size sense m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1040 260 0 0 {name=l22 sig_type=std_logic lab=gaten}
C {lab_pin.sym} -940 260 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 210 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -760 260 0 0 {name=CMD
W="tcleval([memcell_size cmdiode W])"
L="tcleval([memcell_size cmdiode L])"
nf="tcleval([memcell_size cmdiode nf])"
mult="tcleval([memcell_size cmdiode m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -700 260 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -740 210 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1100 340 0 1 {name=l27 sig_type=std_logic lab=cmsense}
C {sky130_fd_pr/nfet_01v8.sym} -760 430 0 0 {name=CMR
W="tcleval([memcell_size cmref W])"
L="tcleval([memcell_size cmref L])"
nf="tcleval([memcell_size cmref nf])"
mult="tcleval([memcell_size cmref m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -800 430 0 0 {name=l28 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -700 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -740 480 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 260 0 0 {name=CMM
W="tcleval([memcell_size cmmirror W])"
L="tcleval([memcell_size cmmirror L])"
nf="tcleval([memcell_size cmmirror nf])"
mult="tcleval([memcell_size cmmirror m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -560 260 0 0 {name=l31 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} -460 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 210 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 430 0 0 {name=CMN
W="tcleval([memcell_size cmload W])"
L="tcleval([memcell_size cmload L])"
nf="tcleval([memcell_size cmload nf])"
mult="tcleval([memcell_size cmload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -460 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 480 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 340 0 1 {name=l36 sig_type=std_logic lab=cmfb}
P 4 5 -1300 160 -1300 500 -400 500 -400 160 -1300 160 {dash=4}
T {Common-mode loop} -1280 170 0 0 0.6 0.6 {}
T {cmfb sets the trim sinks of both halves} -1280 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 360 0 0 {name=RST
W="tcleval([memcell_size reset W])"
L="tcleval([memcell_size reset L])"
nf="tcleval([memcell_size reset nf])"
mult="tcleval([memcell_size reset m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1540 360 0 0 {name=l37 sig_type=std_logic lab=RST}
C {lab_pin.sym} -1440 360 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1480 310 0 1 {name=l39 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -1480 410 0 1 {name=l40 sig_type=std_logic lab=gaten}
P 4 5 -1600 160 -1600 500 -1380 500 -1380 160 -1600 160 {dash=4}
T {Reset} -1580 170 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=SRCP
W="tcleval([memcell_size source W])"
L="tcleval([memcell_size source L])"
nf="tcleval([memcell_size source nf])"
mult="tcleval([memcell_size source m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -40 -300 0 0 {name=l41 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 60 -300 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=SRCCP
W="tcleval([memcell_size sourcecas W])"
L="tcleval([memcell_size sourcecas L])"
nf="tcleval([memcell_size sourcecas nf])"
mult="tcleval([memcell_size sourcecas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -40 -200 0 0 {name=l44 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 60 -200 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l46 sig_type=std_logic lab=srcp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=CASP
W="tcleval([memcell_size fold W])"
L="tcleval([memcell_size fold L])"
nf="tcleval([memcell_size fold nf])"
mult="tcleval([memcell_size fold m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -90 0 1 {name=l48 sig_type=std_logic lab=INP}
C {sky130_fd_pr/pfet_01v8.sym} -220 -100 0 0 {name=REGP
W="tcleval([memcell_size regulator W])"
L="tcleval([memcell_size regulator L])"
nf="tcleval([memcell_size regulator nf])"
mult="tcleval([memcell_size regulator m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -260 -100 0 0 {name=l49 sig_type=std_logic lab=drainp}
C {lab_pin.sym} -160 -100 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -150 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -220 100 0 0 {name=RLP
W="tcleval([memcell_size regload W])"
L="tcleval([memcell_size regload L])"
nf="tcleval([memcell_size regload nf])"
mult="tcleval([memcell_size regload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -260 100 0 0 {name=l52 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -160 100 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 150 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -110 0 0 1 {name=l55 sig_type=std_logic lab=regp}
C {sky130_fd_pr/nfet_01v8.sym} 160 -60 0 0 {name=SWP
W="tcleval([memcell_size switch W])"
L="tcleval([memcell_size switch L])"
nf="tcleval([memcell_size switch nf])"
mult="tcleval([memcell_size switch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -60 0 0 {name=l56 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 220 -60 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=DUMP
W="tcleval([memcell_size dummy W])"
L="tcleval([memcell_size dummy L])"
nf="tcleval([memcell_size dummy nf])"
mult="tcleval([memcell_size dummy m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 60 0 0 {name=l58 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 220 60 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 110 0 1 {name=l60 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 220 0 0 1 {name=l61 sig_type=std_logic lab=gatep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 60 0 0 {name=CHP
model=cap_mim_m3_1
W="tcleval([memcell_size fwd1_hold w])"
L="tcleval([memcell_size fwd1_hold L])"
MF="tcleval([memcell_size fwd1_hold m])"
spiceprefix=X
}
C {lab_pin.sym} 360 110 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {C_H top plate on the gate} 250 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MEMP
W="tcleval([memcell_size memory W])"
L="tcleval([memcell_size memory L])"
nf="tcleval([memcell_size memory nf])"
mult="tcleval([memcell_size memory m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 0 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -50 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 160 0 1 {name=l65 sig_type=std_logic lab=drainp}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=SKCP
W="tcleval([memcell_size sinkcas W])"
L="tcleval([memcell_size sinkcas L])"
nf="tcleval([memcell_size sinkcas nf])"
mult="tcleval([memcell_size sinkcas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -40 230 0 0 {name=l66 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 60 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=SNKP
W="tcleval([memcell_size sink W])"
L="tcleval([memcell_size sink L])"
nf="tcleval([memcell_size sink nf])"
mult="tcleval([memcell_size sink m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -40 350 0 0 {name=l68 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 60 350 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 350 0 0 {name=TRMP
W="tcleval([memcell_size trim W])"
L="tcleval([memcell_size trim L])"
nf="tcleval([memcell_size trim nf])"
mult="tcleval([memcell_size trim m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 350 0 0 {name=l71 sig_type=std_logic lab=trimg}
C {lab_pin.sym} 280 350 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 400 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 320 0 1 {name=l74 sig_type=std_logic lab=sinkp}
T {XDUMP on PHIB takes up the charge of XSWP} 200 220 0 0 0.25 0.25 {}
P 4 5 -320 -420 -320 460 580 460 580 -420 -320 -420 {dash=4}
T {Positive half} -300 -410 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -300 0 0 {name=SRCN
W="tcleval([memcell_size source W])"
L="tcleval([memcell_size source L])"
nf="tcleval([memcell_size source nf])"
mult="tcleval([memcell_size source m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -300 0 0 {name=l75 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 980 -300 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -350 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 -200 0 0 {name=SRCCN
W="tcleval([memcell_size sourcecas W])"
L="tcleval([memcell_size sourcecas L])"
nf="tcleval([memcell_size sourcecas nf])"
mult="tcleval([memcell_size sourcecas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -200 0 0 {name=l78 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 980 -200 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -250 0 1 {name=l80 sig_type=std_logic lab=srcn}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=CASN
W="tcleval([memcell_size fold W])"
L="tcleval([memcell_size fold L])"
nf="tcleval([memcell_size fold nf])"
mult="tcleval([memcell_size fold m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -90 0 1 {name=l82 sig_type=std_logic lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=REGN
W="tcleval([memcell_size regulator W])"
L="tcleval([memcell_size regulator L])"
nf="tcleval([memcell_size regulator nf])"
mult="tcleval([memcell_size regulator m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -100 0 0 {name=l83 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 760 -100 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -150 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=RLN
W="tcleval([memcell_size regload W])"
L="tcleval([memcell_size regload L])"
nf="tcleval([memcell_size regload nf])"
mult="tcleval([memcell_size regload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 100 0 0 {name=l86 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 760 100 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 0 0 1 {name=l89 sig_type=std_logic lab=regn}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -60 0 0 {name=SWN
W="tcleval([memcell_size switch W])"
L="tcleval([memcell_size switch L])"
nf="tcleval([memcell_size switch nf])"
mult="tcleval([memcell_size switch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 -60 0 0 {name=l90 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 1140 -60 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 0 {name=DUMN
W="tcleval([memcell_size dummy W])"
L="tcleval([memcell_size dummy L])"
nf="tcleval([memcell_size dummy nf])"
mult="tcleval([memcell_size dummy m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 60 0 0 {name=l92 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 1140 60 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 110 0 1 {name=l94 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1140 0 0 1 {name=l95 sig_type=std_logic lab=gaten}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 60 0 0 {name=CHN
model=cap_mim_m3_1
W="tcleval([memcell_size fwd1_hold w])"
L="tcleval([memcell_size fwd1_hold L])"
MF="tcleval([memcell_size fwd1_hold m])"
spiceprefix=X
}
C {lab_pin.sym} 1280 110 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {C_H top plate on the gate} 1170 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MEMN
W="tcleval([memcell_size memory W])"
L="tcleval([memcell_size memory L])"
nf="tcleval([memcell_size memory nf])"
mult="tcleval([memcell_size memory m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 0 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -50 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 160 0 1 {name=l99 sig_type=std_logic lab=drainn}
C {sky130_fd_pr/nfet_01v8.sym} 920 230 0 0 {name=SKCN
W="tcleval([memcell_size sinkcas W])"
L="tcleval([memcell_size sinkcas L])"
nf="tcleval([memcell_size sinkcas nf])"
mult="tcleval([memcell_size sinkcas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 230 0 0 {name=l100 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 980 230 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 350 0 0 {name=SNKN
W="tcleval([memcell_size sink W])"
L="tcleval([memcell_size sink L])"
nf="tcleval([memcell_size sink nf])"
mult="tcleval([memcell_size sink m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 350 0 0 {name=l102 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 980 350 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 350 0 0 {name=TRMN
W="tcleval([memcell_size trim W])"
L="tcleval([memcell_size trim L])"
nf="tcleval([memcell_size trim nf])"
mult="tcleval([memcell_size trim m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 350 0 0 {name=l105 sig_type=std_logic lab=trimg}
C {lab_pin.sym} 1200 350 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 400 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1050 320 0 1 {name=l108 sig_type=std_logic lab=sinkn}
T {XDUMN on PHIB takes up the charge of XSWN} 1120 220 0 0 0.25 0.25 {}
P 4 5 600 -420 600 460 1500 460 1500 -420 600 -420 {dash=4}
T {Negative half (p to n, INP to INN)} 620 -410 0 0 0.6 0.6 {}
T {Every W, L, nf and m is read from si_memcell.params by xschem/params.tcl at netlist time.} -1580 540 0 0 0.35 0.35 {}
T {W is the total width (w * nf of the params row).} -1580 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 600 0 0 {name=TRS
W="tcleval([memcell_size trimswitch W])"
L="tcleval([memcell_size trimswitch L])"
nf="tcleval([memcell_size trimswitch nf])"
mult="tcleval([memcell_size trimswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 600 0 0 {name=TRH
W="tcleval([memcell_size trimswitch W])"
L="tcleval([memcell_size trimswitch L])"
nf="tcleval([memcell_size trimswitch nf])"
mult="tcleval([memcell_size trimswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -480 570 0 1 {name=l200 sig_type=std_logic lab=trimg}
C {lab_pin.sym} -520 600 0 0 {name=l201 sig_type=std_logic lab=PHI}
C {lab_pin.sym} -480 630 0 1 {name=l202 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -480 600 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 570 0 1 {name=l204 sig_type=std_logic lab=trimg}
C {lab_pin.sym} -320 600 0 0 {name=l205 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} -280 630 0 1 {name=l206 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -280 600 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {XTRS passes cmfb to the trims while sampling, XTRH holds them at the IBN bias} -640 680 0 0 0.25 0.25 {}
T {Generated by xschem/variants.tcl from si_memcell.sch and si_memcell.copies, do not edit} -1500 880 0 0 0.4 0.4 {}
T {copy forward1, weight forward, fixed} -1500 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 1000 0 0 {name=CFORWARD1_CPP
W="tcleval([memcell_size forward1_copy W])"
L="tcleval([memcell_size forward1_copy L])"
nf="tcleval([memcell_size forward1_copy nf])"
mult="tcleval([memcell_size forward1_copy m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1420 1000 0 0 {name=lc1 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -1380 970 0 0 {name=lc2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1380 1030 0 0 {name=lc3 sig_type=std_logic lab=cd_forward1_p}
C {lab_pin.sym} -1380 1000 0 0 {name=lc4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1400 1120 0 0 {name=CFORWARD1_FP
W="tcleval([memcell_size forward1_fold W])"
L="tcleval([memcell_size forward1_fold L])"
nf="tcleval([memcell_size forward1_fold nf])"
mult="tcleval([memcell_size forward1_fold m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1420 1120 0 0 {name=lc5 sig_type=std_logic lab=regp}
C {lab_pin.sym} -1380 1090 0 0 {name=lc6 sig_type=std_logic lab=FWP}
C {lab_pin.sym} -1380 1150 0 0 {name=lc7 sig_type=std_logic lab=cd_forward1_p}
C {lab_pin.sym} -1380 1120 0 0 {name=lc8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1240 1000 0 0 {name=CFORWARD1_SP
W="tcleval([memcell_size forward1_source W])"
L="tcleval([memcell_size forward1_source L])"
nf="tcleval([memcell_size forward1_source nf])"
mult="tcleval([memcell_size forward1_source m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1260 1000 0 0 {name=lc9 sig_type=std_logic lab=IBP}
C {lab_pin.sym} -1220 970 0 0 {name=lc10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1220 1030 0 0 {name=lc11 sig_type=std_logic lab=cs_forward1_p}
C {lab_pin.sym} -1220 1000 0 0 {name=lc12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1240 1120 0 0 {name=CFORWARD1_SCP
W="tcleval([memcell_size forward1_sourcecas W])"
L="tcleval([memcell_size forward1_sourcecas L])"
nf="tcleval([memcell_size forward1_sourcecas nf])"
mult="tcleval([memcell_size forward1_sourcecas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1260 1120 0 0 {name=lc13 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -1220 1090 0 0 {name=lc14 sig_type=std_logic lab=cs_forward1_p}
C {lab_pin.sym} -1220 1150 0 0 {name=lc15 sig_type=std_logic lab=FWP}
C {lab_pin.sym} -1220 1120 0 0 {name=lc16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1080 1000 0 0 {name=CFORWARD1_KCP
W="tcleval([memcell_size forward1_sinkcas W])"
L="tcleval([memcell_size forward1_sinkcas L])"
nf="tcleval([memcell_size forward1_sinkcas nf])"
mult="tcleval([memcell_size forward1_sinkcas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1100 1000 0 0 {name=lc17 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} -1060 970 0 0 {name=lc18 sig_type=std_logic lab=cd_forward1_p}
C {lab_pin.sym} -1060 1030 0 0 {name=lc19 sig_type=std_logic lab=ck_forward1_p}
C {lab_pin.sym} -1060 1000 0 0 {name=lc20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1080 1120 0 0 {name=CFORWARD1_KP
W="tcleval([memcell_size forward1_sink W])"
L="tcleval([memcell_size forward1_sink L])"
nf="tcleval([memcell_size forward1_sink nf])"
mult="tcleval([memcell_size forward1_sink m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1100 1120 0 0 {name=lc21 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -1060 1090 0 0 {name=lc22 sig_type=std_logic lab=ck_forward1_p}
C {lab_pin.sym} -1060 1150 0 0 {name=lc23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1060 1120 0 0 {name=lc24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 1000 0 0 {name=CFORWARD1_CPN
W="tcleval([memcell_size forward1_copy W])"
L="tcleval([memcell_size forward1_copy L])"
nf="tcleval([memcell_size forward1_copy nf])"
mult="tcleval([memcell_size forward1_copy m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -720 1000 0 0 {name=lc25 sig_type=std_logic lab=gaten}
C {lab_pin.sym} -680 970 0 0 {name=lc26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 1030 0 0 {name=lc27 sig_type=std_logic lab=cd_forward1_n}
C {lab_pin.sym} -680 1000 0 0 {name=lc28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 1120 0 0 {name=CFORWARD1_FN
W="tcleval([memcell_size forward1_fold W])"
L="tcleval([memcell_size forward1_fold L])"
nf="tcleval([memcell_size forward1_fold nf])"
mult="tcleval([memcell_size forward1_fold m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -720 1120 0 0 {name=lc29 sig_type=std_logic lab=regn}
C {lab_pin.sym} -680 1090 0 0 {name=lc30 sig_type=std_logic lab=FWN}
C {lab_pin.sym} -680 1150 0 0 {name=lc31 sig_type=std_logic lab=cd_forward1_n}
C {lab_pin.sym} -680 1120 0 0 {name=lc32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -540 1000 0 0 {name=CFORWARD1_SN
W="tcleval([memcell_size forward1_source W])"
L="tcleval([memcell_size forward1_source L])"
nf="tcleval([memcell_size forward1_source nf])"
mult="tcleval([memcell_size forward1_source m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -560 1000 0 0 {name=lc33 sig_type=std_logic lab=IBP}
C {lab_pin.sym} -520 970 0 0 {name=lc34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 1030 0 0 {name=lc35 sig_type=std_logic lab=cs_forward1_n}
C {lab_pin.sym} -520 1000 0 0 {name=lc36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -540 1120 0 0 {name=CFORWARD1_SCN
W="tcleval([memcell_size forward1_sourcecas W])"
L="tcleval([memcell_size forward1_sourcecas L])"
nf="tcleval([memcell_size forward1_sourcecas nf])"
mult="tcleval([memcell_size forward1_sourcecas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -560 1120 0 0 {name=lc37 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -520 1090 0 0 {name=lc38 sig_type=std_logic lab=cs_forward1_n}
C {lab_pin.sym} -520 1150 0 0 {name=lc39 sig_type=std_logic lab=FWN}
C {lab_pin.sym} -520 1120 0 0 {name=lc40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -380 1000 0 0 {name=CFORWARD1_KCN
W="tcleval([memcell_size forward1_sinkcas W])"
L="tcleval([memcell_size forward1_sinkcas L])"
nf="tcleval([memcell_size forward1_sinkcas nf])"
mult="tcleval([memcell_size forward1_sinkcas m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -400 1000 0 0 {name=lc41 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} -360 970 0 0 {name=lc42 sig_type=std_logic lab=cd_forward1_n}
C {lab_pin.sym} -360 1030 0 0 {name=lc43 sig_type=std_logic lab=ck_forward1_n}
C {lab_pin.sym} -360 1000 0 0 {name=lc44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -380 1120 0 0 {name=CFORWARD1_KN
W="tcleval([memcell_size forward1_sink W])"
L="tcleval([memcell_size forward1_sink L])"
nf="tcleval([memcell_size forward1_sink nf])"
mult="tcleval([memcell_size forward1_sink m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -400 1120 0 0 {name=lc45 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -360 1090 0 0 {name=lc46 sig_type=std_logic lab=ck_forward1_n}
C {lab_pin.sym} -360 1150 0 0 {name=lc47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -360 1120 0 0 {name=lc48 sig_type=std_logic lab=VSS}
C {iopin.sym} -1700 -340 0 0 {name=pc49 lab=FWP}
C {iopin.sym} -1700 -300 0 0 {name=pc50 lab=FWN}
