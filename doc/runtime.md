# Run time

Every ring bench is a transient of the whole circuit at transistor level, so CI's time is the sum of its simulated nanoseconds times the cost of one. One ngspice run is one thread, and signoff runs as many at once as the machine has cores.

## Integration settings

The benches run with trap integration, reltol 1e-3 and a 3 ps step ceiling (`[spice]` in signoff/rtwo.toml, the fourth argument of `tran` in benches/main.sp and benches/startup.sp, and `ceiling_ps` of `wave_run` in rtwo/ringrun.py). The setting was chosen by running each ring bench under candidate settings against a reference of gear, reltol 1e-5 and a 1 ps ceiling, and taking the cheapest one that kept the frequency within 0.05 %, the divider's duty within 0.3 points, the start-up and reversal times within 5 %, and every 0/1 figure unchanged.

Those runs were made on the first whole circuit (without tap wires), with `signoff sim ... -j 1` and up to nine simulations sharing the 8-core machine, so CPU differences below about 20 % are not significant. CPU is the user time of the whole command.

| bench and corner | figure | reference | gear, 1e-4, 2 ps | trap, 1e-4, 2 ps | trap, 1e-3, 3 ps | trap, 1e-3, 4 ps |
|---|---|---|---|---|---|---|
| main, tt | f_ghz | 2.51967 | -0.052 % | -0.001 % | -0.023 % | -0.054 % |
| main, tt | div_duty_pct | 50.289 | +0.002 | +0.000 | +0.001 | +0.002 |
| main, tt | CPU (s), two runs | 129, 138 | 62, 76 | 62, 73 | 50, 55 | 40, 37 |
| main, ss_hot | f_ghz | 2.49964 | -0.047 % | -0.000 % | -0.021 % | -0.049 % |
| main, ss_hot | div_duty_pct | 50.840 | +0.001 | -0.000 | +0.000 | +0.001 |
| startup, ss_cold, seeds 1 and 2 | t_start_ns | 7.713, 6.735 | +0.02 % | +0.00 % | +0.01 % | +0.03 % |
| startup, ss_cold, seeds 1 and 2 | CPU (s) | 347 | 193 | 238 | 159 | 111 |
| reversal, ff_cold, nominal | t_forward_ns | 1.468 | +0.07 % | 0.00 % | +0.07 % | +0.07 % |
| reversal, ff_cold, nominal | CPU (s) | 310 | 155 | 192 | 104 | 86 |

Every run started forward, imposed its reverse wave and divided by four. The former setting (gear, 1e-4, 2 ps) misses the frequency rule at tt, and a 4 ps ceiling misses it too, so trap with 1e-3 and 3 ps is the cheapest setting that meets the rule. The tune bench and the design-aid benches were not part of that measurement.

After the tap wires were added, main at tt was run once more against the reference on the present circuit:

| figure | reference (gear, 1e-5, 1 ps) | trap, 1e-3, 3 ps |
|---|---|---|
| f_ghz | 2.50230 | 2.50148 (-0.033 %) |
| div_duty_pct | 50.260 | 50.261 (+0.001) |
| idd_ma | 12.303 | 12.299 (-0.03 %) |
| amp_pos0 (V) | 1.1704 | 1.1715 (+0.09 %) |

The reference was `signoff sim` of a copy of main with a 1 ps ceiling under a scratch configuration, and the trap figures are those of the whole `signoff run` below. The tap wires' ladders did not make trap ring: the frequency stays inside the rule.

## Extracted core

The extracted core (`doc/layout.md`) adds 795 capacitors and about 180 inner nets to the schematic core, and keeps its 212 devices with their fingers joined. Measured on main at tt, each deck run alone with `ngspice -b` twice in turn from the run folders of the two whole runs in the README, on an otherwise idle machine:

| core | wall time (s) | user time (s) |
|---|---|---|
| extracted | 24.7, 23.6 | 46.5, 44.6 |
| schematic | 22.6, 24.4 | 43.2, 46.0 |

The extracted core runs within 5 % of the schematic, well inside the 1.5 times allowed, and within the spread of two runs of the same deck. ngspice used about two cores for each run here (user time twice the wall time).

## Budget

The two-band fine varactor and tune's new figures were budgeted before they went into CI. tune's code search grew from four runs to six, two runs read the slope where 2.5 GHz falls and two the coarse steps, so a corner takes 10 to 17 runs of 10 ns against 9 or 10, about 200 to 400 core-s more in all at about 15 core-s a run. The noise bench's trim moved from the model's four to six block runs of 7.2 ns to tune's search and the two slope runs, eight to twelve whole-ring runs of 10 ns, about 100 core-s more a corner. The native devices raised the cost of a run of the slice alone by 1.8 to 2.1 times in the varactor_bank bench; in the whole ring they are 16 of 228 devices. Together the estimate was about 1,000 core-s more than the 7,915 of the last eight-core run, which the two-core run had room for (66.5 minutes of 100).

The start-up redesign added no bench to CI. Its cost was budgeted from the runs made while designing: the noise bench's free-running run grew from 10 to 30 ns, about 20 whole-ring ns and 40 to 60 core-s a corner, and pytest grew by the varactor_channel tests and cell_gain's slice copies, about 2 minutes of one core. The design-aid benches varactor_channel (about 10 s of CPU a corner) and startup_channel (two 40 ns start-ups) are not run by CI. The eight-core run below shared the machine with the start-up record, so its wall time is an upper bound. Its CPU time, 12,175 core-s against 7,476 on the quiet machine before, is inflated by the sharing by an amount that was not measured, so it does not tell whether the two-core run stays under 100 minutes. The two-core run was not repeated, and that stands open.

The model bench grew when it took the ring's harmonics and a settled transistor frequency. Its harmonic balance adds six to nine block runs of nine periods (3.6 ns), and its whole-ring run grew from 15 to 50 ns. Single-corner runs of the bench at tt and ff_cold, two sharing the machine, took 19 to 32 s for a harmonic run, 33 to 40 s for an amplitude run and 160 to 175 s for the 50 ns ring, so a corner costs about 290 core-s more than the former bench (six to eight amplitude runs and a 15 ns ring, about 270 to 340 core-s on the same runs). The bench runs at four corners and again at four for the planted fault `coarse_bus_order`, about 2,300 core-s more a CI run at the speed the machine had then. That speed was lower than when the table below was measured: main at tt, run alone with `ngspice -b` on one thread, took 62.4 s of CPU and 63 s of wall time against 46.5 s and 24.7 s in the table above.

Each CI run simulates the following on the extracted core. The core-seconds are the time from the first to the last file of each run's folder in the clean-clone run of 0d9d850 pinned to two cores below, where two runs shared the two cores; the faults' share is their wall time times the two runs they make at once.

| bench | runs | ns a run | simulated ns | core-s | core-s a run | share |
|---|---|---|---|---|---|---|
| startup, 8 seeds a corner and 2 seeds at each extreme setting | 48 | 40 | 1920 | 1768 | 37 | 31 % |
| noise, one bench run a corner | 4 | about 400 | about 1600 | 1470 | 321 to 439 | 26 % |
| faults, main at four corners for each of two faults and model at four corners for the third | 12 | 25 or 60 | 440 | 810 | 28 to 142 | 14 % |
| tune, 10 to 17 runs a corner | about 50 | 10 | about 500 | 607 | 121 to 184 a corner | 11 % |
| reversal, three settings at four corners | 12 | 52 | 624 | 556 | 46 | 10 % |
| model, one bench run a corner | 4 | about 60 | about 240 | 325 | 65 to 107 | 6 % |
| main, four corners | 4 | 25 | 100 | 162 | 41 | 3 % |

A noise bench run holds a 10 ns free-running run, two block runs of 7.2 ns for the relaxation time, one injection run of 30 ns plus 48 pulse spacings (4.8 to 8.7 ns), two .noise decks at each of two instants, and tune's search with the two slope runs at the trim. A model bench run held six or eight block runs of 7.2 ns and one whole-ring run of 15 ns at the time of that run. The rows add up to about 5,700 core-s against 5,580 core-s of CPU for the whole command, because a folder's time also counts the time its run waited for a core. The whole two-core run took less CPU than the estimate, and less than the 7,320 core-s of the two-core run of 13cb0f7 on the first drawn core; the machine's own speed has varied by up to 1.5 times from hour to hour, so the difference is not the design's. On eight cores the same benches took 7,093 core-s in 23 minutes, because eight runs at once run slower than two. The two runs printed the same figures but for the ss_cold estimate, 0.01 dB apart; between them only the varactor_bank bench's reference name and documents changed.

## Whole runs

| run | machine | wall time | CPU |
|---|---|---|---|
| `.ci/run` on a clean clone of dbcccbc, empty HOME, the model with its harmonic balance and a settled ring | 8 cores, nothing else running, slower than for the rows below (see Budget) | 56 min 48 s | 19,953 core-s |
| `.ci/run` on a clean clone of 3bd94f7, empty HOME, the same with harmonic runs of eighteen periods | 8 cores, nothing else running, as slow | 66 min 39 s | 22,900 core-s |
| `.ci/run` on a clean clone of 89ef13b, empty HOME, after the start-up redesign | 8 cores, the start-up record (eight runs at a time) beside it for the whole run and the datasheet's noise runs for its first 17 minutes | 64 min 19 s | 12,175 core-s |
| `.ci/run` on a clean clone of 4aa2064, empty HOME, two-band fine varactor | 8 cores, nothing else running | 22 min 42 s | 7476 core-s |
| `.ci/run` on a clean clone of dd644e5, empty HOME, two-band fine varactor | 8 cores, nothing else running | 23 min 9 s | 7093 core-s |
| `.ci/run` on a clean clone of 0d9d850, empty HOME, two-band fine varactor, `taskset -c 0,1` | 2 cores, other work on the six others for its first 10 minutes | 50 min 58 s | 5580 core-s |
| `.ci/run` on a clean clone of 9f7b04c, empty HOME, with the model and noise benches | 8 cores, the start-up record (three runs at a time) beside it for its first 17 minutes | 26 min 0 s | 7915 core-s |
| `.ci/run` on a clean clone of 13cb0f7, empty HOME, with the model and noise benches, `taskset -c 0,1` | 2 cores, other work on the six others | 66 min 34 s | 7320 core-s |
| `.ci/run` on a clean clone, empty HOME, extracted core | 8 cores, nothing else running | 13 min 5 s | 4936 core-s |
| `.ci/run` on a clean clone, empty HOME, extracted core, `taskset -c 0,1` | 2 cores, nothing else running on them | 36 min 44 s | 4226 core-s |
| `signoff run signoff/rtwo.toml` alone on the extracted core | 8 cores, nothing else running | 9 min 18 s | 4020 core-s |
| `make crossings` on the extracted core | 8 cores, pytest beside it for its first 4 minutes | 7 min 18 s | 3177 core-s |
| `.ci/run` on a clean clone of the schematic before the core was drawn | 8 cores | 13 min 43 s to 21 min 35 s | 6020 to 8993 core-s |
| the same, `taskset -c 0,1` | 2 cores | 48 min 23 s | 5694 core-s |

The CPU is the user time of the whole command, pip, netlists, layout and pytest included. The two clean-clone runs of the extracted core printed the same figures to within 0.01 %. This CI took less CPU than the schematic's earlier runs, although every ring run now holds the extracted core: a start-up run took 61 core-s here against 72 to 120 core-s then, when the machine's own speed varied by 1.5 times from hour to hour. With the model and noise benches the two-core run took 66.5 minutes, inside the 100 minutes allowed; at the machine's slower rate of 1.5 times it would take about 100, so the next bench needs room made first. In that run signoff's spec check took 3,222 s and its faults 606 s. On two cores signoff ran two simulations at a time, and each start-up run took 49 s against 61 s on eight, so contention on the full machine costs about a fifth.
