Gain of the element measurement
===============================

The ``gain_err`` row holds the largest gain error of elements 8 to 11 to 0.04 %. The figure is
each weight, taken from the analog crossing time of cmp, against 16 times the element's dc
current into out at 1.65 V over the restore current (``elem8`` bench, ``gain_pct_8`` to
``gain_pct_11``). Every figure below is from ``signoff sim signoff/elmis.toml elem8 --corner
CORNER --samples 0`` on the schematics at the step named, unless another run is named.

Simulator accuracy
------------------

At the default reltol of 1e-3 the eight pedestals of one calibration scattered by 0.2 counts,
and the trapezoidal rule left a ringing on i(vout) that moved the averaged dc levels by 0.03 %.
Two runs of one netlist that saved different vectors differed by 0.07 % in ``gain_pct_8``.
The elem8 and system decks run with ``method=gear reltol=1e-5``. At ss_cold the gain figures
then agree with a run at reltol=1e-6 within 0.001 %, and the pedestals agree within 0.002
counts. The element bench takes about 2 minutes a corner and the system bench about 6.

Causes found
------------

Node o on vddh
   The first circuit armed o on vddh, so o fell 1.4 to 1.7 V at every window start. Node o is
   now armed on vrr, a replica of vr, through two pfets during calibration. The gate of the
   arm pfet next to o is s_int_h, so the window opens on a rising edge of an elmis_lshv and
   closes on the rising edge of mute_h from another one. o starts each window within 46 mV of
   int (``o_minus_int_mv``), and the two edges lie within 0.1 ns of 800 ns apart at half of
   vddh (``window_err_ns``).

The mute edge lifts the cascode gate
   With the cascode gate node bare, the rising mute_h coupled through xmute and xgatep and
   lifted the gate by 0.17 V for about 0.5 ns before xmute pulled it down. The cascode current
   spiked to six times its value, which made every window about 1.6 ns long at ss_cold
   (``gain_pct_8`` 0.246 %). A 40 fF MIM on the gate holds the lift to about 20 mV. An 80 fF
   capacitor gave the same figures, so the lift no longer sets the gain.

int near 0.86 V at ff_hot
   With vr from a diode stack on vss (1.79 V at ff_hot), int fell to 0.86 V in element 11's
   window. The cascode then neared triode, the amplifier could not follow o, and X sagged by
   6.3 mV by the end of the window, so element 11 read 0.2 % low. vr is now a thick pfet
   follower on a thin lvt pfet diode below vdd: 2.06, 2.28 and 2.50 V at ss_cold, tt and
   ff_hot (``bias`` bench), and int stays above 1.4 V (``int_min_v``).

X sags while o ramps
   While int and o ramp down, the amplifier must move the cascode gate, and X lags by 1 to
   3 mV in element 11's window at a loop crossover near 0.6 MHz. The element currents fall by
   0.018 % a millivolt of X, and the dip of X reaches ng through element 11's gate-drain
   capacitance (10 uV at ss_cold), so the large elements read low.

What the error is made of
   Against the element current I, the error of elements 7 to 11 in counts fits a + bI + cI²
   within 0.07 count at every corner. The constant a is under 0.07 count, so the error is a
   gain b and a loss that grows as the square of the current, which in percent changes by c
   for every microampere. The table holds the fit for the circuit of attempt 3 with the drawn
   blocks extracted and nominal devices.

   .. list-table::
      :header-rows: 1

      * - Corner
        - b (%)
        - c (% per uA)
        - Element 8
        - Element 11
      * - tt
        - 0.122
        - -0.058
        - 0.082 %
        - -0.053 %
      * - ss_cold
        - 0.147
        - -0.053
        - 0.122 %
        - -0.005 %
      * - ff_hot
        - 0.099
        - -0.061
        - 0.053 %
        - -0.092 %

   No choice of b brings elements 8 and 11 within 0.04 % of zero at ff_hot while c stays
   near 0.06 % a microampere, and b is 0.05 % larger at ss_cold than at ff_hot.

The parts of the gain
   Ammeters on the cascode, the arm, the int switches and every branch of int in a scratch
   copy of the schematic run at ss_cold split element 8's +0.54 count. The cascode current
   leaves o for about 0.3 ns after mute_h crosses half of vddh, while the gate falls, and the
   arm stops feeding o about 0.1 ns before s_int_h crosses it, so the window is about 0.4 ns
   longer than its edges (+0.3 count). The falling gate also sends its gate-drain charge into
   o, about 0.2 count more than with the bleed alone. About 1 pA leaves int through the reset
   switch and the int switches during the restore (+0.13 count), and X's lag takes 0.23 count
   off. The arm level adds under 0.06 count. With vrr replaced by an ideal copy of vr in the
   copy with ammeters, element 8 moved by -0.005 % and
   element 11 by -0.01 %, a quarter of what o's capacitance times the fall of its arm level
   predicts, because most of the kick that s_int_h puts on o leaves through the arm pfet
   before it opens.

The mute edge through the wiring
   The extracted sink carries 1.0 fF from the mute_h track to the cascode gate track, which
   lifts the gate as mute_h rises and lengthens every window. Removing that capacitor alone
   from the extracted netlist took element 8 from 0.122 to 0.097 % at ss_cold and element 11
   from -0.005 to -0.022 %. The extracted sink as a whole adds 0.05 % to b against its
   schematic.

Window length figure
   ``window_err_ns`` was the difference of two times found by ``meas ... when``, and ngspice
   keeps seven digits of each, which is 0.1 ns late in a calibration. The bench read exactly
   -0.1 or 0 ns where the window was 0.07 ns short. The figure now comes from one trig-targ
   measure, and the measurement test has a case 0.04 ns long.

Attempts
--------

1. o armed on vrr through two 4 um pfets, the arm released by s_int_h: ``gain_err_pct`` 0.084,
   0.246 and 0.185 % at tt, ss_cold and ff_hot.
2. 40 fF on the cascode gate, and vr one thick pfet diode below vddh: 0.076 % at ss_cold and
   0.064 % at ff_hot (element 11 at -0.03 and -0.05 %). This put the irst pin at vddh at
   ss_cold, because the restore device's gate then had to follow vr, and an external current
   source could not drive it there. It was not kept.
3. vr on a thin lvt pfet diode below vdd and the restore device's gate on vdd, which leaves
   the irst pin about 0.3 to 0.6 V below vddh: 0.122 % at ss_cold (element 8) and 0.099 % at
   ff_hot (element 11). With the drawn blocks extracted and three seeds, ``bash .ci/run``
   gives 0.087, 0.127 and 0.090 % at tt, ss_cold and ff_hot.
4. The boost amplifier's bias raised from 100 to 200 nA during calibration, through a second
   mirror branch in elmis_bias enabled by ref_en_h. The loop's crossover with o on int rises
   from 0.56 to 0.84 MHz at ss_cold and from 0.65 to 0.97 MHz at ff_hot, and its phase margin
   with the bleed alone falls to 54.5, 52.8 and 49.5 deg at ss_cold, tt and ff_hot (``loop``
   bench). c falls by about a quarter, and the stimulation state is left as it was. It is kept.
5. About 1.2 fF from gdump into o, drawn as gdump on metal 3 between two plates of o on metals
   2 and 4 along the steering channel. gdump rises to the gate voltage as the mute switch
   pulls the gate down, so it returns the charge that the falling gate sends into o, which
   grows with the element's current. The extracted capacitance is 1.19 fF (0.20 fF before).
   The elmis_sink configuration passes DRC, LVS and zout. Intermediate drawings of 0.49, 0.63
   and 1.04 fF gave 0.105, 0.100 and 0.084 % at ss_cold and 0.068, 0.069 and 0.072 % at
   ff_hot. It is kept, and with attempt 4 it is the circuit as built.
6. The bias raised to 300 nA during calibration with a third branch, on top of attempt 5.
   The phase margin with the bleed alone fell to 45.2 deg at ff_hot, 48.4 deg at tt and
   50.1 deg at ss_cold, and the row's worst element (8 at ss_cold) moved by under 0.004 %, so
   it was not kept.

Attempts 4 to 6 are from ``signoff sim signoff/elmis.toml elem8 --corner CORNER --samples 0``
with the drawn blocks extracted. Attempt 3 is the same run at commit d041c04.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Element 8
     - Element 9
     - Element 10
     - Element 11
     - gain_err_pct
   * - 3
     - tt
     - 0.082
     - 0.057
     - 0.023
     - -0.053
     - 0.082
   * - 3
     - ss_cold
     - 0.122
     - 0.097
     - 0.062
     - -0.005
     - 0.122
   * - 3
     - ff_hot
     - 0.053
     - 0.029
     - -0.010
     - -0.092
     - 0.092
   * - 4
     - tt
     - 0.079
     - 0.059
     - 0.031
     - -0.027
     - 0.079
   * - 4
     - ss_cold
     - 0.119
     - 0.097
     - 0.070
     - 0.018
     - 0.119
   * - 4
     - ff_hot
     - 0.049
     - 0.029
     - -0.002
     - -0.064
     - 0.064
   * - 5
     - tt
     - 0.037
     - 0.033
     - 0.015
     - -0.035
     - 0.037
   * - 5
     - ss_cold
     - 0.079
     - 0.074
     - 0.056
     - 0.011
     - 0.079
   * - 5
     - ff_hot
     - 0.002
     - -0.001
     - -0.019
     - -0.073
     - 0.073
   * - 6
     - tt
     - 0.034
     - 0.032
     - 0.017
     - -0.026
     - 0.034
   * - 6
     - ss_cold
     - 0.075
     - 0.071
     - 0.057
     - 0.018
     - 0.075
   * - 6
     - ff_hot
     - 0.000
     - -0.001
     - -0.017
     - -0.063
     - 0.063

With three seeds (``--samples 3``), attempt 5 gives 0.047, 0.089 and 0.072 % at tt, ss_cold
and ff_hot, against 0.087, 0.127 and 0.090 % for attempt 3 in the last CI run. The other
benches that the two kept changes can move gave the figures below with the circuit of commit
991972a, from
``signoff sim signoff/elmis.toml BENCH --corner tt,ss_cold,ff_hot`` (idd at tt, system and
elem8 with ``--samples 3`` as well).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``system.level_err_lsb``, nominal
     - 0.118
     - 0.140
     - 0.287
   * - ``system.level_err_lsb``, worst of 3 seeds
     - 0.239
     - 0.244
     - 0.235
   * - ``system.stim_err_lsb``
     - 0.142
     - 0.065
     - 0.060
   * - ``loop.pm_deg``
     - 52.8
     - 54.5
     - 49.5
   * - ``zout.min_gohm``
     - 2.13
     - 1.69
     - 1.78
   * - ``pulse.q_err_lsb``
     - 0.030
     - 0.027
     - 0.034
   * - ``integ.headroom_v`` (irst pin below vddh)
     - 0.56
     - 0.60
     - 0.49
   * - ``elem8.err_na``, worst of 3 seeds
     - 0.56
     - 0.27
     - 0.50
   * - ``bias.supply_off_ua`` and ``supply_on_ua``
     - 3.44, 10.36
     - 3.37, 10.10
     - 3.50, 10.62
   * - ``idd.supply_ua``
     - 3.97
     -
     -

The comp and lshv benches were run at the three corners as well. At the crossings of
``tb/crossings.toml`` the elem8 bench gives 0.035 % at ss_vddh_high and 0.054 % at
ff_vddh_low, with no err and calibration in 796 and 755 us.

The nominal levels at ff_hot read 0.287 LSB against 0.118 LSB before attempt 5, and attempt 4
alone (commit 1ce2c11, ``system --corner ff_hot --samples 0``) still reads 0.118 LSB. Codes
23 and 39 now choose a set without element 0 (22.759 and 38.713 LSB), which is one element 0
(0.293 LSB) below their earlier levels. The worst level of the levels and levels_mismatch rows
together fell from 0.329 LSB in the last CI run to 0.287 LSB.

Scratch variants at ss_cold, not kept: the amplifier bias doubled at all times on the
schematics (c from -0.043 to -0.033 % a microampere, element 8 unchanged), and a thick nfet of
1 or 2 um with its gate on gdump and its source and drain on o in place of the drawn coupling
(element 11 rose to +0.044 and +0.041 %, since its junctions add to o). A scratch run with vrr
as an ideal copy of vr read 0.36 % without ammeters and 0.067 % with them, at reltol=1e-5 and
at 1e-6 alike. The circuit as built moved by under 0.001 % between runs that saved different
vectors, so the ideal-source figures above are taken as a guide only.

Scratch variants on attempt 2 at ss_cold, not kept: the compensation MIM at 7 um (element 11
at -0.012 %, element 8 at 0.080 %), the vrr pull-up at 48 units with a 45 um follower (0.074
%), the arm pfet next to o at 1 um (0.277 %), and an ideal switch in place of that pfet
(0.277 %), which rules out its channel charge as the cause of the offset.

Open
----

The row stays in ``signoff/pending`` with its best figure, 0.089 % at ss_cold with three seeds
(attempt 5). The clean clone's CI run of commit 2c6cc47 gives the same 0.047, 0.089 and
0.072 % at tt, ss_cold and ff_hot. What is left is the square-law loss, which spreads elements
8 to 11 over 0.064 to 0.075 % in that run (element 8 less element 11, in each of its nine
element runs), and a
gain b that is larger at ss_cold than at ff_hot. The loop's margin
with the bleed alone bounds the calibration bias, so a smaller loss needs the loop compensated
otherwise (a zero in series with the compensation MIM, for example) or a cascode whose drain
moves its gate less. The levels rows hold with the gain as it is, since the error is under
1 count an element.
