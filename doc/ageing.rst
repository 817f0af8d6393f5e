Ageing
======

An aged cell is the extracted cell with a DC source in series with the gate of every PMOS. The source of device i is gamma_i times dVth(t), where gamma_i is the share of time for which that device is under negative bias stress, and dVth(t) is the threshold shift of a PMOS held under stress for the age t. The aged netlist goes through the same deck as the fresh one, so every aged table comes from its own ngspice run. NMOS devices are left unchanged.

Ageing law
----------

The shift follows the reaction-diffusion model of "ReverseAge: An Online NBTI Combating Technique using Time Borrowing", Section II, equations 1 and 2:

.. code-block:: text

   N_IT(t) = (k_f N_0 / k_r)^(2/3) (k_H / k_H2)^(1/3) (6 D_H2 t)^(1/6)
   dVth(t) = (1 + m) q N_IT(t) / C_ox

The paper does not give k_H/k_H2, m or C_ox. They are lumped into one prefactor, which is set so that dVth is 47.81 mV after 10 years at 125 C. That figure is adopted from the paper (Section II, Fig. 2a) and is not recomputed here. The rate constants are inputs of the run configuration ([nbti] in config/ci.toml), and the calibration records the constants at which it holds ([nbti.calibration]). A changed constant therefore moves the shift as the law says, for example by a factor of 4 when k_f grows eightfold. The law has no temperature term, so the stress temperature of 125 C is recorded and applies to every library. A library's corner sets only the conditions under which the aged cell is timed.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
   * - k_f
     - 8e-4 1/s
   * - k_r
     - 3e-18 cm3/s
   * - N_0
     - 5e16 1/cm2
   * - D_H2
     - 4e-21 cm2/s
   * - year
     - 365.25 days

.. list-table::
   :header-rows: 1

   * - Age
     - dVth
   * - 1 year
     - 32.57 mV
   * - 3 years
     - 39.12 mV
   * - 10 years
     - 47.81 mV

The ratio of the 10-year to the 1-year shift is 10^(1/6) = 1.46780. Every report that gives a shift (the header of an aged Liberty, build/reports/characterise.json and the output of ``rivet-age age``) states that 47.81 mV is adopted from the paper and not recomputed.

Stress fraction
---------------

``rivet-age stress CELL`` simulates the fresh extracted cell (decks/stress.sp) at the tt models, 1.80 V and 125 C. The clock has a 10 ns period, 50% duty and 100 ps edges. Each data pin takes one Bernoulli draw per cycle with the probability of a 1 given in the cell description. A flip-flop's data change with the falling clock edge, half a period away from the capturing edge. A latch closes on the falling edge, so its data change with the rising edge, as the latch opens, and half a period before it closes. The draws come from mt19937 seeded with 1. A word below the probability times 2^32 gives a 1, so the sequence is the same on every platform. The run lasts 200 cycles, and the first 10 are discarded.

A PMOS is under stress while its gate is more than VDD/2 below the higher of its source and drain. One behavioural source per PMOS is 1 V while that holds and 0 V otherwise, and ``.measure tran avg`` over the kept cycles gives gamma. The fractions are written to build/stress/CELL.csv (device, gate net, gamma). The run also checks that the cell stored what was drawn. While the clock is low in each kept cycle, edges excluded, the output must stay within 10% of VDD of the rail read as its minimum and maximum over that phase. The rail is the value of a flip-flop's next_state, or of a latch's data_in, over the data drawn for the cycle before, with the state (IQ) taken as held in that cycle. The state is unknown in the first cycle and after a clear, and a kept cycle whose value depends on an unknown state stops the run. The check does not model an asserted clear, so a kept cycle that one reaches also stops the run (dfrtp_4 holds RESET_B at 1, so none does). A missing, garbled or failed measure, an output off its rail, or a gamma outside 0 to 1 stops the run. A latch's data_in must be one input pin.

The stress run of 2026-12-19 (``rivet-age stress sky130_fd_sc_hd__dfxtp_1`` on the C-extracted netlist of signoff extract, D at probability 0.5) gave these fractions, which the generated report "Stress fractions of sky130_fd_sc_hd__dfxtp_1" lists:

.. list-table::
   :header-rows: 1

   * - Device
     - Gate net
     - gamma
   * - X3
     - CLK
     - 0.5003
   * - X19
     - a_27_47
     - 0.5044
   * - X5
     - D
     - 0.5159
   * - X7
     - a_891_413
     - 0.5153
   * - X9
     - a_634_159
     - 0.5143
   * - X11
     - a_466_413
     - 0.4863
   * - X4, X17
     - a_1059_315
     - 0.4849, 0.4850
   * - X2, X15
     - a_27_47
     - 0.2620, 0.2473
   * - X8, X12
     - a_193_47
     - 0.2566, 0.2434

The CLK input PMOS (X3) sees the clock low half the time, so its gamma is 0.50 by construction. The D input PMOS (X5) is stressed while D is 0, which the draws give in 98 of the 190 kept cycles (0.5158). The clocked PMOS devices that pass or hold a storage node (X2, X8, X12, X15) are stressed only while a low gate meets a high channel, about a quarter of the time.

The run of dlxtp_1 on the same day (``rivet-age stress sky130_fd_sc_hd__dlxtp_1``, D at probability 0.5) stored the drawn data in all 190 kept cycles and gave the GATE input PMOS (X5) 0.5003 and the D input PMOS (X0) 0.5159. Because D changes half a period into each cycle, X0 is stressed for half of each cycle by the data of the cycle before and for the other half by the cycle's own. The generated report "Stress fractions of sky130_fd_sc_hd__dlxtp_1" lists all nine devices. No latch is characterised yet, so these fractions are not used by any library.

Aged netlists
-------------

``rivet-age age CELL`` writes build/netlists/CORNER/CELL.sp for every aged corner of the configuration. Each PMOS gate is moved to a new node, and a source ties it to the old one:

.. code-block:: text

   X3 VPWR CLK_nbti_X3 a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 ...
   Vnbti_X3 CLK_nbti_X3 CLK DC 0.023917908700000001

The source raises the gate voltage that the device sees by gamma times dVth, which is the same as raising its threshold magnitude by that amount. Values are printed with 17 significant digits, so that ratios between ages hold to 1e-9, and a device with gamma 0 carries exactly 0 V. A device is a PMOS when its model is one of the kit's pfet models, and an unknown model stops the step. Every other line of the netlist is copied unchanged.

Aged libraries
--------------

The aged corners tt_025C_1v80_1y, _3y and _10y are tt_025C_1v80 at the shifts of their ages. Their tables are not simulated directly. The training decks at 20, 60 and 80 mV run the fresh deck of the characterisation method on netlists aged by those shifts (build/netlists/tt_025C_1v80/SHIFTmV/CELL.sp), the increment of every table point is fitted against the shift, and ``rivet-age write --corner tt_025C_1v80_AGE`` writes the fresh tables plus the fitted increment at the age's shift (see Fit in the characterisation method). An aged setup below the fresh one at the same point is then raised to the fresh value, because an ageing model must never be more optimistic than the fresh library. Each raised point is printed and written to build/reports/floor.CORNER.json with its raise in ps. The derate file of each age is written beside the library. The netlist of each age (build/netlists/tt_025C_1v80_AGE/CELL.sp) is written too, because the sign-off command simulates every library on its own netlist with the liberty and arcs checks. It does not compare aged libraries with the kit, whose tables are fresh.

The run of ``rivet-age run config/ci.toml`` started at 04:38 UTC on 2026-12-20 on the development machine (two workers) fitted dfxtp_1 at tt_025C_1v80 and raised no setup point at any age. The 10-year deck, run directly at 47.81 mV, met every validation bound (report "Validation at tt_025C_1v80"). The deck times and transient counts of that run, from build/reports/characterise.*.json, follow. A second run at 05:11 UTC wrote the same tables, libraries and derate files byte for byte, with deck times of 414, 398, 216, 204 and 239 s while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Deck
     - ngspice time
     - Transients per constraint point, mean and most
   * - fresh
     - 376 s
     - 12.8, 16
   * - 20 mV, from the fresh values
     - 332 s
     - 10.1, 12
   * - 60 mV, from the 20 mV prediction
     - 304 s
     - 7.0, 10 (one bracket moved once)
   * - 80 mV, from the 20 mV prediction
     - 292 s
     - 7.1, 10
   * - 47.81 mV (10 years, direct), from the 20 mV prediction
     - 173 s
     - 6.7, 9

One derate was checked by hand against the direct run. In the 10-year derate file, the late delay derate of CLK to Q at the third slew index (53.1 ps) is 1.028538, set by cell_rise at 162 fF, where the fresh table holds 1483.01 ps and the fitted increment is 42.322 ps (1525.33 / 1483.01 = 1.028538). The direct run at 47.81 mV gives 1524.98 ps there, an increment of 41.97 ps and a ratio of 1.028301. The fitted increment lies 0.35 ps (0.8%) above the direct one, where the bound allows 20% of it (8.4 ps).

Before the fit was built, the 10-year library was characterised directly. The 10-year run of 2026-12-19 (``rivet-age characterise sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80_10y``, 379 s of ngspice, one transient run again) raised no setup point. Against the fresh tables of the sample run of the same day, point by point:

At a few points (CLK slew, load or D slew as the index gives them):

.. list-table::
   :header-rows: 1

   * - Table
     - Point
     - Fresh
     - 10 years
   * - cell_rise
     - 0.01 ns, 0.5 fF
     - 271.7 ps
     - 275.2 ps
   * - cell_rise
     - 1.5 ns, 162 fF
     - 1689.5 ps
     - 1729.4 ps
   * - cell_fall
     - 0.01 ns, 0.5 fF
     - 287.0 ps
     - 293.1 ps
   * - cell_fall
     - 1.5 ns, 162 fF
     - 1033.0 ps
     - 1038.4 ps
   * - setup_rising, D rising
     - 0.01 ns, 0.01 ns
     - 73.3 ps
     - 75.6 ps
   * - setup_rising, D falling
     - 1.5 ns, 1.5 ns
     - 475.7 ps
     - 507.1 ps
   * - hold_rising, D falling
     - 1.5 ns, 1.5 ns
     - -363.5 ps
     - -389.3 ps

Tests and planted faults
------------------------

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - tests/test_nbti.cpp
     - dVth at 1, 3 and 10 years against 47.81 mV times (t/10 years)^(1/6), by hand, within 0.006 mV; the 10-to-1-year ratio within 1e-9; a changed k_f, k_r or D_H2 moves the shift by the law's power; a constant that is not positive, an unknown age or a law without its calibration is refused
   * - tests/test_stress.cpp
     - the draw mapping at probabilities 0, 0.25, 0.5 and 1 and just past 1; a stress run of dfxtp_1 with D at probability 0.25, in which the CLK PMOS has gamma 0.50 within 0.02, the D PMOS 0.75 within 0.05 and the share of 0 draws within 0.01; a stress run of dlxtp_1, in which the GATE PMOS has gamma 0.50 within 0.02 and the D PMOS the half-cycle share of 0 draws within 0.01; a latch's data edge half a period after a flip-flop's in the written deck; the stored output just inside and just past 10% of VDD from each rail, and a missing or garbled level; a stress log with a missing, garbled, failed or impossible value fails; the stress file round trip and its garbled forms
   * - tests/test_age.cpp
     - the 1-year and 10-year netlists of dfxtp_1 source by source at 10^(1/6) within 1e-9, a gamma-0 device at exactly 0 V, the CLK PMOS source at 23.905 mV by hand; NMOS and capacitor lines unchanged; a source after a continuation line; an unknown model, a PMOS without gamma and a gamma on no PMOS fail; the setup floor on unequal pairs in both orders
   * - tests/test_aged_inverter.cpp
     - the kit's inv_1 at 10 ps and 181 fF, fresh and with gamma 0.5 at 47.81 mV: the fall changes by less than 0.5%, and the rise grows by more than 1%
   * - tests/test_fit.cpp, tests/test_validate.cpp, tests/test_derates.cpp
     - the fit, the validation bounds and the derate files, as listed in the characterisation method

The fault run of the sign-off command plants each patch of tests/faults/ in a copy of the project and its build, builds the tests or the tool in a new folder there, and runs one group of tests or the validation.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Test that fails
   * - time exponent 1/3
     - tests/faults/time_exponent.patch
     - tests/test_nbti.cpp: 22.19 mV at 1 year against 32.57 mV, and a ratio of 2.154
   * - gamma forced to 1
     - tests/faults/gamma_one.patch
     - tests/test_stress.cpp: 1.0 for the CLK input PMOS against 0.50
   * - gate source on the NMOS devices
     - tests/faults/nmos_source.patch
     - tests/test_aged_inverter.cpp: the fall 2.5% faster (591.9 ps to 576.9 ps), the rise unchanged
   * - derate forced to 1
     - tests/faults/derate_one.patch
     - ``rivet-age validate --corner tt_025C_1v80``: every fitted increment is zero, so CLK to Q cell_rise at 10 ps and 0.5 fF misses its direct increment of 3.5 ps by more than the 0.7 ps allowed
