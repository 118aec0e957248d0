Supply and passive crossings
============================

The rows of the specification hold at three corners (tt, ss_cold and ff_hot), in which the
process, both supplies and the passives move together. The ranges of the specification also
allow a slow die with a high vddh, a fast die with both supplies low, and resistors and MIM
capacitors at either end on any die. Before the corners are closed, the shortest bench of each
block is therefore run once at each of the six crossings below. A block that fails at a
crossing is mended and the case kept as a row, or it is listed in ``signoff/pending``.

Running
-------

The crossings are corners of ``tb/crossings.toml``, which includes ``signoff/elmis.toml`` and
so has the same cells, benches and rows. It lies outside ``signoff/`` and is not run by CI.

``make crossings`` runs the benches bias, comp, integ, lshv, loop, zout, pulse and idd, one
bench at a time and two crossings side by side::

    signoff sim tb/crossings.toml BENCH --corner CROSSINGS --samples 0 -j 2 --out build/crossings/BENCH

The printed figures and row lines of each bench are kept in ``build/crossings/BENCH.log``, and
each run's deck and log under ``build/crossings/BENCH/spec``. ``tb/crossings.tcl`` then rewrites
the two tables below from those files, and the target fails when any run gave no figures or
left a main figure without a number. The limits in the Row column are read from
``signoff/elmis.limits.toml``. A crossing judges every row of a bench, including rows that
the specification states at the typical corner only (idd). ``signoff sim`` runs the
schematics of every block here, including the two drawn ones, whose extracted netlists
``signoff run`` holds to the rows at the three corners.

The tables below are from ``make crossings`` on the circuit of commit 6aaed1f, and every row
held at every crossing. The least phase margin, 48.0 deg at ss_low, is the loop with o on int
and the bleed alone (``pm_int_bleed_deg``), which runs at the amplifier's calibration bias of
twice its stimulation bias. With o on the electrode the least margin there is 57.0 deg, as
before that bias was raised.

.. begin of the part written by tb/crossings.tcl from build/crossings

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature (C)
     - vdd (V)
     - vddh (V)
     - Passives
   * - ss_vddh_high
     - ss
     - 0
     - 1.62
     - 3.6
     - high
   * - ss_low
     - ss
     - 0
     - 1.62
     - 3.0
     - low
   * - ff_low
     - ff
     - 70
     - 1.62
     - 3.0
     - low
   * - ff_vddh_low
     - ff
     - 70
     - 1.98
     - 3.0
     - low
   * - tt_high
     - tt
     - 27
     - 1.8
     - 3.3
     - high
   * - tt_low
     - tt
     - 27
     - 1.8
     - 3.3
     - low

Results
-------

Each cell is the figure as its bench printed it. A run that ended without figures
reads ``failed``, and a figure printed without a number reads ``no value``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Row
     - ss_vddh_high
     - ss_low
     - ff_low
     - ff_vddh_low
     - tt_high
     - tt_low
   * - bias
     - ``vx_ref_mv``
     - none
     - 538.7
     - 538.7
     - 457.3
     - 458.5
     - 502.4
     - 502.4
   * - comp
     - ``offset_mv``
     - none
     - 3.634
     - 3.609
     - 3.443
     - 3.451
     - 3.567
     - 3.567
   * - integ
     - ``headroom_v``
     - none
     - 0.7358
     - 0.6046
     - 0.442
     - 0.3581
     - 0.562
     - 0.562
   * - lshv
     - ``delay_ns``
     - none
     - 1.301
     - 1.372
     - 1.093
     - 0.8332
     - 1.044
     - 1.044
   * - loop
     - ``pm_deg``
     - at least 45
     - 55.04
     - 48.03
     - 49.9
     - 50.11
     - 55.93
     - 49.45
   * - zout
     - ``min_gohm``
     - at least 1
     - 1.229
     - 1.689
     - 1.698
     - 1.706
     - 2.135
     - 2.135
   * - pulse
     - ``q_err_lsb``
     - at most 0.5
     - 0.03534
     - 0.02585
     - 0.02718
     - 0.02739
     - 0.03043
     - 0.02944
   * - idd
     - ``supply_ua``
     - at most 8
     - 3.877
     - 3.856
     - 4.014
     - 4.251
     - 3.97
     - 3.97

Rows as signoff printed them, each at its worst crossing:

- row loop, met on the schematic: 48.0335 deg (at least 45) at ss_low; 6 values from 48.033 to 55.929
- row zout, met on the schematic: 1.22933 GOhm (at least 1) at ss_vddh_high; 6 values from 1.2293 to 2.1354
- row pulse, met on the schematic: 0.0353419 LSB (at most 0.5) at ss_vddh_high; 6 values from 0.025855 to 0.035342
- row idd, met on the schematic: 4.250629 uA (at most 8) at ff_vddh_low; 6 values from 3.8556 to 4.2506

.. end of the part written by tb/crossings.tcl
