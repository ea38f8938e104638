"""Trim search: the coarse code for 2.5 GHz at this corner, and the fine range there.

`python3 -m rtwo.tune` in a signoff command bench. Every run starts from a forward wave and its
frequency counts only once it has settled; an unsettled run prints a failing value.
"""
import sys

from rtwo import ringrun, waves

TARGET_GHZ = 2.5
BAND_GHZ = (2.425, 2.575)
AMPLITUDE = 0.6
RUN_NS = 8
SLOPE_STEP_V = 0.1

# printed in place of a frequency that never settled; each fails its limit
UNSETTLED_LOW_GHZ = 99.0
UNSETTLED_HIGH_GHZ = 0.0


class Search:
    def __init__(self, folder):
        self.folder = folder
        self.results = {}
        self.drift = 0.0
        self.amplitude = None

    def frequency(self, code, volts):
        key = (code, round(volts, 3))
        if key not in self.results:
            name = f"tune_c{code}_v{int(round(volts * 1000))}"
            table = ringrun.wave_run(ringrun.Settings(code, volts), self.folder, name, AMPLITUDE, 1, RUN_NS)
            t = waves.column(table, "time")
            d0 = waves.differentials(table)[0]
            try:
                f, drift, settled = waves.settled_frequency(t, d0)
                swing = waves.amplitude(t, d0, t[-1] - 1e-9, t[-1])
            except waves.NoOscillation:
                f, drift, settled, swing = None, float("inf"), False, 0.0
            print(f"tune: code {code} vtune {volts:.2f} V: f {f} Hz, drift {drift:.2e}, amplitude {swing:.3f} V, "
                  f"{'settled' if settled else 'not settled'}", file=sys.stderr)
            self.drift = max(self.drift, drift)
            self.amplitude = swing if self.amplitude is None else min(self.amplitude, swing)
            self.results[key] = f / 1e9 if settled else None
        return self.results[key]


def margin(low, high):
    """How far the fine range reaches past the specification's band on its narrower side (GHz)."""
    return min(BAND_GHZ[0] - low, high - BAND_GHZ[1])


def choose_code(step, low, high, measured_code=4):
    """Code whose fine range, predicted from the one measured at measured_code, best covers the band."""
    if step <= 0:
        raise ValueError(f"coarse step of {step:g} GHz does not raise the frequency")
    return max(range(8), key=lambda c: margin(low + (c - measured_code) * step, high + (c - measured_code) * step))


def search(folder):
    """Pick the code whose predicted fine range overlaps the band most evenly.

    The fine range is not centred on 0.9 V, so the code is chosen from the range measured at
    code 4, shifted by the measured coarse step, and then measured at the chosen code.
    """
    runs = Search(folder)
    nominal = runs.frequency(4, 0.9)
    if nominal is None:
        return runs, None
    neighbour = 3 if nominal > TARGET_GHZ else 5
    other = runs.frequency(neighbour, 0.9)
    low = runs.frequency(4, 0.2)
    high = runs.frequency(4, 1.6)
    if None in (other, low, high):
        return runs, None
    step = (nominal - other) / (4 - neighbour)
    return runs, (choose_code(step, low, high), nominal, step)


def main():
    folder = ringrun.environment("SIGNOFF_DIR")
    try:
        runs, found = search(folder)
        if found is None:
            print("code = -1")
            print(f"f_low_ghz = {UNSETTLED_LOW_GHZ}")
            print(f"f_high_ghz = {UNSETTLED_HIGH_GHZ}")
            return 0
        code, nominal, step = found
        low = runs.frequency(code, 0.2)
        high = runs.frequency(code, 1.6)
        below = runs.frequency(code, 0.9 - SLOPE_STEP_V)
        above = runs.frequency(code, 0.9 + SLOPE_STEP_V)
    except (ringrun.RunError, waves.WaveError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_low_ghz = {UNSETTLED_LOW_GHZ if low is None else round(low, 5)}")
    print(f"f_high_ghz = {UNSETTLED_HIGH_GHZ if high is None else round(high, 5)}")
    print(f"f_code4_ghz = {nominal:.5f}")
    print(f"step_pct = {100 * step / nominal:.3f}")
    if low is not None and high is not None:
        print(f"fine_range_pct = {100 * (high - low) / TARGET_GHZ:.3f}")
    if below is not None and above is not None:
        print(f"slope_mhz_per_v = {1000 * (above - below) / (2 * SLOPE_STEP_V):.1f}")
    print(f"drift_max_pct = {100 * runs.drift:.4f}")
    print(f"amp_min_v = {runs.amplitude:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
