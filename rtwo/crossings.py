"""Benches at the crossed corners of signoff/crossed/rtwo_crossed.toml, and the table of their figures.

`python3 -m rtwo.crossings run [--jobs 8] CONFIG FOLDER` runs every bench at every crossing and writes
FOLDER/results.md; `python3 -m rtwo.crossings table CONFIG FOLDER` writes the table again from the records.
"""
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = ["cell_gain", "varactor_q", "clock_chain", "main", "tune"]
LONGEST_FIRST = ["tune", "main", "clock_chain", "varactor_q", "cell_gain"]
SIGNOFF = ["signoff"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|[-+]?inf"
FIGURE = re.compile(rf"([a-z_]\w*)=((?:{NUMBER})(?:\.\.(?:{NUMBER}))?(?:\(sigma [^)]*\))?|none)", re.IGNORECASE)
NO_FIGURES = "no line 'name = number' was printed"
SHORTENED = re.compile(r" and (\d+) more$")


class RecordError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    status: str
    figures: dict = field(default_factory=dict)
    reason: str = ""


def crossings(config):
    with open(config, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    if not corners:
        raise RecordError(f"{config} has no [[corner]]")
    return corners


def record_paths(folder, bench, corner):
    stem = Path(folder) / f"{bench}.{corner}"
    return stem.with_name(stem.name + ".log"), stem.with_name(stem.name + ".exit")


# runs

def run_logged(command, log):
    """Exit status of a command run from the project's root with its output in log, 127 when it
    cannot start.
    """
    with open(log, "w") as output:
        try:
            return subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT).returncode
        except OSError as error:
            output.write(f"could not start {command[0]}: {error}\n")
            return 127


def run_one(config, folder, bench, corner):
    log, status = record_paths(folder, bench, corner)
    command = SIGNOFF + ["sim", str(config), bench, "--corner", corner, "-j", "1",
                         "--out", str(Path(folder) / "runs" / f"{bench}.{corner}")]
    started = time.monotonic()
    code = run_logged(command, log)
    status.write_text(f"{code}\n")
    print(f"{bench} {corner}: exit status {code}, {time.monotonic() - started:.0f} s", flush=True)


def run_all(config, folder, benches, corners, jobs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("*.log"), *folder.glob("*.exit"), folder / "results.md"]:
        old.unlink(missing_ok=True)

    # the long benches start first, so that no tune run is left to run alone at the end
    rank = {name: index for index, name in enumerate(LONGEST_FIRST)}
    pairs = sorted(((bench, corner) for bench in benches for corner in corners), key=lambda pair: rank.get(pair[0], -1))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda pair: run_one(config, folder, *pair), pairs))


# records

def summary_line(text, bench, corner):
    head = f"{bench} {corner}: "
    found = [row[len(head):].strip() for row in text.splitlines() if row.startswith(head)]
    return found[-1] if found else None


def read_figures(summary, where):
    shortened = SHORTENED.search(summary)
    body = summary[:shortened.start()] if shortened else summary
    figures = {}
    for item in body.split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            raise RecordError(f"{where}: cannot read the figure {item!r}")
        figures[match[1]] = match[2]
    return figures, int(shortened[1]) if shortened else 0


def read_run(folder, bench, corner):
    log, status = record_paths(folder, bench, corner)
    for path in (log, status):
        if not path.is_file():
            raise RecordError(f"no record of {bench} at {corner}: {path} is missing")
    word = status.read_text().strip()
    if not re.fullmatch(r"-?\d+", word):
        raise RecordError(f"{status}: {word!r} is not an exit status")
    code = int(word)
    text = log.read_text()
    summary = summary_line(text, bench, corner)

    if code != 0:
        lines = [row.strip() for row in text.splitlines() if row.strip()]
        reason = summary or (lines[-1] if lines else "no output")
        return Run(bench, corner, "failed", reason=f"{reason} (exit status {code})")
    if summary is None:
        raise RecordError(f"{log}: exit status 0, but no line for {bench} at {corner}")
    if summary == NO_FIGURES:
        return Run(bench, corner, "failed", reason="the bench printed no figure")
    figures, hidden = read_figures(summary, log)
    if hidden:
        return Run(bench, corner, "incomplete", figures, f"signoff printed {len(figures)} figures and left out {hidden}")
    return Run(bench, corner, "ok", figures)


# table

def cell(text):
    return str(text).replace("|", r"\|")


def describe(corner):
    wiring = f"{corner['res']}, {corner['cap']}" if "res" in corner or "cap" in corner else "nominal"
    scale = corner.get("params", {}).get("wire_cap_scale", "")
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", wiring, f"{scale}"]


def table(config, folder, benches, names=None):
    corners = [corner for corner in crossings(config) if names is None or corner["name"] in names]
    if names is not None and len(corners) != len(names):
        known = {corner["name"] for corner in corners}
        raise RecordError(f"{config} has no corner {', '.join(name for name in names if name not in known)}")
    columns = [corner["name"] for corner in corners]
    runs = {(bench, name): read_run(folder, bench, name) for bench in benches for name in columns}

    lines = [
        "# Crossed corners",
        "",
        f"Every bench below ran once at each crossing with `signoff sim {config} BENCH --corner CROSSING`.",
        "The figures are those that signoff printed, to five significant digits.",
        "",
        "| crossing | process | vdd (V) | temp (C) | res, cap | wire_cap_scale |",
        "|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(describe(corner)) + " |" for corner in corners]

    for bench in benches:
        names_seen = list(dict.fromkeys(name for column in columns for name in runs[bench, column].figures))
        lines += ["", f"## {bench}", "", "| figure | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
        lines.append("| run | " + " | ".join(runs[bench, column].status for column in columns) + " |")
        for name in names_seen:
            values = []
            for column in columns:
                run = runs[bench, column]
                values.append(run.figures.get(name, "not printed" if run.status == "ok" else ""))
            lines.append(f"| {name} | " + " | ".join(cell(value) for value in values) + " |")

    failed = [run for run in runs.values() if run.status != "ok"]
    lines += ["", "## Failed runs", ""]
    if failed:
        lines += ["| bench | crossing | status | reason |", "|---|---|---|---|"]
        lines += [f"| {run.bench} | {run.corner} | {run.status} | {cell(run.reason)} |" for run in failed]
    else:
        lines.append(f"All {len(runs)} runs gave their figures.")
    return "\n".join(lines) + "\n", list(runs.values())


def write_table(config, folder, benches, names=None):
    """Writes FOLDER/results.md. Returns 1 when any run failed; a missing or unreadable record raises."""
    target = Path(folder) / "results.md"
    target.unlink(missing_ok=True)
    text, runs = table(config, folder, benches, names)
    target.write_text(text)
    failed = [run for run in runs if run.status != "ok"]
    print(f"{target}: {len(runs) - len(failed)} of {len(runs)} runs gave their figures")
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rtwo.crossings")
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("config", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", help="crossings to take, with commas between them (default: all)")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    names = args.corners.split(",") if args.corners else None

    try:
        known = [corner["name"] for corner in crossings(args.config)]
        if unknown := [name for name in names or [] if name not in known]:
            raise RecordError(f"{args.config} has no corner {', '.join(unknown)}")
        if args.action == "run":
            jobs = max(1, min(args.jobs, len(os.sched_getaffinity(0))))
            run_all(args.config.resolve(), args.folder.resolve(), benches, names or known, jobs)
        return write_table(args.config, args.folder, benches, names)
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rtwo.crossings: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
