# si_resonator

si_resonator is the first resonator of si_bpdsm: two lossless discrete integrators in a loop with the crossed feedback of 2, as in Fig. 2 of "A CMOS 0.8-μm Transistor-Only 1.63-MHz Switched-Current Bandpass ΣΔ Modulator for AM Signal A/D Conversion" (Section II), scaled for the signal scale of doc/sizing.md. Each integrator holds two si_memcell that sample on opposite phases, and the paths between the integrators are output copies of the memory transistors inside the cells. The schematic is xschem/si_resonator.sch, with its sizes in xschem/si_resonator.params. The second resonator (feedback 2, forward 1 and the quantizer tap) has its cells drawn as variants but is not assembled yet, and neither resonator is laid out.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, ground |
| INP, INN | in | input current into A1a while PHI1D is high (the scaled input and DAC1 of the loop) |
| OUTP, OUTN | out | the A_RES copy of B1a (weight k2/2), delivered while PHI1D is high, when the second resonator's first cell samples |
| PHI1, PHI1B, PHI2, PHI2B | in | memory-switch phases and their complements, which never overlap |
| PHI1D, PHI2D | in | steering phases, high with their plain phase and falling after it, so that no cell output is left open |
| FB | in | closes the crossed feedback into A1a; PHI1D while RST is low |
| DMP | in | runs B1a's copies into the dump node; PHI2D, or high while RST is high |
| RST | in | shorts every cell's memory gates, which stores a zero differential current |
| IBN1 to IBN4, IBP1 to IBP4 | in | the 5 uA bias pair of each cell, from si_bias |

FB and DMP are separate ports because the crossed feedback stays open while RST is high and until the CMFB outputs have settled (design review, C1 and C2). si_clkgen and si_wake will drive them. PHI1 and PHI2 must keep clocking while RST is high, for at least a whole hold of every cell: with both held low during RST, the shorted gates have no path to a defined level, every cell holds about 38 uA of common mode by the release, and the release ends in the latched state (review W1). Both held high during RST reach the operating point as well.

## Circuit

| Cell | Kind | Samples on | Input while sampling | Copies |
|---|---|---|---|---|
| A1a | si_memcell_fwd1 | PHI1 | INP, the return of A1b and the crossed feedback copy of B1a | forward, 1/a1, into B1a |
| A1b | si_memcell | PHI2 | A1a | |
| B1a | si_memcell_fb1 | PHI2 | the forward copy of A1a and the return of B1b | feedback, 2 a1, crossed into A1a; A_RES, k2/2, to OUTP and OUTN |
| B1b | si_memcell | PHI1 | B1a | |

A1a and A1b form the delaying integrator A, and B1a and B1b the non-delaying integrator B. B1a samples A1a's forward copy in the same cycle, and A1a takes B1a's feedback copy one cycle later, so the loop is z^-1/(1 + z^-2) with a1 (1/a1)(2 a1) = 2. The feedback is crossed, which inverts the differential current, while the forward path is straight.

### Output copies

si_memcell has no port on its memory gates, so the copies are drawn inside variants of the cell. `xschem/variants.tcl` writes si_memcell_fwd1, si_memcell_fb1, si_memcell_fwd2 and si_memcell_fb2 from xschem/si_memcell.sch and the copy set xschem/si_memcell.copies, and `make variants-check` fails when a committed variant differs from a fresh one. si_memcell itself is not changed. On each half, a copy of weight w holds these devices:

| Device | Role | Function |
|---|---|---|
| XC*_CP | COPY_copy | pfet with its gate on the memory gate, w times the memory transistor's width |
| XC*_F | COPY_fold | nMOS fold whose gate is the cell's regulator output, so the copy's drain sits at the memory drain's voltage and the copy matches the memory transistor's V_DS |
| XC*_S, XC*_SC | COPY_source, COPY_sourcecas | cascoded pMOS source of F units into the output |
| XC*_K, XC*_KC | COPY_sink, COPY_sinkcas | cascoded nMOS sink on the copy's drain |
| XC*_MS, XC*_MC, XC*_MD, XC*_M | COPY_sense, COPY_meancas, COPY_meandiode, COPY_mean | damped copies only: a one-finger sense pfet on each memory gate into a cascoded diode, mirrored into both sinks |

The output delivers F units less the fold's current, which is the sink less w times the memory current. A fixed copy sinks F + 9 w units, the cell's sink less its source, so at zero signal it delivers w times the cell's held offset, and it passes w times the held current, common mode included. A damped copy sinks F units plus the mean mirror, which carries (m_mean / m_diode)(2/8) times the sum of the two memory currents, so it delivers w (I_MP - I_MN)/2 and passes no common mode. Each copy is the cell's own output branch scaled by its weight: w times the cell's seven source units, its fold of four fingers (rounded up), its source and sink cascodes, and for a fixed copy its sixteen sink units, so the fold carries w times the current of the cell's own fold and keeps the cell's margins at a held current of J/2 (see Operating points). The copy rows and each variant's C_H are written by `bin/ossizer size memcell` (doc/sizing.md).

### Dump

A copy delivers current in both phases, but its destination samples in only one. While its own cell samples, A1a's forward copy is steered by PHI1D into the dump node, and B1a's copies by DMP. The dump node is a pfet diode of the memory transistor's size with a sink of 20 uA, so it sits at the level of a cell input and takes up to about 20 uA from the copies. A copy left open would run to a rail and dump its charge into the next cell when it is connected (doc/memcell.md, Cell-to-cell transfer).

## Common-mode step

The testbench xschem/tb/resonator_cm.sch feeds each cell from an ideal 5 uA bias pair and gives the resonator a supply of its own (VDDR), so that `res_idd_ua` is the resonator's own current. Every cell samples through the first window, so no held memory gate starts from the charge of the operating point. RST is high for two cycles with the feedback open, and at cycle 6 a step of 2 uA is added on each side of A1a's input, steered by PHI1D as a current from the previous stage would be. OUTP and OUTN run into a pfet diode at the level of a cell input. `xschem/tb/resonator.tcl` runs the testbench for 48 cycles after the step and prints the figures below. The arithmetic is in `xschem/tb/resonator_figures.tcl` and `xschem/tb/integrator_figures.tcl`, and `tests/benches/resonator_figures.test` checks it.

| Figure | Definition |
|---|---|
| res_cm_settle_cycles | the last cycle after the step whose sample lies outside 0.5 % of its final value, the latest over eight quantities: the CMFB output (node cmfb) and the held common-mode memory current (I_MP + I_MN)/2 of each cell. Samples are taken once a cycle at the end of phi2, and the final value is the mean of the samples 40 to 47 after the step, as the plan's Wake-up section defines settling. |
| res_cm_shift_ua | the largest distance of a cell's final held common-mode current from J = 20 uA (xschem/si_bpdsm.scale) |
| res_idd_ua | the mean current of VDDR over the last eight cycles |

The row res_cm_settle of `signoff/si_bpdsm.toml` holds res_cm_settle_cycles at 8 or fewer at every corner. Until the resonator is laid out, signoff judges it on the schematic as res_cm_settle/schematic, and the row stands on `signoff/pending`. The fault res_undamped draws the feedback copy as a fixed copy, which returns its common mode, and is aimed at that row.

| Corner | res_cm_settle_cycles | res_cm_shift_ua | res_idd_ua | undamped: res_cm_settle_cycles | undamped: res_cm_shift_ua |
|---|---:|---:|---:|---:|---:|
| tt | 1 | 2.20 | 695.0 | 14 | 19.07 |
| ss | 1 | 2.88 | 704.2 | 11 | 12.58 |
| ff | 1 | 1.85 | 686.9 | 12 | 19.72 |

The figures come from the spec stage of `signoff run signoff/si_bpdsm.toml` inside `.ci/run` at commit 4b11ac3, and the undamped columns from its fault stage, which applies tests/faults/res_undamped.patch to a copy of the tree and runs `make variants netlist` there. The transient carries no device noise. The damped resonator's common mode settles one cycle after the step at every corner, because with the feedback copy passing no common mode each integrator is left with its own common-mode pole at g^2, about 0.23. Its cells still hold their common mode up to 2.9 uA from J, because the forward copy passes A1a's held offset on to B1a and the feedback copy delivers about +0.8 uA of common mode of its own (see Hand checks).

Without the damping the common mode does not settle as a linear loop. It moves away by about 0.86 of its previous move in each cycle, as the pole g^2 (2 + √3) predicts, until one cell reaches the edge of its common-mode range, and then comes to rest there with a cell up to 19.7 uA from J. With the present copy rows it comes to rest at tt in the latched state of the closed wake case (A1a at 0.93 uA, A1b and B1a at 26.3 uA, review W6). The count of res_cm_settle_cycles is the time to reach that edge. With the common-mode step at cycle 12 instead of 6 and the first copy rows, the undamped resonator came to rest after only 7 cycles at tt and met the row, so the fault was caught at ss and ff alone (14 cycles each, commit 2ca75cb). res_cm_shift_ua separates the two cases by a factor of 4 or more at every corner, and the stretch row res_cm_shift holds it at 5 uA (J/4: with the scale's held J/2, a shift of J/4 reaches 0.75 J from the bias, where eps_s at ss already grows, design review C5). It is a stretch row, which gates nothing: until the resonator is laid out a gating row on it would fail, and the locked pending list holds no row for it. The same figure is the one that sees a resonator that woke into the latch of the closed wake case: started that way, the bench gives res_cm_settle_cycles of 5, within the row, with res_cm_shift_ua of 19.07 and res_idd_ua of 2092 (review W4). The common-mode range that the damped resonator takes is limited by the cells' own rejection: a step of -8 uA or +8 uA a side at tt settles in 2 and 3 cycles without a latch, but moves A1a by -0.64 uA and B1a by +0.61 uA for each uA of input common mode, as g/(1 - g^2) = 0.62 of an integrator predicts, so res_cm_shift_ua passes 5 uA once the input's common mode is more than about 6 uA a side from its nominal value (review W10). The previous stage and the DAC must keep to that range.

## Common-mode damping

The feedback of 2 a1 from B1a into A1a is crossed, and a crossing inverts only the differential current. The common mode of a plain copy returns with a gain of +2 a1 (1.38 in the scaled loop), so the resonator's common mode sees a positive loop. The feedback copy of B1a therefore passes the differential current alone. It sinks its source units plus a mirror of the mean of the two memory currents, so each half delivers w (I_MP - I_MN)/2 and the common-mode gain of the copy is left to the match of that mirror. This is the kind damped of xschem/si_memcell.copies.

Three other candidates were built and compared with it on the schematic netlist at tt, ss and ff. Each is a copy of the committed tree with one change. The comparison was made at commit 2ca75cb, with the first copy rows (doc/resonator.md, Operating points) and the common-mode step at cycle 12 of a bench at 0.5 ns, so its cycle counts of the undamped resonator differ from those of the table above.

| Candidate | Feedback copy of B1a (copy feedback1 of si_memcell_fb1) | Cells | Change to the tree |
|---|---|---|---|
| undamped | fixed: its own sink of F + 9 w units, so it passes w I_M with its common mode | as built | tests/faults/res_undamped.patch |
| damped | mean mirror: a sink of F units plus an 11 : 2 mirror of a cascoded diode that takes one 6/0.5 sense finger from each memory gate | as built | none |
| crossed | two half-weight copies: each half copies its own memory current at w/2 (6 fingers of 5.52/0.5) and sinks an 11 : 2 mirror of a cascoded diode of its own, fed by a 6.022/0.5 sense finger on the other half's memory gate | as built | doc/resonator/crossed.patch, which adds the kind crossed to xschem/variants.tcl |
| gain032 | fixed | XCMN (row cmload) at one unit and XCMR (row cmref) at 3.3 um, the trial of doc/memcell.md (Common-mode rejection) that lowers the cell's common-mode gain to about 0.32 | res_undamped.patch, and a copy of si_memcell.params passed as MEMCELL_PARAMS |

The crossed copy delivers the same (I_MP - I_MN) w/2 on each half as the mean mirror, with a mirror for each half instead of a shared mean. Its copy transistors and sink mirrors carry half the current of the mean mirror's. The sense finger is 6.022 um wide so that 11/2 of it is exactly w/2 = 0.69 of the memory pair.

### Running the comparison

`doc/resonator/damping.sh` builds each candidate in its own folder and runs it. Run every ngspice step under taskset on one core, because each run takes one thread.

    doc/resonator/damping.sh build CANDIDATE OUT
    taskset -c N doc/resonator/damping.sh cm CANDIDATE CORNER OUT
    taskset -c N doc/resonator/damping.sh copy CANDIDATE CORNER OUT
    tclsh doc/resonator/damping_table.tcl OUT

build writes OUT/tree_CANDIDATE from `git archive HEAD`, applies the candidate's change and runs `make variants netlist build/spec.json` there. cm runs `signoff sim signoff/si_bpdsm.toml resonator_cm --schematic --corner CORNER -j 1` on that tree, which takes 150 s to 440 s on one core. copy runs `doc/resonator/feedback_copy.tcl` on the tree's si_memcell_fb1, which takes about 5 s. The table script reads both outputs of every candidate and corner. The Runs column of the table names the cm and copy steps that made each row.

### Figures

| Figure | Definition |
|---|---|
| res_cm_settle_cycles, held common mode, res_idd_ua | the bench resonator_cm (a step of 2 uA on each side of A1a's input at cycle 12, with the feedback closed). The held common mode is the final (I_MP + I_MN)/2 of A1a, A1b, B1a and B1b, the mean of samples 40 to 47 after the step. res_idd_ua is the resonator's own supply. |
| ratio error of the copy | one si_memcell_fb1 samples zero and plus and minus 3.16 I_ref (6.09 uA, peak_B1a of xschem/si_bpdsm.scale, the largest held current of B1a in the loop) in an operating point. It then holds each state in a second operating point with PHI low, each memory gate fixed at its sampled voltage and every output at the input level (the folded node of the sampling cell at zero input, 0.773 V at ss to 0.870 V at ff). The ratio error is (dI_FBP - dI_FBN) / (w d(I_MP - I_MN)) - 1 between the plus and minus states, with w = 2 a1 = 1.38. |
| g_oFB | the largest output conductance of FBP or FBN over the three states, from the outputs moved 10 mV either side of the input level |
| copy's common-mode gain | the change of (I_FBP + I_FBN)/2 over the change of (I_MP + I_MN)/2 when both held gates move up by 2 mV from the zero state. A fixed copy reads w. |
| copy's supply | the copy's current from VDD at zero: copy transistors, source units and sense devices |
| gate noise of the damping's devices | the white part of the differential memory-gate noise that the sense devices, diodes and mirrors contribute, as a share of the whole white gate noise, from a .noise run of the cell sampling zero with the outputs at the input level. The run and the removal of the 1/f part are those of the bench noise (xschem/tb/noise_post.tcl). |
| copy's own noise at the next input | the white part of the spot noise at fs/4 of I_FBP - I_FBN that comes from the copy's own devices, divided by 4, which refers it to the differential input current of the cell that the copy feeds, the same quantity as S_cell of the bench noise |

The copy's runs are operating points, small-signal and .noise runs, so no time step was chosen for them. An ngspice transient carries no device noise, so the resonator runs carry none either.

<!-- damping-table begin: generated by doc/resonator/damping_table.tcl, do not edit -->
| Candidate | Corner | res_cm_settle_cycles | Held common mode, final (uA) | res_idd_ua | Ratio error of the copy (%) | g_oFB (nS) | Copy's common-mode gain | Copy's supply (uA) | Gate noise of the damping's devices (%) | Copy's own noise at the next input (A^2/Hz) | Wake run with RST low latches | Runs |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---|---|
| undamped | tt | 7 | 14.7, 23.4, 25.4, 18.2 | 649 | -0.89 | 68 | +1.372 | 80.7 | 0.00 | 1.4e-23 | see wake runs | `cm undamped tt`, `copy undamped tt` |
| undamped | ss | 14 | 12.8, 25.0, 27.0, 13.7 | 649 | -0.91 | 62 | +1.372 | 82.0 | 0.00 | 1.7e-23 | see wake runs | `cm undamped ss`, `copy undamped ss` |
| undamped | ff | 14 | 11.5, 24.2, 25.7, 12.7 | 633 | -1.04 | 86 | +1.371 | 79.5 | 0.00 | 1.2e-23 | see wake runs | `cm undamped ff`, `copy undamped ff` |
| damped | tt | 1 | 18.8, 21.4, 22.2, 19.8 | 657 | -0.93 | 68 | +0.038 | 85.8 | 0.11 | 1.4e-23 | see wake runs | `cm damped tt`, `copy damped tt` |
| damped | ss | 1 | 19.2, 22.0, 23.0, 20.2 | 666 | -1.04 | 63 | +0.048 | 87.2 | 0.12 | 1.7e-23 | see wake runs | `cm damped ss`, `copy damped ss` |
| damped | ff | 1 | 18.4, 20.9, 21.3, 19.4 | 650 | -0.91 | 84 | +0.021 | 84.6 | 0.10 | 1.2e-23 | see wake runs | `cm damped ff`, `copy damped ff` |
| crossed | tt | 1 | 18.8, 21.4, 22.2, 19.8 | 628 | -0.27 | 41 | +0.030 | 58.3 | 0.09 | 3.8e-23 | see wake runs | `cm crossed tt`, `copy crossed tt` |
| crossed | ss | 1 | 19.3, 22.0, 22.9, 20.2 | 635 | -0.75 | 38 | +0.033 | 59.1 | 0.10 | 4.3e-23 | see wake runs | `cm crossed ss`, `copy crossed ss` |
| crossed | ff | 1 | 18.2, 21.0, 21.5, 19.4 | 621 | +0.54 | 50 | +0.024 | 57.7 | 0.08 | 3.2e-23 | see wake runs | `cm crossed ff`, `copy crossed ff` |
| gain032 | tt | 1 | 19.1, 21.0, 21.3, 20.1 | 632 | -0.85 | 67 | +1.372 | 80.3 | 0.00 | 1.4e-23 | see wake runs | `cm gain032 tt`, `copy gain032 tt` |
| gain032 | ss | 0 | 20.0, 20.4, 20.8, 20.3 | 633 | -0.76 | 59 | +1.373 | 80.1 | 0.00 | 1.7e-23 | see wake runs | `cm gain032 ss`, `copy gain032 ss` |
| gain032 | ff | 1 | 18.9, 20.6, 20.6, 20.1 | 628 | -1.10 | 87 | +1.371 | 80.0 | 0.00 | 1.2e-23 | see wake runs | `cm gain032 ff`, `copy gain032 ff` |

| Candidate | Corner | Ratio error at J/2 (%) | g_oFB at J/2 (nS) | White gate noise (V^2) | S_cell (A^2/Hz) |
|---|---|---:|---:|---:|---:|
| undamped | tt | -8.60 | 203 | 3.96e-08 | 1.37e-23 |
| undamped | ss | -6.99 | 242 | 5.29e-08 | 1.61e-23 |
| undamped | ff | -10.94 | 193 | 2.95e-08 | 1.15e-23 |
| damped | tt | -9.30 | 206 | 3.91e-08 | 1.37e-23 |
| damped | ss | -9.05 | 250 | 5.23e-08 | 1.61e-23 |
| damped | ff | -8.85 | 186 | 2.91e-08 | 1.15e-23 |
| crossed | tt | -9.23 | 227 | 4.22e-08 | 1.37e-23 |
| crossed | ss | -8.69 | 267 | 5.58e-08 | 1.61e-23 |
| crossed | ff | -9.40 | 217 | 3.17e-08 | 1.15e-23 |
| gain032 | tt | -7.89 | 203 | 3.97e-08 | 1.37e-23 |
| gain032 | ss | -3.46 | 244 | 5.33e-08 | 1.58e-23 |
| gain032 | ff | -11.91 | 192 | 2.94e-08 | 1.15e-23 |
<!-- damping-table end -->

The column "Wake run with RST low latches" refers to the closed case of the wake runs (Wake from zero bias). On the first copy rows the damped resonator latched at tt, ss and ff and the undamped one at tt and ff, and with the present rows the damped one latches at every corner. The crossed and gain032 candidates were not run through the wake bench. The damping therefore decides the common-mode step and not the wake, which the wake rule must carry.

The comparison above was made on the first copy rows. With the present rows (commit 33812dd), `doc/resonator/damping.sh copy damped C` gives the damped feedback copy these figures, and the choice stands:

| Corner | Ratio error at B1a's peak (%) | Ratio error at J/2 (%) | g_oFB (nS) | Copy's common-mode gain | Common mode delivered at zero (uA) | Copy's supply (uA) | Copy's own noise at the next input (A^2/Hz) | S_cell (A^2/Hz) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | -0.12 | -0.12 | 76.2 | +0.035 | +1.00 | 109.8 | 1.88e-23 | 1.37e-23 |
| ss | -0.11 | -0.12 | 72.6 | +0.045 | +0.89 | 111.4 | 2.21e-23 | 1.61e-23 |
| ff | -0.13 | -0.13 | 93.8 | +0.016 | +0.94 | 108.4 | 1.57e-23 | 1.15e-23 |

The scaled fold keeps the copy's ratio within 0.13 % up to J/2, where the first rows lost 9 % there. The copy's own noise is 1.37 times the S_cell of a cell at every corner.

### Choice

The mean mirror (damped) is kept. It settles the common-mode step in one cycle at every corner, and its copy returns 0.02 to 0.05 of the common mode against 1.37 for a fixed copy. Its ratio error, -0.91 % to -1.04 %, spreads over the corners as little as the fixed copy's (-0.89 % to -1.04 %), so it is mostly an offset of the copy itself that the copy's width can size out. The shared diode carries both sense currents, so the noise of the sense devices and the diode reaches both halves alike and leaves the difference. Only the two mirror transistors add differential noise, and they replace twelve sink units of the fixed copy, so the copy's own noise at the next input is that of the fixed copy (1.4e-23 A^2/Hz at tt). It costs the two sense devices, 5.1 uA a cell. The undamped resonator's res_idd_ua (649 uA at tt against 657 uA) is no fair base for that cost, because its cells hold another common mode. The crossed copy draws 27.5 uA less a cell (628 uA at tt) and lowers g_oFB by about 40 %, but each half's sense device and diode reach only that half, through the mirror's gain of 5.5, so its own noise at the next input is 2.6 times the mean mirror's and 2.7 to 2.8 times the cell's S_cell. Its differential gain also passes half through the sense mirror, and its ratio error moves from -0.75 % at ss to +0.54 % at ff. The cell gain of 0.32 settles the step (poles near g^2 (2 + sqrt 3) = 0.38), but its copy still returns the common mode with a gain of 1.37, and the trial in doc/memcell.md left the start-up latch of design review C1 in place and took margin from eps_s and eps_q.

### Notes on the runs

On the first copy rows and with the step at cycle 12, the undamped resonator met res_cm_settle at tt with 7 cycles, and missed it at ss and ff with 14 (with the present rows it misses it at every corner, see Common-mode step). Its held common mode does not return to that of the damped resonator. After the step A1a's common mode moves in each cycle by 0.85 to 0.89 of the previous cycle's move at tt and ff for six cycles, as the common-mode pole of 0.86 predicts (at ss the moves shrink and then grow again). The motion then stops within one or two cycles (cycle 8 at tt, cycles 10 to 12 at ss and ff, where B1a's common mode leaps to 37 uA at ss for one cycle), with A1a at 11.5 uA to 14.7 uA and B1a at 25.4 uA to 27.0 uA. At tt every quantity then alternates by about 0.1 uA from cycle to cycle, within the 0.5 % band. What stops the motion was not found. At tt none of the memory transistors, trims and fold cascodes of A1a and B1a, nor the fold transistors of B1a's feedback copy and A1a's forward copy, is cut off at the end of phi2 in cycles 0 to 13, where the smallest of them, B1a's trims, still carry 5.3 uA (`tclsh doc/resonator/cm_probe.tcl OUT/cm_undamped_tt/spec/resonator_cm/tt_fs_8000000.0/resonator/deck.spice OUT/probe_undamped_tt 14`). The end of phi1 was not probed. The row counts the cycle at which the common mode comes to rest, wherever that is, so the fault res_undamped is caught at ss and ff only, and at tt it is one cycle inside the row.

The copy's source of five units (12.5 uA) is sized for B1a's largest held current in the loop, where the copy delivers 8.4 uA on a half. At plus and minus J/2 it would deliver 13.8 uA, so the fold transistor of one half cuts off, and every candidate reads a ratio error of -3.5 % to -11.9 % and g_oFB of 186 nS to 267 nS there (second table). These figures describe the copy outside its range, not the damping.

For every candidate the copy's own noise at the next input is about the S_cell of a cell (1.2e-23 to 1.7e-23 A^2/Hz for the fixed copy and the mean mirror), so the feedback copy adds about as much white noise at A1a's input as A1a itself.

The damping's devices add 0.08 % to 0.12 % of the white noise at the memory gates, which is below the accuracy of the comparison. The whole white gate noise moves more with the gate capacitance: the sense devices of the mean mirror lower it by 1.3 % against the fixed copy at tt, and the half-size copy of the crossed candidate raises it by 6.5 %, because C_H (row fb1_hold) was sized with the full copy on the gate.

### Checks

`doc/resonator/feedback_copy.tcl` checks three of its figures at every run and fails outside the band. g_oFB is read a second time from a small-signal run at 1 kHz in the zero state, and the two agree within 0.2 % (band 0.8 to 1.25). The copy's supply is held to w I_M (or w/2 I_M) of each half plus five source units of 2.5 uA and one eighth of I_M for each sense device, within 1.6 % (band 0.9 to 1.1). The damping's output noise is held to 4 k T gamma g_m of each of its devices from the operating point, with the sense and diode noise taken through the mirror's gain and the shared mean left out of the difference, and gamma 0.85 (pMOS) and 1.9 (nMOS) as in ossizer's noise model. The simulated noise is 0.80 to 0.97 of that figure (band 0.6 to 1.6). The ratio error is read from the same currents as the copy's common-mode gain, and for the fixed copy that gain reads 1.371 to 1.373 against w = 1.38.

## Operating points

The cells of si_resonator sample and hold in turn, and each output copy delivers into its destination in one phase and into the dump node in the other. The operating points are therefore read from a short transient of the common-mode bench (xschem/tb/resonator_cm.sch), not from a DC operating point. `make resonator-optable` runs `xschem/tb/resonator_op.tcl` at tt, ss and ff on the netlisted schematic. The runner takes the bench's own lines, with the common-mode step set to zero, and adds a differential input on INP and INN, gated by PHI1D as the bench's own input is. Every cell samples through the first window and RST is high for two cycles, as in the bench, and the run ends after nine cycles. Each quantity is read as PHI1 and as PHI2 begin to fall, in cycles 5 to 8.

The input drives the held currents to J/2, the largest value that the signal scale allows in any cell (held = 0.5 in xschem/si_bpdsm.scale). The scale's own peaks are lower (3.56 I_ref = 6.87 uA in A1 and 3.16 I_ref = 6.09 uA in B1), so the table covers them with room to spare. The resonator runs free at fs/4 once the input has passed, and two inputs are needed to bring both integrators to J/2:

| State | Input per half | A1a and A1b hold | B1a and B1b hold |
|---|---|---|---|
| a_full | +J/4 in cycle 3, -J/4 in cycle 4 | 0, -J/2, 0, +J/2 | about ±J/(4 a1) = ±7.2 uA |
| b_full | a1 J/2 = 6.9 uA in cycle 3 | about ±a1 J/2 | -J/2, 0, +J/2, 0 |

Four cycles of free running show every held value with both signs, so every copy is read with its largest current in each direction, once while it delivers into its destination and once while it is dumped. A1a's forward copy delivers at the end of PHI2 and is dumped at the end of PHI1. B1a's feedback and A_RES copies deliver at the end of PHI1 and are dumped at the end of PHI2. The first table below shows the held currents that each state reached.

Every device of the output copies, of the damping (sense devices, mean diode, mean cascode and mean mirror) and of the dump branch is judged against 100 mV of V_DS - V_DSAT, and so is every device of the four cells except their switches. ngspice reports V_DS of a pMOS with the sign of an nMOS, so the margin is taken without a magnitude on V_DS, and a device whose drain falls below its source comes out negative. The steering and dump switches work in triode and are not judged. The nodes at their terminals are listed instead, from lowest to highest over both states. The bench's input is a current gated by PHI1D, so INP and INN are open while PHI1D is low, and their values at the end of PHI2 only show where the open node drifts.

### Steering switches and eps_F

The paper defines eps_F = r_on g_oF and eps_FB = r_on g_oFB (Section III-A), with r_on of the steering switch and g_o of the copy that it passes. Both are taken at every read in which the copy delivers, at both halves, and the largest product is kept.

- r_on is the step of the switch's current for a 1 mV step of its drain, with the switch alone at the terminal voltages of that read (`resonator_op.tcl ron`). The conductance g_ds that ngspice reports for the 8/0.15 nfet_01v8 leaves out the model's source and drain resistances, so 1/g_ds in place reads 2 % to 22 % below r_on. The table lists both, and a ratio outside 0.75 to 1.25 is a miss.
- g_o is that of a cascode, because the fold's gate is the cell's regulator output, which the copy does not move. The fold's g_ds is divided by its cascode gain over the copy transistor and the cascoded sink (with the mean mirror on the sink node of a damped copy), and the cascoded source adds its own. The formula is checked against a second simulation, a 10 mV step of each copy's forced output in a sampling cell alone (`resonator_op.tcl gocheck`), and a ratio outside 0.9 to 1.1 is a miss.

Where a fold has stopped conducting (see below), its g_ds is near zero and the formula gives a small g_o, so eps_FB at those reads says nothing about the copy, which has then lost part of its current. The budget is the one of `bin/ossizer budget` (build/ossizer/budget_spec.txt, 0.781 % for each at the specification's conditions), read by the table step, so no limit is typed here. The sweep of r_on against the voltage of both terminals covers the folded-node range of 0.73 V to 0.82 V at ss.

### Checks

The node voltages and margins are compared with the memory-cell table (doc/memcell.md, Operating points), a second simulation of the same cell. At tt, A1a's folded node runs from 0.769 V to 0.837 V at the end of PHI1, where the cell alone samples from 0.768 V at +J/2 to 0.835 V at -J/2. The cells' own sink cascodes keep 103 mV at ss in both tables, except B1a's, which the copies move (see below). The held currents are compared with the lossless loop of the plan (Resonator), in which a_full leaves A1 at 0, -J/2, 0 and +J/2 in cycles 5 to 8 and b_full leaves B1 at -J/2, 0, +J/2 and 0. The first table below shows 9.8 uA to 9.9 uA and 9.9 uA to 10.0 uA at their peaks.

### Tables

The tables below are generated by `make resonator-optable`, and `make resonator-optable-check`, which `make test` runs, fails when they differ from a fresh run. The transients carry no device noise.

<!-- resonator-op-table begin: generated by make resonator-optable (xschem/tb/resonator_op.tcl), do not edit -->
Largest held current of each cell over the reads, (I_MP - I_MN)/2 (uA):

| Cell | tt a_full | tt b_full | ss a_full | ss b_full | ff a_full | ff b_full |
|---|---:|---:|---:|---:|---:|---:|
| A1a | 10.03 | 7.13 | 9.97 | 7.30 | 10.05 | 7.18 |
| A1b | 10.05 | 7.12 | 10.02 | 7.30 | 10.06 | 7.18 |
| B1a | 7.56 | 10.03 | 7.49 | 10.10 | 7.61 | 10.06 |
| B1b | 7.48 | 10.02 | 7.45 | 10.06 | 7.52 | 10.06 |

Least V_DS - V_DSAT of the copies, the damping and the dump branch over both states (mV):

| Device | tt end of phi1 | tt end of phi2 | ss end of phi1 | ss end of phi2 | ff end of phi1 | ff end of phi2 |
|---|---:|---:|---:|---:|---:|---:|
| dump diode (xdmpd) | 918 | 911 | 741 | 732 | 1034 | 1031 |
| dump sink (xdmps) | 710 | 723 | 663 | 680 | 805 | 812 |
| A1a forward1 copy, P (xcforward1_cpp) | 1113 | 1117 | 983 | 984 | 1196 | 1202 |
| A1a forward1 fold, P (xcforward1_fp) | 129 | 118 | 124 | 127 | 119 | 107 |
| A1a forward1 source, P (xcforward1_sp) | 140 | 140 | 178 | 179 | 111 | 111 |
| A1a forward1 source cascode, P (xcforward1_scp) | 594 | 557 | 296 | 284 | 770 | 736 |
| A1a forward1 sink cascode, P (xcforward1_kcp) | 272 | 272 | 103 | 104 | 455 | 454 |
| A1a forward1 sink, P (xcforward1_kp) | 147 | 148 | 195 | 196 | 111 | 111 |
| A1a forward1 copy, N (xcforward1_cpn) | 1113 | 1117 | 984 | 984 | 1196 | 1202 |
| A1a forward1 fold, N (xcforward1_fn) | 129 | 118 | 124 | 126 | 119 | 106 |
| A1a forward1 source, N (xcforward1_sn) | 140 | 140 | 178 | 179 | 111 | 111 |
| A1a forward1 source cascode, N (xcforward1_scn) | 594 | 558 | 294 | 286 | 770 | 736 |
| A1a forward1 sink cascode, N (xcforward1_kcn) | 272 | 272 | 103 | 104 | 455 | 454 |
| A1a forward1 sink, N (xcforward1_kn) | 147 | 148 | 195 | 196 | 111 | 111 |
| B1a feedback1 copy, P (xcfeedback1_cpp) | 1118 | 1121 | 985 | 990 | 1204 | 1201 |
| B1a feedback1 fold, P (xcfeedback1_fp) | 121 | 145 | 133 | 143 | 108 | 128 |
| B1a feedback1 source, P (xcfeedback1_sp) | 140 | 140 | 178 | 178 | 111 | 111 |
| B1a feedback1 source cascode, P (xcfeedback1_scp) | 551 | 579 | 261 | 213 | 733 | 762 |
| B1a feedback1 sink cascode, P (xcfeedback1_kcp) | 272 | 269 | 105 | 100 | 454 | 455 |
| B1a feedback1 sink, P (xcfeedback1_kp) | 149 | 149 | 197 | 197 | 112 | 112 |
| B1a feedback1 sense, P (xcfeedback1_msp) | 1059 | 1059 | 893 | 893 | 1230 | 1230 |
| B1a feedback1 mean mirror, P (xcfeedback1_mp) | 146 | 146 | 194 | 194 | 110 | 110 |
| B1a feedback1 copy, N (xcfeedback1_cpn) | 1118 | 1121 | 985 | 990 | 1204 | 1201 |
| B1a feedback1 fold, N (xcfeedback1_fn) | 121 | 145 | 133 | 143 | 108 | 128 |
| B1a feedback1 source, N (xcfeedback1_sn) | 140 | 140 | 178 | 178 | 111 | 111 |
| B1a feedback1 source cascode, N (xcfeedback1_scn) | 550 | 578 | 260 | 213 | 733 | 762 |
| B1a feedback1 sink cascode, N (xcfeedback1_kcn) | 272 | 269 | 105 | 100 | 454 | 455 |
| B1a feedback1 sink, N (xcfeedback1_kn) | 149 | 149 | 197 | 197 | 112 | 112 |
| B1a feedback1 sense, N (xcfeedback1_msn) | 1059 | 1059 | 893 | 893 | 1230 | 1230 |
| B1a feedback1 mean mirror, N (xcfeedback1_mn) | 146 | 146 | 194 | 194 | 110 | 110 |
| B1a feedback1 mean cascode (xcfeedback1_mc) | 320 | 320 | 184 | 185 | 416 | 417 |
| B1a feedback1 mean diode (xcfeedback1_md) | 168 | 168 | 221 | 221 | 128 | 128 |
| B1a ares copy, P (xcares_cpp) | 1077 | 1080 | 936 | 943 | 1166 | 1162 |
| B1a ares fold, P (xcares_fp) | 136 | 144 | 158 | 160 | 113 | 114 |
| B1a ares source, P (xcares_sp) | 169 | 169 | 214 | 214 | 136 | 136 |
| B1a ares source cascode, P (xcares_scp) | 590 | 582 | 332 | 316 | 765 | 761 |
| B1a ares sink cascode, P (xcares_kcp) | 297 | 295 | 134 | 130 | 476 | 476 |
| B1a ares sink, P (xcares_kp) | 136 | 136 | 181 | 181 | 101 | 101 |
| B1a ares copy, N (xcares_cpn) | 1077 | 1079 | 936 | 943 | 1166 | 1162 |
| B1a ares fold, N (xcares_fn) | 136 | 144 | 158 | 160 | 113 | 114 |
| B1a ares source, N (xcares_sn) | 169 | 169 | 214 | 214 | 136 | 136 |
| B1a ares source cascode, N (xcares_scn) | 590 | 582 | 333 | 316 | 766 | 761 |
| B1a ares sink cascode, N (xcares_kcn) | 297 | 295 | 134 | 130 | 476 | 476 |
| B1a ares sink, N (xcares_kn) | 136 | 136 | 181 | 181 | 101 | 101 |

Least V_DS - V_DSAT of each cell's own devices, switches left out (mV, device):

| Cell | tt end of phi1 | tt end of phi2 | ss end of phi1 | ss end of phi2 | ff end of phi1 | ff end of phi2 |
|---|---:|---:|---:|---:|---:|---:|
| A1a | 137 (xsrcp) | 116 (xcasp) | 103 (xskcn) | 103 (xskcp) | 106 (xtrmn) | 105 (xcasp) |
| A1b | 131 (xcasp) | 137 (xsrcn) | 103 (xskcp) | 103 (xskcn) | 109 (xsrcp) | 108 (xtrmp) |
| B1a | 119 (xcasp) | 137 (xsrcp) | 103 (xskcp) | 102 (xskcn) | 106 (xcasp) | 108 (xtrmp) |
| B1b | 137 (xsrcn) | 126 (xcasn) | 103 (xskcn) | 103 (xskcn) | 107 (xtrmp) | 109 (xsrcp) |

Nodes of the steering and dump switches, lowest to highest over both states (V):

| Node | tt end of phi1 | tt end of phi2 | ss end of phi1 | ss end of phi2 | ff end of phi1 | ff end of phi2 |
|---|---:|---:|---:|---:|---:|---:|
| input, P (inp) | 0.769 to 0.839 | 0.211 to 0.224 | 0.743 to 0.827 | 0.277 to 0.308 | 0.849 to 0.908 | 0.167 to 0.176 |
| input, N (inn) | 0.769 to 0.839 | 0.211 to 0.224 | 0.743 to 0.826 | 0.277 to 0.307 | 0.849 to 0.908 | 0.167 to 0.176 |
| A1a folded node, P (a1a_p) | 0.769 to 0.839 | 0.763 to 0.838 | 0.743 to 0.827 | 0.729 to 0.845 | 0.849 to 0.908 | 0.846 to 0.905 |
| A1a folded node, N (a1a_n) | 0.769 to 0.839 | 0.763 to 0.838 | 0.743 to 0.826 | 0.729 to 0.847 | 0.849 to 0.908 | 0.846 to 0.905 |
| A1b folded node, P (a1b_p) | 0.769 to 0.839 | 0.767 to 0.833 | 0.742 to 0.827 | 0.740 to 0.818 | 0.849 to 0.908 | 0.847 to 0.903 |
| A1b folded node, N (a1b_n) | 0.769 to 0.839 | 0.767 to 0.833 | 0.742 to 0.827 | 0.740 to 0.819 | 0.849 to 0.908 | 0.847 to 0.903 |
| B1a folded node, P (b1a_p) | 0.765 to 0.842 | 0.767 to 0.833 | 0.731 to 0.862 | 0.738 to 0.816 | 0.847 to 0.907 | 0.848 to 0.904 |
| B1a folded node, N (b1a_n) | 0.765 to 0.842 | 0.767 to 0.833 | 0.731 to 0.862 | 0.738 to 0.816 | 0.847 to 0.907 | 0.848 to 0.904 |
| B1b folded node, P (b1b_p) | 0.768 to 0.836 | 0.766 to 0.833 | 0.741 to 0.825 | 0.737 to 0.816 | 0.848 to 0.905 | 0.848 to 0.905 |
| B1b folded node, N (b1b_n) | 0.768 to 0.836 | 0.766 to 0.833 | 0.741 to 0.825 | 0.737 to 0.815 | 0.848 to 0.905 | 0.848 to 0.904 |
| A1a forward copy, P (fw_p) | 0.776 to 0.801 | 0.763 to 0.838 | 0.726 to 0.831 | 0.727 to 0.842 | 0.862 to 0.873 | 0.846 to 0.906 |
| A1a forward copy, N (fw_n) | 0.777 to 0.802 | 0.763 to 0.837 | 0.726 to 0.832 | 0.727 to 0.841 | 0.862 to 0.873 | 0.846 to 0.906 |
| B1a feedback copy, P (fb_p) | 0.766 to 0.845 | 0.791 to 0.817 | 0.733 to 0.865 | 0.742 to 0.913 | 0.848 to 0.910 | 0.870 to 0.881 |
| B1a feedback copy, N (fb_n) | 0.766 to 0.845 | 0.791 to 0.817 | 0.733 to 0.867 | 0.742 to 0.913 | 0.848 to 0.910 | 0.870 to 0.881 |
| B1a A_RES copy, P (ar_p) | 0.796 to 0.799 | 0.800 to 0.806 | 0.773 to 0.783 | 0.770 to 0.800 | 0.871 to 0.872 | 0.874 to 0.876 |
| B1a A_RES copy, N (ar_n) | 0.796 to 0.798 | 0.800 to 0.806 | 0.773 to 0.783 | 0.771 to 0.800 | 0.871 to 0.872 | 0.874 to 0.876 |
| output, P (outp) | 0.797 to 0.797 | 0.794 to 0.794 | 0.777 to 0.778 | 0.774 to 0.774 | 0.871 to 0.871 | 0.869 to 0.869 |
| dump node (dump) | 0.789 to 0.789 | 0.803 to 0.803 | 0.765 to 0.767 | 0.782 to 0.783 | 0.867 to 0.867 | 0.875 to 0.875 |

Steering-switch error r_on g_o of the forward and feedback copies while they deliver, the largest over reads and halves:

| Corner | r_on forward (kohm) | g_oF (nS) | eps_F | r_on feedback (kohm) | g_oFB (nS) | eps_FB | budget | within |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 0.54 | 72.0 | 0.004 % | 0.57 | 69.7 | 0.004 % | 0.781 % | yes |
| ss | 3.46 | 69.1 | 0.024 % | 5.12 | 67.5 | 0.035 % | 0.781 % | yes |
| ff | 0.18 | 95.3 | 0.002 % | 0.18 | 91.0 | 0.002 % | 0.781 % | yes |

r_on while the copies deliver, from a 1 mV step of the switch alone at the terminal voltages of every read, and 1/g_ds in place, which leaves out the model's source and drain resistances (kohm):

| Corner | switches | largest 1/g_ds in place | r_on there | ratio, lowest | ratio, highest |
|---|---|---:|---:|---:|---:|
| tt | xsfwp, xsfwn | 0.508 | 0.543 | 0.904 | 0.935 |
| tt | xsfbp, xsfbn | 0.538 | 0.574 | 0.905 | 0.938 |
| ss | xsfwp, xsfwn | 3.395 | 3.458 | 0.963 | 0.982 |
| ss | xsfbp, xsfbn | 5.027 | 5.116 | 0.965 | 0.983 |
| ff | xsfwp, xsfwn | 0.154 | 0.187 | 0.782 | 0.821 |
| ff | xsfbp, xsfbn | 0.156 | 0.190 | 0.782 | 0.823 |

r_on of the steering switch, L = 0.15 um, gate at VDD, both terminals at V (kohm):

| V (V) | tt, 8 um | ss, 8 um | ff, 8 um |
|---|---:|---:|---:|
| 0.70 | 0.27 | 0.78 | 0.11 |
| 0.73 | 0.30 | 0.99 | 0.12 |
| 0.76 | 0.34 | 1.31 | 0.12 |
| 0.79 | 0.40 | 1.82 | 0.13 |
| 0.82 | 0.48 | 2.68 | 0.14 |
| 0.85 | 0.60 | 4.21 | 0.15 |
| 0.88 | 0.78 | 7.01 | 0.17 |
| 0.91 | 1.08 | 12.36 | 0.19 |

g_o of the copies in a sampling cell alone, each half held J/4 from its bias, output at 0.80 V and 0.81 V (nS):

| Corner | copy, half | formula from the devices | output current step | ratio |
|---|---|---:|---:|---:|
| tt | forward1.p | 76.03 | 75.67 | 1.005 |
| tt | forward1.n | 59.60 | 59.38 | 1.004 |
| tt | feedback1.p | 72.69 | 72.35 | 1.005 |
| tt | feedback1.n | 57.23 | 57.02 | 1.004 |
| ss | forward1.p | 70.02 | 70.20 | 0.997 |
| ss | forward1.n | 56.56 | 56.72 | 0.997 |
| ss | feedback1.p | 67.40 | 67.62 | 0.997 |
| ss | feedback1.n | 54.62 | 54.81 | 0.996 |
| ff | forward1.p | 154.36 | 153.09 | 1.008 |
| ff | forward1.n | 120.62 | 119.78 | 1.007 |
| ff | feedback1.p | 144.75 | 143.58 | 1.008 |
| ff | feedback1.n | 114.45 | 113.66 | 1.007 |

Every judged device keeps at least 100 mV of V_DS above V_DSAT, and eps_F and eps_FB are within the budget.
<!-- resonator-op-table end -->

### Steering-switch width

The 8/0.15 steering switch leaves eps_F and eps_FB at 0.024 % and 0.035 % at ss, about a twentieth of the budget of 0.781 %, so eps_F asks for no change of width. r_on at ss grows from 0.99 kohm at 0.73 V to 4.2 kohm at 0.85 V, because the switch's overdrive at 1.62 V falls with the folded-node voltage. The width is held by the transfer instead: in the steering cases of the memory-cell note (Cell-to-cell transfer), a 2/0.15 switch left the copy 9.7 % short at ss.

### Copy sizes

Every device of the copies, the damping and the dump keeps at least 100 mV at tt, ss and ff with the present rows, and so does every device of the four cells. The least margins are 100 mV in the feedback copy's sink cascode at ss (end of phi2) and 101 mV in the A_RES copy's sink at ff, so there is no room to spare.

The first copy rows gave each copy the least source units that kept 3 uA in its fold at its cell's held peak, with the fold and cascodes at the cell's density per source unit. The same table on those rows (commit 2ca75cb) showed three faults:

| Device | Corner | Margin | Cause |
|---|---|---:|---|
| feedback copy's fold (XCFEEDBACK1_F) | tt, ss, ff, B1 at J/2 | cut off, V_DS about -0.3 V | five source units (12.5 uA) against w J/2 = 13.8 uA, so the fold carried nothing and the copy delivered 9 % less than 2 a1 times B1a's held current |
| forward copy's fold (XCFORWARD1_F) | ff, A1 at J/2 | 63 mV to 94 mV | the nineteen sink units draw 2.28 uA each at their low V_DS there, which left the fold 0.24 uA |
| sink cascodes of the three copies | ss | 81 mV to 96 mV | a fold narrower than the cell's at the same current density pulls the copy's drain, and with it the cascode's V_DS, down |

Each copy is now the cell's own output branch scaled by its weight, which `bin/ossizer size memcell` writes (doc/sizing.md, Output copies). The rule was found in three trials of this table on copies of the parameter file, netlisted with `MEMCELL_PARAMS=FILE NETLIST_DIR=DIR xschem/netlist.sh si_resonator`:

| Trial | Rows changed | Least margin, copies and damping | Least margin, cells |
|---|---|---|---|
| 1 | forward1 and feedback1 scaled from the cell | 90 mV, ss (XCARES_KC) | 102 mV, ss (B1a XSKCN) |
| 2 | trial 1, and A_RES scaled with its fold rounded to 1 finger | 95 mV, ss (XCARES_KC) | 102 mV, ss (B1a XSKCN) |
| 3 | trial 2 with the A_RES fold rounded up to 2 fingers | 101 mV, ss (XCFEEDBACK1_KCP) and ff (XCARES_KP) | 102 mV, ss (B1a XSKCN) |

With the scaled rows the feedback copy delivers its full weight, so with B1 at J/2 (b_full) A1 holds 7.1 uA to 7.5 uA, near the 6.9 uA of the lossless loop, where the first rows left it at 9.2 uA. The scaled copies cost 23 more source units on both resonators' six copies, 121 uA at ss (doc/sizing.md, Supply current).

### Transient step

The runner sets its own step of 0.5 ns, whatever the step of the bench it reads. On the first copy rows it was compared with tstep = tmax = 0.1 ns (`RESONATOR_OP_STEP=0.1n tclsh xschem/tb/resonator_op.tcl run ...`) at ss and at ff. No margin moved by more than 0.54 mV (ss) and 0.04 mV (ff), and no node voltage by more than 0.2 mV. Every margin moved by less than a tenth of its distance to 100 mV, including B1a's XSKCP at 99 mV, so the 0.5 ns step is kept.

## Wake from zero bias

The testbench xschem/tb/resonator_wake.sch wakes the first resonator as EN would. The clocks run from t = 0 with the phases of the common-mode step bench (A1a's first window opens at t = 0, non-overlap gap 2.5 ns, steering phases 1 ns longer than their memory phases), and no cell is preset into its sampling phase. Each of the four bias pairs is an ideal source that steps from 0 to 5 uA at 10 ns, as in the integrator bench. This is much faster than si_bias, whose outputs are inside their band 497 ns after EN at ss (doc/bias.md), so the runs show the cells and the resonator alone and not the bias. The input currents are zero and OUTP and OUTN run into the pMOS load diode of the step bench. The run lasts 6 us (48 cycles at 8 MHz).

FB and DMP are drawn from RST as in the step bench: FB = PHI1D while RST is low, and DMP = PHI2D or RST. The runner `xschem/tb/resonator_wake.tcl` sets the parameter rst_level for two cases.

| Case | RST | Feedback of 2 a1 into A1a |
|---|---|---|
| closed | low throughout | closed on every PHI1D from the first cycle, while the bias starts |
| release | high until the end of phi2 in cycle 8 (1122.5 ns), low after it | open, and B1a's copies run into the dump, until RST falls; closed from PHI1D of cycle 9 (1125 ns) |

The release follows the plan's Wake-up section. In this bench the bias row of the wake-up budget takes no time, so the slowest prediction is the 0.75 us of the CMFB row, and the count rule (1.25 times the prediction plus one clock period) gives 1.0625 us. RST then falls at the next end of a whole hold, which is the end of phi2 in cycle 8. A1a and B1b have held through that phi2 with RST high, and A1b and B1a through the phi1 before it, so every cell has held once with its gates shorted before the release.

### Figures

Every quantity is sampled once a cycle at the end of phi2, the final value is the mean of cycles 40 to 47, and the band is 0.5 % of the final value, with the arithmetic of xschem/tb/integrator_figures.tcl. The held common-mode current of a cell is (I_MP + I_MN)/2 of its memory transistors, and its CMFB output is the node cmfb.

| Figure | Case | Definition |
|---|---|---|
| cmfb_settle_ns | release | from the bias step to the last sample of any of the four CMFB outputs outside its band |
| feedback open | release | the same, but against each output's value at the last sample before the feedback closes (cycle 8) and over cycles 0 to 8 only |
| after closing | release | from the first PHI1D with the feedback closed (1125 ns) to the last sample outside the band, 0 when none is later |
| closing step | release | (final value - value at cycle 8) / final value of each CMFB output; more than 0.5 % moves that output out of its band |
| latched | closed | a cell whose held common-mode current at the end (mean of cycles 40 to 47) lies more than 10 % from the release case's at the same corner, or whose CMFB output at the end lies outside the release case's 0.5 % band |

Each of these times marks the last sample outside the band, so the output is inside its band from the next sample on, 125 ns later.

Both cases end with the same circuit (RST low, feedback closed, zero input), so a cell that ends elsewhere in the closed case has found another stable state. The release case of the same netlist and corner is the reference, for the undamped resonator too.

### Release case

Run with `make resonator-wake` (`tclsh xschem/tb/resonator_wake.tcl run CORNER release build/resonator_wake` and `report build/resonator_wake tt ss ff`), on build/xschem/si_resonator.spice at tstep = tmax = 0.5 ns, at commit a726190. Each cell's column gives the cycle of its last sample outside the band, then the same with the feedback open, then its closing step in percent.

| Corner | cmfb_settle_ns | feedback open (ns) | after closing (ns) | A1a | A1b | B1a | B1b | I_DD (uA) |
|---|---:|---:|---:|---|---|---|---|---:|
| tt | 1112.5 | 737.5 | 0.0 | 8 / 4 / +0.51 | 4 / 3 / -0.26 | 8 / 4 / -0.50 | 5 / 5 / +0.25 | 692.79 |
| ss | 1112.5 | 612.5 | 0.0 | 8 / 3 / +0.66 | 3 / 2 / -0.33 | 8 / 4 / -0.63 | 5 / 4 / +0.30 | 702.00 |
| ff | 737.5 | 612.5 | 0.0 | 4 / 3 / +0.38 | 3 / 3 / -0.19 | 5 / 4 / -0.36 | 5 / 4 / +0.18 | 684.62 |

With the feedback open, the last sample of any CMFB output outside 0.5 % of its value before the closing comes 612.5 ns after the bias step at ss, so every output is inside its band from the next sample on, 737.5 ns after the step. That is inside the 0.75 us of the wake-up budget's CMFB row, with 12.5 ns to spare. Closing the feedback, however, moves the CMFB outputs of A1a and B1a by +0.66 % and -0.63 % at ss and by +0.51 % and -0.50 % at tt, out of their bands, so the budget's third row ("closing the feedback of 2 must move no CMFB output out of its band") is not met, and the last sample outside the band at tt and ss (cmfb_settle_ns, 1112.5 ns) is the one at the release itself. No CMFB output leaves its band after the closing at any corner. The step comes from the common mode that the damped copy delivers at its operating point: at tt its output delivers about +0.8 uA a side into the level of a cell input (see Hand checks), which goes to the dump while RST is high and into A1a once the feedback closes. With the first copy rows (commit 2ca75cb) the closing steps were +0.61 % and -0.59 % at ss and within 0.40 % at tt.

| Wake-up budget row at ss | Budget | This bench |
|---|---|---|
| every cell's CMFB within 0.5 % after the bias | 0.75 us | last sample outside the band at 0.6125 us with the feedback open, inside it from 0.7375 us on (first resonator, four cells, ideal bias step) |
| closing the feedback of 2, which must move no CMFB output out of its band | 0 us | not met: A1a moves by 0.66 % and B1a by 0.63 %, and every output is back in its band at the first sample after the closing |

### Closed case

Run with `tclsh xschem/tb/resonator_wake.tcl run CORNER closed build/resonator_wake`. Every cell of the damped resonator latches at every corner, so the plan's requirement that a wake from zero bias with RST held low leaves no cell latched is not met. It is listed as ossizer:miss:res_wake_closed.

| Corner | Cell | Held common mode (uA) | Release case (uA) | Move (%) | CMFB (V) | CMFB move (%) | Latched |
|---|---|---:|---:|---:|---:|---:|---|
| tt | A1a | 1.273 | 19.898 | -93.60 | 0.6904 | +9.101 | yes |
| tt | A1b | 26.276 | 20.890 | +25.78 | 0.4716 | -24.862 | yes |
| tt | B1a | 26.310 | 21.005 | +25.26 | 0.4716 | -24.782 | yes |
| tt | B1b | 13.343 | 20.341 | -34.40 | 0.6575 | +4.288 | yes |
| ss | A1a | 7.829 | 20.447 | -61.71 | 0.6478 | +8.917 | yes |
| ss | A1b | 26.842 | 21.415 | +25.34 | 0.5391 | -8.417 | yes |
| ss | B1a | 27.027 | 21.723 | +24.42 | 0.4070 | -30.630 | yes |
| ss | B1b | 13.810 | 20.781 | -33.54 | 0.6268 | +5.766 | yes |
| ff | A1a | 0.661 | 19.421 | -96.60 | 0.7082 | +7.337 | yes |
| ff | A1b | 25.529 | 20.358 | +25.40 | 0.5147 | -21.489 | yes |
| ff | B1a | 25.650 | 20.106 | +27.58 | 0.5148 | -21.602 | yes |
| ff | B1b | 13.488 | 20.013 | -32.61 | 0.6782 | +3.199 | yes |

With the present copy rows A1b's CMFB output falls with B1a's at tt and ff, which suggests that A1b has reached the same state, and A1a is left holding 0.7 uA to 7.8 uA. The node voltages below were kept on the first copy rows (commit 2ca75cb), where the closed case latched B1a alone in that state and left A1a at 12.6 uA to 14.0 uA.

The latched state is reached within three cycles and then holds still to the end of the run, with no differential current (the two halves agree to the printed digits). It is a state of B1a's regulated cascode. A run of the closed and release decks at tt that keeps every node voltage over the last two cycles (cycles 46 and 47) shows B1a's memory drains at 1.786 V to 1.792 V, its regulator outputs (regp, regn) at -0.03 V to +0.01 V, so its fold cascodes are off, and its memory gates at 0.38 V to 0.48 V. The memory transistors then run in triode with their drains near VDD and carry the current of their sinks, which is the 26 uA that B1a appears to hold, and the cell no longer samples. In the release case the same nodes sit at 0.56 V to 0.59 V (drains), 1.29 V to 1.32 V (regp) and 0.79 V to 0.80 V (gates). The three other cells keep their regulated cascodes and are pushed to the other held currents by B1a's outputs. Note that the regulator's gate is the memory drain, so once that drain reaches VDD the regulator, and with it the fold cascode, stays off. The wake with the feedback closed drives B1a there. Whether another cell can be driven into the same state was not tried.

The copies of B1a share its memory gates, so with V_SG near 1.4 V they would pass far more than their weight. The sink of the feedback copy includes its mean mirror, whose gate rises to 1.55 V (0.64 V in the release case) as the sense devices on the same gates conduct, so the mirror no longer limits the copy's current. The resonator draws 1723 uA, 1652 uA and 1639 uA from its own supply at tt, ss and ff, against 655 uA, 664 uA and 648 uA in the release case. A third run of the closed deck at tt that keeps B1a's device currents over the same two cycles shows the path: each half of B1a's feedback copy carries 521 uA on average (490 uA to 547 uA), 512 uA of it through the mean mirror, and each sense device 57 uA, where the A_RES copy carries 13 uA and the fold of the feedback copy none. The two halves of the copy and the sense devices together take about 1.15 mA. The undamped resonator in the same state draws no extra current, as the fixed sink of its copy limits it.

In the first cycles the feedback copy of B1a drives A1a far from its operating point: A1a holds 1.2 uA at cycle 1 in the closed case and 19.5 uA in the release case at tt, and B1a's CMFB output stays at 0.47 V (tt) from cycle 1 on, against 0.63 V in the release case. Which current first pulls B1a's drains to the rail was not traced.

### Undamped resonator

The runs of this section and the next were made on the first copy rows (commit 2ca75cb).

The same runs on a copy of the tree with tests/faults/res_undamped.patch applied (`git apply`, then `make variants netlist`), where the feedback copy is a fixed copy that passes its common mode:

| Corner | Closed case | A1a, A1b, B1a, B1b at the end (uA) | Release case (uA) | I_DD closed (uA) | cmfb_settle_ns (release) | after closing (ns) | largest closing step |
|---|---|---|---|---:|---:|---:|---|
| tt | latched, four cells | 13.17, 24.20, 26.36, 12.86 | 18.85, 21.40, 22.09, 19.82 | 642.84 | 1862.5 | 747.5 | B1a -1.37 % |
| ss | not latched | 18.81, 22.20, 23.32, 19.99 | 18.83, 22.19, 23.30, 20.01 | 657.84 | 2612.5 | 1497.5 | B1a -2.48 % |
| ff | latched, four cells | 12.63, 23.71, 25.63, 12.47 | 18.41, 20.85, 21.27, 19.45 | 635.25 | 1612.5 | 497.5 | B1a -1.02 % |

The closed case fails on the undamped resonator at tt and ff, as review C1 found, so the case can fail. It does not fail at ss, where the undamped resonator ends in the same state in both cases. The undamped latched state at tt is the damped one's to within 0.05 uA in every cell, but without the extra supply current. The damping of the feedback copy therefore does not prevent the latch of the closed case. Only the release case, with the feedback open while the cells start, reaches the intended operating point.

### Bias ramp of 400 ns

The outputs of si_bias are not inside their band until 497 ns after EN at ss, so both cases were run again with the four bias pairs rising linearly from 0 at 10 ns to 5 uA at 410 ns (`run CORNER CASE DIR --ramp 400n`).

| Corner | Netlist | Closed case | I_DD closed (uA) | cmfb_settle_ns | feedback open (ns) | largest closing step |
|---|---|---|---:|---:|---:|---|
| tt | damped | latched, the same state as with the step (A1a 13.172 uA, B1a 26.321 uA, B1a's CMFB 0.4717 V) | 1722.81 | 737.5 | 737.5 | A1a +0.40 % |
| ss | damped | not latched, every cell within 0.001 % of the release case | 663.63 | 1112.5 | 862.5 | A1a +0.56 %, out of its band |
| ff | damped | not latched, every cell within 0.001 % of the release case | 647.93 | 737.5 | 737.5 | A1a +0.22 % |
| tt | undamped | latched in another state: A1a 36.743 uA with its CMFB at 0.3833 V, A1b 12.527 uA, B1a 11.614 uA, B1b 24.848 uA | 632.71 | 1862.5 | 612.5 | B1a -1.36 % |

The slower start removed the latch of the damped resonator at ss and ff but not at tt on the first copy rows. With the present rows it latches at ss and ff as well, in the same state as with the step (review W3), so the closed case fails with a bias like that of si_bias too. In the release case the times from the bias step grow with the ramp. The closing steps at tt and ff are those of the step runs within 0.03 points. At ss they are smaller (A1a +0.56 %, B1a -0.45 %, B1b +0.08 %, against +0.61 %, -0.59 % and +0.28 %), because the cells have had 400 ns less to settle before the release, and A1a's step still leaves its band.

### Commands

Every run above is `tclsh xschem/tb/resonator_wake.tcl run CORNER CASE DIR` with the options named in its section, after `make netlist` and `xschem/netlist.sh tb/resonator_wake`, on tstep = tmax = 0.5 ns unless stated, followed by `tclsh xschem/tb/resonator_wake.tcl report DIR CORNER...`, which prints the tables and exits with status 1 when a cell is latched. `make resonator-wake` runs both cases at tt, ss and ff on build/xschem/si_resonator.spice into build/resonator_wake. The undamped runs pass `--netlist` and `--bench` of the patched copy's build, or run the same command inside that copy. The node voltages of the latched state come from the tt decks of both cases with `.tran 0.5n {tstop} 5.75u 0.5n` and no `.save` line, run as `ngspice -b -r`, and B1a's device currents from the closed deck with a `.save` line of their `@m...[id]` vectors. A run takes 2 to 4 minutes on one core at 0.5 ns and 4.5 to 5.5 minutes at 0.1 ns.

### Time step

The figures above were compared once at ss against tstep = tmax = 0.1 ns (`run ss CASE DIR --step 0.1n`), on the damped resonator:

| Figure at ss | 0.5 ns | 0.1 ns |
|---|---:|---:|
| cmfb_settle_ns | 1112.5 | 1112.5 |
| feedback open (ns) | 612.5 | 612.5 |
| closing step of A1a, B1a (%) | +0.613, -0.589 | +0.612, -0.589 |
| held common mode closed, A1a, A1b, B1a, B1b (uA) | 13.966, 24.501, 26.997, 13.457 | 13.960, 24.505, 26.997, 13.452 |
| CMFB closed, B1a (V) | 0.40703 | 0.40704 |
| I_DD closed, release (uA) | 1652.04, 663.63 | 1652.55, 663.62 |
| run time closed, release (s) | 170, 118 | 332, 268 |

No figure moves by a tenth of its margin (the settling times move by nothing, the latch moves of 14 % to 35 % against 10 % by less than 0.05 points), so the bench keeps 0.5 ns.

## Hand checks of the common mode

Two checks of `make test` compare the resonator's common-mode figures with a calculation. Each rejects a factor of 2.

### Poles of the undamped resonator

Without the damping, the crossed feedback of 2 a1 returns the common mode with a gain of +2 a1, and the forward copy passes 1/a1 of it, so the weights cancel round the loop. With a cell common-mode gain g, the held common modes a, b, c and d of A1a, A1b, B1a and B1b obey a(n) = g (u + b(n-1) + 2 a1 c(n-1)), b(n) = g a(n), c(n) = g (a(n)/a1 + d(n)) and d(n) = g c(n-1). Each integrator alone has its pole at g^2, and the crossing turns that double pole into the pair

    z^2 - 4 g^2 z + g^4 = 0,   z = g^2 (2 ± √3)

At g = 0.4777 (cm_gain of the integrator bench at tt) the poles are 0.8516 and 0.0611. They are distinct and real, so the step response is a sum of two geometric terms, with no k p^k term. The fast term falls below 0.4 % of its start within two cycles, so the check counts the slow pole alone from cycle 2. The initial amplitude is the distance of each quantity from its final value at cycle 2, read from the samples of the run, and the quantity stays outside 0.5 % of its final value until cycle 2 + floor(ln(A/0.005) / ln(1/p)). The prediction is the latest over the eight quantities (the four CMFB outputs and the four held common-mode currents), as res_cm_settle_cycles is.

`tclsh tests/benches/resonator_poles.tcl` reads g (cm_gain) from build/signoff/si_bpdsm/spec/integrator/tt_fs_8000000.0/command.log and res_cm_settle_cycles with the samples from the fault stage's run of res_undamped (build/signoff/si_bpdsm/faults/res_undamped/run/spec/resonator_cm/tt_fs_8000000.0/command.log and resonator/samples.txt beside it). It passes when the measured count lies within 0.67 to 1.5 times the prediction, and fails as a check that cannot run when either log, the samples or a figure is missing or garbled, or when the slow pole lies on or outside the unit circle. `tests/benches/resonator_poles.test` runs it on the fixtures in tests/cases/resonator and on cases that `tests/cases/resonator/make_cases.tcl` builds from them.

The fixtures come from `signoff sim signoff/si_bpdsm.toml integrator --schematic --corner tt -j 1` on this tree and `signoff sim signoff/si_bpdsm.toml resonator_cm --schematic --corner tt -j 1` on a copy with tests/faults/res_undamped.patch applied and `make variants netlist` run. The check fails on them:

| Figure | Value |
|---|---:|
| g (schematic, tt) | 0.4777 |
| slow and fast pole | 0.8516, 0.0611 |
| latest quantity at cycle 2 | memory_a1a, 14.80 % from its final value |
| predicted last cycle outside 0.5 % | 23 |
| res_cm_settle_cycles of the undamped run | 7 |
| ratio | 0.304 |

The undamped run does not follow its poles. Its held common modes drift after the step, by successive ratios of 0.80, 0.78, 0.75 and 0.71 in A1a over the first cycles (near the slow pole), and then stop at cycle 8 with A1a at 14.7 uA and B1a at 25.4 uA, where the damped resonator's cells hold 20.0 uA to 21.0 uA (release case of the wake runs at tt). From there the samples alternate between two values within the band until the end of the run. A rerun of the same deck at tt that keeps every node voltage over its last two cycles shows B1a at the edge of its common-mode range: its memory drains swing from 0.35 V to 0.68 V and its regulator outputs from 0.82 V to 1.34 V within a cycle, where the other cells stay within 0.55 V to 0.60 V and 1.27 V to 1.35 V. The cells' common-mode gain falls there, so the count of 7 cycles measures the drift to that edge and not the settling of a linear loop. These fixtures and figures are those of the first copy rows and the step at cycle 12. In CI the check reads the fault stage's own run of the present tree, where the undamped resonator needs 14 cycles at tt and comes to rest in the latched state of the closed wake case (review W6). That run starts farther from its resting state, so the check predicts 54 cycles and fails as well (`.ci/run` at 4b11ac3), and it stays a listed miss.

At ss and ff the same fault gives 14 cycles (`signoff sim signoff/si_bpdsm.toml resonator_cm --schematic --corner ss` and `--corner ff` on the patched copy) and fails the row. B1a's CMFB output ends there at 0.40712 V (ss) and 0.5149 V (ff), the values of the latched closed case of the wake runs at those corners (0.40703 V and 0.51486 V, see Wake from zero bias), with A1a at 12.8 uA and 11.5 uA. Its node voltages were not kept, but the agreement to four digits suggests that B1a's regulated cascode has turned off as in the wake runs, so the fault is caught there by that latch and not by the slow poles either.

### Common-mode gain of the damped feedback copy

A damped copy of weight w sinks its source units plus a mirror of the mean of the two memory currents, taken by one sense finger on each memory gate into a cascoded diode. Each half then passes

    w I_MP - r (I_MP + I_MN)/2 = w (I_MP - I_MN)/2 + (w - r) (I_MP + I_MN)/2

with r = (feedback1_mean m / feedback1_meandiode m) (feedback1_sense width / memory width) 2. The rows of xschem/si_memcell.params give w = 66.242/48 = 1.38004 and r = (11/2) (6/48) 2 = 1.37500, so the sizes leave a common-mode gain of w - r = +0.00504.

`tclsh tests/benches/resonator_copy_handcheck.tcl` runs two operating points at tt of one si_memcell_fb1 while it samples, with common-mode inputs of -1 uA and +1 uA on each side and every copy output held by a voltage source at the level of the cell's own input (0.794 V). It reads the output common-mode change over the held memory common-mode change, and the changes of the copy, the sense and the mean mirror devices. It passes when the copy's and the mean mirror's ratios lie within 3 % of w and r and when the output's gain lies within 0.67 to 1.5 times the difference of those two measured ratios. `tests/benches/resonator_copy_handcheck.test` tests these bounds just inside and just past each side, runs the check on the netlist as drawn and on a copy whose mean mirror has 22 devices instead of 11 (the mean ratio reads 2.665 and fails), and refuses a missing netlist and a garbled parameter file.

| Figure (tt) | Sizes | Measured |
|---|---:|---:|
| copy ratio, change of I_copy over the held common mode | w = 1.38004 | 1.39153 |
| sense ratio | 0.12500 | 0.12370 |
| mean mirror ratio | r = 1.37500 | 1.35671 |
| copy common-mode gain | w - r = +0.00504 | +0.04220 |
| difference of the measured ratios | | +0.03482 |
| gain of the A_RES copy (fixed) | 0.3350 | 0.3457 |

The residual is tiny against the weight of 1.38, but it is eight times the plain ratio of the sizes, because w - r is the difference of two numbers near 1.38 and each moves by about 1 % with the drain voltages. The sense devices work at a V_SD of 1.165 V against 1.226 V for the memory transistor, so at the operating point they pass 0.6 % less than their width ratio (0.12425), and the mean mirror passes 5.470 instead of 5.5. The changes differ again from these DC ratios: the copy's drain follows the regulator, whose output moves with the memory current, so the copy gains 0.8 % over w, while the mean path loses 1.3 % against r. These channel-length effects set the residual, and the check therefore holds the copy's gain against the measured ratios, which it matches to 21 %, and holds each ratio against the sizes. The fixed A_RES copy passes its weight within 3.2 %, which shows that the two-point measurement reads a copy's common mode at its full size. With a common-mode gain f = 0.042 in the feedback in place of 2 a1, the loop's equation becomes (z - g^2)^2 = (f/a1) g^2 z, whose roots at g = 0.4777 are 0.292 and 0.178 around the integrators' double pole at g^2 = 0.228, against 0.852 without the damping.

## Supply current

The common-mode bench gives the resonator its own supply, so res_idd_ua is the current of the four cells, their copies, the damping's sense branches and the dump, with every cell's IBP diode drawing its 5 uA from VDD and the IBN inputs fed from the bench's own supply. `bin/ossizer size memcell` prices the same branches from its operating points (doc/sizing.md, Supply current), at the bias that si_bias delivers at each corner.

| Corner | res_idd_ua, bench, 5 uA bias | size memcell, first resonator | size memcell at 5 uA (x 5 uA / IBN) |
|---|---:|---:|---:|
| tt | 695.1 | 698.5 | 698.1 |
| ss | 704.0 | 739.0 | 702.7 |
| ff | 686.8 | 717.1 | 696.2 |

The price of the first resonator is four cells, the forward, feedback and A_RES copies, the two sense fingers and one dump, from the tables of doc/sizing.md at commit f18aa78. Scaled to the bench's 5 uA, it lies within 2 % of the bench at every corner. The whole modulator is priced at 1596.4, 1685.1 and 1638.9 uA at tt, ss and ff, over the 1.5 mA of idd_active at every corner, and `bin/ossizer size memcell` refuses its sizing for that reason. The row idd_active stands on `signoff/pending` with these figures, and doc/sizing.md names the changes that could bring the total under the limit.

## Time steps

| Testbench | .tran | .options |
|---|---|---|
| resonator_cm | `.tran 1n {tstop} 0 1n` | `klu reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |
| resonator_wake | `.tran 0.5n {tstop} 0 0.5n` | `klu reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |

The common-mode bench was studied at ss, its most sensitive corner, with `tclsh doc/step_study.tcl run resonator_cm ss OUT NAME TSTEP TMAX RELTOL` and `tclsh doc/step_study.tcl table resonator_cm OUT ref ...`. A setting is kept when every figure moves by less than a tenth of its margin to its row and by less than 3 % of itself, so no settling cycle may move. On the first copy rows the reference at tstep = tmax = 0.1 ns agreed with 0.05 ns at reltol 1e-5 to the last printed digit but one held current (22.8622 against 22.8623 uA), and every step up to 2 ns kept every figure within its bound. With the present rows (commit a726190) 2 ns moves A1a's settling by a cycle and res_cm_shift_ua by 3.6 %, so the bench runs at 1 ns:

| Figure | Bound | 0.1n/0.1n, 1e-4 | 0.5n/0.5n, 1e-4 | 1n/1n, 1e-4 | 2n/2n, 1e-4 |
|---|---:|---:|---:|---:|---:|
| memory_a1a_final_ua | 0.575 (3 %) | 19.1763 | 19.1782 | 19.1858 | 19.2184 |
| memory_a1b_final_ua | 0.661 (3 %) | 22.0369 | 22.0356 | 22.0302 | 22.0066 |
| memory_b1a_final_ua | 0.687 (3 %) | 22.9114 | 22.9050 | 22.8824 | 22.8069 |
| memory_b1b_final_ua | 0.606 (3 %) | 20.2032 | 20.2071 | 20.2207 | 20.2644 |
| cmfb_a1a_final | 0.0181 (3 %) | 0.60235 | 0.60233 | 0.60229 | 0.60210 |
| cmfb_b1a_final | 0.0174 (3 %) | 0.57838 | 0.57842 | 0.57853 | 0.57886 |
| memory_a1a_settle_cycles | 0.03 (3 %) | 1 | 1 | 1 | 0 (too far) |
| every other settling cycle | 0 | as the reference | same | same | same |
| res_cm_settle_cycles | 0.03 (3 %) | 1 | 1 | 1 | 1 |
| res_idd_ua | 21.1 (3 %) | 704.28 | 704.27 | 704.21 | 704.01 |
| res_cm_shift_ua | 0.0873 (3 %) | 2.911 | 2.905 | 2.882 | 2.807 (too far) |
| time points | | 82733 | 31654 | 25934 | 23537 |
| seconds | | 345.8 | 126.3 | 112.9 | 109.4 |

The seconds are elapsed times with other runs on the machine and compare only roughly. The KLU solver gives the figures of the default solver to 2e-6 of themselves (the bench at tt, with the step at cycle 12 and 0.5 ns, in 153 s against 251 s). The wake bench keeps the 0.5 ns of its own study (Wake from zero bias, Time step), and the KLU solver was added to it afterwards.

## Resonance

The review's ringing runs (review W2) set the resonator ringing with a differential impulse after the wake rule's release and fit its poles from A1a's held differential current over 32 cycles. The poles lie 9.35 kHz (tt), 8.65 kHz (ss) and 9.83 kHz (ff) above fs/4, with radii of 0.9983 to 0.9995, outside the 10 kHz band at every corner. A fit of each cell's held current to its inputs puts the error in the forward copy, which passes 1.4606 to 1.4624 into B1a against 1/a1 = 1.44925 (+0.8 % to +0.9 %), while the feedback copy passes 1.3762 to 1.3772 against 1.38004, so the loop's gain is 2.011 to 2.014 instead of 2. Two mismatch seeds at tt moved the pole to about +5 kHz and each copy's ratio by up to 1 %. As the zero of the NTF, such a pole raises the in-band quantization noise by about 8 dB. The next issue measures every copy's ratio in place and holds the loop's DR with it (rows res_dr_loop and res_dr_loop_mc), and the copies' widths must then be trimmed for the systematic part and sized for matching. These runs are the review's and are not kept in the repository.

## Open items

The seven errors of Fig. 2(b), dr_eq7 and the copies' ratio errors in place belong to the next issue, with the resonance of review W2, and the layout of the variants and the resonator to the one after. The second resonator's cells are drawn (si_memcell_fwd2 and si_memcell_fb2) but not assembled. The wake with RST held low latches (design review N2), the wake rule works only while the memory switches keep clocking during RST (W1), closing the feedback moves two CMFB outputs out of their band at tt and ss (N3), and the priced supply passes 1.5 mA at every corner (N5). `signoff/pending` lists each of them.
