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
C {vsource.sym} -700 -600 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -700 -630 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -570 0 0 {name=l11 sig_type=std_logic lab=0}
C {isource.sym} -700 -460 0 0 {name=IBN value="\{ibias\}"}
C {lab_pin.sym} -700 -490 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -430 0 0 {name=l13 sig_type=std_logic lab=ibn}
C {isource.sym} -700 -320 0 0 {name=IBP value="\{ibias\}"}
C {lab_pin.sym} -700 -350 0 0 {name=l14 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -700 -290 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -700 -180 0 0 {name=VRST value="0"}
C {lab_pin.sym} -700 -210 0 0 {name=l16 sig_type=std_logic lab=rst}
C {lab_pin.sym} -700 -150 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -700 -40 0 0 {name=VPHI value="\{vdd\}"}
C {lab_pin.sym} -700 -70 0 0 {name=l18 sig_type=std_logic lab=phi}
C {lab_pin.sym} -700 -10 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} -700 100 0 0 {name=VPHIB value="0"}
C {lab_pin.sym} -700 70 0 0 {name=l20 sig_type=std_logic lab=phib}
C {lab_pin.sym} -700 130 0 0 {name=l21 sig_type=std_logic lab=0}
C {isource.sym} -700 240 0 0 {name=IIN value="dc 0 ac 1"}
C {lab_pin.sym} -700 210 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} -700 270 0 0 {name=l23 sig_type=std_logic lab=inn}
C {code_shown.sym} 800 -600 0 0 {name=bench only_toplevel=false value=".param ibias=5u
.csparam fband=\{fs/4\}

* IIN draws i out of INP and drives it into INN, as the input and DAC currents do,
* so inoise is referred to that one current.
.noise v(xa.gatep,xa.gaten) IIN dec 20 1k 100G 1

* 1/f noise, mostly of the sink and trim devices, is still over a quarter of the noise
* at fs/4, so every generator's share is printed and noise_post.tcl takes the 1/f shares out.
.control
set sqrnoise
run
setplot noise2
print all
let o_total = onoise_total
print o_total

* spot noise at the band centre; a one-point run writes no integrated plot, so it is noise3
noise v(xa.gatep,xa.gaten) IIN lin 1 $&fband $&fband 1
setplot noise3
print all
let s_band = inoise_spectrum
let o_band = onoise_spectrum
print s_band o_band
.endc"}
