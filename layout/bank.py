"""Layout of mazik_bank: varactors, fixed MIM and the 4-bit switched MIM array, drawn with gdstk."""
import math
import sys
from pathlib import Path

import gdstk

# Layer table (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LAYERS.update({"licon1": LAYERS["licon"], "li1": LAYERS["li"]})
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# Cut sizes, spacings and the metal below and above each
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
# Enclosure of each cut by the layer below and above, the larger one-direction values used all round
ENCLOSE = {"mcon": (0.0, 0.06), "via": (0.085, 0.085), "via2": (0.085, 0.065), "via3": (0.09, 0.065)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# Bank composition
BITS = 4
UNITS = [1, 2, 4, 8]                 # MIM units a side for each bit
DUMMY = -1
SLICE_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, DUMMY]   # bottom to top

UNIT_W = 6.7                         # MIM unit, um a side
SWITCH_W, SWITCH_NF, SWITCH_L = 40.0, 8, 0.15      # drawn as two strips of nf/2
# 118 um in 22 fingers is 5.3636 um, off the grid; 5.365 um fingers give 118.03 um, within LVS's 1 %.
VARACTOR_FINGER, VARACTOR_NF, VARACTOR_L = 5.365, 22, 0.5


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    layer_number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def cuts(cell, cut, x0, y0, x1, y1, margin=None):
    """Fill a box, shrunk by margin, with the largest centred array of cuts.

    Vias keep their metals' enclosure from the box's edge unless told otherwise.
    """
    size, space = CUTS[cut]
    if margin is None:
        margin = max(ENCLOSE[cut]) if cut in ENCLOSE and cut != "mcon" else 0.0
    x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
    nx = int((x1 - x0 + space + 1e-9) // (size + space))
    ny = int((y1 - y0 + space + 1e-9) // (size + space))
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {cut} in {x1 - x0:.3f} x {y1 - y0:.3f}")
    sx = snap(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
    sy = snap(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = sx + i * (size + space), sy + j * (size + space)
            rect(cell, cut, cx, cy, cx + size, cy + size)
    return nx * ny


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Cuts and metal from one metal up to another over one box."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    for below, cut, above in STACK[lo:hi]:
        rect(cell, below, x0, y0, x1, y1)
        rect(cell, above, x0, y0, x1, y1)
        cuts(cell, cut, x0, y0, x1, y1, margin=max(ENCLOSE[cut]))


# Devices

def mos(cell, kind, x0, y0, finger, length, nf, strip=0.03, metal=True):
    """Multi-finger MOS with horizontal gates over a diffusion finger wide, regions stacked upwards.

    Every source and drain region gets licons, an li strip and, unless metal is false, mcons and a
    met1 strip over the diffusion, reaching strip beyond the mcons. Returns the y span of each
    region's met1 strip, drawn or not, and of each gate.
    """
    end, inner = 0.29, 0.28          # contacted region at the ends and between gates
    height = 2 * end + nf * length + (nf - 1) * inner
    rect(cell, "diff", x0, y0, x0 + finger, y0 + height)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + finger + 0.125, y0 + height + 0.125)
    regions, gates = [], []
    y = y0
    for i in range(nf + 1):
        span = end if i in (0, nf) else inner
        # licon 0.06 from the diffusion's end, 0.055 from a gate
        c0 = y + (0.06 if i == 0 else 0.055)
        c1 = c0 + 0.17
        cuts(cell, "licon", x0 + 0.06, c0, x0 + finger - 0.06, c1)
        rect(cell, "li", x0 - 0.05, c0, x0 + finger + 0.05, c1)
        if metal:
            cuts(cell, "mcon", x0 + 0.06, c0, x0 + finger - 0.06, c1)
            rect(cell, "met1", x0, c0 - strip, x0 + finger, c1 + strip)
        regions.append((snap(c0 - strip), snap(c1 + strip)))
        y += span
        if i < nf:
            rect(cell, "poly", x0 - 0.13, y, x0 + finger + 0.13, y + length)
            gates.append((snap(y), snap(y + length)))
            y += length
    return {"regions": regions, "gates": gates, "height": snap(height)}


def poly_contact(cell, x0, y0, x1, y1):
    """Poly pad with licons, npc, li and mcons, met1 on top."""
    rect(cell, "poly", x0, y0, x1, y1)
    cuts(cell, "licon", x0, y0, x1, y1, margin=0.08)
    rect(cell, "npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0, y0, x1, y1, margin=0.0)
    rect(cell, "met1", x0 - 0.06, y0 - 0.06, x1 + 0.06, y1 + 0.06)


def tap(cell, kind, x0, y0, x1, y1, metal=True):
    """Substrate (p) or well (n) tap with li, met1 on top where asked."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0, y0, x1, y1, margin=0.12)
    rect(cell, "li", x0, y0, x1, y1)
    if metal:
        cuts(cell, "mcon", x0, y0, x1, y1, margin=0.06)
        rect(cell, "met1", x0, y0, x1, y1)


# Passives
# Geometry is kept in integer nanometres on the 5 nm grid and written in um.
NM_GRID = 5

# MIM capacitor
PLATE_SURROUND = 140    # capm.3
PLATE_SPACE = 1200      # capm.2b; Magic's capm.11 asks 1.34 um from capm to unrelated met3, the same edge
PLATE_JOIN = 400        # strip of bottom plate below the capm for wires and a via2 or via3 (capm.5, capm.8)
CAPM_MIN = 1000         # capm.1
CUT = 200               # via3.1_a
CUT_SPACE = 200         # via3.2
CUT_INSET = 140         # capm.4
MET4_OVER_CUT = 65      # m4.3

# High-resistance poly resistor
HEAD = 2160             # contact head, a 2.0 um licon slot (licon.1c) with 0.08 um of poly at each end
SLOT_WIDTH = 190        # licon.1b
SLOT_LENGTH = 2000      # licon.1c
SLOT_BORDER = 80        # li.5, and POLYRES ends at the slot
SLOT_SPACE = 520        # as the kit's Magic generator spaces the slots of a wide head
SEGMENT_SPACE = 480     # the kit generator's body spacing (poly.9); both decks ask only 0.21 um (poly.2)
RPM_OVER_POLY = 200     # as Magic writes RPM around the resistor
PSDM_OVER_POLY = 110    # as Magic writes PSDM around the resistor
NPC_OVER_POLY = 95      # as Magic writes NPC around the resistor
RPM_SPACE = 840         # rpm.2
MAGIC_END = 160         # Magic extracts l as the body between the heads plus 0.16 um
RESISTOR_WIDTHS = (350, 690, 1410)    # the kit's widths whose heads take lengthwise slots

# Segments for the bank's resistors, chosen for footprints near square
# Each piece brings its own pair of heads. In the kit's typical models the 78 um resistor reads 87.3 kOhm in
# 12 pieces against 76.7 kOhm in one, and the 156 um one 166.9 kOhm in 16 against 152.5 kOhm.
SEGMENTS = {(0.35, 78): 12, (0.35, 156): 16, (1.41, 8): 1}


def nm(value):
    """A length in um as integer nanometres, which must lie on the grid."""
    result = round(value * 1000)
    if abs(result - value * 1000) > 0.01 or result % NM_GRID:
        raise ValueError(f"{value} um is off the {NM_GRID} nm grid")
    return result


def um(box):
    return tuple(value / 1000 for value in box)


def rectangle(cell, layer, box):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000), layer=number, datatype=datatype))


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def via3_cuts(start, span):
    """Via3 cuts that fit in span from start, centred: (first offset, count)."""
    count = (span - 2 * CUT_INSET - CUT) // (CUT + CUT_SPACE) + 1
    used = CUT + (count - 1) * (CUT + CUT_SPACE)
    return start + (span - used) // 2 // NM_GRID * NM_GRID, count


def mim(cell, x, y, w, l):
    """Draw a sky130_fd_pr__cap_mim_m3_1 with a capm of w x l um, its met3 bottom plate's lower-left corner at (x, y).

    The bottom plate surrounds the capm and reaches 0.4 um further below it, where wires join it. A full via3 array
    ties the top plate to met4. The size includes the 1.2 um that the next bottom plate keeps to the right and above.
    """
    left, bottom, width, length = nm(x), nm(y), nm(w), nm(l)
    if min(width, length) < CAPM_MIN:
        raise ValueError(f"capm of {w} x {l} um is under {CAPM_MIN / 1000} um")
    plate = (left, bottom, left + width + 2 * PLATE_SURROUND, bottom + PLATE_JOIN + length + 2 * PLATE_SURROUND)
    capm = (left + PLATE_SURROUND, bottom + PLATE_JOIN + PLATE_SURROUND, plate[2] - PLATE_SURROUND, plate[3] - PLATE_SURROUND)
    rectangle(cell, "met3", plate)
    rectangle(cell, "capm", capm)

    # Top plate contacts
    first_x, columns = via3_cuts(capm[0], width)
    first_y, rows = via3_cuts(capm[1], length)
    pitch = CUT + CUT_SPACE
    for column in range(columns):
        for row in range(rows):
            cut_x, cut_y = first_x + column * pitch, first_y + row * pitch
            rectangle(cell, "via3", (cut_x, cut_y, cut_x + CUT, cut_y + CUT))
    top = grow((first_x, first_y, first_x + CUT + (columns - 1) * pitch, first_y + CUT + (rows - 1) * pitch), MET4_OVER_CUT)
    rectangle(cell, "met4", top)

    join = (plate[0], plate[1], plate[2], plate[1] + PLATE_JOIN)
    size = (plate[2] - plate[0] + PLATE_SPACE, plate[3] - plate[1] + PLATE_SPACE)
    return {"top": ("met4", um(top)), "bottom": ("met3", um(join)), "size": um(size)}


def poly_resistor(cell, x, y, w, l, segments):
    """Draw a sky130_fd_pr__res_high_po of width w and body length l um as straight vertical segments in series.

    Neighbouring segments are joined on li1 across their heads, at the top and the bottom in turn. The lower-left
    corner of the RPM is at (x, y), and the size includes the RPM spacing that a neighbour keeps to the right and above.
    """
    left, bottom, width, total = nm(x), nm(y), nm(w), nm(l)
    if width not in RESISTOR_WIDTHS:
        raise ValueError(f"width {w} um is none of the kit's {[value / 1000 for value in RESISTOR_WIDTHS]}")
    if segments < 1:
        raise ValueError("a resistor needs one segment at least")

    # Segment lengths
    # Magic extracts each segment as its body plus 0.16 um, so the POLYRES marker, which reaches 0.08 um into each
    # head, is drawn at the segment's length, and the segments add up to l within the 5 nm grid.
    share = total // segments // NM_GRID * NM_GRID
    longer = (total - share * segments) // NM_GRID
    lengths = [share + NM_GRID * (index < longer) for index in range(segments)]
    if min(lengths) - MAGIC_END < width:
        raise ValueError(f"{segments} segments of {l} um leave bodies shorter than {w} um")

    pitch = width + SEGMENT_SPACE
    base = bottom + RPM_OVER_POLY
    heads = []
    for index, length in enumerate(lengths):
        body = length - MAGIC_END
        start = left + RPM_OVER_POLY + index * pitch
        poly = (start, base, start + width, base + 2 * HEAD + body)
        rectangle(cell, "poly", poly)
        rectangle(cell, "polyres", (start, base + HEAD - SLOT_BORDER, start + width, base + HEAD + body + SLOT_BORDER))
        lower = (start, base, start + width, base + HEAD)
        upper = (start, poly[3] - HEAD, start + width, poly[3])
        for head in (lower, upper):
            _slots(cell, head)
            rectangle(cell, "li1", head)
        heads.append((lower, upper))

    # Series joins on li1
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = heads[index][side], heads[index + 1][side]
        rectangle(cell, "li1", (first[0], min(first[1], second[1]), second[2], max(first[3], second[3])))

    span = (left + RPM_OVER_POLY, base, left + RPM_OVER_POLY + segments * pitch - SEGMENT_SPACE,
            base + 2 * HEAD + max(lengths) - MAGIC_END)
    rectangle(cell, "psdm", grow(span, PSDM_OVER_POLY))
    rectangle(cell, "npc", grow(span, NPC_OVER_POLY))
    rpm = grow(span, RPM_OVER_POLY)
    rectangle(cell, "rpm", rpm)
    size = (rpm[2] - rpm[0] + RPM_SPACE, rpm[3] - rpm[1] + RPM_SPACE)
    return {"a": ("li1", um(heads[0][0])), "b": ("li1", um(heads[-1][segments % 2])), "size": um(size)}


def _slots(cell, head):
    """Licon slots of a resistor head, spaced as the kit's generator spaces them."""
    across = head[2] - head[0]
    count = max(1, (across - 2 * SLOT_BORDER + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE))
    used = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    start = head[0] + (across - used) // 2 // NM_GRID * NM_GRID
    for index in range(count):
        slot = start + index * (SLOT_WIDTH + SLOT_SPACE)
        rectangle(cell, "licon1", (slot, head[1] + SLOT_BORDER, slot + SLOT_WIDTH, head[1] + SLOT_BORDER + SLOT_LENGTH))


def implants(cell, x0, y0, x1, y1):
    """One rpm, psdm and npc over a group of resistors, which closes the gaps between them."""
    rect(cell, "rpm", x0, y0, x1, y1)
    inset = (RPM_OVER_POLY - PSDM_OVER_POLY) / 1000
    rect(cell, "psdm", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    inset = (RPM_OVER_POLY - NPC_OVER_POLY) / 1000
    rect(cell, "npc", x0 + inset, y0 + inset, x1 - inset, y1 - inset)


# Composition helpers

def bit_units(order=SLICE_ORDER, bits=BITS):
    """Units each bit gets a side, from the slice order; the dummy slice is left out."""
    counts = [0] * bits
    for b in order:
        if b == DUMMY:
            continue
        if not 0 <= b < bits:
            raise ValueError(f"slice bit {b} outside 0..{bits - 1}")
        counts[b] += 1
    return counts


def check_order(order=SLICE_ORDER, units=UNITS):
    """Refuse a slice order that does not give each bit its units or its centroid at the centre."""
    counts = bit_units(order, len(units))
    if counts != list(units):
        raise ValueError(f"slice order gives units {counts}, the bank needs {list(units)}")
    centre = centroid_centre(order)
    for b in range(len(units)):
        if abs(bit_centroid(order, b) - centre) > 1e-9:
            raise ValueError(f"bit {b} centroid {bit_centroid(order, b)} is off the centre {centre}")
    return counts


def bit_centroid(order, bit):
    places = [i for i, b in enumerate(order) if b == bit]
    if not places:
        raise ValueError(f"bit {bit} has no slice")
    return sum(places) / len(places)


def centroid_centre(order):
    """Centre of the active slices, which the dummies at the ends do not move."""
    active = [i for i, b in enumerate(order) if b != DUMMY]
    return (active[0] + active[-1]) / 2


# Floorplan, um. The tank axis is x = 0; the side cell is the tank_p side and is reflected for tank_n.
SLICE_PITCH = 8.6
PLATE = snap(UNIT_W + 0.28)
PLATE_H = snap(UNIT_W + 0.68)           # the bottom plate reaches 0.4 um below the capm
PLATE_IN = 9.0                        # inner edge of the MIM bottom plates
SPINE = (16.5, 21.5)                  # tank spine, met4
LANE_X = [4.6 + k for k in range(BITS)]   # lane centre of bit k, met2; its met3 pad keeps 1.34 um from the capm
LANE_W = 0.2                          # bias only, no tank current; narrow to keep the bits apart
BAND_X = [-1.5 + b for b in range(BITS)]  # band lines in the array, met3
BAND_W = 0.4
COLLECT = (3.2, 4.1)                  # switch drain/source collector, two via3 across
SWITCH_FINGER = snap(SWITCH_W / SWITCH_NF)
SWITCH_HALF = SWITCH_NF // 2
SWITCH_STRIP = snap(2 * 0.29 + SWITCH_HALF * SWITCH_L + (SWITCH_HALF - 1) * 0.28)
SWITCH_GAP = 0.35
# Each met1 strip ends 1 um short of its finger's far end, where li alone carries the last fifth of
# the region's current. Drain and source strips then run side by side over 3 of the 5 um, which
# costs about 0.2 Ohm a side.
SWITCH_REACH = 1.5
SWITCH_H = snap(2 * SWITCH_STRIP + SWITCH_GAP)
ARRAY_H = len(SLICE_ORDER) * SLICE_PITCH

# strip below the array
JOG_Y = [-2.0 - 0.8 * (BITS - 1 - k) for k in range(BITS)]   # innermost lane jogs lowest
RES_TOP = -5.6
HOLD_L, HOLD_SEG = 78.0, 3
LEVEL_L, LEVEL_SEG = 156.0, 6
RES_H = snap(HOLD_L / HOLD_SEG + (2 * HEAD - MAGIC_END + 2 * RPM_OVER_POLY) / 1000)
RES_Y = RES_TOP - RES_H
HOLD_X = [-20.0 + 3.0 * (BITS - 1 - k) for k in range(BITS)]   # lower-left x of hold resistor k, p side
HOLD_LINE_Y = [-38.0 - 0.8 * b for b in range(BITS)]
INVERTER_X = [-4.5 + 3.0 * b for b in range(BITS)]
BAND_STRIP_X = [x + 0.9 for x in INVERTER_X]
BAND_JOG_Y = [-36.6, -37.2, -37.2, -36.6]

# top region
VARACTOR_Y = ARRAY_H + 3.6
VARACTOR_X = 8.635                    # inner edge of the varactor diffusion
VARACTOR_H = snap(2 * 0.29 + VARACTOR_NF * VARACTOR_L + (VARACTOR_NF - 1) * 0.28)
VARACTOR_STRAPS = 5                   # met2 straps over the sources and drains
VARACTOR_BAR = 2.5                    # met2 bars joining both varactors, from the device's edge


def slice_y(s):
    return s * SLICE_PITCH


def top_slice(bit):
    """Highest slice of a bit, where its lanes and band line end."""
    return max(i for i, b in enumerate(SLICE_ORDER) if b == bit)


def draw_side(side):
    """The tank_p half: MIM column, straps, lanes, spine, hold resistors and the varactor."""
    plate_y0 = (SLICE_PITCH - PLATE_H) / 2
    for s, bit in enumerate(SLICE_ORDER):
        ys = slice_y(s)
        unit = mim(side, -PLATE_IN - PLATE, ys + plate_y0, UNIT_W, UNIT_W)
        top = unit["top"][1]
        yd = ys + (SLICE_PITCH - (SWITCH_H + 0.75)) / 2 + 0.75
        if bit == DUMMY:
            # strap from the plate to the switch collector
            rect(side, "met3", -PLATE_IN, yd + 0.2, -COLLECT[0], yd + SWITCH_H - 0.2)
            via_stack(side, "met1", "met3", -COLLECT[1], yd, -COLLECT[0], yd + SWITCH_H)
            # both plates on vss: top plate dropped onto the strap, collector onto a substrate tap
            rect(side, "met4", top[0], top[1], -PLATE_IN + 1.6, top[3])
            cuts(side, "via3", -PLATE_IN + 0.5, yd + 0.3, -PLATE_IN + 1.5, yd + SWITCH_H - 0.3)
            tap(side, "p", -COLLECT[1], yd, -COLLECT[0], yd + SWITCH_H, metal=False)
            cuts(side, "mcon", -COLLECT[1], yd, -COLLECT[0], yd + SWITCH_H, margin=0.06)
            rect(side, "met1", -22.4, yd + 1.0, -COLLECT[0], yd + SWITCH_H - 1.0)
            continue
        # The top plate faces the switch and the bottom plate the spine, so the bottom plate's
        # capacitance to the substrate loads the tank and not the plate.
        plate = unit["bottom"][1]
        rect(side, "met3", -SPINE[1] + 0.2, plate[1], plate[0] + 0.1, plate[1] + PLATE_H)
        cuts(side, "via3", -SPINE[1] + 0.2, plate[1], -SPINE[0] - 0.2, plate[1] + PLATE_H)
        # strap on met4 from the top plate to the switch collector
        rect(side, "met4", top[2] - 0.5, yd + 0.2, -COLLECT[0], yd + SWITCH_H - 0.2)
        via_stack(side, "met1", "met4", -COLLECT[1], yd, -COLLECT[0], yd + SWITCH_H)
        # plate onto its bit's lane, one cut of each, since the lane carries only the bias;
        # 0.7 um tall for the met3 pad's minimum area
        lx, ly = -LANE_X[bit], yd + SWITCH_H / 2
        via_stack(side, "met2", "met4", lx - 0.2, ly - 0.35, lx + 0.2, ly + 0.35)
    # lanes
    for k in range(BITS):
        lx = -LANE_X[k]
        rect(side, "met2", lx - LANE_W / 2, JOG_Y[k], lx + LANE_W / 2, slice_y(top_slice(k)) + 7.0)
        rect(side, "met2", lx - 0.2, JOG_Y[k] - 0.2, lx + 0.2, JOG_Y[k] + 0.2)
    # spine
    rect(side, "met4", -SPINE[1], plate_y0, -SPINE[0], VARACTOR_Y + VARACTOR_H + 0.3)
    # substrate taps beside the array
    tap(side, "p", -23.0, -0.25, -22.4, ARRAY_H)
    rect(side, "met1", -23.0, -1.0, -22.4, ARRAY_H + 0.75)
    rect(side, "psdm", -23.125, -1.125, -22.275, ARRAY_H + 0.875)

    draw_hold_resistors(side)
    draw_varactor(side)


def draw_hold_resistors(side):
    for k in range(BITS):
        r = poly_resistor(side, HOLD_X[k], RES_Y, 0.35, HOLD_L, HOLD_SEG)
        # an odd count of pieces puts b at the top, towards the lanes
        b, a = r["a"][1], r["b"][1]
        # lane to terminal a: via onto a met1 jog, down to the head
        lx = -LANE_X[k]
        y = JOG_Y[k]
        cuts(side, "via", lx - 0.2, y - 0.2, lx + 0.2, y + 0.2)
        rect(side, "met1", a[0] - 0.06, y - 0.2, lx + 0.2, y + 0.2)
        rect(side, "met1", a[0] - 0.06, a[1] + 0.5, a[2] + 0.06, y)
        cuts(side, "mcon", a[0], a[1] + 0.6, a[2], a[3])
        # terminal b down to its hold line on met2
        hy = HOLD_LINE_Y[k]
        rect(side, "met1", b[0] - 0.06, b[1], b[2] + 0.06, b[1] + 1.0)
        cuts(side, "mcon", b[0], b[1], b[2], b[1] + 1.0)
        cuts(side, "via", b[0] - 0.05, b[1] + 0.05, b[2] + 0.05, b[1] + 0.45)
        rect(side, "met2", b[0] - 0.06, hy - 0.2, b[2] + 0.06, b[1] + 0.5)
        cuts(side, "via", b[0] - 0.05, hy - 0.2, b[2] + 0.05, hy + 0.2)
    # one implant region over the group
    x0, x1 = HOLD_X[BITS - 1], HOLD_X[0] + r["size"][0] - RPM_SPACE / 1000
    implants(side, x0, RES_Y, x1, RES_Y + RES_H)


def gate_bar(cell, x0, x1, y0, y1):
    """Poly bar along a varactor's finger ends, contacted all along and stacked up to met4."""
    cuts(cell, "licon", x0, y0 + 0.1, x1, y1 - 0.1, margin=0.165)
    rect(cell, "npc", x0 - 0.1, y0, x1 + 0.1, y1)
    rect(cell, "li", x0, y0 + 0.1, x1, y1 - 0.1)
    cuts(cell, "mcon", x0 + 0.085, y0 + 0.2, x1 - 0.085, y1 - 0.2)
    via_stack(cell, "met1", "met4", x0, y0, x1, y1)


def draw_varactor(side):
    """Varactor of the tank_p side, its gate fingers contacted at both ends.

    Poly of 48 Ohm/sq over 5.4 um fingers fed from one end would put about 8 Ohm in series with the
    varactor, a Q near 20 at 2.4 GHz at its largest capacitance. Fed from both ends it is about 2 Ohm. The sources and drains
    leave on met2 straps across the fingers, to bars above and below the device.
    """
    x0 = -VARACTOR_X - VARACTOR_FINGER
    x1 = -VARACTOR_X
    y0 = VARACTOR_Y
    dev = mos(side, "p", x0, y0, VARACTOR_FINGER, VARACTOR_L, VARACTOR_NF, strip=0.06)
    h = dev["height"]
    # gate bars at both ends, under one met4 sheet from the spine
    outer, inner = (x0 - 0.8, x0 - 0.3), (x1 + 0.3, x1 + 0.8)
    rect(side, "poly", outer[0], y0, x0 - 0.13, y0 + h)
    rect(side, "poly", x1 + 0.13, y0, inner[1], y0 + h)
    for g0, g1 in dev["gates"]:
        rect(side, "poly", outer[0], g0, inner[1], g1)
    gate_bar(side, outer[0], outer[1], y0, y0 + h)
    gate_bar(side, inner[0], inner[1], y0, y0 + h)
    rect(side, "met4", -SPINE[1], y0, inner[1], y0 + h)
    # sources and drains on met2 straps
    pitch = (VARACTOR_FINGER - 0.32) / (VARACTOR_STRAPS - 1)
    for k in range(VARACTOR_STRAPS):
        sx = snap(x0 + k * pitch)
        rect(side, "met2", sx, y0 - VARACTOR_BAR, sx + 0.32, y0 + h + VARACTOR_BAR)
        for r0, r1 in dev["regions"]:
            cuts(side, "via", sx, r0 + 0.07, sx + 0.32, r1 - 0.07, margin=0.0)
    # body taps at both ends, the inner one joined to the bars
    tap(side, "n", x0 - 1.6, y0, x0 - 1.1, y0 + h, metal=False)
    tap(side, "n", x1 + 1.3, y0, x1 + 1.8, y0 + h)
    rect(side, "met1", x1 + 1.3, y0 - VARACTOR_BAR, x1 + 1.8, y0 + h + VARACTOR_BAR)
    for yb in (y0 - VARACTOR_BAR, y0 + h + 0.5):
        cuts(side, "via", x1 + 1.3, yb, x1 + 1.8, yb + VARACTOR_BAR - 0.5)


def draw_switch(cell, ys):
    """Switch of one slice on the axis: drains (plate_p) to the left, sources (plate_n) to the right.

    Two strips of half the fingers, the upper one starting with a source, give each plate five
    of the ten diffusion regions, so both plates see the same junction.
    """
    x0 = -SWITCH_FINGER / 2
    yd = ys + (SLICE_PITCH - (SWITCH_H + 0.75)) / 2 + 0.75
    lower = mos(cell, "n", x0, yd, SWITCH_FINGER, SWITCH_L, SWITCH_HALF, metal=False)
    upper = mos(cell, "n", x0, yd + SWITCH_STRIP + SWITCH_GAP, SWITCH_FINGER, SWITCH_L, SWITCH_HALF, metal=False)
    rect(cell, "nsdm", x0 - 0.125, yd - 0.125, x0 + SWITCH_FINGER + 0.125, yd + SWITCH_H + 0.125)
    for first, dev in ((0, lower), (1, upper)):
        for i, (r0, r1) in enumerate(dev["regions"]):
            if i % 2 == first:
                rect(cell, "met1", -COLLECT[0], r0, SWITCH_REACH, r1)
                cuts(cell, "mcon", x0 + 0.06, r0 + 0.03, SWITCH_REACH - 0.06, r1 - 0.03)
            else:
                rect(cell, "met1", -SWITCH_REACH, r0, COLLECT[0], r1)
                cuts(cell, "mcon", -SWITCH_REACH + 0.06, r0 + 0.03, -x0 - 0.06, r1 - 0.03)
    # gate ring below and at both ends
    ge = x0 - 0.13
    rect(cell, "poly", ge - 0.3, yd - 0.75, ge, upper["gates"][-1][1])
    rect(cell, "poly", -ge, yd - 0.75, -ge + 0.3, upper["gates"][-1][1])
    rect(cell, "poly", ge - 0.3, yd - 0.75, -ge + 0.3, yd - 0.35)
    return yd


def draw_array_axis(cell):
    for s, bit in enumerate(SLICE_ORDER):
        ys = slice_y(s)
        if bit == DUMMY:
            continue
        yd = draw_switch(cell, ys)
        # gate contact under its band line
        bx = BAND_X[bit]
        poly_contact(cell, bx - 0.2, yd - 0.75, bx + 0.2, yd - 0.35)
        cuts(cell, "via", bx - 0.2, yd - 0.75, bx + 0.2, yd - 0.35, margin=0.0)
        rect(cell, "met2", bx - 0.2, yd - 0.75, bx + 0.2, yd - 0.35)
        cuts(cell, "via2", bx - 0.2, yd - 0.75, bx + 0.2, yd - 0.35, margin=0.085)
        # substrate tap midway between this switch and the next
        tap(cell, "p", -2.5, ys + 8.1, 2.5, ys + 8.55, metal=False)
    # band lines on met3 over the array, farther than met2 from the switches' met1 strips
    for b in range(BITS):
        x0, x1 = BAND_X[b] - BAND_W / 2, BAND_X[b] + BAND_W / 2
        rect(cell, "met2", x0, BAND_JOG_Y[b] - 0.2, x1, 0.4)
        cuts(cell, "via2", x0, -0.1, x1, 0.4)
        rect(cell, "met3", x0, -0.1, x1, slice_y(top_slice(b)) + 3.0)
    # substrate taps below and above the array, vss on met1
    tap(cell, "p", -23.0, -1.0, 23.0, -0.55)
    tap(cell, "p", -23.0, ARRAY_H + 0.3, 23.0, ARRAY_H + 0.75)
    label(cell, "met1", "vss", 0.0, -0.8)


def draw_strip(cell):
    """Level resistors, inverters, hold lines and the hold capacitors below the array."""
    # level resistors; an even count of pieces puts both terminals at the bottom, towards the inverters
    top_r = poly_resistor(cell, -6.5, RES_Y, 0.35, LEVEL_L, LEVEL_SEG)
    bottom_r = poly_resistor(cell, 1.6, RES_Y, 0.35, LEVEL_L, LEVEL_SEG)
    implants(cell, -6.5, RES_Y, 1.6 + bottom_r["size"][0] - RPM_SPACE / 1000, RES_Y + RES_H)
    vdd_head, level_head = top_r["a"][1], top_r["b"][1]
    vss_head = bottom_r["b"][1]
    # plate_level joins the two on li
    other = bottom_r["a"][1]
    rect(cell, "li", level_head[0], level_head[1], other[2], level_head[1] + 0.5)

    # hold lines, across the axis between the two hold resistors of each bit
    for b in range(BITS):
        xr = HOLD_X[b] + RPM_OVER_POLY / 1000 - 0.06
        rect(cell, "met1", xr, HOLD_LINE_Y[b] - 0.2, -xr, HOLD_LINE_Y[b] + 0.2)

    # inverters
    yp = -42.2
    yn = yp - 0.73 - 1.2
    for b in range(BITS):
        xc = INVERTER_X[b]
        p = mos(cell, "p", xc - 0.5, yp, 1.0, 0.15, 1)
        n = mos(cell, "n", xc - 0.25, yn, 0.5, 0.15, 1)
        # gates joined on the right, contact between the devices
        rect(cell, "poly", xc + 0.25, n["gates"][0][0], xc + 0.75, n["gates"][0][1])
        rect(cell, "poly", xc + 0.5, p["gates"][0][0], xc + 0.75, p["gates"][0][1])
        rect(cell, "poly", xc + 0.75, n["gates"][0][0], xc + 1.05, p["gates"][0][1])
        gy = yn + 0.73 + 0.4
        poly_contact(cell, xc + 0.7, gy, xc + 1.1, gy + 0.4)
        cuts(cell, "via", xc + 0.7, gy, xc + 1.1, gy + 0.4)
        # drains joined on li at the left, up to the hold line on met2
        dn, dp = n["regions"][1], p["regions"][0]
        rect(cell, "li", xc - 0.9, dn[0] + 0.03, xc - 0.25, dn[1] - 0.03)
        rect(cell, "li", xc - 0.9, dp[0] + 0.03, xc - 0.5, dp[1] - 0.03)
        rect(cell, "li", xc - 0.9, dn[0] + 0.03, xc - 0.6, dp[1] - 0.03)
        rx = xc - 0.75
        rect(cell, "met1", rx - 0.2, gy - 0.1, rx + 0.2, gy + 0.5)
        cuts(cell, "mcon", rx - 0.15, gy, rx + 0.15, gy + 0.4)
        cuts(cell, "via", rx - 0.2, gy - 0.1, rx + 0.2, gy + 0.5)
        rect(cell, "met2", rx - 0.2, gy - 0.1, rx + 0.2, HOLD_LINE_Y[b] + 0.2)
        cuts(cell, "via", rx - 0.2, HOLD_LINE_Y[b] - 0.2, rx + 0.2, HOLD_LINE_Y[b] + 0.2)
        # pfet source up to plate_level
        sp = p["regions"][1]
        rect(cell, "met1", xc - 0.3, sp[0], xc + 0.3, -40.9)
        # nfet source down to the substrate tap
        sn = n["regions"][0]
        rect(cell, "li", xc - 0.25, yn - 1.0, xc + 0.25, sn[1] - 0.03)
    # band line jogs from the array's pitch to the inverters'
    for b in range(BITS):
        y = BAND_JOG_Y[b]
        rect(cell, "met2", min(BAND_X[b], BAND_STRIP_X[b]) - 0.2, y - 0.2, max(BAND_X[b], BAND_STRIP_X[b]) + 0.2, y + 0.2)
    # plate_level line, vdd well and tap, vss tap
    rect(cell, "met1", -8.0, -41.3, 6.0, -40.9)
    rect(cell, "li", -0.2, level_head[1] + 0.5, 0.2, -41.1)
    rect(cell, "li", -0.2, -41.3, 0.2, -40.9)
    cuts(cell, "mcon", -0.2, -41.3, 0.2, -40.9)
    rect(cell, "nwell", -7.4, yp - 0.6, 6.0, yp + 0.73 + 0.5)
    tap(cell, "n", -7.0, yp, -6.5, yp + 0.73, metal=False)
    # a second well tap between the middle inverters keeps every pfet within 5 um of one
    tap(cell, "n", -0.25, yp, 0.25, yp + 0.6, metal=False)
    rect(cell, "li", vdd_head[0], vdd_head[1], vdd_head[2], yp + 0.4)
    rect(cell, "li", -7.0, yp + 0.2, vdd_head[2], yp + 0.5)
    cuts(cell, "mcon", vdd_head[0], vdd_head[1] - 0.0, vdd_head[2], vdd_head[1] + 1.0)
    rect(cell, "met1", vdd_head[0] - 0.06, vdd_head[1], vdd_head[2] + 0.06, vdd_head[1] + 1.0)
    label(cell, "met1", "vdd", (vdd_head[0] + vdd_head[2]) / 2, vdd_head[1] + 0.5)
    tap(cell, "p", -23.0, yn - 1.2, 23.0, yn - 0.75)
    rect(cell, "li", vss_head[0], yn - 1.2, vss_head[2], vss_head[3])
    return yn - 1.2


def mim_top_island(cell, top, x, y):
    """Met4 from a MIM's top plate to a met3 island at (x, y), with the cuts down to met2."""
    via_stack(cell, "met2", "met4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    cx = min(max(x, top[0] + 0.5), top[2] - 0.5)
    rect(cell, "met4", cx - 0.5, min(y - 0.4, top[1]), cx + 0.5, max(y + 0.4, top[3]))
    rect(cell, "met4", min(cx - 0.5, x - 0.4), y - 0.4, max(cx + 0.5, x + 0.4), y + 0.4)


def mim_vss(cell, plate, y0):
    """Tab off a bottom plate down to a substrate tap and the vss line at y0."""
    x = (plate[0] + plate[2]) / 2
    rect(cell, "met3", x - 0.5, y0, x + 0.5, plate[1] + 0.1)
    via_stack(cell, "met1", "met3", x - 0.5, y0, x + 0.5, y0 + 1.0)
    tap(cell, "p", x - 0.5, y0, x + 0.5, y0 + 1.0)


def draw_hold_mims(cell, top_y):
    row1 = top_y - 2.8
    level = mim(cell, -23.08, row1 - 22.68, 22.0, 22.0)
    band3 = mim(cell, 0.8, row1 - 22.58, 21.9, 21.9)
    vss1 = row1 - 22.68 - 1.0
    mim_vss(cell, level["bottom"][1], vss1)
    mim_vss(cell, band3["bottom"][1], vss1)
    rect(cell, "met1", -23.0, vss1, 23.0, vss1 + 1.0)
    iy = row1 + 1.8
    mim_top_island(cell, level["top"][1], -7.6, iy)
    rect(cell, "met2", -8.0, iy - 0.4, -7.2, -40.9)
    cuts(cell, "via", -8.0, -41.3, -7.2, -40.9)
    mim_top_island(cell, band3["top"][1], BAND_STRIP_X[3], iy)
    row2 = row1 - 22.68 - 5.5
    iy2 = row2 + 1.8
    vss2 = row2 - 15.4 - 0.68 - 1.0
    rect(cell, "met1", -23.0, vss2, 23.0, vss2 + 1.0)
    # vss columns at both edges
    rect(cell, "met1", -23.0, vss2, -22.4, -0.6)
    rect(cell, "met1", 22.4, vss2, 23.0, -0.6)
    x = -18.9
    for b, w in ((0, 7.6), (1, 10.9), (2, 15.4)):
        m = mim(cell, x, row2 - w - 0.68, w, w)
        mim_vss(cell, m["bottom"][1], vss2)
        mim_top_island(cell, m["top"][1], BAND_STRIP_X[b], iy2)
        x += w + 0.28 + 1.5
    for b in range(BITS):
        end = iy if b == 3 else iy2
        rect(cell, "met2", BAND_STRIP_X[b] - 0.2, end, BAND_STRIP_X[b] + 0.2, BAND_JOG_Y[b] + 0.2)


def draw_top(cell):
    """Varactor well, fixed MIM, well-hold MIM and the isolation resistor on the axis."""
    y0, h = VARACTOR_Y, VARACTOR_H
    rect(cell, "nwell", -VARACTOR_X - VARACTOR_FINGER - 2.0, y0 - 0.6, VARACTOR_X + VARACTOR_FINGER + 2.0, y0 + h + 0.6)
    # varactor_well across the axis, above and below the varactors
    xv = VARACTOR_X + VARACTOR_FINGER
    rect(cell, "met2", -xv, y0 - VARACTOR_BAR, xv, y0 - 0.5)
    rect(cell, "met2", -xv, y0 + h + 0.5, xv, y0 + h + VARACTOR_BAR)
    bar_y = y0 + h + VARACTOR_BAR - 0.5
    # fixed capacitor, top plate to tank_p, bottom plate to tank_n
    fy = y0 + (h - 9.68) / 2
    fixed = mim(cell, 0.76, fy, 3.6, 9.0)
    top = fixed["top"][1]
    rect(cell, "met4", -SPINE[1], top[1] + 2.0, top[0] + 0.5, top[3] - 2.0)
    rect(cell, "met3", 4.64, fy + 2.0, 6.4, fy + 7.28)
    cuts(cell, "via3", 5.1, fy + 2.1, 6.3, fy + 7.18, margin=0.09)
    rect(cell, "met4", 5.0, fy + 2.0, SPINE[1], fy + 7.28)
    # well-hold capacitor, top plate on varactor_well, bottom plate on vss
    island_y = bar_y + 2.0
    hold = mim(cell, -7.89, island_y + 1.8, 15.5, 15.5)
    mim_top_island(cell, hold["top"][1], -3.0, island_y)
    rect(cell, "met2", -3.4, bar_y, -2.6, island_y)
    plate = hold["bottom"][1]
    rect(cell, "met3", plate[0] - 1.0, plate[1] + 3.0, plate[0] + 0.1, plate[1] + 4.0)
    via_stack(cell, "met1", "met3", plate[0] - 1.0, plate[1] + 3.0, plate[0], plate[1] + 4.0)
    tap(cell, "p", plate[0] - 1.0, plate[1] + 3.0, plate[0], plate[1] + 4.0)
    # vss down the left edge to the tap row above the array
    rect(cell, "met1", -23.0, plate[1] + 3.0, plate[0], plate[1] + 4.0)
    rect(cell, "met1", -23.0, ARRAY_H + 0.3, -22.4, plate[1] + 4.0)
    # isolation resistor above, vctrl at the top centre
    ry = plate[1] + 15.5 + 0.68 + 1.5
    iso = poly_resistor(cell, -0.905, ry, 1.41, 8.0, 1)
    # terminal a is the bottom head, towards the varactor well
    b, a = iso["a"][1], iso["b"][1]
    cuts(cell, "mcon", a[0], a[1], a[2], a[3], margin=0.06)
    rect(cell, "met1", a[0], a[1], a[2], a[3])
    label(cell, "met1", "vctrl", (a[0] + a[2]) / 2, (a[1] + a[3]) / 2)
    cuts(cell, "mcon", b[0], b[1], b[2], b[3], margin=0.06)
    rect(cell, "met1", b[0], b[1], b[2], b[3])
    cuts(cell, "via", b[0], b[1], b[2], b[3], margin=0.1)
    rect(cell, "met2", 8.8, bar_y, 9.4, b[3])
    rect(cell, "met2", b[0], b[1], 9.4, b[3])


def build(check=True):
    if check:
        check_order()
    lib = gdstk.Library("mazik_bank", unit=1e-6, precision=1e-9)
    side = gdstk.Cell("mazik_bank_side")
    draw_side(side)
    axis = gdstk.Cell("mazik_bank_axis")
    draw_array_axis(axis)
    bottom = draw_strip(axis)
    draw_hold_mims(axis, bottom)
    draw_top(axis)
    top = gdstk.Cell("mazik_bank")
    top.add(gdstk.Reference(side))
    # the tank_n side is the tank_p side reflected about the axis
    top.add(gdstk.Reference(side, rotation=math.pi, x_reflection=True))
    top.add(gdstk.Reference(axis))
    # port labels belong in the top cell
    ports = list(axis.labels)
    axis.remove(*ports)
    top.add(*ports)
    # ports on the spines and band lines
    # tank ports at the spines' top ends, beside the varactors
    port_y = VARACTOR_Y + VARACTOR_H / 2
    label(top, "met4", "tank_p", -(SPINE[0] + SPINE[1]) / 2, port_y)
    label(top, "met4", "tank_n", (SPINE[0] + SPINE[1]) / 2, port_y)
    for b in range(BITS):
        label(top, "met3", f"band{b}", BAND_X[b], 1.0)
    lib.add(top, *top.dependencies(True))
    return lib


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: bank.py OUT.gds")
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(out))


if __name__ == "__main__":
    main(sys.argv)
