"""Regulator bench from its own power-up."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Only the end state of the power-up is used, as nodesets of the bench's own operating point, so it
# runs with first-order gear and a looser tolerance than the figures. Its length is fixed. Every
# source stands at its end value from the first step (powered=1) and every node starts at 0 V
# (uic), so the rails cross no threshold on the way up: with a 100 us rail ramp the power-up at
# ss_cold stopped as VIN33 crossed the start-up comparator's threshold (failure note on the npn stops).
POWER_UP = [".option method=gear maxord=1 reltol=1e-3 abstol=1e-12 chgtol=1e-15", ".param powered=1 tevent=1"]

# A deck of several states (loads, say) takes them all from one power-up. It holds state 1 until
# .param tcarry and moves to state k at tcarry + (k - 2) * dcarry. Each state is written at the
# first step after STATE1_AT + (k - 1) * CARRY, 10 us before the next move, so that no pin or load
# is moving in a state that is written.
STATE1_AT = 1.5e-3
CARRY = 0.3e-3
MOVE_DELAY = 10e-6

FAILURES = ("Timestep too small", "Error", "Transient op started", "aborted")


class BenchError(RuntimeError):
    """A run that gave no usable result."""


def split(deck):
    """Return the title, the circuit lines and the control lines of a deck."""
    title, *lines = deck.read_text().splitlines()
    start, stop = lines.index(".control"), lines.index(".endc")
    body = [re.sub(r"^\.include (?!/)", f".include {ROOT}/", line) for line in lines[:start]]
    return title, body, lines[start + 1:stop]


def assemble(title, body, extra, control):
    """Return a deck at this corner, sample and row, its row parameters set last."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    row = re.findall(r"^\.param .*$", header.read_text(), re.MULTILINE)
    return "\n".join([title, f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      *body, ".control", *control, ".endc", *row, *extra, ".end", ""])


def simulate(name, text, folder):
    """Run one deck in folder and return its log, failing on any sign of a stopped run."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    signs = [sign for sign in FAILURES if sign in log]
    if result.returncode or signs:
        raise BenchError(f"{name}: ngspice exit {result.returncode} {signs}, see {folder / name}.log")
    return log


def power_up_control(states):
    """Return the control lines of a power-up that writes each state of the deck."""
    ends = [STATE1_AT + CARRY * k for k in range(states)]
    lines = ["set num_threads=1", "save v(out)"]
    if states > 1:
        lines.append(f"stop when time > {ends[0]:g}")
    lines += [f"tran 2u {ends[-1]:g} uic", "wrnodev powerup1.ic"]
    for state in range(2, states + 1):
        # clear the stop, or the run stops again at its next step
        lines += ["delete all", *([f"stop when time > {ends[state - 1]:g}"] if state < states else []),
                  "resume", f"wrnodev powerup{state}.ic"]
    return lines


def run(deck, post=None, states=1):
    """Power the regulator up once, then run the deck from the nodesets of each state it wrote."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    os.environ["PDK"] = "ihp-sg13g2"
    title, body, control = split(ROOT / deck)

    print(f"from_power_up: power-up of {deck}, {states} state(s)", flush=True)
    carry = [".param state=1", f".param tcarry={STATE1_AT + MOVE_DELAY:g} dcarry={CARRY:g}"]
    simulate("powerup", assemble(title, body, [*POWER_UP, *carry], power_up_control(states)), folder)
    for state in range(1, states + 1):
        text = (folder / f"powerup{state}.ic").read_text()
        (folder / f"powerup{state}.nodeset").write_text(re.sub(r"^\.ic ", ".nodeset ", text, flags=re.MULTILINE))

        print(f"from_power_up: {deck} from powered-up state {state}", flush=True)
        extra = [f".param state={state}", f".include powerup{state}.nodeset"]
        sys.stdout.write(simulate(f"bench{state}", assemble(title, body, extra, control), folder))
    if post:
        subprocess.run([sys.executable, str(ROOT / post)], check=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("post", nargs="?")
    parser.add_argument("--states", type=int, default=1, help="states of the deck, each setting .param state")
    arguments = parser.parse_args()
    try:
        run(arguments.deck, arguments.post, arguments.states)
    except (BenchError, KeyError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"from_power_up: {error}", file=sys.stderr)
        sys.exit(1)
