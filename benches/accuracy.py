"""Accuracy after the production trim."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.powered_up import BenchError, assemble, nodesets, prepare, simulate  # noqa: E402
from trim import trim_word, worst_error_pct  # noqa: E402

# production reading: 1.2 V on the 3.3 V rail at 1 mA and 27 C
READ_CODE = 2
READ_LOAD = 1e-3
NOMINAL_WORD = 16

# codes and loads checked after the trim, at 27 C on the 3.3 V rail
CHECK_CODES = range(4)
CHECK_LOADS = (0.1e-3, 10e-3)

# a second run of the same sample must land this close to the reading
REDRAW_PCT = 0.05

BODY = [
    ".include cells/polaris_ldo.spice",
    ".include cells/pass_array_33.spice",
    ".include cells/pass_array_18.spice",
    ".include benches/lib/harness.spice",
    f".param trim={NOMINAL_WORD} code={READ_CODE} rail=3.3",
    "VSENSE out sense 0",
    f"ILOAD out 0 dc {READ_LOAD}",
]
TITLE = "Polaris-ldo trim reading and check"

ROW = re.compile(r"^row (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
READING = re.compile(r"^vread = (\S+)\s*$", re.MULTILINE)


def pin_lines(source, bits, value, dvdd):
    """Return alter lines that set a bus of pin sources to value."""
    return [f"alter {source}{bit} dc = {dvdd if (value >> bit) & 1 else 0}" for bit in range(bits)]


def read_vout(workdir):
    """Power up at the reading point and return VOUT and the end state."""
    control = ["set num_threads=1", "save v(out)", "tran 1u 2.5m",
               "meas tran vread avg v(out) from=2.4m to=2.5m", 'echo "vread = $&vread"',
               "wrnodev powerup.ic"]
    output = simulate("read", assemble(TITLE, BODY, control), workdir)
    match = READING.search(output)
    if not match:
        raise BenchError("read: no VOUT reading")
    return float(match.group(1)), nodesets((workdir / "powerup.ic").read_text())


def check(word, state, workdir, dvdd):
    """Return the rows (code, load, VOUT) of the check, the nominal-word reading first."""
    control = ["set num_threads=1", "op", f'echo "row {READ_CODE} {READ_LOAD} $&v(out)"']
    control += pin_lines("VPT", 5, word, dvdd)
    for code in CHECK_CODES:
        control += pin_lines("VPV", 4, code, dvdd)
        for load in CHECK_LOADS:
            control += [f"alter ILOAD dc = {load}", "op", f'echo "row {code} {load} $&v(out)"']
    (workdir / "powerup.nodeset").write_text("\n".join(state) + "\n")
    output = simulate("check", assemble(TITLE, BODY, control, [".include powerup.nodeset"]), workdir)
    rows = [tuple(float(field) for field in match) for match in ROW.findall(output)]
    expected = 1 + len(CHECK_CODES) * len(CHECK_LOADS)
    if len(rows) != expected:
        raise BenchError(f"check: expected {expected} rows, got {len(rows)}")
    return rows


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    prepare(workdir)

    # read VOUT at 27 C with the nominal word
    print(f"accuracy: reading VOUT at code {READ_CODE} after power-up", flush=True)
    measured, state = read_vout(workdir)
    target = 1.0 + 0.1 * READ_CODE
    word = trim_word(measured, target, word=NOMINAL_WORD)
    print(f"accuracy: VOUT {measured:.5f} V, trim word {word}", flush=True)

    # check the low codes with the word applied
    rows = check(word, state, workdir, dvdd)

    # show that the check run drew the same sample as the reading
    redraw = abs(100 * (rows[0][2] - measured) / measured)
    if redraw > REDRAW_PCT:
        raise BenchError(f"check run moved the untrimmed reading by {redraw:.3f} %")

    # judge the trimmed readings against their codes
    readings = [(vout, 1.0 + 0.1 * code) for code, _, vout in rows[1:]]
    print(f"redraw_pct = {redraw:.4g}")
    print(f"trim_word = {word}")
    print(f"untrimmed_pct = {abs(100 * (measured - target) / target):.4g}")
    print(f"err_low_codes_27c_pct = {worst_error_pct(readings):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
