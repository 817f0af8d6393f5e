Characterisation method
=======================

A cell is characterised at one corner and one threshold shift by one ngspice deck, or by that deck's points spread over several decks (see Deck parts), which rivet-age fills from the templates in decks/ and runs in batch mode. The deck carries every point of the cell: delay and slew points, clear points, constraint searches and capacitance measurements. Its control section sets the parameters of a point with ``alterparam``, reloads the circuit with ``reset``, runs the transient and prints each result as ``name = value``. Once a transient's measures are printed, its plot is destroyed (``destroy all``), because ngspice otherwise keeps the plot of every transient of the deck and each later one runs slower. The first part of the fresh dfxtp_1 deck of the CI sample on its refined grid (25 delay points, 128 searches of 1,275 transients and one capacitance) took 19 min 57 s and grew to about 880 MB with every plot kept, and 6 min 10 s at about 41 MB with each destroyed, with the same 5,021 printed values (comparison of 2026-12-21, 03:49 UTC, one core each). The tool reads every expected name from the log. A missing or garbled value, a failed ``.measure``, an ngspice error or a source with overlapping edges stops the run, and no table or Liberty is written from that deck.

An aged deck runs the same template on a netlist aged by one shift (see the ageing manual). Aged libraries are not simulated directly. The ageing increment of every table point is fitted against the shift over the training decks, and an aged library is the fresh one plus the fitted increment at the shift of its age (see Fit below).

Netlist and models
------------------

Every simulation uses the netlist that ``signoff extract`` writes from the kit's layout, copied unchanged to build/netlists/CORNER/CELL.sp for a fresh corner. An aged corner's netlist is the same file with a DC source in series with every PMOS gate. The device models are the kit's libs.tech/combined set, included the way the sign-off command includes them, with its solver options (``method=gear reltol=1e-3 trtol=0.15``, KLU). Each worker runs in its own folder under build/runs/ with ``set num_threads=1``.

Model-set cross-check
---------------------

At ss_100C_1v60 the combined models, which the sign-off command simulates too, are faster than the models behind the kit's ss tables, so no ss library is written (``no_library`` of the corner in the run configuration). The cross-check stands in for the kit median at that corner. It runs the delay points of each ``cross_check`` cell of the corner twice, once with the combined models and once with the kit's libs.tech/ngspice library (``.lib sky130.lib.spice ss``), on the same extracted netlist and the same deck otherwise. The tables go to build/crosscheck/CORNER/MODELS/CELL.json and never into a library.

Each point of CLK to Q cell_rise, rise_transition, cell_fall and fall_transition is compared with the kit's entry at the same input slew and load. The kit's table is read by the variable names of its lu_table_template (input_net_transition and total_output_net_capacitance), so a template that puts the load first is read correctly. A missing, garbled or ragged kit table, a template that is not defined, or a simulated point that is not on the kit's grid stops the run. The error of a point is (simulated minus kit) over kit. The median of the absolute errors over the 196 points of the libs.tech/ngspice set must be at most 10%, the bound that the sign-off command applies to extracted netlists, or ``rivet-age run`` fails. The combined set is reported beside it with no bound. Per table, the report gives the median and the point of the largest absolute error, in build/reports/crosscheck.CORNER.json.

Conditions read from the kit
----------------------------

The kit's Liberty of the corner gives the units, the delay and slew thresholds, slew_derate_from_library, the nominal process, voltage and temperature, the operating conditions, the voltage_map entries and the index values of the cell's tables. No table value is read for a library. The area comes from the SIZE statement of the kit's LEF. An input slew s from an index becomes a linear ramp whose full swing lasts s times slew_derate_from_library divided by the share of the swing between the slew thresholds (0.6 for 20% to 80%).

An arc has the tables that the kit's Liberty gives it. Of the tables that its timing type may have, the tool takes those that the kit holds for the arc, and an arc for which the kit holds none stops the run. For dfrtp_4 this gives the tables below, which are the ones the kit ships.

.. list-table::
   :header-rows: 1

   * - Arc of dfrtp_4
     - Tables
   * - CLK to Q, rising_edge
     - cell_rise, rise_transition, cell_fall, fall_transition
   * - RESET_B to Q, clear
     - cell_fall, fall_transition
   * - D, setup_rising and hold_rising
     - rise_constraint, fall_constraint
   * - RESET_B, recovery_rising and removal_rising
     - rise_constraint
   * - CLK, min_pulse_width
     - rise_constraint, fall_constraint
   * - RESET_B, min_pulse_width
     - fall_constraint (the low pulse)

Transients
----------

The clock and data sources are piecewise linear, with a 50% time and a full ramp for each of five clock edges and two data edges. An edge that a point does not measure takes the smallest ramp of the point, and every edge of a transient is therefore at least as slow as the fastest input of the point. The largest time step is 20 ps at every slew, written as ``tmax`` on every ``tran`` line because ngspice would otherwise take the print step for it, and a transient that stops short runs once more with 10 ps. The breakpoints of the sources and the solver's truncation-error control set the step during an edge, so a cap tied to the slew only added time points where nothing moved. Against min(20 ps, slew/10), the kit's points of the fresh dfxtp_1 library moved by at most 0.18 ps in delays, 0.45 ps in slews and 0.49 ps in constraints, within the fresh search resolution of 0.5 ps (lib/tt_025C_1v80.lib of commit 63dd3c3 against the CI sample run of 2026-12-21, 03:55 UTC). Each phase allows the output to settle for ``time_scale`` times (0.5 ns + 12 ns/pF times the load), where time_scale is 1 at tt_025C_1v80 and 2 at ss_100C_1v60. The planner refuses a transient in which two edges of one source overlap, or in which breakpoints of two sources lie within 0.1 ps of each other.

A cell with a clear pin has a third source, the reset (``vrst``). Its two edges (``b1`` and ``b2``, with ramps ``s1`` and ``s2``) leave its resting level ``blev`` for the other rail and return, and a search moves them by ``off`` times the factors ``kb1`` and ``kb2``. The ff group's clear must be one active-low pin (``!RESET_B``), and any other clear stops the run. The reset rests high, at its inactive level, in every point that does not use it. A cell without a clear pin has no reset source.

Data pins and side states
-------------------------

Every input that is neither the clock nor named by the ff group's clear is a data pin, and each has its own source (``vin_`` and the pin's name). In a transient one data pin at most moves: it follows the two data edges from its level ``lev_PIN`` to the other rail and back, with ``mov_PIN`` set to 1. Every other data pin stands at its ``lev_PIN`` throughout. The ff group's next_state, read as a Liberty expression of the data pins, gives the value a capture takes from the levels at the clock edge.

Where a cell has more than one data pin, its description gives each delay arc, each setup and hold of a data pin and the clock's pulse width a list ``side_states``. A state names the level of every data pin that stands still: 0, 1, or ``opposite``, the level opposite to the value that the moving pin's timed edge brings. A delay or pulse state also names the pin that moves (``D moves``), and a setup or hold moves its constrained pin. A missing list, a pin left out or named twice, a pin that is not a data pin, a level other than 0, 1 or opposite, and an opposite level in a delay state stop the run when the description is read. The planner refuses a state in which the moving pin's edge does not change the captured value, since such a transient has nothing to time (D equal to SCD for an SCE search, say). A cell with one data pin (dfxtp_1, dfrtp_4) needs no list, and its points keep the names they had. Where an arc has several states, each point is run in each, the name of the state is appended to the point's name, and the table holds the worst at each point: the slowest delay or transition, table by table, and the largest setup or hold. The delay tables' notes count how often each state was the slowest.

The states of sdfxtp_2 (next_state ``(D&!SCE) | (SCD&SCE)``):

.. list-table::
   :header-rows: 1

   * - Arc
     - Table
     - Side states searched
   * - CLK to Q, rising_edge
     - all four
     - D moves with SCE=0 and SCD at 0 or 1; SCD moves with SCE=1 and D at 0 or 1; SCE moves with D=0 and SCD=1, or D=1 and SCD=0. Six states, the slowest per table
   * - D, setup_rising and hold_rising
     - rise_constraint
     - SCE=0, SCD=0
   * - D, setup_rising and hold_rising
     - fall_constraint
     - SCE=0, SCD=1
   * - SCD, setup_rising and hold_rising
     - rise_constraint
     - SCE=1, D=0
   * - SCD, setup_rising and hold_rising
     - fall_constraint
     - SCE=1, D=1
   * - SCE, setup_rising and hold_rising
     - rise_constraint and fall_constraint
     - D=1, SCD=0 and D=0, SCD=1, the larger of the two
   * - CLK, min_pulse_width
     - rise_constraint and fall_constraint
     - D moves with SCE=0 and SCD opposite to the value D brings: a 1 is captured with SCD=0 and a 0 with SCD=1

In a hold, the timed edge is the late one, which returns the constrained pin to the level it had before the capture; rise_constraint is the hold of a rising edge. The opposite level is taken against that edge too, so the D hold of a rising edge holds SCD at 0 while the capture must keep the 0 on D. A rise_constraint of SCE is the edge that selects SCD. With D=1 and SCD=0 Q then falls at the capture, and with D=0 and SCD=1 it rises.

State and data enable
---------------------

Where next_state reads the ff group's state, as edfxtp_1's ``(D&DE) | (IQ&!DE)`` does, a setup or hold state may also set ``IQ``, the value Q holds before the timed capture. The first clock edge of the transient sets it. Every data pin has a preset level ``pre_PIN`` at that edge and moves to its ``lev_PIN`` at the preset edge ``dp`` (ramp ``qp``), 0.2 ns (times time_scale) after the clock edge has reached its rail. The planner takes the preset levels that give IQ whatever the state was before, moving as few pins from their starting levels as it can. In edfxtp_1 that is DE high and D at IQ. A delay or pulse state cannot set IQ, IQ cannot be opposite, and a state that leaves IQ unset where the captured value depends on it stops the run. In a deck of a cell whose next_state does not read the state, the data sources have no preset edge.

The DE states of edfxtp_1 are ``IQ=0, D=1`` and ``IQ=1, D=0``, so that D always differs from the kept Q, and each table holds the larger of the two. The planner refuses a DE state with D equal to IQ, because DE then moves nothing. Which DE edge each of the kit's tables means, and the rule it is judged by:

.. list-table::
   :header-rows: 1

   * - Arc and table
     - Timed DE edge
     - At a relaxed offset
     - Rule
   * - DE setup_rising, rise_constraint
     - DE rises before the clock
     - D is taken, and Q leaves IQ
     - push-out
   * - DE setup_rising, fall_constraint
     - DE falls before the clock
     - Q is kept
     - rail, at IQ
   * - DE hold_rising, rise_constraint
     - DE rises after the clock, having been low at it
     - Q is kept
     - rail, at IQ
   * - DE hold_rising, fall_constraint
     - DE falls after the clock, having been high at it
     - D is taken, and Q leaves IQ
     - push-out

The D arcs, the CLK to Q delay and the clock's pulse width of edfxtp_1 hold DE at 1, so that the cell behaves as dfxtp_1 and no state is set. Two timings differ from the other setups and holds where the state is preset, both because the master takes the other value only while the clock is low:

* In a setup, the constrained edge comes 0.5 ns (times time_scale) later, so that at the tight end the capture follows the clock's fall by more than 0.7 ns. Without it, the tight end of the DE setup fall at 10 ps slews (IQ=1) came 0.22 ns after the fall, before the master had taken D, and passed the rail rule (trial run of 2026-12-20, 20:18 UTC).
* In a hold, the constrained pin's first edge comes after the preset edge, and the clock falls only 0.5 ns (times time_scale) after that edge has ended. With DE falling as the clock fell, the DE hold rise at [1][1] (IQ=0) came out 1.25 ps above the second simulation of the tests, whose DE falls 0.8 ns before the clock falls, and the other state (IQ=1) moved by 12.4 ps when the clock fall was moved (test runs of 2026-12-20).

Deck parts
----------

A run configuration may spread each cell's deck over ``deck_parts`` decks. The points are dealt in the deck's order to the part with the least weight so far, a search weighing 12 transients and a delay point, clear state or capacitance one. Each part is the same deck with fewer points, and the measures of all parts are read together, so the tables do not depend on the split. The fresh dfxtp_1 deck at tt_025C_1v80 in six parts gave tables identical to those of the single deck (trial run of 2026-12-20, 15:48 UTC). The release run uses six parts and the CI sample two. The heaviest decks start first. A characterisation report adds up the ngspice seconds of all parts of a deck.

Grid points
-----------

A timing tool reads a table between its points, so every table with two axes, and the one-axis pulse-width tables, is refined from the kit's index before its cell is characterised. ``rivet-age grid CELL --corner CORNER`` simulates the fresh cell on the kit's index and at the midpoint of every edge and the centre of every grid cell, each search of this first round from the whole relaxed range or from its value in the start file. A midpoint whose bilinear value misses the simulated one by more than half the bound adds the midpoint of its interval to that axis. Half the bound is 2 ps for a constraint, and the larger of 1 ps and 2.5% of the simulated value for a delay or slew. A centre that misses while the four edges of its cell hold adds both midpoints. The new grid cells are judged in the same way, until every midpoint holds or an axis has 8 points (constraints) or 12 (delays and slews). The kit's points always stay.

A round adds one point to each axis, the midpoint with the largest share of the bound, and the other midpoints that missed wait for the next round, because the cells that the new point makes may ask for a worse one. The first grid run of dfxtp_1 (2026-12-21, 02:37 UTC) added every midpoint that missed in a round. It spent the last room of the clock axis of setup_rising on intervals that missed by 2 to 4 ps and left the first interval missing 4.15 ps at a 0.07125 ns clock and a 0.01 ns data slew, so setup_rising would have been left out. Adding the worst first, the second run placed 0.07125 ns instead of 0.3775 ns on that axis.

Past 8 points a constraint axis gains a point only where a midpoint still misses the whole bound of 4 ps, up to 12 points on each axis of a two-axis table and 16 on a table of one axis (the pulse widths). This second stage starts once the first adds no point to either axis of the group. In each of its rounds every present grid cell is judged again, and each axis below its limit gains the midpoint whose miss is the largest share of the whole bound, where an edge misses, or where a centre misses while the edges of its cell hold. An equal share takes the lower point. The midpoints of a cell are interpolated from its own four corners, so this judgement depends on the present index and its values alone. The midpoints that the first stage asked for in coarser cells and could not add are not carried past 8, because they spent four of the five added data points of the D setup of edfxtp_1 above 0.255 ns while its worst miss lay below (design review row 49). A delay or slew axis stops at 12 as before. The grid file gives the limits it was made under in a ``[limits]`` table (``points``, ``two_axis``, ``one_axis`` and ``delay``). A file without one was made under the first rule, 8 points on a constraint axis and 12 on a delay axis, with nothing past them.

``rivet-age grid CELL --corner CORNER --resume`` continues the committed grid file of the cell and corner. Each constraint group that the file leaves out, and whose axes have room under the limits of the run, is simulated again on its written index with every midpoint, and refined from there. Every other group is written back as the file has it. A finished first stage leaves no midpoint wanted on an axis below its limit, and the second stage reads the present cells alone, so a resume plans the same points as a run from the kit's index that measured the same values (tests/test_grid_limits.cpp, on toy tables of a knee and a diagonal kink). ``--arc PIN/RELATED_PIN/TIMING_TYPE`` restricts a resume to the groups named, so that a cell whose groups take hours can be resumed a group at a time. A resume keeps the file's first limit and delay limit, and its second limits may only grow. The file's ``runs`` list names every run that made it, oldest first.

A grid run takes the start file of its cell and corner (Starts and shared references) where the hashes match, and writes it again after each round with the value of every search run so far. A run that was stopped and started again then takes about three transients a search at the points it had already run. At its end the file keeps the values on the written index, which are the searches of the cell's fresh deck.

The tables of one arc share one index, so that the derates per input-slew index and the specify point name one slew for the whole arc. A midpoint enters the index where any table of the arc misses there, and the new cells are then judged for every table. The midpoint of an interval is rounded to 1e-9 ns (or pF), so that it survives a written index unchanged.

A search at a midpoint of the second and later rounds starts from the bilinear value of the present grid, with a bracket of twice the miss measured at the nearest midpoint of the same table plus 4 ps either side, and may move it twice. Where an entry is filled by more than one search (side states or the two captures of a pulse), the searches run from the whole range, because the bracket is centred on the worst of them. The result does not depend on the start (Checks of the method).

After the last round every midpoint of the present grid is judged against the whole bound (4 ps, or 2 ps and 5%). An arc with a midpoint past it is left out of the written library and listed on signoff/pending by name with the miss. The grid file, grids/CELL.CORNER.toml, names the command and the run in its first lines and gives, per arc, the index, the points added on each axis, the worst midpoint miss on the kit's index and on the written one, the reason an arc is left out, and for every added point the bilinear value of the grid it refined and the miss measured there. Every deck of that cell and corner plans on it: fresh, training, validation and spot. A fresh search at an added point starts from that bilinear value with twice that miss plus 4 ps either side, and a kit point searches its whole relaxed range. An arc that is left out is planned in no deck. A cell and corner without a grid file plans on the kit's index and prints that it does. The run report is build/reports/grid.CELL.CORNER.json.

The grid run of dfxtp_1 at tt_025C_1v80 of 2026-12-21, 03:00 UTC (report "Grid of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80") took 13.7 min on 6 workers and 4,533 s of ngspice in six rounds. The CLK to Q tables keep the kit's 7 by 7 index, since every midpoint held its half bound (worst 8.08 ps on cell_fall, within 2.5% of the value). setup_rising and hold_rising reached 8 by 8. Their worst midpoint misses fell from 25.18, 17.14, 16.74 and 15.16 ps on the kit's index (setup rise and fall, hold rise and fall) to 2.83, 3.06, 2.14 and 2.77 ps. The CLK pulse width reached 8 points, and its fall_constraint still misses by 6.34 ps at 0.163125 ns, between 0.1325 and 0.19375 ns. From 0.19375 ns up both pulse widths are the narrowest full-swing pulse of the clock's ramp (0.3239 ns at 0.19375 ns, 2.501 ns at 1.5 ns), and below it the cell's own, so the table has a kink in that interval that halving does not remove. At that limit min_pulse_width was left out of the dfxtp_1 library at tt_025C_1v80, until the resumed run below refined it past 8 points.

The grid runs of dfrtp_4 (07:43 UTC, 61.8 min on 3 workers, 10,800 s of ngspice) and edfxtp_1 (08:20 UTC, 89.2 min on 5 workers, 26,338 s) of 2026-12-21 refined every constraint axis to the limit of 8 points (reports "Grid of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80" and "Grid of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80"). CLK to Q kept the kit's 7 by 7 index in both, and the clear arc of dfrtp_4 reached 9 by 9, its worst midpoint falling from 20.03 to 6.46 ps, within 5% of the value. The D setup and hold and the removal of dfrtp_4 hold the whole bound, their worst misses falling from between 16.30 and 25.85 ps on the kit's index to between 2.39 and 3.95 ps. Its recovery_rising still misses by -4.96 ps (43.96 ps on the kit's index), and its two pulse widths by -8.78 and -4.88 ps, so those three arcs were left out at that limit. edfxtp_1 keeps no constraint arc: D setup and hold miss by -4.66 and +4.94 ps, DE setup and hold by -9.36 and -6.01 ps, and the CLK pulse width by -7.32 ps at that limit (design review row 49). The edfxtp_1 searches took 8,965 transients in the last round against 3,035 for dfrtp_4, because every DE entry is searched in both of its side states from the whole range. The grid run of sdfxtp_2 (07:43 UTC, 159.0 min on 3 workers, 28,370 s, report "Grid of sky130_fd_sc_hd__sdfxtp_2 at tt_025C_1v80") kept CLK to Q on the kit's index and brought D setup and SCD setup and hold within the bound (worst 3.72 ps, against 16.22 to 24.89 ps on the kit's index). Its D hold (-4.13 ps), SCE setup (-7.12 ps) and hold (-5.63 ps) and CLK pulse width (-4.15 ps) still missed and were left out at that limit. The grid run of the latch dlxtp_1 (14:28 UTC, 8.1 min on 5 workers, 2,263 s, report "Grid of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80") kept both delay arcs on the kit's 7 by 7 index and brought hold_falling to 8 by 8 within the bound. Its setup_falling (-4.04 ps) and GATE pulse width (-4.63 ps) still missed and were left out at that limit.

The resumed grid runs of 2026-12-22 continued the left-out groups under the limits past 8 points, each cell in its own copy of the tree, and a cell's later run resumed the file of its earlier one (reports "Grid of CELL at tt_025C_1v80"). Every group below holds the whole bound on its written index. The miss at 8 points is the one the first grid run measured.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Points
     - Miss at 8 points, ps
     - Worst miss written, ps
     - Run, UTC
   * - dfxtp_1
     - CLK min_pulse_width
     - 10
     - -6.34
     - 3.90
     - 05:30, 1.5 min on 2 workers, 163 s of ngspice
   * - dfrtp_4
     - RESET_B recovery_rising
     - 9 by 9
     - -4.96
     - 3.56
     - 05:30, 17.4 min on 2 workers, 2,055 s (with the two rows below)
   * - dfrtp_4
     - CLK min_pulse_width
     - 10
     - -8.78
     - 3.66
     - 05:30
   * - dfrtp_4
     - RESET_B min_pulse_width
     - 9
     - -4.88
     - 1.95
     - 05:30
   * - dlxtp_1
     - D setup_falling
     - 8 by 8
     - -4.04
     - 3.96
     - 05:30, 27.5 min on 1 worker, 1,647 s (with the row below)
   * - dlxtp_1
     - GATE min_pulse_width
     - 9
     - -4.63
     - 1.22
     - 05:30
   * - sdfxtp_2
     - D hold_rising
     - 9 by 9
     - -4.13
     - 3.45
     - 05:35, 32.6 min on 2 workers, 3,849 s (with the row below)
   * - sdfxtp_2
     - CLK min_pulse_width
     - 10
     - -4.15
     - 1.71
     - 05:35
   * - edfxtp_1
     - D setup_rising
     - 9 by 9
     - -4.66
     - 3.25
     - 05:53, 20.2 min on 3 workers, 3,500 s (with the row below)
   * - edfxtp_1
     - CLK min_pulse_width
     - 11
     - -7.32
     - 1.71
     - 05:53
   * - edfxtp_1
     - D hold_rising
     - 9 by 9
     - +4.94
     - 2.91
     - 06:13, 16.3 min on 4 workers, 3,755 s
   * - sdfxtp_2
     - SCE setup_rising
     - 10 by 12
     - -7.12
     - 3.91
     - 06:13, 166.5 min on 2 workers, 18,693 s (with the row below)
   * - sdfxtp_2
     - SCE hold_rising
     - 8 by 9
     - -5.63
     - 3.43
     - 06:13
   * - edfxtp_1
     - DE setup_rising
     - 10 by 11
     - -9.36
     - 3.93
     - 06:33, 130.0 min on 4 workers, 29,919 s (with the row below)
   * - edfxtp_1
     - DE hold_rising
     - 12 by 12
     - -6.01
     - 3.88
     - 06:33

Once the removal of dfrtp_4 was searched in both reset histories, its group was simulated again on its written index by a resume that named it (``--resume --arc RESET_B/CLK/removal_rising``, 2026-12-23 08:25 UTC, 4.8 min on 6 workers, 1,456 s of ngspice). A midpoint between the RESET_B slews of 0.01 and 0.07125 ns missed by 4.73 ps, so 0.040625 ns was added, and the 8 by 9 index holds the bound with a worst miss of 3.93 ps.

The setup_falling of dlxtp_1 gained no point. Simulated again on the same 8 by 8 index, its worst midpoint lay at 3.96 ps, where the first run had measured -4.04 ps, because each search ends anywhere within its 0.5 ps resolution. The D and recovery groups needed one point on each axis past 8, the SCE and DE groups up to four, and each pulse width one to three, the first of them at the midpoint where the first run had left it out.

The midpoints that refine a grid do not test it. The CI sample therefore searches the fresh setup_rising and hold_rising of dfxtp_1, rise and fall, at two slew pairs placed on the written index, both slews a third of the way into their first interval, and the clock a third into its first interval with the data a tenth into its last. A grid cell whose two axes miss with opposite signs cannot pass by cancelling at unequal fractions. Each value is compared with the bilinear value of build/lib/tt_025C_1v80.lib within 4 ps, and a miss fails the run (``[offgrid]`` in config/ci.toml, report build/reports/offgrid.tt_025C_1v80.json).

Delay and slew
--------------

One transient per index pair of input slew and load captures a 1 and then a 0. The flip-flop first captures a 0, the data rises after the falling clock edge, the second rising edge is timed for cell_rise and rise_transition, the data falls, and the third rising edge is timed for cell_fall and fall_transition. Delays run from the clock's 50% point to the output's, and transitions between the 20% and 80% points. The data stands for three settling allowances and a nanosecond (times time_scale) before each timed edge, and the output must start each timed edge within 1% of VDD of its rail and end within 10% of its last rail, or the run stops with the arc, its slew and load named. With one settling allowance and a nanosecond, Q stood 4.49% of VDD short of its rail before the timed fall of dfxtp_1 at a 0.01 ns slew and 0.162 pF, and that cell_fall came out at 789.2 ps against 820.9 ps from the rail (tests/test_delay_rail.cpp, the hand deck of 2026-12-22 at 3.6 and 18 ns after Q rose). With three allowances every delay point of the five built cells on their grids starts within 0.005% of VDD of its rail, and the latch's D to Q within 0.03% (probe run of the delay, D to Q and clear points of 2026-12-22, 20:42 UTC, fixture netlists). The last phase runs 0.5 ns (times time_scale) past the settling allowance, because the fall of dfrtp_4 at 10 ps and 0.5 fF takes 465 ps to its 50% point and was still at 0.92 V at the end of the shorter phase (release run of 2026-12-20, first attempt). The fresh dfxtp_1 library is unchanged by it.

The latch dlxtp_1 times GATE to Q (rising_edge) with the same transient, GATE in the place of the clock. D moves while GATE is low, so that each rising GATE edge passes a new value. Its D to Q arc (combinational, positive_unate) has a transient of its own: GATE rises once and stays high, D rises and then falls with the point's slew, and the delays run from the D edge's 50% point. Q is given 1 ns (times time_scale) past the settling allowance before it is checked at its high rail, because its rise at a 10 ps slew and 61 fF was still at 1.55 V without it (trial run of 2026-12-21, 14:16 UTC).

Clear
-----

The clear arc of dfrtp_4 (Q from RESET_B, timing_type clear, positive_unate) has cell_fall and fall_transition only, because a clear can only take Q low. One transient is run per index pair of RESET_B slew and load and per side state of the clock and the data, and every edge of the transient has the point's slew. The flip-flop first captures a 1 with D high at the first clock edge. The side state is then set, and RESET_B falls.

.. list-table::
   :header-rows: 1

   * - Side state
     - CLK
     - D
   * - clk0_d0
     - falls after the capture
     - falls
   * - clk0_d1
     - falls after the capture
     - stays high
   * - clk1_d0
     - stays high
     - falls
   * - clk1_d1
     - stays high
     - stays high

The delay runs from the 50% point of RESET_B to that of Q, and fall_transition from Q's 80% point to its 20% point. Q must stand within 10% of VDD of its high rail before the reset edge and within 10% of ground at the end, or the run stops, since there was no clear to time. Each table takes the slowest side state at each point, table by table, so that the delay and the transition of one point may come from different states. The tables' notes count how often each state was the slowest.

Constraint criteria
-------------------

A constraint is searched as the least passing offset ``off`` between the constrained and the related edge, larger offsets being more relaxed. Each transient is judged by one of three rules, each of which reads a value on both sides of the boundary. Only the push-out rule times the output, and only on the passing side. The deck's ``rule`` parameter selects them as 0, 1 and 2, in the order of the table.

.. list-table::
   :header-rows: 1

   * - Rule
     - An offset passes when
   * - push-out
     - the output lies within 10% of VDD of its expected rail at the read time, and its delay from the capture edge (the last crossing of 50% before the read) is at most 1.10 times the delay at the relaxed end, the kit's violation_delay_degrade_pct
   * - rail
     - the output's maximum, or its minimum for a high rail, from the capture edge until 2 ns (times time_scale) past the read time stays within 10% of VDD of the rail
   * - level
     - the output lies within 10% of VDD of its expected level at the read time, whatever its delay

The rail rule watches past the read because a master that resolves late can move the output after it, and a window that ends at the read misses that edge. The transient runs on to the end of the window.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Waveform
     - Rule
     - Relaxed and tight ends
   * - setup_rising
     - the flip-flop holds the old value, the data moves at a fixed time, and the capture edge follows it by off
     - push-out
     - clock and data half-ramps plus 1 ns, and minus the half-ramps and 0.5 ns (times time_scale)
   * - hold_rising
     - the data leaves the old value before the capture and returns off after it
     - push-out
     - half-ramps plus 0.5 ns, and minus half-ramps and 1 ns
   * - recovery_rising (RESET_B), rise_constraint
     - the reset is asserted (low) from the start with D held high, it is released at a fixed time, and the capture edge follows by off, after which Q must rise
     - push-out
     - as setup_rising, with the reset's half-ramp in place of the data's
   * - removal_rising (RESET_B), rise_constraint
     - D is high and Q captured high, the reset falls and clears Q, the capture edge comes, and the reset rises off after it, so that Q must stay at its low rail. Each point is searched in two reset histories, with the reset falling as the clock falls and with it falling once the clock has been low for 0.2 ns, and the table keeps the larger
     - rail
     - as hold_rising
   * - min_pulse_width (CLK), rise_constraint
     - a high pulse of width off after the master has taken new data
     - push-out
     - the ramp plus 1 ns, and a full-swing pulse (the ramp plus 1 ps)
   * - min_pulse_width (CLK), fall_constraint
     - a low pulse of width off lets the master take data that moved while the clock was high
     - push-out
     - as the high pulse
   * - min_pulse_width (RESET_B), fall_constraint
     - D is high, Q captured high and CLK low for 1 ns (times time_scale), then a low reset pulse of width off, after which Q must be low at the read
     - level
     - as the clock pulse
   * - setup_falling (dlxtp_1)
     - GATE is high and Q follows D at its old value, D moves at a fixed time, and GATE falls off after it, after which Q must hold the new value
     - push-out, with the delay timed from the D edge
     - GATE and D half-ramps plus 1 ns, and minus the half-ramps and 0.5 ns
   * - hold_falling (dlxtp_1)
     - GATE is high and Q follows D at its old value, GATE falls at a fixed time, and D moves off after it
     - rail, watched from the GATE fall
     - half-ramps plus 0.5 ns, and minus half-ramps and 1 ns
   * - min_pulse_width (GATE), rise_constraint
     - GATE opens and shuts on the old D, D moves while GATE is low, and a high pulse of width off must pass the new value to Q
     - push-out, with the delay timed from the GATE rise
     - as the clock pulse

The latch's constraints act on the closing edge of GATE, and its index_1 is the GATE slew and its index_2 the D slew. Setup keeps the D edge fixed and moves the GATE fall, so that the D to Q delay is timed from a fixed edge, and hold keeps the GATE fall fixed and moves the D edge. The latch hold is judged by the rail rule, as the second review of the plan asked (case 2), because Q can cross half the supply and recover before the read. On the fixture netlist of dlxtp_1 at tt_025C_1v80 (kit's index, trial runs of 2026-12-21 about 14:05 UTC), the rail rule placed the hold of a rising D 1.87 ps later than the level rule at 0.01 ns slews and 3.57 ps later at 1.5 ns slews, where the review had measured 1.9 and 3.7 ps. The GATE pulse is searched with a 1 and with a 0 passed, and the table holds the wider. At 0.01 ns its boundary is set by the push-out: a pulse 0.5 ps narrower than the searched 178.15 ps still leaves Q holding the 1, with a delay 10.4% over that of a wide pulse (tests/test_latch.cpp).

Recovery and removal are timed like setup and hold, with RESET_B as the constrained pin. Their index_1 is the CLK slew and their index_2 the RESET_B slew. A removal offset fails when the capture sets Q against the reset. The removal depends on when the reset fell, because the charge left on the floating nodes of the NMOS stacks in the master's reset feedback and the slave's NAND moves the race between the master's reset and the slave's opening. Each removal point is therefore searched twice, with the reset's falling 50% point 6 ps before the clock's (0.5 ns after the clock's rise, times time_scale) and with the reset starting to fall 0.2 ns after the clock is fully low, and the table keeps the larger, as the clock pulse widths keep the wider of their two captures. In the fresh run of dfrtp_4 of the release run of 2026-12-23 (08:31 UTC), the reset falling after the clock gave the larger removal at 23 of the 72 points, by up to 5.39 ps at a 0.01 ns clock and a 1.5 ns RESET_B, and the reset falling with the clock at the other 49, by up to 7.14 ps at 1.5 and 1.5 ns. At a 0.01 ns clock and a 1.5 ns RESET_B the two histories give 712.49 and 717.88 ps, and a deck written apart from the planner places each boundary within 0.25 ps of its search (tests/test_removal.cpp, test run of 2026-12-23, 08:41 UTC). The RESET_B pulse width is the narrowest low pulse that clears Q from high and leaves it low.

Setup, hold, recovery and removal keep the constrained edge fixed and move the capture edge, so that each transient ends a little after the capture. A clock pulse width is searched with a 1 and with a 0 captured, and the table holds the wider. A pulse cannot be narrower than its own edges, so where the cell passes the full-swing pulse, that width is written and listed in the tables' notes. This holds for the clock and the reset pulse alike.

A search from the whole range first runs the relaxed end, which must pass and gives the reference delay, then the tight end, which must fail, and then halves the bracket until it is 0.5 ps wide. A fresh search without a start (see Starts and shared references) takes the whole range between its ends, and it may take 20 transients in all. A search that exceeds that count, whose relaxed end fails or whose tight end passes prints ``failed``, and the run stops. The value written is the passing end of the last bracket.

An aged search starts near the value it expects. The first training shift of a cell starts each point from its fresh value, with a bracket of 20 ps plus dVth/VDD times the full-swing ramp of the slower pin either side, because at a slow ramp the ageing moves the switching point along the ramp. Every later shift starts from the fresh value plus the increment that the first training shift predicts (a line through zero), with a bracket of a quarter of that increment or 2 ps either side, whichever is larger. The relaxed end still runs first for the reference delay, then the two ends of the bracket. An end that passes where it must fail, or the reverse, moves the bracket by its own width, twice at most. An end that still misses after the second move sends the bracket on to the end of the range on the side it has shown: from the last failing end to the relaxed end, which passed first, or from the tight end, which runs next, to the last passing end. The search then halves the bracket to 0.25 ps. A start that misses therefore costs transients and never ends the search. Every aged search may take 22 transients, and one whose bracket is halved before its ends are tried the halvings of that bracket on top (Starts and shared references): the reference, both ends and two moves are five, and narrowing a range of up to 4 ns to 0.25 ps takes the tight end and 14 halvings more. Before this rule an aged search stopped after its second move, and later aged searches had a count of 12 and the first aged search one of 20. The fallback was added for dlxtp_1, whose hold fall at a 1.0 ns GATE and a 0.75 ns D slew first falls and then rises with the shift (design review row 51): the line through its 20 mV increment put the 80 mV bracket near 53.5 ps, and the boundary lies at 64.32 ps. In the release run of 2026-12-21 (20:03 UTC), as in the trial run of dlxtp_1 alone before it (19:52 UTC), the aged decks of dlxtp_1 at 60, 80 and 47.81 mV moved brackets 26, 31 and 21 times and no bracket of the four flip-flops moved. One search went on to the range's end, that hold fall at 80 mV, which ended at 64.30 ps in 17 transients. The first aged search of a point has no prediction, and its bracket at a slow ramp is wide (at 20 mV it spans 95.6 ps at tt_025C_1v80 and a 1.5 ns slew, and 248 ps at ss_100C_1v60 and a 5 ns slew). Each point's searched value is kept in the tables' ``searches`` by its deck name, because a pulse-width table keeps only the wider of its two captures.

ngspice can stop a transient short with "timestep too small" at an ordinary clock breakpoint. The search notices a transient whose last time point falls short of its stop time and runs it once more with half the largest step. A second stop ends the search as failed. Such runs are counted as ``transients_run_again`` in the characterisation reports (build/reports/characterise.*.json) and are not counted against a search's limit.

Starts and shared references
----------------------------

The time of a run is the number of its transients, and most of them narrow a wide bracket, so a search starts from the best value known before it runs. A fresh run of a cell on its grid file writes a start file beside it, grids/CELL.CORNER.starts.toml, which holds the result of every search under its arc, table, side state or capture, and slews. Each side state of an SCE or DE entry and each capture of a pulse width therefore keeps its own value. A library table keeps only the worst of them and is never used as a start (design review row 53). The file also holds FNV-1a content hashes of the netlist, of the model files that the models block includes (every nested ``.include``, and ``.lib`` lines that name a section), and of the deck and search templates. A fresh run takes its starts only where all three match its own and the file names its cell and corner. Otherwise it searches from the whole range and prints why, as a run with ``--netlist`` does. A file that is garbled, lacks a hash or gives a search twice is not used either. A search that the file lacks runs as it would without one, and the run prints how many did.

A search with a start tries its value and the offset 0.5 ps below it. When the value passes and the offset fails, the search ends after those two transients. When the value fails, the search goes on between the value and the relaxed end, and when the offset passes, between the tight end, which runs next, and the offset. A start that no longer holds therefore costs transients and never changes a value. The count stays at 20 (design review row 54). The hashes do not cover the planner's waveforms, so a change of phases in the code leaves the starts in use until the next fresh run rewrites them, at the cost of transients only.

The reference delay of the push-out rule is shared within a deck part by the searches of one arc, table, side state and related-pin slew, whose delay runs from the capture edge at the deck's lightest load. The first such search of a part times it at its relaxed end, and the others take it (``r_shared_N`` in the deck). A search that takes a reference tries its relaxed end only when its bracket reaches it, and a deck whose reference was never timed fails with an ngspice error. The latch's setup_falling times D to Q from the D edge, whose delay the kit gives as 195.7 ps at a 0.01 ns D slew and 531.1 ps at 1.5 ns, so each of its points times its own (design review row 55). The rail and level rules need no reference and run the relaxed end only when their bracket reaches it. At a dfxtp_1 setup with a 0.5 ns clock slew, the references at data slews of 0.01 and 1.5 ns differed by 0.028 ps, and a search on the shared one gave the same value as a hand deck that times its own (tests/test_reference.cpp).

The first aged shift runs in two waves. The kit points of every deck run first, from the ramp bracket of Constraint criteria. Each added point of the grid then starts from its fresh value plus the bilinear value of the increments that the kit points around it took, over the kit's index, with the bracket of a later shift (a quarter of that increment or 2 ps either side). Where that bracket misses, the search falls back to the ramp bracket, and past that to the end of the range. Predicted and neighbour brackets are halved before their ends are tried (lazy ends), because at the later shifts a quarter of a large increment makes many of them wider than 4 ps, and their ends seldom miss. Once the halving reaches an end that no transient has tried, that end runs, and an end that misses moves the bracket as before. A miss then costs the halvings already run, which are added to the count of that search. The count that the code enforces for an aged search is therefore 22 transients plus the halvings of its lazy bracket to 0.25 ps: 26 for the 4 ps bracket of a later shift, 28 for a 13.5 ps one, and 22 where the bracket is not lazy (the ramp bracket of the first shift). A toy search of the production template, each with its own reference and its boundary 30 ps past a predicted bracket (tests/test_search.cpp, design review row 66), took 22 transients above and 23 below a 4 ps bracket at tt_025C_1v80's largest slews (1.5 ns, range -3.0 to 3.5 ns), 24 above and 25 below at ss_100C_1v60's (5 ns and a time scale of 2, range -9.33 to 10.33 ns), and 24 and 25 from a 13.5 ps bracket at tt, each with its boundary found, and each stopped at its count, with the run naming the search and its limit, when allowed one transient fewer than it took. A search that stops at its count, fails at its relaxed end, passes at its tight end or cannot time its delay prints ``failed``, and the run stops with the search, its count and the reason named.

Deck signatures
---------------

What decides a cell's values is the text of its decks, which the deck templates, the waveform and measure code, the grid file, the stress fractions, the netlist and the models all shape. The start-file hashes cover the netlist, the models and the templates, and miss the waveform code, where the CLK to Q phases of design review row 69 were changed (design review row 64). Each deck therefore has a signature: the FNV-1a hash of its whole text in one part, with every search's start, bracket, fallback bracket, lazy ends, moves and transient limit written as names (``{start_lo}``, ``{max_transients}``), every aged search started from a fresh value whose number the names hide, and every ``.include`` or sectioned ``.lib`` line naming the content hash of its file and of everything that file includes in place of its path. Starts change the transients a search takes and never its value, so they leave the signature as it is, while a phase, a measure, a grid point, a stress fraction, a netlist or a model file changes it. A cell's decks in a release are the fresh deck, each training shift and each validated age of each corner that writes a library, seven at tt_025C_1v80.

Every run writes build/reports/decks.toml, the deck record: the run (``rivet-age run FILE of DATE, TIME UTC``), and for each cell and corner the run that made its tables, the ngspice hours of its decks there (from the phase reports) and the signature of each deck. The release copies it into lib/release/decks.toml with the libraries, and the release report (doc/reports/release_report.py) lists it and sums, per corner, the hours of the runs that it names for the cells of lib/release, which is the figure that the release bound is judged on (design review row 67).

``rivet-age run config/release.toml --cells CELL ...`` runs those cells and carries the configuration's others from lib/release. Before it simulates anything, it extracts each carried cell, runs its stress deck, writes its aged netlists, generates each of its decks without running them and compares their signatures with lib/release/decks.toml. It stops, naming every cell that cannot be carried and each of its decks that changed, was added or is no longer run, when a signature differs or the record lacks the cell, and when the record itself is missing or garbled. A carried cell's Liberty group is copied byte for byte from lib/release's library of each corner into the one written, in the configuration's order of cells, and its derate files from lib/release/derates. Its record is carried into the new deck record, so its hours still count, and ``spot --record`` keeps the recorded fit error of its spot points, since build/ holds no direct run of it. A cell that is not carried is validated and written as in a whole release. A change of the signature's own definition changes every signature without changing any deck, so it lands with the record written again by ``rivet-age record`` from the build/ of the release run (as lib/release/decks.toml was on 2026-12-22 at 23:44 UTC, after the include hashing was simplified), or with a whole release.

Before the CI sample runs, ``rivet-age starts config/ci.toml`` extracts its cell and prints whether its start file matches the tree, and a last line that says so plainly (design review row 68), so that a change of a hashed file lands with the start files that it cancels, made again by fresh runs.

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and apply when their parts are built.

* The disabling GATE edge of dlclkp_2 is to be judged by the rail rule of Constraint criteria, whose window runs from the related edge to 2 ns (times time_scale) past the read time, as the latch hold of dlxtp_1 is.
* SDF: every IOPATH value, per instance and edge, is compared at every corner and age with the delay that OpenSTA computes from the same Liberty before read_sdf, within 1 ps.

Fit
---

The training decks run at the shifts of ``training_mV`` in the run configuration (20, 60 and 80 mV). At every point of every delay, slew and constraint table, and for each pin capacitance, the increment aged minus fresh is fitted as b1 dV + b2 dV^2 by least squares (Eigen, column-pivoting QR) over the training shifts. The fit passes through zero, so that the fresh value is kept exactly. A ratio of aged to fresh is not fitted, because a fresh delay near zero makes it diverge. A training table that is missing, of another cell or corner, of another shape or without a value stops the run.

An aged library (rivet_age_CORNER_AGE) is the fresh tables plus the fitted increment at the age's shift (32.57, 39.12 and 47.81 mV for 1, 3 and 10 years). Then an aged setup or recovery below the fresh one is raised to the fresh value, and every raised point is written to build/reports/floor.CORNER_AGE.json. Hold and removal are not raised.

Each aged library comes with a derate file, build/derates/CORNER/CELL.AGE.tcl, which an STA script can source. It holds a Tcl dictionary ``rivet_age_derates``, keyed by cell and aged corner, with b1 and b2 of every point, the increment at the age's shift in ps, and per input-slew index the late (greatest) and early (least) aged-to-fresh ratio of the delay tables and of the slew tables. A point enters a ratio only where its fresh value is at least 10 ps, fresh and aged have the same sign, and the increment is at most half the fresh value. Every other point is counted and carries its increment in ps. A constraint arc gives its greatest and least increment in ps per related-pin slew index. A setup or recovery increment below zero is written as zero and listed under ``floored``, as the floor does in the Liberty.

Validation
----------

Each age listed under ``validate`` of a corner (the 10-year age in the CI sample; 1, 3 and 10 years in the release, at 32.57, 39.12 and 47.81 mV) is also simulated directly, and ``rivet-age validate`` compares every point of the fitted tables, before the floor, with that run. It fails, and the run with it, when any point misses a bound. The report gives the worst point of each age, the one that uses the greatest share of its limit over every cell and class (``worst`` in build/reports/validate.CORNER.json, and a list at the end of its text). A corner whose run configuration sets ``leave_out_misses`` (tt_025C_1v80 of the release, never the CI sample) leaves each arc with a missed point out of the library and derate file of the age at which it missed instead, and keeps it in the fresh library, whose tables are simulated directly. The report names each such arc with its age, its failed points and the point that uses the greatest share of a limit (``left_out``). The run then fails unless signoff/pending has a row ``plan:validate:CELL/CORNER_AGE/ARC`` for each arc left out at each age (for example plan:validate:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80_10y/D/GATE/hold_falling), and fails as well on such a row for an arc of a cell it ran that passed. Validation therefore runs before the libraries are written, and ``rivet-age write`` of an aged corner that leaves out its misses reads the arcs from that report and refuses to write when the report is missing or its validation failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
   * - aged delay and slew
     - 5% of the direct value or 2 ps, whichever is larger
   * - aged setup, hold, recovery, removal and pulse width
     - 4 ps
   * - fitted increment against the direct increment, delay and slew
     - 20% or 0.5 ps
   * - fitted increment against the direct increment, constraints
     - 25% or 1 ps

The increment bound is the one that a table without ageing fails, since CLK to Q of dfxtp_1 grows by only a few percent in 10 years. The report gives, per class (delay, slew, setup, hold, recovery, removal and pulse width), the point that uses the greatest share of its limit, in build/reports/validate.CORNER.json and build/reports/validate_CORNER.rst. Recovery, removal and pulse widths are judged with the constraint bounds, and the clear tables as delay and slew. Pin capacitances are fitted but not judged at the unseen shift.

Spot check
----------

The cells outside the CI sample are characterised only in the release run, whose configuration is config/release.toml (dfxtp_1, dfrtp_4, sdfxtp_2, edfxtp_1 and dlxtp_1 at tt_025C_1v80, with ss_100C_1v60 without a library), and its libraries are committed under lib/release/. So that a change to one of their criteria cannot pass CI unseen, ``rivet-age spot config/ci.toml`` simulates one grid point of every timing_type and criterion that the sample lacks, and one CLK to Q delay of every cell, and compares each with lib/release. It reads ``[spot]`` of the configuration, which names the corner (tt_025C_1v80), the age (10y), the library folder (lib/release), the file of fit errors (lib/release/spot_errors.tt_025C_1v80.toml), and one ``[[spot.point]]`` per table entry. config/ci.toml holds these points. A point is named by the values of its table's index variables, in Liberty's names (input_net_transition and total_output_net_capacitance for a delay, related_pin_transition and constrained_pin_transition for a constraint), not by positions, because a grid run renumbers the index. The check finds each value on the index the spot deck plans and on the index of the library, and fails with the file and line of the point when a value is on neither, when the point names a variable its table lacks or leaves one out, or when a value is not a number from 0. Every point below lies on the kit's index, which a refined grid keeps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Table
     - Slews (and load), ns (pF)
   * - dfrtp_4
     - Q/RESET_B/clear
     - cell_fall
     - input_net_transition 0.0531329, total_output_net_capacitance 0.0166006
   * - dfrtp_4
     - RESET_B/CLK/removal_rising
     - rise_constraint
     - 0.5 and 0.5
   * - dfrtp_4
     - RESET_B/CLK/removal_rising
     - rise_constraint
     - 0.01 and 1.5, where the reset falling after the clock gives the larger removal
   * - sdfxtp_2
     - SCD/CLK/setup_rising
     - rise_constraint
     - 0.5 and 0.5
   * - sdfxtp_2
     - SCD/CLK/hold_rising
     - fall_constraint
     - 0.5 and 0.5
   * - dlxtp_1
     - Q/D/combinational
     - cell_rise
     - input_net_transition 0.122474, total_output_net_capacitance 0.0234143
   * - dlxtp_1
     - D/GATE/hold_falling
     - rise_constraint
     - 1.5 and 1.5, fresh only
   * - dfxtp_1
     - Q/CLK/rising_edge
     - cell_fall
     - input_net_transition 0.01, total_output_net_capacitance 0.162058
   * - dfrtp_4
     - Q/CLK/rising_edge
     - cell_fall
     - input_net_transition 0.01, total_output_net_capacitance 0.551157
   * - sdfxtp_2
     - Q/CLK/rising_edge
     - cell_fall
     - input_net_transition 0.01, total_output_net_capacitance 0.308543
   * - edfxtp_1
     - Q/CLK/rising_edge
     - cell_fall
     - input_net_transition 0.01, total_output_net_capacitance 0.171214
   * - dlxtp_1
     - Q/GATE/rising_edge
     - cell_fall
     - input_net_transition 0.01, total_output_net_capacitance 0.160227
   * - dfrtp_4
     - RESET_B/CLK/recovery_rising
     - rise_constraint
     - 0.5 and 0.5, fresh only
   * - dfrtp_4
     - CLK/CLK/min_pulse_width
     - rise_constraint
     - related_pin_transition 0.01
   * - dfrtp_4
     - RESET_B/RESET_B/min_pulse_width
     - fall_constraint
     - related_pin_transition 0.01
   * - sdfxtp_2
     - D/CLK/hold_rising
     - fall_constraint
     - 0.5 and 0.5
   * - sdfxtp_2
     - SCE/CLK/setup_rising
     - rise_constraint
     - 0.5 and 0.5
   * - sdfxtp_2
     - SCE/CLK/hold_rising
     - fall_constraint
     - 0.5 and 0.5
   * - sdfxtp_2
     - CLK/CLK/min_pulse_width
     - rise_constraint
     - related_pin_transition 0.01
   * - edfxtp_1
     - D/CLK/setup_rising
     - rise_constraint
     - 0.5 and 0.5
   * - edfxtp_1
     - D/CLK/hold_rising
     - fall_constraint
     - 0.5 and 0.5
   * - edfxtp_1
     - DE/CLK/setup_rising
     - fall_constraint
     - 0.5 and 0.5
   * - edfxtp_1
     - DE/CLK/hold_rising
     - rise_constraint
     - 0.5 and 0.5
   * - edfxtp_1
     - CLK/CLK/min_pulse_width
     - rise_constraint
     - related_pin_transition 0.01
   * - dlxtp_1
     - D/GATE/setup_falling
     - rise_constraint
     - 0.5 and 0.5, fresh only
   * - dlxtp_1
     - GATE/GATE/min_pulse_width
     - rise_constraint
     - related_pin_transition 0.01

The constraint slews are related_pin_transition, then constrained_pin_transition. A point may be checked fresh only, with its reason given as ``fresh_only``: the hold of dlxtp_1, whose arc the aged libraries leave out because its fit missed (Validation). The check then fails when the 10-year library holds that point after all, so that the reason cannot outlive its cause, and such a point needs no fit error. The hold of dlxtp_1 stands at the slowest slews, where Q leaves its held rail and comes back before the read, so that a hold judged by the level at the read alone lies 3.57 ps lower (-32.59 against -29.02 ps, the planted fault's command run on a patched copy, 2026-12-21, 21:16 UTC); the planted fault latch_hold_level does that, and its command runs ``rivet-age spot tests/cases/spot/latch_hold_fault.toml --fresh``, a spot configuration of that point alone.

The CLK to Q points (GATE to Q for dlxtp_1) stand at the fastest slew and the largest load of each cell, where a fall timed from a level short of the rail was most in error (design review row 69). The recovery of dfrtp_4 and the SCE, DE, pulse-width and other points below the first seven came back with the release run of 2026-12-22 (21:39 UTC), which wrote the groups that the grid runs past 8 points had brought within their bound; each two-axis point lies at 0.5 and 0.5 ns and each pulse width at 0.01 ns, below its knee. The recovery of dfrtp_4 and the setup_falling of dlxtp_1 are checked fresh only, because their fits missed at every age. The planted fault recovery_level, which judges recovery by the level of Q alone, is caught on the recovery point: its command runs ``rivet-age spot tests/cases/spot/recovery_fault.toml --fresh``, and the patched copy searched -466.93 ps against the -204.81 ps of lib/release (2026-12-22, 23:21 UTC). Off-grid entries of every returned check lie a third into the first interval of each refined axis; a pulse width's entry gives related_pin_transition alone, since its table has one axis.

The check extracts, stresses and ages each cell as a run does. It then runs one deck per cell and shift that holds only the transients of these points, first fresh and then at the shift of the age (47.81 mV), where each search starts from its fresh value as a first aged search. The fresh values are compared with the fresh library of the corner and the aged values with its 10-year library.

.. list-table::
   :header-rows: 1

   * - Value
     - Allowed difference from lib/release
   * - fresh
     - 0.5 ps, the resolution of a fresh search
   * - 10 years
     - 0.25 ps, the resolution of an aged search, plus the point's recorded fit error

An ``[[spot.offgrid]]`` entry names a constraint arc of a cell outside the sample, its tables and one pair of related_pin_transition and constrained_pin_transition. Before anything runs, the check refuses a slew that lies on the index of the release library or of the cell's grid file, or at the midpoint of an interval of either, since a grid run simulated those. It then searches each table fresh at that pair, with every side state of the arc and the worse one written, in one set of decks after the spot decks, and compares the value with the bilinear value of the fresh release library within 4 ps, the bound of the off-grid check of the sample (Grid points). A miss fails the check, and every value goes to build/reports/offgrid_spot.tt_025C_1v80.json. The off-grid points are searched only when every spot value has passed. config/ci.toml names three: removal_rising of dfrtp_4 at a related_pin_transition of 0.0508333 ns and a constrained_pin_transition of 0.0304167 ns, and setup_rising and hold_rising of SCD of sdfxtp_2, rise and fall, at 0.0304167 and 0.0916667 ns. Each pair lies a third into the first interval of both refined axes, where the tables curve most. recovery_rising of dfrtp_4, the SCE tables of sdfxtp_2 and the DE tables of edfxtp_1 have no off-grid point, because their grid runs left them out of lib/release (signoff/pending). In a copy of the tree with the lib/release of the release run of 2026-12-21 (spot run of 2026-12-21, 13:20 UTC, on 4 cores, 2 min 32 s with the spot points), the searched values missed the bilinear value by -1.87 ps for removal and by +1.37 and +0.18 ps for SCD setup rise and fall and -0.22 and +0.06 ps for SCD hold rise and fall.

The fit error of a point is the written 10-year value less the release run's direct value at 47.81 mV. ``rivet-age spot config/ci.toml --record`` writes it from the release run's library and tables in build/, after each release run. Every value goes to build/reports/spot.tt_025C_1v80.json, and a value outside its allowance fails the check and CI with it. The planted fault recovery_level, which judges recovery by the level of Q alone, is caught on the fresh recovery at 0.5 and 0.5 ns by ``rivet-age spot tests/cases/spot/recovery_fault.toml --fresh``, the fresh decks alone, because the fault moves the fresh value. The planted fault removal_one_history, which searches the removal with the reset falling as the clock falls alone, is caught in the same way on the fresh removal at 0.01 and 1.5 ns (tests/cases/spot/removal_history_fault.toml). A fault on the threshold of the removal rule would not do for the spot check, because it moves no value. Q either holds its low rail or is captured to the high one, and removal_rising at 0.5 and 0.5 ns (then named [1][1]) stayed at 553.65 ps fresh with the rail margin at 1% and at 40% of VDD (trial runs of 2026-12-20). The rail rule's margin is checked on the toy cell instead. A change that moves a spot point runs the release again and commits lib/release with it.

Input capacitance
-----------------

Each input is driven by a rising and then a falling ramp at the smallest index slew, with the other inputs held low. A reset pin is held at its inactive level (high) while another input is measured, and its own test starts it low, so that the pin starts asserted. The charge that its source delivers from the start of the ramp to 1.5 ns after its end, divided by the supply, gives rise_capacitance and fall_capacitance. Liberty's capacitance is their mean.

Checks of the method
--------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Where
   * - bracketing, halving, the 20-transient limit, the 10% level margin and the push-out, rail and level rules (the rail watched until 2 ns past the read), on a toy cell through decks/search.ctl
     - tests/test_search.cpp
   * - a fine sweep of 17 data offsets 0.25 ps apart around one searched setup of dfxtp_1 (tt_025C_1v80, clock 10 ps, data 500 ps, rising data), judged by the criterion written again in C++, within 1 ps of the searched value
     - tests/test_characterise.cpp
   * - every delay and slew table at one grid point and one point between, each constraint at one point, and the pin capacitances, simulated again
     - signoff, arcs check
   * - medians against the kit's tables
     - signoff, reference check and goals
   * - aged brackets, their two moves, the run on to the range's end above and below after them, and the count that still ends such a search, on the toy cell, and the first aged search at ss_100C_1v60, 5 ns and 20 mV within 20 transients
     - tests/test_search.cpp
   * - an arc whose fit misses left out where the corner leaves out its misses, its miss against a hand fit of the non-monotone hold of design review row 51, and the run failing on a missing or stale pending row, on a corner that does not leave out, and on a missing or garbled validation report
     - tests/test_leave_out.cpp
   * - a spot point checked fresh only: its reason read or refused, no fit error needed, and refused while the aged library holds it
     - tests/test_spot.cpp
   * - the start levels of the latch's D to Q within 1% of VDD, just inside and just past, and a missing level; its fall at the heaviest load against a deck written apart, within 1 ps
     - tests/test_characterise.cpp; tests/test_latch.cpp
   * - the start levels of every delay transient within 1% of VDD, just inside and just past in both senses, and a missing or garbled level, each failure naming the arc, slew and load; the CLK to Q fall of dfxtp_1 at 0.01 ns and 0.162 pF against a deck written apart that starts Q from its rail, within 0.5 ps, and the same deck's fall 3.6 ns after Q rose, more than 0.5 ps off it
     - tests/test_characterise.cpp; tests/test_delay_rail.cpp
   * - the clear of dfrtp_4 at slew index 2 and load index 3 against a hand deck at its slowest side state, within 1 ps, the four side states, the slowest pick, and Q's levels before and after the clear
     - tests/test_characterise.cpp
   * - recovery raised to fresh and removal left alone, on unequal pairs in both orders
     - tests/test_age.cpp
   * - one clear and removal point of dfrtp_4 and one SCD setup and hold point of sdfxtp_2, fresh and at 10 years, against lib/release
     - ``rivet-age spot`` in CI
   * - the push-out rule of every recovery search and the rail rule of every removal search that the dfrtp_4 plan holds
     - tests/test_characterise.cpp; the planted fault recovery_level
   * - both reset histories of the removal of dfrtp_4 at a 0.01 ns clock and a 1.5 ns RESET_B against a deck written apart, within 1 ps each, the table entry the larger, and lib/release within 4 ps of the later history and above neither by more
     - tests/test_removal.cpp; the planted fault removal_one_history
   * - a derate file's fit read back, and refused when missing, garbled, of another cell, without b2 or shifts; lib/release's 10-year files written again from their fit, the check against the aged library at 0.0009 and 0.0011 ps; a carried cell's file of every age copied, and a missing one stopping the release; a derate file of every cell and age in lib/release
     - tests/test_derates.cpp; tests/test_release.cpp
   * - a spot point named by its slews and load found on a refined index and on the library's, and refused off the index, with a variable its table lacks or leaves out, or with a garbled, negative or missing value, naming the file and line
     - tests/test_spot.cpp; the planted fault spot_axes_swapped
   * - an off-grid spot slew refused on an index, on a grid file's index and at a midpoint of either; the interpolation of the release table in the last interval of both axes against a hand calculation
     - tests/test_spot.cpp
   * - the worse side state of SCE and DE written at a point a grid run added, with unequal values in both orders
     - tests/test_sides.cpp, tests/test_enable.cpp
   * - an exact quadratic to 1e-9, the residual of noise normal to the fit, refused shifts, missing or foreign training tables
     - tests/test_fit.cpp
   * - each validation bound just inside and just past, the worst pick in both orders, tables that do not line up
     - tests/test_validate.cpp
   * - points below 10 ps, with a sign change or aged by more than half, late and early in both orders, setup increments floored at zero in the derate file read back by tclsh
     - tests/test_derates.cpp
   * - the late derate of the committed derate sample applied in OpenSTA with set_timing_derate, against the file
     - sta/derate_check.tcl through CTest
   * - the fitted 10-year tables against a direct run at 47.81 mV
     - ``rivet-age validate`` in the CI sample; the derate_one fault
   * - bilinear interpolation on a table whose corners all differ, off the grid and in the last interval; the refinement rule at 2.01 and 1.99 ps, a delay judged by 1 ps and by 2.5%, a centre alone, the limit with the larger miss first in both orders, a miss past the whole bound; the grid file reader on a missing, garbled, unsorted or kit-dropping file; the shared index in the derate file
     - tests/test_grid.cpp; the grid_ignored fault
   * - one added point of the dfxtp_1 setup table against a deck written apart, within 0.5 ps, and the search from the predicted bracket against the one from the whole range
     - tests/test_second_grid.cpp
   * - fresh setup and hold of dfxtp_1 at two slew pairs between the points of the written library, within 4 ps of its bilinear value; the bound just inside and past in both signs and a missing search value
     - the off-grid check of the CI sample; tests/test_offgrid.cpp
   * - every tran line with tmax of 20 ps and a retry of 10 ps
     - tests/test_characterise.cpp
   * - the kit's ss tables against both model sets, the axes read by name, the worst pick in both orders, a median just past 10%, and missing or garbled kit tables
     - tests/test_crosscheck.cpp; the cross-check of the CI sample
