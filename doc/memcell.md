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
| memory-drain sink, each half | XSNKP, XSNKN + XTRMP, XTRMN | 11 + 5 nMOS | 27.5 + 12.5 = 40 uA |
| regulating stage, each half | XRLP, XRLN | 2 nMOS | I_reg = 5 uA |
| trim gate switches | XTRS (PHI), XTRH (PHIB) | 1/0.15 nMOS | none |
| CMFB reference | XCMR | 3 nMOS | 7.5 uA |
| CMFB sense | XSENP, XSENN | 1/8 of the memory transistor | 2.5 uA each |
| CMFB mirror | XCMD to XCMM to XCMN | 1 : 2 pMOS, 2 nMOS | 2.5 uA, 5 uA |
| cascode bias | XCNS into XCND, XCPS into XCPD | 1 unit each | 2.5 uA each |
| bias inputs | XBN, XBP | 2 units each | 5 uA each |

The CMFB compares the sum of the two sense currents, (I_MP + I_MN)/8, with the reference XCMR. The difference flows in the pMOS diode XCMD and is doubled by XCMM into the nMOS diode XCMN (node cmfb). While the cell samples, XTRS connects cmfb to the trim gates (node trimg), and the trims XTRMP and XTRMN copy XCMN at 5 : 2 into part of each sink. When the common-mode memory current rises, the sense current rises, the trim current falls and the sinks draw less. The loop gain T is (2/8) x 2 x 2.5 = 1.25 from the unit ratios, and 1.17 from the devices' g_m at tt, because the trims work at a lower V_DS than XCMN. While the cell holds, XTRS is open and XTRH ties trimg to IBN, so each trim draws five units of the bias whatever the cell absorbed. XCMR is three plain units. The sinks and trims work at 0.23 V of V_DS, about 0.4 V below IBN's diode, so at tt each of their units draws 2.34 uA instead of 2.5 uA, and J_f is 16.8 uA. The CMFB then settles the stored current at 20.5 uA at tt, with the trims at 11.6 uA (`tests/benches/cm_handcheck.tcl`). The trims then draw nearly the same current in both phases, so the held output carries a common-mode offset of only -0.09 uA (tt), -0.47 uA (ss) and +0.49 uA (ff) on each half in the candidates' deck below. The offset depends on the voltage that the output is held at, and over 10 mismatch seeds at tt it spread from -1.30 uA to +1.00 uA (design review, C3). A common-mode current of that size is absorbed by the next cell like any other common-mode input.

### Common-mode rejection

A common-mode input current i_cm on each half changes the stored memory current by -i_cm/(1 + T) while the cell samples, because the trims take up the rest. If the trims kept their sampling bias while the cell holds, the held output would return all of i_cm, whatever T is, because the trim current follows the held memory gates. The first cell did this and passed its common mode with a gain of 1.00 (design review F4). In an integrator, whose two cells pass the common mode round the loop in every cycle, that put the common-mode pole at z = 1, and the common mode crept with a time constant of about 20 us (design review M6). With the trims held at a fixed bias, only the stored part returns, so the cell's common-mode gain is 1/(1 + T), and the integrator's common-mode pole moves to about 0.23.

The candidates below were compared with `doc/review/cm_candidates.sh`, which samples 0 and 2 uA of common mode on each half of the schematic netlist for 300 ns and reads the held output into clamps. The offset is the held common-mode output at zero input.

| Candidate | CM gain tt | CM gain ss | CM gain ff | offset tt (uA) | offset ss (uA) | offset ff (uA) | stored at zero, tt (uA) | supply with IBN, tt (uA) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| first | 1.000 | 1.000 | 1.002 | -0.01 | -0.02 | +0.05 | 20.38 | 114.3 |
| loop_gain_doubled | 1.000 | 1.000 | 1.002 | -0.02 | -0.03 | +0.07 | 19.56 | 107.5 |
| held_4_units | 0.532 | 0.529 | 0.537 | +2.07 | +1.93 | +2.48 | 20.38 | 114.3 |
| held_5_units_wide_reference | 0.478 | 0.475 | 0.482 | +0.31 | -0.01 | +0.86 | 20.93 | 114.0 |
| held_5_units | 0.478 | 0.475 | 0.482 | -0.09 | -0.47 | +0.49 | 20.53 | 112.9 |
| held_6_units | 0.432 | 0.430 | 0.437 | -0.10 | -0.51 | +0.53 | 20.53 | 112.9 |
| held_5_units_load_1 | 0.319 | 0.317 | 0.322 | -0.23 | -1.18 | +0.69 | 20.39 | 108.8 |

The raised loop gain alone changes nothing, because the held trims still return the stored common mode. Trims held at the bias with four units reject the common mode as well, but they draw about 6 % less than the CMFB asked for while sampling, because the sinks' V_DS is lower than IBN's, and so leave about 2 uA of common-mode offset in every held output. Five units with XCMR at three plain units bring the offset within 0.5 uA at the three corners and save 1.4 uA a cell. A reference 2.5 % wider moves the offset by about +0.4 uA. Six units with a sink of ten lower the gain to 0.43 at the same current, but raise the CMFB's gain inside the sampling loop for little gain in the integrator (a common-mode pole of 0.19 instead of 0.23), so the sink was left as it was signed off. Halving XCMN to one unit doubles the trims' share and lowers the gain to 0.32, which a resonator's crossed feedback of 2 would welcome (design review, C1). It was run through the error benches and the integrator bench on the schematic, with cmload at one unit and cmref at 3.3 um in the parameter file, and not kept. The offset spread grew to 1.9 uA, eps_s at tt rose from 0.0001 % to 0.042 % and eps_q at ss from 0.050 % to 0.101 %, and in the integrator the gain read 0.24 at ss against 0.32 with a 300 ns window, which suggests that the CMFB, whose diodes then carry about half their current, no longer settles within the 60 ns window. It also left the resonator's start-up latch of C1 in place (the case resonator_wake of doc/review/v3, run on that netlist, left three cells latched at tt and two at ss). A common-mode feedforward at the input was not built, because the folded node offers no copy of the input current, and a sensing device there would add its own conductance to the input. The noise at the memory gate changes only through the fifth trim unit, because the trim gate's own noise and the switches' noise are common to both halves. At C_H of 23 um and I_ref = 5 uA, dr_th fell by 0.09 dB or less against the 72.68 dB to 73.22 dB of the cell before this change.

### Hand check of the supply current

At zero input the VDD pin carries both memory currents (2 x 20 uA), both folded-node sources (2 x 17.5 uA), both regulating stages (2 x 5 uA), the CMFB reference (7.5 uA), the CMFB mirror (2 x (7.5 - 5) = 5 uA), the two cascode bias branches (2 x 2.5 uA) and IBP (5 uA). That totals 107.5 uA. The operating point at tt gives 107.9 uA (table below). `tests/optable/handcheck.tcl` computes the same sum from the parameter file and holds the simulation within 5 % of it.

The first plan allotted 85 uA a cell. The cell draws 112.6 uA to 113.6 uA with its IBN input, so eight cells take 0.90 mA instead of 0.68 mA. The worst-corner total of the modulator is priced when the other blocks exist.

## Sizes

The sizes are the rows of xschem/si_memcell.params. w is the width of one finger.

| Role | Devices | w (um) | l (um) | nf | m | Reason |
|---|---|---|---|---|---|---|
| memory | XMEMP, XMEMN | 6 | 0.5 | 8 | 1 | moderate inversion, so V_SG stays near 0.85 V at ss and 1.11 V at ff |
| sense | XSENP, XSENN | 6 | 0.5 | 1 | 1 | one finger of the memory transistor |
| switch | XSWP, XSWN | 2 | 0.15 | 1 | 1 | slews the memory gate at ss (see C_H below) |
| dummy | XDUMP, XDUMN | 1.1 | 0.15 | 1 | 1 | 55 % of the switch, which cancels the injection over the edge rates and corners (see below) |
| reset | XRST | 0.84 | 0.15 | 1 | 1 | |
| trimswitch | XTRS, XTRH | 1 | 0.15 | 1 | 1 | switches only a gate node, so the least size serves |
| fold | XCASP, XCASN | 8 | 0.5 | 4 | 1 | low V_DSAT, so INP - drainp leaves 100 mV while holding at ff |
| regulator | XREGP, XREGN | 2.65 | 1 | 1 | 1 | sets drainp about 0.2 V below the memory gate |
| sink, trim, regload, cmload, biasn, caspgen | | 4 | 1 | 1 | 11, 5, 2, 2, 2, 1 | nMOS unit, low density for a small V_DSAT at ff |
| cmref | XCMR | 4 | 1 | 1 | 3 | the nMOS unit, which keeps the held common-mode offset within 0.5 uA with five trim units |
| source, biasp, casngen, cmdiode, cmmirror | | 4 | 1 | 1 | 7, 2, 1, 1, 2 | pMOS unit |
| sinkcas | XSKCP, XSKCN | 8 | 0.5 | 4 | 1 | |
| sourcecas | XSRCCP, XSRCCN | 8 | 0.5 | 2 | 1 | |
| casndiode | XCND | 0.42 | 2.5 | 1 | 1 | puts the sink's midpoint at 0.17 V (ff) to 0.30 V (ss) |
| caspdiode | XCPD | 0.6 | 2 | 1 | 1 | |
| hold | XCHP, XCHN | 24 | 24 | | 1 | C_H, about 1.17 pF nominal and 1.31 pF at the high capacitor corner |

The search for these sizes ran the operating points of the table below on variants of the parameter file, at first sampling only and then with the hold phase and the transfer into a second cell. The first sizing that held 100 mV while sampling lost it in the fold cascode while holding at ff (94 mV). Six fingers on the fold restored the margin but loaded the folded and drain nodes, so that the second cell rang and was still 2.2 % off 50 ns after the transfer began at ss. The fold therefore keeps four fingers, and a wider memory transistor lowers its V_SG and lifts the folded node by the few millivolts that the fold needed. The second design review then showed that the fold cascode, which carries J_f + i_in while sampling, ran at only 2.5 uA at -J/2 with J_f = 12.5 uA. The regulated loop lost its margin there: two of 30 mismatch seeds oscillated, 30 fF of wiring on the memory drains made ff oscillate, and eps_s at ss rang to 0.55 %. J_f is therefore 7 units (17.5 uA) and the sink 11 units, at a cost of 10 uA a cell. The nMOS units went from 3/1 to 4/1 to keep the trims' margin at ff. The least margin is now 103 mV, in the sink cascodes at ss.

## C_H and the settling window

While it samples, the cell is a diode-connected memory transistor loaded by C_H, so to first order it settles with tau = C_H / g_m, and the slowest half is the one that settles to J/2 below its bias. A larger C_H lowers both the kT/C noise and the charge-injection error, so C_H is made as large as the sampling window of 60 ns at 8 MHz allows (see Clock). `bin/ossizer size memcell` takes the largest square MIM whose single pole, at ss with the capacitors high, settles within half the eps_s limit (0.125 %) in that window, and writes its side into xschem/si_memcell.params. The rule and its derivation are given in doc/sizing.md. It gives 24 x 24 um, about 1.31 pF at the high capacitor corner (`tclsh tests/benches/memcell_handcheck.tcl`).

The first sizing allowed only about 50 ns for sampling and chose 23 x 23 um (1.21 pF at that corner), after a 25 x 25 um MIM (1.42 pF) had given 0.184 % at ss in the first design review's clocked run (finding V5). At ss the cell does not settle as a single pole (see Hand checks), so its margin is judged by the measured eps_s below and not by the rule.

In a scratch step simulation during the design, a 0.84 um memory switch slewed at ss. The folded node rose to 1.5 V while the gate, seen through the nearly-off switch, crept up at about 1.3 mV/ns. A 2 um switch removed the slewing, and a 4 um switch gave no further gain. A 1.2 um switch, which the second review proposed for charge injection, left the transfer at ss 9.3 % off in a trial of `make optable` (1.6 um left 0.26 %), so the switch stays at 2 um.

eps_s itself is defined on the stored current at the end of the sampling window and is measured by the error benches below, at the corners of the specification.

## Cell-to-cell transfer

The resonator passes every sample from one cell to the next, so the operating-point run also checks the transfer. The cell under test samples plus or minus J/2 from current sources, its memory switch opens at 100 ns, and 0.3 ns later nMOS steering switches of 8/0.15 connect its outputs to a sampling copy of itself, while the input currents fall to zero. The copy's stored differential current is read from its memory transistors 50 ns after the steering switches close, and is compared with the current stored in the cell under test (the transfer table below).

The error holds the copy's settling, the charge injection of the cell under test and the conductance error together, so it is not yet eps_s, eps_g or eps_q. The testbenches of use case 2 separate them. The netlist of the schematic carries the kit's diffusion areas and perimeters, and this is what is simulated. The resonator's steering switches must be sized at ss for these levels, and their phases must overlap. `doc/review/steering_cases.sh` shows both at ss. With 2/0.15 steering switches the copy stores 9.7 % too little, because the folded nodes sit at 0.73 V to 0.82 V, where an nMOS switch has little overdrive at 1.62 V. With the 8/0.15 switches closing 5 ns after the memory switch opens, the output of the cell under test runs to the rail in the gap, and the copy is still 6.4 % off 50 ns later. Both cases stand as rules for si_resonator and si_clkgen.

## Charge injection and stability checks

The second design review's decks are kept in doc/review/v2 and run with `doc/review/v2/run.sh current` on the netlist of the schematic, or `reviewed` on the netlist that was reviewed. The charge-injection figure there is the signal-dependent error of the held current relative to the signal, measured against an ideal clamp at the output, which is close to eps_q as the testbenches of use case 2 will define it.

| Case (deck) | Reviewed sizes | Current sizes |
|---|---|---|
| eps_q at ff, 0.3 ns clock edges (eps_q_ff) | 0.318 % | 0.076 % |
| eps_q at ff, 0.6 ns clock edges (eps_q_ff_slow_edges) | 0.389 % | 0.140 % |
| eps_s at ss with R and C high, 50 ns window (eps_s_ss) | -0.549 % | -0.038 % |
| 30 fF on each memory drain at ff, error after 900 ns (drain_cap_ff) | 58 % (oscillates) | 0.0000 % |
| tt mismatch seed 15, drain swing while sampling (oscillation_seed15) | 1.39 V peak to peak | none |
| largest eps_q magnitude over seeds 1 to 30 at tt (`run.sh current mismatch`) | not run | 0.064 % |

The same decks also run on the netlist that signoff extracts from the layout, with its wiring capacitance (`run.sh extracted`), and `make test` judges them against the limits of the specification with `tests/extracted/check.tcl`. The deck common_mode_tt probes devices by their schematic names and is left out there.

| Case (deck) | Extracted |
|---|---|
| eps_q at ff, 0.3 ns clock edges (eps_q_ff) | -0.111 % (+J/2), -0.109 % (-J/2) |
| eps_q at ff, 0.6 ns clock edges (eps_q_ff_slow_edges) | -0.039 %, -0.037 % |
| eps_s at ss with R and C high, 50 ns window (eps_s_ss) | -0.075 % |
| 30 fF more on each memory drain at ff (drain_cap_ff) | settled |
| tt mismatch seeds 15 and 24 (oscillation_seed15, oscillation_seed24) | no swing |

With a half-size dummy the injection grew with slower clock edges at ff, so the half-size dummy cancelled too little there. In scratch runs of the same decks a 0.9 um dummy doubled the error and a 1.2 um dummy reversed its sign. The 1.1 um dummy keeps the figure within 0.16 % at every corner up to 0.6 ns edges. Edges slower than 0.6 ns were not run, so si_clkgen must keep PHI and PHIB at 0.6 ns or faster.

## Error benches

The rows eps_s, eps_g and eps_q and their 30-seed rows are measured by the bench memcell of `signoff/si_bpdsm.toml`. Its command, `xschem/tb/memcell.tcl`, runs two testbench schematics on the netlist that signoff hands it (the extracted one for the rows, see Bias below), each in its own folder with one ngspice thread, and prints each error in percent as a magnitude under the row's figure and with its sign under NAME_signed. The arithmetic is in `xschem/tb/memcell_figures.tcl`. The bench noise runs the third testbench as a plain deck, and `xschem/tb/noise_post.tcl` turns its output into the stretch row's figure dr_th. `make netlist` writes the testbench netlists to `build/xschem/tb/`.

| Testbench | Cells | Prints |
|---|---|---|
| `xschem/tb/memcell_settle.sch` | the cell under test, its two input steering switches, si_bias | eps_s at every corner, and eps_s_075 and eps_s_100 at ss |
| `xschem/tb/memcell_transfer.sch` | the cell under test, a sampling copy, six steering switches, si_bias | eps_g, eps_q |
| `xschem/tb/memcell_noise.sch` (bench noise) | the cell held sampling | dr_th and its parts |
| `xschem/tb/memcell_integrator.sch` (bench integrator) | two cells joined as an integrator, six steering switches | cm_gain, cm_settle_ns (see Common mode in an integrator) |

Mismatch samples run the transfer testbench only, because no row draws samples of eps_s. A sample draws the mismatch of si_bias and its loads too. At ss, memcell_settle runs the steps of J/2, 0.75 J and J one after another in a single transient, and at the other corners it stops after the first. The runner passes the number of levels as the parameter levels and drops the measures of the levels that it does not run, because ngspice fails a measure that lies past the end of the run. Note that ngspice's `.if` cannot select them instead, because a deck that holds `.if` no longer finds the kit's model parameters.

### Time steps

Each transient testbench keeps the time step and the simulator options below. `tests/benches/steps.test` compares them with the testbench netlists that `make netlist` writes and fails on any difference, so a change of step must come with a change of this table and of the study that backs it.

| Testbench | .tran | .options |
|---|---|---|
| memcell_settle | `.tran 0.2n {tend} 0 0.2n` | `reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |
| memcell_transfer | `.tran 2n {3*tcyc-cut} 0 2n` | `klu reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |
| memcell_integrator | `.tran 0.2n {(step_cycle+1)*tcyc} 0 0.2n` | `klu reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |

eps_s_075 at ss decides the step of memcell_settle, and eps_q at ff decides the reltol of memcell_transfer.

The steps were chosen with `doc/step_study.tcl` on the extracted netlist. It rewrites the .tran line (to `.tran TSTEP STOP 0 TMAX`) and the reltol of every testbench netlist, runs the bench through `signoff sim`, and tables each figure against the reference, which is the former setting of 0.1 ns and reltol 1e-5. A setting is kept when every figure moves by less than its bound, the smaller of a tenth of its margin to the row's limit and 3 % of the figure. A figure without a row (eps_s_075, eps_s_100) is held to 3 % alone. Both testbenches run at every setting, so the eps_s rows judge memcell_settle and the eps_g and eps_q rows judge memcell_transfer. A name such as t05n_r4 stands for tstep = tmax = 0.5 ns with reltol 1e-4. The study ran on the testbenches of commit bfc7922, before the levels were joined (see Joined levels below), with commands of this form:

    tclsh doc/step_study.tcl run memcell ss build/steps/ss ref 0.1n 0.1n 1e-5
    tclsh doc/step_study.tcl run memcell ss build/steps/ss t05n_r4 0.5n 0.5n 1e-4
    tclsh doc/step_study.tcl table memcell build/steps/ss ref t02n_r4 t05n_r4 t1n_r4 t2n_r4 --figures eps_s,eps_s_075,eps_s_100,eps_g,eps_q

The figures are in percent, from ngspice transients, which carry no device noise. Every study of this section was made with C_H at 23 x 23 um, before `bin/ossizer size memcell` set it to 24 x 24 um, and the last table (Check at 24 um) repeats the reference and the testbenches as built at ss on the present cell.

#### Reference check

The reference was compared with tstep = tmax = 0.05 ns and a tighter reltol. At reltol 1e-6, memcell_settle stopped at ss with a time step too small at a falling edge of PHI (node ephib#branch), where the ideal read switches change state, and at 2e-6 it stopped the same way at tt. The check therefore used 2e-6 at ss and ff (fine2) and 3e-6 at tt (fine3). It holds every figure at ss, and eps_g and eps_q at every corner (tables below). At tt and ff eps_s is 0.011 % and 0.0013 %, that is 1 nA and 0.13 nA of the 10 uA step, and the tighter setting moved it by 0.00045 and 0.00010 points, which is 4 % and 8 % of the figure. The reference does not resolve eps_s at tt and ff to 3 %, so those two figures cannot choose a step, and memcell_settle is judged at ss, where the step settles slowest.

#### memcell_settle

At ss, reltol 1e-5 (`table memcell build/steps/ss ref fine2 t02n_r5 t05n_r5 t1n_r5 t2n_r5 --figures eps_s,eps_s_075,eps_s_100`):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 0.05n/0.05n, 2e-6 | 0.2n/0.2n, 1e-5 | 0.5n/0.5n, 1e-5 | 1n/1n, 1e-5 | 2n/2n, 1e-5 |
|---|---:|---:|---:|---:|---:|---:|---:|
| eps_s | 0.00107 (3 %) | 0.03567 | 0.03597 | 0.03602 | 0.03607 | 0.03547 | 0.03537 |
| eps_s_075 | 0.0259 (3 %) | 0.86428 | 0.86075 | 0.87352 | 0.89120 (too far) | 0.89587 (too far) | 0.89707 (too far) |
| eps_s_100 | 0.186 (3 %) | 6.20398 | 6.20401 | 6.20378 | 6.20354 | 6.20327 | 6.20364 |
| time points | | 74187 | 144736 | 43064 | 25651 | 20708 | 18488 |
| seconds | | 84.2 | 177.5 | 62.6 | 47.6 | 42.9 | 37.6 |
| within every bound | | yes | yes | yes | no | no | no |

At ss, reltol 1e-4 (`table memcell build/steps/ss ref t02n_r4 t05n_r4 t1n_r4 t2n_r4 --figures eps_s,eps_s_075,eps_s_100`):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 0.2n/0.2n, 1e-4 | 0.5n/0.5n, 1e-4 | 1n/1n, 1e-4 | 2n/2n, 1e-4 |
|---|---:|---:|---:|---:|---:|---:|
| eps_s | 0.00107 (3 %) | 0.03567 | 0.03522 | 0.03467 | 0.03367 (too far) | 0.03192 (too far) |
| eps_s_075 | 0.0259 (3 %) | 0.86428 | 0.87923 | 0.96014 (too far) | 1.04833 (too far) | 1.06189 (too far) |
| eps_s_100 | 0.186 (3 %) | 6.20398 | 6.20367 | 6.20280 | 6.20149 | 6.20080 |
| time points | | 74187 | 36957 | 18173 | 12395 | 9836 |
| seconds | | 84.2 | 39.4 | 26.2 | 20.4 | 22.2 |
| within every bound | | yes | yes | no | no | no |

The time points and seconds count both testbenches. eps_s_075 decides. At 0.5 ns it moves by 0.027 (reltol 1e-5) and 0.096 (1e-4) against a bound of 0.026, while 0.2 ns with reltol 1e-4 moves it by 0.015. At that setting eps_s at tt moves by 0.00015 (bound 0.00032). At ff it moves by 0.00020, which is past its 3 % bound and twice the move of the reference check itself (0.00010).

#### memcell_transfer

At ff (`table memcell build/steps/ff ref fine2 t01n_r4 t02n_r4 t02n_r5 t05n_r5 t1n_r5 t2n_r5 --figures eps_g,eps_q`):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 0.05n/0.05n, 2e-6 | 0.1n/0.1n, 1e-4 | 0.2n/0.2n, 1e-4 | 0.2n/0.2n, 1e-5 | 0.5n/0.5n, 1e-5 | 1n/1n, 1e-5 | 2n/2n, 1e-5 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| eps_g | 0.00565 (3 %) | 0.18848 | 0.18868 | 0.18872 | 0.18842 | 0.18858 | 0.18863 | 0.18863 | 0.18848 |
| eps_q | 0.000582 (3 %) | 0.01940 | 0.01944 | 0.01690 (too far) | 0.01685 (too far) | 0.01929 | 0.01925 | 0.01920 | 0.01940 |
| time points | | 34700 | 67023 | 31215 | 17259 | 20943 | 12979 | 10470 | 9315 |
| seconds | | 49.0 | 97.0 | 48.5 | 33.4 | 37.1 | 22.5 | 19.7 | 20.0 |
| within every bound | | yes | yes | no | no | yes | yes | yes | yes |

eps_q at ff decides. ff is its most sensitive corner, because there the charges of the switch and of the dummy nearly cancel, so the figure is smallest (0.019 % against 0.092 % at tt and 0.097 % at ss) and its 3 % bound is tightest. At reltol 1e-4 it moves by 0.0025 points whatever the step, and at 1e-5 by 0.0002 or less up to 2 ns. eps_g moves by 0.0006 or less at every setting and corner. memcell_transfer therefore keeps reltol 1e-5 and takes 2 ns, the coarsest step tried. At tt and ss (`table memcell build/steps/tt ref fine3 t2n_r4 t2n_r5 --figures eps_g,eps_q`, and the same at ss with fine2):

| Corner | Figure | Bound | 0.1n/0.1n, 1e-5 | 0.05n, tighter reltol | 2n/2n, 1e-4 | 2n/2n, 1e-5 |
|---|---|---:|---:|---:|---:|---:|
| tt | eps_g | 0.00509 (3 %) | 0.16980 | 0.17005 | 0.16990 | 0.16966 |
| tt | eps_q | 0.00277 (3 %) | 0.09245 | 0.09245 | 0.09110 | 0.09259 |
| ss | eps_g | 0.00498 (3 %) | 0.16587 | 0.16562 | 0.16623 | 0.16578 |
| ss | eps_q | 0.00291 (3 %) | 0.09701 | 0.09731 | 0.09781 | 0.09776 |

The rows eps_g_mc and eps_q_mc run memcell_transfer over 30 seeds at tt, so the first 13 seeds were run too (`run memcell tt build/steps/mc ref 0.1n 0.1n 1e-5 13`, and `t2n_r5 2n 2n 1e-5 13`). They hold the worst seed of both rows on the extracted netlist (13). Every seed stays within its bound, at 2 ns and with the testbenches as built (final, see Joined levels). Seeds 9, 10 and 13 (`table memcell build/steps/mc ref t2n_r5 final --figures eps_g@9,eps_q@9,eps_g@10,eps_q@10,eps_g@13,eps_q@13`):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 2n/2n, 1e-5 | final as built |
|---|---:|---:|---:|---:|
| eps_g@9 | 0.00538 (3 %) | 0.17924 | 0.17900 | 0.17895 |
| eps_q@9 | 0.0012 (3 %) | 0.04003 | 0.04001 | 0.04001 |
| eps_g@10 | 0.00549 (3 %) | 0.18311 | 0.18315 | 0.18305 |
| eps_q@10 | 0.00116 (3 %) | 0.03859 | 0.03854 | 0.03864 |
| eps_g@13 | 0.00583 (3 %) | 0.19440 | 0.19455 | 0.19470 |
| eps_q@13 | 0.00394 (3 %) | 0.13137 | 0.13122 | 0.13112 |
| time points | | 206312 | 64386 | 67643 |
| seconds | | 480.9 | 214.0 | 228.9 |
| within every bound | | yes | yes | yes |

The time points and seconds count the plain run at tt and the 13 seeds.

The bench has since taken ngspice's KLU solver (option klu), because its 30 seeds are the largest cost of CI. On the extracted netlist at ss with the cells fed by si_bias, `signoff sim signoff/si_bpdsm.toml memcell --corner ss --samples 0` gave eps_g of 0.14757 % against 0.14762 % and eps_q of 0.08467 % against 0.08462 % with and without it, and the transfer run took 48.6 s against 88.3 s. memcell_settle keeps the default solver: the same runs moved its eps_s at ss from 0.02681 % to 0.02706 %, within its bound of 3 %, but at tt and ff its figures lie near what the simulator resolves (doc/ci.md).

#### Joined levels

At ss memcell_settle used to run three transients of 1820 ns, one for each level, and each ended with a zero window and a hold that no measure read. The levels now run in one transient that ends with the last measure, and both testbenches cut their first window (see Clock).

| Testbench | Corner | Simulated before (ns) | Simulated now (ns) |
|---|---|---:|---:|
| memcell_settle | tt, ff | 1820 | 1480 |
| memcell_settle | ss | 3 x 1820 | 4720 |
| memcell_transfer | every corner and seed | 1027.5 | 927.5 |

The tables compare the former testbenches at the reference step with the new ones at the same step (merged_ref) and as built (final), from `run memcell CORNER build/steps/CORNER merged_ref 0.1n 0.1n 1e-5` and `run memcell CORNER build/steps/CORNER final - - -` on the testbenches of this note. At ss (`table memcell build/steps/ss ref merged_ref final final_th75 --figures eps_s,eps_s_075,eps_s_100,eps_g,eps_q`):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 0.1n/0.1n, 1e-5 | final as built | final_th75 as built |
|---|---:|---:|---:|---:|---:|
| eps_s | 0.00107 (3 %) | 0.03567 | 0.03572 | 0.03567 | 0.03512 |
| eps_s_075 | 0.0259 (3 %) | 0.86428 | 0.86425 | 0.87909 | 0.87906 |
| eps_s_100 | 0.186 (3 %) | 6.20398 | 6.20393 | 6.20359 | 5.15108 (too far) |
| eps_g | 0.00498 (3 %) | 0.16587 | 0.16567 | 0.16538 | 0.16538 |
| eps_q | 0.00291 (3 %) | 0.09701 | 0.09701 | 0.09756 | 0.09756 |
| time points | | 74187 | 65057 | 30541 | 23830 |
| seconds | | 84.2 | 74.1 | 39.3 | 27.8 |
| within every bound | | yes | yes | yes | no |

At tt and ff (`table memcell build/steps/tt ref merged_ref final --figures eps_s,eps_g,eps_q`, and the same at ff):

| Corner | Figure | Bound | 0.1n/0.1n, 1e-5 | merged_ref 0.1n/0.1n, 1e-5 | final as built |
|---|---|---:|---:|---:|---:|
| tt | eps_s | 0.000317 (3 %) | 0.01056 | 0.01031 | 0.01031 |
| tt | eps_g | 0.00509 (3 %) | 0.16980 | 0.16990 | 0.16991 |
| tt | eps_q | 0.00277 (3 %) | 0.09245 | 0.09240 | 0.09236 |
| tt | seconds | | 47.2 | 36.2 | 16.5 |
| ff | eps_s | 3.75e-05 (3 %) | 0.00125 | 0.00125 | 0.00100 (too far) |
| ff | eps_g | 0.00565 (3 %) | 0.18848 | 0.18858 | 0.18883 |
| ff | eps_q | 0.000582 (3 %) | 0.01940 | 0.01930 | 0.01905 |
| ff | seconds | | 49.0 | 48.7 | 19.2 |

Every figure holds its bound except eps_s at ff, which moves by 0.00025 points for the reason given under Reference check. No coarser setting keeps it within 3 % at ff either. On the joined testbenches at ff (`run memcell ff build/steps/ff_joined NAME ...` and `table memcell build/steps/ff_joined merged_ref t02n_r5 t01n_r4 final --figures eps_s,eps_g,eps_q`):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 0.2n/0.2n, 1e-5 | 0.1n/0.1n, 1e-4 | final as built |
|---|---:|---:|---:|---:|---:|
| eps_s | 3.75e-05 (3 %) | 0.00125 | 0.00115 (too far) | 0.00110 (too far) | 0.00100 (too far) |
| eps_g | 0.00566 (3 %) | 0.18858 | 0.18858 | 0.18857 | 0.18883 |
| eps_q | 0.000579 (3 %) | 0.01930 | 0.01929 | 0.01695 (too far) | 0.01905 |
| seconds | | 49.8 | 35.7 | 41.7 | 22.6 |

Every setting but the reference itself, the finer check included, moves eps_s at ff by 0.0001 to 0.00025 points (10 pA to 25 pA of the step), so the 3 % bound of that figure lies below what the simulator resolves, and the step is kept. The move is listed as a miss of the transient-cost work in doc/ci.md. A hold of 75 ns in place of 150 ns was tried as well (final_th75, th=75n in memcell_settle). It moved eps_s_100 from 6.20 % to 5.15 %, so the holds stay at 150 ns.

Against the tables that the reference step gave, `make memcell-doc` moved every figure of Measured errors within its bound except eps_s at tt on the schematic (-0.0001 % to +0.0003 %) and at ff on both netlists (+0.0006 % to -0.0003 % and +0.0013 % to +0.0010 %). Each of these moves is 0.1 nA or less of the 10 uA step.

#### Check at 24 um

At ss on the extracted netlist with C_H at 24 x 24 um, the reference and the testbenches as built were run with `tclsh doc/step_study.tcl run memcell ss build/steps24/ss ref 0.1n 0.1n 1e-5` and `... final - - -`, and tabled with `tclsh doc/step_study.tcl table memcell build/steps24/ss ref final --figures eps_s,eps_s_075,eps_s_100,eps_g,eps_q`. Every figure stays within its bound.

| Figure | Bound | 0.1n/0.1n, 1e-5 | final as built |
|---|---:|---:|---:|
| eps_s | 0.000603 (3 %) | 0.02011 | 0.02026 |
| eps_s_075 | 0.0375 (3 %) | 1.24938 | 1.26126 |
| eps_s_100 | 0.196 (3 %) | 6.53497 | 6.53461 |
| eps_g | 0.00467 (3 %) | 0.15563 | 0.15598 |
| eps_q | 0.00258 (3 %) | 0.08585 | 0.08590 |
| time points | | 65028 | 30518 |
| seconds | | 109.3 | 53.1 |
| within every bound | | yes | yes |

#### Check with si_bias

With the cells fed by si_bias (see Bias), the reference and the testbenches as built were run at ss on the extracted netlists, with si_bias as of commit 3fe0e52, with `tclsh doc/step_study.tcl run memcell ss OUT ref 0.1n 0.1n 1e-5` and `... final - - -` into a folder OUT, and tabled with `tclsh doc/step_study.tcl table memcell OUT ref final --figures eps_s,eps_s_075,eps_s_100,eps_g,eps_q`. Every figure stays within its bound, so the steps are kept.

| Figure | Bound | 0.1n/0.1n, 1e-5 | final as built |
|---|---:|---:|---:|
| eps_s | 0.000771 (3 %) | 0.02571 | 0.02501 |
| eps_s_075 | 0.0284 (3 %) | 0.94507 | 0.94501 |
| eps_s_100 | 0.19 (3 %) | 6.34945 | 6.34903 |
| eps_g | 0.00441 (3 %) | 0.14697 | 0.14672 |
| eps_q | 0.00253 (3 %) | 0.08418 | 0.08442 |
| time points | | 65029 | 30426 |
| seconds | | 306.3 | 152.3 |
| within every bound | | yes | yes |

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

An input steering phase outlasts its memory phase by 1 ns beyond the gap, so the input switch is still closed when the output switch closes, and no output is ever left open (design review, V4). In memcell_transfer the switch into the copy closes 3.5 ns before the switch into the clamp opens, for the same reason. memcell_settle reads the held current through an ideal bench switch that closes as PHI falls and opens as PHI rises again. Both testbenches start from an operating point with PHI high, in which the cell already holds a settled zero, so their first window is cut to 10 ns (memcell_settle) and 20 ns (memcell_transfer). Every window after an input step keeps its full length. The input currents are ideal sources behind the input steering switches, switched to zero while their switch is open. These are bench elements only.

### Bias

Each cell in the two testbenches takes IBN and IBP from one instance of si_bias (XBIAS) with EN tied to VDD. The cell under test is fed from IBN1 and IBP1, and the sampling copy of memcell_transfer from IBN2 and IBP2. Every other output, D and Q included, is loaded by a diode of the row biasn or biasp of `xschem/si_memcell.params`, so the bias carries the load of the whole modulator. A zero-volt source lies between each used output and its cell (VBN and VBP, or VBNA to VBPB in memcell_transfer).

The bench memcell names both cells in `signoff/si_bpdsm.toml`, so the file that signoff passes as $SIGNOFF_NETLIST holds si_memcell and si_bias. For each cell signoff takes the extracted netlist where the cell has a layout and the schematic netlist otherwise, and takes both schematics under `--schematic`. The rows of this bench are therefore judged on the extracted si_memcell fed by the extracted si_bias.

Both testbenches start from an operating point with EN already high. The start-up circuit of si_bias keeps injecting current while its core is off, so the operating point has the bias at its final current and no read waits for a start-up. Every run checks this. Each testbench measures each bias current over its first read window and over its last, and `xschem/tb/memcell.tcl` fails when a current has moved by more than 0.5 % or is not positive. Over the three corners and the 30 seeds the largest move was 0.0004 % on the netlist of the schematic and 0.0023 % on the extracted one.

| Corner | into IBN, schematic (uA) | out of IBP, schematic (uA) | into IBN, extracted (uA) | out of IBP, extracted (uA) |
|---|---:|---:|---:|---:|
| tt | 5.007 | 5.042 | 5.004 | 5.039 |
| ss | 5.293 | 5.313 | 5.290 | 5.310 |
| ff | 5.120 | 5.209 | 5.116 | 5.206 |
| tt, 30 seeds | 4.46 to 5.71 | 4.40 to 5.66 | 4.35 to 5.49 | 4.01 to 5.96 |

The currents come from the measures bias_*_first of `signoff sim signoff/si_bpdsm.toml memcell --schematic` and of the same command without `--schematic`, run with si_bias as of commit 3fe0e52, before its injector was widened to 0.7/1. With the injector at 0.7/1 the schematic gives 5.258 uA into IBN and 5.278 uA out of IBP at ss. At ss the bias gives about 6 % more than the 5 uA of the ideal sources that the testbenches used before, and the cell settles faster. eps_s at ss went from +0.0371 % to +0.0164 % on the netlist of the schematic and from -0.0203 % to +0.0250 % on the extracted one, eps_s_075 from +1.195 % to +0.386 % and from +1.261 % to +0.945 %, and eps_s_100 from -6.337 % to -6.182 % and from -6.535 % to -6.349 %. Ideal sources set to the currents of si_bias at ss gave every figure at ss within 0.0013 points of those with si_bias on both netlists, so the change comes from the current and not from the output resistance of si_bias.

The worst eps_g of the 30 seeds on the extracted netlist rose from 0.176 % to 0.201 % (seed 13), more than a tenth of its margin. Each seed now draws the mismatch of si_bias as well, and in seed 13 the copy takes 4.74 uA into IBN where the cell under test takes 5.21 uA. Ideal sources set to the four currents of that seed gave eps_g of 0.2009 %, so the rise comes from the spread of the bias outputs. Every other figure of a row moved by less than a tenth of its margin, the most being eps_g at ss on the extracted netlist (-0.1560 % to -0.1467 %).

The other benches and scripts that simulate si_memcell keep ideal bias sources.

| Bench or script | Why the bias stays ideal |
|---|---|
| integrator (`xschem/tb/memcell_integrator.sch`) | cm_settle is timed from a step of the bias currents, which stands for the end of the start-up of si_bias, so the row measures the cells' own common-mode settling and the start-up of si_bias is not counted twice |
| noise (`xschem/tb/memcell_noise.sch`) | the noise of a bias output reaches both halves of the cell through the same mirrors, so to first order it is common mode and leaves S_cell unchanged; this was not simulated |
| operating-point table (`xschem/tb/memcell_op.tcl`) | it describes the cell at the nominal 5 uA that the sizing assumes |
| `bin/ossizer size memcell` | its operating-point decks size the cell at the nominal 5 uA, and the spread of si_bias belongs to si_bias |
| `tests/benches/cm_handcheck.tcl`, `tests/benches/noise_handcheck.tcl` | they are held to the benches integrator and noise, which keep ideal sources |

`tests/benches/memcell_handcheck.tcl` feeds its operating-point decks from si_bias like the testbenches, so its hand values and the figures describe the same circuit.

### Definitions

| Figure | Definition | Testbench |
|---|---|---|
| eps_s | Each half's input steps by J/2 (10 uA) in opposite senses, from a settled zero, and is sampled for t_win. The held differential current is then read into an ideal clamp at the folded nodes' voltage at the end of sampling. The reference is the same cell after a further window of 150 ns on the same input, and eps_s = (I(t_win) - I(150 ns)) / (I(150 ns) - I(zero)). The worse of the positive and the negative step is printed. | memcell_settle |
| eps_s_075, eps_s_100 | The same with steps of 0.75 J and J on each half, at ss only | memcell_settle |
| eps_q | The inputs 0, +J/2 and -J/2 are sampled for 120 ns, so the cell settles fully. The held current is read through an 8/0.15 steering switch into an ideal clamp that holds the cell's own folded-node voltage from the end of sampling, so neither settling nor the output conductance enters. eps_q is the slope of the held current over its ideal value, less 1, on each half of the input range, with the offset at zero input removed. The worse half is printed. | memcell_transfer |
| eps_g | 100 ns later in the same hold, the held current passes through a second 8/0.15 switch into a sampling copy of the cell for 120 ns. eps_g is the slope of the current into the copy over the slope into the clamp, less 1, on each half range, and the worse half is printed. | memcell_transfer |
| dr_th | Delta^2/(8 P_Th), with P_Th from equation (9) of the paper over fs/4 plus or minus BW/2, tau = t_win, BW_n and the white part of S_cell from a .noise run of the cell held sampling, and Delta = 2 I_ref, with I_ref from the row iref of xschem/si_bpdsm.scale (1.93 uA, written by `bin/ossizer scale`). The script fails when that file or row is missing or garbled. S_cell is the noise of the input current referred from the differential memory-gate voltage, and BW_n is the integrated white gate noise over its density. The 1/f part of each device's noise is taken out first, because at 2 MHz it is still about a quarter of the total. dr_th_sampled spreads the sampled white noise S_cell BW_n evenly over 0 to fs/2 instead. | memcell_noise (bench noise, `xschem/tb/noise_post.tcl`) |

eps_g is separated from the other errors as follows. Settling is removed by the 120 ns windows, which are more than 15 time constants at ss. The charge injection of the cell under test is common to both reads, because both are taken in the same hold with the memory switch already open. The drop across the steering switch is common too, because both reads pass the same current through equal switches. The difference between the two reads is therefore the change of the held current when the folded node moves from the cell's own sampling voltage to the copy's input voltage, which is 2 g_o/g_in for matched cells, as in Table I of the paper. On the extracted netlist the same move also shifts the held memory gate through the wiring between the folded node and the gate, and that error is proportional to the output swing in the same way, so it is counted in eps_g.

### Measured errors

<!-- memcell-table begin: generated by make memcell-doc (doc/memcell_tables.tcl), do not edit -->
Errors by corner, signed, in % (magnitudes are judged against the rows):

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---:|---:|---:|---:|---:|---:|
| eps_s, step of J/2 (row eps_s, at most 0.25) | +0.0008 | +0.0126 | +0.0164 | +0.0250 | +0.0007 | +0.0006 |
| eps_s, step of 0.75 J (no row) | | | +0.3856 | +0.9450 | | |
| eps_s, step of J (no row) | | | -6.1819 | -6.3490 | | |
| eps_g (row eps_g, at most 0.35) | -0.0109 | -0.1589 | -0.0092 | -0.1467 | -0.0099 | -0.1763 |
| eps_q (row eps_q, at most 0.35) | -0.0362 | -0.0793 | -0.0454 | -0.0844 | +0.0616 | -0.0052 |

Mismatch at tt over the fixed seeds 1 to 30, signed, in %:

| Figure | Netlist | Worst | Seed of the worst | Mean | Sigma |
|---|---|---:|---:|---:|---:|
| eps_g | schematic | -0.0152 | 30 | -0.0114 | 0.0017 |
| eps_g | extracted | -0.2009 | 13 | -0.1642 | 0.0125 |
| eps_q | schematic | -0.0899 | 10 | -0.0439 | 0.0254 |
| eps_q | extracted | -0.1238 | 8 | -0.0755 | 0.0231 |

Thermal noise while sampling, with Delta = 2 I_ref = 3.86 uA:

| Corner | Netlist | S_cell (A^2/Hz) | BW_n (MHz) | P_Th (A^2) | dr_th (dB), (9) | dr_th_sampled (dB) |
|---|---|---:|---:|---:|---:|---:|
| tt | schematic | 1.373e-23 | 71.7 | 6.065e-19 | 64.87 | 58.79 |
| tt | extracted | 1.376e-23 | 68.5 | 5.839e-19 | 65.04 | 58.98 |
| ss | schematic | 1.613e-23 | 55.5 | 5.693e-19 | 65.15 | 59.20 |
| ss | extracted | 1.612e-23 | 53.5 | 5.512e-19 | 65.29 | 59.36 |
| ff | schematic | 1.148e-23 | 96.4 | 6.626e-19 | 64.49 | 58.28 |
| ff | extracted | 1.154e-23 | 91.9 | 6.379e-19 | 64.65 | 58.47 |
<!-- memcell-table end -->

The tables come from `make memcell-doc`, which runs `signoff sim` for the benches memcell and noise on the netlist of the schematic (`--schematic`) and on the extracted netlist, at tt, ss and ff and over the fixed seeds 1 to 30 at tt, and writes them with `doc/memcell_tables.tcl`. `signoff run` gives the same extracted figures for the rows. The tables were made with si_bias as of commit 3fe0e52 (see Bias). Note that an ngspice transient carries no device noise, so the errors above hold no noise, and the noise figures come from .noise alone.

Every row holds on both netlists at every corner and in every seed, the closest being eps_g over the 30 seeds on the extracted netlist, 0.201 % against 0.35 %. The cell holds a step of J/2 with a wide margin, but at ss a step of 0.75 J leaves 0.39 % to 0.95 % after the 60 ns window, and a step of J cuts the memory transistor of one half off, so about 6.2 % to 6.4 % is lost. The signal scale of the loop must therefore keep the steps of every cell near J/2 at this bias. The scale that `bin/ossizer scale` wrote into xschem/si_bpdsm.scale does so, because its largest step between samples is 5.16 I_ref, or 9.95 uA. dr_th misses its stretch limit of 75 dB by 9.7 dB to 10.5 dB. At I_ref = 5 uA it missed by about 2 dB (design review, M4), and the scale's I_ref of 1.93 uA lowers Delta^2 by 8.3 dB.

### Hand checks

`make test` holds each kind of figure to a hand calculation on the netlist of the schematic, with `tests/benches/memcell_handcheck.tcl` and `tests/benches/noise_handcheck.tcl`. Each band rejects half and twice the figure and the opposite sign. The operating-point decks feed their cells from si_bias like the testbenches. The figures below are printed by `tclsh tests/benches/memcell_handcheck.tcl`, `tclsh tests/benches/memcell_handcheck.tcl window` and `tclsh tests/benches/noise_handcheck.tcl`.

| Check | Figure | Hand | Ratio | Band | Hand calculation |
|---|---:|---:|---:|---|---|
| eps_s at ss, 8 ns window | -21.43 % | -27.93 % | 0.77 | 0.5 to 1.3 | exp(-t/tau) of each half, tau = C/g_m from an operating point at ss, C = C_H (1.311 pF) plus the gate capacitance, 0.59 ns of the rising edge lost before the switch conducts |
| eps_s at ss, 60 ns window | +0.016 % | -0.048 % | -0.34 | 0.5 to 2.0 | the same at the bench's own window: fails, listed as ossizer:miss:eps_s_single_pole (design review, M1) |
| eps_g at tt | -0.0113 % | -0.0112 % | 1.00 | 0.8 to 1.25 | 2 g_o/g_in, g_o = 16.6 nS from operating points of a held cell whose output moves from its own sampling voltage to the copy's, g_in = 295 uS |
| eps_q at tt | -0.0366 % | -0.0362 % | 1.01 | 0.8 to 1.25 | the simulated step of each held gate when the switch opens (47 uV at zero input), times g_m of its half |
| white gate noise at tt | 3.86e-8 V^2 | 3.75e-8 V^2 | 1.03 | 1/1.4 to 1.4 | 2 n kT/C_H with n = 5.27 from each device's own drain noise |
| dr_th at tt | 64.87 dB | 64.96 dB | -0.08 dB | within 1.46 dB | equation (9) with S_cell from each device's own noise and BW_n = g_m/(4 C_H) from the operating point |

The estimate of eps_q from the sizes alone, W L C_ox (V_GS - V_T)/2 of the switch less the dummy's with the overlaps, gives -0.145 % and is printed without gating. The long-channel noise factor of 2/3 gives a white gate noise 2.1 times too low, because the kit's model gives the sink and trim devices a factor of about 1.8, so it is printed without gating too.

### Planted faults

Two faults of `signoff/si_bpdsm.toml` are aimed at these rows. The figure of each was predicted from the operating point first, and then the fault was run once on a patched copy before its entry was added. The measured figures below come from a patched copy of the project, built as the fault's entry says and simulated with `signoff sim signoff/si_bpdsm.toml memcell --corner tt,ss,ff --samples 0`. The fault stage of `signoff run signoff/si_bpdsm.toml` gives the same figures. The first cell's figures are given after the table.

memw_halved was run again on the testbenches that take their bias from si_bias, extracted with si_memcell (si_bias as of commit 3fe0e52). At ss the bias then gives about 6 % more current, and eps_s there fell from +2.582 % to +0.927 %, so the fault is still caught at tt and ss. regfb_open_eps_g was not run again, and its figures come from the testbenches with ideal bias sources.

| Fault | Patch | Prediction | Measured, extracted | Caught |
|---|---|---|---|---|
| memw_halved | memory pair at 3 um fingers instead of 6 um | eps_s about -0.6 % at ss (0.3 % to 1.0 %), from a single pole C/g_m with the stored current falling to about 13.8 uA | eps_s -0.415 %, +0.927 %, +0.042 % at tt, ss, ff | yes |
| regfb_open_eps_g | the regulator feedback of XREGP removed from the layout (the patch of regfb_open_lvs) | eps_g -0.8 % to -1.5 %: the open gate sits at 0 V, XREGP is fully on, and the fold cascode no longer regulates the memory drain | eps_g -1.986 %, -1.981 %, -2.040 % at tt, ss, ff | yes |

With the memory pair at half width the sense devices, which keep their 6 um finger, see a quarter of each memory current instead of an eighth. The first cell then stored 15.0 uA instead of 20 uA at ss, and memw_halved was not caught (eps_s -0.050 %, -0.242 %, -0.006 % at tt, ss, ff on the extracted netlist), because the settling at ss is not a single pole (design review, M1). With five trim units the CMFB pulls the halved pair further down, and its trims draw much less than their IBN bias while sampling. While the cell holds, the trims return to that bias, so the held output steps by several microamperes of common mode at the start of every hold, where the clean cell steps by less than 0.5 uA. The fault is now caught at tt and ss. Which part of the larger error comes from that step and which from the lower current was not separated. The design was not weakened to catch it.

signoff extracts the layout of regfb_open_eps_g although it fails LVS. The gate of XREGP then has no DC path, and without help ngspice finds no operating point at any corner. Every simulation of the configuration therefore runs with `rshunt=1e12` in its `[spice]` options, which puts 1 Tohm from every node to ground. The shunt changes the clean figures by 0.0005 points or less (eps_g at ss on the extracted netlist from -0.1407 % to -0.1403 %, the 30-seed eps_g_mc from 0.1573 % to 0.1565 %) and leaves dr_th unchanged. A shunt of 1e15 stopped the transfer testbench at ff with a time step too small. With the regulating loop open, eps_q at ss rises to 0.256 %, still under its limit, and eps_s at ss reaches -0.324 %.

## Common mode in an integrator

The bench integrator joins two cells as the SI integrator of a resonator. Cell A samples on phi1, B samples A on phi2, and B returns its held current to A through nMOS 8/0.15 steering switches on phi1d. The clock is that of the error benches, with A's first window opening at t = 0. Each cell takes its own IBN and IBP from sources that step from 0 to 5 uA at 10 ns, as when EN wakes the modulator. The input is a differential cosine of 1 uA at fs/4 into A, and at cycle 48 a common-mode step of 2 uA is added on each side. Zero-volt sources measure the currents from the input, from B into A, and from A into B. `xschem/tb/integrator.tcl` runs the testbench and prints these figures. The arithmetic is in `xschem/tb/integrator_figures.tcl`.

| Figure | Definition |
|---|---|
| cm_gain | the change of the common-mode current that A delivers to B at the end of phi2, over the change of the common-mode current into A at the end of phi1, cycle 48 against cycle 47. A cell that returns all of its common mode reads 1. |
| cm_settle_ns | the time from the bias step to the last sample, taken once per cycle at the end of phi2, that lies outside 0.5 % of its final value, the latest over four quantities: the CMFB outputs (node cmfb) of A and B and the held common-mode memory currents (I_MP + I_MN)/2 of A and B. The final value is the mean of cycles 40 to 47, as the plan's Wake-up section defines settling. cm_settle_cycles is the same sample's cycle. |

The memory currents are read from the memory transistors themselves. On the extracted netlist, whose devices are renumbered, the runner finds them by their connections (a pMOS with its gate on gatep or gaten, one terminal on drainp or drainn and the other on VDD). The rows cm_gain (at most 0.6) and cm_settle (at most 1000 ns) of `signoff/si_bpdsm.toml` hold them at every corner on the extracted netlist. 1000 ns is half the 2 us of EN-to-valid, which leaves the other half for si_bias and the reset count.

| Corner | Netlist | cm_gain | cm_settle_cycles | cm_settle_ns | cmfb of A, final (V) | memory A, B, final (uA) |
|---|---|---:|---:|---:|---:|---:|
| tt | schematic | 0.4777 | 3 | 487.5 | 0.62943 | 20.55, 20.57 |
| tt | extracted | 0.4787 | 6 | 862.5 | 0.62944 | 20.54, 20.57 |
| ss | schematic | 0.4759 | 2 | 362.5 | 0.59077 | 21.07, 21.10 |
| ss | extracted | 0.4642 | 4 | 612.5 | 0.59018 | 21.02, 21.03 |
| ff | schematic | 0.4814 | 3 | 487.5 | 0.65708 | 20.03, 20.05 |
| ff | extracted | 0.4823 | 5 | 737.5 | 0.65759 | 20.09, 20.12 |

The figures come from `signoff sim signoff/si_bpdsm.toml integrator --corner C --at fs=8e6`, with `--schematic` for the schematic rows. Each extracted run takes about 2 minutes on one core (see Time step). The same testbench on the cell before the trims were held (trims on cmfb in both phases) gave a gain of 1.002 at ss and 1.000 at tt, and its common mode had not settled after 230 cycles. Its CMFB output still crept with a time constant of about 36 us at ss and 53 us at tt over cycles 48 to 228 (design review, M6).

`tests/benches/cm_handcheck.tcl` holds cm_gain at tt on the schematic to 1/(1 + T), with T from the g_m of each device of the CMFB loop at an operating point of a sampling cell. It accepts a ratio of 0.8 to 1.25, so it rejects half, twice and the opposite sign. The figures below are printed by `tclsh tests/benches/cm_handcheck.tcl`, which runs the bench itself.

| Check | Figure | Hand | Ratio | Hand calculation |
|---|---:|---:|---:|---|
| cm_gain at tt | 0.4780 | 0.4612 | 1.036 | 1/(1 + T), T = 2 (g_m,sense / g_m,memory)(g_m,XCMM / g_m,XCMD)(g_m,trim / g_m,XCMN) = 1.168 |

The fault trim_hold_cmfb of `signoff/si_bpdsm.toml` ties XTRH to cmfb instead of IBN, in the schematic and the layout alike, so the trims follow the held gates as before the change. It is aimed at the row cm_settle. The prediction was a gain near 1 and a common mode still moving after 3 us to 5 us, as in the first cell. With C_H at 24 um, the fault stage of `signoff run signoff/si_bpdsm.toml`, which applies the patch to a copy and rebuilds it with `make netlist layout`, measured cm_gain of 0.943, 1.028 and 0.905 and cm_settle_ns of 5987.5, 4862.5 and 4112.5 at tt, ss and ff. The common mode was still moving at the last sample (cycle 47) at tt, and the fault fails both rows at every corner.

### Time step

The testbench runs `.tran 0.2n {(step_cycle+1)*tcyc} 0 0.2n` with reltol=1e-4. The step was chosen from the runs below, which compare each figure with a reference at tstep = tmax = 0.1 ns, the step that the earlier line `.tran 0.1n` gave. A setting is kept only if every printed figure moves by less than a tenth of its margin to its row and by less than 3 % of itself, and a figure without a row is held to 3 % alone. A settling cycle therefore may not move at all. The extracted runs come from `tclsh doc/step_study.tcl run integrator CORNER OUT NAME TSTEP TMAX RELTOL` and each table from `tclsh doc/step_study.tcl table integrator OUT REFERENCE NAME...`. Seconds are the elapsed time of ngspice with two runs at a time on two cores, so they compare only roughly. These runs were made with C_H at 23 x 23 um and were not repeated at 24 um. The bench has since taken ngspice's KLU solver (option klu). On the extracted netlist at ss, `signoff sim signoff/si_bpdsm.toml integrator --corner ss` gave every printed figure to its last digit with and without it, in 222 s against 263 s.

The reference was first checked at ss on the extracted netlist against tstep = tmax = 0.05 ns with reltol 1e-5, and no figure moved. Coarser steps were then tried at ss. Up to the tables of the schematic, every run has the common-mode step at cycle 50.

| Figure | Bound | 0.1n/0.1n, 1e-4 | 0.05n/0.05n, 1e-5 | 0.2n/0.2n, 1e-4 | 0.5n/0.5n, 1e-4 | 1n/1n, 1e-4 | 2n/2n, 1e-4 | 5n/5n, 1e-4 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| cmfb_a_final | 0.0177 (3 %) | 0.59023 | 0.59023 | 0.59023 | 0.59023 | 0.59022 | 0.59022 | 0.59022 |
| cmfb_a_settle_cycles | 0.09 (3 %) | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| cmfb_b_final | 0.0177 (3 %) | 0.59016 | 0.59016 | 0.59016 | 0.59016 | 0.59017 | 0.59018 | 0.59017 |
| cmfb_b_settle_cycles | 0.09 (3 %) | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| memory_a_final_ua | 0.631 (3 %) | 21.0173 | 21.0173 | 21.0173 | 21.0174 | 21.0180 | 21.0185 | 21.0184 |
| memory_a_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| memory_b_final_ua | 0.631 (3 %) | 21.0393 | 21.0393 | 21.0392 | 21.0386 | 21.0366 | 21.0342 | 21.0344 |
| memory_b_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| cm_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| cm_settle_ns | 18.4 (3 %) | 612.50 | 612.50 | 612.50 | 612.50 | 612.50 | 612.50 | 612.50 |
| cm_gain | 0.0135 (a tenth of the margin) | 0.4654 | 0.4654 | 0.4654 | 0.4651 | 0.4644 | 0.4636 | 0.4636 |
| cm_gain_signed | 0.0135 (a tenth of the margin) | 0.4654 | 0.4654 | 0.4654 | 0.4651 | 0.4644 | 0.4636 | 0.4636 |
| time points | | 77613 | 156949 | 47605 | 30676 | 26009 | 24578 | 24663 |
| seconds | | 164.0 | 387.9 | 127.5 | 83.1 | 78.2 | 80.9 | 75.7 |
| within every bound | | yes | yes | yes | yes | yes | yes | yes |

Every extracted figure at ss holds up to 5 ns. Above 1 ns the count of time points hardly falls, because the step is then set by the truncation-error control at the corners of the clock ramps, twelve in every cycle, and not by tmax. The charge tolerance chgtol=1e-18 decides how finely those edges are followed. A looser chgtol cuts the time points but moves settling cycles at ff, so it stays at 1e-18. At ss the same two values moved no figure. In the table below the last two columns were run with chgtol=1e-16 and 1e-14 written into the testbench's .options.

| Figure | Bound | 0.1n/0.1n, 1e-4 | 0.5n/0.5n, 1e-4 | 1n/1n, 1e-4 | 2n/2n, 1e-4 | 2n/2n, 1e-4, chgtol=1e-16 | 2n/2n, 1e-4, chgtol=1e-14 |
|---|---:|---:|---:|---:|---:|---:|---:|
| cmfb_a_final | 0.0197 (3 %) | 0.65761 | 0.65761 | 0.65761 | 0.65760 | 0.65760 | 0.65758 |
| cmfb_a_settle_cycles | 0.09 (3 %) | 3 | 3 | 3 | 3 | 3 | 3 |
| cmfb_b_final | 0.0197 (3 %) | 0.65743 | 0.65743 | 0.65743 | 0.65743 | 0.65743 | 0.65744 |
| cmfb_b_settle_cycles | 0.06 (3 %) | 2 | 2 | 2 | 2 | 3 (too far) | 3 (too far) |
| memory_a_final_ua | 0.602 (3 %) | 20.0832 | 20.0832 | 20.0833 | 20.0851 | 20.0859 | 20.0890 |
| memory_a_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 4 | 4 | 5 (too far) |
| memory_b_final_ua | 0.604 (3 %) | 20.1222 | 20.1221 | 20.1217 | 20.1195 | 20.1184 | 20.1166 |
| memory_b_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 4 | 4 | 4 |
| cm_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 4 | 4 | 5 (too far) |
| cm_settle_ns | 18.4 (3 %) | 612.50 | 612.50 | 612.50 | 612.50 | 612.50 | 737.50 (too far) |
| cm_gain | 0.0118 (a tenth of the margin) | 0.4823 | 0.4823 | 0.4822 | 0.4822 | 0.4825 | 0.4825 |
| cm_gain_signed | 0.0118 (a tenth of the margin) | 0.4823 | 0.4823 | 0.4822 | 0.4822 | 0.4825 | 0.4825 |
| time points | | 84826 | 38348 | 33479 | 31397 | 20552 | 9762 |
| seconds | | 209.8 | 117.4 | 115.8 | 94.6 | 127.1 | 85.8 |
| within every bound | | yes | yes | yes | yes | no | no |

The netlist of the schematic is more sensitive to the step. At coarse steps its first two cycles after the bias step come out differently, as the samples.txt of each run shows, and the error then decays with the settling. At 1 ns and 2 ns the schematic at ff settles one cycle early, and at 0.5 ns memory_b_settle_cycles at tt moves from 2 to 1. The testbench therefore keeps tstep = tmax = 0.2 ns, and memory_b_settle_cycles on the schematic at tt decides. The schematic runs are `signoff sim signoff/si_bpdsm.toml integrator --schematic --corner C --at fs=8e6` on testbench netlists at each step, passed through SI_TESTBENCHES as the script does, and tabled with the same script. Each heading gives the cycle of the common-mode step. cmfb_b_settle_cycles at tt reads 0 in every column. The script that made the table marked it too far only because 3 % of zero leaves a bound of zero. It now takes a move of zero as within that bound.

| Figure | Bound | 0.1n/0.1n, 1e-4, step at 50 | 0.2n/0.2n, 1e-4, step at 48 | 0.5n/0.5n, 1e-4, step at 48 | 2n/2n, 1e-4, step at 48 |
|---|---:|---:|---:|---:|---:|
| cmfb_a_final | 0.0189 (3 %) | 0.62944 | 0.62944 | 0.62944 | 0.62943 |
| cmfb_a_settle_cycles | 0.03 (3 %) | 1 | 1 | 1 | 1 |
| cmfb_b_final | 0.0189 (3 %) | 0.62934 | 0.62934 | 0.62934 | 0.62934 |
| cmfb_b_settle_cycles | 0 (3 %) | 0 | 0 (too far) | 0 (too far) | 0 (too far) |
| memory_a_final_ua | 0.616 (3 %) | 20.5478 | 20.5478 | 20.5479 | 20.5500 |
| memory_a_settle_cycles | 0.06 (3 %) | 2 | 2 | 2 | 2 |
| memory_b_final_ua | 0.617 (3 %) | 20.5663 | 20.5662 | 20.5660 | 20.5635 |
| memory_b_settle_cycles | 0.06 (3 %) | 2 | 2 | 1 (too far) | 2 |
| cm_settle_cycles | 0.06 (3 %) | 2 | 2 | 2 | 2 |
| cm_settle_ns | 10.9 (3 %) | 362.50 | 362.50 | 362.50 | 362.50 |
| cm_gain | 0.0122 (a tenth of the margin) | 0.4780 | 0.4777 | 0.4777 | 0.4782 |
| cm_gain_signed | 0.0122 (a tenth of the margin) | 0.4780 | 0.4777 | 0.4777 | 0.4782 |
| time points | | 79221 | 47735 | 31410 | 24318 |
| seconds | | 51.7 | 27.1 | 29.3 | 28.2 |
| within every bound | | yes | no | no | no |

| Figure | Bound | 0.1n/0.1n, 1e-4, step at 50 | 0.2n/0.2n, 1e-4, step at 48 | 0.5n/0.5n, 1e-4, step at 48 | 1n/1n, 1e-4, step at 50 | 2n/2n, 1e-4, step at 48 |
|---|---:|---:|---:|---:|---:|---:|
| cmfb_a_final | 0.0197 (3 %) | 0.65709 | 0.65709 | 0.65709 | 0.65709 | 0.65709 |
| cmfb_a_settle_cycles | 0.06 (3 %) | 2 | 2 | 2 | 2 | 2 |
| cmfb_b_final | 0.0197 (3 %) | 0.65699 | 0.65699 | 0.65699 | 0.65699 | 0.65699 |
| cmfb_b_settle_cycles | 0.06 (3 %) | 2 | 2 | 2 | 1 (too far) | 1 (too far) |
| memory_a_final_ua | 0.601 (3 %) | 20.0292 | 20.0293 | 20.0292 | 20.0289 | 20.0282 |
| memory_a_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 3 (too far) | 3 (too far) |
| memory_b_final_ua | 0.601 (3 %) | 20.0492 | 20.0492 | 20.0492 | 20.0495 | 20.0500 |
| memory_b_settle_cycles | 0.09 (3 %) | 3 | 3 | 3 | 3 | 2 (too far) |
| cm_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 | 3 (too far) | 3 (too far) |
| cm_settle_ns | 18.4 (3 %) | 612.50 | 612.50 | 612.50 | 487.50 (too far) | 487.50 (too far) |
| cm_gain | 0.0118 (a tenth of the margin) | 0.4825 | 0.4795 | 0.4793 | 0.4825 | 0.4798 |
| cm_gain_signed | 0.0118 (a tenth of the margin) | 0.4825 | 0.4795 | 0.4793 | 0.4825 | 0.4798 |
| time points | | 84738 | 52800 | 36778 | 32971 | 29631 |
| seconds | | 68.0 | 30.3 | 22.6 | 26.3 | 32.5 |
| within every bound | | yes | yes | yes | no | no |

The common-mode step was moved from cycle 50 to cycle 48, the earliest cycle that the runner accepts. Settling is judged on the samples before the step, and the settled value is the mean of cycles 40 to 47, so the two cycles that the step at cycle 50 added were idle. The differential input at fs/4 repeats every four cycles, so the step at cycle 48 meets the opposite phase of the cosine. In the runs here this moved cm_gain by 0.003 or less, for example from 0.4654 to 0.4629 at ss on the extracted netlist. The chosen setting was checked against the reference at every corner on the extracted netlist. At ss the middle column keeps the 0.1 ns step with the common-mode step at cycle 48, and the last column is the testbench as it stands.

| Figure | Bound | 0.1n/0.1n, 1e-4, step at 50 | 0.1n/0.1n, 1e-4, step at 48 | 0.2n/0.2n, 1e-4, step at 48 |
|---|---:|---:|---:|---:|
| cmfb_a_final | 0.0177 (3 %) | 0.59023 | 0.59023 | 0.59023 |
| cmfb_a_settle_cycles | 0.09 (3 %) | 3 | 3 | 3 |
| cmfb_b_final | 0.0177 (3 %) | 0.59016 | 0.59016 | 0.59016 |
| cmfb_b_settle_cycles | 0.09 (3 %) | 3 | 3 | 3 |
| memory_a_final_ua | 0.631 (3 %) | 21.0173 | 21.0173 | 21.0173 |
| memory_a_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 |
| memory_b_final_ua | 0.631 (3 %) | 21.0393 | 21.0393 | 21.0392 |
| memory_b_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 |
| cm_settle_cycles | 0.12 (3 %) | 4 | 4 | 4 |
| cm_settle_ns | 18.4 (3 %) | 612.50 | 612.50 | 612.50 |
| cm_gain | 0.0135 (a tenth of the margin) | 0.4654 | 0.4629 | 0.4629 |
| cm_gain_signed | 0.0135 (a tenth of the margin) | 0.4654 | 0.4629 | 0.4629 |
| time points | | 77613 | 74597 | 45769 |
| seconds | | 164.0 | 190.6 | 111.7 |
| within every bound | | yes | yes | yes |

| Figure | Bound | 0.1n/0.1n, 1e-4, step at 50 | 0.2n/0.2n, 1e-4, step at 48 |
|---|---:|---:|---:|
| cmfb_a_final | 0.0189 (3 %) | 0.62945 | 0.62945 |
| cmfb_a_settle_cycles | 0.12 (3 %) | 4 | 4 |
| cmfb_b_final | 0.0189 (3 %) | 0.62926 | 0.62926 |
| cmfb_b_settle_cycles | 0.09 (3 %) | 3 | 3 |
| memory_a_final_ua | 0.616 (3 %) | 20.5379 | 20.5379 |
| memory_a_settle_cycles | 0.15 (3 %) | 5 | 5 |
| memory_b_final_ua | 0.617 (3 %) | 20.5700 | 20.5701 |
| memory_b_settle_cycles | 0.12 (3 %) | 4 | 4 |
| cm_settle_cycles | 0.15 (3 %) | 5 | 5 |
| cm_settle_ns | 22.1 (3 %) | 737.50 | 737.50 |
| cm_gain | 0.0121 (a tenth of the margin) | 0.4787 | 0.4787 |
| cm_gain_signed | 0.0121 (a tenth of the margin) | 0.4787 | 0.4787 |
| time points | | 80437 | 48940 |
| seconds | | 196.5 | 140.0 |
| within every bound | | yes | yes |

| Figure | Bound | 0.1n/0.1n, 1e-4, step at 50 | 0.2n/0.2n, 1e-4, step at 48 |
|---|---:|---:|---:|
| cmfb_a_final | 0.0197 (3 %) | 0.65761 | 0.65761 |
| cmfb_a_settle_cycles | 0.09 (3 %) | 3 | 3 |
| cmfb_b_final | 0.0197 (3 %) | 0.65743 | 0.65743 |
| cmfb_b_settle_cycles | 0.06 (3 %) | 2 | 2 |
| memory_a_final_ua | 0.602 (3 %) | 20.0832 | 20.0832 |
| memory_a_settle_cycles | 0.12 (3 %) | 4 | 4 |
| memory_b_final_ua | 0.604 (3 %) | 20.1222 | 20.1222 |
| memory_b_settle_cycles | 0.12 (3 %) | 4 | 4 |
| cm_settle_cycles | 0.12 (3 %) | 4 | 4 |
| cm_settle_ns | 18.4 (3 %) | 612.50 | 612.50 |
| cm_gain | 0.0118 (a tenth of the margin) | 0.4823 | 0.4815 |
| cm_gain_signed | 0.0118 (a tenth of the margin) | 0.4823 | 0.4815 |
| time points | | 84826 | 52847 |
| seconds | | 209.8 | 130.3 |
| within every bound | | yes | yes |

Run alone on one core at tt on the extracted netlist, `signoff sim signoff/si_bpdsm.toml integrator --corner tt --at fs=8e6` took 121 s of ngspice for 49 cycles and 48940 time points. The testbench at 0.1 ns with the step at cycle 50 took 219 s for 51 cycles and 80437 time points in the same way, and at 2 ns with the step at cycle 48 it took 80 s.

## Operating points

`make optable` runs the netlisted schematic at each corner of the specification with the input currents 0, +J/2 and -J/2 on INP and the opposite on INN. The cell first samples (an operating point with PHI high), then holds and drives a sampling copy of itself as described above, and is read after 50 ns of holding. The run checks that every device except the switches keeps at least 100 mV of V_DS above V_DSAT in both phases, and writes the tables below. The resistor and capacitor corners do not move this cell's operating point, because the cell holds no resistor and C_H carries no DC current. `make optable-check`, which `make test` runs, fails when the tables here differ from a fresh run.

<!-- op-table begin: generated by make optable (xschem/tb/memcell_op.tcl), do not edit -->
Node voltages while sampling (V):

| Node | tt 0 | tt +J/2 | tt -J/2 | ss 0 | ss +J/2 | ss -J/2 | ff 0 | ff +J/2 | ff -J/2 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| input and output, folded node (INP) | 0.794 | 0.768 | 0.835 | 0.773 | 0.741 | 0.822 | 0.870 | 0.848 | 0.904 |
| memory gate (gatep) | 0.794 | 0.768 | 0.835 | 0.773 | 0.741 | 0.822 | 0.870 | 0.848 | 0.904 |
| memory drain, regulated node (drainp) | 0.574 | 0.575 | 0.573 | 0.505 | 0.507 | 0.505 | 0.685 | 0.685 | 0.684 |
| regulating-stage output, fold cascode gate (regp) | 1.303 | 1.264 | 1.324 | 1.180 | 1.133 | 1.206 | 1.462 | 1.428 | 1.480 |
| sink cascode source (sinkp) | 0.225 | 0.225 | 0.225 | 0.296 | 0.296 | 0.296 | 0.171 | 0.171 | 0.171 |
| source cascode source (srcp) | 1.526 | 1.526 | 1.527 | 1.282 | 1.282 | 1.283 | 1.754 | 1.754 | 1.755 |
| sink cascode gate (vcasn) | 0.928 | 0.928 | 0.928 | 0.983 | 0.983 | 0.983 | 0.887 | 0.887 | 0.887 |
| source cascode gate (vcasp) | 0.384 | 0.384 | 0.384 | 0.264 | 0.264 | 0.264 | 0.533 | 0.533 | 0.533 |
| common-mode sense (cmsense) | 0.689 | 0.689 | 0.689 | 0.643 | 0.643 | 0.643 | 0.782 | 0.782 | 0.782 |
| CMFB output (cmfb) | 0.630 | 0.629 | 0.629 | 0.592 | 0.592 | 0.592 | 0.656 | 0.656 | 0.656 |

Node voltages while holding and driving a sampling cell (V):

| Node | tt 0 | tt +J/2 | tt -J/2 | ss 0 | ss +J/2 | ss -J/2 | ff 0 | ff +J/2 | ff -J/2 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| input and output, folded node (INP) | 0.794 | 0.840 | 0.764 | 0.771 | 0.851 | 0.730 | 0.870 | 0.907 | 0.847 |
| memory gate (gatep) | 0.794 | 0.768 | 0.835 | 0.773 | 0.741 | 0.822 | 0.870 | 0.848 | 0.904 |
| memory drain, regulated node (drainp) | 0.574 | 0.575 | 0.573 | 0.505 | 0.507 | 0.505 | 0.685 | 0.685 | 0.684 |
| regulating-stage output, fold cascode gate (regp) | 1.304 | 1.264 | 1.326 | 1.182 | 1.134 | 1.209 | 1.461 | 1.424 | 1.481 |
| sink cascode source (sinkp) | 0.225 | 0.225 | 0.225 | 0.296 | 0.296 | 0.296 | 0.172 | 0.172 | 0.172 |
| source cascode source (srcp) | 1.526 | 1.527 | 1.526 | 1.282 | 1.283 | 1.282 | 1.754 | 1.755 | 1.754 |
| sink cascode gate (vcasn) | 0.928 | 0.928 | 0.928 | 0.983 | 0.983 | 0.983 | 0.887 | 0.887 | 0.887 |
| source cascode gate (vcasp) | 0.384 | 0.384 | 0.384 | 0.264 | 0.264 | 0.264 | 0.533 | 0.533 | 0.533 |
| common-mode sense (cmsense) | 0.689 | 0.689 | 0.689 | 0.643 | 0.643 | 0.643 | 0.782 | 0.782 | 0.782 |
| CMFB output (cmfb) | 0.630 | 0.630 | 0.630 | 0.592 | 0.592 | 0.592 | 0.656 | 0.656 | 0.656 |

Supply current at zero signal (uA):

| Corner | VDD, temperature | I(VDD) | into IBN | total |
|---|---|---:|---:|---:|
| tt | 1.8 V, 27 C | 107.9 | 5.0 | 112.9 |
| ss | 1.62 V, 125 C | 108.6 | 5.0 | 113.6 |
| ff | 1.98 V, -40 C | 107.6 | 5.0 | 112.6 |

Transfer of the stored differential current into the sampling copy:

| Corner | input | stored | passed on | error |
|---|---|---:|---:|---:|
| tt | +J/2 | 19.999 uA | 19.988 uA | -0.057 % |
| tt | -J/2 | -19.999 uA | -19.988 uA | -0.057 % |
| ss | +J/2 | 19.998 uA | 19.962 uA | -0.178 % |
| ss | -J/2 | -19.998 uA | -19.962 uA | -0.178 % |
| ff | +J/2 | 19.999 uA | 20.004 uA | +0.027 % |
| ff | -J/2 | -19.999 uA | -20.004 uA | +0.027 % |

Least V_DS - V_DSAT over the three inputs (mV); switches work in triode and are not judged:

| Device | tt sampling | tt holding | ss sampling | ss holding | ff sampling | ff holding | judged |
|---|---:|---:|---:|---:|---:|---:|---|
| xbp | 975 | 975 | 819 | 819 | 1079 | 1079 | yes |
| xbn | 551 | 551 | 492 | 492 | 592 | 592 | yes |
| xcns | 735 | 735 | 475 | 475 | 977 | 977 | yes |
| xcnd | 604 | 604 | 554 | 554 | 634 | 634 | yes |
| xcpd | 991 | 991 | 849 | 849 | 1087 | 1087 | yes |
| xcps | 305 | 305 | 162 | 162 | 471 | 471 | yes |
| xsenp | 1006 | 1006 | 852 | 852 | 1108 | 1108 | yes |
| xsenn | 1006 | 1006 | 852 | 852 | 1108 | 1108 | yes |
| xcmd | 975 | 975 | 817 | 817 | 1079 | 1079 | yes |
| xcmr | 610 | 610 | 540 | 540 | 719 | 719 | yes |
| xcmm | 1034 | 1034 | 869 | 868 | 1205 | 1205 | yes |
| xcmn | 551 | 551 | 490 | 491 | 593 | 593 | yes |
| xrst | -46 | -46 | -61 | -61 | -35 | -35 | switch |
| xsrcp | 137 | 137 | 175 | 174 | 109 | 109 | yes |
| xsrccp | 561 | 556 | 305 | 276 | 739 | 736 | yes |
| xcasp | 140 | 118 | 164 | 129 | 121 | 106 | yes |
| xregp | 243 | 242 | 147 | 145 | 293 | 293 | yes |
| xrlp | 1185 | 1185 | 1030 | 1032 | 1365 | 1361 | yes |
| xswp | -152 | -44 | -116 | -58 | -153 | -33 | switch |
| xdump | -45 | -144 | -61 | -110 | -34 | -148 | switch |
| xmemp | 1120 | 1120 | 988 | 988 | 1205 | 1205 | yes |
| xskcp | 271 | 271 | 103 | 103 | 454 | 454 | yes |
| xsnkp | 146 | 146 | 194 | 193 | 109 | 109 | yes |
| xtrmp | 146 | 146 | 195 | 193 | 108 | 109 | yes |
| xsrcn | 137 | 137 | 175 | 174 | 109 | 109 | yes |
| xsrccn | 561 | 556 | 305 | 276 | 739 | 736 | yes |
| xcasn | 140 | 118 | 164 | 129 | 121 | 106 | yes |
| xregn | 243 | 242 | 147 | 145 | 293 | 293 | yes |
| xrln | 1185 | 1185 | 1030 | 1032 | 1365 | 1361 | yes |
| xswn | -152 | -44 | -116 | -58 | -153 | -33 | switch |
| xdumn | -45 | -144 | -61 | -110 | -34 | -148 | switch |
| xmemn | 1120 | 1120 | 988 | 988 | 1205 | 1205 | yes |
| xskcn | 271 | 271 | 103 | 103 | 454 | 454 | yes |
| xsnkn | 146 | 146 | 194 | 193 | 109 | 109 | yes |
| xtrmn | 146 | 146 | 195 | 193 | 108 | 109 | yes |
| xtrs | -203 | -45 | -193 | -58 | -193 | -32 | switch |
| xtrh | -45 | -203 | -58 | -192 | -32 | -193 | switch |

Every judged device keeps at least 100 mV of V_DS above V_DSAT.
<!-- op-table end -->

## Layout

layout/si_memcell.tcl draws the cell from the same parameter file with the shared procedures of layout/lib.tcl, and `make layout` writes build/mag/si_memcell.mag and build/gds/si_memcell.gds.

The cell is built of four device rows, from the bottom: the lower nMOS row (switches, reset, dummies, fold cascodes, sink cascodes, regulator loads, trims and trim switches), the lower pMOS row (regulators, sense devices, source cascodes and the memory pair), the upper pMOS row (sources and the pMOS bias devices) and the upper nMOS row (sinks and the nMOS bias devices). Two routing channels on metal1 and metal2 lie between the rows. PHI, PHIB and RST run in a third channel of their own, between the lower nMOS row and the bottom VSS rail, and the clocked devices take their gate contacts on that side, so no clock track runs beside or across a memory-gate track. The router also keeps two tracks between each memory-gate net and its folded node, trimg or cmfb. Every row is mirrored about the cell's centre line, with the positive half on the left, and ends in dummies tied to its rail. The trim switches are the exception: they sit outside the dummies at the two ends of the lower nMOS row, XTRH on the left and XTRS on the right next to the cmfb feed-through. The cmfb strap of the lower channel is therefore under 1 um long, and trimg takes the lowest track of that channel, six tracks below the memory-gate tracks. The memory pair is split into halves placed A B B A, with a dummy on each side. A p-tap ring on VSS surrounds the whole cell, and an n-tap ring on VDD surrounds both pMOS rows in their n-well. The two MIM capacitors lie over the middle of the cell, their bottom plates tied to the VSS ring through via2, and their top plates brought down to the memory gates through metal4 and metal3 islands. Every port is labelled on metal2 in the top cell, in the order of the schematic. The wire from each memory drain to its regulator's gate is drawn by a block of its own, which the fault regfb_open_lvs removes.

The clock channel was added after extraction showed eps_q at ff of -1.56 %. With PHI and PHIB routed in the same channel as the gate nets, PHIB coupled 1.52 fF onto gatep and PHI 0.63 fF. Their opposite edges at the start of the hold phase left a step of about 1.4 mV on C_H, which g_m turns into a signal-dependent current error, because g_m follows the stored current. The couplings from PHI, PHIB and RST to both gates are now 0.03 fF to 0.07 fF.

Before the trim switches were added, the trim gates were on cmfb, whose track ran the full width of the lower channel beside gatep and coupled 2.50 fF onto gatep but only 0.29 fF onto gaten. Now trimg couples about equally onto both gates, where the gatep and gaten straps from the switches cross its track, and cmfb couples 0.09 fF onto gaten and nothing that extraction lists onto gatep. Couplings onto the memory gates, in the extracted netlist of `signoff run signoff/si_bpdsm.toml --only drc,lvs,pex` (fF):

| From | gatep | gaten |
|---|---:|---:|
| trimg | 0.25 | 0.24 |
| cmfb | 0.00 | 0.09 |
| PHI | 0.05 | 0.05 |
| PHIB | 0.07 | 0.07 |
| RST | 0.07 | 0.03 |
| IBN | 0.83 | 0.49 |

| Figure | Value | Run |
|---|---|---|
| size | 55.46 x 39.77 um | `make layout` |
| area | 2220 um2 | `signoff run signoff/si_bpdsm.toml --only drc,lvs,pex` (si_memcell.area_um2) |
| drc, lvs, pex | pass, 39 devices and 9 ports match | the same run |
| guard ring | pass | `make guard-ring` |

The generator places each row from the parameter file, so new sizes need no edit of the generator. The memory pair must have an even nf x m, because it is split in two. A device with more than one finger must be at least 0.26 um long, and a capacitor side must lie between 2 um and 30 um. Note that a finger width of 3.25 um for XCMR made the kit's device generator draw contacts that failed licon.1 to licon.4 and several li and met1 rules, while 3.2 um, 3.3 um, 4.0 um and 4.1 um were clean. The cause was not found, so new widths must pass DRC before they are kept.
