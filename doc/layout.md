# Drawn core

rtwo_core is drawn by `layout/rtwo_core.tcl`, a Magic script that places every device from the kit's generators. `make layout` runs it into `build/layout/rtwo_core.gds`, and `make extracted` writes the netlist that every ring bench simulates. Neither file is committed. The pictures below are made by `make layout-picture` (`rtwo/layout_png.py`) from that GDS.

![core](layout.png)

The eight slices sit on a square of 1.58 mm a side, at the ring places of `rtwo/line.py` (2 and 6 segments of 198 um from each corner). Each slice's outer edge lies on the line's path and its inner edge on the bus frames, and each side turns the slice without mirroring it, so every slice sees the same surroundings. The line and the tap wires are not drawn: they are the ladders of the line model, attached at the pins on the slices' outer edges.

## Slice

![slice 0](layout_slice.png)

A slice is 100 um along the ring and 163 um deep. It is drawn once (`ring_slice`) and placed in two wrappers, `ring_slice_tap` for slice 0 with the tap stage and `ring_slice_load` for the seven others with the line load. Both load cells have the same footprint and the same metal on the line nodes. From the inside of the ring outward a slice holds:

| band | depth (um) | contents |
|---|---|---|
| bus tracks | 0 to 58 | metal3: vss and vdd 20 um wide, vtune, cbus0, cbus1 and cbus2 2 um wide |
| load | 62 to 74 | line_load or tap_stage, 37 um wide |
| varactors | 78 to 107 | varactor_slice, 88 um wide, fine resistor on the centre line |
| amplifier | 111 to 149 | phased_cell, 38 um wide |
| pins | 159.5 to 163 | metal5 pads of drv, trg and pre for both conductors |

The a conductor's devices are on the left and the b conductor's on the right, mirror images about the slice's centre line. In each half of the varactor slice the bottom row holds the bit 2 and bit 0 units. Above it the fine control's 22 native fingers (nfet_03v3_nvt, 10 um each) stand at the left, and the bit 1 unit with the 12 thin fine fingers (3.3 um each) above it at the right. Every coarse unit finger is 3.0 um wide. The native device's thick-oxide layer keeps 2.3 um from the diffusion of the thin units below it and 9.5 um from those at the right. In the amplifier the two pfets of each stack stand closer than the n-well spacing rule, so one n-well spans both. The blocks keep to metal3 and below. Metal4 runs across the ring (drops from the bus tracks to the block pads, and the line spine of each conductor) and metal5 along it (short straps to the spine and the pins). The control buses are single nets, so their drops lie right of the centre line, which leaves the b conductor 1.8 fF heavier than the a conductor. The two vss columns that feed the amplifier run outside the varactors, because a column across the varactors' line straps added 6 fF to one conductor only.

Block sizes come from their schematics, and each block passes DRC and LVS alone as well as in the core.

| block | file | size (um) |
|---|---|---|
| phased_cell | `layout/phased_cell.tcl` | 38.0 x 38.4 |
| varactor_slice | `layout/varactor_slice.tcl` | 88.4 x 29.0 |
| line_load, tap_stage | `layout/line_load.tcl` | 37.0 x 11.9 |
| coarse_driver | `layout/coarse_driver.tcl` | 12.0 x 17.8 |

The three coarse drivers sit beside slice 0, inward of the frames, each taking its pin on metal5 and driving its own cbus frame. The tap outputs end at the tap stage's pads. The wire on to the buffer belongs to rtwo (10 fF in `spice/rtwo.spice`), and a route across the bus tracks there added 19 fF and stopped the buffer at ss (doc/design_failures.md).

## Ports

| port | layer | place |
|---|---|---|
| drv_a*k*, drv_b*k* | metal5 | slice *k*'s outer edge, 3.6 um wide |
| trg_a*k*, trg_b*k*, pre_a*k*, pre_b*k* | metal5 | slice *k*'s outer edge, 1.6 um wide |
| vdd, vss, vtune | metal3 | their frames |
| coarse0, coarse1, coarse2 | metal5 | above their drivers |
| tap_a, tap_b | metal4 | the tap stage's output pads in slice 0 |

## Checks

`signoff run signoff/rtwo_core.toml` judges the core alone: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `spice/rtwo_core.spice` with its leaves, and two rows of its own. Antenna and density rules are not run by the tool, and no fill is drawn.

The row `line_cap_spread` holds the eight slices' line nodes within 0.5 fF on each conductor (`benches/core_cap.sp`), and `line_cap_present` asks for a mean of at least 300 fF, so that a bench that reached no node cannot pass with no spread. The bench holds every pin at 0 V, with the line pins 1 mV above, so every device is off and biased alike, and reads each line pin's capacitance at 2.5 GHz in turn. It prints the a-to-b difference too, which no row limits.

| figure (extracted core) | tt | ss_hot | ff_cold |
|---|---|---|---|
| line-node capacitance, mean of 16 (fF) | 686.2 | 692.9 | 683.2 |
| largest spread over the eight slices, one conductor (fF) | 0.10 | 0.23 | 0.33 |
| a conductor less b conductor (fF) | -1.60 | -1.62 | -1.57 |

These come from `signoff run signoff/rtwo_core.toml` in the clean-clone CI run of 89ef13b. The bench prints the a-to-b difference as a magnitude, and its sign is read from the pins' own figures in the same runs. The difference comes from the coarse buses, whose drops lie on the b side: the extracted netlist couples each b line node 2.9 fF more to them, and each a line node 1.0 fF more to the supplies.

## Extracted netlist

Magic writes one device for each finger, 1606 in all. In that form 64 forty-finger varactors once took about a hundred times the CPU of the schematic's form, so the core is not simulated from it. `layout/extract.tcl` extracts the flattened core with capacitance only, and `rtwo/extracted.py` joins each device's fingers into one instance of the schematic's form (W summed, nf counted, same L), keeps every resistor and all of Magic's 795 wiring capacitors (8.6 pF in all, 6.4 pF of it on the supply nets), and writes the ports in the schematic's order. The result has the schematic's 228 devices. Two further steps are needed for ngspice:

- Magic gives a net's whole junction area and perimeter to one of its devices, and which one changes from one copy of a cell to another. In a one-device ngspice run the kit's model read a 65-finger varactor 0.24 fF apart with and without its share, and core_cap read the line nodes of different slices up to 0.57 fF apart. The joiner spreads each net's total over the terminals on it, in proportion to their diffusion stripes times the finger width, so every net keeps what Magic extracted.
- Magic's inner net names (a_X_Y#, cell/cell.label) cannot be named in an ngspice `.ic`, so the benches that impose a wave left them at 0 V and tune did not settle. They are renamed to plain names.

signoff's pex check confirms that this netlist is the drawn circuit and holds Magic's capacitance. Every bench of `signoff/rtwo.toml` simulates the core from it, and only the line, the buffer and the divider from their schematics.

Each line node carries about 150 fF of the core's wiring, summed from the capacitors of build/extracted_own/rtwo_core.spice made by the same `make layout extracted`. Of that, 61 fF is to vss and 32 fF to the fine node (mostly the varactors' own poly and metal1 beside their fingers), 28 fF to the coarse buses, 12 fF to vdd, 13 fF to the amplifier's inner nodes and 4 fF to the slice's trigger and precharge pins. Magic's capacitance is that of the kit's typical extraction style at every corner; the wire_cap_scale of the corners applies to the modelled line and tap wires only.

The extraction holds no resistance, so the supply frames' drop is not simulated. A 20 um frame of metal3 is about 13 ohm around the ring (5.5 mm at 47 mohm a square), which puts roughly 20 mV on each rail between the slice nearest the supply pin and the farthest one at 13 mA. This is an estimate, not a simulation.
