"""Run a bench deck from the regulator's powered-up state."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ngspice stops some long transients with "timestep too small", mostly at a comparator or
# latch flip in the start-up, the rail driver or a rail change. A stopped transient runs again
# with a finer step cap and then with first-order gear, which takes several times as long. A
# run whose end state alone is used goes straight to first-order gear with a loose truncation
# error, since a second try with second-order gear got through in too few cases to pay.
FIGURE_ATTEMPTS = ((1.0, ()), (0.6, ()), (1.0, (".option maxord=1",)))
STATE_ATTEMPTS = ((1.0, ()), (1.0, (".option maxord=1 trtol=50",)))

# Only the end state is used, so a 10 us step cap will do. A state 0.7 % short of VOUT after
# 1.2 ms at ss_cold on the 2.5 V code, 2.2 uF and 0.1 mA still converged in one operating point.
POWER_UP = "tran 10u 1.5m"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)\b", re.MULTILINE)
IC_LINE = re.compile(r"^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", re.MULTILINE)
PARAM_LINE = re.compile(r"^\.param\s+\S.*$", re.MULTILINE | re.IGNORECASE)
TRAN_LINE = re.compile(r"^(\s*\.?tran)\s+(\S+)\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
STOP = "Timestep too small"


class BenchError(RuntimeError):
    """A run that did not give a usable result."""


def split_deck(text):
    """Return the title, the circuit lines and the control lines of a deck."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    title, body, control = lines[0], [], []
    inside = False
    for line in lines[1:]:
        keyword = line.strip().lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif keyword == ".end":
            break
        elif inside:
            control.append(line)
        else:
            body.append(line)
    if not control:
        raise BenchError("deck has no control block")
    return title, body, control


def resolve_includes(body):
    """Point the deck's own includes at the project, since the run folder is elsewhere."""
    resolved = []
    for line in body:
        match = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            resolved.append(f".include {ROOT / match.group(1)}")
        else:
            resolved.append(line)
    return resolved


def nodesets(ic_text):
    """Turn the .ic lines that wrnodev writes into .nodeset lines."""
    pairs = IC_LINE.findall(ic_text)
    if not pairs:
        raise BenchError("no node voltages in the power-up state")
    return [f".nodeset {node}={value}" for node, value in pairs]


def figures(log_text):
    """Return the name = number lines of a run, in order."""
    return [(name, float(value)) for name, value in FIGURE.findall(log_text)]


def simulate(name, text, workdir):
    """Run one deck in workdir and return its log."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    output = log.read_text(errors="replace")
    for sign in (STOP, "Error", "Transient op started", "aborted"):
        if sign in output:
            raise BenchError(f"{name}: ngspice reported '{sign}', see {log}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return output


def spice_number(text):
    """Return the value of a plain SPICE number such as 2.5m or 1e-6."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def scale_steps(lines, scale):
    """Scale the step and the step cap of every tran line, leaving the stop times alone."""
    if scale == 1.0:
        return list(lines)
    scaled = []
    for line in lines:
        match = TRAN_LINE.match(line)
        if not match:
            scaled.append(line)
            continue
        command, step, stop, rest = match.groups()
        fields = rest.split()
        step = f"{spice_number(step) * scale:.4g}"
        if len(fields) >= 2:
            fields[1] = f"{spice_number(fields[1]) * scale:.4g}"
        scaled.append(" ".join([command, step, stop, *fields]))
    return scaled


def variant(body, control, scale, options):
    """Return the body and control lines of one attempt at a transient."""
    return [*scale_steps(body, scale), *options], scale_steps(control, scale)


def simulate_tran(name, build, workdir, attempts=FIGURE_ATTEMPTS):
    """Run the deck that build(scale, options) returns, once more after each stop."""
    for attempt, (scale, options) in enumerate(attempts):
        try:
            return simulate(name, build(scale, options), workdir)
        except BenchError as error:
            if STOP not in str(error) or attempt == len(attempts) - 1:
                raise
            (workdir / f"{name}.log").rename(workdir / f"{name}.stop{attempt}.log")
            scale, options = attempts[attempt + 1]
            print(f"{name}: the transient stopped early, see {name}.stop{attempt}.log; running it again "
                  f"with the step cap scaled by {scale} {', '.join(options)}", flush=True)
    raise BenchError(f"{name}: no attempt left")


def row_parameters():
    """Return the .param lines of the header, to be set again after the deck's defaults."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return PARAM_LINE.findall(header)


def assemble(title, body, control, extra=(), temperature=None):
    """Return a whole deck at this corner, sample and row, at another temperature if given."""
    overrides = row_parameters()
    if temperature is not None:
        overrides.append(f".temp {temperature}")
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *resolve_includes(body),
        *extra,
        ".control",
        *control,
        ".endc",
        *overrides,
        ".end",
        "",
    ])


def prepare(workdir):
    """Give the run folder the kit's ngspice start-up file."""
    pdk_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(pdk_init, workdir / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"


def save_nodesets(workdir, name):
    """Turn the state NAME.ic that wrnodev wrote into NAME.nodeset and return its node count."""
    state = nodesets((workdir / f"{name}.ic").read_text())
    (workdir / f"{name}.nodeset").write_text("\n".join(state) + "\n")
    return len(state)


def power_up(title, body, workdir):
    """Power the regulator up in a transient and write its end state as powerup.nodeset."""
    print("powered_up: power-up transient", flush=True)
    control = ["set num_threads=1", "save v(out)", POWER_UP, "wrnodev powerup.ic"]
    simulate_tran("powerup", lambda scale, options: assemble(
        title, *variant(body, control, scale, options)), workdir, STATE_ATTEMPTS)
    return save_nodesets(workdir, "powerup")


def run_post(script):
    """Run a post script in the project's root and pass on what it prints."""
    result = subprocess.run([sys.executable, str(ROOT / script)], check=False,
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{script} exited with {result.returncode}")


def run_command(program, arguments, run_deck):
    """Run a bench deck through run_deck(title, body, control, workdir), then its post script."""
    if len(arguments) not in (1, 2):
        raise BenchError(f"usage: {program} DECK [POST_SCRIPT]")
    deck = ROOT / arguments[0]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    prepare(workdir)
    title, body, control = split_deck(deck.read_text())
    print(f"{program}: {deck.name}", flush=True)
    for name, value in figures(run_deck(title, body, control, workdir)):
        print(f"{name} = {value:.6g}")

    # run the deck's post script on the same folder
    if len(arguments) == 2:
        run_post(arguments[1])


def command_line(program, arguments, run_deck):
    """Run a command bench and exit non-zero with the reason when it fails."""
    try:
        run_command(program, arguments, run_deck)
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)


def from_powered_up_state(title, body, control, workdir):
    """Find the operating point from the powered-up state and run the deck from there."""
    count = power_up(title, body, workdir)
    print(f"powered_up: operating point from {count} node voltages", flush=True)
    return simulate("bench", assemble(title, body, control, [".include powerup.nodeset"]), workdir)


if __name__ == "__main__":
    command_line("powered_up", sys.argv[1:], from_powered_up_state)
