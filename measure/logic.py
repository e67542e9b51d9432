# ----------------------------------------------------------------------------
# logic.py   Logic bench of csa_ctrl in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.runs import report
from measure.waves import MeasureError

SOURCES = (Path("rtl/csa_ctrl.sv"), Path("model/csa_model.sv"), Path("benches/logic_tb.sv"))
TOP = "logic_tb"
LOCAL_FOLDER = Path("build/logic")
IMAGE = "logic.vvp"
COMPILE_LOG = "logic_compile.log"
LOG = "logic.log"

RESULTS = ("checks", "failures", "reset_unknown")
OUTPUT_GROUPS = 4
RESULT = re.compile(r"^(\w+) = (.*)$")
COUNT = re.compile(r"^[0-9]+$")
FINISH = re.compile(r"^.+:[0-9]+: \$finish called at [0-9]+ \([0-9]+[munpf]?s\)$")


class LogicError(MeasureError):
    pass


def first_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[0][:100] if lines else "no output"


# ============================================================================
# Bench output
# ============================================================================
# The bench prints a FAIL line for each failed check it reports, then the
# three counts in a fixed order, then vvp's note of $finish. Anything else
# means that the bench or the simulator did not run as written.

def parse_output(text):
    counts = {}
    order = []
    reported = 0
    finished = False

    for line in text.splitlines():
        if not line.strip():
            continue
        if finished:
            raise LogicError(f"output after $finish: {line.strip()[:100]}")
        if line.startswith("FAIL "):
            if counts:
                raise LogicError(f"failed check reported after the counts: {line[:100]}")
            reported += 1
            continue
        if FINISH.match(line):
            finished = True
            continue

        result = RESULT.match(line)
        if not result:
            raise LogicError(f"unparsed bench line: {line.strip()[:100]}")
        name, value = result.groups()
        if name not in RESULTS:
            raise LogicError(f"unknown count {name}")
        if name in counts:
            raise LogicError(f"{name} printed twice")
        if not COUNT.match(value):
            raise LogicError(f"{name} is not a count: {value[:40]}")
        counts[name] = int(value)
        order.append(name)

    # completeness
    for name in RESULTS:
        if name not in counts:
            raise LogicError(f"no {name} line")
    if tuple(order) != RESULTS:
        raise LogicError(f"counts printed as {', '.join(order)}")
    if not finished:
        raise LogicError("the bench did not reach $finish")

    # consistency
    if counts["checks"] == 0:
        raise LogicError("the bench ran no checks")
    if counts["failures"] > counts["checks"]:
        raise LogicError(f"{counts['failures']} failures in {counts['checks']} checks")
    if (counts["failures"] == 0) != (reported == 0):
        raise LogicError(f"{counts['failures']} failures counted, {reported} reported")
    if counts["reset_unknown"] > OUTPUT_GROUPS:
        raise LogicError(f"{counts['reset_unknown']} unknown outputs of {OUTPUT_GROUPS}")
    return counts


# ============================================================================
# Icarus runs
# ============================================================================

def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    folder = Path(value) if value else LOCAL_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def compile_bench(folder, sources):
    paths = [Path(source).resolve() for source in sources]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"source {path} missing")
    image = folder / IMAGE
    image.unlink(missing_ok=True)

    result = subprocess.run(
        ["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, paths)],
        capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / COMPILE_LOG).write_text(text)

    # A warning or a "sorry" from iverilog can drop a construct, so any
    # output at all fails the bench.
    if result.returncode != 0:
        raise LogicError(f"iverilog exited with code {result.returncode}: {first_line(text)}")
    if text.strip():
        raise LogicError(f"iverilog: {first_line(text)}")
    if not image.is_file():
        raise LogicError("iverilog wrote no image")
    return image


def simulate(folder, image):
    result = subprocess.run(["vvp", "-N", image.name], cwd=folder, capture_output=True, text=True)
    (folder / LOG).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with code {result.returncode}: {first_line(result.stderr)}")
    if result.stderr.strip():
        raise LogicError(f"vvp: {first_line(result.stderr)}")
    return result.stdout


def run_bench(folder, sources=SOURCES):
    image = compile_bench(folder, sources)
    return parse_output(simulate(folder, image))


def run():
    counts = run_bench(run_folder())
    return {name: counts[name] for name in ("failures", "reset_unknown", "checks")}


def main():
    return report("measure.logic", run)


if __name__ == "__main__":
    sys.exit(main())
