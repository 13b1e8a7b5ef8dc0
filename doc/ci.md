# CI time

CI runs `bash .ci/run` on a fresh clone and must end within 60 minutes on a machine that may have only 2 cores. signoff runs independent testbenches side by side, so the budget is set in wall-minutes along the critical path. The 1024-cycle transient of the whole modulator is the longest step of the plan and will be started first, with the other testbenches and faults beside it on the second core.

The measured column comes from one run of `.ci/run` on a fresh clone of main, with an empty HOME, restricted to 2 cores by `taskset -c 0,1`. The test run prints the time of each step. The Debian packages were already installed on that machine, so the install step took 0 s there. On a new machine `apt-get update` and the install add their own time, which was not measured.

| Step on the critical path | Plan (wall-minutes, 2 cores) | Measured (2 cores) |
|---|---|---|
| install, netlists, layouts, LEF | 6 | 2 s (install 0 s, netlist 0 s, layout 2 s, no LEF yet) |
| drc, lvs, pex | 10 | 17 s, si_memcell only (drc 12 s, lvs 3 s, pex 2 s) |
| modulator 1024-cycle transient at tt (started first) | 35 | not built |
| remaining testbenches and faults, beside it on the second core | (35) | faults 11 s, no testbench yet |
| project tests (parameter reader, tables, guard-ring cases, op points) | not in the plan | 94 s (guard-ring cases 55 s, op points and transfer at three corners 37 s) |
| total | 51 | 124 s |

An earlier run of the same kind on 8 cores, before the second review's changes, took 142 s. Under `make test` the op points of the three corners run one after the other.
