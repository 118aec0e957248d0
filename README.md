# Elmis

Elmis is a self-calibrating cathodic stimulation current sink for a high-density epiretinal
implant on SKY130. It sinks 0 to 6 uA from one electrode in 256 levels of 23.4 nA. Twelve small
nfet_01v8 current elements, weighted with a radix of about 1.75 from 6 nA, share a drain node X
under a g5v0d10v5 regulated cascode. At power-up the on-chip logic measures every element by
dual-slope integration on a 3 pF MIM node and stores twelve weights. On each code write a
redundant successive search of twelve clocks picks the set of elements whose weight sum is
nearest to the code. One LSB is twice the bench restore current, so the weights are ratios to
that current, and no element needs to match another.

```
 ibias 1 uA -> elmis_bias --ng--> elmis_dac (12 elements + bleed) --X--+-- xs
                  | vx_ref, ibp_amp                                    |
                  | vr, vrr, vt, ibn_cmp    out <-- s_elec --+         |
                  |                                          +-- o -- elmis_sink (cascode, mute, boost amplifier)
 irst 11.7 nA -> elmis_integ (common gate) -> int <-- s_int -+
                  3 pF, s_rst to vr |        vrr <-- arm ----+
                                    |       vddh <-- s_dump -+
                                    +--> elmis_comp (int against vt) --cmp--> elmis_ctrl --> sel[11:0], switches
```

## How it works

A measurement arms one element with int held at vr by the reset switch and node o held on
vrr, a replica of vr that can carry element 11, through the arm switch. The reset opens, and
one clock later s_int rises: its level-shifted edge opens the arm switch and closes the switch
from o to int, so the element drains int and o through the cascode. Exactly 8 clocks later the
rising mute edge pulls the cascode gate to vss, which ends the window, and the element current
is handed to a copy of the cascode on vddh so that X stays at 0.5 V. Both edges are rising
outputs of level shifters of one design, launched on the rising clock edge. The restore current
(11.7 nA from the bench, through a common-gate pfet) charges int and o back to vt, 30 mV above
vr, and the logic counts half clocks from the window start to the comparator's crossing. One
count is 1/16 of the restore current for one window.

A calibration waits for the comparator and vt to settle, discards one pedestal (no element),
sums eight pedestals, measures a pedestal with a 16-clock window for the always-on bleed, and
then measures elements 0 to 11. Each weight is its count less the pedestal average. The search
target is 32 counts a code, less the bleed weight, plus half of element 0's weight, clamped at
zero. From element 11 down, an element is kept when the running sum plus its weight stays at or
below the target. A pulse is made by steering only: stim moves o from vddh to the electrode,
with no clock.

## Key parameters

| Parameter | Value |
|---|---|
| Full scale | 255 LSB, 5.97 uA |
| LSB | 23.4 nA (twice the restore current) |
| Elements | 12, from 6 nA at a radix of about 1.75, units of W 1 um, L 1 um at 6.25 nA |
| Bleed | 2 units, always on |
| Integrating capacitor | 3 pF cap_mim_m3_1 |
| vr | 2.07, 2.28 and 2.50 V at ss_cold, tt and ff_hot (bias bench) |
| Window | 8 clocks of 10 MHz |
| Compliance | out from 0.8 to 3.0 V |
| Supplies | vdd 1.62 to 1.98 V, vddh 3.0 to 3.6 V, 0 to 70 C |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vddh, vss | supply | core and output supplies |
| ibias | input | 1 uA bench reference, sunk |
| irst | input | 11.7 nA bench restore current, held about 1 V above vdd by the common gate (2.73 to 2.98 V in the integ bench) |
| out | output | electrode, 0.8 to 3.0 V while stimulating |
| clk, rst_n | input | 10 MHz clock, asynchronous reset |
| cal | input | starts a calibration, ignored while stim is high |
| code[7:0], wr | input | level, written on wr; a write during stim or busy waits |
| stim | input | steers the output to the electrode while high, with no clock |
| busy, err | output | calibration, search or settling under way; the last calibration failed |
| rsel[3:0], rdata[13:0] | input, output | read-back: weights 0 to 11, pedestal sum (12), bleed weight (13), last raw count (14) |

## Results

Every figure below is from one run of `bash .ci/run` on a clean clone, which runs `signoff run`
on each configuration in `signoff/`. The DAC array and the sink core are simulated from their
extracted layouts (capacitance only), and the other blocks from their schematics. A row with
seeds holds each of those fixed mismatch seeds at every corner, and its figure is the worst of
them; the other rows use nominal devices.

| Row | Limit | Seeds | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| main_tt, main_all: code 128 pulse into the electrode | 0.5 LSB | | 0.140 | 0.064 | 0.058 | met |
| levels: worst of 16 codes | 0.5 LSB | | 0.192 | 0.140 | 0.118 | met |
| levels_mismatch: worst of 16 codes | 0.5 LSB | 3 | 0.235 | 0.311 | 0.329 | met |
| elem8_err: element 7, measured against dc | 5 nA | 5 | 0.79 | 0.71 | 0.96 | met |
| gain_err: elements 8 to 11, measured against dc | 0.04 % | 3 | 0.087 | 0.127 | 0.090 | unmet, in `signoff/pending` |
| zout: smallest output impedance at 6 uA, 0.8 to 3.0 V | 1 GOhm | | 2.13 | 1.69 | 1.78 | met |
| pulse: 100 us full-scale charge against dc | 0.5 LSB | | 0.030 | 0.027 | 0.033 | met |
| loop: worst phase margin, bleed alone to all on | 45 deg | | 61.5 | 62.9 | 58.5 | met |
| idd: vdd plus vddh at full scale | 8 uA | | 3.85 | | | met, logic leakage not included |
| calibration time (system bench, printed) | 1000 us | | 778 | 793 | 762 | the row comes with the model |

The element bench also prints how the measurement is made. Over its five seeds the window's
edges (rises of s_int_h and mute_h through half of vddh) lie within 0.1 ns of 800 ns, the
resolution of the measure, at every corner. Node o starts each window within 55 mV of int, and
int stays above 1.40 V in element 11's window. The stored weights and the bleed add up to 279.8
LSB or more, so the search reaches full scale. The gain error comes from elements 8 to 10
reading 0.05 to 0.13 % high and element 11 up to 0.1 % low at ff_hot. Its causes, the three
attempts and their figures are in `doc/notes/measurement-gain.rst`.

At the supply and passive crossings of the specification's ranges (ss with vddh high, ss and
ff with both supplies low, ff with vdd high and vddh low, tt with the passives at either end),
every short bench meets its row on the schematics. The least output impedance there is 1.23
GOhm and the least phase margin 57.0 deg (`make crossings`, recorded in `doc/crossings.rst`).

The open rows, cells and faults are listed with their reasons in `signoff/pending`, which CI
prints. Design failures met on the way and their fixes are in `doc/notes/`, and the review of
the plan is in `doc/design_review.rst`.

## Layout

| Schematic | Extracted layout |
|---|---|
| `spice/elmis_dac.spice`: 12 elements and the bleed, a drain switch each | ![elmis_dac](doc/elmis_dac.png) |
| `spice/elmis_sink.spice`: cascode and its copy, boost amplifier, mute, arm and steering switches | ![elmis_sink](doc/elmis_sink.png) |

| Block | Area | Wiring capacitance | pulse or zout, extracted (tt, ss_cold, ff_hot) |
|---|---|---|---|
| elmis_dac | 2,164 um2 (81.0 by 26.7 um) | 278 fF, of which 179 fF on ng and 6.7 fF on x | pulse 0.024, 0.027, 0.025 LSB |
| elmis_sink | 659 um2 (about 41 by 16 um) | 128 fF | zout 2.13, 1.64, 1.78 GOhm |

The two blocks take 2,823 um2 against the plan's goal of 3,500 um2. The elements sit in two
rows of unit fingers facing each other across a channel that holds the drain switches and the
X rail, each switch under its element's end, with the ng rails on the outer edges. Every device
keeps its schematic's finger width to the kit's 10 nm grid. In the sink the amplifier's input
pair and mirror loads sit side by side with one orientation. `make layout` draws both blocks
with Magic (`layout/*.tcl`) into build/layout, and `make layout-png` draws these pictures
(`layout/png.py`). The figures in the last column are from `signoff run` on
`signoff/elmis_dac.toml` and `signoff/elmis_sink.toml`, which also pass the kit's KLayout DRC,
Magic's full rules and LVS.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (read
`signoff help`). Its last line is the verdict, and only a last line of SIGNOFF PASS is signed
off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/elmis.toml` | models | every row of `signoff/elmis.limits.toml` and the project's rows gain_err and levels_mismatch, with the drawn blocks extracted |
| `signoff/elmis_dac.toml` | analog | the DAC array: DRC, LVS, extraction and the pulse row |
| `signoff/elmis_sink.toml` | analog | the sink core: DRC, LVS, extraction and the zout row |

Each runs its benches at the tt, ss_cold and ff_hot corners. The last run gave SIGNOFF OPEN for
elmis (the model, logic bench, flow and gain_err rows stand in `signoff/pending`) and SIGNOFF
PASS for elmis_dac and elmis_sink.

## Use

Two commands do the whole set-up on a fresh machine of this project's kind (ngspice, Icarus,
Magic, Netgen, KLayout, the SKY130 kit and `signoff` installed):

```
make system    # builds the logic for d_cosim and runs the whole circuit at tt
make test      # the logic test, the d_cosim smoke test and the measurement tests
```

`bash .ci/run` builds everything, runs the tests and the whole sign-off of every
configuration, and prints the pending list. It takes about 20 minutes on 8 cores. `make BENCH CORNER=ss_cold` runs one bench at one corner (system, elem8, pulse,
idd, loop, zout, and the block benches bias, comp, integ and lshv).

## Repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a file, with the reason for each size beside the device |
| rtl | elmis_ctrl.sv and its d_cosim wrapper |
| tb | ngspice decks, the system stimulus generator (tb/system_stim.tcl writes tb/system_stim.inc), the crossing configuration and its table writer |
| layout | one Magic script for each drawn block, and the PNG writer |
| signoff | the three configurations, the copies of the locked limits, the pending list |
| doc | design review, crossing runs, notes on design failures, layout pictures |
| tests | logic test, d_cosim smoke test, measurement tests, planted faults |
