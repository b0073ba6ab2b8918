#!/usr/bin/env python3
"""Phase margin of the regulation loop from the tones of the loop bench.

The bench injects sine tones in series between the divider tap (FBDIV) and
the amplifier input (FBAMP) and writes both nodes to loop.raw.  The loop gain
at each tone is T = -V(fbdiv) / V(fbamp); the crossover is interpolated on a
log frequency axis between the two tones that bracket |T| = 1.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stress import StressError, read_raw  # noqa: E402

TONES_HZ = (50e3, 100e3, 150e3, 250e3, 400e3, 700e3)
WINDOW_S = (15e-6, 35e-6)
STEP_S = 5e-9


class LoopError(Exception):
    pass


def tone(time, wave, frequency):
    """Complex amplitude of one tone over a window of whole periods."""
    phasor = np.exp(-2j * np.pi * frequency * time)
    return 2.0 * np.mean(wave * phasor)


def loop_gain(vectors, tones=TONES_HZ, window=WINDOW_S, step=STEP_S):
    for name in ("time", "v(fbamp)", "v(fbdiv)"):
        if name not in vectors:
            raise LoopError(f"{name} missing from the raw file")
    time = vectors["time"]
    start, stop = window
    if time[0] > start or time[-1] < stop - step:
        raise LoopError(f"run covers {time[0]:.3g} to {time[-1]:.3g} s, window is {start} to {stop} s")
    grid = np.arange(start, stop, step)
    amp = np.interp(grid, time, vectors["v(fbamp)"])
    div = np.interp(grid, time, vectors["v(fbdiv)"])
    amp -= amp.mean()
    div -= div.mean()
    gains = []
    for frequency in tones:
        periods = frequency * (stop - start)
        if abs(periods - round(periods)) > 1e-6:
            raise LoopError(f"{frequency} Hz is not whole periods of the window")
        injected = tone(grid, amp, frequency)
        if abs(injected) < 1e-6:
            raise LoopError(f"no tone at {frequency} Hz on fbamp")
        gains.append(-tone(grid, div, frequency) / injected)
    return np.array(tones), np.array(gains)


def margin(tones, gains):
    """(phase margin in degrees, crossover in Hz) at the first fall of |T| through 1."""
    magnitude = np.abs(gains)
    phase = np.degrees(np.angle(gains))
    # a loop gain with phase lead would be positive feedback at DC, so the
    # phase is read in (-360, 0] and such a loop shows a negative margin
    phase = np.where(phase > 0.0, phase - 360.0, phase)
    for index in range(len(tones) - 1):
        high, low = magnitude[index], magnitude[index + 1]
        if high >= 1.0 > low:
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
