"""A copy of a sign-off configuration with the drawn core taken out, so that every bench
simulates rtwo_core from its schematic for comparison with the extracted runs.

`python3 -m rtwo.schematic_config signoff/rtwo.toml build/rtwo_schematic.toml`
"""
import re
import sys
from pathlib import Path

CORE = "rtwo_core"


def schematic_config(text):
    cell = re.compile(r'^\[\[cell\]\]\n(?:(?!\[).*\n)*?name = "' + CORE + r'"\n(?:(?!\[).*\n)*', re.MULTILINE)
    found = cell.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one [[cell]] entry for {CORE}, found {len(found)}")
    text = cell.sub("", text)
    listed = f', "{CORE}"]'
    if listed not in text:
        raise ValueError(f"{CORE} is not listed in the configuration's cells")
    text = text.replace(listed, "]")
    return text.replace('include = "signoff/rtwo.limits.toml"\n',
                        'include = "signoff/rtwo.limits.toml"\nname = "rtwo_schematic"\n', 1)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = schematic_config(source.read_text())
    except (OSError, ValueError) as error:
        print(f"rtwo.schematic_config: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
