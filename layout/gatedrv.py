import sys

import klayout.db as db

from primitives import GAP_FEED, GAP_X, GAP_Y, RING, STRIP, Drawing, GuardRing, Mos, um

# floorplan, nm
GAP = 1310
ROW_GAP = 1200
WELL_JOIN = 700
MARGIN = 300
TRACK = 360
TRACK_LEAST = 700
PITCH = 660
RISER = 300
SPINE_GAP = 700
SPINE_PITCH = 800
OVERHEAD_WIDTH = 330
TRUNK_CLEAR = 300
STACK = 1600
GO_SHIFT = 2390
RAIL = 1400
RAIL_GAP = 600
EDGE = 600

# one column a line, pmos then nmos: name, drain, gate, source, width and length in um; the input
# inverter and the idle gate sit at the left, beside the input trunk
P5_PAIR = """
XMPIA1 idle_a_x1 a vdd5 4 0.5         | XMNIA1 idle_a a idle_a_x2 2 0.5
XMPIA2 idle_a_x1 fb_p4 vdd5 4 0.5     | XMNIA2 idle_a_x2 fb_p4 vss 2 0.5
XMPIA4 idle_a fb_p5 idle_a_x1 4 0.5   | XMNIA4 idle_a_x3 fb_p5 vss 2 0.5
XMPIA3 idle_a a_n idle_a_x1 4 0.5     | XMNIA3 idle_a a_n idle_a_x3 2 0.5
XMPP51 p5_x1 a_n vdd5 4 0.5           | XMNP51 cmd_p5 a_n vss 1 0.5
XMPP52 p5_x2 fb_p4 p5_x1 4 0.5        | XMNP52 cmd_p5 fb_p4 vss 1 0.5
XMPP53 cmd_p5 go_a p5_x2 4 0.5        | XMNP53 cmd_p5 go_a p5_x3 1 0.5
XMPP54 cmd_p5 cmd_p5_n p5_x2 4 0.5    | XMNP54 p5_x3 cmd_p5_n vss 1 0.5
XMPP55 cmd_p5_n cmd_p5 vdd5 2 0.5     | XMNP55 cmd_p5_n cmd_p5 vss 1 0.5
XMPP56 pre_p5 cmd_p5_n vdd5 6 0.5     | XMNP56 pre_p5 cmd_p5_n vss 3 0.5
XMPP5F1 fb_p5_n pre_p5 vdd5 2 0.5     | XMNP5F1 fb_p5_n pre_p5 vss 1 0.5
XMPP5F2 fb_p5 fb_p5_n vdd5 2 0.5      | XMNP5F2 fb_p5 fb_p5_n vss 1 0.5
"""

P4_PAIR = """
XMPA a_n a vdd5 2 0.5                 | XMNA a_n a vss 1 0.5
XMPP41 p4_x1 a vdd5 4 0.5             | XMNP41 cmd_p4 a vss 1 0.5
XMPP42 p4_x2 fb_p5 p4_x1 4 0.5        | XMNP42 cmd_p4 fb_p5 vss 1 0.5
XMPP43 cmd_p4 go_a p4_x2 4 0.5        | XMNP43 cmd_p4 go_a p4_x3 1 0.5
XMPP44 cmd_p4 cmd_p4_n p4_x2 4 0.5    | XMNP44 p4_x3 cmd_p4_n vss 1 0.5
XMPP45 cmd_p4_n cmd_p4 vdd5 2 0.5     | XMNP45 cmd_p4_n cmd_p4 vss 1 0.5
XMPP46 pre_p4 cmd_p4_n vdd5 6 0.5     | XMNP46 pre_p4 cmd_p4_n vss 3 0.5
XMPP4F1 fb_p4_n pre_p4 vdd5 2 0.5     | XMNP4F1 fb_p4_n pre_p4 vss 1 0.5
XMPP4F2 fb_p4 fb_p4_n vdd5 2 0.5      | XMNP4F2 fb_p4 fb_p4_n vss 1 0.5
"""

GO_PAIR = """
XMPGO1 go_n idle_a vdd5 2 0.5         | XMNGO1 go_n idle_a go_x 2 0.5
XMPGO2 go_n idle_b vdd5 2 0.5         | XMNGO2 go_x idle_b vss 2 0.5
XMPGA go_a vss go_n 2 0.5             | XMNGA go_a vdd5 go_n 1 0.5
XMPGB go_b go_n vdd5 3 0.5            | XMNGB go_b go_n vss 1 0.5
"""

N1_PAIR = """
XMPB b_n b vdd5 2 0.5                 | XMNB b_n b vss 1 0.5
XMPN11 cmd_n1_n b_n vdd5 2 0.5        | XMNN11 n1_x1 b_n vss 2 0.5
XMPN12 cmd_n1_n fb_n0 vdd5 2 0.5      | XMNN12 n1_x2 fb_n0 n1_x1 2 0.5
XMPN13 cmd_n1_n go_b n1_x3 2 0.5      | XMNN13 cmd_n1_n go_b n1_x2 2 0.5
XMPN14 n1_x3 cmd_n1 vdd5 2 0.5        | XMNN14 cmd_n1_n cmd_n1 n1_x2 2 0.5
XMPN15 cmd_n1 cmd_n1_n vdd5 2 0.5     | XMNN15 cmd_n1 cmd_n1_n vss 1 0.5
XMPN16 pre_n1 cmd_n1 vdd5 6 0.5       | XMNN16 pre_n1 cmd_n1 vss 3 0.5
XMPN1F1 fb_n1_n pre_n1 vdd5 2 0.5     | XMNN1F1 fb_n1_n pre_n1 vss 1 0.5
XMPN1F2 fb_n1 fb_n1_n vdd5 2 0.5      | XMNN1F2 fb_n1 fb_n1_n vss 1 0.5
"""

N0_PAIR = """
XMPIB1 idle_b_x1 b vdd5 4 0.5         | XMNIB1 idle_b b idle_b_x2 2 0.5
XMPIB2 idle_b_x1 fb_n1_n vdd5 4 0.5   | XMNIB2 idle_b_x2 fb_n1_n vss 2 0.5
XMPIB4 idle_b fb_n0_n idle_b_x1 4 0.5 | XMNIB4 idle_b_x3 fb_n0_n vss 2 0.5
XMPIB3 idle_b b_n idle_b_x1 4 0.5     | XMNIB3 idle_b b_n idle_b_x3 2 0.5
XMPN01 cmd_n0_n b vdd5 2 0.5          | XMNN01 n0_x1 b vss 2 0.5
XMPN02 cmd_n0_n fb_n1 vdd5 2 0.5      | XMNN02 n0_x2 fb_n1 n0_x1 2 0.5
XMPN03 cmd_n0_n go_b n0_x3 2 0.5      | XMNN03 cmd_n0_n go_b n0_x2 2 0.5
XMPN04 n0_x3 cmd_n0 vdd5 2 0.5        | XMNN04 cmd_n0_n cmd_n0 n0_x2 2 0.5
XMPN05 cmd_n0 cmd_n0_n vdd5 2 0.5     | XMNN05 cmd_n0 cmd_n0_n vss 1 0.5
XMPN06 pre_n0 cmd_n0 vdd5 6 0.5       | XMNN06 pre_n0 cmd_n0 vss 3 0.5
XMPN0F1 fb_n0_n pre_n0 vdd5 2 0.5     | XMNN0F1 fb_n0_n pre_n0 vss 1 0.5
XMPN0F2 fb_n0 fb_n0_n vdd5 2 0.5      | XMNN0F2 fb_n0 fb_n0_n vss 1 0.5
"""

# row pairs from the top, with the kind of the upper row and a shift to the right; side b follows
# side a in mirror order
PAIRS = [
    ("p", P4_PAIR, 0),
    ("n", P5_PAIR, 0),
    ("p", GO_PAIR, GO_SHIFT),
    ("n", N0_PAIR, 0),
    ("p", N1_PAIR, 0),
]

# the inputs enter on one metal 2 trunk at the left edge, a above b; every other net shared between
# row pairs runs on a metal 4 trunk over the rows, placed where its tracks come out shortest, the
# make path nets first
OVERHEAD = ["go_b", "go_a", "fb_p5", "fb_n0", "fb_p4", "fb_n1", "fb_n1_n", "idle_a", "idle_b", "a_n", "b_n"]

OUTPUTS = ("pre_p5", "pre_p4", "pre_n1", "pre_n0")
INPUTS = ("a", "b")
RAILS = {"p": "vdd5", "n": "vss"}


def parse(table):
    columns = []
    for line in table.strip().splitlines():
        column = {}
        for text in line.split("|"):
            name, drain, gate, source, width, length = text.split()
            kind = "p" if name.startswith("XMP") else "n"
            column[kind] = dict(name=name, drain=drain, gate=gate, source=source, width=um(float(width)), gate_length=um(float(length)))
        columns.append(column)
    return columns


class ChannelFull(Exception):
    """Raised with the pair whose nets need one more track."""


class Pair:
    """A pmos row and an nmos row, each in one guard ring, facing each other across a channel of tracks."""

    def __init__(self, d, top_kind, table, count, cursor, shift=0):
        self.d = d
        self.columns = parse(table)
        self.kinds = (top_kind, "n" if top_kind == "p" else "p")
        self.pins = {}
        self.slots = {}

        # a gate on a rail reaches it over a track of its own, tied to the ring at its right end
        gates = [device["gate"] for column in self.columns for device in column.values()]
        self.rail_tracks = {}
        if "vdd5" in gates:
            self.rail_tracks["vdd5"] = 0
            count += 1
        if "vss" in gates:
            self.rail_tracks["vss"] = count
            count += 1

        # columns share their x, fed from the left
        places = []
        self.left = RING + shift
        x = self.left + GAP_FEED
        for column in self.columns:
            places.append(x)
            x += max(2 * STRIP + device["gate_length"] for device in column.values()) + GAP
        self.right = x - GAP + GAP_X

        # upper row, channel, lower row
        upper_kind, lower_kind = self.kinds
        height = max(column[upper_kind]["width"] for column in self.columns)
        base = cursor - RING - GAP_Y - height
        self.rings = {upper_kind: self.row(upper_kind, places, base, "bottom", base - GAP_Y, base + height + GAP_Y)}
        channel_top = self.channel_top = self.rings[upper_kind].outer[1]
        channel_bottom = channel_top - 2 * MARGIN - count * PITCH + PITCH - TRACK
        centres = [channel_top - MARGIN - TRACK // 2 - index * PITCH for index in range(count)]
        if upper_kind == "n":
            centres.reverse()
        self.centres = centres
        height = max(column[lower_kind]["width"] for column in self.columns)
        self.channel_bottom = channel_bottom
        ceiling = channel_bottom - RING - GAP_Y
        self.rings[lower_kind] = self.row(lower_kind, places, ceiling, "top", ceiling - height - GAP_Y, ceiling + GAP_Y)
        self.bottom = self.rings[lower_kind].outer[1]
        self.risers()

    def row(self, kind, places, edge, bars, low, high):
        """Devices aligned on their bar side, pins noted for the channel, rails tied outward."""
        d = self.d
        toward = -1 if bars == "bottom" else 1
        ring = GuardRing(d, "n" if kind == "p" else "p", (self.left, low, self.right, high))
        for index, (column, x) in enumerate(zip(self.columns, places)):
            device = column[kind]
            width = device["width"]
            y = edge if bars == "bottom" else edge - width
            mos = Mos(d, kind, 1, width, x, y, (bars,), "left", device["gate_length"], ring=False)
            via = mos.feed_vias[0]
            self.slots.setdefault((index, "gate"), {})[kind] = (device["gate"], (via[0] + via[2]) // 2, (via[1] + via[3]) // 2, toward)
            for strip, net in zip(mos.strips, (device["source"], device["drain"])):
                if net == RAILS[kind]:
                    if bars == "bottom":
                        d.rect("m1", strip, y + width, strip + STRIP, ring.outer[3])
                    else:
                        d.rect("m1", strip, ring.outer[1], strip + STRIP, y)
                    continue
                centre_y = y + 175 if bars == "bottom" else y + width - 175
                d.rect("via1", strip + 70, centre_y - 75, strip + 220, centre_y + 75)
                self.slots.setdefault((index, strip - x), {})[kind] = (net, strip + STRIP // 2, centre_y, toward)
        return ring

    def risers(self):
        """One metal 2 riser across the channel where both rows carry one net; else a riser each,
        the nmos one on metal 4 over a stack when the pmos above it needs metal 2."""
        d = self.d
        for ends in self.slots.values():
            if len(ends) == 2 and ends["p"][0] == ends["n"][0]:
                net, x, top, _ = ends["p"]
                bottom = ends["n"][2]
                d.rect("m2", x - RISER // 2, min(top, bottom) - 160, x + RISER // 2, max(top, bottom) + 160)
                self.pins.setdefault(net, []).append((x, None, "m2", 0))
                continue
            for kind, (net, x, y, toward) in ends.items():
                layer = "m4" if kind == "n" and len(ends) == 2 else "m2"
                if layer == "m4":
                    d.rect("m2", x - 140, y - 185, x + 140, y + 185)
                    d.rect("via2", x - 100, y - 100, x + 100, y + 100)
                    d.rect("m3", x - 165, y - 365, x + 165, y + 365)
                    d.rect("via3", x - 100, y - 100, x + 100, y + 100)
                self.pins.setdefault(net, []).append((x, y, layer, toward))

    def riser_keep_out(self):
        """Where the metal 4 risers may run once their tracks are chosen."""
        boxes = []
        for pins in self.pins.values():
            for x, y, layer, toward in pins:
                if layer == "m4":
                    edge = self.channel_bottom if toward < 0 else self.channel_top
                    boxes.append(db.Box(x - 165, min(y, edge) - 365, x + 165, max(y, edge) + 365))
        return boxes

    def assign(self, spans, above, below):
        """Tracks for the nets of this channel: rails on their own, each other net, from the left,
        on the free track nearest its pins."""
        tracks = [[] for _ in self.centres]
        chosen = {}
        for net, index in self.rail_tracks.items():
            if net in spans:
                tracks[index].append(spans[net])
                chosen[net] = index
        for net in sorted(spans, key=lambda net: spans[net]):
            if net in chosen:
                continue
            low, high = spans[net]
            best = None
            for index, centre in enumerate(self.centres):
                if any(low < end + 300 and start < high + 300 for start, end in tracks[index]):
                    continue
                cost = sum(abs(centre - y) for _, y, _, _ in self.pins[net] if y is not None)
                if net in above:
                    cost += self.channel_top - centre
                if net in below:
                    cost += centre - self.channel_bottom
                if best is None or cost < best[0]:
                    best = (cost, index)
            if best is None:
                raise ChannelFull(self)
            tracks[best[1]].append(spans[net])
            chosen[net] = best[1]
        return {net: self.centres[index] for net, index in chosen.items()}

    def wire(self, spine, right_edge, above=(), below=()):
        """Risers to the tracks, tracks from end to end, rail tracks tied to their rings."""
        d = self.d
        spans = {}
        for net, pins in self.pins.items():
            xs = [x for x, _, _, _ in pins]
            if net in spine:
                xs.append(spine[net])
            if net in OUTPUTS:
                xs.append(right_edge)
            if net in RAILS.values():
                xs.append(self.rings["p" if net == "vdd5" else "n"].outer[2] - RING // 2)
            if len(set(xs)) == 1 and net not in spine:
                continue
            spans[net] = (min(xs) - 200, max(xs) + 200)
        centres = self.assign(spans, above, below)

        for net, centre in centres.items():
            for x, y, layer, toward in self.pins[net]:
                if y is not None and layer == "m2":
                    d.rect("m2", x - RISER // 2, y - toward * 160, x + RISER // 2, centre + toward * 185)
                elif y is not None:
                    d.rect("m4", x - 165, y - toward * 190, x + 165, centre + toward * 165)
                d.rect("via2" if layer == "m2" else "via3", x - 100, centre - 100, x + 100, centre + 100)
            if net in RAILS.values():
                ring = self.rings["p" if net == "vdd5" else "n"]
                tie = ring.outer[2] - RING // 2
                side = ring.sides["bottom" if ring is self.rings[self.kinds[0]] else "top"]
                middle = (side[1] + side[3]) // 2
                d.rect("via1", tie - 75, middle - 75, tie + 75, middle + 75)
                d.rect("m2", tie - RISER // 2, min(middle, centre) - 185, tie + RISER // 2, max(middle, centre) + 185)
                d.rect("via2", tie - 100, centre - 100, tie + 100, centre + 100)
            # a track between two close pins is lengthened to the least metal 3 area (0.24 um2)
            left, right = spans[net]
            grow = max(0, TRACK_LEAST - (right - left))
            left, right = left - (grow // 2 + 4) // 5 * 5, right + (grow // 2 + 4) // 5 * 5
            box = d.rect("m3", left, centre - TRACK // 2, right, centre + TRACK // 2)
            if net in OUTPUTS:
                d.label("m3", net, (box[2] - 400, box[1], box[2], box[3]))
        return centres


def overhead_x(d, reserved, net, holders, left, right):
    """The x of a metal 4 trunk that adds the least track to its pairs and keeps its spacing."""
    pins = [[x for x, _, _, _ in pair.pins[net]] for pair in holders]
    low = min(pair.channel_bottom for pair in holders) - TRUNK_CLEAR
    high = max(pair.channel_top for pair in holders) + TRUNK_CLEAR
    taken = db.Region(d.cell.shapes(d.index["m4"]))
    for box in reserved:
        taken.insert(box)
    best = None
    for x in range(left - left % 10, right, 10):
        keep_out = db.Region(db.Box(x - OVERHEAD_WIDTH // 2 - TRUNK_CLEAR, low, x + OVERHEAD_WIDTH // 2 + TRUNK_CLEAR, high))
        if not (keep_out & taken).is_empty():
            continue
        extra = sum(max(0, min(xs) - x) + max(0, x - max(xs)) for xs in pins)
        middle = sum(abs(x - (min(xs) + max(xs)) / 2) for xs in pins)
        if best is None or (extra, middle) < best[0]:
            best = ((extra, middle), x)
    assert best is not None, ("no place for an overhead trunk", net)
    return best[1]


def build(path):
    """Each channel starts with one track and gains one whenever its nets do not fit."""
    counts = [1] * len(PAIRS)
    while True:
        try:
            return draw(path, counts)
        except ChannelFull as full:
            counts[full.args[0].index] += 1


def draw(path, counts):
    d = Drawing("gatedrv")

    # two pmos rows meet with their wells merged; any other pair of rings keeps the row gap
    pairs = []
    cursor = 0
    for (top_kind, table, shift), count in zip(PAIRS, counts):
        if pairs and pairs[-1].kinds[1] == top_kind == "p":
            cursor += ROW_GAP - WELL_JOIN
        pair = Pair(d, top_kind, table, count, cursor, shift)
        pair.index = len(pairs)
        pairs.append(pair)
        cursor = pair.bottom - ROW_GAP

    # rails: vss on the left, vdd5 on the right, each ring tied at an outer corner
    widest = max(pair.right for pair in pairs) + RING
    vss_right = -SPINE_GAP - SPINE_PITCH
    vdd5_left = widest + RAIL_GAP
    right_edge = vdd5_left + RAIL + EDGE
    top = max(pair.rings[pair.kinds[0]].outer[3] for pair in pairs)
    bottom = min(pair.bottom for pair in pairs)
    rails = {
        "vss": d.rect("m4", vss_right - RAIL, bottom, vss_right, top),
        "vdd5": d.rect("m4", vdd5_left, bottom, vdd5_left + RAIL, top),
    }
    for pair in pairs:
        for kind, ring in pair.rings.items():
            side = "top" if ring is pair.rings[pair.kinds[0]] else "bottom"
            if kind == "n":
                pad = ring.stack(side, ring.outer[0], ring.outer[0] + STACK)
                d.rect("m4", vss_right - RAIL, pad[1], pad[2], pad[3])
            else:
                pad = ring.stack(side, ring.outer[2] - STACK, ring.outer[2])
                d.rect("m4", pad[0], pad[1], vdd5_left + RAIL, pad[3])
    for net, box in rails.items():
        d.label("m4", net, box)

    # trunks
    trunk_x = {net: -SPINE_GAP for net in INPUTS}
    shared = {}
    for pair in pairs:
        for net in pair.pins:
            shared.setdefault(net, []).append(pair)
    for net, holders in shared.items():
        assert len(holders) == 1 or net in trunk_x or net in OVERHEAD or net in RAILS.values(), ("net without a trunk", net)

    # overhead trunks clear of every metal 4 shape drawn or to come
    reserved = [box for pair in pairs for box in pair.riser_keep_out()]
    for net in OVERHEAD:
        trunk_x[net] = overhead_x(d, reserved, net, shared[net], RING + STACK + TRUNK_CLEAR, widest - RING - STACK - TRUNK_CLEAR)
        low = min(pair.channel_bottom for pair in shared[net])
        high = max(pair.channel_top for pair in shared[net])
        reserved.append(db.Box(trunk_x[net] - OVERHEAD_WIDTH // 2, low, trunk_x[net] + OVERHEAD_WIDTH // 2, high))

    # tracks, with each overhead net nearest the side that its trunk leaves by
    landings = {}
    for index, pair in enumerate(pairs):
        above = {net for net in OVERHEAD if any(other in shared[net] for other in pairs[:index])}
        below = {net for net in OVERHEAD if any(other in shared[net] for other in pairs[index + 1:])}
        for net, centre in pair.wire(trunk_x, right_edge, above, below).items():
            if net in trunk_x:
                landings.setdefault(net, []).append(centre)

    for net, centres in landings.items():
        x = trunk_x[net]
        via = "via3" if net in OVERHEAD else "via2"
        for centre in centres:
            d.rect(via, x - 100, centre - 100, x + 100, centre + 100)
        if net in OVERHEAD:
            d.rect("m4", x - OVERHEAD_WIDTH // 2, min(centres) - 165, x + OVERHEAD_WIDTH // 2, max(centres) + 165)
            continue
        trunk = d.rect("m2", x - RISER // 2, min(centres) - 185, x + RISER // 2, max(centres) + 185)
        d.label("m2", net, trunk)
    assert min(landings["a"]) - max(landings["b"]) >= 570, "input trunks overlap"

    # thick-oxide marker over every device and tap
    box = d.extent("diff", "tap")
    d.rect("hvi", box.left - 500, box.bottom - 500, box.right + 500, box.top + 500)

    d.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
