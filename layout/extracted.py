import argparse
import pathlib
import sys

root = pathlib.Path(__file__).resolve().parent.parent
layout = root / "build/layout"
schematics = {
    "stage": root / "build/netlist/stage.spice",
    "driver": root / "build/netlist/driver.spice",
    "pumpcore": root / "spice/pumpcore.spice",
}
models = {
    "pw2dn": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn",
}

# at a drawn well's area the kit's pw2dn stops a transient on a time step too small
# within a few nanoseconds, so the p-well diodes keep a 0.01 um2 token with the drawn
# perimeter, and the bottom of the well becomes a capacitor at the junction's value
# for 2 V of reverse bias
parser = argparse.ArgumentParser()
parser.add_argument("--drawn-area", action="store_true", help="p-well diodes at their drawn area")
parser.add_argument("--bottom-ff-per-um2", type=float, default=0.23)
args = parser.parse_args()


def read(path):
    if not path.exists():
        sys.exit(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ports(cell):
    for line in read(schematics[cell]):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    sys.exit(f"no subcircuit {cell} in {schematics[cell]}")


def instances(cell):
    found = []
    for line in read(schematics[cell]):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in ("stage", "driver"):
            found.append((words[0], words[-1], words[1:-1]))
    return found


wells = {}
for line in (layout / "wells.txt").read_text().split("\n"):
    if line.strip():
        cell, kind, net, area, perim = line.split()
        wells.setdefault(cell, []).append((kind, net, float(area), float(perim)))


def diodes(cell, prefix="", nets=None):
    lines = []
    for kind, net, area, perim in wells[cell]:
        node = nets.get(net, prefix + net) if nets is not None else net
        name = f"XD{prefix}{kind}_{net}"
        if kind == "pw2dn" and not args.drawn_area:
            lines.append(f"{name} {node} GND {models[kind]} area=0.01 perim={perim:.3f}")
            lines.append(f"CD{prefix}{kind}_{net} {node} GND {area * args.bottom_ff_per_um2:.2f}f")
        else:
            lines.append(f"{name} {node} GND {models[kind]} area={area:.3f} perim={perim:.3f}")
    return lines


def write(cell):
    body = read(layout / f"{cell}_pex.spice")
    order = ports(cell)
    out = []
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            drawn = words[2:]
            if sorted(drawn) != sorted(order):
                sys.exit(f"{cell}: drawn ports {drawn} differ from the schematic's {order}")
            out.append(f".subckt {cell} {' '.join(order)}")
            continue
        if words and words[0].lower() == ".ends":
            if cell == "pumpcore":
                for name, sub, nodes in instances(cell):
                    connections = dict(zip(ports(sub), nodes))
                    out.extend(diodes(sub, name + "/", connections))
            else:
                out.extend(diodes(cell))
        out.append(line)
    flat = [line if line.startswith("*") else line.replace("/", "_") for line in out]
    target = layout / f"{cell}_extracted.spice"
    target.write_text("\n".join(flat) + "\n")
    return target


for cell in ("stage", "driver", "pumpcore"):
    print(write(cell))
