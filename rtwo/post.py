import os
import sys
from pathlib import Path

from rtwo import waves

TAIL = 10e-9

# printed when the ring gives no frequency to lock to, so that the figure fails its limit
UNREAD_COMMON_MV = 1e6


def _environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None or value == "":
        raise waves.WaveError(f"{name} is not set")
    return value


def _volts(name, default=None):
    text = _environment(name, default)
    try:
        return float(text)
    except ValueError:
        raise waves.WaveError(f"{name} is not a number: {text!r}") from None


def tail(t):
    """The last TAIL seconds of the run."""
    stop = t[-1]
    start = stop - TAIL
    if start < t[0]:
        raise waves.WaveError(f"run of {(stop - t[0]) * 1e9:g} ns is shorter than {TAIL * 1e9:g} ns")
    return start, stop


def common_mv(table):
    """Common mode not locked to the ring over the tail, in mV (waves.unlocked_common_mode)."""
    t = waves.column(table, "time")
    positions = waves.differentials(table)
    commons = waves.commons(table)
    start, stop = tail(t)
    try:
        return 1e3 * waves.unlocked_common_mode(t, positions[0], commons, start, stop)
    except waves.NoOscillation:
        return UNREAD_COMMON_MV


def main_figures(table, vdd):
    t = waves.column(table, "time")
    positions = waves.differentials(table)
    clock = waves.column(table, "clk_div4")
    start, stop = tail(t)

    amplitudes = [waves.amplitude(t, d, start, stop) for d in positions]
    forward = waves.forward_reading(t, positions, start, stop)

    # a ring or divider that does not oscillate reads 0, which fails every limit on these figures
    try:
        f_ring = waves.frequency(t, positions[0], start, stop)
    except waves.NoOscillation:
        f_ring = 0.0
    try:
        ratio = waves.frequency_ratio(f_ring, waves.frequency(t, clock, start, stop)) if f_ring else 0.0
    except waves.NoOscillation:
        ratio = 0.0
    try:
        duty = waves.duty_cycle(t, clock, vdd / 2, start, stop)
    except waves.NoOscillation:
        duty = 0.0

    figures = [("f_ghz", f_ring / 1e9), ("forward", forward)]
    figures += [(f"amp_pos{k}", value) for k, value in enumerate(amplitudes)]
    figures += [
        ("amp_spread_pct", 100 * waves.amplitude_spread(amplitudes)),
        ("div_ratio", ratio),
        ("div_duty_pct", duty),
        ("common_mv", common_mv(table)),
    ]
    return figures


def startup_figures(table):
    reading = waves.startup_reading(waves.column(table, "time"), waves.differentials(table))
    return [
        ("forward", reading.forward),
        ("t_start_ns", reading.t_start * 1e9),
        ("rev_amp_max", reading.reverse_amplitude),
        ("common_mv", common_mv(table)),
    ]


def reversal_figures(table, imposed_amplitude):
    reading = waves.reversal_reading(waves.column(table, "time"), waves.differentials(table), imposed_amplitude)
    return [
        ("imposed", reading.imposed),
        ("t_forward_ns", reading.t_forward * 1e9),
        ("imposed_amp", reading.imposed_amplitude),
        ("common_mv", common_mv(table)),
    ]


def figures(kind, table):
    if kind == "main":
        return main_figures(table, _volts("SIGNOFF_VDD"))
    if kind == "startup":
        return startup_figures(table)
    return reversal_figures(table, _volts("IMPOSED_AMP", "1.4"))


KINDS = ("main", "startup", "reversal")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m rtwo.post {{{','.join(KINDS)}}}", file=sys.stderr)
        return 2
    try:
        table = waves.load_table(Path(_environment("SIGNOFF_DIR")) / "wave.txt")
        results = figures(argv[0], table)
    except waves.WaveError as error:
        print(f"rtwo.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
