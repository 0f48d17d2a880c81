import math
from dataclasses import dataclass

import klayout.db as db

from jolif.geometry import LayoutError, SOURCE_DRAIN, mim_array_pattern, mim_array_ring, mim_sizes, to_nm
from jolif.layout import layers as lay
from jolif.rules import XHIGH_PO_W_NM

# kit resistor widths (um) and the tag in their model names
RES_WIDTHS = {width / 1000: tag for tag, width in XHIGH_PO_W_NM.items()}

# contacts and vias (nm)
LICON = 170
LICON_SPACE = 170
MCON = 170
MCON_SPACE = 190
VIA = 150
VIA_END = 85
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
SLOT_SPACE = 350

# thick-oxide nfet and pfet (nm)
MOS_MIN_W = 420
MOS_MIN_L = 500
LICON_DIFF = 60
GATE_ENDCAP = 130
GATE_BAR_GAP = 250
GATE_BAR = 270
COLUMN = 260
RISER = 320
DIFF_TAP = 380
POLY_CONTACT_TAP = 250
RING = 290
RING_LI_INSET = 60
RING_END = 80
MET1_SPACE = 140
IMPLANT = 125
HVNTM_ENCLOSURE = 185
HVI_ENCLOSURE = 185
NWELL_TAP = 330

# xhigh_po resistor (nm)
HEAD = 2080
TERMINAL_GROW = 80
URPM_ENCLOSURE = 200
URPM_MIN_WIDTH = 1270
NPC_ENCLOSURE = 100
PSDM_ENCLOSURE = 200
LEG_GAP = 500


@dataclass(frozen=True)
class Pin:
    layer: tuple
    box: db.Box


@dataclass
class Device:
    cell: db.Cell
    pins: dict


def snap(value):
    return int(math.floor(value / lay.GRID)) * lay.GRID


def put(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    for coordinate in (x0, y0, x1, y1):
        if coordinate % lay.GRID:
            raise LayoutError(f"shape edge {coordinate} nm is off the 5 nm grid in {cell.name}")
    box = db.Box(x0, y0, x1, y1)
    cell.shapes(layout.layer(*layer)).insert(box)
    return box


def put_ring(cell, layer, inner, width):
    outer = inner.enlarged(width, width)
    polygon = db.Polygon(outer)
    polygon.insert_hole(inner)
    cell.shapes(cell.layout().layer(*layer)).insert(polygon)
    return outer


def row(start, stop, size, space, enclosure):
    """Lower edges of as many cuts as fit in [start, stop], centred on the span."""
    span = stop - start - 2 * enclosure
    if span < size:
        raise LayoutError(f"no room for a {size} nm cut between {start} and {stop} nm")
    count = (span + space) // (size + space)
    used = count * size + (count - 1) * space
    first = start + enclosure + snap((span - used) / 2)
    return [first + index * (size + space) for index in range(count)]


def cuts(cell, layer, box, size, space, enclosure_x, enclosure_y):
    for x in row(box.left, box.right, size, space, enclosure_x):
        for y in row(box.bottom, box.top, size, space, enclosure_y):
            put(cell, layer, x, y, x + size, y + size)


def put_via(cell, x, y):
    put(cell, lay.VIA, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def mos_sizes(w, l, nf, device):
    if isinstance(nf, bool) or not isinstance(nf, int):
        raise LayoutError(f"nf must be a whole number of fingers, got {nf!r}")
    if nf < 1:
        raise LayoutError(f"nf={nf} must be at least 1")
    width = to_nm(w, "w")
    length = to_nm(l, "l")
    if length < MOS_MIN_L:
        raise LayoutError(f"l={l} um is below the 0.5 um minimum of {device}")
    if width % (nf * lay.GRID):
        raise LayoutError(f"w={w} um does not split into {nf} fingers on the 5 nm grid")
    finger = width // nf
    if finger < MOS_MIN_W:
        raise LayoutError(f"w={w} um gives {finger / 1000:g} um fingers, below the 0.42 um minimum")
    return finger, length


def nfet_sizes(w, l, nf):
    return mos_sizes(w, l, nf, "nfet_g5v0d10v5")


@dataclass
class Fingers:
    diffusion: db.Box
    inner: db.Box
    terminals: tuple


def draw_fingers(cell, finger, length, nf):
    """Diffusion, gates and met1 columns of a thick-oxide MOS; returns the room its tap ring must leave."""
    pitch = SOURCE_DRAIN + length
    right = (nf + 1) * SOURCE_DRAIN + nf * length

    # diffusion and gates
    diffusion = put(cell, lay.DIFF, 0, 0, right, finger)
    bar_bottom = finger + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR
    gates = [SOURCE_DRAIN + index * pitch for index in range(nf)]
    for x in gates:
        put(cell, lay.POLY, x, -GATE_ENDCAP, x + length, bar_top)
    put(cell, lay.POLY, gates[0], bar_bottom, gates[-1] + length, bar_top)

    # gate contacts
    contact_bottom = bar_bottom + (GATE_BAR - LICON) // 2
    contact_top = contact_bottom + LICON
    columns = row(gates[0], gates[-1] + length, LICON, LICON_SPACE, 80)
    for x in columns:
        put(cell, lay.LICON1, x, contact_bottom, x + LICON, contact_top)
    put(cell, lay.NPC, columns[0] - 100, contact_bottom - 100, columns[-1] + LICON + 100, contact_top + 100)
    gate_li = put(cell, lay.LI1, columns[0] - 80, contact_bottom, columns[-1] + LICON + 80, contact_top)
    cuts(cell, lay.MCON, gate_li, MCON, MCON_SPACE, 40, 0)
    gate_x = right + 320
    gate_bar = put(cell, lay.MET1, gate_li.left - 30, contact_bottom - 45, gate_x + VIA // 2 + VIA_END,
                   contact_top + 45)
    gate_y = gate_bar.center().y
    put_via(cell, gate_x, gate_y)

    # source and drain columns
    source_bar = put(cell, lay.MET1, SOURCE_DRAIN // 2 - COLUMN // 2 - 30, -500,
                     nf * pitch + SOURCE_DRAIN // 2 + COLUMN // 2, -240)
    middle = snap(finger / 2)
    drains = []
    levels = row(0, finger, LICON, LICON_SPACE, LICON_DIFF)
    for index in range(nf + 1):
        x = index * pitch + SOURCE_DRAIN // 2
        for y in levels:
            put(cell, lay.LICON1, x - LICON // 2, y, x + LICON // 2, y + LICON)
        li = put(cell, lay.LI1, x - LICON // 2, levels[0] - 80, x + LICON // 2, levels[-1] + LICON + 80)
        mcons = row(li.bottom, li.top, MCON, MCON_SPACE, 0)
        for y in mcons:
            put(cell, lay.MCON, x - MCON // 2, y, x + MCON // 2, y + MCON)
        top = max(mcons[-1] + MCON + 60, middle + VIA // 2 + VIA_END)
        if index % 2:
            bottom = min(mcons[0] - 60, middle - VIA // 2 - VIA_END)
            put(cell, lay.MET1, x - COLUMN // 2, bottom, x + COLUMN // 2, top)
            put_via(cell, x, middle)
            drains.append(x)
        else:
            put(cell, lay.MET1, x - COLUMN // 2, source_bar.bottom, x + COLUMN // 2, top)
    source_x = SOURCE_DRAIN // 2
    source_y = source_bar.center().y
    put_via(cell, source_x, source_y)
    put(cell, lay.MET2, drains[0] - RISER // 2, middle - RISER // 2, drains[-1] + RISER // 2, middle + RISER // 2)
    drain_x = drains[(len(drains) - 1) // 2]

    inner = db.Box(-DIFF_TAP, source_bar.bottom - MET1_SPACE, gate_bar.right + MET1_SPACE,
                   max(gate_bar.top + MET1_SPACE, bar_top + 100, contact_top + POLY_CONTACT_TAP))
    terminals = (("source", source_x, source_y), ("drain", drain_x, middle), ("gate", gate_x, gate_y))
    return Fingers(diffusion, inner, terminals)


def draw_risers(cell, fingers, outer):
    """Gate, source and drain on met2 from the device up across the ring; the body pin is the ring's top met1."""
    exit_y = outer.top + RISER
    pins = {}
    for terminal, x, y in fingers.terminals:
        put(cell, lay.MET2, x - RISER // 2, y - RISER // 2, x + RISER // 2, exit_y)
        pins[terminal] = Pin(lay.MET2, db.Box(x - RISER // 2, exit_y - RISER, x + RISER // 2, exit_y))
    pins["body"] = Pin(lay.MET1, db.Box(outer.left, outer.top - RING, outer.right, outer.top))
    return pins


def put_around(cell, layer, box, grow):
    return put(cell, layer, box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)


def draw_nfet_g5v0d10v5(layout, name, w, l, nf):
    """Thick-oxide nfet in a closed p-tap ring; gate, source and drain leave the ring upwards on met2."""
    finger, length = nfet_sizes(w, l, nf)
    cell = layout.create_cell(name)
    fingers = draw_fingers(cell, finger, length, nf)

    # implants
    put_around(cell, lay.NSDM, fingers.diffusion, IMPLANT)
    put_around(cell, lay.HVNTM, fingers.diffusion, HVNTM_ENCLOSURE)

    # guard ring
    outer = guard_ring(cell, fingers.inner)
    put_around(cell, lay.HVI, outer, HVI_ENCLOSURE)

    return Device(cell, draw_risers(cell, fingers, outer))


def draw_pfet_g5v0d10v5(layout, name, w, l, nf):
    """Thick-oxide pfet in a closed n-tap ring within its own n-well; pins leave the ring as the nfet's do."""
    finger, length = mos_sizes(w, l, nf, "pfet_g5v0d10v5")
    cell = layout.create_cell(name)
    fingers = draw_fingers(cell, finger, length, nf)

    # implant, no HVNTM on a p device
    put_around(cell, lay.PSDM, fingers.diffusion, IMPLANT)

    # guard ring and well
    outer = tap_ring(cell, fingers.inner, lay.NSDM)
    well = put_around(cell, lay.NWELL, outer, NWELL_TAP)

    # HVI is drawn on the well outline because the kit's deck wants every HV n-well wholly inside it.
    put_around(cell, lay.HVI, well, 0)

    return Device(cell, draw_risers(cell, fingers, outer))


def guard_ring(cell, inner):
    """Closed p-tap ring around inner with licon, li1, mcon and met1 all round; returns its outer box."""
    return tap_ring(cell, inner, lay.PSDM)


def tap_ring(cell, inner, implant_layer):
    """Closed tap ring under implant_layer around inner with licon, li1, mcon and met1 all round."""
    outer = put_ring(cell, lay.TAP, inner, RING)
    put_ring(cell, lay.MET1, inner, RING)
    implant = db.Box(inner.left + IMPLANT, inner.bottom + IMPLANT, inner.right - IMPLANT, inner.top - IMPLANT)
    put_ring(cell, implant_layer, implant, RING + 2 * IMPLANT)
    li_inner = inner.enlarged(RING_LI_INSET, RING_LI_INSET)
    put_ring(cell, lay.LI1, li_inner, RING - 2 * RING_LI_INSET)
    near = RING_LI_INSET
    far = RING - RING_LI_INSET
    for layer, size, space in ((lay.LICON1, LICON, LICON_SPACE), (lay.MCON, MCON, MCON_SPACE)):
        sides = (
            db.Box(outer.left + near, inner.top + near, outer.right - near, inner.top + far),
            db.Box(outer.left + near, outer.bottom + near, outer.right - near, outer.bottom + far),
            db.Box(outer.left + near, inner.bottom - near + space, outer.left + far, inner.top + near - space),
            db.Box(inner.right + near, inner.bottom - near + space, inner.right + far, inner.top + near - space),
        )
        for side in sides[:2]:
            cuts(cell, layer, side, size, space, RING_END, 0)
        for side in sides[2:]:
            cuts(cell, layer, side, size, space, 0, 0)
    return outer


def res_sizes(w, l, bends):
    try:
        width_um = float(w)
    except (TypeError, ValueError):
        raise LayoutError(f"w must be a resistor width in um, got {w!r}") from None
    tags = [key for key in RES_WIDTHS if abs(key - width_um) < 1e-9]
    if not tags:
        offered = ", ".join(f"{key:g}" for key in RES_WIDTHS)
        raise LayoutError(f"w={w} um is not a res_xhigh_po width of the kit ({offered} um)")
    if isinstance(bends, bool) or not isinstance(bends, int) or bends < 0:
        raise LayoutError(f"bends must be a whole number from 0 up, got {bends!r}")
    length = to_nm(l, "l")
    return to_nm(tags[0], "w"), length


def leg_length(width, length, bends, gap=LEG_GAP):
    """Marker length (nm) of each leg that makes Magic extract l = length from the bent body.

    Magic measures a resistor of more than one tile by pairing its two side
    boundaries (extComputeEffectiveLW with L and W swapped).  Where the sides
    face each other, along each leg and along the gap of a bridge, their
    overlap counts in full.  In a corner square no side faces another, so
    the square enters only as a corner extension of w times the corner chop,
    which is 0.5 for xhigh_po.  A U bend (bridge of 2 w + gap) therefore adds
    gap + w instead of its centre line gap + 2 w.  The terminals take 0.08 um
    of marker at each end and the device line adds 0.16 um back, so
    l = (bends + 1) leg + bends (gap + w), and a straight body extracts its
    marker length exactly.
    """
    leg = (length - bends * (gap + width)) / (bends + 1)
    return snap(leg + lay.GRID / 2)


def extracted_length(width, leg, bends, gap=LEG_GAP):
    return (bends + 1) * leg + bends * (gap + width)


def draw_res_xhigh_po(layout, name, w, l, bends, gap=LEG_GAP / 1000):
    """One xhigh_po body of bends + 1 vertical legs; r0 heads leg 0 at the bottom."""
    width, length = res_sizes(w, l, bends)
    spacing = to_nm(gap, "gap")
    if spacing < 210:
        raise LayoutError(f"gap={gap} um is below the 0.21 um poly spacing")
    leg = leg_length(width, length, bends, spacing)
    shortest = max(2 * width, 1000) if bends else 1000
    if leg < shortest:
        raise LayoutError(f"l={l} um is too short for {bends} bends of a {w} um body")
    return draw_res_body(layout, name, width, leg, bends, spacing)


def draw_res_body(layout, name, width, leg, bends, spacing):
    cell = layout.create_cell(name)
    pitch = width + spacing
    body = db.Region()
    for index in range(bends + 1):
        x = index * pitch
        body.insert(db.Box(x, 0, x + width, leg))
        if index < bends:
            if index % 2 == 0:
                body.insert(db.Box(x, leg, x + pitch + width, leg + width))
            else:
                body.insert(db.Box(x, -width, x + pitch + width, 0))
    body.merge()

    heads = [(0, False)]
    last = bends * pitch
    heads.append((last, bends % 2 == 0))
    poly = body.dup()
    pins = {}
    for terminal, (x, top) in zip(("r0", "r1"), heads):
        if top:
            poly.insert(db.Box(x, leg, x + width, leg + HEAD))
            slot_bottom, slot_top = leg, leg + SLOT_LENGTH
            li = db.Box(x, leg - TERMINAL_GROW, x + width, leg + HEAD)
            metal = db.Box(x + 50, leg - 50, x + width - 50, leg + HEAD - 30)
        else:
            poly.insert(db.Box(x, -HEAD, x + width, 0))
            slot_bottom, slot_top = -SLOT_LENGTH, 0
            li = db.Box(x, -HEAD, x + width, TERMINAL_GROW)
            metal = db.Box(x + 50, -HEAD + 30, x + width - 50, 50)
        for slot in row(x, x + width, SLOT_WIDTH, SLOT_SPACE, 80):
            put(cell, lay.LICON1, slot, slot_bottom, slot + SLOT_WIDTH, slot_top)
        put(cell, lay.LI1, li.left, li.bottom, li.right, li.top)
        put(cell, lay.MET1, metal.left, metal.bottom, metal.right, metal.top)
        cuts(cell, lay.MCON, metal, MCON, MCON_SPACE, 30, 60)
        pins[terminal] = Pin(lay.MET1, metal)
    poly.merge()

    cell.shapes(layout.layer(*lay.POLY)).insert(poly)
    cell.shapes(layout.layer(*lay.POLY_RES)).insert(body)
    extent = poly.bbox()
    for layer, grow in ((lay.URPM, URPM_ENCLOSURE), (lay.NPC, NPC_ENCLOSURE), (lay.PSDM, PSDM_ENCLOSURE)):
        implant = extent.enlarged(grow, grow)
        if layer != lay.NPC and implant.width() < URPM_MIN_WIDTH:
            implant = implant.enlarged(snap((URPM_MIN_WIDTH - implant.width()) / 2 + lay.GRID - 1), 0)
        put(cell, layer, implant.left, implant.bottom, implant.right, implant.top)
    return Device(cell, pins)


# MiM capacitor on met3 (nm)
MIM_M3_ENCLOSURE = 140
VIA3 = 200
VIA3_SPACE = 200
MIM_VIA3_ENCLOSURE = 140


def draw_mim_m3_1(layout, name, w, l):
    """MiM capacitor of w along x and l along y, as Magic extracts them, with its top plate on met4.

    The 2 um least side is that of the kit's own device generator, above the 1 um capm.1 width.
    """
    width, length = mim_sizes(w, l)
    cell = layout.create_cell(name)
    top = put(cell, lay.CAPM, 0, 0, width, length)
    bottom = put_around(cell, lay.MET3, top, MIM_M3_ENCLOSURE)
    cuts(cell, lay.VIA3, top, VIA3, VIA3_SPACE, MIM_VIA3_ENCLOSURE, MIM_VIA3_ENCLOSURE)
    plate = put(cell, lay.MET4, 0, 0, width, length)
    return Device(cell, {"top": Pin(lay.MET4, plate), "bottom": Pin(lay.MET3, bottom)})


# MiM array (nm)
# Bottom plates of neighbours in a row keep capm.2b's 1.2 um. Met3 of another net keeps 1.34 um from
# capm, which is capm.11 as Magic's deck reads it, against the 0.5 um of the KLayout deck.
MIM_ARRAY_GAP = 2 * MIM_M3_ENCLOSURE + 1200
MIM_MET3_CLEAR = 1340

# met3 around the via3 that ties a dummy's plates (via3.5)
VIA3_M3_ENCLOSURE = 90

# metal beside a plate wider than 3 um keeps 0.4 um (met3.3d, met4.5b)
WIDE_SPACE = 400
ARRAY_WIRE = 400
ARRAY_CHANNEL = 2 * MIM_MET3_CLEAR + ARRAY_WIRE
ARRAY_LINK = 1000
ARRAY_BUS = 1000

# wires in a channel, above the capm of the row below it
CHANNEL_MET4 = (WIDE_SPACE, WIDE_SPACE + ARRAY_WIRE)
CHANNEL_MET3 = (MIM_MET3_CLEAR, MIM_MET3_CLEAR + ARRAY_WIRE)


@dataclass
class MimArray(Device):
    # (column, row): a, b or dummy, and the unit's capm
    units: dict


def channel_owner(channel):
    return "a" if channel % 2 else "b"


def draw_mim_array(layout, name, side, columns, rows):
    """Capacitors a and b of side x side um units in a checkerboard of columns x rows, in a ring of dummies.

    The units stand in rows with a channel between every two rows and one between each outer row and
    the ring. Each unit takes both plates, met4 for the top and met3 for the bottom, into one of the
    channels beside it, a to one side and b to the other, so the channels serve b and a in turn from
    the bottom. a leaves its channels on met4 to the left and on met3 to the right, b the other way
    round, to a bus of each plate outside the ring. The dummies are joined across a channel on the layer
    that its leaving wire does not use, and every dummy's top plate is tied to its bottom plate.
    """
    size, _ = mim_sizes(side, side)
    pattern = mim_array_pattern(columns, rows)
    unit = draw_mim_m3_1(layout, f"{name}_unit", side, side)
    cell = layout.create_cell(name)
    pitch_x = size + MIM_ARRAY_GAP
    pitch_y = size + ARRAY_CHANNEL
    left = 2 * ARRAY_BUS + MIM_MET3_CLEAR + pitch_x
    bottom = MIM_M3_ENCLOSURE + pitch_y

    def capm(column, row):
        x, y = left + column * pitch_x, bottom + row * pitch_y
        return db.Box(x, y, x + size, y + size)

    # units and dummies
    units = {spot: (net, capm(*spot)) for spot, net in pattern.items()}
    units |= {spot: ("dummy", capm(*spot)) for spot in mim_array_ring(columns, rows)}
    for net, box in units.values():
        cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(box.left, box.bottom)))

    def channel_base(channel):
        return capm(0, channel - 1).top

    # tabs of each unit into its channel
    reach = {}
    for (column, row), net in pattern.items():
        box = units[column, row][1]
        channel = row + 1 if channel_owner(row + 1) == net else row
        x = box.left + snap(size / 2)
        x0, x1 = x - ARRAY_WIRE // 2, x + ARRAY_WIRE // 2
        base = channel_base(channel)
        if channel == row + 1:
            put(cell, lay.MET4, x0, box.top, x1, base + CHANNEL_MET4[1])
            put(cell, lay.MET3, x0, box.top, x1, base + CHANNEL_MET3[1])
        else:
            put(cell, lay.MET4, x0, base + CHANNEL_MET4[0], x1, box.bottom)
            put(cell, lay.MET3, x0, base + CHANNEL_MET3[0], x1, box.bottom)
        low, high = reach.get(channel, (x0, x1))
        reach[channel] = (min(low, x0), max(high, x1))

    # buses outside the ring, met3 nearer the ring
    height = capm(0, rows).top + MIM_M3_ENCLOSURE
    ring_right = capm(columns, 0).right
    buses = {
        "a_top": put(cell, lay.MET4, 0, 0, ARRAY_BUS, height),
        "b_bottom": put(cell, lay.MET3, ARRAY_BUS, 0, 2 * ARRAY_BUS, height),
        "a_bottom": put(cell, lay.MET3, ring_right + MIM_MET3_CLEAR, 0, ring_right + MIM_MET3_CLEAR + ARRAY_BUS,
                        height),
        "b_top": put(cell, lay.MET4, ring_right + MIM_MET3_CLEAR + ARRAY_BUS, 0,
                     ring_right + MIM_MET3_CLEAR + 2 * ARRAY_BUS, height),
    }

    # channel wires to the buses
    for channel in range(rows + 1):
        low, high = reach[channel]
        base = channel_base(channel)
        met4 = (base + CHANNEL_MET4[0], base + CHANNEL_MET4[1])
        met3 = (base + CHANNEL_MET3[0], base + CHANNEL_MET3[1])
        if channel_owner(channel) == "a":
            put(cell, lay.MET4, buses["a_top"].left, met4[0], high, met4[1])
            put(cell, lay.MET3, low, met3[0], buses["a_bottom"].right, met3[1])
        else:
            put(cell, lay.MET4, low, met4[0], buses["b_top"].right, met4[1])
            put(cell, lay.MET3, buses["b_bottom"].left, met3[0], high, met3[1])

        # dummies across the channel, on the layer that the leaving wire leaves free
        for column in (-1, columns):
            x = capm(column, 0).left + snap(size / 2)
            x0, x1 = x - ARRAY_LINK // 2, x + ARRAY_LINK // 2
            top = base + ARRAY_CHANNEL
            if (column == -1) == (channel_owner(channel) == "a"):
                put(cell, lay.MET3, x0, base, x1, top)
                continue
            put(cell, lay.MET4, x0, base, x1, top)

            # ties of both dummies beside their capm
            for via in (base + MIM_VIA3_ENCLOSURE, top - MIM_VIA3_ENCLOSURE - VIA3):
                put(cell, lay.VIA3, x - VIA3 // 2, via, x + VIA3 // 2, via + VIA3)
            half = VIA3 // 2 + VIA3_M3_ENCLOSURE
            stub = MIM_VIA3_ENCLOSURE + VIA3 + VIA3_M3_ENCLOSURE
            put(cell, lay.MET3, x - half, base, x + half, base + stub)
            put(cell, lay.MET3, x - half, top - stub, x + half, top)

    # dummy rows, as one plate each with a tie in every gap
    sheets = {}
    for row in (-1, rows):
        first, last = capm(-1, row), capm(columns, row)
        put(cell, lay.MET3, first.left - MIM_M3_ENCLOSURE, first.bottom - MIM_M3_ENCLOSURE,
            last.right + MIM_M3_ENCLOSURE, last.top + MIM_M3_ENCLOSURE)
        sheets[row] = put(cell, lay.MET4, first.left, first.bottom, last.right, last.top)
        y = first.bottom + snap(size / 2)
        for column in range(-1, columns):
            x = capm(column, row).right + snap(MIM_ARRAY_GAP / 2)
            put(cell, lay.VIA3, x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)

    pins = {net: Pin(lay.MET3 if net.endswith("bottom") else lay.MET4, box) for net, box in buses.items()}
    pins["dummy"] = Pin(lay.MET4, sheets[rows])
    return MimArray(cell, pins, units)


def field(table, key, where):
    try:
        return table[key]
    except (KeyError, TypeError):
        raise LayoutError(f"sizes has no {where}{key}") from None


def label(cell, layer, box, text):
    layout = cell.layout()
    text_layer, pin_layer = lay.LABEL_LAYERS[layer]
    cell.shapes(layout.layer(*pin_layer)).insert(box)
    point = db.Point(snap(box.center().x), snap(box.center().y))
    cell.shapes(layout.layer(*text_layer)).insert(db.Text(text, db.Trans(point)))
