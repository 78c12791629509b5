"""Whole-circuit transients of the sensor deck from command benches"""
import os
import re
import subprocess
from pathlib import Path

from bench.benchkit import ROOT, progress
from bench.simulator import SimulationError
from bench.waveform import read_columns

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]
FAILURES = re.compile(r"(failed to load simulation binary|Error|error:|doAnalyses|"
                      r"Timestep too small|simulation\(s\) aborted|singular matrix)")


def kit_cells(names):
    """Subcircuits of the standard cells that the top cell uses, from the kit's netlist."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = (pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.M | re.S)
        if not match:
            raise SimulationError(f"{name} not found in the kit's netlist")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def sensor_deck(corner, title, stop, alters=(), signals=()):
    """The sensor bench's stimulus around the top cell, stopped early, with device alters."""
    folder = corner.folder
    (folder / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    top = (ROOT / "spice/tsense.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "tsense.spice").write_text(top)

    deck = (ROOT / "bench/sensor.sp").read_text()
    body = deck.split("\n", 1)[1]
    body = body.replace(".include spice/tsense_analog.spice", f".include {ROOT}/spice/tsense_analog.spice")
    body = body.replace(".include spice/tsense.spice", f".include {folder}/tsense.spice")
    control = "set num_threads=1\n" + "\n".join(alters)
    control += f"\ntran 20n {stop:g} 0 200n\nset wr_singlescale\nset wr_vecnames\n"
    control += f"wrdata {title}.txt " + " ".join(signals) + "\n"
    body = re.sub(r"^\.control\n.*?^\.endc", f".control\n{control}.endc", body, flags=re.M | re.S)
    header = (f"* {title}\n.include {corner.header}\n.include {corner.netlist}\n"
              f".include {folder}/kit_cells.spice\n")
    path = folder / f"{title}.sp"
    path.write_text(header + body)
    return path


def run_deck(path):
    """Run a deck in its own ngspice, since d_cosim keeps state between transients."""
    log = path.with_suffix(".log")
    progress(f"running {path.name}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    bad = [line for line in text.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{path.name} failed: {bad[0] if bad else result.returncode}")
    return read_columns(path.with_suffix(".txt"))
