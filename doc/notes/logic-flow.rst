Logic through the stock flow
============================

Run time
--------

At 40 % utilisation the stock flow took 18.6 minutes on one core, most of it in detailed
routing. A larger core and a reserve on met1 in global routing (``flow/elmis_ctrl/fastroute.tcl``)
halved the routing passes, and the flow now takes 7 to 10 minutes (``signoff sim
signoff/elmis.toml flow`` runs while the flow was set up). Detailed routing varies between 258
and 414 s from run to run, for example when a pass repairs an antenna.

Slew at the slow corner
-----------------------

Every figure below is from the flow bench in the clean run of commit bf0f701. The flow bench
prints ``electrical_violations``, the slew, capacitance and fanout violations
that OpenSTA reports on the routed design, beside the row figures. Four remain at the slow
corner: a nor4_1 drives s_elec with a 2.07 ns slew against the library's 1.5 ns limit. The
repair step skips that net, because stim is a clock in the SDC and its logic towards s_elec is
taken as clock network, and larger repair margins did not change it. s_elec drives only the
input of a buf_2 in elmis_top, and its setup and hold slacks are met at both corners.

Idle power
----------

OpenSTA gives 0.995 uW at 10 MHz with the clock gate closed (typical Liberty), 0.55 uA from
vdd, of which 0.74 uW is leakage and 0.26 uW the clock gate's internal power. The Liberty's
leakage is about 30 times the figure of the kit's transistor models in ngspice (1.1 nA against
0.035 nA a flip-flop).

OpenSTA crashed in report_power after set_case_analysis on the clock gate's GATE pin, so the
report sets zero activity on GCLK instead, and deletes the pin-event clocks, whose ports take
no activity.
