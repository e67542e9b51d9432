# ----------------------------------------------------------------------------
# test_post.py   Figures of each bench through measure.post
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = np.logspace(3, 10, 701)


# ============================================================================
# Helpers
# ============================================================================

def write_wrdata(path, scale, scale_values, vectors):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale]
    columns = [np.asarray(scale_values, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value:<16.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def post(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "measure.post", bench], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr.strip().splitlines()


def expect_failure(folder, bench, message):
    code, figures, errors = post(folder, bench)
    assert code != 0
    assert figures == {}
    assert len(errors) == 1 and message in errors[0], errors


def two_pole(frequency, f0, k, gain=1.0):
    x = frequency / f0
    return gain / (1 - x ** 2 + 2j * k * x)


def cut_file(path, keep_fraction, mid_line=False):
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    kept = lines[:int(len(lines) * keep_fraction)]
    if mid_line:
        kept.append(lines[len(kept)][:30])
    path.write_text("".join(kept))


# ============================================================================
# ac
# ============================================================================

def ac_folder(folder):
    write_wrdata(folder / "ac_20.txt", "frequency", FREQUENCY,
                 {"h": 20 / (1 + 1j * FREQUENCY / 120e6)})
    write_wrdata(folder / "ac_5.txt", "frequency", FREQUENCY,
                 {"h": two_pole(FREQUENCY, 118e6, 0.5, gain=5)})
    return folder


def test_ac(tmp_path):
    code, figures, _ = post(ac_folder(tmp_path), "ac")
    f3 = 118 * math.sqrt(1 - 0.5 + math.sqrt(0.25 - 1 + 2))
    assert code == 0
    assert figures == pytest.approx({
        "gain_20": 20, "bw_20": 120, "peak_20": 0,
        "gain_5": 5, "bw_5": f3, "peak_5": 20 * math.log10(1 / math.sqrt(0.75)),
        "bw_ratio": f3 / 120,
    }, rel=3e-3, abs=1e-3)
    assert list(figures) == ["gain_20", "bw_20", "peak_20", "gain_5", "bw_5", "peak_5", "bw_ratio"]


def test_ac_missing_file(tmp_path):
    (ac_folder(tmp_path) / "ac_5.txt").unlink()
    expect_failure(tmp_path, "ac", "ac_5.txt: file missing")


def test_ac_real_vector(tmp_path):
    write_wrdata(ac_folder(tmp_path) / "ac_20.txt", "frequency", FREQUENCY,
                 {"h": np.abs(20 / (1 + 1j * FREQUENCY / 120e6))})
    expect_failure(tmp_path, "ac", "expected complex")


def test_ac_bandwidth_never_reached(tmp_path):
    write_wrdata(ac_folder(tmp_path) / "ac_5.txt", "frequency", FREQUENCY,
                 {"h": 5 / (1 + 1j * FREQUENCY / 1e12)})
    expect_failure(tmp_path, "ac", "never falls 3 dB")


def test_ac_text_line(tmp_path):
    path = ac_folder(tmp_path) / "ac_20.txt"
    lines = path.read_text().splitlines()
    lines.insert(40, "Warning: timestep too small")
    path.write_text("\n".join(lines) + "\n")
    expect_failure(tmp_path, "ac", "line 41: ")


def test_ac_nan(tmp_path):
    path = ac_folder(tmp_path) / "ac_20.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    lines[5] = " ".join(fields[:2] + ["nan"] + fields[3:])
    path.write_text("\n".join(lines) + "\n")
    expect_failure(tmp_path, "ac", "line 6: NaN")


@pytest.mark.parametrize("mid_line", [True, False])
def test_ac_truncated(tmp_path, mid_line):
    cut_file(ac_folder(tmp_path) / "ac_5.txt", 0.5, mid_line)
    expect_failure(tmp_path, "ac", "columns" if mid_line else "never falls 3 dB")


# ============================================================================
# step
# ============================================================================

def step_file(path, rise_tau, fall_tau, high, low_after):
    edges, stop = (10e-9, 60e-9), 110e-9
    time = np.linspace(0, stop, 11001)
    vin = np.interp(time, [0, edges[0] - 50e-12, edges[0] + 50e-12,
                           edges[1] - 50e-12, edges[1] + 50e-12, stop],
                    [0, 0, 1, 1, 0, 0]) * high / 20
    vod = np.zeros_like(time)
    up = (time >= edges[0]) & (time < edges[1])
    vod[up] = high * (1 - np.exp(-(time[up] - edges[0]) / rise_tau))
    down = time >= edges[1]
    vod[down] = low_after + (high - low_after) * np.exp(-(time[down] - edges[1]) / fall_tau)
    write_wrdata(path, "time", time, {"vin": vin, "vod": vod})


def step_folder(folder):
    step_file(folder / "step_20.txt", 2e-9, 1e-9, 0.4, 0.1)
    step_file(folder / "step_5.txt", 1e-9, 1.5e-9, 0.4, 0.1)
    return folder


def test_step(tmp_path):
    code, figures, _ = post(step_folder(tmp_path), "step")
    assert code == 0
    assert figures == pytest.approx({
        "settle_20": 2 * math.log(100), "swing_20": 400, "gain_20": 20,
        "settle_5": 1.5 * math.log(100), "swing_5": 300, "gain_5": 20,
    }, rel=5e-3)


def test_step_gain_of_each_range(tmp_path):
    step_file(tmp_path / "step_20.txt", 2e-9, 1e-9, 0.4, 0.0)
    step_file(tmp_path / "step_5.txt", 1e-9, 1e-9, 0.4, 0.0)
    path = tmp_path / "step_5.txt"
    data = np.loadtxt(path, skiprows=1)
    write_wrdata(path, "time", data[:, 0], {"vin": 4 * data[:, 1], "vod": -data[:, 2]})
    code, figures, _ = post(tmp_path, "step")
    assert code == 0
    assert figures["gain_20"] == pytest.approx(20, rel=5e-3)
    assert figures["gain_5"] == pytest.approx(-5, rel=5e-3)


def test_step_missing_vector(tmp_path):
    path = step_folder(tmp_path) / "step_5.txt"
    path.write_text(path.read_text().replace("vod", "vout", 1))
    expect_failure(tmp_path, "step", "step_5.txt: vector vod missing")


def test_step_truncated(tmp_path):
    cut_file(step_folder(tmp_path) / "step_20.txt", 0.5)
    expect_failure(tmp_path, "step", "step up once and back down once")


# ============================================================================
# tia
# ============================================================================

def tia_folder(folder, dc_gain=100.0):
    write_wrdata(folder / "tia_20.txt", "frequency", FREQUENCY,
                 {"z": two_pole(FREQUENCY, 250e6, 0.65, gain=16e3)})
    write_wrdata(folder / "tia_5.txt", "frequency", FREQUENCY,
                 {"z": two_pole(FREQUENCY, 230e6, 0.7, gain=16e3)})

    # probe readings around an output of 1 kOhm into an input of 1 kOhm
    output, into = 1e-3, 1e-3
    forward = 2 * dc_gain / ((1 + 1j * FREQUENCY / 1e6) * (1 + 1j * FREQUENCY / 100e6))
    total = output + forward * output + into
    voltage = output / total
    write_wrdata(folder / "loop_v.txt", "frequency", FREQUENCY,
                 {"probe_voltage": voltage,
                  "probe_current": output * (voltage - 1) + forward * output * voltage})
    write_wrdata(folder / "loop_i.txt", "frequency", FREQUENCY,
                 {"probe_voltage": 1 / total,
                  "probe_current": (output + forward * output) / total})
    return folder


def test_tia(tmp_path):
    code, figures, _ = post(tia_folder(tmp_path), "tia")
    a, b, c = 1 / (1e6 * 100e6) ** 2, 1 / 1e6 ** 2 + 1 / 100e6 ** 2, 1 - 100 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / 1e6) + math.atan(crossing / 100e6))
    assert code == 0
    assert figures == pytest.approx({
        "damping_20": 0.65, "f0_20": 250, "damping_5": 0.7, "f0_5": 230,
        "cmfb_pm": margin, "cmfb_ugf": crossing / 1e6,
    }, rel=3e-3)


def test_tia_missing_loop_file(tmp_path):
    (tia_folder(tmp_path) / "loop_i.txt").unlink()
    expect_failure(tmp_path, "tia", "loop_i.txt: file missing")


def test_tia_loop_gain_never_crossing(tmp_path):
    expect_failure(tia_folder(tmp_path, dc_gain=0.5), "tia", "never above 1")


# ============================================================================
# offset
# ============================================================================

def offset_folder(folder, points):
    for gain, (vid, vod) in points.items():
        (folder / f"offset_{gain}.txt").write_text(f"vid = {vid:.10e}\nvod = {vod:.9e}\n")


def test_offset(tmp_path):
    offset_folder(tmp_path, {"20": (1.7e-3, -1.7e-6), "5": (-2.2e-3, 2.2e-6)})
    code, figures, _ = post(tmp_path, "offset")
    assert code == 0
    assert figures == pytest.approx({"offset_20": -1.7, "offset_5": 2.2}, abs=1e-6)


@pytest.mark.parametrize("gain", ["20", "5"])
def test_offset_missing_file(tmp_path, gain):
    offset_folder(tmp_path, {"20": (1.7e-3, -1.7e-6), "5": (-2.2e-3, 2.2e-6)})
    (tmp_path / f"offset_{gain}.txt").unlink()
    expect_failure(tmp_path, "offset", f"offset_{gain}.txt: file missing")


@pytest.mark.parametrize("text, message", [
    ("vid = 1.7e-3\n", "vod missing"),
    ("vid = 1.7e-3\nvod = -1.7e-6\nvid = 1.7e-3\n", "vid appears twice"),
    ("vid = 1.7e-3\nvod = -1.7x-6\n", "not a number"),
    ("vid = nan\nvod = -1.7e-6\n", "NaN"),
    ("vid = 1.7e-3\nvod = -1.7e-6\nvcm = 0.1\n", "unexpected value vcm"),
    ("vid = 1.7e-3\nError: no such vector vod\n", "unparsed"),
    ("", "vid missing"),
])
def test_offset_garbled_file(tmp_path, text, message):
    offset_folder(tmp_path, {"20": (1.7e-3, -1.7e-6)})
    (tmp_path / "offset_5.txt").write_text(text)
    code, figures, errors = post(tmp_path, "offset")
    assert code != 0 and figures == {}
    assert len(errors) == 1 and "offset_5.txt" in errors[0] and message in errors[0], errors


@pytest.mark.parametrize("vid, vod, message", [
    (1.7e-3, -0.2e-3, "outp - outn is -0.2 mV"),
    (1.7e-3, 0.2e-3, "outp - outn is 0.2 mV"),
    (25e-3, -25e-6, "vid is 25 mV"),
    (-25e-3, 25e-6, "vid is -25 mV"),
])
def test_offset_servo_not_held(tmp_path, vid, vod, message):
    offset_folder(tmp_path, {"20": (vid, vod), "5": (-2.2e-3, 2.2e-6)})
    expect_failure(tmp_path, "offset", f"offset_20.txt: servo did not hold: {message}")


def test_offset_bench_on_a_behavioural_core(tmp_path):
    """benches/offset.sp in ngspice around a core of known offsets, then the post."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    for bench in ("offset.sp", "servo_fixture.sp"):
        shutil.copy(ROOT / "benches" / bench, tmp_path / "benches")
    shutil.copy(ROOT / "tests" / "cases" / "servo_core.spice", tmp_path / "spice" / "csa_core.spice")
    run = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path / "benches",
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # vid = -20 mV tanh(1000 vod / 20 mV) and vod = gain (vid + offset)
    def held(offset, gain):
        low, high = -20e-3, 20e-3
        for _ in range(200):
            vid = (low + high) / 2
            if vid + 20e-3 * math.tanh(1000 * gain * (vid + offset) / 20e-3) > 0:
                high = vid
            else:
                low = vid
        return -(low + high) / 2 * 1e3

    code, figures, errors = post(tmp_path / "benches", "offset")
    assert code == 0, errors
    assert figures == pytest.approx({"offset_20": held(3.3e-3, 20),
                                     "offset_5": held(-5.1e-3, 5)}, rel=2e-6)


# ============================================================================
# supply
# ============================================================================

@pytest.mark.parametrize("current_20, current_5", [(1.3e-3, 1.1e-3), (1.1e-3, 1.45e-3)])
def test_supply_worse_range(tmp_path, current_20, current_5):
    time = np.linspace(0, 1e-6, 101)
    for gain, current in (("20", current_20), ("5", current_5)):
        write_wrdata(tmp_path / f"supply_{gain}.txt", "time", time,
                     {"isup": np.where(time < 0.5e-6, 5e-3, current)})
    code, figures, _ = post(tmp_path, "supply")
    assert code == 0
    assert figures == pytest.approx({"idd": 1e3 * max(current_20, current_5)}, rel=1e-6)


def test_supply_reversed_current(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    for gain in ("20", "5"):
        write_wrdata(tmp_path / f"supply_{gain}.txt", "time", time, {"isup": np.full(101, -1e-3)})
    expect_failure(tmp_path, "supply", "not positive")


# ============================================================================
# startup
# ============================================================================

OUTPUTS = ("ibp", "ibd", "ibt", "ibl", "ibs", "ibc", "idac")


def startup_file(path, ramp, delay, tau, stop, late=None, late_tau=None):
    """Every bias output rises after delay with tau; the one named late with late_tau."""
    time = np.unique(np.concatenate((np.linspace(0, ramp, 400), np.linspace(0, stop, 4000))))
    vsup = np.minimum(time / ramp, 1) * 1.8
    vectors = {"vsup": vsup, "ibias": np.zeros_like(time)}
    for name in OUTPUTS:
        constant = late_tau if name == late else tau
        vectors[name] = np.where(time > delay, 10e-6 * (1 - np.exp(-(time - delay) / constant)), 0)
    write_wrdata(path, "time", time, vectors)


def settled(delay, tau, ramp):
    return (delay + tau * math.log(100) - 0.99 * ramp) * 1e6


@pytest.mark.parametrize("slow_delay", [99e-6, 5e-6])
def test_startup_worse_ramp(tmp_path, slow_delay):
    startup_file(tmp_path / "startup_fast.txt", 100e-9, 50e-9, 1e-6, 20e-6)
    startup_file(tmp_path / "startup_slow.txt", 100e-6, slow_delay, 2e-6, 150e-6)
    code, figures, _ = post(tmp_path, "startup")
    assert code == 0
    expected = max(settled(50e-9, 1e-6, 100e-9), max(settled(slow_delay, 2e-6, 100e-6), 0))
    assert figures == pytest.approx({"start_us": expected, "start_dac_us": expected}, rel=5e-3)


@pytest.mark.parametrize("late", ["ibp", "ibl", "idac"])
def test_startup_latest_output(tmp_path, late):
    startup_file(tmp_path / "startup_fast.txt", 100e-9, 50e-9, 0.2e-6, 60e-6,
                 late=late, late_tau=3e-6)
    startup_file(tmp_path / "startup_slow.txt", 100e-6, 5e-6, 1e-6, 150e-6)
    code, figures, _ = post(tmp_path, "startup")
    assert code == 0
    assert figures["start_us"] == pytest.approx(settled(50e-9, 3e-6, 100e-9), rel=5e-3)
    dac_tau = 3e-6 if late == "idac" else 0.2e-6
    assert figures["start_dac_us"] == pytest.approx(settled(50e-9, dac_tau, 100e-9), rel=5e-3)


def test_startup_still_moving(tmp_path):
    startup_file(tmp_path / "startup_fast.txt", 100e-9, 50e-9, 1e-6, 20e-6)
    startup_file(tmp_path / "startup_slow.txt", 100e-6, 99e-6, 1e-6, 150e-6,
                 late="ibc", late_tau=30e-6)
    expect_failure(tmp_path, "startup", "startup_slow.txt: ibc: current is still moving")


def test_startup_missing_output(tmp_path):
    startup_file(tmp_path / "startup_fast.txt", 100e-9, 50e-9, 1e-6, 20e-6)
    path = tmp_path / "startup_slow.txt"
    time = np.linspace(0, 150e-6, 400)
    write_wrdata(path, "time", time, {"vsup": np.minimum(time / 100e-6, 1) * 1.8,
                                      "ibp": np.full_like(time, 1e-5)})
    expect_failure(tmp_path, "startup", "vector ibd missing")


# ============================================================================
# top
# ============================================================================

def top_file(path, gain_20, gain_5, bump, drop=(), margins=(0.05, 0.08)):
    changes, stop, segment = (700e-9, 1400e-9), 2100e-9, 700e-9
    time = np.linspace(0, stop, 4201)
    rng = np.interp(time, [0, changes[0] - 0.5e-9, changes[0] + 0.5e-9,
                           changes[1] - 0.5e-9, changes[1] + 0.5e-9, stop],
                    [0, 0, 1.8, 1.8, 0, 0])
    phase = (time % segment) / segment
    vin = 0.02 * np.interp(phase, [0, 0.3, 0.5, 0.7, 1], [0.7, 0.7, 0.2, 0.7, 0.7])
    vod = np.where(rng > 0.9, gain_5 * vin, gain_20 * vin)
    after = time >= changes[1]
    vod[after] += bump * np.exp(-(time[after] - changes[1]) / 10e-9)
    fit = ((phase > 0.32) & (phase < 0.68)).astype(float)
    final = ((phase > 0.2) & (phase < 0.25)).astype(float)
    vsd = np.where(time < stop / 2, 0.2 + margins[0], 0.2 + margins[1])
    vectors = {"vin": vin, "vod": vod, "rng": rng, "fit": fit, "final": final,
               "pair_vsd": vsd, "pair_vdsat": np.full_like(time, 0.2)}
    for name in drop:
        del vectors[name]
    write_wrdata(path, "time", time, vectors)


def test_top(tmp_path):
    top_file(tmp_path / "top.txt", 19.7, 5.1, 4e-3)
    code, figures, _ = post(tmp_path, "top")
    assert code == 0
    assert figures == pytest.approx({
        "gain_20": 19.7, "gain_5": 5.1, "gain_err_pct": 2.0,
        "switch_err_mv": 4 * math.exp(-3), "pair_margin_mv": 50,
    }, rel=1e-4)


@pytest.mark.parametrize("margins", [(0.03, 0.11), (0.11, 0.03)])
def test_top_pair_margin_is_the_least(tmp_path, margins):
    top_file(tmp_path / "top.txt", 20, 5, 0, margins=margins)
    code, figures, _ = post(tmp_path, "top")
    assert code == 0
    assert figures["pair_margin_mv"] == pytest.approx(30, rel=1e-6)


def test_top_pair_below_saturation(tmp_path):
    top_file(tmp_path / "top.txt", 20, 5, 0, margins=(-0.02, 0.05))
    code, figures, _ = post(tmp_path, "top")
    assert code == 0
    assert figures["pair_margin_mv"] == pytest.approx(-20, rel=1e-6)


@pytest.mark.parametrize("vector", ["fit", "final", "pair_vsd", "pair_vdsat"])
def test_top_missing_vector(tmp_path, vector):
    top_file(tmp_path / "top.txt", 20, 5, 0, drop=[vector])
    expect_failure(tmp_path, "top", f"vector {vector} missing")


# ============================================================================
# Command line
# ============================================================================

def test_unset_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "measure.post", "ac"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_unknown_bench(tmp_path):
    code, figures, errors = post(tmp_path, "hum")
    assert code != 0 and figures == {} and "usage" in errors[0]


def test_missing_run_folder(tmp_path):
    expect_failure(tmp_path / "none", "ac", "missing")


def test_step_gain_needs_a_level_before_the_edge(tmp_path):
    step_folder(tmp_path)
    for name in ("step_20.txt", "step_5.txt"):
        path = tmp_path / name
        data = np.loadtxt(path, skiprows=1)
        keep = data[:, 0] >= 7e-9
        write_wrdata(path, "time", data[keep, 0] - 7e-9, {"vin": data[keep, 1], "vod": data[keep, 2]})
    expect_failure(tmp_path, "step", "no room for a level window")
