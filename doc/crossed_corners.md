# Crossed corners

The locked corners put process, supply, temperature and the passives together in four sets. The specification's ranges also allow sets that cross them, and each block's shortest bench was run once at eight of those, outside CI. `make crossings` runs cell_gain, varactor_q, clock_chain, main and tune at every crossing from signoff/crossed/rtwo_crossed.toml, a configuration with the benches of signoff/rtwo.toml, the crossings as its corners and no rows, so that a run's exit status reports only the run. rtwo/crossings.py writes every printed figure to build/crossings/results.md and records a failed run as failed.

| crossing | process | vdd (V) | temp (C) | res, cap | wire_cap_scale |
|---|---|---|---|---|---|
| ss_cold_1v89 | ss | 1.89 | 0 | high | 1.18 |
| ff_hot_1v71 | ff | 1.71 | 85 | low | 0.88 |
| sf_cold_1v89 | sf | 1.89 | 0 | nominal | 1.0 |
| sf_hot_1v71 | sf | 1.71 | 85 | nominal | 1.0 |
| fs_cold_1v89 | fs | 1.89 | 0 | nominal | 1.0 |
| fs_hot_1v71 | fs | 1.71 | 85 | nominal | 1.0 |
| ss_cold_rc_low | ss | 1.71 | 0 | low | 0.88 |
| ff_cold_rc_high | ff | 1.89 | 0 | high | 1.18 |

## Results on the extracted core

The figures below come from one `make crossings` on this tree, with the drawn core simulated from its extracted netlist and the tap wires in the line model. All 40 runs gave their figures. The full table of every printed figure is build/crossings/results.md, which the run writes and which is not committed.

| figure | ss_cold_1v89 | ff_hot_1v71 | sf_cold_1v89 | sf_hot_1v71 | fs_cold_1v89 | fs_hot_1v71 | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|
| main: frequency at the nominal settings (GHz) | 2.538 | 2.482 | 2.552 | 2.561 | 2.467 | 2.474 | 2.633 | 2.453 |
| main: forward | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| main: differential amplitude, position 0 (V) | 1.194 | 1.007 | 1.272 | 0.956 | 1.275 | 0.858 | 1.082 | 1.283 |
| main: supply current (mA) | 12.99 | 13.21 | 13.42 | 10.39 | 15.75 | 11.86 | 10.41 | 16.25 |
| main: divide ratio | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 |
| main: clk_div4 duty cycle (%) | 50.07 | 50.50 | 49.53 | 50.05 | 50.61 | 51.30 | 49.69 | 50.09 |
| main: common mode not locked to the ring (mV) | 6.2 | 4.1 | 9.0 | 2.4 | 10.9 | 1.7 | 3.0 | 9.9 |
| tune: trimmed code | 3 | 5 | 2 | 3 | 5 | 5 | 0 | 5 |
| tune: codes to spare below, above | 3, 4 | 5, 2 | 2, 5 | 3, 4 | 5, 2 | 5, 2 | **0**, 7 | 5, 2 |
| tune: low edge of the fine range (GHz) | 2.368 | 2.360 | 2.363 | 2.369 | 2.361 | 2.331 | 2.361 | 2.355 |
| tune: high edge of the fine range (GHz) | 2.613 | 2.641 | 2.605 | 2.634 | 2.626 | 2.633 | 2.590 | 2.611 |
| tune: coarse step (%) | 0.92 | 1.49 | 0.95 | 0.97 | 1.41 | 1.53 | 0.89 | 1.45 |
| tune: largest tuning slope (MHz/V) | 555 | 587 | 515 | 623 | 527 | 644 | 665 | 514 |
| cell_gain: forward current over loss, 50 mV | 1.79 | 1.84 | 2.19 | 1.63 | 2.09 | 1.47 | 1.73 | 2.28 |
| cell_gain: reverse current over loss, 600 mV | 0.59 | 0.40 | 0.77 | 0.45 | 0.59 | 0.26 | 0.61 | 0.65 |
| cell_gain: common-mode current over loss | -0.20 | -0.35 | -0.38 | -0.35 | -0.19 | -0.20 | -0.34 | -0.26 |
| varactor_q: fine range, C(0.2 V) - C(1.6 V) (fF) | 295 | 339 | 317 | 343 | 290 | 317 | 300 | 308 |
| clock_chain: divide ratio, duty (%) | 4, 50.2 | 4, 50.6 | 4, 49.7 | 4, 50.1 | 4, 50.7 | 4, 51.4 | 4, 49.8 | 4, 50.2 |
| clock_chain: clk_p duty cycle (%) | 49.1 | 49.6 | 47.9 | 49.3 | 49.9 | 52.1 | 49.8 | 48.0 |

The clock_chain rows above were made when the bench drove the tap stage at 0.9 V with 0.6 V of swing, before it followed the line's level and swing in main (doc/clock_chain.md), and were not run again.

One crossing missed: ss_cold_rc_low trims at code 0, so it keeps no code to spare below, where the crossings are held to one on each side. Its fine range at code 0 (2.361 to 2.590 GHz) still covers 2.425 to 2.575 GHz, and it stands in signoff/pending. ss with low resistance and capacitance runs fastest (2.633 GHz at the nominal settings), because its varactor thresholds are high and its wires light, and the coarse step there is only 0.89 %, so the eight codes span too little to bring it down with a code left over. A larger coarse unit, which would widen the span, slowed the start at ss_hot (doc/design_failures.md).

Every other figure held. Every crossing started forward from the bench's kick, divided by four with its duty within 45 to 55 %, and covered the band at its trimmed code, with at least two codes to spare on each side. No block stopped working. The supply current passes 14 mA at fs_cold_1v89 and ff_cold_rc_high, where the specification sets no limit (it gives the current at typical). The plan's budgets missed at the locked corners are missed here too (the reverse current above 0.8 of the loss at small signal, the tuning slope above 300 MHz/V, the coarse step under 1.5 %), and stand in signoff/pending.

## Earlier results on the schematic

Before the core was drawn, the same run on the schematic (254 um segments, 25 fF of estimated wiring on each line pin, the smaller fine varactor and tap stage) missed nothing: the crossings trimmed at codes 1 to 6, with exactly one code to spare at fs_cold_1v89, fs_hot_1v71, ff_cold_rc_high and ss_cold_rc_low. The extracted core's wiring narrowed the coarse step from 1.3 to 1.5 % to 0.9 to 1.5 %, which took that last code away at ss_cold_rc_low.
