"""Lumped Moebius line of the ring, its tap wires, and the map of the core's pins onto its nodes.

Writes spice/rtwo_line.spice: `python3 -m rtwo.line [path]`; `python3 -m rtwo.line --wires` prints
the tap wires at every corner.
"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

NODES = 64
CELLS = 8
SPACING = NODES // (2 * CELLS)
SEGMENTS = NODES // 2

# phasing of the amplifiers, in line segments (from the cell_gain sweep with the wires)
TRIGGER_OFFSET = 1
PRECHARGE_OFFSET = 7

# line per um of length: 250 pH and 40 fF in 470 um, 3.16 ps a segment unloaded
LINE_L_PER_UM = 250e-12 / 470
LINE_C_PER_UM = 40e-15 / 470
SEGMENT_UM = 198.0

FREQUENCY_HZ = 2.5e9
Q_LINE = 10.0
L_SEGMENT_H = LINE_L_PER_UM * SEGMENT_UM
C_NODE_F = LINE_C_PER_UM * SEGMENT_UM
C_LINE_POSITION_F = C_NODE_F * SPACING
R_SEGMENT_OHM = 2 * math.pi * FREQUENCY_HZ * L_SEGMENT_H / Q_LINE

# ring: a square of 8 segments a side, corners 2 segments past every second cell
SIDE_SEGMENTS = SEGMENTS // 4
FIRST_CORNER_SEGMENT = 2

# tap wires: metal4, 4 um wide, along the inside of the ring
WIRE_LAYER_MODEL = "sky130_fd_pr__res_generic_m4"
WIRE_WIDTH_UM = 4.0
WIRE_C_AREA_AF_PER_UM2 = 8.42
WIRE_C_EDGE_AF_PER_UM = 36.7
WIRE_C_PER_UM = (WIRE_C_AREA_AF_PER_UM2 * WIRE_WIDTH_UM + 2 * WIRE_C_EDGE_AF_PER_UM) * 1e-18
# a 4 um strip 4 um over the substrate, taken as its return
WIRE_L_PER_UM = 0.368e-12
WIRE_SHEET_OHM = {"low": 0.039, "typical": 0.046, "high": 0.053}
WIRE_TC1 = 3.424e-3
WIRE_TNOM_C = 30.0

CORE_PORTS_FIXED = ["vdd", "vss", "vtune", "coarse0", "coarse1", "coarse2", "tap_a", "tap_b"]
SLICE_PINS = ["drv_a", "drv_b", "trg_a", "trg_b", "pre_a", "pre_b"]
WIRE_KINDS = {"trg": "trigger", "pre": "precharge"}


def drive_nodes(cell):
    return SPACING * cell, SPACING * cell + NODES // 2


def trigger_node(node, t=TRIGGER_OFFSET):
    return (node + NODES // 2 - t) % NODES


def precharge_node(node, t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    return (node + NODES // 2 - t - p) % NODES


def tap_map(t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    """Line node of every slice pin of rtwo_core, keyed by pin name."""
    pins = {}
    for cell in range(CELLS):
        node_a, node_b = drive_nodes(cell)
        pins[f"drv_a{cell}"] = node_a
        pins[f"drv_b{cell}"] = node_b
        pins[f"trg_a{cell}"] = trigger_node(node_a, t)
        pins[f"trg_b{cell}"] = trigger_node(node_b, t)
        pins[f"pre_a{cell}"] = precharge_node(node_a, t, p)
        pins[f"pre_b{cell}"] = precharge_node(node_b, t, p)
    return pins


def core_ports():
    return CORE_PORTS_FIXED + [f"{pin}{cell}" for cell in range(CELLS) for pin in SLICE_PINS]


def core_nets(t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    """Net of every port of rtwo_core in the ring: a drive pin on its line node, a tap pin on the
    far end of its wire (w<pin>), the rest on nets of their own name.
    """
    pins = tap_map(t, p)
    return [f"l{pins[name]}" if name.startswith("drv") else f"w{name}" if name in pins else name
            for name in core_ports()]


# geometry

def position_segment(node):
    """Place of a line node along the ring, in segments from node 0 (both conductors run side by side)."""
    return node % SEGMENTS


def corner_segments():
    return [FIRST_CORNER_SEGMENT + SIDE_SEGMENTS * side for side in range(4)]


def distance_to_corner(segment):
    """Segments from a ring place to the nearest corner."""
    return min(abs((segment - corner + SEGMENTS / 2) % SEGMENTS - SEGMENTS / 2) for corner in corner_segments())


def reach_segments(kind, t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    """How far upstream a wire of this kind runs along the ring, in segments."""
    return {"trigger": t, "precharge": t + p}[kind]


def wire_path_um(pin, t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    """Length of the route of one slice pin's wire, from the cell back along the ring to its tap node.

    The route follows the line, so its length is the number of segments between the cell and the
    tap, whatever corners it turns.
    """
    kind = WIRE_KINDS[pin[:3]]
    pins = tap_map(t, p)
    drive = pins[f"drv_{pin[4:]}"]
    tap = pins[pin]
    upstream = (position_segment(drive) - position_segment(tap)) % SEGMENTS
    if upstream != reach_segments(kind, t, p):
        raise ValueError(f"{pin}: tap {tap} lies {upstream} segments upstream, not {reach_segments(kind, t, p)}")
    return upstream * SEGMENT_UM


@dataclass
class Wire:
    kind: str
    length_um: float
    capacitance_f: float
    resistance_ohm: float
    inductance_h: float

    @property
    def sections(self):
        return max(1, math.ceil(round(self.length_um / SEGMENT_UM, 6)))

    def conductance(self, load_f, frequency=FREQUENCY_HZ):
        """Real part of the admittance seen at the tap node, wire and gate load together."""
        return admittance(self, load_f, frequency).real

    def delay(self, load_f, frequency=FREQUENCY_HZ):
        """Phase delay from the tap node to the gate at the wire's end, at the ring frequency."""
        gain = transfer(self, load_f, frequency)
        return -math.atan2(gain.imag, gain.real) / (2 * math.pi * frequency)


def wire(kind, cap_scale=1.0, sheet="typical", temp_c=WIRE_TNOM_C, t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    length = reach_segments(kind, t, p) * SEGMENT_UM
    squares = length / WIRE_WIDTH_UM
    resistance = WIRE_SHEET_OHM[sheet] * squares * (1 + WIRE_TC1 * (temp_c - WIRE_TNOM_C))
    return Wire(kind, length, WIRE_C_PER_UM * length * cap_scale, resistance, WIRE_L_PER_UM * length)


def _sections(wire, frequency):
    omega = 2 * math.pi * frequency
    sections = wire.sections
    series = complex(wire.resistance_ohm / sections, omega * wire.inductance_h / sections)
    shunt = 1j * omega * wire.capacitance_f / sections
    return sections, series, shunt, omega


def admittance(wire, load_f, frequency=FREQUENCY_HZ):
    """Input admittance of the wire's ladder with a capacitive load at its end."""
    sections, series, shunt, omega = _sections(wire, frequency)
    y = 1j * omega * load_f
    for _ in range(sections):
        y = 1 / (series + 1 / (y + shunt))
    return y


def transfer(wire, load_f, frequency=FREQUENCY_HZ):
    """Voltage at the wire's end over the voltage at its tap node."""
    sections, series, shunt, omega = _sections(wire, frequency)
    y = 1j * omega * load_f
    gain = 1
    for _ in range(sections):
        node = y + shunt
        gain *= 1 / (1 + series * node)
        y = 1 / (series + 1 / node)
    return gain


# netlists

def line_netlist():
    nodes = " ".join(f"l{n}" for n in range(NODES))
    lines = [f".subckt rtwo_line {nodes} vss"]

    # conductor A is nodes 0..31, B is 32..63; 31-32 and 63-0 are the crossover
    for n in range(NODES):
        following = (n + 1) % NODES
        lines.append(f"r{n} l{n} m{n} {R_SEGMENT_OHM:.4f}")
        lines.append(f"ll{n} m{n} l{following} {L_SEGMENT_H:.4e}")
        lines.append(f"c{n} l{n} vss {C_NODE_F:.4e}")
    lines.append(".ends rtwo_line")
    return lines


def wire_netlist(kind, t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    """Ladder of one section a segment: kit metal resistor and inductance in series, capacitance to vss."""
    typical = wire(kind, t=t, p=p)
    sections = typical.sections
    length = typical.length_um / sections
    inductance = typical.inductance_h / sections
    capacitance = WIRE_C_PER_UM * length
    lines = [f".subckt tap_wire_{kind} tap pin vss"]
    for k in range(1, sections + 1):
        before = "tap" if k == 1 else f"n{k - 1}"
        after = "pin" if k == sections else f"n{k}"
        lines.append(f"rs{k} {before} m{k} {WIRE_LAYER_MODEL} W={WIRE_WIDTH_UM:g} L={length:.4g}")
        lines.append(f"ls{k} m{k} {after} {inductance:.4e}")
        lines.append(f"cs{k} {after} vss {{{capacitance:.4e}*wire_cap_scale}}")
    lines.append(f".ends tap_wire_{kind}")
    return lines


def wire_instance(pin):
    return f"xw{pin}"


def ring_netlist(t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    pins = tap_map(t, p)
    nodes = " ".join(f"l{n}" for n in range(NODES))
    lines = [f".subckt rtwo_ring vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b {nodes}"]
    lines.append("xcore " + " ".join(core_nets(t, p)) + " rtwo_core")
    lines.append(f"xline {nodes} vss rtwo_line")
    for name in core_ports():
        if name in pins and not name.startswith("drv"):
            lines.append(f"{wire_instance(name)} l{pins[name]} w{name} vss tap_wire_{WIRE_KINDS[name[:3]]}")
    lines.append(".ends rtwo_ring")
    return lines


def netlist(t=TRIGGER_OFFSET, p=PRECHARGE_OFFSET):
    trigger, precharge = wire("trigger", t=t, p=p), wire("precharge", t=t, p=p)
    head = [
        "* generated by rtwo/line.py (python3 -m rtwo.line); edit the generator, not this file",
        f"* trigger offset t = {t}, precharge offset p = {p} segments of {SEGMENT_UM:g} um; "
        f"L = {L_SEGMENT_H:.4e} H, R = {R_SEGMENT_OHM:.4f} ohm a segment, C = {C_NODE_F:.4e} F a node",
        f"* tap wires on metal4 {WIRE_WIDTH_UM:g} um wide: trigger {trigger.length_um:g} um, "
        f"precharge {precharge.length_um:g} um, capacitors scaled by wire_cap_scale",
    ]
    body = line_netlist() + wire_netlist("trigger", t, p) + wire_netlist("precharge", t, p) + ring_netlist(t, p)
    return "\n".join(head + body) + "\n"


# report

CORNER_WIRES = {
    "tt": (1.0, "typical", 27),
    "ss_hot": (1.18, "high", 85),
    "ss_cold": (1.18, "high", 0),
    "ff_cold": (0.88, "low", 0),
}

# gate load at the end of each wire, from the phased cell's gate areas and overlaps
GATE_LOAD_F = {"trigger": 280e-15, "precharge": 140e-15}


def wire_report():
    rows = [
        f"ring: {SEGMENTS} segments of {SEGMENT_UM:g} um a conductor, {SIDE_SEGMENTS * SEGMENT_UM / 1000:.2f} mm a side, "
        f"cells 2 and 6 segments from each corner",
        "corner   wire       length_um  c_ff   r_ohm  g_mS_2g5  delay_ps",
    ]
    for corner, (scale, sheet, temp) in CORNER_WIRES.items():
        for kind in ("trigger", "precharge"):
            item = wire(kind, scale, sheet, temp)
            load = GATE_LOAD_F[kind]
            rows.append(
                f"{corner:8s} {kind:10s} {item.length_um:9.0f} {item.capacitance_f * 1e15:6.1f} "
                f"{item.resistance_ohm:6.2f} {item.conductance(load) * 1e3:8.4f} {item.delay(load) * 1e12:8.2f}"
            )
    return "\n".join(rows)


def main(argv):
    if len(argv) > 1 and argv[1] == "--wires":
        print(wire_report())
        return
    path = Path(argv[1]) if len(argv) > 1 else Path("spice/rtwo_line.spice")
    path.write_text(netlist())


if __name__ == "__main__":
    main(sys.argv)
