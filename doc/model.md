# Frequency model and phase-noise estimate

Both are command benches of `signoff/rtwo.toml` (`model` in rtwo/model.py, `noise` in rtwo/noise.py). Each runs at every locked corner on rtwo_core as signoff simulates it, which is the project's extracted netlist, at the nominal settings (code 4, vtune 0.8 V).

## Frequency model

The model treats the ring as the lumped line of rtwo/line.py loaded at every node by what the core and the tap wires draw from a forward wave. Block runs measure that load.

A block run holds every line node that a core pin or a tap wire hangs on (32 of the 64) with a voltage source carrying the forward wave V_n(t) = V_dc + A cos(wt - pi n / 32). The drive pins connect to their nodes directly and each trigger and precharge pin through its own wire ladder (`tap_wire_trigger`, `tap_wire_precharge` of spice/rtwo_line.spice), so the wires' delay and loss are part of the load. tap_buffer and the divider load the tap stage as in rtwo. vtune is held at its pin, and the coarse pins at the code's levels. The run reads the fundamental of each source's current, and the load of node n is the admittance Y_n = I_n / V_n. It also reads the net DC current that the drive pins sink.

The swing pumps charge into each slice's fine-control node, which then relaxes through the slice resistor for several ns. A block run therefore starts these nodes 0.18 V/V^2 times A^2 below vtune, reads three windows of five periods after three periods of settling, and carries the admittances linearly to the level where the nodes stop moving (Aitken's extrapolation of their mean). The correction is at most a few mV.

Runs are made at amplitudes of 0.45, 0.6 and 0.75 V a conductor and at two DC levels, 0.1 V below the line's level at rest and at that level. At each amplitude the admittances are interpolated to the level where the core sinks no DC current, because the Moebius line has no DC path of its own and the ring settles there. The lap of the loaded loop is computed with ABCD matrices, a series segment (R and L of the line) and a shunt node (the line's capacitance and the measured load) for each of the 64 nodes. For each of the sixteen periods of four nodes, cosh(gamma) = (A + D) / 2, and the sum of gamma over the sixteen periods gives the lap's attenuation (real part) and phase (imaginary part). The loads' susceptance is scaled as a capacitance away from the drive frequency.

The ring runs where the lap neither grows nor decays and turns the wave by 2 pi. The model finds the amplitude where the attenuation crosses zero, by interpolation between the amplitude runs, and then the frequency where the phase is 2 pi, and repeats both until they agree. When the attenuation does not cross zero inside the runs, an amplitude 0.15 V beyond the end is added, down to 0.15 V or up to 1.2 V.

### Harmonics

The cells switch, so the wave on the ring is not a sine. They draw current at every harmonic of the ring frequency, and a forward wave at a low harmonic sees the loaded line close to resonance, because a lap turns it by a whole number of turns, as it does the fundamental, and only the dispersion of the loaded line detunes it. In the settled ring at ff_cold the second harmonic (common mode) reaches 7 % of the fundamental at a position and the third 16 %. The harmonic voltages change the fundamental current that each load draws, so the lap taken from sine-driven block runs alone read 0.26 to 1.08 % above the settled transistors.

The harmonics are therefore found by harmonic balance, at the amplitude, level and frequency that the fundamental runs predict. At harmonic m (2 to 5) the bare loop's nodal matrix Y_m at m f must carry the currents I_m that the loads draw at every driven node, Y_m V_m + I_m(V) = 0. A block run adds V_m at each driven node with a source in series with its wave source and reads I_m. These runs read three windows of two periods after the three periods of settling, half the length of the amplitude runs; read over windows of five periods, the same runs moved the final prediction by under 0.01 %. Newton steps take each load's admittance at m from the secant of the step before, fitted over the drive nodes and over the tap nodes, and at first from the fundamental's conductance with its susceptance scaled as a capacitance. That first guess can put the common-mode second harmonic on a false resonance of the line, so a step may move a harmonic by at most a tenth of the fundamental amplitude. The balance ends when no harmonic at any node moves by more than 2 mV; a balance that still moves after ten steps fails the bench.

The change that the harmonics make to each node's admittance at the fundamental (the last run against the run of the wave alone) and to the net DC current is added to every amplitude run, its susceptance as a capacitance, and the balance of amplitude, level and frequency is found again. The harmonics are found once, at the first balance, and the second balance lies up to 0.03 V higher in amplitude. The bench prints both predictions (`f_fundamental_ghz` and `f_ghz`).

The method was checked on the settled ring itself. Block runs driven at each driven node with the waveform of a 70 ns whole-ring run (DC and harmonics 1 to 5 over 60 to 70 ns) gave a lap frequency within 0.05 % of that ring at every corner, while the same runs without the harmonics read 0.22 % (ss_hot and ss_cold), 0.47 % (tt) and 0.90 % (ff_cold) high. With the currents of those runs, the ring's harmonic voltages met the bare loop's equations to within 2 % of the largest current at harmonics 2 to 4 and 5 % at the fifth (tt and ff_cold). Harmonics 6 and 7 were tried at tt and ff_cold and moved the prediction by 0.013 and 0.024 %, for slower convergence, so they are left out.

### Transistor frequency

The transistor frequency comes from one whole-circuit run (benches/fixture.sp through rtwo.spice, vtune through 1 kohm) started from a forward wave of 0.55 V and run for 50 ns. The imposed swing pumps charge onto the slices' fine-control nodes, and that charge leaves through the 1 kohm source with a time constant of about 10 ns, so the frequency keeps moving long after the amplitude has settled (by 0.11 % between 14 and 67 ns at ss_hot, 0.09 % at ff_cold). The frequency is read over the last 2 ns, and the run must show less than 0.01 % between that window and the 2 ns that start 10 ns before the end, and less than 1 % in amplitude. In 70 ns runs at the four corners the 50 ns reading lay within 0.005 % of the frequency at 65 to 70 ns. The vtune pin current is not used as the test, because it does not fall to zero: it settles at 0.16 to 0.24 uA drawn from the source. `model.f_error_pct` is the magnitude of 100 (f_model / f_transistor - 1).

The planted fault `coarse_bus_order` exchanges coarse bits 0 and 2 where rtwo connects its pins to the ring, so the core sees code 1 for code 4. The block runs drive the core's pins directly and do not see it.

## Phase-noise estimate

The estimate follows the impulse sensitivity function (ISF) of the ring. A charge q injected at a node at phase theta of the wave moves the phase by h(theta) q, and a noise current of density S at that node gives L(df) = mean over the cycle of h^2 S / (2 (2 pi df)^2). ngspice has no periodic noise analysis and its devices are silent in transient, so h comes from transient pulse injection and S from .noise with the core held at instants of the wave. The result is an estimate.

### Sensitivity

One whole-circuit run, started from a forward wave and left to settle for 30 ns, takes 48 current pulses of 10 ps: sixteen into line node 0, then sixteen into the upper stack node (between the precharge and trigger pfets) and sixteen into the lower stack node of the amplifier on drv_a0. Successive pulses on a node fall 0.382 of a cycle later in the cycle (the golden section), so their phases stay spread over the cycle although the period is known to only about 0.1 % when they are placed. The ring's symmetry gives the sensitivity of every other position and amplifier: a node n of the line sees at phase theta what node 0 sees at theta - pi n / 32. A pulse carries 5 % of its node's charge swing (77 fC at a line node, 5.5 fC at a stack node, from an estimate of 100 fF there), because 1 % left steps of 1e-4 to 1e-3 rad, near the floor of the phase fit, and the stack-node sensitivity then scattered by more than its own size.

Each phase step is read against the run's own free-running phase. Every rising zero crossing of the eight position differentials, outside the time in which the ring relaxes after a pulse, is fitted by one smooth function of the cycle count (Chebyshev polynomial of degree 12 for the slow drift of the period as the fine-control nodes settle), a constant for each position, and a jump at every pulse. The jump at a pulse, in time, is its phase step. The pulses are placed a whole number of periods apart, from the period that a 10 ns run of the same ring heads for, and their phases are read back from the fit.

Pulses are five amplitude relaxation times apart plus 2 ns in which the phase is read. The relaxation time is T / (A d(alpha)/dA), where alpha is the model's lap attenuation, taken from two block runs at the ring's own amplitude and 15 % above it. The bench reads every step a second time with the quiet time after each pulse halved and prints the largest change (`settle_check_pct`).

### Device noise

The core is held at two instants of the settled wave, 1 ns before the first pulse and 1/32 of a period later. At an instant every one of the 32 driven line nodes is held at its voltage in the run, every tap pin is fed through its wire ladder, and the two stack nodes of each of the sixteen amplifiers are held at theirs, so each amplifier device sees its bias at that point of the cycle. The sixteen amplifiers stand at sixteen phases, so two instants give 32 samples of the cycle. A noiseless behavioural source sums the currents of all held nodes, each weighted by its own h at that instant. Its .noise output is then the sum over every noise generator of (h_a - h_b)^2 S, for a generator between nodes a and b, and ngspice lists each generator's share.

The white terms are taken at 2.5 GHz, because white noise reaches the phase near the carrier and its harmonics. The flicker terms are taken at 1 MHz and added coherently: for each kind of device (nfet or pfet, trigger or precharge gate, and so on) the signed products h sqrt(S) of its sixteen copies are averaged over the cycle, because flicker noise reaches the phase through the mean of h over the cycle, not through its mean square.

Terms added outside .noise:

| term | source |
|---|---|
| line resistance | each segment's thermal voltage drives 4kTR / (R^2 + (wL)^2) between two neighbouring nodes, weighted by the difference of their h |
| fine control | the bench's 1 kohm source and one eighth of a slice resistor, through the transistors' tuning slope K at the code and vtune where tune trims the ring: L = K^2 S_v / (2 df^2) |

The code and vtune of the fine-control term are those of the tune bench: the same code search on whole-ring runs (10 ns from a forward wave, settled frequency of the last 1 ns), and vtune interpolated on the nominal code's points shifted by the measured step. K is then read from two more runs at that code, 50 mV below and above that vtune and clipped to 0.2 to 1.6 V. A run that does not settle, or a K that is not positive, fails the bench. The model's own chord is no longer used, because it read the first drawn core's slope 0.3 to 1.2 dB low where the curve was concave.

The bench prints the estimate twice. `pn_1mhz_dbc` counts the bench's 1 kohm vtune source, and `pn_quiet_1mhz_dbc` holds vtune with a noiseless source, so its fine-control term (`pn_fine_quiet_dbc`) has only the slice resistors, S_v = 4kT R_slice / 8. That is the IP's own phase noise, and the gap between the two is what a 1 kohm control source costs.

The wires' resistors are the kit's metal resistors and make their own noise in .noise, at the gates and back into the line. The varactors' loss is in .noise as the thermal noise of their series resistances.

## Results

The estimate and the model's frequency at every corner are in the datasheet (doc/datasheet.rst, sections Phase noise and Model agreement) and in the README's table. The noise bench's figures of the method itself below were printed by its run at the four corners in `make datasheet-runs` (part noise, `signoff sim signoff/rtwo.toml noise`) on the tree with the two-band fine varactor, the same bench and netlist as CI's:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| amplitude relaxation time (ns) | 0.50 | 1.19 | 0.68 | 0.37 |
| pulse spacing (ns) | 5.19 | 8.74 | 6.22 | 4.84 |
| rms residual of the phase fit (fs) | 4.0 | 3.1 | 6.6 | 3.6 |
| largest change of a step with half the quiet time (% of the largest step) | 3.7 | 9.1 | 5.9 | 1.5 |
| rms sensitivity of line node 0 (1e10 rad/C) | 4.97 | 7.97 | 6.75 | 3.98 |

On the first drawn core (clean-clone run of 9f7b04c) a step at ss_hot still changed by a quarter of the largest step between 2.5 and 5 relaxation times after its pulse; with the present slice that figure is 9.1 %.

What the estimate leaves out:

- The stack nodes' sensitivity scatters between neighbouring phases by about its own size (about 3e10 rad/C), because their steps are near the floor of the fit. The amplifier terms weigh this scatter as if it were sensitivity, so they are upper estimates. A second clean-clone run, whose extracted netlist lists the same capacitors in another order, moved the amplifier terms by up to 3 dB (white, tt) and 6 dB (flicker, ff_cold) and the estimate by at most 0.13 dB.
- The line's tap nodes (every node that is not a position) take the sensitivity of node 0 shifted by their phase; no pulse was injected there.
- The white terms use the densities at 2.5 GHz for every harmonic of the cycle. The wire resistors' noise at the gates is filtered by the wires above a few GHz, so these terms are slightly high.
- The swing pumps charge into the fine-control nodes, which settle over about 15 ns. A pulse's change of amplitude therefore moves the frequency a little for longer than the quiet time after it. That part of the phase response is not in the steps.
- The crossed corners were not run with either bench.
