import tomllib
from pathlib import Path

import pytest

from rtwo import schematic_config

ROOT = Path(__file__).resolve().parent.parent


def test_core_cell_is_taken_out_and_the_rest_kept():
    source = (ROOT / "signoff" / "rtwo.toml").read_text()
    copy = tomllib.loads(schematic_config.schematic_config(source))
    original = tomllib.loads(source)
    assert "rtwo_core" in original["library"]["cells"]
    assert "rtwo_core" not in copy["library"]["cells"]
    assert not any(cell["name"] == "rtwo_core" for cell in copy.get("cell", []))
    for bench in copy["bench"]:
        assert "rtwo_core" not in bench.get("cell", [])
    assert copy["name"] == "rtwo_schematic"
    assert [row["name"] for row in copy["spec"]] == [row["name"] for row in original["spec"]]
    assert [bench["name"] for bench in copy["bench"]] == [bench["name"] for bench in original["bench"]]


def test_configuration_without_the_core_fails():
    source = (ROOT / "signoff" / "rtwo.toml").read_text()
    once = schematic_config.schematic_config(source)
    with pytest.raises(ValueError):
        schematic_config.schematic_config(once)
