import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stress  # noqa: E402

LISTING = (ROOT / "tests/cases/stress_listing.txt").read_text()


def write_raw(path, waves, binary=True):
    names = ["time"] + list(waves.keys())[1:]
    columns = list(waves.values())
    points = len(columns[0])
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    head = ("\n".join(lines) + "\n").encode()
    if binary:
        body = b"".join(struct.pack(f"<{len(columns)}d", *row) for row in zip(*columns))
        path.write_bytes(head + b"Binary:\n" + body)
    else:
        rows = []
        for index, row in enumerate(zip(*columns)):
            rows.append(f" {index}\t" + "\n\t".join(repr(float(x)) for x in row))
        path.write_bytes(head + b"Values:\n" + ("\n".join(rows) + "\n").encode())


def waves(a_offset=0.0, pw_offset=0.0):
    time = np.linspace(0, 1e-6, 11)
    out = np.full(11, -5.0)
    a = out + a_offset
    g = out + np.where(np.arange(11) == 4, 4.0, 0.0)     # 4 V gate pulse at 0.4 us
    pw = out + pw_offset
    return {"time": time, "v(a)": a, "v(g)": g, "v(out)": out, "v(pw)": pw,
            "v(vpump)": np.full(11, 1.9), "v(pg)": np.full(11, 1.0), "v(vdd)": np.full(11, 3.6)}


def run(tmp_path, data, binary=True):
    write_raw(tmp_path / "stress.raw", data, binary)
    mosfets, diodes = stress.parse_listing(LISTING)
    return stress.stress(mosfets, diodes, stress.read_raw(tmp_path / "stress.raw"))


def test_parse_kinds():
    mosfets, diodes = stress.parse_listing(LISTING)
    assert [m["kind"] for m in mosfets] == ["n", "p"]
    assert mosfets[0]["b"] == "pw"
    assert sorted(d["kind"] for d in diodes) == ["ps2dn", "pw2dn"]


@pytest.mark.parametrize("binary", [True, False])
def test_known_answer(tmp_path, binary):
    worst = run(tmp_path, waves(a_offset=2.0), binary)
    # the NMOS gate pulse is 4 V above its source, the PMOS sees 2.6 V
    assert worst["gate_v"][0] == pytest.approx(4.0)
    assert worst["gate_v"][2] == pytest.approx(0.4e-6)
    # drain 2 V above source, p-well 5 V below the deep n-well at GND
    assert worst["drain_v"][0] == pytest.approx(2.0)
    assert worst["dnw_v"][0] == pytest.approx(5.0)
    assert worst["forward_v"][0] == 0.0


def test_forward_bias_sign(tmp_path):
    # p-well 0.3 V above the flying node: forward
    worst = run(tmp_path, waves(a_offset=-0.3, pw_offset=0.0))
    assert worst["forward_v"][0] == pytest.approx(0.3)
    assert "moa" in worst["forward_v"][1]
    # p-well 0.3 V below every n+ node: reverse, printed as 0
    worst = run(tmp_path, waves(a_offset=0.0, pw_offset=-0.3))
    assert worst["forward_v"][0] == 0.0


def test_worst_in_both_orders(tmp_path):
    data = waves()
    data["v(pg)"] = np.full(11, -1.5)   # PMOS gate 5.1 V below its source
    first = run(tmp_path, data)
    assert first["gate_v"][0] == pytest.approx(5.1)
    assert "xmp" in first["gate_v"][1]
    swapped = LISTING.replace("2560 :", "2599 :").splitlines()
    swapped = "\n".join(swapped[:3] + swapped[4:5] + swapped[3:4] + swapped[5:])
    mosfets, diodes = stress.parse_listing(swapped)
    assert mosfets[0]["kind"] == "p"
    second = stress.stress(mosfets, diodes, stress.read_raw(tmp_path / "stress.raw"))
    assert second["gate_v"][:2] == first["gate_v"][:2]


def test_missing_and_garbled_inputs_fail(tmp_path):
    script = str(ROOT / "benches/stress.py")
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    missing = subprocess.run([sys.executable, script, "--listing", str(listing),
                              "--raw", str(tmp_path / "none.raw")], capture_output=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: three\nBinary:\n" + b"\0" * 64)
    result = subprocess.run([sys.executable, script, "--listing", str(listing),
                             "--raw", str(garbled)], capture_output=True)
    assert result.returncode != 0 and b"garbled" in result.stderr
    short = tmp_path / "short.raw"
    write_raw(short, waves())
    short.write_bytes(short.read_bytes()[:-40])
    result = subprocess.run([sys.executable, script, "--listing", str(listing),
                             "--raw", str(short)], capture_output=True)
    assert result.returncode != 0


def test_missing_node_fails(tmp_path):
    data = waves()
    del data["v(pw)"]
    with pytest.raises(stress.StressError):
        run(tmp_path, data)


def test_listing_without_diodes_fails(tmp_path):
    listing = "\n".join(l for l in LISTING.splitlines() if "diode" not in l)
    mosfets, diodes = stress.parse_listing(listing)
    write_raw(tmp_path / "stress.raw", waves())
    with pytest.raises(stress.StressError):
        stress.stress(mosfets, diodes, stress.read_raw(tmp_path / "stress.raw"))


TWO_WELLS = """\t* two wells

  100 : m.xdut.xs.xma.msky130_fd_pr__nfet_g5v0d10v5 da ga sa pwa xdut.xs.xma:nhv_model l= 5.0e-01 w= 2.0e+00
  101 : m.xdut.xs.xmb.msky130_fd_pr__nfet_g5v0d10v5 db gb sb pwb xdut.xs.xmb:nhv_model l= 5.0e-01 w= 2.0e+00
  102 : d.xdut.xs.xda.dsky130_fd_pr__model__parasitic__diode_pw2dn pwa 0 diodeint area= 1.0e+02
  103 : d.xdut.xs.xdb.dsky130_fd_pr__model__parasitic__diode_pw2dn pwb 0 diodeint area= 1.0e+02
  104 : .end
"""


def two_well_waves(drain, well, forward):
    """Device a or b takes the worst drain_v, dnw_v and forward_v as named."""
    time = np.linspace(0, 1e-6, 11)
    flat = lambda value: np.full(11, value)
    level = {"a": {}, "b": {}}
    for tag in "ab":
        level[tag] = {"d": -3.0, "g": -3.0, "s": -3.0, "pw": -3.0}
    level[drain]["d"] += 4.0 if drain == "a" else 3.0
    level["a" if drain == "b" else "b"]["d"] += 2.0
    level[well]["pw"] = -6.0 if well == "a" else -5.5
    other = "a" if well == "b" else "b"
    level[other]["pw"] = -4.5
    # forward: the named well above its source, the other well below every node
    level[forward]["s"] = level[forward]["pw"] - (0.4 if forward == "a" else 0.3)
    data = {"time": time}
    for tag in "ab":
        for key, name in (("d", "d"), ("g", "g"), ("s", "s"), ("pw", "pw")):
            data[f"v({name}{tag})"] = flat(level[tag][key])
    return data


def two_well_run(tmp_path, data, swapped):
    lines = TWO_WELLS.splitlines()
    if swapped:
        lines = lines[:2] + [lines[3], lines[2], lines[5], lines[4]] + lines[6:]
    write_raw(tmp_path / "stress.raw", data)
    mosfets, diodes = stress.parse_listing("\n".join(lines))
    return stress.stress(mosfets, diodes, stress.read_raw(tmp_path / "stress.raw"))


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("winner", ["a", "b"])
def test_drain_dnw_forward_worst_in_both_orders(tmp_path, swapped, winner):
    loser = "b" if winner == "a" else "a"
    worst = two_well_run(tmp_path, two_well_waves(winner, winner, winner), swapped)
    assert worst["drain_v"][1].endswith(f"xm{winner}.msky130_fd_pr__nfet_g5v0d10v5")
    assert worst["dnw_v"][1].startswith(f"d.xdut.xs.xd{winner}")
    assert worst["forward_v"][1].endswith(f"xm{winner}.msky130_fd_pr__nfet_g5v0d10v5")
    assert worst["forward_v"][0] == pytest.approx(0.4 if winner == "a" else 0.3)
    worst = two_well_run(tmp_path, two_well_waves(loser, loser, loser), swapped)
    assert worst["drain_v"][1].endswith(f"xm{loser}.msky130_fd_pr__nfet_g5v0d10v5")


def test_isolated_nmos_without_diode_fails(tmp_path):
    lines = [l for l in TWO_WELLS.splitlines() if "xdb" not in l]
    write_raw(tmp_path / "stress.raw", two_well_waves("a", "a", "a"))
    mosfets, diodes = stress.parse_listing("\n".join(lines))
    with pytest.raises(stress.StressError, match="no pw2dn diode"):
        stress.stress(mosfets, diodes, stress.read_raw(tmp_path / "stress.raw"))
