import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from rtwo import crossings

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
CROSSED = ROOT / "signoff" / "crossed" / "rtwo_crossed.toml"


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "crossings"
    shutil.copytree(CASE, folder)
    return folder


def table_rows(text, heading):
    part = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for row in part.splitlines():
        if row.startswith("| ") and not row.startswith("|---"):
            cells = [cell.strip() for cell in row.strip("|").split(" | ")]
            rows[cells[0]] = cells[1:]
    return rows


# crossed configuration

def test_crossed_configuration_follows_rtwo():
    crossed, main = load(CROSSED), load(ROOT / "signoff" / "rtwo.toml")
    limits = load(ROOT / main["include"])
    assert crossed["library"] == main["library"]
    assert crossed["cell"] == main["cell"]
    assert crossed["spice"] == main["spice"]
    assert crossed["bench"] == main["bench"]
    for key in ("kind", "kit", "models"):
        assert crossed[key] == limits[key]
    assert set(crossings.BENCHES) <= {bench["name"] for bench in crossed["bench"]}


def test_crossings_lie_inside_the_locked_ranges():
    locked = load(ROOT / "signoff" / "rtwo.limits.toml")["corner"]
    corners = load(CROSSED)["corner"]
    names = [corner["name"] for corner in corners]
    assert len(set(names)) == len(names)
    assert not set(names) & {corner["name"] for corner in locked}

    vdd = [corner["vdd"] for corner in locked]
    temp = [corner["temp"] for corner in locked]
    scale = {corner.get("cap"): corner["params"]["wire_cap_scale"] for corner in locked}
    settings = {(c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap")) for c in locked}
    for corner in corners:
        assert min(vdd) <= corner["vdd"] <= max(vdd)
        assert min(temp) <= corner["temp"] <= max(temp)
        assert corner.get("res") == corner.get("cap")
        assert corner["params"]["wire_cap_scale"] == scale[corner.get("cap")]
        assert (corner["process"], corner["vdd"], corner["temp"], corner.get("res"), corner.get("cap")) not in settings


def test_ci_does_not_run_the_crossings():
    assert CROSSED not in set((ROOT / "signoff").glob("*.toml"))


# table

def test_table_from_records(records):
    text, runs = crossings.table(records / "crossed.toml", records, ["cell_gain", "main"])
    status = {(run.bench, run.corner): run.status for run in runs}
    assert status == {
        ("cell_gain", "sf_cold_1v89"): "ok", ("cell_gain", "ss_cold_rc_low"): "ok",
        ("main", "sf_cold_1v89"): "ok", ("main", "ss_cold_rc_low"): "failed",
    }

    gain = table_rows(text, "cell_gain")
    assert gain["figure"] == ["sf_cold_1v89", "ss_cold_rc_low"]
    assert gain["forward_small"] == ["1.7162", "1.5489"]
    assert gain["reverse_max"] == ["1.3182", "none"]
    assert gain["common_max"] == ["-0.38176", "not printed"]

    main = table_rows(text, "main")
    assert main["run"] == ["ok", "failed"]
    assert main["f_ghz"] == ["2.4312", ""]
    assert main["div_duty_pct"] == ["49.87..50.11", ""]

    failed = table_rows(text, "Failed runs")
    assert failed["main"][0] == "ss_cold_rc_low"
    assert "Timestep too small" in failed["main"][2] and "exit status 1" in failed["main"][2]
    assert "| ss_cold_rc_low | ss | 1.71 | 0 | low, low | 0.88 |" in text
    assert "| sf_cold_1v89 | sf | 1.89 | 0 | nominal | 1.0 |" in text


def test_a_failed_run_makes_the_table_fail(records):
    assert crossings.main(["table", str(records / "crossed.toml"), str(records), "--benches", "cell_gain,main"]) == 1
    assert "| run | ok | failed |" in (records / "results.md").read_text()
    assert crossings.main(["table", str(records / "crossed.toml"), str(records), "--benches", "cell_gain"]) == 0


def test_missing_record_fails(records):
    (records / "results.md").write_text("old table\n")
    (records / "cell_gain.ss_cold_rc_low.exit").unlink()
    with pytest.raises(crossings.RecordError, match="missing"):
        crossings.table(records / "crossed.toml", records, ["cell_gain"])
    assert crossings.main(["table", str(records / "crossed.toml"), str(records), "--benches", "cell_gain"]) == 2
    assert not (records / "results.md").exists()


def test_unknown_crossing_fails(records):
    assert crossings.main(["table", str(records / "crossed.toml"), str(records), "--corners", "tt"]) == 2


@pytest.mark.parametrize("name, text", [
    ("cell_gain.sf_cold_1v89.exit", "killed\n"),
    ("cell_gain.sf_cold_1v89.exit", ""),
    ("cell_gain.sf_cold_1v89.log", "Not a sign-off.\n"),
    ("cell_gain.sf_cold_1v89.log", "cell_gain sf_cold_1v89: forward_small 1.7162, reverse_max=1.3\n"),
    ("cell_gain.sf_cold_1v89.log", "cell_gain sf_cold_1v89: forward_small=1.71.62\n"),
])
def test_garbled_record_fails(records, name, text):
    (records / name).write_text(text)
    with pytest.raises(crossings.RecordError):
        crossings.table(records / "crossed.toml", records, ["cell_gain"])


def test_shortened_summary_is_incomplete(records):
    (records / "cell_gain.sf_cold_1v89.log").write_text("cell_gain sf_cold_1v89: forward_small=1.7, reverse_max=1.3 and 4 more\n")
    run = crossings.read_run(records, "cell_gain", "sf_cold_1v89")
    assert run.status == "incomplete"
    assert run.figures == {"forward_small": "1.7", "reverse_max": "1.3"}


def test_bench_that_printed_nothing_failed(records):
    (records / "cell_gain.sf_cold_1v89.log").write_text("cell_gain sf_cold_1v89: no line 'name = number' was printed\n")
    assert crossings.read_run(records, "cell_gain", "sf_cold_1v89").status == "failed"


# runs

def test_every_run_is_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SIGNOFF", [sys.executable, str(CASE / "fake_signoff.py")])
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "tune.sf_cold_1v89.log").write_text("an earlier run\n")
    crossings.run_all(CASE / "crossed.toml", folder, ["cell_gain", "main"], ["sf_cold_1v89", "ss_cold_rc_low"], 2)
    assert sorted(path.name for path in folder.glob("*.exit")) == [
        "cell_gain.sf_cold_1v89.exit", "cell_gain.ss_cold_rc_low.exit", "main.sf_cold_1v89.exit", "main.ss_cold_rc_low.exit",
    ]
    assert not (folder / "tune.sf_cold_1v89.log").exists()
    _, runs = crossings.table(CASE / "crossed.toml", folder, ["cell_gain", "main"])
    assert {(run.bench, run.status) for run in runs} == {("cell_gain", "ok"), ("main", "failed")}
    assert len(runs) == 4


def test_a_command_that_cannot_start_is_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SIGNOFF", [str(tmp_path / "no_such_signoff")])
    crossings.run_all(CASE / "crossed.toml", tmp_path, ["cell_gain"], ["sf_cold_1v89"], 1)
    run = crossings.read_run(tmp_path, "cell_gain", "sf_cold_1v89")
    assert run.status == "failed" and "exit status 127" in run.reason
