import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import modelrun  # noqa: E402
import records  # noqa: E402
import extract  # noqa: E402
from extract import ExtractionError  # noqa: E402


def settling_trace(pulses, step_us=0.05):
    """EN pulses (rise, fall, settle time); VOUT jumps into the band at rise + settle."""
    stop = max(fall for _, fall, _ in pulses) + 5.0
    time_us = np.arange(0, stop, step_us)
    en = np.zeros(time_us.size)
    vout = np.zeros(time_us.size)
    for rise, fall, settle in pulses:
        on = (time_us >= rise) & (time_us < fall)
        en[on] = 1
        vout[on] = -4.0
        vout[on & (time_us >= rise + settle)] = -5.05
    zeros = np.zeros(time_us.size)
    return {"time_us": time_us, "en": en, "vdd": zeros + 3.3, "vout": vout, "vpump": zeros, "run": en}


@pytest.mark.parametrize("pulses", [[(2, 30, 5.0), (40, 70, 12.0)], [(2, 30, 12.0), (40, 70, 5.0)]])
def test_slowest_regulation_in_either_order(pulses):
    figures, times = records.entoggle_figures(settling_trace(pulses))
    assert figures["regulation_us_max"] == pytest.approx(12.0, abs=0.06)
    assert figures["regulation_us_min"] == pytest.approx(5.0, abs=0.06)
    assert figures["vout_min_v"] == pytest.approx(-5.05)
    assert [rise for rise, _, _ in times] == pytest.approx([2, 40], abs=0.06)


def test_short_enable_is_not_counted_as_regulated():
    figures, times = records.entoggle_figures(settling_trace([(2, 30, 5.0), (40, 43, 12.0)]))
    assert figures["regulated_rises"] == 1
    assert times[1][2] is None


def test_window_mean_known_answer():
    time_us = np.arange(0, 30, 0.05)
    vout = -5.02 + 0.01 * np.sin(2 * np.pi * time_us / 0.1) + np.where(time_us < 20.5, 1.0, 0.0)
    assert records.window_mean(time_us, vout, 20.5, 21.5) == pytest.approx(-5.02, abs=1e-4)
    with pytest.raises(ExtractionError):
        records.window_mean(time_us, vout, 40, 41)


def test_vddramp_ends():
    time_us = np.arange(0, 200, 0.1)
    vdd = np.clip(2.5 + (time_us - 50) / 100 * 1.1, 2.5, 3.6)
    vout = -5.0 - 0.02 * (3.6 - vdd)
    zeros = np.zeros(time_us.size)
    figures = records.vddramp_figures({"time_us": time_us, "en": zeros + 1, "vdd": vdd, "vout": vout,
                                       "vpump": zeros, "run": zeros + 1})
    assert figures["vout_at_low_vdd_v"] == pytest.approx(-5.022)
    assert figures["vout_at_high_vdd_v"] == pytest.approx(-5.0)
    assert figures["error_max_mv"] == pytest.approx(22.0)


def test_read_trace_rejects_garbled(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("0.1 1 3.3 -5.0 1.8 1 2.0 0.0\n0.2 1 3.3 -5.0 1.8 1 2.0\n")
    with pytest.raises(ExtractionError):
        modelrun.read_trace(trace)
    with pytest.raises(ExtractionError):
        modelrun.read_trace(tmp_path / "absent.txt")


def test_records_fail_on_missing_params(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model/records.py"), "entoggle",
                             "--params", str(tmp_path / "absent.svh"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_model_settles_where_its_equations_say(tmp_path):
    """Default parameters, EN held for 160 us: FB settles at the amplifier's offset."""
    plusargs = ["+vdd=3.3", "+vdd_end=3.3", "+ramp_start_us=50", "+ramp_us=10", "+iload=50e-6"]
    trace = modelrun.run_model(tmp_path, None, "vddramp", plusargs)
    end = trace["time_us"][-1]
    vout = records.window_mean(trace["time_us"], trace["vout"], end - 10, end)
    defaults = model_defaults()
    divide = {"j_zero": defaults["J_ZERO_V"], "tap_j": defaults["TAP_J"], "tap_fb": defaults["TAP_FB"]}
    assert vout == pytest.approx(extract.regulated_vout(divide, defaults["AMP_OFFSET_V"]), abs=0.002)


def test_model_releases_output_after_enable_falls(tmp_path):
    trace = modelrun.run_model(tmp_path, None, "tran", ["+vdd=3.3", "+iload=50e-6"])
    assert records.window_mean(trace["time_us"], trace["vout"], 20.5, 21.5) < -4.5
    assert abs(trace["vout"][-1]) < 0.05
    assert not trace["run"][-1]


def model_defaults():
    pattern = re.compile(r"^\s*parameter real (\w+)\s*=\s*([-+0-9.e /]+?),?\s*$")
    values = {}
    for line in (ROOT / "model/negpump.sv").read_text().splitlines():
        match = pattern.match(line)
        if match:
            numbers = [float(part) for part in match.group(2).split("/")]
            values[match.group(1)] = numbers[0] / numbers[1] if len(numbers) == 2 else numbers[0]
    return values
