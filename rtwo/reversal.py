"""Reversal bench: the ring starts from a reverse wave and must turn forward.

`python3 -m rtwo.reversal` in a signoff command bench; prints imposed, t_forward_ns, imposed_amp.
"""
import sys

from rtwo import ringrun, waves

# per conductor, near the swing at tt
AMPLITUDE = 0.6
RUN_NS = 60


def main():
    folder = ringrun.environment("SIGNOFF_DIR")
    try:
        table = ringrun.wave_run(ringrun.Settings.from_environment(), folder, "reversal", AMPLITUDE, -1, RUN_NS)
        reading = waves.reversal_reading(waves.column(table, "time"), waves.differentials(table), 2 * AMPLITUDE)
    except (ringrun.RunError, waves.WaveError) as error:
        print(f"reversal: {error}", file=sys.stderr)
        return 1
    print(f"imposed = {reading.imposed}")
    print(f"t_forward_ns = {reading.t_forward * 1e9:.4g}")
    print(f"imposed_amp = {reading.imposed_amplitude:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
