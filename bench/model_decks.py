"""Unit and noise decks of the model bench"""
from pathlib import Path

MCU_BIAS = Path(__file__).resolve().with_name("mcu_bias.spice")

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
LVT = "sky130_fd_pr__pfet_01v8_lvt"
POLY = "sky130_fd_pr__res_xhigh_po"
LVT_UNIT = "w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58"
# a resistor unit is two parallel strips of the kit's 5.73 um width, as in ptat_res
POLY_UNIT = "w=5.73 l=207.91"
POLY_STRIPS = 2
STACK = 4

# emitter currents of the nominal pnp sweep, spanning a Q2 unit and Q1 over temperature and R corners
PNP_CURRENTS = [12e-9, 16e-9, 21e-9, 27e-9, 34e-9, 43e-9, 55e-9,
                0.3e-6, 0.4e-6, 0.52e-6, 0.66e-6, 0.84e-6, 1.07e-6, 1.35e-6]

# mid-point potentials of the two nominal resistor units, with 50 mV across each
POLY_MIDS = [0.30, 0.65]
POLY_DROP = 0.05


def pnp_unit(name, current):
    return [f"Ie{name} 0 E{name} DC {current!r}",
            f"Vb{name} B{name} 0 0",
            f"Vc{name} C{name} 0 0",
            f"XQ{name} C{name} B{name} E{name} {PNP}"]


def mirror_unit(name, gate, drain):
    nodes = ["VDD"] + [f"S{name}_{i}" for i in range(1, STACK)] + [f"D{name}"]
    lines = [f"XM{name}_{i} {nodes[i + 1]} {gate} {nodes[i]} VDD {LVT} {LVT_UNIT}"
             for i in range(STACK)]
    return lines + [f"Vd{name} D{name} 0 {drain!r}"]


def poly_unit(name, top, bottom):
    return [f"Vrt{name} RT{name} 0 {top!r}",
            f"Vrb{name} RB{name} 0 {bottom!r}",
            *(f"XR{name}_{strip} RT{name} RB{name} 0 {POLY} {POLY_UNIT}"
              for strip in range(1, POLY_STRIPS + 1))]


def ota_copy(name):
    """OTA with its DAC and bias, INP servoed at DC so that OUT sits at the loop's PG."""
    return [f"Xm{name} VDD VDD IBIAS{name} mcu_bias",
            f"Xb{name} VDD 0 IBIAS{name} VDD NB{name} bias",
            f"Xo{name} VDD 0 INP{name} CM OUT{name} NB{name} TP{name} TN{name} ota",
            f"Xd{name} VDD 0 NB{name} D5 D4 D3 D2 D1 D0 HALF TP{name} TN{name} dac",
            f"Bs{name} INP{name} 0 V=v(CM)-100*(v(OUT{name})-v(SET))"]


def logic_sources(vdd):
    return ([f"V{name.lower()} {name} 0 {vdd if name == 'D5' else 0}"
             for name in ("D5", "D4", "D3", "D2", "D1", "D0")] + ["Vhalf HALF 0 0"])


def nominal_deck(header, netlist, vdd):
    """One of each unit without mismatch, at levels that the bench sets by alter."""
    lines = ["* model unit runs, nominal",
             f".include {header}",
             f".include {netlist}",
             f".include {MCU_BIAS}",
             "",
             "* supply and the loop's levels, altered to each operating point",
             f"Vsup VDD 0 {vdd}",
             "Vtarget TARGET 0 0.75",
             "Vcm CM 0 0.67",
             "", "* pnp sweep"]
    for index, current in enumerate(PNP_CURRENTS):
        lines += pnp_unit(f"n{index}", current)

    # PG servoed so that the unit at VB's level carries the target current (in uA)
    lines += ["", "* mirror units at the levels of VB, VA and VOUT",
              f"Bpg PG 0 V={vdd}-0.8+1e7*(i(Vdref)-1e-6*v(TARGET))"]
    lines += mirror_unit("ref", "PG", 0.67)
    lines += mirror_unit("a", "PG", 0.67)
    lines += mirror_unit("k", "PG", 0.66)
    lines += ["Eset SET 0 PG 0 1"]

    lines += ["", "* resistor units"]
    for index, mid in enumerate(POLY_MIDS):
        lines += poly_unit(f"n{index}", mid + POLY_DROP / 2, mid - POLY_DROP / 2)

    lines += ["", "* leakage of an off pull-down on VA",
              "Vleak LEAK 0 0.6",
              "XMLEAK LEAK 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42"]

    lines += ["", "* OTA, DAC and bias", *logic_sources(vdd), *ota_copy("n")]
    lines += [".end", ""]
    return "\n".join(lines)


def mismatch_deck(header, netlist, vdd, seed, count, ota_count):
    """count units of each kind and ota_count OTA copies, every instance its own draw."""
    # The first seed option wins in ngspice, so this one stands ahead of the header's.
    lines = ["* model unit runs, mismatch",
             f".option seed={seed}",
             f".include {header}",
             f".include {netlist}",
             f".include {MCU_BIAS}",
             ".param MC_MM_SWITCH=1",
             "",
             f"Vsup VDD 0 {vdd}",
             "Vpg PG 0 1.0",
             "Vcm CM 0 0.67",
             "Eset SET 0 PG 0 1",
             ""]
    for index in range(count):
        lines += pnp_unit(f"m{index}", 31e-9)
    for index in range(count):
        lines += mirror_unit(f"m{index}", "PG", 0.67)
    mid = POLY_MIDS[0]
    for index in range(count):
        lines += poly_unit(f"m{index}", mid + POLY_DROP / 2, mid - POLY_DROP / 2)
    lines += logic_sources(vdd)
    for index in range(ota_count):
        lines += ota_copy(f"m{index}")
    lines += [".end", ""]
    return "\n".join(lines)


def noise_deck(header, netlist, root, vdd):
    """Whole analog loop in run, read through the closed sampling switch onto 5 pF."""
    logic = "\n".join(f"V{name.lower()} {name} 0 {vdd if name == 'D5' else 0}"
                      for name in ("D5", "D4", "D3", "D2", "D1", "D0", "HALF", "CAL",
                                   "PRESET", "CMPEN"))
    probe = "\n".join(f"XRPROBE{strip} PROBE 0 0 {POLY} {POLY_UNIT}"
                      for strip in range(1, POLY_STRIPS + 1))
    return f"""* model noise run
.include {header}
.include {netlist}
.include {root}/spice/tsense_analog.spice
.include {MCU_BIAS}

* supply, enable and bias as in use; the supply is the noise run's nominal input
Vsup VDD 0 DC {vdd} AC 1
Ven EN 0 {vdd}
Xmcu VDD VDD IBIAS mcu_bias

* run mode, at code 100000 until the bench sets the searched code
{logic}

X1 VDD 0 EN IBIAS VPTAT D5 D4 D3 D2 D1 D0 HALF CAL PRESET CMPEN COMP PG PG tsense_analog

* ADC switch held on and its 5 pF
XSN VPTAT VDD CS 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XSP VPTAT 0 CS VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XCS CS 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Thermal noise of R1 and R2, each a shorted resistor whose noise current a
* CCCS copies across the poly string. The poly body is a behavioural resistor and
* makes no noise in ngspice; these start at 1e15 ohm, silent, until the probe
* below shows that the kit's unit is silent.
Vmr1 NR1 0 0
Rnr1 NR1 0 1e15
Fr1 x1.vb x1.ve2 Vmr1 1
Vmr2 NR2 0 0
Rnr2 NR2 0 1e15
Fr2 VPTAT 0 Vmr2 1

* probe: one poly unit alone, driven by a current
Iprobe 0 PROBE DC 1u AC 1
{probe}

.nodeset v(PG)={vdd - 0.85:.3f} v(x1.va)=0.67 v(x1.vb)=0.67 v(VPTAT)=0.66
.end
"""
