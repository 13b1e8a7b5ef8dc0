# Signal scale and memory-cell sizing

si_memcell is sized by `bin/ossizer size memcell` from the specification, the error budget of use case 1 and the signal scale of the loop, which `bin/ossizer scale` sets first. The sizing writes xschem/si_memcell.params, which the schematic, the symbol, the variants with output copies and the Magic generator all read, and it prints the errors, the thermal noise and the supply current that it expects. The same file holds the rows of the output copies of si_resonator and the C_H of each variant, which the sizing sets from the copy set xschem/si_memcell.copies. The rules follow "A CMOS 0.8-μm Transistor-Only 1.63-MHz Switched-Current Bandpass ΣΔ Modulator for AM Signal A/D Conversion" (Section III-A for the memory cell, Section III-B and equation (9) for the noise), with C_H as a cap_mim_m3_1 in place of the paper's MOS capacitor.

## Running it

| Command | Result |
|---|---|
| `make scale` (`bin/ossizer scale --out xschem/si_bpdsm.scale`) | largest stable input, rated input, a1, k2 and I_ref for J, written as the scale file (about a minute) |
| `make size` (`bin/ossizer size memcell`) | xschem/si_memcell.params, with the sizes, predicted errors, noise and supply current printed (about 6 minutes of ngspice on one core) |
| `bin/ossizer size memcell --extracted NETLIST` | the same, with the wiring of an extracted si_memcell counted in the predictions |
| `bin/ossizer size memcell --bias NETLIST` | the same, with the supply current priced from another si_bias netlist |
| `bin/ossizer size memcell --copies FILE --resonator FILE` | the same, with another copy set or si_resonator parameter file (defaults xschem/si_memcell.copies and xschem/si_resonator.params) |
| `make sizing-doc` | the scale table of this note |
| `tclsh tests/ossizer/size_acceptance.tcl` | the acceptance of use case 2 (below), in `make test` |

Both files are generated and name their generator in their first lines. Do not edit them. Change the rule, the scale file's inputs, xschem/si_memcell.fixed (the sizes that the sizing keeps, with their reasons in doc/memcell.md) or the copy set, and run the commands again. After a change of the copy set, run `make variants` as well, which draws the variant schematics. `tests/ossizer/size_acceptance.tcl` fails when the committed parameter file differs from a fresh run. It also fails while the fresh run is refused on its supply current, unless signoff/pending lists the row ossizer:miss:size_supply, and then it counts a listed miss.

The sizing reads `build/spec.json` (from `make build/spec.json`) and the schematic netlist of si_bias, `build/xschem/si_bias.spice` from `make netlist` (or the file given with `--bias`). It needs ngspice, xschem and the kit under PDK_ROOT, and runs every ngspice deck on one thread in `build/size`. Its progress goes to stderr. Bad input (a missing or garbled specification, scale, kept-size file or copy set, a copy of an unknown kind or weight, a scale without the peak of a cell that carries a copy, a J or I_ref that is not positive, a sampling frequency that leaves no window, an ngspice run that fails, a si_bias netlist that is missing, lacks a port or gives an output current that is not a positive number) gives one line that begins with `ossizer:` on stderr and exit status 1, and the parameter file is left as it was. It is written whole or not at all. `tests/ossizer/size.test` holds fourteen such cases.

A sizing whose worst-corner supply current is over the limit of idd_active is refused as well, with the same line and exit status 1. Its sizes are written, though, and its report is printed with a line that begins with `REFUSED:`, so that the copy rows and the variants' C_H follow the rules whatever the current. The supply current is not a check of the cell, and the sizes cannot lower it.

## Signal scale

Each half of a memory cell holds J plus or minus its value times I_ref, where I_ref is the DAC level and 0 dBFS is a sine of amplitude I_ref. The memory-cell testbench shows what the cell holds at ss. A step of J/2 on each half settles well within the eps_s limit, while a step of 0.75 J leaves about 1.3 % and a step of J about 6.5 %, because one half's memory transistor then nearly cuts off (doc/memcell.md, Measured errors). So the scale keeps both the largest held value and the largest step between samples of every cell within J/2 (held = 0.5).

`bin/ossizer scale` finds the largest stable input on a grid of 0.1 dB (doc/budget.md, Largest stable input) and rates the modulator at the lower of -2 dBFS and that level. It then sets the two scalings that keep NTF and STF exactly. a1 scales the first integrator A1 (input and DAC1 by a1, the feedback from B1 into A1 of 2 a1, the forward gain 1/a1 from A1 into B1), and k2 scales the second resonator as a whole, which the 1-bit quantizer cannot see. Neither moves B1, so a1 and k2 are lowered (in steps of 0.01) until the largest peak or step of A1 and of the second resonator does not exceed B1's. I_ref is the largest value, in steps of 0.01 uA, for which every cell stays within held x J. The impulse-response test of use case 1, run on the scaled loop with the quantizer gain 2/k2, must give NTF = 1, 0, 2, 0, 1 and STF = 0, 0, 1 within 1e-9.

<!-- scale begin: generated by make sizing-doc (doc/sizing_tables.tcl scale), do not edit -->
| quantity | value |
| --- | --- |
| memory-cell bias J | 20.00 uA |
| largest peak or step of a cell, held x J | 0.5 J = 10.00 uA |
| largest stable input | -0.2 dBFS |
| first unstable level | -0.1 dBFS (A2a peaks at 29.50 I_ref) |
| rated input | -2 dBFS |
| a1 | 0.69 |
| k2 | 0.67 |
| I_ref | 1.93 uA |
| full scale (0 dBFS), a1 I_ref into A1 | 1.33 uA |
| rated input amplitude | 1.06 uA |
| impulse test, largest deviation | 3.3e-16 (limit 1e-9) |

| cell | peak (I_ref) | step (I_ref) | peak (uA) | step (uA) | held x J (uA) |
| --- | --- | --- | --- | --- | --- |
| A1a | 3.56 | 5.10 | 6.87 | 9.84 | 10.00 |
| A1b | 3.56 | 5.10 | 6.87 | 9.84 | 10.00 |
| B1a | 3.16 | 5.16 | 6.09 | 9.95 | 10.00 |
| B1b | 3.16 | 5.16 | 6.09 | 9.95 | 10.00 |
| A2a | 2.90 | 5.14 | 5.59 | 9.93 | 10.00 |
| A2b | 2.90 | 5.14 | 5.59 | 9.93 | 10.00 |
| B2a | 2.39 | 2.90 | 4.62 | 5.59 | 10.00 |
| B2b | 2.39 | 2.90 | 4.62 | 5.59 | 10.00 |

| copy or DAC | weight |
| --- | --- |
| forward, A1 to B1 | 1/a1 = 1.4493 |
| feedback, B1 into A1 | 2 a1 = 1.38 |
| A_RES, B1 into A2 | k2/2 = 0.335 |
| feedback, B2 into A2 | 2 |
| DAC1 into A1 | a1 I_ref = 1.33 uA |
| DAC2 into A2 | k2 I_ref = 1.29 uA |
<!-- scale end -->

B1 sets I_ref, because it steps by A1's unscaled peak and neither a1 nor k2 moves it. The scale is therefore I_ref = 1.93 uA, not the 3 uA that the first estimate of the plan gave, and the input full scale into A1 is a1 I_ref = 1.33 uA. Counting held values alone would allow about 3.1 uA (B1's peak of 3.16 I_ref within J/2) and about 4 dB more thermal DR below. That is allowed only once a testbench shows the cell settling a step of J that ends at J/2, which the present benches do not measure.

## Sizing rules

The sizing holds every error at no more than half its limit at the worst corner (eps_s 0.125 %, eps_g 0.175 %, eps_q 0.175 %), or less where the budget of (7) asks it, which at the specification it does not (`bin/ossizer budget` gives 0.39 %). Device data come from ngspice operating points of the kit's models at tt, ss and ff, each corner with its resistor and capacitor corner.

| Role | Rule | Result |
|---|---|---|
| source (J_f) | the least count of 2.5 uA units that leaves 7.5 uA in the fold cascode at the largest held current, J_f - held x J >= 7.5 uA, because the second design review found the regulated loop losing its margin when the fold carried 2.5 uA | 7 units, 17.5 uA |
| memory | 6/0.5 um fingers, the least even count whose cell keeps every judged device 100 mV into saturation at tt, ss and ff, in both phases, at 0 and plus and minus J/2 (the bench of `make optable`) | 8 fingers (6 fingers leave the fold cascodes 66 mV to 76 mV while holding) |
| sink | for each finger count, the least count of units whose stored current at tt reaches J, found by bisection | 11 units (6 fingers need 14, because the CMFB's sense finger then weighs more) |
| hold (C_H) | the largest square cap_mim_m3_1 whose single pole leaves at most the eps_s target at ss with the capacitors high | 24 x 24 um, 1.311 pF at ss |
| switch | the least width on a 0.4 um grid from 1.2 um whose pole r_on C stays within 2.5 C/g_m at ss | 2 um, 2.48 C/g_m |
| dummy | 0.55 of the switch, from the charge-injection sweep over corners and edge rates of doc/memcell.md | 1.1 um |
| sense | one finger of the memory transistor | 6/0.5 um |

The C_H rule comes from the sampling phase. The cell is then a diode-connected memory transistor loaded by C_H and the gate capacitances C_gg of the memory and sense devices, so each half settles with tau = C / g_m, g_m taken at the current that the half settles to. After a step of J/2 the differential error is half the sum of the two halves' tails, and the slower half (the one that settles to J/2) decides:

    eps_s = exp(-(t_win - t_dead) / tau) / 2 <= eps_target
    C_H <= g_m (t_win - t_dead) / ln(1 / (2 eps_target)) - C_gg - C_sense

t_win is half the period less the 2.5 ns non-overlap gap at ss, 60 ns at 8 MHz, the window that si_clkgen must deliver. t_dead is the part of the 0.6 ns PHI edge before the switch conducts, 0.6 ns times (V_gate + V_T) / VDD. The plan also took the latch, flip-flop and DAC delay off the window. It is not taken off here, because the bit is registered before the window opens, so si_dac must show its taps settled within the non-overlap gap, or C_H must shrink. At ss the slow half runs at 10.7 uA with g_m = 148 uS, which leaves room for 1.388 pF, so C_H is the 24 um square. The 23 um of the earlier calculation in doc/memcell.md came from a 50 ns window and ln(800), which counted both halves as slow.

The switch rule keeps the pole of the switch and C_H from slowing the settling. At ss the switch works near its threshold (V_GS 0.80 V against V_T 0.82 V at +J/2), and trials on the schematic showed the transfer at ss 9.3 % off with 1.2 um and 0.26 % off with 1.6 um, while 2 um passed. The bound of 2.5 tau lies between the ratios of 1.6 um (3.1) and 2 um (2.48).

The larger C_H slows the common mode of an integrator by one cycle at tt on the extracted netlist (cm_settle 862.5 ns against 737.5 ns at 23 um, limit 1000 ns, doc/memcell.md, Common mode in an integrator), which leaves 137.5 ns of margin.

The plain si_memcell carries no output copy, so its C_H counts no copy load. The variants' C_H, which does, is given under Output copies.

## Output copies

The cells of si_resonator pass their held current on through output copies of the memory pair. Each is a variant of si_memcell, drawn by xschem/variants.tcl from si_memcell.sch and the copy set xschem/si_memcell.copies, and sized from the rows COPY_ROLE and SHORT_hold of xschem/si_memcell.params. On each half a copy has a pMOS copy of the memory transistor on the memory gate, an nMOS fold whose gate is the cell's regulator output (so the copy's drain sits at the memory drain's voltage), a cascoded pMOS source of F units of 2.5 uA from IBP and a cascoded nMOS sink. Each copy is the cell's own output branch (source, fold, cascodes and sink) scaled by its weight, so every device of the copy runs at the current density of the cell's own device and keeps the cell's margins up to a held current of J/2. A fixed copy sinks w times the cell's sink and trim units. A damped copy sinks its source units plus a mirror of a cascoded nMOS diode, which a sense finger on each memory gate feeds, so it passes weight x (I_MP - I_MN)/2 and no common mode.

The weight of a copy is a coefficient of the scaled loop. The held peak of the cell that carries it (peak_CELL x I_ref from the scale file) is printed with the current that the copy's fold keeps there:

| Weight | Value | Carried by | Held peak (uA) |
|---|---|---|---:|
| forward | 1/a1 = 1.4493 | A1a | 6.87 |
| feedback | 2 a1 = 1.38 | B1a | 6.09 |
| ares | k2/2 = 0.335 | B1a | 6.09 |
| forward2 | 1 | A2a | 5.59 |
| feedback2 | 2 | B2a | 4.62 |
| tap | 1 | B2a | 4.62 |

The rows follow from the weight w, the cell's own rows and these rules:

| Row | Rule |
|---|---|
| copy | round(8 w) fingers (at least one) of the memory's 6/0.5 um finger, each w x 48 um / nf wide, rounded to 1 nm, so the copy is w times the memory |
| source | F = max(1, round(7 w)) units of 2.5 uA, w times the cell's J_f of seven units |
| fold | max(1, ceil(4 w)) fingers of 8/0.5 um, w times the cell's fold, rounded up so that the copy's drain does not sit below the memory drain |
| sourcecas | max(1, round(2 w)) fingers of 8/0.5 um, as the cell's source cascode |
| sink, fixed copy | max(1, round(16 w)) units of 4/1 um, w times the cell's sink and trim (11 and 5) |
| sink, damped copy | F units |
| mean, damped copy | round(8 w) units, which turn the sense current (I_MP + I_MN)/8 in the two-unit diode into w (I_MP + I_MN)/2 |
| meandiode, meancas | two units of 4/1 um, and one 8/0.5 um finger |
| sinkcas | max(1, round(4 w)) fingers of 8/0.5 um, w times the cell's four fingers |
| sense | one 6/0.5 um finger on each memory gate |

The fold, the cascodes and the sink scale with the cell's own rows, which the sizing reads, so they follow a change of the cell. The sizing gives these rows (`bin/ossizer size memcell` at commit f18aa78):

| Copy | Variant | Kind | Copy (nf x w um) | F | fold | sourcecas | sink | sinkcas | mean |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| forward1 | si_memcell_fwd1 | fixed | 12 x 5.797 | 10 | 6 | 3 | 23 | 6 | |
| feedback1 | si_memcell_fb1 | damped | 11 x 6.022 | 10 | 6 | 3 | 10 | 6 | 11 |
| ares | si_memcell_fb1 | fixed | 3 x 5.36 | 2 | 2 | 1 | 5 | 1 | |
| forward2 | si_memcell_fwd2 | fixed | 8 x 6 | 7 | 4 | 2 | 16 | 4 | |
| feedback2 | si_memcell_fb2 | damped | 16 x 6 | 14 | 8 | 4 | 14 | 8 | 16 |
| tap | si_memcell_fb2 | fixed | 8 x 6 | 7 | 4 | 2 | 16 | 4 | |

The first rule gave each copy the least source units that kept 3 uA in its fold at its cell's held peak (F x 2.5 uA >= w x peak + 3 uA), with the fold, the cascodes and a fixed sink of F + 9 w units at the cell's density per source unit. It drew 27 source units in all, against 50 now. The operating-point table of the resonator (doc/resonator.md, Operating points) then showed the fold of the feedback copy cut off at every corner with B1 at J/2, the forward copy's fold at 63 mV to 94 mV at ff, and the copies' sink cascodes at 81 mV to 96 mV at ss. With the present rule every device of the copies keeps 100 mV at tt, ss and ff. The sizing itself does not judge the copies' margins; `make resonator-optable-check` does.

### C_H of the variants

Every copy and sense finger hangs on the memory gate, so a variant's C_H is sized by the rule of `hold` with their gate capacitance added to that of the memory and its sense device. The sizing netlists each variant, sets it in place of the sampling cell of its operating-point deck (each copy output held at the voltage of the cell's own input on its half) and takes the kit's C_gg of every copy and sense device on the gate at ss, at zero and at plus and minus J/2. The largest square whose single pole settles within the eps_s target at ss is the variant's C_H. The plain si_memcell's `hold` row stays 24 x 24 um.

| Variant | Copy and sense gates at ss, zero signal | Room at ss | C_H | eps_s at tt | eps_s at ss | eps_s at ff |
|---|---:|---:|---|---:|---:|---:|
| si_memcell | 0 | 1.388 pF | 24 x 24 um | -0.0139 % | -0.0902 % | -0.0008 % |
| si_memcell_fwd1 | 0.144 pF | 1.254 pF | 23 x 23 um | -0.0189 % | -0.1021 % | -0.0016 % |
| si_memcell_fb1 | 0.183 pF | 1.218 pF | 23 x 23 um | -0.0236 % | -0.1188 % | -0.0022 % |
| si_memcell_fwd2 | 0.100 pF | 1.295 pF | 23 x 23 um | -0.0143 % | -0.0849 % | -0.0010 % |
| si_memcell_fb2 | 0.311 pF | 1.099 pF | 21 x 21 um | -0.0177 % | -0.0842 % | -0.0019 % |

The figures come from `bin/ossizer size memcell` at commit 3c62308, on the schematic netlists. Every eps_s lies within the target of 0.125 %. The first hand rows gave 22, 21, 22 and 19 um, and the rule's squares are one or two steps larger. A variant has no extracted netlist yet, so these figures count no wiring, and the extracted si_memcell already leaves its 24 um C_H no room at ss (Predictions and measurements).

`tests/ossizer/size.test` holds the copy rows of a fixed and a damped copy to a hand calculation from the rules, the source units just past their bound (a copy needing exactly 12.5 uA takes 5 units, 0.1 nA more takes 6), the committed rows to the rules, and the C_H rule with 0.1 pF of copy gates (21 um where the case gives 22 um without). It also checks the kit's C_gg of the copy and sense devices of si_memcell_fb1 at tt against the memory's own C_gg per um times their 88.3 um of gate (196.8 fF against 196.6 fF, within 15 %).

## Predictions and measurements

The sizing predicts each error from its own operating points:

| Figure | Prediction |
|---|---|
| eps_s | the single pole above, at the end of the 60 ns window, worse of the two step senses |
| eps_g | 2 g_o/g_in, from a held cell whose output moves from its own sampling voltage to that of a copy sampling the opposite current, plus the held gate's move through the open switch's C_ds |
| eps_q | the charge that the switch's gate-side terminal and the dummy's two terminals give up between their on and off operating points (the model's own charge partition), plus the overlap coupling of PHI and PHIB, turned into a held-current error by g_m at each input |
| with --extracted | the wiring capacitance on each memory gate is added to C_H, its coupling to the cell's own folded node to the switch's C_ds, and its coupling to PHI and PHIB to the overlaps |

The acceptance of use case 2 runs the memory-cell testbenches at tt on both netlists (`signoff sim signoff/si_bpdsm.toml memcell --corner tt --samples 0`, with `--schematic` for the schematic) and compares each signed figure with the prediction, which must lie within 30 %. The figures below come from one run of `tclsh tests/ossizer/size_acceptance.tcl` at commit de7ecab, on the cell with C_H at 24 um fed by si_bias. The transients carry no device noise. The same run fails on the supply current (Supply current), which it judges before the errors.

| Figure at tt | Measured, schematic | Predicted, schematic | Ratio | Measured, extracted | Predicted, extracted wiring | Ratio |
|---|---:|---:|---:|---:|---:|---:|
| eps_s | +0.0008 % | -0.0139 % | -0.05 (miss) | +0.0148 % | -0.0220 % | -0.67 (miss) |
| eps_g | -0.0109 % | -0.0111 % | 0.98 | -0.1586 % | -0.1510 % | 1.05 |
| eps_q | -0.0363 % | -0.1032 % | 0.35 (miss) | -0.0796 % | -0.1363 % | 0.58 (miss) |

The sizing also holds every predicted error at every corner to its target, on the schematic and with the extracted wiring (the same run):

| Netlist | Figure | tt | ss | ff | Within half the limit |
|---|---|---:|---:|---:|---|
| schematic | eps_s | -0.0139 % | -0.0902 % | -0.0008 % | yes |
| schematic | eps_g | -0.0111 % | -0.0150 % | -0.0104 % | yes |
| schematic | eps_q | -0.1032 % | -0.0580 % | -0.1698 % | yes |
| extracted wiring | eps_s | -0.0220 % | -0.1247 % | -0.0016 % | yes |
| extracted wiring | eps_g | -0.1510 % | -0.1420 % | -0.1641 % | yes |
| extracted wiring | eps_q | -0.1363 % | -0.0810 % | -0.2160 % | no |

eps_q at ff with the wiring is predicted past its target, where the bench measures about -0.02 % (doc/memcell.md, Measured errors). The charge model overstates eps_q at every point it was compared, so the rule cannot show this error within its target, and the row ossizer:miss:size_target_eps_q_extracted lists it. eps_s at ss with the wiring sits at its target, so the extracted gate capacitance leaves the 24 um C_H no room.

eps_g holds on both netlists. On the extracted netlist it is fifteen times the schematic's figure, and the prediction finds why: the wiring couples about 0.9 fF from each folded node onto its own memory gate, so the gate moves by that share of the output swing when the output moves from the clamp to the copy.

eps_s misses on both netlists. The single pole predicts a shortfall of 0.014 %, while the cell overshoots by 0.0008 % on the schematic and by 0.015 % on the extracted netlist. The memory switch and the folded node add a second pole, and the regulated cascode a third, so the cell's last nanoseconds are not one exponential. The same model fails at ss (ossizer:miss:eps_s_single_pole), and only this one model was tried for the comparison. The rule for C_H is kept on the single pole, which overstates the error and so errs on the safe side. The rows ossizer:miss:size_eps_s_schematic and ossizer:miss:size_eps_s_extracted list the miss.

eps_q misses after three attempts. All three predict too large an error, because eps_q is the small difference of the switch's and the dummy's charges, and each model misplaces part of both.

| Attempt | Charge model | eps_q at tt, schematic |
|---|---|---:|
| 1 | half the switch's channel charge W L C_ox (V_GS - V_T) to the gate, the dummy's whole channel from it, overlaps from the operating point (`ossizer/size.tcl` at commit 1ef8f42, C_H 24 um) | -0.145 % |
| 2 | the same from the sizes, with the switch's overlap counted only below its threshold (`tests/benches/memcell_handcheck.tcl`, eps_q_tt_sizes, C_H 23 um) | -0.157 % |
| 3 | the model's own terminal charges of the switch and dummy, with the overlaps (the prediction now printed) | -0.103 % |

The rows ossizer:miss:size_eps_q_schematic and ossizer:miss:size_eps_q_extracted list the miss. The hand check of doc/memcell.md, which takes the simulated gate step instead of a charge model, reproduces the figure within 1 %, so the step of the held gate is the quantity a better model must reach.

The sizing also predicts the two planted faults of the memory-cell rows. With the memory transistor's width halved (memw_halved), the single pole at ss gives -2.16 %, far past the 0.25 % limit, so the fault is predicted caught. With the regulating loop open (regfb_open_eps_g, the regulator's gate tied to VSS as the open wire leaves it), eps_g at tt becomes -1.04 %, also past its limit. Both faults are caught by the benches (doc/memcell.md, Planted faults).

## Thermal noise

The sizing predicts the sampled noise of each half from the operating points of the cell held sampling. Every device that reaches the memory gate adds a white drain noise 4 k T gamma g_m (memory, sink, trim, source and the switch through the folded node), which the gate sees through the memory transistor's g_m with the noise bandwidth g_m/(4 C). gamma is taken per role at the kit's highest value over the three corners (memory 0.85, source 0.95, sink and trim 1.9). The arithmetic is in ossizer/noise.tcl, and tests/ossizer/noise.test holds it against .noise of the noise bench at tt on the schematic: the predicted variance is 0.936 of S_cell BW_n from .noise, within a band of 1/1.4 to 1.4 that rejects half and twice.

Two figures follow from it. Equation (9) of the paper gives dr_th for one cell, Delta^2/(8 P_Th) with Delta = 2 I_ref, and weights the sampled term by (tau/T)^2. The DR at the modulator input spreads each cell's sampled white noise evenly over 0 to fs/2, counts each cell once sampling and once holding, and refers it to the input through the linear scaled loop, |H_cell/STF|^2 averaged over the band. That is 1/a1^2 for A1, 2 for B1 and nearly zero for the second resonator, whose noise the first resonator's gain shapes away.

| Corner | One half (nA rms) | Over kT/C | dr_th from (9), one cell | DR at the modulator input | dr_th from .noise of the bench |
|---|---:|---:|---:|---:|---:|
| tt | 43.1 | 5.63 | 65.05 dB | 46.88 dB | 64.87 dB |
| ss | 39.4 | 5.63 | 65.66 dB | 47.67 dB | 65.15 dB |
| ff | 47.4 | 5.37 | 64.37 dB | 46.07 dB | 64.49 dB |

A variant has its own C_H and the gates of its copies and sense fingers on each memory gate, which lower the noise bandwidth g_m/(4 C). The sizing predicts each variant with the plain cell's devices at each corner on that capacitance, the copy gates taken from the variant's operating point at zero signal, and the DR at the modulator input with each variant's noise in the cell it stands for (A1a, B1a, A2a and B2a, the other cells plain):

| Corner | si_memcell_fwd1 (A1a) | si_memcell_fb1 (B1a) | si_memcell_fwd2 (A2a) | si_memcell_fb2 (B2a) | DR at the modulator input, with the variants |
|---|---:|---:|---:|---:|---:|
| tt | 42.2 nA, 65.22 dB | 41.5 nA, 65.34 dB | 42.9 nA, 65.08 dB | 42.1 nA, 65.23 dB | 47.01 dB |
| ss | 38.9 nA, 65.76 dB | 38.4 nA, 65.85 dB | 39.5 nA, 65.64 dB | 39.3 nA, 65.68 dB | 47.75 dB |
| ff | 45.8 nA, 64.64 dB | 45.0 nA, 64.78 dB | 46.8 nA, 64.47 dB | 45.1 nA, 64.75 dB | 46.25 dB |

Each entry gives one half's noise (rms) and dr_th from (9) for one cell, from `bin/ossizer size memcell` at commit 3c62308. The copies' own drain noise, which reaches the next cell and not the memory gate, is not counted. The variants' dr_th lies between 0.02 dB below and 0.41 dB above the plain cell's at the same corner, because the copy gates make up for the smaller C_H.

The DR at the modulator input limits the modulator. It lies 18 dB below (9), because (9) counts one cell, weights its sampled noise by (tau/T)^2 of about 0.23, and leaves out both A1's gain of 1/a1 and the hold. At 46 dB to 48 dB it is far below the 60 dB of dr_eq7 and the 55 dB of the stretch row sndr. Note that no transient of the project carries device noise, so neither the 1024-cycle SNDR nor any other bench will see this, and it is listed as finding S3 of the design review. The sink and trim sources carry 74 % of each half's noise, so the next gain is a quieter sink, and current spent in the first resonator buys more than current in the second, because the first resonator carries 99.98 % of the input noise.

## Supply current

The supply current of the modulator is priced at every corner, and the sizing refuses a sizing whose worst corner exceeds the 1.5 mA of idd_active. Every current of every cell is a mirror of the IBN and IBP inputs, so the price starts from si_bias. At each corner an operating point of its schematic netlist, with EN high and each of its twenty outputs into a diode of the size of a cell's bias input (rows biasn and biasp of xschem/si_memcell.params), gives the current of every output and si_bias's own current from VDD. The sized cell is then simulated eight times at zero signal while sampling, each instance fed by its own pair of outputs, and each cell is priced from its own I(VDD).

The copies, their sense branches and the dumps are priced from the same operating points. On each half a copy draws its weight times the cells' mean stored current through its pMOS copy, and its F source units from VDD, each unit half of the mean IBP output, because a unit mirrors the cell's two-unit IBP diode. The weight is that of the drawn copy, its width over the memory's 48 um. A damped copy adds a sense finger on each half, 6 um of the memory's 48 um, which draws an eighth of the stored current. Each of the two resonators has a dump node, a pMOS diode into the dumpsink units of xschem/si_resonator.params (8 units), priced as that many halves of the mean IBN output. The blocks that are not built are priced at the plan's estimates.

Each current from VDD is counted in exactly one row:

| Current | Row |
|---|---|
| the ten IBN outputs, which si_bias sources into the nMOS diodes of the eight cells, si_dac and si_quantizer | si_bias |
| the two branches of the beta multiplier, and the start-up and BIASOK pull-ups | si_bias |
| the eight IBP outputs, which each cell's pMOS diode draws from VDD and si_bias sinks to VSS | si_memcell |
| every other branch of a cell | si_memcell |
| the pMOS copy and source units of a copy on both halves | the copy's row |
| the sense fingers of the damped copies, which feed their mean diodes | sense branches |
| the dump diode of each resonator | dump |
| IBPD and IBPQ, and everything else in si_dac and si_quantizer | the plan's estimates of si_dac and si_quantizer |

The figures below come from `bin/ossizer size memcell` at commit f18aa78, with si_bias at its present sizes (doc/bias.md).

| Corner | Into IBN, each cell (uA) | From IBP, each cell (uA) | si_memcell I(VDD), each (uA) |
|---|---:|---:|---:|
| tt | 5.003 | 5.038 | 108.2 |
| ss | 5.258 | 5.278 | 114.3 |
| ff | 5.150 | 5.239 | 111.3 |

| Block | Count | tt (uA) | ss (uA) | ff (uA) |
|---|---:|---:|---:|---:|
| si_memcell, without the current into IBN | 8 | 865.2 | 914.6 | 890.4 |
| copy forward1, 1.449 x stored + 10 units | 1 | 109.8 | 116.5 | 112.3 |
| copy feedback1, 1.38 x stored + 10 units | 1 | 107.0 | 113.5 | 109.5 |
| copy ares, 0.335 x stored + 2 units | 1 | 23.8 | 25.3 | 24.3 |
| copy forward2, 1 x stored + 7 units | 1 | 76.3 | 80.9 | 78.0 |
| copy feedback2, 2 x stored + 14 units | 1 | 152.5 | 161.9 | 156.1 |
| copy tap, 1 x stored + 7 units | 1 | 76.3 | 80.9 | 78.0 |
| sense branches of the damped copies | 2 | 10.2 | 11.0 | 10.3 |
| dump of a resonator, 8 units | 2 | 40.0 | 42.1 | 41.2 |
| si_bias, with its ten IBN outputs | 1 | 71.4 | 74.3 | 74.6 |
| si_dac (plan's estimate) | 1 | 28.0 | 28.0 | 28.0 |
| si_quantizer (plan's estimate) | 1 | 14.0 | 14.0 | 14.0 |
| si_clkgen and si_wake (plan's estimate) | 1 | 22.0 | 22.0 | 22.0 |
| total | | 1596.4 | 1685.1 | 1638.9 |

The worst corner is ss at 1.685 mA, 185.1 uA over the limit, and tt and ff are over it too, by 96.4 uA and 138.9 uA. The sizing is therefore refused. It writes its sizes and exits with status 1. The earlier price counted a copy as 7.16 times the stored current on each half and nothing else, and gave 1294.2, 1368.1 and 1325.4 uA (`bin/ossizer size memcell` at commit d60b4c4). The first rule of the copies' source units gave 1480.5, 1563.7 and 1518.4 uA (commit 3c62308). At ss the copies now cost 317.0 uA more than the earlier price:

| Change at ss | uA |
|---|---:|
| the 50 source units of the six copies on both halves, at 2.64 uA a unit | +263.9 |
| the dumps of the two resonators | +42.1 |
| the sense fingers of the two damped copies | +11.0 |
| total | +317.0 |

The copies are the largest item after the cells themselves, because every copy is a second output stage of weight w, with the memory transistor's current and the fold's J_f both scaled by w. The weights of the scaled loop add up to 7.16, so the copies cost as much as about five cells. Together, three changes could bring the total under 1.5 mA, each for a later issue: a quantizer tap of weight 1/4 in place of 1 (about 60 uA at ss), a J for the cells of the second resonator that fits its smaller held peaks (A2 and B2 hold at most 5.59 uA, about a quarter of J), and the source units sized at each cell's own held peak instead of at J/2, which the operating-point table would then have to judge at those peaks. The current from the stored memory current is still taken from the plain cell's price deck, not from a deck of the variants, which draw the same stored current on the same bias. si_dac and si_quantizer are still estimates. If the plan's figures already hold their own 5 uA into IBND and IBNQ, those 10 uA are counted twice, which errs on the safe side. The margins of the sizing rules are still judged with ideal 5 uA at every corner, not at the 5.26 uA that si_bias gives at ss. A rise of the bias's level over mismatch raises the cells, copies and dumps with it (the row bias_level_mc holds it within 10 %, doc/bias.md).

`tests/ossizer/size.test` holds the arithmetic to a hand sum at one corner (eight cells of 101 uA to 108 uA, a fixed copy of 1.5 with 6 units and a damped copy of 2 with 5 units at 20 uA stored and 2.5 uA units, their sense pair, two dumps of 8 units, si_bias at 62 uA and the three blocks give 1202 uA, with no IBN current in the cells). It refuses a total just past 1.5 mA with the copies counted, checks that a sizing refused on its supply prints its report before it fails, and picks the worst corner in either order, both where si_bias draws more and where si_bias draws 8 uA less but the units are 10 % larger. It holds si_bias at tt to about 5 uA on every output and its supply to fourteen outputs' worth and the two sense branches (the core of 20 uA and the ten IBN outputs, against 14 x IBN1 + 1.4 uA), and the price deck's cell at 5 uA to the bench of `make optable` run in the same mode.

## Runs

| Figures | Run |
|---|---|
| sizes, predictions, noise, supply current | `bin/ossizer size memcell --extracted build/tests/size/extracted/netlists/si_memcell.spice`, inside `tclsh tests/ossizer/size_acceptance.tcl` at commit de7ecab |
| measured errors of the acceptance | the same test's `signoff sim` runs at tt |
| scale table | `make sizing-doc` |
| noise against .noise | `tclsh tests/ossizer/noise.test` (noise-bench-tt) |
| refusals, hand sums, rules just past their limits, si_bias and the price deck at tt | `tclsh tests/ossizer/size.test` |
| copy rows, supply current with the copies | `bin/ossizer size memcell` at commit f18aa78 |
| variants' C_H and eps_s, variants' noise, supply current with the first rule of the copies | `bin/ossizer size memcell` at commit 3c62308 |
| supply current with the copies at 7.16 times the stored current | `bin/ossizer size memcell` at commit d60b4c4 |
