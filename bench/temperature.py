"""Temperature bench: DC calibration, then one acquisition onto the ADC capacitor"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.benchkit import AnalogBench, Corner, figure, progress  # noqa: E402
from tsense.convert import temperature  # noqa: E402


def main():
    corner = Corner()
    bench = AnalogBench(corner, "temperature", acquisition=True)
    code, _, residual_mv, _ = bench.search()
    sampled, settled = bench.acquire(code)
    indicated = temperature(sampled)
    progress(f"{corner.name} at {corner.temp:g} C: VPTAT {settled:.6f} V settled, "
             f"{sampled:.6f} V sampled, reads {indicated:.3f} C")

    figure("error_c", indicated - corner.temp)
    figure("code", code)
    figure("residual_mv", residual_mv)
    figure("vptat_v", settled)
    figure("acquisition_error_mv", (sampled - settled) * 1e3)
    figure("gate_ohm", bench.gate_ohm())
    return 0


if __name__ == "__main__":
    sys.exit(main())
