import sys

from primitives import (
    GAP_FEED, GAP_X, GAP_Y, OVERHANG, RING, Drawing, Mos, bridge, diffusion_length, ring_height, ring_width, snap, um, via_up,
)

# floorplan, nm
CENTRE_GAP = 1200
ROW_GAP = 1200
# driver wells stay 2 um clear of the switch wells, so each pmos switch has a well of its own
COLUMN_GAP = 3000
WELL_GAP = 3000
RAIL_GAP = 600
RAIL = 1400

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
