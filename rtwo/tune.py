"""Trim search: the coarse code for 2.5 GHz at this corner, the fine range there, and what a PLL
needs of the tuning curve.

`python3 -m rtwo.tune` in a signoff command bench. Every run starts from a forward wave on the
operating point at its own code, and its frequency counts only once it has settled; an unsettled
run prints a failing value. The code is chosen from six runs, vtune is then swept at that code,
the slope where 2.5 GHz falls is read from two runs 50 mV either side of it, and the coarse steps
are read at the nominal vtune on either side of the code, so a corner takes at most seventeen runs,
and at most eleven when the nominal code is the trimmed one.
"""
import math
import sys

from rtwo import model, ringrun, waves

TARGET_GHZ = 2.5
BAND_GHZ = (2.425, 2.575)
AMPLITUDE = 0.5
RUN_NS = 10
CODES = range(8)

# vtune sweep at the chosen code, whose ends are the edges of the fine range
SWEEP_V = (0.2, 0.3, 0.5, 0.8, 1.0, 1.2, 1.6)

# the slope where 2.5 GHz falls is read from two more runs this far either side of it
TARGET_STEP_V = 0.05

# the span of even slope, whose ends hold a PLL's headroom
RATIO_SPAN_V = (0.3, 1.2)
HEADROOM_PCT = 2.5

# A code must cover the specification's band with this much to spare by prediction, because the
# prediction shifts the nominal code's curve by one measured step a code.
GUARD_GHZ = 0.00625

# printed in place of a figure that cannot be read; each fails its limit
UNSETTLED_LOW_GHZ = 99.0
UNSETTLED_HIGH_GHZ = 0.0
UNREAD_CODE = -1
UNREAD_VOLTS = -1.0
UNREAD_SLOPE_MHZ_PER_V = 1e6
UNREAD_RATIO = 1e6
UNREAD_PCT = -100.0
UNREAD_MONOTONIC = 0


class NoCrossing(ValueError):
    """A vtune sweep that does not rise through the target frequency exactly once."""


class NoRatio(ValueError):
    """Slopes or steps whose ratio means nothing, because one of them does not rise."""


# sweep arithmetic

def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return value


def _pairs(pairs, what, first, second):
    """(first, second) pairs with a finite second; None, a string or a malformed pair fails."""
    if pairs is None or isinstance(pairs, str):
        raise ValueError(f"no {what}: {pairs!r}")
    checked = []
    for pair in pairs:
        try:
            key, value = pair
        except (TypeError, ValueError):
            raise ValueError(f"{what} point {pair!r} is not a ({first}, {second}) pair") from None
        checked.append((key, _finite(value, f"{second} at {first} {key}")))
    if len(checked) < 2:
        raise ValueError(f"a {what} needs two points or more, not {len(checked)}")
    return checked


def _sweep(points):
    """(vtune V, frequency GHz) pairs, at least two, with vtune rising strictly."""
    checked = [(_finite(volts, "sweep vtune"), ghz) for volts, ghz in _pairs(points, "sweep", "vtune", "frequency")]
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


def local_slope(frequency_at, code, volts, step=None):
    """Tuning slope (MHz/V) of the ring at code from two runs step below and above volts, clipped
    to the control's range; frequency_at(code, volts) gives the settled frequency in GHz, or None
    for a run that did not settle.
    """
    step = TARGET_STEP_V if step is None else step
    volts = _finite(volts, "vtune")
    low = round(max(SWEEP_V[0], volts - step), 3)
    high = round(min(SWEEP_V[-1], volts + step), 3)
    if not high > low:
        raise ValueError(f"no span of vtune around {volts} V")
    f_low, f_high = frequency_at(code, low), frequency_at(code, high)
    for value, f_ghz in ((low, f_low), (high, f_high)):
        if f_ghz is None:
            raise ValueError(f"the ring at code {code} and vtune {value} V did not settle")
    slope = 1000 * (_finite(f_high, "frequency") - _finite(f_low, "frequency")) / (high - low)
    if not slope > 0:
        raise ValueError(f"the ring's tuning slope at code {code} from {low} to {high} V is not positive")
    return slope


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


def monotonic(points):
    """1 when the frequency rises over every interval of the sweep, else 0."""
    return int(all(slope > 0 for slope in slopes(points)))


def _span_points(points, span):
    points = _sweep(points)
    grid = [v for v, _ in points]
    for volts in span:
        if volts not in grid:
            raise ValueError(f"{volts} V is not a point of the sweep, {grid}")
    inside = [(v, f) for v, f in points if span[0] <= v <= span[1]]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} sweep points from {span[0]} to {span[1]} V give fewer than two chords")
    return inside


def chords(points, span=RATIO_SPAN_V):
    """Slopes of the intervals between sweep points from span[0] to span[1] V (MHz/V)."""
    return slopes(_span_points(points, span))


def ratio(values, what):
    """Largest over smallest of values, each of which must be positive."""
    values = [_finite(value, what) for value in values]
    if len(values) < 2:
        raise ValueError(f"a ratio of {what} needs two values or more, not {len(values)}")
    if min(values) <= 0:
        raise NoRatio(f"{what} of {min(values):.4g} does not rise")
    return max(values) / min(values)


def slope_ratio(points, span=RATIO_SPAN_V):
    """Largest over smallest chord slope from span[0] to span[1] V."""
    return ratio(chords(points, span), "chord slope")


def margins(points, span=RATIO_SPAN_V, target=TARGET_GHZ):
    """How far the frequency at span[0] lies below target and at span[1] above it (% of target)."""
    inside = _span_points(points, span)
    target = _finite(target, "target")
    low, high = inside[0][1], inside[-1][1]
    return 100 * (target - low) / target, 100 * (high - target) / target


def step_codes(code):
    """Three adjacent codes around code, shifted into the bank at its ends."""
    spare_codes(code)
    first = min(max(code - 1, CODES[0]), CODES[-1] - 2)
    return [first, first + 1, first + 2]


def coarse_steps(frequencies):
    """Steps between adjacent codes (% of the lower code's frequency), from (code, GHz) pairs."""
    checked = _pairs(frequencies, "coarse step", "code", "frequency")
    for (c0, f0), (c1, _) in zip(checked, checked[1:]):
        if c1 != c0 + 1:
            raise ValueError(f"codes {c0} and {c1} are not adjacent")
        if f0 <= 0:
            raise ValueError(f"frequency at code {c0} is not positive: {f0}")
    return [100 * (f1 / f0 - 1) for (_, f0), (_, f1) in zip(checked, checked[1:])]


def spare_codes(code):
    """Codes left below and above code in the bank."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"code must be one of {CODES[0]} to {CODES[-1]}, not {code!r}")
    return code - CODES[0], CODES[-1] - code


# code choice

def margin(low, high):
    """How far the fine range reaches past the specification's band on its narrower side (GHz)."""
    return min(BAND_GHZ[0] - low, high - BAND_GHZ[1])


def headroom(at_low, at_high):
    """How far the ends of a PLL's span reach past 2.5 GHz +-HEADROOM_PCT on the narrower side (GHz)."""
    spread = TARGET_GHZ * HEADROOM_PCT / 100
    return min(TARGET_GHZ - spread - at_low, at_high - TARGET_GHZ - spread)


def choose_code(step, curve, measured_code=4):
    """Code for the trim, from curve, the frequency against vtune at measured_code (at least at
    the ends of the fine range and of the PLL's span), shifted by step a code.

    Among the codes whose predicted fine range covers the band with GUARD_GHZ to spare, those
    that keep HEADROOM_PCT at both ends of the span are taken first, and of these the one whose
    predicted slope at 2.5 GHz is least wins, because the loop gain at lock sets the fine-control
    noise; a tie goes to the most headroom. Where no covering code keeps that headroom, the one
    with the most wins, and where no code covers the band so well, the one that covers it best.
    """
    if step <= 0:
        raise ValueError(f"coarse step of {step:g} GHz does not raise the frequency")
    ends = [SWEEP_V[0], RATIO_SPAN_V[0], RATIO_SPAN_V[1], SWEEP_V[-1]]
    missing = [volts for volts in ends if volts not in curve]
    if missing:
        raise ValueError(f"no frequency at {', '.join(f'{v} V' for v in missing)} for the code choice")

    def shifted(code, volts):
        return _finite(curve[volts], f"frequency at {volts} V") + (code - measured_code) * step

    def cover(code):
        return margin(shifted(code, SWEEP_V[0]), shifted(code, SWEEP_V[-1]))

    def room(code):
        return headroom(shifted(code, RATIO_SPAN_V[0]), shifted(code, RATIO_SPAN_V[1]))

    def slope_at_target(code):
        points = [(volts, shifted(code, volts)) for volts in sorted(curve)]
        return slope_at(points, target_volts(points))

    covering = [code for code in CODES if cover(code) >= GUARD_GHZ]
    if not covering:
        return max(CODES, key=cover)
    roomy = [code for code in covering if room(code) >= 0]
    if not roomy:
        return max(covering, key=room)
    return min(roomy, key=lambda code: (round(slope_at_target(code), 6), -room(code)))


# runs

def fine_drift(t, levels, window_s=1e-9):
    """Largest change of a fine-control node's mean level between the last two windows (V)."""
    t = [_finite(value, "time") for value in t]
    if len(t) < 2 or t[-1] - t[0] < 2 * window_s:
        raise ValueError(f"a run of {t[-1] - t[0] if t else 0:g} s holds no two windows of {window_s:g} s")
    if not levels:
        raise ValueError("no fine-control node in the run")
    last = [k for k, value in enumerate(t) if value >= t[-1] - window_s]
    before = [k for k, value in enumerate(t) if t[-1] - 2 * window_s <= value < t[-1] - window_s]
    drift = 0.0
    for name, column in levels.items():
        if len(column) != len(t):
            raise ValueError(f"{name} holds {len(column)} points against {len(t)} times")
        values = [_finite(value, name) for value in column]
        change = sum(values[k] for k in last) / len(last) - sum(values[k] for k in before) / len(before)
        drift = max(drift, abs(change))
    return drift


class Search:
    """Settled ring frequencies by (code, vtune), each setting run once."""

    def __init__(self, folder):
        self.folder = folder
        self.results = {}
        self.drift = 0.0
        self.amplitude = None
        self.fine = None
        self.fine_drift = 0.0

    def probes(self):
        """The slices' fine-control nodes, whose drift each run prints."""
        if self.fine is None:
            nodes = model.fine_nodes(ringrun.environment("SIGNOFF_NETLIST"))
            self.fine = {f"fine{k}": f"v(xdut.xring.xcore.{node})" for k, node in enumerate(nodes)}
        return self.fine

    def measure(self, code, volts):
        """One ring run: frequency (Hz, None without oscillation), drift, settled, amplitude (V)."""
        name = f"tune_c{code}_v{int(round(volts * 1000))}"
        table = ringrun.wave_run(ringrun.Settings(code, volts), self.folder, name, AMPLITUDE, 1, RUN_NS,
                                 probes=self.probes())
        t = waves.column(table, "time")
        self.fine_drift = max(self.fine_drift, fine_drift(t, {k: waves.column(table, k) for k in self.probes()}))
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
    """Pick the code that covers the band, keeps the PLL's headroom and tunes least steeply there.

    The curve is measured at the nominal code at the ends of the fine range and of the span, the
    coarse step at the nominal vtune, and every other code is predicted by shifting the curve a
    step a code. Returns the code, the nominal frequency and the coarse step (GHz), or None when a
    run did not settle.
    """
    code, volts = ringrun.NOMINAL_CODE, ringrun.NOMINAL_VOLTS
    nominal = runs.frequency(code, volts)
    if nominal is None:
        return None
    neighbour = code - 1 if (nominal > TARGET_GHZ and code > CODES[0]) or code == CODES[-1] else code + 1
    other = runs.frequency(neighbour, volts)
    ends = (SWEEP_V[0], RATIO_SPAN_V[0], RATIO_SPAN_V[1], SWEEP_V[-1])
    curve = {end: runs.frequency(code, end) for end in ends}
    curve[volts] = nominal
    if other is None or None in curve.values():
        return None
    step = (nominal - other) / (code - neighbour)
    return choose_code(step, curve, code), nominal, step


def _unread_lines():
    return [
        f"vtune_target_v = {UNREAD_VOLTS}",
        f"slope_target_mhz_per_v = {UNREAD_SLOPE_MHZ_PER_V:g}",
        f"slope_max_mhz_per_v = {UNREAD_SLOPE_MHZ_PER_V:g}",
        f"monotonic = {UNREAD_MONOTONIC}",
        f"slope_ratio = {UNREAD_RATIO:g}",
        f"margin_low_pct = {UNREAD_PCT}",
        f"margin_high_pct = {UNREAD_PCT}",
        f"step_pct = {UNREAD_PCT}",
        f"step_ratio = {UNREAD_RATIO:g}",
    ]


def curve_lines(sweep, code, frequency_at):
    """Figures of the vtune sweep at the trimmed code, with a failing value for each one not read;
    frequency_at(code, volts) runs the two readings of the slope where 2.5 GHz falls.
    """
    unsettled = [volts for volts, f in sweep if f is None]
    if unsettled:
        print(f"tune: sweep at code {code} did not settle at {', '.join(f'{v} V' for v in unsettled)}", file=sys.stderr)
        return [line for line in _unread_lines() if not line.startswith("step_")]

    target, slope_target = UNREAD_VOLTS, UNREAD_SLOPE_MHZ_PER_V
    try:
        target = target_volts(sweep)
        slope_target = local_slope(frequency_at, code, target)
    except ValueError as error:
        print(f"tune: no slope where {TARGET_GHZ} GHz falls at code {code}: {error}", file=sys.stderr)
    try:
        even = f"{slope_ratio(sweep):.3f}"
    except NoRatio as error:
        print(f"tune: no slope ratio at code {code}: {error}", file=sys.stderr)
        even = f"{UNREAD_RATIO:g}"
    below, above = margins(sweep)
    print(f"tune: chords from {RATIO_SPAN_V[0]} to {RATIO_SPAN_V[1]} V at code {code}: "
          f"{', '.join(f'{slope:.1f}' for slope in chords(sweep))} MHz/V", file=sys.stderr)
    return [
        f"slope_mhz_per_v = {slope_at(sweep, ringrun.NOMINAL_VOLTS):.1f}",
        f"vtune_target_v = {target:.4f}",
        f"slope_target_mhz_per_v = {slope_target:.1f}",
        f"slope_max_mhz_per_v = {max_slope(sweep):.1f}",
        f"monotonic = {monotonic(sweep)}",
        f"slope_ratio = {even}",
        f"margin_low_pct = {below:.3f}",
        f"margin_high_pct = {above:.3f}",
    ]


def step_lines(runs, code):
    """Coarse steps at the nominal vtune on either side of code, and the ratio of the largest to the smallest."""
    volts = ringrun.NOMINAL_VOLTS
    frequencies = [(c, runs.frequency(c, volts)) for c in step_codes(code)]
    unsettled = [c for c, f in frequencies if f is None]
    if unsettled:
        print(f"tune: code {', '.join(map(str, unsettled))} at {volts} V did not settle", file=sys.stderr)
        return [f"step_pct = {UNREAD_PCT}", f"step_ratio = {UNREAD_RATIO:g}"]

    steps = coarse_steps(frequencies)
    print(f"tune: coarse steps at {volts} V over codes {frequencies[0][0]} to {frequencies[-1][0]}: "
          f"{', '.join(f'{step:.3f}' for step in steps)} %", file=sys.stderr)
    try:
        spread = f"{ratio(steps, 'coarse step'):.3f}"
    except NoRatio as error:
        print(f"tune: no step ratio at code {code}: {error}", file=sys.stderr)
        spread = f"{UNREAD_RATIO:g}"
    return [f"step_pct = {step:.3f}" for step in steps] + [f"step_ratio = {spread}"]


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
            f"fine_range_pct = {UNREAD_PCT}",
        ] + _unread_lines()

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
        f"step_code4_pct = {100 * step / nominal:.3f}",
        f"fine_range_pct = {UNREAD_PCT if None in (low, high) else round(100 * (high - low) / TARGET_GHZ, 3)}",
    ]
    lines += curve_lines(sweep, code, runs.frequency)
    lines += step_lines(runs, code)
    lines += [
        f"drift_max_pct = {100 * runs.drift:.4f}",
        f"fine_drift_max_mv = {1000 * runs.fine_drift:.2f}",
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
