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


def test_loaded_line_gives_a_200_ps_lap():
    lap = line.CELLS * math.sqrt(ringrun.L_POSITION_H * ringrun.C_POSITION_F)
    assert lap == pytest.approx(200e-12, rel=1e-9)
    assert ringrun.Z_LINE_OHM == pytest.approx(ringrun.L_POSITION_H / 25e-12, rel=1e-9)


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
    assert ringrun.Settings.from_environment() == ringrun.Settings(4, ringrun.NOMINAL_VOLTS)
    monkeypatch.setenv("SIGNOFF_SETTING", "1.0")
    assert ringrun.Settings.from_environment() == ringrun.Settings(7, 1.6)
    monkeypatch.setenv("SIGNOFF_SETTING", "-1")
    assert ringrun.Settings.from_environment() == ringrun.Settings(0, 0.2)
    for bad in ("2", "high"):
        monkeypatch.setenv("SIGNOFF_SETTING", bad)
        with pytest.raises(ringrun.RunError):
            ringrun.Settings.from_environment()


def test_line_impedance_follows_the_settings():
    nominal = ringrun.Settings()
    assert nominal.line_impedance() == pytest.approx(ringrun.Z_LINE_OHM, rel=1e-9)
    low = ringrun.Settings(0, 0.2)
    high = ringrun.Settings(7, 1.6)
    fine_low = ringrun.interpolate(ringrun.C_FINE_F, 0.2) - ringrun.interpolate(ringrun.C_FINE_F, ringrun.NOMINAL_VOLTS)
    fine_high = ringrun.interpolate(ringrun.C_FINE_F, 1.6) - ringrun.interpolate(ringrun.C_FINE_F, ringrun.NOMINAL_VOLTS)
    assert low.position_capacitance() == pytest.approx(ringrun.C_POSITION_F + 4 * 37.2e-15 + fine_low)
    assert high.position_capacitance() == pytest.approx(ringrun.C_POSITION_F - 3 * 37.2e-15 + fine_high)
    assert low.line_impedance() < ringrun.Z_LINE_OHM < high.line_impedance()


def test_fine_curve_holds_the_nominal_and_the_extremes():
    # varactor_q at tt reads the fine bank at 0.2, 0.8 and 1.6 V, so these are measured points, not interpolated
    volts = [point for point, _ in ringrun.C_FINE_F]
    assert volts == sorted(volts)
    assert {0.2, ringrun.NOMINAL_VOLTS, 1.6} <= set(volts)
    capacitance = [value for _, value in ringrun.C_FINE_F]
    assert all(high > low for high, low in zip(capacitance, capacitance[1:]))
    assert ringrun.interpolate(ringrun.C_FINE_F, ringrun.NOMINAL_VOLTS) == pytest.approx(321.0e-15)


def test_impedance_scales_the_currents():
    _, nominal = ringrun.wave_state(operating_point(), 0.6, 1)
    _, lower = ringrun.wave_state(operating_point(), 0.6, 1, impedance=ringrun.Z_LINE_OHM / 2)
    assert lower[5] == pytest.approx(2 * nominal[5])


def test_vtune_outside_the_table_fails():
    with pytest.raises(ringrun.RunError):
        ringrun.Settings(4, 1.8).position_capacitance()


# tap wires under an imposed wave

def wired_operating_point(level=0.9):
    op = operating_point(level)
    for pin, node in line.tap_map().items():
        if pin.startswith("drv"):
            continue
        instance = f"xdut.xring.{line.wire_instance(pin)}"
        sections = line.wire(line.WIRE_KINDS[pin[:3]]).sections
        for k in range(1, sections + 1):
            op[f"v({instance}.m{k})"] = level
            if k < sections:
                op[f"v({instance}.n{k})"] = level
        op[f"v(xdut.xring.w{pin})"] = level
    return op


def test_wire_nodes_carry_their_tap_swing():
    op = wired_operating_point()
    nodes, _ = ringrun.wave_state(op, 0.6, 1)
    voltages, _ = ringrun.ladder_state(op, nodes, 0.6, 1)
    tap = line.tap_map()["pre_a2"]
    assert voltages["xdut.xring.wpre_a2"] == pytest.approx(nodes[tap])
    assert voltages["xdut.xring.xwpre_a2.m1"] == pytest.approx(nodes[tap])
    assert nodes[tap] != pytest.approx(0.9)


def test_wire_currents_charge_what_lies_beyond():
    op = wired_operating_point()
    nodes, _ = ringrun.wave_state(op, 0.6, 1)
    _, forward = ringrun.ladder_state(op, nodes, 0.6, 1)
    _, reverse = ringrun.ladder_state(op, nodes, 0.6, -1)
    instance = "l.xdut.xring.xwpre_a1"
    tap = line.tap_map()["pre_a1"]
    omega = 2 * math.pi * line.FREQUENCY_HZ
    beyond = line.wire("precharge").capacitance_f + line.GATE_LOAD_F["precharge"]
    assert forward[f"{instance}.ls1"] == pytest.approx(beyond * 0.6 * omega * math.sin(math.pi * tap / 32))
    assert reverse[f"{instance}.ls1"] == pytest.approx(-forward[f"{instance}.ls1"])
    sections = line.wire("precharge").sections
    assert sections > 1
    assert abs(forward[f"{instance}.ls{sections}"]) < abs(forward[f"{instance}.ls1"])


def test_missing_wire_node_fails():
    op = wired_operating_point()
    del op["v(xdut.xring.wtrg_b5)"]
    nodes, _ = ringrun.wave_state(op, 0.6, 1)
    with pytest.raises(ringrun.RunError):
        ringrun.ladder_state(op, nodes, 0.6, 1)


def deck_includes(tmp_path, monkeypatch, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = ringrun.deck_head("title", ringrun.Settings())
    return [row.split(None, 1)[1] for row in deck.splitlines() if row.startswith(".include")]


def test_schematic_core_is_read_when_signoff_supplies_only_leaves(tmp_path, monkeypatch):
    includes = deck_includes(tmp_path, monkeypatch, ".subckt phased_cell a b\n.ends\n")
    assert any(path.endswith("spice/rtwo_core.spice") for path in includes)
    assert any(path.endswith("spice/rtwo_line.spice") for path in includes)


def test_extracted_core_replaces_the_schematic_core(tmp_path, monkeypatch):
    includes = deck_includes(tmp_path, monkeypatch, ".subckt phased_cell a b\n.ends\n.SUBCKT RTWO_CORE vdd vss\n.ends\n")
    assert not any(path.endswith("spice/rtwo_core.spice") for path in includes)
    assert any(path.endswith("spice/rtwo.spice") for path in includes)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(FileNotFoundError):
        ringrun.deck_head("title", ringrun.Settings())



def test_ring_runs_hold_the_coarse_pins_at_their_code():
    rows = [row for row in ringrun.fixture_body().splitlines() if row.startswith("vcoarse")]
    assert len(rows) == 3
    for bit, row in enumerate(rows):
        assert f"pulse({{bit{bit}*vdd}} {{bit{bit}*vdd}} " in row


def test_a_fixture_without_coarse_pulses_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.sp").write_text("vcoarse0 coarse0_source 0 dc 0\n")
    monkeypatch.setattr(ringrun, "ROOT", tmp_path)
    with pytest.raises(ringrun.RunError):
        ringrun.fixture_body()
