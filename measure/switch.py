# ----------------------------------------------------------------------------
# switch.py   Output error after a range change, trimmed sample
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

from measure import post, trim
from measure.bias import check_log
from measure.trim import TrimError
from measure.waves import MeasureError

FIXTURE = Path("benches/range_fixture.sp")
DECK = "switch_run.sp"
LOG = "switch_run.log"


def write_deck(folder, header, netlist, codes):
    deck = folder / DECK
    deck.write_text(
        "CSA-100 range change of a trimmed sample\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        f".param code20={codes['20']:d} code5={codes['5']:d}\n"
        f'.include "{FIXTURE.resolve()}"\n'
        ".end\n")
    return deck


def run():
    if not FIXTURE.is_file():
        raise MeasureError(f"fixture {FIXTURE} missing")
    chosen = trim.with_bench(trim.chosen_codes)
    folder = trim.environment_file("SIGNOFF_DIR")
    header = trim.environment_file("SIGNOFF_HEADER")
    netlist = trim.environment_file("SIGNOFF_NETLIST")
    codes = {name: result["code"] for name, result in chosen.items()}
    deck = write_deck(folder, header, netlist, codes)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / LOG).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with code {result.returncode}")
    check_log(result.stdout + result.stderr)

    figures = post.post_top(folder)
    for name, _ in trim.RANGES:
        figures[f"code_{name}"] = chosen[name]["code"]
        figures[f"offset_{name}"] = chosen[name]["offset"] * 1e3
        figures[f"residual_{name}"] = chosen[name]["trim_27"] * 1e3
    return figures


def main():
    try:
        figures = run()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except (MeasureError, TrimError, OSError, ValueError) as error:
        print(f"measure.switch: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
