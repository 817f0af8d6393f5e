Design review
=============

Rows 1 to 20 follow the numbering of the design review of the architecture: its first review (1 to 9), and the findings after the first build (10 to 20), which take in the five cases of the second review of the plan as rows 11 to 15. Rows 21 to 24 were found while the tool was built. Rows 25 to 28 keep the numbers of that review's findings on the release run and the search counts, which start after the project's own rows, rows 29 and 30 were found while dfrtp_4 was built, and rows from 31 on while sdfxtp_2 was built. Rows 53 to 57 follow the architecture's review of the search starts, shared reference delays and grid limits, rows 58 to 60 were found when dlxtp_1 joined the release, rows 61 to 63 while the grid limits past 8 points were built, rows 64 to 68 follow the architecture's review of lazy ends, the release estimate and releases of some cells, row 69 was found while the flip-flops' CLK to Q transients were fixed, row 70 by the release run that followed, and rows 71 and 72 in the removal of dfrtp_4 and the derate files of lib/release after it. Each row names the test or run that covers it, or says that its part is not built yet. A part that is not built stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The kit's grids differ by corner (dfxtp_1 slews to 1.5 ns and loads to 162 fF at tt_025C_1v80, 5.0 ns and 346 fF at ss_100C_1v60), so one grid per cell cannot serve both.
     - high
     - Every table takes its indices from the kit's Liberty of its own corner. Each transient is laid out from the ramps of its own point, and the settling allowance scales with the corner's time_scale (2.0 at ss_100C_1v60). Refined grids (grids/CELL.CORNER.toml) are not built yet.
     - the cross-check decks at ss_100C_1v60 in the CI sample, laid out from the ss grid with time_scale 2.0; the sign-off arcs check at tt_025C_1v80
   * - 2
     - The 10% push-out rule has nothing to measure where the output must stay put (clock gate disabling edge, removal, latch setup_falling), so the search's measure fails.
     - high
     - Every search step reads the output at a fixed time (``meas find at``) or its extreme over a window (``meas max`` or ``min``), which returns a value on both sides, and times the output only on the passing side. Built for the flip-flop rows, dfxtp_1 and dfrtp_4. The removal of dfrtp_4 uses the rail rule, under which Q must stay within 10% of VDD of its low rail from the capture edge until 2 ns (times time_scale) past the read. The latch and clock gate rows are not built yet.
     - tests/test_search.cpp (push-out, rail and level boundaries on a toy cell, through decks/search.ctl); tests/test_characterise.cpp (a removal point of dfrtp_4); the spot check of a removal point in CI (row 28); the sign-off arcs check at one setup, hold and pulse point of dfxtp_1
   * - 3
     - abc refuses a library with fewer than three cell classes, so a library with nand2_1 alone, or one that leaves a cell out, cannot map mult4.
     - high
     - Not built yet: no combinational cell and no mult4 exist.
     - not built yet (plan:design:mult4)
   * - 4
     - A gate source on the NMOS devices makes the inv_1 fall faster, so a test that the fall must not grow lets the planted fault pass.
     - medium
     - The test runs the kit's inv_1 at its smallest slew (10 ps) and largest load (181 fF) at tt_025C_1v80, fresh and with gamma 0.5 at 47.81 mV, and requires the fall to change by less than 0.5% either way and the rise to grow by more than 1%. Clean, the fall moves by -0.01% and the rise grows by 3.3%. With the planted fault the fall is 2.5% faster and the rise moves by 0.004%.
     - tests/test_aged_inverter.cpp, the command of the nmos_source fault in signoff/ci.toml
   * - 5
     - The 10^(1/6) ratio test fails on sources printed to five digits, and is 0/0 for a PMOS whose gamma is 0.
     - medium
     - Source values are printed with 17 significant digits, and a device with gamma 0 carries exactly ``0``.
     - tests/test_age.cpp (the 1-year and 10-year netlists of dfxtp_1, source by source, within 1e-9, with a gamma-0 and a gamma-1 device in the case)
   * - 6
     - The aged setup floor can raise a small latch setup past the sign-off check's 30% room.
     - medium
     - The floor is applied when the aged Liberty is written, and every raised point is printed and written to build/reports/floor.CORNER.json with its raise in ps. No latch is characterised yet, so no point can reach the case, and the pending row for such a point is not needed yet.
     - tests/test_age.cpp (the floor on unequal pairs in both orders, and a setup table without its fresh twin); the sign-off arcs check on the 10-year library
   * - 7
     - The release cannot fit 2 CPU-hours with 16-transient searches.
     - high
     - Aged searches start from the fresh value, or from the increment that the first training shift predicts, and end at 0.25 ps. In the release run of dfxtp_1 and dfrtp_4 at tt_025C_1v80 (2026-12-20, report "Release at tt_025C_1v80"), fresh searches took 12.8 and 13.1 transients a point on average, the first training shift 10.1 and 10.3, and the later shifts 6.7 to 7.1. Its decks took 2.85 CPU-hours of ngspice on a machine shared with other runs, where the fresh dfxtp_1 deck took 773 s against 376 s in the CI sample run of 04:38 UTC the same day. That is two of the sixteen cells at one of the two corners, so the whole release is not measured yet (plan:run:release).
     - the release time report (report "Release at tt_025C_1v80")
   * - 8
     - The first CI sample would need 36 minutes on 2 cores for ngspice alone.
     - high
     - The sample runs dfxtp_1 at tt_025C_1v80 fresh, at the three training shifts and directly at the 10-year shift, with the stress deck and the two delay-only decks of the ss cross-check, on two workers. Fresh searches may take 20 transients. Each fault and its clean run build only the unit tests or the tool, without optimisation, in a new folder of their copy by a relative path. On a clean clone of commit 1798ad6 with an empty HOME, pinned to 2 cores, .ci/run took 26 min 19 s (2026-12-20), of which the four faults took 351 s. With dfrtp_4's spot check and a fifth fault, a clean clone of commit 78813ad took 53 min 24 s in the same way that afternoon, with 876 s of faults, past the bound of 40 minutes and within 60. The fresh dfxtp_1 deck took 692 s in that run against 376 s in the morning, and an unchanged build of commit b255cf3 took 640 s on it at the same time, so the machine was slower. The bound of 40 minutes is not met on that afternoon's figure. With sdfxtp_2's spot points, a sixth fault and the sample's decks in two parts, a clean clone of commit 40961f6 took 46 min 31 s in the same way (17:02 UTC), with 101 s of tests, about 17 min for the sample and 1340 s of faults. With edfxtp_1's tests and spot points, a clean clone of commit 7ed8f63 took 43 min 24 s (22:08 UTC, other work on the other cores), with 169 s of tests, about 14 min for the sample, about 4 min for the spot check and 1159 s of faults.
     - .ci/run's elapsed-time line
   * - 9
     - The unseen-shift gate cannot fail, because a table with no ageing passes 5% or 2 ps.
     - high
     - ``rivet-age validate`` also holds the fitted increment (aged less fresh) to the direct one, within 20% or 0.5 ps for delays and slews and 25% or 1 ps for constraints, at every point. The derate_one fault drops the increment from every aged table, and the validation fails on it.
     - ``rivet-age validate`` in the CI sample (report "Validation at tt_025C_1v80"); tests/test_validate.cpp (each bound just inside and just past, and a table without ageing); the derate_one fault in signoff/ci.toml
   * - 10
     - At ss_100C_1v60 the fresh delays and slews of dfxtp_1 lie 11.99% from the kit's tables at the median, against the 10% bound for extracted netlists, while they agree with the sign-off command's own ngspice runs within 0.7% (report "CI sample, 2026-12-19"). The combined ss devices, which the sign-off command simulates, are faster than the ones behind the kit's ss tables. Leaving the library out then failed the locked goal on the ss constraint median, which had no figure, and leaving out only the CLK to Q arc made the reference check judge the 42 constraint entries instead, at 19.5% (both tried in copies, 2026-12-19 and 2026-12-20).
     - high
     - The fresh ss library is left out of the CI sample (``no_library`` in config/ci.toml, no ``lib`` in signoff/ci.toml) and stands on signoff/pending as ci:liberty:ss_100C_1v60/present, with a reason that starts with 'tool:'. The ss constraint-median goal is out of the locked limits until that library returns. A model-set cross-check stands in. It simulates the fresh CLK to Q tables of dfxtp_1 at ss_100C_1v60 (cell_rise, rise_transition, cell_fall, fall_transition, 49 points each) with libs.tech/ngspice and with libs.tech/combined, and compares every point with the kit's table. The libs.tech/ngspice median must be at most 10%, or the run fails. The combined median is reported with no bound. Nothing the cross-check simulates is written into a library.
     - the cross-check in ``rivet-age run config/ci.toml`` (.ci/run); tests/test_crosscheck.cpp; the report "Device models at ss_100C_1v60"
   * - 11
     - Second review, case 1: a fit shared by all table points, linear in the logarithm of slew, cannot follow a setup that moves with the slew itself (about 52 ps at 5 ns, 26 ps at 2.5 ns and none at 10 ps for a 10 mV move of a switching point at ss_100C_1v60). A ratio fit also diverges where a fresh delay crosses zero. The arithmetic holds (10 mV over 0.19 V/ns is 52 ps). A probe of inv_1 at ss_100C_1v60 (Probes of the second review of the plan, case 1) found the fall delay at 5 ns and 0.5 fF at -7.0 ps fresh and -60.4 ps at 47.81 mV, not near -260 ps. One ratio model for the table missed the direct run at 47.81 mV by up to 965 ps on cell_fall, 114 ps without the negative point, and 191 ps (7.2%) on cell_rise. Aged minus fresh fitted per point missed by at most 0.32 ps.
     - high
     - Aged minus fresh is fitted against the shift at each table point, for delays, slews, constraints and pin capacitances alike, and the derates are reported from the result (Characterisation method, Fit).
     - tests/test_fit.cpp; ``rivet-age validate`` at 47.81 mV in the CI sample
   * - 12
     - Second review, case 2: a latch hold judged by Q's level at one time passes an offset at which Q dips through VDD/2 and recovers. A probe of dlxtp_1 at tt_025C_1v80 (Probes of the second review of the plan, case 2) found it with D rising after GATE falls: Q rose to 1.13 V (0.01 ns slews) and 1.24 V (1.5 ns) and returned to 0 before the read, and the excursion rule moves the hold 1.9 and 3.7 ps later. With D falling, Q did not cross VDD/2.
     - high
     - A latch hold_falling offset is to fail when Q leaves its held rail by more than 10% of VDD at any time after GATE falls, by min or max over that window (Characterisation method, Rules for parts not built yet). Not built yet.
     - not built yet (plan:arc:latch-hold-excursion)
   * - 13
     - Second review, case 3: for edfxtp_1, DE falling before the clock (setup) and DE rising after it (hold) leave Q at its rail, so the push-out rule has no edge to time and the level read at one time misses a glitch. A probe of edfxtp_1 at tt_025C_1v80 (Probes of the second review of the plan, case 3) found no glitch, since Q moved by at most 2 mV wherever it ended at 0. It found a sliver of offsets (0.013 ps for setup, 0.002 ps for hold, at 10 ps slews) in which the master resolves late and Q rises to VDD after the read.
     - medium
     - The DE setup fall_constraint and the DE hold rise_constraint are judged by the rail rule at the rail of the preset IQ, from the capture edge until 2 ns (times time_scale) past the read, in both orders of D and IQ (Characterisation method, State and data enable).
     - tests/test_enable.cpp (the rule, rail and window of each DE table); tests/test_search.cpp (a held output 10.1% of VDD off its rail fails and 9.9% passes, and an excursion after the read inside the window fails); tests/test_second_de.cpp (at 10 ps slews the searched DE setup offset and 0.25 ps either side, watched 10 ns past the read, show no late excursion at a passing offset; the searched offset itself fails in that deck in both states, a listed miss that does not fail the run; with the 20 ps step the offset 0.25 ps above fails too at IQ=0, whose boundary in that deck lies between 0 and 1 ps above the search, a second listed miss); the DE points of the CI spot check
   * - 14
     - Second review, case 4: the stress run changes D at the falling clock edge, which is the closing edge of dlxtp_1, so captures can depend on the data's direction and bias gamma.
     - medium
     - A latch's data change at the rising clock edge, half a period before it closes, and every stress run checks that the output stays within 10% of VDD of the drawn data's rail while the clock is low in each kept cycle. The old edge was also tried on dlxtp_1 (2026-12-19, a copy of the tool with the latch's data moved back to the falling edge): the latch kept the old data in all 190 cycles, and no gamma moved by more than 0.0005, so the bias of the case did not occur at the stress conditions.
     - tests/test_stress.cpp (the dlxtp_1 run with its Q check and hand shares, the data edges of both kinds, the Q levels just past 10% of VDD)
   * - 15
     - Second review, case 5: no check compares the SDF's IOPATH delays with the Liberty they come from, so an SDF written with fresh delays or a wrongly propagated slew loads without a warning, and Icarus and OpenSTA agree with each other on it.
     - high
     - Each IOPATH value, per instance and edge, is to be compared at every corner and age with the delay that OpenSTA computes from the same Liberty before read_sdf, within 1 ps. Not built yet, because no SDF is written.
     - not built yet (plan:check:sdf-iopath)
   * - 16
     - Aged ss libraries written from the combined models would be faster after 10 years than the kit's fresh ss library, which is the only fresh ss library a user has (0.632 to 0.640 ns for dfxtp_1 CLK to Q against the kit's 0.739 ns at 79 ps and 13.2 fF, as given in the design review of the architecture, Findings after the first build, and not run again here). The comparison must also read the kit's table by its axes' names, because a template may put the load first.
     - high
     - Every ss corner, aged or fresh, writes no library. ``rivet-age write`` refuses a corner marked ``no_library``, and the release configuration (signoff/rivet-age.toml) lists the four ss corners without a lib, each with a 'tool:' row on signoff/pending. The ss derate files and their validation are to stay, so that a user can derate the kit's ss tables, and are not built yet. The cross-check tells each table's slew and load axes apart by the variable names of its lu_table_template, for the kit's table and for the simulated one alike.
     - tests/test_crosscheck.cpp (a kit table written load first, on a grid whose values all differ, and a simulated table held the other way round); the pending rows
   * - 17
     - The budgets did not fit. Five decks per cell for six cells came to 38 minutes of CI decks on 2 workers, and the release to about 11 CPU-hours against the bound of 6.
     - high
     - One transient serves the rise and the fall of an arc with their slews (decks/delay.ctl captures a 1 and then a 0). The first training shift starts each search from its fresh value, and every later shift from the increment that the first one predicts, so that the later decks of a cell run side by side rather than one after another. In the runs of 2026-12-20 the later decks took 6.7 to 7.1 transients per constraint point on average and 10 at most, against 12.8 and 16 for the fresh deck. The CI sample no longer characterises ss, and the cross-check runs only the 49 delay transients of each model set there.
     - .ci/run's elapsed-time line (see row 8); build/reports/characterise.*.json; the release time report of tt_025C_1v80 (report "Release at tt_025C_1v80"), two cells so far (plan:run:release)
   * - 18
     - An aged search that starts from the fresh value with a 20 ps bracket, widened once, cannot reach ss increments at slow ramps. A setup point with a 5 ns pin moves by about 90 ps at 80 mV, so that deck would fail and the cell would get no ss fit.
     - high
     - The first training shift runs before the others. Its searches take a bracket of 20 ps plus dVth/VDD times the full-swing ramp of the slower pin either side of the fresh value, and later shifts start from the predicted increment with a quarter of it or 2 ps either side. A bracket may move twice. At ss, 5 ns and 80 mV the first bracket reaches 437 ps either side. Narrowing the 248 ps bracket of 20 mV to 0.25 ps takes 13 transients, more than the 12 of a later aged search, so the first aged search of a point may take 20, as a fresh one does (row 27). No aged ss deck has run.
     - tests/test_search.cpp (the brackets by hand, a move up once, down twice and a third move refused on the toy cell, and the first aged search at ss, 5 ns and 20 mV within 20 transients)
   * - 19
     - One early derate per arc goes wrong at slow ramps. inv_1 fall at ss and 5 ns ages from about 100 ps to about 47 ps, which would make the early derate of every inv_1 fall 0.47, or negative where the fresh value is near 20 ps.
     - medium
     - Derates are reported per input-slew index. A point whose increment exceeds half its fresh value, or whose sign changes, or whose fresh value is below 10 ps, carries its increment in ps and is counted beside the ratios. No inv_1 is characterised yet, so the row of the case itself has not run.
     - tests/test_derates.cpp (a row with a point below 10 ps, one that changes sign and one that ages by more than half); sta/derate_check.tcl (OpenSTA applies the late derate of the committed sample)
   * - 20
     - The floor raised an aged setup to the fresh value in the Liberty, but a derate file would still give the fitted increment below zero.
     - medium
     - A setup increment below zero is written as zero in the derate file and listed under ``floored``, as the floor does in the Liberty. The fitted b1 and b2 stay as fitted.
     - tests/test_derates.cpp (two setup tables, each with one point below fresh, in both orders, read back through tclsh); the never-lower test on the libraries, tests/test_age.cpp
   * - 21
     - Found while building: the first CLK min_pulse_width table timed the low pulse with D rising only. The sign-off check tried the low pulse from CLK=1, D=0, Q=1 and found the cell still failing at 1.05 times the written 193.9 ps.
     - high
     - Each pulse width is searched with a 1 and with a 0 captured, and the table holds the wider.
     - tests/test_characterise.cpp (worst_pulse, unequal values in both orders); the sign-off arcs check, pulse/CLK-CLK/fall and rise
   * - 22
     - Found while building: a data breakpoint placed exactly one ramp after a clock breakpoint landed 1e-19 s from it, and ngspice stopped with "timestep too small".
     - medium
     - Unrelated edges are kept apart by a margin, and the deck planner refuses clock and data breakpoints closer than 0.1 ps at both ends of every search.
     - the CI sample (a planner refusal stops the run)
   * - 23
     - Found while building the 10-year library: on the aged netlist of dfxtp_1, the search of setup_rising_d_fall_constraint_0_1 tried an offset of 837.5 ps, and ngspice stopped that transient with "timestep too small" at the first breakpoint of the capture edge. Offsets 0.5 ps either side, the fresh netlist, and the same transient with half the largest step all run through. The search then read no level, and the deck failed.
     - medium
     - The search compares the last time point of each transient with its stop time and runs a short one once more with half the largest step. A second stop fails the search. Retried transients are counted in the characterisation report.
     - tests/test_characterise.cpp (this point on the 10-year netlist, which must be retried once and land between 0.30 and 0.40 ns); the CI sample
   * - 24
     - Found while building the fit: at tt_025C_1v80 the first aged search of a point at the 1.5 ns slew spans 95.6 ps (20 ps and 20 mV of 1.8 V times the 2.5 ns ramp, either side) and takes all 12 transients that an aged search may use: the reference, both ends and nine halvings. A bracket that had to move at such a point would end the search as failed and stop the run.
     - medium
     - Cleared by row 27. The first aged search of a point, which has no prediction to start from, may take 20 transients, as a fresh one does, and later aged searches keep 12. That leaves such a point room to move its bracket twice. No bracket of the first training deck moved in the runs of 2026-12-20 (build/reports/characterise.first_shift.json: 10.1 transients per point on average, 12 at most).
     - the CI sample; tests/test_search.cpp (the first aged search at ss, 5 ns and 20 mV within 20 transients)
   * - 25
     - False position on the criterion's margin stalls where the margin is a level. For the dlclkp_2 GATE setup on the disabling edge at 10 ps slews, the first point searches -517 to +1017 ps, GCLK stands -0.18 V or +1.62 V from the 10% line, and the steps land at 863 and 726 ps. A model of the rule took 20 narrowing steps (22 transients) where halving takes 14. Two spare steps would also push the first aged search at a 1.5 ns pin from 12 to 14 transients.
     - high
     - False position was dropped before it was built. Every search halves its bracket, as decks/search.ctl did before.
     - tests/test_search.cpp (bracketing, halving and the transient limits on a toy cell)
   * - 26
     - A warm start from the neighbouring table point costs more than a cold one. The dfxtp_1 setup fall row at tt reads 113.7, 335.5 and 666.8 ps, and 20 of its 32 warm-started points lie more than 80 ps from their neighbour, so each would spend three failed ends before falling back. At ss, setup fall at 5 ns and 5 ns (879 ps against a neighbour at 216 ps) would take 21 transients, over the 20 allowed. A pulse-width start of 234.7 ps lies below its own tight end of 834.3 ps.
     - high
     - The warm start was dropped before it was built. A fresh search keeps the whole range between its relaxed and tight ends as its first bracket.
     - the fresh transient counts in build/reports/characterise.fresh.json of each run
   * - 27
     - The release budget left out half its transients. It had no combinational cells (27 arcs, 1,323 delay transients a deck) and costed aged searches at 5 transients, against 10.1 measured at the first shift and 6.7 to 7.1 at later ones. Recounted, a corner needs 33,873 transients, or about 14 CPU-hours for the release at the measured 0.54 s a transient, against the bound of 6. The CI sample with dlclkp_2 and four combinational cells comes to about 42 minutes on 2 cores, against 40.
     - high
     - plan:run:release carries the recount until a release run measures it, and the combinational cells enter the CI sample only with a measured run that fits. The first aged search of a point, which has no prediction and a bracket up to 248 ps wide, may take 20 transients, as a fresh one does, and later aged searches keep 12. This clears plan:search:first-aged-ss and the hazard of row 24. The release run configuration (config/release.toml) holds dfxtp_1 and dfrtp_4 at tt_025C_1v80, with ss_100C_1v60 without a library.
     - the release time report of tt_025C_1v80 (report "Release at tt_025C_1v80"), where no first aged search of dfxtp_1 or dfrtp_4 took more than 12 transients; tests/test_search.cpp (the first aged search at ss, 5 ns and 20 mV within 20 transients)
   * - 28
     - Cells proven only in the release run would go stale. A change that moves the removal, recovery, latch, DE or SCE criteria passes CI, because only the CI sample is signed off there, and lib/release keeps the old values.
     - medium
     - ``rivet-age spot config/ci.toml`` simulates one grid point of every timing_type and criterion that the sample lacks, fresh and at 10 years, and compares each value with lib/release within 0.5 ps fresh, and within 0.25 ps plus the point's recorded fit error aged (Characterisation method, Spot check). The points are the clear cell_fall [2][3], recovery_rising [1][1] and removal_rising [1][1] of dfrtp_4, and of sdfxtp_2 SCD setup_rising rise_constraint [1][1], SCD hold_rising fall_constraint [1][1], SCE setup_rising fall_constraint [1][1] and SCE hold_rising rise_constraint [1][1], the SCE points in both side states, at tt_025C_1v80. A change that moves such a point runs the release again and commits lib/release with it.
     - ``rivet-age spot`` in .ci/run (``make spot``); the planted fault recovery_level (tests/faults/recovery_level.patch), which judges recovery by the level of Q alone and moves recovery_rising [1][1] from -205.0 to -466.7 ps fresh, so that the spot check of the fresh decks (``--fresh``) fails. A fault on the removal rule's threshold was tried first and not kept, because it moves no value: with the rail margin at 1% and at 40% of VDD in place of 10%, removal_rising [1][1] stayed at 553.65 ps fresh, since Q either holds its low rail or is captured to the high one (trial runs of 2026-12-20, not committed)
   * - 29
     - Found while building dfrtp_4: the RESET_B pulse-width search first read Q at a time that moved with the pulse width, while the parked clock edges stayed put. At the 1.5 ns slew the relaxed pulse of 3.5 ns ran past a parked rising clock edge, which captured D and set Q, so the relaxed end failed and the deck stopped (trial run of 2026-12-20).
     - high
     - The read lies at a fixed time after the widest pulse ends, as for the clock pulse width, and the parked edges lie after it. At 0.5 and 1.5 ns the full-swing pulse clears Q, and its width is written and noted.
     - the release run (config/release.toml); tests/test_characterise.cpp
   * - 30
     - Found by the hand check of the RESET_B pulse width: the pulse came 0.32 ns after CLK fell, and there the boundary lay about 0.5 ps lower than in a settled cell. The written 0.3440 ns did not clear Q in a hand deck whose pulse came 1.5 ns after the fall (0.56, 0.86 and 1.86 ns after the fall all gave a boundary between 0.3440 and 0.3445 ns).
     - low
     - The pulse comes 1 ns (times time_scale) after CLK falls. The searched width is now 0.3445 ns, and the hand deck clears Q at it and not 0.5 ps below it.
     - tests/test_characterise.cpp (the searched RESET_B pulse width clears Q, and one 0.5 ps narrower does not)
   * - 31
     - Found while building sdfxtp_2: the planner took next_state as one pin, the data source drove that pin alone, and the other inputs of a scan flip-flop had no source. Each constraint of D, SCD and SCE moves the captured value only in some side states (SCE only where D and SCD differ), and a search in a state where its edge moves nothing has no output edge to time.
     - high
     - Every data pin has its own source, and next_state is read as an expression. The description gives each arc's side states, which the reader checks (a missing list, a pin left out or named twice, a level other than 0, 1 or opposite). The planner refuses a state in which the edge does not move the captured value. Each entry holds the worst state (Characterisation method, Data pins and side states).
     - tests/test_sides.cpp (missing and garbled states, the refusal of D equal to SCD for SCE, the worse SCE state in both orders, the slowest delay state per table); the planted fault side_best (tests/faults/side_best.patch), which takes the best state and fails the SCE table test
   * - 32
     - Found by the second simulation of the SCE setup: at slew index 1 of both pins, fall_constraint, the kit gives 287.6 ps, which matches the search with D=0, SCD=1 (287.5 ps), while D=1, SCD=0 needs 316.1 ps. A table that held the kit's state would pass a scan shift 28.6 ps too late in the other.
     - medium
     - None in the method: the table holds the larger of the two states, which a user's STA needs, and so lies above the kit's where the kit timed the faster state. The release report's kit medians show it per arc.
     - tests/test_second_sce.cpp (a sweep of offsets in a deck written apart from the planner finds the boundary 0.25 ps below the searched 316.1 ps); the release report's reference section
   * - 33
     - A hold's "opposite" level has two readings: opposite to the value the capture must keep, or to the value the late edge brings.
     - low
     - The opposite level is taken against the timed edge, the one the table is named for, in setup and hold alike, and the method says so. The other reading is not run.
     - tests/test_sides.cpp (the planned names and states of sdfxtp_2)
   * - 34
     - The stress run's storage check does not model an asserted clear: after one, the state counts as unknown, and a kept cycle that meets an active clear stops the run.
     - low
     - None: no cell of the list asserts its clear in the stress run (dfrtp_4 holds RESET_B at 1), and the check stops rather than passes.
     - tests/test_stress.cpp (a clear in a kept cycle fails, and one in a discarded cycle leaves the state unknown)
   * - 35
     - One deck per cell and shift held the release run on its largest deck: the fresh dfrtp_4 deck took 2139 s of the 5045 s run while other workers had finished (release run of 2026-12-20, 11:24 UTC), and sdfxtp_2 has more than twice its searches.
     - medium
     - ``deck_parts`` spreads each deck's points over several decks by weight, and their measures are read together. The release uses six parts and the CI sample two. The fresh dfxtp_1 deck in six parts gave tables identical to the single deck (trial run of 2026-12-20, 15:48 UTC).
     - tests/test_sides.cpp (the spread by weight); the release run of 2026-12-20 at 15:58 UTC, which built three cells in 51 min 28 s against 84 min for two cells in one deck each (report "Release at tt_025C_1v80"); the CI sample

   * - 36
     - Found while building edfxtp_1: where the state is preset, the master takes the value to be kept off only while the clock is low, and at the tight end of a setup the capture came 0.22 ns after the clock fell. The master had not taken D yet, so Q stayed at its rail and the tight end of the DE setup fall at 10 ps slews (IQ=1) passed the rail rule, which stopped the search (trial run of 2026-12-20, 20:18 UTC).
     - medium
     - Where the state is preset, a setup's constrained edge comes 0.5 ns (times time_scale) later, so that the capture at the tight end follows the clock's fall by more than 0.7 ns.
     - the fresh edfxtp_1 deck (trial run of 2026-12-20, 20:32 UTC) and the release run of 2026-12-20 at 20:46 UTC, in which every edfxtp_1 search was decided
   * - 37
     - Found by the second simulation of the DE hold: in the hold waveform DE left its level as the clock fell, so the master saw it move. The DE hold rise at [1][1] (IQ=0) came out 1.25 ps above a deck written apart, in which DE falls 0.8 ns before the clock, and the other state (IQ=1) moved by 12.4 ps once the fall was moved.
     - medium
     - Where the state is preset, the constrained pin's first edge in a hold follows the preset edge, and the clock falls 0.5 ns (times time_scale) after that edge has ended.
     - tests/test_second_de.cpp (a sweep of offsets in 0.25 ps steps finds the boundary within 1 ps of the search; 0.25 ps below it in the test run of 2026-12-20 after the fix)
   * - 38
     - Review of the grid plan (2026-12-21): The budgets assumed 5 by 5 tables. Refined at half the bound, most constraint axes of dfxtp_1 reach their limit of 8, so a table holds 64 points where the kit has 9, and the CI sample and the release grow by up to 7.1 times in their constraint searches. A compiler cache also saves less than it seems, because it starts empty in a clean clone and a patch to a header recompiles every unit that includes it.
     - high
     - The grid run of dfxtp_1 measured the table sizes before any other cell is refined: 8 by 8 for setup and hold, 8 for the pulse width and the kit's 7 by 7 for CLK to Q (report "Grid of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80"). .ci/run fills the cache with the fault copies' build type before sign-off. A search at a midpoint of a later round starts from the bilinear value of the present grid with a bracket of twice the nearest measured miss plus 4 ps, and a fresh search at an added point starts from the bilinear value of the grid that point refined, with twice the miss measured there plus 4 ps (the grid file keeps both). plan:budget:ci and plan:run:release carry the measured figures while they miss.
     - the grid report; .ci/run's timing line; tests/test_second_grid.cpp (a search from the predicted bracket and one from the whole range agree at one added point)
   * - 39
     - Review of the grid plan (2026-12-21): A check of centres alone passes saddle-shaped grid cells. In the setup rise cell from 0.5 to 1.5 ns on both axes the axes miss by -10.0 and +11.6 ps and the centre by only +1.77 ps, and a CI pair at a third of both axes cancels in the same way.
     - medium
     - Refinement and the decision to leave an arc out judge every edge midpoint as well as the centre. One off-grid pair of CI lies at unequal fractions, a third into the first clock interval and a tenth into the last data interval.
     - tests/test_grid.cpp (edge, centre and limit cases); the off-grid check of the CI sample
   * - 40
     - Review of the grid plan (2026-12-21): Indices per table break the derates per input-slew index. Hold rise would get 8 clock slews and hold fall 7, and the derate writer, which reads row s of every table at the first table's slews, would throw at s = 7, or with the tables in the other order drop the 1.5 ns row and report rows of different slews under one label.
     - medium
     - The tables of one arc share one index: a midpoint enters it where any of them misses. The derate writer refuses an arc whose tables differ in index.
     - tests/test_grid.cpp (a group whose tables first needed different points reports each slew once, and differing indices are refused)
   * - 41
     - Review of the grid plan (2026-12-21): Refinement renumbers the specify point. The third slew index moves from 1.5 ns to 0.255 ns on a refined axis, where setup rise is 82.8 ps against 135.7 ps, and the rise and fall tables could name different slews.
     - low
     - The specify point is named by the kit's slew and load, which stay in every refined index, and the tables of an arc share one index.
     - plan:check:hand-specify, with the Verilog view (plan:view:verilog), which is not built yet
   * - 42
     - Review of the grid plan (2026-12-21): The method stated two time-step rules, min(20 ps, slew/10) in the characterisation and 20 ps in the decks.
     - low
     - One rule, 20 ps at every slew, with tmax written on every tran line and half of it on a retry.
     - the kit's points of the fresh dfxtp_1 library before and after (commit 63dd3c3 against the CI sample run of 2026-12-21, 03:55 UTC): delays moved by at most 0.18 ps, slews by 0.45 ps and constraints by 0.49 ps; tests/test_characterise.cpp (tmax and the retry's step on every tran line)
   * - 43
     - Found by the first grid run of dfxtp_1 (2026-12-21, 02:37 UTC): a round that added every midpoint that missed half the bound spent the last room of the setup clock axis on intervals that missed by 2 to 4 ps. The first interval, found one round later, then missed by 4.15 ps at a 0.07125 ns clock and a 0.01 ns data slew with the axis full, and setup_rising would have been left out of the library.
     - medium
     - A round adds one point per axis, the midpoint with the largest share of the bound, and the others wait. The second run (03:00 UTC) placed 0.07125 ns in place of 0.3775 ns and ended with every setup and hold midpoint within 3.06 ps.
     - tests/test_grid.cpp (the larger miss first in both orders at the limit); the grid report of dfxtp_1
   * - 44
     - Found while timing the CI sample on the refined grid: ngspice keeps the plot of every transient of a deck, so a long deck grows in memory and each transient runs slower than the one before. The first part of the fresh dfxtp_1 deck of the CI sample on its refined grid (1,275 search transients) took 19 min 57 s and about 880 MB, and in a first attempt at the CI sample on the refined grid (2 cores, 03:31 UTC) the fresh deck had finished 113 of its 128 searches per part after 17 minutes, its transients slowing from about 0.6 s to 1.35 s each.
     - high
     - Every search pass, delay, clear and capacitance block destroys its plots once its measures are printed. The printed values do not change.
     - tests/test_characterise.cpp (one destroy per tran of the deck's text); the comparison of the two decks; .ci/run's timing line
   * - 45
     - Raised with the grids of dfrtp_4, sdfxtp_2 and edfxtp_1: the spot points were named by table positions. On a refined grid, position [1][1] of a constraint table moves from the kit's 0.5 and 0.5 ns to the second point of each refined axis, so the spot check would compare the spot deck and lib/release at different slews whenever the two were planned on different grid files, and a change of the grid file alone would move every spot point.
     - medium
     - A spot point is named by the values of its table's Liberty index variables, found by value on the index the spot deck plans and on the library's index. A value on neither fails with the file and line of the point.
     - tests/test_spot.cpp (a point found on a refined index, refused off it, garbled or missing); the planted fault spot_axes_swapped
   * - 46
     - Raised with the grids of dfrtp_4, sdfxtp_2 and edfxtp_1: the off-grid gate searched only the setup and hold of dfxtp_1. The recovery, removal, SCE and DE tables of the release cells were checked at grid points alone, so a grid that missed between its points would pass CI.
     - medium
     - CI searches one off-grid point of removal_rising of dfrtp_4 and of the SCD setup_rising and hold_rising of sdfxtp_2, fresh, in the worse side state, at slews that lie on no index of the release library or grid file and at no midpoint of one, and fails when a value lies more than 4 ps from the bilinear value of lib/release. The worst of the five values missed by -1.87 ps (spot run of 2026-12-21, 13:20 UTC, against the lib/release of the release run of 2026-12-21). recovery_rising, the SCE tables and the DE tables have no such point, because the grid runs left them out of lib/release, and each stands on signoff/pending with its miss.
     - the off-grid points of the spot check (``[[spot.offgrid]]`` in config/ci.toml); tests/test_spot.cpp (a slew on the grid or at a midpoint refused, the interpolation in the last interval of both axes)
   * - 47
     - Found by the grid run of dfrtp_4 (2026-12-21, 07:43 UTC): recovery_rising misses its midpoint at a 1.25 ns clock and a 0.19375 ns RESET_B slew by -4.96 ps with both axes at 8 points, so the arc is left out at tt_025C_1v80 and no deck plans it. The spot point of recovery then had no table to fill, and the planted fault recovery_level, which only that spot point caught, would have gone uncaught.
     - medium
     - The recovery spot point is dropped, and recovery_rising of dfrtp_4 stands on signoff/pending with its miss. The fault is caught by a unit test of the rules the dfrtp_4 plan gives its recovery (push-out of the captured 1) and removal (the kept 0 at its rail) searches, which needs no simulation.
     - tests/test_characterise.cpp (the planned rules of recovery and removal); the planted fault recovery_level
   * - 48
     - Found when the grid file of dfrtp_4 was first placed in the tree: the unit tests that check the method at the kit's points of dfrtp_4 planned on the grid file of the source tree, so the recovery and RESET_B pulse-width cases found no search to run (0 of 1), and the named points [1][1] of the side-state cases would have moved to other slews with the grid files of sdfxtp_2 and edfxtp_1.
     - low
     - The requests of these cases plan on the kit's index (kit_index), whatever grid file the cell has. The cases of the grid step keep planning on the grid files.
     - the unit tests with the four grid files in the tree
   * - 49
     - Found by the grid runs of edfxtp_1 (2026-12-21, 08:20 UTC) and sdfxtp_2 (07:43 UTC): at the limit of 8 points an axis, every constraint arc of edfxtp_1 still misses the whole bound, as do the D hold and the SCE setup and hold of sdfxtp_2, so its D and DE setup and hold and its CLK pulse width are left out at tt_025C_1v80 and the cell keeps only CLK to Q. D setup fall misses by -4.66 ps at a 0.3775 ns clock and a 0.1325 ns data slew, because the rule that adds the worst midpoint of each axis first spent four of the five added data points above 0.255 ns and none between 0.01 and 0.255 ns, where the last miss lies. DE setup fall misses by -9.36 ps at 0.75 and 0.75 ns on a kink that runs along the diagonal of the table, where Q kept at its rail stops falling with the clock slew, which no added row or column follows.
     - high
     - Past 8 points an axis gains a point only where a midpoint misses the whole bound, up to 12 points on each axis of a two-axis table and 16 on a table of one axis, and this second stage judges the present cells afresh in each round, without the midpoints that coarser cells asked for (Characterisation method, Grid points). The first 8 points keep the first rule, so that the committed grids stay valid. Each group still left out stands on signoff/pending by name with its miss.
     - tests/test_grid_limits.cpp (a knee refined past 8 points until it holds, a diagonal kink refined to 12, a table that holds at 8 gaining none, a miss just past and just within the whole bound, the larger miss first in both orders); the resumed grid runs of 2026-12-22 (reports "Grid of CELL at tt_025C_1v80")
   * - 50
     - Found by a direct run of the dlxtp_1 GATE pulse (tests/test_latch.cpp, 2026-12-21, 14:31 UTC): the case asked that a pulse 0.5 ps narrower than the searched one fail to leave Q holding the new value. At 0.01 ns the narrower pulse of 177.65 ps still holds the 1, and it fails only by its delay, 10.4% over that of a wide pulse, because the push-out of the criterion binds before the holding does.
     - low
     - None. The pulse criterion is the one asked for (the narrowest pulse that passes D, holds it and delays GATE to Q by at most 10% more than a wide pulse), and the test checks that the narrower pulse fails it. The holding case stays in as a listed miss (CHECK_NOFAIL).
     - tests/test_latch.cpp; signoff/pending (plan:check:latch-pulse-hold)
   * - 51
     - Found by trial runs of dlxtp_1 (2026-12-21, 14:15 UTC on the kit's index, 14:38 UTC on the refined grid): the latch's setup and hold boundaries move with the shift in a way that the aged searches and the fit do not follow. At a 1.0 ns GATE and a 0.75 ns D slew the hold fall is 57.85, 55.69, 55.96, 56.77, 57.58, 61.09, 61.63, 62.70, 63.51, 64.32 and 66.21 ps at 0, 5, 10, 20, 30, 40, 47.81, 60, 70, 80 and 100 mV, each searched over the whole range by the deck's own search block (scratch runs of 16:03 UTC, the netlists other than 20, 60 and 80 mV made by scaling the 20 mV sources), so the 80 mV search, bracketed on the line through the 20 mV increment, moved its bracket twice and stopped. The same searches with reltol 1e-5 and a 2 ps step gave the same values, and the fresh value is 54.63 ps when ngspice reads the models without ngbehavior=hsa, which the runner sets. At 0.5 and 0.5 ns on the kit's index the setup fall is 13.81, 17.24, 14.58, 14.78 and 15.10 ps at 0, 20, 47.81, 60 and 80 mV (the 0 and 20 mV values confirmed by sweeps of 0.5 ps steps), and the fit missed the direct 10-year increment by 2.02 ps against 1 ps.
     - high
     - An aged search whose bracket still misses after two moves now goes on to the end of the range (row 58), so every aged search of dlxtp_1 ends. A quadratic through zero does not hold such a boundary: the fit of hold_falling misses the direct run at 47.81 mV at 7 of 128 points, so hold_falling is left out of the aged libraries and derate files of tt_025C_1v80 and stands on signoff/pending (row 59). The setup fall is left out at tt_025C_1v80 by its grid (grid run of 2026-12-21, 14:28 UTC), so its aged values are not judged.
     - the trial runs named here; the release run of 2026-12-21 from 20:03 UTC; signoff/pending (plan:validate:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80_10y/D/GATE/hold_falling)
   * - 52
     - Found by the CI of commit 422287c (2026-12-21, from 14:57 UTC): the split of the characterisation into plan.cpp, waveforms.cpp and assemble.cpp left the planted faults recovery_level, side_best and grid_ignored as patches of src/characterise/characterise.cpp, so the fault run could not apply them and the sign-off failed. The unit tests and the deck comparison had passed, because neither applies the patches.
     - medium
     - Each patch now changes the same line in the file that holds it. In copies of the tree, each patched copy failed its command's tests with the message its [[fault]] entry expects (2026-12-21, 16:00 UTC).
     - the sign-off faults check in CI
   * - 53
     - A start taken from a table value lies on the wrong side for every search that is not its entry's worst. The SCE setup fall of sdfxtp_2 at 0.5 and 0.5 ns needs 316.1 ps in one side state and 287.5 ps in the other, and a table keeps only the larger, so the second search started at 316.1 ps would pass at both tries and its bracket, moved by its own width, would not reach its boundary. Every SCE and DE entry and every pulse width fails the same way.
     - high
     - Starts come from a start file, grids/CELL.CORNER.starts.toml, which a fresh run of the cell on its grid writes with the result of every search under its arc, table, side state or capture and slews, never from a library's tables (Characterisation method, Starts).
     - tests/test_starts.cpp: from a start file, the SCE setup fall at 0.5 and 0.5 ns ends at 316.1 ps (D=1, SCD=0) and 287.5 ps (D=0, SCD=1) in three transients each with no move; a planner case gives every search of sdfxtp_2 a value of its own and finds each two-search entry started from two different values
   * - 54
     - A stale start cannot recover. A pair of tries 0.5 ps apart, moved by its own width, reaches about 1 ps, while the rail rule moved a hold of dlxtp_1 by 1.9 to 3.7 ps and a plain netlist given by --netlist moves CLK to Q by 30 to 65%.
     - high
     - A started search tries its value and the offset 0.5 ps below. When the value fails it goes on between the value and the relaxed end, and when the offset passes between the tight end and the offset, within the fresh count of 20. The start file records content hashes of the netlist, the model files (every nested include) and the deck templates, and a run that differs in any of them, a --netlist run among them, takes no start and prints why. An added point of the first shift falls back to the ramp bracket when its start misses.
     - tests/test_starts.cpp: starts 30 ps above and below the dfxtp_1 setup rise at 0.5 and 0.5 ns end 0.25 and 0.16 ps from the whole-range result of 98.47 ps, in 16 and 14 transients; a file with another netlist, other models, another template, another corner, a garbled or a missing file gives no start and says why; toy searches from a start and from a neighbour start with their fallbacks, each with its counted transients
   * - 55
     - One reference per clock slew is wrong for the latch's setup. dlxtp_1 setup_falling times D to Q from the D edge, which the kit gives as 195.7 ps at a 0.01 ns D slew and 531.1 ps at 1.5 ns, so a reference timed at one D slew and reused at the other puts the 10% line wrong by hundreds of picoseconds.
     - high
     - A reference is shared only by the searches of one arc, table, side state and clock slew in one deck part, whose delay runs from the capture edge at the deck's lightest load. A search timed from its constrained edge (the latch's setup_falling) times its own. A search that reuses a reference tries the relaxed end only when its bracket reaches it, and a reference that was never timed fails the deck.
     - tests/test_starts.cpp: the planner gives setup_falling at D slews of 0.01 and 1.5 ns under a 0.5 ns GATE slew a reference each, and two dfxtp_1 setups at one clock slew one between them; the latch's search at 1.5 ns passes at its relaxed end; tests/test_reference.cpp: a dfxtp_1 setup on a shared reference equals, within 0.05 ps, a hand deck written apart that times its own (0.154419 ns both)
   * - 56
     - The budgets did not hold when recomputed. A later aged search keeps its bracket of at least 4 ps and takes two ends and four halvings to 0.25 ps, the first shift's neighbour start needs the increments of the kit points before any part runs an added point, and over the CI sample's five decks a point would take about 29.4 transients against 44.5, putting .ci/run near 46 minutes on 2 cores.
     - medium
     - The kit points of the first shift run as an earlier wave, and each added point starts from its fresh value plus the bilinear value of its neighbours' increments. A trial of the CI sample with the starts and shared references but without lazy ends (2026-12-22, from 01:12 UTC, 6 workers and 6 parts, no start file yet) gave 7.15 to 7.50 transients a later aged search and 6.94 at an added point of the first shift, because a quarter of a large predicted increment makes many brackets wider than 4 ps. Predicted and neighbour brackets are therefore halved before their ends are tried (lazy ends), and a miss costs the halvings already run, which are added to the search's count. The bounds of 40 minutes and 6 CPU-hours stay, and plan:budget:ci and plan:run:release carry the measured figures while they miss. The CI bound was met by a clean-clone CI of commit 91c8c51 (19 min 40 s on 2 cores, 2026-12-22 from 21:18 UTC), so plan:budget:ci is gone.
     - the run reports' transients per search by start (build/reports/characterise.*.json); the CI sample figures in the README; .ci/run's timing line on 2 cores; a trial of dlxtp_1 alone with the release configuration (2026-12-22, from 02:11 UTC, 6 min 48 s on 6 workers), whose later aged searches moved their brackets 25, 29 and 21 times with lazy ends and took at most 21 transients, 5.59 to 6.38 a search on average; the release report's figures by phase come with the release of the grid issue
   * - 57
     - A resumed grid would differ from a run from the kit's index, because tables that stopped at 8 points with misses over the refining threshold would grow in a run from scratch and not in a resume.
     - medium
     - Past 8 points an axis gains a point only where a midpoint misses the whole bound, judged on the present cells alone, and the second stage starts only once the first adds nothing to either axis. The limits are written into the grid file, and ``--resume`` continues every left-out constraint group whose axes have room under the limits given, keeping the file's first limit and delay limit.
     - tests/test_grid_limits.cpp (a file written under the first rule on dfxtp_1's kit index and resumed plans the same index, with the same worst miss, as a run from the kit's index at the new limits, on toy tables; the dfxtp_1 grid file of the first rule, kept as a case, resumes its pulse width alone, and the committed one, resumed, leaves nothing to resume; limits read whole or refused)
   * - 58
     - Found by the trial run of dlxtp_1 on its refined grid (2026-12-21, 14:38 UTC) and row 51: an aged search whose bracket missed after its two moves stopped the deck, and with it the run, although the boundary lay inside the relaxed range. The hold fall at a 1.0 ns GATE and a 0.75 ns D slew lies at 64.32 ps at 80 mV, and the line through its 20 mV increment (-1.08 ps) put the bracket at 51.5 to 55.5 ps, so two moves of 4 ps reached 63.5 ps. The architecture's rule (Constraint criteria: an aged search may widen its bracket twice, and a point that cannot be bracketed within the counts fails the run) made one non-monotone point stop the release.
     - high
     - After the second move, an end that still misses sends the bracket on to the end of the range on the side it has shown: from the last failing end to the relaxed end, or from the tight end, which runs next, to the last passing end (Characterisation method, Constraint criteria). Every aged search may take 22 transients, where later aged searches had 12 and the first 20, because the fallback needs the five transients before it, the tight end and 14 halvings of up to 4 ns. A search that never moves more than twice runs exactly as before. In the release run of 2026-12-21 from 20:03 UTC no bracket of the four flip-flops moved, their tables in lib/release are unchanged line for line and their derate files byte for byte, and of dlxtp_1's searches that one alone went on to the range's end, ending at 64.30 ps in 17 transients, as in the trial run of dlxtp_1 alone (19:52 UTC).
     - tests/test_search.cpp (a third miss above and below on the toy cell, each ending within 0.25 ps of its boundary in a counted number of transients, and the same miss above failing at a count of 15); the release run of 2026-12-21 from 20:03 UTC
   * - 59
     - Found by the trial run of dlxtp_1 alone (2026-12-21, 19:52 UTC), and the same in the release run from 20:03 UTC: the fit of its hold_falling misses the direct run at 47.81 mV at 7 of 128 points, worst the fall_constraint increment at 0.75 and 0.75 ns by -2.07 ps against 1 ps, because the boundary first falls and then rises with the shift (row 51). Validation failed the whole run, so the delay arcs of the latch, which met every bound, and the four flip-flops could not be released either, and the rule of the work asks that an arc whose model misses be left out and listed with its error.
     - medium
     - A corner of a run configuration may set ``leave_out_misses`` (tt_025C_1v80 of config/release.toml; the CI sample does not). Validation then runs before the libraries are written, and each arc with a missed point is left out of every aged library and derate file of the corner, and kept in the fresh library, whose tables are simulated directly. The run fails unless signoff/pending names each such arc as ``plan:validate:CELL/CORNER/ARC``, and fails on such a row for an arc of a cell it ran that passed. A spot point of an arc left out of the aged libraries is checked fresh only (``fresh_only`` with its reason), and the spot check fails when the aged library holds it after all.
     - tests/test_leave_out.cpp (the non-monotone hold of row 51 on hand tables, its fit's miss of -1.671 ps against the hand calculation, a missing, a stale and a listed pending row, a corner that does not leave out its misses, and a missing or garbled report); tests/test_spot.cpp (fresh-only points); the release run of 2026-12-21 from 20:03 UTC
   * - 60
     - Found by the sign-off of the release run of 2026-12-21 (20:03 UTC): its arcs check simulated the D to Q fall of dlxtp_1 at a 53.13 ps slew and 160.2 fF from D=1 and GATE=1 at 757.1 ps, and the table gave 717.1 ps (-5.3%, 37.9 ps allowed). The transient had held D high for one settling allowance and a nanosecond, so Q stood at 1.70 V when D fell; held 5 ns longer, Q starts from its rail and the fall is 756.3 ps (the release deck's transient run again, 2026-12-21, 21:20 UTC). The delay check accepted a start level 10% off the rail. The release logs show the same short phase in the CLK to Q transients of dfxtp_1 and edfxtp_1 and the GATE to Q of dlxtp_1 at 0.160 pF, which start their fall 4.5 to 5.3% short of VDD and are 3.9 to 4.5% fast (signoff/pending, plan:check:delay-start-level); the arcs check passed them, since it did not sample that load.
     - high
     - The latch's D to Q holds D high for three settling allowances and a nanosecond, and a D to Q transient whose start levels lie more than 1% of VDD off their rails stops the run. The latch's D to Q tables at every shift were run again with this change, after the release run, and written into lib/release with the other cells' tables of that run. The flip-flop delay transients keep their phases until their next release run, because the same change alters every delay table of the four flip-flops, lib/ and lib/release; the miss stands on signoff/pending with its measured size.
     - tests/test_characterise.cpp (start levels just inside and just past 1% of VDD, and a missing level); tests/test_latch.cpp (the D to Q fall at a 0.0531 ns slew and 0.160 pF against a deck written apart, in which D stands at 1 for 20 ns with GATE open, within 1 ps); the rerun of dlxtp_1 of 2026-12-21 from 21:25 UTC; the sign-off arcs check of the release
   * - 61
     - Found by the toy case of a kink along the diagonal (tests/test_grid_limits.cpp): with the value 0.04 times the distance from the diagonal, the worst midpoint miss is 5.0 ps at 8 by 8 points and still 4.9 ps at 12 by 12. A round adds one point on each axis, at the worst cell, and the kink runs through every cell on the diagonal, so four more points an axis split only the four worst of them while the next ones miss nearly as much.
     - medium
     - None in this change. The rule of Grid points (one midpoint an axis a round, the largest share first) is kept, and a table whose kink runs across the whole grid stays left out at 12 points, on signoff/pending by name with its miss. The DE setup of edfxtp_1 (-9.36 ps at 8 by 8 on the diagonal where Q kept at its rail stops falling with the clock slew) was feared to be such a table, but its resumed run held the bound at 10 by 11 points (3.93 ps, run of 2026-12-22, 06:33 UTC).
     - tests/test_grid_limits.cpp (the case asks only that the toy hold or reach 12 points on both axes, and it reaches 12)
   * - 62
     - A grid run kept nothing of a round that it did not finish. The grid runs of edfxtp_1 and sdfxtp_2 took 89 and 159 minutes, and a resume of a left-out group runs its whole written index and every midpoint again in its first round (225 points of a 8 by 8 table, 450 to 900 searches), so a run stopped at the end of a session lost all of it.
     - medium
     - A grid run writes its start file after each round with every search run so far, and a run started again takes each such search from its value (about three transients where the whole range takes ten to thirteen). ``--arc`` resumes one group at a time, so that a cell can be continued in runs that each end. At its end the start file keeps the values on the written index.
     - tests/test_starts.cpp (the start entries of a round are the searches it kept, under their slews, and a kept search without a value fails); the resumed grid runs of 2026-12-22
   * - 63
     - Found when the spot check was run with a configuration of new off-grid points: an off-grid entry whose cell has no spot point failed on a clean tree with "cannot read netlist", because only the cells of the spot points were extracted and copied into build/netlists.
     - medium
     - The spot check extracts and prepares every cell that its configuration names, the cells of the points first and then those of the off-grid entries, and still builds decks for the cells of the points alone.
     - tests/test_spot.cpp (the cells of a configuration in both orders, and a run of the fresh decks on a clean scratch tree whose only off-grid entry names dlxtp_1, which has no spot point, including a made-up cell, a missing errors file and a garbled library that must fail)
   * - 64
     - A release of one cell carries stale cells past every check. The start-level fix of the flip-flops' CLK to Q phases (row 69) is made in the waveform code, which no start-file hash covers. After it, a run of edfxtp_1 alone would write its CLK to Q fall at 0.01 ns and 0.162 pF near 1011.7 ps, while dfxtp_1 would stay at 788.95 ps (820.84 ps from the rail) with the same three hashes. The rebuilt check compares a carried cell with its own copy, and the spot check has no delay point.
     - high
     - Each deck has a signature, the hash of its text with every search's start, bracket, fallback, lazy ends, moves and transient limit written as names and every included file as the content hash of it and what it includes (Characterisation method, Deck signatures). Every run writes a deck record with the signature of each deck of each cell and the run that made it, which the release copies into lib/release/decks.toml. ``rivet-age run --cells`` runs some cells and carries the others only when every signature matches the record, copying their Liberty groups byte for byte and their derate files; otherwise it stops before it simulates, naming every cell and each changed deck. lib/release was written before signatures existed, so it has no record yet, and a release of some cells stops until a whole release writes one. One delay point a cell at the largest load comes into the spot check with that release (signoff/pending, plan:spot:delay-points).
     - tests/test_release.cpp (a longer settling allowance, one timed clock edge moved in the deck's text and a changed netlist change the signature, while other starts, predictions, counts, moves and parts do not; a carried dfxtp_1 whose fresh deck changed stops the carry, naming it and that deck alone, and a deck added or no longer run is named; the record read back as written, and a missing or garbled signature, a cell without its run and a cut-off record refused; carried Liberty groups byte for byte in both orders); a trial of ``rivet-age run config/release.toml --cells sky130_fd_sc_hd__dlxtp_1`` on a record of placeholder signatures (2026-12-22, 21:33 UTC), which stopped after 23 s of extraction and stress, before any characterisation deck, naming the seven decks of dfxtp_1; a release of dlxtp_1 alone on a copy of the tree after the release of 2026-12-22 (from 23:46 UTC, 6 workers), which carried the four flip-flops with every signature matching and found that a library written with carried cells took its header from the cells run alone, without the templates that the carried groups name; with the header taken from the release library, its write step run again on the same tables gave 1-, 3- and 10-year libraries and 10-year derate files identical to lib/release, and a fresh library that differs only in 12 entries of dlxtp_1's own hold_falling fall_constraint, by under 0.001 ps
   * - 65
     - The release estimate was low by about half. It counted five decks a cell where the unseen check runs the three ages' shifts (seven decks), and costed every fresh search at 2.39 transients while 832 of the 3,758 searches a shift have no start. config/release.toml validated 10 years only, so the 1- and 3-year libraries were written without a direct run at their own shift. Recounted, tt takes about 129,000 transients, 18 to 25 CPU-hours.
     - medium
     - config/release.toml validates 1, 3 and 10 years, at 32.57, 39.12 and 47.81 mV. An arc that misses at an age is left out of that age's library and derate file alone and stands on signoff/pending as plan:validate:CELL/CORNER_AGE/ARC, and a row under the fresh corner is stale. The validation report gives the worst point of each age. plan:run:release carries the recount until a release measures it; the ss figure waits for its own grid runs.
     - tests/test_leave_out.cpp (a hold that misses at 10 years and passes at 1 year, left out of the 10-year library alone, the worst increment of each age against the hand fit, and a row of the old form refused as stale); the next release run
   * - 66
     - The aged bound of 22 transients was not what the code enforces and did not hold: the code adds the halvings of the lazy bracket to 22, and a boundary 30 ps past a predicted bracket takes 22 to 25 transients depending on side, reference and corner.
     - medium
     - The method states the bound as the code enforces it, 22 transients plus the halvings of the lazy bracket to 0.25 ps (Characterisation method, Starts and shared references). A search that stops prints ``failed``, and the run now names the search, its count, its limit and the reason from its error code, instead of only failing to read its value.
     - tests/test_search.cpp (boundaries 30 ps above and below a 4 ps predicted bracket at the largest slews of tt_025C_1v80 and ss_100C_1v60 and a 13.5 ps bracket at tt, each timing its own reference: 22, 23, 24, 25, 24 and 25 transients against limits of 26 and 28, each boundary found, and each stopped at its count with its limit named when allowed one transient fewer); tests/test_characterise.cpp (a stopped search named with its limit, the other error codes, and a missing or garbled code)
   * - 67
     - A release of one cell meets the release bound by construction: dlxtp_1 alone took 0.42 CPU-hours in the release and 0.68 when rerun, while the decks behind lib/release add up to 6.63.
     - medium
     - The deck record gives each cell's ngspice hours with the run that made it, a carried cell keeps its entry, and the release report sums, per corner, the hours of the runs that it names for the cells in lib/release. plan:run:release is judged on that sum.
     - the CTest cases of doc/reports/release_report.py (two cells made by two runs summed to 3.12 hours, and a missing or garbled signature or a cell without its record refused); plan:run:release
   * - 68
     - Any edit of the shared template cancels every start file and puts CI past its bound: the CI sample's 296 fresh searches then take about 10 transients instead of 2.39, about 6.7 minutes more on 2 cores, on every landing until start files are committed.
     - low
     - A change to a hashed file lands with the start files it cancels, made again by fresh runs. .ci/run runs ``rivet-age starts config/ci.toml`` before the sample, which prints each start file's state and a line that says whether all match the tree.
     - .ci/run's start-file line

   * - 69
     - Found after row 60 in the logs of the release run of 2026-12-21 (20:03 UTC): the CLK to Q transients of the flip-flops, and GATE to Q of dlxtp_1, held the data for one settling allowance and a nanosecond before each timed edge, so at the largest load (0.162 pF) Q began its timed fall 4.5 to 5.3% of VDD short of its rail, and the check accepted 10%. At a 0.01 ns slew the written cell_fall was 788.95 ps for dfxtp_1, 966.04 ps for edfxtp_1 and 754.31 ps for dlxtp_1, about 4% fast, and the sign-off arcs check, which did not sample that load, passed them. The aged increment at that point was biased too: 2.21 ps at 47.81 mV for dfxtp_1, against 6.48 ps from the rail.
     - high
     - Every delay transient holds the data for three settling allowances and a nanosecond before each timed edge, as the latch's D to Q does, and a transient whose Q starts a timed edge more than 1% of VDD off its rail stops the run, naming the arc, its slew and load. With the change every delay point of the five cells on their grid files starts within 0.005% of VDD of its rail (probe run of 2026-12-22, 20:42 UTC), and the cell_fall of dfxtp_1 at 0.01 ns and 0.162 pF is 820.84 ps in lib/ of the CI sample (sample run of 2026-12-22 from 20:49 UTC), 31.88 ps more than before, while no constraint of lib/ moved. lib/release keeps the old tables until its next release run (signoff/pending, plan:check:delay-start-level).
     - tests/test_characterise.cpp (start levels just inside and just past 1% of VDD in both senses, a missing or garbled level, and the failure naming the arc, slew and load); tests/test_delay_rail.cpp (the product's cell_fall of dfxtp_1 at 0.01 ns and 0.162 pF against a deck written apart in which Q has stood high for 18 ns, within 0.5 ps, and that deck's fall 3.6 ns after Q rose, more than 0.5 ps off); the CI sample
   * - 70
     - Found by the release run of 2026-12-22 (21:39 UTC), the first to validate the 1- and 3-year libraries at their own shifts (row 65): besides the hold_falling of dlxtp_1 (row 59), the fits of the recovery of dfrtp_4 and the setup_falling of dlxtp_1, which came back with the grids past 8 points, miss their direct runs at all three ages (recovery by up to +3.07 ps against its 1 ps increment limit at a 0.01 ns clock, where the direct recovery falls by 2.31 to 3.61 ps while the fit rises; setup_falling by up to +2.44 ps), and the SCD hold of sdfxtp_2 misses at 3 years alone, at one point by 0.001 ps past 1 ps. A 10-year validation alone would have written the 1- and 3-year recovery, setup_falling and hold_falling without a check.
     - medium
     - None in the fit: each arc is left out of the library and derate file of the age at which it missed, kept in the fresh library, and stands on signoff/pending by age with its miss, and their spot points are checked fresh only. A fit that follows a boundary that falls and then rises with the shift (rows 51 and 59) would bring them back.
     - the release run of 2026-12-22 from 21:39 UTC and its validation report (Validation at the unseen shift of report "Release at tt_025C_1v80"); tests/test_leave_out.cpp
   * - 71
     - The removal of dfrtp_4 was searched in one reset history. With RESET_B falling after the clock it needs up to 5.9 ps more at fast slews.
     - high
     - Both histories are searched and the table keeps the larger.
     - tests/test_removal.cpp; the spot point at 0.01 and 1.5 ns; fault removal_one_history
   * - 72
     - lib/release lacked the 1- and 3-year derate files.
     - low
     - Written from the 10-year fit and the fresh library, checked against the aged libraries. A carrying release stops without one.
     - tests/test_release.cpp; tests/test_derates.cpp

One finding of the first review was not taken. One Verilog model per cell with specify values from the tt tables was expected to fail the sign-off liberty check at every ss corner. The sign-off command judges the specify block once per cell against the range of the tables of all its corners. No Verilog model is written yet (plan:view:verilog).
