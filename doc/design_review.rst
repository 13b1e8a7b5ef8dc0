Design review findings
======================

This table holds every finding of the design reviews of si_bpdsm and ossizer, with its failing case, its severity, the fix, and the test or run that covers it. A finding whose test belongs to a later use case names that use case. Such a finding stays on ``signoff/pending`` under the row of the part that will carry the test. The first review's findings are O1 to B4. P1 to P3 were found while si_memcell was designed. V1 to V5 come from the review of the changed si_memcell plan, and F1 to F4 from a second review after the input and output moved to the folded node. Both reviewers ran ngspice against the requirements alone. F5 was found by running the second review's decks on the extracted netlist. R1 to R3 come from the second review of the plan, U1 to U11 from the review of use case 1, M1 to M5 were found while the memory-cell benches of use case 2 were built, M6 by a run of two cells as an integrator, M7 in a review script, C1 to C5 come from the review of the common-mode change, Q1 to Q5 from a review of the plan's resonator, wake-up and transient cost, S1 to S5 from a study of the signal scale against the built cell, S6 onwards from the review of the changed plan of use case 2, and B1 to B12 from a review of the first design of si_bias by a reviewer who had only its requirements, the plan's sections on the cells, the current budget and the wake-up, and the design. B13 was found while si_bias was priced, and B14 in its note. N1 to N10 were found while the first resonator was drawn and its benches were built, and W1 onwards come from a review of si_resonator by a reviewer who had only its requirements and doc/resonator.md.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - With A_RES = 1/2 and abs(A_DAC) = 1, a linear loop of gain 1 gives an NTF impulse response of 1, 0, 1, 0, -0.5.
     - high
     - Every linear test uses a quantizer gain of 2. The resonators are z^-1/(1 + z^-2) with the extra delays in the DAC paths.
     - ``tests/ossizer/loop.test``: ntf-impulse and stf-impulse (exactly 1, 0, 2, 0, 1 and 0, 0, 1 with gain 2), scaled-impulse (a1 = 0.6, k2 = 0.5, gain 2/k2), and gain-one, which shows the failing case 1, 0, 1, 0, -0.5.
   * - O2
     - Leaving out eps_F, eps_FB, eps_gF and eps_gFB makes (7) read 83.9 dB instead of 72.4 dB at M = 400.
     - high
     - The resonator testbench measures all seven errors on the extracted si_resonator at each corner, and a post script prints dr_eq7.
     - si_resonator testbench (not built, row si_bpdsm:spec:dr_eq7).
   * - O3
     - eps_g taken as g_o/g_in is half the paper's figure, so a cell at 0.6 % would print 0.30 % and pass.
     - high
     - eps_g is the error of a cell-to-cell transfer, 2 g_o/g_in for matched cells.
     - The tool's part: ``tests/ossizer/eq7.test``, table-i (28 ppm from 2.9 ohm and 204 kohm) and table-i-twice (twice g_o/g_in). The loop applies eps_g to each cell-to-cell transfer (doc/budget.md). The measuring part: the bench memcell measures eps_g from a holding cell through an 8/0.15 switch into a sampling copy (``xschem/tb/memcell_transfer.sch``), and the rows eps_g and eps_g_mc judge it on the extracted netlist at every corner and over 30 seeds (at most 0.195 %). ``tests/benches/memcell_handcheck.tcl`` holds the schematic's figure at tt to 2 g_o/g_in from an operating point.
   * - O4
     - A change of the 4 eps_s term of xi1 to 3 eps_s moves (7) by only 2.0 dB, inside the 3 dB acceptance.
     - high
     - The acceptance test also compares the NTF zeros of the linear loop with those from (8), within 5 %.
     - ``tests/ossizer/acceptance.tcl`` part 2, and the faults xi1_eps_s_3 and xi1_eps_s_2 of ``signoff/si_bpdsm.toml``. The 4 -> 3 patch puts the zeros of the eps_s set 18.8 % off (8) while the loop still agrees with (7) within 3 dB, and the 4 -> 2 patch 41.4 % off.
   * - O5
     - A reset count set from a prediction that is three times wrong still prints the predicted time.
     - medium
     - bias_settle, cmfb_settle and reset_release are each compared with their own prediction.
     - Use case 3: start-up testbench at three corners.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A 1 ns kick of 50 uA into 1 pF moves the mirror gates by 50 mV, so the beta multiplier can fall back to zero while the count completes and VALID rises.
     - high
     - Continuous start-up, VALID = count done and bias good, count at least 1.25 times the ss prediction.
     - The row valid_margin (min 0 ns) is in signoff/si_bpdsm.toml now and pending until the start-up testbench of use case 3 exists. Re-wake, EN dip and slow-edge cases run outside CI in use case 3. As far as si_bias shows it, the bench bias covers the start-up: the row bias_ramp (a 10 us VDD ramp with EN rising at 1 us, every output within 0.5 % of the EN step's current at tt, ss and ff, 0.0000 % on the extracted netlist) and the row bias_settle (EN to the last sample of any output outside 0.5 %, 372 ns at ss on the extracted netlist, with every output inside its band from 497 ns on), both in doc/bias.md, Results. The reviewer of si_bias also opened the core's loop at ng at ten corners and crossings and 90 seeds and found its gain above one everywhere below the operating point (finding B10).
   * - L2
     - A band of 4.5 mV around 0.9 V is never entered for good when the clock ripple exceeds 9 mV peak to peak.
     - high
     - Settling is judged on samples taken once per cycle at the end of phi2, against the mean of cycles 40 to 47.
     - Use case 3: start-up testbench and ossizer wakeup.
   * - L3
     - A negative charge-injection error meets a lone maximum only by its sign.
     - medium
     - Rows print magnitudes. Signed values print under their own names and feed the 30 % comparison.
     - ``tests/ossizer/eq7.test`` negative-error and ``tests/ossizer/cli.test`` negative-error (``bin/ossizer dr --eps_q -0.1%`` gives one line saying that (7) takes magnitudes, and exit status 1). The bench memcell prints every error as a magnitude under its row's figure and signed under NAME_signed. All three errors come out negative on the extracted netlist at tt, so the rows would pass by their sign alone without this. ``tests/benches/memcell_figures.test`` feeds the arithmetic negative errors and holds the magnitude positive and the signed value negative.
   * - L4
     - A crash is no catch, and eps_g grows only by (1 + A_reg) when the regulating loop opens.
     - medium
     - ossizer predicts each faulted figure, each fault runs once on the schematic first, and an uncaught fault is listed.
     - regfb_open_lvs (fails = "lvs") and regfb_open_eps_g (the same patch, fails = "spec:eps_g") in ``signoff/si_bpdsm.toml``. The opened gate needs a DC path, so every simulation runs with rshunt = 1e12, which moves the clean figures by 0.0005 points or less. With it the fault gives eps_g of -2.04 % at ss against a prediction of -0.8 % to -1.5 %, and is caught (-2.20 % before the trims were held at the bias). Predictions and runs are in doc/memcell.md, Planted faults.
   * - L5
     - A resonator that exists only as a schematic seemed impossible to list.
     - none
     - The lock allows a row ROW/schematic beside each locked spec row.
     - Nothing to test.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At J = 40 uA a cell draws about 180 uA, so the modulator reaches 1.76 mA at tt and about 2.0 mA at ss.
     - high
     - J = 20 uA, I_ref = 5 uA, a current table at every corner, and size memcell refuses a worst-corner total above 1.5 mA.
     - si_memcell: ``make optable-check`` prints the cell's current at tt, ss and ff (100 uA at each, 15 uA above the first plan's 85 uA). The supply testbench of si_bpdsm (use case 4) and the refusal in size memcell (use case 2) remain.
   * - B2
     - The 1024-cycle transient of about 500 devices takes 38 to 59 minutes on one thread.
     - high
     - Budget in wall-minutes on the critical path, measure seconds a cycle on the resonator and on 32 cycles first.
     - doc/ci.md records the measured steps. The modulator transient comes with use case 4.
   * - B3
     - pMOS steering switches have 0 to 0.15 V of overdrive at ss, which gives eps_F of about 8 % and 46 dB from (7).
     - high
     - nMOS steering switches sized at ss, and a node-voltage table at ss and ff before the schematic.
     - si_memcell's node-voltage table at tt, ss and ff, sampling and holding (``make optable-check``). The folded nodes now sit at 0.73 V to 0.82 V at ss, so the steering switches need sizing there too (V2).
   * - B4
     - At C_H = 1 pF eps_s is about 1e-7 at ss, so memw_halved could never be caught.
     - medium
     - C_H is the largest value that keeps eps_s at half its limit at ss.
     - ``bin/ossizer size memcell`` sets C_H as the largest square whose single pole keeps eps_s within half its limit at ss with the capacitors high, 24 x 24 um (doc/sizing.md). It was 23 x 23 um in the calculation of doc/memcell.md before (V5). The fault memw_halved is planted (fails = "spec:eps_s"), and the sizing predicts -2.16 % for it at ss. With the first cell it was not caught (eps_s at ss 0.2415 % on the extracted netlist against 0.25 %, against a single-pole prediction of about 0.6 %, M1). With the trims held at the bias while the cell holds (M6) it is caught: at C_H of 24 um eps_s is -0.431 % at tt and +2.582 % at ss on the extracted netlist.

Found while designing si_memcell
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pfet_01v8 threshold is about 1.0 V (1.03 V at tt), so the paper's pMOS folded cascode would need its gate below VSS with the input node near 0.9 V.
     - high
     - The cell is turned over: pMOS memory transistor, nMOS folded cascode, pMOS regulating stage (doc/memcell.md). The input and output moved to the folded node after V1.
     - ``make optable-check``: every device except the switches keeps 100 mV above V_DSAT at tt, ss and ff, at 0 and plus or minus J/2, sampling and holding.
   * - P2
     - With a 0.84 um memory switch, a J/2 step at ss drove the folded node to 1.5 V while the memory gate crept up at 1.3 mV/ns through the nearly-off switch.
     - high
     - 2 um switch with a 1 um dummy.
     - A step simulation during the design, whose deck was not kept. The eps_s testbench at ss comes with use case 2.
   * - P3
     - A memory cell returns in its hold phase exactly the common-mode current it absorbed while sampling, whatever its CMFB does, because the CMFB acts on the stored state. A sign that the resonator makes by crossing the differential wires is no sign for the common mode. With the feedback of 2 crossed, the common-mode loop of the resonator has poles at 2 plus or minus the square root of 3.
     - high
     - The cell's part is done (M6): the trims return to their bias while the cell holds, so each cell passes about 0.48 of its common mode, and a resonator's common-mode loop gains shrink by that factor at every cell. Whether the resonator's loop, with its crossed feedback of 2, is then damped is still to be shown with si_resonator.
     - For the cell, the rows cm_gain and cm_settle (M6). For the resonator, a common-mode impulse run of si_resonator, required before its layout (row ossizer:cell:si_resonator).

Review of the changed si_memcell plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With INP and INN on the regulated memory drain, a holding cell drives the next cell's regulated node, and the two regulators fight. Through a 2/0.15 steering switch at tt the next cell took 11.4 uA of 20 uA (``doc/review/v1/steer_tt.spice``, run beside the first plan's netlist kept there), and under tt mismatch 6 of 10 seeds showed offsets of about 12 uA. The folded node floated to a rail while the cell held.
     - high
     - INP and INN moved to the folded node, which is the input while sampling and a regulated-cascode output while holding. The memory drain stays regulated in both phases.
     - ``make optable-check``: the transfer into a sampling copy at every corner (0.10 % to 0.37 % after 50 ns). Mismatch transfer comes with the eps_g_mc testbench of use case 2.
   * - V2
     - The saturation check covered the sampling phase only. Holding plus or minus J/2 and driving a copy, the fold cascode kept 33 mV at ss and the source cascode left saturation.
     - high
     - ``make optable`` adds the holding phase with the cell driving a sampling copy. The new sizes keep 101 mV in both phases. The folded nodes sit at 0.73 V to 0.82 V at ss, so 2/0.15 nMOS steering switches pass only about 90 % of the current there.
     - ``make optable-check`` for the margins. ``doc/review/steering_cases.sh`` for the steering switches, whose sizing is a rule of si_resonator.
   * - V3
     - With RST high while PHI is high at tt, the cell still stored 8.7 uA of a 20 uA differential input, because the loops overpower the 0.84/0.15 reset switch.
     - medium
     - PHI stays low in every cell while RST is high, so the reset acts on held gates.
     - Not built yet. The rule stands in the row ossizer:cell:si_clkgen, and the start-up testbench of use case 3 will show it.
   * - V4
     - A cell output left open between its memory switch opening and its steering switch closing runs to the rail and dumps its charge into the next cell. With the steering switches 5 ns late, the copy is 6.4 % off 50 ns later at ss.
     - high
     - The steering phases overlap the memory phases (phi1d, phi2d), so no output is ever left open.
     - ``doc/review/steering_cases.sh``. The rule stands in the row ossizer:cell:si_clkgen.
   * - V5
     - The C_H budget used nominal capacitance. At the ss corner of the specification the capacitors are high, and a 25 x 25 um MIM reached 1.42 pF and 0.184 % at 8 MHz, over the half-limit target of 0.125 %. The stored bias was also 18.8 uA instead of 20 uA at tt.
     - medium
     - C_H is 23 x 23 um (1.21 pF with the capacitors high). The CMFB reference is 3 x 3.2/1, which stores 19.6 uA to 20.5 uA over the corners.
     - The row eps_s at the ss corner of the specification, with the capacitors high: +0.014 % on the extracted netlist against the half-limit target of 0.125 % (bench memcell). The stored bias is in the operating-point results of ``make optable``.


Second review of the changed si_memcell plan
--------------------------------------------

The decks are in ``doc/review/v2``. ``doc/review/v2/run.sh reviewed`` runs them on the netlist that was reviewed, and ``run.sh current`` on the netlist of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - While sampling, the fold cascode carries J_f + i_in, only 2.5 uA at -J/2 with J_f = 12.5 uA, and the regulated loop loses its margin. tt mismatch seed 15 oscillates with 1.39 V on the memory drain, and 30 fF on each memory drain makes ff oscillate (58 % error after 900 ns).
     - high
     - J_f of 7 units (17.5 uA) and a sink of 11 units, 10 uA more a cell.
     - ``run.sh current``: oscillation_seed15, oscillation_seed24 and drain_cap_ff settle. The extracted netlist in the eps_s testbench of use case 2.
   * - F2
     - eps_s at the ss corner of the specification (R and C high) rang to -0.549 % after a 50 ns window, against a limit of 0.25 %.
     - high
     - The same as F1.
     - The row eps_s of signoff on the extracted netlist: +0.014 % at ss, with the input through an 8/0.15 steering switch and a 60 ns window (bench memcell, doc/memcell.md).
   * - F3
     - eps_q at ff was 0.318 % with 0.3 ns clock edges and 0.389 % with 0.6 ns edges, against a limit of 0.35 %.
     - medium
     - A 1.1 um dummy (55 % of the switch) instead of 1 um. PHI and PHIB edges of 0.6 ns or faster, a rule of si_clkgen.
     - The rows eps_q and eps_q_mc of signoff on the extracted netlist, with 0.6 ns edges: at most 0.101 % at the corners and 0.141 % over 30 seeds (bench memcell). ``run.sh current`` still gives the review's cases on the schematic.
   * - F4
     - A common-mode input of 2 uA on each side comes back as 4.05 uA of output common mode at tt (common_mode_tt), so the cell passes the common mode with a gain of 1.01. This is the failing case of P3 at cell level.
     - medium
     - Done in the cell (M6): the trims return to the IBN bias while the cell holds, and the gain is 0.465 to 0.482 at tt, ss and ff on the extracted netlist.
     - The row cm_gain of bench integrator. The resonator's own common-mode run stays with ossizer:cell:si_resonator.
   * - F5
     - The same decks on the extracted netlist gave eps_q at ff of -1.56 %, against 0.084 % on the schematic. PHI and PHIB ran in the channel of the memory-gate nets and coupled 1.52 fF (PHIB) and 0.63 fF (PHI) onto gatep, which left a 1.4 mV step on C_H at the start of every hold.
     - high
     - PHI, PHIB and RST run in a channel of their own below the lower nMOS row, and the gate nets keep two tracks from their folded nodes. The couplings are now 0.04 fF to 0.08 fF.
     - ``make test`` runs ``run.sh extracted`` and judges it with ``tests/extracted/check.tcl``: eps_q -0.135 % and eps_s +0.006 % after extraction.


Second review of the plan
-------------------------

The checks named below are in ``doc/review/loop_cases.tcl``, which runs the loop with a 1-bit quantizer and prints the peaks in units of I_ref.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One latch and one flip-flop feeding one DAC give z^-1 at both taps. The characteristic equation becomes z^4 + z - 1 = 0 with a root at z = -1.22. The case holds. With z^-1 at both taps, ``tclsh doc/review/loop_cases.tcl`` reaches 881 I_ref in the first resonator after 4000 samples, against a peak of 2 I_ref with the plan's delays.
     - high
     - Tap 1 takes the bit from a clocked one-period register, with a DAC branch for each tap. Before layout, the transistor-level feedback sequence at both taps is compared with the behavioural loop.
     - Not built yet. The rule stands in the rows ossizer:cell:si_dac and ossizer:cell:si_quantizer.
   * - R2
     - At -3 dBFS the first resonator's outputs are 0, 0.5, 0.5, -2, -2, 1.5 I_ref, so an integrator that holds the difference of successive outputs reaches 3.5 I_ref = 17.5 uA = 0.875 J, against a planned 0.5 J. The case holds: ``tclsh doc/review/loop_cases.tcl`` prints these outputs and a largest step of 3.5 I_ref. si_memcell is sized and tabulated at plus or minus J/2 only.
     - high
     - ossizer loop reports the peak current of all eight memory cells up to the largest rated input. The sizing takes I_ref, J and the internal scaling from those peaks, then prices supply current and thermal DR again.
     - ``bin/ossizer loop --level -20,-6,-3,-2`` prints the peak and the largest step of all eight cells, and doc/budget.md tabulates them for the plan's coefficients and the scaled loop (``make budget-doc``). ``tests/ossizer/loop.test`` peaks-hand holds the peaks to a hand calculation. The sizing part stands in the row ossizer:usecase:sizing.
   * - R3
     - EN is asynchronous to CLK. With a count of 16 edges, VALID comes at 1.875 us when EN rises just before an edge and at 2.0 us plus the logic delay when it rises just after, which misses the 2 us limit. No single phase is worst for both en_to_valid and valid_margin. The case holds by this arithmetic.
     - high
     - The start-up testbench runs with EN just before and just after the counting edge, and reports the greatest en_to_valid and the least valid_margin. The least reset count is 1.25 times the slowest prediction plus one clock period.
     - Not built yet. The rule stands in the rows ossizer:usecase:wakeup and ossizer:cell:si_wake.


Review of use case 1
--------------------

A reviewer that had only the requirements of use case 1, the paper and the first version of the budget note ran the tool against them and kept a failing case for each finding. Every case is now a test of ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The in-band noise was the sum of the bins outside the tone's lobe scaled up by 81/66. A tone of 0.1 with one spur of 1e-3 in the band read -59.11 dBFS of noise instead of -60.00, and the loop without errors read 0.89 dB too noisy, because the tone sits in the notch where the left-out bins hold little noise.
     - medium
     - The noise is the plain sum of the band's bins outside the tone's lobe, as the requirement words it. The gap to (5) without errors fell from -1.65 dB to the figure of doc/budget.md.
     - ``tests/ossizer/loop.test`` inband-hand (-60.00 dBFS), and ``tests/dft/test_inband_numpy.py`` noise-scaled-up, which shows the old definition 0.89 dB away.
   * - U2
     - Tcl reads 010 as octal, so ``dr --eps_s 010%`` ran with 8 %, and 0x10 and 0b1 passed as numbers.
     - medium
     - Numbers must be decimal and are converted with scan, so leading zeros are decimal.
     - ``tests/ossizer/cli.test`` hex-error, binary-number and leading-zero.
   * - U3
     - The acceptance test passed with a factor of 2 in the M^4 term of (7), with the M^2 weights of xi1 and xi2 swapped, with xi1 = -(4 eps_F + 4 eps_FB + 4 eps_s), and with xi2 = 4 eps_s + 8 eps_q + eps_gF + eps_gFB, because its three sets hold eps_g = eps_q, eps_F = eps_FB and eps_gF = 2 eps_F. ``tests/ossizer/eq7.test`` caught all four.
     - low
     - Part 2 also runs each error alone at 1 %, and a part 3 compares the denominator of (7) with the in-band power of the linear loop's NTF within 1.5 dB at M = 108 and 400.
     - ``tests/ossizer/acceptance.tcl`` parts 2 and 3, and the four wrong forms as the faults eq7_m4_doubled, eq7_m2_swapped, xi1_mirror_weights and xi2_eps_g_as_eps_q of ``signoff/si_bpdsm.toml``.
   * - U4
     - The zero finder is exact only for double zeros. With the zeros of the two resonators apart it missed them by 0.5 % to 2 % of their shift.
     - low
     - Zeros that lie apart are polished by Newton's method on the NTF.
     - ``tests/ossizer/loop.test`` zeros-apart (zeros at j and 0.02 + 0.98j, each within 1e-9).
   * - U5
     - ``bin/ossizer loop`` gave peaks at -20 dBFS only, so the peak up to the largest rated input needed options.
     - low
     - The loop sweeps -20, -6, -3 and -2 dBFS unless told otherwise and prints the greatest peak and step over the levels.
     - doc/budget.md peak tables (``make budget-doc``).
   * - U6
     - A limits file with min = -60 on dr_eq7 was taken, and ``budget --dr 10`` stopped at abs(xi1) = 1 and printed a budget that gave 21.8 dB against a goal of 16 dB.
     - low
     - The specification's numbers must be positive, and a target that errors of 100 % meet is refused.
     - ``tests/ossizer/cli.test`` negative-dr-in-limits and target-too-low.
   * - U7
     - A limits row without unit gave Tcl's own message, which named neither the file nor the row.
     - low
     - The row and file are named.
     - ``tests/ossizer/cli.test`` no-unit-in-limits.
   * - U8
     - The note said that rule D holds every figure within 10 %, where eps_g is 10.3 % off.
     - low
     - The note says 11 %.
     - doc/budget.md.
   * - U9
     - The note said that each mirror's output conductance shunts the node it drives, but only A.b's return lost eps_gFB, while the input, the DAC and A_RES currents into the same node did not (``ntf --eps_gFB 1%`` gave STF = 0, 0, 1).
     - low
     - Every current into A's node other than the feedback mirror's own loses eps_gFB. The NTF zeros do not move.
     - ``bin/ossizer ntf --eps_gFB 1%`` now gives 0.9801 as the third STF sample, as eps_gF does. No test holds this.
   * - U10
     - ``dr`` printed xi1 of zero as -0.00000.
     - low
     - Zero is printed without its sign.
     - By inspection of ``bin/ossizer dr`` output.
   * - U11
     - A tone near the band edge lost the part of its main lobe outside the band (-8.09 dBFS for a tone of 0.5).
     - low
     - A tone whose main lobe crosses the band edge is refused.
     - ``tests/ossizer/loop.test`` inband-lobe-edge.


Found while building the memory-cell benches
--------------------------------------------

These came out of the benches of use case 2 and their hand checks. Each has its failing case as a run that can be repeated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At ss the memory switch works below threshold while sampling (V_GS 0.80 V against V_T 0.82 V, about 17 kohm), so the cell settles as a ringing loop through the folded node and not as the single pole C_H/g_m. eps_s changes sign near 21 ns and again between 30 ns and 40 ns of window. The single pole predicts -0.054 % after 60 ns where the settle testbench gives +0.033 % on the schematic of the cell with held trims (-0.053 % against -0.002 % before), and at C_H of 24 um -0.090 % against +0.037 %.
     - medium
     - None in the cell yet: the rows hold with a wide margin. The sizing of use case 2 keeps the single pole, which overstates the error at ss, and its prediction at tt misses the 30 % of the acceptance (S6 onwards, doc/sizing.md).
     - ``tests/benches/memcell_handcheck.tcl window``, the listed miss ossizer:miss:eps_s_single_pole. The gating hand check compares at an 8 ns window, where each half still settles as one pole.
   * - M2
     - At the crossing ss at -40 C the sink cascodes keep 31 mV of V_DS above V_DSAT, the source cascode bias XCPS 79 mV and the fold cascodes 96 mV, against the project's 100 mV, because the memory drain follows a pMOS V_SG and the sink's midpoint an nMOS diode. At ff, 125 C and 1.98 V the regulating stage keeps 90 mV.
     - low
     - None yet: every row holds at every crossing, and eps_g and eps_q are smallest at ss, -40 C. The sizing issue, which regenerates every size, must keep the margin at the crossings too.
     - ``doc/crossings.sh`` and doc/crossings.md.
   * - M3
     - On the extracted netlist eps_g is 0.17 % to 0.19 % against 0.011 % on the schematic at tt (0.14 % to 0.16 % before the trims were held at the bias). About 0.7 fF of wiring between the folded node and the held memory gate moves the gate by 40 uV when the output moves by 66 mV from the clamp voltage to the copy's input voltage.
     - low
     - None needed for the row (at most 0.195 % against 0.35 %). The effect scales with the output swing, so it is counted in eps_g, and the layout keeps the gate nets two tracks from their folded nodes.
     - The rows eps_g and eps_g_mc on the extracted netlist (bench memcell).
   * - M4
     - At fs/4 the 1/f noise of the sink and trim devices is still about a quarter of the input-referred noise, and at 10 kHz it is 35 times the white level, so a white S_cell cannot be read at a low frequency. With the 1/f part taken out, dr_th is 72.6 dB to 73.2 dB on the extracted netlist against the stretch limit of 75 dB (72.7 dB to 73.2 dB before the fifth trim unit).
     - medium for the stretch row
     - The noise bench prints each generator's 1/f share and the post script takes it out before equation (9). The sink and trim sources, whose gamma in the kit's model is about 1.8, give most of the noise, which the sizing issue must lower.
     - The stretch row dr_th (bench noise) and ``tests/benches/noise_handcheck.tcl``, which holds the white gate noise to each device's own noise within 40 %. The row stays on signoff/pending with its figure.
   * - M5
     - The bench's command took a temperature that was not a number, ran a whole deck, and ended in a Tcl traceback instead of one line.
     - low
     - The temperature is checked with the other settings before any run.
     - ``tests/benches/memcell_figures.test`` runner-temp-garbled.
   * - M6
     - In the run that opened this finding, two extracted cells were joined as an integrator (A samples on phi1, B samples A on phi2, B returns to A through 8/0.15 steering switches), at ss with the capacitors high, bias stepped from 0 to 5 uA at 10 ns, 1 uA differential at fs/4. With the loop closed, the CMFB output of A moved by 17 mV (3 %) between cycles 12 and 228 and was still moving, a time constant of about 20 us, while A alone settled within 12 cycles. Each cell returned the common mode it absorbed, so the integrator's common-mode pole sat at z = 1, and cmfb_settle could not come within the 2 us of EN-to-valid. The bench integrator repeats it on the schematic of that cell: gain 1.002 at ss, no settling within 230 cycles, and a creep of about 36 us at ss and 53 us at tt, with the clock starting at t = 0.
     - high
     - The trims return to the IBN bias while the cell holds (XTRS and XTRH), so the cell passes 1/(1 + T) of its common mode, with five trim units and XCMR at three plain units (doc/memcell.md, Common-mode rejection). cm_gain is 0.465 to 0.482, and the integrator's common mode settles in 4 or 5 cycles (at most 737.5 ns) on the extracted netlist at tt, ss and ff.
     - The rows cm_gain and cm_settle of bench integrator, the fault trim_hold_cmfb (fails = "spec:cm_settle"), ``tests/benches/cm_handcheck.tcl``, and ``doc/review/cm_candidates.sh`` for the choice.
   * - M7
     - ``doc/review/v2/run.sh current mismatch`` printed its largest eps_q magnitude from the +J/2 column alone, because its awk read the field that holds the label "(+J/2)," in place of the -J/2 figure. On the cell with held trims it printed 0.0676 % (seed 10, +J/2) where the -J/2 half of the same seed gives 0.0686 %.
     - low
     - The summary reads both figures of every seed.
     - A run of ``run.sh current mismatch`` (0.0686 % at seed 10), and two made-up lines with the larger figure in either column, run through the same awk when the fix was made. The bench memcell's eps_q_mc row, which judges both halves, is unaffected.


Review of the common-mode change
--------------------------------

A reviewer that had only the requirements, the changed design note and the netlist of the cell with held trims ran the decks on the schematic that are now kept as cases in ``doc/review/v3`` (``doc/review/v3/run.sh`` runs every case at its corners and seeds, two at a time). The resonator decks are the reviewer's own guess at si_resonator, with real cells and ideal current copies for the forward path and the crossed feedback of 2. Every other case the reviewer ran passed, among them the common-mode gain at the three corners (0.472 to 0.478) and over 10 mismatch seeds (0.450 to 0.480), the trim switching 1 ns early or late against the memory switch, eps_s, eps_g and eps_q at the corners and over 30 seeds, the margins, and the integrator waking from zero bias in 4 to 6 cycles.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A resonator of four cells with the crossed feedback of 2 latches in its common mode after the bias steps up from zero: at tt four cells hold 4.5 uA to 37.5 uA of common mode for all of 6 us (about 20.4 uA when settled), also with RST high, and at ss the common mode is still moving at 6 us. The crossed feedback returns the common mode with a gain of +2, the memory gates start near 0 V, and the cell keeps its gain of about 0.47 only for common-mode inputs of -12 uA to +16 uA. With the crossed feedback closed 1.6 us after the bias step nothing latches, and the common mode settles by 2.25 us (ff) to 3.13 us (ss). Small-signal, the loop's common-mode poles are g^2 (2 +- sqrt 3), 0.86 for g = 0.48, so a resonator stays stable only for g below 0.52 and settles slowly near it.
     - high
     - In si_resonator and si_wake: the crossed feedback stays open while RST is high and until the CMFB outputs have settled, and the resonator damps its own common-mode loop (P3), for example with a feedback mirror that passes only the differential current. A cell gain of 0.32 (XCMN at one unit) was tried and left the latch in place (doc/memcell.md, Common-mode rejection).
     - The cases ``resonator_wake`` (tt, ss and ff), ``resonator_wake_rst`` (tt), ``resonator_feedback_late`` (tt, ss and ff) and ``cm_range`` (tt and ss) in ``doc/review/v3``. si_resonator now damps its common mode with the mean mirror (row res_cm_settle, doc/resonator.md), but the wake with the feedback closed still latches (finding N2). Rows ossizer:miss:res_wake_closed and ossizer:cell:si_wake on ``signoff/pending``.
   * - C2
     - RST stores a zero only if it stays high through most of a hold. With plus and minus 10 uA applied while RST is high and RST released 2 ns into the hold, 13.3 uA (ss) and 4.47 uA (tt) of the 20 uA differential remain, and 2.25 uA at ss when released 30 ns into the hold. After a whole hold with RST high, 0.45 uA (ss). The change of the trims plays no part.
     - medium
     - A timing rule for si_wake and si_clkgen: RST is released only after a whole hold, and the input steering stays open while RST is high. Widening XRST is the alternative if the rule cannot be met.
     - The cases ``rst_release_early`` (ss and tt) and ``rst`` (ss) in ``doc/review/v3``. Row ossizer:cell:si_wake.
   * - C3
     - The held common-mode offset at zero input was -0.73 uA at ss in the reviewer's deck against -0.47 uA in ``doc/review/cm_candidates.sh``, and spread from -1.30 uA (seed 7) to +1.00 uA (seed 10) over 10 mismatch seeds at tt, where the note said 0.5 uA.
     - low
     - The note now gives both figures and the spread. The offset depends on the voltage at which the output is held, and the next cell absorbs it like any common-mode input.
     - The case ``cm_gain`` in ``doc/review/v3`` at ss and at mismatch seeds 7 and 10.
   * - C4
     - The currents table of the note still gave four trim units and XCMR at 4.3/1 (8.1 uA), where the netlist has five units and 3 units of 4/1 (7.56 uA).
     - low
     - The table is updated.
     - The case ``op_currents`` (tt) in ``doc/review/v3``, and ``tests/optable/handcheck.tcl`` for the supply current (107.5 uA from the sum of the branch currents, 107.3 uA simulated).
   * - C5
     - At ss a step of 0.75 J leaves 0.49 % after the window and a step of J 5.77 %, because the memory switch has no overdrive there (V_GS 0.81 V against V_T 0.82 V). The change of the trims plays no part.
     - low
     - None in the cell. The signal scale of the sizing issue keeps every cell's steps near J/2 (M1).
     - The figures eps_s_075 and eps_s_100 of bench memcell at ss, and the cases ``eps_s_075`` and ``eps_s_100`` (ss) in ``doc/review/v3``.

Review of the resonator, wake-up and transient cost
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - EN-to-valid may not close at ss. A bias start of 0.3 us and a CMFB settling of 12 cycles already give en_to_valid near 2.3 us once the count rule, one clock period of EN-to-CLK phase and a release at the end of a hold are added.
     - high
     - A wake-up budget at ss that must close before si_wake is drawn, and a faster start (a CMFB preset while RST is high, for example) where it does not.
     - Not built: the wake-up prediction of use case 3 and the start-up testbench at ss. Rows ossizer:usecase:wakeup, ossizer:cell:si_wake and si_bpdsm:spec:en_to_valid. The budget's CMFB row at ss is filled by the release case of ``make resonator-wake`` for the first resonator with an ideal bias step (doc/resonator.md, Wake from zero bias), and its third row is not met (finding N3).
   * - Q2
     - The fine-step runs do not fit the CI time. At 2.4 s a cycle for two extracted cells, the 30 seeds of the transfer testbench, the resonator's error runs and the memory-cell corner and fault runs cost about 230 s for every simulated cycle.
     - high
     - Each transient testbench takes the coarsest step that its study allows, the settling levels run in one transient, the first windows start from the settled operating point, and the common-mode step comes at the first cycle that settling allows. The cost of every testbench enters the CI table at its measured figures.
     - The cost table of doc/ci.md, written by ``doc/ci_costs.tcl`` from a timed run of ``.ci/run`` on 2 cores, with the projection for the whole modulator.
   * - Q3
     - si_memcell has no place for the output copies of the feedback of 2, A_RES, the tap and the scaled forward paths. The copies and a sense branch add 130 fF to 170 fF on the most loaded gates, which takes eps_s at ss to its limit, and they bring the ss current to 1.34 mA to 1.49 mA.
     - high
     - Copies become parameters of si_memcell in the memory pair's common centroid, C_H is sized with the largest copy load, and the current model of size memcell counts every copy and sense branch.
     - The variants of xschem/variants.tcl and ``bin/ossizer size memcell``, which sizes each variant's C_H with its copy and sense gates from the kit's C_gg (doc/sizing.md, Output copies) and prices every copy, sense branch and dump at every corner. ``tests/ossizer/size.test`` holds the rows, the C_H rule with copy gates and the price to hand figures. The priced supply is 1.685 mA at ss, over the limit (finding N5). The supply testbench of si_bpdsm is not built: rows ossizer:miss:size_supply and si_bpdsm:spec:idd_active.
   * - Q4
     - A step kept at tt because eps_s moves by less than a tenth of its margin can still move eps_s by twice its value at tt, far beyond the 3 % that the 30 % acceptance needs, and is too coarse again at ss.
     - medium
     - Each step is chosen at the most sensitive corner against the tighter of a tenth of the margin and 3 % of the figure, and the 0.1 ns reference is first compared with 0.05 ns and a tighter reltol.
     - The step studies in doc/memcell.md (Time steps for memcell_settle and memcell_transfer, Time step of the integrator), made with ``doc/step_study.tcl``, and ``tests/benches/steps.test``, which fails when a testbench's .tran line or options differ from its note. The 3 % bound of eps_s at ff lies below what the simulator resolves, so it is unmet there (doc/ci.md). The resonator's benches record their studies in doc/resonator.md (Time steps, and the wake runs' Time step).
   * - Q5
     - Neither common-mode check of the resonator can fail. The wake run closes the feedback only after RST, and the common-mode step only prints a count.
     - medium
     - A project row holds the common-mode step at 8 cycles or fewer on the extracted resonator at every corner, a fault that removes the damping must fail it, and the wake case is run once with RST held low.
     - The bench resonator_cm and the row res_cm_settle, judged on the schematic until the layout exists (si_bpdsm:spec:res_cm_settle), the fault res_undamped, which fails it at every corner (finding N1), and the closed case of ``make resonator-wake``, which latches (finding N2, ossizer:miss:res_wake_closed).

Signal scale and sizing
-----------------------

S1 to S5 come from a study of the plan against the built si_memcell. The covering runs are those of use case 2 (doc/sizing.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At I_ref = 5 uA the first integrator holds 5.1 I_ref at -3 dBFS with the plan's coefficients, 26 uA against J = 20 uA, so its memory transistor cuts off.
     - high
     - The loop reports the peak and step of every cell over a level sweep and finds the largest stable input. The scaled loop (a1 = 0.69, k2 = 0.67) keeps NTF and STF, and I_ref = 1.93 uA keeps every cell within J/2 at the rated -2 dBFS.
     - ``bin/ossizer scale`` and its tests in ``tests/ossizer/scale.test`` (impulse test of the scaled loop, I_ref just past its limit), the scale table of doc/sizing.md, and the refusal of a scale just past held x J in ``tests/ossizer/size.test``.
   * - S2
     - The largest step between samples was never compared with what the cell holds. B1 steps by 5.16 I_ref.
     - high
     - The scale holds steps as well as peaks within J/2, the range that eps_s at steps of J/2, 0.75 J and J shows at ss. This costs about 4 dB of thermal DR against a rule on peaks alone.
     - The figures eps_s_075 and eps_s_100 of bench memcell at ss, and the scale table of doc/sizing.md (largest step 9.95 uA against 10 uA).
   * - S3
     - Thermal noise limits the modulator near 50 dB, while (9) gives about 70 dB for one cell.
     - high for the stretch rows
     - ``size memcell`` prints both figures. At the scale of use case 2 the modulator input reaches 46.1 dB (ff) to 47.7 dB (ss), and (9) 64.4 dB to 65.7 dB. No limit changes. The sink and trim sources carry 74 % of the noise, so a quieter sink and more current in the first resonator are the next steps.
     - The noise table of ``bin/ossizer size memcell`` (doc/sizing.md, Thermal noise), and the prediction against .noise at tt in ``tests/ossizer/noise.test`` (noise-bench-tt, ratio 0.936, band 1/1.4 to 1.4). No transient carries device noise, so no bench of the plan sees this. Rows ossizer:stretch:dr_th and ossizer:stretch:sndr.
   * - S4
     - The copies for the feedback of 2, A_RES and the quantizer tap were missing from the current table.
     - medium
     - ``size memcell`` prices every copy of the scaled loop at every corner (7.16 times the stored current on each half, at the bias of si_bias, 294 uA to 315 uA) and refuses a worst-corner total over 1.5 mA. The total is 1.368 mA at ss (finding S7).
     - ``tests/ossizer/size.test`` (price-hand, price-just-past, supply-just-past, worst-both-orders, price-worst-bias), and the supply testbench of si_bpdsm when it exists (row si_bpdsm:spec:idd_active).
   * - S5
     - The common mode of an integrator crept for tens of microseconds because each cell returned the common mode it absorbed.
     - high
     - The trims are held at a fixed bias while the cell holds (doc/memcell.md, Common-mode rejection).
     - The bench integrator and the rows cm_gain and cm_settle of ``signoff/si_bpdsm.toml``, and the fault trim_hold_cmfb.

Review of the changed plan of use case 2
----------------------------------------

One reviewer had only the specification and the changed plan (the signal scale, the sizing rules, the predictions, the noise and the current of use case 2), and worked them through with hand calculations, a Python script and device-level ngspice runs of the kit. The scaling, I_ref, J_f, the switch grid, C_H of 24 um (25 um would need 1.421 pF against a room of 1.388 pF) and the copy current (7.164 J, 286.6 uA) were found consistent.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S6
     - The plan's own noise recipe gives 46.9 dB at the modulator input at tt, 13 dB below the 60 dB of dr_eq7 and 8 dB below the stretch SNDR. No bench sees it, because transients carry no device noise, and (7) counts SI errors alone. With C_H bound by settling, the DR grows only about as fast as J, so 13 dB would take about 20 times the current.
     - high
     - None in the limits, which do not change. The DR at the modulator input is printed beside dr_eq7 and named in doc/sizing.md as the figure that limits the modulator. The sink, trim and source noise (5.6 times kT/C) is the first place to gain. A transient with noise sources per cell half is not built.
     - The noise table of ``bin/ossizer size memcell`` and doc/sizing.md (Thermal noise). Rows ossizer:stretch:dr_th and ossizer:stretch:sndr.
   * - S7
     - The current is priced with ideal 5 uA bias currents at every corner. The kit's res_high_po at ll and -40 C is 17.7 % below tt, so a bias that follows 1/R would draw 21.6 % more, 1.55 mA at ff.
     - high
     - ``size memcell`` takes an operating point of si_bias's schematic at each corner, prices the eight cells and the copies at the current that si_bias delivers there, and prices si_bias from its own supply with its ten IBN outputs in place of the estimate of 20 uA. With the present sizes of si_bias the beta multiplier gives 5.003 uA into IBN at tt, 5.258 uA at ss (+5.1 %) and 5.150 uA at ff (+2.9 %), so the total is 1294.2, 1368.1 and 1325.4 uA at tt, ss and ff, and the worst corner is ss at 1.368 mA, 0.132 mA under the limit, where the previous table with the ideal bias gave 1.284 mA. A beta multiplier does follow R: at the crossings the bias moves by -28 % to +46 % (finding B3).
     - ``bin/ossizer size memcell`` at commit d60b4c4 (supply table of doc/sizing.md, Supply current). ``tests/ossizer/size.test``: price-hand, price-just-past, price-worst-bias, bias-point-tt, price-deck-bench bias-port-unknown, and the refusals refuse-bias-missing, refuse-bias-port, refuse-bias-ngspice and refuse-bias-negative. The supply testbench of the whole modulator is not built (row si_bpdsm:spec:idd_active).
   * - S8
     - C_H counts no copy on the memory gates. With the copies of the scaled loop, the most loaded cell (B2, weight 3) settles to 0.347 % at ss in the reviewer's device-level run, past the 0.25 % limit.
     - medium
     - C_H is sized with the largest copy load once the copies exist (finding Q3).
     - Not built: the cells with copies. Rows ossizer:cell:si_resonator and ossizer:usecase:sizing.
   * - S9
     - eps_q is the small difference of the switch's and the dummy's charges, so a band of 30 % would need the charge split known to 0.015 of the channel charge, while the models differ from the simulation by about 0.05.
     - medium
     - None. The acceptance keeps its 30 % band. Three charge models were tried (doc/sizing.md), none came within it, and the miss is listed.
     - ``tests/ossizer/size_acceptance.tcl``, rows ossizer:miss:size_eps_q_schematic and ossizer:miss:size_eps_q_extracted.
   * - S10
     - The eps_g target of half the limit was stated, but no step of the sizing checked it, and the extracted cell's eps_g of 0.17 % to 0.19 % lies near or past 0.175 %.
     - medium
     - ``size memcell`` predicts every error at tt, ss and ff, on the schematic and with the extracted wiring, against its target, and the acceptance fails on an error over its target unless it is listed.
     - ``tests/ossizer/size_acceptance.tcl`` (the target checks) and the table of predicted errors at every corner in doc/sizing.md.
   * - S11
     - (9) for one cell read 6 dB high, 59.1 dB from (43 nA)^2/2 over 400 against the 65.1 dB printed.
     - none
     - Not a fault. The reviewer's figure spreads the sampled noise evenly over 0 to fs/2 without the (tau/T)^2 weight of (9), which is the figure dr_th_sampled of the noise bench. (9) is evaluated with the bench's own arithmetic.
     - ``tests/benches/noise_handcheck.tcl``, which holds dr_th at tt to (9) from each device's own noise.
   * - S12
     - The plan's parts did not add up to its total at ff (1.276 mA against 1.274 mA), and the largest step read 9.95 uA where 5.16 x 1.93 gives 9.96 uA.
     - low
     - The totals of doc/sizing.md are those of one run of the tool, summed before rounding to 0.1 uA, so a printed total can differ from the sum of its printed parts by 0.1 uA. The step is 5.1577 I_ref x 1.93 uA = 9.954 uA before rounding.
     - The supply table and the scale table of doc/sizing.md, and price-hand in ``tests/ossizer/size.test``.

Review of si_bias
-----------------

One reviewer had the requirements of si_bias, the plan's sections on the cells, the current budget and the wake-up, and the first design (a core of two units for XMN1, XMP1 and XMP2 and eight for XMN2, 55 mV across a res_high_po_0p35, and BIASOK from a pull-up node), and ran ngspice decks of it at the corners, the crossings and 30 seeds. The second and third sizes of doc/bias.md answer B1, B4, B6 and B9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With EN tied to VDD and a 10 us ramp, BIASOK read high at VDD = 0.71 V with no bias current, for 1.8 us at tt, because its node started at 0 V and its weak pMOS pull-up conducts only above about 1 V.
     - high
     - BIASOK is now the NOR of not z and x, where z is pulled up by a pMOS copy of the core's pg line against an nMOS stack, so it needs current in the pMOS line and a start-up that has let go. Below about 1.2 V the logic is still undefined: in the bench's ramp BIASOK rises once while VDD is below 1 V and the bias is off, then falls. si_wake must hold reset until VDD is up whatever BIASOK says.
     - The bench bias prints ramp_biasok_rises (2 at tt and ss on the extracted netlist) and ramp_biasok_high. The low-VDD case is open for si_wake (row ossizer:cell:si_wake).
   * - B2
     - With a 1 us EN edge, BIASOK glitched high for 11 ns at EN = 1.0 V at tt, and the core then fell to 2.3 % of its current for 163 ns, because the injector fires while the power-down switch XDNN is still half on.
     - medium
     - None in si_bias. A Schmitt trigger on EN was not built. The EN edge of the modulator comes from si_wake's side.
     - Not run on the present design. Use case 3 runs an EN edge of 1 us outside CI.
   * - B3
     - The output current moves by +39 % at ff, 125 C, 1.62 V with R low and by -28 % at ss, -40 C with R high (first design: +34 %), against +5.3 % and +3.6 % at the specification's corners, where the resistor's corner and the mobility's temperature cancel.
     - high
     - None. A beta multiplier follows the resistor's process spread of about 17 % unless it is trimmed, and no trim is built. The crossings are listed in doc/bias.md.
     - doc/bias.md, Crossings (one operating point a crossing, outside CI). The supply at the crossings is not priced.
   * - B4
     - Over 30 seeds at tt the mean of the outputs spread by 11 % in the reviewer's decks, which gave the grouped devices of the core one mismatch draw each. The extracted first design spread by 6.8 %, with single outputs up to 22.7 % off 5 uA.
     - high
     - The pMOS pair has four times the area and K is 16 (doc/bias.md, Mismatch). The level spreads by 3.1 % on the extracted netlist. A single output still lies up to 15.3 % off, past the 10 % of the row bias_out.
     - The row bias_level_mc (8.96 % at most, extracted). ``tests/benches/bias_spread.tcl`` applies the limit of bias_out to every seed, listed as ossizer:miss:bias_out_spread. The memory-cell rows over the 30 seeds with the cells fed by si_bias (doc/memcell.md).
   * - B5
     - The IBN and IBP outputs of one cell differ by up to 23.8 % in one seed, and the copies' drain voltages give systematic errors of -4.3 % to +4.6 % at the crossings.
     - medium
     - Partly: the IBN outputs have four times their area. The IBP outputs keep two units.
     - The memory-cell rows over 30 seeds with si_bias (doc/memcell.md).
   * - B6
     - An IBN output overshot to 55 uA (11 times its current) at ff during start-up. Every cell mirrors it, and the CMFB budget was measured from a clean bias step.
     - medium
     - Partly: the injector sets a trade between the start at ss and the overshoot at ff (doc/bias.md, Start-up). At 0.7/1 the first sample after EN at ff still reads 19.5 uA.
     - The bench bias (settle_ns). The cells' CMFB from the real bias start is use case 3's.
   * - B7
     - With EN low, si_bias leaks 233 nA at ff, 125 C, 1.98 V, 23 % of the modulator's power-down limit.
     - low
     - None. The row bias_pd holds the block at the corners (13.2 nA at ss, extracted).
     - The row bias_pd. The crossing is not run by CI.
   * - B8
     - The plan's 20 uA for si_bias may leave out the 50 uA of the ten IBN outputs.
     - medium
     - ``size memcell`` prices si_bias from its own supply with its ten IBN outputs and each cell without the current into IBN (finding S7).
     - ``tests/ossizer/size.test`` bias-point-tt and price-hand.
   * - B9
     - With EN low, the node between the start-up pull-up and its switch floated at 0.78 V to 1.00 V.
     - low
     - The pull-up now sits at VDD and the switch at x, so the node is held at VDD.
     - The schematic and LVS of si_bias.
   * - B10
     - None: the core's loop opened at ng stays above a gain of one below the operating point at ten corners and crossings and 90 seeds, every ramp started, and EN dips of 0.3 ns to 100 ns recover within 200 ns.
     - none
     - Nothing to fix.
     - The row bias_ramp at every corner.
   * - B11
     - None: the bias settled within 0.125 us at ss on the first design.
     - none
     - The present design settles later on the extracted netlist, with its last sample outside the band at 372 ns at ss and its outputs inside the band from 497 ns on.
     - The row bias_settle (max 500 ns).
   * - B12
     - BIASOK rises about 100 ns before the outputs are within 0.5 %, so it marks a started core, not a settled one.
     - low
     - Documented. si_wake's count covers the settling.
     - doc/bias.md, Bias-good.
   * - B13
     - ``size memcell`` ran the op table's bench in ngspice's default mode at first and in the kit's hsa mode later in the same run, because its own runs set SPICE_USERINIT_DIR for the process. At tt the cell stored 20.30 uA in one and 20.53 uA in the other.
     - medium
     - The op table's bench writes its own .spiceinit with ngbehavior=hsa, as signoff's runs do. A fresh ``size memcell`` writes the same parameter file, and the op tables of doc/memcell.md were regenerated.
     - ``make optable-check`` and the parameter-file check of ``tests/ossizer/size_acceptance.tcl``.
   * - B14
     - The notes gave settle_ns and cmfb_settle_ns as settling times, but each is the last sample outside the band, one sample (125 ns) before the output is inside it.
     - low
     - The notes say so.
     - doc/bias.md and doc/resonator.md.

Building the first resonator
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The fault res_undamped met the row res_cm_settle at tt. Without the damping the common mode moves away by about 0.86 of its last move each cycle and comes to rest at the edge of a cell's common-mode range, and the row counts the cycles to that rest. With the first copy rows and the step at cycle 12 it rested after 7 cycles at tt, within the 8 of the row, so the fault was caught at ss and ff alone (14 cycles).
     - high
     - The step comes at cycle 6, and the bench prints res_cm_shift_ua, the largest distance of a settled held common mode from J. With the present rows the undamped resonator needs 14, 11 and 12 cycles at tt, ss and ff and rests 12.6 uA to 19.7 uA from J, against 1 cycle and at most 2.9 uA damped. A stretch row res_cm_shift holds the distance at 5 uA.
     - The fault res_undamped against res_cm_settle at every corner, the stretch row res_cm_shift, and ``tests/benches/resonator_poles.tcl``, a listed miss (ossizer:miss:res_undamped_poles) because the undamped run does not follow its poles.
   * - N2
     - With RST held low, so that the crossed feedback is closed while the bias steps up from zero, every cell of the damped resonator ends latched at tt, ss and ff (make resonator-wake, closed case), holding 0.7 uA to 27.0 uA of common mode. On the first copy rows B1a's regulated cascode was found in a second stable state: its memory drains at VDD, its regulator outputs near 0 V, its fold cascodes off and its gates near 0.4 V, where the memory transistors carry the sink current in triode and the cell no longer samples, while the other cells were pushed to 13 uA to 24 uA and the resonator drew about 1.7 mA. The undamped resonator latched in the same state at tt and ff.
     - high
     - None in the cells yet. The wake rule (feedback open while RST is high, RST released after a whole hold) reaches the operating point at every corner. The state is reached when a sampling cell's input is pulled by more than its J_f while the held gates still carry the charge of the zero-bias start, so a clamp that keeps a cell's regulator output off the rail, or every memory switch closed while RST is high, are the candidates for si_memcell and si_clkgen.
     - The closed case of ``make resonator-wake``, listed as ossizer:miss:res_wake_closed. Rows ossizer:cell:si_resonator and ossizer:cell:si_wake.
   * - N3
     - Closing the feedback after RST moves the CMFB outputs of A1a and B1a by +0.66 % and -0.63 % at ss and by +0.51 % and -0.50 % at tt, out of their 0.5 % band, so the third row of the plan's wake-up budget ("closing the feedback of 2 must move no CMFB output out of its band") is not met at ss. The damped copy delivers about +0.8 uA of common mode on each side at its operating point.
     - medium
     - None yet. Every output is back in its band at the first sample after the closing. The copy's source and sink units can be balanced against the offset when si_wake is drawn.
     - The release case of ``make resonator-wake``. Row ossizer:cell:si_wake.
   * - N4
     - With the first copy rows (source units for the held peak plus 3 uA), the feedback copy's fold cut off at every corner with B1 at J/2 and the copy delivered 9 % too little, the forward copy's fold kept 63 mV at ff, and the copies' sink cascodes kept 81 mV to 96 mV at ss.
     - high
     - Each copy is now the cell's output branch scaled by its weight. Every device keeps at least 100 mV at tt, ss and ff.
     - ``make resonator-optable-check`` and ``tests/ossizer/size.test`` (copy rows against a hand calculation).
   * - N5
     - With the scaled copies, their sense branches and the dumps of both resonators, the modulator is priced at 1596.4, 1685.1 and 1638.9 uA at tt, ss and ff, over the 1.5 mA of idd_active at every corner, and ``bin/ossizer size memcell`` refuses its sizing.
     - high
     - None in this issue. A quantizer tap of weight 1/4, a lower J for the second resonator's cells and source units sized at each cell's held peak are named in doc/sizing.md.
     - ``tests/ossizer/size_acceptance.tcl`` (listed as ossizer:miss:size_supply) and the row si_bpdsm:spec:idd_active.
   * - N6
     - The feedback copy's own white noise referred to the next cell's input is 1.37 times the S_cell of a cell with the present copy rows (1.6e-23 to 2.2e-23 A^2/Hz, review W7), so the white noise at A1a's input is more than twice the one-cell figure that the row dr_th is judged on.
     - medium
     - None yet. The noise prediction of the loop must count the copies.
     - The damping table of doc/resonator.md (``doc/resonator/feedback_copy.tcl``). Row ossizer:stretch:dr_th.
   * - N7
     - On the first copy rows the feedback copy passed its weight with a ratio error of -0.89 % to -1.04 % at B1a's held peak at tt, ss and ff, with or without the damping (-0.11 % to -0.13 % with the present rows). A ratio error of a copy moves the resonator's poles, which (7) cannot see, and the forward copy's +0.8 % puts them outside the band (W2).
     - medium
     - The next issue measures every copy's ratio error in place and holds the loop's DR with it (rows res_dr_loop and res_dr_loop_mc). The error is mostly systematic, so the copy's width can take it out.
     - The damping table of doc/resonator.md. Row ossizer:cell:si_resonator.
   * - N8
     - The damped copy's common-mode gain is +0.045 at tt, nine times w - r = +0.005 of its sizes, because the copy and the sense devices each move by about 1 % with their drain voltages.
     - low
     - The hand check holds the gain against the measured ratios, and each ratio within 3 % of the sizes.
     - ``tests/benches/resonator_copy_handcheck.tcl`` and its tests.
   * - N9
     - ``xschem/tb/memcell_op.tcl`` judges the margin with the magnitude of V_DS, so a device whose drain fell below its source would still pass the memory-cell table.
     - low
     - None yet. The resonator's table (``xschem/tb/resonator_op.tcl``) takes V_DS with its sign, and every device of the cells there keeps at least 102 mV.
     - ``make resonator-optable-check``. The memory-cell table is not changed.
   * - N10
     - A resonator started from its operating point with the clocks running holds its held cells' gates at the charge of that point, near 0 V at zero bias, and the first run of the common-mode bench latched at tt with the bias present from the start.
     - medium
     - The common-mode bench lets every cell sample through the first window. For the modulator, every memory switch closed while RST is high would give the same start, which si_clkgen and si_wake must decide with finding N2.
     - The bench resonator_cm. Rows ossizer:cell:si_clkgen and ossizer:cell:si_wake.

Review of the first resonator
-----------------------------

One fresh reviewer had only the requirements (the resonator's issue and the locked specification) and doc/resonator.md, read the schematics and benches that the note names, the configuration and the pending list, and ran ngspice decks of their own. The decks stay outside the repository. Some of the reviewer's figures were taken before the note's wake tables were rerun on the present copy rows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The wake rule works only because the memory switches keep clocking while RST is high. With PHI1 and PHI2 held low during RST and RST released at the end of phi2 in cycle 8, every cell holds about 38 uA of common mode by the release, the CMFB outputs sit near 0.02 V to 0.08 V, and the release ends in the latched state of the closed case at tt, ss and ff (A1a 0.66 uA to 7.8 uA, about 2 mA of supply). The open list asked si_clkgen for the opposite, PHI low in every cell while RST is high.
     - high
     - A requirement on si_clkgen and si_wake: PHI1 and PHI2 keep clocking for at least a whole hold of every cell while RST is high, or every memory switch is held closed during RST (both reach the operating point). doc/resonator.md (Ports) states it, and the si_clkgen row of ``signoff/pending`` carries the conflict with review V3.
     - The release case of ``make resonator-wake``, whose clocks run during RST. The start-up testbench of si_bpdsm, not built.
   * - W2
     - The first resonator's poles lie 8.7 kHz to 9.8 kHz above fs/4 at tt, ss and ff, outside the 10 kHz band, because the forward copy passes 0.8 % to 0.9 % more than 1/a1 and the loop's gain is 2.011 to 2.014. Two mismatch seeds moved the pole to about +5 kHz. As the NTF's zero it would raise the in-band quantization noise by about 8 dB.
     - high
     - The next issue measures every copy's ratio in place, holds the loop's DR with the ratio errors (res_dr_loop, res_dr_loop_mc), trims the copies' widths for the systematic part and sizes them for matching. A ringing test of the pole against fs/4 belongs with those benches.
     - doc/resonator.md (Resonance). Rows si_bpdsm:spec:dr_eq7 and ossizer:cell:si_resonator.
   * - W3
     - The note's wake tables and its 400 ns ramp runs were those of the first copy rows. Rerun on the present rows, closing the feedback also moves two CMFB outputs out of their band at tt, the closed case latches with A1a at 0.66 uA to 7.8 uA, and the 400 ns ramp latches at ss and ff too.
     - medium
     - The wake tables were rerun with ``make resonator-wake`` on the present rows and name their commit. The ramp table keeps the first rows and says so, with the present result in its text.
     - ``make resonator-wake``.
   * - W4
     - The row res_cm_settle passes a latched resonator. Started in the latch of the closed wake case, the common-mode bench gives 5 cycles (limit 8) with res_idd_ua of 2092 and res_cm_shift_ua of 19.07.
     - medium
     - None in the row, whose figure the requirement defines. res_cm_shift_ua sees the latch, and its stretch row becomes a gating row when the resonator is laid out. The bench itself starts with every cell sampling, so it cannot start latched.
     - The stretch row res_cm_shift.
   * - W5
     - A differential overload of 20 uA a side in one window leaves the lossless resonator ringing with its cells' common mode up to about 35 % off J and 822 uA of supply, until RST restores it.
     - low
     - None in this issue. si_wake or the modulator needs a condition for a reset after overload.
     - Not covered. Row ossizer:cell:si_wake.
   * - W6
     - The undamped fault, the pole check's fixtures and the configuration's comment rested on 7 cycles at tt of the first copy rows. On the present tree the undamped resonator needs 14 cycles at tt and comes to rest in the closed wake case's latch.
     - low
     - The note and the configuration's comment now give the present result. The pole check reads the fault stage's own run in CI, so its fixtures only test its arithmetic.
     - ``tests/benches/resonator_poles.tcl`` (a listed miss) on the fault stage's run.
   * - W7
     - The copy bench's supply sum counted five source units, so on the present rows it stopped at every corner with a supply 1.26 times its sum, and the damping table's ratio errors and noise are those of the first rows.
     - low
     - The sum takes the tree's source units. The damped copy's present figures are tabled beside the comparison: a ratio error of -0.11 % to -0.13 % up to J/2, and its own noise at 1.37 times S_cell.
     - ``doc/resonator/damping.sh copy damped C`` at tt, ss and ff.
   * - W8
     - None: a latched resonator returns to its operating point within 0.01 uA after a reset of nine cycles with the clocks running.
     - none
     - si_wake can clear a latch with RST, once W1 is settled.
     - The reviewer's run of the closed case with a reset.
   * - W9
     - None: the bench's ss figures at 2 ns reproduce against 0.1 ns within a tenth of their margins. The note's own study, which also holds every figure to 3 % of itself, moved the bench to 1 ns.
     - none
     - None.
     - doc/resonator.md (Time steps).
   * - W10
     - None for the damping: steps of -8 uA and +8 uA a side settle in 2 and 3 cycles without a latch, but move the held common modes by 0.62 of the step, so res_cm_shift_ua passes 5 uA beyond about 6 uA a side.
     - none
     - The note gives that input common-mode range as a requirement on the previous stage and the DAC.
     - doc/resonator.md (Common-mode step).
