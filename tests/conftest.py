import pytest


@pytest.fixture(autouse=True)
def own_deck_cache(monkeypatch, tmp_path_factory):
    """Every test gets an empty deck cache of its own."""
    monkeypatch.setenv("RX_DECK_CACHE", str(tmp_path_factory.mktemp("decks")))
