"""Deck rewrite of the psrr shunt run."""

import pytest

from sisbam import psrr_shunts

DECK = """* run at ss
.option seed=18 method=gear
.option method=gear reltol=1e-3 trtol=20 rshunt=1e9
.control
tran 0.1n 2.0025u 0 2n
.endc
"""


def test_options_and_step_are_replaced():
    text = psrr_shunts.deck(DECK, "1e12")
    print(text)
    assert ".option method=gear reltol=1e-4 rshunt=1e12" in text
    assert "trtol" not in text
    assert "tran 0.1n 2.0025u 0 1n" in text
    assert ".option seed=18 method=gear" in text


def test_other_deck_is_refused():
    with pytest.raises(SystemExit):
        psrr_shunts.deck(DECK.replace("reltol=1e-3", "abstol=1e-12"), "1e9")


def test_figure_must_be_printed_once():
    assert psrr_shunts.figure("x\npsrr_db = 36.391\n", "post.log") == pytest.approx(36.391)
    with pytest.raises(SystemExit):
        psrr_shunts.figure("psrr_db = 1\npsrr_db = 2\n", "post.log")


def test_first_run_writes_its_operating_point_and_second_starts_from_it(tmp_path):
    first = psrr_shunts.deck(DECK, "1e9")
    assert "op\nprint all > op.txt\ntran 0.1n 2.0025u 0 1n" in first
    points = tmp_path / "op.txt"
    points.write_text("vdd = 1.08\nvvdd#branch = -1e-3\nxres1.sump = 3.0e-01\n")
    nodes = psrr_shunts.operating_point(points)
    assert nodes == [("vdd", "1.08"), ("xres1.sump", "3.0e-01")]
    second = psrr_shunts.deck(DECK, "1e12", nodes)
    assert ".nodeset v(vdd)=1.08 v(xres1.sump)=3.0e-01\n.control" in second
    assert "print all" not in second


def test_supply_is_read_from_the_deck():
    assert psrr_shunts.supply(".param vdd=1.08\n.param vrefp=0.9\n") == "1.08"
    with pytest.raises(SystemExit):
        psrr_shunts.supply(".param vrefp=0.9\n")
