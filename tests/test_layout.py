import klayout.db as db
import pytest

from jolif.geometry import LayoutError, pfet_junctions
from jolif.layout import layers as lay
from jolif.layout.mixer import PORTS, draw_mixer
from jolif.layout.primitives import (
    draw_nfet_g5v0d10v5,
    draw_pfet_g5v0d10v5,
    draw_res_xhigh_po,
    extracted_length,
    leg_length,
)
from drawn import flat, off_grid, read

FIRST = {"switch": {"w": 10.0, "l": 0.5, "nf": 2}, "resistor": {"w": 1.41, "l": 35.0, "bends": 1}}
SECOND = {"switch": {"w": 24.0, "l": 0.5, "nf": 4}, "resistor": {"w": 1.41, "l": 60.0, "bends": 3}}
NARROW = {"switch": {"w": 4.0, "l": 0.6, "nf": 1}, "resistor": {"w": 0.35, "l": 12.0, "bends": 0}}
WIDE = {"switch": {"w": 40.0, "l": 0.5, "nf": 8}, "resistor": {"w": 5.73, "l": 100.0, "bends": 2}}


def sizes_with(part, key, value):
    sizes = {name: dict(table) for name, table in FIRST.items()}
    sizes[part][key] = value
    return sizes


def closed_rings(region):
    """Pieces of region that are exactly one closed loop (one polygon with one hole)."""
    return [polygon for polygon in region.merged().each() if polygon.holes() == 1]


@pytest.fixture(scope="module", params=[FIRST, SECOND, NARROW, WIDE], ids=["first", "second", "narrow", "wide"])
def mixer(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("mixer") / "ifsdm_mixer.gds"
    draw_mixer(request.param, str(path))
    return read(path)


def test_top_cell_name(mixer):
    layout, top = mixer
    assert top.name == "ifsdm_mixer"


def test_every_shape_on_grid(mixer):
    layout, top = mixer
    assert not off_grid(layout)


def test_each_switch_has_one_closed_ring(mixer):
    layout, top = mixer
    rings = closed_rings(flat(layout, top, lay.TAP))
    diffs = flat(layout, top, lay.DIFF)
    assert len(rings) == 4 == diffs.count()
    for ring in rings:
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        assert diffs.inside(hole).count() == 1


def test_ring_layers_close_in_switch_cell(mixer):
    layout, top = mixer
    cell = layout.cell("ifsdm_mixer_switch")
    for layer in (lay.TAP, lay.LI1, lay.MET1):
        region = db.Region(cell.begin_shapes_rec(layout.find_layer(*layer))).merged()
        assert len(closed_rings(region)) == 1, layer


def test_every_port_labelled_on_metal(mixer):
    layout, top = mixer
    metal = flat(layout, top, lay.MET1)
    pins = flat(layout, top, lay.MET1_PIN)
    texts = {}
    for shape in top.shapes(layout.find_layer(*lay.MET1_LABEL)).each():
        texts[shape.text.string] = shape.text.trans.disp
    assert set(texts) == set(PORTS)
    for name, point in texts.items():
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & metal).is_empty(), name
        assert not (probe & pins).is_empty(), name
    assert (pins - metal).is_empty()


def test_labels_only_in_top_cell(mixer):
    layout, top = mixer
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for text, pin in lay.LABEL_LAYERS.values():
            index = layout.find_layer(*text)
            assert index is None or cell.shapes(index).is_empty()


def test_device_layers_mirror_symmetric(mixer):
    layout, top = mixer
    width = top.bbox().right + top.bbox().left
    mirror = db.Trans(db.Trans.M90, width, 0)
    for layer in (lay.DIFF, lay.POLY, lay.TAP, lay.POLY_RES, lay.URPM):
        region = flat(layout, top, layer)
        assert (region ^ region.transformed(mirror)).is_empty(), layer


def test_resistors_apart_from_each_other_and_switches(mixer):
    layout, top = mixer
    bodies = list(flat(layout, top, lay.URPM).each())
    assert len(bodies) == 2
    assert (db.Region(bodies[0]) & db.Region(bodies[1])).is_empty()
    wells = flat(layout, top, lay.HVI)
    for body in bodies:
        assert db.Region(body).separation_check(wells, 500).count() == 0
        assert (db.Region(body) & wells).is_empty()


def test_cell_width_follows_wider_of_row_and_resistors(tmp_path):
    widths = {}
    for name, sizes in (("narrow", NARROW), ("wide", WIDE)):
        draw_mixer(sizes, str(tmp_path / f"{name}.gds"))
        layout, top = read(tmp_path / f"{name}.gds")
        row = flat(layout, top, lay.TAP).bbox().width()
        pair = flat(layout, top, lay.URPM).bbox().width()
        track = max(polygon.bbox().width() for polygon in flat(layout, top, lay.MET1).each()
                    if polygon.bbox().left == 0)
        widths[name] = (row, pair)
        assert track == max(row, pair) + (-max(row, pair) % 10)
    assert widths["narrow"][0] > widths["narrow"][1]
    assert widths["wide"][1] > widths["wide"][0]


def test_closed_ring_check_refuses_gap_and_missing_ring():
    ring = db.Region(db.Box(0, 0, 1000, 1000)) - db.Region(db.Box(290, 290, 710, 710))
    assert len(closed_rings(ring)) == 1
    gapped = ring - db.Region(db.Box(400, 0, 600, 290))
    assert closed_rings(gapped) == []
    assert closed_rings(db.Region(db.Box(0, 0, 1000, 290))) == []
    assert closed_rings(db.Region()) == []


@pytest.mark.parametrize("w, l, nf", [(10.0, 0.5, 2), (24.0, 0.5, 4), (0.42, 0.5, 1), (40.0, 1.0, 8), (4.005, 0.505, 1)])
def test_nfet_fingers_add_up(w, l, nf):
    layout = db.Layout()
    device = draw_nfet_g5v0d10v5(layout, "switch", w, l, nf)
    diff = db.Region(device.cell.shapes(layout.layer(*lay.DIFF)))
    poly = db.Region(device.cell.shapes(layout.layer(*lay.POLY)))
    gates = list((diff & poly).merged().each())
    assert len(gates) == nf
    assert {gate.bbox().width() for gate in gates} == {round(l * 1000)}
    assert sum(gate.bbox().height() for gate in gates) == round(w * 1000)
    assert set(device.pins) == {"gate", "source", "drain", "body"}


@pytest.mark.parametrize("w, l, bends", [(1.41, 35.0, 1), (1.41, 60.0, 3), (0.35, 12.0, 0), (5.73, 100.0, 2)])
def test_resistor_is_one_body(w, l, bends):
    layout = db.Layout()
    device = draw_res_xhigh_po(layout, "res", w, l, bends)
    body = db.Region(device.cell.shapes(layout.layer(*lay.POLY_RES))).merged()
    poly = db.Region(device.cell.shapes(layout.layer(*lay.POLY))).merged()
    assert body.count() == 1
    assert poly.count() == 1
    assert set(device.pins) == {"r0", "r1"}


# lengths Magic 8.3 extracted from drawn bodies (um)
MAGIC_LENGTHS = [
    (1410, 10000, 1, 500, 21.91),
    (350, 20000, 4, 500, 103.4),
    (5730, 10000, 3, 500, 58.69),
    (690, 7005, 3, 1000, 33.09),
    (2850, 15000, 2, 210, 51.12),
    (1410, 10000, 0, 500, 10.0),
]


@pytest.mark.parametrize("width, leg, bends, gap, length", MAGIC_LENGTHS)
def test_bend_bookkeeping_matches_magic(width, leg, bends, gap, length):
    assert extracted_length(width, leg, bends, gap) / 1000 == pytest.approx(length, abs=1e-9)
    assert leg_length(width, round(length * 1000), bends, gap) == leg


@pytest.mark.parametrize("width", [350, 690, 1410, 2850, 5730])
@pytest.mark.parametrize("bends", [0, 1, 2, 3, 5])
@pytest.mark.parametrize("length", [40000, 73335, 100000])
def test_bookkeeping_within_one_percent(width, bends, length):
    leg = leg_length(width, length, bends)
    assert leg > 0
    assert leg % 5 == 0
    assert abs(extracted_length(width, leg, bends) - length) <= 0.01 * length


@pytest.mark.parametrize("part, key, value, name", [
    ("switch", "l", 0.5003, "l="),
    ("switch", "l", 0.495, "l="),
    ("switch", "w", 10.002, "w="),
    ("switch", "nf", 0, "nf="),
    ("switch", "nf", -1, "nf="),
    ("switch", "nf", 2.0, "nf"),
    ("switch", "nf", 3, "w="),
    ("resistor", "w", 1.42, "w="),
    ("resistor", "w", 1.0, "w="),
    ("resistor", "w", "wide", "w "),
    ("resistor", "l", 35.0001, "l="),
    ("resistor", "l", 2.0, "l="),
    ("resistor", "bends", -1, "bends"),
    ("resistor", "bends", 1.5, "bends"),
])
def test_bad_parameter_names_itself(tmp_path, part, key, value, name):
    sizes = sizes_with(part, key, value)
    with pytest.raises(LayoutError, match=name):
        draw_mixer(sizes, str(tmp_path / "bad.gds"))
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("missing", ["switch", "resistor"])
def test_missing_part_is_named(tmp_path, missing):
    sizes = {name: table for name, table in FIRST.items() if name != missing}
    with pytest.raises(LayoutError, match=missing):
        draw_mixer(sizes, str(tmp_path / "bad.gds"))


@pytest.mark.parametrize("part, key", [("switch", "nf"), ("resistor", "bends")])
def test_missing_size_is_named(tmp_path, part, key):
    sizes = sizes_with(part, key, None)
    del sizes[part][key]
    with pytest.raises(LayoutError, match=f"{part}.{key}"):
        draw_mixer(sizes, str(tmp_path / "bad.gds"))


@pytest.mark.parametrize("part, key, value", [
    ("switch", "l", 0.5),
    ("switch", "nf", 1),
    ("resistor", "w", 0.35),
    ("resistor", "bends", 0),
])
def test_limit_values_draw(tmp_path, part, key, value):
    draw_mixer(sizes_with(part, key, value), str(tmp_path / "edge.gds"))
    assert (tmp_path / "edge.gds").exists()


def test_narrowest_finger_draws_and_next_below_stops(tmp_path):
    layout = db.Layout()
    draw_nfet_g5v0d10v5(layout, "edge", 0.42, 0.5, 1)
    with pytest.raises(LayoutError, match="w="):
        draw_nfet_g5v0d10v5(layout, "below", 0.415, 0.5, 1)


def test_gap_limit():
    layout = db.Layout()
    draw_res_xhigh_po(layout, "edge", 1.41, 35.0, 1, gap=0.21)
    with pytest.raises(LayoutError, match="gap="):
        draw_res_xhigh_po(layout, "below", 1.41, 35.0, 1, gap=0.205)


PFETS = [(4.0, 0.5, 1), (12.0, 1.0, 3), (0.42, 0.5, 1), (10.0, 0.5, 2), (40.0, 1.0, 8), (4.005, 0.505, 1)]


@pytest.fixture(scope="module", params=PFETS, ids=[f"w{w}_l{l}_nf{nf}" for w, l, nf in PFETS])
def pfet(request):
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    device = draw_pfet_g5v0d10v5(layout, "load", *request.param)
    return layout, device, request.param


def own(layout, device, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(device.cell.shapes(index)).merged()


def test_pfet_every_shape_on_grid(pfet):
    layout, device, sizes = pfet
    assert not off_grid(layout)


def test_pfet_fingers_add_up(pfet):
    layout, device, (w, l, nf) = pfet
    gates = list((own(layout, device, lay.DIFF) & own(layout, device, lay.POLY)).merged().each())
    assert len(gates) == nf
    assert {gate.bbox().width() for gate in gates} == {round(l * 1000)}
    assert sum(gate.bbox().height() for gate in gates) == round(w * 1000)
    assert set(device.pins) == {"gate", "source", "drain", "body"}


def test_pfet_ring_closed_round_diffusion(pfet):
    layout, device, sizes = pfet
    diffusion = own(layout, device, lay.DIFF)
    assert diffusion.count() == 1
    for layer in (lay.TAP, lay.MET1, lay.LI1, lay.NSDM):
        rings = closed_rings(own(layout, device, layer))
        assert len(rings) == 1, layer
        hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
        assert (diffusion - hole).is_empty(), layer


def test_pfet_well_encloses_ring(pfet):
    layout, device, sizes = pfet
    well = own(layout, device, lay.NWELL)
    tap = own(layout, device, lay.TAP)
    assert well.count() == 1
    assert (tap.sized(330) - well).is_empty()
    assert not (tap.sized(335) - well).is_empty()
    assert (well - own(layout, device, lay.HVI)).is_empty()
    assert own(layout, device, lay.HVNTM).is_empty()


def test_pfet_implants_by_type(pfet):
    layout, device, sizes = pfet
    diffusion = own(layout, device, lay.DIFF)
    tap = own(layout, device, lay.TAP)
    pplus = own(layout, device, lay.PSDM)
    nplus = own(layout, device, lay.NSDM)
    assert (diffusion - pplus).is_empty()
    assert (tap - nplus).is_empty()
    assert (pplus & nplus).is_empty()


def test_pfet_pins_leave_ring_upwards(pfet):
    layout, device, sizes = pfet
    ring = own(layout, device, lay.TAP).bbox()
    for terminal in ("gate", "source", "drain"):
        pin = device.pins[terminal]
        assert pin.layer == lay.MET2
        assert pin.box.bottom >= ring.top, terminal
    body = device.pins["body"]
    assert body.layer == lay.MET1
    assert (db.Region(body.box) - own(layout, device, lay.MET1)).is_empty()


@pytest.mark.parametrize("w, l, nf", [(4.0, 0.5, 1), (12.0, 1.0, 3), (10.0, 0.5, 2)])
def test_pfet_shares_nfet_fingers(w, l, nf):
    layout = db.Layout()
    pmos = draw_pfet_g5v0d10v5(layout, "p", w, l, nf)
    nmos = draw_nfet_g5v0d10v5(layout, "n", w, l, nf)
    for layer in (lay.DIFF, lay.POLY, lay.LICON1, lay.LI1, lay.MCON, lay.MET1, lay.VIA, lay.MET2):
        index = layout.layer(*layer)
        assert (db.Region(pmos.cell.shapes(index)) ^ db.Region(nmos.cell.shapes(index))).is_empty(), layer
    assert pmos.pins == nmos.pins


@pytest.mark.parametrize("w, l, nf, name", [
    (4.0, 0.5003, 1, "l="),
    (4.0, 0.495, 1, "l=.*pfet_g5v0d10v5"),
    (10.002, 0.5, 1, "w="),
    (10.0, 0.5, 0, "nf="),
    (10.0, 0.5, -1, "nf="),
    (10.0, 0.5, 2.0, "nf"),
    (10.0, 0.5, 3, "w="),
    ("wide", 0.5, 1, "w "),
    (None, 0.5, 1, "w "),
    (4.0, float("nan"), 1, "l "),
])
def test_pfet_bad_parameter_names_itself(w, l, nf, name):
    layout = db.Layout()
    with pytest.raises(LayoutError, match=name):
        draw_pfet_g5v0d10v5(layout, "bad", w, l, nf)
    assert layout.cells() == 0


@pytest.mark.parametrize("edge, below, nf", [(0.42, 0.415, 1), (0.84, 0.83, 2)])
def test_pfet_narrowest_finger_draws_and_next_below_stops(edge, below, nf):
    layout = db.Layout()
    draw_pfet_g5v0d10v5(layout, "edge", edge, 0.5, nf)
    with pytest.raises(LayoutError, match="w="):
        draw_pfet_g5v0d10v5(layout, "below", below, 0.5, nf)


# drain and source diffusion Magic 8.3 extracted from drawn pfets, summed over fingers (um2, um)
MAGIC_PFET_JUNCTIONS = [
    (4.0, 1, 1.16, 8.58, 1.16, 8.58),
    (12.0, 3, 2.32, 17.16, 2.32, 17.16),
    (0.42, 1, 0.1218, 1.42, 0.1218, 1.42),
    (10.0, 2, 1.45, 10.58, 2.9, 21.16),
]


@pytest.mark.parametrize("w, nf, ad, pd, area_source, ps", MAGIC_PFET_JUNCTIONS)
def test_pfet_junctions_match_magic(w, nf, ad, pd, area_source, ps):
    junctions = pfet_junctions(w, nf)
    assert junctions == pytest.approx({"ad": ad, "pd": pd, "as": area_source, "ps": ps}, abs=1e-9)
