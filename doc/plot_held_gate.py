"""Plot the held mirror gates over the search at each corner"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.pgdrift import hold_window, pg_drift  # noqa: E402
from bench.measure import value_at  # noqa: E402
from bench.waveform import read_columns  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
RUNS = "build/signoff/tsense/spec/sensor"
CLOCK_PERIOD = 10e-6


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else RUNS)
    target = Path(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("held_gate.png"))

    figure, axes = plt.subplots(2, 1, figsize=(9, 6), sharex=True)
    for corner, vdd in CORNERS.items():
        columns = read_columns(runs / corner / "sensor.txt")
        time = columns["time"]
        pg = columns["v(x1.pg)"]
        start, end = hold_window(time, columns["v(x1.cal)"], columns["v(x1.preset)"], vdd, CLOCK_PERIOD)
        held = value_at(time, pg, start)
        print(f"{corner}: hold {start * 1e6:.1f} to {end * 1e6:.1f} us, "
              f"drift {pg_drift(time, pg, start, end) * 1e3:+.2f} mV")

        # show PG against its value at the start of the hold, and the preset
        window = [i for i, t in enumerate(time) if start - 20e-6 <= t <= end + 20e-6]
        moments = [(time[i] - start) * 1e6 for i in window]
        axes[0].plot(moments, [(pg[i] - held) * 1e3 for i in window], label=corner)
        axes[1].plot(moments, [columns["v(x1.preset)"][i] for i in window], label=f"PRESET, {corner}",
                     linewidth=0.8)

    axes[0].axhspan(-3, 3, color="green", alpha=0.1, label="held_gate_drift limit")
    axes[0].axvline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("PG - PG at hold (mV)")
    axes[0].set_ylim(-10, 10)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time from the start of the hold (us)")
    for axis in axes:
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle("Held mirror gates over the search, sensor bench at each corner")
    figure.tight_layout()
    figure.savefig(target, dpi=72)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
