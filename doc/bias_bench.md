# si_bias testbench

The bench bias of `signoff/si_bpdsm.toml` measures si_bias as the modulator loads it. Its command, `xschem/tb/bias.tcl`, runs the testbench `xschem/tb/bias_start.sch` twice on the netlist that signoff hands it (the extracted one for the rows), each run in its own folder with one ngspice thread, and prints every figure as a line `name = value`. The arithmetic is in `xschem/tb/bias_figures.tcl`, which samples and judges settling with the procedures of `xschem/tb/integrator_figures.tcl`.

## Testbench

si_bias runs from its own supply source (VDDB), so the current of that source is the supply current of the cell alone. Each IBN output feeds an nMOS diode and each IBP output is fed from a pMOS diode on a second supply (VDDL), both sized by the rows biasn and biasp of `xschem/si_memcell.params` (4/1, m = 2) like the bias inputs of the cells. Each output passes through a 0 V source that reads its current. The cell under test is a netlist line of the testbench, which signoff fills with the schematic or the extracted netlist of si_bias, so the testbench needs no symbol of the cell. `make netlist` writes `build/xschem/tb/bias_start.spice`.

| Run | Parameter | Sources | Length |
|---|---|---|---|
| EN step | ramp=0 | VDD at the corner's value, EN rising at 125 ns in 1 ns | 49 cycles of fs |
| VDD ramp | ramp=1 | VDDB and VDDL from 0 to VDD over 10 us, EN equal to VDD from 1 us on | 12 us |

Mismatch samples run the EN step alone, because no row draws samples of the ramp run. The EN step is sampled once a cycle of fs at the end of phi2, 2.5 ns before the end of each cycle of a grid that starts at t = 0. EN crosses VDD/2 at 125.5 ns, inside cycle 0, which is left out. The final value of a current is the mean of cycles 40 to 47 after EN, and an output has settled at the last sample outside 0.5 % of its final value. The first sample after EN comes 122 ns after it, so an output that is already within the band there counts as settled at 122 ns, and settle_ns moves in steps of 125 ns. The runner fails with one line on stderr when EN does not cross within cycle 0.

## Figures

| Figure | Row | Meaning |
|---|---|---|
| ibn1_ua ... ibnq_ua, ibp1_ua ... ibpq_ua | | final current of each output (uA) |
| ibn_min_ua, ibn_max_ua, ibp_min_ua, ibp_max_ua | | least and greatest output of each kind |
| out_dev_pct | bias_out, bias_out_mc (max 10 %) | largest \|I - 5 uA\| / 5 uA of any output; out_dev_signed_pct keeps its sign |
| idd_on_ua | | supply current of si_bias with EN high, final value |
| idd_pd_na | bias_pd (max 1000 nA) | supply current of si_bias with EN low, mean of 25 ns to 115 ns |
| ibn1_settle_ns ... ibpq_settle_ns | | settling time of each output from EN |
| settle_ns | bias_settle (max 500 ns) | the latest of them; settle_last is its place in the list above (1 to 20) |
| biasok_ns, biasok_rises | | EN to the last rise of BIASOK through VDD/2, and the count of rises |
| ramp_dev_pct | bias_ramp (max 0.5 %) | largest deviation of an output over the last 500 ns of the ramp run from its final value in the EN step; ramp_dev_signed_pct keeps its sign |
| ramp_biasok_high, ramp_biasok_rises | | BIASOK above VDD/2 at the end of the ramp run (1 or 0), and its count of rises |

A run fails, with status 1 and one line on stderr, on an ngspice error, a time step too small, a failed measure, a missing or garbled sample, a log without an analysis, or an analysis at another temperature than the corner's. The rises of BIASOK are counted on the time points in the `.control` block of the deck, which ends with `quit`, because `ngspice -b` would otherwise run the transient a second time. `tests/benches/bias_figures.test` checks the arithmetic on the made-up logs of `tests/cases/bias/`, which `tests/cases/bias/make_logs.tcl` writes, and the runner's refusals with a stand-in for ngspice.

## Time steps

| Testbench | .tran | .options |
|---|---|---|
| bias_start | `.tran 2n {tstop} 0 2n` | `reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |

Gear integration is used because trapezoidal integration leaves a ringing error of a few percent on the current through a 0 V source into a diode. The step was chosen at ss with `doc/step_study.tcl` on the schematic (the reference netlist of si_bias, before its schematic was drawn), against tstep = tmax = 0.1 ns at reltol 1e-5, which was itself compared with 0.05 ns at reltol 1e-6:

    tclsh doc/step_study.tcl run bias ss build/steps/ss ref 0.1n 0.1n 1e-5
    tclsh doc/step_study.tcl run bias ss build/steps/ss t2n_r4 2n 2n 1e-4
    tclsh doc/step_study.tcl table bias build/steps/ss ref fine t05n_r5 t1n_r5 t2n_r5 t05n_r4 t1n_r4 t2n_r4 \
        --figures 'settle_ns,out_dev_pct,idd_pd_na,ramp_dev_pct,idd_on_ua,biasok_ns,biasok_rises,ramp_biasok_*,ibn_m*,ibp_m*'

At ss (both runs, seconds of one thread):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 0.05n/0.05n, 1e-6 | 0.5n/0.5n, 1e-5 | 1n/1n, 1e-5 | 2n/2n, 1e-5 | 0.5n/0.5n, 1e-4 | 1n/1n, 1e-4 | 2n/2n, 1e-4 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ibn_min_ua, ibn_max_ua | 0.159 (3 %) | 5.28930 | 5.28930 | 5.28930 | 5.28930 | 5.28930 | 5.28930 | 5.28930 | 5.28930 |
| ibp_min_ua, ibp_max_ua | 0.159 (3 %) | 5.30916 | 5.30916 | 5.30916 | 5.30916 | 5.30916 | 5.30916 | 5.30916 | 5.30916 |
| out_dev_pct | 0.185 (3 %) | 6.1832 | 6.1832 | 6.1832 | 6.1832 | 6.1832 | 6.1832 | 6.1832 | 6.1832 |
| idd_on_ua | 1.93 (3 %) | 64.29222 | 64.29222 | 64.29222 | 64.29222 | 64.29222 | 64.29222 | 64.29222 | 64.29222 |
| idd_pd_na | 0.185 (3 %) | 6.1668 | 6.1668 | 6.1668 | 6.1668 | 6.1668 | 6.1668 | 6.1668 | 6.1668 |
| settle_ns | 3.66 (3 %) | 122.0 | 122.0 | 122.0 | 122.0 | 122.0 | 122.0 | 122.0 | 122.0 |
| biasok_ns | 2.6 (3 %) | 86.6 | 86.6 | 86.6 | 86.6 | 86.6 | 86.6 | 86.6 | 86.5 |
| biasok_rises | 0.03 (3 %) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ramp_dev_pct | 0 (3 %) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ramp_biasok_high | 0.03 (3 %) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ramp_biasok_rises | 0.03 (3 %) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| time points | | 182183 | 364520 | 37640 | 19731 | 10848 | 36789 | 18767 | 9811 |
| seconds | | 123.9 | 255.0 | 33.8 | 13.7 | 10.2 | 26.6 | 15.2 | 9.8 |
| within every bound | | yes | yes | yes | yes | yes | yes | yes | yes |

The currents are settled values and settle_ns lies on a grid of 125 ns, so no figure moved beyond its last printed digit except biasok_ns, by 0.1 ns at 2 ns. The bound is the smaller of 3 % of the figure and a tenth of its margin to the row's limit, which for these figures is always 3 %. The same two settings also agreed at tt and ff, where only biasok_ns moved (53.0 ns to 52.9 ns at tt, 31.2 ns at both at ff) and the ramp run counts two rises of BIASOK at both. Steps coarser than 2 ns were not run. Once the layout was drawn, the step was checked again at ss on the extracted netlist (`run bias ss build/steps/ext_ss ref 0.1n 0.1n 1e-5`, then the testbench as built):

| Figure | Bound | 0.1n/0.1n, 1e-5 | 2n/2n, 1e-4 (as built) |
|---|---:|---:|---:|
| ibn_min_ua, ibn_max_ua | 0.159 (3 %) | 5.29018 | 5.29018 |
| ibp_min_ua, ibp_max_ua | 0.159 (3 %) | 5.31001 | 5.31001 |
| out_dev_pct | 0.186 (3 %) | 6.2003 | 6.2003 |
| idd_on_ua | 1.93 (3 %) | 64.30297 | 64.30297 |
| idd_pd_na | 0.224 (3 %) | 7.4759 | 7.4759 |
| settle_ns | 7.41 (3 %) | 247.0 | 247.0 |
| biasok_ns | 6.34 (3 %) | 211.3 | 211.3 |
| biasok_rises | 0.03 (3 %) | 1 | 1 |
| ramp_dev_pct | 0 (3 %) | 0.0000 | 0.0000 |
| ramp_biasok_high, ramp_biasok_rises | 0.03 (3 %) | 1, 1 | 1, 1 |
| time points | | 182218 | 9769 |
| seconds | | 259.9 | 18.0 |

## Hand check

`tests/benches/bias_handcheck.tcl` computes the output current at tt from the resistor, the ratio K and the kit's nMOS, and compares it with an operating point of si_bias into the same twenty loads. The resistor is the kit's res_high_po at w = 0.35 um, a head of 345.8 ohm per square on weff + 0.1558 um and a body of 325 ohm per square on (l + 0.247 um) / weff, with weff = 0.326 um. For the l of 10.1 um of `xschem/si_bias.params` that is 718 ohm and 10295 ohm, 11012 ohm in all, which equals V(sr)/I of the operating point.

The core's nMOS run at an inversion coefficient of about 1.6 (XMN1) and 0.4 (XMN2), where the square law gives 1.8 uA and the weak-inversion law U_T ln K / R gives 3.3 uA. The check therefore uses the forward EKV current with the bulk as reference, I = I_S ln^2(1 + exp((V_P - V_S) / 2 U_T)), with I_S = 2 n u0 C_ox (W/L) U_T^2 from u0 and toxe of the kit's model of the 4/1 device and n = 1 + g_mbs/g_m from the operating point. Both gates share V_P, so V(sr) = 2 U_T (F(I/I_S) - F(I/(K I_S))) with F(i) = ln(exp(sqrt(i)) - 1), and V(sr) = I R closes the loop. This gives 5.00 uA against 5.01 uA on IBN1 and 5.04 uA on IBP1 of the schematic, and each must lie within a ratio of 0.7 to 1.4.

## Results

From `signoff sim signoff/si_bpdsm.toml bias -j 2` on the extracted netlist of the layout and with `--schematic` on the schematic, each with the step above. The figures are from ngspice transients, which carry no device noise. Every output of a kind carries the same current without mismatch, so one column gives each kind.

| Figure | tt extracted | ss extracted | ff extracted | tt schematic | ss schematic | ff schematic |
|---|---:|---:|---:|---:|---:|---:|
| IBN outputs (uA) | 5.0041 | 5.2902 | 5.1161 | 5.0072 | 5.2930 | 5.1199 |
| IBP outputs (uA) | 5.0392 | 5.3100 | 5.2057 | 5.0423 | 5.3127 | 5.2093 |
| out_dev_pct | 0.784 | 6.200 | 4.114 | 0.845 | 6.254 | 4.186 |
| idd_on_ua | 61.48 | 64.30 | 63.89 | 61.51 | 64.33 | 63.92 |
| idd_pd_na | 0.705 | 7.476 | 0.480 | 0.586 | 7.369 | 0.350 |
| settle_ns | 247 | 247 | 122 | 122 | 122 | 122 |
| biasok_ns | 131.2 | 211.3 | 79.9 | 65.6 | 106.7 | 39.0 |
| biasok_rises | 1 | 1 | 1 | 1 | 1 | 1 |
| ramp_dev_pct | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ramp_biasok_high | 1 | 1 | 1 | 1 | 1 | 1 |
| ramp_biasok_rises | 1 | 1 | 2 | 2 | 2 | 2 |

On the extracted netlist the first sample after EN still carries the start-up overshoot (24.6 uA on IBN1 at tt, 122 ns after EN), so every output settles at the second sample, 247 ns after EN. BIASOK rises once after EN at every corner, and it toggles once more during the VDD ramp where ramp_biasok_rises is 2.

Over the 30 mismatch samples at tt the row bias_out_mc is missed. On the extracted netlist out_dev_pct lies between 5.6 % and 22.7 % (20 samples above 10 %, standard deviation of an IBN output 0.33 uA to 0.41 uA and of an IBP output up to 0.52 uA), and idd_on_ua between 53.3 uA and 69.2 uA. On the schematic it lies between 3.5 % and 29.8 % (16 samples above 10 %). Every sample settles within 247 ns.
