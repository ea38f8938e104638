from pathlib import Path

import numpy as np
import pytest

from rtwo import waves

CASES = Path(__file__).parent / "cases"
F = 2.5e9
VDD = 1.8
TONE = 4.2e9


# synthetic signals

def time_points(stop, step=2e-12, seed=1):
    """Uneven steps from 0 to stop, as a simulator takes them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


def rounded_square(phase):
    return np.tanh(3 * np.sin(phase)) / np.tanh(3)


def ring_nodes(t, forward=0.0, reverse=0.0, frequency=F, scale=None, shape=np.sin):
    """All 64 line nodes. forward and reverse are differential amplitudes in V, scale is per position."""
    omega = 2 * np.pi * frequency
    scale = np.ones(8) if scale is None else np.asarray(scale)
    nodes = {}
    for node in range(64):
        lag = np.pi * node / 32
        wave = forward * shape(omega * t - lag) + reverse * shape(omega * t + lag)
        nodes[f"l{node}"] = 0.9 + 0.5 * scale[node % 32 // 4] * wave
    return nodes


def clock(t, frequency, duty, edge=20e-12, vdd=VDD):
    """Clock with linear edges of width edge, centred on the vdd/2 crossings."""
    phase = np.mod(t * frequency, 1.0)
    distance = np.abs(phase - duty / 2)
    distance = np.minimum(distance, 1 - distance)
    return vdd * np.clip((duty / 2 - distance) / (edge * frequency) + 0.5, 0, 1)


def differentials(nodes):
    return [nodes[f"l{4 * k}"] - nodes[f"l{4 * k + 32}"] for k in range(8)]


def write_table(path, t, columns, order="ascending"):
    names = list(columns)
    if order == "descending":
        names.reverse()
    header = " time " + " ".join(f"v({name})" for name in names)
    data = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(path, data, fmt="%.7e", header=header, comments="")
    return path


def positions_table(nodes):
    return {f"l{node}": nodes[f"l{node}"] for k in range(8) for node in (4 * k, 4 * k + 32)}


def with_common(nodes, t, common):
    """Add common(t, node), alike on both conductors of a position, to every node."""
    return {name: value + common(t, int(name[1:])) for name, value in nodes.items()}


def locked_common(t, node, frequency=F):
    """DC offsets and the second and fourth harmonics, travelling with the forward wave."""
    phase = 2 * np.pi * frequency * t - np.pi * node / 32
    return 0.05 * (node % 32 // 4) + 0.3 * np.cos(2 * phase + 0.7) + 0.1 * np.sin(4 * phase)


def common_tone(amplitudes, frequency=TONE):
    """A common-mode sine of its own frequency, with amplitudes[k] at position k."""
    def common(t, node):
        k = node % 32 // 4
        return amplitudes[k] * np.sin(2 * np.pi * frequency * t + k)
    return common


def both(*commons):
    return lambda t, node: sum(common(t, node) for common in commons)


# line rule

def test_ring_nodes_follow_the_line_rule():
    t = time_points(2e-9)
    nodes = ring_nodes(t, forward=1.4)
    for node in range(32):
        assert np.allclose(nodes[f"l{node + 32}"], 1.8 - nodes[f"l{node}"])
    d = differentials(nodes)
    lag = 1 / (16 * F)
    assert np.allclose(d[3], 1.4 * np.sin(2 * np.pi * F * (t - 3 * lag)))


# table

def test_load_table_reads_ngspice_output():
    table = waves.load_table(CASES / "wrdata_sample.txt")
    assert sorted(table) == ["clk_div4", "l0", "time"]
    assert len(table["time"]) == 6
    assert table["time"][1] == pytest.approx(1e-14)
    assert table["l0"][1] == pytest.approx(0.90006283)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_load_table_keeps_names_with_columns(tmp_path, order):
    t = time_points(1e-9)
    nodes = ring_nodes(t, forward=1.4)
    table = waves.load_table(write_table(tmp_path / "wave.txt", t, positions_table(nodes), order))
    assert np.allclose(table["l4"], nodes["l4"], atol=1e-6)
    assert np.allclose(table["l60"], nodes["l60"], atol=1e-6)


def test_load_table_drops_a_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n0 1\n1e-12 2\n1e-12 2.5\n2e-12 3\n")
    table = waves.load_table(path)
    assert list(table["time"]) == [0, 1e-12, 2e-12]
    assert list(table["a"]) == [1, 2, 3]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n \n", "empty"),
        (" time v(a)\n", "without rows"),
        ("0 1\n1e-12 2\n", "header"),
        (" time v(a)\n0 1\n1e-12 x2\n", "not a number"),
        (" time v(a)\n0 1\n1e-12\n", "fields"),
        (" time v(a)\n0 1 3\n", "fields"),
        (" time v(a)\n0 1\n1e-12 nan\n", "not finite"),
        (" time v(a)\n0 1\n2e-12 2\n1e-12 3\n", "backwards"),
        (" time v(a) v(a)\n0 1 1\n1e-12 2 2\n", "repeated"),
        (" time\n0\n1e-12\n", "no signal"),
        (" time v(a)\n0 1\n", "fewer than two"),
    ],
)
def test_load_table_rejects_broken_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=message):
        waves.load_table(path)


def test_load_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        waves.load_table(tmp_path / "absent.txt")


def test_missing_column_fails():
    with pytest.raises(waves.WaveError, match="l36"):
        waves.differentials({"time": np.arange(3.0), **{f"l{n}": np.zeros(3) for n in range(0, 64, 4) if n != 36}})


# crossings and simple readers

def test_rising_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 0.0, 3.0, 0.0])
    assert np.allclose(waves.rising_crossings(t, x, 0.5), [0.5, 2 + 0.5 / 3])
    assert np.allclose(waves.falling_crossings(t, x, 0.5), [1.5, 3 + 2.5 / 3])


def test_rising_crossings_hysteresis_ignores_ripple():
    t = np.arange(7.0)
    x = np.array([-1.0, 1.0, -0.1, 1.0, -1.0, 1.0, 0.0])
    assert len(waves.rising_crossings(t, x, 0.0)) == 3
    assert np.allclose(waves.rising_crossings(t, x, 0.0, hysteresis=0.5), [0.5, 4.5])


@pytest.mark.parametrize(
    "t, x, message",
    [
        ([0.0], [1.0], "fewer than two"),
        ([], [], "fewer than two"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "NaN"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "strictly increasing"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "strictly increasing"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "samples"),
        ([0.0, 1.0, 2.0], ["0", "one", "2"], "not numeric"),
    ],
)
def test_readers_reject_broken_signals(t, x, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.rising_crossings(t, x, 0.5)
    with pytest.raises(waves.WaveError):
        waves.amplitude(t, x, 0.0, 1.0)


def test_window_outside_the_run_fails():
    t = time_points(5e-9)
    x = np.sin(2 * np.pi * F * t)
    with pytest.raises(waves.WaveError, match="outside"):
        waves.frequency(t, x, 1e-9, 6e-9)
    with pytest.raises(waves.WaveError, match="empty"):
        waves.amplitude(t, x, 3e-9, 2e-9)
    with pytest.raises(waves.WaveError, match="not a number"):
        waves.amplitude(t, x, "start", 2e-9)


def test_frequency_and_amplitude_of_a_sine():
    t = time_points(10e-9)
    x = 0.3 + 0.7 * np.sin(2 * np.pi * F * t + 0.4)
    assert waves.frequency(t, x, 2e-9, 10e-9) == pytest.approx(F, rel=1e-5)
    assert waves.amplitude(t, x, 2e-9, 10e-9) == pytest.approx(0.7, rel=1e-4)


def test_flat_signal_has_no_frequency():
    t = time_points(5e-9)
    with pytest.raises(waves.NoOscillation):
        waves.frequency(t, np.full(len(t), 0.9), 0, 5e-9)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_keeps_the_edges_apart(duty):
    t = time_points(20e-9)
    x = clock(t, F / 4, duty)
    assert waves.duty_cycle(t, x, VDD / 2, 5e-9, 20e-9) == pytest.approx(100 * duty, abs=0.2)


def test_ratio_of_ring_and_divided_clock():
    t = time_points(20e-9)
    ring = waves.frequency(t, np.sin(2 * np.pi * F * t), 10e-9, 20e-9)
    divided = waves.frequency(t, clock(t, F / 4, 0.5), 10e-9, 20e-9)
    assert waves.frequency_ratio(ring, divided) == pytest.approx(4, abs=1e-3)
    with pytest.raises(waves.WaveError):
        waves.frequency_ratio(ring, 0)


# common mode

def common_reading(t, nodes, start, stop, **options):
    table = {"time": t, **positions_table(nodes)}
    return waves.unlocked_common_mode(t, waves.differentials(table)[0], waves.commons(table), start, stop, **options)


def test_commons_keep_each_position(tmp_path):
    t = time_points(5e-9)
    amplitudes = np.zeros(8)
    amplitudes[2] = 0.08
    nodes = with_common(ring_nodes(t, forward=1.4), t, common_tone(amplitudes))
    for order in ("ascending", "descending"):
        table = waves.load_table(write_table(tmp_path / "wave.txt", t, positions_table(nodes), order))
        commons = waves.commons(table)
        assert len(commons) == 8
        assert np.allclose(commons[2], 0.9 + 0.08 * np.sin(2 * np.pi * TONE * t + 2), atol=1e-6)
        assert all(np.allclose(commons[k], 0.9, atol=1e-6) for k in range(8) if k != 2)


@pytest.mark.parametrize("ring", [F, 2.4321e9])
def test_common_tone_reads_its_amplitude(ring):
    t = time_points(25e-9)
    common = both(lambda t, node: locked_common(t, node, ring), common_tone(np.full(8, 0.08)))
    nodes = with_common(ring_nodes(t, forward=1.4, frequency=ring, shape=rounded_square), t, common)
    reading = common_reading(t, nodes, 15e-9, 25e-9)
    assert reading == pytest.approx(0.08, rel=0.02)
    assert reading > 0.05


@pytest.mark.parametrize("ring", [F, 2.4321e9])
def test_locked_common_mode_reads_near_zero(ring):
    t = time_points(25e-9)
    nodes = with_common(ring_nodes(t, forward=1.4, frequency=ring), t, lambda t, node: locked_common(t, node, ring))
    table = {"time": t, **positions_table(nodes)}
    assert max(waves.amplitude(t, c, 15e-9, 25e-9) for c in waves.commons(table)) > 0.3
    assert common_reading(t, nodes, 15e-9, 25e-9) < 1e-3


@pytest.mark.parametrize("larger", [2, 6])
def test_common_mode_takes_the_worst_position_in_both_orders(larger):
    t = time_points(25e-9)
    amplitudes = np.zeros(8)
    amplitudes[2], amplitudes[6] = (0.08, 0.04) if larger == 2 else (0.04, 0.08)
    nodes = with_common(ring_nodes(t, forward=1.4), t, both(locked_common, common_tone(amplitudes)))
    assert common_reading(t, nodes, 15e-9, 25e-9) == pytest.approx(0.08, rel=0.02)


def test_harmonic_residual_stops_at_the_last_harmonic():
    t = time_points(10e-9)
    x = 0.4 + 0.2 * np.cos(2 * np.pi * 2 * F * t) + 0.05 * np.sin(2 * np.pi * 7 * F * t + 0.3)
    assert waves.harmonic_residual(t, x, F, 0, 10e-9, harmonics=6) == pytest.approx(0.05, rel=0.02)
    assert waves.harmonic_residual(t, x, F, 0, 10e-9, harmonics=7) < 1e-4
    assert waves.harmonic_residual(t, x, F, 0, 10e-9, harmonics=0) == pytest.approx(np.hypot(0.2, 0.05), rel=0.02)


def test_common_mode_of_a_dead_ring_has_no_reading():
    t = time_points(25e-9)
    nodes = {f"l{node}": np.full(len(t), 0.9) for node in range(64)}
    nodes = with_common(nodes, t, common_tone(np.full(8, 0.3)))
    with pytest.raises(waves.NoOscillation):
        common_reading(t, nodes, 15e-9, 25e-9)


def test_common_mode_rejects_broken_input():
    t = time_points(25e-9)
    nodes = ring_nodes(t, forward=1.4)
    table = {"time": t, **positions_table(nodes)}
    d0 = waves.differentials(table)[0]
    commons = waves.commons(table)

    with pytest.raises(waves.WaveError, match="l36"):
        waves.commons({name: value for name, value in table.items() if name != "l36"})
    with pytest.raises(waves.WaveError, match="NaN"):
        waves.unlocked_common_mode(t, d0, commons[:3] + [np.full(len(t), np.nan)], 15e-9, 25e-9)
    with pytest.raises(waves.WaveError, match="samples"):
        waves.unlocked_common_mode(t, d0, [commons[0][:-1]], 15e-9, 25e-9)
    with pytest.raises(waves.WaveError, match="outside"):
        waves.unlocked_common_mode(t, d0, commons, 15e-9, 26e-9)
    with pytest.raises(waves.WaveError, match="no common-mode"):
        waves.unlocked_common_mode(t, d0, [], 15e-9, 25e-9)
    with pytest.raises(waves.WaveError, match="too few"):
        waves.harmonic_residual(t, commons[0], F, 15e-9, 15.1e-9)
    with pytest.raises(waves.WaveError, match="positive"):
        waves.harmonic_residual(t, commons[0], 0.0, 15e-9, 25e-9)
    with pytest.raises(waves.WaveError, match="not a number"):
        waves.harmonic_residual(t, commons[0], None, 15e-9, 25e-9)
    with pytest.raises(waves.WaveError, match="count"):
        waves.harmonic_residual(t, commons[0], F, 15e-9, 25e-9, harmonics=-1)


# wave direction

SHAPES = {"sine": np.sin, "rounded square": rounded_square}


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("shape", SHAPES)
def test_forward_wave(tmp_path, order, shape):
    t = time_points(15e-9)
    nodes = ring_nodes(t, forward=1.4, shape=SHAPES[shape])
    table = waves.load_table(write_table(tmp_path / "wave.txt", t, positions_table(nodes), order))
    d = waves.differentials(table)

    reading = waves.wave_order(table["time"], d, 5e-9, 15e-9)
    assert (reading.kinds == "forward").all()
    assert len(reading.kinds) >= 20
    assert reading.spacing == pytest.approx(25e-12, abs=0.2e-12)
    assert np.allclose(reading.later, np.arange(1, 8) * 25e-12, atol=0.5e-12)
    assert waves.forward_reading(table["time"], d, 5e-9, 15e-9) == 1
    assert waves.frequency(table["time"], d[0], 5e-9, 15e-9) == pytest.approx(F, rel=1e-4)


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("shape", SHAPES)
def test_reverse_wave(tmp_path, order, shape):
    t = time_points(15e-9)
    nodes = ring_nodes(t, reverse=1.4, shape=SHAPES[shape])
    table = waves.load_table(write_table(tmp_path / "wave.txt", t, positions_table(nodes), order))
    d = waves.differentials(table)

    reading = waves.wave_order(table["time"], d, 5e-9, 15e-9)
    assert (reading.kinds == "reverse").all()
    assert reading.spacing == pytest.approx(-25e-12, abs=0.2e-12)
    assert np.allclose(reading.earlier, np.arange(1, 8) * 25e-12, atol=0.5e-12)
    assert waves.forward_reading(table["time"], d, 5e-9, 15e-9) == 0


def test_half_frequency_wave():
    t = time_points(20e-9)
    d = differentials(ring_nodes(t, forward=1.4, frequency=F / 2))
    assert waves.frequency(t, d[0], 10e-9, 20e-9) == pytest.approx(F / 2, rel=1e-4)
    assert waves.wave_order(t, d, 10e-9, 20e-9).spacing == pytest.approx(50e-12, abs=0.5e-12)
    assert waves.forward_reading(t, d, 10e-9, 20e-9) == 0


def test_standing_wave_is_not_forward():
    t = time_points(15e-9)
    d = [amplitude * np.sin(2 * np.pi * F * t) for amplitude in np.linspace(1.5, 0.3, 8)]
    reading = waves.wave_order(t, d, 5e-9, 15e-9)
    assert (reading.kinds == "neither").all()
    assert reading.spacing == pytest.approx(0, abs=1e-12)
    assert waves.forward_reading(t, d, 5e-9, 15e-9) == 0


def test_equal_delays_at_equal_amplitude_are_not_forward():
    t = time_points(15e-9)
    d = [1.4 * np.sin(2 * np.pi * F * t) for _ in range(8)]
    assert waves.forward_reading(t, d, 5e-9, 15e-9) == 0


@pytest.mark.parametrize("spread, forward", [(0.25, 0), (0.15, 1)])
def test_unequal_amplitudes_read_alike_in_both_orders(spread, forward):
    t = time_points(15e-9)
    rising = np.linspace(1.0, 1.0 + spread, 8)
    figures = []
    for scale in (rising, rising[::-1]):
        d = differentials(ring_nodes(t, forward=1.4, scale=scale))
        amplitudes = [waves.amplitude(t, x, 5e-9, 15e-9) for x in d]
        assert waves.forward_reading(t, d, 5e-9, 15e-9) == forward
        figures.append(waves.amplitude_spread(amplitudes))
    assert figures[0] == pytest.approx(figures[1], rel=1e-4)
    assert figures[0] == pytest.approx(spread, rel=1e-3)


def test_small_wave_is_not_forward():
    t = time_points(15e-9)
    d = differentials(ring_nodes(t, forward=0.4))
    assert waves.forward_reading(t, d, 5e-9, 15e-9) == 0


def test_dead_ring_is_not_forward():
    t = time_points(15e-9)
    d = [np.full(len(t), 0.001 * k) for k in range(8)]
    assert waves.forward_reading(t, d, 5e-9, 15e-9) == 0


# settling

def test_settled_sine_reads_its_frequency():
    t = time_points(12e-9, step=1e-12)
    f, drift, settled = waves.settled_frequency(t, 0.8 * np.sin(2 * np.pi * 2.4321e9 * t + 1.0))
    assert settled
    assert f == pytest.approx(2.4321e9, rel=1e-4)
    assert drift < 1e-4


@pytest.mark.parametrize("decay", [5e-9, 50e-9])
def test_ring_down_is_not_settled(decay):
    t = time_points(12e-9, step=1e-12)
    _, _, settled = waves.settled_frequency(t, np.exp(-t / decay) * np.sin(2 * np.pi * F * t))
    assert not settled


def test_chirp_is_not_settled():
    t = time_points(12e-9, step=1e-12)
    rate = 0.005 * F / 1e-9
    f, drift, settled = waves.settled_frequency(t, np.sin(2 * np.pi * (F * t + rate * t**2 / 2)))
    assert not settled
    assert drift == pytest.approx(rate * 1e-9 / f, rel=0.1)


def test_settled_reader_needs_two_windows():
    t = time_points(1.5e-9)
    with pytest.raises(waves.WaveError, match="shorter"):
        waves.settled_frequency(t, np.sin(2 * np.pi * F * t))


def relaxing_ring(t, offset, tau=10e-9):
    """A ring whose frequency relaxes by offset (relative) with time constant tau."""
    phase = F * (t + offset * tau * (1 - np.exp(-t / tau)))
    return np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("offset", [6e-3, -6e-3])
def test_slow_relaxation_passes_adjacent_windows_but_not_a_span(offset):
    t = time_points(15e-9, step=1e-12)
    x = relaxing_ring(t, offset)
    _, adjacent, settled = waves.settled_frequency(t, x)
    assert settled and adjacent < 1e-3
    f, drift, settled = waves.settled_frequency(t, x, window=2e-9, tolerance=1e-4, span=10e-9)
    assert not settled
    expected = abs(offset) * (np.exp(-6e-9 / 10e-9) - np.exp(-14e-9 / 10e-9))
    assert drift == pytest.approx(expected, rel=0.1)
    assert f == pytest.approx(F * (1 + offset * np.exp(-14e-9 / 10e-9)), rel=2e-5)


def test_relaxed_ring_settles_over_a_span():
    t = time_points(50e-9, step=1e-12)
    f, drift, settled = waves.settled_frequency(t, relaxing_ring(t, 6e-3), window=2e-9, tolerance=1e-4, span=10e-9)
    assert settled and drift < 1e-4
    assert f == pytest.approx(F, rel=1e-4)


def test_span_must_hold_two_windows_and_fit_the_run():
    t = time_points(12e-9)
    x = np.sin(2 * np.pi * F * t)
    with pytest.raises(waves.WaveError, match="span"):
        waves.settled_frequency(t, x, window=2e-9, span=3e-9)
    with pytest.raises(waves.WaveError, match="shorter"):
        waves.settled_frequency(t, x, window=2e-9, span=13e-9)


# start-up and reversal

def reverse_then_forward(t, handover=3e-9, width=0.2e-9, amplitude=1.4):
    reverse = amplitude / (1 + np.exp((t - handover) / width))
    return differentials(ring_nodes(t, forward=amplitude - reverse, reverse=reverse))


def test_forward_start_from_a_small_kick():
    t = time_points(20e-9)
    final, kick, rise = 1.4, 1e-3, 1e-9
    grown = final / (1 + (final / kick - 1) * np.exp(-t / rise))
    reading = waves.startup_reading(t, differentials(ring_nodes(t, forward=grown)))
    t_ninety = rise * np.log(9 * (final / kick - 1))
    assert reading.forward == 1
    assert reading.t_start == pytest.approx(t_ninety, abs=0.4e-9)
    assert reading.reverse_amplitude == 0


def test_reverse_start_that_turns_over_fails_start_up():
    t = time_points(20e-9)
    reading = waves.startup_reading(t, reverse_then_forward(t))
    assert reading.forward == 0
    assert reading.reverse_amplitude == pytest.approx(1.4, rel=0.01)


def test_start_up_that_never_settles():
    t = time_points(10e-9)
    reading = waves.startup_reading(t, differentials(ring_nodes(t, forward=1e-3 * np.exp(t / 4e-9))))
    assert reading.forward == 0
    assert reading.t_start == t[-1]


def test_imposed_reverse_wave_turns_forward():
    t = time_points(20e-9)
    reading = waves.reversal_reading(t, reverse_then_forward(t), imposed_amplitude=1.4)
    assert reading.imposed == 1
    assert reading.imposed_amplitude == pytest.approx(1.4, rel=0.01)
    # position amplitudes run from |forward - reverse| to 1.4 V, and come within 20 % at 3.48 ns
    t_expected = 3e-9 + 0.2e-9 * np.log(11)
    assert reading.t_forward == pytest.approx(t_expected, abs=0.4e-9)


def test_later_handover_reads_later():
    t = time_points(20e-9)
    early = waves.reversal_reading(t, reverse_then_forward(t, handover=3e-9), 1.4).t_forward
    late = waves.reversal_reading(t, reverse_then_forward(t, handover=9e-9), 1.4).t_forward
    # each reading moves in whole periods of 0.4 ns
    assert late - early == pytest.approx(6e-9, abs=0.45e-9)


def test_forward_wave_is_not_an_imposed_reverse_wave():
    t = time_points(10e-9)
    reading = waves.reversal_reading(t, differentials(ring_nodes(t, forward=1.4)), 1.4)
    assert reading.imposed == 0
    assert reading.t_forward < 1e-9


def test_weak_reverse_wave_is_not_imposed():
    t = time_points(10e-9)
    reading = waves.reversal_reading(t, differentials(ring_nodes(t, reverse=0.3)), 1.4)
    assert reading.imposed == 0
    assert reading.t_forward == t[-1]


def test_reverse_wave_that_stays_never_turns_forward():
    t = time_points(10e-9)
    reading = waves.reversal_reading(t, differentials(ring_nodes(t, reverse=1.4)), 1.4)
    assert reading.imposed == 1
    assert reading.t_forward == t[-1]


def test_mixed_wave_does_not_turn_forward():
    t = time_points(20e-9)
    # 0.6 V forward and 0.2 V reverse a conductor put position amplitudes between 0.8 and 1.6 V
    d = differentials(ring_nodes(t, forward=1.2, reverse=0.4))
    amplitudes = [waves.amplitude(t, x, 10e-9, 20e-9) for x in d]
    assert waves.amplitude_spread(amplitudes) == pytest.approx(1.0, rel=0.01)
    assert min(amplitudes) > 0.5
    assert waves.reversal_reading(t, d, 1.4).t_forward == t[-1]

    nearly = waves.reversal_reading(t, differentials(ring_nodes(t, forward=1.2, reverse=0.04)), 1.4)
    assert nearly.t_forward < 1e-9


def test_mixed_wave_turns_forward_once_the_reverse_wave_fades():
    t = time_points(20e-9)
    reverse = 0.4 / (1 + np.exp((t - 8e-9) / 0.2e-9))
    reading = waves.reversal_reading(t, differentials(ring_nodes(t, forward=1.2, reverse=reverse)), 1.4)
    # the spread 2r / (1.2 - r) comes down to 20 % at r = 0.109 V, 8.20 ns
    t_expected = 8e-9 + 0.2e-9 * np.log(0.4 / (0.24 / 2.2) - 1)
    assert reading.t_forward == pytest.approx(t_expected, abs=0.4e-9)


@pytest.mark.parametrize("spread, turned", [(0.25, False), (0.15, True)])
def test_reversal_spread_reads_alike_in_both_orders(spread, turned):
    t = time_points(10e-9)
    rising = np.linspace(1.0, 1.0 + spread, 8)
    for scale in (rising, rising[::-1]):
        reading = waves.reversal_reading(t, differentials(ring_nodes(t, forward=1.4, scale=scale)), 1.4)
        if turned:
            assert reading.t_forward < 1e-9
        else:
            assert reading.t_forward == t[-1]


def test_reversal_checks_the_end_of_the_run():
    t = time_points(20.2e-9)
    steady = differentials(ring_nodes(t, forward=1.4))
    assert waves.reversal_reading(t, steady, 1.4).t_forward < 1e-9

    # position 3 peaks at 20.175 ns, after the last period that period_windows reads
    bumped = list(steady)
    bumped[3] = np.where(t > 20.05e-9, 1.5, 1.0) * steady[3]
    assert waves.period_windows(t, bumped)[-1].stop <= 20.05e-9
    assert waves.reversal_reading(t, bumped, 1.4).t_forward == t[-1]
