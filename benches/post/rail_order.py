"""Peak currents into OUT before either follower is enabled."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import wrdata  # noqa: E402

NAMES = ["iout", "i18", "v(out)", "enable"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the window opens once VIN18 has charged the nodes from the run's start at 0 V
WINDOW_START = 0.5e-3

# an enable counts as risen a tenth of VIN33 above its level where the window opens
# With VIN33 at 0 V an enable of the unpowered rail driver floats at some 0.35 V at ss_cold. At
# ff_hot the array's current starts during the enable's edge, before it reaches half of VIN33.
ENABLE_FRACTION = 0.1


def ramp_end(log):
    """Return the end of the VIN33 ramp that the deck printed."""
    values = re.findall(rf"^window end ({NUMBER})\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{len(values)} window ends in the run's log, expected 1")
    return float(values[0])


def window_end(times, enable, vdd, twin):
    """Return where EN33 or EN18 first rises, or the end of the VIN33 ramp if earlier."""
    base = None
    for time, level in zip(times, enable):
        if time >= twin:
            break
        if time < WINDOW_START:
            continue
        if base is None:
            base = level
        if level > base + ENABLE_FRACTION * vdd:
            return time
    return twin


def peaks(times, vectors, end):
    """Return the peaks of the OUT current, the VIN18 current and VOUT up to the end of the window."""
    inside = [index for index, time in enumerate(times) if WINDOW_START <= time < end]
    if len(inside) < 2:
        raise ValueError(f"fewer than two points between {WINDOW_START:g} and {end:g} s")
    return tuple(max(vectors[name][index] for index in inside) for name in ("iout", "i18", "v(out)"))


def main():
    # read the run
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    twin = ramp_end((folder / "run.log").read_text())
    times, vectors = wrdata.read(folder / "rail_order.txt", NAMES)

    # judge the window before the enables
    end = window_end(times, vectors["enable"], vdd, twin)
    iout, i18, out = peaks(times, vectors, end)
    print(f"rail_order: window closes at {end * 1e3:.4f} ms ({'an enable rose' if end < twin else 'end of the VIN33 ramp'})")
    print(f"iorder_peak_ua = {iout * 1e6:.6g}")
    print(f"ivin18_peak_ua = {i18 * 1e6:.6g}")
    print(f"out_peak_mv = {out * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, wrdata.WrdataError) as error:
        print(f"rail_order: {error}", file=sys.stderr)
        sys.exit(1)
