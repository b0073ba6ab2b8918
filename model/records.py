import argparse
import sys
from pathlib import Path

import numpy as np

from extract import ExtractionError
from modelrun import run_model

BAND_V = 0.15
TARGET_V = -5.0


def window_mean(time_us, value, start_us, stop_us):
    inside = (time_us >= start_us) & (time_us < stop_us)
    if not inside.any():
        raise ExtractionError(f"no samples between {start_us} and {stop_us} us")
    return float(np.mean(value[inside]))


def enable_intervals(time_us, en):
    """(rise, fall) times of EN; an interval still open at the end closes there."""
    edges = np.diff(en.astype(int))
    rises = list(time_us[1:][edges > 0])
    falls = list(time_us[1:][edges < 0])
    if en[0]:
        rises.insert(0, time_us[0])
    intervals = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        intervals.append((rise, later[0] if later else time_us[-1]))
    return intervals


def regulation_times(trace, band=BAND_V, target=TARGET_V):
    """For each EN rise: the time until VOUT enters the band and stays there until EN falls, or None."""
    time_us, vout = trace["time_us"], trace["vout"]
    results = []
    for rise, fall in enable_intervals(time_us, trace["en"]):
        inside = (time_us >= rise) & (time_us < fall)
        outside = np.abs(vout[inside] - target) > band
        if not inside.any() or outside[-1]:
            results.append((rise, fall, None))
            continue
        last_out = np.nonzero(outside)[0]
        settled = time_us[inside][last_out[-1] + 1] if last_out.size else time_us[inside][0]
        results.append((rise, fall, float(settled - rise)))
    return results


def entoggle_figures(trace):
    times = regulation_times(trace)
    reached = [t for _, _, t in times if t is not None]
    figures = {
        "vout_max_v": float(trace["vout"].max()),
        "vout_min_v": float(trace["vout"].min()),
        "vpump_max_v": float(trace["vpump"].max()),
        "enable_rises": len(times),
        "regulated_rises": len(reached),
    }
    if reached:
        figures["regulation_us_max"] = max(reached)
        figures["regulation_us_min"] = min(reached)
    return figures, times


def vddramp_figures(trace, settle_us=30.0):
    time_us, vout, vdd = trace["time_us"], trace["vout"], trace["vdd"]
    steady = time_us >= settle_us
    if not steady.any():
        raise ExtractionError(f"the record ends before {settle_us} us")
    low_end = vdd <= vdd[steady].min() + 1e-6
    high_end = vdd >= vdd[steady].max() - 1e-6
    return {
        "vout_at_low_vdd_v": float(vout[steady & low_end][-1]),
        "vout_at_high_vdd_v": float(vout[steady & high_end][-1]),
        "vout_max_v": float(vout[steady].max()),
        "vout_min_v": float(vout[steady].min()),
        "error_max_mv": float(1e3 * np.abs(vout[steady] - TARGET_V).max()),
        "vdd_low_v": float(vdd[steady].min()),
        "vdd_high_v": float(vdd[steady].max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the real-number model")
    parser.add_argument("record", choices=["entoggle", "vddramp"])
    parser.add_argument("--params", type=Path, help="parameter file written by the model bench")
    parser.add_argument("--out", type=Path, default=Path("build/model_records"))
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--iload", type=float, default=50e-6)
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    if args.params is not None and not args.params.is_file():
        print(f"{args.params} is missing", file=sys.stderr)
        return 1
    try:
        if args.record == "entoggle":
            plusargs = [f"+seed={args.seed}", "+stop_us=2000", "+vdd=3.3", f"+iload={args.iload}"]
            trace = run_model(args.out, args.params, "entoggle", plusargs)
            figures, times = entoggle_figures(trace)
            for rise, fall, taken in times:
                state = f"{taken:.2f} us" if taken is not None else "not within the band before EN fell"
                print(f"# EN high {rise:.2f} to {fall:.2f} us: {state}")
        else:
            plusargs = ["+vdd=2.5", "+vdd_end=3.6", "+ramp_start_us=50", "+ramp_us=1000", f"+iload={args.iload}"]
            trace = run_model(args.out, args.params, "vddramp", plusargs)
            figures = vddramp_figures(trace)
    except ExtractionError as error:
        print(f"{args.record}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
