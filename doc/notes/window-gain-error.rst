Large elements read low
=======================

At ff_hot the levels row misses by 0.037 LSB (0.537 LSB at code 255 in ``make signoff``), and
the large levels come out high at every corner (code 255 at 255.12, 254.83 and 255.54 LSB at tt,
ss_cold and ff_hot). The stored weights of the large elements read low against their dc
currents into out at 1.65 V, and more so the larger the element:

.. list-table::
   :header-rows: 1

   * - Element
     - 8
     - 9
     - 10
     - 11
   * - tt
     - 0.00 %
     - -0.05 %
     - -0.17 %
     - -0.26 %
   * - ff_hot
     - -0.09 %
     - -0.20 %
     - -0.27 %
     - -0.34 %

The weights are those of the system bench in ``make signoff`` (integer part, 0.73 nA a count),
and the dc currents come from a scratch operating-point run of elmis_bias, elmis_dac and
elmis_sink with one element on.

What was ruled out, each in a scratch run of the output path:

* The dc current does not depend on the output voltage: element 11 moves by under 10 ppm from
  0.7 to 2.0 V at tt and ff_hot.
* The element current moves 0.018 % a millivolt of X, so the X error below explains under
  0.1 %.
* The leakage into int in the restore state is 7 pA at ff_hot (0.06 % of the restore current).

What was seen: with element 11 and int on 3 pF, X dips 12 mV within 50 ns of the window start,
when o falls from vddh to int, recovers within about 0.4 us, and then runs about 3.4 mV low while
o ramps down at 1 V/us, because the amplifier must ramp the cascode gate. With int held at 1.5 V,
the window charge at 0.34 and 4.8 uA grows as if the window were 0.77 ns (tt) to 0.85 ns
(ff_hot) short of 800 ns, a 0.1 % gain error.

Attempt 1 delayed the mute pull-down by two inverters. It took 0.15 ns off the short window and
was not kept. The error grows with the element, which points at the window start transient on X
and its coupling into ng through the large elements' gate-drain capacitance, not at the switch
edges alone. The row stays in signoff/pending.
