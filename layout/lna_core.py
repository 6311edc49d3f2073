#!/usr/bin/env python3
import os
import subprocess
from pathlib import Path

import gdstk

# DEVICES
LENGTH = 0.13                    # um
MAIN_WIDTH = 10.0                # M2, um per instance
MAIN_FINGERS = 5
MAIN_COUNT = 12
CASCODE_WIDTH = 10.0             # M3
CASCODE_FINGERS = 5
CASCODE_COUNT = 16
UNIT_WIDTH = 40.0                # one M5 or M6 instance
UNIT_FINGERS = 8
AUX_COUNT = 8
REPLICA_COUNT = 8
DUMMY_FINGERS = 2                # at both ends of every array row
ARRAY_ROWS = 2

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = 2                          # datatype of a port's shape and label

# WIRING
GRID = 0.005
BUS = 1.2                        # source bus height, vss and mid
BUS_GAP = 0.4                    # drain strip end to source bus
GATE_GAP = 0.4                   # active to poly bar
POLY_BAR = 0.3
GATE_BAR_TOP = GATE_GAP + POLY_BAR - 0.02
LINE_GAP = 0.4                   # between M3 lines of one column
SIGNAL_BUS = 1.0                 # g_aux and rep buses under the array
RING_ACTIV = 0.8
RING_METAL = 1.2

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    count_x = int((x1 - x0 + space) / (size + space) + 1e-6)
    count_y = int((y1 - y0 + space) / (size + space) + 1e-6)
    if count_x < 1 or count_y < 1:
        raise ValueError(f"no room for a {size} um cut in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    start_x = snap(x0 + (x1 - x0 - count_x * (size + space) + space) / 2)
    start_y = snap(y0 + (y1 - y0 - count_y * (size + space) + space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def via1(cell, x0, y0, x1, y1):
    cuts(cell, VIA1, x0, y0, x1, y1, 0.19, 0.29)


def via2(cell, x0, y0, x1, y1):
    cuts(cell, VIA2, x0, y0, x1, y1, 0.19, 0.29)


def label(cell, layer, text, x0, y0, x1, y1):
    rect(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=PIN))


# KIT DEVICES
class Device:
    def __init__(self, width, fingers):
        self.name = f"nmos_w{width:g}_ng{fingers}".replace(".", "p")
        path = ROOT / "build" / "layout" / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
        parameters = f"w={width:g}u,l={LENGTH:g}u,ng={fingers}"
        subprocess.run(
            ["klayout", "-zz", "-rd", "cell=nmos", "-rd", f"params={parameters}", "-rd", f"out={path}",
             "-r", str(ROOT / "layout" / "pcell.py")],
            env=dict(os.environ, KLAYOUT_PATH=str(KIT)), check=True)
        if not path.exists():
            raise SystemExit(f"klayout wrote no {path}")
        self.cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == "nmos")
        self.cell.name = self.name

        def boxes(layer):
            shapes = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == layer]
            return sorted(shapes, key=lambda box: box[0][0])

        self.strips = [(box[0][0] + box[1][0]) / 2 for box in boxes(METAL1)]
        self.gates = [(box[0][0], box[1][0]) for box in boxes(GATPOLY)]
        self.height = max(box[1][1] for box in boxes(ACTIV))
        self.fingers = len(self.gates)
        self.pitch = self.strips[1] - self.strips[0]
        if self.fingers != fingers or len(self.strips) != fingers + 1:
            raise SystemExit(f"{self.name}: PCell drew {self.fingers} gates and {len(self.strips)} strips")


# ROW OF ABUTTED DEVICES
class Row:
    """Devices abutted on shared source strips, even strips are sources."""

    def __init__(self, top, devices, x, y):
        self.y = y
        self.height = devices[0].height
        self.segments = []
        self.strips = []
        for device in devices:
            first = len(self.strips) - 1 if self.strips else 0
            top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
            strips = [x + s for s in device.strips]
            self.strips = self.strips[:first] + strips if self.strips else strips
            gates = [(x + g0, x + g1) for g0, g1 in device.gates]
            self.segments.append({"first": first, "last": first + device.fingers, "gates": gates})
            x += device.fingers * device.pitch

    def sources_down(self, top, indices):
        for i in indices:
            c = self.strips[i]
            rect(top, METAL1, c - 0.08, self.y - BUS_GAP, c + 0.08, self.y + 0.01)

    def drains(self, top, indices):
        for i in indices:
            c = self.strips[i]
            rect(top, METAL1, c - 0.13, self.y, c + 0.13, self.y + self.height)
            cuts(top, VIA1, c - 0.095, self.y + 0.1, c + 0.095, self.y + self.height - 0.1, 0.19, 0.22)

    def drain_bar(self, top, first, last, top_edge=None):
        x0 = self.strips[first] - 0.2
        x1 = self.strips[last] + 0.2
        y1 = self.y + self.height - 0.05 if top_edge is None else top_edge
        rect(top, METAL2, x0, self.y + 0.05, x1, y1)
        return x0, x1

    def gate_bar(self, top, gates):
        """Poly bar over the fingers, contacted at every finger, and its Metal1 bar."""
        base = self.y + self.height
        for g0, g1 in gates:
            rect(top, GATPOLY, g0, base, g1, base + GATE_GAP)
            centre = (g0 + g1) / 2
            rect(top, CONT, centre - 0.08, base + GATE_GAP + 0.07, centre + 0.08, base + GATE_GAP + 0.23)
        rect(top, GATPOLY, gates[0][0] - 0.09, base + GATE_GAP, gates[-1][1] + 0.09, base + GATE_GAP + POLY_BAR)
        x0 = (gates[0][0] + gates[0][1]) / 2 - 0.13
        x1 = (gates[-1][0] + gates[-1][1]) / 2 + 0.13
        rect(top, METAL1, x0, base + GATE_GAP + 0.02, x1, base + GATE_BAR_TOP)
        return x0, x1

    def source_bus(self, top, x0, x1, tapped):
        y1 = self.y - BUS_GAP
        rect(top, METAL1, x0, y1 - BUS, x1, y1)
        if tapped:
            # The active runs on into the ring's tap so that the two merge, and the contacts
            # stop short of the ring's own.
            tap(top, x0, y1 - BUS + 0.2, x1, y1 - 0.2, overlap=0.5)

    def pitch_above(self):
        return self.height + GATE_BAR_TOP + 0.4 + BUS + BUS_GAP


def tap(cell, x0, y0, x1, y1, overlap=0.0):
    rect(cell, ACTIV, x0 - overlap, y0, x1 + overlap, y1)
    rect(cell, PSD, x0 - overlap - 0.03, y0 - 0.03, x1 + overlap + 0.03, y1 + 0.03)
    cuts(cell, CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.2)


def common_centroid(row, column):
    """ABBA over BAAB: True for an aux unit."""
    return (column % 4 in (0, 3)) != (row % 2 == 1)


def build():
    if AUX_COUNT != REPLICA_COUNT or (AUX_COUNT + REPLICA_COUNT) % (2 * ARRAY_ROWS) or ARRAY_ROWS % 2:
        raise SystemExit("the array needs equal aux and replica counts in an even number of rows and columns")
    if UNIT_FINGERS % 2 or DUMMY_FINGERS % 2:
        raise SystemExit("array devices need an even finger count to share source strips")
    columns = (AUX_COUNT + REPLICA_COUNT) // ARRAY_ROWS

    devices = {}

    def device(width, fingers):
        if (width, fingers) not in devices:
            devices[width, fingers] = Device(width, fingers)
        return devices[width, fingers]

    unit = device(UNIT_WIDTH, UNIT_FINGERS)
    dummy = device(UNIT_WIDTH * DUMMY_FINGERS / UNIT_FINGERS, DUMMY_FINGERS)
    main = device(MAIN_WIDTH, MAIN_FINGERS)
    cascode = device(CASCODE_WIDTH, CASCODE_FINGERS)

    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    for each in devices.values():
        library.add(each.cell)
    top = library.new_cell("lna_core")

    # WIDTHS
    pitch = unit.pitch
    array_width = (2 * DUMMY_FINGERS + columns * UNIT_FINGERS) * pitch + 2 * unit.strips[0]
    main_width = MAIN_COUNT * MAIN_FINGERS * pitch + 2 * main.strips[0]
    cascode_width = CASCODE_COUNT * CASCODE_FINGERS * pitch + 2 * cascode.strips[0]
    half = max(array_width, main_width, cascode_width) / 2
    ring_inner = half + 1.0

    # AUX AND REPLICA ARRAY
    rows = []
    y = 0.0
    for r in range(ARRAY_ROWS):
        row = Row(top, [dummy] + [unit] * columns + [dummy], -array_width / 2, y)
        rows.append(row)
        last = len(row.strips) - 1
        row.sources_down(top, [i for i in range(last + 1)
                               if i % 2 == 0 or i < DUMMY_FINGERS or i > last - DUMMY_FINGERS])
        row.drains(top, [i for i in range(DUMMY_FINGERS + 1, last - DUMMY_FINGERS, 2)])
        row.source_bus(top, -ring_inner, ring_inner, tapped=True)
        for index in (0, -1):
            segment = row.segments[index]
            x0, x1 = row.gate_bar(top, segment["gates"])
            outer = row.strips[segment["first"] if index == 0 else segment["last"]]
            strap_x0, strap_x1 = (outer - 0.08, x1) if index == 0 else (x0, outer + 0.08)
            rect(top, METAL1, strap_x0, row.y + row.height + GATE_GAP + 0.02, strap_x1, row.y + row.height + GATE_BAR_TOP)
            rect(top, METAL1, outer - 0.08, row.y + row.height - 0.1, outer + 0.08, row.y + row.height + GATE_BAR_TOP)
        y += row.pitch_above()

    # M3 LINES AND UNIT WIRING
    base = rows[0].y
    top_row = rows[-1]
    bus_aux = (base - BUS_GAP - SIGNAL_BUS, base - BUS_GAP)
    bus_rep = (bus_aux[0] - 0.6 - SIGNAL_BUS, bus_aux[0] - 0.6)
    main_y = y
    cascode_y = main_y + main.height + GATE_BAR_TOP + 0.4 + BUS + BUS_GAP
    mid_lines = []
    rep_lines = []
    for column in range(columns):
        bar_x0 = rows[0].strips[DUMMY_FINGERS + column * UNIT_FINGERS + 1] - 0.2
        bar_x1 = rows[0].strips[DUMMY_FINGERS + (column + 1) * UNIT_FINGERS - 1] + 0.2
        width = (bar_x1 - bar_x0 - 0.2 - 2 * LINE_GAP) / 3
        if width < 0.4:
            raise SystemExit("unit too narrow for three M3 lines")
        lines = {}
        for k, net in enumerate(("mid", "g_aux", "rep")):
            x0 = bar_x0 + 0.1 + k * (width + LINE_GAP)
            lines[net] = (x0, x0 + width)
        mid_lines.append(lines["mid"])
        rep_lines.append(lines["rep"])
        gate_top = top_row.y + top_row.height + GATE_BAR_TOP + 0.45
        rect(top, METAL3, lines["mid"][0], base + 0.05, lines["mid"][1], main_y + main.height - 0.05)
        rect(top, METAL3, lines["g_aux"][0], bus_aux[0], lines["g_aux"][1], gate_top)
        rect(top, METAL3, lines["rep"][0], bus_rep[0], lines["rep"][1], gate_top)
        via2(top, lines["g_aux"][0], bus_aux[0] + 0.1, lines["g_aux"][1], bus_aux[1] - 0.1)
        via2(top, lines["rep"][0], bus_rep[0] + 0.1, lines["rep"][1], bus_rep[1] - 0.1)

        for r, row in enumerate(rows):
            segment = row.segments[1 + column]
            aux = common_centroid(r, column)
            drain_net = "mid" if aux else "rep"
            row.drain_bar(top, segment["first"] + 1, segment["last"] - 1)
            x0, x1 = lines[drain_net]
            via2(top, x0, row.y + 0.1, x1, row.y + row.height - 0.1)
            row.gate_bar(top, segment["gates"])
            pad_net = "g_aux" if aux else "rep"
            x0, x1 = lines[pad_net]
            pad_y0 = row.y + row.height + 0.35
            pad_y1 = row.y + row.height + GATE_BAR_TOP + 0.45
            rect(top, METAL2, x0, pad_y0, x1, pad_y1)
            via1(top, x0, row.y + row.height + GATE_GAP + 0.02, x1, row.y + row.height + GATE_BAR_TOP)
            if aux:
                via2(top, x0, pad_y1 - 0.3, x1, pad_y1)
            else:
                # Replica gate-drain strap
                rect(top, METAL2, x0, row.y + row.height - 0.1, x1, pad_y0 + 0.1)

    signal_x0, signal_x1 = mid_lines[0][0] - 0.2, rep_lines[-1][1] + 1.2
    rect(top, METAL2, signal_x0, bus_aux[0], signal_x1, bus_aux[1])
    rect(top, METAL2, signal_x0, bus_rep[0], signal_x1, bus_rep[1])

    # MAIN DEVICE
    main_row = Row(top, [main] * MAIN_COUNT, -main_width / 2, main_y)
    last = len(main_row.strips) - 1
    main_row.sources_down(top, range(0, last + 1, 2))
    main_row.drains(top, range(1, last + 1, 2))
    main_row.source_bus(top, -ring_inner, ring_inner, tapped=True)
    drain_last = last if last % 2 else last - 1
    mid_x0, mid_x1 = main_row.drain_bar(top, 1, drain_last, top_edge=cascode_y - BUS_GAP)

    # The plate reaches every mid line of the array where the array is the wider.
    mid_x0 = min(mid_x0, mid_lines[0][0] - 0.2)
    mid_x1 = max(mid_x1, mid_lines[-1][1] + 0.2)
    rect(top, METAL2, mid_x0, main_y + 0.05, mid_x1, cascode_y - BUS_GAP)
    main_gate = main_row.gate_bar(top, [g for s in main_row.segments for g in s["gates"]])
    for x0, x1 in mid_lines:
        via2(top, x0, main_y + 0.1, x1, main_y + main.height - 0.1)

    # CASCODE
    cascode_row = Row(top, [cascode] * CASCODE_COUNT, -cascode_width / 2, cascode_y)
    last = len(cascode_row.strips) - 1
    cascode_row.sources_down(top, range(0, last + 1, 2))
    cascode_row.drains(top, range(1, last + 1, 2))
    bus_x0, bus_x1 = cascode_row.strips[0] - 0.3, cascode_row.strips[last] + 0.3
    cascode_row.source_bus(top, bus_x0, bus_x1, tapped=False)
    via1(top, max(mid_x0, bus_x0) + 0.1, cascode_y - BUS_GAP - BUS + 0.1,
         min(mid_x1, bus_x1) - 0.1, cascode_y - BUS_GAP - 0.1)
    drain_last = last if last % 2 else last - 1
    out_x0, out_x1 = cascode_row.drain_bar(top, 1, drain_last)
    cascode_gate = cascode_row.gate_bar(top, [g for s in cascode_row.segments for g in s["gates"]])

    # SUBSTRATE RING
    (x0, y0), (x1, y1) = top.bounding_box()
    y0 -= 0.6
    y1 += 0.6
    x0, x1 = -ring_inner, ring_inner
    margin = (RING_METAL - RING_ACTIV) / 2
    for box in ((x0 - RING_METAL, y0 - RING_METAL, x1 + RING_METAL, y0),
                (x0 - RING_METAL, y1, x1 + RING_METAL, y1 + RING_METAL),
                (x0 - RING_METAL, y0, x0, y1),
                (x1, y0, x1 + RING_METAL, y1)):
        rect(top, METAL1, *box)
        tap(top, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)

    # PORTS
    y_gate = main_y + main.height + GATE_GAP + 0.02
    label(top, METAL1, "g_main", main_gate[0], y_gate, main_gate[0] + 1.0, main_y + main.height + GATE_BAR_TOP)
    y_gate = cascode_y + cascode.height + GATE_GAP + 0.02
    label(top, METAL1, "g_cas", cascode_gate[0], y_gate, cascode_gate[0] + 1.0, cascode_y + cascode.height + GATE_BAR_TOP)
    label(top, METAL2, "out", out_x0, cascode_y + 0.05, out_x0 + 1.0, cascode_y + cascode.height - 0.05)
    label(top, METAL2, "g_aux", signal_x1 - 1.0, bus_aux[0], signal_x1, bus_aux[1])
    label(top, METAL2, "rep", signal_x1 - 1.0, bus_rep[0], signal_x1, bus_rep[1])
    label(top, METAL1, "vss", x0 - RING_METAL, y0, x0, y0 + 1.0)

    out = ROOT / "build" / "gds" / "lna_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"{out.relative_to(ROOT)}: {bx1 - bx0:.2f} x {by1 - by0:.2f} um, {(bx1 - bx0) * (by1 - by0):.0f} um2")


if __name__ == "__main__":
    build()
