Level shifter leakage
=====================

The thin-oxide inverter inside elmis_lshv leaked 21 nA at ff_hot at L 0.15 um, and six level
shifters would have used half of the supply budget. At L 0.5 um it leaks 0.16 nA (``lshv``
bench).
