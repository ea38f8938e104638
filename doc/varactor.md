# Varactor slice and coarse driver

## Design

Each ring position carries one varactor_slice. Every varactor is an nfet_01v8 in inversion, with its gate on the line node, source and drain joined on its control node and body on vss, so the diffusion junctions load the control node and not the line. Each conductor has one fine varactor and three binary coarse varactors, four MOSFETs in all, and the two conductors' halves are mirror images. The fine varactors of both conductors share one fine node, which is fed from vtune through one kit poly resistor. The coarse varactors sit on the buses cbus0 to cbus2.

With a complementary drive the fundamental currents of the two halves cancel on the fine node and on the buses, so the control nodes carry only even harmonics. In the core the second harmonics of the eight slices are spread over a whole cycle and cancel on the shared buses as well.

| device | role | W/L (um) | fingers |
|---|---|---|---|
| M1, M5 | fine varactor, line_a and line_b | 195/0.5 | 65 |
| M2, M6 | bit 0, one unit | 14.4/0.5 | 6 |
| M3, M7 | bit 1, two units | 28.8/0.5 | 12 |
| M4, M8 | bit 2, four units | 57.6/0.5 | 24 |
| R1 | fine-control resistor, res_high_po_0p69 | 0.69/4.2 | |

A bit is one instance with its fingers scaled, never m copies. The resistor is 2.5 kohm at tt and 2.9 kohm at ss_hot, so the eight slices in parallel with the 1 kohm vtune source stay under 1.5 kohm.

The large-signal C-V curve of the fine varactor is not centred on 0.9 V. With the line at 0.9 V DC and 0.8 V amplitude, the channel at vtune sees body effect, and the varactor is mostly off once vtune passes about 1.1 V. At vtune 0.9 V it already sits near its low end, so most of the fine range lies between 0.2 and 0.9 V. The nominal vtune is therefore 0.45 V, where the ring's frequency lies in the middle of its fine range. The channel length of 0.5 um is a compromise. A shorter channel has a smaller ratio of inverted to depleted capacitance, because the overlap capacitance stays on at both ends, while a longer one raises the channel resistance.

coarse_driver is two inverters in series, so its bus follows its pin. A pin high puts the bus at vdd and the coarse units at their low capacitance, which raises the frequency.

| device | W/L (um) | fingers | note |
|---|---|---|---|
| M1 (pfet), M2 (nfet) | 1.3/0.15, 0.65/0.15 | 1 | first stage, a few fF of gate on the pin |
| M3 (pfet) | 10/0.15 | 4 | about 400 ohm to vdd, where the units are flat |
| M4 (nfet) | 10/0.15 | 4 | about 90 ohm to vss, where the units are steep, so bus noise stays small |

## Ports

| cell | port | direction | description |
|---|---|---|---|
| varactor_slice | vss | supply | body of every varactor and of the resistor |
| varactor_slice | line_a, line_b | inout | line nodes of one position, gates of the varactors |
| varactor_slice | vtune | input | fine control, 0.2 to 1.6 V, through the slice resistor |
| varactor_slice | cbus0, cbus1, cbus2 | input | coarse buses, vss or vdd |
| coarse_driver | vdd, vss | supply | |
| coarse_driver | in | input | coarse pin, gate load only |
| coarse_driver | out | output | coarse bus, same polarity as in |

## Characterisation (schematic)

benches/varactor_q.sp drives line_a and line_b of one slice with complementary 2.5 GHz sines (0.9 V DC, 0.8 V amplitude) through 1 ohm, vtune through 1 kohm from a DC source and each bus through 1 kohm from a DC source. Seven copies of the slice run in one 12 ns transient, one for each setting, and the figures are read over the last four periods. The figures below were printed by `signoff sim signoff/rtwo.toml varactor_q --corner CORNER` on the present slice (65 fine fingers of 3.0 um, 6-finger coarse unit), with trap integration and reltol 1e-3. The bench simulates the slice's schematic, without its wiring.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fine C at vtune 0.2 V (fF) | 550.1 | 554.9 | 531.1 | 554.2 |
| fine C at vtune 0.9 V (fF) | 262.3 | 265.7 | 255.0 | 263.3 |
| fine C at vtune 1.6 V (fF) | 237.8 | 233.0 | 236.3 | 241.6 |
| fine range, C(0.2) - C(1.6) (fF) | 312.3 | 321.9 | 294.8 | 312.6 |
| fine slope, -dC/dV at 0.9 V (fF/V) | 153.3 | 177.3 | 131.9 | 144.6 |
| fine Q at vtune 0.2 / 0.9 / 1.6 V | 98 / 34 / 29 | 107 / 36 / 29 | 88 / 32 / 28 | 97 / 34 / 30 |
| coarse unit, bus at vdd (fF) | 17.58 | 17.16 | 17.41 | 17.92 |
| coarse unit, bus at vss (fF) | 49.42 | 49.57 | 48.32 | 49.68 |
| lowest coarse Q, every bit at both levels | 97 | 99 | 89 | 91 |
| coarse bank at code 4 (fF) | 218.6 | 217.4 | 214.7 | 220.8 |
| line_a total at code 4, vtune 0.9 V (fF) | 480.9 | 483.2 | 469.7 | 484.1 |
| fine-node noise at 100 kHz to 1 MHz (nV/rtHz) | 7.62 | 8.76 | 7.54 | 6.90 |
| slice resistor seen in noise (kohm) | 2.50 | 2.88 | 2.77 | 2.15 |

The slice grew from 40 fine fingers and a 4-finger unit once the tap wires loaded every position with about 1.16 pF instead of 625 fF, and the fine fingers grew from 2.34 to 3.0 um once the drawn core added about 170 fF of its own wiring to every line node (`doc/design_failures.md`). Against the extracted node the tune bench reads a fine range of 9.5 to 12.1 % of frequency and a coarse step of 0.92 to 1.43 % at the four corners (README). ss_cold tunes least, because its varactor threshold is the highest, so that corner set the fine varactor's size.

## Measurement method

Capacitance and conductance are the in-quadrature and in-phase parts of the fundamental current over omega times the fundamental voltage, taken as sums over whole periods of the signal times sin and cos. The line current comes from the drop across the 1 ohm source resistor.

The line current holds all four varactors of a conductor, so each device is read from its own gate charge (the model's qg), whose fundamental gives its intrinsic capacitance and loss. The kit's qg leaves out the overlap charge. What the line current holds beyond the four intrinsic parts is shared out in proportion to gate width, which is exact while all four devices have the same channel length. At tt that residual read 79.2 fF at all seven settings on the earlier slice with 2.34 um fine fingers, close to the model's 0.49 fF/um of gate-source plus gate-drain overlap times its total width of 160.8 um (not rerun on the present slice). The qg-based conductances add up to within 6% of the line's own, and the remainder is shared out by width too.

The arithmetic is kept in benches/varactor_q_measure.inc, which the bench includes once it has copied each device's qg and width into plain vectors. tests/test_varactor_q.py runs the same file on tests/cases/varactor_q/ideal_slices.sp, a copy of the bench in which each device is a series R-C of known Q, whose capacitor charge stands for qg, beside an overlap R-C in proportion to width that no charge holds. Every figure reads back within 0.1% of the value taken from the admittance of the two R-C pairs (the slope within 2 fF/V), with the overlap at a Q of 64, at a Q of about 1e5 and left out. The tests also put the lowest coarse Q at code 0 and at code 7, turn the slope negative and double the slice resistor of the noise check. A missing charge or line node, a time step that is not uniform, a window that is not whole periods and a failed noise run each end the run with an error.

On the kit's slice, reading 4 ns later raised the fine capacitance at vtune 0.2 V by 0.4 fF, because the fine node settles slowly through its resistor there, and changed nothing else by more than 0.01 fF. A 0.25 ps step ceiling changed no capacitance by more than 0.03 fF and no Q by more than 0.1.

The noise check compares the noise density at the fine node with that at the vtune pin, which sees only the 1 kohm source resistor. If the slice resistor were silent in .noise, the two would be equal and the printed resistance would be zero.

## Limits of the figures

The kit's nfet_01v8 model is quasi-static (trnqsmod and acnqsmod are 0) and has rdsmod = 0, so the distributed resistance of the channel under the gate is not simulated. Most of the simulated loss appears to come from the model's substrate resistor network (rbodymod = 1), whose resistors do not scale with the device. A hand estimate of the channel term, Q = 12/(omega R_sq Cox L^2) with an effective mobility of 200 cm^2/Vs and 0.5 V of overdrive, gives a Q of about 30 at L = 0.5 um and less near threshold. The simulated Q is therefore an upper bound.

The bench holds each bus through 1 kohm, so the second harmonic of one slice ripples the bus. With the bus resistors at 1 ohm, as in the core where the coarse_driver holds the bus and the slices' second harmonics cancel, the first cut's 4-finger unit at tt read 11.72 fF high and 33.88 fF low and its lowest coarse Q rose to 144 (not rerun on the 6-finger unit).

The capacitance depends on the swing. At tt, the first cut's 40-finger fine varactor at vtune 0.9 V read 116, 122, 126 and 131 fF at line amplitudes of 0.5, 0.7, 0.8 and 0.9 V (not rerun on the 65-finger device). At 0.5 V amplitude it is almost off above 0.9 V (C(0.9) - C(1.6) is 3 fF), so nearly all of the fine range is below 0.9 V.

The slope is low at 0.9 V only because 0.9 V lies on the flat end of the curve. With the bench's vtune points moved, the first cut's 40-finger device at tt read 265, 241, 163 and 74 fF/V at vtune 0.3, 0.5, 0.7 and 0.9 V, so the steep part of the curve lies where the ring runs. The tune bench reads 432 to 689 MHz/V where 2.5 GHz falls on the extracted core, against the plan's 300 MHz/V, which is listed in signoff/pending. An lvt device moves the curve up by only about 0.1 V.

The coarse unit has a ratio of 2.8 between its levels rather than 5 (17.6 and 49.4 fF for the 6-finger unit), because the overlap and depletion capacitance stay on with the bus at vdd. The bank at code 4 is therefore 219 fF, and the segment length of the line is chosen with it in place (`doc/ring.md`).
