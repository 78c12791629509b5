"""Supply shift bench: the part calibrated and read at 1.62 V and at 1.98 V"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.benchkit import AnalogBench, Corner, figure, progress  # noqa: E402
from tsense.convert import temperature  # noqa: E402

SUPPLIES = (1.62, 1.98)


def main():
    corner = Corner()
    bench = None
    readings = {}
    for vdd in SUPPLIES:
        title = f"supply_shift_{vdd:g}V"
        if bench is None:
            bench = AnalogBench(corner.at_supply(vdd), title, acquisition=True)
        else:
            bench.reload(corner.at_supply(vdd), title)
        code, _, _, _ = bench.search()
        sampled, _ = bench.acquire(code)
        readings[vdd] = temperature(sampled)
        progress(f"{corner.name} at {vdd:g} V: code {code}, VPTAT {sampled:.6f} V, "
                 f"reads {readings[vdd]:.3f} C")

    figure("shift_c", readings[SUPPLIES[1]] - readings[SUPPLIES[0]])
    figure("reading_low_c", readings[SUPPLIES[0]])
    figure("reading_high_c", readings[SUPPLIES[1]])
    return 0


if __name__ == "__main__":
    sys.exit(main())
