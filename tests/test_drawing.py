import math
import struct

import pytest

from rtwo import drawing, line

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_drawing_writes_a_small_png(tmp_path):
    path = tmp_path / "doc" / "ring.png"
    drawing.main(["drawing", str(path)])
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    assert 20_000 < len(data) < 150_000
    width, height = struct.unpack(">II", data[16:24])
    assert 800 <= width <= 1000 and 800 <= height <= 1000


def test_every_pin_has_a_wire():
    wires = drawing.ring_drawing().wires
    pins = [name for name in line.core_ports() if name[:3] in line.WIRE_KINDS]
    assert sorted(wire.pin for wire in wires) == sorted(pins)
    assert {wire.kind for wire in wires} == set(line.WIRE_KINDS.values())


@pytest.mark.parametrize("kind", sorted(line.WIRE_KINDS.values()))
def test_wire_routes_run_from_cell_to_tap(kind):
    pins = line.tap_map()
    for wire in drawing.ring_drawing().wires:
        if wire.kind != kind:
            continue
        assert drawing.path_length(wire.route) == pytest.approx(line.wire_path_um(wire.pin), rel=0.01)
        cell = drawing.ring_point(line.position_segment(pins["drv_" + wire.pin[4:]]))
        tap = drawing.ring_point(line.position_segment(pins[wire.pin]))
        assert math.dist(wire.route[0], cell) < 1e-6
        assert math.dist(wire.route[-1], tap) < 1e-6


def test_a_route_turns_the_corner_it_passes():
    # cell 1 sits two segments past a corner, so its precharge wire has to turn it
    corner = line.corner_segments()[0]
    pins = line.tap_map()
    start = line.position_segment(pins["drv_a1"])
    assert 0 < (start - corner) % line.SEGMENTS < line.reach_segments("precharge")
    route = drawing.wire_route("pre_a1")
    assert len(route) == 3
    assert math.dist(route[1], drawing.ring_point(corner)) < 1e-6


def test_inset_points_lie_at_right_angles_inside_the_ring():
    half = drawing.half_side_um()
    for place in (0.5, 3, 7.25, 21):
        x, y = drawing.ring_point(place, 100)
        assert max(abs(x), abs(y)) == pytest.approx(half - 100)
    for corner in line.corner_segments():
        x, y = drawing.ring_point(corner, 100)
        assert abs(x) == pytest.approx(half - 100) and abs(y) == pytest.approx(half - 100)


def test_crossover_swaps_the_conductors():
    outer, inner = drawing.conductor_path(0), drawing.conductor_path(1)
    assert math.dist(outer[0], inner[-1]) < 1e-6
    assert math.dist(inner[0], outer[-1]) < 1e-6
    assert drawing.path_length(outer) > drawing.path_length(inner)
