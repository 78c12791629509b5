"""Wall and CPU time of each bench from a sign-off's run folders"""
import sys
from pathlib import Path

DEFAULT = "build/signoff/tsense/spec"


def run_span(folder):
    """First and last modification time of the files that one run wrote."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder} holds no files")
    return min(times), max(times)


def bench_times(spans):
    """Runs, wall seconds from the first start to the last end, and the sum of the runs' spans.

    Every run is one single-threaded simulator process, so the sum of its spans stands for
    the bench's CPU time.
    """
    if not spans:
        raise ValueError("no runs")
    for start, end in spans:
        if not end >= start:
            raise ValueError(f"a run ends at {end} before it starts at {start}")
    wall = max(end for _, end in spans) - min(start for start, _ in spans)
    cpu = sum(end - start for start, end in spans)
    return len(spans), wall, cpu


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
    benches = sorted(path for path in root.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"no bench folders in {root}")
    print(f"{'bench':<16} {'runs':>5} {'wall s':>8} {'cpu s':>8}")
    total = 0.0
    for bench in benches:
        runs = [path for path in bench.iterdir() if path.is_dir()]
        count, wall, cpu = bench_times([run_span(run) for run in runs])
        total += cpu
        print(f"{bench.name:<16} {count:>5} {wall:>8.0f} {cpu:>8.0f}")
    print(f"{'all':<16} {'':>5} {'':>8} {total:>8.0f}")


if __name__ == "__main__":
    main()
