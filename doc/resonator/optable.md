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
| A1a | 9.87 | 9.26 | 9.81 | 9.24 | 9.91 | 9.17 |
| A1b | 9.91 | 9.25 | 9.83 | 9.24 | 9.93 | 9.17 |
| B1a | 7.59 | 9.95 | 7.63 | 9.97 | 7.72 | 9.98 |
| B1b | 7.58 | 9.93 | 7.63 | 9.92 | 7.72 | 9.97 |

Least V_DS - V_DSAT of the copies, the damping and the dump branch over both states (mV):

| Device | tt end of phi1 | tt end of phi2 | ss end of phi1 | ss end of phi2 | ff end of phi1 | ff end of phi2 |
|---|---:|---:|---:|---:|---:|---:|
| dump diode (xdmpd) | 915 | 912 | 738 | 732 | 1032 | 1032 |
| dump sink (xdmps) | 710 | 714 | 663 | 670 | 804 | 804 |
| A1a forward1 copy, P (xcforward1_cpp) | 1057 | 1062 | 927 | 929 | 1120 | 1127 |
| A1a forward1 fold, P (xcforward1_fp) | 117 | 124 | 134 | 133 | 67 | 94 |
| A1a forward1 source, P (xcforward1_sp) | 146 | 146 | 186 | 186 | 116 | 117 |
| A1a forward1 source cascode, P (xcforward1_scp) | 594 | 555 | 299 | 273 | 768 | 734 |
| A1a forward1 sink cascode, P (xcforward1_kcp) | 254 | 254 | 81 | 83 | 440 | 439 |
| A1a forward1 sink, P (xcforward1_kp) | 148 | 148 | 195 | 195 | 111 | 111 |
| A1a forward1 copy, N (xcforward1_cpn) | 1055 | 1059 | 925 | 927 | 1116 | 1124 |
| A1a forward1 fold, N (xcforward1_fn) | 115 | 125 | 134 | 135 | 63 | 92 |
| A1a forward1 source, N (xcforward1_sn) | 146 | 146 | 186 | 186 | 116 | 117 |
| A1a forward1 source cascode, N (xcforward1_scn) | 593 | 554 | 299 | 267 | 767 | 735 |
| A1a forward1 sink cascode, N (xcforward1_kcn) | 254 | 254 | 81 | 83 | 440 | 439 |
| A1a forward1 sink, N (xcforward1_kn) | 148 | 148 | 195 | 195 | 111 | 111 |
| B1a feedback1 copy, P (xcfeedback1_cpp) | 592 | 606 | 443 | 475 | 745 | 748 |
| B1a feedback1 fold, P (xcfeedback1_fp) | -338 | -330 | -303 | -242 | -300 | -306 |
| B1a feedback1 source, P (xcfeedback1_sp) | 157 | 157 | 198 | 198 | 125 | 125 |
| B1a feedback1 source cascode, P (xcfeedback1_scp) | 549 | 581 | 259 | 272 | 733 | 764 |
| B1a feedback1 sink cascode, P (xcfeedback1_kcp) | 263 | 259 | 93 | 86 | 446 | 445 |
| B1a feedback1 sink, P (xcfeedback1_kp) | 142 | 142 | 189 | 189 | 106 | 106 |
| B1a feedback1 sense, P (xcfeedback1_msp) | 1060 | 1060 | 895 | 894 | 1231 | 1231 |
| B1a feedback1 mean mirror, P (xcfeedback1_mp) | 140 | 140 | 185 | 185 | 104 | 104 |
| B1a feedback1 copy, N (xcfeedback1_cpn) | 559 | 571 | 410 | 442 | 716 | 719 |
| B1a feedback1 fold, N (xcfeedback1_fn) | -367 | -365 | -329 | -276 | -325 | -336 |
| B1a feedback1 source, N (xcfeedback1_sn) | 157 | 157 | 198 | 198 | 125 | 125 |
| B1a feedback1 source cascode, N (xcfeedback1_scn) | 549 | 581 | 260 | 273 | 733 | 764 |
| B1a feedback1 sink cascode, N (xcfeedback1_kcn) | 263 | 259 | 94 | 86 | 446 | 445 |
| B1a feedback1 sink, N (xcfeedback1_kn) | 142 | 142 | 189 | 189 | 106 | 106 |
| B1a feedback1 sense, N (xcfeedback1_msn) | 1060 | 1060 | 894 | 894 | 1231 | 1231 |
| B1a feedback1 mean mirror, N (xcfeedback1_mn) | 140 | 140 | 185 | 185 | 104 | 104 |
| B1a feedback1 mean cascode (xcfeedback1_mc) | 318 | 317 | 183 | 180 | 415 | 415 |
| B1a feedback1 mean diode (xcfeedback1_md) | 168 | 168 | 221 | 221 | 128 | 128 |
| B1a ares copy, P (xcares_cpp) | 1120 | 1121 | 988 | 992 | 1204 | 1200 |
| B1a ares fold, P (xcares_fp) | 143 | 140 | 164 | 158 | 124 | 119 |
| B1a ares source, P (xcares_sp) | 146 | 146 | 186 | 186 | 117 | 117 |
| B1a ares source cascode, P (xcares_scp) | 596 | 591 | 342 | 329 | 769 | 768 |
| B1a ares sink cascode, P (xcares_kcp) | 265 | 261 | 96 | 87 | 448 | 451 |
| B1a ares sink, P (xcares_kp) | 158 | 157 | 208 | 207 | 120 | 120 |
| B1a ares copy, N (xcares_cpn) | 1120 | 1121 | 988 | 992 | 1204 | 1200 |
| B1a ares fold, N (xcares_fn) | 143 | 140 | 165 | 159 | 124 | 119 |
| B1a ares source, N (xcares_sn) | 146 | 146 | 186 | 186 | 117 | 117 |
| B1a ares source cascode, N (xcares_scn) | 596 | 591 | 342 | 330 | 769 | 768 |
| B1a ares sink cascode, N (xcares_kcn) | 265 | 261 | 96 | 87 | 448 | 451 |
| B1a ares sink, N (xcares_kn) | 158 | 157 | 208 | 207 | 120 | 120 |

Least V_DS - V_DSAT of each cell's own devices, switches left out (mV, device):

| Cell | tt end of phi1 | tt end of phi2 | ss end of phi1 | ss end of phi2 | ff end of phi1 | ff end of phi2 |
|---|---:|---:|---:|---:|---:|---:|
| A1a | 137 (xsrcp) | 117 (xcasp) | 103 (xskcp) | 103 (xskcp) | 106 (xtrmp) | 106 (xcasp) |
| A1b | 127 (xcasn) | 137 (xsrcn) | 103 (xskcn) | 103 (xskcn) | 109 (xsrcp) | 107 (xtrmn) |
| B1a | 119 (xcasp) | 137 (xsrcp) | 103 (xskcn) | 99 (xskcp) | 106 (xcasp) | 106 (xtrmp) |
| B1b | 137 (xsrcn) | 126 (xcasp) | 103 (xskcp) | 103 (xskcn) | 107 (xtrmn) | 109 (xsrcp) |

Nodes of the steering and dump switches, lowest to highest over both states (V):

| Node | tt end of phi1 | tt end of phi2 | ss end of phi1 | ss end of phi2 | ff end of phi1 | ff end of phi2 |
|---|---:|---:|---:|---:|---:|---:|
| input, P (inp) | 0.769 to 0.837 | 0.211 to 0.224 | 0.742 to 0.823 | 0.280 to 0.307 | 0.849 to 0.906 | 0.167 to 0.176 |
| input, N (inn) | 0.769 to 0.837 | 0.211 to 0.224 | 0.742 to 0.823 | 0.280 to 0.307 | 0.849 to 0.905 | 0.167 to 0.176 |
| A1a folded node, P (a1a_p) | 0.769 to 0.837 | 0.764 to 0.838 | 0.742 to 0.823 | 0.729 to 0.844 | 0.849 to 0.906 | 0.846 to 0.905 |
| A1a folded node, N (a1a_n) | 0.769 to 0.837 | 0.764 to 0.838 | 0.742 to 0.823 | 0.730 to 0.845 | 0.849 to 0.905 | 0.847 to 0.905 |
| A1b folded node, P (a1b_p) | 0.769 to 0.837 | 0.767 to 0.833 | 0.741 to 0.829 | 0.740 to 0.817 | 0.849 to 0.906 | 0.848 to 0.903 |
| A1b folded node, N (a1b_n) | 0.769 to 0.836 | 0.768 to 0.833 | 0.739 to 0.825 | 0.740 to 0.818 | 0.849 to 0.905 | 0.848 to 0.903 |
| B1a folded node, P (b1a_p) | 0.765 to 0.840 | 0.767 to 0.834 | 0.731 to 0.855 | 0.740 to 0.817 | 0.847 to 0.905 | 0.849 to 0.905 |
| B1a folded node, N (b1a_n) | 0.765 to 0.841 | 0.767 to 0.833 | 0.732 to 0.857 | 0.739 to 0.817 | 0.847 to 0.906 | 0.848 to 0.904 |
| B1b folded node, P (b1b_p) | 0.768 to 0.835 | 0.769 to 0.833 | 0.741 to 0.822 | 0.737 to 0.816 | 0.848 to 0.904 | 0.849 to 0.905 |
| B1b folded node, N (b1b_n) | 0.768 to 0.835 | 0.768 to 0.831 | 0.742 to 0.823 | 0.738 to 0.816 | 0.848 to 0.904 | 0.849 to 0.904 |
| A1a forward copy, P (fw_p) | 0.776 to 0.801 | 0.762 to 0.840 | 0.725 to 0.826 | 0.725 to 0.851 | 0.861 to 0.874 | 0.847 to 0.907 |
| A1a forward copy, N (fw_n) | 0.776 to 0.801 | 0.763 to 0.840 | 0.726 to 0.826 | 0.727 to 0.857 | 0.861 to 0.875 | 0.847 to 0.907 |
| B1a feedback copy, P (fb_p) | 0.766 to 0.843 | 0.782 to 0.811 | 0.733 to 0.862 | 0.735 to 0.850 | 0.847 to 0.907 | 0.862 to 0.877 |
| B1a feedback copy, N (fb_n) | 0.766 to 0.843 | 0.782 to 0.811 | 0.732 to 0.862 | 0.736 to 0.848 | 0.847 to 0.907 | 0.862 to 0.877 |
| B1a A_RES copy, P (ar_p) | 0.795 to 0.798 | 0.790 to 0.803 | 0.772 to 0.782 | 0.762 to 0.795 | 0.871 to 0.872 | 0.865 to 0.874 |
| B1a A_RES copy, N (ar_n) | 0.795 to 0.798 | 0.791 to 0.803 | 0.772 to 0.782 | 0.762 to 0.795 | 0.871 to 0.872 | 0.866 to 0.874 |
| output, P (outp) | 0.796 to 0.797 | 0.794 to 0.794 | 0.776 to 0.777 | 0.774 to 0.774 | 0.871 to 0.872 | 0.869 to 0.869 |
| dump node (dump) | 0.789 to 0.795 | 0.793 to 0.801 | 0.765 to 0.772 | 0.772 to 0.782 | 0.867 to 0.872 | 0.867 to 0.873 |

Steering-switch error r_on g_o of the forward and feedback copies while they deliver, the largest over reads and halves:

| Corner | r_on forward (kohm) | g_oF (nS) | eps_F | r_on feedback (kohm) | g_oFB (nS) | eps_FB | budget | within |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 0.55 | 67.1 | 0.004 % | 0.56 | 60.3 | 0.003 % | 0.781 % | yes |
| ss | 4.33 | 60.3 | 0.026 % | 4.74 | 53.5 | 0.025 % | 0.781 % | yes |
| ff | 0.19 | 81.9 | 0.002 % | 0.16 | 87.7 | 0.001 % | 0.781 % | yes |

r_on while the copies deliver, from a 1 mV step of the switch alone at the terminal voltages of every read, and 1/g_ds in place, which leaves out the model's source and drain resistances (kohm):

| Corner | switches | largest 1/g_ds in place | r_on there | ratio, lowest | ratio, highest |
|---|---|---:|---:|---:|---:|
| tt | xsfwp, xsfwn | 0.515 | 0.550 | 0.904 | 0.935 |
| tt | xsfbp, xsfbn | 0.529 | 0.565 | 0.905 | 0.937 |
| ss | xsfwp, xsfwn | 4.252 | 4.332 | 0.963 | 0.982 |
| ss | xsfbp, xsfbn | 4.655 | 4.739 | 0.965 | 0.982 |
| ff | xsfwp, xsfwn | 0.154 | 0.188 | 0.782 | 0.821 |
| ff | xsfbp, xsfbn | 0.155 | 0.188 | 0.782 | 0.821 |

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
| tt | forward1.p | 66.26 | 65.94 | 1.005 |
| tt | forward1.n | 49.15 | 48.97 | 1.004 |
| tt | feedback1.p | 62.05 | 61.76 | 1.005 |
| tt | feedback1.n | 43.88 | 43.72 | 1.004 |
| ss | forward1.p | 58.53 | 58.72 | 0.997 |
| ss | forward1.n | 45.06 | 45.32 | 0.994 |
| ss | feedback1.p | 54.20 | 54.37 | 0.997 |
| ss | feedback1.n | 39.56 | 39.84 | 0.993 |
| ff | forward1.p | 149.59 | 148.26 | 1.009 |
| ff | forward1.n | 102.40 | 101.73 | 1.007 |
| ff | feedback1.p | 152.80 | 151.28 | 1.010 |
| ff | feedback1.n | 95.39 | 94.75 | 1.007 |

Misses:

- A1a forward1 fold, P (xcforward1_fp) at ff, end of phi1 (state a_full, cycle 8): V_DS 0.101 V, V_DSAT 0.034 V, I_D 0.28 uA, 67 mV
- A1a forward1 fold, P (xcforward1_fp) at ff, end of phi2 (state a_full, cycle 8): V_DS 0.129 V, V_DSAT 0.034 V, I_D 0.33 uA, 94 mV
- A1a forward1 sink cascode, P (xcforward1_kcp) at ss, end of phi1 (state a_full, cycle 6): V_DS 0.186 V, V_DSAT 0.104 V, I_D 45.57 uA, 81 mV
- A1a forward1 sink cascode, P (xcforward1_kcp) at ss, end of phi2 (state a_full, cycle 6): V_DS 0.187 V, V_DSAT 0.104 V, I_D 45.62 uA, 83 mV
- A1a forward1 fold, N (xcforward1_fn) at ff, end of phi1 (state a_full, cycle 6): V_DS 0.097 V, V_DSAT 0.034 V, I_D 0.24 uA, 63 mV
- A1a forward1 fold, N (xcforward1_fn) at ff, end of phi2 (state a_full, cycle 6): V_DS 0.126 V, V_DSAT 0.034 V, I_D 0.28 uA, 92 mV
- A1a forward1 sink cascode, N (xcforward1_kcn) at ss, end of phi1 (state a_full, cycle 8): V_DS 0.186 V, V_DSAT 0.104 V, I_D 45.57 uA, 81 mV
- A1a forward1 sink cascode, N (xcforward1_kcn) at ss, end of phi2 (state a_full, cycle 8): V_DS 0.187 V, V_DSAT 0.104 V, I_D 45.62 uA, 83 mV
- B1a feedback1 fold, P (xcfeedback1_fp) at tt, end of phi1 (state b_full, cycle 8): V_DS -0.294 V, V_DSAT 0.044 V, I_D 0.00 uA, -338 mV
- B1a feedback1 fold, P (xcfeedback1_fp) at tt, end of phi2 (state b_full, cycle 7): V_DS -0.286 V, V_DSAT 0.044 V, I_D 0.00 uA, -330 mV
- B1a feedback1 fold, P (xcfeedback1_fp) at ss, end of phi1 (state b_full, cycle 8): V_DS -0.244 V, V_DSAT 0.059 V, I_D 0.00 uA, -303 mV
- B1a feedback1 fold, P (xcfeedback1_fp) at ss, end of phi2 (state b_full, cycle 7): V_DS -0.183 V, V_DSAT 0.059 V, I_D 0.00 uA, -242 mV
- B1a feedback1 fold, P (xcfeedback1_fp) at ff, end of phi1 (state b_full, cycle 8): V_DS -0.266 V, V_DSAT 0.034 V, I_D 0.00 uA, -300 mV
- B1a feedback1 fold, P (xcfeedback1_fp) at ff, end of phi2 (state b_full, cycle 7): V_DS -0.272 V, V_DSAT 0.034 V, I_D 0.00 uA, -306 mV
- B1a feedback1 sink cascode, P (xcfeedback1_kcp) at ss, end of phi1 (state b_full, cycle 6): V_DS 0.201 V, V_DSAT 0.108 V, I_D 40.86 uA, 93 mV
- B1a feedback1 sink cascode, P (xcfeedback1_kcp) at ss, end of phi2 (state b_full, cycle 5): V_DS 0.194 V, V_DSAT 0.108 V, I_D 40.90 uA, 86 mV
- B1a feedback1 fold, N (xcfeedback1_fn) at tt, end of phi1 (state b_full, cycle 6): V_DS -0.323 V, V_DSAT 0.044 V, I_D 0.00 uA, -367 mV
- B1a feedback1 fold, N (xcfeedback1_fn) at tt, end of phi2 (state b_full, cycle 5): V_DS -0.321 V, V_DSAT 0.044 V, I_D 0.00 uA, -365 mV
- B1a feedback1 fold, N (xcfeedback1_fn) at ss, end of phi1 (state b_full, cycle 6): V_DS -0.270 V, V_DSAT 0.059 V, I_D 0.00 uA, -329 mV
- B1a feedback1 fold, N (xcfeedback1_fn) at ss, end of phi2 (state b_full, cycle 5): V_DS -0.217 V, V_DSAT 0.059 V, I_D 0.00 uA, -276 mV
- B1a feedback1 fold, N (xcfeedback1_fn) at ff, end of phi1 (state b_full, cycle 6): V_DS -0.291 V, V_DSAT 0.034 V, I_D 0.00 uA, -325 mV
- B1a feedback1 fold, N (xcfeedback1_fn) at ff, end of phi2 (state b_full, cycle 5): V_DS -0.301 V, V_DSAT 0.034 V, I_D 0.00 uA, -336 mV
- B1a feedback1 sink cascode, N (xcfeedback1_kcn) at ss, end of phi1 (state b_full, cycle 8): V_DS 0.202 V, V_DSAT 0.108 V, I_D 40.84 uA, 94 mV
- B1a feedback1 sink cascode, N (xcfeedback1_kcn) at ss, end of phi2 (state b_full, cycle 7): V_DS 0.195 V, V_DSAT 0.108 V, I_D 40.90 uA, 86 mV
- B1a ares sink cascode, P (xcares_kcp) at ss, end of phi1 (state b_full, cycle 8): V_DS 0.194 V, V_DSAT 0.097 V, I_D 14.42 uA, 96 mV
- B1a ares sink cascode, P (xcares_kcp) at ss, end of phi2 (state b_full, cycle 7): V_DS 0.185 V, V_DSAT 0.097 V, I_D 14.42 uA, 87 mV
- B1a ares sink cascode, N (xcares_kcn) at ss, end of phi1 (state b_full, cycle 6): V_DS 0.193 V, V_DSAT 0.097 V, I_D 14.42 uA, 96 mV
- B1a ares sink cascode, N (xcares_kcn) at ss, end of phi2 (state b_full, cycle 5): V_DS 0.184 V, V_DSAT 0.097 V, I_D 14.42 uA, 87 mV
- B1a xskcp at ss, end of phi2 (state b_full): 99 mV
<!-- resonator-op-table end -->

### Steering-switch width

The 8/0.15 steering switch leaves eps_F and eps_FB at 0.026 % and 0.025 % at ss, about a thirtieth of the budget of 0.781 %, so eps_F asks for no change of width. r_on at ss grows from 0.99 kohm at 0.73 V to 4.2 kohm at 0.85 V, because the switch's overdrive at 1.62 V falls with the folded-node voltage. The width is held by the transfer instead: in the steering cases of the memory-cell note (Cell-to-cell transfer), a 2/0.15 switch left the copy 9.7 % short at ss.

### Devices under 100 mV

**Feedback copy's fold (B1a, XCFEEDBACK1_FP and XCFEEDBACK1_FN).** With B1 at J/2 (state b_full) the fold stops conducting at every corner. Its drain falls about 0.3 V below its source, and the copy then delivers only the current that its source and sink leave over. The fold of a damped copy carries its source current less w times the held current, because the mean mirror takes exactly w times the common mode. With five source units and w = 2 a1 = 1.38 this reaches zero at a held current of 12.5 uA / 1.38 = 9.1 uA, below J/2. At the scale's own peak of B1 (6.09 uA) the fold still carries about 4 uA with the design's unit currents, but at ff it carried only 1.0 uA with B1 at 7.6 uA (state a_full), because the sink units draw less than 2.5 uA at their low V_DS. In a run of the b_full deck at tt read from cycle 2 on, B1a's feedback then delivered 9 % less than 2 a1 times B1a's held current in the cycle after B1a held J/2 (A1a went from -6.90 uA to +5.62 uA where the lossless loop gives +6.90 uA).

**Forward copy's fold (A1a, XCFORWARD1_FP and XCFORWARD1_FN) at ff.** With A1 at J/2 (state a_full) the fold carries 0.24 uA to 0.28 uA and keeps 63 mV to 67 mV. A fixed copy's fold carries 2.5 uA (F + 9 w) less w (J + i) on the half whose memory current is J + i, which is 4.1 uA at J/2 with the unit currents of the design. At ff the nineteen sink units draw 2.28 uA each at their low V_DS, 43.2 uA in place of 47.5 uA, and the copy takes 43.0 uA of it (ff, a_full, cycle 6).

**Sink cascodes of the copies at ss.** XCFORWARD1_KC keeps 81 mV to 83 mV, XCFEEDBACK1_KC 86 mV to 94 mV and XCARES_KC 87 mV to 96 mV. The memory cell's own sink cascode keeps 103 mV at ss in the memory-cell table, and 99 mV in B1a in the resonator (XSKCP, b_full at the end of PHI2). A copy's drain sits one V_GS of its fold below the regulator output, so a fold that runs at a higher current density than the cell's own fold pulls the copy's drain, and with it the sink cascode's V_DS, down.

### Proposed copy sizes

The copy rows of xschem/si_memcell.params belong to `ossizer size memcell` and are not changed here. The proposal is a rule for that sizing: make each copy a replica of the cell's own output branch, scaled by its weight w. The cell's branch has 7 source units, 16 sink units (11 and 5 trims), a fold of 4 fingers, a sink cascode of 4 fingers and a source cascode of 2 fingers. A copy then takes 7 w source units and 16 w sink units (a damped copy takes the source's units and keeps its mean mirror), 4 w sink-cascode fingers and 2 w source-cascode fingers, each to the nearest whole number, and 4 w fold fingers rounded up. The fold of a fixed copy then carries w times the current of the cell's own fold while it holds, 10 w uA at J/2 with the design's unit currents, and the fold of a damped copy carries w (17.5 uA - i), 7.5 w uA at J/2.

| Row | Now | Proposed |
|---|---:|---:|
| forward1_source (units) | 6 | 10 |
| forward1_sink (units) | 19 | 23 |
| forward1_fold (fingers) | 3 | 6 |
| forward1_sinkcas (fingers) | 5 | 6 |
| forward1_sourcecas (fingers) | 2 | 3 |
| feedback1_source (units) | 5 | 10 |
| feedback1_sink (units) | 5 | 10 |
| feedback1_fold (fingers) | 3 | 6 |
| feedback1_sinkcas (fingers) | 4 | 6 |
| feedback1_sourcecas (fingers) | 2 | 3 |
| ares_source (units) | 3 | 2 |
| ares_sink (units) | 6 | 5 |
| ares_sinkcas (fingers) | 2 | 1 |

The rule was found in three trials, each a run of `xschem/tb/resonator_op.tcl` at tt, ss and ff on a copy of the parameter file, netlisted with `MEMCELL_PARAMS=FILE NETLIST_DIR=DIR xschem/netlist.sh si_resonator`. The committed parameter file was not touched.

| Trial | Rows changed | Least margin, copies and damping | Least margin, cells | Misses |
|---|---|---|---|---|
| 1 | forward1 and feedback1 as above | 90 mV, ss (XCARES_KC) | 102 mV, ss (B1a XSKCN) | A_RES sink cascode at ss, 90 mV to 95 mV |
| 2 | trial 1, and A_RES at the rule with the fold rounded to 1 finger | 95 mV, ss (XCARES_KC) | 102 mV, ss (B1a XSKCN) | A_RES sink cascode at ss, 95 mV to 99 mV |
| 3 | trial 2 with the A_RES fold at 2 fingers (the table above) | 101 mV, ss (XCFEEDBACK1_KCP) and ff (XCARES_KP) | 102 mV, ss (B1a XSKCN) | none |

In trial 3 the feedback copy delivers its full weight. With B1 at J/2 (b_full), A1 then holds 7.1 uA to 7.5 uA, near the 6.9 uA of the lossless loop, where the committed sizes leave it at 9.2 uA. eps_F and eps_FB change little (ss: 0.023 % and 0.035 %), r_on agrees with 1/g_ds and the g_o formula with its step, as in the table above. The margins of 101 mV at ss and ff leave no room, so `ossizer size memcell` must check its copy rows with this table. The proposal costs 4 and 5 more source units on each half of the forward and feedback copies and one unit less on each half of the A_RES copy, 40 uA more at VDD for the first resonator. The design review put the supply at 1.34 mA to 1.49 mA at ss, against the 1.5 mA limit, so the cost must be priced with the second resonator's copies.

### Transient step

The bench's step of 0.5 ns was compared with tstep = tmax = 0.1 ns (`RESONATOR_OP_STEP=0.1n tclsh xschem/tb/resonator_op.tcl run ...`) at ss and at ff. No margin moved by more than 0.54 mV (ss) and 0.04 mV (ff), and no node voltage by more than 0.2 mV. Every margin moved by less than a tenth of its distance to 100 mV, including B1a's XSKCP at 99 mV, so the 0.5 ns step is kept.
