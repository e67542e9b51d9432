# ----------------------------------------------------------------------------
# switch.py   Output error after a range change, trimmed sample
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from measure import post, trim, waves
from measure.runs import batch, environment_file, report
from measure.waves import MeasureError, read_waves

FIXTURE = Path("benches/range_fixture.sp")
DECK = "switch_run.sp"
LOG = "switch_run.log"
WAVES = "top.txt"
RANGES = (("20", False), ("5", True))

# A run whose held offset strays further from the trim bench's residual has
# dealt the amplifier another mismatch sample.
TOLERANCE = 0.05e-3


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


def held_offsets(folder):
    """Input offset of each range where the input rests at zero, in V."""
    data = read_waves(folder / WAVES, "time", real=["vin", "vod", "rng", "fit", "hold"])
    signals = data["vin"], data["vod"], data["rng"], data["fit"], data["hold"]
    return {name: waves.held_offset(data["time"], *signals, high=high) for name, high in RANGES}


def check_sample(held, residuals, tolerance=TOLERANCE):
    """The held offset of each range must be the trim bench's residual at its code."""
    for name, _ in RANGES:
        measured, expected = held.get(name), residuals.get(name)
        if measured is None or expected is None:
            raise MeasureError(f"{name} V/V range: held offset or trim residual missing")
        if not (math.isfinite(measured) and math.isfinite(expected)):
            raise MeasureError(f"{name} V/V range: held offset or trim residual is not finite")
        if abs(measured - expected) > tolerance:
            raise MeasureError(
                f"{name} V/V range: held offset {measured * 1e3:.3f} mV against the trim "
                f"residual {expected * 1e3:.3f} mV, so this run is not the trimmed sample")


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
    held = held_offsets(folder)
    for name, _ in RANGES:
        figures[f"code_{name}"] = chosen[name]["code"]
        figures[f"offset_{name}"] = chosen[name]["offset"] * 1e3
        figures[f"residual_{name}"] = chosen[name]["residual"] * 1e3
        figures[f"held_{name}"] = held[name] * 1e3
    check_sample(held, {name: result["residual"] for name, result in chosen.items()})
    return figures


def main():
    return report("measure.switch", run, errors=(ValueError,))


if __name__ == "__main__":
    sys.exit(main())
