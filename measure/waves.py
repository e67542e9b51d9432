# ----------------------------------------------------------------------------
# waves.py   Waveform files and the figures taken from them
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
# Files come from ngspice's wrdata with wr_singlescale and wr_vecnames set.
# A complex vector takes two adjacent columns under the same name.

MINIMUM_ROWS = 3
RESOLUTION = 1e-6


def read_waves(path, scale=None, real=(), complex=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path.name}: no header line")
    names = lines[0].split()
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path.name}: scale is {names[0]}, expected {scale}")

    rows = []
    blank = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            blank = number
            continue
        if blank is not None:
            raise MeasureError(f"{path.name} line {blank}: blank line inside the data")
        if len(fields) != len(names):
            raise MeasureError(
                f"{path.name} line {number}: {len(fields)} columns, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()[:40]}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, too short")
    data = np.array(rows)

    # group columns into vectors
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasureError(f"{path.name}: vector {name} appears twice")
        if column > 0 and column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    # required vectors
    for name in real:
        if name not in vectors:
            raise MeasureError(f"{path.name}: vector {name} missing")
        if np.iscomplexobj(vectors[name]):
            raise MeasureError(f"{path.name}: vector {name} is complex, expected real")
    for name in complex:
        if name not in vectors:
            raise MeasureError(f"{path.name}: vector {name} missing")
        if not np.iscomplexobj(vectors[name]):
            raise MeasureError(f"{path.name}: vector {name} is real, expected complex")
    return vectors


# ============================================================================
# Helpers
# ============================================================================

def check_increasing(x, what, strict=True):
    steps = np.diff(x)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasureError(f"{what} does not increase monotonically")


def crossings(x, y, level):
    """Points where y passes level, interpolated, with +1 rising or -1 falling."""
    above = np.asarray(y) >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        x0, x1 = x[index], x[index + 1]
        y0, y1 = y[index], y[index + 1]
        found.append((x0 + (level - y0) * (x1 - x0) / (y1 - y0), 1 if y1 > y0 else -1))
    return found


def value_at(x, y, point):
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"point {point:.6g} lies outside the record")
    return float(np.interp(point, x, y))


def log_interpolate(frequency, y, at):
    return float(np.interp(math.log10(at), np.log10(frequency), y))


def window_mean(time, y, start, stop):
    """Time-weighted (trapezoid) mean of y over start..stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, y, start)], y[inside], [value_at(time, y, stop)]))
    return float(np.trapezoid(v, t) / (stop - start))


def last_excursion(time, error, start):
    """Last time at or after start where error > 0, interpolated to its zero."""
    first = int(np.searchsorted(time, start, side="right"))
    if first > 0:
        first -= 1
    outside = np.nonzero(error[first:] > 0)[0]
    if outside.size == 0:
        return None
    index = first + int(outside[-1])
    if index == len(time) - 1:
        return time[-1]
    t0, t1 = time[index], time[index + 1]
    e0, e1 = error[index], error[index + 1]
    return float(max(t0 + e0 * (t1 - t0) / (e0 - e1), start))


# ============================================================================
# Gain, bandwidth and peaking (ac)
# ============================================================================

def passband_gain(frequency, h):
    check_increasing(frequency, "frequency")
    reference = h[0]
    phase = abs(math.degrees(np.angle(reference)))
    if abs(reference) == 0 or 30 < phase < 150:
        raise MeasureError(
            f"phase {phase:.0f} deg at the lowest frequency, which is not in the passband")
    return float(abs(reference) * np.sign(reference.real))


def bandwidth(frequency, h):
    check_increasing(frequency, "frequency")
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasureError("zero response at the lowest frequency")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude[1:] <= target)[0]
    if below.size == 0:
        raise MeasureError(
            f"response never falls 3 dB below its low-frequency value up to {frequency[-1]:.4g} Hz")
    index = int(below[0]) + 1
    x0, x1 = np.log10(frequency[index - 1:index + 1])
    y0, y1 = 20 * np.log10(magnitude[index - 1:index + 1])
    level = 20 * math.log10(target)
    return float(10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def peaking(frequency, h):
    check_increasing(frequency, "frequency")
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasureError("zero response at the lowest frequency")

    # a rise under the file's eight-digit resolution is rounding, not peaking
    rise = magnitude.max() / magnitude[0]
    if rise - 1 < RESOLUTION:
        return 0.0
    return float(20 * math.log10(rise))


# ============================================================================
# Two-pole damping and the common-mode loop (tia)
# ============================================================================

def natural_frequency(frequency, z):
    check_increasing(frequency, "frequency")
    drop = np.degrees(np.unwrap(np.angle(z)))
    drop = drop[0] - drop
    beyond = np.nonzero(drop[1:] >= 90)[0]
    if beyond.size == 0:
        raise MeasureError(
            f"phase never falls 90 deg below its low-frequency value up to {frequency[-1]:.4g} Hz")
    index = int(beyond[0]) + 1
    x0, x1 = np.log10(frequency[index - 1:index + 1])
    d0, d1 = drop[index - 1:index + 1]
    return float(10 ** (x0 + (90 - d0) * (x1 - x0) / (d1 - d0)))


def damping(frequency, z):
    f0 = natural_frequency(frequency, z)
    level = log_interpolate(frequency, 20 * np.log10(np.abs(z)), f0)
    return float(abs(z[0]) / (2 * 10 ** (level / 20)))


def loop_gain(frequency_v, voltage, frequency_i, current):
    """Loop gain from the probe's two runs (1 V series, then 1 A shunt).

    voltage is the driven side's node voltage in the voltage run, current the
    current from the probe into the driving side in the current run.
    """
    if len(frequency_v) != len(frequency_i) or not np.allclose(frequency_v, frequency_i, rtol=1e-9):
        raise MeasureError("the two loop runs use different frequencies")
    check_increasing(frequency_v, "frequency")
    if np.any(voltage == 0) or np.any(current == 1):
        raise MeasureError("loop probe reads an open or shorted loop")
    voltage_ratio = (1 - voltage) / voltage
    current_ratio = current / (1 - current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_crossing(frequency, gain):
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, never above 1")
    passes = crossings(np.log10(frequency), 20 * np.log10(magnitude), 0.0)
    if not passes:
        raise MeasureError(f"loop gain never falls to 1 up to {frequency[-1]:.4g} Hz")
    if len(passes) > 1:
        raise MeasureError(f"loop gain crosses 1 {len(passes)} times")
    return float(10 ** passes[0][0])


def unity_gain_frequency(frequency, gain):
    return unity_crossing(frequency, gain)


def phase_margin(frequency, gain):
    crossing = unity_crossing(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    return 180 + log_interpolate(frequency, phase, crossing)


# ============================================================================
# Settling of a step up and back down (step)
# ============================================================================

WINDOW = 2e-9
SETTLE_BAND = 0.01


def step_edges(time, vin, vod):
    """Settling time and swing of each edge of vin, in time order."""
    check_increasing(time, "time", strict=False)
    middle = (vin.min() + vin.max()) / 2
    edges = crossings(time, vin, middle)
    if [direction for _, direction in edges] != [1, -1]:
        raise MeasureError(
            f"vin must step up once and back down once, found {len(edges)} crossings of its middle")

    results = []
    for number, (t_edge, _) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        if end - t_edge <= WINDOW or t_edge - WINDOW < time[0]:
            raise MeasureError(f"edge at {t_edge:.4g} s leaves no 2 ns window")
        initial = window_mean(time, vod, t_edge - WINDOW, t_edge)
        final = window_mean(time, vod, end - WINDOW, end)
        swing = abs(final - initial)
        if swing == 0:
            raise MeasureError(f"vod does not move at the edge at {t_edge:.4g} s")
        band = SETTLE_BAND * swing

        inside = time <= end
        settled = last_excursion(time[inside], np.abs(vod[inside] - final) - band, t_edge)
        if settled is None:
            raise MeasureError(f"vod is already settled at the edge at {t_edge:.4g} s")
        if settled > end - WINDOW:
            raise MeasureError(f"vod never settles after the edge at {t_edge:.4g} s")
        results.append((settled - t_edge, swing))
    return results


def settling_time(time, vin, vod):
    return max(settle for settle, _ in step_edges(time, vin, vod))


def step_swing(time, vin, vod):
    edges = step_edges(time, vin, vod)
    return max(edges, key=lambda edge: edge[0])[1]


def step_gain(time, vin, vod):
    """Settled change of vod over that of vin across the rising edge, signed."""
    step_edges(time, vin, vod)
    middle = (vin.min() + vin.max()) / 2
    (t_up, _), (t_down, _) = crossings(time, vin, middle)

    # Both windows end a window's length ahead of a crossing, so that no
    # part of the input's own edge enters them.
    if t_up - 2 * WINDOW < time[0] or t_down - 2 * WINDOW < t_up:
        raise MeasureError("the steps leave no room for a level window ahead of each edge")
    before = (t_up - 2 * WINDOW, t_up - WINDOW)
    after = (t_down - 2 * WINDOW, t_down - WINDOW)
    change_in = window_mean(time, vin, *after) - window_mean(time, vin, *before)
    change_out = window_mean(time, vod, *after) - window_mean(time, vod, *before)
    if change_in == 0:
        raise MeasureError("vin does not change across the step")
    return change_out / change_in


# ============================================================================
# Input-referred offset from a servo operating point (offset, trim)
# ============================================================================
# The bench prints vid and vod of one operating point, a "name = value" line
# each. The servo has held when the output is within SERVO_OUTPUT of zero
# (10 uV at the input of the 5 V/V range) and vid within the 20 mV
# full-scale input of the 20 V/V range.

SERVO_OUTPUT = 50e-6
SERVO_SPAN = 20e-3


def read_point(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        name, equals, field = text.partition(" = ")
        if not (equals and name.isidentifier() and field and " " not in field):
            raise MeasureError(f"{path.name} line {number}: unparsed: {text[:40]}")
        if name not in names:
            raise MeasureError(f"{path.name} line {number}: unexpected value {name}")
        if name in values:
            raise MeasureError(f"{path.name}: {name} appears twice")
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {field[:40]}")
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: NaN or infinite value")
        values[name] = value
    for name in names:
        if name not in values:
            raise MeasureError(f"{path.name}: {name} missing")
    return values


def servo_offset(vid, vod):
    """Input-referred offset, -vid, where the servo holds the output at zero."""
    if not abs(vod) <= SERVO_OUTPUT:
        raise MeasureError(f"servo did not hold: outp - outn is {vod * 1e3:.4g} mV")
    if not abs(vid) <= SERVO_SPAN:
        raise MeasureError(f"servo did not hold: vid is {vid * 1e3:.4g} mV, outside "
                           f"+-{SERVO_SPAN * 1e3:g} mV")
    return -vid


# ============================================================================
# Mean supply current (supply)
# ============================================================================

def supply_current(time, isup):
    check_increasing(time, "time", strict=False)
    mean = window_mean(time, isup, (time[0] + time[-1]) / 2, time[-1])
    if mean <= 0:
        raise MeasureError(f"mean supply current {mean:.4g} A is not positive")
    return mean


# ============================================================================
# Bias settling after the supply ramp (startup)
# ============================================================================

RAMP_LEVEL = 0.99
START_BAND = 0.01
QUIET_TAIL = 0.1


def startup_time(time, vsup, current):
    """Time after the supply ramp at which current stays within 1% of its final value."""
    check_increasing(time, "time", strict=False)
    supply = vsup[-1]
    if supply <= 0:
        raise MeasureError("vsup ends at or below 0 V")
    reached = np.nonzero(vsup >= RAMP_LEVEL * supply)[0]
    first = int(reached[0])
    if first == 0:
        raise MeasureError("vsup starts at its final value, no ramp")
    t0, t1 = time[first - 1], time[first]
    v0, v1 = vsup[first - 1], vsup[first]
    ramp_end = t0 + (RAMP_LEVEL * supply - v0) * (t1 - t0) / (v1 - v0)
    if ramp_end >= time[-1]:
        raise MeasureError("the record ends with the supply ramp")

    final = current[-1]
    if final == 0:
        raise MeasureError("current ends at zero")
    settled = last_excursion(time, np.abs(current - final) - START_BAND * abs(final), time[0])
    if settled is None or settled <= ramp_end:
        return 0.0
    if settled > ramp_end + (1 - QUIET_TAIL) * (time[-1] - ramp_end):
        raise MeasureError("current is still moving at the end of the record")
    return settled - ramp_end


# ============================================================================
# Gain of each range and the error after a change (top)
# ============================================================================

MINIMUM_SPAN = 5e-3
SWITCH_DELAY = 30e-9
INPUT_REST = 1e-6


def range_line(vin, vod, rng, fit, high):
    """Least-squares line of vod against vin in one range, as (slope, intercept)."""
    threshold = rng.max() / 2
    chosen = (fit > 0.5) & ((rng > threshold) if high else (rng <= threshold))
    name = "high" if high else "low"
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"no fit samples with rng {name}")
    span = np.ptp(vin[chosen])
    if span < MINIMUM_SPAN:
        raise MeasureError(f"vin spans {span * 1e3:.3g} mV in the fit samples with rng {name}")
    slope, intercept = np.polyfit(vin[chosen], vod[chosen], 1)
    return float(slope), float(intercept)


def range_gain(vin, vod, rng, fit, high):
    return range_line(vin, vod, rng, fit, high)[0]


def gain_error_percent(gain_20, gain_5):
    return 100 * max(abs(gain_20 / 20 - 1), abs(gain_5 / 5 - 1))


def marker_windows(time, marker, name):
    """(start, stop) of every stretch where a marker is high."""
    if marker[0] > 0.5 or marker[-1] > 0.5:
        raise MeasureError(f"a {name} window is open at an end of the record")
    edges = [when for when, _ in crossings(time, marker, 0.5)]
    return list(zip(edges[0::2], edges[1::2]))


def held_offset(time, vin, vod, rng, fit, hold, high):
    """Input offset of one range where the input rests, against the range's fitted gain."""
    check_increasing(time, "time", strict=False)
    threshold = rng.max() / 2
    name = "high" if high else "low"
    chosen = []
    for start, stop in marker_windows(time, hold, "hold"):
        state = rng[(time > start) & (time < stop)] > threshold
        if state.size == 0:
            raise MeasureError(f"the hold window at {start:.4g} s holds no samples")
        if state.any() != state.all():
            raise MeasureError(f"rng changes inside the hold window at {start:.4g} s")
        if state.all() == high:
            chosen.append((start, stop))
    if len(chosen) != 1:
        raise MeasureError(f"{len(chosen)} hold windows with rng {name}, expected 1")
    start, stop = chosen[0]
    slope, _ = range_line(vin, vod, rng, fit, high)
    return window_mean(time, vod, start, stop) / slope - window_mean(time, vin, start, stop)


def switch_error(time, vin, vod, rng, final):
    """Largest output error 30 ns after a range change.

    The reference is the output's mean over the first final window after
    that instant, where the input must still be what it was then, so the
    lag of the output behind a ramp does not enter.
    """
    check_increasing(time, "time", strict=False)
    changes = crossings(time, rng, rng.max() / 2)
    if not changes:
        raise MeasureError("rng never changes")
    windows = marker_windows(time, final, "final")
    worst = 0.0
    for number, (t_change, _) in enumerate(changes):
        when = t_change + SWITCH_DELAY
        if when > time[-1]:
            raise MeasureError(f"record ends within 30 ns of the range change at {t_change:.4g} s")
        later = [window for window in windows if window[0] >= when]
        if not later:
            raise MeasureError(f"no final window after the range change at {t_change:.4g} s")
        start, stop = later[0]
        if number + 1 < len(changes) and changes[number + 1][0] < stop:
            raise MeasureError(f"rng changes again before the final window at {start:.4g} s")

        level = value_at(time, vin, when)
        inside = (time >= when) & (time <= stop)
        if np.any(np.abs(vin[inside] - level) > INPUT_REST):
            raise MeasureError(
                f"vin moves between the range change at {t_change:.4g} s and its final window")
        reference = window_mean(time, vod, start, stop)
        worst = max(worst, abs(value_at(time, vod, when) - reference))
    return worst
