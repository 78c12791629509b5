"""Plot the calibration transient of the calib bench for the datasheet"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.waveform import read_columns  # noqa: E402
from plot_sensor import bit_codes  # noqa: E402

DEFAULT = "build/signoff/tsense/spec/calib/tt/calib_middle.txt"


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
    target = Path(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("calibration_tt.png"))
    columns = read_columns(source)
    time = [t * 1e6 for t in columns["time"]]
    print(f"read {len(time)} points from {source}")

    code = bit_codes(columns)

    figure, axes = plt.subplots(3, 1, figsize=(9, 7), sharex=True)
    axes[0].plot(time, columns["v(x1.xanalog.out)"], label="OUT", linewidth=0.8)
    axes[0].plot(time, columns["v(x1.pg)"], label="PG, held while CAL is high")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(0, 2)
    axes[1].plot(time, columns["v(x1.cal)"], label="CAL")
    axes[1].plot(time, columns["v(x1.preset)"], label="PRESET", linewidth=0.8)
    axes[1].plot(time, columns["v(cal_done)"], label="CAL_DONE")
    axes[1].set_ylabel("V")
    axes[2].step(time, code, where="post", label="code")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle("Calibration with an offset aimed at code 45 (calib bench, tt)")
    figure.tight_layout()
    figure.savefig(target, dpi=72)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
