# Elmis

Elmis is a self-calibrating cathodic stimulation current sink for a high-density epiretinal
implant on SKY130. It sinks 0 to 6 uA from one electrode in 256 levels of 23.4 nA. Twelve small
nfet_01v8 current elements, weighted with a radix of about 1.75 from 6 nA, share a drain node X
under a g5v0d10v5 regulated cascode. Once irst has settled after power-up, a rising edge of cal
starts a calibration, in which the on-chip logic measures every element by dual-slope
integration on a 3 pF MIM node and stores twelve weights. On each code write a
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
count is 1/16 of the restore current for one window. During a calibration the enable of the
references also doubles the boost amplifier's bias to 200 nA, so that X lags less while o
ramps; a level is delivered at 100 nA.

A calibration waits for the comparator and vt to settle, discards one pedestal (no element),
sums eight pedestals, measures a pedestal with a 16-clock window for the always-on bleed, and
then measures elements 0 to 11. Each weight is its count less the pedestal average. The search
target is 32 counts a code, less the bleed weight, plus half of element 0's weight, clamped at
zero. From element 11 down, an element is kept when the running sum plus its weight stays at or
below the target. A pulse is made by steering only: stim moves o from vddh to the electrode,
with no clock.

The logic's clock is gated off while it is idle, and the kit's clock gate
(sky130_fd_sc_hd__dlclkp) is the only cell on the free-running clock. The edges of wr, cal and
stim are captured by flip-flops clocked by those pins and synchronised inside the gated domain,
and code is registered on the wr edge itself. busy rises from a captured wr or cal edge before
the gated clock wakes, and falls once the request has been served. A pulse is granted at the
stim edge only when the logic is idle and nothing is pending, so it goes out whole or not at
all, and the status word (rsel 15) says whether the last stim edge was granted.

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
| Calibration | 22 measurements, 759 to 790 us at 10 MHz |
| Search | 12 clocks, then 40 clocks of settling before busy falls |
| Logic | 2,543 sky130_fd_sc_hd cells with 375 flip-flops, clock gated while idle |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vddh, vss | supply | core and output supplies |
| ibias | input | 1 uA bench reference, sunk |
| irst | input | 11.7 nA bench restore current, held about 1 V above vdd by the common gate (2.73 to 2.98 V in the integ bench). cal must wait until the pin has charged to that voltage. |
| out | output | electrode, 0.8 to 3.0 V while stimulating |
| clk, rst_n | input | 10 MHz clock, asynchronous reset |
| cal | input | starts a calibration, ignored while stim is high |
| code[7:0], wr | input | level, taken on the rising edge of wr (setup 10 ns, hold 10 ns, wr high and low 20 ns at least); a write during stim or busy is held and the last code wins |
| stim | input | steers the output to the electrode while high, with no clock; granted only while busy is low |
| busy, err | output | a write or calibration pending or under way; the last calibration failed |
| rsel[3:0], rdata[13:0] | input, output | read-back: weights 0 to 11, pedestal sum (12), bleed weight (13), last raw count (14), status word (15) |

vdd must be in range before vddh rises and must not fall while vddh is up. With vddh alone, the
dump and electrode switches conduct together and current flows from vddh into the electrode.

| rsel 15 bit | Status |
|---|---|
| 0 | the last stim edge was granted |
| 1 | the last stim edge was refused (a write or calibration pending or under way) |
| 2 | weights valid |
| 3 | err |
| 4 | write pending |
| 5 | calibration pending |
| 6 | sequencer busy |

## Results

Every figure below is from one run of `bash .ci/run` on a clean clone (commit 2c6cc47, 28 minutes on 8 cores), which runs
`signoff run` on each configuration in `signoff/`. The DAC array and the sink core are
simulated from their extracted layouts (capacitance only), and the other blocks from their
schematics. A row with seeds holds each of those fixed mismatch seeds at every corner, and its
figure is the worst of them (for yield, their mean); the other rows use nominal devices. Model
rows come from the real-number model with parameters from block simulations at the same corner
and seed, and its comparator noise is an estimate from `.noise`.

| Row | Source | Limit | Seeds | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| main_tt, main_all: code 128 pulse into the electrode | transistors | 0.5 LSB | | 0.109 | 0.065 | 0.060 | met |
| levels: worst of 16 codes | transistors | 0.5 LSB | | 0.140 | 0.098 | 0.118 | met |
| levels_mismatch: worst of 16 codes | transistors | 0.5 LSB | 3 | 0.239 | 0.194 | 0.223 | met |
| elem8_err: element 7, measured against dc | transistors | 5 nA | 5 | 0.56 | 0.51 | 0.50 | met |
| gain_err: elements 8 to 11, measured against dc | transistors | 0.04 % | 3 | 0.047 | 0.089 | 0.072 | unmet, in `signoff/pending` |
| zout: least output impedance at 6 uA, 0.8 to 3.0 V | transistors | 1 GOhm | | 2.13 | 1.69 | 1.78 | met |
| pulse: 100 us full-scale charge against dc | transistors | 0.5 LSB | | 0.030 | 0.027 | 0.034 | met |
| loop: worst phase margin, bleed alone to all on | transistors | 45 deg | | 52.8 | 54.5 | 49.5 | met |
| idd: vdd plus vddh at full scale, logic idle at 10 MHz | transistors | 8 uA | | 3.97 | | | met |
| yield: levels within 0.5 LSB of 256 (mean) | model | 95 % | 20 | 100 | 100 | 100 | met |
| yield_stretch (mean) | model | 99 % | 20 | 100 | 100 | 100 | met (stretch) |
| cal_time: calibration, start to done | model | 1000 us | | 775 | 789 | 759 | met |
| inl_uncal: level error with the nominal weights | model | printed | | 15.9 | 6.8 | 24.2 | printed (stretch) |
| agree: 16 level currents, model against transistors | model, transistors | 0.2 LSB | | 0.0006 | 0.0004 | 0.238 | unmet, in `signoff/pending` |
| weights_agree: weights of elements 0 to 11 and the bleed, model against transistors | model, transistors | 1 count | | 0.10 | 0.21 | 0.26 | met |
| logic_failures: logic bench around the model | Icarus | 0 | | 0 | | | met |
| logic_reset_unknown: output bits unknown after reset | Icarus | 0 | | 0 | | | met |
| flow_slack: worst setup or hold slack, slow and fast | OpenROAD | 0 ns | | 0.175 | | | met |
| flow_violations: routing, DRC, antenna, and slew, capacitance and fanout at the slow, fast and typical corners | OpenROAD | 0 | | 0 | | | met |
| cal_time_stress: +15 mV offset, elements 10 % high | model | 1000 us | | 911 | 933 | 887 | met |
| phase_err: crossing phase swept, codes 120, 254, 255 | model | 0.5 LSB | | 0.213 | 0.233 | 0.349 | met |
| vt_margin: vt less int at the window start | model | 0 mV | 20 | 10.7 | 11.9 | 9.3 | met |
| cal_err, cal_stress_err: err after calibration | model | 0 | 20 | 0 | 0 | 0 | met |

gain_err, levels_mismatch, weights_agree and the rows from cal_time_stress down are the
project's own, in `signoff/elmis.toml`. The system bench also prints the calibration time on
transistors (776, 790 and 760 us), which the model matches within 2 us.

The model's measurement carries the gain of the transistors' windows: elements 8 to 11 drain
int and o with the charge that each one's window takes in a block simulation at the same corner
and seed, from its armed operating point to int's crossing of vt's level. Over its 20 seeds
the model's own gain error reads 0.040 to 0.061 %, 0.062 to 0.101 % and 0.061 to 0.100 % at
tt, ss_cold and ff_hot, against 0.047, 0.089 and 0.072 % for three seeds on transistors. With
the gain in, the yield stays at 100 % at every corner, and the worst level of all 256 codes
over the seeds is 0.33, 0.34 and 0.37 LSB. The agree bench calibrates both sides, each on its
own: their weights from the comparator's analog crossing time lie within 0.10, 0.21 and 0.26
count, and their 16 level currents within 0.0006 LSB at tt and ss_cold. At ff_hot code 255
differs by element 2 (0.238 LSB), because the two calibrations stored element 11 one count
apart, and the trial sum at element 2 lands on the target on the model's weights and 1 count
above it on the transistors'. With the model searching on the transistors' stored weights the
levels agree within 0.0006 LSB at every corner (`doc/notes/model-agreement.rst`).

The idd figure carries the synthesised elmis_ctrl at transistor level, idle after reset with
clk at 10 MHz and stim high. It is simulated in 14 parts, the clock gate alone on the running
clock and 13 static parts of at most 3,000 transistors, whose inputs from the other parts are
held at the idle levels of a gate-level Icarus run. One deck of all 23,000 transistors passed
15 GB in ngspice, because every kit transistor carries its own copy of the binned models. The
logic adds 0.12 uA, of which 0.094 uA is the clock gate. The sink's supply current at full
scale is 3.85 uA.

The element bench also prints how the measurement is made. Over its five seeds the window's
edges (rises of s_int_h and mute_h through half of vddh) lie within 0.1 ns of 800 ns, the
resolution of the measure, at every corner. Node o starts each window within 52 mV of int, and
int stays above 1.41 V in element 11's window. The stored weights and the bleed add up to 280.7
LSB or more, so the search reaches full scale. Over three seeds the gain error comes from
elements 8 to 10 reading up to 0.089 % high at ss_cold and element 11 up to 0.072 % low at
ff_hot. Its causes, the six attempts and their figures are in `doc/notes/measurement-gain.rst`.

At the supply and passive crossings of the specification's ranges (ss with vddh high, ss and
ff with both supplies low, ff with vdd high and vddh low, tt with the passives at either end),
every short bench meets its row on the schematics. The least output impedance there is 1.23
GOhm and the least phase margin 48.0 deg, with o on int at the calibration bias; with o on the
electrode it is 57.0 deg (`make crossings`, recorded in `doc/crossings.rst`).

| Level error over 20 seeds (model) | Calibrated and uncalibrated (model) |
|---|---|
| ![levels](doc/plots/levels_seeds.png) | ![inl](doc/plots/inl.png) |
| **Output current against out (extracted)** | **100 us pulse into the electrode (extracted)** |
| ![iout](doc/plots/iout_vout.png) | ![pulse](doc/plots/pulse.png) |

![calibration](doc/plots/calibration.png)

The first calibration on transistors at tt: int, the comparator output and the 22 raw counts.
The datasheet, `doc/datasheet.rst`, gives the pins with their timing, the calibration
sequence, the read-back map and the electrical characteristics over the corners.

The open rows are listed with their reasons in `signoff/pending`, which CI prints. Design
failures met on the way and their fixes are in `doc/notes/`, and the review of the plan is in
`doc/design_review.rst`.

## Layout

| Schematic | Extracted layout |
|---|---|
| `spice/elmis_dac.spice`: 12 elements and the bleed, a drain switch each | ![elmis_dac](doc/elmis_dac.png) |
| `spice/elmis_sink.spice`: cascode and its copy, boost amplifier, mute, arm and steering switches | ![elmis_sink](doc/elmis_sink.png) |

| Block | Area | Wiring capacitance | pulse or zout, extracted (tt, ss_cold, ff_hot) |
|---|---|---|---|
| elmis_dac | 2,164 um2 (81.0 by 26.7 um) | 278 fF, of which 179 fF on ng and 6.7 fF on x | pulse 0.021, 0.019, 0.023 LSB |
| elmis_sink | 659 um2 (about 41 by 16 um) | 132 fF | zout 2.14, 1.64, 1.78 GOhm |

The two blocks take 2,823 um2 against the plan's goal of 3,500 um2. The elements sit in two
rows of unit fingers facing each other across a channel that holds the drain switches and the
X rail, each switch under its element's end, with the ng rails on the outer edges. Every device
keeps its schematic's finger width to the kit's 10 nm grid. In the sink the amplifier's input
pair and mirror loads sit side by side with one orientation. There gdump runs on metal 3 between two
plates of o for about 1.2 fF, which returns the charge that the falling cascode gate sends into
o at the window end (`doc/notes/measurement-gain.rst`, attempt 5). `make layout` draws both blocks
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
| `signoff/elmis.toml` | models | every row of `signoff/elmis.limits.toml` and the project's own rows, with the drawn blocks extracted, and the planted faults `vrr_enable_inverted` (idd), `ng_diode_half` (cal_time, model) and `cal_ignored_while_busy` (logic_failures) |
| `signoff/elmis_dac.toml` | analog | the DAC array: DRC, LVS, extraction and the pulse row; fault `dac_drain_unstrapped` |
| `signoff/elmis_sink.toml` | analog | the sink core: DRC, LVS, extraction and the zout row; fault `amp_inputs_swapped` |

Each runs its benches at the tt, ss_cold and ff_hot corners. The last run gave SIGNOFF OPEN for
elmis, whose rows gain_err and agree stand unmet in `signoff/pending` after six and four
recorded attempts, and SIGNOFF PASS for elmis_dac and elmis_sink.

## Use

The machine needs ngspice with d_cosim and Icarus, Yosys, OpenROAD and the stock flow under
`$FLOW_HOME`, Magic, Netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and `signoff`.

```
make all       # logic for d_cosim, model and logic benches, layouts, synthesised netlist
make test      # logic, d_cosim, measurement, model, flow-report and idd tests
make system    # the whole circuit at tt
```

`bash .ci/run` builds everything, runs the tests and the whole sign-off of every
configuration, and prints the pending list. It takes about 28 minutes on 8 cores.
`make BENCH CORNER=ss_cold` runs one bench at one corner (system, elem8, pulse, idd, loop,
zout, agree, logic, flow, and the block benches bias, comp, integ and lshv; the model bench
runs with `signoff sim signoff/elmis.toml model`). `make
plots` draws the datasheet's plots from the run folders of the last `signoff run`, and
installs gnuplot from the distribution if it is missing.

## Repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a file, with the reason for each size beside the device |
| rtl | elmis_ctrl.sv and its d_cosim wrapper |
| model | the real-number model around elmis_ctrl, and the testbench that the model and agree benches run |
| tb | ngspice decks, the command benches (model, agree, logic, idd), the system stimulus generator (tb/system_stim.tcl writes tb/system_stim.inc), the crossing configuration and its table writer |
| flow | the stock OpenROAD flow's configuration, SDC and hooks for elmis_ctrl, the flow bench and the SPICE netlist writer |
| layout | one Magic script for each drawn block, and the PNG writer |
| signoff | the three configurations, the copies of the locked limits, the pending list |
| doc | datasheet, design review, crossing runs, notes on design failures, plots and their generator |
| tests | logic, d_cosim, measurement, model, flow and idd tests, their cases, planted faults |
