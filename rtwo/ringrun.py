"""Whole-ring runs that start from an imposed traveling wave.

The ring is solved at its operating point first, then every node starts at that value except the
line, whose nodes and inductor currents carry the wave. Used by the reversal and tune benches.
"""
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from rtwo import line, waves

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/rtwo_line.spice", "spice/rtwo_core.spice", "spice/divider.spice", "spice/rtwo.spice"]
POSITION_NODES = [n for k in range(line.CELLS) for n in (line.SPACING * k, line.SPACING * k + line.NODES // 2)]

# loaded line at the nominal settings: the capacitance of a position that gives a 200 ps lap
L_POSITION_H = line.L_SEGMENT_H * line.SPACING
C_POSITION_F = (1 / (2 * line.CELLS * line.FREQUENCY_HZ)) ** 2 / L_POSITION_H
Z_LINE_OHM = math.sqrt(L_POSITION_H / C_POSITION_F)

# varactor_q at tt: coarse step per code, and the fine varactor against vtune
C_CODE_STEP_F = 39.8e-15
C_FINE_F = [(0.2, 484.3e-15), (0.4, 448.1e-15), (0.6, 401.8e-15), (0.8, 352.1e-15), (1.0, 307.4e-15),
            (1.2, 268.1e-15), (1.4, 233.5e-15), (1.6, 206.8e-15)]


# nominal settings: code 4 and the middle of the fine range
NOMINAL_CODE = 4
NOMINAL_VOLTS = 0.8
EXTREMES = {-1: (0, 0.2), 0: (NOMINAL_CODE, NOMINAL_VOLTS), 1: (7, 1.6)}


class RunError(RuntimeError):
    pass


@dataclass
class Settings:
    code: int = NOMINAL_CODE
    tune_volts: float = NOMINAL_VOLTS

    @classmethod
    def from_environment(cls):
        """Nominal settings, or the extreme that SIGNOFF_SETTING names (-1 is code 0 at 0.2 V, 1 is code 7 at 1.6 V)."""
        text = os.environ.get("SIGNOFF_SETTING", "0")
        try:
            setting = round(float(text))
        except ValueError:
            raise RunError(f"SIGNOFF_SETTING is not a number: {text!r}") from None
        if setting not in EXTREMES:
            raise RunError(f"SIGNOFF_SETTING must be -1, 0 or 1, not {text!r}")
        return cls(*EXTREMES[setting])

    def position_capacitance(self):
        """Estimated loaded capacitance of one position and conductor at these settings."""
        fine = interpolate(C_FINE_F, self.tune_volts) - interpolate(C_FINE_F, NOMINAL_VOLTS)
        return C_POSITION_F + (4 - self.code) * C_CODE_STEP_F + fine

    def line_impedance(self):
        return math.sqrt(L_POSITION_H / self.position_capacitance())

    def params(self):
        bits = " ".join(f"bit{b}={(self.code >> b) & 1}" for b in range(3))
        return f".param tune_volts={self.tune_volts} {bits}"


def interpolate(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise RunError(f"{x} lies outside {points[0][0]} to {points[-1][0]}")


def cap_scale():
    """The corner's wire_cap_scale, 1 outside a corner run."""
    text = os.environ.get("SIGNOFF_WIRE_CAP_SCALE", "1.0")
    try:
        return float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_WIRE_CAP_SCALE is not a number: {text!r}") from None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this bench through signoff")
    return value


def fixture_body():
    """The whole-circuit fixture without its includes, with every coarse pin at its code from t = 0.

    The fixture's coarse pins step from 0 V at t = 0, so an operating point would be solved at code 0
    and the buses would switch under the imposed wave, leaving each code's fine-control nodes to
    relax differently.
    """
    text = (ROOT / "benches" / "fixture.sp").read_text()
    rows = [row for row in text.splitlines() if not row.lower().startswith(".include")]
    held = 0
    for k, row in enumerate(rows):
        changed = re.sub(r"pulse\(0 (\{bit\d\*vdd\}) ", r"pulse(\1 \1 ", row)
        held += changed != row
        rows[k] = changed
    if held != 3:
        raise RunError(f"benches/fixture.sp: {held} coarse pin sources held at their code, not 3")
    return "\n".join(rows)


def supplied_cells(netlist):
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def deck_head(title, settings):
    netlist = environment("SIGNOFF_NETLIST")
    includes = [environment("SIGNOFF_HEADER"), netlist]

    # a level that signoff supplies (the extracted core) is not read again from its schematic
    supplied = supplied_cells(netlist)
    for level in LEVELS:
        defined = supplied_cells(ROOT / level)
        if not defined & supplied:
            includes.append(str(ROOT / level))
    rows = [title] + [f".include {path}" for path in includes]
    rows += [settings.params(), fixture_body()]
    return "\n".join(rows)


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"ngspice failed on {path}; see {log}")
    return text


def operating_point(settings, folder, name):
    deck = deck_head(f"{name}: operating point", settings) + f"""
.control
option numdgt=9
op
set filetype=ascii
write {name}.raw all
.endc
.end
"""
    run_ngspice(deck, folder, name)
    return read_ascii_raw(Path(folder) / f"{name}.raw")


def read_ascii_raw(path):
    text = Path(path).read_text()
    names = []
    values = []
    section = None
    for row in text.splitlines():
        if row.startswith("Variables:"):
            section = "variables"
            continue
        if row.startswith("Values:"):
            section = "values"
            continue
        if section == "variables" and row.strip():
            fields = row.split()
            names.append(fields[1])
        elif section == "values" and row.strip():
            fields = row.split()
            values.append(float(fields[-1]))
    if not names or len(names) != len(values):
        raise RunError(f"{path}: {len(names)} variables and {len(values)} values")
    return dict(zip(names, values))


def wave_state(op, amplitude, direction, impedance=Z_LINE_OHM):
    """Line node voltages and segment currents of a traveling wave around the operating point.

    direction +1 runs in rising node order, -1 in falling order; node n is at phase
    -direction * pi * n / 32 at t = 0.
    """
    nodes = {}
    for n in range(line.NODES):
        dc = op.get(f"v(xdut.l{n})", op.get(f"xdut.l{n}"))
        if dc is None:
            raise RunError(f"operating point has no line node {n}")
        nodes[n] = dc + amplitude * math.cos(math.pi * n / (line.NODES // 2))
    currents = {}
    for n in range(line.NODES):
        middle = amplitude * math.cos(math.pi * (n + 0.5) / (line.NODES // 2))
        currents[n] = direction * middle / impedance
    return nodes, currents


def ladder_state(op, nodes, amplitude, direction, cap_scale=1.0):
    """Tap wire nodes and inductor currents that go with an imposed wave on the line.

    Every node of a wire follows its tap node's swing, because the wire's delay is a few ps. Each
    inductor carries the charging current of the wire and gate beyond it.
    """
    omega = 2 * math.pi * line.FREQUENCY_HZ
    pins = line.tap_map()
    voltages, currents = {}, {}
    for pin, tap in pins.items():
        if pin.startswith("drv"):
            continue
        kind = line.WIRE_KINDS[pin[:3]]
        swing = nodes[tap] - _dc(op, tap)
        slope = direction * amplitude * omega * math.sin(math.pi * tap / (line.NODES // 2))
        instance = f"xdut.xring.{line.wire_instance(pin)}"
        sections = line.wire(kind).sections
        section_f = line.wire(kind, cap_scale).capacitance_f / sections
        for k in range(1, sections + 1):
            inner = [f"{instance}.m{k}"] + ([f"{instance}.n{k}"] if k < sections else [f"xdut.xring.w{pin}"])
            for node in inner:
                dc = op.get(f"v({node})")
                if dc is None:
                    raise RunError(f"operating point has no wire node {node}")
                voltages[node] = dc + swing
            beyond = section_f * (sections - k + 1) + line.GATE_LOAD_F[kind]
            currents[f"l.{instance}.ls{k}"] = beyond * slope
    return voltages, currents


def _dc(op, n):
    dc = op.get(f"v(xdut.l{n})", op.get(f"xdut.l{n}"))
    if dc is None:
        raise RunError(f"operating point has no line node {n}")
    return dc


def initial_conditions(op, nodes):
    rows = []
    for name, value in op.items():
        match = re.fullmatch(r"v\((.*)\)", name)
        node = match.group(1) if match else name
        if "#" in node or node.startswith("i(") or node == "0":
            continue
        rows.append(f".ic v({node})={value:.9g}")
    for n, value in nodes.items():
        node = n if isinstance(n, str) else f"xdut.l{n}"
        rows.append(f".ic v({node})={value:.9g}")
    return rows


def wave_run(settings, folder, name, amplitude, direction, stop_ns, step_ps=1, ceiling_ps=3, extra=(), probes=None,
             keep=()):
    """Run the ring from an imposed wave and return the table of the sixteen position nodes.

    extra holds more deck rows (sources on inner nodes), probes more columns of the table, as name
    and ngspice expression, and keep vectors that the deck's own .meas rows read.
    """
    probes = dict(probes or {})
    op = operating_point(settings, folder, f"{name}_op")
    nodes, currents = wave_state(op, amplitude, direction, settings.line_impedance())
    wire_nodes, wire_currents = ladder_state(op, nodes, amplitude, direction, cap_scale())

    # the last .ic of a node wins, so the wave overrides the operating point on the line
    conditions = initial_conditions(op, {**nodes, **wire_nodes})
    alters = [f"alter @l.xdut.xring.xline.ll{n}[ic]={value:.9g}" for n, value in currents.items()]
    alters += [f"alter @{name}[ic]={value:.9g}" for name, value in wire_currents.items()]
    saves = " ".join([f"v(xdut.l{n})" for n in POSITION_NODES] + list(probes.values()) + list(keep))
    lets = "\n".join([f"let l{n} = v(xdut.l{n})" for n in POSITION_NODES] + [f"let {k} = {v}" for k, v in probes.items()])
    names = " ".join([f"l{n}" for n in POSITION_NODES] + list(probes))
    rows = [deck_head(f"{name}: ring from an imposed wave", settings)] + list(extra) + conditions
    deck = "\n".join(rows) + f"""
.control
{chr(10).join(alters)}
save {saves}
tran {step_ps}p {stop_ns}n 0 {ceiling_ps}p uic
{lets}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.txt {names}
.endc
.end
"""
    run_ngspice(deck, folder, name)
    return waves.load_table(Path(folder) / f"{name}.txt")
