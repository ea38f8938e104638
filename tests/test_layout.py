import re
from pathlib import Path

import pytest

from rtwo import line

ROOT = Path(__file__).resolve().parent.parent


def ring_variables():
    text = (ROOT / "layout" / "rtwo_core.tcl").read_text()
    block = re.search(r"namespace eval ring \{(.*?)\n\}", text, re.S).group(1)
    return {name: value for name, value in re.findall(r"variable (\w+) ([\d.]+)", block)}


def test_drawn_ring_follows_the_line_model():
    ring = ring_variables()
    assert float(ring["segment"]) == pytest.approx(line.SEGMENT_UM)
    assert int(ring["segments"]) == line.SEGMENTS
    assert int(ring["side_segments"]) == line.SIDE_SEGMENTS
    assert int(ring["first_corner"]) == line.FIRST_CORNER_SEGMENT
    assert int(ring["spacing"]) == line.SPACING
    assert int(ring["cells"]) == line.CELLS


def test_layout_fault_moves_one_trigger_pin():
    patch = (ROOT / "tests" / "faults" / "trigger_pin_wrong_conductor.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")
    added = [row[1:].strip() for row in patch.splitlines() if row.startswith("+") and not row.startswith("+++")]
    assert "dict set pins trg_a [dict get $pins trg_b]" in added
