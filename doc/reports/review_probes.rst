Probes of the second review of the plan
=======================================

Cases 1 to 4 of the second review of the plan concern parts that are not built yet (the fit, the latch and data enable constraint rules) or, for case 4, were built with this report. Each case was tried between 23:50 on 2026-12-19 and 00:05 on 2026-12-20 (UTC) with the shortest run that could show it, one cell at one corner. The runs used ngspice 45 with one thread per run, the combined models included as in decks/models.sp, and the C-extracted netlists of ``signoff extract signoff/ci.toml CELL --to /tmp/probe/extracted``. The decks and drivers under probes/ are copied as they ran from folders under /tmp/probe, whose paths they still name. Their waveforms and logs were not kept.

Case 1: the fit at slow slews
-----------------------------

probes/ratio_fit_inv_1 ran inv_1 at ss_100C_1v60 over the kit's 7 by 7 grid, with PMOS shifts of 0, 20, 60 and 80 mV (training) and 47.81 mV (unseen), in 245 transients and five DC sweeps. The switching point lies 69.6 mV below VDD/2 fresh and 89.9 mV below at 47.81 mV. The fall delay at 5 ns and 0.5 fF is -7.0 ps fresh and -60.4 ps aged, not the -260 ps of the case, which assumed an output that follows the input at once. It is the only negative point, and its aged-to-fresh ratio is 8.57 at 47.81 mV.

.. list-table::
   :header-rows: 1

   * - Table, fit
     - Worst error at 47.81 mV
     - Median error
   * - cell_fall, one ratio model for the table
     - 964.6 ps (225.5%)
     - 62.5 ps
   * - cell_fall, the same without the negative point
     - 114.2 ps (83.2%)
     - 5.5 ps
   * - cell_fall, aged minus fresh per point
     - 0.07 ps
     - 0.004 ps
   * - cell_rise, one ratio model for the table
     - 191.4 ps (7.2%)
     - 11.2 ps
   * - cell_rise, aged minus fresh per point
     - 0.32 ps
     - 0.032 ps

The ratio model fails even where no delay is near zero, because the ratio is not linear in the logarithms of slew and load. The case holds, and the fit is to take aged minus fresh at each point.

Case 2: latch hold judged by Q's level
--------------------------------------

probes/latch_hold_dlxtp_1 ran dlxtp_1 at tt_025C_1v80 with 0.5 fF on Q, at the two equal slew pairs 0.01 and 1.5 ns, in 1112 transients. Q was read 0.7 ns after GATE falls plus half its ramp, and watched until 3 ns after the read.

.. list-table::
   :header-rows: 1

   * - Data edge, slews
     - Boundary by the read
     - Boundary by the 10% excursion rule
     - Highest excursion that the read passes
   * - D rises, 0.01 ns
     - -194.368 ps
     - -192.48 ps
     - Q up to 1.127 V, back to 0 by the read
   * - D rises, 1.5 ns
     - -32.822 ps
     - -29.136 ps
     - Q up to 1.239 V, back to 0 by the read
   * - D falls, 0.01 ns
     - -22.854 ps
     - -22.842 ps
     - Q down to 1.552 V
   * - D falls, 1.5 ns
     - +17.838 ps
     - +17.864 ps
     - Q down to 1.568 V

With D rising after GATE falls, Q crosses VDD/2 and recovers at offsets that the read passes, as the case says, over a band 0.02 ps and 0.31 ps wide. The excursion rule moves the hold 1.9 and 3.7 ps later. With D falling, Q never crosses VDD/2, and the rule moves the boundary by less than the 0.04 ps that a smaller time step moves it. After every passing read, Q 3 ns later still held its level. The mixed slew pairs and other corners were not run.

Case 3: edfxtp_1 data enable
----------------------------

probes/enable_edfxtp_1 ran edfxtp_1 at tt_025C_1v80 with 0.5 fF on Q, at the slew pairs 10 ps and 1.5 ns, in 1124 transients. Q holds 0 with D at 1, and DE falls before the clock (setup) or rises after it (hold).

No glitch on Q was found. At every offset where Q ends at 0, Q moved by at most 2.0 mV after the clock edge, even within 1e-7 ps of the master's decision. Close to the boundary a slow master shows as a late edge instead. At 10 ps slews the read passes a sliver of offsets, 0.013 ps wide for setup and 0.002 ps for hold, in which Q is still low at the read and rises to 1.80 V after it. A rule on Q's excursion closes the sliver only if its window runs past the read. A search that halves to 0.5 ps, as the characteriser's does, wrote 0.31, 0.004, 0.048 and 0.032 ps on the safe side of the decision point. For comparison, the 10% push-out adds 3.5 ps (10 ps slews) and 1.4 ps (1.5 ns slews) beyond the level boundary of the enabling setup. The glitch of the case was not seen. The late edge after the read was, and the rule is kept for it with a window that ends after the read.

Case 4: the latch's stress data edge
------------------------------------

The stress run now changes a latch's data as the latch opens (Ageing, Stress fraction). For comparison, a copy of the tool with dlxtp_1's data moved back to the falling edge was run as ``rivet-age stress sky130_fd_sc_hd__dlxtp_1``. The latch kept the data of the cycle before in all 190 kept cycles, both for rising and falling data, and no gamma moved by more than 0.0005 (D input PMOS 0.51586 against 0.51587). The bias of the case did not occur at the stress conditions, which the new edge now keeps well clear of.
