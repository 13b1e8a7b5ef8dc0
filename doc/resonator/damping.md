## Common-mode damping

The feedback of 2 a1 from B1a into A1a is crossed, and a crossing inverts only the differential current. The common mode of a plain copy returns with a gain of +2 a1 (1.38 in the scaled loop), so the resonator's common mode sees a positive loop. The feedback copy of B1a therefore passes the differential current alone. It sinks its source units plus a mirror of the mean of the two memory currents, so each half delivers w (I_MP - I_MN)/2 and the common-mode gain of the copy is left to the match of that mirror. This is the kind damped of xschem/si_memcell.copies.

Three other candidates were built and compared with it on the schematic netlist at tt, ss and ff. Each is a copy of the committed tree with one change.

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

The column "Wake run with RST low latches" is filled from the wake runs of the resonator, which are described with them.

### Choice

The mean mirror (damped) is kept. It settles the common-mode step in one cycle at every corner, and its copy returns 0.02 to 0.05 of the common mode against 1.37 for a fixed copy. Its ratio error, -0.91 % to -1.04 %, spreads over the corners as little as the fixed copy's (-0.89 % to -1.04 %), so it is mostly an offset of the copy itself that the copy's width can size out. The shared diode carries both sense currents, so the noise of the sense devices and the diode reaches both halves alike and leaves the difference. Only the two mirror transistors add differential noise, and they replace twelve sink units of the fixed copy, so the copy's own noise at the next input is that of the fixed copy (1.4e-23 A^2/Hz at tt). It costs the two sense devices, 5.1 uA a cell. The undamped resonator's res_idd_ua (649 uA at tt against 657 uA) is no fair base for that cost, because its cells hold another common mode. The crossed copy draws 27.5 uA less a cell (628 uA at tt) and lowers g_oFB by about 40 %, but each half's sense device and diode reach only that half, through the mirror's gain of 5.5, so its own noise at the next input is 2.6 times the mean mirror's and 2.7 to 2.8 times the cell's S_cell. Its differential gain also passes half through the sense mirror, and its ratio error moves from -0.75 % at ss to +0.54 % at ff. The cell gain of 0.32 settles the step (poles near g^2 (2 + sqrt 3) = 0.38), but its copy still returns the common mode with a gain of 1.37, and the trial in doc/memcell.md left the start-up latch of design review C1 in place and took margin from eps_s and eps_q.

### Notes on the runs

The undamped resonator meets res_cm_settle at tt with 7 cycles, and misses it at ss and ff with 14. Its held common mode does not return to that of the damped resonator. After the step A1a's common mode moves in each cycle by 0.85 to 0.89 of the previous cycle's move at tt and ff for six cycles, as the common-mode pole of 0.86 predicts (at ss the moves shrink and then grow again). The motion then stops within one or two cycles (cycle 8 at tt, cycles 10 to 12 at ss and ff, where B1a's common mode leaps to 37 uA at ss for one cycle), with A1a at 11.5 uA to 14.7 uA and B1a at 25.4 uA to 27.0 uA. At tt every quantity then alternates by about 0.1 uA from cycle to cycle, within the 0.5 % band. What stops the motion was not found. At tt none of the memory transistors, trims and fold cascodes of A1a and B1a, nor the fold transistors of B1a's feedback copy and A1a's forward copy, is cut off at the end of phi2 in cycles 0 to 13, where the smallest of them, B1a's trims, still carry 5.3 uA (`tclsh doc/resonator/cm_probe.tcl OUT/cm_undamped_tt/spec/resonator_cm/tt_fs_8000000.0/resonator/deck.spice OUT/probe_undamped_tt 14`). The end of phi1 was not probed. The row counts the cycle at which the common mode comes to rest, wherever that is, so the fault res_undamped is caught at ss and ff only, and at tt it is one cycle inside the row.

The copy's source of five units (12.5 uA) is sized for B1a's largest held current in the loop, where the copy delivers 8.4 uA on a half. At plus and minus J/2 it would deliver 13.8 uA, so the fold transistor of one half cuts off, and every candidate reads a ratio error of -3.5 % to -11.9 % and g_oFB of 186 nS to 267 nS there (second table). These figures describe the copy outside its range, not the damping.

For every candidate the copy's own noise at the next input is about the S_cell of a cell (1.2e-23 to 1.7e-23 A^2/Hz for the fixed copy and the mean mirror), so the feedback copy adds about as much white noise at A1a's input as A1a itself.

The damping's devices add 0.08 % to 0.12 % of the white noise at the memory gates, which is below the accuracy of the comparison. The whole white gate noise moves more with the gate capacitance: the sense devices of the mean mirror lower it by 1.3 % against the fixed copy at tt, and the half-size copy of the crossed candidate raises it by 6.5 %, because C_H (row fb1_hold) was sized with the full copy on the gate.

### Checks

`doc/resonator/feedback_copy.tcl` checks three of its figures at every run and fails outside the band. g_oFB is read a second time from a small-signal run at 1 kHz in the zero state, and the two agree within 0.2 % (band 0.8 to 1.25). The copy's supply is held to w I_M (or w/2 I_M) of each half plus five source units of 2.5 uA and one eighth of I_M for each sense device, within 1.6 % (band 0.9 to 1.1). The damping's output noise is held to 4 k T gamma g_m of each of its devices from the operating point, with the sense and diode noise taken through the mirror's gain and the shared mean left out of the difference, and gamma 0.85 (pMOS) and 1.9 (nMOS) as in ossizer's noise model. The simulated noise is 0.80 to 0.97 of that figure (band 0.6 to 1.6). The ratio error is read from the same currents as the copy's common-mode gain, and for the fixed copy that gain reads 1.371 to 1.373 against w = 1.38.
