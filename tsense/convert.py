"""VPTAT to temperature"""
import argparse
import json
import math
from pathlib import Path

TABLE = Path(__file__).with_name("convert.json")
RANGE_C = (-40.0, 85.0)
TRIM_C = 27.0


def load(path=TABLE):
    data = json.loads(Path(path).read_text())
    coefficients = data["coefficients"]
    low, high = data["vptat_range"]
    if len(coefficients) < 2 or not all(math.isfinite(c) for c in coefficients) or not low < high:
        raise ValueError(f"{path} holds no usable conversion")
    return coefficients, (low, high)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a number")
    return float(value)


def _celsius(value, name="temperature"):
    value = _number(value, name)
    if not RANGE_C[0] <= value <= RANGE_C[1]:
        raise ValueError(f"{name} {value} C lies outside {RANGE_C[0]:.0f} to {RANGE_C[1]:.0f} C")
    return value


def temperature(vptat, table=None):
    """Indicated temperature in C of a VPTAT reading in volts.

    The polynomial was fitted once at the typical corner without mismatch and is
    the same for every part. A reading more than 0.1 V outside the fitted range fails.
    """
    coefficients, (low, high) = table or load()
    vptat = _number(vptat, "VPTAT reading")
    if not low - 0.1 <= vptat <= high + 0.1:
        raise ValueError(f"VPTAT {vptat:.4f} V lies outside {low:.3f} to {high:.3f} V")
    return sum(c * vptat ** power for power, c in enumerate(coefficients))


def vptat_at(celsius, table=None):
    """VPTAT in volts that the conversion reads as celsius, from -40 to 85 C."""
    table = table or load()
    celsius = _celsius(celsius)
    _, (low, high) = table
    lower, upper = low - 0.1, high + 0.1

    # Bisect over the readings that the conversion accepts
    if not temperature(lower, table) <= celsius <= temperature(upper, table):
        raise ValueError(f"the conversion does not reach {celsius} C")
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if temperature(middle, table) < celsius:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)


def trim_gain(reading, celsius=TRIM_C, table=None):
    """Factor for later readings from one reading taken at a known temperature."""
    table = table or load()
    reading = _number(reading, "trim reading")
    if reading <= 0:
        raise ValueError(f"trim reading {reading} V is not positive")
    return vptat_at(celsius, table) / reading


def _cost(read, celsius, trim_celsius, table):
    table = table or load()
    true = vptat_at(celsius, table)
    gain = 1.0
    if trim_celsius is not None:
        gain = trim_gain(read(vptat_at(_celsius(trim_celsius, "trim temperature"), table)),
                         trim_celsius, table)
    return temperature(gain * read(true), table) - temperature(true, table)


def gain_error_cost(error, celsius, trim_celsius=None, table=None):
    """Error in C at celsius of an ADC that reads VPTAT (1 + error).

    With trim_celsius, every reading is scaled by the gain that one reading at
    that temperature sets.
    """
    error = _number(error, "gain error")
    if not -0.5 < error < 0.5:
        raise ValueError(f"gain error {error} is a fraction and must lie within 0.5")
    return _cost(lambda vptat: vptat * (1 + error), celsius, trim_celsius, table)


def offset_cost(offset, celsius, trim_celsius=None, table=None):
    """Error in C at celsius of an ADC that reads VPTAT + offset (volts)."""
    offset = _number(offset, "offset")
    return _cost(lambda vptat: vptat + offset, celsius, trim_celsius, table)


ADC_ROWS = [
    ("Gain or reference, +0.1 %", gain_error_cost, 0.001, None),
    ("Gain or reference, -0.1 %", gain_error_cost, -0.001, None),
    ("Gain or reference, +1 %", gain_error_cost, 0.01, None),
    ("Gain or reference, -1 %", gain_error_cost, -0.01, None),
    ("Gain or reference, +1 %, trimmed at 27 C", gain_error_cost, 0.01, TRIM_C),
    ("Offset, +1 mV", offset_cost, 0.001, None),
    ("Offset, -1 mV", offset_cost, -0.001, None),
    ("Offset, +1 mV, trimmed at 27 C", offset_cost, 0.001, TRIM_C),
    ("Offset, -1 mV, trimmed at 27 C", offset_cost, -0.001, TRIM_C),
]


def adc_table(table=None):
    """Datasheet table of ADC errors and their cost at -40, 27 and 85 C, as RST."""
    table = table or load()
    temperatures = (-40.0, 27.0, 85.0)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - ADC error"]
    lines += [f"     - {t:.0f} C" for t in temperatures]
    for label, cost, size, trim in ADC_ROWS:
        lines.append(f"   * - {label}")
        for celsius in temperatures:
            value = round(cost(size, celsius, trim, table), 2)
            lines.append(f"     - {value:+.2f} C" if value else "     - 0.00 C")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="VPTAT to temperature")
    parser.add_argument("vptat", nargs="?", type=float, help="reading in volts")
    parser.add_argument("--adc-table", action="store_true",
                        help="print the datasheet's table of ADC errors in C")
    args = parser.parse_args(argv)
    if args.adc_table:
        print(adc_table())
    elif args.vptat is not None:
        print(f"{temperature(args.vptat):.2f} C")
    else:
        parser.error("give a VPTAT reading or --adc-table")


if __name__ == "__main__":
    main()
