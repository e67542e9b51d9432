# ----------------------------------------------------------------------------
# test_switch.py   Trim pins of the range-change bench and its deck
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import switch  # noqa: E402

FIXTURE = ROOT / "benches" / "range_fixture.sp"
PIN = re.compile(r"^(v\(trim(20|5)_(\d)\)) = (\S+)$")


def pin_levels(tmp_path, code20, code5, vdd=1.8):
    """Trim pin voltages that the fixture's sources give for two codes."""
    sources = [line for line in FIXTURE.read_text().splitlines()
               if line.startswith((".param mag", "vt20_", "vt5_"))]
    assert len(sources) == 14
    deck = tmp_path / "pins.sp"
    deck.write_text("\n".join(
        ["* trim pins", f".param vdd={vdd} code20={code20} code5={code5}", *sources]
        + [f"r{net} {net} 0 1k" for net in
           [f"trim{name}_{bit}" for name in ("20", "5") for bit in range(6)]]
        + [".control", "op",
           "print " + " ".join(f"v(trim{name}_{bit})" for name in ("20", "5") for bit in range(6)),
           ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True)
    levels = {}
    for line in result.stdout.splitlines():
        match = PIN.match(line.strip())
        if match:
            levels[(match.group(2), int(match.group(3)))] = float(match.group(4))
    assert len(levels) == 12, result.stdout + result.stderr
    return levels


def code_of(levels, name, vdd=1.8):
    bits = [round(levels[(name, bit)] / vdd) for bit in range(6)]
    assert all(level in (0, 1) for level in bits)
    magnitude = sum(bits[bit] << bit for bit in range(5))
    return -magnitude if bits[5] else magnitude


@pytest.mark.parametrize("code20, code5", [(-9, 12), (12, -9), (0, -31), (31, 1)])
def test_fixture_pins_carry_the_signed_codes(tmp_path, code20, code5):
    levels = pin_levels(tmp_path, code20, code5)
    assert code_of(levels, "20") == code20
    assert code_of(levels, "5") == code5


def test_negative_code_sets_the_sign_bit(tmp_path):
    levels = pin_levels(tmp_path, -1, 1)
    assert levels[("20", 5)] == pytest.approx(1.8)
    assert levels[("5", 5)] == pytest.approx(0.0)
    assert levels[("20", 0)] == pytest.approx(1.8) and levels[("5", 0)] == pytest.approx(1.8)


def test_deck_sets_both_codes_ahead_of_the_fixture(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = switch.write_deck(tmp_path, header, netlist, {"20": -9, "5": 12})
    lines = deck.read_text().splitlines()
    assert lines[1] == f'.include "{header}"' and lines[2] == f'.include "{netlist}"'
    assert lines[3] == ".param code20=-9 code5=12"
    assert lines[4] == f'.include "{FIXTURE}"'
    assert lines[-1] == ".end"
