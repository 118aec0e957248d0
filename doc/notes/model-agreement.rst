Agreement of the model with the transistors
===========================================

The real-number model takes its element currents, its capacitances, its edges and its
comparator from block simulations at the corner and seed of the run (``tb/model_blocks.sp`` and
``tb/model_comp.sp``, run by ``tb/model_lib.tcl``). A level delivers each element's dc current
into out at 1.65 V. A measurement window drains int and o with each element's window current
instead, which carries the measurement's gain. For elements 8 to 11 the blocks deck runs the
element's window from its armed operating point until int crosses the level where vt sat during
the pedestal's restore, and the same crossing of the pedestal is its reference. The charge of
irst over the difference of the two times is the charge that the window takes from int and o.
Less the charge that o brings from its arm level, over the model's window, it is the element's
window current. Elements 0 to 7 and the bleed drain their dc current, because their windows
differ from it by under 0.5 count and each window run adds about 1.5 s to a model sample, which
the plan budgets at 20 s and which already takes about 24 s (attempt 2 below).

The ``agree`` bench calibrates the whole circuit on transistors (``tb/agree_system.sp``) and the
model, each on its own, and compares the 16 level currents (``agree.max_lsb``, limit 0.2 LSB).
It also prints both sides' weights from the comparator's analog crossing times, their largest
difference (``agree.weight_diff_counts``, row ``weights_agree``, limit 1 count), and the level
difference with the model searching on the transistors' stored weights
(``agree.same_weights_lsb``). For each code at which the two calibrations choose different sets
it prints the highest element that differs and the margin of that decision on each side's own
weights, in counts.

Block windows against the whole circuit
---------------------------------------

The table gives the weights of elements 8 to 11 in counts. The whole circuit's are from
``signoff sim signoff/elmis.toml elem8 --corner CORNER --samples 0`` (analog counts less the
pedestals' mean). The block figures are from scratch runs of the blocks deck's circuit with
signoff's ngspice settings, one window each from the armed operating point, at commit d041c04.

.. list-table::
   :header-rows: 1

   * - Corner
     - Taken from
     - 8
     - 9
     - 10
     - 11
   * - ss_cold
     - whole circuit
     - 744.39
     - 1300.64
     - 2274.63
     - 3973.89
   * - ss_cold
     - block window, int crossing vt's level
     - 744.35
     - 1300.61
     - 2274.50
     - 3973.75
   * - ss_cold
     - block window, int 0.5 us after the mute edge times the joined capacitance
     - 744.1
     - 1300.2
     - 2277.8
     - 3994.6
   * - ff_hot
     - whole circuit
     - 792.86
     - 1387.18
     - 2420.67
     - 4233.52
   * - ff_hot
     - block window, int crossing vt's level
     - 792.82
     - 1387.09
     - 2420.52
     - 4233.36
   * - ff_hot
     - block window, int 0.5 us after the mute edge times the joined capacitance
     - 793.4
     - 1389.4
     - 2432.7
     - 4273.2

Taken from the crossing, the block windows reproduce the whole circuit within 0.16 count, of
which about 0.08 count at element 11 comes from the 500 ns step limit of the window runs. The
bench's window runs also use device bypass, which moves these figures by under 0.12 count. Taken from
int's voltage after the window, they read up to 21 counts high at ss_cold and 40 at ff_hot. The
capacitance of int and o is not constant. By ac analysis at 10 kHz it falls from 3.478 pF at
2.09 V to 3.440 pF at 1.42 V at ss_cold (at 1 MHz within 0.1 % of these), and with the
comparator's input moved off int it stays within 0.03 % over the same range, so the comparator's
input makes the difference.
A restore counts the charge, not the voltage, so only a crossing of a fixed level gives the
window's charge.

A deck rerun outside signoff needs its ngspice init file (``SPICE_USERINIT_DIR`` set to the
run's ``spice`` folder, which sets ``ngbehavior=hsa``). Without it the bleed current moved by
0.36 % at ss_cold and the block windows of elements 8 to 11 read 0.1 to 0.5 count lower at
ff_hot.

Results
-------

Every figure below is from the clean clone's CI run of commit 2c6cc47 (``bash .ci/run``), whose
``signoff run signoff/elmis.toml`` runs the agree bench at each corner with the drawn blocks
extracted and the model bench at each corner over 20 seeds. Yield is the mean of the 20 seeds,
the worst level the worst of them over all 256 codes, and the calibration time and phase_err
those of nominal devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - agree.max_lsb (limit 0.2)
     - 0.0006
     - 0.0004
     - 0.238
   * - agree.weight_diff_counts (limit 1)
     - 0.10
     - 0.21
     - 0.26
   * - agree.same_weights_lsb
     - 0.0006
     - 0.0004
     - 0.0006
   * - codes whose sets differ
     - none
     - none
     - 255
   * - model.yield_pct
     - 100
     - 100
     - 100
   * - model.worst_lsb
     - 0.334
     - 0.341
     - 0.365
   * - model.cal_time_us
     - 774.6
     - 788.8
     - 759.2
   * - model.phase_err_lsb
     - 0.213
     - 0.233
     - 0.349
   * - model.gain_err_pct over the seeds
     - 0.040 to 0.061
     - 0.062 to 0.101
     - 0.061 to 0.100

With the model searching on the transistors' stored weights the 16 levels agree within
0.0006 LSB, so the element currents and their dependence on X are modelled well below the limit.

The one code that still differs chooses sets one small element apart. At ff_hot the trial sum
at element 2 of code 255 lands exactly on the target on the model's weights, so element 2 is
kept, and exceeds it by 1 count on the transistors' weights. The stored weights behind it
differ at element 11 by one count, where the analog weights of element 11 differ by 0.26 count
and the crossing lies next to a count boundary, and the sums of the eight pedestals differ by
one count at every corner. agree stays unmet in ``signoff/pending`` with these figures, as the
plan's analysis of integer weights expects.

With the gain in, the model's yield stays at 100 % at every corner. The worst level over the
seeds is 0.33 to 0.37 LSB, as it was in the CI run of commit bf0f701, which had dc windows and
the calibration bias of 100 nA. The model's vt_margin row (vt less int at the window start over
the seeds) reads 10.7, 11.9 and 9.3 mV at tt, ss_cold and ff_hot, against 15.2, 16.7 and
13.1 mV in that run; both the window charges and the calibration bias changed between the two
runs, and no run here separates them.

Attempts
--------

Each attempt was run with ``signoff sim signoff/elmis.toml agree --corner CORNER`` on the drawn
blocks' extracted netlists. The first three rows are earlier attempts on the model's dc window.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - comparator delay and offset from the comparator's own deck on an ideal ramp
     - 0.296
     - not run
     - not run
   * - the drop of int when the reset opens taken into the reset step
     - 0.253
     - not run
     - not run
   * - the comparator's crossing measured on the real int node in the block deck
     - 0.253
     - 0.208
     - 0.239
   * - 1: window currents of elements 8 to 11 from the block windows; weight_diff_counts 0.60,
       0.64 and 0.72
     - 0.253
     - 0.208
     - 0.238
   * - 2: as 1, with the agree deck holding the reset closed at the operating point;
       weight_diff_counts 0.32 and 0.48
     - 0.250
     - 0.208
     - not run
   * - 3: as 2, with the model's crossing phase from a second pedestal in the blocks deck;
       weight_diff_counts 0.32, 0.48 and 0.20
     - 0.251
     - 0.0004
     - 0.238
   * - 4: as 3, with the levels at the stimulation bias, the comparator powered down in the
       level cases and the edge sources flat until the transients; weight_diff_counts 0.10,
       0.21 and 0.26
     - 0.0006
     - 0.0004
     - 0.238

Attempt 1 left every transistor weight 0.16 to 0.53 count above the model's, the bleed too. The
co-simulated logic's outputs stay low for their first 50 ns output delay, so the operating point
of the whole circuit left the reset open, with int and the irst pin at 3.76 V at tt. The pin
then settled through its 2 pF for tens of us, and the first counted pedestals read 1.89, 0.28
and 0.04 counts below the settled 171.25 at tt, which raised every weight by 0.28 count. Attempt 2
holds the reset closed, which is the logic's reset state, until the logic has taken it over at
0.5 us. The counted pedestals then lie within 0.012 count of each other.

Attempt 2 still left the integer counts rounding differently on the two sides. The model's
pedestal came from a run that starts at an operating point and crossed 0.13 count (tt) and 0.51
count (ss_cold) later than the whole circuit's counted pedestals, which follow earlier
measurements. A second pedestal 40 clocks after the first one's crossing, as the logic runs them,
crosses within 0.03 count of the whole circuit's at both corners. The blocks deck runs it for
both the agree and the model bench, and the model takes its comparator delay from it. It costs
8.6 s of CPU at ss_cold (the blocks deck of a ``signoff sim signoff/elmis.toml model --corner
ss_cold --samples 0`` run took 22.0 s alone in ngspice, against 13.4 s without the second
pedestal), so a model sample takes about 24 s against the plan's 20 s. The model is then the same
in the model and agree benches, which is worth more than the time.

Attempt 3 met agree at ss_cold, and left one to three codes at tt and ff_hot whose decisions
lay within 2 counts of the target, where stored weights one count apart chose sets one small
element apart. Beside those codes the levels differed by an amount that grew with the code,
about 5.5e-5 of the level (0.016 LSB at code 254 at tt), on the model's own weights and on the
transistors' alike. Since attempt 4 of ``gain_err`` (``doc/notes/measurement-gain.rst``)
ref_en_h doubles the boost amplifier's bias during calibration, and the blocks deck held it
high in every case, while the whole circuit delivers a level with ref_en_h low.

Attempt 4 holds ref_en_h high in the blocks deck's calibration cases only. Its first run failed
at tt: element 7 read no current. With ref_en_h low the comparator's bias was off while the
deck kept the comparator powered, its operating point at element 7 did not converge, and
ngspice fell back to a transient operating point of its own, which takes the sources' values at
the end of that transient. By then the pedestal's edge sources had released the reset, joined o
to int and muted the cascode. The comparator is now powered down in the level cases, as in
elmis_top, and the edge sources stay flat until the pedestal's transient gives them their
edges. In the agree runs at tt, ss_cold and ff_hot the sweep then converged at every case
without the fallback, and the model's levels on the transistors' stored weights agree within
0.0006 LSB. Attempt 4 is the
circuit as built.
