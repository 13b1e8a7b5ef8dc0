# CI time

CI runs `bash .ci/run` on a fresh clone and must end within 60 minutes on a machine that may have only 2 cores. signoff runs independent testbenches side by side, so the budget is set in wall-minutes along the critical path. The 1024-cycle transient of the whole modulator is the longest step of the plan and will be started first, with the other testbenches and faults beside it on the second core.

The measured column comes from one run of `.ci/run` on a fresh clone of main, with an empty HOME, restricted to 2 cores by `taskset -c 0,1`. The test run prints the time of each step. The Debian packages were already installed on that machine, so the install step took 0 s there. On a new machine `apt-get update` and the install add their own time, which was not measured.

| Step on the critical path | Plan (wall-minutes, 2 cores) | Measured (2 cores) |
|---|---|---|
| install, netlists, layouts, LEF | 6 | 4 s (install 0 s, netlist 1 s, layout 3 s, no LEF yet) |
| drc, lvs, pex | 10 | 18 s, si_memcell only (drc 13 s, lvs 3 s, pex 2 s) |
| modulator 1024-cycle transient at tt (started first) | 35 | not built |
| remaining testbenches and faults, beside it on the second core | (35) | faults 12 s, no testbench yet |
| project tests (parameter reader, tables, guard-ring cases, op points, extracted check) | not in the plan | 332 s (review decks on the extracted netlist 193 s, guard-ring cases 67 s, op points and transfer at three corners 64 s) |
| total | 51 | 361 s |

Every ngspice run uses one thread. Under `make test` the op points of the three corners run one after the other, and the review decks two at a time. The signoff run's 25 s include drc, lvs, pex and both faults.
