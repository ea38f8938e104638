import math
import re
from pathlib import Path

import pytest

from rtwo import line

ROOT = Path(__file__).resolve().parent.parent


def test_tap_rule_on_the_64_node_loop():
    t, p = line.TRIGGER_OFFSET, line.PRECHARGE_OFFSET
    pins = line.tap_map()
    for cell in range(8):
        node_a, node_b = 4 * cell, 4 * cell + 32
        assert pins[f"drv_a{cell}"] == node_a
        assert pins[f"drv_b{cell}"] == node_b
        assert pins[f"trg_a{cell}"] == (node_a + 32 - t) % 64
        assert pins[f"pre_a{cell}"] == (node_a + 32 - t - p) % 64
        assert pins[f"trg_b{cell}"] == (node_b + 32 - t) % 64
        assert pins[f"pre_b{cell}"] == (node_b + 32 - t - p) % 64


def test_taps_are_upstream_on_the_other_conductor():
    # node j + 32 carries the complement of j, so a tap at i + 32 - t is the inverse of node i - t
    pins = line.tap_map()
    for cell in range(8):
        for side, own in (("a", range(0, 32)), ("b", range(32, 64))):
            drive = pins[f"drv_{side}{cell}"]
            trigger = pins[f"trg_{side}{cell}"]
            precharge = pins[f"pre_{side}{cell}"]
            assert (drive - (trigger - 32)) % 64 == line.TRIGGER_OFFSET
            assert (drive - (precharge - 32)) % 64 == line.TRIGGER_OFFSET + line.PRECHARGE_OFFSET
            assert drive in own


def test_cell_zero_at_the_crossover():
    # a rule taken modulo 32 would feed node 0 its own conductor
    pins = line.tap_map(t=6, p=10)
    assert pins["trg_a0"] == 26 and pins["pre_a0"] == 16
    assert pins["trg_b0"] == 58 and pins["pre_b0"] == 48
    assert pins["trg_a1"] == 30 and pins["pre_a1"] == 20


def test_line_elements():
    # Q of 10 at 2.5 GHz on the line's own inductance
    omega = 2 * math.pi * 2.5e9
    assert omega * line.L_SEGMENT_H / line.R_SEGMENT_OHM == pytest.approx(10.0, rel=1e-9)
    assert line.L_SEGMENT_H == pytest.approx(250e-12 * line.SEGMENT_UM / 470, rel=1e-9)
    assert line.C_NODE_F == pytest.approx(40e-15 * line.SEGMENT_UM / 470, rel=1e-9)
    text = line.netlist()
    assert len(re.findall(r"^ll\d+ ", text, re.M)) == 64
    assert len(re.findall(r"^c\d+ ", text, re.M)) == 64
    assert re.search(r"^ll31 m31 l32 ", text, re.M)
    assert re.search(r"^ll63 m63 l0 ", text, re.M)


# ring geometry and tap wires

def test_cells_sit_two_and_six_segments_from_the_corners():
    distances = sorted(line.distance_to_corner(line.position_segment(4 * cell)) for cell in range(8))
    assert distances == [2] * 8
    far = sorted((line.corner_segments()[side] - 4 * cell) % 32 for cell in range(8) for side in range(4))
    assert far.count(6) == 4 and far.count(2) == 4
    assert line.SIDE_SEGMENTS * 4 == line.SEGMENTS


def test_wire_lengths_follow_the_taps():
    t, p = line.TRIGGER_OFFSET, line.PRECHARGE_OFFSET
    for cell in range(8):
        for side in "ab":
            assert line.wire_path_um(f"trg_{side}{cell}") == pytest.approx(t * line.SEGMENT_UM)
            assert line.wire_path_um(f"pre_{side}{cell}") == pytest.approx((t + p) * line.SEGMENT_UM)


def test_wires_of_a_kind_are_equal():
    for kind in ("trg", "pre"):
        lengths = {line.wire_path_um(f"{kind}_{side}{cell}") for cell in range(8) for side in "ab"}
        assert len(lengths) == 1


def test_a_tap_not_upstream_fails(monkeypatch):
    monkeypatch.setattr(line, "trigger_node", lambda node, t=3: (node + 32 + t) % 64)
    with pytest.raises(ValueError):
        line.wire_path_um("trg_a3")


def test_wire_values_per_length():
    wire = line.wire("trigger")
    assert wire.length_um == pytest.approx(line.TRIGGER_OFFSET * line.SEGMENT_UM)
    # 8.42 aF/um2 over 4 um and 36.7 aF/um on each edge, 46 mohm a square
    assert wire.capacitance_f == pytest.approx(107.08e-18 * wire.length_um, rel=1e-6)
    assert wire.resistance_ohm == pytest.approx(0.046 * wire.length_um / 4, rel=1e-6)
    hot = line.wire("trigger", 1.18, "high", 85)
    assert hot.capacitance_f == pytest.approx(1.18 * wire.capacitance_f)
    assert hot.resistance_ohm == pytest.approx(wire.resistance_ohm * 0.053 / 0.046 * (1 + 3.424e-3 * 55))


def test_short_wire_conductance_and_delay():
    # a short RC wire into a gate: G is R (omega C)^2 and the delay R C, to first order
    wire = line.Wire("trigger", 10.0, 0.0, 20.0, 0.0)
    load = 100e-15
    omega = 2 * math.pi * 2.5e9
    assert wire.conductance(load) == pytest.approx(20.0 * (omega * load) ** 2, rel=0.01)
    assert wire.delay(load) == pytest.approx(20.0 * load, rel=0.01)
    assert line.Wire("trigger", 10.0, 0.0, 40.0, 0.0).conductance(load) == pytest.approx(2 * wire.conductance(load), rel=0.02)


def test_ladder_holds_one_section_a_segment():
    text = line.netlist()
    for kind in ("trigger", "precharge"):
        body = re.search(rf"^\.subckt tap_wire_{kind} tap pin vss\n(.*?)^\.ends", text, re.S | re.M).group(1)
        reach = line.reach_segments(kind)
        assert len(re.findall(r"^rs\d+ .* sky130_fd_pr__res_generic_m4 W=4 ", body, re.M)) == reach
        assert len(re.findall(r"^ls\d+ ", body, re.M)) == reach
        assert len(re.findall(r"^cs\d+ .*\*wire_cap_scale\}$", body, re.M)) == reach
        assert re.search(rf"^ls{reach} m{reach} pin ", body, re.M)


def test_every_tap_pin_goes_through_its_wire():
    text = line.netlist()
    pins = line.tap_map()
    for name, node in pins.items():
        if name.startswith("drv"):
            continue
        kind = line.WIRE_KINDS[name[:3]]
        assert re.search(rf"^xw{name} l{node} w{name} vss tap_wire_{kind}$", text, re.M), name


def test_wire_report_prints_every_corner():
    report = line.wire_report()
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        assert len(re.findall(rf"^{corner} +(trigger|precharge) ", report, re.M)) == 2


def test_committed_line_is_current():
    assert (ROOT / "spice" / "rtwo_line.spice").read_text() == line.netlist()


def test_ring_instance_follows_core_ports():
    core = (ROOT / "spice" / "rtwo_core.spice").read_text()
    header = re.search(r"^\.subckt rtwo_core (.*?)\n(?!\+)", core, re.S | re.M).group(1)
    ports = header.replace("\n+", " ").split()
    assert ports == line.core_ports()


def test_cell_gain_bench_uses_the_same_offsets():
    deck = (ROOT / "benches" / "cell_gain.sp").read_text()
    match = re.search(r"^\.param t=(\d+) p=(\d+)", deck, re.M)
    assert (int(match.group(1)), int(match.group(2))) == (line.TRIGGER_OFFSET, line.PRECHARGE_OFFSET)


def test_documented_wire_table_matches_the_generator():
    # doc/ring.md carries the output of `python3 -m rtwo.line --wires` as a table
    doc = (ROOT / "doc" / "ring.md").read_text()
    documented = re.findall(r"^\| (tt|ss_hot|ss_cold|ff_cold) \| (trigger|precharge) \| (.*) \|$", doc, re.M)
    printed = re.findall(r"^(tt|ss_hot|ss_cold|ff_cold) +(trigger|precharge) +(.*)$", line.wire_report(), re.M)
    assert len(printed) == 8
    assert [(corner, kind) for corner, kind, _ in documented] == [(corner, kind) for corner, kind, _ in printed]
    for (_, _, cells), (_, _, values) in zip(documented, printed):
        written = [float(value) for value in cells.split(" | ")]
        generated = [float(value) for value in values.split()]
        assert written == pytest.approx(generated, rel=0.002, abs=0.0011)
