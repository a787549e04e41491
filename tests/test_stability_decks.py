"""The committed stability decks are what their generator writes."""

import re
import subprocess
import zlib
from pathlib import Path

import numpy as np
import pytest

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


# A replay of the deck's control section, without ngspice
#
# Each analysis makes a plot of its own, as in ngspice, and a vector is found
# only in the current plot or through its plot's name. Node voltages and
# branch currents are stand-ins, a control line reads its alterparam level,
# and a meas takes its value from the caller, so a figure's printed value
# follows only from the deck's own let, set and meas lines.

FUNCTIONS = {
    "abs": np.abs, "mag": np.abs, "cph": np.angle, "db": lambda x: 20 * np.log10(np.abs(x)),
    "vecmax": lambda x: np.array([np.max(np.real(x))]), "vecmin": lambda x: np.array([np.min(np.real(x))]),
    "max": np.maximum, "min": np.minimum, "unitvec": lambda n: np.ones(int(np.real(np.atleast_1d(n)[0]))),
    "vector": lambda n: np.arange(int(np.real(np.atleast_1d(n)[0]))),
}


class Replay:
    def __init__(self, text, values, broken=()):
        self.values = values
        self.broken = set(broken)
        self.plots = {}
        self.counts = {}
        self.current = None
        self.strings = {}
        self.params = {}
        self.printed = {}
        self.sources = dict(re.findall(r"^V\w+ (\w+) 0 dc \{(\w+)\}", text, re.MULTILINE))
        control = text[text.index(".control"):text.index(".endc")].splitlines()[1:]
        self.run(control)

    def new_plot(self, kind):
        self.counts[kind] = self.counts.get(kind, 0) + 1
        self.current = f"{kind}{self.counts[kind]}"
        self.plots[self.current] = {}

    def node(self, kind, name):
        """Stand-in value of v(name) or i(name): a control line's level, else a fixed value of its own."""
        param = self.sources.get(name)
        if kind == "v" and param in self.params:
            return np.array([self.params[param]])
        return np.array([0.5 + (zlib.crc32(f"{kind}({name})".encode()) % 1000) / 4000])

    def vector(self, name):
        plot, _, short = name.rpartition(".")
        if plot in self.plots:
            return self.plots[plot][short]
        return self.plots[self.current][name]

    def substitute(self, text):
        def value(match):
            vector = self.vector(match.group(1))
            return " ".join(f"{number:g}" for number in np.real(vector))
        text = re.sub(r"\$&([\w.]+)", value, text)
        return re.sub(r"\$(\w+)", lambda match: self.strings.get(match.group(1), ""), text)

    def evaluate(self, expression):
        expression = self.substitute(expression)
        expression = re.sub(r"\b([vi])\(([\w.]+)\)", r'_node("\1", "\2")', expression)
        expression = re.sub(r"(?<![\w.\"])([a-z_][\w]*(?:\.[a-z_]\w*)?)(?![\w\"(])",
                            lambda match: match.group(1) if match.group(1) == "pi" else f'_get("{match.group(1)}")',
                            expression)
        namespace = dict(FUNCTIONS, _node=self.node, _get=self.vector, pi=np.pi)
        with np.errstate(all="raise"):
            result = eval(expression, namespace)
        result = np.atleast_1d(np.asarray(result, dtype=complex))
        if not np.all(np.isfinite(result)):
            raise FloatingPointError(expression)
        return result

    def let(self, target, expression):
        try:
            value = self.evaluate(expression)
        except (KeyError, FloatingPointError, SyntaxError, IndexError, ValueError, TypeError):
            return
        name, _, index = target.partition("[")
        if index:
            vector = self.plots[self.current].get(name)
            if vector is None:
                return
            vector[int(index.rstrip("]"))] = value[0]
        else:
            self.plots[self.current][name] = value.copy()

    def measure(self, words):
        """A meas finds its caller's value, or a node's stand-in value, unless it is broken."""
        name = words[2]
        options = dict(word.split("=", 1) for word in words[3:] if "=" in word)
        place = options.get("at", "0")
        if re.fullmatch(r"[a-z_]\w*", place):
            if place not in self.plots[self.current] or np.real(self.plots[self.current][place][0]) <= 0:
                return
        if name in self.broken:
            return
        if name in self.values:
            value = self.values[name]
        elif words[3] == "find" and words[4].startswith("v("):
            value = self.node("v", words[4][2:-1])[0]
        else:
            return
        self.plots[self.current][name] = np.array([value], dtype=complex)

    def run(self, lines):
        skipping = False
        for raw in lines:
            line = raw.strip().split(" >> ")[0]
            words = line.split()
            if not words or line.startswith("*"):
                continue
            command = words[0]
            if command == "if":
                skipping = not bool(np.real(self.evaluate(line[3:]))[0] != 0)
            elif command == "end":
                skipping = False
            elif skipping:
                continue
            elif command in ("tran", "ac", "op"):
                self.new_plot(command)
            elif command == "setplot":
                self.current = words[1]
            elif command == "let":
                target, expression = line[4:].split("=", 1)
                self.let(target.strip(), expression.strip())
            elif command == "set" and "=" in line:
                name, value = line[4:].split("=", 1)
                value = value.strip().strip('"')
                try:
                    self.strings[name.strip()] = self.substitute(value)
                except KeyError:
                    self.strings[name.strip()] = ""
            elif command == "alterparam":
                name, value = words[1].split("=", 1)
                if name.endswith("_dc"):
                    self.params[name] = float(np.real(self.evaluate(value))[0])
            elif command == "meas":
                self.measure(words)
            elif command == "echo":
                text = line[5:].strip().strip('"')
                try:
                    text = self.substitute(text)
                except KeyError:
                    text = text.split("=")[0] + "= "
                if " = " in text:
                    name, value = text.split(" = ", 1)
                    self.printed[name.strip()] = value.strip()


FOUND = {"ugf_phi1": 1.4e8, "ugf_phi2": 1.1e8, "phase_phi1": -101.35, "phase_phi2": -100.02,
         "cm_ugf_phi1": 9.5e6, "cm_ugf_phi2": 1.4e7, "cm_phase_phi1": -59.18, "cm_phase_phi2": -73.07,
         **{f"plate_{side}_{cycle}": 2e-5 * cycle for side in "pn" for cycle in range(4, 7)}}


def figures(text, broken=()):
    """Printed figures of a replay in which the named measurements find nothing."""
    printed = Replay(text, FOUND, broken).printed
    return {name: float(value) if value else None for name, value in printed.items()}


def test_replay_of_a_good_run_prints_every_figure():
    print("replaying stability1's control section with every measurement found")
    good = figures(stability_decks.deck(1))
    assert good["pm_deg"] == pytest.approx(78.65)
    assert good["pm_phi2_deg"] == pytest.approx(79.98)
    assert good["cm_pm_deg"] == pytest.approx(106.93)
    assert good["ugf_phi2_mhz"] == pytest.approx(110)
    assert good["op_error_mv"] == pytest.approx(0, abs=1e-9)
    assert good["control_error_mv"] == pytest.approx(0, abs=1e-9)
    assert good["cmfb_plate_error_mv"] == pytest.approx(0.12)


def test_a_missing_margin_prints_as_failing():
    print("replaying stability1 with phi1's common-mode phase line removed")
    text = stability_decks.deck(1)
    line = next(line for line in text.splitlines() if line.startswith("meas ac cm_phase_phi1 "))
    figure = figures(text.replace(line + "\n", ""))
    assert figure["cm_pm_phi1_deg"] == 0
    assert figure["cm_pm_deg"] == 0, "the combined margin shows another figure's value"
    assert figure["pm_deg"] == pytest.approx(78.65)
    assert figure["cm_pm_phi2_deg"] == pytest.approx(106.93)


def test_a_crossing_that_is_not_found_fails_its_margin():
    print("replaying stability2 with phi2's differential crossing not found")
    figure = figures(stability_decks.deck(2), broken={"ugf_phi2"})
    assert figure["ugf_phi2_mhz"] == 0
    assert figure["pm_phi2_deg"] == 0
    assert figure["pm_deg"] == 0
    assert figure["pm_phi1_deg"] == pytest.approx(78.65)
    assert figure["cm_pm_deg"] == pytest.approx(106.93)


def test_an_unread_node_fails_the_operating_point():
    print("replaying stability1 with the summing node's transient value not read in phi2")
    figure = figures(stability_decks.deck(1), broken={"dut_sump_phi2"})
    assert figure["op_error_mv"] > 20
    assert figure["pm_deg"] == 0 and figure["cm_pm_deg"] == 0


def test_an_unread_supply_fails_the_control_lines():
    print("replaying stability1 with the supply not read")
    figure = figures(stability_decks.deck(1), broken={"supply"})
    assert figure["control_error_mv"] > 1
    assert figure["pm_deg"] == 0 and figure["cm_pm_deg"] == 0


def test_an_unread_plate_fails_the_plate_error():
    print("replaying stability1 with one CMFB plate not read")
    figure = figures(stability_decks.deck(1), broken={"plate_n_5"})
    assert figure["cmfb_plate_error_mv"] == 1000
    assert figure["pm_deg"] == pytest.approx(78.65)


def test_every_measurement_starts_at_its_failing_value():
    for number in (1, 2):
        print(f"checking that every meas of stability{number} follows a let of its name")
        lines = stability_decks.deck(number).splitlines()
        for index, line in enumerate(lines):
            if line.startswith("meas "):
                name = line.split()[2]
                assert lines[index - 1].startswith(f"let {name} = "), f"stability{number}: {line}"


def test_ngspice_keeps_the_failing_value_as_the_replay_does(tmp_path):
    print("running ngspice on an RC stand-in with the generator's meas and let lines")
    lines = ["* Sisbam stand-in for the failing-value rules", "V1 a 0 dc 0 ac 1", "R1 a b 1k", "C1 b 0 1n",
             ".control", "set num_threads=1", "ac dec 10 1k 10meg", "let gain = mag(v(b))"]
    lines += stability_decks.measure("ac", "corner", "when gain=0.7071 fall=1", 0)
    lines += stability_decks.measure("ac", "never", "when gain=2 fall=1", 0)
    lines += stability_decks.derive("twice", "2*corner", 0)
    lines += ['set corner = "$&corner"', "op"]
    lines += stability_decks.derive("stale", "2*corner", -1)
    lines += stability_decks.derive("carried", "2*$corner", -1)
    lines += ['echo "never = $&ac1.never"', 'echo "twice = $&ac1.twice"',
              'echo "stale = $&stale"', 'echo "carried = $&carried"', ".endc", ".end"]
    (tmp_path / "standin.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(printed) == {"never", "twice", "stale", "carried"}, result.stdout + result.stderr
    assert float(printed["never"]) == 0
    assert float(printed["twice"]) == pytest.approx(2 / (2 * np.pi * 1e-6), rel=0.02)
    assert float(printed["stale"]) == -1, "a vector of the AC plot was found in the operating point's plot"
    assert float(printed["carried"]) == pytest.approx(float(printed["twice"]), rel=1e-4)


def subckt_lines(lines, cell):
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(index for index, line in enumerate(lines) if line.split()[:2] == [".ends", cell])
    return [line.split() for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


def test_probed_copy_differs_from_its_parent_only_at_the_probes(tmp_path):
    # stability1 itself takes its probed copy from the extraction (tests/test_probed.py);
    # the schematic copy is the settling deck's
    for number in (1, 2):
        print(f"comparing stability{number}'s schematic probed copy with sisbam_res{number}")
        parent = subckt_lines(stability_decks.joined_lines(f"spice/sisbam_res{number}.spice"), f"sisbam_res{number}")
        deck = tmp_path / f"stability{number}.sp"
        deck.write_text(stability_decks.deck(number, extracted=False))
        copy = subckt_lines(stability_decks.joined_lines(deck), f"stability_res{number}")
        assert len(copy) == len(parent) == 2
        for original, probed in zip(parent, copy):
            if original[-1] != "sisbam_opamp":
                assert probed == original
                continue
            changed = {(before, after) for before, after in zip(original, probed) if before != after}
            assert changed == {("sumn", "gate_inp"), ("sump", "gate_inn"), ("cmfb", "cmgate")}
            assert probed.index("gate_inp") == 1 and probed.index("cmgate") == 6


def test_decks_define_no_listed_cell_and_include_no_dut_parent():
    listed = set(re.findall(r'"(sisbam_\w+)"', Path("signoff/sisbam.toml").read_text()))
    assert "sisbam_opamp" in listed
    for number, extracted in ((1, True), (1, False), (2, True)):
        print(f"checking the cells that stability{number} defines and includes (extracted {extracted})")
        text = stability_decks.deck(number, extracted)
        defined = set(re.findall(r"^\.subckt (\S+)", text, re.MULTILINE))
        if number == 1 and extracted:
            assert defined == set()
            assert f".include {stability_decks.EXTRACTED_PROBED}" in text
        else:
            assert defined == {f"stability_res{number}"}
        assert not defined & (listed | {"sisbam_res1", "sisbam_res2"})
        assert f".include spice/sisbam_res{number}.spice" not in text
        assert "alter " not in text.replace("alter vtian", "").replace("alter itian", "")


def test_a_parent_joined_otherwise_stops_the_generator(tmp_path, monkeypatch):
    print("writing the decks from a first resonator whose op-amp inputs are swapped")
    (tmp_path / "spice").mkdir()
    for name in ("sisbam_opamp", "sisbam_res2"):
        (tmp_path / "spice" / f"{name}.spice").write_text(Path(f"spice/{name}.spice").read_text())
    parent = Path("spice/sisbam_res1.spice").read_text()
    assert "Xopamp sumn sump " in parent
    (tmp_path / "spice" / "sisbam_res1.spice").write_text(parent.replace("Xopamp sumn sump ", "Xopamp sump sumn "))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="inp on sump"):
        stability_decks.deck(1, extracted=False)
    assert "stability_res2" in stability_decks.deck(2)
    (tmp_path / "spice" / "sisbam_res2.spice").write_text("* empty\n")
    with pytest.raises(SystemExit, match="no .subckt sisbam_res2"):
        stability_decks.deck(2)
