# rivet-age

rivet-age writes timing models of sky130_fd_sc_hd cells as they will be after years of NBTI stress. It is meant for developers of ageing-aware static timing analysis, who need sequential timing after 1, 3 and 10 years from simulation rather than a chosen percentage laid on the fresh tables. Each cell is characterised with ngspice on the netlist extracted from the kit's layout, on a grid that `rivet-age grid` refined by halving the intervals whose midpoints missed the bilinear value of the table. The cell is simulated again at the training shifts of 20, 60 and 80 mV, and the increment of every table point is fitted against the shift. From these runs the tool writes Liberty that OpenSTA and Yosys read, fresh at tt_025C_1v80 and after 1, 3 and 10 years (corners tt_025C_1v80_1y, _3y and _10y), and a derate file for STA with each aged library. The project is checked by the sign-off command `signoff`, whose last line is the verdict. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands on signoff/pending. The method is described in "Characterisation method" and the ageing step in "Ageing", both under doc/.

On a fresh machine of this kind, from the project's root:

    make sample      # installs missing Debian packages, builds, and runs the CI sample (config/ci.toml)
    make test        # installs missing Debian packages, builds, and runs the unit tests through CTest

## What lib/release holds

lib/release holds the fresh and aged libraries at tt_025C_1v80 and the 1-, 3- and 10-year derate files of five cells, the flip-flops dfxtp_1, dfrtp_4, sdfxtp_2 and edfxtp_1 and the latch dlxtp_1, named here without the prefix sky130_fd_sc_hd__. dfxtp_1, sdfxtp_2, edfxtp_1 and dlxtp_1 were written by the release run (config/release.toml) of 2026-12-22, 21:39 UTC, on the grid files resumed on 2026-12-22 (grids/CELL.tt_025C_1v80.toml, report "Release at tt_025C_1v80"), with the CLK to Q transients timed from the rail (design review row 69) and each age validated at its own shift. dfrtp_4 was written again by its own release run of 2026-12-23, 08:31 UTC, with its removal searched in both reset histories (design review row 71, report "Release of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80"), which carried the other four. The table gives that release. Each library also holds the input capacitances of the cells' pins. The libraries carry no max_transition or max_capacitance, so STA checks no design rules on these cells unless they are taken from the kit's library.

A miss is the simulated value less the bilinear value of the table at a midpoint of the written index. For each group the table gives the worst miss of its tables by size, from the column "Worst miss, written" of the cell's grid report. The bound is 4 ps for a constraint and the larger of 2 ps and 5% of the simulated value for a delay or slew (Characterisation method, Grid points). Past 8 points an axis gains a point only where a midpoint misses the whole bound, up to 12 points on each axis of a two-axis table and 16 on a pulse width; a constraint group that still misses at those limits is left out of every deck and library at tt_025C_1v80 and stands on signoff/pending, and none does. "Yes" means that the fresh library and the three aged ones hold the group; a group whose fit misses the direct run at an age is left out of that age's library and derate file and stands on signoff/pending with its miss (Characterisation method, Validation).

| Cell | Check | In lib/release | Worst miss between points, ps | Report |
| --- | --- | --- | --- | --- |
| dfxtp_1 | CLK to Q delay and slew | yes | 8.08 | "Grid of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80", run of 2026-12-21, 03:00 UTC |
| dfxtp_1 | setup_rising of D | yes | 3.06 | "Grid of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80", run of 2026-12-21, 03:00 UTC |
| dfxtp_1 | hold_rising of D | yes | 2.77 | "Grid of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80", run of 2026-12-21, 03:00 UTC |
| dfxtp_1 | min_pulse_width of CLK | yes | 3.90 | "Grid of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:30 UTC |
| dfrtp_4 | CLK to Q delay and slew | yes | 13.15 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| dfrtp_4 | RESET_B to Q delay and slew (clear) | yes | 7.57 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| dfrtp_4 | setup_rising of D | yes | 2.98 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| dfrtp_4 | hold_rising of D | yes | 3.09 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| dfrtp_4 | recovery_rising of RESET_B | fresh library only, left out of the 1-, 3- and 10-year libraries by validation | 3.56 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:30 UTC |
| dfrtp_4 | removal_rising of RESET_B | yes | 3.93 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", resumed grid run of 2026-12-23, 08:25 UTC |
| dfrtp_4 | min_pulse_width of CLK | yes | 3.66 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:30 UTC |
| dfrtp_4 | min_pulse_width of RESET_B (low pulse) | yes | 1.95 | "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:30 UTC |
| sdfxtp_2 | CLK to Q delay and slew | yes | 8.66 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| sdfxtp_2 | setup_rising of D | yes | 3.72 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| sdfxtp_2 | hold_rising of D | yes | 3.45 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:35 UTC |
| sdfxtp_2 | setup_rising of SCD | yes | 2.96 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| sdfxtp_2 | hold_rising of SCD | fresh, 1- and 10-year libraries; left out of the 3-year library by validation | 1.85 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", run of 2026-12-21, 07:43 UTC |
| sdfxtp_2 | setup_rising of SCE | yes | 3.91 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", resumed grid run of 2026-12-22, 06:13 UTC |
| sdfxtp_2 | hold_rising of SCE | yes | 3.43 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", resumed grid run of 2026-12-22, 06:13 UTC |
| sdfxtp_2 | min_pulse_width of CLK | yes | 1.71 | "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:35 UTC |
| edfxtp_1 | CLK to Q delay and slew | yes | 12.95 | "Grid of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80", run of 2026-12-21, 08:20 UTC |
| edfxtp_1 | setup_rising of D | yes | 3.25 | "Grid of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:53 UTC |
| edfxtp_1 | hold_rising of D | yes | 2.91 | "Grid of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 06:13 UTC |
| edfxtp_1 | setup_rising of DE | yes | 3.93 | "Grid of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 06:33 UTC |
| edfxtp_1 | hold_rising of DE | yes | 3.88 | "Grid of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 06:33 UTC |
| edfxtp_1 | min_pulse_width of CLK | yes | 1.71 | "Grid of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:53 UTC |
| dlxtp_1 | D to Q delay and slew (open latch) | yes | 9.92 | "Grid of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80", run of 2026-12-21, 14:28 UTC |
| dlxtp_1 | GATE to Q delay and slew | yes | 8.09 | "Grid of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80", run of 2026-12-21, 14:28 UTC |
| dlxtp_1 | setup_falling of D | fresh library only, left out of the 1-, 3- and 10-year libraries by validation | 3.96 | "Grid of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:30 UTC |
| dlxtp_1 | hold_falling of D | fresh library only, left out of the 1-, 3- and 10-year libraries by validation | 3.77 | "Grid of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80", run of 2026-12-21, 14:28 UTC |
| dlxtp_1 | min_pulse_width of GATE | yes | 1.22 | "Grid of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80", resumed grid run of 2026-12-22, 05:30 UTC |

The grid runs resumed on 2026-12-22 past 8 points brought every group that the first grid runs had left out within the bound on its grid, at 8 to 12 points an axis: the pulse widths of all five cells, the recovery of dfrtp_4, the D hold and SCE setup and hold of sdfxtp_2, the D and DE setup and hold of edfxtp_1 and the setup_falling of dlxtp_1 (Characterisation method, Grid points), and the release run of 2026-12-22 wrote each of them into lib/release. Validated at 32.57, 39.12 and 47.81 mV, the recovery of dfrtp_4 and the setup_falling and hold_falling of dlxtp_1 missed at every age and the SCD hold of sdfxtp_2 at 3 years alone, by one point 0.001 ps past its increment limit, so those aged libraries leave them out.

Setup and hold of dfxtp_1 have 8 by 8 points where the kit has 3 by 3, and their worst midpoint miss on the kit's index was 25.18 ps (report "Grid of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80"). The delay misses were measured in the grid runs, before the CLK to Q and D to Q transients were timed from the rail (design review rows 60 and 69). dfxtp_1 is the CI sample, and CI checks one point of every criterion of the other cells and one CLK to Q delay of every cell against lib/release (the spot check below).

Where a cell has several data pins, its description names the side states of each arc (Characterisation method, Data pins and side states), and each table holds the worst of them. Where DE low keeps Q, the DE tables judge Q by whether it stays at its rail (Characterisation method, State and data enable).

An aged netlist carries at the gate of each PMOS a source of that device's stress fraction times the shift. An aged library is the fresh one plus the fitted increment at its age's shift of 32.57, 39.12 or 47.81 mV (Ageing, Ageing law), and in the release a direct run at each of those shifts judges the fit. The hold_falling of dlxtp_1 is judged by whether Q leaves its held rail after GATE falls. Its fit misses the direct runs at 7 to 10 points an age, by up to -2.21 ps against 1 ps, because that boundary first falls and then rises with the shift (report "Release at tt_025C_1v80", Validation at the unseen shift, and design review rows 51 and 59). The recovery of dfrtp_4 misses by up to +3.07 ps at a 0.01 ns clock, where it falls with the shift while the fit rises. The aged libraries and derate files leave each such arc out at the age where it missed, and each stands on signoff/pending by age.

No library is written at ss_100C_1v60. The sign-off command simulates with the kit's libs.tech/combined models, whose ss devices are faster than those behind the kit's ss tables, so that the fresh ss tables of dfxtp_1 lie 11.99% from the kit's at the median against a bound of 10% (report "CI sample, 2026-12-19"). A model-set cross-check stands in. It simulates the fresh CLK to Q tables of dfxtp_1 at ss_100C_1v60 with both of the kit's model sets, and fails the run when the libs.tech/ngspice set lies past the same bound from the kit's tables at the median (report "Device models at ss_100C_1v60").

The other eleven cells of the user's list and the Verilog, SDF and plot views are not built yet. signoff/pending lists every such part with its reason.

## Commands

After `make sample`, the sample goes to sign-off with `signoff run signoff/ci.toml`, which also plants the eleven faults of tests/faults/ in copies of the project. `make spot` runs the spot check of the cells outside the sample against lib/release. `.ci/run` does all four, prints signoff/pending and its own elapsed time.

The release is run in the same way from its own configuration, and then signed off with all sixteen cells of the user's list:

    build/cmake/rivet-age run config/release.toml
    signoff run signoff/rivet-age.toml
    build/cmake/rivet-age spot config/ci.toml --record

The last command writes the fit's error of each spot point (lib/release/spot_errors.tt_025C_1v80.toml) from the release run's 10-year library and direct run. A release run writes to the same build/ folders as the sample, so the sample is run again before its own sign-off. The release run of 2026-12-22 at 21:39 UTC on the resumed grids (report "Release at tt_025C_1v80", generated by doc/reports/release_report.py) took 88 min on 6 and then 8 workers, each deck spread over six parts, and 11.44 CPU-hours of ngspice decks at tt_025C_1v80: sdfxtp_2 took 4.50 hours, edfxtp_1 4.30, dfrtp_4 1.62, dfxtp_1 0.58 and dlxtp_1 0.44. Its validation stopped the run at 23:07 UTC, because the new 1- and 3-year validations left out arcs that signoff/pending did not list yet; with the rows added, `rivet-age validate`, `write` and `record` were run again on the same tables. Against the lib/release it replaces, the CLK to Q cell_fall at the fastest slew and largest load rose by 31.88 ps for dfxtp_1, 45.70 ps for edfxtp_1 and 32.50 ps for the GATE to Q of dlxtp_1 (1.70 ps for sdfxtp_2 and 0.37 ps for dfrtp_4, whose falls already started near the rail), and every constraint table that both hold moved by at most 0.49 ps fresh and 0.26 ps at 10 years, within the search resolution. The sign-off of that lib/release, run after it was copied from build/ (2026-12-22, from 23:24 UTC, on eight cores beside the spot check), ended in SIGNOFF OPEN with every item of the five cells passed (rebuilt 10 of 10, 423 arcs items at the four tt corners, logic 20 of 20, a kit median of 4.68% for the delays and slews and 10.52% for the constraints, and ten faults caught, recovery_level again on a spot value), while the eleven cells not built and the ss corners stand on signoff/pending.

dfrtp_4 was released again alone, once its removal was searched in both reset histories (Characterisation method, Constraint criteria), by `rivet-age run config/release.toml --cells sky130_fd_sc_hd__dfrtp_4 --workers 7` in a copy of the tree on 2026-12-23 from 08:31 UTC (report "Release of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80"). It took 14 min and 1.14 CPU-hours of ngspice decks at tt_025C_1v80, so that lib/release/decks.toml now sums to 10.96 CPU-hours (plan:run:release). Every group of the four carried cells and every library header stayed byte for byte as committed. The removal rose by up to 5.39 ps fresh and 6.00 ps at 10 years, at a 0.01 ns clock and a 1.5 ns RESET_B, by more than 0.5 ps at 15 of the 64 points of its former index, and fell nowhere. Every other table of dfrtp_4 moved by at most 0.001 ps fresh and 0.052 ps aged. Validation passed the removal at every age and left out the recovery at every age with the figures of the earlier run. The sign-off of that run (from 09:03 UTC, in the same copy) ended in SIGNOFF OPEN, with rebuilt 20 of 20, arcs 423 of 423, logic 20 of 20, kit medians of 4.68% for the delays and slews and 10.43% for the constraints, and eleven faults caught. Its fault derate_one validates the sample's dfxtp_1, so the fresh and aged tables of dfxtp_1 from a CI sample run (2026-12-23, 08:58 UTC) were put into the copy's build/tables first, because a carrying release writes no tables of its carried cells.

config/release.toml now validates the 1-, 3- and 10-year libraries, each at its own shift, and an arc that misses at an age is left out of that age's library and derate file alone (Characterisation method, Validation). Every run also writes build/reports/decks.toml, the signature of each deck of each cell with the run that made it and its ngspice hours, which a release copies to lib/release/decks.toml. A release may run some cells and carry the others from lib/release:

    build/cmake/rivet-age run config/release.toml --cells sky130_fd_sc_hd__dlxtp_1

It first generates every deck of the carried cells without running them and stops, naming each cell and deck, unless every signature matches lib/release's record (Characterisation method, Deck signatures). The carried cells' derate files of every age are copied from lib/release, and the release stops when a carried cell lacks one. `build/cmake/rivet-age derates --corner tt_025C_1v80_1y --fit-from 10y --config config/release.toml` writes lib/release's derate files of an age from its fresh library and the fit that the files of another age hold, and fails where an increment differs from the aged library less the fresh one by more than 0.001 ps. It wrote the 1- and 3-year files of dfxtp_1, sdfxtp_2, edfxtp_1 and dlxtp_1 from their 10-year files (2026-12-23, 08:30 UTC), and written again at 10 years the same way it gives the committed files but for the generator's line (tests/test_derates.cpp). `build/cmake/rivet-age starts config/ci.toml` prints whether the sample's start file matches the tree; .ci/run runs it before the sample.

The grid of a cell is refined before its cell is characterised, and the grid file is committed. A cell and corner without one run on the kit's index and say so:

    build/cmake/rivet-age grid sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --workers 6 --parts 6

A committed grid file is continued under the limits past 8 points, where a midpoint misses the whole bound, with `--resume`. Each left-out constraint group is simulated again on its written index and refined up to 12 points an axis (16 on a pulse width), and the other groups are kept as written. `--arc` names the groups to continue, one at a time where a cell's groups take hours. It may also name a group that holds the bound, which is then simulated again on its written index, as after a change of its criterion:

    build/cmake/rivet-age grid sky130_fd_sc_hd__edfxtp_1 --corner tt_025C_1v80 --resume --arc D/CLK/setup_rising --workers 2 --parts 2

A grid run writes the cell's start file after every round, so that a stopped run started again takes its searches from their values (Characterisation method, Grid points).

The grid run of dfxtp_1 ran with config/ci.toml and 6 workers and 6 deck parts (a copy of the file with those two values). Those of dfrtp_4, sdfxtp_2 and edfxtp_1 ran side by side from 07:43 UTC on 2026-12-21 with `--workers` and `--parts` of 3, 3 and 2, each in its own copy of the tree (`--root`), because a tree has one runs folder. The edfxtp_1 run was stopped in its second round and started again at 08:20 UTC with 5 workers once it was clear that it would end last, so its report gives the second run. `--report` writes its short report again from build/reports/grid.CELL.CORNER.json.

A fresh run of a cell on its grid file, by `run` or `characterise`, also writes grids/CELL.CORNER.starts.toml with the value of every search under its arc, table, side state or capture and slews, and the content hashes of the netlist, the model files and the deck templates. The next fresh run of that cell and corner starts each search from its own value and tries the offset 0.5 ps below it, and goes on to the end of the range where either misses, so a stale start costs transients and never a value. A run whose netlist, models or templates differ, a `--netlist` run among them, takes no start and prints why (Characterisation method, Starts and shared references). The start file of dfxtp_1 at tt_025C_1v80 is committed. The first aged shift runs its kit points first and starts each added point from its neighbours' increments.

The steps of the sample can also be run one at a time:

    signoff extract signoff/ci.toml sky130_fd_sc_hd__dfxtp_1
    build/cmake/rivet-age stress sky130_fd_sc_hd__dfxtp_1
    build/cmake/rivet-age age sky130_fd_sc_hd__dfxtp_1
    build/cmake/rivet-age characterise sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80
    build/cmake/rivet-age characterise sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --shift 20
    build/cmake/rivet-age characterise sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --shift 60
    build/cmake/rivet-age characterise sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --shift 80
    build/cmake/rivet-age characterise sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80_10y
    build/cmake/rivet-age validate --corner tt_025C_1v80
    build/cmake/rivet-age write --corner tt_025C_1v80
    build/cmake/rivet-age write --corner tt_025C_1v80_1y
    build/cmake/rivet-age write --corner tt_025C_1v80_3y
    build/cmake/rivet-age write --corner tt_025C_1v80_10y
    build/cmake/rivet-age crosscheck --corner ss_100C_1v60

`characterise` simulates build/netlists/CORNER/CELL.sp, which for a fresh corner is the extracted netlist unchanged and for an aged corner the netlist that `age` wrote. `--shift S` with a fresh corner writes and simulates a netlist aged by S mV. `--netlist FILE` simulates another netlist, for example the kit's plain one or an own extraction. An aged run starts its searches from the fresh tables, and from the training shifts below it, when those exist. `validate` compares the fitted tables of each age listed under `validate` with its direct run, and fails when a point misses its bound; at a corner that sets `leave_out_misses` (tt_025C_1v80 of config/release.toml) it names each arc with a missed point instead, which the aged libraries of that corner leave out and signoff/pending must list as `plan:validate:CELL/CORNER/ARC` (Characterisation method, Validation). `write` of an aged corner fits the training shifts, writes the fresh tables plus the fitted increment, raises every aged setup below the fresh one to the fresh value, lists the raised points, and writes the derate file. `run` does all of this in order, with the first training shift before the others.

| Output | Content |
| --- | --- |
| build/stress/CELL.csv | stress fraction (gamma) of every PMOS, with its gate net |
| build/netlists/CORNER/CELL.sp | netlist of a fresh or aged corner |
| build/netlists/CORNER/SHIFT/CELL.sp | netlist aged by a training shift (20mV, 60mV, 80mV) |
| build/tables/CORNER/SHIFT/CELL.json | characterised tables of one cell at one shift (0mV, 20mV, 60mV, 80mV, 47.81mV) |
| build/lib/CORNER.lib | Liberty library rivet_age_CORNER |
| build/crosscheck/CORNER/MODELS/CELL.json | delay tables of the model-set cross-check (MODELS is combined or ngspice), never written into a library |
| build/reports/crosscheck.CORNER.json | the cross-check against the kit's tables: median per model set, median and worst point per table, every point |
| build/derates/CORNER/CELL.AGE.tcl | Tcl dictionary rivet_age_derates: b1 and b2 of every point, the increment at the age, late and early ratios per input-slew index |
| grids/CELL.CORNER.toml | refined index of every table of a cell at a fresh corner, with the worst midpoint miss and the search starts of the added points, written by `rivet-age grid` and committed |
| build/reports/grid.CELL.CORNER.json, .rst | the grid run: every value simulated, the rounds, the index and the worst midpoint miss per table before and after |
| build/reports/offgrid.CORNER.json | the off-grid setup and hold of the CI sample against the written library's bilinear value |
| build/reports/offgrid_spot.CORNER.json | the off-grid points of the spot check against lib/release's bilinear value |
| build/reports/characterise.*.json | ngspice time per deck and transients per constraint point, for the fresh, first-shift and later decks |
| build/reports/validate.CORNER.json, validate_CORNER.rst | the fitted tables against the direct run at each validated age |
| build/reports/floor.CORNER.json | aged setup points raised to the fresh value |
| build/reports/stress.CELL.rst | the stress fractions as a short report |
| build/spot/CORNER/SHIFT/CELL.json | tables of the spot check, filled at the spot points only |
| build/reports/spot.CORNER.json | each spot value against lib/release, with its allowance |
| build/runs/worker-N/ | decks and logs, one folder per worker |

## CI

`.ci/run` installs the Debian packages it needs, runs the unit tests (`make test`), the CI sample with its model-set cross-check and its off-grid check (`make sample`), the spot check (`make spot`) and `signoff run signoff/ci.toml` whole, and then prints signoff/pending and its own elapsed time. It fails when a test, the sample, the cross-check, the off-grid check or the spot check fails, when the verdict is neither SIGNOFF PASS nor SIGNOFF OPEN, or when an accuracy gate (reference, goals, arcs) stands on the pending list.

A clean clone of commit 91c8c51, with the CLK to Q transients timed from the rail, took 19 min 40 s on 2026-12-22 (from 21:18 UTC, empty HOME, pinned to cores 0 and 1 while other work used the other six) and ended in SIGNOFF OPEN, with the unit tests in 68 s, the spot check at 11 values and 7 off-grid points and the ten faults in 176 s, within the bound of 40 minutes and near the goal of 20. A clean clone of commit 4461a63, with the deck signatures, took 25 min 25 s in the same way (from 21:38 UTC, while the release run used the other six cores) and ended in SIGNOFF OPEN, with the ten faults in 258 s. A clean clone of commit b172959, with the dfxtp_1 pulse width in the sample, took 38 min 53 s on 2026-12-22 (from 06:47 UTC, empty HOME, pinned to cores 0 and 1 while grid runs used the other six) and failed at the sign-off faults, because the new spot test of a clean tree looked for the source tree in its scratch folder when run by hand from the project root, as the fault spot_axes_swapped runs it. In that run the unit tests took 150 s, the sample 19 min 49 s between its extracted netlist and its off-grid report, and the spot check passed at 11 values and 7 off-grid points. The test was fixed in a later commit. An earlier run that passed, on a clean clone of commit 7be168a with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), `.ci/run` took 41 min 2 s on 2026-12-22 (from 02:08 UTC, while a trial run of dlxtp_1 and builds used the other six cores) and ended in SIGNOFF OPEN, with the unit tests in 148 s, the sample in 20 min 34 s between its extracted netlist and its off-grid report (fresh decks with the cross-check 4.2 min, first shift 4.7 min, the later shifts and the 47.81 mV deck 11.3 min), the spot check at 11 values and 7 off-grid points, and the ten faults in 337 s. That was still past the bound of 40 minutes. Before the starts, a clean clone of commit cd1c660 took 58 min 18 s in the same way on 2026-12-21 (from 22:04 UTC, while another clean-clone CI ran on two other cores until 22:43 UTC) and ended in SIGNOFF OPEN, with the unit tests in 144 s, the spot check at 11 values and 7 off-grid points, and the nine faults in 379 s. Before dlxtp_1 joined the spot check and the faults, a clean clone of commit 9f8215b took 58 min 56 s in the same way on 2026-12-21 (from 04:35 UTC) and ended in SIGNOFF OPEN. The build took about 3 min, the unit tests 132 s, the sample 39 min 25 s on the refined grid of dfxtp_1 (fresh decks 11.5 min, first shift 9 min, the three later shifts and the 47.81 mV deck 18.5 min), the spot check 4 min, the build that fills the compiler cache 3 min, and the sign-off 11 min, of which the seven faults took 402 s against 1,159 s for six faults without the cache (commit 7ed8f63, 43 min 24 s in all, the sample then about 14 min on the kit's grid). That was past the bound of 40 minutes and past the 50 minutes that leave room for a slower machine under the hard limit of 60. The sample on the refined grid is the largest part: its five decks run 256 constraint searches each where the kit's grid had 36. On the CI of the issue tracker, commit 63dd3c3 took 31 min 11 s where the same measurement here gave 43 min 51 s. The goal is 20 minutes.

The sample's fresh searches start from the committed start file of dfxtp_1, its reference delays are shared (Characterisation method, Starts and shared references), the kit points of its first shift run before the added points, which start from their neighbours' increments, and its predicted and neighbour brackets are halved before their ends are tried. The table gives the mean transients per constraint search of its five decks, before these changes in a clean-clone CI of commit b2cb13b (2026-12-21, from 21:43 UTC, 2 cores) and after them in a copy of this change's tree running `rivet-age run config/ci.toml` pinned to 2 cores (2026-12-22, from 01:36 UTC, 23 min 52 s for the sample against 39 min 25 s).

| Deck | Before: transients | Before: ngspice s | After: transients | After: ngspice s |
| --- | --- | --- | --- | --- |
| fresh | 10.02 | 944 | 2.39 | 244 |
| first shift, 20 mV | 11.65 | 1113 | 5.37 | 533 |
| 60 mV | 7.59 | 727 | 4.77 | 587 |
| 80 mV | 7.79 | 714 | 4.99 | 532 |
| 47.81 mV | 7.51 | 738 | 4.65 | 558 |
| mean of the five | 8.91 | | 4.43 | |

After the changes a started fresh search took 2.39 transients (three of the 256 starts missed), a first-shift search at a kit point 11.22 and at an added point 4.41, and a later aged search 4.65 to 4.99, and no aged bracket moved. Every value of the libraries it wrote lies within the search resolution of those of commit c048dfd, the largest difference being 0.490 ps in the fresh library and 0.246 ps in the aged ones, with the delays and slews unchanged (doc/reports/compare_libs.py), and these libraries are the committed lib/.

The pulse width of dfxtp_1 came back into the sample with its grid at 10 points (Characterisation method, Grid points), which adds 40 searches to each deck, 296 in all. In the sample run of 2026-12-22 from 05:34 UTC, in a copy of the tree on 2 cores beside grid runs on the other six, the five decks took 2.35, 5.40, 4.87, 5.06 and 4.73 transients a search (mean 4.48) and 332, 741, 527, 479 and 448 s of ngspice. Every table that the libraries held before kept its values exactly, and the 10-year validation of the pulse width passed at its 20 points, worst +0.415 ps.

The CLK to Q transients now hold the data for three settling allowances before each timed edge, and stop the run when Q starts a timed edge more than 1% of VDD off its rail (design review row 69). In the sample run of 2026-12-22 from 20:49 UTC that wrote lib/ with them, the cell_fall of dfxtp_1 at a 0.01 ns slew and 0.162 pF rose from 788.95 to 820.84 ps fresh and by 34.72 to 36.15 ps in the aged libraries. The other cell_fall entries at that load rose by 4.48 to 29.06 ps fresh (slews 0.0231 to 0.282 ns), every other delay and slew moved by at most 0.42 ps, and no constraint moved (doc/reports/compare_libs.py and a comparison of every entry against the tables of commit 44046ba). The release run of 2026-12-22 (21:39 UTC) wrote lib/release with them.

The spot check simulates one grid point of every timing_type and criterion that the sample lacks, and one CLK to Q delay of every cell (GATE to Q for dlxtp_1) at its fastest slew and largest load, fresh and at 10 years, and compares each value with lib/release (Characterisation method, Spot check). config/ci.toml names 26 points, each by its slews (and load, for a delay) in Liberty's variable names, not by table positions, so that a refined grid cannot move it, and each on the kit's index, which every refined grid keeps: the clear, the removal at 0.5 and 0.5 ns and at a 0.01 ns clock and a 1.5 ns RESET_B, the recovery and both pulse widths of dfrtp_4, the SCD and SCE setup and hold, the D hold and the clock pulse of sdfxtp_2, the D and DE setup and hold and the clock pulse of edfxtp_1, and the D to Q delay, setup_falling, hold_falling and GATE pulse of dlxtp_1, with the delay points. The recovery of dfrtp_4 and the setup_falling and hold_falling of dlxtp_1 are checked fresh only (``fresh_only`` with its reason), because the aged libraries leave them out, and the spot check fails if the 10-year library holds them after all. The planted faults latch_hold_level, recovery_level and removal_one_history are each caught on a spot value. ``[[spot.offgrid]]`` entries search constraints between the points of lib/release, both slews a third into their first interval (the slew alone for a pulse width), and compare them with its bilinear value within 4 ps: 18 entries, 32 values. Against lib/release with dfrtp_4 from its release run of 2026-12-23 (08:31 UTC), every spot value passed at 49 values, each fresh value within 0.0002 ps of the library's, the aged ones within 0.17 ps of it, and the off-grid values missed by at most 2.44 ps (the DE hold fall of edfxtp_1 at 0.0304 and 0.0508 ns), in a spot run of 2026-12-23 from 08:50 UTC beside the release's sign-off. The removal at 0.01 and 1.5 ns gave 717.88 ps fresh and 719.23 ps at 10 years, against 717.88 and 719.37 ps written, and the off-grid removal at 0.0508 and 0.0202 ns missed by -2.29 ps. A change that moves such a point runs the release again and commits lib/release and its spot errors with it.

The off-grid check is an accuracy gate. It searches the fresh setup_rising and hold_rising of dfxtp_1, rise and fall, at two slew pairs that no grid run used, placed on the written index: both slews a third of the way into their first interval, and the clock a third into its first interval with the data a tenth into its last. Each value must lie within 4 ps of the bilinear value of the freshly written build/lib/tt_025C_1v80.lib, and a miss fails the sample (`[offgrid]` in config/ci.toml).

In the CI sample run of 2026-12-21 at 03:55 UTC (2 cores), the eight values missed by at most 2.35 ps:

| Arc | Table | Clock, ns | Data, ns | Searched, ps | Library, ps | Miss, ps |
| --- | --- | --- | --- | --- | --- | --- |
| setup_rising | rise_constraint | 0.03042 | 0.05083 | 79.11 | 78.50 | +0.62 |
| setup_rising | rise_constraint | 0.03042 | 1.27500 | 237.44 | 236.93 | +0.50 |
| setup_rising | fall_constraint | 0.03042 | 0.05083 | 122.63 | 124.98 | -2.35 |
| setup_rising | fall_constraint | 0.03042 | 1.27500 | 595.05 | 594.89 | +0.16 |
| hold_rising | rise_constraint | 0.03042 | 0.05083 | -39.58 | -38.68 | -0.91 |
| hold_rising | rise_constraint | 0.03042 | 1.05000 | -150.08 | -150.06 | -0.02 |
| hold_rising | fall_constraint | 0.03042 | 0.05083 | -43.18 | -45.06 | +1.89 |
| hold_rising | fall_constraint | 0.03042 | 1.05000 | -387.39 | -387.07 | -0.33 |

`.ci/run` also installs Debian's ccache and points every build at one cache in build/ccache. The sign-off command copies the project to /var/tmp/signoff-*/ for each fault, so CCACHE_BASEDIR is /var/tmp, and a build without optimisation fills the cache before sign-off, so that a fault copy recompiles only the units its patch reaches. The tests find the source tree at run time (RIVET_SOURCE_DIR from CTest, or the current folder), since an absolute path in a compile definition would differ in every copy.

## Tools

| Tool | Use |
| --- | --- |
| ngspice 45 | every simulation, one thread per run |
| signoff | extraction of the cells, and the project's sign-off |
| OpenSTA (sta), Yosys | readers of the written Liberty, called by signoff |
| $PDK_ROOT/sky130A | the kit: Liberty headers and indices, LEF, device models (libs.tech/combined) |
| CMake, g++ | build, C++17 |
| Python 3 | doc/reports/release_report.py, which writes the release report from a release run and its sign-off (not used in CI) |
| Eigen 3.4, toml++ 3.4, CLI11 2.4, nlohmann-json 3.11, Catch2 3 | Debian packages libeigen3-dev, libtomlplusplus-dev, libcli11-dev, nlohmann-json3-dev, catch2 |

No package had to be replaced by another.
