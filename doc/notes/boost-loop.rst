Boost amplifier and cascode
===========================

Gain at ff_hot
--------------

With L 4 um mirrors the amplifier gain was 38.7 dB at ff_hot and X moved 3.4 mV across codes.
Mirrors of L 8 um raise the gain to about 50 dB. They were also narrowed to W 0.5 um to win back
the phase margin that the longer devices cost. The ``loop`` bench prints ``x_spread_mv`` of
1.0 to 1.1 mV at the three corners.

Cascode drain-to-bulk current
-----------------------------

The first cascode (W 2 um, L 0.5 um) gave 1.3 GOhm at out = 3.0 V. Its drain-to-bulk current
grows about e-fold every 0.15 V and bypasses the regulated X node, and longer or wider devices
made it no better. A cascode of W 1 um, L 0.7 um gives 1.67 GOhm or more at every corner
(``zout`` bench). The margin depends on the kit's L 0.7 um bin.

Gate switches
-------------

The smaller cascode needs up to 1.85 V on its gate at ss_cold, which an nfet switch with 3.0 V
on its own gate barely passes. The switches between the amplifier and the cascode gate are
transmission gates.

Element 10 switch drop
----------------------

At 1.6 uA a minimum drain switch dropped 15.6 mV at ss_cold. Elements 10 and 11 have switches of
twice the width (5.5 mV).
