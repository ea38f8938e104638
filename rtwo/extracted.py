import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
TRANSISTOR = re.compile(r"__[np]fet_", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COMMENT = re.compile(r"(^|\s)\$.*$")


class ExtractionError(Exception):
    pass


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def spice_lines(path):
    """Logical lines of a SPICE file with their line numbers, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def schematic_header(path):
    for _, line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 3:
                raise ExtractionError(f"{path}: .subckt {' '.join(words[1:])} has no ports")
            return words[1], words[2:]
    raise ExtractionError(f"{path} has no .subckt line")


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: float
    junctions: dict

    def key(self):
        return self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source))


@dataclass
class Flat:
    transistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    capacitance: float = 0.0
    nets: set = field(default_factory=set)


def split_parameters(words):
    nodes, parameters = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ValueError(word)
            parameters[key.lower()] = value
        elif parameters:
            raise ValueError(word)
        else:
            nodes.append(word)
    return nodes, parameters


def transistor(name, words, parameters):
    *nodes, model = words
    if len(nodes) != 4:
        raise ValueError(f"{len(nodes)} terminals")
    for key in ("w", "l", *JUNCTIONS):
        if key not in parameters:
            raise ValueError(f"no {key}")
    copies = number(parameters.get("m", "1")) * number(parameters.get("mult", "1"))
    fingers = number(parameters.get("nf", "1"))
    return Transistor(
        name=name,
        drain=nodes[0], gate=nodes[1], source=nodes[2], bulk=nodes[3], model=model,
        width=number(parameters["w"]) * copies,
        length=number(parameters["l"]),
        fingers=fingers * copies,
        junctions={key: number(parameters[key]) * copies for key in JUNCTIONS},
    )


def read_flat(path):
    flat, subcircuits = Flat(), 0
    for line_number, line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        try:
            if head == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise ValueError("a second subcircuit, so the netlist is not flat")
                flat.nets.update(words[2:])
            elif head in (".ends", ".end"):
                pass
            elif head[0] == "x":
                nodes, parameters = split_parameters(words[1:])
                if len(nodes) < 2:
                    raise ValueError("no model")
                if TRANSISTOR.search(nodes[-1]):
                    flat.transistors.append(transistor(words[0], nodes, parameters))
                else:
                    flat.devices.append(line)
                flat.nets.update(nodes[:-1])
            elif head[0] in "cr":
                if len(words) != 4:
                    raise ValueError("not NAME NODE NODE VALUE")
                size = number(words[3])
                if head[0] == "c":
                    flat.capacitance += size
                    flat.capacitors.append(line)
                else:
                    flat.devices.append(line)
                flat.nets.update(words[1:3])
            else:
                raise ValueError("unknown element")
        except ValueError as error:
            raise ExtractionError(f"{path}:{line_number}: cannot parse {line!r} ({error})") from None
    return flat


def join(transistors):
    groups = {}
    for device in transistors:
        groups.setdefault(device.key(), []).append(device)

    joined = []
    for fingers in groups.values():
        first = fingers[0]
        lengths = sorted({device.length for device in fingers})
        if len(lengths) > 1:
            names = ", ".join(device.name for device in fingers[:4]) + ", ..." * (len(fingers) > 4)
            raise ExtractionError(f"the {first.model} fingers {names} on gate {first.gate} disagree in l: "
                                  + ", ".join(map(decimal, lengths)))

        # the orientation most fingers have, the first one seen on a tie
        counts = Counter()
        for device in fingers:
            counts[device.drain, device.source] += device.fingers
        drain, source = counts.most_common()[0][0]

        junctions = dict.fromkeys(JUNCTIONS, 0.0)
        for device in fingers:
            turned = (device.drain, device.source) != (drain, source)
            for key in JUNCTIONS:
                junctions[TURNED[key] if turned else key] += device.junctions[key]

        joined.append(Transistor(
            name=first.name, drain=drain, gate=first.gate, source=source, bulk=first.bulk, model=first.model,
            width=sum(device.width for device in fingers),
            length=first.length,
            fingers=sum(device.fingers for device in fingers),
            junctions=junctions,
        ))
    return joined


def stripes(device, terminal):
    """Diffusion stripes of one terminal: the drain has int((nf + 1) / 2) of the nf + 1, the source the rest."""
    count = round(device.fingers)
    return (count + 1) // 2 if terminal == "drain" else (count + 2) // 2


def share_junctions(devices):
    """Spread each net's junction area and perimeter over the terminals on that net.

    Magic gives the whole diffusion of a net to one of its devices and zero to the others, and
    which one varies from one copy of a cell to the next. The kit's model then reads equal devices
    differently, so each terminal takes the net's total in proportion to its stripes times the
    finger width. Every net keeps the total that Magic extracted.
    """
    keys = {"drain": ("ad", "pd"), "source": ("as", "ps")}
    totals, weights = {}, {}
    for device in devices:
        for terminal, (area, perimeter) in keys.items():
            net = getattr(device, terminal)
            total = totals.setdefault(net, [0.0, 0.0])
            total[0] += device.junctions[area]
            total[1] += device.junctions[perimeter]
            weights[net] = weights.get(net, 0.0) + stripes(device, terminal) * device.width / device.fingers
    for device in devices:
        for terminal, (area, perimeter) in keys.items():
            net = getattr(device, terminal)
            share = stripes(device, terminal) * device.width / device.fingers / weights[net]
            device.junctions[area] = totals[net][0] * share
            device.junctions[perimeter] = totals[net][1] * share


def decimal(x):
    return f"{x:.6g}"


def transistor_line(device):
    sizes = [f"W={decimal(device.width)}", f"L={decimal(device.length)}", f"nf={decimal(device.fingers)}"]
    sizes += [f"{key}={decimal(device.junctions[key])}" for key in JUNCTIONS]
    return " ".join([device.name, device.drain, device.gate, device.source, device.bulk, device.model, *sizes])


def header(name, ports, width=8):
    rows = [ports[start:start + width] for start in range(0, len(ports), width)]
    return "\n".join([f".subckt {name} {' '.join(rows[0])}"] + [f"+ {' '.join(row)}" for row in rows[1:]])


def plain_names(nets, ports):
    """New names for inner nets that ngspice's .ic cannot take (Magic's a_X_Y#, cell.label, a/b)."""
    renamed = {}
    taken = {net.lower() for net in nets}
    for net in sorted(nets):
        if net in ports or re.fullmatch(r"\w+", net):
            continue
        plain = "n_" + re.sub(r"\W", "_", net)
        if plain.lower() in taken:
            raise ExtractionError(f"renaming {net} to {plain} would join it to another net")
        taken.add(plain.lower())
        renamed[net] = plain
    return renamed


def build(flat_path, schematic_path):
    name, ports = schematic_header(schematic_path)
    flat = read_flat(flat_path)

    # ngspice folds case, so a port may be labelled in either
    nets = {net.lower(): net for net in flat.nets}
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise ExtractionError(f"{flat_path} lacks the port{'s' * (len(missing) > 1)} {' '.join(missing)} of {name}")

    joined = join(flat.transistors)
    share_junctions(joined)
    renamed = plain_names(flat.nets, {nets[port.lower()] for port in ports})
    for device in joined:
        for terminal in ("drain", "gate", "source", "bulk"):
            setattr(device, terminal, renamed.get(getattr(device, terminal), getattr(device, terminal)))
    rows = [f"* {name}: Magic's extraction with each transistor's fingers joined", header(name, [nets[port.lower()] for port in ports])]
    rows += [transistor_line(device) for device in joined]
    rows += [" ".join(renamed.get(word, word) for word in line.split()) for line in flat.devices + flat.capacitors]
    rows += [f".ends {name}", ""]
    kept = len(flat.devices)
    summary = (f"{name}: {len(flat.transistors) + kept} devices before, {len(joined) + kept} after, "
               f"{len(flat.capacitors)} capacitors of {flat.capacitance * 1e15:.3f} fF in all")
    return "\n".join(rows), summary


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rtwo.extracted FLAT.spice SCHEMATIC.spice OUT.spice", file=sys.stderr)
        return 2
    flat_path, schematic_path, out_path = argv
    try:
        text, summary = build(flat_path, schematic_path)
        Path(out_path).write_text(text)
    except (ExtractionError, OSError) as error:
        print(f"rtwo.extracted: {error}", file=sys.stderr)
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
