"""Fit the VPTAT-to-temperature polynomial"""
import datetime
import json
import multiprocessing
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

from bench.benchkit import ROOT, AnalogBench, Corner, progress
from tsense.convert import TABLE

LEAVES = ["ptat_core", "ptat_res", "ota", "dac", "comparator", "startup", "bias", "calsw"]
TEMPERATURES = list(range(-40, 90, 5))
ORDER = 2
VDD = 1.8
OPTIONS = "reltol=1e-4"


def ngspice_version():
    lines = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.splitlines()
    for line in lines:
        match = re.search(r"ngspice-[0-9.]+", line)
        if match:
            return match.group(0)
    raise RuntimeError("ngspice did not print its version")


def reading(job):
    """VPTAT after the DC search at one temperature, in a process of its own."""
    temp, folder, netlist, models = job
    header = Path(folder) / f"header_{temp}.spice"
    header.write_text(f".lib {models} tt\n.option {OPTIONS}\n.temp {temp}\n.param vdd={VDD}\n")
    corner = Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                     "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": f"tt_{temp}C",
                     "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": str(temp)})
    bench = AnalogBench(corner, f"fit_{temp}")
    code, _, residual_mv, _ = bench.search()
    bench.settle_run(code)
    vptat = bench.node("vptat")
    progress(f"{temp:+4d} C: code {code}, residual {residual_mv:+.4f} mV, VPTAT {vptat:.6f} V")
    return vptat


def main():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    models = pdk / "libs.tech/combined/sky130.lib.spice"
    folder = Path(tempfile.mkdtemp(prefix="fit_convert_"))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in LEAVES))

    # run each temperature in its own ngspice, since the shared library holds one instance
    jobs = [(temp, str(folder), str(netlist), str(models)) for temp in TEMPERATURES]
    with multiprocessing.get_context("spawn").Pool(min(len(jobs), os.cpu_count() or 1)) as pool:
        readings = pool.map(reading, jobs)

    volts = numpy.array(readings)
    temps = numpy.array(TEMPERATURES, dtype=float)
    coefficients = numpy.polynomial.polynomial.polyfit(volts, temps, ORDER)
    worst = float(numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(volts, coefficients) - temps)))
    table = {
        "coefficients": [float(c) for c in coefficients],
        "vptat_range": [float(volts.min()), float(volts.max())],
        "fit_residual_c": worst,
        "run": (f"python3 -m bench.fit_convert on {datetime.date.today().isoformat()}: "
                f"{ngspice_version()}, schematic, tt, {VDD} V, {OPTIONS}, no mismatch, DC search at each of "
                f"{TEMPERATURES[0]} to {TEMPERATURES[-1]} C by 5 C, polynomial of order {ORDER}"),
        "generator": "bench/fit_convert.py; do not edit by hand",
    }
    TABLE.write_text(json.dumps(table, indent=2) + "\n")
    progress(f"wrote {TABLE}, worst fit residual {worst:.4f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
