#!/usr/bin/env python3
# ============================================================================
# bandgap_core.py: drawn bandgap core, PNP array and resistor row
# ============================================================================

import os
import sys

import gdstk

# ---------------------------------------------------------------- layers
POLY       = (66, 20)
POLYRES    = (66, 13)
LICON      = (66, 44)
LI         = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
VIA1       = (68, 44)
MET2       = (69, 20)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
URPM       = (79, 20)
PSDM       = (94, 20)
NPC        = (95, 20)

KIT_GDS    = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP        = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
OUTPUT     = "build/layout/bandgap_core.gds"

# ---------------------------------------------------------------- sizes
UNIT_W     = 1.41     # one of the kit's fixed widths of res_xhigh_po
UNIT_L     = 12.15    # body between the contact heads, 18 kOhm
HEAD       = 2.08     # poly past the body at each end
SLOT       = 2.0      # unit pitch, 0.59 between poly edges
R0_UNITS   = 3
R1_UNITS   = 29
TRACK      = 0.6      # met2 track pitch above and below the row
TRACK_W    = 0.32
SPINE_W    = 0.6
PNP_SIZE   = 6.7
PNP_PITCH  = 6.44     # collector taps abut; the n-wells stay 1.27 apart
PNP_CENTRE = 3.35     # emitter plate centre in the kit cell

# met3 spine of each net that leaves the row, left of the first slot
SPINES     = {"va": -3.0, "vb": -4.5, "e2": -6.0, "vss": -7.5}
PORTS      = ("va", "vb", "vss")


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    square(cell, MET1, x, y, 0.32)
    square(cell, MET2, x, y, 0.32)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET2, x, y, 0.4)
    square(cell, MET3, x, y, 0.6)


# ---------------------------------------------------------------- resistor row
def row_order():
    """Unit of each slot: D dummy, A R1a, B R1b, C R0.

    R0 takes the centre and two slots 15 away on either side. Every other
    slot pairs with its mirror image, one to R1a and one to R1b, so that all
    three share one centroid.
    """
    active = R0_UNITS + 2 * R1_UNITS
    centre = active // 2 + 1
    order = ["D"] + [""] * active + ["D"]
    for slot in (centre - 15, centre, centre + 15):
        order[slot] = "C"
    left = [slot for slot in range(1, centre) if not order[slot]]
    for index, slot in enumerate(left):
        first, second = ("A", "B") if index % 2 == 0 else ("B", "A")
        order[slot] = first
        order[2 * centre - slot] = second
    return order


def chains(order):
    """Net on the top and bottom head of each slot."""
    ends = {"A": ("va", "vss", "a"), "B": ("vb", "vss", "b"), "C": ("vb", "e2", "c")}
    pins = {}
    for kind, (start, end, prefix) in ends.items():
        slots = [slot for slot, unit in enumerate(order) if unit == kind]
        top, bottom = start, None
        for index, slot in enumerate(slots):
            joint = end if index == len(slots) - 1 else f"{prefix}{index + 1}"
            if index % 2 == 0:
                bottom = joint
                pins[slot] = (top, bottom)
            else:
                top = joint
                pins[slot] = (top, bottom)
    for slot, unit in enumerate(order):
        if unit == "D":
            pins[slot] = (None, "vss")
    return pins


def unit(cell, x, shorted):
    """One res_xhigh_po unit centred on x, its body across y = 0."""
    half = UNIT_L / 2
    box(cell, POLY, x - UNIT_W / 2, -half - HEAD, x + UNIT_W / 2, half + HEAD)
    box(cell, POLYRES, x - UNIT_W / 2, -half, x + UNIT_W / 2, half)
    for sign in (1, -1):
        for column in (-0.355, 0.355):
            box(cell, LICON, x + column - 0.095, sign * half, x + column + 0.095, sign * (half + 2.0))
        box(cell, LI, x - UNIT_W / 2, sign * (half - 0.08), x + UNIT_W / 2, sign * (half + HEAD))
        for row in range(6):
            for column in range(4):
                left = x - 0.625 + 0.36 * column
                low = half + 0.01 + 0.36 * row
                corner = (left, low) if sign > 0 else (left, -low - 0.17)
                box(cell, MCON, corner[0], corner[1], corner[0] + 0.17, corner[1] + 0.17)
        box(cell, MET1, x - 0.655, sign * (half - 0.055), x + 0.655, sign * (half + 2.05))
    if shorted:
        box(cell, MET1, x - 0.655, -half - 2.05, x + 0.655, half + 2.05)


def tracks(pins):
    """Greedy met2 tracks per side: {(side, net): track index}."""
    assigned = {}
    for side in (0, 1):
        spans = {}
        for slot, nets in pins.items():
            net = nets[side]
            if net is None:
                continue
            spans.setdefault(net, []).append(slot * SLOT)
        for net in spans:
            if net in SPINES:
                spans[net].append(SPINES[net])
        busy = []
        for net, xs in sorted(spans.items(), key=lambda item: min(item[1])):
            low, high = min(xs), max(xs)
            for index, end in enumerate(busy):
                if end + 1.0 < low:
                    busy[index] = high
                    break
            else:
                index = len(busy)
                busy.append(high)
            assigned[(side, net)] = (index, low, high)
    return assigned


def row(cell):
    order = row_order()
    pins = chains(order)
    for slot, kind in enumerate(order):
        unit(cell, slot * SLOT, kind == "D")

    # implants over the whole row
    half = UNIT_L / 2 + HEAD
    right = (len(order) - 1) * SLOT
    box(cell, URPM, -0.905, -half - 0.2, right + 0.905, half + 0.2)
    box(cell, PSDM, -0.815, -half - 0.11, right + 0.815, half + 0.11)
    box(cell, NPC, -0.8, -half - 0.095, right + 0.8, half + 0.095)

    # stubs up or down to the tracks
    head = UNIT_L / 2 + 2.05
    levels = {}
    for (side, net), (index, low, high) in tracks(pins).items():
        sign = 1 if side == 0 else -1
        y = sign * (head + 0.6 + index * TRACK)
        levels[(side, net)] = y
        box(cell, MET2, low - 0.16, y - TRACK_W / 2, high + 0.16, y + TRACK_W / 2)
        for slot, nets in pins.items():
            if nets[side] == net:
                x = slot * SLOT
                box(cell, MET1, x - 0.16, sign * (head - 0.5), x + 0.16, y + sign * 0.16)
                via1(cell, x, y)
        if net in SPINES:
            via2(cell, SPINES[net], y)
    return levels


# ---------------------------------------------------------------- PNP array
def pnp_array(cell, kit, origin):
    """Q1 in the centre, the eight Q2 units around it; returns the tie points."""
    ox, oy = origin
    for column in range(3):
        for row_index in range(3):
            x, y = ox + column * PNP_PITCH, oy + row_index * PNP_PITCH
            cell.add(gdstk.Reference(kit, (x, y)))
            # base ring to collector ring, both on vss
            box(cell, LI, x + 0.4, y + 3.1, x + 1.2, y + 3.6)
            box(cell, LI, x + 3.1, y + 0.4, x + 3.6, y + 1.2)

    # Q2 emitters: a met1 ring through the outer plate centres
    low = PNP_CENTRE - 0.5
    high = PNP_CENTRE + 2 * PNP_PITCH + 0.5
    for a, b in ((low, low + 1.0), (high - 1.0, high)):
        box(cell, MET1, ox + low, oy + a, ox + high, oy + b)
        box(cell, MET1, ox + a, oy + low, ox + b, oy + high)

    # Q1 emitter up to met2
    centre = PNP_CENTRE + PNP_PITCH
    for dx in (-0.6, 0.0, 0.6):
        for dy in (-0.6, 0.0, 0.6):
            via1(cell, ox + centre + dx, oy + centre + dy)

    # collector taps of the right column, facing the row, down to met1
    edge = ox + 2 * PNP_PITCH + PNP_SIZE - 0.38
    box(cell, MET1, edge - 0.18, oy + 0.3, edge + 0.18, oy + 2 * PNP_PITCH + PNP_SIZE - 0.3)
    y = oy + 0.5
    while y < oy + 2 * PNP_PITCH + PNP_SIZE - 0.5:
        square(cell, MCON, edge, y, 0.17)
        y += 0.5

    return {"va": (ox + centre, oy + centre),
            "e2": (ox + PNP_CENTRE + 2 * PNP_PITCH, oy + PNP_CENTRE),
            "vss": (edge, oy + PNP_CENTRE + 1.5 * PNP_PITCH)}


# ---------------------------------------------------------------- top
def main():
    kit_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_GDS)
    kit = gdstk.read_rawcells(kit_path)[PNP]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("bandgap_core")
    library.add(top, kit, *kit.dependencies(True))

    # the array sits left of the spines, level with the row
    levels = row(top)
    size = 2 * PNP_PITCH + PNP_SIZE
    origin = (min(SPINES.values()) - 1.5 - size, -size / 2)
    ties = pnp_array(top, kit, origin)

    # spines from the row's tracks to the array
    for net, x in SPINES.items():
        y_row = max(y for (side, name), y in levels.items() if name == net)
        y_end = ties[net][1] if net in ties else y_row - 2.0
        low, high = sorted((y_row, y_end))
        box(top, MET3, x - SPINE_W / 2, low - 0.3, x + SPINE_W / 2, high + 0.3)
        if net in ties:
            tie_x, tie_y = ties[net]
            via2(top, x, tie_y)
            box(top, MET2, x, tie_y - 0.3, tie_x, tie_y + 0.3)
            via1(top, tie_x, tie_y)
        if net in PORTS:
            top.add(gdstk.Label(net, (x, (low + high) / 2),
                                layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
