"""Accuracy after the production trim."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim import trim_word, worst_error_pct  # noqa: E402

# production reading: 1.2 V on the 3.3 V rail at 1 mA and 27 C
READ_CODE = 2
READ_LOAD = 1e-3
READ_TEMP = 27
NOMINAL_WORD = 16

TEMPERATURES = (-40, 27, 85)
LOADS = (0.1e-3, 10e-3)
RAILS = {3.3: range(16), 1.8: range(4)}

ROW = re.compile(r"^row (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def pin_lines(source, bits, value, dvdd):
    """Return alter lines that set a bus of pin sources to value."""
    return [f"alter {source}{bit} dc = {dvdd if (value >> bit) & 1 else 0}" for bit in range(bits)]


def deck(title, control):
    """Return a deck of the whole regulator at this corner and sample."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/polaris_ldo.spice",
        f".include {ROOT}/cells/pass_array_33.spice",
        f".include {ROOT}/cells/pass_array_18.spice",
        f".include {ROOT}/benches/lib/harness.spice",
        f".param trim={NOMINAL_WORD} code={READ_CODE} rail=3.3",
        "VSENSE out sense 0",
        f"ILOAD out 0 dc {READ_LOAD}",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def simulate(name, text, workdir):
    """Run one deck and return the rows it printed as tuples of floats."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, timeout=1500)
    output = log.read_text()
    if result.returncode != 0 or "Error" in output:
        raise RuntimeError(f"{name}: ngspice failed, see {log}")
    return [tuple(float(field) for field in match) for match in ROW.findall(output)]


def read_control(temperature):
    """Return control lines that print one row of VOUT at the current settings."""
    return [f"option temp={temperature}", "op", "let vout = v(out)",
            f'echo "row {temperature} $&v(vin18) 0 0 $&vout"']


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    pdk_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(pdk_init, workdir / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"

    # read VOUT at 27 C with the nominal word
    print(f"accuracy: reading VOUT at code {READ_CODE}, {READ_TEMP} C", flush=True)
    rows = simulate("read", deck("Polaris-ldo trim reading", read_control(READ_TEMP)), workdir)
    if len(rows) != 1:
        raise RuntimeError(f"read: expected one reading, got {len(rows)}")
    measured = rows[0][4]
    target = 1.0 + 0.1 * READ_CODE
    word = trim_word(measured, target, word=NOMINAL_WORD)
    print(f"accuracy: VOUT {measured:.5f} V, trim word {word}", flush=True)

    # check every valid code with the word applied
    control = read_control(READ_TEMP)
    control += pin_lines("VPT", 5, word, dvdd)
    for temperature in TEMPERATURES:
        control.append(f"option temp={temperature}")
        for rail, codes in RAILS.items():
            selected = dvdd if rail < 2.5 else 0
            control.append(f"alter VPRS dc = {selected}")
            for code in codes:
                control += pin_lines("VPV", 4, code, dvdd)
                for load in LOADS:
                    control += [f"alter ILOAD dc = {load}", "op",
                                f'echo "row {temperature} {rail} {code} {load} $&v(out)"']
    rows = simulate("check", deck("Polaris-ldo trimmed check", control), workdir)
    expected = 1 + sum(len(codes) for codes in RAILS.values()) * len(LOADS) * len(TEMPERATURES)
    if len(rows) != expected:
        raise RuntimeError(f"check: expected {expected} rows, got {len(rows)}")

    # show that the check run keeps the reading's mismatch draw
    redraw = abs(rows[0][4] - measured)
    if redraw > 1e-6:
        raise RuntimeError(f"check run moved the untrimmed reading by {redraw * 1e6:.2f} uV")

    # judge every reading against its code
    readings = [(vout, 1.0 + 0.1 * code) for _, _, code, _, vout in rows[1:]]
    print(f"redraw_uv = {redraw * 1e6:.4g}")
    print(f"trim_word = {word}")
    print(f"untrimmed_pct = {abs(100 * (measured - target) / target):.4g}")
    print(f"err_pct = {worst_error_pct(readings):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
