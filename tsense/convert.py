"""VPTAT to temperature"""
import json
import math
from pathlib import Path

TABLE = Path(__file__).with_name("convert.json")


def load(path=TABLE):
    data = json.loads(Path(path).read_text())
    coefficients = data["coefficients"]
    low, high = data["vptat_range"]
    if len(coefficients) < 2 or not all(math.isfinite(c) for c in coefficients) or not low < high:
        raise ValueError(f"{path} holds no usable conversion")
    return coefficients, (low, high)


def temperature(vptat, table=None):
    """Indicated temperature in C of a VPTAT reading in volts.

    The polynomial was fitted once at the typical corner without mismatch and is
    the same for every part. A reading more than 0.1 V outside the fitted range fails.
    """
    coefficients, (low, high) = table or load()
    if isinstance(vptat, bool) or not isinstance(vptat, (int, float)) or not math.isfinite(vptat):
        raise ValueError(f"VPTAT reading {vptat!r} is not a number")
    if not low - 0.1 <= vptat <= high + 0.1:
        raise ValueError(f"VPTAT {vptat:.4f} V lies outside {low:.3f} to {high:.3f} V")
    return sum(c * vptat ** power for power, c in enumerate(coefficients))
