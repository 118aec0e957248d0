Elmis datasheet
===============

Elmis is a cathodic stimulation current sink for one electrode of a high-density epiretinal
implant on SKY130. It sinks 0 to 6 uA from the out pin in 256 levels of 23.4 nA. The current
comes from twelve small nfet_01v8 elements, weighted with a radix of about 1.75 from 6 nA,
whose common drain X is held at 0.5 V by a g5v0d10v5 regulated cascode. The elements are not
matched to each other. Once irst has settled after power-up, a rising edge of cal starts a
calibration, in which the on-chip logic measures each of them by dual-slope integration on a
3 pF MIM capacitor and stores twelve weights. Every code write runs a redundant successive
search that picks the set of elements whose weight sum is nearest to the code. One LSB is twice
the restore current supplied on irst, so every level is a ratio to that current.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - core supply of the logic, the elements and the level shifters. vdd must be in range
       before vddh rises and must not fall while vddh is up.
   * - vddh
     - supply
     - 3.0 to 3.6 V
     - output supply of the cascode, the amplifier, the integrator and the comparator. With
       vddh alone, the dump and electrode switches conduct together and current flows from
       vddh into the electrode.
   * - vss
     - supply
     - 0 V
     - ground
   * - ibias
     - input
     - analog
     - 1 uA reference current, sunk
   * - irst
     - input
     - analog
     - 11.7 nA restore current, sourced into the pin, which the common-gate device holds
       about 1 V above vdd. cal must wait until the pin has charged to that voltage.
   * - out
     - output
     - vddh
     - electrode terminal, 0.8 to 3.0 V while stimulating
   * - clk
     - input
     - vdd
     - 10 MHz clock, which may run continuously
   * - rst_n
     - input
     - vdd
     - asynchronous reset, active low
   * - cal
     - input
     - vdd
     - a rising edge requests a calibration; ignored while stim is high
   * - code[7:0]
     - input
     - vdd
     - level, taken on the rising edge of wr
   * - wr
     - input
     - vdd
     - a rising edge writes code; a write during stim or busy is held and the last code wins
   * - stim
     - input
     - vdd
     - steers the output current to the electrode while high, with no clock
   * - busy
     - output
     - vdd
     - a write or calibration is pending or under way
   * - err
     - output
     - vdd
     - the last calibration failed
   * - rsel[3:0]
     - input
     - vdd
     - read-back select
   * - rdata[13:0]
     - output
     - vdd
     - read-back word

Host timing
-----------

The logic runs from clk, but its clock is gated off whenever it is idle, and only the kit's
clock gate (sky130_fd_sc_hd__dlclkp) sits on the free-running clock. The edges of wr, cal and
stim are captured by flip-flops clocked by those pins and synchronised inside the gated
domain, so a host edge wakes the clock by itself.

.. list-table::
   :header-rows: 1
   :widths: 52 12 36

   * - Parameter
     - Value
     - Note
   * - code setup to the rising edge of wr
     - 10 ns min
     - code is taken by flip-flops clocked by wr; timed by the flow at its slow and fast corners
   * - code hold after the rising edge of wr
     - 10 ns min
     - timed by the flow
   * - wr high and low time
     - 20 ns min
     - a design margin over the kit flip-flops' least clock pulse of about 1 ns, not timed
   * - busy high after a rising edge of wr or cal
     - 1 ns max
     - logic bench, before any gated clock edge
   * - search and settling after a write
     - about 5.9 us
     - 12 clocks of search and 40 clocks of settling, after synchronisation
   * - calibration, cal edge to busy low
     - 759 to 790 us
     - transistors and model (see below)

A write may come at any time. A write during stim or busy is held, and when several arrive
before one is served the last code is searched. A pulse is granted at the rising edge of stim
only when the logic is idle and nothing is pending, so a pulse goes out whole or not at all.
A refused stim steers nothing, and bit 1 of the status word says so. The host should wait for
busy to fall after a write before it raises stim. stim needs no clock, and a search or a
calibration starts only when stim is low.

Stimulation
-----------

After a write the new set of elements settles with node o on its dump node, and stim steers
o to the electrode and back. The bleed element flows at every code, so the cascode conducts at
code 0, and its measured weight is taken off the search target, so it does not add to a level.
At code 0, and until a calibration has ended without err, s_elec stays open and no current
reaches the electrode.

Calibration
-----------

Apply irst, and raise cal only once its pin has charged to its operating voltage. From 0 V the
pin charges at the restore current alone, which takes its capacitance times that voltage over
11.7 nA. A calibration raised earlier fails. It ends with err, or, near the end of the charge,
it ends without err with every weight too low.

A rising edge of cal starts a calibration, or queues one if a search, a write or another
calibration is under way. cal is ignored while stim is high. The calibration runs the
following steps at 10 MHz:

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Step
     - Clocks
     - Action
   * - settle
     - 100
     - comparator, vt and the arming follower on, the boost amplifier's bias doubled, int held at vr
   * - arm
     - 40
     - the element (none for a pedestal) on, int held at vr, node o on vrr
   * - window
     - 8 (16 for the bleed)
     - reset open, node o on int, the element drains int; the mute edge ends the window
   * - count
     - until the crossing
     - irst restores int to vt, half clocks counted from the window start, at most 8191
   * - measurements
     - 22 in all
     - one discarded pedestal, eight pedestals summed with their fraction bits, the 16-clock
       bleed pedestal, elements 0 to 11

The weight of an element is its count less the pedestal average, in half counts with three
fraction bits, and the bleed weight is the 16-clock pedestal less the average. A count that
reaches 8191 half counts, or a comparator already high at the window start, ends the
calibration with err set, all weights at all ones and sel at zero. When the calibration ends
without err the held code is searched again.

The stored weights hold at the vdd and temperature of their calibration. Calibrate again after
either has changed.

Search
------

The search target is 32 half counts a code, less the bleed weight, plus half of element 0's
weight, clamped at zero. From element 11 down an element is kept when the running sum plus its
weight stays at or below the target. The arithmetic is 14 bits signed with the pedestal's
fraction bits carried through. The search takes 12 clocks and the new set settles for 40 more
before busy falls.

Read-back
---------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - rsel
     - rdata
   * - 0 to 11
     - weight of element rsel, half counts above the pedestal average, signed
   * - 12
     - sum of the eight pedestals, half counts with three fraction bits
   * - 13
     - bleed weight, signed
   * - 14
     - raw count of the last measurement (8191 after a time-out)
   * - 15
     - status word

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bit
     - Status word (rsel 15)
   * - 0
     - the last stim edge was granted
   * - 1
     - the last stim edge was refused, because a write or calibration was pending or under way
   * - 2
     - weights valid, the last calibration ended without err
   * - 3
     - err
   * - 4
     - write pending
   * - 5
     - calibration pending
   * - 6
     - sequencer busy (calibration, search or settling)
   * - 13 to 7
     - zero

Every bit reads 0 after reset, and bits 0 and 1 stay 0 until the first stim edge.

Electrical characteristics
--------------------------

The figures below come from one run of ``bash .ci/run`` on a clean clone (commit 2c6cc47,
28 minutes on 8 cores), which runs ``signoff run signoff/elmis.toml`` at the corners tt (1.8 V,
27 C, vddh 3.3 V), ss_cold (1.62 V, 0 C, vddh 3.0 V, passives high) and ff_hot (1.98 V, 70 C,
vddh 3.6 V, passives low). The DAC array and the sink core are simulated from their extracted
layouts (capacitance only) and the other blocks from their schematics. Min and max are taken
over the three corners, and over the mismatch seeds where the seeds column gives a number. Typ
is tt with nominal devices, or the tt seeds' worst for a row with seeds. Every level figure is
with the calibration made at the same corner. A model figure comes from the real-number model
with parameters from block simulations at the same corner and seed. The comparator noise in the
model is an estimate from ``.noise`` of elmis_comp, because ngspice's devices are silent in a
transient.

.. list-table::
   :header-rows: 1
   :widths: 34 8 9 9 9 8 23

   * - Parameter
     - Seeds
     - Min
     - Typ
     - Max
     - Unit
     - Source (bench)
   * - Level error after calibration, worst of the 16 codes
     -
     -
     - 0.140
     - 0.140
     - LSB
     - extracted (system)
   * - Same, with mismatch
     - 3
     -
     - 0.239
     - 0.239
     - LSB
     - extracted (system)
   * - Levels within 0.5 LSB, all 256 codes
     - 20
     - 100
     - 100
     -
     - %
     - model (model)
   * - Worst level error of all 256 codes
     - 20
     -
     - 0.334
     - 0.365
     - LSB
     - model (model)
   * - Uncalibrated level error with the nominal weights, against k LSB
     -
     - 6.8
     - 15.9
     - 24.2
     - LSB
     - model (model)
   * - Full-scale level, code 255
     -
     - 254.93
     - 255.04
     - 255.04
     - LSB
     - extracted (system)
   * - Code 128 pulse into the electrode, error of its charge
     -
     -
     - 0.109
     - 0.109
     - LSB
     - extracted (system)
   * - 100 us full-scale pulse, charge against its dc current
     -
     -
     - 0.030
     - 0.034
     - LSB
     - extracted (pulse)
   * - Output impedance at 6 uA, out from 0.8 to 3.0 V
     -
     - 1.69
     - 2.13
     -
     - GOhm
     - extracted (zout)
   * - Phase margin of the cascode loop, bleed alone to all elements on
     -
     - 49.5
     - 52.8
     -
     - deg
     - extracted (loop)
   * - X with the bleed alone
     -
     - 461
     - 504
     - 539
     - mV
     - extracted (loop)
   * - Spread of X, any element alone to all on
     -
     -
     - 1.00
     - 1.10
     - mV
     - extracted (loop)
   * - Element 7 measured on chip against its dc current
     - 5
     -
     - 0.56
     - 0.56
     - nA
     - extracted (elem8)
   * - Measurement gain error, elements 8 to 11 (limit 0.04 %, unmet)
     - 3
     - 0.047
     - 0.047
     - 0.089
     - %
     - extracted (elem8)
   * - Calibration time
     -
     - 760
     - 776
     - 790
     - us
     - extracted (system), model within 2 us
   * - Calibration time, +15 mV comparator offset and every element 10 % high
     -
     - 887
     - 911
     - 933
     - us
     - model (model)
   * - vt less int at the window start
     - 20
     - 9.3
     - 10.7
     -
     - mV
     - model (model)
   * - Comparator input noise, estimate from .noise
     -
     - 37
     - 40
     - 45
     - uV rms
     - schematic (model)
   * - Supply current at full scale, comparator powered down, logic idle with clk at 10 MHz
     -
     -
     - 3.97
     -
     - uA
     - extracted and schematic, logic at transistor level (idd)
   * - of which the synthesised logic
     -
     -
     - 0.12
     -
     - uA
     - transistor level (idd)
   * - Model against transistors, 16 level currents (limit 0.2 LSB, unmet)
     -
     - 0.0004
     - 0.0006
     - 0.238
     - LSB
     - model and extracted (agree)
   * - Model against transistors, weights of elements 0 to 11 and the bleed
     -
     - 0.10
     - 0.10
     - 0.26
     - counts
     - model and extracted (agree)
   * - Measurement gain error in the model, elements 8 to 11
     - 20
     - 0.061
     - 0.061
     - 0.101
     - %
     - model (model)

The logic is timed and routed by the kit's stock OpenROAD flow (``flow`` bench). Its worst
setup or hold slack is 0.175 ns (hold at the fast corner) with a 5 % derate. The routed design
has no routing, DRC or antenna violation, and OpenSTA finds no slew, capacitance or fanout
violator at the slow, fast and typical corners, since after the clock tree each net with one
is repaired on its own (the driver of s_elec becomes a nor4_4). OpenSTA gives 1.0 uW for the
idle logic at 10 MHz from the typical Liberty. The logic bench around the model runs 60 checks
and the reset test leaves no output bit unknown.

Two rows of the specification are not met. The measurement's gain error for elements 8 to 11
reads 0.047 to 0.089 % over three seeds against 0.04 %, because X lags while o ramps and
element 11 loses a share of its window that grows as the square of its current. The model's
level currents differ from the transistors' by 0.238 LSB against 0.2 LSB at one code at
ff_hot (255), where the two calibrations' stored weights of element 11 lie a count apart and
their searches keep element 2 on one side and not on the other; at tt and ss_cold they agree
within 0.0006 LSB. Both are listed with their attempts in ``signoff/pending``.

Typical curves
--------------

.. image:: plots/levels_seeds.png

Level error against code after calibration, for 20 mismatch seeds at ss_cold (model).

.. image:: plots/inl.png

Calibrated against uncalibrated level error for one seed at ss_cold (model). The uncalibrated
error against k LSB is mostly a gain error, because the element currents relative to the
restore current move with the corner; the line through codes 0 and 255 shows what is left.

.. image:: plots/iout_vout.png

Output current at full scale against the out voltage, less its mean over the sweep, at the
three corners (extracted, zout bench). The least slope is the zout figure.

.. image:: plots/pulse.png

A 100 us full-scale pulse into the electrode model at tt (extracted, pulse bench). The spike at
the start is node o's charge from its dump node at vddh, about 16 fC against the pulse's 633 pC.

.. image:: plots/calibration.png

The first calibration on transistors at tt (system bench): int, the comparator output and the
22 raw counts.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - elmis_dac
     - elmis_sink
   * - .. image:: elmis_dac.png
     - .. image:: elmis_sink.png

elmis_dac holds the twelve elements and the bleed in 2,164 um2 (81.0 by 26.7 um), and
elmis_sink the cascode and its copy, the boost amplifier, the mute and the steering switches in
659 um2. Both pass the kit's KLayout DRC, Magic's full rules and LVS.

The plots are drawn by ``make plots`` (``doc/plots.tcl``) from the run folders of a
``signoff run``; those here are from the CI run of commit 2c6cc47 that gives the table above.
