import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rtwo import line

ROOT = Path(__file__).resolve().parent.parent

# tank loss without the wires, nominal, code 7 and code 0, as the bench states them
LOSS = 2.336e-3
LOSS_CODE7 = 1.953e-3
LOSS_CODE0 = 2.758e-3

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
    deck = deck.replace("../spice/rtwo_line.spice", str(ROOT / "spice" / "rtwo_line.spice"))

    # a plain metal resistor stands in for the kit's, which needs the kit's parameter files
    stand_ins = (".param vdd=1.8 wire_cap_scale=1\n.model sky130_fd_pr__res_generic_m4 r rsh=0.046\n"
                 f".subckt phased_cell vdd vss out_a out_b trg_a trg_b pre_a pre_b\n{body}\n.ends\n")
    deck = deck.replace(".control", stand_ins + ".control", 1)
    path = tmp_path / "cell_gain.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert "forward_small" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in figures.items()}


def wire_loss():
    """Conductance of one trigger and one precharge wire with no gate behind them."""
    return line.wire("trigger").conductance(0.0) + line.wire("precharge").conductance(0.0)


def test_wire_loss_matches_the_generator(tmp_path):
    figures = run_bench(tmp_path, CELLS["capacitor"])
    assert figures["wires_ms"] == pytest.approx(1e3 * wire_loss(), rel=0.03)
    assert figures["wires_ms"] > 0


def test_negative_conductance_of_twice_the_loss(tmp_path):
    figures = run_bench(tmp_path, CELLS["gain_two"])
    wires = figures["wires_ms"] / 1e3
    for name in ("forward_mv50", "forward_mv850", "reverse_mv50", "reverse_max"):
        assert figures[name] == pytest.approx(2 * LOSS / (LOSS + wires), rel=0.02), name
    assert figures["reverse_max_code7"] == pytest.approx(2 * LOSS / (LOSS_CODE7 + wires), rel=0.02)
    assert figures["forward_small_code0"] == pytest.approx(2 * LOSS / (LOSS_CODE0 + wires), rel=0.02)
    assert figures["reverse_max_code7"] > figures["reverse_max"] > figures["forward_small_code0"]


def test_a_load_reads_minus_its_share(tmp_path):
    figures = run_bench(tmp_path, CELLS["load_one"])
    wires = figures["wires_ms"] / 1e3
    assert figures["forward_small"] == pytest.approx(-LOSS / (LOSS + wires), rel=0.02)
    assert figures["reverse_max"] == pytest.approx(-LOSS / (LOSS + wires), rel=0.02)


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


def test_bench_losses_follow_the_line_estimates():
    import math

    from rtwo import ringrun

    deck = (ROOT / "benches" / "cell_gain.sp").read_text()
    stated = {name: float(value) for name, value in re.findall(r"^let (loss_tank\w*) = ([\d.e-]+) \+ 0\.2e-3", deck, re.M)}
    omega = 2 * math.pi * line.FREQUENCY_HZ
    for name, settings in (("loss_tank", ringrun.Settings()), ("loss_tank_code0", ringrun.Settings(0, 0.2)),
                           ("loss_tank_code7", ringrun.Settings(7, 1.6))):
        assert stated[name] == pytest.approx(omega * settings.position_capacitance() / line.Q_LINE, rel=1e-3), name
    assert (LOSS, LOSS_CODE0, LOSS_CODE7) == pytest.approx(
        (stated["loss_tank"] + 0.2e-3, stated["loss_tank_code0"] + 0.2e-3, stated["loss_tank_code7"] + 0.2e-3))
