# Clock chain: tap stage, tap buffer and divider

## Design

The clock is taken from line node 0 of conductor A and node 32 of conductor B, which carry complementary waves about a mean level near 0.8 V. The wave is not a pure sine, so the two nodes cross somewhat below their mean. Their levels at each corner are given under "Line level and clock duty in the whole circuit". tap_stage puts one inverter on each of the two nodes. It sits in slice 0 of the core, and each of the other seven slices carries line_load, which holds exactly the same devices with the pfet drain on vdd and the nfet drain on vss. Every ring position therefore sees the same gate load, and the line loads draw no switching current.

Each tap stage inverter has a pfet 3.75 times as wide as its nfet, which puts its switching threshold at 0.80 to 0.93 V over the corners. A pfet 1.5 times wider raises the threshold by only 13 to 31 mV, because the spread comes from the device thresholds. Both devices were made 1.5 times wider at the same ratio when the core was drawn, because on the first drawn core the tap stage could not drive its output wiring at ss and the buffer stopped (doc/design_failures.md, "The tap stage stopped the buffer at ss").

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

benches/clock_chain.sp drives line_a and line_b with complementary sines (0.9 V DC, amplitude parameter amplitude with a default of 0.6 V, frequency parameter freq with a default of 2.5 GHz) through 40 ohm, into tap_stage, tap_buffer and the divider. clk_p, clk_n and clk_div4 are loaded with 50 fF each. Wiring is estimated at 10 fF on out_a and out_b and 5 fF on clk_div. One line_load is driven by its own copy of the sources. The buffer chain (tap_stage and tap_buffer), the divider and the line load each have their own supply source. The bench runs 52 input periods and measures over the last 40. It then repeats the run from 2.2 GHz upward in 0.2 GHz steps and stops at the first frequency that does not divide by four. The input capacitance is the imaginary part of the fundamental admittance at each input, from the current in a 0 V probe.

| figure | meaning |
|---|---|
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

The figures below were made with `signoff sim CONFIG clock_chain --corner CORNER -j 1`, where CONFIG includes signoff/rtwo.limits.toml, lists tap_stage, line_load, tap_buffer and tspc_dff as cells with schematic `build/netlist/{cell}.spice`, sets `reltol=1e-4` and names benches/clock_chain.sp as bench clock_chain. Reruns at tt and ss_hot with `method=gear` agreed within 0.01 in every figure shown. The two conductors agree within 0.01 fF and the two clock duty cycles within 0.05%, so one of each is shown.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| div_ratio | 4.000 | 4.000 | 4.000 | 4.000 |
| div_duty_pct | 50.35 | 50.87 | 49.80 | 50.19 |
| clkp_duty_pct | 49.43 | 51.09 | 49.90 | 47.65 |
| clk_skew_ps | 2.3 | -4.4 | 0.4 | 9.5 |
| idd_buffer_ma | 1.364 | 1.290 | 1.256 | 1.457 |
| idd_divider_ma | 0.122 | 0.118 | 0.115 | 0.127 |
| cin_a_ff, tap_stage | 13.84 | 13.02 | 11.91 | 14.66 |
| cin_a_load_ff, line_load | 13.04 | 12.71 | 11.67 | 13.68 |
| div4_fmax_ghz | 4.8 | 3.8 | 3.6 | 5.8 |

The supply current of one line_load is under 0.01 uA at every corner. The tap stage loads the line by 0.2 to 1.0 fF more than a line load, because its output swings against its input through the gate-drain capacitance.

The amplitude was varied with `--at amplitude=0.5,0.9` on the same deck without the frequency sweep, at 2.5 GHz. The sweep was rerun at 0.5 V amplitude at ss_hot and ss_cold with `signoff sim CONFIG clock_chain --corner CORNER --at amplitude=0.5`.

| figure | amplitude | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| div_ratio | 0.5 V and 0.9 V | 4.000 | 4.000 | 4.000 | 4.000 |
| div_duty_pct | 0.5 V | 50.35 | 50.87 | 49.78 | 50.19 |
| div_duty_pct | 0.9 V | 50.35 | 50.87 | 49.80 | 50.19 |
| clkp_duty_pct | 0.5 V | 49.47 | 51.32 | 51.43 | 47.49 |
| clkp_duty_pct | 0.9 V | 49.42 | 50.87 | 48.91 | 47.90 |
| idd_buffer_ma | 0.5 V | 1.366 | 1.289 | 1.251 | 1.469 |
| div4_fmax_ghz | 0.5 V | not run | 3.8 | 3.2 | not run |

Six mismatch samples at ss_hot (`--samples 6`, through two rows with samples = 6 in a separate configuration, on the deck without the sweep) gave a clk_p duty cycle of 49.98 to 52.00% and a clk_div4 duty cycle of 49.99 to 51.55%, with div_ratio 4 in every sample.

With the ring closed from second_q instead of second_qb, the two flip-flops hold their state and div_ratio is 0 at all four corners.

## Limits of these figures

The figures come from this bench alone, with ideal sine sources through 40 ohm in place of the line. The whole-circuit benches give the figures that the specification judges. The wiring capacitances are estimates until the core is drawn. The frequency sweep has a 0.2 GHz step. At ff_cold the first miss came at 6.0 GHz, the last step of the sweep. The divider was not started from each of its four states by initial conditions, and no jitter or noise estimate was made for the chain.
