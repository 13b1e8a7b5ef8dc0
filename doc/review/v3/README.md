# si_memcell review cases

This folder keeps the testbenches of the review of the common-mode change of si_memcell (doc/design_review.rst, Review of the common-mode change) as cases. A case is one testbench whose corner, and for mismatch whose seed, is filled in by `run.sh`, which writes one deck a run into `build/review/v3` and runs it there. The cases include the cell netlists of this folder (`si_memcell.spice`, and `si_memcell_ideal_trim.spice` for the ideal trim switches), not the netlist built from the schematic.

## Running the cases

With no argument, `run.sh` runs every case at the corners and mismatch seeds that its plan (at the top of `run.sh`) gives for it, two decks at a time with one ngspice thread each. It prints a line of figures for each run, named after the case and the corner (`eps_qg_ss`) or the seed (`eps_qg_mc_seed13`), and exits 1 if any run ended in an error or printed no figures.

To run one case, name it. `--corners` and `--seeds` then replace its plan with the corners and mismatch seeds you give, and `--jobs` sets how many decks run at a time. Without a case, `--corners` and `--seeds` apply to every case:

```
doc/review/v3/run.sh eps_qg
doc/review/v3/run.sh eps_qg --seeds 1-30
doc/review/v3/run.sh cm_gain --corners ss --seeds 7,10
doc/review/v3/run.sh --jobs 1 rst --corners tt,ss
```

A seed list holds seeds from 1 up and ranges of them (`1-5,9`). An unknown case or a seed list that cannot be read ends the script with exit 1, and any other bad argument prints the usage and exits 2. Every call clears `build/review/v3` first.

## Corners

| Corner | Models | Temperature | Supply |
|---|---|---|---|
| tt | `sky130.lib.spice tt` of the PDK | 27 °C | 1.8 V |
| ss | `ss_hh` of `corners.lib` (ss devices, R and C high) | 125 °C | 1.62 V |
| ff | `ff_ll` of `corners.lib` (ff devices, R and C low) | -40 °C | 1.98 V |
| mismatch, seed N | `sky130.lib.spice tt_mm` with `.option seed=N` | 27 °C | 1.8 V |

## Writing a case

A case is an ngspice deck with these placeholders, which `run.sh` fills in for each run:

| Placeholder | Filled in with |
|---|---|
| `CORNER` in the title line | `tt`, `ss`, `ff` or `mc seed N` |
| `.lib LIBRARY` | the models of the corner |
| `.option seed=SEED` | the seed, and the line is removed at tt, ss and ff |
| `.temp TEMP` | the temperature |
| `VSUP` | the supply |

Clock levels in a PWL source and in an `alter` of the control section are written as `VSUP` rather than `{vsup}`, so the decks that `run.sh` writes are the same text as the decks this folder held before it held cases. A new case must also be added to the plan, because `run.sh` refuses a deck that the plan does not name.

## Comparison with the former decks

Until the cases were introduced, this folder held one deck a run (79 decks) and a runner that ran them all. With `PDK_ROOT=/opt/pdk`, every deck that `run.sh` writes for the plan is identical to the former deck of the same name (`cmp`), and so is the filled-in `corners.lib`. The mismatch figures below come from the former runner on a copy of the former folder (`doc/review/v3/run.sh` at commit bfc7922) and from the cases (`doc/review/v3/run.sh --jobs 1 eps_qg --seeds 1,13`, and the same for `cm_gain --seeds 1,7` and `integrator_wake --seeds 1,2`). Each run printed the same line of figures in both, of which two figures are shown.

| Run | Figures, former deck | Figures, case |
|---|---|---|
| eps_qg_mc_seed1 | eps_q_signed -0.0140189, eps_g_signed -0.0120074 | the same |
| eps_qg_mc_seed13 | eps_q_signed -0.0526335, eps_g_signed -0.0121071 | the same |
| cm_gain_mc_seed1 | cm_gain 0.479919, cm_offset_ua -0.736776 | the same |
| cm_gain_mc_seed7 | cm_gain 0.470339, cm_offset_ua -1.29858 | the same |
| integrator_wake_mc_seed1 | cm_settle_cycles 5, cm_settle_us 0.7525 | the same |
| integrator_wake_mc_seed2 | cm_settle_cycles 5, cm_settle_us 0.7525 | the same |

A full run of the cases (`doc/review/v3/run.sh --jobs 1`) printed the same 79 lines of figures as the full run of the former runner, character for character.
