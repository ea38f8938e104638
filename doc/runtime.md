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

Each CI run simulates the following on the extracted core. The core-seconds come from the clean-clone run on eight cores below, where eight runs shared the eight cores, as the time from the first to the last file of each run's folder. The faults' share is their wall time times the eight runs they make at once.

| bench | runs | ns a run | simulated ns | core-s | core-s a run | share |
|---|---|---|---|---|---|---|
| startup, 8 seeds a corner and 2 seeds at each extreme setting | 48 | 40 | 1920 | 2913 | 61 | 57 % |
| reversal, three settings at four corners | 12 | 52 | 624 | 742 | 62 | 15 % |
| tune, 9 or 10 runs a corner | 38 | 10 | 380 | 771 | 193 a corner | 15 % |
| faults, main at four corners for each of two faults | 8 | 25 | 200 | about 470 | 59 | 9 % |
| main, four corners | 4 | 25 | 100 | 166 | 42 | 3 % |
| total | 110 | | 3224 | about 5060 | | |

That is about 1.5 core-s a simulated ns, deck loading and operating points included, at a load of eight runs on eight cores. The core's own checks (`signoff/rtwo_core.toml`: DRC, LVS, extraction, core_cap at three corners and the layout fault) took 57 s of wall time in a separate run on this tree, and drawing and extracting the core about 11 s. The noise and model benches still to come add about 1,150 and 200 simulated ns a CI run, about 2,000 core-s at the same rate, which would bring the eight-core run from 13 to about 18 minutes.

## Whole runs

| run | machine | wall time | CPU |
|---|---|---|---|
| `.ci/run` on a clean clone of this tree, empty HOME | 8 cores, nothing else running | 13 min 43 s | 6020 core-s |
| `.ci/run` on a clean clone of this tree a little later (one more pytest file, same benches) | 8 cores, nothing else running | 21 min 35 s | 8993 core-s |
| `.ci/run` on a clean clone of this tree, empty HOME, `taskset -c 0,1` | 2 cores, nothing else running on them | 48 min 23 s | 5694 core-s |
| `signoff run signoff/rtwo.toml` on a copy of this tree, with `make crossings` sharing the machine | 8 cores, about sixteen simulations at once | 29 min 9 s | 8121 core-s |

The CPU is the user time of the whole command, pip, netlists and pytest included. Every run printed the same figures. The two eight-core runs made the same simulations, yet the second took 1.5 times the CPU (a start-up run 120 s against 72 s), so the machine's own speed varies by that much from hour to hour, and the budget above must hold at the slower rate too: there the present CI would take about 75 minutes on two cores, and the noise and model benches would bring it to about 100. On two cores signoff ran two simulations at a time and each run took about as long as on eight (a start-up run 71 s against 72 s), so the two-core time is close to the CPU over two. The shared run shows how much contention past one run a core costs: the same work took a third more CPU at twice the load.
