import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rtwo import line, noise, waves

CASES = Path(__file__).parent / "cases" / "noise"
KT = noise.BOLTZMANN * 300.0


# reading phase steps

def synthetic_run(steps, period=0.4e-9, settle=4e-9, spacing=4e-9, offsets=(0.0, 0.125), charge=1e-15, drop=None,
                  drift=0.0):
    """A sine whose phase jumps by steps[k] at pulse k, with the injected current beside it.

    drift adds a smooth phase of drift * (t / 10 ns)^2 rad, a slowly rising frequency.
    """
    t = np.arange(0, settle + len(steps) * spacing + period, 1e-12)
    phase = drift * (t / 10e-9) ** 2
    current = np.zeros_like(t)
    centres = []
    for k, step in enumerate(steps):
        centre = settle + k * spacing + k * period / 16 + 5e-12
        centres.append(centre)
        phase[t >= centre] += step
        if k != drop:
            first = int(round((centre - 5e-12) / 1e-12))
            current[first:first + 11] = charge / 10e-12
    omega = 2 * math.pi / period
    signals = [(np.sin(omega * t - 2 * math.pi * offset + phase), offset) for offset in offsets]
    return t, signals, current, centres


def test_phase_steps_of_a_known_wave():
    steps = [0.002 * math.cos(k) for k in range(16)]
    t, signals, current, centres = synthetic_run(steps)
    found, residual = noise.phase_steps(t, signals, current, quiet_after=1e-9)
    assert len(found) == 16
    assert residual < 1e-15
    for step, expected in zip(found, steps):
        assert step.step_rad == pytest.approx(expected, abs=2e-5)
        assert step.charge_c == pytest.approx(1e-15, rel=0.02)

    # pulse k sits k/16 of a period after a rising crossing of the first signal
    for k, step in enumerate(found):
        assert step.phase == pytest.approx(2 * math.pi * (k / 16 + 5e-12 / 0.4e-9), abs=0.02)


def test_steps_stand_out_of_a_drifting_phase():
    steps = [0.002 * math.sin(k) for k in range(16)]
    t, signals, current, _ = synthetic_run(steps, drift=0.3)
    found, _ = noise.phase_steps(t, signals, current, quiet_after=1e-9)
    for step, expected in zip(found, steps):
        assert step.step_rad == pytest.approx(expected, abs=5e-5)


def test_a_delay_is_a_negative_step():
    t, signals, current, _ = synthetic_run([-0.01] * 16)
    found, _ = noise.phase_steps(t, signals, current, quiet_after=1e-9)
    assert all(step.step_rad == pytest.approx(-0.01, abs=2e-5) for step in found)
    assert all(step.sensitivity < 0 for step in found)


def test_a_missing_pulse_fails():
    t, signals, current, _ = synthetic_run([0.001] * 16, drop=7)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(t, signals, current, quiet_after=1e-9)


def test_an_empty_injection_fails():
    t, signals, current, _ = synthetic_run([0.001] * 16)
    with pytest.raises(noise.NoiseError):
        noise.pulses(t, np.zeros_like(current), 16)


def test_unequal_pulses_fail():
    t, signals, current, centres = synthetic_run([0.001] * 16)
    first = int(round((centres[3] - 5e-12) / 1e-12))
    current[first:first + 11] *= 2
    with pytest.raises(noise.NoiseError):
        noise.pulses(t, current, 16)


def test_fit_needs_crossings():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.fit_phase(t, [(np.sin(2 * math.pi * t / 0.4e-9), 0.0)], 0.0, 0.5e-9)


# impulse sensitivity of an ideal tank

def run_tank(folder):
    capacitance, inductance = 10e-12, 1e-9
    period = 2 * math.pi * math.sqrt(capacitance * inductance)
    charge = 0.2e-12
    spacing = noise.whole_periods(12e-9, period)
    rows = (CASES / "lc_tank.sp").read_text().splitlines()
    rows += noise.pulse_source("tank", charge, 20e-9, spacing, period, width_s=10e-12)
    stop = 20e-9 + 16 * spacing + 4e-9
    rows += [
        ".control",
        f"tran 1p {stop * 1e9:.4f}n 0 2p uic",
        "let injected = i(vinject)",
        "let tank = v(tank)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata tank.txt tank injected",
        ".endc",
        ".end",
    ]
    (folder / "tank.sp").write_text("\n".join(rows) + "\n")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    subprocess.run(["ngspice", "-b", "tank.sp"], cwd=folder, check=True, capture_output=True, env=environment)
    return waves.load_table(folder / "tank.txt"), capacitance


def test_tank_sensitivity_against_its_closed_form(tmp_path):
    table, capacitance = run_tank(tmp_path)
    t = table["time"]
    steps, _ = noise.phase_steps(t, [(table["tank"], 0.0)], table["injected"], quiet_after=6e-9)
    amplitude = float(np.max(table["tank"][t > t[-1] - 2e-9]))
    assert amplitude == pytest.approx(1.0, abs=0.05)

    # charge on the capacitor of A sin(theta) moves the phase by q cos(theta) / (C A)
    peak = 1 / (capacitance * amplitude)
    phases = sorted(step.phase for step in steps)
    assert max(np.diff(phases + [phases[0] + 2 * math.pi])) < 2 * 2 * math.pi / 16
    for step in steps:
        assert step.sensitivity == pytest.approx(math.cos(step.phase) * peak, abs=0.06 * peak)

    curve = noise.periodic(steps)
    assert noise.rms(curve) == pytest.approx(peak / math.sqrt(2), rel=0.05)
    assert abs(noise.mean(curve)) < 0.05 * peak


# terms

def test_white_term_of_a_known_density():
    # h^2 S of 1e8 rad^2/s^2/Hz at 1 MHz: 1e8 / (2 (2 pi 1e6)^2)
    expected = 10 * math.log10(1e8 / (2 * (2 * math.pi * 1e6) ** 2))
    assert noise.white_dbc(1e8) == pytest.approx(expected, abs=1e-9)
    assert noise.white_dbc(1e9) - noise.white_dbc(1e8) == pytest.approx(10.0)
    with pytest.raises(noise.NoiseError):
        noise.white_dbc(0.0)


def test_fine_control_term_by_hand():
    density = noise.fine_control_density(358.15, 2.5e3)
    assert density == pytest.approx(4 * noise.BOLTZMANN * 358.15 * (1e3 + 2.5e3 / 8))
    expected = 10 * math.log10((300e6) ** 2 * density / (2 * 1e12))
    assert noise.fm_dbc(300e6, density) == pytest.approx(expected, abs=1e-9)
    assert noise.fm_dbc(600e6, density) - noise.fm_dbc(300e6, density) == pytest.approx(20 * math.log10(2))


def test_fine_control_term_moves_with_the_slope():
    loud = noise.fine_control_dbc(300e6, 300.0, 2.5e3)
    assert noise.fine_control_dbc(600e6, 300.0, 2.5e3) - loud == pytest.approx(20 * math.log10(2))
    assert noise.fine_control_dbc(150e6, 300.0, 2.5e3) - loud == pytest.approx(-20 * math.log10(2))


def test_quiet_fine_control_term_by_hand():
    # 4kT 2.5 kohm / 8 = 5.177e-18 V^2/Hz through 400 MHz/V: 1.6e17 * 5.177e-18 / 2e12 = 4.142e-13
    quiet = noise.fine_control_dbc(400e6, 300.0, 2.5e3, source_ohm=0.0)
    assert 10 ** (quiet / 10) == pytest.approx(4 * KT * 312.5 * 1.6e17 / 2e12, rel=1e-9)
    assert quiet == pytest.approx(-123.83, abs=0.01)
    # the bench's 1 kohm adds 3.2 times the slices' share
    loud = noise.fine_control_dbc(400e6, 300.0, 2.5e3)
    assert loud - quiet == pytest.approx(10 * math.log10((1e3 + 312.5) / 312.5))


def test_estimates_with_and_without_the_vtune_source():
    others = {"pn_amplifier_dbc": -130.0, "pn_line_dbc": -130.0}
    total, quiet = noise.estimates(others, -120.0, -133.0)
    assert total == pytest.approx(10 * math.log10(2e-13 + 1e-12))
    assert quiet == pytest.approx(10 * math.log10(2e-13 + 10 ** -13.3))
    # the two differ only through the fine-control term, whichever is louder
    assert noise.estimates(others, -133.0, -120.0) == pytest.approx((quiet, total))
    with pytest.raises(noise.NoiseError):
        noise.estimates({**others, "pn_fine_control_dbc": -120.0}, -120.0, -133.0)


@pytest.mark.parametrize("slope", [None, 0.0, -400e6])
def test_fine_control_term_without_a_rising_slope_fails(slope):
    with pytest.raises(noise.NoiseError):
        noise.fine_control_dbc(slope, 300.0, 2.5e3)
    with pytest.raises(noise.NoiseError):
        noise.fine_control_dbc(slope, 300.0, 2.5e3, source_ohm=0.0)


def test_line_resistance_term_by_hand():
    peak = 1e12

    def cosine(theta):
        return peak * np.cos(theta)

    density = noise.line_resistance_density(cosine, 2.5e9, 300.0, resistance=0.2, inductance=100e-12)
    # neighbours differ by 2 sin(pi / 64) in amplitude, so the mean square is 2 peak^2 sin^2(pi / 64)
    segment = 4 * KT * 0.2 / abs(complex(0.2, 2 * math.pi * 2.5e9 * 100e-12)) ** 2
    expected = 64 * 2 * peak ** 2 * math.sin(math.pi / 64) ** 2 * segment
    assert density == pytest.approx(expected, rel=1e-3)


def test_power_sum():
    assert noise.power_sum_dbc([-120.0, -120.0]) == pytest.approx(-120 + 10 * math.log10(2))
    assert noise.power_sum_dbc([-110.0, -130.0]) == pytest.approx(-109.957, abs=1e-3)


# .noise

def noise_log(folder, resistance):
    rows = (CASES / "held_node.sp").read_text().replace("{resistance}", f"{resistance:g}")
    (folder / "held.sp").write_text(rows)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "held.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    return result.stdout


def test_a_white_source_moves_the_result_10_dB_for_10_dB(tmp_path):
    high = noise.read_noise(noise_log(tmp_path, 10e3))
    low = noise.read_noise(noise_log(tmp_path, 1e3))
    for section in ("offset", "carrier"):
        ratio = 10 * math.log10(low[section]["onoise_spectrum"] / high[section]["onoise_spectrum"])
        assert ratio == pytest.approx(10.0, abs=0.01)

    # the held node weighs its current by 2e12 rad/C: 4kT/R (2e12)^2
    expected = 4 * KT * (2e12) ** 2 / 1e3
    assert low["carrier"]["onoise_spectrum"] == pytest.approx(expected, rel=0.01)
    assert noise.white_dbc(low["carrier"]["onoise_spectrum"]) - noise.white_dbc(high["carrier"]["onoise_spectrum"]) == \
        pytest.approx(10.0, abs=0.01)


def test_garbled_or_missing_noise_output_fails(tmp_path):
    text = noise_log(tmp_path, 1e3)
    assert noise.read_noise(text)
    with pytest.raises(noise.NoiseError):
        noise.read_noise(text.replace("section carrier", "section other"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise("\n".join(row for row in text.splitlines() if "onoise_spectrum" not in row))
    garbled = "\n".join(row.replace("e+", "x+").replace("e-", "x-") if "onoise_r" in row else row
                        for row in text.splitlines())
    with pytest.raises(noise.NoiseError):
        noise.read_noise(garbled)
    not_a_number = "\n".join(row.split("=")[0] + "= nan" if "onoise_r" in row else row for row in text.splitlines())
    with pytest.raises(noise.NoiseError):
        noise.read_noise(not_a_number)
    missing_part = "\n".join(row for row in text.splitlines() if "_thermal" not in row)
    with pytest.raises(noise.NoiseError):
        noise.read_noise(missing_part)


# the core's devices

def test_devices_and_stack_nodes_of_a_flat_core():
    devices = noise.core_devices(CASES / "core_flat.spice")
    groups = sorted({noise.classify(device) for device in devices})
    assert groups == ["amplifier", "coarse_driver", "fine_resistor", "load", "varactor"]
    stacks = noise.stack_nodes(devices)
    assert len(stacks) == 16
    assert stacks["drv_a0"] == ("n_up_a0", "n_dn_a0")
    assert stacks["drv_b7"] == ("n_up_b7", "n_dn_b7")


def test_devices_of_a_hierarchical_core_follow_their_ports():
    devices = noise.core_devices(CASES / "core_hierarchy.spice")
    stacks = noise.stack_nodes(devices)
    assert stacks["drv_a3"] == ("xamp3.up_a", "xamp3.dn_a")
    assert stacks["drv_b3"] == ("xamp3.up_b", "xamp3.dn_b")


def test_a_core_without_every_amplifier_fails():
    devices = [device for device in noise.core_devices(CASES / "core_flat.spice") if device.nets[1] != "trg_b5"]
    with pytest.raises(noise.NoiseError):
        noise.stack_nodes(devices)
    with pytest.raises(noise.NoiseError):
        noise.core_devices(CASES / "core_hierarchy_broken.spice")


def test_flicker_of_equivalent_devices_adds_coherently():
    devices = [noise.Device(f"x{k}", "sky130_fd_pr__nfet_01v8_lvt", [f"drv_a{k}", f"trg_a{k}", f"n_dn_{k}", "vss"])
               for k in range(2)]
    key = "onoise.m.xcore.x{}.msky130_fd_pr__nfet_01v8_lvt.1overf"
    sections = {"carrier": {"onoise_spectrum": 1.0}, "offset": {key.format(0): 4.0, key.format(1): 4.0}}

    def weights(second):
        return {"drv_a0": 1.0, "n_dn_0": 0.0, "drv_a1": second, "n_dn_1": 0.0}

    _, same = noise.contributions([sections], devices, [weights(1.0)])
    _, opposite = noise.contributions([sections], devices, [weights(-1.0)])
    assert same["amplifier"] == pytest.approx(2 * 4.0)
    assert opposite["amplifier"] == pytest.approx(0.0)


def test_pulses_of_several_nodes_take_turns():
    rows = noise.pulse_source("a", 1e-15, 10e-9, 5e-9, 0.4e-9, count=2, name="inject1", stride=3, first=1,
                              advance=1 / 16)
    assert rows[1] == "vinject1 inject1 a 0"
    times = [float(word) for word in rows[0].split("pwl(")[1].rstrip(")").split()[2::2]]
    # slots 1 and 4: 15 ns, then 30 ns and a sixteenth of a period
    assert times[0] == pytest.approx(15e-9)
    assert times[3] == pytest.approx(30e-9 + 0.4e-9 / 16)


def test_steps_of_nodes_that_take_turns_are_kept_apart():
    steps = [0.001 * (k % 3 + 1) for k in range(6)]
    t, signals, current, centres = synthetic_run(steps)
    first = [current.copy(), current.copy()]
    for k, centre in enumerate(centres):
        index = int(round((centre - 5e-12) / 1e-12))
        first[1 - k % 2][index:index + 11] = 0.0
    found, _ = noise.phase_steps(t, signals, first, quiet_after=1e-9, expected=3)
    assert [step.step_rad for step in found[0]] == pytest.approx(steps[0::2], abs=2e-5)
    assert [step.step_rad for step in found[1]] == pytest.approx(steps[1::2], abs=2e-5)


def test_golden_advance_spreads_the_phases_for_any_small_period_error():
    for error in (-0.02, -0.01, 0.0, 0.01, 0.02):
        phases = sorted(((k * (noise.ADVANCE + error)) % 1.0) for k in range(16))
        gaps = np.diff(phases + [phases[0] + 1])
        assert gaps.max() < noise.LARGEST_GAP


def test_phases_with_a_gap_fail():
    steps = [noise.Step(2 * math.pi * k / 32, 1e-15, 1e-3) for k in range(16)]
    with pytest.raises(noise.NoiseError):
        noise.periodic(steps)
    spread = [noise.Step(2 * math.pi * k / 16, 1e-15, 1e-3) for k in range(16)]
    assert noise.periodic(spread)(1.0) == pytest.approx(1e12)


# relaxation time and trim

def test_relaxation_from_a_known_lap():
    # alpha = 2 (A - 0.6) per lap: a departure d decays by exp(-2 A d) a period
    attenuation = [2 * (0.6 - 0.6), 2 * (0.69 - 0.6)]
    tau = noise.relaxation_from_lap(0.4e-9, (0.6, 0.69), attenuation)
    assert tau == pytest.approx(0.4e-9 / (0.6 * 2.0))
    # the sign of alpha does not matter, only its slope
    assert noise.relaxation_from_lap(0.4e-9, (0.6, 0.69), [-a for a in attenuation]) == pytest.approx(tau)
    with pytest.raises(noise.NoiseError):
        noise.relaxation_from_lap(0.4e-9, (0.6, 0.69), [0.1, 0.1])


class RingSearch(noise.tune.Search):
    """tune's search over a straight ring model in GHz instead of ngspice runs."""

    def __init__(self, frequency_ghz, unsettled=()):
        super().__init__("unused")
        self.model = frequency_ghz
        self.unsettled = set(unsettled)

    def measure(self, code, volts):
        settled = (code, round(volts, 3)) not in self.unsettled
        return 1e9 * self.model(code, volts), 1e-5, settled, 0.6


def straight_ghz(code, volts):
    # 200 MHz/V and 35 MHz a code: code 4 holds 2.5 GHz at 0.75 V, the middle of 0.3 to 1.2 V
    return 2.35 + 0.035 * (code - 4) + 0.2 * volts


def test_trim_point_follows_the_code_that_tune_chooses():
    code, volts = noise.trim_point(RingSearch(straight_ghz))
    assert code == 4
    assert volts == pytest.approx(0.75, abs=1e-6)

    # 70 MHz fast: tune moves two codes down, and 2.5 GHz falls at the same vtune
    fast = RingSearch(lambda code, volts: straight_ghz(code, volts) + 0.07)
    code, volts = noise.trim_point(fast)
    assert code == 2
    assert volts == pytest.approx(0.75, abs=1e-6)
    assert noise.tune.choose_code(0.035, {v: straight_ghz(4, v) + 0.07 for v in (0.2, 0.3, 1.2, 1.6)}) == code


def test_trim_point_fails_on_an_unsettled_run_or_no_crossing():
    with pytest.raises(noise.NoiseError):
        noise.trim_point(RingSearch(straight_ghz, unsettled=[(4, 0.3)]))
    with pytest.raises(noise.NoiseError):
        noise.trim_point(RingSearch(lambda code, volts: 3.5 + 0.035 * code + 0.01 * volts))


def ring_in_ghz(slope=450e6, centre=2.5e9, unsettled=()):
    """Settled frequency in GHz of a ring with a straight fine control, None at the unsettled settings."""
    calls = []

    def frequency_at(code, volts):
        calls.append((code, volts))
        if (code, volts) in unsettled:
            return None
        return (centre + slope * (volts - 0.45) + 0.01 * (code - 4) * centre) / 1e9

    return frequency_at, calls


def test_transistor_slope_of_a_straight_ring():
    frequency_at, calls = ring_in_ghz()
    assert noise.transistor_slope(frequency_at, 4, 0.419) == pytest.approx(450e6, rel=1e-9)
    assert calls == [(4, 0.369), (4, 0.469)]


def test_transistor_slope_is_clipped_to_the_control_range():
    frequency_at, calls = ring_in_ghz()
    assert noise.transistor_slope(frequency_at, 3, 0.22) == pytest.approx(450e6, rel=1e-9)
    assert calls == [(3, 0.2), (3, 0.27)]
    frequency_at, calls = ring_in_ghz()
    noise.transistor_slope(frequency_at, 5, 1.58)
    assert calls == [(5, 1.53), (5, 1.6)]


def test_transistor_slope_reads_the_rise_not_its_size():
    # a concave curve: the chord over 0.1 V around 0.4 V, not the slope at either end
    def concave(code, volts):
        return 2.5 + 0.6 * (volts - 0.4) - 2.0 * (volts - 0.4) ** 2

    assert noise.transistor_slope(concave, 4, 0.4) == pytest.approx(600e6, rel=1e-9)


def test_transistor_slope_fails_on_an_unsettled_run_or_a_falling_ring():
    for unsettled in ([(4, 0.369)], [(4, 0.469)]):
        frequency_at, _ = ring_in_ghz(unsettled=unsettled)
        with pytest.raises(noise.NoiseError, match="did not settle"):
            noise.transistor_slope(frequency_at, 4, 0.419)
    for slope in (0.0, -450e6):
        frequency_at, _ = ring_in_ghz(slope=slope)
        with pytest.raises(noise.NoiseError, match="not positive"):
            noise.transistor_slope(frequency_at, 4, 0.419)


def test_measures_of_the_injection_run():
    rows = noise.measure_rows([29e-9], [0, 1], {"drv_a0": ("n_up", "n_dn")})
    assert rows[0] == ".meas tran m0_l0 find v(xdut.l0) at=2.900000e-08"
    assert rows[-1] == ".meas tran m0_drv_a0_n find v(xdut.xring.xcore.n_dn) at=2.900000e-08"
    names = [row.split()[2] for row in rows]
    log = "\n".join(f"{name} = {0.1 * k:.6e}" for k, name in enumerate(names))
    assert noise.read_measures(log, names)["m0_l1"] == pytest.approx(0.1)
    with pytest.raises(noise.NoiseError):
        noise.read_measures(log.replace("m0_l1 =", "m0_lx ="), names)
    with pytest.raises(noise.NoiseError):
        noise.read_measures(log.replace("1.000000e-01", "failed"), names)


def varactor_log(id_value="-nan", body_value="3.0e-03", path="xcore.x3"):
    rows = []
    for section in ("offset", "carrier"):
        rows += [
            f"section {section}",
            "onoise_spectrum = 5.0e-03",
            f"onoise.m.{path}.msky130_fd_pr__nfet_03v3_nvt = 5.0e-03",
            f"onoise.m.{path}.msky130_fd_pr__nfet_03v3_nvt.id = {id_value}",
            f"onoise.m.{path}.msky130_fd_pr__nfet_03v3_nvt.rbpb = {body_value}",
            f"onoise.m.{path}.msky130_fd_pr__nfet_03v3_nvt.rbsb = 4.0e-03",
        ]
    return "\n".join(rows)


def test_a_shorted_channel_term_that_reads_nan_counts_as_zero():
    sections = noise.read_noise(varactor_log(), {"xcore.x3"})
    for section in ("offset", "carrier"):
        assert sections[section]["onoise.m.xcore.x3.msky130_fd_pr__nfet_03v3_nvt.id"] == 0
        assert sections[section]["onoise.m.xcore.x3.msky130_fd_pr__nfet_03v3_nvt.rbpb"] == pytest.approx(9e-6)


@pytest.mark.parametrize("text, shorted", [
    (varactor_log(), set()),
    (varactor_log(), {"xcore.x4"}),
    (varactor_log(id_value="0", body_value="nan"), {"xcore.x3"}),
    (varactor_log(id_value="4.0e-03"), {"xcore.x3"}),
], ids=["not shorted", "another device", "nan body term", "parts exceed the total"])
def test_other_nan_or_a_wrong_sum_still_fails(text, shorted):
    with pytest.raises(noise.NoiseError):
        noise.read_noise(text, shorted)


def test_shorted_channels_are_the_varactors():
    devices = [
        noise.Device("x3", "sky130_fd_pr__nfet_03v3_nvt", ["fine", "l0", "fine", "vss"]),
        noise.Device("x4", "sky130_fd_pr__nfet_01v8", ["out", "trg_a0", "stack", "vss"]),
        noise.Device("xvar0.xm1", "sky130_fd_pr__nfet_01v8", ["xvar0.fine", "l4", "xvar0.fine", "vss"]),
        noise.Device("r1", "sky130_fd_pr__res_high_po_0p69", ["vtune", "vtune", "vss"]),
    ]
    assert noise.shorted_channels(devices) == {"xcore.x3", "xcore.xvar0.xm1"}
