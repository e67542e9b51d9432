# ----------------------------------------------------------------------------
# bias.py   Reference and tracking loops of the bias cell
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from measure import waves
from measure.runs import batch, environment_file, report
from measure.waves import MeasureError, read_waves

BENCH = Path("benches/bias.sp")
PROBE = Path("benches/loop_probe.sp")
CORE = Path("spice/csa_core.spice")
DECK = "bias_run.sp"
LOG = "bias_run.log"

CELL = "csa_bias"
DEVICE = "XMfollow"
TRACK_DEVICE = "XMtdeg"
TRACK_FOLDER = "track"
GATE = 1
DRIVEN = "drive_loop"
SUPPLY = re.compile(r"^v\(vdd\) = (\S+)$")


# ============================================================================
# Opened netlists
# ============================================================================
# The reference loop is broken at the gate of Mfollow, the follower that
# copies V_GS of Mvgs onto Rvgs, and the tracking core's loop at the gate of
# its degenerated device Mtdeg. The gate is the driven side.

def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """The lines of .subckt NAME ... .ends, continuations joined."""
    body = None
    found = []
    for line in logical_lines(text):
        words = line.split()
        if not words:
            if body is not None:
                body.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if body is not None:
                raise MeasureError(f"subcircuit {name} opens twice")
            body = [line]
        elif body is not None:
            body.append(line)
            if keyword == ".ends":
                found.append(body)
                body = None
    if body is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    if len(found) != 1:
        raise MeasureError(f"subcircuit {name} found {len(found)} times, expected once")
    return found[0]


def open_bias(text, device=DEVICE):
    """csa_bias as csa_bias_open, with the probe between the net and device's gate."""
    lines = subckt(text, CELL)
    opened = []
    hits = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = f"{CELL}_open"
            line = " ".join(words)
        elif words and words[0].lower() == device.lower():
            hits += 1
            if len(words) < 5:
                raise MeasureError(f"{device} has fewer than four nodes")
            driving = words[1 + GATE]
            if driving.lower() == DRIVEN:
                raise MeasureError(f"{device} is already opened")
            words[1 + GATE] = DRIVEN
            line = " ".join(words) + f"\nxloop {driving} {DRIVEN} loop_probe"
        elif words and words[0].lower() == ".ends":
            line = f".ends {CELL}_open"
        opened.append(line)
    if hits != 1:
        raise MeasureError(f"{device} found {hits} times in {CELL}, expected once")
    return "\n".join(opened) + "\n"


def open_core(text):
    """csa_core as csa_core_open, with its bias cell replaced by csa_bias_open."""
    lines = subckt(text, "csa_core")
    opened = []
    hits = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "csa_core_open"
            line = " ".join(words)
        elif words and words[0].lower().startswith("x") and words[-1].lower() == CELL:
            hits += 1
            words[-1] = f"{CELL}_open"
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            line = ".ends csa_core_open"
        opened.append(line)
    if hits != 1:
        raise MeasureError(f"{CELL} placed {hits} times in csa_core, expected once")
    return "\n".join(opened) + "\n"


# ============================================================================
# Run
# ============================================================================

def check_supply(text, expected):
    """The run's supply must be the corner's, so no bench line overrides it."""
    values = [float(match.group(1)) for match in map(SUPPLY.match, text.splitlines()) if match]
    if len(values) != 1:
        raise MeasureError(f"the run printed v(vdd) {len(values)} times, expected once")
    if expected is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    if abs(values[0] - float(expected)) > 1e-6:
        raise MeasureError(f"the run's supply is {values[0]:.4g} V, the corner's {expected} V")


def probed_gain(folder):
    vectors = ["probe_voltage", "probe_current"]
    voltage_run = read_waves(folder / "loop_v.txt", "frequency", complex=vectors)
    current_run = read_waves(folder / "loop_i.txt", "frequency", complex=vectors)
    gain = waves.loop_gain(voltage_run["frequency"], voltage_run["probe_voltage"],
                           current_run["frequency"], current_run["probe_current"])
    return voltage_run, gain


def ref_margin(folder):
    voltage_run, gain = probed_gain(folder)
    return {
        "ref_pm": waves.phase_margin(voltage_run["frequency"], gain),
        "ref_ugf": waves.unity_gain_frequency(voltage_run["frequency"], gain) / 1e6,
        "ref_dc_gain_db": 20 * math.log10(abs(gain[0])),
    }


def track_gain(folder):
    """Largest loop gain of the tracking core, a positive loop that must stay below 1."""
    _, gain = probed_gain(folder)
    return {"track_gain": float(np.max(np.abs(gain)))}


def probe_run(folder, netlist, header, device):
    """Run the bench in folder with csa_bias opened at device; ngspice's output."""
    opened = open_bias(netlist.read_text(), device) + open_core(CORE.read_text())
    (folder / "open_cells.spice").write_text(opened)
    (folder / DECK).write_text(
        "CSA-100 bias loop\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        f'.include "{PROBE.resolve()}"\n'
        '.include "open_cells.spice"\n'
        + BENCH.read_text())
    return batch(folder, DECK, LOG)


def run():
    folder = environment_file("SIGNOFF_DIR")
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    for path in (BENCH, PROBE, CORE):
        if not path.is_file():
            raise MeasureError(f"{path} missing")

    output = probe_run(folder, netlist, header, DEVICE)
    check_supply(output, os.environ.get("SIGNOFF_VDD"))
    figures = ref_margin(folder)

    # The tracking run gets its own folder and the run folder's ngspice
    # settings, because the bench names its output files.
    track = folder / TRACK_FOLDER
    track.mkdir(exist_ok=True)
    settings = folder / ".spiceinit"
    if settings.is_file():
        shutil.copy(settings, track / ".spiceinit")
    output = probe_run(track, netlist, header, TRACK_DEVICE)
    check_supply(output, os.environ.get("SIGNOFF_VDD"))
    figures.update(track_gain(track))
    return figures


def main():
    return report("measure.bias", run)


if __name__ == "__main__":
    sys.exit(main())
