# Ring and tap wires

The line model stands for a square ring of two conductors that run side by side and cross over once. Each conductor has 32 segments, 8 to a side, and node n of conductor A lies beside node n + 32 of conductor B. The eight cells sit at segments 0, 4, 8 and so on, 2 and 6 segments from each corner, so every cell sees the same surroundings on its side. Slice 0 carries the tap stage.

![ring](ring.png)

The drawing is made by `python3 -m rtwo.drawing doc/ring.png` from the values in `rtwo/line.py`. The ring and the places of the cells and taps are to scale. The spacing of the conductors, the offset of the wires and the size of the cells are not.

## Segment length

The line's own inductance and capacitance per length are those of the first cut, 250 pH and 40 fF in 470 um (0.532 pH/um and 85 aF/um), which give 3.16 ps for 470 um unloaded. The segment length is then chosen so that one lap at the nominal settings takes 200 ps, half a period at 2.5 GHz, with the cells, the varactors, the tap wires and the drawn core's own wiring loading every position. With 216 um segments a position holds about 1.36 pF and 0.46 nH, so the loaded line is about 18 ohm a conductor and the ring is 1.73 mm a side. The series resistance keeps Q at 10 at 2.5 GHz, so the line's loss at a position is about 2.1 mS.

The segment was 254 um while the core was a schematic. The extracted core adds about 170 fF of wiring to every line node (doc/layout.md), and the fine varactor grew by 28 % to keep its range over that fixed load, so the segment was shortened to 211 um to bring the lap back to 200 ps (doc/design_failures.md). The fine bank was then redrawn as two staggered bands (doc/varactor.md), which left about 150 fF of wiring on a line node, and the segment became 216 um, so that code 4 holds 2.5 GHz near vtune 0.8 V at tt.

## Tap wires

Each amplifier takes its trigger input from the other conductor t segments upstream and its precharge input t + p segments upstream, with t = 1 and p = 6. Every input reaches its tap through a wire that runs back along the inside of the ring, so its length is its reach in segments times the segment length. Every wire of a kind has one length. Every precharge wire turns one corner, 2 segments behind an odd cell and 6 behind an even one, and takes a jog there to keep that length on its inset route. The trigger wires turn none.

The wires are metal4, 2 um wide. `rtwo/line.py` writes each kind as a ladder with one section a segment: the kit's metal4 resistor (so the wire follows the corner and the temperature, and makes noise), the wire's inductance, and its capacitance to the substrate scaled by the corner parameter `wire_cap_scale`.

| quantity | value | source |
|---|---|---|
| capacitance | 8.42 aF/um2 of area and 36.7 aF/um of each edge, 90.2 aF/um | the kit's Magic extraction, typical |
| capacitance at ss and ff | 1.18 and 0.88 times typical | high and low extraction styles, `wire_cap_scale` |
| sheet resistance | 39, 46 and 53 mohm, 3.4e-3/K | the kit's metal4 resistor at low, nominal and high |
| inductance | 0.485 pH/um | estimate for a 2 um strip 4 um over the substrate |

`python3 -m rtwo.line --wires` prints each wire at every corner, with the gate load at its end (250 fF for the trigger and 125 fF for the precharge, from the cell's gate areas). The conductance and the phase delay are taken at 2.5 GHz.

| corner | wire | length (um) | C (fF) | R (ohm) | G (mS) | delay (ps) |
|---|---|---|---|---|---|---|
| tt | trigger | 216 | 19.5 | 4.92 | 0.0893 | 1.33 |
| tt | precharge | 1512 | 136.4 | 34.42 | 0.3839 | 7.18 |
| ss_hot | trigger | 216 | 23.0 | 6.80 | 0.1268 | 1.87 |
| ss_hot | precharge | 1512 | 161.0 | 47.61 | 0.6070 | 10.60 |
| ss_cold | trigger | 216 | 23.0 | 5.14 | 0.0957 | 1.41 |
| ss_cold | precharge | 1512 | 161.0 | 35.95 | 0.4627 | 8.03 |
| ff_cold | trigger | 216 | 17.2 | 3.78 | 0.0675 | 1.02 |
| ff_cold | precharge | 1512 | 120.1 | 26.46 | 0.2676 | 5.27 |

Each position carries one trigger and one precharge wire, so the wires add about 156 fF and, with the estimated gate loads, 0.47 mS to a position at tt, about a fifth of the line's own loss. cell_gain measures the wires with the cell's own gates behind them (README), and reads less than the estimate because the gates load the wires less.

## Choice of the taps

A tap leads the wave by 5.6 degrees a segment, and the direction of a cell's small-signal current comes from the product of that lead and the lag through the wire and the stack. Long taps give direction but their wires cost capacitance and loss, while short taps leave too little lead for a reverse wave to die. The attempts that led to t = 1 and p = 6 are in `design_failures.md`. Most of the phase lead comes through the precharge wire, and the trigger tap, one segment upstream, keeps its wire short. The cell's source resistors then keep the gain at ff_cold, where the reverse wave lives longest, closer to that at ss_hot, where the ring must still start.

The candidates were compared with cell_gain's deck driven through each candidate's wires, and then in the whole ring. The table gives the two figures that decided, the small-signal forward current at ss_hot (the ring must start) and the reverse current at 600 mV at ff_cold (a reverse wave must not hold itself), both against the whole loss, and what the ring did. The cell_gain figures came from a variant of the deck with the taps, wires and cell changed for each candidate, run on segments of 300 to 320 um while the taps were chosen. That script was not kept, so these figures cannot be rerun from this tree, unlike the last row's, which the present cell_gain prints.

| taps t, p | cell | forward, ss_hot, 50 mV | reverse, ff_cold, 600 mV | whole ring |
|---|---|---|---|---|
| 3, 2 | first cut | not run | 1.20 | reverse wave held at ff_cold for 52 ns |
| 3, 2 | 1.1 times wider, 150 ohm gate resistors | 1.18 | 0.79 | no start at ss_hot in 25 ns |
| 1, 5 | first cut | 1.35 | 1.06 | reverse wave held at ff_cold for 52 ns |
| 1, 6 | first cut | 1.23 | 0.92 | turned at ff_cold in 10.5 ns, 0.55 V swing at ss_hot and no divided clock |
| 1, 6 | 1.4 times wider, 30 ohm source resistors | 1.38 | 0.84 | every row held (README) |

Every bench that starts from an imposed wave also imposes it on the wires. Each wire node takes its tap node's swing and each wire inductor the current that charges the wire and the gate beyond it (`rtwo/ringrun.py`).
