import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "varactor_q" / "ideal_slices.sp"
OMEGA = 2 * math.pi * 2.5e9
WIDTHS = [195, 14.4, 28.8, 57.6]
BOLTZMANN = 1.380649e-23
TEMPERATURE = 273.15 + 27


def edit(text, replace=None, params=None):
    for old, new in (replace or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    return text


def run_deck(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / CASE.name
    path.write_text(text.replace("../../../benches/", f"{ROOT / 'benches'}/"))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def admittance(capacitance, resistance):
    return 1j * OMEGA * capacitance / (1 + 1j * OMEGA * resistance * capacitance)


def readings(text):
    """Each device by hand, from the admittance of its own series R-C and of its overlap R-C."""
    defaults = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.subckt varactor_slice (.*)$", text)[1]))
    overlap = float(re.search(r"(?m)^\.param .*\boverlap=(\S+)", text)[1])
    overlap_ohm_um = float(re.search(r"(?m)^\.param .*\boverlap_ohm_um=(\S+)", text)[1])
    capacitance, quality = {}, {}
    for run, given in re.findall(r"(?m)^xdut(\d) .* varactor_slice(.*)$", text):
        values = {**defaults, **dict(re.findall(r"(\w+)=(\S+)", given))}
        for device, width in enumerate(WIDTHS, 1):
            intrinsic, q = 1e-15 * float(values[f"c{device}"]), float(values[f"q{device}"])
            total = admittance(intrinsic, 1 / (q * OMEGA * intrinsic))
            total += admittance(1e-15 * overlap * width, overlap_ohm_um / width)
            capacitance[int(run), device] = 1e15 * total.imag / OMEGA
            quality[int(run), device] = total.imag / total.real
    return capacitance, quality


def expected(text):
    capacitance, quality = readings(text)
    rfine = 1e3 * float(re.search(r"(?m)^\.param .*\brfine=(\S+)k", text)[1])
    return {
        "c_fine_ff_vt02": capacitance[1, 1],
        "c_fine_ff_vt09": capacitance[3, 1],
        "c_fine_ff_vt16": capacitance[5, 1],
        "q_fine_vt02": quality[1, 1],
        "q_fine_vt09": quality[3, 1],
        "q_fine_vt16": quality[5, 1],
        "c_slope_ff_per_v": (capacitance[2, 1] - capacitance[4, 1]) / 0.1,
        "c_fine_range_ff": capacitance[1, 1] - capacitance[5, 1],
        "c_unit_high_ff": sum(capacitance[7, device] for device in (2, 3, 4)) / 7,
        "c_unit_low_ff": sum(capacitance[6, device] for device in (2, 3, 4)) / 7,
        "q_coarse_min": min(quality[run, device] for run in (6, 7) for device in (2, 3, 4)),
        "c_bank_code4_ff": sum(capacitance[3, device] for device in (2, 3, 4)),
        "c_line_ff": sum(capacitance[3, device] for device in range(1, 5)),
        "noise_fine_nv": 1e9 * math.sqrt(4 * BOLTZMANN * TEMPERATURE * (1e3 + rfine)),
        "r_fine_noise_kohm": rfine / 1e3,
    }


def check(figures, answers):
    assert figures.keys() == answers.keys()
    for name, answer in answers.items():
        if name == "c_slope_ff_per_v":
            assert figures[name] == pytest.approx(answer, abs=2), name
        else:
            assert figures[name] == pytest.approx(answer, rel=1e-3), name


@pytest.mark.parametrize("overlap, overlap_ohm_um", [(0.5, 1), (1.0, 1), (0, 1), (0.5, 2000)])
def test_series_rc_and_overlap_read_back(tmp_path, overlap, overlap_ohm_um):
    # what no gate charge holds, capacitance and loss, is shared out by width, and none when there is none
    text = edit(CASE.read_text(), params={"overlap": overlap, "overlap_ohm_um": overlap_ohm_um})
    result, figures = run_deck(tmp_path, text)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in (result.stdout + result.stderr).lower()
    check(figures, expected(text))


def test_resistor_noise_scales(tmp_path):
    text = edit(CASE.read_text(), params={"rfine": "5k"})
    _, figures = run_deck(tmp_path, text)
    assert figures["r_fine_noise_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert figures["noise_fine_nv"] == pytest.approx(expected(text)["noise_fine_nv"], rel=1e-3)


def test_slope_sign_follows_the_curve(tmp_path):
    # a fine varactor that rises with vtune gives a negative slope
    text = edit(CASE.read_text(), replace={"varactor_slice c1=300 q1=40": "varactor_slice c1=230 q1=40"})
    _, figures = run_deck(tmp_path, text)
    assert expected(text)["c_slope_ff_per_v"] == pytest.approx(-199, abs=1)
    assert figures["c_slope_ff_per_v"] == pytest.approx(expected(text)["c_slope_ff_per_v"], abs=2)


@pytest.mark.parametrize("run, replace", [(6, {}), (7, {"q3=130 q4=90": "q3=130 q4=50"})])
def test_lowest_coarse_q_from_either_code(tmp_path, run, replace):
    # the lowest Q lies at code 0 (run 6) as the deck stands, and at code 7 (run 7) once one unit there is worse
    text = edit(CASE.read_text(), replace=replace)
    _, quality = readings(text)
    lowest, where = min((quality[each, device], each) for each in (6, 7) for device in (2, 3, 4))
    assert where == run
    _, figures = run_deck(tmp_path, text)
    assert figures["q_coarse_min"] == pytest.approx(lowest, rel=1e-3)


@pytest.mark.parametrize("replace, message", [
    ({"  let gate_charge_{$r}_3 = ": "  let unused_{$r}_3 = "}, "inputs missing"),
    ({"xd5 la5 lb5 drive\n": ""}, "inputs missing"),
    ({"linearize\n": ""}, "not uniform"),
    ({"tran 1p 12n 10.4n": "tran 1p 12n 10.5n"}, "periods"),
    ({"vt3 t3s 0 dc {vt3} ac 1": "rt3s t3s 0 1"}, "noise run failed"),
])
def test_missing_or_garbled_input_fails(tmp_path, replace, message):
    result, figures = run_deck(tmp_path, edit(CASE.read_text(), replace=replace))
    assert result.returncode != 0
    assert message in result.stdout
    assert "r_fine_noise_kohm" not in figures
