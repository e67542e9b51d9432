# ----------------------------------------------------------------------------
# test_bias.py   Opened bias netlist and the margins of its loops
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bias                # noqa: E402
from measure.waves import MeasureError  # noqa: E402
from test_post import write_wrdata      # noqa: E402

NETLIST = """* cells
.subckt csa_pair vdd vss inp inn sp sn xp xn ibp
XMP xp inp sp sp sky130_fd_pr__pfet_01v8 l=0.25 w=300
.ends csa_pair
.subckt csa_bias vdd vss ibp ibd ibt ibs ibc idac
XMvgs drive vgs vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20
XMfollow sum drive vgs vss
+ sky130_fd_pr__nfet_01v8_lvt l=1 w=4
XRvgs vss vgs vss sky130_fd_pr__res_high_po w=0.35 l=209
XMtdeg tdrain tgate tdeg vss sky130_fd_pr__nfet_01v8_lvt l=0.18 w=80
.ends csa_bias
"""

CORE = """.subckt csa_core vdd vss inp inn
xpair vdd vss inp inn sp sn xp xn ibp csa_pair
xbias vdd vss ibp ibd ibt ibs ibc idac csa_bias
.ends csa_core
"""


# ============================================================================
# Opened netlists
# ============================================================================

def test_follower_gate_moves_to_the_probe():
    opened = bias.open_bias(NETLIST).splitlines()
    assert opened[0].split()[:2] == [".subckt", "csa_bias_open"]
    assert "XMfollow sum drive_loop vgs vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4" in opened
    assert "xloop drive drive_loop loop_probe" in opened
    assert "XMvgs drive vgs vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20" in opened
    assert opened[-1] == ".ends csa_bias_open"
    assert not any("csa_pair" in line for line in opened)


def test_tracking_gate_moves_to_the_probe():
    opened = bias.open_bias(NETLIST, bias.TRACK_DEVICE).splitlines()
    assert "XMtdeg tdrain drive_loop tdeg vss sky130_fd_pr__nfet_01v8_lvt l=0.18 w=80" in opened
    assert "xloop tgate drive_loop loop_probe" in opened
    assert "XMfollow sum drive vgs vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4" in opened


def test_missing_follower_fails():
    with pytest.raises(MeasureError, match="XMfollow found 0 times"):
        bias.open_bias(NETLIST.replace("XMfollow", "XMother"))


def test_second_follower_fails():
    doubled = NETLIST.replace("XRvgs", "XMfollow a drive b vss sky130_fd_pr__nfet_01v8_lvt\nXRvgs")
    with pytest.raises(MeasureError, match="XMfollow found 2 times"):
        bias.open_bias(doubled)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="csa_bias found 0 times"):
        bias.open_bias(NETLIST.replace("csa_bias", "csa_other"))


def test_unterminated_cell_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        bias.open_bias(NETLIST.replace(".ends csa_bias", ""))


def test_core_takes_the_opened_cell():
    opened = bias.open_core(CORE).splitlines()
    assert opened[0] == ".subckt csa_core_open vdd vss inp inn"
    assert "xbias vdd vss ibp ibd ibt ibs ibc idac csa_bias_open" in opened
    assert "xpair vdd vss inp inn sp sn xp xn ibp csa_pair" in opened
    assert opened[-1] == ".ends csa_core_open"


def test_core_without_bias_fails():
    with pytest.raises(MeasureError, match="placed 0 times"):
        bias.open_core(CORE.replace(" csa_bias\n", " csa_other\n"))


# ============================================================================
# Phase margin from the probe's files
# ============================================================================
# The driving side is a Thevenin source -A(s) v(b) behind r_out, the driven
# side a resistance r_in to ground, so the true loop gain is
# A(s) r_in / (r_in + r_out) and its margin is known.

FREQUENCY = np.logspace(3, 10, 561)
R_OUT, R_IN = 1e3, 1e6


def forward(frequency, dc_gain, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / 1e5) * (1 + s / second_pole))


def resonant(frequency, dc_gain, quality):
    s = 1j * frequency / 1e7
    return dc_gain / (s * s + s / quality + 1)


def write_loop(folder, dc_gain, second_pole, shape=forward):
    a = shape(FREQUENCY, dc_gain, second_pole)
    v_voltage = 1 / (1 + a + R_OUT / R_IN)
    i_voltage = -v_voltage / R_IN
    v_current = 1 / (1 / R_IN + (1 + a) / R_OUT)
    i_current = v_current * (1 + a) / R_OUT
    write_wrdata(folder / "loop_v.txt", "frequency", FREQUENCY,
                 {"probe_voltage": v_voltage, "probe_current": i_voltage})
    write_wrdata(folder / "loop_i.txt", "frequency", FREQUENCY,
                 {"probe_voltage": v_current, "probe_current": i_current})


def expected_margin(dc_gain, second_pole):
    loop = forward(FREQUENCY, dc_gain, second_pole) * R_IN / (R_IN + R_OUT)
    index = int(np.nonzero(np.abs(loop) < 1)[0][0])
    return 180 + math.degrees(np.angle(loop[index]))


@pytest.mark.parametrize("second_pole", [3e6, 30e6])
def test_margin_of_a_known_loop(tmp_path, second_pole):
    write_loop(tmp_path, 100, second_pole)
    figures = bias.ref_margin(tmp_path)
    assert figures["ref_pm"] == pytest.approx(expected_margin(100, second_pole), abs=1.0)
    assert figures["ref_dc_gain_db"] == pytest.approx(20 * math.log10(100 * R_IN / (R_IN + R_OUT)),
                                                      abs=0.05)


def test_lower_second_pole_gives_lower_margin(tmp_path):
    write_loop(tmp_path, 100, 3e6)
    low = bias.ref_margin(tmp_path)["ref_pm"]
    write_loop(tmp_path, 100, 30e6)
    high = bias.ref_margin(tmp_path)["ref_pm"]
    assert low < 40 < 70 < high


def test_missing_current_run_fails(tmp_path):
    write_loop(tmp_path, 100, 30e6)
    (tmp_path / "loop_i.txt").unlink()
    with pytest.raises(MeasureError, match="loop_i.txt: file missing"):
        bias.ref_margin(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_loop(tmp_path, 100, 30e6)
    path = tmp_path / "loop_v.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:20] + " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bias.ref_margin(tmp_path)


# ============================================================================
# Largest gain of the tracking loop
# ============================================================================

@pytest.mark.parametrize("dc_gain", [0.3, 0.6])
def test_tracking_gain_of_a_flat_loop(tmp_path, dc_gain):
    write_loop(tmp_path, dc_gain, 30e6)
    expected = dc_gain * R_IN / (R_IN + R_OUT)
    assert bias.track_gain(tmp_path)["track_gain"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("quality", [0.5, 2.0])
def test_tracking_gain_takes_the_peak(tmp_path, quality):
    write_loop(tmp_path, 0.3, quality, shape=resonant)
    loop = np.abs(resonant(FREQUENCY, 0.3, quality)) * R_IN / (R_IN + R_OUT)
    figure = bias.track_gain(tmp_path)["track_gain"]
    assert figure == pytest.approx(float(np.max(loop)), rel=1e-3)
    assert (figure > 0.5) == (quality > 1)


def test_tracking_gain_without_its_runs_fails(tmp_path):
    write_loop(tmp_path, 0.3, 30e6)
    (tmp_path / "loop_v.txt").unlink()
    with pytest.raises(MeasureError, match="loop_v.txt: file missing"):
        bias.track_gain(tmp_path)


# ============================================================================
# Supply of the run
# ============================================================================

def test_supply_of_the_corner_passes():
    bias.check_supply("Circuit: x\nv(vdd) = 1.620000e+00\n", "1.62")


@pytest.mark.parametrize("text, expected, message", [
    ("v(vdd) = 1.800000e+00\n", "1.62", "supply is 1.8 V"),
    ("no supply here\n", "1.62", "0 times"),
    ("v(vdd) = 1.62\nv(vdd) = 1.62\n", "1.62", "2 times"),
    ("v(vdd) = 1.62\n", None, "SIGNOFF_VDD is not set"),
])
def test_wrong_or_missing_supply_fails(text, expected, message):
    with pytest.raises(MeasureError, match=message):
        bias.check_supply(text, expected)
