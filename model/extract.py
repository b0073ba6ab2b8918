import math

import numpy as np


class ExtractionError(ValueError):
    pass


def read_table(path, columns):
    """Rows of a wrdata file with a single scale column and COLUMNS values after it."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ExtractionError(f"{path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns + 1:
            raise ExtractionError(f"{path}:{number}: expected {columns + 1} columns, read {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ExtractionError(f"{path}:{number}: unreadable number") from error
    if len(rows) < 10:
        raise ExtractionError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ExtractionError(f"{path}: values that are not finite")
    return table


def pump(bench):
    """Gain, output resistance, input current ratio and overhead of the core from two working points.

    The core sinks i = (VOUT + G VPUMP) / R_o from the output and draws I_oh + k i from VPUMP;
    the two points differ in VOUT and, a little, in VPUMP, so G and R_o come from a 2 x 2 solve.
    """
    sink_a, sink_b = -bench["iout_a"], -bench["iout_b"]
    vout_a, vout_b = bench["vout_a"], bench["vout_b"]
    vpump_a, vpump_b = bench["vpump_a"], bench["vpump_b"]
    if abs(bench["iout_late"] - bench["iout_a"]) > 0.1 * abs(bench["iout_a"]):
        raise ExtractionError("the pump bench had not settled by its first window")
    # vout = -G vpump + R sink at both points
    determinant = -vpump_a * sink_b + vpump_b * sink_a
    if abs(determinant) < 1e-9:
        raise ExtractionError("the pump's two working points do not separate gain and resistance")
    gain = (vout_a * sink_b - vout_b * sink_a) / determinant
    resistance = (-vpump_a * vout_b + vpump_b * vout_a) / determinant
    if not 100 < resistance < 1e6:
        raise ExtractionError(f"pump output resistance {resistance:.4g} Ohm is out of range")
    if not 1 < gain < 4:
        raise ExtractionError(f"pump gain {gain:.4g} is out of range")
    supply_a, supply_b = -bench["ipump_a"], -bench["ipump_b"]
    ratio = (supply_a - supply_b) / (sink_a - sink_b)
    overhead = supply_a - ratio * sink_a
    if not 1 < ratio < 6 or overhead < 0:
        raise ExtractionError(f"pump input ratio {ratio:.4g} or overhead {overhead:.4g} A is out of range")
    return {"gain": gain, "resistance": resistance, "ratio": ratio, "overhead": overhead}


def pass_device(table, vdd, headroom, current):
    """Fit I = beta (VDD - PG - vt)^alpha to a gate sweep at a held VPUMP, in saturation only.

    Only points within a factor of 4 of the working CURRENT are fitted, and beta is then set so
    that the fit gives exactly that current at the measured gate voltage: the loop works there,
    and a fit over the whole sweep is 15 to 20 % off at that point.
    The exponent is held between 1 and 3, since a short saturated stretch at low supply
    otherwise fits a low threshold with a steep power.
    The current at PG = VDD is the pass device cell's own load on VPUMP and is taken off first.
    HEADROOM is VDD - VPUMP; points whose overdrive exceeds it are in triode and left out.
    """
    gate, swept = table[:, 0], table[:, 1]
    if abs(gate[-1] - vdd) > 0.02 or gate[0] > gate[-1]:
        raise ExtractionError("the gate sweep does not end at VDD")
    static = -swept[-1]
    swept = swept + static
    if swept[0] <= 0 or swept[0] < 10 * swept[-1] + 1e-6:
        raise ExtractionError("the pass current does not fall as the gate rises")
    window = (swept > current / 4) & (swept < current * 4)
    best = None
    for vt in np.arange(0.1, 2.0, 0.002):
        used = window & (vdd - gate - vt < headroom)
        if used.sum() < 8:
            continue
        overdrive = vdd - gate[used] - vt
        if np.any(overdrive <= 0.01):
            break
        slope, intercept = np.polyfit(np.log(overdrive), np.log(swept[used]), 1)
        if not 1.0 <= slope <= 3.0:
            continue
        residual = np.mean((slope * np.log(overdrive) + intercept - np.log(swept[used])) ** 2)
        if best is None or residual < best[0]:
            best = (residual, vt, slope)
    if best is None:
        raise ExtractionError("no threshold fits the pass current")
    _, vt, alpha = best
    working_gate = gate_for_current(table, current)
    beta = current / (vdd - working_gate - vt) ** alpha
    return {"beta": beta, "vt": vt, "alpha": alpha, "static": static, "gate": working_gate}


def gate_for_current(table, current):
    """Gate voltage at which the swept pass current (own load taken off) equals CURRENT."""
    gate, swept = table[:, 0], table[:, 1] - table[-1, 1]
    if not swept[-1] < current < swept[0]:
        raise ExtractionError(f"{current:.4g} A is outside the swept pass current")
    order = np.argsort(swept)
    return float(np.interp(current, swept[order], gate[order]))


def amplifier(table):
    """DC gain, pole, zero and second pole of |H| from an ac sweep (frequency, magnitude, phase)."""
    frequency, magnitude = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise ExtractionError("the ac sweep is not a rising frequency with a positive magnitude")
    dc = magnitude[0]
    if magnitude[1] < 0.98 * dc or dc < 10:
        raise ExtractionError("the ac sweep does not start below the first pole")
    pole = crossing(frequency, magnitude, dc / math.sqrt(2), 0)
    start = np.searchsorted(frequency, pole)

    # mid band: the flattest stretch between the pole and unity gain
    slope = np.gradient(np.log(magnitude), np.log(frequency))
    above = np.nonzero(magnitude[start:] < 1)[0]
    stop = start + (above[0] if above.size else magnitude.size - start)
    if stop - start < 5:
        raise ExtractionError("no mid band between the first pole and unity gain")
    flat = start + int(np.argmax(slope[start:stop]))
    midband = magnitude[flat]
    zero = pole * dc / midband
    second = crossing(frequency, magnitude, midband / math.sqrt(2), flat)
    if not pole < zero < second:
        raise ExtractionError(f"pole {pole:.4g}, zero {zero:.4g} and second pole {second:.4g} Hz are out of order")
    return {"dc_gain": dc, "pole_hz": pole, "zero_hz": zero, "pole2_hz": second}


def crossing(frequency, magnitude, level, start):
    below = np.nonzero(magnitude[start:] < level)[0]
    if not below.size or start + below[0] == 0:
        raise ExtractionError(f"the magnitude never falls through {level:.4g}")
    i = start + below[0]
    x0, x1 = math.log(frequency[i - 1]), math.log(frequency[i])
    y0, y1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def divider(bench, vout_a=-5.0, vout_b=-5.5):
    """J and FB as straight lines in VOUT: J = J0 + a VOUT and FB = J + b (VOUT - J).

    The soft start is a ramp of SS, the amplifier's reference input, from a kick
    below FB's level at the release down to GND at a constant rate.
    """
    span = vout_a - vout_b
    tap_j = (bench["j_a"] - bench["j_b"]) / span
    slope_fb = (bench["fb_a"] - bench["fb_b"]) / span
    j_zero = bench["j_a"] - tap_j * vout_a
    if not 0 < tap_j < slope_fb < 1:
        raise ExtractionError(f"divider slopes {tap_j:.4g} (J) and {slope_fb:.4g} (FB) are out of order")
    tap_fb = (slope_fb - tap_j) / (1 - tap_j)
    if abs(bench["ss_end"]) > 0.005:
        raise ExtractionError(f"the soft-start ramp ends at {bench['ss_end']:.4g} V, not at GND")
    if not 0.2 < bench["ss_start"] < 1.2:
        raise ExtractionError(f"the soft-start ramp starts at {bench['ss_start']:.4g} V")
    if not 1e3 < bench["soft_start_rate"] < 1e6:
        raise ExtractionError(f"soft-start rate {bench['soft_start_rate']:.4g} V/s is out of range")
    if not 0 <= bench["soft_start_kick"] < 0.3:
        raise ExtractionError(f"soft-start kick {bench['soft_start_kick']:.4g} V is out of range")
    return {"tap_j": tap_j, "j_zero": j_zero, "tap_fb": tap_fb, "soft_start_rate": bench["soft_start_rate"],
            "soft_start_kick": bench["soft_start_kick"]}


def regulated_vout(divide, offset):
    """Output at which FB sits at the amplifier's offset, with J settled."""
    fb_zero = divide["j_zero"] * (1 - divide["tap_fb"])
    slope = divide["tap_j"] + (1 - divide["tap_j"]) * divide["tap_fb"]
    return (offset - fb_zero) / slope


def clamp(table):
    """Logistic fit of the clamp: pass current with the clamp over that without, against VPUMP.

    Returns the VPUMP at half current and the width w of 1 / (1 + exp((VPUMP - v) / w)).
    """
    vpump, clamped, free = table[:, 0], table[:, 1], table[:, 2]
    valid = free > 1e-6
    share = clamped[valid] / free[valid]
    if share.size < 5 or share[0] < 0.9:
        raise ExtractionError("the clamp already acts at the working VPUMP")
    levels = []
    for level in (0.9, 0.5, 0.1):
        below = np.nonzero(share < level)[0]
        if not below.size:
            raise ExtractionError(f"the clamp never takes the pass current below {level:.0%}")
        i = below[0]
        x0, x1 = vpump[valid][i - 1], vpump[valid][i]
        levels.append(x0 + (level - share[i - 1]) * (x1 - x0) / (share[i] - share[i - 1]))
    width = (levels[2] - levels[0]) / (2 * math.log(9))
    return {"clamp_v": levels[1], "clamp_width_v": width}


def drain_lowering(fit, low_table, vdd, headroom_fit, headroom_low):
    """Threshold shift per volt of drain voltage, from the current of a second sweep at a lower VPUMP.

    Keeping beta and alpha of FIT, the threshold that matches the lower sweep's current at the
    first gate voltage where FIT gives 100 uA is found, and the shift is divided by the change of
    headroom (VDD - VPUMP).
    """
    gate = vdd - fit["vt"] - (100e-6 / fit["beta"]) ** (1 / fit["alpha"])
    current = float(np.interp(gate, low_table[:, 0], low_table[:, 1] - low_table[-1, 1]))
    if current <= 100e-6 * 0.5:
        raise ExtractionError(f"the pass current at the lower VPUMP ({current:.4g} A) fell, not rose")
    vt_low = vdd - gate - (current / fit["beta"]) ** (1 / fit["alpha"])
    return (fit["vt"] - vt_low) / (headroom_low - headroom_fit)


def feedback_lag(table, tap_fb, step=20.0e-6):
    """Time constant with which FB settles after an output step, the part passed at
    once by the feed-forward capacitor left out.

    FB relaxes towards x = (1 - b) J + b VOUT with a first-order lag, so the area
    between FB and x after the step equals the lag times FB's distance from x just
    after it.
    """
    time, j, fb, vout = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    after = time >= step + 5.0e-9
    if after.sum() < 10:
        raise ExtractionError("the output-step record ends before its step")
    time, j, fb, vout = time[after], j[after], fb[after], vout[after]
    gap = fb - ((1 - tap_fb) * j + tap_fb * vout)
    if abs(gap[0]) < 1e-3:
        raise ExtractionError(f"FB starts only {gap[0]:.4g} V from its settled level after the step")
    if abs(gap[-1]) > 0.05 * abs(gap[0]):
        raise ExtractionError("FB has not settled by the end of the output-step record")
    area = float(np.sum(0.5 * (gap[1:] + gap[:-1]) * np.diff(time)))
    lag = area / gap[0]
    if not 0 <= lag < 5e-6:
        raise ExtractionError(f"FB lag {lag:.4g} s is out of range")
    return lag
