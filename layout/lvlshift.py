import sys

from primitives import GAP_FEED, GAP_X, GAP_Y, RING, STRIP, Drawing, GuardRing, Mos, um

# floorplan, nm
ROW_GAP = 1200
LOGIC_ROW_GAP = 600
DOMAIN_GAP = 1200
TRACK = 400
TRACK_PITCH = 1000
RISER = 350
SEGMENT = 800
RAIL = 1000
STACK = 1600
STACK_GAP = 6000
MARKER = 500
# nmos drains take their vias above the tail stripes
TAIL_CLEARANCE = 1000

# kind, total width and gate length in um, fingers, then the gate, drain and source nets
DEVICES = {
    "xcomplement_n": ("n", 0.42, 0.15, 1, "in", "inb", "vss"),
    "xcomplement_p": ("p", 1.1, 0.25, 1, "in", "inb", "vdd18"),
    "xpre_n": ("n", 0.42, 0.15, 1, "in", "inpre", "vss"),
    "xpre_p": ("p", 0.42, 0.25, 1, "in", "inpre", "vdd18"),
    "xtrue_n": ("n", 0.42, 0.15, 1, "inpre", "inbuf", "vss"),
    "xtrue_p": ("p", 1.5, 0.25, 1, "inpre", "inbuf", "vdd18"),
    "xinput_qb": ("n", 4.0, 0.8, 2, "inbuf", "qb", "tail_qb"),
    "xinput_q": ("n", 4.0, 0.8, 2, "inb", "q", "tail_q"),
    "xbreak_qb": ("n", 8.0, 0.6, 2, "clampb", "tail_qb", "vss"),
    "xbreak_q": ("n", 8.0, 0.6, 2, "clampb", "tail_q", "vss"),
    "xcross_qb": ("p", 0.42, 1.5, 1, "q", "qb", "vdd5"),
    "xcross_q": ("p", 0.42, 1.5, 1, "qb", "q", "vdd5"),
    "xclampinv_n": ("n", 0.6, 0.8, 1, "clamp", "clampb", "vss"),
    "xclampinv_p": ("p", 1.2, 0.5, 1, "clamp", "clampb", "vdd5"),
    "xpark_q": ("n", 0.42, 0.8, 1, "clamp", "q", "vss"),
    "xpark_qb": ("p", 0.42, 1.0, 1, "clampb", "qb", "vdd5"),
    "xout1_n": ("n", 0.42, 0.6, 1, "qb", "out1", "vss"),
    "xout1_p": ("p", 0.84, 0.5, 1, "qb", "out1", "vdd5"),
    "xout2_n": ("n", 0.84, 0.6, 1, "out1", "out2", "vss"),
    "xout2_p": ("p", 1.4, 0.5, 1, "out1", "out2", "vdd5"),
    "xout3_n": ("n", 1.8, 0.8, 1, "out2", "out", "vss"),
    "xout3_p": ("p", 2.5, 0.5, 1, "out2", "out", "vdd5"),
    "xoutb1_n": ("n", 0.42, 0.6, 1, "q", "outb1", "vss"),
    "xoutb1_p": ("p", 0.84, 0.5, 1, "q", "outb1", "vdd5"),
    "xoutb2_n": ("n", 0.84, 0.6, 1, "outb1", "outb2", "vss"),
    "xoutb2_p": ("p", 1.4, 0.5, 1, "outb1", "outb2", "vdd5"),
    "xoutb3_n": ("n", 1.8, 0.8, 1, "outb2", "outb", "vss"),
    "xoutb3_p": ("p", 2.5, 0.5, 1, "outb2", "outb", "vdd5"),
}
LOGIC = ("xtrue", "xpre", "xcomplement")
RAILS = ("vss", "vdd5", "vdd18")

# 5 v rows, each half from the axis outward, every device fed on its outer end;
# a dummy is one finger of the device before it
CORE = {
    ("n", "left"): ["xinput_qb", "dummy"],
    ("n", "right"): ["xinput_q", "dummy", "xpark_q"],
    ("p", "left"): ["xcross_qb", "dummy", "xpark_qb"],
    ("p", "right"): ["xcross_q", "dummy"],
}

# beyond the core, fed from the axis side: inverters (pmos over nmos) and the break devices,
# whose tails run under the nmos of the inverters
COLUMNS = {
    "left": ["xout1", "xout2", "xout3", "xbreak_qb"],
    "right": ["xoutb1", "xoutb2", "xoutb3", "xbreak_q", "xclampinv"],
}

# channel tracks counted up from the nmos row; clampb, static in use, keeps q and qb apart
TRACKS = {
    "qb": 0, "out1": 0, "out2": 0, "out": 0, "clamp": 0,
    "clampb": 1,
    "q": 2, "outb1": 2, "outb2": 2, "outb": 2,
}
LOGIC_TRACKS = {"in": 0, "inpre": 0}
PORTS = ("in", "clamp", "out", "outb")


def size(name):
    """Fingers, finger width and gate length in nm."""
    width, length, fingers = DEVICES[name][1:4]
    return fingers, um(width) // fingers, um(length)


def length_of(fingers, gate):
    return fingers * gate + (fingers + 1) * STRIP


class Block:
    def __init__(self, drawing):
        self.drawing = drawing
        self.devices = {}
        self.dummies = []
        self.segments = {}
        self.landings = {}

    def place(self, name, side, inner, y, bars, feed_out, dummy_of=None, thick=True):
        """A device whose inner edge lies inner from the axis; feed_out feeds it on its outer end."""
        fingers, width, gate = size(dummy_of or name)
        if dummy_of:
            fingers = 1
        length = length_of(fingers, gate)
        x = inner if side == "right" else -inner - length
        feed = "right" if (side == "right") == feed_out else "left"
        kind = DEVICES[dummy_of or name][0]
        mos = Mos(self.drawing, kind, fingers, width, x, y(width), bars, feed, gate, thick, ring=False)
        if dummy_of:
            self.dummies.append(mos)
        else:
            self.devices[name] = mos
        return mos

    def drain_strips(self, name):
        """Inner strips of a multi-finger device; else the strip at the feed, or away from it in the input stage."""
        mos = self.devices[name]
        if len(mos.strips) > 2:
            return mos.drains
        at_feed = (mos.feed == "left") != name.startswith(LOGIC)
        return [mos.strips[0] if at_feed else mos.strips[-1]]

    def source_strips(self, name):
        mos = self.devices[name]
        if len(mos.strips) > 2:
            return mos.sources
        return [strip for strip in mos.strips if strip not in self.drain_strips(name)]

    def riser(self, centre, low, high):
        return self.drawing.rect("m2", centre - RISER // 2, low, centre + RISER // 2, high)

    def land(self, net, centre, track):
        """Via 2 onto the track, one for risers of a net that overlap."""
        spot = (net, track[0])
        if all(abs(centre - other) >= RISER for other in self.landings.get(spot, [])):
            middle = (track[0] + track[1]) // 2
            self.drawing.cuts("via2", centre - 100, middle - 100, centre + 100, middle + 100)
            self.landings.setdefault(spot, []).append(centre)
        low, high = self.segments.get(net, (centre, centre))
        self.segments[net] = (min(low, centre), max(high, centre))

    def drain_vias(self, name, low=None, high=None):
        mos = self.devices[name]
        low = mos.y if low is None else low
        high = mos.y + mos.width if high is None else high
        for strip in self.drain_strips(name):
            self.drawing.cuts("via1", strip + 70, low + 100, strip + 220, high - 100)
        return low, high

    def drain_riser(self, name, track, low=None, high=None):
        low, high = self.drain_vias(name, low, high)
        for strip in self.drain_strips(name):
            centre = strip + STRIP // 2
            self.riser(centre, min(low, track[0]), max(high, track[1]))
            self.land(DEVICES[name][5], centre, track)

    def gate_riser(self, name, track):
        via = self.devices[name].feed_vias[0]
        centre = (via[0] + via[2]) // 2
        self.riser(centre, min(via[1] - 100, track[0]), max(via[3] + 100, track[1]))
        self.land(DEVICES[name][4], centre, track)

    def tie(self, name, ring, side):
        mos = self.devices[name]
        for strip in self.source_strips(name):
            if side == "top":
                self.drawing.rect("m1", strip, mos.y + mos.width, strip + STRIP, ring.outer[3])
            else:
                self.drawing.rect("m1", strip, ring.outer[1], strip + STRIP, mos.y)

    def tie_dummy(self, mos, ring, side):
        """Gate, source and drain of a dummy on the ring's rail."""
        d = self.drawing
        left = mos.x - (GAP_FEED - 200 if mos.feed == "left" else 0)
        right = mos.x + mos.length + (GAP_FEED - 200 if mos.feed == "right" else 0)
        if side == "top":
            d.rect("m1", left, mos.y, right, ring.outer[3])
        else:
            d.rect("m1", left, ring.outer[1], right, mos.y + mos.width)
        via = mos.feed_vias[0]
        d.rect("m2", via[0] - 100, via[1] - 100, via[2] + 100, via[3] + 100)

    def draw_segments(self, tracks, table):
        for net, (low, high) in self.segments.items():
            if net not in table:
                continue
            track = tracks[table[net]]
            low, high = low - RISER // 2, high + RISER // 2
            if high - low < SEGMENT:
                middle = (low + high) // 2
                low, high = middle - SEGMENT // 2, middle + SEGMENT // 2
            box = self.drawing.rect("m3", low, track[0], high, track[1])
            if net in PORTS:
                self.drawing.label("m3", net, box)


def ring_round(d, kind, mosfets, low, high):
    left = min(m.x - (GAP_FEED if m.feed == "left" else GAP_X) for m in mosfets)
    right = max(m.x + m.length + (GAP_FEED if m.feed == "right" else GAP_X) for m in mosfets)
    return GuardRing(d, kind, (left, low, right, high))


def bands(bottom, top, count):
    first = (bottom + top) // 2 - (count - 1) * TRACK_PITCH // 2
    return [(first + i * TRACK_PITCH - TRACK // 2, first + i * TRACK_PITCH + TRACK // 2) for i in range(count)]


def stacks(ring, side, keep_out):
    start, right = ring.outer[0] + RING, ring.outer[2] - RING
    while start + STACK <= right:
        if any(start - 600 < x < start + STACK + 600 for x in keep_out):
            start += 100
            continue
        ring.stack(side, start, start + STACK)
        start += STACK + STACK_GAP


def build(path):
    d = Drawing("lvlshift")
    block = Block(d)
    five_volt = [name for name in DEVICES if not name.startswith(LOGIC)]
    n_height = max(size(name)[1] for name in five_volt if DEVICES[name][0] == "n")
    p_height = max(size(name)[1] for name in five_volt if DEVICES[name][0] == "p")

    # 5 v rows: nmos tops at y = 0 with their bars above, pmos bottoms at p_y with their bars below
    p_y = GAP_Y + RING + ROW_GAP + RING + GAP_Y
    rows = {"n": lambda width: -width, "p": lambda width: p_y}
    cursor = 0
    for (kind, side), sequence in CORE.items():
        inner = 0
        for index, name in enumerate(sequence):
            inner += GAP_X
            dummy_of = sequence[index - 1] if name == "dummy" else None
            if dummy_of:
                bars = ("bottom",) if kind == "n" else ("top",)
            else:
                bars = ("bottom",) if name.startswith("xinput") or kind == "p" else ("top",)
            mos = block.place(name, side, inner, rows[kind], bars, True, dummy_of)
            inner += mos.length + GAP_FEED
        cursor = max(cursor, inner)

    # both sides start their columns at the same distance, so q and qb carry equal wire
    for side, columns in COLUMNS.items():
        inner = cursor + GAP_FEED
        for column in columns:
            names = [column] if column in DEVICES else [column + "_n", column + "_p"]
            for name in names:
                kind = DEVICES[name][0]
                block.place(name, side, inner, rows[kind], ("top",) if kind == "n" else ("bottom",), False)
            inner += max(block.devices[name].length for name in names) + GAP_X + GAP_FEED

    five = list(block.devices.values()) + block.dummies
    n_ring = ring_round(d, "p", five, -n_height - GAP_Y, GAP_Y)
    p_ring = ring_round(d, "n", five, p_y - GAP_Y, p_y + p_height + GAP_Y)
    for mos in block.dummies:
        if mos.kind == "n":
            block.tie_dummy(mos, n_ring, "bottom")
        else:
            block.tie_dummy(mos, p_ring, "top")

    # 1.8 v rows below, outside the thick-oxide marker, with each output drain under the bar feed of its input device
    logic_top = n_ring.outer[1] - DOMAIN_GAP
    logic_n_y = logic_top - RING - GAP_Y - max(size(name)[1] for name in DEVICES if name.startswith(LOGIC) and name.endswith("_n"))
    logic_p_top = logic_n_y - GAP_Y - RING - LOGIC_ROW_GAP - RING - GAP_Y
    logic_rows = {"n": lambda width: logic_n_y, "p": lambda width: logic_p_top - width}
    feeds = {}
    for name, side in (("xinput_qb", "left"), ("xinput_q", "right")):
        via = block.devices[name].feed_vias[0]
        feeds[side] = (via[0] + via[2]) // 2

    # drains on the strip away from the feed, so that no gate riser runs beside its own drain riser;
    # xpre sits just inside the bar feed of xtrue, which keeps inpre short
    def drain_out(stem, side, centre):
        for kind, bars in (("n", ("bottom",)), ("p", ("top",))):
            name = stem + "_" + kind
            fingers, _, gate = size(name)
            inner = centre - length_of(fingers, gate) + STRIP // 2
            block.place(name, side, inner, logic_rows[kind], bars, False, thick=False)

    drain_out("xtrue", "left", -feeds["left"])
    drain_out("xcomplement", "right", feeds["right"])
    true_inner = min(-block.devices["xtrue_" + kind].x - block.devices["xtrue_" + kind].length for kind in "np")
    drain_out("xpre", "left", true_inner - GAP_FEED - GAP_X - STRIP // 2)

    logic = [block.devices[name] for name in DEVICES if name.startswith(LOGIC)]
    logic_height = max(m.width for m in logic if m.kind == "p")
    logic_n_ring = ring_round(d, "p", logic, logic_n_y - GAP_Y, logic_top - RING)
    logic_p_ring = ring_round(d, "n", logic, logic_p_top - logic_height - GAP_Y, logic_p_top + GAP_Y)

    tracks = bands(500, p_y - 500, 3)
    logic_tracks = bands(logic_p_top + 500, logic_n_y - 500, 1)

    # latch, clamp and output buffers
    for name in five_volt:
        kind, gate, drain, source = DEVICES[name][0], *DEVICES[name][4:]
        mos = block.devices[name]
        if gate in TRACKS:
            block.gate_riser(name, tracks[TRACKS[gate]])
        if drain in TRACKS:
            if name.startswith("xinput"):
                block.drain_riser(name, tracks[TRACKS[drain]], *mos.halves()[1])
            elif kind == "n":
                block.drain_riser(name, tracks[TRACKS[drain]], max(mos.y, -TAIL_CLEARANCE))
            else:
                block.drain_riser(name, tracks[TRACKS[drain]])
        if source in RAILS:
            block.tie(name, n_ring if kind == "n" else p_ring, "bottom" if kind == "n" else "top")

    # tails on the lower half of the input devices, out to the break drains
    for inner, outer in (("xinput_qb", "xbreak_qb"), ("xinput_q", "xbreak_q")):
        first, second = block.devices[inner], block.devices[outer]
        low, high = first.halves()[0]
        reach = second.x if second.x > first.x else second.x + second.length
        first.stripe(first.sources, low, high, reach)
        second.stripe(second.drains, low, high)

    # input stage, its outputs straight up into the bar feeds of the input devices
    for name in DEVICES:
        if not name.startswith(LOGIC):
            continue
        kind, gate, drain = DEVICES[name][0], *DEVICES[name][4:6]
        block.gate_riser(name, logic_tracks[LOGIC_TRACKS[gate]])
        if drain in LOGIC_TRACKS:
            block.drain_riser(name, logic_tracks[LOGIC_TRACKS[drain]])
        else:
            block.drain_vias(name)
        block.tie(name, logic_n_ring if kind == "n" else logic_p_ring, "top" if kind == "n" else "bottom")
    for side, stem in (("left", "xtrue"), ("right", "xcomplement")):
        top = block.devices["xinput_qb" if side == "left" else "xinput_q"].feed_vias[0][3] + 100
        block.riser(feeds[side], block.devices[stem + "_p"].y, top)

    block.draw_segments(tracks, TRACKS)
    block.draw_segments(logic_tracks, LOGIC_TRACKS)

    # rails on metal 4 over the outer ring sides
    left = min(n_ring.outer[0], p_ring.outer[0])
    right = max(n_ring.outer[2], p_ring.outer[2])
    rails = {
        "vdd5": d.rect("m4", left, p_ring.outer[3] - RING, right, p_ring.outer[3] - RING + RAIL),
        "vss": d.rect("m4", left, logic_n_ring.outer[3] - RING, right, n_ring.outer[1] + RING),
        "vdd18": d.rect("m4", logic_p_ring.outer[0], logic_p_ring.outer[1] + RING - RAIL, logic_p_ring.outer[2], logic_p_ring.outer[1] + RING),
    }
    keep_out = list(feeds.values())
    for ring, side in ((p_ring, "top"), (n_ring, "bottom"), (logic_n_ring, "top"), (logic_p_ring, "bottom")):
        stacks(ring, side, keep_out)
    for net, box in rails.items():
        d.label("m4", net, box)

    # thick-oxide marker over the 5 v rows only
    d.rect("hvi", left - MARKER, n_ring.outer[1] - MARKER, right + MARKER, p_ring.outer[3] + MARKER)

    d.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
