import math

import pytest

from rtwo import line, ringrun


def operating_point(level=0.9):
    return {f"v(xdut.l{n})": level for n in range(64)}


def test_forward_wave_state():
    nodes, currents = ringrun.wave_state(operating_point(), 0.6, 1)
    assert nodes[0] == pytest.approx(1.5)
    assert nodes[32] == pytest.approx(0.3)
    assert nodes[16] == pytest.approx(0.9, abs=1e-12)

    # a forward wave's current follows its voltage in rising node order
    assert currents[0] == pytest.approx(0.6 * math.cos(math.pi * 0.5 / 32) / ringrun.Z_LINE_OHM)
    assert currents[0] > 0 and currents[32] < 0


def test_reverse_wave_flips_only_the_currents():
    forward_nodes, forward_currents = ringrun.wave_state(operating_point(), 0.6, 1)
    reverse_nodes, reverse_currents = ringrun.wave_state(operating_point(), 0.6, -1)
    assert forward_nodes == reverse_nodes
    for n in range(64):
        assert reverse_currents[n] == pytest.approx(-forward_currents[n])


def test_loaded_line_impedance():
    assert ringrun.Z_LINE_OHM == pytest.approx(40.0, rel=1e-3)


def test_missing_line_node_fails():
    op = operating_point()
    del op["v(xdut.l17)"]
    with pytest.raises(ringrun.RunError):
        ringrun.wave_state(op, 0.6, 1)


def test_initial_conditions_put_the_wave_last():
    op = {"v(xdut.l0)": 0.9, "v(vdd)": 1.8, "vsupply#branch": -0.01}
    rows = ringrun.initial_conditions(op, {0: 1.5})
    assert rows[-1] == ".ic v(xdut.l0)=1.5"
    assert ".ic v(vdd)=1.8" in rows
    assert not any("#branch" in row for row in rows)


def test_ascii_raw(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(
        "Title: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(xdut.l0)\tvoltage\nValues:\n 0\t1.8\n\t0.91\n"
    )
    assert ringrun.read_ascii_raw(raw) == {"v(vdd)": 1.8, "v(xdut.l0)": 0.91}


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Variables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(x)\tvoltage\nValues:\n 0\t1.8\n")
    with pytest.raises(ringrun.RunError):
        ringrun.read_ascii_raw(raw)
    with pytest.raises(FileNotFoundError):
        ringrun.read_ascii_raw(tmp_path / "missing.raw")


def test_settings_code_bits():
    assert ringrun.Settings(4, 0.9).params() == ".param tune_volts=0.9 bit0=0 bit1=0 bit2=1"
    assert ringrun.Settings(3, 0.2).params() == ".param tune_volts=0.2 bit0=1 bit1=1 bit2=0"


def test_position_nodes():
    assert ringrun.POSITION_NODES[:4] == [0, 32, 4, 36]
    assert len(ringrun.POSITION_NODES) == 2 * line.CELLS


def test_settings_from_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SETTING", raising=False)
    assert ringrun.Settings.from_environment() == ringrun.Settings(4, 0.9)
    monkeypatch.setenv("SIGNOFF_SETTING", "1.0")
    assert ringrun.Settings.from_environment() == ringrun.Settings(7, 1.6)
    monkeypatch.setenv("SIGNOFF_SETTING", "-1")
    assert ringrun.Settings.from_environment() == ringrun.Settings(0, 0.2)
    for bad in ("2", "high"):
        monkeypatch.setenv("SIGNOFF_SETTING", bad)
        with pytest.raises(ringrun.RunError):
            ringrun.Settings.from_environment()


def test_line_impedance_follows_the_settings():
    assert ringrun.Settings(4, 0.9).line_impedance() == pytest.approx(40.0, rel=1e-3)
    low = ringrun.Settings(0, 0.2)
    high = ringrun.Settings(7, 1.6)
    assert low.position_capacitance() == pytest.approx(856e-15, rel=0.01)
    assert high.position_capacitance() == pytest.approx(547e-15, rel=0.01)
    assert low.line_impedance() < 40.0 < high.line_impedance()


def test_impedance_scales_the_currents():
    _, nominal = ringrun.wave_state(operating_point(), 0.6, 1)
    _, lower = ringrun.wave_state(operating_point(), 0.6, 1, impedance=20.0)
    assert lower[5] == pytest.approx(2 * nominal[5])


def test_vtune_outside_the_table_fails():
    with pytest.raises(ringrun.RunError):
        ringrun.Settings(4, 1.8).position_capacitance()
