Supply current of the synthesised logic
=======================================

The idd row is judged with the synthesised elmis_ctrl (2,543 sky130_fd_sc_hd cells, about
23,000 transistors) at transistor level. In one deck ngspice passed 15 GB while still parsing,
because every kit transistor instance carries its own copies of the binned models (about
0.56 MB a transistor, even with ``set ngbehavior=hsa``, which keeps the parse linear). The idd
bench (``tb/idd.tcl``) therefore simulates the logic in parts.

A gate-level Icarus run of the flow's synthesis netlist, from reset with code 255 written and
stim high, gives every net's idle level and fails the bench if any net but clk toggles or any
level is unknown. ``make idd-bench``, which ``make all`` includes, compiles it with the
Makefile's ``RTL_FLAGS`` into ``build/idd/idle_tb.vvp``, and the bench fails when that file is
missing. The clock gate sits alone in the first part, on the 10 MHz clock through 50 Ohm with
2 ns edges. The other 13 parts hold at most 3,000 transistors (about 1.8 GB each), run three at
a time, and have their inputs from the other parts held at the idle levels through 50 Ohm,
which stands for the rest of the logic because it is static while idle. Every driven net and
every flip-flop's storage nodes start at their idle levels by ``.ic``, since an operating point
cannot tell which state a holding latch is in, and each part must end within 10 % of vdd of
those levels. Each part's current is averaged over five whole clock periods after 0.5 us. When
one part of a group fails, the bench ends the other ngspice runs of that group by their process
ids before it exits, so that none outlives it.

In the idd bench of the clean run of commit bf0f701 the logic draws 0.118 uA at tt, of which
0.094 uA is the clock gate, against OpenSTA's 0.55 uA from the typical Liberty (``flow``
bench), whose leakage is about 30 times the transistor models' figure. ``signoff sim
signoff/elmis.toml idd --corner tt`` on commit 7a1e920 gives the same 0.118 uA for the logic in
14 parts, 3.852 uA for the analog deck and 3.970 uA in all (idd.supply_ua). The logic's outputs
are zero in this state, because its weights are not calibrated, so the analog deck drives the
full-scale set itself.
