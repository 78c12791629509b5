import pytest

from bench.waveform import read_columns


def test_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 -2e-6\n 1e-6 1.5 -3e-6\n")
    columns = read_columns(path)
    assert columns["time"] == [0.0, 1e-6]
    assert columns["v(a)"] == [1.0, 1.5]
    assert columns["i(vdd)"] == [-2e-6, -3e-6]


@pytest.mark.parametrize("text", [
    "", " time v(a)\n", " v(a) time\n 0 1\n", " time v(a)\n 0 1 2\n", " time v(a)\n 0 nan\n",
    " time v(a)\n 0 x\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_columns(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.txt")


def test_scale_named_by_the_deck(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text(" code output\n 0 0\n 1 1.5e-9\n")
    assert read_columns(path, scales=("code",))["output"] == [0.0, 1.5e-9]
    with pytest.raises(ValueError):
        read_columns(path)
