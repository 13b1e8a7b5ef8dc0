# si_memcell crossings

The specification pairs each transistor corner with one supply, one temperature and one passive corner: tt at 1.8 V and 27 C, ss at 1.62 V and 125 C with R and C high, and ff at 1.98 V and -40 C with R and C low. Its ranges also allow the other pairings, which signoff never runs. A crossing is one of those pairings. si_memcell runs the shortest form of its error bench once at each of the crossings below before its corners count as closed.

| Crossing | Transistors | R and C | VDD (V) | Temperature (C) |
|---|---|---|---:|---:|
| ss_cold | ss | high | 1.62 | -40 |
| ff_hot_1v62 | ff | low | 1.62 | 125 |
| tt_rc_high | tt | high | 1.8 | 27 |
| tt_rc_low | tt | low | 1.8 | 27 |
| ff_hot_1v98 | ff | low | 1.98 | 125 |

## Running

From the project's root, run:

    doc/crossings.sh

The script builds the netlists and the layout, extracts si_memcell with signoff, and runs `xschem/tb/memcell.tcl` on `build/extracted/si_memcell.spice` and the netlist of si_bias at each crossing and at tt, ss and ff as signoff defines them. It writes the header of each run into `build/crossings/NAME/header.spice` in the same form as signoff's: the kit's section of the transistor corner from `sky130.lib.spice`, with `parameters_res_nom.spice`, `parameters_cap_nom.spice` and the rescap files replaced by the crossing's passive corner, then `.option seed=1`, `.temp` and `.param vdd`. At tt the header matches signoff's apart from its title line. si_bias is extracted with signoff once it has a layout, and until then the script simulates its schematic netlist and says so.

Two runs go at a time, each ngspice on one thread through the `.spiceinit` in `build/crossings/spiceinit`. SIGNOFF_CORNER carries the crossing's name, so every crossing runs the settling testbench at J/2 alone and the transfer testbench. The ss reference also runs the steps of 0.75 J and J in its settling transient, as signoff does. The script then checks the saturation margins with `xschem/tb/memcell_op.tcl` at the three crossings that move VDD or temperature off the corners. The tt crossings share the tt operating point of doc/memcell.md, because the cell holds no resistor and C_H carries no DC current.

You find the eps table in `build/crossings/table.md`, the margin tables in `build/crossings/margins.md`, and the decks and logs of each run in `build/crossings/NAME/`. When a run fails, the script still prints the table, names the crossing and exits 1. The whole script takes about 7 minutes on two cores.

## Results

The signed errors below come from one run of `doc/crossings.sh` on the extracted si_memcell fed by the extracted si_bias as of commit 3fe0e52, before its injector was widened to 0.7/1, with the 1 Tohm shunt that signoff's runs use (doc/memcell.md, Planted faults). The limits are 0.25 % for eps_s and 0.35 % for eps_g and eps_q, at fs = 8 MHz. The time is the wall-clock time of one run while another ran beside it. Note that an ngspice transient carries no device noise, so these errors hold no noise.

| Crossing | Transistors | R and C | VDD (V) | Temperature (C) | eps_s (%) | eps_g (%) | eps_q (%) | Time (s) | Verdict |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| tt | tt | nom | 1.8 | 27 | 0.01256 | -0.15886 | -0.07931 | 79 | meets |
| ss | ss | high | 1.62 | 125 | 0.02501 | -0.14672 | -0.08442 | 157 | meets |
| ff | ff | low | 1.98 | -40 | 0.00060 | -0.17632 | -0.00521 | 93 | meets |
| ss_cold | ss | high | 1.62 | -40 | -0.00630 | -0.15446 | -0.03180 | 100 | meets |
| ff_hot_1v62 | ff | low | 1.62 | 125 | -0.00120 | -0.16442 | -0.08617 | 90 | meets |
| tt_rc_high | tt | high | 1.8 | 27 | -0.00020 | -0.15058 | -0.07894 | 81 | meets |
| tt_rc_low | tt | low | 1.8 | 27 | -0.00065 | -0.16904 | -0.07722 | 79 | meets |
| ff_hot_1v98 | ff | low | 1.98 | 125 | 0.00025 | -0.17429 | -0.11206 | 69 | meets |

Every crossing meets all three rows, and the cell works at each of them. The closest figure is eps_g at ff, -0.176 % against 0.35 %. eps_q grows with temperature at ff, from -0.005 % at -40 C to -0.112 % at 125 C and 1.98 V, and eps_s stays below 0.026 % everywhere. The ss run also prints eps_s_075 = +0.945 % and eps_s_100 = -6.349 %, which no row judges. The tt, ss and ff rows equal the extracted figures of the bench memcell in doc/memcell.md.

## Saturation margins

The crossings keep the rows, but two of them break the project's rule of 100 mV of V_DS above V_DSAT. The margins come from the netlisted schematic, as in `make optable`. The table lists the least margin of each device that comes within 150 mV at a crossing, over the inputs 0, +J/2 and -J/2 and both phases, with the ss corner of doc/memcell.md for comparison. Each pair of halves gives the same figure.

| Device | Role | ss_cold | ff_hot_1v62 | ff_hot_1v98 | ss |
|---|---|---:|---:|---:|---:|
| XSKCP, XSKCN | sink cascode | **31** | 194 | 544 | 103 |
| XCPS | source cascode bias (caspgen) | **79** | 223 | 570 | 161 |
| XCASP, XCASN | fold cascode, holding | **96** | 135 | 138 | 128 |
| XREGP, XREGN | regulating stage | 348 | 148 | **90** | 144 |
| XSRCP, XSRCN | folded-node source | 106 | 158 | 168 | 176 |
| XTRMP, XTRMN | trim | 142 | 139 | 145 | 193 |
| XSNKP, XSNKN | sink | 142 | 139 | 145 | 193 |

At ss_cold the pMOS thresholds are at their highest, so every pMOS V_SG grows. The memory gate falls to 0.48 V (0.77 V at ss) and the regulator pulls the memory drain down to 0.30 V (0.505 V at ss). The sink's midpoint, set by the nMOS diode XCND, stays at 0.206 V, so the sink cascodes keep 94 mV of V_DS against 63 mV of V_DSAT. The drain is set by a pMOS V_SG and the sink's midpoint by an nMOS diode, and the two do not track over temperature. The same cold V_SG of the pMOS diode XCPD (1.47 V) drops vcasp to 0.142 V, which is all the V_DS that XCPS has. The fold cascode keeps 96 mV above V_DSAT while holding -J/2.

At ff_hot_1v98 the pMOS V_SG falls with temperature, so the memory drain rises to 0.89 V and the fold cascode gate to 1.625 V while holding -J/2. The regulating stage is left 0.353 V of V_SD against 0.263 V of V_DSAT, which rises at 125 C. ff_hot_1v62 keeps at least 134 mV on every judged device.

Neither shortfall moves the rows: eps_g and eps_q at ss_cold are the smallest of the table. The sink cascodes at ss_cold stand furthest from the rule. The cell is left unchanged, because every row holds, and the case is listed as finding M2 of doc/design_review.rst for the sizing issue, which regenerates every size and must keep the margin at the crossings too.

## si_bias

si_bias was run once at each crossing as an operating point of its extracted netlist (the present sizes, commit d60b4c4) into twenty loads like the cells' bias inputs, without mismatch, outside CI. The core starts at every crossing. The level of its outputs follows the resistor's corner, which the specification's corners pair with the temperature so that the two cancel:

| Crossing | Level (uA) | Against 5 uA |
|---|---:|---:|
| tt | 5.019 | +0.4 % |
| ss | 5.266 | +5.3 % |
| ff | 5.181 | +3.6 % |
| ss_cold | 3.621 | -27.6 % |
| ff_hot_1v62 | 6.948 | +39.0 % |
| tt_rc_high | 4.366 | -12.7 % |
| tt_rc_low | 5.965 | +19.3 % |
| ff_hot_1v98 | 7.276 | +45.5 % |

Every crossing but the three corners misses the 10 % of the row bias_out, and at ff_hot_1v98 the cells would draw about 45 % more, which would take the modulator past the 1.5 mA of idd_active. The memory-cell crossings above were run with the bias that the first sizes of si_bias (commit 3fe0e52) give at each crossing, which spread in the same way. A beta multiplier follows the process spread of its resistor unless it is trimmed, and no trim is built (design review, B3; doc/bias.md, Crossings).
