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
# runs with first-order gear and a looser tolerance than the figures. Its length is fixed.
POWER_UP = [".option method=gear maxord=1 reltol=1e-3 abstol=1e-12 chgtol=1e-15", ".param powered=0 tevent=1"]
POWER_UP_CONTROL = ["set num_threads=1", "save v(out)", "tran 2u 1.5m", "wrnodev powerup{state}.ic"]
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


def run(deck, post=None, states=1):
    """Power the regulator up, then run the deck from the nodesets of its end state, once a state."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    os.environ["PDK"] = "ihp-sg13g2"
    title, body, control = split(ROOT / deck)

    # each state of the deck gets a power-up of its own
    for state in range(1, states + 1):
        print(f"from_power_up: power-up {state} of {states} of {deck}", flush=True)
        chosen = f".param state={state}"
        power_up = [line.format(state=state) for line in POWER_UP_CONTROL]
        simulate(f"powerup{state}", assemble(title, body, [*POWER_UP, chosen], power_up), folder)
        text = (folder / f"powerup{state}.ic").read_text()
        (folder / f"powerup{state}.nodeset").write_text(re.sub(r"^\.ic ", ".nodeset ", text, flags=re.MULTILINE))

        print(f"from_power_up: {deck} from powered-up state {state}", flush=True)
        extra = [chosen, f".include powerup{state}.nodeset"]
        sys.stdout.write(simulate(f"bench{state}", assemble(title, body, extra, control), folder))
    if post:
        subprocess.run([sys.executable, str(ROOT / post)], check=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("post", nargs="?")
    parser.add_argument("--states", type=int, default=1, help="power-ups, each setting .param state")
    arguments = parser.parse_args()
    try:
        run(arguments.deck, arguments.post, arguments.states)
    except (BenchError, KeyError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"from_power_up: {error}", file=sys.stderr)
        sys.exit(1)
