"""Tables and plots of doc/datasheet.rst, and the tuning bench of signoff/datasheet/rtwo_datasheet.toml."""
import argparse
import csv
import io
import json
import math
import os
import re
import resource
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rtwo import crossings, post, reversal, ringrun, tune, waves

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/datasheet/rtwo_datasheet.toml"
LOCKED = "signoff/rtwo.toml"
BUILD = Path("build/ds_runs")
OUTPUT = Path("doc/datasheet")
GENERATOR = "python3 -m rtwo.datasheet runs (make datasheet-runs)"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES = tuple(range(8))
SWEEP_V = tuple(round(0.2 + 0.1 * k, 1) for k in range(15))
BAND_GHZ = tune.BAND_GHZ
SUPPLY_LIMIT_MA = 14
JOBS = os.cpu_count() or 2

# d_0 and d_4 are a quarter period apart on a forward wave
POSITIONS = (0, 4)
POINTS = 300
DETAIL_NS = 1.0
DETAIL_POINTS = 150

# the extracted core holds 795 capacitors and the schematic core none
MIN_EXTRACTED_CAPACITORS = 400

TUNING_COLUMNS = ["corner", "code", "vtune_v", "f_ghz", "settled", "amplitude_v", "netlist"]
CURRENT_COLUMNS = ["corner", "idd_ma", "f_ghz", "forward", "amp_pos0_v", "vdd_pin_v", "netlist"]
CURRENT_FIGURES = {"idd_ma": "idd_ma", "f_ghz": "f_ghz", "forward": "forward", "amp_pos0_v": "amp_pos0",
                   "vdd_pin_v": "vdd_pin_v"}
NOISE_COLUMNS = ["corner", "pn_1mhz_dbc", "pn_quiet_1mhz_dbc", "pn_fine_control_dbc", "slope_trim_mhz_per_v",
                 "trim_code", "trim_vtune_v"]
MERIT_COLUMNS = ["corner", "pn_1mhz_dbc", "pn_quiet_1mhz_dbc", "f_ghz", "idd_ma", "vdd_v", "power_mw", "fom_db",
                 "fom_quiet_db"]
NETLISTS = ("extracted", "schematic")

# figure of merit at the noise bench's offset
OFFSET_HZ = 1e6

# A vtune interval tunes when its slope is at least half the steepest at its corner and code, so a
# PLL's loop gain over the range that tunes stays within a factor of two.
TUNING_FRACTION = 1 / 2

# the coarse steps are read at the nominal vtune
STEP_V = 0.8


class DatasheetError(Exception):
    pass


def _sim(arguments):
    return ["signoff", "sim", *arguments, "-j", str(JOBS)]


# Mismatch needs a row with samples, so the start-up comes from the locked configuration. --at brings
# its rows at the extreme settings to the nominal one, and two samples are the fewest signoff takes.
PARTS = {
    "tuning": _sim([CONFIG, "tuning", "--corner", ",".join(CORNERS), "--at", "code=" + ",".join(map(str, CODES))]),
    "main": _sim([CONFIG, "main", "--corner", ",".join(CORNERS)]),
    "startup": _sim([LOCKED, "startup", "--corner", "tt", "--samples", "2", "--at", "setting=0"]),
    "reversal": _sim([CONFIG, "reversal", "--corner", "tt"]),
    "noise": _sim([LOCKED, "noise", "--corner", ",".join(CORNERS)]),
}


def command_text(part):
    return " ".join(PARTS[part])


# numbers and labels

def _number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {what} is not finite: {text!r}")
    return value


def _code(text, where):
    value = _number(text, "code", where)
    if value != round(value) or round(value) not in CODES:
        raise DatasheetError(f"{where}: code must be one of {CODES[0]} to {CODES[-1]}, not {text!r}")
    return int(round(value))


def _netlist(text, where):
    if text not in NETLISTS:
        raise DatasheetError(f"{where}: netlist must be extracted or schematic, not {text!r}")
    return text


def core_netlist(text, where="netlist"):
    """'extracted' when the rtwo_core of a run's netlist is the extracted one, 'schematic' when it is the schematic's."""
    match = re.search(r"^\s*\.subckt\s+rtwo_core\s(.*?)^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{where}: no rtwo_core")
    capacitors = len(re.findall(r"^\s*c\S*\s", match[1], re.IGNORECASE | re.MULTILINE))
    if capacitors >= MIN_EXTRACTED_CAPACITORS:
        return "extracted"
    if capacitors == 0:
        return "schematic"
    raise DatasheetError(f"{where}: rtwo_core holds {capacitors} capacitors, too few for the extracted core")


def run_netlist(folder):
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return core_netlist(path.read_text(errors="replace"), path)


# tables

@dataclass
class TuningPoint:
    corner: str
    code: int
    vtune_v: float
    f_ghz: float | None
    settled: bool
    amplitude_v: float
    netlist: str


def _csv_rows(path, columns):
    """Rows of a table written by write_csv: comment lines, then a header that must match columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [(number, row) for number, row in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, row) for number, row in lines if row.strip() and not row.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path}: no header")
    (_, header), body = lines[0], lines[1:]
    if header.split(",") != columns:
        raise DatasheetError(f"{path}: header {header!r} is not {','.join(columns)}")
    if not body:
        raise DatasheetError(f"{path}: header without rows")
    rows = []
    for number, row in body:
        fields = next(csv.reader([row]))
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has {len(columns)}")
        rows.append((f"{path}:{number}", dict(zip(columns, fields))))
    return rows


def write_csv(path, columns, rows, comment):
    out = io.StringIO()
    for line in comment.splitlines():
        out.write(f"# {line}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    Path(path).write_text(out.getvalue())


def read_tuning(path):
    points = []
    for where, row in _csv_rows(path, TUNING_COLUMNS):
        if not row["corner"]:
            raise DatasheetError(f"{where}: no corner")
        f_ghz = None if row["f_ghz"] == "" else _number(row["f_ghz"], "f_ghz", where)
        if f_ghz is not None and f_ghz <= 0:
            raise DatasheetError(f"{where}: f_ghz must be positive")
        amplitude = _number(row["amplitude_v"], "amplitude_v", where)
        if amplitude < 0:
            raise DatasheetError(f"{where}: amplitude_v is negative")
        if row["settled"] not in ("0", "1"):
            raise DatasheetError(f"{where}: settled must be 0 or 1, not {row['settled']!r}")
        settled = row["settled"] == "1"
        if settled and f_ghz is None:
            raise DatasheetError(f"{where}: settled without a frequency")
        points.append(TuningPoint(row["corner"], _code(row["code"], where), _number(row["vtune_v"], "vtune_v", where),
                                  f_ghz, settled, amplitude, _netlist(row["netlist"], where)))
    return points


def tuning_rows(points):
    return [[p.corner, p.code, f"{p.vtune_v:g}", "" if p.f_ghz is None else f"{p.f_ghz:.5f}",
             int(p.settled), f"{p.amplitude_v:.4f}", p.netlist] for p in points]


def complete_grid(points, corners=CORNERS, codes=CODES, volts=None):
    """The points ordered by corner, code and vtune; every one must be there exactly once.

    Without volts, the grid is every vtune that the points hold, and every corner and code must
    hold all of it.
    """
    if volts is None:
        volts = sorted({round(point.vtune_v, 3) for point in points})
    found = {}
    for point in points:
        key = (point.corner, point.code, round(point.vtune_v, 3))
        if key in found:
            raise DatasheetError(f"{point.corner} code {point.code} at {point.vtune_v:g} V appears twice")
        found[key] = point
    wanted = [(c, k, round(v, 3)) for c in corners for k in codes for v in volts]
    missing = [key for key in wanted if key not in found]
    if missing:
        shown = ", ".join(f"{c} code {k} {v:g} V" for c, k, v in missing[:4])
        raise DatasheetError(f"{len(missing)} tuning points are missing ({shown})")
    extra = sorted(set(found) - set(wanted))
    if extra:
        raise DatasheetError(f"tuning point outside the sweep: {extra[0]}")
    return [found[key] for key in wanted]


def tuning_curve(points, corner, code):
    """vtune and frequency of the settled points at one corner and code, in rising vtune."""
    curve = sorted((p.vtune_v, p.f_ghz) for p in points if p.corner == corner and p.code == code and p.settled)
    return [v for v, _ in curve], [f for _, f in curve]


def tuning_slopes(volts, ghz):
    """Middle (V) and slope (MHz/V) of every interval between adjacent points of a curve."""
    if len(volts) != len(ghz) or len(volts) < 2:
        raise DatasheetError(f"a slope needs two points or more, not {len(volts)}")
    middles, slopes = [], []
    for v0, f0, v1, f1 in zip(volts, ghz, volts[1:], ghz[1:]):
        if not v1 > v0:
            raise DatasheetError(f"vtune does not rise from {v0} V to {v1} V")
        middles.append((v0 + v1) / 2)
        slopes.append(1000 * (f1 - f0) / (v1 - v0))
    return middles, slopes


def tuning_range(volts, ghz, fraction=TUNING_FRACTION):
    """vtune span (V) that tunes: the run of intervals around the steepest whose slope is at least
    fraction of the steepest one.
    """
    _, slopes = tuning_slopes(volts, ghz)
    steepest = max(range(len(slopes)), key=lambda k: slopes[k])
    if not slopes[steepest] > 0:
        raise DatasheetError("the curve does not rise")
    floor = fraction * slopes[steepest]
    first = last = steepest
    while first > 0 and slopes[first - 1] >= floor:
        first -= 1
    while last < len(slopes) - 1 and slopes[last + 1] >= floor:
        last += 1
    return volts[first], volts[last + 1]


def common_range(points, corner, codes=CODES):
    """vtune span that tunes at every code of a corner; None when the codes' spans do not overlap."""
    spans = [tuning_range(*tuning_curve(points, corner, code)) for code in codes]
    low, high = max(low for low, _ in spans), min(high for _, high in spans)
    return (low, high) if high > low else None


def _frequency(points, corner, code, volts):
    found = [p for p in points if p.corner == corner and p.code == code and round(p.vtune_v, 3) == round(volts, 3)]
    if len(found) != 1:
        raise DatasheetError(f"{corner} code {code}: {len(found)} points at {volts:g} V, not one")
    if not found[0].settled:
        raise DatasheetError(f"{corner} code {code} at {volts:g} V did not settle")
    return found[0].f_ghz


def corner_figures(points, corner, trim_code, codes=CODES, volts=SWEEP_V):
    """Figures of the frequency tuning section at one corner; trim_code is the code that tune trims."""
    if trim_code not in codes:
        raise DatasheetError(f"{corner}: trimmed code {trim_code!r} is not one of {codes[0]} to {codes[-1]}")
    low_v, high_v = volts[0], volts[-1]
    fine = [100 * (_frequency(points, corner, code, high_v) - _frequency(points, corner, code, low_v))
            / tune.TARGET_GHZ for code in codes]
    steps = tune.coarse_steps([(code, _frequency(points, corner, code, STEP_V)) for code in codes])
    curves = {code: list(zip(*tuning_curve(points, corner, code))) for code in codes}
    trimmed = [(v, _frequency(points, corner, trim_code, v)) for v in volts]
    try:
        target_v = tune.target_volts(trimmed)
        ratios = [tune.slope_ratio(curves[code]) for code in codes]
        step_ratio = tune.ratio(steps, "coarse step")
        first = tune.step_codes(trim_code)[0] - codes[0]
        trim_steps = steps[first:first + 2]
        trim_step_ratio = tune.ratio(trim_steps, "coarse step")
        margins = tune.margins(trimmed)
    except ValueError as error:
        raise DatasheetError(f"{corner}: {error}") from None
    spans = [tuning_range(*tuning_curve(points, corner, code)) for code in codes]
    tunes = common_range(points, corner, codes)
    inside = [slope for code in codes for middle, slope in zip(*tuning_slopes(*tuning_curve(points, corner, code)))
              if tunes is not None and tunes[0] < middle < tunes[1]]
    return {
        "lowest_ghz": _frequency(points, corner, codes[0], low_v),
        "highest_ghz": _frequency(points, corner, codes[-1], high_v),
        "covering_codes": [code for code in codes if _frequency(points, corner, code, low_v) <= BAND_GHZ[0]
                           and _frequency(points, corner, code, high_v) >= BAND_GHZ[1]],
        "fine_pct": dict(zip(codes, fine)),
        "steps_pct": steps,
        "step_ratio": step_ratio,
        "steepest_mhz_per_v": max(max(tuning_slopes(*tuning_curve(points, corner, code))[1]) for code in codes),
        "trim_code": trim_code,
        "trim_steepest_mhz_per_v": tune.max_slope(trimmed),
        "trim_monotonic": tune.monotonic(trimmed),
        "trim_steps_pct": trim_steps,
        "trim_step_ratio": trim_step_ratio,
        "margins_pct": margins,
        "target_v": target_v,
        "target_slope_mhz_per_v": tune.slope_at(trimmed, target_v),
        "slope_ratio": dict(zip(codes, ratios)),
        "tunes_v": tunes,
        "tunes_slope_mhz_per_v": (min(inside), max(inside)) if inside else None,
        "tunes_trim_v": spans[codes.index(trim_code)],
    }


def print_figures(output=OUTPUT):
    """The tuning figures of every corner, the trimmed code taken from the noise bench's run."""
    output = ROOT / output
    points = complete_grid(read_tuning(output / "tuning.csv"), volts=SWEEP_V)
    noise = read_noise(output / "noise.csv")
    for corner in CORNERS:
        if corner not in noise:
            raise DatasheetError(f"noise.csv has no {corner}")
        figures = corner_figures(points, corner, noise[corner]["trim_code"])
        fine, ratios = figures["fine_pct"], figures["slope_ratio"]
        tunes = figures["tunes_v"]
        print(f"{corner}: lowest {figures['lowest_ghz']:.3f} GHz, highest {figures['highest_ghz']:.3f} GHz, "
              f"codes that cover the band {figures['covering_codes']}")
        print(f"  fine range (%): {' '.join(f'{fine[code]:.2f}' for code in fine)}; "
              f"{min(fine.values()):.2f} to {max(fine.values()):.2f}")
        print(f"  coarse steps at {STEP_V:g} V (%): {' '.join(f'{step:.2f}' for step in figures['steps_pct'])}; "
              f"largest over smallest {figures['step_ratio']:.2f}")
        print(f"  steepest slope {figures['steepest_mhz_per_v']:.0f} MHz/V; trimmed code {figures['trim_code']}, "
              f"2.5 GHz at {figures['target_v']:.3f} V, slope there {figures['target_slope_mhz_per_v']:.1f} MHz/V")
        print(f"  at the trimmed code: steepest {figures['trim_steepest_mhz_per_v']:.0f} MHz/V, steps to its "
              f"neighbours {' '.join(f'{step:.2f}' for step in figures['trim_steps_pct'])} %, ratio "
              f"{figures['trim_step_ratio']:.2f}, margins at 0.3 and 1.2 V "
              f"{' '.join(f'{margin:.2f}' for margin in figures['margins_pct'])} %, "
              f"rises {'everywhere' if figures['trim_monotonic'] else 'not everywhere'}")
        print(f"  slope ratio 0.3 to 1.2 V: {' '.join(f'{ratios[code]:.2f}' for code in ratios)}; "
              f"at the trimmed code {ratios[figures['trim_code']]:.2f}, largest {max(ratios.values()):.2f}")
        if tunes is None:
            print("  tunes at every code: none")
        else:
            slowest, steepest = figures["tunes_slope_mhz_per_v"]
            print(f"  tunes at every code: {tunes[0]:g} to {tunes[1]:g} V, {slowest:.0f} to {steepest:.0f} MHz/V")
        print(f"  tunes at the trimmed code: {figures['tunes_trim_v'][0]:g} to {figures['tunes_trim_v'][1]:g} V")


def read_current(path):
    table = {}
    for where, row in _csv_rows(path, CURRENT_COLUMNS):
        if row["corner"] in table:
            raise DatasheetError(f"{where}: corner {row['corner']} appears twice")
        figures = {name: _number(row[name], name, where) for name in CURRENT_FIGURES}
        if figures["idd_ma"] <= 0:
            raise DatasheetError(f"{where}: idd_ma must be positive")
        if figures["vdd_pin_v"] <= 0:
            raise DatasheetError(f"{where}: vdd_pin_v must be positive")
        table[row["corner"]] = {**figures, "netlist": _netlist(row["netlist"], where)}
    return table


def read_noise(path):
    table = {}
    for where, row in _csv_rows(path, NOISE_COLUMNS):
        if row["corner"] in table:
            raise DatasheetError(f"{where}: corner {row['corner']} appears twice")
        figures = {name: _number(row[name], name, where) for name in NOISE_COLUMNS[1:]}
        for name in ("pn_1mhz_dbc", "pn_quiet_1mhz_dbc", "pn_fine_control_dbc"):
            if figures[name] >= 0:
                raise DatasheetError(f"{where}: {name} must be negative")
        if figures["slope_trim_mhz_per_v"] <= 0:
            raise DatasheetError(f"{where}: slope_trim_mhz_per_v must be positive")
        figures["trim_code"] = _code(row["trim_code"], where)
        table[row["corner"]] = figures
    return table


# figure of merit

def figure_of_merit(l_dbc, f_hz, power_w, offset_hz=OFFSET_HZ):
    """FoM = L - 20 log10(f / df) + 10 log10(P / 1 mW), in dB."""
    for value, what in ((f_hz, "frequency"), (power_w, "power"), (offset_hz, "offset")):
        if not value > 0:
            raise DatasheetError(f"the {what} must be positive, not {value}")
    return l_dbc - 20 * math.log10(f_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)


def corner_supply(config=CONFIG):
    """vdd of every corner of a configuration, as its supply source sets it (V)."""
    with open(ROOT / config, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def merit_rows(noise, current, supply, corners=CORNERS):
    """Figure of merit at every corner from the noise estimate, main's ring frequency and supply
    current, and the corner's supply voltage ahead of the bench's 1 ohm.
    """
    rows = []
    for corner in corners:
        for table, what in ((noise, "noise"), (current, "supply current"), (supply, "supply voltage")):
            if corner not in table:
                raise DatasheetError(f"the {what} table has no {corner}")
        f_hz = 1e9 * current[corner]["f_ghz"]
        power_w = 1e-3 * current[corner]["idd_ma"] * supply[corner]
        loud, quiet = noise[corner]["pn_1mhz_dbc"], noise[corner]["pn_quiet_1mhz_dbc"]
        rows.append([corner, f"{loud:.2f}", f"{quiet:.2f}", f"{current[corner]['f_ghz']:.4f}",
                     f"{current[corner]['idd_ma']:.3f}", f"{supply[corner]:.2f}", f"{1e3 * power_w:.2f}",
                     f"{figure_of_merit(loud, f_hz, power_w):.1f}", f"{figure_of_merit(quiet, f_hz, power_w):.1f}"])
    return rows


# waveforms

def _trace(t, signals):
    t = np.asarray(t, dtype=float)
    signals = [np.asarray(x, dtype=float) for x in signals]
    if t.ndim != 1 or len(t) < 2:
        raise DatasheetError("time needs two samples or more")
    if not signals:
        raise DatasheetError("no signal given")
    for x in [t, *signals]:
        if x.shape != t.shape:
            raise DatasheetError(f"a signal has {x.shape} samples and time {t.shape}")
        if not np.isfinite(x).all():
            raise DatasheetError("a sample is not finite")
    if (np.diff(t) <= 0).any():
        raise DatasheetError("time is not strictly increasing")
    return t, signals


def envelope_indices(t, signals, points=POINTS):
    """Samples that keep every signal's extremes when a run is cut to at most points samples.

    The run is split into equal spans of time. Each span keeps the lowest and highest sample of
    every signal, and the first and last samples are always kept. Indices come in time order.
    """
    t, signals = _trace(t, signals)
    spans = (points - 2) // (2 * len(signals))
    if spans < 1:
        raise DatasheetError(f"{points} points cannot hold the extremes of {len(signals)} signals")
    edges = np.linspace(t[0], t[-1], spans + 1)
    owner = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, spans - 1)
    keep = {0, len(t) - 1}
    for span in range(spans):
        inside = np.flatnonzero(owner == span)
        if not len(inside):
            continue
        for x in signals:
            keep.add(int(inside[np.argmin(x[inside])]))
            keep.add(int(inside[np.argmax(x[inside])]))
    return sorted(keep)


def detail(t, signals, start, stop, points=DETAIL_POINTS):
    """Signals resampled on an even grid of points from start to stop."""
    t, signals = _trace(t, signals)
    if not t[0] <= start < stop <= t[-1]:
        raise DatasheetError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    grid = np.linspace(start, stop, points)
    return grid, [np.interp(grid, t, x) for x in signals]


def _series(times, values):
    return {"time_ns": [round(1e9 * float(x), 5) for x in times],
            **{f"d{k}_v": [round(float(v), 5) for v in x] for k, x in zip(POSITIONS, values)}}


def waveform_record(table, windows, figures, source):
    """What the datasheet keeps of one run: an envelope, the wave's direction period by period and short details."""
    t = waves.column(table, "time")
    differentials = waves.differentials(table)
    signals = [differentials[k] for k in POSITIONS]
    keep = envelope_indices(t, signals)
    order = waves.wave_order(t, differentials, t[0], t[-1])
    record = {
        "generator": GENERATOR,
        **source,
        "figures": figures,
        "envelope": _series(t[keep], [x[keep] for x in signals]),
        "periods": {
            "time_ns": [round(1e9 * float(x), 5) for x in order.starts],
            "spacing_ps": [round(1e12 * float(x), 3) for x in order.spacings],
            "kind": [str(x) for x in order.kinds],
        },
        "details": [_series(*detail(t, signals, start, stop)) for start, stop in windows],
    }
    return record


def _vector(record, key, where, length=None):
    values = record.get(key)
    if not isinstance(values, list) or not values:
        raise DatasheetError(f"{where}: {key} is missing or empty")
    if length is not None and len(values) != length:
        raise DatasheetError(f"{where}: {key} has {len(values)} values and time {length}")
    return values


def _numbers(values, key, where):
    if any(isinstance(x, (bool, str)) or x is None for x in values):
        raise DatasheetError(f"{where}: {key} holds a value that is not a number")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {key} holds a value that is not a number") from None
    if array.ndim != 1 or not np.isfinite(array).all():
        raise DatasheetError(f"{where}: {key} holds a value that is not a finite number")
    return array


def _read_series(series, where, limit=POINTS):
    if not isinstance(series, dict):
        raise DatasheetError(f"{where} is not a table")
    t = _numbers(_vector(series, "time_ns", where), "time_ns", where)
    if len(t) > limit:
        raise DatasheetError(f"{where}: {len(t)} points, more than {limit}")
    if (np.diff(t) <= 0).any():
        raise DatasheetError(f"{where}: time_ns is not strictly increasing")
    out = {"time_ns": t}
    for k in POSITIONS:
        key = f"d{k}_v"
        out[key] = _numbers(_vector(series, key, where, len(t)), key, where)
    return out


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"{path}: not a record")
    for key in ("run", "command"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise DatasheetError(f"{path}: {key} is missing")
    figures = record.get("figures")
    if not isinstance(figures, dict) or not figures:
        raise DatasheetError(f"{path}: figures are missing")

    periods = record.get("periods")
    if not isinstance(periods, dict):
        raise DatasheetError(f"{path}: periods are missing")
    where = f"{path} periods"
    starts = _numbers(_vector(periods, "time_ns", where), "time_ns", where)
    spacing = _numbers(_vector(periods, "spacing_ps", where, len(starts)), "spacing_ps", where)
    kinds = _vector(periods, "kind", where, len(starts))
    if not set(kinds) <= {"forward", "reverse", "neither"}:
        raise DatasheetError(f"{where}: a kind is not forward, reverse or neither")
    details = record.get("details")
    if not isinstance(details, list):
        raise DatasheetError(f"{path}: details are missing")
    return {
        "run": record["run"],
        "command": record["command"],
        "netlist": _netlist(record.get("netlist"), path),
        "figures": {name: _number(value, name, path) for name, value in figures.items()},
        "envelope": _read_series(record.get("envelope"), f"{path} envelope"),
        "periods": {"time_ns": starts, "spacing_ps": spacing, "kind": list(kinds)},
        "details": [_read_series(series, f"{path} detail {n}") for n, series in enumerate(details)],
    }


# the tuning bench

def sweep():
    """One coarse code at one corner: the settled frequency at every vtune of the sweep."""
    folder = Path(ringrun.environment("SIGNOFF_DIR"))
    corner = ringrun.environment("SIGNOFF_CORNER")
    code = _code(ringrun.environment("SIGNOFF_CODE"), "SIGNOFF_CODE")
    netlist = core_netlist(Path(ringrun.environment("SIGNOFF_NETLIST")).read_text(errors="replace"), "SIGNOFF_NETLIST")
    search = tune.Search(folder)
    points = []
    for volts in SWEEP_V:
        f, drift, settled, swing = search.measure(code, volts)
        points.append(TuningPoint(corner, code, volts, None if f is None else f / 1e9, settled, swing, netlist))
        print(f"sweep: code {code} vtune {volts:g} V: f {f} Hz, drift {drift:.2e}, amplitude {swing:.3f} V, "
              f"{'settled' if settled else 'not settled'}", file=sys.stderr)
    write_csv(folder / "tuning.csv", TUNING_COLUMNS, tuning_rows(points), f"{corner}, code {code}")
    for point in points:
        print(f"f_v{int(round(1000 * point.vtune_v))}_ghz = {0.0 if point.f_ghz is None else point.f_ghz:.5f}")
    print(f"settled = {sum(p.settled for p in points)}")


# runs

def simulate(build, part):
    """One signoff sim of a part, its output in build/PART.log and its exit status in build/PART.exit."""
    command = PARTS[part] + ["--out", str(build / part)]
    log, status = build / f"{part}.log", build / f"{part}.exit"
    status.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    code = crossings.run_logged(command, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    status.write_text(f"{code}\n")
    print(f"{part}: exit status {code}, {time.monotonic() - started:.0f} s, {cpu:.0f} core-s", flush=True)
    return code


def _succeeded(build, part):
    log, status = build / f"{part}.log", build / f"{part}.exit"
    for path in (log, status):
        if not path.is_file():
            raise DatasheetError(f"no record of {part}: {path} is missing")
    word = status.read_text().strip()
    if word != "0":
        lines = [row for row in log.read_text(errors="replace").splitlines() if row.strip()]
        raise DatasheetError(f"{part}: signoff sim exited with {word!r}: {lines[-1] if lines else 'no output'}")
    return log.read_text(errors="replace")


def _folders(build, part, bench, pattern):
    found = sorted(path for path in (build / part / "spec" / bench).glob(pattern) if path.is_dir())
    if len(found) != 1:
        raise DatasheetError(f"{part}: {len(found)} run folders match {bench}/{pattern}, not one")
    return found[0]


def collect_tuning(build):
    _succeeded(build, "tuning")
    files = sorted((build / "tuning" / "spec" / "tuning").glob("*/tuning.csv"))
    if not files:
        raise DatasheetError(f"no tuning.csv under {build / 'tuning'}")
    points = complete_grid([point for path in files for point in read_tuning(path)], volts=SWEEP_V)
    return points


def _corner_figures(log, bench, corner, names):
    """The named figures that one corner's summary line of a signoff sim log printed, as numbers."""
    summary = crossings.summary_line(log, bench, corner)
    if summary is None:
        raise DatasheetError(f"{bench}: no figures printed at {corner}")
    try:
        printed, _ = crossings.read_figures(summary, f"{bench} at {corner}")
    except crossings.RecordError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{bench} at {corner}: {', '.join(missing)} not printed")
    return [_number(printed[name], name, f"{bench} at {corner}") for name in names]


def collect_current(build):
    log = _succeeded(build, "main")
    rows = []
    for corner in CORNERS:
        figures = _corner_figures(log, "main", corner, list(CURRENT_FIGURES.values()))
        netlist = run_netlist(_folders(build, "main", "main", corner))
        rows.append([corner, *(f"{value:g}" for value in figures), netlist])
    return rows


def collect_noise(build):
    log = _succeeded(build, "noise")
    return [[corner, *(f"{value:g}" for value in _corner_figures(log, "noise", corner, NOISE_COLUMNS[1:]))]
            for corner in CORNERS]


def collect_waveform(build, part):
    _succeeded(build, part)
    if part == "startup":
        folder = _folders(build, part, "startup", "tt*_sample_1")
        table = waves.load_table(folder / "wave.txt")
        figures = dict(post.startup_figures(table))
        end = waves.column(table, "time")[-1]
        windows = [(end - DETAIL_NS * 1e-9, end)]
        run = f"tt, nominal settings (code {ringrun.NOMINAL_CODE}, vtune {ringrun.NOMINAL_VOLTS:g} V), mismatch sample 1"
    else:
        folder = _folders(build, part, "reversal", "tt*")
        table = waves.load_table(folder / "reversal.txt")
        figures = dict(post.reversal_figures(table, 2 * reversal.AMPLITUDE))
        time_axis = waves.column(table, "time")
        windows = [(time_axis[0], time_axis[0] + DETAIL_NS * 1e-9), (time_axis[-1] - DETAIL_NS * 1e-9, time_axis[-1])]
        run = f"tt, nominal settings (code {ringrun.NOMINAL_CODE}, vtune {ringrun.NOMINAL_VOLTS:g} V), reverse wave imposed"
    source = {"run": run, "command": command_text(part), "netlist": run_netlist(folder)}
    return waveform_record(table, windows, {name: float(value) for name, value in figures.items()}, source)


def collect(build=BUILD, output=OUTPUT):
    """Read every part's runs, then write the tables; nothing is written unless every part reads."""
    build, output = ROOT / build, ROOT / output
    points = collect_tuning(build)
    current = collect_current(build)
    noise = collect_noise(build)
    records = {part: collect_waveform(build, part) for part in ("startup", "reversal")}

    output.mkdir(parents=True, exist_ok=True)
    write_csv(output / "tuning.csv", TUNING_COLUMNS, tuning_rows(points),
              f"written by {GENERATOR} from\n{command_text('tuning')}\n"
              "settled frequency of the last 1 ns of a 10 ns run started from a forward wave (rtwo.tune)")
    write_csv(output / "current.csv", CURRENT_COLUMNS, current,
              f"written by {GENERATOR} from\n{command_text('main')}\n"
              "supply current and the mean of vdd at the IP's pins over 15 to 25 ns at the nominal settings")
    write_csv(output / "noise.csv", NOISE_COLUMNS, noise,
              f"written by {GENERATOR} from\n{command_text('noise')}\n"
              "phase-noise estimate at 1 MHz from the frequency and noise model (rtwo.noise)")
    merit = merit_rows(read_noise(output / "noise.csv"), read_current(output / "current.csv"), corner_supply())
    write_csv(output / "merit.csv", MERIT_COLUMNS, merit,
              f"written by {GENERATOR} from noise.csv and current.csv\n"
              "FoM = L - 20 log10(f / 1 MHz) + 10 log10(idd vdd / 1 mW), vdd the corner's supply ahead of the bench's 1 ohm")
    # the waveform records stay in the build folder: the repository keeps their plots only
    for part, record in records.items():
        (build / f"{part}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{output}: tuning.csv ({len(points)} points), current.csv, noise.csv, merit.csv; "
          f"{build}: startup.json, reversal.json")


def runs(build=BUILD, output=OUTPUT, parts=tuple(PARTS)):
    folder = ROOT / build
    folder.mkdir(parents=True, exist_ok=True)
    for part in parts:
        simulate(folder, part)
    collect(build, output)


# plots

def _save(figure, path):
    """PNG with a palette of its own, which keeps a plot of many antialiased lines small."""
    import matplotlib.pyplot as plt
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=96).save(path, optimize=True)


def _figure_note(figure, table, run):
    text = f"drawn by python3 -m rtwo.datasheet plots (make datasheet-plots) from doc/datasheet/{table}\nrun: {run}"
    figure.text(0.01, 0.005, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def _label_corners(axes, xlabel, ylabel):
    """Titles, grids and axis labels of a 2 x 2 grid with one corner of CORNERS a panel."""
    for axis, corner in zip(axes.flat, CORNERS):
        axis.set_title(corner, fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    for axis in axes[1]:
        axis.set_xlabel(xlabel, fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel(ylabel, fontsize=8)


def plot_tuning(points, path):
    import matplotlib.pyplot as plt

    netlists = sorted({p.netlist for p in points})
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.6), sharex=True, sharey=True)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    for axis, corner in zip(axes.flat, CORNERS):
        axis.axhspan(*BAND_GHZ, color="0.88", zorder=0, label="2.5 GHz ±3 %")
        for code, colour in zip(CODES, colours):
            volts, ghz = tuning_curve(points, corner, code)
            axis.plot(volts, ghz, "o-", color=colour, markersize=2.5, linewidth=1, label=f"code {code}")
        unsettled = [p for p in points if p.corner == corner and not p.settled and p.f_ghz is not None]
        axis.plot([p.vtune_v for p in unsettled], [p.f_ghz for p in unsettled], "x", color="red",
                  markersize=5, label="not settled")
    _label_corners(axes, "vtune (V)", "frequency (GHz)")
    entries = dict(zip(*reversed(axes[0, 0].get_legend_handles_labels())))
    if all(p.settled for p in points):
        entries.pop("not settled")
    figure.legend(list(entries.values()), list(entries), fontsize=7, loc="center right")
    figure.suptitle(f"Frequency against vtune at every coarse code ({', '.join(netlists)} core)", fontsize=10)
    _figure_note(figure, "tuning.csv", command_text("tuning"))
    figure.tight_layout(rect=(0, 0.04, 0.86, 1))
    _save(figure, path)


def plot_slope(points, path):
    import matplotlib.pyplot as plt

    netlists = sorted({p.netlist for p in points})
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.6), sharex=True, sharey=True)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    for axis, corner in zip(axes.flat, CORNERS):
        for code, colour in zip(CODES, colours):
            volts, ghz = tuning_curve(points, corner, code)
            if len(volts) < 2:
                continue
            middles, slopes = tuning_slopes(volts, ghz)
            axis.plot(middles, slopes, "o-", color=colour, markersize=2.5, linewidth=1, label=f"code {code}")
        span = common_range(points, corner)
        if span is not None:
            axis.axvspan(*span, color="0.9", zorder=0, label="tunes at every code")
    _label_corners(axes, "vtune, middle of the interval (V)", "tuning slope (MHz/V)")
    entries = {}
    for axis in axes.flat:
        entries.update(zip(*reversed(axis.get_legend_handles_labels())))
    figure.legend(list(entries.values()), list(entries), fontsize=7, loc="center right")
    figure.suptitle(f"Tuning slope between adjacent points of the sweep ({', '.join(netlists)} core)", fontsize=10)
    _figure_note(figure, "tuning.csv", command_text("tuning"))
    figure.tight_layout(rect=(0, 0.04, 0.84, 1))
    _save(figure, path)


def plot_current(table, path):
    import matplotlib.pyplot as plt

    corners = [corner for corner in CORNERS if corner in table]
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise DatasheetError(f"supply current has no {', '.join(missing)}")
    values = [table[corner]["idd_ma"] for corner in corners]
    netlists = sorted({table[corner]["netlist"] for corner in corners})
    figure, axis = plt.subplots(figsize=(5, 3.2))
    bars = axis.bar(corners, values, color="0.55", width=0.6)
    axis.bar_label(bars, labels=[f"{value:.2f}" for value in values], fontsize=8, label_type="center", color="white")
    axis.hlines(SUPPLY_LIMIT_MA, -0.45, 0.45, color="red", linewidth=1, linestyle="--",
                label=f"specification: at most {SUPPLY_LIMIT_MA} mA at tt")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_ylabel("supply current (mA)", fontsize=8)
    axis.set_ylim(0, 1.25 * max(values + [SUPPLY_LIMIT_MA]))
    axis.tick_params(labelsize=8)
    axis.set_title(f"Supply current at the nominal settings ({', '.join(netlists)} core)", fontsize=9)
    _figure_note(figure, "current.csv", command_text("main"))
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    _save(figure, path)


def envelope_band(times, values, bins=None):
    """Lowest and highest value in each of bins equal spans of time, for spans that hold a sample.

    A reduced trace holds about four samples in each of its own spans, so the default of a
    bin for every eight samples takes the extremes of two of those spans at a time.
    """
    times, (values,) = _trace(times, [values])
    bins = max(1, len(times) // 8) if bins is None else bins
    edges = np.linspace(times[0], times[-1], bins + 1)
    owner = np.clip(np.searchsorted(edges, times, side="right") - 1, 0, bins - 1)
    used = np.unique(owner)
    middle = (edges[used] + edges[used + 1]) / 2
    low = np.array([values[owner == n].min() for n in used])
    high = np.array([values[owner == n].max() for n in used])
    return middle, low, high


def _plot_positions(axis, series):
    for k, style in zip(POSITIONS, ("-", "--")):
        axis.plot(series["time_ns"], series[f"d{k}_v"], style, linewidth=0.8, label=f"position {k}")
    axis.set_ylabel("differential (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def _plot_envelope(axis, series):
    first, second = (f"d{k}_v" for k in POSITIONS)
    middle, low, high = envelope_band(series["time_ns"], series[first])
    axis.fill_between(middle, low, high, step="mid", color="tab:blue", alpha=0.35, linewidth=0,
                      label=f"position {POSITIONS[0]}")
    middle, low, high = envelope_band(series["time_ns"], series[second])
    axis.step(middle, high, where="mid", color="tab:orange", linewidth=0.7, linestyle="--",
              label=f"position {POSITIONS[1]}")
    axis.step(middle, low, where="mid", color="tab:orange", linewidth=0.7, linestyle="--")
    axis.set_ylabel("differential (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def plot_waveform(record, path, title, marker, table):
    import matplotlib.pyplot as plt

    details = record["details"]
    figure = plt.figure(figsize=(7.5, 6))
    grid = figure.add_gridspec(3, max(1, len(details)), height_ratios=(1.3, 0.8, 1))
    envelope = figure.add_subplot(grid[0, :])
    _plot_envelope(envelope, record["envelope"])
    name, label = marker
    when = record["figures"][name]
    envelope.axvline(when, color="red", linewidth=0.8)
    envelope.text(when, 0, f" {label} at {when:.1f} ns", color="red", fontsize=7, va="center",
                  backgroundcolor="white")
    envelope.legend(fontsize=7, loc="lower right")
    envelope.set_title(f"{title} ({record['netlist']} core)", fontsize=9)

    order = figure.add_subplot(grid[1, :], sharex=envelope)
    periods = record["periods"]
    for kind, colour in (("forward", "tab:blue"), ("reverse", "tab:orange"), ("neither", "0.6")):
        chosen = [n for n, k in enumerate(periods["kind"]) if k == kind]
        if chosen:
            order.plot(periods["time_ns"][chosen], periods["spacing_ps"][chosen], "o", color=colour,
                       markersize=2.5, label=kind)
    order.axhline(0, color="0.3", linewidth=0.5)
    order.set_ylabel("position spacing (ps)", fontsize=8)
    order.set_xlabel("time (ns)", fontsize=8)
    order.tick_params(labelsize=7)
    order.grid(True, linewidth=0.3)
    order.legend(fontsize=7, loc="center right")

    for n, series in enumerate(details):
        axis = figure.add_subplot(grid[2, n])
        _plot_positions(axis, series)
        axis.set_xlabel("time (ns)", fontsize=8)
    _figure_note(figure, table, f"{record['command']}; {record['run']}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _save(figure, path)


def plots(output=OUTPUT, build=BUILD):
    import matplotlib

    matplotlib.use("Agg")
    output, build = ROOT / output, ROOT / build
    points = read_tuning(output / "tuning.csv")
    complete_grid(points)
    current = read_current(output / "current.csv")
    startup = read_waveform(build / "startup.json")
    turned = read_waveform(build / "reversal.json")

    plot_tuning(points, output / "tuning.png")
    plot_slope(points, output / "slope.png")
    plot_current(current, output / "current.png")
    plot_waveform(startup, output / "startup.png", "Start-up from a seeded kick", ("t_start_ns", "started"), "startup.json")
    plot_waveform(turned, output / "reversal.png", "Reverse wave imposed at t = 0", ("t_forward_ns", "forward"),
                  "reversal.json")
    print(f"{output}: tuning.png, slope.png, current.png, startup.png, reversal.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rtwo.datasheet")
    parser.add_argument("action", choices=["runs", "collect", "plots", "figures", "sweep"])
    parser.add_argument("--parts", default=",".join(PARTS), help="parts to simulate, with commas between them")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        if args.action == "sweep":
            sweep()
        elif args.action == "runs":
            parts = args.parts.split(",")
            if unknown := [part for part in parts if part not in PARTS]:
                raise DatasheetError(f"no part {', '.join(unknown)} (have {', '.join(PARTS)})")
            runs(args.build, args.out, parts)
        elif args.action == "collect":
            collect(args.build, args.out)
        elif args.action == "figures":
            print_figures(args.out)
        else:
            plots(args.out, args.build)
    except (DatasheetError, ringrun.RunError, waves.WaveError, OSError) as error:
        print(f"rtwo.datasheet {args.action}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
