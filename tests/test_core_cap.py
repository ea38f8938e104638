import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLICE_PINS = ["drv_a", "drv_b", "trg_a", "trg_b", "pre_a", "pre_b"]
PORTS = ["vdd", "vss", "vtune", "coarse0", "coarse1", "coarse2", "tap_a", "tap_b"]
PORTS += [f"{pin}{k}" for k in range(8) for pin in SLICE_PINS]
LINE_PINS = [f"drv_{side}{k}" for k in range(8) for side in "ab"]
BASE_FF = 100.0


def stand_in(loads=None, couplings=(), ports=PORTS):
    """An rtwo_core of capacitors: each line pin to vss, BASE_FF unless loads says otherwise."""
    loads = loads or {}
    rows = [f".subckt rtwo_core {' '.join(ports)}"]
    rows += [f"c{pin} {pin} vss {loads.get(pin, BASE_FF)}f" for pin in LINE_PINS]
    rows += [f"cx{n} {a} {b} {farads}f" for n, (a, b, farads) in enumerate(couplings)]
    rows += ["rbias vdd vss 1k", ".ends rtwo_core"]
    return "\n".join(rows) + "\n"


def run_deck(tmp_path, core):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, rest = (ROOT / "benches" / "core_cap.sp").read_text().split("\n", 1)
    (tmp_path / "core.sp").write_text(core)
    (tmp_path / "core_cap.sp").write_text(f"{title}\n.include core.sp\n{rest}")
    result = subprocess.run(["ngspice", "-b", "core_cap.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+_ff) = (\S+)$", result.stdout, re.M)}
    return result, figures


def pin_figures(figures):
    return {pin: figures[f"cap_{pin}_ff"] for pin in LINE_PINS}


@pytest.mark.parametrize("pin", ["drv_a0", "drv_b7"])
@pytest.mark.parametrize("step", [1.0, -1.0])
def test_spread_of_one_odd_pin(tmp_path, pin, step):
    # the odd pin is measured first or last, and is the largest or the smallest
    _, figures = run_deck(tmp_path, stand_in({pin: BASE_FF + step}))
    expected = {each: BASE_FF + step * (each == pin) for each in LINE_PINS}
    assert pin_figures(figures) == pytest.approx(expected, rel=1e-4)
    assert figures["line_cap_spread_ff"] == pytest.approx(1.0, rel=0.01)
    assert figures["line_cap_mean_ff"] == pytest.approx(BASE_FF + step / 16, rel=1e-4)


def test_double_load_reads_double(tmp_path):
    _, figures = run_deck(tmp_path, stand_in({"drv_b3": 2 * BASE_FF}))
    assert figures["cap_drv_b3_ff"] == pytest.approx(2 * BASE_FF, rel=1e-4)
    assert figures["cap_drv_a3_ff"] == pytest.approx(BASE_FF, rel=1e-4)
    assert figures["line_cap_spread_ff"] == pytest.approx(BASE_FF, rel=1e-4)


@pytest.mark.parametrize("heavier, lighter", [("a", "b"), ("b", "a")])
def test_spread_is_taken_within_each_conductor(tmp_path, heavier, lighter):
    # a whole conductor 3 fF heavier is no spread between slices, but shows in the a-b figure;
    # the larger of the two conductors' spreads is the one printed, whichever it is
    loads = {f"drv_{heavier}{k}": BASE_FF + 3 for k in range(8)}
    loads[f"drv_{heavier}5"] = BASE_FF + 3.4
    loads[f"drv_{lighter}2"] = BASE_FF + 0.2
    _, figures = run_deck(tmp_path, stand_in(loads))
    assert figures["line_cap_spread_ff"] == pytest.approx(0.4, rel=0.01)
    assert figures["line_cap_ab_ff"] == pytest.approx(3.0 + 0.4 / 8 - 0.2 / 8, rel=0.01)


def test_other_pins_are_ac_ground(tmp_path):
    # capacitance to another line pin or to a tap pin counts in full
    couplings = [("drv_a0", "drv_b0", 10), ("drv_a5", "trg_a5", 4)]
    _, figures = run_deck(tmp_path, stand_in(couplings=couplings))
    found = pin_figures(figures)
    assert found["drv_a0"] == pytest.approx(BASE_FF + 10, rel=1e-4)
    assert found["drv_b0"] == pytest.approx(BASE_FF + 10, rel=1e-4)
    assert found["drv_a5"] == pytest.approx(BASE_FF + 4, rel=1e-4)
    assert found["drv_a1"] == pytest.approx(BASE_FF, rel=1e-4)


def test_missing_port_fails(tmp_path):
    result, figures = run_deck(tmp_path, stand_in(ports=[port for port in PORTS if port != "pre_b7"]))
    assert not figures
    assert re.search(r"error", result.stdout + result.stderr, re.I)
