#!/usr/bin/env python3
"""Pewcap drawn core on the IHP SG13G2 PCells."""

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
}

# Rules used by hand (um)
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2}
CONT = 0.16
VIA = 0.19
POLY_OVER_CONT = 0.07
METAL1_OVER_CONT = 0.05
METAL_OVER_VIA = 0.05
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    """Database units of a length in um."""
    return int(round(value * 1000))


class Device:
    """A placed PCell transistor and its terminals in the block's coordinates."""

    def __init__(self, name, kind, box, strips, gates, active):
        self.name = name
        self.kind = kind
        self.box = box
        self.strips = strips  # (x1, y1, x2, y2) of each source/drain Metal1 strip, left to right
        self.gates = gates  # (x1, y1, x2, y2) of each gate finger
        self.active = active  # (x1, y1, x2, y2)

    def strip(self, index):
        return self.strips[index]

    def centre(self, index):
        x1, _, x2, _ = self.strips[index]
        return snap((x1 + x2) / 2)


class Block:
    """One drawn cell: PCells placed one at a time, with wires, vias, ties and pins."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.devices = {}
        self._variants = {}

    # Shapes

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer(layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        return (x1, y1, x2, y2)

    def hwire(self, layer, x1, x2, y, width=None):
        """Horizontal wire centred on y."""
        half = (width or METAL_WIDTH[layer]) / 2
        return self.rect(layer, x1, snap(y - half), x2, snap(y + half))

    def vwire(self, layer, x, y1, y2, width=None):
        """Vertical wire centred on x."""
        half = (width or METAL_WIDTH[layer]) / 2
        return self.rect(layer, snap(x - half), y1, snap(x + half), y2)

    # PCells

    def _pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._variants:
            self._variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self._variants[key]

    def place(self, name, params, x, y):
        cell = self._pcell(name, params)
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return cell

    def mos(self, name, kind, w, l, x, y, ng=1):
        """Place an sg13_lv MOSFET with its active's lower left corner at (x, y)."""
        assert kind in ("nmos", "pmos")
        finger = w / ng
        assert abs(finger * 100 - round(finger * 100)) < 1e-6, f"{name}: finger {finger} um is no multiple of 10 nm"
        cell = self._pcell(kind, {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)})
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        metal = cell.shapes(self.layout.layer(*LAYERS["Metal1"]))
        poly = cell.shapes(self.layout.layer(*LAYERS["GatPoly"]))
        strips = sorted({(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in metal.each())})
        gates = sorted({(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in poly.each())})
        shift = lambda box: (x + box[0] / 1000, y + box[1] / 1000, x + box[2] / 1000, y + box[3] / 1000)
        strips = [shift(box) for box in strips]
        gates = [shift(box) for box in gates]
        assert len(strips) == ng + 1 and len(gates) == ng, f"{name}: unexpected PCell terminals"
        box = cell.bbox()
        active = (x, y, strips[-1][2] + (strips[0][0] - x), y + finger)
        device = Device(name, kind, shift((box.left, box.bottom, box.right, box.top)), strips, gates, active)
        self.devices[name] = device
        return device

    def ptap(self, x, y, width, height):
        """Substrate tie strip with its lower left corner at (x, y)."""
        self.place("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x, y)
        return (x, y, x + width, y + height)

    def ntap(self, x, y, width, height):
        """Well tie strip; the PCell draws its own NWell around it."""
        self.place("ntap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x, y)
        return (x, y, x + width, y + height)

    def ring(self, kind, x1, y1, x2, y2, width=0.5):
        """Guard ring of substrate ties ("p") or well ties ("n") whose outer edge is the box."""
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
        for box in sides:
            self.rect("Activ", *box)
            self.rect("Metal1", *box)
        if kind == "p":
            self.frame("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, width + 0.06)
        else:
            self.frame("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24, width + 0.48)

        # Space the contacts evenly along each side, corners included once
        pitch = CONT + 0.2
        middle = width / 2
        for (ax, ay), (bx, by) in [((x1 + middle, y1 + middle), (x2 - middle, y1 + middle)),
                                   ((x1 + middle, y2 - middle), (x2 - middle, y2 - middle)),
                                   ((x1 + middle, y1 + middle), (x1 + middle, y2 - middle)),
                                   ((x2 - middle, y1 + middle), (x2 - middle, y2 - middle))]:
            length = abs(bx - ax) + abs(by - ay)
            count = int(length // pitch)
            step = length / count
            horizontal = ay == by
            first = 0 if horizontal else 1
            last = count + 1 if horizontal else count
            for k in range(first, last):
                cx = snap(ax + k * step) if horizontal else ax
                cy = ay if horizontal else snap(ay + k * step)
                self.rect("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        return (x1, y1, x2, y2)

    def frame(self, layer, x1, y1, x2, y2, width):
        """Rectangular frame of one layer whose outer edge is the box."""
        self.rect(layer, x1, y1, x2, y1 + width)
        self.rect(layer, x1, y2 - width, x2, y2)
        self.rect(layer, x1, y1, x1 + width, y2)
        self.rect(layer, x2 - width, y1, x2, y2)

    # Connections

    def poly_contact(self, x, y):
        """Poly pad with one contact and its Metal1 landing, centred on (x, y)."""
        half = CONT / 2
        self.rect("GatPoly", x - half - POLY_OVER_CONT, y - half - POLY_OVER_CONT,
                  x + half + POLY_OVER_CONT, y + half + POLY_OVER_CONT)
        self.rect("Cont", x - half, y - half, x + half, y + half)
        return self.rect("Metal1", x - half, y - half - METAL1_OVER_CONT, x + half, y + half + METAL1_OVER_CONT)

    def via(self, bottom, top, x, y, tall=False):
        """Via stack between two metals, centred on (x, y); tall pads meet the area rule alone."""
        order = ["Metal1", "Metal2", "Metal3"]
        cuts = {"Metal1": "Via1", "Metal2": "Via2"}
        low, high = order.index(bottom), order.index(top)
        half = VIA / 2
        for level in range(low, high):
            self.rect(cuts[order[level]], x - half, y - half, x + half, y + half)
        for level in range(low, high + 1):
            # Enclose each cut by the line-end rule along x and the side rule along y.
            # A pad between two cuts meets the metal area rule alone.
            reach = 0.25 if tall or low < level < high else half + 0.01
            self.rect(order[level], x - half - METAL_OVER_VIA, y - reach, x + half + METAL_OVER_VIA, y + reach)

    def gate_contact(self, device, index, y, x=None):
        """Extend a long gate finger past its active to a poly contact centred at height y."""
        x1, y1, x2, y2 = device.gates[index]
        x = snap(x1 + CONT / 2 + POLY_OVER_CONT) if x is None else x
        if y > y2:
            self.rect("GatPoly", x1, y2 - 0.01, x2, y)
        else:
            self.rect("GatPoly", x1, y, x2, y1 + 0.01)
        self.poly_contact(x, y)
        return x

    def tie_dummy(self, device, rail_y, contact_y):
        """Tie every strip of a dummy to the rail, and each gate over the active to the strip on its left."""
        for index, strip in enumerate(device.strips):
            self.vwire("Metal1", device.centre(index), rail_y, strip[3])
        for index in range(len(device.gates)):
            x = self.gate_contact(device, index, contact_y)
            left = device.strips[index]
            self.vwire("Metal1", device.centre(index), left[1], contact_y)
            self.hwire("Metal1", left[0], x + CONT / 2, contact_y, CONT + 2 * METAL1_OVER_CONT)

    def pin(self, net, layer, x1, y1, x2, y2):
        """Label a port on metal, with its pin shape, in the top cell."""
        self.rect(layer + ".pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        text.size = 100
        self.cell.shapes(self.layer(layer + ".text")).insert(text)


def bar_row(block, units, rail_y, active_y, tracks, diodes=()):
    """Gates joined by a poly bar under the actives, even strips down to the rail, odd strips up to tracks.

    Each odd strip gets a contact on the bar below it, where no strip crosses, and a
    Metal2 line joins the contacts. Returns the span of each track and the bar's height.
    """
    bar_bottom, bar_top = active_y - 0.7, active_y - 0.38
    bar_y = snap(active_y - 0.54)
    spans = {}
    for device, net in units:
        for gate in device.gates:
            block.rect("GatPoly", gate[0], bar_top - 0.02, gate[2], gate[1] + 0.01)
        for index, strip in enumerate(device.strips):
            x = device.centre(index)
            if index % 2 == 0:
                block.vwire("Metal1", x, rail_y, strip[3])
                continue
            block.vwire("Metal1", x, strip[1], tracks[net])
            block.via("Metal1", "Metal2", x, tracks[net])
            block.poly_contact(x, bar_y)
            block.via("Metal1", "Metal2", x, bar_y)
            # Widen the pad to the Metal1 area rule
            block.rect("Metal1", x - 0.145, bar_y - 0.18, x + 0.145, bar_y + 0.18)
            if net in diodes:
                block.vwire("Metal1", x, bar_y, strip[1])
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    gates = [gate for device, _ in units for gate in device.gates]
    contacts = [x for low, high in spans.values() for x in (low, high)]
    block.rect("GatPoly", min(min(gate[0] for gate in gates), min(contacts) - 0.15), bar_bottom,
               max(max(gate[2] for gate in gates), max(contacts) + 0.15), bar_top)
    block.hwire("Metal2", min(contacts) - 0.145, max(contacts) + 0.145, bar_y)
    for net, (low, high) in spans.items():
        block.hwire("Metal2", low - 0.145, high + 0.145, tracks[net])
    return spans, bar_y


def after(device, gap):
    """Left edge of the next device, gap um right of this one's active."""
    return snap(device.strips[-1][2] + 0.07 + gap)


def inverter_column(block, name, x, wn, wp, nmos_top, pmos_bottom, contact_y, join=True):
    """NMOS under PMOS with one shared gate, sources left and drains right."""
    n = block.mos(name + "_n", "nmos", wn, 0.13, x, nmos_top - wn)
    p = block.mos(name + "_p", "pmos", wp, 0.13, x, pmos_bottom)

    # Join the gates across the gap and contact them left of the gate
    gate = n.gates[0]
    block.rect("GatPoly", gate[0], n.gates[0][3], gate[2], p.gates[0][1])
    block.rect("GatPoly", x + 0.09, contact_y - 0.15, gate[2], contact_y + 0.15)
    block.poly_contact(x + 0.22, contact_y)

    # Join the drains across the gap
    if join:
        block.vwire("Metal1", n.centre(1), n.strip(1)[1], p.strip(1)[3])
    return n, p


def draw_buffer(layout):
    block = Block(layout, "buffer")

    # Rows and tracks
    rail = 0.6
    nmos_top = 4.0
    pmos_bottom = 6.6
    contact_y = 5.3
    tracks = [4.55, 5.05, 5.55, 6.05]
    columns = {"inv0": 1.0, "inv5": 2.6, "inv1": 4.2, "inv2": 5.8, "pass": 8.2, "inv3": 10.6, "inv4": 12.2}
    sizes = {"inv0": (0.5, 1.0), "inv5": (1.0, 2.0), "inv1": (1.5, 3.0), "inv2": (1.5, 3.0),
             "inv3": (3.0, 6.0), "inv4": (3.0, 6.0)}
    width = 14.2
    pmos_top = pmos_bottom + 6.0
    tap_bottom = pmos_top + 0.6

    # Place the inverters
    inverters = {}
    for name, (wn, wp) in sizes.items():
        inverters[name] = inverter_column(block, name, columns[name], wn, wp, nmos_top, pmos_bottom, contact_y)

    # Tie sources to the rails
    for n, p in inverters.values():
        block.vwire("Metal1", n.centre(0), rail / 2, n.strip(0)[3])
        block.vwire("Metal1", p.centre(0), p.strip(0)[1], tap_bottom + 0.5)

    # Place the pass gate, whose gates tie to the opposite rails over Metal3
    x = columns["pass"]
    pass_n = block.mos("pass_n", "nmos", 1.5, 0.13, x, nmos_top - 1.5)
    pass_p = block.mos("pass_p", "pmos", 3.0, 0.13, x, pmos_bottom)
    for index in (0, 1):
        block.vwire("Metal1", pass_n.centre(index), pass_n.strip(index)[1], pass_p.strip(index)[3])
    gate = pass_n.gates[0]
    block.rect("GatPoly", x - 0.5, gate[1] - 0.3, gate[2], gate[1])
    block.poly_contact(x - 0.35, gate[1] - 0.15)
    block.via("Metal1", "Metal3", x - 0.35, gate[1] - 0.15, tall=True)
    block.vwire("Metal3", x - 0.35, gate[1] - 0.15, tap_bottom + 0.5)
    block.via("Metal1", "Metal3", x - 0.35, tap_bottom + 0.5)
    gate = pass_p.gates[0]
    block.rect("GatPoly", gate[0], gate[3], x + 1.3, gate[3] + 0.3)
    block.poly_contact(x + 1.15, gate[3] + 0.15)
    block.via("Metal1", "Metal3", x + 1.15, gate[3] + 0.15, tall=True)
    block.vwire("Metal3", x + 1.15, rail / 2, gate[3] + 0.15)
    block.via("Metal1", "Metal3", x + 1.15, rail / 2)

    # Route the nets on Metal2 tracks in the gap
    def gate_tap(name, track):
        gx = columns[name] + 0.22
        block.vwire("Metal1", gx, contact_y, tracks[track])
        block.via("Metal1", "Metal2", gx, tracks[track])
        return gx

    def drain_tap(name, track):
        n, _ = inverters[name]
        dx = n.centre(1)
        block.via("Metal1", "Metal2", dx, tracks[track])
        return dx

    def strip_tap(device, index, track):
        sx = device.centre(index)
        block.via("Metal1", "Metal2", sx, tracks[track])
        return sx

    def run(track, *xs):
        block.hwire("Metal2", min(xs) - 0.145, max(xs) + 0.145, tracks[track])

    run(1, 0.145, gate_tap("inv0", 1))
    run(0, drain_tap("inv0", 0), gate_tap("inv5", 0), gate_tap("inv1", 0))
    run(2, drain_tap("inv5", 2), width - 0.2)
    run(1, drain_tap("inv1", 1), gate_tap("inv2", 1), strip_tap(pass_n, 0, 1))
    run(0, drain_tap("inv2", 0), gate_tap("inv3", 0))
    run(3, strip_tap(pass_n, 1, 3), gate_tap("inv4", 3))
    run(1, drain_tap("inv3", 1), width - 0.2)
    run(0, drain_tap("inv4", 0), width - 0.2)

    # Rails, ties and well
    block.ptap(0, 0, width, rail)
    block.hwire("Metal1", 0, width, rail / 2, 0.5)
    block.ntap(0, tap_bottom, width, 1.0)
    block.hwire("Metal1", 0, width, tap_bottom + 0.5, 0.8)
    block.rect("NWell", -0.4, pmos_bottom - 0.31, width + 0.4, tap_bottom + 1.24)

    # Ports
    block.pin("vss", "Metal1", 0, 0.1, width, 0.5)
    block.pin("vdd", "Metal1", 0, tap_bottom + 0.15, width, tap_bottom + 0.85)
    block.pin("in", "Metal2", 0.05, tracks[1] - 0.1, 0.45, tracks[1] + 0.1)
    block.pin("osc", "Metal2", width - 0.5, tracks[2] - 0.1, width - 0.1, tracks[2] + 0.1)
    block.pin("chg_b", "Metal2", width - 0.5, tracks[1] - 0.1, width - 0.1, tracks[1] + 0.1)
    block.pin("chg", "Metal2", width - 0.5, tracks[0] - 0.1, width - 0.1, tracks[0] + 0.1)
    return block


def draw_steering(layout):
    block = Block(layout, "steering")

    # Rows, tracks and columns
    rail = 0.6
    nmos_bottom = 1.3
    nmos_top = 5.3
    pmos_bottom = 7.2
    contact_y = 5.75
    chg_track = 6.35
    chg_b_track = 6.85
    low_track = 0.95
    dummy_x, node_x, sink_x = 0.0, 2.1, 4.2
    follower_x = 6.1
    width = 16.9

    # Place the switches, NMOS under PMOS in three columns
    dn = block.mos("XMD1", "nmos", 3.0, 0.3, dummy_x, nmos_top - 3.0)
    dp = block.mos("XMD2", "pmos", 1.3, 1.0, dummy_x, pmos_bottom)
    n1 = block.mos("XMN1", "nmos", 4.0, 0.3, node_x, nmos_bottom)
    p1 = block.mos("XMP1", "pmos", 2.6, 1.0, node_x, pmos_bottom)
    n2 = block.mos("XMN2", "nmos", 4.0, 0.13, sink_x, nmos_bottom)
    p2 = block.mos("XMP2", "pmos", 2.6, 1.0, sink_x, pmos_bottom)
    pmos_top = p1.active[3]

    # Place the follower beside its diode, and the lower diode beside its copy.
    # The XMN5 drain lines up over the XMN4 source, which it joins.
    n3 = block.mos("XMN3", "nmos", 24.0, 1.0, follower_x, nmos_bottom, ng=6)
    n4 = block.mos("XMN4", "nmos", 4.0, 1.0, n3.active[2] + 0.3, nmos_bottom)
    n5 = block.mos("XMN5", "nmos", 1.0, 4.0, n4.strip(1)[0] - 4.45, 7.7)
    length = n5.active[2] - n5.active[0]
    n6 = block.mos("XMN6", "nmos", 1.0, 4.0, n5.active[0] - 0.3 - length, 7.7)

    # Join the switch gates across the gap and contact them off the node side.
    # The dummy gate steps right so that chg keeps clear of the node wire.
    gate = dn.gates[0]
    block.rect("GatPoly", gate[0], gate[3], dummy_x + 1.0, gate[3] + 0.3)
    block.rect("GatPoly", dummy_x + 0.7, gate[3], dummy_x + 1.0, dp.gates[0][1])
    block.poly_contact(dummy_x + 0.85, contact_y)
    gate = n1.gates[0]
    block.rect("GatPoly", gate[0], gate[3], gate[2], p1.gates[0][1])
    block.rect("GatPoly", gate[0], contact_y - 0.15, n1.centre(1) + 0.15, contact_y + 0.15)
    block.poly_contact(n1.centre(1), contact_y)
    gate = n2.gates[0]
    block.rect("GatPoly", gate[0], gate[3], gate[2], p2.gates[0][1])
    block.rect("GatPoly", n2.centre(0) - 0.15, contact_y - 0.15, gate[2], contact_y + 0.15)
    block.poly_contact(n2.centre(0), contact_y)

    # Route chg and chg_b on Metal2 tracks in the gap
    for x, track in ((dummy_x + 0.85, chg_track), (n1.centre(1), chg_b_track), (n2.centre(0), chg_track)):
        block.vwire("Metal1", x, contact_y, track)
        block.via("Metal1", "Metal2", x, track)
    block.hwire("Metal2", dummy_x + 0.705, width, chg_track)
    block.hwire("Metal2", n1.centre(1) - 0.145, width, chg_b_track)

    # Close node around the dummies, away from the gap tracks
    block.rect("Metal1", dn.strip(0)[0], nmos_top - 0.16, n1.strip(0)[2], nmos_top)
    block.vwire("Metal1", dn.centre(0), nmos_top, pmos_bottom)
    block.rect("Metal1", dp.strip(0)[0], pmos_bottom, p1.strip(0)[2], pmos_bottom + 0.16)

    # Join isnk under the switches
    block.vwire("Metal1", n1.centre(1), low_track, nmos_bottom)
    block.vwire("Metal1", n2.centre(0), low_track, nmos_bottom)
    block.hwire("Metal1", n1.strip(1)[0], n2.strip(0)[2], low_track)
    isnk_x = snap((n1.centre(1) + n2.centre(0)) / 2)
    block.via("Metal1", "Metal2", isnk_x, low_track)
    block.vwire("Metal2", isnk_x, 0, low_track)

    # Tie isrc sources to the well-tie rail
    tap_bottom = pmos_top + 0.6
    for x in (p1.centre(1), p2.centre(0)):
        block.vwire("Metal1", x, pmos_top, tap_bottom + 0.5)

    # Take vss from XMP2 down to the rail on Metal3
    vss_x = p2.centre(1)
    block.vwire("Metal1", vss_x, contact_y, pmos_bottom)
    block.via("Metal1", "Metal3", vss_x, contact_y)
    block.vwire("Metal3", vss_x, rail / 2, contact_y)
    block.via("Metal1", "Metal3", vss_x, rail / 2)

    # Join park from the XMN2 drain, the follower sources and the XMN6 drain
    block.rect("Metal1", n2.strip(1)[0], nmos_bottom, n3.strip(0)[2], nmos_bottom + 0.16)
    park_y = 5.98
    for index in (0, 2, 4, 6):
        block.vwire("Metal1", n3.centre(index), nmos_top, park_y + 0.08)
    block.hwire("Metal1", n3.strip(0)[0], n3.strip(6)[2], park_y)
    block.vwire("Metal1", n6.centre(0), park_y, n6.active[1])

    # Join the follower and diode gates on top, and tie ipark below XMN4
    block.rect("GatPoly", n3.gates[0][0], nmos_top + 0.18, n4.gates[0][2], nmos_top + 0.48)
    gate = n4.gates[0]
    block.rect("GatPoly", n4.strip(0)[0] - 0.07, gate[1] - 0.3, gate[2], gate[1])
    block.poly_contact(n4.centre(0), gate[1] - 0.15)
    block.vwire("Metal1", n4.centre(0), gate[1] - 0.15, nmos_bottom)
    block.hwire("Metal1", n4.strip(0)[0], width, low_track)

    # Join the follower drains to vdd below the row
    for index in (1, 3, 5):
        block.vwire("Metal1", n3.centre(index), low_track, nmos_bottom)
    block.hwire("Metal1", n3.strip(1)[0], n3.strip(5)[2], low_track)
    vdd_x = n3.centre(3)
    block.via("Metal1", "Metal2", vdd_x, low_track)
    block.vwire("Metal2", vdd_x, 0, low_track)

    # Join the stack nodes of XMN4, XMN5 and XMN6
    block.rect("GatPoly", n6.gates[0][0], n6.active[1] - 0.48, n5.strip(1)[2] + 0.07, n6.active[1] - 0.18)
    block.poly_contact(n5.centre(1), n5.active[1] - 0.33)
    block.vwire("Metal1", n4.centre(1), nmos_top, n5.active[1])

    # Tie the XMN5 and XMN6 sources to vss at XMP2
    vss_y = 9.1
    for x in (n6.centre(1), n5.centre(0)):
        block.vwire("Metal1", x, n5.active[3], vss_y + 0.1)
    block.hwire("Metal1", p2.strip(1)[0], n5.strip(0)[2], vss_y, 0.2)

    # Rails, ties and the isrc well
    block.ptap(0, 0, width, rail)
    block.hwire("Metal1", 0, width, rail / 2, 0.5)
    well_right = p2.active[2]
    block.ntap(0, tap_bottom, well_right, 1.0)
    block.hwire("Metal1", 0, well_right, tap_bottom + 0.5, 0.8)
    block.rect("NWell", -0.31, pmos_bottom - 0.31, well_right + 0.31, tap_bottom + 1.24)

    # Cover the PMOS row with one pSD. The PCells' own pSD leave slots between
    # neighbours that break the 0.31 um pSD spacing.
    block.rect("pSD", -0.18, pmos_bottom - 0.3, well_right + 0.18, pmos_top + 0.3)

    # Ports
    block.pin("vss", "Metal1", 0, 0.1, width, 0.5)
    block.pin("isrc", "Metal1", 0, tap_bottom + 0.15, well_right, tap_bottom + 0.85)
    block.pin("node", "Metal1", dn.strip(0)[0], nmos_top + 0.2, dn.strip(0)[2], pmos_bottom - 0.2)
    block.pin("isnk", "Metal2", isnk_x - 0.1, 0, isnk_x + 0.1, 0.4)
    block.pin("vdd", "Metal2", vdd_x - 0.1, 0, vdd_x + 0.1, 0.4)
    block.pin("ipark", "Metal1", width - 0.4, low_track - 0.08, width, low_track + 0.08)
    block.pin("chg", "Metal2", width - 0.4, chg_track - 0.1, width, chg_track + 0.1)
    block.pin("chg_b", "Metal2", width - 0.4, chg_b_track - 0.1, width, chg_b_track + 0.1)
    return block




# Mirrors

# Unit array: rows of slots, each a pair of unit fingers around their shared
# drain, or a single finger beside a dummy
ROWS = 9
COLUMNS = 11
SLOT = 13.94
PAIRS = {"ref": 8, "park": 8, "fix": 29, "sref": 20, "bit5": 16, "bit4": 8, "bit3": 4, "bit2": 2, "bit1": 1}
ARRAY_NETS = ["pref_s", "fix_s", "bit0_s", "bit1_s", "bit2_s", "bit3_s", "bit4_s", "bit5_s", "sref_s", "park_s"]

# Cascodes in one row over the array: name, w, l, ng, net of the even strips, net of the odd strips
CASCODES = [
    ("XPbpd", 1.0, 2.6, 1, "vdd", "vbpd_s"),
    ("XPbpd_c", 4.0, 0.5, 1, "vbpd_s", "vbpd"),
    ("XPref_c", 16.0, 0.5, 4, "pref_s", "pref"),
    ("XPpark_c", 4.0, 0.5, 1, "park_s", "ipark"),
    ("XPsref_c", 10.2, 0.5, 3, "sref_s", "sense"),
    ("XPfix_c", 14.6, 0.5, 4, "fix_s", "isrc"),
    ("XPbit5_c", 8.0, 0.5, 2, "bit5_s", "bit5"),
    ("XPbit4_c", 4.0, 0.5, 1, "bit4_s", "bit4"),
    ("XPbit3_c", 2.0, 0.5, 1, "bit3_s", "bit3"),
    ("XPbit2_c", 1.0, 0.5, 1, "bit2_s", "bit2"),
    ("XPbit1_c", 0.5, 0.5, 1, "bit1_s", "bit1"),
    ("XPbit0_c", 0.25, 0.5, 1, "bit0_s", "bit0"),
]
SOURCE_TRACKS = ["vbpd_s", "pref_s", "park_s", "sref_s", "fix_s", "bit5_s", "bit4_s", "bit3_s", "bit2_s", "bit1_s",
                 "bit0_s"]
OUTPUT_TRACKS = ["vbn", "vbpd", "pref", "ipark", "sense", "isrc", "bit5", "bit4", "bit3", "bit2", "bit1", "bit0"]

# Reference units outside the array, fingers in each row. A mismatch among them
# only scales the nominal current, which calibration trims, so they need no
# common centroid.
REFERENCE_ROWS = (10, 10, 10, 10, 8)
REFERENCE_PITCH = 3.3


def drain_net(name):
    return "pref_s" if name == "ref" else name + "_s"


def array_plan():
    """Contents of every (row, column) slot, point-symmetric about the centre slot."""
    row, column = ROWS // 2, COLUMNS // 2
    plan = {(row, column): "halves", (row - 1, column): "bit0", (row + 1, column): "bit1",
            (row - 1, column - 1): "bit2", (row + 1, column + 1): "bit2"}
    for slot in ((row - 1, column + 1), (row + 1, column - 1), (row, column - 1), (row, column + 1)):
        plan[slot] = "bit3"

    # The odd pair of the fixed part and a dummy pair take opposite corners
    plan[(0, 0)] = "fix"
    plan[(ROWS - 1, COLUMNS - 1)] = "spare"

    # Spread the rest along a snake through the lower half, mirrored through the centre
    half = [(r, c) for r in range(ROWS) for c in range(COLUMNS)
            if r * COLUMNS + c < row * COLUMNS + column and (r, c) not in plan]
    half.sort(key=lambda slot: (slot[0], slot[1] if slot[0] % 2 == 0 else -slot[1]))
    shares = {"fix": 14, "sref": 10, "bit5": 8, "ref": 4, "park": 4, "bit4": 4}
    assert sum(shares.values()) == len(half)
    placed = dict.fromkeys(shares, 0)
    for count, slot in enumerate(half, start=1):
        name = max(shares, key=lambda device: shares[device] * count / len(half) - placed[device])
        placed[name] += 1
        plan[slot] = name
        plan[(ROWS - 1 - slot[0], COLUMNS - 1 - slot[1])] = name

    counted = {}
    for name in plan.values():
        counted[name] = counted.get(name, 0) + 1
    assert all(counted[name] == count for name, count in PAIRS.items()), counted
    return plan


def row_nets(plan, row):
    nets = set()
    for column in range(COLUMNS):
        name = plan[(row, column)]
        nets |= {"halves": {"fix_s", "sref_s"}, "spare": set()}.get(name, {drain_net(name)})
    return sorted(nets, key=ARRAY_NETS.index)


def unit_row(block, plan, row, rail, active, tracks, left, first, right):
    """One row of unit fingers with a dummy at each end; returns the track spans and the bar height."""
    rail_y = rail + 0.5
    dummies = [block.mos(f"dummy_{row}_left", "pmos", 0.5, 6.0, left, active),
               block.mos(f"dummy_{row}_right", "pmos", 0.5, 6.0, right, active)]
    units = []
    for column in range(COLUMNS):
        name = plan[(row, column)]
        x = first + column * SLOT
        tag = f"{row}_{column}"
        if name == "halves":
            units.append((block.mos("XPfix_half_" + tag, "pmos", 0.25, 6.0, x, active), "fix_s"))
            units.append((block.mos("XPsref_half_" + tag, "pmos", 0.25, 6.0, x + 6.96, active), "sref_s"))
        elif name == "bit0":
            units.append((block.mos("XPbit0_" + tag, "pmos", 0.5, 6.0, x, active), "bit0_s"))
            dummies.append(block.mos("dummy_" + tag, "pmos", 0.5, 6.0, x + 6.96, active))
        elif name == "spare":
            dummies.append(block.mos("dummy_" + tag, "pmos", 1.0, 6.0, x, active, ng=2))
        else:
            units.append((block.mos(f"XP{name}_{tag}", "pmos", 1.0, 6.0, x, active, ng=2), drain_net(name)))

    # Dummies are tied to vdd above the row, clear of the pref bar below it
    for device in dummies:
        block.tie_dummy(device, rail_y, active + 0.9)
    return bar_row(block, units, rail_y, active, tracks)


def reference_block(block, bottom, left, strap, links):
    """Rows of reference fingers, each with a dummy at both ends and a well tie under it."""
    right = left
    for index, count in enumerate(REFERENCE_ROWS):
        rail = snap(bottom + index * REFERENCE_PITCH)
        active = rail + 1.9
        track = snap(active + 1.1)
        device = block.mos(f"XPref_{index}", "pmos", 0.5 * count, 6.0, left + 6.68 + 0.24, active, ng=count)
        dummies = [block.mos(f"dummy_reference_{index}_left", "pmos", 0.5, 6.0, left, active),
                   block.mos(f"dummy_reference_{index}_right", "pmos", 0.5, 6.0, after(device, 0.24), active)]
        for dummy in dummies:
            block.tie_dummy(dummy, rail + 0.5, active + 0.9)
        spans, bar_y = bar_row(block, [(device, "pref_s")], rail + 0.5, active, {"pref_s": track})

        # Drains and gates out to the links on Metal3
        block.hwire("Metal2", spans["pref_s"][1], links["pref_s"] + 0.145, track)
        block.via("Metal2", "Metal3", links["pref_s"], track)
        block.hwire("Metal2", spans["pref_s"][1], links["pref"] + 0.145, bar_y)
        block.via("Metal2", "Metal3", links["pref"], bar_y)

        # Well tie under the sources, fed from the strap
        right = max(right, dummies[1].active[2])
        block.ntap(left - 1.3, rail, dummies[1].active[2] - left + 1.6, 1.0)
        block.hwire("Metal1", strap - 0.2, dummies[1].active[2] + 0.3, rail + 0.5, 0.8)
        block.via("Metal1", "Metal2", strap, rail + 0.5)
    top = snap(bottom + len(REFERENCE_ROWS) * REFERENCE_PITCH)
    block.rect("NWell", left - 1.5, bottom - 0.24, right + 0.5, top - 0.12)
    assert right + 0.5 < links["pref_s"] - 0.5
    return {"top": top, "vdd": rail + 0.5, "drain": track, "gate": bar_y}


def cascode_row(block, base, start, bus, riser):
    """PMOS cascodes on one vbpd bar, sources down to tracks from the buses, drains up to output tracks."""
    rail_y = base + 0.5
    sources = {net: snap(base + 1.5 + 0.44 * index) for index, net in enumerate(SOURCE_TRACKS)}
    active = snap(sources[SOURCE_TRACKS[-1]] + 0.58)
    bar_bottom, bar_top = active + 4.38, active + 4.7
    bar_y = snap(active + 4.54)
    outputs = {net: snap(bar_top + 0.5 + 0.44 * index) for index, net in enumerate(OUTPUT_TRACKS)}
    spans = {}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # Place the cascodes and the cascode bias stack
    x = start
    gates = []
    for name, w, l, ng, even, odd in CASCODES:
        device = block.mos(name, "pmos", w, l, x, active, ng=ng)
        x = after(device, 0.6)
        for gate in device.gates:
            block.rect("GatPoly", gate[0], gate[3] - 0.01, gate[2], bar_bottom + 0.02)
            gates.append(gate)
        for index, strip in enumerate(device.strips):
            net = even if index % 2 == 0 else odd
            sx = device.centre(index)
            if net == "vdd":
                block.vwire("Metal1", sx, rail_y, strip[3])
            elif net in sources:
                block.vwire("Metal1", sx, sources[net], strip[3])
                block.via("Metal1", "Metal2", sx, sources[net])
                reach(net, sx)
            else:
                block.vwire("Metal1", sx, strip[1], outputs[net])
                block.via("Metal1", "Metal2", sx, outputs[net])
                reach(net, sx)
                if net == "vbpd":
                    block.poly_contact(sx, bar_y)
    block.rect("GatPoly", min(gate[0] for gate in gates), bar_bottom, max(gate[2] for gate in gates), bar_top)
    block.rect("pSD", start - 0.18, active - 0.3, x - 0.42, active + 4.3)

    # Place the NMOS cascode bias source, its gate contacted under the active and taken to the pref bus
    source = block.mos("XPbn", "pmos", 2.0, 1.0, x + 0.2, active)
    assert after(source, 0.3) < bus["pref_s"] - 0.3
    block.vwire("Metal1", source.centre(0), rail_y, source.strip(0)[3])
    gate_x = snap((source.gates[0][0] + source.gates[0][2]) / 2)
    block.gate_contact(source, 0, active - 0.45, gate_x)
    block.hwire("Metal1", gate_x - 0.08, bus["pref"], active - 0.45, 0.26)
    block.via("Metal1", "Metal3", bus["pref"], active - 0.45, tall=True)
    drain = source.centre(1)
    block.vwire("Metal1", drain, source.strip(1)[1], outputs["vbn"])
    block.via("Metal1", "Metal2", drain, outputs["vbn"])
    reach("vbn", drain)

    # Tracks, out to the buses and lines at the right
    for net, (low, high) in spans.items():
        y = sources.get(net, outputs.get(net))
        block.hwire("Metal2", low - 0.145, high + 0.145, y)
    for net in ARRAY_NETS:
        block.hwire("Metal2", spans[net][1], bus[net] + 0.145, sources[net])
        block.via("Metal2", "Metal3", bus[net], sources[net])
    for net, target in (("vbpd", riser["vbpd"]), ("pref", bus["pref"]), ("sense", riser["sense"]),
                        ("vbn", riser["vbn"])):
        block.hwire("Metal2", spans[net][1], target + 0.145, outputs[net])
        block.via("Metal2", "Metal3", target, outputs[net])

    # Well tie rail, fed from the vdd line at the right. The tie stops 1 um inside
    # the well, because the deck derives an nBuLay from the well 1 um in, and the
    # tie's own nBuLay must not stand out of it.
    right = after(source, 0.3)
    block.ntap(start + 0.5, base, right - start - 2.0, 1.0)
    block.hwire("Metal1", start - 0.5, riser["vdd"] + 0.145, rail_y, 0.8)
    block.via("Metal1", "Metal3", riser["vdd"], rail_y, tall=True)
    block.rect("NWell", start - 0.8, base - 0.3, right + 0.3, bar_top + 0.2)
    return {"tracks": outputs, "sources": sources, "spans": spans}


def switch_band(block, base, left, strap, height):
    """Trim inverters and bit switches: NMOS over a substrate tie rail, PMOS under a well tie rail."""
    rail_y = base + 0.3
    nmos_top = base + 1.6
    contact_y = base + 2.9
    pmos_bottom = base + 4.4
    tap_bottom = pmos_bottom + 1.6
    # en_b, en, isnk and isrc; the upper two clear the trim via stacks
    tracks = [snap(base + offset) for offset in (2.15, 2.65, 3.5, 4.0)]
    group = 6.6
    right = left + 5 * group + 4.8 + 0.81
    isnk_x, isrc_x = snap(right + 0.9), snap(right + 1.5)
    bits, trims = {}, {}
    isnk_from = isrc_from = None
    for index in range(6):
        bit = 5 - index
        xa = left + index * group
        xb, xc, xd = xa + 1.6, xa + 3.2, xa + 4.8
        na, pa = inverter_column(block, f"inv{bit}a", xa, 0.5, 1.0, nmos_top, pmos_bottom, contact_y)
        nb, pb = inverter_column(block, f"inv{bit}b", xb, 0.5, 1.0, nmos_top, pmos_bottom, contact_y)
        nc, pc = inverter_column(block, f"switch{bit}", xc, 0.3, 0.5, nmos_top, pmos_bottom, contact_y, join=False)
        pd = block.mos(f"XPoff{bit}", "pmos", 0.5, 0.13, xd, pmos_bottom)

        # Inverter supplies
        for n, p in ((na, pa), (nb, pb)):
            block.vwire("Metal1", n.centre(0), rail_y, n.strip(0)[3])
            block.vwire("Metal1", p.centre(0), p.strip(0)[1], tap_bottom + 0.5)

        # Trim input up to the top edge
        block.via("Metal1", "Metal3", xa + 0.22, contact_y, tall=True)
        block.vwire("Metal3", xa + 0.22, contact_y, height)
        trims[bit] = xa + 0.22

        # Gate of the lone PMOS switch, contacted in the gap like the columns
        gate = pd.gates[0]
        block.rect("GatPoly", gate[0], contact_y - 0.15, gate[2], gate[1] + 0.01)
        block.rect("GatPoly", xd + 0.09, contact_y - 0.15, gate[2], contact_y + 0.15)
        block.poly_contact(xd + 0.22, contact_y)

        # Enables
        for x, track in ((xb + 0.22, 0), (xc + 0.22, 0), (xd + 0.22, 1)):
            block.vwire("Metal1", x, tracks[track], contact_y)
            block.via("Metal1", "Metal2", x, tracks[track])
        block.via("Metal1", "Metal2", na.centre(1), tracks[0])
        block.via("Metal1", "Metal2", nb.centre(1), tracks[1])
        block.hwire("Metal2", na.centre(1) - 0.145, xc + 0.22 + 0.145, tracks[0])
        block.hwire("Metal2", nb.centre(1) - 0.145, xd + 0.22 + 0.145, tracks[1])

        # Switched outputs
        block.vwire("Metal1", nc.centre(1), nc.strip(1)[1], tracks[2])
        block.via("Metal1", "Metal2", nc.centre(1), tracks[2])
        block.vwire("Metal1", pd.centre(1), tracks[2], pd.strip(1)[3])
        block.via("Metal1", "Metal2", pd.centre(1), tracks[2])
        block.vwire("Metal1", pc.centre(1), tracks[3], pc.strip(1)[3])
        block.via("Metal1", "Metal2", pc.centre(1), tracks[3])
        isnk_from = isnk_from or nc.centre(1)
        isrc_from = isrc_from or pc.centre(1)

        # Bit current in on Metal3 to the three switches
        ny = snap((nc.strip(0)[1] + nc.strip(0)[3]) / 2)
        py = snap((pc.strip(0)[1] + pc.strip(0)[3]) / 2)
        for x, y in ((nc.centre(0), ny), (pc.centre(0), py), (pd.centre(0), py)):
            block.via("Metal1", "Metal3", x, y)
            block.rect("Metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)
        block.vwire("Metal3", nc.centre(0), ny, py)
        block.hwire("Metal3", nc.centre(0) - 0.1, pd.centre(0) + 0.1, py)
        bits[bit] = (nc.centre(0), ny)

    # Switched currents out on Metal3
    block.hwire("Metal2", isnk_from - 0.145, isnk_x + 0.145, tracks[2])
    block.via("Metal2", "Metal3", isnk_x, tracks[2])
    block.hwire("Metal2", isrc_from - 0.145, isrc_x + 0.145, tracks[3])
    block.via("Metal2", "Metal3", isrc_x, tracks[3])

    # Rails and well, out to the ring and the vdd strap
    block.ptap(left - 0.5, base, right - left + 1.0, 0.6)
    block.hwire("Metal1", 0.25, right + 0.5, rail_y, 0.5)
    block.ntap(left - 0.5, tap_bottom, right - left + 1.0, 1.0)
    block.hwire("Metal1", strap - 0.2, right + 0.5, tap_bottom + 0.5, 0.8)
    block.via("Metal1", "Metal2", strap, tap_bottom + 0.5)
    block.rect("NWell", left - 0.8, pmos_bottom - 0.31, right + 0.8, tap_bottom + 1.24)
    return {"bits": bits, "trims": trims, "isnk": (isnk_x, tracks[2]), "isrc": (isrc_x, tracks[3]),
            "vdd": tap_bottom + 0.5}


def nmos_section(block, bus, riser, width):
    """Sink and replica with their cascodes, the ibias copies and the replica loop."""
    ring_y = 0.25
    ports = {}

    # Sink row: the sink and its replica side by side in one orientation
    row_y = 1.6
    dummy_left = block.mos("dummy_sink_left", "nmos", 4.0, 5.0, 1.5, row_y)
    sink = block.mos("XNsink", "nmos", 36.0, 5.0, after(dummy_left, 0.3), row_y, ng=9)
    replica = block.mos("XNrep", "nmos", 12.0, 5.0, after(sink, 0.3), row_y, ng=3)
    dummy_right = block.mos("dummy_sink_right", "nmos", 4.0, 5.0, after(replica, 0.3), row_y)
    for dummy in (dummy_left, dummy_right):
        block.tie_dummy(dummy, ring_y, row_y + 4.4)
    middle = {"sink_s": 6.5, "rep_s": 6.94}
    spans, bar_y = bar_row(block, [(sink, "sink_s"), (replica, "rep_s")], ring_y, row_y, middle)
    gate_x = 80.0
    block.hwire("Metal2", spans["rep_s"][1], gate_x + 0.145, bar_y)
    block.via("Metal2", "Metal3", gate_x, bar_y)

    # Cascode row above, gates on a vbn bar over the actives
    cascode_y = 7.4
    sink_cascode = block.mos("XNsink_c", "nmos", 90.0, 2.0, 10.0, cascode_y, ng=9)
    replica_cascode = block.mos("XNrep_c", "nmos", 30.0, 2.0, after(sink_cascode, 0.5), cascode_y, ng=3)
    bar_bottom, bar_top = cascode_y + 10.38, cascode_y + 10.7
    vbn_y = snap(cascode_y + 10.54)
    # isnk swings at every reversal, so it runs apart from the loop's nodes
    outputs = {"sense": 18.6, "isnk": 19.5}
    reach = {net: list(span) for net, span in spans.items()}
    contacts = []
    for device, source, drain in ((sink_cascode, "sink_s", "isnk"), (replica_cascode, "rep_s", "sense")):
        for gate in device.gates:
            block.rect("GatPoly", gate[0], gate[3] - 0.01, gate[2], bar_bottom + 0.02)
        for index, strip in enumerate(device.strips):
            x = device.centre(index)
            if index % 2 == 0:
                block.vwire("Metal1", x, middle[source], strip[3])
                block.via("Metal1", "Metal2", x, middle[source])
                block.poly_contact(x, vbn_y)
                block.via("Metal1", "Metal2", x, vbn_y)
                block.rect("Metal1", x - 0.145, vbn_y - 0.18, x + 0.145, vbn_y + 0.18)
                contacts.append(x)
                reach[source] = [min(reach[source][0], x), max(reach[source][1], x)]
            else:
                block.vwire("Metal1", x, strip[1], outputs[drain])
                block.via("Metal1", "Metal2", x, outputs[drain])
                reach.setdefault(drain, [x, x])
                reach[drain] = [min(reach[drain][0], x), max(reach[drain][1], x)]
    block.rect("GatPoly", min(contacts) - 0.15, bar_bottom, replica_cascode.gates[-1][2], bar_top)
    for net in middle:
        block.hwire("Metal2", reach[net][0] - 0.145, reach[net][1] + 0.145, middle[net])
    block.hwire("Metal2", min(contacts) - 0.145, riser["vbn"] + 0.145, vbn_y)
    block.via("Metal2", "Metal3", riser["vbn"], vbn_y)
    for net, y in outputs.items():
        block.hwire("Metal2", reach[net][0] - 0.145, width, y)
        block.via("Metal2", "Metal3", riser[net], y)
        ports[net] = y

    # Copies of ibias in two rows, one on the ring and one on a rail of its own
    a_left = block.mos("dummy_bias_a_left", "nmos", 0.5, 8.0, 82.0, row_y)
    diode = block.mos("XNin", "nmos", 2.5, 8.0, after(a_left, 0.3), row_y, ng=5)
    reference = block.mos("XNref", "nmos", 2.08, 8.0, after(diode, 0.3), row_y, ng=4)
    a_right = block.mos("dummy_bias_a_right", "nmos", 0.5, 8.0, after(reference, 0.3), row_y)
    for dummy in (a_left, a_right):
        block.tie_dummy(dummy, ring_y, row_y + 0.9)
    row_a = {"ibias": 2.6, "pref": 3.04}
    spans, _ = bar_row(block, [(diode, "ibias"), (reference, "pref")], ring_y, row_y, row_a, diodes=("ibias",))
    jumper = 90.3
    block.hwire("Metal2", jumper - 0.145, width, row_a["ibias"])
    block.via("Metal2", "Metal3", jumper, row_a["ibias"])
    block.hwire("Metal2", spans["pref"][1], bus["pref"] + 0.145, row_a["pref"])
    block.via("Metal2", "Metal3", bus["pref"], row_a["pref"])
    ports["ibias"] = row_a["ibias"]

    block.ptap(81.0, 3.6, 93.0, 0.6)
    block.hwire("Metal1", 81.0, width - 0.25, 3.9, 0.5)
    row_b_y = 5.3
    b_left = block.mos("dummy_bias_b_left", "nmos", 0.5, 8.0, 82.0, row_b_y)
    comparator = block.mos("XNcomp", "nmos", 2.5, 8.0, after(b_left, 0.3), row_b_y, ng=5)
    cascode_bias = block.mos("XNbpd", "nmos", 0.5, 8.0, after(comparator, 0.3), row_b_y)
    b_right = block.mos("dummy_bias_b_right", "nmos", 0.5, 8.0, after(cascode_bias, 0.3), row_b_y)
    for dummy in (b_left, b_right):
        block.tie_dummy(dummy, 3.9, row_b_y + 0.9)
    row_b = {"icomp": 6.3, "vbpd": 6.74}
    spans, bar_y = bar_row(block, [(comparator, "icomp"), (cascode_bias, "vbpd")], 3.9, row_b_y, row_b)
    block.hwire("Metal2", jumper - 0.145, spans["icomp"][0], bar_y)
    block.via("Metal2", "Metal3", jumper, bar_y)
    block.vwire("Metal3", jumper, row_a["ibias"], bar_y)
    block.hwire("Metal2", spans["icomp"][1], width, row_b["icomp"])
    block.hwire("Metal2", spans["vbpd"][1], riser["vbpd"] + 0.145, row_b["vbpd"])
    block.via("Metal2", "Metal3", riser["vbpd"], row_b["vbpd"])
    ports["icomp"] = row_b["icomp"]

    # Replica loop: load, follower, cascode bias diode and the loop capacitor
    block.ptap(81.0, 7.3, 93.0, 0.6)
    block.hwire("Metal1", 81.0, width - 0.25, 7.6, 0.5)
    rail_y = 7.6
    loop_y = 8.6
    lines = {"nsink_g": 14.6, "vdd": 16.06, "sense_fb": 16.5}
    load = block.mos("XNload", "nmos", 5.0, 1.5, 82.0, loop_y)
    follower = block.mos("XNfollow", "nmos", 2.0, 2.0, after(load, 0.8), loop_y)
    bias_diode = block.mos("XNbn", "nmos", 2.4, 8.0, after(follower, 0.8), loop_y)
    capacitor = block.mos("XNcap", "nmos", 14.0, 5.0, after(bias_diode, 0.8), loop_y, ng=2)

    # The load is a diode on the sink gate
    block.vwire("Metal1", load.centre(0), rail_y, load.strip(0)[3])
    contact_y = loop_y + 5.4
    x = block.gate_contact(load, 0, contact_y)
    block.hwire("Metal1", x - 0.08, load.strip(1)[2], contact_y, 0.26)
    block.vwire("Metal1", load.centre(1), load.strip(1)[1], lines["nsink_g"])
    block.via("Metal1", "Metal2", load.centre(1), lines["nsink_g"])

    # The follower drives the sink gate from vdd
    block.vwire("Metal1", follower.centre(0), follower.strip(0)[1], lines["nsink_g"])
    block.via("Metal1", "Metal2", follower.centre(0), lines["nsink_g"])
    block.vwire("Metal1", follower.centre(1), follower.strip(1)[1], lines["vdd"])
    block.via("Metal1", "Metal2", follower.centre(1), lines["vdd"])
    x = snap((follower.gates[0][0] + follower.gates[0][2]) / 2)
    block.gate_contact(follower, 0, loop_y + 2.4, x)
    block.vwire("Metal1", x, loop_y + 2.4, lines["sense_fb"])
    block.via("Metal1", "Metal2", x, lines["sense_fb"])
    block.hwire("Metal2", gate_x - 0.145, follower.centre(0) + 0.145, lines["nsink_g"])
    block.via("Metal2", "Metal3", gate_x, lines["nsink_g"])
    block.vwire("Metal3", gate_x, 1.06, lines["nsink_g"])
    block.hwire("Metal2", follower.centre(1) - 0.145, riser["vdd"] + 0.145, lines["vdd"])
    block.via("Metal2", "Metal3", riser["vdd"], lines["vdd"])
    block.hwire("Metal2", x - 0.145, width, lines["sense_fb"])
    ports["sense_fb"] = lines["sense_fb"]

    # The cascode bias diode
    block.vwire("Metal1", bias_diode.centre(0), rail_y, bias_diode.strip(0)[3])
    contact_y = loop_y + 2.8
    x = block.gate_contact(bias_diode, 0, contact_y, snap(bias_diode.gates[0][2] - 0.15))
    block.hwire("Metal1", x - 0.08, bias_diode.strip(1)[2], contact_y, 0.26)
    block.vwire("Metal1", bias_diode.centre(1), bias_diode.strip(1)[1], vbn_y)
    block.via("Metal1", "Metal2", bias_diode.centre(1), vbn_y)

    # The loop capacitor, both gates on one contact up to sense
    for index in range(3):
        block.vwire("Metal1", capacitor.centre(index), rail_y, capacitor.strip(index)[3])
    gates = capacitor.gates
    block.rect("GatPoly", gates[0][0], gates[0][3] - 0.01, gates[1][2], gates[0][3] + 0.37)
    x = snap((gates[0][0] + gates[0][2]) / 2)
    contact_y = snap(gates[0][3] + 0.18)
    block.poly_contact(x, contact_y)
    block.vwire("Metal1", x, contact_y, outputs["sense"])
    block.via("Metal1", "Metal2", x, outputs["sense"])
    return {"pref": row_a["pref"], "vdd": lines["vdd"], "vbpd": row_b["vbpd"], "vbn": vbn_y,
            "sense": outputs["sense"], "isnk": outputs["isnk"], "ports": ports}


def draw_mirrors(layout):
    block = Block(layout, "mirrors")
    plan = array_plan()
    width = 179.1
    height = 98.5

    # Metal3 on the right: the array buses, then the lines down to the NMOS
    bus = {net: 169.9 + 0.5 * index for index, net in enumerate(ARRAY_NETS)}
    bus["pref"] = 175.0
    riser = {"vbpd": 175.6, "vbn": 176.1, "sense": 176.6, "vdd": 177.1, "isnk": 177.6}
    strap = 1.5

    # Unit array
    row_bottom = 20.6
    pitch = 3.3 + 0.44 * (max(len(row_nets(plan, row)) for row in range(ROWS)) - 1)
    left = 2.5
    first = left + 6.68 + 0.24
    right = first + COLUMNS * SLOT
    array_right = right + 6.68
    lowest = {}
    rows = []
    for row in range(ROWS):
        rail = row_bottom + row * pitch
        active = rail + 1.9
        tracks = {net: snap(active + 1.1 + 0.44 * index) for index, net in enumerate(row_nets(plan, row))}
        spans, bar_y = unit_row(block, plan, row, rail, active, tracks, left, first, right)
        rows.append((tracks, spans, bar_y))
        for net, (low, high) in spans.items():
            block.hwire("Metal2", high, bus[net] + 0.145, tracks[net])
            block.via("Metal2", "Metal3", bus[net], tracks[net])
            lowest.setdefault(net, tracks[net])
        block.hwire("Metal2", max(high for _, high in spans.values()), bus["pref"] + 0.145, bar_y)
        block.via("Metal2", "Metal3", bus["pref"], bar_y)

        # Well ties under the sources, joined at the strap on the left
        block.ntap(left - 1.3, rail, array_right - left + 1.6, 1.0)
        end = riser["vdd"] + 0.145 if row == 0 else array_right + 0.3
        block.hwire("Metal1", strap - 0.2, end, rail + 0.5, 0.8)
        block.via("Metal1", "Metal2", strap, rail + 0.5)
        if row == 0:
            block.via("Metal1", "Metal3", riser["vdd"], rail + 0.5, tall=True)
    array_top = row_bottom + ROWS * pitch
    block.rect("NWell", left - 1.5, row_bottom - 0.24, array_right + 0.5, array_top - 0.12)

    # Cascodes over the array, switches to their left
    top = cascode_row(block, array_top, 135.5, bus, riser)
    switches = switch_band(block, array_top + 0.38, 92.0, strap, height)

    # Place the reference rows over the left of the array. The lowest well tie
    # lines up with the switches' own, and two Metal3 links join the rows to the
    # pref_s track of an array row and to the top row's gate bar.
    links = {"pref_s": 86.4, "pref": 87.0}
    reference = reference_block(block, switches["vdd"] - 0.5 - REFERENCE_PITCH, left, strap, links)
    assert reference["top"] + 0.38 <= height - 0.5
    drain_row = max(row for row in range(ROWS)
                    if "pref_s" in rows[row][1] and rows[row][1]["pref_s"][1] <= links["pref_s"])
    drain_y = rows[drain_row][0]["pref_s"]
    block.via("Metal2", "Metal3", links["pref_s"], drain_y)
    block.vwire("Metal3", links["pref_s"], drain_y, reference["drain"])
    gate_y = rows[-1][2]
    block.via("Metal2", "Metal3", links["pref"], gate_y)
    block.vwire("Metal3", links["pref"], gate_y, reference["gate"])

    # Bits down to their switches, switched currents out
    for bit, (x, y) in switches["bits"].items():
        net = f"bit{bit}"
        block.hwire("Metal2", x - 0.145, top["spans"][net][0], top["tracks"][net])
        block.via("Metal2", "Metal3", x, top["tracks"][net])
        block.vwire("Metal3", x, y, top["tracks"][net])
    x, y = switches["isrc"]
    block.hwire("Metal2", x - 0.145, top["spans"]["isrc"][0], top["tracks"]["isrc"])
    block.via("Metal2", "Metal3", x, top["tracks"]["isrc"])
    block.vwire("Metal3", x, y, height)
    block.pin("isrc", "Metal3", x - 0.1, height - 0.4, x + 0.1, height)
    x, y = switches["isnk"]
    isnk_y = top["tracks"]["bit0"] + 0.46
    block.vwire("Metal3", x, y, isnk_y)
    block.via("Metal2", "Metal3", x, isnk_y)
    block.hwire("Metal2", x - 0.145, riser["isnk"] + 0.145, isnk_y)
    block.via("Metal2", "Metal3", riser["isnk"], isnk_y)

    # NMOS below the array
    bottom = nmos_section(block, bus, riser, width)

    # Buses and lines
    for net in ARRAY_NETS:
        block.vwire("Metal3", bus[net], lowest[net], top["sources"][net])
    block.vwire("Metal3", bus["pref"], bottom["pref"], top["tracks"]["pref"])
    block.vwire("Metal3", riser["vdd"], bottom["vdd"], array_top + 0.5)
    for net in ("vbpd", "vbn", "sense"):
        block.vwire("Metal3", riser[net], bottom[net], top["tracks"][net])
    block.vwire("Metal3", riser["isnk"], bottom["isnk"], isnk_y)
    block.vwire("Metal2", strap, row_bottom + 0.5, reference["vdd"])

    # Substrate ring around the block
    block.ring("p", 0, 0, width, height)

    # Ports
    block.pin("vss", "Metal1", 0, 0, width, 0.5)
    block.pin("vdd", "Metal2", strap - 0.1, row_bottom + 0.6, strap + 0.1, row_bottom + 1.0)
    for net, y in bottom["ports"].items():
        block.pin(net, "Metal2", width - 0.4, y - 0.1, width, y + 0.1)
    y = top["tracks"]["ipark"]
    block.hwire("Metal2", top["spans"]["ipark"][1], width, y)
    block.pin("ipark", "Metal2", width - 0.4, y - 0.1, width, y + 0.1)
    for bit, x in switches["trims"].items():
        block.pin(f"trim{bit}", "Metal3", x - 0.1, height - 0.4, x + 0.1, height)
    return block


# Comparator

# Fingers in each cross-coupled unit. Each load is two such units against a diode
# of two single-finger units, so this is k.
LATCH_FINGERS = 8
LATCH_LENGTH = 0.2

# Finger width of the input pair, each side two units of two fingers
PAIR_FINGER = 4.0

# Half of the latch row, from its end to the middle: name, drain, gate, fingers
LATCH_HALF = [("xdiode_left", "left", "left", 1), ("xcross_left", "left", "right", LATCH_FINGERS),
              ("xcross_right", "right", "left", LATCH_FINGERS), ("xdiode_right", "right", "right", 1)]

# Input pair from the left: name, drain, gate
PAIR = [("xinput_node_a", "left", "node"), ("xinput_thr_a", "right", "vthr"),
        ("xinput_thr_b", "right", "vthr"), ("xinput_node_b", "left", "node")]


def wide_pad(block, x, y, shift=0.0):
    """Metal1 around a contact and its via, wide enough for the area rule, moved up or down by shift."""
    block.rect("Metal1", x - 0.145, y - 0.18 + shift, x + 0.145, y + 0.18 + shift)


def latch_row(block, middle, y, ring_y, tracks):
    """Latch loads in one row, D C C D D C C D between dummies, mirrored about the middle.

    Sources go down to the ring. The left node's track runs under the row at the
    height of the lower gate contacts and the right node's over it, so the two
    nodes never run side by side. Returns the x of every tap on each track.
    """
    units = LATCH_HALF + LATCH_HALF[::-1]
    pitch = LATCH_LENGTH + 0.44
    length = 2 * (0.3 + pitch) + sum(0.3 + pitch * fingers for *_, fingers in units) + (len(units) + 1) * 0.3
    dummy_left = block.mos("dummy_latch_left", "nmos", 0.15, LATCH_LENGTH, snap(middle - length / 2), y)
    above = (y + 0.37, y + 0.74, y + 0.59)
    below = (y - 0.44, y - 0.07, tracks["left"])
    taps = {"left": [], "right": []}
    previous = dummy_left
    for index, (name, drain, gate, fingers) in enumerate(units):
        mirrored = index >= len(LATCH_HALF)
        device = block.mos(f"{name}_{'b' if mirrored else 'a'}", "nmos", 0.15 * fingers, LATCH_LENGTH,
                           after(previous, 0.3), y, ng=fingers)
        previous = device

        # A mirrored unit swaps source and drain, so the row reads the same from either end
        sources = [strip for strip in range(fingers + 1) if ((fingers - strip) if mirrored else strip) % 2 == 0]
        drains = [strip for strip in range(fingers + 1) if strip not in sources]
        for strip in sources:
            block.vwire("Metal1", device.centre(strip), ring_y, device.strip(strip)[3])
        for strip in drains:
            x = device.centre(strip)
            block.vwire("Metal1", x, device.strip(strip)[1], tracks[drain])
            block.via("Metal1", "Metal2", x, tracks[drain])
            taps[drain].append(x)

        # Gates on a thin bar on their track's side, contacted once near the middle
        # of the unit: a diode over its drain, under the row below a drain
        bottom, top, contact_y = below if gate == "left" else above
        choices = drains if gate == "left" or gate == drain else range(fingers + 1)
        strip = min(choices, key=lambda strip: (abs(strip - fingers / 2), strip if mirrored else -strip))
        x = device.centre(strip)
        bar = (bottom, bottom + 0.2) if gate == "right" else (top - 0.2, top)
        block.rect("GatPoly", min(device.gates[0][0], x - 0.15), bar[0], max(device.gates[-1][2], x + 0.15), bar[1])
        block.rect("GatPoly", x - 0.15, bottom, x + 0.15, top)
        block.poly_contact(x, contact_y)
        if gate == "left":
            # The pad reaches down, clear of the drain strip over it
            block.via("Metal1", "Metal2", x, contact_y)
            wide_pad(block, x, contact_y, -0.05)
        elif gate != drain:
            block.vwire("Metal1", x, contact_y, tracks[gate])
            block.via("Metal1", "Metal2", x, tracks[gate])
        taps[gate].append(x)
    dummy_right = block.mos("dummy_latch_right", "nmos", 0.15, LATCH_LENGTH, after(previous, 0.3), y)
    for dummy in (dummy_left, dummy_right):
        block.tie_dummy(dummy, ring_y, above[2])
    assert abs(dummy_left.active[0] + dummy_right.active[2] - 2 * middle) < 0.02, "latch row off centre"
    return taps


# Width of every tail and bias finger. Wide fingers keep the tail to 60
# transistors, since every finger is a transistor of its own in the extracted
# netlist and each one costs simulation time.
TAIL_FINGER = 10.0


def tail_row(block, row, rail, left, riser, strap, end):
    """Tail and bias fingers on one icomp bar: dummy, 10 tail, 2 bias, 10 tail, dummy."""
    active = rail + 1.9
    dummy_left = block.mos(f"dummy_tail_{row}_left", "pmos", TAIL_FINGER, 1.0, left, active)
    tail_a = block.mos(f"xtail_{row}_a", "pmos", 10 * TAIL_FINGER, 1.0, after(dummy_left, 0.3), active, ng=10)
    bias = block.mos(f"xbias_{row}", "pmos", 2 * TAIL_FINGER, 1.0, after(tail_a, 0.3), active, ng=2)
    tail_b = block.mos(f"xtail_{row}_b", "pmos", 10 * TAIL_FINGER, 1.0, after(bias, 0.3), active, ng=10)
    dummy_right = block.mos(f"dummy_tail_{row}_right", "pmos", TAIL_FINGER, 1.0, after(tail_b, 0.3), active)
    for dummy in (dummy_left, dummy_right):
        block.tie_dummy(dummy, rail + 0.5, active + TAIL_FINGER + 0.4)
    tracks = {"tail": active + TAIL_FINGER + 0.6, "icomp": active + TAIL_FINGER + 1.04}
    spans, bar_y = bar_row(block, [(tail_a, "tail"), (bias, "icomp"), (tail_b, "tail")], rail + 0.5, active, tracks,
                           diodes=("icomp",))

    # Lengthen the short bias track to the Metal2 area rule
    block.hwire("Metal2", spans["icomp"][0] - 0.4, spans["icomp"][1] + 0.4, tracks["icomp"])

    # Gate bar out to the icomp riser, tail up the middle
    block.hwire("Metal2", spans["tail"][1], riser["icomp"] + 0.145, bar_y)
    block.via("Metal2", "Metal3", riser["icomp"], bar_y)
    block.via("Metal2", "Metal3", riser["tail"], tracks["tail"])

    # Well ties under the sources, out to the vdd strap
    block.ntap(left - 0.3, rail, dummy_right.active[2] - left + 0.6, 1.0)
    block.hwire("Metal1", strap - 0.2, max(end, dummy_right.active[2] + 0.3), rail + 0.5, 0.8)
    block.via("Metal1", "Metal2", strap, rail + 0.5)
    return bar_y, tracks


def draw_comparator(layout):
    block = Block(layout, "comparator")
    width = 42.0
    middle = 19.13
    ring_y = 0.25
    strap = 1.0

    # Latch loads
    latch_y = 1.6
    tracks = {"left": latch_y - 0.29, "right": 2.65}
    taps = latch_row(block, middle, latch_y, ring_y, tracks)

    # Output stage right of the latch: the mirror pair and the inverter
    column_a = 36.56
    column_b = column_a + 1.48
    column_c = column_b + 1.48
    readout_y = 4.0
    mirror_in = block.mos("xmirror_in", "nmos", 0.3, 0.5, column_a, latch_y)
    mirror_out = block.mos("xmirror_out", "nmos", 0.3, 0.5, column_b, latch_y)
    out_n, out_p = inverter_column(block, "xout", column_c, 0.5, 1.0, latch_y + 0.5, readout_y, 3.0)
    for device in (mirror_in, mirror_out, out_n):
        block.vwire("Metal1", device.centre(0), ring_y, device.strip(0)[3])
    block.rect("GatPoly", mirror_in.gates[0][0], latch_y + 0.37, mirror_out.gates[0][2], latch_y + 0.74)
    gate_x = snap((mirror_in.gates[0][0] + mirror_in.gates[0][2]) / 2)
    block.poly_contact(gate_x, latch_y + 0.59)
    block.hwire("Metal1", gate_x - 0.08, mirror_in.strip(1)[2], latch_y + 0.59, 0.26)
    block.hwire("Metal1", mirror_out.strip(1)[0], column_c + 0.3, 3.0)
    out_y = 2.5
    block.via("Metal1", "Metal2", out_n.centre(1), out_y)
    block.hwire("Metal2", out_n.centre(1) - 0.145, width, out_y)

    # Output tail source in the vdd well's arm, over the read-out pair
    arm = middle + 7.65
    otail_y = 6.5
    tail_out = block.mos("xtail_out", "pmos", 25.0, 1.0, arm + 0.42, 7.8, ng=5)
    out_bar = snap(tail_out.active[1] - 0.54)
    for gate in tail_out.gates:
        block.rect("GatPoly", gate[0], out_bar, gate[2], gate[1] + 0.01)
    block.rect("GatPoly", tail_out.active[0], out_bar - 0.16, tail_out.gates[-1][2], out_bar + 0.16)
    drains = [tail_out.centre(strip) for strip in (1, 3, 5)]

    # Read-out pair, clear of the tail source's drains and of the taps on the right track
    def clear(x, others):
        return all(abs(x - other) > 0.5 for other in others)

    spots = [snap(arm + 0.5 + 0.05 * step) for step in range(140)]
    read_x = {"left": next(x for x in spots if clear(x, drains))}
    read_x["right"] = next(x for x in spots if x > read_x["left"] + 1.5 and clear(x, drains + taps["right"]))
    contact_y = readout_y - 0.4
    jogs = {"left": 4.7, "right": 5.15}
    reads = {}
    for net, mirror in (("left", mirror_in), ("right", mirror_out)):
        x = read_x[net]
        read = block.mos(f"xread_{net}", "pmos", 0.15, 0.15, x - 0.15, readout_y)
        reads[net] = read

        # Gate contacted under the source, down to its latch track
        gate = read.gates[0]
        block.rect("GatPoly", gate[0], contact_y - 0.15, gate[2], gate[1] + 0.01)
        block.rect("GatPoly", x - 0.15, contact_y - 0.15, gate[2], contact_y + 0.15)
        block.poly_contact(x, contact_y)
        if net == "right":
            block.vwire("Metal1", x, tracks[net], contact_y)
            block.via("Metal1", "Metal2", x, tracks[net])
        else:
            # The left track lies under the latch row, so the gate crosses it on Metal3
            block.via("Metal1", "Metal3", x, contact_y)
            wide_pad(block, x, contact_y)
            block.vwire("Metal3", x, tracks[net], contact_y)
            block.via("Metal2", "Metal3", x, tracks[net])
        taps[net].append(x)

        # Drain over to the mirror column
        dx, mx = read.centre(1), mirror.centre(1)
        block.vwire("Metal1", dx, read.strip(1)[1], jogs[net])
        block.via("Metal1", "Metal2", dx, jogs[net])
        block.hwire("Metal2", dx - 0.145, mx + 0.145, jogs[net])
        block.via("Metal1", "Metal2", mx, jogs[net])
        block.vwire("Metal1", mx, mirror.strip(1)[1], jogs[net])

        # Source up to otail
        block.vwire("Metal1", x, read.strip(0)[1], otail_y)
        block.via("Metal1", "Metal2", x, otail_y)

    # Latch tracks, both over the same span
    low = min(min(taps["left"]), min(taps["right"])) - 0.145
    high = max(max(taps["left"]), max(taps["right"])) + 0.145
    for net in ("left", "right"):
        block.hwire("Metal2", low, high, tracks[net])

    # Input pair, A B B A between dummies, drains down to the tracks on Metal3
    pair_y = 5.3
    lines = {"vthr": 3.85, "node": 4.3}
    pair_bar = pair_y - 0.54
    pair_dummy_left = block.mos("dummy_pair_left", "pmos", PAIR_FINGER, 0.2, middle - 4.55, pair_y)
    previous = pair_dummy_left
    spans = {}
    pair = []
    for name, drain, gate_net in PAIR:
        device = block.mos(name, "pmos", 2 * PAIR_FINGER, 0.2, after(previous, 0.3), pair_y, ng=2)
        previous = device
        pair.append(device)
        for gate in device.gates:
            block.rect("GatPoly", gate[0], pair_bar, gate[2], gate[1] + 0.01)
        block.rect("GatPoly", device.active[0], pair_bar - 0.16, device.active[2], pair_bar + 0.16)
        for strip in (0, 2):
            x = device.centre(strip)
            block.poly_contact(x, pair_bar)
            block.vwire("Metal1", x, lines[gate_net], pair_bar)
            block.via("Metal1", "Metal2", x, lines[gate_net])
            low, high = spans.get(gate_net, (x, x))
            spans[gate_net] = (min(low, x), max(high, x))
        x = device.centre(1)
        block.via("Metal1", "Metal3", x, pair_y + 0.25)
        block.vwire("Metal3", x, tracks[drain], pair_y + 0.25)
        block.via("Metal2", "Metal3", x, tracks[drain])
    pair_dummy_right = block.mos("dummy_pair_right", "pmos", PAIR_FINGER, 0.2, after(previous, 0.3), pair_y)

    # Inputs run under the pair only, and leave on Metal3 beside the tail well
    exits = {"vthr": (pair_dummy_left.active[0] - 0.6, 6.2), "node": (pair_dummy_left.active[0] - 1.1, 7.2)}
    for net, (ex, ey) in exits.items():
        block.hwire("Metal2", ex - 0.145, spans[net][1] + 0.145, lines[net])
        block.via("Metal2", "Metal3", ex, lines[net])
        block.vwire("Metal3", ex, lines[net], ey)
        block.via("Metal2", "Metal3", ex, ey)
        block.hwire("Metal2", 0, ex + 0.145, ey)

    # Tail rail over the pair, and the pair's own well tie over the rail
    tail_rail = snap(pair_y + PAIR_FINGER + 0.5)
    well_tie = tail_rail + 0.6
    pair_left, pair_right = pair_dummy_left.active[0] - 0.2, pair_dummy_right.active[2] + 0.2
    block.ntap(pair_left, well_tie, pair_right - pair_left, 1.0)
    block.hwire("Metal1", pair_left, pair_right, tail_rail, 0.5)
    for device in pair:
        for strip in (0, 2):
            block.vwire("Metal1", device.centre(strip), device.strip(strip)[1], tail_rail)
    for dummy in (pair_dummy_left, pair_dummy_right):
        block.tie_dummy(dummy, tail_rail, pair_bar)
    tail_well = (pair_left - 1.1, pair_y - 0.31, pair_right + 1.1, well_tie + 1.3)
    block.rect("NWell", *tail_well)
    assert tail_well[2] + 1.8 <= arm, "vdd arm too close to the tail well"

    # Tail mirror rows. The first rail keeps the buried layer spacing to the pair's well tie.
    row_base = snap(well_tie + 4.7)
    pitch = TAIL_FINGER + 3.2
    rows = 3
    height = snap(row_base + rows * pitch + 0.6)
    riser = {"icomp": 41.0, "tail": middle}
    bars = []
    for row in range(rows):
        bar_y, row_tracks = tail_row(block, row, row_base + row * pitch, middle - 17.53, riser, strap,
                                     column_c + 0.3 if row == 0 else 0)
        bars.append(bar_y)
    first_rail = row_base + 0.5
    block.vwire("Metal3", riser["tail"], tail_rail, row_tracks["tail"])
    block.via("Metal1", "Metal3", riser["tail"], tail_rail)

    # Pair's well tie up to the first row's icomp bar, between two of its gate contacts
    tail_first = block.devices["xtail_0_a"]
    well_x = min((tail_first.centre(strip) for strip in range(0, 11, 2)), key=lambda x: abs(x - pair_left - 0.5))
    block.via("Metal1", "Metal3", well_x, well_tie + 0.5)
    block.vwire("Metal3", well_x, well_tie + 0.5, bars[0])
    block.via("Metal2", "Metal3", well_x, bars[0])

    # Output tail source: sources up to the first rail, drains down to otail
    for strip in range(6):
        x = tail_out.centre(strip)
        if strip % 2 == 0:
            block.vwire("Metal1", x, tail_out.strip(strip)[1], first_rail)
            block.poly_contact(x, out_bar)
            block.via("Metal1", "Metal2", x, out_bar)
            wide_pad(block, x, out_bar)
        else:
            block.vwire("Metal1", x, otail_y, tail_out.strip(strip)[3])
            block.via("Metal1", "Metal2", x, otail_y)
    sources = list(read_x.values()) + drains
    block.hwire("Metal2", min(sources) - 0.145, max(sources) + 0.145, otail_y)
    block.hwire("Metal2", tail_out.centre(0) - 0.145, width, out_bar)
    block.via("Metal2", "Metal3", riser["icomp"], out_bar)
    block.vwire("Metal3", riser["icomp"], out_bar, bars[-1])
    block.vwire("Metal1", out_p.centre(0), out_p.strip(0)[1], first_rail)

    # vdd well: the rows, and the arm beside the tail well
    block.rect("NWell", 1.1, row_base - 1.2, width - 1.1, row_tracks["icomp"] - 0.2)
    block.rect("NWell", arm, readout_y - 0.31, width - 1.1, row_base)

    # vdd strap and the substrate ring
    block.vwire("Metal2", strap, first_rail, height)
    block.ring("p", 0, 0, width, height)

    # Ports
    block.pin("vss", "Metal1", 0, 0, width, 0.5)
    block.pin("vdd", "Metal2", strap - 0.1, height - 0.4, strap + 0.1, height)
    for net, (_, y) in exits.items():
        block.pin(net, "Metal2", 0, y - 0.1, 0.4, y + 0.1)
    block.pin("icomp", "Metal2", width - 0.4, out_bar - 0.1, width, out_bar + 0.1)
    block.pin("out", "Metal2", width - 0.4, out_y - 0.1, width, out_y + 0.1)
    return block


DRAWN = {"buffer": draw_buffer, "steering": draw_steering, "mirrors": draw_mirrors, "comparator": draw_comparator}


def main(arguments):
    folder = arguments[0] if arguments else "build/layout"
    names = arguments[1:] or list(DRAWN)
    os.makedirs(folder, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        block = DRAWN[name](layout)
        path = os.path.join(folder, name + ".gds")
        layout.write(path)
        box = block.cell.dbbox()
        print(f"layout: {name} {box.width():.2f} x {box.height():.2f} um, {len(block.devices)} devices, {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
