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
    assert line.R_SEGMENT_OHM == pytest.approx(0.3927, abs=1e-4)
    text = line.netlist()
    assert len(re.findall(r"^ll\d+ ", text, re.M)) == 64
    assert len(re.findall(r"^c\d+ ", text, re.M)) == 64
    assert re.search(r"^ll31 m31 l32 ", text, re.M)
    assert re.search(r"^ll63 m63 l0 ", text, re.M)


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
