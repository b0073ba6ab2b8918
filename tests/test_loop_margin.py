import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import loop_margin  # noqa: E402
from test_stress import write_raw  # noqa: E402

SCRIPT = ROOT / "benches/loop_margin.py"


def plant(frequency, crossover, pole):
    """Integrator with one extra pole: T = wc / (s (1 + s / wp))."""
    s = 2j * np.pi * frequency
    return 2 * np.pi * crossover / (s * (1 + s / (2 * np.pi * pole)))


def exact_margin(crossover, pole):
    grid = np.logspace(3, 8, 200001)
    magnitude = np.abs(plant(grid, crossover, pole))
    index = np.argmin(np.abs(magnitude - 1.0))
    return 180.0 + np.degrees(np.angle(plant(grid[index], crossover, pole))), grid[index]


def loop_waves(crossover, pole, sign=1.0):
    time = np.arange(0, 46e-6, 2e-9)
    sense = np.full(time.shape, -5.0 + 1e-3)
    rail = np.full(time.shape, -5.0)
    for k, frequency in enumerate(loop_margin.TONES_HZ):
        amplitude = 3e-3 / (1 + k)
        gain = plant(frequency, crossover, pole)
        phase = 0.3 * k
        sense += amplitude * np.sin(2 * np.pi * frequency * time + phase)
        response = -sign * gain * amplitude
        rail += np.abs(response) * np.sin(2 * np.pi * frequency * time + phase + np.angle(response))
    ripple = 2e-3 * np.sin(2 * np.pi * 10e6 * time)
    settling = 0.13 * (time / 46e-6) - 0.05 * (time / 46e-6) ** 2
    rail += settling
    sense += settling
    return {"time": time, "v(vsense)": sense + ripple, "v(vout)": rail + ripple}


def run_script(tmp_path, data, binary=True):
    write_raw(tmp_path / "loop.raw", data, binary)
    return subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "loop.raw")],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("#"):
            key, value = line.split(" = ")
            values[key] = float(value)
    return values


@pytest.mark.parametrize("crossover,pole", [(200e3, 400e3), (120e3, 1.2e6)])
def test_known_loop(tmp_path, crossover, pole):
    result = run_script(tmp_path, loop_waves(crossover, pole))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected_margin, expected_crossover = exact_margin(crossover, pole)
    assert values["phase_margin_deg"] == pytest.approx(expected_margin, abs=4.0)
    assert values["crossover_khz"] == pytest.approx(expected_crossover / 1e3, rel=0.1)


def test_positive_feedback_reads_as_no_margin(tmp_path):
    result = run_script(tmp_path, loop_waves(200e3, 400e3, sign=-1.0))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["phase_margin_deg"] < -90


def test_first_crossing_in_either_order():
    tones = np.array(loop_margin.TONES_HZ)
    falling = np.array([4.0, 2.0, 0.5, 0.3, 0.2, 0.1]) * np.exp(-1j * np.pi / 2)
    margin_low, crossover_low = loop_margin.margin(tones, falling)
    late = np.array([4.0, 3.0, 2.0, 1.5, 0.5, 0.1]) * np.exp(-1j * np.pi / 2)
    margin_high, crossover_high = loop_margin.margin(tones, late)
    assert 100e3 < crossover_low < 150e3
    assert 200e3 < crossover_high < 300e3
    assert margin_low == pytest.approx(90.0) and margin_high == pytest.approx(90.0)


def test_unbracketed_crossover_fails(tmp_path):
    result = run_script(tmp_path, loop_waves(5e6, 50e6))
    assert result.returncode == 1
    assert "phase_margin_deg" not in result.stdout


def test_missing_and_garbled_inputs_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "none.raw")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: two\nValues:\n0 1 2\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(garbled)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    data = loop_waves(200e3, 400e3)
    del data["v(vout)"]
    result = run_script(tmp_path, data)
    assert result.returncode == 1 and "vout" in result.stderr


def test_short_run_fails(tmp_path):
    data = {key: value[:15000] for key, value in loop_waves(200e3, 400e3).items()}
    result = run_script(tmp_path, data)
    assert result.returncode == 1


def test_recrossing_of_unit_gain_fails():
    tones = np.array(loop_margin.TONES_HZ)
    recross = np.array([4.0, 2.0, 0.8, 1.3, 0.5, 0.1]) * np.exp(-1j * np.pi / 2)
    with pytest.raises(loop_margin.LoopError, match="again"):
        loop_margin.margin(tones, recross)
