# ----------------------------------------------------------------------------
# trim.py   Offset trim search of one mismatch sample
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import waves
from measure.runs import environment_file, report, trouble
from measure.waves import MeasureError

FIXTURE = Path("benches/servo_fixture.sp")
DECK = "trim.sp"
LOG = "trim.log"
POINTS = "trim_points.txt"

STEP = 0.4e-3
PROBE = 1e-3
CODE_LIMIT = 31
CHOICE_TEMPERATURE = 27
TEMPERATURES = (-40, 125)
RANGES = (("20", 0), ("5", 1))
REPEAT_TOLERANCE = 1e-6
MONITOR_SHIFT = 0.05


class TrimError(MeasureError):
    pass


# ============================================================================
# Decision logic
# ============================================================================
# A code is signed. The sign bit s = 1 (a negative code) lowers outp - outn,
# so a positive offset takes a negative code.

def code_bits(code):
    if abs(code) > CODE_LIMIT or code != int(code):
        raise TrimError(f"code {code} outside -{CODE_LIMIT}..{CODE_LIMIT}")
    return (1 if code < 0 else 0), abs(int(code))


def predict_code(offset, step=STEP):
    code = math.floor(-offset / step + 0.5)
    return max(-CODE_LIMIT, min(CODE_LIMIT, code))


# The model bench reads each code's offset from two operating points, at
# vid = 0 and vid = PROBE, on the open amplifier.
def input_offset(vod_zero, vod_probe, probe=PROBE):
    gain = (vod_probe - vod_zero) / probe
    if not gain > 0:
        raise TrimError(f"gain {gain:.4g} V/V is not positive")
    return vod_zero / gain


def choose_code(offsets):
    """Code of least abs offset. A tie goes to the smaller magnitude, then to +."""
    return min(offsets, key=lambda code: (abs(offsets[code]), abs(code), -code))


def search_code(measure):
    """Offsets by code, measured until the best code's neighbours are known."""
    offsets = {0: measure(0)}
    guess = predict_code(offsets[0])
    pending = [guess - 1, guess, guess + 1]

    # walk on while the best code sits at the edge of the measured ones
    while True:
        pending = [code for code in pending if abs(code) <= CODE_LIMIT and code not in offsets]
        if not pending:
            break
        for code in pending:
            offsets[code] = measure(code)
        best = choose_code(offsets)
        pending = [best - 1, best + 1]
    return choose_code(offsets), offsets


def worst_offset(offsets):
    return max(abs(offset) for offset in offsets)


# ============================================================================
# ngspice session
# ============================================================================
# ngspice runs once in pipe mode, so the kit loads once and every decision is
# taken here between operating points. reset keeps the sample's mismatch
# because the seed is read again.

PROMPT = re.compile(r"^ngspice \d+ -> ")
VALUE = re.compile(r"^(trim_\w+) = (\S+)$")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM = \S+$")
CHATTER = [re.compile(pattern) for pattern in (
    r"^Using \w+( [\d.]+)? as Direct Linear Solver$",
    r"^No\. of Data Rows : 1$",
    r"^Reset re-loads circuit ",
    r"^Circuit: ",
    r"^Reference value\s*:",
    r"^option SCALE: Scale is set to \S+ for instance and model parameters$",
)]
QUESTION = re.compile(r"\?\s*$")


class Session:
    def __init__(self, folder, deck):
        self.log = open(folder / LOG, "w", buffering=1)
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", deck], cwd=folder, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            self.log.close()
            raise TrimError(f"cannot start ngspice: {error}")

        # A transient operating point counts as trouble anyway, and with the
        # servo's loop it can run for many minutes, so ngspice is told to skip it.
        try:
            for line in self.run(["set numdgt=12", "optran 1 1 1 0 1u 0"]):
                if trouble(line):
                    raise TrimError(f"ngspice, loading the deck: {line.strip()[:100]}")
        except BaseException:
            self.kill()
            raise

    def run(self, commands):
        self.count += 1
        marker = f"@trim_end_{self.count}"
        text = "".join(f"{command}\n" for command in commands + [f"echo {marker}"])
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError:
            raise TrimError("ngspice stopped taking commands")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                tail = " / ".join(entry.strip() for entry in lines[-3:])
                raise TrimError(f"ngspice ended unexpectedly: {tail[:200]}")
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line)

            # ngspice reads its answer from the command stream, so stop here
            if QUESTION.search(line) and not PROMPT.match(line):
                raise TrimError(f"ngspice asks: {line.strip()[:100]}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise TrimError(f"ngspice exited with code {code}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def parse_point(lines, temperature):
    values = {}
    temperatures = []
    for line in lines:
        text = line.strip()
        if not text or PROMPT.match(text):
            continue
        value = VALUE.match(text)
        analysis = TEMPERATURE.match(text)
        if value:
            if value.group(1) in values:
                raise TrimError(f"{value.group(1)} printed twice")
            try:
                values[value.group(1)] = float(value.group(2))
            except ValueError:
                raise TrimError(f"unparsed ngspice line: {text[:100]}")
        elif analysis:
            temperatures.append(float(analysis.group(1)))
        elif trouble(text):
            raise TrimError(f"ngspice: {text[:100]}")
        elif not (any(pattern.match(text) for pattern in CHATTER)
                  or text.startswith(("Note:", "Warning:"))):
            raise TrimError(f"unparsed ngspice line: {text[:100]}")

    if len(temperatures) != 1 or abs(temperatures[0] - temperature) > 1e-6:
        raise TrimError(f"operating point ran at {temperatures} C, expected {temperature} C")
    if set(values) != {"trim_vid", "trim_vod", "trim_vf"}:
        raise TrimError(f"operating point printed {sorted(values)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise TrimError("operating point printed a value that is not finite")
    return values["trim_vid"], values["trim_vod"], values["trim_vf"]


# ============================================================================
# Bench
# ============================================================================

class Bench:
    def __init__(self, session, points):
        self.session = session
        self.points = points
        self.monitor = {}

    def offset(self, rng, code, temperature=CHOICE_TEMPERATURE):
        """Input-referred offset at a code, from the servo's operating point."""
        sign, magnitude = code_bits(code)
        lines = self.session.run([
            f"alterparam rng={rng}",
            f"alterparam s={sign}",
            f"alterparam m={magnitude}",
            "reset",
            f"option temp={temperature}",
            "destroy all",
            "op",
            "let trim_vid = v(sinp) - v(sinn)",
            "let trim_vod = v(outp) - v(outn)",
            "let trim_vf = v(trim_monitor)",
            "print trim_vid trim_vod trim_vf",
        ])
        vid, vod, monitor = parse_point(lines, temperature)
        self.monitor.setdefault(temperature, []).append(monitor)
        self.points.write(f"{rng:3d} {code:5d} {sign:2d} {magnitude:3d} {temperature:5g} "
                          f"{vid:20.12e} {vod:20.12e} {monitor:20.12e}\n")
        try:
            return waves.servo_offset(vid, vod)
        except MeasureError as error:
            raise TrimError(f"range {rng}, code {code}, {temperature} C: {error}")

    def check_monitor(self):
        """The monitor diode's forward voltage must fall as temperature rises."""
        reference = self.monitor[CHOICE_TEMPERATURE]
        cold, hot = self.monitor[min(TEMPERATURES)], self.monitor[max(TEMPERATURES)]
        if not (min(cold) > max(reference) + MONITOR_SHIFT
                and max(hot) < min(reference) - MONITOR_SHIFT):
            raise TrimError("monitor diode shows no temperature change")


def trim_range(bench, rng):
    code, offsets = search_code(lambda code: bench.offset(rng, code))
    at_temperature = [bench.offset(rng, code, temperature) for temperature in TEMPERATURES]

    # back at 27 C, the chosen code must read as before
    again = bench.offset(rng, code)
    if abs(again - offsets[code]) > REPEAT_TOLERANCE:
        raise TrimError(f"offset at code {code} moved from {offsets[code]:.6g} V to "
                        f"{again:.6g} V between runs at 27 C")
    return {
        "offset": offsets[0],
        "code": code,
        "trim_27": abs(offsets[code]),
        "trim_temp": worst_offset(at_temperature),
    }


def write_deck(folder, header, netlist, fixture):
    deck = folder / DECK
    deck.write_text(
        "CSA-100 offset trim search\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        f'.include "{fixture}"\n'
        "\n"
        "* temperature monitor\n"
        "Itrim_monitor  0             trim_monitor  dc 10u\n"
        "Dtrim_monitor  trim_monitor  0             trim_monitor_diode\n"
        ".model trim_monitor_diode d\n"
        "\n"
        ".control\n"
        "set num_threads=1\n"
        ".endc\n"
        ".end\n")
    return deck


def with_bench(work):
    """Run work(bench) in one ngspice session on the corner's netlist."""
    folder = environment_file("SIGNOFF_DIR")
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    if not FIXTURE.is_file():
        raise TrimError(f"fixture {FIXTURE} missing")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is not None and float(temperature) != CHOICE_TEMPERATURE:
        raise TrimError(f"the code is chosen at 27 C, SIGNOFF_TEMP is {temperature}")

    deck = write_deck(folder, header, netlist, FIXTURE.resolve())
    with open(folder / POINTS, "w") as points:
        points.write("rng  code  s   m  temp                  vid                  vod"
                     "                   vf\n")
        session = Session(folder, deck.name)
        try:
            results = work(Bench(session, points))
        except BaseException:
            session.kill()
            raise
        session.close()
    return results


def trim_both(bench):
    results = {name: trim_range(bench, rng) for name, rng in RANGES}
    bench.check_monitor()
    return results


def chosen_codes(bench):
    """Each range's code at 27 C, with its offsets before and after, in V."""
    results = {}
    for name, rng in RANGES:
        code, offsets = search_code(lambda code: bench.offset(rng, code))
        results[name] = {"code": code, "offset": offsets[0], "residual": offsets[code],
                         "trim_27": abs(offsets[code])}
    return results


def run():
    return with_bench(trim_both)


def figures():
    results = run()
    printed = {}
    for name, _ in RANGES:
        result = results[name]
        printed[f"offset_{name}"] = result["offset"] * 1e3
        printed[f"code_{name}"] = result["code"]
        printed[f"trim_27_{name}"] = result["trim_27"] * 1e3
        printed[f"trim_temp_{name}"] = result["trim_temp"] * 1e3
    return printed


def main():
    return report("measure.trim", figures, errors=(ValueError,))


if __name__ == "__main__":
    sys.exit(main())
