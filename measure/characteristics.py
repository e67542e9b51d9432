# ----------------------------------------------------------------------------
# characteristics.py   Noise, rejection and linearity of both ranges
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

from measure.waves import MeasureError, check_increasing, log_interpolate, read_waves

RANGES = ("20", "5")


# ============================================================================
# Noise
# ============================================================================
# ngspice integrates a noise density as a power law between points, so the
# same rule here gives its own total of the same file.

BAND = (10e3, 1e9)
SPOT = 1e6
TOTAL_TOLERANCE = 0.01
TOTAL_LINE = re.compile(r"^(\S+) = (\S+)$")
POLY_RESISTOR = re.compile(r"^onoise_total_r\..+\.(rbody|rhead)$")
SOLVER_LINE = re.compile(r"Using (.+) as Direct Linear Solver")


def read_totals(path):
    """Lines 'name = value' that ngspice's print writes, as a dictionary."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = TOTAL_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path.name} line {number}: unparsed: {line.strip()[:40]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {match.group(2)[:40]}")
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: NaN or infinite value")
        totals[match.group(1)] = value
    if "onoise_total" not in totals:
        raise MeasureError(f"{path.name}: onoise_total missing")
    return totals


def check_solver(path):
    """KLU gives wrong noise figures, so a run log that names it fails."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    solvers = SOLVER_LINE.findall(path.read_text())
    if not solvers:
        raise MeasureError(f"{path.name}: names no linear solver")
    for solver in solvers:
        if "KLU" in solver.upper():
            raise MeasureError(f"{path.name}: the noise analysis ran on {solver}")


def integrated_noise(frequency, density):
    """RMS of a density in V/sqrt(Hz) over the whole record."""
    check_increasing(frequency, "frequency")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive everywhere")
    power = density ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        ratio = math.log(f2 / f1)
        exponent = math.log(p2 / p1) / ratio
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * ratio
        else:
            total += p1 * f1 * ((f2 / f1) ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(total)


def check_band(frequency, name):
    for edge, value in zip(BAND, (frequency[0], frequency[-1])):
        if abs(value / edge - 1) > 1e-6:
            raise MeasureError(f"{name}: runs from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                               f"expected {BAND[0]:.4g} Hz to {BAND[1]:.4g} Hz")


def noise_figures(folder, gain):
    name = f"noise_{gain}.txt"
    data = read_waves(folder / name, "frequency", real=["onoise_spectrum", "inoise_spectrum"])
    frequency, output, referred = data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"]
    check_band(frequency, name)
    if np.any(referred <= 0):
        raise MeasureError(f"{name}: input-referred density is not positive everywhere")
    totals = read_totals(folder / f"noise_total_{gain}.txt")

    total = integrated_noise(frequency, output)
    if abs(total / totals["onoise_total"] - 1) > TOTAL_TOLERANCE:
        raise MeasureError(f"{name}: density integrates to {total:.4g} V, "
                           f"ngspice's onoise_total is {totals['onoise_total']:.4g} V")

    # poly resistors' share, which ngspice can lose for some models
    contributions = [value for key, value in totals.items() if POLY_RESISTOR.match(key)]
    if not contributions:
        raise MeasureError(f"noise_total_{gain}.txt: no poly resistor among the contributions")
    poly = math.sqrt(sum(value ** 2 for value in contributions))
    if poly == 0:
        raise MeasureError(f"noise_total_{gain}.txt: the poly resistors make no noise")

    passband = output[0] / referred[0]
    spot = math.exp(log_interpolate(frequency, np.log(referred), SPOT))
    return {
        f"noise_out_{gain}": total * 1e3,
        f"noise_in_{gain}": total / passband * 1e3,
        f"density_in_{gain}": spot * 1e9,
        f"noise_poly_{gain}": poly * 1e3,
    }


def post_noise(folder):
    check_solver(folder / "run.log")
    figures = {}
    for gain in RANGES:
        figures.update(noise_figures(folder, gain))
    return figures


# ============================================================================
# Supply and common-mode rejection
# ============================================================================
# Both are referred to the input: the differential gain over the gain from
# the disturbance to the differential output. The lowest point of the
# record stands for DC.

DC_POINT = 100.0
FREQUENCIES = (("1m", 1e6), ("10m", 10e6))


def rejection(frequency, signal, disturbance, at=None):
    """Rejection in dB at frequency at, or at the lowest point when at is None."""
    check_increasing(frequency, "frequency")
    if at is None:
        if frequency[0] > DC_POINT:
            raise MeasureError(f"record starts at {frequency[0]:.4g} Hz, too high to stand for DC")
        index = 0
    elif not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the record")
    magnitude = np.abs(disturbance)
    if np.any(magnitude == 0):
        raise MeasureError("the disturbance reaches no output, so the circuit is exactly symmetric")
    ratio = 20 * np.log10(np.abs(signal) / magnitude)
    return float(ratio[index]) if at is None else log_interpolate(frequency, ratio, at)


def post_rejection(folder):
    figures = {}
    parts = {"psrr": [], "cmrr_dc": [], "cmrr_10m": []}
    for gain in RANGES:
        data = read_waves(folder / f"rejection_{gain}.txt", "frequency", complex=["hd", "hs", "hc"])
        frequency, hd = data["frequency"], data["hd"]
        for label, at in FREQUENCIES:
            figures[f"psrr_{label}_{gain}"] = rejection(frequency, hd, data["hs"], at)
            parts["psrr"].append(figures[f"psrr_{label}_{gain}"])
        figures[f"cmrr_dc_{gain}"] = rejection(frequency, hd, data["hc"])
        figures[f"cmrr_10m_{gain}"] = rejection(frequency, hd, data["hc"], 10e6)
        parts["cmrr_dc"].append(figures[f"cmrr_dc_{gain}"])
        parts["cmrr_10m"].append(figures[f"cmrr_10m_{gain}"])
    for name, values in parts.items():
        figures[name] = min(values)
    return figures


# ============================================================================
# Linearity
# ============================================================================
# The departure from the least-squares line over the full-scale input, in
# percent of the 400 mV full-scale output.

FULL_SCALE_OUTPUT = 0.4
FULL_SCALE_INPUT = {"20": 0.02, "5": 0.08}
MINIMUM_POINTS = 5


def linearity_percent(vid, vod, span):
    """Largest departure from the best straight line for |vid| <= span, in % of 400 mV."""
    steps = np.diff(vid)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("vid sweep is not monotonic")
    reach = span * (1 - 1e-6)
    if vid.min() > -reach or vid.max() < reach:
        raise MeasureError(f"vid spans {vid.min() * 1e3:.4g} mV to {vid.max() * 1e3:.4g} mV, "
                           f"short of {span * 1e3:.4g} mV each way")
    inside = np.abs(vid) <= span * (1 + 1e-6)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points within the full-scale input")
    slope, intercept = np.polyfit(vid[inside], vod[inside], 1)
    departure = np.abs(vod[inside] - (slope * vid[inside] + intercept)).max()
    return float(100 * departure / FULL_SCALE_OUTPUT), float(slope)


def post_linearity(folder):
    figures = {}
    for gain in RANGES:
        data = read_waves(folder / f"linearity_{gain}.txt", "v-sweep", real=["vod"])
        percent, slope = linearity_percent(data["v-sweep"], data["vod"], FULL_SCALE_INPUT[gain])
        figures[f"linearity_{gain}"] = percent
        figures[f"gain_{gain}"] = slope
    figures["linearity"] = max(figures[f"linearity_{gain}"] for gain in RANGES)
    return figures
