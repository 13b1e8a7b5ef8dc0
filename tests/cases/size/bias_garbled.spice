* si_bias with a device of no kit model, a case of ossizer size memcell
* outputs: IBN1..IBN8, IBND, IBNQ source 5 uA into a cell's nMOS diode (pMOS copies of the core's pMOS line pg)
*          IBP1..IBP8, IBPD, IBPQ sink 5 uA from a cell's pMOS diode (nMOS copies of the core's nMOS line ng)
.subckt si_bias VDD VSS EN BIASOK IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBN7 IBN8 IBND IBNQ IBP1 IBP2 IBP3 IBP4 IBP5 IBP6 IBP7 IBP8 IBPD IBPQ
* EN inverter (logicp/logicn)
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
* beta multiplier core
XMN1 ng ng VSS VSS nokit_nfet W=4 L=1 nf=1 m=2
XMN2 pg ng sr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=8
XR sr VSS VSS sky130_fd_pr__res_high_po_0p35 L=10.1 mult=1 m=1
XMP1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XMP2 ng pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
* power-down (downp/downn)
XDNP pg EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
XDNN ng enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=1
* start-up: weak pull-up on x, sense copy of the core, injector into pg
XSTS pux enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XSTU x VSS pux VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 m=1
XSTN x ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=3
XSTC x enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XSTI pg x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 m=1
* bias-good: second sense at three times the start-up threshold, then three inverters
XOKS puy enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XOKU y VSS puy VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 m=1
XOKN y ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=1
XOKC y EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XI1P ok1 y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 m=1
XI1N ok1 y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 m=1
XI2P ok2 ok1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
XI2N ok2 ok1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
XI3P BIASOK ok2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
XI3N BIASOK ok2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
* outputs (outn: pMOS on pg; outp: nMOS on ng), one each port
XON1 IBN1 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XON2 IBN2 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XON3 IBN3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XON4 IBN4 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XON5 IBN5 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XON6 IBN6 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XON7 IBN7 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XON8 IBN8 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XOND IBND pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XONQ IBNQ pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XOP1 IBP1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOP2 IBP2 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOP3 IBP3 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOP4 IBP4 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOP5 IBP5 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOP6 IBP6 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOP7 IBP7 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOP8 IBP8 ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOPD IBPD ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
XOPQ IBPQ ng VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=2
.ends si_bias
