import copy
import math

import klayout.db as db
import pytest

from jolif.layout.guard_rings import check
from jolif.layout import layers as lay
from jolif.layout.opamp1 import (
    CELL, MIM_CLEAR, MOS, PORTS, RING_GAP, Row, Wiring, draw_opamp1, free_x, pack, spans, strip_spots,
)
from jolif.layout.primitives import LayoutError, draw_mim_m3_1
from drawn import flat, off_grid, read

# the sizing of the schematic ifsdm_opamp1 as drawn and signed off
FIRST = {
    "devices": {
        "xmb": {"w": 7.41, "l": 1.0, "nf": 1},
        "xm0": {"w": 38.2, "l": 1.0, "nf": 4},
        "xm1": {"w": 240.25, "l": 2.0, "nf": 25},
        "xm2": {"w": 240.25, "l": 2.0, "nf": 25},
        "xm3": {"w": 9.25, "l": 4.0, "nf": 1},
        "xm4": {"w": 9.25, "l": 4.0, "nf": 1},
        "xm5": {"w": 38.82, "l": 1.0, "nf": 4},
        "xm6": {"w": 38.82, "l": 1.0, "nf": 4},
        "xm7": {"w": 93.35, "l": 1.0, "nf": 10},
        "xm8": {"w": 93.35, "l": 1.0, "nf": 10},
        "xm9": {"w": 7.41, "l": 1.0, "nf": 1},
        "xm10": {"w": 7.41, "l": 1.0, "nf": 1},
        "xm11": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm12": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm13": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm14": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm15": {"w": 3.59, "l": 4.0, "nf": 1},
        "xmz1": {"w": 1.485, "l": 0.5, "nf": 1},
        "xmz2": {"w": 1.485, "l": 0.5, "nf": 1},
    },
    "miller": {"w": 19.51, "l": 19.51},
}


def scaled(sizes, factor):
    """Every w and the capacitor side times factor, fingers and side floored to the 5 nm grid."""
    result = copy.deepcopy(sizes)
    for device in result["devices"].values():
        finger = math.floor(round(device["w"] / device["nf"] * factor * 1000, 6) / 5) * 5
        device["w"] = finger * device["nf"] / 1000
    side = math.floor(round(sizes["miller"]["w"] * factor * 1000, 6) / 5) * 5 / 1000
    result["miller"] = {"w": side, "l": side}
    return result


SECOND = scaled(FIRST, 0.7)

# drawn by draw_opamp1 off the mirror axis or across it
UNPAIRED = ("xmb", "xm0", "xm15")


@pytest.fixture(scope="module", params=[FIRST, SECOND], ids=["first", "second"])
def sizing(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("opamp1") / f"{CELL}.gds"
    draw_opamp1(request.param, str(path))
    return path, request.param


@pytest.fixture(scope="module")
def drawn(sizing):
    return sizing[0]


@pytest.fixture(scope="module")
def opamp(drawn):
    return read(drawn)


def test_top_cell_name(opamp):
    layout, top = opamp
    assert top.name == "ifsdm_opamp1"
    assert layout.top_cells() == [top]


def test_second_sizes_are_smaller_and_on_grid():
    assert SECOND["devices"]["xm1"]["w"] == pytest.approx(168.125)
    assert SECOND["miller"]["w"] == pytest.approx(13.655)
    for name, device in SECOND["devices"].items():
        finger = round(device["w"] / device["nf"] * 1000, 6)
        assert finger % 5 == 0, name
        assert device["w"] < FIRST["devices"][name]["w"]


def test_every_shape_on_grid(opamp):
    layout, top = opamp
    assert not off_grid(layout)


def test_every_port_labelled_once_on_metal(opamp):
    layout, top = opamp
    found = []
    for metal, (text_layer, pin_layer) in lay.LABEL_LAYERS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        metals = flat(layout, top, metal)
        pins = flat(layout, top, pin_layer)
        assert (pins - metals).is_empty()
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (probe & metals).is_empty(), shape.text.string
            assert not (probe & pins).is_empty(), shape.text.string
            assert metal in (lay.MET1, lay.MET2, lay.MET3)
            found.append(shape.text.string)
    assert sorted(found) == sorted(PORTS)


def test_labels_only_in_top_cell(opamp):
    layout, top = opamp
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for text_layer, pin_layer in lay.LABEL_LAYERS.values():
            index = layout.find_layer(*text_layer)
            assert index is None or cell.shapes(index).is_empty(), cell.name


def test_every_device_in_its_own_ring(drawn):
    results = check(drawn, "ifsdm_opamp1", each=True)
    assert len(results) == len(MOS)
    assert all(result.passed for result in results), [result.line() for result in results if not result.passed]


def test_input_pair_rings_found_in_their_subcells(drawn):
    results = check(drawn, "ifsdm_opamp1", subcells=("ifsdm_opamp1_xm1", "ifsdm_opamp1_xm2"), each=True)
    assert len(results) == 2
    assert all(result.passed for result in results)


def instance_boxes(layout, top, names):
    boxes = db.Region()
    for instance in top.each_inst():
        if instance.cell.name.removeprefix("ifsdm_opamp1_") in names:
            boxes.insert(instance.bbox())
    return boxes


def test_device_layers_mirror_symmetric(opamp):
    layout, top = opamp
    box = top.bbox()
    mirror = db.Trans(db.Trans.M90, box.left + box.right, 0)
    # the implant filling the ring gaps beside xmb has no mirror image
    apart = instance_boxes(layout, top, UNPAIRED).sized(RING_GAP)
    apart = (apart + apart.transformed(mirror)).merged()
    for layer in (lay.DIFF, lay.POLY, lay.TAP, lay.NWELL, lay.HVI, lay.NSDM, lay.PSDM, lay.CAPM, lay.VIA3):
        region = flat(layout, top, layer) - apart
        assert not region.is_empty(), layer
        assert (region ^ region.transformed(mirror)).is_empty(), layer


def test_unpaired_devices_centred_on_axis(opamp):
    layout, top = opamp
    box = top.bbox()
    mirror = db.Trans(db.Trans.M90, box.left + box.right, 0)
    for name in ("xm0", "xm15"):
        around = instance_boxes(layout, top, (name,))
        for layer in (lay.DIFF, lay.POLY):
            region = flat(layout, top, layer) & around
            assert (region ^ region.transformed(mirror)).is_empty(), (name, layer)


def test_pairs_sit_on_mirror_images(opamp):
    layout, top = opamp
    box = top.bbox()
    axis = box.left + box.right
    places = {instance.cell.name.removeprefix("ifsdm_opamp1_"): instance.bbox() for instance in top.each_inst()
              if instance.cell.name != "ifsdm_opamp1_cc"}
    for left, right in (("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"), ("xm7", "xm8"), ("xm9", "xm10"),
                        ("xm11", "xm13"), ("xm12", "xm14"), ("xmz1", "xmz2")):
        assert places[left].transformed(db.Trans(db.Trans.M90, axis, 0)) == places[right]
        assert places[left].center().x < axis / 2
    capacitors = sorted(instance.bbox().left for instance in top.each_inst() if instance.cell.name == "ifsdm_opamp1_cc")
    assert len(capacitors) == 2


def test_input_pair_close_together(opamp):
    layout, top = opamp
    places = {instance.cell.name: instance.bbox() for instance in top.each_inst()}
    gap = places["ifsdm_opamp1_xm2"].left - places["ifsdm_opamp1_xm1"].right
    assert gap < 2000


def test_two_capacitors_of_the_sized_side(opamp, sizing):
    layout, top = opamp
    sizes = sizing[1]
    side = round(sizes["miller"]["w"] * 1000)
    plates = list(flat(layout, top, lay.CAPM).each())
    assert len(plates) == 2
    for plate in plates:
        assert (plate.bbox().width(), plate.bbox().height()) == (side, side)


def test_both_sizings_draw_and_the_smaller_is_smaller(tmp_path):
    areas = []
    for sizes in (FIRST, SECOND):
        path = tmp_path / "opamp.gds"
        draw_opamp1(sizes, str(path))
        layout, top = read(path)
        areas.append(top.bbox().area())
    assert areas[1] < areas[0]


@pytest.mark.parametrize("missing", ["xm5", "xmz2", "xmb"])
def test_missing_device_names_itself(tmp_path, missing):
    sizes = copy.deepcopy(FIRST)
    del sizes["devices"][missing]
    with pytest.raises(LayoutError, match=f"devices.{missing}$"):
        draw_opamp1(sizes, str(tmp_path / "bad.gds"))
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("device, key", [("xm7", "nf"), ("xm1", "w"), ("xm15", "l")])
def test_missing_size_names_itself(tmp_path, device, key):
    sizes = copy.deepcopy(FIRST)
    del sizes["devices"][device][key]
    with pytest.raises(LayoutError, match=f"devices.{device}.{key}"):
        draw_opamp1(sizes, str(tmp_path / "bad.gds"))


@pytest.mark.parametrize("key", ["devices", "miller"])
def test_missing_table_names_itself(tmp_path, key):
    sizes = copy.deepcopy(FIRST)
    del sizes[key]
    with pytest.raises(LayoutError, match=key):
        draw_opamp1(sizes, str(tmp_path / "bad.gds"))


@pytest.mark.parametrize("device, key, value, text", [
    ("xm7", "w", 93.351, "devices.xm7: w="),
    ("xm3", "l", 0.45, "devices.xm3: l="),
    ("xm9", "nf", 0, "devices.xm9: nf="),
    ("xm1", "w", "wide", "devices.xm1: w "),
])
def test_bad_size_names_its_device(tmp_path, device, key, value, text):
    sizes = copy.deepcopy(FIRST)
    sizes["devices"][device][key] = value
    with pytest.raises(LayoutError, match=text):
        draw_opamp1(sizes, str(tmp_path / "bad.gds"))


@pytest.mark.parametrize("changed, partner", [("xm8", "xm7"), ("xm7", "xm7")])
def test_unequal_mirror_pair_stops(tmp_path, changed, partner):
    sizes = copy.deepcopy(FIRST)
    sizes["devices"][changed]["w"] = 90.0
    with pytest.raises(LayoutError, match=f"mirror image {partner}"):
        draw_opamp1(sizes, str(tmp_path / "bad.gds"))


def test_small_capacitor_below_kit_side_stops(tmp_path):
    sizes = copy.deepcopy(FIRST)
    sizes["miller"] = {"w": 1.995, "l": 19.51}
    with pytest.raises(LayoutError, match="miller: w=1.995"):
        draw_opamp1(sizes, str(tmp_path / "bad.gds"))


# MiM primitive

def mim(w, l):
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    device = draw_mim_m3_1(layout, "cap", w, l)
    return layout, device


def own(layout, device, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(device.cell.shapes(index))


MIM_SIZES = [(2.0, 2.0), (19.51, 19.51), (13.655, 13.655), (5.005, 8.0), (30.0, 2.5)]


@pytest.mark.parametrize("w, l", MIM_SIZES)
def test_mim_on_grid(w, l):
    layout, device = mim(w, l)
    assert not off_grid(layout)


@pytest.mark.parametrize("w, l", MIM_SIZES)
def test_mim_plates_as_drawn(w, l):
    layout, device = mim(w, l)
    capm = own(layout, device, lay.CAPM).merged()
    assert capm.count() == 1
    top = capm.bbox()
    assert (top.width(), top.height()) == (round(w * 1000), round(l * 1000))
    assert own(layout, device, lay.MET3).merged().bbox() == top.enlarged(140, 140)
    assert own(layout, device, lay.MET4).merged().bbox() == top
    assert device.pins["top"].layer == lay.MET4
    assert device.pins["top"].box == top
    assert device.pins["bottom"].layer == lay.MET3
    assert device.pins["bottom"].box == top.enlarged(140, 140)


@pytest.mark.parametrize("w, l", MIM_SIZES)
def test_mim_via_enclosures_as_drawn(w, l):
    layout, device = mim(w, l)
    vias = own(layout, device, lay.VIA3)
    capm = own(layout, device, lay.CAPM)
    metal4 = own(layout, device, lay.MET4)
    assert vias.count() >= 1
    assert {(via.bbox().width(), via.bbox().height()) for via in vias.each()} == {(200, 200)}
    assert (vias.sized(140) - capm).is_empty()
    assert (vias.sized(65) - metal4).is_empty()
    assert vias.space_check(200).is_empty()

    # the array fills the plate, so that no further row or column would fit
    outer, array = capm.bbox(), vias.bbox()
    for low, high in ((array.left - outer.left, outer.right - array.right),
                      (array.bottom - outer.bottom, outer.top - array.top)):
        assert min(low, high) >= 140
        assert low + high < 2 * 140 + 400


@pytest.mark.parametrize("w, l, name", [(1.995, 2.0, "w=1.995"), (2.0, 1.995, "l=1.995"), (1.0, 30.0, "w=1.0"),
                                        (0.5, 0.5, "w=0.5")])
def test_mim_below_kit_side_stops(w, l, name):
    layout = db.Layout()
    with pytest.raises(LayoutError, match=f"{name} um is below the 2 um side"):
        draw_mim_m3_1(layout, "cap", w, l)
    assert layout.cells() == 0


@pytest.mark.parametrize("w, l, name", [("wide", 2.0, "w "), (2.0, None, "l "), (2.0025, 3.0, "w=")])
def test_mim_garbled_side_stops(w, l, name):
    with pytest.raises(LayoutError, match=name):
        draw_mim_m3_1(db.Layout(), "cap", w, l)


def test_mim_least_side_draws():
    layout, device = mim(2.0, 2.0)
    assert own(layout, device, lay.VIA3).count() == 16


# wiring check of the top cell

def wiring():
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    checked = Wiring(layout.create_cell("top"))
    checked.layout = layout
    return checked


@pytest.mark.parametrize("layer, space", [(lay.MET1, 140), (lay.MET2, 140), (lay.MET3, 300), (lay.MET4, 300)])
@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_wiring_spacing_limit(layer, space, first, second):
    passing = wiring()
    passing.put(layer, first, 0, 0, 1000, 400)
    passing.put(layer, second, 1000 + space, 0, 2000, 400)
    passing.check()

    failing = wiring()
    failing.put(layer, first, 0, 0, 1000, 400)
    failing.put(layer, second, 1000 + space - 5, 0, 2000, 400)
    with pytest.raises(LayoutError, match="a and b come too close"):
        failing.check()


def test_wiring_short_stops_and_same_net_passes():
    short = wiring()
    short.put(lay.MET3, "xn", 0, 0, 1000, 400)
    short.put(lay.MET3, "xp", 500, 0, 2000, 400)
    with pytest.raises(LayoutError, match="xn and xp"):
        short.check()

    joined = wiring()
    joined.put(lay.MET3, "xn", 0, 0, 1000, 400)
    joined.put(lay.MET3, "xn", 500, 0, 2000, 400)
    joined.check()


def test_wiring_on_an_unchecked_layer_stops():
    with pytest.raises(LayoutError, match="no wiring is checked on layer 67/20"):
        wiring().put(lay.LI1, "xn", 0, 0, 1000, 400)


def plate_wiring(net, box):
    checked = wiring()
    capm = db.Box(0, 0, 10000, 10000)
    plate = capm.enlarged(140, 140)
    checked.note(lay.MET3, "outp", plate)
    checked.plates.append((capm, plate, "outp"))
    checked.put(lay.MET3, net, *box)
    return checked


@pytest.mark.parametrize("net", ["xn", "outp"])
def test_wiring_mim_clearance_limit(net):
    plate_wiring(net, (10000 + MIM_CLEAR, 2000, 12000, 2400)).check()
    plate_wiring(net, (2000, 10000 + MIM_CLEAR, 3000, 10000 + MIM_CLEAR + 400)).check()
    with pytest.raises(LayoutError, match=f"{net} comes within 1.34 um of the capm of outp"):
        plate_wiring(net, (10000 + MIM_CLEAR - 5, 2000, 12000, 2400)).check()


def test_wiring_bottom_plate_track_runs_into_plate():
    plate_wiring("outp", (10000, 2000, 12000, 2400)).check()
    with pytest.raises(LayoutError, match="outp and xn come too close"):
        plate_wiring("xn", (10000, 2000, 12000, 2400)).check()


# track planning

def test_spans_split_only_named_nets_off_axis():
    attachments = [("vss", -5000), ("vss", -3000), ("vss", 3000), ("vss", 5000)]
    assert spans(attachments, {"vss"}) == {"vss": [(-5200, -2800), (2800, 5200)]}
    assert spans(attachments, set()) == {"vss": [(-5200, 5200)]}
    across = attachments + [("vss", 0)]
    assert spans(across, {"vss"}) == {"vss": [(-5200, 5200)]}


def test_spans_stretch_short_segments():
    assert spans([("zp", 1000)], set()) == {"zp": [(645, 1355)]}


def test_pack_shares_levels_only_when_clear():
    segments = {"a": [(0, 1000)], "b": [(1300, 2000)], "c": [(1295, 2000)]}
    levels, count = pack(("a", "b"), segments)
    assert levels == {"a": 0, "b": 0} and count == 1
    levels, count = pack(("a", "c"), segments)
    assert levels == {"a": 0, "c": 1} and count == 2
    levels, count = pack(("c", "a"), segments)
    assert levels == {"c": 0, "a": 1} and count == 2


def test_pack_keeps_floor():
    segments = {"a": [(0, 1000)], "b": [(5000, 6000)]}
    levels, count = pack(("a", "b"), segments, {"b": ("a",)})
    assert levels == {"a": 0, "b": 1}


def test_free_x_keeps_jumper_pitch():
    assert free_x(1000, [0], lambda x: True) == 1000
    assert free_x(650, [0], lambda x: True) == 700
    assert free_x(-650, [0], lambda x: True) == -700
    with pytest.raises(LayoutError, match="no room"):
        free_x(1000, [1000], lambda x: x == 1000)


@pytest.mark.parametrize("centre, clear", [(-3040, True), (-3045, False)])
def test_strip_spots_clear_risers_and_their_mirror_images(centre, clear):
    row = Row(rings={"a": db.Box(-10000, 0, 10000, 5000)})
    riser = db.Box(centre - 160, 5000, centre + 160, 5320)
    spots = strip_spots(row, [("a", "drain", "xn", riser)])

    # riser half width, met2 spacing and half the met2 pad: 160 + 140 + 185 nm
    assert (-3525 in spots) == clear
    assert (3525 in spots) == clear
    assert all(abs(abs(x) - abs(centre)) >= 485 for x in spots)
    assert spots and all(-9675 <= x <= 9675 for x in spots)
