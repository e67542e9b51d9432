# ----------------------------------------------------------------------------
# test_loop_probe.py   Loop probe on ideal loops of known margin
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waves                        # noqa: E402
from measure.waves import MeasureError, read_waves  # noqa: E402

PROBE = ROOT / "benches" / "loop_probe.sp"
FIRST_POLE = 1e6
SECOND_POLE = 100e6


def control_lines():
    """The probe file's control lines, as they are pasted into a bench."""
    text = PROBE.read_text().splitlines()
    start = text.index("* Control lines for the bench") + 2
    lines = []
    for line in text[start:]:
        if line.startswith("* ===="):
            break
        lines.append(line.lstrip("*").strip())
    return lines


def loop_deck(folder, gain, resistance_out, resistance_in):
    """Inverting two-pole loop broken between a Thevenin output and a loaded input."""
    capacitance_1 = 1 / (2 * math.pi * FIRST_POLE * 1e3)
    capacitance_2 = 1 / (2 * math.pi * SECOND_POLE * 1e3)
    deck = folder / "loop.sp"
    deck.write_text("\n".join([
        "ideal two-pole loop",
        f'.include "{PROBE}"',
        f"E1     n1     0  b   0  {-gain}",
        "R1     n1     p1 1k",
        f"C1     p1     0  {capacitance_1}",
        "E2     n2     0  p1  0  1",
        "R2     n2     p2 1k",
        f"C2     p2     0  {capacitance_2}",
        "E3     n3     0  p2  0  1",
        f"Rout   n3     a  {resistance_out}",
        f"Rin    b      0  {resistance_in}",
        "xloop  a      b  loop_probe",
        ".control",
        "set num_threads=1",
        *control_lines(),
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()


def expected(dc_gain):
    a = 1 / (FIRST_POLE * SECOND_POLE) ** 2
    b = 1 / FIRST_POLE ** 2 + 1 / SECOND_POLE ** 2
    c = 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / FIRST_POLE) + math.atan(crossing / SECOND_POLE))
    return crossing, margin


def measured(folder):
    vectors = ["probe_voltage", "probe_current"]
    voltage_run = read_waves(folder / "loop_v.txt", "frequency", complex=vectors)
    current_run = read_waves(folder / "loop_i.txt", "frequency", complex=vectors)
    frequency = voltage_run["frequency"]
    gain = waves.loop_gain(frequency, voltage_run["probe_voltage"],
                           current_run["frequency"], current_run["probe_current"])
    return waves.unity_gain_frequency(frequency, gain), waves.phase_margin(frequency, gain)


# The loop gain is gain * Rin / (Rout + Rin), which a single injection would
# misread whenever Rout is not small against Rin.
@pytest.mark.parametrize("gain, resistance_out, resistance_in", [
    (200, "1k", "1k"),
    (100.001, "10", "1meg"),
    (40, "1k", "3k"),
])
def test_margin_and_crossing(tmp_path, gain, resistance_out, resistance_in):
    values = {"10": 10, "1k": 1e3, "3k": 3e3, "1meg": 1e6}
    dc_gain = gain * values[resistance_in] / (values[resistance_out] + values[resistance_in])
    loop_deck(tmp_path, gain, resistance_out, resistance_in)
    crossing, margin = expected(dc_gain)
    ugf, pm = measured(tmp_path)
    assert ugf == pytest.approx(crossing, rel=0.02)
    assert pm == pytest.approx(margin, abs=1.0)


def test_probe_is_silent_by_default(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("\n".join([
        "probe left silent",
        f'.include "{PROBE}"',
        "E1     a  0  b  0  -10",
        "Rin    b  0  1k",
        "xloop  a  b  loop_probe",
        ".control",
        "set num_threads=1",
        "ac dec 5 1k 1meg",
        "print mag(v(b))",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True)
    values = [line.split()[-1] for line in result.stdout.splitlines()
              if line.strip() and line.split()[0].isdigit()]
    assert values and all(float(value) == 0 for value in values)


def test_loop_below_unity_fails(tmp_path):
    loop_deck(tmp_path, 1.5, "1k", "1k")
    with pytest.raises(MeasureError, match="never above 1"):
        measured(tmp_path)
