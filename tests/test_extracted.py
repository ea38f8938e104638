import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extracted"


def join(flat, schematic, out):
    return subprocess.run([sys.executable, "-m", "rtwo.extracted", str(flat), str(schematic), str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def elements(path):
    """{name: (nodes and model, {parameter: value})} of a written netlist."""
    found = {}
    for line in path.read_text().splitlines():
        if line[:1] in ("X", "C"):
            words = line.split()
            sizes = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = ([word for word in words[1:] if "=" not in word], sizes)
    return found


def numbers(sizes):
    return {key: float(value) for key, value in sizes.items()}


@pytest.fixture
def cell(tmp_path):
    out = tmp_path / "cell.spice"
    result = join(CASES / "fingers.spice", CASES / "cell_ports.spice", out)
    assert result.returncode == 0, result.stderr
    return result, out


def test_four_fingers_in_both_orientations_join(cell):
    # two fingers each way, so the first finger's orientation is kept; X4 shares d and s, so the
    # nets' junctions (1.584 + 0.348 of drain area, 2.28 + 0.348 of source area) are spread by
    # stripes times finger width: drain 2 x 2.4 against 1 x 1.2, source 3 x 2.4 against 1 x 1.2
    _, out = cell
    nodes, sizes = elements(out)["X0"]
    assert nodes == ["d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    expected = {"W": 9.6, "L": 0.15, "nf": 4, "ad": 1.932 * 0.8, "as": 2.628 * 6 / 7, "pd": 14.3 * 0.8, "ps": 19.68 * 6 / 7}
    assert numbers(sizes) == pytest.approx(expected, rel=1e-5)
    assert not {"X1", "X2", "X3"} & elements(out).keys()


def test_orientation_of_most_fingers_and_copies(cell):
    # X5 is turned against X6 and the two copies of X7, so its areas change sides
    _, out = cell
    nodes, sizes = elements(out)["X5"]
    assert nodes[:4] == ["p", "en", "q", "b"]
    expected = {"W": 4, "L": 0.5, "nf": 4, "ad": 1.9, "as": 2.1, "pd": 17, "ps": 19}
    assert numbers(sizes) == pytest.approx(expected, rel=1e-9)


def test_varactor_with_drain_and_source_tied(cell):
    _, out = cell
    nodes, sizes = elements(out)["X9"]
    assert nodes[:4] == ["cb", "line", "cb", "b"]
    expected = {"W": 7.2, "L": 0.5, "nf": 3, "ad": 1.392, "as": 1.392, "pd": 10.76, "ps": 10.76}
    assert numbers(sizes) == pytest.approx(expected, rel=1e-9)


def test_other_gate_is_not_joined(cell):
    _, out = cell
    nodes, sizes = elements(out)["X4"]
    assert nodes[:4] == ["d", "en", "s", "b"]
    assert numbers(sizes) == pytest.approx({"W": 1.2, "L": 0.15, "nf": 1, "ad": 1.932 * 0.2, "as": 2.628 / 7, "pd": 14.3 * 0.2, "ps": 19.68 / 7}, rel=1e-5)


def test_resistors_and_capacitors_are_kept(cell):
    result, out = cell
    found = elements(out)
    assert found["X8"] == (["s", "vdd", "b", "sky130_fd_pr__res_generic_po"], {"w": "5", "l": "3.1"})
    capacitors = {name: nodes for name, (nodes, _) in found.items() if name.startswith("C")}
    assert capacitors == {
        "C0": ["g", "d", "0.26271f"],
        "C1": ["g", "s", "0.43011f"],
        "C2": ["s", "d", "1.66019f"],
        "C3": ["d", "b", "0.09841f"],
        "C4": ["en", "b", "2.5f"],
    }
    assert result.stdout.strip() == "cell: 12 devices before, 5 after, 5 capacitors of 4.951 fF in all"


def test_ports_follow_the_schematic(cell):
    _, out = cell
    text = out.read_text()
    assert ".subckt cell vdd b s g en d q p\n" in text
    assert text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("flat, schematic, message", [
    ("garbled.spice", "lengths_ports.spice", "garbled.spice:3: cannot parse"),
    ("fingers.spice", "cell_extra_port.spice", "lacks the port vss of cell"),
    ("lengths.spice", "lengths_ports.spice", "disagree in l: 0.15, 0.35"),
    ("absent.spice", "cell_ports.spice", "cannot read"),
    ("fingers.spice", "absent.spice", "cannot read"),
])
def test_bad_input_fails(tmp_path, flat, schematic, message):
    out = tmp_path / "out.spice"
    result = join(CASES / flat, CASES / schematic, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def magic(script, folder, **variables):
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=folder, env=os.environ | variables, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def draw(folder):
    gds = folder / "fet4.gds"
    result = magic(CASES / "fet4.tcl", folder, FET4_GDS=str(gds))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return gds


def extract(folder, gds, cell):
    return magic(ROOT / "layout" / "extract.tcl", folder, EXTRACT_GDS=str(gds), EXTRACT_CELL=cell,
                 EXTRACT_DIR=str(folder / "magic"))


def test_magic_extraction_of_a_generator_device(tmp_path):
    result = extract(tmp_path, draw(tmp_path), "fet4")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    flat = tmp_path / "magic" / "fet4.spice"
    fingers = [sizes for name, (_, sizes) in elements(flat).items() if name.startswith("X")]
    assert len(fingers) == 4

    out = tmp_path / "fet4_joined.spice"
    result = join(flat, CASES / "fet4_ports.spice", out)
    assert result.returncode == 0, result.stderr
    assert ".subckt fet4 d g s b\n" in out.read_text()
    transistors = [value for name, value in elements(out).items() if name.startswith("X")]
    assert len(transistors) == 1
    (nodes, sizes), = transistors
    assert sorted(nodes[0:3:2]) == ["d", "s"] and nodes[1:4:2] == ["g", "b"]
    sizes = numbers(sizes)
    assert sizes["W"] == pytest.approx(9.6) and sizes["nf"] == 4 and sizes["L"] == pytest.approx(0.15)
    area = sum(float(finger[key]) for finger in fingers for key in ("ad", "as"))
    assert sizes["ad"] + sizes["as"] == pytest.approx(area)
    assert float(result.stdout.split(" of ")[1].split()[0]) > 1


def test_native_fingers_join_apart_from_thin_ones(tmp_path):
    # four native fingers and two thin ones on the same four nets, drawn by lay::mos
    gds = tmp_path / "native_pair.gds"
    result = magic(CASES / "native_pair.tcl", tmp_path, PAIR_GDS=str(gds), LAYOUT_LIB=str(ROOT / "layout" / "lib.tcl"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    result = extract(tmp_path, gds, "native_pair")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    flat = tmp_path / "magic" / "native_pair.spice"
    fingers = [sizes for name, (_, sizes) in elements(flat).items() if name.startswith("X")]
    assert len(fingers) == 6

    out = tmp_path / "native_pair_joined.spice"
    result = join(flat, CASES / "native_pair_ports.spice", out)
    assert result.returncode == 0, result.stderr
    transistors = {nodes[-1]: (nodes, numbers(sizes)) for name, (nodes, sizes) in elements(out).items()
                   if name.startswith("X")}
    assert sorted(transistors) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_03v3_nvt"]
    for model, width, count in (("sky130_fd_pr__nfet_03v3_nvt", 20.0, 4), ("sky130_fd_pr__nfet_01v8", 6.0, 2)):
        nodes, sizes = transistors[model]
        assert sorted(nodes[0:3:2]) == ["d", "s"] and nodes[1:4:2] == ["g", "b"]
        assert sizes["W"] == pytest.approx(width) and sizes["nf"] == count and sizes["L"] == pytest.approx(0.5)
    area = sum(float(finger[key]) for finger in fingers for key in ("ad", "as"))
    assert sum(sizes["ad"] + sizes["as"] for _, sizes in transistors.values()) == pytest.approx(area)


def test_extraction_of_a_missing_cell_fails(tmp_path):
    result = extract(tmp_path, draw(tmp_path), "absent")
    assert result.returncode != 0
    assert "has no cell absent" in result.stderr


def test_inner_names_become_plain(tmp_path):
    # ngspice's .ic cannot name Magic's a_X_Y# nets, so every inner net gets a plain name
    out = tmp_path / "inner.spice"
    result = join(CASES / "inner_names.spice", CASES / "inner_ports.spice", out)
    assert result.returncode == 0, result.stderr
    found = elements(out)
    assert found["X0"][0][:4] == ["d", "n_a_10_n20_", "s", "b"]
    assert found["X0"][1]["nf"] == "2"
    assert found["X2"][0][:4] == ["n_slice_0_half_0_fine", "g", "n_slice_0_half_0_fine", "b"]
    assert found["X3"][0][:3] == ["n_slice_0_half_0_fine", "g", "b"]
    assert found["C0"][0][:2] == ["n_a_10_n20_", "d"]
    assert found["C1"][0][:2] == ["n_slice_0_half_0_fine", "b"]
    assert "#" not in out.read_text() and "/" not in out.read_text()


def test_renaming_onto_another_net_fails(tmp_path):
    out = tmp_path / "clash.spice"
    result = join(CASES / "inner_clash.spice", CASES / "inner_ports.spice", out)
    assert result.returncode != 0
    assert "would join it to another net" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("holder", ["X0", "X1"])
def test_net_junction_is_shared_by_equal_devices(tmp_path, holder):
    # Magic puts a net's whole diffusion on one device; two equal varactors on that net must read
    # alike whichever of them Magic chose, and the net keeps its total
    empty = "X1" if holder == "X0" else "X0"
    rows = ["* NGSPICE file created from cell_flat.ext - technology: sky130A", "", ".subckt cell_flat"]
    for name, gate in (("X0", "g"), ("X1", "h")):
        area, perimeter = ("40", "100") if name == holder else ("0", "0")
        rows.append(f"{name} f {gate} f b sky130_fd_pr__nfet_01v8 ad={area} pd={perimeter} as=0 ps=0 w=2 l=0.5")
    rows += [".ends", ""]
    flat = tmp_path / "flat.spice"
    flat.write_text("\n".join(rows))
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt pair f g h b\n.ends\n")
    out = tmp_path / "pair.spice"
    result = join(flat, ports, out)
    assert result.returncode == 0, result.stderr
    found = elements(out)
    for name in (holder, empty):
        sizes = numbers(found[name][1])
        # one finger: one drain stripe and one source stripe, so each terminal takes a quarter
        assert sizes["ad"] == pytest.approx(10) and sizes["as"] == pytest.approx(10)
        assert sizes["pd"] == pytest.approx(25) and sizes["ps"] == pytest.approx(25)
