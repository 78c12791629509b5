"""Write the trim DAC netlist."""

import os

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Diffusion extent beyond the gate, in micrometres
EXTENT = 0.29

UNIT_W, UNIT_L = 1, 8
COPY_W, COPY_L = 1, 4
MIRROR_W, MIRROR_L = 2, 8
SWITCH_W, SWITCH_L = 0.42, 0.5
SPLIT_W, SPLIT_L = 1, 4
INVERTER_W, INVERTER_L = 0.42, 0.8

MIRROR_UNITS = 5
DIODE_UNITS = 30
BITS = 6

# Dummy units: a row above and below the 5 x 20 array (22 each, corners
# included), one at each end of the five rows, and the two array places left over
DUMMY_UNITS = 2 * 22 + 2 * 5 + 2


def fmt(value):
    return f"{value:.4g}"


def junction(width):
    area, perimeter = fmt(width * EXTENT), fmt(2 * (width + EXTENT))
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {}

    def add(self, prefix, drain, gate, source, bulk, model, width, length,
            note=""):
        index = self.count.get(prefix, 0)
        self.count[prefix] = index + 1
        line = (f"X{prefix}_{index} {drain} {gate} {source} {bulk} {model} "
                f"w={fmt(width)} l={fmt(length)} {junction(width)}")
        if note and index == 0:
            line += f" $ {note}"
        self.lines.append(line)

    def label(self, text):
        if self.lines:
            self.lines.append("")
        self.lines.append(f"* {text}")

    def unit(self, prefix, drain, note=""):
        self.add(prefix, drain, "gate", "VSS", "VSS", NFET, UNIT_W, UNIT_L, note)

    def half_unit(self, prefix, drain, note=""):
        """Two units in series, about half a unit of current."""
        self.add(prefix, drain, "gate", f"{drain}_stack", "VSS", NFET, UNIT_W, UNIT_L, note)
        self.add(prefix, f"{drain}_stack", "gate", "VSS", "VSS", NFET, UNIT_W, UNIT_L)

    def steer(self, name, node, plus_gate, minus_gate, note="",
              width=SWITCH_W, length=SWITCH_L):
        self.add(f"SP{name}", "TRIMP", plus_gate, node, "VSS", NFET,
                 width, length, note)
        self.add(f"SN{name}", "TRIMN", minus_gate, node, "VSS", NFET,
                 width, length)

    def inverter(self, name, signal, note=""):
        out = f"{signal.lower()}_b"
        self.add(f"IP{name}", out, signal, "VDD", "VDD", PFET,
                 INVERTER_W, INVERTER_L, note)
        self.add(f"IN{name}", out, signal, "VSS", "VSS", NFET,
                 INVERTER_W, INVERTER_L)
        return out


def build():
    net = Netlist()

    # Copy NB and fold it through a PMOS mirror
    net.label("bias copy")
    net.add("C", "pgate", "NB", "VSS", "VSS", NFET, COPY_W, COPY_L,
            "same as the NB reference unit, 100 nA")
    for _ in range(MIRROR_UNITS):
        net.add("PD", "pgate", "pgate", "VDD", "VDD", PFET, MIRROR_W, MIRROR_L,
                f"{MIRROR_UNITS} to 1 mirror, 20 nA out, long for matching")
    net.add("PO", "gate", "pgate", "VDD", "VDD", PFET, MIRROR_W, MIRROR_L,
            "one mirror unit")

    # Split the folded current over a diode of unit devices
    net.label("unit gate reference")
    for _ in range(DIODE_UNITS):
        net.unit("R", "gate",
                 f"{DIODE_UNITS} units share 20 nA, so the LSB is 0.3 mV at 85 C; "
                 "cells gain 10 percent from their higher drain voltage")

    # Lay out the binary cells, annotating only the first
    for bit in reversed(range(BITS)):
        first = bit == BITS - 1
        net.label(f"bit {bit}")
        signal = f"D{bit}"
        complement = net.inverter(
            str(bit), signal, "long to cut leakage when hot" if first else "")
        # Each unit steers its own node, so that no bit node runs across the
        # array: the on switches put a node's wiring on TRIMP or TRIMN.
        for index in range(2 ** bit):
            net.unit(f"U{bit}", f"bit{bit}_{index}",
                     "weak inversion, 8 um2 for 3 percent matching"
                     if first else "")
        for index in range(2 ** bit):
            net.steer(str(bit), f"bit{bit}_{index}", signal, complement,
                      "a pair per unit keeps every unit's node alike, "
                      "small gate for low injection" if first else "")

    # Offset the trim by one unit and a half, the trial by half a unit more.
    # Each cell has a single path, because a cell split between TRIMP and TRIMN
    # would bridge the two load nodes of the OTA.
    net.label("fixed cells")
    net.unit("F", "fixed_cell", "one unit always into TRIMN")
    net.add("SF", "TRIMN", "VDD", "fixed_cell", "VSS", NFET, SWITCH_W, SWITCH_L,
            "as a bit switch")
    net.half_unit("FH", "fixed_half", "two units in series, 0.54 of a unit")
    net.add("SFH", "TRIMN", "VDD", "fixed_half", "VSS", NFET, SWITCH_W, SWITCH_L)

    net.label("half cell")
    complement = net.inverter("H", "HALF")
    net.half_unit("H", "half_cell", "as the fixed half, so the two cancel in run")
    net.steer("H", "half_cell", complement, "HALF",
              "into TRIMN for the trial, so it sits half an LSB below the code")

    net.label("dummy units around the array, every terminal on VSS")
    for _ in range(DUMMY_UNITS):
        net.add("DM", "VSS", "VSS", "VSS", "VSS", NFET, UNIT_W, UNIT_L)

    return net.lines


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    path = os.path.join(here, "dac.spice")
    body = build()
    header = [
        "* dac (generated by gen_dac.py)",
        ".subckt dac VDD VSS NB D5 D4 D3 D2 D1 D0 HALF TRIMP TRIMN",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(header + body + [".ends dac", ""]))
    devices = sum(1 for line in body if line.startswith("X"))
    print(f"wrote {path} with {devices} devices")


if __name__ == "__main__":
    main()
