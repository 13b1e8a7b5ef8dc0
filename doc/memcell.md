# si_memcell

si_memcell is the fully differential regulated-folded-cascode memory cell of "A CMOS 0.8-μm Transistor-Only 1.63-MHz Switched-Current Bandpass ΣΔ Modulator for AM Signal A/D Conversion" (Section III-A, Fig. 3), moved to the 1.8 V devices of SKY130. Each half holds a memory transistor, a folded cascode with a regulating stage, a cascoded sink on the input node and a cascoded source on the folded node. A current-mode CMFB, the cascode bias generators and the reset switch are shared by both halves. C_H is a cap_mim_m3_1 with its top plate on each memory gate. The sizes are kept in xschem/si_memcell.params, which the schematic and the layout generator both read.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground, substrate |
| INP, INN | in/out | current input while sampling, current output while holding (the memory drains) |
| PHI | in | memory switches closed while high (sampling phase) |
| PHIB | in | complement of PHI, drives the half-size dummies |
| IBN | in | 5 uA into an nMOS diode (two 2.5 uA units) |
| IBP | out | 5 uA out of a pMOS diode (two 2.5 uA units) |
| RST | in | shorts the two memory gates while high, which stores a zero differential current |

## Why the cell is turned over

The paper's cell uses an nMOS memory transistor and a pMOS folded cascode whose source sits on the input node. In SKY130 the pfet_01v8 threshold is about 1.0 V (1.03 V at tt for a 8/1 device at 20 uA, against 0.59 V for a 4/1 nfet_01v8, from an ngspice operating point of the kit models). The gate of a pMOS cascode would then have to sit below VSS, so that cell cannot work at 1.62 V.

si_memcell therefore uses a pMOS memory transistor (XMEMP, XMEMN) and an nMOS folded cascode (XCASP, XCASN). The input node X carries the memory drain, the source of the fold cascode and the cascoded sink. The folded node Y carries the drain of the fold cascode and the cascoded source J_f, and it drives the memory gate through the memory switch. The regulating stage is a pMOS common-source stage (XREGP, XREGN) with its gate on X and an nMOS load, and it drives the gate of the fold cascode. The node voltages follow from three gate-source drops:

    Y = VDD - V_SG(memory, J)
    X = VDD - V_SG(regulator, I_reg)
    R = X + V_GS(fold, J_f)

The fold cascode needs Y - X of about 0.2 V, and the cascoded sink needs X of about 0.45 V. The regulator is therefore sized to run about 0.3 V above the memory transistor's V_SG at every corner. Both are pMOS, so the difference tracks over the corners.

The memory switches stay nMOS. With the memory gate at 0.73 V to 0.82 V at ss, a pMOS switch would have no overdrive.

## Currents

Every bias current is a multiple of a 2.5 uA unit, mirrored from IBN (nMOS) or IBP (pMOS).

| Branch | Device | Units | Current |
|---|---|---|---|
| memory transistor, each half | XMEMP, XMEMN | | J = 20 uA |
| folded-node source, each half | XSRCP, XSRCN | 5 pMOS | J_f = 12.5 uA |
| input-node sink, each half | XSNKP, XSNKN + XTRMP, XTRMN | 9 + 4 nMOS | 22.5 + 10 = 32.5 uA |
| regulating stage, each half | XRLP, XRLN | 2 nMOS | I_reg = 5 uA |
| CMFB reference | XCMR | 3 nMOS | 7.5 uA |
| CMFB sense | XSENP, XSENN | 1/8 of the memory transistor | 2.5 uA each |
| CMFB mirror | XCMD to XCMM to XCMN | 1 : 2 pMOS, 2 nMOS | 2.5 uA, 5 uA |
| cascode bias | XCNS into XCND, XCPS into XCPD | 1 unit each | 2.5 uA each |
| bias inputs | XBN, XBP | 2 units each | 5 uA each |

In the sampling phase the loop stores I_M = I_sink - J_f - i_in in the memory transistor, so J = 32.5 - 12.5 = 20 uA at zero input.

The CMFB compares the sum of the two sense currents, (I_MP + I_MN)/8, with the 7.5 uA reference. The 2.5 uA difference flows in the pMOS diode XCMD, is doubled by XCMM into the nMOS diode XCMN, and is doubled again by the trim devices XTRMP and XTRMN, which set 10 uA of each sink. When the common-mode memory current rises, the sense current rises, the trim current falls and the sinks draw less. The loop gain is (2/8) x 2 x 2 = 1, so the loop halves any error of the sink and source mirrors in the stored common-mode current.

### Hand check of the supply current

At zero input the VDD pin carries both memory currents (2 x 20 uA), both folded-node sources (2 x 12.5 uA), both regulating stages (2 x 5 uA), the CMFB reference (7.5 uA), the CMFB mirror (5 uA), the two cascode bias branches (2 x 2.5 uA) and IBP (5 uA). That totals 97.5 uA. The operating point at tt gives 95.0 uA (table below). The difference of 2.6 % comes from the mirrors' V_DS differences, and `tests/optable/handcheck.tcl` holds it within 5 %.

The first plan allotted 85 uA a cell. The cell draws 100 uA with its IBN input, so eight cells take 0.80 mA instead of 0.68 mA.

## Sizes

The sizes are the rows of xschem/si_memcell.params. w is the width of one finger.

| Role | Devices | w (um) | l (um) | nf | m | Reason |
|---|---|---|---|---|---|---|
| memory | XMEMP, XMEMN | 5 | 0.5 | 8 | 1 | moderate inversion, so V_SG stays near 0.84 V at ss and 1.11 V at ff |
| sense | XSENP, XSENN | 5 | 0.5 | 1 | 1 | one finger of the memory transistor |
| switch | XSWP, XSWN | 2 | 0.15 | 1 | 1 | slews the memory gate at ss (see C_H below) |
| dummy | XDUMP, XDUMN | 1 | 0.15 | 1 | 1 | half the switch |
| reset | XRST | 0.84 | 0.15 | 1 | 1 | |
| fold | XCASP, XCASN | 8 | 0.5 | 4 | 1 | low V_DSAT, so Y - X leaves 100 mV at +J/2 |
| regulator | XREGP, XREGN | 2.75 | 1 | 1 | 1 | sets X about 0.3 V below Y |
| sink, trim, regload, cmref, cmload, biasn, caspgen | | 3 | 1 | 1 | 9, 4, 2, 3, 2, 2, 1 | nMOS unit, V_DSAT near 90 mV at ff |
| source, biasp, casngen, cmdiode, cmmirror | | 4 | 1 | 1 | 5, 2, 1, 1, 2 | pMOS unit |
| sinkcas | XSKCP, XSKCN | 8 | 0.5 | 4 | 1 | |
| sourcecas | XSRCCP, XSRCCN | 8 | 0.5 | 2 | 1 | |
| casndiode | XCND | 0.42 | 2.5 | 1 | 1 | puts the sink's midpoint at 0.18 V (ff) to 0.30 V (ss) |
| caspdiode | XCPD | 0.6 | 2 | 1 | 1 | |
| hold | XCHP, XCHN | 25 | 25 | | 1 | C_H, about 1.25 pF |

## C_H and the settling window

At fs = 8 MHz half a period is 62.5 ns. Less the non-overlap gap at ss and the latch, flip-flop and DAC delays, about 50 ns is left for sampling. While it samples, the cell is a diode-connected memory transistor loaded by C_H, so it settles with tau = C_H / g_m. The slowest half is the one that settles to J/2 = 10 uA. At ss its g_m is about 0.17 mS, because a 1.8 pF capacitor gave tau = 10.6 ns in a step simulation. For eps_s at half its limit (0.125 %) within 50 ns, tau must stay below 50 / ln(800) = 7.5 ns, so C_H must stay below 1.27 pF. A 25 x 25 um MIM (about 1.25 pF) is the largest square that meets it.

The step simulation applies a half-scale step (J/2 on each side, opposite signs) while the cell samples and reads the memory gate 50 ns later. The error of the gate voltage, relative to its own step, is:

| Corner | Half at 30 uA | Half at 10 uA |
|---|---|---|
| tt | 0.017 % | 0.055 % |
| ss | 0.043 % | 0.124 % |
| ff | 0.004 % | 0.014 % |

This is a sizing estimate. eps_s itself is defined on the stored current at the end of the sampling phase and is measured by the memory-cell testbenches of use case 2.

With a 0.84 um memory switch the same step slewed at ss. The folded node rose to 1.5 V while the gate, seen through the nearly-off switch, crept up at about 1.3 mV/ns. A 2 um switch removed the slewing, and a 4 um switch gave no further gain.

## Operating points

`make optable` runs an operating point of the netlisted schematic at each corner of the specification, with the cell sampling (PHI high) and the input currents 0, +J/2 and -J/2 on INP and the opposite on INN. It checks that every device except the switches keeps at least 100 mV of V_DS above V_DSAT, and writes the tables below. The resistor and capacitor corners do not move this cell's operating point, because the cell holds no resistor and C_H carries no DC current. `make optable-check`, which `make test` runs, fails when the tables here differ from a fresh run.

<!-- op-table begin: generated by make optable (xschem/tb/memcell_op.tcl), do not edit -->
Node voltages (V):

| Node | tt 0 | tt +J/2 | tt -J/2 | ss 0 | ss +J/2 | ss -J/2 | ff 0 | ff +J/2 | ff -J/2 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| memory drain and regulated input (INP) | 0.579 | 0.579 | 0.579 | 0.510 | 0.510 | 0.510 | 0.690 | 0.690 | 0.690 |
| memory gate (gatep) | 0.788 | 0.759 | 0.836 | 0.767 | 0.732 | 0.823 | 0.865 | 0.841 | 0.904 |
| folded node (foldp) | 0.788 | 0.759 | 0.836 | 0.767 | 0.732 | 0.823 | 0.865 | 0.841 | 0.904 |
| regulating-stage output, fold cascode gate (regp) | 1.294 | 1.295 | 1.293 | 1.168 | 1.168 | 1.167 | 1.455 | 1.455 | 1.454 |
| sink cascode source (sinkp) | 0.233 | 0.233 | 0.233 | 0.306 | 0.306 | 0.306 | 0.179 | 0.179 | 0.179 |
| source cascode source (srcp) | 1.507 | 1.507 | 1.507 | 1.259 | 1.259 | 1.260 | 1.738 | 1.738 | 1.738 |
| sink cascode gate (vcasn) | 0.928 | 0.928 | 0.928 | 0.983 | 0.983 | 0.983 | 0.887 | 0.887 | 0.887 |
| source cascode gate (vcasp) | 0.385 | 0.385 | 0.385 | 0.266 | 0.266 | 0.266 | 0.534 | 0.534 | 0.534 |
| common-mode sense (cmsense) | 0.683 | 0.683 | 0.683 | 0.636 | 0.636 | 0.636 | 0.778 | 0.778 | 0.778 |
| CMFB output (cmfb) | 0.650 | 0.650 | 0.650 | 0.619 | 0.619 | 0.619 | 0.673 | 0.673 | 0.673 |

Supply current at zero signal (uA):

| Corner | VDD, temperature | I(VDD) | into IBN | total |
|---|---|---:|---:|---:|
| tt | 1.8 V, 27 C | 95.0 | 5.0 | 100.0 |
| ss | 1.62 V, 125 C | 95.5 | 5.0 | 100.5 |
| ff | 1.98 V, -40 C | 94.7 | 5.0 | 99.7 |

Least V_DS - V_DSAT over the three inputs (mV); switches work in triode and are not judged:

| Device | tt | ss | ff | judged |
|---|---:|---:|---:|---|
| xbp | 975 | 819 | 1079 | yes |
| xbn | 557 | 501 | 597 | yes |
| xcns | 735 | 475 | 977 | yes |
| xcnd | 604 | 554 | 634 | yes |
| xcpd | 991 | 849 | 1086 | yes |
| xcps | 295 | 150 | 463 | yes |
| xsenp | 1004 | 851 | 1106 | yes |
| xsenn | 1004 | 851 | 1106 | yes |
| xcmd | 977 | 820 | 1081 | yes |
| xcmr | 594 | 520 | 707 | yes |
| xcmm | 1010 | 837 | 1185 | yes |
| xcmn | 558 | 501 | 600 | yes |
| xrst | -46 | -61 | -35 | switch |
| xsrcp | 156 | 198 | 125 | yes |
| xsrccp | 557 | 300 | 737 | yes |
| xcasp | 121 | 143 | 105 | yes |
| xregp | 279 | 191 | 324 | yes |
| xrlp | 1204 | 1050 | 1383 | yes |
| xswp | -155 | -121 | -155 | switch |
| xdump | -45 | -61 | -34 | switch |
| xmemp | 1111 | 979 | 1197 | yes |
| xskcp | 272 | 105 | 455 | yes |
| xsnkp | 144 | 190 | 108 | yes |
| xtrmp | 142 | 189 | 106 | yes |
| xsrcn | 156 | 198 | 125 | yes |
| xsrccn | 557 | 300 | 737 | yes |
| xcasn | 121 | 143 | 105 | yes |
| xregn | 279 | 191 | 324 | yes |
| xrln | 1204 | 1050 | 1383 | yes |
| xswn | -155 | -121 | -155 | switch |
| xdumn | -45 | -61 | -34 | switch |
| xmemn | 1111 | 979 | 1197 | yes |
| xskcn | 272 | 105 | 455 | yes |
| xsnkn | 144 | 190 | 108 | yes |
| xtrmn | 142 | 189 | 106 | yes |

Every judged device keeps at least 100 mV of V_DS above V_DSAT.
<!-- op-table end -->

## Layout

layout/si_memcell.tcl draws the cell from the same parameter file. See the layout notes below for the floorplan.
