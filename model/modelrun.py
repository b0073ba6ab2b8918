import subprocess
from pathlib import Path

import numpy as np

from extract import ExtractionError

MODEL_DIR = Path(__file__).resolve().parent
COLUMNS = ["time_us", "en", "vdd", "vout", "vpump", "run", "pg", "fb"]


def write_params(path, params):
    """Parameter overrides for negpump_model, one per line, in the order given."""
    lines = [f"    .{name}({value:.6g})" for name, value in params.items()]
    Path(path).write_text(",\n".join(lines) + "\n")


def run_model(folder, params_file=None, record="tran", plusargs=(), minutes=10):
    """Compile the model with its bench and run one record; returns the trace as a dict of arrays."""
    folder = Path(folder)
    binary = folder / f"negpump_{record}.vvp"
    trace = folder / f"model_{record}.txt"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    if params_file is not None:
        command += ["-DNEGPUMP_PARAMS", "-I", str(Path(params_file).resolve().parent)]
    command += [str(MODEL_DIR / "negpump.sv"), str(MODEL_DIR / "negpump_bench.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise ExtractionError("iverilog: " + (result.stderr.strip() or f"exit {result.returncode}"))
    trace.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+record={record}", f"+trace={trace}", *plusargs],
                            capture_output=True, text=True, timeout=60 * minutes)
    (folder / f"model_{record}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise ExtractionError(f"the model's {record} run did not finish: exit {result.returncode}")
    return read_trace(trace)


def read_trace(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise ExtractionError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise ExtractionError(f"{path}: values that are not finite")
    return {name: table[:, i] for i, name in enumerate(COLUMNS)}
