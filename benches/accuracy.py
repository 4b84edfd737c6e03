"""Accuracy after the production trim."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.powered_up import (  # noqa: E402
    STATE_ATTEMPTS, BenchError, assemble, prepare, save_nodesets, simulate, simulate_tran, variant)
from trim import trim_word, worst_error_pct  # noqa: E402

# production reading: 1.2 V on the 3.3 V rail at 1 mA and 27 C
READ_RAIL = 3.3
READ_CODE = 2
READ_LOAD = 1e-3
TRIM_TEMP = 27
NOMINAL_WORD = 16

# valid codes of each rail, loads and temperature sweeps of the check
CODES = {1.8: range(4), 3.3: range(16)}
CHECK_LOADS = (0.1e-3, 10e-3)
SWEEPS = ("dc temp 27 -40 -33.5", "dc temp 27 85 29")

# the state run must repeat the reading transient this closely before the word is applied
REDRAW_PCT = 0.01

# order of the recorded states: down from the reading code, across to the 1.8 V rail, back up
ORDER = [(3.3, 2), (3.3, 1), (3.3, 0), (1.8, 0), (1.8, 1), (1.8, 2), (1.8, 3),
         *[(3.3, code) for code in range(3, 16)]]

# power-up at the reading point, then plateaus with the trim word applied
# VOUT falls at only 1 V/ms into 1 uF at the reading load, so a lower code or a rail change
# gets the long plateau.
POWER_UP = 1.4e-3
READ_WINDOW = 0.1e-3
FIRST_PLATEAU = 200e-6
LONG_PLATEAU = 200e-6
CODE_PLATEAU = 100e-6
EDGE = 10e-9
PIN_RAMP = 20e-6
STOP_AHEAD = 15e-6

TITLE = "Polaris-ldo trim reading and check"
HARNESS = ROOT / "benches/lib/harness.spice"
CELLS = [".include cells/polaris_ldo.spice", ".include cells/pass_array_33.spice",
         ".include cells/pass_array_18.spice"]

# electronic load set by the voltage of iset, falling to zero at 0 V
LOAD = ["VSENSE out sense 0",
        f"VISET iset 0 dc {READ_LOAD}",
        "BLOAD out 0 i=v(iset)*v(out)/sqrt(v(out)*v(out) + 4e-4)"]

ROW = re.compile(r"^row (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
READING = re.compile(r"^vread = (\S+)\s*$", re.MULTILINE)
TRANSIENT = re.compile(r"^vtran = (\S+)\s*$", re.MULTILINE)


def schedule():
    """Return the (rail, code, end time) plateaus of the state run after the reading."""
    plateaus = []
    end = POWER_UP + FIRST_PLATEAU
    for index, (rail, code) in enumerate(ORDER):
        if index:
            previous_rail, previous_code = ORDER[index - 1]
            upward = rail == previous_rail and code > previous_code
            end += CODE_PLATEAU if upward else LONG_PLATEAU
        plateaus.append((rail, code, end))
    return plateaus


def pin_pwl(name, node, levels, dvdd, ramp):
    """Return a pin source that follows levels, a list of (start time, 0 or 1)."""
    points = [(0.0, 0.0), (ramp, levels[0][1] * dvdd)]
    for (start, level), (_, before) in zip(levels[1:], levels):
        if level != before:
            points += [(start, before * dvdd), (start + EDGE, level * dvdd)]
    text = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 dc {levels[0][1] * dvdd:.6g} pwl({text})"


def replace_pins(pins, dvdd):
    """Return the harness with the named pin sources following their levels."""
    lines = []
    for line in HARNESS.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in pins:
            node, levels = pins[name]
            lines.append(pin_pwl(name, node, levels, dvdd, PIN_RAMP))
        else:
            lines.append(line)
    return lines


def state_body(word, dvdd):
    """Return the circuit of the state run: the reading point, then the word and every group."""
    plateaus = [(READ_RAIL, READ_CODE, POWER_UP)] + schedule()
    starts = [0.0] + [end for _, _, end in plateaus[:-1]]
    pins = {"VPRS": ("prs", [(start, int(rail < 2.5)) for start, (rail, _, _) in zip(starts, plateaus)])}
    for bit in range(4):
        pins[f"VPV{bit}"] = (f"pv{bit}", [(start, (code >> bit) & 1)
                                         for start, (_, code, _) in zip(starts, plateaus)])
    for bit in range(5):
        pins[f"VPT{bit}"] = (f"pt{bit}", [(0.0, (NOMINAL_WORD >> bit) & 1), (POWER_UP, (word >> bit) & 1)])
    return [*CELLS, *replace_pins(pins, dvdd), *LOAD]


def deck(body, control, extra=()):
    """Return a whole deck at this corner and sample, at the trim temperature."""
    return assemble(TITLE, body, control, extra, TRIM_TEMP)


def read_window():
    """Return the meas line of VOUT over the end of the power-up."""
    return (f"meas tran vtran avg v(out) from={POWER_UP - READ_WINDOW:.9g} to={POWER_UP - STOP_AHEAD:.9g}")


def read_vout(workdir):
    """Power up at the reading point with the nominal word and return VOUT and its transient mean."""
    body = [*CELLS, *HARNESS.read_text().splitlines(),
            f".param trim={NOMINAL_WORD} code={READ_CODE} rail={READ_RAIL}", *LOAD]
    control = ["set num_threads=1", "save v(out)", f"tran 10u {POWER_UP - STOP_AHEAD:.9g}", read_window(),
               'echo "vtran = $&vtran"', "wrnodev read.ic"]
    output = simulate_tran("powerup", lambda scale, options: deck(*variant(body, control, scale, options)),
                           workdir, STATE_ATTEMPTS)
    transient = TRANSIENT.search(output)
    if not transient:
        raise BenchError("powerup: no VOUT reading")
    save_nodesets(workdir, "read")
    output = simulate("read", deck(body, ["set num_threads=1", "op", 'echo "vread = $&v(out)"'],
                                   [".include read.nodeset"]), workdir)
    match = READING.search(output)
    if not match:
        raise BenchError("read: no VOUT reading")
    return float(match.group(1)), float(transient.group(1))


def record_states(word, workdir, dvdd):
    """Repeat the reading, apply the word, and write the state of each group's plateau."""
    plateaus = schedule()
    control = ["set num_threads=1", "save v(out)"]
    for index, (rail, code, end) in enumerate(plateaus):
        if index == 0:
            control += [f"stop when time > {end - STOP_AHEAD:.9g}", f"tran 10u {plateaus[-1][2]:.9g}"]
        elif index < len(plateaus) - 1:
            control += ["delete all", f"stop when time > {end - STOP_AHEAD:.9g}", "resume"]
        else:
            control += ["delete all", "resume"]
        control.append(f"wrnodev state_{rail}_{code}.ic")
    control += [read_window(), 'echo "vtran = $&vtran"']
    body = state_body(word, dvdd)
    output = simulate_tran("states", lambda scale, options: deck(*variant(body, control, scale, options)),
                           workdir, STATE_ATTEMPTS)
    transient = TRANSIENT.search(output)
    if not transient:
        raise BenchError("states: no repeated reading")
    for rail, code, _ in plateaus:
        save_nodesets(workdir, f"state_{rail}_{code}")
    return float(transient.group(1))


def point_body(rail, code, word):
    """Return the circuit of a check run at one rail and code."""
    harness = HARNESS.read_text().splitlines()
    return [*CELLS, *harness, f".param trim={word} code={code} rail={rail}", *LOAD]


def check(rail, code, word, workdir):
    """Return the rows (rail, code, load, highest, lowest VOUT) of one code from its state."""
    control = ["set num_threads=1", "save v(out)"]
    for load in CHECK_LOADS:
        control.append(f"alter VISET dc = {load}")
        for sweep in SWEEPS:
            control += [sweep, "let high = vecmax(v(out))", "let low = vecmin(v(out))",
                        f'echo "row {rail} {code} {load} $&high $&low"']
    output = simulate(f"check_{rail}_{code}", deck(point_body(rail, code, word), control,
                                                     [f".include state_{rail}_{code}.nodeset"]), workdir)
    rows = [tuple(float(field) for field in match) for match in ROW.findall(output)]
    if len(rows) != len(CHECK_LOADS) * len(SWEEPS):
        raise BenchError(f"check {rail} V code {code}: expected {len(CHECK_LOADS) * len(SWEEPS)} rows, "
                         f"got {len(rows)}")
    return rows


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    prepare(workdir)

    # read VOUT at 27 C with the nominal word and trim
    print(f"accuracy: reading VOUT at code {READ_CODE} after power-up", flush=True)
    measured, reading_transient = read_vout(workdir)
    target = 1.0 + 0.1 * READ_CODE
    word = trim_word(measured, target, word=NOMINAL_WORD)
    print(f"accuracy: VOUT {measured:.5f} V, trim word {word}", flush=True)

    # repeat the power-up, apply the word and record a state at every code
    print("accuracy: applying the word and stepping through both rails at 27 C", flush=True)
    repeated = record_states(word, workdir, dvdd)

    # show that the state run drew the same sample as the reading
    redraw = abs(100 * (repeated - reading_transient) / reading_transient)
    if redraw > REDRAW_PCT:
        raise BenchError(f"the state run moved the untrimmed reading by {redraw:.4f} %")

    # check every code from -40 to 85 C with the word applied
    readings = []
    for rail, code in ORDER:
        print(f"accuracy: checking {rail} V code {code}", flush=True)
        rows = check(rail, code, word, workdir)
        readings += [(vout, 1.0 + 0.1 * code) for row in rows for vout in row[3:]]

    print(f"redraw_pct = {redraw:.4g}")
    print(f"trim_word = {word}")
    print(f"untrimmed_pct = {abs(100 * (measured - target) / target):.4g}")
    print(f"err_pct = {worst_error_pct(readings):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
