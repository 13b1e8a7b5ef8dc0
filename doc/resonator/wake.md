## Wake from zero bias

The testbench xschem/tb/resonator_wake.sch wakes the first resonator as EN would. The clocks run from t = 0 with the phases of the common-mode step bench (A1a's first window opens at t = 0, non-overlap gap 2.5 ns, steering phases 1 ns longer than their memory phases), and no cell is preset into its sampling phase. Each of the four bias pairs is an ideal source that steps from 0 to 5 uA at 10 ns, as in the integrator bench. This is much faster than si_bias, which starts in about 370 ns at ss (doc/bias.md), so the runs show the cells and the resonator alone and not the bias. The input currents are zero and OUTP and OUTN run into the pMOS load diode of the step bench. The run lasts 6 us (48 cycles at 8 MHz).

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

Both cases end with the same circuit (RST low, feedback closed, zero input), so a cell that ends elsewhere in the closed case has found another stable state. The release case of the same netlist and corner is the reference, for the undamped resonator too.

### Release case

Run with `make resonator-wake` (`tclsh xschem/tb/resonator_wake.tcl run CORNER release build/resonator_wake` and `report build/resonator_wake tt ss ff`), on build/xschem/si_resonator.spice at tstep = tmax = 0.5 ns. Each cell's column gives the cycle of its last sample outside the band, then the same with the feedback open, then its closing step in percent.

| Corner | cmfb_settle_ns | feedback open (ns) | after closing (ns) | A1a | A1b | B1a | B1b | I_DD (uA) |
|---|---:|---:|---:|---|---|---|---|---:|
| tt | 362.5 | 487.5 | 0.0 | 0 / 1 / +0.40 | 0 / 0 / -0.20 | 2 / 2 / -0.38 | 2 / 3 / +0.18 | 655.18 |
| ss | 1112.5 | 612.5 | 0.0 | 8 / 3 / +0.61 | 3 / 2 / -0.30 | 8 / 3 / -0.59 | 5 / 4 / +0.28 | 663.63 |
| ff | 612.5 | 612.5 | 0.0 | 3 / 3 / +0.22 | 2 / 2 / -0.11 | 4 / 3 / -0.20 | 4 / 4 / +0.10 | 647.93 |

With the feedback open, every CMFB output is within 0.5 % of its value before the closing 612.5 ns after the bias step at ss, inside the 0.75 us of the wake-up budget's CMFB row. Closing the feedback, however, moves the CMFB outputs of A1a and B1a by 0.61 % and 0.59 % at ss, out of their bands, so the budget's third row ("closing the feedback of 2 must move no CMFB output out of its band") is not met at ss, and cmfb_settle_ns at ss (1112.5 ns) is the sample at the release itself. No CMFB output leaves its band after the closing at any corner. At tt and ff the closing steps stay within 0.40 %. The step comes from the common mode that the damped copy delivers at its operating point: at tt its output delivers +0.76 uA to +0.81 uA a side into the level of a cell input at the two operating points of the hand check (see Hand checks), which goes to the dump while RST is high and into A1a once the feedback closes.

| Wake-up budget row at ss | Budget | This bench |
|---|---|---|
| every cell's CMFB within 0.5 % after the bias | 0.75 us | 0.6125 us with the feedback open (first resonator, four cells, ideal bias step) |
| closing the feedback of 2, which must move no CMFB output out of its band | 0 us | not met: A1a moves by 0.61 % and B1a by 0.59 %, and every output is back in its band at the first sample after the closing |

### Closed case

Run with `tclsh xschem/tb/resonator_wake.tcl run CORNER closed build/resonator_wake`. Every cell of the damped resonator latches at every corner, so the plan's requirement that a wake from zero bias with RST held low leaves no cell latched is not met.

| Corner | Cell | Held common mode (uA) | Release case (uA) | Move (%) | CMFB (V) | CMFB move (%) | Latched |
|---|---|---:|---:|---:|---:|---:|---|
| tt | A1a | 13.172 | 20.034 | -34.25 | 0.6605 | +4.491 | yes |
| tt | A1b | 24.200 | 20.821 | +16.23 | 0.6073 | -3.291 | yes |
| tt | B1a | 26.321 | 21.007 | +25.30 | 0.4717 | -24.777 | yes |
| tt | B1b | 12.852 | 20.341 | -36.82 | 0.6618 | +4.970 | yes |
| ss | A1a | 13.966 | 20.490 | -31.84 | 0.6276 | +5.577 | yes |
| ss | A1b | 24.501 | 21.396 | +14.51 | 0.5649 | -4.070 | yes |
| ss | B1a | 26.997 | 21.749 | +24.13 | 0.4070 | -30.602 | yes |
| ss | B1b | 13.457 | 20.772 | -35.22 | 0.6299 | +6.287 | yes |
| ff | A1a | 12.625 | 19.678 | -35.84 | 0.6833 | +3.742 | yes |
| ff | A1b | 23.709 | 20.229 | +17.20 | 0.6387 | -2.674 | yes |
| ff | B1a | 25.466 | 20.105 | +26.66 | 0.5149 | -21.603 | yes |
| ff | B1b | 12.464 | 20.013 | -37.72 | 0.6839 | +4.067 | yes |

The latched state is reached within three cycles and then holds still to the end of the run, with no differential current (the two halves agree to the printed digits). It is a state of B1a's regulated cascode. A run of the closed and release decks at tt that keeps every node voltage over the last two cycles (cycles 46 and 47) shows B1a's memory drains at 1.786 V to 1.792 V, its regulator outputs (regp, regn) at -0.03 V to +0.01 V, so its fold cascodes are off, and its memory gates at 0.38 V to 0.48 V. The memory transistors then run in triode with their drains near VDD and carry the current of their sinks, which is the 26 uA that B1a appears to hold, and the cell no longer samples. In the release case the same nodes sit at 0.56 V to 0.59 V (drains), 1.29 V to 1.32 V (regp) and 0.79 V to 0.80 V (gates). The three other cells keep their regulated cascodes and are pushed to the other held currents by B1a's outputs. Note that the regulator's gate is the memory drain, so once that drain reaches VDD the regulator, and with it the fold cascode, stays off. The wake with the feedback closed drives B1a there. Whether another cell can be driven into the same state was not tried.

The copies of B1a share its memory gates, so with V_SG near 1.4 V they would pass far more than their weight. The sink of the feedback copy includes its mean mirror, whose gate rises to 1.55 V (0.64 V in the release case) as the sense devices on the same gates conduct, so the mirror no longer limits the copy's current. The resonator draws 1723 uA, 1652 uA and 1639 uA from its own supply at tt, ss and ff, against 655 uA, 664 uA and 648 uA in the release case. A third run of the closed deck at tt that keeps B1a's device currents over the same two cycles shows the path: each half of B1a's feedback copy carries 521 uA on average (490 uA to 547 uA), 512 uA of it through the mean mirror, and each sense device 57 uA, where the A_RES copy carries 13 uA and the fold of the feedback copy none. The two halves of the copy and the sense devices together take about 1.15 mA. The undamped resonator in the same state draws no extra current, as the fixed sink of its copy limits it.

In the first cycles the feedback copy of B1a drives A1a far from its operating point: A1a holds 1.2 uA at cycle 1 in the closed case and 19.5 uA in the release case at tt, and B1a's CMFB output stays at 0.47 V (tt) from cycle 1 on, against 0.63 V in the release case. Which current first pulls B1a's drains to the rail was not traced.

### Undamped resonator

The same runs on a copy of the tree with tests/faults/res_undamped.patch applied (`git apply`, then `make variants netlist`), where the feedback copy is a fixed copy that passes its common mode:

| Corner | Closed case | A1a, A1b, B1a, B1b at the end (uA) | Release case (uA) | I_DD closed (uA) | cmfb_settle_ns (release) | after closing (ns) | largest closing step |
|---|---|---|---|---:|---:|---:|---|
| tt | latched, four cells | 13.17, 24.20, 26.36, 12.86 | 18.85, 21.40, 22.09, 19.82 | 642.84 | 1862.5 | 747.5 | B1a -1.37 % |
| ss | not latched | 18.81, 22.20, 23.32, 19.99 | 18.83, 22.19, 23.30, 20.01 | 657.84 | 2612.5 | 1497.5 | B1a -2.48 % |
| ff | latched, four cells | 12.63, 23.71, 25.63, 12.47 | 18.41, 20.85, 21.27, 19.45 | 635.25 | 1612.5 | 497.5 | B1a -1.02 % |

The closed case fails on the undamped resonator at tt and ff, as review C1 found, so the case can fail. It does not fail at ss, where the undamped resonator ends in the same state in both cases. The undamped latched state at tt is the damped one's to within 0.05 uA in every cell, but without the extra supply current. The damping of the feedback copy therefore does not prevent the latch of the closed case. Only the release case, with the feedback open while the cells start, reaches the intended operating point.

### Bias ramp of 400 ns

si_bias starts in about 370 ns at ss, so both cases were run again with the four bias pairs rising linearly from 0 at 10 ns to 5 uA at 410 ns (`run CORNER CASE DIR --ramp 400n`).

| Corner | Netlist | Closed case | I_DD closed (uA) | cmfb_settle_ns | feedback open (ns) | largest closing step |
|---|---|---|---:|---:|---:|---|
| tt | damped | latched, the same state as with the step (A1a 13.172 uA, B1a 26.321 uA, B1a's CMFB 0.4717 V) | 1722.81 | 737.5 | 737.5 | A1a +0.40 % |
| ss | damped | not latched, every cell within 0.001 % of the release case | 663.63 | 1112.5 | 862.5 | A1a +0.56 %, out of its band |
| ff | damped | not latched, every cell within 0.001 % of the release case | 647.93 | 737.5 | 737.5 | A1a +0.22 % |
| tt | undamped | latched in another state: A1a 36.743 uA with its CMFB at 0.3833 V, A1b 12.527 uA, B1a 11.614 uA, B1b 24.848 uA | 632.71 | 1862.5 | 612.5 | B1a -1.36 % |

The slower start removes the latch of the damped resonator at ss and ff but not at tt, so the closed case fails with a bias like that of si_bias too. In the release case the times from the bias step grow with the ramp. The closing steps at tt and ff are those of the step runs within 0.03 points. At ss they are smaller (A1a +0.56 %, B1a -0.45 %, B1b +0.08 %, against +0.61 %, -0.59 % and +0.28 %), because the cells have had 400 ns less to settle before the release, and A1a's step still leaves its band.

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
