# Varactor slice and coarse driver

## Design

Each ring position carries one varactor_slice. Every varactor is an n-channel MOSFET in inversion, with its gate on the line node, source and drain joined on its control node and body on vss, so the diffusion junctions load the control node and not the line. Each conductor has a fine bank of two devices and three binary coarse varactors, five MOSFETs in all, and the two conductors' halves are mirror images. The fine banks of both conductors share one fine node, which is fed from vtune through one kit poly resistor. The coarse varactors sit on the buses cbus0 to cbus2.

With a complementary drive the fundamental currents of the two halves cancel on the fine node and on the buses, so the control nodes carry only even harmonics. In the core the second harmonics of the eight slices are spread over a whole cycle and cancel on the shared buses as well.

| device | role | type | W/L (um) | fingers |
|---|---|---|---|---|
| M1, M5 | fine bank, low band, line_a and line_b | nfet_01v8 | 39.6/0.5 | 12 |
| M9, M10 | fine bank, high band, line_a and line_b | nfet_03v3_nvt | 220/0.5 | 22 |
| M2, M6 | bit 0, one unit | nfet_01v8 | 18/0.5 | 6 |
| M3, M7 | bit 1, two units | nfet_01v8 | 36/0.5 | 12 |
| M4, M8 | bit 2, four units | nfet_01v8 | 72/0.5 | 24 |
| R1 | fine-control resistor | res_high_po_0p69 | 0.69/4.2 | |

A bit is one instance with its fingers scaled, never m copies. The resistor is 2.5 kohm at tt and 2.9 kohm at ss_hot, so the eight slices in parallel with the 1 kohm vtune source stay under 1.5 kohm.

The fine bank puts two flavours on one fine node so that its large-signal capacitance falls evenly over the whole control range of 0.2 to 1.6 V. With the line at 0.9 V DC and 0.8 V amplitude, the thin-oxide nfet_01v8 inverts over most of the cycle at low vtune, and body effect turns it mostly off as vtune rises, so most of its fall lies below 0.8 V. The native nfet_03v3_nvt has a threshold near 0 V, so its steep part lies about 0.5 V higher and it keeps falling up to 1.6 V. The two bands are staggered and add: at tt the thin devices' gate charge reads 97, 38 and 28 fF at vtune 0.2, 0.8 and 1.6 V, and the native devices' 240, 170 and 40 fF. The nominal vtune is 0.8 V, near the middle of that range. The native device takes the kit's 10 um width bin and the shortest length bin of 0.5 um, and the thin devices keep L = 0.5 um as a compromise between the ratio of inverted to depleted capacitance (the overlap stays on at both ends) and channel resistance.

The bank was chosen from the block sweep of candidate banks below (native_a, 14 + 24 fingers), and then cut to 12 + 20 fingers with the coarse unit widened from 2.4 to 2.8 um fingers after whole-ring tune runs, to lower the tuning slope where the ring runs and to give a coarse step of about 1.3 to 1.4 % at vtune 0.8 V on the extracted node (the slice's notes in xschem/varactor_slice.sch). When the tap wires and the amplifiers grew for the start at ss_hot, the added load took the fine range under the plan's 8.5 % at ss_cold and ff_cold and the coarse step under 1.2 % at ss_cold, so the bank grew to 12 thin fingers of 3.3 um and 22 native fingers, and the coarse unit to 3.0 um fingers (doc/design_failures.md, Start at ss_hot at code 0 slower than 25 ns). The fine varactor was a single nfet_01v8 of 65 fingers of 3.0/0.5 um until then, whose range lay almost all below 0.9 V (`doc/design_failures.md`).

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

benches/varactor_q.sp drives line_a and line_b of one slice with complementary 2.5 GHz sines (0.9 V DC, 0.8 V amplitude) through 1 ohm, vtune through 1 kohm from a DC source and each bus through 1 kohm from a DC source. Thirteen copies of the slice run in one 12 ns transient, and the figures are read over the last four periods. Ten copies step vtune from 0.2 to 1.6 V at code 4, and three read the coarse bank at code 0, 4 and 7 (see Measurement method). The figures below were printed by `signoff sim signoff/rtwo.toml varactor_q --corner CORNER` on the present slice, with trap integration and reltol 1e-3. The bench simulates the slice's schematic, without its wiring. Capacitances are per conductor.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fine bank at vtune 0.2 V (fF) | 484.3 | 477.4 | 474.3 | 492.7 |
| fine bank at vtune 0.4 V (fF) | 448.1 | 442.0 | 433.9 | 457.2 |
| fine bank at vtune 0.6 V (fF) | 401.8 | 397.8 | 383.7 | 410.9 |
| fine bank at vtune 0.8 V, nominal (fF) | 352.1 | 349.8 | 332.8 | 360.9 |
| fine bank at vtune 1.0 V (fF) | 307.4 | 305.4 | 288.7 | 315.9 |
| fine bank at vtune 1.2 V (fF) | 268.1 | 266.4 | 250.2 | 276.1 |
| fine bank at vtune 1.4 V (fF) | 233.5 | 232.5 | 217.7 | 240.4 |
| fine bank at vtune 1.6 V (fF) | 206.8 | 205.8 | 194.5 | 212.6 |
| fine range, C(0.2) - C(1.6) (fF) | 277.5 | 271.6 | 279.8 | 280.1 |
| fine slope, -dC/dV at 0.8 V (fF/V) | 240.2 | 235.6 | 240.1 | 242.2 |
| fine Q at vtune 0.2 / 0.8 / 1.6 V | 398 / 342 / 335 | 405 / 356 / 327 | 393 / 319 / 325 | 395 / 340 / 342 |
| lowest fine Q of the ten settings | 305 | 311 | 292 | 304 |
| thin devices' gate charge at 0.2 / 0.8 / 1.6 V (fF) | 97.4 / 37.6 / 28.0 | 98.9 / 39.8 / 27.8 | 94.7 / 35.6 / 28.4 | 97.4 / 37.0 / 28.0 |
| native devices' gate charge at 0.2 / 0.8 / 1.6 V (fF) | 239.9 / 170.3 / 40.4 | 237.4 / 171.6 / 45.3 | 238.5 / 158.8 / 33.2 | 241.8 / 173.3 / 40.1 |
| fine bank beyond its gate charge at 0.8 V (fF) | 144.2 | 138.4 | 138.3 | 150.5 |
| coarse unit, bus at vdd (fF) | 21.99 | 21.54 | 21.86 | 22.35 |
| coarse unit, bus at vss (fF) | 61.81 | 62.04 | 60.47 | 62.11 |
| lowest coarse Q, every bit at both levels | 81 | 81 | 78 | 81 |
| coarse bank at code 4 (fF) | 273.5 | 272.3 | 268.9 | 275.8 |
| line_a total at code 4, vtune 0.8 V (fF) | 625.6 | 622.1 | 601.7 | 636.7 |
| line_a conductance at code 4, vtune 0.8 V (uS) | 55.1 | 51.3 | 57.1 | 57.4 |
| fine-node noise at 100 kHz to 1 MHz (nV/rtHz) | 7.62 | 8.76 | 7.54 | 6.90 |
| slice resistor seen in noise (kohm) | 2.50 | 2.88 | 2.77 | 2.15 |

The thin and native rows are each device's gate charge (the model's qg), which leaves out the overlap, and the row beyond the gate charge is the fine bank less both, mostly the two devices' overlap. The coarse step of 39.8 fF a unit at tt and the fine bank at tt stand in rtwo/ringrun.py, which estimates the line impedance of an imposed wave from them, and benches/cell_gain.sp measures the slice's loss itself, with and without the channel (Channel loss below).

## Measurement method

Capacitance and conductance are the in-quadrature and in-phase parts of the fundamental current over omega times the fundamental voltage, taken as sums over whole periods of the signal times sin and cos. The line current comes from the drop across the 1 ohm source resistor.

The line current holds every varactor of a conductor. The model's gate charge leaves out the overlap charge, and the thin and native devices differ in oxide and in overlap per width, so the residual cannot be shared out by width across the two flavours. Three copies of the slice therefore pin the fine node to line_a through an ideal voltage-controlled source, at code 0, 4 and 7. There the fine devices of line_a hold no gate-source or gate-drain voltage and carry only their gate-bulk charge, which their qg holds. The line current less M1's and M9's gate charge is the coarse bank, whose own residual beyond the three units' gate charge is shared out by width, which is exact because the units share length and oxide. In a pinned copy line_b is driven as line_a's mirror by a second controlled source, so that the coarse currents of the two halves still cancel on the buses while line_b's fine devices carry the pinned node's swing. The coarse units do not touch the fine node, so the pinned copies read them as the unpinned ones see them. The fine bank of each unpinned copy is its line current less the coarse bank of the pinned copy at code 4, capacitance and conductance alike, and holds both devices' overlap.

The arithmetic is kept in benches/varactor_q_measure.inc, which the bench includes once it has copied each device's qg and the coarse widths into plain vectors. tests/test_varactor_q.py runs the same file on tests/cases/varactor_q/ideal_slices.sp, a copy of the bench in which each of the five devices of a conductor is a series R-C of known Q, whose capacitor charge stands for qg, beside an overlap R-C in proportion to width that no charge holds. The native device's stand-in takes its own overlap per width. Every figure reads back within 0.1 % of the value taken from the admittance of the R-C pairs (the slope within 2 fF/V, and the fine bank's overlap within 0.02 fF where there is none), with the native overlap at half, four times and equal to the thin one, with both left out, and with the overlap at a Q of about 1e5. The tests also put the lowest coarse Q at code 0 and at code 7, turn the slope negative, raise the native overlap alone (the fine bank grows by it and the coarse units do not move), and double the slice resistor of the noise check. A missing charge or line node, a copy whose fine node is not pinned, a time step that is not uniform, a window that is not whole periods and a failed noise run each end the run with an error.

With line_b driven through its own 1 ohm in the pinned copies, as in a first version of the bench, the fine devices' current on line_b left the two halves unequal, the buses rippled at the fundamental through their 1 kohm, and the ideal slices read the coarse Q 30 % low. On the kit's slice at tt that version read the fine Q at 0.8 V as 719 instead of 346, and every capacitance within 0.2 fF of the present bench.

The noise check compares the noise density at the fine node with that at the vtune pin, which sees only the 1 kohm source resistor. If the slice resistor were silent in .noise, the two would be equal and the printed resistance would be zero.

## Limits of the figures

The kit's nfet_01v8 and nfet_03v3_nvt models are quasi-static (trnqsmod and acnqsmod are 0) and have rdsmod = 0, so the distributed resistance of the channel under the gate is not simulated. Most of the simulated loss appears to come from the model's substrate resistor network (rbodymod = 1), whose resistors do not scale with the device. A hand estimate of the channel term, Q = 12/(omega R_sq Cox L^2) with an effective mobility of 200 cm^2/Vs and 0.5 V of overdrive, gives a Q of about 30 at L = 0.5 um for the thin device and less near threshold. The simulated Q is therefore an upper bound. With BSIM4's non-quasi-static option switched on (Channel loss below), the channel takes the slice's Q to 14.6 to 20.1 at code 0 with 0.2 V and to 18 to 39 at code 4, about half the hand estimate near threshold, where most of the thin device's loss lies.

The bench holds each bus through 1 kohm, so the second harmonic of one slice ripples the bus. In the core the coarse_driver holds the bus and the slices' second harmonics cancel. With the bus resistors at 1 ohm the first slice's 4-finger unit at tt read 11.72 fF high and 33.88 fF low and its lowest coarse Q rose to 144 (not rerun on the present unit).

The capacitance depends on the swing. varactor_q drives 0.8 V of amplitude, while the ring's fitted swing at the four corners is about 0.57 V, at which the candidate sweep below read native_a's range as 296 to 311 fF. The present bank was not run at that swing.

The coarse unit has a ratio of 2.8 between its levels rather than 5 (22.0 and 61.8 fF at tt), because the overlap and depletion capacitance stay on with the bus at vdd. The bank at code 4 is therefore 269 fF, and the segment length of the line is chosen with it in place (`doc/ring.md`).

## Channel loss

benches/varactor_channel.sp measures the loss that the kit's quasi-static cards leave out. Each setting holds three copies of the slice, driven on both conductors in antiphase through 1 ohm, with vtune and each bus through 1 kohm. The qs_ copy is left as the kit models it, the nqs_ copy has acnqsmod = 1 on all ten MOSFETs and the swing_ copy has trnqsmod = 1, each set by ngspice's alter before the first analysis and read back. An .ac at 2.5 GHz, with the lines at the DC level of varactor_bank's fit (0.754 V at tt, plus 0.30 V per V of vdd above 1.8 V and 0.67 mV/K above 27 C), gives each copy's admittance on line_a and line_b. The channel conductance is the nqs_ copy's conductance less the qs_ copy's, its Q is the nqs_ copy's, and every figure is per conductor, the mean of the two. The arithmetic is in benches/varactor_channel_measure.inc. The run fails if a channel conductance reads more than 1 uS below zero or if the nqs_ copy's capacitance lies more than 3 % from the qs_ copy's.

The figures below were printed by `signoff sim signoff/rtwo.toml varactor_channel --corner CORNER`, from the schematic of varactor_slice. Code 4 is the coarse bank of the nominal settings.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| quasi-static loss, code 4, vtune 0.2 / 0.8 / 1.6 V (mS) | 0.045 / 0.042 / 0.038 | 0.044 / 0.041 / 0.037 | 0.044 / 0.040 / 0.038 | 0.046 / 0.044 / 0.038 |
| channel conductance, code 4, vtune 0.2 / 0.8 / 1.6 V (mS) | 0.547 / 0.281 / 0.184 | 0.609 / 0.285 / 0.198 | 0.538 / 0.445 / 0.282 | 0.496 / 0.230 / 0.156 |
| Q with the channel, code 4, vtune 0.2 / 0.8 / 1.6 V | 20.2 / 31.5 / 33.5 | 18.1 / 30.8 / 31.2 | 19.5 / 19.1 / 22.5 | 22.5 / 38.4 / 39.1 |
| quasi-static loss, code 0 at 0.2 V and code 7 at 1.6 V (mS) | 0.043, 0.032 | 0.043, 0.031 | 0.039, 0.034 | 0.045, 0.032 |
| channel conductance, code 0 at 0.2 V and code 7 at 1.6 V (mS) | 0.789, 0.0017 | 0.867, 0.0042 | 0.913, 0.0005 | 0.703, 0.0012 |
| Q with the channel, code 0 at 0.2 V and code 7 at 1.6 V | 17.7, 160 | 16.1, 149 | 14.6, 155 | 20.1, 166 |
| capacitance, code 4 at 0.8 V, quasi-static and nqs (fF) | 648.9, 647.7 | 639.5, 638.1 | 593.2, 590.2 | 671.3, 670.5 |
| capacitance, code 0 at 0.2 V, quasi-static and nqs (fF) | 947.5, 937.8 | 942.1, 931.0 | 896.0, 885.3 | 967.0, 959.0 |
| capacitance, code 7 at 1.6 V, quasi-static and nqs (fF) | 339.1, 339.1 | 331.8, 331.7 | 335.7, 335.7 | 345.9, 345.9 |
| CPU, one thread (s) | 10.5 | | | |

The small-signal reading passes at every corner. The nqs_ copies hold their capacitance within 1.3 %, and code 7 at 1.6 V, where no device is inverted, reads a channel conductance of 0.5 to 4.2 uS. The channel is largest at code 0 with 0.2 V, where every varactor is inverted, and brings the slice's Q to 14.6 to 20.1. The CPU time is the user time of the whole command at tt, measured on the slice before its last resize. The other corners were run two at a time and their times were not kept.

The same run then holds a 12 ns transient at the line's swing (0.572 V at tt, with its own fit in vdd and temperature) and reads the fundamental of the line currents over four periods after 10.4 ns. The swing_ copy's conductance less the qs_ copy's is printed as channel_swing_ms_SETTING, the swing_ copy's capacitance as c_swing_ff_SETTING and the qs_ copy's as c_qs_swing_ff_SETTING. BSIM4's transient charge-deficit model carries the gate's intrinsic charge only in the relaxing channel charge, so it drops the gate-bulk depletion charge and the loss that the quasi-static model gives it through the body resistors. The swing_ copies therefore read 53 to 146 fF less than the qs_ copies in the same transient (c_qs_swing_ff_SETTING), their channel conductance reads low by up to a few hundredths of a mS, and it goes below zero where no channel forms. These figures are the large-signal indication only and gate nothing.

| figure, transient | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| swing_ channel conductance, code 4, vtune 0.2 / 0.8 / 1.6 V (mS) | 0.388 / 0.288 / 0.217 | 0.518 / 0.362 / 0.265 | 0.399 / 0.301 / 0.226 | 0.307 / 0.228 / 0.175 |
| swing_ channel conductance, code 0 at 0.2 V and code 7 at 1.6 V (mS) | 0.717, -0.024 | 0.909, -0.021 | 0.748, -0.032 | 0.576, -0.022 |
| capacitance, code 4 at 0.8 V, qs_ and swing_ (fF) | 596.7, 489.8 | 612.9, 511.0 | 555.2, 440.7 | 601.8, 493.8 |
| capacitance, code 7 at 1.6 V, qs_ and swing_ (fF) | 345.4, 205.1 | 335.6, 197.4 | 338.6, 192.8 | 357.5, 217.7 |

tests/test_varactor_channel.py runs the include on tests/cases/varactor_channel/ideal_slices.sp, in which every copy is a known conductance and capacitor, with line_b at 1.5 times line_a. The figures read back within 0.2 %, with two settings' copies exchanged and with the nqs_ and swing_ copies exchanged. The tests also make each gate fail (a channel 3 uS below zero at either end of the settings, an nqs_ capacitance 4 % or more away), and a missing copy, an .ac without drive on one line, at another frequency or with more than one point, a transient without swing, a step that is not uniform and a window that is not whole periods each end the run with an error.

A ring starts from its quiescent line level, which is higher than the running ring's (0.842 V from 0.5 to 1.5 ns of the code-0 start-ups at ss_hot, against 0.766 V from the level fit), and the channel conductance falls as the level rises, because the gates see more overdrive. The bench takes a positive start_level in place of the fit for that reading: `signoff sim signoff/rtwo.toml varactor_channel --corner ss_hot --at start_level=0.842` reads 0.684 mS a conductor at code 0 with 0.2 V. The start-up deck with the allowance, benches/startup_channel.sp, adds that figure to the whole circuit as a bench-only conductance between each slice's two line nodes, so that each node sees it against the differential ground. Its runs are in the datasheet's start-up section and in README. The kit's quasi-static models leave this loss out, so the start-up times of benches/startup.sp are lower bounds.

### Shorter channels, weighed

The channel's Q grows as 1/L^2, and so does the fixed capacitance that overlap adds per fF of channel. Single devices at ss_hot, 0.842 V on the gate, .ac with and without acnqsmod (a throwaway deck with the kit's ss_hot models, not in the tree), read:

| device | capacitance (fF) | channel (mS) |
|---|---|---|
| thin fine, 12 of 3.0/0.5 um, at 0.2 V | 114.5 | 0.304 |
| thin fine, 12 of 4.3/0.35 um (same gate area), at 0.2 V | 118.7 | 0.157 |
| thin fine at 1.6 V, L = 0.5 and 0.35 um | 42.9 and 50.7 | 0 |
| native fine, 20 of 10/0.5 um, at 0.2 V | 331.8 | 0.016 |
| bit 2 unit, 24 of 2.8/0.5 um, on and off | 257.7 and 79.8 | 0.180 |
| bit 2 unit, 48 of 2.8/0.25 um (same gate area), on and off | 277.8 and 121.7 | 0.052 |

At code 0 with 0.2 V the slice's 0.636 mS is the thin fine device's 0.304, the coarse units' 0.316 and the native's 0.016. Coarse units at 0.25 um and the thin device at 0.35 um would take it to about 0.27 mS, but add about 80 fF of fixed capacitance a conductor (the off units' 42 fF more for bit 2 alone, the thin device's 8 fF) and lose 12 % of the coarse step and 5 % of the fine range for the same gate area. That is about 5 % of a position, which would cost about 2.7 % of frequency to be won back by a shorter segment, and would take the fine range at code 0 further under the plan's 8.5 % (it reads 7.96 % at ff_cold already). The change was weighed and not made. It stands in `signoff/pending` with the start-up that it would help.

benches/cell_gain.sp counts the channel the same way at code 4 with 0.8 V, code 0 with 0.2 V and code 7 with 1.6 V, with its copies on the cell's own line drive (0.9 V level). It reads the slice in an .ac with acnqsmod for its 50 mV figures and in its transients with trnqsmod for the larger swings and the common-mode wave. Its channel conductance at the nominal settings reads 0.118 to 0.178 mS over the four corners, 0.434 to 0.546 mS at code 0 and 1.8 to 9.1 uS at code 7 (`signoff sim signoff/rtwo.toml cell_gain --corner CORNER`, schematic of phased_cell and varactor_slice).

## Candidate fine banks

The candidates below were each to replace the single fine device of 65 fingers of 3.0/0.5 um with a bank whose large-signal capacitance falls evenly over the whole control range, with the coarse bank unchanged. The goal for each conductor is a range of about 280 to 320 fF between vtune 0.2 and 1.6 V, a capacitance that falls monotonically over that span, a ratio of largest to smallest 0.1 V chord of at most 3 between 0.3 and 1.2 V, and a steepest chord of at most 1.5 times the mean slope over 0.2 to 1.6 V, with the least fixed capacitance and the highest Q. No single flavour of the kit does this at the line's swing, so the candidates put sub-banks of different flavours on one fine node.

### Bench

benches/varactor_bank.sp drives both conductors of each candidate with complementary 2.5 GHz sines through 1 ohm, at the line's level and swing of the corner (0.754 + 0.30 (vdd - 1.8) + 0.67e-3 (T - 27) V and 0.572 + 1.0 (vdd - 1.8) - 1.16e-3 (T - 27) V, the fits of benches/clock_chain.sp from main on the extracted core). The fine node is fed from vtune through the slice's res_high_po_0p69 (L = 4.2 um) and a 1 kohm source, at 15 points from 0.2 to 1.6 V, all in one 12 ns transient read over its last four periods. Each candidate is a subcircuit in benches/varactor_bank/, one file each, without the coarse bank.

Every candidate is read from its line current, the drop across the 1 ohm source resistor, with the arithmetic of varactor_q (benches/varactor_bank_measure.inc). The kit's cap_var_lvt and cap_var_hvt are behavioural subcircuits with no gate charge to read, so the line current is used for all candidates alike. The figures therefore hold each bank's overlap capacitance as well as its intrinsic part, which is the load that the line sees. rtwo/varactor_bank.py, the bench's post script, derives the range, the fixed capacitance per fF of range, the chord figures and the lowest Q from the printed points, and then runs each candidate alone in a copy of the run's deck to time it. The CPU time is ngspice's transient analysis time of that run, one thread, and the ratio is against the single device at the same corner. The four corners ran two at a time on a shared machine, so the times carry a spread of about 10 %.

Fixed capacitance is C(1.6) plus an estimate of the wiring that the drawn slice's straps add for the bank. For the single device that is 92 fF a line node, the 43 fF from the line to the fine node and the fine bank's share by gate area (97.5 of 147.9 um2) of the 75 fF to vss, both summed from the extracted core (`doc/layout.md`). A candidate's wiring is 92 fF scaled by its gate area against 97.5 um2. The single device's ratio of 0.76, read at varactor_q's swing, is not reproduced. At the corners' swing of about 0.57 V it tunes only 193 to 279 fF, against 312 fF at varactor_q's 0.8 V, and C(1.6) read from the line current holds the overlap, so this bench reads 1.18 to 1.75. The wiring of a cap_var bank is likely underestimated, because its n-well and guard ring take more area than its gate.

The MOSFET candidates' Q is the kit model's, with no channel resistance, and is an upper bound (see Limits of the figures above), while the cap_var model holds its well and poly resistance. A hand estimate of the channel term puts the MOSFET banks near a Q of 30 at L = 0.5 um and about twice that at 0.35 um.

Figures below were printed by `signoff sim signoff/rtwo.toml varactor_bank --corner CORNER` at tt, ss_hot, ss_cold and ff_cold, from the schematic subcircuits of the banks (no layout exists for any of them).

| bank | devices on each conductor (fingers of W/L in um) | gate area (um2) |
|---|---|---|
| single | nfet_01v8 65 of 3.0/0.5 | 97.5 |
| native_a | nfet_01v8 14 of 3.0/0.5, nfet_03v3_nvt 24 of 10/0.5 | 141 |
| native_b | nfet_01v8 18 of 3.0/0.5, nfet_03v3_nvt 23 of 10/0.5 | 142 |
| native_c | nfet_01v8 21 of 3.0/0.5, nfet_03v3_nvt 22 of 10/0.5 | 141.5 |
| short_native | nfet_01v8 19 of 4.0/0.35, nfet_03v3_nvt 23 of 10/0.5 | 141.6 |
| two_native | nfet_03v3_nvt 70 of 1/0.6 and 21 of 10/0.5 | 147 |
| lvt | cap_var_lvt 25 of 5/0.5 | 62.5 |
| hvt | cap_var_hvt 25 of 5/0.5 | 62.5 |
| lvt_native | cap_var_lvt 6 of 5/0.5, nfet_03v3_nvt 22 of 10/0.5 | 125 |
| hvt_native | cap_var_hvt 5 of 5/0.5, nfet_03v3_nvt 23 of 10/0.5 | 127.5 |
| hvt_mix | cap_var_hvt 4 of 5/0.5, nfet_01v8 14 of 3.0/0.5, nfet_03v3_nvt 20 of 10/0.5 | 131 |

The sizes of the mixed banks were chosen by adding the per-finger curves of single-flavour banks from a first run of the same bench at the four corners, because the shared fine node holds its DC level and the sub-banks add. The sums predicted the simulated range of native_a within 2 % and its worst slope ratio and steepest chord within 0.05.

| bank | corner | range (fF) | C(1.6) (fF) | wiring (fF) | fixed per range | slope ratio 0.3 to 1.2 V | steepest chord (fF/V) | steepest / mean | rising chords | Q at 0.2, 0.9, 1.6 V | lowest Q | CPU (s) | CPU ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| single | tt | 244.8 | 243.1 | 92 | 1.37 | 182.82 | 681 | 3.90 | 0 | 87, 29, 28 | 28.1 | 1.64 | 1.00 |
| single | ss_hot | 279.4 | 236.4 | 92 | 1.18 | 154.03 | 824 | 4.13 | 0 | 121, 30, 29 | 28.8 | 1.67 | 1.00 |
| single | ss_cold | 192.7 | 243.8 | 92 | 1.75 | 674.33 | 677 | 4.92 | 2 | 68, 27, 27 | 26.7 | 1.67 | 1.00 |
| single | ff_cold | 247.3 | 247.6 | 92 | 1.37 | 120.24 | 602 | 3.41 | 0 | 80, 29, 28 | 28.1 | 1.84 | 1.00 |
| native_a | tt | 306.3 | 204.5 | 134 | 1.10 | 1.22 | 280 | 1.28 | 0 | 439, 346, 335 | 323.0 | 3.31 | 2.02 |
| native_a | ss_hot | 311.2 | 198.4 | 134 | 1.07 | 1.39 | 313 | 1.41 | 0 | 470, 394, 337 | 337.0 | 3.13 | 1.88 |
| native_a | ss_cold | 295.6 | 196.4 | 134 | 1.12 | 1.66 | 307 | 1.45 | 0 | 439, 319, 304 | 304.1 | 3.48 | 2.09 |
| native_a | ff_cold | 303.7 | 214.7 | 134 | 1.15 | 1.29 | 281 | 1.29 | 0 | 421, 330, 339 | 308.7 | 3.33 | 1.81 |
| native_b | tt | 311.8 | 213.2 | 135 | 1.12 | 1.30 | 286 | 1.28 | 0 | 396, 282, 247 | 247.3 | 3.43 | 2.09 |
| native_b | ss_hot | 318.7 | 207.0 | 135 | 1.07 | 1.22 | 301 | 1.32 | 0 | 432, 314, 249 | 249.4 | 3.31 | 1.98 |
| native_b | ss_cold | 297.8 | 205.6 | 135 | 1.14 | 1.67 | 299 | 1.41 | 0 | 388, 256, 225 | 225.0 | 3.33 | 2.00 |
| native_b | ff_cold | 309.5 | 223.1 | 135 | 1.16 | 1.42 | 296 | 1.34 | 0 | 378, 273, 252 | 248.3 | 3.22 | 1.75 |
| native_c | tt | 313.2 | 218.1 | 134 | 1.12 | 1.41 | 297 | 1.33 | 0 | 364, 240, 200 | 200.0 | 3.36 | 2.05 |
| native_c | ss_hot | 321.8 | 211.5 | 134 | 1.07 | 1.25 | 308 | 1.34 | 0 | 405, 266, 204 | 203.9 | 3.27 | 1.96 |
| native_c | ss_cold | 296.9 | 210.7 | 134 | 1.16 | 1.81 | 311 | 1.46 | 0 | 352, 217, 184 | 184.0 | 3.21 | 1.93 |
| native_c | ff_cold | 311.0 | 228.2 | 134 | 1.17 | 1.53 | 306 | 1.38 | 0 | 345, 233, 202 | 202.4 | 3.33 | 1.81 |
| short_native | tt | 307.1 | 225.1 | 134 | 1.17 | 1.26 | 277 | 1.26 | 0 | 423, 285, 250 | 250.0 | 3.29 | 2.00 |
| short_native | ss_hot | 313.2 | 218.0 | 134 | 1.12 | 1.27 | 300 | 1.34 | 0 | 467, 319, 256 | 255.7 | 3.55 | 2.12 |
| short_native | ss_cold | 293.8 | 216.6 | 134 | 1.19 | 1.64 | 295 | 1.41 | 0 | 409, 262, 231 | 231.3 | 3.45 | 2.07 |
| short_native | ff_cold | 304.8 | 236.0 | 134 | 1.21 | 1.38 | 288 | 1.32 | 0 | 403, 274, 251 | 250.2 | 3.46 | 1.88 |
| two_native | tt | 300.9 | 182.9 | 139 | 1.07 | 2.19 | 331 | 1.54 | 0 | 532, 484, 746 | 484.3 | 3.19 | 1.95 |
| two_native | ss_hot | 300.6 | 177.2 | 139 | 1.05 | 3.41 | 369 | 1.72 | 0 | 541, 580, 734 | 541.3 | 3.17 | 1.90 |
| two_native | ss_cold | 299.9 | 174.4 | 139 | 1.05 | 2.04 | 367 | 1.71 | 0 | 541, 485, 677 | 480.9 | 3.46 | 2.08 |
| two_native | ff_cold | 297.0 | 192.6 | 139 | 1.12 | 1.75 | 294 | 1.39 | 0 | 524, 441, 743 | 441.3 | 3.31 | 1.80 |
| lvt | tt | 306.5 | 102.9 | 59 | 0.53 | 11.48 | 471 | 2.15 | 0 | 4, 16, 59 | 4.3 | 6.85 | 4.17 |
| lvt | ss_hot | 241.4 | 93.4 | 59 | 0.63 | 97.25 | 514 | 2.98 | 0 | 3, 33, 41 | 3.0 | 7.26 | 4.35 |
| lvt | ss_cold | 214.8 | 93.4 | 59 | 0.71 | 76.09 | 457 | 2.98 | 0 | 4, 39, 53 | 4.1 | 7.06 | 4.23 |
| lvt | ff_cold | 374.5 | 113.2 | 59 | 0.46 | 3.16 | 447 | 1.67 | 0 | 6, 12, 95 | 6.0 | 7.47 | 4.07 |
| hvt | tt | 299.8 | 148.2 | 59 | 0.69 | 5.59 | 405 | 1.89 | 0 | 10, 25, 39 | 10.3 | 12.71 | 7.75 |
| hvt | ss_hot | 268.7 | 137.0 | 59 | 0.73 | 19.14 | 449 | 2.34 | 0 | 8, 24, 29 | 7.9 | 11.88 | 7.12 |
| hvt | ss_cold | 235.6 | 135.4 | 59 | 0.83 | 15.96 | 393 | 2.33 | 0 | 9, 26, 32 | 9.3 | 12.31 | 7.38 |
| hvt | ff_cold | 341.5 | 161.5 | 59 | 0.65 | 2.49 | 385 | 1.58 | 0 | 15, 30, 60 | 15.1 | 13.06 | 7.11 |
| lvt_native | tt | 304.3 | 164.1 | 119 | 0.93 | 1.63 | 322 | 1.48 | 0 | 20, 106, 277 | 19.9 | 10.47 | 6.38 |
| lvt_native | ss_hot | 287.1 | 157.7 | 119 | 0.96 | 1.60 | 292 | 1.42 | 0 | 16, 256, 219 | 15.6 | 12.97 | 7.77 |
| lvt_native | ss_cold | 283.2 | 154.5 | 119 | 0.96 | 1.92 | 327 | 1.62 | 0 | 23, 242, 253 | 22.6 | 10.71 | 6.43 |
| lvt_native | ff_cold | 317.5 | 174.8 | 119 | 0.92 | 1.51 | 312 | 1.38 | 0 | 26, 56, 369 | 26.1 | 10.35 | 5.63 |
| hvt_native | tt | 299.7 | 175.4 | 121 | 0.99 | 1.90 | 317 | 1.48 | 0 | 49, 145, 185 | 49.4 | 17.42 | 10.62 |
| hvt_native | ss_hot | 291.5 | 168.9 | 121 | 0.99 | 2.13 | 319 | 1.53 | 0 | 41, 176, 149 | 41.2 | 17.61 | 10.56 |
| hvt_native | ss_cold | 287.5 | 165.1 | 121 | 0.99 | 1.86 | 336 | 1.64 | 0 | 50, 160, 159 | 50.0 | 16.97 | 10.18 |
| hvt_native | ff_cold | 305.4 | 186.6 | 121 | 1.01 | 1.65 | 296 | 1.36 | 0 | 65, 138, 254 | 65.4 | 16.97 | 9.24 |
| hvt_mix | tt | 312.9 | 203.0 | 124 | 1.05 | 1.50 | 303 | 1.35 | 0 | 64, 149, 174 | 63.9 | 22.26 | 13.57 |
| hvt_mix | ss_hot | 313.0 | 195.9 | 124 | 1.02 | 1.29 | 285 | 1.28 | 0 | 55, 176, 152 | 54.9 | 19.98 | 11.97 |
| hvt_mix | ss_cold | 292.0 | 194.2 | 124 | 1.09 | 1.95 | 311 | 1.49 | 0 | 64, 160, 154 | 64.5 | 18.24 | 10.94 |
| hvt_mix | ff_cold | 317.4 | 213.9 | 124 | 1.07 | 1.49 | 309 | 1.36 | 0 | 82, 142, 212 | 81.8 | 18.52 | 10.08 |

Capacitance per conductor (fF) against vtune (V) at tt:

| bank | corner | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 | 1.5 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| single | tt | 488 | 420 | 360 | 313 | 280 | 261 | 251 | 246 | 244 | 244 | 243 | 243 | 243 | 243 | 243 |
| native_a | tt | 511 | 490 | 467 | 441 | 414 | 386 | 358 | 330 | 303 | 277 | 254 | 235 | 221 | 211 | 204 |
| native_b | tt | 525 | 500 | 473 | 445 | 417 | 389 | 361 | 334 | 308 | 283 | 261 | 243 | 229 | 219 | 213 |
| native_c | tt | 531 | 503 | 474 | 445 | 415 | 387 | 360 | 334 | 309 | 285 | 264 | 247 | 233 | 224 | 218 |
| short_native | tt | 532 | 508 | 483 | 456 | 428 | 400 | 373 | 346 | 320 | 296 | 274 | 255 | 241 | 231 | 225 |
| two_native | tt | 484 | 474 | 459 | 438 | 411 | 380 | 347 | 314 | 282 | 254 | 231 | 212 | 198 | 189 | 183 |
| lvt | tt | 409 | 363 | 316 | 270 | 227 | 189 | 157 | 133 | 118 | 110 | 106 | 104 | 103 | 103 | 103 |
| hvt | tt | 448 | 410 | 370 | 330 | 290 | 253 | 221 | 195 | 177 | 164 | 157 | 153 | 151 | 149 | 148 |
| lvt_native | tt | 468 | 452 | 433 | 408 | 380 | 349 | 317 | 286 | 257 | 232 | 210 | 192 | 179 | 170 | 164 |
| hvt_native | tt | 475 | 462 | 446 | 424 | 398 | 368 | 336 | 304 | 274 | 248 | 224 | 206 | 191 | 182 | 175 |
| hvt_mix | tt | 516 | 490 | 462 | 433 | 402 | 372 | 344 | 316 | 290 | 267 | 246 | 230 | 217 | 208 | 203 |

The single device and the recommended bank at every corner:

| bank | corner | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 | 1.5 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| single | tt | 488 | 420 | 360 | 313 | 280 | 261 | 251 | 246 | 244 | 244 | 243 | 243 | 243 | 243 | 243 |
| single | ss_hot | 516 | 433 | 363 | 309 | 274 | 255 | 245 | 240 | 238 | 237 | 237 | 237 | 236 | 236 | 236 |
| single | ss_cold | 436 | 369 | 315 | 280 | 260 | 250 | 246 | 245 | 244 | 244 | 244 | 244 | 244 | 244 | 244 |
| single | ff_cold | 495 | 435 | 379 | 332 | 296 | 273 | 260 | 253 | 250 | 248 | 248 | 248 | 248 | 248 | 248 |
| native_a | tt | 511 | 490 | 467 | 441 | 414 | 386 | 358 | 330 | 303 | 277 | 254 | 235 | 221 | 211 | 204 |
| native_a | ss_hot | 510 | 487 | 465 | 442 | 419 | 395 | 367 | 336 | 305 | 275 | 249 | 229 | 214 | 204 | 198 |
| native_a | ss_cold | 492 | 468 | 443 | 414 | 385 | 354 | 323 | 294 | 266 | 242 | 223 | 211 | 203 | 198 | 196 |
| native_a | ff_cold | 518 | 498 | 474 | 448 | 420 | 392 | 366 | 341 | 316 | 293 | 271 | 252 | 236 | 224 | 215 |

### Choice

native_a is recommended: on each conductor nfet_01v8 with 14 fingers of 3.0/0.5 um and nfet_03v3_nvt with 24 fingers of 10/0.5 um, both with gate on the line, source and drain on the fine node and body on vss. It holds every goal at the four corners, with a range of 296 to 311 fF, a slope ratio of at most 1.66 and a steepest chord of at most 1.45 times the mean. Its fixed capacitance, 330 to 349 fF with 134 fF of estimated wiring, is within 9 fF of the single device's 329 to 340 fF, so per fF of range it falls from 1.18 to 1.75 to 1.07 to 1.15. Its lowest simulated Q is 304 against the single device's 27, both without channel loss, and its CPU time is 1.8 to 2.1 times the single device's.

native_b and native_c meet the goals too, with more low-band fingers for more margin on the steepest chord, but carry more fixed capacitance and a lower Q. Fixed capacitance lowers the range at ss_hot and the loss slows its start, so the bank with the least of both is preferred. hvt_mix has the least fixed capacitance per fF of range of the banks that meet the goals (1.02 to 1.09), but its model Q of 55 to 82 counts the varactor's well resistance while its MOSFETs are still counted without channel loss, and it costs 10 to 14 times the single device's CPU.

The drawn bank, first 12 + 20 fingers with the 2.8 um coarse unit and now 12 fingers of 3.3 um and 22 native fingers with the 3.0 um unit, was chosen from native_a by whole-ring tune runs, and is characterised above at varactor_q's swing.
