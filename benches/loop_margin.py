#!/usr/bin/env python3
"""Phase margin of the regulation loop from the tones of the loop bench.

The bench injects sine tones in series between the rail (VOUT) and the
divider's foot (VSENSE) and writes both nodes to loop.raw.  The loop gain at
each tone is T = -V(vout) / V(vsense); the crossover is interpolated on a log
frequency axis between the two tones that bracket |T| = 1.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stress import StressError, read_raw  # noqa: E402

TONES_HZ = (50e3, 100e3, 150e3, 200e3, 300e3, 500e3)
WINDOW_S = (18e-6, 38e-6)
STEP_S = 5e-9


class LoopError(Exception):
    pass


def tones_fit(time, wave, tones):
    """Complex amplitude of each tone, fitted together with a quadratic trend.

    The output still settles slowly in the window, and a trend left in would
    leak into every tone, so the trend is fitted rather than subtracted.
    """
    span = time[-1] - time[0]
    scaled = (time - time[0]) / span - 0.5
    columns = [np.ones_like(time), scaled, scaled ** 2]
    for frequency in tones:
        columns += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), wave, rcond=None)
    cosine, sine = solution[3::2], solution[4::2]
    return cosine - 1j * sine


def loop_gain(vectors, tones=TONES_HZ, window=WINDOW_S, step=STEP_S):
    for name in ("time", "v(vsense)", "v(vout)"):
        if name not in vectors:
            raise LoopError(f"{name} missing from the raw file")
    time = vectors["time"]
    start, stop = window
    if time[0] > start or time[-1] < stop - step:
        raise LoopError(f"run covers {time[0]:.3g} to {time[-1]:.3g} s, window is {start} to {stop} s")
    grid = np.arange(start, stop, step)
    sense = np.interp(grid, time, vectors["v(vsense)"])
    rail = np.interp(grid, time, vectors["v(vout)"])
    for frequency in tones:
        periods = frequency * (stop - start)
        if abs(periods - round(periods)) > 1e-6:
            raise LoopError(f"{frequency} Hz is not whole periods of the window")
    injected = tones_fit(grid, sense, tones)
    returned = tones_fit(grid, rail, tones)
    for frequency, amplitude in zip(tones, injected):
        if abs(amplitude) < 1e-6:
            raise LoopError(f"no tone at {frequency} Hz on vsense")
    return np.array(tones), -returned / injected


def margin(tones, gains):
    """(phase margin in degrees, crossover in Hz) at the fall of |T| through 1.

    A gain that rises through 1 again above the crossover has a second
    crossover whose margin the tones cannot be trusted to show, so it fails.
    """
    magnitude = np.abs(gains)
    phase = np.degrees(np.angle(gains))
    # a loop gain with phase lead would be positive feedback at DC, so the
    # phase is read in (-360, 0] and such a loop shows a negative margin
    phase = np.where(phase > 0.0, phase - 360.0, phase)
    for index in range(len(tones) - 1):
        high, low = magnitude[index], magnitude[index + 1]
        if high >= 1.0 > low:
            later = magnitude[index + 1:]
            if np.any(later >= 1.0):
                raise LoopError("|T| rises through 1 again above the crossover: " +
                                ", ".join(f"{f / 1e3:g} kHz {m:.3g}" for f, m in zip(tones, magnitude)))
            share = np.log(high) / np.log(high / low)
            lf = np.log(tones[index]) + share * np.log(tones[index + 1] / tones[index])
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            return 180.0 + angle, float(np.exp(lf))
    raise LoopError("no tone pair brackets |T| = 1: " +
                    ", ".join(f"{f / 1e3:g} kHz {m:.3g}" for f, m in zip(tones, magnitude)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/loop.raw)")
    args = parser.parse_args(argv)
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.raw")
    try:
        tones, gains = loop_gain(read_raw(path))
        phase_margin, crossover = margin(tones, gains)
    except (OSError, StressError, LoopError) as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    for frequency, gain in zip(tones, gains):
        print(f"# {frequency / 1e3:g} kHz: |T| {abs(gain):.3f}, {np.degrees(np.angle(gain)):.1f} deg")
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"crossover_khz = {crossover / 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
