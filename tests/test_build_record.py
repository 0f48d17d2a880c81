import importlib.util
import json
import shutil

import klayout.db as db
import pytest

from jolif import kit

CASES = kit.ROOT / "tests" / "cases" / "record"
RECORD = CASES / "record.json"
METAL = (68, 20)
LABEL = (68, 5)


def generator():
    loader = importlib.util.spec_from_file_location("build_record", CASES / "generate.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def record():
    return generator()


@pytest.fixture
def copy(built, tmp_path):
    for folder in ("benches", "spice", "gds"):
        shutil.copytree(built / folder, tmp_path / folder)
    return tmp_path


def test_record_says_it_was_generated(record):
    assert record.read(RECORD)["note"] == "written by tests/cases/record/generate.py"


def test_build_matches_the_record(record, built):
    assert record.differences(built, record.read(RECORD)) == []


# changes on a copy of the build

def test_changed_deck_differs(record, copy):
    deck = copy / "benches" / "mixer_hd3.sp"
    deck.write_text(deck.read_text().replace(".end", ".end ", 1))
    assert record.differences(copy, record.read(RECORD)) == ["benches/mixer_hd3.sp differs from the record"]


def test_changed_netlist_differs(record, copy):
    netlist = copy / "spice" / "ifsdm_mixer.spice"
    netlist.write_bytes(netlist.read_bytes() + b"\n")
    assert record.differences(copy, record.read(RECORD)) == ["spice/ifsdm_mixer.spice differs from the record"]


def test_moved_shape_differs(record, copy):
    path = copy / "gds" / "ifsdm_mixer.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("ifsdm_mixer")
    shape = next(iter(cell.shapes(layout.find_layer(*METAL)).each()))
    shape.transform(db.Trans(5, 0))
    layout.write(str(path))
    assert record.differences(copy, record.read(RECORD)) == ["gds/ifsdm_mixer.gds differs from the record"]


def test_rewritten_layout_matches(record, copy):
    path = copy / "gds" / "ifsdm_opamp1.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.write(str(path))
    assert record.differences(copy, record.read(RECORD)) == []


def test_missing_and_extra_files_differ(record, copy):
    (copy / "spice" / "ifsdm_opamp1.spice").unlink()
    shutil.copyfile(copy / "benches" / "mixer_hd3.sp", copy / "benches" / "extra.sp")
    assert record.differences(copy, record.read(RECORD)) == ["benches/extra.sp is not in the record",
                                                             "spice/ifsdm_opamp1.spice is missing"]


def test_garbled_layout_fails(record, copy):
    (copy / "gds" / "ifsdm_mixer.gds").write_text("not a layout\n")
    with pytest.raises(record.RecordError, match="not a layout KLayout can read"):
        record.differences(copy, record.read(RECORD))


@pytest.mark.parametrize("text", ["", "{", json.dumps({"files": {}, "layouts": {"gds/a.gds": "0"}}), "[]"])
def test_garbled_record_fails(record, tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.read(path)


def test_missing_record_fails(record, tmp_path):
    with pytest.raises(record.RecordError, match="cannot read"):
        record.read(tmp_path / "record.json")


def test_empty_build_fails(record, tmp_path):
    with pytest.raises(record.RecordError, match="no files"):
        record.record(tmp_path)


# listing of a layout

def small_layout(path, order, shift=0):
    """Two cells, one placed twice in the other, drawn in the given order of shapes and instances."""
    layout = db.Layout()
    layout.dbu = 0.001
    names = ("unit", "top") if order else ("top", "unit")
    cells = {name: layout.create_cell(name) for name in names}
    metal = layout.layer(*METAL)
    label = layout.layer(*LABEL)
    boxes = [db.Box(0, 0, 1000, 500), db.Box(0, 1000, 400, 3000), db.Box(2000 + shift, 0, 2500 + shift, 800)]
    polygon = db.Polygon([db.Point(0, 0), db.Point(0, 600), db.Point(300, 600), db.Point(300, 300),
                          db.Point(600, 300), db.Point(600, 0)])
    items = [lambda box=box: cells["unit"].shapes(metal).insert(box) for box in boxes]
    items.append(lambda: cells["unit"].shapes(metal).insert(polygon))
    items.append(lambda: cells["unit"].shapes(label).insert(db.Text("a", db.Trans(100, 100))))
    items += [lambda x=x: cells["top"].insert(db.CellInstArray(cells["unit"].cell_index(), db.Trans(x, 0)))
              for x in (0, 5000)]
    for item in (items if order else items[::-1]):
        item()
    layout.write(str(path))
    return path


def same_under_layout_diff(first, second):
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    return db.LayoutDiff().compare(*layouts, db.LayoutDiff.Silent)


def test_listing_ignores_the_order_of_shapes(record, tmp_path):
    first = small_layout(tmp_path / "first.gds", True)
    second = small_layout(tmp_path / "second.gds", False)
    assert same_under_layout_diff(first, second)
    assert record.listing(first) == record.listing(second)
    assert record.layout_digest(first) == record.layout_digest(second)


def test_listing_sees_a_shape_moved_by_one_grid_step(record, tmp_path):
    first = small_layout(tmp_path / "first.gds", True)
    moved = small_layout(tmp_path / "moved.gds", True, shift=5)
    assert not same_under_layout_diff(first, moved)
    assert record.layout_digest(first) != record.layout_digest(moved)
    assert record.layout_digest(moved) != record.layout_digest(small_layout(tmp_path / "back.gds", False, shift=-5))
