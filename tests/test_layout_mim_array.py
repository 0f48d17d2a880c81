import klayout.db as db
import pytest

from jolif import kit, ngspice
from jolif.geometry import (
    LayoutError,
    mim_array_lines,
    mim_array_pattern,
    mim_array_ring,
    mim_array_sizes,
    mim_capacitance,
)
from jolif.layout import layers as lay
from jolif.layout.primitives import ARRAY_CHANNEL, MIM_ARRAY_GAP, draw_mim_array
from drawn import flat, off_grid, read
from signs import SIGNS

# c1 of the loop's sizing, per side
FIRST_INTEGRATOR_F = 8.19364618e-12

NETS = {"a_top": "zp", "a_bottom": "outp", "b_top": "zn", "b_bottom": "outn", "dummy": "vss"}

# side (um), columns, rows: the design's first integrator, the least unit and a wide array
ARRAYS = [(11.165, 8, 8), (2.0, 2, 2), (5.005, 6, 2)]


@pytest.fixture(scope="module", params=ARRAYS, ids=["first_integrator", "least", "wide"])
def array(request, tmp_path_factory):
    side, columns, rows = request.param
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    drawn = draw_mim_array(layout, "mim_array", side, columns, rows)
    path = tmp_path_factory.mktemp("mim_array") / "mim_array.gds"
    layout.write(str(path))
    return request.param, drawn, path


def nets_of(path):
    """Flattened layout and the net probe of its plates: capm joins met4 through via3, met3 through via3 off capm."""
    layout, top = read(path)
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    capm, via3, met3, met4 = (extractor.make_layer(layout.layer(*layer), name) for layer, name in
                              ((lay.CAPM, "capm"), (lay.VIA3, "via3"), (lay.MET3, "met3"), (lay.MET4, "met4")))
    contact, cut = via3 & capm, via3 - capm
    extractor.register(contact, "contact")
    extractor.register(cut, "cut")
    for region in (capm, met3, met4, contact, cut):
        extractor.connect(region)
    for one, other in ((capm, contact), (contact, met4), (met3, cut), (cut, met4)):
        extractor.connect(one, other)
    extractor.extract_netlist()
    layers = {lay.CAPM: capm, lay.MET3: met3, lay.MET4: met4}

    def probe(layer, point):
        net = extractor.probe_net(layers[layer], point)
        assert net is not None, f"nothing on {layer} at {point}"
        return net.cluster_id

    return layout, top, probe


def total(boxes):
    typical = kit.corner("tt")
    return sum(mim_capacitance(typical, box.width() / 1000, box.height() / 1000) for box in boxes)


# units and pattern

def test_unit_count_and_positions(array):
    (side, columns, rows), drawn, path = array
    layout, top = read(path)
    size = round(side * 1000)
    capms = sorted((polygon.bbox() for polygon in flat(layout, top, lay.CAPM).each()),
                   key=lambda box: (box.bottom, box.left))
    assert sorted((box for _, box in drawn.units.values()), key=lambda box: (box.bottom, box.left)) == capms
    assert len(capms) == (columns + 2) * (rows + 2)
    assert {(box.width(), box.height()) for box in capms} == {(size, size)}

    # an even grid of pitch size + gap along a row and size + channel between rows
    lefts = sorted({box.left for box in capms})
    bottoms = sorted({box.bottom for box in capms})
    assert len(lefts) == columns + 2 and len(bottoms) == rows + 2
    assert {right - left for left, right in zip(lefts, lefts[1:])} == {size + MIM_ARRAY_GAP}
    assert {upper - lower for lower, upper in zip(bottoms, bottoms[1:])} == {size + ARRAY_CHANNEL}
    for (column, row), (_, box) in drawn.units.items():
        assert (box.left, box.bottom) == (lefts[column + 1], bottoms[row + 1])


def test_each_capacitor_has_half_the_units(array):
    (side, columns, rows), drawn, path = array
    kinds = [kind for kind, _ in drawn.units.values()]
    assert kinds.count("a") == kinds.count("b") == columns * rows // 2


def test_checkerboard(array):
    (side, columns, rows), drawn, path = array
    for (column, row), (kind, _) in drawn.units.items():
        if kind == "dummy":
            continue
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour in drawn.units and drawn.units[neighbour][0] != "dummy":
                assert drawn.units[neighbour][0] != kind


def test_centroids_equal(array):
    (side, columns, rows), drawn, path = array
    sums = {}
    for kind, box in drawn.units.values():
        x, y, count = sums.get(kind, (0, 0, 0))
        sums[kind] = (x + 2 * box.center().x, y + 2 * box.center().y, count + 1)
    assert sums["a"] == sums["b"]


@pytest.mark.parametrize("columns, rows", [(2, 2), (4, 2), (2, 6), (8, 8), (10, 4)])
def test_pattern_centroids_equal(columns, rows):
    pattern = mim_array_pattern(columns, rows)
    for kind in "ab":
        spots = [spot for spot, owner in pattern.items() if owner == kind]
        assert len(spots) == columns * rows // 2
        assert sum(column for column, _ in spots) * 2 == (columns - 1) * len(spots)
        assert sum(row for _, row in spots) * 2 == (rows - 1) * len(spots)


def test_dummies_fill_the_ring(array):
    (side, columns, rows), drawn, path = array
    dummies = {spot for spot, (kind, _) in drawn.units.items() if kind == "dummy"}
    ring = {(column, row) for column in range(-1, columns + 1) for row in range(-1, rows + 1)
            if column in (-1, columns) or row in (-1, rows)}
    assert dummies == ring == set(mim_array_ring(columns, rows))
    assert len(dummies) == 2 * (columns + rows) + 4


def test_every_shape_on_grid(array):
    (side, columns, rows), drawn, path = array
    layout, top = read(path)
    assert not off_grid(layout)


# wiring and pins

def test_plates_on_their_pins(array):
    (side, columns, rows), drawn, path = array
    layout, top, probe = nets_of(path)
    pins = {name: probe(pin.layer, pin.box.center()) for name, pin in drawn.pins.items()}
    assert len(set(pins.values())) == 5
    for (column, row), (kind, box) in drawn.units.items():
        top_net, bottom_net = probe(lay.CAPM, box.center()), probe(lay.MET3, box.center())
        if kind == "dummy":
            assert top_net == bottom_net == pins["dummy"], (column, row)
        else:
            assert (top_net, bottom_net) == (pins[f"{kind}_top"], pins[f"{kind}_bottom"]), (column, row)


def test_pins_on_their_layers(array):
    (side, columns, rows), drawn, path = array
    layout, top = read(path)
    wanted = {"a_top": lay.MET4, "b_top": lay.MET4, "a_bottom": lay.MET3, "b_bottom": lay.MET3, "dummy": lay.MET4}
    assert {name: pin.layer for name, pin in drawn.pins.items()} == wanted
    for name, pin in drawn.pins.items():
        assert (db.Region(pin.box) - flat(layout, top, pin.layer)).is_empty(), name


def test_pins_outside_the_units(array):
    (side, columns, rows), drawn, path = array
    capm = db.Region([box for _, box in drawn.units.values()])
    for name in ("a_top", "a_bottom", "b_top", "b_bottom"):
        assert (capm & db.Region(drawn.pins[name].box)).is_empty(), name


@SIGNS
def test_totals_equal_from_kit_model(array, sign):
    (side, columns, rows), drawn, path = array
    layout, top, probe = nets_of(path)
    pins = {name: probe(pin.layer, pin.box.center()) for name, pin in drawn.pins.items()}
    found = {"a": [], "b": []}
    for polygon in flat(layout, top, lay.CAPM).each():
        net = probe(lay.CAPM, polygon.bbox().center())
        for kind in found:
            if net == pins[f"{kind}_top"]:
                found[kind].append(polygon.bbox())
    assert len(found["a"]) == len(found["b"]) == columns * rows // 2
    assert (total(found["a"]) == pytest.approx(sign * total(found["b"]), rel=1e-3, abs=0)) == (sign == 1)


def test_first_integrator_outline():
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    drawn = draw_mim_array(layout, "mim_array", 11.165, 8, 8)
    box = drawn.cell.bbox()
    assert (box.left, box.bottom, box.width(), box.height()) == (0, 0, 131650, 139650)


# sizing

@SIGNS
def test_first_integrator_sizes(sign):
    found = mim_array_sizes(FIRST_INTEGRATOR_F, 8, 8)
    assert (found["side"], found["units"], found["dummies"]) == (11.165, 32, 36)
    assert (found["capacitance"] == pytest.approx(sign * FIRST_INTEGRATOR_F, rel=1e-3, abs=0)) == (sign == 1)
    assert (found["capacitance"] == pytest.approx(sign * 32 * total([db.Box(0, 0, 11165, 11165)]), rel=1e-9, abs=0)) \
        == (sign == 1)


@pytest.mark.parametrize("capacitance, columns, rows", [(8.19e-12, 8, 8), (8.19e-12, 10, 6), (1e-12, 4, 4),
                                                        (0.3e-12, 2, 2)])
def test_sizes_nearest_on_grid(capacitance, columns, rows):
    found = mim_array_sizes(capacitance, columns, rows)
    step = 0.005
    error = abs(found["capacitance"] - capacitance)
    for other in (found["side"] - step, found["side"] + step):
        assert error <= abs(found["units"] * total([db.Box(0, 0, round(other * 1000), round(other * 1000))])
                            - capacitance)
    assert round(found["side"] * 1000) % 5 == 0


def test_sizes_least_side():
    units = 2
    least = units * total([db.Box(0, 0, 2000, 2000)])
    assert mim_array_sizes(least, 2, 2)["side"] == 2.0
    below = units * total([db.Box(0, 0, 1990, 1990)])
    with pytest.raises(LayoutError, match="below the 2 um side"):
        mim_array_sizes(below, 2, 2)


@pytest.mark.parametrize("capacitance", [None, "pF", float("nan"), float("inf"), 0.0, -1e-12, True, [8e-12]])
def test_sizes_garbled_capacitance_stops(capacitance):
    with pytest.raises(LayoutError, match="capacitance"):
        mim_array_sizes(capacitance, 8, 8)


# refusals

@pytest.mark.parametrize("columns, rows, text", [
    (3, 8, "columns=3 must be even"), (8, 5, "rows=5 must be even"), (1, 2, "columns=1 must be at least 2"),
    (2, 0, "rows=0 must be at least 2"), (-2, 2, "columns=-2 must be at least 2"), (2.0, 2, "columns must be a whole"),
    (2, True, "rows must be a whole"), ("4", 4, "columns must be a whole"), (None, 4, "columns must be a whole"),
])
def test_bad_shape_stops(columns, rows, text):
    layout = db.Layout()
    with pytest.raises(LayoutError, match=text):
        draw_mim_array(layout, "mim_array", 5.0, columns, rows)
    assert layout.cells() == 0
    with pytest.raises(LayoutError, match=text):
        mim_array_sizes(8e-12, columns, rows)
    with pytest.raises(LayoutError, match=text):
        mim_array_lines("xc", 5.0, columns, rows, NETS)


@pytest.mark.parametrize("side, text", [(1.995, "below the 2 um side"), (0.0, "below the 2 um side"),
                                        (2.0025, "off the 5 nm grid"), (11.1651, "off the 5 nm grid"),
                                        ("wide", "must be a length"), (None, "must be a length"),
                                        (float("nan"), "finite")])
def test_bad_side_stops(side, text):
    layout = db.Layout()
    with pytest.raises(LayoutError, match=text):
        draw_mim_array(layout, "mim_array", side, 2, 2)
    assert layout.cells() == 0
    with pytest.raises(LayoutError, match=text):
        mim_array_lines("xc", side, 2, 2, NETS)


def test_least_shape_and_side_draw():
    layout = db.Layout()
    drawn = draw_mim_array(layout, "mim_array", 2.0, 2, 2)
    assert len(drawn.units) == 16


# schematic

def test_lines_top_plate_first():
    lines = mim_array_lines("xc1", 11.165, 8, 8, NETS)
    assert lines == [
        "xc1a zp outp sky130_fd_pr__cap_mim_m3_1 w=11.165 l=11.165 m=32",
        "xc1b zn outn sky130_fd_pr__cap_mim_m3_1 w=11.165 l=11.165 m=32",
        "xc1d vss vss sky130_fd_pr__cap_mim_m3_1 w=11.165 l=11.165 m=36",
    ]


def test_lines_count_what_is_drawn(array):
    (side, columns, rows), drawn, path = array
    counts = {line.split()[0][-1]: int(line.split()[-1][2:]) for line in mim_array_lines("xc", side, columns, rows, NETS)}
    kinds = [kind for kind, _ in drawn.units.values()]
    assert counts == {"a": kinds.count("a"), "b": kinds.count("b"), "d": kinds.count("dummy")}


@SIGNS
def test_lines_simulate_to_the_sizes(sign):
    found = mim_array_sizes(FIRST_INTEGRATOR_F, 8, 8)
    lines = "\n".join(mim_array_lines("xc1", found["side"], 8, 8, NETS))
    deck = f"""* mim array lines
{kit.model_header(kit.corner("tt"))}
{lines}
va zp 0 dc 0 ac 1
vb zn 0 dc 0 ac 1
vo outp 0 dc 0
vn outn 0 dc 0
vs vss 0 dc 0
.control
ac lin 1 1e6 1e6
let ca = -imag(i(va))/(2*3.141592653589793*1e6)
let cb = -imag(i(vb))/(2*3.141592653589793*1e6)
print ca
print cb
.endc
.end
"""
    output = ngspice.run(deck, name="mim_array")
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()
              if line.startswith(("ca =", "cb ="))}
    assert set(values) == {"ca", "cb"}, output[-2000:]
    for value in values.values():
        assert (value == pytest.approx(sign * found["capacitance"], rel=1e-4, abs=0)) == (sign == 1)


@pytest.mark.parametrize("key", ["a_top", "a_bottom", "b_top", "b_bottom", "dummy"])
def test_lines_missing_net_stops(key):
    nets = {name: net for name, net in NETS.items() if name != key}
    with pytest.raises(LayoutError, match=f"no net name for {key}"):
        mim_array_lines("xc", 5.0, 2, 2, nets)


@pytest.mark.parametrize("net", [None, "", "two words", 3])
def test_lines_garbled_net_stops(net):
    with pytest.raises(LayoutError, match="no net name for a_bottom"):
        mim_array_lines("xc", 5.0, 2, 2, NETS | {"a_bottom": net})


@pytest.mark.parametrize("prefix, nets", [("c1", NETS), ("", NETS), (None, NETS), ("xc", None), ("xc", ["zp"])])
def test_lines_garbled_call_stops(prefix, nets):
    with pytest.raises(LayoutError):
        mim_array_lines(prefix, 5.0, 2, 2, nets)


@SIGNS
def test_unit_area_totals_against_hand(sign):
    # 32 units of (11.165 + 0.15)^2 um2 at 2 fF/um2
    found = 32 * total([db.Box(0, 0, 11165, 11165)])
    assert (found == pytest.approx(sign * 32 * 2e-15 * 11.315 ** 2, rel=1e-6, abs=0)) == (sign == 1)
