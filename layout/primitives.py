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
OVERHANG = 500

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
    Devices drawn with ring=False share a ring that the caller draws round their row.
    """

    def __init__(self, drawing, kind, fingers, width, x, y, bars, feed, gate=GATE, thick=True, ring=True):
        self.drawing = drawing
        self.kind = kind
        self.thick = thick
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
        self.ring = GuardRing(drawing, "n" if kind == "p" else "p", inner) if ring else None

    def diffusion(self):
        d = self.drawing
        x, y, right, top = self.x, self.y, self.x + self.length, self.y + self.width
        d.rect("diff", x, y, right, top)
        d.rect("psdm" if self.kind == "p" else "nsdm", x - 125, y - 125, right + 125, top + 125)
        if self.kind == "n" and self.thick:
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
