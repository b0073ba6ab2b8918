import pathlib
import re
import sys

root = pathlib.Path(__file__).resolve().parent.parent
sources = [root / "build/netlist/driver.spice", root / "build/netlist/stage.spice", root / "spice/pumpcore.spice"]
target = root / "build/layout/pumpcore_ref.spice"

# estimated wire loads and well diodes exist only in the schematic
def dropped(line):
    return bool(re.match(r"cw\d+\s", line, re.IGNORECASE)) or "parasitic__diode" in line

lines = []
for source in sources:
    if not source.exists():
        sys.exit(f"{source} is missing: run make netlist")
    skip = False
    for line in source.read_text().splitlines():
        if line.startswith("+"):
            if not skip:
                lines.append(line)
            continue
        skip = dropped(line)
        if not skip:
            lines.append(line)
    lines.append("")

target.parent.mkdir(parents=True, exist_ok=True)
target.write_text("\n".join(lines))
