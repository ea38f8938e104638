# saurotor RTWO 2.5 GHz

A rotary traveling-wave oscillator on SKY130 that supplies the 2.5 GHz reference clock of a SerDes,
from one supply of 1.71 to 1.89 V at 0 to 85 C. A differential line closed on itself with one
crossover is the resonator. Eight phased-amplifier cells feed the wave. Each cell's precharge and
trigger gates take their inputs from taps upstream on the line, so a cell has gain for the forward
wave only and draws no crowbar current while its output switches. A MOS varactor bank with three
binary coarse pins and one analog fine control sets the frequency, a tap buffer turns line node 0
into a CMOS clock, and two TSPC flip-flops divide it by four.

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
        | Moebius line, Q = 10     |   +------+------+
        +--------------------------+          | clk_div
                                       +------v------+   clk_div4
                                       | divider     +-------------->
                                       +-------------+
```

## Results

Every figure below comes from the schematic with estimated wire loads, because the core is not
drawn yet. "signoff run" is the `signoff run signoff/rtwo.toml` that `.ci/run` made on a clean
clone of this tree, and the bench named beside each figure printed it.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | run |
|---|---|---|---|---|---|---|
| frequency at code 4, vtune 0.9 V (GHz) | 2.518 | 2.498 | 2.549 | 2.533 | 2.425 to 2.575 at tt | signoff run, main |
| forward wave at code 4, vtune 0.9 V | 1 | 1 | 1 | 1 | 1 | signoff run, main |
| differential amplitude, position 0 (V) | 1.236 | 1.075 | 1.181 | 1.352 | over 0.5 | signoff run, main |
| amplitude spread over the eight positions (%) | 0.18 | 0.19 | 0.19 | 0.17 | under 20 | signoff run, main |
| supply current (mA) | 9.83 | 7.32 | 7.45 | 12.88 | 14 at tt | signoff run, main |
| divide ratio | 4 | 4 | 4 | 4 | 3.99 to 4.01 | signoff run, main |
| clk_div4 duty cycle (%) | 50.29 | 50.84 | 49.75 | 50.12 | 45 to 55 | signoff run, main |
| trimmed coarse code | 7 | 7 | 6 | 6 | | signoff run, tune |
| fine range at that code, low edge (GHz) | 2.375 | 2.360 | 2.405 | 2.362 | at most 2.425 | signoff run, tune |
| fine range at that code, high edge (GHz) | 2.648 | 2.630 | 2.625 | 2.622 | at least 2.575 | signoff run, tune |
| coarse step (%) | 1.44 | 1.55 | 1.35 | 1.42 | | signoff run, tune |
| fine slope at 0.9 V (MHz/V) | 76 | 67 | 29 | 93 | | signoff run, tune |
| start-ups forward, nominal (of 8 seeds) | 8 | 8 | 8 | 8 | 8 | signoff run, startup |
| start-up time, nominal (ns) | 4.0 to 5.0 | 6.1 to 7.5 | 6.0 to 7.7 | 2.8 to 3.8 | | signoff run, startup |
| start-ups forward at code 0 and code 7 (of 2 + 2 seeds) | 4 | 4 | 4 | 4 | 4 | signoff run, startup |
| reverse wave imposed (nominal, code 0, code 7) | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 | signoff run, reversal |
| time to turn forward, nominal (ns) | 1.9 | 2.7 | 2.7 | 1.5 | at most 50 | signoff run, reversal |
| time to turn forward, code 0 and code 7 (ns) | 4.0, 1.8 | 8.3, 2.2 | 8.6, 2.2 | 2.6, 1.4 | at most 50 | signoff run, reversal |
| phase noise at 1 MHz (dBc/Hz) | not built | | | | at most -108 | |
| model frequency error (%) | not built | | | | at most 1 | |

The planted faults `tap_downstream` and `divider_from_q` each failed their row in the same run.

Block figures from the design-aid benches, also schematic. The cell_gain figures come from
`signoff sim signoff/rtwo.toml cell_gain --corner CORNER` on this tree. The varactor_q and
clock_chain figures come from the same decks run at each corner while the blocks were designed,
as doc/varactor.md and doc/clock_chain.md describe. `signoff run` does not run these benches,
because no row uses them.

| figure | tt | ss_hot | ss_cold | ff_cold | plan's budget | bench |
|---|---|---|---|---|---|---|
| forward current over loss, 50 mV | 1.98 | 1.59 | 1.57 | 2.35 | at least 1.5 | cell_gain |
| forward current over loss, 850 mV | 0.94 | 0.74 | 0.81 | 1.12 | | cell_gain |
| largest reverse current over loss | 0.69 | 0.51 | 0.60 | 0.86 | at most 0.8 | cell_gain |
| largest reverse current over the code-7 loss | 0.92 | 0.67 | 0.80 | 1.14 | at most 0.8 | cell_gain |
| common-mode current over loss, 50 mV | 0.81 | 0.38 | 0.64 | 1.31 | under 1 | cell_gain |
| fine varactor at vtune 0.2 / 0.9 / 1.6 V (fF) | 268 / 126 / 114 | 271 / 127 / 112 | 260 / 122 / 113 | 270 / 127 / 116 | 120 at 0.9 V | varactor_q |
| fine varactor Q at vtune 0.9 V | 67 | 71 | 65 | 66 | at least 15 | varactor_q |
| lowest coarse varactor Q | 79 | 94 | 71 | 73 | at least 15 | varactor_q |
| clk_p duty cycle (%) | 49.4 | 51.1 | 49.9 | 47.7 | | clock_chain |
| highest divide-by-4 input frequency (GHz) | 4.8 | 3.8 | 3.6 | 5.8 | | clock_chain |

The budgets in the last table are the plan's, not the specification's. Those missed stand in
`signoff/pending`.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI
prints.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| coarse0, coarse1, coarse2 | input, CMOS | coarse code, a higher code gives a higher frequency |
| vtune | input, analog | fine control, 0.2 to 1.6 V, a higher voltage gives a higher frequency |
| clk_p, clk_n | output | 2.5 GHz CMOS clock, each pin loaded with 50 fF |
| clk_div4 | output | 625 MHz CMOS clock, loaded with 50 fF |

There is no enable or reset. The ring starts by itself once vdd is present, and every state of
the divider is in its count sequence.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: phased_cell, varactor_slice, coarse_driver, tap_stage, line_load, tap_buffer, tspc_dff |
| spice/ | rtwo_core, divider and rtwo by hand; rtwo_line generated by `rtwo/line.py` |
| benches/ | ngspice decks (main, startup, cell_gain, varactor_q, clock_chain) and their shared fixture |
| rtwo/ | the tap map and line generator, the wave readers, and the reversal and tune benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes, the review table, design failures and run times |

## Use

Two commands do all the set-up on a fresh machine and run the work:

    make sim     # netlists, then the main bench at tt with its figures
    make test    # pytest, then signoff run on every configuration, then the pending list

Both install the Python packages of `requirements.txt`. The machine must have ngspice, xschem,
the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off tool.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, so the design is not signed off.
