import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner_setup():
    """Corner, header and cells from the environment that signoff sets."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCCD", "SIGNOFF_VREF", "SIGNOFF_ILOAD",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("environment lacks " + ", ".join(missing))
    setup = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vccd": float(os.environ["SIGNOFF_VCCD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "iload": float(os.environ["SIGNOFF_ILOAD"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }
    for key in ("header", "netlist"):
        if not setup[key].is_file():
            raise SimulationError(f"{setup[key]} is missing")
    return setup


def run_deck(setup, name, title, body, minutes=10):
    """Write NAME.sp in the run folder, run ngspice on it and return its figures."""
    deck = setup["dir"] / f"{name}.sp"
    log = setup["dir"] / f"{name}.log"
    lines = [title,
             f".include {setup['header']}",
             f".include {setup['netlist']}",
             body.strip(),
             ".end"]
    deck.write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup["dir"], capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        failed_measure = "meas" in lowered and "failed" in lowered
        if lowered.startswith("error") or "timestep too small" in lowered or failed_measure:
            raise SimulationError(f"{name}: {line.strip()}")
    return figures(result.stdout)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unreadable figure line: {line.strip()}") from error
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source} printed no " + ", ".join(missing))
    return [values[name] for name in names]
