# Ring and tap wires

The line model stands for a square ring of two conductors that run side by side and cross over once. Each conductor has 32 segments, 8 to a side, and node n of conductor A lies beside node n + 32 of conductor B. The eight cells sit at segments 0, 4, 8 and so on, 2 and 6 segments from each corner, so every cell sees the same surroundings on its side. Slice 0 carries the tap stage.

![ring](ring.png)

The drawing is made by `python3 -m rtwo.drawing doc/ring.png` from the values in `rtwo/line.py`. The ring and the places of the cells and taps are to scale. The spacing of the conductors, the offset of the wires and the size of the cells are not.

## Segment length

The line's own inductance and capacitance per length are those of the first cut, 250 pH and 40 fF in 470 um (0.532 pH/um and 85 aF/um), which give 3.16 ps for 470 um unloaded. The segment length is then chosen so that one lap at the nominal settings takes 200 ps, half a period at 2.5 GHz, with the cells, the varactors, the tap wires and the drawn core's own wiring loading every position. With 198 um segments a position holds about 1.48 pF and 0.42 nH, so the loaded line is about 17 ohm a conductor and the ring is 1.58 mm a side. The series resistance keeps Q at 10 at 2.5 GHz, so the line's loss at a position is about 2.3 mS.

The segment was 254 um while the core was a schematic. The extracted core adds about 170 fF of wiring to every line node (doc/layout.md), and the fine varactor grew by 28 % to keep its range over that fixed load, so the segment was shortened to 211 um to bring the lap back to 200 ps (doc/design_failures.md). The fine bank was then redrawn as two staggered bands (doc/varactor.md), which left about 150 fF of wiring on a line node, and the segment became 216 um, so that code 4 holds 2.5 GHz near vtune 0.8 V at tt. For the start at ss_hot the tap wires were then widened to 4 um, the amplifiers by 12 % and the precharge tap moved one segment further upstream, and the varactor bank grew to keep its range over the added load (doc/design_failures.md, Start at ss_hot at code 0 slower than 25 ns). The segment became 198 um, which puts 2.498 GHz at code 4 with 0.8 V at tt (main).

## Tap wires

Each amplifier takes its trigger input from the other conductor t segments upstream and its precharge input t + p segments upstream, with t = 1 and p = 7. Every input reaches its tap through a wire that runs back along the inside of the ring, so its length is its reach in segments times the segment length. Every wire of a kind has one length. Every precharge wire turns one corner, 2 segments behind an odd cell and 6 behind an even one, and takes a jog there to keep that length on its inset route. The trigger wires turn none.

The wires are metal4, 4 um wide. At 2 um their loss at ss_hot was about a fifth of the whole loss of a position, and because a metal4 wire's capacitance is mostly fringe, doubling the width halves the resistance for a fifth more capacitance. `rtwo/line.py` writes each kind as a ladder with one section a segment: the kit's metal4 resistor (so the wire follows the corner and the temperature, and makes noise), the wire's inductance, and its capacitance to the substrate scaled by the corner parameter `wire_cap_scale`.

| quantity | value | source |
|---|---|---|
| capacitance | 8.42 aF/um2 of area and 36.7 aF/um of each edge, 107.1 aF/um | the kit's Magic extraction, typical |
| capacitance at ss and ff | 1.18 and 0.88 times typical | high and low extraction styles, `wire_cap_scale` |
| sheet resistance | 39, 46 and 53 mohm, 3.4e-3/K | the kit's metal4 resistor at low, nominal and high |
| inductance | 0.368 pH/um | the first cut's 0.485 pH/um for a 2 um strip 4 um over the substrate, scaled to 4 um by the wide-strip formula L = mu0/(2 pi) ln(8h/w + w/(4h)) |

`python3 -m rtwo.line --wires` prints each wire at every corner, with the gate load at its end (280 fF for the trigger and 140 fF for the precharge, from the cell's gate areas). The conductance and the phase delay are taken at 2.5 GHz.

| corner | wire | length (um) | C (fF) | R (ohm) | G (mS) | delay (ps) |
|---|---|---|---|---|---|---|
| tt | trigger | 198 | 21.2 | 2.25 | 0.0510 | 0.68 |
| tt | precharge | 1584 | 169.6 | 18.03 | 0.2722 | 4.36 |
| ss_hot | trigger | 198 | 25.0 | 3.12 | 0.0723 | 0.96 |
| ss_hot | precharge | 1584 | 200.1 | 24.94 | 0.4370 | 6.47 |
| ss_cold | trigger | 198 | 25.0 | 2.35 | 0.0546 | 0.72 |
| ss_cold | precharge | 1584 | 200.1 | 18.83 | 0.3311 | 4.89 |
| ff_cold | trigger | 198 | 18.7 | 1.73 | 0.0385 | 0.52 |
| ff_cold | precharge | 1584 | 149.3 | 13.86 | 0.1881 | 3.19 |

Each position carries one trigger and one precharge wire, so the wires add about 191 fF and, with the estimated gate loads, 0.32 mS to a position at tt (0.51 mS at ss_hot), about a seventh of the line's own loss. cell_gain measures the wires with the cell's own gates behind them (README), and reads less than the estimate because the gates load the wires less.

## Choice of the taps

A tap leads the wave by 5.6 degrees a segment, and the direction of a cell's small-signal current comes from the product of that lead and the lag through the wire and the stack. Long taps give direction but their wires cost capacitance and loss, while short taps leave too little lead for a reverse wave to die. The attempts that led to t = 1 and p = 6, and then to p = 7 when the wires were widened, are in `design_failures.md`. Most of the phase lead comes through the precharge wire, and the trigger tap, one segment upstream, keeps its wire short. The cell's source resistors then keep the gain at ff_cold, where the reverse wave lives longest, closer to that at ss_hot, where the ring must still start.

The candidates were compared with cell_gain's deck driven through each candidate's wires, and then in the whole ring. The table gives the two figures that decided, the small-signal forward current at ss_hot (the ring must start) and the reverse current at 600 mV at ff_cold (a reverse wave must not hold itself), both against the whole loss, and what the ring did. The cell_gain figures came from a variant of the deck with the taps, wires and cell changed for each candidate, run on segments of 300 to 320 um while the taps were chosen. That script was not kept, so these figures cannot be rerun from this tree. The rows for 4 um wires came from a throwaway copy of the cell_gain deck on the 206 um line with the loss it then used (line at Q of 10 and 0.2 mS for the varactors; doc/design_failures.md, Start at ss_hot at code 0 slower than 25 ns). The last row is the present cell_gain (README), whose loss holds the larger position's line share and the slice's own simulated loss in place of the 0.2 mS; its forward figure leaves the channel out and its reverse figure counts it in the transient form (doc/varactor.md, Channel loss).

| taps t, p | cell | forward, ss_hot, 50 mV | reverse, ff_cold, 600 mV | whole ring |
|---|---|---|---|---|
| 3, 2 | first cut | not run | 1.20 | reverse wave held at ff_cold for 52 ns |
| 3, 2 | 1.1 times wider, 150 ohm gate resistors | 1.18 | 0.79 | no start at ss_hot in 25 ns |
| 1, 5 | first cut | 1.35 | 1.06 | reverse wave held at ff_cold for 52 ns |
| 1, 6 | first cut | 1.23 | 0.92 | turned at ff_cold in 10.5 ns, 0.55 V swing at ss_hot and no divided clock |
| 1, 6 | 1.4 times wider, 30 ohm source resistors | 1.38 | 0.84 | every row held on the core before the wires were widened |
| 1, 6 | 1.54 times wider, wires 4 um wide | 1.66 | 0.92 | reverse wave held at ff_cold for 52 ns |
| 1, 7 | 1.54 times wider, wires 4 um wide | 1.63 | 0.81 | turned at ff_cold in 8.3 ns |
| 1, 7 | 1.57 times wider, 27 ohm source resistors, wires 4 um wide | 1.56 | 0.75 | every row of the specification held (README) |

Every bench that starts from an imposed wave also imposes it on the wires. Each wire node takes its tap node's swing and each wire inductor the current that charges the wire and the gate beyond it (`rtwo/ringrun.py`).
