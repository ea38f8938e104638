import pytest

from rtwo import ringrun, tune


def test_margin_takes_the_narrower_side():
    assert tune.margin(2.35, 2.60) == pytest.approx(0.025)
    assert tune.margin(2.40, 2.70) == pytest.approx(0.025)
    assert tune.margin(2.45, 2.70) == pytest.approx(-0.025)


def test_code_follows_an_asymmetric_fine_range():
    # fine range from 2.28 to 2.52 GHz at code 4 with 1.5 % steps: code 7 covers 2.425 to 2.575
    assert tune.choose_code(0.0375, 2.28, 2.52) == 7
    assert tune.choose_code(0.0375, 2.28 + 0.0375, 2.52 + 0.0375) == 6


def test_code_is_clipped_to_the_bank():
    assert tune.choose_code(0.04, 1.9, 2.0) == 7
    assert tune.choose_code(0.04, 3.0, 3.2) == 0


def test_falling_step_fails():
    with pytest.raises(ValueError):
        tune.choose_code(-0.04, 2.3, 2.6)
    with pytest.raises(ValueError):
        tune.choose_code(0.0, 2.3, 2.6)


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
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def straight_model(code, volts):
    # 37.5 MHz steps and 300 MHz/V, so code 5 centres the band and holds 2.5 GHz at 0.9 V
    return 2.23 + 0.0375 * (code - 5) + 0.3 * volts


def test_report_on_a_straight_model(monkeypatch, capsys):
    monkeypatch.setattr(ringrun, "NOMINAL_VOLTS", 0.85)
    runs = ModelSearch(straight_model)
    result = figures(tune.report(runs))

    assert result["code"] == 5
    assert result["spare_below"] == 5
    assert result["spare_above"] == 2
    assert result["vtune_target_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["slope_target_mhz_per_v"] == pytest.approx(300, abs=0.1)
    assert result["slope_max_mhz_per_v"] == pytest.approx(300, abs=0.1)
    assert result["slope_mhz_per_v"] == pytest.approx(300, abs=0.1)
    assert result["f_low_ghz"] == pytest.approx(straight_model(5, 0.2), abs=1e-5)
    assert result["f_high_ghz"] == pytest.approx(straight_model(5, 1.6), abs=1e-5)
    assert result["f_code4_ghz"] == pytest.approx(straight_model(4, 0.85), abs=1e-5)
    assert result["step_pct"] == pytest.approx(100 * 0.0375 / straight_model(4, 0.85), abs=1e-3)

    # the nominal vtune is read when the search runs, and no setting runs twice
    assert (4, 0.85) in runs.runs and not any(volts == 0.9 for _, volts in runs.runs)
    assert len(runs.runs) == len(set(runs.runs))
    assert len(runs.runs) <= 12
    assert {(5, v) for v in SWEEP} <= set(runs.runs)


def test_report_at_the_nominal_code_reuses_its_runs(monkeypatch, capsys):
    runs = ModelSearch(lambda code, volts: straight_model(code + 1, volts))
    result = figures(tune.report(runs))
    assert result["code"] == 4
    assert result["spare_below"] == 4
    assert result["spare_above"] == 3

    nominal = round(ringrun.NOMINAL_VOLTS, 3)
    neighbour = 3 if straight_model(5, nominal) > 2.5 else 5
    expected = {(4, nominal), (neighbour, nominal)} | {(4, v) for v in SWEEP}
    assert len(runs.runs) == len(set(runs.runs))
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
    runs = ModelSearch(straight_model, unsettled=[(5, 0.6)])
    result = figures(tune.report(runs))
    assert result["code"] == 5
    assert result["vtune_target_v"] == -1
    assert result["slope_target_mhz_per_v"] >= 1e6
    assert result["slope_max_mhz_per_v"] >= 1e6
    assert "0.6 V" in capsys.readouterr().err


def test_report_fails_an_unsettled_search(capsys):
    runs = ModelSearch(straight_model, unsettled=[(4, round(ringrun.NOMINAL_VOLTS, 3))])
    result = figures(tune.report(runs))
    assert result == {
        "code": -1,
        "f_low_ghz": tune.UNSETTLED_LOW_GHZ,
        "f_high_ghz": tune.UNSETTLED_HIGH_GHZ,
        "spare_below": -1,
        "spare_above": -1,
        "vtune_target_v": -1,
        "slope_target_mhz_per_v": 1e6,
        "slope_max_mhz_per_v": 1e6,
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
        "code", "f_low_ghz", "f_high_ghz", "spare_below", "spare_above", "f_code4_ghz", "step_pct", "fine_range_pct",
        "slope_mhz_per_v", "vtune_target_v", "slope_target_mhz_per_v", "slope_max_mhz_per_v", "drift_max_pct",
        "amp_min_v",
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
