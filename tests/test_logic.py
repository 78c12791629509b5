import pytest

from bench import logic
from bench.logic import LogicError, cases, parse_bench, parse_reset, write_cases

BENCH_PASS = """logic_bench cases = 3 checks = 150 failures = 0
- logic/tb_sar_fsm.sv:265: Verilog $finish
"""

BENCH_FAIL = """FAIL case 2 (offset 5.100000 LSB, sweep): after edge 35 cal_done 1, expected 0
FAIL case 2 (offset 5.100000 LSB, sweep): CAL_DONE rose on edge 35, expected 36
logic_bench cases = 3 checks = 150 failures = 2
"""

RESET_PASS = "reset_test checks = 127 unknown_outputs = 0\n"

RESET_FAIL = """UNKNOWN half = 00000x, search, enabled, edge 4, at 180.000 us
UNKNOWN cal_done = 00000x, EN low, no clock, at 20.001 us
reset_test checks = 127 unknown_outputs = 2
"""


# Cases

def test_cases_cover_both_signs_and_both_ends():
    offsets = [offset for offset, _, _ in cases()]
    assert min(offsets) < -32.5 and max(offsets) > 31.5
    codes = {code for _, code, edge in cases() if edge == 0}
    assert codes == set(range(64))


def test_cases_straddle_every_half_lsb_level():
    entries = {offset: code for offset, code, edge in cases() if edge == 0}
    for code in range(1, 64):
        level = code - 32.5
        assert entries[level - logic.BOUNDARY_STEP] == code - 1
        assert entries[level + logic.BOUNDARY_STEP] == code


@pytest.mark.parametrize("offset, code", [(5.15, 37), (-5.95, 26), (0.05, 32), (-0.45, 32),
                                          (-0.55, 31), (35.95, 63), (-35.95, 0)])
def test_sweep_codes(offset, code):
    entries = {round(entry[0], 6): entry[1] for entry in cases() if entry[2] == 0}
    assert entries[offset] == code


def test_cases_keep_off_every_tie():
    for offset, _, _ in cases():
        distance = abs((offset + 0.5) - round(offset + 0.5))
        assert distance >= logic.BOUNDARY_STEP - 1e-12


def test_drops_after_each_edge_to_done_and_past():
    edges = sorted(edge for _, _, edge in cases() if edge)
    assert edges == list(range(1, 45))


def test_case_file_format(tmp_path):
    path = tmp_path / "cases.txt"
    write_cases(path, [(5.15, 37, 0), (-0.25, 32, 12)])
    assert path.read_text().splitlines() == [
        "cases 2", "5.1500000000 37 0", "-0.2500000000 32 12"]


# Testbench output

def test_bench_passing():
    assert parse_bench(BENCH_PASS, 3) == 0


def test_bench_failures_counted():
    assert parse_bench(BENCH_FAIL, 3) == 2


@pytest.mark.parametrize("text", [
    "",
    "logic_bench cases = 3 checks = 150\n",
    "logic_bench cases = 3 checks = 150 failures = -1\n",
    "logic_bench cases = 3 checks = 150 failures = x\n",
    BENCH_PASS + BENCH_PASS,
    "ERROR cases.txt:4 is not a case: 5.1 x 0\n" + BENCH_PASS,
    "logic_bench cases = 3 checks = 0 failures = 0\n",
    "logic_bench cases = 3 checks = 150 failures = 2\n",
    "FAIL case 1: code 0, nearest code 1\n" + BENCH_PASS,
])
def test_bench_garbled_output_fails(text):
    with pytest.raises(LogicError):
        parse_bench(text, 3)


def test_bench_short_of_cases_fails():
    with pytest.raises(LogicError):
        parse_bench(BENCH_PASS, 4)


# Reset test output

def test_reset_passing():
    assert parse_reset(RESET_PASS) == 0


def test_reset_unknowns_counted():
    assert parse_reset(RESET_FAIL) == 2


@pytest.mark.parametrize("text", [
    "",
    "reset_test checks = 127\n",
    "reset_test checks = 127 unknown_outputs = ?\n",
    RESET_PASS + RESET_PASS,
    "reset_test checks = 0 unknown_outputs = 0\n",
    "reset_test checks = 127 unknown_outputs = 3\n",
    RESET_FAIL.splitlines()[0] + "\n" + RESET_PASS,
])
def test_reset_garbled_output_fails(text):
    with pytest.raises(LogicError):
        parse_reset(text)


# Tools

def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_tool_exit_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.run(["false"], tmp_path / "false.log", 10)


def test_tool_time_out_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.run(["sleep", "5"], tmp_path / "sleep.log", 0.2)
