# ----------------------------------------------------------------------------
# post.py   Figures of one testbench run from its waveform files
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from measure import characteristics, waves
from measure.runs import report
from measure.waves import MeasureError, read_waves

MEGA = 1e6
RANGES = ("20", "5")


# ============================================================================
# Benches
# ============================================================================

def post_ac(folder):
    figures = {}
    for gain in RANGES:
        data = read_waves(folder / f"ac_{gain}.txt", "frequency", complex=["h"])
        frequency, h = data["frequency"], data["h"]
        figures[f"gain_{gain}"] = waves.passband_gain(frequency, h)
        figures[f"bw_{gain}"] = waves.bandwidth(frequency, h) / MEGA
        figures[f"peak_{gain}"] = waves.peaking(frequency, h)
    figures["bw_ratio"] = figures["bw_5"] / figures["bw_20"]
    return figures


def post_step(folder):
    figures = {}
    for gain in RANGES:
        data = read_waves(folder / f"step_{gain}.txt", "time", real=["vin", "vod"])
        record = data["time"], data["vin"], data["vod"]
        figures[f"settle_{gain}"] = waves.settling_time(*record) * 1e9
        figures[f"swing_{gain}"] = waves.step_swing(*record) * 1e3
        figures[f"gain_{gain}"] = waves.step_gain(*record)
    return figures


def post_tia(folder):
    figures = {}
    for gain in RANGES:
        data = read_waves(folder / f"tia_{gain}.txt", "frequency", complex=["z"])
        figures[f"damping_{gain}"] = waves.damping(data["frequency"], data["z"])
        figures[f"f0_{gain}"] = waves.natural_frequency(data["frequency"], data["z"]) / MEGA

    vectors = ["probe_voltage", "probe_current"]
    voltage_run = read_waves(folder / "loop_v.txt", "frequency", complex=vectors)
    current_run = read_waves(folder / "loop_i.txt", "frequency", complex=vectors)
    gain = waves.loop_gain(voltage_run["frequency"], voltage_run["probe_voltage"],
                           current_run["frequency"], current_run["probe_current"])
    figures["cmfb_pm"] = waves.phase_margin(voltage_run["frequency"], gain)
    figures["cmfb_ugf"] = waves.unity_gain_frequency(voltage_run["frequency"], gain) / MEGA
    return figures


def post_offset(folder):
    figures = {}
    for gain in RANGES:
        point = waves.read_point(folder / f"offset_{gain}.txt", ("vid", "vod"))
        try:
            offset = waves.servo_offset(point["vid"], point["vod"])
        except MeasureError as error:
            raise MeasureError(f"offset_{gain}.txt: {error}")
        figures[f"offset_{gain}"] = offset * 1e3
    return figures


def post_supply(folder):
    currents = []
    for gain in RANGES:
        data = read_waves(folder / f"supply_{gain}.txt", "time", real=["isup"])
        currents.append(waves.supply_current(data["time"], data["isup"]))
    return {"idd": max(currents) * 1e3}


BIAS_OUTPUTS = ("ibp", "ibd", "ibt", "ibl", "ibs", "ibc", "idac")


def post_startup(folder):
    latest = {}
    for ramp in ("fast", "slow"):
        data = read_waves(folder / f"startup_{ramp}.txt", "time", real=["vsup", *BIAS_OUTPUTS])
        for name in BIAS_OUTPUTS:
            try:
                settled = waves.startup_time(data["time"], data["vsup"], data[name])
            except MeasureError as error:
                raise MeasureError(f"startup_{ramp}.txt: {name}: {error}")
            latest[name] = max(latest.get(name, 0.0), settled)
    return {"start_us": max(latest.values()) * 1e6, "start_dac_us": latest["idac"] * 1e6}


def post_top(folder):
    data = read_waves(folder / "top.txt", "time",
                      real=["vin", "vod", "rng", "fit", "final", "pair_vsd", "pair_vdsat"])
    signals = data["vin"], data["vod"], data["rng"], data["fit"]
    gain_20 = waves.range_gain(*signals, high=False)
    gain_5 = waves.range_gain(*signals, high=True)
    switch_err = waves.switch_error(data["time"], data["vin"], data["vod"], data["rng"],
                                    data["final"])
    return {
        "gain_20": gain_20,
        "gain_5": gain_5,
        "gain_err_pct": waves.gain_error_percent(gain_20, gain_5),
        "switch_err_mv": switch_err * 1e3,
        "pair_margin_mv": float(np.min(data["pair_vsd"] - data["pair_vdsat"])) * 1e3,
    }


BENCHES = {
    "ac": post_ac,
    "step": post_step,
    "tia": post_tia,
    "offset": post_offset,
    "supply": post_supply,
    "startup": post_startup,
    "top": post_top,
    "noise": characteristics.post_noise,
    "rejection": characteristics.post_rejection,
    "linearity": characteristics.post_linearity,
}


# ============================================================================
# Command line
# ============================================================================

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"run folder {folder} missing")
    return Path(folder)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    return report(f"measure.post {bench}", lambda: BENCHES[bench](run_folder()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
