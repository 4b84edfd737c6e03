"""Run a bench deck from the regulator's powered-up state."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# row parameters that signoff passes to a command bench
PARAMETERS = ("rail", "top", "iload", "cout", "esr")

# 1 ms left the state outside the basin of the operating point at ss_cold
POWER_UP = "tran 1u 2.5m"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)\b", re.MULTILINE)
IC_LINE = re.compile(r"^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", re.MULTILINE)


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
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for sign in ("Error", "Timestep too small", "Transient op started", "aborted"):
        if sign in output:
            raise BenchError(f"{name}: ngspice reported '{sign}', see {log}")
    return output


def assemble(title, body, control, extra=()):
    """Return a whole deck at this corner, sample and row."""
    overrides = []
    for parameter in PARAMETERS:
        value = os.environ.get(f"SIGNOFF_{parameter.upper()}")
        if value is not None:
            overrides.append(f".param {parameter}={value}")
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


def power_up(title, body, workdir):
    """Power the regulator up in a transient and return its end state as nodesets."""
    print("powered_up: power-up transient", flush=True)
    control = ["set num_threads=1", "save v(out)", POWER_UP, "wrnodev powerup.ic"]
    simulate("powerup", assemble(title, body, control), workdir)
    return nodesets((workdir / "powerup.ic").read_text())


def main(arguments):
    if len(arguments) not in (1, 2):
        raise BenchError("usage: powered_up.py DECK [POST_SCRIPT]")
    deck = ROOT / arguments[0]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    prepare(workdir)
    title, body, control = split_deck(deck.read_text())

    # find the operating point from the powered-up state
    state = power_up(title, body, workdir)
    (workdir / "powerup.nodeset").write_text("\n".join(state) + "\n")
    print(f"powered_up: {deck.name} from {len(state)} node voltages", flush=True)
    output = simulate("bench", assemble(title, body, control, [".include powerup.nodeset"]), workdir)
    for name, value in figures(output):
        print(f"{name} = {value:.6g}")

    # run the deck's post script on the same folder
    if len(arguments) == 2:
        result = subprocess.run([sys.executable, str(ROOT / arguments[1])], check=False,
                                capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{arguments[1]} exited with {result.returncode}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"powered_up: {error}", file=sys.stderr)
        sys.exit(1)
