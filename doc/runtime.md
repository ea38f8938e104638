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

## Budget

Each CI run simulates the following. The tap wires add about 260 nodes and 128 inductors to the first whole circuit, and the cost of a simulated ns is read from the whole runs below.

| bench | runs | ns a run | simulated ns |
|---|---|---|---|
| main, four corners | 4 | 25 | 100 |
| startup, 8 seeds a corner and 2 seeds at each extreme setting | 48 | 40 | 1920 |
| reversal, three settings at four corners | 12 | 52 | 624 |
| tune, 9 to 11 runs a corner | 40 | 10 | 400 |
| faults, main at four corners for each of two faults | 8 | 25 | 200 |
| total | 112 | | 3244 |

The noise and model benches still to come add about 1,150 and 200 simulated ns a CI run.

## Whole runs

| run | machine | wall time | CPU |
|---|---|---|---|
| `signoff run signoff/rtwo.toml` on a copy of this tree, with `make crossings` sharing the machine | 8 cores | 29 min 9 s | 8121 core-s |

That run and `make crossings` (40 runs) shared the 8 cores, about sixteen simulations at once, so its wall time is not that of CI. 8121 core-s over 3244 simulated ns is 2.5 core-s a ns, deck loading and operating points included, at twice the machine's load.
