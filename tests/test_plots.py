import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/plots"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def make_run(out, bench, name, corner, vdd, temp, iload, log=""):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    deck = (CASES / "run.sp").read_text()
    (folder / "run.sp").write_text(deck.format(process=plots.CORNER_PROCESS[corner], vdd=vdd, temp=temp, iload=iload))
    (folder / "run.log").write_text(log)
    return folder


# run logs

def test_known_figures():
    figures = plots.read_figures(CASES / "tran_run.log")
    assert figures == {"vout_v": -5.03386, "vout_error_mv": 33.861, "ripple_mv": 13.494,
                       "supply_ua": 323.851, "efficiency_pct": 23.5044, "startup_us": 10.8871}


def test_figure_not_printed():
    with pytest.raises(plots.PlotError, match="no phase_margin_deg"):
        plots.figure_value(CASES / "tran_run.log", "phase_margin_deg")


def test_missing_log(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path / "run.log")
    with pytest.raises(plots.PlotError):
        plots.read_tones(tmp_path / "post.log")


def test_garbled_figure():
    with pytest.raises(plots.PlotError, match="23.5O44"):
        plots.read_figures(CASES / "garbled_figure.log")


def test_figure_printed_twice(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("startup_us = 10.9\nstartup_us = 12.1\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_figures(log)


# loop tones

def test_known_tones():
    tones = plots.read_tones(CASES / "loop_post.log")
    assert [tone[0] for tone in tones] == [50e3, 100e3, 150e3, 200e3, 300e3, 500e3]
    assert tones[0] == (50e3, 1.998, -98.7)
    assert tones[-1] == (500e3, 0.383, -81.0)
    assert plots.figure_value(CASES / "loop_post.log", "phase_margin_deg") == 96.97
    assert plots.figure_value(CASES / "loop_post.log", "crossover_khz") == 148.4


def test_garbled_tone():
    with pytest.raises(plots.PlotError, match="garbled tone"):
        plots.read_tones(CASES / "garbled_tone.log")


def test_tones_out_of_order(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("# 100 kHz: |T| 1.3, -88.1 deg\n# 50 kHz: |T| 2.0, -98.7 deg\n")
    with pytest.raises(plots.PlotError, match="rising"):
        plots.read_tones(log)


def test_no_tones():
    with pytest.raises(plots.PlotError, match="0 tones"):
        plots.read_tones(CASES / "tran_run.log")


# run folders

def test_run_found_by_its_deck(tmp_path):
    low = make_run(tmp_path, "tran", "b", "ss_cold", 2.5, -40.0, 5e-05)
    high = make_run(tmp_path, "tran", "a", "ss_cold", 3.6, -40.0, 5e-05)
    assert plots.run_setup(low) == ("ss", {"mc_mm_switch": 0.0, "temp": -40.0, "vdd": 2.5,
                                                "vccd": 1.6, "vref": 1.2, "iload": 5e-05})
    assert plots.find_run(tmp_path, "tran", "ss_cold", vdd=2.5, iload=5e-5) == low
    assert plots.find_run(tmp_path, "tran", "ss_cold", vdd=3.6, iload=5e-5) == high
    with pytest.raises(plots.PlotError, match="no tran run"):
        plots.find_run(tmp_path, "tran", "tt", vdd=2.5, iload=5e-5)
    with pytest.raises(plots.PlotError, match="2 tran runs"):
        plots.find_run(tmp_path, "tran", "ss_cold", iload=5e-5)


def test_missing_efficiency_point(tmp_path):
    for corner in plots.CORNERS:
        for vdd in plots.EFFICIENCY_VDD:
            if (corner, vdd) != ("ff_hot", 2.8):
                make_run(tmp_path / "efficiency" / corner, "tran", f"{corner}_{vdd}", corner, vdd,
                         plots.CORNER_TEMPS[corner], 5e-05, log=f"efficiency_pct = {20 + vdd}\n")
    with pytest.raises(plots.PlotError, match="ff_hot, vdd 2.8"):
        plots.efficiency_points(tmp_path)


def test_efficiency_point_without_figure(tmp_path):
    for corner in plots.CORNERS:
        for vdd in plots.EFFICIENCY_VDD:
            log = "" if (corner, vdd) == ("tt", 3.6) else f"efficiency_pct = {20 + vdd}\n"
            make_run(tmp_path / "efficiency" / corner, "tran", f"{corner}_{vdd}", corner, vdd,
                     plots.CORNER_TEMPS[corner], 5e-05, log=log)
    with pytest.raises(plots.PlotError, match="no efficiency_pct"):
        plots.efficiency_points(tmp_path)


def test_efficiency_points_in_order(tmp_path):
    for corner in plots.CORNERS:
        for vdd in reversed(plots.EFFICIENCY_VDD):
            make_run(tmp_path / "efficiency" / corner, "tran", f"{corner}_{vdd}", corner, vdd,
                     plots.CORNER_TEMPS[corner], 5e-05, log=f"efficiency_pct = {10 * vdd + len(corner)}\n")
    points = plots.efficiency_points(tmp_path)
    assert points["tt"] == pytest.approx([27.0, 30.0, 33.0, 35.0, 38.0])
    assert points["ss_cold"] == pytest.approx([32.0, 35.0, 38.0, 40.0, 43.0])
