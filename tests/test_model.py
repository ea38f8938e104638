import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from rtwo import line, model

CASES = Path(__file__).parent / "cases" / "model"

L_H = 100e-12
C_F = 40e-15


def bare_line_frequency(inductance, capacitance):
    """A lossless ladder turns its wave by theta a segment where cos(theta) = 1 - w^2 L C / 2;
    64 segments make one wavelength.
    """
    theta = 2 * math.pi / line.NODES
    return math.sqrt(2 * (1 - math.cos(theta)) / (inductance * capacitance)) / (2 * math.pi)


def uniform_loads(conductance, capacitance, frequency=model.DRIVE_HZ):
    loads = {node: complex(conductance, 2 * math.pi * frequency * capacitance) for node in range(line.NODES)}
    loads["frequency_hz"] = frequency
    return loads


# the loaded line

def test_bare_line_lap_by_hand():
    expected = bare_line_frequency(L_H, C_F)
    found = model.lap_frequency({}, 2.0e9, resistance=0.0, inductance=L_H, capacitance=C_F)
    assert found == pytest.approx(expected, rel=1e-6)


def test_load_capacitance_adds_to_the_line():
    loads = uniform_loads(0.0, 60e-15)
    expected = bare_line_frequency(L_H, C_F + 60e-15)
    found = model.lap_frequency(loads, 1.5e9, resistance=0.0, inductance=L_H, capacitance=C_F)
    assert found == pytest.approx(expected, rel=1e-6)


def test_loss_and_gain_set_the_sign_of_the_attenuation():
    lossy = model.lap_propagation(uniform_loads(1e-3, 0.0), 2e9, resistance=0.0, inductance=L_H, capacitance=C_F)
    active = model.lap_propagation(uniform_loads(-1e-3, 0.0), 2e9, resistance=0.0, inductance=L_H, capacitance=C_F)
    balanced = model.lap_propagation(uniform_loads(0.0, 0.0), 2e9, resistance=0.0, inductance=L_H, capacitance=C_F)
    assert lossy.real == pytest.approx(-active.real, rel=1e-6)
    assert abs(lossy.real) > 0.1
    assert balanced.real == pytest.approx(0.0, abs=1e-9)


# block runs

def synthetic_runs(level=0.8, slope_c_per_v=0.0, amplitudes=(0.4, 0.6, 0.8), offsets=(-0.05, 0.05)):
    """Loads whose conductance is -2 mS + 4 mS/V of amplitude (zero at 0.5 V) and whose
    capacitance grows by slope_c_per_v with the DC level; the core's DC current is 10 mA/V about level.
    """
    runs = []
    omega = 2 * math.pi * model.DRIVE_HZ
    for amplitude in amplitudes:
        for offset in offsets:
            dc = level + offset
            run = model.BlockRun(dc, amplitude, model.DRIVE_HZ)
            load = complex(-2e-3 + 4e-3 * amplitude, omega * (60e-15 + slope_c_per_v * (dc - 0.8)))
            run.admittance = {node: load for node in model.driven_nodes()}
            run.mean_current_a = 10e-3 * (dc - level)
            runs.append(run)
    return runs


def test_balance_amplitude_and_level():
    prediction = model.predict(synthetic_runs(level=0.78), resistance=0.0)
    assert prediction.amplitude_v == pytest.approx(0.5, rel=1e-6)
    assert prediction.dc_v == pytest.approx(0.78, abs=1e-9)


def test_balanced_loads_give_the_hand_lap():
    # loads only at the driven nodes
    prediction = model.predict(synthetic_runs(), resistance=0.0)
    loads = {node: complex(0, 2 * math.pi * model.DRIVE_HZ * 60e-15) for node in model.driven_nodes()}
    loads["frequency_hz"] = model.DRIVE_HZ
    by_hand = model.lap_frequency(loads, 2.5e9, resistance=0.0)
    assert prediction.frequency_hz == pytest.approx(by_hand, rel=1e-6)

    # mean capacitance of a node, a load of 60 fF on every driven node
    loaded = len(model.driven_nodes()) / line.NODES
    uniform = bare_line_frequency(line.L_SEGMENT_H, line.C_NODE_F + 60e-15 * loaded)
    assert prediction.frequency_hz == pytest.approx(uniform, rel=0.01)


def test_a_50_mV_shift_of_the_level_moves_the_prediction_by_its_slope():
    slope = 100e-15
    base = model.predict(synthetic_runs(level=0.8, slope_c_per_v=slope), resistance=0.0)
    shifted = model.predict(synthetic_runs(level=0.85, slope_c_per_v=slope), resistance=0.0)

    # f goes as the inverse root of the node capacitance, to first order
    loaded = len(model.driven_nodes()) / line.NODES
    capacitance = line.C_NODE_F + 60e-15 * loaded
    expected = -0.5 * base.frequency_hz * (loaded * slope * 0.05) / capacitance
    assert shifted.dc_v - base.dc_v == pytest.approx(0.05, abs=1e-9)
    assert shifted.frequency_hz - base.frequency_hz == pytest.approx(expected, rel=0.05)


def test_balance_outside_the_runs_fails():
    with pytest.raises(model.ModelError):
        model.predict(synthetic_runs(amplitudes=(0.6, 0.7, 0.8)), resistance=0.0)


def test_too_few_amplitudes_or_levels_fail():
    with pytest.raises(model.ModelError):
        model.predict(synthetic_runs(amplitudes=(0.4, 0.6)), resistance=0.0)
    with pytest.raises(model.ModelError):
        model.predict(synthetic_runs(offsets=(0.0,)), resistance=0.0)


def test_a_missing_node_fails():
    runs = synthetic_runs()
    del runs[3].admittance[24]
    with pytest.raises(model.ModelError):
        model.predict(runs, resistance=0.0)


# error against the transistors

def test_error_above_and_below_in_both_orders():
    assert model.error_pct(2.525e9, 2.5e9) == pytest.approx(1.0)
    assert model.error_pct(2.475e9, 2.5e9) == pytest.approx(1.0)
    assert model.error_pct(2.5e9, 2.525e9) == pytest.approx(100 * (1 - 2.5 / 2.525))
    assert model.error_pct(2.5e9, 2.475e9) == pytest.approx(100 * (2.5 / 2.475 - 1))


def test_error_of_bad_frequencies_fails():
    for model_hz, transistor_hz in ((0.0, 2.5e9), (2.5e9, float("nan")), ("x", 2.5e9)):
        with pytest.raises(model.ModelError):
            model.error_pct(model_hz, transistor_hz)


# reading a block run

def test_phasor_of_a_known_wave():
    f = 2.5e9
    t = np.linspace(0, 4e-9, 8001)
    x = 0.3 + 0.5 * np.cos(2 * math.pi * f * t - 0.7)
    value, mean = model.phasor(t, x, f, 0.8e-9, 3.2e-9)
    assert value == pytest.approx(0.5 * cmath.exp(-0.7j), abs=1e-4)
    assert mean == pytest.approx(0.3, abs=1e-5)


def test_phasor_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(model.ModelError):
        model.phasor(t, np.zeros_like(t), 2.5e9, 0.5e-9, 2.5e-9)


def test_relaxed_carries_values_to_the_settled_level():
    levels = [0.5, 0.47, 0.458]
    value, level = model.relaxed([2 * v for v in levels], levels)
    assert level == pytest.approx(0.45)
    assert value == pytest.approx(0.9)

    # rising toward the level works the same way
    levels = [0.4, 0.43, 0.442]
    value, level = model.relaxed([3 - v for v in levels], levels)
    assert level == pytest.approx(0.45)
    assert value == pytest.approx(2.55)


def test_relaxed_keeps_the_last_window_when_the_level_does_not_decay():
    assert model.relaxed([1.0, 2.0, 3.0], [0.45, 0.45, 0.45]) == (3.0, 0.45)
    assert model.relaxed([1.0, 2.0, 3.0], [0.44, 0.46, 0.44]) == (3.0, 0.44)
    with pytest.raises(model.ModelError):
        model.relaxed([1.0, 2.0], [0.45, 0.45])


def write_block_table(path, loads, amplitude, frequency, fine=0.45, columns=None, garble=False, harmonics=None,
                      periods=model.SETTLE_PERIODS + model.WINDOWS * model.WINDOW_PERIODS + 1):
    t = np.linspace(0, periods / frequency, 6001)
    names = ["time"]
    data = [t]
    for node in model.driven_nodes():
        voltage = amplitude * cmath.exp(1j * model.wave_phase(node))
        drawn = loads[node] * voltage
        current = -np.real(drawn * np.exp(2j * math.pi * frequency * t)) - 1e-4
        for m, values in (harmonics or {}).items():
            current -= np.real(values[node] * np.exp(2j * math.pi * m * frequency * t))
        names.append(f"i{node}")
        data.append(current)
    for k in range(line.CELLS):
        names.append(f"fine{k}")
        data.append(np.full_like(t, fine))
    if columns is not None:
        keep = [k for k, name in enumerate(names) if name in columns]
        names, data = [names[k] for k in keep], [data[k] for k in keep]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.array(data).T]
    if garble:
        rows[40] = rows[40].replace("e", "x", 3)
    path.write_text("\n".join(rows) + "\n")


def test_block_run_reads_loads_and_sign(tmp_path):
    loads = {node: complex(-1e-3 + 1e-4 * (node % 4), 5e-3) for node in model.driven_nodes()}
    path = tmp_path / "block.txt"
    write_block_table(path, loads, 0.6, 2.5e9)
    run = model.read_block_run(path, 0.8, 0.6, 2.5e9)
    for node, load in loads.items():
        assert run.admittance[node] == pytest.approx(load, rel=1e-3)

    # the sources deliver 0.1 mA each, and sixteen of them are drive nodes
    assert run.mean_current_a == pytest.approx(16 * 1e-4, rel=1e-3)
    assert run.fine_v == pytest.approx(0.45)


def test_missing_or_garbled_block_run_fails(tmp_path):
    loads = {node: complex(-1e-3, 5e-3) for node in model.driven_nodes()}
    with pytest.raises(model.ModelError):
        model.read_block_run(tmp_path / "absent.txt", 0.8, 0.6, 2.5e9)

    garbled = tmp_path / "garbled.txt"
    write_block_table(garbled, loads, 0.6, 2.5e9, garble=True)
    with pytest.raises(model.ModelError):
        model.read_block_run(garbled, 0.8, 0.6, 2.5e9)

    short = tmp_path / "short.txt"
    write_block_table(short, loads, 0.6, 2.5e9, columns={"time", "i0", "i1", "fine0"})
    with pytest.raises(model.ModelError):
        model.read_block_run(short, 0.8, 0.6, 2.5e9)

    no_fine = tmp_path / "no_fine.txt"
    write_block_table(no_fine, loads, 0.6, 2.5e9, columns={"time"} | {f"i{n}" for n in model.driven_nodes()})
    with pytest.raises(model.ModelError):
        model.read_block_run(no_fine, 0.8, 0.6, 2.5e9)


# the core's netlist

def test_fine_nodes_of_the_extracted_and_schematic_core():
    extracted = model.fine_nodes(CASES / "core_extracted.spice")
    assert extracted == [f"n_fine_{k}" for k in range(8)]
    schematic = model.fine_nodes(CASES / "core_schematic.spice")
    assert schematic == [f"xvar{k}.fine" for k in range(8)]


def test_fine_nodes_count_and_core_must_be_right():
    with pytest.raises(model.ModelError):
        model.fine_nodes(CASES / "core_seven_slices.spice")
    with pytest.raises(model.ModelError):
        model.fine_nodes(CASES / "no_core.spice")


def test_driven_nodes_are_the_drive_and_tap_nodes():
    nodes = model.driven_nodes()
    # the precharge taps, eight segments upstream, land on other cells' drive nodes
    assert len(nodes) == 32
    assert set(nodes) == {n for n in range(64) if n % 4 in (0, 3)}
    assert "drv_a0" in nodes[0] and "trg_b0" in nodes[63] and sorted(nodes[24]) == ["drv_a6", "pre_a0"]


def test_core_rows_hang_every_pin_on_its_node():
    rows = model.core_rows()
    wires = [row for row in rows if row.startswith("xw")]
    assert len(wires) == 32
    assert "xwtrg_a0 l31 wtrg_a0 0 tap_wire_trigger" in wires
    assert "xwpre_b0 l56 wpre_b0 0 tap_wire_precharge" in wires
    core = next(row for row in rows if row.startswith("xcore ")).split()
    assert core[-1] == "rtwo_core" and len(core) == 2 + len(line.core_ports())
    assert core[1:3] == ["vdd", "0"]
    assert core[1 + line.core_ports().index("drv_b3")] == "l44"
    assert core[1 + line.core_ports().index("trg_b3")] == "wtrg_b3"


# harmonics

def test_loop_matrix_on_a_forward_wave_at_a_harmonic():
    m, frequency = 3, 7.5e9
    omega = 2 * math.pi * frequency
    wave = np.exp(-1j * m * math.pi * np.arange(line.NODES) / (line.NODES // 2))
    drawn = model.loop_matrix(frequency) @ wave
    series = complex(line.R_SEGMENT_OHM, omega * line.L_SEGMENT_H)
    expected = wave * (1j * omega * line.C_NODE_F + (2 - 2 * math.cos(m * math.pi / 32)) / series)
    assert drawn == pytest.approx(expected, rel=1e-9)

    # the loop closes on itself: node 63 and node 0 are neighbours
    matrix = model.loop_matrix(frequency)
    assert matrix[63, 0] == matrix[0, 1] == -1 / series


def test_node_groups_split_drive_and_tap_nodes():
    drive, taps = model.node_groups()
    assert drive == [n for n in range(64) if n % 4 == 0]
    assert taps == [n for n in range(64) if n % 4 == 3]


class LinearLoads:
    """Block runs of a load that draws I_m = Y_m V_m + S_m at each driven node, and whose fundamental
    capacitance grows by 100 fF for each volt of the third harmonic there. Y_m holds 0.4 of the
    capacitance and another conductance than the first guess takes from the fundamental.
    """

    def __init__(self, amplitude=0.8, frequency=2.5e9, noise=0.0):
        self.amplitude, self.frequency = amplitude, frequency
        self.rng = np.random.default_rng(3)
        self.noise = noise
        self.runs = 0
        omega = 2 * math.pi * frequency
        nodes = list(model.driven_nodes())
        self.load = {m: {n: complex(5e-3, 0.4 * m * omega * 1.2e-12 if n % 4 == 0 else m * omega * 0.3e-12)
                         for n in nodes} for m in model.HARMONICS}
        self.source = {m: {n: (2e-3 / m) * cmath.exp(1j * m * (model.wave_phase(n) + 1))
                           for n in nodes} for m in model.HARMONICS}
        self.fundamental = {n: complex(-1e-3, omega * (1.2e-12 if n % 4 == 0 else 0.3e-12)) for n in nodes}

    def __call__(self, voltages):
        self.runs += 1
        run = model.BlockRun(0.8, self.amplitude, self.frequency)
        run.harmonic_current = {m: {} for m in model.HARMONICS}
        for node, load in self.fundamental.items():
            third = abs(voltages[3][node]) if voltages else 0.0
            run.admittance[node] = load + 1j * 2 * math.pi * self.frequency * 100e-15 * third
        for m in model.HARMONICS:
            for node in self.fundamental:
                v = voltages[m][node] if voltages else 0.0
                jitter = self.noise * complex(*self.rng.normal(size=2))
                run.harmonic_current[m][node] = self.load[m][node] * v + self.source[m][node] + jitter
        run.mean_current_a = 1e-3 + (1e-4 * abs(voltages[2][0]) if voltages else 0.0)
        return run

    def exact(self, m):
        matrix = model.loop_matrix(m * self.frequency)
        loads = np.zeros(line.NODES, dtype=complex)
        source = np.zeros(line.NODES, dtype=complex)
        for node in self.fundamental:
            loads[node] = self.load[m][node]
            source[node] = self.source[m][node]
        return np.linalg.solve(matrix + np.diag(loads), -source)


def test_harmonic_balance_finds_the_linear_solution():
    loads = LinearLoads()
    harmonics = model.harmonic_balance(loads, loads.frequency, loads.amplitude)
    for m in model.HARMONICS:
        exact = loads.exact(m)
        assert np.max(np.abs(exact)) > 0.02
        assert np.max(np.abs(harmonics.voltages[m] - exact)) < 2 * model.HARMONIC_TOLERANCE_V
    assert harmonics.steps == loads.runs - 1 <= model.HARMONIC_ITERATIONS

    # the last run holds the harmonics, the base run has none
    third = np.abs(harmonics.voltages[3][0])
    omega = 2 * math.pi * loads.frequency
    assert harmonics.base.admittance[0] == loads.fundamental[0]
    assert harmonics.last.admittance[0].imag - harmonics.base.admittance[0].imag == pytest.approx(omega * 100e-15 * third, rel=1e-6)


def test_harmonic_balance_that_does_not_settle_fails():
    loads = LinearLoads(noise=5e-3)
    with pytest.raises(model.ModelError, match="harmonic balance"):
        model.harmonic_balance(loads, loads.frequency, loads.amplitude)


def test_a_step_is_limited_to_a_tenth_of_the_amplitude():
    loads = LinearLoads()
    seen = []

    def recording(voltages):
        if voltages:
            seen.append(max(np.max(np.abs(list(voltages[m].values()))) for m in model.HARMONICS))
        return loads(voltages)

    model.harmonic_balance(recording, loads.frequency, loads.amplitude)
    assert seen[0] <= model.HARMONIC_STEP_LIMIT * loads.amplitude * (1 + 1e-9)


def harmonics_of(base_load, last_load, frequency, base_mean=0.0, last_mean=0.0):
    base = model.BlockRun(0.8, 0.8, frequency)
    last = model.BlockRun(0.8, 0.8, frequency)
    base.admittance = {node: base_load for node in model.driven_nodes()}
    last.admittance = {node: last_load for node in model.driven_nodes()}
    base.mean_current_a, last.mean_current_a = base_mean, last_mean
    return model.Harmonics(frequency, {}, base, last, 3)


@pytest.mark.parametrize("added_f", [3e-15, -3e-15])
def test_harmonics_add_their_change_as_a_capacitance(added_f):
    # the change is measured at 2.47 GHz and added to runs made at 2.5 GHz
    measured_hz = 2.47e9
    omega = 2 * math.pi * measured_hz
    harmonics = harmonics_of(complex(-1e-3, omega * 60e-15), complex(-0.8e-3, omega * (60e-15 + added_f)),
                             measured_hz, 1e-3, 0.4e-3)
    runs = synthetic_runs()
    corrected = [model.with_harmonics(run, harmonics) for run in runs]
    for run, changed in zip(runs, corrected):
        for node in model.driven_nodes():
            change = changed.admittance[node] - run.admittance[node]
            assert change.real == pytest.approx(0.2e-3)
            assert change.imag == pytest.approx(2 * math.pi * model.DRIVE_HZ * added_f)
        assert changed.mean_current_a - run.mean_current_a == pytest.approx(-0.6e-3)

    # more capacitance lowers the prediction by the root of the node capacitance, to first order
    plain = model.predict(runs, resistance=0.0)
    balanced = model.predict(corrected, resistance=0.0)
    loaded = len(model.driven_nodes()) / line.NODES
    capacitance = line.C_NODE_F + 60e-15 * loaded
    expected = -0.5 * plain.frequency_hz * loaded * added_f / capacitance
    assert balanced.frequency_hz - plain.frequency_hz == pytest.approx(expected, rel=0.05)
    assert balanced.dc_v - plain.dc_v == pytest.approx(0.6e-3 / 10e-3, rel=1e-6)

    # the added conductance moves the amplitude balance from 0.5 V to 0.45 V
    assert plain.amplitude_v == pytest.approx(0.5, rel=1e-6)
    assert balanced.amplitude_v == pytest.approx(0.45, rel=1e-3)


def test_block_run_reads_harmonic_currents(tmp_path):
    loads = {node: complex(-1e-3, 5e-3) for node in model.driven_nodes()}
    drawn = {3: {node: 0.4e-3 * cmath.exp(1j * (0.3 + node / 10)) for node in model.driven_nodes()},
             2: {node: complex(0, -0.2e-3) for node in model.driven_nodes()}}
    path = tmp_path / "block.txt"
    write_block_table(path, loads, 0.6, 2.5e9, harmonics=drawn)
    run = model.read_block_run(path, 0.8, 0.6, 2.5e9)
    for node in model.driven_nodes():
        assert run.admittance[node] == pytest.approx(loads[node], rel=1e-3)
        assert run.harmonic_current[3][node] == pytest.approx(drawn[3][node], rel=1e-3)
        assert run.harmonic_current[2][node] == pytest.approx(drawn[2][node], rel=1e-3)
        assert abs(run.harmonic_current[4][node]) < 1e-6


def test_block_deck_adds_each_harmonic_in_series(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    harmonics = {m: {node: 0.0 for node in model.driven_nodes()} for m in (2, 3)}
    harmonics[3][4] = 0.05 * cmath.exp(0.5j)
    deck = model.block_deck(model.ringrun.Settings(), 0.8, 0.6, 2.5e9, "block", 18 / 2.5e9, harmonics)
    rows = deck.splitlines()
    assert "vl4 l4 h4_2 sin(0.800000 0.6 2.5e+09 0 0 67.5000)" in rows
    assert "vl4_2 h4_2 h4_3 sin(0 0 5e+09 0 0 90.0000)" in rows
    assert f"vl4_3 h4_3 0 sin(0 0.05 7.5e+09 0 0 {90 + math.degrees(0.5):.4f})" in rows
    assert "tran 1p 7.2000n 0 2p" in rows

    plain = model.block_deck(model.ringrun.Settings(), 0.8, 0.6, 2.5e9, "block", 18 / 2.5e9).splitlines()
    assert "vl4 l4 0 sin(0.800000 0.6 2.5e+09 0 0 67.5000)" in plain
    assert not [row for row in plain if row.startswith("vl4_")]

    # a run at another frequency still covers its last window
    odd = model.block_deck(model.ringrun.Settings(), 0.8, 0.6, 2.501e9, "block", 18 / 2.501e9).splitlines()
    assert "tran 1p 7.1972n 0 2p" in odd


def test_short_windows_read_a_short_run(tmp_path):
    loads = {node: complex(-1e-3, 5e-3) for node in model.driven_nodes()}
    path = tmp_path / "short.txt"
    write_block_table(path, loads, 0.6, 2.5e9, periods=model.SETTLE_PERIODS + model.WINDOWS * model.HARMONIC_WINDOW_PERIODS)
    run = model.read_block_run(path, 0.8, 0.6, 2.5e9, model.HARMONIC_WINDOW_PERIODS)
    assert run.admittance[0] == pytest.approx(loads[0], rel=1e-3)
    with pytest.raises(model.ModelError, match="run covers"):
        model.read_block_run(path, 0.8, 0.6, 2.5e9)
