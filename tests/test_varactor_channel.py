import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "varactor_channel" / "ideal_slices.sp"
OMEGA = 2 * math.pi * 2.5e9
SETTINGS = ["vt02", "vt08", "vt16", "code0_vt02", "code7_vt16"]
UNITS = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    return float(text[:-1]) * UNITS[text[-1]] if text[-1] in UNITS else float(text)


def edit(text, replace=None):
    for old, new in (replace or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    return text


def copy_values(text, copy):
    given = re.search(rf"(?m)^x{copy} .* point g=(\S+) c=(\S+)$", text)
    return number(given[1]), number(given[2])


def run_deck(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / CASE.name
    path.write_text(text.replace("../../../benches/", f"{ROOT / 'benches'}/"))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def expected(text):
    """Each copy by hand: g and c on line_a, skew times both on line_b, read as their mean."""
    skew = float(re.search(r"(?m)^\.subckt point .* skew=(\S+)$", text)[1])
    mean = (1 + skew) / 2
    figures = {}
    for setting in SETTINGS:
        g_qs, c_qs = copy_values(text, f"qs_{setting}")
        g_nqs, c_nqs = copy_values(text, f"nqs_{setting}")
        g_swing, c_swing = copy_values(text, f"swing_{setting}")
        figures[f"varactor_ms_{setting}"] = 1e3 * mean * g_qs
        figures[f"channel_ms_{setting}"] = 1e3 * mean * (g_nqs - g_qs)
        figures[f"q_channel_{setting}"] = OMEGA * c_nqs / g_nqs
        figures[f"c_qs_ff_{setting}"] = 1e15 * mean * c_qs
        figures[f"c_nqs_ff_{setting}"] = 1e15 * mean * c_nqs
        figures[f"channel_swing_ms_{setting}"] = 1e3 * mean * (g_swing - g_qs)
        figures[f"c_swing_ff_{setting}"] = 1e15 * mean * c_swing
        figures[f"c_qs_swing_ff_{setting}"] = 1e15 * mean * c_qs
    return figures


def check(figures, answers):
    assert figures.keys() == answers.keys()
    for name, answer in answers.items():
        assert figures[name] == pytest.approx(answer, rel=2e-3, abs=1e-4), name


def test_known_conductances_read_back(tmp_path):
    text = CASE.read_text()
    result, figures = run_deck(tmp_path, text)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in (result.stdout + result.stderr).lower()
    check(figures, expected(text))
    # the nominal setting by hand: 45 and 300 uS on line_a, 1.5 times both on line_b
    assert figures["varactor_ms_vt08"] == pytest.approx(0.05625, rel=2e-3)
    assert figures["channel_ms_vt08"] == pytest.approx(0.31875, rel=2e-3)
    assert figures["c_nqs_ff_vt08"] == pytest.approx(618.75, rel=2e-3)
    # the swing copy of code 7 reads below zero and gates nothing
    assert figures["channel_swing_ms_code7_vt16"] == pytest.approx(-0.0125, rel=2e-3)


def test_settings_are_not_exchanged(tmp_path):
    # exchanging two settings' copies exchanges their figures
    text = edit(CASE.read_text(), replace={
        "la_qs_vt02 lb_qs_vt02 point g=50u c=600f": "la_qs_vt02 lb_qs_vt02 point g=30u c=320f",
        "la_nqs_vt02 lb_nqs_vt02 point g=400u c=592f": "la_nqs_vt02 lb_nqs_vt02 point g=32u c=318f",
        "la_qs_code7_vt16 lb_qs_code7_vt16 point g=30u c=320f": "la_qs_code7_vt16 lb_qs_code7_vt16 point g=50u c=600f",
        "la_nqs_code7_vt16 lb_nqs_code7_vt16 point g=32u c=318f": "la_nqs_code7_vt16 lb_nqs_code7_vt16 point g=400u c=592f",
    })
    result, figures = run_deck(tmp_path, text)
    assert result.returncode == 0, result.stdout[-2000:]
    check(figures, expected(text))
    assert figures["varactor_ms_vt02"] == pytest.approx(0.0375, rel=2e-3)
    assert figures["channel_ms_code7_vt16"] == pytest.approx(0.4375, rel=2e-3)


def test_small_signal_and_swing_are_not_exchanged(tmp_path):
    # the nqs_ and swing_ copies exchanged at vt08 move the figures to the other set
    text = edit(CASE.read_text(), replace={
        "la_nqs_vt08 lb_nqs_vt08 point g=300u c=495f": "la_nqs_vt08 lb_nqs_vt08 point g=250u c=505f",
        "la_swing_vt08 lb_swing_vt08 point g=250u c=430f": "la_swing_vt08 lb_swing_vt08 point g=300u c=495f",
    })
    result, figures = run_deck(tmp_path, text)
    assert result.returncode == 0, result.stdout[-2000:]
    check(figures, expected(text))
    assert figures["channel_ms_vt08"] == pytest.approx(0.25625, rel=2e-3)
    assert figures["channel_swing_ms_vt08"] == pytest.approx(0.31875, rel=2e-3)


@pytest.mark.parametrize("setting, values", [
    ("vt02", ("g=50u c=600f", "g=400u c=592f")),
    ("code7_vt16", ("g=30u c=320f", "g=32u c=318f")),
])
def test_negative_channel_fails_at_either_end(tmp_path, setting, values):
    # the quasi-static and nqs copies swapped give a negative channel conductance, first or last setting
    qs, nqs = values
    text = edit(CASE.read_text(), replace={
        f"la_qs_{setting} lb_qs_{setting} point {qs}": f"la_qs_{setting} lb_qs_{setting} point {nqs}",
        f"la_nqs_{setting} lb_nqs_{setting} point {nqs}": f"la_nqs_{setting} lb_nqs_{setting} point {qs}",
    })
    result, figures = run_deck(tmp_path, text)
    assert result.returncode != 0
    assert "1 settings read a negative channel conductance" in result.stdout
    assert figures[f"channel_ms_{setting}"] < 0


def test_small_negative_within_tolerance_passes(tmp_path):
    # 0.4 uS below on line_a, 0.5 uS in the mean, is inside the 1 uS tolerance; 3 uS is not
    base = CASE.read_text()
    inside = edit(base, replace={"point g=32u c=318f": "point g=29.6u c=318f"})
    result, figures = run_deck(tmp_path, inside)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["channel_ms_code7_vt16"] == pytest.approx(-0.0005, rel=0.01)
    outside = edit(base, replace={"point g=32u c=318f": "point g=28u c=318f"})
    result, _ = run_deck(tmp_path, outside)
    assert result.returncode != 0
    assert "negative channel conductance" in result.stdout


@pytest.mark.parametrize("old, new, passes", [
    ("la_nqs_vt08 lb_nqs_vt08 point g=300u c=495f", "la_nqs_vt08 lb_nqs_vt08 point g=300u c=488f", True),
    ("la_nqs_vt08 lb_nqs_vt08 point g=300u c=495f", "la_nqs_vt08 lb_nqs_vt08 point g=300u c=480f", False),
    ("la_nqs_vt08 lb_nqs_vt08 point g=300u c=495f", "la_nqs_vt08 lb_nqs_vt08 point g=300u c=400f", False),
    ("la_nqs_code7_vt16 lb_nqs_code7_vt16 point g=32u c=318f", "la_nqs_code7_vt16 lb_nqs_code7_vt16 point g=32u c=188f", False),
    ("la_nqs_code7_vt16 lb_nqs_code7_vt16 point g=32u c=318f", "la_nqs_code7_vt16 lb_nqs_code7_vt16 point g=32u c=333f", False),
])
def test_capacitance_lost_by_the_nqs_copy_fails(tmp_path, old, new, passes):
    # 2.4 % below passes; 4 %, 20 % and 41 % below, or 4 % above, fail
    result, figures = run_deck(tmp_path, edit(CASE.read_text(), replace={old: new}))
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    assert ("1 settings read the nqs_ capacitance more than 3 %" in result.stdout) != passes
    assert "c_nqs_ff_code7_vt16" in figures


@pytest.mark.parametrize("replace, message", [
    ({"xnqs_vt16 source_a source_b la_nqs_vt16 lb_nqs_vt16 point g=250u c=396f\n": ""}, "1 small-signal inputs missing"),
    ({"xqs_code0_vt02 source_a source_b la_qs_code0_vt02 lb_qs_code0_vt02": "xqs_code0_vt02 source_a source_b la_qs_code0 lb_qs_code0_vt02"}, "small-signal inputs missing"),
    ({"xswing_vt16 source_a source_b la_swing_vt16 lb_swing_vt16 point g=200u c=330f\n": ""}, "1 large-signal inputs missing"),
    ({"vac_b source_b wave_b dc 0 ac 1 180": "vac_b source_b wave_b dc 0"}, "no small-signal drive on lb of qs vt02"),
    ({"ac lin 1 2.5g 2.5g\n": ""}, "holds 0 points"),
    ({"ac lin 1 2.5g 2.5g": "ac lin 1 1.25g 1.25g"}, "small-signal run is at 1.25"),
    ({"ac lin 1 2.5g 2.5g": "ac lin 3 2g 3g"}, "holds 3 points"),
    ({"v(level) - v(swing) * v(phase)": "v(level)"}, "no fundamental swing on lb of qs vt02"),
    ({"linearize\n": ""}, "not uniform"),
    ({"tran 1p 12n 10.4n": "tran 1p 12n 10.5n"}, "periods"),
])
def test_missing_or_garbled_input_fails(tmp_path, replace, message):
    result, figures = run_deck(tmp_path, edit(CASE.read_text(), replace=replace))
    assert result.returncode != 0
    assert message in result.stdout
    assert not any(name.startswith("varactor_ms") for name in figures)
    assert "error" not in result.stdout.lower()
