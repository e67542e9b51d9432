# ----------------------------------------------------------------------------
# test_model.py   Model fit, Icarus sweep and the model bench's checks
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model                # noqa: E402
from measure.model import ModelError     # noqa: E402
from measure.waves import MeasureError   # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tb_output.txt"

# Parameters and short sweep of the case file, distinct in each range
PARAMETERS = {
    "GAIN_20": 20.0, "F0_20": 140e6, "ZETA_20": 0.6,  "OFFSET_20": 1.0e-3,  "STEP_20": 0.4e-3,
    "GAIN_5":  5.0,  "F0_5":  200e6, "ZETA_5":  0.75, "OFFSET_5":  -2.0e-3, "STEP_5":  0.45e-3,
}
SWEEP = {"F_LOW": 100e6, "PER_DECADE": 40, "POINTS": 17}

# Frequencies of the transistor ac runs (dec 40 from 100 kHz to 3 GHz)
AC_FREQUENCIES = 1e5 * 10 ** (np.arange(180) / 40)


def two_pole(frequency, gain, f0, zeta):
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * f0
    return gain * omega ** 2 / (s ** 2 + 2 * zeta * omega * s + omega ** 2)


def dc_table(gains, offsets, steps):
    """vod of every DC point for a linear amplifier, by (rng, code, vid)."""
    return {(rng, code, vid): gains[rng] * (vid + offsets[rng] + code * steps[rng])
            for rng, code, vid in model.dc_points()}


def write_ac(folder, name, h, frequency=AC_FREQUENCIES):
    lines = [" frequency           h                   h"]
    lines += [f" {f:.12e} {value.real:.12e} {value.imag:.12e}" for f, value in zip(frequency, h)]
    (folder / f"model_ac_{name}.txt").write_text("\n".join(lines) + "\n")


def transistor_folder(folder, swapped=False):
    ranges = {"20": (20.4, 150e6, 0.65), "5": (5.07, 160e6, 0.62)}
    if swapped:
        ranges = {"20": ranges["5"], "5": ranges["20"]}
    for name, (gain, f0, zeta) in ranges.items():
        write_ac(folder, name, two_pole(AC_FREQUENCIES, gain, f0, zeta))
    return ranges


TRANSISTOR_DC = dc_table({0: 20.4, 1: 5.07}, {0: 1.2e-3, 1: -0.8e-3}, {0: 0.39e-3, 1: 0.41e-3})


# ============================================================================
# Fit
# ============================================================================

@pytest.mark.parametrize("gain, f0, zeta", [
    (20.46, 151e6, 0.65), (5.07, 154e6, 0.50), (20.0, 120e6, 0.80), (5.0, 200e6, 0.55),
])
def test_fit_recovers_two_pole(gain, f0, zeta):
    fit = model.fit_two_pole(AC_FREQUENCIES, two_pole(AC_FREQUENCIES, gain, f0, zeta))
    assert fit["gain"] == pytest.approx(gain, rel=1e-4)
    assert fit["f0"] == pytest.approx(f0, rel=1e-3)
    assert fit["zeta"] == pytest.approx(zeta, rel=1e-3)
    assert fit["bw"] == pytest.approx(model.two_pole_bandwidth(f0, zeta), rel=1e-3)


def test_two_pole_bandwidth():
    assert model.two_pole_bandwidth(100e6, 1 / math.sqrt(2)) == pytest.approx(100e6, rel=1e-12)
    assert model.two_pole_bandwidth(100e6, 1.0) == pytest.approx(64.359e6, rel=1e-4)


def test_fit_of_inverted_response_fails():
    h = -two_pole(AC_FREQUENCIES, 20, 150e6, 0.65)
    with pytest.raises(ModelError, match="not positive"):
        model.fit_two_pole(AC_FREQUENCIES, h)


def test_fit_of_one_pole_fails():
    h = 20 / (1 + 1j * AC_FREQUENCIES / 150e6)
    with pytest.raises(ModelError, match="not two poles|zeta"):
        model.fit_two_pole(AC_FREQUENCIES, h)


def test_fit_with_few_points_fails():
    frequency = AC_FREQUENCIES[::12]
    with pytest.raises(ModelError, match="fit window"):
        model.fit_two_pole(frequency, two_pole(frequency, 20, 150e6, 0.65))


def test_trim_fit():
    offsets, gain = model.range_offsets(TRANSISTOR_DC, 1)
    fit = model.trim_fit(offsets)
    assert gain == pytest.approx(5.07, rel=1e-9)
    assert fit["offset"] == pytest.approx(-0.8e-3, rel=1e-9)
    assert fit["step"] == pytest.approx(0.41e-3, rel=1e-9)
    assert fit["shifts"][8] == pytest.approx(8 * 0.41e-3, rel=1e-9)
    assert fit["shifts"][-8] == pytest.approx(-8 * 0.41e-3, rel=1e-9)


def test_fit_transistors(tmp_path):
    ranges = transistor_folder(tmp_path)
    fits = model.fit_transistors(tmp_path, TRANSISTOR_DC)
    for name, (gain, f0, zeta) in ranges.items():
        assert fits[name]["f0"] == pytest.approx(f0, rel=1e-3)
        assert fits[name]["zeta"] == pytest.approx(zeta, rel=1e-3)
    parameters = model.model_parameters(fits)
    assert parameters["GAIN_20"] == pytest.approx(20.4, rel=1e-4)
    assert parameters["STEP_5"] == pytest.approx(0.41e-3, rel=1e-9)
    assert parameters["OFFSET_20"] == pytest.approx(1.2e-3, rel=1e-9)


def test_missing_ac_file_fails(tmp_path):
    transistor_folder(tmp_path)
    (tmp_path / "model_ac_5.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.fit_transistors(tmp_path, TRANSISTOR_DC)


# ============================================================================
# Swapped range and trim sign
# ============================================================================

def test_ranges_in_order_pass():
    model.check_ranges(20.4, 5.07, "transistors")


def test_ranges_swapped_fail():
    with pytest.raises(ModelError, match="not above"):
        model.check_ranges(5.07, 20.4, "transistors")


def test_swapped_transistor_ranges_fail(tmp_path):
    transistor_folder(tmp_path, swapped=True)
    swapped = dc_table({0: 5.07, 1: 20.4}, {0: -0.8e-3, 1: 1.2e-3}, {0: 0.41e-3, 1: 0.39e-3})
    with pytest.raises(ModelError, match="transistors: gain of the 20 V/V range"):
        model.fit_transistors(tmp_path, swapped)


def test_transistor_trim_against_its_sign_fails(tmp_path):
    transistor_folder(tmp_path)
    flipped = dc_table({0: 20.4, 1: 5.07}, {0: 1.2e-3, 1: -0.8e-3}, {0: 0.39e-3, 1: -0.41e-3})
    with pytest.raises(ModelError, match="5 V/V range: code"):
        model.fit_transistors(tmp_path, flipped)


def fitted(tmp_path):
    transistor_folder(tmp_path)
    return model.fit_transistors(tmp_path, TRANSISTOR_DC)


def model_sweep(fits, sweep=model.SWEEP):
    frequency = model.sweep_frequencies(sweep)
    return {name: np.abs(two_pole(frequency, fits[name]["gain"], fits[name]["f0"], fits[name]["zeta"]))
            for name, _ in model.RANGES}


def test_compare_of_a_faithful_model(tmp_path):
    fits = fitted(tmp_path)
    figures = model.compare(fits, TRANSISTOR_DC, model_sweep(fits))
    assert figures["bw_err_20"] < 0.2
    assert figures["bw_err_5"] < 0.2
    assert figures["gain_model_20"] == pytest.approx(20.4, rel=1e-6)
    assert figures["step_5"] == pytest.approx(0.41, rel=1e-6)


def test_compare_reads_bandwidth_error(tmp_path):
    fits = fitted(tmp_path)
    frequency = model.sweep_frequencies()
    gains = model_sweep(fits)
    gains["5"] = np.abs(two_pole(frequency, fits["5"]["gain"], 1.2 * fits["5"]["f0"], fits["5"]["zeta"]))
    figures = model.compare(fits, TRANSISTOR_DC, gains)
    assert figures["bw_err_5"] == pytest.approx(20, abs=0.3)
    assert figures["bw_err_20"] < 0.2


def test_swapped_model_ranges_fail(tmp_path):
    fits = fitted(tmp_path)
    swapped = dc_table({0: 5.07, 1: 20.4}, {0: -0.8e-3, 1: 1.2e-3}, {0: 0.41e-3, 1: 0.39e-3})
    with pytest.raises(ModelError):
        model.compare(fits, swapped, model_sweep(fits))


@pytest.mark.parametrize("steps", [{0: -0.39e-3, 1: 0.41e-3}, {0: 0.39e-3, 1: -0.41e-3}])
def test_flipped_model_trim_fails(tmp_path, steps):
    fits = fitted(tmp_path)
    flipped = dc_table({0: 20.4, 1: 5.07}, {0: 1.2e-3, 1: -0.8e-3}, steps)
    with pytest.raises(ModelError, match="code \\+8: the model moves the offset"):
        model.compare(fits, flipped, model_sweep(fits))


def test_dead_model_trim_fails(tmp_path):
    fits = fitted(tmp_path)
    dead = dc_table({0: 20.4, 1: 5.07}, {0: 1.2e-3, 1: -0.8e-3}, {0: 0.39e-3, 1: 0.0})
    with pytest.raises(ModelError, match="5 V/V range, code \\+8"):
        model.compare(fits, dead, model_sweep(fits))


def test_model_gain_off_its_parameter_fails(tmp_path):
    fits = fitted(tmp_path)
    doubled = dc_table({0: 40.8, 1: 5.07}, {0: 1.2e-3, 1: -0.8e-3}, {0: 0.39e-3, 1: 0.41e-3})
    with pytest.raises(ModelError, match="not its parameter"):
        model.compare(fits, doubled, model_sweep(fits))


# ============================================================================
# Sweep bandwidth
# ============================================================================

def test_sweep_bandwidth():
    frequency = model.sweep_frequencies()
    magnitude = np.abs(two_pole(frequency, 20, 150e6, 0.65))
    assert model.sweep_bandwidth(frequency, magnitude, 20) == pytest.approx(
        model.two_pole_bandwidth(150e6, 0.65), rel=2e-3)


def test_sweep_starting_in_the_roll_off_fails():
    frequency = 400e6 * 10 ** (np.arange(10) / 40)
    with pytest.raises(ModelError, match="already 3 dB down"):
        model.sweep_bandwidth(frequency, np.abs(two_pole(frequency, 20, 150e6, 0.65)), 20)


def test_sweep_that_never_falls_fails():
    frequency = model.sweep_frequencies()
    with pytest.raises(ModelError, match="never falls"):
        model.sweep_bandwidth(frequency, np.abs(two_pole(frequency, 20, 3e9, 0.65)), 20)


# ============================================================================
# Model in Icarus
# ============================================================================

def test_icarus_sweep_gives_two_pole_bandwidth(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    vod, gains = model.run_model(tmp_path, PARAMETERS, SWEEP)
    frequency = model.sweep_frequencies(SWEEP)
    for name, rng in model.RANGES:
        offsets, gain = model.range_offsets(vod, rng)
        fit = model.trim_fit(offsets)
        expected = model.two_pole_bandwidth(PARAMETERS[f"F0_{name}"], PARAMETERS[f"ZETA_{name}"])
        assert gain == pytest.approx(PARAMETERS[f"GAIN_{name}"], rel=1e-5)
        assert model.sweep_bandwidth(frequency, gains[name], gain) == pytest.approx(expected, rel=0.01)
        assert fit["offset"] == pytest.approx(PARAMETERS[f"OFFSET_{name}"], rel=1e-4)
        assert fit["step"] == pytest.approx(PARAMETERS[f"STEP_{name}"], rel=1e-4)


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ModelError, match="missing"):
        model.run_model(tmp_path, PARAMETERS, SWEEP)


# ============================================================================
# Model output
# ============================================================================

def case_lines():
    return CASE.read_text().splitlines()


def parse(lines, parameters=PARAMETERS):
    return model.parse_model("\n".join(lines) + "\n", parameters, SWEEP)


def test_case_output_parses():
    vod, gains = parse(case_lines())
    assert len(vod) == len(model.dc_points())
    assert vod[(0, 8, 0.0)] == pytest.approx(20 * (1e-3 + 8 * 0.4e-3), rel=1e-6)
    assert len(gains["5"]) == SWEEP["POINTS"]


def test_truncated_output_fails():
    with pytest.raises(ModelError, match="truncated"):
        parse(case_lines()[:-4])


def test_missing_sine_points_fail():
    lines = case_lines()
    with pytest.raises(ModelError, match="sweep of the 5 V/V range"):
        parse(lines[:-4] + lines[-1:])


def test_missing_dc_point_fails():
    lines = [line for line in case_lines() if not line.startswith("dc 1 -8")]
    with pytest.raises(ModelError, match="DC points"):
        parse(lines)


@pytest.mark.parametrize("old, new", [
    ("sine 0 1.000000000000e+08", "sine 0 1.00000000x000e+08"),
    ("sine 0 1.000000000000e+08", "sine 0 nan"),
    ("dc 0 8 ", "dc 0 eight "),
    ("model 1 ", "model 1 5.0 "),
])
def test_garbled_line_fails(old, new):
    lines = case_lines()
    index = next(number for number, line in enumerate(lines) if line.startswith(old))
    lines[index] = lines[index].replace(old, new, 1)
    with pytest.raises(ModelError):
        parse(lines)


def test_stray_line_fails():
    lines = case_lines()
    with pytest.raises(ModelError, match="unparsed model line"):
        parse(lines[:5] + ["VCD info: dumpfile opened"] + lines[5:])


def test_other_parameters_fail():
    with pytest.raises(ModelError, match="F0_5"):
        parse(case_lines(), {**PARAMETERS, "F0_5": 2 * PARAMETERS["F0_5"]})


# ============================================================================
# ngspice output
# ============================================================================

def spice_output(values, temperature=27.0, analyses=None):
    count = len(model.RANGES) + len(values) if analyses is None else analyses
    lines = ["Note: Compatibility modes selected: hs a", "Circuit: csa-100 model fit"]
    lines += [f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000"] * count
    lines += [f"vod_{index} = {value:.12e}" for index, value in enumerate(values)]
    return "\n".join(lines) + "\n"


POINT_VALUES = [TRANSISTOR_DC[point] for point in model.dc_points()]


def test_spice_points_parse():
    vod = model.parse_points(spice_output(POINT_VALUES, 125.0), 125.0)
    assert vod == pytest.approx(TRANSISTOR_DC, rel=1e-11)


def test_missing_spice_point_fails():
    with pytest.raises(ModelError, match="no value for points \\[11\\]"):
        model.parse_points(spice_output(POINT_VALUES[:-1], analyses=14), 27.0)


def test_garbled_spice_point_fails():
    text = spice_output(POINT_VALUES).replace("vod_3 = ", "vod_3 = x")
    with pytest.raises(ModelError, match="not a number"):
        model.parse_points(text, 27.0)


def test_repeated_spice_point_fails():
    text = spice_output(POINT_VALUES) + "vod_2 = 1.0e-03\n"
    with pytest.raises(ModelError, match="repeated"):
        model.parse_points(text, 27.0)


def test_spice_at_another_temperature_fails():
    with pytest.raises(ModelError, match="expected 14 at -40 C"):
        model.parse_points(spice_output(POINT_VALUES, 27.0), -40.0)


def test_spice_with_a_missing_analysis_fails():
    with pytest.raises(ModelError, match="13 analyses"):
        model.parse_points(spice_output(POINT_VALUES, analyses=13), 27.0)


def test_deck_lists_every_point(tmp_path):
    deck = model.write_deck(tmp_path, "header.spice", "cells.spice", "fixture.sp").read_text()
    assert deck.startswith("CSA-100 ")
    assert deck.count("\nop\n") == len(model.dc_points())
    assert deck.count("\nac dec 40 100k 3g\n") == 2
    assert "set num_threads=1" in deck
    assert ".param vdd" not in deck and ".param vcm" not in deck
    assert "alterparam s=1\nalterparam m=8\n" in deck
