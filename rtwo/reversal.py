"""Reversal bench: the ring starts from a reverse wave and must turn forward.

`python3 -m rtwo.reversal` in a signoff command bench; prints the figures of
`rtwo.post.reversal_figures` (imposed, t_forward_ns, imposed_amp, common_mv).
"""
import sys

from rtwo import post, ringrun, waves

# per conductor, near the swing at tt
AMPLITUDE = 0.6
RUN_NS = 52


def main():
    folder = ringrun.environment("SIGNOFF_DIR")
    try:
        table = ringrun.wave_run(ringrun.Settings.from_environment(), folder, "reversal", AMPLITUDE, -1, RUN_NS)
        figures = post.reversal_figures(table, 2 * AMPLITUDE)
    except (ringrun.RunError, waves.WaveError) as error:
        print(f"reversal: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
