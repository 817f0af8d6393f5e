Characterisation method
=======================

A cell is characterised at one corner and one threshold shift by a single ngspice deck, which rivet-age fills from the templates in decks/ and runs in batch mode. The deck carries every point of the cell: delay and slew points, constraint searches and capacitance measurements. Its control section sets the parameters of a point with ``alterparam``, reloads the circuit with ``reset``, runs the transient and prints each result as ``name = value``. The tool reads every expected name from the log. A missing or garbled value, a failed ``.measure``, an ngspice error or a source with overlapping edges stops the run, and no table or Liberty is written from that deck.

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

Transients
----------

The clock and data sources are piecewise linear, with a 50% time and a full ramp for each of five clock edges and two data edges. An edge that a point does not measure takes the smallest ramp of the point, and every edge of a transient is therefore at least as slow as the fastest input of the point. The largest time step is the smaller of 20 ps and a tenth of the smallest input slew of the point. Each phase allows the output to settle for ``time_scale`` times (0.5 ns + 12 ns/pF times the load), where time_scale is 1 at tt_025C_1v80 and 2 at ss_100C_1v60. The planner refuses a transient in which two edges of one source overlap, or in which a clock and a data breakpoint lie within 0.1 ps of each other.

Delay and slew
--------------

One transient per index pair of input slew and load captures a 1 and then a 0. The flip-flop first captures a 0, the data rises after the falling clock edge, the second rising edge is timed for cell_rise and rise_transition, the data falls, and the third rising edge is timed for cell_fall and fall_transition. Delays run from the clock's 50% point to the output's, and transitions between the 20% and 80% points. The output must sit within 10% of its rail before each timed edge and at the end, or the run stops.

Constraint criteria
-------------------

A constraint is searched as the least passing offset ``off`` between the constrained and the related edge, larger offsets being more relaxed. Each transient reads the output level at a fixed time after the capture edge, which gives a value on both sides of the boundary. Only when the level lies within 10% of the expected rail is the clock-to-output delay timed (the last crossing of 50% before the read time). An offset passes when that delay is at most 1.10 times the delay at the relaxed end, the kit's violation_delay_degrade_pct.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Waveform
     - Relaxed and tight ends
   * - setup_rising
     - the flip-flop holds the old value, the data moves at a fixed time, and the capture edge follows it by off
     - clock and data half-ramps plus 1 ns, and minus the half-ramps and 0.5 ns (times time_scale)
   * - hold_rising
     - the data leaves the old value before the capture and returns off after it
     - half-ramps plus 0.5 ns, and minus half-ramps and 1 ns
   * - min_pulse_width, rise_constraint
     - a high pulse of width off after the master has taken new data
     - the ramp plus 1 ns, and a full-swing pulse (the ramp plus 1 ps)
   * - min_pulse_width, fall_constraint
     - a low pulse of width off lets the master take data that moved while the clock was high
     - as the high pulse

Setup and hold keep the data edge fixed and move the capture edge, so that each transient ends a little after the capture. A pulse width is searched with a 1 and with a 0 captured, and the table holds the wider. A pulse cannot be narrower than its own edges, so where the cell passes the full-swing pulse, that width is written and listed in the tables' notes.

A search first runs the relaxed end, which must pass and gives the reference delay, then the tight end, which must fail, and then halves the bracket until it is 0.5 ps wide. It may take 20 transients in all. A search that exceeds that count, whose relaxed end fails or whose tight end passes prints ``failed``, and the run stops. The value written is the passing end of the last bracket.

An aged search starts near the value it expects. The first training shift of a cell starts each point from its fresh value, with a bracket of 20 ps plus dVth/VDD times the full-swing ramp of the slower pin either side, because at a slow ramp the ageing moves the switching point along the ramp. Every later shift starts from the fresh value plus the increment that the first training shift predicts (a line through zero), with a bracket of a quarter of that increment or 2 ps either side, whichever is larger. The relaxed end still runs first for the reference delay, then the two ends of the bracket. An end that passes where it must fail, or the reverse, moves the bracket by its own width, at most twice in all. The search then halves the bracket to 0.25 ps, in at most 12 transients in all. Each point's searched value is kept in the tables' ``searches`` by its deck name, because a pulse-width table keeps only the wider of its two captures.

ngspice can stop a transient short with "timestep too small" at an ordinary clock breakpoint. The search notices a transient whose last time point falls short of its stop time and runs it once more with half the largest step. A second stop ends the search as failed. Such runs are counted as ``transients_run_again`` in build/reports/characterise.json and are not part of the 20.

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and apply when their parts are built.

* Latch hold_falling (dlxtp_1): an offset fails when Q leaves its held rail by more than 10% of VDD at any time after GATE falls, read as the minimum or maximum of Q over that window.
* Data enable of edfxtp_1: for DE falling before the clock (setup) and DE rising after it (hold), Q stays at its rail, and an offset fails when Q leaves it by more than 10% of VDD after the clock edge.
* Every rule that watches an output stay at its rail (these two, the removal of dfrtp_4 and the disabling GATE edge of dlclkp_2) takes its window from the related edge to 2 ns (times the corner's time scale) after the read time. A master that resolves late can move the output after the read, and a window that ends at the read misses that edge.
* SDF: every IOPATH value, per instance and edge, is compared at every corner and age with the delay that OpenSTA computes from the same Liberty before read_sdf, within 1 ps.

Fit
---

The training decks run at the shifts of ``training_mV`` in the run configuration (20, 60 and 80 mV). At every point of every delay, slew and constraint table, and for each pin capacitance, the increment aged minus fresh is fitted as b1 dV + b2 dV^2 by least squares (Eigen, column-pivoting QR) over the training shifts. The fit passes through zero, so that the fresh value is kept exactly. A ratio of aged to fresh is not fitted, because a fresh delay near zero makes it diverge. A training table that is missing, of another cell or corner, of another shape or without a value stops the run.

An aged library (rivet_age_CORNER_AGE) is the fresh tables plus the fitted increment at the age's shift (32.57, 39.12 and 47.81 mV for 1, 3 and 10 years). Then an aged setup below the fresh one is raised to the fresh value, and every raised point is written to build/reports/floor.CORNER_AGE.json.

Each aged library comes with a derate file, build/derates/CORNER/CELL.AGE.tcl, which an STA script can source. It holds a Tcl dictionary ``rivet_age_derates``, keyed by cell and aged corner, with b1 and b2 of every point, the increment at the age's shift in ps, and per input-slew index the late (greatest) and early (least) aged-to-fresh ratio of the delay tables and of the slew tables. A point enters a ratio only where its fresh value is at least 10 ps, fresh and aged have the same sign, and the increment is at most half the fresh value. Every other point is counted and carries its increment in ps. A constraint arc gives its greatest and least increment in ps per related-pin slew index. A setup increment below zero is written as zero and listed under ``floored``, as the floor does in the Liberty.

Validation
----------

Each age listed under ``validate`` of a corner (the 10-year age in the CI sample) is also simulated directly, and ``rivet-age validate`` compares every point of the fitted tables, before the floor, with that run. It fails, and the run with it, when any point misses a bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
   * - aged delay and slew
     - 5% of the direct value or 2 ps, whichever is larger
   * - aged setup, hold and pulse width
     - 4 ps
   * - fitted increment against the direct increment, delay and slew
     - 20% or 0.5 ps
   * - fitted increment against the direct increment, constraints
     - 25% or 1 ps

The increment bound is the one that a table without ageing fails, since CLK to Q of dfxtp_1 grows by only a few percent in 10 years. The report gives, per class, the point that uses the greatest share of its limit, in build/reports/validate.CORNER.json and build/reports/validate_CORNER.rst. Pulse widths are judged with the constraint bounds. Pin capacitances are fitted but not judged at the unseen shift.

Input capacitance
-----------------

Each input is driven by a rising and then a falling ramp at the smallest index slew, with the other inputs held low. The charge that its source delivers from the start of the ramp to 1.5 ns after its end, divided by the supply, gives rise_capacitance and fall_capacitance. Liberty's capacitance is their mean.

Checks of the method
--------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Where
   * - bracketing, halving, the 20-transient limit, the 10% level margin and the push-out rule, on a toy cell through decks/search.ctl
     - tests/test_search.cpp
   * - a fine sweep of 17 data offsets 0.25 ps apart around one searched setup of dfxtp_1 (tt_025C_1v80, clock 10 ps, data 500 ps, rising data), judged by the criterion written again in C++, within 1 ps of the searched value
     - tests/test_characterise.cpp
   * - every delay and slew table at one grid point and one point between, each constraint at one point, and the pin capacitances, simulated again
     - signoff, arcs check
   * - medians against the kit's tables
     - signoff, reference check and goals
   * - aged brackets, their moves and the 12-transient limit, on the toy cell
     - tests/test_search.cpp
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
   * - the kit's ss tables against both model sets, the axes read by name, the worst pick in both orders, a median just past 10%, and missing or garbled kit tables
     - tests/test_crosscheck.cpp; the cross-check of the CI sample
