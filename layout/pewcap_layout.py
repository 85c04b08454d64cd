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

    def pin(self, net, layer, x1, y1, x2, y2):
        """Label a port on metal, with its pin shape, in the top cell."""
        self.rect(layer + ".pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        text.size = 100
        self.cell.shapes(self.layer(layer + ".text")).insert(text)


def inverter_column(block, name, x, wn, wp, nmos_top, pmos_bottom, contact_y):
    """NMOS under PMOS with one shared gate, sources left and drains right."""
    n = block.mos(name + "_n", "nmos", wn, 0.13, x, nmos_top - wn)
    p = block.mos(name + "_p", "pmos", wp, 0.13, x, pmos_bottom)

    # Join the gates across the gap and contact them left of the gate
    gate = n.gates[0]
    block.rect("GatPoly", gate[0], n.gates[0][3], gate[2], p.gates[0][1])
    block.rect("GatPoly", x + 0.09, contact_y - 0.15, gate[2], contact_y + 0.15)
    block.poly_contact(x + 0.22, contact_y)

    # Join the drains across the gap
    drain = n.centre(1)
    block.vwire("Metal1", drain, n.strip(1)[1], p.strip(1)[3])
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


DRAWN = {"buffer": draw_buffer, "steering": draw_steering}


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
