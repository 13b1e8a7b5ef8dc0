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

The undamped run does not follow its poles. Its held common modes drift after the step, by successive ratios of 0.80, 0.78, 0.75 and 0.71 in A1a over the first cycles (near the slow pole), and then stop at cycle 8 with A1a at 14.7 uA and B1a at 25.4 uA, where the damped resonator's cells hold 20.0 uA to 21.0 uA (release case of the wake runs at tt). From there the samples alternate between two values within the band until the end of the run. A rerun of the same deck at tt that keeps every node voltage over its last two cycles shows B1a at the edge of its common-mode range: its memory drains swing from 0.35 V to 0.68 V and its regulator outputs from 0.82 V to 1.34 V within a cycle, where the other cells stay within 0.55 V to 0.60 V and 1.27 V to 1.35 V. The cells' common-mode gain falls there, so the count of 7 cycles measures the drift to that edge and not the settling of a linear loop. The same run meets the row res_cm_settle (7 cycles against at most 8), so the fault res_undamped is not caught at tt on the netlist of the schematic.

At ss and ff the same fault gives 14 cycles (`signoff sim signoff/si_bpdsm.toml resonator_cm --schematic --corner ss` and `--corner ff` on the patched copy) and fails the row. B1a's CMFB output ends there at 0.40712 V (ss) and 0.5149 V (ff), the values of the latched closed case of the wake runs at those corners (0.40703 V and 0.51486 V, see Wake from zero bias), with A1a at 12.8 uA and 11.5 uA. Its node voltages were not kept, but the agreement to four digits suggests that B1a's regulated cascode has turned off as in the wake runs, so the fault is caught there by that latch and not by the slow poles either.

### Common-mode gain of the damped feedback copy

A damped copy of weight w sinks its source units plus a mirror of the mean of the two memory currents, taken by one sense finger on each memory gate into a cascoded diode. Each half then passes

    w I_MP - r (I_MP + I_MN)/2 = w (I_MP - I_MN)/2 + (w - r) (I_MP + I_MN)/2

with r = (feedback1_mean m / feedback1_meandiode m) (feedback1_sense width / memory width) 2. The rows of xschem/si_memcell.params give w = 66.242/48 = 1.38004 and r = (11/2) (6/48) 2 = 1.37500, so the sizes leave a common-mode gain of w - r = +0.00504.

`tclsh tests/benches/resonator_copy_handcheck.tcl` runs two operating points at tt of one si_memcell_fb1 while it samples, with common-mode inputs of -1 uA and +1 uA on each side and every copy output held by a voltage source at the level of the cell's own input (0.794 V). It reads the output common-mode change over the held memory common-mode change, and the changes of the copy, the sense and the mean mirror devices. It passes when the copy's and the mean mirror's ratios lie within 3 % of w and r and when the output's gain lies within 0.67 to 1.5 times the difference of those two measured ratios. `tests/benches/resonator_copy_handcheck.test` tests these bounds just inside and just past each side, runs the check on the netlist as drawn and on a copy whose mean mirror has 22 devices instead of 11 (the mean ratio reads 2.665 and fails), and refuses a missing netlist and a garbled parameter file.

| Figure (tt) | Sizes | Measured |
|---|---:|---:|
| copy ratio, change of I_copy over the held common mode | w = 1.38004 | 1.39119 |
| sense ratio | 0.12500 | 0.12370 |
| mean mirror ratio | r = 1.37500 | 1.35100 |
| copy common-mode gain | w - r = +0.00504 | +0.04523 |
| difference of the measured ratios | | +0.04019 |
| gain of the A_RES copy (fixed) | 0.3350 | 0.3468 |

The residual is tiny against the weight of 1.38, but it is nine times the plain ratio of the sizes, because w - r is the difference of two numbers near 1.38 and each moves by about 1 % with the drain voltages. The sense devices work at a V_SD of 1.165 V against 1.226 V for the memory transistor, so at the operating point they pass 0.6 % less than their width ratio (0.12425), and the mean mirror passes 5.460 instead of 5.5. The changes differ again from these DC ratios: the copy's drain follows the regulator, whose output moves with the memory current, so the copy gains 0.8 % over w, while the mean path loses 1.7 % against r. These channel-length effects set the residual, and the check therefore holds the copy's gain against the measured ratios, which it matches to 13 %, and holds each ratio against the sizes. The fixed A_RES copy passes its weight within 3.5 %, which shows that the two-point measurement reads a copy's common mode at its full size. With a common-mode gain f = 0.045 in the feedback in place of 2 a1, the loop's equation becomes (z - g^2)^2 = (f/a1) g^2 z, whose roots at g = 0.4777 are 0.295 and 0.177 around the integrators' double pole at g^2 = 0.228, against 0.852 without the damping.
