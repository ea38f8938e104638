import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rtwo import datasheet, waves
from rtwo.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"

PERIOD = 0.4e-9
POSITION_DELAY = 25e-12


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def write(path, text):
    path.write_text(text)
    return path


# configuration

def test_configuration_follows_rtwo():
    sheet, main = load(ROOT / datasheet.CONFIG), load(ROOT / datasheet.LOCKED)
    limits = load(ROOT / main["include"])
    for key in ("library", "cell", "spice"):
        assert sheet[key] == main[key]
    for key in ("kind", "kit", "models", "corner"):
        assert sheet[key] == limits[key]
    assert "spec" not in sheet
    assert [corner["name"] for corner in sheet["corner"]] == list(datasheet.CORNERS)


def test_parts_name_benches_of_their_configuration():
    for part, command in datasheet.PARTS.items():
        config, bench = command[2], command[3]
        assert bench in {entry["name"] for entry in load(ROOT / config)["bench"]}, part
        assert command[command.index("-j") + 1] == str(datasheet.JOBS)
    locked = {bench["name"]: bench for bench in load(ROOT / datasheet.LOCKED)["bench"]}
    sheet = {bench["name"]: bench for bench in load(ROOT / datasheet.CONFIG)["bench"]}
    assert sheet["main"] == locked["main"]
    assert sheet["reversal"] == locked["reversal"]
    assert sheet["tuning"] == {"name": "tuning", "command": "python3 -m rtwo.datasheet sweep",
                               "cell": locked["tune"]["cell"]}


def test_datasheet_configuration_stays_out_of_ci():
    assert Path(datasheet.CONFIG).parent != Path("signoff")


# tuning table

def test_tuning_table_reads_a_known_curve():
    points = datasheet.read_tuning(CASE / "tuning.csv")
    assert len(points) == 8
    volts, ghz = datasheet.tuning_curve(points, "tt", 1)
    assert volts == [0.2, 0.9]
    assert ghz == pytest.approx([2.3 + 0.05 + 0.2 * 0.2, 2.3 + 0.05 + 0.2 * 0.9])
    assert datasheet.tuning_curve(points, "tt", 0)[1] == pytest.approx([2.34, 2.48])


def test_unsettled_points_leave_the_curve():
    points = datasheet.read_tuning(CASE / "tuning.csv")
    assert datasheet.tuning_curve(points, "ff_cold", 0) == ([0.2], [2.24])
    assert datasheet.tuning_curve(points, "ff_cold", 1) == ([0.2], [2.29])
    silent = [p for p in points if p.corner == "ff_cold" and p.code == 1 and p.vtune_v == 0.9]
    assert silent[0].f_ghz is None and not silent[0].settled


def test_grid_orders_and_checks_the_points():
    points = datasheet.read_tuning(CASE / "tuning.csv")
    grid = datasheet.complete_grid(points, ("tt", "ff_cold"), (0, 1), (0.2, 0.9))
    assert [(p.corner, p.code, p.vtune_v) for p in grid[:4]] == [
        ("tt", 0, 0.2), ("tt", 0, 0.9), ("tt", 1, 0.2), ("tt", 1, 0.9)]
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.complete_grid(points, ("tt", "ff_cold"), (0, 1, 2), (0.2, 0.9))
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.complete_grid(points + points[:1], ("tt", "ff_cold"), (0, 1), (0.2, 0.9))
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.complete_grid(points, ("tt",), (0, 1), (0.2, 0.9))


def test_tuning_table_writes_what_it_reads(tmp_path):
    points = datasheet.read_tuning(CASE / "tuning.csv")
    path = tmp_path / "tuning.csv"
    datasheet.write_csv(path, datasheet.TUNING_COLUMNS, datasheet.tuning_rows(points), "first\nsecond")
    assert path.read_text().startswith("# first\n# second\n")
    assert datasheet.read_tuning(path) == points


GOOD_ROW = "tt,4,0.45,2.52,1,1.15,extracted"


@pytest.mark.parametrize("row", [
    "tt,4,0.45,2.52,1,1.15",
    "tt,4,0.45,2.52,yes,1.15,extracted",
    "tt,4,0.45,fast,1,1.15,extracted",
    "tt,4,0.45,nan,1,1.15,extracted",
    "tt,4,0.45,-2.52,1,1.15,extracted",
    "tt,4,0.45,,1,1.15,extracted",
    "tt,8,0.45,2.52,1,1.15,extracted",
    "tt,4.5,0.45,2.52,1,1.15,extracted",
    "tt,4,0.45,2.52,1,-1.15,extracted",
    "tt,4,0.45,2.52,1,1.15,model",
    ",4,0.45,2.52,1,1.15,extracted",
])
def test_garbled_tuning_row_fails(tmp_path, row):
    header = ",".join(datasheet.TUNING_COLUMNS)
    assert datasheet.read_tuning(write(tmp_path / "good.csv", f"{header}\n{GOOD_ROW}\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_tuning(write(tmp_path / "bad.csv", f"{header}\n{GOOD_ROW}\n{row}\n"))


@pytest.mark.parametrize("text", ["", "# only a comment\n", "corner,code,vtune_v,f_ghz\ntt,4,0.45,2.52\n",
                                  ",".join(datasheet.TUNING_COLUMNS) + "\n"])
def test_tuning_table_without_rows_or_header_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.read_tuning(write(tmp_path / "bad.csv", text))


def test_missing_tables_fail(tmp_path):
    for reader in (datasheet.read_tuning, datasheet.read_current, datasheet.read_waveform):
        with pytest.raises(DatasheetError, match="no such file"):
            reader(tmp_path / "absent")


def test_code_from_the_environment():
    assert datasheet._code("4.0", "code") == 4
    assert datasheet._code("0", "code") == 0
    for text in ("-1", "7.5", "eight", "", "inf"):
        with pytest.raises(DatasheetError):
            datasheet._code(text, "code")


def test_grid_is_read_from_the_points():
    points = [datasheet.TuningPoint(corner, code, round(0.2 + 0.1 * k, 1), 2.3 + 0.2 * k / 14, True, 1.1, "extracted")
              for corner in ("tt", "ff_cold") for code in (0, 1) for k in range(15)]
    grid = datasheet.complete_grid(points, ("tt", "ff_cold"), (0, 1))
    assert len(grid) == 60
    assert [p.vtune_v for p in grid[:15]] == pytest.approx([0.2 + 0.1 * k for k in range(15)])
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.complete_grid(points[:-1], ("tt", "ff_cold"), (0, 1))
    # the sweep's own grid must be there when it is asked for
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.complete_grid(points, ("tt", "ff_cold"), (0, 1), (0.2, 0.25))


# tuning slope and the range that tunes

def test_slopes_of_a_known_curve():
    middles, slopes = datasheet.tuning_slopes([0.2, 0.4, 0.5], [2.3, 2.4, 2.38])
    assert middles == pytest.approx([0.3, 0.45])
    assert slopes == pytest.approx([500.0, -200.0])
    for volts, ghz in (([0.2], [2.3]), ([0.2, 0.2], [2.3, 2.4]), ([0.4, 0.2], [2.3, 2.4]), ([0.2, 0.4], [2.3])):
        with pytest.raises(DatasheetError):
            datasheet.tuning_slopes(volts, ghz)


def curve(slopes, start=0.2, step=0.1, ghz=2.3):
    """Points of a curve that rises by slopes[k] MHz/V over its k-th interval."""
    volts, values = [start], [ghz]
    for slope in slopes:
        volts.append(round(volts[-1] + step, 3))
        values.append(values[-1] + slope * step / 1000)
    return volts, values


def test_range_that_tunes_stops_where_the_slope_falls_below_half():
    # 600 MHz/V to 0.8 V, then 100 MHz/V: the upper half does not tune
    assert datasheet.tuning_range(*curve([600] * 6 + [100] * 8)) == pytest.approx((0.2, 0.8))
    # a flat start and a flat end around a steep middle, in both orders of the ends' sizes
    assert datasheet.tuning_range(*curve([50, 50, 500, 400, 200, 10])) == pytest.approx((0.4, 0.6))
    assert datasheet.tuning_range(*curve([10, 200, 400, 500, 50, 50])) == pytest.approx((0.4, 0.6))
    # just above half the steepest still tunes, just below does not
    assert datasheet.tuning_range(*curve([300, 151, 151, 149])) == pytest.approx((0.2, 0.5))
    # a curve that bends over at the top, as the two-band bank's does
    assert datasheet.tuning_range(*curve([120, 150, 180, 190, 190, 180, 150, 120, 90, 60])) == pytest.approx((0.2, 1.0))


def test_range_of_a_falling_curve_fails():
    with pytest.raises(DatasheetError, match="does not rise"):
        datasheet.tuning_range(*curve([-100, -200]))


def test_common_range_of_the_codes():
    points = []
    for code, slopes in ((0, [600] * 6 + [100] * 8), (1, [100] + [600] * 7 + [100] * 6)):
        volts, ghz = curve(slopes)
        points += [datasheet.TuningPoint("tt", code, v, f, True, 1.1, "extracted") for v, f in zip(volts, ghz)]
    assert datasheet.common_range(points, "tt", (0, 1)) == pytest.approx((0.3, 0.8))
    assert datasheet.common_range(points, "tt", (1, 0)) == pytest.approx((0.3, 0.8))
    disjoint = [p for p in points if p.code == 0]
    volts, ghz = curve([100] * 7 + [600] * 7)
    disjoint += [datasheet.TuningPoint("tt", 1, v, f, True, 1.1, "extracted") for v, f in zip(volts, ghz)]
    assert datasheet.common_range(disjoint, "tt", (0, 1)) is None


def even_bank(corner="tt", step=1.0125, slope_ghz_per_v=0.15):
    """Points whose frequency rises by slope_ghz_per_v at code 0 and is step times higher at each code."""
    return [datasheet.TuningPoint(corner, code, volts, (2.3 + slope_ghz_per_v * (volts - 0.2)) * step ** code, True,
                                  1.1, "extracted")
            for code in datasheet.CODES for volts in datasheet.SWEEP_V]


def test_figures_of_a_known_bank():
    figures = datasheet.corner_figures(even_bank(), "tt", 3)
    assert figures["lowest_ghz"] == pytest.approx(2.3)
    assert figures["highest_ghz"] == pytest.approx(2.51 * 1.0125 ** 7)
    # 2.3 GHz at 0.2 V reaches 2.425 below code 4.3, 2.51 GHz at 1.6 V reaches 2.575 above code 2.1
    assert figures["covering_codes"] == [3, 4]
    assert figures["fine_pct"][0] == pytest.approx(8.4)
    assert figures["fine_pct"][7] == pytest.approx(8.4 * 1.0125 ** 7)
    assert figures["steps_pct"] == pytest.approx([1.25] * 7)
    assert figures["step_ratio"] == pytest.approx(1.0)
    assert figures["steepest_mhz_per_v"] == pytest.approx(150 * 1.0125 ** 7)
    assert figures["target_v"] == pytest.approx(0.2 + (2.5 / 1.0125 ** 3 - 2.3) / 0.15)
    assert figures["target_slope_mhz_per_v"] == pytest.approx(150 * 1.0125 ** 3)
    assert figures["slope_ratio"][3] == pytest.approx(1.0)
    assert figures["tunes_v"] == pytest.approx((0.2, 1.6))
    assert figures["trim_steps_pct"] == pytest.approx([1.25, 1.25])
    assert figures["trim_monotonic"] == 1
    assert figures["trim_steepest_mhz_per_v"] == pytest.approx(150 * 1.0125 ** 3)
    # 2.3 + 0.015 GHz at 0.3 V and 2.3 + 0.15 GHz at 1.2 V, both times 1.0125 ** 3
    assert figures["margins_pct"] == pytest.approx((100 * (1 - 2.315 * 1.0125 ** 3 / 2.5),
                                                    100 * (2.45 * 1.0125 ** 3 / 2.5 - 1)))
    assert figures["tunes_slope_mhz_per_v"] == pytest.approx((150, 150 * 1.0125 ** 7))


def test_figures_pick_the_worst_in_both_orders():
    points = even_bank()
    bent = {0.9: 0.01, 1.0: 0.01}
    for order in (1, -1):
        changed = [datasheet.TuningPoint(p.corner, p.code, p.vtune_v,
                                         p.f_ghz + bent.get(p.vtune_v, 0) * (p.code == (7 if order > 0 else 0)),
                                         True, 1.1, "extracted") for p in points]
        figures = datasheet.corner_figures(changed, "tt", 3)
        code = 7 if order > 0 else 0
        assert max(figures["slope_ratio"], key=figures["slope_ratio"].get) == code
        assert figures["slope_ratio"][3] == pytest.approx(1.0)


def test_figures_of_an_unsettled_point_or_a_wrong_code_fail():
    points = even_bank()
    points[3].settled = False
    with pytest.raises(DatasheetError, match="did not settle"):
        datasheet.corner_figures(points, "tt", 0)
    with pytest.raises(DatasheetError, match="trimmed code"):
        datasheet.corner_figures(even_bank(), "tt", 8)
    with pytest.raises(DatasheetError, match="0 points"):
        datasheet.corner_figures(even_bank(), "ss_hot", 3)


def test_figures_without_the_noise_table_fail(tmp_path, capsys):
    points = [datasheet.TuningPoint(corner, p.code, p.vtune_v, p.f_ghz, True, 1.1, "extracted")
              for corner in datasheet.CORNERS for p in even_bank()]
    datasheet.write_csv(tmp_path / "tuning.csv", datasheet.TUNING_COLUMNS, datasheet.tuning_rows(points), "test")
    assert datasheet.main(["figures", "--out", str(tmp_path)]) == 1
    assert "noise.csv: no such file" in capsys.readouterr().err


# supply current

def test_current_table_reads_every_corner():
    table = datasheet.read_current(CASE / "current.csv")
    assert list(table) == list(datasheet.CORNERS)
    assert table["ff_cold"]["idd_ma"] == 16.15
    assert table["ss_hot"]["idd_ma"] == 9.1
    assert table["ff_cold"]["vdd_pin_v"] == 1.87385
    assert table["tt"]["netlist"] == "extracted"


@pytest.mark.parametrize("row", ["tt,13.1,2.52,1,1.1,1.787,extracted", "ss_hot,-9.1,2.55,1,0.8,1.701,extracted",
                                 "ss_hot,,2.55,1,0.8,1.701,extracted", "ss_hot,9.1,2.55,1,0.8,1.701,guessed",
                                 "ss_hot,9.1,2.55,1,0.8,,extracted", "ss_hot,9.1,2.55,1,0.8,-1.701,extracted",
                                 "ss_hot,9.1,2.55,1,0.8,extracted"])
def test_garbled_current_fails(tmp_path, row):
    header = ",".join(datasheet.CURRENT_COLUMNS)
    good = "tt,13.1,2.52,1,1.1,1.787,extracted"
    assert datasheet.read_current(write(tmp_path / "good.csv", f"{header}\n{good}\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_current(write(tmp_path / "current.csv", f"{header}\n{good}\n{row}\n"))


def core_text(capacitors, instances=0):
    rows = [".subckt rtwo_core vdd vss vtune", "+ coarse0 coarse1"]
    rows += [f"X{n} a b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5" for n in range(4)]
    rows += [f"C{n} n{n} vss 1.5e-15" for n in range(capacitors)]
    rows += [f"xcell{n} vdd vss a b c d e f phased_cell" for n in range(instances)]
    rows += [".ends", ".subckt tap_buffer vdd vss", "C0 a vss 1f", "C1 b vss 1f", ".ends"]
    return "\n".join(rows) + "\n"


def test_core_netlist_tells_extracted_from_schematic():
    assert datasheet.core_netlist(core_text(795)) == "extracted"
    assert datasheet.core_netlist(core_text(0, instances=8)) == "schematic"
    with pytest.raises(DatasheetError, match="too few"):
        datasheet.core_netlist(core_text(20))
    with pytest.raises(DatasheetError, match="no rtwo_core"):
        datasheet.core_netlist(core_text(795).replace("rtwo_core", "rtwo_line"))


def main_build(tmp_path, status="0", log=None):
    build = tmp_path / "build"
    for corner in datasheet.CORNERS:
        folder = build / "main" / "spec" / "main" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(core_text(795))
    (build / "main.log").write_text((CASE / "main.log").read_text() if log is None else log)
    (build / "main.exit").write_text(f"{status}\n")
    return build


def test_current_is_read_from_the_signoff_output(tmp_path):
    rows = datasheet.collect_current(main_build(tmp_path))
    assert [row[0] for row in rows] == list(datasheet.CORNERS)
    assert rows[0] == ["tt", "13.141", "2.5195", "1", "1.1462", "1.78686", "extracted"]
    assert rows[3][1] == "16.151" and rows[1][1] == "9.1012"
    assert rows[3][5] == "1.87385" and rows[2][5] == "1.70015"


def test_failed_or_partial_main_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="exited"):
        datasheet.collect_current(main_build(tmp_path / "a", status="1"))
    text = (CASE / "main.log").read_text()
    short = "\n".join(row for row in text.splitlines() if not row.startswith("main ss_cold"))
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.collect_current(main_build(tmp_path / "b", log=short))
    garbled = text.replace("idd_ma=9.8512", "idd_ma=lots")
    with pytest.raises(DatasheetError):
        datasheet.collect_current(main_build(tmp_path / "c", log=garbled))
    unprinted = text.replace("vdd_pin_v=1.873849, ", "")
    with pytest.raises(DatasheetError, match="vdd_pin_v not printed"):
        datasheet.collect_current(main_build(tmp_path / "e", log=unprinted))
    build = main_build(tmp_path / "d")
    (build / "main.exit").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.collect_current(build)


# phase noise and figure of merit

def noise_build(tmp_path, status="0", log=None):
    build = tmp_path / "build"
    build.mkdir(parents=True)
    (build / "noise.log").write_text((CASE / "noise.log").read_text() if log is None else log)
    (build / "noise.exit").write_text(f"{status}\n")
    return build


def test_noise_is_read_from_the_signoff_output(tmp_path):
    rows = datasheet.collect_noise(noise_build(tmp_path))
    assert [row[0] for row in rows] == list(datasheet.CORNERS)
    assert rows[0] == ["tt", "-120", "-126.5", "-121", "450.5", "4", "0.419"]
    path = tmp_path / "noise.csv"
    datasheet.write_csv(path, datasheet.NOISE_COLUMNS, rows, "test")
    table = datasheet.read_noise(path)
    assert table["ss_hot"]["pn_quiet_1mhz_dbc"] == -121.2
    assert table["ff_cold"]["slope_trim_mhz_per_v"] == 410
    assert table["tt"]["trim_code"] == 4


def test_failed_or_partial_noise_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="exited"):
        datasheet.collect_noise(noise_build(tmp_path / "a", status="1"))
    text = (CASE / "noise.log").read_text()
    short = "\n".join(row for row in text.splitlines() if not row.startswith("noise ff_cold"))
    with pytest.raises(DatasheetError, match="ff_cold"):
        datasheet.collect_noise(noise_build(tmp_path / "b", log=short))
    unprinted = text.replace("pn_quiet_1mhz_dbc=-121.2, ", "")
    with pytest.raises(DatasheetError, match="pn_quiet_1mhz_dbc not printed"):
        datasheet.collect_noise(noise_build(tmp_path / "c", log=unprinted))
    with pytest.raises(DatasheetError):
        datasheet.collect_noise(noise_build(tmp_path / "d", log=text.replace("=-113.8,", "=loud,")))


NOISE_GOOD = "tt,-120,-126.5,-121,450.5,4,0.419"


@pytest.mark.parametrize("row", ["ss_hot,-113.7,-121.2,-114.1,560,4", "ss_hot,113.7,-121.2,-114.1,560,4,0.356",
                                 "ss_hot,-113.7,,-114.1,560,4,0.356", "ss_hot,-113.7,-121.2,-114.1,-560,4,0.356",
                                 "ss_hot,-113.7,-121.2,-114.1,0,4,0.356", "ss_hot,-113.7,-121.2,-114.1,560,9,0.356",
                                 NOISE_GOOD])
def test_garbled_noise_fails(tmp_path, row):
    header = ",".join(datasheet.NOISE_COLUMNS)
    assert datasheet.read_noise(write(tmp_path / "good.csv", f"{header}\n{NOISE_GOOD}\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_noise(write(tmp_path / "noise.csv", f"{header}\n{NOISE_GOOD}\n{row}\n"))


def test_figure_of_merit_by_hand():
    # -120 dBc/Hz at 1 MHz from 2.5 GHz on 18 mW: -120 - 67.96 + 12.55
    assert datasheet.figure_of_merit(-120.0, 2.5e9, 18e-3) == pytest.approx(-175.406, abs=1e-3)
    # twice the frequency gains 6 dB, twice the power loses 3 dB
    assert datasheet.figure_of_merit(-120.0, 5e9, 18e-3) == pytest.approx(-175.406 - 6.021, abs=1e-3)
    assert datasheet.figure_of_merit(-120.0, 2.5e9, 36e-3) == pytest.approx(-175.406 + 3.010, abs=1e-3)
    for f_hz, power_w in ((0.0, 18e-3), (2.5e9, 0.0), (2.5e9, -18e-3)):
        with pytest.raises(DatasheetError):
            datasheet.figure_of_merit(-120.0, f_hz, power_w)


def test_merit_table_from_the_noise_and_current_tables(tmp_path):
    path = tmp_path / "noise.csv"
    datasheet.write_csv(path, datasheet.NOISE_COLUMNS, datasheet.collect_noise(noise_build(tmp_path)), "test")
    noise = datasheet.read_noise(path)
    current = datasheet.read_current(CASE / "current.csv")
    supply = datasheet.corner_supply()
    assert supply == {"tt": 1.8, "ss_hot": 1.71, "ss_cold": 1.71, "ff_cold": 1.89}
    rows = datasheet.merit_rows(noise, current, supply)
    assert [row[0] for row in rows] == list(datasheet.CORNERS)
    # tt: 13.14 mA at 1.8 V is 23.65 mW; -120 - 20 log10(2520) + 10 log10(23.652)
    tt = rows[0]
    assert tt[6] == "23.65"
    assert float(tt[7]) == pytest.approx(-120 - 20 * np.log10(2520) + 10 * np.log10(23.652), abs=0.05)
    assert float(tt[8]) - float(tt[7]) == pytest.approx(-6.5, abs=0.1)
    # ff_cold draws the most power at the lowest frequency, so its FoM gains least from the estimate
    ff_cold = rows[3]
    assert float(ff_cold[6]) == pytest.approx(16.15 * 1.89, abs=0.01)
    with pytest.raises(DatasheetError, match="no ss_cold"):
        datasheet.merit_rows({k: v for k, v in noise.items() if k != "ss_cold"}, current, supply)
    with pytest.raises(DatasheetError, match="no ff_cold"):
        datasheet.merit_rows(noise, {k: v for k, v in current.items() if k != "ff_cold"}, supply)


# waveform reduction

def test_envelope_keeps_the_extremes_and_the_ends():
    t = np.linspace(0, 40e-9, 20001)
    growth = 1 - np.exp(-t / 5e-9)
    first = growth * np.sin(2 * np.pi * 2.5e9 * t)
    second = 0.5 * growth * np.cos(2 * np.pi * 2.5e9 * t)
    second[12345] = 3.0
    first[777] = -2.0
    keep = datasheet.envelope_indices(t, [first, second])

    assert len(keep) <= datasheet.POINTS
    assert keep[0] == 0 and keep[-1] == len(t) - 1
    assert all(b > a for a, b in zip(keep, keep[1:]))
    assert 12345 in keep and 777 in keep
    for x in (first, second):
        assert x[keep].max() == x.max() and x[keep].min() == x.min()

    # the envelope of each span survives, so the start-up's growth reads from the reduced trace
    late = t[keep] > 30e-9
    assert first[keep][late].max() == pytest.approx(growth[-1], abs=1e-3)
    early = t[keep] < 1e-9
    assert first[keep][early].max() < 0.2


def test_envelope_keeps_an_uneven_time_step():
    t = np.concatenate([np.linspace(0, 1e-9, 5000, endpoint=False), np.linspace(1e-9, 10e-9, 50)])
    x = np.sin(2 * np.pi * 2.5e9 * t)
    keep = datasheet.envelope_indices(t, [x], points=40)
    assert len(keep) <= 40
    assert all(b > a for a, b in zip(keep, keep[1:]))
    assert keep[-1] == len(t) - 1


@pytest.mark.parametrize("case", ["backwards", "repeat", "nan", "short", "length", "none"])
def test_garbled_trace_fails(case):
    t = np.linspace(0, 1e-9, 100)
    x = np.sin(2e10 * t)
    signals = [x]
    if case == "backwards":
        t = t[::-1].copy()
    elif case == "repeat":
        t[50] = t[49]
    elif case == "nan":
        signals = [np.where(t > 5e-10, np.nan, x)]
    elif case == "short":
        t, signals = t[:1], [x[:1]]
    elif case == "length":
        signals = [x[:-1]]
    else:
        signals = []
    with pytest.raises(DatasheetError):
        datasheet.envelope_indices(t, signals)


def test_too_few_points_for_the_extremes_fail():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(DatasheetError):
        datasheet.envelope_indices(t, [t, t], points=5)


def test_detail_resamples_on_an_even_grid():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    x = 2 * t / 1e-9 - 1
    grid, (value,) = datasheet.detail(t, [x], 1e-9, 3e-9, points=5)
    assert grid == pytest.approx([1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9])
    assert value == pytest.approx([1, 2, 3, 4, 5])
    with pytest.raises(DatasheetError):
        datasheet.detail(t, [x], 3e-9, 5e-9)
    with pytest.raises(DatasheetError):
        datasheet.detail(t, [x], 2e-9, 2e-9)


def test_band_follows_a_growing_swing():
    t = np.linspace(0, 10e-9, 10001)
    x = (t / 10e-9) * np.sin(2 * np.pi * 2.5e9 * t)
    keep = datasheet.envelope_indices(t, [x, -x])
    middle, low, high = datasheet.envelope_band(t[keep] * 1e9, x[keep])
    assert len(middle) == len(keep) // 8
    assert all(b > a for a, b in zip(middle, middle[1:]))
    # the last peaks fall at 9.7 and 9.9 ns, where the swing is 0.97 and 0.99
    assert high[-1] == pytest.approx(0.97, abs=0.002) and low[-1] == pytest.approx(-0.99, abs=0.002)
    assert high[0] < 0.15 and low[0] > -0.15
    assert (np.diff(high) > -0.01).all()
    assert (high >= low).all()
    with pytest.raises(DatasheetError):
        datasheet.envelope_band(t[::-1], x)


# waveform records

def wave_table(direction, stop=12e-9, step=2e-12, growth=2e-9):
    """Line positions of a traveling wave whose amplitude grows from zero, direction +1 forward."""
    t = np.arange(0, stop + step / 2, step)
    amplitude = 0.6 * (1 - np.exp(-t / growth))
    table = {"time": t}
    for k in range(8):
        phase = 2 * np.pi * (t - direction * k * POSITION_DELAY) / PERIOD
        table[f"l{4 * k}"] = 0.9 + amplitude * np.cos(phase)
        table[f"l{4 * k + 32}"] = 0.9 - amplitude * np.cos(phase)
    return table


def record(direction, tmp_path):
    table = wave_table(direction)
    end = table["time"][-1]
    made = datasheet.waveform_record(table, [(end - 1e-9, end)], {"t_start_ns": 6.5},
                                     {"run": "synthetic", "command": "none", "netlist": "extracted"})
    path = tmp_path / f"wave{direction}.json"
    path.write_text(json.dumps(made))
    return made, datasheet.read_waveform(path)


def test_record_of_a_forward_wave(tmp_path):
    made, read = record(1, tmp_path)
    assert made["generator"].startswith("python3 -m rtwo.datasheet runs")
    envelope = read["envelope"]
    assert len(envelope["time_ns"]) <= datasheet.POINTS
    assert envelope["time_ns"][0] == 0 and envelope["time_ns"][-1] == pytest.approx(12)
    assert envelope["d0_v"].max() == pytest.approx(1.2 * (1 - np.exp(-6)), abs=2e-3)

    periods = read["periods"]
    assert set(periods["kind"]) == {"forward"}
    assert np.median(periods["spacing_ps"]) == pytest.approx(25, abs=0.5)
    assert len(periods["time_ns"]) == pytest.approx(12e-9 / PERIOD, abs=2)

    (tail,) = read["details"]
    assert tail["time_ns"][0] == pytest.approx(11) and tail["time_ns"][-1] == pytest.approx(12)
    # position 4 lags position 0 by a quarter period on a forward wave
    crossing = [waves.rising_crossings(tail["time_ns"], tail[f"d{k}_v"], 0)[0] for k in (0, 4)]
    assert (crossing[1] - crossing[0]) % 0.4 == pytest.approx(0.1, abs=0.005)
    assert read["figures"] == {"t_start_ns": 6.5}


def test_record_of_a_reverse_wave(tmp_path):
    _, read = record(-1, tmp_path)
    assert set(read["periods"]["kind"]) == {"reverse"}
    assert np.median(read["periods"]["spacing_ps"]) == pytest.approx(-25, abs=0.5)
    tail = read["details"][0]
    crossing = [waves.rising_crossings(tail["time_ns"], tail[f"d{k}_v"], 0)[0] for k in (0, 4)]
    assert (crossing[1] - crossing[0]) % 0.4 == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("change", [
    lambda r: r.pop("netlist"),
    lambda r: r.update(netlist="model"),
    lambda r: r.pop("command"),
    lambda r: r.update(figures={}),
    lambda r: r.update(figures={"t_start_ns": "soon"}),
    lambda r: r["envelope"].pop("d4_v"),
    lambda r: r["envelope"]["d0_v"].pop(),
    lambda r: r["envelope"]["d0_v"].__setitem__(3, None),
    lambda r: r["envelope"]["d0_v"].__setitem__(3, "1.0"),
    lambda r: r["envelope"]["time_ns"].reverse(),
    lambda r: r["envelope"].update({key: values * 2 for key, values in r["envelope"].items()}),
    lambda r: r["periods"]["kind"].__setitem__(0, "sideways"),
    lambda r: r["periods"]["spacing_ps"].pop(),
    lambda r: r.pop("details"),
    lambda r: r["details"][0].pop("time_ns"),
])
def test_garbled_record_fails(tmp_path, change):
    made, _ = record(1, tmp_path)
    change(made)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(made))
    with pytest.raises(DatasheetError):
        datasheet.read_waveform(path)


def test_record_that_is_not_json_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_waveform(write(tmp_path / "cut.json", '{"run": "tt", "envelope": {"time_ns": [0, 1'))
    with pytest.raises(DatasheetError, match="not a record"):
        datasheet.read_waveform(write(tmp_path / "list.json", "[1, 2]"))


# plots

def test_plots_from_small_tables(tmp_path):
    # a 0.1 V grid, which the plots read from the table
    grid = [round(0.2 + 0.1 * k, 1) for k in range(15)]
    points = [datasheet.TuningPoint(corner, code, volts, 2.3 + 0.03 * code + 0.4 * volts - 0.1 * volts ** 2, True,
                                    1.1, "extracted")
              for corner in datasheet.CORNERS for code in datasheet.CODES for volts in grid]
    points[5].settled = False
    datasheet.write_csv(tmp_path / "tuning.csv", datasheet.TUNING_COLUMNS, datasheet.tuning_rows(points), "test")
    (tmp_path / "current.csv").write_text((CASE / "current.csv").read_text())
    for name, direction, figure in (("startup", 1, "t_start_ns"), ("reversal", -1, "t_forward_ns")):
        table = wave_table(direction)
        made = datasheet.waveform_record(table, [(0, 1e-9), (11e-9, 12e-9)], {figure: 5.0},
                                         {"run": "synthetic", "command": "none", "netlist": "extracted"})
        (tmp_path / f"{name}.json").write_text(json.dumps(made))

    datasheet.plots(tmp_path, tmp_path)
    for name in ("tuning", "slope", "current", "startup", "reversal"):
        size = (tmp_path / f"{name}.png").stat().st_size
        assert 5_000 < size < 100_000, name


def test_plots_fail_without_a_table(tmp_path):
    (tmp_path / "current.csv").write_text((CASE / "current.csv").read_text())
    with pytest.raises(DatasheetError):
        datasheet.plots(tmp_path, tmp_path)
