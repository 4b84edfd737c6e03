"""Run a transient deck of the whole regulator."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.powered_up import assemble, command_line, simulate_tran, variant  # noqa: E402


def whole_transient(title, body, control, workdir):
    """Run the deck, again with a finer step cap or first-order gear if the transient stops."""
    return simulate_tran("bench", lambda scale, options: assemble(
        title, *variant(body, control, scale, options)), workdir)


if __name__ == "__main__":
    command_line("whole_deck", sys.argv[1:], whole_transient)
