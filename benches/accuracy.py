"""Accuracy after the production trim."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim import NOMINAL_WORD, TrimError, trim_word, worst_error_pct  # noqa: E402

# production reading
# The word is one register that sets VREF for both arrays, so one reading on the 3.3 V rail
# trims both rails, as on the tester. The check then covers the 1.8 V rail with that word.
READ_RAIL = 3.3
READ_CODE = 2
READ_LOAD = 1e-3
READ_TEMP = 27

# conditions of the check
CODES = {3.3: range(16), 1.8: range(4)}
LOADS = (1e-4, 1e-2)
COLD, HOT = -40, 85
TEMP_STEPS = 3

# largest VREF disagreement between the runs of one sample
REDRAW_LIMIT_PPM = 100

TITLE = "Polaris-ldo trim reading and check"
CELLS = ["cells/polaris_ldo.spice", "cells/pass_array_33.spice", "cells/pass_array_18.spice"]
HARNESS = "benches/lib/harness.spice"
TRIM_PINS = [f"VPT{bit}" for bit in range(5)]
CODE_PINS = [f"VPV{bit}" for bit in range(4)]

# ngspice lines that void a run
FAILURES = ("Transient op started", "stepping failed", "simulation(s) aborted", "iteration limit reached",
            "Timestep too small", "no such command", "Error", "error:")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VREF_LINE = re.compile(rf"^vref (\w+) ({NUMBER})\s*$")
READING_LINE = re.compile(rf"^reading ({NUMBER})\s*$")
SWEEP_LINE = re.compile(rf"^sweep (\d+) ({NUMBER}) (\d+) (cold|hot) ({NUMBER}) ({NUMBER})\s*$")
KEYWORDS = ("vref", "reading", "sweep")


class BenchError(RuntimeError):
    """A run that gave no usable result."""


def target(code):
    """Return the set VOUT of a code."""
    return 1.0 + 0.1 * code


def circuit(header, netlist):
    """Return the circuit lines, the same in every run so that each run draws the same sample."""
    return [
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / path}" for path in CELLS],
        f".include {ROOT / HARNESS}",
        f".temp {READ_TEMP}",
        "",
        "* electronic load set by the voltage of iset, falling to zero at 0 V",
        "VSENSE out sense 0",
        f"VISET iset 0 dc {READ_LOAD:g}",
        "BLOAD out 0 i=v(iset)*v(out)/sqrt(v(out)*v(out) + 4e-4)",
    ]


def deck(lines, control):
    """Return a whole deck from its circuit and control lines."""
    return "\n".join([TITLE, *lines, ".control", *control, ".endc", ".end", ""])


def pin_levels(rail, code, word, dvdd):
    """Return the dc value of every pin source at a rail, code and trim word."""
    if rail not in CODES or code not in CODES[rail]:
        raise BenchError(f"code {code} is not valid on the {rail} V rail")
    if not 0 <= word < 32:
        raise BenchError(f"trim word {word} is outside 0 to 31")
    levels = {"VPRS": dvdd * (rail < 2.5)}
    levels |= {name: dvdd * ((code >> bit) & 1) for bit, name in enumerate(CODE_PINS)}
    levels |= {name: dvdd * ((word >> bit) & 1) for bit, name in enumerate(TRIM_PINS)}
    return levels


def alter_pins(rail, code, word, dvdd):
    """Return the alter lines that move the pins to a rail, code and word."""
    return [f"alter {name} dc = {value:.6g}" for name, value in pin_levels(rail, code, word, dvdd).items()]


def temperature_sweep(stop):
    """Return a dc sweep from the reading temperature to stop at both loads."""
    step = (stop - READ_TEMP) / TEMP_STEPS
    low, high = LOADS
    return f"dc temp {READ_TEMP} {stop} {step!r} VISET {low:g} {high:g} {high - low:g}"


def extremes(word, rail, code, span):
    """Return the lines that echo the highest and lowest VOUT of the last sweep."""
    return ["let high = vecmax(v(out))", "let low = vecmin(v(out))",
            f'echo "sweep {word} {rail} {code} {span} $&high $&low"']


def reference(label, dvdd):
    """Return the lines that take VOUT and VREF at the reading point and echo VREF."""
    return [*alter_pins(READ_RAIL, READ_CODE, NOMINAL_WORD, dvdd), f"alter VISET dc = {READ_LOAD:g}",
            "op", "let vout = v(out)", "let vref = v(xdut.vref)", f'echo "vref {label} $&vref"']


def read_control(dvdd):
    """Return the control lines of the reading run."""
    return ["set num_threads=1", "save v(out) v(xdut.vref)", *reference("reading", dvdd),
            'echo "reading $&vout"']


def check_control(word, dvdd):
    """Return the control lines of the check run of one sample."""
    lines = ["set num_threads=1", "save v(out) v(xdut.vref)", *reference("check", dvdd)]

    # step the codes with the trim word over temperature
    for rail, codes in CODES.items():
        for code in codes:
            lines += alter_pins(rail, code, word, dvdd)
            for stop, span in ((COLD, "cold"), (HOT, "hot")):
                lines += [temperature_sweep(stop), *extremes(word, rail, code, span)]

    # return to the reading point
    return lines + reference("final", dvdd)


def failure(text):
    """Return the first line of a log that voids the run, or None."""
    for line in text.splitlines():
        if any(sign in line for sign in FAILURES):
            return line.strip()
    return None


def parse(text):
    """Return the VREF values, the readings and the sweep rows that a run echoed."""
    vrefs, readings, sweeps = [], [], []
    for line in text.splitlines():
        if not line.startswith(KEYWORDS):
            continue
        if match := VREF_LINE.match(line):
            vrefs.append((match.group(1), float(match.group(2))))
        elif match := READING_LINE.match(line):
            readings.append(float(match.group(1)))
        elif match := SWEEP_LINE.match(line):
            word, rail, code, span, high, low = match.groups()
            sweeps.append((int(word), float(rail), int(code), span, float(high), float(low)))
        else:
            raise BenchError(f"garbled line in the log: {line.strip()!r}")
    return vrefs, readings, sweeps


def expected_sweeps(word):
    """Return the (word, rail, code, span) of every sweep that the check run must echo."""
    return [(word, rail, code, span) for rail, codes in CODES.items() for code in codes for span in ("cold", "hot")]


def simulate(name, text, workdir):
    """Run one deck in workdir and return its log, or raise where the run failed."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    lines = []

    # Read ngspice's output as it comes and stop it at the first sign of a failed operating point,
    # since a check run in a dead state would go on for many minutes. Line buffering keeps a
    # warning next to the analysis that gave it.
    with log.open("w") as out, subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=workdir,
                                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                                errors="replace") as process:
        for line in process.stdout:
            out.write(line)
            lines.append(line)
            if bad := failure(line):
                process.kill()
                raise BenchError(f"{name}: ngspice printed '{bad}', see {log}")
            if line.startswith("sweep "):
                print(f"accuracy: {name} word {' '.join(line.split()[1:5])}", flush=True)
        returncode = process.wait()
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {log}")
    return "".join(lines)


def redraw_ppm(vrefs):
    """Return the largest disagreement of the VREF values of one sample, in ppm."""
    values = [value for _, value in vrefs]
    if len(values) < 2:
        raise BenchError("fewer than two VREF values, so nothing shows that the draw is kept")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"VREF values are not all positive: {values}")
    return 1e6 * (max(values) - min(values)) / min(values)


def sweep_errors(sweeps):
    """Return the (VOUT, set VOUT) pairs of the extremes of every sweep."""
    return [(vout, target(code)) for _, _, code, _, high, low in sweeps for vout in (high, low)]


def read(lines, dvdd, workdir):
    """Return VREF and VOUT at the reading point with the nominal word."""
    vrefs, readings, sweeps = parse(simulate("read", deck(lines, read_control(dvdd)), workdir))
    if len(vrefs) != 1 or len(readings) != 1 or sweeps:
        raise BenchError(f"read: expected one VREF and one reading, got {len(vrefs)} and {len(readings)}")
    return vrefs, readings[0]


def check(lines, word, dvdd, workdir):
    """Return the VREF values and the sweep rows of the check run."""
    vrefs, readings, sweeps = parse(simulate("check", deck(lines, check_control(word, dvdd)), workdir))
    found = [sweep[:4] for sweep in sweeps]
    if found != expected_sweeps(word) or [label for label, _ in vrefs] != ["check", "final"] or readings:
        raise BenchError(f"check: expected {len(expected_sweeps(word))} sweeps and two VREF values, "
                         f"got {len(found)} and {len(vrefs)}")
    return vrefs, sweeps


def summary(measured, word, vrefs, sweeps):
    """Return the figures of one sample."""
    # Take the untrimmed error at the reading point only. Every code at the nominal word as well
    # would take the sample past its two core-minutes.
    return {
        "trim_word": word,
        "redraw_ppm": redraw_ppm(vrefs),
        "untrimmed_pct": worst_error_pct([(measured, target(READ_CODE))]),
        "err_pct": worst_error_pct(sweep_errors(sweeps)),
    }


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    lines = circuit(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    sample = os.environ.get("SIGNOFF_SEED") or "none"

    # read VOUT with the nominal word and trim
    print(f"accuracy: {os.environ['SIGNOFF_CORNER']} sample {sample}, reading VOUT at code {READ_CODE}",
          flush=True)
    read_vrefs, measured = read(lines, dvdd, workdir)
    word = trim_word(measured, target(READ_CODE), word=NOMINAL_WORD)
    print(f"accuracy: VOUT {measured:.6g} V at word {NOMINAL_WORD}, trim word {word}", flush=True)

    # check every code with the trim word
    print(f"accuracy: checking {sum(map(len, CODES.values()))} codes from {COLD} to {HOT} C", flush=True)
    check_vrefs, sweeps = check(lines, word, dvdd, workdir)
    figures = summary(measured, word, read_vrefs + check_vrefs, sweeps)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if figures["redraw_ppm"] > REDRAW_LIMIT_PPM:
        raise BenchError(f"VREF moved by {figures['redraw_ppm']:.4g} ppm between runs of one sample, "
                         "so the mismatch draw was not kept")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, KeyError, OSError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
