#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pll_model, spice  # noqa: E402

# six decks at once, as in the loop bench, whose lock runs wait for the same decks
spice.PARALLEL_RUNS = 6

if __name__ == "__main__":
    try:
        sys.exit(pll_model.main())
    except pll_model.FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
