from dataclasses import dataclass, field as dataclass_field

import klayout.db as db

from jolif.layout import layers as lay
from jolif.layout.primitives import (
    IMPLANT,
    VIA,
    VIA3,
    LayoutError,
    draw_mim_m3_1,
    draw_nfet_g5v0d10v5,
    draw_pfet_g5v0d10v5,
    put,
    put_via,
    snap,
)

CELL = "ifsdm_opamp1"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")

# schematic devices: type, drain, gate, source, body
MOS = {
    "xmb": ("pfet", "ibias", "ibias", "vdd", "vdd"),
    "xm0": ("pfet", "tail", "ibias", "vdd", "vdd"),
    "xm1": ("pfet", "xn", "inp", "tail", "tail"),
    "xm2": ("pfet", "xp", "inn", "tail", "tail"),
    "xm3": ("nfet", "xn", "cms", "vss", "vss"),
    "xm4": ("nfet", "xp", "cms", "vss", "vss"),
    "xm5": ("nfet", "outp", "xn", "vss", "vss"),
    "xm6": ("nfet", "outn", "xp", "vss", "vss"),
    "xm7": ("pfet", "outp", "ibias", "vdd", "vdd"),
    "xm8": ("pfet", "outn", "ibias", "vdd", "vdd"),
    "xm9": ("pfet", "sensep", "ibias", "vdd", "vdd"),
    "xm10": ("pfet", "sensen", "ibias", "vdd", "vdd"),
    "xm11": ("pfet", "cms", "outp", "sensep", "vdd"),
    "xm12": ("pfet", "vss", "vcm", "sensep", "vdd"),
    "xm13": ("pfet", "cms", "outn", "sensen", "vdd"),
    "xm14": ("pfet", "vss", "vcm", "sensen", "vdd"),
    "xm15": ("nfet", "cms", "cms", "vss", "vss"),
    "xmz1": ("nfet", "xn", "vdd", "zp", "vss"),
    "xmz2": ("nfet", "xp", "vdd", "zn", "vss"),
}

# Miller capacitors, top plate first as in the schematic
MIM = {"xcc1": ("zp", "outp"), "xcc2": ("zn", "outn")}

MIRROR_DEVICES = {"xm1": "xm2", "xm3": "xm4", "xm5": "xm6", "xm7": "xm8", "xm9": "xm10", "xm11": "xm13",
                  "xm12": "xm14", "xmz1": "xmz2", "xcc1": "xcc2"}
MIRROR_NETS = {"inp": "inn", "xn": "xp", "outp": "outn", "sensep": "sensen", "zp": "zn"}
MIRROR_NETS.update({right: left for left, right in MIRROR_NETS.items()})

# rows, left half from the outside in; the right half is the mirror image and xmb's slot stays empty
PMOS_ROW = ("xm7", "xm9", "xm11", "xm12", "xmb")
PMOS_CENTRE = "xm0"
NMOS_ROW = ("xmz1", "xm5", "xm3")
NMOS_CENTRE = "xm15"
INPUT_ROW = ("xm1",)

# met3 tracks of channel A, in order of preference from the row outward, with the left net of each pair
NMOS_TRACKS = ("outp", "xn", "zp", "cms", "vdd")
PMOS_TRACKS = ("ibias", "vcm", "sensep", "outp", "cms", "vss", "tail")

RING_GAP = 600
STRIP = 400
TRACK = 400
TRACK_SPACE = 300
TRACK_END = 200
TRACK_LENGTH = 700
ROW_CLEAR = 1300
JUMPER = 400
MET4_SPACE = 300
PAD2 = 370
PAD3_WIDTH = 650
VIA2 = 200
MIM_CLEAR = 1340
MIM_DEVICE_CLEAR = 1000
MIM_TRACK_MARGIN = 200
ZP_VIA = 300
SEARCH_STEP = 50

SPACING = {lay.MET1: 140, lay.MET2: 140, lay.MET3: 300, lay.MET4: 300}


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


def mirror_net(net):
    return MIRROR_NETS.get(net, net)


def ring_of(device):
    layout = device.cell.layout()
    return device.cell.bbox_per_layer(layout.layer(*lay.TAP))


def diffusion_of(device):
    layout = device.cell.layout()
    return device.cell.bbox_per_layer(layout.layer(*lay.DIFF))


def draw_devices(layout, sizes):
    table = field(sizes, "devices", "")
    devices = {}
    for name, terms in MOS.items():
        kind = terms[0]
        size = field(table, name, "devices.")
        where = f"devices.{name}."
        values = [field(size, key, where) for key in ("w", "l", "nf")]
        draw = draw_pfet_g5v0d10v5 if kind == "pfet" else draw_nfet_g5v0d10v5
        try:
            devices[name] = draw(layout, f"{CELL}_{name}", *values)
        except LayoutError as error:
            raise LayoutError(f"devices.{name}: {error}") from None
    for left, right in MIRROR_DEVICES.items():
        if left in MOS and [table[left][key] for key in ("w", "l", "nf")] != \
                [table[right][key] for key in ("w", "l", "nf")]:
            raise LayoutError(f"devices.{right} must have the sizes of its mirror {left}")

    miller = field(sizes, "miller", "")
    try:
        capacitor = draw_mim_m3_1(layout, f"{CELL}_cc", field(miller, "w", "miller."), field(miller, "l", "miller."))
    except LayoutError as error:
        raise LayoutError(f"miller: {error}") from None
    return devices, capacitor


@dataclass
class Row:
    """Devices of one mirrored row with the pin edge of their rings on y = 0."""

    flip: bool
    trans: dict = dataclass_field(default_factory=dict)
    rings: dict = dataclass_field(default_factory=dict)
    gaps: list = dataclass_field(default_factory=list)

    def moved(self, y):
        shift = db.Trans(0, y)
        row = Row(self.flip)
        row.trans = {name: shift * trans for name, trans in self.trans.items()}
        row.rings = {name: ring.transformed(shift) for name, ring in self.rings.items()}
        row.gaps = [gap.transformed(shift) for gap in self.gaps]
        return row

    @property
    def extent(self):
        box = db.Box()
        for ring in self.rings.values():
            box += ring
        return box


def place_row(devices, left, centre, flip):
    row = Row(flip)
    mirror = db.Trans(db.Trans.M90, 0, 0)

    def frame(device, x):
        ring = ring_of(device)
        if flip:
            return db.Trans(db.Trans.M0, x, ring.top)
        return db.Trans(x, -ring.top)

    inner = RING_GAP // 2
    if centre:
        device = devices[centre]
        trans = frame(device, -snap(diffusion_of(device).center().x))
        row.trans[centre] = trans
        row.rings[centre] = ring_of(device).transformed(trans)
        inner = max(-row.rings[centre].left, row.rings[centre].right) + RING_GAP
    edge = -inner
    for name in reversed(left):
        device = devices[name]
        trans = frame(device, edge - ring_of(device).right)
        row.trans[name] = trans
        row.rings[name] = ring_of(device).transformed(trans)
        partner = MIRROR_DEVICES.get(name)
        if partner:
            row.trans[partner] = mirror * trans
            row.rings[partner] = row.rings[name].transformed(mirror)
        edge = row.rings[name].left - RING_GAP

    # gaps between neighbouring rings, for implant fill and via stacks
    rings = sorted(row.rings.values(), key=lambda box: box.left)
    for first, second in zip(rings, rings[1:]):
        if second.left - first.right == RING_GAP:
            bottom = max(first.bottom, second.bottom)
            top = min(first.top, second.top)
            row.gaps.append(db.Box(first.right, bottom, second.left, top))
    return row


@dataclass
class Wiring:
    """Shapes drawn in the top cell by net, checked against each other before the file is written."""

    cell: db.Cell
    shapes: list = dataclass_field(default_factory=list)

    def put(self, layer, net, x0, y0, x1, y1):
        box = put(self.cell, layer, x0, y0, x1, y1)
        self.shapes.append((layer, net, box))
        return box

    def note(self, layer, net, box):
        self.shapes.append((layer, net, box))

    def via2(self, x, y):
        put(self.cell, lay.VIA2, x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

    def via3(self, x, y):
        put(self.cell, lay.VIA3, x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)

    def stack(self, net, x, y):
        """met1 up to met4 at one point."""
        put_via(self.cell, x, y)
        self.put(lay.MET2, net, x - PAD2 // 2, y - PAD2 // 2, x + PAD2 // 2, y + PAD2 // 2)
        self.via2(x, y)
        self.put(lay.MET3, net, x - PAD3_WIDTH // 2, y - TRACK // 2, x + PAD3_WIDTH // 2, y + TRACK // 2)
        self.via3(x, y)

    def check(self):
        by_layer = {}
        for layer, net, box in self.shapes:
            by_layer.setdefault(layer, {}).setdefault(net, db.Region()).insert(box)
        for layer, nets in by_layer.items():
            names = sorted(nets)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    touching = nets[first] & nets[second]
                    close = nets[first].separation_check(nets[second], SPACING[layer])
                    if not touching.is_empty() or not close.is_empty():
                        where = (touching.bbox() if not touching.is_empty() else close.bbox()).center()
                        raise LayoutError(f"{first} and {second} come too close on layer {layer[0]}/{layer[1]} "
                                          f"at ({where.x / 1000:g}, {where.y / 1000:g}) um")


@dataclass
class Attachment:
    net: str
    x: int


def pins_of(devices, row):
    """(device, terminal, net, pin box) of every drain, gate and source in a row."""
    found = []
    for name, trans in row.trans.items():
        _, drain, gate, source, _ = MOS[name]
        for terminal, net in (("drain", drain), ("gate", gate), ("source", source)):
            found.append((name, terminal, net, devices[name].pins[terminal].box.transformed(trans)))
    return found


def spans(attachments, split):
    """x intervals of each net's track segments; a net in split that stays off the axis gets two segments."""
    by_net = {}
    for item in attachments:
        by_net.setdefault(item.net, []).append(item.x)
    result = {}
    for net, xs in by_net.items():
        left = [x for x in xs if x < 0]
        right = [x for x in xs if x > 0]
        if net in split and left and right and len(left) + len(right) == len(xs) \
                and max(left) + TRACK_END + TRACK_SPACE // 2 <= 0 and min(right) - TRACK_END - TRACK_SPACE // 2 >= 0:
            groups = (left, right)
        else:
            groups = (xs,)
        result[net] = [stretched(min(group) - TRACK_END, max(group) + TRACK_END) for group in groups]
    return result


def stretched(left, right):
    """A track segment at least long enough for the met3 minimum area."""
    short = TRACK_LENGTH - (right - left)
    if short > 0:
        left -= snap(short / 2 + lay.GRID)
        right += snap(short / 2 + lay.GRID)
    return left, right


def pack(order, segments, floors=None, reserved=None):
    """Level of each net group: the lowest level above its floor where it keeps clear of the others."""
    floors = floors or {}
    levels = []
    placed = {}
    for left in order:
        group = [net for net in dict.fromkeys((left, mirror_net(left))) if net in segments]
        if not group:
            continue
        intervals = [interval for net in group for interval in segments[net]]
        intervals += [interval for net in group for interval in (reserved or {}).get(net, [])]
        level = max([placed[net] + 1 for net in floors.get(left, ()) if net in placed], default=0)
        while True:
            while len(levels) <= level:
                levels.append([])
            if all(b[1] + TRACK_SPACE <= a[0] or a[1] + TRACK_SPACE <= b[0] for a in intervals for b in levels[level]):
                break
            level += 1
        levels[level] += intervals
        for net in group:
            placed[net] = level
    return placed, len(levels)


def free_x(preferred, taken, allowed=None, candidates=None):
    """x nearest to preferred for a met4 jumper that keeps clear of the jumpers already taken."""
    pitch = JUMPER + MET4_SPACE
    if candidates is None:
        candidates = sorted((preferred + sign * step * SEARCH_STEP for step in range(4000) for sign in (1, -1)),
                            key=lambda x: abs(x - preferred))
    else:
        candidates = sorted(candidates, key=lambda x: abs(x - preferred))
    for x in candidates:
        if (allowed is None or allowed(x)) and all(abs(x - other) >= pitch for other in taken):
            return x
    raise LayoutError(f"no room for a met4 jumper near x={preferred / 1000:g} um")


def draw_opamp1(sizes: dict, path: str) -> None:
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    top = layout.create_cell(CELL)
    devices, capacitor = draw_devices(layout, sizes)
    wiring = Wiring(top)

    # rows with their pin edge on y = 0
    pmos = place_row(devices, PMOS_ROW, PMOS_CENTRE, flip=True)
    nmos = place_row(devices, NMOS_ROW, NMOS_CENTRE, flip=False)
    pair = place_row(devices, INPUT_ROW, None, flip=False)
    pmos_pins = pins_of(devices, pmos)
    nmos_pins = pins_of(devices, nmos)
    pair_pins = pins_of(devices, pair)

    def pin_x(pins, name, terminal):
        return next(box.center().x for device, held, net, box in pins if device == name and held == terminal)

    # met4 jumpers: tail on the axis, xn from the input pair's drain, the rest chosen left and mirrored
    zp_x = pin_x(nmos_pins, "xmz1", "source")
    taken = [0]
    spine_x = pin_x(pair_pins, "xm1", "drain")
    if spine_x > -(JUMPER + MET4_SPACE):
        raise LayoutError(f"the xn spine at x={spine_x / 1000:g} um is too close to the axis")
    taken += [spine_x, -spine_x]
    right_of_zp = lambda x: zp_x + JUMPER + MET4_SPACE <= x < -(JUMPER + MET4_SPACE) // 2

    jumpers = []

    def choose(net, preferred, nmos_end, pmos_end, candidates=None):
        x = free_x(preferred, taken, right_of_zp, candidates)
        taken.extend((x, -x))
        jumpers.append((net, x, nmos_end, pmos_end))
        jumpers.append((mirror_net(net), -x, nmos_end, pmos_end))

    vss_gaps = [gap.center().x for gap in nmos.gaps if gap.center().x < 0]
    vdd_gaps = [gap.center().x for gap in pmos.gaps if gap.center().x < 0]
    choose("vdd", pin_x(nmos_pins, "xmz1", "gate"), "track", "strip", vdd_gaps)
    choose("vss", pin_x(pmos_pins, "xm12", "drain"), "strip", "track", vss_gaps)
    choose("outp", pin_x(nmos_pins, "xm5", "drain"), "track", "track")
    choose("cms", pin_x(nmos_pins, "xm3", "gate"), "track", "track")

    # channel A attachments
    nmos_side = []
    pmos_side = []
    for pins, side, strip_net in ((nmos_pins, nmos_side, "vss"), (pmos_pins, pmos_side, "vdd")):
        for device, terminal, net, box in pins:
            if net != strip_net:
                side.append(Attachment(net, box.center().x))
    for net, x, nmos_end, pmos_end in jumpers:
        if nmos_end == "track":
            nmos_side.append(Attachment(net, x))
        if pmos_end == "track":
            pmos_side.append(Attachment(net, x))
    nmos_side += [Attachment("xn", spine_x), Attachment("xp", -spine_x)]
    nmos_side += [Attachment("zp", zp_x - ZP_VIA), Attachment("zn", -zp_x + ZP_VIA)]
    pmos_side.append(Attachment("tail", 0))

    # the outp track runs on into the bottom plate, so it holds its level out to the cell edge
    # A net splits into left and right segments in one half at most, so that its jumpers join the two.
    nmos_split = {net for net, x, nmos_end, pmos_end in jumpers if pmos_end == "strip"}
    pmos_split = {net for net, x, nmos_end, pmos_end in jumpers} - nmos_split
    nmos_segments = spans(nmos_side, nmos_split)
    far = 10 ** 9
    reserved = {"outp": [(-far, nmos_segments["outp"][0][1])], "outn": [(nmos_segments["outn"][0][0], far)]}
    nmos_levels, nmos_count = pack(NMOS_TRACKS, nmos_segments, {"zp": ("xn",)}, reserved)
    pmos_segments = spans(pmos_side, pmos_split)
    pmos_levels, pmos_count = pack(PMOS_TRACKS, pmos_segments)
    if nmos_levels["outp"] != 0:
        raise LayoutError("the outp track must be next to the nmos row")

    # heights from the input pair up
    nmos_height = max(ring.height() for ring in nmos.rings.values())
    nmos_edge = ROW_CLEAR + nmos_height
    pair = pair.moved(0)
    nmos = nmos.moved(nmos_edge)

    def nmos_track(level):
        bottom = nmos_edge + STRIP + TRACK_SPACE + level * (TRACK + TRACK_SPACE)
        return bottom, bottom + TRACK

    miller_w, miller_l = capacitor.pins["top"].box.width(), capacitor.pins["top"].box.height()
    outp_bottom, outp_top = nmos_track(0)
    mim_top = max(STRIP + MIM_CLEAR + miller_l, outp_top + MIM_TRACK_MARGIN)
    mim_bottom = mim_top - miller_l
    if mim_bottom > outp_bottom - MIM_TRACK_MARGIN:
        raise LayoutError("the Miller capacitor is too short to take the outp track on its side")

    nmos_top = nmos_track(nmos_count - 1)[1]
    pmos_low = nmos_top + TRACK_SPACE

    def pmos_track(level):
        bottom = pmos_low + (pmos_count - 1 - level) * (TRACK + TRACK_SPACE)
        return bottom, bottom + TRACK

    pmos_edge = pmos_track(0)[1] + TRACK_SPACE + STRIP
    pmos = pmos.moved(pmos_edge)
    pmos_pins = pins_of(devices, pmos)
    nmos_pins = pins_of(devices, nmos)
    pair_pins = pins_of(devices, pair)

    # instances
    for row in (pmos, nmos, pair):
        for name, trans in row.trans.items():
            top.insert(db.CellInstArray(devices[name].cell.cell_index(), trans))

    # implants, wells and high-voltage markers over each row
    for row, implant in ((pmos, lay.NSDM), (nmos, lay.PSDM), (pair, lay.NSDM)):
        for gap in row.gaps:
            put(top, implant, gap.left, gap.bottom - IMPLANT, gap.right, gap.top + IMPLANT)
    for row, grow in ((pmos, 330), (pair, 330), (nmos, 185)):
        extent = row.extent
        hvi = put(top, lay.HVI, extent.left - grow, extent.bottom - grow, extent.right + grow, extent.top + grow)
        if row is not nmos:
            put(top, lay.NWELL, hvi.left, hvi.bottom, hvi.right, hvi.top)

    # body strips along the pin edge of each row
    strips = {}
    for row, net, bottom in ((pmos, "vdd", pmos_edge - STRIP), (nmos, "vss", nmos_edge), (pair, "tail", 0)):
        extent = row.extent
        strips[net] = wiring.put(lay.MET1, net, extent.left, bottom, extent.right, bottom + STRIP)
        for name, ring in row.rings.items():
            body = MOS[name][4]
            if body != net:
                raise LayoutError(f"{name} has its body on {body}, not on the {net} strip of its row")

    # met3 tracks
    tracks = {}
    for segments, levels, place in ((nmos_segments, nmos_levels, nmos_track), (pmos_segments, pmos_levels, pmos_track)):
        half = "nmos" if place is nmos_track else "pmos"
        for net, intervals in segments.items():
            bottom, top_y = place(levels[net])
            tracks[half, net] = (bottom, top_y)
            for left, right in intervals:
                if half == "nmos" and net in ("outp", "outn"):
                    continue
                wiring.put(lay.MET3, net, left, bottom, right, top_y)

    # risers from the pins to their strip or track
    for pins, half, strip_net, outward in ((nmos_pins, "nmos", "vss", 1), (pmos_pins, "pmos", "vdd", -1)):
        strip = strips[strip_net]
        for device, terminal, net, box in pins:
            x = box.center().x
            if net == strip_net:
                end = strip.top if outward > 0 else strip.bottom
                y = strip.center().y
                put_via(top, x, y)
            else:
                bottom, top_y = tracks[half, net]
                end = top_y if outward > 0 else bottom
                y = (bottom + top_y) // 2
                wiring.via2(x, y)
            low, high = sorted((end, box.bottom if outward < 0 else box.top))
            low = min(low, box.bottom)
            high = max(high, box.top)
            wiring.put(lay.MET2, net, box.left, low, box.right, high)

    # input pair: tail on its strip, xn up the spine, inp and inn labelled on the gate pins
    tail_strip = strips["tail"]
    for device, terminal, net, box in pair_pins:
        x = box.center().x
        if net == "tail":
            put_via(top, x, tail_strip.center().y)
            wiring.put(lay.MET2, net, box.left, box.bottom, box.right, tail_strip.top)
        elif net in ("xn", "xp"):
            wiring.put(lay.MET2, net, box.left, box.bottom, box.right, tail_strip.top)
            wiring.via2(x, tail_strip.center().y)
            wiring.put(lay.MET3, net, x - PAD3_WIDTH // 2, tail_strip.bottom, x + PAD3_WIDTH // 2, tail_strip.top)
            wiring.via3(x, tail_strip.center().y)
            bottom, top_y = tracks["nmos", net]
            wiring.put(lay.MET4, net, x - JUMPER // 2, tail_strip.bottom, x + JUMPER // 2, top_y)
            wiring.via3(x, (bottom + top_y) // 2)
        else:
            wiring.put(lay.MET2, net, box.left, box.bottom, box.right, box.top)
            label(top, lay.MET2, box, net)

    # tail from xm0 down the axis to the input pair's strip
    bottom, top_y = tracks["pmos", "tail"]
    wiring.stack("tail", 0, tail_strip.center().y)
    wiring.via3(0, (bottom + top_y) // 2)
    wiring.put(lay.MET4, "tail", -JUMPER // 2, tail_strip.bottom, JUMPER // 2, top_y)

    # jumpers across channel A
    for net, x, nmos_end, pmos_end in jumpers:
        if nmos_end == "strip":
            low = strips["vss"].center().y
            wiring.stack(net, x, low)
        else:
            low = sum(tracks["nmos", net]) // 2
            wiring.via3(x, low)
        if pmos_end == "strip":
            high = strips["vdd"].center().y
            wiring.stack(net, x, high)
        else:
            high = sum(tracks["pmos", net]) // 2
            wiring.via3(x, high)
        wiring.put(lay.MET4, net, x - JUMPER // 2, low - TRACK // 2, x + JUMPER // 2, high + TRACK // 2)

    # Miller capacitors left and right of the nmos row
    # Everything beside the plate keeps clear of it: other met3 by capm.11 as Magic reads it, met4 by its
    # spacing, and the rows by a margin so that capm straddles no well, diffusion or met1.
    plate = db.Box(-10 ** 9, mim_bottom, 0, mim_top)
    clear = []
    for row in (pmos, nmos, pair):
        extent = row.extent.enlarged(330, 330)
        if extent.overlaps(plate.enlarged(0, MIM_DEVICE_CLEAR)):
            clear.append(extent.left - MIM_DEVICE_CLEAR)
    for layer, net, box in wiring.shapes:
        if layer == lay.MET3 and net not in ("outp", "outn") and box.overlaps(plate.enlarged(0, MIM_CLEAR)):
            clear.append(box.left - MIM_CLEAR)
        if layer == lay.MET4 and box.overlaps(plate.enlarged(0, MET4_SPACE)):
            clear.append(box.left - MET4_SPACE)
    zp_bottom, zp_top = tracks["nmos", "zp"]
    mim_right = snap(min(clear))
    mim_left = mim_right - miller_w
    mirror = db.Trans(db.Trans.M90, 0, 0)
    place = db.Trans(mim_left, mim_bottom)
    for name, trans in (("xcc1", place), ("xcc2", mirror * place)):
        top.insert(db.CellInstArray(capacitor.cell.cell_index(), trans))
    for trans, (top_net, bottom_net) in ((db.Trans(), MIM["xcc1"]), (mirror, MIM["xcc2"])):
        plate = capacitor.pins["bottom"].box.transformed(place)
        wiring.note(lay.MET3, bottom_net, plate.transformed(trans))
        wiring.note(lay.MET4, top_net, capacitor.pins["top"].box.transformed(place).transformed(trans))

        # bottom plate on the outp track, top plate over to the zp pad
        left, right = nmos_segments["outp"][0]
        track = db.Box(mim_right, outp_bottom, right, outp_top).transformed(trans)
        wiring.put(lay.MET3, bottom_net, track.left, track.bottom, track.right, track.top)
        via = trans * db.Point(zp_x - ZP_VIA, (zp_bottom + zp_top) // 2)
        strap = db.Box(mim_right - JUMPER, zp_bottom, zp_x - ZP_VIA + JUMPER // 2, zp_top).transformed(trans)
        riser = db.Box(mim_right - JUMPER, min(zp_bottom, mim_top - JUMPER), mim_right, zp_top).transformed(trans)
        for box in (strap, riser):
            wiring.put(lay.MET4, top_net, box.left, box.bottom, box.right, box.top)
        wiring.via3(via.x, via.y)

    # ports
    label(top, lay.MET1, db.Box(strips["vdd"].left, strips["vdd"].bottom, strips["vdd"].left + 400, strips["vdd"].top),
          "vdd")
    label(top, lay.MET1, db.Box(strips["vss"].left, strips["vss"].bottom, strips["vss"].left + 400, strips["vss"].top),
          "vss")
    for net in ("ibias", "vcm"):
        bottom, top_y = tracks["pmos", net]
        left = pmos_segments[net][0][0]
        label(top, lay.MET3, db.Box(left, bottom, left + 400, top_y), net)
    for net, trans in (("outp", db.Trans()), ("outn", mirror)):
        box = db.Box(mim_right, outp_bottom, mim_right + 400, outp_top).transformed(trans)
        label(top, lay.MET3, box, net)

    wiring.check()

    # lower left corner on the origin
    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    layout.write(path)
