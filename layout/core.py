# Analog core layout
import argparse
import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_GDS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
OUTPUT = ROOT / "build/layout"
UNITS = OUTPUT / "units"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "urpm": (79, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                      snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, bottom, top, along="x"):
    """Stack vias from met1 or met2 up to met2 or met3 with minimum pads.

    The met1 pad is 0.32 um along `along` and 0.26 um across it, so that it fits
    between the kit devices' 0.23 um straps, where a square pad would come too close.
    """
    if bottom == "met1":
        across = (0.16, 0.13) if along == "x" else (0.13, 0.16)
        rect(cell, "met1", x - across[0], y - across[1], x + across[0], y + across[1])
        square(cell, "via1", x, y, 0.15)
    square(cell, "met2", x, y, 0.37 if top == "met3" else 0.32)
    if top == "met3":
        square(cell, "via2", x, y, 0.2)
        square(cell, "met3", x, y, 0.4)


def label(cell, layer, name, x, y):
    index = cell.layout().layer(*LAYERS[layer + ".label"])
    cell.shapes(index).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))


def import_cell(layout, path, source, name):
    """Copy one cell of a GDS file into layout under a new name.

    Its labels are dropped, because every copy of a kit cell would give its nets the same names.
    """
    library = db.Layout()
    library.read(str(path))
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(source))
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
            cell.shapes(index).erase(shape)
    return cell


def unit(layout, name):
    return import_cell(layout, UNITS / f"{name}.gds", name, name)


def make_units():
    """Generate the kit's devices with Magic into UNITS."""
    script = ROOT / "layout/devices.tcl"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    written = sum(line.startswith("unit ") for line in result.stdout.splitlines())
    if result.returncode != 0 or written == 0:
        raise RuntimeError(f"magic failed on {script}:\n{result.stdout}{result.stderr}")
    print(f"magic: {written} device units written to {UNITS.relative_to(ROOT)}", flush=True)


def tap_strip(cell, x1, y1, x2, y2, kind, contact_from=None):
    """Draw a 0.41 um substrate (kind p) or well (kind n) tap strapped in met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, "li", x1, y1, x2, y2)
    rect(cell, "met1", x1, y1, x2, y2)
    horizontal = (x2 - x1) > (y2 - y1)
    start = ((x1 if horizontal else y1) + 0.2) if contact_from is None else contact_from
    stop = (x2 if horizontal else y2) - 0.2
    middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    position = start
    while position + 0.17 <= stop:
        x, y = (position + 0.085, middle) if horizontal else (middle, position + 0.085)
        square(cell, "licon", x, y, 0.17)
        square(cell, "mcon", x, y, 0.17)
        position += 1.0


def assign_tracks(spans, pitch, gap=1.0):
    """Give each named span [left, right] a channel track so that spans on one track keep gap apart."""
    ends = []
    assigned = {}
    for name, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + gap <= left:
                ends[index] = right
                break
        else:
            index = len(ends)
            ends.append(right)
        assigned[name] = index
    return {name: -0.25 - index * pitch for name, index in assigned.items()}, len(ends)


# ptat_core
UNIT_ORDER = ["D1", "A", "K1", "B", "K2", "K3", "D2"]
DRAINS = {"D1": "VDD", "A": "VA", "K1": "VOUT", "B": "VB", "K2": "VOUT", "K3": "VOUT", "D2": "VDD"}
COLUMN_PITCH = 21.43
HALF_HEIGHT = 12.92
SOURCE = (-10.145, 9.0)
GATE = (0.0, 12.14)
DRAIN = (10.145, -9.0)
RING_BAR = (-12.77, -12.54)
CAP_HALF = (78.055, 13.595)
CAP_FINGERS = 36
CAP_FINGER_PITCH = 4.29
PNP_PITCH = 6.7
PNP_ARRAY = 5
EMITTER = 3.35
TRACK_PITCH = 1.0
MARGIN = 1.5


def row_order(row):
    middle = UNIT_ORDER[1:-1] if row % 2 == 0 else UNIT_ORDER[-2:0:-1]
    return [UNIT_ORDER[0]] + middle + [UNIT_ORDER[-1]]


def stub(cell, x, y_from, y_to, width=0.5):
    rect(cell, "met3", x - width / 2, y_from, x + width / 2, y_to)


def draw_ptat_core(layout):
    mirror = unit(layout, "ptat_mirror_unit")
    capacitor = unit(layout, "ptat_cap_unit")
    pnp = import_cell(layout, KIT_GDS, "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", "ptat_pnp_unit")
    top = layout.create_cell("ptat_core")

    column_x = [column * COLUMN_PITCH for column in range(len(UNIT_ORDER))]
    centre_x = column_x[3]
    left_x = column_x[0] - COLUMN_PITCH / 2 - 2.5
    right_x = centre_x + CAP_HALF[0] + 2.5

    # place the compensation device on top
    cap_y = 0.0
    place(top, capacitor, centre_x, cap_y)
    cursor = cap_y - CAP_HALF[1] - MARGIN

    # tie the capacitor's fingers and ring to VDD on a second-metal bar
    strip_x = [centre_x - CAP_HALF[0] + 0.835 + finger * CAP_FINGER_PITCH for finger in range(CAP_FINGERS + 1)]
    ring_x = [centre_x - CAP_HALF[0] + 0.265, centre_x + CAP_HALF[0] - 0.265]
    for x in strip_x + ring_x:
        via_stack(top, x, cap_y, "met1", "met2", along="y")
    rect(top, "met2", ring_x[0] - 0.3, cap_y - 0.3, right_x + 0.75, cap_y + 0.3)

    # join the capacitor's lower gate contacts on one first-metal bar
    gate_bar_y = cap_y - 12.82
    rect(top, "met1", strip_x[0] + 0.28, gate_bar_y - 0.115, strip_x[-1] - 0.28, gate_bar_y + 0.115)

    # top channel: PG above VDD
    pg_y = {"top": cursor - 0.25}
    vdd_top_y = cursor - 0.25 - TRACK_PITCH
    rect(top, "met2", left_x, pg_y["top"] - 0.25, column_x[-1] + 12, pg_y["top"] + 0.25)
    rect(top, "met2", column_x[0] - 12, vdd_top_y - 0.25, right_x + 0.75, vdd_top_y + 0.25)
    via_stack(top, right_x, vdd_top_y, "met1", "met2")
    for finger in range(1, CAP_FINGERS - 1, 5):
        x = strip_x[finger] + CAP_FINGER_PITCH / 2
        via_stack(top, x, gate_bar_y, "met1", "met3")
        stub(top, x, gate_bar_y, pg_y["top"])
        via_stack(top, x, pg_y["top"], "met2", "met3")
    cursor -= 2 * TRACK_PITCH + MARGIN
    print("ptat_core: capacitor placed and tied", flush=True)

    # mirror bank, four rows of one series device each
    row_y = []
    for row in range(4):
        y = cursor - HALF_HEIGHT
        row_y.append(y)
        order = row_order(row)
        for column, name in enumerate(order):
            place(top, mirror, column_x[column], y)
        rect(top, "met1", column_x[0] - 10.69, y + RING_BAR[0], right_x + 0.75, y + RING_BAR[1])
        ring_y = y + sum(RING_BAR) / 2

        # connect gates: dummies to VDD, the rest to PG
        for column, name in enumerate(order):
            x = column_x[column] + GATE[0]
            gate_y = y + GATE[1]
            via_stack(top, x, gate_y, "met1", "met3")
            if name.startswith("D"):
                target = vdd_top_y if row == 0 else row_y[row - 1] + sum(RING_BAR) / 2
                stub(top, x, gate_y, target)
                via_stack(top, x, target, "met1" if row else "met2", "met3")
            else:
                stub(top, x, gate_y, pg_y["top" if row == 0 else row])
                via_stack(top, x, pg_y["top" if row == 0 else row], "met2", "met3")

        # connect the first row's sources to VDD
        if row == 0:
            for column in range(len(UNIT_ORDER)):
                x = column_x[column] + SOURCE[0]
                via_stack(top, x, y + SOURCE[1], "met1", "met3", along="y")
                stub(top, x, y + SOURCE[1], vdd_top_y)
                via_stack(top, x, vdd_top_y, "met2", "met3")

        # channel below the row: inner nodes, or the outputs under the last row
        cursor = y - HALF_HEIGHT - MARGIN
        spans = {}
        ends = {}
        for column, name in enumerate(order):
            drain_x = column_x[column] + DRAIN[0]
            if row < 3:
                source_x = column_x[row_order(row + 1).index(name)] + SOURCE[0]
                spans[name] = (min(drain_x, source_x), max(drain_x, source_x))
                ends[name] = [(drain_x, y + DRAIN[1]), (source_x, None)]
            elif DRAINS[name] != "VDD":
                net = DRAINS[name]
                left, right = spans.get(net, (drain_x, drain_x))
                spans[net] = (min(left, drain_x), max(right, drain_x))
                ends.setdefault(net, []).append((drain_x, y + DRAIN[1]))
            else:
                via_stack(top, drain_x, y + DRAIN[1], "met1", "met3", along="y")
                stub(top, drain_x, y + DRAIN[1], ring_y)
                via_stack(top, drain_x, ring_y, "met1", "met3")
        if row < 3:
            spans["PG"] = (left_x, column_x[5] + GATE[0])
        else:
            spans["VA"] = (min(spans["VA"][0], centre_x), max(spans["VA"][1], centre_x))
            spans["VB"] = (spans["VB"][0] - 2, spans["VB"][1] + 2)
        offsets, count = assign_tracks(spans, TRACK_PITCH)
        track_y = {net: cursor + offset for net, offset in offsets.items()}
        for net, (left, right) in spans.items():
            rect(top, "met2", left - 0.3, track_y[net] - 0.25, right + 0.3, track_y[net] + 0.25)
        if row < 3:
            pg_y[row + 1] = track_y["PG"]
        next_top = cursor - count * TRACK_PITCH - MARGIN
        for net, points in ends.items():
            for x, end_y in points:
                if end_y is None:
                    end_y = next_top - HALF_HEIGHT + SOURCE[1]
                via_stack(top, x, end_y, "met1", "met3", along="y")
                stub(top, x, end_y, track_y[net])
                via_stack(top, x, track_y[net], "met2", "met3")
        cursor = next_top
        print(f"ptat_core: mirror row {row + 1} placed, {' '.join(order)}, {count} tracks below", flush=True)

    # tie the rows' rings and the top VDD track on a first-metal spine
    rect(top, "met1", right_x - 0.75, row_y[-1] + RING_BAR[0], right_x + 0.75, cap_y + 0.3)
    via_stack(top, right_x, cap_y, "met1", "met2")

    # join the PG tracks on a third-metal spine
    rect(top, "met3", left_x - 0.4, pg_y[3] - 0.3, left_x + 0.4, pg_y["top"] + 0.3)
    for y in pg_y.values():
        via_stack(top, left_x, y, "met2", "met3")

    # pnp array, Q1 in the centre, in a ring of dummy units
    side = PNP_ARRAY + 2
    grid_x = centre_x - side / 2 * PNP_PITCH
    grid_y = cursor - MARGIN - side * PNP_PITCH
    array_x, array_y = grid_x + PNP_PITCH, grid_y + PNP_PITCH
    for column in range(side):
        for row in range(side):
            place(top, pnp, grid_x + column * PNP_PITCH, grid_y + row * PNP_PITCH)

    # merge the collector taps into one grid
    span = PNP_ARRAY * PNP_PITCH
    grid_span = side * PNP_PITCH
    for boundary in range(1, side):
        offset = boundary * PNP_PITCH
        rect(top, "tap", grid_x + offset - 0.2, grid_y + 0.13, grid_x + offset + 0.2, grid_y + grid_span - 0.13)
        rect(top, "tap", grid_x + 0.13, grid_y + offset - 0.2, grid_x + grid_span - 0.13, grid_y + offset + 0.2)

    # tie bases and collectors to VSS on a first-metal grid
    for boundary in range(side + 1):
        x = grid_x + boundary * PNP_PITCH
        rect(top, "met1", x - 1.4, grid_y - 1.6, x + 1.4, grid_y + grid_span + 1.6)
        for row in range(side):
            base_y = grid_y + row * PNP_PITCH
            for step in range(10):
                y = base_y + 1.3 + step * 0.45
                for direction in (-1, 1):
                    if 0 <= (boundary if direction > 0 else boundary - 1) < side:
                        square(top, "mcon", x + direction * 0.3775, y, 0.17)
                        square(top, "mcon", x + direction * 1.125, y, 0.17)
    rect(top, "met1", grid_x - 1.4, grid_y - 1.6, grid_x + grid_span + 1.4, grid_y - 0.3)
    rect(top, "met1", grid_x - 1.4, grid_y + grid_span + 0.3, grid_x + grid_span + 1.4, grid_y + grid_span + 1.6)

    # strap each dummy's emitter across its cell onto the grid
    for column in range(side):
        for row in range(side):
            if 0 < column < side - 1 and 0 < row < side - 1:
                continue
            x = grid_x + column * PNP_PITCH
            y = grid_y + row * PNP_PITCH + EMITTER
            rect(top, "met1", x, y - 0.5, x + PNP_PITCH, y + 0.5)

    # emitters: Q1 to VA, the ring of Q2 to VE2
    ve2_x = (array_x - 2.5, array_x + span + 2.5)
    for row in range(5):
        y = array_y + row * PNP_PITCH + EMITTER
        xs = [array_x + column * PNP_PITCH + EMITTER for column in range(5)]
        for column, x in enumerate(xs):
            via_stack(top, x, y, "met1", "met3" if (column, row) == (2, 2) else "met2")
        if row == 2:
            rect(top, "met2", ve2_x[0], y - 0.3, xs[1] + 0.3, y + 0.3)
            rect(top, "met2", xs[3] - 0.3, y - 0.3, ve2_x[1], y + 0.3)
        else:
            rect(top, "met2", ve2_x[0], y - 0.3, ve2_x[1], y + 0.3)
        for x in ve2_x:
            via_stack(top, x, y, "met2", "met3")
    for x in ve2_x:
        rect(top, "met3", x - 0.4, array_y + EMITTER - 0.3, x + 0.4, array_y + 4 * PNP_PITCH + EMITTER + 0.3)
    q1_y = array_y + 2 * PNP_PITCH + EMITTER
    stub(top, centre_x, q1_y, track_y["VA"])
    via_stack(top, centre_x, track_y["VA"], "met2", "met3")
    print("ptat_core: pnp array placed and wired", flush=True)

    # ring the bank in substrate taps, the bottom side on the array's VSS bar
    left, right = centre_x - CAP_HALF[0] - 2.5, right_x + 2.75
    bottom, top_edge = grid_y + grid_span + 0.95, cap_y + CAP_HALF[1] + 2.5
    for y in (bottom, top_edge):
        tap_strip(top, left - 0.205, y - 0.205, right + 0.205, y + 0.205, "p")
    for x in (left, right):
        tap_strip(top, x - 0.205, bottom + 0.205, x + 0.205, top_edge - 0.205, "p")

    # label the ports
    label(top, "met1", "VDD", right_x, row_y[1])
    label(top, "met1", "VSS", array_x, array_y + span / 2)
    label(top, "met3", "PG", left_x, pg_y[2])
    label(top, "met2", "VA", spans["VA"][0], track_y["VA"])
    label(top, "met2", "VB", spans["VB"][0], track_y["VB"])
    label(top, "met2", "VOUT", spans["VOUT"][0], track_y["VOUT"])
    label(top, "met3", "VE2", ve2_x[0], array_y + EMITTER)
    return top


# ota
PAIR_PITCH = 3.0
TAIL_PITCH = 5.4
LOAD_PITCH = 2.4
MIRROR_PITCH = 3.3
BIAS_PITCH = 1.73
TRACK_STEP = 0.8

# Input pair fingers, A on INP and TRIMP, B on INN and TRIMN, D a dummy on VSS
PAIR_ORDER = "DABBAABBAD"

# Loads and their copies from the bottom up, each side's copies centred on its load,
# D a dummy on VDD
LOAD_ORDER = ["D", "SP", "SN", "SP", "LP", "LN", "SN", "SN", "SP", "D"]
LOAD_NETS = {
    "SP": ("PSRC", "TRIMP"), "SN": ("NSRC", "TRIMN"),
    "LP": ("TRIMP", "TRIMP"), "LN": ("TRIMN", "TRIMN"),
}

# Output mirror fingers, turned upright, M the diode on MIRN and S the sink, all gates on MIRN
MIRROR_ORDER = "MSSM"

# Cascode bias pmos, turned upright, left to right; each pair joins at the bottom
BIAS_ORDER = ["VCP", "VDD", "VDD", "VCN"]

# Vertical third-metal tracks between the nmos ring and the pmos well, left to right
TRACK_ORDER = ["MIRN", "OUT", "VCN", "VCP", "NSRC", "PSRC", "TRIMN", "TRIMP"]

UPRIGHT = 1


def place_upright(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(UPRIGHT, False, snap(x), snap(y))))


def draw_ota(layout):
    names = ("pair", "tail", "load", "pcas", "pbias", "sink", "ncas", "casd", "shift")
    units = {name: unit(layout, f"ota_{name}_unit") for name in names}
    cell = layout.create_cell("ota")

    # set out the floorplan
    rail = (0.3, 0.71)
    left_tap = 0.3
    inner_tap = 33.0
    ring_right = 48.2
    top_tap = 27.0
    tail_y = 2.1
    tail_x = [17.5 + TAIL_PITCH * (k - 2) for k in range(5)]
    bias_x = 36.0
    pair_y = 15.0
    pair_x = [4.0 + PAIR_PITCH * i for i in range(10)]
    active_x = pair_x[1:-1]
    mirror_y = 14.3
    vss_bar = mirror_y - 8.95
    sink_bar = mirror_y + 8.75
    mirror_x = [35.9 + MIRROR_PITCH * k for k in range(4)]
    small_y = 25.0
    shift_x, casd_x, ncas_x = 35.0, 39.0, 42.9
    load_x = 60.8
    load_y = [6.0 + LOAD_PITCH * k for k in range(10)]
    pcas_y = 2.2
    pcas_x = [load_x - 3.6, load_x - 1.2]
    bias_y = 17.5
    pbias_x = [load_x + 7.6 + BIAS_PITCH * k for k in range(4)]
    well = (load_x - 5.2, -0.7, pbias_x[-1] + 1.6, 29.3)
    first_track = load_x - 5.6 - TRACK_STEP * (len(TRACK_ORDER) - 1)
    tracks = {net: first_track + TRACK_STEP * k for k, net in enumerate(TRACK_ORDER)}
    landings = {net: [] for net in tracks}
    bus = {"INP": pair_y + 10.275, "INN": pair_y + 11.3, "TAIL": 9.0,
           "TRIMN": load_y[4] + 1.61, "TRIMP": load_y[6] + 1.61}

    def land(net, y, bottom="met1"):
        """Bring a stub at height y onto the net's track."""
        via_stack(cell, tracks[net], y, bottom, "met3")
        landings[net].append(y)

    def jumper(net, x, y):
        """Lift a terminal at (x, y) to second metal and run it onto the net's track."""
        via_stack(cell, x, y, "met1", "met2", along="y")
        rect(cell, "met2", tracks[net], y - 0.15, x, y + 0.15)
        land(net, y, bottom="met2")

    # ring the nmos devices with substrate taps, one more strip between the pair and the mirror
    tap_strip(cell, left_tap, rail[0], ring_right + 0.41, rail[1], "p")
    tap_strip(cell, left_tap, rail[0], left_tap + 0.41, top_tap + 0.41, "p", contact_from=1.0)
    tap_strip(cell, left_tap, top_tap, ring_right + 0.41, top_tap + 0.41, "p", contact_from=1.0)
    tap_strip(cell, inner_tap, 4.0, inner_tap + 0.41, top_tap + 0.41, "p")
    tap_strip(cell, ring_right, rail[0], ring_right + 0.41, top_tap, "p", contact_from=1.0)
    label(cell, "met1", "VSS", 10.0, 0.5)

    # draw the input pair with sources left, drains right and gates strapped on top
    # The units' own nsdm leaves 0.17 um gaps, under the 0.38 um spacing, so one box covers the row.
    rect(cell, "nsdm", pair_x[0] - 1.415, pair_y - 10.125, pair_x[-1] + 1.415, pair_y + 10.125)
    for x, side in zip(pair_x, PAIR_ORDER):
        place(cell, units["pair"], x, pair_y)
        if side == "D":
            # tie the dummy's gate, source and drain to the nearer tap
            rect(cell, "met1", x - 1.26, pair_y - 10.39, x + 1.26, pair_y - 10.16)
            rect(cell, "met1", x - 1.26, pair_y - 10.39, x - 1.03, pair_y - 10.0)
            rect(cell, "met1", x + 1.03, pair_y - 10.39, x + 1.26, pair_y - 10.0)
            if x < active_x[0]:
                rect(cell, "met1", left_tap + 0.41, pair_y - 0.15, x - 1.03, pair_y + 0.15)
            else:
                rect(cell, "met1", x + 1.03, pair_y - 0.15, inner_tap, pair_y + 0.15)
            continue
        via_stack(cell, x - 1.145, bus["TAIL"], "met1", "met2", along="y")
        via_stack(cell, x + 1.145, bus["TRIMP" if side == "A" else "TRIMN"], "met1", "met2", along="y")
        if side == "A":
            via_stack(cell, x, bus["INP"], "met1", "met2")
        else:
            rect(cell, "met1", x - 0.13, pair_y + 10.16, x + 0.13, bus["INN"] + 0.16)
            via_stack(cell, x, bus["INN"], "met1", "met2", along="y")

    # run the pair's buses in met2
    for net in ("INP", "INN"):
        rect(cell, "met2", active_x[0] - 1.0, bus[net] - 0.2, active_x[-1] + 1.0, bus[net] + 0.2)
        label(cell, "met2", net, active_x[0] - 0.8, bus[net])
    rect(cell, "met2", 1.1, bus["TAIL"] - 0.2, active_x[-1] - 0.9, bus["TAIL"] + 0.2)
    for net in ("TRIMP", "TRIMN"):
        rect(cell, "met2", active_x[0] + 0.9, bus[net] - 0.2, tracks[net] + 0.3, bus[net] + 0.2)
        land(net, bus[net], bottom="met2")
        label(cell, "met2", net, active_x[0] + 1.145, bus[net])

    # draw the tail and the pmos cascode bias sink, drains left, gates on NB, sources to the rail
    for x in tail_x + [bias_x]:
        place(cell, units["tail"], x, tail_y)
        via_stack(cell, x, tail_y - 0.775, "met1", "met2")
        rect(cell, "met1", x + 2.03, tail_y - 0.15, x + 2.9, tail_y + 0.15)
        rect(cell, "met1", x + 2.6, rail[0], x + 2.9, tail_y + 0.15)
        if x != bias_x:
            via_stack(cell, x - 2.145, tail_y, "met1", "met2", along="y")
    rect(cell, "met2", 1.1, tail_y - 0.2, tail_x[-1] - 1.9, tail_y + 0.2)
    rect(cell, "met2", 1.1, tail_y - 0.2, 1.5, bus["TAIL"] + 0.2)
    rect(cell, "met2", tail_x[0] - 0.3, tail_y - 0.975, bias_x + 0.3, tail_y - 0.575)
    label(cell, "met2", "NB", tail_x[0], tail_y - 0.775)
    jumper("VCP", bias_x - 2.145, tail_y + 0.1)
    print("ota: input pair and tail placed", flush=True)

    # draw the output mirror upright as M S S M, sources down to a VSS bar, gates joined
    for x, kind in zip(mirror_x, MIRROR_ORDER):
        place_upright(cell, units["sink"], x, mirror_y)
        rect(cell, "met1", x - 0.5, vss_bar - 0.15, x + 0.5, mirror_y - 8.03)
        if kind == "M":
            # tie the diode's drain to its inner gate strap
            inner = 1 if x == mirror_x[0] else -1
            rect(cell, "met1", x + inner * 0.9, mirror_y + 7.9, x + inner * 1.39, mirror_y + 8.26)
        else:
            rect(cell, "met1", x - 0.5, mirror_y + 8.03, x + 0.5, sink_bar + 0.15)
    rect(cell, "met1", inner_tap + 0.41, vss_bar - 0.15, mirror_x[-1] + 0.5, vss_bar + 0.15)
    for left, right in zip(mirror_x, mirror_x[1:]):
        rect(cell, "met1", left + 1.16, mirror_y - 7.98, right - 1.16, mirror_y + 7.98)
    mirn_x = (mirror_x[2] + mirror_x[3]) / 2
    jumper("MIRN", mirn_x, mirror_y - 4.3)

    # join the sinks' drains over the mirror
    rect(cell, "met1", mirror_x[1] - 0.5, sink_bar - 0.15, mirror_x[2] + 0.5, sink_bar + 0.15)

    # draw the nmos cascode and its bias diodes above the mirror
    place(cell, units["shift"], shift_x, small_y)
    place(cell, units["casd"], casd_x, small_y)
    place(cell, units["ncas"], ncas_x, small_y)
    rect(cell, "met1", inner_tap + 0.41, small_y - 0.15, shift_x - 1.03, small_y + 0.15)
    rect(cell, "met1", shift_x + 0.9, small_y + 0.9, shift_x + 1.26, small_y + 1.39)
    rect(cell, "met1", shift_x + 1.03, small_y - 0.15, casd_x - 1.53, small_y + 0.15)
    rect(cell, "met1", casd_x + 1.4, small_y + 0.1, casd_x + 1.76, small_y + 0.89)
    rect(cell, "met1", casd_x + 1.4, small_y + 0.66, ncas_x + 0.1, small_y + 0.89)
    rect(cell, "met1", ncas_x - 1.4, sink_bar - 0.15, ncas_x - 1.1, small_y + 0.15)
    rect(cell, "met1", ncas_x - 1.4, small_y - 0.15, ncas_x - 0.53, small_y + 0.15)
    jumper("VCN", casd_x, small_y - 0.485)
    jumper("OUT", ncas_x + 0.645, small_y + 0.3)
    print("ota: output mirror and nmos cascode placed", flush=True)

    # draw the lvt loads in one well with drains and gates left, sources right to VDD
    rect(cell, "nwell", *well)
    tap_strip(cell, load_x + 5.59, 4.8, load_x + 6.0, 28.2, "n")
    tap_strip(cell, load_x + 5.59, 28.2, pbias_x[-1] + 1.0, 28.61, "n")
    label(cell, "met1", "VDD", load_x + 5.795, 10.0)
    for y, name in zip(load_y, LOAD_ORDER):
        place(cell, units["load"], load_x, y)
        rect(cell, "met1", load_x + 4.53, y - 0.15, load_x + 5.59, y + 0.15)
        if name == "D":
            # tie the dummy's drain and gate to VDD
            rect(cell, "met1", load_x - 4.76, y + 0.5, load_x - 4.53, y + 0.935)
            rect(cell, "met1", load_x - 4.76, y + 0.705, load_x - 4.48, y + 0.935)
            rect(cell, "met1", load_x + 4.48, y + 0.705, load_x + 5.59, y + 0.935)
            continue
        drain, gate = LOAD_NETS[name]
        rect(cell, "met1", tracks[drain] - 0.16, y - 0.15, load_x - 4.53, y + 0.15)
        rect(cell, "met1", tracks[gate] - 0.16, y + 0.705, load_x - 4.48, y + 0.935)
        land(drain, y)
        land(gate, y + 0.82)

    # draw the pmos cascodes under the loads, gates joined on VCP
    rect(cell, "met1", tracks["VCP"] - 0.16, pcas_y + 2.205, pcas_x[-1] + 0.48, pcas_y + 2.435)
    land("VCP", pcas_y + 2.32)
    for x, (source, drain), (source_y, drain_y) in zip(
            pcas_x, (("PSRC", "OUT"), ("NSRC", "MIRN")), ((3.6, 2.9), (1.6, 1.0))):
        place(cell, units["pcas"], x, pcas_y)
        if x == pcas_x[0]:
            rect(cell, "met1", tracks[source] - 0.16, source_y - 0.15, x - 0.53, source_y + 0.15)
            land(source, source_y)
        else:
            jumper(source, x - 0.645, source_y)
        jumper(drain, x + 0.645, drain_y)

    # draw the cascode bias pmos upright, gates joined, pairs linked at the bottom
    for x, top in zip(pbias_x, BIAS_ORDER):
        place_upright(cell, units["pbias"], x, bias_y)
        if top == "VDD":
            rect(cell, "met1", x - 0.14, bias_y + 8.53, x + 0.14, 28.4)
        elif top == "VCP":
            rect(cell, "met1", x - 0.21, bias_y + 8.3, x + 0.645, bias_y + 8.76)
        else:
            rect(cell, "met1", x - 0.14, bias_y + 8.53, x + 0.14, bias_y + 9.45)
            jumper("VCN", x, bias_y + 9.3)
        rect(cell, "met1", x - 0.14, bias_y - 9.74, x + 0.14, bias_y - 8.53)
    for left, right in zip(pbias_x, pbias_x[1:]):
        rect(cell, "met1", left + 0.415, bias_y - 8.48, right - 0.415, bias_y + 8.48)
    for left, right in (pbias_x[0:2], pbias_x[2:4]):
        rect(cell, "met1", left - 0.14, bias_y - 9.74, right + 0.14, bias_y - 9.44)
    jumper("VCP", (pbias_x[0] + pbias_x[1]) / 2, bias_y - 2.7)
    print("ota: loads, pmos cascodes and their bias placed", flush=True)

    # run the vertical tracks in met3 over their landings
    for net, x in tracks.items():
        rect(cell, "met3", x - 0.2, min(landings[net]) - 0.2, x + 0.2, max(landings[net]) + 0.2)
    label(cell, "met3", "OUT", tracks["OUT"], 10.0)
    print(f"ota: {cell.child_instances()} device units placed", flush=True)
    return cell


# ptat_res
STRIP_PITCH = 6.21
STRIP_HALF = (2.865, 106.035)
PAD_Y = (103.93, 105.975)
LINK_TRACKS = (104.45, 105.45)
TAP_GAP = 0.5

# Units left to right, A of R1 and B of R2; each unit is two strips side by side,
# and a dummy strip on VSS closes each end of the row
RES_ORDER = "BBABBABBABB"


def draw_ptat_res(layout):
    strip = unit(layout, "ptat_res_strip_unit")
    cell = layout.create_cell("ptat_res")
    strips = 2 * len(RES_ORDER) + 2
    strip_x = [index * STRIP_PITCH for index in range(strips)]
    unit_x = [(strip_x[1 + 2 * k] + strip_x[2 + 2 * k]) / 2 for k in range(len(RES_ORDER))]

    # place the strips in one row, all upright
    for x in strip_x:
        place(cell, strip, x, 0.0)

    # ring the row in substrate taps
    half_x, half_y = STRIP_HALF
    left = strip_x[0] - half_x - TAP_GAP - 0.41
    right = strip_x[-1] + half_x + TAP_GAP + 0.41
    bottom = -half_y - TAP_GAP - 0.41
    top = half_y + TAP_GAP + 0.41
    tap_strip(cell, left, bottom, right, bottom + 0.41, "p")
    tap_strip(cell, left, top - 0.41, right, top, "p")
    tap_strip(cell, left, bottom + 0.41, left + 0.41, top - 0.41, "p")
    tap_strip(cell, right - 0.41, bottom + 0.41, right, top - 0.41, "p")

    # cover the gaps between the strips' implants, which are narrower than their spacing rules
    rect(cell, "urpm", strip_x[0] - 3.065, -106.235, strip_x[-1] + 3.065, 106.235)
    rect(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    def pad(index, end):
        """Return the met1 end pad of a strip as x1, y1, x2, y2; end is 1 at the top, -1 at the bottom."""
        x = strip_x[index]
        return x - 2.845, end * PAD_Y[0], x + 2.845, end * PAD_Y[1]

    def join(first, last, end):
        """Join the end pads of strips first to last in met1."""
        x1, y1, _, y2 = pad(first, end)
        _, _, x2, _ = pad(last, end)
        rect(cell, "met1", x1, y1, x2, y2)

    def link(first, second, end, track):
        """Run a met2 track between the end pads of two units."""
        y = end * LINK_TRACKS[track]
        x1, x2 = unit_x[first], unit_x[second]
        for x in (x1, x2):
            via_stack(cell, x, y, "met1", "met2")
        rect(cell, "met2", x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)

    # tie the dummies' ends to the side taps
    for index, edge in ((0, left), (strips - 1, right)):
        for end in (1, -1):
            x1, y1, x2, y2 = pad(index, end)
            rect(cell, "met1", min(edge, x1), y1, max(edge, x2), y2)

    # pair each unit's strips at both ends
    for k in range(len(RES_ORDER)):
        for end in (1, -1):
            join(1 + 2 * k, 2 + 2 * k, end)

    # chain each resistor's units in series, ends alternating bottom and top
    chains = {name: [k for k, kind in enumerate(RES_ORDER) if kind == name] for name in "AB"}
    for name, chain in chains.items():
        for step, (first, second) in enumerate(zip(chain, chain[1:])):
            end = -1 if step % 2 == 0 else 1
            if second == first + 1:
                join(1 + 2 * first, 2 + 2 * second, end)
            else:
                link(first, second, end, 0 if name == "B" else 1)
    print(f"ptat_res: {strips} strips placed, units {RES_ORDER}", flush=True)

    # take R2's far end to the top tap and label the ports
    last = chains["B"][-1]
    end = 1 if len(chains["B"]) % 2 == 0 else -1
    x1, y1, x2, y2 = pad(2 + 2 * last, end)
    rect(cell, "met1", x2 - 1.0, y1, x2, top if end > 0 else bottom)
    label(cell, "met1", "VOUT", unit_x[chains["B"][0]], (PAD_Y[0] + PAD_Y[1]) / 2)
    label(cell, "met1", "VB", unit_x[chains["A"][0]], (PAD_Y[0] + PAD_Y[1]) / 2)
    end = 1 if len(chains["A"]) % 2 == 0 else -1
    label(cell, "met1", "VE2", unit_x[chains["A"][-1]], end * (PAD_Y[0] + PAD_Y[1]) / 2)
    label(cell, "met1", "VSS", left + 0.205, 0.0)
    return cell


# dac
# Unit places of the array, top row first. Digits are the bits' units, R the
# reference diode, X a dummy, F the fixed unit, H and h the half cell's switched
# and lower units, Q and q the same for the fixed half. Every group is point
# symmetric about the centre, except D0 and F, which mirror each other.
DAC_ARRAY = [
    "XR5R4R4R5R54R5335R45",
    "R54R55R45R5R354453R5",
    "R521qh025RR52FHQ125R",
    "5R354453R5R54R55R45R",
    "54R5335R45R5R4R4R5RX",
]
DAC_MIRROR = {"0": "F", "F": "0"}

# The units stand upright, a place to a column, and rows alternate drain up and drain
# down. Each unit's plus switch sits at its drain end and its minus switch at its source
# end, so that TRIMP runs only in the gaps where two rows' drains face each other and
# TRIMN only in the gaps between their sources, beside the tap strips. A met3 line over
# the unit joins its drain to the minus switch. Places are given with the drain up and
# mirrored for a row with the drain down.
PLACE_PITCH = 2.85
BAND_PITCH = 14.2
GATE_STRIP_X = -0.62
DRAIN_PIN = (0.5, 4.145)
STACK_PIN = (-0.2, -4.145)
PLUS_SWITCH = (-0.62, 5.15)
PLUS_GATE_PIN = (-0.95, 5.15)
PLUS_DRAIN = (-0.44, 5.545)
MINUS_SWITCH = (0.87, -6.2)
MINUS_GATE_PIN = (1.2, -6.2)
MINUS_SOURCE = (0.5, -5.805)
MINUS_DRAIN = (0.715, -6.595)
BUS_WIDTH = 0.3
TAP_EDGE = 4.795

# Channel tracks over a row's units, then below their sources, drain up
BODY_TRACKS = [3.5 - 0.5 * index for index in range(15)]
SOURCE_TRACKS = [-4.75, -5.25]
LOGIC_TRACK_PITCH = 0.5
CHANNEL_MARGIN = 0.55
SPINE_PITCH = 0.8
TRIM_CLEARANCE = 2.5
GATE_SPINE_CLEARANCE = 1.5
SHIELD = "shield"
INVERTER_PITCH = 2.0
INVERTERS = ["D5", "D4", "D3", "D2", "D1", "D0", "HALF"]
DAC_MIRROR_STEP = 9.25
DAC_MIRROR_ORDER = ["PD", "PD", "PO", "PD", "PD", "PD"]

# Instance turns for the unit and the two switches, drain up and drain down
UNIT_TURN = {1: (1, False), -1: (3, True)}
PLUS_TURN = {1: (1, False), -1: (3, True)}
MINUS_TURN = {1: (3, False), -1: (1, True)}


def complement(signal):
    return f"{signal.lower()}_b"


def dac_cell_plan(kind):
    """Return the switch gates (plus, minus) and the pins (net, place) of one array place."""
    if kind.isdigit():
        signal = f"D{kind}"
        return (signal, complement(signal)), [
            ("gate", None), (signal, PLUS_GATE_PIN), (complement(signal), MINUS_GATE_PIN)]
    if kind == "R":
        return (None, None), [("gate", None)]
    if kind == "F":
        return (None, "VDD"), [("gate", None), ("VDD", MINUS_GATE_PIN)]
    if kind == "Q":
        return (None, "VDD"), [("gate", None), ("VDD", MINUS_GATE_PIN),
                               ("fixed_half_stack", STACK_PIN)]
    if kind == "H":
        return ("half_b", "HALF"), [("gate", None), ("half_b", PLUS_GATE_PIN),
                                    ("HALF", MINUS_GATE_PIN), ("half_cell_stack", STACK_PIN)]
    if kind == "h":
        return (None, None), [("gate", None), ("half_cell_stack", DRAIN_PIN)]
    if kind == "q":
        return (None, None), [("gate", None), ("fixed_half_stack", DRAIN_PIN)]
    return (None, None), []


def check_dac_array():
    """Check the point symmetry of the array and report each group's centroid."""
    rows, columns = len(DAC_ARRAY), len(DAC_ARRAY[0])
    pairs = {"H": "H", "h": "H", "Q": "Q", "q": "Q"}
    places = {}
    for row, line in enumerate(DAC_ARRAY):
        for column, kind in enumerate(line):
            partner = DAC_ARRAY[rows - 1 - row][columns - 1 - column]
            if pairs.get(partner, DAC_MIRROR.get(partner, partner)) != pairs.get(kind, kind):
                raise ValueError(f"dac: place {row},{column} ({kind}) mirrors {partner}")
            places.setdefault(pairs.get(kind, kind), []).append((row, column))
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for kind in sorted(places):
        spots = places[kind]
        row = sum(spot[0] for spot in spots) / len(spots) - centre[0]
        column = sum(spot[1] for spot in spots) / len(spots) - centre[1]
        print(f"dac: group {kind}, {len(spots)} units, centroid off by {row:+.2f} rows {column:+.2f} columns",
              flush=True)


def oriented(cell, layer, x, y, side, x1, y1, x2, y2):
    """Draw a box given for a drain-up place, mirrored when side is -1."""
    rect(cell, layer, x + x1, y + side * y1, x + x2, y + side * y2)


def draw_dac_place(cell, units, x, y, side, kind):
    """Draw the unit of one place and its switches, with their links to the trim buses."""
    turn, mirror = UNIT_TURN[side]
    cell.insert(db.DCellInstArray(units["unit"].cell_index(),
                                  db.DTrans(turn, mirror, snap(x), snap(y))))

    # tie the source down to its tap unless it tops a stack
    if kind not in "HQ":
        oriented(cell, "met1", x, y, side, -0.345, -4.03, 0.655, -4.7)
    if kind == "X":
        oriented(cell, "met1", x, y, side, -0.735, -4.26, -0.2, -3.9)
    if kind in "XR":
        oriented(cell, "met1", x, y, side, -0.735, 3.9, -0.2, 4.26)
    plus, minus = dac_cell_plan(kind)[0]

    # plus switch on the drain, its drain up to TRIMP in the middle of the gap
    if plus:
        oriented(cell, "met1", x, y, side, -0.345, 4.03, 0.655, PLUS_SWITCH[1] - 0.28)
        oriented(cell, "met1", x, y, side, -0.675, PLUS_SWITCH[1] - 0.51, 0.655, PLUS_SWITCH[1] - 0.28)
        # The switch's own nsdm stands 0.07 um from the unit's, under the 0.38 um spacing, so one box covers both.
        oriented(cell, "nsdm", x, y, side, -0.8, 4.3, 0.78, PLUS_SWITCH[1] + 0.665)
        turn, mirror = PLUS_TURN[side]
        cell.insert(db.DCellInstArray(units["switch"].cell_index(),
                                      db.DTrans(turn, mirror, snap(x + PLUS_SWITCH[0]),
                                                snap(y + side * PLUS_SWITCH[1]))))
        oriented(cell, "met1", x, y, side, PLUS_DRAIN[0] - 0.115, PLUS_DRAIN[1], PLUS_DRAIN[0] + 0.115,
                 BAND_PITCH / 2)
        via_stack(cell, x + PLUS_DRAIN[0], y + side * BAND_PITCH / 2, "met1", "met3")

    # minus switch below the source tap, its source on the drain's line, its drain down to TRIMN
    if minus:
        turn, mirror = MINUS_TURN[side]
        cell.insert(db.DCellInstArray(units["switch"].cell_index(),
                                      db.DTrans(turn, mirror, snap(x + MINUS_SWITCH[0]),
                                                snap(y + side * MINUS_SWITCH[1]))))
        for pin_y in (DRAIN_PIN[1], MINUS_SOURCE[1]):
            via_stack(cell, x + DRAIN_PIN[0], y + side * pin_y, "met1", "met3", along="y")
        stub(cell, x + DRAIN_PIN[0], y + side * DRAIN_PIN[1], y + side * MINUS_SOURCE[1], width=0.3)
        oriented(cell, "met1", x, y, side, MINUS_DRAIN[0] - 0.115, MINUS_DRAIN[1], MINUS_DRAIN[0] + 0.115,
                 -BAND_PITCH / 2)
        via_stack(cell, x + MINUS_DRAIN[0], y - side * BAND_PITCH / 2, "met1", "met3")


def draw_dac_buses(cell, lower, upper, columns, spine_x):
    """Run the gap's trim bus from its switches' links to its spine and return the net and height."""
    net = "TRIMP" if lower["side"] == 1 else "TRIMN"
    bus_y = lower["y"] + BAND_PITCH / 2
    reach = []
    for band in (lower, upper):
        line = band.get("line", "X" * (columns - 2))
        for column, kind in enumerate("X" + line + "X"):
            plus, minus = dac_cell_plan(kind)[0]
            if net == "TRIMP" and plus and band["side"] * (bus_y - band["y"]) > 0:
                reach.append(column * PLACE_PITCH + PLUS_DRAIN[0])
            if net == "TRIMN" and minus and band["side"] * (bus_y - band["y"]) < 0:
                reach.append(column * PLACE_PITCH + MINUS_DRAIN[0])
    if not reach:
        return None, bus_y
    half = BUS_WIDTH / 2
    left, right = (min(reach) - 0.2, spine_x[net] + half) if net == "TRIMP" else (spine_x[net] - half, max(reach) + 0.2)
    rect(cell, "met3", left, bus_y - half, right, bus_y + half)
    return net, bus_y


def draw_dac(layout):
    units = {name: unit(layout, f"dac_{name}_unit") for name in ("switch", "invn", "invp", "mirror", "copy")}
    units["unit"] = unit(layout, "dac_unit")
    cell = layout.create_cell("dac")
    check_dac_array()
    rows, columns = len(DAC_ARRAY), len(DAC_ARRAY[0]) + 2
    last_x = (columns - 1) * PLACE_PITCH
    left_tap, right_tap = -1.8, last_x + 1.39
    spine_x = {"TRIMN": left_tap - 0.8, "TRIMP": right_tap + 1.21}

    # rows from the bottom: dummy row, the array's rows, dummy row; drains of rows 0 and 1 face each other
    bands = [{"kind": "dummy", "side": -1, "pins": []}]
    for row in range(rows):
        bands.append({"kind": "array", "line": DAC_ARRAY[rows - 1 - row], "side": 1 if row % 2 == 0 else -1,
                      "pins": []})
    bands.append({"kind": "dummy", "side": -1, "pins": []})
    for index, band in enumerate(bands):
        band["y"] = index * BAND_PITCH

    # collect each row's pins onto its own tracks
    for band in bands:
        for column, kind in enumerate(band.get("line", "")):
            x = (column + 1) * PLACE_PITCH
            for net, pin in dac_cell_plan(kind)[1]:
                if pin is None:
                    band["pins"].append((net, x + GATE_STRIP_X, None))
                else:
                    band["pins"].append((net, x + pin[0], band["y"] + band["side"] * pin[1]))

    # logic band above the top tap strip: inverters, then the bias copy and its mirror
    inverter_x = [2.0 + INVERTER_PITCH * k for k in range(len(INVERTERS))]
    bias_x0 = inverter_x[-1] + 2.6
    mirror_x = [bias_x0 + 5.67 + DAC_MIRROR_STEP * k for k in range(len(DAC_MIRROR_ORDER))]
    copy_x = mirror_x[0] + 2.0
    copy_y, mirror_y = 1.2, 3.6
    logic_pins = []
    for x, signal in zip(inverter_x, INVERTERS):
        logic_pins.append((signal, x - 0.3, 1.65))
        logic_pins.append((complement(signal), x + 0.545, 0.8))
    logic_pins.append(("VDD", 0.6, 3.2))
    logic_pins.append(("NB", copy_x, copy_y - 0.62))
    output_x = mirror_x[DAC_MIRROR_ORDER.index("PO")] + 4.145
    logic_pins.append(("gate", output_x, mirror_y))
    channels = [band["pins"] for band in bands] + [logic_pins]
    logic_channel = len(channels) - 1

    # give nets in more than one channel a spine on the left, clear of TRIMN's
    channels_of = {}
    for channel, pins in enumerate(channels):
        for net, _, _ in pins:
            channels_of.setdefault(net, set()).add(channel)
    spine_nets = {net: (min(found), max(found)) for net, found in channels_of.items() if len(found) > 1}
    spine_index, spine_count = assign_tracks({net: span for net, span in spine_nets.items() if net != "gate"},
                                             1.0, gap=0.5)
    spine_x.update({net: spine_x["TRIMN"] - TRIM_CLEARANCE + (offset + 0.25) * SPINE_PITCH
                    for net, offset in spine_index.items()})

    # The units' gate line is kept apart from the switch lines, whose edges would kick it. Its
    # spine stands alone beyond TRIMP's, and in every row a grounded track shields its track.
    spine_x["gate"] = spine_x["TRIMP"] + GATE_SPINE_CLEARANCE

    # assign each channel's tracks from its pins to the spines
    tracks = []
    limit = len(BODY_TRACKS) + len(SOURCE_TRACKS)
    for channel, pins in enumerate(channels):
        spans, ends = {}, {}
        for net, x, y in pins:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
            if channel != logic_channel and y is not None:
                ends.setdefault(net, set()).add((y - bands[channel]["y"]) * bands[channel]["side"] > 0)
        for net in spans:
            if net in spine_x:
                left, right = spans[net]
                spans[net] = (min(left, spine_x[net]), max(right, spine_x[net]))
        if channel == logic_channel:
            offsets, count = assign_tracks(spans, 1.0, gap=0.8)
            tracks.append(({net: round(-(offset + 0.25)) for net, offset in offsets.items()}, spans, count))
            continue
        # Nets from the drain end take the tracks nearest it and nets from the source end the
        # tracks nearest theirs, so that the stubs beside each unit's met3 line stay short.
        drain_end = sorted(net for net, found in ends.items() if found == {True})
        source_end = sorted(net for net, found in ends.items() if found == {False})
        both = sorted(net for net, found in ends.items() if len(found) == 2)
        if "gate" in spans:
            spans[SHIELD] = (left_tap + 0.2, spans["gate"][1])
        order = (["gate", SHIELD] if "gate" in spans else []) + drain_end + both
        if len(order) + len(source_end) > limit:
            raise ValueError(f"dac: a row needs more than {limit} tracks")
        indices = {net: index for index, net in enumerate(order)}
        indices.update({net: limit - 1 - index for index, net in enumerate(reversed(source_end))})
        tracks.append((indices, spans, len(indices)))
    print(f"dac: {len(bands)} rows, tracks per row {' '.join(str(count) for _, _, count in tracks[:logic_channel])}",
          flush=True)

    # place the logic band above the top tap strip and its channel
    top_tap = bands[-1]["y"] + TAP_EDGE
    logic_count = tracks[logic_channel][2]
    logic_base = top_tap + 0.205 + CHANNEL_MARGIN
    y0 = logic_base + max(logic_count - 1, 0) * LOGIC_TRACK_PITCH + CHANNEL_MARGIN + 0.3

    # draw the tracks
    track_y = {}
    for channel, (indices, spans, count) in enumerate(tracks):
        for net, index in indices.items():
            if channel == logic_channel:
                y = logic_base + index * LOGIC_TRACK_PITCH
            else:
                band = bands[channel]
                y = band["y"] + band["side"] * (BODY_TRACKS + SOURCE_TRACKS)[index]
            track_y[channel, net] = y
            left, right = spans[net]
            rect(cell, "met2", left - 0.3, y - 0.15, right + 0.3, y + 0.15)
            if net == SHIELD:
                via_stack(cell, left, y, "met1", "met2")

    # draw the places, dummies at both ends of every row
    for band in bands:
        line = band.get("line", "X" * (columns - 2))
        for column, kind in enumerate("X" + line + "X"):
            draw_dac_place(cell, units, column * PLACE_PITCH, band["y"], band["side"], kind)
    print(f"dac: {rows} x {columns - 2} array placed with its dummy ring", flush=True)

    # run the trim buses through the gaps and join them on their spines
    bus_y = {"TRIMP": [], "TRIMN": []}
    for lower, upper in zip(bands, bands[1:]):
        net, y = draw_dac_buses(cell, lower, upper, columns, spine_x)
        if net:
            bus_y[net].append(y)
    for net in ("TRIMP", "TRIMN"):
        x, half = spine_x[net], BUS_WIDTH / 2
        rect(cell, "met3", x - half, min(bus_y[net]) - half, x + half, max(bus_y[net]) + half)
        label(cell, "met3", net, x, max(bus_y[net]))
    print(f"dac: TRIMP in {len(bus_y['TRIMP'])} drain gaps, TRIMN in {len(bus_y['TRIMN'])} source gaps", flush=True)

    # run a substrate tap strip at every row's sources and one below the array, and close the ring
    tap_y = sorted([bands[0]["y"] - TAP_EDGE] + [band["y"] - band["side"] * TAP_EDGE for band in bands])
    for y in tap_y:
        tap_strip(cell, left_tap + 0.41, y - 0.205, right_tap, y + 0.205, "p")
    for x in (left_tap, right_tap):
        tap_strip(cell, x, tap_y[0] - 0.205, x + 0.41, tap_y[-1] + 0.205, "p")
    label(cell, "met1", "VSS", left_tap + 0.2, bands[1]["y"])

    # draw the logic band and join its tap to the ring
    draw_dac_logic(cell, units, y0, inverter_x, bias_x0, mirror_x, copy_x, copy_y, mirror_y)
    rect(cell, "met1", left_tap, tap_y[-1], left_tap + 0.41, y0 + 0.205)
    rect(cell, "met1", left_tap, y0 - 0.205, 0.41, y0 + 0.205)

    # bring every pin onto its channel track; gates land straight on their strips
    for channel, pins in enumerate(channels):
        for net, x, y in pins:
            track = track_y[channel, net]
            if y is None:
                via_stack(cell, x, track, "met1", "met2", along="y")
                continue
            if channel == logic_channel:
                y += y0
            via_stack(cell, x, y, "met1", "met3", along="y")
            stub(cell, x, y, track, width=0.4)
            via_stack(cell, x, track, "met2", "met3")

    # join each net's tracks on its spine
    for net in spine_nets:
        x = spine_x[net]
        ys = [y for (channel, name), y in track_y.items() if name == net]
        rect(cell, "met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            via_stack(cell, x, y, "met2", "met3")
        if net in INVERTERS:
            label(cell, "met3", net, x, max(ys))
    label(cell, "met3", "NB", copy_x, y0 + copy_y - 0.62)
    print(f"dac: {spine_count} spines on the left", flush=True)
    return cell


def draw_dac_logic(cell, units, y0, inverter_x, bias_x0, mirror_x, copy_x, copy_y, mirror_y):
    """Draw the inverters and the bias copy above the array, with their taps and wells."""
    last = mirror_x[-1] + 4.47
    tap_strip(cell, 0, y0 - 0.205, last, y0 + 0.205, "p")
    well_top = y0 + 3.6
    rect(cell, "nwell", inverter_x[0] - 2.2, y0 + 1.6, bias_x0 + 1.2, well_top)
    rect(cell, "nwell", bias_x0, y0 + mirror_y - 1.32, last + 0.2, y0 + mirror_y + 2.2)
    tap_strip(cell, inverter_x[0] - 1.8, y0 + 3.0, bias_x0 + 0.61, y0 + 3.41, "n")
    tap_strip(cell, bias_x0 + 0.2, y0 + 3.41, bias_x0 + 0.61, y0 + mirror_y + 1.6, "n")
    tap_strip(cell, bias_x0 + 0.2, y0 + mirror_y + 1.6, last, y0 + mirror_y + 2.01, "n")
    label(cell, "met1", "VDD", bias_x0 + 0.4, y0 + 3.2)

    # inverters: nmos below, pmos flipped above, gates and drains joined
    # The units' own implants leave gaps under the 0.38 um spacing, so one box covers each row.
    rect(cell, "nsdm", inverter_x[0] - 0.815, y0 + 0.51, inverter_x[-1] + 0.815, y0 + 1.18)
    rect(cell, "psdm", inverter_x[0] - 0.815, y0 + 2.145, inverter_x[-1] + 0.815, y0 + 2.815)
    for x in inverter_x:
        place(cell, units["invn"], x, y0 + 1.0)
        cell.insert(db.DCellInstArray(units["invp"].cell_index(),
                                      db.DTrans(0, True, snap(x), snap(y0 + 2.3))))
        rect(cell, "met1", x - 0.38, y0 + 1.215, x + 0.38, y0 + 2.065)
        rect(cell, "met1", x + 0.53, y0 + 0.64, x + 0.76, y0 + 2.33)
        # The two gate contacts' npc come closer than 0.27 um, so one box covers both.
        rect(cell, "npc", x - 0.355, y0 + 1.145, x + 0.355, y0 + 2.135)
        rect(cell, "met1", x - 0.66, y0, x - 0.43, y0 + 0.7)
        rect(cell, "met1", x - 0.66, y0 + 2.3, x - 0.43, y0 + 3.2)
    print(f"dac: {len(inverter_x)} inverters placed", flush=True)

    # mirror: pmos flipped so their gates meet on one bar below, diodes into it
    rect(cell, "psdm", mirror_x[0] - 4.415, y0 + mirror_y - 0.945, mirror_x[-1] + 4.415, y0 + mirror_y + 1.305)
    bar_y = y0 + mirror_y - 1.14
    rect(cell, "met1", mirror_x[0] - 3.98, bar_y - 0.115, mirror_x[-1] + 4.26, bar_y + 0.115)
    for x, name in zip(mirror_x, DAC_MIRROR_ORDER):
        cell.insert(db.DCellInstArray(units["mirror"].cell_index(),
                                      db.DTrans(0, True, snap(x), snap(y0 + mirror_y))))
        rect(cell, "met1", x - 4.26, y0 + mirror_y + 1.0, x - 4.03, y0 + mirror_y + 1.8)
        if name == "PD":
            rect(cell, "met1", x + 4.03, bar_y, x + 4.26, y0 + mirror_y - 0.7)

    # copy of NB, flipped, its drain up to the bar and its source out to the tap
    cell.insert(db.DCellInstArray(units["copy"].cell_index(),
                                  db.DTrans(0, True, snap(copy_x), snap(y0 + copy_y))))
    rect(cell, "met1", copy_x + 2.03, y0 + copy_y, copy_x + 2.26, bar_y)
    rect(cell, "met1", copy_x - 2.7, y0 + copy_y - 0.15, copy_x - 2.03, y0 + copy_y + 0.15)
    rect(cell, "met1", copy_x - 2.7, y0, copy_x - 2.4, y0 + copy_y + 0.15)
    print("dac: bias copy and 5 to 1 mirror placed", flush=True)


# compact cells
# A compact cell is a pmos row over an nmos row, set out in columns that each hold devices
# of one row or of both. Drains and sources run in first metal to second-metal tracks in
# the channels between the rows, gates to tracks in the channels outside them. A net that
# reaches more than one channel rises on a first-metal spine in a column of its own, and
# the supplies rise beside the rows.
DEVICE_GAP = 0.5
CHANNEL_PITCH = 0.5
SPINE_MARGIN = 0.6
ZONES = [("n", "G"), ("n", "SD"), ("p", "SD"), ("p", "G")]


def turn(orientation):
    """An upright unit is turned a quarter, a flipped one mirrored top to bottom."""
    return db.DTrans(UPRIGHT if orientation == "upright" else 0, orientation == "flipped", 0, 0)


def terminals(device, orientation):
    """Return the first-metal boxes of a unit's source, gate and drain as placed."""
    boxes = [shape.dbox for shape in device.shapes(device.layout().layer(*LAYERS["met1"])).each()]
    source, gate, drain = sorted(boxes, key=lambda box: box.center().x)
    return {"S": turn(orientation) * source, "G": turn(orientation) * gate, "D": turn(orientation) * drain}


def zone_of(side, terminal, orientation):
    """An upright unit has its source at the bottom, wired on the gate side, and a
    flipped one has its gate on the inner side, wired between the rows."""
    if orientation == "flipped":
        return (side, "SD" if terminal == "G" else "G")
    return (side, "G" if terminal == "G" or (orientation == "upright" and terminal == "S") else "SD")


def set_out(layout, name, columns, units):
    """Place the columns from the left, each row centred in its column, and find where
    every net reaches each channel."""
    devices = {"p": [], "n": []}
    spine_x = {}
    spans = {zone: {} for zone in ZONES}
    centres = {}
    starts = []
    x = 0.0
    for column in columns:
        starts.append(x)
        if isinstance(column, str):
            spine_x[column] = x + 0.13
            x += 0.26 + DEVICE_GAP
            continue
        widths = {}
        for side, row in zip("pn", column):
            for entry in row:
                if entry[1] not in units:
                    units[entry[1]] = unit(layout, f"{name}_{entry[1]}_unit")
            widths[side] = sum(units[entry[1]].dbbox().transformed(turn(entry[5:] and entry[5])).width()
                               for entry in row)
            widths[side] += DEVICE_GAP * max(len(row) - 1, 0)
        width = max(widths.values())
        for side, row in zip("pn", column):
            start = x + (width - widths[side]) / 2
            for _, kind, *rest in row:
                nets, orientation = rest[:3], (rest[3:] or [None])[0]
                device = units[kind]
                box = device.dbbox().transformed(turn(orientation))
                origin = start - box.left
                devices[side].append((device, orientation, origin, box, nets))
                for (terminal, strap), net in zip(terminals(device, orientation).items(), nets):
                    position = origin + strap.center().x
                    zone = zone_of(side, terminal, orientation)
                    left, right = spans[zone].get(net, (position, position))
                    spans[zone][net] = (min(left, position), max(right, position))
                    centres.setdefault(net, []).append(position)
                start += box.width() + DEVICE_GAP
        x += width + DEVICE_GAP
    return devices, spine_x, spans, centres, starts, x - DEVICE_GAP


def draw_compact(layout, name, columns):
    """Draw columns of (pmos list, nmos list) or a spine's net, each device
    (instance, unit, source, gate, drain), with "upright" or "flipped" after its drain."""
    cell = layout.create_cell(name)
    units = {}

    # give every net in more than one channel a spine column at the column edge nearest
    # its terminals, except the supplies, which rise beside the rows
    devices, spine_x, spans, centres, starts, row_end = set_out(layout, name, columns, units)
    edges = [x - DEVICE_GAP / 2 for x in starts] + [row_end + DEVICE_GAP / 2]
    inserts = {}
    for net in sorted(centres):
        if net in spine_x or net in ("VDD", "VSS") or sum(net in spans[zone] for zone in ZONES) < 2:
            continue
        mean = sum(centres[net]) / len(centres[net])
        index = min(range(len(edges)), key=lambda index: abs(edges[index] - mean))
        inserts.setdefault(index, []).append(net)
    columns = [entry for index, column in enumerate(columns)
               for entry in inserts.get(index, []) + [column]] + inserts.get(len(columns), [])
    devices, spine_x, spans, centres, _, row_end = set_out(layout, name, columns, units)

    # the supplies rise beside the rows, VSS on the left and VDD on the right
    spine_x["VSS"] = -SPINE_MARGIN
    spine_x["VDD"] = row_end + SPINE_MARGIN
    left_edge = min([0.0] + list(spine_x.values())) - SPINE_MARGIN
    right_edge = max([row_end] + list(spine_x.values())) + SPINE_MARGIN

    # stretch the spans to their spines, and to 1 um at least
    for zone in ZONES:
        for net, (left, right) in spans[zone].items():
            if net in spine_x:
                left, right = min(left, spine_x[net]), max(right, spine_x[net])
            middle = (left + right) / 2
            spans[zone][net] = (min(left, middle - 0.5), max(right, middle + 0.5))

    # stack the channels and rows from the substrate tap up
    tracks = {}
    row_y = {}
    cursor = 1.0
    for zone in ZONES:
        if zone == ("p", "SD"):
            well_y = cursor - 0.3
            cursor += 0.2
        offsets, count = assign_tracks(spans[zone], CHANNEL_PITCH, gap=0.6)
        tracks[zone] = {net: cursor - 0.25 - offset for net, offset in offsets.items()}
        cursor += count * CHANNEL_PITCH + 0.35
        if zone == ("n", "G"):
            row_y["n"] = cursor
            cursor += max(box.height() for _, _, _, box, _ in devices["n"]) + 0.35
        elif zone == ("p", "SD"):
            cursor += max(box.height() for _, _, _, box, _ in devices["p"])
            row_y["p"] = cursor
            cursor += 0.35
    tap_y = cursor + 0.45

    # place the devices, nmos bottoms and pmos tops level, and run each terminal to its track
    for side in "pn":
        for device, orientation, origin, box, nets in devices[side]:
            y = row_y[side] - (box.bottom if side == "n" else box.top)
            cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(snap(origin), snap(y)) * turn(orientation)))
            for (terminal, strap), net in zip(terminals(device, orientation).items(), nets):
                strap = strap.moved(db.DVector(origin, y))
                x = strap.center().x
                track = tracks[zone_of(side, terminal, orientation)][net]
                start = strap.bottom + 0.1 if track < strap.bottom else strap.top - 0.1
                rect(cell, "met1", x - 0.115, start, x + 0.115, track)
                via_stack(cell, x, track, "met1", "met2", along="y")

    # run the tracks and the spines
    for zone in ZONES:
        for net, (left, right) in spans[zone].items():
            y = tracks[zone][net]
            rect(cell, "met2", left - 0.16, y - 0.16, right + 0.16, y + 0.16)
    for net, x in spine_x.items():
        ys = [tracks[zone][net] for zone in ZONES if net in tracks[zone]]
        low = 0.2 if net == "VSS" else min(ys)
        high = tap_y + 0.2 if net == "VDD" else max(ys)
        rect(cell, "met1", x - 0.115, low - 0.16, x + 0.115, high + 0.16)
        for y in ys:
            via_stack(cell, x, y, "met1", "met2", along="y")

    # tap the substrate below and the well above
    tap_strip(cell, left_edge, 0.0, right_edge, 0.41, "p")
    tap_strip(cell, left_edge, tap_y, right_edge, tap_y + 0.41, "n")
    rect(cell, "nwell", left_edge - 0.3, well_y, right_edge + 0.3, tap_y + 0.71)
    label(cell, "met1", "VSS", left_edge + 0.3, 0.2)
    label(cell, "met1", "VDD", left_edge + 0.3, tap_y + 0.2)
    print(f"{name}: {len(devices['p']) + len(devices['n'])} devices placed, "
          f"{sum(len(tracks[zone]) for zone in ZONES)} tracks, {len(spine_x)} spines", flush=True)
    return cell, tracks, spans


def label_ports(cell, tracks, spans, ports):
    """Label each port on the left end of its first track."""
    for net in ports:
        zone = next(zone for zone in ZONES if net in tracks[zone])
        label(cell, "met2", net, spans[zone][net][0], tracks[zone][net])


# comparator
# The pair sits side by side between its dummies over its mirror load. X, the slow node,
# rises on a short spine beside the pair to the first inverter, whose gates face each
# other between the rows, and XB on its own spine one column further.
COMPARATOR_COLUMNS = [
    ([("XMEP", "logicp", "VDD", "EN", "ENB")], [("XMEN", "logicn", "VSS", "EN", "ENB")]),
    ([("XMOFF", "logicp", "NR", "EN", "VDD")], [("XMRS", "switch", "NR", "EN", "NRS")]),
    ([("XMRP", "tail", "VDD", "NR", "NR")], [("XMR", "ref", "NRS", "NB", "VSS")]),
    ([("XMT", "tail", "VDD", "NR", "TAIL")], []),
    "X1",
    ([("XMD1", "pair", "VDD", "VDD", "VDD"), ("XM1", "pair", "X1", "IN", "TAIL"),
      ("XM2", "pair", "TAIL", "REF", "X"), ("XMD2", "pair", "VDD", "VDD", "VDD")],
     [("XM3", "mirror", "X1", "X1", "VSS"), ("XM4", "mirror", "VSS", "X1", "X")]),
    "X",
    ([("XMI1P", "slowp", "VDD", "X", "XB", "flipped")],
     [("XMC", "logicn", "X", "ENB", "VSS"), ("XMI1N", "slown", "VSS", "X", "XB", "flipped")]),
    "XB",
    ([("XMI2P", "fastp", "VDD", "XB", "Q")], [("XMI2N", "fastn", "VSS", "XB", "Q")]),
]


def draw_comparator(layout):
    cell, tracks, spans = draw_compact(layout, "comparator", COMPARATOR_COLUMNS)
    label_ports(cell, tracks, spans, ["IN", "REF", "NB", "EN", "Q"])
    return cell


# startup
# The kick device is turned upright so that its 10 um width lies along the row, and the
# kick inverter's gates face each other between the rows, which saves a track row.
STARTUP_COLUMNS = [
    ([("XMEP", "logicp", "VDD", "EN", "ENB")], [("XMEN", "logicn", "VSS", "EN", "ENB")]),
    ([("XMHP", "logicp", "VDD", "HOLD", "HOLDB")], [("XMHN", "logicn", "VSS", "HOLD", "HOLDB")]),
    ([("XMPU", "pullup", "PG", "EN", "VDD")],
     [("XMDA", "logicn", "VA", "ENB", "VSS"), ("XMDB", "logicn", "VSS", "ENB", "VB")]),
    ([("XMIP", "invp", "VDD", "ALIVE", "KICK", "flipped")],
     [("XMDS", "logicn", "VSS", "ENB", "ALIVE"), ("XMIN", "invn", "VSS", "ALIVE", "KICK", "flipped")]),
    ([("XMSN", "sense", "ALIVE", "PG", "VDD")],
     [("XMSK", "sink", "ALIVE", "NB", "VSS"), ("XMDK", "logicn", "VSS", "ENB", "K2"),
      ("XMKE", "logicn", "PG", "EN", "K0"), ("XMK1", "switch", "K0", "KICK", "K1"),
      ("XMK2", "switch", "K1", "HOLDB", "K2"), ("XMK3", "kick", "VSS", "NB", "K2", "upright")]),
]


def draw_startup(layout):
    cell, tracks, spans = draw_compact(layout, "startup", STARTUP_COLUMNS)
    label_ports(cell, tracks, spans, ["PG", "VA", "VB", "NB", "HOLD", "EN"])
    return cell


# bias
DIODE_PITCH = 5.0
DIODE_ORDER = ["D", "MD1", "MD2", "D"]
BIAS_TRACKS = {"NB": 3.0, "IBIAS": 3.8, "EN": -3.0, "ENB": -3.8}
BIAS_EDGE = -2.7
BIAS_TAP = (4.6, 22.3)


def draw_bias(layout):
    units = {name: unit(layout, f"bias_{name}_unit") for name in ("diode", "switch", "logic", "pmos")}
    cell = layout.create_cell("bias")
    tap_y, tap_right = BIAS_TAP

    def column(x, y, net):
        """Run a source or drain up from y to its track, or to the top tap for VSS and VDD."""
        top = BIAS_TRACKS.get(net, tap_y + 0.2)
        rect(cell, "met1", x - 0.115, y, x + 0.115, top)
        if net in BIAS_TRACKS:
            via_stack(cell, x, top, "met1", "met2", along="y")

    def gate(x, y, net):
        """Drop a gate strap at height y to its track below."""
        track = BIAS_TRACKS[net]
        rect(cell, "met1", x - 0.115, track, x + 0.115, y)
        via_stack(cell, x, track, "met1", "met2", along="y")

    # ring the nmos devices in substrate taps on three sides, the pmos well on the fourth
    tap_strip(cell, -3.4, tap_y, tap_right, tap_y + 0.41, "p")
    tap_strip(cell, -3.4, -4.6, tap_right, -4.19, "p")
    tap_strip(cell, -3.4, -4.19, -2.99, tap_y, "p")
    rect(cell, "nsdm", -2.415, -1.97, 22.165, 2.28)
    label(cell, "met1", "VSS", 0.0, tap_y + 0.205)

    # reference diode units between dummies, gates tied to the inner drains
    diode_x = [k * DIODE_PITCH for k in range(len(DIODE_ORDER))]
    for x, name in zip(diode_x, DIODE_ORDER):
        place(cell, units["diode"], x, 0.0)
        if name == "D":
            # tie the dummy's gate, source and drain to VSS
            for side in (-1, 1):
                rect(cell, "met1", x + side * 1.9, -0.735, x + side * 2.26, -0.3)
                column(x + side * 2.145, 0.0, "VSS")
            continue
        inner = 1 if name == "MD1" else -1
        rect(cell, "met1", x + inner * 1.9, -0.735, x + inner * 2.26, -0.3)
        column(x - inner * 2.145, 0.0, "VSS")
    nb_x = (diode_x[1] + diode_x[2]) / 2
    rect(cell, "met1", nb_x - 0.47, -0.3, nb_x + 0.47, BIAS_TRACKS["NB"])
    via_stack(cell, nb_x, BIAS_TRACKS["NB"], "met1", "met2", along="y")
    print("bias: reference diode placed, " + " ".join(DIODE_ORDER), flush=True)

    # input switch from IBIAS onto NB, and the pull-down of NB
    switch_x, off_x, inverter_x, pmos_x = 18.5, 20.0, 21.5, 24.5
    place(cell, units["switch"], switch_x, 0.0)
    column(switch_x - 0.395, 2.0, "NB")
    column(switch_x + 0.395, 2.0, "IBIAS")
    gate(switch_x, -2.1, "EN")
    place(cell, units["logic"], off_x, 0.0)
    column(off_x - 0.395, 0.3, "NB")
    column(off_x + 0.395, 0.3, "VSS")
    gate(off_x, -0.33, "ENB")

    # enable inverter, the pmos in its own well
    place(cell, units["logic"], inverter_x, 0.0)
    column(inverter_x - 0.395, 0.3, "VSS")
    gate(inverter_x, -0.33, "EN")
    place(cell, units["pmos"], pmos_x, 0.0)
    rect(cell, "nwell", pmos_x - 1.1, -1.0, pmos_x + 1.6, tap_y + 0.61)
    tap_strip(cell, pmos_x - 0.7, tap_y, pmos_x + 1.2, tap_y + 0.41, "n")
    column(pmos_x + 0.395, 0.3, "VDD")
    gate(pmos_x, -0.35, "EN")
    label(cell, "met1", "VDD", pmos_x + 0.8, tap_y + 0.205)

    # join the inverter's drains and take ENB down to the pull-down's gate
    link_x = (inverter_x + pmos_x) / 2
    rect(cell, "met1", inverter_x + 0.28, 0.0, pmos_x - 0.28, 0.3)
    rect(cell, "met1", link_x - 0.115, BIAS_TRACKS["ENB"], link_x + 0.115, 0.3)
    via_stack(cell, link_x, BIAS_TRACKS["ENB"], "met1", "met2", along="y")

    # run the tracks in met2, the ports out to the left edge
    spans = {"NB": (BIAS_EDGE, off_x - 0.395), "IBIAS": (BIAS_EDGE, switch_x + 0.395),
             "EN": (BIAS_EDGE, pmos_x), "ENB": (off_x, link_x)}
    for net, y in BIAS_TRACKS.items():
        start, end = spans[net]
        rect(cell, "met2", start - 0.2, y - 0.2, end + 0.2, y + 0.2)
        if net != "ENB":
            label(cell, "met2", net, BIAS_EDGE, y)
    print("bias: switch, pull-down and enable inverter placed", flush=True)
    return cell


# calsw
# Devices in column order, a pmos row over an nmos row and no two in one column:
# name, row, unit, drain, gate, source
CALSW_DEVICES = [
    ("MCP", "p", "pswitch", "CALB", "CAL", "VDD"),
    ("MCN", "n", "nswitch", "CALB", "CAL", "VSS"),
    ("MRBP", "p", "pswitch", "INP", "CAL", "VB"),
    ("MRBN", "n", "nlvtswitch", "INP", "CALB", "VB"),
    ("MCAP", "p", "pswitch", "INP", "CALB", "VA"),
    ("MCAN", "n", "nlvtswitch", "INP", "CAL", "VA"),
    ("MNAP", "p", "pswitch", "INN", "VSS", "VA"),
    ("MNAN", "n", "nlvtswitch", "INN", "VDD", "VA"),
    ("MRP", "p", "plong", "OUT", "CAL", "PG"),
    ("MRN", "n", "nlvtlong", "OUT", "CALB", "PG"),
    ("MSP", "p", "plong", "OUT", "PULSEB", "PG"),
    ("MSN", "n", "nlvtlong", "OUT", "PULSE", "PG"),
    ("MBP", "p", "pswitch", "PULSEB", "PULSE", "VDD"),
    ("MBN", "n", "nswitch", "PULSEB", "PULSE", "VSS"),
    ("MOP2", "p", "pswitch", "PULSE", "DELAYB", "NOR1"),
    ("MON2", "n", "nswitch", "PULSE", "DELAYB", "VSS"),
    ("MOP1", "p", "pswitch", "NOR1", "PRESETB", "VDD"),
    ("MON1", "n", "nswitch", "PULSE", "PRESETB", "VSS"),
    ("MPP", "p", "pswitch", "PRESETB", "PRESET", "VDD"),
    ("MPN", "n", "nswitch", "PRESETB", "PRESET", "VSS"),
    ("MQP", "p", "pslow", "DELAYB", "DELAY", "VDD"),
    ("MQN", "n", "nslow", "DELAYB", "DELAY", "VSS"),
    ("MDP", "p", "pswitch", "DELAY", "PRESET", "VDD"),
    ("MDN", "n", "nswitch", "DELAY", "PRESET", "STARVE"),
    ("MDB", "n", "nstarve", "STARVE", "NB", "VSS"),
]
CALSW_PORTS = ["VA", "VB", "PG", "OUT", "INP", "INN", "NB", "CAL", "PRESET"]
RISER = 0.2
JOG = 0.45
COLUMN_GAP = 0.3
SWITCH_TRACK_PITCH = 0.6


def riser_offset(shapes, terminal):
    """Place a terminal's riser, the source's and drain's outside the device's own strips."""
    if terminal == "G":
        return 0.0
    return shapes[terminal].center().x + (JOG if terminal == "D" else -JOG)


def draw_calsw(layout):
    kinds = sorted({kind for _, _, kind, *_ in CALSW_DEVICES} | {"cap"})
    units = {kind: unit(layout, f"calsw_{kind}_unit") for kind in kinds}
    cell = layout.create_cell("calsw")

    # set out the columns and the two rows
    shapes = {kind: terminals(units[kind], None) for kind in kinds if kind != "cap"}
    columns = []
    x = 1.6
    for name, row, kind, drain, gate, source in CALSW_DEVICES:
        box = units[kind].dbbox()
        half = max(box.right, shapes[kind]["D"].center().x + JOG + RISER / 2)
        x += half
        columns.append(x)
        x += half + COLUMN_GAP
    right_edge = x + 0.3
    n_y = 2.0
    n_top = n_y + max(shapes[kind]["G"].top for _, row, kind, *_ in CALSW_DEVICES if row == "n")
    ends = {}
    for (name, row, kind, *nets), x in zip(CALSW_DEVICES, columns):
        for terminal, net in zip(("D", "G", "S"), nets):
            if net not in ("VDD", "VSS"):
                riser_x = x + riser_offset(shapes[kind], terminal)
                left, right = ends.get(net, (riser_x, riser_x))
                ends[net] = (min(left, riser_x), max(right, riser_x))
    ends["DELAY"] = (ends["DELAY"][0], right_edge + 1.0)
    tracks, count = assign_tracks({net: (left - 0.4, right + 0.4) for net, (left, right) in ends.items()},
                                  SWITCH_TRACK_PITCH, gap=0.5)
    channel_bottom = n_top + 0.6
    track_y = {net: channel_bottom + count * SWITCH_TRACK_PITCH + offset for net, offset in tracks.items()}
    p_y = channel_bottom + count * SWITCH_TRACK_PITCH + 0.6 + 0.5
    p_top = p_y + 0.7
    vdd_y = p_top + 0.9
    vss_y = 0.5

    # draw the rails, a well tap over the pmos row and a substrate tap under the nmos row
    rect(cell, "nwell", 0.3, p_y - 0.9, right_edge - 0.3, vdd_y + 0.6)
    tap_strip(cell, 0.6, vdd_y - 0.205, right_edge - 0.6, vdd_y + 0.205, "n")
    tap_strip(cell, 0.6, vss_y - 0.205, right_edge - 0.6, vss_y + 0.205, "p")
    label(cell, "met1", "VDD", 1.0, vdd_y)
    label(cell, "met1", "VSS", 1.0, vss_y)

    # run the channel tracks
    for net, (left, right) in ends.items():
        y = track_y[net]
        rect(cell, "met2", left - 0.3, y - 0.15, right + 0.3, y + 0.15)
        if net in CALSW_PORTS:
            label(cell, "met2", net, left, y)

    # place each device and bring its terminals to the rails or the channel
    for (name, row, kind, *nets), x in zip(CALSW_DEVICES, columns):
        y = n_y if row == "n" else p_y
        place(cell, units[kind], x, y)
        rail_y, inward = (vss_y, 1) if row == "n" else (vdd_y, -1)
        for terminal, net in zip(("D", "G", "S"), nets):
            box = shapes[kind][terminal].moved(db.DVector(x, y))
            near = box.top if inward > 0 else box.bottom
            far = box.bottom if inward > 0 else box.top
            riser_x = x + riser_offset(shapes[kind], terminal)
            if terminal == "G":
                start = near
            elif net in ("VDD", "VSS"):
                rect(cell, "met1", box.left, far, box.right, rail_y)
                continue
            else:
                # jog outward, clear of the gate contact, before turning to the channel
                start = far
                rect(cell, "met1", min(box.left, riser_x - RISER / 2), far,
                     max(box.right, riser_x + RISER / 2), far + inward * 0.23)
            if net in ("VDD", "VSS"):
                # a gate tied to the far rail crosses the channel and the other row in its own column
                end = vdd_y if net == "VDD" else vss_y
                rect(cell, "met1", riser_x - RISER / 2, start, riser_x + RISER / 2, end)
                continue
            end = track_y[net]
            rect(cell, "met1", riser_x - RISER / 2, start, riser_x + RISER / 2, end)
            via_stack(cell, riser_x, end, "met1", "met2", along="y")
    print(f"calsw: {len(CALSW_DEVICES)} devices in {len(columns)} columns, {count} channel tracks", flush=True)

    # place the delay capacitor beyond the last column, its top plate led left onto the DELAY track
    # The third-metal pad under that lead must keep 1.2 um from the bottom plate and 1.34 um from
    # the top plate, so it sits well clear of the capacitor.
    cap = units["cap"]
    cap_box = cap.dbbox()
    pad_x = right_edge + 0.8
    cap_x = pad_x + 0.25 + 1.5 - cap_box.left
    cap_y = track_y["DELAY"]
    place(cell, cap, cap_x, cap_y)
    rect(cell, "met4", pad_x - 0.3, cap_y - 0.3, cap_x - 0.73, cap_y + 0.3)
    square(cell, "via3", pad_x, cap_y, 0.2)
    square(cell, "met3", pad_x, cap_y, 0.5)
    square(cell, "via2", pad_x, cap_y, 0.2)
    square(cell, "met2", pad_x, cap_y, 0.37)
    rect(cell, "met2", ends["DELAY"][1], cap_y - 0.15, pad_x, cap_y + 0.15)
    bottom_x = cap_x
    rect(cell, "met3", bottom_x - 0.3, vss_y, bottom_x + 0.3, cap_y + cap_box.bottom + 0.1)
    via_stack(cell, bottom_x, vss_y + 0.1, "met1", "met3")
    rect(cell, "met1", right_edge - 1.0, vss_y - 0.205, bottom_x + 0.3, vss_y + 0.205)
    return cell


DRAWINGS = {"ptat_core": draw_ptat_core, "ptat_res": draw_ptat_res, "ota": draw_ota, "dac": draw_dac,
            "comparator": draw_comparator, "startup": draw_startup, "bias": draw_bias, "calsw": draw_calsw}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", help="cells to draw, every cell if none")
    args = parser.parse_args()
    unknown = sorted(set(args.cells) - set(DRAWINGS))
    if unknown:
        parser.error(f"no drawing for {' '.join(unknown)}")

    make_units()
    for name in args.cells or DRAWINGS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = DRAWINGS[name](layout)
        path = OUTPUT / f"{cell.name}.gds"
        layout.write(str(path))
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um written to {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
