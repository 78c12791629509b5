"""Plot the loop's phase margin and the whole circuit's readings over the mismatch samples"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = "build/signoff/tsense/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOOP = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_temp_(?P<temp>-?[\d.]+)_sample_(?P<sample>\d+)$")
SENSOR = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_sample_(?P<sample>\d+)$")


def figure_of(path, name):
    """The one value printed under name in a run's log."""
    lines = [line for line in path.read_text().splitlines() if line.startswith(f"{name} = ")]
    if len(lines) != 1:
        raise ValueError(f"{path}: no single {name} line")
    return float(lines[0].split("=")[1])


def loop_margins(runs):
    margins = defaultdict(list)
    for folder in sorted((runs / "loop").iterdir()):
        match = LOOP.match(folder.name)
        if match:
            key = (match["corner"], round(float(match["temp"])))
            margins[key].append(figure_of(folder / "command.log", "pm_deg"))
    return margins


def sensor_readings(runs):
    readings = defaultdict(list)
    for folder in sorted((runs / "sensor").iterdir()):
        match = SENSOR.match(folder.name)
        if match:
            log = folder / "post.log"
            readings[match["corner"]].append((figure_of(log, "temp_error_c"),
                                              figure_of(log, "reading_shift_c")))
    return readings


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else RUN)
    target = Path(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("mismatch.png"))
    margins = loop_margins(runs)
    readings = sensor_readings(runs)
    if not margins or not readings:
        raise SystemExit(f"no mismatch samples of loop and sensor in {runs}")
    print(f"read {sum(map(len, margins.values()))} loop and {sum(map(len, readings.values()))} sensor samples")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))

    # phase margin of every sample
    keys = [(corner, temp) for corner in CORNERS for temp in (-40, 85) if (corner, temp) in margins]
    for position, key in enumerate(keys):
        values = margins[key]
        left.plot([position] * len(values), values, "o", markersize=3, color="tab:blue")
    left.axhline(55, color="tab:red", linewidth=1)
    left.set_xticks(range(len(keys)), [f"{corner}\n{temp} C" for corner, temp in keys], fontsize=7)
    left.set_ylim(0, 90)
    left.set_ylabel("phase margin (degrees)")
    left.set_title("Loop, 20 samples each", fontsize=9)

    # first reading and the second less the first
    for position, corner in enumerate(c for c in CORNERS if c in readings):
        first = [error for error, _ in readings[corner]]
        shift = [shift for _, shift in readings[corner]]
        right.plot([position - 0.1] * len(first), first, "o", markersize=3, color="tab:blue",
                   label="first reading" if position == 0 else None)
        right.plot([position + 0.1] * len(shift), shift, "s", markersize=3, color="tab:orange",
                   label="second less first" if position == 0 else None)
    right.axhline(3, color="tab:red", linewidth=1)
    right.axhline(-3, color="tab:red", linewidth=1)
    right.set_xticks(range(len(readings)), [c for c in CORNERS if c in readings], fontsize=7)
    right.set_ylabel("temperature error (C)")
    right.set_title("Whole circuit from power-up, 20 samples each", fontsize=9)
    right.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
