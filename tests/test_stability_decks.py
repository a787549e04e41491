"""The committed stability decks are what their generator writes."""

import re
from pathlib import Path

from sisbam import stability_decks


def test_committed_decks_match_the_generator():
    for number in (1, 2):
        committed = Path(f"benches/stability{number}.sp").read_text()
        assert committed == stability_decks.deck(number), (
            f"benches/stability{number}.sp is stale: run python3 -m sisbam.stability_decks")


def phase_blocks(text):
    """Control lines of each frozen phase, up to its .op."""
    blocks = {}
    for phase in ("phi1", "phi2"):
        start = text.index(f"* freeze {phase} at")
        blocks[phase] = text[start:text.index("\nop\n", start)]
    return blocks


def test_idle_plates_belong_to_the_pair_left_open():
    active = stability_decks.STORAGE[stability_decks.LAST % 4][1]
    for plate in stability_decks.idle_plates():
        assert plate.split("_")[1][0] != active, plate


def test_open_plates_are_held_only_in_their_own_phase():
    cells = {1: [("dut", "sisbam_res1"), ("load", "sisbam_res2")], 2: [("dut", "sisbam_res2")]}
    for number, resonators in cells.items():
        blocks = phase_blocks(stability_decks.deck(number))
        for phase, block in blocks.items():
            for tag, cell in resonators:
                for node in stability_decks.floating_all(cell):
                    value = re.search(rf"^alterparam hold_{tag}_{node}=(\S+)$", block, re.MULTILINE)
                    assert value, f"stability{number} {phase}: no hold for {tag}.{node}"
                    held = node in stability_decks.floating(cell, phase)
                    assert (value.group(1) == stability_decks.HOLD) == held, (
                        f"stability{number} {phase}: {tag}.{node} at {value.group(1)}")


def test_every_control_source_is_checked_in_the_frozen_op():
    for number in (1, 2):
        text = stability_decks.deck(number)
        sources = re.findall(r"^V(\w+) (\w+) 0 dc \{(\w+)_dc\}", text, re.MULTILINE)
        assert sources, f"stability{number}: no control sources found"
        for phase in ("phi1", "phi2"):
            checked = set(re.findall(rf"^let control_{phase}\[\d+\] = abs\(v\((\w+)\)", text, re.MULTILINE))
            for name, node, param in sources:
                assert node in checked, f"stability{number} {phase}: {node} is not checked"
