import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOSS = 1.18e-3

# stand-in cells with a known in-phase current at out_a, for the bench's arithmetic
CELLS = {
    "gain_two": f"bgain out_a vss i = -{2 * LOSS} * (v(out_a) - 0.9)",
    "load_one": f"rload out_a vss {1 / LOSS}",
    "capacitor": "cload out_a vss 200f",
}


def run_bench(tmp_path, body):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches" / "cell_gain.sp").read_text()
    deck = deck.replace(".control", f".param vdd=1.8\n.subckt phased_cell vdd vss out_a out_b trg_a trg_b pre_a pre_b\n"
                                     f"{body}\n.ends\n.control", 1)
    path = tmp_path / "cell_gain.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert "forward_small" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_negative_conductance_of_twice_the_loss(tmp_path):
    figures = run_bench(tmp_path, CELLS["gain_two"])
    for name in ("forward_mv50", "forward_mv850", "reverse_mv50", "reverse_max", "common_max"):
        assert figures[name] == pytest.approx(2.0, rel=0.02), name
    assert figures["reverse_max_code7"] == pytest.approx(2.0 * 1.18 / 0.89, rel=0.02)
    assert figures["forward_small_code0"] == pytest.approx(2.0 * 1.18 / 1.37, rel=0.02)


def test_a_load_reads_minus_one(tmp_path):
    figures = run_bench(tmp_path, CELLS["load_one"])
    assert figures["forward_small"] == pytest.approx(-1.0, rel=0.02)
    assert figures["reverse_max"] == pytest.approx(-1.0, rel=0.02)


def test_a_capacitor_has_no_in_phase_current(tmp_path):
    figures = run_bench(tmp_path, CELLS["capacitor"])
    assert abs(figures["forward_small"]) < 0.02
    assert abs(figures["common_max"]) < 0.02


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_of_unequal_amplitudes_in_both_orders(tmp_path, sign):
    # gain falling with swing (sign 1) or rising with it (sign -1), so the worst lies at either end
    cell = f"bgain out_a vss i = -{LOSS} * (v(out_a) - 0.9) * (1.5 - {sign} * 1.2 * (v(out_a) - 0.9)^2)"
    figures = run_bench(tmp_path, cell)
    forward = [figures[f"forward_mv{level}"] for level in (50, 300, 600, 850)]
    reverse = [figures[f"reverse_mv{level}"] for level in (50, 300, 600, 850)]
    assert len(set(round(value, 3) for value in forward)) == 4
    assert figures["forward_min"] == pytest.approx(min(forward), rel=1e-3)
    assert figures["reverse_max"] == pytest.approx(max(reverse), rel=1e-3)
    assert figures["forward_small"] == pytest.approx(forward[0], rel=1e-3)
    smallest = forward[-1] if sign == 1 else forward[0]
    assert figures["forward_min"] == pytest.approx(smallest, rel=1e-3)
