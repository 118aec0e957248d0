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
     - ``system`` bench at every corner; logic test (pedestal sum and fraction); the model
       cases with a swept pedestal phase come with the model
   * - 4
     - A minimum-size element 0 moves by a factor of two against element 1 between corners,
       so redundancy broke.
     - serious
     - Every element and the ng diode are built of one 1 um by 1 um unit at one length.
     - ``elem8`` bench prints ``weight_0`` and ``w1_over_2w0`` at every corner and sample;
       the yield row comes with the model
   * - 5
     - The logic draws about 64 uA, and d_cosim draws nothing, so the idd row would pass.
     - serious
     - The logic gates its own clock when idle and stim steers without a clock.
     - still to come with the flow: the ``idd`` bench will carry the synthesised logic as kit
       cells; until then the row is listed in ``signoff/pending``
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
     - ``system`` bench prints ``cal_time_us``; the ``cal_time`` row comes with the model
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
     - still to come with the corner closure: the ``lshv``, ``comp`` and ``elem8`` benches at
       the crossings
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
       count; the model budget of vt minus vr comes with the model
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
