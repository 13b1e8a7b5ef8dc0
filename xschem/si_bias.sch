v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -2380 -430 -2380 -460 {lab=VDD}
N -2380 -370 -2380 -340 {lab=pux}
N -2380 -400 -2340 -400 {lab=VDD}
N -2420 -400 -2440 -400 {lab=VSS}
N -2380 -230 -2380 -260 {lab=pux}
N -2380 -170 -2380 -140 {lab=x}
N -2380 -200 -2340 -200 {lab=VDD}
N -2420 -200 -2440 -200 {lab=enb}
N -2380 -30 -2380 -60 {lab=x}
N -2380 30 -2380 60 {lab=VSS}
N -2380 0 -2340 0 {lab=VSS}
N -2420 0 -2440 0 {lab=ng}
N -2130 -30 -2130 -60 {lab=x}
N -2130 30 -2130 60 {lab=VSS}
N -2130 0 -2090 0 {lab=VSS}
N -2170 0 -2190 0 {lab=enb}
N -1880 -30 -1880 -60 {lab=pg}
N -1880 30 -1880 60 {lab=VSS}
N -1880 0 -1840 0 {lab=VSS}
N -1920 0 -1940 0 {lab=x}
N -1630 -430 -1630 -460 {lab=VDD}
N -1630 -370 -1630 -340 {lab=enb}
N -1630 -400 -1590 -400 {lab=VDD}
N -1670 -400 -1690 -400 {lab=EN}
N -1630 -230 -1630 -260 {lab=enb}
N -1630 -170 -1630 -140 {lab=VSS}
N -1630 -200 -1590 -200 {lab=VSS}
N -1670 -200 -1690 -200 {lab=EN}
N -2380 270 -2380 240 {lab=VDD}
N -2380 330 -2380 360 {lab=z}
N -2380 300 -2340 300 {lab=VDD}
N -2420 300 -2440 300 {lab=pg}
N -2380 450 -2380 420 {lab=z}
N -2380 510 -2380 540 {lab=d1}
N -2380 480 -2340 480 {lab=VSS}
N -2420 480 -2440 480 {lab=EN}
N -2380 610 -2380 580 {lab=d1}
N -2380 670 -2380 700 {lab=d2}
N -2380 640 -2340 640 {lab=VSS}
N -2420 640 -2440 640 {lab=EN}
N -2380 770 -2380 740 {lab=d2}
N -2380 830 -2380 860 {lab=d3}
N -2380 800 -2340 800 {lab=VSS}
N -2420 800 -2440 800 {lab=EN}
N -2380 930 -2380 900 {lab=d3}
N -2380 990 -2380 1020 {lab=d4}
N -2380 960 -2340 960 {lab=VSS}
N -2420 960 -2440 960 {lab=EN}
N -2380 1090 -2380 1060 {lab=d4}
N -2380 1150 -2380 1180 {lab=d5}
N -2380 1120 -2340 1120 {lab=VSS}
N -2420 1120 -2440 1120 {lab=EN}
N -2380 1250 -2380 1220 {lab=d5}
N -2380 1310 -2380 1340 {lab=VSS}
N -2380 1280 -2340 1280 {lab=VSS}
N -2420 1280 -2440 1280 {lab=EN}
N -2130 450 -2130 420 {lab=z}
N -2130 510 -2130 540 {lab=VSS}
N -2130 480 -2090 480 {lab=VSS}
N -2170 480 -2190 480 {lab=enb}
N -1880 270 -1880 240 {lab=VDD}
N -1880 330 -1880 360 {lab=ok1}
N -1880 300 -1840 300 {lab=VDD}
N -1920 300 -1940 300 {lab=z}
N -1880 450 -1880 420 {lab=ok1}
N -1880 510 -1880 540 {lab=VSS}
N -1880 480 -1840 480 {lab=VSS}
N -1920 480 -1940 480 {lab=z}
N -1630 270 -1630 240 {lab=VDD}
N -1630 330 -1630 360 {lab=nor1}
N -1630 300 -1590 300 {lab=VDD}
N -1670 300 -1690 300 {lab=ok1}
N -1630 450 -1630 420 {lab=nor1}
N -1630 510 -1630 540 {lab=BIASOK}
N -1630 480 -1590 480 {lab=VDD}
N -1670 480 -1690 480 {lab=x}
N -1630 630 -1630 600 {lab=BIASOK}
N -1630 690 -1630 720 {lab=VSS}
N -1630 660 -1590 660 {lab=VSS}
N -1670 660 -1690 660 {lab=ok1}
N -1380 630 -1380 600 {lab=BIASOK}
N -1380 690 -1380 720 {lab=VSS}
N -1380 660 -1340 660 {lab=VSS}
N -1420 660 -1440 660 {lab=x}
N -980 -430 -980 -460 {lab=VDD}
N -980 -370 -980 -340 {lab=ng}
N -980 -400 -940 -400 {lab=VDD}
N -1020 -400 -1040 -400 {lab=pg}
N -980 -30 -980 -60 {lab=ng}
N -980 30 -980 60 {lab=VSS}
N -980 0 -940 0 {lab=VSS}
N -1020 0 -1040 0 {lab=ng}
N -1040 0 -1040 -60 {lab=ng}
N -1040 -60 -980 -60 {lab=ng}
N -730 -430 -730 -460 {lab=VDD}
N -730 -370 -730 -340 {lab=pg}
N -730 -400 -690 -400 {lab=VDD}
N -770 -400 -790 -400 {lab=pg}
N -790 -400 -790 -340 {lab=pg}
N -790 -340 -730 -340 {lab=pg}
N -730 -30 -730 -60 {lab=pg}
N -730 30 -730 60 {lab=sr}
N -730 0 -690 0 {lab=VSS}
N -770 0 -790 0 {lab=ng}
N -730 170 -730 140 {lab=sr}
N -730 230 -730 260 {lab=VSS}
N -750 200 -770 200 {lab=VSS}
N -430 -430 -430 -460 {lab=VDD}
N -430 -370 -430 -340 {lab=pg}
N -430 -400 -390 -400 {lab=VDD}
N -470 -400 -490 -400 {lab=EN}
N -430 -30 -430 -60 {lab=ng}
N -430 30 -430 60 {lab=VSS}
N -430 0 -390 0 {lab=VSS}
N -470 0 -490 0 {lab=enb}
N -30 -430 -30 -460 {lab=VDD}
N -30 -370 -30 -340 {lab=IBN1}
N -30 -400 10 -400 {lab=VDD}
N -70 -400 -90 -400 {lab=pg}
N -30 -30 -30 -60 {lab=IBP1}
N -30 30 -30 60 {lab=VSS}
N -30 0 10 0 {lab=VSS}
N -70 0 -90 0 {lab=ng}
N 220 -430 220 -460 {lab=VDD}
N 220 -370 220 -340 {lab=IBN2}
N 220 -400 260 -400 {lab=VDD}
N 180 -400 160 -400 {lab=pg}
N 220 -30 220 -60 {lab=IBP2}
N 220 30 220 60 {lab=VSS}
N 220 0 260 0 {lab=VSS}
N 180 0 160 0 {lab=ng}
N 470 -430 470 -460 {lab=VDD}
N 470 -370 470 -340 {lab=IBN3}
N 470 -400 510 -400 {lab=VDD}
N 430 -400 410 -400 {lab=pg}
N 470 -30 470 -60 {lab=IBP3}
N 470 30 470 60 {lab=VSS}
N 470 0 510 0 {lab=VSS}
N 430 0 410 0 {lab=ng}
N 720 -430 720 -460 {lab=VDD}
N 720 -370 720 -340 {lab=IBN4}
N 720 -400 760 -400 {lab=VDD}
N 680 -400 660 -400 {lab=pg}
N 720 -30 720 -60 {lab=IBP4}
N 720 30 720 60 {lab=VSS}
N 720 0 760 0 {lab=VSS}
N 680 0 660 0 {lab=ng}
N 970 -430 970 -460 {lab=VDD}
N 970 -370 970 -340 {lab=IBN5}
N 970 -400 1010 -400 {lab=VDD}
N 930 -400 910 -400 {lab=pg}
N 970 -30 970 -60 {lab=IBP5}
N 970 30 970 60 {lab=VSS}
N 970 0 1010 0 {lab=VSS}
N 930 0 910 0 {lab=ng}
N -30 -250 -30 -280 {lab=VDD}
N -30 -190 -30 -160 {lab=IBN6}
N -30 -220 10 -220 {lab=VDD}
N -70 -220 -90 -220 {lab=pg}
N -30 150 -30 120 {lab=IBP6}
N -30 210 -30 240 {lab=VSS}
N -30 180 10 180 {lab=VSS}
N -70 180 -90 180 {lab=ng}
N 220 -250 220 -280 {lab=VDD}
N 220 -190 220 -160 {lab=IBN7}
N 220 -220 260 -220 {lab=VDD}
N 180 -220 160 -220 {lab=pg}
N 220 150 220 120 {lab=IBP7}
N 220 210 220 240 {lab=VSS}
N 220 180 260 180 {lab=VSS}
N 180 180 160 180 {lab=ng}
N 470 -250 470 -280 {lab=VDD}
N 470 -190 470 -160 {lab=IBN8}
N 470 -220 510 -220 {lab=VDD}
N 430 -220 410 -220 {lab=pg}
N 470 150 470 120 {lab=IBP8}
N 470 210 470 240 {lab=VSS}
N 470 180 510 180 {lab=VSS}
N 430 180 410 180 {lab=ng}
N 720 -250 720 -280 {lab=VDD}
N 720 -190 720 -160 {lab=IBND}
N 720 -220 760 -220 {lab=VDD}
N 680 -220 660 -220 {lab=pg}
N 720 150 720 120 {lab=IBPD}
N 720 210 720 240 {lab=VSS}
N 720 180 760 180 {lab=VSS}
N 680 180 660 180 {lab=ng}
N 970 -250 970 -280 {lab=VDD}
N 970 -190 970 -160 {lab=IBNQ}
N 970 -220 1010 -220 {lab=VDD}
N 930 -220 910 -220 {lab=pg}
N 970 150 970 120 {lab=IBPQ}
N 970 210 970 240 {lab=VSS}
N 970 180 1010 180 {lab=VSS}
N 930 180 910 180 {lab=ng}
C {iopin.sym} -2800 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2800 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2800 -400 0 0 {name=p3 lab=EN}
C {opin.sym} -2800 -360 0 0 {name=p4 lab=BIASOK}
C {opin.sym} -2800 -320 0 0 {name=p5 lab=IBN1}
C {opin.sym} -2800 -280 0 0 {name=p6 lab=IBN2}
C {opin.sym} -2800 -240 0 0 {name=p7 lab=IBN3}
C {opin.sym} -2800 -200 0 0 {name=p8 lab=IBN4}
C {opin.sym} -2800 -160 0 0 {name=p9 lab=IBN5}
C {opin.sym} -2800 -120 0 0 {name=p10 lab=IBN6}
C {opin.sym} -2800 -80 0 0 {name=p11 lab=IBN7}
C {opin.sym} -2800 -40 0 0 {name=p12 lab=IBN8}
C {opin.sym} -2800 0 0 0 {name=p13 lab=IBND}
C {opin.sym} -2800 40 0 0 {name=p14 lab=IBNQ}
C {opin.sym} -2800 80 0 0 {name=p15 lab=IBP1}
C {opin.sym} -2800 120 0 0 {name=p16 lab=IBP2}
C {opin.sym} -2800 160 0 0 {name=p17 lab=IBP3}
C {opin.sym} -2800 200 0 0 {name=p18 lab=IBP4}
C {opin.sym} -2800 240 0 0 {name=p19 lab=IBP5}
C {opin.sym} -2800 280 0 0 {name=p20 lab=IBP6}
C {opin.sym} -2800 320 0 0 {name=p21 lab=IBP7}
C {opin.sym} -2800 360 0 0 {name=p22 lab=IBP8}
C {opin.sym} -2800 400 0 0 {name=p23 lab=IBPD}
C {opin.sym} -2800 440 0 0 {name=p24 lab=IBPQ}
P 4 5 -2900 -560 -2900 480 -2640 480 -2640 -560 -2900 -560 {dash=4}
T {Ports} -2880 -550 0 0 0.6 0.6 {}
P 4 5 -2500 -560 -2500 100 -1400 100 -1400 -560 -2500 -560 {dash=4}
T {Start-up} -2480 -550 0 0 0.6 0.6 {}
T {XSTU holds pux at VDD, XSTS passes it to x once EN is high} -2480 30 0 0 0.25 0.25 {}
T {XSTN pulls x low once the core runs, XSTI pulls pg low while x is high} -2480 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -2400 -400 0 0 {name=STU
W="tcleval([bias_size startpullup W])"
L="tcleval([bias_size startpullup L])"
nf="tcleval([bias_size startpullup nf])"
mult="tcleval([bias_size startpullup m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -2400 -200 0 0 {name=STS
W="tcleval([bias_size startswitch W])"
L="tcleval([bias_size startswitch L])"
nf="tcleval([bias_size startswitch nf])"
mult="tcleval([bias_size startswitch m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2400 0 0 0 {name=STN
W="tcleval([bias_size startsense W])"
L="tcleval([bias_size startsense L])"
nf="tcleval([bias_size startsense nf])"
mult="tcleval([bias_size startsense m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2150 0 0 0 {name=STC
W="tcleval([bias_size startclear W])"
L="tcleval([bias_size startclear L])"
nf="tcleval([bias_size startclear nf])"
mult="tcleval([bias_size startclear m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1900 0 0 0 {name=STI
W="tcleval([bias_size startinject W])"
L="tcleval([bias_size startinject L])"
nf="tcleval([bias_size startinject nf])"
mult="tcleval([bias_size startinject m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1650 -400 0 0 {name=ENP
W="tcleval([bias_size logicp W])"
L="tcleval([bias_size logicp L])"
nf="tcleval([bias_size logicp nf])"
mult="tcleval([bias_size logicp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1650 -200 0 0 {name=ENN
W="tcleval([bias_size logicn W])"
L="tcleval([bias_size logicn L])"
nf="tcleval([bias_size logicn nf])"
mult="tcleval([bias_size logicn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
P 4 5 -2500 160 -2500 1540 -1150 1540 -1150 160 -2500 160 {dash=4}
T {Bias good} -2480 170 0 0 0.6 0.6 {}
T {XOKP copies the pMOS line current into the XOKD stack, XOKC clears z while EN is low} -2480 1470 0 0 0.25 0.25 {}
T {BIASOK = nor(ok1, x), high once z is pulled up and the start-up has let go} -2480 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -2400 300 0 0 {name=OKP
W="tcleval([bias_size oksense W])"
L="tcleval([bias_size oksense L])"
nf="tcleval([bias_size oksense nf])"
mult="tcleval([bias_size oksense m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2400 480 0 0 {name=OKD1
W="tcleval([bias_size okload w])"
L="tcleval([bias_size okload L])"
nf=1
mult="tcleval([bias_size okload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2400 640 0 0 {name=OKD2
W="tcleval([bias_size okload w])"
L="tcleval([bias_size okload L])"
nf=1
mult="tcleval([bias_size okload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2400 800 0 0 {name=OKD3
W="tcleval([bias_size okload w])"
L="tcleval([bias_size okload L])"
nf=1
mult="tcleval([bias_size okload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2400 960 0 0 {name=OKD4
W="tcleval([bias_size okload w])"
L="tcleval([bias_size okload L])"
nf=1
mult="tcleval([bias_size okload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2400 1120 0 0 {name=OKD5
W="tcleval([bias_size okload w])"
L="tcleval([bias_size okload L])"
nf=1
mult="tcleval([bias_size okload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2400 1280 0 0 {name=OKD6
W="tcleval([bias_size okload w])"
L="tcleval([bias_size okload L])"
nf=1
mult="tcleval([bias_size okload m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2150 480 0 0 {name=OKC
W="tcleval([bias_size okclear W])"
L="tcleval([bias_size okclear L])"
nf="tcleval([bias_size okclear nf])"
mult="tcleval([bias_size okclear m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1900 300 0 0 {name=I1P
W="tcleval([bias_size oklogicp W])"
L="tcleval([bias_size oklogicp L])"
nf="tcleval([bias_size oklogicp nf])"
mult="tcleval([bias_size oklogicp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1900 480 0 0 {name=I1N
W="tcleval([bias_size oklogicn W])"
L="tcleval([bias_size oklogicn L])"
nf="tcleval([bias_size oklogicn nf])"
mult="tcleval([bias_size oklogicn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1650 300 0 0 {name=I2P
W="tcleval([bias_size logicp W])"
L="tcleval([bias_size logicp L])"
nf="tcleval([bias_size logicp nf])"
mult="tcleval([bias_size logicp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1650 480 0 0 {name=I3P
W="tcleval([bias_size logicp W])"
L="tcleval([bias_size logicp L])"
nf="tcleval([bias_size logicp nf])"
mult="tcleval([bias_size logicp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1650 660 0 0 {name=I2N
W="tcleval([bias_size logicn W])"
L="tcleval([bias_size logicn L])"
nf="tcleval([bias_size logicn nf])"
mult="tcleval([bias_size logicn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1400 660 0 0 {name=I3N
W="tcleval([bias_size logicn W])"
L="tcleval([bias_size logicn L])"
nf="tcleval([bias_size logicn nf])"
mult="tcleval([bias_size logicn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
P 4 5 -1100 -560 -1100 400 -250 400 -250 -560 -1100 -560 {dash=4}
T {Beta multiplier} -1080 -550 0 0 0.6 0.6 {}
T {EN low pulls pg to VDD and ng to VSS} -1080 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=MP2
W="tcleval([bias_size corep W])"
L="tcleval([bias_size corep L])"
nf="tcleval([bias_size corep nf])"
mult="tcleval([bias_size corep m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=MN1
W="tcleval([bias_size corediode W])"
L="tcleval([bias_size corediode L])"
nf="tcleval([bias_size corediode nf])"
mult="tcleval([bias_size corediode m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -750 -400 0 0 {name=MP1
W="tcleval([bias_size corep W])"
L="tcleval([bias_size corep L])"
nf="tcleval([bias_size corep nf])"
mult="tcleval([bias_size corep m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -750 0 0 0 {name=MN2
W="tcleval([bias_size corewide W])"
L="tcleval([bias_size corewide L])"
nf="tcleval([bias_size corewide nf])"
mult="tcleval([bias_size corewide m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p69.sym} -730 200 2 1 {name=R
L="tcleval([bias_size resistor L])"
model=res_high_po_0p69
spiceprefix=X
mult="tcleval([bias_size resistor m])"
}
C {sky130_fd_pr/pfet_01v8.sym} -450 -400 0 0 {name=DNP
W="tcleval([bias_size downp W])"
L="tcleval([bias_size downp L])"
nf="tcleval([bias_size downp nf])"
mult="tcleval([bias_size downp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -450 0 0 0 {name=DNN
W="tcleval([bias_size downn W])"
L="tcleval([bias_size downn L])"
nf="tcleval([bias_size downn nf])"
mult="tcleval([bias_size downn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
P 4 5 -150 -560 -150 400 1200 400 1200 -560 -150 -560 {dash=4}
T {Outputs} -130 -550 0 0 0.6 0.6 {}
T {IBN sources current into a cell nMOS bias diode, IBP sinks it from a pMOS diode} -130 330 0 0 0.25 0.25 {}
T {1 to 8 for si_memcell, D for si_dac, Q for si_quantizer} -130 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -50 -400 0 0 {name=ON1
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -50 0 0 0 {name=OP1
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=ON2
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=OP2
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=ON3
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=OP3
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=ON4
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=OP4
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 950 -400 0 0 {name=ON5
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=OP5
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -50 -220 0 0 {name=ON6
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -50 180 0 0 {name=OP6
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=ON7
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=OP7
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 450 -220 0 0 {name=ON8
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 450 180 0 0 {name=OP8
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=OND
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=OPD
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 950 -220 0 0 {name=ONQ
W="tcleval([bias_size outn W])"
L="tcleval([bias_size outn L])"
nf="tcleval([bias_size outn nf])"
mult="tcleval([bias_size outn m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 950 180 0 0 {name=OPQ
W="tcleval([bias_size outp W])"
L="tcleval([bias_size outp L])"
nf="tcleval([bias_size outp nf])"
mult="tcleval([bias_size outp m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Every W, L, nf and m is read from si_bias.params by xschem/params.tcl at netlist time, except nf = 1 of XOKD1 to XOKD6.} -2900 1560 0 0 0.35 0.35 {}
T {W is the total width (w * nf of the params row), and XR takes L and m from the resistor row.} -2900 1600 0 0 0.35 0.35 {}
T {XOKD1 to XOKD6 are one finger each and take w, L and m of the okload row, whose nf counts the devices in series.} -2900 1640 0 0 0.35 0.35 {}
C {lab_pin.sym} -2340 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2440 -400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2380 -460 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2380 -340 0 1 {name=l4 sig_type=std_logic lab=pux}
C {lab_pin.sym} -2340 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2440 -200 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} -2380 -260 0 1 {name=l7 sig_type=std_logic lab=pux}
C {lab_pin.sym} -2380 -140 0 1 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} -2340 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2440 0 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} -2380 -60 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} -2380 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2090 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2190 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} -2130 -60 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} -2130 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1840 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1940 0 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} -1880 -60 0 1 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1880 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1590 -400 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1690 -400 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1630 -460 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1630 -340 0 1 {name=l24 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1590 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1690 -200 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1630 -260 0 1 {name=l27 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1630 -140 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2340 300 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2440 300 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} -2380 240 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2380 360 0 1 {name=l32 sig_type=std_logic lab=z}
C {lab_pin.sym} -2340 480 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2440 480 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} -2380 420 0 1 {name=l35 sig_type=std_logic lab=z}
C {lab_pin.sym} -2380 540 0 1 {name=l36 sig_type=std_logic lab=d1}
C {lab_pin.sym} -2340 640 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2440 640 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} -2380 580 0 1 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} -2380 700 0 1 {name=l40 sig_type=std_logic lab=d2}
C {lab_pin.sym} -2340 800 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2440 800 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} -2380 740 0 1 {name=l43 sig_type=std_logic lab=d2}
C {lab_pin.sym} -2380 860 0 1 {name=l44 sig_type=std_logic lab=d3}
C {lab_pin.sym} -2340 960 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2440 960 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} -2380 900 0 1 {name=l47 sig_type=std_logic lab=d3}
C {lab_pin.sym} -2380 1020 0 1 {name=l48 sig_type=std_logic lab=d4}
C {lab_pin.sym} -2340 1120 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2440 1120 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} -2380 1060 0 1 {name=l51 sig_type=std_logic lab=d4}
C {lab_pin.sym} -2380 1180 0 1 {name=l52 sig_type=std_logic lab=d5}
C {lab_pin.sym} -2340 1280 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2440 1280 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} -2380 1220 0 1 {name=l55 sig_type=std_logic lab=d5}
C {lab_pin.sym} -2380 1340 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2090 480 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2190 480 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} -2130 420 0 1 {name=l59 sig_type=std_logic lab=z}
C {lab_pin.sym} -2130 540 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1840 300 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1940 300 0 0 {name=l62 sig_type=std_logic lab=z}
C {lab_pin.sym} -1880 240 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1880 360 0 1 {name=l64 sig_type=std_logic lab=ok1}
C {lab_pin.sym} -1840 480 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1940 480 0 0 {name=l66 sig_type=std_logic lab=z}
C {lab_pin.sym} -1880 420 0 1 {name=l67 sig_type=std_logic lab=ok1}
C {lab_pin.sym} -1880 540 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1590 300 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1690 300 0 0 {name=l70 sig_type=std_logic lab=ok1}
C {lab_pin.sym} -1630 240 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1630 360 0 1 {name=l72 sig_type=std_logic lab=nor1}
C {lab_pin.sym} -1590 480 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1690 480 0 0 {name=l74 sig_type=std_logic lab=x}
C {lab_pin.sym} -1630 420 0 1 {name=l75 sig_type=std_logic lab=nor1}
C {lab_pin.sym} -1630 540 0 1 {name=l76 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} -1590 660 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1690 660 0 0 {name=l78 sig_type=std_logic lab=ok1}
C {lab_pin.sym} -1630 600 0 1 {name=l79 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} -1630 720 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1340 660 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1440 660 0 0 {name=l82 sig_type=std_logic lab=x}
C {lab_pin.sym} -1380 600 0 1 {name=l83 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} -1380 720 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -940 -400 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1040 -400 0 0 {name=l86 sig_type=std_logic lab=pg}
C {lab_pin.sym} -980 -460 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 -340 0 1 {name=l88 sig_type=std_logic lab=ng}
C {lab_pin.sym} -940 0 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -60 0 1 {name=l90 sig_type=std_logic lab=ng}
C {lab_pin.sym} -980 60 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -690 -400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -730 -460 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -730 -340 0 1 {name=l94 sig_type=std_logic lab=pg}
C {lab_pin.sym} -690 0 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -790 0 0 0 {name=l96 sig_type=std_logic lab=ng}
C {lab_pin.sym} -730 -60 0 1 {name=l97 sig_type=std_logic lab=pg}
C {lab_pin.sym} -730 60 0 1 {name=l98 sig_type=std_logic lab=sr}
C {lab_pin.sym} -730 140 0 1 {name=l99 sig_type=std_logic lab=sr}
C {lab_pin.sym} -730 260 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -770 200 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -390 -400 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -490 -400 0 0 {name=l103 sig_type=std_logic lab=EN}
C {lab_pin.sym} -430 -460 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -430 -340 0 1 {name=l105 sig_type=std_logic lab=pg}
C {lab_pin.sym} -390 0 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -490 0 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} -430 -60 0 1 {name=l108 sig_type=std_logic lab=ng}
C {lab_pin.sym} -430 60 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10 -400 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -90 -400 0 0 {name=l111 sig_type=std_logic lab=pg}
C {lab_pin.sym} -30 -460 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -30 -340 0 1 {name=l113 sig_type=std_logic lab=IBN1}
C {lab_pin.sym} 10 0 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -90 0 0 0 {name=l115 sig_type=std_logic lab=ng}
C {lab_pin.sym} -30 -60 0 1 {name=l116 sig_type=std_logic lab=IBP1}
C {lab_pin.sym} -30 60 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -400 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -400 0 0 {name=l119 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -460 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -340 0 1 {name=l121 sig_type=std_logic lab=IBN2}
C {lab_pin.sym} 260 0 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l123 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 -60 0 1 {name=l124 sig_type=std_logic lab=IBP2}
C {lab_pin.sym} 220 60 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -400 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 -400 0 0 {name=l127 sig_type=std_logic lab=pg}
C {lab_pin.sym} 470 -460 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -340 0 1 {name=l129 sig_type=std_logic lab=IBN3}
C {lab_pin.sym} 510 0 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 0 0 0 {name=l131 sig_type=std_logic lab=ng}
C {lab_pin.sym} 470 -60 0 1 {name=l132 sig_type=std_logic lab=IBP3}
C {lab_pin.sym} 470 60 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -400 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -400 0 0 {name=l135 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 -460 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -340 0 1 {name=l137 sig_type=std_logic lab=IBN4}
C {lab_pin.sym} 760 0 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l139 sig_type=std_logic lab=ng}
C {lab_pin.sym} 720 -60 0 1 {name=l140 sig_type=std_logic lab=IBP4}
C {lab_pin.sym} 720 60 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1010 -400 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 910 -400 0 0 {name=l143 sig_type=std_logic lab=pg}
C {lab_pin.sym} 970 -460 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -340 0 1 {name=l145 sig_type=std_logic lab=IBN5}
C {lab_pin.sym} 1010 0 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 0 0 0 {name=l147 sig_type=std_logic lab=ng}
C {lab_pin.sym} 970 -60 0 1 {name=l148 sig_type=std_logic lab=IBP5}
C {lab_pin.sym} 970 60 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10 -220 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -90 -220 0 0 {name=l151 sig_type=std_logic lab=pg}
C {lab_pin.sym} -30 -280 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -30 -160 0 1 {name=l153 sig_type=std_logic lab=IBN6}
C {lab_pin.sym} 10 180 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -90 180 0 0 {name=l155 sig_type=std_logic lab=ng}
C {lab_pin.sym} -30 120 0 1 {name=l156 sig_type=std_logic lab=IBP6}
C {lab_pin.sym} -30 240 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -220 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -220 0 0 {name=l159 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -280 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l161 sig_type=std_logic lab=IBN7}
C {lab_pin.sym} 260 180 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 180 0 0 {name=l163 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 120 0 1 {name=l164 sig_type=std_logic lab=IBP7}
C {lab_pin.sym} 220 240 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -220 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 -220 0 0 {name=l167 sig_type=std_logic lab=pg}
C {lab_pin.sym} 470 -280 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -160 0 1 {name=l169 sig_type=std_logic lab=IBN8}
C {lab_pin.sym} 510 180 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 180 0 0 {name=l171 sig_type=std_logic lab=ng}
C {lab_pin.sym} 470 120 0 1 {name=l172 sig_type=std_logic lab=IBP8}
C {lab_pin.sym} 470 240 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -220 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -220 0 0 {name=l175 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 -280 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -160 0 1 {name=l177 sig_type=std_logic lab=IBND}
C {lab_pin.sym} 760 180 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 180 0 0 {name=l179 sig_type=std_logic lab=ng}
C {lab_pin.sym} 720 120 0 1 {name=l180 sig_type=std_logic lab=IBPD}
C {lab_pin.sym} 720 240 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1010 -220 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 910 -220 0 0 {name=l183 sig_type=std_logic lab=pg}
C {lab_pin.sym} 970 -280 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -160 0 1 {name=l185 sig_type=std_logic lab=IBNQ}
C {lab_pin.sym} 1010 180 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 180 0 0 {name=l187 sig_type=std_logic lab=ng}
C {lab_pin.sym} 970 120 0 1 {name=l188 sig_type=std_logic lab=IBPQ}
C {lab_pin.sym} 970 240 0 1 {name=l189 sig_type=std_logic lab=VSS}
