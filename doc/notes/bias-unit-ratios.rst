Bias currents off by the kit's width bins
=========================================

The first elmis_bias set its current ratios by device width at one length, for example a
pfet_01v8 of W 0.96 um against its W 1 um diode for the element gate current. The kit bins
every width separately, and a W 5 um pfet carried 1.85 times the current of a W 1 um one at the
same gate voltage, not 5 times. The ng diode then ran at 192 nA instead of 96 nA, the elements
came out 1.8 times nominal, and zout was judged at 8.9 to 13.1 uA instead of 6 uA.

Every ratio in elmis_bias is now made of repeated unit devices (nfet_01v8 and pfet_01v8 of
W 1 um, L 2 um, pfet_g5v0d10v5 of W 1 um, L 2 um), with halves made of two units in series. The
``bias`` bench prints each output (``signoff sim signoff/elmis.toml bias``), and the amplifier
bias reads 96.6 to 101.2 nA for 100 nA over the three corners.

Mismatch of the units that set ng
---------------------------------

With every unit of the ibias and pcore mirrors at W 1 um, L 2 um, one ss_cold seed of the
whole circuit (``signoff run``, ``levels_mismatch``) read all its weights 13 % below nominal.
They summed to 250.5 LSB with the bleed, so codes 254 and 255 both gave 250.5 LSB and the row
read 4.46 LSB. The mismatch of the single-unit diodes in the chain to ng sets the scale of every
element at once, and calibration cannot add range. Those units are now W 4 um, L 8 um (the same
ratio, a sixteenth of the mismatch variance), and the weights of three ss_cold seeds sum to
279.8 to 290.0 LSB in the element bench.
