# ----------------------------------------------------------------------------
# test_switch.py   Range-change bench: trim pins, deck and trimmed sample
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import switch                 # noqa: E402
from measure.waves import MeasureError    # noqa: E402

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


WHOLE = ["range_fixture.sp", "dc_fixture.sp", "servo_fixture.sp", "startup.sp", "supply.sp",
         "offset.sp", "ac.sp", "step.sp", "bias.sp"]


def bench_instances(path):
    """Subcircuit instances of a bench in deck order, through its includes of other benches."""
    instances = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = (path.parent / words[1].strip('"')).resolve()
            if included.parent == path.parent.resolve():
                instances += bench_instances(included)
        elif line[:1].lower() == "x":
            instances.append(words[0].lower())
    return instances


@pytest.mark.parametrize("bench", WHOLE)
def test_whole_amplifier_comes_first(bench):
    """ngspice deals mismatch in instance order, so the amplifier is the first instance."""
    instances = bench_instances(ROOT / "benches" / bench)
    assert instances and instances[0] == "xdut"


def test_included_bench_instances_are_counted(tmp_path):
    (tmp_path / "inner.sp").write_text("xbuf a b buf\n")
    (tmp_path / "outer.sp").write_text(".include ../spice/core.spice\n.include inner.sp\n"
                                       "xdut a b core\n")
    assert bench_instances(tmp_path / "outer.sp") == ["xbuf", "xdut"]


def test_range_fixture_buffers_follow_the_amplifier():
    instances = [line.split()[0] for line in FIXTURE.read_text().splitlines()
                 if line[:1].lower() == "x"]
    assert instances == ["xdut", "xbclk", "xbcyc", "xbrst", "xbreq", "xmrep"]


# ============================================================================
# Trimmed sample
# ============================================================================

RESIDUALS = {"20": 0.165e-3, "5": -0.023e-3}


def test_held_offsets_at_the_residuals_pass():
    switch.check_sample({"20": 0.165e-3 + 0.04e-3, "5": -0.023e-3 - 0.04e-3}, RESIDUALS)


@pytest.mark.parametrize("name", ["20", "5"])
@pytest.mark.parametrize("error", [0.06e-3, -0.06e-3])
def test_held_offset_off_the_residual_fails(name, error):
    held = dict(RESIDUALS)
    held[name] += error
    with pytest.raises(MeasureError, match=f"{name} V/V range: held offset .* not the trimmed"):
        switch.check_sample(held, RESIDUALS)


@pytest.mark.parametrize("held, residuals", [
    ({"20": 0.165e-3}, RESIDUALS),
    (RESIDUALS, {"20": 0.165e-3, "5": None}),
    ({"20": 0.165e-3, "5": math.nan}, RESIDUALS),
])
def test_missing_held_offset_or_residual_fails(held, residuals):
    with pytest.raises(MeasureError, match="5 V/V range: held offset or trim residual"):
        switch.check_sample(held, residuals)


def test_held_offsets_read_from_the_run(tmp_path):
    time = np.linspace(0, 1.78e-6, 17801)
    corners = [0, 0.14e-6, 0.15e-6, 0.2e-6, 0.7e-6, 1.1e-6, 1.6e-6, 1.62e-6, 1.63e-6, 1.78e-6]
    vin = np.interp(time, corners, [0, 0, -10e-3, -10e-3, 10e-3, 10e-3, -40e-3, -40e-3, 0, 0])
    rng = np.where(time > 0.97e-6, 1.8, 0.0)
    vod = np.where(rng > 0.9, 5.0 * (vin - 0.2e-3), 20.0 * (vin + 0.1e-3))
    fit = ((time > 0.25e-6) & (time < 0.68e-6)) | ((time > 1.15e-6) & (time < 1.58e-6))
    hold = ((time > 0.06e-6) & (time < 0.14e-6)) | ((time > 1.68e-6) & (time < 1.76e-6))
    columns = [time, vin, vod, rng, fit, hold]
    lines = [" time vin vod rng fit hold"]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (tmp_path / "top.txt").write_text("\n".join(lines) + "\n")
    held = switch.held_offsets(tmp_path)
    assert held["20"] == pytest.approx(0.1e-3, abs=1e-7)
    assert held["5"] == pytest.approx(-0.2e-3, abs=1e-7)

    (tmp_path / "top.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="hold"):
        switch.held_offsets(tmp_path)
