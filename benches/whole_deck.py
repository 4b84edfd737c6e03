"""Run a transient deck of the whole regulator."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.powered_up import (  # noqa: E402
    BenchError, assemble, figures, prepare, run_post, simulate_tran, split_deck, variant)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise BenchError("usage: whole_deck.py DECK [POST_SCRIPT]")
    deck = ROOT / arguments[0]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    prepare(workdir)
    title, body, control = split_deck(deck.read_text())

    # run the deck, again with a finer step cap if the transient stops
    print(f"whole_deck: {deck.name}", flush=True)
    output = simulate_tran("bench", lambda scale, options: assemble(
        title, *variant(body, control, scale, options)), workdir)
    for name, value in figures(output):
        print(f"{name} = {value:.6g}")

    # run the deck's post script on the same folder
    if len(arguments) == 2:
        run_post(arguments[1])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"whole_deck: {error}", file=sys.stderr)
        sys.exit(1)
