import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"


# every test keeps its decks out of the tree's own deck cache
@pytest.fixture(autouse=True)
def deck_cache_folder(tmp_path, monkeypatch):
    from model import deck_cache
    monkeypatch.setattr(deck_cache, "FOLDER", tmp_path / "deck-cache")
    return tmp_path / "deck-cache"
