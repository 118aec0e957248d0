Design review
=============

The plan was reviewed before any circuit was drawn, and again after a second reading of the
plan and the specification. Each row gives the failing case, its severity, the fix that the
design carries, and the run or test that covers it. A row whose cover is still to come names
the part of the project that will carry it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The window ended when s_int opened, so node o left with a share of every element's
       charge and each weight read low by C_o/C_int (code 255 off by 0.4 to 1.6 LSB).
     - fatal
     - The window ends on the mute edge. s_int stays closed through the restore and opens
       after the crossing, so o is restored and counted with int.
     - ``system`` bench (codes 190 to 255 in ``level_err_lsb``); ``elem8`` bench, element 11
       against its dc current (``err11_na``)
   * - 2
     - With no path for irst outside calibration, int drifted, and the first measurement
       started from another state (up to 7.5 LSB in one weight).
     - fatal
     - The reset stays closed and vr stays on outside calibration. A calibration waits a
       settling time and discards its first pedestal.
     - ``system`` bench prints every raw count (``count_0`` to ``count_21``) and the stored
       values of a second calibration after the pulse (``recal_drift_counts``); the logic test
       checks the discarded pedestal
   * - 3
     - The pedestal's rounding enters every selected weight, up to seven times.
     - serious
     - Counting on both clock edges, eight pedestals summed with their fraction bits.
     - ``system`` bench at every corner; logic test (pedestal sum and fraction); row
       ``phase_err`` (``model.phase_err_lsb``: codes 120, 254 and 255 with the crossing phase
       swept over a half clock, noise off)
   * - 4
     - A minimum-size element 0 moves by a factor of two against element 1 between corners,
       so redundancy broke.
     - serious
     - Every element and the ng diode are built of one 1 um by 1 um unit at one length.
     - ``elem8`` bench prints ``weight_0`` and ``w1_over_2w0`` at every corner and sample;
       rows ``yield`` and ``yield_stretch`` (``model``, 20 seeds at every corner)
   * - 5
     - The logic draws about 64 uA, and d_cosim draws nothing, so the idd row would pass.
     - serious
     - The logic gates its own clock when idle and stim steers without a clock.
     - ``idd`` row, with the synthesised logic at transistor level, idle with clk at 10 MHz,
       simulated in 14 parts because one deck of its 23,000 kit transistors passed 15 GB in
       ngspice
   * - 6
     - X moved 50 mV between element 0 alone and full scale, shifting every element by 0.5 %.
     - serious
     - Amplifier gain of 40 dB or more at every corner, X within 4 mV across codes.
     - ``loop`` bench prints ``x_0_mv`` to ``x_11_mv``, ``x_bleed_mv``, ``x_all_mv`` and
       ``x_spread_mv`` at every corner
   * - 7
     - The calibration-time budget failed at every corner.
     - serious
     - Common-gate restore input, vt 30 mV above vr, arm time from measured settling.
     - rows ``cal_time`` and ``cal_time_stress`` (``model``: +15 mV comparator offset and
       every element 10 % high); the ``system`` bench prints ``cal_time_us``
   * - 8
     - Search edges: weights reset to zero, a negative code-0 target wrapping, overflow at
       codes 252 to 255, writes and calibrations during a pulse.
     - serious
     - Weights reset to all ones, sel zero until a calibration ends without err, 14-bit
       signed search with a clamped target, writes held during stim, cal ignored during stim.
     - logic test (``tests/logic``): all 256 codes against a wide-integer search, code 0 with a
       large bleed, reset, forced timeout, wr and cal during stim
   * - 9
     - No run covered low vdd with high vddh, nor the opposite crossing.
     - serious
     - Crossing runs before the corners are closed.
     - ``make crossings``: the bias, comp, integ, lshv, loop, zout, pulse and idd benches at six
       supply and passive crossings, recorded in ``doc/crossings.rst``
   * - 10
     - The eighth element is k = 7, while a row said element 8.
     - minor
     - The row and the bench name k = 7.
     - ``elem8`` bench measures element 7
   * - 11
     - The mute step couples the cascode's gate-drain overlap times its gate swing into o
       (0.16 LSB at full scale with 3 fF).
     - serious
     - A compact cascode (W 1 um, L 0.7 um, about 0.4 fF overlap).
     - ``elem8`` bench, elements 7 and 11 against their dc currents; ``system`` bench, codes
       190 to 255

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A stim raised during a calibration window sends the element's current to the electrode,
       int is not drained, and the stored weight is about zero with err low. A stim raised
       during a search changes the set in mid-pulse.
     - serious
     - s_elec is held open while busy is high, and a stim raised while busy is ignored until
       it falls and rises again. busy stays high until the new set has settled.
     - logic test: stim during element 11's window, stim during a search
   * - 13
     - Charge from node o (armed at vddh) lifts int towards vt, so a pedestal can start above
       the trip point and read zero.
     - serious
     - Node o is kept near 9 fF (about 6 mV on int at vddh 3.6 V). A measurement whose
       comparator is already high when counting starts sets err.
     - logic test: cmp high at the count start sets err; ``system`` bench prints every raw
       count; row ``vt_margin`` (``model.vt_margin_mv``: vt less int at each window start
       after node o's charge, 20 seeds at every corner)
   * - 14
     - The bleed flows into the electrode at code 0 and before a calibration.
     - serious
     - s_elec stays open, and o stays on vddh, at code 0 and without a valid calibration.
     - logic test: code 0 and reset with stim high keep s_elec low
   * - 15
     - irst also charges int during the window, so a count that starts after the window makes
       the pedestal difference 16 Ibleed/Irst minus 16, and every level 0.5 LSB high.
     - serious
     - The counter starts at the window start in every measurement, so the difference of two
       pedestals is the bleed alone.
     - logic test: the bleed weight equals the 16-clock pedestal less the average

Review of the first circuit and of the revised plan
---------------------------------------------------

The first whole circuit was reviewed by reading it and by runs with mismatch seeds, at codes
outside the 16, at the supply and passive crossings, and with a loop broken at the cascode
gate. The revised plan was then read again with short runs at ss 0 C and ff 70 C.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - With mismatch seeds the levels read 0.51 and 0.56 LSB at ff_hot, and the large
       elements' weights read 0.2 to 0.34 % low: o fell 1.4 to 1.7 V at each window start and
       the window was about 0.8 ns short.
     - serious
     - o is armed on vrr. The window opens and closes on rising edges of elmis_lshv outputs
       (s_int_h and mute_h), and a 40 fF capacitor on the cascode gate holds the mute edge's
       lift. vr follows vdd, so int stays above 1.4 V.
     - row ``gain_err`` (``elem8.gain_err_pct``, 3 seeds, every corner, still pending with its
       best figure); row ``levels_mismatch`` (``system.level_err_lsb``, 3 seeds)
   * - 17
     - The loop bench put a source in series with vx_ref, which opens nothing, and took
       H/(1-H), which holds only for identical paths. It also left out the 4 fF on X.
     - serious
     - The loop is broken at the amplifier's sense port xs (elmis_top ties it to X) by
       Middlebrook's double injection, with elmis_top's loads on X and o, o on the electrode
       and on int.
     - row ``loop``; ``tests/measure/loop_gain.sp`` with an asymmetric loop on which H/(1-H)
       misses the margin
   * - 18
     - Charge and impedance were taken as absolute values, so a pulse of the wrong polarity
       and a negative output resistance passed.
     - serious
     - Sunk charge counts positive and a sourced pulse or level leaves the figure without a
       number. Any dI/dV at or below zero in the zout sweep leaves ``min_gohm`` without a
       number.
     - ``tests/measure/charge_error.sp``, ``stim_error.sp`` and ``impedance.sp`` (sourced
       pulse, sourced level, negative and falling slopes must fail)
   * - 19
     - cmp drove an ideal adc_bridge with no load in the system and elem8 benches.
     - minor
     - cmp is loaded with a sky130_fd_sc_hd__buf_2 input in both benches.
     - ``system`` and ``elem8`` benches
   * - 20
     - stim raised 200 to 350 ns after wr is cut after 40 to 190 ns with no flag.
     - serious
     - The grant is decided at the stim edge from busy alone, and a search or calibration
       starts only when stim, its synchronised copy and the grant are all low.
     - ``logic`` bench (row ``logic_failures``): stim swept after wr and after cal in 50 ns
       steps, every pulse whole or refused; ``tests/logic``
   * - 21
     - A cal raised during a search or its settling is dropped.
     - serious
     - A flip-flop clocked by cal holds the request (unless stim is high) and keeps the
       clock enabled until the calibration starts.
     - ``logic`` bench: cal during a search and during the settling, each followed by a
       calibration; fault ``cal_ignored_while_busy``
   * - 22
     - Synchronisers on the free-running clock and the tree that balances them draw about
       13 uA at 10 MHz.
     - serious
     - The kit's sky130_fd_sc_hd__dlclkp is the only cell on clk. wr, cal and stim clock
       their own capture flip-flops, which are synchronised in the gated domain.
     - ``logic`` bench: no gated clock edge over 1,000 idle clocks, after reset and after a
       search; ``idd`` bench with the synthesised logic at transistor level
   * - 23
     - code is taken 2 to 3 clocks after wr rises.
     - serious
     - code is registered by flip-flops clocked by wr. The pin table gives its setup, hold
       and least width.
     - ``logic`` bench: a one-clock wr strobe with the bus moved 5 ns after the edge, and
       two writes in quick succession
   * - 24
     - The logic test passes with the timeout halved, the clock gate forced on, and weights
       zero-extended.
     - serious
     - New cases, each shown to fail on a mutant: crossings at exactly 8190 and 8191 half
       counts, the idle gated-edge count, a dead element 0 with pedestal fraction 7/8 over
       all codes.
     - ``logic`` bench and ``tests/logic``
   * - 25
     - Arming o on vdd misses the window start by up to 0.48 V, with a sign that flips between
       corners.
     - serious
     - o is armed on vrr, a second follower on vr's gate bias with a 6.4 uA pull-up that is
       on during calibration only.
     - ``elem8`` bench, ``o_minus_int_mv`` (within 50 mV at every corner)
   * - 26
     - Opening the window on the unmute edge dipped X by 33 to 36 mV.
     - serious
     - The window opens on s_int_h, 4 us after the unmute, and the mute edge no longer lifts
       the cascode gate.
     - row ``gain_err``
   * - 27
     - Opposite transitions of one elmis_lshv differ by 0.19 to 0.29 ns.
     - serious
     - Both window edges are rising outputs of elmis_lshv launched on the rising clock edge.
     - ``elem8`` bench, ``window_err_ns`` (within 0.1 ns at every corner)
   * - 28
     - A wr captured 150 ns before stim refuses the pulse while busy stays low.
     - serious
     - busy rises from the captured wr or cal edge, before the gated clock wakes, and falls
       when the request is served. Bits 0 and 1 of the status word (rsel 15) say whether
       the last stim edge was granted or refused.
     - ``logic`` bench: wr 150 ns before stim and cal 50 ns before stim, with busy and the
       status word checked
   * - 29
     - With mismatch the worst-case sum of the level budget passes 0.5 LSB.
     - minor (in part wrong)
     - The measurement's gain gets its own row; a Monte Carlo of the calibration shows the
       worst case does not occur.
     - rows ``gain_err``, ``levels_mismatch``, ``yield`` and ``yield_stretch``
   * - 30
     - LVS merges parallel fingers, and a 2 um finger carries 12 % less a unit than a 10 um
       one.
     - serious
     - Every drawn device keeps its schematic's finger width (element 9 drawn at 9.63 um a
       finger for 9.625 um, the generator's 10 nm grid).
     - ``elem8`` bench on the extracted array, ``weight_sum_lsb`` against 255 LSB
   * - 31
     - At ff_hot int fell to about 0.82 V in element 11's window.
     - minor
     - vr follows vdd through a thin lvt pfet diode and rises to 2.5 V at ff_hot.
     - ``elem8`` bench, ``int_min_v``; row ``gain_err`` at ff_hot

Review of the built specification
---------------------------------

The landing that closed the corners, drew the DAC array and the sink and added the model, the
logic flow and the datasheet was reviewed from a clean clone's CI run, by reading the netlists,
the model and its benches, and by taking that run's element-bench and model folders apart.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The model's windows drained int with each element's dc current, so its weights lay 1 to
       6 counts from the transistors' and its yield left out the measurement's gain error of
       0.08 to 0.13 %.
     - serious
     - Each of elements 8 to 11 drains int and o in the model with the charge that its window
       takes in the blocks deck, less node o's arm share. Elements 0 to 7 and the bleed keep
       their dc current, since their windows differ from it by under 0.5 count.
     - row ``weights_agree`` (``agree.weight_diff_counts``, 1 count, every corner); the
       ``model`` bench prints ``gain_pct_8`` to ``gain_pct_11``; rows ``yield`` and
       ``yield_stretch`` with the gain in
   * - 33
     - agree compares two calibrations whose integer weights can round apart, and element 0
       (0.26 LSB) exceeds the row's 0.2 LSB, so a code near a decision differs by a whole
       small element.
     - serious
     - agree stays as locked. weights_agree holds the analog weights, and the bench prints the
       level difference with the model searching on the transistors' stored weights and each
       code whose sets differ, with its margin to the decision on both sides.
     - row ``agree``; ``agree.same_weights_lsb``, ``agree.flipped_codes`` and the
       ``flip_*`` figures
   * - 34
     - The measurement's gain error (0.083 to 0.127 %) comes from o's arm level falling with
       the element's current, a constant charge on elements 8 to 10, and X lagging while o
       ramps.
     - serious
     - Partly fixed. The boost amplifier's bias doubles to 200 nA during calibration only,
       which cuts the square-law loss by about a quarter, and the drawn sink runs gdump
       between two plates of o (1.2 fF) so that the falling cascode gate's charge into o is
       returned at the window end. A fit shows almost no constant part. The row stays unmet
       in ``signoff/pending``, since the square-law loss alone spreads elements 8 to 11 over
       about 0.07 %.
     - row ``gain_err``; ``doc/notes/measurement-gain.rst``, attempts 4 to 6
   * - 35
     - The flow left four slew violators at the slow corner on the net that drives s_elec,
       outside ``flow_violations``, because the repair step treats logic reached by the stim
       clock as clock network.
     - minor
     - After the clock tree each net with a slew, capacitance or fanout violator is repaired
       on its own (the s_elec driver becomes a nor4_4), and ``flow_violations`` counts those
       violators at the slow, fast and typical corners.
     - row ``flow_violations``; ``tests/flow/figures.tcl``
   * - 36
     - A cal raised before irst's pin has charged fails, vddh without vdd drives the electrode,
       and stored weights hold only at their calibration's vdd and temperature.
     - serious
     - The datasheet states these conditions of use.
     - no bench
