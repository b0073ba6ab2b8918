#!/usr/bin/env python3
"""Device stress of a transient: gate_v, drain_v, dnw_v and forward_v.

Reads the flattened netlist that ngspice lists (`listing e`) and the node
voltages it writes (`write stress.raw`), both in $SIGNOFF_DIR or given on the
command line.  With --saves it writes the .save lines for every device node.
"""

import argparse
import os
import re
import sys

import numpy as np


class StressError(Exception):
    pass


# flattened netlist

LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")


def parse_listing(text):
    """Return (mosfets, diodes) from an expanded ngspice listing."""
    mosfets = []
    diodes = []
    for raw_line in text.splitlines():
        match = LINE.match(raw_line)
        if not match:
            continue
        name, rest = match.group(1).lower(), match.group(2).split()
        if name.startswith("m.") or (name.startswith("m") and "." not in name):
            if len(rest) < 5:
                raise StressError(f"short MOS line: {raw_line.strip()}")
            kind = device_kind(name, rest[4])
            mosfets.append({"name": name, "kind": kind,
                            "d": rest[0].lower(), "g": rest[1].lower(),
                            "s": rest[2].lower(), "b": rest[3].lower()})
        elif name.startswith("d"):
            text = " ".join([name] + rest[:3]).lower()
            if "pw2dn" in text or "ps2dn" in text:
                if len(rest) < 3:
                    raise StressError(f"short diode line: {raw_line.strip()}")
                kind = "pw2dn" if "pw2dn" in text else "ps2dn"
                diodes.append({"name": name, "kind": kind,
                               "a": rest[0].lower(), "c": rest[1].lower()})
    if not mosfets:
        raise StressError("no MOS device in the listing")
    return mosfets, diodes


def device_kind(name, model):
    text = (name + " " + model).lower()
    if "pfet" in text or "phv" in text or "pmos" in text:
        return "p"
    if "nfet" in text or "nhv" in text or "nmos" in text:
        return "n"
    raise StressError(f"cannot tell the polarity of {name}")


# ngspice raw file

def read_raw(path):
    """Return {vector name: array} from an ngspice raw file (binary or ascii)."""
    with open(path, "rb") as handle:
        data = handle.read()
    header_end = None
    for marker in (b"Binary:\n", b"Values:\n"):
        index = data.find(marker)
        if index >= 0:
            header_end = (index, marker)
            break
    if header_end is None:
        raise StressError(f"{path}: no data section")
    index, marker = header_end
    header = data[:index].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: garbled header")
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data, expected a transient")
    if len(names) != count or count < 2 or points < 2:
        raise StressError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = data[index + len(marker):]
    if marker == b"Binary:\n":
        needed = 8 * count * points
        if len(body) < needed:
            raise StressError(f"{path}: {len(body)} bytes of data, {needed} expected")
        values = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    else:
        numbers = body.decode("ascii", "replace").split()
        rows = []
        position = 0
        try:
            for _ in range(points):
                position += 1
                rows.append([float(x) for x in numbers[position:position + count]])
                position += count
        except ValueError:
            raise StressError(f"{path}: garbled values")
        values = np.array(rows)
        if values.shape != (points, count):
            raise StressError(f"{path}: short ascii data")
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: values that are not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def voltage(vectors, node, length):
    if node in ("0", "gnd!"):
        return np.zeros(length)
    key = f"v({node})"
    if key in vectors:
        return vectors[key]
    if node in vectors:
        return vectors[node]
    raise StressError(f"node {node} was not saved")


# figures

def stress(mosfets, diodes, vectors):
    """Largest stresses over the whole run, each as (value, device, time)."""
    if "time" not in vectors:
        raise StressError("no time vector")
    time = vectors["time"]
    length = len(time)
    node = lambda n: voltage(vectors, n, length)
    wells = {d["a"] for d in diodes if d["kind"] == "pw2dn"}
    worst = {key: (-np.inf, "", 0.0) for key in ("gate_v", "drain_v", "dnw_v", "forward_v")}

    def keep(key, wave, device):
        index = int(np.argmax(wave))
        if wave[index] > worst[key][0]:
            worst[key] = (float(wave[index]), device, float(time[index]))

    # an NMOS whose body is not the substrate sits in an isolated p-well, and a
    # well without its diode would drop out of forward_v and dnw_v unseen
    for mos in mosfets:
        if mos["kind"] == "n" and mos["b"] not in ("0", "gnd!") and mos["b"] not in wells:
            raise StressError(f"{mos['name']} has its body on {mos['b']}, a p-well with no pw2dn diode")

    for mos in mosfets:
        vd, vg, vs, vb = node(mos["d"]), node(mos["g"]), node(mos["s"]), node(mos["b"])
        keep("gate_v", np.maximum.reduce([abs(vg - vs), abs(vg - vd), abs(vg - vb)]), mos["name"])
        sign = 1.0 if mos["kind"] == "n" else -1.0
        reverse = np.maximum(sign * (vd - vb), sign * (vs - vb))
        keep("drain_v", np.maximum(abs(vd - vs), reverse), mos["name"])
        if mos["kind"] == "n" and mos["b"] in wells:
            keep("forward_v", np.maximum(vb - vd, vb - vs), mos["name"])
    for diode in diodes:
        va, vc = node(diode["a"]), node(diode["c"])
        keep("dnw_v", vc - va, diode["name"])
        keep("forward_v", va - vc, diode["name"])

    if not diodes:
        raise StressError("no p-well or deep n-well diode in the listing")
    value, device, at = worst["forward_v"]
    worst["forward_v"] = (max(value, 0.0), device if value > 0 else "", at)
    return worst


def save_lines(mosfets, diodes):
    nodes = set()
    for mos in mosfets:
        nodes.update((mos["d"], mos["g"], mos["s"], mos["b"]))
    for diode in diodes:
        nodes.update((diode["a"], diode["c"]))
    nodes.discard("0")
    return [f".save v({n})" for n in sorted(nodes)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--listing", help="expanded listing (default $SIGNOFF_DIR/listing.txt)")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/stress.raw)")
    parser.add_argument("--saves", action="store_true", help="print .save lines and stop")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    listing = args.listing or os.path.join(folder, "listing.txt")
    try:
        with open(listing) as handle:
            mosfets, diodes = parse_listing(handle.read())
        if args.saves:
            print("\n".join(save_lines(mosfets, diodes)))
            return 0
        vectors = read_raw(args.raw or os.path.join(folder, "stress.raw"))
        worst = stress(mosfets, diodes, vectors)
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for key in ("gate_v", "drain_v", "dnw_v", "forward_v"):
        value, device, at = worst[key]
        print(f"{key} = {value:.4f}")
        if device:
            print(f"# {key} worst at {device}, {at * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
