"""Lowest phase margin over the loop-gain cases of a run."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import loop, wrdata  # noqa: E402

NAMES = ["vx1", "ix1", "vx2", "ix2"]
CASES = 8


def main():
    # read both injections of every load, capacitor and ESR case
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = sorted(folder.glob("tian_*.txt"))
    if len(records) != CASES:
        raise wrdata.WrdataError(f"{folder}: {len(records)} loop-gain records, expected {CASES}")
    cases = {}
    for record in records:
        frequencies, vectors = wrdata.read(record, NAMES)
        gains = [loop.tian_gain(*point) for point in zip(*(vectors[name] for name in NAMES))]
        cases[record.stem] = (frequencies, gains)
        print(f"stability: {record.stem} dc gain {20 * math.log10(abs(gains[0])):.1f} dB")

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
