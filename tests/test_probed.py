"""Opening the extracted first resonator at its op-amp's gates for the stability probes"""
import pytest

from sisbam import probed, stability_decks

EXTRACTED = """* sisbam_res1, extracted by Magic
.subckt sisbam_res1 inp inn outp outn vdd vss
X0 xopamp_firstp sumn xopamp_tail xopamp_tail sg13_lv_pmos w=45u l=0.5u ng=6
X1 xopamp_firstn sump xopamp_tail xopamp_tail sg13_lv_pmos w=45u l=0.5u ng=6
X2 outp cmfb vdd vdd sg13_lv_pmos w=202.5u l=0.5u ng=30
X3 vdd cmfb outn vdd sg13_lv_pmos w=202.5u l=0.5u ng=30
X4 top sad sump vss sg13_lv_nmos w=32u l=0.13u ng=8
X5 outp cmfb cap_cmim w=10u l=10u
C0 sumn vss 2.5e-15
.ends sisbam_res1
"""
SCHEMATIC = """.subckt sisbam_opamp inp inn outp outn cmfb cmgate vdd vss
XMinp firstp inp tail tail sg13_lv_pmos w=45u l=0.5u ng=6
XMinn firstn inn tail tail sg13_lv_pmos w=45u l=0.5u ng=6
XMsourcep outp cmgate vdd vdd sg13_lv_pmos w=202.5u l=0.5u ng=30
XMsourcen outn cmgate vdd vdd sg13_lv_pmos
+ w=202.5u l=0.5u ng=30
XCsensep outp cmfb cap_cmim w=10u l=10u
.ends sisbam_opamp
"""


def lines_of(text):
    return {line.split()[0]: line.split() for line in text if line and not line.startswith("*")}


def test_schematic_gates_are_counted_per_port():
    assert probed.schematic_gates(SCHEMATIC.splitlines()) == {"inp": 1, "inn": 1, "cmgate": 2}


def test_gates_move_to_the_probes_and_the_wiring_stays():
    expected = probed.schematic_gates(SCHEMATIC.splitlines())
    out = lines_of(probed.probe(EXTRACTED.splitlines(), expected))
    assert out[".subckt"][1:] == (["stability_res1", "inp", "inn", "outp", "outn", "vdd", "vss"]
                                  + list(stability_decks.NETWORK_SIDE) + list(stability_decks.OPAMP_SIDE))
    assert out["X0"][2] == "gate_inp" and out["X1"][2] == "gate_inn"
    assert out["X2"][2] == "cmgate" and out["X3"][2] == "cmgate"
    # drains and sources on the cut nets, capacitors and wiring stay on the network side
    assert out["X4"][3] == "sump" and out["X5"][2] == "cmfb" and out["C0"][1] == "sumn"
    assert out[".ends"] == [".ends", "stability_res1"]


def test_the_port_order_is_the_decks():
    # the deck's instance lists the probes' nets after the parent's ports
    deck = stability_decks.deck(1)
    assert " ".join(stability_decks.NETWORK_SIDE + stability_decks.OPAMP_SIDE) + " stability_res1" in deck


def test_an_unexpected_gate_on_a_cut_net_stops():
    extra = EXTRACTED.replace("C0 sumn", "X9 a sumn b vss sg13_lv_nmos w=1u l=0.13u\nC0 sumn")
    with pytest.raises(probed.ProbeError, match="2 MOS gates on sumn"):
        probed.probe(extra.splitlines(), {"inp": 1, "inn": 1, "cmgate": 2})


def test_another_cell_stops():
    with pytest.raises(probed.ProbeError, match="is not sisbam_res1"):
        probed.probe(EXTRACTED.replace("sisbam_res1", "sisbam_res2").splitlines(),
                     {"inp": 1, "inn": 1, "cmgate": 2})
