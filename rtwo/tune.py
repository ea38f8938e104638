"""Trim search: the coarse code for 2.5 GHz at this corner, and the fine range there.

`python3 -m rtwo.tune` in a signoff command bench. Every run starts from a forward wave and its
frequency counts only once it has settled; an unsettled run prints a failing value. The code is
chosen from four runs, and vtune is then swept at that code, so a corner takes at most eleven runs.
"""
import math
import sys

from rtwo import ringrun, waves

TARGET_GHZ = 2.5
BAND_GHZ = (2.425, 2.575)
AMPLITUDE = 0.5
RUN_NS = 10
CODES = range(8)

# vtune sweep at the chosen code, whose ends are the edges of the fine range
SWEEP_V = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6)

# printed in place of a figure that cannot be read; each fails its limit
UNSETTLED_LOW_GHZ = 99.0
UNSETTLED_HIGH_GHZ = 0.0
UNREAD_CODE = -1
UNREAD_VOLTS = -1.0
UNREAD_SLOPE_MHZ_PER_V = 1e6


class NoCrossing(ValueError):
    """A vtune sweep that does not rise through the target frequency exactly once."""


# sweep arithmetic

def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return value


def _sweep(points):
    """(vtune V, frequency GHz) pairs, at least two, with vtune rising strictly."""
    if points is None or isinstance(points, str):
        raise ValueError(f"no sweep: {points!r}")
    checked = []
    for point in points:
        try:
            volts, ghz = point
        except (TypeError, ValueError):
            raise ValueError(f"sweep point {point!r} is not a (vtune, frequency) pair") from None
        checked.append((_finite(volts, "sweep vtune"), _finite(ghz, f"frequency at {volts} V")))
    if len(checked) < 2:
        raise ValueError(f"a sweep needs two points or more, not {len(checked)}")
    for (v0, _), (v1, _) in zip(checked, checked[1:]):
        if v1 <= v0:
            raise ValueError(f"sweep vtune does not rise from {v0} V to {v1} V")
    return checked


def slopes(points):
    """Tuning slope of every interval between adjacent points (MHz/V)."""
    points = _sweep(points)
    return [1000 * (f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(points, points[1:])]


def max_slope(points):
    """Largest slope between adjacent points (MHz/V)."""
    return max(slopes(points))


def slope_at(points, volts):
    """Slope of the interval that holds volts (MHz/V).

    At an inner point of the sweep the chord between its two neighbours is taken instead.
    """
    points = _sweep(points)
    volts = _finite(volts, "vtune")
    grid = [v for v, _ in points]
    if not grid[0] <= volts <= grid[-1]:
        raise ValueError(f"{volts} V lies outside the sweep, {grid[0]} to {grid[-1]} V")

    if volts in grid[1:-1]:
        index = grid.index(volts)
        chord = [points[index - 1], points[index + 1]]
    else:
        index = max(i for i, v in enumerate(grid[:-1]) if v <= volts)
        chord = points[index:index + 2]
    return slopes(chord)[0]


def target_volts(points, target=TARGET_GHZ):
    """vtune at which the sweep rises through target, interpolated linearly between points.

    Raises NoCrossing when target lies outside the sweep or when the frequency falls back
    through it, because then no single vtune trims the ring.
    """
    points = _sweep(points)
    target = _finite(target, "target")
    below = [f < target for _, f in points]
    if all(below):
        raise NoCrossing(f"{target} GHz lies above the sweep, which reaches {max(f for _, f in points):.5g} GHz")

    first = below.index(False)
    if any(below[first:]):
        falls = next(v for (v, _), low in zip(points[first:], below[first:]) if low)
        raise NoCrossing(f"the frequency falls back below {target} GHz at {falls} V")
    if first == 0:
        (v0, f0) = points[0]
        if f0 == target:
            return v0
        raise NoCrossing(f"{target} GHz lies below the sweep, which starts at {f0:.5g} GHz")

    (v0, f0), (v1, f1) = points[first - 1], points[first]
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def spare_codes(code):
    """Codes left below and above code in the bank."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"code must be one of {CODES[0]} to {CODES[-1]}, not {code!r}")
    return code - CODES[0], CODES[-1] - code


# code choice

def margin(low, high):
    """How far the fine range reaches past the specification's band on its narrower side (GHz)."""
    return min(BAND_GHZ[0] - low, high - BAND_GHZ[1])


def choose_code(step, low, high, measured_code=4):
    """Code whose fine range, predicted from the one measured at measured_code, best covers the band."""
    if step <= 0:
        raise ValueError(f"coarse step of {step:g} GHz does not raise the frequency")
    return max(CODES, key=lambda c: margin(low + (c - measured_code) * step, high + (c - measured_code) * step))


# runs

class Search:
    """Settled ring frequencies by (code, vtune), each setting run once."""

    def __init__(self, folder):
        self.folder = folder
        self.results = {}
        self.drift = 0.0
        self.amplitude = None

    def measure(self, code, volts):
        """One ring run: frequency (Hz, None without oscillation), drift, settled, amplitude (V)."""
        name = f"tune_c{code}_v{int(round(volts * 1000))}"
        table = ringrun.wave_run(ringrun.Settings(code, volts), self.folder, name, AMPLITUDE, 1, RUN_NS)
        t = waves.column(table, "time")
        d0 = waves.differentials(table)[0]
        try:
            f, drift, settled = waves.settled_frequency(t, d0)
            swing = waves.amplitude(t, d0, t[-1] - 1e-9, t[-1])
        except waves.NoOscillation:
            return None, float("inf"), False, 0.0
        return f, drift, settled, swing

    def frequency(self, code, volts):
        """Settled frequency (GHz) at code and volts, or None."""
        key = (code, round(volts, 3))
        if key not in self.results:
            f, drift, settled, swing = self.measure(code, volts)
            print(f"tune: code {code} vtune {volts:.2f} V: f {f} Hz, drift {drift:.2e}, amplitude {swing:.3f} V, "
                  f"{'settled' if settled else 'not settled'}", file=sys.stderr)
            self.drift = max(self.drift, drift)
            self.amplitude = swing if self.amplitude is None else min(self.amplitude, swing)
            self.results[key] = f / 1e9 if settled else None
        return self.results[key]


def search(runs):
    """Pick the code whose predicted fine range overlaps the band most evenly.

    The fine range is not centred on the nominal vtune, so the code is chosen from the range
    measured at the nominal code, shifted by the measured coarse step, and then measured at the
    chosen code. Returns the code, the nominal frequency and the coarse step (GHz), or None when
    a run did not settle.
    """
    code, volts = ringrun.NOMINAL_CODE, ringrun.NOMINAL_VOLTS
    nominal = runs.frequency(code, volts)
    if nominal is None:
        return None
    neighbour = code - 1 if (nominal > TARGET_GHZ and code > CODES[0]) or code == CODES[-1] else code + 1
    other = runs.frequency(neighbour, volts)
    low = runs.frequency(code, SWEEP_V[0])
    high = runs.frequency(code, SWEEP_V[-1])
    if None in (other, low, high):
        return None
    step = (nominal - other) / (code - neighbour)
    return choose_code(step, low, high, code), nominal, step


def report(runs):
    """Figures of the trim search as printed lines, with a failing value for each one not read."""
    found = search(runs)
    if found is None:
        print("tune: a run of the code search did not settle", file=sys.stderr)
        return [
            f"code = {UNREAD_CODE}",
            f"f_low_ghz = {UNSETTLED_LOW_GHZ}",
            f"f_high_ghz = {UNSETTLED_HIGH_GHZ}",
            f"spare_below = {UNREAD_CODE}",
            f"spare_above = {UNREAD_CODE}",
            f"vtune_target_v = {UNREAD_VOLTS}",
            f"slope_target_mhz_per_v = {UNREAD_SLOPE_MHZ_PER_V:g}",
            f"slope_max_mhz_per_v = {UNREAD_SLOPE_MHZ_PER_V:g}",
        ]

    code, nominal, step = found
    sweep = [(volts, runs.frequency(code, volts)) for volts in SWEEP_V]
    low, high = sweep[0][1], sweep[-1][1]
    spare_below, spare_above = spare_codes(code)
    lines = [
        f"code = {code}",
        f"f_low_ghz = {UNSETTLED_LOW_GHZ if low is None else round(low, 5)}",
        f"f_high_ghz = {UNSETTLED_HIGH_GHZ if high is None else round(high, 5)}",
        f"spare_below = {spare_below}",
        f"spare_above = {spare_above}",
        f"f_code4_ghz = {nominal:.5f}",
        f"step_pct = {100 * step / nominal:.3f}",
    ]
    if low is not None and high is not None:
        lines.append(f"fine_range_pct = {100 * (high - low) / TARGET_GHZ:.3f}")

    target, slope_target, steepest = UNREAD_VOLTS, UNREAD_SLOPE_MHZ_PER_V, UNREAD_SLOPE_MHZ_PER_V
    unsettled = [volts for volts, f in sweep if f is None]
    if unsettled:
        print(f"tune: sweep at code {code} did not settle at {', '.join(f'{v} V' for v in unsettled)}", file=sys.stderr)
    else:
        lines.append(f"slope_mhz_per_v = {slope_at(sweep, ringrun.NOMINAL_VOLTS):.1f}")
        steepest = max_slope(sweep)
        try:
            target = target_volts(sweep)
            slope_target = slope_at(sweep, target)
        except NoCrossing as error:
            print(f"tune: no vtune for {TARGET_GHZ} GHz at code {code}: {error}", file=sys.stderr)
    lines += [
        f"vtune_target_v = {target:.4f}",
        f"slope_target_mhz_per_v = {slope_target:.1f}",
        f"slope_max_mhz_per_v = {steepest:.1f}",
        f"drift_max_pct = {100 * runs.drift:.4f}",
        f"amp_min_v = {runs.amplitude:.4f}",
    ]
    return lines


def main():
    folder = ringrun.environment("SIGNOFF_DIR")
    try:
        lines = report(Search(folder))
    except (ringrun.RunError, waves.WaveError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
