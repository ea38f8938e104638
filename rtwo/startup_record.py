import inspect
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rtwo import post, ringrun, waves

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SAMPLES = 40
FIGURES = ("forward", "t_start_ns", "rev_amp_max", "common_mv")
GENERATOR = "rtwo/startup_record.py"
TARGET = "make startup-record"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"([a-z_]\w*) = ({NUMBER})")
RUN_FOLDER = re.compile(r"(?P<corner>\w+?)_setting_(?P<setting>[^_]+)_sample_(?P<sample>\d+)")
SEED = re.compile(r"(?im)^\.options?\b[^\n]*?\bseed\s*=\s*(\d+)")
BROKEN = re.compile(r"(?m)runs? failed: (?P<reason>.*); see (?P<log>\S+)/run\.log$")
NOTE = re.compile(r"(?m)^Not a sign-off\. (?:Schematic of (?P<schematic>[^;\n]*)|Configured netlists|Extracted netlists); runs in ")


class RecordError(Exception):
    pass


@dataclass
class Sample:
    sample: int
    seed: int
    forward: int = None
    t_start_ns: float = None
    reverse_v: float = None
    common_mv: float = None
    error: str = ""


@dataclass
class Summary:
    corner: str
    samples: list
    forward: list
    failed: list
    broken: list
    slowest: Sample = None
    fastest: Sample = None
    largest_reverse: Sample = None
    largest_common: Sample = None


@dataclass
class Record:
    command: str
    schematic_cells: list
    corners: dict


# reading

def _text(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return path.read_text()


def read_figures(path):
    figures = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: cannot read {line.strip()!r} as 'name = number'")
        name, value = match[1], float(match[2])
        if name in figures:
            raise RecordError(f"{path}: {name} is printed twice")
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    if figures["forward"] not in (0.0, 1.0):
        raise RecordError(f"{path}: forward is {figures['forward']:g}, not 0 or 1")
    for name in FIGURES[1:]:
        if figures[name] < 0:
            raise RecordError(f"{path}: {name} is negative ({figures[name]:g})")
    return figures


def read_seed(path):
    seeds = SEED.findall(_text(path))
    if len(seeds) != 1:
        raise RecordError(f"{path}: expected one '.option seed=N', found {len(seeds)}")
    return int(seeds[0])


def read_schematic_cells(text, path):
    notes = list(NOTE.finditer(text))
    if len(notes) != 1:
        raise RecordError(f"{path}: expected one closing note of signoff sim, found {len(notes)}")
    listed = notes[0]["schematic"] or ""
    cells = [cell for cell in re.split(r",\s*|\s+and\s+", listed.strip()) if cell]
    if "rtwo_core" in cells:
        raise RecordError(f"{path}: rtwo_core was simulated from its schematic, not from its extracted netlist")
    return cells


def run_folders(folder):
    runs = folder / "signoff" / "spec" / "startup"
    if not runs.is_dir():
        raise RecordError(f"{runs} is missing")
    found = {corner: {} for corner in CORNERS}
    for path in sorted(runs.iterdir()):
        match = RUN_FOLDER.fullmatch(path.name)
        if not match or not path.is_dir():
            raise RecordError(f"{path}: not a run of the record")
        if match["corner"] not in found:
            raise RecordError(f"{path}: {match['corner']} is not a locked corner")
        try:
            setting = float(match["setting"])
        except ValueError:
            raise RecordError(f"{path}: cannot read the setting {match['setting']!r}") from None
        if setting != 0:
            raise RecordError(f"{path}: run at setting {setting:g}, not at the nominal settings")
        found[match["corner"]][int(match["sample"])] = path
    return found


def failure_reasons(text):
    """signoff's reason for each run folder that it names as failed."""
    return {Path(match["log"]).name: match["reason"] for match in BROKEN.finditer(text)}


def read_broken(path, reasons):
    lines = [line.strip() for line in _text(path / "run.log").splitlines() if line.strip()]
    reason = f'signoff reports "{reasons[path.name]}"' if path.name in reasons else "signoff names no reason for it"
    last = f"The last line of its run.log is `{lines[-1]}`." if lines else "Its run.log is empty."
    return f"{reason}. {last}"


def read_corner(corner, paths, samples, reasons):
    if not paths:
        raise RecordError(f"no runs at {corner}")
    if sorted(paths) != list(range(1, samples + 1)):
        raise RecordError(f"{corner} has {len(paths)} samples numbered {min(paths)} to {max(paths)}, not 1 to {samples}")
    result = []
    for number in sorted(paths):
        path = paths[number]
        seed = read_seed(path / "run.sp")

        # signoff runs post only after a good simulation, so a missing post.log is a failed run
        if not (path / "post.log").exists():
            result.append(Sample(number, seed, error=read_broken(path, reasons)))
            continue

        figures = read_figures(path / "post.log")
        result.append(Sample(
            sample=number,
            seed=seed,
            forward=int(figures["forward"]),
            t_start_ns=figures["t_start_ns"],
            reverse_v=figures["rev_amp_max"],
            common_mv=figures["common_mv"],
        ))
    if len({sample.seed for sample in result}) != len(result):
        raise RecordError(f"{corner}: two samples ran with the same seed")
    return result


def read_record(folder, samples=SAMPLES):
    folder = Path(folder)
    command = _text(folder / "command").strip()
    if not command:
        raise RecordError(f"{folder / 'command'} is empty")
    log = _text(folder / "sim.log")
    cells = read_schematic_cells(log, folder / "sim.log")
    reasons = failure_reasons(log)
    found = run_folders(folder)
    corners = {corner: read_corner(corner, found[corner], samples, reasons) for corner in CORNERS}
    return Record(command, cells, corners)


# summary

def summarize(corner, samples):
    read = [sample for sample in samples if not sample.error]
    forward = [sample for sample in read if sample.forward]
    failed = [sample for sample in read if not sample.forward]
    summary = Summary(corner, samples, forward, failed, [sample for sample in samples if sample.error])
    if forward:
        summary.slowest = max(forward, key=lambda sample: sample.t_start_ns)
        summary.fastest = min(forward, key=lambda sample: sample.t_start_ns)
    if read:
        summary.largest_reverse = max(read, key=lambda sample: sample.reverse_v)
        summary.largest_common = max(read, key=lambda sample: sample.common_mv)
    return summary


# document

def _time(sample):
    return f"{sample.t_start_ns:.2f} (sample {sample.sample})" if sample else "none"


def _common(value):
    return "not read" if value >= post.UNREAD_COMMON_MV else f"{value:.2f}"


def _listing(words):
    return " and ".join(filter(None, [", ".join(words[:-1]), *words[-1:]]))


def _names(samples):
    return ", ".join(str(sample.sample) for sample in samples) or "none"


def summary_row(summary):
    read = summary.largest_reverse is not None
    return [
        summary.corner,
        f"{len(summary.forward)} of {len(summary.samples)}",
        _time(summary.slowest),
        _time(summary.fastest),
        f"{summary.largest_reverse.reverse_v:.3f}" if read else "none",
        _common(summary.largest_common.common_mv) if read else "none",
        _names(summary.failed),
        _names(summary.broken),
    ]


def sample_row(sample):
    if sample.error:
        return [str(sample.sample), str(sample.seed), "no figures", "", "", ""]
    return [str(sample.sample), str(sample.seed), str(sample.forward), f"{sample.t_start_ns:.2f}",
            f"{sample.reverse_v:.3f}", _common(sample.common_mv)]


def corner_text(summary):
    lines = []
    if summary.failed:
        lines.append(f"Samples not forward: {_names(summary.failed)}.")
    elif summary.broken:
        lines.append(f"The {len(summary.samples) - len(summary.broken)} samples that gave figures all started forward.")
    else:
        lines.append(f"All {len(summary.samples)} samples started forward.")
    lines += [f"Sample {sample.sample} gave no figures, and {sample.error}" for sample in summary.broken]
    return lines


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def document(record):
    summaries = [summarize(corner, samples) for corner, samples in record.corners.items()]
    count = len(next(iter(record.corners.values())))
    reverse_limit = inspect.signature(waves.startup_reading).parameters["reverse_limit"].default
    if record.schematic_cells:
        plain = f"names {_listing(record.schematic_cells)} as the cells simulated from their schematics"
    else:
        plain = "names no cell simulated from its schematic"

    lines = [
        "# Start-up record",
        "",
        f"Generated by {GENERATOR} from the runs of `{TARGET}`. Edit the generator, not this file.",
        "",
        "The ring has no enable, so it must start forward from whatever disturbance it meets once vdd is present. "
        f"This record holds {count} start-ups with mismatch at each locked corner, failures included. "
        "Each is a run of the startup bench (benches/startup.sp) on the whole circuit at the nominal settings "
        f"(code {ringrun.NOMINAL_CODE}, vtune {ringrun.NOMINAL_VOLTS:g} V): a 50 ps current kick of seeded gaussian height into all sixteen drive nodes, then 40 ns "
        "of transient. Sample n draws its mismatch and its kick from seed n, so samples 1 to 8 repeat the runs of the "
        "no_reverse_start row in CI.",
        "",
        "The drawn core rtwo_core is simulated from its extracted netlist, and signoff's closing note for the run "
        f"{plain}.",
        "",
        "The runs were made by this command, which the make target issues:",
        "",
        f"    {record.command}",
        "",
        "The figures are those that rtwo/post.py printed for each run. A start-up is forward (1) when no period window "
        f"above {reverse_limit:g} V read a reverse wave and the last 10 ns read a forward one. The start-up time is the "
        "first time after which every window reads forward and settled, and is the run length where that never happens. "
        "The reverse reading is the largest amplitude of a window that read reverse, and 0 when none did. The common "
        "mode is the part that is not locked to the ring, over the last 10 ns, and is not read where the ring gave no "
        "frequency to lock to.",
        "",
        "## Summary",
        "",
        "The slowest and fastest start-ups are taken over the forward ones. A run without figures is a simulation "
        "that failed or was stopped before the reader of its waves ran, and counts neither as forward nor as a "
        "reverse start.",
        "",
    ]
    lines += _table(
        ["corner", "forward", "slowest start (ns)", "fastest start (ns)", "largest reverse reading (V)",
         "largest common mode (mV)", "samples not forward", "runs without figures"],
        [summary_row(summary) for summary in summaries],
    )

    for summary in summaries:
        lines += ["", f"## {summary.corner}", "", " ".join(corner_text(summary)), ""]
        lines += _table(
            ["sample", "seed", "forward", "start-up (ns)", "reverse reading (V)", "common mode (mV)"],
            [sample_row(sample) for sample in summary.samples],
        )
    return "\n".join(lines) + "\n", summaries


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m rtwo.startup_record RECORD_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    try:
        text, summaries = document(read_record(argv[0]))
    except RecordError as error:
        print(f"rtwo.startup_record: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    for summary in summaries:
        row = summary_row(summary)
        print(f"{row[0]}: forward {row[1]}, slowest {row[2]}, fastest {row[3]}, not forward: {row[6]}, "
              f"without figures: {row[7]}")

    # the record is written with its failed runs, and still fails, because it is not complete
    broken = [f"{summary.corner} sample {sample.sample}" for summary in summaries for sample in summary.broken]
    if broken:
        total = sum(len(summary.samples) for summary in summaries)
        print(f"rtwo.startup_record: {len(broken)} of {total} runs gave no figures ({', '.join(broken)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
