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
 ibias 1 uA -> elmis_bias --ng--> elmis_dac (12 elements + bleed) --X--+
                  | vx_ref, ibp_amp, vcg                                |
                  | vr, vt, ibn_cmp         out <-- s_elec --+          |
                  |                                          +-- o -- elmis_sink (cascode, mute, boost amplifier)
 irst 11.7 nA -> elmis_integ (common gate) -> int <-- s_int -+
                  3 pF, s_rst to vr |       vddh <-- s_dump -+
                                    +--> elmis_comp (int against vt) --cmp--> elmis_ctrl --> sel[11:0], switches
```

## How it works

A measurement arms one element with node o on vddh and int held at vr by the reset switch.
The reset opens, and one clock later s_dump opens and s_int closes, so the element drains int
through the cascode for exactly 8 clocks at 10 MHz. The mute switch then pulls the cascode gate to
vss, and the element current is handed to a copy of the cascode on vddh so that X stays at
0.5 V. The restore current (11.7 nA from the bench, through a common-gate pfet) charges int back
to vt, 30 mV above vr, and the logic counts half clocks from the window start to the
comparator's crossing. One count is 1/16 of the restore current for one window.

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
| Window | 8 clocks of 10 MHz |
| Compliance | out from 0.8 to 3.0 V |
| Supplies | vdd 1.62 to 1.98 V, vddh 3.0 to 3.6 V, 0 to 70 C |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vddh, vss | supply | core and output supplies |
| ibias | input | 1 uA bench reference, sunk |
| irst | input | 11.7 nA bench restore current, held at about 2.55 V by the common gate |
| out | output | electrode, 0.8 to 3.0 V while stimulating |
| clk, rst_n | input | 10 MHz clock, asynchronous reset |
| cal | input | starts a calibration, ignored while stim is high |
| code[7:0], wr | input | level, written on wr; a write during stim or busy waits |
| stim | input | steers the output to the electrode while high, with no clock |
| busy, err | output | calibration, search or settling under way; the last calibration failed |
| rsel[3:0], rdata[13:0] | input, output | read-back: weights 0 to 11, pedestal sum (12), bleed weight (13), last raw count (14) |

## Results

Every figure below is from the schematics (no layout is drawn yet), from one run of
`signoff run signoff/elmis.toml` (`make signoff`) at the three corners. elem8 runs five fixed
mismatch seeds at each corner, and its figure is the worst of them.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt, main_all: code 128 pulse into the electrode | 0.5 LSB | 0.139 | 0.029 | 0.217 | met |
| levels: worst of 16 codes | 0.5 LSB | 0.208 | 0.297 | 0.457 | met |
| elem8_err: element 7, measured against dc | 5 nA | 0.43 | 0.85 | 0.99 | met |
| zout: smallest output impedance at 6 uA, 0.8 to 3.0 V | 1 GOhm | 2.14 | 1.67 | 1.80 | met |
| pulse: 100 us full-scale charge against dc | 0.5 LSB | 0.012 | 0.013 | 0.012 | met |
| loop: worst phase margin, bleed alone to all on | 45 deg | 68.5 | 69.9 | 66.2 | met |
| idd: vdd plus vddh at full scale | 8 uA | 4.10 | | | met, logic leakage not included |
| calibration time (system bench, printed) | 1000 us | 781 | 790 | 773 | the row comes with the model |

The open rows, cells and faults are listed with their reasons in `signoff/pending`, which CI
prints. Design failures met on the way and their fixes are in `doc/notes/`, and the review of
the plan is in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (read
`signoff help`). It runs every bench of `signoff/elmis.toml` at the tt, ss_cold and ff_hot
corners and holds each figure to the limits locked in `signoff/elmis.limits.toml`. Its last
line is the verdict, and only a last line of SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN at best.

## Use

Two commands do the whole set-up on a fresh machine of this project's kind (ngspice, Icarus,
the SKY130 kit and `signoff` installed):

```
make system    # builds the logic for d_cosim and runs the whole circuit at tt
make test      # the logic test, the d_cosim smoke test and the measurement tests
```

`bash .ci/run` builds everything, runs the tests and the whole sign-off, and prints the
pending list. `make BENCH CORNER=ss_cold` runs one bench at one corner (system, elem8, pulse,
idd, loop, zout, and the block benches bias, comp, integ and lshv).

## Repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a file, with the reason for each size beside the device |
| rtl | elmis_ctrl.sv and its d_cosim wrapper |
| tb | ngspice decks, the system stimulus generator (tb/system_stim.tcl writes tb/system_stim.inc) |
| signoff | elmis.toml, the copy of the locked limits, the pending list |
| doc | design review, notes on design failures |
| tests | logic test, d_cosim smoke test, measurement tests, planted faults |
