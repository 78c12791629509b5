import os

import pytest

from doc.bench_times import bench_times, run_span


def test_bench_times_known_answer():
    runs, wall, cpu = bench_times([(0.0, 10.0), (5.0, 25.0), (30.0, 31.0)])
    assert runs == 3
    assert wall == pytest.approx(31.0)
    assert cpu == pytest.approx(31.0)


def test_overlapping_runs_add_their_cpu_beyond_the_wall_time():
    runs, wall, cpu = bench_times([(0.0, 20.0), (0.0, 20.0)])
    assert (runs, wall, cpu) == (2, 20.0, 40.0)


def test_run_span_reads_the_files(tmp_path):
    first, last = tmp_path / "run.sp", tmp_path / "post.log"
    first.write_text("x")
    last.write_text("y")
    os.utime(first, (100.0, 100.0))
    os.utime(last, (142.0, 142.0))
    assert run_span(tmp_path) == (100.0, 142.0)


def test_empty_or_reversed_input_fails(tmp_path):
    with pytest.raises(ValueError):
        run_span(tmp_path)
    with pytest.raises(ValueError):
        bench_times([])
    with pytest.raises(ValueError):
        bench_times([(10.0, 5.0)])
