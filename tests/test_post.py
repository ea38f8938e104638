import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rtwo import post, reversal, ringrun, waves
from test_waves import (
    F, VDD, both, clock, common_tone, locked_common, positions_table, reverse_then_forward, ring_nodes, time_points,
    with_common, write_table,
)

ROOT = Path(__file__).resolve().parents[1]


def run(kind, monkeypatch, capsys, folder, vdd=VDD, **environment):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    code = post.main([kind])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


def ring_table(folder, t, nodes, divided=None, order="ascending"):
    columns = positions_table(nodes)
    if divided is not None:
        columns["clk_div4"] = divided
    write_table(folder / "wave.txt", t, columns, order)
    return folder


@pytest.fixture
def running_ring(tmp_path):
    t = time_points(25e-9)
    return ring_table(tmp_path, t, ring_nodes(t, forward=1.4), clock(t, F / 4, 0.5))


# main

def test_main_reads_a_running_ring(running_ring, monkeypatch, capsys):
    code, figures, _ = run("main", monkeypatch, capsys, running_ring)
    assert code == 0
    assert list(figures) == [
        "f_ghz", "forward", *(f"amp_pos{k}" for k in range(8)), "amp_spread_pct", "div_ratio", "div_duty_pct",
        "common_mv",
    ]
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert figures["forward"] == 1
    assert all(figures[f"amp_pos{k}"] == pytest.approx(1.4, rel=1e-3) for k in range(8))
    assert figures["amp_spread_pct"] < 0.1
    assert figures["div_ratio"] == pytest.approx(4, abs=1e-3)
    assert figures["div_duty_pct"] == pytest.approx(50, abs=0.2)
    assert figures["common_mv"] < 1


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_main_reads_an_unlocked_common_mode(tmp_path, monkeypatch, capsys, order):
    t = time_points(25e-9)
    nodes = with_common(ring_nodes(t, forward=1.4), t, both(locked_common, common_tone([0.08] * 8)))
    folder = ring_table(tmp_path, t, nodes, clock(t, F / 4, 0.5), order)
    code, figures, _ = run("main", monkeypatch, capsys, folder)
    assert code == 0
    assert figures["common_mv"] == pytest.approx(80, rel=0.02)
    assert figures["forward"] == 1


@pytest.mark.parametrize("larger", [2, 6])
def test_main_common_mode_takes_the_worst_position(tmp_path, monkeypatch, capsys, larger):
    t = time_points(25e-9)
    amplitudes = [0.0] * 8
    amplitudes[2], amplitudes[6] = (0.08, 0.04) if larger == 2 else (0.04, 0.08)
    nodes = with_common(ring_nodes(t, forward=1.4), t, both(locked_common, common_tone(amplitudes)))
    _, figures, _ = run("main", monkeypatch, capsys, ring_table(tmp_path, t, nodes, clock(t, F / 4, 0.5)))
    assert figures["common_mv"] == pytest.approx(80, rel=0.02)


def test_main_reads_a_locked_common_mode_as_near_zero(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    nodes = with_common(ring_nodes(t, forward=1.4), t, locked_common)
    _, figures, _ = run("main", monkeypatch, capsys, ring_table(tmp_path, t, nodes, clock(t, F / 4, 0.5)))
    assert figures["common_mv"] < 1


def test_main_common_mode_uses_the_tail(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    # the tone dies before the last 10 ns
    fading = common_tone([0.08] * 8)
    nodes = with_common(ring_nodes(t, forward=1.4), t, lambda t, node: fading(t, node) * (t < 14e-9))
    _, figures, _ = run("main", monkeypatch, capsys, ring_table(tmp_path, t, nodes, clock(t, F / 4, 0.5)))
    assert figures["common_mv"] < 1


def test_main_duty_uses_the_supply_midpoint(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    folder = ring_table(tmp_path, t, ring_nodes(t, forward=1.4), clock(t, F / 4, 0.3, edge=100e-12))
    _, at_midpoint, _ = run("main", monkeypatch, capsys, folder)
    _, low_supply, _ = run("main", monkeypatch, capsys, folder, vdd=1.2)
    assert at_midpoint["div_duty_pct"] == pytest.approx(30, abs=0.3)
    # a threshold 0.3 V lower moves each 100 ps edge crossing out by a sixth of the edge
    assert low_supply["div_duty_pct"] == pytest.approx(30 + 100 * 2 * 100e-12 / 6 * F / 4, abs=0.3)


def test_main_reads_a_reverse_ring_as_not_forward(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    folder = ring_table(tmp_path, t, ring_nodes(t, reverse=1.4), clock(t, F / 4, 0.5), order="descending")
    code, figures, _ = run("main", monkeypatch, capsys, folder)
    assert code == 0
    assert figures["forward"] == 0
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-4)


def test_main_spread_is_the_same_in_both_orders(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    rising = np.linspace(1.0, 1.3, 8)
    spreads = []
    for scale in (rising, rising[::-1]):
        folder = ring_table(tmp_path, t, ring_nodes(t, forward=1.4, scale=scale), clock(t, F / 4, 0.5))
        _, figures, _ = run("main", monkeypatch, capsys, folder)
        assert figures["forward"] == 0
        spreads.append(figures["amp_spread_pct"])
    assert spreads[0] == pytest.approx(30, abs=0.05)
    assert spreads[1] == pytest.approx(spreads[0], abs=0.01)


def test_main_reads_a_dead_ring_as_zero(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    nodes = {f"l{node}": np.full(len(t), 0.9) for node in range(64)}
    folder = ring_table(tmp_path, t, nodes, np.zeros(len(t)))
    code, figures, _ = run("main", monkeypatch, capsys, folder)
    assert code == 0
    assert figures["forward"] == 0
    assert figures["f_ghz"] == 0
    assert figures["div_ratio"] == 0
    assert figures["div_duty_pct"] == 0
    assert figures["common_mv"] == post.UNREAD_COMMON_MV
    assert figures["common_mv"] > 50


def test_main_fails_the_common_mode_of_a_dead_ring_with_a_tone(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    nodes = {f"l{node}": np.full(len(t), 0.9) for node in range(64)}
    nodes = with_common(nodes, t, common_tone([0.3] * 8))
    code, figures, _ = run("main", monkeypatch, capsys, ring_table(tmp_path, t, nodes, np.zeros(len(t))))
    assert code == 0
    assert figures["f_ghz"] == 0
    assert figures["common_mv"] > 50


def test_main_reads_a_stopped_divider_as_zero(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    folder = ring_table(tmp_path, t, ring_nodes(t, forward=1.4), np.full(len(t), VDD))
    code, figures, _ = run("main", monkeypatch, capsys, folder)
    assert code == 0
    assert figures["forward"] == 1
    assert figures["div_ratio"] == 0
    assert figures["div_duty_pct"] == 0


def test_main_fails_on_a_missing_column(tmp_path, monkeypatch, capsys):
    t = time_points(25e-9)
    folder = ring_table(tmp_path, t, ring_nodes(t, forward=1.4))
    code, figures, error = run("main", monkeypatch, capsys, folder)
    assert code != 0
    assert figures == {}
    assert "clk_div4" in error


@pytest.mark.parametrize("kind", ["main", "startup", "reversal"])
def test_fails_on_a_missing_position(tmp_path, monkeypatch, capsys, kind):
    t = time_points(25e-9)
    columns = positions_table(ring_nodes(t, forward=1.4))
    columns.pop("l36")
    columns["clk_div4"] = clock(t, F / 4, 0.5)
    write_table(tmp_path / "wave.txt", t, columns)
    code, figures, error = run(kind, monkeypatch, capsys, tmp_path)
    assert code != 0
    assert figures == {}
    assert "l36" in error


def test_main_fails_without_the_supply(running_ring, monkeypatch, capsys):
    code, figures, error = run("main", monkeypatch, capsys, running_ring, vdd=None)
    assert code != 0
    assert "SIGNOFF_VDD" in error


def test_main_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    t = time_points(8e-9)
    folder = ring_table(tmp_path, t, ring_nodes(t, forward=1.4), clock(t, F / 4, 0.5))
    code, _, error = run("main", monkeypatch, capsys, folder)
    assert code != 0
    assert "shorter" in error


# start-up and reversal

def test_startup_reads_a_forward_start(tmp_path, monkeypatch, capsys):
    t = time_points(20e-9)
    grown = 1.4 / (1 + (1.4 / 1e-3 - 1) * np.exp(-t / 1e-9))
    folder = ring_table(tmp_path, t, ring_nodes(t, forward=grown))
    code, figures, _ = run("startup", monkeypatch, capsys, folder, vdd=None)
    assert code == 0
    assert figures["forward"] == 1
    assert figures["t_start_ns"] == pytest.approx(np.log(9 * (1.4 / 1e-3 - 1)), abs=0.4)
    assert figures["rev_amp_max"] == 0
    assert figures["common_mv"] < 1


def test_startup_reads_an_unlocked_common_mode(tmp_path, monkeypatch, capsys):
    t = time_points(20e-9)
    nodes = with_common(ring_nodes(t, forward=1.4), t, both(locked_common, common_tone([0.08] * 8)))
    code, figures, _ = run("startup", monkeypatch, capsys, ring_table(tmp_path, t, nodes), vdd=None)
    assert code == 0
    assert figures["forward"] == 1
    assert figures["common_mv"] == pytest.approx(80, rel=0.02)


def test_startup_that_never_oscillates_fails_the_common_mode(tmp_path, monkeypatch, capsys):
    t = time_points(20e-9)
    nodes = {f"l{node}": np.full(len(t), 0.9) for node in range(64)}
    code, figures, _ = run("startup", monkeypatch, capsys, ring_table(tmp_path, t, nodes), vdd=None)
    assert code == 0
    assert figures["forward"] == 0
    assert figures["common_mv"] == post.UNREAD_COMMON_MV


def test_startup_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    t = time_points(8e-9)
    code, _, error = run("startup", monkeypatch, capsys, ring_table(tmp_path, t, ring_nodes(t, forward=1.4)), vdd=None)
    assert code != 0
    assert "shorter" in error


def test_startup_and_reversal_read_a_reverse_start(tmp_path, monkeypatch, capsys):
    t = time_points(20e-9)
    d = reverse_then_forward(t)
    columns = {}
    for k, x in enumerate(d):
        columns[f"l{4 * k}"] = 0.9 + x / 2
        columns[f"l{4 * k + 32}"] = 0.9 - x / 2
    write_table(tmp_path / "wave.txt", t, columns)

    code, start, _ = run("startup", monkeypatch, capsys, tmp_path, vdd=None)
    assert code == 0
    assert start["forward"] == 0
    assert start["rev_amp_max"] == pytest.approx(1.4, rel=0.01)

    code, reversal, _ = run("reversal", monkeypatch, capsys, tmp_path, vdd=None)
    assert code == 0
    assert reversal["imposed"] == 1
    assert reversal["t_forward_ns"] == pytest.approx(3.48, abs=0.4)
    assert reversal["imposed_amp"] == pytest.approx(1.4, rel=0.01)
    assert reversal["common_mv"] < 1

    _, stronger, _ = run("reversal", monkeypatch, capsys, tmp_path, vdd=None, IMPOSED_AMP="5")
    assert stronger["imposed"] == 0


# reversal bench

def test_reversal_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    calls = []

    def wave_run(settings, folder, name, amplitude, direction, stop_ns):
        calls.append((settings, amplitude, direction, stop_ns))
        t = time_points(stop_ns * 1e-9)
        d = reverse_then_forward(t, amplitude=2 * amplitude)
        tone = common_tone([0.08] * 8)
        table = {"time": t}
        for k, x in enumerate(d):
            table[f"l{4 * k}"] = 0.9 + x / 2 + tone(t, 4 * k)
            table[f"l{4 * k + 32}"] = 0.9 - x / 2 + tone(t, 4 * k + 32)
        return table

    monkeypatch.setattr(ringrun, "wave_run", wave_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SETTING", raising=False)
    assert reversal.main() == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines())

    assert calls == [(ringrun.Settings(), reversal.AMPLITUDE, -1, 52)]
    assert list(figures) == ["imposed", "t_forward_ns", "imposed_amp", "common_mv"]
    assert float(figures["imposed"]) == 1
    assert float(figures["t_forward_ns"]) == pytest.approx(3.48, abs=0.4)
    assert float(figures["common_mv"]) == pytest.approx(80, rel=0.02)


def test_reversal_bench_fails_on_a_broken_table(tmp_path, monkeypatch, capsys):
    def wave_run(*arguments):
        raise waves.WaveError("reversal.txt:12: not a number in '1e-12 x'")

    monkeypatch.setattr(ringrun, "wave_run", wave_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reversal.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "reversal.txt" in output.err


# broken runs

def test_fails_without_the_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["startup"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["main", "startup", "reversal"])
@pytest.mark.parametrize(
    "text",
    [None, "", " time v(l0) v(l32)\n", " time v(l0)\n0 0.9\n1e-12 0.9x\n"],
    ids=["missing", "empty", "header only", "garbled"],
)
def test_fails_on_a_broken_file(tmp_path, monkeypatch, capsys, kind, text):
    if text is not None:
        (tmp_path / "wave.txt").write_text(text)
    code, figures, error = run(kind, monkeypatch, capsys, tmp_path)
    assert code == 1
    assert figures == {}
    assert "wave.txt" in error


def test_rejects_an_unknown_kind(monkeypatch, capsys):
    assert post.main(["tune"]) == 2
    assert post.main([]) == 2


def test_runs_as_a_module(running_ring):
    environment = {**os.environ, "SIGNOFF_DIR": str(running_ring), "SIGNOFF_VDD": "1.8"}
    result = subprocess.run(
        [sys.executable, "-m", "rtwo.post", "main"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    assert "forward = 1" in result.stdout.splitlines()

    environment.pop("SIGNOFF_DIR")
    result = subprocess.run(
        [sys.executable, "-m", "rtwo.post", "main"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
