import sys

import klayout.db as db

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
}
TEXT = {"m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size and spacing, nm
CUT = {
    "licon": (170, 170),
    "mcon": (170, 190),
    "via1": (150, 170),
    "via2": (200, 200),
    "via3": (200, 200),
}

# device, nm
GATE = 500
STRIP = 290
BAR = (150, 650)
ENDCAP = 200
GAP_Y = 950
GAP_FEED = 1200
GAP_X = 600
RING = 450
WELL = 400
SPLIT = 500

# floorplan, nm
CENTRE_GAP = 1200
ROW_GAP = 1200
# driver wells stay 2 um clear of the switch wells, so each pmos switch has a well of its own
COLUMN_GAP = 3000
WELL_GAP = 3000
RAIL_GAP = 600
RAIL = 1400
OVERHANG = 500

# switches with finger width in um and the net of each guard ring as body
SWITCHES = {
    "p5": dict(kind="p", fingers=10, width=10.0, source="vdd5", body="vdd5", side="left"),
    "p4": dict(kind="p", fingers=16, width=10.0, source="v4", body="vdd5", side="right"),
    "n1": dict(kind="n", fingers=8, width=10.0, source="v1", body="vss", side="right"),
    "n0": dict(kind="n", fingers=14, width=12.0, source="vss", body="vss", side="left"),
}

# last driver stages with pmos and nmos width in um, four fingers each
DRIVERS = {
    "p5": (12.0, 5.0),
    "p4": (17.0, 7.5),
    "n1": (6.0, 6.5),
    "n0": (17.0, 13.0),
}
DRIVER_FINGERS = 4

# hold capacitor on outb, gate on v4, with finger width and gate length in um
HOLD = dict(fingers=15, width=11.35, length=2.0)


def um(value):
    return int(round(value * 1000))


def snap(value):
    return value - value % 5


def diffusion_length(fingers, gate=GATE):
    return fingers * gate + (fingers + 1) * STRIP


def ring_width(fingers, gate=GATE):
    return diffusion_length(fingers, gate) + GAP_FEED + GAP_X + 2 * RING


def ring_height(width):
    return width + 2 * GAP_Y + 2 * RING


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYER.items()}
        self.text_index = {key: self.layout.layer(*spec) for key, spec in TEXT.items()}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        assert all(value % 5 == 0 for value in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1):
        """Centred array of cuts inside the box."""
        size, space = CUT[layer]
        columns = (x1 - x0 + space) // (size + space)
        rows = (y1 - y0 + space) // (size + space)
        assert columns > 0 and rows > 0, (layer, x0, y0, x1, y1)
        left = x0 + snap((x1 - x0 - columns * size - (columns - 1) * space) // 2)
        bottom = y0 + snap((y1 - y0 - rows * size - (rows - 1) * space) // 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def label(self, layer, text, box):
        x = snap((box[0] + box[2]) // 2)
        y = snap((box[1] + box[3]) // 2)
        self.cell.shapes(self.text_index[layer]).insert(db.Text(text, db.Trans(x, y)))

    def extent(self, *layers):
        region = db.Region()
        for layer in layers:
            region += db.Region(self.cell.shapes(self.index[layer]))
        return region.bbox()

    def write(self, path):
        for index in self.index.values():
            shapes = self.cell.shapes(index)
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


class Mos:
    """Multi-finger device in its own guard ring, (x, y) the lower left of its diffusion.

    Inner diffusion strips are shared by two fingers, and every strip is as wide
    as one contact needs, so the junction areas are those of the schematic. The
    gate bars are fed on metal 2 through via 1 at the end named by feed.
    """

    def __init__(self, drawing, kind, fingers, width, x, y, bars, feed, gate=GATE):
        self.drawing = drawing
        self.kind = kind
        self.width = width
        self.x = x
        self.y = y
        self.gate = gate
        self.length = diffusion_length(fingers, gate)
        self.strips = [x + index * (gate + STRIP) for index in range(fingers + 1)]
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]
        self.feed = feed
        self.feed_vias = []

        self.diffusion()
        self.gates(fingers, bars)
        self.contacts()
        inner = (
            x - (GAP_FEED if feed == "left" else GAP_X),
            y - GAP_Y,
            x + self.length + (GAP_FEED if feed == "right" else GAP_X),
            y + width + GAP_Y,
        )
        self.ring = GuardRing(drawing, "n" if kind == "p" else "p", inner)

    def diffusion(self):
        d = self.drawing
        x, y, right, top = self.x, self.y, self.x + self.length, self.y + self.width
        d.rect("diff", x, y, right, top)
        d.rect("psdm" if self.kind == "p" else "nsdm", x - 125, y - 125, right + 125, top + 125)
        if self.kind == "n":
            d.rect("hvntm", x - 185, y - 185, right + 185, top + 185)

    def gates(self, fingers, bars):
        d = self.drawing
        y, top = self.y, self.y + self.width
        low = y - (BAR[1] if "bottom" in bars else ENDCAP)
        high = top + (BAR[1] if "top" in bars else ENDCAP)
        for finger in range(fingers):
            left = self.x + STRIP + finger * (self.gate + STRIP)
            d.rect("poly", left, low, left + self.gate, high)

        if self.feed == "left":
            end = self.x - GAP_FEED + 200
            start, stop = end, self.x + self.length - STRIP
        else:
            end = self.x + self.length + GAP_FEED - 200
            start, stop = self.x + STRIP, end
        for side in bars:
            sign, edge = (1, top) if side == "top" else (-1, y)
            contact = sorted((edge + sign * 320, edge + sign * 490))
            d.rect("poly", start, edge + sign * BAR[0], stop, edge + sign * BAR[1])
            d.rect("npc", start, contact[0] - 100, stop, contact[1] + 100)
            d.cuts("licon", start + 100, contact[0], stop - 100, contact[1])
            d.rect("li", start, contact[0] - 30, stop, contact[1] + 30)
            d.cuts("mcon", start + 60, contact[0], stop - 60, contact[1])
            d.rect("m1", start, contact[0] - 70, stop, contact[1] + 70)
            via_x = end + 100 if self.feed == "left" else end - 250
            self.feed_vias.append(d.rect("via1", via_x, contact[0] + 10, via_x + 150, contact[1] - 10))

    def contacts(self):
        d = self.drawing
        y, top = self.y, self.y + self.width
        for left in self.strips:
            d.cuts("licon", left + 60, y + 80, left + 230, top - 80)
            d.rect("li", left + 60, y, left + 230, top)
            d.cuts("mcon", left + 60, y + 60, left + 230, top - 60)
            d.rect("m1", left, y, left + STRIP, top)

    def stripe(self, strips, low, high, reach=None):
        """Metal 2 across the device from low to high, on via 1 to the given strips."""
        left, right = self.x, self.x + self.length
        if reach is not None:
            left, right = min(left, reach), max(right, reach)
        for strip in strips:
            self.drawing.cuts("via1", strip + 70, max(low, self.y) + 100, strip + 220, min(high, self.y + self.width) - 100)
        return self.drawing.rect("m2", left, low, right, high)

    def halves(self):
        middle = self.y + snap(self.width // 2)
        return (self.y, middle - SPLIT // 2), (middle + SPLIT // 2, self.y + self.width)

    def tie_sources(self, side):
        ring = self.ring.outer
        for left in self.sources:
            if side == "top":
                self.drawing.rect("m1", left, self.y + self.width, left + STRIP, ring[3])
            else:
                self.drawing.rect("m1", left, ring[1], left + STRIP, self.y)

    def feed_line(self, partner=None):
        """Metal 2 over the ring side at the fed end of the bars, reaching out of the ring."""
        vias = self.feed_vias + (partner.feed_vias if partner else [])
        low = min(via[1] for via in vias) - 100
        high = max(via[3] for via in vias) + 100
        ring = self.ring.outer
        if self.feed == "left":
            return self.drawing.rect("m2", ring[0] - OVERHANG, low, vias[0][2] + 100, high)
        return self.drawing.rect("m2", vias[0][0] - 100, low, ring[2] + OVERHANG, high)


class GuardRing:
    def __init__(self, drawing, kind, inner):
        self.drawing = drawing
        x0, y0, x1, y1 = inner
        self.outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
        ox0, oy0, ox1, oy1 = self.outer
        self.sides = {
            "bottom": (ox0, oy0, ox1, y0),
            "top": (ox0, y1, ox1, oy1),
            "left": (ox0, y0, x0, y1),
            "right": (x1, y0, ox1, y1),
        }
        for name, (a, b, c, e) in self.sides.items():
            for layer in ("tap", "li", "m1"):
                drawing.rect(layer, a, b, c, e)
            if name in ("bottom", "top"):
                drawing.cuts("licon", a + 250, b + 140, c - 250, e - 140)
                drawing.cuts("mcon", a + 250, b + 140, c - 250, e - 140)
            else:
                drawing.cuts("licon", a + 140, b + 250, c - 140, e - 250)
                drawing.cuts("mcon", a + 140, b + 250, c - 140, e - 250)
        implant = "nsdm" if kind == "n" else "psdm"
        drawing.rect(implant, ox0 - 125, oy0 - 125, ox1 + 125, y0 + 125)
        drawing.rect(implant, ox0 - 125, y1 - 125, ox1 + 125, oy1 + 125)
        drawing.rect(implant, ox0 - 125, y0, x0 + 125, y1)
        drawing.rect(implant, x1 - 125, y0, ox1 + 125, y1)
        if kind == "n":
            self.well = drawing.rect("nwell", ox0 - WELL, oy0 - WELL, ox1 + WELL, oy1 + WELL)

    def stack(self, side, left, right):
        """Vias from the ring's metal 1 up to a metal 4 pad over part of one side."""
        d = self.drawing
        a, b, c, e = self.sides[side]
        d.cuts("via1", left + 100, b + 150, right - 100, e - 150)
        d.rect("m2", left, b, right, e)
        d.cuts("via2", left + 100, b + 125, right - 100, e - 125)
        d.rect("m3", left, b, right, e)
        d.cuts("via3", left + 100, b + 125, right - 100, e - 125)
        return d.rect("m4", left, b, right, e)


def via_up(drawing, box, top):
    """Metal 3, and metal 4 if asked, over a metal 2 box with full via arrays."""
    drawing.cuts("via2", box[0] + 100, box[1] + 100, box[2] - 100, box[3] - 100)
    drawing.rect("m3", *box)
    if top == "m4":
        drawing.cuts("via3", box[0] + 100, box[1] + 100, box[2] - 100, box[3] - 100)
        drawing.rect("m4", *box)
    return box


def bridge(drawing, pad, rail):
    """Metal 4 from a pad straight up or down into a rail."""
    if rail[1] >= pad[3]:
        return drawing.rect("m4", pad[0], pad[1], pad[2], rail[1] + 200)
    return drawing.rect("m4", pad[0], rail[3] - 200, pad[2], pad[3])


def place_switches(d, column_width):
    left_ring = column_width + COLUMN_GAP
    left_width = max(ring_width(SWITCHES[name]["fingers"]) for name in ("p5", "n0"))
    right_edge = left_ring + max(
        ring_width(SWITCHES["p5"]["fingers"]) + WELL_GAP + ring_width(SWITCHES["p4"]["fingers"]),
        left_width + WELL_GAP + ring_width(SWITCHES["n1"]["fingers"]),
    )
    switches = {}
    for name, spec in SWITCHES.items():
        width = um(spec["width"])
        if spec["side"] == "left":
            x = left_ring + RING + GAP_FEED
        else:
            x = right_edge - RING - GAP_FEED - diffusion_length(spec["fingers"])
        if spec["kind"] == "p":
            y = CENTRE_GAP + RING + GAP_Y
        else:
            y = -CENTRE_GAP - RING - GAP_Y - width
        switches[name] = Mos(d, spec["kind"], spec["fingers"], width, x, y, ("top", "bottom"), spec["side"])
    return switches, right_edge + COLUMN_GAP


def place_drivers(d, right_column):
    """Each inverter beside its switch, pmos over nmos, the bars of the pair facing each other."""
    drivers = {}
    for name, (p_width, n_width) in DRIVERS.items():
        side = SWITCHES[name]["side"]
        if side == "left":
            x = RING + GAP_FEED
        else:
            x = right_column + RING + GAP_X
        p_width = um(p_width / DRIVER_FINGERS)
        n_width = um(n_width / DRIVER_FINGERS)
        if SWITCHES[name]["kind"] == "p":
            n_y = RING + GAP_Y
            p_y = ring_height(n_width) + ROW_GAP + RING + GAP_Y
        else:
            p_y = -CENTRE_GAP - RING - GAP_Y - p_width
            n_y = -CENTRE_GAP - ring_height(p_width) - ROW_GAP - RING - GAP_Y - n_width
        pmos = Mos(d, "p", DRIVER_FINGERS, p_width, x, p_y, ("bottom",), side)
        nmos = Mos(d, "n", DRIVER_FINGERS, n_width, x, n_y, ("top",), side)
        pmos.tie_sources("top")
        nmos.tie_sources("bottom")
        drivers[name] = (pmos, nmos)
    return drivers


def place_hold(d, right_edge, ceiling):
    """Hold capacitor in a row of its own under the nmos switches, fed at the right edge of the switches."""
    gate = um(HOLD["length"])
    width = um(HOLD["width"])
    x = right_edge - RING - GAP_FEED - diffusion_length(HOLD["fingers"], gate)
    y = ceiling - ROW_GAP - RING - GAP_Y - width
    return Mos(d, "n", HOLD["fingers"], width, x, y, ("top", "bottom"), "right", gate)


def build(path):
    d = Drawing("stage")
    column_width = ring_width(DRIVER_FINGERS)
    switches, right_column = place_switches(d, column_width)
    drivers = place_drivers(d, right_column)
    rings = [switch.ring for switch in switches.values()]
    rings += [device.ring for pair in drivers.values() for device in pair]
    hold = place_hold(d, right_column - COLUMN_GAP, min(ring.outer[1] for ring in rings))

    # outer rails
    top = max(switch.ring.outer[3] for switch in switches.values()) + RAIL_GAP
    bottom = hold.ring.outer[1] - RAIL_GAP
    left = -OVERHANG
    right = right_column + column_width + OVERHANG
    rails = {
        "vdd5": d.rect("m4", left, top, right, top + RAIL),
        "vss": d.rect("m4", left, bottom - RAIL, right, bottom),
    }

    # drains to the output straps, sources to their rails
    straps = {"outa": [], "outb": []}
    joins = {}
    for name, switch in switches.items():
        spec = SWITCHES[name]
        lower, upper = switch.halves()
        drain, source = (lower, upper) if spec["kind"] == "p" else (upper, lower)
        out = "outa" if spec["kind"] == "p" else "outb"
        straps[out].append(via_up(d, switch.stripe(switch.drains, *drain), "m3"))
        box = via_up(d, switch.stripe(switch.sources, *source), "m4")
        if spec["source"] in rails:
            bridge(d, box, rails[spec["source"]])
        else:
            rails[spec["source"]] = box
    for net, boxes in straps.items():
        boxes.sort()
        low = max(box[1] for box in boxes)
        high = min(box[3] for box in boxes)
        joins[net] = d.rect("m3", boxes[0][2], low, boxes[1][0], high)
        d.label("m3", net, joins[net])

    # guard rings to their body rails
    for name, switch in switches.items():
        spec = SWITCHES[name]
        side = "top" if spec["kind"] == "p" else "bottom"
        step = switch.length // 4
        for centre in (snap(switch.x + step), snap(switch.x + 3 * step)):
            pad = switch.ring.stack(side, centre - 800, centre + 800)
            bridge(d, pad, rails[spec["body"]])

    # hold capacitor to outb, v4 and vss
    plate = via_up(d, hold.stripe(hold.strips, hold.y, hold.y + hold.width), "m3")
    d.rect("m3", switches["n0"].ring.outer[2], plate[3], switches["n1"].ring.outer[0], joins["outb"][1])
    riser = via_up(d, hold.feed_line(), "m4")
    d.rect("m4", riser[0], riser[1], riser[2], rails["v4"][3])
    d.rect("m4", rails["v4"][0], rails["v4"][1], riser[2], rails["v4"][3])
    step = hold.length // 6
    for centre in (snap(hold.x + step), snap(hold.x + 3 * step), snap(hold.x + 5 * step)):
        bridge(d, hold.ring.stack("bottom", centre - 800, centre + 800), rails["vss"])

    # vdd5 and vss trunks down each column
    for side, ring_x in (("left", 0), ("right", right_column)):
        x = ring_x + RING + (GAP_FEED if side == "left" else GAP_X)
        middle = snap(x + diffusion_length(DRIVER_FINGERS) // 2)
        pairs = [drivers[name] for name in DRIVERS if SWITCHES[name]["side"] == side]
        lowest_pmos = min(pmos.ring.outer[1] for pmos, _ in pairs)
        highest_nmos = max(nmos.ring.outer[3] for _, nmos in pairs)
        vdd5 = d.rect("m4", x - 400, lowest_pmos, middle - 200, top + 200)
        vss = d.rect("m4", middle + 200, bottom - 200, x + diffusion_length(DRIVER_FINGERS) + 400, highest_nmos)
        for pmos, nmos in pairs:
            for ring_side in ("top", "bottom"):
                pmos.ring.stack(ring_side, vdd5[0] + 200, vdd5[2] - 200)
                nmos.ring.stack(ring_side, vss[0] + 200, vss[2] - 200)

    # gate nets: bar feed of each switch, driver drains across the gap
    for name, switch in switches.items():
        riser = switch.feed_line()
        d.label("m2", "g" + name, riser)
        reach = riser[2] - 200 if switch.feed == "left" else riser[0] + 200
        pmos, nmos = drivers[name]
        for device in (pmos, nmos):
            device.stripe(device.drains, device.y, device.y + device.width, reach)
        d.label("m2", "pre_" + name, pmos.feed_line(nmos))

    for net in ("vdd5", "v4", "v1", "vss"):
        d.label("m4", net, rails[net])

    # thick-oxide marker over every device and tap
    box = d.extent("diff", "tap")
    d.rect("hvi", box.left - 500, box.bottom - 500, box.right + 500, box.top + 500)

    d.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
