#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pll_model, spice  # noqa: E402

# six decks at once, so that the second stage's six decks run together, because the planted faults' runs leave
# most of the machine idle while the model at slow ends the faults' stage
spice.PARALLEL_RUNS = 6

if __name__ == "__main__":
    try:
        sys.exit(pll_model.main())
    except pll_model.FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
