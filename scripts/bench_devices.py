#!/usr/bin/env python3
# ============================================================================
# bench_devices.py   Schematic devices of a cell as bench subcircuits
# ============================================================================

import argparse
import sys
from pathlib import Path


class DevicesError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise DevicesError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_device(line):
    """(name, terminals, model, parameters) of one instance line of a kit device."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if words[0][:1].upper() != "X" or first < 3:
        raise DevicesError(f"not a device instance: {line[:80]}")
    parameters = words[first:]
    if not all(word.count("=") == 1 and not word.startswith("=") and not word.endswith("=")
               for word in parameters):
        raise DevicesError(f"garbled parameters: {line[:80]}")
    if not parameters:
        raise DevicesError(f"device without sizes: {line[:80]}")
    return words[0], words[1:first - 1], words[first - 1], parameters


def read_cell(text, cell):
    """Devices of .subckt CELL, in netlist order."""
    devices = []
    inside = False
    found = False
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise DevicesError(f"subcircuit {words[1:2]} opens inside {cell}")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside and found:
                raise DevicesError(f"subcircuit {cell} appears twice")
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword.startswith("."):
                raise DevicesError(f"unexpected line in {cell}: {line[:80]}")
            devices.append(parse_device(line))
    if not found:
        raise DevicesError(f"no subcircuit {cell}")
    if inside:
        raise DevicesError(f"subcircuit {cell} is not closed")
    if not devices:
        raise DevicesError(f"subcircuit {cell} holds no devices")
    names = [name.lower() for name, *_ in devices]
    if len(set(names)) != len(names):
        raise DevicesError(f"a device name repeats in {cell}")
    return devices


# ============================================================================
# Writing
# ============================================================================
# Each device becomes the subcircuit CELL_DEVICE, its terminals in the
# device's own order, so that a bench can place a bare copy of it.

def subcircuits(cell, devices):
    lines = []
    for name, terminals, model, parameters in devices:
        pins = [f"t{index}" for index in range(1, len(terminals) + 1)]
        lines += [
            f".subckt {cell}_{name[1:].lower()} {' '.join(pins)}",
            f"{name} {' '.join(pins)} {model} {' '.join(parameters)}",
            ".ends",
            "",
        ]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Write each device of a schematic cell as a subcircuit of its own.")
    parser.add_argument("netlist", type=Path, help="xschem netlist of the cell")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--cell", help="subcircuit name, by default the netlist's stem")
    options = parser.parse_args(arguments)
    cell = options.cell or options.netlist.stem

    try:
        try:
            text = options.netlist.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DevicesError(f"cannot read {options.netlist}: {error}")
        devices = read_cell(text, cell)
    except DevicesError as error:
        print(f"bench_devices: {error}", file=sys.stderr)
        return 1

    header = [
        f"* {options.output.name}   Devices of {cell}, one subcircuit each",
        f"* Written by scripts/bench_devices.py from {options.netlist}.",
        "",
    ]
    options.output.write_text("\n".join(header + subcircuits(cell, devices)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
