"""Plot the sensor bench's waveforms for the datasheet"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.waveform import read_columns  # noqa: E402

DEFAULT = "build/signoff/tsense/spec/sensor/tt/sensor.txt"


def bit_codes(columns):
    """Code at every point from the buffered bits, each read against half the supply."""
    high = max(columns["v(cal_done)"]) / 2
    return [sum(1 << bit for bit in range(6) if columns[f"v(x1.d{bit})"][i] > high)
            for i in range(len(columns["time"]))]


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
    target = Path(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("sensor_tt.png"))
    columns = read_columns(source)
    time = [t * 1e6 for t in columns["time"]]
    print(f"read {len(time)} points from {source}")

    code = bit_codes(columns)

    figure, axes = plt.subplots(4, 1, figsize=(9, 8), sharex=True)
    axes[0].plot(time, columns["v(x1.pg)"], label="PG")
    axes[0].plot(time, columns["v(x1.xanalog.out)"], label="OUT", linewidth=0.8)
    axes[0].plot(time, columns["v(x1.xanalog.va)"], label="VA")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(0, 2)
    axes[1].plot(time, columns["v(en)"], label="EN")
    axes[1].plot(time, columns["v(x1.cal)"], label="CAL")
    axes[1].plot(time, columns["v(x1.preset)"], label="PRESET", linewidth=0.8)
    axes[1].plot(time, columns["v(cal_done)"], label="CAL_DONE")
    axes[1].set_ylabel("V")
    axes[2].step(time, code, where="post", label="code")
    axes[2].set_ylabel("code")
    axes[3].plot(time, columns["v(vptat)"], label="VPTAT")
    axes[3].plot(time, columns["v(cs)"], label="5 pF sample")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle("Power-up, calibration, reading, second enable and reading (tt, 1.8 V, 27 C)")
    figure.tight_layout()
    figure.savefig(target, dpi=72)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
