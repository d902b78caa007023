#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pll_model, spice  # noqa: E402

# two decks at once hold the bench within its time-out on a loaded machine
spice.PARALLEL_RUNS = 2

if __name__ == "__main__":
    try:
        sys.exit(pll_model.main())
    except pll_model.FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
