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
   3 mV in element 11's window at a loop crossover near 1 MHz. The element currents fall by
   0.018 % a millivolt of X, so the large elements read low.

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
   ff_hot (element 11). This is the circuit as built. With the drawn blocks extracted and three
   seeds, ``bash .ci/run`` gives 0.087, 0.127 and 0.090 % at tt, ss_cold and ff_hot.

Scratch variants on attempt 2 at ss_cold, not kept: the compensation MIM at 7 um (element 11
at -0.012 %, element 8 at 0.080 %), the vrr pull-up at 48 units with a 45 um follower (0.074
%), the arm pfet next to o at 1 um (0.277 %), and an ideal switch in place of that pfet
(0.277 %), which rules out its channel charge as the cause of the offset.

Open
----

Elements 8 to 10 read about 0.5 to 1 count high against their dc currents at ss_cold, with
the window length, the cascode current and every other current into int accounted for by
ammeters in a scratch copy of the run (the extra charge passes from int to o). Its source is
not found yet. The row stays in ``signoff/pending`` with its best figure. The levels rows hold
with it, since the error is under 1 count an element.
