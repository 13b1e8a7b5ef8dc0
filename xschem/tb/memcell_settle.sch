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
C {isource.sym} -700 -460 0 0 {name=IBN value="\{ibias\}"}
C {lab_pin.sym} -700 -490 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -430 0 0 {name=l21 sig_type=std_logic lab=ibn}
C {isource.sym} -700 -320 0 0 {name=IBP value="\{ibias\}"}
C {lab_pin.sym} -700 -350 0 0 {name=l22 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -700 -290 0 0 {name=l23 sig_type=std_logic lab=0}
C {vsource.sym} -700 -180 0 0 {name=VRST value="0"}
C {lab_pin.sym} -700 -210 0 0 {name=l24 sig_type=std_logic lab=rst}
C {lab_pin.sym} -700 -150 0 0 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} -700 -40 0 0 {name=VPHI value="pwl(0 \{vdd\} 50n \{vdd\} \{50n+edge\} 0
+ \{s1\} 0 \{s1+edge\} \{vdd\} \{s1+tw\} \{vdd\} \{s1+tw+edge\} 0
+ \{s2\} 0 \{s2+edge\} \{vdd\} \{s2+tl\} \{vdd\} \{s2+tl+edge\} 0
+ \{s3\} 0 \{s3+edge\} \{vdd\} \{s3+tl\} \{vdd\} \{s3+tl+edge\} 0
+ \{s4\} 0 \{s4+edge\} \{vdd\} \{s4+tw\} \{vdd\} \{s4+tw+edge\} 0
+ \{s5\} 0 \{s5+edge\} \{vdd\} \{s5+tl\} \{vdd\} \{s5+tl+edge\} 0
+ \{s6\} 0 \{s6+edge\} \{vdd\} \{s6+tl\} \{vdd\} \{s6+tl+edge\} 0)"}
C {lab_pin.sym} -700 -70 0 0 {name=l26 sig_type=std_logic lab=phi}
C {lab_pin.sym} -700 -10 0 0 {name=l27 sig_type=std_logic lab=0}
C {vcvs.sym} -700 100 0 0 {name=EPHIB value="1"}
C {lab_pin.sym} -700 70 0 0 {name=l28 sig_type=std_logic lab=phib}
C {lab_pin.sym} -700 130 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} -740 80 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 120 0 0 {name=l31 sig_type=std_logic lab=phi}
C {vsource.sym} -700 240 0 0 {name=VSTEER value="pwl(0 \{vdd\} \{50n+d\} \{vdd\} \{50n+d+edge\} 0
+ \{s1\} 0 \{s1+edge\} \{vdd\} \{s1+tw+d\} \{vdd\} \{s1+tw+d+edge\} 0
+ \{s2\} 0 \{s2+edge\} \{vdd\} \{s2+tl+d\} \{vdd\} \{s2+tl+d+edge\} 0
+ \{s3\} 0 \{s3+edge\} \{vdd\} \{s3+tl+d\} \{vdd\} \{s3+tl+d+edge\} 0
+ \{s4\} 0 \{s4+edge\} \{vdd\} \{s4+tw+d\} \{vdd\} \{s4+tw+d+edge\} 0
+ \{s5\} 0 \{s5+edge\} \{vdd\} \{s5+tl+d\} \{vdd\} \{s5+tl+d+edge\} 0
+ \{s6\} 0 \{s6+edge\} \{vdd\} \{s6+tl+d\} \{vdd\} \{s6+tl+d+edge\} 0)"}
C {lab_pin.sym} -700 210 0 0 {name=l32 sig_type=std_logic lab=steer}
C {lab_pin.sym} -700 270 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} -700 380 0 0 {name=VSIG value="pwl(0 0 \{s1\} 0 \{s1+edge\} 1 \{s1+tw+d\} 1 \{s1+tw+d+edge\} 0 \{s2\} 0 \{s2+edge\} 1 \{s2+tl+d\} 1 \{s2+tl+d+edge\} 0
+ \{s4\} 0 \{s4+edge\} -1 \{s4+tw+d\} -1 \{s4+tw+d+edge\} 0 \{s5\} 0 \{s5+edge\} -1 \{s5+tl+d\} -1 \{s5+tl+d+edge\} 0)"}
C {lab_pin.sym} -700 350 0 0 {name=l34 sig_type=std_logic lab=sig}
C {lab_pin.sym} -700 410 0 0 {name=l35 sig_type=std_logic lab=0}
C {vccs.sym} -700 520 0 0 {name=GINP value="\{x\}"}
C {lab_pin.sym} -700 490 0 0 {name=l36 sig_type=std_logic lab=0}
C {lab_pin.sym} -700 550 0 0 {name=l37 sig_type=std_logic lab=srcp}
C {lab_pin.sym} -740 500 0 0 {name=l38 sig_type=std_logic lab=sig}
C {lab_pin.sym} -740 540 0 0 {name=l39 sig_type=std_logic lab=0}
C {vccs.sym} -700 660 0 0 {name=GINN value="\{x\}"}
C {lab_pin.sym} -700 630 0 0 {name=l40 sig_type=std_logic lab=srcn}
C {lab_pin.sym} -700 690 0 0 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} -740 640 0 0 {name=l42 sig_type=std_logic lab=sig}
C {lab_pin.sym} -740 680 0 0 {name=l43 sig_type=std_logic lab=0}
C {code_shown.sym} 800 -600 0 0 {name=bench only_toplevel=false value="* timing: windows start at s1 to s6, each followed by a hold of th
.param j=20u ibias=5u edge=0.6n gap=2.5n overlap=1n
.param tw=\{0.5/fs-gap\} tl=150n th=150n d=\{gap+overlap\} x=\{lvl*j\}
.param s1=\{50n+th\} s2=\{s1+tw+th\} s3=\{s2+tl+th\} s4=\{s3+tl+th\} s5=\{s4+tw+th\} s6=\{s5+tl+th\} tend=\{s6+tl+th\}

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

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
.tran 0.1n \{tend\}

* held differential current, into the cell from the clamp
.meas tran zero_plus avg par('i(vmp)-i(vmn)') from=\{s1-40n\} to=\{s1-5n\}
.meas tran plus_short avg par('i(vmp)-i(vmn)') from=\{s2-40n\} to=\{s2-5n\}
.meas tran plus_long avg par('i(vmp)-i(vmn)') from=\{s3-40n\} to=\{s3-5n\}
.meas tran zero_minus avg par('i(vmp)-i(vmn)') from=\{s4-40n\} to=\{s4-5n\}
.meas tran minus_short avg par('i(vmp)-i(vmn)') from=\{s5-40n\} to=\{s5-5n\}
.meas tran minus_long avg par('i(vmp)-i(vmn)') from=\{s6-40n\} to=\{s6-5n\}"}
