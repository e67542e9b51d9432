# ----------------------------------------------------------------------------
# test_characteristics.py   Noise, rejection and linearity through measure.post
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.characteristics import integrated_noise      # noqa: E402
from test_post import expect_failure, post, write_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"

NOISE_FREQUENCY = np.logspace(4, 9, 101)
AC_FREQUENCY = 10 ** (1 + np.arange(71) / 10)


# ============================================================================
# noise
# ============================================================================
# The 20 V/V range has a white output density of 100 nV/sqrt(Hz) and a gain
# of 20, the 5 V/V range a 1/f output density with a gain of 5. Both power
# laws integrate exactly.

WHITE = 100e-9
WHITE_RMS = WHITE * math.sqrt(1e9 - 1e4)
FLICKER = 1e-9
FLICKER_RMS = math.sqrt(FLICKER * math.log(1e5))


def totals_text(onoise_total, poly=(3e-4, 4e-4)):
    lines = [f"inoise_total = {onoise_total / 20:.6e}", f"onoise_total = {onoise_total:.6e}"]
    for number, value in enumerate(poly):
        part = "rbody" if number % 2 == 0 else "rhead"
        lines += [f"onoise_total_r.xdut.xdegen.x{number}.{part} = {value:.6e}",
                  f"onoise_total_r.xdut.xdegen.x{number}.{part}_thermal = {value:.6e}"]
    lines.append("onoise_total.m.xdut.xpair.x0.msky130_fd_pr__pfet_01v8 = 2.3e-03")
    return "\n".join(lines) + "\n"


def noise_folder(folder):
    write_wrdata(folder / "noise_20.txt", "frequency", NOISE_FREQUENCY,
                 {"onoise_spectrum": np.full(101, WHITE),
                  "inoise_spectrum": np.full(101, WHITE / 20)})
    flicker = np.sqrt(FLICKER / NOISE_FREQUENCY)
    write_wrdata(folder / "noise_5.txt", "frequency", NOISE_FREQUENCY,
                 {"onoise_spectrum": flicker, "inoise_spectrum": flicker / 5})
    shutil.copy(CASES / "noise_total.txt", folder / "noise_total_20.txt")
    shutil.copy(CASES / "noise_run.log", folder / "run.log")
    (folder / "noise_total_5.txt").write_text(totals_text(FLICKER_RMS))
    return folder


def test_noise(tmp_path):
    code, figures, _ = post(noise_folder(tmp_path), "noise")
    assert code == 0
    assert figures == pytest.approx({
        "noise_out_20": WHITE_RMS * 1e3,
        "noise_in_20": WHITE_RMS / 20 * 1e3,
        "density_in_20": 5.0,
        "noise_poly_20": math.hypot(math.hypot(3e-4, 4e-4), 1.2e-4) * 1e3,
        "noise_out_5": FLICKER_RMS * 1e3,
        "noise_in_5": FLICKER_RMS / 5 * 1e3,
        "density_in_5": math.sqrt(FLICKER / 1e6) / 5 * 1e9,
        "noise_poly_5": 0.5,
    }, rel=1e-5)


def test_integrated_noise_of_one_pole():
    frequency = np.logspace(4, 9, 101)
    corner = 150e6
    density = 50e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    exact = 50e-9 * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(1e4 / corner)))
    assert integrated_noise(frequency, density) == pytest.approx(exact, rel=1e-3)


def test_noise_total_disagrees(tmp_path):
    (noise_folder(tmp_path) / "noise_total_5.txt").write_text(totals_text(2 * FLICKER_RMS))
    expect_failure(tmp_path, "noise", "ngspice's onoise_total")


def test_noise_without_poly_resistors(tmp_path):
    (noise_folder(tmp_path) / "noise_total_5.txt").write_text(totals_text(FLICKER_RMS, poly=()))
    expect_failure(tmp_path, "noise", "no poly resistor")


def test_noise_silent_poly_resistors(tmp_path):
    (noise_folder(tmp_path) / "noise_total_5.txt").write_text(totals_text(FLICKER_RMS, poly=(0, 0)))
    expect_failure(tmp_path, "noise", "make no noise")


def test_noise_missing_totals(tmp_path):
    (noise_folder(tmp_path) / "noise_total_5.txt").unlink()
    expect_failure(tmp_path, "noise", "noise_total_5.txt: file missing")


def test_noise_garbled_totals(tmp_path):
    path = noise_folder(tmp_path) / "noise_total_20.txt"
    path.write_text(path.read_text().replace("onoise_total = 3.162262e-03", "onoise_total = 3.16x"))
    expect_failure(tmp_path, "noise", "not a number")


def test_noise_unparsed_totals(tmp_path):
    path = noise_folder(tmp_path) / "noise_total_20.txt"
    path.write_text(path.read_text() + "Error: no such vector\n")
    expect_failure(tmp_path, "noise", "unparsed")


def test_noise_narrow_band(tmp_path):
    noise_folder(tmp_path)
    frequency = np.logspace(3, 9, 121)
    write_wrdata(tmp_path / "noise_20.txt", "frequency", frequency,
                 {"onoise_spectrum": np.full(121, WHITE), "inoise_spectrum": np.full(121, WHITE / 20)})
    expect_failure(tmp_path, "noise", "expected 1e+04 Hz to 1e+09 Hz")


def test_noise_on_klu(tmp_path):
    path = noise_folder(tmp_path) / "run.log"
    text = path.read_text()
    head, tail = text.rsplit("SPARSE 1.3", 1)
    path.write_text(head + "KLU" + tail)
    expect_failure(tmp_path, "noise", "the noise analysis ran on KLU")


def test_noise_without_run_log(tmp_path):
    (noise_folder(tmp_path) / "run.log").unlink()
    expect_failure(tmp_path, "noise", "run.log: file missing")


def test_noise_missing_spectrum(tmp_path):
    write_wrdata(noise_folder(tmp_path) / "noise_5.txt", "frequency", NOISE_FREQUENCY,
                 {"onoise_spectrum": np.full(101, WHITE)})
    expect_failure(tmp_path, "noise", "vector inoise_spectrum missing")


# ============================================================================
# rejection
# ============================================================================
# Each disturbance is the differential gain scaled down by a rejection in
# dB that is a straight line in log frequency, so that the figures at the
# grid points are known.

def rejection_file(path, gain, psrr, cmrr):
    """psrr and cmrr as (dB at 10 Hz, dB per decade)."""
    decades = np.log10(AC_FREQUENCY) - 1
    hd = gain / (1 + 1j * AC_FREQUENCY / 150e6)
    hs = -hd * 10 ** (-(psrr[0] + psrr[1] * decades) / 20)
    hc = 1j * hd * 10 ** (-(cmrr[0] + cmrr[1] * decades) / 20)
    write_wrdata(path, "frequency", AC_FREQUENCY, {"hd": hd, "hs": hs, "hc": hc})


def rejection_folder(folder, worse="5"):
    better, poorer = ((80, -4), (90, -6)), ((70, -3), (85, -8))
    first, second = (better, poorer) if worse == "5" else (poorer, better)
    rejection_file(folder / "rejection_20.txt", 20, *first)
    rejection_file(folder / "rejection_5.txt", 5, *second)
    return folder


def expected_rejection(psrr, cmrr):
    return {"1m": psrr[0] + 5 * psrr[1], "10m": psrr[0] + 6 * psrr[1],
            "dc": cmrr[0], "cm10m": cmrr[0] + 6 * cmrr[1]}


@pytest.mark.parametrize("worse", ["5", "20"])
def test_rejection_worse_range(tmp_path, worse):
    code, figures, _ = post(rejection_folder(tmp_path, worse), "rejection")
    better = expected_rejection((80, -4), (90, -6))
    poorer = expected_rejection((70, -3), (85, -8))
    ranges = {"20": better, "5": poorer} if worse == "5" else {"20": poorer, "5": better}
    expected = {}
    for gain, values in ranges.items():
        expected[f"psrr_1m_{gain}"] = values["1m"]
        expected[f"psrr_10m_{gain}"] = values["10m"]
        expected[f"cmrr_dc_{gain}"] = values["dc"]
        expected[f"cmrr_10m_{gain}"] = values["cm10m"]
    expected.update({"psrr": 52, "cmrr_dc": 85, "cmrr_10m": 37})
    assert code == 0
    assert figures == pytest.approx(expected, abs=1e-4)


def test_rejection_worse_frequency(tmp_path):
    rejection_file(tmp_path / "rejection_20.txt", 20, (60, 1), (90, -6))
    rejection_file(tmp_path / "rejection_5.txt", 5, (80, -2), (90, -6))
    code, figures, _ = post(tmp_path, "rejection")
    assert code == 0
    assert figures["psrr_1m_20"] == pytest.approx(65, abs=1e-4)
    assert figures["psrr_10m_20"] == pytest.approx(66, abs=1e-4)
    assert figures["psrr"] == pytest.approx(65, abs=1e-4)


def test_rejection_symmetric_circuit(tmp_path):
    rejection_folder(tmp_path)
    hd = 20 / (1 + 1j * AC_FREQUENCY / 150e6)
    write_wrdata(tmp_path / "rejection_20.txt", "frequency", AC_FREQUENCY,
                 {"hd": hd, "hs": np.zeros_like(hd), "hc": hd * 1e-4})
    expect_failure(tmp_path, "rejection", "exactly symmetric")


def test_rejection_without_dc_point(tmp_path):
    rejection_folder(tmp_path)
    frequency = np.logspace(3, 8, 51)
    hd = 5 / (1 + 1j * frequency / 150e6)
    write_wrdata(tmp_path / "rejection_5.txt", "frequency", frequency,
                 {"hd": hd, "hs": hd * 1e-3, "hc": hd * 1e-4})
    expect_failure(tmp_path, "rejection", "too high to stand for DC")


def test_rejection_short_record(tmp_path):
    rejection_folder(tmp_path)
    frequency = np.logspace(1, 6.5, 56)
    hd = 5 / (1 + 1j * frequency / 150e6)
    write_wrdata(tmp_path / "rejection_5.txt", "frequency", frequency,
                 {"hd": hd, "hs": hd * 1e-3, "hc": hd * 1e-4})
    expect_failure(tmp_path, "rejection", "lies outside the record")


def test_rejection_missing_vector(tmp_path):
    rejection_folder(tmp_path)
    hd = 20 / (1 + 1j * AC_FREQUENCY / 150e6)
    write_wrdata(tmp_path / "rejection_20.txt", "frequency", AC_FREQUENCY,
                 {"hd": hd, "hs": hd * 1e-3})
    expect_failure(tmp_path, "rejection", "vector hc missing")


def test_rejection_missing_file(tmp_path):
    (rejection_folder(tmp_path) / "rejection_5.txt").unlink()
    expect_failure(tmp_path, "rejection", "rejection_5.txt: file missing")


# ============================================================================
# linearity
# ============================================================================
# A quadratic bow on a symmetric sweep of 21 points leaves the slope alone,
# and departs from the fitted line most at the ends, by c*s^2*(1 - 11/30).

def bowed(span, gain, bow, descending=False):
    vid = np.linspace(-span, span, 21)
    if descending:
        vid = vid[::-1]
    return vid, gain * vid + bow * vid ** 2 + 3e-3


def linearity_folder(folder, bow_20, bow_5):
    vid, vod = bowed(0.02, 20, bow_20)
    write_wrdata(folder / "linearity_20.txt", "v-sweep", vid, {"vod": vod})
    vid, vod = bowed(0.08, -5, bow_5, descending=True)
    write_wrdata(folder / "linearity_5.txt", "v-sweep", vid, {"vod": vod})
    return folder


def departure(span, bow):
    return 100 * abs(bow) * span ** 2 * (1 - 11 / 30) / 0.4


@pytest.mark.parametrize("bow_20, bow_5", [(10.0, -0.5), (2.0, 1.0)])
def test_linearity_worse_range(tmp_path, bow_20, bow_5):
    code, figures, _ = post(linearity_folder(tmp_path, bow_20, bow_5), "linearity")
    expected_20, expected_5 = departure(0.02, bow_20), departure(0.08, bow_5)
    assert expected_20 != pytest.approx(expected_5, rel=0.1)
    assert code == 0
    assert figures == pytest.approx({
        "linearity_20": expected_20, "gain_20": 20,
        "linearity_5": expected_5, "gain_5": -5,
        "linearity": max(expected_20, expected_5),
    }, rel=1e-5)


def test_linearity_short_sweep(tmp_path):
    linearity_folder(tmp_path, 1.0, 1.0)
    vid, vod = bowed(0.01, 20, 1.0)
    write_wrdata(tmp_path / "linearity_20.txt", "v-sweep", vid, {"vod": vod})
    expect_failure(tmp_path, "linearity", "short of 20 mV each way")


def test_linearity_wider_sweep_fits_full_scale_only(tmp_path):
    linearity_folder(tmp_path, 1.0, 1.0)
    vid = np.linspace(-0.04, 0.04, 41)
    vod = np.where(np.abs(vid) <= 0.02, 20 * vid, 20 * np.sign(vid) * 0.02)
    write_wrdata(tmp_path / "linearity_20.txt", "v-sweep", vid, {"vod": vod})
    code, figures, _ = post(tmp_path, "linearity")
    assert code == 0
    assert figures["linearity_20"] == pytest.approx(0, abs=1e-6)
    assert figures["gain_20"] == pytest.approx(20, rel=1e-6)


def test_linearity_wrong_scale(tmp_path):
    linearity_folder(tmp_path, 1.0, 1.0)
    vid, vod = bowed(0.08, 5, 1.0)
    write_wrdata(tmp_path / "linearity_5.txt", "time", vid, {"vod": vod})
    expect_failure(tmp_path, "linearity", "scale is time, expected v-sweep")


def test_linearity_folded_sweep(tmp_path):
    linearity_folder(tmp_path, 1.0, 1.0)
    vid, vod = bowed(0.02, 20, 1.0)
    vid[5], vid[6] = vid[6], vid[5]
    write_wrdata(tmp_path / "linearity_20.txt", "v-sweep", vid, {"vod": vod})
    expect_failure(tmp_path, "linearity", "not monotonic")


def test_linearity_missing_file(tmp_path):
    (linearity_folder(tmp_path, 1.0, 1.0) / "linearity_20.txt").unlink()
    expect_failure(tmp_path, "linearity", "linearity_20.txt: file missing")
