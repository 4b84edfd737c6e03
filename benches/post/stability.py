"""Lowest phase margin over the loop-gain cases of a run."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import loop, wrdata  # noqa: E402

NAMES = ["vx1", "ix1", "vx2", "ix2"]

# capacitor and ESR cases of each state, that is of each pass of the deck
CASES_PER_STATE = 4


def main():
    # read both injections of every code, load, capacitor and ESR case
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = sorted(folder.glob("tian_*.txt"))
    expected = CASES_PER_STATE * len(list(folder.glob("bench*.log")))
    if not expected or len(records) != expected:
        raise wrdata.WrdataError(f"{folder}: {len(records)} loop-gain records, expected {expected}")
    cases = {}
    for record in records:
        frequencies, vectors = wrdata.read(record, NAMES)
        gains = [loop.tian_gain(*point) for point in zip(*(vectors[name] for name in NAMES))]
        cases[record.stem] = (frequencies, gains)
        crossover, margin = loop.phase_margin(frequencies, gains)
        print(f"stability: {record.stem} dc gain {20 * math.log10(abs(gains[0])):.1f} dB, "
              f"crossover {crossover:.4g} Hz, margin {margin:.2f} deg")

    # report the worst case
    name, crossover, margin = loop.lowest_margin(cases)
    print(f"stability: lowest margin in {name}")
    print(f"fc_hz = {crossover:.6g}")
    print(f"pm_deg = {margin:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
