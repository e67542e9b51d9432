# ============================================================================
# test_bench_devices.py   Schematic devices as bench subcircuits
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bench_devices.py"
CASE = ROOT / "tests" / "cases" / "devices_cell.spice"


def run(netlist, output, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "-o", str(output), *extra],
                          capture_output=True, text=True, timeout=60)


def body(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def test_devices_of_the_named_cell(tmp_path):
    output = tmp_path / "cell_devices.spice"
    result = run(CASE, output, "--cell", "cell")
    assert result.returncode == 0, result.stderr
    assert body(output) == [
        ".subckt cell_m1 t1 t2 t3 t4",
        "XM1 t1 t2 t3 t4 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 "
        "nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
        ".ends",
        ".subckt cell_r1 t1 t2 t3",
        "XR1 t1 t2 t3 sky130_fd_pr__res_high_po W=2 L=12.5 mult=1 m=1",
        ".ends",
    ]


def test_cell_name_from_the_file(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CASE.read_text())
    output = tmp_path / "out.spice"
    assert run(netlist, output).returncode == 0
    assert body(output)[0] == ".subckt cell_m1 t1 t2 t3 t4"


def test_built_pair_copies_carry_the_schematic_sizes():
    built = ROOT / "build" / "benches" / "csa_pair_devices.spice"
    schematic = (ROOT / "xschem" / "csa_pair.sch").read_text()
    assert built.is_file(), "run make all first"
    copy = next(line for line in body(built) if line.startswith("XMP "))
    entry = next(line for line in schematic.splitlines() if "{name=MP " in line)
    sizes = [word for word in copy.split() if word.split("=")[0] in ("L", "W", "nf", "ad", "as")]
    assert sizes and all(size in entry.split() for size in sizes)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("W=4 nf=2", "W= nf=2"), "garbled parameters"),
    (lambda text: text.replace("XM1 out in vss vss", "XM1 W=4"), "not a device instance"),
    (lambda text: text.replace("XR1 vdd out vss sky130_fd_pr__res_high_po W=2 L=12.5 mult=1 m=1",
                               "XR1 vdd out vss sky130_fd_pr__res_high_po"), "without sizes"),
    (lambda text: text.replace("XR1", "XM1"), "repeats"),
    (lambda text: text[:text.rindex(".ends")], "not closed"),
    (lambda text: text.replace(".subckt cell ", ".subckt cells "), "no subcircuit cell"),
    (lambda text: text.replace("XR1 vdd", ".param x=1\nXR1 vdd"), "unexpected line"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(change(CASE.read_text()))
    output = tmp_path / "out.spice"
    result = run(netlist, output)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "cell.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
