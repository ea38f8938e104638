# Run time

All times were taken on the development machine, which has 8 cores (`nproc`), with ngspice 45 on one thread a run, `reltol=1e-4`, gear integration and a 2 ps step ceiling.

## One whole-circuit transient

`signoff sim signoff/rtwo.toml main --corner tt`, run alone on an idle machine, took 60.0 s of wall time and 59.3 s of user time for the 25 ns main bench. That covers loading the deck, the transient and the wave reader. With about 5 s of loading, the rate is 2.2 core-seconds for each simulated ns, against the plan's 1.6 s for the synthetic netlist and 2.5 s budgeted for the extracted core.

Runs that share the machine are slower. In a whole `signoff run`, which starts eight ngspice runs at once on the eight cores, a 40 ns start-up run took 194 s on average (4.9 s a simulated ns) and a 25 ns main run 145 s.

## Whole sign-off run

| run | machine load | wall time | user time |
|---|---|---|---|
| `signoff run signoff/rtwo.toml`, first whole run of this cell | 8 cores, two other simulation jobs during its first minutes | 34 min 23 s | 254 core-min |
| `.ci/run` on a clean clone, empty HOME, latest tree | 8 cores, nothing else | 28 min 11 s | |

Core-seconds of each bench in the first whole run, read from the times of each run's files:

| bench | runs | core-s | core-s a run |
|---|---|---|---|
| startup | 48 | 9291 | 194 |
| reversal | 12 | 3899 | 325 |
| tune | 4 | 1516 | 379 |
| main | 4 | 580 | 145 |

The two faults took 118 s of wall time together.

## CI sum from the measured rate

| bench | simulated ns |
|---|---|
| main, 4 corners of 25 ns | 100 |
| startup, 8 seeds at 4 corners and 2 seeds at each extreme setting, 40 ns each | 1920 |
| reversal, 3 settings at 4 corners, 60 ns each | 720 |
| tune, up to 8 runs of 8 ns at 4 corners | 256 |
| faults, main at 4 corners for each of two faults | 200 |
| total | 3196 |

At the solo rate of 2.2 core-s a ns this is 7000 core-s, and about 104 deck loads and 44 operating points add some 700 s, so about 130 core-minutes in all. On two cores, where two runs at a time should keep near the solo rate, that is about 65 minutes, under the 100 minutes that would call for a change. On eight cores the runs slow each other to about twice the solo rate, which gives the 28 to 34 minutes measured (the first run shared the machine with other jobs). The start-up bench is 60 % of the total, because the specification asks for 40 ns runs with eight seeds a corner.

A whole run on two cores (`taskset -c 0,1`) was not timed, so the two-core figure above is an estimate from the solo rate.
