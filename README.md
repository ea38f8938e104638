# saurotor RTWO 2.5 GHz

A rotary traveling-wave oscillator on SKY130 that supplies the 2.5 GHz reference clock of a SerDes,
from one supply of 1.71 to 1.89 V at 0 to 85 C. A differential line closed on itself with one
crossover is the resonator. Eight phased-amplifier cells feed the wave. Each cell's precharge and
trigger gates take their inputs through wires from taps upstream on the line, so a cell gives the
forward wave more gain than the reverse one and a reverse wave dies out. A MOS varactor bank with
three binary coarse pins and one analog fine control sets the frequency, a tap buffer turns line
node 0 into a CMOS clock, and two TSPC flip-flops divide it by four.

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

Every figure below comes from the schematic, because the core is not drawn yet. The line model
holds every tap wire as a ladder, and each line pin of the core carries an estimated 25 fF of
wiring. "signoff run" is `signoff run signoff/rtwo.toml` on this tree, made by `.ci/run` on a
clean clone, and the bench named beside each figure printed it. The nominal settings are code 4
and vtune 0.45 V, the middle of the fine range.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | run |
|---|---|---|---|---|---|---|
| frequency at the nominal settings (GHz) | 2.501 | 2.535 | 2.588 | 2.455 | 2.425 to 2.575 at tt | signoff run, main |
| forward wave at the nominal settings | 1 | 1 | 1 | 1 | 1 | signoff run, main |
| differential amplitude, position 0 (V) | 1.172 | 0.811 | 1.041 | 1.386 | over 0.5 | signoff run, main |
| amplitude spread over the eight positions (%) | 0.18 | 0.36 | 0.23 | 0.10 | under 20 | signoff run, main |
| supply current (mA) | 12.30 | 8.76 | 9.30 | 14.92 | 14 at tt | signoff run, main |
| divide ratio | 4 | 4 | 4 | 4 | 3.99 to 4.01 | signoff run, main |
| clk_div4 duty cycle (%) | 50.26 | 50.85 | 49.72 | 50.09 | 45 to 55 | signoff run, main |
| common mode not locked to the ring (mV) | 5.3 | 1.3 | 2.2 | 11.6 | at most 50 | signoff run, main |
| trimmed coarse code | 4 | 4 | 3 | 5 | | signoff run, tune |
| codes to spare below and above | 4, 3 | 4, 3 | 3, 4 | 5, 2 | at least 2 each | signoff run, tune |
| fine range at that code, low edge (GHz) | 2.367 | 2.356 | 2.409 | 2.377 | at most 2.425 | signoff run, tune |
| fine range at that code, high edge (GHz) | 2.611 | 2.632 | 2.615 | 2.634 | at least 2.575 | signoff run, tune |
| fine range (% of 2.5 GHz) | 9.78 | 11.05 | 8.26 | 10.27 | | signoff run, tune |
| coarse step (%) | 1.39 | 1.46 | 1.30 | 1.38 | | signoff run, tune |
| vtune where 2.5 GHz falls (V) | 0.47 | 0.43 | 0.36 | 0.47 | | signoff run, tune |
| tuning slope there, and the largest (MHz/V) | 450, 515 | 501, 652 | 567, 567 | 442, 461 | | signoff run, tune |
| start-ups forward, nominal (of 8 seeds) | 8 | 8 | 8 | 8 | 8 | signoff run, startup |
| start-up time, nominal (ns) | 4.4 to 6.1 | 11.1 to 16.8 | 7.3 to 10.6 | 3.2 to 4.2 | | signoff run, startup |
| start-ups forward at code 0 and code 7 (of 2 + 2 seeds) | 4 | 4 | 4 | 4 | 4 | signoff run, startup |
| start-up time at code 0 and code 7 (ns) | 8.4 to 9.2, 4.3 to 4.9 | 26.1 to 29.6, 10.8 to 12.4 | 16.1 to 18.2, 7.5 to 8.5 | 5.3 to 6.1, 2.9 to 3.1 | | signoff run, startup |
| reverse wave imposed (nominal, code 0, code 7) | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 | signoff run, reversal |
| time to turn forward, nominal (ns) | 5.2 | 6.1 | 6.3 | 8.1 | at most 50 | signoff run, reversal |
| time to turn forward, code 0 and code 7 (ns) | 6.7, 4.7 | 10.0, 5.1 | 9.3, 5.3 | 10.1, 5.5 | at most 50 | signoff run, reversal |
| largest common mode not locked to the ring, start-up and reversal runs (mV) | 16.7 | 3.6 | 11.2 | 20.3 | at most 50 | signoff run, startup and reversal |
| phase noise at 1 MHz (dBc/Hz) | not built | | | | at most -108 | |
| model frequency error (%) | not built | | | | at most 1 | |

The planted faults `tap_downstream` and `divider_from_q` each failed their row in the same run.
One of the 48 start-up runs (ss_cold, seed 6) found its operating point only through ngspice's
transient fallback after gmin and source stepping failed, which signoff notes. That run still
started forward, in 9.5 ns.

Block figures from the design-aid benches, also schematic. The cell_gain and varactor_q figures
come from `signoff sim signoff/rtwo.toml BENCH --corner CORNER` on this tree. The clock_chain
figures come from the same deck run at each corner while the clock chain was designed, with gear
integration and reltol 1e-4, as doc/clock_chain.md describes; the tap stage, buffer and divider
have not changed since. `signoff run` does not run these benches, because no row uses them. Every
ratio of cell_gain is taken against the whole loss of a position: the line at Q of 10, the
varactors and the two tap wires with the gates behind them.

| figure | tt | ss_hot | ss_cold | ff_cold | plan's budget | bench |
|---|---|---|---|---|---|---|
| forward current over loss, 50 mV | 2.11 | 1.38 | 1.72 | 2.88 | at least 1.5 | cell_gain |
| forward current over loss, 850 mV | 0.50 | 0.27 | 0.38 | 0.74 | | cell_gain |
| largest reverse current over loss | 1.16 | 0.73 | 1.00 | 1.58 | at most 0.8 | cell_gain |
| reverse current over loss, 600 mV | 0.58 | 0.31 | 0.55 | 0.84 | | cell_gain |
| largest reverse current over the code-7 loss | 1.34 | 0.84 | 1.17 | 1.84 | at most 0.8 | cell_gain |
| common-mode current over loss, 50 mV | -0.23 | -0.17 | -0.18 | -0.33 | at most 0.8 | cell_gain |
| tap wires' conductance, forward wave (mS) | 0.42 | 0.72 | 0.45 | 0.24 | | cell_gain |
| fine varactor at vtune 0.2 / 0.9 / 1.6 V (fF) | 432 / 205 / 185 | 436 / 207 / 181 | 418 / 198 / 184 | 436 / 206 / 189 | | varactor_q |
| fine varactor Q at vtune 0.9 V | 43 | 46 | 41 | 43 | at least 15 | varactor_q |
| lowest coarse varactor Q | 97 | 99 | 89 | 91 | at least 15 | varactor_q |
| clk_p duty cycle (%) | 49.4 | 51.1 | 49.9 | 47.7 | | clock_chain |
| highest divide-by-4 input frequency (GHz) | 4.8 | 3.8 | 3.6 | 5.8 | | clock_chain |

The budgets in the last table are the plan's, not the specification's. Those missed stand in
`signoff/pending`. The reverse current exceeds the plan's 0.8 at small signal, yet an imposed
reverse wave turns forward within 10.1 ns at every corner and setting, because at the full swing
the reverse current falls below the loss (0.84 at ff_cold and 600 mV, where it is highest).

The ring, its cells, taps and wires are drawn below and described in doc/ring.md, which also
gives the wires' values at every corner.

![ring](doc/ring.png)
 The benches also ran once at eight crossed corners, outside CI (`make crossings`,
doc/crossed_corners.md): every crossing started forward, divided by four and covered 2.5 GHz
+-3 % at its trimmed code, with at least one code to spare on each side.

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
| spice/ | rtwo_core, divider and rtwo by hand; rtwo_line, with its tap wires, generated by `rtwo/line.py` |
| benches/ | ngspice decks (main, startup, cell_gain, varactor_q, clock_chain) and their shared fixture |
| rtwo/ | the tap map and line generator, the wave readers, the reversal and tune benches, the ring drawing and the crossed-corner runner |
| signoff/ | the sign-off configuration, the locked limits, the pending list, and the crossed corners' configuration in crossed/ |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes, the ring drawing, the review table, design failures, crossed corners and run times |

## Use

Two commands do all the set-up on a fresh machine and run the work:

    make sim     # netlists, then the main bench at tt with its figures
    make test    # pytest, then signoff run on every configuration, then the pending list

`make crossings` runs the block benches, main and tune at the eight crossed corners and writes
build/crossings/results.md. It is not part of CI and takes about 30 minutes on eight cores.

Both install the Python packages of `requirements.txt`. The machine must have ngspice, xschem,
the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off tool.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, so the design is not signed off.
