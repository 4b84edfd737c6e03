"""Bias path share of the output noise."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import spectrum, wrdata  # noqa: E402

LOW, HIGH = 10.0, 100e3


def main():
    # read the densities the deck wrote
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_bias.txt"
    names = (record.read_text().split("\n", 1)[0].split()[1:] if record.is_file() else [])
    if "onoise_spectrum" not in names or len(names) < 2:
        raise wrdata.WrdataError(f"{record}: no total and bias densities")
    frequencies, vectors = wrdata.read(record, names)

    # integrate the total and the bias devices over the band
    total = spectrum.band_rms(frequencies, vectors["onoise_spectrum"], LOW, HIGH)
    shares = [spectrum.band_rms(frequencies, vectors[name], LOW, HIGH)
              for name in names if name != "onoise_spectrum"]
    print(f"vn_check_uvrms = {1e6 * total:.6g}")
    print(f"bias_uvrms = {1e6 * spectrum.root_sum_square(shares):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
