"""Phase-noise estimate of the ring: impulse sensitivity from pulse injection, device densities from .noise.

`python3 -m rtwo.noise` in a signoff command bench; prints pn_1mhz_dbc, the same with a noiseless vtune
source (pn_quiet_1mhz_dbc) and each contribution.
The result is an estimate: ngspice has no periodic noise analysis, so the densities come from
.noise with the core frozen at instants of a forward wave.
"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rtwo import line, model, ringrun, tune, waves

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6

# injection run: settling, then pulses of charge at sixteen phases a node, five amplitude
# relaxation times apart and a quiet span after that in which the phase is read
PULSES = 16
SETTLE_NS = 30.0
QUIET_NS = 2.0
RELAXATION_TIMES = 5
PULSE_PS = 10.0
RING_AMPLITUDE_V = 0.55
WINDOW_NS = 2.0
GUARD_NS = 0.05
INSTANTS = 2

# Successive pulses on a node advance 0.382 of a cycle (the golden section), so the sixteen
# phases stay spread over the cycle although the ring's period is known to only about 0.1 %
# (0.014 of a cycle over the 14 periods between pulses) when they are placed; the phases are
# read back from the run.
ADVANCE = (3 - math.sqrt(5)) / 2
LARGEST_GAP = 3 / PULSES

# The fine-control nodes settle through the vtune source for about 20 ns and move the period by
# about 0.1 % meanwhile, which scattered the phases at ss_cold when the period was read at 10 ns,
# so the free-running run lasts as long as the injection run settles.
PRERUN_NS = SETTLE_NS

# Pulses carry 5 % of the node's charge swing (a position's loaded capacitance, or about 100 fF
# of gates and drains at a stack node, times a swing of 1.1 V), because 1 % left steps of 1e-4
# to 1e-3 rad, near the floor of the phase fit.
LINE_CHARGE_C = 0.05 * ringrun.C_POSITION_F * 2 * RING_AMPLITUDE_V
STACK_CHARGE_C = 0.05 * 100e-15 * 2 * RING_AMPLITUDE_V

# bench source of vtune
TUNE_SOURCE_OHM = 1e3


class NoiseError(ValueError):
    """Runs that cannot give an estimate."""


# reading the phase of a run

@dataclass
class Fit:
    """Rising crossings of a window as t = reference + period * (index + offset)."""
    reference_s: float
    period_s: float
    residual_s: float


def fit_phase(t, signals, start, stop):
    """Line through the rising zero crossings of signals in [start, stop].

    signals holds (values, offset) pairs, where offset is the fraction of a period by which a
    signal lags the first one (position k of the ring lags position 0 by k/16).
    """
    first, first_offset = signals[0]
    if first_offset != 0:
        raise NoiseError("the first signal must be the reference, with offset 0")
    try:
        crossings = waves.rising_crossings(t, first, 0.0)
    except waves.WaveError as error:
        raise NoiseError(str(error)) from None
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 3:
        raise NoiseError(f"{len(crossings)} rising crossings in [{start:g}, {stop:g}] s")
    period = float(np.median(np.diff(crossings)))
    origin = crossings[0]

    index, times = [], []
    for values, offset in signals:
        found = waves.rising_crossings(t, values, 0.0)
        found = found[(found >= start) & (found <= stop)]
        for crossing in found:
            count = round((crossing - origin) / period - offset)
            index.append(count + offset)
            times.append(crossing)
    index, times = np.array(index), np.array(times)
    slope, intercept = np.polyfit(index, times, 1)
    residual = float(np.sqrt(np.mean((times - (intercept + slope * index)) ** 2)))
    return Fit(float(intercept), float(slope), residual)


def pulses(t, current, expected, min_charge=None):
    """Centre times and charges of the current pulses in a run; a count other than expected fails."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or len(t) < 2:
        raise NoiseError("injected current and time do not match")
    peak = np.max(np.abs(current))
    if not peak > 0:
        raise NoiseError("no injected pulse in the run")
    inside = np.abs(current) > 0.05 * peak
    edges = np.flatnonzero(np.diff(inside.astype(int)))
    starts = list(edges[::2] + 1) if not inside[0] else [0] + list(edges[1::2] + 1)
    stops = list(edges[1::2] + 1) if not inside[0] else list(edges[::2] + 1)
    found = []
    for begin, end in zip(starts, stops):
        span = slice(max(begin - 1, 0), end + 1)
        charge = float(np.trapezoid(current[span], t[span]))
        centre = float(np.trapezoid(current[span] * t[span], t[span]) / charge)
        found.append((centre, charge))
    if len(found) != expected:
        raise NoiseError(f"{len(found)} injected pulses where {expected} were placed")
    charges = np.array([charge for _, charge in found])
    if np.any(np.abs(charges - charges.mean()) > 0.05 * abs(charges.mean())):
        raise NoiseError("injected pulses carry unequal charge")
    if min_charge is not None and abs(charges.mean()) < min_charge:
        raise NoiseError(f"injected charge {charges.mean():.3g} C is below {min_charge:.3g} C")
    return found


@dataclass
class Step:
    phase: float
    charge_c: float
    step_rad: float

    @property
    def sensitivity(self):
        return self.step_rad / self.charge_c


DRIFT_DEGREE = 12


def crossing_table(t, signals):
    """Rising crossings of every signal as (time, cycle count plus the signal's offset, signal index).

    Cycles are counted on the first signal, so a slow drift of the period cannot slip a count.
    """
    try:
        reference = waves.rising_crossings(t, signals[0][0], 0.0)
    except waves.WaveError as error:
        raise NoiseError(str(error)) from None
    rows = []
    for position, (values, offset) in enumerate(signals):
        found = waves.rising_crossings(t, values, 0.0)
        cycle = np.arange(len(found)) if position == 0 else np.searchsorted(reference, found, side="right") - 1
        for time, count in zip(found, cycle):
            if count >= 0:
                rows.append((time, count + offset, position))
    return np.array(rows)


def fit_steps(t, signals, centres, quiet_after, guard=GUARD_NS * 1e-9, lead=WINDOW_NS * 1e-9, degree=DRIFT_DEGREE):
    """Phase steps at the pulse centres against the run's own free-running phase.

    The crossings of every signal in the quiet spans (from quiet_after past each pulse to guard
    before the next, and lead before the first) are fitted by one smooth polynomial in the cycle
    count (the free-running phase, drifting slowly), a constant offset for each signal, and a
    jump at every pulse. Returns the steps (rad), the pulse phases (rad, 0 at a rising crossing of
    the first signal) and the fit's residual (s).
    """
    table = crossing_table(t, signals)
    times, counts, positions = table[:, 0], table[:, 1], table[:, 2].astype(int)
    spans = [(centres[0] - lead, centres[0] - guard)]
    spans += [(centre + quiet_after, following - guard) for centre, following in zip(centres, list(centres[1:]) + [t[-1]])]
    keep = np.zeros(len(times), dtype=bool)
    for begin, end in spans:
        if end - begin < 2 * (times[1] - times[0] if len(times) > 1 else 0):
            raise NoiseError(f"quiet span [{begin:g}, {end:g}] s is too short")
        inside = (times >= begin) & (times <= end)
        if np.count_nonzero(positions[inside] == 0) < 3:
            raise NoiseError(f"quiet span [{begin:g}, {end:g}] s holds too few cycles")
        keep |= inside
    times, counts, positions = times[keep], counts[keep], positions[keep]

    middle, half = (counts.max() + counts.min()) / 2, (counts.max() - counts.min()) / 2
    scaled = (counts - middle) / half
    columns = [np.polynomial.chebyshev.chebval(scaled, np.eye(degree + 1)[d]) for d in range(degree + 1)]
    columns += [(positions == k).astype(float) for k in range(1, len(signals))]
    columns += [(times > centre).astype(float) for centre in centres]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = float(np.sqrt(np.mean((times - matrix @ solution) ** 2)))
    drift = solution[:degree + 1]
    jumps = solution[len(solution) - len(centres):]

    def smooth(count):
        return np.polynomial.chebyshev.chebval((count - middle) / half, drift)

    steps, phases = [], []
    for k, centre in enumerate(centres):
        # cycle count at the pulse, by Newton on the smooth phase with the earlier jumps added
        before = sum(jumps[:k])
        count = counts[np.argmin(np.abs(times - centre))]
        for _ in range(20):
            period = (smooth(count + 1e-3) - smooth(count - 1e-3)) / 2e-3
            count -= (smooth(count) + before - centre) / period
        phases.append(2 * math.pi * (count % 1.0))
        steps.append(-2 * math.pi * jumps[k] / period)
    return steps, phases, residual


def phase_steps(t, signals, injected, quiet_after, expected=PULSES):
    """Step of every pulse against the run's own free-running phase, with the fit's residual.

    injected is one current, or a list of currents into several nodes that took turns; the
    result is then a list of steps for each.
    """
    currents = injected if isinstance(injected, list) else [injected]
    found = [pulses(t, current, expected) for current in currents]
    ordered = sorted((centre, charge, source) for source, pairs in enumerate(found) for centre, charge in pairs)
    steps, phases, residual = fit_steps(t, signals, [centre for centre, _, _ in ordered], quiet_after)
    by_source = [[] for _ in currents]
    for (_, charge, source), phase, step in zip(ordered, phases, steps):
        by_source[source].append(Step(phase, charge, step))
    return (by_source if isinstance(injected, list) else by_source[0]), residual


# impulse sensitivity against phase

def periodic(steps, largest_gap=LARGEST_GAP):
    """Sensitivity h (rad/C) as a function of phase, linear between the measured phases.

    Phases that leave a gap wider than largest_gap of a cycle fail.
    """
    ordered = sorted(steps, key=lambda step: step.phase)
    phases = np.array([step.phase for step in ordered])
    values = np.array([step.sensitivity for step in ordered])
    gaps = np.diff(np.append(phases, phases[0] + 2 * math.pi)) if len(phases) else np.array([2 * math.pi])
    if gaps.max() > 2 * math.pi * largest_gap:
        raise NoiseError(f"the pulses leave {gaps.max() / (2 * math.pi):.3f} of a cycle without a phase")
    wrapped_phases = np.concatenate([phases - 2 * math.pi, phases, phases + 2 * math.pi])
    wrapped_values = np.concatenate([values, values, values])

    def sensitivity(theta):
        return np.interp(np.mod(theta, 2 * math.pi), wrapped_phases, wrapped_values)

    return sensitivity


def rms(function, points=256):
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    return float(np.sqrt(np.mean(function(theta) ** 2)))


def mean(function, points=256):
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    return float(np.mean(function(theta)))


# phase noise of stationary and cyclostationary sources

def white_dbc(h_squared_density, offset_hz=OFFSET_HZ):
    """L at offset_hz of a white source given as the cycle mean of h^2 S (rad^2/s^2/Hz)."""
    omega = 2 * math.pi * offset_hz
    value = h_squared_density / (2 * omega ** 2)
    if not value > 0:
        raise NoiseError(f"a noise term is not positive: {value}")
    return 10 * math.log10(value)


def fm_dbc(slope_hz_per_v, voltage_density_v2, offset_hz=OFFSET_HZ):
    """L at offset_hz of a voltage noise on a control with the given tuning slope (small-index FM)."""
    value = slope_hz_per_v ** 2 * voltage_density_v2 / (2 * offset_hz ** 2)
    if not value > 0:
        raise NoiseError(f"a noise term is not positive: {value}")
    return 10 * math.log10(value)


def power_sum_dbc(terms):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def estimates(terms, fine, quiet):
    """The estimate with the bench's vtune source (fine-control term fine) and with a noiseless one
    (quiet), over the other terms (dBc/Hz by name, without the fine-control term).
    """
    if "pn_fine_control_dbc" in terms:
        raise NoiseError("the other terms already hold the fine-control term")
    others = list(terms.values())
    return power_sum_dbc(others + [fine]), power_sum_dbc(others + [quiet])


def line_resistance_density(sensitivity, frequency, temperature_k, resistance=line.R_SEGMENT_OHM,
                            inductance=line.L_SEGMENT_H):
    """Cycle mean of h^2 S of the line's series resistors.

    Each segment's thermal voltage drives 4kTR/|R + jwL|^2 of current out of one node and into
    the next, so it counts with the difference of the two nodes' sensitivities.
    """
    omega = 2 * math.pi * frequency
    density = 4 * BOLTZMANN * temperature_k * resistance / abs(complex(resistance, omega * inductance)) ** 2
    total = 0.0
    for node in range(line.NODES):
        def difference(theta, node=node):
            return sensitivity(theta - node_phase(node + 1)) - sensitivity(theta - node_phase(node))
        total += rms(difference) ** 2 * density
    return total


def node_phase(node):
    """How far a line node's wave lags node 0, in radians."""
    return math.pi * node / (line.NODES // 2)


def fine_control_density(temperature_k, slice_ohm, source_ohm=TUNE_SOURCE_OHM):
    """Voltage noise that the varactors of the ring see together from the fine control: the
    source is common to all slices, and the eight slice resistors are independent, so each counts
    an eighth. A noiseless source is source_ohm = 0.
    """
    return 4 * BOLTZMANN * temperature_k * (source_ohm + slice_ohm / line.CELLS)


def fine_control_dbc(slope_hz_per_v, temperature_k, slice_ohm, source_ohm=TUNE_SOURCE_OHM):
    """Fine-control term at OFFSET_HZ through the ring's tuning slope; a missing or falling slope fails."""
    if slope_hz_per_v is None or not slope_hz_per_v > 0:
        raise NoiseError(f"the tuning slope is not positive: {slope_hz_per_v}")
    return fm_dbc(slope_hz_per_v, fine_control_density(temperature_k, slice_ohm, source_ohm))


# the core's devices

@dataclass
class Device:
    """One kit device of the core, flattened, with its terminals in the core's own net names."""
    path: str
    model: str
    nets: list
    parameters: str = ""

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet" if "nfet" in self.model else "res"


def _subckts(netlist):
    """Every subcircuit of a netlist: name -> (ports, rows), continuation lines joined."""
    found, current = {}, None
    for row in Path(netlist).read_text().splitlines():
        words = row.split()
        if not words or row.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and row.startswith("+"):
            rows = found[current][1]
            if rows:
                rows[-1] += " " + row[1:]
            else:
                found[current][0].extend(word.lower() for word in words[1:] if "=" not in word)
        elif current is not None:
            found[current][1].append(row)
    return found


def core_devices(netlist):
    """Kit devices of rtwo_core, flattened through the project's own subcircuits."""
    subckts = _subckts(netlist)
    if "rtwo_core" not in subckts:
        raise NoiseError(f"{netlist}: no rtwo_core subcircuit")
    devices = []

    def expand(name, prefix, mapping):
        _, rows = subckts[name]
        for row in rows:
            words = row.split()
            named = [k for k, word in enumerate(words) if "=" in word]
            parameters = " ".join(words[named[0]:]) if named else ""
            words = words[:named[0]] if named else words
            if not words or not words[0].lower().startswith("x"):
                continue
            instance, nets, cell = words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()
            nets = [mapping.get(net, net if net in ("vss", "vdd", "0") else prefix + net) for net in nets]
            if cell.startswith("sky130_fd_pr__"):
                devices.append(Device(prefix + instance, cell, nets, parameters))
            elif cell in subckts:
                ports = subckts[cell][0]
                if len(ports) != len(nets):
                    raise NoiseError(f"{prefix}{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
                expand(cell, f"{prefix}{instance}.", dict(zip(ports, nets)))
            else:
                raise NoiseError(f"{prefix}{instance}: no subcircuit {cell}")

    ports = subckts["rtwo_core"][0]
    expand("rtwo_core", "", {port: port for port in ports})
    return devices


def classify(device):
    """Group of a core device for the printed contributions."""
    if device.kind == "res":
        return "fine_resistor" if "res_high_po" in device.model else "amplifier"
    drain, gate, source = device.nets[:3]
    if re.fullmatch(r"(trg|pre)_[ab]\d", gate):
        return "amplifier"
    if re.fullmatch(r"drv_[ab]\d", gate):
        return "varactor" if drain == source and drain not in ("vdd", "vss") else "load"
    if any("cbus" in net or re.fullmatch(r"coarse\d", net) for net in device.nets) or "coarse" in device.path:
        return "coarse_driver"
    return "other"


def stack_nodes(devices):
    """The two inner nodes of each amplifier, keyed by its drive pin (drv_a0 ...): (pfet side, nfet side)."""
    found = {}
    for device in devices:
        if device.kind == "res":
            continue
        drain, gate, source = device.nets[:3]
        match = re.fullmatch(r"trg_([ab]\d)", gate)
        if not match:
            continue
        drive = f"drv_{match[1]}"
        if drive not in (drain, source):
            raise NoiseError(f"{device.path}: trigger device of {drive} does not reach it")
        inner = source if drain == drive else drain
        side = 0 if device.kind == "pfet" else 1
        found.setdefault(drive, [None, None])[side] = inner
    if len(found) != 2 * line.CELLS or any(None in pair for pair in found.values()):
        raise NoiseError(f"{len(found)} amplifiers with both stack nodes, not {2 * line.CELLS}")
    return {drive: tuple(pair) for drive, pair in sorted(found.items())}


# runs

def measured_vectors(drive_nodes, stacks):
    vectors = [f"v(xdut.l{node})" for node in drive_nodes]
    for upper, lower in stacks.values():
        vectors += [f"v(xdut.xring.xcore.{upper})", f"v(xdut.xring.xcore.{lower})"]
    return vectors


def measure_rows(instants, drive_nodes, stacks):
    """.meas rows that read every forced node at each instant of the injection run."""
    rows = []
    for k, instant in enumerate(instants):
        for node in drive_nodes:
            rows.append(f".meas tran m{k}_l{node} find v(xdut.l{node}) at={instant:.6e}")
        for drive, (upper, lower) in stacks.items():
            rows.append(f".meas tran m{k}_{drive}_p find v(xdut.xring.xcore.{upper}) at={instant:.6e}")
            rows.append(f".meas tran m{k}_{drive}_n find v(xdut.xring.xcore.{lower}) at={instant:.6e}")
    return rows


def read_measures(log_text, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise NoiseError(f"no value of {name} in the injection run")
        try:
            values[name] = float(match[1])
        except ValueError:
            raise NoiseError(f"{name} = {match[1]} is not a number") from None
    return values


def pulse_source(node, charge, settle_s, spacing_s, period_s, count=PULSES, width_s=PULSE_PS * 1e-12,
                 name="inject", stride=1, first=0, advance=1 / PULSES):
    """Triangular current pulses of the given charge into node, each advance of a period later in
    the cycle than the one before; the current runs through v<name>, so a run can read it back.
    With stride, the pulses take every stride-th slot from slot first, so several nodes can share
    one run.
    """
    points = ["0 0"]
    height = 2 * charge / width_s
    for k in range(count):
        start = settle_s + (first + k * stride) * spacing_s + ((k * advance) % 1.0) * period_s
        points += [f"{start:.6e} 0", f"{start + width_s / 2:.6e} {height:.6e}", f"{start + width_s:.6e} 0"]
    return [f"i{name} 0 {name} pwl({' '.join(points)})", f"v{name} {name} {node} 0"]


def free_running(settings, folder):
    """Period, fundamental amplitude and mean of position 0 at the end of a run of PRERUN_NS."""
    table = ringrun.wave_run(settings, folder, "free_running", RING_AMPLITUDE_V, 1, PRERUN_NS)
    t = waves.column(table, "time")
    window = WINDOW_NS * 1e-9
    d0 = waves.differentials(table)[0]
    period = 1 / waves.frequency(t, d0, t[-1] - window, t[-1])
    stop = t[-1] - 0.1e-9
    begin = stop - math.floor(WINDOW_NS * 1e-9 / period) * period
    value, level = model.phasor(t, table["l0"], 1 / period, begin, stop)
    return period, abs(value), float(level)


def relaxation_time(folder, settings, amplitude, level, period):
    """Amplitude relaxation time from the model's lap at the ring's amplitude and 15 % above.

    The wave's amplitude changes by exp(-alpha) a lap and a lap takes one period, so a small
    departure decays with T / (A d(alpha)/dA).
    """
    attenuation = []
    amplitudes = (amplitude, 1.15 * amplitude)
    for value in amplitudes:
        loads = model.run_loads(model.block_run(settings, folder, f"relax_a{int(round(value * 1000))}", level, value))
        attenuation.append(model.lap_propagation(loads, model.lap_frequency(loads)).real)
    return relaxation_from_lap(period, amplitudes, attenuation)


def relaxation_from_lap(period, amplitudes, attenuation):
    """T / (A d(alpha)/dA) from the lap's attenuation at two amplitudes, the first the ring's own."""
    slope = abs(attenuation[1] - attenuation[0]) / (amplitudes[1] - amplitudes[0])
    if not slope > 0:
        raise NoiseError("the lap's attenuation does not change with amplitude")
    return period / (amplitudes[0] * slope)


def whole_periods(spacing_s, period_s):
    return round(spacing_s / period_s) * period_s


def injection_run(settings, folder, name, targets, period, spacing, extra=(), keep=()):
    """Ring from a forward wave with PULSES charge pulses into each target node, one node after
    the other, after SETTLE_NS; returns the table, with the current into target k as column
    injected_k.
    """
    rows = []
    for k, (node, charge) in enumerate(targets):
        rows += pulse_source(node, charge, SETTLE_NS * 1e-9, spacing, period, name=f"inject{k}",
                             first=k * PULSES, advance=ADVANCE)
    stop = (SETTLE_NS * 1e-9 + len(targets) * PULSES * spacing) * 1e9
    probes = {f"injected_{k}": f"i(vinject{k})" for k in range(len(targets))}
    return ringrun.wave_run(settings, folder, name, RING_AMPLITUDE_V, 1, stop, extra=rows + list(extra),
                            probes=probes, keep=keep)


def ring_signals(table):
    """The eight position differentials, each with the fraction of a period that it lags position 0."""
    return [(difference, k / (2 * line.CELLS)) for k, difference in enumerate(waves.differentials(table))]


def noise_deck(settings, name, values, weights, stacks, instant, extra=(), section="carrier", frequency=None):
    """rtwo_core frozen at one instant: line nodes and stack nodes held, tap pins through their
    wires, and an output that sums the held nodes' currents weighted by their sensitivity. One
    deck makes one noise section at one frequency, because ngspice numbers the plots of a second
    analysis differently after an operating point that needed gmin stepping.
    """
    frequency = {"carrier": line.FREQUENCY_HZ, "offset": OFFSET_HZ}[section] if frequency is None else frequency
    rows = [f"{name}: rtwo_core held at instant {instant}"] + model.core_includes()
    rows += [settings.params(), "vsupply vdd 0 {vdd}", "vtune_source vtune 0 {tune_volts}"]
    rows += [f"vcoarse{bit} coarse{bit} 0 {{bit{bit}*vdd}}" for bit in range(3)]

    terms = []
    for node in model.driven_nodes():
        rows.append(f"vl{node} l{node} 0 {values[f'm{instant}_l{node}']:.9g}")
        terms.append(f"{weights[('line', node)]:.9e}*i(vl{node})")
    for drive, (upper, lower) in stacks.items():
        for side, inner in (("p", upper), ("n", lower)):
            rows.append(f"vs_{drive}_{side} xcore.{inner} 0 {values[f'm{instant}_{drive}_{side}']:.9g}")
            terms.append(f"{weights[(side, drive)]:.9e}*i(vs_{drive}_{side})")
    rows += model.core_rows()
    rows += [
        "bphase rate 0 v = " + " + ".join(terms),
        "vreference reference 0 dc 0 ac 1",
        "rreference reference 0 1",
    ] + list(extra)
    rows.append(f"""
.control
option numdgt=8
op
let fine_resistor_ohm = 1/abs(i(vfinetest))
echo "fine_resistor_ohm = $&fine_resistor_ohm"
noise v(rate) vreference lin 1 {frequency:g} {frequency:g} 1
setplot noise1
echo "section {section}"
print all
.endc
.end
""")
    return "\n".join(rows)


def shorted_channels(devices):
    """Instance paths, as a noise log names them, of the core's transistors whose drain and source
    are one net (the varactors).
    """
    return {f"xcore.{device.path}" for device in devices if device.kind != "res" and device.nets[0] == device.nets[2]}


def read_noise(text, shorted=frozenset()):
    """Per-generator output densities (squared) of the two noise sections of a log.

    The native varactors' channel term (.id) reads nan at some instants. A channel whose drain and
    source are one net drives its noise current from that net back into it, so such a term of a
    path in shorted is taken as zero, which is what ngspice's own device and section totals hold.
    """
    sections = {}
    current = None
    for row in text.splitlines():
        stripped = row.strip()
        if stripped.startswith("section "):
            current = stripped.split()[1]
            sections[current] = {}
            continue
        match = re.fullmatch(r"(onoise[._]\S+)\s*=\s*(\S+)", stripped)
        if current and match:
            try:
                value = float(match[2])
            except ValueError:
                raise NoiseError(f"unreadable noise density: {stripped!r}") from None
            key = match[1].lower()
            if math.isnan(value) and key.endswith(".id") and _is_generator(key) and generator_owner(key)[0] in shorted:
                value = 0.0
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"noise density is not a finite positive number: {stripped!r}")
            sections[current][key] = value ** 2
    for name in ("offset", "carrier"):
        if name not in sections or "onoise_spectrum" not in sections[name]:
            raise NoiseError(f"no {name} noise section with a total")
        parts = sum(value for key, value in sections[name].items() if _is_generator(key))
        total = sections[name]["onoise_spectrum"]
        if not total > 0 or abs(parts - total) > 0.02 * total:
            raise NoiseError(f"{name} noise: generators sum to {parts:.4g} against a total of {total:.4g}")
    return sections


def _is_generator(key):
    """Leaf noise generators: a transistor's parts (.id, .1overf, ...) and a resistor's _thermal or _1overf."""
    return bool(re.search(r"\.msky130_fd_pr__\w+\.\w+$", key) or re.search(r"_(thermal|1overf)$", key))


def generator_owner(key):
    """Instance path of a leaf generator's device, and whether it is flicker noise."""
    flicker = key.endswith("1overf")
    match = re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+\.\w+", key)
    if match:
        return match[1], flicker
    match = re.fullmatch(r"onoise_r\.(.+)_(thermal|1overf)", key)
    if match:
        return match[1], flicker
    match = re.fullmatch(r"onoise_(\w+)_(thermal|1overf)", key)
    if match:
        return match[1], flicker
    raise NoiseError(f"unknown noise generator {key}")


# the estimate

def group_of(path, devices_by_path):
    """Printed group of a generator's instance path."""
    if path.startswith("xcore."):
        inner = path[len("xcore."):]
        for candidate, device in devices_by_path.items():
            if inner == candidate or inner.startswith(candidate + "."):
                return classify(device), device
        raise NoiseError(f"noise generator in the core with no device: {path}")
    if path.startswith("xw"):
        return "wires", None
    if path.startswith(("xbuffer", "xdivider")):
        return "buffer", None
    return "bench", None


def channel_weight(device, weights_by_net):
    """h of the device's line-side channel terminal less h of its other one (rails and free nodes count 0)."""
    def rank(net):
        if net.startswith("drv_"):
            return 0
        if net in weights_by_net:
            return 1
        if net in ("vdd", "vss", "0"):
            return 3
        return 2

    first, second = sorted([device.nets[0], device.nets[2]], key=rank)
    return weights_by_net.get(first, 0.0) - weights_by_net.get(second, 0.0)


def role(device):
    gate = device.nets[1] if device.kind != "res" else ""
    return device.kind, re.sub(r"_[ab]\d$", "", gate) if re.search(r"_[ab]\d$", gate) else "inner"


def contributions(sections_by_instant, devices, weights_by_instant):
    """White terms (cycle mean of h^2 S by group, from the carrier section) and flicker terms
    (coherent mean of h sqrt(S) over the equivalent devices of each role, from the offset section).
    """
    by_path = {device.path: device for device in devices}
    white = {}
    flicker_samples = {}
    flicker_alone = {}
    instants = len(sections_by_instant)
    for sections, weights in zip(sections_by_instant, weights_by_instant):
        for key, value in sections["carrier"].items():
            if not _is_generator(key):
                continue
            path, is_flicker = generator_owner(key)
            if is_flicker:
                continue
            group, _ = group_of(path, by_path)
            white[group] = white.get(group, 0.0) + value / instants
        for key, value in sections["offset"].items():
            if not _is_generator(key):
                continue
            path, is_flicker = generator_owner(key)
            if not is_flicker or value == 0:
                continue
            group, device = group_of(path, by_path)
            if device is None or device.kind == "res":
                # one copy only, so no cycle to average over: counted as its mean square
                flicker_alone[group] = flicker_alone.get(group, 0.0) + value / instants
                continue
            sign = math.copysign(1.0, channel_weight(device, weights))
            flicker_samples.setdefault((group, role(device)), []).append(sign * math.sqrt(value))

    counts = {}
    for device in devices:
        counts[(classify(device), role(device))] = counts.get((classify(device), role(device)), 0) + 1
    flicker = dict(flicker_alone)
    for key, samples in flicker_samples.items():
        group = key[0]
        flicker[group] = flicker.get(group, 0.0) + counts[key] * float(np.mean(samples)) ** 2
    return white, flicker


def node_weights(sensitivities, theta, stacks):
    """h of every held node at the instant where position 0 stands at phase theta."""
    line_h, upper_h, lower_h = sensitivities
    pins = line.tap_map()
    weights = {}
    for node in model.driven_nodes():
        weights[("line", node)] = float(line_h(theta - node_phase(node)))
    for drive in stacks:
        lag = node_phase(pins[drive])
        weights[("p", drive)] = float(upper_h(theta - lag))
        weights[("n", drive)] = float(lower_h(theta - lag))
    return weights


def net_weights(weights, stacks):
    """The same weights keyed by the core's net names, for the devices' channel terminals."""
    pins = line.tap_map()
    nets = {}
    for pin, node in pins.items():
        if pin.startswith("drv"):
            nets[pin] = weights[("line", node)]
    for drive, (upper, lower) in stacks.items():
        nets[upper] = weights[("p", drive)]
        nets[lower] = weights[("n", drive)]
    return nets


# trimmed operating point, on the transistors

def trim_point(runs):
    """Trimmed code, chosen as tune chooses it, and the vtune where the ring gives 2.5 GHz there.

    runs is a tune.Search. The vtune is interpolated on the nominal code's measured points,
    shifted by the measured coarse step a code, as tune predicts the other codes.
    """
    found = tune.search(runs)
    if found is None:
        raise NoiseError("a run of the code search did not settle")
    code, _, step = found
    base = sorted((volts, f) for (at, volts), f in runs.results.items() if at == ringrun.NOMINAL_CODE)
    if any(f is None for _, f in base):
        raise NoiseError(f"an unsettled run at code {ringrun.NOMINAL_CODE}")
    shifted = [(volts, f + (code - ringrun.NOMINAL_CODE) * step) for volts, f in base]
    try:
        return code, tune.target_volts(shifted)
    except (tune.NoCrossing, ValueError) as error:
        raise NoiseError(f"no vtune for 2.5 GHz at code {code}: {error}") from None


# fine-control slope from the transistors

def transistor_slope(frequency_at, code, volts):
    """Tuning slope (Hz/V) of the whole ring at code, read as tune reads it where 2.5 GHz falls."""
    try:
        return 1e6 * tune.local_slope(frequency_at, code, volts)
    except ValueError as error:
        raise NoiseError(str(error)) from None


# bench

def fine_resistance_rows(devices):
    resistors = [device for device in devices if classify(device) == "fine_resistor"]
    if not resistors:
        raise NoiseError("no fine-control resistor in the core")
    device = resistors[0]
    return [f"vfinetest finetest 0 1", f"xfinetest finetest 0 0 {device.model} {device.parameters}"]


def main():
    folder = ringrun.environment("SIGNOFF_DIR")
    netlist = ringrun.environment("SIGNOFF_NETLIST")
    settings = ringrun.Settings()
    temperature_k = float(ringrun.environment("SIGNOFF_TEMP")) + 273.15
    try:
        devices = core_devices(netlist)
        stacks = stack_nodes(devices)

        # free-running ring and its relaxation time set the pulse spacing
        period, amplitude, level = free_running(settings, folder)
        relax = relaxation_time(folder, settings, amplitude, level, period)
        quiet_after = RELAXATION_TIMES * relax
        spacing = whole_periods(quiet_after + QUIET_NS * 1e-9 + 2 * period, period)
        print(f"noise: period {period * 1e12:.2f} ps, amplitude {amplitude:.4f} V about {level:.4f} V, "
              f"relaxation {relax * 1e9:.3f} ns, pulses {spacing * 1e9:.3f} ns apart", file=sys.stderr)

        # pulses in turn into the line node and both stack nodes of the amplifier on drv_a0
        drive = "drv_a0"
        instants = [(SETTLE_NS - 1.0) * 1e-9 + k * period / (2 * PULSES) for k in range(INSTANTS)]
        reads = measure_rows(instants, model.driven_nodes(), stacks)
        names = ["line", "upper", "lower"]
        targets = [("xdut.l0", LINE_CHARGE_C), (f"xdut.xring.xcore.{stacks[drive][0]}", STACK_CHARGE_C),
                   (f"xdut.xring.xcore.{stacks[drive][1]}", STACK_CHARGE_C)]
        table = injection_run(settings, folder, "inject", targets, period, spacing, reads,
                              measured_vectors(model.driven_nodes(), stacks))
        t = waves.column(table, "time")
        signals = ring_signals(table)
        currents = [table[f"injected_{k}"] for k in range(len(targets))]
        steps, residual = phase_steps(t, signals, currents, quiet_after)
        early, _ = phase_steps(t, signals, currents, quiet_after / 2)
        sensitivities = [periodic(node_steps) for node_steps in steps]
        largest = max(abs(step.step_rad) for node_steps in steps for step in node_steps)
        settle = 100 * max(abs(a.step_rad - b.step_rad) for x, y in zip(steps, early) for a, b in zip(x, y)) / largest
        for name, curve in zip(names, sensitivities):
            print(f"noise: {name}: h rms {rms(curve):.4g} rad/C", file=sys.stderr)
        phase_zero = free_phase(t, signals, instants)
        values = read_measures((Path(folder) / "inject.log").read_text(), [row.split()[2] for row in reads])

        # device densities with the core held at two instants
        sections, weights = [], []
        for k, (instant, theta) in enumerate(zip(instants, phase_zero)):
            node_h = node_weights(sensitivities, theta, stacks)
            text = ""
            for section in ("offset", "carrier"):
                name = f"frozen_{k}_{section}"
                deck = noise_deck(settings, name, values, node_h, stacks, k, fine_resistance_rows(devices), section)
                text += ringrun.run_ngspice(deck, folder, name)
            sections.append(read_noise(text, shorted_channels(devices)))
            weights.append(net_weights(node_h, stacks))
        white, flicker = contributions(sections, devices, weights)

        # line resistance and fine control
        white["line"] = line_resistance_density(sensitivities[0], 1 / period, temperature_k)
        runs = tune.Search(folder)
        code, volts = trim_point(runs)
        slope = transistor_slope(runs.frequency, code, volts)
        slice_ohm = read_fine_resistance(text)
        fine = fine_control_dbc(slope, temperature_k, slice_ohm)
        quiet = fine_control_dbc(slope, temperature_k, slice_ohm, source_ohm=0.0)
    except (NoiseError, model.ModelError, ringrun.RunError, waves.WaveError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1

    terms = {f"pn_{group}_dbc": white_dbc(value) for group, value in sorted(white.items()) if value > 0}
    terms.update({f"pn_{group}_flicker_dbc": white_dbc(value) for group, value in sorted(flicker.items()) if value > 0})
    total, quiet_total = estimates(terms, fine, quiet)
    terms["pn_fine_control_dbc"] = fine
    print("noise: estimate from pulse injection and from .noise with the core held at two instants",
          file=sys.stderr)
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"pn_quiet_1mhz_dbc = {quiet_total:.2f}")
    for name, value in terms.items():
        print(f"{name} = {value:.2f}")
    print(f"pn_fine_quiet_dbc = {quiet:.2f}")
    print(f"slope_trim_mhz_per_v = {slope / 1e6:.1f}")
    print(f"trim_code = {code}")
    print(f"trim_vtune_v = {volts:.3f}")
    print(f"fine_slice_kohm = {slice_ohm / 1e3:.3f}")
    print(f"ring_amplitude_v = {amplitude:.4f}")
    print(f"relax_ns = {relax * 1e9:.3f}")
    print(f"pulse_spacing_ns = {spacing * 1e9:.3f}")
    print(f"h_line_rms = {rms(sensitivities[0]):.4g}")
    print(f"fit_residual_fs = {residual * 1e15:.2f}")
    print(f"settle_check_pct = {settle:.2f}")
    return 0


def free_phase(t, signals, instants):
    """Phase of position 0 at each instant, from the crossings of the settling time before them."""
    fit = fit_phase(t, signals, instants[0] - WINDOW_NS * 1e-9, instants[0])
    return [2 * math.pi * (((instant - fit.reference_s) / fit.period_s) % 1.0) for instant in instants]


def read_fine_resistance(text):
    match = re.search(r"^\s*fine_resistor_ohm\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise NoiseError("no fine-control resistance in the noise run")
    return float(match[1])


if __name__ == "__main__":
    sys.exit(main())
