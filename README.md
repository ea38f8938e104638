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

The datasheet, with tuning curves at every corner and code, start-up and reversal waveforms,
supply current, the phase-noise estimate and the model's agreement, is doc/datasheet.rst.

Each figure below names the netlist it comes from. "Extracted" is the drawn core simulated from its
extracted netlist (`doc/layout.md`), with the line and its tap wires, the buffer and the divider
from their schematics; it is what `signoff run signoff/rtwo.toml` judges. "Schematic" is the same
tree with the core simulated from `spice/rtwo_core.spice` and no wiring of its own, run once with
the same benches by `make schematic-run`, which takes the core's layout out of a copy of the
configuration (`rtwo/schematic_config.py`). signoff's
spec/values.csv labels every row "schematic" in both runs, because the line, buffer and divider are
schematic; the cells.spice of each extracted run holds the core's 795 capacitors. The extracted
figures were printed by `signoff run signoff/rtwo.toml` on this tree; `.ci/run` on a clean clone
printed the same figures to the digits shown (two runs differ by at most 0.01 %). The nominal settings are code 4 and vtune 0.45 V, the middle of
the fine range. Each cell gives extracted / schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | bench |
|---|---|---|---|---|---|---|
| frequency at the nominal settings (GHz) | 2.520 / 2.732 | 2.550 / 2.774 | 2.608 / 2.845 | 2.475 / 2.673 | 2.425 to 2.575 at tt | main |
| forward wave at the nominal settings | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 | main |
| differential amplitude, position 0 (V) | 1.146 / 1.151 | 0.802 / 0.804 | 1.010 / 1.024 | 1.365 / 1.366 | over 0.5 | main |
| amplitude spread over the eight positions (%) | 0.41 / 0.29 | 0.79 / 0.56 | 0.53 / 0.34 | 0.24 / 0.16 | under 20 | main |
| supply current (mA) | 13.14 / 12.52 | 9.10 / 8.90 | 9.85 / 9.47 | 16.15 / 15.23 | 14 at tt | main |
| divide ratio | 3.999 / 4.000 | 3.997 / 3.999 | 3.999 / 3.999 | 3.999 / 3.999 | 3.99 to 4.01 | main |
| clk_div4 duty cycle (%) | 50.26 / 50.27 | 50.86 / 50.88 | 49.71 / 49.66 | 50.09 / 50.09 | 45 to 55 | main |
| common mode not locked to the ring (mV) | 6.1 / 6.7 | 1.7 / 1.8 | 1.8 / 2.5 | 12.8 / 12.5 | at most 50 | main |
| trimmed coarse code | 4 / 0 | 4 / 0 | 2 / not read | 4 / 0 |  | tune |
| codes to spare below and above | 4, 3 / 0, 7 | 4, 3 / 0, 7 | 2, 5 / not read | 4, 3 / 0, 7 | at least 2 each | tune |
| fine range at that code, low edge (GHz) | 2.370 / 2.426 | 2.352 / 2.391 | 2.376 / not read | 2.354 / 2.408 | at most 2.425 | tune |
| fine range at that code, high edge (GHz) | 2.632 / 2.718 | 2.654 / 2.736 | 2.613 / not read | 2.612 / 2.692 | at least 2.575 | tune |
| fine range (% of 2.5 GHz) | 10.49 / 11.65 | 12.09 / 13.76 | 9.48 / not read | 10.33 / 11.37 |  | tune |
| coarse step (%) | 0.92 / 1.33 | 1.00 / 1.44 | 0.92 / not read | 1.43 / 1.31 |  | tune |
| vtune where 2.5 GHz falls (V) | 0.44 / 0.32 | 0.41 / 0.33 | 0.38 / not read | 0.51 / 0.37 |  | tune |
| tuning slope there, and the largest (MHz/V) | 471, 560 / 641, 641 | 538, 718 / 822, 822 | 689, 689 / not read | 432, 481 / 538, 538 |  | tune |
| start-ups forward, nominal (of 8 seeds) | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 | startup |
| start-up time, nominal (ns) | 5.3 to 7.2 / 4.7 to 6.3 | 13.0 to 18.6 / 11.2 to 16.4 | 8.8 to 12.4 / 7.4 to 10.6 | 3.6 to 4.9 / 3.3 to 4.2 |  | startup |
| start-ups forward at code 0 and code 7 (of 2 + 2 seeds) | 4 / 2 | 4 / 2 | 4 / 2 | 4 / 4 | 4 | startup |
| start-up time at code 0 and code 7 (ns) | 10.2 to 11.4, 5.0 to 5.7 / 9.1 to 10.3, 4.2 to 4.8 | 33.9 to 37.4, 11.8 to 13.5 / 28.1 to 32.2, 10.7 to 12.2 | 20.4 to 22.9, 8.6 to 9.9 / 16.6 to 19.0, 7.4 to 8.3 | 6.2 to 7.0, 3.6 to 3.9 / 5.8 to 6.5, 3.0 to 3.2 |  | startup |
| reverse wave imposed (nominal, code 0, code 7) | 1, 1, 1 / 1, 1, 1 | 1, 1, 1 / 1, 1, 1 | 1, 1, 1 / 1, 1, 1 | 1, 1, 1 / 1, 1, 1 | 1 | reversal |
| time to turn forward, nominal (ns) | 6.0 / 5.2 | 7.7 / 6.7 | 7.0 / 6.1 | 7.3 / 5.6 | at most 50 | reversal |
| time to turn forward, code 0 and code 7 (ns) | 8.0, 5.4 / 7.5, 4.9 | 13.5, 6.1 / 10.6, 5.5 | 11.4, 6.4 / 11.1, 5.5 | 9.6, 6.6 / 7.8, 5.3 | at most 50 | reversal |
| largest common mode not locked to the ring, start-up and reversal runs (mV) | 13.3 / 15.4 | 13.5 / 7.5 | 6.1 / 10.2 | 18.0 / 18.9 | at most 50 | startup and reversal |
| phase noise at 1 MHz, model estimate (dBc/Hz) | -116.7 / not run | -113.7 / not run | -113.8 / not run | -118.1 / not run | at most -108, and -112 at tt (stretch) | noise |
| its largest terms: fine control, amplifiers, line resistance (dBc/Hz) | -116.9, -132.0, -135.0 / not run | -114.1, -125.5, -131.0 / not run | -113.9, -131.6, -133.9 / not run | -118.3, -132.7, -137.0 / not run | | noise |
| model frequency, and the transistors' in the same bench (GHz) | 2.5132, 2.5046 / not run | 2.5436, 2.5286 / not run | 2.6007, 2.5946 / not run | 2.4774, 2.4649 / not run | | model |
| model frequency error (%) | 0.34 / not run | 0.59 / not run | 0.24 / not run | 0.51 / not run | at most 1 | model |

The phase noise is the noise bench's estimate from the frequency and noise model on the extracted
core (doc/model.md), and the model's frequency comes from block runs of the extracted core; both
are marked "model" in the datasheet. The schematic comparison run was made before these benches
existed, so their schematic cells are "not run". The noise and model figures are those of `.ci/run`
on a clean clone of 9f7b04c. A second clean-clone run (of 13cb0f7, on two cores), whose extracted
netlist lists the same capacitors in another order, gave the same model figures to 0.0001 % and an
estimate within 0.13 dB at every corner, while its amplifier terms moved by up to 3 dB (white) and
6 dB (flicker), because the stack nodes' sensitivity is read near the floor of the phase fit
(doc/model.md). The model bench's transistor frequency is read
from a run started from a forward wave at 15 ns, within 0.05 % of the settled ring; main reads 15
to 25 ns after a small kick, while the fine-control nodes still settle, and lies about 0.6 % above
it at tt (doc/design_failures.md).

Without the core's own wiring (about 170 fF on every line node) the schematic runs 8 to 9 % fast,
so its trim falls on code 0, and tune at ss_cold could not read a settled fine range (its run at
code 4 and 0.2 V drifted). At code 7 with 1.6 V, where the schematic rings near 2.95 GHz, both
seeds at tt, ss_hot and ss_cold started reverse; on the extracted core, which rings near 2.7 GHz
there, every one started forward. The line and the taps are sized for the extracted core, so only
the extracted figures are judged, and the schematic's are printed for comparison.

`signoff run signoff/rtwo.toml` ends in SIGNOFF PASS: every one of the 22 rows holds at every
corner on the extracted core, and the three planted faults each failed their row in the same run
(`tap_downstream` main.forward, `divider_from_q` main.div_ratio, and `coarse_bus_order`, which
exchanges coarse bits 0 and 2 where rtwo connects its pins to the ring, model_agreement). The
plan's budgets that are missed, and the parts of the record that are not complete, stand in
`signoff/pending`, which signoff does not judge.
The slowest start-up, at ss_hot with code 0 and 0.2 V, took 37.4 ns of the bench's 40 ns on the
extracted core.

The drawn core is judged alone by `signoff run signoff/rtwo_core.toml`, which signs it off (SIGNOFF
PASS): zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, the
extracted netlist accepted as this circuit, the eight slices' line nodes within 0.08, 0.19 and
0.28 fF of each other on each conductor at tt, ss_hot and ff_cold (the row allows 0.5 fF) with a
mean of 666 to 674 fF (a second row asks for at least 300 fF, so the first reads real nodes), and the
planted layout fault
`trigger_pin_wrong_conductor` caught by LVS.

![layout](doc/layout.png)

Block figures from the design-aid benches, which simulate the blocks from their schematics. They
come from `signoff sim signoff/rtwo.toml BENCH --corner CORNER` on this tree. `signoff run` does
not run these benches, because no row uses them. Every ratio of cell_gain is taken against the
whole loss of a position: the line at Q of 10, the varactors and the two tap wires with the gates
behind them.

| figure | tt | ss_hot | ss_cold | ff_cold | plan's budget | bench |
|---|---|---|---|---|---|---|
| forward current over loss, 50 mV | 1.92 | 1.31 | 1.57 | 2.54 | at least 1.5 | cell_gain |
| forward current over loss, 850 mV | 0.46 | 0.26 | 0.36 | 0.67 | | cell_gain |
| largest reverse current over loss | 1.09 | 0.72 | 0.95 | 1.46 | at most 0.8 | cell_gain |
| reverse current over loss, 600 mV | 0.55 | 0.31 | 0.52 | 0.78 | | cell_gain |
| largest reverse current over the code-7 loss | 1.28 | 0.84 | 1.13 | 1.72 | at most 0.8 | cell_gain |
| common-mode current over loss, 50 mV | -0.28 | -0.21 | -0.24 | -0.38 | at most 0.8 | cell_gain |
| tap wires' conductance, forward wave (mS) | 0.28 | 0.50 | 0.29 | 0.15 | | cell_gain |
| fine varactor at vtune 0.2 / 0.9 / 1.6 V (fF) | 550 / 262 / 238 | 555 / 266 / 233 | 531 / 255 / 236 | 554 / 263 / 242 | | varactor_q |
| fine varactor Q at vtune 0.9 V | 34 | 36 | 32 | 34 | at least 15 | varactor_q |
| lowest coarse varactor Q | 97 | 99 | 89 | 91 | at least 15 | varactor_q |
| clk_p duty cycle (%) | 46.9 | 46.6 | 44.6 | 46.0 | | clock_chain |
| highest divide-by-4 input frequency (GHz) | 4.2 | 3.0 | 3.2 | 5.4 | | clock_chain |

The clock_chain bench drives the tap stage with sines at the level and swing of line nodes 0 and
32 in main, fitted over the four corners. Its clk_p duty cycle lies within 0.6 points of the whole
circuit's at tt and ff_cold and 1.2 and 4.1 points above it at ss_cold and ss_hot, where the whole
circuit reads 43.4 and 42.6 % (doc/clock_chain.md). No row limits it. The bench leaves out the tap
stage's own wiring in the drawn core, so its highest divide-by-4 frequency is a limit of the sine
drive, not of the whole circuit, which divides by four at every corner.

The budgets in the last table are the plan's, not the specification's. Those missed stand in
`signoff/pending`. The reverse current exceeds the plan's 0.8 at small signal, yet an imposed
reverse wave turns forward within 13.5 ns at every corner and setting, because at the full swing
the reverse current falls below the loss (0.78 at ff_cold and 600 mV, where it is highest).

The ring, its cells, taps and wires are drawn below and described in doc/ring.md, which also
gives the wires' values at every corner.

![ring](doc/ring.png)

The benches also ran once at eight crossed corners on the extracted core, outside CI (`make
crossings`, doc/crossed_corners.md): every crossing started forward, divided by four and covered
2.5 GHz +-3 % at its trimmed code. ss_cold_rc_low trims at code 0 and keeps no code to spare
below, where the crossings are held to one; it stands in `signoff/pending`.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI
prints.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| coarse0, coarse1, coarse2 | input, CMOS | coarse code, a higher code gives a higher frequency |
| vtune | input, analog | fine control, 0.2 to 1.6 V, a higher voltage gives a higher frequency; it tunes from 0.2 to about 1.2 V at 140 to 235 MHz/V and flattens above (slope against vtune at every corner in doc/datasheet.rst); no DC current |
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
| benches/ | ngspice decks (main, startup, cell_gain, varactor_q, varactor_bank, clock_chain, core_cap), their shared fixture, the measuring parts of varactor_q, varactor_bank and clock_chain, and the candidate fine banks in varactor_bank/ |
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

`make schematic-run` runs every row with the core simulated from its schematic, for the comparison
above; it ends in SIGNOFF FAIL, because the schematic core rings 8 % fast, and is not part of CI.
`make crossings` runs the block benches, main and tune at the eight crossed corners and writes
build/crossings/results.md. It is not part of CI and took 7 minutes on eight cores.
`make startup-record` runs 40 mismatch start-ups at each locked corner on the extracted core and
writes doc/startup_record.md. `make datasheet-runs` simulates the datasheet's tuning curves,
waveforms and currents, and `make datasheet-plots` draws doc/datasheet/*.png from them. None of
these is part of CI.

Both install the Python packages of `requirements.txt`. The machine must have ngspice, xschem,
Magic, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off
tool.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, so the design is not signed off.
