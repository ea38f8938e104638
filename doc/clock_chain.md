# Clock chain: tap stage, tap buffer and divider

## Design

The clock is taken from line node 0 of conductor A and node 32 of conductor B, which carry complementary waves. The wave is not a pure sine, so the two nodes cross below their mean level. Both levels are given for each corner under "Line level and clock duty in the whole circuit". tap_stage puts one inverter on each of the two nodes. It sits in slice 0 of the core, and each of the other seven slices carries line_load, which holds exactly the same devices with the pfet drain on vdd and the nfet drain on vss. Every ring position therefore sees the same gate load, and the line loads draw no switching current.

Each tap stage inverter has a pfet 3.75 times as wide as its nfet. A pfet 1.5 times wider would raise the switching threshold by only 13 to 31 mV, because its spread over the corners comes from the device thresholds. Both devices were made 1.5 times wider at the same ratio when the core was drawn, because on the first drawn core the tap stage could not drive its output wiring at ss and the buffer stopped (doc/design_failures.md, "The tap stage stopped the buffer at ss").

tap_buffer holds the rest of the chain, three inverters on each side from in_a to clk_p and from in_b to clk_n. The outputs of the first stages (x1_a, x1_b) are joined by a cross-coupled inverter pair of two thirds of the first stage's strength. It pulls both sides to switch together near the crossing of the two line voltages. The tap stage's threshold still lies 90 to 160 mV above that crossing, and clk_p and clk_n run below 50 % duty cycle in the whole circuit. clk_p is in phase with line node 0. The divider clock clk_div has its own two inverters from x1_a, so the flip-flop clock load stays off the output stages. A gate-only copy of the branch's first inverter loads x1_b to keep the two sides equal.

The divider is two positive-edge TSPC flip-flops (tspc_dff) in a twisted ring. The first flip-flop's D is the second one's complement (second_qb), which gives a divide-by-four Johnson count with a 50% duty cycle by construction. There is no reset, because all four states of the two flip-flops lie in the count sequence. In the SPICE file the closing net is written on a line of its own. clk_div4 is the second flip-flop's Q through two inverters.

Each tspc_dff has a first stage (node x, pulled up through the data and clock pfets in series and pulled down by the data nfet), a clocked evaluation stage (node y) and a clocked output stage (node z). z is restored by an inverter to q, and a second inverter gives qb, so both outputs are static. The output stage's nfets are narrower than the evaluation stack to limit the dip of z at the rising clock edge before y falls.

## Devices

Every device is a 1.8 V device (pfet_01v8, nfet_01v8) with L = 0.15 um and one finger in the schematics.

| cell | devices | type | W (um) | role |
|---|---|---|---|---|
| tap_stage | M1, M3 | pfet | 13.5 | inverters on line_a and line_b |
| tap_stage | M2, M4 | nfet | 3.6 | inverters on line_a and line_b |
| line_load | M1 to M4 | as tap_stage | as tap_stage | drains on the rails |
| tap_buffer | first stage, M1 and M2, M13 and M14 | pfet, nfet | 3, 1.2 | drives x1 |
| tap_buffer | second stage, M3 and M4, M15 and M16 | pfet, nfet | 6, 2.4 | drives x2 |
| tap_buffer | output stage, M5 and M6, M17 and M18 | pfet, nfet | 11, 4 | drives clk_p or clk_n |
| tap_buffer | cross-coupled pair, M11 and M12, M21 and M22 | pfet, nfet | 2, 0.8 | between x1_a and x1_b |
| tap_buffer | divider branch, first, M7 and M8, copy M19 and M20 | pfet, nfet | 2, 0.8 | x1_a to div_a, and its gate-only copy on x1_b |
| tap_buffer | divider branch, second, M9 and M10 | pfet, nfet | 3, 1.2 | div_a to clk_div |
| tspc_dff | M1, M2 | pfet | 1 | data and clock pull-up of x |
| tspc_dff | M3 | nfet | 0.5 | data pull-down of x |
| tspc_dff | M4 | pfet | 1 | precharge of y |
| tspc_dff | M5, M6 | nfet | 1 | evaluation of y |
| tspc_dff | M7 | pfet | 1 | pull-up of z |
| tspc_dff | M8, M9 | nfet | 0.6 | pull-down of z |
| tspc_dff | M10 to M13 | pfet, nfet | 1, 0.5 | q and qb inverters |
| divider | xm1, xm2 | pfet, nfet | 1, 0.5 | first output inverter |
| divider | xm3, xm4 | pfet, nfet | 3, 1.5 | drives clk_div4 |

In the drawn core each 13.5 um pfet of tap_stage and line_load is three 4.5 um devices in parallel (layout/line_load.tcl), which the extracted netlist holds as one device with nf = 3.

## Ports

| cell | port | direction | description |
|---|---|---|---|
| tap_stage | vdd, vss | supply | |
| tap_stage | line_a, line_b | input | line nodes 0 and 32 |
| tap_stage | out_a, out_b | output | inverted line, to tap_buffer |
| line_load | vdd, vss | supply | |
| line_load | line_a, line_b | input | line nodes of one position |
| tap_buffer | vdd, vss | supply | |
| tap_buffer | in_a, in_b | input | out_a and out_b of tap_stage |
| tap_buffer | clk_p, clk_n | output | the IP's clock outputs, 50 fF each outside |
| tap_buffer | clk_div | output | clock of the divider |
| tspc_dff | vdd, vss | supply | |
| tspc_dff | clk | input | samples d on the rising edge |
| tspc_dff | d | input | data |
| tspc_dff | q, qb | output | static outputs |
| divider | vdd, vss | supply | |
| divider | clk | input | clk_div of tap_buffer |
| divider | clk_div4 | output | clk divided by four, 50 fF outside |

## Characterisation (schematic)

benches/clock_chain.sp drives line_a and line_b with complementary sines through 40 ohm, into tap_stage, tap_buffer and the divider. Their DC level and amplitude follow line nodes 0 and 32 of the whole circuit (the level where the two nodes cross, and the amplitude of each), as given under "Line level and clock duty in the whole circuit". A deck cannot see the process, so both are straight-line fits in vdd and temperature to the four corners, and each lies within 9 mV of the whole circuit's value at every corner.

| drive | at 1.8 V and 27 C | per V of vdd | per K | parameter |
|---|---|---|---|---|
| DC level | 0.754 V | 0.30 V | 0.67 mV | level |
| amplitude | 0.572 V | 1.0 V | -1.16 mV | amplitude |

The parameters set the value at 1.8 V and 27 C, so `--at amplitude=X` moves the amplitude at every corner by the same step. The two are B sources on a 1 V sine (vphase), because a .param cannot read the temperature, and every run prints the level and amplitude that it applied. The frequency parameter freq has a default of 2.5 GHz. clk_p, clk_n and clk_div4 are loaded with 50 fF each. Wiring is estimated at 10 fF on out_a and out_b and 5 fF on clk_div. One line_load is driven by its own copy of the sources. The buffer chain (tap_stage and tap_buffer), the divider and the line load each have their own supply source. The bench runs 52 input periods and measures over the last 40. It then repeats the run from 2.2 GHz upward in 0.2 GHz steps and stops at the first frequency that does not divide by four. The input capacitance is the imaginary part of the fundamental admittance at each input, from the current in a 0 V probe.

| figure | meaning |
|---|---|
| line_level_v, line_amplitude_v | DC level and amplitude of the drive at this corner |
| div_ratio | input frequency over the clk_div4 frequency, from eight clk_div4 periods |
| div_duty_pct | clk_div4 duty cycle at vdd/2 |
| clkp_duty_pct, clkn_duty_pct | clk_p and clk_n duty cycle at vdd/2, over four periods |
| clk_skew_ps | mean time from one output's falling vdd/2 crossing to the other's rising one |
| idd_buffer_ma | average current of tap_stage and tap_buffer, including the divider's clock input |
| idd_divider_ma | average current of the divider with its 50 fF load |
| idd_line_load_ua | average supply current of one line_load |
| cin_a_ff, cin_b_ff | large-signal input capacitance of tap_stage per conductor |
| cin_a_load_ff, cin_b_load_ff | the same for line_load |
| div4_fmax_ghz | highest swept frequency at which every step from 2.2 GHz divided by four |

A stopped divider prints div_ratio = 0 rather than a failed measure, because the clk_div4 edges are counted before any measure is taken.

The measures are kept in benches/clock_chain_measure.inc, which the bench includes after its nominal run. A failed measure keeps its old value, so each measure of clk_p and clk_n is set to 0 before it is taken. If any of them fails, clkp_duty_pct and clkn_duty_pct print as 0 and clk_skew_ps as the run length. A signal that the file reads and the deck lacks ends the run with an error. tests/test_clock_chain.py runs the same file on tests/cases/clock_chain/ideal_chain.sp, where pulse sources of known duty cycle, ratio and timing stand in for the chain, resistors of known current load the supplies and capacitors of 12 to 15 fF load the inputs. In that deck the divided clock divides by three over a chosen band of frequencies, so the tests show that the sweep stops at the first miss even when higher frequencies pass.

The figures below come from the schematics. The bench simulates tap_stage, line_load, tap_buffer and tspc_dff from their xschem netlists and the divider from spice/divider.spice. They were made with `signoff sim signoff/rtwo.toml clock_chain --corner CORNER -j 1` at each corner, with each corner in its own `--out` folder, under the configuration's trap integration with reltol 1e-3 and the deck's 1 ps step ceiling. A run took 63 to 119 s of CPU, two runs sharing the machine. A rerun at tt and ss_hot under a scratch configuration with gear and reltol 1e-4 agreed within 0.01 in every figure shown. The two conductors agree within 0.01 fF and the two clock duty cycles within 0.13 points, so one of each is shown.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| line_level_v | 0.754 | 0.766 | 0.709 | 0.763 |
| line_amplitude_v | 0.572 | 0.415 | 0.513 | 0.693 |
| div_ratio | 4.000 | 4.000 | 4.000 | 4.000 |
| div_duty_pct | 50.36 | 50.90 | 49.83 | 50.20 |
| clkp_duty_pct | 46.89 | 46.65 | 44.62 | 45.97 |
| clk_skew_ps | 12.4 | 13.2 | 21.4 | 16.2 |
| idd_buffer_ma | 1.416 | 1.334 | 1.287 | 1.515 |
| idd_divider_ma | 0.122 | 0.119 | 0.116 | 0.127 |
| cin_a_ff, tap_stage | 22.03 | 21.18 | 19.74 | 22.44 |
| cin_a_load_ff, line_load | 20.54 | 20.41 | 19.09 | 20.96 |
| div4_fmax_ghz | 4.2 | 3.0 | 3.2 | 5.4 |

The supply current of one line_load is under 0.01 uA at every corner. The tap stage loads the line by 0.7 to 1.5 fF more than a line load, because its output swings against its input through the gate-drain capacitance.

The amplitude was moved 0.1 V below and above its value at every corner with `signoff sim signoff/rtwo.toml clock_chain --corner CORNER --at amplitude=0.472,0.672 -j 1`, at 2.5 GHz with the frequency sweep at each amplitude. div_ratio was 4.000 in every run.

| figure | amplitude | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| line_amplitude_v | 0.1 V below | 0.472 | 0.315 | 0.413 | 0.593 |
| line_amplitude_v | 0.1 V above | 0.672 | 0.515 | 0.613 | 0.793 |
| div_duty_pct | 0.1 V below | 50.36 | 50.96 | 49.88 | 50.20 |
| div_duty_pct | 0.1 V above | 50.36 | 50.89 | 49.83 | 50.20 |
| clkp_duty_pct | 0.1 V below | 46.03 | 36.05 | 40.11 | 45.37 |
| clkp_duty_pct | 0.1 V above | 47.40 | 48.07 | 45.59 | 46.37 |
| idd_buffer_ma | 0.1 V below | 1.427 | 1.267 | 1.265 | 1.536 |
| div4_fmax_ghz | 0.1 V below | 3.8 | 2.4 | 2.6 | 5.2 |
| div4_fmax_ghz | 0.1 V above | 4.4 | 3.4 | 3.4 | 5.8 |

At the ss corners the tap stage needs most of the line's swing. There a drop of 0.1 V in amplitude lowers the clk_p duty cycle by 4.5 points (ss_cold) and 10.6 points (ss_hot), and div4_fmax_ghz by 0.6 GHz.

Six mismatch samples at ss_hot gave a clk_p duty cycle of 44.88 to 47.46 % and a clk_div4 duty cycle of 50.03 to 51.59 %, with div_ratio 4 and div4_fmax_ghz 3.0 in every sample. They were run with `signoff sim CONFIG clock_chain --samples 6 -j 2`, where CONFIG is a scratch configuration with the corners of signoff/rtwo.limits.toml, the library and options of signoff/rtwo.toml and three rows with samples = 6 at ss_hot on clkp_duty_pct, div_duty_pct and div_ratio.

With tests/faults/divider_from_q.patch applied to a copy of the divider, so that the ring is closed from second_q instead of second_qb, the two flip-flops hold their state, and div_ratio and div4_fmax_ghz are 0 at all four corners.

## Line level and clock duty in the whole circuit

The figures below were read from the main bench at each corner, which simulates the extracted core with the line, the buffer and the divider from their schematics. A copy of benches/main.sp that also writes clk_p and clk_n was run with `signoff sim CONFIG main --corner CORNER -j 1` under a scratch configuration with the library, cells and options of signoff/rtwo.toml, and the last 10 ns of its wave.txt were read by a script. Neither the copy nor the script is kept in the repository. The switching threshold is where the output of tap_stage equals its input, from a DC sweep of both inputs from 0 to 1.9 V in 0.5 mV steps (`signoff sim` of a scratch deck, at the same corners and options). The same deck swept an inverter with a pfet 1.5 times wider, for the 13 to 31 mV quoted above. In the whole-circuit runs the ring ran at 2.475 to 2.608 GHz.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mean of line nodes 0 and 32 (V) | 0.79 to 0.80 | 0.78 to 0.79 | 0.74 to 0.75 | 0.83 to 0.84 |
| level where nodes 0 and 32 cross (V) | 0.745 | 0.769 | 0.711 | 0.767 |
| amplitude of each node (V) | 0.58 | 0.41 | 0.51 | 0.69 |
| tap_stage switching threshold (V) | 0.88 | 0.86 | 0.80 | 0.93 |
| clk_p duty cycle, whole circuit (%) | 46.61 | 42.56 | 43.44 | 46.50 |
| clkp_duty_pct, this bench (%) | 46.89 | 46.65 | 44.62 | 45.97 |
| clkp_duty_pct, this bench with a fixed 0.6 V amplitude (%) | 47.06 | 48.63 | 45.50 | 45.42 |
| clkp_duty_pct, sources at the mean level and main's amplitude (%) | 47.88 | 47.54 | 45.94 | 47.21 |
| clk_p duty cycle, main's line nodes driving the chain (%) | 47.21 | 46.71 | 44.53 | 46.93 |
| the same with the core's wiring on out_a and out_b (%) | 46.57 | 41.45 | 43.15 | 46.57 |
| clkp_duty_pct, this bench with the core's wiring on out_a and out_b (%) | 46.10 | 36.72 | 38.46 | 45.57 |

The crossing level and the amplitude are those that the bench's drive is fitted to. The row at the mean level comes from the bench before this drive, with its sources moved to 0.80, 0.785, 0.745 and 0.84 V and to main's amplitude, at 2.5 GHz without the frequency sweep. The row with a fixed 0.6 V amplitude is this bench's level with the former amplitude. In the whole circuit clk_n agrees with clk_p within 0.06 points, and the clk_div4 duty cycle is held by the row divider_duty. No row of the specification limits the duty cycle of clk_p and clk_n.

The bench comes within 0.6 points of the whole circuit's clk_p duty cycle at tt and ff_cold (0.28 above and 0.53 below) and reads 1.18 points above it at ss_cold and 4.09 points above it at ss_hot. Sources at the mean level of the two nodes read 0.7 to 5.0 points above the whole circuit, so the crossing level is the better choice. The fixed amplitude of 0.6 V was given up because it put the bench 0.2 to 2.0 points further from the whole circuit.

The remainder at the ss corners comes from the tap stage's own wiring in the drawn core, about 10.5 fF on each output, which the bench leaves out. This was traced with scratch copies of the bench under a scratch configuration with the library and options of signoff/rtwo.toml, and none of them is kept in the repository. In one copy, line nodes 0 and 32 from the whole-circuit runs above (their last 10 ns, as piecewise-linear sources without the 40 ohm) drive the chain. It reads within 0.1 point of the sine bench at the ss corners and within 1.0 point at tt and ff_cold, so the shape of the line's waveform alone does not explain the difference. With the extracted core's wiring added on out_a and out_b (20.52 and 20.37 fF to ground in place of 10 fF, 1.255 fF from each input to its output and 0.171 fF between the outputs, read from the core's extracted netlist), the same copy comes within 1.1 points of the whole circuit at every corner. The sine bench with that wiring overshoots and reads 5.0 and 5.8 points below the whole circuit at ss_cold and ss_hot. Its div4_fmax_ghz falls to 3.6, 2.4, 2.6 and 5.0 GHz, although the whole circuit divides by four at 2.55 GHz at ss_hot. In those whole-circuit runs the line carries second and third harmonics of 5 to 17 % of the fundamental, and it is 1.2 to 1.9 times as steep where the nodes cross as a sine of the same amplitude. Once the wiring slows the tap stage, the duty cycle and the highest frequency depend on that shape, so the wiring is not added to the sine bench on its own.

## Limits of these figures

The block figures come from this bench alone, with ideal sine sources through 40 ohm in place of the line. The sources follow the line's crossing level and amplitude through a fit in vdd and temperature, so at a corner that is not one of the four locked ones they are an estimate, and the process moves neither. The wiring on out_a, out_b and clk_div is the estimate of spice/rtwo.spice, and the tap stage's own wiring in the drawn core is not in the bench. Because of both, the bench's clk_p duty cycle reads from 0.5 points below to 4.1 points above the whole circuit's, and div4_fmax_ghz is the sine drive's limit, not that of the whole circuit. The frequency sweep has a 0.2 GHz step and ends at 6.0 GHz. The divider was not started from each of its four states by initial conditions, and no jitter or noise estimate was made for the chain.
