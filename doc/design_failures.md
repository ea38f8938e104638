# Design failures

Each entry is a failure met while the circuit was designed, its cause, and the change that fixed it.

## Phased stack with standard devices had too little gain

The first phased_cell used nfet_01v8 and pfet_01v8 at L = 0.15 um (4 and 10 um wide). In cell_gain at t = 2, p = 8 its small-signal forward current was 0.35 of the tank loss at ss_cold and 0.62 at tt, with a quiescent current of 5 uA a cell at ss_cold.

Cause: the thresholds of the two standard devices add up to nearly the supply, so with the line at mid-rail both halves of each stack sit close to cut-off, and the series pair halves what overdrive is left.

Fix: lvt devices throughout the stack (nfet_01v8_lvt at 0.15 um, pfet_01v8_lvt at its minimum of 0.35 um).

## Equal trigger and precharge widths gave little direction

With equal widths the forward and reverse small-signal gains differed by only 1.3 to 1.5 times, so no width gave a forward gain of 1.5 at ss_cold with a reverse gain under 0.8 at ff_cold.

Cause: in small signal the stack's output current is the sum of the trigger and the precharge paths, and only the precharge path, whose input leads by t + p segments and lags through the stack, changes sign between the two directions. The trigger path adds the same in-phase current for both.

Fix: the trigger pair is twice as wide as the precharge pair, so the precharge gate sets the current and the trigger pair mostly gates it, and the taps were moved to t = 6 and p = 10. The sweep is kept as the cell_gain bench.

## Wider stacks oscillated in the common mode

With t = 6 and p = 10 the small-signal reverse current is 0.86 of the nominal loss at ff_cold, and 1.14 against the loss at code 7 with vtune 1.6 V (0.89 mS instead of 1.18 mS). A cell with t = 7, p = 11 and every stack device 1.27 times wider brought the reverse current down to 0.50 of the code-7 loss at every corner in cell_gain, and was run through the whole sign-off. At code 0 with vtune 0.2 V it failed start-up in four of eight seeds (tt, ss_cold and ff_cold): the forward wave grew to 0.45 V and then died while a common-mode oscillation near 4.2 GHz grew to 0.7 V on every node. The imposed reverse wave at ff_cold also decayed below the reader's threshold within the first period, so reversal.imposed read 0 there.

Cause: a tap on the other conductor inverts the differential wave but not the common mode. For the common mode, whose phase runs twice as fast along the line, the precharge tap at t + p = 18 segments lies near 200 degrees, so the precharge path of the inverting stack gives positive feedback, and the wider precharge pair raised that gain above the common-mode loss at the highest capacitance setting.

Fix: the change was withdrawn, and the cell stays at t = 6, p = 10 with its first widths, which started forward in every seed at both extreme settings. The reverse current above 0.8 of the code-7 loss stays listed in signoff/pending. A cell that lowers the reverse gain must also keep the common-mode gain below its loss. cell_gain now prints that gain (common_max), and the present cell reads 1.31 of the nominal loss at ff_cold, so the common mode is listed in signoff/pending too.

## Fine range lies below 0.9 V

The fine varactor's capacitance falls steeply between 0.2 and about 0.8 V and hardly moves above 0.9 V. At the code whose 0.9 V frequency is nearest 2.5 GHz, the fine range reached only 2.524 GHz at tt, so tuning_high was missed.

Cause: the varactor's channel sits on vtune with its body on vss. The body effect raises its threshold with vtune, so above about 0.9 V the line's swing no longer inverts the channel.

Fix: the trim search chooses the code from the fine range measured at code 4 and the measured coarse step, so that both edges of the specification's band are covered with the most even margin, and the line's own capacitance was lowered from 185 to 160 fF a position to move the whole range up by about 1.5 %. A body tied to the fine node (in a deep n-well) was tried at block level and rejected, because the capacitance then rises again above 1 V as the gate accumulates.

## Coarse unit ratio of 2.8 instead of 5

See doc/varactor.md. The overlap and depleted gate-body capacitance stay on with the bus at vdd, so the unit reads about 11.7 fF high and 33 fF low. The step was kept near 22 fF, which makes the code-4 bank about 146 fF.

## Long taps with their wires in place

With the tap wires drawn into the line model, the first cut's taps (t = 6, p = 10) would run 6 and 16 segments along the ring. On metal4 2 um wide at 470 um a segment, the trigger wire holds 255 fF and the precharge wire 679 fF at tt, and with the gate at its end each loses 2.0 and 7.2 mS at 2.5 GHz (`python3 -m rtwo.line --wires` with those offsets). That is several times the line's own loss, and the position's capacitance grows past 1.5 pF.

Cause: the wire's capacitance and resistance both grow with reach, and its conductance grows as R times the square of the capacitance behind it.

Fix: short taps, with the line's segment shortened until the lap holds 200 ps with the wires' capacitance in the position.

## Short taps let a reverse wave live at ff_cold

With t = 3 and p = 2 on 320 um segments and the first cut's cell, the ring ran forward at tt (2.50 GHz, 10.7 mA) and an imposed reverse wave turned forward within 13.2 ns there. At ff_cold the imposed reverse wave stayed reverse for the whole 52 ns run at all three settings. cell_gain at ff_cold read a reverse current of 2.10 of the loss at 50 mV and 1.20 at 600 mV.

Cause: a tap's lead is 5.6 degrees a segment, and the direction of the small-signal current comes from the product of that lead and the lag through wire and stack. With three and five segments of lead, the reverse current falls to only about 0.75 of the forward current, and at ff_cold it stays above the loss at the full swing, so a reverse wave holds itself.

## Gate resistors cost the start-up at ss_hot

A 150 ohm poly resistor in series with every gate of a cell 1.1 times wider (t = 3, p = 2) added lag and brought the reverse current at ff_cold down to 0.79 of the loss at 600 mV. The imposed reverse wave at ff_cold then turned forward within 10 ns at every setting. At ss_hot the ring no longer started: main read 56 mV of differential swing after 25 ns, with a small-signal forward current of 1.18 of the loss in cell_gain.

Cause: the lag comes from the resistor and the gate capacitance, and the same RC takes its loss from the tap, ωC sin φ cos φ, so the forward gain falls at every corner. ss_hot, with high wire resistance at 85 C and slow devices, fell below what the ring needs to start.

## Longer precharge tap alone

t = 1 with p = 5 (precharge wire 6 segments) on the first cut's cell started at ss_hot with 0.76 V of differential swing, and at ff_cold kept the imposed reverse wave for the whole run (reverse current 1.06 of the loss at 600 mV). p = 6 turned the reverse wave forward at ff_cold in 10.5 ns, but left ss_hot with 0.55 V of swing, too little for the tap buffer, so the divider did not toggle.

Cause: the gain of the stack spreads by about two between ss_hot and ff_cold, and the reverse current at ff_cold and the forward current at ss_hot must both clear the loss with margin.

Fix: t = 1 and p = 6 with every stack device 1.4 times the first cut's width and a 30 ohm poly resistor at the source of each outer device. The degeneration takes more gain away where the current is high (ff_cold) than where it is low (ss_hot). On 300 um segments the reverse current at ff_cold fell to 0.84 of the loss at 600 mV while the forward current at ss_hot rose to 1.42 at 50 mV, the imposed reverse wave at ff_cold turned forward in 7.4 ns, and ss_hot ran forward with 0.81 V of differential swing. With the larger varactor bank of the next entry the present figures are 0.84, 1.38 and 8.1 ns (README).

## Narrow fine range and a small coarse step on the wired node

With the tap wires and the wider cell the position holds about 1.1 pF instead of 625 fF, so the first varactor bank tuned only 7.2 % at tt with a coarse step of 1.07 %. The tt trim fell on code 5, and ss_cold runs about 3 % faster than tt while ff_cold runs about 1 % slower, because the kit's ss and ff corners move the MOS varactors' thresholds. That spread is four 1 % steps, which left no room for two codes to spare on each side.

Fix: the fine varactor grew from 40 to 55 fingers and the coarse unit from 4 to 6 fingers, for a step near 1.5 %. The nominal vtune moved to 0.45 V, where the frequency lies in the middle of the fine range.

## The extracted core ran 7.8 % slow

With the core drawn and extracted, main at tt ran at 2.331 GHz instead of the schematic's 2.528 GHz, with every other row unchanged. tune at ss_cold then found a fine range of only 6.8 %, against a band of 6 %, and the code it chose missed the high edge (2.566 GHz).

Cause: each line node carries about 170 fF of the core's own wiring, most of it the varactors' poly and metal1 beside their fingers and the metal3 straps that reach every gate. That is fixed capacitance, so it lowers the frequency and dilutes the fine varactor's range.

Fix: the fine varactor's fingers grew from 2.34 to 3.0 um (W 195 um, 28 % more range), and the segment was shortened from 254 to 211 um so that the lap holds 200 ps again. tt then trims at code 4 with 2.5 GHz at 0.44 V, and ss_cold covers 2.376 to 2.613 GHz at code 2.

## The tap stage stopped the buffer at ss

On the first extracted core, clk_n stayed low at ss_hot and ss_cold and the divider did not toggle. The tap stage's outputs swung only down to 0.7 V, and about 70 ps behind the line.

Cause: the tap outputs ran across the bus tracks to the slice's inner edge and picked up 19 fF, and the tap stage's own wiring added 10 fF more, on an inverter whose nfet had been sized against the buffer's gates alone.

Fix: the tap pins end at the tap stage's pads, and tap_stage and line_load (which must load the line alike) are 1.5 times wider (13.5 and 3.6 um).

## One ground column made the conductors unequal

The first slice fed the amplifier's vss from one metal4 column on the a side. core_cap read the a conductor 4.3 fF above the b conductor in every slice. The column crossed the varactors' metal3 line straps, and a second column on the b side only moved the excess across.

Fix: one column on each side, both outside the varactors, so no supply crosses a line strap.

## Magic's junction bookkeeping spread the slices

With the wide supply frames, core_cap read slices 1, 3 and 4 0.57 fF away from the others, although their wiring capacitors were identical. Magic gives the whole junction area of a net to one of its devices, and which one differed between slices (the fine node's 122 um2 went to the a varactor in one slice and to the b varactor in the next). The kit's model reads a 65-finger varactor 0.24 fF higher with zero source area than with its share.

Fix: `rtwo/extracted.py` spreads each net's junction total over its terminals by diffusion stripes times finger width. The spread fell to 0.08 fF.

## tune did not settle on the extracted core

Every tune run on the first extracted core drifted by 3e-3 over its 10 ns and printed failing values. The benches that impose a wave set every node from the operating point by `.ic`, and skipped names with `#`, which ngspice cannot take. Magic names most inner nets a_X_Y#, so the fine nodes and the amplifier's stack nodes started at 0 V and charged through the tune resistors for several ns.

Fix: the joiner renames every inner net to a plain name (n_a_X_Y_).

## core_cap at exactly 0 V

With every pin at exactly 0 V the nodes inside the off stacks settled at about 1e-18 V of either sign, which swapped the model's source and drain and moved single line pins by 2.1 fF steps (6.4 fF of spread on the schematic alone). The line pins now sit 1 mV above the rest, and the spread on the schematic is zero.

## A larger coarse unit slowed the start at ss_hot

On the extracted core the coarse step fell to 0.92 to 1.43 % (the plan asks 1.5 to 2 %), because the wiring dilutes the unit as it dilutes the fine range. A coarse unit 1.5 times larger (fingers of 3.6 um, 48 fF a unit) with the segment shortened to 198 um to hold the lap gave about 1.4 % at tt. main at ss_hot then started only after about 15 ns from the kick and read a divide ratio of 3.978 over its window, and the differential swing at tt fell to 1.11 V.

Cause: the line's loss at a position grows with the position's capacitance at a fixed Q, and the gain of the cells does not, so every femtofarad of fixed capacitance slows the start where the margin is least (ss_hot, code 0, where the start already took 37.4 ns of the 40 ns run).

Fix: none yet. The unit stayed at 2.4 um and the step stays in signoff/pending with the plan's budgets. A larger step needs more cell gain at ss_hot first.

## Ring runs read before the fine-control nodes settle

The first whole-ring run of the model bench read 2.5048 GHz at tt where main reads 2.520 GHz. The swing pumps charge into each slice's fine-control node (the varactors' channel side), and the node relaxes through its 2.5 kohm slice resistor and the bench's 1 kohm source with a time constant of about 15 ns. A 60 ns run from an imposed wave settled at 2.5035 GHz, 0.05 % below its reading at 12 ns. main, which starts from a small kick and reads from 15 to 25 ns, still drifted by about 1 MHz a ns at its end, so its reading lies about 0.6 % above the settled ring. Two copies of the whole-ring deck also read 2.505 and 2.519 GHz because one was run without signoff's start-up file (ngbehavior=hsa), which signoff gives every run.

Fix: the model bench takes its transistor frequency from a wave start read at 15 ns, and its block runs start the fine-control nodes below vtune by what the swing pumps into them and carry the rest of the relaxation to its end. main keeps its window, which the frequency_typical row judges with a margin of 2.3 %.

## Phase steps read from windows drowned in the ring's own drift

The first noise runs read each pulse's phase step from a window before it and one after it, each fitted for its own phase and period. The ring's period still drifted by 1 % over the run from an imposed wave at 0.65 V with the fine-control nodes started low, and by 0.05 % from one at 0.55 V with them started at their operating point, and a period read from 2 ns carried an error that grew over the 8 ns to the next window to about the size of the step. With 1 % of the node's charge swing the steps at the line node were about 1e-3 rad, and the curve of sensitivity against phase scattered by more than its own size at the stack nodes.

Fix: one fit of every crossing of the eight positions in the quiet spans, with a Chebyshev polynomial of degree 12 for the drift, a constant for each position and a jump at every pulse; the residual fell to 5 fs a crossing. The run settles 30 ns before the first pulse, and pulses carry 5 % of their node's swing. The line-node curve from 15 fC and from 77 fC at tt agreed within 2e10 rad/C (about 18 % of its peak of 1.1e11) at fifteen of sixteen phases and within 4e10 at the last; the stack-node curves still scatter by about 3e10 rad/C between neighbouring phases, close to their own size, so the amplifier terms are upper estimates.

## Coarse steps alternate at low vtune

The datasheet's sweep at tt on the extracted core reads coarse steps of 1.32, 0.77, 1.37 and 0.90 % from code 0 to code 4 at vtune 0.4 V, and 1.19, 1.17, 1.26 and 1.26 % at 0.9 V, although bit 1 is twice bit 0. Runs of tune's run function at tt on the extracted core (10 ns from a forward wave of 0.5 V, the fine-control nodes started 45 mV below vtune) read the same steps within 0.02 points: 1.31, 0.76, 1.35 and 0.89 % at 0.4 V and 1.19, 1.17, 1.26 and 1.26 % at 0.9 V. Every frequency at 0.4 V read 0.48 to 0.52 % below the datasheet's, so the start level of the fine nodes moves all codes alike and does not make the alternation.

Cause: a ring run solves its operating point with every coarse pin at 0 V, because the fixture's pulse sources start from 0, and the buses of the run's code then rise to vdd over the first 2 to 3 ns. The fine-control nodes move by a different amount for each code while the buses switch, and then relax towards vtune with a time constant near 15 ns, so a 10 ns run reads each code with a different part of that relaxation left. Averaged over whole periods of the last 2 ns, one slice's fine node read 0.3877 V at code 1 and 0.3754 V at code 2 (vtune 0.4 V). At the 470 MHz/V of the datasheet's chord from 0.2 to 0.6 V at code 1, these 12 mV are 0.23 % of the frequency. If every even code lags alike, that lowers each step up from an odd code and raises the next by 0.23 points, nearly all of the 0.5 points between the steps up from even codes (1.33 % on average) and from odd codes (0.83 %). At 0.9 V the curve is nearly flat and the same offsets do not show.

The fine nodes of the ring settle near vtune, not at the level that the model's block runs start from. A 40 ns run at code 1 and 0.4 V, started 45 mV low, read the node at 0.3957 V and the ring at 2.39935 GHz at its end, 0.12 % above its 10 ns reading, while the datasheet's run, started at vtune, had read 0.37 % above it. A 10 ns run with its operating point solved at code 1 and the fine nodes left at the operating point held the node between 0.3953 and 0.3977 V throughout and read 2.40121 GHz.

A start 45 mV below vtune, the level from which the model's block runs start, was tried in tune first and dropped, because the ring's own fine nodes settle within a few mV of vtune.

Fix: every ring run (rtwo/ringrun.py) holds each coarse pin at its code from t = 0, so the operating point is solved at the run's own code, and the fine nodes start at that operating point. tune prints the largest change of any fine node's mean between its last two 1 ns windows (`fine_drift_max_mv`, 4.4 to 8.0 mV at the four corners on the redrawn slice, `signoff sim signoff/rtwo.toml tune` at each corner). With the redrawn slice the steps at the nominal 0.8 V on either side of the trimmed code read 1.27 to 1.47 %, the larger at most 1.03 times the smaller at each corner, and the datasheet's sweep reads them at every code.

## Candidate fine banks that were not chosen

Each bank below was simulated in the varactor_bank block sweep at tt, ss_hot, ss_cold and ff_cold (`doc/varactor.md`, Candidate fine banks), against the goals of a 280 to 320 fF range, a slope ratio of at most 3 over 0.3 to 1.2 V and a steepest chord of at most 1.5 times the mean. native_a was chosen, and then scaled in the whole ring (next section).

native_b (nfet_01v8 18 of 3.0/0.5 um, nfet_03v3_nvt 23 of 10/0.5 um) met every goal, but its fixed capacitance per fF of range was 1.07 to 1.16 and its lowest model Q 225, against 1.07 to 1.15 and 304 for native_a. Cause: the four extra low-band fingers add overlap that stays on at 1.6 V and the low band's loss.

native_c (21 of 3.0/0.5 um and 22 of 10/0.5 um) read 322 fF of range at ss_hot and a lowest Q of 184, for no gain in the steepest chord (1.46 at ss_cold). Cause: as for native_b, with three fingers more.

short_native (nfet_01v8 19 of 4.0/0.35 um, nfet_03v3_nvt 23 of 10/0.5 um) met every goal, but its fixed capacitance per fF of range was 1.12 to 1.21. Cause: at 0.35 um the overlap is a larger part of each finger's capacitance. Its channel Q would be about twice native_a's in the low band, which the model does not show.

two_native (nfet_03v3_nvt 70 of 1/0.6 um and 21 of 10/0.5 um) read a steepest chord of 1.54 to 1.72 times the mean at tt, ss_hot and ss_cold and a slope ratio of 3.41 at ss_hot. Cause: the 0.6 um bin's band lies only about 0.2 V below the 0.5 um one, so little tunes below 0.4 V and the two bands pile up near 0.8 V.

lvt (cap_var_lvt 25 of 5/0.5 um) read a Q of 3 to 6 at vtune 0.2 V, a slope ratio of 11 to 97 except at ff_cold, and 215 fF of range at ss_cold. Cause: the well resistance of the model at this size, and a band centred near vtune 0.45 V that the swing spreads over only 0.2 to 1.0 V, shifted by 0.112 V at ss and ff.

hvt (cap_var_hvt 25 of 5/0.5 um) read a Q of 8 to 15 at vtune 0.2 V, a slope ratio of 2.5 to 19 and 236 fF of range at ss_cold, at 7 to 8 times today's CPU time. Cause: as for lvt, with a slightly wider band.

lvt_native (cap_var_lvt 6 of 5/0.5 um, nfet_03v3_nvt 22 of 10/0.5 um) read a lowest Q of 16 to 26 and a steepest chord of 1.62 times the mean at ss_cold. Cause: the lvt varactor's loss at low vtune, where it carries most of the slope.

hvt_native (cap_var_hvt 5 of 5/0.5 um, nfet_03v3_nvt 23 of 10/0.5 um) read a steepest chord of 1.53 and 1.64 times the mean at ss_hot and ss_cold, at 9 to 11 times today's CPU time. Cause: five hvt fingers do not fill the low band at ss, where its threshold moves up.

hvt_mix (cap_var_hvt 4 of 5/0.5 um, nfet_01v8 14 of 3.0/0.5 um, nfet_03v3_nvt 20 of 10/0.5 um) met every goal with a fixed capacitance per fF of range of 1.02 to 1.09, but its lowest model Q was 55 and its CPU time 10 to 14 times today's. Cause: the behavioural varactor's charge and resistance, which cost about twelve MOSFETs an instance and hold the only loss that the model shows.

## Tuning slope at the trim above 200 MHz/V

The goal is a slope of at most 200 MHz/V where 2.5 GHz falls at the trimmed code, with a fine range of 8.5 to 11 % at every corner and code and the frequencies at 0.3 and 1.2 V at least 2.5 % from 2.5 GHz. With two staggered bands the curve is steepest between about 0.5 and 1.0 V, where the trim puts 2.5 GHz, at 1.3 to 1.45 times the mean slope of the whole range, and steepest at ss_cold, where the two bands' thresholds draw closest. The range and the slope goal then leave a few % between them. Three attempts on the extracted ring, each read by `signoff sim` of tune at the four corners:

| attempt | fine bank a conductor | coarse unit | fine range (%) | slope at the trim (MHz/V), tt / ss_hot / ss_cold / ff_cold |
|---|---|---|---|---|
| 1 | native_a, 14 thin and 24 native fingers | 2.4 um | 11.1 at tt | 237 at tt (only tt run) |
| 2 | 12 thin and 20 native fingers, wiring estimated | 2.8 um | 9.0 to 9.3 | 197 / 198 / 229 / 179 |
| 3 | 12 thin and 20 native fingers, drawn and extracted, segment 216 um | 2.8 um | 9.2 to 10.0 | 195 / 178 / 216 / 199 (chords), 205 / 183 / 233 / 205 (50 mV either side) |
| 4 | 12 thin fingers of 3.3 um and 22 native fingers, drawn and extracted, with the wider wires and cells of the start's redesign, segment 198 um | 3.0 um | 9.0 to 9.6 | 200.8 / 202.0 / 222.6 / 203.3 (50 mV either side) |

Attempts 1 and 2 simulated the first drawn core's extracted netlist with the fine varactors exchanged and a wiring estimate added, under the old code choice, which in attempt 2 put 2.5 GHz at 0.93 to 0.96 V at tt and ff_cold and left 1.2 V only 1.9 % above it. Attempt 3 is the redrawn slice under the code choice below. With the first form of that choice (most headroom) ss_hot trimmed at code 3 and read 227 MHz/V at 0.88 V; with the second (least slope among the codes that keep the headroom) it trims at code 4 and reads 178 MHz/V at 0.70 V. At ss_cold every code puts 2.5 GHz on a chord of 216 MHz/V or more (216 between 0.5 and 0.8 V, 233 between 0.8 and 1.0 V), so no code choice helps there. A smaller bank lowers the slope in proportion but takes the range at code 0 further under 8.5 % (the datasheet's sweep already reads 8.29 % at tt and 7.96 % at ff_cold there, because a code-0 ring carries about 8 % more capacitance than one at the trimmed code). Until then tune read the slope at the target from the sweep's chord around it (0.2 or 0.3 V wide), which averaged the steep middle with its flanks; it now reads two runs 50 mV either side, as the noise bench does, and the datasheet's 0.1 V grid agrees (203.1, 197.6, 231.9 and 203.7 MHz/V). Attempt 4 came with the redesign for the start at ss_hot (Start at ss_hot at code 0 slower than 25 ns): the wires and the wider cells added about 100 fF to a position, and the bank grew until the fine range at the trim and the headroom at 1.2 V held again, which left every corner within 3.3 MHz/V of the goal but ss_cold, now 222.6. The slope stays in signoff/pending with attempt 4's figures, and the fine range at the end codes with the sweep's.

Cause of the code choice in attempt 2: the trim search chose the code whose fine range covered the specification's band most evenly, which puts 2.5 GHz near 0.95 V because the curve flattens above 1.2 V. Fix: among the codes whose predicted range covers the specification's band with 6.25 MHz to spare, tune takes those that keep 2.5 % at 0.3 and 1.2 V, and of these the one with the least predicted slope at 2.5 GHz, because the loop gain at lock sets the fine-control noise. At ss_hot this leaves the specification's band covered by 7.2 MHz at 0.2 V (2.4178 GHz against 2.425), against 32 MHz at code 3.

## Start at ss_hot at code 0 slower than 25 ns

The plan budgets the start as a time: the slowest of 40 mismatch start-ups at either extreme setting, at every locked corner, under 25 ns, with the supply current at tt at most 14 mA. On the core with the two-band fine varactor, 40 seeds of the startup bench at ss_hot with code 0 and 0.2 V took 19.9 to 33.0 ns (sample 29 the slowest). The small-signal forward current there was 1.15 of the loss in the cell_gain form of the time (line at Q of 10, the budgeted 0.2 mS of the varactors and the wires), and a start's growth goes as that ratio less one. Each row below was read by `signoff sim signoff/rtwo.toml startup --corner ss_hot --samples 40 --at setting=-1` on the extracted core, main at tt and reversal at ff_cold by `signoff sim` of those benches, and the last row by `make startup-record` and the clean-clone CI run named in README.

| attempt | change | slowest start at ss_hot, code 0, 0.2 V (ns) | supply current at tt (mA) | frequency at tt, nominal (GHz) | reverse wave at ff_cold turned in (ns) |
|---|---|---|---|---|---|
| 0 | the core before | 33.0 | 12.86 | 2.508 | 12.0 |
| 1 | tap wires 4 um wide instead of 2 | 28.0 | not run | not run | not run |
| 2 | and the phased cell's devices 10 % wider | 22.0 | 13.49 | 2.440 | not run |
| 3 | and the segment 206 um instead of 216 | not run | 13.53 | 2.508 | never, 52 ns run |
| 4 | and the precharge tap one segment further (p = 7), segment 203 um | 22.7 | 13.37 | 2.512 | 8.3 |
| 5 | and the varactor bank grown for the tuning goals, segment 199 um | 25.5 | 13.38 | 2.502 | 8.3 |
| 6 | and the cell 12 % wider with 27 ohm source resistors, segment 198 um | 23.3 | 13.67 | 2.502 | 8.7 |
| 7 | and the coarse unit 3.0 um instead of 2.95, the wires' inductance that of a 4 um strip (Model agreement at ff_cold over 1 %) | 23.8 (doc/startup_record.md) | 13.66 | 2.500 | 8.7 |

The wires' loss at ss_hot was about a fifth of a position's loss. It is larger there than at the other corners because the metal's resistance rises with temperature and the high-capacitance extraction raises the wire's capacitance, and a metal4 wire's capacitance is mostly fringe. Doubling the width halved its resistance for 19 % more capacitance, so the two wires' conductance at ss_hot with their gate loads fell from 0.73 to 0.44 mS (`python3 -m rtwo.line --wires` on the 216 um segment), at no current. The cells' current then bought the rest, about one for one in gain.

The wider wires also cut the wire's delay, and with it the lag that turns the precharge lead into direction, so at ff_cold the reverse current at 600 mV rose from 0.83 to 0.92 of the loss and an imposed reverse wave held itself (attempt 3). One more segment of precharge lead (p = 7) brought it to 0.81 for 2 % of the forward gain at ss_hot. The added load (wires, gates and one more segment of precharge wire, about 100 fF a position) took the fine range at the trim under the plan's 8.5 % at ss_cold and ff_cold, the coarse step under 1.2 % at ss_cold and the headroom at 1.2 V under 2.5 % at ff_cold (tune at the four corners after attempt 4). The bank grew to 12 thin fingers of 3.3 um and 22 native fingers of 10 um, and the coarse unit to 3.0 um fingers, which put every tuning goal but the slope back in place and moved the slope where 2.5 GHz falls (Tuning slope at the trim above 200 MHz/V). That load slowed the start at code 0 to 25.5 ns, and 2 % more cell current and 3 ohm less degeneration took it back under 25 ns.

Tried in cell_gain's form on a copy of the cell and not taken (a throwaway deck with the loss of the time, forward current over loss at 50 mV at code 0 at ss_hot, and the current of one cell at tt under a 600 mV drive, on the 216 um line):

| change | ratio at ss_hot, code 0 | ratio at tt, nominal | current of one cell at tt (mA) |
|---|---|---|---|
| the cell before, wires 2 um | 1.154 | 1.94 | 1.031 |
| source resistors 4.5 and 6 um long instead of 3.1 | 1.088, 1.026 | 1.83, 1.72 | 0.994, 0.958 |
| wires 3, 4 and 6 um wide | 1.205, 1.231, 1.258 | 2.01, 2.04, 2.08 | 1.031 |
| wires 4 um, taps t = 1 and p = 4 or 5 | 1.248, 1.244 | 2.04, 2.05 | 1.031 |
| wires 4 um, cells 5 and 10 % wider | 1.279, 1.325 | 2.12, 2.20 | 1.079, 1.126 |

Longer source resistors cut the gain at ss_hot as much as at tt, so they do not spread it less. Shorter precharge taps gain 1 % and raise the reverse gain by 10 to 20 %. Wires 6 um wide gain 2 % more than 4 um for twice the added capacitance.

Fix: tap wires 4 um wide, precharge tap p = 7, cells 1.12 times wider with 27 ohm source resistors, the grown varactor bank, segment 198 um. The record of 480 start-ups is doc/startup_record.md. The kit's models leave the varactors' channel loss out. Counted as a bench-only conductance at each line node (doc/varactor.md, Channel loss), it doubles the start at ss_hot with code 0 and 0.2 V, and that stands in `signoff/pending` with the shorter channels that were weighed against it.

## Model agreement at ff_cold over 1 %

After the redesign for the start, the model bench read 1.0075 % at ff_cold (2.499 GHz against the transistors' 2.4741 GHz at code 4 with 0.8 V), against the specification's 1 %. It had read 0.77 % on the core before, and 0.95 % with the wider wires and cells at p = 6, so the error grew with the cells' current at every corner. Each figure below is one `signoff sim signoff/rtwo.toml model --corner ff_cold` on the tree of its row.

| change to the model, the line or the bench | model (GHz) | transistors (GHz) | error (%) |
|---|---|---|---|
| none | 2.4990 | 2.4741 | 1.0075 |
| block runs driven at 2.474 GHz instead of 2.5 GHz | 2.5001 | 2.4741 | 1.0506 |
| fine-control nodes of the block runs started at vtune | 2.4990 | 2.4741 | 1.005 |
| tap wires' inductance 0.368 pH/um | 2.5010 | 2.4765 | 0.989 |
| transistors read after 50 ns, settled within 0.01 % over 10 ns | 2.5010 | 2.4744 | 1.0764 |
| harmonics 2 to 5 by harmonic balance | 2.4736 | 2.4744 | 0.0296 |
| the same, the balance's runs read over windows of two periods instead of five | 2.4737 | 2.4744 | 0.0252 |

The tap wires' inductance had been an estimate for a 2 um strip. The wide-strip formula L = mu0/(2 pi) ln(8h/w + w/(4h)) at h = 4 um gives 0.76 times as much for 4 um, 0.368 pH/um, which `rtwo/line.py` uses. That put the model at 0.989 %, but the transistor frequency it was held against was read at 14 to 15 ns, while the charge that the imposed swing pumps onto the slices' fine-control nodes was still leaving through the bench's 1 kohm (a time constant of about 10 ns). The old settling test, 0.1 % between two 1 ns windows, could not see a drift of under 0.01 % a nanosecond. Read once settled, the error was 1.076 %, and the row failed.

Cause: the block runs drive the core with pure sines and the lap took their fundamental currents alone. The cells' harmonic currents at a drive node reach 13 to 32 % of the fundamental at ff_cold, and the loaded line is close to resonance for the harmonics of a forward wave, so the settled ring carries 7 % of second and 16 % of third harmonic. Those voltages change the fundamental current that the loads draw. Larger cells make more of them, which is why the error grew with the cell current. Block runs driven with the settled ring's own waveform put the lap within 0.05 % of the ring at every corner, and the same runs without the harmonics 0.22 to 0.90 % high (doc/model.md, Harmonics). The block runs' fine-control nodes relax to vtune within about 2 ns at every amplitude, so the start offset of 0.18 V per V squared that the model gives them no longer matters, and starting them at vtune moved the model by 0.003 %.

Fix: the model finds harmonics 2 to 5 at every line node by harmonic balance at its first balance, drives them in the block runs, and adds the change that they make to each load and to the DC current before it balances again (doc/model.md, Harmonics). The error is now 0.0006 % (tt), 0.018 % (ss_hot), 0.009 % (ss_cold) and 0.025 % (ff_cold) in the clean-clone CI run of dbcccbc. Harmonics 6 and 7 moved the prediction by 0.013 % (tt) and 0.024 % (ff_cold) and are left out.
