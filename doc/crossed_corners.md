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

The figures below come from one `make crossings` on the core before the start-up redesign (segment 216 um, tap wires 2 um wide, p = 6, the smaller fine bank; doc/design_failures.md), 8 minutes on eight cores, with the drawn core simulated from its extracted netlist, the two-band fine varactor and the tap wires in the line model. They were not repeated on the present core. 32 of the 40 runs gave all their figures. The eight clock_chain runs are recorded as incomplete: the bench prints 32 figures since it follows the line's level and swing, signoff's summary line of a run holds 30 and names the rest only by count, and rtwo/crossings.py reads that line, so it marks such a run incomplete rather than guess. The clock_chain figures below are among the 30 printed. The full table of every printed figure is build/crossings/results.md, which the run writes and which is not committed.

| figure | ss_cold_1v89 | ff_hot_1v71 | sf_cold_1v89 | sf_hot_1v71 | fs_cold_1v89 | fs_hot_1v71 | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|
| main: frequency at the nominal settings (GHz) | 2.533 | 2.465 | 2.545 | 2.531 | 2.473 | 2.460 | 2.612 | 2.448 |
| main: forward | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| main: differential amplitude, position 0 (V) | 1.270 | 1.048 | 1.334 | 0.996 | 1.345 | 0.911 | 1.171 | 1.334 |
| main: supply current (mA) | 12.72 | 13.07 | 13.12 | 10.33 | 15.33 | 11.88 | 10.12 | 15.93 |
| main: divide ratio | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 |
| main: clk_div4 duty cycle (%) | 50.08 | 50.50 | 49.54 | 50.05 | 50.62 | 51.30 | 49.70 | 50.10 |
| main: common mode not locked to the ring (mV) | 7.2 | 1.5 | 6.3 | 1.1 | 7.4 | 1.9 | 7.0 | 5.5 |
| tune: trimmed code | 4 | 5 | 3 | 3 | 5 | 5 | 1 | 5 |
| tune: codes to spare below, above | 4, 3 | 5, 2 | 3, 4 | 3, 4 | 5, 2 | 5, 2 | 1, 6 | 5, 2 |
| tune: low edge of the fine range (GHz) | 2.418 | 2.406 | 2.406 | 2.401 | 2.397 | 2.397 | 2.397 | 2.383 |
| tune: high edge of the fine range (GHz) | 2.662 | 2.649 | 2.642 | 2.637 | 2.642 | 2.645 | 2.625 | 2.622 |
| tune: fine range (%) | 9.78 | 9.72 | 9.43 | 9.46 | 9.77 | 9.92 | 9.12 | 9.54 |
| tune: coarse steps at 0.8 V around the trim (%) | 1.39 to 1.42 | 1.43 to 1.47 | 1.37 to 1.43 | 1.38 to 1.43 | 1.39 to 1.44 | 1.46 to 1.51 | 1.20 to 1.24 | 1.40 to 1.45 |
| tune: vtune where 2.5 GHz falls (V) | 0.66 | 0.81 | 0.75 | 0.83 | 0.77 | 0.83 | 0.75 | 0.89 |
| tune: slope there (chord), and the largest (MHz/V) | 213, 216 | 200, 221 | 194, 198 | 208, 222 | 208, 208 | 218, 240 | 216, 225 | 197, 202 |
| tune: largest over smallest chord, 0.3 to 1.2 V | 1.24 | 1.51 | 1.25 | 1.51 | 1.26 | 1.54 | 1.28 | 1.35 |
| tune: margins at 0.3 and 1.2 V (%) | 2.72, 4.61 | 3.22, 3.30 | 3.24, 3.51 | 3.42, 3.16 | 3.58, 3.51 | 3.56, 3.39 | 3.53, 3.75 | 4.18, 2.47 |
| cell_gain: forward current over loss, 50 mV | 1.81 | 1.87 | 2.22 | 1.66 | 2.12 | 1.49 | 1.76 | 2.31 |
| cell_gain: reverse current over loss, 600 mV | 0.60 | 0.41 | 0.78 | 0.45 | 0.60 | 0.26 | 0.62 | 0.66 |
| cell_gain: common-mode current over loss | -0.19 | -0.35 | -0.38 | -0.35 | -0.18 | -0.20 | -0.34 | -0.25 |
| varactor_q: fine range, C(0.2 V) - C(1.6 V) (fF) | 254 | 244 | 255 | 244 | 254 | 246 | 254 | 254 |
| clock_chain: divide ratio, duty (%) | 4, 50.2 | 4, 50.6 | 4, 49.7 | 4, 50.1 | 4, 50.7 | 4, 51.4 | 4, 49.8 | 4, 50.2 |
| clock_chain: clk_p duty cycle (%) | 46.9 | 45.5 | 45.8 | 46.3 | 48.0 | 47.1 | 44.6 | 46.0 |

Every crossing started forward from the bench's kick, divided by four with its duty within 45 to 55 %, and covered 2.425 to 2.575 GHz at its trimmed code with at least one code to spare on each side, as the crossings are held to. ss_cold_rc_low, the fastest crossing, trims at code 1 with one code to spare below (it trimmed at code 0 with none on the first drawn core, whose coarse step there was 0.89 %). No block stopped working. The supply current passes 14 mA at fs_cold_1v89 and ff_cold_rc_high, where the specification sets no limit (it gives the current at typical).

The project's goals on the tuning curve are set for the locked corners and are not judged here. At the crossings the slope where 2.5 GHz falls, read on the sweep's chord around it as tune read it when these runs were made, is 194 to 218 MHz/V, over 200 at five of the eight (the locked ss_cold read 216 the same way and reads 233 from two runs 50 mV either side), and ff_cold_rc_high keeps 2.47 % at 1.2 V against the 2.5 % asked at the locked corners. The plan's reverse-current budget is missed here as at the locked corners (signoff/pending).

## Earlier results on the schematic

Before the core was drawn, the same run on the schematic (254 um segments, 25 fF of estimated wiring on each line pin, the smaller fine varactor and tap stage) missed nothing: the crossings trimmed at codes 1 to 6, with exactly one code to spare at fs_cold_1v89, fs_hot_1v71, ff_cold_rc_high and ss_cold_rc_low. The extracted core's wiring narrowed the coarse step from 1.3 to 1.5 % to 0.9 to 1.5 %, which took that last code away at ss_cold_rc_low.
