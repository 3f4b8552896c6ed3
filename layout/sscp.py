# sscp layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, db  # noqa: E402

TRACK = 0.5
# The pair's gates and sources take a wider space to their neighbours, because a switching
# net beside them couples straight into the pump's output charge
GUARDED = {"hp", "hn", "sp", "sn", "rp", "rn"}
GAP = 0.6
MARGIN = 0.9

drawing = Drawing("sscp")


def metal1(cell):
    """The Metal1 boxes of a PCell, left to right, without repeats."""
    boxes = set()
    iterator = cell.begin_shapes_rec(drawing.layer("Metal1"))
    while not iterator.at_end():
        box = iterator.shape().dbbox().transformed(iterator.dtrans())
        boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        iterator.next()
    return sorted(boxes)


def gates(cell):
    boxes = set()
    iterator = cell.begin_shapes_rec(drawing.layer("GatPoly"))
    while not iterator.at_end():
        box = iterator.shape().dbbox().transformed(iterator.dtrans())
        boxes.add((round(box.left, 3), round(box.right, 3), round(box.top, 3)))
        iterator.next()
    return sorted(boxes)


def pad(x, y):
    """A Metal1 to Metal2 landing padded to Metal1's minimum area."""
    drawing.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    drawing.via("Metal1", "Metal2", x, y)


# Devices: each draws itself from its left edge x and bottom y, returns its right edge and terminals
def mos(kind, w, l, ng, drain, gate, source):
    def draw(x, y):
        cell = drawing.pcell(kind, model=f"sg13_lv_{kind}", w=f"{w}u", l=f"{l}u", ng=str(ng))
        box = cell.dbbox()
        x0 = x - box.left
        drawing.place(cell, x0, y)
        terminals = []
        stripes = [b for b in metal1(cell) if b[1] == 0.0]
        height = stripes[0][3]
        for k, (left, bottom, right, top) in enumerate(stripes):
            xc = x0 + (left + right) / 2
            pad(xc, y + 0.15)
            terminals.append((source if k % 2 == 0 else drain, xc, y + 0.15, "down"))

        # Strap the fingers above the channel and contact the strap once
        fingers = gates(cell)
        left, right = x0 + fingers[0][0], x0 + fingers[-1][1]
        drawing.box("GatPoly", left, y + height + 0.1, right, y + height + 0.65)
        xg = (left + right) / 2
        drawing.via("GatPoly", "Metal1", xg, y + height + 0.5)
        pad(xg, y + height + 0.5)
        terminals.append((gate, xg, y + height + 0.5, "up"))
        return x + box.width(), terminals
    return draw


def nmos(w, l, drain, gate, source, ng=1):
    return mos("nmos", w, l, ng, drain, gate, source)


def pmos(w, l, drain, gate, source, ng=1):
    return mos("pmos", w, l, ng, drain, gate, source)


def tap(kind, net):
    def draw(x, y):
        cell = drawing.pcell(kind, w="1u", l="1u")
        box = cell.dbbox()
        x0 = x - box.left
        drawing.place(cell, x0, y)
        pad(x0 + 0.5, y + 0.5)
        return x + box.width(), [(net, x0 + 0.5, y + 0.5, "down")]
    return draw


def serpentine(kind, w, l, segments, first, last, pitch=1.4):
    """One resistor of `segments` equal pieces in series, both ends at the bottom."""
    def draw(x, y):
        cell = drawing.pcell(kind, w=f"{w}u", l=f"{l / segments:g}u", b="0")
        box = cell.dbbox()
        ends = metal1(cell)
        bottoms, tops = [], []
        for k in range(segments):
            x0, y0 = x - box.left + k * pitch, y - box.bottom
            drawing.place(cell, x0, y0)
            for store, (left, low, right, high) in ((bottoms, ends[0]), (tops, ends[-1])):
                store.append((x0 + (left + right) / 2, y0 + (low + high) / 2))

        # Join the pieces at alternate ends
        for k in range(segments - 1):
            (xa, ya), (xb, yb) = (tops if k % 2 == 0 else bottoms)[k:k + 2]
            drawing.box("Metal1", xa, ya - 0.15, xb, yb + 0.15)
        terminals = []
        for net, (xc, yc) in ((first, bottoms[0]), (last, bottoms[-1])):
            drawing.via("Metal1", "Metal2", xc, yc)
            terminals.append((net, xc, yc, "down"))
        return x + box.width() + (segments - 1) * pitch, terminals
    return draw


def mim(w, l, top, bottom):
    """A MIM whose plates come out below it, the top plate on TopMetal1, the bottom on a Metal5 tab."""
    def draw(x, y):
        cell = drawing.pcell("cmim", w=f"{w}u", l=f"{l}u")
        x0, y0 = x + 0.6, y + 2.9
        drawing.place(cell, x0, y0)
        xt, xb, yp = x0 + 1.4, x0 + w - 0.5, y0 - 2.0
        drawing.box("TopMetal1", xt - 0.82, yp, xt + 0.82, y0 + 1.5)
        drawing.box("Metal5", xb - 0.5, yp, xb + 0.5, y0)

        # Pad the stacks' single vias to the minimum area on Metal3 and Metal4
        for xc, upper in ((xt, "TopMetal1"), (xb, "Metal5")):
            drawing.via("Metal2", upper, xc, yp)
            for layer in ("Metal3", "Metal4"):
                drawing.box(layer, xc - 0.2, yp - 0.2, xc + 0.2, yp + 0.2)
        return x + w + 1.2, [(top, xt, yp, "down"), (bottom, xb, yp, "down")]
    return draw


def spread(nets):
    """Track positions, in units of TRACK, leaving a free track beside every guarded net."""
    places, place = [], 0
    for k, net in enumerate(nets):
        if k and (net in GUARDED or nets[k - 1] in GUARDED):
            place += 1
        places.append(place)
        place += 1
    return places


def row(name, devices, gap=GAP):
    """Draw `devices` left to right in a cell of their own; returns it with its terminals."""
    cell = drawing.layout.create_cell(f"sscp_{name}")
    top, drawing.top = drawing.top, cell
    x, terminals = 0.0, []
    for device in devices:
        x, more = device(x, 0.0)
        terminals += more
        x += gap
    drawing.top = top
    return cell, terminals


# Bias row: 2 uA units of l=4u sharing ib, each group centred on the row, dummies at the ends
units = {"mb": "ib", "tp": "sp", "tn": "sn", "rp": "rp", "rn": "rn", "cs": "vcp", "dummy": "vss"}
order = ["dummy", "mb", "mb", "rp", "rn", "mb", "tp", "tn", "tn", "tp", "cs", "rn", "rp", "mb", "mb", "dummy"]
bias = [tap("ptap1", "vss")]
for k, u in enumerate(order):
    gate = "vss" if u == "dummy" else "ib"
    if k and k % 4 == 0:
        bias.append(tap("ptap1", "vss"))

    # Mirror the right half, so the row reads the same from either end
    if k < len(order) // 2:
        bias.append(nmos(1, 4, units[u], gate, "vss"))
    else:
        bias.append(nmos(1, 4, "vss", gate, units[u]))
bias += [tap("ptap1", "vss")]

# Steering gates and enable logic, the switches either side of the pair, and the sink mirror in
# halves as ABBA between dummies
steering = [tap("ptap1", "vss"),
            nmos(0.5, 0.13, "up_gate", "out_on", "vcp"), nmos(0.5, 0.13, "up_dump_gate", "out_off", "vcp"),
            nmos(0.5, 0.13, "down_gate", "out_on", "vcn"), nmos(0.5, 0.13, "down_gate", "out_off", "vss"),
            nmos(0.5, 0.13, "down_dump_gate", "out_off", "vcn"), nmos(0.5, 0.13, "down_dump_gate", "out_on", "vss"),
            nmos(1, 0.13, "linger", "en", "vss"), nmos(0.5, 0.13, "out_on", "linger", "vss"),
            nmos(0.5, 0.13, "out_off", "out_on", "vss"), nmos(0.5, 0.13, "enb", "en", "vss"),
            tap("ptap1", "vss"),
            nmos(1, 0.13, "ma", "enb", "rp"), nmos(1, 0.13, "vdd", "en", "rp"),
            nmos(1, 0.13, "vdd", "enb", "dp"), nmos(1, 0.13, "ma", "en", "dp"),
            nmos(0.75, 0.5, "vss", "vss", "vss"), nmos(0.75, 0.5, "dp", "hp", "sp"),
            nmos(0.75, 0.5, "sn", "hn", "dn"), nmos(0.75, 0.5, "vss", "vss", "vss"),
            nmos(1, 0.13, "dn", "en", "mb"), nmos(1, 0.13, "dn", "enb", "vdd"),
            nmos(1, 0.13, "rn", "en", "vdd"), nmos(1, 0.13, "rn", "enb", "mb"),
            tap("ptap1", "vss"),
            nmos(0.5, 1, "vss", "vss", "vss"), nmos(0.5, 1, "nbm", "nbt", "vss"), nmos(0.5, 1, "nom", "nbt", "vss"),
            nmos(0.5, 1, "nom", "nbt", "vss"), nmos(0.5, 1, "nbm", "nbt", "vss"), nmos(0.5, 1, "vss", "vss", "vss"),
            nmos(2, 1, "nbt", "vcn", "nbm"), nmos(2, 1, "vctrl", "down_gate", "nom"),
            nmos(2, 1, "vdd", "down_dump_gate", "nom"), nmos(0.75, 1, "nr", "nr", "vss"),
            tap("ptap1", "vss")]

# PMOS side of the gates and logic, then 2u units of the output mirrors, the hp side (ma, pa) and the hn
# side (mb, pb) mirrored about a tap in the middle, and the cascodes
mirror_gate = {"ma": "ma", "pa": "ma", "mb": "mb", "pb": "mb", "dummy": "vdd"}
mirror_drain = {"ma": "ma", "pa": "pa", "mb": "mb", "pb": "pb", "dummy": "vdd"}
order = ["dummy", "ma", "pb", "mb", "pa", "ma", "mb", "pa", "ma", "pb", "mb", "dummy"]
mirrors = [tap("ntap1", "vdd"),
           pmos(0.5, 0.13, "up_gate", "out_off", "vcp"), pmos(0.5, 0.13, "up_gate", "out_on", "vdd"),
           pmos(0.5, 0.13, "up_dump_gate", "out_on", "vcp"), pmos(0.5, 0.13, "up_dump_gate", "out_off", "vdd"),
           pmos(0.5, 0.13, "down_gate", "out_off", "vcn"), pmos(0.5, 0.13, "down_dump_gate", "out_on", "vcn"),
           pmos(0.3, 4, "linger", "en", "vdd"), pmos(1, 0.13, "out_on", "linger", "vdd"),
           pmos(1, 0.13, "out_off", "out_on", "vdd"), pmos(1, 0.13, "enb", "en", "vdd"),
           tap("ntap1", "vdd")]
mirrors += [pmos(2, 0.5, mirror_drain[u], mirror_gate[u], "vdd") for u in order[:6]]
mirrors += [tap("ntap1", "vdd")]
mirrors += [pmos(2, 0.5, mirror_drain[u], mirror_gate[u], "vdd") for u in order[6:]]
mirrors += [tap("ntap1", "vdd"),
            pmos(4, 0.5, "vctrl", "up_gate", "pa", ng=2), pmos(4, 0.5, "vss", "up_dump_gate", "pa", ng=2),
            pmos(4, 0.5, "nbt", "vcp", "pb", ng=2), pmos(3, 0.5, "pr", "pr", "vdd"),
            pmos(3, 0.5, "vcn", "pr", "vdd"), tap("ntap1", "vdd")]

# Degeneration resistor in twelve pieces between the cascode bias resistors, MIMs either side
passives = [mim(20, 20, "vcp", "vdd"), serpentine("rhigh", 0.5, 32, 2, "pr", "vcp"),
            serpentine("rppd", 0.5, 252, 12, "sp", "sn"), serpentine("rhigh", 0.5, 20, 2, "vcn", "nr"),
            mim(20, 20, "vcn", "vss"), mim(4, 4, "linger", "vss")]

rows = [("bias", bias, False), ("steering", steering, False), ("mirrors", mirrors, True),
        ("passives", passives, False)]

# Track order below the rows that carry sp and sn: quiet nets either side of them, switching ones away
settled = {"bias": ["rp", "vss", "sp", "ib", "sn", "vcp", "rn"],
           "steering": ["rp", "ma", "dp", "vdd", "sp", "vss", "sn", "nr", "dn", "mb", "rn"]}

# Stack the rows centred on one axis, each with a channel of Metal3 tracks below and above it
built = [(row(name, devices), well, settled.get(name, [])) for name, devices, well in rows]
right = max(cell.dbbox().right for (cell, _), _, _ in built)
channels = []
y = 0.0
for (cell, terminals), well, last in built:
    box = cell.dbbox()
    shift = round((right - box.right) / 2, 2)
    low = min(box.bottom, min(t[2] for t in terminals) - 0.2)
    high = max(box.top, max(t[2] for t in terminals) + 0.2)
    for side in ("down", "up"):
        nets = []
        for net, _, _, direction in terminals:
            if direction == side and net not in nets:
                nets.append(net)
        if side == "down":
            nets = [net for net in nets if net not in last] + [net for net in last if net in nets]
            places = spread(nets)
            base = y + MARGIN + (places[-1] if nets else -1) * TRACK
            offset = base + MARGIN - low
            drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift, offset)))
            if well:
                drawing.box("NWell", shift + box.left - 0.3, offset + box.bottom - 0.1, shift + box.right + 0.3,
                            offset + high + 0.1)
            tracks = {net: offset + low - MARGIN - k * TRACK for k, net in zip(places, nets)}
        else:
            places = spread(nets)
            tracks = {net: offset + high + MARGIN + k * TRACK for k, net in zip(places, nets)}
            y = offset + high + MARGIN + (places[-1] if nets else 0) * TRACK + 0.4
        stubs = {}
        for net, x, yt, direction in terminals:
            if direction == side:
                drawing.wire("Metal2", [(shift + x, offset + yt), (shift + x, tracks[net])], 0.2)
                drawing.via("Metal2", "Metal3", shift + x, tracks[net])
                stubs.setdefault(net, []).append(shift + x)
        channels.append((tracks, stubs))

# Give every net seen in more than one channel a Metal4 trunk near its stubs, vctrl at the right edge
seen = {}
for tracks, stubs in channels:
    for net in tracks:
        seen.setdefault(net, []).extend(stubs[net])
wanted = sorted((sorted(xs)[len(xs) // 2], net) for net, xs in seen.items()
                if net != "vctrl" and (net in ("hp", "hn") or sum(net in tracks for tracks, _ in channels) > 1))
trunks = {}
column, previous = -1.0, ""
for x, net in wanted:
    column = max(x, column + (2.5 if GUARDED & {net, previous} else 1.0))
    trunks[net], previous = column, net
trunks["vctrl"] = max(right, column) + 1.5
for tracks, stubs in channels:
    for net, yt in tracks.items():
        xs = stubs[net] + ([trunks[net]] if net in trunks else [])
        xs.append(min(xs) + 0.6)
        drawing.wire("Metal3", [(min(xs), yt), (max(xs), yt)], 0.2)
        if net in trunks:
            drawing.via("Metal3", "Metal4", trunks[net], yt)
ends = {}
for net, x in trunks.items():
    ys = [tracks[net] for tracks, _ in channels if net in tracks] + ([0.0] if net in ("hp", "hn") else [])
    drawing.wire("Metal4", [(x, min(ys)), (x, max(ys))], 0.2)
    ends[net] = (x, max(ys))

# Label the ports, hp and hn at the bottom edge and vctrl at the right
for net in ("vdd", "vss", "en", "ib", "vctrl"):
    drawing.label("Metal4", net, *ends[net])
for net in ("hp", "hn"):
    drawing.label("Metal4", net, trunks[net], 0.0)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sscp.gds")
