Co-simulation of elmis_ctrl
===========================

Output port width
-----------------

A 34-bit output port hung ngspice, because the Icarus shim of d_cosim keeps 32-bit values. The
wrapper splits its outputs into a 2-bit and a 32-bit port, which fill the same node list.

Clocked twice
-------------

adc_bridge sends x while an input sits between its thresholds, and Icarus took both 0 to x and
x to 1 as rising edges, so every flip-flop was clocked twice. The wrapper holds each input at
its last known level, and the decks set equal thresholds.

Analog clock
------------

An analog clock through 50 Ohm into adc_bridge cost about 100 time steps at every edge, and the
system bench would have taken 40 minutes a corner. The clock reaches only the co-simulated logic,
so the decks make it with a digital d_osc source. Every logic output still reaches the analog
blocks through sky130_fd_sc_hd__buf_2 cells at transistor level.

Time reversal
-------------

With time steps of 20 to 50 ns the shim printed "time reversal" errors: d_cosim cut back an
analog step to a logic output that Icarus had already passed. The model's output delay is now
50 ns, equal to the largest time step, so no step is ever cut back and every logic output lands
exactly 50 ns after its clock edge. The elem8 and system benches run with no such error at the
three corners (``make signoff``).

Reset of the pin-clocked flip-flops
-----------------------------------

The flip-flops that capture wr, cal and stim have no clock during reset, so a reset that
starts at 0 gives them no edge to act on, and they stayed unknown in Icarus. The wrapper and
the logic benches start rst_n unknown, so that driving it low is a falling edge.
