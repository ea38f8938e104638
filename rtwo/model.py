"""Frequency model of the ring from block runs of rtwo_core, against one whole-ring run.

`python3 -m rtwo.model` in a signoff command bench; prints f_ghz, f_transistor_ghz and f_error_pct.
"""
import cmath
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rtwo import line, ringrun, waves

# block runs: traveling waves at the line's level at rest and 0.1 V below it, in volts a
# conductor; the amplitudes grow by a step either way until the balance lies inside them
AMPLITUDES_V = (0.45, 0.6, 0.75)
AMPLITUDE_STEP_V = 0.15
AMPLITUDE_LIMITS_V = (0.15, 1.2)
DC_OFFSETS_V = (-0.1, 0.0)
DRIVE_HZ = line.FREQUENCY_HZ
SETTLE_PERIODS = 3
WINDOW_PERIODS = 5
WINDOWS = 3

# the harmonic balance's runs read shorter windows; its change of the loads moved by under
# 0.01 % of the prediction against windows of five periods
HARMONIC_WINDOW_PERIODS = 2

# The swing pumps charge into each slice's fine-control node, which then relaxes through its
# resistor for several ns. Each block run starts the node this far below vtune (volts per volt
# squared of amplitude) and the rest of its relaxation is extrapolated from three windows.
PUMP_V_PER_V2 = 0.18

# whole ring, read once the fine-control nodes have settled through the bench's 1 kohm
# (a time constant of about 10 ns): the frequency of the last 2 ns may differ from that of the
# 2 ns that start 10 ns before the end by at most 0.01 %
RING_AMPLITUDE_V = 0.55
RING_NS = 50
RING_WINDOW_S = 2e-9
RING_SPAN_S = 10e-9
RING_TOLERANCE = 1e-4

PERIOD_NODES = line.SPACING
PERIODS = line.NODES // PERIOD_NODES

# harmonics of the ring's wave, found by harmonic balance and driven in the block runs; a forward
# wave at a low harmonic sees the loaded line close to resonance
HARMONICS = (2, 3, 4, 5)
HARMONIC_TOLERANCE_V = 2e-3
HARMONIC_ITERATIONS = 10

# The first guess of a load at a harmonic (the fundamental's conductance, its susceptance scaled
# as a capacitance) can put the common-mode second harmonic on a false resonance of the line, so
# a step may move a harmonic by at most this part of the fundamental amplitude.
HARMONIC_STEP_LIMIT = 0.1


class ModelError(ValueError):
    """Block runs that cannot give a prediction."""


class BalanceOutside(ModelError):
    """The lap grows at every amplitude run (direction +1) or decays at every one (-1)."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


# line nodes that a block run drives

def driven_nodes():
    """Every line node that a core pin or a tap wire hangs on, keyed by node with its pins."""
    nodes = {}
    for pin, node in line.tap_map().items():
        nodes.setdefault(node, []).append(pin)
    return dict(sorted(nodes.items()))


def wave_phase(node):
    """Phase of a forward wave at a line node, against node 0."""
    return -math.pi * node / (line.NODES // 2)


# one block run

@dataclass
class BlockRun:
    """Fundamental admittance of the load at every driven node, and the line's net DC current.

    admittance[n] is the current drawn from node n over its voltage, both as phasors of the
    drive frequency; mean_current is the average current that the line sinks into the core
    (zero where the ring sits at its own level); harmonic_current[m][n] is the current drawn
    from node n at m times the drive frequency.
    """
    dc_v: float
    amplitude_v: float
    frequency_hz: float
    admittance: dict = field(default_factory=dict)
    mean_current_a: float = 0.0
    fine_v: float = float("nan")
    harmonic_current: dict = field(default_factory=dict)


def _checked_number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


def phasor(t, x, frequency, start, stop):
    """Fundamental of x over whole periods in [start, stop], as a complex amplitude.

    x(t) = Re(X exp(j w t)) gives X.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    period = 1 / frequency
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise ModelError(f"window [{start:g}, {stop:g}] s holds no whole period")
    stop = start + periods * period
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise ModelError(f"run covers [{t[0]:g}, {t[-1]:g}] s, not [{start:g}, {stop:g}] s")
    grid = np.linspace(start, stop, 64 * periods + 1)
    samples = np.interp(grid, t, x)
    rotor = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(samples * rotor, grid) / (stop - start), np.trapezoid(samples, grid) / (stop - start)


def relaxed(values, levels, floor=2e-4):
    """Values carried to where the fine-control level stops moving.

    values and levels are taken in three successive windows; the level's last two steps give
    its geometric decay, and the values follow the level linearly. Steps under floor volts, or
    steps that do not shrink in the same direction, leave the last window's values.
    """
    if len(values) != 3 or len(levels) != 3:
        raise ModelError(f"{len(values)} windows of values and {len(levels)} of levels, where three are needed")
    first, second = levels[1] - levels[0], levels[2] - levels[1]
    if abs(second) < floor or first * second <= 0 or abs(second) >= abs(first):
        return values[2], levels[2]
    ratio = second / first
    level = levels[2] + second * ratio / (1 - ratio)
    return values[2] + (values[2] - values[1]) * (level - levels[2]) / second, level


def read_block_run(path, dc_v, amplitude_v, frequency_hz, window_periods=WINDOW_PERIODS):
    """BlockRun from a wrdata table of time, the source current i_n of every driven node and the
    slices' fine-control levels fine_k.

    A source's current in ngspice runs into its positive node from the circuit, so the load
    draws -i_n.
    """
    try:
        table = waves.load_table(path)
    except waves.WaveError as error:
        raise ModelError(str(error)) from None
    t = table["time"]
    period = 1 / frequency_hz
    windows = [(SETTLE_PERIODS + window_periods * k) * period for k in range(WINDOWS)]
    windows = [(start, start + window_periods * period) for start in windows]

    fine = [name for name in table if name.startswith("fine")]
    if not fine:
        raise ModelError(f"{path}: no fine-control level")
    levels = [float(np.mean([phasor(t, table[name], frequency_hz, *window)[1] for name in fine])) for window in windows]

    run = BlockRun(dc_v, amplitude_v, frequency_hz)
    run.harmonic_current = {m: {} for m in HARMONICS}
    means = [0.0] * WINDOWS
    for node, pins in driven_nodes().items():
        name = f"i{node}"
        if name not in table:
            raise ModelError(f"{path}: no current of node {node}")
        voltage = amplitude_v * cmath.exp(1j * wave_phase(node))
        measured = [phasor(t, -table[name], frequency_hz, *window) for window in windows]
        run.admittance[node], _ = relaxed([current / voltage for current, _ in measured], levels)
        for m in HARMONICS:
            currents = [phasor(t, -table[name], m * frequency_hz, *window)[0] for window in windows]
            run.harmonic_current[m][node], _ = relaxed(currents, levels)
        if any(pin.startswith("drv") for pin in pins):
            means = [total + mean for total, (_, mean) in zip(means, measured)]
    mean, run.fine_v = relaxed(means, levels)
    run.mean_current_a = float(mean)
    return run


# the loaded line

def segment_matrix(frequency, resistance=line.R_SEGMENT_OHM, inductance=line.L_SEGMENT_H):
    omega = 2 * math.pi * frequency
    return np.array([[1, resistance + 1j * omega * inductance], [0, 1]], dtype=complex)


def shunt_matrix(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def node_admittance(node, loads, frequency, capacitance=line.C_NODE_F):
    """Line capacitance and measured load at a node, the load's susceptance scaled as a capacitance."""
    y = 1j * 2 * math.pi * frequency * capacitance
    load = loads.get(node)
    if load is not None:
        y += load.real + 1j * load.imag * frequency / load_frequency(loads)
    return y


def load_frequency(loads):
    return loads.get("frequency_hz", DRIVE_HZ)


def period_propagation(first_node, loads, frequency, **line_values):
    """Complex propagation gamma = alpha + j beta of the period of line nodes starting at first_node.

    The period's ABCD matrix M (shunt, then segment, for each node) gives cosh(gamma) = (A + D) / 2;
    the root with beta in (0, pi) is taken.
    """
    segment = segment_matrix(frequency, **{k: v for k, v in line_values.items() if k in ("resistance", "inductance")})
    capacitance = line_values.get("capacitance", line.C_NODE_F)
    matrix = np.identity(2, dtype=complex)
    for node in range(first_node, first_node + PERIOD_NODES):
        matrix = matrix @ shunt_matrix(node_admittance(node % line.NODES, loads, frequency, capacitance)) @ segment
    gamma = cmath.acosh((matrix[0, 0] + matrix[1, 1]) / 2)
    if gamma.imag < 0:
        gamma = -gamma
    return gamma


def lap_propagation(loads, frequency, **line_values):
    """Sum of gamma over the sixteen periods of the loop; a lap of the loop is a whole period
    of the wave, so the ring runs where its imaginary part is 2 pi and its real part is zero.
    """
    return sum(period_propagation(PERIOD_NODES * k, loads, frequency, **line_values) for k in range(PERIODS))


def lap_frequency(loads, guess=line.FREQUENCY_HZ, **line_values):
    """Frequency where one lap of the loaded loop turns the wave by 2 pi (secant search)."""
    def error(frequency):
        return lap_propagation(loads, frequency, **line_values).imag - 2 * math.pi

    f0, f1 = guess, guess * 1.01
    e0, e1 = error(f0), error(f1)
    for _ in range(40):
        if e1 == e0:
            break
        f0, f1, e0 = f1, f1 - e1 * (f1 - f0) / (e1 - e0), e1
        e1 = error(f1)
        if abs(f1 - f0) < 1e-6 * f1:
            return f1
    raise ModelError(f"lap search did not converge near {guess:g} Hz")


# balance

def run_loads(run):
    """A run's admittances with the frequency they were measured at, as the lap takes them."""
    loads = dict(run.admittance)
    loads["frequency_hz"] = run.frequency_hz
    return loads


def _blend(first, second, weight):
    """Loads of first moved by weight toward second (weight 1 gives second)."""
    loads = {}
    for key in first:
        if key == "frequency_hz":
            loads[key] = first[key]
        else:
            loads[key] = first[key] + weight * (second[key] - first[key])
    return loads


def dc_balance(low, high):
    """Loads and level where the core sinks no net DC current, by linear interpolation of two runs."""
    if high.dc_v == low.dc_v:
        raise ModelError("the two DC levels are the same")
    slope = (high.mean_current_a - low.mean_current_a) / (high.dc_v - low.dc_v)
    if slope == 0:
        raise ModelError("the core's DC current does not change with the level")
    level = low.dc_v - low.mean_current_a / slope
    weight = (level - low.dc_v) / (high.dc_v - low.dc_v)
    return level, _blend(run_loads(low), run_loads(high), weight)


@dataclass
class Prediction:
    frequency_hz: float
    amplitude_v: float
    dc_v: float
    attenuation: list


def predict(runs, guess=line.FREQUENCY_HZ, **line_values):
    """Frequency where the lap turns the wave by 2 pi at the amplitude where the lap neither grows nor decays.

    runs holds BlockRuns at two DC levels for each of three or more amplitudes.
    """
    expected = set(driven_nodes())
    by_amplitude = {}
    for run in runs:
        for value, what in ((run.dc_v, "DC level"), (run.amplitude_v, "amplitude"), (run.frequency_hz, "frequency")):
            _checked_number(value, what)
        missing = expected - set(run.admittance)
        if missing:
            raise ModelError(f"block run at {run.amplitude_v} V and {run.dc_v} V has no load at nodes {sorted(missing)}")
        by_amplitude.setdefault(run.amplitude_v, []).append(run)
    if len(by_amplitude) < 3:
        raise ModelError(f"{len(by_amplitude)} amplitudes, where the balance needs three")
    balanced = []
    for amplitude, pair in sorted(by_amplitude.items()):
        if len(pair) != 2:
            raise ModelError(f"{len(pair)} DC levels at {amplitude} V, where the balance needs two")
        low, high = sorted(pair, key=lambda run: run.dc_v)
        level, loads = dc_balance(low, high)
        balanced.append((amplitude, level, loads))

    frequency = guess
    for _ in range(20):
        attenuation = [lap_propagation(loads, frequency, **line_values).real for _, _, loads in balanced]
        amplitude, weight_index, weight = _zero_crossing([a for a, _, _ in balanced], attenuation)
        _, level0, loads0 = balanced[weight_index]
        _, level1, loads1 = balanced[weight_index + 1]
        loads = _blend(loads0, loads1, weight)
        level = level0 + weight * (level1 - level0)
        updated = lap_frequency(loads, frequency, **line_values)
        if abs(updated - frequency) < 1e-7 * frequency:
            return Prediction(updated, amplitude, level, attenuation)
        frequency = updated
    raise ModelError("frequency and amplitude balance did not settle together")


def _zero_crossing(amplitudes, attenuation):
    """Amplitude where attenuation crosses zero, with the interval and weight that hold it.

    The lap must grow at the smallest amplitude and decay at the largest, else the ring's
    amplitude lies outside the runs and the prediction fails.
    """
    for k, (a0, a1) in enumerate(zip(attenuation, attenuation[1:])):
        if a0 == 0:
            return amplitudes[k], k, 0.0
        if (a0 < 0) != (a1 < 0) or a1 == 0:
            weight = a0 / (a0 - a1)
            return amplitudes[k] + weight * (amplitudes[k + 1] - amplitudes[k]), k, weight
    raise BalanceOutside(f"the lap's attenuation {['%.3g' % a for a in attenuation]} does not cross zero "
                         f"between {amplitudes[0]} and {amplitudes[-1]} V", 1 if attenuation[-1] < 0 else -1)


# harmonics

def loop_matrix(frequency, resistance=line.R_SEGMENT_OHM, inductance=line.L_SEGMENT_H, capacitance=line.C_NODE_F):
    """Nodal admittance matrix of the bare loop of line nodes at one frequency."""
    omega = 2 * math.pi * frequency
    series = 1 / complex(resistance, omega * inductance)
    matrix = np.diag(np.full(line.NODES, 2 * series + 1j * omega * capacitance))
    for node in range(line.NODES):
        following = (node + 1) % line.NODES
        matrix[node, following] -= series
        matrix[following, node] -= series
    return matrix


def node_groups():
    """Driven nodes that carry a drive pin, and the tap nodes, whose loads are alike within each group."""
    nodes = driven_nodes()
    drive = [node for node, pins in nodes.items() if any(pin.startswith("drv") for pin in pins)]
    return [drive, [node for node in nodes if node not in drive]]


@dataclass
class Harmonics:
    """Harmonic voltages at every line node where the loop balances the loads, with the block run
    of the fundamental wave alone (base) and the last run with the harmonics in place (last).
    """
    frequency_hz: float
    voltages: dict
    base: BlockRun
    last: BlockRun
    steps: int


def harmonic_balance(run_with, frequency, amplitude, **line_values):
    """Voltages of HARMONICS at every line node such that the loop's currents carry the loads'.

    run_with(voltages) makes a block run of the fundamental wave with voltages[m][n] added at each
    driven node n, or with none, and returns its BlockRun. At harmonic m the loop's nodal matrix
    Y_m must meet the loads' currents, Y_m V_m + I_m(V) = 0. Each Newton step takes every load's
    admittance at m from the secant of the step before, averaged over its group of nodes, and
    at first from the fundamental run.
    """
    nodes = list(driven_nodes())
    matrices = {m: loop_matrix(m * frequency, **line_values) for m in HARMONICS}
    base = run_with(None)
    jacobian = {}
    for m in HARMONICS:
        jacobian[m] = np.zeros(line.NODES, dtype=complex)
        for node in nodes:
            load = base.admittance[node]
            jacobian[m][node] = load.real + 1j * m * load.imag
    voltages = {m: np.zeros(line.NODES, dtype=complex) for m in HARMONICS}
    current = base
    for step in range(1, HARMONIC_ITERATIONS + 1):
        updated = {}
        for m in HARMONICS:
            drawn = np.zeros(line.NODES, dtype=complex)
            for node in nodes:
                drawn[node] = current.harmonic_current[m][node]
            move = -np.linalg.solve(matrices[m] + np.diag(jacobian[m]), matrices[m] @ voltages[m] + drawn)
            largest = np.max(np.abs(move))
            if largest > HARMONIC_STEP_LIMIT * amplitude:
                move *= HARMONIC_STEP_LIMIT * amplitude / largest
            updated[m] = voltages[m] + move
        change = max(np.max(np.abs(updated[m] - voltages[m])) for m in HARMONICS)
        result = run_with({m: {node: updated[m][node] for node in nodes} for m in HARMONICS})

        # secant of each group's loads over this step
        for m in HARMONICS:
            for group in node_groups():
                moved = np.array([updated[m][node] - voltages[m][node] for node in group])
                drawn = np.array([result.harmonic_current[m][node] - current.harmonic_current[m][node] for node in group])
                power = np.sum(np.abs(moved) ** 2)
                if power > len(group) * 1e-6:
                    jacobian[m][group] = np.sum(drawn * np.conj(moved)) / power
        voltages, current = updated, result
        if change < HARMONIC_TOLERANCE_V:
            return Harmonics(frequency, voltages, base, current, step)
    raise ModelError(f"harmonic balance still moved {1000 * change:.1f} mV after {HARMONIC_ITERATIONS} steps")


def with_harmonics(run, harmonics):
    """A block run with the change that the harmonics make at the balance added to its loads and DC
    current. The change of susceptance is carried as a capacitance from the harmonic runs' frequency.
    """
    scale = run.frequency_hz / harmonics.frequency_hz
    corrected = BlockRun(run.dc_v, run.amplitude_v, run.frequency_hz, fine_v=run.fine_v)
    for node, load in run.admittance.items():
        change = harmonics.last.admittance[node] - harmonics.base.admittance[node]
        corrected.admittance[node] = load + change.real + 1j * change.imag * scale
    corrected.mean_current_a = run.mean_current_a + harmonics.last.mean_current_a - harmonics.base.mean_current_a
    return corrected


def error_pct(model_hz, transistor_hz):
    """Magnitude of the model's frequency error against the transistors, in percent."""
    model_hz = _checked_number(model_hz, "model frequency")
    transistor_hz = _checked_number(transistor_hz, "transistor frequency")
    if model_hz <= 0 or transistor_hz <= 0:
        raise ModelError("a frequency is not positive")
    return abs(model_hz / transistor_hz - 1) * 100


# decks

def core_subckt(netlist):
    """Rows of the rtwo_core subcircuit in a netlist, with continuation lines joined."""
    rows, inside = [], False
    for row in Path(netlist).read_text().splitlines():
        words = row.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "rtwo_core":
            inside = True
        elif inside and words[0].lower() == ".ends":
            return rows
        elif inside and row.startswith("+") and rows:
            rows[-1] += " " + row[1:]
        elif inside:
            rows.append(row)
    raise ModelError(f"{netlist}: no complete rtwo_core subcircuit")


def fine_nodes(netlist):
    """The slices' fine-control nodes inside rtwo_core: the far end of every vtune resistor,
    or each varactor_slice's own fine node where the core is the schematic.
    """
    nodes = []
    for row in core_subckt(netlist):
        words = row.split()
        lowered = [word.lower() for word in words]
        if any(word.startswith("sky130_fd_pr__res_high_po") for word in lowered) and "vtune" in lowered[1:3]:
            nodes.append(words[2] if lowered[1] == "vtune" else words[1])
        elif "varactor_slice" in lowered:
            nodes.append(f"{words[0]}.fine")
    if len(nodes) != line.CELLS:
        raise ModelError(f"{netlist}: {len(nodes)} fine-control nodes in rtwo_core, not {line.CELLS}")
    return nodes


def core_includes():
    """Models and cells from signoff, and the levels of the project that the core's benches need."""
    netlist = ringrun.environment("SIGNOFF_NETLIST")
    includes = [ringrun.environment("SIGNOFF_HEADER"), netlist]
    supplied = ringrun.supplied_cells(netlist)
    for level in ("spice/rtwo_line.spice", "spice/divider.spice"):
        if not ringrun.supplied_cells(ringrun.ROOT / level) & supplied:
            includes.append(str(ringrun.ROOT / level))
    return [f".include {path}" for path in includes]


def core_rows():
    """rtwo_core with its drive pins on line nodes l<n>, each tap pin through its wire from its tap
    node, and the tap buffer and divider as its load, as in rtwo.
    """
    pins = line.tap_map()
    rows = []
    for pin, node in pins.items():
        if not pin.startswith("drv"):
            rows.append(f"xw{pin} l{node} w{pin} 0 tap_wire_{line.WIRE_KINDS[pin[:3]]}")
    rows.append("xcore " + " ".join("0" if net == "vss" else net for net in line.core_nets()) + " rtwo_core")
    rows += [
        "cw_tap_a tap_a 0 10f",
        "cw_tap_b tap_b 0 10f",
        "xbuffer vdd 0 tap_a tap_b clk_p clk_n clk_div tap_buffer",
        "cw_clk_div clk_div 0 5f",
        "xdivider vdd 0 clk_div clk_div4 divider",
        "cload_p clk_p 0 50f",
        "cload_n clk_n 0 50f",
        "cload_div clk_div4 0 50f",
    ]
    return rows


def block_deck(settings, dc_v, amplitude_v, frequency_hz, name, stop_s, harmonics=None):
    """rtwo_core with every driven node held on a forward wave, each tap pin through its wire.

    harmonics[m][n], where given, is the phasor of harmonic m added at node n by a source in series.
    """
    netlist = ringrun.environment("SIGNOFF_NETLIST")
    rows = [f"{name}: rtwo_core on a forward wave of {amplitude_v} V at {dc_v:.4f} V"] + core_includes()
    rows += [
        settings.params(),
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=10",
        # held at the pin, so the slices' control nodes settle within the run
        "vtune_source vtune 0 {tune_volts}",
    ]
    for bit in range(3):
        rows.append(f"vcoarse{bit} coarse{bit} 0 {{bit{bit}*vdd}}")

    # wave sources
    for node in driven_nodes():
        phase_deg = 90 + math.degrees(wave_phase(node))
        added = [(m, harmonics[m][node]) for m in sorted(harmonics)] if harmonics else []
        ground = f"h{node}_{added[0][0]}" if added else "0"
        rows.append(f"vl{node} l{node} {ground} sin({dc_v:.6f} {amplitude_v} {frequency_hz:.6g} 0 0 {phase_deg:.4f})")
        for k, (m, value) in enumerate(added):
            after = f"h{node}_{added[k + 1][0]}" if k + 1 < len(added) else "0"
            phase_deg = 90 + math.degrees(cmath.phase(value))
            rows.append(f"vl{node}_{m} h{node}_{m} {after} sin(0 {abs(value):.6g} {m * frequency_hz:.8g} 0 0 {phase_deg:.4f})")
    rows += core_rows()

    # fine-control nodes start below vtune by what the swing will pump into them
    fine = fine_nodes(netlist)
    start = settings.tune_volts - PUMP_V_PER_V2 * amplitude_v ** 2
    rows += [f".ic v(xcore.{node})={start:.6f}" for node in fine]

    currents = " ".join(f"i(vl{node})" for node in driven_nodes())
    currents += " " + " ".join(f"v(xcore.{node})" for node in fine)
    lets = "\n".join(f"let i{node} = i(vl{node})" for node in driven_nodes())
    lets += "\n" + "\n".join(f"let fine{k} = v(xcore.{node})" for k, node in enumerate(fine))
    names = " ".join(f"i{node}" for node in driven_nodes()) + " " + " ".join(f"fine{k}" for k in range(len(fine)))
    rows.append(f"""
.control
save {currents}
tran 1p {math.ceil(stop_s * 1e13 - 1e-3) / 1e4:.4f}n 0 2p
{lets}
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {name}.txt {names}
.endc
.end
""")
    return "\n".join(rows)


def line_level(settings, folder):
    """DC level of the line at the ring's operating point."""
    op = ringrun.operating_point(settings, folder, "model_op")
    levels = [op.get(f"v(xdut.l{n})") for n in range(line.NODES)]
    if None in levels:
        raise ModelError("operating point lacks a line node")
    return sum(levels) / len(levels)


def block_run(settings, folder, name, dc, amplitude, frequency_hz=DRIVE_HZ, harmonics=None,
              window_periods=WINDOW_PERIODS):
    """One block run, simulated and read."""
    stop = (SETTLE_PERIODS + WINDOWS * window_periods) / frequency_hz
    ringrun.run_ngspice(block_deck(settings, dc, amplitude, frequency_hz, name, stop, harmonics), folder, name)
    return read_block_run(Path(folder) / f"{name}.txt", dc, amplitude, frequency_hz, window_periods)


def block_pair(settings, folder, level, amplitude, frequency_hz=DRIVE_HZ):
    """Block runs at one amplitude and every DC level."""
    runs = []
    for offset in DC_OFFSETS_V:
        name = f"block_a{int(round(amplitude * 1000))}_d{int(round(offset * 1000)):+d}".replace("+", "p").replace("-", "m")
        runs.append(block_run(settings, folder, name, level + offset, amplitude, frequency_hz))
    return runs


def balanced_prediction(settings, folder, level, runs=None, harmonics=None):
    """Prediction from block runs, with amplitudes added a step beyond the ends until the balance lies inside.

    runs already made are used again; with harmonics, every run takes their change (with_harmonics).
    """
    if runs is None:
        runs = [run for amplitude in AMPLITUDES_V for run in block_pair(settings, folder, level, amplitude)]
    amplitudes = sorted({run.amplitude_v for run in runs})
    while True:
        try:
            return predict([with_harmonics(run, harmonics) for run in runs] if harmonics else runs), runs
        except BalanceOutside as outside:
            amplitude = round((amplitudes[-1] if outside.direction > 0 else amplitudes[0])
                              + outside.direction * AMPLITUDE_STEP_V, 6)
            if not AMPLITUDE_LIMITS_V[0] <= amplitude <= AMPLITUDE_LIMITS_V[1]:
                raise
            print(f"model: {outside}; adding {amplitude} V", file=sys.stderr)
            amplitudes = sorted(amplitudes + [amplitude])
            runs += block_pair(settings, folder, level, amplitude)


def balance_harmonics(settings, folder, fundamental):
    """Harmonic balance at the amplitude, level and frequency of the fundamental's prediction."""
    steps = []

    def run_with(voltages):
        name = f"harmonic_{len(steps)}"
        steps.append(name)
        return block_run(settings, folder, name, fundamental.dc_v, fundamental.amplitude_v,
                         fundamental.frequency_hz, voltages, HARMONIC_WINDOW_PERIODS)

    return harmonic_balance(run_with, fundamental.frequency_hz, fundamental.amplitude_v)


def transistor_frequency(settings, folder):
    table = ringrun.wave_run(settings, folder, "model_ring", RING_AMPLITUDE_V, 1, RING_NS)
    t = waves.column(table, "time")
    d0 = waves.differentials(table)[0]
    f, drift, settled = waves.settled_frequency(t, d0, RING_WINDOW_S, RING_TOLERANCE, span=RING_SPAN_S)
    if not settled:
        raise ModelError(f"whole ring did not settle in {RING_NS} ns (drift {drift:.2e} over the last {RING_SPAN_S * 1e9:g} ns)")
    return f


def main():
    folder = ringrun.environment("SIGNOFF_DIR")
    settings = ringrun.Settings()
    try:
        level = line_level(settings, folder)
        fundamental, runs = balanced_prediction(settings, folder, level)
        harmonics = balance_harmonics(settings, folder, fundamental)
        prediction, runs = balanced_prediction(settings, folder, level, runs, harmonics)
        transistor = transistor_frequency(settings, folder)
        error = error_pct(prediction.frequency_hz, transistor)
    except (ModelError, ringrun.RunError, waves.WaveError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    print(f"model: line level {level:.4f} V at rest, balance at {prediction.dc_v:.4f} V and "
          f"{prediction.amplitude_v:.4f} V a conductor; lap attenuation {prediction.attenuation}", file=sys.stderr)
    drive = node_groups()[0]
    largest = {m: max(abs(harmonics.voltages[m][node]) for node in drive) for m in HARMONICS}
    print(f"model: fundamental alone {fundamental.frequency_hz / 1e9:.5f} GHz at {fundamental.amplitude_v:.4f} V; "
          f"harmonics at the drive nodes after {harmonics.steps} steps up to "
          + ", ".join(f"{1000 * value:.1f} mV ({m})" for m, value in largest.items()), file=sys.stderr)
    print(f"f_ghz = {prediction.frequency_hz / 1e9:.5f}")
    print(f"f_fundamental_ghz = {fundamental.frequency_hz / 1e9:.5f}")
    print(f"f_transistor_ghz = {transistor / 1e9:.5f}")
    print(f"f_error_pct = {error:.4f}")
    print(f"amp_balance_v = {prediction.amplitude_v:.4f}")
    print(f"dc_balance_v = {prediction.dc_v:.4f}")
    print(f"harmonic_steps = {harmonics.steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
