"""Tables written by ngspice wrdata"""
import math
from pathlib import Path


def read_columns(path, scales=("time", "frequency")):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name.

    The first column must be one of scales: time, frequency, a DC sweep's v-sweep or a scale
    that the deck set itself.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    if names[0] not in scales or len(set(names)) != len(names):
        raise ValueError(f"{path} has no single {' or '.join(scales)} column: {lines[0][:3]}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    return columns
