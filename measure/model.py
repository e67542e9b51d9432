# ----------------------------------------------------------------------------
# model.py   Real-number model fitted to the transistors and compared
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import trim, waves
from measure.runs import batch, environment_file, report
from measure.waves import MeasureError, read_waves

FIXTURE = Path("benches/dc_fixture.sp")
MODEL = Path("model/csa_model.sv")
TESTBENCH = Path("model/csa_model_tb.sv")
TOP = "csa_model_tb"
DECK = "model_run.sp"
LOG = "model_run.log"
COMPILED = "model_tb.vvp"
MODEL_LOG = "model_tb.log"

MEGA = 1e6
RANGES = (("20", 0), ("5", 1))
CODE = 8
CODES = (0, CODE, -CODE)
PROBE = trim.PROBE

# fit window, as shares of the transistors' -3 dB frequency
FIT_LOW = 0.1
FIT_HIGH = 1.0
FIT_POINTS = 8

# Above this damping the window shows one pole and the u^4 term is not
# resolved, so such a fit is refused rather than run in the model.
ZETA_LIMIT = 2.0

# model sweep and checks
SWEEP = {"F_LOW": 20e6, "PER_DECADE": 40, "POINTS": 69}
GAIN_TOLERANCE = 0.01
LEAST_SHIFT = 1e-5


class ModelError(MeasureError):
    pass


def dc_points():
    """(rng, code, vid) of every DC point, in the order that both runs take."""
    return [(rng, code, vid) for _, rng in RANGES for code in CODES for vid in (0.0, PROBE)]


def sweep_frequencies(sweep=SWEEP):
    return sweep["F_LOW"] * 10.0 ** (np.arange(sweep["POINTS"]) / sweep["PER_DECADE"])


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what}: not a number: {text[:40]}")
    if not math.isfinite(value):
        raise ModelError(f"{what}: {text} is not finite")
    return value


# ============================================================================
# Fits
# ============================================================================
# A two-pole response H = A w0^2 / (s^2 + 2 zeta w0 s + w0^2) gives
#   (A / |H|)^2 - 1 = (4 zeta^2 - 2) (w / w0)^2 + (w / w0)^4,
# a line in u^2 and u^4 with u = f / bw. It is fitted by least squares from
# a tenth of the -3 dB frequency up to it, where the response is still two
# poles; the fitted curve then meets -3 dB close to where the transistors do.

def fit_two_pole(frequency, h):
    gain = waves.passband_gain(frequency, h)
    if not gain > 0:
        raise ModelError(f"passband gain {gain:.4g} is not positive")
    bw = waves.bandwidth(frequency, h)

    inside = (frequency >= FIT_LOW * bw) & (frequency <= FIT_HIGH * bw)
    if np.count_nonzero(inside) < FIT_POINTS:
        raise ModelError(f"{np.count_nonzero(inside)} points in the fit window, "
                         f"at least {FIT_POINTS} needed")
    u = frequency[inside] / bw
    excess = (gain / np.abs(h[inside])) ** 2 - 1
    (quadratic, quartic), *_ = np.linalg.lstsq(np.column_stack([u ** 2, u ** 4]), excess, rcond=None)
    if not quartic > 0:
        raise ModelError(f"fit gives a u^4 term of {quartic:.3g}, not two poles")
    zeta_squared = (quadratic / math.sqrt(quartic) + 2) / 4
    if not 0 < zeta_squared <= ZETA_LIMIT ** 2:
        raise ModelError(f"fit gives zeta^2 of {zeta_squared:.3g}, outside 0 to {ZETA_LIMIT ** 2:g}")
    return {"gain": gain, "bw": bw, "f0": bw / quartic ** 0.25, "zeta": math.sqrt(zeta_squared)}


def two_pole_bandwidth(f0, zeta):
    shape = 1 - 2 * zeta ** 2
    return f0 * math.sqrt(shape + math.sqrt(shape ** 2 + 1))


def range_offsets(vod, rng):
    """Input-referred offset (V) of each code, and the DC gain at code 0."""
    offsets = {code: trim.input_offset(vod[(rng, code, 0.0)], vod[(rng, code, PROBE)])
               for code in CODES}
    gain = (vod[(rng, 0, PROBE)] - vod[(rng, 0, 0.0)]) / PROBE
    return offsets, gain


def trim_fit(offsets):
    shifts = {code: offsets[code] - offsets[0] for code in CODES if code}
    return {"offset": offsets[0], "step": (shifts[CODE] - shifts[-CODE]) / (2 * CODE),
            "shifts": shifts}


def check_ranges(gain_20, gain_5, source):
    if not gain_20 > gain_5:
        raise ModelError(f"{source}: gain of the 20 V/V range ({gain_20:.4g}) is not above "
                         f"that of the 5 V/V range ({gain_5:.4g})")


def fit_transistors(folder, vod):
    fits = {}
    for name, rng in RANGES:
        data = read_waves(folder / f"model_ac_{name}.txt", "frequency", complex=["h"])
        try:
            fit = fit_two_pole(data["frequency"], data["h"])
        except MeasureError as error:
            raise ModelError(f"model_ac_{name}.txt: {error}")
        offsets, _ = range_offsets(vod, rng)
        fit.update(trim_fit(offsets))
        fits[name] = fit
    check_ranges(fits["20"]["gain"], fits["5"]["gain"], "transistors")

    # a positive code raises outp - outn
    for name, fit in fits.items():
        for code, shift in fit["shifts"].items():
            if abs(shift) < LEAST_SHIFT or np.sign(shift) != np.sign(code):
                raise ModelError(f"transistors, {name} V/V range: code {code:+d} moves the "
                                 f"offset by {shift * 1e3:.4g} mV, against its sign")
    return fits


def model_parameters(fits):
    parameters = {}
    for name, _ in RANGES:
        fit = fits[name]
        parameters.update({
            f"GAIN_{name}": fit["gain"],
            f"F0_{name}": fit["f0"],
            f"ZETA_{name}": fit["zeta"],
            f"OFFSET_{name}": fit["offset"],
            f"STEP_{name}": fit["step"],
        })
    return parameters


# ============================================================================
# Transistor runs
# ============================================================================
# One ngspice process: the ac response of each range, then the DC points.
# reset after alterparam rebuilds the circuit from the changed parameters.

VALUE = re.compile(r"^vod_(\d+) = (\S+)$")


def write_deck(folder, header, netlist, fixture):
    lines = [
        "CSA-100 model fit, ac response and trim points",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{fixture}"',
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn",
    ]
    for name, rng in RANGES:
        lines += [
            "",
            f"* {name} V/V range, ac",
            f"alterparam rng={rng}",
            "reset",
            "ac dec 40 100k 3g",
            "let h = v(outp) - v(outn)",
            f"wrdata model_ac_{name}.txt h",
        ]
    for index, (rng, code, vid) in enumerate(dc_points()):
        sign, magnitude = trim.code_bits(code)
        lines += [
            "",
            f"* point {index}: rng {rng}, code {code:+d}, vid {vid:g} V",
            f"alterparam vid={vid:.9g}",
            f"alterparam rng={rng}",
            f"alterparam s={sign}",
            f"alterparam m={magnitude}",
            "reset",
            "op",
            f"let vod_{index} = v(outp) - v(outn)",
            f"print vod_{index}",
        ]
    lines += [".endc", "", ".end", ""]
    deck = folder / DECK
    deck.write_text("\n".join(lines))
    return deck


def parse_points(text, temperature):
    """vod of every DC point by (rng, code, vid), from ngspice's output."""
    points = dc_points()
    values = {}
    temperatures = []
    for line in text.splitlines():
        line = line.strip()
        analysis = trim.TEMPERATURE.match(line)
        if analysis:
            temperatures.append(finite(analysis.group(1), "analysis temperature"))
        elif line.startswith("vod_"):
            value = VALUE.match(line)
            if not value:
                raise ModelError(f"unparsed ngspice line: {line[:100]}")
            index = int(value.group(1))
            if index >= len(points) or index in values:
                raise ModelError(f"unexpected or repeated point: {line[:100]}")
            values[index] = finite(value.group(2), f"point {index}")

    missing = sorted(set(range(len(points))) - set(values))
    if missing:
        raise ModelError(f"ngspice printed no value for points {missing}")
    expected = len(RANGES) + len(points)
    if len(temperatures) != expected or any(abs(t - temperature) > 1e-6 for t in temperatures):
        raise ModelError(f"{len(temperatures)} analyses at {sorted(set(temperatures))} C, "
                         f"expected {expected} at {temperature:g} C")
    return {point: values[index] for index, point in enumerate(points)}


def simulate_transistors(folder):
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise ModelError("SIGNOFF_TEMP is not set")
    if not FIXTURE.is_file():
        raise ModelError(f"fixture {FIXTURE} missing")
    deck = write_deck(folder, header, netlist, FIXTURE.resolve())
    output = batch(folder, deck.name, LOG)
    return parse_points(output, finite(temperature, "SIGNOFF_TEMP"))


# ============================================================================
# Model runs
# ============================================================================
# Icarus prints the parameters it was given, the DC points and the sweep, in
# that order for each range, and a last line 'end'.

ECHO = re.compile(r"^model ([01])((?: \S+){5})$")
DC = re.compile(r"^dc ([01]) (-?\d+) (\S+) (\S+)$")
SINE = re.compile(r"^sine ([01]) (\S+) (\S+)$")
ECHOED = ("GAIN", "F0", "ZETA", "OFFSET", "STEP")
MATCH = 1e-9


def run_model(folder, parameters, sweep=SWEEP):
    for source in (MODEL, TESTBENCH):
        if not source.is_file():
            raise ModelError(f"{source} missing")
    settings = {**parameters, **sweep, "PROBE": PROBE, "CODE": CODE}
    command = ["iverilog", "-g2012", "-o", COMPILED, "-s", TOP]
    command += [f"-P{TOP}.{name}={value:d}" if isinstance(value, int)
                else f"-P{TOP}.{name}={value:.12e}" for name, value in settings.items()]
    command += [str(MODEL.resolve()), str(TESTBENCH.resolve())]

    log = Path(folder) / MODEL_LOG
    try:
        compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log.write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            first = (compiled.stderr.strip().splitlines() or ["no message"])[0]
            raise ModelError(f"iverilog exited with code {compiled.returncode}: {first[:100]}")
        result = subprocess.run(["vvp", "-n", COMPILED], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"cannot start {error.filename}")
    with open(log, "a") as file:
        file.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with code {result.returncode}")
    if result.stderr.strip():
        raise ModelError(f"vvp: {result.stderr.strip().splitlines()[0][:100]}")
    return parse_model(result.stdout, parameters, sweep)


def parse_model(text, parameters, sweep=SWEEP):
    """vod of the DC points by (rng, code, vid), and each range's sweep gains."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise ModelError("model output does not end with its 'end' line, truncated")
    lines = lines[:-1]

    frequencies = sweep_frequencies(sweep)
    points = dc_points()
    echoes, dc, sines = {}, [], {rng: [] for _, rng in RANGES}
    for line in lines:
        echo, point, sine = ECHO.match(line), DC.match(line), SINE.match(line)
        if echo:
            echoes[int(echo.group(1))] = [finite(field, "echo") for field in echo.group(2).split()]
        elif point:
            dc.append(((int(point.group(1)), int(point.group(2)), finite(point.group(3), "dc vid")),
                       finite(point.group(4), "dc vod")))
        elif sine:
            sines[int(sine.group(1))].append((finite(sine.group(2), "sine frequency"),
                                              finite(sine.group(3), "sine gain")))
        else:
            raise ModelError(f"unparsed model line: {line[:100]}")

    # the parameters that the model ran with
    for name, rng in RANGES:
        if rng not in echoes:
            raise ModelError(f"model printed no parameters for the {name} V/V range")
        for key, value in zip(ECHOED, echoes[rng]):
            given = parameters[f"{key}_{name}"]
            if abs(value - given) > MATCH * max(abs(given), 1e-12):
                raise ModelError(f"model ran with {key}_{name} = {value:.6g}, given {given:.6g}")

    if [point for point, _ in dc] != points:
        raise ModelError(f"model printed {len(dc)} DC points, not the {len(points)} expected")
    gains = {}
    for name, rng in RANGES:
        if len(sines[rng]) != len(frequencies) or not np.allclose(
                [frequency for frequency, _ in sines[rng]], frequencies, rtol=MATCH):
            raise ModelError(f"model sweep of the {name} V/V range has {len(sines[rng])} "
                             f"points, not the {len(frequencies)} frequencies expected")
        gains[name] = np.array([gain for _, gain in sines[rng]])
    return {point: vod for point, vod in dc}, gains


def sweep_bandwidth(frequency, magnitude, gain):
    """-3 dB frequency of a sweep against the DC gain, interpolated in log f and dB."""
    level = 20 * math.log10(gain / math.sqrt(2))
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-300))
    if decibels[0] <= level:
        raise ModelError(f"sweep starts at {frequency[0] / MEGA:.4g} MHz already 3 dB down")
    passes = waves.crossings(np.log10(frequency), decibels, level)
    if not passes:
        raise ModelError(f"sweep never falls 3 dB up to {frequency[-1] / MEGA:.4g} MHz")
    return float(10 ** passes[0][0])


# ============================================================================
# Comparison
# ============================================================================

def compare(fits, vod, gains, sweep=SWEEP):
    frequencies = sweep_frequencies(sweep)
    figures = {}
    model = {}
    for name, rng in RANGES:
        offsets, gain = range_offsets(vod, rng)
        if abs(gain / fits[name]["gain"] - 1) > GAIN_TOLERANCE:
            raise ModelError(f"model's DC gain {gain:.4g} in the {name} V/V range is not "
                             f"its parameter {fits[name]['gain']:.4g}")
        model[name] = {"gain": gain, "bw": sweep_bandwidth(frequencies, gains[name], gain),
                       **trim_fit(offsets)}
    check_ranges(model["20"]["gain"], model["5"]["gain"], "model")

    for name, _ in RANGES:
        for code in CODES[1:]:
            shift, expected = model[name]["shifts"][code], fits[name]["shifts"][code]
            if abs(shift) < LEAST_SHIFT or np.sign(shift) != np.sign(expected):
                raise ModelError(f"{name} V/V range, code {code:+d}: the model moves the offset "
                                 f"by {shift * 1e3:.4g} mV, the transistors by "
                                 f"{expected * 1e3:.4g} mV")

    for name, _ in RANGES:
        fit, run = fits[name], model[name]
        figures[f"bw_err_{name}"] = abs(run["bw"] - fit["bw"]) / fit["bw"] * 100
    for name, _ in RANGES:
        fit, run = fits[name], model[name]
        figures.update({
            f"bw_model_{name}": run["bw"] / MEGA,
            f"bw_{name}": fit["bw"] / MEGA,
            f"gain_model_{name}": run["gain"],
            f"gain_{name}": fit["gain"],
            f"f0_{name}": fit["f0"] / MEGA,
            f"zeta_{name}": fit["zeta"],
            f"offset_{name}": fit["offset"] * 1e3,
            f"step_{name}": fit["step"] * 1e3,
        })
    return figures


def figures():
    folder = environment_file("SIGNOFF_DIR")
    vod = simulate_transistors(folder)
    fits = fit_transistors(folder, vod)
    model_vod, gains = run_model(folder, model_parameters(fits))
    return compare(fits, model_vod, gains)


def main():
    return report("measure.model", figures, errors=(ValueError,))


if __name__ == "__main__":
    sys.exit(main())
