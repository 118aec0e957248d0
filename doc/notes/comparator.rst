Comparator
==========

Power-down current
------------------

Pulling the first-stage output to vss in power-down opened a path from vddh through the
diode-side load, the input pair and the tail into the switch (24.5 uA). The power-down state
now holds that output high and the second stage low, and the off current is 0.02 to 0.16 nA
(``comp`` bench).

Pulse at power-up
-----------------

With the input 30 mV below the threshold, cmp pulsed high about 350 ns after pd_h fell in 10 of
30 mismatch samples, because the second stage came up before the first left its rest state.
The rest state is now the one that an input below the threshold gives, which needed the input
pair swapped and one more inverter on vddh. No pulse was seen in 30 samples.

Delay on the slow ramp
----------------------

The restore ramp is only 0.38 mV a clock. With a large second-stage driver the first-stage output
had to slew 1.2 V back from its rail, and the delay was 5 us. A W 1 um, L 2 um driver and a
400 nA tail give 0.97 us. The delay is the same at every crossing, so the pedestal removes it.

Load length against noise
-------------------------

Lengthening the mirror loads to L 7.6 um cut the offset sigma from 3.4 to 2.7 mV, but the
flicker noise at ff_hot rose from 29 to 47 uV. The loads stay at L 6 um (noise 26 to 31 uV).
