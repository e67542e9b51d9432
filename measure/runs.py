# ----------------------------------------------------------------------------
# runs.py   Run folders, batch ngspice runs and printed figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waves import MeasureError

# When every stepping fails, ngspice falls back on a transient operating
# point and logs only notes, so that fallback counts as trouble too.
TROUBLE = re.compile(r"error|transient op|singular|abort|too small|not found|failed|fatal",
                     re.IGNORECASE)
BENIGN = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed$")


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    path = Path(value).resolve()
    if not path.exists():
        raise MeasureError(f"{name} names {value}, which is missing")
    return path


def trouble(line):
    line = line.strip()
    return bool(TROUBLE.search(line)) and not BENIGN.match(line)


def check_log(text):
    for line in text.splitlines():
        if trouble(line):
            raise MeasureError(f"ngspice: {line.strip()[:100]}")


def batch(folder, deck, log):
    """Run ngspice on deck in folder; its whole output goes to log and is returned."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(folder) / log).write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with code {result.returncode}")
    check_log(text)
    return result.stdout


def report(tool, compute, errors=()):
    """Print the figures that compute returns, or the error; the exit code."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except (MeasureError, OSError, UnicodeDecodeError, *errors) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
