Drawing the DAC array and the sink core
=======================================

Both blocks are drawn by Tcl for Magic with the kit's device generators (``layout/elmis_dac.tcl``
and ``layout/elmis_sink.tcl``), and ``make layout`` writes their GDS into build/layout. The
problems below were met on the way, each with its fix.

Finger widths on a 10 nm grid
   The generator draws each finger as w/2 on either side of a grid point, and Magic refuses a
   finer internal grid, so a finger is a whole number of 10 nm. Element 9's 9.625 um fingers
   are drawn at 9.63 um (154.08 um in total, 0.05 % wide, the same width bin), and elements 6,
   8, 10 and 11 take the nearest 10 nm finger (9.67, 9.78, 9.96 and 9.81 um). LVS compares
   within 1 %, and calibration absorbs the difference.

Finger width, not device width
   The sink generator's w is per finger, so the script passes W/nf. Without that the tail
   (W 2 um, nf 2) came out 4 um wide.

HV n-implant spacing
   Two g5v0d10v5 nfets whose guard rings abut leave their HV n-implants 0.66 um apart against a
   0.7 um rule, and the tap between them blocks the merge. Rows leave 0.06 um between ring
   boxes.

Overlapping rings
   Rings from separate generator cells clashed at their contact cuts. The sink script places
   the devices and then flattens them, so rings, implants, thick-oxide markers and wells merge.

A body reached only through the well
   LVS refused the arm switches' ring once it was spaced from the steering row, because it
   reached vddh only through the n-well. The two rings are joined in metal.

Tall mute switch
   xmute (W 2 um) is taller than its row, and the HV rules want 0.76 um from diffusion in an
   n-well to a p-tap, so the arm switches sit 1.05 um clear of its ring.

MIM top-plate contacts
   The metal 3 under a top-plate via must lie 1.34 um from the MIM edge, and no via2 may come
   within 0.1 um of it. Both MIMs of the sink reach their nets through metal 4 and a metal 3
   island placed accordingly.

The input pair's well
   The boost amplifier's input pair has its body on its tail, so xpx and xpr sit in an n-well of
   their own, 2 um from the vddh wells by the HV well rule.

A rerun of a script reopened the last run's ``.mag`` file, so each script deletes it before it
loads the cell.
