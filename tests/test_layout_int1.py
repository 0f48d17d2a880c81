import copy

import klayout.db as db
import pytest

from jolif import int1
from jolif.layout.guard_rings import check
from jolif.layout import layers as lay
from jolif.layout.int1 import CELL, MIXER, OPAMP, PORTS, c1_array, draw_int1, ports_of
from jolif.layout.primitives import LayoutError, label, put
from drawn import flat, off_grid, read

# the sizings of ifsdm_int1, the mixer and the opamp as drawn and signed off
SIZES = {
    "devices": {
        "refp": {"w": 27.12, "l": 0.5, "nf": 6},
        "refn": {"w": 5.78, "l": 0.5, "nf": 2},
        "vcm": {"w": 9.91, "l": 0.5, "nf": 2},
        "driver_n": {"w": 1.955, "l": 0.5, "nf": 1},
        "driver_p": {"w": 4.89, "l": 0.5, "nf": 1},
    },
    "c1": {"side": 11.165, "columns": 8, "rows": 8},
    "rdac": {"tag": "2p85", "w": 2.85, "l": 35.315, "bends": 1},
}
MIXER_SIZES = {"switch": {"w": 6.15, "l": 0.5, "nf": 2}, "resistor": {"w": 2.85, "l": 39.4, "bends": 1}}
OPAMP_SIZES = {
    "devices": {
        "xmb": {"w": 7.41, "l": 1.0, "nf": 1},
        "xm0": {"w": 33.38, "l": 1.0, "nf": 4},
        "xm1": {"w": 209.99, "l": 2.0, "nf": 22},
        "xm2": {"w": 209.99, "l": 2.0, "nf": 22},
        "xm3": {"w": 8.085, "l": 4.0, "nf": 1},
        "xm4": {"w": 8.085, "l": 4.0, "nf": 1},
        "xm5": {"w": 39.52, "l": 1.0, "nf": 4},
        "xm6": {"w": 39.52, "l": 1.0, "nf": 4},
        "xm7": {"w": 95.05, "l": 1.0, "nf": 10},
        "xm8": {"w": 95.05, "l": 1.0, "nf": 10},
        "xm9": {"w": 7.41, "l": 1.0, "nf": 1},
        "xm10": {"w": 7.41, "l": 1.0, "nf": 1},
        "xm11": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm12": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm13": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm14": {"w": 5.87, "l": 1.0, "nf": 1},
        "xm15": {"w": 3.59, "l": 4.0, "nf": 1},
        "xmz1": {"w": 1.4, "l": 0.5, "nf": 1},
        "xmz2": {"w": 1.4, "l": 0.5, "nf": 1},
    },
    "miller": {"w": 18.24, "l": 18.24},
}

# transistors: the cell's own switches and drivers, the mixer's switches and the opamp's devices
TRANSISTORS = len(int1.DEVICES) + 4 + len(OPAMP_SIZES["devices"])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("int1") / f"{CELL}.gds"
    draw_int1(SIZES, MIXER_SIZES, OPAMP_SIZES, str(path))
    return path


@pytest.fixture(scope="module")
def integrator(drawn):
    return read(drawn)


def test_top_cell_name(integrator):
    layout, top = integrator
    assert top.name == CELL
    assert layout.top_cells() == [top]


def test_every_shape_on_grid(integrator):
    layout, top = integrator
    assert not off_grid(layout)


def test_mixer_and_opamp_are_instances_of_their_own_cells(integrator):
    layout, top = integrator
    placed = [instance.cell.name for instance in top.each_inst()]
    assert placed.count(MIXER) == 1
    assert placed.count(OPAMP) == 1
    assert ports_of(layout.cell(MIXER)).keys() == {"inp", "inn", "lop", "lon", "outp", "outn", "vss"}
    assert ports_of(layout.cell(OPAMP)).keys() == {"inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"}


def test_mixer_below_the_input_pair(integrator):
    layout, top = integrator
    places = {instance.cell.name: instance.bbox() for instance in top.each_inst()}
    opamp, mixer = places[OPAMP], places[MIXER]
    assert mixer.top < opamp.bottom
    assert opamp.left < mixer.left and mixer.right < opamp.right
    assert opamp.bottom - mixer.top < 5000


def test_every_port_labelled_once_on_metal(integrator):
    layout, top = integrator
    found = []
    for metal, (text_layer, pin_layer) in lay.LABEL_LAYERS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        metals = flat(layout, top, metal)
        pins = db.Region(top.shapes(layout.find_layer(*pin_layer)))
        assert (pins - metals).is_empty()
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (probe & metals).is_empty(), shape.text.string
            assert not (probe & pins).is_empty(), shape.text.string
            found.append(shape.text.string)
    assert sorted(found) == sorted(PORTS)


def test_own_subcells_hold_no_labels(integrator):
    layout, top = integrator
    for cell in layout.each_cell():
        if not cell.name.startswith(f"{CELL}_"):
            continue
        for text_layer, pin_layer in lay.LABEL_LAYERS.values():
            index = layout.find_layer(*text_layer)
            assert index is None or cell.shapes(index).is_empty(), cell.name


def test_capacitors_of_the_sized_side(integrator):
    layout, top = integrator
    side = round(SIZES["c1"]["side"] * 1000)
    miller = round(OPAMP_SIZES["miller"]["w"] * 1000)
    plates = sorted((plate.bbox().width(), plate.bbox().height()) for plate in flat(layout, top, lay.CAPM).each())
    assert plates == [(side, side)] * (8 * 8 + 36) + [(miller, miller)] * 2
    placed = [instance.cell.name for instance in top.each_inst()]
    assert placed.count(f"{CELL}_c1") == 1


def test_every_device_in_its_own_ring(drawn):
    results = check(drawn, CELL, each=True)
    assert len(results) == TRANSISTORS
    assert all(result.passed for result in results), [result.line() for result in results if not result.passed]


def test_rings_of_the_input_pair_and_the_mixer_found_in_their_cells(drawn):
    results = check(drawn, CELL, subcells=("ifsdm_opamp1_xm1", "ifsdm_opamp1_xm2", "ifsdm_mixer_switch"), each=True)
    assert len(results) == 6
    assert all(result.passed for result in results)


def cut_ring(drawn, tmp_path, subcell):
    """A flattened copy of the drawn cell with a deliberate gap cut into the ring of one device of subcell.

    This is a test fault on a copy; the product's layout is never drawn this way.
    """
    layout, top = read(drawn)
    placed = db.Region()
    for instance in top.each_inst():
        if instance.cell.name == subcell:
            placed.insert(instance.bbox())
        for inner in instance.cell.each_inst():
            if inner.cell.name == subcell:
                placed.insert(inner.bbox().transformed(instance.trans))
    box = sorted(placed.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))[0].bbox()
    top.flatten(True)
    tap = layout.layer(*lay.TAP)
    region = db.Region(top.shapes(tap))
    ring = (region & db.Region(box)).bbox()
    gap = db.Box(ring.left - 10, ring.center().y - 200, ring.left + 400, ring.center().y + 200)
    top.shapes(tap).clear()
    top.shapes(tap).insert(region - db.Region(gap))
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    return path, box


@pytest.mark.parametrize("subcell", ["ifsdm_opamp1_xm1", "ifsdm_mixer_switch", "ifsdm_int1_refp", "ifsdm_int1_driver_n"])
def test_one_ring_cut_fails_that_device_alone(drawn, tmp_path, subcell):
    path, box = cut_ring(drawn, tmp_path, subcell)
    results = check(path, CELL, each=True)
    failed = [result for result in results if not result.passed]
    assert len(results) == TRANSISTORS
    assert len(failed) == 1
    assert "no closed" in failed[0].reason
    x, y = failed[0].device.center
    assert box.contains(db.Point(round(x * 1000), round(y * 1000)))


def test_drawn_twice_alike(drawn, tmp_path):
    again = tmp_path / "again.gds"
    draw_int1(SIZES, MIXER_SIZES, OPAMP_SIZES, str(again))
    first, second = db.Layout(), db.Layout()
    first.read(str(drawn))
    second.read(str(again))
    assert db.LayoutDiff().compare(first, second, 0)


def larger():
    sizes = copy.deepcopy(SIZES)
    sizes["devices"]["refp"] = {"w": 40.0, "l": 0.5, "nf": 8}
    sizes["devices"]["vcm"] = {"w": 15.0, "l": 0.5, "nf": 3}
    opamp = copy.deepcopy(OPAMP_SIZES)
    opamp["devices"]["xm1"] = opamp["devices"]["xm2"] = {"w": 240.25, "l": 2.0, "nf": 25}
    return sizes, MIXER_SIZES, opamp


def smaller():
    """An array narrower than the opamp, so that its bottom plates are reached across the gap above it."""
    sizes = copy.deepcopy(SIZES)
    sizes["devices"]["refp"] = {"w": 12.0, "l": 0.5, "nf": 3}
    sizes["devices"]["refn"] = {"w": 2.0, "l": 0.5, "nf": 1}
    sizes["devices"]["driver_n"] = {"w": 0.42, "l": 0.5, "nf": 1}
    sizes["devices"]["driver_p"] = {"w": 1.05, "l": 0.5, "nf": 1}
    sizes["c1"] = {"side": 10.0, "columns": 4, "rows": 4}
    sizes["rdac"] = {"tag": "1p41", "w": 1.41, "l": 30.0, "bends": 1}
    mixer = {"switch": {"w": 10.0, "l": 0.5, "nf": 2}, "resistor": {"w": 1.41, "l": 35.0, "bends": 1}}
    return sizes, mixer, OPAMP_SIZES


@pytest.mark.parametrize("variant", [larger, smaller])
def test_other_sizes_draw(tmp_path, variant):
    path = tmp_path / "other.gds"
    draw_int1(*variant(), str(path))
    results = check(path, CELL, each=True)
    assert len(results) == TRANSISTORS
    assert all(result.passed for result in results)
    layout, top = read(path)
    assert not off_grid(layout)


# refusals

@pytest.mark.parametrize("role, key, value, text", [
    ("refp", "w", 27.123, "devices.refp: w=27.123 um is off the 5 nm grid"),
    ("driver_n", "l", 0.45, "devices.driver_n: l=0.45"),
    ("vcm", "nf", 0, "devices.vcm: nf=0"),
])
def test_bad_size_names_its_device(tmp_path, role, key, value, text):
    sizes = copy.deepcopy(SIZES)
    sizes["devices"][role][key] = value
    with pytest.raises(LayoutError, match=text):
        draw_int1(sizes, MIXER_SIZES, OPAMP_SIZES, str(tmp_path / "bad.gds"))
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("part, key, text", [
    ("devices", "driver_p", "devices.driver_p"),
    ("c1", "side", "c1.side"),
    ("c1", "rows", "c1.rows"),
    ("rdac", "bends", "rdac.bends"),
])
def test_missing_size_names_itself(tmp_path, part, key, text):
    sizes = copy.deepcopy(SIZES)
    del sizes[part][key]
    with pytest.raises(LayoutError, match=text):
        draw_int1(sizes, MIXER_SIZES, OPAMP_SIZES, str(tmp_path / "bad.gds"))


@pytest.mark.parametrize("c1, text", [({"side": 1.995, "columns": 8, "rows": 8}, "c1: w=1.995"),
                                       ({"side": 11.165, "columns": 7, "rows": 8}, "c1: columns=7")])
def test_bad_array_stops(c1, text):
    with pytest.raises(LayoutError, match=text):
        c1_array(db.Layout(), {"c1": c1})


def test_array_pins_by_net():
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    array = c1_array(layout, {"c1": {"side": 5.0, "columns": 2, "rows": 2}})
    assert {net: pin.layer for net, pin in array.pins.items()} == {
        "sump": lay.MET4, "outn": lay.MET3, "sumn": lay.MET4, "outp": lay.MET3, "vss": lay.MET4}

    # the output on the opamp's left meets the bus on the array's left
    assert array.pins["outp"].box.right < array.pins["outn"].box.left


def labelled_cell(pins):
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    cell = layout.create_cell("case")
    for box in pins:
        put(cell, lay.MET1, box.left, box.bottom, box.right, box.top)
        cell.shapes(layout.layer(*lay.MET1_PIN)).insert(box)
    return layout, cell


def test_ports_of_reads_labels_on_pins():
    layout, cell = labelled_cell([db.Box(0, 0, 400, 400)])
    label(cell, lay.MET2, db.Box(1000, 0, 1400, 400), "b")
    cell.shapes(layout.layer(*lay.MET1_LABEL)).insert(db.Text("a", db.Trans(db.Point(200, 200))))
    found = ports_of(cell)
    assert found["a"].layer == lay.MET1 and found["a"].box == db.Box(0, 0, 400, 400)
    assert found["b"].layer == lay.MET2


@pytest.mark.parametrize("boxes", [[], [db.Box(0, 0, 400, 400), db.Box(100, 100, 500, 500)]])
def test_ports_of_refuses_a_label_off_one_pin(boxes):
    layout, cell = labelled_cell(boxes)
    cell.shapes(layout.layer(*lay.MET1_LABEL)).insert(db.Text("a", db.Trans(db.Point(200, 200))))
    with pytest.raises(LayoutError, match=f"sits on {len(boxes)} pin shapes"):
        ports_of(cell)
