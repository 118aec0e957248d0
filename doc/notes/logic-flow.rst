Logic through the stock flow
============================

Run time
--------

At 40 % utilisation the stock flow took 18.6 minutes on one core, most of it in detailed
routing. A larger core and a reserve on met1 in global routing (``flow/elmis_ctrl/fastroute.tcl``)
halved the routing passes, and the flow now takes 7 to 10 minutes (``signoff sim
signoff/elmis.toml flow`` runs while the flow was set up). Detailed routing varies between 258
and 414 s from run to run, for example when a pass repairs an antenna.

Slew on the stim logic
----------------------

stim is a clock in the SDC, because it clocks the grant flip-flops, and OpenSTA carries a clock
through logic. The gates between stim and s_elec are therefore clock network to the flow's
repair step, which passes over such nets, and larger repair margins did not change that. In
the clean run of commit bf0f701 the nor4_1 that drives s_elec (through its output buffer and
the nor2 of s_dump) reached 2.07 ns against the library's 1.5 ns at the slow corner. A run of
``tclsh flow/run.tcl`` on commit d041c04 gave 2.00 ns there and four violators, three pins over
the slew limit and the driver over its capacitance limit.

After the clock tree, ``flow/elmis_ctrl/post_cts.tcl`` lists the slew, capacitance and fanout
violators and repairs each net that holds one with the resizer's single-net repair, with 20 %
of each limit in reserve for the routed wires. Only the net of s_elec needs it, and its driver
becomes a nor4_4.

The row ``flow_violations`` counts, beside the routing, DRC and antenna violations, every slew,
capacitance and fanout violator at the slow, fast and typical corners, a pin once at each
corner where it violates. ``flow/report.tcl`` prints each corner's list between markers. The
bench fails when a list is missing, printed twice or holds a line it cannot read, or when the
pins listed under a check are not as many as OpenSTA counts over all corners. The lists are
taken with ``sta::redirect_string_begin``, because ``with_output_to_variable`` returned nothing
from ``report_check_types -corner`` and OpenSTA then crashed in its fanout count.

``signoff sim signoff/elmis.toml flow --corner tt`` on commit 7a1e920 took 519 s of flow and
gave the following. The slews are OpenSTA's on the routed design with its SPEF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit d041c04
     - Commit 7a1e920
   * - Driver of s_elec
     - nor4_1
     - nor4_4
   * - Its slew at the slow corner (ns)
     - 2.00
     - 0.76
   * - Slew, capacitance and fanout violators
     - 4
     - 0
   * - flow.violations
     - 0 (violators not counted)
     - 0
   * - flow.slack_ns (hold at the fast corner)
     - 0.175
     - 0.175

The worst setup slacks are 9.85 ns at the slow corner and 9.99 ns at the fast one, and the
worst hold slack at the slow corner is 0.57 ns.

Idle power
----------

OpenSTA gives 0.995 uW at 10 MHz with the clock gate closed (typical Liberty), 0.55 uA from
vdd, of which 0.74 uW is leakage and 0.26 uW the clock gate's internal power. The Liberty's
leakage is about 30 times the figure of the kit's transistor models in ngspice (1.1 nA against
0.035 nA a flip-flop).

OpenSTA crashed in report_power after set_case_analysis on the clock gate's GATE pin, so the
report sets zero activity on GCLK instead, and deletes the pin-event clocks, whose ports take
no activity.
