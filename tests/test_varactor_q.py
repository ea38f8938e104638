import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "varactor_q" / "ideal_slices.sp"
OMEGA = 2 * math.pi * 2.5e9
WIDTHS = {1: 36, 2: 16.8, 3: 33.6, 4: 67.2, 5: 200}
VOLTS = [0.2, 0.4, 0.6, 0.75, 0.8, 0.85, 1.0, 1.2, 1.4, 1.6]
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
    overlap = {device: float(re.search(rf"(?m)^\.param .*\b{name}=(\S+)", text)[1])
               for device, name in ((1, "overlap"), (2, "overlap"), (3, "overlap"), (4, "overlap"), (5, "overlap5"))}
    overlap_ohm_um = float(re.search(r"(?m)^\.param .*\boverlap_ohm_um=(\S+)", text)[1])
    admittances = {}
    for run, given in re.findall(r"(?m)^xdut(\d+) .* varactor_slice(.*)$", text):
        values = {**defaults, **dict(re.findall(r"(\w+)=(\S+)", given))}
        for device, width in WIDTHS.items():
            intrinsic, q = 1e-15 * float(values[f"c{device}"]), float(values[f"q{device}"])
            total = admittance(intrinsic, 1 / (q * OMEGA * intrinsic))
            total += admittance(1e-15 * overlap[device] * width, overlap_ohm_um / width)
            admittances[int(run), device] = total
    return admittances


def capacitance(total):
    return 1e15 * total.imag / OMEGA


def quality(total):
    return total.imag / total.real


def intrinsic(text, run, device):
    defaults = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.subckt varactor_slice (.*)$", text)[1]))
    given = re.search(rf"(?m)^xdut{run} .* varactor_slice(.*)$", text)[1]
    values = {**defaults, **dict(re.findall(r"(\w+)=(\S+)", given))}
    c, q = 1e-15 * float(values[f"c{device}"]), float(values[f"q{device}"])
    return capacitance(admittance(c, 1 / (q * OMEGA * c)))


def expected(text):
    """Fine bank from runs 1 to 10 at code 4, coarse units from the pinned runs 11 to 13 (code 0, 4, 7)."""
    total = readings(text)
    fine = {volts: total[run, 1] + total[run, 5] for run, volts in enumerate(VOLTS, 1)}
    coarse = {run: [total[run, device] for device in (2, 3, 4)] for run in (11, 12, 13)}
    rfine = 1e3 * float(re.search(r"(?m)^\.param .*\brfine=(\S+)k", text)[1])
    figures = {f"c_fine_ff_vt{round(10 * volts):02d}": capacitance(fine[volts])
               for volts in (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)}
    figures.update({
        "q_fine_vt02": quality(fine[0.2]),
        "q_fine_vt08": quality(fine[0.8]),
        "q_fine_vt16": quality(fine[1.6]),
        "q_fine_min": min(quality(each) for each in fine.values()),
        "c_slope_ff_per_v": (capacitance(fine[0.75]) - capacitance(fine[0.85])) / 0.1,
        "c_fine_range_ff": capacitance(fine[0.2]) - capacitance(fine[1.6]),
    })
    for volts, run in ((0.2, 1), (0.8, 5), (1.6, 10)):
        figures[f"c_thin_gate_ff_vt{round(10 * volts):02d}"] = intrinsic(text, run, 1)
        figures[f"c_native_gate_ff_vt{round(10 * volts):02d}"] = intrinsic(text, run, 5)
    figures.update({
        "c_fine_overlap_ff": capacitance(fine[0.8]) - intrinsic(text, 5, 1) - intrinsic(text, 5, 5),
        "c_unit_high_ff": sum(capacitance(each) for each in coarse[13]) / 7,
        "c_unit_low_ff": sum(capacitance(each) for each in coarse[11]) / 7,
        "q_coarse_min": min(quality(each) for run in (11, 13) for each in coarse[run]),
        "c_bank_code4_ff": sum(capacitance(each) for each in coarse[12]),
        "c_line_ff": sum(capacitance(total[5, device]) for device in WIDTHS),
        "g_line_us": 1e6 * sum(total[5, device] for device in WIDTHS).real,
        "noise_fine_nv": 1e9 * math.sqrt(4 * BOLTZMANN * TEMPERATURE * (1e3 + rfine)),
        "r_fine_noise_kohm": rfine / 1e3,
    })
    return figures


def check(figures, answers):
    assert figures.keys() == answers.keys()
    for name, answer in answers.items():
        if name == "c_slope_ff_per_v":
            assert figures[name] == pytest.approx(answer, abs=2), name
        elif name == "c_fine_overlap_ff":
            assert figures[name] == pytest.approx(answer, rel=1e-3, abs=0.02), name
        else:
            assert figures[name] == pytest.approx(answer, rel=1e-3), name


@pytest.mark.parametrize("overlap, overlap5, overlap_ohm_um", [
    (0.5, 0.25, 1), (0.5, 2.0, 1), (1.0, 1.0, 1), (0, 0, 1), (0.5, 0.25, 2000),
])
def test_series_rc_and_overlap_read_back(tmp_path, overlap, overlap5, overlap_ohm_um):
    # the fine bank is read whole whatever the native device's overlap per width, and the coarse
    # overlap, capacitance and loss, is shared out by width, and none when there is none
    text = edit(CASE.read_text(), params={"overlap": overlap, "overlap5": overlap5, "overlap_ohm_um": overlap_ohm_um})
    result, figures = run_deck(tmp_path, text)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in (result.stdout + result.stderr).lower()
    check(figures, expected(text))


def test_native_overlap_lands_in_the_fine_bank(tmp_path):
    # four times the native overlap adds 3 x 0.25 fF/um x 200 um to the fine bank and nothing to the coarse units
    base, more = (edit(CASE.read_text(), params={"overlap5": value}) for value in (0.25, 1.0))
    _, before = run_deck(tmp_path, base)
    _, after = run_deck(tmp_path, more)
    assert after["c_fine_ff_vt08"] - before["c_fine_ff_vt08"] == pytest.approx(150, rel=0.01)
    assert after["c_fine_overlap_ff"] - before["c_fine_overlap_ff"] == pytest.approx(150, rel=0.01)
    assert after["c_unit_low_ff"] == pytest.approx(before["c_unit_low_ff"], rel=1e-4)
    assert after["c_bank_code4_ff"] == pytest.approx(before["c_bank_code4_ff"], rel=1e-4)


def test_resistor_noise_scales(tmp_path):
    text = edit(CASE.read_text(), params={"rfine": "5k"})
    _, figures = run_deck(tmp_path, text)
    assert figures["r_fine_noise_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert figures["noise_fine_nv"] == pytest.approx(expected(text)["noise_fine_nv"], rel=1e-3)


def test_slope_sign_follows_the_curve(tmp_path):
    # a fine bank that rises with vtune gives a negative slope
    text = edit(CASE.read_text(), replace={"c1=80 q1=35 c5=190 q5=220": "c1=80 q1=35 c5=120 q5=220"})
    _, figures = run_deck(tmp_path, text)
    assert expected(text)["c_slope_ff_per_v"] == pytest.approx(-220, abs=3)
    assert figures["c_slope_ff_per_v"] == pytest.approx(expected(text)["c_slope_ff_per_v"], abs=2)


@pytest.mark.parametrize("run, replace", [(11, {}), (13, {"q3=130 q4=90": "q3=130 q4=50"})])
def test_lowest_coarse_q_from_either_code(tmp_path, run, replace):
    # the lowest Q lies at code 0 (run 11) as the deck stands, and at code 7 (run 13) once one unit there is worse
    text = edit(CASE.read_text(), replace=replace)
    total = readings(text)
    lowest, where = min((quality(total[each, device]), each) for each in (11, 13) for device in (2, 3, 4))
    assert where == run
    _, figures = run_deck(tmp_path, text)
    assert figures["q_coarse_min"] == pytest.approx(lowest, rel=1e-3)


@pytest.mark.parametrize("replace, message", [
    ({"  let gate_charge_{$r}_3 = ": "  let unused_{$r}_3 = "}, "inputs missing"),
    ({"  let gate_charge_{$r}_5 = ": "  let unused_{$r}_5 = "}, "inputs missing"),
    ({"xd5 la5 lb5 drive\n": ""}, "inputs missing"),
    ({"epin12 xdut12.fine 0 la12 0 1\n": ""}, "run 12 is not pinned"),
    ({"linearize\n": ""}, "not uniform"),
    ({"tran 1p 12n 10.4n": "tran 1p 12n 10.5n"}, "periods"),
    ({"vt5 t5s 0 dc {vt5} ac 1": "rt5s t5s 0 1"}, "noise run failed"),
])
def test_missing_or_garbled_input_fails(tmp_path, replace, message):
    result, figures = run_deck(tmp_path, edit(CASE.read_text(), replace=replace))
    assert result.returncode != 0
    assert message in result.stdout
    assert "r_fine_noise_kohm" not in figures
