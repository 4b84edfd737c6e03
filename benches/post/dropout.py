"""Dropout error from the two operating points of a run."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(log, name):
    """Return the one value that a pass printed under a name."""
    values = re.findall(rf"^{name} = ({NUMBER})\s*$", Path(log).read_text(), re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} values of {name}, expected 1")
    return float(values[0])


def main():
    # compare VOUT at the headroom with VOUT at the corner's rail
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nominal = read(folder / "bench1.log", "vout")
    dropped = read(folder / "bench2.log", "vdrop")
    print(f"dropout: VOUT {nominal:.6g} V at the corner's rail, {dropped:.6g} V at the headroom")
    print(f"err_pct = {100 * abs(dropped - nominal) / nominal:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"dropout: {error}", file=sys.stderr)
        sys.exit(1)
