import pytest

from tsense.spice import Session, SimulationError

DIVIDER = """divider
V1 a 0 2
R1 a b 1k
R2 b 0 3k
.end
"""


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    deck = tmp_path_factory.mktemp("spice") / "divider.sp"
    deck.write_text(DIVIDER)
    session = Session()
    session.load(deck)
    return session


def test_divider_known_answer(session):
    session.op()
    assert session.value("b") == pytest.approx(1.5, rel=1e-9)
    session.alter("v1", 4.0)
    session.op()
    assert session.value("v(b)") == pytest.approx(3.0, rel=1e-9)
    assert session.value("a") == pytest.approx(4.0, rel=1e-9)


def test_instance_parameter(session):
    assert session.parameter("r2", "resistance") == pytest.approx(3000.0)


def test_missing_vector_fails(session):
    session.op()
    with pytest.raises(SimulationError):
        session.value("nowhere")


def test_missing_deck_fails(session, tmp_path):
    with pytest.raises(SimulationError):
        session.load(tmp_path / "absent.sp")


def test_recovered_newton_messages_pass_and_others_fail(session, monkeypatch):
    recovered = ["Warning: singular matrix:  check nodes a and b",
                 "Error: 2.5e+247, 2 out of range for ^",
                 "Error: 0, -inf out of range for -",
                 "Note: True gmin stepping completed"]
    monkeypatch.setattr(session, "command", lambda text: recovered)
    assert session.checked("op") == recovered
    for printed in (["Warning: singular matrix:  check nodes a and b"],
                    ["Note: Transient op started"],
                    ["Note: True gmin stepping completed", "Error: 2.5e+247, 2 out of range for ^"],
                    ["Instance: a1 Message: d_cosim failed to load simulation binary x.so"]):
        monkeypatch.setattr(session, "command", lambda text, printed=printed: printed)
        with pytest.raises(SimulationError):
            session.checked("op")
