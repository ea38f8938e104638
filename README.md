# saurotor RTWO 2.5 GHz

A rotary traveling-wave oscillator on SKY130 that supplies the 2.5 GHz reference clock of a SerDes,
from one supply of 1.71 to 1.89 V at 0 to 85 C. A differential line closed on itself with one
crossover is the resonator. Eight phased-amplifier cells feed the wave. Each cell's precharge and
trigger gates take their inputs through wires from taps upstream on the line, so a cell gives the
forward wave more gain than the reverse one and a reverse wave dies out. A MOS varactor bank with
three binary coarse pins and one analog fine control sets the frequency. The fine control drives
two staggered bands, a thin-oxide nfet_01v8 and a native nfet_03v3_nvt, so the frequency rises
evenly from 0.2 to about 1.2 V for a charge-pump PLL. A tap buffer turns line node 0 into a CMOS
clock, and two TSPC flip-flops divide it by four.

```
                 coarse[2:0]   vtune
                      |          |
        +-------------v----------v------------------------+
        |  rtwo_core (the drawn core)                      |
        |   8 x slice: phased_cell + varactor_slice        |
        |              + tap_stage (slice 0) / line_load   |
        |   3 x coarse_driver                              |
        +----+--------------------------------+-----------+
             | drive and tap pins, by the     | tap_a, tap_b
             | tap map of rtwo/line.py        v
        +----v---------------------+   +-------------+   clk_p, clk_n
        | rtwo_line: 64-node       |   | tap_buffer  +-------------->
        | Moebius line, Q = 10,    |   +------+------+
        | 32 tap wire ladders      |          |
        +--------------------------+          | clk_div
                                       +------v------+   clk_div4
                                       | divider     +-------------->
                                       +-------------+
```

## Results

The datasheet, with tuning curves and slopes at every corner and code, start-up and reversal
waveforms, supply current, the phase-noise estimate with its figure of merit and the model's
agreement, is doc/datasheet.rst.

Every figure below is extracted: the drawn core simulated from its extracted netlist
(`doc/layout.md`), with the line and its tap wires, the buffer and the divider from their
schematics, which is what `signoff run signoff/rtwo.toml` judges. signoff's spec/values.csv labels
every row "schematic", because the line, buffer and divider are schematic; the cells.spice of each
run holds the core's 795 capacitors. The phase noise and the model's frequency are model figures
on the extracted core. The figures were printed by `.ci/run` on a clean clone of 89ef13b on eight
cores (its `signoff run signoff/rtwo.toml`), with the start-up record and the datasheet runs
sharing the machine, except the figure of merit, from `make datasheet-runs`, and the model's three
rows, from `.ci/run` on a clean clone of dbcccbc on eight cores with nothing else running. The nominal settings
are code 4 and vtune 0.8 V. Limits in plain type are the specification's (locked in
signoff/rtwo.limits.toml); those marked "goal" are the project's own rows in signoff/rtwo.toml.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | bench |
|---|---|---|---|---|---|---|
| frequency at the nominal settings (GHz) | 2.500 | 2.508 | 2.566 | 2.478 | 2.425 to 2.575 at tt | main |
| forward wave at the nominal settings | 1 | 1 | 1 | 1 | 1 | main |
| differential amplitude, position 0 (V) | 1.292 | 0.969 | 1.151 | 1.500 | over 0.5 | main |
| amplitude spread over the eight positions (%) | 0.44 | 0.68 | 0.58 | 0.31 | under 20 | main |
| supply current (mA) | 13.66 | 10.17 | 10.46 | 16.75 | 14 at tt | main |
| vdd at the IP's pins, behind the bench's 1 ohm (V) | 1.786 | 1.700 | 1.700 | 1.873 | | main |
| divide ratio | 4.000 | 4.000 | 4.000 | 4.000 | 3.99 to 4.01 | main |
| clk_div4 duty cycle (%) | 50.26 | 50.82 | 49.70 | 50.09 | 45 to 55 | main |
| common mode not locked to the ring (mV) | 2.8 | 0.7 | 3.2 | 3.3 | at most 50 | main |
| trimmed coarse code | 4 | 4 | 2 | 5 | | tune |
| codes to spare below and above | 4, 3 | 4, 3 | 2, 5 | 5, 2 | at least 2 each | tune |
| fine range at that code, low edge (GHz) | 2.396 | 2.405 | 2.387 | 2.409 | at most 2.425 | tune |
| fine range at that code, high edge (GHz) | 2.629 | 2.644 | 2.612 | 2.645 | at least 2.575 | tune |
| fine range (% of 2.5 GHz) | 9.35 | 9.56 | 9.01 | 9.43 | goal 8.5 to 11 | tune |
| coarse steps at 0.8 V on either side of the trim (%) | 1.34, 1.35 | 1.38, 1.39 | 1.21, 1.23 | 1.36, 1.40 | goal 1.2 to 1.8, within 1.5 times | tune |
| vtune where 2.5 GHz falls (V) | 0.81 | 0.77 | 0.81 | 0.74 | goal 0.6 to 1.0 | tune |
| tuning slope there, from runs 50 mV either side (MHz/V) | **200.8** | **202.0** | **222.6** | **203.3** | goal at most 200 | tune |
| largest slope, 0.2 to 1.6 V (MHz/V) | 199.6 | 221.3 | 217.8 | 198.6 | goal at most 300 | tune |
| largest over smallest chord, 0.3 to 1.2 V | 1.27 | 1.42 | 1.27 | 1.27 | goal at most 3 | tune |
| below and above 2.5 GHz at 0.3 and 1.2 V (%) | 3.66, 3.07 | 3.25, 3.71 | 3.96, 3.16 | 3.15, 3.45 | goal at least 2.5 each | tune |
| rises over every interval from 0.2 to 1.6 V | 1 | 1 | 1 | 1 | goal 1 | tune |
| start-ups forward, nominal (of 8 seeds) | 8 | 8 | 8 | 8 | 8 | startup |
| start-up time, nominal (ns) | 5.4 to 6.6 | 10.4 to 13.0 | 8.3 to 10.5 | 3.8 to 4.7 | | startup |
| start-ups forward at code 0 and code 7 (of 2 + 2 seeds) | 4 | 4 | 4 | 4 | 4 | startup |
| start-up time at code 0 and code 7 (ns) | 7.4 to 8.6, 4.0 to 4.6 | 17.0 to 20.0, 6.9 to 8.2 | 13.8 to 15.9, 5.7 to 6.7 | 5.2 to 5.6, 2.9 to 3.2 | | startup |
| largest common mode not locked to the ring, start-up and reversal runs (mV) | 4.2 | 0.7 | 3.1 | 7.3 | at most 50 | startup and reversal |
| reverse wave imposed (nominal, code 0, code 7) | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 | reversal |
| time to turn forward, nominal (ns) | 6.3 | 6.7 | 7.0 | 8.7 | at most 50 | reversal |
| time to turn forward, code 0 and code 7 (ns) | 7.8, 5.0 | 9.6, 5.3 | 8.6, 5.9 | 9.1, 6.1 | at most 50 | reversal |
| phase noise at 1 MHz, vtune through 1 kohm, model estimate (dBc/Hz) | -122.9 | -121.5 | -122.3 | -123.5 | at most -108, and -112 at tt (stretch); goal -120 | noise |
| the same with a noiseless vtune source (dBc/Hz) | -127.5 | -125.2 | -126.7 | -128.7 | | noise |
| its terms: fine control, amplifiers, line resistance (dBc/Hz) | -123.6, -133.8, -136.4 | -122.6, -130.5, -133.2 | -123.0, -133.3, -135.3 | -124.0, -135.1, -138.2 | goal -122 for fine control | noise |
| tuning slope at the trim, from the transistors (MHz/V) | 200.8 | 201.4 | 222.9 | 203.7 | | noise |
| figure of merit, vtune through 1 kohm (dB) | -177.0 | -177.1 | -178.0 | -176.4 | | datasheet |
| model frequency, and the transistors' settled in the same bench (GHz) | 2.4983, 2.4983 | 2.5084, 2.5080 | 2.5644, 2.5642 | 2.4737, 2.4744 | | model |
| model frequency from the fundamental alone, without the harmonics (GHz) | 2.5136 | 2.5145 | 2.5723 | 2.5010 | | model |
| model frequency error (%) | 0.0006 | 0.018 | 0.009 | 0.025 | at most 1 | model |

The phase noise is the noise bench's estimate from pulse injection and .noise on the extracted
core (doc/model.md). Its fine-control term takes the tuning slope from two whole-ring runs at the
code and vtune where tune trims the ring, with the bench's 1 kohm vtune source; the estimate with
a noiseless vtune source is printed beside it. The stack nodes' sensitivity is read near the floor
of the phase fit, so the amplifier terms can move by a few dB between runs whose extracted
netlists list the capacitors in another order, while the estimate moved by 0.13 dB
(doc/model.md). main reads 15 to 25 ns after a small kick, while the fine-control nodes still
settle, and lies up to 0.3 % above tune's settled reading at the same setting.

The fine varactor is two staggered bands on one fine node (doc/varactor.md), chosen from a block
sweep of eleven candidate banks at the four corners' line level and swing (bench varactor_bank).
tune chooses the trimmed code among those that cover the specification's band with 6.25 MHz to
spare and keep 2.5 % at 0.3 and 1.2 V, taking the one whose slope at 2.5 GHz is least, because
the loop gain at lock sets the fine-control noise. The slope where 2.5 GHz falls misses the
200 MHz/V goal at every corner (200.8, 202.0, 222.6 and 203.3 MHz/V) after four recorded attempts
(doc/design_failures.md), because the two bands' sum is steepest in the middle of the control
range, where the trim puts the ring. The datasheet's sweep of every code on a 0.1 V grid (480
points, all settled, run before the tap wires' inductance was corrected) holds the frequency
monotonic with at most 253 MHz/V anywhere, the coarse steps at 0.8 V between 1.19 and 1.45 %
with at most 1.20 between the largest and smallest at a corner, and the fine range between 7.82
and 10.80 % over every code, which misses the plan's 8.5 to 11 % at code 0 and the plan's 1.2 %
step from code 0 to 1 at ss_cold; both stand in `signoff/pending`.

The ring starts by itself with no enable, and the plan budgets the start as a time: the slowest of
40 mismatch start-ups at either extreme setting at every corner under 25 ns, within the 14 mA row.
For that the tap wires were widened to 4 um, the precharge tap moved one segment further
upstream, the cells grew by 12 % with 27 ohm source resistors and the varactor bank grew to keep
its range (doc/design_failures.md, Start at ss_hot at code 0 slower than 25 ns). The start-up
record (`make startup-record`, doc/startup_record.md, 480 runs) starts every run forward and puts
the slowest start at either extreme at 23.77 ns, at ss_hot with code 0 and 0.2 V (seed 29). The kit's MOSFET models leave out the varactors' channel loss. Counted as a
bench-only conductance of 0.684 mS a conductor (benches/startup_channel.sp), it takes back that
margin and more: at ss_hot with code 0 and 0.2 V one of two seeds had not started at the end of
the 40 ns run and the other took 37.4 ns, against 20.0 and 17.0 ns without it. That stands in
`signoff/pending` with the shorter varactor channels that were weighed against it
(doc/varactor.md).

`signoff run signoff/rtwo.toml` ends in SIGNOFF OPEN. Every row of the specification holds at
every corner on the extracted core, and so do 33 of the configuration's 34 rows. The project's
own row tuning_slope_target is missed at every corner and stands in `signoff/pending`, so the
verdict is OPEN and the IP is not signed off on that goal. The model finds the ring's second to
fifth harmonics by harmonic balance before it takes the lap (doc/model.md, Harmonics), and agrees
with the settled transistors within 0.03 % at every corner, where the fundamental alone read 0.26
to 1.08 % high (doc/design_failures.md, Model agreement at ff_cold over 1 %). The
three planted faults each failed their row in the same run (`tap_downstream` main.forward,
`divider_from_q` main.div_ratio, and `coarse_bus_order`, which exchanges coarse bits 0 and 2 where
rtwo connects its pins to the ring, model_agreement). The plan's budgets that are missed stand in
`signoff/pending` too, which signoff does not judge.

The drawn core is judged alone by `signoff run signoff/rtwo_core.toml`, which signs it off (SIGNOFF
PASS): zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, the
extracted netlist accepted as this circuit, the eight slices' line nodes within 0.10, 0.23 and
0.33 fF of each other on each conductor at tt, ss_hot and ff_cold (the row allows 0.5 fF) with a
mean of 683 to 693 fF (a second row asks for at least 300 fF, so the first reads real nodes), and
the planted layout fault `trigger_pin_wrong_conductor` caught by LVS (the same clean-clone run).

![layout](doc/layout.png)

Block figures from the design-aid benches, which simulate the blocks from their schematics. They
come from `signoff sim signoff/rtwo.toml BENCH --corner CORNER` on this tree. `signoff run` does
not run these benches, because no row uses them. Every ratio of cell_gain is taken against the
whole loss of a position: the line at Q of 10 of the position's capacitance, the varactor slice's
simulated loss, the channel allowance and the two tap wires with the gates behind them. The kit's
MOSFET cards are quasi-static, so cell_gain and varactor_channel switch on BSIM4's non-quasi-static
selectors by ngspice's alter on copies of the slice and count the difference as the channel
allowance (doc/varactor.md, Channel loss). The rows without the channel leave it out.

| figure | tt | ss_hot | ss_cold | ff_cold | plan's budget | bench |
|---|---|---|---|---|---|---|
| forward current over loss, 50 mV | 2.11 | 1.46 | 1.71 | 2.80 | a start under 25 ns (doc/startup_record.md) | cell_gain |
| the same without the channel | 2.23 | 1.55 | 1.82 | 2.94 | | cell_gain |
| forward current over the code-0 loss, 50 mV, with and without the channel | 1.62, 1.88 | 1.13, 1.32 | 1.30, 1.54 | 2.13, 2.46 | | cell_gain |
| forward current over loss, 850 mV | 0.49 | 0.29 | 0.38 | 0.70 | | cell_gain |
| largest reverse current over loss | 1.11 | 0.75 | 0.97 | 1.47 | at most 0.8 | cell_gain |
| reverse current over loss, 600 mV | 0.54 | 0.31 | 0.52 | 0.75 | | cell_gain |
| largest reverse current over the code-7 loss | 1.34 | 0.91 | 1.20 | 1.75 | at most 0.8 | cell_gain |
| common-mode current over loss, 50 mV | -0.22 | -0.19 | -0.19 | -0.26 | at most 0.8 | cell_gain |
| tap wires' conductance, forward wave (mS) | 0.13 | 0.32 | 0.15 | 0.01 | | cell_gain |
| channel allowance at the nominal settings and at code 0 with 0.2 V, 0.9 V line (mS) | 0.14, 0.48 | 0.18, 0.55 | 0.16, 0.54 | 0.12, 0.43 | | cell_gain |
| channel at code 0 with 0.2 V at the running line's level (mS), and the slice's Q with it | 0.79, 17.7 | 0.87, 16.1 | 0.91, 14.6 | 0.70, 20.1 | Q at least 15 | varactor_channel |
| fine bank at vtune 0.2 / 0.8 / 1.6 V (fF) | 484 / 352 / 207 | 477 / 350 / 206 | 474 / 333 / 195 | 493 / 361 / 213 | | varactor_q |
| fine bank's lowest Q over vtune, without the channel | 305 | 311 | 292 | 304 | at least 15 | varactor_q |
| lowest coarse varactor Q, without the channel | 81 | 81 | 78 | 81 | at least 15 | varactor_q |
| clk_p duty cycle (%) | 46.9 | 46.6 | 44.6 | 46.0 | | clock_chain |
| highest divide-by-4 input frequency (GHz) | 4.2 | 3.0 | 3.2 | 5.4 | | clock_chain |

varactor_q drives the slice at 0.9 V with 0.8 V of amplitude, more than the ring's swing, and its
Q holds no channel loss (doc/varactor.md). The clock_chain bench drives the tap stage with sines
at the level and swing of line nodes 0 and 32 in main on the first drawn core, fitted over the four
corners; it simulates no part of the core, and it was not rerun on the present core. On
the first drawn core its clk_p duty cycle lay within 0.6 points of the whole circuit's at tt and
ff_cold and 1.2 and 4.1 points above it at ss_cold and ss_hot (doc/clock_chain.md). No row limits
it. The bench leaves out the tap stage's own wiring in the drawn core, so its highest divide-by-4
frequency is a limit of the sine drive, not of the whole circuit, which divides by four at every
corner.

The budgets in the last table are the plan's, not the specification's. Those missed stand in
`signoff/pending`. The reverse current exceeds the plan's 0.8 at small signal, yet an imposed
reverse wave turns forward within 9.6 ns at every corner and setting, because at the full swing
the reverse current falls below the loss (0.75 at ff_cold and 600 mV, where it is highest).

The ring, its cells, taps and wires are drawn below and described in doc/ring.md, which also
gives the wires' values at every corner.

![ring](doc/ring.png)

The benches also ran once at eight crossed corners on the extracted core before the start-up
redesign, outside CI (`make crossings`, doc/crossed_corners.md): every crossing started forward,
divided by four and covered 2.5 GHz +-3 % at its trimmed code with at least one code to spare on
each side. They were not repeated on the present core. The eight
clock_chain runs there are recorded as incomplete, because signoff's summary line holds 30 of
the bench's 32 figures; that stands in `signoff/pending`.

The schematic comparison (`make schematic-run`, the core simulated from `spice/rtwo_core.spice`
without its wiring) was run on the first drawn core, where the schematic rang 8 to 9 % fast, and
has not been repeated on the redrawn slice.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI
prints.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| coarse0, coarse1, coarse2 | input, CMOS | coarse code, a higher code gives a higher frequency |
| vtune | input, analog | fine control, 0.2 to 1.6 V, a higher voltage gives a higher frequency at every code and corner; the slope stays within half its steepest from 0.2 to 1.5 V at tt, 1.4 V at ss_hot, 1.3 V at ss_cold and 1.6 V at ff_cold, at 86 to 253 MHz/V over the four corners, and flattens above (doc/datasheet.rst, from `make datasheet-runs`); the pin draws no DC current |
| clk_p, clk_n | output | 2.5 GHz CMOS clock, each pin loaded with 50 fF |
| clk_div4 | output | 625 MHz CMOS clock, loaded with 50 fF |

There is no enable or reset. The ring starts by itself once vdd is present, and every state of
the divider is in its count sequence.

The IP holds no synthesised logic, and the specification asks for none. The divide-by-four is two
TSPC flip-flops at transistor level, simulated with the ring in every whole-circuit bench and
judged by the rows divider_ratio and divider_duty at every corner. The project therefore has no
RTL, no logic testbench, no Icarus reset test and no OpenROAD flow script.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: phased_cell, varactor_slice, coarse_driver, tap_stage, line_load, tap_buffer, tspc_dff |
| spice/ | rtwo_core, divider and rtwo by hand; rtwo_line, with its tap wires, generated by `rtwo/line.py` |
| layout/ | the Magic scripts that draw rtwo_core from the kit's generators, and its extraction script |
| benches/ | ngspice decks (main, startup, startup_channel, cell_gain, varactor_q, varactor_channel, varactor_bank, clock_chain, core_cap), their shared fixture and start-up body, the measuring parts of varactor_q, varactor_channel, varactor_bank and clock_chain, and the candidate fine banks in varactor_bank/ |
| rtwo/ | the tap map and line generator, the wave readers, the reversal, tune, model and noise benches, the candidate banks' figures, the ring drawing, the crossed-corner runner, the finger joiner of the extracted core, the layout pictures, the datasheet's runs and plots and the start-up record |
| signoff/ | the sign-off configurations of rtwo and of the drawn core, the locked limits, the pending list, and the crossed corners' configuration in crossed/ |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet (doc/datasheet.rst) with its plots and tables, design notes, the frequency model and noise estimate, the ring drawing, the drawn core and its pictures, the review table, design failures, crossed corners, the start-up record and run times |

## Use

Two commands do all the set-up on a fresh machine and run the work:

    make sim     # netlists, layout and extraction, then the main bench at tt with its figures
    make test    # pytest, then signoff run on every configuration, then the pending list

`make layout` draws the core into build/layout/rtwo_core.gds, `make extracted` writes the netlist
that the benches simulate, and `make layout-picture` remakes doc/layout.png and
doc/layout_slice.png from the GDS.

`make schematic-run` runs every row with the core simulated from its schematic, for comparison;
it ends in SIGNOFF FAIL, because the schematic core, without its wiring, rings fast, and is not part
of CI. `make crossings` runs the block benches, main and tune at the eight crossed corners and
writes build/crossings/results.md. It is not part of CI and took 8 minutes on eight cores.
`make startup-record` runs 40 mismatch start-ups at each locked corner at the nominal and both
extreme settings (480 runs) on the extracted core and writes doc/startup_record.md. `make datasheet-runs` simulates the datasheet's tuning curves on a
0.1 V grid at every code and corner, waveforms, currents and phase noise (about 13,700 core-seconds, 78 minutes on eight cores shared with the start-up record), and `make datasheet-plots` draws doc/datasheet/*.png from them.
None of these is part of CI.

Both install the Python packages of `requirements.txt`. The machine must have ngspice, xschem,
Magic, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off
tool.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, so the design is not signed off.
