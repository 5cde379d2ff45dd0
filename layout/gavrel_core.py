"""Gavrel core layout: places the kit's generated devices and draws the wiring, wells, taps and pins."""

import hashlib
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# Devices: kind, w, l (um), nf. A device drawn as separate cells (the holders' array fingers, the
# mirror halves) lists one cell here, so its schematic w is the sum over its cells.
DEVICES = {
    "unit":         ("pfet_01v8",     12.9,  16,    1),
    "keeper":       ("pfet_01v8",     12.9,  16,    1),
    "ndump_source": ("pfet_01v8",     12.9,  16,    1),
    "steer":        ("pfet_01v8",     1,     0.35,  1),
    "steer_sink":   ("pfet_01v8",     1,     0.35,  1),
    "cascode":      ("pfet_01v8_lvt", 5,     1,     60),
    "cascode_sink": ("pfet_01v8_lvt", 3.75,  1,     2),
    "mirror_in":    ("nfet_01v8",     2.125, 20,    1),
    "mirror_out":   ("nfet_01v8",     2.125, 20,    1),
    "ncascode":     ("nfet_01v8",     0.53,  1,     1),
    "sink":         ("nfet_01v8",     0.42,  0.15,  1),
    "pdump_diode":  ("nfet_01v8",     6.9,   1,     4),
    "ndump_diode":  ("nfet_01v8",     3.3,   1,     1),
    "inv_n":        ("nfet_01v8",     2.6,   0.15,  1),
    "inv_p":        ("pfet_01v8",     4,     0.15,  1),
    "nor_n":        ("nfet_01v8",     8,     0.15,  1),
    "nor_p":        ("pfet_01v8",     8,     0.15,  1),
    "nand_n":       ("nfet_01v8",     1.68,  0.15,  1),
    "nand_p":       ("pfet_01v8",     4,     0.15,  1),
    "cap_ramp":     ("cap_mim_m3_1",  44.57, 44.57, 1),
    "cap_ndump":    ("cap_mim_m3_1",  22.21, 22.21, 1),
}

# Unit array inside its ring of dummies, top row first: U unit, C unit 41, K dump keeper,
# N NMOS dump source, D dummy. Point symmetry about C keeps every group's centroid there.
ARRAY = [
    "DUUKUNUUD",
    "UUNUUUKUU",
    "UKUUDUUNU",
    "UUDDCDDUU",
    "UNUUDUUKU",
    "UUKUUUNUU",
    "DUUNUKUUD",
]
HOLDERS = {"K": ("keeper", "dump_source"), "N": ("ndump_source", "ndump")}

# Steering switches of each unit, left and right in its slot: drain, gate (the unit's drain is the source)
STEER_PAIR = (("ramp_source", "pgate_ramp"), ("dump_source", "pgate_dump"))
STEER_SINK = ("sink_source", "VSS")

# Rows: instance, device, drain, gate, source (bodies on VDD or VSS)

CASCODE_ROW = [
    ("xcascode_ramp", "cascode", "RAMP", "VBPC", "ramp_source"),
    ("xcascode_dump", "cascode", "pdump", "VBPC", "dump_source"),
    ("xcascode_sink", "cascode_sink", "sink_in", "VBPC", "sink_source"),
]

DRIVER_ROW = [
    ("xcharge_inv_p", "inv_p", "charge_bar", "CHARGE", "VDD"),
    ("xnor_ramp_pa", "nor_p", "nor_ramp_mid", "CHARGE", "VDD"),
    ("xnor_ramp_pb", "nor_p", "pgate_ramp", "pgate_dump", "nor_ramp_mid"),
    ("xnor_dump_pa", "nor_p", "nor_dump_mid", "charge_bar", "VDD"),
    ("xnor_dump_pb", "nor_p", "pgate_dump", "pgate_ramp", "nor_dump_mid"),
    ("xdischarge_inv_p", "inv_p", "discharge_bar", "DISCHARGE", "VDD"),
    ("xnand_ramp_pa", "nand_p", "ngate_ramp", "discharge_bar", "VDD"),
    ("xnand_ramp_pb", "nand_p", "ngate_ramp", "ngate_dump", "VDD"),
    ("xnand_dump_pa", "nand_p", "ngate_dump", "DISCHARGE", "VDD"),
    ("xnand_dump_pb", "nand_p", "ngate_dump", "ngate_ramp", "VDD"),
    ("xcharge_inv_n", "inv_n", "charge_bar", "CHARGE", "VSS"),
    ("xnor_ramp_na", "nor_n", "pgate_ramp", "CHARGE", "VSS"),
    ("xnor_ramp_nb", "nor_n", "pgate_ramp", "pgate_dump", "VSS"),
    ("xnor_dump_na", "nor_n", "pgate_dump", "charge_bar", "VSS"),
    ("xnor_dump_nb", "nor_n", "pgate_dump", "pgate_ramp", "VSS"),
    ("xdischarge_inv_n", "inv_n", "discharge_bar", "DISCHARGE", "VSS"),
    ("xnand_ramp_na", "nand_n", "ngate_ramp", "discharge_bar", "nand_ramp_mid"),
    ("xnand_ramp_nb", "nand_n", "nand_ramp_mid", "ngate_dump", "VSS"),
    ("xnand_dump_na", "nand_n", "ngate_dump", "DISCHARGE", "nand_dump_mid"),
    ("xnand_dump_nb", "nand_n", "nand_dump_mid", "ngate_ramp", "VSS"),
]

SINK_ROW = [
    ("xsink_ramp", "sink", "RAMP", "ngate_ramp", "sink_out"),
    ("xsink_dump", "sink", "ndump", "ngate_dump", "sink_out"),
    ("xncascode_in", "ncascode", "sink_in", "VBNC", "sink_tail_in"),
    ("xncascode_out", "ncascode", "sink_out", "VBNC", "sink_tail_out"),
    ("dummy_mirror_left", "mirror_in", "VSS", "VSS", "VSS"),
    ("xmirror_in_a", "mirror_in", "sink_tail_in", "sink_in", "VSS"),
    ("xmirror_out_a", "mirror_out", "sink_tail_out", "sink_in", "VSS"),
    ("xmirror_out_b", "mirror_out", "sink_tail_out", "sink_in", "VSS"),
    ("xmirror_in_b", "mirror_in", "sink_tail_in", "sink_in", "VSS"),
    ("dummy_mirror_right", "mirror_in", "VSS", "VSS", "VSS"),
    ("xpdump_diode", "pdump_diode", "pdump", "pdump", "VSS"),
    ("xndump_diode", "ndump_diode", "ndump", "ndump", "VSS"),
]

# MIM capacitors over the array: top plate net, bottom plate on VSS
CAPS = [("cap_ndump", "ndump"), ("cap_ramp", "RAMP")]

# Charge-carrying and held nets get an empty track or spine place on each side
QUIET = {"RAMP", "ramp_source", "dump_source", "ndump"}

PORTS = ["VDD", "VSS", "VBP", "VBPC", "VBNC", "CHARGE", "DISCHARGE", "RAMP"]
PROBES = ["pdump", "ndump"]

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# Layers
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

TRACK = 0.7     # met3 track pitch in a channel
SPINE = 0.6     # met2 spine pitch at the left edge
STUB_CLEAR = 0.5
BUS = 0.4       # met2 pitch of the unit drain bus
RING_SIDE = 0.17   # tap width of a generated device's guard ring


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# Device generation

def generate_devices():
    cells = BUILD / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    script = ROOT / "layout/draw_devices.tcl"
    listing = f"# {hashlib.sha1(script.read_bytes()).hexdigest()}\n" + "".join(
        f"{name} {kind} {w} {l} {nf}\n" for name, (kind, w, l, nf) in DEVICES.items())
    list_file = cells / "devices.txt"
    if list_file.exists() and list_file.read_text() == listing and all(
            (cells / f"{name}.gds").exists() for name in DEVICES):
        return cells
    list_file.write_text(listing)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=cells, env={**os.environ, "DEVICE_LIST": str(list_file)},
                            capture_output=True, text=True)
    if result.returncode:
        sys.exit(result.stdout + result.stderr)
    return cells


class Device:
    """A generated cell and where its terminals are, in its own coordinates."""

    def __init__(self, name, path):
        library = gdstk.read_gds(str(path))
        self.cell = library.top_level()[0]
        self.cells = library.cells
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0
        kind = DEVICES[name][0]
        self.pmos = kind.startswith("pfet")
        if kind.startswith("cap"):
            return

        diff = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == (65, 20)]
        dy0 = min(b[0][1] for b in diff)
        dy1 = max(b[1][1] for b in diff)
        self.strips, self.gate_top, self.gate_bottom = [], [], []
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) != M1:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            yc = (y0 + y1) / 2
            if dy0 <= yc <= dy1:
                self.strips.append(((x0 + x1) / 2, y0, y1))
            elif yc > dy1:
                self.gate_top.append((x0, y0, x1, y1))
            else:
                self.gate_bottom.append((x0, y0, x1, y1))
        self.strips.sort()
        implant = [p.bounding_box() for p in self.cell.polygons
                   if (p.layer, p.datatype) == (NSDM if self.pmos else PSDM)]
        right = max(implant, key=lambda b: (b[1][0], b[0][0]))
        top = max(implant, key=lambda b: (b[1][1], b[0][1]))
        self.implant = NSDM if self.pmos else PSDM
        self.implant_inner_x = self.x1 - right[0][0]
        self.implant_inner_y = self.y1 - top[0][1]
        self.implant_x0 = min(b[0][0] for b in implant)
        self.implant_x1 = max(b[1][0] for b in implant)
        self.implant_y0 = min(b[0][1] for b in implant)
        self.implant_y1 = max(b[1][1] for b in implant)
        li = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == LI]
        self.ring_x0 = min(b[0][0] for b in li)
        self.ring_x1 = max(b[1][0] for b in li)


class Layout:
    def __init__(self):
        self.library = gdstk.Library("gavrel", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("gavrel_core")
        self.library.add(self.top)
        self.added = set()

    def rect(self, layer, x0, y0, x1, y1):
        if x0 > x1:
            x0, x1 = x1, x0
        if y0 > y1:
            y0, y1 = y1, y0
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *layer))

    def box(self, layer, x, y, w, h):
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def via1(self, x, y, vertical=True):
        w, h = (0.26, 0.32) if vertical else (0.32, 0.26)
        self.box(VIA1, x, y, 0.15, 0.15)
        self.box(M1, x, y, w, h)
        self.box(M2, x, y, w, h)

    def via2(self, x, y):
        self.box(VIA2, x, y, 0.2, 0.2)
        self.box(M2, x, y, 0.28, 0.37)
        self.box(M3, x, y, 0.4, 0.4)

    def via3(self, x, y):
        self.box(VIA3, x, y, 0.2, 0.2)
        self.box(M3, x, y, 0.5, 0.5)
        self.box(M4, x, y, 0.4, 0.4)

    def mcon(self, x, y):
        self.box(MCON, x, y, 0.17, 0.17)
        self.box(LI, x, y, 0.33, 0.33)
        self.box(M1, x, y, 0.26, 0.32)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def place(self, device, x, y, mirror=False):
        for cell in device.cells:
            if cell.name not in self.added:
                self.library.add(cell)
                self.added.add(cell.name)
        if mirror:
            self.top.add(gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=3.141592653589793,
                                         x_reflection=True))
        else:
            self.top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))


class Channel:
    """Horizontal met3 tracks between two rows: the lower group takes the stubs rising
    from the row below, the upper group the stubs falling from the row above."""

    def __init__(self, name):
        self.name = name
        self.stubs = {"lower": [], "upper": []}   # (net, x, y_from)
        self.levels = {}

    def nets(self):
        return {net for group in self.stubs.values() for net, _, _ in group}


def free_x(taken, lo, hi, clear=STUB_CLEAR):
    x = lo
    while x <= hi:
        if all(abs(x - t) >= clear for t in taken):
            return snap(x)
        x += 0.05
    raise RuntimeError("no free place for a riser")


def pack(intervals):
    """Greedy levels for (key, x0, x1) so that no two on a level overlap."""
    ends, levels = [], {}
    for key, x0, x1 in sorted(intervals, key=lambda item: item[1]):
        for level, end in enumerate(ends):
            if x0 > end:
                ends[level] = x1
                levels[key] = level
                break
        else:
            levels[key] = len(ends)
            ends.append(x1)
    return levels, len(ends)


def main():
    cells = generate_devices()
    devices = {name: Device(name, cells / f"{name}.gds") for name in DEVICES}
    layout = Layout()

    # Device rows, recorded with their stubs before any y is known
    def device_row(entries, s_dir, d_dir, g_dir, gap=0.4, group_gap=1.5):
        row = {"items": [], "width": 0, "height": 0, "wells": []}
        x = 0
        previous = None
        for instance, name, drain, gate, source in entries:
            device = devices[name]
            if previous is not None and previous != device.pmos:
                x += group_gap
            elif previous is not None:
                x += gap
            cx = x - device.x0
            row["items"].append((instance, device, cx, {"d": drain, "g": gate, "s": source}))
            if device.pmos:
                if previous is True:
                    x0, y0, _, y1 = row["wells"][-1]
                    row["wells"][-1] = (x0, min(y0, device.y0), x + device.width, max(y1, device.y1))
                else:
                    row["wells"].append((x, device.y0, x + device.width, device.y1))
            x += device.width
            previous = device.pmos
            row["height"] = max(row["height"], device.y1 - device.y0)
        row["width"] = x
        row["dirs"] = {"s": s_dir, "d": d_dir, "g": g_dir}
        return row

    sink_row = device_row(SINK_ROW, "down", "up", "up")
    driver_row = device_row(DRIVER_ROW, "down", "up", "up")
    cascode_row = device_row(CASCODE_ROW, "up", "down", "down", gap=1.0)

    def terminals(device, cx, nets, dirs):
        """Via positions and stubs of one placed device, relative to the row centre line."""
        shapes, stubs = [], []
        same = defaultdict(list)
        for index, (sx, y0, y1) in enumerate(device.strips):
            role = "s" if index % 2 == 0 else "d"
            x = cx + sx
            y = (y0 + y1) / 2
            shapes.append(("via1", x, y))
            stubs.append((nets[role], x, y, dirs[role]))
            same[dirs[role]].append(x)

        # Body tie on the ring's right side
        body = "VDD" if device.pmos else "VSS"
        ring_x = cx + (device.ring_x1 - 0.085)
        shapes.append(("mcon", ring_x, 0))
        shapes.append(("via1", ring_x, 0))
        stubs.append((body, ring_x, 0, "down"))
        same["down"].append(ring_x)

        # Gate pads widened to the met1 area rule, joined by a bar on the side the stub leaves
        for pad in device.gate_top + device.gate_bottom:
            px0, py0, px1, py1 = pad
            if (px1 - px0) * (py1 - py0) < 0.09:
                pxc = (px0 + px1) / 2
                shapes.append(("m1", cx + (pxc - 0.2), py0, cx + (pxc + 0.2), py1))
        pads = device.gate_top if dirs["g"] == "up" else device.gate_bottom
        bx0 = min(p[0] for p in pads)
        bx1 = max(p[2] for p in pads)
        by0, by1 = pads[0][1], pads[0][3]
        taken = same[dirs["g"]]
        gx = None
        centre = (bx0 + bx1) / 2
        steps = int((bx1 - bx0) / 0.05 / 2)
        for step in range(steps + 1):
            for candidate in (centre - step * 0.05, centre + step * 0.05):
                if bx0 + 0.16 <= candidate <= bx1 - 0.16 and \
                        all(abs(cx + candidate - t) >= STUB_CLEAR for t in taken):
                    gx = candidate
                    break
            if gx is not None:
                break
        if gx is None:
            # Too short a gate to hold a via clear of the strips: run the bar out past the first strip
            gx = device.strips[0][0] - 0.55
            bx0 = gx - 0.16
        shapes.append(("m1", cx + bx0, by0, cx + bx1, by1))
        gy = (by0 + by1) / 2
        shapes.append(("via1h", cx + gx, gy))
        stubs.append((nets["g"], cx + gx, gy, dirs["g"]))
        return shapes, stubs

    for row in (sink_row, driver_row, cascode_row):
        row["shapes"], row["stubs"] = [], []
        for instance, device, cx, nets in row["items"]:
            shapes, stubs = terminals(device, cx, nets, row["dirs"])
            row["shapes"] += shapes
            row["stubs"] += stubs

    # Array geometry
    array_devices = [devices[n] for n in ("unit", "keeper", "ndump_source")]
    pitch_x = snap(max(d.width for d in array_devices))
    pitch_y = snap(max(d.height for d in array_devices))
    columns = len(ARRAY[0]) + 2
    array_rows = len(ARRAY) + 2
    unit = devices["unit"]

    # Steering row: one slot of two switches for every unit, and one for the sink switch.
    # Neighbouring switches share one side of their tap rings, which narrows the row by a fifth.
    switch = devices["steer"]
    switch_pitch = snap(switch.ring_x1 - switch.ring_x0 - RING_SIDE)
    slot = 2 * switch_pitch
    slots = sum(row.count("U") + row.count("C") for row in ARRAY)

    # Array cells; x is relative to the array's left edge until the spines are placed
    cell_list = []
    unit_number = 0
    for j, line in enumerate(ARRAY):
        for i, code in enumerate(line):
            r = array_rows - 2 - j
            c = i + 1
            if code == "U":
                unit_number += 1
                cell_list.append((r, c, code, f"unit{unit_number}"))
            elif code == "C":
                cell_list.append((r, c, code, f"unit{slots}"))
            else:
                cell_list.append((r, c, code, None))
    array_width = columns * pitch_x
    slot_start = (array_width - slots * slot) / 2
    slot_centres = [snap(slot_start + (k + 0.5) * slot) for k in range(slots)]

    def column_x(c):
        return (c + 0.5) * pitch_x

    source_x = unit.strips[0][0]
    drain_x = unit.strips[-1][0]
    vbp_offset = source_x + 0.85

    # Drain tracks inside each column. The unit drains of a column run as one tight bus, because
    # they all swing together and the bus shields each track from the gates and wells around it.
    # The longest track takes the middle, so no one track is the bus edge all the way down, and
    # the holder and sink tracks keep well clear of the bus.
    tracks = {}
    for c in range(1, columns - 1):
        xc = column_x(c)
        users = [item for item in cell_list if item[1] == c and item[2] != "D"]
        bus = sorted((item for item in users if item[2] == "U"), key=lambda item: -item[0])
        others = [item for item in users if item[2] != "U"]

        def clear(x):
            return abs(x - (xc + vbp_offset)) >= 0.6 and all(abs(x - s) >= 0.6 for s in slot_centres)

        right = xc + drain_x - 1.2
        while not all(clear(right - k * BUS) for k in range(len(bus))):
            right -= 0.05
        order = sorted(range(len(bus)), key=lambda k: abs(k - (len(bus) - 1) / 2))
        for item, k in zip(bus, order):
            tracks[(item[0], item[1])] = snap(right - k * BUS)
        x = right - (len(bus) - 1) * BUS
        for item in others:
            x -= 2.4
            while not clear(x):
                x -= 0.05
            if x < xc + source_x + 1.4:
                raise RuntimeError(f"column {c} has too few drain tracks")
            tracks[(item[0], item[1])] = snap(x)

    unit_tracks = sorted((tracks[(r, c)], net) for r, c, code, net in cell_list if code in "UC")
    row_of = {net: r for r, c, code, net in cell_list if code in "UC"}
    slot_of = {}
    for k, (x, net) in enumerate(unit_tracks):
        slot_of[net] = k
    sink_net = f"unit{slots}"

    # Switch row stubs, relative to its centre line
    switch_row = {"shapes": [], "stubs": [], "width": array_width,
                  "height": max(switch.height, devices["steer_sink"].height)}
    switch_cells = []
    outer = {}
    for net, k in slot_of.items():
        px = slot_centres[k]
        if net == sink_net:
            pairs = [("steer_sink", STEER_SINK)]
        else:
            pairs = [("steer", nets) for nets in (STEER_PAIR if k % 2 == 0 else STEER_PAIR[::-1])]
        for side, (name, (drain, gate)) in zip((-1, 1), pairs):
            switch = devices[name]
            mirror = side < 0
            cx = px + side * switch_pitch / 2
            sign = -1 if mirror else 1
            x_s = cx + sign * switch.strips[0][0]
            x_d = cx - sign * switch.strips[0][0]
            switch_cells.append((cx, switch))
            switch_row["shapes"].append(("switch", cx, mirror, name))
            outer[(k, side)] = (drain, x_d)
            pad = switch.gate_bottom[0]
            gy = (pad[1] + pad[3]) / 2
            gx = px + side * 0.5
            switch_row["shapes"].append(("m1", cx, pad[1], gx, pad[3]))
            switch_row["shapes"].append(("via1h", gx, gy))
            switch_row["stubs"].append((gate, gx, gy, "down"))
            for top_pad in switch.gate_top:
                if (top_pad[2] - top_pad[0]) * (top_pad[3] - top_pad[1]) < 0.09:
                    switch_row["shapes"].append(("m1", cx - 0.2, top_pad[1], cx + 0.2, top_pad[3]))
            switch_row["shapes"].append(("m1", x_s, -0.115, px, 0.115))

    # Every other pair is flipped, so the drains of neighbouring pairs face each other on the
    # same net and share one stub
    for k in range(slots - 1):
        right, left = outer.get((k, 1)), outer.get((k + 1, -1))
        if right and left and right[0] == left[0]:
            del outer[(k, 1)], outer[(k + 1, -1)]
            x_mid = (right[1] + left[1]) / 2
            switch_row["shapes"].append(("m1", right[1], -0.115, left[1], 0.115))
            switch_row["shapes"].append(("via1", x_mid, 0))
            switch_row["stubs"].append((right[0], x_mid, 0, "down"))
    for drain, x_d in outer.values():
        switch_row["shapes"].append(("via1", x_d, 0))
        switch_row["stubs"].append((drain, x_d, 0, "down"))
    switch_cells.sort(key=lambda item: item[0])
    left_ring = switch_cells[0][0] + switch_cells[0][1].ring_x0 + 0.085
    switch_row["shapes"].append(("mcon", left_ring, 0))
    switch_row["shapes"].append(("via1", left_ring, 0))
    switch_row["stubs"].append(("VDD", left_ring, 0, "down"))

    # Array stubs leaving downwards: holder tracks and the VDD line of column 0
    array_stubs = []
    for r, c, code, net in cell_list:
        if code in HOLDERS:
            array_stubs.append((HOLDERS[code][1], tracks[(r, c)], (r + 0.5) * pitch_y, "down"))
    array_stubs.append(("VDD", column_x(0) + source_x, 1.0, "down"))

    # Channels between rows, bottom up
    channel_names = ["sink_bottom", "sink_driver", "driver_cascode", "cascode_switch", "switch_array"]
    channels = {name: Channel(name) for name in channel_names}
    row_order = [sink_row, driver_row, cascode_row, switch_row]
    for index, row in enumerate(row_order):
        for net, x, y, direction in row["stubs"]:
            if direction == "down":
                channels[channel_names[index]].stubs["upper"].append((net, x, y))
            else:
                channels[channel_names[index + 1]].stubs["lower"].append((net, x, y))
    for net, x, y, direction in array_stubs:
        channels["switch_array"].stubs["upper"].append((net, x, y))

    # Nets that need a spine: ports, probes, caps, and nets in more than one channel
    seen = defaultdict(set)
    for channel in channels.values():
        for net in channel.nets():
            seen[net].add(channel.name)
    spine_nets = [p for p in PORTS if p != "VBP"] + PROBES
    spine_nets += [net for _, net in CAPS if net not in spine_nets]
    spine_nets += sorted(net for net, names in seen.items() if len(names) > 1 and net not in spine_nets)
    spine_nets.sort(key=lambda net: net not in QUIET)
    spine_x = {}
    place = 0
    for net in spine_nets:
        spine_x[net] = snap(0.6 + SPINE * place)
        place += 3 if net in QUIET else 1
    x_origin = snap(0.6 + SPINE * place + 0.8)

    def shift(x):
        return snap(x + x_origin)

    # Track levels
    for channel in channels.values():
        levels = {}
        offset = 0
        span = defaultdict(list)
        for group in ("lower", "upper"):
            for net, x, _ in channel.stubs[group]:
                span[net].append(shift(x))
        for group in ("lower", "upper"):
            by_net = defaultdict(list)
            for net, x, _ in channel.stubs[group]:
                by_net[net].append(shift(x))
            intervals = []
            for net, xs in by_net.items():
                # A riser may land anywhere the net reaches in this channel
                x0, x1 = min(span[net]), max(span[net])
                if net in spine_x:
                    x0 = min(x0, spine_x[net])
                intervals.append((net, x0 - 0.5, x1 + 0.5))
            group_levels, count = pack(intervals)
            # Quiet nets take the levels next to their own row, so their stubs are short
            quiet = {level for net, level in group_levels.items() if net in QUIET}
            order = sorted(range(count), key=lambda level: (level not in quiet) == (group == "lower"))
            renumber = {level: new for new, level in enumerate(order)}
            group_levels = {net: renumber[level] for net, level in group_levels.items()}
            quiet = {renumber[level] for level in quiet}
            position = {}
            # Quiet tracks keep an empty track on each side, and two beside ramp_source where it
            # runs next to dump_source along the whole switch row
            wide = {level for net, level in group_levels.items() if net == "ramp_source" and group == "upper"}
            for level in range(count):
                if level in quiet and level > 0 and (level - 1 not in quiet or {level, level - 1} & wide):
                    offset += 1
                position[level] = offset
                offset += 2 if level in quiet else 1
            for net, level in group_levels.items():
                levels[(group, net)] = position[level]
        channel.levels = levels
        channel.count = offset
        channel.by_net = {group: defaultdict(list) for group in ("lower", "upper")}
        for group in ("lower", "upper"):
            for net, x, y in channel.stubs[group]:
                channel.by_net[group][net].append((shift(x), y))

    # Unit jogs over the switch row, with the bus levels below them
    jog = channels["switch_array"]
    jog_intervals = []
    for x, net in unit_tracks:
        xt = shift(x)
        xp = shift(slot_centres[slot_of[net]])
        jog_intervals.append((net, min(xt, xp) - 0.6, max(xt, xp) + 0.6))
    jog_levels, jog_count = pack(jog_intervals)

    # Vertical stack, bottom up
    margin = 0.5
    y = 0.0
    row_y = {}
    channel_y = {}
    for index, row in enumerate(row_order):
        channel = channels[channel_names[index]]
        channel_y[channel.name] = y + margin + 0.4
        y += 2 * margin + TRACK * channel.count
        row_y[index] = snap(y + row["height"] / 2)
        y += row["height"]
    jog_y = y + margin + 0.4
    channel_y[jog.name] = jog_y
    y += 2 * margin + TRACK * (jog.count + jog_count)
    array_y = snap(y)
    top_y = array_y + array_rows * pitch_y

    def track_y(channel, group, net):
        return snap(channel_y[channel.name] + TRACK * channel.levels[(group, net)])

    # Rows
    for index, row in enumerate(row_order):
        yc = row_y[index]
        if row is switch_row:
            layout.rect(NWELL, shift(slot_start), yc - row["height"] / 2, shift(slot_start + slots * slot),
                        yc + row["height"] / 2)
        for x0, y0, x1, y1 in row.get("wells", []):
            layout.rect(NWELL, shift(x0), yc + y0, shift(x1), yc + y1)
        for instance, device, cx, nets in row.get("items", []):
            layout.place(device, shift(cx), yc)
        for shape in row["shapes"]:
            kind = shape[0]
            if kind == "via1":
                layout.via1(shift(shape[1]), yc + shape[2])
            elif kind == "via1h":
                layout.via1(shift(shape[1]), yc + shape[2], vertical=False)
            elif kind == "mcon":
                layout.mcon(shift(shape[1]), yc + shape[2])
            elif kind == "m1":
                layout.rect(M1, shift(shape[1]), yc + shape[2], shift(shape[3]), yc + shape[4])
            elif kind == "switch":
                layout.place(devices[shape[3]], shift(shape[1]), yc, mirror=shape[2])
        if row is switch_row:
            # Rings of neighbouring switches joined in li, so one tie holds the whole row, and their
            # tap implant joined too, where the rings' own gaps are narrower than the implant spacing
            for (xa, a), (xb, b) in zip(switch_cells, switch_cells[1:]):
                layout.rect(LI, shift(xa + a.ring_x1 - 0.1), yc - 0.1, shift(xb + b.ring_x0 + 0.1), yc + 0.1)
                layout.rect(a.implant, shift(xa + a.x1 - a.implant_inner_x), yc + min(a.implant_y0, b.implant_y0),
                            shift(xb + b.x0 + b.implant_inner_x), yc + max(a.implant_y1, b.implant_y1))

    # Stubs and tracks
    for index, row in enumerate(row_order):
        yc = row_y[index]
        for net, x, y_from, direction in row["stubs"]:
            name = channel_names[index] if direction == "down" else channel_names[index + 1]
            group = "upper" if direction == "down" else "lower"
            channel = channels[name]
            ty = track_y(channel, group, net)
            layout.rect(M2, shift(x) - 0.07, yc + y_from, shift(x) + 0.07, ty)
            layout.via2(shift(x), ty)
    for net, x, y_from, direction in array_stubs:
        ty = track_y(jog, "upper", net)
        layout.rect(M2, shift(x) - 0.07, array_y + y_from, shift(x) + 0.07, ty)
        layout.via2(shift(x), ty)

    spine_span = defaultdict(list)
    highest = {}
    for channel in channels.values():
        # Nets in both groups with no spine: one riser joins the two tracks
        risers = {}
        for net in set(channel.by_net["lower"]) & set(channel.by_net["upper"]):
            if net in spine_x:
                continue
            lower = [p[0] for p in channel.by_net["lower"][net]]
            upper = [p[0] for p in channel.by_net["upper"][net]]
            taken = [shift(x) for group in ("lower", "upper") for _, x, _ in channel.stubs[group]]
            # Riser where the two tracks overlap, so that neither runs out only to reach it
            try:
                xr = free_x(taken, max(min(lower), min(upper)), min(max(lower), max(upper)))
            except RuntimeError:
                xr = free_x(taken, min(lower + upper), max(lower + upper))
            risers[net] = xr
            y0 = track_y(channel, "lower", net)
            y1 = track_y(channel, "upper", net)
            layout.via2(xr, y0)
            layout.via2(xr, y1)
            layout.rect(M2, xr - 0.1, y0, xr + 0.1, y1)
        for group in ("lower", "upper"):
            for net, points in channel.by_net[group].items():
                xs = [p[0] for p in points] + ([risers[net]] if net in risers else [])
                ty = track_y(channel, group, net)
                x0, x1 = min(xs), max(xs)
                if net in spine_x:
                    x0 = min(x0, spine_x[net])
                    layout.via2(spine_x[net], ty)
                    spine_span[net].append(ty)
                layout.rect(M3, x0 - 0.3, ty - 0.2, x1 + 0.3, ty + 0.2)
                if ty > highest.get(net, (0,))[0]:
                    highest[net] = (ty, x0, x1)

    # Unit jogs: met2 from the array, met3 across, met1 down onto the pair's bar
    switch_y = row_y[3]
    jog_base = jog_y + TRACK * jog.count
    for x, net in unit_tracks:
        track_top = array_y + (row_of[net] + 0.5) * pitch_y + 0.2
        xt = shift(x)
        xp = shift(slot_centres[slot_of[net]])
        ty = snap(jog_base + TRACK * jog_levels[net])
        layout.rect(M2, xt - 0.07, ty, xt + 0.07, track_top)
        layout.via2(xt, ty)
        layout.rect(M3, min(xt, xp) - 0.2, ty - 0.2, max(xt, xp) + 0.2, ty + 0.2)
        layout.via2(xp, ty)
        layout.via1(xp, ty)
        layout.rect(M1, xp - 0.1, switch_y, xp + 0.1, ty)

    # Array cells
    layout.rect(NWELL, shift(0), array_y, shift(array_width), top_y)
    kinds = {"U": "unit", "C": "unit", "K": "keeper", "N": "ndump_source", "D": "unit"}
    code_at = {(r, c): code for r, c, code, _ in cell_list}
    net_at = {(r, c): net for r, c, _, net in cell_list}
    vbp_lines = []
    for r in range(array_rows):
        yc = array_y + (r + 0.5) * pitch_y
        for c in range(columns):
            xc = shift(column_x(c))
            code = code_at.get((r, c), "D")
            device = devices[kinds[code]]
            gate_y0, gate_y1 = device.gate_top[0][1], device.gate_top[0][3]
            gate_y = (gate_y0 + gate_y1) / 2
            gate_x0 = min(p[0] for p in device.gate_top)
            gate_x1 = max(p[2] for p in device.gate_top)
            strip_top = device.strips[0][2]
            layout.place(device, xc, yc)
            layout.via1(xc + source_x, yc)
            # Ring tied to the source strip in li
            layout.rect(LI, xc + device.ring_x0, yc - 0.5, xc + source_x + 0.05, yc + 0.5)
            if code == "D":
                # Dummy: gate and drain joined to the source
                layout.rect(M1, xc + source_x - 0.115, yc + strip_top - 0.3, xc + gate_x0 + 0.3, yc + gate_y1)
                layout.rect(M1, xc + drain_x + 0.115, yc + strip_top - 0.3, xc + gate_x1 - 0.3, yc + gate_y1)
                # Gates chained along the top and bottom ring rows, a VDD rail across every column
                if r in (0, array_rows - 1) and c < columns - 1:
                    layout.rect(M1, xc + gate_x1 - 0.1, yc + gate_y0, xc + pitch_x + gate_x0 + 0.1, yc + gate_y1)
            else:
                xg = xc + vbp_offset
                layout.via1(xg, yc + gate_y, vertical=False)
                vbp_lines.append((xg, yc + gate_y))
                xt = shift(tracks[(r, c)])
                layout.rect(M1, xt - 0.13, yc - 0.115, xc + drain_x, yc + 0.115)
                layout.via1(xt, yc)
                if code in "UC":
                    layout.label(M2, net_at[(r, c)], xt, yc)

    # Tap implant joined across the abutments, as for the switch row, from each cell's own ring
    def array_device(r, c):
        return devices[kinds[code_at.get((r, c), "D")]]

    ring_y0 = array_y + pitch_y / 2 + min(array_device(0, c).implant_y0 for c in range(columns))
    ring_y1 = top_y - pitch_y / 2 + max(array_device(array_rows - 1, c).implant_y1 for c in range(columns))
    for c in range(1, columns):
        xb = shift(c * pitch_x)
        left, right = array_device(0, c - 1), array_device(0, c)
        layout.rect(unit.implant, xb - pitch_x / 2 + left.x1 - left.implant_inner_x, ring_y0,
                    xb + pitch_x / 2 + right.x0 + right.implant_inner_x, ring_y1)
    for r in range(1, array_rows):
        for c in range(columns):
            xc = shift(column_x(c))
            below, above = array_device(r - 1, c), array_device(r, c)
            y_below = array_y + (r - 0.5) * pitch_y + below.y1 - below.implant_inner_y
            y_above = array_y + (r + 0.5) * pitch_y + above.y0 + above.implant_inner_y
            layout.rect(unit.implant, xc + min(below.implant_x0, above.implant_x0), y_below,
                        xc + max(below.implant_x1, above.implant_x1), y_above)

    # VDD lines over the source strips, fed by a wide met3 strap over the bottom ring row, which
    # keeps the source drop between columns well under a millivolt; VBP joined over the top ring row
    strap_y = array_y + 0.5 * pitch_y
    for c in range(columns):
        x = shift(column_x(c)) + source_x
        layout.rect(M2, x - 0.16, array_y + 0.3, x + 0.16, top_y - 0.3)
        layout.via2(x, strap_y)
    layout.rect(M3, spine_x["VDD"] - 0.3, strap_y - 1.5, shift(column_x(columns - 1)) + source_x + 0.3,
                strap_y + 1.5)
    layout.via2(spine_x["VDD"], strap_y)
    spine_span["VDD"].append(strap_y)
    vbp_bottom = {}
    for xg, yg in vbp_lines:
        vbp_bottom[xg] = min(vbp_bottom.get(xg, yg), yg)
    vbp_y = array_y + (array_rows - 0.5) * pitch_y
    for xg, yg in vbp_bottom.items():
        layout.rect(M2, xg - 0.1, yg - 0.3, xg + 0.1, vbp_y)
        layout.via2(xg, vbp_y)
    layout.rect(M3, min(vbp_bottom) - 0.2, vbp_y - 0.2, max(vbp_bottom) + 0.2, vbp_y + 0.2)
    pin_x = min(vbp_bottom)
    layout.rect(M2, pin_x - 0.1, vbp_y, pin_x + 0.1, top_y)
    layout.label(M2, "VBP", pin_x, top_y - 0.2)

    # Capacitors over the array, stacked from the bottom interior row up. They start over the
    # dummy column, so that the VSS bottom plates cover the drain bus of one unit column only.
    cap_top = array_y + (array_rows - 1) * pitch_y - 1.0
    y_cursor = array_y + pitch_y + 1.0
    for name, net in reversed(CAPS):
        cap = devices[name]
        cx = shift(0) - cap.x0 + 1.0
        cy = y_cursor - cap.y0
        layout.place(cap, cx, cy)
        y_cursor += cap.height + 2.0
        top_plate = [p.bounding_box() for p in cap.cell.polygons if (p.layer, p.datatype) == M4]
        plate = min(top_plate, key=lambda b: b[0][0])
        wire_y = cy + (plate[0][1] + plate[1][1]) / 2 + 4
        plate_x0, plate_x1 = cx + plate[0][0], cx + plate[1][0]
        track = highest.get(net)
        if name == CAPS[-1][0] and track and track[1] + 1 < plate_x1 - 1 and track[2] - 1 > plate_x0 + 1:
            # The lowest plate drops straight onto its net's track below in met4, which nothing
            # else uses, instead of a long spine up the block's edge
            ty, x0, x1 = track
            drop_x = snap((max(x0, plate_x0) + min(x1, plate_x1)) / 2)
            layout.rect(M4, drop_x - 0.5, ty, drop_x + 0.5, cy + plate[0][1] + 2.0)
            layout.via3(drop_x, ty)
            if net in PORTS:
                layout.rect(M4, 0.0, wire_y - 0.3, plate_x0 + 2.0, wire_y + 0.3)
                layout.label(M4, net, 0.3, wire_y)
        else:
            wire_x0 = 0.0 if net in PORTS else spine_x[net] - 0.2
            layout.rect(M4, wire_x0, wire_y - 0.5, plate_x0 + 2.0, wire_y + 0.5)
            if net in PORTS:
                layout.label(M4, net, 0.3, wire_y)
            layout.via3(spine_x[net], wire_y)
            layout.via2(spine_x[net], wire_y)
            spine_span[net].append(wire_y)
        ground_y = cy + cap.y0 + 2.0
        layout.rect(M3, spine_x["VSS"] - 0.2, ground_y - 0.5, cx + cap.x0 + 2.0, ground_y + 0.5)
        layout.via2(spine_x["VSS"], ground_y)
        spine_span["VSS"].append(ground_y)
    if y_cursor > cap_top:
        raise RuntimeError("capacitors do not fit over the array")

    # Spines, ports labelled at the bottom edge
    for net, x in spine_x.items():
        ys = spine_span[net]
        top_pin = net in PORTS and net in [n for _, n in CAPS]
        y0 = 0.0 if net in PORTS and not top_pin else min(ys)
        layout.rect(M2, x - 0.14, y0, x + 0.14, max(ys) + 0.2)
        if top_pin:
            continue
        if net in PORTS:
            layout.label(M2, net, x, 0.2)
        else:
            layout.label(M2, net, x, min(ys))

    BUILD.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(BUILD / "gavrel_core.gds"))
    width = x_origin + max(row["width"] for row in row_order)
    print(f"gavrel_core: {width:.2f} x {top_y:.2f} um, {len(spine_nets)} spines")


if __name__ == "__main__":
    main()
