import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
import spice  # noqa: E402
from extract import ExtractionError  # noqa: E402


def pump_bench(gain=2.9, resistance=6000.0, ratio=3.1, overhead=80e-6, vpumps=(1.88, 1.93), levels=(-5.0, -5.3)):
    bench = {}
    for tag, vout, vpump in zip("ab", levels, vpumps):
        sink = (vout + gain * vpump) / resistance
        bench[f"vout_{tag}"] = vout
        bench[f"vpump_{tag}"] = vpump
        bench[f"iout_{tag}"] = -sink
        bench[f"ipump_{tag}"] = -(overhead + ratio * sink)
    bench["iout_late"] = bench["iout_a"]
    return bench


def test_pump_known_answer():
    core = extract.pump(pump_bench())
    assert core["gain"] == pytest.approx(2.9, rel=1e-6)
    assert core["resistance"] == pytest.approx(6000.0, rel=1e-6)
    assert core["ratio"] == pytest.approx(3.1, rel=1e-6)
    assert core["overhead"] == pytest.approx(80e-6, rel=1e-6)


def test_pump_levels_in_either_order():
    forward = extract.pump(pump_bench(levels=(-5.0, -5.3), vpumps=(1.88, 1.93)))
    backward = extract.pump(pump_bench(levels=(-5.3, -5.0), vpumps=(1.93, 1.88)))
    for key in forward:
        assert backward[key] == pytest.approx(forward[key], rel=1e-6)


def test_pump_rejects_swapped_current_sign():
    bench = pump_bench()
    for tag in "ab":
        bench[f"iout_{tag}"] = -bench[f"iout_{tag}"]
    bench["iout_late"] = bench["iout_a"]
    with pytest.raises(ExtractionError):
        extract.pump(bench)


def test_pump_rejects_unsettled_bench():
    bench = pump_bench()
    bench["iout_late"] = 0.7 * bench["iout_a"]
    with pytest.raises(ExtractionError):
        extract.pump(bench)


def pass_sweep(vdd=2.5, beta=1.2e-3, vt=0.95, alpha=1.7, static=1.5e-6):
    gate = np.arange(0, vdd + 0.005, 0.01)
    overdrive = np.clip(vdd - gate - vt, 0, None)
    return np.column_stack([gate, beta * overdrive ** alpha - static])


def test_pass_device_known_answer():
    sweep = pass_sweep()
    device = extract.pass_device(sweep, 2.5, headroom=0.6, current=150e-6)
    assert device["gate"] == pytest.approx(2.5 - 0.95 - (150e-6 / 1.2e-3) ** (1 / 1.7), abs=0.003)
    assert device["beta"] == pytest.approx(1.2e-3, rel=0.02)
    assert device["vt"] == pytest.approx(0.95, abs=0.005)
    assert device["alpha"] == pytest.approx(1.7, rel=0.02)
    assert device["static"] == pytest.approx(1.5e-6, rel=1e-6)


def test_gate_for_current_known_answer():
    sweep = pass_sweep()
    gate = extract.gate_for_current(sweep, 200e-6)
    assert 1.2e-3 * (2.5 - gate - 0.95) ** 1.7 == pytest.approx(200e-6, rel=0.02)
    with pytest.raises(ExtractionError):
        extract.gate_for_current(sweep, 1.0)


def test_pass_device_rejects_sweep_in_wrong_direction():
    with pytest.raises(ExtractionError):
        extract.pass_device(pass_sweep()[::-1], 2.5, headroom=0.6, current=150e-6)


def amp_response(dc=5000.0, pole=20.0, zero=30e3, second=3e6):
    frequency = np.logspace(-1, np.log10(300e6), 500)
    s = 1j * frequency
    gain = dc * (1 + s / zero) / ((1 + s / pole) * (1 + s / second))
    return np.column_stack([frequency, np.abs(gain), np.degrees(np.angle(gain))])


def test_amplifier_known_answer():
    amp = extract.amplifier(amp_response())
    assert amp["dc_gain"] == pytest.approx(5000.0, rel=0.01)
    assert amp["pole_hz"] == pytest.approx(20.0, rel=0.03)
    assert amp["zero_hz"] == pytest.approx(30e3, rel=0.05)
    assert amp["pole2_hz"] == pytest.approx(3e6, rel=0.05)


def test_amplifier_rejects_sweep_above_first_pole():
    with pytest.raises(ExtractionError):
        extract.amplifier(amp_response(pole=0.05))


def divider_bench(vref=1.2, units_top=1, units_mid=5, units_bottom=25):
    """Ideal chain VREF - top - J - mid - FB - bottom - VOUT."""
    total = units_top + units_mid + units_bottom
    bench = {}
    for tag, vout in zip("ab", (-5.0, -5.5)):
        step = (vref - vout) / total
        bench[f"j_{tag}"] = vref - units_top * step
        bench[f"fb_{tag}"] = vref - (units_top + units_mid) * step
    bench["ss_start"] = vref - (units_top + units_mid) * vref / total
    bench["ss_end"] = 0.0
    bench["soft_start_rate"] = 0.1e6
    bench["soft_start_kick"] = 0.08
    return bench


def test_divider_known_answer():
    divide = extract.divider(divider_bench())
    assert divide["tap_j"] == pytest.approx(1 / 31, rel=1e-9)
    assert divide["tap_fb"] == pytest.approx(5 / 30, rel=1e-9)
    assert divide["j_zero"] == pytest.approx(1.2 * 30 / 31, rel=1e-9)
    assert extract.regulated_vout(divide, 0.0) == pytest.approx(-5.0, rel=1e-9)
    assert extract.regulated_vout(divide, 0.01) == pytest.approx(-5.0 + 0.01 * 31 / 6, rel=1e-9)


def test_divider_rejects_ramp_that_misses_gnd():
    bench = divider_bench()
    bench["ss_end"] = 0.02
    with pytest.raises(ExtractionError):
        extract.divider(bench)
    bench = divider_bench()
    bench["soft_start_rate"] = float("nan")
    with pytest.raises(ExtractionError):
        extract.divider(bench)


def step_record(lag, step_v, tap_fb=1 / 6, share=0.3, end=40e-6):
    """J and VOUT stepped at 20 us; FB jumps by the feed-forward share and relaxes with LAG."""
    time = np.linspace(0, end, 8001)
    vout = np.where(time < 20e-6, -5.0, -5.0 + step_v)
    j = 1.2 * 30 / 31 + vout / 31
    settled = (1 - tap_fb) * j + tap_fb * vout
    before = (1 - tap_fb) * j[0] + tap_fb * vout[0]
    jump = before + share * step_v
    fb = np.where(time < 20e-6, before,
                  settled + (jump - settled) * np.exp(-(time - 20e-6) / lag))
    return np.column_stack([time, j, fb, vout])


def test_feedback_lag_known_answer_both_signs():
    assert extract.feedback_lag(step_record(0.5e-6, -1.0), 1 / 6) == pytest.approx(0.5e-6, rel=0.02)
    assert extract.feedback_lag(step_record(0.5e-6, +1.0), 1 / 6) == pytest.approx(0.5e-6, rel=0.02)
    assert extract.feedback_lag(step_record(1.0e-6, -1.0), 1 / 6) == pytest.approx(1.0e-6, rel=0.02)


def test_feedback_lag_rejects_short_and_unsettled_records():
    with pytest.raises(ExtractionError):
        extract.feedback_lag(step_record(0.5e-6, -1.0, end=19e-6), 1 / 6)
    with pytest.raises(ExtractionError):
        extract.feedback_lag(step_record(4e-6, -1.0, end=22e-6), 1 / 6)


def test_divider_rejects_swapped_taps():
    bench = divider_bench()
    bench["j_a"], bench["fb_a"] = bench["fb_a"], bench["j_a"]
    bench["j_b"], bench["fb_b"] = bench["fb_b"], bench["j_b"]
    with pytest.raises(ExtractionError):
        extract.divider(bench)


def test_read_table_rejects_garbled_and_missing(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(f"{i} 1.0 2.0" for i in range(20)) + "\n21 1.0 nonsense\n")
    with pytest.raises(ExtractionError):
        extract.read_table(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text("\n".join(f"{i} 1.0" for i in range(20)) + "\n")
    with pytest.raises(ExtractionError):
        extract.read_table(short, 2)
    with pytest.raises(ExtractionError):
        extract.read_table(tmp_path / "absent.dat", 2)


def test_figures_reject_garbled_value():
    assert spice.figures("vout_a = -5.01\nnoise\n") == {"vout_a": -5.01}
    with pytest.raises(spice.SimulationError):
        spice.figures("vout_a = -5.0x1\n")
    with pytest.raises(spice.SimulationError):
        spice.require({"vout_a": 1.0}, ["vout_a", "vout_b"], "bench")


def test_bench_fails_without_corner(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "model/characterise.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "vout_delta_mv" not in result.stdout


def test_bench_fails_without_header(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_VCCD": "1.8", "SIGNOFF_VREF": "1.2", "SIGNOFF_ILOAD": "5e-05",
           "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, str(ROOT / "model/characterise.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "vout_delta_mv" not in result.stdout
