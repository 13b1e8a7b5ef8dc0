# CI time

CI runs `bash .ci/run` on a fresh clone and must end within 60 minutes on a machine that may have only 2 cores. signoff runs independent testbenches side by side, so the budget is set in wall-minutes along the critical path. The 1024-cycle transient of the whole modulator is the longest step of the plan and will be started first, with the other testbenches and faults beside it on the second core.

The measured column comes from one run of `.ci/run` on a fresh clone of main (9d3545c), with an empty HOME, restricted to 2 cores by `taskset -c 2,3`, while other jobs ran on the other cores of the 8-core machine. The test run prints the time of each step. The Debian packages were already installed on that machine, so the install step took 0 s there. On a new machine `apt-get update` and the install add their own time, which was not measured.

| Step on the critical path | Plan (wall-minutes, 2 cores) | Measured (2 cores) |
|---|---|---|
| install, netlists, layouts, LEF | 6 | 2 s (install 0 s, netlist 0 s, layout 2 s, no LEF yet) |
| drc, lvs, pex | 10 | 7 s, si_memcell only (drc 5 s, lvs 1 s, pex 1 s) |
| modulator 1024-cycle transient at tt (started first) | 35 | not built |
| remaining testbenches and faults, beside it on the second core | (35) | faults 146 s (six of the eight run the use case 1 acceptance test in a copy), no testbench yet |
| ossizer tests (equations, loop, limits, bad input, budget tables, numpy cross-check, acceptance) | not in the plan | 59 s (acceptance 42 s) |
| project tests (parameter reader, tables, guard-ring cases, op points, extracted check) | not in the plan | 172 s (review decks on the extracted netlist 97 s, guard-ring cases 38 s, op points and transfer at three corners 33 s) |
| total | 51 | 385 s |

Every ngspice run uses one thread. Under `make test` the op points of the three corners run one after the other, and the review decks two at a time. The signoff run's 151 s include drc, lvs, pex and the eight faults.
