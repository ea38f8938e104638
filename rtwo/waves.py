import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NOMINAL_PERIOD = 0.4e-9


class WaveError(ValueError):
    """Input that cannot be read as a waveform."""


class NoOscillation(ValueError):
    """A well-formed waveform with too few crossings for the figure asked."""


# tables

def _column_name(word):
    word = word.lower()
    match = re.fullmatch(r"v\((.+)\)", word)
    return match[1] if match else word


def load_table(path):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    (_, header), rows = lines[0], lines[1:]
    names = [_column_name(word) for word in header.split()]
    if names[0] != "time":
        raise WaveError(f"{path}: the first line is not a header beginning with 'time'")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column in the header")
    if len(names) < 2:
        raise WaveError(f"{path}: the header names no signal")
    if not rows:
        raise WaveError(f"{path}: header without rows")

    try:
        values = np.loadtxt([line for _, line in rows], ndmin=2, comments=None)
    except ValueError:
        values = None
    if values is None or values.shape[1] != len(names):
        # the slow pass only names the line at fault
        for number, line in rows:
            words = line.split()
            if len(words) != len(names):
                raise WaveError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
            try:
                [float(word) for word in words]
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        raise WaveError(f"{path}: rows cannot be read")
    bad = ~np.isfinite(values).all(axis=1)
    if bad.any():
        raise WaveError(f"{path}:{rows[np.argmax(bad)][0]}: value is not finite")

    # numdgt=7 can print two very close time points alike, so the repeat is dropped
    time = values[:, 0]
    step = np.diff(time)
    if (step < 0).any():
        raise WaveError(f"{path}:{rows[np.argmax(step < 0) + 1][0]}: time goes backwards")
    keep = np.concatenate([[True], step > 0])
    values = values[keep]
    if len(values) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    return {name: values[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise WaveError(f"no column {name!r} (have {', '.join(sorted(table))})")
    return table[name]


def differentials(table, count=8):
    """d_k = v(l{4k}) - v(l{4k+32}) for the ring positions k."""
    return [column(table, f"l{4 * k}") - column(table, f"l{4 * k + 32}") for k in range(count)]


def commons(table, count=8):
    """c_k = (v(l{4k}) + v(l{4k+32})) / 2 for the ring positions k."""
    return [(column(table, f"l{4 * k}") + column(table, f"l{4 * k + 32}")) / 2 for k in range(count)]


# checks

def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise WaveError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise WaveError(f"{what} is not finite")
    return value


def _array(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveError(f"{what} is not numeric") from None
    if values.ndim != 1:
        raise WaveError(f"{what} is not one-dimensional")
    if len(values) < 2:
        raise WaveError(f"{what} has {len(values)} samples, fewer than two")
    if not np.isfinite(values).all():
        raise WaveError(f"{what} holds NaN or infinity")
    return values


def _time(t):
    t = _array(t, "time")
    if (np.diff(t) <= 0).any():
        raise WaveError("time is not strictly increasing")
    return t


def _signal(t, x):
    t = _time(t)
    x = _array(x, "signal")
    if len(x) != len(t):
        raise WaveError(f"signal has {len(x)} samples and time {len(t)}")
    return t, x


def _span(t, start, stop):
    start, stop = _number(start, "window start"), _number(stop, "window stop")
    slack = 1e-9 * (t[-1] - t[0])
    if not start < stop:
        raise WaveError(f"window [{start:g}, {stop:g}] is empty")
    if start < t[0] - slack or stop > t[-1] + slack:
        raise WaveError(f"window [{start:g}, {stop:g}] s reaches outside the run [{t[0]:g}, {t[-1]:g}] s")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise WaveError(f"window [{start:g}, {stop:g}] s holds fewer than two samples")
    return inside


def _window(t, x, start, stop):
    t, x = _signal(t, x)
    inside = _span(t, start, stop)
    return t[inside], x[inside]


def _mean(t, x):
    return np.sum((x[1:] + x[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])


def _half_swing(x):
    return (x.max() - x.min()) / 2


# readers

def rising_crossings(t, x, level, hysteresis=0.0):
    """Times where x rises through level, interpolated linearly between samples.

    With hysteresis, a crossing counts only once x has been at or below level - hysteresis since
    the last one, so ripple near the level gives no extra crossings.
    """
    t, x = _signal(t, x)
    level = _number(level, "level")
    hysteresis = _number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise WaveError("hysteresis is negative")

    below = x < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    if hysteresis > 0 and len(index):
        armed = np.where(x <= level - hysteresis, np.arange(len(x)), -1)
        last_armed = np.maximum.accumulate(armed)
        kept, previous = [], -1
        for i in index:
            if last_armed[i] > previous:
                kept.append(i)
                previous = i
        index = np.array(kept, dtype=int)
    return t[index] + (level - x[index]) * (t[index + 1] - t[index]) / (x[index + 1] - x[index])


def falling_crossings(t, x, level, hysteresis=0.0):
    return rising_crossings(t, -np.asarray(x, dtype=float), -_number(level, "level"), hysteresis)


def frequency(t, x, start, stop):
    """Mean frequency from the rising crossings of x through its own mean in [start, stop]."""
    t, x = _window(t, x, start, stop)
    crossings = rising_crossings(t, x, _mean(t, x), 0.1 * _half_swing(x))
    if len(crossings) < 2:
        raise NoOscillation(f"{len(crossings)} rising crossings in [{start:g}, {stop:g}] s")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def amplitude(t, x, start, stop):
    """Half the peak-to-peak value in [start, stop]."""
    t, x = _window(t, x, start, stop)
    return _half_swing(x)


def amplitude_spread(amplitudes):
    """max/min - 1 of the position amplitudes."""
    amplitudes = _array(amplitudes, "amplitudes")
    if amplitudes.min() < 0:
        raise WaveError("negative amplitude")
    # a flat position reads as a very large spread rather than an infinity
    return amplitudes.max() / max(amplitudes.min(), 1e-12) - 1


def frequency_ratio(numerator, denominator):
    numerator, denominator = _number(numerator, "numerator"), _number(denominator, "denominator")
    if numerator <= 0 or denominator <= 0:
        raise WaveError(f"frequencies must be positive: {numerator:g}, {denominator:g}")
    return numerator / denominator


def duty_cycle(t, x, level, start, stop):
    """High time over period through level, in %, over the whole periods in [start, stop]."""
    t, x = _window(t, x, start, stop)
    hysteresis = 0.1 * _half_swing(x)
    rising = rising_crossings(t, x, level, hysteresis)
    falling = falling_crossings(t, x, level, hysteresis)
    if len(rising) < 2:
        raise NoOscillation(f"{len(rising)} rising crossings through {level:g} in [{start:g}, {stop:g}] s")

    high = 0.0
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > begin) & (falling < end)]
        if not len(fall):
            raise NoOscillation(f"no falling crossing between {begin:g} and {end:g} s")
        high += fall[0] - begin
    return 100 * high / (rising[-1] - rising[0])


# common mode

def harmonic_residual(t, x, f, start, stop, harmonics=6):
    """Amplitude of what is left of x in [start, stop] once DC and harmonics 1..harmonics of f are fitted out.

    The fit is by least squares, and the amplitude is sqrt(2) times the rms of the residual, so a
    residual sine reads as its own amplitude. Each sample is weighted by the time it stands for,
    because the simulator crowds its steps around fast edges.
    """
    t, x = _window(t, x, start, stop)
    f = _number(f, "frequency")
    if f <= 0:
        raise WaveError(f"frequency must be positive: {f:g}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 0:
        raise WaveError(f"harmonics must be a count: {harmonics!r}")

    # a fit with few samples to spare would absorb any residual and read low
    terms = 1 + 2 * harmonics
    if len(t) < 10 * terms:
        raise WaveError(f"{len(t)} samples in [{start:g}, {stop:g}] s are too few to fit {terms} terms")

    edges = np.concatenate([[t[0]], (t[1:] + t[:-1]) / 2, [t[-1]]])
    weights = np.diff(edges)
    phase = 2 * np.pi * f * (t - (t[0] + t[-1]) / 2)
    basis = [np.ones(len(t))]
    for n in range(1, harmonics + 1):
        basis += [np.cos(n * phase), np.sin(n * phase)]
    basis = np.column_stack(basis)
    root = np.sqrt(weights)
    coefficients = np.linalg.lstsq(basis * root[:, None], x * root, rcond=None)[0]
    residual = x - basis @ coefficients
    return float(np.sqrt(2 * np.sum(weights * residual**2) / (t[-1] - t[0])))


def unlocked_common_mode(t, d0, common_list, start, stop, harmonics=6):
    """Largest common-mode amplitude over the positions that is not locked to the ring.

    The ring frequency is read from d0 in [start, stop], and harmonic_residual takes DC and its
    harmonics 1..harmonics out of each position's common mode. What is left is an oscillation of
    its own, such as a parasitic common-mode oscillation. The figure is sqrt(2) times the rms of
    the residual, in volts. Raises NoOscillation when d0 has no frequency in the window.
    """
    common_list = list(common_list)
    if not common_list:
        raise WaveError("no common-mode signal given")
    f = frequency(t, d0, start, stop)
    return max(harmonic_residual(t, c, f, start, stop, harmonics) for c in common_list)


# wave direction

def _previous(crossings, times):
    """Delay from the last crossing at or before each time, inf where there is none."""
    padded = np.concatenate([[-np.inf], crossings])
    return times - padded[np.searchsorted(crossings, times, side="right")]


def _next(crossings, times):
    """Delay to the first crossing at or after each time, inf where there is none."""
    padded = np.concatenate([crossings, [np.inf]])
    return padded[np.searchsorted(crossings, times, side="left")] - times


def _kinds(later, earlier, periods):
    half = np.asarray(periods)[:, None] / 2
    # a missing crossing is an infinite delay, and inf - inf gives NaN, which compares false
    with np.errstate(invalid="ignore"):
        later_steps, earlier_steps = np.diff(later, axis=1), np.diff(earlier, axis=1)
    forward = ((later > 0) & (later < half)).all(axis=1) & (later_steps > 0).all(axis=1)
    reverse = ((earlier > 0) & (earlier < half)).all(axis=1) & (earlier_steps > 0).all(axis=1)
    return np.where(forward, "forward", np.where(reverse, "reverse", "neither"))


@dataclass
class WaveOrder:
    starts: np.ndarray
    period: float
    later: np.ndarray
    earlier: np.ndarray
    kinds: np.ndarray

    @property
    def spacings(self):
        """Mean adjacent spacing in each period, from each position's nearer crossing (positive forward)."""
        nearest = np.where(self.later <= self.earlier, self.later, -self.earlier)
        return nearest[:, -1] / nearest.shape[1]

    @property
    def spacing(self):
        return float(np.mean(self.spacings))


def _position_crossings(t, signals, inside, hysteresis=None):
    """Rising crossings of each signal over the whole run, through its mean inside the window.

    The mean is taken again between the first and last crossing inside the window, because a
    window of a fractional number of periods biases each position's level, and so its
    delay, by a different amount.
    """
    crossings = []
    for x in signals:
        gap = 0.1 * _half_swing(x[inside]) if hysteresis is None else hysteresis
        level = _mean(t[inside], x[inside])
        first = rising_crossings(t[inside], x[inside], level, gap)
        if len(first) >= 2:
            whole = inside & (t >= first[0]) & (t <= first[-1])
            if whole.sum() >= 2:
                level = _mean(t[whole], x[whole])
        crossings.append(rising_crossings(t, x, level, gap))
    return crossings


def _positions(t, d_list):
    t = _time(t)
    signals = [_signal(t, d)[1] for d in d_list]
    if len(signals) < 2:
        raise WaveError("wave order needs at least two positions")
    return t, signals


def wave_order(t, d_list, start, stop, period=None):
    """Classify every period of d_0 in [start, stop] by the order in which d_1..d_n follow it.

    For each rising crossing t0 of d_0, later holds the delays to the next rising crossings of
    d_1..d_n and earlier the delays back to the previous ones. A period is forward when the
    later delays rise strictly with position and all lie in (0, T/2), reverse when the earlier
    ones do, and neither otherwise. Crossings within T/2 of either end of the run cannot be judged
    and are left out.
    """
    t, signals = _positions(t, d_list)
    inside = _span(t, start, stop)
    crossings = _position_crossings(t, signals, inside)

    starts = crossings[0][(crossings[0] >= start) & (crossings[0] <= stop)]
    if period is None:
        if len(starts) < 2:
            raise NoOscillation(f"{len(starts)} rising crossings of d_0 in [{start:g}, {stop:g}] s")
        period = (starts[-1] - starts[0]) / (len(starts) - 1)
    period = _number(period, "period")
    starts = starts[(starts - t[0] >= period / 2) & (t[-1] - starts >= period / 2)]
    if not len(starts):
        raise NoOscillation(f"no crossing of d_0 in [{start:g}, {stop:g}] s can be judged")

    later = np.column_stack([_next(c, starts) for c in crossings[1:]])
    earlier = np.column_stack([_previous(c, starts) for c in crossings[1:]])
    kinds = _kinds(later, earlier, np.full(len(starts), period))
    return WaveOrder(starts, period, later, earlier, kinds)


def forward_reading(t, d_list, start, stop, spread=0.20, min_amplitude=0.5, band=(2e9, 3e9)):
    """1 for a forward wave over [start, stop], else 0.

    Every period must read forward, the position amplitudes must agree within spread, each must
    exceed min_amplitude, and the frequency of d_0 must lie inside band.
    """
    t, signals = _positions(t, d_list)
    amplitudes = [amplitude(t, d, start, stop) for d in signals]
    try:
        order = wave_order(t, signals, start, stop)
        f = frequency(t, signals[0], start, stop)
    except NoOscillation:
        return 0
    forward = (
        (order.kinds == "forward").all()
        and amplitude_spread(amplitudes) <= spread
        and min(amplitudes) > min_amplitude
        and band[0] <= f <= band[1]
    )
    return int(forward)


# whole-run readings

@dataclass
class Window:
    start: float
    stop: float
    kind: str
    low: float
    high: float


def period_windows(t, d_list, grid=NOMINAL_PERIOD, hysteresis=0.05):
    """Split the run into periods of d_0 and read each one's direction and amplitude.

    A window runs from one rising crossing of d_0 (through its mean over the run, after a dip of
    hysteresis volts) to the next. Where crossings are missing or more than 1.5 grid apart, the run
    is cut into windows of about grid instead, and these read as neither. low and high are the
    smallest and largest position amplitudes in the window.
    """
    t, signals = _positions(t, d_list)
    crossings = _position_crossings(t, signals, np.ones(len(t), dtype=bool), hysteresis)

    bounds = np.concatenate([[t[0]], crossings[0], [t[-1]]])
    spans = []
    for index, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        whole = 0 < index < len(bounds) - 2
        if whole and end - begin <= 1.5 * grid:
            spans.append((begin, end, True))
        elif index == len(bounds) - 2 and end - begin <= 1.5 * grid:
            continue
        else:
            count = max(1, int(round((end - begin) / grid)))
            edges = np.linspace(begin, end, count + 1)
            spans += [(a, b, False) for a, b in zip(edges[:-1], edges[1:])]

    judged = [(begin, end) for begin, end, period in spans if period and begin - t[0] >= (end - begin) / 2]
    kinds = {}
    if judged:
        starts = np.array([begin for begin, _ in judged])
        periods = np.array([end - begin for begin, end in judged])
        later = np.column_stack([_next(c, starts) for c in crossings[1:]])
        earlier = np.column_stack([_previous(c, starts) for c in crossings[1:]])
        kinds = dict(zip(starts, _kinds(later, earlier, periods)))

    windows = []
    for begin, end, _ in spans:
        # one sample beyond each edge, so that a short window still holds samples
        low_index = max(np.searchsorted(t, begin, side="left") - 1, 0)
        high_index = min(np.searchsorted(t, end, side="right") + 1, len(t))
        swings = [_half_swing(x[low_index:high_index]) for x in signals]
        windows.append(Window(begin, end, str(kinds.get(begin, "neither")), min(swings), max(swings)))
    return windows


def _settled_since(windows, good):
    """Start of the trailing run of good windows, or None when the last window is not good."""
    since = None
    for window in reversed(windows):
        if not good(window):
            break
        since = window.start
    return since


@dataclass
class Startup:
    forward: int
    t_start: float
    reverse_amplitude: float


def startup_reading(t, d_list, reverse_limit=0.25, settle_fraction=0.9, final_window=1e-9, tail=10e-9, **forward_options):
    """Start-up of the ring over the whole run.

    forward is 0 when any window above reverse_limit reads reverse, so a ring that runs backwards
    and then turns over counts as a reverse start. t_start is the first time after which every
    window reads forward with its smallest position amplitude at least settle_fraction of the final
    amplitude (the smallest over the last final_window) and above the forward reading's minimum.
    forward also needs the forward reading over the settled part of the last tail seconds.
    """
    t, signals = _positions(t, d_list)
    if t[-1] - t[0] < final_window:
        raise WaveError(f"run of {t[-1] - t[0]:g} s is shorter than {final_window:g} s")
    windows = period_windows(t, signals)
    final = min(amplitude(t, d, t[-1] - final_window, t[-1]) for d in signals)
    min_amplitude = forward_options.get("min_amplitude", 0.5)

    reverse = [window.high for window in windows if window.kind == "reverse"]
    reverse_amplitude = max(reverse, default=0.0)
    since = _settled_since(
        windows, lambda w: w.kind == "forward" and w.low >= settle_fraction * final and w.low > min_amplitude
    )
    if since is None:
        return Startup(0, float(t[-1]), float(reverse_amplitude))

    forward = reverse_amplitude <= reverse_limit and forward_reading(
        t, signals, max(since, t[-1] - tail), t[-1], **forward_options
    )
    return Startup(int(forward), float(since), float(reverse_amplitude))


@dataclass
class Reversal:
    imposed: int
    t_forward: float
    imposed_amplitude: float


def reversal_reading(
    t, d_list, imposed_amplitude, span=NOMINAL_PERIOD, spacing=(10e-12, 45e-12), pairs=6,
    fraction=0.3, min_amplitude=0.5, spread=0.20, final_window=1e-9, hysteresis=0.05,
):
    """A reverse wave imposed at the start, and the time it takes to turn forward.

    imposed is 1 when, at the first rising crossing t0 of d_0 at least span/2 into the run (and no
    later than 2 span), at least pairs adjacent positions cross in reverse order with a spacing
    inside spacing, and the smallest position amplitude within span/2 of t0 is at least fraction
    of imposed_amplitude. t_forward is the first time after which every period reads forward with
    all position amplitudes above min_amplitude and within spread of each other, as the forward
    reading asks. The position amplitudes over the last final_window must also agree within
    spread. t_forward is the run's end when either never happens, so a forward wave that still
    carries a reverse one does not count as turned.
    """
    t, signals = _positions(t, d_list)
    imposed_amplitude = _number(imposed_amplitude, "imposed amplitude")
    if imposed_amplitude <= 0:
        raise WaveError("imposed amplitude must be positive")
    if t[-1] - t[0] < 2 * span:
        raise WaveError(f"run of {t[-1] - t[0]:g} s is shorter than two periods")
    crossings = _position_crossings(t, signals, np.ones(len(t), dtype=bool), hysteresis)

    first = crossings[0][(crossings[0] >= t[0] + span / 2) & (crossings[0] <= t[0] + 2 * span)]
    center = first[0] if len(first) else t[0] + span / 2
    inside = (t >= center - span / 2) & (t <= center + span / 2)
    if inside.sum() < 2:
        raise WaveError("the first period holds fewer than two samples")
    reached = min(_half_swing(x[inside]) for x in signals)

    reverse_pairs = 0
    if len(first):
        earlier = np.array([0.0] + [_previous(c, first[:1])[0] for c in crossings[1:]])
        with np.errstate(invalid="ignore"):
            steps = np.diff(earlier)
        reverse_pairs = int(((steps >= spacing[0]) & (steps <= spacing[1])).sum())
    imposed = reverse_pairs >= pairs and reached >= fraction * imposed_amplitude

    windows = period_windows(t, signals, span, hysteresis)
    since = _settled_since(
        windows,
        lambda w: w.kind == "forward" and w.low > min_amplitude and amplitude_spread([w.low, w.high]) <= spread,
    )
    end = max(t[0], t[-1] - final_window)
    if since is not None and amplitude_spread([amplitude(t, d, end, t[-1]) for d in signals]) > spread:
        since = None
    return Reversal(int(imposed), float(t[-1] if since is None else since), float(reached))


# trim search

def settled_frequency(t, x, window=1e-9, tolerance=1e-3, amplitude_tolerance=1e-2, span=None):
    """Frequency of the last window, its relative drift from an earlier one, and whether it settled.

    The earlier window starts span before the end (default: the window just before the last).
    Settled needs the frequency to move by less than tolerance and the amplitude by less than
    amplitude_tolerance between the two windows, so that a ring-down at a steady frequency does
    not pass.
    """
    t, x = _signal(t, x)
    window = _number(window, "window")
    span = 2 * window if span is None else _number(span, "span")
    if span < 2 * window:
        raise WaveError(f"span {span:g} s is shorter than two windows of {window:g} s")
    end = t[-1]
    if end - span < t[0]:
        raise WaveError(f"run of {end - t[0]:g} s is shorter than the span of {span:g} s")
    before = frequency(t, x, end - span, end - span + window)
    last = frequency(t, x, end - window, end)
    drift = abs(last - before) / last
    swing_before = amplitude(t, x, end - span, end - span + window)
    swing_last = amplitude(t, x, end - window, end)
    swing_drift = abs(swing_last - swing_before) / swing_last
    return last, drift, bool(drift < tolerance and swing_drift < amplitude_tolerance)
