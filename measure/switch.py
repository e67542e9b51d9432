# ----------------------------------------------------------------------------
# switch.py   Output error after a range change, trimmed sample
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from measure import post, trim
from measure.runs import batch, environment_file, report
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
    folder = environment_file("SIGNOFF_DIR")
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    codes = {name: result["code"] for name, result in chosen.items()}
    deck = write_deck(folder, header, netlist, codes)

    batch(folder, deck.name, LOG)
    figures = post.post_top(folder)
    for name, _ in trim.RANGES:
        figures[f"code_{name}"] = chosen[name]["code"]
        figures[f"offset_{name}"] = chosen[name]["offset"] * 1e3
        figures[f"residual_{name}"] = chosen[name]["trim_27"] * 1e3
    return figures


def main():
    return report("measure.switch", run, errors=(ValueError,))


if __name__ == "__main__":
    sys.exit(main())
