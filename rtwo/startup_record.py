import inspect
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rtwo import post, ringrun, waves

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SETTINGS = (0, -1, 1)
SAMPLES = 40
FIGURES = ("forward", "t_start_ns", "rev_amp_max", "common_mv")
GENERATOR = "rtwo/startup_record.py"
TARGET = "make startup-record"
CONFIG = ROOT / "signoff" / "rtwo.toml"
DECK = ROOT / "benches" / "startup.sp"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"([a-z_]\w*) = ({NUMBER})")
RUN_FOLDER = re.compile(r"(?P<corner>\w+?)_setting_(?P<setting>[^_]+)_sample_(?P<sample>\d+)")
SEED = re.compile(r"(?im)^\.options?\b[^\n]*?\bseed\s*=\s*(\d+)")
SETTING_LINE = re.compile(rf"(?im)^\.param\s+setting\s*=\s*({NUMBER})\s*$")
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
    setting: int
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
    runs: dict


@dataclass
class Repeat:
    row: str
    samples: int
    settings: list
    corners: list


# reading

def _text(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return path.read_text()


def _where(corner, setting):
    return f"{corner} setting {setting}"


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


def read_setting(path):
    # signoff writes the setting before the cells and again after the deck, where it overrides the deck's own
    settings = SETTING_LINE.findall(_text(path))
    if not settings:
        raise RecordError(f"{path}: no '.param setting=N'")
    return float(settings[-1])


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
    found = {(corner, setting): {} for setting in SETTINGS for corner in CORNERS}
    for path in sorted(runs.iterdir()):
        match = RUN_FOLDER.fullmatch(path.name)
        if not match or not path.is_dir():
            raise RecordError(f"{path}: not a run of the record")
        if match["corner"] not in CORNERS:
            raise RecordError(f"{path}: {match['corner']} is not a locked corner")
        try:
            setting = float(match["setting"])
        except ValueError:
            raise RecordError(f"{path}: cannot read the setting {match['setting']!r}") from None
        if setting not in SETTINGS:
            raise RecordError(f"{path}: run at setting {setting:g}, not at {_listing([str(one) for one in SETTINGS])}")
        found[match["corner"], int(setting)][int(match["sample"])] = path
    return found


def failure_reasons(text):
    """signoff's reason for each run folder that it names as failed."""
    return {Path(match["log"]).name: match["reason"] for match in BROKEN.finditer(text)}


def read_broken(path, reasons):
    lines = [line.strip() for line in _text(path / "run.log").splitlines() if line.strip()]
    reason = f'signoff reports "{reasons[path.name]}"' if path.name in reasons else "signoff names no reason for it"
    last = f"The last line of its run.log is `{lines[-1]}`." if lines else "Its run.log is empty."
    return f"{reason}. {last}"


def read_group(corner, setting, paths, samples, reasons):
    where = _where(corner, setting)
    if not paths:
        raise RecordError(f"no runs at {where}")
    if sorted(paths) != list(range(1, samples + 1)):
        raise RecordError(f"{where} has {len(paths)} samples numbered {min(paths)} to {max(paths)}, not 1 to {samples}")
    result = []
    for number in sorted(paths):
        path = paths[number]

        # the document states seed n for sample n at every setting, as CI draws it
        seed = read_seed(path / "run.sp")
        if seed != number:
            raise RecordError(f"{path}: sample {number} ran with seed {seed}")
        ran = read_setting(path / "run.sp")
        if ran != setting:
            raise RecordError(f"{path}: the deck ran at setting {ran:g}, not {setting}")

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
    runs = {key: read_group(*key, paths, samples, reasons) for key, paths in found.items()}
    return Record(command, cells, runs)


def ci_repeats(config=CONFIG, deck=DECK):
    """The rows of CI that start the ring with mismatch, with the settings and corners that they run."""
    defaults = SETTING_LINE.findall(_text(deck))
    if not defaults:
        raise RecordError(f"{deck}: no '.param setting=N'")
    rows, files = [], [config]
    while files:
        path = files.pop(0)
        try:
            loaded = tomllib.loads(_text(path))
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        files += [ROOT / loaded["include"]] if "include" in loaded else []
        rows += loaded.get("spec", [])
    repeats = []
    for row in rows:
        if row.get("figure") != "startup.forward" or not row.get("samples"):
            continue
        settings = row.get("at", {}).get("setting", float(defaults[0]))
        settings = [round(float(value)) for value in (settings if isinstance(settings, list) else [settings])]
        repeats.append(Repeat(row["name"], row["samples"], settings, row.get("corners", list(CORNERS))))
    if not repeats:
        raise RecordError(f"{config}: no row judges startup.forward with samples")
    return sorted(repeats, key=lambda repeat: 0 not in repeat.settings)


# summary

def summarize(corner, setting, samples):
    read = [sample for sample in samples if not sample.error]
    forward = [sample for sample in read if sample.forward]
    failed = [sample for sample in read if not sample.forward]
    summary = Summary(corner, setting, samples, forward, failed, [sample for sample in samples if sample.error])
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


def _numbers(count):
    return "sample 1" if count == 1 else "samples 1 and 2" if count == 2 else f"samples 1 to {count}"


def repeat_text(repeat, count):
    settings = _listing([str(setting) for setting in repeat.settings])
    text = (f"{_numbers(min(repeat.samples, count)).capitalize()} at setting{'s' * (len(repeat.settings) > 1)} "
            f"{settings} repeat the runs of CI's row {repeat.row}")
    if set(CORNERS) - set(repeat.corners):
        text += f" at {_listing(repeat.corners)}"
    return text + "."


def summary_row(summary):
    read = summary.largest_reverse is not None
    return [
        summary.corner,
        str(summary.setting),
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


def group_text(summary):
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


def document(record, repeats=None):
    repeats = ci_repeats() if repeats is None else repeats
    summaries = [summarize(corner, setting, samples) for (corner, setting), samples in record.runs.items()]
    count = len(next(iter(record.runs.values())))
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
        f"This record holds {count} start-ups with mismatch at each locked corner and at each of three settings, "
        "failures included. Each is a run of the startup bench (benches/startup.sp) on the whole circuit: a 50 ps "
        "current kick of seeded gaussian height into all sixteen drive nodes, then 40 ns of transient. The bench's "
        "parameter setting chooses the coarse code and vtune, the nominal pair or the one that gives the ring its "
        "lowest or highest frequency.",
        "",
    ]
    lines += _table(
        ["setting", "coarse code", "vtune (V)", "frequency"],
        [[str(setting), str(ringrun.EXTREMES[setting][0]), f"{ringrun.EXTREMES[setting][1]:g}",
          "nominal" if setting == 0 else "lowest" if setting < 0 else "highest"]
         for setting in SETTINGS],
    )
    repeated = " ".join(repeat_text(repeat, count) for repeat in repeats)
    lines += [
        "",
        f"Sample n draws its mismatch and its kick from seed n at every setting. {repeated}",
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
        ["corner", "setting", "forward", "slowest start (ns)", "fastest start (ns)", "largest reverse reading (V)",
         "largest common mode (mV)", "samples not forward", "runs without figures"],
        [summary_row(summary) for summary in summaries],
    )

    for summary in summaries:
        lines += ["", f"## {summary.corner} at setting {summary.setting}", "", " ".join(group_text(summary)), ""]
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
        print(f"{_where(summary.corner, summary.setting)}: forward {row[2]}, slowest {row[3]}, fastest {row[4]}, "
              f"not forward: {row[7]}, without figures: {row[8]}")

    # the record is written with its failed runs, and still fails, because it is not complete
    broken = [f"{_where(summary.corner, summary.setting)} sample {sample.sample}"
              for summary in summaries for sample in summary.broken]
    if broken:
        total = sum(len(summary.samples) for summary in summaries)
        print(f"rtwo.startup_record: {len(broken)} of {total} runs gave no figures ({', '.join(broken)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
