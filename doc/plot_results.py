"""Plot VPTAT and the temperature error over the mismatch samples of a signoff run"""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = "build/signoff/tsense/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?\d+)_sample_(?P<sample>\d+)$")
WHERE = re.compile(r"^(?P<corner>\w+) temp=(?P<temp>-?\d+) sample (?P<sample>\d+)$")


def vptat_readings(runs):
    """Settled VPTAT of every temperature run, by corner and temperature."""
    readings = defaultdict(list)
    for folder in sorted((runs / "temperature").iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            raise ValueError(f"unexpected run folder {folder}")
        lines = [line for line in (folder / "command.log").read_text().splitlines()
                 if line.startswith("vptat_v = ")]
        if len(lines) != 1:
            raise ValueError(f"{folder}: no single vptat_v line")
        readings[match["corner"], int(match["temp"])].append(float(lines[0].split("=")[1]))
    return readings


def error_readings(runs):
    """Temperature error of every sample of the row temp_error, by corner and temperature."""
    readings = defaultdict(list)
    with open(runs / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "temp_error":
                continue
            match = WHERE.match(row["where"])
            if not match:
                raise ValueError(f"unexpected place {row['where']!r}")
            readings[match["corner"], int(match["temp"])].append(float(row["value"]))
    return readings


def scatter(axis, readings, offsets):
    for index, corner in enumerate(CORNERS):
        temps = sorted(temp for name, temp in readings if name == corner)
        if not temps:
            raise ValueError(f"no runs at {corner}")
        for temp in temps:
            values = readings[corner, temp]
            axis.plot([temp + offsets[index]] * len(values), values, ".",
                      color=f"C{index}", alpha=0.5, label=corner if temp == temps[0] else None)
        means = [sum(readings[corner, t]) / len(readings[corner, t]) for t in temps]
        axis.plot([t + offsets[index] for t in temps], means, "-", color=f"C{index}")


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else RUN)
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).parent)
    # draw VPTAT against temperature
    figure, axis = plt.subplots(figsize=(7, 4))
    scatter(axis, vptat_readings(runs), [0, 0, 0])
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VPTAT after calibration (V)")
    axis.grid(alpha=0.3)
    axis.legend()
    axis.set_title("VPTAT, 20 mismatch samples at each corner and temperature")
    figure.tight_layout()
    figure.savefig(folder / "vptat_corners.png", dpi=72)
    print(f"wrote {folder / 'vptat_corners.png'}")

    # draw the temperature error against temperature
    figure, axis = plt.subplots(figsize=(7, 4))
    # samples are spread 2 C apart by corner so that they stay readable
    scatter(axis, error_readings(runs), [-2, 0, 2])
    axis.axhspan(-3, 3, color="green", alpha=0.08, label="limit")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("temperature error (C)")
    axis.set_ylim(-3.5, 3.5)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title("Untrimmed temperature error, 20 mismatch samples")
    figure.tight_layout()
    figure.savefig(folder / "temp_error.png", dpi=72)
    print(f"wrote {folder / 'temp_error.png'}")


if __name__ == "__main__":
    main()
