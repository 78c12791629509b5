"""Write ptat_core.spice"""
from pathlib import Path

UNIT_WIDTH = 24
STACK = 4
COMPENSATION_UNITS = 10


def mirror_unit(name, drain, gate="PG"):
    junction = (f"ad={UNIT_WIDTH * 0.29:.2f} as={UNIT_WIDTH * 0.29:.2f} "
                f"pd={2 * (UNIT_WIDTH + 0.29):.2f} ps={2 * (UNIT_WIDTH + 0.29):.2f}")
    nodes = ["VDD"] + [f"{name}{i}" for i in range(1, STACK)] + [drain]
    return [f"XM{name}{i + 1} {nodes[i + 1]} {gate} {nodes[i]} VDD "
            f"sky130_fd_pr__pfet_01v8_lvt w={UNIT_WIDTH} l=20 {junction}"
            for i in range(STACK)]


def main():
    lines = [
        "* ptat_core",
        "* Written by gen_ptat_core.py; edit the script, not this file.",
        "* Each mirror unit is four series pfet_01v8_lvt of w 24, l 20 (effective l 80, 1920 um2).",
        "* The long unit runs near 0.3 V overdrive, so Vth mismatch enters the ratio at about 0.1 % a unit,",
        "* while PG stays near 0.66 V at ss, 1.62 V, -40 C.",
        ".subckt ptat_core VDD VSS PG VA VB VE2 VOUT",
        "",
        "* Q1, one unit, in the centre of the 5x5 array",
        "XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40",
        "",
        "* Q2, 24 units around Q1, each its own instance for its own mismatch draw",
    ]
    lines += [f"XQ2_{i:02d} VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40" for i in range(1, 25)]
    groups = [
        ("dummy unit, gate off", "D1", "VDD", "VDD"),
        ("mirror A, 0.75 uA into Q1", "A", "VA", "PG"),
        ("output mirror K, first unit", "K1", "VOUT", "PG"),
        ("mirror B, 0.75 uA into R1 and Q2", "B", "VB", "PG"),
        ("output mirror K, second and third units, K = 3 sets 2.25 uA into R2", "K2", "VOUT", "PG"),
        (None, "K3", "VOUT", "PG"),
        ("dummy unit, gate off", "D2", "VDD", "VDD"),
    ]
    for label, name, drain, gate in groups:
        if label:
            lines += ["", f"* {label}"]
        lines += mirror_unit(name, drain, gate)
    lines += ["", "* pnp dummies, the ring around the 5x5 array, every terminal on VSS"]
    lines += [f"XQD_{i:02d} VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40" for i in range(1, 25)]
    lines += ["", "* compensation on PG, lvt pmos in inversion, 30 pF in all",
              "* The long mirror units lag like a line above 50 kHz at ss and -40 C, so the",
              "* loop's unity gain is pulled down below them here."]
    lines += [f"XC{i + 1} VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 "
              "ad=26.1 as=26.1 pd=180.58 ps=180.58" for i in range(COMPENSATION_UNITS)]
    lines.append(".ends ptat_core")

    target = Path(__file__).with_name("ptat_core.spice")
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
