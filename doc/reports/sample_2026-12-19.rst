CI sample, 2026-12-19
=====================

The run was ``rivet-age run config/ci.toml`` on the development machine (8 cores, two workers), followed by ``rivet-age write`` for both corners and ``signoff run signoff/ci.toml``. It characterised sky130_fd_sc_hd__dfxtp_1 fresh at tt_025C_1v80 and ss_100C_1v60 on the netlist from ``signoff extract``. The figures below are read from build/reports/characterise.json and from the sign-off report of that run.

Time and transients
-------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - ngspice time of the deck
     - Delay points
     - Constraint points
     - Transients per constraint point, mean and most
   * - tt_025C_1v80
     - 361 s
     - 49
     - 48
     - 12.8, 16
   * - ss_100C_1v60
     - 616 s
     - 49
     - 48
     - 14.0, 18

The two decks ran side by side, so the sample took 10 min 18 s of wall time. Eight of the 12 pulse-width searches at each corner ended at the full-swing pulse of the 0.5 ns and 1.5 ns (tt) or 2.5 ns and 5 ns (ss) slews, after two transients each.

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Bound
   * - median error of delays and slews against the kit
     - 5.22%
     - 11.99%
     - 10%
   * - median error of constraints against the kit
     - 10.8%
     - 19.5%
     - 25%
   * - arcs items passed (delay, slew, setup, hold, pulse, capacitance)
     - 16 of 16
     - 16 of 16
     - 5% or 2 ps for delays and slews

The verdict was SIGNOFF FAIL, on the reference check at ss_100C_1v60 alone. The liberty check was open on the missing 10-year corner, which stands on signoff/pending. Every other check passed.

The ss_100C_1v60 miss
---------------------

At ss_100C_1v60 the characterised delays are 3% to 24% below the kit's, and the transitions of the falling output are about 20% below. The written ss_100C_1v60 tables agree with the sign-off command's own ngspice runs within 0.7% at every point it checked there, so the miss lies between the simulated netlist and the kit's tables, not in the characterisation. The sign-off command simulates with the kit's libs.tech/combined models. The same deck points were run again with the kit's libs.tech/ngspice models (``.lib sky130.lib.spice ss``), which the sign-off command notes can give delays 15% apart.

.. list-table::
   :header-rows: 1

   * - Table and point (slew index, load index)
     - Kit
     - libs.tech/combined
     - libs.tech/ngspice
   * - cell_rise 0, 0
     - 565.7 ps
     - 455.0 ps (-19.6%)
     - 539.1 ps (-4.7%)
   * - cell_rise 0, 3
     - 706.9 ps
     - 592.0 ps (-16.3%)
     - 688.4 ps (-2.6%)
   * - cell_rise 3, 3
     - 806.4 ps
     - 683.3 ps (-15.3%)
     - 787.5 ps (-2.3%)
   * - cell_rise 6, 0
     - 1762.8 ps
     - 1336.9 ps (-24.2%)
     - 1629.6 ps (-7.6%)
   * - cell_rise 3, 6
     - 4211.5 ps
     - 4079.0 ps (-3.1%)
     - 4465.7 ps (+6.0%)
   * - cell_fall 0, 0
     - 523.4 ps
     - 486.7 ps (-7.0%)
     - 546.2 ps (+4.4%)
   * - cell_fall 0, 3
     - 621.1 ps
     - 566.6 ps (-8.8%)
     - 632.5 ps (+1.8%)
   * - cell_fall 3, 3
     - 719.4 ps
     - 656.8 ps (-8.7%)
     - 730.0 ps (+1.5%)
   * - cell_fall 6, 0
     - 1660.0 ps
     - 1325.3 ps (-20.2%)
     - 1601.8 ps (-3.5%)
   * - cell_fall 3, 6
     - 2797.7 ps
     - 2252.4 ps (-19.5%)
     - 2424.7 ps (-13.3%)

At tt_025C_1v80 the two model sets give 271.7 ps (combined) and 253.1 ps (ngspice) for cell_rise 0, 0 against the kit's 269.2 ps. The combined set's ss corner is therefore milder than the corner with which the kit's ss_100C_1v60 tables were made. An RC extraction (``parasitics = "rc"``) was tried at cell_rise and cell_fall 0, 0. It moved ss only from -19.6% to -16.0% on the rise while taking the tt fall from +8.2% to +17.4%, so it is no remedy. Temperature is applied (ngspice reports 100 C), and 125 C would make the cell faster still.

The 10% bound is an accuracy gate and is not put on signoff/pending, so the sample fails sign-off until the ss_100C_1v60 tables meet it.
