# si_memcell

si_memcell is the fully differential regulated-folded-cascode memory cell of "A CMOS 0.8-μm Transistor-Only 1.63-MHz Switched-Current Bandpass ΣΔ Modulator for AM Signal A/D Conversion" (Section III-A, Fig. 3), moved to the 1.8 V devices of SKY130. Each half holds a memory transistor, a folded cascode whose gate is driven by a regulating stage, a cascoded sink on the memory drain and a cascoded source on the folded node. The folded node is the cell's input while it samples and its output while it holds. A current-mode CMFB, the cascode bias generators and the reset switch are shared by both halves. C_H is a cap_mim_m3_1 with its top plate on each memory gate. The sizes are kept in xschem/si_memcell.params, which the schematic and the layout generator both read.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground, substrate |
| INP, INN | in/out | the folded nodes: current input while sampling, current output while holding |
| PHI | in | memory switches closed while high (sampling phase) |
| PHIB | in | complement of PHI, drives the half-size dummies |
| IBN | in | 5 uA into an nMOS diode (two 2.5 uA units) |
| IBP | out | 5 uA out of a pMOS diode (two 2.5 uA units) |
| RST | in | shorts the two memory gates while high, which stores a zero differential current |

The steering switches that connect INP and INN to the neighbouring cells belong to the resonator. Their phases must overlap (phi1d, phi2d), because a cell output that is left open while holding runs to the rail and dumps its charge into the next cell when it is connected.

## Circuit

The paper's cell uses an nMOS memory transistor and a pMOS folded cascode. In SKY130 the pfet_01v8 threshold is about 1.0 V (1.03 V at tt for an 8/1 device at 20 uA, against 0.59 V for a 4/1 nfet_01v8, from an ngspice operating point of the kit models). The gate of a pMOS cascode would then have to sit below VSS, so that cell cannot work at 1.62 V.

si_memcell is therefore turned over. The memory transistor (XMEMP, XMEMN) is pMOS and the folded cascode (XCASP, XCASN) is nMOS. The memory drain (drainp) carries the source of the fold cascode and the cascoded sink, and a pMOS common-source regulating stage (XREGP, XREGN) with an nMOS load holds it at a fixed voltage in both phases. The folded node (INP) carries the drain of the fold cascode and the cascoded source J_f, and it drives the memory gate through the memory switch.

While the cell samples, the folded node is tied to the memory gate, and an input current settles the memory current to I_M = I_sink - J_f - i_in. The fold cascode then carries J_f + i_in, so J_f must stay well above J/2 (see Sizes). The input conductance is the memory transistor's g_m. While the cell holds, the fold cascode carries I_sink - I_M, so the folded node delivers -i_in, and its output conductance is that of a regulated cascode in parallel with the cascoded source. The output of one cell and the input of the next both sit near the memory gate voltage, so the fold cascode keeps its V_DS in both phases.

The node voltages follow from three gate-source drops:

    INP = gate = VDD - V_SG(memory, J)        while sampling
    drainp = VDD - V_SG(regulator, I_reg)
    regp = drainp + V_GS(fold, J_f)

The fold cascode needs INP - drainp of about 0.2 V, and the cascoded sink needs drainp of about 0.45 V. The regulator therefore runs about 0.2 V above the memory transistor's V_SG at every corner. Both are pMOS, so the difference tracks over the corners.

The memory switches are nMOS. With the memory gate at 0.73 V to 0.82 V at ss, a pMOS switch would have no overdrive.

## Currents

Every bias current is a multiple of a 2.5 uA unit, mirrored from IBN (nMOS) or IBP (pMOS).

| Branch | Device | Units | Current |
|---|---|---|---|
| memory transistor, each half | XMEMP, XMEMN | | J = 20 uA |
| folded-node source, each half | XSRCP, XSRCN | 7 pMOS | J_f = 17.5 uA |
| memory-drain sink, each half | XSNKP, XSNKN + XTRMP, XTRMN | 11 + 4 nMOS | 27.5 + 10 = 37.5 uA |
| regulating stage, each half | XRLP, XRLN | 2 nMOS | I_reg = 5 uA |
| CMFB reference | XCMR | 3 nMOS of 4.3/1 | 8.1 uA |
| CMFB sense | XSENP, XSENN | 1/8 of the memory transistor | 2.5 uA each |
| CMFB mirror | XCMD to XCMM to XCMN | 1 : 2 pMOS, 2 nMOS | 3.1 uA, 6.1 uA |
| cascode bias | XCNS into XCND, XCPS into XCPD | 1 unit each | 2.5 uA each |
| bias inputs | XBN, XBP | 2 units each | 5 uA each |

The CMFB compares the sum of the two sense currents, (I_MP + I_MN)/8, with the reference. The difference flows in the pMOS diode XCMD, is doubled by XCMM into the nMOS diode XCMN, and is doubled again by the trim devices XTRMP and XTRMN, which set part of each sink. When the common-mode memory current rises, the sense current rises, the trim current falls and the sinks draw less. The loop gain is (2/8) x 2 x 2 = 1, so the loop halves any error of the sink and source mirrors in the stored common-mode current. With the unit reference of 7.5 uA the loop stored 18.8 uA at tt, because the sense devices' V_DS differs from the memory transistor's. XCMR is therefore 4.3/1 against the 4/1 units, and the cell stores 19.8 uA (tt), 20.7 uA (ss) and 20.2 uA (ff). The CMFB only sets the cell's DC common mode. A cell returns in its hold phase exactly the common-mode current it absorbed while sampling, so the common-mode loop of a resonator must be damped there (design review, P3).

### Hand check of the supply current

At zero input the VDD pin carries both memory currents (2 x 20 uA), both folded-node sources (2 x 17.5 uA), both regulating stages (2 x 5 uA), the CMFB reference (8.1 uA), the CMFB mirror (2 x (8.1 - 5) = 6.1 uA), the two cascode bias branches (2 x 2.5 uA) and IBP (5 uA). That totals 109.2 uA. The operating point at tt gives 108.8 uA (table below). `tests/optable/handcheck.tcl` computes the same sum from the parameter file and holds the simulation within 5 % of it.

The first plan allotted 85 uA a cell. The cell draws 113 uA to 115 uA with its IBN input, so eight cells take 0.92 mA instead of 0.68 mA. The worst-corner total of the modulator is priced when the other blocks exist.

## Sizes

The sizes are the rows of xschem/si_memcell.params. w is the width of one finger.

| Role | Devices | w (um) | l (um) | nf | m | Reason |
|---|---|---|---|---|---|---|
| memory | XMEMP, XMEMN | 6 | 0.5 | 8 | 1 | moderate inversion, so V_SG stays near 0.85 V at ss and 1.11 V at ff |
| sense | XSENP, XSENN | 6 | 0.5 | 1 | 1 | one finger of the memory transistor |
| switch | XSWP, XSWN | 2 | 0.15 | 1 | 1 | slews the memory gate at ss (see C_H below) |
| dummy | XDUMP, XDUMN | 1.1 | 0.15 | 1 | 1 | 55 % of the switch, which cancels the injection over the edge rates and corners (see below) |
| reset | XRST | 0.84 | 0.15 | 1 | 1 | |
| fold | XCASP, XCASN | 8 | 0.5 | 4 | 1 | low V_DSAT, so INP - drainp leaves 100 mV while holding at ff |
| regulator | XREGP, XREGN | 2.65 | 1 | 1 | 1 | sets drainp about 0.2 V below the memory gate |
| sink, trim, regload, cmload, biasn, caspgen | | 4 | 1 | 1 | 11, 4, 2, 2, 2, 1 | nMOS unit, low density for a small V_DSAT at ff |
| cmref | XCMR | 4.3 | 1 | 1 | 3 | sets J = 20 uA within 3.6 % |
| source, biasp, casngen, cmdiode, cmmirror | | 4 | 1 | 1 | 7, 2, 1, 1, 2 | pMOS unit |
| sinkcas | XSKCP, XSKCN | 8 | 0.5 | 4 | 1 | |
| sourcecas | XSRCCP, XSRCCN | 8 | 0.5 | 2 | 1 | |
| casndiode | XCND | 0.42 | 2.5 | 1 | 1 | puts the sink's midpoint at 0.17 V (ff) to 0.30 V (ss) |
| caspdiode | XCPD | 0.6 | 2 | 1 | 1 | |
| hold | XCHP, XCHN | 23 | 23 | | 1 | C_H, about 1.06 pF nominal and 1.21 pF at the high capacitor corner |

The search for these sizes ran the operating points of the table below on variants of the parameter file, at first sampling only and then with the hold phase and the transfer into a second cell. The first sizing that held 100 mV while sampling lost it in the fold cascode while holding at ff (94 mV). Six fingers on the fold restored the margin but loaded the folded and drain nodes, so that the second cell rang and was still 2.2 % off 50 ns after the transfer began at ss. The fold therefore keeps four fingers, and a wider memory transistor lowers its V_SG and lifts the folded node by the few millivolts that the fold needed. The second design review then showed that the fold cascode, which carries J_f + i_in while sampling, ran at only 2.5 uA at -J/2 with J_f = 12.5 uA. The regulated loop lost its margin there: two of 30 mismatch seeds oscillated, 30 fF of wiring on the memory drains made ff oscillate, and eps_s at ss rang to 0.55 %. J_f is therefore 7 units (17.5 uA) and the sink 11 units, at a cost of 10 uA a cell. The nMOS units went from 3/1 to 4/1 to keep the trims' margin at ff. The least margin is now 103 mV, in the sink cascodes at ss.

## C_H and the settling window

At fs = 8 MHz half a period is 62.5 ns. Less the non-overlap gap at ss and the latch, flip-flop and DAC delays, about 50 ns is left for sampling. While it samples, the cell is a diode-connected memory transistor loaded by C_H, so it settles with tau = C_H / g_m. The slowest half is the one that settles to J/2 = 10 uA. At ss its g_m is about 0.17 mS, because a 1.8 pF capacitor gave tau = 10.6 ns in a step simulation during the design (a scratch deck, not kept). For eps_s at half its limit (0.125 %) within 50 ns, tau must stay below 50 / ln(800) = 7.5 ns, so C_H must stay below 1.27 pF.

At the ss corner of the specification the capacitors are high, and a 25 x 25 um MIM reaches 1.42 pF there. It then gave 0.184 % at 8 MHz in the first design review's clocked run (finding V5), which meets the limit but not the half-limit target, and leaves no room for the extracted wiring on the gate. A 23 x 23 um MIM gives about 1.21 pF at the high capacitor corner, which is the largest square that keeps tau within 7.5 ns there. The kept case eps_s_ss of doc/review/v2 gives -0.009 % at that corner with the present sizes.

In the same scratch step simulation a 0.84 um memory switch slewed at ss. The folded node rose to 1.5 V while the gate, seen through the nearly-off switch, crept up at about 1.3 mV/ns. A 2 um switch removed the slewing, and a 4 um switch gave no further gain. A 1.2 um switch, which the second review proposed for charge injection, left the transfer at ss 9.3 % off in a trial of `make optable` (1.6 um left 0.26 %), so the switch stays at 2 um.

eps_s itself is defined on the stored current at the end of the sampling window and is measured by the error benches below, at the corners of the specification.

## Cell-to-cell transfer

The resonator passes every sample from one cell to the next, so the operating-point run also checks the transfer. The cell under test samples plus or minus J/2 from current sources, its memory switch opens at 100 ns, and 0.3 ns later nMOS steering switches of 8/0.15 connect its outputs to a sampling copy of itself, while the input currents fall to zero. The copy's stored differential current is read from its memory transistors 50 ns after the steering switches close, and is compared with the current stored in the cell under test (the transfer table below).

The error holds the copy's settling, the charge injection of the cell under test and the conductance error together, so it is not yet eps_s, eps_g or eps_q. The testbenches of use case 2 separate them. The netlist of the schematic carries the kit's diffusion areas and perimeters, and this is what is simulated. The resonator's steering switches must be sized at ss for these levels, and their phases must overlap. `doc/review/steering_cases.sh` shows both at ss. With 2/0.15 steering switches the copy stores 9.7 % too little, because the folded nodes sit at 0.73 V to 0.82 V, where an nMOS switch has little overdrive at 1.62 V. With the 8/0.15 switches closing 5 ns after the memory switch opens, the output of the cell under test runs to the rail in the gap, and the copy is still 6.4 % off 50 ns later. Both cases stand as rules for si_resonator and si_clkgen.

## Charge injection and stability checks

The second design review's decks are kept in doc/review/v2 and run with `doc/review/v2/run.sh current` on the netlist of the schematic, or `reviewed` on the netlist that was reviewed. The charge-injection figure there is the signal-dependent error of the held current relative to the signal, measured against an ideal clamp at the output, which is close to eps_q as the testbenches of use case 2 will define it.

| Case (deck) | Reviewed sizes | Current sizes |
|---|---|---|
| eps_q at ff, 0.3 ns clock edges (eps_q_ff) | 0.318 % | 0.084 % |
| eps_q at ff, 0.6 ns clock edges (eps_q_ff_slow_edges) | 0.389 % | 0.152 % |
| eps_s at ss with R and C high, 50 ns window (eps_s_ss) | -0.549 % | -0.009 % |
| 30 fF on each memory drain at ff, error after 900 ns (drain_cap_ff) | 58 % (oscillates) | 0.0000 % |
| tt mismatch seed 15, drain swing while sampling (oscillation_seed15) | 1.39 V peak to peak | none |
| largest eps_q magnitude over seeds 1 to 30 at tt (`run.sh current mismatch`) | not run | 0.071 % |

The same decks also run on the netlist that signoff extracts from the layout, with its wiring capacitance (`run.sh extracted`), and `make test` judges them against the limits of the specification with `tests/extracted/check.tcl`. The deck common_mode_tt probes devices by their schematic names and is left out there.

| Case (deck) | Extracted |
|---|---|
| eps_q at ff, 0.3 ns clock edges (eps_q_ff) | -0.131 % (+J/2), -0.135 % (-J/2) |
| eps_q at ff, 0.6 ns clock edges (eps_q_ff_slow_edges) | -0.056 %, -0.060 % |
| eps_s at ss with R and C high, 50 ns window (eps_s_ss) | +0.006 % |
| 30 fF more on each memory drain at ff (drain_cap_ff) | settled |
| tt mismatch seeds 15 and 24 (oscillation_seed15, oscillation_seed24) | no swing |

With a half-size dummy the injection grew with slower clock edges at ff, so the half-size dummy cancelled too little there. In scratch runs of the same decks a 0.9 um dummy doubled the error and a 1.2 um dummy reversed its sign. The 1.1 um dummy keeps the figure within 0.16 % at every corner up to 0.6 ns edges. Edges slower than 0.6 ns were not run, so si_clkgen must keep PHI and PHIB at 0.6 ns or faster.

## Error benches

The rows eps_s, eps_g and eps_q and their 30-seed rows are measured by the bench memcell of `signoff/si_bpdsm.toml`. Its command, `xschem/tb/memcell.tcl`, runs two testbench schematics on the netlist that signoff hands it (the extracted one for the rows), each in its own folder with one ngspice thread, and prints each error in percent as a magnitude under the row's figure and with its sign under NAME_signed. The arithmetic is in `xschem/tb/memcell_figures.tcl`. The bench noise runs the third testbench as a plain deck, and `xschem/tb/noise_post.tcl` turns its output into the stretch row's figure dr_th. `make netlist` writes the testbench netlists to `build/xschem/tb/`.

| Testbench | Cells | Prints |
|---|---|---|
| `xschem/tb/memcell_settle.sch` | the cell under test, its two input steering switches | eps_s at every corner, and eps_s_075 and eps_s_100 at ss |
| `xschem/tb/memcell_transfer.sch` | the cell under test, a sampling copy, six steering switches | eps_g, eps_q |
| `xschem/tb/memcell_noise.sch` (bench noise) | the cell held sampling | dr_th and its parts |

Mismatch samples run the transfer testbench only, because no row draws samples of eps_s.

### Clock

Both testbenches use the clock that si_clkgen must deliver at 8 MHz. The memory switch of a cell closes for the sampling window, which is half the period less the non-overlap gap. The gap is taken as 2.5 ns, its value at ss, because the gap is widest there and the window is then shortest. si_clkgen must therefore keep its non-overlap gap within 2.5 ns at ss.

| Quantity | Value |
|---|---|
| half period | 62.5 ns |
| non-overlap gap at ss | 2.5 ns |
| sampling window t_win (PHI high, from the start of its rising ramp to the start of its falling ramp) | 60 ns |
| PHI and PHIB edges, linear ramps from rail to rail | 0.6 ns |
| input steering phase | rises with PHI, falls 3.5 ns after PHI falls |
| output steering phase | rises 2.5 ns after PHI falls |
| steering switches | nMOS 8/0.15, drawn in the testbench |

An input steering phase outlasts its memory phase by 1 ns beyond the gap, so the input switch is still closed when the output switch closes, and no output is ever left open (design review, V4). In memcell_transfer the switch into the copy closes 3.5 ns before the switch into the clamp opens, for the same reason. memcell_settle reads the held current through an ideal bench switch that closes as PHI falls and opens as PHI rises again. The input currents are ideal sources behind the input steering switches, switched to zero while their switch is open, and each cell takes 5 uA into IBN and out of IBP from ideal sources. These are bench elements only. si_bias will feed the cells in a later testbench.

### Definitions

| Figure | Definition | Testbench |
|---|---|---|
| eps_s | Each half's input steps by J/2 (10 uA) in opposite senses, from a settled zero, and is sampled for t_win. The held differential current is then read into an ideal clamp at the folded nodes' voltage at the end of sampling. The reference is the same cell after a further window of 150 ns on the same input, and eps_s = (I(t_win) - I(150 ns)) / (I(150 ns) - I(zero)). The worse of the positive and the negative step is printed. | memcell_settle |
| eps_s_075, eps_s_100 | The same with steps of 0.75 J and J on each half, at ss only | memcell_settle |
| eps_q | The inputs 0, +J/2 and -J/2 are sampled for 120 ns, so the cell settles fully. The held current is read through an 8/0.15 steering switch into an ideal clamp that holds the cell's own folded-node voltage from the end of sampling, so neither settling nor the output conductance enters. eps_q is the slope of the held current over its ideal value, less 1, on each half of the input range, with the offset at zero input removed. The worse half is printed. | memcell_transfer |
| eps_g | 100 ns later in the same hold, the held current passes through a second 8/0.15 switch into a sampling copy of the cell for 120 ns. eps_g is the slope of the current into the copy over the slope into the clamp, less 1, on each half range, and the worse half is printed. | memcell_transfer |
| dr_th | Delta^2/(8 P_Th), with P_Th from equation (9) of the paper over fs/4 plus or minus BW/2, tau = t_win, BW_n and the white part of S_cell from a .noise run of the cell held sampling, and Delta = 2 I_ref with I_ref = 5 uA. S_cell is the noise of the input current referred from the differential memory-gate voltage, and BW_n is the integrated white gate noise over its density. The 1/f part of each device's noise is taken out first, because at 2 MHz it is still about a quarter of the total. dr_th_sampled spreads the sampled white noise S_cell BW_n evenly over 0 to fs/2 instead. | memcell_noise (bench noise, `xschem/tb/noise_post.tcl`) |

eps_g is separated from the other errors as follows. Settling is removed by the 120 ns windows, which are more than 15 time constants at ss. The charge injection of the cell under test is common to both reads, because both are taken in the same hold with the memory switch already open. The drop across the steering switch is common too, because both reads pass the same current through equal switches. The difference between the two reads is therefore the change of the held current when the folded node moves from the cell's own sampling voltage to the copy's input voltage, which is 2 g_o/g_in for matched cells, as in Table I of the paper. On the extracted netlist the same move also shifts the held memory gate through the wiring between the folded node and the gate, and that error is proportional to the output swing in the same way, so it is counted in eps_g.

### Measured errors

<!-- memcell-table begin: generated by make memcell-doc (doc/memcell_tables.tcl), do not edit -->
Errors by corner, signed, in % (magnitudes are judged against the rows):

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---:|---:|---:|---:|---:|---:|
| eps_s, step of J/2 (row eps_s, at most 0.25) | -0.0004 | -0.0006 | -0.0021 | +0.0142 | -0.0001 | -0.0005 |
| eps_s, step of 0.75 J (no row) | | | +1.8131 | -1.0691 | | |
| eps_s, step of J (no row) | | | -8.6356 | -8.9792 | | |
| eps_g (row eps_g, at most 0.35) | -0.0107 | -0.1447 | -0.0096 | -0.1403 | -0.0096 | -0.1582 |
| eps_q (row eps_q, at most 0.35) | -0.0394 | -0.1010 | -0.0513 | -0.0956 | +0.0654 | -0.0389 |

Mismatch at tt over the fixed seeds 1 to 30, signed, in %:

| Figure | Netlist | Worst | Seed of the worst | Mean | Sigma |
|---|---|---:|---:|---:|---:|
| eps_g | schematic | -0.0161 | 1 | -0.0113 | 0.0015 |
| eps_g | extracted | -0.1565 | 5 | -0.1431 | 0.0077 |
| eps_q | schematic | -0.0886 | 1 | -0.0448 | 0.0222 |
| eps_q | extracted | -0.1406 | 27 | -0.1019 | 0.0172 |

Thermal noise while sampling, with Delta = 2 I_ref = 10 uA:

| Corner | Netlist | S_cell (A^2/Hz) | BW_n (MHz) | P_Th (A^2) | dr_th (dB), (9) | dr_th_sampled (dB) |
|---|---|---:|---:|---:|---:|---:|
| tt | schematic | 1.363e-23 | 77.6 | 6.464e-19 | 72.86 | 66.75 |
| tt | extracted | 1.366e-23 | 74.1 | 6.213e-19 | 73.04 | 66.94 |
| ss | schematic | 1.611e-23 | 60.8 | 6.154e-19 | 73.08 | 67.08 |
| ss | extracted | 1.612e-23 | 58.5 | 5.954e-19 | 73.22 | 67.24 |
| ff | schematic | 1.136e-23 | 103.8 | 7.021e-19 | 72.50 | 66.27 |
| ff | extracted | 1.142e-23 | 98.8 | 6.744e-19 | 72.68 | 66.47 |
<!-- memcell-table end -->

The tables come from `make memcell-doc`, which runs `signoff sim` for the benches memcell and noise on the netlist of the schematic (`--schematic`) and on the extracted netlist, at tt, ss and ff and over the fixed seeds 1 to 30 at tt, and writes them with `doc/memcell_tables.tcl`. `signoff run` gives the same extracted figures for the rows. Note that an ngspice transient carries no device noise, so the errors above hold no noise, and the noise figures come from .noise alone.

Every row holds on both netlists at every corner and in every seed, the closest being eps_g at ff on the extracted netlist, 0.158 % against 0.35 %. The cell holds a step of J/2 with a wide margin, but at ss a step of 0.75 J leaves 1 % to 2 % after the 60 ns window, and a step of J cuts the memory transistor of one half off, so about 9 % is lost. The signal scale of the loop must therefore keep the steps of every cell near J/2 at this bias. dr_th misses its stretch limit of 75 dB by about 2 dB at every corner (design review, M4).

### Hand checks

`make test` holds each kind of figure to a hand calculation on the netlist of the schematic, with `tests/benches/memcell_handcheck.tcl` and `tests/benches/noise_handcheck.tcl`. Each band rejects half and twice the figure and the opposite sign.

| Check | Figure | Hand | Ratio | Band | Hand calculation |
|---|---:|---:|---:|---|---|
| eps_s at ss, 8 ns window | -21.41 % | -27.56 % | 0.78 | 0.5 to 1.3 | exp(-t/tau) of each half, tau = C/g_m from an operating point at ss, C = C_H (1.205 pF) plus the gate capacitance, 0.59 ns of the rising edge lost before the switch conducts |
| eps_s at ss, 60 ns window | -0.002 % | -0.053 % | 0.04 | 0.5 to 2.0 | the same at the bench's own window: fails, listed as ossizer:miss:eps_s_single_pole (design review, M1) |
| eps_g at tt | -0.0112 % | -0.0112 % | 1.00 | 0.8 to 1.25 | 2 g_o/g_in, g_o = 16.4 nS from operating points of a held cell whose output moves from its own sampling voltage to the copy's, g_in = 293 uS |
| eps_q at tt | -0.0397 % | -0.0396 % | 1.00 | 0.8 to 1.25 | the simulated step of each held gate when the switch opens (50 uV at zero input), times g_m of its half |
| white gate noise at tt | 4.20e-8 V^2 | 4.07e-8 V^2 | 1.03 | 1/1.4 to 1.4 | 2 n kT/C_H with n = 5.27 from each device's own drain noise |
| dr_th at tt | 72.86 dB | 72.95 dB | -0.09 dB | within 1.46 dB | equation (9) with S_cell from each device's own noise and BW_n = g_m/(4 C_H) from the operating point |

The estimate of eps_q from the sizes alone, W L C_ox (V_GS - V_T)/2 of the switch less the dummy's with the overlaps, gives -0.157 % and is printed without gating. The long-channel noise factor of 2/3 gives a white gate noise 2.1 times too low, because the kit's model gives the sink and trim devices a factor of about 1.8, so it is printed without gating too.

### Planted faults

Two faults of `signoff/si_bpdsm.toml` are aimed at these rows. The figure of each was predicted from the operating point first, and then the fault was run once on a patched copy before its entry was added.

| Fault | Patch | Prediction | Measured | Caught |
|---|---|---|---|---|
| memw_halved | memory pair at 3 um fingers instead of 6 um | eps_s about -0.6 % at ss (0.3 % to 1.0 %), from a single pole C/g_m with the stored current falling to about 13.8 uA | eps_s -0.030 %, -0.185 %, -0.001 % at tt, ss, ff on the schematic, and -0.050 %, -0.242 %, -0.006 % on the extracted netlist | no, 0.2415 % against 0.25 % at ss |
| regfb_open_eps_g | the regulator feedback of XREGP removed from the layout (the patch of regfb_open_lvs) | eps_g -0.8 % to -1.5 %: the open gate sits at 0 V, XREGP is fully on, and the fold cascode no longer regulates the memory drain | eps_g -2.14 %, -2.20 %, -2.17 % at tt, ss, ff on the extracted netlist | yes |

With the memory pair at half width the sense devices, which keep their 6 um finger, see a quarter of each memory current instead of an eighth, so the CMFB stores 15.0 uA instead of 20 uA at ss. The half that samples J/2 below that ends near 5 uA with 71 uS of g_m against 152 uS, yet the error after 60 ns is still 0.24 %, because the settling at ss is not a single pole (design review, M1). The fault stays on `signoff/pending` as si_bpdsm:faults:memw_halved, and the design is not weakened to catch it. Whether it is caught is decided by the sizing of C_H.

signoff extracts the layout of regfb_open_eps_g although it fails LVS. The gate of XREGP then has no DC path, and without help ngspice finds no operating point at any corner. Every simulation of the configuration therefore runs with `rshunt=1e12` in its `[spice]` options, which puts 1 Tohm from every node to ground. The shunt changes the clean figures by 0.0005 points or less (eps_g at ss on the extracted netlist from -0.1407 % to -0.1403 %, the 30-seed eps_g_mc from 0.1573 % to 0.1565 %) and leaves dr_th unchanged. A shunt of 1e15 stopped the transfer testbench at ff with a time step too small. With the regulating loop open, eps_q at ss rises to 0.30 %, still under its limit.

## Operating points

`make optable` runs the netlisted schematic at each corner of the specification with the input currents 0, +J/2 and -J/2 on INP and the opposite on INN. The cell first samples (an operating point with PHI high), then holds and drives a sampling copy of itself as described above, and is read after 50 ns of holding. The run checks that every device except the switches keeps at least 100 mV of V_DS above V_DSAT in both phases, and writes the tables below. The resistor and capacitor corners do not move this cell's operating point, because the cell holds no resistor and C_H carries no DC current. `make optable-check`, which `make test` runs, fails when the tables here differ from a fresh run.

<!-- op-table begin: generated by make optable (xschem/tb/memcell_op.tcl), do not edit -->
Node voltages while sampling (V):

| Node | tt 0 | tt +J/2 | tt -J/2 | ss 0 | ss +J/2 | ss -J/2 | ff 0 | ff +J/2 | ff -J/2 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| input and output, folded node (INP) | 0.794 | 0.767 | 0.836 | 0.773 | 0.741 | 0.822 | 0.869 | 0.847 | 0.904 |
| memory gate (gatep) | 0.794 | 0.767 | 0.836 | 0.773 | 0.741 | 0.822 | 0.869 | 0.847 | 0.904 |
| memory drain, regulated node (drainp) | 0.574 | 0.575 | 0.573 | 0.505 | 0.506 | 0.504 | 0.685 | 0.685 | 0.684 |
| regulating-stage output, fold cascode gate (regp) | 1.303 | 1.264 | 1.324 | 1.181 | 1.133 | 1.206 | 1.462 | 1.428 | 1.480 |
| sink cascode source (sinkp) | 0.225 | 0.225 | 0.225 | 0.296 | 0.296 | 0.296 | 0.172 | 0.172 | 0.172 |
| source cascode source (srcp) | 1.526 | 1.526 | 1.527 | 1.281 | 1.281 | 1.282 | 1.755 | 1.755 | 1.755 |
| sink cascode gate (vcasn) | 0.928 | 0.928 | 0.928 | 0.983 | 0.983 | 0.983 | 0.887 | 0.887 | 0.887 |
| source cascode gate (vcasp) | 0.384 | 0.384 | 0.384 | 0.264 | 0.264 | 0.264 | 0.533 | 0.533 | 0.533 |
| common-mode sense (cmsense) | 0.673 | 0.673 | 0.673 | 0.622 | 0.622 | 0.622 | 0.769 | 0.769 | 0.769 |
| CMFB output (cmfb) | 0.640 | 0.640 | 0.640 | 0.605 | 0.605 | 0.605 | 0.665 | 0.665 | 0.665 |

Node voltages while holding and driving a sampling cell (V):

| Node | tt 0 | tt +J/2 | tt -J/2 | ss 0 | ss +J/2 | ss -J/2 | ff 0 | ff +J/2 | ff -J/2 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| input and output, folded node (INP) | 0.794 | 0.841 | 0.764 | 0.773 | 0.855 | 0.731 | 0.869 | 0.906 | 0.845 |
| memory gate (gatep) | 0.794 | 0.767 | 0.836 | 0.773 | 0.741 | 0.822 | 0.869 | 0.847 | 0.904 |
| memory drain, regulated node (drainp) | 0.574 | 0.575 | 0.573 | 0.505 | 0.506 | 0.504 | 0.685 | 0.685 | 0.684 |
| regulating-stage output, fold cascode gate (regp) | 1.303 | 1.263 | 1.326 | 1.181 | 1.131 | 1.208 | 1.462 | 1.427 | 1.481 |
| sink cascode source (sinkp) | 0.225 | 0.225 | 0.225 | 0.296 | 0.296 | 0.296 | 0.172 | 0.172 | 0.172 |
| source cascode source (srcp) | 1.526 | 1.527 | 1.526 | 1.281 | 1.282 | 1.281 | 1.755 | 1.755 | 1.755 |
| sink cascode gate (vcasn) | 0.928 | 0.928 | 0.928 | 0.983 | 0.983 | 0.983 | 0.887 | 0.887 | 0.887 |
| source cascode gate (vcasp) | 0.384 | 0.384 | 0.384 | 0.264 | 0.264 | 0.264 | 0.533 | 0.533 | 0.533 |
| common-mode sense (cmsense) | 0.673 | 0.673 | 0.673 | 0.622 | 0.622 | 0.622 | 0.769 | 0.769 | 0.769 |
| CMFB output (cmfb) | 0.640 | 0.640 | 0.640 | 0.605 | 0.605 | 0.605 | 0.665 | 0.665 | 0.665 |

Supply current at zero signal (uA):

| Corner | VDD, temperature | I(VDD) | into IBN | total |
|---|---|---:|---:|---:|
| tt | 1.8 V, 27 C | 108.8 | 5.0 | 113.8 |
| ss | 1.62 V, 125 C | 109.9 | 5.0 | 114.9 |
| ff | 1.98 V, -40 C | 108.2 | 5.0 | 113.2 |

Transfer of the stored differential current into the sampling copy:

| Corner | input | stored | passed on | error |
|---|---|---:|---:|---:|
| tt | +J/2 | 19.999 uA | 19.987 uA | -0.059 % |
| tt | -J/2 | -19.999 uA | -19.987 uA | -0.059 % |
| ss | +J/2 | 19.999 uA | 19.991 uA | -0.040 % |
| ss | -J/2 | -19.999 uA | -19.991 uA | -0.040 % |
| ff | +J/2 | 19.999 uA | 20.007 uA | +0.039 % |
| ff | -J/2 | -19.999 uA | -20.007 uA | +0.039 % |

Least V_DS - V_DSAT over the three inputs (mV); switches work in triode and are not judged:

| Device | tt sampling | tt holding | ss sampling | ss holding | ff sampling | ff holding | judged |
|---|---:|---:|---:|---:|---:|---:|---|
| xbp | 975 | 975 | 819 | 819 | 1079 | 1079 | yes |
| xbn | 551 | 551 | 492 | 492 | 592 | 592 | yes |
| xcns | 735 | 735 | 475 | 475 | 977 | 977 | yes |
| xcnd | 604 | 604 | 554 | 554 | 634 | 634 | yes |
| xcpd | 991 | 991 | 850 | 850 | 1086 | 1086 | yes |
| xcps | 305 | 305 | 161 | 161 | 471 | 471 | yes |
| xsenp | 1022 | 1022 | 872 | 873 | 1121 | 1121 | yes |
| xsenn | 1022 | 1022 | 872 | 873 | 1121 | 1121 | yes |
| xcmd | 980 | 980 | 824 | 824 | 1083 | 1083 | yes |
| xcmr | 594 | 594 | 520 | 520 | 707 | 707 | yes |
| xcmm | 1013 | 1012 | 841 | 841 | 1187 | 1187 | yes |
| xcmn | 556 | 556 | 497 | 497 | 598 | 598 | yes |
| xrst | -46 | -46 | -61 | -61 | -35 | -35 | switch |
| xsrcp | 137 | 137 | 176 | 176 | 108 | 108 | yes |
| xsrccp | 560 | 555 | 304 | 271 | 739 | 738 | yes |
| xcasp | 139 | 118 | 164 | 130 | 120 | 105 | yes |
| xregp | 243 | 242 | 147 | 145 | 293 | 292 | yes |
| xrlp | 1185 | 1184 | 1030 | 1029 | 1365 | 1364 | yes |
| xswp | -152 | -44 | -116 | -60 | -153 | -34 | switch |
| xdump | -45 | -145 | -61 | -110 | -34 | -148 | switch |
| xmemp | 1121 | 1121 | 989 | 989 | 1206 | 1206 | yes |
| xskcp | 271 | 271 | 103 | 103 | 453 | 453 | yes |
| xsnkp | 146 | 146 | 194 | 194 | 109 | 109 | yes |
| xtrmp | 141 | 141 | 188 | 188 | 104 | 104 | yes |
| xsrcn | 137 | 137 | 176 | 176 | 108 | 108 | yes |
| xsrccn | 560 | 555 | 304 | 271 | 739 | 738 | yes |
| xcasn | 139 | 118 | 164 | 130 | 120 | 105 | yes |
| xregn | 243 | 242 | 147 | 145 | 293 | 292 | yes |
| xrln | 1185 | 1184 | 1030 | 1029 | 1365 | 1364 | yes |
| xswn | -152 | -44 | -116 | -60 | -153 | -34 | switch |
| xdumn | -45 | -145 | -61 | -110 | -34 | -148 | switch |
| xmemn | 1121 | 1121 | 989 | 989 | 1206 | 1206 | yes |
| xskcn | 271 | 271 | 103 | 103 | 453 | 453 | yes |
| xsnkn | 146 | 146 | 194 | 194 | 109 | 109 | yes |
| xtrmn | 141 | 141 | 188 | 188 | 104 | 104 | yes |

Every judged device keeps at least 100 mV of V_DS above V_DSAT.
<!-- op-table end -->

## Layout

layout/si_memcell.tcl draws the cell from the same parameter file with the shared procedures of layout/lib.tcl, and `make layout` writes build/mag/si_memcell.mag and build/gds/si_memcell.gds.

The cell is built of four device rows, from the bottom: the lower nMOS row (switches, reset, dummies, fold cascodes, sink cascodes, regulator loads, trims), the lower pMOS row (regulators, sense devices, source cascodes and the memory pair), the upper pMOS row (sources and the pMOS bias devices) and the upper nMOS row (sinks and the nMOS bias devices). Two routing channels on metal1 and metal2 lie between the rows. PHI, PHIB and RST run in a third channel of their own, between the lower nMOS row and the bottom VSS rail, and the clocked devices take their gate contacts on that side, so no clock track runs beside or across a memory-gate track. The router also keeps two tracks between each memory-gate net and its folded node. Every row is mirrored about the cell's centre line, with the positive half on the left, and ends in dummies tied to its rail. The memory pair is split into halves placed A B B A, with a dummy on each side. A p-tap ring on VSS surrounds the whole cell, and an n-tap ring on VDD surrounds both pMOS rows in their n-well. The two MIM capacitors lie over the middle of the cell, their bottom plates tied to the VSS ring through via2, and their top plates brought down to the memory gates through metal4 and metal3 islands. Every port is labelled on metal2 in the top cell, in the order of the schematic. The wire from each memory drain to its regulator's gate is drawn by a block of its own, which the fault regfb_open_lvs removes.

The clock channel was added after extraction showed eps_q at ff of -1.56 %. With PHI and PHIB routed in the same channel as the gate nets, PHIB coupled 1.52 fF onto gatep and PHI 0.63 fF. Their opposite edges at the start of the hold phase left a step of about 1.4 mV on C_H, which g_m turns into a signal-dependent current error, because g_m follows the stored current. The couplings from PHI, PHIB and RST to both gates are now 0.04 fF to 0.08 fF.

| Figure | Value | Run |
|---|---|---|
| size | 55.4 x 39.6 um, 2208 um2 | `signoff run signoff/si_bpdsm.toml` (si_memcell.area_um2) |
| drc, lvs, pex | pass | the same run |
| guard ring | pass | `make guard-ring` |

The generator places each row from the parameter file, so new sizes need no edit of the generator. The memory pair must have an even nf x m, because it is split in two. A device with more than one finger must be at least 0.26 um long, and a capacitor side must lie between 2 um and 30 um. Note that a finger width of 3.25 um for XCMR made the kit's device generator draw contacts that failed licon.1 to licon.4 and several li and met1 rules, while 3.2 um and 3.3 um were clean. The cause was not found, so new widths must pass DRC before they are kept.
