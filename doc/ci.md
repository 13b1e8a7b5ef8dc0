# CI time

CI runs `bash .ci/run` on a fresh clone and must end within 60 minutes on a machine that may have only 2 cores. signoff runs the jobs of its spec and of its faults two at a time, so the budget is set in wall-minutes along the critical path. The 1024-cycle transient of the whole modulator is the longest step of the plan and will be started first, with the other testbenches and faults beside it on the second core.

## Timed runs

Both runs below are of `.ci/run` on a fresh clone, with an empty HOME, restricted to 2 cores by `taskset -c 0,1` on an 8-core machine whose other cores ran other simulations at the same time. The first is d8ad1bd, before the work on the transient cost. The second is 20ac5cd, with every testbench at the step of its study, the settling levels joined, the faster loop and the longest bench and faults listed first in `signoff/si_bpdsm.toml`. The Debian packages were already installed for the second run, and the first installed python3-pytest in 4 s. On a new machine `apt-get update` and the install add their own time, which was not measured.

| Step on the critical path | Plan (wall-minutes, 2 cores) | d8ad1bd (s) | 20ac5cd (s) |
|---|---|---:|---:|
| install | | 4 | 0 |
| ossizer tests (equations, loop, limits, bad input, budget, numpy cross-check, acceptance, loop benchmark) | | 65 | 39 |
| project tests (parameter reader, tables, guard-ring cases, bench arithmetic, step records, op points, hand checks, review decks on the extracted netlist) | | 271 | 281 |
| netlists, layouts (inside the project tests), LEF | 6 | 4 | 3 |
| drc, lvs, pex of si_memcell | 10 | 13 | 13 |
| modulator 1024-cycle transient at tt (started first) | 35 | not built | not built |
| signoff spec (benches integrator, memcell and noise at three corners, the transfer testbench over 30 seeds) | (35) | 920 | 500 |
| signoff faults (eleven faults and two clean runs) | | 1043 | 435 |
| total | 51 | 2304 | 1257 |

The time fell by 1047 s, 45 % of the 2304 s of the same machine and 43 % of the 2221 s of the last landing. Of that, 420 s came from the spec, 608 s from the faults and 26 s from the ossizer tests, where the acceptance test fell from 44 s to 10 s and the loop benchmark added 13 s. The fault trim_hold_cmfb runs the integrator bench at three corners one after another, because signoff runs a fault's spec with one job, and at the old step it ran alone for the last 10 minutes. It is now listed first, and the short faults fill the second core beside it. The largest step left under make test is the review decks of `doc/review/v2` on the extracted netlist (114 s), which keep their 0.05 ns step because they are review cases, not testbenches.

The sizing of use case 2 added one step. A run of `.ci/run` on f78c8a2 in the same way took 1356 s. Of that, the acceptance of use case 2 (`tests/ossizer/size_acceptance.tcl`: the memory-cell testbenches at tt on both netlists, then a fresh `bin/ossizer size memcell` on one core) took 252 s, and `signoff run` 844 s. The acceptance runs alone, before signoff starts, so it adds its whole time to the critical path. Its ngspice runs could share the second core with the review decks, which was not done.

si_bias added two costs, and CI no longer fits its 60 minutes on 2 cores. The bench bias runs the extracted si_bias at three corners (an EN step and a 10 us VDD ramp, 174 s at ss on one thread) and the EN step over 30 seeds. The memory-cell benches now simulate the extracted si_bias beside the extracted cells, so every run of memcell_settle and memcell_transfer carries 235 more transistors and their wiring. A transfer run at tt went from 49 s to 187 s and a settle run from 43 s to 143 s. In the run of `.ci/run` on a879457 on 2 cores (`taskset -c 0,1`, other simulations on the other cores), the project tests before signoff took about 21 minutes, of which the use case 2 acceptance took 473 s, and the bench memcell alone took about 27 minutes of signoff's spec. The whole run was not timed to its end before this note was written. The cost comes from the count of extracted transistors of si_bias, whose 118 pMOS and 93 nMOS units are each a device of their own. Fewer and wider units, or an extracted bias replaced in the transients by the currents of its own operating point, would bring the memory-cell runs back near their old cost. Neither is built.

The project's CI on a879457 ended in 3229 s on its own 2-core machine, and failed only because `tests/ossizer/size.test` ran before the netlists it prices were built.

The first resonator added these runs, each on one core:

| Run | Netlist | Runs in CI | s a run at ss | Where |
|---|---|---:|---:|---|
| resonator_cm, 54 cycles at 1 ns | schematic | 3 | 112.9 | signoff spec |
| resonator_cm in the fault res_undamped | schematic | 3 | about 100 | signoff faults, one after another |
| operating points of the resonator, 9 cycles at 0.5 ns, with r_on and g_o | schematic | 3 corners | about 80 | `make -j 2 resonator-optable-check` |
| the damped copy's common-mode hand check, two operating points | one variant | 1 | a few | make test |
| the wake runs, 48 cycles at 0.5 ns | schematic | 0 | 118 to 170 | `make resonator-wake`, not in CI |

Two changes pay for part of it. The transient benches of the resonator, the integrator, si_bias and memcell_transfer now run on ngspice's KLU solver (option klu). It gives the figures of the default solver to 9e-6 of themselves or better, and eps_g and eps_q to 0.06 %, and it cuts the integrator's runs at ss from 263 s to 222 s, the bias bench's from 685 s to 599 s, a transfer run from 88 s to 49 s and the resonator bench's from 251 s to 153 s (doc/memcell.md, doc/bias.md, doc/resonator.md). memcell_settle keeps the default solver, because KLU moved its eps_s at ss by 0.9 % and its figures at tt and ff lie near what the simulator resolves. KLU cannot run a .noise analysis, so it is not a setting of `[spice]`. The resonator's step of 1 ns, chosen by its study, costs 25934 time points where 0.1 ns costs 82733. The acceptance of use case 2 grew with the copies, because `bin/ossizer size memcell` now also netlists the four variants and takes their operating points at three corners, and it took about 9 minutes on one busy core.

A run of `.ci/run` on 4b11ac3 on a clean clone with an empty HOME, on 2 cores (`taskset -c 0,1`) while other simulations used the other cores of the machine, passed in 4609 s. signoff took 3292 s of it, the acceptance of use case 2 530 s, `resonator-optable-check` 173 s and the review decks 159 s. Inside signoff the runs of the spec took 2393 s of core time for the bench memcell, 648 s for integrator, 602 s for bias and 358 s for resonator_cm, and the faults 716 s for trim_hold_cmfb, 533 s for memw_halved, 516 s for res_undamped and 476 s for regfb_open_eps_g. The project's own 2-core machine ran a879457 in 3229 s, with signoff at 1946 s. The two runs differ in commit, machine and load, so they compare only roughly, and the time of the next CI on the project's machine is not known before it runs.

## Cost of each testbench

The tables below are written by `tclsh doc/ci_costs.tcl BUILD CI_OUTPUT` from the build folder and the output of the timed run of 20ac5cd. The first gives each testbench's cost on the extracted netlist at tt, from signoff's own runs, and how often CI runs it. The last sets the cost model against the measured wall time. The model places the jobs of the spec and of the faults on two cores in the order they started, and takes the other steps as printed, so its total follows from the cost of every run.

<!-- ci-costs begin: generated by doc/ci_costs.tcl, do not edit -->
Testbenches on the extracted netlist in signoff. The figures at tt are the mean over the testbench's sample-free decks at tt in the spec. The cycles of a run are the stop time of its .tran times the fs of its deck. The run counts take every ngspice run of the testbench in CI, and a hand check's runner counts as the memcell decks that the spec ran at its corner. Core seconds add the elapsed time of every run in signoff (spec and faults).

| Testbench | Decks at tt | s a run at tt | Cycles a run | s a cycle | Points a cycle | Spec corners | Spec samples | Fault runs | Hand-check runs | Core s |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| memcell_settle | 1 | 10.7 | 11.84 | 0.91 | 714 | 3 | 0 | 6 | 4 | 151 |
| memcell_transfer | 1 | 14.2 | 7.42 | 1.92 | 558 | 3 | 30 | 6 | 3 | 559 |
| memcell_integrator | 1 | 108.2 | 49.00 | 2.21 | 999 | 3 | 0 | 3 | 1 | 770 |
| memcell_noise | 1 | – | – | – | – | 3 | 0 | 0 | 1 | 0 |
| total |  |  |  |  |  | 12 | 30 | 15 | 9 | 1479 |

memcell_noise runs an AC noise analysis, whose log gives no elapsed time. Its runs are counted and add 0 s.

ngspice jobs that the hand checks and the review decks start under make test, from their step logs. A job's seconds are given where its step log prints them.

| Step | Job | Testbench | s |
| --- | --- | --- | ---: |
| memcell_handcheck | runner_ss | memcell decks at ss | 11 |
| memcell_handcheck | runner_tt | memcell decks at tt | 16 |
| memcell_handcheck | transfer_tt | memcell_transfer | 9 |
| memcell_handcheck | settle_ss | memcell_settle | 2 |
| memcell_handcheck | op_tt | operating point | 7 |
| memcell_handcheck | op_ss | operating point | 1 |
| memcell_eps_s_window | settle_ss | memcell_settle | 4 |
| memcell_eps_s_window | op_ss | operating point | 1 |
| cm_handcheck | operating point | operating point | – |
| cm_handcheck | integrator bench | memcell_integrator | – |
| noise_handcheck | bench | memcell_noise | – |
| noise_handcheck | lone | noise of one cell | – |
| extracted_run | drain_cap_ff | review deck | – |
| extracted_run | eps_q_ff | review deck | – |
| extracted_run | eps_q_ff_slow_edges | review deck | – |
| extracted_run | eps_s_ss | review deck | – |
| extracted_run | oscillation_seed15 | review deck | – |
| extracted_run | oscillation_seed24 | review deck | – |

Steps of CI, one after another. The model takes each step as printed, except signoff, which it builds from its checks: drc, lvs and pex as signoff.log prints them, spec and faults from their runs as the next table shows.

| Step | Printed s | Model s |
| --- | ---: | ---: |
| installing packages | 0 | 0 |
| checking tools | not printed | 0 |
| ossizer_eq7 | 0 | 0 |
| ossizer_loop | 3 | 3 |
| ossizer_judge | 0 | 0 |
| ossizer_cli | 10 | 10 |
| budget-check | 0 | 0 |
| dft_numpy | 3 | 3 |
| acceptance | 10 | 10 |
| bench_loop | 6 | 6 |
| bench-loop | 7 | 7 |
| params | 0 | 0 |
| optable | 2 | 2 |
| guard_ring | 39 | 39 |
| extracted_check | 1 | 1 |
| noise_post | 0 | 0 |
| memcell_figures | 0 | 0 |
| integrator_figures | 0 | 0 |
| memcell_tables | 0 | 0 |
| step_study | 0 | 0 |
| step_study_table | 3 | 3 |
| compare_figures | 1 | 1 |
| ci_costs | 1 | 1 |
| netlist | 1 | 1 |
| steps | 0 | 0 |
| layout | 2 | 2 |
| optable-check | 35 | 35 |
| handcheck | 0 | 0 |
| noise_handcheck | 12 | 12 |
| memcell_handcheck | 25 | 25 |
| cm_handcheck | 38 | 38 |
| memcell_eps_s_window | 4 | 4 |
| guard-ring | 2 | 2 |
| extracted | 114 | 114 |
| signoff | 936 | 933 |
| signoff: drc | 9 | 9 |
| signoff: lvs | 2 | 2 |
| signoff: pex | 2 | 2 |
| signoff: spec | 500 | 491 |
| signoff: faults | 435 | 430 |

Spec and faults, each run as jobs on two cores. A spec job is one corner folder of a bench and costs the elapsed seconds of its ngspice runs. A fault job is one fault or one clean run. Its build and command cost what the same command took as a step of make test, a re-run of the spec costs its runs one after another, and a re-run of lvs costs what signoff.log prints for lvs. A phase places its jobs in the order they started, each on the core that is free first, and lasts until the later core is done. Half the job-seconds is the least it could take.

| Phase | Jobs | Job-s | Half s | Longest job | Longest s | Model s | Printed s |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: |
| spec | 39 | 853.6 | 426.8 | integrator/ff_fs_8000000.0 | 132.3 | 490.7 | 500 |
| faults | 13 | 713.7 | 356.8 | trim_hold_cmfb | 429.6 | 429.6 | 435 |

CI wall time, predicted and measured.

|  | s | Ratio to measured |
| --- | ---: | ---: |
| model | 1252 | 0.996 |
| half the job-seconds of spec and faults | 1116 | 0.888 |
| measured | 1257 | 1.000 |
<!-- ci-costs end -->

The model gives 1252 s against the 1257 s measured, within 0.4 %, and 2249 s against 2304 s for the run of d8ad1bd. Every testbench at tt now takes under 2.3 s a clock cycle on the extracted netlist, where the integrator took 3.65 s and the transfer testbench 4.43 s before. The integrator is held at 0.2 ns by its schematic run (doc/memcell.md, Time step), and at that step the step limit alone sets 625 of its 999 time points a cycle, and the clock ramps most of the rest.

## Figures before and after

Each figure of signoff's spec, at every corner and seed, was compared between the two runs with `tclsh doc/compare_figures.tcl BEFORE AFTER` on their `spec/values.csv`, against the bound of the step study: the smaller of a tenth of the margin to the row's limit and 3 % of the figure, and 3 % alone for a figure without a limit or already past it (dr_th, a stretch row that is missed). The worst figure of each row in signoff's report moved by at most 0.19 of its bound (eps_q, from 0.09701 % to 0.09756 % at ss).

<!-- figures begin: generated by doc/compare_figures.tcl, do not edit -->
| Row | Where | Unit | Before | After | Move | Bound |
|---|---|---|---:|---:|---:|---|
| eps_s | tt fs=8000000.0 | % | 0.01056 | 0.01031 | 0.00025 | 0.000317 (3 %) |
| eps_s | ss fs=8000000.0 | % | 0.03567 | 0.03567 | 0 | 0.00107 (3 %) |
| eps_s | ff fs=8000000.0 | % | 0.00125 | 0.001 | 0.00025 (beyond) | 3.75e-05 (3 %) |
| eps_g | tt fs=8000000.0 | % | 0.1698 | 0.16991 | 0.00011 | 0.00509 (3 %) |
| eps_g | ss fs=8000000.0 | % | 0.16587 | 0.16538 | 0.00049 | 0.00498 (3 %) |
| eps_g | ff fs=8000000.0 | % | 0.18848 | 0.18883 | 0.00035 | 0.00565 (3 %) |
| eps_q | tt fs=8000000.0 | % | 0.09245 | 0.09236 | 9e-05 | 0.00277 (3 %) |
| eps_q | ss fs=8000000.0 | % | 0.09701 | 0.09756 | 0.00055 | 0.00291 (3 %) |
| eps_q | ff fs=8000000.0 | % | 0.0194 | 0.01905 | 0.00035 | 0.000582 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 1 | % | 0.17069 | 0.17043 | 0.00026 | 0.00512 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 2 | % | 0.17845 | 0.17836 | 9e-05 | 0.00535 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 3 | % | 0.16744 | 0.16739 | 5e-05 | 0.00502 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 4 | % | 0.16748 | 0.16748 | 0 | 0.00502 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 5 | % | 0.1767 | 0.17675 | 5e-05 | 0.0053 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 6 | % | 0.17248 | 0.17273 | 0.00025 | 0.00517 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 7 | % | 0.16683 | 0.1671 | 0.00027 | 0.005 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 8 | % | 0.15252 | 0.15212 | 0.0004 | 0.00458 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 9 | % | 0.17924 | 0.17895 | 0.00029 | 0.00538 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 10 | % | 0.18311 | 0.18305 | 6e-05 | 0.00549 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 11 | % | 0.17012 | 0.17012 | 0 | 0.0051 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 12 | % | 0.15688 | 0.15682 | 6e-05 | 0.00471 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 13 | % | 0.1944 | 0.1947 | 0.0003 | 0.00583 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 14 | % | 0.1749 | 0.17485 | 5e-05 | 0.00525 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 15 | % | 0.17986 | 0.17986 | 0 | 0.0054 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 16 | % | 0.16155 | 0.16135 | 0.0002 | 0.00485 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 17 | % | 0.16393 | 0.16403 | 0.0001 | 0.00492 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 18 | % | 0.17371 | 0.17365 | 6e-05 | 0.00521 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 19 | % | 0.16451 | 0.16462 | 0.00011 | 0.00494 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 20 | % | 0.17266 | 0.17266 | 0 | 0.00518 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 21 | % | 0.17411 | 0.17401 | 0.0001 | 0.00522 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 22 | % | 0.16923 | 0.16938 | 0.00015 | 0.00508 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 23 | % | 0.15027 | 0.15011 | 0.00016 | 0.00451 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 24 | % | 0.18668 | 0.18673 | 5e-05 | 0.0056 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 25 | % | 0.18055 | 0.18029 | 0.00026 | 0.00542 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 26 | % | 0.16881 | 0.16866 | 0.00015 | 0.00506 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 27 | % | 0.1859 | 0.18566 | 0.00024 | 0.00558 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 28 | % | 0.16941 | 0.16966 | 0.00025 | 0.00508 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 29 | % | 0.16623 | 0.16627 | 4e-05 | 0.00499 (3 %) |
| eps_g_mc | tt fs=8000000.0 sample 30 | % | 0.18229 | 0.18234 | 5e-05 | 0.00547 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 1 | % | 0.06323 | 0.06302 | 0.00021 | 0.0019 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 2 | % | 0.11437 | 0.11418 | 0.00019 | 0.00343 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 3 | % | 0.0901 | 0.0901 | 0 | 0.0027 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 4 | % | 0.12851 | 0.12841 | 0.0001 | 0.00386 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 5 | % | 0.11944 | 0.11939 | 5e-05 | 0.00358 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 6 | % | 0.10817 | 0.10787 | 0.0003 | 0.00325 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 7 | % | 0.07692 | 0.07665 | 0.00027 | 0.00231 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 8 | % | 0.12094 | 0.12129 | 0.00035 | 0.00363 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 9 | % | 0.04003 | 0.04001 | 2e-05 | 0.0012 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 10 | % | 0.03859 | 0.03864 | 5e-05 | 0.00116 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 11 | % | 0.11221 | 0.11215 | 6e-05 | 0.00337 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 12 | % | 0.09284 | 0.09288 | 4e-05 | 0.00279 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 13 | % | 0.13137 | 0.13112 | 0.00025 | 0.00394 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 14 | % | 0.07279 | 0.07274 | 5e-05 | 0.00218 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 15 | % | 0.08821 | 0.088 | 0.00021 | 0.00265 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 16 | % | 0.09105 | 0.0911 | 5e-05 | 0.00273 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 17 | % | 0.04874 | 0.04869 | 5e-05 | 0.00146 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 18 | % | 0.05561 | 0.05563 | 2e-05 | 0.00167 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 19 | % | 0.07796 | 0.07792 | 4e-05 | 0.00234 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 20 | % | 0.08947 | 0.08972 | 0.00025 | 0.00268 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 21 | % | 0.04168 | 0.04179 | 0.00011 | 0.00125 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 22 | % | 0.08963 | 0.08948 | 0.00015 | 0.00269 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 23 | % | 0.11012 | 0.10996 | 0.00016 | 0.0033 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 24 | % | 0.06021 | 0.06016 | 5e-05 | 0.00181 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 25 | % | 0.07408 | 0.07433 | 0.00025 | 0.00222 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 26 | % | 0.09137 | 0.09152 | 0.00015 | 0.00274 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 27 | % | 0.12203 | 0.12198 | 5e-05 | 0.00366 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 28 | % | 0.06942 | 0.06917 | 0.00025 | 0.00208 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 29 | % | 0.07076 | 0.07071 | 5e-05 | 0.00212 (3 %) |
| eps_q_mc | tt fs=8000000.0 sample 30 | % | 0.05459 | 0.05489 | 0.0003 | 0.00164 (3 %) |
| dr_th | tt bw=10000.0 fs=8000000.0 | dB | 72.977 | 72.977 | 0 | 2.19 (3 %, past its limit) |
| dr_th | ss bw=10000.0 fs=8000000.0 | dB | 73.223 | 73.223 | 0 | 2.2 (3 %, past its limit) |
| dr_th | ff bw=10000.0 fs=8000000.0 | dB | 72.589 | 72.589 | 0 | 2.18 (3 %, past its limit) |
| cm_gain | tt fs=8000000.0 |  | 0.4787 | 0.4787 | 0 | 0.0121 (a tenth of the margin) |
| cm_gain | ss fs=8000000.0 |  | 0.4654 | 0.4629 | 0.0025 | 0.0135 (a tenth of the margin) |
| cm_gain | ff fs=8000000.0 |  | 0.4823 | 0.4815 | 0.0008 | 0.0118 (a tenth of the margin) |
| cm_settle | tt fs=8000000.0 | ns | 737.5 | 737.5 | 0 | 22.1 (3 %) |
| cm_settle | ss fs=8000000.0 | ns | 612.5 | 612.5 | 0 | 18.4 (3 %) |
| cm_settle | ff fs=8000000.0 | ns | 612.5 | 612.5 | 0 | 18.4 (3 %) |

78 values, 1 beyond their bound, largest move 6.67 of its bound
<!-- figures end -->

One figure moved past its bound. eps_s at ff fell from 0.00125 % to 0.00100 %, by 0.00025 points against a bound of 0.0000375. That is 25 pA of the 10 uA step, under a settling error 250 times smaller than the row's 0.25 %. The finer check of the reference (0.05 ns and reltol 2e-6) moved the same figure by 0.0001 points, and every other setting tried at ff by 0.0001 to 0.00025 (doc/memcell.md, Time steps), so the 3 % bound of this figure lies below what the simulator resolves. It is recorded as a miss of the transient-cost work. The largest move among the 30-seed rows was 0.18 of its bound (eps_q_mc, seed 30).

## Projection for the whole modulator

The figures below project the CI time of the whole modulator from the measured cost of the integrator at tt in the timed run: 2.21 s a cycle for two extracted cells and six steering switches (256 devices and 424 parasitic capacitors), which is 8.6 us a device and time point at 999 points a cycle. Each extracted si_memcell holds 125 devices and 212 parasitic capacitors, so the eight cells alone hold 1000 devices, twice the 500 that the plan assumed for the whole modulator. The projection takes 1230 devices for si_bpdsm (the cells, about ten copy devices a cell, and 150 devices of si_dac, si_quantizer, si_clkgen, si_wake and si_bias) and 560 devices for si_resonator, at the integrator's points a cycle.

| Run | Cycles | Runs in CI | s a cycle | Core-minutes |
|---|---:|---:|---:|---:|
| resonator errors, one transient a corner | 20 | 3 | 4.8 | 5 |
| resonator copies' ratio errors, 30 seeds at tt | 8 | 30 | 4.8 | 19 |
| resonator common-mode step | 49 | 3, and 3 in its fault | 4.8 | 24 |
| start-up testbench of si_bpdsm | 48 | 3 | 10.6 | 25 |
| supply testbench of si_bpdsm | 16 | 3 | 10.6 | 8 |
| modulator transient at tt | 1024 | 1 | 10.6 | 181 |
| today's CI (measured) | | | | 21 wall |

On 2 cores the modulator transient alone would take about three hours, so CI does not fit 60 minutes. The other new runs add about 81 core-minutes, 40 wall-minutes on 2 cores, to today's 21. The resonator's common-mode fault would run its three corners one after another (12 minutes). What must shrink next, in this order:

1. The modulator transient's time points a cycle. Its own step study must try chgtol and the edge handling as well as tmax, because at 2 ns the integrator still took 530 points a cycle, most of them around the twelve clock-ramp corners of each cycle, and chgtol = 1e-16 cut them by a third there, at the cost of one settling cycle at ff.
2. The modulator's extracted netlist. Merging parasitic capacitors below a threshold at extraction, which would be studied against the memory-cell rows as the step was.
3. The record of the stretch row sndr. Even at 5 s a cycle the 1024-cycle record takes 85 minutes of one core, so the row's minutes must come from a measurement on 32 cycles of si_bpdsm, as the plan asks, before its bench is written.

## Loop benchmark

`make bench-loop` times the behavioural loop of ossizer (`ossizer::loop::run` on 65536 samples of a -20 dBFS sine near fs/4, without errors) and the in-band DFT of its bits. It sets the loop against an error-feedback loop of the same NTF, (1 + z^-2)^2, in `tests/ossizer/bench_loop.py`, run by Debian's `/usr/bin/python3`. That loop steps one sample at a time in plain Python over numpy arrays, with a 9-level quantizer, so both sides do the same kind of work. Each of five Tcl runs is paired with a Python run of three loops, and the ratio printed is the median of the five paired ratios. Times are CPU seconds of each process (`/proc/self/schedstat` and `time.process_time`), because the cores are shared with other jobs. Compare the ratio, not the rates, between machines. `tests/run.sh` runs the target and fails when either side fails or no ratio is printed. It judges no speed.

To time another copy of the package, such as that of an older commit, unpack its `ossizer/` outside the repository and give the folder:

    git archive d8ad1bd ossizer | tar -x -C DIR
    taskset -c 7 make bench-loop BENCH_PACKAGE=DIR/ossizer

The table gives the median of five calls of each command, the two commands taking turns, on core 7 of an 8-core machine (`nproc` 8), with other jobs on that core and on the rest of the machine. The same driver timed both packages.

| ossizer/ of | Tcl loop (samples/s) | Python loop (samples/s) | ratio | in-band DFT, first run | in-band DFT, median |
|---|---|---|---|---|---|
| d8ad1bd | 59737 | 959470 | 0.0712 | 2.10 s | 1.99 s |
| a9e50c7 | 230624 | 868685 | 0.2323 | 0.49 s | 0.27 s |

The loop gained by writing its eight memory cells out as local variables and by tracking the peak and step of each cell with signed compares instead of `abs()` and `max()`, which expr calls as commands. The DFT transforms the real record with a complex FFT of half its length that does only the butterflies leading to the band's bins, and the Kaiser window is made by halves and kept for the next record of the same length. The in-band NTF power of the linear loop is now summed by Horner's rule. The bits of the loop are unchanged, and every figure of `tclsh tests/ossizer/acceptance.tcl` agrees with d8ad1bd to the eight decimals of a copy that prints them so. On the same core the acceptance test took 54.2 s before and 11.4 s after (one run each, `/usr/bin/time`, wall clock).
