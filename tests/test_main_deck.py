import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBED = [0, 32, 4, 36, 8, 40, 12, 44, 16, 48, 20, 52, 24, 56, 28, 60]


def stand_in(load):
    """An rtwo with the nodes that main probes and a supply current of known shape."""
    rows = [".subckt rtwo vdd vss vtune coarse0 coarse1 coarse2 clk_p clk_n clk_div4"]
    rows += [f"rl{n} l{n} vss 1k" for n in PROBED]
    rows += ["rclk clk_div4 vss 1k", "rclkp clk_p vss 1k", f"iload vdd vss {load}", ".ends rtwo"]
    return "\n".join(rows)


def run_main(tmp_path, load, supply=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    fixture = "\n".join(row for row in fixture.splitlines() if not row.lower().startswith(".include"))
    if not supply:
        fixture = re.sub(r"^vsupply .*$", "", fixture, flags=re.M)
    (tmp_path / "fixture.sp").write_text(".param vdd=1.8\n" + stand_in(load) + "\n" + fixture)
    deck = (ROOT / "benches" / "main.sp").read_text()
    (tmp_path / "main.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "main.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(idd_ma|vdd_pin_v)[ \t]*=[ \t]*(\S+)", result.stdout, re.M))
    return result, figures


def test_steady_load_reads_its_current(tmp_path):
    _, figures = run_main(tmp_path, "10m")
    assert float(figures["idd_ma"]) == pytest.approx(10.0, rel=1e-3)


def test_reading_covers_the_last_ten_ns(tmp_path):
    # 40 mA until 15 ns is left out, and 10 mA to 20 ns then 30 mA average to 20 mA
    _, figures = run_main(tmp_path, "pwl(0 40m 14.99n 40m 15n 10m 19.99n 10m 20n 30m)")
    assert float(figures["idd_ma"]) == pytest.approx(20.0, rel=2e-3)
    assert float(figures["vdd_pin_v"]) == pytest.approx(1.8 - 20e-3, abs=0.1e-3)


def test_pin_voltage_is_the_supply_less_the_drop_in_one_ohm(tmp_path):
    _, figures = run_main(tmp_path, "10m")
    assert float(figures["vdd_pin_v"]) == pytest.approx(1.79, abs=0.02e-3)
    heavy = tmp_path / "heavy"
    heavy.mkdir()
    _, figures = run_main(heavy, "40m")
    assert float(figures["vdd_pin_v"]) == pytest.approx(1.76, abs=0.02e-3)


def test_missing_supply_source_fails(tmp_path):
    # ngspice prints the name with no number and an error, which voids the run under signoff, so the
    # pin voltage of the floating supply node is never judged
    result, figures = run_main(tmp_path, "10m", supply=False)
    assert "idd_ma" not in figures
    assert re.search(r"^Error: .*i\(vsupply\)", result.stdout + result.stderr, re.M)
