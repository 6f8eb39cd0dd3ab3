# Knitag tag_core layout

import pya

OUTPUT = globals().get("output", "build/gds/tag_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

PORTS = ["SH", "VTH", "HOLD_PK", "AZ_BOT", "AZ_TRK", "AZ_TRKB", "PK_TRK", "PK_TRKB", "TH_SEL", "BOT_GND",
         "STB", "STBB", "DEC_H", "IBIAS", "AVDD", "AVSS"]
PROBED = ["AZ_TOP", "FA", "FP", "TAIL", "PAP", "PAN"]

# ports that the charge threshold integrator drives, run out to the left edge
EDGE = ("AZ_BOT", "BOT_GND")

# hold lanes and channel tracks
LANE = 2.5
SHIELD = 3.1
PITCH = 0.5
HOLDS = ("AZ_TOP", "HOLD_PK")
TRACK_ORDER = ["AZ_TOP", "AVSS", "HOLD_PK", "AVDD", "SH", "AZ_BOT", "VTH"]
WIDE = {"AVSS": 1.0, "AVDD": 1.0}
PLATE_GUARD_Y = 5.2

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tag_core")


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def stack(cell, x, y, low, high):
    # pads between the two ends are tall enough for the minimum metal area
    for level in range(low, high + 1):
        tall = 0.365 if low < level < high else 0.145
        half = 0.105 if level == 1 else 0.1
        rect(cell, METALS[level - 1], x - half, y - tall, x + half, y + tall)
    for level in range(low, high):
        rect(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Row:
    """Devices whose actives end on one line, and the terminals that the channels reach."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.y = 0.0

    def place(self, pcell, x, y, **params):
        device = layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return device

    def pin(self, net, x, y, up=True, level=1):
        stack(self.cell, x, y, min(level, 3), max(level, 3))
        self.pins.append((net, x, y, up))

    def well(self, *actives):
        box = pya.DBox()
        for active in actives:
            box += active
        rect(self.cell, "NWell", box.left - 0.62, box.bottom - 0.62, box.right + 0.62, box.top + 0.62)

    def oxide(self):
        box = pya.DBox()
        for active in boxes(self.cell, "Activ"):
            box += active
        rect(self.cell, "ThickGateOx", box.left - 0.9, box.bottom - 0.9, box.right + 0.9, box.top + 0.9)

    def bbox(self):
        return self.cell.dbbox().moved(pya.DVector(0, self.y))

    def terminals(self):
        for net, x, y, up in self.pins:
            yield net, x, self.y + y, up


def um(value):
    return f"{value:.3f}u"


def mos(row, kind, x, w, l, ng, d, g, s, down=None):
    """One hv MOS with its active top on the row line and its gate strapped above."""
    h = w / ng
    device = row.place("nmosHV" if kind == "n" else "pmosHV", x, -h, w=um(w), l=um(l), ng=ng)
    gates = [box.moved(pya.DVector(x, -h)) for box in boxes(device, "GatPoly")]
    strips = [box.moved(pya.DVector(x, -h)) for box in boxes(device, "Metal1")]

    # strap the fingers above the active
    left, right = gates[0].left, gates[-1].right
    rect(row.cell, "GatPoly", left, 0.22, right, 0.52)
    for poly in gates:
        rect(row.cell, "GatPoly", poly.left, 0.0, poly.right, 0.52)
        rect(row.cell, "Cont", poly.center().x - 0.08, 0.29, poly.center().x + 0.08, 0.45)
    rect(row.cell, "Metal1", left, 0.24, right, 0.50)
    row.pin(g, gates[0].center().x, 0.37)

    # take every source and drain strip up to the channel, or down from its foot for the net named by down
    for index, strip in enumerate(strips):
        net = s if index % 2 == 0 else d
        if net == down:
            row.pin(net, strip.center().x, -h + 0.4, up=False)
        else:
            row.pin(net, strip.center().x, -0.2)
    return pya.DBox(strips[0].left - 0.07, -h, strips[-1].right + 0.07, 0)


def tap(row, kind, x, net):
    row.place(kind, x, -1.0, w="1u", l="1u")
    row.pin(net, x + 0.5, -0.5)
    return pya.DBox(x, -1.0, x + 1.0, 0)


def across(sign, offset, width):
    """Origin of a part whose inner edge lies offset from the centre line, on the side of sign."""
    return offset if sign > 0 else -offset - width


def width(l, ng):
    return ng * (l + 0.38) + 0.3


rows = []

# place the holds side by side and strap their top plates to the centre lanes
caps = Row("holds")
GAP = 4.0
for sign, bottom in ((-1, "AZ_BOT"), (1, "AVSS")):
    caps.place("cmim", across(sign, GAP, 36.5), 0.0, w="36.5u", l="36.5u")
    rect(caps.cell, "TopMetal1", sign * (GAP + 1.0), 1.18, sign * (LANE - 0.82), 2.82)
    rect(caps.cell, "TopVia1", sign * LANE - 0.21, 1.79, sign * LANE + 0.21, 2.21)
    rect(caps.cell, "Metal5", sign * LANE - 0.31, 1.69, sign * LANE + 0.31, 2.31)
    stack(caps.cell, sign * LANE, 2.0, 4, 5)
    tab = sign * 21.0
    rect(caps.cell, "Metal5", tab - 0.5, -2.2, tab + 0.5, -0.3)
    caps.pin(bottom, tab, -1.9, up=False, level=5)
rows.append(caps)

# place each switch beside its dummy, and the threshold switches with their mirror image
switches = Row("switches")
for sign, hold, track, trackb in ((-1, "AZ_TOP", "AZ_TRK", "AZ_TRKB"), (1, "HOLD_PK", "PK_TRK", "PK_TRKB")):
    well_tap = tap(switches, "ntap1", across(sign, 3.6, 1.0), "AVDD")
    main = mos(switches, "p", across(sign, 5.2, 1.13), 4, 0.45, 1, "SH", trackb, hold, down="SH")
    dummy = mos(switches, "p", across(sign, 7.33, 1.13), 2, 0.45, 1, hold, track, hold)
    switches.well(well_tap, main, dummy)
    mos(switches, "n", across(sign, 9.8, 1.13), 2, 0.45, 1, "SH", track, hold, down="SH")
    mos(switches, "n", across(sign, 11.93, 1.13), 1, 0.45, 1, hold, trackb, hold)
    tap(switches, "ptap1", across(sign, 14.06, 1.0), "AVSS")
    if sign < 0:
        mos(switches, "n", across(sign, 16.06, 1.13), 2, 0.45, 1, "VTH", "TH_SEL", "AZ_BOT")
        mos(switches, "n", across(sign, 18.19, 1.13), 2, 0.45, 1, "AZ_BOT", "BOT_GND", "AVSS")
    else:
        mos(switches, "n", across(sign, 16.06, 1.13), 2, 0.45, 1, "AVSS", "AVSS", "AVSS")
        mos(switches, "n", across(sign, 18.19, 1.13), 2, 0.45, 1, "AVSS", "AVSS", "AVSS")
switches.oxide()
rows.append(switches)


def followers(row, sign, gate, source):
    """One follower half between dummies in its own well, tied to its source."""
    wide = width(2, 2)
    single = width(2, 1)
    first = mos(row, "p", across(sign, 4.2, single), 10, 2, 1, source, source, source)
    half = mos(row, "p", across(sign, 5.0 + single, wide), 20, 2, 2, "AVSS", gate, source)
    last = mos(row, "p", across(sign, 5.8 + single + wide, single), 10, 2, 1, source, source, source)
    well_tap = tap(row, "ntap1", across(sign, 6.4 + 2 * single + wide, 1.0), source)
    row.well(first, half, last, well_tap)


# place the first follower row with the AZ gate dummy and the follower sources
upper = Row("followers_a")
followers(upper, -1, "AZ_TOP", "FA")
followers(upper, 1, "HOLD_PK", "FP")
mos(upper, "n", across(-1, 19.2, width(0.5, 8)), 80, 0.5, 8, "AVDD", "AZ_TOP", "AVDD")
tap(upper, "ptap1", across(-1, 19.8 + width(0.5, 8), 1.0), "AVSS")
well_tap = tap(upper, "ntap1", across(1, 21.0, 1.0), "AVDD")
diode = mos(upper, "p", across(1, 22.6, width(2, 1)), 10, 2, 1, "PB", "PB", "AVDD")
source_a = mos(upper, "p", across(1, 23.4 + width(2, 1), width(4, 1)), 10, 4, 1, "FA", "PB", "AVDD")
source_p = mos(upper, "p", across(1, 24.2 + width(2, 1) + width(4, 1), width(4, 1)), 10, 4, 1, "FP", "PB", "AVDD")
upper.well(well_tap, diode, source_a, source_p)
upper.oxide()
rows.append(upper)

# cross the followers in the second row, beside the bias mirror and the tail
lower = Row("followers_b")
followers(lower, -1, "HOLD_PK", "FP")
followers(lower, 1, "AZ_TOP", "FA")
mos(lower, "n", across(-1, 19.2, width(2, 1)), 10, 2, 1, "IBIAS", "IBIAS", "AVSS")
mos(lower, "n", across(-1, 20.0 + width(2, 1), width(2, 1)), 10, 2, 1, "PB", "IBIAS", "AVSS")
mos(lower, "n", across(-1, 20.8 + 2 * width(2, 1), width(2, 2)), 20, 2, 2, "TAIL", "IBIAS", "AVSS")
tap(lower, "ptap1", across(-1, 21.4 + 2 * width(2, 1) + width(2, 2), 1.0), "AVSS")
lower.oxide()
rows.append(lower)


def preamplifier(row, left, right):
    """One row of the crossed input quad between dummy ends and substrate ties."""
    half = width(1, 4)
    for sign, (gate, drain) in ((-1, left), (1, right)):
        mos(row, "n", across(sign, 0.3, half), 40, 1, 4, drain, gate, "TAIL")
        mos(row, "n", across(sign, 0.9 + half, width(1, 1)), 10, 1, 1, "AVSS", "AVSS", "AVSS")
        tap(row, "ptap1", across(sign, 1.5 + half + width(1, 1), 1.0), "AVSS")


# cross M16 (FP, PAN) and M17 (FA, PAP) over two rows
quad_a = Row("pair_a")
preamplifier(quad_a, ("FP", "PAN"), ("FA", "PAP"))
quad_a.oxide()
rows.append(quad_a)

quad_b = Row("pair_b")
preamplifier(quad_b, ("FA", "PAP"), ("FP", "PAN"))
quad_b.oxide()
rows.append(quad_b)

# bend the loads so that both heads face the latch
loads = Row("loads")
BENDS = 15
SEGMENT = 25.19
span = (BENDS + 1) * 1.0 + BENDS * 0.18
for sign, net in ((-1, "PAN"), (1, "PAP")):
    x = across(sign, 0.5, span)
    loads.place("rppd", x, -SEGMENT - 1.0, w="1u", l=um(SEGMENT), b=BENDS, ps="0.18u")
    inner, outer = (x + span - 0.5, x + 0.5) if sign < 0 else (x + 0.5, x + span - 0.5)
    loads.pin(net, inner, -SEGMENT - 1.28, up=False)
    loads.pin("AVDD", outer, -SEGMENT - 1.28, up=False)
rows.append(loads)

# place the latches, NMOS beside PMOS so that one channel takes every terminal
latch = Row("latch")
x = -27.0
tap(latch, "ptap1", x, "AVSS")
x += 1.6
for w, ng, d, g, s in ((1, 1, "DEC_H", "QB", "AVSS"), (2, 1, "NQB", "Q", "AVSS"), (2, 1, "QB", "RSTB", "NQB"),
                       (2, 1, "NQ", "QB", "AVSS"), (2, 1, "Q", "SETB", "NQ"), (1, 1, "RSTB", "LN", "AVSS"),
                       (1, 1, "SETB", "LP", "AVSS"), (1, 1, "X2", "STBB", "AVSS"), (1, 1, "LP", "STBB", "AVSS"),
                       (2, 1, "LP", "LN", "AVSS"), (2, 1, "LN", "LP", "AVSS"), (1, 1, "LN", "STBB", "AVSS"),
                       (1, 1, "X1", "STBB", "AVSS")):
    mos(latch, "n", x, w, 0.45, ng, d, g, s)
    x += width(0.45, ng) + 0.8
tap(latch, "ptap1", x - 0.2, "AVSS")
x += 2.4
actives = [tap(latch, "ntap1", x, "AVDD")]
x += 1.6
for w, l, ng, d, g, s in ((8, 0.45, 1, "LN", "LP", "X1"), (32, 0.5, 4, "X1", "PAP", "TS"),
                          (32, 0.45, 4, "TS", "STBB", "AVDD"), (32, 0.5, 4, "X2", "PAN", "TS"),
                          (8, 0.45, 1, "LP", "LN", "X2"), (2, 0.45, 1, "SETB", "LP", "AVDD"),
                          (2, 0.45, 1, "RSTB", "LN", "AVDD"), (2, 0.45, 1, "Q", "SETB", "AVDD"),
                          (2, 0.45, 1, "Q", "QB", "AVDD"), (2, 0.45, 1, "QB", "RSTB", "AVDD"),
                          (2, 0.45, 1, "QB", "Q", "AVDD"), (2, 0.45, 1, "DEC_H", "QB", "AVDD")):
    actives.append(mos(latch, "p", x, w, l, ng, d, g, s))
    x += width(l, ng) + 0.8
actives.append(tap(latch, "ntap1", x - 0.2, "AVDD"))
latch.well(*actives)
latch.oxide()
rows.append(latch)

# stack the rows with a routing channel between each pair
channels = []
previous = None
for row in rows:
    if previous is None:
        row.y = 0.0
    else:
        nets = {net for net, _, _, up in previous.terminals() if not up}
        nets |= {net for net, _, _, up in row.terminals() if up}
        height = 0.6 + len(nets) * PITCH + 0.6
        channel_top = previous.bbox().bottom - 0.3
        row.y = channel_top - height - 0.3 - row.cell.dbbox().top
        channels.append((previous, row, channel_top, channel_top - height))
    previous = row

for row in rows:
    top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(pya.DVector(0, row.y))))

# order the tracks of each channel so that stubs from above and below never meet
extent = pya.DBox()
for row in rows[1:]:
    extent += row.bbox()
spine = extent.left - 1.5
trunk_nets = {}
spans = []
for upper_row, lower_row, channel_top, channel_bottom in channels:
    stubs = [(net, x, y, True) for net, x, y, up in upper_row.terminals() if not up]
    stubs += [(net, x, y, False) for net, x, y, up in lower_row.terminals() if up]
    nets = sorted({net for net, _, _, _ in stubs},
                  key=lambda net: (TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER), net))

    # keep the hold stubs of the switches short, SH one AVSS track away from the hold tracks, and the AZ
    # follower's source between AZ_TOP and the peak follower above it
    if upper_row is caps:
        guard = [net for net in ("AVSS",) + HOLDS if net in nets]
        nets = [net for net in nets if net not in guard] + guard
    elif "SH" in nets:
        guard = [net for net in ("SH", "AVSS") if net in nets]
        nets = guard + [net for net in nets if net not in guard]
    elif upper_row is upper:
        guard = [net for net in ("FA", "AZ_TOP", "AVSS", "HOLD_PK", "FP") if net in nets]
        nets = guard + [net for net in nets if net not in guard]
    above = {net: set() for net in nets}
    for net_a, xa, _, from_above in stubs:
        for net_b, xb, _, from_below in stubs:
            if from_above and not from_below and net_a != net_b and abs(xa - xb) < 0.45:
                above[net_b].add(net_a)
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and above[net] <= set(order)]
        if not ready:
            raise RuntimeError(f"stubs from both sides cross in the channel at {channel_top:.2f}")
        order.append(ready[0])
    spans.append((channel_top, channel_bottom, order, stubs))
    for net in nets:
        trunk_nets.setdefault(net, 0)
        trunk_nets[net] += 1

# drop the hold nets from their lanes and the other nets that span channels from the spine
trunks = {"AZ_TOP": -LANE, "HOLD_PK": LANE}
for net in ("AVSS", "AVDD", "FA", "FP", "PB", "IBIAS", "TAIL", "PAN", "PAP"):
    if trunk_nets.get(net, 0) > 1:
        spine -= WIDE.get(net, 0.2) / 2
        trunks[net] = spine
        spine -= WIDE.get(net, 0.2) / 2 + 0.5
for net, count in trunk_nets.items():
    if count > 1 and net not in trunks:
        raise RuntimeError(f"{net} needs a trunk")

drops = {net: [] for net in trunks}
labelled = set()
shield_holes = []
hold_bottom = 0.0
for channel_top, channel_bottom, order, stubs in spans:
    track_y = {}
    shared = set(HOLDS) <= set(order)
    spans_of = {}
    for net in order:
        xs = [x for stub_net, x, _, _ in stubs if stub_net == net]
        if net in trunks:
            xs.append(trunks[net])
        if net == "AVSS" and any(hold in order for hold in HOLDS):
            xs += [-SHIELD - 0.4, SHIELD + 0.4]
        low, high = min(xs), max(xs)
        if high - low < 0.6:
            low, high = low - 0.3, high + 0.3
        if net in EDGE:
            low = spine - 2.0
        spans_of[net] = (low, high)

    # mirror the two hold tracks and let them share one where they do not overlap
    if shared:
        (a1, b1), (a2, b2) = spans_of["AZ_TOP"], spans_of["HOLD_PK"]
        spans_of["AZ_TOP"] = (min(a1, -b2), max(b1, -a2))
        spans_of["HOLD_PK"] = (-spans_of["AZ_TOP"][1], -spans_of["AZ_TOP"][0])
    level = channel_top - 0.6
    for net in order:
        a, b = spans_of[net]
        if shared and net == "HOLD_PK" and "AZ_TOP" in track_y and spans_of["AZ_TOP"][1] < a:
            track_y[net] = track_y["AZ_TOP"]
        else:
            track_y[net] = level
            level -= PITCH
        y = track_y[net]
        rect(top, "Metal2", a - 0.145, y - 0.1, b + 0.145, y + 0.1)
        if net in PORTS and net not in labelled:
            rect(top, "Metal2.pin", a - 0.145, y - 0.1, b + 0.145, y + 0.1)
            top.shapes(layer("Metal2.pin")).insert(pya.DText(net, pya.DTrans(pya.DVector((a + b) / 2, y))))
            labelled.add(net)
        elif net in PROBED and net not in labelled:
            top.shapes(layer("Metal2.text")).insert(pya.DText(net, pya.DTrans(pya.DVector((a + b) / 2, y))))
            labelled.add(net)

    # run Metal3 stubs from the terminals to their tracks
    for net, x, y, _ in stubs:
        rect(top, "Metal3", x - 0.1, y, x + 0.1, track_y[net])
        stack(top, x, track_y[net], 2, 3)

    for net, x in trunks.items():
        if net in track_y:
            stack(top, x, track_y[net], 2, 4)
            drops[net].append(track_y[net])
            if net in HOLDS:
                shield_holes.append(pya.DBox(x - 0.35, track_y[net] - 0.615, x + 0.35, track_y[net] + 0.615))
                hold_bottom = min(hold_bottom, track_y[net])

    # ground the floor under channels that carry a hold net
    if any(net in HOLDS for net in order):
        rect(top, "Metal1", extent.left, channel_bottom + 0.1, extent.right, channel_top - 0.1)
        for x in (-SHIELD - 0.2, SHIELD + 0.2):
            stack(top, x, track_y["AVSS"], 1, 2)
        for x in (-1.2, 0.0, 1.2):
            stack(top, x, track_y["AVSS"], 2, 4 if x == 0.0 else 3)

# run the trunks on Metal4, the hold lanes from the top plates down
for net, x in trunks.items():
    half = WIDE.get(net, 0.2) / 2
    high = 2.0 if net in HOLDS else max(drops[net])
    rect(top, "Metal4", x - half, min(drops[net]) - 0.145, x + half, high + 0.145)

# shield the hold lanes from below and run a grounded line between them
shield = pya.Region(pya.DBox(-SHIELD, hold_bottom - 0.6, SHIELD, 3.0).to_itype(layout.dbu))
for hole in shield_holes:
    shield -= pya.Region(hole.to_itype(layout.dbu))
top.shapes(layer("Metal3")).insert(shield)
rect(top, "Metal4", -0.1, hold_bottom - 0.6, 0.1, PLATE_GUARD_Y + 0.31)

# ground a TopMetal1 strip between the two top plates, clear of the straps
rect(top, "TopMetal1", -0.9, PLATE_GUARD_Y - 0.7, 0.9, 36.5)
rect(top, "TopVia1", -0.21, PLATE_GUARD_Y - 0.21, 0.21, PLATE_GUARD_Y + 0.21)
rect(top, "Metal5", -0.31, PLATE_GUARD_Y - 0.31, 0.31, PLATE_GUARD_Y + 0.31)
stack(top, 0.0, PLATE_GUARD_Y, 4, 5)

# leave the unused strobe phase as a labelled stub
bottom = rows[-1].bbox().bottom
rect(top, "Metal2", spine - 2.0, bottom - 1.0, spine, bottom - 0.8)
rect(top, "Metal2.pin", spine - 2.0, bottom - 1.0, spine, bottom - 0.8)
top.shapes(layer("Metal2.pin")).insert(pya.DText("STB", pya.DTrans(pya.DVector(spine - 1.0, bottom - 0.9))))

layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} um by {top.dbbox().height():.1f} um")
