import pytest

from bench.benchkit import (LOGIC, POWER_UP_STOP, START_NETS, AnalogBench, Corner,
                            analog_deck, check_rails, nodeset_line)
from bench.simulator import SimulationError

VDD = 1.98

# loop after the power-up transient, ff_hot, -40 C, sample 6 of the extracted core
LOOP = {"pg": 1.174124, "vptat": 0.51094, "x1.va": 0.792509, "x1.vb": 0.791543,
        "x1.ve2": 0.727837, "x1.nb": 0.612382, "x1.out": 1.174116, "x1.inp": 0.791543,
        "x1.inn": 0.792509, "x1.trimp": 1.199597, "x1.trimn": 1.194598}


class FakeSimulator:
    """Records commands and answers node voltages from a table."""

    def __init__(self, voltages):
        self.voltages = dict(voltages)
        self.commands = []
        self.decks = []

    def load(self, deck):
        self.decks.append(deck.read_text())

    def checked(self, text):
        self.commands.append(text)

    def alter(self, source, volts):
        self.commands.append(f"alter {source} dc = {volts!r}")

    def op(self):
        self.commands.append("op")

    def value(self, name):
        if name not in self.voltages:
            raise SimulationError(f"no real vector {name}")
        return self.voltages[name]


def make_corner(folder):
    return Corner({"SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": "ff_hot", "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "-40"})


def make_bench(folder, voltages):
    bench = object.__new__(AnalogBench)
    bench.acquisition = False
    bench.extra = ""
    bench.switch_node = "PG"
    bench.simulator = FakeSimulator(voltages)
    bench.corner = make_corner(folder)
    bench.vdd = VDD
    bench.levels = {name: 0.0 for name in LOGIC}
    return bench


def test_nodesets_at_the_start():
    start = {"pg": 1.174124, "x1.va": 0.792509, "x1.vb": 0.7915434}
    assert nodeset_line(start, VDD) == ".nodeset v(pg)=1.174124 v(x1.va)=0.792509 v(x1.vb)=0.791543"


@pytest.mark.parametrize("value", [-0.87, VDD + 0.2, 350.0, float("nan"), None, "0.79"])
def test_start_outside_the_rails_fails(value):
    with pytest.raises(SimulationError):
        nodeset_line(dict(LOOP, **{"x1.va": value}), VDD)


def test_no_start_fails():
    with pytest.raises(SimulationError):
        nodeset_line({}, VDD)


def test_rails_take_a_tenth_of_a_volt_beyond():
    check_rails({"x1.va": -0.099, "pg": VDD + 0.099}, VDD, "test")
    with pytest.raises(SimulationError):
        check_rails({"x1.va": -0.101}, VDD, "test")


def test_deck_starts_from_the_given_loop(tmp_path):
    corner = make_corner(tmp_path)
    assert ".nodeset" not in analog_deck(corner, "test")
    deck = analog_deck(corner, "test", start=LOOP)
    assert nodeset_line(LOOP, VDD) + "\n.end\n" in deck


def test_true_point_passes(tmp_path):
    bench = make_bench(tmp_path, LOOP)
    bench.op()
    assert bench.simulator.commands == ["op"]


def test_false_point_raises(tmp_path):
    bench = make_bench(tmp_path, dict(LOOP, **{"x1.va": -0.87}))
    with pytest.raises(SimulationError, match="false operating point: x1.va at -0.87 V"):
        bench.op()


def test_open_loop_inside_the_rails_raises(tmp_path):
    # VB 420 mV below VA, every net within the rails
    bench = make_bench(tmp_path, dict(LOOP, **{"x1.vb": LOOP["x1.va"] - 0.42}))
    with pytest.raises(SimulationError, match="V\\(VB\\)-V\\(VA\\) at -420.0 mV"):
        bench.op()


def test_open_loop_passes_in_hold_mode(tmp_path):
    bench = make_bench(tmp_path, dict(LOOP, **{"x1.vb": LOOP["x1.va"] - 0.42}))
    bench.levels["CAL"] = VDD
    bench.op()


def test_point_without_a_start_net_raises(tmp_path):
    voltages = dict(LOOP)
    del voltages["x1.out"]
    with pytest.raises(SimulationError):
        make_bench(tmp_path, voltages).op()


def test_power_up_runs_the_loop_at_the_middle_code(tmp_path):
    bench = make_bench(tmp_path, LOOP)
    assert bench.power_up() == {name: LOOP[name] for name in START_NETS}
    commands = bench.simulator.commands
    assert commands[-1] == f"tran 1e-07 {POWER_UP_STOP:g} uic"
    assert f"alter vd5 dc = {VDD!r}" in commands
    assert "alter vd4 dc = 0.0" in commands and "alter vhold dc = 0.0" in commands


def test_power_up_outside_the_rails_fails(tmp_path):
    bench = make_bench(tmp_path, dict(LOOP, pg=VDD + 0.5))
    with pytest.raises(SimulationError, match="power-up outside the rails"):
        bench.power_up()


def test_reload_starts_the_search_from_the_power_up(tmp_path):
    bench = make_bench(tmp_path, LOOP)
    bench.reload(bench.corner, "test")
    first, second = bench.simulator.decks
    assert ".nodeset" not in first
    assert nodeset_line(LOOP, VDD) in second
    assert (tmp_path / "test.sp").read_text() == second
    assert set(bench.levels.values()) == {0.0}


def test_loop_break_reaches_both_decks(tmp_path):
    bench = make_bench(tmp_path, LOOP)
    bench.extra = "Vinject PG PGSW DC 0 AC 1\n"
    bench.switch_node = "PGSW"
    bench.reload(bench.corner, "test")
    for deck in bench.simulator.decks:
        assert "CMPEN COMP PG PGSW tsense_analog" in deck
        assert "Vinject PG PGSW DC 0 AC 1" in deck
