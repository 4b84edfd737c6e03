"""Settling time and overshoot of a power-up record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import transient, wrdata  # noqa: E402


def main():
    # read VOUT from the run folder
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    times, vectors = wrdata.read(record, ["v(out)", "v(xdut.bok)"])
    vout = vectors["v(out)"]
    vin33 = float(os.environ["SIGNOFF_VDD"])

    # judge against the mean of the last 0.5 ms
    final = transient.final_value(times, vout, 0.5e-3)
    settle = transient.settle_time(times, vout, final, 1.0)
    print(f"final_v = {final:.6g}")
    print(f"settle_ms = {settle * 1e3:.6g}")
    print(f"overshoot_pct = {transient.overshoot_pct(vout, final):.6g}")

    # count the rises of bias-ok between a third and two thirds of VIN33
    rises = transient.rising_edges(vectors["v(xdut.bok)"], vin33 / 3, 2 * vin33 / 3)
    print(f"bok_rises = {rises}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
