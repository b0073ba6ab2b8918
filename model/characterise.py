import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import extract  # noqa: E402
from extract import ExtractionError  # noqa: E402
from modelrun import run_model, write_params  # noqa: E402
from records import window_mean  # noqa: E402
from spice import SimulationError, corner_setup  # noqa: E402
from transistors import WINDOW, run_tran  # noqa: E402


def characterise(setup):
    vdd, iload = setup["vdd"], setup["iload"]

    # pump core at a held VPUMP
    core = extract.pump(blocks.pump(setup))

    # divider, then the working VPUMP that its target asks for
    divider_bench, step_path = blocks.divider(setup)
    divide = extract.divider(divider_bench)
    lag = extract.feedback_lag(extract.read_table(step_path, 3), divide["tap_fb"])
    if not 0 <= divider_bench["lead_share"] < 1:
        raise ExtractionError(f"share of an output step at FB {divider_bench['lead_share']:.4g} is out of range")
    target = extract.regulated_vout(divide, 0.0)
    vpump = (-target + core["resistance"] * iload) / core["gain"]

    # pulldown and pass device at that VPUMP
    pull = blocks.pulldown(setup, vpump)
    sweep_path, low_path, reservoir = blocks.passdev(setup, vpump)
    sweep = extract.read_table(sweep_path, 1)
    needed = core["overhead"] + core["ratio"] * iload - sweep[-1, 1] + pull["vpump_load_a"]
    device = extract.pass_device(sweep, vdd, vdd - vpump, needed)
    lowering = extract.drain_lowering(device, extract.read_table(low_path, 1), vdd, vdd - vpump,
                                      vdd - blocks.VPUMP_LOW)
    pg = device["gate"]

    # amplifier held at the gate voltage that gives that current
    amp_dc, ac_path, clamp_path = blocks.amplifier(setup, vpump, pg)
    amp = extract.amplifier(extract.read_table(ac_path, 2))
    clamp = extract.clamp(extract.read_table(clamp_path, 2))

    if not 50e-12 < reservoir < 1e-9:
        raise ExtractionError(f"reservoir {reservoir:.4g} F is out of range")
    return {
        "PUMP_GAIN": core["gain"],
        "PUMP_RO_OHM": core["resistance"],
        "PUMP_RATIO": core["ratio"],
        "PUMP_OVERHEAD_A": core["overhead"],
        "RESERVOIR_F": reservoir,
        "VPUMP_LOAD_A": device["static"] + pull["vpump_load_a"],
        "CLAMP_V": clamp["clamp_v"],
        "CLAMP_WIDTH_V": clamp["clamp_width_v"],
        "HOLD_OHM": pull["hold_ohm"],
        "RELEASE_V": pull["release_v"],
        "PASS_BETA": device["beta"],
        "PASS_VT": device["vt"],
        "PASS_ALPHA": device["alpha"],
        "PASS_HEADROOM_V": vdd - vpump,
        "PASS_VT_SHIFT": lowering,
        "AMP_GAIN": amp["dc_gain"],
        "AMP_OFFSET_V": amp_dc["offset_v"],
        "AMP_REF_DROP_V": vdd - amp_dc["pg_v"],
        "AMP_LOW_DROP_V": vdd - amp_dc["out_low_v"],
        "AMP_HIGH_DROP_V": vdd - amp_dc["out_high_v"],
        "AMP_RELEASE_DROP_V": vdd - amp_dc["pg_release_v"],
        "AMP_POLE_HZ": amp["pole_hz"],
        "AMP_ZERO_HZ": amp["zero_hz"],
        "AMP_POLE2_HZ": amp["pole2_hz"],
        "J_ZERO_V": divide["j_zero"],
        "TAP_J": divide["tap_j"],
        "TAP_FB": divide["tap_fb"],
        "SOFT_START_V_PER_S": divide["soft_start_rate"],
        "SOFT_START_KICK_V": divide["soft_start_kick"],
        "FB_LAG_S": lag,
        "FB_LEAD_SHARE": divider_bench["lead_share"],
    }, vpump


def main():
    try:
        setup = corner_setup()
        started = time.time()
        params, vpump = characterise(setup)
        params_file = setup["dir"] / "negpump_params.svh"
        write_params(params_file, params)
        for name, value in params.items():
            print(f"# {name} {value:.6g}")
        print(f"# working VPUMP {vpump:.4f} V; blocks took {time.time() - started:.0f} s")

        start, stop = (1e6 * edge for edge in WINDOW)
        plusargs = [f"+vdd={setup['vdd']}", f"+iload={setup['iload']}"]
        trace = run_model(setup["dir"], params_file, "tran", plusargs)
        model_vout = window_mean(trace["time_us"], trace["vout"], start, stop)
        model_vpump = window_mean(trace["time_us"], trace["vpump"], start, stop)
        print(f"# model VPUMP {model_vpump:.4f} V")

        # settled value, outside the window, for the record
        steady = [f"+vdd={setup['vdd']}", f"+vdd_end={setup['vdd']}", "+ramp_start_us=50", "+ramp_us=10",
                  f"+iload={setup['iload']}"]
        held = run_model(setup["dir"], params_file, "vddramp", steady)
        end = held["time_us"][-1]
        settled = window_mean(held["time_us"], held["vout"], end - 10, end)
        print(f"# model settles at {settled:.4f} V with EN held 160 us")

        started = time.time()
        transistors = run_tran(setup)
        print(f"# transistor VPUMP {transistors['vpump_v']:.4f} V; transient took {time.time() - started:.0f} s")
    except (SimulationError, ExtractionError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"model_vout_v = {model_vout:.6f}")
    print(f"transistor_vout_v = {transistors['vout_v']:.6f}")
    print(f"vout_delta_mv = {1e3 * abs(model_vout - transistors['vout_v']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
