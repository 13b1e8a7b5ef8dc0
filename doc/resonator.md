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

FB and DMP are separate ports because the crossed feedback stays open while RST is high and until the CMFB outputs have settled (design review, C1 and C2). si_clkgen and si_wake will drive them.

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
