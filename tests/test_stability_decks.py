"""The committed stability decks are what their generator writes."""

from pathlib import Path

from sisbam import stability_decks


def test_committed_decks_match_the_generator():
    for number in (1, 2):
        committed = Path(f"benches/stability{number}.sp").read_text()
        assert committed == stability_decks.deck(number), (
            f"benches/stability{number}.sp is stale: run python3 -m sisbam.stability_decks")
