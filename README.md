# ossizer and si_bpdsm

ossizer is a Tcl sizing tool for switched-current (SI) sigma-delta modulators on the SKY130 PDK. It applies the error-budget method of "A CMOS 0.8-μm Transistor-Only 1.63-MHz Switched-Current Bandpass ΣΔ Modulator for AM Signal A/D Conversion" (Sections II and III) and is proven on si_bpdsm, a fourth-order SI bandpass modulator at fs = 8 MHz with a 10 kHz band at fs/4. The modulator is designed, laid out, extracted and signed off in this repository, from kit devices only (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po).

The design is built for a sensor node that wakes the converter for short bursts, so the time from EN to a valid output and the supply current are held as tightly as the accuracy.

## Error budget

The main job of ossizer is the error budget for the specification:

    bin/ossizer budget

It reads the DR target, fs and band of the row dr_eq7 from `signoff/si_bpdsm.limits.toml` and prints the largest eps_s, eps_g, eps_q, eps_F, eps_FB, eps_gF and eps_gFB that equations (7) and (8) of the paper allow with a margin of 6 dB, beside the paper's budget and the specification's memory-cell limits. The same tool evaluates (7) for given errors (`dr`), turns Table I's resistances into eps_g (`epsg`), runs the behavioural SI loop with its errors injected cell by cell (`loop`, with the peak current of every memory cell), finds the NTF zeros of the linear loop (`ntf`) and measures the in-band power of a bitstream (`inband`). doc/budget.md gives the allocation rule, the loop and every figure with the run that made it. `bin/ossizer help` lists the subcommands, and `bin/ossizer CMD --help` lists every option of one subcommand with its unit, default and accepted form.

## Signal scale and sizing

Use case 2 sizes the memory cell:

    make scale    # bin/ossizer scale --out xschem/si_bpdsm.scale
    make size     # bin/ossizer size memcell

`bin/ossizer scale` finds the largest stable input of the behavioural loop, rates the modulator at -2 dBFS, and sets the scalings a1 and k2 and the DAC level I_ref so that no memory cell holds or steps by more than J/2. `bin/ossizer size memcell` reads `build/spec.json`, the scale file and `xschem/si_memcell.fixed`, runs ngspice operating points of the kit's models on one thread, and writes `xschem/si_memcell.params`. It prints the predicted eps_s, eps_g and eps_q, the predicted figures of the faults memw_halved and regfb_open_eps_g, the thermal DR from equation (9) and at the modulator input, and the supply current of the modulator at every corner, and it refuses a sizing whose worst corner exceeds the 1.5 mA of the specification. Both files are generated, and a test fails when the committed parameter file differs from a fresh run. doc/sizing.md gives the rules with their derivation and every figure with its run.

## Set-up

You need a machine with the tools below on PATH and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). Then, from the repository's root:

    make         # builds every netlist and layout and runs signoff on them
    make test    # runs the tests, the builds, the project's checks and signoff, and ends with "N passed, M failed"

`bash .ci/run` is what CI runs. It installs the Debian packages listed below at pinned versions, checks that the tools are present, and calls `make test`.

| Tool | Use | Source |
|---|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, specification rows and planted faults | comes with the machine |
| Magic 8.3 | layout generators, the guard-ring check | comes with the machine |
| Netgen | LVS (called by signoff) | comes with the machine |
| xschem | schematics and their netlists | comes with the machine |
| ngspice 45 | operating points and testbenches | comes with the machine |
| tcl 8.6, tcllib | scripts, tests, JSON | Debian `tcl`, `tcllib` |
| python3 3.11 or later | converts the TOML specification to JSON (tomllib) | Debian `python3` |
| numpy, pytest | the numpy cross-check of the in-band power, run by Debian's /usr/bin/python3 | Debian `python3-numpy`, `python3-pytest` |
| make, patch, rsync | flows and fault patches | Debian |

A failing test case is never removed. When it cannot be mended at once, it stays in the run and its row `ossizer:miss:NAME` in `signoff/pending` lists it, and `make test` prints it as a listed miss instead of a failure. A listed case that passes fails the run until its row is removed.

`signoff` is a tool the project needs, not a part of it. Its last line is the verdict. Only a last line of `SIGNOFF PASS` means that a design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which `make test` prints. No release is cut while that list holds a row.

## Specification

The specification is locked. `signoff/si_bpdsm.limits.toml` is an exact copy of the locked file (`rsync -rl --exclude pending ../shared/lock/ .`) and must never be edited. `signoff/si_bpdsm.toml` includes it, lists every cell of the modulator and adds the project's own rows valid_margin, cm_gain and cm_settle (doc/memcell.md, Common mode in an integrator) bias_settle, bias_ramp, bias_out, bias_level_mc and bias_pd of si_bias (doc/bias.md, Testbench), and res_cm_settle and the stretch row res_cm_shift of si_resonator (doc/resonator.md, Common-mode step). The Makefile converts the limits to `build/spec.json` with Python's tomllib, so no limit is typed twice.

## Make targets

| Target | Result |
|---|---|
| `netlist` | `build/xschem/CELL.spice` from each xschem schematic, with sizes read from `xschem/CELL.params`, and the testbench netlists `build/xschem/tb/NAME.spice` |
| `layout` | `build/mag/CELL.mag` and `build/gds/CELL.gds` from each Magic generator in `layout/` |
| `signoff` | `signoff run signoff/si_bpdsm.toml`, whole |
| `optable` | operating points of si_memcell at every corner, spliced into `doc/memcell.md` |
| `optable-check` | fails when the tables in `doc/memcell.md` differ from a fresh run |
| `variants` | the cells with output copies, `xschem/si_memcell_*.sch` and `.sym`, from `xschem/si_memcell.sch` and the copy set `xschem/si_memcell.copies` (`variants-check` fails when a committed variant differs from a fresh one) |
| `resonator-optable` | node voltages, saturation margins and the steering switches' eps_F of si_resonator at every corner, spliced into `doc/resonator.md` (`resonator-optable-check` fails when they differ from a fresh run) |
| `resonator-wake` | the wake of the first resonator from zero bias at every corner, with RST held low and with the wake rule, into `build/resonator_wake` (about 20 minutes on one core); it exits with status 1 while a cell latches |
| `memcell-doc` | the error benches of si_memcell through `signoff sim`, on the schematic and on the extracted netlist, at every corner and over 30 seeds, spliced into `doc/memcell.md` (about 15 minutes on 2 cores; `SIM_CORES="-j 4"` uses more) |
| `guard-ring` | the guard-ring check on every laid-out cell of the configuration |
| `budget` | `bin/ossizer budget` for the specification and for the paper's conditions, in `build/ossizer/` |
| `budget-check` | fails when the budget tables in `doc/budget.md` differ from a fresh `make budget` |
| `budget-doc` | the budget tables and the study tables of the loop (attempts, error sets, peaks, speed), spliced into `doc/budget.md` (a few minutes) |
| `acceptance` | the use case 1 acceptance test: NTF zeros against (8) within 5 %, loop DR against (7) within 3 dB |
| `scale` | `bin/ossizer scale --out xschem/si_bpdsm.scale`, the signal scale (about a minute) |
| `size` | `bin/ossizer size memcell`, which writes `xschem/si_memcell.params` (about 3 minutes of ngspice) |
| `sizing-doc` | the signal-scale table, spliced into `doc/sizing.md` |
| `dft-cases` | the bitstreams of the numpy cross-check in `tests/cases/dft` |
| `bench-loop` | samples per second of the behavioural loop (65536 samples, no errors) and of a Python error-feedback loop of (1 + z^-2)^2 run by `/usr/bin/python3`, and their ratio (doc/ci.md, Loop benchmark). `BENCH_PACKAGE=DIR` times another copy of `ossizer/` |
| `test` | the tests of ossizer (equations, loop, DFT, acceptance limits, signal scale, sizing rules, noise, bad input), `budget-check`, the numpy cross-check, the acceptance test and a run of `bench-loop`, then the tests of the parameter reader, the operating-point tables, the guard-ring check, the extracted-netlist check, the arithmetic of the memory-cell, integrator and bias benches, the step study, the before-and-after comparison and the CI cost table, the builds, the check of each testbench's time step against its design note, `optable-check`, the use case 2 acceptance (a fresh `size memcell` equal to the committed parameter file, and its predictions against the memory-cell testbenches at tt), the supply hand check, the hand checks of dr_th, eps_s, eps_g, eps_q, the common-mode gain, the output current of si_bias and the damped copy's common-mode gain, `resonator-optable-check`, `variants-check`, `guard-ring`, the review decks on the extracted netlist judged against the limits, and `signoff`, then the undamped resonator's settling from signoff's fault run against its poles (a listed miss) and the spread of si_bias's outputs over the 30 seeds of signoff's run against the row bias_out (a listed miss), then the verdict and the pending list |

## Cells

| Cell | State | Notes |
|---|---|---|
| si_memcell | schematic, symbol, layout, drc, lvs and pex in signoff, operating points at every corner, eps_s, eps_g and eps_q judged by signoff on the extracted netlist at every corner and over 30 seeds with the cells fed by si_bias, common-mode gain and settling of two cells as an integrator judged by the project rows cm_gain and cm_settle | doc/memcell.md |
| si_bias | schematic, symbol, layout, drc, lvs and pex in signoff, output currents, supply and power-down current, settling from EN and a start from a VDD ramp judged by signoff on the extracted netlist at every corner, the level of the outputs over 30 seeds; it feeds the memory-cell benches and is priced by `size memcell` | doc/bias.md |
| si_resonator | the first resonator on the schematic, with its cells' output copies drawn as variants of si_memcell and the mean-mirror common-mode damping; its common-mode step is judged by the project row res_cm_settle on the schematic, its operating points by `resonator-optable-check`; not laid out, and the seven errors of Fig. 2(b) are not measured yet | doc/resonator.md |
| si_dac, si_quantizer, si_clkgen, si_wake, si_bpdsm | not drawn | listed in `signoff/pending` |

## Guard-ring check

Every laid-out cell must keep its nMOS devices inside a closed p-tap ring tied to VSS and its pMOS devices inside a closed n-tap ring tied to VDD. `checks/guard_ring.tcl` decides this in Magic from the flattened geometry: a device passes when no path from outside the cell's bounding box reaches it without crossing tap material of the right kind. Ring pieces must share an edge, because two pieces that touch only at a corner leave the ring open, as they do in Magic's own connectivity.

    checks/run_guard_ring.sh signoff/si_bpdsm.toml        # every laid-out cell of the configuration
    checks/run_guard_ring.sh build/gds/si_memcell.gds      # one layout

| Line | Meaning |
|---|---|
| `guard_ring CELL pass` | every device of CELL is enclosed by a ring of the right kind |
| `guard_ring CELL FAIL reason` | the first device found outside a ring, with its lower-left corner in um, or the input problem |
| `guard_ring note: CELL has no layout yet` | the cell has `layout = ""` and is not judged |
| `guard_ring summary: PASS (N cells)` or `FAIL (M of N cells failed)` | the verdict, always the last line |

A missing, garbled or wrong-kit layout fails, as does a cell without MOS devices or a configuration that cannot be read. The check judges geometry only. LVS shows that the rings are tied to their rails. `tests/guard_ring/run.sh` draws its own small layouts and runs the check on them.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Patch | Must fail |
|---|---|---|
| regfb_open_lvs | removes the wire from INP to the regulating stage's gate in layout/si_memcell.tcl | lvs |
| regfb_open_eps_g | the same patch | the row eps_g (1.98 % at ss) |
| memw_halved | halves the memory transistors' width in xschem/si_memcell.params | the row eps_s (0.415 % at tt, 0.927 % at ss) |
| trim_hold_cmfb | ties the trim gates to cmfb instead of IBN while the cell holds, in xschem/si_memcell.sch and layout/si_memcell.tcl | the row cm_settle (4112.5 ns at ff, 4862.5 ns at ss, 5987.5 ns at tt) |
| res_undamped | draws the feedback copy of si_resonator as a fixed copy, without the mean mirror, in xschem/si_memcell.copies and si_memcell.params | the row res_cm_settle (14, 11 and 12 cycles at tt, ss and ff on the schematic) |
| guard_ring_gap | opens the p-tap ring of the shared ring procedure | the guard-ring check |
| xi1_eps_s_3 | changes the 4 eps_s term of xi1 in ossizer/eq7.tcl to 3 eps_s | the use case 1 acceptance test |
| xi1_eps_s_2 | changes the same term to 2 eps_s | the use case 1 acceptance test |
| eq7_m4_doubled | doubles the M^4 term of (7) | the use case 1 acceptance test |
| eq7_m2_swapped | swaps the weights of xi1 and xi2 in the M^2 term of (7) | the use case 1 acceptance test |
| xi1_mirror_weights | writes xi1 as -(4 eps_F + 4 eps_FB + 4 eps_s) | the use case 1 acceptance test |
| xi2_eps_g_as_eps_q | writes xi2 with 8 eps_q and no eps_g | the use case 1 acceptance test |

## Repository

| Path | Contents |
|---|---|
| `README.md`, `Makefile`, `.ci/run` | set-up, flows and CI |
| `bin/ossizer`, `ossizer/` | the tool: one command ensemble, `package require ossizer` |
| `xschem/`, `xschem/tb/` | cells, symbols, generated parameter and scale files, the sizes that the sizing keeps (`si_memcell.fixed`), testbenches |
| `layout/` | one Magic Tcl generator a cell, and their shared procedures |
| `checks/` | the project's own checks (guard ring) |
| `signoff/` | `si_bpdsm.toml`, the locked copy of the limits, `pending` |
| `doc/` | design notes (`memcell.md`, `budget.md` and `sizing.md`, each with its table script), the crossings of the memory cell (`crossings.md`, `crossings.sh`), the review table (`design_review.rst`) with the scripts that show its cases (`review/`), CI timing and the cost of each testbench (`ci.md`, `ci_costs.tcl`), the time-step study (`step_study.tcl`) and the comparison of two signoff runs (`compare_figures.tcl`) |
| `tests/`, `tests/cases/`, `tests/fixtures/`, `tests/faults/` | tests, our own inputs, files from elsewhere, deliberate test-bug patches |
| `build/` | everything built, never committed |
