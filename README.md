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
on the extracted core. The figures were printed by `.ci/run` on a clean clone of 0d9d850 pinned to two
cores (its `signoff run signoff/rtwo.toml`), and again to the digits shown by `.ci/run` on a clean
clone of dd644e5 on eight cores, whose benches are those of this tree, except the nominal
start-up times, which are samples 1 to 8 of `make startup-record` (the same seeds as CI's startup
row), and the figure of merit, from `make datasheet-runs`. The nominal settings are code 4 and
vtune 0.8 V. Limits in plain type are the specification's (locked in signoff/rtwo.limits.toml);
those marked "goal" are the project's own rows in signoff/rtwo.toml.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | bench |
|---|---|---|---|---|---|---|
| frequency at the nominal settings (GHz) | 2.508 | 2.522 | 2.578 | 2.479 | 2.425 to 2.575 at tt | main |
| forward wave at the nominal settings | 1 | 1 | 1 | 1 | 1 | main |
| differential amplitude, position 0 (V) | 1.212 | 0.850 | 1.079 | 1.424 | over 0.5 | main |
| amplitude spread over the eight positions (%) | 0.47 | 0.92 | 0.65 | 0.28 | under 20 | main |
| supply current (mA) | 12.86 | 9.18 | 9.71 | 15.77 | 14 at tt | main |
| vdd at the IP's pins, behind the bench's 1 ohm (V) | 1.787 | 1.701 | 1.700 | 1.874 | | main |
| divide ratio | 4.000 | 3.999 | 4.000 | 4.000 | 3.99 to 4.01 | main |
| clk_div4 duty cycle (%) | 50.26 | 50.84 | 49.71 | 50.10 | 45 to 55 | main |
| common mode not locked to the ring (mV) | 4.8 | 1.2 | 6.8 | 8.6 | at most 50 | main |
| trimmed coarse code | 4 | 4 | 2 | 5 | | tune |
| codes to spare below and above | 4, 3 | 4, 3 | 2, 5 | 5, 2 | at least 2 each | tune |
| fine range at that code, low edge (GHz) | 2.403 | 2.418 | 2.394 | 2.412 | at most 2.425 | tune |
| fine range at that code, high edge (GHz) | 2.644 | 2.667 | 2.624 | 2.653 | at least 2.575 | tune |
| fine range (% of 2.5 GHz) | 9.65 | 9.95 | 9.20 | 9.66 | goal 8.5 to 11 | tune |
| coarse steps at 0.8 V on either side of the trim (%) | 1.39, 1.41 | 1.47, 1.49 | 1.28, 1.29 | 1.42, 1.46 | goal 1.2 to 1.8, within 1.5 times | tune |
| vtune where 2.5 GHz falls (V) | 0.77 | 0.70 | 0.76 | 0.73 | goal 0.6 to 1.0 | tune |
| tuning slope there, from runs 50 mV either side (MHz/V) | **204.5** | 183.1 | **233.4** | **204.7** | goal at most 200 | tune |
| largest slope, 0.2 to 1.6 V (MHz/V) | 210.7 | 242.5 | 233.0 | 198.5 | goal at most 300 | tune |
| largest over smallest chord, 0.3 to 1.2 V | 1.33 | 1.51 | 1.37 | 1.28 | goal at most 3 | tune |
| below and above 2.5 GHz at 0.3 and 1.2 V (%) | 3.36, 3.62 | 2.68, 4.58 | 3.64, 3.74 | 3.03, 3.70 | goal at least 2.5 each | tune |
| rises over every interval from 0.2 to 1.6 V | 1 | 1 | 1 | 1 | goal 1 | tune |
| start-ups forward, nominal (of 8 seeds) | 8 | 8 | 8 | 8 | 8 | startup |
| start-up time, nominal (ns) | 5.6 to 7.1 | 13.2 to 16.6 | 9.4 to 12.1 | 3.8 to 4.8 | | startup |
| start-ups forward at code 0 and code 7 (of 2 + 2 seeds) | 4 | 4 | 4 | 4 | 4 | startup |
| start-up time at code 0 and code 7 (ns) | 7.9 to 9.1, 4.0 to 4.6 | 22.7 to 27.0, 8.6 to 9.9 | 16.0 to 18.5, 6.4 to 7.4 | 5.3 to 6.1, 3.0 to 3.2 | | startup |
| largest common mode not locked to the ring, start-up and reversal runs (mV) | 10.0 | 1.2 | 6.8 | 21.7 | at most 50 | startup and reversal |
| reverse wave imposed (nominal, code 0, code 7) | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 | reversal |
| time to turn forward, nominal (ns) | 6.7 | 7.5 | 7.4 | 12.0 | at most 50 | reversal |
| time to turn forward, code 0 and code 7 (ns) | 8.2, 5.3 | 13.1, 5.6 | 9.9, 6.2 | 11.7, 6.9 | at most 50 | reversal |
| phase noise at 1 MHz, vtune through 1 kohm, model estimate (dBc/Hz) | -122.7 | -121.8 | -121.9 | -123.0 | at most -108, and -112 at tt (stretch); goal -120 | noise |
| the same with a noiseless vtune source (dBc/Hz) | -127.1 | -124.7 | -126.2 | -127.3 | | noise |
| its terms: fine control, amplifiers, line resistance (dBc/Hz) | -123.5, -133.2, -135.7 | -123.5, -128.6, -132.4 | -122.6, -132.5, -135.3 | -124.0, -132.2, -136.8 | goal -122 for fine control | noise |
| tuning slope at the trim, from the transistors (MHz/V) | 203.8 | 182.1 | 233.8 | 204.7 | | noise |
| figure of merit, vtune through 1 kohm (dB) | -177.0 | -177.8 | -177.9 | -176.2 | | datasheet |
| model frequency, and the transistors' in the same bench (GHz) | 2.5164, 2.5061 | 2.5277, 2.5198 | 2.5815, 2.5747 | 2.4972, 2.4782 | | model |
| model frequency error (%) | 0.41 | 0.31 | 0.26 | 0.77 | at most 1 | model |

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
the loop gain at lock sets the fine-control noise. At ss_hot that leaves the band covered by
7.2 MHz at 0.2 V. The slope where 2.5 GHz falls misses the 200 MHz/V goal at tt, ss_cold and
ff_cold (204.5, 233.4 and 204.7 MHz/V) after three recorded attempts (doc/design_failures.md),
because the two bands' sum is steepest in the middle of the control range, where the trim puts
the ring. The datasheet's sweep of every code on a 0.1 V grid (480 points, all
settled) holds the frequency monotonic with at most 284 MHz/V anywhere, the coarse steps at 0.8 V
between 1.25 and 1.57 % with at most 1.20 between the largest and smallest at a corner, and the
fine range between 7.96 and 11.44 % over every code, which misses the plan's 8.5 to 11 % at the
end codes and stands in `signoff/pending`.

`signoff run signoff/rtwo.toml` ends in SIGNOFF OPEN. Every row of the specification holds at
every corner on the extracted core, and so do 33 of the configuration's 34 rows. The project's own
row tuning_slope_target is missed at tt, ss_cold and ff_cold and stands in `signoff/pending`, so
the verdict is OPEN and the IP is not signed off on that goal. The three planted faults each failed
their row in the same run (`tap_downstream` main.forward, `divider_from_q` main.div_ratio, and
`coarse_bus_order`, which exchanges coarse bits 0 and 2 where rtwo connects its pins to the ring,
model_agreement). The plan's budgets that are missed stand in `signoff/pending` too, which signoff
does not judge. The slowest start-up, at ss_hot with code 0 and 0.2 V, took 27.0 ns of the bench's
40 ns (37.4 ns on the first drawn core).

The drawn core is judged alone by `signoff run signoff/rtwo_core.toml`, which signs it off (SIGNOFF
PASS): zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, the
extracted netlist accepted as this circuit, the eight slices' line nodes within 0.09, 0.19 and
0.28 fF of each other on each conductor at tt, ss_hot and ff_cold (the row allows 0.5 fF) with a
mean of 637 to 644 fF (a second row asks for at least 300 fF, so the first reads real nodes), and
the planted layout fault `trigger_pin_wrong_conductor` caught by LVS.

![layout](doc/layout.png)

Block figures from the design-aid benches, which simulate the blocks from their schematics. They
come from `signoff sim signoff/rtwo.toml BENCH --corner CORNER` on this tree. `signoff run` does
not run these benches, because no row uses them. Every ratio of cell_gain is taken against the
whole loss of a position: the line at Q of 10, the budgeted 0.2 mS of the varactors (varactor_q
reads at most 0.053 mS, a lower bound because the kit's MOSFETs hold no channel resistance) and
the two tap wires with the gates behind them.

| figure | tt | ss_hot | ss_cold | ff_cold | plan's budget | bench |
|---|---|---|---|---|---|---|
| forward current over loss, 50 mV | 1.94 | 1.32 | 1.59 | 2.59 | at least 1.5 | cell_gain |
| forward current over loss, 850 mV | 0.47 | 0.26 | 0.36 | 0.68 | | cell_gain |
| largest reverse current over loss | 1.10 | 0.72 | 0.96 | 1.48 | at most 0.8 | cell_gain |
| reverse current over loss, 600 mV | 0.56 | 0.31 | 0.53 | 0.79 | | cell_gain |
| largest reverse current over the code-7 loss | 1.25 | 0.82 | 1.10 | 1.68 | at most 0.8 | cell_gain |
| common-mode current over loss, 50 mV | -0.28 | -0.20 | -0.23 | -0.37 | at most 0.8 | cell_gain |
| tap wires' conductance, forward wave (mS) | 0.29 | 0.52 | 0.30 | 0.16 | | cell_gain |
| fine bank at vtune 0.2 / 0.8 / 1.6 V (fF) | 441 / 321 / 189 | 435 / 319 / 188 | 432 / 304 / 178 | 448 / 329 / 194 | | varactor_q |
| fine bank's lowest Q over vtune | 307 | 316 | 296 | 304 | at least 15 | varactor_q |
| lowest coarse varactor Q | 86 | 88 | 84 | 86 | at least 15 | varactor_q |
| clk_p duty cycle (%) | 46.9 | 46.6 | 44.6 | 46.0 | | clock_chain |
| highest divide-by-4 input frequency (GHz) | 4.2 | 3.0 | 3.2 | 5.4 | | clock_chain |

varactor_q drives the slice at 0.9 V with 0.8 V of amplitude, more than the ring's swing, and its
Q holds no channel loss (doc/varactor.md). The clock_chain bench drives the tap stage with sines
at the level and swing of line nodes 0 and 32 in main on the first drawn core, fitted over the four
corners; it simulates no part of the core, so the redrawn slice leaves its figures unchanged. On
the first drawn core its clk_p duty cycle lay within 0.6 points of the whole circuit's at tt and
ff_cold and 1.2 and 4.1 points above it at ss_cold and ss_hot (doc/clock_chain.md). No row limits
it. The bench leaves out the tap stage's own wiring in the drawn core, so its highest divide-by-4
frequency is a limit of the sine drive, not of the whole circuit, which divides by four at every
corner.

The budgets in the last table are the plan's, not the specification's. Those missed stand in
`signoff/pending`. The reverse current exceeds the plan's 0.8 at small signal, yet an imposed
reverse wave turns forward within 13.1 ns at every corner and setting, because at the full swing
the reverse current falls below the loss (0.79 at ff_cold and 600 mV, where it is highest).

The ring, its cells, taps and wires are drawn below and described in doc/ring.md, which also
gives the wires' values at every corner.

![ring](doc/ring.png)

The benches also ran once at eight crossed corners on the extracted core, outside CI (`make
crossings`, doc/crossed_corners.md): every crossing started forward, divided by four and covered
2.5 GHz +-3 % at its trimmed code with at least one code to spare on each side. The eight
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
| vtune | input, analog | fine control, 0.2 to 1.6 V, a higher voltage gives a higher frequency at every code and corner; the slope stays within half its steepest from 0.2 to 1.4 V at tt and ss_hot, 1.3 V at ss_cold and 1.6 V at ff_cold, at 87 to 284 MHz/V over the four corners, and flattens above (doc/datasheet.rst); the pin draws no DC current |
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
0.1 V grid at every code and corner, waveforms, currents and phase noise (32 minutes and about
9,000 core-seconds on eight cores), and `make datasheet-plots` draws doc/datasheet/*.png from them.
None of these is part of CI.

Both install the Python packages of `requirements.txt`. The machine must have ngspice, xschem,
Magic, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off
tool.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, so the design is not signed off.
