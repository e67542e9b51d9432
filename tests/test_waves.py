# ----------------------------------------------------------------------------
# test_waves.py   Known-answer tests of the figure definitions
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waves                        # noqa: E402
from measure.waves import MeasureError, read_waves  # noqa: E402

CASES = ROOT / "tests" / "cases"


def jittered_time(stop, smallest, largest, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(smallest, largest, int(2 * stop / smallest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def two_pole(frequency, f0, k, gain=1.0):
    x = frequency / f0
    return gain / (1 - x ** 2 + 2j * k * x)


# ============================================================================
# Reading
# ============================================================================

def test_reads_ngspice_file():
    data = read_waves(CASES / "ac_rc.txt", "frequency", complex=["h"])
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert data["h"].dtype.kind == "c"
    assert waves.bandwidth(data["frequency"], data["h"]) == pytest.approx(corner, rel=0.01)


def write(path, text):
    path.write_text(text)
    return path


GOOD = (" time vin vod\n"
        " 0.0 0.0 0.0\n"
        " 1.0 0.5 1.0\n"
        " 2.0 1.0 2.0\n")


def test_reads_real_vectors(tmp_path):
    data = read_waves(write(tmp_path / "a.txt", GOOD), "time", real=["vin", "vod"])
    assert list(data["vod"]) == [0.0, 1.0, 2.0]


@pytest.mark.parametrize("text, message", [
    (GOOD + " 3.0 oops 3.0\n", "not a number"),
    (GOOD + " 3.0 nan 3.0\n", "NaN"),
    (GOOD + " 3.0 1.0\n", "columns"),
    (GOOD.replace(" 1.0 0.5 1.0\n", " 1.0 0.5 1.0\n\n"), "blank line"),
    (" time vin vod\n 0.0 0.0 0.0\n", "too short"),
    ("", "no header"),
    (GOOD.replace("vod", "vout"), "vod missing"),
    (GOOD.replace("time", "frequency"), "scale is frequency"),
    (" time vin vin vod\n 0 0 0 0\n 1 1 0 1\n 2 1 0 2\n", "vin is complex"),
    (" time vin vod time\n 0 0 0 0\n 1 1 1 1\n 2 1 2 2\n", "appears twice"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path / "a.txt", text)
    with pytest.raises(MeasureError, match=message):
        read_waves(path, "time", real=["vin", "vod"])


def test_real_vector_where_complex_expected_fails(tmp_path):
    path = write(tmp_path / "a.txt", GOOD.replace("time", "frequency"))
    with pytest.raises(MeasureError, match="expected complex"):
        read_waves(path, "frequency", complex=["vod"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file missing"):
        read_waves(tmp_path / "none.txt")


# ============================================================================
# ac
# ============================================================================

FREQUENCY = np.logspace(3, 10, 1401)


def test_one_pole():
    h = 20 / (1 + 1j * FREQUENCY / 150e6)
    assert waves.passband_gain(FREQUENCY, h) == pytest.approx(20, rel=1e-6)
    assert waves.bandwidth(FREQUENCY, h) == pytest.approx(150e6, rel=2e-3)
    assert waves.peaking(FREQUENCY, h) == 0.0


def test_two_pole_peaking_and_bandwidth():
    k, f0 = 0.5, 100e6
    h = two_pole(FREQUENCY, f0, k, gain=5)
    f3 = f0 * math.sqrt(1 - 2 * k ** 2 + math.sqrt(4 * k ** 4 - 4 * k ** 2 + 2))
    peak = 20 * math.log10(1 / (2 * k * math.sqrt(1 - k ** 2)))
    assert waves.bandwidth(FREQUENCY, h) == pytest.approx(f3, rel=2e-3)
    assert waves.peaking(FREQUENCY, h) == pytest.approx(peak, abs=0.01)
    assert waves.passband_gain(FREQUENCY, h) == pytest.approx(5, rel=1e-6)


def test_inverted_output_gives_negative_gain():
    h = -20 / (1 + 1j * FREQUENCY / 150e6)
    assert waves.passband_gain(FREQUENCY, h) == pytest.approx(-20, rel=1e-6)


def test_bandwidth_never_reached_fails():
    h = 20 / (1 + 1j * FREQUENCY / 1e12)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        waves.bandwidth(FREQUENCY, h)


def test_lowest_frequency_outside_passband_fails():
    h = 1j * FREQUENCY / 1e6 / (1 + 1j * FREQUENCY / 1e6)
    with pytest.raises(MeasureError, match="not in the passband"):
        waves.passband_gain(FREQUENCY, h)


def test_decreasing_frequency_fails():
    h = 20 / (1 + 1j * FREQUENCY / 150e6)
    with pytest.raises(MeasureError, match="monotonically"):
        waves.bandwidth(FREQUENCY[::-1], h[::-1])


# ============================================================================
# tia
# ============================================================================

@pytest.mark.parametrize("k", [0.65, 0.3])
@pytest.mark.parametrize("sign", [1, -1])
def test_damping_and_natural_frequency(k, sign):
    z = sign * two_pole(FREQUENCY, 250e6, k, gain=16e3)
    assert waves.natural_frequency(FREQUENCY, z) == pytest.approx(250e6, rel=2e-3)
    assert waves.damping(FREQUENCY, z) == pytest.approx(k, rel=3e-3)


def test_one_pole_has_no_natural_frequency():
    z = 16e3 / (1 + 1j * FREQUENCY / 250e6)
    with pytest.raises(MeasureError, match="never falls 90 deg"):
        waves.damping(FREQUENCY, z)


def loop(frequency, dc_gain, f1, f2):
    return dc_gain / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def expected_loop(dc_gain, f1, f2):
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))
    return crossing, margin


def probe_readings(y11, y12, y21, y22):
    """What the probe reads around a two-port with the given y parameters."""
    total = y11 + y12 + y21 + y22
    return (y11 + y21) / total, (y11 + y12) / total


def test_loop_gain_of_probe_readings():
    resistance_out, resistance_in = 1e3, 3e3
    forward = loop(FREQUENCY, 200.0, 1e6, 100e6)
    voltage, current = probe_readings(1 / resistance_out, forward / resistance_out,
                                      0 * forward, 1 / resistance_in + 0 * forward)
    gain = waves.loop_gain(FREQUENCY, voltage, FREQUENCY, current)
    expected = forward * resistance_in / (resistance_out + resistance_in)
    assert np.allclose(gain, expected, rtol=1e-9)


@pytest.mark.parametrize("dc_gain, f1, f2", [(100, 1e6, 100e6), (30, 2e5, 20e6)])
def test_phase_margin_and_unity_gain_frequency(dc_gain, f1, f2):
    gain = loop(FREQUENCY, dc_gain, f1, f2)
    crossing, margin = expected_loop(dc_gain, f1, f2)
    assert waves.unity_gain_frequency(FREQUENCY, gain) == pytest.approx(crossing, rel=2e-3)
    assert waves.phase_margin(FREQUENCY, gain) == pytest.approx(margin, abs=0.1)


def test_loop_gain_below_one_fails():
    with pytest.raises(MeasureError, match="never above 1"):
        waves.phase_margin(FREQUENCY, loop(FREQUENCY, 0.5, 1e6, 100e6))


def test_loop_gain_that_never_falls_to_one_fails():
    with pytest.raises(MeasureError, match="never falls to 1"):
        waves.phase_margin(FREQUENCY, loop(FREQUENCY, 1e6, 1e6, 1e12))


def test_loop_gain_crossing_twice_fails():
    gain = loop(FREQUENCY, 100, 1e6, 100e6) * (1 + 5000 * np.exp(-np.log10(FREQUENCY / 3e9) ** 2 / 0.01))
    with pytest.raises(MeasureError, match="crosses 1 3 times"):
        waves.phase_margin(FREQUENCY, gain)


def test_loop_runs_on_different_sweeps_fail():
    ones = np.full(FREQUENCY.size, 0.5 + 0j)
    with pytest.raises(MeasureError, match="different frequencies"):
        waves.loop_gain(FREQUENCY, ones, FREQUENCY * 1.01, ones)


# ============================================================================
# step
# ============================================================================

EDGES = (10e-9, 60e-9)
STOP = 110e-9


def step_record(rise_tau, fall_tau, high=0.4, low_after=0.1, seed=1):
    time = jittered_time(STOP, 5e-12, 50e-12, seed)
    vin = np.interp(time, [0, EDGES[0] - 50e-12, EDGES[0] + 50e-12,
                           EDGES[1] - 50e-12, EDGES[1] + 50e-12, STOP],
                    [0, 0, 0.02, 0.02, 0, 0])
    vod = np.zeros_like(time)
    rising = (time >= EDGES[0]) & (time < EDGES[1])
    vod[rising] = high * (1 - np.exp(-(time[rising] - EDGES[0]) / rise_tau))
    at_fall = high * (1 - math.exp(-(EDGES[1] - EDGES[0]) / rise_tau))
    falling = time >= EDGES[1]
    vod[falling] = low_after + (at_fall - low_after) * np.exp(-(time[falling] - EDGES[1]) / fall_tau)
    return time, vin, vod


def test_exponential_settling_rising_edge_worse():
    record = step_record(2e-9, 1e-9)
    assert waves.settling_time(*record) == pytest.approx(2e-9 * math.log(100), rel=0.01)
    assert waves.step_swing(*record) == pytest.approx(0.4, rel=1e-3)


def test_exponential_settling_falling_edge_worse():
    record = step_record(1e-9, 2.5e-9)
    assert waves.settling_time(*record) == pytest.approx(2.5e-9 * math.log(100), rel=0.01)
    assert waves.step_swing(*record) == pytest.approx(0.3, rel=1e-3)


def test_underdamped_settling():
    zeta, natural = 0.5, 2 * math.pi * 100e6

    def response(t):
        damped = natural * math.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-zeta * natural * t) / math.sqrt(1 - zeta ** 2) * np.sin(damped * t + math.acos(zeta))

    # reference by brute force on a 0.1 ps grid
    fine = np.arange(0, 40e-9, 1e-13)
    expected = fine[np.nonzero(np.abs(response(fine) - 1) > 0.01)[0][-1]]

    time, vin, _ = step_record(1e-9, 1e-9, seed=2)
    vod = np.zeros_like(time)
    up = (time >= EDGES[0]) & (time < EDGES[1])
    down = time >= EDGES[1]
    vod[up] = 0.4 * response(time[up] - EDGES[0])
    vod[down] = 0.4 * (1 - response(time[down] - EDGES[1]))
    assert waves.settling_time(time, vin, vod) == pytest.approx(expected, abs=20e-12)
    assert waves.step_swing(time, vin, vod) == pytest.approx(0.4, rel=1e-3)


def test_window_means_are_time_weighted():
    time, vin, vod = step_record(1e-9, 1e-9)

    # a 0.1 ns, 0.2 V blip just before the rising edge, sampled densely
    blip = np.linspace(EDGES[0] - 1.5e-9, EDGES[0] - 1.4e-9, 2001)
    keep = (time < blip[0]) | (time > blip[-1])
    time = np.concatenate((time[keep], blip))
    order = np.argsort(time, kind="stable")
    time = time[order]
    vin = np.interp(time, *step_record(1e-9, 1e-9)[:2])
    vod = np.concatenate((vod[keep], np.full(blip.size, 0.2)))[order]
    edges = waves.step_edges(time, vin, vod)
    assert edges[0][1] == pytest.approx(0.4 - 0.2 * 0.1 / 2, abs=2e-3)


def test_step_down_first_fails():
    time, vin, vod = step_record(1e-9, 1e-9)
    with pytest.raises(MeasureError, match="step up once"):
        waves.settling_time(time, 0.02 - vin, vod)


def test_single_edge_fails():
    time, vin, vod = step_record(1e-9, 1e-9)
    cut = time < 50e-9
    with pytest.raises(MeasureError, match="step up once"):
        waves.settling_time(time[cut], vin[cut], vod[cut])


def test_step_that_never_settles_fails():
    time, vin, vod = step_record(1e-9, 1e-9)
    vod = vod + np.where(time > EDGES[1], (time - EDGES[1]) * 1e7, 0)
    with pytest.raises(MeasureError, match="never settles"):
        waves.settling_time(time, vin, vod)


def test_output_that_does_not_move_fails():
    time, vin, _ = step_record(1e-9, 1e-9)
    with pytest.raises(MeasureError, match="does not move"):
        waves.settling_time(time, vin, np.zeros_like(time))


# ============================================================================
# offset
# ============================================================================

@pytest.mark.parametrize("vid, offset", [(-1.3e-3, 1.3e-3), (2.7e-3, -2.7e-3)])
def test_servo_offset_sign_and_value(vid, offset):
    assert waves.servo_offset(vid, -vid / 1000) == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("vid, vod, message", [
    (1.3e-3, 60e-6, "outp - outn is 0.06 mV"),
    (1.3e-3, -60e-6, "outp - outn is -0.06 mV"),
    (1.3e-3, math.nan, "outp - outn is nan mV"),
    (21e-3, -21e-6, "vid is 21 mV"),
    (-21e-3, 21e-6, "vid is -21 mV"),
])
def test_servo_that_does_not_hold_fails(vid, vod, message):
    with pytest.raises(MeasureError, match=f"servo did not hold: {message}"):
        waves.servo_offset(vid, vod)


def test_point_read(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("vid = 3.7972746784e-04\nvod = -3.797274678e-07\n\n")
    assert waves.read_point(path, ("vid", "vod")) == {"vid": 3.7972746784e-04,
                                                      "vod": -3.797274678e-07}


@pytest.mark.parametrize("text, message", [
    ("vid = 1e-3\n", "vod missing"),
    ("vid = 1e-3\nvod = 1e-6\nvod = 1e-6\n", "vod appears twice"),
    ("vid = 1e-3\nvod = 1e-6 2e-6\n", "line 2: unparsed"),
    ("vid = 1e-3\nvod=1e-6\n", "line 2: unparsed"),
    ("vid = 1e-3\nvod = 1e-\n", "line 2: not a number"),
    ("vid = inf\nvod = 1e-6\n", "line 1: NaN or infinite"),
    ("vid = 1e-3\nvcm = 0.1\nvod = 1e-6\n", "line 2: unexpected value vcm"),
])
def test_garbled_point_fails(tmp_path, text, message):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=f"point.txt.*{message}"):
        waves.read_point(path, ("vid", "vod"))


def test_missing_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="point.txt: file missing"):
        waves.read_point(tmp_path / "point.txt", ("vid", "vod"))


# ============================================================================
# supply
# ============================================================================

def test_supply_mean_is_time_weighted():
    time = np.concatenate((np.linspace(0, 700e-9, 15), np.linspace(700e-9, 701e-9, 1001)[1:],
                           np.linspace(701e-9, 1000e-9, 7)[1:]))
    isup = np.where((time > 700e-9) & (time < 701e-9), 5e-3, 1.2e-3)
    expected = 1.2e-3 + 3.8e-3 * 1e-9 / 500e-9
    assert waves.supply_current(time, isup) == pytest.approx(expected, rel=1e-3)


def test_negative_supply_current_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="not positive"):
        waves.supply_current(time, np.full(11, -1e-3))


# ============================================================================
# startup
# ============================================================================

def startup_record(ramp, delay, tau, stop):
    time = np.unique(np.concatenate((np.linspace(0, ramp, 400), np.linspace(0, stop, 4000))))
    vsup = np.minimum(time / ramp, 1) * 1.8
    ibias = np.where(time > delay, 10e-6 * (1 - np.exp(-(time - delay) / tau)), 0)
    return time, vsup, ibias


def test_start_after_fast_ramp():
    record = startup_record(100e-9, 50e-9, 1e-6, 20e-6)
    expected = 50e-9 + 1e-6 * math.log(100) - 99e-9
    assert waves.startup_time(*record) == pytest.approx(expected, rel=5e-3)


def test_start_during_slow_ramp_is_zero():
    assert waves.startup_time(*startup_record(100e-6, 5e-6, 1e-6, 150e-6)) == 0.0


def test_bias_still_moving_at_end_fails():
    with pytest.raises(MeasureError, match="still moving"):
        waves.startup_time(*startup_record(100e-9, 50e-9, 20e-6, 20e-6))


def test_bias_that_never_starts_fails():
    time, vsup, _ = startup_record(100e-9, 50e-9, 1e-6, 20e-6)
    with pytest.raises(MeasureError, match="ends at zero"):
        waves.startup_time(time, vsup, np.zeros_like(time))


def test_band_is_one_percent():
    time, vsup, current = startup_record(100e-9, 50e-9, 1e-6, 20e-6)
    wrong = 50e-9 + 1e-6 * math.log(50) - 99e-9
    assert waves.startup_time(time, vsup, current) > 1.1 * wrong


# ============================================================================
# top
# ============================================================================

CHANGES = (700e-9, 1400e-9)
TOP_STOP = 2100e-9
SEGMENT = 700e-9


def top_input(time):
    """A rest, a V-shaped ramp through 10 mV and a rest, in every segment."""
    phase = (time % SEGMENT) / SEGMENT
    shape = np.interp(phase, [0, 0.3, 0.5, 0.7, 1], [0.7, 0.7, 0.2, 0.7, 0.7])
    return 0.02 * shape


def top_record(gain_20, gain_5, bump_first, bump_second, lag=0.0):
    time = jittered_time(TOP_STOP, 0.2e-9, 1e-9, 3)
    rng = np.interp(time, [0, CHANGES[0] - 0.5e-9, CHANGES[0] + 0.5e-9,
                           CHANGES[1] - 0.5e-9, CHANGES[1] + 0.5e-9, TOP_STOP],
                    [0, 0, 1.8, 1.8, 0, 0])
    phase = (time % SEGMENT) / SEGMENT
    vin = top_input(time)
    lagging = top_input(time - lag)
    high = rng > 0.9
    vod = np.where(high, gain_5 * lagging + 0.01, gain_20 * lagging - 0.02)
    for change, bump in zip(CHANGES, (bump_first, bump_second)):
        after = time >= change
        vod[after] += bump * np.exp(-(time[after] - change) / 10e-9)
    fit = ((phase > 0.32) & (phase < 0.68)).astype(float)
    final = ((phase > 0.2) & (phase < 0.25)).astype(float)
    return time, vin, vod, rng, fit, final


@pytest.mark.parametrize("first, second", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_switch_error_worse_crossing(first, second):
    time, vin, vod, rng, _, final = top_record(20.2, 4.9, first, second)
    assert waves.switch_error(time, vin, vod, rng, final) == pytest.approx(
        max(first, second) * math.exp(-3), rel=1e-3)


def test_switch_error_ignores_the_lag_behind_a_ramp():
    time, vin, vod, rng, _, final = top_record(20.2, 4.9, 3e-3, 0, lag=2e-9)
    assert waves.switch_error(time, vin, vod, rng, final) == pytest.approx(
        3e-3 * math.exp(-3), rel=1e-3)


@pytest.mark.parametrize("gain_20, gain_5, expected", [(20.2, 4.9, 2.0), (19.4, 5.05, 3.0)])
def test_range_gains_and_error(gain_20, gain_5, expected):
    _, vin, vod, rng, fit, _ = top_record(gain_20, gain_5, 0, 0)
    measured_20 = waves.range_gain(vin, vod, rng, fit, high=False)
    measured_5 = waves.range_gain(vin, vod, rng, fit, high=True)
    assert measured_20 == pytest.approx(gain_20, rel=1e-9)
    assert measured_5 == pytest.approx(gain_5, rel=1e-9)
    assert waves.gain_error_percent(measured_20, measured_5) == pytest.approx(expected, rel=1e-6)


def test_range_without_fit_samples_fails():
    time, vin, vod, rng, fit, _ = top_record(20, 5, 0, 0)
    with pytest.raises(MeasureError, match="no fit samples with rng high"):
        waves.range_gain(vin, vod, rng, np.where(rng > 0.9, 0.0, fit), high=True)


def test_narrow_input_span_fails():
    time, vin, vod, rng, fit, _ = top_record(20, 5, 0, 0)
    with pytest.raises(MeasureError, match="spans"):
        waves.range_gain(vin * 0.1, vod, rng, fit, high=False)


def test_range_that_never_changes_fails():
    time, vin, vod, rng, _, final = top_record(20, 5, 0, 0)
    with pytest.raises(MeasureError, match="never changes"):
        waves.switch_error(time, vin, vod, np.zeros_like(rng), final)


def test_change_too_near_the_end_fails():
    time, vin, vod, rng, _, final = top_record(20, 5, 0, 0)
    cut = time < CHANGES[1] + 20e-9
    with pytest.raises(MeasureError, match="within 30 ns"):
        waves.switch_error(time[cut], vin[cut], vod[cut], rng[cut], final[cut])


def test_change_without_final_window_fails():
    time, vin, vod, rng, _, final = top_record(20, 5, 0, 0)
    final[time > CHANGES[1]] = 0.0
    with pytest.raises(MeasureError, match="no final window"):
        waves.switch_error(time, vin, vod, rng, final)


def test_input_moving_before_the_final_window_fails():
    time, vin, vod, rng, _, final = top_record(20, 5, 0, 0)
    vin[(time > CHANGES[0] + 100e-9) & (time < CHANGES[0] + 120e-9)] += 0.1e-3
    with pytest.raises(MeasureError, match="vin moves"):
        waves.switch_error(time, vin, vod, rng, final)


def test_second_change_before_the_final_window_fails():
    time, vin, vod, rng, _, final = top_record(20, 5, 0, 0)
    rng = np.where((time > CHANGES[0] + 60e-9) & (time < CHANGES[1]), 0.0, rng)
    with pytest.raises(MeasureError, match="changes again"):
        waves.switch_error(time, vin, vod, rng, final)


def test_final_window_open_at_the_end_fails():
    time, vin, vod, rng, _, final = top_record(20, 5, 0, 0)
    final[-5:] = 1.0
    with pytest.raises(MeasureError, match="final window is open"):
        waves.switch_error(time, vin, vod, rng, final)


# ============================================================================
# Held offset (switch)
# ============================================================================
# The record follows the range fixture: a rest at zero in each range, ramps
# in the fit windows, and an output that lags the input by 2 ns, which a
# fitted intercept would read as offset.

HOLD_STOP = 0.65e-6
HOLDS = ((0.06e-6, 0.14e-6), (0.56e-6, 0.64e-6))
LAG = 2e-9


def hold_record(offset_20, offset_5, gain_20=20.3, gain_5=4.95):
    time = jittered_time(HOLD_STOP, 0.1e-9, 0.5e-9, 5)
    corners = [0, 0.14e-6, 0.15e-6, 0.16e-6, 0.27e-6, 0.38e-6, 0.49e-6, 0.50e-6, 0.51e-6, HOLD_STOP]
    levels = [0, 0, -10e-3, -10e-3, 10e-3, 10e-3, -40e-3, -40e-3, 0, 0]
    vin = np.interp(time, corners, levels)
    rng = np.interp(time, [0, 0.321e-6, 0.322e-6, HOLD_STOP], [0, 0, 1.8, 1.8])
    high = rng > 0.9
    lagging = np.interp(time - LAG, corners, levels)
    vod = np.where(high, gain_5 * (lagging + offset_5), gain_20 * (lagging + offset_20))
    vod += 2e-3 * np.sin(2 * np.pi * 50e6 * time)
    fit = np.interp(time, [0, 0.18e-6, 0.1801e-6, 0.26e-6, 0.2601e-6, 0.40e-6, 0.4001e-6,
                           0.48e-6, 0.4801e-6, HOLD_STOP], [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    hold = np.zeros_like(time)
    for start, stop in HOLDS:
        hold[(time >= start) & (time <= stop)] = 1.0
    return time, vin, vod, rng, fit, hold


@pytest.mark.parametrize("offset_20, offset_5", [(0.165e-3, -0.023e-3), (-0.4e-3, 0.2e-3)])
def test_held_offset_of_each_range(offset_20, offset_5):
    record = hold_record(offset_20, offset_5)
    assert waves.held_offset(*record, high=False) == pytest.approx(offset_20, abs=2e-6)
    assert waves.held_offset(*record, high=True) == pytest.approx(offset_5, abs=2e-6)


def test_fitted_intercept_reads_the_lag():
    time, vin, vod, rng, fit, _ = hold_record(0.0, 0.0)
    slope, intercept = waves.range_line(vin, vod, rng, fit, high=True)
    assert abs(intercept / slope) > 0.15e-3


def test_range_without_hold_window_fails():
    time, vin, vod, rng, fit, hold = hold_record(0.1e-3, 0.1e-3)
    hold[time > 0.5e-6] = 0.0
    with pytest.raises(MeasureError, match="0 hold windows with rng high"):
        waves.held_offset(time, vin, vod, rng, fit, hold, high=True)


def test_two_hold_windows_in_one_range_fail():
    time, vin, vod, rng, fit, hold = hold_record(0.1e-3, 0.1e-3)
    hold[(time > 0.2e-6) & (time < 0.25e-6)] = 1.0
    with pytest.raises(MeasureError, match="2 hold windows with rng low"):
        waves.held_offset(time, vin, vod, rng, fit, hold, high=False)


def test_hold_across_the_range_change_fails():
    time, vin, vod, rng, fit, hold = hold_record(0.1e-3, 0.1e-3)
    hold[(time > 0.31e-6) & (time < 0.34e-6)] = 1.0
    with pytest.raises(MeasureError, match="rng changes inside"):
        waves.held_offset(time, vin, vod, rng, fit, hold, high=True)


def test_hold_open_at_the_end_fails():
    time, vin, vod, rng, fit, hold = hold_record(0.1e-3, 0.1e-3)
    hold[time > 0.645e-6] = 1.0
    with pytest.raises(MeasureError, match="open at an end"):
        waves.held_offset(time, vin, vod, rng, fit, hold, high=True)
