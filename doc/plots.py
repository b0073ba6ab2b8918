#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from stress import StressError, read_raw  # noqa: E402

RUNS = ROOT / "build/plots"
LIMITS = ROOT / "signoff/negpump.limits.toml"

ENABLE_S = 1.001e-6
DISABLE_S = 21.5e-6
WINDOW_S = (20.5e-6, 21.5e-6)
STEP_S = 15.5e-6
VOUT_TARGET = -5.0
VOUT_BAND = 0.15
SETTLE_SHARE = 0.02

EFFICIENCY_VDD = (2.5, 2.8, 3.1, 3.3, 3.6)
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMPS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}
CORNER_PROCESS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff"}
LOOP_POINTS = (("tt", 0.0), ("tt", 5e-5), ("ss_cold", 0.0), ("ss_cold", 5e-5), ("ff_hot", 0.0), ("ff_hot", 5e-5))
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

SIZE_IN = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
TONE_LINE = re.compile(r"^# (\S+) kHz: \|T\| (\S+), (\S+) deg$")
PARAM_LINE = re.compile(r"^\.param\s+([a-z]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
CORNER_LINE = re.compile(r"^\* run at ([a-z0-9_]+),")


class PlotError(Exception):
    pass


# run logs

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}")


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line_number}: {text!r} is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line_number}: {text!r} is not finite")
    return value


def read_figures(path):
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures:
                raise PlotError(f"{path}:{line_number}: {name} printed twice")
            figures[name] = number(value.strip(), path, line_number)
    return figures


def figure_value(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise PlotError(f"{path}: no {name} printed")
    return figures[name]


def read_tones(path):
    """[(Hz, |T|, degrees)] from the '# F kHz' lines of the loop bench, in printed order."""
    tones = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not (line.startswith("# ") and " kHz:" in line):
            continue
        match = TONE_LINE.match(line)
        if not match:
            raise PlotError(f"{path}:{line_number}: garbled tone line {line!r}")
        frequency, magnitude, phase = (number(text, path, line_number) for text in match.groups())
        if frequency <= 0 or magnitude <= 0:
            raise PlotError(f"{path}:{line_number}: tone {line!r} out of range")
        tones.append((frequency * 1e3, magnitude, phase))
    if len(tones) < 2:
        raise PlotError(f"{path}: {len(tones)} tones printed, at least 2 needed")
    frequencies = [tone[0] for tone in tones]
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise PlotError(f"{path}: tones not in rising frequency")
    return tones


# run folders

def run_setup(folder):
    """(process, {parameter: value}) of one run, from the deck that signoff wrote."""
    deck = Path(folder) / "run.sp"
    process = None
    params = {}
    for line_number, line in enumerate(read_text(deck).splitlines(), 1):
        match = CORNER_LINE.match(line)
        if match and process is None:
            process = match.group(1)
        match = PARAM_LINE.match(line) or TEMP_LINE.match(line)
        if match and match.re is PARAM_LINE:
            params.setdefault(match.group(1).lower(), number(match.group(2), deck, line_number))
        elif match:
            params.setdefault("temp", number(match.group(1), deck, line_number))
    if process is None:
        raise PlotError(f"{deck}: no process named")
    return process, params


def find_run(out, bench, corner, **wanted):
    """The one run folder of OUT/**/spec/BENCH/* at this corner's process and these parameters."""
    found = []
    for folder in sorted(Path(out).glob(f"**/spec/{bench}/*/")):
        if not (folder / "run.sp").exists():
            continue
        process, params = run_setup(folder)
        if process != CORNER_PROCESS[corner]:
            continue
        if all(name in params and math.isclose(params[name], value, rel_tol=1e-9, abs_tol=1e-12)
               for name, value in wanted.items()):
            found.append(folder)
    point = ", ".join(f"{name} {value:g}" for name, value in wanted.items())
    if not found:
        raise PlotError(f"{out}: no {bench} run at {corner}, {point}")
    if len(found) > 1:
        raise PlotError(f"{out}: {len(found)} {bench} runs at {corner}, {point}")
    return found[0]


def run_name(folder):
    folder = Path(folder)
    return f"{folder.parent.name} {folder.name}"


def raw_vectors(path, names):
    try:
        vectors = read_raw(path)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}")
    except StressError as error:
        raise PlotError(str(error))
    for name in names:
        if name not in vectors:
            raise PlotError(f"{path}: {name} not saved")
    return vectors


def limit(row, key):
    try:
        with open(LIMITS, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{LIMITS}: {error}")
    for spec in rows:
        if spec.get("name") == row and key in spec:
            return float(spec[key])
    raise PlotError(f"{LIMITS}: no {key} in row {row}")


# figures

def new_figure(rows=1, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=sharex)


def save(figure, caption, path):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {size} bytes")


def plot_startup(runs, path):
    run = find_run(runs / "startup", "tran", "tt", vdd=3.3, iload=5e-5)
    log = run / "run.log"
    final = figure_value(log, "vout_v")
    startup = figure_value(log, "startup_us")
    vpump_name = "v(xdut.xloop.vpump)"
    vectors = raw_vectors(run / "stress.raw", ("time", "v(vout)", vpump_name))
    time_us = vectors["time"] * 1e6
    vout = vectors["v(vout)"]
    startup_max = limit("startup", "max")
    enable_us, disable_us = ENABLE_S * 1e6, DISABLE_S * 1e6
    band = SETTLE_SHARE * abs(final)

    figure, (top, bottom) = new_figure(2)
    zoom = top.inset_axes((0.30, 0.36, 0.44, 0.56))
    for axes in (top, zoom):
        axes.axhspan(final - band, final + band, color="tab:green", alpha=0.25, lw=0,
                     label=f"{SETTLE_SHARE:.0%} band around {final:.3f} V")
        axes.axvspan(WINDOW_S[0] * 1e6, WINDOW_S[1] * 1e6, color="0.85", lw=0, label="steady window")
        axes.plot(time_us, vout, color="tab:blue", lw=0.8, label="VOUT")
        axes.axvline(enable_us + startup, color="tab:green", ls=":", lw=1.0,
                     label=f"within {SETTLE_SHARE:.0%}, {startup:.1f} us after EN")
        axes.axvline(enable_us + startup_max, color="tab:red", ls="--", lw=0.8,
                     label=f"start-up limit, {startup_max:g} us after EN")
    zoom.set_xlim(enable_us + startup - 4.0, time_us[-1])
    zoom.set_ylim(final - 2.5 * band, final + 2.5 * band)
    zoom.tick_params(labelsize=6)
    zoom.grid(True, alpha=0.3)
    top.set_ylabel("VOUT (V)")
    top.set_title("Start-up and disable at 50 uA, tt, 3.3 V, 27 C")

    bottom.plot(time_us, vectors[vpump_name], color="tab:orange", lw=0.8, label="VPUMP")
    bottom.set_ylabel("VPUMP (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.axvline(enable_us, color="0.4", lw=0.6)
        axes.axvline(disable_us, color="0.4", lw=0.6)
    bottom.text(enable_us, 0.9, " EN rises", transform=bottom.get_xaxis_transform(), fontsize=7, va="top")
    bottom.text(disable_us, 0.9, "EN falls ", transform=bottom.get_xaxis_transform(), fontsize=7,
                va="top", ha="right")
    bottom.set_xlim(0, time_us[-1])
    handles, labels = top.get_legend_handles_labels()
    more_handles, more_labels = bottom.get_legend_handles_labels()
    bottom.legend(handles + more_handles, labels + more_labels, loc="lower center", ncol=2)
    save(figure, f"schematic, {run_name(run)} (build/plots/startup)", path)


def plot_loadstep(runs, path):
    run = find_run(runs / "loadstep", "loadstep", "tt", vdd=3.3)
    log = run / "run.log"
    undershoot = figure_value(log, "undershoot_mv")
    recovery = figure_value(log, "recovery_us")
    vectors = raw_vectors(run / "loadstep.raw", ("time", "v(vout)"))
    time_us = vectors["time"] * 1e6
    shown = time_us >= STEP_S * 1e6 - 3.0
    recovery_max = limit("recovery", "max")
    undershoot_max = limit("undershoot", "max")

    figure, axes = new_figure()
    axes.axhspan(VOUT_TARGET - VOUT_BAND, VOUT_TARGET + VOUT_BAND, color="tab:green", alpha=0.15, lw=0,
                 label=f"{VOUT_TARGET:g} V, {VOUT_BAND * 1e3:.0f} mV band")
    axes.plot(time_us[shown], vectors["v(vout)"][shown], color="tab:blue", lw=0.8, label="VOUT")
    axes.axvline(STEP_S * 1e6, color="0.4", lw=0.6)
    axes.text(STEP_S * 1e6, 0.95, " 5 to 50 uA", transform=axes.get_xaxis_transform(), fontsize=7, va="top")
    axes.axvline(STEP_S * 1e6 + recovery_max, color="tab:red", ls="--", lw=0.8,
                 label=f"recovery limit, {recovery_max:g} us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Load step from 5 to 50 uA, tt, 3.3 V, 27 C")
    axes.legend(loc="upper right", title=f"undershoot {undershoot:.0f} mV (limit {undershoot_max:g} mV)\n"
                                          f"recovery {recovery:.1f} us (limit {recovery_max:g} us)",
                title_fontsize=7)
    axes.set_xlim(time_us[shown][0], max(time_us[-1], STEP_S * 1e6 + recovery_max) + 0.5)
    axes.set_ylim(VOUT_TARGET - VOUT_BAND - 0.05, VOUT_TARGET + VOUT_BAND + 0.05)
    save(figure, f"schematic, {run_name(run)} (build/plots/loadstep)", path)


def efficiency_points(runs):
    points = {}
    for corner in CORNERS:
        values = []
        for vdd in EFFICIENCY_VDD:
            run = find_run(runs / "efficiency" / corner, "tran", corner, vdd=vdd, iload=5e-5,
                           temp=CORNER_TEMPS[corner])
            values.append(figure_value(run / "run.log", "efficiency_pct"))
        points[corner] = values
    return points


def plot_efficiency(runs, path):
    points = efficiency_points(runs)
    minimum = limit("efficiency", "min")

    figure, axes = new_figure()
    for corner, values in points.items():
        axes.plot(EFFICIENCY_VDD, values, marker="o", ms=3.5, lw=1.0, color=COLORS[corner],
                  label=f"{corner}, {CORNER_TEMPS[corner]:g} C")
    axes.axhline(minimum, color="tab:red", ls="--", lw=0.8, label=f"limit, {minimum:g} %")
    axes.set_xticks(EFFICIENCY_VDD)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("Efficiency at 50 uA")
    axes.legend(loc="upper right")
    corners = ", ".join(f"{corner} ({CORNER_TEMPS[corner]:g} C)" for corner in CORNERS)
    supplies = ", ".join(f"{vdd:g}" for vdd in EFFICIENCY_VDD)
    save(figure, f"schematic, tran runs at {corners}, 50 uA, vdd {supplies} V "
                  "(build/plots/efficiency/CORNER/spec/tran)", path)


def unwrapped(phase):
    return [angle - 360.0 if angle > 0.0 else angle for angle in phase]


def plot_loop(runs, path):
    curves = []
    for corner, iload in LOOP_POINTS:
        run = find_run(runs / "loop" / corner, "loop", corner, iload=iload)
        log = run / "post.log"
        vdd = run_setup(run)[1]["vdd"]
        curves.append((f"{corner}, {vdd:g} V, {iload * 1e6:g} uA", corner, iload, read_tones(log),
                       figure_value(log, "phase_margin_deg"), figure_value(log, "crossover_khz") * 1e3))
    margin_min = limit("loop_phase_margin", "min")

    figure, (top, bottom) = new_figure(2)
    for point, corner, iload, tones, margin, crossover in curves:
        frequency = [tone[0] / 1e3 for tone in tones]
        gain_db = [20 * math.log10(tone[1]) for tone in tones]
        phase = unwrapped([tone[2] for tone in tones])
        style = "-" if iload > 0 else "--"
        label = f"{point}: PM {margin:.0f} deg at {crossover / 1e3:.0f} kHz"
        top.semilogx(frequency, gain_db, style, marker="o", ms=3, lw=1.0, color=COLORS[corner], label=label)
        bottom.semilogx(frequency, phase, style, marker="o", ms=3, lw=1.0, color=COLORS[corner])
        top.plot(crossover / 1e3, 0.0, marker="x", ms=6, color=COLORS[corner])
        bottom.plot(crossover / 1e3, margin - 180.0, marker="x", ms=6, color=COLORS[corner])
    top.axhline(0.0, color="0.3", lw=0.6)
    bottom.axhline(margin_min - 180.0, color="tab:red", ls="--", lw=0.8,
                   label=f"{margin_min:g} deg margin limit")
    top.set_ylabel("|T| (dB)")
    top.set_title("Loop gain by tone injection, crossovers marked x")
    top.legend(loc="lower left")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (kHz)")
    bottom.legend(loc="lower left")
    from matplotlib.ticker import FuncFormatter
    for axes in (top, bottom):
        axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axes.xaxis.set_minor_formatter(FuncFormatter(lambda value, _: ""))
    bottom.set_xticks([50, 100, 150, 200, 300, 500])
    save(figure, f"schematic, loop runs at tt, ss_cold and ff_hot, 0 and 50 uA (build/plots/loop/CORNER/spec/loop)", path)


PLOTS = {"startup": (plot_startup, "startup.png"),
         "loadstep": (plot_loadstep, "loadstep.png"),
         "efficiency": (plot_efficiency, "efficiency.png"),
         "loop": (plot_loop, "loop_gain.png")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the runs under build/plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--png", type=Path, help="default doc/NAME.png")
    args = parser.parse_args(argv)
    function, name = PLOTS[args.plot]
    try:
        function(args.runs, args.png or ROOT / "doc" / name)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
