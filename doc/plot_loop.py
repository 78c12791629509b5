"""Plot the loop bench's gain and phase for the datasheet"""
import cmath
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.loopgain import middlebrook, stability  # noqa: E402
from bench.waveform import read_columns  # noqa: E402

DEFAULT = "build/signoff/tsense/spec/loop/ss_cold_temp_-40"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
    target = Path(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("loop_ss_cold.png"))
    title = sys.argv[3] if len(sys.argv) > 3 else "Loop gain, ss, 1.62 V, -40 C, extracted core"
    voltage = read_columns(folder / "loop_voltage.txt")
    current = read_columns(folder / "loop_current.txt")
    frequency = voltage["frequency"]
    print(f"read {len(frequency)} points from {folder}")

    # loop gain as the loop bench's post script forms it
    load = [complex(r, i) for r, i in zip(voltage["load_re"], voltage["load_im"])]
    driver = [complex(r, i) for r, i in zip(voltage["driver_re"], voltage["driver_im"])]
    through = [-complex(r, i) for r, i in zip(current["current_re"], current["current_im"])]
    gain = middlebrook(load, driver, through)
    result = stability(frequency, gain)

    magnitude = [20 * math.log10(abs(value)) for value in gain]
    phase = [math.degrees(cmath.phase(value)) for value in gain]
    for index in range(1, len(phase)):
        while phase[index] - phase[index - 1] > 180:
            phase[index] -= 360
        while phase[index] - phase[index - 1] < -180:
            phase[index] += 360

    # draw gain and phase with the unity-gain point marked
    figure, axes = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    axes[0].semilogx(frequency, magnitude)
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].semilogx(frequency, phase)
    axes[1].axhline(-180, color="grey", linewidth=0.8)
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.axvline(result["ugf_hz"], color="red", linewidth=0.8)
        axis.grid(alpha=0.3, which="both")
    axes[1].annotate(f"UGF {result['ugf_hz'] / 1e3:.1f} kHz\nmargin {result['pm_deg']:.1f} deg",
                     (result["ugf_hz"], result["pm_deg"] - 180), xytext=(10, -30),
                     textcoords="offset points", fontsize=9)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(target, dpi=72)
    print(f"wrote {target}: UGF {result['ugf_hz'] / 1e3:.2f} kHz, phase margin {result['pm_deg']:.2f} deg")


if __name__ == "__main__":
    main()
