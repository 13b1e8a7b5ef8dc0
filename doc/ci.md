# CI time

CI runs `bash .ci/run` on a fresh clone and must end within 60 minutes on a machine that may have only 2 cores. signoff runs independent testbenches side by side, so the budget is set in wall-minutes along the critical path. The 1024-cycle transient of the whole modulator is the longest step of the plan and will be started first, with the other testbenches and faults beside it on the second core.

The measured column comes from one run of `.ci/run` on a fresh clone of main (facfeec), with an empty HOME, restricted to 2 cores by `taskset -c 0,1`, while the other cores of the 8-core machine were idle. The test run prints the time of each step. The Debian packages were already installed on that machine, so the install step took 0 s there. On a new machine `apt-get update` and the install add their own time, which was not measured.

| Step on the critical path | Plan (wall-minutes, 2 cores) | Measured (2 cores) |
|---|---|---|
| install, netlists, layouts, LEF | 6 | 2 s (install 0 s, netlists of the cell and its four testbenches 1 s, layout 1 s, no LEF yet) |
| drc, lvs, pex | 10 | 10 s, si_memcell only (drc 6 s, lvs 2 s, pex 2 s) |
| modulator 1024-cycle transient at tt (started first) | 35 | not built |
| remaining testbenches and faults, beside it on the second core | (35) | spec 802 s (benches memcell, noise and integrator at three corners, and the transfer testbench over 30 seeds), faults 806 s (eleven faults, six of them the use case 1 acceptance test in a copy, memw_halved and regfb_open_eps_g each a run of the bench memcell at three corners, trim_hold_cmfb a run of the bench integrator at three corners) |
| ossizer tests (equations, loop, limits, bad input, budget tables, numpy cross-check, acceptance) | not in the plan | 64 s (acceptance 44 s) |
| project tests (parameter reader, tables, guard-ring cases, bench arithmetic, op points, hand checks, extracted check) | not in the plan | 256 s (review decks on the extracted netlist 92 s, common-mode hand check with the integrator bench at tt 52 s, guard-ring cases 32 s, memory-cell hand checks 34 s, op points and transfer at three corners 29 s, noise hand check 10 s) |
| total | 51 | 1927 s |

Every ngspice run uses one thread. signoff runs the spec and then the faults on the two cores, so the memory-cell and integrator benches now take most of the time. Each run of the integrator bench on the extracted netlist takes about 3 minutes of one core. Under `make test` the op points of the three corners run one after the other, and the review decks and the hand checks two at a time.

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
