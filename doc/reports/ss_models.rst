Device models at ss_100C_1v60
=============================

The figures come from the run of ``rivet-age run config/ci.toml`` started at 04:19 UTC on 2026-12-20 on the development machine (two workers), and are read from build/reports/crosscheck.ss_100C_1v60.json of that run. Every later run of that day printed the same medians, the clean-clone CI runs among them. The cross-check simulated the fresh CLK to Q tables of sky130_fd_sc_hd__dfxtp_1 at ss_100C_1v60 twice on the netlist from ``signoff extract``, once with the kit's libs.tech/ngspice library and once with libs.tech/combined, which the sign-off command and every written library use. Each run took the kit's 7 by 7 grid of the corner (slews 0.01 to 5 ns, loads 0.5 to 346 fF) and compared all 49 points of each table with the kit's sky130_fd_sc_hd__ss_100C_1v60.lib. An error is the simulated value less the kit's, over the kit's. The libs.tech/ngspice deck took 64 s of ngspice time and the combined one 35 s.

.. list-table::
   :header-rows: 1

   * - Table
     - libs.tech/ngspice median
     - libs.tech/ngspice worst point
     - libs.tech/combined median
     - libs.tech/combined worst point
   * - cell_rise
     - 4.05%
     - -7.55% at 5 ns and 0.5 fF (1.630 ns against 1.763 ns)
     - 16.26%
     - -24.16% at 5 ns and 0.5 fF (1.337 ns)
   * - rise_transition
     - 6.38%
     - +7.03% at 224 ps and 39.1 fF (0.624 ns against 0.583 ns)
     - 0.48%
     - -9.57% at 630 ps and 0.5 fF (37.9 ps against 42.0 ps)
   * - cell_fall
     - 3.51%
     - -15.18% at 10 ps and 346 fF (2.293 ns against 2.703 ns)
     - 11.78%
     - -20.94% at 5 ns and 346 fF (3.035 ns against 3.839 ns)
   * - fall_transition
     - 13.79%
     - -17.48% at 630 ps and 116 fF (0.831 ns against 1.007 ns)
     - 20.41%
     - -23.46% at 630 ps and 116 fF (0.771 ns)
   * - all 196 points
     - 4.92%
     -
     - 11.99%
     -

The libs.tech/ngspice set meets the 10% median bound that the sign-off command applies to extracted netlists, and the run would have failed otherwise. The combined set misses it by the same 11.985% that the sign-off command's reference check reported for the ss library of the CI sample of 2026-12-19, a second computation of the same figure from the other side. That miss is why no ss library is written, and it stands on signoff/pending.

At one point the three sources give, for cell_rise at a 79 ps slew and 13.2 fF, 0.7205 ns with libs.tech/ngspice, 0.6215 ns with libs.tech/combined, and 0.7389 ns in the kit's table. By hand, (0.7205 - 0.7389) / 0.7389 is -2.49%, which is the error that the report gives for that point.

The falling output's transition lies 13.8% from the kit's at the median even with libs.tech/ngspice, so that model set does not reproduce the kit's ss tables everywhere either. Which models and conditions the kit's ss tables were made with was not established. The cross-check judges the median over all four tables, as the sign-off command does.
