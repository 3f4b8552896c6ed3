# Sampler with its dummy
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Mirror  # noqa: E402

# Each quarter is drawn in the frame of the main p side, west of x = 0 and north of y = 0. The dummy
# is its mirror image about y = 0 and the n side its mirror image about x = 0, so the hold nodes
# face each other across y = 0 and both clocks meet every quarter alike.
# The main and dummy hold bars stay 1.5 um apart, because their coupling carries the dummy's
# tracking into the held value.
ACTIVE = 1.4            # active edge nearest the axis
HOLD = (ACTIVE - 0.65, ACTIVE - 0.3)  # hold node bar on Metal2, below the devices east of the switches
INSIDE = ACTIVE + 0.15  # hold node bar over the switches' own strips
TOP = ACTIVE + 0.15     # vias of the isolated output (hp) on its strips
OUTPUT = ACTIVE + 0.75  # Metal3 bar of the isolated output
INPUT = ACTIVE + 1.5    # Metal2 bar of the input over the switches
VDD_LINK = ACTIVE + 1.1
CLOCK = (6.6, 7.6)      # Metal2 clock lines: the switch pmos line, then the other one
TAP = (8.2, 9.0)        # substrate tap row
EDGE = 9.4
GAP = 0.6

# Devices of one quarter from west to east: name in the main and the dummy, type, width, fingers,
# the clock line of the gate, and the net of each strip from left to right
QUARTER = [
    ("mn", "mnd", "nmos", 4, 1, 1, ["in", "hold"]),
    ("mp", "mpd", "pmos", 18, 9, 0, ["in", "hold"] * 5),
    ("mcp", "mcpd", "pmos", 9, 4, 1, ["hold"] * 5),
    ("mi", "mid", "pmos", 1, 1, 1, ["hold", "out"]),
    ("mkp", None, "pmos", 0.5, 1, 0, ["out", "out"]),
    ("tap", "tap", "ntap", 1, 1, None, None),
    ("mcn", "mcnd", "nmos", 2, 1, 0, ["hold", "hold"]),
    ("min", "mied", "nmos", 0.5, 1, 0, ["hold", "out"]),
    ("mkn", None, "nmos", 0.25, 1, 1, ["out", "out"]),
]


def pad(frame, layer, x, y, half_width, half_height):
    frame.box(layer, x - half_width, y - half_height, x + half_width, y + half_height)


def device(drawing, frame, kind, width, fingers, x, line, strips, inside=False):
    """Place one transistor with its bottom active edge at ACTIVE and wire its strips and gate."""
    cell = drawing.pcell(kind, model=f"sg13_lv_{kind}", w=f"{width}u", l="0.13u", ng=str(fingers))
    left = drawing.boxes(cell, "Activ")[0].left
    frame.place(cell, x - left, ACTIVE)

    # Strips: each net goes to its bar through a via on the strip. Magic gives a transistor whose
    # drain is its source the whole Metal1 area of that net as junction area, so the hold and
    # output nets leave Metal1 as close to the kit's own strips as the vias allow.
    metal = drawing.boxes(cell, "Metal1")
    outputs = []
    for box, net in zip(metal, strips):
        centre = x - left + box.center().x
        if net == "hold" and inside:
            level = INSIDE
        elif net == "hold":
            level = (HOLD[0] + HOLD[1]) / 2
            frame.box("Metal1", x - left + box.left, level, x - left + box.right, ACTIVE + box.bottom + 0.01)
        else:
            level = INPUT if net == "in" else TOP
            if box.height() < 0.4:
                pad(frame, "Metal1", centre, level, 0.15, 0.16)
        frame.via("Metal1", "Metal2", centre, level)
        if net == "out":
            frame.via("Metal2", "Metal3", centre, level)
            outputs.append(centre)

    # Output strips climb to Metal3, which runs clear of the hold bar below
    if outputs:
        frame.box("Metal2", min(outputs) - 0.19, TOP - 0.19, max(outputs) + 0.19, TOP + 0.19)
        frame.box("Metal3", min(outputs) - 0.15, TOP - 0.1, max(outputs) + 0.15, OUTPUT + 0.15)

    # Gate: a poly bar over the finger ends, one contact a finger, and a Metal1 stub to its clock line
    gates = drawing.boxes(cell, "GatPoly")
    poly_top = ACTIVE + max(box.top for box in gates)
    first, last = x - left + gates[0].center().x, x - left + gates[-1].center().x
    frame.box("GatPoly", first - 0.15, poly_top - 0.01, last + 0.15, poly_top + 0.3)
    for gate in gates:
        frame.via("GatPoly", "Metal1", x - left + gate.center().x, poly_top + 0.15)
    frame.box("Metal1", first - 0.13, poly_top + 0.07, last + 0.13, poly_top + 0.23)
    stub = (first + last) / 2
    frame.box("Metal1", stub - 0.1, poly_top + 0.07, stub + 0.1, CLOCK[line] + 0.1)
    frame.via("Metal1", "Metal2", stub, CLOCK[line])
    return x + drawing.boxes(cell, "Activ")[-1].right - left


def quarter(drawing, frame, main):
    """One sampler side: switches, compensation, isolation, tap and wires."""
    width = sum(GAP + (4.89 if fingers == 9 else 2.34 if fingers == 4 else 1.0)
                for _, _, _, _, fingers, _, _ in QUARTER) + 2.9
    x = -width
    west = x
    trunk = x + 1.4
    x += 2.2
    spans = {}
    well = [None, None]
    implant = []
    for name, dummy, kind, size, fingers, line, strips in QUARTER:
        if (name if main else dummy) is None:
            x += 0.81 + GAP
            continue
        if kind == "ntap":
            cell = drawing.pcell("ntap1", w="1u", l="1u")
            frame.place(cell, x, VDD_LINK - 0.5)
            frame.via("Metal1", "Metal2", x + 0.5, VDD_LINK)
            spans["tap"] = x + 0.5
            well[1] = x + 1.24
            x += 1.0 + 1.3
            continue
        if kind == "pmos" and well[0] is None:
            x += 0.3
            well[0] = x - 0.31
        start = x
        x = device(drawing, frame, kind, size, fingers, x, line, strips, inside=name in ("mn", "mp", "mcp"))
        if kind == "pmos":
            implant += [start, x]
        spans[name] = (start, x)
        x += GAP

    # Hold node bar: over the switches and their compensation, then below the devices to the isolation nmos
    frame.box("Metal2", spans["mn"][0], INSIDE - 0.15, spans["mcp"][1], INSIDE + 0.15)
    frame.box("Metal2", spans["mcp"][1] - 0.3, HOLD[0], spans["mcp"][1], INSIDE)
    frame.box("Metal2", spans["mcp"][1] - 0.3, HOLD[0], spans["min"][0] + 0.3, HOLD[1])

    # Input bar from the trunk to the pmos switch, and the trunk down to the axis
    frame.box("Metal2", trunk - 0.15, INPUT - 0.15, spans["mp"][1], INPUT + 0.15)
    frame.via("Metal2", "Metal3", trunk, INPUT)
    frame.box("Metal3", trunk - 0.15, 0, trunk + 0.15, INPUT + 0.15)
    if not main:
        frame.box("Metal3", trunk - 0.15, INPUT, trunk + 0.15, EDGE)

    # Isolated output bar; the main one rises to the north edge beside the centre line
    outlet = -1.0
    end = outlet if main else spans["min"][1] - 0.1
    frame.box("Metal3", spans["mi"][1] - 0.3, OUTPUT - 0.15, end, OUTPUT + 0.15)
    if main:
        frame.box("Metal3", outlet - 0.15, OUTPUT, outlet + 0.15, EDGE)

    # NWell and one implant over the pmos row, the well joined with the mirror's across the axis
    frame.box("NWell", well[0], 0, well[1], ACTIVE + 2.25 + 0.31)
    frame.box("pSD", min(implant) - 0.18, ACTIVE - 0.3, max(implant) + 0.18, ACTIVE + 2.25 + 0.3)

    # Supply: the tap's link to the centre line, which carries vdd on Metal3
    frame.box("Metal2", spans["tap"] - 0.15, VDD_LINK - 0.15, 0, VDD_LINK + 0.15)
    frame.via("Metal2", "Metal3", -0.25, VDD_LINK)
    frame.box("Metal3", -0.15, 0, 0, EDGE)

    # Clock lines run across the whole quarter, over the input trunk
    for level in CLOCK:
        frame.box("Metal2", west + 0.2, level - 0.15, 0, level + 0.15)

    # Substrate tap row, tied across the centre gap and down the west edge on Metal3
    tap = drawing.pcell("ptap1", w=f"{width - 0.6:.2f}u", l=f"{TAP[1] - TAP[0]:.2f}u")
    frame.place(tap, west, TAP[0])
    frame.box("Metal1", west, TAP[0] + 0.05, 0, TAP[1] - 0.05)
    frame.box("Metal3", west - 0.15 + 0.3, 0, west + 0.15 + 0.3, TAP[1])
    pad(frame, "Metal2", west + 0.3, (TAP[0] + TAP[1]) / 2, 0.25, 0.25)
    frame.via("Metal1", "Metal2", west + 0.3, (TAP[0] + TAP[1]) / 2)
    frame.via("Metal2", "Metal3", west + 0.3, (TAP[0] + TAP[1]) / 2)
    return west


def main(path):
    drawing = Drawing("sspd")
    west = 0
    for sx, sy, main_side in [(1, 1, True), (-1, 1, True), (1, -1, False), (-1, -1, False)]:
        west = quarter(drawing, Mirror(drawing, sx, sy), main_side)

    # Clock trunks east of the n side: smp drives the main pmos switches and the dummy nmos
    east = -west
    for trunk, net, main_level, dummy_level in [(east + 0.6, "smp", 0, 1), (east + 1.4, "smpb", 1, 0)]:
        top, bottom = CLOCK[main_level], -CLOCK[dummy_level]
        for level in (top, bottom):
            drawing.box("Metal2", east - 0.2, level - 0.15, trunk + 0.15, level + 0.15)
            drawing.via("Metal2", "Metal3", trunk, level)
        drawing.box("Metal3", trunk - 0.15, bottom - 0.15, trunk + 0.15, top + 0.15)
        drawing.label("Metal3", net, trunk, 0)

    # Port labels: inputs on the south edge, pump side to the north
    trunk = west + 1.4
    drawing.label("Metal3", "inp", trunk, -EDGE + 0.2)
    drawing.label("Metal3", "inn", -trunk, -EDGE + 0.2)
    drawing.label("Metal3", "hp", -1.0, EDGE - 0.2)
    drawing.label("Metal3", "hn", 1.0, EDGE - 0.2)
    drawing.label("Metal3", "vdd", 0, EDGE - 0.2)
    drawing.label("Metal1", "vss", 0, (TAP[0] + TAP[1]) / 2)
    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sspd.gds")
