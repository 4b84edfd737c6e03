"""Phase margin from the two Tian probe runs."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import loop, wrdata  # noqa: E402


def main():
    # read both injections
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "tian.txt"
    names = ["ac1.vx1", "ac1.ix1", "vx2", "ix2"]
    frequencies, vectors = wrdata.read(record, names)
    gains = [loop.tian_gain(*point) for point in zip(*(vectors[name] for name in names))]

    # read the margin at crossover
    crossover, margin = loop.phase_margin(frequencies, gains)
    print(f"dc_gain_db = {20 * math.log10(abs(gains[0])):.6g}")
    print(f"fc_hz = {crossover:.6g}")
    print(f"pm_deg = {margin:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
