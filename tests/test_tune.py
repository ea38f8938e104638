import pytest

from rtwo import ringrun, tune


def test_margin_takes_the_narrower_side():
    assert tune.margin(2.35, 2.60) == pytest.approx(0.025)
    assert tune.margin(2.40, 2.70) == pytest.approx(0.025)
    assert tune.margin(2.45, 2.70) == pytest.approx(-0.025)


def curve_at(low, span_low, span_high, high):
    return {0.2: low, 0.3: span_low, 1.2: span_high, 1.6: high}


def test_headroom_takes_the_narrower_side():
    assert tune.headroom(2.4175, 2.5725) == pytest.approx(0.01)
    assert tune.headroom(2.3875, 2.5725) == pytest.approx(0.01)
    assert tune.headroom(2.4175, 2.6025) == pytest.approx(0.02)
    assert tune.headroom(2.4475, 2.6025) == pytest.approx(-0.01)


def test_code_centres_the_span_where_the_band_allows():
    # a curve that flattens above 1.2 V, measured at code 3 with 33.5 MHz steps: code 3 covers the
    # band best, but leaves 1.2 V short of 2.5625 GHz; code 4 still covers it and holds both ends
    curve = curve_at(2.3727, 2.3853, 2.5483, 2.5976)
    assert tune.choose_code(0.0335, curve, measured_code=3) == 4
    assert tune.choose_code(0.0335, {v: f - 0.0335 for v, f in curve.items()}, measured_code=3) == 5


def test_code_with_headroom_tunes_least_steeply():
    # measured at code 4 at ss_hot: codes 3 and 4 both keep 2.5 % at 0.3 and 1.2 V, code 3 puts
    # 2.5 GHz on the 240 MHz/V chord above 0.8 V and code 4 on the 171 MHz/V chord below it
    curve = {0.2: 2.4178, 0.3: 2.4331, 0.8: 2.5187, 1.2: 2.6145, 1.6: 2.6666}
    assert tune.choose_code(0.0365, curve) == 4
    # 251 MHz/V below 0.8 V and 240 above, so code 3 now wins
    steep_low = {0.2: 2.3878, 0.3: 2.3931, 0.8: 2.5187, 1.2: 2.6145, 1.6: 2.6666}
    assert tune.choose_code(0.0365, steep_low) == 3


def test_equal_slopes_go_to_the_most_headroom():
    # a straight curve of 200 MHz/V, 2.5 GHz at 0.75 V at code 4
    curve = {v: 2.35 + 0.2 * v for v in (0.2, 0.3, 0.8, 1.2, 1.6)}
    assert tune.choose_code(0.035, curve) == 4
    assert tune.choose_code(0.035, {v: f - 0.035 for v, f in curve.items()}) == 5


def test_code_keeps_the_band_before_the_span():
    # only code 4 covers the band with the guard to spare, though code 5 would centre the span better
    curve = curve_at(2.40, 2.405, 2.55, 2.60)
    assert tune.choose_code(0.02, curve) == 4


def test_code_falls_back_to_the_best_cover():
    # a fine range narrower than the band: no code covers it, and the most even one wins
    curve = curve_at(2.45, 2.46, 2.54, 2.55)
    assert tune.choose_code(0.01, curve) == 4
    assert tune.choose_code(0.01, {v: f + 0.02 for v, f in curve.items()}) == 2


def test_code_is_clipped_to_the_bank():
    assert tune.choose_code(0.04, curve_at(1.9, 1.92, 1.98, 2.0)) == 7
    assert tune.choose_code(0.04, curve_at(3.0, 3.02, 3.18, 3.2)) == 0


def test_falling_step_or_missing_end_fails():
    curve = curve_at(2.3, 2.32, 2.58, 2.6)
    with pytest.raises(ValueError):
        tune.choose_code(-0.04, curve)
    with pytest.raises(ValueError):
        tune.choose_code(0.0, curve)
    del curve[1.2]
    with pytest.raises(ValueError):
        tune.choose_code(0.03, curve)
    with pytest.raises(ValueError):
        tune.choose_code(0.03, {**curve_at(2.3, 2.32, 2.58, 2.6), 0.3: "x"})


# sweep arithmetic

SWEEP = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6)


def line_sweep(volts=SWEEP):
    return [(v, 2.3 + 0.3 * v) for v in volts]


def test_straight_line():
    points = line_sweep()
    assert tune.target_volts(points) == pytest.approx(2 / 3, abs=1e-4)
    assert tune.slopes(points) == pytest.approx([300] * 6)
    assert tune.slope_at(points, tune.target_volts(points)) == pytest.approx(300)
    assert tune.max_slope(points) == pytest.approx(300)


# slopes 500, 200, 150, 100, 100, 75 MHz/V
STEEP_FIRST = list(zip(SWEEP, [2.30, 2.40, 2.44, 2.47, 2.49, 2.51, 2.54]))
# slopes 100, 100, 100, 100, 50, 525 MHz/V
STEEP_LAST = list(zip(SWEEP, [2.40, 2.42, 2.44, 2.46, 2.48, 2.49, 2.70]))


def test_steepest_interval_first():
    assert tune.slopes(STEEP_FIRST) == pytest.approx([500, 200, 150, 100, 100, 75])
    assert tune.max_slope(STEEP_FIRST) == pytest.approx(500)
    assert tune.target_volts(STEEP_FIRST) == pytest.approx(1.1)
    assert tune.slope_at(STEEP_FIRST, 1.1) == pytest.approx(100)


def test_steepest_interval_last():
    assert tune.max_slope(STEEP_LAST) == pytest.approx(525)
    assert tune.target_volts(STEEP_LAST) == pytest.approx(1.2 + 0.01 / 0.525)
    assert tune.slope_at(STEEP_LAST, tune.target_volts(STEEP_LAST)) == pytest.approx(525)


def test_slope_at_a_point_of_the_sweep():
    # an inner point takes the chord of its neighbours, the ends their own interval
    assert tune.slope_at(STEEP_FIRST, 0.4) == pytest.approx(350)
    assert tune.slope_at(STEEP_FIRST, 0.2) == pytest.approx(500)
    assert tune.slope_at(STEEP_LAST, 1.6) == pytest.approx(525)
    assert tune.slope_at(line_sweep(), 0.9) == pytest.approx(300)


def test_target_on_a_point_of_the_sweep():
    points = list(zip(SWEEP, [2.40, 2.42, 2.44, 2.46, 2.48, 2.50, 2.70]))
    assert tune.target_volts(points) == 1.2
    assert tune.target_volts([(0.2, 2.5), (1.6, 2.6)]) == 0.2


@pytest.mark.parametrize(
    "frequencies, message",
    [
        ([2.70, 2.65, 2.60, 2.55, 2.50, 2.45, 2.40], "falls"),
        ([2.40, 2.45, 2.55, 2.60, 2.45, 2.55, 2.60], "falls"),
        ([2.30, 2.33, 2.36, 2.39, 2.42, 2.45, 2.49], "above"),
        ([2.51, 2.53, 2.55, 2.57, 2.59, 2.61, 2.65], "below"),
        ([2.60, 2.58, 2.56, 2.54, 2.53, 2.52, 2.51], "below"),
    ],
    ids=["falling", "falls back", "target above", "target below", "falling above"],
)
def test_no_single_crossing_fails(frequencies, message):
    with pytest.raises(tune.NoCrossing, match=message):
        tune.target_volts(list(zip(SWEEP, frequencies)))


@pytest.mark.parametrize(
    "points",
    [
        [(0.2, 2.4), (0.4, None), (0.6, 2.6)],
        [(0.2, 2.4), (0.4, float("nan")), (0.6, 2.6)],
        [(0.2, 2.4), (float("nan"), 2.5), (0.6, 2.6)],
        [(0.2, 2.4), (0.6, 2.5), (0.4, 2.6)],
        [(0.2, 2.4), (0.2, 2.5)],
        [(0.2, 2.4)],
        [],
        [(0.2, 2.4), (0.4,)],
        None,
    ],
    ids=["none", "nan frequency", "nan vtune", "unsorted", "repeated", "one point", "empty", "short pair", "no sweep"],
)
def test_broken_sweep_fails(points):
    for reader in (tune.target_volts, tune.slopes, tune.max_slope, lambda p: tune.slope_at(p, 0.3)):
        with pytest.raises(ValueError):
            reader(points)


def test_slope_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        tune.slope_at(line_sweep(), 1.7)
    with pytest.raises(ValueError, match="not finite"):
        tune.slope_at(line_sweep(), float("nan"))


def test_spare_codes():
    assert tune.spare_codes(4) == (4, 3)
    assert tune.spare_codes(0) == (0, 7)
    assert tune.spare_codes(7) == (7, 0)
    for code in (-1, 8, 3.5, None, True):
        with pytest.raises(ValueError):
            tune.spare_codes(code)


# search on a model ring

class ModelSearch(tune.Search):
    """Search over a ring model f(code, vtune) in GHz instead of ngspice runs."""

    def __init__(self, model, unsettled=()):
        super().__init__("unused")
        self.model = model
        self.unsettled = set(unsettled)
        self.runs = []

    def measure(self, code, volts):
        self.runs.append((code, round(volts, 3)))
        settled = (code, round(volts, 3)) not in self.unsettled
        return 1e9 * self.model(code, volts), 1e-5 if settled else 1e-2, settled, 0.6


def figures(lines):
    """Printed figures by name, the last value of a name that is printed more than once."""
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def every_value(lines, name):
    return [float(value) for key, value in (line.split(" = ") for line in lines) if key == name]


def straight_model(code, volts):
    # 37.5 MHz steps and 300 MHz/V, so code 5 holds 2.5 GHz at 0.75 V, the middle of 0.3 to 1.2 V
    return 2.275 + 0.0375 * (code - 5) + 0.3 * volts


def test_report_on_a_straight_model(monkeypatch, capsys):
    monkeypatch.setattr(ringrun, "NOMINAL_VOLTS", 0.85)
    runs = ModelSearch(straight_model)
    result = figures(tune.report(runs))

    assert result["code"] == 5
    assert result["spare_below"] == 5
    assert result["spare_above"] == 2
    assert result["vtune_target_v"] == pytest.approx(0.75, abs=1e-4)
    assert result["slope_target_mhz_per_v"] == pytest.approx(300, abs=0.1)
    assert result["slope_max_mhz_per_v"] == pytest.approx(300, abs=0.1)
    assert result["slope_mhz_per_v"] == pytest.approx(300, abs=0.1)
    assert result["f_low_ghz"] == pytest.approx(straight_model(5, 0.2), abs=1e-5)
    assert result["f_high_ghz"] == pytest.approx(straight_model(5, 1.6), abs=1e-5)
    assert result["f_code4_ghz"] == pytest.approx(straight_model(4, 0.85), abs=1e-5)
    assert result["step_code4_pct"] == pytest.approx(100 * 0.0375 / straight_model(4, 0.85), abs=1e-3)
    assert result["monotonic"] == 1
    assert result["slope_ratio"] == pytest.approx(1, abs=1e-3)
    assert result["margin_low_pct"] == pytest.approx(100 * (2.5 - straight_model(5, 0.3)) / 2.5, abs=1e-3)
    assert result["margin_high_pct"] == pytest.approx(100 * (straight_model(5, 1.2) - 2.5) / 2.5, abs=1e-3)
    assert result["fine_range_pct"] == pytest.approx(100 * 0.3 * 1.4 / 2.5, abs=1e-3)

    # steps from code 4 to 5 and 5 to 6 at the nominal vtune
    lines = tune.report(ModelSearch(straight_model))
    expected = [100 * 0.0375 / straight_model(c, 0.85) for c in (4, 5)]
    assert every_value(lines, "step_pct") == pytest.approx(expected, abs=1e-3)
    assert result["step_ratio"] == pytest.approx(expected[0] / expected[1], abs=1e-3)

    # the nominal vtune is read when the search runs, and no setting runs twice
    assert (4, 0.85) in runs.runs and {(6, 0.85), (5, 0.85)} <= set(runs.runs)
    assert len(runs.runs) == len(set(runs.runs))
    assert len(runs.runs) <= 17
    assert {(5, v) for v in tune.SWEEP_V} <= set(runs.runs)


def test_report_at_the_nominal_code_reuses_its_runs(monkeypatch, capsys):
    runs = ModelSearch(lambda code, volts: straight_model(code + 1, volts))
    result = figures(tune.report(runs))
    assert result["code"] == 4
    assert result["spare_below"] == 4
    assert result["spare_above"] == 3

    # 2.5 GHz falls at 0.75 V, and its slope is read at 0.7 and 0.8 V
    nominal = round(ringrun.NOMINAL_VOLTS, 3)
    expected = {(3, nominal), (4, nominal), (5, nominal), (4, 0.7)} | {(4, v) for v in tune.SWEEP_V}
    assert len(runs.runs) == len(set(runs.runs)) == 10
    assert set(runs.runs) == expected


def test_report_fails_the_target_outside_the_fine_range(capsys):
    # 20 MHz/V: the chosen code 5 runs from 2.504 to 2.532 GHz
    runs = ModelSearch(lambda code, volts: 2.0 + 0.1 * code + 0.02 * volts)
    result = figures(tune.report(runs))
    assert result["code"] == 5
    assert result["vtune_target_v"] == -1
    assert result["slope_target_mhz_per_v"] >= 1e6
    assert result["slope_max_mhz_per_v"] == pytest.approx(20, abs=0.1)
    assert "below the sweep" in capsys.readouterr().err


def test_report_fails_an_unsettled_sweep(capsys):
    runs = ModelSearch(straight_model, unsettled=[(5, 0.5)])
    lines = tune.report(runs)
    result = figures(lines)
    assert result["code"] == 5
    assert result["vtune_target_v"] == -1
    assert result["slope_target_mhz_per_v"] >= 1e6
    assert result["slope_max_mhz_per_v"] >= 1e6
    assert result["monotonic"] == 0
    assert result["slope_ratio"] >= 1e6
    assert result["margin_low_pct"] == result["margin_high_pct"] == -100
    assert result["fine_range_pct"] == pytest.approx(100 * 0.3 * 1.4 / 2.5, abs=1e-3)
    assert len(every_value(lines, "step_pct")) == 2 and result["step_ratio"] < 1e6
    assert "0.5 V" in capsys.readouterr().err


def test_report_fails_an_unsettled_search(capsys):
    runs = ModelSearch(straight_model, unsettled=[(4, round(ringrun.NOMINAL_VOLTS, 3))])
    result = figures(tune.report(runs))
    assert result == {
        "code": -1,
        "f_low_ghz": tune.UNSETTLED_LOW_GHZ,
        "f_high_ghz": tune.UNSETTLED_HIGH_GHZ,
        "spare_below": -1,
        "spare_above": -1,
        "fine_range_pct": -100,
        "vtune_target_v": -1,
        "slope_target_mhz_per_v": 1e6,
        "slope_max_mhz_per_v": 1e6,
        "monotonic": 0,
        "slope_ratio": 1e6,
        "margin_low_pct": -100,
        "margin_high_pct": -100,
        "step_pct": -100,
        "step_ratio": 1e6,
    }
    assert "did not settle" in capsys.readouterr().err


def test_main_prints_the_report(tmp_path, monkeypatch, capsys):
    def measure(self, code, volts):
        return 1e9 * straight_model(code, volts), 1e-5, True, 0.6

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tune.Search, "measure", measure)
    assert tune.main() == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == [
        "code", "f_low_ghz", "f_high_ghz", "spare_below", "spare_above", "f_code4_ghz", "step_code4_pct",
        "fine_range_pct", "slope_mhz_per_v", "vtune_target_v", "slope_target_mhz_per_v", "slope_max_mhz_per_v",
        "monotonic", "slope_ratio", "margin_low_pct", "margin_high_pct", "step_pct", "step_pct", "step_ratio",
        "drift_max_pct", "fine_drift_max_mv", "amp_min_v",
    ]


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def measure(self, code, volts):
        raise ringrun.RunError("ngspice failed on tune_c4_v900.sp")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tune.Search, "measure", measure)
    assert tune.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "ngspice failed" in output.err


# curve figures for a PLL

GRID = tune.SWEEP_V


def curve(frequencies):
    return list(zip(GRID, frequencies))


def test_grid_holds_the_span_and_three_chords():
    assert {0.2, 0.3, 1.2, 1.6} <= set(GRID)
    assert len([v for v in GRID if 0.3 <= v <= 1.2]) >= 4


def test_straight_curve():
    points = line_sweep(GRID)
    assert tune.monotonic(points) == 1
    assert tune.chords(points) == pytest.approx([300] * 4)
    assert tune.slope_ratio(points) == pytest.approx(1)
    below, above = tune.margins(points)
    assert below == pytest.approx(100 * (2.5 - 2.39) / 2.5)
    assert above == pytest.approx(100 * (2.66 - 2.5) / 2.5)


# chords from 0.3 V: 100, 200, 300, 150 MHz/V, and the same slopes the other way round
RISING_FIRST = curve([2.300, 2.310, 2.330, 2.390, 2.450, 2.480, 2.500])
FALLING_FIRST = curve([2.300, 2.310, 2.340, 2.430, 2.470, 2.48 + 0.01 / 3, 2.500])


def test_unequal_chords_in_both_orders():
    assert tune.chords(RISING_FIRST) == pytest.approx([100, 200, 300, 150])
    assert tune.chords(FALLING_FIRST) == pytest.approx([150, 300, 200, 200 / 3])
    assert tune.slope_ratio(RISING_FIRST) == pytest.approx(3)
    assert tune.slope_ratio(FALLING_FIRST) == pytest.approx(4.5)
    assert tune.max_slope(RISING_FIRST) == pytest.approx(300)
    assert tune.max_slope(FALLING_FIRST) == pytest.approx(300)


def test_margins_read_the_span_ends():
    # 2.40 GHz at 0.3 V and 2.60 GHz at 1.2 V: 4 % each side
    points = curve([2.35, 2.40, 2.45, 2.50, 2.55, 2.60, 2.62])
    assert tune.margins(points) == pytest.approx((4, 4))
    # 2.5 GHz outside the span gives a negative margin on that side
    points = curve([2.50, 2.52, 2.55, 2.58, 2.60, 2.62, 2.63])
    assert tune.margins(points) == pytest.approx((-0.8, 4.8))


@pytest.mark.parametrize(
    "frequencies",
    [
        [2.30, 2.35, 2.40, 2.38, 2.45, 2.50, 2.55],
        [2.30, 2.35, 2.40, 2.45, 2.50, 2.55, 2.54],
        [2.30, 2.30, 2.40, 2.45, 2.50, 2.55, 2.60],
    ],
    ids=["dip inside", "falls at the top", "flat at the bottom"],
)
def test_dip_reads_not_monotonic(frequencies):
    assert tune.monotonic(curve(frequencies)) == 0


def test_dip_inside_the_span_has_no_ratio():
    with pytest.raises(tune.NoRatio):
        tune.slope_ratio(curve([2.30, 2.35, 2.40, 2.38, 2.45, 2.50, 2.55]))
    with pytest.raises(tune.NoRatio):
        tune.slope_ratio(curve([2.30, 2.35, 2.40, 2.40, 2.45, 2.50, 2.55]))


@pytest.mark.parametrize(
    "points",
    [
        curve([2.30, 2.35, None, 2.45, 2.50, 2.55, 2.60]),
        curve([2.30, 2.35, float("nan"), 2.45, 2.50, 2.55, 2.60]),
        curve([2.30, 2.35, "2.4x", 2.45, 2.50, 2.55, 2.60]),
        [(0.2, 2.3), (0.4, 2.4), (0.8, 2.5), (1.2, 2.6), (1.6, 2.7)],
        [(0.2, 2.3), (0.3, 2.35), (1.2, 2.6), (1.6, 2.7)],
        curve([2.30, 2.35, 2.40])[:2] + [(0.5, 2.40, 0.1)],
        None,
    ],
    ids=["missing", "nan", "garbled", "no 0.3 V", "one chord", "triple", "no sweep"],
)
def test_broken_curve_fails(points, request):
    readers = [tune.chords, tune.slope_ratio, tune.margins]
    if request.node.callspec.id not in ("no 0.3 V", "one chord"):
        readers.append(tune.monotonic)
    for reader in readers:
        with pytest.raises(ValueError):
            reader(points)


# coarse steps

def test_step_codes_stay_in_the_bank():
    assert tune.step_codes(4) == [3, 4, 5]
    assert tune.step_codes(0) == [0, 1, 2]
    assert tune.step_codes(7) == [5, 6, 7]
    for code in (-1, 8, None):
        with pytest.raises(ValueError):
            tune.step_codes(code)


def test_unequal_steps_in_both_orders():
    # 1.5 % then 1.0 %, and 1.0 % then 1.5 %
    wide_first = [(3, 2.4), (4, 2.436), (5, 2.46036)]
    wide_last = [(3, 2.4), (4, 2.424), (5, 2.46036)]
    assert tune.coarse_steps(wide_first) == pytest.approx([1.5, 1.0])
    assert tune.coarse_steps(wide_last) == pytest.approx([1.0, 1.5])
    assert tune.ratio(tune.coarse_steps(wide_first), "step") == pytest.approx(1.5)
    assert tune.ratio(tune.coarse_steps(wide_last), "step") == pytest.approx(1.5)


def test_falling_step_has_no_ratio():
    steps = tune.coarse_steps([(3, 2.4), (4, 2.43), (5, 2.42)])
    assert steps[1] < 0
    with pytest.raises(tune.NoRatio):
        tune.ratio(steps, "step")


@pytest.mark.parametrize(
    "frequencies",
    [
        [(3, 2.4), (4, None), (5, 2.46)],
        [(3, 2.4), (4, float("inf")), (5, 2.46)],
        [(3, 2.4), (4, "x"), (5, 2.46)],
        [(3, 2.4), (5, 2.46)],
        [(3, 2.4)],
        [(3, 0.0), (4, 2.43)],
        [(3, 2.4, 1), (4, 2.43)],
        None,
    ],
    ids=["missing", "infinite", "garbled", "not adjacent", "one code", "zero", "triple", "none"],
)
def test_broken_steps_fail(frequencies):
    with pytest.raises(ValueError):
        tune.coarse_steps(frequencies)


def alternating_model(code, volts):
    # steps up from even codes 1.5 %, from odd codes 1.0 %, and 12 % a volt of vtune
    f = 2.25
    for c in range(code):
        f *= 1.015 if c % 2 == 0 else 1.010
    return f * (1 + 0.12 * (volts - 0.3))


def test_report_reads_alternating_steps(capsys):
    lines = tune.report(ModelSearch(alternating_model))
    result = figures(lines)
    code = int(result["code"])
    expected = [1.5 if c % 2 == 0 else 1.0 for c in tune.step_codes(code)[:2]]
    assert every_value(lines, "step_pct") == pytest.approx(expected, abs=1e-3)
    assert result["step_ratio"] == pytest.approx(1.5, abs=1e-3)


def dip_model(code, volts):
    # falls by 10 MHz from 0.5 to 0.8 V
    return straight_model(code, volts) - (0.1 if volts >= 0.7 else 0.0)


def test_report_reads_a_dip(capsys):
    result = figures(tune.report(ModelSearch(dip_model)))
    assert result["monotonic"] == 0
    assert result["slope_ratio"] == 1e6
    assert "no slope ratio" in capsys.readouterr().err


def test_report_fails_an_unsettled_step(monkeypatch, capsys):
    monkeypatch.setattr(ringrun, "NOMINAL_VOLTS", 0.85)
    runs = ModelSearch(straight_model, unsettled=[(6, 0.85)])
    lines = tune.report(runs)
    assert every_value(lines, "step_pct") == [-100]
    assert figures(lines)["step_ratio"] == 1e6
    assert "did not settle" in capsys.readouterr().err


@pytest.mark.parametrize("nominal_ghz", [2.45, 2.55])
@pytest.mark.parametrize("trimmed", [0, 1, 2, 3, 5, 6, 7])
def test_a_corner_takes_at_most_seventeen_runs(monkeypatch, capsys, trimmed, nominal_ghz):
    # a ring whose code 4 sits at nominal_ghz but whose range is centred for the trimmed code
    def ring(code, volts):
        if code == 4 and volts != ringrun.NOMINAL_VOLTS:
            return 2.5 + 0.03 * (4 - trimmed) + 0.1 * (volts - 0.9)
        return nominal_ghz + 0.03 * (code - 4) + 0.1 * (volts - ringrun.NOMINAL_VOLTS)

    runs = ModelSearch(ring)
    result = figures(tune.report(runs))
    assert result["code"] == trimmed
    assert len(runs.runs) == len(set(runs.runs)) <= 17


# settled start

def test_fine_drift_reads_the_change_between_the_last_two_windows():
    t = [k * 0.1e-9 for k in range(101)]
    rising = [0.4 + 0.002 * value / 1e-9 for value in t]
    flat = [0.4] * len(t)
    assert tune.fine_drift(t, {"fine0": rising, "fine1": flat}) == pytest.approx(0.002, rel=0.06)
    assert tune.fine_drift(t, {"fine0": flat, "fine1": rising}) == pytest.approx(0.002, rel=0.06)
    falling = [0.4 - 0.005 * value / 1e-9 for value in t]
    assert tune.fine_drift(t, {"fine0": rising, "fine1": falling}) == pytest.approx(0.005, rel=0.06)
    assert tune.fine_drift(t, {"fine0": flat}) == 0


@pytest.mark.parametrize("levels", [{}, {"fine0": [0.4] * 5}, {"fine0": [0.4] * 100 + ["x"]}])
def test_fine_drift_fails_on_missing_or_garbled_levels(levels):
    t = [k * 0.1e-9 for k in range(101)]
    with pytest.raises(ValueError):
        tune.fine_drift(t, levels)


def test_fine_drift_needs_two_windows():
    with pytest.raises(ValueError):
        tune.fine_drift([0.0, 1e-9], {"fine0": [0.4, 0.4]})


def test_search_runs_probe_the_fine_nodes(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rtwo_core vdd vss vtune\n" + "".join(
        f"X{k} vtune n_f{k}_ vss sky130_fd_pr__res_high_po_0p69 l=4.2\n" for k in range(8)) + ".ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    seen = {}

    def wave_run(settings, folder, name, amplitude, direction, stop_ns, probes=None):
        seen.update(probes)
        raise ringrun.RunError("stop")

    monkeypatch.setattr(ringrun, "wave_run", wave_run)
    with pytest.raises(ringrun.RunError):
        tune.Search(str(tmp_path)).measure(4, 0.8)
    assert seen == {f"fine{k}": f"v(xdut.xring.xcore.n_f{k}_)" for k in range(8)}


def test_report_fails_an_unsettled_edge(capsys):
    runs = ModelSearch(straight_model, unsettled=[(5, 0.2)])
    result = figures(tune.report(runs))
    assert result["f_low_ghz"] == tune.UNSETTLED_LOW_GHZ
    assert result["fine_range_pct"] == -100
    assert result["monotonic"] == 0
    assert "0.2 V" in capsys.readouterr().err


def test_slope_at_the_target_reads_the_local_rise():
    # a curve that steepens from 150 to 250 MHz/V at 0.75 V: the chord reads the mean, the two
    # runs 50 mV either side read the local slope
    def ring(code, volts):
        return 2.4 + 0.15 * min(volts, 0.75) + 0.25 * max(volts - 0.75, 0.0)

    assert tune.local_slope(ring, 4, 0.75) == pytest.approx(200, rel=1e-9)
    assert tune.local_slope(ring, 4, 0.9) == pytest.approx(250, rel=1e-9)
    assert tune.local_slope(ring, 4, 0.5) == pytest.approx(150, rel=1e-9)
    assert tune.local_slope(ring, 4, 1.58) == pytest.approx(250, rel=1e-9)


@pytest.mark.parametrize("ring", [
    lambda code, volts: None,
    lambda code, volts: 2.5 - 0.1 * volts,
    lambda code, volts: 2.5,
], ids=["unsettled", "falling", "flat"])
def test_slope_at_the_target_fails_without_a_rise(ring):
    with pytest.raises(ValueError):
        tune.local_slope(ring, 4, 0.8)
