import os
import re
import resource
import subprocess
import sys
from pathlib import Path

VTUNE = [round(0.1 * point, 1) for point in range(2, 17)]
CHORD = 0.1
EVEN_FROM, EVEN_TO = 0.3, 1.2

# Wiring that the first drawn core's straps added to a line node for its single-device fine bank:
# the 43 fF to the fine node and the fine bank's share by gate area (97.5 of 147.9 um2) of the 75 fF
# to vss, both summed from that extracted core. A candidate's wiring scales with its gate area.
REFERENCE = "single"
REFERENCE_AREA_UM2 = 97.5
REFERENCE_WIRING_FF = 43 + 75 * 97.5 / 147.9

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
TRAN_TIME = re.compile(r"^Transient analysis time = (\S+)$", re.M)
BANK_LIST = re.compile(r"(?m)^set banks = \( (.*) \)$")
BLOCK = re.compile(r"(?ms)^\.csparam gate_area_(\w+) = .*?^x\1_vt16 [^\n]*\n")
RERUN_SECONDS = 1800


class BankError(Exception):
    pass


def figures(log):
    """Every 'name = number' line of an ngspice log; a value that is not a number fails."""
    values = {}
    for name, text in FIGURE.findall(log):
        try:
            values[name] = float(text)
        except ValueError:
            raise BankError(f"{name} is not a number: {text!r}") from None
    return values


def candidates(values):
    return [name[len("gate_area_um2_"):] for name in values if name.startswith("gate_area_um2_")]


def curve(values, name):
    """Capacitance at every vtune point, fF; a missing or non-finite point fails."""
    points = []
    for vtune in VTUNE:
        key = f"c_{name}_vt{round(10 * vtune):02d}"
        if key not in values:
            raise BankError(f"{key} was not printed")
        if values[key] != values[key] or abs(values[key]) == float("inf"):
            raise BankError(f"{key} is {values[key]}")
        points.append(values[key])
    return points


def chords(capacitance, vtune=VTUNE):
    """Falling slope of each adjacent chord, fF/V (positive where C falls as vtune rises)."""
    if len(capacitance) != len(vtune) or len(vtune) < 2:
        raise BankError(f"{len(capacitance)} capacitances for {len(vtune)} vtune points")
    return [(capacitance[k] - capacitance[k + 1]) / (vtune[k + 1] - vtune[k]) for k in range(len(vtune) - 1)]


def slope_ratio(capacitance, vtune=VTUNE, start=EVEN_FROM, stop=EVEN_TO):
    """Largest over smallest chord between start and stop; None where a chord there is flat or rising."""
    inside = [
        slope
        for slope, low, high in zip(chords(capacitance, vtune), vtune, vtune[1:])
        if low >= start - 1e-9 and high <= stop + 1e-9
    ]
    if not inside:
        raise BankError(f"no chord between {start} and {stop} V")
    if min(inside) <= 0:
        return None
    return max(inside) / min(inside)


def steepest(capacitance, vtune=VTUNE):
    """Steepest chord, fF/V, and its ratio to the mean slope over the whole sweep."""
    slopes = chords(capacitance, vtune)
    mean = (capacitance[0] - capacitance[-1]) / (vtune[-1] - vtune[0])
    if mean <= 0:
        raise BankError("capacitance does not fall over the sweep")
    return max(slopes), max(slopes) / mean


def rising_chords(capacitance, vtune=VTUNE):
    return sum(slope <= 0 for slope in chords(capacitance, vtune))


def wiring_ff(area_um2):
    return REFERENCE_WIRING_FF * area_um2 / REFERENCE_AREA_UM2


def fixed_per_range(capacitance, area_um2):
    """Fixed capacitance (C at the top of the sweep plus the straps' wiring) per fF of range."""
    span = capacitance[0] - capacitance[-1]
    if span <= 0:
        raise BankError("capacitance does not fall over the sweep")
    return (capacitance[-1] + wiring_ff(area_um2)) / span


def bank_figures(values, name):
    capacitance = curve(values, name)
    area = values[f"gate_area_um2_{name}"]
    quality = [values[f"q_{name}_vt{round(10 * vtune):02d}"] for vtune in VTUNE]
    ratio = slope_ratio(capacitance)
    slope, per_mean = steepest(capacitance)
    return {
        f"range_ff_{name}": capacitance[0] - capacitance[-1],
        f"wiring_ff_{name}": wiring_ff(area),
        f"fixed_per_range_{name}": fixed_per_range(capacitance, area),
        # a flat or rising chord between 0.3 and 1.2 V has no ratio, so 1e6 stands in for it
        f"slope_ratio_{name}": 1e6 if ratio is None else ratio,
        f"steepest_ff_per_v_{name}": slope,
        f"steepest_per_mean_{name}": per_mean,
        f"rising_chords_{name}": rising_chords(capacitance),
        f"q_min_{name}": min(quality),
    }


def transient_seconds(log):
    times = TRAN_TIME.findall(log)
    if len(times) != 1:
        raise BankError(f"{len(times)} transient times in the log")
    return float(times[0])


def alone(deck, name):
    """The deck with every other bank's block taken out and this bank alone in the control's list."""
    listed = BANK_LIST.findall(deck)
    if len(listed) != 1 or name not in listed[0].split():
        raise BankError(f"the deck's control does not list {name} once")
    blocks = BLOCK.findall(deck)
    if sorted(blocks) != sorted(listed[0].split()):
        raise BankError(f"the deck's blocks {blocks} are not the banks {listed[0].split()}")
    text = BLOCK.sub(lambda block: block[0] if block[1] == name else "", deck)
    return BANK_LIST.sub(f"set banks = ( {name} )", text)


def time_candidates(folder, names):
    """Each bank alone in a copy of the run's deck, one after another, one thread each."""
    deck = (folder / "run.sp").read_text()
    seconds = {}
    for name in names:
        path = folder / f"time_{name}.sp"
        path.write_text(alone(deck, name))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=RERUN_SECONDS
        )
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / f"time_{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BankError(f"the timing run of {name} failed")
        simulated = candidates(figures(result.stdout))
        if simulated != [name]:
            raise BankError(f"the timing run of {name} simulated {simulated}")
        seconds[name] = (
            transient_seconds(result.stdout),
            after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
        )
    return seconds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = figures((folder / "run.log").read_text())
    names = candidates(values)
    if REFERENCE not in names:
        raise BankError(f"the reference bank {REFERENCE} was not simulated")
    for name in names:
        for key, value in bank_figures(values, name).items():
            print(f"{key} = {value:.6g}")
    seconds = time_candidates(folder, names)
    for name in names:
        tran, total = seconds[name]
        print(f"cpu_tran_s_{name} = {tran:.4g}")
        print(f"cpu_total_s_{name} = {total:.4g}")
        print(f"cpu_ratio_{name} = {tran / seconds[REFERENCE][0]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BankError, OSError, subprocess.SubprocessError) as error:
        print(f"varactor_bank: {error}", file=sys.stderr)
        sys.exit(1)
