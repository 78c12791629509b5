"""Offset bench: DC calibration search of one mismatch sample"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.benchkit import AnalogBench, Corner, figure  # noqa: E402


def main():
    corner = Corner()
    bench = AnalogBench(corner, "offset")
    code, pre_mv, residual_mv, _ = bench.search()
    lsb_mv = bench.lsb_mv()

    figure("residual_mv", residual_mv)
    figure("pre_mv", pre_mv)
    figure("code", code)
    figure("lsb_mv", lsb_mv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
