"""Drawing of the ring, its cells, tap points and tap wires, to scale in mm.

`python3 -m rtwo.drawing [doc/ring.png]`
"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch, Polygon

from rtwo import line

# display spacing, um: the line's width and spacing are not set yet, so these only have to read well
CONDUCTOR_GAP_UM = 100.0
CELL_HALF_LENGTH_UM = 75.0
CELL_MARGIN_UM = 25.0
FIRST_TRACK_UM = 95.0
TRACK_PITCH_UM = 28.0
LABEL_UM = 170.0

CONDUCTOR_COLOURS = ("#1b3a6b", "#b07a1f")
KIND_COLOURS = {"trigger": "#c0392b", "precharge": "#1e8449"}
KIND_MARKERS = {"trigger": "o", "precharge": "s"}
SIDE_STYLES = {"a": "-", "b": (0, (4, 2))}
TAP_STAGE_FILL = "#f4d03f"


@dataclass
class Cell:
    number: int
    place: float
    outline: list


@dataclass
class Wire:
    pin: str
    kind: str
    tap_node: int
    route: list
    drawn: list


@dataclass
class Drawing:
    conductors: list
    cells: list
    wires: list


# ring geometry

def half_side_um():
    return line.SIDE_SEGMENTS * line.SEGMENT_UM / 2


def corner_points():
    """Corners in the order of line.corner_segments(), counterclockwise from the lower right."""
    half = half_side_um()
    return [(half, -half), (half, half), (-half, half), (-half, -half)]


def inward(first, second):
    """Unit normal towards the centre of a side run counterclockwise."""
    length = math.dist(first, second)
    return (-(second[1] - first[1]) / length, (second[0] - first[0]) / length)


def ring_point(place, inset=0.0):
    """Point in um at a place along the ring (in segments), moved inset um at right angles towards the centre."""
    starts = line.corner_segments()
    corners = corner_points()
    count = len(corners)
    if len(starts) != count:
        raise ValueError(f"the drawing knows a square ring, not {len(starts)} corners")
    place = round(place % line.SEGMENTS, 9) % line.SEGMENTS
    for side, start in enumerate(starts):
        along = (place - start) % line.SEGMENTS
        if along < line.SIDE_SEGMENTS:
            (x0, y0), (x1, y1) = corners[side], corners[(side + 1) % count]
            share = along / line.SIDE_SEGMENTS
            normal = inward(corners[side], corners[(side + 1) % count])
            # a corner moves along both of its sides' normals, onto the corner of the inset square
            if math.isclose(along, 0, abs_tol=1e-9):
                before = inward(corners[side - 1], corners[side])
                normal = (normal[0] + before[0], normal[1] + before[1])
            x, y = x0 + share * (x1 - x0), y0 + share * (y1 - y0)
            return (x + inset * normal[0], y + inset * normal[1])
    raise ValueError(f"place {place} lies on no side of the ring")


def ring_path(start, length, inset=0.0):
    """Points from a place forward along the ring by length segments, with every corner passed."""
    ahead = sorted((corner - start) % line.SEGMENTS for corner in line.corner_segments())
    places = [start] + [start + distance for distance in ahead if 0 < distance < length] + [start + length]
    return [ring_point(place, inset) for place in places]


def path_length(points):
    return sum(math.dist(first, second) for first, second in zip(points, points[1:]))


# line and cells

def conductor(node):
    return node // line.SEGMENTS


def conductor_inset(node):
    """Conductor A runs on the outside and B on the inside, except across the crossover."""
    return (-0.5 if conductor(node) == 0 else 0.5) * CONDUCTOR_GAP_UM


def conductor_path(which):
    points = []
    for node in range(which * line.SEGMENTS, (which + 1) * line.SEGMENTS):
        following = (node + 1) % line.NODES
        segment = ring_path(line.position_segment(node), 1, conductor_inset(node))
        segment[-1] = ring_point(line.position_segment(following), conductor_inset(following))
        points += segment if not points else segment[1:]
    return points


def cells():
    pins = line.tap_map()
    found = []
    reach = CELL_HALF_LENGTH_UM / line.SEGMENT_UM
    depth = CONDUCTOR_GAP_UM / 2 + CELL_MARGIN_UM
    for number in range(line.CELLS):
        place = line.position_segment(pins[f"drv_a{number}"])
        outline = [ring_point(place - reach, -depth), ring_point(place + reach, -depth),
                   ring_point(place + reach, depth), ring_point(place - reach, depth)]
        found.append(Cell(number, place, outline))
    return found


# tap wires

def wire_route(pin, inset=0.0):
    """Route of a slice pin's wire in um, from its cell back along the ring to the place of its tap."""
    pins = line.tap_map()
    start = line.position_segment(pins["drv_" + pin[4:]])
    tap = line.position_segment(pins[pin])
    reach = (start - tap) % line.SEGMENTS
    return list(reversed(ring_path(tap, reach, inset)))


def track_groups(kind):
    """Wire groups a kind needs so that no two neighbouring cells' wires of that kind share a track."""
    pitch = line.SEGMENTS / line.CELLS
    groups = max(1, math.ceil(line.reach_segments(kind) / pitch))
    while line.CELLS % groups:
        groups += 1
    return groups


def track_inset(kind, side, cell):
    kinds = list(line.WIRE_KINDS.values())
    before = sum(2 * track_groups(other) for other in kinds[:kinds.index(kind)])
    track = before + 2 * (cell % track_groups(kind)) + "ab".index(side)
    return CONDUCTOR_GAP_UM / 2 + FIRST_TRACK_UM + TRACK_PITCH_UM * track


def wires():
    pins = line.tap_map()
    found = []
    for name in line.core_ports():
        if name[:3] not in line.WIRE_KINDS:
            continue
        kind = line.WIRE_KINDS[name[:3]]
        side, cell = name[4], int(name[5:])
        inset = track_inset(kind, side, cell)
        start = line.position_segment(pins["drv_" + name[4:]])
        tap = pins[name]
        drawn = [ring_point(start, CONDUCTOR_GAP_UM / 2 + CELL_MARGIN_UM)] + wire_route(name, inset)
        drawn.append(ring_point(line.position_segment(tap), conductor_inset(tap)))
        found.append(Wire(name, kind, tap, wire_route(name), drawn))
    return found


def ring_drawing():
    return Drawing([conductor_path(0), conductor_path(1)], cells(), wires())


# figure

def millimetres(points):
    return [x / 1000 for x, _ in points], [y / 1000 for _, y in points]


def length_words(kind, drawing):
    lengths = sorted({round(line.wire_path_um(wire.pin)) for wire in drawing.wires if wire.kind == kind})
    reach = line.reach_segments(kind)
    return f"{kind} wire, {reach} segments, " + " to ".join(f"{length} um" for length in lengths)


def figure(drawing):
    sheet = Figure(figsize=(9, 9), dpi=100)
    FigureCanvasAgg(sheet)
    axes = sheet.add_axes((0.08, 0.09, 0.88, 0.84))

    for which, points in enumerate(drawing.conductors):
        axes.plot(*millimetres(points), color=CONDUCTOR_COLOURS[which], linewidth=2.2, solid_capstyle="butt", zorder=2)

    for wire in drawing.wires:
        axes.plot(*millimetres(wire.drawn), color=KIND_COLOURS[wire.kind], linestyle=SIDE_STYLES[wire.pin[4]],
                  linewidth=1.1, zorder=3)
        x, y = millimetres([wire.drawn[-1]])
        axes.plot(x, y, marker=KIND_MARKERS[wire.kind], markersize=5, color=KIND_COLOURS[wire.kind],
                  markeredgecolor="black", markeredgewidth=0.5, linestyle="none", zorder=5)

    for cell in drawing.cells:
        fill = TAP_STAGE_FILL if cell.number == 0 else "white"
        axes.add_patch(Polygon([(x / 1000, y / 1000) for x, y in cell.outline], closed=True, facecolor=fill,
                               edgecolor="black", linewidth=1.0, zorder=4))
        x, y = ring_point(cell.place, -LABEL_UM)
        label = f"{cell.number}, tap stage" if cell.number == 0 else str(cell.number)
        axes.text(x / 1000, y / 1000, label, ha="center", va="center", fontsize=11, fontweight="bold")

    # crossover between the last place and place 0
    x, y = ring_point(line.SEGMENTS - 0.5)
    label_x, label_y = ring_point(line.SEGMENTS - 2, -1.9 * LABEL_UM)
    axes.annotate("crossover", xy=(x / 1000, y / 1000), xytext=(label_x / 1000, label_y / 1000), ha="center",
                  va="center", fontsize=9, style="italic", arrowprops={"arrowstyle": "-", "linewidth": 0.6})

    # forward wave, in rising node order
    middle = line.corner_segments()[1] + line.SIDE_SEGMENTS / 2
    tail = ring_point(middle - 1.5, -1.5 * LABEL_UM)
    head = ring_point(middle + 1.5, -1.5 * LABEL_UM)
    axes.annotate("", xy=(head[0] / 1000, head[1] / 1000), xytext=(tail[0] / 1000, tail[1] / 1000),
                  arrowprops={"arrowstyle": "->", "linewidth": 1.2})
    x, y = ring_point(middle, -2.1 * LABEL_UM)
    axes.text(x / 1000, y / 1000, "forward wave", ha="center", va="center", fontsize=9)

    last = line.SEGMENTS - 1
    handles = [
        Line2D([], [], color=CONDUCTOR_COLOURS[0], linewidth=2.2, label=f"conductor A, nodes 0 to {last}"),
        Line2D([], [], color=CONDUCTOR_COLOURS[1], linewidth=2.2,
               label=f"conductor B, nodes {line.SEGMENTS} to {line.NODES - 1}"),
        Patch(facecolor="white", edgecolor="black", label="phased-amplifier cell k"),
        Patch(facecolor=TAP_STAGE_FILL, edgecolor="black", label="slice 0, with the tap stage"),
    ]
    for kind in line.WIRE_KINDS.values():
        handles.append(Line2D([], [], color=KIND_COLOURS[kind], marker=KIND_MARKERS[kind], markeredgecolor="black",
                              markeredgewidth=0.5, label=length_words(kind, drawing)))
    handles += [
        Line2D([], [], color="grey", linestyle=SIDE_STYLES["a"], label="wire of amplifier A (drives node 4k)"),
        Line2D([], [], color="grey", linestyle=SIDE_STYLES["b"],
               label=f"wire of amplifier B (drives node 4k + {line.SEGMENTS})"),
    ]
    axes.legend(handles=handles, loc="center", fontsize=9, frameon=False, title="markers are tap points",
                title_fontsize=9)

    reach = half_side_um() + 2.6 * LABEL_UM
    axes.set_xlim(-reach / 1000, reach / 1000)
    axes.set_ylim(-reach / 1000, reach / 1000)
    axes.set_aspect("equal")
    axes.set_xlabel("mm")
    axes.set_ylabel("mm")
    axes.grid(color="#e5e5e5", linewidth=0.6, zorder=0)
    axes.set_axisbelow(True)
    axes.set_title(f"Ring: {line.SEGMENTS} segments of {line.SEGMENT_UM:g} um a conductor, "
                   f"{2 * half_side_um() / 1000:.2f} mm a side", fontsize=12)
    sheet.text(0.5, 0.012, "The ring and the places of cells and taps are to scale. Conductor spacing, wire offsets and cell size are not.",
               ha="center", fontsize=9, color="#555555")
    return sheet


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path("doc/ring.png")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure(ring_drawing()).savefig(path, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
