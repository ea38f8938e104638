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

## Results on the schematic

The figures below come from one `make crossings` on this tree's schematic, with the tap wires in the line model. The drawn core does not exist yet, so tune at the crossings on the extracted core is still to come and stands in signoff/pending. All 40 runs gave their figures.

| figure | ss_cold_1v89 | ff_hot_1v71 | sf_cold_1v89 | sf_hot_1v71 | fs_cold_1v89 | fs_hot_1v71 | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|
| main: frequency at the nominal settings (GHz) | 2.515 | 2.466 | 2.536 | 2.550 | 2.443 | 2.455 | 2.625 | 2.424 |
| main: forward | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| main: differential amplitude, position 0 (V) | 1.226 | 1.028 | 1.308 | 0.982 | 1.293 | 0.880 | 1.129 | 1.291 |
| main: supply current (mA) | 12.12 | 12.48 | 12.43 | 9.90 | 14.64 | 11.32 | 9.76 | 15.20 |
| main: divide ratio | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 |
| main: clk_div4 duty cycle (%) | 50.07 | 50.50 | 49.54 | 50.05 | 50.61 | 51.30 | 49.70 | 50.09 |
| main: common mode not locked to the ring (mV) | 5.9 | 3.4 | 9.0 | 2.2 | 9.7 | 1.5 | 3.4 | 8.1 |
| tune: trimmed code | 4 | 5 | 3 | 3 | 6 | 6 | 1 | 6 |
| tune: codes to spare below, above | 4, 3 | 5, 2 | 3, 4 | 3, 4 | 6, 1 | 6, 1 | 1, 6 | 6, 1 |
| tune: low edge of the fine range (GHz) | 2.382 | 2.357 | 2.383 | 2.364 | 2.380 | 2.357 | 2.396 | 2.367 |
| tune: high edge of the fine range (GHz) | 2.620 | 2.628 | 2.616 | 2.613 | 2.646 | 2.656 | 2.594 | 2.623 |
| tune: largest tuning slope (MHz/V) | 510 | 542 | 475 | 565 | 501 | 610 | 529 | 492 |
| cell_gain: forward current over loss, 50 mV | 1.94 | 2.04 | 2.44 | 1.79 | 2.32 | 1.59 | 1.97 | 2.46 |
| cell_gain: reverse current over loss, 600 mV | 0.62 | 0.42 | 0.83 | 0.47 | 0.62 | 0.26 | 0.67 | 0.67 |
| cell_gain: common-mode current over loss | -0.14 | -0.31 | -0.32 | -0.30 | -0.14 | -0.17 | -0.30 | -0.19 |
| varactor_q: fine range, C(0.2 V) - C(1.6 V) (fF) | 234 | 267 | 251 | 271 | 230 | 251 | 237 | 244 |
| clock_chain: divide ratio, duty (%) | 4, 50.2 | 4, 50.6 | 4, 49.7 | 4, 50.1 | 4, 50.7 | 4, 51.4 | 4, 49.8 | 4, 50.2 |
| clock_chain: clk_p duty cycle (%) | 48.8 | 49.3 | 47.8 | 49.2 | 49.5 | 51.7 | 49.9 | 47.7 |

No block stopped working at a crossing, and no row of the specification or of the project was missed there. Every crossing started forward from the bench's kick, divided by four with its duty within 45 to 55 %, and covered 2.425 to 2.575 GHz at its trimmed code. The fs crossings and ff_cold_rc_high trim at code 6 and ss_cold_rc_low at code 1, so each keeps exactly one code to spare on one side, the least that the crossings are held to. fs runs slow because its fast nfet varactors hold more capacitance, and ss with low resistance and capacitance runs fast for the opposite reason and for its lighter wires. The supply current passes 14 mA at fs_cold_1v89 and ff_cold_rc_high, where the specification sets no limit (it gives the current at typical). The plan's budgets missed at the locked corners are missed here too (the reverse current above 0.8 of the loss at small signal, the tuning slope above 300 MHz/V), and stand in signoff/pending.
