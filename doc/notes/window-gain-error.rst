Large elements read low
=======================

With the ng diode at 1 uA in 160 units, the levels row missed by 0.037 LSB at ff_hot (0.537 LSB
at code 255), and the large levels came out high at every corner (code 255 at 255.12, 254.83 and
255.54 LSB at tt, ss_cold and ff_hot, in ``make signoff``). The stored weights of the large
elements read low against their dc currents into out at 1.65 V, and more so the larger the
element:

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

The weights are those of the system bench (integer part, 0.73 nA a count), and the dc currents
come from a scratch operating-point run of elmis_bias, elmis_dac and elmis_sink with one element
on.

Ruled out, each in a scratch run of the output path:

* The dc current does not depend on the output voltage. Element 11 moves by under 10 ppm from
  0.7 to 2.0 V at tt and ff_hot.
* The element current moves 0.018 % a millivolt of X, so the X error below explains under
  0.1 %.
* The leakage into int in the restore state is 7 pA at ff_hot (0.06 % of the restore current).

Seen: with element 11 and int on 3 pF, X dips 12 mV within 50 ns of the window start, when o
falls from vddh to int and the cascode's threshold rises with its lower drain voltage. X
recovers within about 0.4 us and then runs about 3.4 mV low while o ramps down at 1 V/us,
because the amplifier must ramp the cascode gate. The dip couples into ng through the gate-drain
capacitance of the large elements, whose current then sags for a few ng time constants.

Attempts:

1. The mute pull-down was delayed by two inverters. It took 0.15 ns off a window that read
   0.77 to 0.85 ns short with int held at 1.5 V, and was not kept.
2. The ng diode was doubled to 2 uA in 320 units, which halves ng's time constant. The levels
   row then reads 0.208, 0.297 and 0.457 LSB at tt, ss_cold and ff_hot (``make signoff``), and
   this change was kept. It costs 1 uA of vdd current.

The margin at ff_hot is thin. Arming node o near the window's own voltage instead of at vddh
would remove the dip at its source.

Node o is now armed on vrr, and the large elements' weights are followed further in the note on
the gain of the element measurement.
