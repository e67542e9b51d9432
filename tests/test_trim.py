# ----------------------------------------------------------------------------
# test_trim.py   Trim search logic and a run on a behavioural fixture
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import trim                 # noqa: E402
from measure.trim import TrimError       # noqa: E402

FIXTURE = ROOT / "benches" / "servo_fixture.sp"
CORE = ROOT / "tests" / "cases" / "servo_core.spice"
SERVO_GAIN = 1000
SERVO_SPAN = 20.0


# ============================================================================
# Decision logic
# ============================================================================

@pytest.mark.parametrize("code, bits", [(0, (0, 0)), (-5, (1, 5)), (7, (0, 7)), (-31, (1, 31))])
def test_code_bits(code, bits):
    assert trim.code_bits(code) == bits


def test_code_outside_range_fails():
    with pytest.raises(TrimError):
        trim.code_bits(32)


@pytest.mark.parametrize("offset, code", [
    (3.3e-3, -8), (-5.1e-3, 13), (0.1e-3, 0), (0.21e-3, -1), (-0.21e-3, 1),
    (20e-3, -31), (-20e-3, 31),
])
def test_predicted_code(offset, code):
    assert trim.predict_code(offset) == code


def test_offset_from_two_points():
    assert trim.input_offset(66e-3, 86e-3) == pytest.approx(3.3e-3, rel=1e-9)
    assert trim.input_offset(-25.5e-3, -20.5e-3) == pytest.approx(-5.1e-3, rel=1e-9)


def test_offset_without_gain_fails():
    with pytest.raises(TrimError, match="not positive"):
        trim.input_offset(66e-3, 46e-3)


@pytest.mark.parametrize("offsets, code", [
    ({-1: 0.1e-3, 0: -0.3e-3, 1: 0.05e-3}, 1),
    ({1: 0.05e-3, 0: -0.3e-3, -1: 0.1e-3}, 1),
    ({2: 0.1e-3, 3: -0.1e-3}, 2),
    ({3: -0.1e-3, 2: 0.1e-3}, 2),
    ({-1: 0.2e-3, 1: -0.2e-3}, 1),
    ({1: -0.2e-3, -1: 0.2e-3}, 1),
])
def test_chosen_code(offsets, code):
    assert trim.choose_code(offsets) == code


def table(offset, step):
    measured = []

    def measure(code):
        measured.append(code)
        return offset + code * step
    return measure, measured


@pytest.mark.parametrize("offset, step, code", [
    (3.3e-3, 0.4e-3, -8),
    (3.3e-3, 0.38e-3, -9),
    (-5.1e-3, 0.43e-3, 12),
    (-5.1e-3, 0.30e-3, 17),
    (15e-3, 0.4e-3, -31),
    (0.05e-3, 0.4e-3, 0),
])
def test_search(offset, step, code):
    measure, measured = table(offset, step)
    chosen, offsets = trim.search_code(measure)
    assert chosen == code
    assert len(measured) == len(set(measured)) <= 10
    assert all(offsets[number] == offset + number * step for number in measured)


@pytest.mark.parametrize("offsets", [[0.2e-3, -0.5e-3], [-0.5e-3, 0.2e-3]])
def test_worst_offset(offsets):
    assert trim.worst_offset(offsets) == 0.5e-3


# ============================================================================
# Parsing of ngspice's answers
# ============================================================================

ANSWER = [
    "ngspice 65 -> alterparam vid=0\n",
    "ngspice 69 -> reset\n",
    "Reset re-loads circuit csa-100 offset trim search\n",
    "\n",
    "Circuit: csa-100 offset trim search\n",
    "ngspice 72 -> op\n",
    "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n",
    "Using SPARSE 1.3 as Direct Linear Solver\n",
    " Reference value :  0.00000e+00\n",
    "No. of Data Rows : 1\n",
    "ngspice 75 -> print trim_vid trim_vod trim_vf\n",
    "trim_vid = 2.400000000000e-03\n",
    "trim_vod = -2.400000000000e-06\n",
    "trim_vf = 3.195151636324e-01\n",
]


def test_answer_parsed():
    assert trim.parse_point(ANSWER, 125) == (2.4e-3, -2.4e-6, 0.3195151636324)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["Note: Transient op started\n"], "Transient op"),
    (lambda lines: lines + ["Warning: singular matrix:  check node 1\n"], "singular"),
    (lambda lines: lines + ["a line nobody expects\n"], "unparsed"),
    (lambda lines: lines + ["trim_vod = 1e-3\n"], "printed twice"),
    (lambda lines: lines[:-1], "printed"),
    (lambda lines: [line for line in lines if not line.startswith("trim_vid")], "printed"),
    (lambda lines: [line.replace("2.4000", "2.4x00") for line in lines], "unparsed"),
    (lambda lines: [line.replace("-2.400000000000e-06", "nan") for line in lines], "not finite"),
    (lambda lines: [line.replace("TEMP = 125", "TEMP = 27") for line in lines], "expected 125"),
])
def test_bad_answer_fails(change, message):
    with pytest.raises(TrimError, match=message):
        trim.parse_point(change(ANSWER), 125)


# ============================================================================
# Whole script on the behavioural fixture
# ============================================================================

def run_trim(folder, fixture=FIXTURE, core=CORE, header="", environment_changes=None):
    """Run measure.trim on the servo fixture around the behavioural core."""
    (folder / "run").mkdir()
    (folder / "header.sp").write_text(".param vdd=1.8 vcm=0.1\n" + header)
    (folder / "netlist.sp").write_text("")
    (folder / "benches").mkdir()
    (folder / "spice").mkdir()
    if fixture is not None:
        shutil.copy(fixture, folder / "benches" / "servo_fixture.sp")
    shutil.copy(core, folder / "spice" / "csa_core.spice")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder / "run"),
                       SIGNOFF_HEADER=str(folder / "header.sp"),
                       SIGNOFF_NETLIST=str(folder / "netlist.sp"),
                       SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    environment.update(environment_changes or {})
    environment = {key: value for key, value in environment.items() if value is not None}
    result = subprocess.run([sys.executable, "-m", "measure.trim"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def held(offset, gain):
    """Offset in mV that the servo reads, where vid = -20 mV tanh(1000 vod / 20 mV)."""
    low, high = -20.0, 20.0
    for _ in range(200):
        vid = (low + high) / 2
        if vid + SERVO_SPAN * math.tanh(SERVO_GAIN * gain * (vid + offset) / SERVO_SPAN) > 0:
            high = vid
        else:
            low = vid
    return -(low + high) / 2


def test_fixture_run(tmp_path):
    result, figures = run_trim(tmp_path)
    assert result.returncode == 0, result.stderr

    # 20 V/V: -9 steps of 0.38 mV; 5 V/V: +12 steps of 0.43 mV
    assert figures == pytest.approx({
        "offset_20": held(3.3, 20), "code_20": -9,
        "trim_27_20": held(0.12, 20), "trim_temp_20": held(0.455, 20),
        "offset_5": held(-5.1, 5), "code_5": 12,
        "trim_27_5": held(0.06, 5), "trim_temp_5": held(0.354, 5),
    }, rel=2e-6, abs=1e-6)

    # the monitor diode moved with temperature
    rows = [line.split() for line in (tmp_path / "run" / "trim_points.txt").read_text().splitlines()[1:]]
    monitor = {float(row[4]): float(row[7]) for row in rows}
    assert monitor[-40] > monitor[27] + 0.1 > monitor[125] + 0.2

    # one operating point a code, and each holds the output at zero
    assert len(rows) == len({(row[0], row[1], row[4]) for row in rows}) + 2
    assert all(abs(float(row[6])) <= 10e-6 for row in rows)


def test_missing_fixture_fails(tmp_path):
    result, figures = run_trim(tmp_path, fixture=None)
    assert result.returncode != 0 and figures == {}
    assert "servo_fixture.sp missing" in result.stderr


def test_missing_header_fails(tmp_path):
    result, figures = run_trim(tmp_path, environment_changes={"SIGNOFF_HEADER": None})
    assert result.returncode != 0 and figures == {}
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_wrong_temperature_fails(tmp_path):
    result, figures = run_trim(tmp_path, environment_changes={"SIGNOFF_TEMP": "125"})
    assert result.returncode != 0 and figures == {}


# A fixture without the sign parameter, and a servo too weak to hold
@pytest.mark.parametrize("old, new, message", [
    (".param rng=0 s=0 m=0\n", ".param rng=0 m=0\n", "ngspice"),
    ("outp outn 1u\n", "outp outn 1n\n", "servo did not hold"),
], ids=["without_sign_parameter", "servo_does_not_hold"])
def test_broken_fixture_fails(tmp_path, old, new, message):
    broken = tmp_path / "broken.sp"
    broken.write_text(FIXTURE.read_text().replace(old, new))
    assert broken.read_text() != FIXTURE.read_text()
    result, figures = run_trim(tmp_path, fixture=broken)
    assert result.returncode != 0 and figures == {}
    assert message in result.stderr


def test_mismatch_draw_held_across_runs(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(CORE.read_text()
                     .replace(".param offset_20 = 3.3e-3", ".param offset_20 = {agauss(0, 3e-3, 1)}")
                     .replace(".param offset_5  = -5.1e-3", ".param offset_5  = {agauss(0, 3e-3, 1)}"))
    assert drawn.read_text().count("agauss") == 2
    result, figures = run_trim(tmp_path, core=drawn, header=".option seed=5\n")
    assert result.returncode == 0, result.stderr
    assert abs(figures["offset_20"]) > 0.5
    assert figures["trim_27_20"] <= 0.19 and figures["trim_27_5"] <= 0.215


def test_servo_fixture_places_the_amplifier_first():
    """ngspice deals mismatch in instance order, as in the offset bench."""
    instances = [line.split()[0].lower() for line in FIXTURE.read_text().splitlines()
                 if line[:1].lower() == "x"]
    assert instances == ["xdut"]
