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
LIGHT = 1e-4
HEAVY = 1e-2
LOADS = {LIGHT: "light", HEAVY: "heavy"}
SPANS = {"cold": -40, "hot": 85}

# electronic load
# ISET sets the load in decades above 0.1 mA through a piecewise-linear map, 0.005 decade a volt up
# to 0.32 mA and 0.1 decade a volt above, and load sweeps take 1 V steps. Near 0.1 mA the GATE33-off
# and GATE18-off senses of the rail driver cross their threshold, and the inverter behind each one
# swings by 3 V within a step of 1 %. With steps of 0.04 decade throughout, Newton failed at tt
# nominal, and with 0.02 decade in 8 of 40 samples on the 1.8 V rail.
LOAD_UNIT = 1e-4
LOAD_MAP = ((0, 0), (100, 0.5), (105, 1), (115, 2))
LOAD_STEP = 1

# steps of the temperature sweeps at each load
# At 0.1 mA the same senses cross their threshold somewhere in the range in many samples, and the
# inverter behind each one then swings by 3 V within 2 C. With 5 C steps Newton failed there in
# some mismatch samples at tt, and with 2 C steps at ss_cold. At 10 mA the senses are far from
# their threshold.
TEMP_STEP = {LIGHT: 1, HEAVY: 25}

# limits of the bench itself
REDRAW_LIMIT_PPM = 100
VOUT_LIMIT_PCT = 1.0
WORD_MARGIN = 1

# power-up with a rail change
# As in the other benches, the power-up starts with every node at 0 V and every source at its end
# value, and its cost lies in its switching events rather than its length. Bias-ok rises by 100 us
# at tt and by 150 us at ss. The state on the 3.3 V rail is written at STATE33_AT, RAIL_SEL rises
# at SWITCH_AT, and the state on the 1.8 V rail is written at the end. Operating points solved
# from states written between 200 us and 900 us agreed to six digits at tt and ss, so neither
# state needs VREF or OUT settled.
STATE33_AT = 240e-6
SWITCH_AT = 250e-6
POWER_UP_END = 320e-6
POWER_UP_STEP = 2e-6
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
STATE_LEVEL = re.compile(rf"^\.ic v\((\S+)\) = ({NUMBER})\s*$", re.MULTILINE)

# Leave the level shifters and the pins out of the nodesets, so that one state seeds every trim word.
# Newton finds a shifter's one DC solution from its input, but a nodeset of the other word holds its
# latch on the wrong side, and at tt the operating point then failed gmin and source stepping.
SHIFTER_NODES = re.compile(r"^\.nodeset v\((?:xdut\.xl\w+\.\S+|xdut\.(?:t\d|s\d)b?|xdut\.(?:enl|rsel)b?"
                           r"|trim\d|pt\d|vsel\d|pv\d|en|pen|rail_sel|prs)\) = .*\n", re.MULTILINE)

# Leave the resistors' thermal nodes out too. Self-heating is off, so they stay at zero. In each
# iteration that holds the nodesets, ngspice clears the matrix row of every nodeset against every
# node, and with these nodes and the feedback string's in, that took two thirds of an operating
# point's time. Keep the feedback string's nodes. Left at zero under a seeded OUT, the reading
# point of tt sample 11 met a singular matrix at a string node on its first iteration and started
# gmin stepping. Seeded, it converged.
THERMAL_NODES = re.compile(r"^\.nodeset v\(\S+\.dt\) = .*\n", re.MULTILINE)

# nodes of the rail driver's off senses and of the enable gates they drive, and the difference
# between the two light states above which such a node's half-way value is a poor seed
SENSE_NODES = re.compile(r"^xdut\.xrd\.(?:d33|g33off|d18|g18off|n33[12]|n18[123])$")
SENSE_SPLIT = 0.1


class BenchError(RuntimeError):
    """A run that gave no usable result."""


def target(code):
    """Return the set VOUT of a code."""
    return 1.0 + 0.1 * code


def load_level(load):
    """Return the ISET level of a load current."""
    decades = math.log10(load / LOAD_UNIT)
    for (low, low_decades), (high, high_decades) in zip(LOAD_MAP, LOAD_MAP[1:]):
        if low_decades - 1e-9 <= decades <= high_decades + 1e-9:
            return round(low + (high - low) * (decades - low_decades) / (high_decades - low_decades), 9)
    raise BenchError(f"load {load:g} A is outside the map of ISET")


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
        "* electronic load set in decades by ISET, falling to zero at 0 V",
        "VSENSE out sense 0",
        f"VISET iset 0 dc {load_level(READ_LOAD):g}",
        f"BLOAD out 0 i={LOAD_UNIT:g}*pow(10, pwl(v(iset), {', '.join(f'{level:g}, {decades:g}' for level, decades in LOAD_MAP)}))"
        "*v(out)/sqrt(v(out)*v(out) + 4e-4)",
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
            f"tran {POWER_UP_STEP:g} {POWER_UP_END:g} uic", f"wrnodev {STATES[3.3]}.ic",

            # Clear the stop, or the run stops again at its next step.
            "delete all", "resume", f"wrnodev {STATES[1.8]}.ic"]


def power_up_tail():
    """Return the lines that turn the deck into a power-up from zero with RAIL_SEL rising at SWITCH_AT."""
    return [*POWER_UP, f".param tpin={SWITCH_AT:g} b_rs_end=1"]


def reference(label, rail, load, dvdd):
    """Return the lines that solve the reading word on a rail at a load and echo VREF."""
    return [*alter_pins(rail, READ_CODE, NOMINAL_WORD, dvdd), f"alter VISET dc = {load_level(load):g}",
            "op", "let vref = v(xdut.vref)", f'echo "vref {label} $&vref"']


def read_control(dvdd):
    """Return the control lines of the reading pass."""
    return ["set num_threads=1", "save v(out) v(xdut.vref)", *reference("reading", READ_RAIL, READ_LOAD, dvdd),
            "let vout = v(out)", 'echo "reading $&vout"']


def saved(rail):
    """Return the save line of a check pass on a rail."""
    return f"save v(out) v(xdut.vref) {FB} {' '.join(TAP.format(code=code) for code in CODES[rail])}"


def sweep_lines(rail, load):
    """Return the temperature sweeps of a rail at the present load, echoing every tap for the codes."""
    lines = []
    for span in SPANS:
        head = f"echo sweep {rail} {load:g} {span}"
        lines += [temperature_sweep(span, load), 'let swept = "temp-sweep"', f"{head} temp $&swept",
                  "let swept = v(out)", f"{head} out $&swept", f"let swept = {FB}", f"{head} fb $&swept"]
        for code in CODES[rail]:
            lines += [f"let swept = {TAP.format(code=code)}", f"{head} tap{code} $&swept"]
    return lines


def load_sweep(start, stop):
    """Return a dc sweep of ISET between two loads in steps of at most LOAD_STEP."""
    steps = math.ceil(abs(load_level(stop) - load_level(start)) / LOAD_STEP - 1e-9)
    step = (load_level(stop) - load_level(start)) / steps
    return f"dc VISET {load_level(start):g} {load_level(stop) + 1e-6 * step!r} {step!r}"


def heavy_control(rail, word, dvdd):
    """Return the control lines that follow both words to 0.1 mA on a rail and check the trim word at 10 mA."""
    # Follow the load down from the reading point at the reading word, then at the trim word, since
    # an operating point at 0.1 mA from the 1 mA state failed in some samples. The first point of
    # each sweep is the reading point, and the last points seed the light pass.
    lines = ["set num_threads=1", saved(rail),
             *alter_pins(rail, READ_CODE, NOMINAL_WORD, dvdd), load_sweep(READ_LOAD, LIGHT),
             "let vref = v(xdut.vref)[0]", f'echo "vref {pass_name(rail, HEAVY)} $&vref"',
             f"wrnodev {light_state(rail, 'reading')}.ic",
             *alter_pins(rail, READ_CODE, word, dvdd), load_sweep(READ_LOAD, LIGHT),
             "let vout = v(out)[0]", f'echo "vout {rail} $&vout"', f"wrnodev {light_state(rail, 'trimmed')}.ic"]

    return [*lines, f"alter VISET dc = {load_level(HEAVY):g}", *sweep_lines(rail, HEAVY)]


def light_control(rail, word, dvdd):
    """Return the control lines of the check at 0.1 mA from the states that the heavy pass wrote."""
    return ["set num_threads=1", saved(rail), *reference(pass_name(rail, LIGHT), rail, LIGHT, dvdd),
            *alter_pins(rail, READ_CODE, word, dvdd), *sweep_lines(rail, LIGHT)]


def light_state(rail, seed):
    """Return the name of a state file of a rail at 0.1 mA, at the reading or the trimmed word."""
    return f"{STATES[rail]}_{seed}"


def pass_name(rail, load):
    """Return the name of the check pass, and its VREF label, of a rail at a load."""
    return f"{LOADS[load]}{RAILS[rail]}"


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


def state_values(state, low, high, workdir):
    """Return the node voltages of a written state, checking the time or load level at which it was written."""
    text = (workdir / f"{state}.ic").read_text()
    found = STATE_TIME.search(text)
    values = {node: float(value) for node, value in STATE_LEVEL.findall(text)}
    if not found or "out" not in values:
        raise BenchError(f"{state}: no recording time or no v(out) in the state file")
    written = float(found.group(1))
    if not low - 1e-6 * abs(low) - 1e-9 <= written <= high + 1e-6 * abs(high) + 1e-9:
        raise BenchError(f"{state}: written at {written:g}, expected from {low:g} to {high:g}")

    # Fail on a state whose bias-ok is low, since Newton would keep the regulator dead from it.
    if values.get("xdut.bok", 0) < 0.5 * values.get("vin33", 0):
        raise BenchError(f"{state}: bias-ok is low in the state written at {written:g}")
    return values


def write_nodesets(name, values, workdir):
    """Write node voltages as a nodeset file and return its name."""
    text = "".join(f".nodeset v({node}) = {value:.6g}\n" for node, value in values.items())
    path = workdir / f"{name}.nodeset"
    path.write_text(THERMAL_NODES.sub("", SHIFTER_NODES.sub("", text)))
    return path.name


def nodesets(state, low, high, workdir):
    """Turn a written state into a nodeset file."""
    return write_nodesets(state, state_values(state, low, high, workdir), workdir)


def light_nodesets(rail, workdir):
    """Return the nodeset file of the light pass, half-way between the states at the reading and the trim word."""
    # Seed both of the light pass's operating points from half-way. At 0.1 mA an operating point
    # from the state of the other word failed 14 words away, and one at 1 mA from the state at
    # 0.1 mA failed at the next word. Leave out a sense node that differs between the two words,
    # since it sits in its steep part, where a half-way nodeset stopped an operating point. Newton
    # finds it from the gate it senses. A sense node that sits at a rail in both states is kept, as
    # leaving it out stopped another.
    reading, trimmed = (state_values(light_state(rail, seed), 0, 0, workdir) for seed in ("reading", "trimmed"))
    half_way = {node: (value + trimmed[node]) / 2 for node, value in reading.items()
                if not (SENSE_NODES.match(node) and abs(value - trimmed[node]) > SENSE_SPLIT)}
    return write_nodesets(f"{STATES[rail]}_light", half_way, workdir)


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


def check_sweeps(name, rail, load, sweeps):
    """Return the sweep pairs of a pass that checked one rail at one load."""
    expected = {(rail, load, span, vector) for span in SPANS
                for vector in ("temp", "out", "fb", *(f"tap{code}" for code in CODES[rail]))}
    if extra := set(sweeps) - expected:
        raise BenchError(f"{name}: vectors of another rail, load or code: {sorted(extra)}")
    return sweep_pairs(rail, load, sweeps)


def heavy(lines, seed, rail, word, dvdd, workdir):
    """Return the VREF value, the trimmed VOUT at the reading point, the pairs at 10 mA and the seed at 0.1 mA."""
    name = pass_name(rail, HEAVY)
    text = simulate(name, deck(lines, heavy_control(rail, word, dvdd), [f".include {seed}"]), workdir)
    vrefs, readings, vouts, sweeps = parse(text)
    if [found for found, _ in vrefs] != [name] or [found for found, _ in vouts] != [rail] or readings:
        raise BenchError(f"{name}: expected one VREF and one VOUT, got {len(vrefs)} and {len(vouts)}")
    pairs = check_sweeps(name, rail, HEAVY, sweeps)
    return vrefs, vouts[0][1], pairs, light_nodesets(rail, workdir)


def light(lines, seed, rail, word, dvdd, workdir):
    """Return the VREF value and the pairs of one rail at 0.1 mA."""
    name = pass_name(rail, LIGHT)
    text = simulate(name, deck(lines, light_control(rail, word, dvdd), [f".include {seed}"]), workdir)
    vrefs, readings, vouts, sweeps = parse(text)
    if [found for found, _ in vrefs] != [name] or readings or vouts:
        raise BenchError(f"{name}: expected one VREF and nothing else but sweeps")
    return vrefs, check_sweeps(name, rail, LIGHT, sweeps)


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
        print(f"accuracy: word {word} on the {rail} V rail, the load followed to {LIGHT:g} A at words "
              f"{NOMINAL_WORD} and {word}, {len(codes)} codes at {HEAVY:g} A from {SPANS['cold']} to {SPANS['hot']} C",
              flush=True)
        found, trimmed[rail], heavy_pairs, seed = heavy(lines, seeds[rail], rail, word, dvdd, workdir)
        vrefs += found
        pairs += heavy_pairs
        print(f"accuracy: {len(codes)} codes on the {rail} V rail at {LIGHT:g} A from "
              f"{SPANS['cold']} to {SPANS['hot']} C", flush=True)
        found, light_pairs = light(lines, seed, rail, word, dvdd, workdir)
        vrefs += found
        pairs += light_pairs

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
