import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rtwo import varactor_bank as bank

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "varactor_bank"
OMEGA = 2 * math.pi * 2.5e9
VTUNE = bank.VTUNE


def log_of(name, capacitance, quality=None, area=50.0):
    lines = [f"gate_area_um2_{name} = {area}"]
    for k, vtune in enumerate(VTUNE):
        point = f"vt{round(10 * vtune):02d}"
        lines.append(f"c_{name}_{point} = {capacitance[k]}")
        lines.append(f"q_{name}_{point} = {quality[k] if quality else 30}")
    return "\n".join(lines) + "\n"


def case_curve(name):
    return bank.curve(bank.figures((CASES / name).read_text()), "case")


# slope arithmetic

def test_straight_line():
    capacitance = case_curve("straight.log")
    assert bank.chords(capacitance) == pytest.approx([200] * 14)
    assert bank.slope_ratio(capacitance) == pytest.approx(1)
    assert bank.steepest(capacitance) == pytest.approx((200, 1))
    assert bank.rising_chords(capacitance) == 0


def test_kink_gives_its_ratio():
    # 300 fF/V up to 0.7 V and 100 fF/V above it: 3 between 0.3 and 1.2 V
    capacitance = case_curve("kink.log")
    assert bank.slope_ratio(capacitance) == pytest.approx(3)
    slope, per_mean = bank.steepest(capacitance)
    assert slope == pytest.approx(300)
    assert per_mean == pytest.approx(300 / ((150 + 90) / 1.4))


def test_unequal_chords_in_both_orders():
    falling = [500 - 100 * (vtune - 0.2) for vtune in VTUNE]
    early = list(falling)
    for k in range(3, len(early)):
        early[k] -= 40  # 500 fF/V on the chord 0.4 to 0.5 V
    late = list(falling)
    for k in range(10, len(late)):
        late[k] -= 40  # the same chord at 1.1 to 1.2 V
    for capacitance in (early, late):
        assert bank.slope_ratio(capacitance) == pytest.approx(5)
        assert bank.steepest(capacitance)[0] == pytest.approx(500)
    assert bank.chords(early)[2] == pytest.approx(500)
    assert bank.chords(late)[9] == pytest.approx(500)


def test_steep_chord_outside_the_even_span():
    capacitance = [500 - 100 * (vtune - 0.2) for vtune in VTUNE]
    for k in range(1, len(capacitance)):
        capacitance[k] -= 60  # 700 fF/V on the chord 0.2 to 0.3 V, outside 0.3 to 1.2 V
    assert bank.slope_ratio(capacitance) == pytest.approx(1)
    slope, per_mean = bank.steepest(capacitance)
    assert slope == pytest.approx(700)
    assert per_mean == pytest.approx(700 / (200 / 1.4))


def test_rising_chord_has_no_ratio():
    capacitance = [500 - 100 * (vtune - 0.2) for vtune in VTUNE]
    capacitance[6] = capacitance[5] + 5
    assert bank.slope_ratio(capacitance) is None
    assert bank.rising_chords(capacitance) == 1
    figures = bank.bank_figures(bank.figures(log_of("x", capacitance)), "x")
    assert figures["slope_ratio_x"] == 1e6
    assert figures["rising_chords_x"] == 1


def test_fixed_per_range_scales_wiring_by_gate_area():
    capacitance = [500 - 200 * (vtune - 0.2) for vtune in VTUNE]
    top, span = capacitance[-1], capacitance[0] - capacitance[-1]
    single = bank.fixed_per_range(capacitance, bank.REFERENCE_AREA_UM2)
    double = bank.fixed_per_range(capacitance, 2 * bank.REFERENCE_AREA_UM2)
    assert single == pytest.approx((top + bank.REFERENCE_WIRING_FF) / span)
    assert double == pytest.approx((top + 2 * bank.REFERENCE_WIRING_FF) / span)
    assert bank.REFERENCE_WIRING_FF == pytest.approx(43 + 75 * 97.5 / 147.9)


def test_bank_figures_pick_the_worst_q():
    capacitance = [500 - 200 * (vtune - 0.2) for vtune in VTUNE]
    for quality in ([40] * 14 + [7], [7] + [40] * 14):
        figures = bank.bank_figures(bank.figures(log_of("x", capacitance, quality)), "x")
        assert figures["q_min_x"] == 7
        assert figures["range_ff_x"] == pytest.approx(280)


@pytest.mark.parametrize("name", ["missing_point.log", "garbled_point.log"])
def test_missing_or_garbled_point_fails(name):
    with pytest.raises(bank.BankError):
        case_curve(name)


def test_non_falling_sweep_fails():
    with pytest.raises(bank.BankError):
        bank.steepest([300.0] * len(VTUNE))
    with pytest.raises(bank.BankError):
        bank.chords([300.0] * 3)


# the deck's measurement on ideal series R-C banks

def run_deck(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = folder / "run.sp"
    path.write_text(text.replace("../../../benches/", f"{ROOT / 'benches'}/"))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(result.stdout)
    return result


def expected(text):
    answers = {}
    for name, point, c, q in re.findall(r"(?m)^x(\w+)_(vt\d\d) .* c=(\S+) q=(\S+)$", text):
        capacitance, quality = 1e-15 * float(c), float(q)
        resistance = 1 / (quality * OMEGA * capacitance)
        admittance = 1j * OMEGA * capacitance / (1 + 1j * OMEGA * resistance * capacitance)
        answers[f"c_{name}_{point}"] = 1e15 * admittance.imag / OMEGA
        answers[f"q_{name}_{point}"] = admittance.imag / admittance.real
    return answers


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    text = (CASES / "ideal_banks.sp").read_text()
    result = run_deck(folder, text)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder, text, bank.figures(result.stdout)


def test_ideal_banks_read_back(ideal_run):
    _, text, figures = ideal_run
    answers = expected(text)
    assert len(answers) == 60
    for key, value in answers.items():
        assert figures[key] == pytest.approx(value, rel=1e-3), key
    assert figures["gate_area_um2_single"] == 195
    assert figures["gate_area_um2_steep"] == 50


def test_post_times_each_bank_alone(ideal_run):
    folder, text, _ = ideal_run
    result = subprocess.run(
        [sys.executable, "-m", "rtwo.varactor_bank"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stderr
    figures = bank.figures(result.stdout)
    answers = expected(text)
    steep = [answers[f"c_steep_vt{round(10 * vtune):02d}"] for vtune in VTUNE]
    single = [answers[f"c_single_vt{round(10 * vtune):02d}"] for vtune in VTUNE]
    # the series resistors lower each reading by 1 / (1 + 1 / q^2), so the ratios are near 3 and 1
    assert bank.slope_ratio(steep) == pytest.approx(3, rel=0.02)
    assert figures["slope_ratio_steep"] == pytest.approx(bank.slope_ratio(steep), rel=2e-3)
    assert figures["slope_ratio_single"] == pytest.approx(bank.slope_ratio(single), rel=2e-3)
    assert figures["range_ff_single"] == pytest.approx(single[0] - single[-1], rel=2e-3)
    assert figures["fixed_per_range_steep"] == pytest.approx(bank.fixed_per_range(steep, 50), rel=2e-3)
    assert figures["q_min_steep"] == pytest.approx(8, rel=1e-3)
    assert figures["cpu_ratio_single"] == 1
    assert figures["cpu_tran_s_steep"] > 0
    for name in ("single", "steep"):
        log = (folder / f"time_{name}.log").read_text()
        assert bank.candidates(bank.figures(log)) == [name]


def test_alone_keeps_one_block():
    text = (CASES / "ideal_banks.sp").read_text()
    single = bank.alone(text, "steep")
    assert "xsingle_vt02" not in single and "bank_single" not in single
    assert "xsteep_vt16" in single
    assert "set banks = ( steep )" in single
    with pytest.raises(bank.BankError):
        bank.alone(text, "absent")


def test_missing_point_stops_the_deck(tmp_path):
    text = (CASES / "ideal_banks.sp").read_text()
    text = re.sub(r"(?m)^xsteep_vt07 .*\n", "", text)
    result = run_deck(tmp_path, text)
    assert result.returncode != 0
    assert "inputs missing" in result.stdout
