import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rtwo import line

ROOT = Path(__file__).resolve().parent.parent

# line's share at one position, nominal, code 7 and code 0, as the bench states them
LINE = 2.330e-3
LINE_CODE7 = 1.915e-3
LINE_CODE0 = 2.788e-3

# Stand-in slices draw SLICE_PER_VOLT siemens per volt on their vtune pin from each line, so each
# copy's loss follows its tune source. The nqs_ copies get tune sources of their own.
SLICE_PER_VOLT = 0.1e-3
QS_VOLTS = {"nominal": 0.8, "code0": 0.2, "code7": 1.6}
NQS_VOLTS = {"nominal": 1.3, "code0": 0.7, "code7": 1.2}
SLICE_QS = {name: SLICE_PER_VOLT * volts for name, volts in QS_VOLTS.items()}
SLICE_NQS = {name: SLICE_PER_VOLT * volts for name, volts in NQS_VOLTS.items()}

# whole loss without the wires
LOSS = LINE + SLICE_NQS["nominal"]
LOSS_CODE7 = LINE_CODE7 + SLICE_NQS["code7"]
LOSS_CODE0 = LINE_CODE0 + SLICE_NQS["code0"]

# stand-in cells with a known in-phase current at out_a, for the bench's arithmetic
CELLS = {
    "gain_two": f"bgain out_a vss i = -{2 * LOSS} * (v(out_a) - 0.9)",
    "load_one": f"rload out_a vss {1 / LOSS}",
    "capacitor": "cload out_a vss 200f",
}

# level-54 devices under the kit's names, unconnected, so that the bench's alter finds them
DEVICES = "\n".join([f"xm{m} vss vss vss vss sky130_fd_pr__nfet_01v8" for m in range(1, 9)]
                    + [f"xm{m} vss vss vss vss sky130_fd_pr__nfet_03v3_nvt" for m in (9, 10)])
SLICE = f"""
.model stand_in nmos level=54
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b stand_in l=0.5u w=1u
.ends
.subckt sky130_fd_pr__nfet_03v3_nvt d g s b
msky130_fd_pr__nfet_03v3_nvt d g s b stand_in l=0.5u w=1u
.ends
.subckt varactor_slice vss line_a line_b vtune cbus0 cbus1 cbus2
bline_a line_a vss i = {SLICE_PER_VOLT} * v(vtune) * (v(line_a) - 0.9)
bline_b line_b vss i = {SLICE_PER_VOLT} * v(vtune) * (v(line_b) - 0.9)
{DEVICES}
.ends
"""


def deck_text(body, slice_text=SLICE, replace=None):
    deck = (ROOT / "benches" / "cell_gain.sp").read_text()
    deck = deck.replace("../spice/rtwo_line.spice", str(ROOT / "spice" / "rtwo_line.spice"))
    for name, volts in NQS_VOLTS.items():
        old = f"xnqs_{name} source_outa source_outb tune{round(10 * QS_VOLTS[name]):02d} "
        assert old in deck, old
        deck = deck.replace(old, f"vnqs_{name} tune_nqs_{name} 0 dc {volts}\nxnqs_{name} source_outa source_outb tune_nqs_{name} ")
    for old, new in (replace or {}).items():
        assert old in deck, old
        deck = deck.replace(old, new)

    # a plain metal resistor stands in for the kit's, which needs the kit's parameter files
    stand_ins = (".param vdd=1.8 wire_cap_scale=1\n.model sky130_fd_pr__res_generic_m4 r rsh=0.046\n"
                 f".subckt phased_cell vdd vss out_a out_b trg_a trg_b pre_a pre_b\n{body}\n.ends\n{slice_text}")
    return deck.replace(".control", stand_ins + ".control", 1)


def run_deck(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "cell_gain.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)


def run_bench(tmp_path, body, **edits):
    result = run_deck(tmp_path, deck_text(body, **edits))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert "forward_small" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    assert result.returncode == 0, result.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


def wire_loss():
    """Conductance of one trigger and one precharge wire with no gate behind them."""
    return line.wire("trigger").conductance(0.0) + line.wire("precharge").conductance(0.0)


def test_wire_loss_matches_the_generator(tmp_path):
    figures = run_bench(tmp_path, CELLS["capacitor"])
    assert figures["wires_ms"] == pytest.approx(1e3 * wire_loss(), rel=0.03)
    assert figures["wires_ms"] > 0


def test_slice_copies_read_their_own_loss(tmp_path):
    # each copy's loss by hand, the channel allowance of code 7 below zero as its nqs_ copy reads less
    figures = run_bench(tmp_path, CELLS["capacitor"])
    assert figures["varactor_ms"] == pytest.approx(1e3 * SLICE_QS["nominal"], rel=0.01)
    assert figures["channel_ms"] == pytest.approx(1e3 * (SLICE_NQS["nominal"] - SLICE_QS["nominal"]), rel=0.02)
    assert figures["channel_ms_code0"] == pytest.approx(1e3 * (SLICE_NQS["code0"] - SLICE_QS["code0"]), rel=0.02)
    assert figures["channel_ms_code7"] == pytest.approx(1e3 * (SLICE_NQS["code7"] - SLICE_QS["code7"]), rel=0.02)
    assert figures["channel_ms_code7"] < 0 < figures["channel_ms"]


def test_small_signal_slice_comes_from_the_ac(tmp_path):
    # A cubic stand-in reads 1.75 times its .ac conductance at 50 mV and 28 times at 300 mV in a
    # transient, so the 50 mV figures must hold the .ac value and the larger swings the transient's.
    cubic = SLICE.replace("* (v(line_a) - 0.9)", "* (v(line_a) - 0.9) * (1 + 400 * (v(line_a) - 0.9)^2)")
    cubic = cubic.replace("* (v(line_b) - 0.9)", "* (v(line_b) - 0.9) * (1 + 400 * (v(line_b) - 0.9)^2)")
    assert cubic.count("400") == 2
    figures = run_bench(tmp_path, CELLS["gain_two"], slice_text=cubic)
    wires = figures["wires_ms"] / 1e3
    assert figures["varactor_ms"] == pytest.approx(1e3 * SLICE_QS["nominal"], rel=0.01)
    assert figures["channel_ms"] == pytest.approx(1e3 * (SLICE_NQS["nominal"] - SLICE_QS["nominal"]), rel=0.02)
    for name in ("forward_mv50", "reverse_mv50", "forward_small"):
        assert figures[name] == pytest.approx(2 * LOSS / (LOSS + wires), rel=0.02), name
    swing = SLICE_NQS["nominal"] * (1 + 0.75 * 400 * 0.3 ** 2)
    assert figures["forward_mv300"] == pytest.approx(2 * LOSS / (LINE + swing + wires), rel=0.02)


def test_negative_conductance_of_twice_the_loss(tmp_path):
    figures = run_bench(tmp_path, CELLS["gain_two"])
    wires = figures["wires_ms"] / 1e3
    for name in ("forward_mv50", "forward_mv850", "reverse_mv50", "reverse_max"):
        assert figures[name] == pytest.approx(2 * LOSS / (LOSS + wires), rel=0.02), name
    assert figures["reverse_max_code7"] == pytest.approx(2 * LOSS / (LOSS_CODE7 + wires), rel=0.02)
    assert figures["forward_small_code0"] == pytest.approx(2 * LOSS / (LOSS_CODE0 + wires), rel=0.02)
    assert figures["forward_small_no_channel"] == pytest.approx(
        2 * LOSS / (LINE + SLICE_QS["nominal"] + wires), rel=0.02)
    assert figures["forward_small_code0_no_channel"] == pytest.approx(
        2 * LOSS / (LINE_CODE0 + SLICE_QS["code0"] + wires), rel=0.02)
    assert figures["reverse_max_code7"] > figures["reverse_max"] > figures["forward_small_code0"]
    assert figures["forward_small_no_channel"] > figures["forward_small"]
    assert figures["forward_small_code0_no_channel"] > figures["forward_small_code0"]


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


@pytest.mark.parametrize("slice_text, replace, message", [
    (SLICE.replace("xm10 vss vss vss vss sky130_fd_pr__nfet_03v3_nvt\n", ""), None, "do not read as set for the .ac"),
    (SLICE, {"tune16 high high high slice_qs_code7 slice_point": "tune16 high high high slice_code7 slice_point"},
     "1 slice copies missing from the .ac"),
    (SLICE, {"ac lin 1 2.5g 2.5g\n": ""}, "holds 0 points"),
    (SLICE, {"ac lin 1 2.5g 2.5g": "ac lin 1 5g 5g"}, "not at 2.5 GHz"),
    (SLICE, {"source_outa 0 dc {vdc} ac 1 sin(": "source_outa 0 dc {vdc} sin("}, "no small-signal drive on slice_qs_nominal"),
])
def test_missing_slice_input_fails(tmp_path, slice_text, replace, message):
    result = run_deck(tmp_path, deck_text(CELLS["capacitor"], slice_text=slice_text, replace=replace))
    assert result.returncode != 0
    assert message in result.stdout
    assert "forward_small =" not in result.stdout


def test_bench_losses_follow_the_line_estimates():
    import math

    from rtwo import ringrun

    deck = (ROOT / "benches" / "cell_gain.sp").read_text()
    stated = {name: float(value) for name, value in re.findall(r"^let (loss_line\w*) = ([\d.e-]+)$", deck, re.M)}
    omega = 2 * math.pi * line.FREQUENCY_HZ
    for name, settings in (("loss_line", ringrun.Settings()), ("loss_line_code0", ringrun.Settings(0, 0.2)),
                           ("loss_line_code7", ringrun.Settings(7, 1.6))):
        assert stated[name] == pytest.approx(omega * settings.position_capacitance() / line.Q_LINE, rel=1e-3), name
    assert (LINE, LINE_CODE0, LINE_CODE7) == pytest.approx(
        (stated["loss_line"], stated["loss_line_code0"], stated["loss_line_code7"]))
