import pytest

from bench.simulator import Simulator, SimulationError

DIVIDER = """divider
V1 a 0 2
R1 a b 1k
R2 b 0 3k
.end
"""


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    deck = tmp_path_factory.mktemp("spice") / "divider.sp"
    deck.write_text(DIVIDER)
    simulator = Simulator()
    simulator.load(deck)
    return simulator


def test_divider_known_answer(simulator):
    simulator.op()
    assert simulator.value("b") == pytest.approx(1.5, rel=1e-9)
    simulator.alter("v1", 4.0)
    simulator.op()
    assert simulator.value("v(b)") == pytest.approx(3.0, rel=1e-9)
    assert simulator.value("a") == pytest.approx(4.0, rel=1e-9)


def test_instance_parameter(simulator):
    assert simulator.parameter("r2", "resistance") == pytest.approx(3000.0)


def test_missing_vector_fails(simulator):
    simulator.op()
    with pytest.raises(SimulationError):
        simulator.value("nowhere")


def test_missing_deck_fails(simulator, tmp_path):
    with pytest.raises(SimulationError):
        simulator.load(tmp_path / "absent.sp")


def test_recovered_newton_messages_pass_and_others_fail(simulator, monkeypatch):
    recovered = ["Warning: singular matrix:  check nodes a and b",
                 "Error: 2.5e+247, 2 out of range for ^",
                 "Error: 0, -inf out of range for -",
                 "Note: True gmin stepping completed"]
    monkeypatch.setattr(simulator, "command", lambda text: recovered)
    assert simulator.checked("op") == recovered
    by_sources = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                  "Note: Starting source stepping", "Note: Source stepping completed"]
    monkeypatch.setattr(simulator, "command", lambda text: by_sources)
    assert simulator.checked("op") == by_sources
    for printed in (["Warning: singular matrix:  check nodes a and b"],
                    ["Note: Transient op started"],
                    ["Note: True gmin stepping completed", "Error: 2.5e+247, 2 out of range for ^"],
                    ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed"],
                    ["Instance: a1 Message: d_cosim failed to load simulation binary x.so"]):
        monkeypatch.setattr(simulator, "command", lambda text, printed=printed: printed)
        with pytest.raises(SimulationError):
            simulator.checked("op")
