"""Accuracy after the production trim."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.from_power_up import POWER_UP  # noqa: E402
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
RAILS = {3.3: "33", 1.8: "18"}
LOADS = {1e-4: "light", 1e-2: "heavy"}
SPANS = {"cold": -40, "hot": 85}

# steps of the sweeps at each load
# At 0.1 mA the GATE33-off and GATE18-off senses of the rail driver sit at their threshold, and
# their nodes swing by volts over a few uA or a few C. With 50 uA or 5 C steps Newton failed there
# in some mismatch samples at tt, and with 10 uA and 2 C steps the same samples ran through.
LOAD_STEP = {1e-4: 1e-5, 1e-2: 5e-4}
TEMP_STEP = {1e-4: 2, 1e-2: 5}

# limits of the bench itself
REDRAW_LIMIT_PPM = 100
VOUT_LIMIT_PCT = 1.0
WORD_MARGIN = 1

# power-up with a rail change
# The state on the 3.3 V rail is written just before RAIL_SEL rises, and the one on the 1.8 V rail
# at the end. Each is only a seed for Newton, so neither needs VREF and OUT settled, but every
# bistable part must be on its operating branch by STATE33_AT at every corner.
STATE33_AT = 380e-6
SWITCH_AT = 400e-6
POWER_UP_END = 550e-6
STATES = {3.3: "state33", 1.8: "state18"}

TITLE = "Polaris-ldo trim reading and check"
CELLS = ["cells/polaris_ldo.spice", "cells/pass_array_33.spice", "cells/pass_array_18.spice"]
HARNESS = "benches/lib/harness.spice"
TRIM_PINS = [f"VPT{bit}" for bit in range(5)]
CODE_PINS = [f"VPV{bit}" for bit in range(4)]
FB = "v(xdut.fb)"
TAP = "v(xdut.xfb.tap{code})"

# ngspice lines that void a run
# A gmin or source step from the nodesets may land on another branch of a bistable part, so
# starting one fails the run as surely as a transient operating point.
FAILURES = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting source stepping",
            "Transient op started", "stepping failed", "simulation(s) aborted", "iteration limit reached",
            "Timestep too small", "timestep too small", "no such command", "no such variable", "Error",
            "error:")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VREF_LINE = re.compile(rf"^vref (\w+) ({NUMBER})\s*$")
READING_LINE = re.compile(rf"^reading ({NUMBER})\s*$")
VOUT_LINE = re.compile(rf"^vout ({NUMBER}) ({NUMBER})\s*$")
SWEEP_LINE = re.compile(rf"^sweep ({NUMBER}) ({NUMBER}) (cold|hot) (temp|out|fb|tap\d+)((?: {NUMBER})+)\s*$")
KEYWORDS = ("vref", "reading", "vout", "sweep")
STATE_TIME = re.compile(rf"^\* Recorded at simulation time: ({NUMBER})\s*$", re.MULTILINE)

# Leave the level shifters and the pins out of the nodesets, so that one state seeds every trim word.
# Newton finds a shifter's one DC solution from its input, but a nodeset of the other word holds its
# latch on the wrong side, and at tt the operating point then failed gmin and source stepping.
SHIFTER_NODES = re.compile(r"^\.nodeset v\((?:xdut\.xl\w+\.\S+|xdut\.(?:t\d|s\d)b?|xdut\.(?:enl|rsel)b?"
                           r"|trim\d|pt\d|vsel\d|pv\d|en|pen|rail_sel|prs)\) = .*\n", re.MULTILINE)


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
        f".param rail={READ_RAIL} code={READ_CODE} trim={NOMINAL_WORD}",
        "",
        "* electronic load set by the voltage of iset, falling to zero at 0 V",
        "VSENSE out sense 0",
        f"VISET iset 0 dc {READ_LOAD:g}",
        "BLOAD out 0 i=v(iset)*v(out)/sqrt(v(out)*v(out) + 4e-4)",
    ]


def deck(lines, control, tail=()):
    """Return a whole deck from its circuit, control and closing lines."""
    return "\n".join([TITLE, *lines, ".control", *control, ".endc", *tail, ".end", ""])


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


def temperature_steps(span, load):
    """Return the number of equal steps of at most TEMP_STEP from the reading temperature to the end of a span."""
    return math.ceil(abs(SPANS[span] - READ_TEMP) / TEMP_STEP[load])


def temperatures(span, load):
    """Return the temperatures of one sweep, from the reading temperature to the end of the span."""
    steps = temperature_steps(span, load)
    return [READ_TEMP + (SPANS[span] - READ_TEMP) * step / steps for step in range(steps + 1)]


def temperature_sweep(span, load):
    """Return a dc sweep from the reading temperature to the end of a span."""
    # Set the end a millionth of a step past the span, since ngspice drops a last point that the sum
    # of its steps overshoots by more than about 2e-13.
    step = (SPANS[span] - READ_TEMP) / temperature_steps(span, load)
    return f"dc temp {READ_TEMP} {SPANS[span] + 1e-6 * step!r} {step!r}"


def power_up_control():
    """Return the control lines of the power-up, which writes one state before and one after the rail change."""
    return ["set num_threads=1", "save v(out)", f"stop when time > {STATE33_AT:g}",
            f"tran 10u {POWER_UP_END:g}", f"wrnodev {STATES[3.3]}.ic",

            # Clear the stop, or the run stops again at its next step.
            "delete all", "resume", f"wrnodev {STATES[1.8]}.ic"]


def power_up_tail():
    """Return the lines that turn the deck into a power-up from zero with RAIL_SEL rising at SWITCH_AT."""
    return [*POWER_UP, f".param tpin={SWITCH_AT:g} b_rs_end=1"]


def reference(label, rail, load, dvdd):
    """Return the lines that solve the reading word on a rail at a load and echo VREF."""
    return [*alter_pins(rail, READ_CODE, NOMINAL_WORD, dvdd), f"alter VISET dc = {load:g}",
            "op", "let vref = v(xdut.vref)", f'echo "vref {label} $&vref"']


def read_control(dvdd):
    """Return the control lines of the reading pass."""
    return ["set num_threads=1", "save v(out) v(xdut.vref)", *reference("reading", READ_RAIL, READ_LOAD, dvdd),
            "let vout = v(out)", 'echo "reading $&vout"']


def loads_control(rail, word, dvdd):
    """Return the control lines that set the trim word on a rail and follow it to each load of the check."""
    lines = ["set num_threads=1", "save v(out) v(xdut.vref)", *reference(f"loads{RAILS[rail]}", rail, READ_LOAD, dvdd),
             *alter_pins(rail, READ_CODE, word, dvdd), "op", "let vout = v(out)", f'echo "vout {rail} $&vout"']

    # Follow the solution to each load and write it as that load's seed. The GATE33-off sense of the
    # rail driver sits at its threshold near 0.1 mA, and Newton from the 1 mA state fails there.
    for load, name in LOADS.items():
        step = math.copysign(LOAD_STEP[load], load - READ_LOAD)
        lines += [f"dc VISET {READ_LOAD:g} {load:g} {step:g}", f"wrnodev {load_state(rail, name)}.ic"]
    return lines


def check_control(rail, load, word, dvdd):
    """Return the control lines of the check pass on one rail at one load."""
    taps = [TAP.format(code=code) for code in CODES[rail]]
    lines = ["set num_threads=1", f"save v(out) v(xdut.vref) {FB} {' '.join(taps)}",
             *reference(check_name(rail, load), rail, load, dvdd), *alter_pins(rail, READ_CODE, word, dvdd)]

    # sweep temperature, keeping every tap for the codes
    for span in SPANS:
        head = f"echo sweep {rail} {load:g} {span}"
        lines += [temperature_sweep(span, load), 'let swept = "temp-sweep"', f"{head} temp $&swept",
                  "let swept = v(out)", f"{head} out $&swept", f"let swept = {FB}", f"{head} fb $&swept"]
        for code, tap in zip(CODES[rail], taps):
            lines += [f"let swept = {tap}", f"{head} tap{code} $&swept"]
    return lines


def load_state(rail, name):
    """Return the name of the state file of a rail at a load."""
    return f"{STATES[rail]}_{name}"


def check_name(rail, load):
    """Return the name of the check pass, and its VREF label, of a rail at a load."""
    return f"check{RAILS[rail]}{LOADS[load]}"


def failure(text):
    """Return the first line of a log that voids the run, or None."""
    for line in text.splitlines():
        if any(sign in line for sign in FAILURES):
            return line.strip()
    return None


def parse(text):
    """Return the VREF values, readings, VOUT values and sweep vectors that a run echoed."""
    vrefs, readings, vouts, sweeps = [], [], [], {}
    for line in text.splitlines():
        if not line.startswith(KEYWORDS):
            continue
        if match := VREF_LINE.match(line):
            vrefs.append((match.group(1), float(match.group(2))))
        elif match := READING_LINE.match(line):
            readings.append(float(match.group(1)))
        elif match := VOUT_LINE.match(line):
            vouts.append((float(match.group(1)), float(match.group(2))))
        elif match := SWEEP_LINE.match(line):
            rail, load, span, name, values = match.groups()
            key = (float(rail), float(load), span, name)
            if key in sweeps:
                raise BenchError(f"sweep vector echoed twice: {line.strip()!r}")
            sweeps[key] = [float(value) for value in values.split()]
        else:
            raise BenchError(f"garbled line in the log: {line.strip()!r}")
    return vrefs, readings, vouts, sweeps


def code_vout(fb, out, tap):
    """Return VOUT at the code of a tap, from one solution at another code.

    The loop holds FB at the same level at every code, and the string divides OUT in fixed ratios,
    so the code whose tap sits at tap volts settles where that tap reaches fb.
    """
    if not all(math.isfinite(value) and value > 0 for value in (fb, out, tap)):
        raise BenchError(f"FB, OUT and the tap must be positive voltages, got {fb}, {out}, {tap}")
    if tap > out:
        raise BenchError(f"a tap of {tap} V above OUT at {out} V")
    return fb * out / tap


def sweep_pairs(rail, load, sweeps):
    """Return the (VOUT, set VOUT, condition) of every code at every point of the sweeps of a rail at a load."""
    pairs = []
    for span in SPANS:
        vectors = {}
        for name in ("temp", "out", "fb", *(f"tap{code}" for code in CODES[rail])):
            values = sweeps.get((rail, load, span, name))
            if values is None:
                raise BenchError(f"no {name} vector for the {span} sweep at {load:g} A on the {rail} V rail")
            if len(values) != temperature_steps(span, load) + 1:
                raise BenchError(f"the {span} sweep at {load:g} A on the {rail} V rail has {len(values)} "
                                 f"points of {name}, not {temperature_steps(span, load) + 1}")
            vectors[name] = values
        if not all(math.isclose(got, want, abs_tol=1e-3) for got, want in zip(vectors["temp"], temperatures(span, load))):
            raise BenchError(f"the {span} sweep on the {rail} V rail ran at {vectors['temp']} C")
        for point, temp in enumerate(vectors["temp"]):
            for code in CODES[rail]:
                vout = code_vout(vectors["fb"][point], vectors["out"][point], vectors[f"tap{code}"][point])
                pairs.append((vout, target(code), (rail, code, load, temp)))
    return pairs


def worst(pairs):
    """Return the error in percent and the condition of the worst (VOUT, set VOUT, condition)."""
    if not pairs:
        raise BenchError("no conditions checked")
    errors = [(worst_error_pct([(vout, wanted)]), condition) for vout, wanted, condition in pairs]
    return max(errors, key=lambda error: error[0])


def redraw_ppm(vrefs):
    """Return the largest disagreement of the VREF values of one sample, in ppm."""
    values = [value for _, value in vrefs]
    if len(values) < 2:
        raise BenchError("fewer than two VREF values, so nothing shows that the draw is kept")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"VREF values are not all positive: {values}")
    return 1e6 * (max(values) - min(values)) / min(values)


def simulate(name, text, workdir):
    """Run one deck in workdir and return its log, or raise where the run failed."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    lines = []

    # Read ngspice's output as it comes and stop it at the first sign of a failed operating point,
    # since a check pass in a dead state would go on for minutes. Line buffering keeps a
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
        returncode = process.wait()
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {log}")
    return "".join(lines)


def nodesets(state, low, high, workdir):
    """Turn a written state into a nodeset file, checking the time or sweep value at which it was written."""
    text = (workdir / f"{state}.ic").read_text()
    found = STATE_TIME.search(text)
    if not found or ".ic v(out)" not in text:
        raise BenchError(f"{state}: no recording time or no v(out) in the state file")
    written = float(found.group(1))
    if not low * (1 - 1e-6) <= written <= high * (1 + 1e-6):
        raise BenchError(f"{state}: written at {written:g}, expected from {low:g} to {high:g}")
    path = workdir / f"{state}.nodeset"
    path.write_text(SHIFTER_NODES.sub("", re.sub(r"^\.ic ", ".nodeset ", text, flags=re.MULTILINE)))
    return path.name


def power_up(lines, workdir):
    """Power the sample up on the 3.3 V rail, change to the 1.8 V rail, and return both nodeset files."""
    simulate("powerup", deck(lines, power_up_control(), power_up_tail()), workdir)
    return {3.3: nodesets(STATES[3.3], STATE33_AT, SWITCH_AT, workdir),
            1.8: nodesets(STATES[1.8], POWER_UP_END, POWER_UP_END, workdir)}


def read(lines, seeds, dvdd, workdir):
    """Return VREF and VOUT at the reading point with the nominal word."""
    text = simulate("read", deck(lines, read_control(dvdd), [f".include {seeds[READ_RAIL]}"]), workdir)
    vrefs, readings, vouts, sweeps = parse(text)
    if [name for name, _ in vrefs] != ["reading"] or len(readings) != 1 or vouts or sweeps:
        raise BenchError(f"read: expected one VREF and one reading, got {len(vrefs)} and {len(readings)}")
    return vrefs, readings[0]


def follow_loads(lines, seed, rail, word, dvdd, workdir):
    """Return the VREF value, the trimmed VOUT at the reading point and a nodeset file for each load of a rail."""
    name = f"loads{RAILS[rail]}"
    text = simulate(name, deck(lines, loads_control(rail, word, dvdd), [f".include {seed}"]), workdir)
    vrefs, readings, vouts, sweeps = parse(text)
    if [found for found, _ in vrefs] != [name] or [found for found, _ in vouts] != [rail] or readings or sweeps:
        raise BenchError(f"{name}: expected one VREF and one VOUT, got {len(vrefs)} and {len(vouts)}")
    seeds = {load: nodesets(load_state(rail, label), load, load, workdir) for load, label in LOADS.items()}
    return vrefs, vouts[0][1], seeds


def check(lines, seed, rail, load, word, dvdd, workdir):
    """Return the VREF value and the sweep pairs of one rail at one load."""
    name = check_name(rail, load)
    text = simulate(name, deck(lines, check_control(rail, load, word, dvdd), [f".include {seed}"]), workdir)
    vrefs, readings, vouts, sweeps = parse(text)
    if [found for found, _ in vrefs] != [name] or readings or vouts:
        raise BenchError(f"{name}: expected one VREF and nothing else but sweeps")
    expected = {(rail, load, span, vector) for span in SPANS
                for vector in ("temp", "out", "fb", *(f"tap{code}" for code in CODES[rail]))}
    if extra := set(sweeps) - expected:
        raise BenchError(f"{name}: vectors of another rail, load or code: {sorted(extra)}")
    return vrefs, sweep_pairs(rail, load, sweeps)


def summary(measured, word, vrefs, trimmed, pairs):
    """Return the (name, value) figures of one sample, with one VOUT error for each check pass.

    trimmed maps each rail to VOUT at the reading point with the trim word.
    """
    return [
        ("err_pct", worst(pairs)[0]),
        ("untrimmed_pct", worst_error_pct([(measured, target(READ_CODE))])),
        ("trim_word", word),
        ("redraw_ppm", redraw_ppm(vrefs)),
        *[("vout_err_pct", worst_error_pct([(vout, target(READ_CODE))])) for vout in trimmed.values()],
    ]


def verdict(figures):
    """Raise where a figure shows that the sample's passes cannot be trusted."""
    for name, value in figures:
        if name == "redraw_ppm" and value > REDRAW_LIMIT_PPM:
            raise BenchError(f"VREF moved by {value:.4g} ppm between passes of one sample, "
                             "so the mismatch draw was not kept")
        if name == "vout_err_pct" and value > VOUT_LIMIT_PCT:
            raise BenchError(f"VOUT is {value:.4g} % off at a check pass's operating point, "
                             "so that pass did not solve a regulating state")
        if name == "trim_word" and not WORD_MARGIN <= value <= 31 - WORD_MARGIN:
            raise BenchError(f"trim word {value} leaves no word of trim range at its end")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    lines = circuit(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    sample = os.environ.get("SIGNOFF_SEED") or "none"
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", workdir)
    os.environ["PDK"] = "ihp-sg13g2"

    # power up on both rails
    print(f"accuracy: {os.environ['SIGNOFF_CORNER']} sample {sample}, power-up with a change to the 1.8 V rail",
          flush=True)
    seeds = power_up(lines, workdir)

    # read VOUT with the nominal word and trim
    print(f"accuracy: reading VOUT at code {READ_CODE} with word {NOMINAL_WORD}", flush=True)
    vrefs, measured = read(lines, seeds, dvdd, workdir)
    word = trim_word(measured, target(READ_CODE), word=NOMINAL_WORD)
    print(f"accuracy: VOUT {measured:.6g} V, trim word {word}", flush=True)

    # check every code of each rail with the trim word
    trimmed, pairs = {}, []
    for rail, codes in CODES.items():
        print(f"accuracy: word {word} on the {rail} V rail, following the load to {' and '.join(map(str, LOADS))} A",
              flush=True)
        found, trimmed[rail], load_seeds = follow_loads(lines, seeds[rail], rail, word, dvdd, workdir)
        vrefs += found
        for load, seed in load_seeds.items():
            print(f"accuracy: checking {len(codes)} codes on the {rail} V rail at {load:g} A from "
                  f"{SPANS['cold']} to {SPANS['hot']} C", flush=True)
            found, load_pairs = check(lines, seed, rail, load, word, dvdd, workdir)
            vrefs += found
            pairs += load_pairs

    figures = summary(measured, word, vrefs, trimmed, pairs)
    _, (rail, code, load, temp) = worst(pairs)
    print(f"accuracy: worst at code {code} on the {rail} V rail, {load:g} A, {temp:.4g} C", flush=True)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    verdict(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, KeyError, OSError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
