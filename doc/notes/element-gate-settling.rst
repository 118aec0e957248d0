Element gate settling after a switch
====================================

Switching an element's drain from 0 V to X at 0.5 V kicks ng through the element's
gate-drain overlap. With the first ng diode (16 units at 96 nA) and about 9 pF of element gates
on ng, the kick was 15 mV for element 11 and decayed with a time constant of about 2.5 us.
The element currents were still 13 % high 4 us after the switch, which is the arm time, so the
measured weights were several LSB off. The same kick came from X collapsing to ground while the
cascode was muted.

Two changes fix it. The ng diode carries 1 uA in 160 units, which brings the time constant
to about 0.3 us (it was later doubled to 2 uA in 320 units, see the note on the large
elements). While muted, elmis_sink hands the element current to a copy of the cascode on vddh,
so X stays at 0.5 V through the restore. The ``pulse`` bench, which switches a full-scale
set in and out, reads a charge error of 0.012 LSB at every corner (``make signoff``).
