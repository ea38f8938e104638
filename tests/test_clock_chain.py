import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "clock_chain" / "ideal_chain.sp"
BENCH = ROOT / "benches" / "clock_chain.sp"
PERIOD_PS = 400.0
SWEEP = [round(2.2 + 0.2 * step, 1) for step in range(20)]

# vdd, temperature, and where line nodes 0 and 32 cross in main with their amplitude
MAIN_LINE = {
    "tt": (1.80, 27, 0.745, 0.58),
    "ss_hot": (1.71, 85, 0.769, 0.41),
    "ss_cold": (1.71, 0, 0.711, 0.51),
    "ff_cold": (1.89, 0, 0.767, 0.69),
}


def run_deck(tmp_path, replace=None, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = CASE.read_text().replace("../../../benches/", f"{ROOT / 'benches'}/")
    for old, new in (replace or {}).items():
        text, count = re.subn(rf"(?m)^{old} .*$", new, text)
        assert count == 1, old
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    (tmp_path / CASE.name).write_text(text)
    result = subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    ratios = {round(float(freq) / 1e9, 1): float(ratio) for freq, ratio in re.findall(r"^ratio at (\S+) Hz: (\S+)$", result.stdout, re.M)}
    return result, figures, ratios


def skew_ps(p_rise, p_duty, n_rise, n_duty):
    """Mean of the gap from clk_p falling to clk_n rising and of that from clk_n falling to clk_p rising."""
    return PERIOD_PS * ((n_rise - p_rise - p_duty) + (p_rise + 1 - n_rise - n_duty)) / 2


def test_known_clocks_read_back(tmp_path):
    result, figures, ratios = run_deck(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in (result.stdout + result.stderr).lower()
    assert figures["div_edges"] == 10
    assert figures["div_ratio"] == pytest.approx(4, abs=1e-3)
    assert figures["div_duty_pct"] == pytest.approx(30, abs=0.01)
    assert figures["idd_buffer_ma"] == pytest.approx(1.5, rel=1e-4)
    assert figures["idd_divider_ma"] == pytest.approx(0.1, rel=1e-4)
    assert figures["idd_line_load_ua"] == pytest.approx(0.5, rel=1e-4)
    assert figures["clkp_duty_pct"] == pytest.approx(40, abs=0.01)
    assert figures["clkn_duty_pct"] == pytest.approx(52, abs=0.01)
    assert figures["clk_skew_ps"] == pytest.approx(skew_ps(0.1, 0.4, 0.55, 0.52), abs=0.05)
    for probe, farads in (("a", 12), ("b", 13), ("a_load", 14), ("b_load", 15)):
        assert figures[f"cin_{probe}_ff"] == pytest.approx(farads, rel=1e-3), probe
    assert ratios == pytest.approx({freq: 4 for freq in SWEEP}, abs=1e-3)
    assert figures["div4_fmax_ghz"] == pytest.approx(6.0)


@pytest.mark.parametrize("p_duty, n_duty, div_duty", [(0.6, 0.45, 0.7), (0.35, 0.62, 0.55)])
def test_duty_cycles_follow_their_own_clock(tmp_path, p_duty, n_duty, div_duty):
    # a swapped edge would read 100 less the duty, and swapped clocks the other's
    _, figures, _ = run_deck(tmp_path, p_duty=p_duty, n_duty=n_duty, div_duty=div_duty, n_rise=0.7)
    assert figures["clkp_duty_pct"] == pytest.approx(100 * p_duty, abs=0.01)
    assert figures["clkn_duty_pct"] == pytest.approx(100 * n_duty, abs=0.01)
    assert figures["div_duty_pct"] == pytest.approx(100 * div_duty, abs=0.01)


@pytest.mark.parametrize("n_rise, n_duty", [(0.55, 0.52), (0.48, 0.7), (0.62, 0.4)])
def test_skew_sign_and_size(tmp_path, n_rise, n_duty):
    _, figures, _ = run_deck(tmp_path, n_rise=n_rise, n_duty=n_duty)
    assert figures["clk_skew_ps"] == pytest.approx(skew_ps(0.1, 0.4, n_rise, n_duty), abs=0.05)
    assert abs(figures["clk_skew_ps"]) > 10


@pytest.mark.parametrize("ratio", [2, 3])
def test_ratio_is_read_not_assumed(tmp_path, ratio):
    _, figures, ratios = run_deck(tmp_path, ratio=ratio)
    assert figures["div_ratio"] == pytest.approx(ratio, abs=1e-3)
    assert ratios == pytest.approx({2.2: ratio}, abs=1e-3)
    assert figures["div4_fmax_ghz"] == 0


@pytest.mark.parametrize("band_low, band_high, fmax", [
    (3.1e9, 3.5e9, 3.0),
    (4.5e9, 1e12, 4.4),
    (5.9e9, 1e12, 5.8),
    (0, 2.3e9, 0),
])
def test_sweep_stops_at_the_first_miss(tmp_path, band_low, band_high, fmax):
    # with a band of misses in the middle, the passes above it do not count
    _, figures, ratios = run_deck(tmp_path, band_low=band_low, band_high=band_high)
    assert figures["div4_fmax_ghz"] == pytest.approx(fmax)
    assert max(ratios) == pytest.approx(round(fmax + 0.2, 1) if fmax else 2.2)
    assert ratios[max(ratios)] == pytest.approx(3, abs=1e-3)
    assert figures["div_ratio"] == pytest.approx(4, abs=1e-3)


@pytest.mark.parametrize("replace", [
    {"vclk_div4": "vclk_div4 clk_div4 0 0"},
    {"vclk_div4": "vclk_div4 clk_div4 0 pulse(0 {vdd} 0 {edge} {edge} {4 / freq} {8 / freq})"},
])
def test_stopped_or_slow_divider_prints_zeros(tmp_path, replace):
    result, figures, _ = run_deck(tmp_path, replace)
    assert figures["div_edges"] < 9
    for name in ("div_ratio", "div_duty_pct", "idd_buffer_ma", "idd_divider_ma", "idd_line_load_ua", "div4_fmax_ghz"):
        assert figures[name] == 0, name
    assert figures["clkp_duty_pct"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("replace", [
    {"vclk_p": "vclk_p clk_p 0 {vdd}"},
    {"vclk_n": "vclk_n clk_n 0 0"},
    {"vclk_p": "vclk_p clk_p 0 pulse(0 {vdd} 0 {edge} {edge} {0.5 / freq - edge} {1 / freq} 14)"},
    {"vclk_n": "vclk_n clk_n 0 pulse(0 {vdd} 0 {edge} {edge} {0.5 / freq - edge} {1 / freq} 15)"},
])
def test_stopped_clock_prints_failing_values(tmp_path, replace):
    # a clock that stops before the fourth period leaves measures that failed and kept an earlier value
    _, figures, _ = run_deck(tmp_path, replace)
    assert figures["clkp_duty_pct"] == 0
    assert figures["clkn_duty_pct"] == 0
    assert figures["clk_skew_ps"] == pytest.approx(52 * PERIOD_PS, rel=1e-6)
    assert figures["div_ratio"] == pytest.approx(4, abs=1e-3)


@pytest.mark.parametrize("replace", [
    {"vclk_p": ""},
    {"vclk_div4": ""},
    {"vbuffer": "vbuffer_renamed vdd_buffer 0 {vdd}"},
    {"vprobe_b_load": "rprobe_b_load line_b_load load_b 1m"},
])
def test_missing_signal_fails(tmp_path, replace):
    result, figures, _ = run_deck(tmp_path, replace)
    assert result.returncode != 0
    assert "inputs missing" in result.stdout
    assert not figures


def drive(tmp_path, bench_text, vdd, temp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = [line for line in bench_text.splitlines() if line.startswith((".param", "blevel ", "bswing "))]
    assert len(lines) == 3, lines
    deck = ["bench drive", f".temp {temp}", f".param vdd={vdd}", *lines, ".control", "op", "print v(level) v(swing)", ".endc", ".end"]
    (tmp_path / "drive.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"^v\((level|swing)\) = (\S+)$", result.stdout, re.M))
    return float(values["level"]), float(values["swing"])


@pytest.mark.parametrize("corner", MAIN_LINE)
def test_drive_follows_the_line_in_main(tmp_path, corner):
    # ss_hot and ss_cold differ only in temperature, 58 mV apart in level
    vdd, temp, level, amplitude = MAIN_LINE[corner]
    read_level, read_amplitude = drive(tmp_path, BENCH.read_text(), vdd, temp)
    assert read_level == pytest.approx(level, abs=0.01)
    assert read_amplitude == pytest.approx(amplitude, abs=0.01)


@pytest.mark.parametrize("old, new", [
    ("bswing swing", "* bswing swing"),
    ("(temper - 27)", "(temper - 27"),
])
def test_broken_drive_fails(tmp_path, old, new):
    text = BENCH.read_text()
    assert old in text
    with pytest.raises(AssertionError):
        drive(tmp_path, text.replace(old, new), 1.8, 27)

