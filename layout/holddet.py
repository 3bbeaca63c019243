import sys

import klayout.db as db

from primitives import Drawing, GuardRing

# strip pitches, nm
PITCH = 720
SPACED = 1250

# strip geometry, nm
UNIT = 420
SD = 500
EDGE = 150
TAB = 300
WIRE = 330

# cut pads for each metal step: cut, lower pad, upper pad
VIAS = {"via1": (150, 320, 320), "via2": (200, 370, 500), "via3": (200, 500, 500)}
METALS = ["m1", "m2", "m3", "m4"]


class Strip:
    """Diffusion strip along y with its gates stacked on it, (x, y) the lower left."""

    def __init__(self, d, x, y, lengths, width=UNIT, spans=None, cut=()):
        """spans gives a region below a gate its own length; a region in cut is drawn as two
        diffusions 300 nm apart, so the gates on either side share no node."""
        self.d = d
        self.x, self.y, self.right = x, y, x + width
        self.regions, self.gates = [], []
        spans = spans or {}
        top = y
        for index, length in enumerate(lengths):
            span = spans.get(index, SD)
            self.regions.append((top, top + span))
            self.gates.append((top + span, top + span + length))
            top += span + length
        self.regions.append((top, top + SD))
        self.top = top + SD
        edges = [y]
        for index in cut:
            low, high = self.regions[index]
            middle = (low + high) // 2 // 5 * 5
            edges += [middle - 150, middle + 150]
        edges.append(self.top)
        for low, high in zip(edges[0::2], edges[1::2]):
            d.rect("diff", x, low, self.right, high)

    def pad(self, index, upper=False):
        low, high = self.regions[index]
        if upper:
            low = high - SD
        d = self.d
        d.cuts("licon", self.x + 60, low + 80, self.right - 60, high - 80)
        d.rect("li", self.x + 45, low + 60, self.right - 45, high - 60)
        d.cuts("mcon", self.x + 60, low + 80, self.right - 60, high - 80)
        return d.rect("m1", self.x + 45, low + 60, self.right - 45, high - 60)

    def centre(self):
        return self.x + (self.right - self.x) // 2

    def gate(self, index, left=EDGE, right=EDGE):
        low, high = self.gates[index]
        return self.d.rect("poly", self.x - left, low, self.right + right, high)

    def tab(self, index, side, end):
        """Poly contact fed from the gate's endcap, beside the strip and past its end."""
        low, high = self.gates[index]
        if side == "right":
            left = self.right + 80
        else:
            left = self.x - 80 - TAB
        near, far = (self.right, left + TAB) if side == "right" else (left, self.x)
        if end == "bottom":
            centre_y = self.y - 335
            self.d.rect("poly", left, centre_y - 165, left + TAB, low + 100)
            self.d.rect("poly", near, low, far, low + 300)
        else:
            centre_y = self.top + 335
            self.d.rect("poly", left, high - 100, left + TAB, centre_y + 165)
            self.d.rect("poly", near, high - 300, far, high)
        return poly_contact(self.d, left + TAB // 2, centre_y)


class Lying:
    """Diffusion strip along x with one gate, (x, y) the lower left; region 0 is its left end."""

    def __init__(self, d, x, y, length, width=UNIT):
        self.d = d
        self.x, self.y, self.top = x, y, y + width
        self.right = x + 2 * SD + length
        self.regions = [(x, x + SD), (x + SD + length, self.right)]
        d.rect("diff", x, y, self.right, self.top)
        d.rect("poly", x + SD, y - EDGE, x + SD + length, self.top + EDGE)

    def pad(self, index):
        low, high = self.regions[index]
        d = self.d
        d.cuts("licon", low + 80, self.y + 60, high - 80, self.top - 60)
        d.rect("li", low + 60, self.y + 45, high - 60, self.top - 45)
        d.cuts("mcon", low + 80, self.y + 60, high - 80, self.top - 60)
        return d.rect("m1", low + 60, self.y + 45, high - 60, self.top - 45)

    def tab(self, x):
        """Poly contact over the gate's upper edge at x."""
        y = self.top + 335
        self.d.rect("poly", x - 135, self.top, x + 135, y)
        return poly_contact(self.d, x, y)


def side_tab(d, strip, y):
    """Poly contact right of a long gate, at height y within it."""
    x = strip.right + 320
    d.rect("poly", strip.right, y - 165, x, y + 165)
    return poly_contact(d, x, y)


def poly_contact(d, x, y, metal=True):
    d.rect("poly", x - 135, y - 165, x + 135, y + 165)
    d.rect("licon", x - 85, y - 85, x + 85, y + 85)
    d.rect("npc", x - 185, y - 185, x + 185, y + 185)
    li = d.rect("li", x - 165, y - 125, x + 165, y + 125)
    if not metal:
        return li
    d.rect("mcon", x - 85, y - 85, x + 85, y + 85)
    return d.rect("m1", x - 165, y - 165, x + 165, y + 165)


def gap_tab(d, left_edge, end, edge, sheet_edge, metal=False):
    """Narrow poly tab from a sheet's edge through a 300 nm gap to a contact past the strip ends.

    left_edge is the right edge of the strip left of the gap, edge the y where the strips
    end, sheet_edge the y of the sheet's edge on that side.
    """
    x = left_edge + 150
    if end == "top":
        y = edge + 335
        d.rect("poly", x - 75, sheet_edge - 100, x + 75, y)
    else:
        y = edge - 335
        d.rect("poly", x - 75, y, x + 75, sheet_edge + 100)
    return poly_contact(d, x, y, metal)


def via(d, x, y, low, high):
    """Cuts from metal low up to metal high at (x, y), each on its own pads."""
    for lower, upper in zip(METALS[METALS.index(low):METALS.index(high)], METALS[METALS.index(low) + 1:METALS.index(high) + 1]):
        cut = {"m1": "via1", "m2": "via2", "m3": "via3"}[lower]
        size, below, above = VIAS[cut]
        d.rect(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        d.rect(lower, x - below // 2, y - below // 2, x + below // 2, y + below // 2)
        d.rect(upper, x - above // 2, y - above // 2, x + above // 2, y + above // 2)


def hline(d, layer, y, x0, x1, width=WIRE):
    return d.rect(layer, min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y + width // 2)


def vline(d, layer, x, y0, y1, width=WIRE):
    return d.rect(layer, x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2)


def implant(d, kind, strips, merged=False):
    """Source and drain implant of each strip, or one box round a tight row; thick-oxide nmos also
    get one hvntm box round them all."""
    boxes = [(strip.x, strip.y, strip.right, strip.top) for strip in strips]
    if merged:
        boxes = [(min(box[0] for box in boxes), min(box[1] for box in boxes),
                  max(box[2] for box in boxes), max(box[3] for box in boxes))]
    for x0, y0, x1, y1 in boxes:
        d.rect("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if kind == "n":
        d.rect("hvntm", min(strip.x for strip in strips) - 185, min(strip.y for strip in strips) - 185,
               max(strip.right for strip in strips) + 185, max(strip.top for strip in strips) + 185)


def tap_bar(d, kind, box):
    x0, y0, x1, y1 = box
    d.rect("tap", *box)
    d.rect("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    inset = (250, 140) if x1 - x0 > y1 - y0 else (140, 250)
    d.cuts("licon", x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1])
    return d.rect("li", x0, y0, x1, y1)


def mid(box):
    return ((box[0] + box[2]) // 2 // 5 * 5, (box[1] + box[3]) // 2 // 5 * 5)


# mirror branches in the order of their last units from the row's right end; the unit of branch b
# in series place u sits at b, 17 - b, 18 + b and 35 - b, so every branch has its centroid at the
# row's centre
BRANCHES = ["pbias", "pgood", "pnbias", "pptat", "plevel", "psense", "psecond", "pthird", "prelease"]

# mirror row, nm
FAR_TRACK = 21700
NEAR_TRACK = -700
TRACK = 500
JOG = 500
CASCODE = 8000
CASCODE_Y = -14550
FIRST_CASCODE = 27 * PITCH


def cascode_x(k):
    return FIRST_CASCODE + k * SPACED


def mirror(d):
    """Every mirror unit in one row under one pbias sheet, dummies at both ends.

    Successive series places of a branch take their sources on alternate sides of the row, so each
    link between them stays on one side and no wire crosses the row; every branch has two units
    of each kind."""
    units = [Strip(d, p * PITCH, 0, [20000]) for p in range(36)]
    low, high = units[0].gates[0]
    d.rect("poly", units[0].x - EDGE, low, units[-1].right + EDGE, high)
    pads = {}
    for p, unit in enumerate(units):
        pads[p] = (unit.pad(0), unit.pad(1))

    # far side: u0 drain to u1 source, u2 drain to u3 source
    for b in range(9):
        y = FAR_TRACK + b * TRACK
        for pair in ((b, 17 - b), (18 + b, 35 - b)):
            for p in pair:
                x = units[p].centre()
                vline(d, "m1", x, pads[p][1][1] + 190, y)
                via(d, x, y, "m1", "m2")
            hline(d, "m2", y, units[pair[0]].centre(), units[pair[1]].centre())

    # near side: u1 drain to u2 source
    for b in range(9):
        y = NEAR_TRACK - b * TRACK
        for p in (17 - b, 18 + b):
            x = units[p].centre()
            vline(d, "m1", x, pads[p][0][1] + 190, y)
            via(d, x, y, "m1", "m2")
        hline(d, "m2", y, units[17 - b].centre(), units[18 + b].centre())

    # near side: u0 sources to the vdd5 bar over a well tap, which keeps the row's middle within
    # latch-up reach of a tap
    bar_y = NEAR_TRACK - 400
    for p in range(9):
        vline(d, "m1", units[p].centre(), 250, bar_y)
    hline(d, "m1", bar_y, -2500, units[8].centre())
    tap_bar(d, "n", (-2500, bar_y - 225, units[-1].right + 300, bar_y + 225))
    d.cuts("mcon", 0, bar_y - 85, units[8].x, bar_y + 85)

    dummies = []
    for x, side in ((units[0].x - 510 - UNIT, "left"), (units[-1].right + 510, "right")):
        dummy = Strip(d, x, 0, [20000])
        dummy.gate(0)
        tab = dummy.tab(0, side, "top")
        dummy.pad(0)
        dummy.pad(1)
        strip = d.rect("m1", dummy.x + 45, 60, dummy.right - 45, FAR_TRACK + 8 * TRACK + 1300)
        d.rect("m1", min(tab[0], strip[0]), tab[1], max(tab[2], strip[2]), tab[3])
        dummies.append(dummy)

    # pbias sheet contact in the gap left of the pbias branch's last unit, joined to its drain
    last = units[35]
    li = gap_tab(d, units[34].right, "bottom", 0, low)
    d.rect("li", li[0], li[1], last.right - 45, li[3])
    d.rect("li", last.x + 45, li[1], last.right - 45, pads[35][0][3])
    implant(d, "p", units + dummies, merged=True)
    return units, pads


def cascodes(d, units, pads):
    """Cascode of each branch under its last unit, fanned out to a wider pitch."""
    strips = {}
    for k, name in enumerate(reversed(BRANCHES)):
        lengths = [CASCODE, 1000] if name == "pthird" else [CASCODE]
        strips[name] = Strip(d, cascode_x(k), CASCODE_Y - SD, lengths)
    first, last = strips["prelease"], strips["pbias"]
    low, high = first.gates[0]
    d.rect("poly", first.x - EDGE - 50, low, last.right + EDGE + 50, high)
    ins, outs = {}, {}
    for k, name in enumerate(reversed(BRANCHES)):
        strip = strips[name]
        ins[name] = strip.pad(len(strip.regions) - 1)
        outs[name] = strip.pad(0)
        p = 27 + k
        top = pads[p][0]
        x0, x1 = units[p].centre(), strip.centre()
        if k == 0:
            vline(d, "m1", x0, top[1] + 190, ins[name][1] + 190)
            continue
        y = NEAR_TRACK - (8 - k) * JOG
        vline(d, "m1", x0, top[1] + 190, y)
        hline(d, "m1", y, x0, x1)
        vline(d, "m1", x1, y, ins[name][1] + 190)

    # hysteresis switch above the pthird cascode, gated from release beside it
    third = strips["pthird"]
    gap = first.right + (third.x - first.right) // 2
    low, high = third.gates[1]
    d.rect("poly", gap - 135, low, third.right + EDGE, high)
    switch = poly_contact(d, gap, (low + high) // 2)
    vline(d, "m1", gap, mid(switch)[1], mid(outs["prelease"])[1])
    hline(d, "m1", mid(outs["prelease"])[1], gap, first.centre())

    # sense_shift joins the three sense cascodes
    hline(d, "m1", mid(outs["pthird"])[1], strips["pthird"].centre(), strips["psense"].centre(), 140)

    # pcascode: the pbias cascode is its diode, and the sheet is fed beside it
    feed = last.tab(0, "right", "bottom")
    d.rect("m1", outs["pbias"][0], feed[1], feed[2], feed[3])
    d.rect("m1", outs["pbias"][0], feed[1], outs["pbias"][2], outs["pbias"][3])
    implant(d, "p", list(strips.values()))
    return strips, ins, outs, feed


# nmos of the hold output left of the cascodes, each under its pmos; xpreleased sits 290 nm to the
# right of xnreleased, which keeps its gate contact where release arrives, nm
RELEASED_X = cascode_x(0) - 2500
BUFFER_X = RELEASED_X - SPACED
HOLD_X = BUFFER_X - 1540
NBIAS_RISER = HOLD_X - 3140


def loose_pmos(d, outs):
    """The hold output's pmos, xpleak and xpdischarge left of the cascodes, xpok right of them."""
    y = CASCODE_Y - SD
    strips = {
        "xpreleased": Strip(d, RELEASED_X + 290, y, [1000]),
        "xpreleased_buffer": Strip(d, BUFFER_X, y, [4000]),
        "xphold": Strip(d, HOLD_X - 290, y, [500], 1000),
        "xpleak": Strip(d, HOLD_X - 1540, y, [500]),
        "xpdischarge": Strip(d, HOLD_X - 2790, y, [1000]),
        "xpok": Strip(d, cascode_x(8) + 2500, y, [20000]),
    }
    for strip in strips.values():
        strip.gate(0)
    implant(d, "p", list(strips.values()))
    pads = {name: (strip.pad(0), strip.pad(1)) for name, strip in strips.items()}

    # release reaches the first inverter's gate under the release cascode
    gate = strips["xpreleased"].tab(0, "right", "bottom")
    x, y = mid(outs["prelease"])
    vline(d, "m1", x, y, mid(gate)[1])
    hline(d, "m1", mid(gate)[1], x, mid(gate)[0])
    gates = {"xpreleased": gate, "xphold": strips["xphold"].tab(0, "right", "top"),
             "xpleak": strips["xpleak"].tab(0, "left", "bottom"),
             "xpdischarge": strips["xpdischarge"].tab(0, "left", "bottom"),
             "xpok": strips["xpok"].tab(0, "left", "bottom")}

    # released_n across to the buffer's gate, released back over to the hold driver's
    released_n = mid(pads["xpreleased"][1])
    gates["xpreleased_buffer"] = side_tab(d, strips["xpreleased_buffer"], released_n[1])
    hline(d, "m1", released_n[1], mid(gates["xpreleased_buffer"])[0], released_n[0])
    released = mid(pads["xpreleased_buffer"][1])
    hold_gate = mid(gates["xphold"])
    path(d, "m1", [hold_gate, (hold_gate[0], released[1]), released])
    return strips, pads, gates


def pmos_well(d):
    units, pads = mirror(d)
    strips, ins, outs, feed = cascodes(d, units, pads)
    loose, loose_pads, gates = loose_pmos(d, outs)
    ok = loose["xpok"]

    # good_top runs from the pgood cascode up to xpok's source
    route = CASCODE_Y - SD - 900
    x, y = mid(outs["pgood"])
    riser = ok.x - 1140
    vline(d, "m1", x, y, route)
    hline(d, "m1", route, x, riser)
    via(d, riser, route, "m1", "m2")
    source = loose_pads["xpok"][1]
    vline(d, "m2", riser, route, mid(source)[1])
    via(d, riser, mid(source)[1], "m1", "m2")
    hline(d, "m1", mid(source)[1], riser, mid(source)[0])

    ring = GuardRing(d, "n", (-2500, route - 650, ok.right + 1150, FAR_TRACK + 8 * TRACK + 1100))
    bottom = ring.sides["bottom"][3]

    # sources and gates tied to vdd5 at the ring
    for name, step in (("xpreleased", -90), ("xpreleased_buffer", 0), ("xphold", 0), ("xpleak", 0)):
        vline(d, "m1", loose[name].centre() + step, mid(loose_pads[name][0])[1], bottom)
    vline(d, "m1", mid(gates["xpdischarge"])[0], mid(gates["xpdischarge"])[1], bottom)
    hline(d, "m1", mid(gates["xpleak"])[1], mid(gates["xpleak"])[0], loose["xpleak"].centre())
    return {"outs": outs, "ins": ins, "feed": feed, "loose_pads": loose_pads, "gates": gates, "ring": ring}


# short nmos row under the well, nm
NMOS_TOP = -18000
ROW_TOP = -19350
ROW_BOTTOM = -24350
VSS_BAR = -25525
VDD18_TOP = -20830
VDD18_RING = (38500, -23300, 41800, -19830)
GOOD_TRACK = -18500
HOLD_TRACK = -23900
KICK_SPLIT = 1100
BUFFER_TOP = -19000
STARVE = (-3350, -24800)
LEFT = -3900
RIGHT_VSS = 31140


def hanging(d, x, lengths, width=UNIT, top=ROW_TOP, spans=None, cut=()):
    height = sum(lengths) + SD * (len(lengths) + 1) + sum(span - SD for span in (spans or {}).values())
    return Strip(d, x, top - height, lengths, width, spans, cut)


def standing(d, x, lengths, width=UNIT, bottom=ROW_BOTTOM):
    return Strip(d, x, bottom, lengths, width)


def short_nmos(d):
    """The detector's short nmos, each under the well branch that feeds it, and xnstarve lying
    under the hold output."""
    n = {
        "xnhold": hanging(d, HOLD_X, [500]),
        # hung higher than the row, to leave room for xnstarve below
        "xnreleased_buffer": hanging(d, BUFFER_X, [4000], top=BUFFER_TOP),
        "xnreleased": hanging(d, RELEASED_X, [1000]),
        "xnforce": hanging(d, 18190, [1000]),
        "xnrelease": hanging(d, 19440, [4000]),
        "xnsense_shift": hanging(d, 20690, [4000]),
        "xnsense_clamp1": standing(d, 21940, [1000], 1000),
        "xnsense_clamp2": standing(d, 23770, [1000], 1000),
        "xnwide_cascode": hanging(d, 28770, [4000]),
        # xnkick below xncascode_follow, their shared pbias node long enough to be cut in two
        "xncascode_follow": hanging(d, 30270, [4000, 4000], spans={1: KICK_SPLIT}),
        "xnsink": hanging(d, 31940, [4000], 1000),
        "xnheld": hanging(d, 33770, [1000]),
        "xnnot_ready": hanging(d, 35020, [500]),
        "xnready": hanging(d, 36770, [500]),
    }
    p = {
        "xpnot_ready": hanging(d, 39100, [500], top=VDD18_TOP),
        "xpready": hanging(d, 40750, [500], top=VDD18_TOP),
    }
    for strip in n.values():
        for index in range(len(strip.gates)):
            strip.gate(index)
    for strip in p.values():
        strip.gate(0)
    # drain at the right end, under xnreleased's source
    starve = Lying(d, *STARVE, 20000)
    implant(d, "n", list(n.values()) + [starve])
    buffer = n["xnreleased_buffer"]
    d.rect("nsdm", buffer.x - 125, starve.top, buffer.right + 125, buffer.y)
    implant(d, "p", list(p.values()))
    n.update(p)
    # the long shared node takes its contact on xncascode_follow's side
    pads = {name: [strip.pad(index, name == "xncascode_follow" and index == 1) for index in range(len(strip.regions))]
            for name, strip in n.items()}
    pads["xnstarve"] = [starve.pad(0), starve.pad(1)]
    tabs = {
        "xnhold": n["xnhold"].tab(0, "right", "top"),
        "xnreleased_buffer": side_tab(d, n["xnreleased_buffer"], mid(pads["xnreleased"][1])[1] - 150),
        "xnreleased": n["xnreleased"].tab(0, "right", "top"),
        "xnstarve": starve.tab(NBIAS_RISER),
        "xnforce": n["xnforce"].tab(0, "left", "bottom"),
        "xnrelease": n["xnrelease"].tab(0, "right", "bottom"),
        "xnsense_shift": n["xnsense_shift"].tab(0, "right", "top"),
        "xnsense_clamp1": n["xnsense_clamp1"].tab(0, "left", "bottom"),
        "xnsense_clamp2": n["xnsense_clamp2"].tab(0, "right", "top"),
        "xnwide_cascode": n["xnwide_cascode"].tab(0, "left", "bottom"),
        "xnkick": n["xncascode_follow"].tab(0, "right", "bottom"),
        "xncascode_follow": n["xncascode_follow"].tab(1, "right", "top"),
        "xnsink": n["xnsink"].tab(0, "right", "bottom"),
        "xnheld": n["xnheld"].tab(0, "left", "bottom"),
        "xnnot_ready": n["xnnot_ready"].tab(0, "left", "bottom"),
        "xnready": n["xnready"].tab(0, "left", "top"),
        "xpnot_ready": n["xpnot_ready"].tab(0, "left", "top"),
        "xpready": n["xpready"].tab(0, "left", "bottom"),
    }
    return pads, tabs


def drop(d, upper, lower, x=None, layer="m2"):
    """Straight drop from a metal 1 pad to a metal 1 pad below it."""
    x = mid(upper)[0] if x is None else x
    via(d, x, mid(upper)[1], "m1", layer)
    via(d, x, mid(lower)[1], "m1", layer)
    vline(d, layer, x, mid(upper)[1], mid(lower)[1])


def path(d, layer, points, width=WIRE):
    """Rectilinear wire through the points; returns its last segment."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            box = hline(d, layer, y0, x0, x1, width)
        else:
            box = vline(d, layer, x0, y0, y1, width)
    return box


def wire_short(d, well, pads, tabs):
    top = {name: pads[name][-1] for name in pads}
    bottom = {name: pads[name][0] for name in pads}
    outs, loose = well["outs"], well["loose_pads"]
    row = mid(top["xnrelease"])[1]
    over = mid(tabs["xnhold"])[1]

    # release
    drop(d, outs["prelease"], top["xnrelease"])
    path(d, "m1", [mid(top["xnrelease"]), (mid(top["xnforce"])[0], row), (mid(top["xnforce"])[0], over), mid(tabs["xnreleased"])])

    # released_n, released and hold, each dropped from its pmos drain
    for upper, lower in (("xpreleased", "xnreleased"), ("xpreleased_buffer", "xnreleased_buffer"), ("xphold", "xnhold")):
        x = (max(loose[upper][1][0], top[lower][0]) + min(loose[upper][1][2], top[lower][2])) // 2 // 5 * 5
        drop(d, loose[upper][1], top[lower], x)
    released_n = mid(top["xnreleased"])
    buffer_gate = mid(tabs["xnreleased_buffer"])
    hline(d, "m1", buffer_gate[1], buffer_gate[0], released_n[0])
    hline(d, "m1", over, mid(tabs["xnhold"])[0], mid(top["xnreleased_buffer"])[0])

    # starve
    source = mid(bottom["xnreleased"])
    path(d, "m1", [source, (source[0], mid(top["xnstarve"])[1]), mid(top["xnstarve"])])

    # sense_shift diode and sense
    drop(d, outs["pthird"], top["xnsense_shift"])
    path(d, "m1", [mid(top["xnsense_shift"]), (mid(top["xnsense_shift"])[0], over), mid(tabs["xnsense_shift"])])
    sense = d.rect("m1", tabs["xnrelease"][0], tabs["xnrelease"][1], bottom["xnsense_clamp1"][2], tabs["xnrelease"][3])
    for name in ("xnsense_shift", "xnsense_clamp1"):
        vline(d, "m1", mid(bottom[name])[0], mid(bottom[name])[1], mid(sense)[1])

    # sense_clamp
    clamp = mid(top["xnsense_clamp2"])
    path(d, "m1", [mid(top["xnsense_clamp1"]), clamp, (clamp[0], mid(tabs["xnsense_clamp2"])[1]), mid(tabs["xnsense_clamp2"])])

    # pcascode and pbias
    feed = mid(well["feed"])
    follow = mid(top["xncascode_follow"])
    via(d, feed[0], feed[1], "m1", "m2")
    via(d, feed[0], row, "m1", "m2")
    vline(d, "m2", feed[0], feed[1], row)
    hline(d, "m1", row, mid(top["xnwide_cascode"])[0], follow[0])
    path(d, "m1", [follow, (follow[0], over), mid(tabs["xncascode_follow"])])
    source = (mid(well["ins"]["pbias"])[0] - 90, mid(well["ins"]["pbias"])[1])
    middle = mid(pads["xncascode_follow"][1])
    via(d, source[0], source[1], "m1", "m2")
    via(d, source[0], middle[1], "m1", "m2")
    pbias = vline(d, "m2", source[0], source[1], middle[1])
    hline(d, "m1", middle[1], source[0], middle[0])
    # a label keeps the net's name for the testbenches' probe on it
    d.label("m2", "pbias", pbias)

    # good, not_ready and ready18
    good = mid(loose["xpok"][0])[0]
    drop(d, loose["xpok"][0], top["xnsink"], good)
    held = mid(top["xnheld"])
    hline(d, "m1", held[1], mid(top["xnsink"])[0], held[0])
    gate = mid(tabs["xnnot_ready"])
    well_gate = mid(tabs["xpnot_ready"])
    for point in (held, gate, well_gate):
        via(d, point[0], point[1], "m1", "m2")
    path(d, "m2", [held, (gate[0], held[1]), gate])
    path(d, "m2", [held, (held[0], GOOD_TRACK), (well_gate[0], GOOD_TRACK), well_gate])
    not_ready = mid(top["xnnot_ready"])
    shifter = mid(tabs["xnready"])
    drain = mid(bottom["xpnot_ready"])
    path(d, "m1", [not_ready, (not_ready[0], shifter[1]), shifter])
    for point in (shifter, drain):
        via(d, point[0], point[1], "m1", "m2")
    path(d, "m2", [shifter, (shifter[0], drain[1]), drain])
    ready_gate = mid(tabs["xpready"])
    bend = drain[0] + 470
    path(d, "m1", [drain, (bend, drain[1]), (bend, ready_gate[1]), ready_gate])
    ready = (mid(bottom["xnready"])[0] + 90, mid(bottom["xnready"])[1])
    ready_drain = mid(bottom["xpready"])
    via(d, ready[0], ready[1], "m1", "m3")
    via(d, ready_drain[0], ready_drain[1], "m1", "m3")
    ready18 = path(d, "m3", [ready, (ready_drain[0], ready[1]), ready_drain], 500)

    # hold reaches xnheld's gate on metal 3
    hold = mid(top["xnhold"])[0]
    held_gate = mid(tabs["xnheld"])
    vline(d, "m2", hold, row, HOLD_TRACK)
    via(d, hold, HOLD_TRACK, "m2", "m3")
    hline(d, "m3", HOLD_TRACK, hold, held_gate[0], 500)
    via(d, held_gate[0], HOLD_TRACK, "m2", "m3")
    via(d, held_gate[0], held_gate[1], "m1", "m2")
    vline(d, "m2", held_gate[0], HOLD_TRACK, held_gate[1])

    # vss stubs, stepped away from a gate contact beside the source
    for name, step in (("xnhold", 0), ("xnreleased_buffer", 0), ("xnstarve", 0), ("xnforce", 90), ("xnrelease", -90), ("xnsense_clamp2", 0), ("xnsink", 0),
                       ("xnheld", 90), ("xnnot_ready", 90)):
        vline(d, "m1", mid(bottom[name])[0] + step, mid(bottom[name])[1], VSS_BAR)
    vline(d, "m1", mid(top["xnready"])[0] + 90, mid(top["xnready"])[1], NMOS_TOP - 225)
    kick_source = mid(bottom["xncascode_follow"])
    path(d, "m1", [kick_source, (RIGHT_VSS + 160, kick_source[1]), (RIGHT_VSS + 160, VSS_BAR)])
    for x0, x1 in ((LEFT, DIVIDER[1]), (RIGHT_VSS, BLOCK_RING[2])):
        tap_bar(d, "p", (x0, VSS_BAR - 225, x1, VSS_BAR + 225))
        d.rect("m1", x0, VSS_BAR - 225, x1, VSS_BAR + 225)
        d.cuts("mcon", x0 + 250, VSS_BAR - 85, x1 - 250, VSS_BAR + 85)

    # the vdd18 well
    ring = GuardRing(d, "n", VDD18_RING)
    for name in ("xpnot_ready", "xpready"):
        vline(d, "m1", mid(top[name])[0] + 90, mid(top[name])[1], VDD18_RING[3])
    return {"hold": mid(top["xnhold"]), "ready18": ready18}


# long nmos row, nm
UNITS_Y = -47250
UNITS_X = -2410
LEVEL_TRACK = -24900
PTAT_SHIFT_TRACK = -25700
NBIAS_SHIFT_TRACK = -26500
VDD18_TRACK = -27300
NBIAS_TRACK = -28100
KICK_TRACK = -29785

# column steps: 720 under one sheet, 930 between two sheets, 1250 beside a lone gate's contact
STEPS = [930, 720, 720, 720, 930, 720, 720, 720, 1250, 1250, 1250] + [720] * 17 + [930] + [720] * 6 + [1250]
SHEETS = {"level": (1, 4), "level_mid": (5, 8), "nbias": (11, 28), "vdd18": (29, 34)}
# turns of the series chains: column pairs joined by diffusion at the top or the bottom
TOP_TURNS = [(2, 3), (4, 5), (6, 7), (11, 12), (13, 14), (15, 16), (17, 18), (19, 20), (21, 22), (23, 24), (27, 28),
             (30, 31), (32, 33), (34, 35)]
BOTTOM_TURNS = [(1, 2), (3, 4), (5, 6), (7, 8), (12, 13), (14, 15), (16, 17), (18, 19), (20, 21), (22, 23), (24, 25),
                (26, 27), (29, 30), (31, 32), (33, 34)]


def join_li(d, tab, pad):
    """Local interconnect from a gap tab's contact to the pad of the strip beside it."""
    d.rect("li", min(tab[0], pad[0]), tab[1], max(tab[2], pad[2]), tab[3])
    d.rect("li", pad[0], min(tab[1], pad[1]), pad[2], max(tab[3], pad[3]))


def units_row(d):
    """Sense stack, nbias diode, degeneration, quench and level stack in one row."""
    xs = [UNITS_X]
    for step in STEPS:
        xs.append(xs[-1] + step)
    c = [Strip(d, x, UNITS_Y - SD, [20000]) for x in xs[:-2]]
    # the stack's last device is half a unit, gated over the upper half of its strip
    c.append(Strip(d, xs[-2], UNITS_Y - SD, [10000], spans={0: 10500}))
    c.append(Strip(d, xs[-1], UNITS_Y - SD, [20000]))
    low, high = c[0].gates[0]
    for first, last in SHEETS.values():
        d.rect("poly", c[first].x - EDGE, low, c[last].right + EDGE, high)
    d.rect("poly", c[34].right, c[35].gates[0][0], c[35].right + EDGE, high)
    for index in (0, 9, 10, 36):
        c[index].gate(0)
    for a, b in TOP_TURNS:
        d.rect("diff", c[a].x, high + 100, c[b].right, c[b].top)
    for a, b in BOTTOM_TURNS:
        d.rect("diff", c[a].x, c[a].y, c[b].right, low - 100)
    implant(d, "n", c, merged=True)
    d.rect("hvntm", c[0].x - 185, c[0].y - 185, c[-1].right + 185, c[0].top + 185)

    top = {index: c[index].pad(1) for index in (0, 1, 5, 8, 9, 10, 25, 26, 29, 36)}
    bottom = {index: c[index].pad(0) for index in (0, 9, 10, 11, 20, 28, 35, 36)}

    # sheet contacts: level and level_mid diodes, the nbias diode and the vdd18 gate
    join_li(d, gap_tab(d, c[1].right, "top", c[1].top, high), top[1])
    join_li(d, gap_tab(d, c[5].right, "top", c[5].top, high), top[5])
    join_li(d, gap_tab(d, c[11].right, "bottom", c[11].y, low), bottom[11])
    nbias = gap_tab(d, c[12].right, "top", c[12].top, high, metal=True)
    vdd18 = c[35].tab(0, "right", "top")
    tabs = {"ptat_shift": c[9].tab(0, "left", "top"), "nbias_shift": c[10].tab(0, "left", "top"),
            "left": c[0].tab(0, "left", "bottom"), "right": c[36].tab(0, "right", "bottom")}

    # lone diodes and the nbias join
    for name, index in (("ptat_shift", 9), ("nbias_shift", 10)):
        x, y = mid(top[index])
        path(d, "m1", [(x, y), (x, mid(tabs[name])[1]), mid(tabs[name])])
    hline(d, "m1", mid(bottom[10])[1], mid(bottom[10])[0], mid(bottom[11])[0])

    # vss: chain ends and dummies
    for index in (8, 25):
        vline(d, "m1", mid(top[index])[0], mid(top[index])[1], VSS_BAR)
    for index in (28, 35):
        vline(d, "m1", mid(bottom[index])[0], mid(bottom[index])[1], BLOCK_RING[1])
    for index, side in ((0, "left"), (36, "right")):
        strip = d.rect("m1", c[index].x + 45, BLOCK_RING[1], c[index].right - 45, VSS_BAR)
        tab = tabs[side]
        d.rect("m1", min(tab[0], strip[0]), tab[1], max(tab[2], strip[2]), tab[3])
    return top, bottom, nbias, vdd18


# common-centroid block of xnwide around xnptat, nm
BLOCK_X = 28500
BLOCK_TOP = -30600
BLOCK_UNIT = 4000
BLOCK_GAP = 300
ROW_GAP = 1000
WIDE_TRACK = -30300
PTAT_TRACK = -29500
DEGENERATION_TRACK = -49200
BOTTOM_TRACK = -48400
BLOCK_RING = (-3900, -49200, 59700, -18450)
DIVIDER = (27350, 27800)


def block(d):
    """Three rows of seven 4/4 um units: xnptat in the middle, the sixteen xnwide units round it and
    dummies in the corners. The middle row's drains face the bottom row's, its sources the top row's."""
    xs = [BLOCK_X]
    for column in range(1, 7):
        xs.append(xs[-1] + BLOCK_UNIT + (510 if column in (1, 6) else BLOCK_GAP))
    ys = [BLOCK_TOP - 3 * (2 * SD + BLOCK_UNIT) - 2 * ROW_GAP + row * (2 * SD + BLOCK_UNIT + ROW_GAP) for row in range(3)]
    units = {(row, column): Strip(d, xs[column], ys[row], [BLOCK_UNIT], BLOCK_UNIT)
             for row in range(3) for column in range(7)}
    dummies = [(0, 0), (0, 6), (2, 0), (2, 6)]
    for row in range(3):
        first, last = (0, 6) if row == 1 else (1, 5)
        low, high = units[(row, 0)].gates[0]
        d.rect("poly", xs[first] - EDGE, low, xs[last] + BLOCK_UNIT + EDGE, high)
    for key in dummies:
        units[key].gate(0)
    implant(d, "n", list(units.values()), merged=True)
    d.rect("hvntm", xs[0] - 185, ys[0] - 185, xs[6] + BLOCK_UNIT + 185, ys[2] + 2 * SD + BLOCK_UNIT + 185)
    pads = {key: (unit.pad(0), unit.pad(1)) for key, unit in units.items()}

    def bridge(row, end, columns):
        boxes = [pads[(row, column)][end] for column in columns]
        return d.rect("m1", boxes[0][0], boxes[0][1], boxes[-1][2], boxes[0][3])

    # wide: bottom row's drains with the middle row's, and the top row's drains
    wide = [bridge(0, 1, range(1, 6)), bridge(1, 0, range(0, 3)), bridge(1, 0, range(4, 7)), bridge(2, 1, range(1, 6))]
    degeneration = [bridge(0, 0, range(1, 6)), bridge(1, 1, range(0, 3)), bridge(1, 1, range(4, 7)), bridge(2, 0, range(1, 6))]
    for column in (1, 2, 4, 5):
        x = xs[column] + BLOCK_UNIT // 2
        d.rect("m1", x - 200, pads[(0, column)][1][3], x + 200, pads[(1, column)][0][1])
        d.rect("m1", x - 200, pads[(1, column)][1][3], x + 200, pads[(2, column)][0][1])

    # one metal 2 join between the bottom and top rows of each net, over the rows' gates
    for x, boxes in ((xs[1] + 700, [wide[0], wide[3]]), (xs[1] + 3300, [degeneration[0], degeneration[3]])):
        for box in boxes:
            via(d, x, mid(box)[1], "m1", "m2")
        vline(d, "m2", x, mid(boxes[0])[1], mid(boxes[1])[1])

    # the ptat sheets: the middle one beside xnptat's drain, the outer ones past the rows
    centre = units[(1, 3)]
    ptat_pad = pads[(1, 3)][0]
    join_li(d, gap_tab(d, units[(1, 2)].right, "bottom", centre.y, centre.gates[0][0]), ptat_pad)
    outer = [gap_tab(d, units[(0, 2)].right, "bottom", units[(0, 2)].y, units[(0, 2)].gates[0][0], metal=True),
             gap_tab(d, units[(2, 2)].right, "top", units[(2, 2)].top, units[(2, 2)].gates[0][1], metal=True)]
    ptat_x = xs[3] + 1000
    for box in outer:
        hline(d, "m1", mid(box)[1], mid(box)[0], ptat_x)
        via(d, ptat_x, mid(box)[1], "m1", "m2")
    via(d, ptat_x, mid(ptat_pad)[1], "m1", "m2")
    vline(d, "m2", ptat_x, BOTTOM_TRACK, PTAT_TRACK)

    # dummies and xnptat's source to vss
    for key in dummies:
        unit = units[key]
        side = "left" if key[1] == 0 else "right"
        end = "bottom" if key[0] == 0 else "top"
        x = unit.x + 210 if side == "left" else unit.right - 210
        vline(d, "m1", x, mid(pads[key][0])[1], mid(pads[key][1])[1])
        tab = unit.tab(0, side, end)
        pad = pads[key][0 if end == "bottom" else 1]
        path(d, "m1", [mid(tab), (x, mid(tab)[1]), (x, mid(pad)[1])])
        edge = DIVIDER[1] if side == "left" else BLOCK_RING[2]
        y = mid(tab)[1]
        hline(d, "m1", y, mid(tab)[0], edge)
    source = pads[(1, 3)][1]
    vss_x = xs[3] + 3000
    via(d, vss_x, mid(source)[1], "m1", "m2")
    vline(d, "m2", vss_x, mid(source)[1], VSS_BAR)
    via(d, vss_x, VSS_BAR, "m1", "m2")
    return {"wide": wide, "degeneration": degeneration, "ptat_x": ptat_x, "xs": xs}


# capacitors, nm
CAPM = (89, 44)
KICK_MIM = (23140, -32740, 3000)
GOOD_MIM = (32040, -22080, 2000)


def mim(d, x, y, size):
    """MIM capacitor with its bottom plate on metal 3 and its top plate fed on metal 4."""
    capm = (x, y, x + size, y + size)
    d.cell.shapes(d.layout.layer(*CAPM)).insert(db.Box(*capm))
    plate = d.rect("m3", x - 140, y - 140, x + size + 140, y + size + 140)
    d.cuts("via3", x + 140, y + 140, x + size - 140, y + size - 140)
    top = d.rect("m4", *capm)
    return plate, top


def connect(d, well, short, pads, tabs, tops, bottoms, nbias_tab, vdd18_tab, wide):
    top = {name: pads[name][-1] for name in pads}
    bottom = {name: pads[name][0] for name in pads}
    outs, loose = well["outs"], well["loose_pads"]

    # sense into the top of the sense stack
    sense = (mid(top["xnsense_shift"])[0], mid(tabs["xnrelease"])[1])
    drop(d, (sense[0] - 1, sense[1] - 1, sense[0] + 1, sense[1] + 1), tops[29])

    # kick: xpleak, xnforce, the quench, xnkick and the capacitor's bottom plate
    leak = mid(loose["xpleak"][1])
    via(d, leak[0], leak[1], "m1", "m2")
    vline(d, "m2", leak[0], leak[1], KICK_TRACK)
    via(d, leak[0], KICK_TRACK, "m2", "m3")
    kick = mid(tabs["xnkick"])
    hline(d, "m3", KICK_TRACK, leak[0], kick[0], 500)
    via(d, kick[0], kick[1], "m1", "m3")
    for x, y in (mid(tabs["xnforce"]), mid(tops[26])):
        via(d, x, y, "m1", "m2")
        vline(d, "m2", x, y, KICK_TRACK)
        via(d, x, KICK_TRACK, "m2", "m3")

    # nbias: xpdischarge, the nbias sheet and xnwide_cascode's gate
    discharge = mid(loose["xpdischarge"][1])
    riser = NBIAS_RISER
    hline(d, "m1", discharge[1], discharge[0], riser)
    via(d, riser, discharge[1], "m1", "m2")
    starve = mid(tabs["xnstarve"])
    hline(d, "m1", starve[1], starve[0], riser)
    via(d, riser, starve[1], "m1", "m2")
    vline(d, "m2", riser, discharge[1], NBIAS_TRACK)
    via(d, riser, NBIAS_TRACK, "m2", "m3")
    gate = mid(tabs["xnwide_cascode"])
    sheet = mid(nbias_tab)
    hline(d, "m3", NBIAS_TRACK, sheet[0], gate[0], 500)
    for x, y in (sheet, gate):
        via(d, x, y, "m1", "m2")
        vline(d, "m2", x, y, NBIAS_TRACK)
        via(d, x, NBIAS_TRACK, "m2", "m3")
    drain = mid(loose["xpdischarge"][0])
    via(d, drain[0], drain[1], "m1", "m2")
    vline(d, "m2", drain[0], drain[1], NMOS_TOP - 225)
    via(d, drain[0], NMOS_TOP - 225, "m1", "m2")

    # level, ptat_shift and nbias_shift from their cascodes to the long row
    for name, track, index in (("plevel", LEVEL_TRACK, 1), ("pptat", PTAT_SHIFT_TRACK, 9), ("pnbias", NBIAS_SHIFT_TRACK, 10)):
        x, y = mid(outs[name])
        target = mid(tops[index])
        via(d, x, y, "m1", "m2")
        vline(d, "m2", x, y, track)
        via(d, x, track, "m2", "m3")
        hline(d, "m3", track, target[0], x, 500)
        via(d, target[0], track, "m2", "m3")
        vline(d, "m2", target[0], track, target[1])
        via(d, target[0], target[1], "m1", "m2")
    level_gate = mid(well["gates"]["xpok"])
    level_x = mid(outs["plevel"])[0] + 6690
    hline(d, "m1", level_gate[1], level_gate[0], level_x)
    via(d, level_x, level_gate[1], "m1", "m2")
    vline(d, "m2", level_x, level_gate[1], LEVEL_TRACK)
    via(d, level_x, LEVEL_TRACK, "m2", "m3")
    hline(d, "m3", LEVEL_TRACK, mid(outs["plevel"])[0], level_x, 500)

    # vdd18 from its well to the sense stack's gate sheet
    vdd18_x = VDD18_RING[0] + 500
    vdd18_y = VDD18_RING[1] - 225
    via(d, vdd18_x, vdd18_y, "m1", "m2")
    vline(d, "m2", vdd18_x, vdd18_y, VDD18_TRACK)
    via(d, vdd18_x, VDD18_TRACK, "m2", "m3")
    feed = mid(vdd18_tab)
    vdd18 = hline(d, "m3", VDD18_TRACK, feed[0], vdd18_x, 500)
    via(d, feed[0], VDD18_TRACK, "m2", "m3")
    vline(d, "m2", feed[0], VDD18_TRACK, feed[1])
    via(d, feed[0], feed[1], "m1", "m2")

    # the block: wide to xnwide_cascode, ptat to the long row and xnsink, degeneration to the long row
    source = (mid(bottom["xnwide_cascode"])[0] + 90, mid(bottom["xnwide_cascode"])[1])
    wide_x = wide["xs"][1] + 700
    wide_y = mid(wide["wide"][3])[1]
    via(d, source[0], source[1], "m1", "m2")
    path(d, "m2", [source, (source[0], WIDE_TRACK), (wide_x, WIDE_TRACK), (wide_x, wide_y)])
    sink = mid(tabs["xnsink"])
    via(d, sink[0], sink[1], "m1", "m2")
    path(d, "m2", [(wide["ptat_x"], PTAT_TRACK), (sink[0], PTAT_TRACK), sink])
    shift_source = mid(bottoms[9])
    via(d, shift_source[0], shift_source[1], "m1", "m2")
    vline(d, "m2", shift_source[0], shift_source[1], BOTTOM_TRACK)
    via(d, shift_source[0], BOTTOM_TRACK, "m2", "m3")
    hline(d, "m3", BOTTOM_TRACK, shift_source[0], wide["ptat_x"], 500)
    via(d, wide["ptat_x"], BOTTOM_TRACK, "m2", "m3")
    turn = mid(bottoms[20])
    join_x = wide["xs"][1] + 3300
    via(d, turn[0], turn[1], "m1", "m2")
    vline(d, "m2", turn[0], turn[1], DEGENERATION_TRACK)
    via(d, turn[0], DEGENERATION_TRACK, "m2", "m3")
    hline(d, "m3", DEGENERATION_TRACK, turn[0], join_x, 500)
    via(d, join_x, DEGENERATION_TRACK, "m2", "m3")
    vline(d, "m2", join_x, DEGENERATION_TRACK, mid(wide["degeneration"][0])[1])

    # rings
    ring = GuardRing(d, "p", BLOCK_RING)
    tap_bar(d, "p", (DIVIDER[0], BLOCK_RING[1], DIVIDER[1], VSS_BAR - 225))
    d.rect("m1", DIVIDER[0], BLOCK_RING[1], DIVIDER[1], VSS_BAR - 225)
    d.cuts("mcon", DIVIDER[0] + 140, BLOCK_RING[1] + 250, DIVIDER[1] - 140, VSS_BAR - 475)

    # capacitors over the long row and over the ready end of the short row
    plate, vdd5_plate = mim(d, *KICK_MIM)
    d.rect("m3", plate[0], plate[3], plate[2], KICK_TRACK)
    strap = d.rect("m4", vdd5_plate[2] + 110, vdd5_plate[1], vdd5_plate[2] + 660, well["ring"].sides["bottom"][3])
    d.rect("m4", vdd5_plate[0], vdd5_plate[1], strap[2], vdd5_plate[3])
    vdd5 = well["ring"].stack("bottom", strap[0], strap[2])
    plate, good_plate = mim(d, *GOOD_MIM)
    tongue = plate[2] + 620
    d.rect("m3", plate[2] - 500, plate[1], tongue + 250, plate[1] + 500)
    d.rect("m3", tongue - 250, VSS_BAR - 250, tongue + 250, plate[1] + 500)
    via(d, tongue, VSS_BAR, "m1", "m3")
    good = (mid(loose["xpok"][0])[0], NMOS_TOP + 1000)
    via(d, good[0], good[1], "m2", "m4")
    d.rect("m4", good[0] - 250, good_plate[3] - 10, good[0] + 250, good[1] + 250)
    vss = ring.stack("bottom", 40000, 42000)

    # ports
    d.label("m4", "vdd5", vdd5)
    d.label("m4", "vss", vss)
    d.label("m3", "vdd18", vdd18)
    d.label("m3", "ready18", short["ready18"])
    d.label("m3", "hold", (short["hold"][0] - 200, HOLD_TRACK - 200, short["hold"][0] + 200, HOLD_TRACK + 200))


def build(path):
    d = Drawing("holddet")
    well = pmos_well(d)
    row_pads, row_tabs = short_nmos(d)
    short = wire_short(d, well, row_pads, row_tabs)
    unit_tops, unit_bottoms, nbias_tab, vdd18_tab = units_row(d)
    wide = block(d)
    connect(d, well, short, row_pads, row_tabs, unit_tops, unit_bottoms, nbias_tab, vdd18_tab, wide)
    box = d.extent("diff", "tap")
    d.rect("hvi", box.left - 500, box.bottom - 500, box.right + 500, box.top + 500)
    d.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
